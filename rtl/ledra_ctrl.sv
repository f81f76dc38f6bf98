// ==============================================================================
// ledra_ctrl.sv  Enable gating, channel decode and trim mux
// ==============================================================================

module ledra_ctrl #(
    parameter int RING_CELLS = 6,
    parameter int COUNT_BITS = 4
) (
    input  logic       en,
    input  logic [1:0] sel,
    input  logic [5:0] trim_a,
    input  logic [5:0] trim_b,
    input  logic [5:0] trim_c,
    output logic       active,
    output logic       active_b,
    output logic [2:0] pair_on,
    output logic [2:0] pair_on_b,
    output logic [5:0] dac,
    output logic [5:0] dac_b
);

    // ------------------------------------------------------------------------
    // Reserved code filter
    // ------------------------------------------------------------------------

    // A change from B to C with skewed bits shows code 3 for a few ns, so only
    // a code 3 held for eight rising edges of a gated ring (at least 20 ns at
    // ff_hot) powers the channel down. The ring stops once the count is done
    // and is held in reset whenever sel is not 3. A plain chain of delay cells
    // would need 80 cells (over 600 transistors) for the same time, which
    // would slow every channel transient.
    //
    // The ring uses clkdlybuf4s50_1 because dlygate4sd3_1 draws 0.5 uA of
    // leakage per cell in the ss models at 105 C. The kit's ff Liberty
    // overstates these delays, so the ring length was set in ngspice at ff_hot.
    logic                    reserved;
    logic                    reserved_held;
    logic                    ring_run;
    logic                    ring;
    logic [RING_CELLS:0]     ring_tap;
    logic [COUNT_BITS-1:0]   count;

    assign reserved = sel[1] & sel[0];
    assign ring_run = reserved & ~count[COUNT_BITS-1];
    assign ring     = ~(ring_run & ring_tap[RING_CELLS]);

    assign ring_tap[0] = ring;
    for (genvar i = 0; i < RING_CELLS; i++) begin : g_ring
        sky130_fd_sc_hd__clkdlybuf4s50_1 u_cell (
            .A (ring_tap[i]),
            .X (ring_tap[i+1])
        );
    end

    // ripple counter
    always_ff @(posedge ring or negedge reserved)
        if (!reserved) count[0] <= 1'b0;
        else           count[0] <= ~count[0];

    for (genvar k = 1; k < COUNT_BITS; k++) begin : g_count
        always_ff @(negedge count[k-1] or negedge reserved)
            if (!reserved) count[k] <= 1'b0;
            else           count[k] <= ~count[k];
    end

    assign reserved_held = reserved & count[COUNT_BITS-1];

    // ------------------------------------------------------------------------
    // Enable and pair decode
    // ------------------------------------------------------------------------

    assign active     = en & ~reserved_held;
    assign active_b   = ~active;

    assign pair_on[0] = active & (sel == 2'd0);
    assign pair_on[1] = active & (sel == 2'd1);
    assign pair_on[2] = active & (sel == 2'd2);
    assign pair_on_b  = ~pair_on;

    // ------------------------------------------------------------------------
    // Trim code mux
    // ------------------------------------------------------------------------

    // Code 3 takes trim_c, so that a B to C change through 3 moves the code
    // only once.
    logic pick_a;
    logic pick_b;
    logic pick_c;

    assign pick_a = ~sel[1] & ~sel[0];
    assign pick_b = ~sel[1] &  sel[0];
    assign pick_c =  sel[1];

    assign dac_b = ~((trim_a & {6{pick_a}})
                   | (trim_b & {6{pick_b}})
                   | (trim_c & {6{pick_c}}));
    assign dac   = ~dac_b;

endmodule

// ==============================================================================
// ledra_ctrl.sv  Enable gating, channel decode and trim mux
// ==============================================================================

module ledra_ctrl #(
    parameter int DELAY_CELLS = 58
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

    // A change from B to C with skewed bits shows code 3 for a few ns. Only a
    // code 3 that outlasts the chain (20 ns at ff_hot) may power the channel
    // down, so the chain delays the rising edge and the AND with the undelayed
    // decode releases at once.
    logic                   reserved;
    logic                   reserved_held;
    logic [DELAY_CELLS:0]   chain;

    assign reserved = sel[1] & sel[0];
    assign chain[0] = reserved;

    for (genvar i = 0; i < DELAY_CELLS; i++) begin : g_delay
        sky130_fd_sc_hd__dlygate4sd3_1 u_cell (
            .A (chain[i]),
            .X (chain[i+1])
        );
    end

    assign reserved_held = reserved & chain[DELAY_CELLS];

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
    assign dac   = sel[1] ? trim_c : (sel[0] ? trim_b : trim_a);
    assign dac_b = ~dac;

endmodule

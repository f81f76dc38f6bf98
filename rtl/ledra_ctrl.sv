// ==============================================================================
// ledra_ctrl.sv  Enable gating, channel decode and trim mux
// ==============================================================================

module ledra_ctrl (
    input  logic       en,
    input  logic [1:0] sel,
    input  logic [5:0] trim_a,
    input  logic [5:0] trim_b,
    input  logic [5:0] trim_c,
    input  logic [5:0] trim_d,
    output logic       active,
    output logic       active_b,
    output logic [3:0] pair_on,
    output logic [3:0] pair_on_b,
    output logic [5:0] dac,
    output logic [5:0] dac_b
);

    // ------------------------------------------------------------------------
    // Enable and pair decode
    // ------------------------------------------------------------------------

    // Every code selects a channel, so a select change with skewed bits
    // passes another channel for the length of the skew but never powers
    // the channel down. en alone does that.
    logic pick_a;
    logic pick_b;
    logic pick_c;
    logic pick_d;

    assign pick_a = ~sel[1] & ~sel[0];
    assign pick_b = ~sel[1] &  sel[0];
    assign pick_c =  sel[1] & ~sel[0];
    assign pick_d =  sel[1] &  sel[0];

    // A kit buffer drives the bias and clamp gates, since en comes from a pin.
    sky130_fd_sc_hd__buf_1 u_active (
        .A (en),
        .X (active)
    );
    assign active_b   = ~en;

    assign pair_on[0] = en & pick_a;
    assign pair_on[1] = en & pick_b;
    assign pair_on[2] = en & pick_c;
    assign pair_on[3] = en & pick_d;
    assign pair_on_b  = ~pair_on;

    // ------------------------------------------------------------------------
    // Trim code mux
    // ------------------------------------------------------------------------

    assign dac_b = ~((trim_a & {6{pick_a}})
                   | (trim_b & {6{pick_b}})
                   | (trim_c & {6{pick_c}})
                   | (trim_d & {6{pick_d}}));
    assign dac   = ~dac_b;

endmodule

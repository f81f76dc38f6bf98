// ==============================================================================
// ledra_digital.sv  Control logic and period counter of the macro
// ==============================================================================

module ledra_digital (
    input  logic        en,
    input  logic [1:0]  sel,
    input  logic [5:0]  trim_a,
    input  logic [5:0]  trim_b,
    input  logic [5:0]  trim_c,
    input  logic [5:0]  trim_d,
    output logic        active,
    output logic        active_b,
    output logic [3:0]  pair_on,
    output logic [3:0]  pair_on_b,
    output logic [5:0]  dac,
    output logic [5:0]  dac_b,
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic [1:0]  gate,
    input  logic        fout,
    output logic [19:0] code,
    output logic        valid,
    output logic        overflow
);

    ledra_ctrl u_ctrl (
        .en        (en),
        .sel       (sel),
        .trim_a    (trim_a),
        .trim_b    (trim_b),
        .trim_c    (trim_c),
        .trim_d    (trim_d),
        .active    (active),
        .active_b  (active_b),
        .pair_on   (pair_on),
        .pair_on_b (pair_on_b),
        .dac       (dac),
        .dac_b     (dac_b)
    );

    ledra_counter u_counter (
        .clk      (clk),
        .rst_n    (rst_n),
        .run      (run),
        .gate     (gate),
        .fout     (fout),
        .code     (code),
        .valid    (valid),
        .overflow (overflow)
    );

endmodule

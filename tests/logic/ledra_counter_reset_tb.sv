// ==============================================================================
// ledra_counter_reset_tb.sv  Known outputs out of reset, period counter
// ==============================================================================
`timescale 1ps / 1ps

module ledra_counter_reset_tb;

    localparam longint CLOCK_PS       = 50000;
    localparam int     UNKNOWN_CYCLES = 4;
    localparam int     ARBITRARY      = 6;
    localparam int     AFTER_CYCLES   = 256;
    localparam int     FOUT_UNKNOWN   = 8;

    logic        clk;
    logic        rst_n;
    logic        run;
    logic [1:0]  gate;
    logic        fout;
    logic [19:0] code;
    logic        valid;
    logic        overflow;

    ledra_counter dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .run      (run),
        .gate     (gate),
        .fout     (fout),
        .code     (code),
        .valid    (valid),
        .overflow (overflow)
    );

    initial begin
        clk = 1'b0;
        forever #(CLOCK_PS / 2) clk = ~clk;
    end

    // ------------------------------------------------------------------------
    // Unknown count
    // ------------------------------------------------------------------------
    // Every falling clock from the first one in reset is sampled, and each
    // output holding an X or Z bit counts once per cycle.
    int cycles;
    int unknowns;

    always @(negedge clk) begin
        cycles++;
        unknowns += $isunknown(code) + $isunknown(valid) + $isunknown(overflow);
    end

    // ------------------------------------------------------------------------
    // Reset sequence
    // ------------------------------------------------------------------------
    initial begin
        cycles   = 0;
        unknowns = 0;

        // reset held with every input unknown
        rst_n = 1'b0;
        run   = 1'bx;
        gate  = 2'bxx;
        fout  = 1'bx;
        repeat (UNKNOWN_CYCLES) @(negedge clk);

        // still in reset, inputs as if a gate were running
        run  = 1'b1;
        gate = 2'd3;
        for (int i = 0; i < ARBITRARY; i++) begin
            fout = i[0];
            @(negedge clk);
        end

        // release with run low and fout still unknown, then toggling
        run   = 1'b0;
        gate  = 2'bxx;
        fout  = 1'bx;
        @(negedge clk);
        rst_n = 1'b1;
        repeat (FOUT_UNKNOWN) @(negedge clk);
        for (int i = FOUT_UNKNOWN; i < AFTER_CYCLES; i++) begin
            fout = i[1];
            @(negedge clk);
        end

        // half a clock on, so the last sample is in
        @(posedge clk);
        $display("reset cycles %0d unknowns %0d", cycles, unknowns);
        $finish(0);
    end

endmodule

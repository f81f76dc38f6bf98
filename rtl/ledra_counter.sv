// ==============================================================================
// ledra_counter.sv  Gated period counter for the tester
// ==============================================================================

module ledra_counter (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic [1:0]  gate,
    input  logic        fout,
    output logic [19:0] code,
    output logic        valid,
    output logic        overflow
);

    // ------------------------------------------------------------------------
    // fout synchroniser and edge detector
    // ------------------------------------------------------------------------
    logic fout_meta;
    logic fout_sync;
    logic fout_last;
    logic edge_seen;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fout_meta <= 1'b0;
            fout_sync <= 1'b0;
            fout_last <= 1'b0;
        end else begin
            fout_meta <= fout;
            fout_sync <= fout_meta;
            fout_last <= fout_sync;
        end
    end

    assign edge_seen = fout_sync & ~fout_last;

    // ------------------------------------------------------------------------
    // Gate sequencing
    // ------------------------------------------------------------------------
    // The gate length is taken at the edge that opens a gate, so a change of
    // gate mid-gate applies from the next code.
    logic        counting;
    logic [1:0]  gate_held;
    logic [9:0]  periods;
    logic [19:0] cycles;
    logic        gate_done;
    logic        saturated;
    logic        load;
    logic [9:0]  last_period;

    always_comb begin
        case (gate_held)
            2'd0:    last_period = 10'd15;
            2'd1:    last_period = 10'd63;
            2'd2:    last_period = 10'd255;
            default: last_period = 10'd1023;
        endcase
    end

    assign gate_done = counting & edge_seen & (periods == last_period);
    assign saturated = counting & (&cycles) & ~gate_done;
    assign load      = gate_done | saturated;

    // Consecutive gates share their boundary edge, so no period is lost
    // between codes. A saturated count waits for a fresh edge.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            counting  <= 1'b0;
            gate_held <= 2'd0;
            periods   <= 10'd0;
            cycles    <= 20'd0;
        end else if (!run || saturated) begin
            counting  <= 1'b0;
            periods   <= 10'd0;
            cycles    <= 20'd0;
        end else if (edge_seen && (!counting || gate_done)) begin
            counting  <= 1'b1;
            gate_held <= gate;
            periods   <= 10'd0;
            cycles    <= 20'd1;
        end else if (counting) begin
            if (edge_seen)
                periods <= periods + 10'd1;
            cycles <= cycles + 20'd1;
        end
    end

    // ------------------------------------------------------------------------
    // Code register, clock-gated
    // ------------------------------------------------------------------------
    // The 21 code flops are clocked only on a load, so they add no clock
    // current between codes. They take the count on the falling edge, half a
    // cycle before it restarts, because the gated clock lags clk and a rising
    // edge capture raced the counter (a code of 17 for 213 in the kit-cell
    // netlist, which has no clock tree). valid follows on the next rising edge.
    logic clk_n;
    logic code_clk;

    assign clk_n = ~clk;

    sky130_fd_sc_hd__dlclkp_1 u_code_gate (
        .CLK  (clk_n),
        .GATE (load),
        .GCLK (code_clk)
    );

    always_ff @(posedge code_clk or negedge rst_n) begin
        if (!rst_n) begin
            code     <= 20'd0;
            overflow <= 1'b0;
        end else begin
            code     <= cycles;
            overflow <= saturated;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            valid <= 1'b0;
        else
            valid <= load;
    end

endmodule

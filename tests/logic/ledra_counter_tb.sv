// ==============================================================================
// ledra_counter_tb.sv  Self-checking testbench of the period counter
// ==============================================================================
`timescale 1ps / 1ps

module ledra_counter_tb;

    localparam int MAX_STROBES = 64;
    localparam int IDLE_CYCLES = 4;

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

    // ------------------------------------------------------------------------
    // Stimulus file
    // ------------------------------------------------------------------------
    int     file;
    string  path;
    longint clock_ps;
    int     case_count;

    // case header
    int     case_index;
    real    v_in;
    int     trim;
    int     gate_code;
    int     run_level;
    longint offset_ps;
    longint tail_ps;
    int     segments;
    int     expected;

    // segment
    longint high_ps;
    longint low_ps;
    longint repeats;

    real    expect_code     [MAX_STROBES];
    int     expect_overflow [MAX_STROBES];

    int     checks;
    int     failures;

    task automatic stop_on_stimulus(input string what);
        $display("error stimulus %s", what);
        $fclose(file);
        $finish(0);
    endtask

    task automatic fail(input string what);
        failures++;
        $display("fail %0d %s", case_index, what);
    endtask

    // ------------------------------------------------------------------------
    // Clock
    // ------------------------------------------------------------------------
    initial begin
        clk = 1'b0;
        wait (clock_ps > 0);
        forever #(clock_ps / 2) clk = ~clk;
    end

    // ------------------------------------------------------------------------
    // Strobe monitor
    // ------------------------------------------------------------------------
    // Outputs are sampled on the falling clock, half a period clear of the
    // edge that updates them. Each output goes to $isunknown on its own,
    // because Icarus 13 flagged their known concatenation as unknown here.
    int          strobes;
    int          silent_changes;
    int          unknowns;
    logic [20:0] held;
    int          seen_code     [MAX_STROBES];
    int          seen_overflow [MAX_STROBES];

    always @(negedge clk) begin
        if (rst_n === 1'b1 && ($isunknown(valid) || $isunknown(overflow) || $isunknown(code)))
            unknowns++;
        if (valid === 1'b1) begin
            $display("strobe %0d %0t %0d %0d", case_index, $time, code, overflow);
            if (strobes < MAX_STROBES) begin
                seen_code[strobes]     = code;
                seen_overflow[strobes] = overflow;
            end
            strobes++;
        end else if ({overflow, code} !== held) begin
            silent_changes++;
        end
        held = {overflow, code};
    end

    // ------------------------------------------------------------------------
    // Case checks
    // ------------------------------------------------------------------------
    task automatic check_case;
        real error;

        checks += 3 + 2 * expected;
        if (strobes != expected)
            fail($sformatf("strobes %0d expected %0d", strobes, expected));
        for (int i = 0; i < expected; i++) begin
            if (i >= strobes || i >= MAX_STROBES) begin
                fail($sformatf("strobe %0d missing, no code", i));
                fail($sformatf("strobe %0d missing, no overflow", i));
            end else begin
                error = seen_code[i] - expect_code[i];
                if (error > 1.0 || error < -1.0)
                    fail($sformatf("strobe %0d code %0d expected %.3f", i, seen_code[i], expect_code[i]));
                if (seen_overflow[i] != expect_overflow[i])
                    fail($sformatf("strobe %0d overflow %0d expected %0d", i, seen_overflow[i],
                                   expect_overflow[i]));
            end
        end
        if (silent_changes != 0)
            fail($sformatf("code changed %0d times without valid", silent_changes));
        if (unknowns != 0)
            fail($sformatf("outputs unknown on %0d cycles", unknowns));
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------
    initial begin
        rst_n      = 1'b0;
        run        = 1'b0;
        gate       = 2'd0;
        fout       = 1'b0;
        clock_ps   = 0;
        case_index = 0;
        checks     = 0;
        failures   = 0;

        if (!$value$plusargs("stimulus=%s", path))
            stop_on_stimulus("no +stimulus= argument");
        file = $fopen(path, "r");
        if (file == 0)
            stop_on_stimulus({"cannot open ", path});
        if ($fscanf(file, " clock %d", clock_ps) != 1 || clock_ps <= 0 || clock_ps % 2 != 0)
            stop_on_stimulus("clock line");
        if ($fscanf(file, " cases %d", case_count) != 1 || case_count < 1)
            stop_on_stimulus("cases line");

        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        held  = {overflow, code};

        for (int index = 1; index <= case_count; index++) begin
            if ($fscanf(file, " case %d %f %d %d %d %d %d %d %d", case_index, v_in, trim, gate_code,
                        run_level, offset_ps, tail_ps, segments, expected) != 9
                || case_index != index || segments < 1 || expected > MAX_STROBES)
                stop_on_stimulus($sformatf("case %0d header", index));

            // idle with run low, so every case opens on a fresh edge
            @(negedge clk);
            strobes        = 0;
            silent_changes = 0;
            unknowns       = 0;
            run            = 1'b0;
            fout           = 1'b0;
            repeat (IDLE_CYCLES) @(negedge clk);
            $display("case %0d %.3f %0d %0d %0d", case_index, v_in, trim, gate_code, run_level);

            gate = gate_code[1:0];
            run  = run_level[0];
            #(offset_ps);
            for (int segment = 0; segment < segments; segment++) begin
                if ($fscanf(file, " seg %d %d %d", high_ps, low_ps, repeats) != 3
                    || high_ps <= 0 || low_ps < 0 || repeats < 1)
                    stop_on_stimulus($sformatf("case %0d segment %0d", index, segment));
                repeat (repeats) begin
                    fout = 1'b1;
                    #(high_ps);
                    if (low_ps > 0) begin
                        fout = 1'b0;
                        #(low_ps);
                    end
                end
            end
            #(tail_ps);

            // the strobe of a gate closed late in the tail is one clock behind
            @(negedge clk);
            run = 1'b0;
            repeat (IDLE_CYCLES) @(negedge clk);

            for (int i = 0; i < expected; i++)
                if ($fscanf(file, " code %f %d", expect_code[i], expect_overflow[i]) != 2)
                    stop_on_stimulus($sformatf("case %0d code %0d", index, i));
            if (expected >= 0)
                check_case();
        end

        $fclose(file);
        $display("summary checks %0d failures %0d", checks, failures);
        $finish(0);
    end

endmodule

// Dither controller sequence test

`timescale 1ns / 1ps

module ctrl_tb;

    logic       clk = 1'b0;
    logic       en = 1'b0;
    logic       step32 = 1'b0;
    logic       dither_en = 1'b0;
    logic [2:0] src;
    logic [2:0] snk;
    logic       tick;

    ctrl dut (
        .clk(clk),
        .en(en),
        .step32(step32),
        .dither_en(dither_en),
        .src(src),
        .snk(snk),
        .tick(tick)
    );

    always #5 clk = !clk;

    // List the reference triangle step by step
    int ramp[$];
    int step_src[$];
    int step_snk[$];

    initial begin
        for (int value = 0; value <= 7; value++) ramp.push_back(value);
        for (int value = 6; value >= 1; value--) ramp.push_back(value);
        foreach (ramp[i]) begin
            step_src.push_back(ramp[i]);
            step_snk.push_back(0);
        end
        foreach (ramp[i]) begin
            step_src.push_back(0);
            step_snk.push_back(ramp[i]);
        end
    end

    // Count the edges seen since the last restart
    int   run_edges = 0;
    logic ref_tick = 1'b0;

    always @(posedge clk or negedge en) begin
        if (!en) begin
            run_edges = 0;
            ref_tick  = 1'b0;
        end else begin
            ref_tick = !ref_tick;
            if (dither_en) run_edges++;
            else run_edges = 0;
        end
    end

    int failures = 0;
    int checks = 0;
    int phase_failures = 0;
    int max_src = 0;
    int max_snk = 0;

    // Compare every output with the reference
    task automatic check();
        int length;
        int index;
        int want_src;
        int want_snk;

        length = step32 ? 32 : 4;
        want_src = 0;
        want_snk = 0;
        if (run_edges > 0) begin
            index = ((run_edges - 1) / length) % step_src.size();
            want_src = step_src[index];
            want_snk = step_snk[index];
        end

        checks++;
        if (src !== want_src[2:0] || snk !== want_snk[2:0] || tick !== ref_tick) begin
            failures++;
            phase_failures++;
            if (failures <= 10)
                $display("mismatch at %0t: src %b snk %b tick %b, expected %0d %0d %b",
                         $time, src, snk, tick, want_src, want_snk, ref_tick);
        end
        if (src > max_src) max_src = src;
        if (snk > max_snk) max_snk = snk;
    endtask

    // Check between rising edges
    bit checking = 1'b0;

    always @(negedge clk) if (checking) check();

    task automatic run(input int edges, input string label);
        phase_failures = 0;
        repeat (edges) @(posedge clk);
        @(negedge clk);
        $display("%-28s edges %5d, mismatches %0d", label, edges, phase_failures);
    endtask

    // Drop en just after a rising edge and check the asynchronous clear
    task automatic reset_midrun(input string label);
        @(posedge clk);
        #2 en = 1'b0;
        #1 check();
        if (src !== 3'd0 || snk !== 3'd0 || tick !== 1'b0) begin
            failures++;
            $display("outputs not cleared by en low at %0t", $time);
        end
        repeat (3) @(posedge clk);
        @(negedge clk);
        $display("%-28s outputs %0d %0d %b", label, src, snk, tick);
    endtask

    localparam int CYCLE = 28;

    initial begin
        $timeformat(-9, 1, " ns", 0);
        $display("ctrl_tb: start");
        @(negedge clk);
        @(negedge clk);
        checking = 1'b1;

        // Run with short steps
        step32 = 1'b0;
        dither_en = 1'b1;
        @(negedge clk) en = 1'b1;
        run(3 * CYCLE * 4, "step32 low, three cycles");

        // Clear mid-run and restart
        reset_midrun("en low mid-run");
        @(negedge clk) en = 1'b1;
        run(CYCLE * 4 + 13, "restart, step32 low");

        // Switch to long steps while held in reset
        reset_midrun("en low before step32 high");
        step32 = 1'b1;
        @(negedge clk) en = 1'b1;
        run(2 * CYCLE * 32, "step32 high, two cycles");

        // Hold dither off, then resume
        @(negedge clk) dither_en = 1'b0;
        run(50, "dither_en low, step32 high");
        @(negedge clk) dither_en = 1'b1;
        run(CYCLE * 32 + 100, "dither_en high, step32 high");

        // Back to short steps while dither is off
        @(negedge clk) dither_en = 1'b0;
        run(20, "dither_en low, step32 high");
        step32 = 1'b0;
        run(20, "dither_en low, step32 low");
        @(negedge clk) dither_en = 1'b1;
        run(2 * CYCLE * 4 + 7, "dither_en high, step32 low");

        // Start with dither off and en low
        reset_midrun("en low with dither on");
        dither_en = 1'b0;
        @(negedge clk) en = 1'b1;
        run(40, "en high, dither_en low");
        @(negedge clk) dither_en = 1'b1;
        run(CYCLE * 4, "dither_en high after en");
        reset_midrun("en low at the end");

        checking = 1'b0;

        // Require both peak codes
        if (max_src != 7 || max_snk != 7) begin
            failures++;
            $display("peak codes src %0d snk %0d, expected 7 and 7", max_src, max_snk);
        end
        if (checks < 3000) begin
            failures++;
            $display("only %0d checks ran", checks);
        end

        $display("ctrl_tb: %0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

// Controller on the oscillator model

`timescale 1ns / 1fs

module model_ctrl_tb;

    localparam real SECOND = 1e9;
    localparam int  CYCLE = 28;
    // A unit step moves the period by about 0.4%, and the model is exact to a few fs.
    localparam real TOLERANCE = 1e-4;
    localparam real EDGE_LIMIT = 20000.0;

    logic       en;
    logic       range = 1'b0;
    logic       step32 = 1'b0;
    logic       dither_en = 1'b0;
    logic [2:0] src;
    logic [2:0] snk;
    logic       clk_out;
    logic       tick;

    dither_model clocked (
        .en(en),
        .range(range),
        .step32(step32),
        .dither_en(dither_en),
        .clk_out(clk_out),
        .src(src),
        .snk(snk),
        .tick(tick)
    );

    int failures = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= 12) $display("model_ctrl_tb: FAIL at %t: %s", $realtime, message);
    endtask

    // Period from the equation of the parameter file
    function automatic real charge_current(input int src_code, input int snk_code);
        return clocked.oscillator.charge_src[src_code] + clocked.oscillator.charge_snk[snk_code]
               - (clocked.oscillator.charge_src[0] + clocked.oscillator.charge_snk[0]) / 2.0;
    endfunction

    function automatic real discharge_current(input int src_code, input int snk_code);
        return clocked.oscillator.discharge_src[src_code] + clocked.oscillator.discharge_snk[snk_code]
               - (clocked.oscillator.discharge_src[0] + clocked.oscillator.discharge_snk[0]) / 2.0;
    endfunction

    function automatic real expected_period(input int src_code, input int snk_code,
                                            input logic range_b);
        real charge;
        real discharge;
        real cap;
        real delay_hi;
        real delay_lo;
        real window;

        charge = charge_current(src_code, snk_code);
        discharge = discharge_current(src_code, snk_code);
        cap = range_b ? clocked.oscillator.cap_b : clocked.oscillator.cap_a;
        delay_hi = range_b ? clocked.oscillator.delay_hi_b + clocked.oscillator.overdrive_hi_b * cap / charge
                           : clocked.oscillator.delay_hi_a + clocked.oscillator.overdrive_hi_a * cap / charge;
        delay_lo = range_b ? clocked.oscillator.delay_lo_b + clocked.oscillator.overdrive_lo_b * cap / discharge
                           : clocked.oscillator.delay_lo_a + clocked.oscillator.overdrive_lo_a * cap / discharge;
        window = clocked.oscillator.v_high - clocked.oscillator.v_low;
        return (window * cap / charge + delay_hi + delay_lo * discharge / charge
                + window * cap / discharge + delay_lo + delay_hi * charge / discharge) * SECOND;
    endfunction

    // List the reference triangle step by step
    int step_src[$];
    int step_snk[$];

    initial begin
        for (int value = 0; value <= 7; value++) begin
            step_src.push_back(value);
            step_snk.push_back(0);
        end
        for (int value = 6; value >= 1; value--) begin
            step_src.push_back(value);
            step_snk.push_back(0);
        end
        for (int value = 0; value <= 7; value++) begin
            step_src.push_back(0);
            step_snk.push_back(value);
        end
        for (int value = 6; value >= 1; value--) begin
            step_src.push_back(0);
            step_snk.push_back(value);
        end
    end

    // Count the rising edges since the last restart
    // en low forces clk_out high, and that edge must not count.
    int   run_edges = 0;
    logic range_taken = 1'b1;

    always @(posedge clk_out or negedge en) begin
        if (en !== 1'b1) begin
            run_edges = 0;
            range_taken = 1'b1;
        end else begin
            range_taken = range;
            if (dither_en) run_edges++;
            else run_edges = 0;
        end
    end

    // Check the codes and the step length between rising edges
    bit   checking = 1'b0;
    int   code_checks = 0;
    int   code_mismatches = 0;
    int   run_length = 0;
    bit   step_open = 1'b0;
    int   steps_of [2];
    logic [5:0] last_code = '0;

    always @(negedge clk_out) begin
        int length;
        int index;
        int want_src;
        int want_snk;

        if (checking && en === 1'b1) begin
            length = step32 ? 32 : 4;
            want_src = 0;
            want_snk = 0;
            if (run_edges > 0) begin
                index = ((run_edges - 1) / length) % step_src.size();
                want_src = step_src[index];
                want_snk = step_snk[index];
            end
            code_checks++;
            if (src !== want_src[2:0] || snk !== want_snk[2:0]) begin
                code_mismatches++;
                fail($sformatf("src %b snk %b, expected %0d and %0d after %0d edges", src, snk,
                               want_src, want_snk, run_edges));
            end
            if (clocked.oscillator.range_q !== range_taken)
                fail($sformatf("range_q %b, expected %b", clocked.oscillator.range_q, range_taken));

            // A step opens at a restart or a code change and must last one step length
            if (run_edges == 0) begin
                step_open = 1'b0;
            end else if (run_edges == 1 || {src, snk} != last_code) begin
                if (step_open && run_edges != 1) begin
                    steps_of[step32]++;
                    if (run_length != length)
                        fail($sformatf("step of code %b lasted %0d clocks, expected %0d",
                                       last_code, run_length, length));
                end
                step_open = 1'b1;
                run_length = 1;
            end else begin
                run_length++;
            end
            last_code = {src, snk};
        end
    end

    // Time the steps
    // The first clock of a step starts below V_L by the turn overshoot of the previous code, so
    // only clocks whose previous clock had the same code and range are timed.
    realtime last_rise;
    bit      rise_seen = 1'b0;
    bit      sampled = 1'b0;
    logic [5:0] period_code;
    logic       period_range;
    logic [5:0] previous_code;
    logic       previous_range;
    bit         previous_seen = 1'b0;

    logic [5:0] step_code;
    logic       step_range;
    real        step_sum = 0.0;
    int         step_count = 0;
    int         steps_timed = 0;
    int         period_errors = 0;
    real        shortest [2][15];
    real        longest [2][15];
    int         timed_steps [2][15];

    initial begin
        for (int range_index = 0; range_index < 2; range_index++) begin
            for (int ordinal = 0; ordinal < 15; ordinal++) begin
                shortest[range_index][ordinal] = 1e30;
                longest[range_index][ordinal] = 0.0;
                timed_steps[range_index][ordinal] = 0;
            end
        end
    end

    // Name a range and a step
    function automatic string range_name(input int range_b);
        return (range_b != 0) ? "B" : "A";
    endfunction

    function automatic string code_name(input int ordinal);
        if (ordinal > 7) return $sformatf("src %0d", ordinal - 7);
        if (ordinal < 7) return $sformatf("snk %0d", 7 - ordinal);
        return "code 0";
    endfunction

    task automatic close_step();
        real mean;
        real expected;
        int  ordinal;

        if (step_count > 0) begin
            mean = step_sum / step_count;
            expected = expected_period(int'(step_code[5:3]), int'(step_code[2:0]), step_range);
            steps_timed++;
            if (mean / expected - 1.0 > TOLERANCE || 1.0 - mean / expected > TOLERANCE) begin
                period_errors++;
                fail($sformatf("code src %0d snk %0d range %s: period %.4f ns, expected %.4f ns",
                               step_code[5:3], step_code[2:0], range_name(int'(step_range)), mean,
                               expected));
            end
            ordinal = 7 + int'(step_code[5:3]) - int'(step_code[2:0]);
            timed_steps[step_range][ordinal]++;
            if (mean < shortest[step_range][ordinal]) shortest[step_range][ordinal] = mean;
            if (mean > longest[step_range][ordinal]) longest[step_range][ordinal] = mean;
        end
        step_sum = 0.0;
        step_count = 0;
    endtask

    always @(negedge clk_out) begin
        if (en === 1'b1) begin
            period_code = {src, snk};
            period_range = range_taken;
            sampled = 1'b1;
        end
    end

    always @(posedge clk_out) begin
        if (en === 1'b1) begin
            if (rise_seen && sampled) begin
                if (step_count > 0 && (period_code != step_code || period_range != step_range))
                    close_step();
                if (previous_seen && period_code == previous_code &&
                    period_range == previous_range) begin
                    step_code = period_code;
                    step_range = period_range;
                    step_sum += $realtime - last_rise;
                    step_count++;
                end
                previous_code = period_code;
                previous_range = period_range;
                previous_seen = 1'b1;
            end
            last_rise = $realtime;
            rise_seen = 1'b1;
            sampled = 1'b0;
        end
    end

    always @(negedge en) begin
        close_step();
        rise_seen = 1'b0;
        previous_seen = 1'b0;
        sampled = 1'b0;
    end

    // Time the first charge ramp after en, which runs in range B from ground
    int first_ramps = 0;

    always @(posedge en) begin
        realtime start;
        real     expected;

        start = $realtime;
        @(negedge clk_out or negedge en);
        if (en === 1'b1) begin
            expected = (clocked.oscillator.cap_b * clocked.oscillator.v_high / charge_current(0, 0) + clocked.oscillator.delay_hi_b
                        + clocked.oscillator.overdrive_hi_b * clocked.oscillator.cap_b / charge_current(0, 0)) * SECOND;
            first_ramps++;
            if (($realtime - start) / expected - 1.0 > TOLERANCE ||
                1.0 - ($realtime - start) / expected > TOLERANCE)
                fail($sformatf("first ramp after en took %.4f ns, expected %.4f ns in range B",
                               $realtime - start, expected));
        end
    end

    // Wait for one clock edge or stop
    task automatic clock_edge(input bit rising);
        bit seen;

        seen = 1'b0;
        fork
            begin
                if (rising) @(posedge clk_out);
                else @(negedge clk_out);
                seen = 1'b1;
            end
            #(EDGE_LIMIT);
        join_any
        disable fork;
        if (!seen) begin
            fail($sformatf("no clock edge within %.0f ns", EDGE_LIMIT));
            $display("failures = %0d", failures);
            $fatal(1, "model_ctrl_tb: the clock stopped");
        end
    endtask

    task automatic run(input int edges, input string label);
        int mismatches_before;
        int steps_before;
        int errors_before;

        mismatches_before = code_mismatches;
        steps_before = steps_timed;
        errors_before = period_errors;
        repeat (edges) clock_edge(1'b1);
        clock_edge(1'b0);
        $display("model_ctrl_tb: %-30s %5d clocks, %0d code mismatches, %3d steps timed, %0d off",
                 label, edges, code_mismatches - mismatches_before, steps_timed - steps_before,
                 period_errors - errors_before);
    endtask

    // Drop en in mid-clock and check the hold
    task automatic disable_midrun(input string label);
        clock_edge(1'b0);
        #20 en = 1'b0;
        #50;
        if (clk_out !== 1'b1 || src !== 3'd0 || snk !== 3'd0 || clocked.oscillator.ramp != 0.0 ||
            clocked.oscillator.range_q !== 1'b1)
            fail($sformatf("en low holds clk_out %b src %b snk %b ramp %g V range_q %b", clk_out,
                           src, snk, clocked.oscillator.ramp, clocked.oscillator.range_q));
        $display("model_ctrl_tb: %-30s clk_out %b, codes %0d %0d, ramp %g V", label, clk_out, src,
                 snk, clocked.oscillator.ramp);
    endtask

    // Change a pin just after a falling edge, away from the rising edge that samples it
    task automatic after_fall();
        clock_edge(1'b0);
        #1;
    endtask

    initial begin
        $timeformat(-9, 3, " ns", 0);
        $display("model_ctrl_tb: start");

        // Start in range A with short steps
        // en falls just after time 0, because the controller clears on the edge and clk_out
        // stands still while en is low.
        #1 en = 1'b0;
        dither_en = 1'b1;
        wait (clocked.oscillator.loaded);
        #100 en = 1'b1;
        checking = 1'b1;
        run(3 * CYCLE * 4 + 50, "step32 low, range A");

        // Restart in mid-profile with long steps
        disable_midrun("en low in mid-profile");
        step32 = 1'b1;
        #100 en = 1'b1;
        run(2 * CYCLE * 32 + 300, "restart, step32 high");

        // Hold dither off, then resume
        after_fall();
        dither_en = 1'b0;
        run(60, "dither_en low");
        after_fall();
        dither_en = 1'b1;
        run(CYCLE * 32 + 40, "dither_en high again");

        // Range B with short steps, set while dither is off
        after_fall();
        dither_en = 1'b0;
        run(10, "dither_en low");
        after_fall();
        step32 = 1'b0;
        range = 1'b1;
        run(10, "range B, dither_en low");
        after_fall();
        dither_en = 1'b1;
        run(2 * CYCLE * 4 + 30, "range B, step32 low");

        // Restart in range B
        disable_midrun("en low in range B");
        #100 en = 1'b1;
        run(CYCLE * 4 + 10, "restart in range B");
        disable_midrun("en low at the end");
        checking = 1'b0;

        // Print the timed periods and demand their order
        // A higher source code must give a shorter period and a higher sink code a longer one.
        for (int range_index = 0; range_index < 2; range_index++) begin
            for (int ordinal = 14; ordinal >= 0; ordinal--) begin
                if (timed_steps[range_index][ordinal] == 0) begin
                    fail($sformatf("range %s %s never timed", range_name(range_index),
                                   code_name(ordinal)));
                    continue;
                end
                $display("model_ctrl_tb: range %s %-6s %2d steps, %.4f to %.4f ns",
                         range_name(range_index), code_name(ordinal),
                         timed_steps[range_index][ordinal], shortest[range_index][ordinal],
                         longest[range_index][ordinal]);
                if (ordinal < 14 && timed_steps[range_index][ordinal + 1] > 0 &&
                    longest[range_index][ordinal + 1] >= shortest[range_index][ordinal])
                    fail($sformatf("range %s %s is not slower than %s",
                                   range_name(range_index), code_name(ordinal),
                                   code_name(ordinal + 1)));
            end
        end

        // Demand that every kind of check ran
        if (code_checks < 3000) fail($sformatf("only %0d code checks ran", code_checks));
        if (steps_of[0] < 100 || steps_of[1] < 50)
            fail($sformatf("only %0d short and %0d long steps were counted", steps_of[0],
                           steps_of[1]));
        if (first_ramps != 3) fail($sformatf("%0d first ramps timed, expected 3", first_ramps));

        $display("model_ctrl_tb: %0d code checks, %0d short and %0d long steps, %0d steps timed",
                 code_checks, steps_of[0], steps_of[1], steps_timed);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

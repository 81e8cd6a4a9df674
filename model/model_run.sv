// Oscillator model run

`timescale 1ns / 1fs

module model_run;

    localparam real SECOND = 1e9;
    localparam int  PROFILE = 28 * 32;
    // No period of either range comes near 20 us, so a longer wait means a stopped clock.
    localparam real EDGE_LIMIT = 20000.0;

    logic       en;
    logic       range = 1'b0;
    logic       step32 = 1'b1;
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
        if (!seen)
            $fatal(1, "model_run: no %s edge of clk_out within %.0f ns at %t",
                   rising ? "rising" : "falling", EDGE_LIMIT, $realtime);
        if (clk_out !== rising)
            $fatal(1, "model_run: clk_out is %b at %t", clk_out, $realtime);
    endtask

    // Mean frequency over a number of rising edge periods
    task automatic measure(input int periods, output real frequency);
        realtime start;

        start = $realtime;
        repeat (periods) clock_edge(1'b1);
        frequency = periods / (($realtime - start) / SECOND);
    endtask

    initial begin
        string edges_name;
        int    profiles;
        int    edges_file;
        int    clocks;
        real   fcenter_a;
        real   fcenter_b;

        if (!$value$plusargs("edges=%s", edges_name))
            $fatal(1, "model_run: no +edges=FILE given");
        if (!$value$plusargs("profiles=%d", profiles)) profiles = 6;
        if (profiles < 1) $fatal(1, "model_run: +profiles must be at least 1, not %0d", profiles);
        $timeformat(-9, 3, " ns", 0);

        // Start in range A without dither
        // en falls just after time 0, because the controller clears on the edge and clk_out
        // stands still while en is low.
        #1 en = 1'b0;
        #100 en = 1'b1;
        $display("model_run: en high at %t, range A, dither off", $realtime);

        // Measure range A
        repeat (40) clock_edge(1'b1);
        measure(64, fcenter_a);
        $display("model_fcenter_a_mhz = %.6f", fcenter_a / 1e6);

        // Measure range B
        // Pins change at a falling edge, away from the rising edge that samples them.
        clock_edge(1'b0);
        range = 1'b1;
        repeat (16) clock_edge(1'b1);
        measure(32, fcenter_b);
        $display("model_fcenter_b_mhz = %.6f", fcenter_b / 1e6);

        // Back to range A, then start the dither
        clock_edge(1'b0);
        range = 1'b0;
        repeat (40) clock_edge(1'b1);
        clock_edge(1'b0);
        dither_en = 1'b1;
        $display("model_run: dither on at %t, writing %0d profiles to %s", $realtime, profiles,
                 edges_name);

        // Write the edges from the first clock of code 0
        // The profile is counted from the rise of dither_en, whose next rising edge is the
        // controller's first clock of state 0. The edge after the last clock closes the record.
        edges_file = $fopen(edges_name, "w");
        if (edges_file == 0) $fatal(1, "model_run: cannot write %s", edges_name);
        clocks = profiles * PROFILE;
        for (int edge_index = 0; edge_index <= clocks; edge_index++) begin
            clock_edge(1'b1);
            $fwrite(edges_file, "%.15e\n", $realtime / SECOND);
        end
        $fclose(edges_file);

        $display("model_clocks = %0d", clocks);
        $display("model_edges = %0d", clocks + 1);
        $finish;
    end

endmodule

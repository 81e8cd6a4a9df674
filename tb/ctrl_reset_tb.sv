// Dither controller reset test

`timescale 1ns / 1ps

module ctrl_reset_tb;

    logic       clk = 1'b0;
    logic       en;
    logic [6:0] outputs [4];

    always #5 clk = !clk;

    // Build one controller per setting of step32 and dither_en
    for (genvar setting = 0; setting < 4; setting++) begin : g_dut
        ctrl dut (
            .clk(clk),
            .en(en),
            .step32(setting[0]),
            .dither_en(setting[1]),
            .src(outputs[setting][2:0]),
            .snk(outputs[setting][5:3]),
            .tick(outputs[setting][6])
        );
    end

    int unknown = 0;

    // Count output bits that are X or Z
    task automatic count_unknown(input string label);
        int found = 0;
        for (int setting = 0; setting < 4; setting++)
            for (int bit_index = 0; bit_index < 7; bit_index++)
                if (outputs[setting][bit_index] === 1'bx || outputs[setting][bit_index] === 1'bz)
                    found++;
        unknown += found;
        $display("%-20s unknown bits %0d of %0d", label, found, 4 * 7);
    endtask

    initial begin
        $display("ctrl_reset_tb: start");
        en = 1'b0;

        // Hold en low over a few edges
        repeat (3) @(posedge clk);
        #2 count_unknown("after reset");

        // Release en and let every controller run
        @(negedge clk) en = 1'b1;
        repeat (300) @(posedge clk);
        #2 count_unknown("after en rises");

        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule

// Dither controller cosimulation top

`timescale 1ns / 1ps

module ctrl_cosim (
    input  logic [3:0] din,
    output logic [6:0] dout
);

    logic [3:0] level;

    // Hold each input through its threshold band
    // adc_bridge reports X between in_low and in_high, so a plain 0 to 1 ramp would reach the
    // controller as two rising edges (0 to X, then X to 1). Keeping the last known level gives
    // one clean edge per crossing.
    always @(din) begin
        for (int index = 0; index < 4; index++)
            if (din[index] === 1'b0 || din[index] === 1'b1)
                level[index] = din[index];
    end

    ctrl core (
        .clk(level[0]),
        .en(level[1]),
        .step32(level[2]),
        .dither_en(level[3]),
        .src(dout[2:0]),
        .snk(dout[5:3]),
        .tick(dout[6])
    );

endmodule

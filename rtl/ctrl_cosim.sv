// Dither controller cosimulation top

`timescale 1ns / 1ps

module ctrl_cosim (
    input  logic [3:0] din,
    output logic [6:0] dout
);

    logic [3:0] level;

    // Start in reset
    // d_cosim passes the inputs only when one of them changes, so the levels at time zero never
    // reach the logic, and an en that rises before the first clock edge would leave the registers
    // unknown. The held levels therefore start with en high and drop it 1 ps later, which gives
    // the asynchronous reset a falling edge before the first event arrives.
    initial begin
        level = 4'b0010;
        #0.001 level = 4'b0000;
    end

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

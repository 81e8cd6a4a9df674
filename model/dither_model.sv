// Oscillator model clocking the controller

`timescale 1ns / 1fs

module dither_model (
    input  logic       en,
    input  logic       range,
    input  logic       step32,
    input  logic       dither_en,
    output logic       clk_out,
    output logic [2:0] src,
    output logic [2:0] snk,
    output logic       tick
);

    osc_model oscillator (
        .en(en),
        .range(range),
        .src(src),
        .snk(snk),
        .clk_out(clk_out)
    );

    ctrl controller (
        .clk(clk_out),
        .en(en),
        .step32(step32),
        .dither_en(dither_en),
        .src(src),
        .snk(snk),
        .tick(tick)
    );

endmodule

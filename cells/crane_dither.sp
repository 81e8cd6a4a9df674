* crane-dither top level

.subckt crane_dither vref en range step32 dither_en clk_out vdd vss
xosc vref en range src0 src1 src2 snk0 snk1 snk2 clk_out vdd vss osc
xctrl clk_out en step32 dither_en src0 src1 src2 snk0 snk1 snk2 tick vdd vss ctrl
cw1 src0 vss 3f
cw2 src1 vss 3f
cw3 src2 vss 3f
cw4 snk0 vss 3f
cw5 snk1 vss 3f
cw6 snk2 vss 3f
cw7 tick vss 1f
.ends crane_dither

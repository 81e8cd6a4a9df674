* Oscillator without the controller

.subckt osc vref en range src0 src1 src2 snk0 snk1 snk2 clk_out vdd vss

* Reference and bias
xref vref en pbias ng ng vdd vss ref
xbias pbias vh nsh vsrc vsnk nbias vcas vdd vss bias

* Thresholds
xlad vh vl vss ladder

* Dither arrays on the shared node
xsrc src0 src1 src2 vsrc nsh vdd vss steer_src
xsnk snk0 snk1 snk2 vsnk nsh vdd vss steer_snk

* Ramp
xcore ramp dir nsh vcas range_q en vdd vss core

* Comparators and latch
xchi ramp vh hi nbias vdd vss comp_hi
xclo ramp vl lo pbias vdd vss comp_lo
xlat hi lo en range dir range_q vdd vss latch
xbuf dir clk_out vdd vss buffer

* Estimated wire loads of the top-level routes
cw1 nsh vss 5f
cw2 vh vss 10f
cw3 vl vss 10f
cw4 hi vss 3f
cw5 lo vss 3f
cw6 pbias vss 10f
cw10 ng vss 3f
cw7 nbias vss 5f
cw8 vsrc vss 5f
cw9 vsnk vss 5f
cw11 vcas vss 5f
* Ramp route from the drawn core to both comparator inputs, about 120 um of Metal3
cw12 ramp vss 10f
.ends osc

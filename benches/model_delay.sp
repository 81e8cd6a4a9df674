* Threshold-to-turn delays at the ramp slopes of both ranges

* Supply and reference through real impedances
vdd vdd 0 {vdd}
vhalf half 0 {vdd / 2}
vref vrs 0 0.3
rref vrs vref 10k
cvref vref 0 1p
vrefen refens 0 {vdd}
rrefen refens refen 1k
ven ens 0 pwl(0 0 10n 0 11n {vdd})
ren ens en 1k
vrange rs 0 0
rrange rs range 1k
vcode codes 0 0
rsrc0 codes src0 1k
rsrc1 codes src1 1k
rsrc2 codes src2 1k
rsnk0 codes snk0 1k
rsnk1 codes snk1 1k
rsnk2 codes snk2 1k

* Oscillator as in osc.sp, with the ramp driven by the bench
xref vref refen pbias ng ng vdd 0 ref
xbias pbias vh nsh vsrc vsnk nbias vcas vdd 0 bias
xlad vh vl 0 ladder
xsrc src0 src1 src2 vsrc nsh vdd 0 steer_src
xsnk snk0 snk1 snk2 vsnk nsh vdd 0 steer_snk
xcore ramp dir nsh vcas range_q en vdd 0 core
xchi ramp vh hi nbias vdd 0 comp_hi
xclo ramp vl lo pbias vdd 0 comp_lo
xlat hi lo en range dir range_q vdd 0 latch
xbuf dir clk vdd 0 buffer
cw1 nsh 0 5f
cw2 vh 0 10f
cw3 vl 0 10f
cw4 hi 0 3f
cw5 lo 0 3f
cw6 pbias 0 10f
cw10 ng 0 3f
cw7 nbias 0 5f
cw8 vsrc 0 5f
cw9 vsnk 0 5f
cw11 vcas 0 5f
cw12 ramp 0 10f
cclk clk 0 55f

* Thresholds of the model, from the operating point
vthh thh 0 {v_high}
vthl thl 0 {v_low}

* One triangle at the slopes of range A, then one at those of range B, each from 20 mV below V_L
* to 20 mV above V_H and back. Each comparator must see the whole ramp before its crossing,
* because it recovers from deep overdrive: an approach of only 50 mV read 2 ns short at ff_cold.
.param edge = 20m
.param swing = {v_high - v_low + 2 * edge}
.param ta1 = 60n
.param ta2 = {ta1 + swing / slope_a_up}
.param ta3 = {ta2 + swing / slope_a_down}
.param tb2 = {ta3 + swing / slope_b_up}
.param tb3 = {tb2 + swing / slope_b_down}
.param tend = {tb3 + 20n}
vramp rampd 0 pwl(0 {v_low - edge} {ta1} {v_low - edge} {ta2} {v_high + edge} {ta3} {v_low - edge}
+ {tb2} {v_high + edge} {tb3} {v_low - edge})
rramp rampd ramp 100

.nodeset v(vsrc)=0.7 v(vsnk)=0.5 v(xbias.pbf)=0.6
.include $ROOT/benches/transient_options.sp
.tran 0.1n {tend} 0 0.2n
.save v(ramp) v(dir) v(thh) v(thl) v(half)

.control
run

* Delay from each crossing of the operating point's thresholds to the turn of dir
* It holds the comparator offsets and the kick of the ramp into the ladder taps.
meas tran cross_hi_a when v(ramp)=v(thh) rise=1
meas tran turn_hi_a when v(dir)=v(half) fall=1
meas tran cross_lo_a when v(ramp)=v(thl) fall=1
meas tran turn_lo_a when v(dir)=v(half) rise=1
meas tran cross_hi_b when v(ramp)=v(thh) rise=2
meas tran turn_hi_b when v(dir)=v(half) fall=2
meas tran cross_lo_b when v(ramp)=v(thl) fall=2
meas tran turn_lo_b when v(dir)=v(half) rise=2
let delay_hi_a = turn_hi_a - cross_hi_a
let delay_lo_a = turn_lo_a - cross_lo_a
let delay_hi_b = turn_hi_b - cross_hi_b
let delay_lo_b = turn_lo_b - cross_lo_b
echo "delay_hi_a = $&delay_hi_a"
echo "delay_lo_a = $&delay_lo_a"
echo "delay_hi_b = $&delay_hi_b"
echo "delay_lo_b = $&delay_lo_b"
.endc

.end

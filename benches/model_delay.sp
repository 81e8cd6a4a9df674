* Threshold-to-turn delays at the ramp slopes of both ranges, codes +7 and -7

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

* Triangles at the slopes of codes +7 and -7 of each range, each from 20 mV below V_L to 20 mV
* above V_H and back. Each comparator must see the whole ramp before its crossing, because it
* recovers from deep overdrive: an approach of only 50 mV read 2 ns short at ff_cold. Range A runs
* four triangles before it reads one, because the kick of the ramp into the ladder taps takes a few
* periods to repeat: at tt the first four read comp_hi 6.41, 5.90, 5.50 and 5.32 ns.
.param edge = 20m
.param swing = {v_high - v_low + 2 * edge}
.param t0 = 60n
.param t1u = {t0 + swing / slope_a_up_fast}
.param t1d = {t1u + swing / slope_a_down_fast}
.param t2u = {t1d + swing / slope_a_up_fast}
.param t2d = {t2u + swing / slope_a_down_fast}
.param t3u = {t2d + swing / slope_a_up_fast}
.param t3d = {t3u + swing / slope_a_down_fast}
.param t4u = {t3d + swing / slope_a_up_fast}
.param t4d = {t4u + swing / slope_a_down_fast}
.param t5u = {t4d + swing / slope_a_up_slow}
.param t5d = {t5u + swing / slope_a_down_slow}
.param t6u = {t5d + swing / slope_b_up_fast}
.param t6d = {t6u + swing / slope_b_down_fast}
.param t7u = {t6d + swing / slope_b_up_slow}
.param t7d = {t7u + swing / slope_b_down_slow}
.param tend = {t7d + 20n}
.csparam t3d = {t3d}
.csparam t4d = {t4d}
.csparam t5d = {t5d}
.csparam t6d = {t6d}
.csparam t4u = {t4u}
.csparam t5u = {t5u}
.csparam t6u = {t6u}
.csparam t7u = {t7u}
vramp rampd 0 pwl(0 {v_low - edge} {t0} {v_low - edge} {t1u} {v_high + edge}
+ {t1d} {v_low - edge} {t2u} {v_high + edge} {t2d} {v_low - edge} {t3u} {v_high + edge}
+ {t3d} {v_low - edge} {t4u} {v_high + edge} {t4d} {v_low - edge} {t5u} {v_high + edge}
+ {t5d} {v_low - edge} {t6u} {v_high + edge} {t6d} {v_low - edge} {t7u} {v_high + edge}
+ {t7d} {v_low - edge})
rramp rampd ramp 100

.nodeset v(vsrc)=0.7 v(vsnk)=0.5 v(xbias.pbf)=0.6
.include $ROOT/benches/transient_options.sp
.tran 0.1n {tend} 0 0.5n
.save v(ramp) v(dir) v(thh) v(thl) v(half)

.control
run

* Delay from each crossing of the operating point's thresholds to the turn of dir
* It holds the comparator offsets and the kick of the ramp into the ladder taps. Each crossing is
* timed from the start of its own edge, because the plate refresh in range A can lift the ramp back
* over V_L for a moment after a turn.
meas tran cross_hi_a_fast when v(ramp)=v(thh) rise=1 td=$&t3d
meas tran turn_hi_a_fast when v(dir)=v(half) fall=1 td=$&cross_hi_a_fast
let delay_hi_a_fast = turn_hi_a_fast - cross_hi_a_fast
echo "delay_hi_a_fast = $&delay_hi_a_fast"
meas tran cross_lo_a_fast when v(ramp)=v(thl) fall=1 td=$&t4u
meas tran turn_lo_a_fast when v(dir)=v(half) rise=1 td=$&cross_lo_a_fast
let delay_lo_a_fast = turn_lo_a_fast - cross_lo_a_fast
echo "delay_lo_a_fast = $&delay_lo_a_fast"
meas tran cross_hi_a_slow when v(ramp)=v(thh) rise=1 td=$&t4d
meas tran turn_hi_a_slow when v(dir)=v(half) fall=1 td=$&cross_hi_a_slow
let delay_hi_a_slow = turn_hi_a_slow - cross_hi_a_slow
echo "delay_hi_a_slow = $&delay_hi_a_slow"
meas tran cross_lo_a_slow when v(ramp)=v(thl) fall=1 td=$&t5u
meas tran turn_lo_a_slow when v(dir)=v(half) rise=1 td=$&cross_lo_a_slow
let delay_lo_a_slow = turn_lo_a_slow - cross_lo_a_slow
echo "delay_lo_a_slow = $&delay_lo_a_slow"
meas tran cross_hi_b_fast when v(ramp)=v(thh) rise=1 td=$&t5d
meas tran turn_hi_b_fast when v(dir)=v(half) fall=1 td=$&cross_hi_b_fast
let delay_hi_b_fast = turn_hi_b_fast - cross_hi_b_fast
echo "delay_hi_b_fast = $&delay_hi_b_fast"
meas tran cross_lo_b_fast when v(ramp)=v(thl) fall=1 td=$&t6u
meas tran turn_lo_b_fast when v(dir)=v(half) rise=1 td=$&cross_lo_b_fast
let delay_lo_b_fast = turn_lo_b_fast - cross_lo_b_fast
echo "delay_lo_b_fast = $&delay_lo_b_fast"
meas tran cross_hi_b_slow when v(ramp)=v(thh) rise=1 td=$&t6d
meas tran turn_hi_b_slow when v(dir)=v(half) fall=1 td=$&cross_hi_b_slow
let delay_hi_b_slow = turn_hi_b_slow - cross_hi_b_slow
echo "delay_hi_b_slow = $&delay_hi_b_slow"
meas tran cross_lo_b_slow when v(ramp)=v(thl) fall=1 td=$&t7u
meas tran turn_lo_b_slow when v(dir)=v(half) rise=1 td=$&cross_lo_b_slow
let delay_lo_b_slow = turn_lo_b_slow - cross_lo_b_slow
echo "delay_lo_b_slow = $&delay_lo_b_slow"
.endc

.end

Periods after a range change in both directions, code 0

.include $ROOT/cells/osc.sp

* Supply and bench sources through real impedances
vdd vdd 0 {vdd}
vref vrs 0 0.3
rref vrs vref 10k
cvref vref 0 1p
ven ens 0 pwl(0 0 100n 0 101n {vdd})
ren ens en 1k
vlow lows 0 0
rlow lows low 1k

* Range A, then B from 6 us, then A again from 16 us
* The plate reference of range A settles by about 0.78 a period, and at ss_hot the clock starts near
* 3.6 us. Range A therefore runs 6 us before the first change, and its last run lasts 5.5 us so that
* its settled period is taken after 12 periods.
vrange rs 0 pwl(0 0 6u 0 6.001u {vdd} 16u {vdd} 16.001u 0)
rrange rs range 1k

xdut vref en range low low low low low low clk_out vdd 0 osc
cload clk_out 0 53f

* Half-supply reference for the edge thresholds
rh1 vdd half 1meg
rh2 half 0 1meg

.include $ROOT/benches/transient_options.sp

* Start the operating point from the disabled state, with the bias lines off
* At ss_cold the operating point failed without these, in gmin and source stepping alike.
.nodeset v(xdut.xbias.pbf)={vdd} v(xdut.vsrc)={vdd} v(xdut.vsnk)=0
.save v(clk_out) v(half)

.control
tran 1n 21.5u 0 0.5n

* Settled periods of each range, the last four of its run
meas tran sb1 when v(clk_out)=v(half) rise=1 td=9.5u
meas tran sb2 when v(clk_out)=v(half) rise=5 td=9.5u
meas tran sa1 when v(clk_out)=v(half) rise=1 td=19.8u
meas tran sa2 when v(clk_out)=v(half) rise=5 td=19.8u
let pa = (sa2 - sa1) / 4
let pb = (sb2 - sb1) / 4

* First three periods after A to B; the first rising edge after the change loads the range
meas tran u1 when v(clk_out)=v(half) rise=1 td=6u
meas tran u2 when v(clk_out)=v(half) rise=2 td=6u
meas tran u3 when v(clk_out)=v(half) rise=3 td=6u
meas tran u4 when v(clk_out)=v(half) rise=4 td=6u
let ab1 = 100 * ((u2 - u1) / pb - 1)
let ab2 = 100 * ((u3 - u2) / pb - 1)
let ab3 = 100 * ((u4 - u3) / pb - 1)

* First three periods after B to A
meas tran d1 when v(clk_out)=v(half) rise=1 td=16u
meas tran d2 when v(clk_out)=v(half) rise=2 td=16u
meas tran d3 when v(clk_out)=v(half) rise=3 td=16u
meas tran d4 when v(clk_out)=v(half) rise=4 td=16u
let ba1 = 100 * ((d2 - d1) / pa - 1)
let ba2 = 100 * ((d3 - d2) / pa - 1)
let ba3 = 100 * ((d4 - d3) / pa - 1)

* Largest departure from the settled period of the new range
let worst = abs(ab1)
if abs(ab2) > worst
  let worst = abs(ab2)
end
if abs(ab3) > worst
  let worst = abs(ab3)
end
if abs(ba1) > worst
  let worst = abs(ba1)
end
if abs(ba2) > worst
  let worst = abs(ba2)
end
if abs(ba3) > worst
  let worst = abs(ba3)
end
let pa_ns = pa * 1e9
let pb_ns = pb * 1e9
echo "period_a_ns = $&pa_ns"
echo "period_b_ns = $&pb_ns"
echo "a_to_b_first_pct = $&ab1"
echo "a_to_b_second_pct = $&ab2"
echo "a_to_b_third_pct = $&ab3"
echo "b_to_a_first_pct = $&ba1"
echo "b_to_a_second_pct = $&ba2"
echo "b_to_a_third_pct = $&ba3"
echo "worst_step_pct = $&worst"
.endc

.end

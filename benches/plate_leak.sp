First range-B periods after a long range-A run with a leaking C_B plate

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

* Range A for 8 us, then range B
vrange rs 0 pwl(0 0 8u 0 8.001u {vdd})
rrange rs range 1k

xdut vref en range low low low low low low clk_out vdd 0 osc
cload clk_out 0 53f

* Leak model of the floating plate
* The plate loses charge to the substrate through the junction and the off channel of the range
* switch. A range-A run long enough for that leak to settle does not fit in a bench, so 150 nA is
* drawn from the plate from 1 to 6 us. Without a refresh this leaves the plate near -45 mV at ss
* and 110 C, and the first range-B period 4% short. The last 2 us of range A run without it.
ileak xdut.xcore.cbp 0 pwl(0 0 1u 0 1.01u 150n 6u 150n 6.01u 0)

* Half-supply reference for the edge thresholds
rh1 vdd half 1meg
rh2 half 0 1meg

.include $ROOT/benches/transient_options.sp
.save v(clk_out) v(half) v(xdut.xcore.cbp)

.control
tran 1n 19.5u 0 0.5n

* Plate in the last microsecond of range A
meas tran plate_min min v(xdut.xcore.cbp) from=7u to=8u
let plate_min_mv = 1000 * plate_min

* Settled range-B period, the last four before the end
meas tran sb1 when v(clk_out)=v(half) rise=1 td=13u
meas tran sb2 when v(clk_out)=v(half) rise=5 td=13u
let pb = (sb2 - sb1) / 4

* First three periods after A to B; the first rising edge after the change loads the range
meas tran u1 when v(clk_out)=v(half) rise=1 td=8u
meas tran u2 when v(clk_out)=v(half) rise=2 td=8u
meas tran u3 when v(clk_out)=v(half) rise=3 td=8u
meas tran u4 when v(clk_out)=v(half) rise=4 td=8u
let ab1 = 100 * ((u2 - u1) / pb - 1)
let ab2 = 100 * ((u3 - u2) / pb - 1)
let ab3 = 100 * ((u4 - u3) / pb - 1)

* Largest departure from the settled range-B period
let worst = abs(ab1)
if abs(ab2) > worst
  let worst = abs(ab2)
end
if abs(ab3) > worst
  let worst = abs(ab3)
end
let pb_ns = pb * 1e9
echo "plate_min_mv = $&plate_min_mv"
echo "period_b_ns = $&pb_ns"
echo "first_b_pct = $&ab1"
echo "second_b_pct = $&ab2"
echo "third_b_pct = $&ab3"
echo "worst_b_pct = $&worst"
.endc

.end

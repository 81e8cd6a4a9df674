Timing capacitor seen from the ramp node

* Supply, enable and mirror bias, with the mirrors off so that only the capacitance is read
vdd vdd 0 {vdd}
ven enx 0 {vdd}
vlow lowx 0 0

* Range A instance: the C_B plate switch held off, so the plate floats
xa rampa dira nsha vcasa rnga ena vdd 0 core
rrnga lowx rnga 1k
rdira lowx dira 1k
rensa enx ena 1k
rnsha lowx nsha 1k
rvcasa enx vcasa 1k

* Range B instance: the plate switch on
xb rampb dirb nshb vcasb rngb enb vdd 0 core
rrngb enx rngb 1k
rdirb lowx dirb 1k
renb enx enb 1k
rnshb lowx nshb 1k
rvcasb enx vcasb 1k

* Ramps biased mid-window and driven through 1 kOhm
vra srca 0 dc 0.6 ac 1
rra srca rampa 1k
vrb srcb 0 dc 0.6 ac 1
rrb srcb rampb 1k

.control
ac lin 1 1meg 1meg
let ya = (v(srca) - v(rampa)) / 1k / v(rampa)
let yb = (v(srcb) - v(rampb)) / 1k / v(rampb)
let ramp_a_pf = 1e12 * imag(ya) / (2 * pi * 1e6)
let ramp_b_pf = 1e12 * imag(yb) / (2 * pi * 1e6)
let ratio = ramp_b_pf / ramp_a_pf
echo "ramp_a_pf = $&ramp_a_pf"
echo "ramp_b_pf = $&ramp_b_pf"
echo "ratio_b_a = $&ratio"
.endc

.end

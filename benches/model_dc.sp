* Model parameters from DC and AC runs: window, ramp currents per code, ramp capacitance

* Supply, reference and enable through real impedances
vdd vdd 0 {vdd}
vref vrs 0 0.3
rref vrs vref 10k
cvref vref 0 1p
ven ens 0 {vdd}
ren ens en 1k

* Oscillator blocks as in the oscillator, without the latch
xref vref en pbias ng ng vdd 0 ref
xbias pbias vh nsh vsrc vsnk nbias vcas vdd 0 bias
xlad vh vl 0 ladder
xsrc s0 s1 s2 vsrc nsh vdd 0 steer_src
xsnk k0 k1 k2 vsnk nsh vdd 0 steer_snk
xcore ramp dir nsh vcas range_q en vdd 0 core
xchi ramp vh hi nbias vdd 0 comp_hi
xclo ramp vl lo pbias vdd 0 comp_lo

* Latch inputs and the estimated wire loads of the oscillator's top level
chi hi 0 5f
clo lo 0 5f
cw1 nsh 0 5f
cw2 vh 0 10f
cw3 vl 0 10f
cw6 pbias 0 10f
cw10 ng 0 3f
cw7 nbias 0 5f
cw8 vsrc 0 5f
cw9 vsnk 0 5f
cw11 vcas 0 5f
cw12 ramp 0 10f

* Ramp held by the bench, direction and plate switch driven through 1 kOhm
vramp ramp 0 dc 0.4 ac 1
vdir dirs 0 {vdd}
rdir dirs dir 1k
vrq rqs 0 0
rrq rqs range_q 1k

* Source and sink codes, decoded into bits
vsrcc srcc 0 0
vsnkc snkc 0 0
bs0 s0x 0 v = {vdd} * (v(srcc) - 2 * floor(v(srcc) / 2 + 0.01))
bs1 s1x 0 v = {vdd} * (floor(v(srcc) / 2 + 0.01) - 2 * floor(v(srcc) / 4 + 0.01))
bs2 s2x 0 v = {vdd} * floor(v(srcc) / 4 + 0.01)
bk0 k0x 0 v = {vdd} * (v(snkc) - 2 * floor(v(snkc) / 2 + 0.01))
bk1 k1x 0 v = {vdd} * (floor(v(snkc) / 2 + 0.01) - 2 * floor(v(snkc) / 4 + 0.01))
bk2 k2x 0 v = {vdd} * floor(v(snkc) / 4 + 0.01)
rs0 s0x s0 1k
rs1 s1x s1 1k
rs2 s2x s2 1k
rk0 k0x k0 1k
rk1 k1x k1 1k
rk2 k2x k2 1k

* Start the filtered gate lines near their diodes, to avoid a false operating point
.nodeset v(vsrc)=0.7 v(vsnk)=0.5 v(xbias.pbf)=0.6

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* Find the thresholds at code 0
op
let v_high = v(vh)
let v_low = v(vl)
let v_mid = (v(vh) + v(vl)) / 2
let v_pbf = v(xbias.pbf)
let v_src = v(vsrc)
let v_snk = v(vsnk)
echo "v_high = $&v_high"
echo "v_low = $&v_low"
echo "rail_pbf = $&v_pbf"
echo "rail_vsrc = $&v_src"
echo "rail_vsnk = $&v_snk"
set level_low = $&v_low
set level_mid = $&v_mid
set level_high = $&v_high
let v_supply = v(vdd)
set supply = $&v_supply
let window = v(vh) - v(vl)
let v_ac1 = v(vl) + 0.1 * window
set level_ac1 = $&v_ac1
let v_ac2 = v(vl) + 0.3 * window
set level_ac2 = $&v_ac2
let v_ac3 = v(vl) + 0.5 * window
set level_ac3 = $&v_ac3
let v_ac4 = v(vl) + 0.7 * window
set level_ac4 = $&v_ac4
let v_ac5 = v(vl) + 0.9 * window
set level_ac5 = $&v_ac5

* Sweep each array at the three ramp levels while charging
alter vdir dc = $supply
alter vramp dc = $level_low
dc vsrcc 0 7 1
wrdata charge_src_low.dat i(vramp)
dc vsnkc 0 7 1
wrdata charge_snk_low.dat i(vramp)
alter vramp dc = $level_mid
dc vsrcc 0 7 1
wrdata charge_src_mid.dat i(vramp)
dc vsnkc 0 7 1
wrdata charge_snk_mid.dat i(vramp)
alter vramp dc = $level_high
dc vsrcc 0 7 1
wrdata charge_src_high.dat i(vramp)
dc vsnkc 0 7 1
wrdata charge_snk_high.dat i(vramp)

* And while discharging
alter vdir dc = 0
alter vramp dc = $level_low
dc vsrcc 0 7 1
wrdata discharge_src_low.dat i(vramp)
dc vsnkc 0 7 1
wrdata discharge_snk_low.dat i(vramp)
alter vramp dc = $level_mid
dc vsrcc 0 7 1
wrdata discharge_src_mid.dat i(vramp)
dc vsnkc 0 7 1
wrdata discharge_snk_mid.dat i(vramp)
alter vramp dc = $level_high
dc vsrcc 0 7 1
wrdata discharge_src_high.dat i(vramp)
dc vsnkc 0 7 1
wrdata discharge_snk_high.dat i(vramp)

* Ramp admittance at 1 MHz, range A then range B, in both directions
* The levels stay a tenth of the window inside the thresholds, because a comparator biased at
* its trip point shows its small-signal gain, not the load that the passing ramp sees.
alter vrq dc = 0
alter vdir dc = $supply
alter vramp dc = $level_ac1
ac lin 1 1meg 1meg
wrdata ac_a_charge_1.dat i(vramp)
alter vramp dc = $level_ac2
ac lin 1 1meg 1meg
wrdata ac_a_charge_2.dat i(vramp)
alter vramp dc = $level_ac3
ac lin 1 1meg 1meg
wrdata ac_a_charge_3.dat i(vramp)
alter vramp dc = $level_ac4
ac lin 1 1meg 1meg
wrdata ac_a_charge_4.dat i(vramp)
alter vramp dc = $level_ac5
ac lin 1 1meg 1meg
wrdata ac_a_charge_5.dat i(vramp)
alter vdir dc = 0
alter vramp dc = $level_ac1
ac lin 1 1meg 1meg
wrdata ac_a_discharge_1.dat i(vramp)
alter vramp dc = $level_ac2
ac lin 1 1meg 1meg
wrdata ac_a_discharge_2.dat i(vramp)
alter vramp dc = $level_ac3
ac lin 1 1meg 1meg
wrdata ac_a_discharge_3.dat i(vramp)
alter vramp dc = $level_ac4
ac lin 1 1meg 1meg
wrdata ac_a_discharge_4.dat i(vramp)
alter vramp dc = $level_ac5
ac lin 1 1meg 1meg
wrdata ac_a_discharge_5.dat i(vramp)
alter vrq dc = $supply
alter vdir dc = $supply
alter vramp dc = $level_ac1
ac lin 1 1meg 1meg
wrdata ac_b_charge_1.dat i(vramp)
alter vramp dc = $level_ac2
ac lin 1 1meg 1meg
wrdata ac_b_charge_2.dat i(vramp)
alter vramp dc = $level_ac3
ac lin 1 1meg 1meg
wrdata ac_b_charge_3.dat i(vramp)
alter vramp dc = $level_ac4
ac lin 1 1meg 1meg
wrdata ac_b_charge_4.dat i(vramp)
alter vramp dc = $level_ac5
ac lin 1 1meg 1meg
wrdata ac_b_charge_5.dat i(vramp)
alter vdir dc = 0
alter vramp dc = $level_ac1
ac lin 1 1meg 1meg
wrdata ac_b_discharge_1.dat i(vramp)
alter vramp dc = $level_ac2
ac lin 1 1meg 1meg
wrdata ac_b_discharge_2.dat i(vramp)
alter vramp dc = $level_ac3
ac lin 1 1meg 1meg
wrdata ac_b_discharge_3.dat i(vramp)
alter vramp dc = $level_ac4
ac lin 1 1meg 1meg
wrdata ac_b_discharge_4.dat i(vramp)
alter vramp dc = $level_ac5
ac lin 1 1meg 1meg
wrdata ac_b_discharge_5.dat i(vramp)
.endc

.end

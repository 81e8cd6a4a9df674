Comparator trip points and ramp currents against the ladder current

* Supply and reference
vdd vdd 0 {vdd}
vref vrs 0 0.3
rref vrs vref 10k
ven ens 0 {vdd}
ren ens en 1k
xref vref en pbias ng ng vdd 0 ref

* Bias and ladder, with the ladder and oscillator currents sensed
xbias pbias ilad iosc vsrc vsnk nbias vcas vdd 0 bias
vmlad ilad vh 0
vmosc iosc nsh 0
xlad vh vl 0 ladder

* Arrays at code 0
vbits bits 0 0
rbits bits b 1k
xsrc b b b vsrc nsh vdd 0 steer_src
xsnk b b b vsnk nsh vdd 0 steer_snk

* Core with C_B grounded and the ramp held at one threshold
xcore ramp dir nsh vcas rq en vdd 0 core
vrq rqs 0 {vdd}
rrq rqs rq 1k

* Select the threshold and the direction
* At tap 0 the ramp sits at V_L, at tap 1 at V_H. The 100 Ohm source moves the ramp by only 1 mV
* from its threshold at 10 uA.
vtap tap 0 0
vcharge charge 0 0
btap rampset 0 v = v(vl) + v(tap) * (v(vh) - v(vl))
vmramp rampset rampm 0
rramp rampm ramp 100
bdir dirs 0 v = {vdd} * v(charge)
rdir dirs dir 1k

* Comparators on a swept input, each loaded by the latch's input inverter
vsweep sweeps 0 0.15
rsweep sweeps cin 1k
xchi cin vh hi nbias vdd 0 comp_hi
xclo cin vl lo pbias vdd 0 comp_lo
xihi hib hi vdd 0 sg13g2_inv_1
xilo lob lo vdd 0 sg13g2_inv_1
cw1 hi 0 3f
cw2 lo 0 3f

* Start from the true operating point, because a DC solution can be false without any error
.nodeset v(pbias)=0.61 v(xbias.pbf)=0.61 v(vsrc)=0.755 v(vsnk)=0.225 v(xbias.vsrcd)=0.755
+ v(xbias.vsnkd)=0.225 v(vh)=0.662 v(vl)=0.25 v(nsh)=0.5 v(nbias)=0.5

.option rshunt=1e12 gmin=1e-11

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* Sweep the comparator input across both thresholds
dc vsweep 0.15 0.8 0.2m
let i_lad = i(vmlad)
wrdata trip.dat v(cin) v(hi) v(lo) v(vh) v(vl) i_lad v(xbias.pbf) v(vsrc) v(vsnk) v(xbias.vsrcd) v(xbias.vsnkd)

* Hold the ramp at each threshold in each direction
dc vtap 0 1 1 vcharge 0 1 1
let i_lad = i(vmlad)
let i_osc = i(vmosc)
let i_ramp = i(vmramp)
wrdata ratio.dat v(tap) v(charge) v(ramp) v(vh) v(vl) i_lad i_osc i_ramp v(xbias.pbf) v(vsrc) v(vsnk) v(xbias.vsrcd) v(xbias.vsnkd)
.endc

.end

Comparator trip points and window

* Supply and reference
vdd vdd 0 {vdd}
vref vrs 0 0.3
rref vrs vref 10k
ven ens 0 {vdd}
ren ens en 1k
xref vref en pbias ng ng vdd 0 ref

* Bias and ladder, the ladder current sensed on its way to the upper tap
xbias pbias ilad nsh vsrc vsnk nbias vcas vdd 0 bias
vmlad ilad vh 0
xlad vh vl 0 ladder
xmsh nsh nsh 0 0 sg13_lv_nmos w=16u l=8u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u

* Arrays at code 0
vbits bits 0 0
rbits bits b 1k
xsrc b b b vsrc nsh vdd 0 steer_src
xsnk b b b vsnk nsh vdd 0 steer_snk

* Comparators on a swept ramp, each loaded by the latch's input inverter
vramp rs 0 0.25
rramp rs ramp 1k
xchi ramp vh hi nbias vdd 0 comp_hi
xclo ramp vl lo pbias vdd 0 comp_lo
xihi hib hi vdd 0 sg13g2_inv_1
xilo lob lo vdd 0 sg13g2_inv_1

* Wire loads of the oscillator's routes
cw1 ramp 0 15f
cw2 hi 0 3f
cw3 lo 0 3f

* Start from the true operating point, because a DC solution can be false without any error
.nodeset v(pbias)=0.6 v(xbias.pbf)=0.6 v(vsrc)=0.6 v(vsnk)=0.4 v(xbias.vsrcd)=0.6 v(xbias.vsnkd)=0.4 v(vh)=0.66 v(vl)=0.35 v(nbias)=0.5 v(nsh)=0.5

.option rshunt=1e12 gmin=1e-11

.control
dc vramp 0.25 0.8 0.1m
let i_lad = i(vmlad)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata trip.dat v(ramp) v(hi) v(lo) v(vh) v(vl) v(xbias.pbf) v(vsrc) v(vsnk) v(xbias.vsrcd) v(xbias.vsnkd) i_lad
.endc

.end

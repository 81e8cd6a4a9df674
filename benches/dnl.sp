Steering array currents per code

* Supply and reference
vdd vdd 0 {vdd}
vref vrs 0 0.3
rref vrs vref 10k
ven en 0 {vdd}
xref vref en pbias ng ng vdd 0 ref

* Bias feeding both arrays, its oscillator current sensed into the shared node diode
xbias pbias vh nosc vsrc vsnk nbias vcas vdd 0 bias
vmosc nosc nsh 0
xlad vh vl 0 ladder
xmsh nsh nsh 0 0 sg13_lv_nmos w=16u l=8u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u

* Arrays, sensed on their way into the shared node
vmsrc nsrc nsh 0
vmsnk nsh nsnk 0
xsrc s0 s1 s2 vsrc nsrc vdd 0 steer_src
xsnk k0 k1 k2 vsnk nsnk vdd 0 steer_snk

* One swept code drives both arrays, whose currents add at the diode
* and are read apart by their own sense sources
vcode code 0 0
bs0 s0x 0 v = {vdd} * (v(code) - 2 * floor(v(code) / 2 + 0.01))
bs1 s1x 0 v = {vdd} * (floor(v(code) / 2 + 0.01) - 2 * floor(v(code) / 4 + 0.01))
bs2 s2x 0 v = {vdd} * floor(v(code) / 4 + 0.01)
rs0 s0x s0 1k
rs1 s1x s1 1k
rs2 s2x s2 1k
rk0 s0x k0 1k
rk1 s1x k1 1k
rk2 s2x k2 1k

* Start the filtered gate lines near their diodes, to avoid a false operating point
.nodeset v(vsrc)=0.7 v(vsnk)=0.5 v(xbias.pbf)=0.6

.control
dc vcode 0 7 1
let i_src = i(vmsrc)
let i_snk = i(vmsnk)

* Unit currents as shares of the oscillator current, which set the deviation
let iosc = i(vmosc)
let share_src = 100 * (i_src[7] - i_src[0]) / 7 / iosc[0]
let share_snk = 100 * (i_snk[7] - i_snk[0]) / 7 / iosc[0]
let iosc_ua = 1e6 * iosc[0]
echo "iosc_ua = $&iosc_ua"
echo "unit_share_src_pct = $&share_src"
echo "unit_share_snk_pct = $&share_snk"
set wr_singlescale
set wr_vecnames
option numdgt=7
let vpbf = v(xbias.pbf)
wrdata dnl.dat code i_src i_snk vsrc vsnk vpbf
.endc

.end

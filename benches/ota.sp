Reference loop gain, phase margin and headroom

* Supply and reference input
vdd vdd 0 {vdd}
vref vrs 0 0.3
rref vrs vref 10k
ven en 0 {vdd}

* Reference core with its loop opened between the OTA output and the pass gate
xref vref en pbias ng gate vdd 0 ref
lbreak ng gate 1g
cinj gate inj 1
vinj inj 0 dc 0 ac 1

* Loads on pbias as in the oscillator
xbias pbias vh nsh vsrc vsnk nbias vcas vdd 0 bias
xlad vh vl 0 ladder
xmsh nsh nsh 0 0 sg13_lv_nmos w=16u l=8u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u
xclo vl vl lo pbias vdd 0 comp_lo

.nodeset v(vsrc)=0.7 v(vsnk)=0.3 v(xbias.pbf)=0.6

.control
op

* Filtered bias lines, checked against the rails by the post step
let vpbf = v(xbias.pbf)
let vsrc = v(vsrc)
let vsnk = v(vsnk)
echo "bias_pbf_v = $&vpbf"
echo "bias_vsrc_v = $&vsrc"
echo "bias_vsnk_v = $&vsnk"

* Pair headroom, the lower of its two halves
let vsd1 = 1000 * (v(xref.tail) - v(xref.o1))
let vsd2 = 1000 * (v(xref.tail) - v(ng))
let vsd = (vsd1 + vsd2 - abs(vsd1 - vsd2)) / 2
let margin = vsd - 100
let gap = 1000 * (v(xref.o1) - v(ng))
let ierr = 100 * (v(xref.fb) / v(vref) - 1)
echo "pair_vsd_mv = $&vsd"
echo "load_gap_mv = $&gap"
echo "sd_margin_mv = $&margin"
echo "iref_error_pct = $&ierr"

* Loop gain is the return at the OTA output against the drive at the pass gate
ac dec 40 10 1g
let loop = -v(ng) / v(gate)
let mag = abs(loop)
let ph = 180 / pi * cph(loop)
meas ac fcross when mag=1 fall=1
meas ac phcross find ph at=fcross
meas ac gdc find mag at=10
let pm = 180 + phcross
let gdb = 20 * log10(gdc)
let fmhz = fcross / 1e6
echo "loop_gain_db = $&gdb"
echo "f_cross_mhz = $&fmhz"
echo "pm_deg = $&pm"
.endc

.end

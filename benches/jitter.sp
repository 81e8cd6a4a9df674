Period jitter estimate from .noise, both ranges

* Supply and reference
vdd vdd 0 {vdd}
vref vrs 0 dc 0.3
rref vrs vref 10k
ven en 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0

* Charging chain, ramp held at mid-window, range A
xref1 vref en pb1 ng1 ng1 vdd 0 ref
xbias1 pb1 vh nsh1 vs1 vk1 nb1 vc1 vdd 0 bias
xlad vh vl 0 ladder
xcore1 ramp1 high nsh1 vc1 low en vdd 0 core
vsense1 ramp1 0 dc 0.5 ac 1
hsense1 ic 0 vsense1 1

* Discharging chain, range B
xref2 vref en pb2 ng2 ng2 vdd 0 ref
xbias2 pb2 vh2 nsh2 vs2 vk2 nb2 vc2 vdd 0 bias
xlad2 vh2 vl2 0 ladder
xcore2 ramp2 low nsh2 vc2 high en vdd 0 core
vsense2 ramp2 0 dc 0.5 ac 1
hsense2 id 0 vsense2 1

* Comparators at their thresholds, fed from the first chain's bias
vinhi inhi vh dc 0 ac 0
xchi inhi vh hi nb1 vdd 0 comp_hi
vinlo inlo vl dc 0 ac 0
xclo inlo vl lo pb1 vdd 0 comp_lo

.control
* Operating point: ramp current and window, kept as variables across plots
op
let iosc = abs(i(vsense1))
let window = v(vh) - v(vl)
set iosc = "$&iosc"
set window = "$&window"

* Ramp capacitance from the admittance at 1 MHz, range A on the first core, range B on the second
ac lin 1 1meg 1meg
let ca = abs(imag(i(vsense1))) / (2 * pi * 1e6)
let cab = abs(imag(i(vsense2))) / (2 * pi * 1e6)
set ca = "$&ca"
set cab = "$&cab"

* First-stage gain of each comparator, with the comparator inputs driven alone
* because their tails load the first chain's bias lines
alter vsense1 acmag = 0
alter vsense2 acmag = 0
alter vinhi acmag = 1
alter vinlo acmag = 1
ac lin 1 10k 10k
let ghi = abs(v(xchi.o1))
let glo = abs(v(xclo.o1))
let slope_a = $iosc / $ca
let slope_b = $iosc / $cab
let fa = slope_a / (2 * $window)
let fb = slope_b / (2 * $window)
let period_a = 2 * $window / slope_a
let period_b = 2 * $window / slope_b
echo "jitter_period_a = $&period_a"
echo "jitter_slope_a = $&slope_a"
echo "jitter_iosc_a = $iosc"
echo "jitter_period_b = $&period_b"
echo "jitter_slope_b = $&slope_b"
echo "jitter_iosc_b = $iosc"
echo "jitter_window = $window"
echo "ramp_c_a = $ca"
echo "ramp_c_b = $cab"
echo "first_stage_gain_hi = $&ghi"
echo "first_stage_gain_lo = $&glo"
set fa = "$&fa"
set fb = "$&fb"
set ghi = "$&ghi"
set glo = "$&glo"

* Ramp current noise, integrated from 10 kHz to 1/(2 Tc) of each range
noise v(ic) vinhi dec 20 10k $fa
let x = onoise_total
echo "jitter_in_charge_a = $&x"
noise v(id) vinhi dec 20 10k $fa
let x = onoise_total
echo "jitter_in_discharge_a = $&x"
noise v(ic) vinhi dec 20 10k $fb
let x = onoise_total
echo "jitter_in_charge_b = $&x"
noise v(id) vinhi dec 20 10k $fb
let x = onoise_total
echo "jitter_in_discharge_b = $&x"

* Comparator noise at the first-stage output, referred to the input by its gain
noise v(xchi.o1) vinhi dec 20 10k 1g
let x = onoise_total / $ghi
echo "jitter_vn_hi = $&x"
noise v(xclo.o1) vinlo dec 20 10k 1g
let x = onoise_total / $glo
echo "jitter_vn_lo = $&x"

* Window noise from 10 kHz to 1/(2 Tc) of range A, which also bounds range B
noise v(vh, vl) vinhi dec 20 10k $fa
let x = onoise_total
echo "jitter_vn_window = $&x"
.endc

.end

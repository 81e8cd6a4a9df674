Period jitter estimate from .noise, both ranges

* Supply, reference and logic levels
vdd vdd 0 {vdd}
vref vrs 0 dc 0.3
rref vrs vref 10k
cvref vref 0 1p
ven en 0 {vdd}
vlow low 0 0

* Core state, set per noise run through the gate impedance of a driver
vdir dirs 0 {vdd}
rdir dirs dir 1k
vrange ranges 0 0
rrange ranges range_q 1k

* One chain as in the oscillator, steering arrays at code 0
xref vref en pbias ng ng vdd 0 ref
xbias pbias vh nsh vsrc vsnk nbias vcas vdd 0 bias
xlad vh vl 0 ladder
xsrc low low low vsrc nsh vdd 0 steer_src
xsnk low low low vsnk nsh vdd 0 steer_snk
xcore ramp dir nsh vcas range_q en vdd 0 core

* Hold the ramp at mid-window and sense its current as a voltage
vsense ramp 0 dc 0.5 ac 1
hsense iramp 0 vsense 1

* Relative error of the ramp time in the present state, dT/T = dW/W - dI/I
* The gains are set from the operating point before each run, so that the noise of the shared gate
* line and of the reference cancels inside the one output rather than adding in power. The core
* carries one direction's current at a time, so each state has its own output, and measure/jitter.py
* adds the two per noise generator, each weighted by its half's share of the period.
ewin err mid vh vl 0
eramp mid 0 iramp 0 0
rerr err 0 1g

* Comparators, latch and buffer as in the oscillator
* Each input is its threshold plus a stimulus whose gain is 0 in .noise and 1 in the delay run.
vinhi inhi xhi dc 0 ac 0
ehi xhi vh ramps vh 0
vinlo inlo xlo dc 0 ac 0
elo xlo vl ramps vl 0
xchi inhi vh hi nbias vdd 0 comp_hi
xclo inlo vl lo pbias vdd 0 comp_lo
xlat hi lo en low dirl rql vdd 0 latch
xbuf dirl clk vdd 0 buffer
* Switch gates of the core and the controller's clock input
cdir dirl 0 8f
cclk clk 0 53f

* Threshold stimulus, rewritten from the operating point before the delay run
vramp ramps 0 pwl(0 0.5 1u 0.5)

* Estimated wire loads of the top-level routes
cw1 nsh 0 5f
cw2 vh 0 10f
cw3 vl 0 10f
cw4 hi 0 3f
cw5 lo 0 3f
cw6 pbias 0 10f
cw7 nbias 0 5f
cw8 vsrc 0 5f
cw9 vsnk 0 5f
cw10 vcas 0 5f

* Start the filtered gate lines near their true values, to avoid a false operating point
.nodeset v(xbias.pbf)=0.61 v(vsrc)=0.75 v(vsnk)=0.23

* The noise runs use the default sparse solver, because KLU breaks .noise
.include $ROOT/benches/transient_options.sp

.control
* Operating point in the charge state
* Each figure is kept as a variable, because a vector lives only in the plot of its analysis.
op
let x = v(vdd)
set vsup = "$&x"
let x = v(vh) - v(vl)
set window = "$&x"
let x = v(vh)
set vhop = "$&x"
let x = v(vl)
set vlop = "$&x"
let x = i(vsense)
set icharge = "$&x"
echo "jitter_window = $window"
echo "jitter_icharge = $icharge"

* Print the bias lines of the charge state, checked against the rails by the post step
let x = v(xbias.pbf)
echo "bias_pbf_charge_v = $&x"
foreach line pbias ng nbias vcas vsrc vsnk nsh
  let x = v($line)
  echo bias_{$line}_charge_v = $&x
end

* Ramp capacitance from the admittance at 1 MHz, range A, then range B
ac lin 1 1meg 1meg
let x = abs(imag(i(vsense))) / (2 * pi * 1e6)
set ca = "$&x"
alter vrange dc = $vsup
ac lin 1 1meg 1meg
let x = abs(imag(i(vsense))) / (2 * pi * 1e6)
set cb = "$&x"
alter vrange dc = 0
echo "jitter_c_a = $ca"
echo "jitter_c_b = $cb"

* Operating point in the discharge state
alter vdir dc = 0
op
let x = i(vsense)
set idischarge = "$&x"
echo "jitter_idischarge = $idischarge"
let x = v(xbias.pbf)
echo "bias_pbf_discharge_v = $&x"
foreach line pbias ng nbias vcas vsrc vsnk nsh
  let x = v($line)
  echo bias_{$line}_discharge_v = $&x
end
alter vdir dc = $vsup

* Ramp time and band of each range
* The period averages the ramp current and the window over the ramp time T_r, so its equivalent
* noise bandwidth, 1/(2 T_r), is the upper edge. Wander below 10 kHz is an error of the step's
* frequency rather than of one period, and 10 kHz lies below the step rate at 32 clocks per step
* in both ranges.
let x = $ca * $window * (1 / abs($icharge) + 1 / abs($idischarge))
set tr_a = "$&x"
let x = 1 / (2 * x)
set ftop_a = "$&x"
let x = $cb * $window * (1 / abs($icharge) + 1 / abs($idischarge))
set tr_b = "$&x"
let x = 1 / (2 * x)
set ftop_b = "$&x"
echo "jitter_tr_a = $tr_a"
echo "jitter_tr_b = $tr_b"
echo "jitter_band_low = 1e4"
echo "jitter_band_high_a = $ftop_a"
echo "jitter_band_high_b = $ftop_b"

* Window alone, ramp current alone and the one output, in each state and range
* Each run lists its noise generators, which the post step pairs across the two states.
* The ramp is held, so C_B carries no noise current and range B differs only in its band.
let x = 1 / $window
set kwin = "$&x"
foreach direction 1 0
  let x = $direction * $vsup
  alter vdir dc = $&x
  set state = charge
  let x = -1 / $icharge
  if $direction = 0
    set state = discharge
    let x = -1 / $idischarge
  end
  set kramp = "$&x"
  foreach rangeb 0 1
    set range = a
    set ftop = "$ftop_a"
    if $rangeb = 1
      set range = b
      set ftop = "$ftop_b"
    end
    alter @ewin[gain] = $kwin
    alter @eramp[gain] = 0
    noise v(err) vsense dec 20 1e4 $ftop 1
    let x = onoise_total
    echo jitter_win_{$state}_{$range} = $&x
    print all > noise_win_{$state}_{$range}.txt
    alter @ewin[gain] = 0
    alter @eramp[gain] = $kramp
    noise v(err) vsense dec 20 1e4 $ftop 1
    let x = onoise_total
    echo jitter_ramp_{$state}_{$range} = $&x
    print all > noise_ramp_{$state}_{$range}.txt
    alter @ewin[gain] = $kwin
    noise v(err) vsense dec 20 1e4 $ftop 1
    let x = onoise_total
    echo jitter_err_{$state}_{$range} = $&x
    print all > noise_err_{$state}_{$range}.txt
  end
end
alter vdir dc = $vsup
alter @eramp[gain] = 0
alter @ewin[gain] = 0

* First-stage gain of each comparator at its threshold
alter vinhi acmag = 1
alter vinlo acmag = 1
alter vsense acmag = 0
ac lin 1 10k 10k
let x = abs(v(xchi.o1))
set ghi = "$&x"
let x = abs(v(xclo.o1))
set glo = "$&x"
echo "jitter_gain_hi = $ghi"
echo "jitter_gain_lo = $glo"

* Comparator noise at the first-stage output, referred to the input by that gain
* Each trip samples the comparator's whole noise, so its band runs to 1 GHz.
noise v(xchi.o1) vinhi dec 20 1e4 1e9
let x = onoise_total / $ghi
echo "jitter_vn_hi = $&x"
noise v(xclo.o1) vinlo dec 20 1e4 1e9
let x = onoise_total / $glo
echo "jitter_vn_lo = $&x"

* Delay from each threshold crossing to the clock edge, at the ramp slope of each range
* The stimulus first drops 40 mV below V_L to set the latch to charge, then runs 40 mV past V_H and
* back once at the range-A slope and once at the range-B slope.
let slope_a = abs($icharge) / $ca
let slope_b = abs($icharge) / $cb
let low = $vlop - 0.04
let high = $vhop + 0.04
let rise_a = (high - low) / slope_a
let rise_b = (high - low) / slope_b
let p = vector(18)
let p[0] = 0
let p[1] = ($vhop + $vlop) / 2
let p[2] = 20n
let p[3] = low
let p[4] = 300n
let p[5] = low
let p[6] = p[4] + rise_a
let p[7] = high
let p[8] = p[6] + rise_a
let p[9] = low
let p[10] = p[8] + 200n
let p[11] = low
let p[12] = p[10] + rise_b
let p[13] = high
let p[14] = p[12] + rise_b
let p[15] = low
let p[16] = p[14] + 100n
let p[17] = low
alter @vramp[pwl] = p
alter @ehi[gain] = 1
alter @elo[gain] = 1
echo "jitter_slope_a = $&slope_a"
echo "jitter_slope_b = $&slope_b"
let x = p[16]
set tstop = "$&x"
let x = p[4]
set up_a = "$&x"
let x = p[6]
set down_a = "$&x"
let x = p[10]
set up_b = "$&x"
let x = p[12]
set down_b = "$&x"
let x = $vsup / 2
set edge = "$&x"
save v(inhi) v(inlo) v(vh) v(vl) v(clk)
tran 0.1n $tstop
meas tran cross_hi_a when v(inhi)=v(vh) rise=1 td=$up_a
meas tran clock_hi_a when v(clk)=$edge fall=1 td=$up_a
meas tran cross_lo_a when v(inlo)=v(vl) fall=1 td=$down_a
meas tran clock_lo_a when v(clk)=$edge rise=1 td=$down_a
meas tran cross_hi_b when v(inhi)=v(vh) rise=1 td=$up_b
meas tran clock_hi_b when v(clk)=$edge fall=1 td=$up_b
meas tran cross_lo_b when v(inlo)=v(vl) fall=1 td=$down_b
meas tran clock_lo_b when v(clk)=$edge rise=1 td=$down_b
* A failed measure leaves the old value, so x is cleared first and an empty figure fails the run
unlet x
let x = clock_hi_a - cross_hi_a
echo "jitter_td_hi_a = $&x"
unlet x
let x = clock_lo_a - cross_lo_a
echo "jitter_td_lo_a = $&x"
unlet x
let x = clock_hi_b - cross_hi_b
echo "jitter_td_hi_b = $&x"
unlet x
let x = clock_lo_b - cross_lo_b
echo "jitter_td_lo_b = $&x"
.endc

.end

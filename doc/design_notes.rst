Design notes
============

Each entry is a failure found while designing, with its cause and its fix. Figures come from runs
of ``signoff sim`` at the corner named, on the schematic unless the entry names the extracted core
(core, steer_src and steer_snk from their layouts, every other cell from its schematic).

Shared node left open
---------------------
The first transient of the whole oscillator held the ramp near 3 mV. The oscillator current of the
bias cell was wired to a net named ``ish`` at the top level, while the core and both arrays used
``nsh``, so the shared node diode carried no current. The bias output now connects to ``nsh``.

Unit bias lines too slow to settle
----------------------------------
freq_a at tt read 1.88% up and 2.79% down, while the clock at code +7 was still speeding up at the
end of the 5 us run. The RC filters on the unit bias lines (200 kOhm, 2 pF) start from the disabled
state and took about 2 us to settle. They are now 100 kOhm and 1 pF, which still filters above
1.6 MHz.

Source and sink units unequal
-----------------------------
The dnl bench at tt read a source LSB of 39.7 nA against a sink LSB of 48.8 nA, so the deviation
was lopsided. The feed devices of the two unit bias diodes differ in type and drain voltage. The
source feed was widened from 0.5 to 0.6 um and the sink feed narrowed from 1 to 0.9 um. freq_a at tt
then read 2.76% up and 2.77% down.

First range-B period after a change
-----------------------------------
range_step at tt read the first range-B period 41% longer than the settled one. C_B had floated
with no charge since start-up, so closing its plate switch at V_L pulled the ramp down by about
0.27 V. The range register now resets to range B while en is low, so C_B is discharged with the
ramp and charged with it in the first half period, and the plate first opens at V_L. The first half
period after en is therefore a range-B one, which start-up absorbs (2.68 us at tt).

Ramp currents follow the supply
-------------------------------
supply at tt read a 1.92% change of frequency over 1.08 to 1.32 V against the 1% limit. A DC run
of the core showed the charge current rising by 7.6% over the supply range and the discharge
current by 2.6%. The NMOS copy that feeds the PMOS diode and the PMOS mirror both see the whole
supply change across their drains. The shared node diode, its copies and the charge mirror were
lengthened to 8 um, which cut the charge current's rise to 5.3%, and the row then read 1.13%. An NMOS
cascode on the copy, with its gate on ``vcas`` from the bias cell, cut the rise to 1.5% and the row
to 0.20% (``signoff sim`` supply, tt, schematic). See doc/attempts.rst.

Reference offset
----------------
The ota bench read Iref 1.26 to 1.45% below Vref/R_ref over the corners, against the 1% budget of
the reference. The OTA's plain NMOS mirror held its diode side near 0.33 V, while the output must sit
at the pass gate, 0.57 to 0.66 V, so the two halves of the pair and of the mirror ran at drain
voltages 0.26 to 0.30 V apart. With a loop gain of 27 to 33 dB that imbalance appeared as about 4 mV
of input offset. A self-biased NMOS cascode of 6 um by 1 um now sits on each side of the mirror,
which lifts the diode side to within 65 mV of the pass gate. Iref reads -0.25 to +0.05% of
Vref/R_ref at the four corners, with the phase margin at 69.7 deg or more and the tail still at
1 uA (``signoff sim`` ota). The frequency does not depend on Iref, because R_ref cancels.

Controller clock counted twice
------------------------------
The first d_cosim runs counted every clock edge twice. adc_bridge reports an unknown state while
the input lies between 0.3·vdd and 0.7·vdd, and the controller took the return from unknown to one
as a second rising edge. The cosimulation wrapper holds each input's last known level while it is
unknown.

Controller never reset in the profile
-------------------------------------
The first profile run read the same code on all 145 clocks, and the controller's tick output never
moved. d_cosim passes the inputs to the logic only when one of them changes. In the profile bench en
rises before the first clock edge, so the first event already carried en high, the asynchronous
reset never saw a falling edge and every register stayed unknown. The ctrl_cosim bench hid this,
because its clock moved before en rose. The cosimulation wrapper now starts with its held en level
high and drops it 1 ps later, which resets the controller before the first event.

Profile too short at the slow corners
-------------------------------------
A full ``signoff run`` scored only 24 of the 28 steps at ss_hot and ss_cold, because the 38 us
profile ended before the last steps at about 3.2 MHz. The profile now runs for 48 us. At ss_cold it
then holds 147 clock edges, of which the 28 scored steps after clock 16 use at most 133 (``signoff
sim`` profile, ss_cold, schematic).

Timestep failures at the vref node
----------------------------------
Transient benches stopped at random times with "Timestep too small ... trouble with node vref":
freq_a at ff_cold at 1.96 us, freq_b at tt at 10.1 us, startup at tt at 6.79 us and range_step at
tt at 7.76 us. vref is the first node that ngspice checks that no source fixes, and the step had
fallen to about 1e-21 s, so the node only names where the check began. A 1 TOhm shunt and 1 pF at
vref did not cure it, nor did gmin of 1e-11 alone (freq_b at tt still stopped at 4.12 us). With gmin
of 1e-11 and the transient step held at or below 0.5 ns, all four cases ran through (``signoff
sim`` freq_a ff_cold, freq_b tt, startup tt, range_step tt, schematic), and every transient bench of
the whole oscillator now uses both. Every CI run since has run through. The failure came back once
outside CI, in freq_b at ff, 110 C and 1.32 V, at 11.51 us and with the same node. The same deck ran
through with method=trap and with gear at the default reltol, and the two read the centre frequency
within 0.06% of each other. A rerun inside the deck does not help, because ``signoff`` rightly takes
the first failed analysis as the run's result. The cause inside the device models was not found.
In this release the failure came back in CI, in startup and tempco at tt, both at 2.634 us, where
the first refresh pulses of range A switch C_B onto the ramp (``signoff run``, extracted core). The
same deck ran through with gmin at 1e-12, with reltol at 1e-3 and with a truncation error factor
(trtol) of 1 instead of 7. The transient benches now use trtol of 1, which only tightens the step
control, and startup at tt then reads 2.918 us against 2.915 us with reltol at 1e-3.

Cascode gate fixed against temperature
--------------------------------------
The first cascode gate ``vcas`` was a single NMOS diode on a 1.25 uA copy of ``pbias``, and both
cascodes hung from it. From -20 to 110 C it rose 41 mV while the cascode's own gate voltage fell
65 mV, so the charge copy's drain climbed 106 mV, the charge-to-discharge current ratio went from
1.006 to 1.043 at tt, and the source feed copy's drain moved away from the sink diode's gate. At ff,
110 C, outside the CI corners, range B then read 1.203 MHz at 1.08 V and a deviation up of 3.016%
at 1.32 V, both past their limits. Each cascode now takes its gate from its own replica stack, a
diode matched to the cascode over a diode at the density of the device below it (four times wider
than the shared node's density for the charge copy, to keep headroom at ss_cold). The ratio now
stays within 1.002 to 1.030 over temperature and supply at tt and ff, and range B reads 1.178 MHz
and 2.69% there (``signoff sim`` freq_b at ff, 110 C, 1.08 V and 1.32 V, from a scratch
configuration, schematic, with a 33-finger source diode). The source diode stays at 32 fingers,
because with 33 the source step read 3% below the sink step and code +7 read 2.47% at ss_hot. With 32
fingers deviation_b_up reads 2.77% at ff, 110 C and 1.32 V (ngspice on the deck of that scratch run,
with method=trap, see the timestep note above).

False operating point in the dnl bench
--------------------------------------
With 30 seeds at ff_cold, seed 30 read a DNL of 0.78 LSB, while the other 29 read at most 0.11 LSB.
The DC solution had put ``vsrc``, the filtered gate line of the source units, at about 2e13 V, the
rppd filter resistor warned that it was past its vmax, and the source array drew 93 uA at code 1.
Nothing else in the log marked the solution as false. The dnl and ota benches now start ``vsrc``,
``vsnk`` and ``xbias.pbf`` from a ``.nodeset`` near their diodes, write those lines beside their
figures, and a post step fails the run when a line lies outside the rails. The same seed then reads
0.90 V on ``vsrc``, and the worst of the 30 seeds at ff_cold reads 0.11 LSB (``signoff sim`` dnl,
ff_cold, 30 samples, schematic).

Leaking C_B plate in range A
----------------------------
In range A the lower plate of C_B floats, and at 110 C its junction and the off channel of the range
switch pull it below vss. When range B is then chosen, the switch closes at V_L and the plate's
charge lands on the ramp, so the first range-B period comes out short. The plate_leak bench draws an
extra 150 nA from the plate for 5 us to reach that state within the run. Without a refresh the
plate reached -45 mV and the first range-B period read 4.16% short (``signoff sim`` plate_leak,
ss_hot, schematic). The latch now closes the range switch for a few nanoseconds at every set edge,
from a pulse of two kit delay cells and a NOR gate, while the ramp stands at V_L, so the plate
returns to vss once a period. The same case then reads 0.58%, and 0.63% at ff and 110 C. The
refresh costs nothing that a row sees at tt, where fcenter_a reads 3.897 MHz against 3.892 MHz and
fsupply_a 0.19% (``signoff sim`` freq_a and supply, tt, schematic).

Range A slowed by the extracted core
------------------------------------
The first extraction of the drawn core read 4.24 pF on the ramp in range A against 4.02 pF on the
schematic at tt (core_ramp in signoff/core.toml), and range A fell from 3.897 to 3.736 MHz at tt and
to 3.140 MHz at ss_cold, below its limit (``signoff sim`` freq_a, extracted core). The C_B plates put
124 fF to substrate in series with C_B, and the TopMetal1 joins of the top plates another 81 fF to
vss. Range B moved by less than 1%. The larger comparator pairs then added their gates to the ramp.
C_A's units were shrunk from 18.2 to 17.1 um and C_B's 28 units set to 17.5 um from the extracted
ramp of both ranges, and range A now reads 3.294 MHz at ss_hot and 4.668 MHz at ff_cold, range B
0.822 MHz at ss_cold and 1.173 MHz at ff_cold (``signoff sim`` freq_a and freq_b, extracted core).

Larger C_B units missed their top plates
----------------------------------------
With C_B's units at 17.4 um, DRC reported 28 TopMetal1 spacing errors and LVS found most top plates
apart from the ramp. The kit's cmim cell insets its TopMetal1 by 0.31 um at 17 um but by 0.51 um at
17.4 um, and the joins reached only 0.5 um into each plate. The joins now reach 2 um into every
plate, and the core is DRC and LVS clean at every unit size tried.

Comparators sized for offset
----------------------------
The first matching sizes (pairs of 32 and 24 um², 16 um shared node mirrors, I_lad and I_osc copies
of nine times the diode's area) cut the ramp-time sigma at ss_cold from 3.87% to 0.70% (match, 30
seeds), but range A fell to 3.341 MHz at tt, and at the cold corners the frequency crept up by
about 30% over 5 us after en. Three causes were found. The wide comp_hi pair resolved inputs near
ground, and with its bias still off its output sat high, so it reset the latch as en rose, the ramp
turned at a few millivolts and the range register took range A there. The plate refresh then
needed some twenty periods to bring the C_B plate from that reference to the settled one. The
gates of the larger copies put 3.7 pF on the filtered gate line and 7.7 pF on ``nsh``, which
delayed the first ramp, and a register that waited for a second set edge read 5.19 us of start-up at
ss_hot. The pairs are now 12 and 8 um², the copies are 16 um by 4 um and the mirrors are 8 um long
again. A weak pull-up on comp_hi's first-stage output and a weak pull-down on its output kept it
low until its bias was up, but at 0.15 um by 20 um they stopped plate_leak at ff and 110 C with a
timestep failure at 1.9 us, and at 0.3 um by 10 um they put 5 mV of systematic offset on comp_hi
(match, 30 seeds). The latch now ignores comp_hi until comp_hi has once read the ramp below V_H after
en, from a NAND latch of two kit gates, and comp_hi has no extra devices. Start-up reads 2.38 to
3.53 us (``signoff sim`` startup, extracted core).

Settling of the plate reference
-------------------------------
Each refresh pulse in range A pulls the C_B plate to vss, so a plate that was left at another
voltage pulls the ramp by about three quarters of the difference, and the reference settles over a
few periods. After en and after every change to range A the plate starts from the reference of the
range-B set edge, where the ramp overshoots V_L less, and range A then reads about 1.3% fast for the
first period, settling within about 3 us at ss_hot. The freq_a bench first measured code 0 over
the periods right after start-up and read the deviation up at ss_hot as 2.06% against 2.94% down.
freq_a now holds code 0 for 7.8 us and every measurement takes the last four periods before the next
change. The same case reads 2.40% and 2.56% (``signoff sim`` freq_a, ss_hot, extracted core), and
the supply and tempco benches measure after 5 us.

Model delays from a short approach
----------------------------------
The model bench first took each turn delay from a ramp that rested 50 mV below the threshold and
then crossed it at the range's slope. At ff_cold the model read fcenter_a 2.60% high (4.796 against
4.675 MHz), because comp_hi read 3.57 ns there while in the oscillator, where the ramp comes up from
V_L, the ramp turned about 4.8 ns after it crossed the operating point's V_H. The comparator recovers
from deep overdrive, and the ramp kicks the ladder taps by a few millivolts through the comparator
inputs. The delay bench now drives whole triangles from 20 mV below V_L to 20 mV above V_H, times
each turn from the crossing of the operating point's threshold, and reads the fourth triangle in
range A. The agreement reads 0.17% at ff_cold (``make model-runs``).

Ramp admittance at the thresholds
---------------------------------
AC runs of the ramp held exactly at V_L and V_H read C_A between 2.95 and 3.70 pF at ff_cold, with up
to 15 uS of conductance, because a comparator biased at its trip point shows its gain. The levels
now lie a tenth of the window and more inside the thresholds, where C_A reads 3.47 to 3.49 pF.

Operating point of startup and range_step at ss_cold
----------------------------------------------------
After the sink unit feed was widened from 0.9 to 0.96 um, the operating points of the startup and
range_step benches failed at ss_cold in gmin and in source stepping, with the solver pointing at
vref, and CI gave those rows no value. Both benches start from en low, where the reference is off.
They now give nodesets of that state (the filtered gate line and the source unit line at vdd, the
sink unit line at ground), and both run at every corner (``signoff sim`` startup and range_step).

Model fault
-----------
The first planted fault for the model halved the source feed copy in the bias cell, which the model
bench's DC run sees, and the emission reading at tt fell from 8.13 to 5.56 dB. signoff cannot judge
it, because emi_reduction already fails at ss_hot and ss_cold without the fault. A fault is caught
only when a row goes from pass to fail, and a bench that stops with an error under the fault does
not count. The fault is now a slip in the latch that the bench's block runs do not see, because
they drive the plate switch themselves, while its code-0 transients do: the plate switch taken from
the range register's Q instead of QN. The code-0 measurement also reads a clock far off its range
over the periods that it has, where it first stopped with too few edges. model_agreement_a then
reads 299% at tt (``signoff sim`` model with the patch applied to a copy).

Run time of the profile bench
-----------------------------
The profile bench runs 48 us of the whole oscillator with the controller in d_cosim, so that ss_hot
reaches 28 scored steps, and its steps are held to 0.5 ns against the timestep failures at vref. It
took 26 minutes at ff_cold on an otherwise quiet machine (``signoff sim`` profile), far beyond the
3 minutes of the first budget, and in CI, beside every other bench, it passed its 30-minute time-out
at ff_cold. Copies of that run with steps of at most 1 ns and 2 ns had not finished after 16
minutes and were stopped. The models configuration now sets patience to 2, which doubles every
time-out.

The profile bench later got its own solver options (see Profile bench time points).

Profile bench time points
-------------------------
The profile bench took 1073 s of CPU time at tt and 1250 s at ff_cold (``signoff sim`` profile,
beside two other runs). A copy of its first 6 us at tt spent 89% of its time in device evaluation
and under 2% in the matrix solution. Of the 913 time points in each period, about 500 came from the
0.5 ns maximum step along the ramps, and most of the others from 1 to 2 ns around each clk_out edge,
where the comparator outputs, the latch, the plate-refresh delay cells and the output buffer were
stepped at 4 to 10 ps. The controller and its bridges added about 1%. The run also went on well past
the scored steps, which need 131 clock edges, while 48 us gave 180 at tt and 216 at ff_cold. trtol
at 1, 7 and 50 and itl4 at 10 and 30 gave exactly the same time points. The bench now has its own
options, reltol 3e-4 with a 5 ns maximum step, and it stops 700 ns after src2 rises for the second
time, where the step after the scored ones begins. With the first-release comparators it then took
353 to 418 s a corner, with the same code and direction in every scored step and step frequencies
0.013 to 0.029% higher. Looser settings (reltol 1e-3, or 3e-4 with chgtol raised) stopped with
"Timestep too small" 4 to 6 ns before a clk_out edge, at a comparator trip, so you should rerun the
profile at every corner after any comparator change.

Start-up guard open after a short en-low pulse
----------------------------------------------
With en low the ramp is held at ground, so comp_hi reads low, and the guard latch followed it and
stood open. After 200 ns of en low while the clock ran, the guard read 1.20 V when en rose again
(startup deck with the guard probed, tt). A NAND2B of hi and en now clears the guard while en is
low, and it opens 10 ns after en rises, once comp_hi reads the ramp below V_H. The startup bench
drops en for 200 ns at 5 us and reads the restart from the second en rise. The same fix mended the
crossing at ff with wcs passives, -20 C and 1.08 V, where comp_hi had tripped before the ladder was
up (first-release comparators, ``signoff sim scripts/crossings.toml``).

Refresh pulse and the model's delay run
---------------------------------------
The plate refresh first closed the switch for a fixed two delay cells after each set edge, so the
plate was released at a different ramp level in range A than where a range-B ramp passes it, and
the first range-B period after a change read 1.81% long at ss_hot and 1.91% at ff_cold at 110 C.
Holding the switch from each set edge until comp_lo releases ends the pulse as the ramp climbs back
through V_L, which read 0.95% and 1.20% (first-release comparators, ``signoff sim`` plate_leak). But
the plate then closes at every set edge about 30 mV from its reference, and the ramp jumps back over
V_L for a moment. The model's delay run, which drives its ramp at fixed slopes and counted
crossings from the start of the run, then counted one crossing too many and stopped at ss_hot and
ff_cold. The delay run now times each crossing from the start of its own edge, and the latch holds
the refresh until comp_lo releases.

Supply bench on the transient fallback
--------------------------------------
The supply bench's operating point failed gmin and source stepping at tt, with the 1.32 V copy's
ladder past its vmax, and ngspice fell back to a transient one. Each copy now starts from nodesets of
the disabled state, and neither the fallback nor a vmax warning appears. With the first-release
comparators and the old ones on today's tree, fsupply_a read 0.386% and 0.552%. The ramp time rises
0.84% at 1.08 V because the ramp current copies follow the supply more than the ladder copy (window
-0.54%, ramp currents -1.2 to -1.5% at 1.08 V), while the turn overshoot falls by 0.55 ns
(``signoff sim`` supply and delay, tt, old comparators).

Comparator inputs pulling the V_L tap
-------------------------------------
With comp_lo's pair widened for noise, the model bench read its turn delay 2.6 ns later than a bench
whose stimulus follows the taps, and in its delay run V_L stood 8.7 mV below its operating point at
the range-A crossing (tt). The tap-side half of the pair drove the mirror's output, so whenever the
ramp was above V_L that half carried the whole tail, its drain rose to the tail and it went into
triode. The tail and that channel then followed the ramp through the other half's gate, and the
tap-side gate coupled about 0.15 pF of ramp into the V_L tap (an AC run of comp_lo alone with V_L
fed through 27 kOhm), which the tap's resistance turns into a shift proportional to the slope. The
threshold now drives the diode side and the ramp the output side, so the tap-side half stays
saturated, the coupling falls below 0.05 pF, and the out polarity is restored by one inverter.

First-stage gain of the NMOS pair
---------------------------------
comp_hi's NMOS pair near weak inversion reads an intrinsic gain of only 20 at 0.5 um and 26 at 1 um
(DC sweep of one device at 22 uA and 0.3 V, tt), so its first stage gains about 16 whatever its
length, and in range B its output moved only 12 mV/ns past the crossing. The second stage needed
about 40 mV of that to lift its output to the latch threshold, which took 2.9 ns of the 5.5 ns turn
(tt). Two inverters now follow the second stage, the first with its threshold low (NMOS 2 um, PMOS
0.3 um), and the turn in range B reads 4.3 ns at tt (``signoff sim`` model).

comp_lo offset from short mirror loads
--------------------------------------
With the pair at 12 um² and NMOS mirror loads of 2.75 um by 0.5 um, comp_lo tripped up to 6.1 mV
from V_L (match, 30 seeds at tt and ss_cold), against 6.2 mV, and 9 of the 60 runs had no trip
inside the sweep. In strong inversion a load's offset referred to the input goes as the square root
of its current over its length, whatever its width, and at 0.7 um the sigma read 2.45 mV. At 1 um
(2.75 um by 1 um, with the second stage at the same density) it reads 2.0 mV. The longer loads hold
the first stage's output longer, and comp_lo's turn grew from 3.6 to 4.6 ns in range A and from 4.4
to 5.8 ns in range B at tt (``signoff sim`` model), see doc/attempts.rst.

Match sweep below the new V_L
-----------------------------
With V_L lowered to 0.25 V, the match bench still swept the comparator input from 0.25 V, so a
comp_lo that trips below V_L never crossed, and the bench stopped on those seeds. The sweep now
starts at 0.15 V.

Unit feed mismatch
------------------
Every source and sink unit follows the sink unit feed in bias, so the mismatch of its 0.96 um by
2 um PMOS moved codes +7 and -7 in full. At four times the area and the same W/L (1.92 um by 4 um)
the unit share at tt fell by 4.8%, because at 4 um the device carries less current per square than
the 2 um pbias diode, and a 2.03 um width restored it. Over 30 seeds the share sigma fell from 0.0069
to 0.0042 (source) and 0.0051 (sink) points at tt (``signoff sim`` dnl). With the faster comparators
range B then read 2.95% up at ff_cold (freq_b), and the feed is now 1.94 um wide, which lowers
every unit by about 4.4%.

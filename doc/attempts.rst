Attempts on missed rows
=======================

Each attempt on a row that is or was missed is recorded here with its figure, the run that gave it
and whether it comes from the schematic or an extracted layout. A row stays in signoff/pending until
it is met, and stays printed as unmet with its best figure after three attempts.

fsupply_a (at most 1% at tt)
----------------------------
1. First cut, shared node diode and its copies 4 um by 2 um, charge mirror 16 um by 4 um:
   1.92% (``signoff sim`` supply, tt, schematic). A DC run of the core showed the charge current
   rising by 7.6% over 1.08 to 1.32 V.
2. Shared node diode, its copies and the charge mirror lengthened to 8 um: 1.13% (``signoff sim``
   supply, tt, schematic). The comparator delays move by at most 0.16 ns per crossing over the
   supply range (delay, tt), so the rest comes from the charge path.
3. Cascode (16 um by 1 um) on the NMOS copy that feeds the charge mirror, its gate on ``vcas`` from a
   1.25 uA NMOS diode in ``bias``, and the PMOS diode narrowed to 30 um to restore the charge
   current: 0.20% with 112.8 uA (``signoff sim`` supply, tt, schematic). Without the narrower diode
   the row read 0.18%, but fcenter_a fell by 3.2% at tt. The charge current now rises by 1.5% over
   the supply range in a DC run of the core, against 5.2% before.

The row is met on the schematic.

Source array at the slow corners
--------------------------------
The source unit feed copy is cascoded from ``vcas`` as well, and the source diode has 32 fingers
instead of 38. In a DC run the code +7 current moves by about 0.4% over 1.08 to 1.32 V, against 5.2%
before. Code +7 in range A reads 2.54% at ss_cold and 2.67% at ss_hot (freq_a, schematic), against
2.38% at both before.

jitter_a and jitter_b (at most 0.06% at tt, estimate)
-----------------------------------------------------
1. First cut: 0.118% in range A and 0.114% in range B (jitter, tt, schematic, estimate from .noise).
   The comparators give 0.099% of it (0.22 mV and 0.29 mV input-referred), the ramp current 0.045%
   and the ladder window 0.045%.
2. Comparator pairs and loads lengthened from 0.35 um to 1 um and the pairs widened: 0.086% in range
   A (``signoff sim`` jitter, tt, schematic, estimate), with the comparators down to 0.058%. The
   delays grew from 4.1 and 4.3 ns to 6.8 and 7.5 ns (delay, tt), beyond the 4 ns budget, so the
   change was not kept.

3. Wide first-stage pairs near weak inversion at about 2.5 times the current (comp_hi 30 um by
   0.5 um at 40 uA, comp_lo 36 um by 0.35 um at 48 uA): 0.0757% in range A and 0.0687% in range B,
   with the comparators down to 0.041% (``signoff sim`` jitter, tt, schematic, estimate). With the
   bias filter capacitor and both tap capacitors raised to about 8 pF as well, the estimate reached
   0.0595% and 0.0533%, with delays of 3.86 and 3.72 ns (delay, tt). Neither was kept. The wide
   pair gates load the ramp, so fcenter_a fell to 3.10 MHz at ss_cold (below 3.2 MHz) and deviation
   up there to 2.00%, fsupply_a rose to 1.36% and idd_a to 182 uA (all on the earlier, uncascoded
   core). The 8 pF filters had not settled by the measurement window of supply and freq_a, which
   then read 1.79% and a deviation of 3.30%.

After three attempts the rows stay printed as unmet, at 0.118% and 0.114%. A .noise run with the
contribution of each device put the ramp term mostly in the core mirrors and the bias filter
resistor, and the window term in the filter resistor, the ladder copy and the reference. The ramp
and window terms alone come to 0.064%, above the limit, and the comparators cannot be widened
further without a buffer between the ramp and their gates. The bench adds the ramp and window terms
in quadrature, although the filter resistor and the reference feed both through the shared gate
line. How much of that noise cancels in the period was not computed.

The estimate has since been repaired. It now takes the ramp and window terms from one chain and one
``.noise`` output per ramp direction, so the common noise of the shared gate line cancels, and its
period holds the four delays. On the first-release circuit with the extracted core it read 0.105%
in range A and 0.105% in range B, with the ramp and window together at 0.037% and the comparators at
0.098%. The comparators were then resized for matching (pairs of 12 and 8 um², 32 uA tails, see the
design notes), which is not an attempt on these rows, and the estimate reads 0.067% and 0.065%, with
the comparators at 0.058% and 0.062% and the ramp and window together at 0.034% and 0.019%
(``signoff run`` of commit 16e9a4f, jitter, tt, extracted core, estimate).

4. Window widened from below (V_L 0.25 V, V_H 0.66 V, 0.41 V at tt), C_A and C_B recentred, and
   both comparators redesigned near weak inversion (comp_hi 44 uA, comp_lo 55 uA, see the design
   notes): 0.047% in range A and 0.040% in range B, with the comparators at 0.034% and 0.035% and
   the ramp and window together at 0.033% and 0.019% (``signoff run`` of commit dcd5154 in CI,
   jitter, tt, extracted core, estimate). The rows are met. A seeded white-noise transient reads
   comp_lo's noise at its trips 1.4 times the figure that the estimate uses, which would put range A
   near 0.050% (doc/design_review.rst, R7-6). The 0.045% aim of the redesign is met in range B only, and the
   ramp and window term in range A, mostly the I_osc and I_lad copies in bias and the core mirrors,
   does not fall with the window.

emi_reduction (at least 8 dB, range A, 32 clocks per step, model)
-----------------------------------------------------------------
1. First model, with the turn delays from one triangle at the slopes of code 0: 7.77 dB at tt,
   6.39 at ss_hot, 6.50 at ss_cold and 9.23 at ff_cold (``signoff sim`` model, extracted core and
   arrays, every other cell from its schematic). The model read range A's deviation at tt as 2.45%
   against 2.56% on transistors, because a fixed delay dilutes every code alike.
2. Delays read from the fourth triangle in range A, where the kick of the ramp into the ladder taps
   repeats, and fitted over the slopes of codes +7 and -7: 7.94 dB at tt, 6.53 at ss_hot, 6.61 at
   ss_cold and 9.34 at ff_cold (``signoff sim`` model). The model's deviation at tt reads 2.54%.
3. Unit current raised by 5.7% (sink unit feed 0.96 um wide instead of 0.9 um), as far as range B
   allows against the 3.0% ceiling at ff_cold, where code +7 reads 2.94% on transistors (``signoff
   sim`` freq_b, ff_cold) and 2.96% in the model: 8.13 dB at tt, 6.74 at ss_hot, 6.82 at ss_cold and
   9.49 at ff_cold (``make model-runs``).

The row is met at tt and ff_cold, and missed at ss_hot and ss_cold, whose centre frequencies are
3.30 and 3.32 MHz. A step lasts 32 clocks, so a slower clock dwells longer on each level while its
deviation in Hz shrinks. An ideal clock at 3.30 MHz on the same profile reads 6.56 dB at ±2.5%,
7.25 dB at ±3.0% and would need about ±3.7% for 8 dB (``measure.spectrum`` on a computed edge list),
which the 3.0% ceiling of the deviation rows does not allow. Only a higher centre frequency at the
slow corners, from a trim of R_w or C, would meet the row there. ss_hot and ss_cold stay printed as
unmet with 6.74 and 6.82 dB.


Turn delays (at most 4 ns at tt and 6 ns at every corner, model bench fit)
--------------------------------------------------------------------------
These are own rows of the comparator redesign. Figures are from ``signoff sim`` model (extracted
core, every other cell from its schematic), as comp_hi range A, range B, then comp_lo range A,
range B, in ns.

1. Both comparators near weak inversion with a plain second stage, comp_lo with its inputs as
   before: 5.98, 5.81, 6.92 and 8.42 at tt. comp_lo's tap-side half pulled the V_L tap (see the
   design notes).
2. comp_lo's inputs swapped, output inverters on both, comp_lo at 55 uA with 2.75 um by 0.5 um
   mirror loads: 3.31, 4.34, 3.63 and 4.43 at tt, and 4.23, 5.39, 4.66 and 5.89 at ss_hot. comp_lo then
   tripped up to 6.1 mV from V_L, and 9 of 60 seeds had no trip inside the sweep (match, 30 seeds at
   tt and ss_cold), against the 6.2 mV of the match rows.
3. comp_lo's loads at 1 um, with degeneration of 4 kOhm instead (5.18 and 6.29 for comp_lo at tt),
   at 0.7 um (4.13 and 5.20, sigma 2.45 mV) and at 1 um (4.60 and 5.76, sigma 2.0 mV). The 1 um loads
   were kept: 3.31, 4.34, 4.63 and 5.81 at tt, 4.23, 5.37, 6.01 and 7.62 at ss_hot, and 3.88,
   5.52, 5.01 and 6.68 at ss_cold (``signoff run`` of commit dcd5154 in CI).

The range-B delays at tt, comp_lo's range-A delay at tt and comp_lo's delays at ss_hot and ss_cold
stay in signoff/pending with these figures. In range B a turn is set by how fast the first stage
integrates the overdrive of a 0.83 mV/ns ramp, so it shrinks only as the cube root of the first
stage's gm over its output capacitance, and that capacitance is also what holds the comparator's
noise and offset down within the 185 uA supply target.

ref_offset (Iref within 1% of Vref/R_ref at every corner)
---------------------------------------------------------
1. First cut, 5T OTA with a plain 2 um by 12 um mirror load: -1.29% at tt, -1.44% at ss_hot, -1.26%
   at ff_cold and -1.45% at ss_cold (``signoff sim`` ota, every corner, schematic).
2. Self-biased cascodes of 2 um by 1 um on the mirror load: +0.12, +0.05, +0.09 and +1.36% (same
   run). At ss_cold the diode side rose 59 mV above the pass gate and left the input half of the pair
   only 73 mV of source-drain voltage.
3. Cascodes widened to 6 um by 1 um: -0.08, -0.25, -0.06 and +0.05%, with phase margin from 69.7 to
   76.1 deg (same run). Over 8 mismatch seeds at every corner the error stays within -0.58 to
   +0.42%.

The row is met on the schematic.

Profile run time (at most 5 minutes of CPU time a corner)
---------------------------------------------------------
1. Maximum step raised from 0.5 ns to 5 ns: 31% fewer Newton iterations over the first 6 us at tt
   (65,357 to 45,028), with periods within 0.002% (ngspice, copy of the tt deck). A 20 ns step
   gained nothing more, and trtol at 7 or 50 changed no time point.
2. reltol 3e-4 on top: 33,384 iterations over the same 6 us, periods 0.021% shorter. reltol 1e-3 and
   chgtol of 3e-14 or more stopped with "Timestep too small" at a comparator trip.
3. End the run 700 ns after src2 rises for the second time: 408 s at tt, 353 s at ss_hot, 381 s at
   ff_cold and 418 s at ss_cold with the first-release comparators (``signoff sim`` profile, beside
   other runs), against 1073, 800, 1250 and 813 s before, 28 of 28 at every corner.

With the redesigned comparators and the refresh held until comp_lo releases (no delay cells), the
bench takes 299.5 s of CPU time at tt, 281.7 s at ss_hot, 324.3 s at ff_cold and 318.0 s at ss_cold,
two corners at a time on an otherwise idle machine (``signoff sim`` profile under ``/usr/bin/time``,
commit 170e4b9), 28 of 28 at every corner. ff_cold and ss_cold stay above the 5 minutes by 8% and
6% (signoff/pending).

First range-B period after range A (plate_leak_first_b at most 1.5%)
--------------------------------------------------------------------
1. Fixed refresh pulse of two kit delay cells: 1.81% at ss_hot and 1.91% at ff_cold, 110 C
   (``signoff sim`` plate_leak, extracted core).
2. Refresh held until comp_lo releases: 0.95% at ss_hot and 1.20% at ff_cold, but the model bench
   stopped at ss_hot and ff_cold on an extra crossing in its delay run.
3. The same refresh, with the model's delay run timing each crossing from the start of its own edge:
   0.56% at ss_hot and 0.79% at ff_cold (``signoff run`` of commit dcd5154 in CI, plate_leak, 110 C),
   with range_step at 1.72 to 1.99% and the model's agreement within 0.62%.

The row is met.

Attempts on missed rows
=======================

Each attempt on a row that is still missed is recorded here with its figure, the run that gave it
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
(``signoff run`` of commit 16e9a4f, jitter, tt, extracted core, estimate). The rows stay unmet with
these figures.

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


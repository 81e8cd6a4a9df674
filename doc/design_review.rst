Design review
=============

This table follows every finding of the plan's review (DR1 to DR13), of the second review of the
plan (R2-1 to R2-4) and of the three reviews of the changed plan (R3-1 to R3-4, R4-1 to R4-3 and
R5-1) through the design, the findings of the review of the first release (FR1 to FR9) and those of
the review of the changed plan of the second release (R6-1 to R6-6) and of the review of the drawn
release and its changed plan (SR1 to SR5, PR1, PR2), and those of the review of the comparator
redesign (R7-1 to R7-7), and one finding on the mismatch documents (MR1). A bench named here is a
``signoff`` bench of ``signoff/crane_dither.toml``. Unless a corner is named, it runs at every
corner in CI.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - No.
     - Failing case
     - Serious
     - Fix, or why none
     - Covered by
   * - DR1
     - Range B off centre when C_B ignores the comparator delay
     - yes
     - C_B is 26 units, for (C_A + C_B)/C_A = 4.2 with four delays in the period (R2-3)
     - freq_a, freq_b; the jitter bench prints both ramp capacitances at tt
   * - DR2
     - A plain rppd R_w spreads the centre frequency beyond ±20%
     - yes
     - R_w is 48 segments of 1 um at 0.5 um width, with the heads at about 22%
     - segment (make segment, tt, ss_hot, ff_cold), freq_a, freq_b, tempco
   * - DR3
     - DNL rows hold at every corner with 30 seeds
     - yes
     - Units 1 um by 16 um; the dnl bench runs at every corner with 30 fixed seeds
     - dnl (dnl_max_lsb, steps_wrong, worst_step)
   * - DR4
     - Ramp current noise alone spends the range-A jitter budget
     - yes
     - C_A = 4 pF at 10 uA, filtered fixed gate lines; the comparators still miss (see attempts)
     - jitter at tt, each term printed and labelled as an estimate
   * - DR5
     - The first steps overlap the settling of the thresholds
     - yes
     - Tap bypass of 2 pF; profile scores 28 steps from the first step after clock 16
     - profile (steps_right, clk_edges, ctrl_edges, first_scored_clock)
   * - DR6
     - A range change while running dumps C_B's charge on the ramp
     - yes
     - C_B switched at its vss plate; the range register acts at the set edge and resets to range B
     - range_step with the project's own row range_step_settle (worst_step_pct at most 5%)
   * - DR7
     - A series range switch too resistive at ss_cold
     - no
     - NMOS on C_B's vss plate, 10 um by 0.13 um, driven at full vdd
     - freq_b
   * - DR8
     - d_cosim bridges at their default logic levels
     - yes
     - Every bridge sets its levels from vdd and its edge times or delay to 100 ps
     - profile (ctrl_edges against clk_edges), ctrl_cosim
   * - DR9
     - The OTA output cannot reach the pass gate
     - yes
     - Pass NMOS 20 um by 1 um in weak inversion, pair n-well at vdd
     - ota (pair_vsd_mv, sd_margin_mv, iref_error_pct, pm_deg)
   * - DR10
     - Supply sensitivity of the comparator delay
     - yes
     - Comparators biased from Iref copies
     - supply at tt in CI; the delay bench (``make bench-delay``, tt, outside CI) prints the
       change of each delay over 1.08 to 1.32 V
   * - DR11
     - The comparator delay dilutes the ±7 deviation
     - no
     - Unit current trimmed on the freq_a deviation at tt
     - freq_a, freq_b
   * - DR12
     - CI time of the model bench and of its fault
     - no
     - The model is not built yet
     - nothing yet; the CI time is written in the README
   * - DR13
     - Emission met only at 2.5% deviation or more
     - yes
     - Units trimmed and the source feed cascoded, so that range A reads 2.55 to 2.78% over the
       corners (``signoff run``, schematic)
     - freq_a at every corner; the model's emission row is pending
   * - R2-1
     - The comparator error enters the period through both crossings of comp_hi, so the plan's
       budget counts it too lightly
     - yes
     - measure/jitter.py weighs the comparators as sqrt(4·v_hi² + 2·v_lo²)/(2·ΔV), times the
       ramp's share of the period
     - tests/test_jitter.py, jitter at tt
   * - R2-2
     - Emission cannot reach 8 dB at the slow corners at 2.5% deviation
     - yes
     - Not built yet. The model must compute the reduction at each corner's own clock frequency
     - pending (model rows)
   * - R2-3
     - The period holds four comparator delays, not two
     - yes
     - C_B sized with four delays, and the jitter estimate's period holds the four delays of the
       delay run (FR2). The model is not built yet, and its period must hold four delays
       (signoff/pending, model rows)
     - freq_a, freq_b; delay (``make bench-delay``, outside CI)
   * - R2-4
     - The centre-frequency rows can pass on the schematic while the drawn core misses
     - yes
     - Not built yet. freq_a and freq_b must use the extracted core once it is drawn
     - pending (fcenter rows and the layout entry)
   * - R3-1
     - The source units follow the supply through the drain of their feed copy, so code +7 reads
       2.38% at ss_hot and ss_cold, below the 2.5% that the emission row needs
     - yes
     - A cascode on the feed copy from ``vcas``, with the source diode at 32 fingers (see
       doc/attempts.rst)
     - freq_a at every corner prints the deviation
   * - R3-2
     - The supply row is missed because the charge path's NMOS copy sees the whole supply change
       on its drain
     - yes
     - An NMOS cascode on that copy (see doc/attempts.rst)
     - supply at tt
   * - R3-3
     - The 38 us profile is too short for 28 scored steps at the slow corners
     - yes
     - The profile runs for 48 us
     - profile at every corner (profile_corners)
   * - R3-4
     - In range A the floating C_B plate leaks to about -80 mV at 110 C, so the first range-B
       period after a change is about 6% short at ss_hot
     - no
     - The plate is refreshed at every set edge in range A (FR3)
     - plate_leak at ss_hot and ff_cold, 110 C, with the own row plate_leak_first_b
   * - R4-1
     - The single cascode gate rises with temperature while the cascode's gate voltage falls, so the
       charge current gains 4% on the discharge current at 110 C and range B reads 1.203 MHz at ff,
       110 C and 1.08 V
     - yes
     - The charge cascode takes its gate from a replica stack over a diode four times wider than
       the shared node's density. 1.178 MHz in the same case (see doc/design_notes.rst)
     - freq_b at ff, 110 C, 1.08 V from a scratch configuration; the crossing is not in CI, and
       signoff/pending lists it (crossings)
   * - R4-2
     - The source feed copy's drain follows the same gate, so the source step gains 4% from -20 to
       110 C and deviation_b_up reads 3.016% at ff, 110 C and 1.32 V
     - yes
     - The source feed cascode takes its gate from a replica on unit-density fingers. 2.69% in the
       same case with a 33-finger source diode, and 2.77% with the 32 fingers that are kept
     - freq_b at ff, 110 C, 1.32 V from a scratch configuration; listed under crossings
   * - R4-3
     - The bias comment and the design page described the cascode gate's temperature behaviour and
       the unit share wrongly
     - no
     - Both rewritten with the new gate lines and the measured spread of the unit share
     - nothing runs on it
   * - R5-1
     - The bias comment and the design page gave the replica stacks as matched and the cascoded
       drains at fixed points, while the narrow feeds run 1.1 to 1.35 times their nominal current
       and the drains sit 47 to 88 mV below ``nsh`` and 26 to 59 mV above ``vsnkd``
     - no
     - Comment and design page rewritten with the measured ranges
     - nothing runs on it
   * - FR1
     - A DC solution can be false without any error. With 30 seeds at ff_cold, dnl seed 30 solved
       ``vsrc`` to 2.1e13 V and read 0.78 LSB
     - yes
     - dnl, ota, jitter and match start their filtered gate lines from a ``.nodeset`` near their
       diodes, print the lines beside their figures and fail a run in which one lies outside the
       rails (measure/rails.py). segment drives lone resistors from sources and has no bias line
     - dnl at every corner with 30 seeds, ota, jitter at tt, match; tests/test_rails.py,
       tests/test_bias_check.py, tests/test_dnl.py, tests/test_jitter.py
   * - FR2
     - The jitter estimate counts the common noise of the shared gate line twice, because it adds
       the ramp and window terms of two separate chains in power, and its period leaves out the
       four delays
     - yes
     - One chain and, for each ramp direction, one ``.noise`` output dW/W - dI/I that is the period's
       first-order error, weighted by the half period's share. The comparators are added in power
       and the period holds the four delays. The bench prints each term, the band and the largest
       devices
     - jitter at tt; tests/test_jitter.py (equal correlated parts that cancel, parts that add,
       unequal parts in both orders)
   * - FR3
     - In range A the floating C_B plate leaks below vss at 110 C, and the first range-B period
       after a long range-A run comes out about 6% short at ss_hot
     - yes
     - The latch closes the range switch for a few nanoseconds at every set edge, when the ramp
       stands at V_L, so the plate returns to vss once a period
     - plate_leak at ss_hot and ff_cold, at 110 C, with the own row plate_leak_first_b (at most 2%)
   * - FR4
     - The Metal5 plates of C_B put about 120 fF to substrate in series with C_B, nearly all of it on
       the ramp in range A, so the extracted range A falls below the schematic one
     - yes
     - The core is drawn with no lower metal under the plates and extracted. The extracted ramp
       reads 4.24 pF in range A against 4.02 pF on the schematic at tt (core_ramp), and R_w and the C_B trim are sized from the extracted runs of both ranges.
       The ramp route outside the core is estimated at 10 fF in ``osc``
     - core_ramp in signoff/core.toml (ramp_ratio), freq_a and freq_b on the extracted core
   * - FR5
     - Mismatch spreads fcenter_a by about 3% sigma at ss_cold (8 seeds of freq_a read 3.088 to
       3.379 MHz), mostly from the comparator offsets, while the corners leave only 2% of the window.
       The freq benches built one oscillator per code, so a seed's codes were three different parts
     - yes
     - comp_hi's pair is 12 um by 1 um and comp_lo's 8 um by 1 um with a 4 um by 2 um load, both with
       32 uA tails, and the I_lad and I_osc copies 16 um by 4 um. The ramp-time sigma fell from 3.87%
       to about 1.15% (match, 30 seeds). C_A and C_B were resized for the comparators' gate load on
       the ramp, and the freq benches step one oscillator through the codes
     - match at every corner with 30 seeds (own rows match_offset_hi, match_offset_lo and
       match_period at each corner); ``make mismatch`` (freq_a, 8 seeds, ss_hot and ff_cold, outside
       CI)
   * - FR6
     - A planted fault in the schematic of a drawn cell changes no bench, because every bench
       simulates the extracted layout, so the faults check fails
     - yes
     - The schematic fault of steer_src is removed. The layout fault drops a unit from the unit
       order of the layout script, and the circuit fault doubles the sink unit feed in ``bias``,
       which stays schematic
     - faults in signoff/steer_src.toml (lvs) and signoff/crane_dither.toml (dnl, unit_share_snk)
   * - FR7
     - doc/design.rst opened by pointing to a plan outside the project, and the README and this
       table gave dnl_direction at every corner while it ran at tt only
     - no
     - design.rst opens on the circuit. dnl and dnl_direction now run with 30 seeds at every corner,
       and the README gives their figures from that run
     - dnl at every corner
   * - FR8
     - An operating point gives no node capacitance, so a model with the cap_cmim values leaves out
       3.1 to 4.6% of the ramp's capacitance at ff_cold, and one I_osc ignores the charge to
       discharge ratio of 1.002 to 1.030. The model then reads fcenter_a 3 to 4% high
     - yes
     - C of each range is the mean of AC admittances of the extracted ramp with both comparators on
       it, at five levels inside the window in both directions. Charge and discharge currents of
       every code come apart from DC sweeps at V_L, mid-window and V_H. The turn delays come from
       whole triangles at each range's own slopes of codes +7 and -7, from the operating point's
       thresholds. A first cut that took the delays from a 50 mV approach still read fcenter_a 2.6%
       high at ff_cold (doc/design_notes.rst)
     - model_agreement_a and model_agreement_b at every corner (model), 0.17 to 0.39% and 0.25 to
       0.34% in ``make model-runs``
   * - FR9
     - The model fault reruns the whole model bench, both code-0 transients included, at every
       corner, which adds far more to CI than the DC part that it aims at
     - no
     - The code-0 transients enable the reference from the operating point, so only the ramp, latch
       and range register start at en, and they run 4 us (range A) and 6 us (range B) beside the DC
       and AC run. No mismatch is drawn in the model bench. The bench takes about 2.5 minutes and 4
       CPU minutes a corner, and the README gives the time of CI with the bench and its fault
     - the CI time in the README
   * - R6-1
     - comp_lo's 32 uA tail leaves saturation with its inputs near V_L at 1.08 V (Vsd 0.129 V against
       a Vdsat of 0.206 V at ss_cold), and its delay reads 6.1 to 6.6 ns against the 4 ns budget at tt
     - yes
     - V_L lowered to 0.25 V and the pair put near weak inversion, so the tail keeps 60 mV above its
       saturation voltage at ss_cold and 1.08 V with the ramp just below V_L
     - delay (comp_lo_tail_margin, every corner)
   * - R6-2
     - The first range-B period after a change from range A reads 1.8 to 1.9% long at 110 C, close
       to the 2% of plate_leak_first_b, because the first range-B charge starts from range A's deeper
       undershoot of V_L. Leakage adds only about 0.01%
     - yes
     - The refresh is held from each set edge until comp_lo releases, so the plate is released as
       the ramp climbs back through V_L in both ranges, and the model's delay run times each crossing
       from the start of its own edge. plate_leak_first_b is tightened to 1.5%
     - plate_leak at ss_hot and ff_cold, range_step, model
   * - R6-3
     - After en and after a change to range A the plate reference settles by about 0.78 a period,
       so range-A periods read up to 1.2% off for about 13 periods, and range_step_settle scores only
       the first three
     - no
     - freq_a holds code 0 for 7.8 us and measures the last four periods before each change, supply
       and tempco measure after 5 us. range_step holds range A for 6 us and scores each change
       against the settled period at the end of each range's run. The crossing at ff with wcs
       passives and -20 C, where comp_hi tripped before the ladder was up, is mended by the guard of
       R6-5
     - freq_a, supply, tempco, range_step, ``make crossings``
   * - R6-4
     - comp_hi's delay moves by 0.37 ns per crossing over 1.08 to 1.32 V at tt, against a budget of
       0.25 ns
     - no
     - The redesigned comparators move by at most 0.235 ns per crossing at tt
     - delay (turn_delay_supply, tt), supply at tt
   * - R6-5
     - With en low the start-up guard follows comp_hi instead of clearing, so after a short en-low
       pulse it can already be open when en rises
     - no
     - en clears the guard through a NAND2B of hi and en. The startup bench drops en for 200 ns while
       the clock runs and reads the restart
     - startup (restart row, every corner)
   * - R6-6
     - design.rst gave C_A's unit as 17 um while the netlist and the layout hold 17.1 um
     - no
     - design.rst corrected
     - LVS of signoff/core.toml compares every capacitor's size
   * - SR1
     - Range B's deviation stood on its 3.0% ceiling at ff_cold, from late comparator turns, and the
       mismatch of the one 0.96 um by 2 um unit feed moved code +7 in full (8 seeds at ff_cold read
       2.831 to 3.013%)
     - yes
     - The turns are about a third shorter in range A, the feed has four times its area, and the units
       are set so that range B reads near 2.85% at ff_cold. The 8.3 dB emission aim at tt is not met,
       because range B still reads about 0.1 point above range A
     - freq_a, freq_b, model, ``make mismatch`` (freq_a and freq_b, 8 seeds at ss_hot and ff_cold,
       every seed printed)
   * - SR2
     - range_step scored B to A against a range-A period taken before the plate reference settled
     - yes
     - Range A runs 6 us before the first change, and every change is scored against the settled
       period of the new range at the end of its run
     - range_step
   * - SR3
     - The supply bench started from the transient fallback, and fsupply_a rose from 0.20 to 0.56%
     - yes
     - Nodesets of the disabled state, and no fallback is noted. The comparators gave about 0.17
       points of the rise, and the ramp current copies in bias and core the rest, which this release
       does not change, so fsupply_a stays above the 0.25% aim (signoff/pending)
     - supply at tt
   * - SR4
     - The profile bench ran 10 to 15 minutes a corner on a quiet machine (0.5 ns maximum step, 48 us
       whatever the corner), which held CI near its limit
     - yes
     - Own solver options (reltol 3e-4, 5 ns maximum step) and an end 700 ns after the scored steps
       are complete. The delay cells of the old refresh pulse, which switched on both edges of dir,
       are gone. The bench takes 282 to 324 s of CPU time a corner on an idle machine, above 5 minutes
       at ff_cold and ss_cold (signoff/pending)
     - profile at every corner, its time in the README
   * - SR5
     - Emission at tt held 0.13 dB over 8 dB, on range A raised as far as range B allows
     - no
     - Not met beyond 8.13 dB. With the shorter turns both ranges sit nearer each other, but range B
       still reads about 0.1 point above range A at every corner
     - model (emi_reduction)
   * - PR1
     - The comparator target did not close within 200 uA at a 0.31 V window
     - yes
     - Window widened from below to 0.41 V (V_L 0.25 V), C_A and C_B reduced, comparators at 55 and
       76 uA. jitter_a reads 0.047%, and the discharge sink stays saturated at ss_cold with the ramp
       21 mV below V_L (its current falls 0.6% there, a DC sweep of the match bench's core)
     - jitter at tt, idd_a, delay (comp_lo_tail_margin), model (turn delays)
   * - PR2
     - Shorter delays move the core's own ratio row out of its 4.3 to 4.5 band
     - yes
     - The row is recentred on the extracted ratio of the new core, 4.26 to 4.32 over the corners, as
       4.19 to 4.39, a band no wider than before
     - signoff/core.toml (ramp_ratio)
   * - R7-1
     - The turn delays miss their own rows: comp_hi 4.34 ns in range B and comp_lo 4.63 and 5.81 ns at
       tt against 4 ns, and comp_lo 6.01 and 7.62 ns at ss_hot against 6 ns. comp_lo's first stage has
       its pole at 41 MHz (3.9 ns) at tt
     - yes
     - Not met after three attempts. The 1 um mirror loads that hold comp_lo's offset within the match
       rows hold its first stage (doc/attempts.rst, signoff/pending)
     - model (turn delay rows, every corner)
   * - R7-2
     - The delays' change over 1.08 to 1.32 V reads 0.342 ns at ss_hot (comp_lo) and 0.352 ns at
       ss_cold (comp_hi), against 0.25 ns, while the row was held at tt only
     - yes
     - The row now runs at every corner, and the slow corners stand in signoff/pending. The output
       inverters' thresholds follow the supply
     - delay (turn_delay_supply, every corner)
   * - R7-3
     - The supply bench scored the larger of the two half-swings from 1.2 V, 0.566% at tt, while the
       frequency changes by 0.859% across 1.08 to 1.32 V
     - yes
     - The bench now scores the highest less the lowest of the three frequencies over the nominal
     - supply at tt
   * - R7-4
     - The discharge sink has no cascode, so its current falls 7.0% at tt and 8.7% at ff_cold from
       0.66 V to V_L and follows the supply, and the ladder copy is not cascoded either
     - no
     - Not fixed. At V_L = 0.25 V a cascode would leave the sink almost no headroom at ss_cold, and the
       model integrates the currents over the window. It uses most of the supply budget that the
       plan leaves to the mirrors (signoff/pending, fsupply_margin)
     - supply at tt, model (currents at three ramp levels)
   * - R7-5
     - With en low the guard read ready = NOT hi, so it stood open before en rose (read on the tree
       before the R6-5 fix)
     - no
     - Fixed by R6-5: the NAND2B of hi and en holds ready low while en is low, 0.6 uV in the startup
       deck with the guard probed at tt
     - startup (restart row, every corner), ``make crossings`` (ff_wcs_cold)
   * - R7-6
     - The jitter estimate's comparator term reads comp_lo low, because its first stage time constant
       (3.9 ns) is as long as its turn delay. A seeded white-noise transient at tt with the density
       that .noise implies read comp_lo at 161 uV rms at its trips (95% interval 128 to 216 uV) against
       the bench's 113 uV, and comp_hi at 101 uV against 119 uV, which puts jitter_a near 0.050%
       instead of 0.047%
     - yes
     - Not fixed in the bench. The datasheet states the time-domain figure beside the estimate, and
       the 0.06% row holds with it (signoff/pending, jitter_comparator_band)
     - jitter at tt
   * - R7-7
     - cells/core.sp gave C_A's and C_B's units as 17.1 and 17.5 um while the instances are 15.1 and
       15.3 um
     - no
     - Comments corrected
     - LVS of signoff/core.toml compares every capacitor's size
   * - MR1
     - The README's match_period row read as the period, and the mismatch page put ss_hot nearest
       range B's lower limit, where ss_cold is nearer
     - no
     - Both corrected; ss_cold stays unrun
     - none (documents)

The first review of the changed plan also worked through start-up at ss_cold (3.47 us), the C_B ratio
(4·f_B/f_A of 1.006 at ss_hot and 1.000 at ss_cold), the correlation from the shared gate line
(0.054% against 0.079% with separate lines) and the headroom of the mirrors, and found no fault in
them. Those figures come from its own runs on the schematic and are not repeated in CI, apart from
the startup bench.

The second review of the changed plan found no fault in the headroom of the charge cascode and of
the PMOS mirror at the ramp's top, the start-up of the cascode gate (0.5 V within 195 ns of en at
every corner, with no second operating point), its noise (about 0.0005 points of jitter) and its
supply change (1.9 mV over 1.08 to 1.32 V). It found the charge current 0 to 4.7% above the
discharge current, which sets a duty cycle of 48.9 to 50% that no row judges. Those figures come
from its runs on the single-gate design, before the fix of R4-1 and R4-2.

The third review of the changed plan looked at the replica gate lines alone and found no fault in
their start-up (``vcasq`` within 10 mV 0.47 us after en at ss_hot, and the fourth clock edge at
3.46 us), the headroom at 1.08 V (20 mV of margin on the charge cascode at ss_cold, 14 mV at the worst
of 30 mismatch seeds, and at least 164 mV on the source feed cascode), the mismatch of the narrow
feeds (sigma 1.2 to 1.8%), the noise of ``vcas`` and the added supply current (below 1 uA). It did
not run freq_b, start-up at tt and ff_cold, or mismatch at tt and ff_cold.

The review of the changed plan of this release also found no fault in the refresh pulse against the
switch's on-resistance (a 0.9 to 1.07 ns pulse against at most 0.29 ns of R_on·C_B, which clears 94
to 98% of a plate error), in range_q's edges in both directions, in the kT/C noise of the refresh
(about 0.005% of the period), in the headroom of comp_lo's pair and load and of comp_hi at ss_cold,
in start-up (3.52 us at ss_cold) and in the supply current (about 155 to 170 uA at tt). Its figures
come from its own signoff runs of startup, range_step and plate_leak and from cell-level schematic
runs with ideal bias, and are not repeated in CI. comp_hi's pair at ss_hot is marginal (Vds 0.164 V
against a Vdsat of 0.176 V with V_H at 0.66 V).

The review of the comparator redesign also worked through the headroom of comp_hi's pair and tail at
ss_hot and ss_cold with V_H at 1.08 V (77 and 136 mV above their saturation voltages), comp_lo's
tail and pair at V_L near 0.25 V (50 and 73 mV at ss_hot), the charge source 40 mV above V_H at
ss_hot (0.6% below its current at V_L), start-up at tt, ss_cold and ff_wcs_cold (2.66 to 3.23 us),
the tap kicks in range A at ss_cold (1 to 2 mV) and the supply current at tt (176.5 uA), and found
no fault in them. Those figures come from its own runs on the schematic with the extracted core. It
did not run start-up at ff_cold and ss_hot, the comparator noise in range B in the time domain, the
reference, the mismatch benches, the deviation rows, range_step or plate_leak.

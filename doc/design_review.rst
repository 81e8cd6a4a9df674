Design review
=============

This table follows every finding of the plan's review (DR1 to DR13), of the second review of the
plan (R2-1 to R2-4) and of the three reviews of the changed plan (R3-1 to R3-4, R4-1 to R4-3 and
R5-1) through the design. A
bench named here is a ``signoff`` bench of ``signoff/crane_dither.toml``. Unless a corner is named, it runs at every corner in CI.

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
     - measure/jitter.py weighs it as sqrt(4·v_hi² + 2·v_lo²)/slope
     - tests/test_jitter.py, jitter at tt
   * - R2-2
     - Emission cannot reach 8 dB at the slow corners at 2.5% deviation
     - yes
     - Not built yet. The model must compute the reduction at each corner's own clock frequency
     - pending (model rows)
   * - R2-3
     - The period holds four comparator delays, not two
     - yes
     - C_B sized with four delays; the jitter estimate's period leaves the delays out, which
       overstates every term a little. The model is not built yet, and its period must hold four
       delays (signoff/pending, model rows)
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
     - Not fixed yet. A periodic refresh of the plate while range A runs would hold it at vss
     - nothing yet; listed in signoff/pending (plate_leakage)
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

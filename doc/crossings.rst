Crossings
=========

The CI corners hold process, passives, supply and temperature together (tt, ss_hot, ff_cold and
ss_cold). The crossings below combine them in the other ways that the specification's ranges
allow: slow and cold at high supply, fast and hot at both supplies, and each transistor corner
against the opposite passive corner at both temperature ends and 1.08 V. They are run once, outside
CI, by ``make crossings``, which runs the shortest bench of each block (ota for the reference,
dnl without mismatch for the arrays and their bias, startup, freq_a and freq_b for the comparators,
latch, core and ladder) through ``scripts/crossings.toml``. Every figure below comes from that run
of the circuit at commit dfdff42, with the timing core and both arrays extracted from their layouts
and every other cell from its schematic. Mismatch is not simulated.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_high
     - ff_hot_low
     - ff_hot_high
     - ss_bcs_cold
     - ss_bcs_hot
     - ff_wcs_cold
     - ff_wcs_hot
   * - Conditions
     - ss, wcs passives, -20 C, 1.32 V
     - ff, bcs passives, 110 C, 1.08 V
     - ff, bcs passives, 110 C, 1.32 V
     - ss, bcs passives, -20 C, 1.08 V
     - ss, bcs passives, 110 C, 1.08 V
     - ff, wcs passives, -20 C, 1.08 V
     - ff, wcs passives, 110 C, 1.08 V
   * - fcenter_a (MHz)
     - 3.360
     - 4.569
     - 4.598
     - 4.527
     - 4.500
     - 3.369
     - 3.337
   * - dev A up (%)
     - 2.66
     - 2.66
     - 2.71
     - 2.62
     - 2.56
     - 3.28
     - 2.68
   * - dev A down (%)
     - 2.74
     - 2.70
     - 2.74
     - 2.64
     - 2.61
     - 2.38
     - 2.82
   * - fcenter_b (MHz)
     - 0.826
     - 1.176
     - 1.167
     - 1.157
     - 1.168
     - 0.838
     - 0.832
   * - dev B up (%)
     - 2.80
     - 2.78
     - 2.84
     - 2.76
     - 2.71
     - 2.94
     - 2.83
   * - dev B down (%)
     - 2.78
     - 2.81
     - 2.85
     - 2.75
     - 2.74
     - 2.92
     - 2.85
   * - OTA phase margin (deg)
     - 75.6
     - 72.9
     - 71.6
     - 73.3
     - 75.3
     - 75.3
     - 76.2
   * - start-up (us)
     - 3.40
     - 2.50
     - 2.44
     - 2.55
     - 2.59
     - 1.35
     - 3.44
   * - source unit (%)
     - 0.427
     - 0.452
     - 0.454
     - 0.424
     - 0.426
     - 0.452
     - 0.456
   * - sink unit (%)
     - 0.423
     - 0.453
     - 0.453
     - 0.423
     - 0.429
     - 0.448
     - 0.456

Every crossing meets its rows except one. At ff with wcs passives, -20 C and 1.08 V, the deviation
of range A reads 3.28% up and 2.38% down, against 2.0 to 3.0%. There comp_hi trips once, about
0.1 us after en, before the ladder is up, so the range register takes range A with the ramp a few
millivolts above ground. The refresh of the C_B plate then moves the plate's reference towards the
settled one by only part of the difference each period, and code 0 is still about 3% slow at the
end of its 7.8 us, which the deviation of code +7 and -7 is measured against. The start-up time of
1.35 us at that crossing comes from the same early trip. The case stands in signoff/pending
(crossing_ff_wcs_cold). Range B, which has no floating plate, is not affected there.

The freq_b run at ff, 110 C and 1.32 V that had stopped with a timestep failure on the first-release
circuit runs through (ff_hot_high), and range B reads 1.176 MHz at ff, 110 C and 1.08 V.

Mismatch against the centre frequency
-------------------------------------
``make mismatch`` runs freq_a with 8 fixed seeds at ss_hot and ff_cold, the two corners nearest the
limits of fcenter_a. At commit 5144abd (extracted core) fcenter_a read 3.236 to 4.726 MHz over the
16 seeds, inside 3.2 to 4.8 MHz, and the deviation 2.34 to 2.74% up and 2.49 to 2.72% down.

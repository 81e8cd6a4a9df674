Crossings
=========

The CI corners hold process, passives, supply and temperature together (tt, ss_hot, ff_cold and
ss_cold). The crossings below combine them in the other ways that the specification's ranges
allow: slow and cold at high supply, fast and hot at both supplies, and each transistor corner
against the opposite passive corner at both temperature ends and 1.08 V. They are run once, outside
CI, by ``make crossings``, which runs the shortest bench of each block (ota for the reference,
dnl without mismatch for the arrays and their bias, startup, freq_a and freq_b for the comparators,
latch, core and ladder) through ``scripts/crossings.toml``. Every figure below comes from that run
of the circuit at commit d78a886, with the timing core and both arrays extracted from their layouts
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
     - 3.332
     - 4.586
     - 4.613
     - 4.506
     - 4.494
     - 3.366
     - 3.338
   * - dev A up (%)
     - 2.70
     - 2.60
     - 2.64
     - 2.64
     - 2.57
     - 2.76
     - 2.66
   * - dev A down (%)
     - 2.67
     - 2.63
     - 2.65
     - 2.64
     - 2.60
     - 2.74
     - 2.67
   * - fcenter_b (MHz)
     - 0.824
     - 1.175
     - 1.179
     - 1.148
     - 1.160
     - 0.832
     - 0.831
   * - dev B up (%)
     - 2.78
     - 2.71
     - 2.76
     - 2.75
     - 2.70
     - 2.84
     - 2.76
   * - dev B down (%)
     - 2.75
     - 2.74
     - 2.76
     - 2.74
     - 2.72
     - 2.82
     - 2.77
   * - OTA phase margin (deg)
     - 74.4
     - 71.1
     - 69.6
     - 73.1
     - 73.9
     - 74.1
     - 74.4
   * - start-up (us)
     - 3.10
     - 2.29
     - 2.21
     - 2.36
     - 2.39
     - 3.11
     - 3.12
   * - restart (us)
     - 2.96
     - 2.20
     - 2.12
     - 2.26
     - 2.28
     - 2.96
     - 2.99
   * - source unit (%)
     - 0.415
     - 0.428
     - 0.430
     - 0.412
     - 0.413
     - 0.426
     - 0.432
   * - sink unit (%)
     - 0.411
     - 0.429
     - 0.429
     - 0.411
     - 0.416
     - 0.422
     - 0.432

Every crossing meets its rows. At ff with wcs passives, -20 C and 1.08 V, comp_hi used to trip once
before the ladder was up, so the range register took range A with the ramp near ground and range A
read 3.28% up and 2.38% down on the first release. The start-up guard is now cleared while en is
low, and that crossing reads 2.76% up and 2.74% down with a start-up of 3.10 us.

Mismatch against the centre frequency
-------------------------------------
``make mismatch`` runs freq_a with 8 fixed seeds at ss_hot and ff_cold, the two corners nearest the
limits of fcenter_a. At commit 5144abd (extracted core) fcenter_a read 3.236 to 4.726 MHz over the
16 seeds, inside 3.2 to 4.8 MHz, and the deviation 2.34 to 2.74% up and 2.49 to 2.72% down.

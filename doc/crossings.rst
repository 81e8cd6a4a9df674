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
``make mismatch`` runs freq_a and freq_b with 8 fixed seeds at ss_hot and ff_cold, the corners
nearest range A's limits and range B's upper limit, and prints every run. In range B, ss_cold lies
nearest the lower limit (0.814 MHz nominal in the signoff run of commit 170e4b9, against 0.820 MHz
at ss_hot) and is not in this run. The table gives that run on the circuit of commit 170e4b9
(extracted core and arrays, every other cell from its schematic), the nominal run of each corner
first. Every seed of this run meets the specification's rows, but mismatch samples at the slow
corners fall below 3.2 MHz (range A) and 0.8 MHz (range B): at ss_hot the 8 seeds move the centre
frequency by -1.2% on average with a sigma of about 1%, against limits 2.4% below ss_hot's nominal
in range A and 1.8% below ss_cold's in range B. Seed 5 reads 3.205 MHz and 0.801 MHz at ss_hot; its
range B shift from ss_cold's nominal would give 0.795 MHz (arithmetic, not a run). At ff_cold the
highest seed (8) stays 2.0% (range A) and 0.7% (range B) below the upper limits. Range B's deviation
reaches 2.88% at ff_cold on seed 6, above the 2.85% that the margins of this release aim at and 0.12
points below the 3.0% ceiling.

.. list-table::
   :header-rows: 1

   * - Run
     - fcenter_a (MHz)
     - fcenter_b (MHz)
     - dev A up (%)
     - dev A down (%)
     - dev B up (%)
     - dev B down (%)
   * - ss_hot
     - 3.278
     - 0.8203
     - 2.616
     - 2.637
     - 2.723
     - 2.741
   * - ff_cold
     - 4.655
     - 1.179
     - 2.751
     - 2.722
     - 2.84
     - 2.807
   * - ss_hot sample 1
     - 3.213
     - 0.803
     - 2.628
     - 2.652
     - 2.733
     - 2.757
   * - ss_hot sample 2
     - 3.263
     - 0.8169
     - 2.605
     - 2.645
     - 2.712
     - 2.751
   * - ss_hot sample 3
     - 3.22
     - 0.8049
     - 2.64
     - 2.651
     - 2.747
     - 2.757
   * - ss_hot sample 4
     - 3.227
     - 0.8066
     - 2.623
     - 2.634
     - 2.728
     - 2.736
   * - ss_hot sample 5
     - 3.205
     - 0.8012
     - 2.617
     - 2.678
     - 2.722
     - 2.784
   * - ss_hot sample 6
     - 3.238
     - 0.8097
     - 2.646
     - 2.661
     - 2.754
     - 2.765
   * - ss_hot sample 7
     - 3.254
     - 0.8144
     - 2.607
     - 2.657
     - 2.711
     - 2.762
   * - ss_hot sample 8
     - 3.295
     - 0.825
     - 2.599
     - 2.655
     - 2.706
     - 2.763
   * - ff_cold sample 1
     - 4.571
     - 1.156
     - 2.769
     - 2.745
     - 2.857
     - 2.829
   * - ff_cold sample 2
     - 4.634
     - 1.174
     - 2.732
     - 2.732
     - 2.821
     - 2.819
   * - ff_cold sample 3
     - 4.588
     - 1.161
     - 2.787
     - 2.745
     - 2.877
     - 2.829
   * - ff_cold sample 4
     - 4.596
     - 1.163
     - 2.758
     - 2.714
     - 2.846
     - 2.797
   * - ff_cold sample 5
     - 4.563
     - 1.155
     - 2.742
     - 2.772
     - 2.831
     - 2.858
   * - ff_cold sample 6
     - 4.597
     - 1.164
     - 2.789
     - 2.751
     - 2.879
     - 2.835
   * - ff_cold sample 7
     - 4.623
     - 1.171
     - 2.73
     - 2.745
     - 2.818
     - 2.831
   * - ff_cold sample 8
     - 4.703
     - 1.192
     - 2.729
     - 2.748
     - 2.819
     - 2.835

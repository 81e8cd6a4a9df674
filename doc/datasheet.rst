crane-dither datasheet
======================

crane-dither is a spread-spectrum relaxation clock for integrated buck regulators, built from
sg13_lv devices, rppd and cap_cmim of the IHP SG13G2 PDK. It gives a 4.00 MHz or a 1.00 MHz clock
whose frequency steps through a triangle of 28 steps of about 0.36% each, for a deviation of about
±2.5%. The step rate is one step every 4 or every 32 clocks. With dither off, the clock stays at its
centre frequency.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - vref
     - input
     - 0.30 V reference, through about 10 kOhm
   * - en
     - input
     - high runs the clock, and low holds the ramp at ground, selects range B and resets the controller
   * - range
     - input
     - low selects range A (4.00 MHz), high range B (1.00 MHz)
   * - step32
     - input
     - low steps the code every 4 clocks, high every 32 clocks
   * - dither_en
     - input
     - low holds the code at 0
   * - clk_out
     - output
     - clock, for 50 fF plus the controller's clock input

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply
     - 1.08 to 1.32 V
   * - Temperature
     - -20 to 110 C
   * - vref
     - 0.30 V from a source of about 10 kOhm
   * - Load on clk_out
     - 50 fF plus the controller's clock input
   * - Process corners
     - tt (1.2 V, 25 C), ss_hot, ff_cold and ss_cold as defined in the sign-off limits

Operation
---------
When en rises, the reference settles first and the ramp starts in range B, because en low resets
the range register to range B. The range pin is taken at the start of the next charge ramp, and the
clock reaches its first settled period within the start-up time below. A range change while running
takes effect at the next charge ramp, and the first periods after it stay within a few percent of
the new range's period.

The controller counts 4 clocks per step (step32 low) or 32 clocks per step (step32 high). Over one
profile the source array steps from code 0 up to +7 and back, then the sink array from 0 down to -7
and back, 28 steps in all. The profile lasts 112 clocks (about 28 us in range A) or 896 clocks. A
low dither_en returns both arrays to code 0 at the next clock. A low en stops the clock and resets
the controller at once.

Each array code n changes the ramp current by n units of about 40 nA. The period is

    T = 2·C·R_w·(I_lad / I_osc) + 4·t_d

so a code step moves the frequency by a little less than the current step, because the four
comparator delays t_d do not scale with the current.

Electrical characteristics
--------------------------

All figures come from the ``signoff run`` of the circuit at commit 16e9a4f (later commits change
documents, the reasons in signoff/pending and make prerequisites only), with the timing core and both steering arrays simulated from their
extracted layouts and every other cell from its schematic with estimated wire loads. The typical
column is tt (1.2 V, 25 C). The lowest and highest columns are over tt, ss_hot, ff_cold and ss_cold
where the bench runs at every corner, and are empty where the specification asks for tt only.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Typical
     - Lowest
     - Highest
     - Bench
   * - Centre frequency, range A, code 0
     - 3.2 to 4.8 MHz
     - 3.911
     - 3.293 (ss_hot)
     - 4.667 (ff_cold)
     - freq_a
   * - Centre frequency, range B, code 0
     - 0.8 to 1.2 MHz
     - 0.982
     - 0.822 (ss_cold)
     - 1.173 (ff_cold)
     - freq_b
   * - Deviation at code +7, range A
     - 2.0 to 3.0%
     - 2.56
     - 2.42 (ss_hot)
     - 2.68 (ff_cold)
     - freq_a
   * - Deviation at code -7, range A
     - 2.0 to 3.0%
     - 2.59
     - 2.57 (ss_hot)
     - 2.67 (ff_cold)
     - freq_a
   * - Deviation at code +7, range B
     - 2.0 to 3.0%
     - 2.67
     - 2.59 (ss_hot)
     - 2.79 (ff_cold)
     - freq_b
   * - Deviation at code -7, range B
     - 2.0 to 3.0%
     - 2.67
     - 2.61 (ss_hot)
     - 2.76 (ff_cold)
     - freq_b
   * - Step DNL, worst of 14 steps, 30 mismatch samples
     - at most 0.5 LSB
     - 
     - 0.015 (ss_hot)
     - 0.243 (ss_cold)
     - dnl
   * - Period jitter, range A, 1 sigma (estimate)
     - at most 0.06%
     - 0.067 (missed)
     - 
     - 
     - jitter
   * - Period jitter, range B, 1 sigma (estimate)
     - at most 0.06%
     - 0.065 (missed)
     - 
     - 
     - jitter
   * - Frequency change over 1.08 to 1.32 V, range A
     - at most 1.0%
     - 0.56
     - 
     - 
     - supply
   * - Supply current at 1.2 V, range A
     - at most 200 uA
     - 151.5
     - 
     - 
     - supply
   * - Frequency drift over -20 to 110 C, range A
     - at most 3.0%
     - 0.83
     - 
     - 
     - tempco
   * - Reference loop phase margin
     - at least 60 deg
     - 74.1
     - 71.1 (ff_cold)
     - 77.8 (ss_hot)
     - ota
   * - en to fourth rising clk_out edge, range A
     - at most 5 us
     - 2.92
     - 2.39 (ff_cold)
     - 3.55 (ss_hot)
     - startup
   * - First three periods after a range change
     - at most 5% from settled
     - 1.74
     - 1.38 (ss_cold)
     - 1.90 (ff_cold)
     - range_step
   * - First range-B period after a long range-A run with a leaking plate, 110 C
     - at most 2%
     - 
     - 1.81 (ss_hot)
     - 1.91 (ff_cold)
     - plate_leak

The jitter figures are estimates from a .noise run, in which the comparators give 0.058% and the
ramp current and ladder window together 0.034% in range A. The review of this release read
comparator delays of about 3.4 ns (comp_hi) and 6.5 ns (comp_lo) at tt, from cell-level schematic
runs with ideal bias, longer than the first budget for comp_lo because the comparators are sized
for matching (doc/design_review.rst, R6-1). After en and after a change to range A the
frequency settles over about 13 periods, as the C_B plate's reference settles, and reads up to about
1.3% off in the first of them. The reference current reads 1.3 to 1.5% below Vref/R_ref over the
corners (ota). The centre frequency does not depend on it, because R_ref cancels.

Typical profile
---------------

.. image:: profile_tt.png
   :alt: Mean frequency of each step of one profile at tt

The plot shows the mean frequency of each of the 28 scored steps in range A at tt with 4 clocks per
step (``signoff run`` of commit 16e9a4f, profile, tt, extracted core). It is made by ``measure/plot_profile.py`` from the
profile's step table (``make profile-plot``).

Not yet characterised
---------------------
The emission reduction and the model agreement wait for the real-number model, and the controller
has not been through the digital flow. ``signoff/pending`` lists every open item, and
doc/crossings.rst gives the figures at the crossings of the corners.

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
     - high runs the clock; low holds the ramp at ground, selects range B and resets the controller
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

RESULTS

Typical profile
---------------

.. image:: profile_tt.png
   :alt: Mean frequency of each step of one profile at tt

The plot shows the mean frequency of each of the 28 scored steps in range A at tt with 4 clocks per
step (``signoff sim`` profile, tt, schematic). It is made by ``measure/plot_profile.py`` from the
profile's step table (``make profile-plot``).

Not yet characterised
---------------------
The timing core is not drawn yet, so every figure comes from the schematic with estimated wire
loads. The emission reduction and the model agreement wait for the real-number model, and the
controller has not been through the digital flow. ``signoff/pending`` lists every open item.

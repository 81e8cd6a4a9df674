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

Each array code n changes the ramp current by n units of about 42 nA. The period is

    T = 2·C·R_w·(I_lad / I_osc) + 4·t_d

so a code step moves the frequency by a little less than the current step, because the four
comparator delays t_d do not scale with the current.

Electrical characteristics
--------------------------

The table gives the worst figure of each row of the specification at each corner, from the
``signoff run`` named in its first line. tt is 1.2 V and 25 C, ss_hot 1.08 V and 110 C with wcs
passives, ff_cold 1.32 V and -20 C with bcs passives, and ss_cold 1.08 V and -20 C with wcs passives.
The From column says what made the figure. Transistors means the whole oscillator in ngspice with
the timing core and both steering arrays simulated from their extracted layouts and every other
cell from its schematic with estimated wire loads. Model means the real-number model with
parameters from block runs at the same corner. A row that runs at tt only is empty at the other
corners, and rows with 30 mismatch samples give their worst sample.

.. begin table from scripts/datasheet_table.py
.. Written from the signoff run of commit dcd5154 in CI on a clean clone; rerun the script rather than edit.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
     - From
     - Bench
   * - Profile steps in the commanded direction, range A, 4 clocks per step
     - at least 28
     - 28
     - 
     - 
     - 
     - transistors
     - profile
   * - Profile steps in the commanded direction at every corner
     - at least 28
     - 28
     - 28
     - 28
     - 28
     - transistors
     - profile
   * - Centre frequency, range A, code 0
     - 3.2 to 4.8 MHz
     - 3.897
     - 3.278
     - 4.655
     - 3.284
     - transistors
     - freq_a
   * - Centre frequency, range B, code 0
     - 0.8 to 1.2 MHz
     - 0.978
     - 0.82
     - 1.179
     - 0.814
     - transistors
     - freq_b
   * - Peak deviation at code +7, range A
     - 2 to 3 %
     - 2.695
     - 2.616
     - 2.751
     - 2.67
     - transistors
     - freq_a
   * - Peak deviation at code -7, range A
     - 2 to 3 %
     - 2.685
     - 2.637
     - 2.722
     - 2.664
     - transistors
     - freq_a
   * - Peak deviation at code +7, range B
     - 2 to 3 %
     - 2.787
     - 2.723
     - 2.84
     - 2.76
     - transistors
     - freq_b
   * - Peak deviation at code -7, range B
     - 2 to 3 %
     - 2.774
     - 2.741
     - 2.807
     - 2.751
     - transistors
     - freq_b
   * - Steering-array step DNL, worst of 14 steps
     - at most 0.5 LSB
     - 0.0984
     - 0.0817
     - 0.108
     - 0.115
     - transistors
     - dnl
   * - Steering-array steps against the commanded direction
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - transistors
     - dnl
   * - RMS period jitter, range A (estimate from .noise)
     - at most 0.06 %
     - 0.0473
     - 
     - 
     - 
     - estimate from .noise
     - jitter
   * - RMS period jitter, range B (estimate from .noise)
     - at most 0.06 %
     - 0.0402
     - 
     - 
     - 
     - estimate from .noise
     - jitter
   * - RMS period jitter, range A, stretch (estimate from .noise)
     - at most 0.03 %
     - 0.0473
     - 
     - 
     - 
     - estimate from .noise
     - jitter
   * - RMS period jitter, range B, stretch (estimate from .noise)
     - at most 0.03 %
     - 0.0402
     - 
     - 
     - 
     - estimate from .noise
     - jitter
   * - Frequency change over 1.08 to 1.32 V, range A
     - at most 1 %
     - 0.856
     - 
     - 
     - 
     - transistors
     - supply
   * - Supply current at 1.2 V, range A
     - at most 200 uA
     - 175.9
     - 
     - 
     - 
     - transistors
     - supply
   * - Centre-frequency drift over -20 to 110 C, range A, stretch
     - at most 3 %
     - 0.587
     - 
     - 
     - 
     - transistors
     - tempco
   * - Reference loop phase margin
     - at least 60 deg
     - 72.7
     - 76.17
     - 69.83
     - 75.59
     - transistors
     - ota
   * - Enable to fourth output rising edge, range A
     - at most 5 us
     - 2.669
     - 3.247
     - 2.187
     - 3.236
     - transistors
     - startup
   * - Fundamental peak below the unmodulated tone, 9 kHz RBW, range A, 32 clocks per step (model)
     - at least 8 dB
     - 8.135
     - 6.757
     - 9.511
     - 6.815
     - model
     - model
   * - Model against transistors, centre frequency, range A
     - at most 2 %
     - 0.349
     - 0.337
     - 0.314
     - 0.622
     - model against transistors
     - model
   * - Model against transistors, centre frequency, range B
     - at most 2 %
     - 0.0385
     - 0.121
     - 0.0226
     - 0.0159
     - model against transistors
     - model
   * - Controller bench failures
     - at most 0
     - 0
     - 
     - 
     - 
     - Icarus Verilog
     - ctrl
   * - Controller outputs unknown after reset (Icarus)
     - at most 0
     - 0
     - 
     - 
     - 
     - Icarus Verilog
     - ctrl
   * - Controller routing violations
     - at most 0
     - 0
     - 
     - 
     - 
     - OpenROAD flow
     - flow
   * - Controller setup slack, slow corner, 5% derate
     - at least 0 ns
     - 8.273
     - 
     - 
     - 
     - OpenROAD flow
     - flow
   * - Controller hold slack, slow corner, 5% derate
     - at least 0 ns
     - 0.567
     - 
     - 
     - 
     - OpenROAD flow
     - flow
   * - Controller setup slack, fast corner, 5% derate
     - at least 0 ns
     - 9.273
     - 
     - 
     - 
     - OpenROAD flow
     - flow
   * - Controller hold slack, fast corner, 5% derate
     - at least 0 ns
     - 0.205
     - 
     - 
     - 
     - OpenROAD flow
     - flow

.. end table from scripts/datasheet_table.py

The jitter figures are estimates from a .noise run, in which the comparators give 0.034% and the
ramp current and ladder window together 0.033% in range A (0.035% and 0.019% in range B). The
comparator term refers each comparator's noise to its first-stage output. comp_lo's first stage is
about as slow as its turn, and a seeded white-noise transient at tt reads its noise at the trips 1.4
times the .noise figure, so you should expect about 0.050% in range A at tt. After en and after a
change to range A the frequency settles over about 13 periods, as the C_B plate's reference
settles, and reads up to about 1.3% off in the first of them. The reference current lies within
0.25% of Vref/R_ref over the corners (ota). The centre frequency does not depend on it, because
R_ref cancels.

The project's own rows add the turn delays of both comparators, from the model bench's fit at the
slope of code 0, and jitter at the outer corners, from the same CI run.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
   * - comp_hi turn delay, range A (ns)
     - 4 at tt, 6 elsewhere
     - 3.31
     - 4.23
     - 2.73
     - 3.88
   * - comp_hi turn delay, range B (ns)
     - 4 at tt, 6 elsewhere
     - 4.34
     - 5.37
     - 3.51
     - 5.52
   * - comp_lo turn delay, range A (ns)
     - 4 at tt, 6 elsewhere
     - 4.63
     - 6.01
     - 3.81
     - 5.01
   * - comp_lo turn delay, range B (ns)
     - 4 at tt, 6 elsewhere
     - 5.81
     - 7.62
     - 4.71
     - 6.68
   * - Largest delay change over 1.08 to 1.32 V (ns)
     - 0.25
     - 0.235
     - 0.350
     - 0.171
     - 0.343
   * - Jitter, range A (%, estimate from .noise)
     - 0.06 (stretch outside tt)
     - 0.047
     - 0.057
     - 0.042
     -
   * - Jitter, range B (%, estimate from .noise)
     - 0.06 (stretch outside tt)
     - 0.040
     - 0.052
     - 0.033
     -

The turn delays above 4 ns at tt and above 6 ns at ss_hot and ss_cold, and the delay change at the
slow corners, miss the design's own budget and stand in signoff/pending.

Emission
--------

With step32 high the profile lasts 896 clocks, about 230 us in range A at tt, which is longer than
the response of a 9 kHz receiver filter. The receiver then sees the turnarounds of the triangle
rather than a flat spread, and the fundamental's peak reading falls by about 8 dB at tt. The figure
is computed from six profiles of the model's clock at each corner's own centre frequency and
deviation, through a Gaussian filter of 9 kHz at its -6 dB points (CISPR 16-1-1, band B) and a peak
detector that takes the largest envelope over every tuning and over the record, less 208 us at each
end. The unmodulated tone of the same amplitude reads 0 dB.

The reading is met at tt and ff_cold and missed at ss_hot and ss_cold, whose clocks run near 3.3 MHz.
A slower clock dwells longer on each step while its deviation in Hz shrinks, and at 3.3 MHz an
ideal clock on this profile reads 7.25 dB even at the 3.0% ceiling of the deviation rows. You can
expect less reduction on parts at the slow process corner unless the centre frequency is trimmed.
With step32 low the profile repeats at about 36 kHz, the spectrum splits into resolved lines, and
the reduction is only about 5 dB.

.. image:: spectrum_tt.png
   :alt: Peak reading of the fundamental against receiver tuning, range A at tt

The plot gives the peak reading against the receiver's tuning at tt (``make datasheet-plots`` on the
circuit of commit 170e4b9, model bench at tt, drawn by ``measure/plot_datasheet.py``).

Model
-----

The real-number model (``model/osc_model.sv``) computes each period from the window, the ramp
capacitance of each range, the charge and discharge currents of every code and the turn delays of
both comparators, all taken from DC, AC and short transient runs of the blocks at the corner. Its
centre frequency agrees with a transient of the whole oscillator within the 2% of the specification
at every corner (model_agreement_a and model_agreement_b in the table). The controller's testbench
(``tb/model_ctrl_tb.sv``) clocks the controller from the model and checks the code sequence and the
period of every step in both step lengths and after en and dither_en changes, with the parameters of
the model bench at tt (``tb/model_params_tt.txt``).

Controller
----------

The controller is 123 cells of the kit's standard-cell library, routed by the stock OpenROAD flow
with its clock constrained at 100 ns, more than twice as fast as the fastest clk_out at any corner
and code. ``doc/flow.rst`` gives its settings and the table gives its slacks.

Typical curves
--------------

.. image:: freq_code.png
   :alt: Frequency of each code in range A at the four corners

Frequency of each code in range A at every corner, the mean of the steps that hold each code in one
profile of the model's clock at 32 clocks per step (``make datasheet-plots`` on the circuit of commit
170e4b9, model bench at every corner, drawn by ``measure/plot_datasheet.py``).

.. image:: profile_tt.png
   :alt: Mean frequency of each step of one profile at tt

Mean frequency of each of the 28 scored steps in range A at tt with 4 clocks per step, on
transistors (``signoff run`` of commit dcd5154, profile, tt, extracted core). It is made by
``measure/plot_profile.py`` from the profile's step table (``make profile-plot``).

.. image:: startup_tt.png
   :alt: en, clk_out and the ramp during start-up at tt

Start-up from en in range A at tt (``make datasheet-plots`` on the circuit of commit 170e4b9,
startup bench at tt, transistors). The
first ramp runs in range B, so the first period is long, and range A follows from the second charge
ramp.

.. image:: layout_core.png
   :alt: Drawn timing core

The drawn timing core, with C_A in the middle two rows, C_B around it and a ring of dummies (``make
layout-plot``).

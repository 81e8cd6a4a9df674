Design
======

crane-dither is a relaxation oscillator whose ramp current is stepped by two 3-bit current-steering
arrays. One timing capacitor is charged and discharged between two thresholds of an rppd ladder, and
the comparators, an SR latch and a buffer turn the ramp into ``clk_out``. This page describes the
circuit in ``cells/`` and the drawn timing core, and `Changes from the first floor plan`_ lists
where the circuit departs from the block budgets it was started from.

Signal path
-----------
The reference (``ref``) forces 0.30 V across R_ref (30 kOhm of rppd) with a PMOS-input OTA and a wide
NMOS pass device in weak inversion, and mirrors the 10 uA into the PMOS diode that sets ``pbias``.
Self-biased NMOS cascodes on the OTA's mirror load hold both halves of the pair at the pass gate's
drain voltage, so Iref lies within 0.25% of Vref/R_ref over the corners.
The bias cell (``bias``) copies ``pbias`` through one RC-filtered gate line (100 kOhm, 1 pF) into the
ladder (I_lad) and into the shared node (I_osc), so that the noise of the two is common. It also
makes ``nbias`` for the comparator tails, the two unit bias lines of the arrays and two cascode
gate lines. Each cascode gate comes from a replica stack fed by a small copy of ``pbias``, a diode
matched to the cascode over a diode of the density of the device below it, so that the cascoded
drain tracks its reference node over temperature instead of a fixed voltage. The two copies on the
filtered line, I_lad and I_osc, are 16 um by 4 um, four times the area of the ``pbias`` diode at its
W/L, because their ratio sets the period.

The shared node ``nsh`` is an NMOS diode (16 um by 8 um) in the core. The discharge sink is a copy of
it, and the charge source is a second copy, cascoded from ``vcas``, into a PMOS diode (30 um by 8 um)
and mirror (32 um by 8 um). The lower diode of the ``vcas`` replica is four times wider than the
density of ``nsh``, so the copy's drain sits 47 to 88 mV below ``nsh`` over the corners and the
cascode keeps 0.127 V at ss_cold and 1.08 V, 20 mV above its saturation voltage. The narrow PMOS
feeds of both replica stacks carry 1.1 to 1.35 times their nominal share of ``pbias``, which moves
these offsets by a few millivolts and no row. The PMOS diode is narrower than the mirror to make up for the lower
drain voltage of the cascoded copy. Each is steered either to the ramp or to a dump, so the mirrors never
collapse. C_A is 8 cap_cmim units of 15.1 um (about 0.35 pF each) and C_B is 28 units of 15.3 um on
the ramp, with C_B's lower plate switched to vss by a 10 um NMOS. In range A the latch also closes
that switch from every set edge until comp_lo releases, so that the floating plate cannot leak away
from vss over a long range-A run, and it is released as the ramp climbs back through V_L.

The ladder holds R_bot (25 kOhm, V_L near 0.25 V) and R_w, 62 rppd segments of 1 um by 0.5 um
(about 40 kOhm), with 2 pF on each tap, which gives a window of about 0.41 V at tt. The window was
widened from below, because every jitter term but the ramp current falls with it, comp_lo's tail
gains headroom as V_L falls, and comp_hi's pair has none to give at V_H.

Both comparators are two-stage, with their pairs near weak inversion (24 um by 0.5 um) and output
inverters. comp_hi has an NMOS pair on a 44 uA tail, a PMOS mirror load of 7.7 um by 0.35 um and a
second stage of 11 uA, followed by two inverters, the first with its threshold low. comp_lo has a
PMOS pair on a 55 uA tail with its n-well on vdd, an NMOS mirror load of 2.75 um by 1 um and a
second stage of 21 uA, followed by one inverter with its threshold high. In comp_lo the threshold
drives the diode side of the mirror and the ramp the output side, because the other way round the
tap-side half goes into triode whenever the ramp is above V_L and couples the ramp into the V_L tap.
The 1 um loads hold comp_lo's offset sigma near 2 mV. Because comp_hi can sit high while its bias
comes up, the latch ignores it until it has once read the ramp below V_H after en, and en low
clears that guard. The latch is a NAND pair of kit cells. Its output ``dir`` is high while the ramp
charges, and the buffer makes ``clk_out`` from it.

Dither arrays
-------------
Each array has 7 units of 1 um by 16 um, in groups of 1, 2 and 4 repeated instances, each steered by
a pair of minimum switches. The sink units follow an NMOS diode of 33 unit fingers that a PMOS copy
of ``pbias`` feeds. The source units follow a PMOS diode of 32 unit fingers, which a 33-finger NMOS
copy of the sink diode feeds through a cascode. The cascode's gate replica sits on unit-density
fingers, so the copy's drain stays 26 to 59 mV above the sink diode's gate over corners, supply and
temperature, and both arrays follow one current. The PMOS feed is 1.94 um by 4 um, four times the
area of the first one because its mismatch moves every unit, and it sets each unit near 42 nA. With a 33-finger source diode each unit was 0.37% to 0.41% of I_osc
in DC runs of the core and arrays at the tt and ff process corners over -20 to 110 C and 1.08 to
1.32 V, but the source step read 3% below the sink step, so the source diode has one finger fewer.
Without the cascode the copy's drain follows the supply, and code +7 then reads below 2.5% at
1.08 V.

Ladder segment
--------------
Each R_w segment is about 1 um long, so its two heads carry a large share of its resistance, and the
heads and the body of rppd move in opposite directions over corners. The ``segment`` bench (``make
segment``) holds 10 mV across segments of 0.5 to 4 um and a plain 60 um resistor, and it splits a
1 um segment into heads and body from the 1 um and 4 um readings. The table gives its figures
(``signoff sim`` segment, schematic, run on the 48-segment ladder), with the 62 segments of today's
R_w taken as 62 times the 1 um figure.

.. list-table::
   :header-rows: 1

   * - Corner
     - 1 um segment (Ohm)
     - Heads (Ohm)
     - Head share (%)
     - 62 segments (kOhm)
     - Plain 60 um (kOhm)
   * - tt
     - 647.9
     - 140.3
     - 21.6
     - 40.2
     - 30.6
   * - ss_hot
     - 697.0
     - 129.0
     - 18.5
     - 43.2
     - 34.2
   * - ff_cold
     - 600.0
     - 146.3
     - 24.4
     - 37.2
     - 27.4

The segmented R_w spans a ratio of 1.16 between ss_hot and ff_cold, against 1.25 for the plain
resistor.

Timing core layout
------------------
``layout/timing_core.py`` draws the core and both steering arrays with klayout.db, from a size table
at its top, and ``make layout`` writes their GDS files under ``build/layout/``. The capacitor
units form one 8 by 8 array on a 23 um pitch. The two middle rows hold C_A's 8 units in their middle
columns, C_B's 28 units fill the rest of the inner 6 by 6 square, and a ring of 28 dummy units,
both plates at vss, closes the array. Top plates (the ramp) are joined on TopMetal1 and bottom plates
on Metal5, and no lower metal runs under a plate, so each C_B plate sees only its own Metal5 to
substrate capacitance. The ramp leaves the array down the middle channel on TopMetal1 to the
switches below it. Each steering array is one row of its 7 units in the order 1, 2, 2, 0, 2, 2, 1 of
their bit groups, with a dummy at each end.

.. image:: layout_core.png
   :width: 60%

The signoff configurations ``core``, ``steer_src`` and ``steer_snk`` check DRC with the kit's deck,
LVS and extraction of each drawn cell, and ``make kit-rules`` measures LU.b and the spacing beside
wide lines on all three with the project's own script. Every bench of the models configuration
simulates the three extracted netlists.

Controller
----------
The controller (``rtl/ctrl.sv``) counts 4 or 32 clocks per step and walks the 28-step triangle, the
source array from 0 to 7 and back, then the sink array. In ngspice it runs through d_cosim under
Icarus Verilog, with adc and dac bridges at the corner's supply, and each output drives the arrays
through a kit buffer (``sg13g2_buf_2``).

Real-number model
-----------------
The model (``model/osc_model.sv``) integrates the ramp piecewise linearly between events. A charge
ramp runs at I_c/C up to V_H, goes on for the turn delay t_d of comp_hi, and then the discharge ramp
runs at I_d/C down to V_L and past it for comp_lo's t_d, so each code gives the period

    T = C·W/I_c + C·W/I_d + t_dh·(1 + I_c/I_d) + t_dl·(1 + I_d/I_c)

with W = V_H − V_L, which is 2·C·R_w·(I_lad/I_osc) + 4·t_d for equal currents. A code change acts on
the slope at once, and the range register takes the range pin at each start of a charge ramp. The
controller (``rtl/ctrl.sv``) is clocked by the model's clock, so the model's clock follows the
profile, the range pin and step32 as the circuit does.

Every parameter comes from runs that the model bench (``measure/model.py``) makes at the corner,
through the netlists that signoff gives it (extracted core and arrays, every other cell from its
schematic):

- V_H and V_L come from an operating point at code 0 (``benches/model_dc.sp``).
- I_c and I_d of every code of each array come from DC sweeps of the core with the ramp held at V_L,
  mid-window and V_H. Each is the current that crosses the window in the same time, by Simpson's rule
  on 1/I, because the discharge copy loses up to 6% of its current near V_L at ff_cold.
- C of each range is the mean of AC admittances of the ramp at 1 MHz, at five levels a tenth of the
  window and more inside the thresholds, in both directions, with both comparators and the core on
  the ramp. A comparator biased at its trip point shows its gain and not the load that the passing
  ramp sees, so the levels stay clear of the thresholds.
- The turn delays come from a transient of the ladder, comparators, latch, buffer and core, with the
  ramp driven through 100 Ohm in triangles at the slopes of codes +7 and -7 (``benches/model_delay.sp``).
  Each delay runs from the crossing of the operating point's threshold to the turn of dir, so it
  holds the comparator offset and the kick of the ramp into the ladder taps. Each comparator must
  see the whole ramp before its crossing, and range A reads its fourth triangle, because the taps'
  kick takes a few periods to repeat. Each crossing is timed from the start of its own edge, because
  the plate refresh can lift the ramp back over V_L for a moment after a turn. The two slopes give t_d = delay + overdrive/slope, which
  shortens the turn at a faster code and adds about 0.1 points to range A's deviation.
- Code 0 of each range is also run as a whole transient (``benches/model_tran.sp``) for the
  agreement rows. The reference is enabled from the operating point and only the ramp, latch and
  range register start at en, so range A settles within 4 us and range B within 6 us.

The emission figure is read from six profiles of the model's clock in range A at 32 clocks per step
(``measure/spectrum.py``). The fundamental is the unit phasor that advances by one turn from one
rising edge to the next, so the unmodulated tone reads 0 dB. It passes a Gaussian filter whose
amplitude is half at ±4.5 kHz (the 9 kHz of CISPR 16-1-1 band B at its -6 dB points), and a peak
detector takes the largest envelope over every tuning and over the whole record, less 208 us at
each end. An ideal 4.00 MHz clock on this profile reads 7.15, 8.04 and 8.75 dB at ±2.0, ±2.5 and
±3.0%.

Controller flow
---------------
``scripts/flow.sh`` takes the controller through the kit's stock OpenROAD flow to a routed block
and times it at the slow and fast Liberty corners with a 5% derate. ``doc/flow.rst`` gives its
settings and constraints.

Changes from the first floor plan
---------------------------------
- The range register (a kit ``sg13g2_dfrbp_1``) is reset by en low to range B, with the plate switch
  closed, instead of following the range pin while disabled. C_B is then discharged with the ramp
  and charged with it during the first half period, and it first opens at V_L. The first half period
  after en is a range-B one, and a later change of range moves little charge.
- The period contains four comparator delays, not two, and the comparator gates load the ramp in
  both ranges, so the drawn core's ramp ratio is near 4.29 instead of 4.2. C_A's units are 15.1 um
  and C_B's 15.3 um, sized from the extracted ramp of both ranges rather than from the schematic.
- In range A the range switch is also closed from every set edge until comp_lo releases, which holds
  the floating C_B plate at vss against its leakage at 110 C. Each pulse moves charge between the
  plate and the ramp until the plate's reference settles, so after en and after a change to range A
  the frequency settles over a few microseconds.
- The comparators draw 55 and 76 uA instead of 25 uA each, and their pairs are 12 um², because the
  jitter estimate, their offsets and their turn delays all ask for first-stage current. Their turn
  delays still exceed the 4 ns budget in range B at tt and, for comp_lo, at ss_hot and ss_cold (see
  doc/attempts.rst).
- Only the charge copy and the source feed copy are cascoded, each from its own replica gate line. The shared node
  diode, its copies and the charge mirror are 8 um long instead, and the units are 16 um long. The
  discharge copy is not cascoded, because at V_L (0.25 V) a cascode would keep almost nothing. At
  ss_cold its current falls by only 0.6% from V_L to 21 mV below it, where the ramp turns, so it stays
  saturated there.
- The source unit bias is fed from the sink unit diode instead of from ``nbias``.
- The units carry about 42 nA, which puts range B's code +7 near 2.85% at ff_cold and range A near
  2.7% at tt.
- The ladder's current and the oscillator current share one filtered gate line.

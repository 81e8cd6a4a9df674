Controller flow
===============

The dither controller (``rtl/ctrl.sv``) is taken through the stock OpenROAD-flow-scripts flow in
``$FLOW_HOME`` on the ihp-sg13g2 platform, from SystemVerilog to a routed and filled block. Yosys
reads the source with its built-in ``read_slang``, which the flow selects through
``SYNTH_HDL_FRONTEND = slang``. The flow itself is used as installed. Its settings, the
constraints and the timing script are kept in ``flow/``, and every file that it writes goes to the
run folder.

Running the flow
----------------

Run it from the project root:

.. code-block:: bash

   make flow

``make flow`` runs ``bash scripts/flow.sh``, which you can also start from any folder. It works in
``build/flow``, or in ``$SIGNOFF_DIR/flow`` when ``SIGNOFF_DIR`` is set, and empties that folder
first. The stages synth, floorplan, place, cts, route and finish run one after another with 2
cores, and each reports its name on stderr. Their output is collected in ``flow.log`` in the run
folder. The script then times the routed block at each corner and prints exactly five lines on
stdout:

.. code-block:: text

   route_violations = 0
   setup_slack_slow_ns = 8.273
   hold_slack_slow_ns = 0.567
   setup_slack_fast_ns = 9.273
   hold_slack_fast_ns = 0.205

The script exits non-zero when a stage fails, when ``6_final.odb`` or ``6_final.spef`` is missing,
when the detailed router's report is missing or disagrees with its metric, or when a slack cannot
be read. It needs make, yosys, openroad, klayout and python3 on the path and the flow in
``$FLOW_HOME`` (default ``/opt/orfs/flow``), and it works with an empty or unset ``HOME``.

Flow settings
-------------

``flow/config.mk`` holds the settings below. Everything else is the platform's default.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - ``CORNERS``
     - slow fast
     - repair sees the slow (1.08 V, 125 C) and the fast (1.32 V, -40 C) Liberty of the platform
   * - ``DIE_AREA``, ``CORE_AREA``
     - 100.80 by 98.28 um, core 60.48 um square
     - the stock power grid needs about 54 um of core for its TopMetal straps and 16.5 um outside
       it for its ring
   * - ``MAKE_TRACKS``
     - ``flow/tracks.tcl``
     - Metal1 to Metal5 tracks on the cell grid (0.48 um in x, 0.42 um in y)
   * - ``FASTROUTE_TCL``
     - ``flow/fastroute.tcl``
     - 30% of each routing layer held back in global routing
   * - ``CTS_CLUSTER_SIZE``, ``CTS_BUF_DISTANCE``
     - 8, 100 um
     - the Liberty fanout limit of 8 also binds the clock tree
   * - ``HOLD_SLACK_MARGIN``
     - 0.2 ns
     - hold is repaired with a margin over the routed parasitics
   * - ``FILL_CELLS``
     - sg13g2_fill_1, sg13g2_fill_2
     - the decap cells break rule M1.b
   * - ``OR_SEED``, ``NUM_CORES``
     - 1, 2
     - repeatable runs on 2 cores

In one run with the platform's own tracks and layer adjustment, the block also routed without
violations, but global and detailed routing took 71 s against 40 s.

Constraints
-----------

``flow/constraint.sdc`` is read by the flow and again by the timing script.

The clock ``clk`` has a period of 100 ns. The fastest ``clk_out`` at any corner and code is about
4.8 MHz (4.667 MHz centre at ff_cold and 2.7% more at code +7), so the period covers every case.
Clock uncertainty is 0.2 ns for setup and 0.05 ns for hold. Every cell and net delay is derated
by 5% (``set_timing_derate -early 0.95 -late 1.05``), in the flow's repair as in the figures.

en, step32 and dither_en are asynchronous and held for many clocks. en resets every register
asynchronously, and its release is followed by microseconds before the first clock edge, because
the ramp must charge first. Each of these inputs therefore has a 10 ns bound
(``set_max_delay -ignore_clock_latency``) and no hold or removal check. This keeps a change well
inside one period without claiming a timing relation to ``clk``.

src[2:0], snk[2:0] and tick drive the current-steering switches through kit buffers. Each output
has a 10 fF load and must settle within 20 ns of the clock edge (output delay 80 ns max, 0 ns
min). The oscillator's output inverter (sg13g2_inv_4) drives ``clk`` and an sg13g2_buf_4 drives
each other input.

Timing and violations
---------------------

``flow/sta.tcl`` runs in its own ``openroad`` session for each corner. It reads the Liberty of
that corner only, the final ``6_final.odb``, the SDC and the flow's ``6_final.spef`` (OpenRCX with
the platform's rules), with propagated clocks. It stops if ``check_setup`` finds a missing clock,
input delay or an unconstrained endpoint, and prints the worst setup and hold slack. Its reports are
``sta_slow.rpt`` and ``sta_fast.rpt`` in the run folder. Note that both corners use the same
extracted parasitics, because the platform has one set of RC rules.

``route_violations`` is the number of entries in the detailed router's final report
(``reports/ihp-sg13g2/ctrl/base/5_route_drc.rpt``), which must equal
``detailedroute__route__drc_errors`` in the router's metrics.

Results
-------

The figures below come from ``make flow`` with 2 cores. The whole script took
88 s of wall time, of which the flow's stages took 50 s. The flow bench of the ``signoff run`` of
commit 582a759 in CI printed the same five figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Worst path
   * - route_violations
     - 0
     -
   * - setup_slack_slow_ns
     - 8.273
     - dither_en to src[0], against the 10 ns bound
   * - hold_slack_slow_ns
     - 0.567
     - divider[3] to divider[4]
   * - setup_slack_fast_ns
     - 9.273
     - dither_en to snk[1], against the 10 ns bound
   * - hold_slack_fast_ns
     - 0.205
     - divider[3] to divider[4], after hold repair to 0.2 ns

The block holds 123 cells besides fill (17 registers, 5 clock buffers and 27 port, repair and hold
buffers) in 1889 um², so the core is 52% used. The clock latency is 0.29 to 0.34 ns
in the flow's final report, a skew of about 0.04 ns.

Not run
-------

The flow's ``make lvs`` fails as installed and is not called. Metal density fill
(``USE_FILL``) and KLayout's DRC of the GDS are not run, so the violation count is the detailed
router's own.

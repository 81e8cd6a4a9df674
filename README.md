# crane-dither

crane-dither is a spread-spectrum relaxation clock for the integrated buck regulators of a
machine-learning accelerator, on the IHP SG13G2 kit with its sg13_lv devices. It runs at 4.00 MHz
(range A) or 1.00 MHz (range B), and its frequency is swept by about ±2.5% in a stepped triangle of
28 steps. Two 3-bit current-steering arrays add to or take from the ramp current, and a small
controller walks their codes. It works from 1.08 to 1.32 V and from -20 to 110 C.

One timing capacitor is charged and discharged by equal currents between two thresholds of an rppd
ladder. The ladder carries a fixed copy of the reference current, while the ramps carry the steered
one, so the period is

    T = 2·C·R_w·(I_lad / I_osc) + 4·t_d

where R_w is the ladder resistance between the taps and t_d the delay from a threshold crossing to
the turn of the ramp. R_ref cancels, so only R_w and C set the centre frequency. The timing core (C_A, C_B, the
charge and discharge switches with their mirror outputs and the range switch) and both steering
arrays are drawn in common centroid by one klayout.db script, and every bench simulates their
extracted layouts. The design is described in [doc/design.rst](doc/design.rst), its figures in
[doc/datasheet.rst](doc/datasheet.rst), the crossings of the corners in
[doc/crossings.rst](doc/crossings.rst) and the review findings in
[doc/design_review.rst](doc/design_review.rst).

## Block diagram

```
 vref ──► ref ──pbias──► bias ──┬── I_lad ──► ladder ──V_H──► comp_hi ──┐
                                │                    └─V_L──► comp_lo ──┤
                                ├── I_osc ──► nsh ◄── steer_src ◄── src[2:0]
                                │              ▲  ◄── steer_snk ◄── snk[2:0]
                                └── unit biases│                        │
                                               │                        ▼
                             core (C_A, C_B, charge and ◄── dir ── latch (range register)
                              discharge copies, range switch)           │
                                                                     buffer ──► clk_out
                                                                        │
                             ctrl (divider, up/down counter) ◄──────────┘
                               └──► src[2:0], snk[2:0] through kit buffers
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| vref | input | 0.30 V reference, through about 10 kOhm |
| en | input | high runs the clock, and low holds the ramp at ground, selects range B and resets the controller |
| range | input | low selects range A (4.00 MHz), high range B (1.00 MHz), taken at the next charge ramp |
| step32 | input | low steps the code every 4 clocks, high every 32 clocks |
| dither_en | input | low holds the code at 0 |
| clk_out | output | clock, for a load of 50 fF plus the controller's clock input |

## Results

Every figure below comes from the `signoff run` of the circuit at commit 170e4b9, run by `.ci/run`
on a clean clone (later commits change the pending list and documents only, and the run of commit
dcd5154 gave exactly the same figures). The timing core,
steer_src and steer_snk are simulated from their extracted layouts and every other cell from its
schematic with estimated wire loads. The bench named is a bench of that run. The corners are tt
(1.2 V, 25 C), ss_hot, ff_cold and ss_cold, and where a row runs at every corner, the range over the
four corners is given. [doc/datasheet.rst](doc/datasheet.rst) gives every row of the specification
at each corner.

| Row | Limit | Figure | Corner | Bench |
|---|---|---|---|---|
| profile_typical, steps right | at least 28 | 28 of 28 | tt | profile |
| profile_corners | at least 28 | 28 at every corner | all | profile |
| fcenter_a | 3.2 to 4.8 MHz | 3.278 (ss_hot) to 4.655 (ff_cold), 3.897 at tt | all | freq_a |
| fcenter_b | 0.8 to 1.2 MHz | 0.814 (ss_cold) to 1.179 (ff_cold), 0.978 at tt | all | freq_b |
| deviation_a_up, deviation_a_down | 2.0 to 3.0% | 2.62 to 2.75%, 2.70 and 2.69% at tt | all | freq_a |
| deviation_b_up, deviation_b_down | 2.0 to 3.0% | 2.72 to 2.84% (ff_cold), 2.79 and 2.77% at tt | all | freq_b |
| dnl | at most 0.5 LSB | 0.115 LSB (ss_cold), worst of 30 mismatch samples at each corner | all | dnl |
| dnl_direction | 0 | 0 in every sample | all | dnl |
| jitter_a (estimate) | at most 0.06% | 0.047% | tt | jitter |
| jitter_b (estimate) | at most 0.06% | 0.040% | tt | jitter |
| fsupply_a | at most 1.0% | 0.86% across 1.08 to 1.32 V | tt | supply |
| idd_a | at most 200 uA | 175.9 uA | tt | supply |
| fdrift_temp (stretch) | at most 3.0% | 0.59% | tt | tempco |
| ota_phase_margin | at least 60 deg | 69.8 (ff_cold) to 76.2 deg | all | ota |
| startup | at most 5 us | 2.19 to 3.25 us (ss_hot) | all | startup |
| emi_reduction (model) | at least 8 dB | 8.13 at tt and 9.51 at ff_cold, **6.76 at ss_hot and 6.82 at ss_cold, missed** | all | model |
| model_agreement_a (model against transistors) | at most 2% | 0.31 (ff_cold) to 0.62% (ss_cold) | all | model |
| model_agreement_b (model against transistors) | at most 2% | 0.02 (ss_cold) to 0.12% (ss_hot) | all | model |
| ctrl_bench, ctrl_reset | 0 | 0 and 0 | tt | ctrl (Icarus Verilog) |
| flow_violations | 0 | 0 | tt | flow (OpenROAD) |
| flow_setup_slow, flow_hold_slow | at least 0 ns | 8.273 and 0.567 ns | tt | flow |
| flow_setup_fast, flow_hold_fast | at least 0 ns | 9.273 and 0.205 ns | tt | flow |
| range_step_settle (own row) | at most 5% | 1.72 to 1.99% (ff_cold) | all | range_step |
| restart (own row) | at most 5 us | 2.09 to 3.10 us (ss_hot) after 200 ns of en low | all | startup |
| plate_leak_first_b (own row) | at most 1.5% | 0.56 (ss_hot) and 0.79% (ff_cold), at 110 C | ss_hot, ff_cold | plate_leak |
| unit_share_src, unit_share_snk (own rows) | 0.25 to 0.55% | 0.411 to 0.427% | all | dnl |
| match_offset_hi, match_offset_lo (own rows) | -6.2 to 6.2 mV | -3.34 to 3.22 mV and -5.36 to 4.18 mV, 30 samples | all | match |
| match_period at each corner (own rows): ramp time, trip window over ramp current, without R_w and the turn delays | nominal ±2.5% | within 2.12% of each corner's nominal, 30 samples | all | match |
| turn_delay_hi_a, turn_delay_hi_b (own rows, model bench fit) | at most 4 ns at tt | 3.31 ns and **4.34 ns, missed** | tt | model |
| turn_delay_lo_a, turn_delay_lo_b (own rows) | at most 4 ns at tt | **4.63 and 5.81 ns, missed** | tt | model |
| turn delays at every corner (own rows) | at most 6 ns | comp_hi 2.73 to 5.52 ns, comp_lo 3.81 to **7.62 ns (ss_hot), missed** | all | model |
| turn_delay_supply (own row) | at most 0.25 ns per crossing | 0.171 (ff_cold) and 0.235 ns (tt), **0.35 (ss_hot) and 0.34 ns (ss_cold), missed** | all | delay |
| comp_lo_tail_margin (own row) | at least 0 mV | 51 (ss_hot) to 116 mV | all | delay |
| jitter_a_corners, jitter_b_corners (own stretch rows) | at most 0.06% | 0.042 and 0.033% at ff_cold, 0.057 and 0.052% at ss_hot | ss_hot, ff_cold | jitter |

The run ends with SIGNOFF OPEN. The turn delays are missed after three attempts (see
[doc/attempts.rst](doc/attempts.rst)), and emi_reduction at ss_hot and ss_cold after three attempts
and an analysis that shows it out of reach at their centre frequencies. signoff reads the locked
row's out_of_reach records as file names and reports it as an error, so it stands in the pending
list with a reason that starts with "tool:". These and the project's own open items stand in
[signoff/pending](signoff/pending). The jitter estimate refers each comparator's noise to its first
stage output, and a seeded white-noise transient puts comp_lo's noise at its trips 1.4 times that
figure, which would read jitter_a near 0.050% (doc/design_review.rst, R7-6). The four faults of the
configuration are caught: a unit missing from the unit order of the layout script (dnl reads 0.96
to 1.10 LSB), a sink unit feed of twice its width in the bias cell (unit_share_snk reads 0.77 to
0.78%), the plate switch of the latch driven from the range register's Q instead of QN
(model_agreement_a reads 296 to 306%) and a controller that turns at code 6 (ctrl_bench, 5930
failures).

The whole `.ci/run` took 1334 s on 8 cores (1690 s for commit dcd5154, beside other runs).
The table gives the wall time of each bench at each corner in the run of commit 170e4b9, beside the
other benches, from the times of its run folder (for the mismatch benches, the sum over their
samples and the nominal run). The faults reran their rows at every corner in 207 s.

| Bench | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| profile | 310 s | 298 s | 326 s | 323 s |
| freq_a | 171 s | 138 s | 196 s | 156 s |
| freq_b | 202 s | 185 s | 218 s | 187 s |
| dnl (31 runs) | 26 s | 21 s | 29 s | 26 s |
| match (30 runs) | 180 s | 197 s | 200 s | 203 s |
| jitter | 90 s | 99 s | 85 s | |
| supply | 742 s | | | |
| tempco | 294 s | | | |
| ota | 1 s | 1 s | 1 s | 1 s |
| startup | 117 s | 92 s | 144 s | 119 s |
| range_step | 212 s | 173 s | 248 s | 184 s |
| plate_leak (110 C) | | 162 s | 196 s | |
| delay | 114 s | 115 s | 140 s | 132 s |
| model | 109 s | 97 s | 124 s | 95 s |
| flow | 87 s | | | |

The profile bench takes 299.5 s of CPU time at tt, 281.7 s at ss_hot, 324.3 s at ff_cold and
318.0 s at ss_cold when two corners run at a time on an otherwise idle machine (`signoff sim` profile
under `/usr/bin/time`, commit 170e4b9), so `make profile` takes about 5 minutes.

The drawn cells have their own configurations, each of kind analog with one row on that cell alone,
and each ended with SIGNOFF PASS in the same CI run: DRC with no violation, LVS matched and the
extracted netlist simulated.

| Configuration | Row | Figure |
|---|---|---|
| signoff/core.toml | ramp_ratio, ramp capacitance of range B over range A (4.19 to 4.39) | 4.26 to 4.32 |
| signoff/steer_src.toml | src_steps_wrong (0) | 0, and the layout fault is refused by LVS |
| signoff/steer_snk.toml | snk_steps_wrong (0) | 0 |

![Drawn timing core, C_A in the middle two rows, C_B around it and a ring of dummies](doc/layout_core.png)

The plot is made by `layout/plot_layout.py` from the drawn core (`make layout-plot`).

![Mean frequency of each step of one profile at tt](doc/profile_tt.png)

The profile plot is made by `measure/plot_profile.py` from the step table of the profile bench at tt
of the same CI run (`make profile-plot PROFILE_CSV=...`).

## Model and emission

The real-number model (`model/osc_model.sv`) integrates the ramp between its thresholds at the
charge and discharge currents of each code and turns it one comparator delay after each crossing.
The controller is clocked by the model (`model/dither_model.sv`), so the model's clock follows the
profile, the range pin and step32. The model bench (`measure/model.py`, bench `model`) lists the
blocks that it simulates in `cell` and, at each corner, runs through the netlists that signoff
gives it:

- a DC and AC run (`benches/model_dc.sp`): V_H and V_L, the ramp currents of every code of both
  arrays in both directions at three ramp levels, and the ramp capacitance of each range from AC
  admittances with both comparators on the ramp,
- a transient of the threshold path driven by triangles at each range's slopes of codes +7 and -7
  (`benches/model_delay.sp`), for the turn delays,
- whole transients of code 0 in both ranges (`benches/model_tran.sp`), for the agreement rows.

It then writes `model_params.txt`, runs the model and the controller in Icarus Verilog for six
profiles in range A at 32 clocks per step, and prints fcenter_error_a_pct, fcenter_error_b_pct and
peak_reduction_db. No figure is typed in. The emission figure (`measure/spectrum.py`) passes the
fundamental of the model's clock, as a unit phasor that turns once a clock, through a Gaussian
filter of 9 kHz at its -6 dB points and a peak detector that takes the largest envelope over every
tuning and over the six profiles, less 208 us at each end. The unmodulated tone reads 0 dB.

## Getting started

You need the tools that this machine provides and that no package installs: `signoff` (the
project's sign-off), ngspice 45 with the `ivlng.so` bridge for d_cosim, Icarus Verilog 13, Yosys
with read_slang, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME` (default
`/opt/orfs/flow`), KLayout and the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`). `scripts/setup.sh` installs the rest (make,
patch, git and a Python environment in `build/venv` with NumPy and matplotlib) and refuses a
machine that lacks one of those tools.

Run the profile at tt, which writes its plot of frequency against step to `build/profile_tt.png`:

    bash scripts/setup.sh && make profile

Run the tests of the measurement code:

    bash scripts/setup.sh && make test

The whole sign-off of the models configuration is `make signoff`. `.ci/run` runs set-up, draws the
layout, runs the own kit-rule checks and the tests, runs `signoff run` on every configuration in
`signoff/` and prints `signoff/pending`. On a clean clone of commit 170e4b9 with an empty HOME,
`.ci/run` took 1334 s on 8 cores and ended with SIGNOFF OPEN. The run of commit 1459590, which
also rewrites the model testbench's parameters, gave the same figures in 1393 s.

Only a last line of SIGNOFF PASS from `signoff` is signed off. While items stand in
`signoff/pending`, the run ends with SIGNOFF OPEN.

## Make targets

| Target | What it runs |
|---|---|
| `ctrl` | compiles the controller for d_cosim under Icarus Verilog |
| `ctrl-check` | the controller's own testbenches in Icarus Verilog |
| `ctrl-cosim` | the controller bench in ngspice through d_cosim, at tt |
| `test` | the unit tests of the measurement code |
| `profile` | the profile bench at tt and its plot |
| `profile-plot` | rewrites `doc/profile_tt.png` from a profile step table (`PROFILE_CSV=...`) |
| `segment` | a DC sweep of one R_w segment at tt, ss_hot and ff_cold (signoff 1.6c refuses it, because its deck sets no supply) |
| `ladder` | rewrites `cells/ladder.sp` from `scripts/ladder.py` |
| `bench-NAME` | one bench at one corner, for example `make bench-delay CORNER=ss_cold` |
| `layout` | draws the timing core and both steering arrays into `build/layout/` |
| `layout-plot` | rewrites `doc/layout_core.png` from the drawn core |
| `kit-rules` | the own checks of LU.b and of the spacing beside wide lines on the drawn cells |
| `crossings` | the shortest bench of each block at the crossings of the specification's ranges, outside CI |
| `mismatch` | freq_a and freq_b with 8 fixed seeds at ss_hot and ff_cold, with every seed's figures in a table, outside CI |
| `flow` | takes the controller through the stock OpenROAD flow to a routed block and prints its violations and slacks |
| `model-runs` | the model bench at every corner and the start-up bench at tt, into `build/plots/` |
| `datasheet-plots` | rewrites `doc/freq_code.png`, `doc/spectrum_tt.png` and `doc/startup_tt.png` from those runs |
| `model-params` | rewrites `tb/model_params_tt.txt`, the model testbench's parameters, from the model run at tt |
| `signoff` | the whole `signoff run` of the models configuration |

## Files

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, the oscillator (`osc.sp`) and the top level (`crane_dither.sp`) |
| `rtl/` | the controller and its d_cosim wrapper |
| `model/` | the real-number model of the oscillator and the run driver of the model bench |
| `tb/` | the controller's testbenches, one of them around the model |
| `flow/` | the flow settings, constraints and timing script of the controller |
| `layout/` | the klayout.db script that draws the timing core and both arrays, and its plot |
| `scripts/` | set-up, the flow script, the ladder netlist writer, the datasheet table writer and the crossings configuration |
| `make/` | the make targets of each part |
| `benches/` | ngspice decks of the sign-off benches and the blocks' own runs |
| `measure/` | the code that turns waveforms into figures |
| `tests/` | unit tests of `measure/`, with their inputs in `tests/cases/` |
| `faults/` | deliberate test bugs, as patches that `signoff run` applies to a copy |
| `signoff/` | the sign-off configurations (the models configuration and one for each drawn cell), the locked limits and the pending list |
| `doc/` | design, datasheet, design notes, review table and attempts |

## Notes

ngspice lowercases the strings of a `.model` line, so `make ctrl` copies the compiled controller to
`/tmp/crane_dither_ctrl/<checksum>/`, and the checkout may lie under any path.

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

Every figure below comes from the schematic, with estimated wire loads, in the `signoff run
signoff/crane_dither.toml` of the circuit at commit b4ff439 (later commits change comments and
documents only). The bench named is a bench of that run, and the corners are tt (1.2 V, 25 C),
ss_hot, ff_cold and ss_cold. Where a row holds at every corner, the range over the four corners is
given.

| Row | Limit | Figure | Corner | Bench |
|---|---|---|---|---|
| profile_typical, steps right | at least 28 | 28 of 28, 180 clock edges seen by both controller and clk_out | tt | profile |
| profile_corners | at least 28 | 28 at every corner | all | profile |
| fcenter_a | 3.2 to 4.8 MHz | 3.262 (ss_cold) to 4.679 (ff_cold), 3.892 at tt | all | freq_a |
| fcenter_b | 0.8 to 1.2 MHz | 0.816 (ss_cold) to 1.173 (ff_cold), 0.976 at tt | all | freq_b |
| deviation_a_up, deviation_a_down | 2.0 to 3.0% | 2.55 to 2.78%, 2.66 and 2.66% at tt | all | freq_a |
| deviation_b_up, deviation_b_down | 2.0 to 3.0% | 2.67 to 2.88%, 2.77 and 2.75% at tt | all | freq_b |
| dnl | at most 0.5 LSB | 0.098 LSB, worst of 30 mismatch samples | tt | dnl |
| dnl_direction | 0 | 0 in every sample | all | dnl |
| jitter_a (estimate) | at most 0.06% | **0.118%, missed** | tt | jitter |
| jitter_b (estimate) | at most 0.06% | **0.114%, missed** | tt | jitter |
| fsupply_a | at most 1.0% | 0.20% | tt | supply |
| idd_a | at most 200 uA | 113.5 uA | tt | supply |
| fdrift_temp (stretch) | at most 3.0% | 0.62% | tt | tempco |
| ota_phase_margin | at least 60 deg | 70.9 (ff_cold) to 77.6 deg | all | ota |
| startup | at most 5 us | 2.29 to 3.46 us (ss_hot) | all | startup |
| range_step_settle (own row) | at most 5% | 0.86 to 1.03% (ss_hot) | all | range_step |
| ctrl_bench, ctrl_reset | 0 | 0 and 0 | tt | ctrl (Icarus Verilog) |
| emi_reduction, model_agreement_a and _b | | not measured, the model is not built | | |
| flow rows of the controller | | not measured, the controller has not been through the flow | | |

The run ends with SIGNOFF OPEN. The jitter rows are missed after three attempts (see
[doc/attempts.rst](doc/attempts.rst)), and they, the rows of the parts not yet built and the
project's own open items stand in [signoff/pending](signoff/pending). The two faults of the
configuration (a source unit of the wrong weight, and a controller that turns at code 6) are caught.

![Mean frequency of each step of one profile at tt](doc/profile_tt.png)

The plot is made by `measure/plot_profile.py` from the step table of the profile bench at tt
(`make profile-plot PROFILE_CSV=...`).

## Getting started

You need the tools that this machine provides and that no package installs: `signoff` (the
project's sign-off), ngspice 45 with the `ivlng.so` bridge for d_cosim, Icarus Verilog 13 and the
IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`). `scripts/setup.sh` installs the rest (make,
patch, git and a Python environment in `build/venv` with NumPy and matplotlib) and refuses a
machine that lacks one of those tools.

Run the profile at tt, which writes its plot of frequency against step to `build/profile_tt.png`:

    bash scripts/setup.sh && make profile

Run the tests of the measurement code:

    bash scripts/setup.sh && make test

The whole sign-off is `make signoff`, and `.ci/run` runs set-up, the tests, `signoff run` and
prints `signoff/pending`. On a clean clone with an empty HOME, `.ci/run` took 683 s on 8 cores.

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
| `segment` | a DC sweep of one R_w segment at tt, ss_hot and ff_cold |
| `ladder` | rewrites `cells/ladder.sp` from `scripts/ladder.py` |
| `bench-NAME` | one bench at one corner, for example `make bench-delay CORNER=ss_cold` |
| `layout` | draws the timing core and both steering arrays into `build/layout/` |
| `layout-plot` | rewrites `doc/layout_core.png` from the drawn core |
| `kit-rules` | the own checks of LU.b and of the spacing beside wide lines on the drawn cells |
| `crossings` | the shortest bench of each block at the crossings of the specification's ranges, outside CI |
| `mismatch` | freq_a with 8 fixed seeds at ss_hot and ff_cold, outside CI |
| `signoff` | the whole `signoff run` of the models configuration |

## Files

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, the oscillator (`osc.sp`) and the top level (`crane_dither.sp`) |
| `rtl/` | the controller and its d_cosim wrapper |
| `tb/` | the controller's testbenches |
| `layout/` | the klayout.db script that draws the timing core and both arrays, and its plot |
| `scripts/` | set-up, the ladder netlist writer and the crossings configuration |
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

# crestrangepump

crestrangepump is a galvanostatic stimulation channel, hard IP for an electrochemical sensor-array chip on
IHP SG13G2 with sg13_hv devices at 3.3 V. It forces a bipolar electrode current from 10 pA to 1 uA through a
Howland current pump whose four resistors are 200 fF switched capacitors, each bridged by an equal
capacitor, so the loop settles in one clock period. The Howland amplifier, the capacitor quad and the
non-overlap generator are drawn, and every channel bench simulates their extracted layout. The high range clocks the quad at 1 to 10 MHz
(+-0.5 V gives +-1 uA at 10 MHz), the low range at 500 Hz (+-100 mV gives +-10 pA).

```
            SAMPLE                  P1..P2B, PC1..PC2B, PD1..PD2B  <- gs_nol <- CLK, EN (1.2 V logic)
              |                                   |
 DAC --[gs_hold]-- HOLD --[gs_inbuf x1]-- VIN --+ arm C +----------------+
   1.2 pF, T-switch   ^ BOOT = VIN              |       |                |
                                          VREF -+ arm A +-- N --(-)      |
                                                |       |   [gs_hamp]----+-- VO
                                                | arm B (N-VO)  (+)      |
                                                | arm D (ELEC-VO) |      |
                                   gs_scquad ---+                 |      |
                                                        ELEC -----+------+--> electrode --> CE
                                                          +--[gs_guard x1]--> GUARD (shield)
                                                          +--[gs_rbk x1]----> RBK
 IBIAS, RANGE --[gs_bias]--> bias of gs_inbuf, gs_hamp, gs_guard, gs_rbk
```

## Results

The table lists every locked row of `signoff/gs_channel.limits.toml` and the project's own rows, with the
figure measured at each corner (tt: 3.3 V, 27 C; ss_cold: ss, 3.0 V, 0 C; ff_hot: ff, 3.6 V, 70 C). Where
a row runs at 0 and 70 C, or over mismatch samples, the worst value at that corner is given. The figures
come from `.ci/run` on a clean clone of commit eaeffc6 (HOME empty, `../shared` beside it), which took
3724 s (62 minutes) on 8 cores and exited 0. In it `signoff run signoff/gs_channel.toml` ended SIGNOFF
OPEN with 25 of 31 spec items passed, the six open ones being the model and controller rows of
`signoff/pending`, and the planted fault caught. `gs_hamp`, `gs_scquad` and `gs_nol` each ended SIGNOFF
PASS. Only SIGNOFF PASS is a sign-off.

A second `.ci/run` on a clean clone of commit bc9558a, which adds the step and leakage rows below, took
4253 s (71 minutes) and exited 2. `gs_hamp`, `gs_scquad` and `gs_nol` ended SIGNOFF PASS again, the
planted fault was caught, and each of its 101 figures shared with the first run was equal to it, but `gs_channel` ended
SIGNOFF FAIL: `hr_linearity` at tt and ss_cold ran past the bench's default time-out of 30 minutes, so
`hr_nonlin` had no value at those corners. Commit 0aa0e28 gives `hr_linearity` 60 minutes and `hr_trim`
and `hr_rout` 45. A full `.ci/run` of that commit has not been made. Both runs are over the 30-minute aim,
and `signoff/pending` says why under `ci_time`.

In "Source", "extracted core" means that gs_hamp, gs_scquad and gs_nol were simulated from their extracted
layout (capacitance) and the other blocks from their schematics. A dash marks a corner at which the row
does not run.

| Row | Figure | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|---|
| hr_error | `hr_trim.error_pct` | <= 2 % | 0.095 | 0.121 | 0.082 | extracted core |
| hr_nonlin | `hr_linearity.nonlin_pct` | <= 0.5 % | 0.135 | 0.163 | 0.078 | extracted core |
| lr_error | `lr_trim.error_pct` | <= 10 % | 0 | 0.103 | 0.120 | extracted core |
| hr_rout | `hr_rout.rout_mohm` | >= 20 MOhm | 109 (worst of 20 mismatch samples, greatest 3750) | - | - | extracted core |
| hold_droop | `hold.droop_mv` | <= 1 mV | 0.005 | 0.0027 | 0.074 | schematic |
| readback_error | `rbk_trim.error_mv` | <= 1 mV | 0.042 | 0.030 | 0.108 | schematic |
| power | `power.power_mw` | <= 3.3 mW | 2.65 | - | - | extracted core |
| fa500 (stretch) | `lr100_trim.error_pct` | <= 10 % | 0 | - | - | extracted core |
| loop_pole_hi | `loop_dt.pole_hi` | <= 0.5 | 0.0033 | 0.0014 | 0.0087 | extracted core |
| loop_pole_lo | `loop_dt.pole_lo` | <= 0.5 | 0.0033 | 0.0014 | 0.0087 | extracted core |
| loop_settle_hi | `loop_dt.settle_hi` | <= 10 periods | 3 | 3 | 3 | extracted core |
| loop_settle_lo | `loop_dt.settle_lo` | <= 10 periods | 3 | 3 | 3 | extracted core |
| function_tt | `channel.gain_err_pct` | >= -5 and <= 5 % | 1.12 | - | - | extracted core |
| function | `channel.gain_err_pct` | >= -15 and <= 15 % | 1.12 | 10.30 | -8.10 | extracted core |
| pm_inbuf | `inbuf_ac.pm_deg` | >= 60 deg | 72.3 | 71.3 | 69.6 | schematic |
| pm_hamp | `hamp_ac.pm_deg` | >= 60 deg | 71.8 | 71.9 | 71.6 | extracted core |
| pm_guard | `guard_ac.pm_deg` | >= 60 deg | 86.7 | 86.8 | 86.6 | schematic |
| pm_rbk | `rbk_ac.pm_deg` | >= 60 deg | 65.6 | 66.9 | 63.7 | schematic |
| model_agreement | `model.gain_err_pct` | <= 3 % | not built | not built | not built | - |
| ctrl_bench | `ctrl_tb.failures` | <= 0 | not built | - | - | - |
| ctrl_reset | `ctrl_reset.unknown_outputs` | <= 0 | not built | - | - | - |
| ctrl_setup | `ctrl_flow.setup_slack_ns` | >= 0 ns | not built | - | - | - |
| ctrl_hold | `ctrl_flow.hold_slack_ns` | >= 0 ns | not built | - | - | - |
| ctrl_route | `ctrl_flow.route_violations` | <= 0 | not built | - | - | - |
| en_park_low, en_park_high | `channel.vo_pre_min_v`, `vo_pre_max_v` | 0.4 to 2.6 V | 1.651 to 1.667 | 1.502 to 1.520 | 1.800 to 1.815 | extracted core |
| en_rail | `channel.rail_ns` | <= 10 ns | 0 | 0 | 0 | extracted core |
| en_first | `channel.first_err_pct` | <= 5 % | 0.173 | 0.144 | 0.136 | extracted core |
| en_park_low_lr, en_park_high_lr | `channel_lr.vo_pre_min_v`, `vo_pre_max_v` | 0.4 to 2.6 V | 1.648 to 1.738 | 1.498 to 1.552 | 1.798 to 1.869 | extracted core |
| en_first_lr | `channel_lr.first_err_pct` | <= 20 % | 2.37 | 12.01 | 8.35 | extracted core |
| bias_outputs | `bias_dc.dev_pct` | <= 5 % | 0.88 | 0.88 | 2.08 | schematic |

The drawn blocks' own configurations gave the figures below in the same run, on the extracted layout.

| Configuration | Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| `gs_hamp` (7651 um2) | `hamp_dc.a0_db` | >= 80 dB | 98.8 | 99.6 | 95.9 |
| `gs_scquad` (15080 um2) | `scquad_arms.epsilon_pct` | <= 1.25 % | 0.034 | 0.013 | 0.044 |
| `gs_scquad` | `scquad_arms.epsilon_pct`, 10 mismatch samples | <= 1.25 % | 0.373 (worst; least 0.003) | - | - |
| `gs_nol` (4502 um2) | `nol_gap.gap_min_ns` | >= 2 ns | 3.58 | 4.00 | 3.43 |
| `gs_nol` | `nol_gap.gap_max_ns` | <= 5 ns | 3.66 | 4.11 | 3.51 |
| `gs_nol` | `nol_gap.edge_ns` | <= 1 ns | 0.27 | 0.33 | 0.24 |
| `gs_nol` | `nol_gap.overlap_v` | <= 0.3 V | 0.111 | 0.110 | 0.111 |

At tt the low-range rows (`lr_error`, `fa500`) read 0 by construction. The trim and the measurement use
the same inputs at 3.3 V and 27 C, so the bench runs the deck once and prints `at_trim_conditions = 1`.
`hr_rout` runs its 20 mismatch samples at tt only.

After that run the rows `step_inbuf`, `step_hamp`, `step_guard`, `step_rbk` (overshoot of a step, at most
10 %) and `n_idle` (stopped-clock time, at least 0.2 s) were added, so that CI runs the
step and leakage benches, which it skipped while they had no row. Their figures are in the table below:
the buffers' overshoots from the first CI run, which printed them beside the phase margins, and those of
`hamp_step` and `n_leak` from `signoff sim signoff/gs_channel.toml hamp_step n_leak` on the extracted core.
The second CI run printed the same figures for these rows and met them.

| Row | Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| step_inbuf | `inbuf_ac.overshoot_pct` | <= 10 % | 0.032 | 0.012 | 0.066 |
| step_hamp | `hamp_step.overshoot_pct` | <= 10 % | 2.36 | 2.09 | 2.67 |
| step_guard | `guard_ac.overshoot_pct` | <= 10 % | 0 | 0 | 0 |
| step_rbk | `rbk_ac.overshoot_pct` | <= 10 % | 2.30 | 1.37 | 3.99 |
| n_idle | `n_leak.idle_s` | >= 0.2 s | 8.0 | 10.4 | 0.53 |

## Use

Two commands do all the set-up and checking. The first runs the whole channel at the typical corner, the
second runs what CI runs: the unit tests of the measurement scripts, the layout of the drawn blocks, then
`signoff run` on every configuration in `signoff/`.

```
make sim
make test
```

`.ci/run` installs the packages that these need (make, patch, pytest, numpy, scipy, and KLayout's Python
module where the machine's `$PYTHON_EXE` lacks it) and then calls `make test`. Three more targets are not
part of CI: `make layout` writes `build/gds/CELL.gds` for each script in `layout/`, `make pictures` draws
the layout pictures in `doc/`, and `make crossings` runs each block's shortest bench at the crossing
corners (`signoff/crossings/crossings.toml`, recorded in `doc/crossings.rst`).

## Tools

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off command, installed on the machine. Only its last line SIGNOFF PASS is a sign-off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`. |
| ngspice 45 | Every simulation, through `signoff` |
| KLayout 0.30 with its Python module | Layout scripts, DRC through `signoff`, layout pictures |
| Magic, netgen | Extraction and LVS, through `signoff` |
| IHP SG13G2 PDK in `$PDK_ROOT` | Devices sg13_hv_nmos, sg13_hv_pmos, cap_cmim and the standard cell sg13g2_buf_4, PCells of SG13_dev |
| Python 3 with numpy and scipy, pytest | Trim, loop-map and phase-margin scripts and their tests |

## Repository

| Folder | Contents |
|---|---|
| `cells/` | One subcircuit a file, and the top level `gs_channel.spice` |
| `benches/` | ngspice decks, the electrode and the bench surroundings of the channel |
| `scripts/` | Trim, current, loop-map and phase-margin commands, tested in `tests/` |
| `model/` | Discrete-time map of the bridged loop |
| `layout/` | One klayout.db script for each drawn block |
| `signoff/` | Configurations of the channel and of each drawn block, the copied limits, `pending`, the crossing runs |
| `doc/` | Datasheet, design notes, design review, crossing record, layout pictures |
| `tests/` | pytest tests, planted faults in `tests/faults/` |

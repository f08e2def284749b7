# crestrangepump

crestrangepump is a galvanostatic stimulation channel, hard IP for an electrochemical sensor-array chip on
IHP SG13G2 with sg13_hv devices at 3.3 V. It forces a bipolar electrode current from 10 pA to 1 uA through a
Howland current pump whose four resistors are 200 fF switched capacitors, each bridged by an equal
capacitor, so the loop settles in one clock period. The Howland amplifier, the capacitor quad and the
non-overlap generator are drawn, and every channel bench simulates their extracted layout. The high range clocks the quad at 1 to 10 MHz
(+-0.5 V gives +-1 uA at 10 MHz), the low range at 500 Hz (+-100 mV gives +-10 pA).

```
            SAMPLE                          P1 P1B P2 P2B  <- gs_nol <- CLK, EN (1.2 V logic)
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

The table lists every locked row of `signoff/gs_channel.limits.toml` with the figure measured at each
corner (tt: 3.3 V, 27 C; ss_cold: ss, 3.0 V, 0 C; ff_hot: ff, 3.6 V, 70 C). Where a row runs at 0 and
70 C, or over mismatch samples, the worst value at that corner is given. Every figure comes from the
schematic netlists, and all of them come from `.ci/run` on a clean clone of commit 8cf7e41
(`signoff run signoff/gs_channel.toml`, verdict SIGNOFF OPEN, spec check 1542 s on 8 cores). A second
`.ci/run` on a clean clone of commit 723dd49 printed the same figures (spec check 1606 s). A dash marks a
corner at which the row does not run. The rows marked "not built" stand in `signoff/pending`.

| Row | Figure | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|---|
| hr_error | `hr_trim.error_pct` | <= 2 % | 0.050 | 0.081 | 0.085 | schematic |
| hr_nonlin | `hr_linearity.nonlin_pct` | <= 0.5 % | 0.177 | 0.192 | 0.117 | schematic |
| lr_error | `lr_trim.error_pct` | <= 10 % | 0 | 0.078 | 0.110 | schematic |
| hr_rout | `hr_rout.rout_mohm` | >= 20 MOhm | 126 (worst of 20 mismatch samples) | - | - | schematic |
| hold_droop | `hold.droop_mv` | <= 1 mV | 0.005 | 0.0027 | 0.074 | schematic |
| readback_error | `rbk_trim.error_mv` | <= 1 mV | 0.042 | 0.030 | 0.108 | schematic |
| power | `power.power_mw` | <= 3.3 mW | 2.52 | - | - | schematic |
| fa500 (stretch) | `lr100_trim.error_pct` | <= 10 % | 0 | - | - | schematic |
| loop_pole_hi | `loop_dt.pole_hi` | <= 0.5 | 0.036 | 0.032 | 0.041 | schematic |
| loop_pole_lo | `loop_dt.pole_lo` | <= 0.5 | 0.036 | 0.032 | 0.041 | schematic |
| loop_settle_hi | `loop_dt.settle_hi` | <= 10 periods | 4 | 4 | 4 | schematic |
| loop_settle_lo | `loop_dt.settle_lo` | <= 10 periods | 4 | 4 | 4 | schematic |
| function_tt | `channel.gain_err_pct` | >= -5 and <= 5 % | 2.03 | - | - | schematic |
| function | `channel.gain_err_pct` | >= -15 and <= 15 % | 2.03 | 11.5 | -7.63 | schematic |
| pm_inbuf | `inbuf_ac.pm_deg` | >= 60 deg | 72.3 | 71.3 | 69.6 | schematic |
| pm_hamp | `hamp_ac.pm_deg` | >= 60 deg | 73.4 | 73.5 | 73.2 | schematic |
| pm_guard | `guard_ac.pm_deg` | >= 60 deg | 86.7 | 86.8 | 86.5 | schematic |
| pm_rbk | `rbk_ac.pm_deg` | >= 60 deg | 65.6 | 66.8 | 63.7 | schematic |
| model_agreement | `model.gain_err_pct` | <= 3 % | not built | not built | not built | - |
| ctrl_bench | `ctrl_tb.failures` | <= 0 | not built | - | - | - |
| ctrl_reset | `ctrl_reset.unknown_outputs` | <= 0 | not built | - | - | - |
| ctrl_setup | `ctrl_flow.setup_slack_ns` | >= 0 ns | not built | - | - | - |
| ctrl_hold | `ctrl_flow.hold_slack_ns` | >= 0 ns | not built | - | - | - |
| ctrl_route | `ctrl_flow.route_violations` | <= 0 | not built | - | - | - |

At tt the low-range rows (`lr_error`, `fa500`) read 0 by construction. The trim and the measurement use
the same inputs at 3.3 V and 27 C, so the bench runs the deck once and prints `at_trim_conditions = 1`.
The same run printed the half differences behind them, 10.25 pA and 517 fA. `hr_rout` runs its 20
mismatch samples at tt only. A single run of the same commit with nominal devices at ff_hot
(`signoff sim signoff/gs_channel.toml hr_rout --corner ff_hot --samples 0`) gave 596 MOhm.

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

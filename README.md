# crestrangepump

crestrangepump is a galvanostatic stimulation channel and an eight-channel array of it, hard IP for an
electrochemical sensor-array chip on IHP SG13G2 with sg13_hv devices at 3.3 V. The channel
(`cells/gs_channel.spice`) forces a bipolar electrode current from 10 pA to 1 uA through a Howland current
pump whose four resistors are 200 fF switched capacitors, each bridged by an equal capacitor, so the loop
settles in one clock period. The array (`cells/gs_array8.spice`) puts eight channels on one DAC line and
one readback line: each keeps its hold capacitor and forces its current all the time, while the chip's
DAC visits the channels in turn, one 32 us slot each. The bias distribution gs_ibdist turns one 5 uA input
into the eight channels' bias, and the readback multiplexer gs_rbkmux puts the selected channel's readback
onto the one RBK line of the chip's ADC.

The Howland amplifier, the capacitor quad and the non-overlap generator are drawn, and every channel and
array bench simulates their extracted layout. The high range clocks the quad at 1 to 10 MHz (+-0.5 V gives
+-1 uA at 10 MHz), the low range at 500 Hz (+-100 mV gives +-10 pA). The controller `rtl/gs_ctrl.sv` makes
CLK, RANGE, SAMPLE and EN for the eight channels from a 20 MHz master clock, and the slot outputs SLOT,
RSEL and CONVERT for the array's DAC, multiplexer and ADC. The real-number model `model/gs_channel.sv`
stands for the channel in the chip's simulations. The output current noise is estimated from `.noise`
with the sampled kT/C of the arms and the wideband noise that the arms fold into the band, and the high range keeps its trimmed accuracy down to a 10 pF double
layer at the electrode. The datasheet is `doc/datasheet.rst`, with the array in its section 12.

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

```
 IBIAS --[gs_ibdist]-- IB0..IB7 --> IBIAS of each channel
 DAC line ----+----------+--- ... ---+        VREF, CLK, RANGE, VDDA, VDDD to all eight
              |          |           |
          [gs_channel0] [gs_channel1] ... [gs_channel7]  <- SAMPLE[k], EN[k] from gs_ctrl
              |  RBK0     |  RBK1        |  RBK7            ELEC[k], GUARD[k] per channel
          [gs_rbkmux, RSEL[k] from gs_ctrl] ----> RBK line (one ADC, 10 pF)
```

## Results

The table lists every locked row of `signoff/gs_channel.limits.toml` and the project's own rows, those of
the array transient (`signoff/gs_array8.toml`) last, with the worst figure at each corner (tt: 3.3 V,
27 C; ss_cold: ss, 3.0 V, 0 C; ff_hot: ff, 3.6 V, 70 C), over the temperatures and mismatch samples that a
row runs at that corner. The table is written by `scripts/results_table.py` from the `values.csv` files of
`.ci/run` on a clean clone of commit 3c73798 (HOME empty, `../shared` beside it) alone on the eight cores
of the machine, which exited 0 in 1977 s (32.9 minutes). In it `signoff run` ended with
`SIGNOFF PASS gs_channel: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals`, all
four of its planted faults caught, SIGNOFF PASS gs_array8, SIGNOFF PASS gs_hamp, SIGNOFF PASS gs_nol and
SIGNOFF PASS gs_scquad. `/usr/bin/time` around it counted 150.9 CPU-minutes of user and system time.
Only SIGNOFF PASS is a sign-off.

No two-core run of 3c73798 was made. The last two-core `.ci/run`, of the commit before it (fe052f5), on a
clean clone with HOME empty and pinned to two cores with `taskset -c 0,1` around the whole run, took
4569 s (76.2 minutes) and 150.6 CPU-minutes, while other runs used the remaining six cores. It exited 2:
`SIGNOFF FAIL gs_channel` on rows `en_park_low_lr`, `en_park_high_lr` and `en_first_lr` alone, because
`channel_lr` at tt stopped once in its supply ramp and ran again inside the deck, and signoff counts a
run whose log holds a stop as one that gave no value (design note 39). Every other row passed there, and
gs_array8, gs_hamp, gs_nol and gs_scquad gave SIGNOFF PASS. 3c73798 runs `channel_lr` at reltol 1e-4 from
the start, about 1.5 CPU-minutes more, drops the in-deck retries, and changes docs and records.

"Extracted core" means that gs_hamp, gs_scquad and gs_nol were simulated from their extracted layout
(capacitance) and the other blocks from their schematics. A dash marks a corner at which the row does not
run.

| Row | Figure | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|---|
| fa500 | `lr100_trim.error_pct` | <= 10 % | 0 | - | - | extracted core |
| lr_error | `lr_trim.error_pct` | <= 10 % | 0 | 0.009441 | 0.02094 | extracted core |
| hr_rout | `hr_rout.rout_mohm` | >= 20 MOhm | 156.1 | - | - | extracted core |
| hr_nonlin | `hr_linearity.nonlin_pct` | <= 0.5 % | 0.1035 | 0.1539 | 0.04705 | extracted core |
| hr_error | `hr_trim.error_pct` | <= 2 % | 0.002947 | 0.01979 | 0.01353 | extracted core |
| hold_droop | `hold.droop_mv` | <= 1 mV | 0.004953 | 0.002684 | 0.07442 | schematic |
| readback_error | `rbk_trim.error_mv` | <= 1 mV | 0.04235 | 0.03032 | 0.1084 | schematic |
| power | `power.power_mw` | <= 3.3 mW | 2.658 | - | - | extracted core |
| function_tt | `channel.gain_err_pct` | -5 to 5 % | 1.723 | - | - | extracted core |
| function | `channel.gain_err_pct` | -15 to 15 % | 1.723 | 11.02 | -7.629 | extracted core |
| model_agreement | `model.gain_err_pct` | <= 3 % | 0.1402 | 0.1947 | 0.09898 | model against extracted core |
| loop_pole_hi | `loop_dt.pole_hi` | <= 0.5 | 0.003256 | 0.001361 | 0.008652 | extracted core |
| loop_pole_lo | `loop_dt.pole_lo` | <= 0.5 | 0.003253 | 0.00137 | 0.008661 | extracted core |
| loop_settle_hi | `loop_dt.settle_hi` | <= 10 periods | 3 | 3 | 3 | extracted core |
| loop_settle_lo | `loop_dt.settle_lo` | <= 10 periods | 3 | 3 | 3 | extracted core |
| pm_inbuf | `inbuf_ac.pm_deg` | >= 60 deg | 72.33 | 71.3 | 69.56 | schematic |
| pm_hamp | `hamp_ac.pm_deg` | >= 60 deg | 71.72 | 71.84 | 71.56 | extracted core |
| pm_guard | `guard_ac.pm_deg` | >= 60 deg | 86.68 | 86.82 | 86.55 | schematic |
| pm_rbk | `rbk_ac.pm_deg` | >= 60 deg | 65.61 | 66.85 | 63.67 | schematic |
| ctrl_bench | `ctrl_tb.failures` | <= 0 | 0 | - | - | RTL in Icarus |
| ctrl_reset | `ctrl_reset.unknown_outputs` | <= 0 | 0 | - | - | RTL in Icarus |
| ctrl_setup | `ctrl_flow.setup_slack_ns` | >= 0 ns | 21.17 | - | - | routed controller |
| ctrl_hold | `ctrl_flow.hold_slack_ns` | >= 0 ns | 0.104 | - | - | routed controller |
| ctrl_route | `ctrl_flow.route_violations` | <= 0 | 0 | - | - | routed controller |
| dac_line_prev | `dac_line.prev_uv` | <= 50 uV | 2 | 3 | 3 | schematic |
| dac_line_strobe | `dac_line.strobe_uv` | <= 20 uV | 0 | 1 | 1 | schematic |
| rbk_mux_settle | `rbk_mux.settle_mv` | <= 0.1 mV | 5e-06 | 1.443e-06 | 0.0003063 | schematic |
| rbk_mux_error | `rbk_mux.error_mv` | <= 1 mV | 0.04235 | 0.03032 | 0.1084 | schematic |
| rbk_mux_pm | `rbk_mux.pm_deg` | >= 60 deg | 71.34 | 72.58 | 67.09 | schematic |
| rbk_mux_step | `rbk_mux.overshoot_pct` | <= 10 % | 2.079 | 1.706 | 3.453 | schematic |
| rbk_mux_break | `rbk_mux.gap_ns` | >= 0 ns | 197.1 | 196.8 | 197 | schematic |
| rbk_mux_leak | `rbk_mux.leak_pa` | <= 1 pA | 0.09865 | 0.05937 | 0.3851 | schematic |
| rbk_mux_power | `rbk_mux.power_uw` | <= 20 uW | 1.84 | 1.24 | 2.441 | schematic |
| rbk_mux_vddd_off | `rbk_mux.vddd_off_on` | <= 0 | 0 | 0 | 0 | schematic |
| rbk_mux_vddd_drop | `rbk_mux.vddd_drop_on` | <= 0 | 0 | 0 | 0 | schematic |
| ibdist | `ibdist.err_pct` | <= 2.5 % | 0.007761 | 0.0008516 | 0.06017 | schematic |
| ibdist_samples | `ibdist.err_pct` | <= 2.5 % | 1.281 | - | - | schematic |
| ibdist_supply | `ibdist.idd_ua` | <= 50 uA | 47.5 | 47.5 | 47.53 | schematic |
| ibdist_compliance | `ibdist.compliance_pct` | <= 0.5 % | 0.000191 | 0.0002099 | 0.0001942 | schematic |
| en_park_low | `channel.vo_pre_min_v` | >= 0.4 V | 1.652 | 1.504 | 1.8 | extracted core |
| en_park_high | `channel.vo_pre_max_v` | <= 2.6 V | 1.664 | 1.516 | 1.812 | extracted core |
| en_rail | `channel.rail_ns` | <= 10 ns | 0 | 0 | 0 | extracted core |
| en_after_strobe | `channel.en_before_strobe` | <= 0 | 0 | 0 | 0 | extracted core |
| en_first | `channel.first_err_pct` | <= 5 % | 0.2126 | 0.2022 | 0.1904 | extracted core |
| en_park_low_lr | `channel_lr.vo_pre_min_v` | >= 0.4 V | 1.648 | 1.498 | 1.798 | extracted core |
| en_park_high_lr | `channel_lr.vo_pre_max_v` | <= 2.6 V | 1.738 | 1.552 | 1.869 | extracted core |
| en_first_lr | `channel_lr.first_err_pct` | <= 20 % | 2.692 | 12.34 | 8.503 | extracted core |
| step_inbuf | `inbuf_ac.overshoot_pct` | <= 10 % | 0.03203 | 0.01201 | 0.07605 | schematic |
| step_hamp | `hamp_step.overshoot_pct` | <= 10 % | 2.359 | 2.091 | 2.678 | extracted core |
| step_guard | `guard_ac.overshoot_pct` | <= 10 % | 0 | 0 | 0 | schematic |
| step_rbk | `rbk_ac.overshoot_pct` | <= 10 % | 2.298 | 1.37 | 3.989 | schematic |
| n_idle | `n_leak.idle_s` | >= 0.2 s | 8.017 | 10.36 | 0.5327 | extracted core |
| bias_outputs | `bias_dc.dev_pct` | <= 5 % | 0.8805 | 0.8813 | 2.081 | schematic |
| noise_hr | `noise.hr_pa` | <= 1000 pA | 103.1 | 99.89 | 141.6 | extracted core |
| noise_lr | `noise.lr_fa` | <= 100 fA | 10.69 | 10.16 | 12.35 | extracted core |
| noise_lr100 | `noise.lr100_fa` | <= 5 fA | 4.335 | 4.109 | 4.765 | extracted core |
| array_function_tt | `array.err_pct` | -5 to 5 % | 1.878 | - | - | extracted core |
| array_effect | `array.effect_pct` | -0.1 to 0.1 % | 0.02257 | - | - | extracted core |
| array_power | `array.power_mw` | <= 26.4 mW | 21.39 | - | - | extracted core |


The drawn blocks' own configurations gave the figures below in the same run, on the extracted layout.

| Configuration | Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| `gs_hamp` (7651 um2) | `hamp_dc.a0_db` | >= 80 dB | 98.8 | 99.6 | 95.9 |
| `gs_scquad` (15080 um2) | `scquad_arms.epsilon_pct` | <= 1.25 % | 0.0005 | 0.0013 | 0.0007 |
| `gs_scquad` | `scquad_arms.epsilon_pct`, 10 mismatch samples | <= 1.25 % | 0.372 (worst; least 0.007) | - | - |
| `gs_nol` (4502 um2) | `nol_gap.gap_min_ns` | >= 2 ns | 3.55 | 3.99 | 3.41 |
| `gs_nol` | `nol_gap.gap_max_ns` | <= 5 ns | 3.66 | 4.12 | 3.52 |
| `gs_nol` | `nol_gap.edge_ns` | <= 1 ns | 0.29 | 0.37 | 0.29 |
| `gs_nol` | `nol_gap.overlap_v` | <= 0.3 V | 0.107 | 0.107 | 0.106 |

At tt the low-range rows (`lr_error`, `fa500`) read 0 by construction. The trim and the measurement use
the same inputs at 3.3 V and 27 C, so the bench runs the deck once and prints `at_trim_conditions = 1`.
`hr_rout` runs its 20 mismatch samples at tt only. The four planted faults of
`signoff/gs_channel.toml` were caught (`bridge_b_one_unit` by `loop_pole_hi`, `ctrl_en_before_strobe` by
`ctrl_bench`, `quad_on_hold` by `model_agreement`, `ibdist_short_finger` by `ibdist`), and that of
`gs_scquad` by `scquad_epsilon`.

The array's transient, bench `array`, has a configuration of its own, `signoff/gs_array8.toml`, because
signoff starts a configuration's benches in the order of its rows, the locked rows first, and in
`signoff/gs_channel.toml` this run of about 17 CPU-minutes would start only after every channel bench.
Its rows run at tt. `make array_corners` runs the same deck at ss_cold and ff_hot and writes
`doc/records/array.csv` (datasheet section 12.4), where `array_function_tt` is not a limit: the untrimmed
gain of every corner is held by row `function` of the channel (15 %). The short array benches
(`dac_line`, `rbk_mux`, `ibdist`) run at every corner in `signoff/gs_channel.toml`.

The sign-off's step control follows each row's limit (design notes 21, 35 and 36). Every charge of a
switched circuit comes from an integrator on the bench's ammeter, a current-controlled source into a
capacitor on a node of its own, read at the two ends of each window, so that a figure follows the charge
that the solver moved and not its time points (test `tests/test_charge.py`). The point decks of all three
ranges run at `reltol=1e-3` with `vntol=1e-5`, and a deck that stops on a time step too small runs once
more at `reltol=1e-4`. `channel` runs at `6e-4`, `dac_line` at `3e-4` and `channel_lr` at `1e-4`. A high-range
point settles for three periods after EN and measures two, or settles for ten after a step of the
electrode's far end, and the high-range decks and the array cap the step at 2 ns, as does `power`. Each
of these settings moved its row's figure by less than a tenth of the row's limit against the tightest
setting tried. The noise rows are an estimate from `.noise` with the sampled kT/C of the arms and the
folded wideband noise of both amplifiers, since ngspice has no periodic noise analysis (datasheet section
6.1).

`signoff/pending` holds one unmet row, `ci_time`: the eight-core run took 32.9 minutes against 25, with
the array transient (1927 s of analysis) as its critical path, and no two-core run of the last commit
was made. It also lists the parts not yet built: the layouts of gs_hold, gs_inbuf,
gs_guard, gs_rbk, gs_bias, gs_ibdist and gs_rbkmux and the top levels of the channel and the array. Bench
`array` gives each side's VSSA its own 1 Ohm, as VDDA and VDDD have, and runs ELEC at VREF + 0.3 V. There
the bounce of VSSA under eight gs_nol reached VIN through the hold capacitor and gs_inbuf, and
`array_effect` read +0.54 %. 3 pF from VIN to VREF in gs_channel holds VIN to VREF at the clock edges and
also narrows the noise band of gs_inbuf, which the noise rows need now that they count the wideband noise
folded into the band (design notes 37 and 38). `make array_corners` on commit fe052f5 read -0.0005 % at
ss_cold and +0.078 % at ff_hot.

## Use

Two commands do all the set-up and checking. The first builds the drawn blocks and runs the whole channel
at the typical corner on their extracted layout, the second runs what CI runs: the unit tests of the
measurement scripts, the layout of the drawn blocks, then `signoff run` on every configuration in
`signoff/`, the channel on every core that `nproc` counts and the drawn blocks one after another beside it.

```
make sim
make test
```

`.ci/run` installs the packages that these need (make, patch, pytest, numpy, scipy, and KLayout's Python
module where the machine's `$PYTHON_EXE` lacks it), checks that signoff, ngspice, KLayout, Magic, netgen,
Icarus, Yosys, OpenROAD, the PDK and the flow are on the machine, and then calls `make test`. Six more targets are not
part of CI: `make layout` writes `build/gds/CELL.gds` for each script in `layout/`, `make pictures` draws
the layout pictures in `doc/`, `make crossings` runs each block's shortest bench at the crossing
corners (`signoff/crossings/crossings.toml`, recorded in `doc/crossings.rst`), `make sweeps` writes
the records in `doc/records/` and draws the datasheet's curves (it needs matplotlib, and takes the
model's parameters from the last `signoff run` of `signoff/gs_channel.toml`), and `make electrode` records
the high-range currents against the electrode's double layer (`signoff/sweeps/electrode.toml`), and
`make array_corners` runs the array transient at ss_cold and ff_hot and writes `doc/records/array.csv`.

## Tools

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off command, installed on the machine. Only its last line SIGNOFF PASS is a sign-off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`. |
| ngspice 45 | Every simulation, through `signoff` |
| KLayout 0.30 with its Python module | Layout scripts, DRC through `signoff`, layout pictures |
| Magic, netgen | Extraction and LVS, through `signoff` |
| IHP SG13G2 PDK in `$PDK_ROOT` | Devices sg13_hv_nmos, sg13_hv_pmos, cap_cmim and the standard cell sg13g2_buf_4, PCells of SG13_dev |
| Icarus Verilog 13 | The controller's testbench and reset test, the model, and the controller inside ngspice through d_cosim |
| Yosys with read_slang, OpenROAD-flow-scripts in `$FLOW_HOME` | The controller through the PDK's stock flow (`flow/ctrl_flow.sh`) |
| Python 3 with numpy and scipy, pytest | Trim, loop-map, model, noise and phase-margin scripts and their tests |
| matplotlib | The datasheet's curves (`make sweeps` and `make electrode` only, not CI) |

## Repository

| Folder | Contents |
|---|---|
| `cells/` | One subcircuit a file, and the top level `gs_channel.spice` |
| `benches/` | ngspice decks, the electrode and the bench surroundings of the channel |
| `scripts/` | Trim, current, loop-map and phase-margin commands, tested in `tests/` |
| `model/` | Real-number model `gs_channel.sv` with its testbenches, and the discrete-time map of the bridged loop |
| `rtl/` | The controller `gs_ctrl.sv`, its testbench and reset test in `rtl/tb/` |
| `flow/` | The controller's set-up of the stock OpenROAD flow and its script |
| `layout/` | One klayout.db script for each drawn block |
| `signoff/` | Configurations of the channel and of each drawn block, the copied limits, `pending`, the crossing runs |
| `doc/` | Datasheet, design notes, design review, crossing record, layout pictures, curves and their records in `doc/records/` |
| `tests/` | pytest tests, planted faults in `tests/faults/` |

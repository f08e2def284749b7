# crestrangepump

crestrangepump is a galvanostatic stimulation channel, hard IP for an electrochemical sensor-array chip on
IHP SG13G2 with sg13_hv devices at 3.3 V. It forces a bipolar electrode current from 10 pA to 1 uA through a
Howland current pump whose four resistors are 200 fF switched capacitors, each bridged by an equal
capacitor, so the loop settles in one clock period. The high range clocks the quad at 1 to 10 MHz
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

RESULTS_TABLE

## Use

Two commands do all the work. The first runs the whole channel at the typical corner, the second runs what
CI runs (the unit tests of the measurement scripts, then `signoff run` on every configuration in `signoff/`).

```
make sim
make test
```

`.ci/run` installs the packages that these need (make, patch, pytest, numpy, scipy) and then calls
`make test`.

## Tools

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off command, installed on the machine. Only its last line SIGNOFF PASS is a sign-off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`. |
| ngspice 45 | Every simulation, through `signoff` |
| IHP SG13G2 PDK in `$PDK_ROOT` | Devices sg13_hv_nmos, sg13_hv_pmos, cap_cmim, rppd and the standard cell sg13g2_buf_4 |
| Python 3 with numpy and scipy, pytest | Trim, loop-map and phase-margin scripts and their tests |

## Repository

| Folder | Contents |
|---|---|
| `cells/` | One subcircuit a file, and the top level `gs_channel.spice` |
| `benches/` | ngspice decks, the electrode and the bench surroundings of the channel |
| `scripts/` | Trim, current, loop-map and phase-margin commands, tested in `tests/` |
| `model/` | Discrete-time map of the bridged loop |
| `signoff/` | Configuration, the copied limits, `pending` |
| `doc/` | Datasheet, design notes, design review |
| `tests/` | pytest tests, planted faults in `tests/faults/` |

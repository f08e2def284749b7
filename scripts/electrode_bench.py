#!/usr/bin/env python3
# -----------------------------------------------------------------------------------------------------
# electrode_bench.py   High-range current against the electrode's double layer
# -----------------------------------------------------------------------------------------------------
"""electrode_bench.py prints the untrimmed +-0.5 V currents at 10 MHz with each double layer of LOADS, at
the corner's own supply and temperature, or nothing and exits 1 on any failure."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import channel_sim as sim  # noqa: E402
import trim  # noqa: E402
from spicedata import MeasurementError  # noqa: E402

FULL_SCALE = 1e-6
STEP = 0.5
RCT = 200e3
LOADS = [1e-9, 100e-12, 10e-12, 1e-12, 0.0]
TRIM_LOAD = 100e-12


def gain_error_pct(current_plus, current_minus, step=STEP, full_scale=FULL_SCALE):
    """Untrimmed gain error of the half difference of the +-step currents against full_scale, signed."""
    trim._finite(current_plus, current_minus)
    return ((current_plus - current_minus) / 2 / full_scale - 1) * 100


def trimmed_error_pct(current, volts, gain, offset, full_scale=FULL_SCALE, step=STEP):
    """Signed error of a current mapped through the trim line, against volts / step * full_scale."""
    trim._finite(current, volts, gain, offset)
    if volts == 0:
        raise MeasurementError("input is zero")
    corrected = (current - offset) / gain * (full_scale / step)
    return (corrected / (volts / step * full_scale) - 1) * 100


def load_figures(loads, currents):
    """Figures of the record: currents[k] = (plus, minus) of loads[k]. The trim is the line through the
    two currents with TRIM_LOAD, applied to the currents with every load."""
    if len(loads) != len(currents) or TRIM_LOAD not in loads:
        raise MeasurementError(f"{len(loads)} loads, {len(currents)} current pairs, trim load present: "
                               f"{TRIM_LOAD in loads}")
    trim_plus, trim_minus = currents[loads.index(TRIM_LOAD)]
    gain, offset = trim.two_point_fit(-STEP, trim_minus, STEP, trim_plus)
    figures = {"trim_gain_us": gain * 1e6, "trim_offset_na": offset * 1e9}
    for index, (capacitance, (plus, minus)) in enumerate(zip(loads, currents)):
        if plus <= 0 or minus >= 0:
            raise MeasurementError(f"load {index}: currents {plus:g} and {minus:g} A have the wrong signs")
        figures[f"cdl_{index}_pf"] = capacitance * 1e12
        figures[f"plus_{index}_ua"] = plus * 1e6
        figures[f"minus_{index}_ua"] = minus * 1e6
        figures[f"gain_err_{index}_pct"] = gain_error_pct(plus, minus)
        figures[f"trimmed_plus_{index}_pct"] = trimmed_error_pct(plus, STEP, gain, offset)
        figures[f"trimmed_minus_{index}_pct"] = trimmed_error_pct(minus, -STEP, gain, offset)
    return figures


def electrode(setting):
    # each sign from its own power-up with the double layer at its steady value, two runs at once
    currents, elec = [], []
    steady = FULL_SCALE * RCT
    for index, capacitance in enumerate(LOADS):
        pair, voltages = sim.measure(f"load_{index}", [STEP, -STEP], sim.HIGH, setting["header"],
                                     setting["netlist"], setting["folder"], setting["vdd"], setting["vddd"],
                                     split=True, elec_ic=[steady, -steady], double_layer=capacitance)
        currents.append(tuple(pair))
        elec.append(voltages)
    figures = load_figures(LOADS, currents)
    for index, (plus, minus) in enumerate(elec):
        figures[f"elec_plus_{index}_v"] = plus
        figures[f"elec_minus_{index}_v"] = minus
    return figures


def main(argv):
    if len(argv) != 1:
        print("usage: electrode_bench.py", file=sys.stderr)
        return 2
    return sim.print_figures("electrode", lambda: electrode(sim.corner_setting()))


if __name__ == "__main__":
    sys.exit(main(sys.argv))

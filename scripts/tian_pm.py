#!/usr/bin/env python3
# -----------------------------------------------------------------------------------------------------
# tian_pm.py   Phase margin from Tian probe runs
# -----------------------------------------------------------------------------------------------------
"""Reads every tian_CASE.txt in a run folder and prints pm_CASE_deg and the worst, pm_deg.

Each file holds frequency and the complex v(x), i(Vtian) of the voltage-injection run, then those of the
current-injection run. Tian's formula gives the return ratio T, positive real at low frequency for a
negative-feedback loop.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spicedata import MeasurementError, read_wrdata  # noqa: E402


def return_ratio(v1, i1, v2, i2):
    return -1.0 / (1.0 - 1.0 / (2.0 * (i1 * v2 - v1 * i2) + v1 + i2))


def phase_margin(frequency, loop_gain):
    """Smallest 180 + phase(T) over every downward unity crossing, phase unwrapped from the first point."""
    magnitude = np.abs(loop_gain)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if magnitude[0] <= 1.0:
        raise MeasurementError("loop gain is below 1 at the lowest frequency")
    if abs(phase[0]) > 90.0:
        raise MeasurementError(f"loop is not negative feedback at low frequency (phase {phase[0]:.0f} deg)")
    margins = []
    for index in range(len(frequency) - 1):
        if magnitude[index] >= 1.0 > magnitude[index + 1]:
            low, high = np.log10(magnitude[index]), np.log10(magnitude[index + 1])
            share = low / (low - high)
            margins.append(180.0 + phase[index] + share * (phase[index + 1] - phase[index]))
    if not margins:
        raise MeasurementError("loop gain never falls below 1 in the sweep")
    return min(margins)


def case_margin(path):
    frequency, (v1, i1, v2, i2) = read_wrdata(path, 4, complex_values=True)
    return phase_margin(frequency, return_ratio(v1, i1, v2, i2))


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    files = sorted(folder.glob("tian_*.txt"))
    if not files:
        print(f"tian_pm: no tian_*.txt in {folder}", file=sys.stderr)
        return 1
    margins = {}
    try:
        for path in files:
            margins[path.stem[len("tian_"):]] = case_margin(path)
    except MeasurementError as error:
        print(f"tian_pm: {error}", file=sys.stderr)
        return 1
    for case, margin in margins.items():
        print(f"pm_{case}_deg = {margin:.2f}")
    print(f"pm_deg = {min(margins.values()):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

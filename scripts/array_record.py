#!/usr/bin/env python3
# -----------------------------------------------------------------------------------------------------
# array_record.py   Record of the array bench at the outer corners
# -----------------------------------------------------------------------------------------------------
"""array_record.py [--collect] runs bench array of signoff/gs_array8.toml at ss_cold and ff_hot, both
at once, and writes doc/records/array.csv. Its rows hold at tt only, so signoff may report them missed
at these corners, and the record takes the figures as printed. With --collect it reads the runs already
in build/array/. On any failure nothing is written and the script exits 1."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from electrode_record import simulate, write_record  # noqa: E402
from spicedata import MeasurementError, read_values  # noqa: E402
from sweeps import run_folders  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/gs_array8.toml"
BENCH = "array"
CORNERS = ["ss_cold", "ff_hot"]
RECORD = ROOT / "doc" / "records" / "array.csv"
OUT = Path("build/array")
FIGURES = ["err_pct", "effect_pct", "power_mw", "power_one_mw", "err_one_pct", "current_one",
           *[f"current_{index}" for index in range(8)]]


def corner_row(corner, text):
    """The row of one corner from the bench's log, currents in uA. The largest error and array effect
    are worked out again from the eight currents and must match what the bench printed, within what the
    currents' six printed digits allow (0.002 % of full scale)."""
    values = dict(zip(FIGURES, read_values(text, FIGURES)))
    full_scale = 1e-6
    currents = [values[f"current_{index}"] for index in range(8)]
    errors = [(current / full_scale - 1) * 100 for current in currents]
    effects = [(current - values["current_one"]) / full_scale * 100 for current in currents]
    for name, found in (("err_pct", max(errors, key=abs)), ("effect_pct", max(effects, key=abs))):
        if abs(found - values[name]) > 2e-3:
            raise MeasurementError(f"{corner}: {name} printed {values[name]:g}, the currents give {found:g}")
    return [corner, round(values["err_pct"], 6), round(values["effect_pct"], 6), round(values["power_mw"], 6),
            round(values["power_one_mw"], 6), round(values["err_one_pct"], 6),
            *[round(current * 1e6, 9) for current in currents], round(values["current_one"] * 1e6, 9)]


COLUMNS = ["corner", "err_pct", "effect_pct", "power_mw", "power_one_mw", "err_one_pct",
           *[f"current_{index}_ua" for index in range(8)], "current_one_ua"]


def main(argv):
    parser = argparse.ArgumentParser(prog="array_record.py")
    parser.add_argument("--collect", action="store_true")
    options = parser.parse_args(argv[1:])
    try:
        with ThreadPoolExecutor(len(CORNERS)) as pool:
            runs = list(pool.map(lambda corner: simulate(corner, options.collect, CONFIG, BENCH, 1, OUT, True),
                                 CORNERS))
        rows = []
        for corner, (out, _) in zip(CORNERS, runs):
            folders = run_folders(out, BENCH)
            if corner not in folders:
                raise MeasurementError(f"{out}: no run at {corner}, found {', '.join(folders)}")
            rows.append(corner_row(corner, folders[corner]))
        write_record(RECORD, rows, [source for _, source in runs], COLUMNS, "scripts/array_record.py")
    except (MeasurementError, OSError, ValueError) as error:
        print(f"array: FAILED, {error}", file=sys.stderr)
        return 1
    print(f"array: written to {RECORD.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

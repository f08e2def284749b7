#!/usr/bin/env python3
# -----------------------------------------------------------------------------------------------------
# results_table.py   Results table of a sign-off run, per corner
# -----------------------------------------------------------------------------------------------------
"""results_table.py CONFIG RUN_FOLDER [--rst] prints, for every row of CONFIG (and the files that it
includes), its limit and its worst value at each corner, read from RUN_FOLDER/spec/values.csv. A row
without a value at any corner prints 'not run'. Markdown by default, RST list-table with --rst."""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ff_hot"]
SOURCES = {"schematic": "schematic", "layout": "extracted layout", "configured": "extracted core",
           "netlist": "extracted core"}
BENCH_SOURCES = {"ctrl_tb": "RTL in Icarus", "ctrl_reset": "RTL in Icarus", "ctrl_flow": "routed controller",
                 "model": "model against extracted core"}
# signoff's values table names the netlist kind only, so the benches that simulate no drawn block are listed
SCHEMATIC_BENCHES = {"hold", "rbk_trim", "inbuf_ac", "guard_ac", "rbk_ac", "bias_dc", "dac_line", "rbk_mux", "ibdist"}


def rows_of(config):
    """Every [[spec]] row of a configuration and of the files it includes, in order."""
    data = tomllib.loads(Path(config).read_text())
    rows = []
    include = data.get("include")
    for name in ([include] if isinstance(include, str) else include or []):
        rows += rows_of(ROOT / name)
    return rows + list(data.get("spec", []))


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: missing")
    with path.open() as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: not a values table")
        values = []
        for record in reader:
            try:
                values.append((record["row"], record["where"], float(record["value"]), record["netlist"]))
            except (TypeError, ValueError):
                raise ValueError(f"{path}: unparsed line {record}") from None
    return values


def margin(row, value):
    """Distance of value from the row's nearer limit, negative when the row is missed."""
    margins = []
    if "max" in row:
        margins.append(row["max"] - value)
    if "min" in row:
        margins.append(value - row["min"])
    if not margins:
        raise ValueError(f"row {row['name']} has no limit")
    return min(margins)


def worst_by_corner(row, values):
    """The value nearest to the limit at each corner, and the sources seen."""
    worst, sources = {}, set()
    for name, where, value, netlist in values:
        if name != row["name"]:
            continue
        corner = where.split()[0]
        bench = row["figure"].split(".")[0]
        if bench in BENCH_SOURCES:
            sources.add(BENCH_SOURCES[bench])
        elif netlist == "schematic" and bench not in SCHEMATIC_BENCHES:
            sources.add("extracted core")
        else:
            sources.add(SOURCES.get(netlist, netlist))
        if corner not in worst or margin(row, value) < margin(row, worst[corner]):
            worst[corner] = value
    return worst, sources


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "max" in row:
        return f"<= {row['max']:g}{unit}"
    return f">= {row['min']:g}{unit}"


def table(config, folder):
    values = read_values(Path(folder) / "spec" / "values.csv")
    lines = []
    for row in rows_of(config):
        worst, sources = worst_by_corner(row, values)
        cells = [f"{worst[corner]:.4g}" if corner in worst else "-" for corner in CORNERS]
        if not worst:
            cells = ["not run"] * len(CORNERS)
        lines.append([row["name"], f"`{row['figure']}`", limit_text(row), *cells,
                      ", ".join(sorted(sources)) or "-"])
    return lines


def main(argv):
    if len(argv) < 3:
        print("usage: results_table.py CONFIG RUN_FOLDER [--rst]", file=sys.stderr)
        return 2
    try:
        lines = table(argv[1], argv[2])
    except (OSError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    header = ["Row", "Figure", "Limit", *CORNERS, "Source"]
    if "--rst" in argv:
        print(".. list-table::\n   :header-rows: 1\n")
        for line in [header] + lines:
            print("   * - " + "\n     - ".join(cell.replace("`", "``") for cell in line))
    else:
        print("| " + " | ".join(header) + " |")
        print("|" + "---|" * len(header))
        for line in lines:
            print("| " + " | ".join(line) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

#!/usr/bin/env python3
# -----------------------------------------------------------------------------------------------------
# model_sweep.py   Sweeps of the real-number model in Icarus
# -----------------------------------------------------------------------------------------------------
"""model_sweep.py PARAMS SWEEP CSV

PARAMS is the model_params.json that bench model writes into its run folder. SWEEP is transfer (101
inputs over +-0.5 V at 10 MHz) or clock (+0.5 V and -0.5 V from 1 to 10 MHz in 1 MHz steps). CSV gets
one row a point: input_v, clock_hz, current_a, hold_v, elec_v."""

import csv
import json
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_bench  # noqa: E402
from spicedata import MeasurementError  # noqa: E402

SWEEP_SOURCES = ["model/sweep_tb.sv", "model/gs_channel.sv", "model/gs_electrode.sv"]
COLUMNS = ["input_v", "clock_hz", "current_a", "hold_v", "elec_v"]


def transfer_points(count=101, span=0.5, clock=10e6):
    return [(-span + 2 * span * index / (count - 1), clock) for index in range(count)]


def clock_points(inputs=(0.5, -0.5), clocks=tuple(1e6 * step for step in range(1, 11))):
    return [(volts, clock) for clock in clocks for volts in inputs]


SWEEPS = {"transfer": transfer_points, "clock": clock_points}


def read_parameters(path):
    """The parameters of a model_params.json, checked against the model's own names."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise MeasurementError(f"{path}: {error}") from None
    parameters = data.get("parameters") if isinstance(data, dict) else None
    if not isinstance(parameters, dict) or not parameters:
        raise MeasurementError(f"{path}: no parameters")
    unknown = sorted(set(parameters) - set(model_bench.PRINTED))
    if unknown:
        raise MeasurementError(f"{path}: unknown parameters {', '.join(unknown)}")
    for name, value in parameters.items():
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise MeasurementError(f"{path}: {name} is not a number")
    return parameters, float(data.get("vdd", 3.3))


def parse_points(text, expected):
    """Rows of the 'point = ...' lines that sweep_tb prints; all of the expected count, in order."""
    rows = []
    for line in text.splitlines():
        if not line.startswith("point = "):
            continue
        words = line.split()[2:]
        if len(words) != 6:
            raise MeasurementError(f"unparsed line: {line}")
        try:
            index, values = int(words[0]), [float(word) for word in words[1:]]
        except ValueError:
            raise MeasurementError(f"unparsed line: {line}") from None
        if index != len(rows):
            raise MeasurementError(f"point {index} out of order")
        rows.append(dict(zip(COLUMNS, values)))
    if len(rows) != expected:
        raise MeasurementError(f"{len(rows)} points printed, {expected} asked")
    return rows


def sweep(parameters, points, folder, vdd=3.3, randles=True, settle=5, periods=10):
    """Runs the model over (input, clock) points in folder and returns one row a point. Each point
    settles for settle CLK periods after EN and is measured over periods."""
    folder = Path(folder)
    points_file = folder / "points.txt"
    points_file.write_text("".join(f"{volts:.12g} {clock:.12g}\n" for volts, clock in points))
    binary = folder / "model_sweep"
    options = [f"-Psweep_tb.VDD={vdd:.12g}", f"-Psweep_tb.RANDLES={int(randles)}",
               f"-Psweep_tb.SETTLE={settle}", f"-Psweep_tb.PERIODS={periods}"]
    model_bench._compile(SWEEP_SOURCES, binary, defines=[model_bench.model_defines(parameters)], parameters=options)
    text = model_bench.run_vvp(binary, folder, [f"+points={points_file}"])
    return parse_points(text, len(points))


def write_csv(rows, path):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({name: f"{row[name]:.9g}" for name in COLUMNS})


def main(argv):
    if len(argv) != 4 or argv[2] not in SWEEPS:
        print(f"usage: model_sweep.py PARAMS {{{','.join(SWEEPS)}}} CSV", file=sys.stderr)
        return 2
    try:
        parameters, vdd = read_parameters(argv[1])
        with tempfile.TemporaryDirectory(prefix="model_sweep_") as folder:
            rows = sweep(parameters, SWEEPS[argv[2]](), folder, vdd)
        write_csv(rows, argv[3])
    except (MeasurementError, model_bench.sim.SimulationError, OSError) as error:
        print(f"model_sweep: {error}", file=sys.stderr)
        return 1
    print(f"points = {len(rows)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

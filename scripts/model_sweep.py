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
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import channel_sim as sim  # noqa: E402
from spicedata import MeasurementError  # noqa: E402

SWEEP_SOURCES = ["model/sweep_tb.sv", "model/gs_channel.sv", "model/gs_electrode.sv"]
COLUMNS = ["input_v", "clock_hz", "current_a", "hold_v", "elec_v"]
ROOT = Path(__file__).resolve().parent.parent

# printed name and scale of each model parameter
PRINTED = {"C_ARM": ("c_arm_ff", 1e15), "C_BRIDGE": ("c_bridge_ff", 1e15), "C_RATIO": ("c_ratio_ff", 1e15),
           "Q_OFFSET": ("q_offset_fc", 1e15), "POLE": ("pole", 1), "INBUF_GAIN": ("inbuf_gain", 1),
           "INBUF_OFFSET": ("inbuf_offset_mv", 1e3), "PEDESTAL": ("pedestal_mv", 1e3),
           "PEDESTAL_GAIN": ("pedestal_gain_mv_per_v", 1e3), "DROOP": ("droop_mv_per_ms", 1),
           "DROOP_GAIN": ("droop_gain_mv_per_ms_v", 1), "GUARD_OFFSET": ("guard_offset_mv", 1e3),
           "RBK_OFFSET": ("rbk_offset_mv", 1e3)}


def compile_model(sources, output, defines=(), parameters=()):
    command = ["iverilog", "-g2012", "-o", str(output), *defines, *parameters, *(str(ROOT / source) for source in sources)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0 or not Path(output).is_file():
        raise sim.SimulationError(f"iverilog failed (exit {done.returncode}): {(done.stderr or done.stdout).strip()[:400]}")


def model_defines(parameters):
    """The -D option that gives gs_channel its parameters in the testbenches."""
    return "-DMODEL_PARAMETERS=" + ",".join(f".{name}({value:.12g})" for name, value in sorted(parameters.items()))


def run_vvp(path, folder, arguments=()):
    done = subprocess.run(["vvp", "-n", str(path), *arguments], cwd=folder, capture_output=True, text=True)
    (Path(folder) / f"{Path(path).name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "$finish called" not in done.stdout + done.stderr:
        raise sim.SimulationError(f"vvp {Path(path).name} failed (exit {done.returncode})")
    return done.stdout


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
    unknown = sorted(set(parameters) - set(PRINTED))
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
    compile_model(SWEEP_SOURCES, binary, defines=[model_defines(parameters)], parameters=options)
    text = run_vvp(binary, folder, [f"+points={points_file}"])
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
    except (MeasurementError, sim.SimulationError, OSError) as error:
        print(f"model_sweep: {error}", file=sys.stderr)
        return 1
    print(f"points = {len(rows)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

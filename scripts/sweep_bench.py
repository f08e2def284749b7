#!/usr/bin/env python3
# -----------------------------------------------------------------------------------------------------
# sweep_bench.py   Transistor records for the datasheet's curves
# -----------------------------------------------------------------------------------------------------
"""One command per record: sweep_bench.py RECORD. Prints every point as 'name = value', or nothing and
exits 1 on any failure. Runs at the corner's own supply and temperature, untrimmed."""

import json
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import channel_sim as sim  # noqa: E402
import charge  # noqa: E402
import model_bench  # noqa: E402
import model_sweep  # noqa: E402
from spicedata import MeasurementError, read_values  # noqa: E402

FULL_SCALE = 1e-6
RCT = 200e3
TRANSFER_POINTS = 9
ELEC_POINTS = 7

FIRST_INPUTS = {"plus": 0.5, "minus": -0.5}
FIRST_PERIODS = 29
# the run lasts 31 periods after EN, one past the last window
FIRST = sim.Range("first", sim.HIGH.clock_hz, True, 20, 0, 11, sim.HIGH.options)

MODEL_POINTS = [(0.5, 10e6), (-0.5, 10e6), (0.0, 10e6)]
NOMINAL_GAIN = 10e6 * 200e-15


def transfer_inputs(count=TRANSFER_POINTS):
    return [-0.5 + index / (count - 1) for index in range(count)]


def elec_targets(count=ELEC_POINTS):
    return [-0.3 + 0.6 * index / (count - 1) for index in range(count)]


def local_rout_mohm(elec, currents):
    """Output resistance between neighbouring points, dV(ELEC)/dI with the sign that a resistor to
    ground would give (a current into ELEC that falls as ELEC rises is positive)."""
    if len(elec) != len(currents) or len(elec) < 2:
        raise ValueError("need at least two points of ELEC and current")
    values = []
    for index in range(len(elec) - 1):
        delta_i = currents[index + 1] - currents[index]
        if delta_i == 0:
            raise ValueError(f"no current change between points {index} and {index + 1}")
        values.append(-(elec[index + 1] - elec[index]) / delta_i / 1e6)
    return values


# -----------------------------------------------------------------------------------------------------
# records
# -----------------------------------------------------------------------------------------------------

def transfer(setting):
    inputs = transfer_inputs()
    currents, _ = sim.measure("transfer", inputs, sim.HIGH, setting["header"], setting["netlist"],
                              setting["folder"], setting["vdd"], setting["vddd"], elec_ic=-FULL_SCALE * RCT)
    figures = {}
    for index, (volts, current) in enumerate(zip(inputs, currents)):
        figures[f"input_{index}_v"] = volts
        figures[f"current_{index}_ua"] = current * 1e6
    return figures


def rout_elec(setting):
    # ELEC sits 1 kOhm * 1 uA plus the double layer's 0.2 V above the far end
    drop = FULL_SCALE * (RCT + 1e3)
    offsets = [target - drop for target in elec_targets()]
    currents, elec = sim.measure("rout_elec", [0.5] * len(offsets), sim.HIGH, setting["header"],
                                 setting["netlist"], setting["folder"], setting["vdd"], setting["vddd"],
                                 ce_offsets=offsets, elec_ic=FULL_SCALE * RCT)
    figures = {}
    for index, (volts, current) in enumerate(zip(elec, currents)):
        figures[f"elec_{index}_v"] = volts
        figures[f"current_{index}_ua"] = current * 1e6
    for index, value in enumerate(local_rout_mohm(elec, currents)):
        figures[f"rout_{index}_mohm"] = value
    return figures


# -----------------------------------------------------------------------------------------------------
# first periods after EN
# -----------------------------------------------------------------------------------------------------

def _replace_once(text, pattern, replacement):
    text, count = re.subn(pattern, replacement, text, flags=re.M)
    if count != 1:
        raise sim.SimulationError(f"deck has {count} lines matching {pattern}")
    return text


def first_periods_times(band=FIRST):
    """CLK start, EN and the start of the first charge window.

    channel_sim raises EN on a CLK rise, where gs_nol's start latch would race EN against CLK. EN is
    moved a quarter period into the CLK high half instead, so the quad starts on the next CLK rise. CLK
    starts with the strobe, as gs_ctrl starts it, so arms A and B have run for eleven periods at EN.
    """
    period = 1.0 / band.clock_hz
    enable = sim.RAMP + sim.EN_DELAY
    if abs(enable / period - round(enable / period)) > 1e-6:
        raise sim.SimulationError(f"EN of the channel deck at {enable:g} s is not on a CLK rise")
    clock = math.floor((sim.RAMP + sim.STROBE_DELAY) / period + 1e-6) * period
    return clock, enable + period / 4, enable + period, period


def first_periods_deck(setting, volts, band=FIRST, periods=FIRST_PERIODS):
    """The channel deck for one input, printing q_K_fc for the K-th CLK period after EN and the edges
    that place the windows."""
    clock, en, start, period = first_periods_times(band)
    vddd, edge = setting["vddd"], 1e-9
    text = sim.deck(setting["header"], setting["netlist"], [volts], band, setting["vdd"], vddd,
                    elec_ic=volts / 0.5 * FULL_SCALE * RCT, title=f"first periods after EN, {volts:+g} V")
    text = _replace_once(text, r"^Ven\s.*$", f"Ven      en_cmd     0 pwl(0 0 {en:.9g} 0 {en + edge:.9g} {vddd})")
    text = _replace_once(text, r"^Vclk\s.*$", f"Vclk     clk_cmd    0 pulse(0 {vddd} {clock:.9g} {edge} {edge} "
                                               f"{period / 2 - edge:.9g} {period:.9g})")
    text = _replace_once(text, r"^\.save v\(elec\) v\(q_am\)$", ".save v(elec) v(q_am) v(en) v(clk) v(xch.pd1)")

    lines = [f"meas tran en_rise when v(en)={vddd / 2:.6g} rise=1",
             f"meas tran clk_start when v(clk)={vddd / 2:.6g} rise=1 td={en:.9g}",
             f"meas tran pd1_start when v(xch.pd1)={setting['vdd'] / 2:.6g} rise=1 td={en:.9g}",
             "let en_rise_ns = en_rise * 1e9", "let clk_start_ns = clk_start * 1e9",
             "let pd1_start_ns = pd1_start * 1e9"]
    for index in range(1, periods + 1):
        begin = start + (index - 1) * period
        lines += [*charge.window_cards(f"q_{index}", "q_am", band.integrator_farads, begin, begin + period),
                  f"let q_{index}_fc = q_{index} * 1e15"]
    names = ["en_rise_ns", "clk_start_ns", "pd1_start_ns"] + [f"q_{index}_fc" for index in range(1, periods + 1)]
    lines += [f'echo "{name} = $&{name}"' for name in names]
    return _replace_once(text, r"^\.endc$", "\n".join(lines + [".endc"])), names


def check_first_start(values, band=FIRST):
    """Raises MeasurementError unless EN rose before the first window and the quad's first PD1 phase
    followed the CLK rise that opens it, within half a period."""
    _, en, start, period = first_periods_times(band)
    en_rise, clk_start, pd1_start = (values[name] * 1e-9 for name in ("en_rise_ns", "clk_start_ns", "pd1_start_ns"))
    broken = []
    if not en < en_rise < start:
        broken.append(f"EN at {en_rise * 1e9:.1f} ns, not between {en * 1e9:.1f} and {start * 1e9:.1f} ns")
    if abs(clk_start - start) > 0.05 * period:
        broken.append(f"first CLK rise at {clk_start * 1e9:.1f} ns, not at {start * 1e9:.1f} ns")
    if not clk_start < pd1_start < clk_start + period / 2:
        broken.append(f"first PD1 at {pd1_start * 1e9:.1f} ns, not in the half period after CLK")
    if broken:
        raise MeasurementError("first periods: " + "; ".join(broken))


def first_periods(setting):
    decks = {label: first_periods_deck(setting, volts) for label, volts in FIRST_INPUTS.items()}
    outputs = sim.run_together([(f"first_{label}", text) for label, (text, _) in decks.items()], setting["folder"])
    figures = {}
    for (label, volts), (_, names), output in zip(FIRST_INPUTS.items(), decks.values(), outputs):
        values = dict(zip(names, read_values(output, names)))
        check_first_start(values)
        figures[f"{label}_input_v"] = volts
        figures[f"{label}_en_to_start_ns"] = values["clk_start_ns"] - values["en_rise_ns"]
        figures[f"{label}_pd1_lag_ns"] = values["pd1_start_ns"] - values["clk_start_ns"]
        for index in range(1, FIRST_PERIODS + 1):
            figures[f"{label}_q_{index}_fc"] = values[f"q_{index}_fc"]
    return figures


# -----------------------------------------------------------------------------------------------------
# model at the corner's supply and temperature
# -----------------------------------------------------------------------------------------------------

def header_point(text):
    """Temperature and supply that a corner header sets."""
    temp = re.search(r"^\.temp\s+(\S+)", text, re.M)
    vdd = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", text, re.M)
    if not temp or not vdd:
        raise sim.SimulationError("header sets no .temp or no vdd")
    return float(temp[1]), float(vdd[1])


def model_gain_error(i_plus, i_minus, step=0.5, nominal=NOMINAL_GAIN):
    """Error of the transfer gain from the currents at +step and -step against nominal, in %."""
    return model_bench.gain_error_pct(model_bench.transfer_gain(i_plus, i_minus, 1.0, step), nominal)


def model_point(setting):
    temp, vdd = header_point(setting["header"])
    if abs(temp - setting["temp"]) > 1e-6 or abs(vdd - setting["vdd"]) > 1e-6:
        raise sim.SimulationError(f"header at {temp:g} C and {vdd:g} V, corner at {setting['temp']:g} C and "
                                  f"{setting['vdd']:g} V")
    parameters, blocks = model_bench.block_parameters(setting)
    folder = Path(setting["folder"])
    (folder / model_bench.PARAMETER_FILE).write_text(json.dumps({"vdd": vdd, "temp": temp, "parameters": parameters,
                                                                 "blocks": blocks}, indent=2) + "\n")
    rows = model_sweep.sweep(parameters, MODEL_POINTS, folder, vdd)
    i_plus, i_minus, i_zero = (row["current_a"] for row in rows)
    figures = {"temp_c": temp, "vdd_v": vdd,
               "gain_err_pct": model_gain_error(i_plus, i_minus),
               "i0_na": i_zero * 1e9, "i_plus_ua": i_plus * 1e6, "i_minus_ua": i_minus * 1e6}
    figures.update(model_bench.parameter_figures(parameters))
    return figures


RECORDS = {"transfer": transfer, "rout_elec": rout_elec, "first_periods": first_periods, "model_point": model_point}


def main(argv):
    if len(argv) != 2 or argv[1] not in RECORDS:
        print(f"usage: sweep_bench.py {{{','.join(RECORDS)}}}", file=sys.stderr)
        return 2
    return sim.print_figures(argv[1], lambda: RECORDS[argv[1]](sim.corner_setting()))


if __name__ == "__main__":
    sys.exit(main(sys.argv))

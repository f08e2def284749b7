#!/usr/bin/env python3
# -----------------------------------------------------------------------------------------------------
# model_bench.py   Real-number model against the transistor channel
# -----------------------------------------------------------------------------------------------------
"""The model bench: the model's parameters from block runs at the corner, a transistor run of the
channel for each sign, the model in Icarus with the same sequence, and the error of the model's
untrimmed high-range gain. Prints its figures, or nothing and exits 1."""

import json
import math
import os
import sys
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parent), str(Path(__file__).resolve().parent.parent / "model")]
import channel_sim as sim  # noqa: E402
import loop_bench  # noqa: E402
import model_sweep  # noqa: E402
from spicedata import MeasurementError, read_values  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
PARAMETER_FILE = "model_params.json"

STEP = 0.5
CLOCK_HZ = 10e6


# -----------------------------------------------------------------------------------------------------
# sequence
# -----------------------------------------------------------------------------------------------------
# Each sign runs the channel point deck of the trim benches from power-up: SAMPLE for 1 us, EN 0.1 us
# later, three periods to settle and a window of two, the charge taken by the deck's integrator. The
# double layer starts discharged, as in the model's electrode. The model runs the same sequence in
# model/sweep_tb.sv.
BAND = sim.HIGH
SETTLE_PERIODS = BAND.settle_periods
WINDOW_PERIODS = BAND.measure_periods


def transfer_gain(q_plus, q_minus, window, step=STEP):
    """(I+ - I-) / 2 / step from the charges over two windows of the same length (S), or from the
    currents with a window of 1."""
    if window <= 0:
        raise MeasurementError("window is not positive")
    gain = (q_plus - q_minus) / 2 / window / step
    if not math.isfinite(gain) or gain <= 0:
        raise MeasurementError(f"transfer gain {gain:g} S is not positive: {q_plus:g} and {q_minus:g}")
    return gain


def gain_error_pct(model_gain, transistor_gain):
    """Signed error of the model's gain against the transistors', in %."""
    if transistor_gain <= 0 or model_gain <= 0:
        raise MeasurementError("a gain is not positive")
    return (model_gain / transistor_gain - 1) * 100


# -----------------------------------------------------------------------------------------------------
# parameters from block runs
# -----------------------------------------------------------------------------------------------------

def _figure(group, name, label):
    try:
        value = float(group[name])
    except (KeyError, TypeError, ValueError):
        raise MeasurementError(f"{label}: no figure {name}") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{label}: {name} is not finite")
    return value


def model_parameters(arms, bridge, pole, followers, hold):
    """Model parameters (SI) from the block figures.

    arms: switched capacitance of arms a to d (F), as scquad_arms measures them
    bridge: bridge capacitance of arm C (F)
    pole: the loop map's largest pole in the high range
    followers: errors of the followers' outputs against their inputs in mV, inbuf_minus_mv, inbuf_mid_mv and
    inbuf_plus_mv at VREF-0.5, VREF and VREF+0.5 V, guard_mid_mv and rbk_mid_mv at VREF
    hold: ped1_mv, ped2_mv (at VREF+0.5 and VREF-0.5), drift1_mv, drift2_mv over hold_s seconds
    """
    arm = {name: _figure(arms, name, "quad arms") for name in "abcd"}
    for name, value in arm.items():
        if value <= 0:
            raise MeasurementError(f"switched capacitance of arm {name} is not positive")
    bridge = _figure({"bridge": bridge}, "bridge", "loop map")
    if bridge <= 0:
        raise MeasurementError("bridge capacitance is not positive")
    pole = _figure({"pole": pole}, "pole", "loop map")
    if not 0 <= pole < 1:
        raise MeasurementError(f"loop pole {pole:g} is outside 0 to 1")
    buffer = {name: _figure(followers, name, "followers")
              for name in ("inbuf_minus_mv", "inbuf_mid_mv", "inbuf_plus_mv", "guard_mid_mv", "rbk_mid_mv")}
    held = {name: _figure(hold, name, "hold") for name in ("ped1_mv", "ped2_mv", "drift1_mv", "drift2_mv", "hold_s")}
    if held["hold_s"] <= 0:
        raise MeasurementError("hold time is not positive")
    inbuf_gain = 1 + (buffer["inbuf_plus_mv"] - buffer["inbuf_minus_mv"]) * 1e-3 / (2 * STEP)
    if not 0.5 < inbuf_gain < 1.5:
        raise MeasurementError(f"input buffer gain {inbuf_gain:g} is no follower's")
    droop_plus = held["drift1_mv"] * 1e-3 / held["hold_s"]
    droop_minus = held["drift2_mv"] * 1e-3 / held["hold_s"]
    return {"C_ARM": arm["c"],
            "C_BRIDGE": bridge,
            "C_RATIO": (arm["b"] * arm["c"] - arm["a"] * arm["d"]) / arm["b"],
            "Q_OFFSET": 0.0,
            "POLE": pole,
            "INBUF_GAIN": inbuf_gain,
            "INBUF_OFFSET": buffer["inbuf_mid_mv"] * 1e-3,
            "PEDESTAL": (held["ped1_mv"] + held["ped2_mv"]) / 2 * 1e-3,
            "PEDESTAL_GAIN": (held["ped1_mv"] - held["ped2_mv"]) / (2 * STEP) * 1e-3,
            "DROOP": (droop_plus + droop_minus) / 2,
            "DROOP_GAIN": (droop_plus - droop_minus) / (2 * STEP),
            "GUARD_OFFSET": buffer["guard_mid_mv"] * 1e-3,
            "RBK_OFFSET": buffer["rbk_mid_mv"] * 1e-3}


def _deck_from_bench(path, setting, stdcells=False):
    """A bench deck of benches/ with the corner's header and netlist after its title line."""
    lines = (ROOT / path).read_text().splitlines()
    includes = [setting["header"], f'.include "{setting["netlist"]}"']
    if stdcells:
        includes.append(f'.include "{os.environ["PDK_ROOT"]}/{STDCELLS}"')
    return "\n".join([lines[0], *includes, *lines[1:], ""])


def quad_arms(setting):
    text = sim.run("arms", _deck_from_bench("benches/scquad_arms.spice", setting), setting["folder"])
    values = read_values(text, [f"c_arm_{arm}_ff" for arm in "abcd"])
    return {arm: value * 1e-15 for arm, value in zip("abcd", values)}


HOLD_SECONDS = 256e-6


def hold_figures(setting):
    text = sim.run("hold", _deck_from_bench("benches/hold.spice", setting, stdcells=True), setting["folder"])
    names = ["ped1_mv", "ped2_mv", "drift1_mv", "drift2_mv"]
    figures = dict(zip(names, read_values(text, names)))
    figures["hold_s"] = HOLD_SECONDS
    return figures


def followers_deck(header, netlist, vdd, vddd):
    vref = vdd / 2
    lines = ["* model parameters: input buffer, guard and readback followers", header, f'.include "{netlist}"',
             f"Vdda vdda 0 {vdd}", f"Vddd vddd 0 {vddd}", f"Vrange range 0 {vddd}",
             "Ibias vdda ibias 5u", "Ribias vdda ibias 100meg", "Cibias vdda ibias 1p",
             "Xbias ibias range ib_inbuf ib_hamp ib_guard ib_rbk vdda vddd 0 gs_bias",
             "XLh ib_hamp ib_hamp 0 0 sg13_hv_nmos w=2u l=1u",
             f"Vin in 0 {vref}",
             "Xinbuf in vin vin ib_inbuf vdda 0 gs_inbuf", "Cvin vin 0 0.5p",
             "Xguard in guard guard ib_guard vdda 0 gs_guard", "Cguard guard 0 20p",
             "Xrbk in rbk rbk ib_rbk vdda 0 gs_rbk", "Crbk rbk 0 10p",
             f".dc Vin {vref - STEP:.9g} {vref + STEP * 1.5:.9g} {STEP:.9g}", ".control", "run"]
    # each output as its error in mV against its input, since echo keeps six digits
    for index, label in enumerate(("minus", "mid", "plus")):
        for node in ("vin", "guard", "rbk"):
            name = f"{'inbuf' if node == 'vin' else node}_{label}_mv"
            lines += [f"let {name} = (v({node})[{index}] - v(in)[{index}]) * 1e3", f'echo "{name} = $&{name}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def followers(setting):
    deck = followers_deck(setting["header"], setting["netlist"], setting["vdd"], setting["vddd"])
    text = sim.run("followers", deck, setting["folder"])
    names = ["inbuf_minus_mv", "inbuf_mid_mv", "inbuf_plus_mv", "guard_mid_mv", "rbk_mid_mv"]
    return dict(zip(names, read_values(text, names)))


def loop_pole(setting):
    amplifier, caps = loop_bench.measure(setting)
    figures = loop_bench.figures(amplifier, caps)
    return figures["pole_hi"], figures["settle_hi"], caps[0]["c"]


def block_parameters(setting):
    arms = quad_arms(setting)
    pole, settle, bridge = loop_pole(setting)
    buffers = followers(setting)
    hold = hold_figures(setting)
    parameters = model_parameters(arms, bridge, pole, buffers, hold)
    blocks = {**{f"c_arm_{arm}_ff": value * 1e15 for arm, value in arms.items()}, "bridge_c_ff": bridge * 1e15,
              "pole_hi": pole, "settle_hi": settle, **{key: value for key, value in hold.items() if key != "hold_s"},
              **buffers}
    return parameters, blocks


# -----------------------------------------------------------------------------------------------------
# transistor and model runs
# -----------------------------------------------------------------------------------------------------

def transistor_run(setting):
    """Currents (A) and mean V(ELEC) of +STEP and -STEP, each from its own power-up, both runs at once."""
    currents, elec = sim.measure("channel", [STEP, -STEP], BAND, setting["header"], setting["netlist"],
                                 setting["folder"], setting["vdd"], setting["vddd"], split=True)
    return {"i_plus": currents[0], "i_minus": currents[1], "elec_plus": elec[0], "elec_minus": elec[1]}


def model_run(parameters, folder, vdd):
    """Currents (A), HOLD and mean V(ELEC) of the model at +STEP and -STEP, sequence as transistor_run."""
    rows = model_sweep.sweep(parameters, [(STEP, CLOCK_HZ), (-STEP, CLOCK_HZ)], folder, vdd,
                             settle=SETTLE_PERIODS, periods=WINDOW_PERIODS)
    plus, minus = rows
    return {"i_plus": plus["current_a"], "i_minus": minus["current_a"], "hold_plus": plus["hold_v"],
            "hold_minus": minus["hold_v"], "elec_plus": plus["elec_v"], "elec_minus": minus["elec_v"]}


# -----------------------------------------------------------------------------------------------------
# bench
# -----------------------------------------------------------------------------------------------------

def compare(setting):
    parameters, blocks = block_parameters(setting)
    folder = Path(setting["folder"])
    (folder / PARAMETER_FILE).write_text(json.dumps({"corner": os.environ.get("SIGNOFF_CORNER", ""),
                                                     "vdd": setting["vdd"], "temp": setting["temp"],
                                                     "parameters": parameters, "blocks": blocks}, indent=2) + "\n")
    transistor = transistor_run(setting)
    model = model_run(parameters, folder, setting["vdd"])
    g_transistor = transfer_gain(transistor["i_plus"], transistor["i_minus"], 1.0)
    g_model = transfer_gain(model["i_plus"], model["i_minus"], 1.0)
    error = gain_error_pct(g_model, g_transistor)
    nominal = CLOCK_HZ * 200e-15
    figures = {"gain_err_pct": abs(error), "gain_err_signed_pct": error,
               "gain_model_us": g_model * 1e6, "gain_transistor_us": g_transistor * 1e6,
               "gain_transistor_err_pct": (g_transistor / nominal - 1) * 100,
               "i_plus_ua": transistor["i_plus"] * 1e6, "i_minus_ua": transistor["i_minus"] * 1e6,
               "model_i_plus_ua": model["i_plus"] * 1e6, "model_i_minus_ua": model["i_minus"] * 1e6,
               "model_hold_plus_v": model["hold_plus"], "model_hold_minus_v": model["hold_minus"],
               "elec_plus_v": transistor["elec_plus"], "elec_minus_v": transistor["elec_minus"],
               "model_elec_plus_v": model["elec_plus"], "model_elec_minus_v": model["elec_minus"]}
    figures.update(parameter_figures(parameters))
    figures.update({f"block_{name}": value for name, value in blocks.items()})
    return figures


def parameter_figures(parameters):
    printed = model_sweep.PRINTED
    return {f"model_{printed[name][0]}": value * printed[name][1] for name, value in parameters.items()}


def main(argv):
    return sim.print_figures("model", lambda: compare(sim.corner_setting()))


if __name__ == "__main__":
    sys.exit(main(sys.argv))

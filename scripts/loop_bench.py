#!/usr/bin/env python3
# -----------------------------------------------------------------------------------------------------
# loop_bench.py   Transistor parameters and figures of the loop map
# -----------------------------------------------------------------------------------------------------
"""The loop_dt bench: amplifier and node capacitances from transistor runs at the corner, then the
one-period map of model/loop_dt.py in both ranges. Prints its figures, or nothing and exits 1."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path[:0] = [str(Path(__file__).resolve().parent), str(Path(__file__).resolve().parent.parent / "model")]
import channel_sim as sim  # noqa: E402
import loop_dt  # noqa: E402
from spicedata import MeasurementError, read_values, read_wrdata  # noqa: E402

PROBE_HZ = 100e3
# VO carries two bridges and, in P2, two switched capacitors, plus the wire between blocks
VO_LOAD = "810f"
STATES = {"p1": (1, 0), "p2": (0, 1), "gap": (0, 0)}
NODES = ("vin", "vref", "n", "elec", "vo")
RESISTIVE_LOADS = {"300k": 300e3, "30g": 30e9}


def fit_two_pole(frequency, gain):
    """DC gain, dominant and second pole (Hz) of a response, from its low-frequency gain and its unity crossing."""
    magnitude = np.abs(gain)
    phase = np.unwrap(np.angle(gain))
    dc_gain = magnitude[0]
    if dc_gain <= 1:
        raise MeasurementError("amplifier gain is below 1 at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise MeasurementError("amplifier gain never falls below 1")
    index = below[0]
    share = math.log(magnitude[index - 1]) / (math.log(magnitude[index - 1]) - math.log(magnitude[index]))
    unity = math.exp(math.log(frequency[index - 1]) + share * (math.log(frequency[index]) - math.log(frequency[index - 1])))
    lag = -(phase[index - 1] + share * (phase[index] - phase[index - 1]) - phase[0])
    if not 0 < lag < math.pi:
        raise MeasurementError(f"phase lag at unity gain of {math.degrees(lag):.0f} deg fits no two-pole amplifier")
    pole_1 = unity / dc_gain
    for _ in range(20):
        second = lag - math.atan(unity / pole_1)
        if second <= 0:
            raise MeasurementError("phase at unity gain leaves no second pole")
        pole_2 = unity / math.tan(second)
        pole_1 = unity / math.sqrt(dc_gain ** 2 / (1 + (unity / pole_2) ** 2) - 1)
    return dc_gain, pole_1, pole_2


def capacitances(rows):
    """Bridges, switched capacitors and island parasitics from the capacitance rows of N and ELEC.

    rows[state][island][node] is the capacitance (F) between an excited island and a driven node, the
    island's own entry being its total.
    """
    gap = rows["gap"]
    bridge = {"a": gap["n"]["vref"], "b": gap["n"]["vo"], "c": gap["elec"]["vin"], "d": gap["elec"]["vo"]}
    switched = {"a": rows["p2"]["n"]["n"] - gap["n"]["n"], "b": rows["p1"]["n"]["n"] - gap["n"]["n"],
                "c": rows["p2"]["elec"]["elec"] - gap["elec"]["elec"], "d": rows["p1"]["elec"]["elec"] - gap["elec"]["elec"]}
    parasitic_n = gap["n"]["n"] - bridge["a"] - bridge["b"]
    parasitic_elec = gap["elec"]["elec"] - bridge["c"] - bridge["d"]
    for name, value in list(bridge.items()) + list(switched.items()):
        if value <= 0:
            raise MeasurementError(f"capacitance of arm {name} is not positive")
    return bridge, switched, parasitic_n, parasitic_elec


def epsilon_pct(switched):
    mean = sum(switched.values()) / 4
    return ((switched["a"] + switched["d"]) - (switched["b"] + switched["c"])) / mean * 100


# -----------------------------------------------------------------------------------------------------
# transistor decks
# -----------------------------------------------------------------------------------------------------

def _bias_lines(vdd, vddd, range_high):
    return [f"Vdda vdda 0 {vdd}", f"Vddd vddd 0 {vddd}", f"Vrange range 0 {vddd if range_high else 0}",
            "Ibias vdda ibias 5u", "Ribias vdda ibias 100meg", "Cibias vdda ibias 1p",
            "Xbias ibias range ib_inbuf ib_hamp ib_guard ib_rbk vdda vddd 0 gs_bias"]


def amplifier_deck(header, netlist, vdd, vddd, range_high):
    lines = ["* loop map: open-loop gain of gs_hamp", header, f'.include "{netlist}"',
             *_bias_lines(vdd, vddd, range_high),
             f"Vinp inp 0 dc {vdd / 2} ac 1",
             "Xamp inp inn out ib_hamp vdda 0 gs_hamp",
             f"Cload out 0 {VO_LOAD}",
             # DC feedback only: 1 GOhm and 1 F hold the input at the output's DC level
             "Rdc out inn 1g", "Cdc inn 0 1",
             ".ac dec 40 1 10g", ".control", "run", "wrdata amp.txt v(out)", ".endc", ".end", ""]
    return "\n".join(lines)


def capacitance_deck(header, netlist, vdd, vddd, state, island):
    phase_1, phase_2 = STATES[state]
    lines = ["* loop map: capacitances of N and ELEC", header, f'.include "{netlist}"',
             *_bias_lines(vdd, vddd, True),
             f"Vp1 p1 0 {vdd * phase_1}", f"Vp1b p1b 0 {vdd * (1 - phase_1)}",
             f"Vp2 p2 0 {vdd * phase_2}", f"Vp2b p2b 0 {vdd * (1 - phase_2)}"]
    for node in NODES:
        lines.append(f"V{node} {node} 0 dc {vdd / 2} ac {1 if node == island else 0}")
    lines += ["Xquad vin vref n elec vo p1 p1b p2 p2b p1 p1b p2 p2b p1 p1b p2 p2b vdda 0 gs_scquad",
              "Xamp elec n amp_out ib_hamp vdda 0 gs_hamp", f"Camp amp_out 0 {VO_LOAD}",
              "Xguard elec guard guard ib_guard vdda 0 gs_guard", "Cguard guard 0 20p",
              "Xrbk elec rbk rbk ib_rbk vdda 0 gs_rbk", "Crbk rbk 0 10p",
              # wire between blocks, as in the top level
              "Cw_n n 0 10f", "Cw_elec elec 0 10f",
              # top plates float in the gap, so every node gets 10 TOhm to ground for the operating point
              ".options rshunt=1e13",
              f".ac lin 1 {PROBE_HZ} {PROBE_HZ}", ".control", "run"]
    for node in NODES:
        lines += [f"let c_{node} = -imag(i(v{node})) / (2 * pi * {PROBE_HZ})", f'echo "c_{node} = $&c_{node}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def quad_capacitances(setting):
    """Bridges, switched capacitors and island parasitics of the quad from the capacitance decks."""
    folder, netlist, header = setting["folder"], setting["netlist"], setting["header"]
    rows = {}
    for state in STATES:
        rows[state] = {}
        for island in ("n", "elec"):
            deck = capacitance_deck(header, netlist, setting["vdd"], setting["vddd"], state, island)
            text = sim.run(f"cap_{state}_{island}", deck, folder)
            values = read_values(text, [f"c_{node}" for node in NODES])
            # the excited node's own current is its total; the others see the coupling with opposite sign
            rows[state][island] = {node: (value if node == island else -value) for node, value in zip(NODES, values)}
    return capacitances(rows)


def measure(setting):
    amplifier = {}
    for label, range_high in (("full", True), ("quarter", False)):
        deck = amplifier_deck(setting["header"], setting["netlist"], setting["vdd"], setting["vddd"], range_high)
        sim.run(f"amp_{label}", deck, setting["folder"])
        frequency, (gain,) = read_wrdata(Path(setting["folder"]) / "amp.txt", 1, complex_values=True)
        amplifier[label] = fit_two_pole(frequency, gain)
    return amplifier, quad_capacitances(setting)


def figures(amplifier, caps):
    bridge, switched, parasitic_n, parasitic_elec = caps
    result = {}
    for label, clock, bias in (("hi", 10e6, "full"), ("lo", 500.0, "quarter")):
        dc_gain, pole_1, pole_2 = amplifier[bias]
        loop = loop_dt.Loop(switched=switched, bridge=bridge, parasitic_n=parasitic_n,
                            parasitic_elec=parasitic_elec, dc_gain=dc_gain, pole_1=pole_1, pole_2=pole_2, clock=clock)
        result[f"pole_{label}"] = float(abs(loop_dt.poles(loop)[0]))
        result[f"settle_{label}"] = loop_dt.settle_periods(loop)
        for name, resistance in RESISTIVE_LOADS.items():
            loop.load = resistance
            result[f"pole_{label}_{name}"] = float(abs(loop_dt.poles(loop)[0]))
        result[f"amp_gain_db_{bias}"] = 20 * math.log10(dc_gain)
        result[f"amp_pole2_mhz_{bias}"] = pole_2 / 1e6
    # The AC reading of a switched capacitance loses its top plate's coupling to the node where it is read,
    # which differs between the drawn arms, so its epsilon is printed apart from that of bench scquad_arms.
    for arm in "abcd":
        result[f"cap_ac_{arm}_ff"] = switched[arm] * 1e15
        result[f"bridge_{arm}_ff"] = bridge[arm] * 1e15
    result["epsilon_ac_pct"] = epsilon_pct(switched)
    result["parasitic_n_ff"] = parasitic_n * 1e15
    result["parasitic_elec_ff"] = parasitic_elec * 1e15
    result["elec_net_load_ff"] = (parasitic_elec - parasitic_n) * 1e15
    return result


def main(argv):
    # numpy's LinAlgError is a ValueError, so a singular map fails the bench too
    return sim.print_figures("loop_dt", lambda: figures(*measure(sim.corner_setting())))


if __name__ == "__main__":
    sys.exit(main(sys.argv))

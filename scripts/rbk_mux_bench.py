#!/usr/bin/env python3
# -----------------------------------------------------------------------------------------------------
# rbk_mux_bench.py   Readback multiplexer bench of the array
# -----------------------------------------------------------------------------------------------------
"""The rbk_mux bench: slot settling, break before make, power, phase margin, step, leakage, the gates'
state without VDDD and the trimmed readback error through gs_rbkmux. Prints its figures, or nothing and
exits 1 on any failure."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import channel_sim as sim  # noqa: E402
import charge  # noqa: E402
import tian_pm  # noqa: E402
import trim_bench  # noqa: E402
from spicedata import MeasurementError, read_values, read_wrdata  # noqa: E402

CHANNELS = 8
SLOT = 32e-6
BREAK = 100e-9
CONVERT = 1e-6
LEAD = 2e-6
SLOTS = 8
EDGE = 1e-9
SWING = 1.0
LOAD = "10p"
# A gate conducts nothing while its NMOS gate is within 0.3 V of VSSA and its PMOS gate within 0.3 V of
# VDDA, because RBK never comes closer than that to a rail.
OFF_MARGIN = 0.3
STEP = 0.05
STEP_TIME = 100e-9
PM_CASES = {"mid": 0.0, "low": -SWING, "high": SWING}

# VDDA without VDDD, and VDDD falling while a channel is selected
OFF_RAMP = 5e-6
OFF_SETTLE = 1e-6
OFF_HOLD = 4e-6
DROP_CHANNEL = 3
DROP_AT = 2e-6
DROP_FALL = 100e-9


# -----------------------------------------------------------------------------------------------------
# arithmetic
# -----------------------------------------------------------------------------------------------------

def channel_level(channel, vdd):
    """Neighbouring channels sit 2 V apart, so every new selection is a 2 V step."""
    return vdd / 2 + (SWING if channel % 2 else -SWING)


def slot_plan(slots=SLOTS):
    """Start of each slot, its channel, and its CONVERT time. The last channel is selected before the
    first slot, as at the end of the previous frame."""
    return [{"start": LEAD + index * SLOT, "channel": index % CHANNELS,
             "convert": LEAD + (index + 1) * SLOT - CONVERT} for index in range(slots)]


def rsel_points(channel, plan, vddd):
    """PWL corners of RSEL[channel]: high for each of its slots less BREAK at each end."""
    last = (plan[0]["channel"] - 1) % CHANNELS
    level = vddd if channel == last else 0.0
    points = [(0.0, level)]
    if channel == last:
        fall = plan[0]["start"] - BREAK
        points += [(fall, vddd), (fall + EDGE, 0.0)]
    for slot in plan:
        if slot["channel"] != channel:
            continue
        rise, fall = slot["start"] + BREAK, slot["start"] + SLOT - BREAK
        points += [(rise, 0.0), (rise + EDGE, vddd), (fall, vddd), (fall + EDGE, 0.0)]
    return points


def _check_time(time):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
        raise MeasurementError("time does not rise")
    return time


def value_at(time, wave, instant):
    time = _check_time(time)
    if not time[0] <= instant <= time[-1]:
        raise MeasurementError(f"{instant:.9g} s lies outside the run")
    return float(np.interp(instant, time, wave))


def settle_error(time, line, outputs, plan):
    """Largest |V(RBK) at CONVERT - V(RBKk) at the start of the slot|, RBKk the selected channel's output.

    The reference is taken while both gates are off, because once the gate closes the 10 pF line kicks
    the buffer's output along with RBK, and a comparison at CONVERT would cancel a slow recovery. The
    output before the gate closes holds the buffer's offset at its own level, which its input would not.
    """
    if len(outputs) != CHANNELS:
        raise MeasurementError(f"{len(outputs)} channel outputs, expected {CHANNELS}")
    return max(abs(value_at(time, line, slot["convert"]) - value_at(time, outputs[slot["channel"]], slot["start"]))
               for slot in plan)


def smallest_step(time, line, plan):
    """Smallest change of V(RBK) between consecutive CONVERT points."""
    values = [value_at(time, line, slot["convert"]) for slot in plan]
    if len(values) < 2:
        raise MeasurementError("fewer than two slots")
    return min(abs(second - first) for first, second in zip(values, values[1:]))


def gate_drive(sel, sel_b, vdd):
    """The larger gate drive of a transmission gate, each counted from its device's off rail."""
    return np.maximum(np.asarray(sel, dtype=float), vdd - np.asarray(sel_b, dtype=float))


def _crossings(time, wave, level):
    """Times where wave crosses level, linearly interpolated, and the direction of each (+1 up)."""
    above = wave > level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        share = (level - wave[index]) / (wave[index + 1] - wave[index])
        found.append((time[index] + share * (time[index + 1] - time[index]), 1 if above[index + 1] else -1))
    return found


def break_gap(time, old_drive, new_drive, boundary, window=1e-6, level=OFF_MARGIN):
    """Time from the old gate's last fall below level to the new gate's first rise above it, within
    window of the slot boundary. Negative when both gates conduct at once."""
    time = _check_time(time)
    inside = (time >= boundary - window) & (time <= boundary + window)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"no run around {boundary:.9g} s")
    span = time[inside]
    old, new = np.asarray(old_drive, dtype=float)[inside], np.asarray(new_drive, dtype=float)[inside]
    if not (old[0] > level and old[-1] < level):
        raise MeasurementError(f"old gate does not open around {boundary:.9g} s")
    if not (new[0] < level and new[-1] > level):
        raise MeasurementError(f"new gate does not close around {boundary:.9g} s")
    opened = [moment for moment, direction in _crossings(span, old, level) if direction < 0][-1]
    closed = [moment for moment, direction in _crossings(span, new, level) if direction > 0][0]
    return closed - opened


def gates_on(time, sel, sel_b, vdd, start, stop):
    """Channels whose gate drive rises above OFF_MARGIN anywhere from start to stop."""
    time = _check_time(time)
    if len(sel) != CHANNELS or len(sel_b) != CHANNELS:
        raise MeasurementError(f"{len(sel)} sel and {len(sel_b)} sel_b waves, expected {CHANNELS} of each")
    inside = (time >= start) & (time <= stop)
    if not stop > start or time[0] > start or time[-1] < stop or np.count_nonzero(inside) < 2:
        raise MeasurementError(f"no run from {start:.9g} s to {stop:.9g} s")
    return [channel for channel in range(CHANNELS)
            if gate_drive(np.asarray(sel[channel])[inside], np.asarray(sel_b[channel])[inside], vdd).max() > OFF_MARGIN]


def average_power(time, supplies):
    """Mean power over the run of (volts, charge drawn) pairs, the charge an array over time from the
    supply's integrator."""
    time = _check_time(time)
    if time[-1] == time[0]:
        raise MeasurementError("run has no length")
    energy = sum(volts * (float(charge[-1]) - float(charge[0])) for volts, charge in supplies)
    return energy / (time[-1] - time[0])


def overshoot_pct(time, wave, step_time):
    """Peak past the final value of an upward step at step_time, in percent of the step."""
    time = _check_time(time)
    wave = np.asarray(wave, dtype=float)
    before = value_at(time, wave, step_time - 1e-9)
    after = wave[-1]
    if after - before <= 0:
        raise MeasurementError("step does not rise")
    peak = wave[time >= step_time].max()
    return max(0.0, (peak - after) / (after - before) * 100)


# -----------------------------------------------------------------------------------------------------
# decks
# -----------------------------------------------------------------------------------------------------

def _pwl(points):
    return " ".join(f"{time:.9g} {value:.9g}" for time, value in points)


CHANNEL_CELL = [".subckt rbk_mux_channel src out vdda vddd",
                "Rin   src   inp   1k",
                "Ichip vdda  ibias 5u",
                "Rchip vdda  ibias 100meg",
                "Cchip vdda  ibias 1p",
                "Xbias ibias vddd nc_inbuf nc_hamp nc_guard ib vdda vddd 0 gs_bias",
                "Xrbk  inp out out ib vdda 0 gs_rbk",
                ".ends rbk_mux_channel"]


def _mux(name, inputs, selects, line):
    return f"{name} {' '.join(inputs)} {' '.join(selects)} {line} vdda_mux vddd_mux 0 gs_rbkmux"


def slots_deck(header, netlist, vdd, vddd, plan):
    lines = ["* readback multiplexer slots", header, f'.include "{netlist}"', *CHANNEL_CELL,
             f"Vdda     vdda     0 {vdd}", f"Vddd     vddd     0 {vddd}",
             f"Vmux_a   vdda_mux 0 {vdd}", f"Vmux_d   vddd_mux 0 {vddd}",
             # supply charge of the multiplexer, V(q_mux_*) = charge / 1 pF, held at zero for the operating point
             *charge.integrator_cards("vmux_a", "q_mux_a", 1e-12),
             *charge.integrator_cards("vmux_d", "q_mux_d", 1e-12),
             ".ic v(q_mux_a)=0 v(q_mux_d)=0"]
    for channel in range(CHANNELS):
        lines += [f"Vin{channel} src{channel} 0 {channel_level(channel, vdd):.9g}",
                  f"Xch{channel} src{channel} rbk{channel} vdda vddd rbk_mux_channel",
                  f"Vrsel{channel} rsel{channel} 0 pwl({_pwl(rsel_points(channel, plan, vddd))})"]
    # the converter's sampling strobe, which also puts a time point on every CONVERT
    convert = [(0.0, 0.0)]
    for slot in plan:
        convert += [(slot["convert"] - EDGE, 0.0), (slot["convert"], vddd), (slot["convert"] + EDGE, 0.0)]
    stop = plan[-1]["convert"] + 0.5e-6
    vectors = (["v(rbk)"] + [f"v(rbk{channel})" for channel in range(CHANNELS)]
               + [f"v(xmux.sel{channel})" for channel in range(CHANNELS)]
               + [f"v(xmux.sel_b{channel})" for channel in range(CHANNELS)] + ["v(q_mux_a)", "v(q_mux_d)"])
    lines += [_mux("Xmux", [f"rbk{channel}" for channel in range(CHANNELS)],
                   [f"rsel{channel}" for channel in range(CHANNELS)], "rbk"),
              f"Crbk rbk 0 {LOAD}",
              f"Vconvert convert 0 pwl({_pwl(convert)})", "Rconvert convert 0 1meg",
              ".options method=gear reltol=1e-5 klu",
              f".save {' '.join(vectors)}",
              f".tran 10n {stop:.9g} 0 200n", ".control", "run",
              f"wrdata slots.txt {' '.join(vectors)}", ".endc", ".end", ""]
    return "\n".join(lines)


def pm_deck(header, netlist, vdd, vddd):
    """rbk_ac's three cases, each buffer behind a selected gate of its own multiplexer into 10 pF."""
    lines = ["* readback multiplexer loop gain, Tian probe, step", header, f'.include "{netlist}"',
             f"Vdda     vdda     0 {vdd}", f"Vddd     vddd     0 {vddd}",
             f"Vmux_a   vdda_mux 0 {vdd}", f"Vmux_d   vddd_mux 0 {vddd}",
             f"Vother   other    0 {vdd / 2:.9g}", f"Vsel     sel      0 {vddd}",
             ".subckt rbk_mux_pm src vdda vddd vdda_mux vddd_mux sel other out rbk line",
             "Rin   src   inp   1k", "Ichip vdda  ibias 5u", "Rchip vdda  ibias 100meg", "Cchip vdda  ibias 1p",
             "Xbias ibias vddd nc_inbuf nc_hamp nc_guard ib vdda vddd 0 gs_bias",
             "Xdut  inp rbk out ib vdda 0 gs_rbk",
             _mux("Xmux", ["rbk"] + ["other"] * (CHANNELS - 1), ["sel"] + ["0"] * (CHANNELS - 1), "line"),
             f"Cload line 0 {LOAD}", ".ends rbk_mux_pm"]
    for case, offset in PM_CASES.items():
        level = vdd / 2 + offset
        lines += [f"Vin_{case} src_{case} 0 dc {level:.9g} pwl(0 {level:.9g} {STEP_TIME:.9g} {level:.9g} "
                  f"{STEP_TIME + EDGE:.9g} {level + STEP:.9g})",
                  f"X{case} src_{case} vdda vddd vdda_mux vddd_mux sel other out_{case} rbk_{case} line_{case} rbk_mux_pm",
                  f"Vtian_{case} rbk_{case} out_{case} dc 0 ac 0", f"Itian_{case} 0 rbk_{case} dc 0 ac 0"]
    lines += [".control", "op"]
    lines += [f"alter @vtian_{case}[acmag] = 1" for case in PM_CASES]
    lines += ["ac dec 20 1 10g"]
    for case in PM_CASES:
        lines += [f"let v1_{case} = v(rbk_{case})", f"let i1_{case} = i(vtian_{case})",
                  f"alter @vtian_{case}[acmag] = 0", f"alter @itian_{case}[acmag] = 1"]
    lines += ["ac dec 20 1 10g"]
    for case in PM_CASES:
        lines += [f"wrdata tian_{case}.txt ac1.v1_{case} ac1.i1_{case} v(rbk_{case}) i(vtian_{case})"]
    lines += ["tran 0.1n 2u 0 0.5n", f"wrdata step.txt {' '.join(f'v(rbk_{case})' for case in PM_CASES)}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def leak_deck(header, netlist, vdd, vddd):
    """RBK held at one end of its swing with every gate off and the eight inputs at the other end, then
    the reverse. Eight off gates bound the seven that leak onto a selected line."""
    low, high = 0.3, vdd - 0.3
    lines = ["* readback multiplexer leakage onto the line", header, f'.include "{netlist}"',
             f"Vmux_a   vdda_mux 0 {vdd}", f"Vmux_d   vddd_mux 0 {vddd}",
             f"Vline line 0 {low:.9g}", f"Vother other 0 {high:.9g}",
             _mux("Xmux", ["other"] * CHANNELS, ["0"] * CHANNELS, "line"),
             ".control", "op", "let leak = -i(vline)", 'echo "leak_low = $&leak"',
             f"alter Vline dc = {high:.9g}", f"alter Vother dc = {low:.9g}",
             "op", "let leak = -i(vline)", 'echo "leak_high = $&leak"', ".endc", ".end", ""]
    return "\n".join(lines)


def _latch_vectors():
    return ([f"v(xmux.sel{channel})" for channel in range(CHANNELS)]
            + [f"v(xmux.sel_b{channel})" for channel in range(CHANNELS)])


def _latch_run(selects, tran, name):
    """The multiplexer on the eight channels' outputs and the run that writes its latches' levels."""
    vectors = " ".join(_latch_vectors())
    return [_mux("Xmux", [f"rbk{channel}" for channel in range(CHANNELS)], selects, "rbk"),
            f"Crbk rbk 0 {LOAD}", ".options method=gear reltol=1e-5 klu", f".save {vectors}",
            f".tran 1n {tran}", ".control", "run", f"wrdata {name}.txt {vectors}", ".endc", ".end", ""]


def vddd_off_deck(header, netlist, vdd):
    """VDDA ramps with VDDD and every RSEL at 0 V, every node starting from 0 V (uic). The inputs ramp
    with VDDA."""
    stop = OFF_RAMP + OFF_SETTLE + OFF_HOLD
    lines = ["* readback multiplexer, VDDA without VDDD", header, f'.include "{netlist}"', *CHANNEL_CELL,
             f"Vdda     vdda     0 pwl(0 0 {OFF_RAMP:.9g} {vdd})", "Vddd     vddd     0 0",
             f"Vmux_a   vdda_mux 0 pwl(0 0 {OFF_RAMP:.9g} {vdd})", "Vmux_d   vddd_mux 0 0"]
    for channel in range(CHANNELS):
        lines += [f"Vin{channel} src{channel} 0 pwl(0 0 {OFF_RAMP:.9g} {channel_level(channel, vdd):.9g})",
                  f"Xch{channel} src{channel} rbk{channel} vdda vddd rbk_mux_channel"]
    return "\n".join(lines + _latch_run(["0"] * CHANNELS, f"{stop:.9g} 0 20n uic", "vddd_off"))


def vddd_drop_deck(header, netlist, vdd, vddd):
    """Every supply up with DROP_CHANNEL selected, then VDDD and its RSEL fall together."""
    fall = f"pwl(0 {vddd} {DROP_AT:.9g} {vddd} {DROP_AT + DROP_FALL:.9g} 0)"
    stop = DROP_AT + DROP_FALL + OFF_SETTLE + OFF_HOLD
    lines = ["* readback multiplexer, VDDD falling", header, f'.include "{netlist}"', *CHANNEL_CELL,
             f"Vdda     vdda     0 {vdd}", f"Vddd     vddd     0 {fall}",
             f"Vmux_a   vdda_mux 0 {vdd}", f"Vmux_d   vddd_mux 0 {fall}", f"Vrsel rsel 0 {fall}"]
    for channel in range(CHANNELS):
        lines += [f"Vin{channel} src{channel} 0 {channel_level(channel, vdd):.9g}",
                  f"Xch{channel} src{channel} rbk{channel} vdda vddd rbk_mux_channel"]
    selects = ["rsel" if channel == DROP_CHANNEL else "0" for channel in range(CHANNELS)]
    return "\n".join(lines + _latch_run(selects, f"{stop:.9g} 0 20n", "vddd_drop"))


# -----------------------------------------------------------------------------------------------------
# figures
# -----------------------------------------------------------------------------------------------------

def slot_figures(folder, vdd, vddd, plan):
    time, columns = read_wrdata(Path(folder) / "slots.txt", 3 + 3 * CHANNELS)
    line, outputs = columns[0], columns[1:1 + CHANNELS]
    sel, sel_b = columns[1 + CHANNELS:1 + 2 * CHANNELS], columns[1 + 2 * CHANNELS:1 + 3 * CHANNELS]
    drives = [gate_drive(sel[channel], sel_b[channel], vdd) for channel in range(CHANNELS)]
    gaps = [break_gap(time, drives[(slot["channel"] - 1) % CHANNELS], drives[slot["channel"]], slot["start"])
            for slot in plan]
    # the sources' currents flow into their positive nodes, so the cell draws their negative
    power = average_power(time, [(vdd, -columns[-2] * 1e-12), (vddd, -columns[-1] * 1e-12)])
    return {"settle_mv": settle_error(time, line, outputs, plan) * 1e3,
            "step_min_v": smallest_step(time, line, plan),
            "gap_ns": min(gaps) * 1e9, "power_uw": power * 1e6}


def pm_figures(folder):
    figures = {}
    for case in PM_CASES:
        figures[f"pm_{case}_deg"] = tian_pm.case_margin(Path(folder) / f"tian_{case}.txt")
    figures["pm_deg"] = min(figures.values())
    time, waves = read_wrdata(Path(folder) / "step.txt", len(PM_CASES))
    figures["overshoot_pct"] = max(overshoot_pct(time, wave, STEP_TIME) for wave in waves)
    return figures


def leak_figures(text):
    low, high = read_values(text, ["leak_low", "leak_high"])
    return {"leak_pa": max(abs(low), abs(high)) * 1e12}


def vddd_off_figures(folder, vdd):
    """Each latch's levels at the end of the run and the count of gates that conduct after the ramp."""
    time, columns = read_wrdata(Path(folder) / "vddd_off.txt", 2 * CHANNELS)
    sel, sel_b = columns[:CHANNELS], columns[CHANNELS:]
    start = OFF_RAMP + OFF_SETTLE
    figures = {"vddd_off_on": len(gates_on(time, sel, sel_b, vdd, start, time[-1]))}
    for channel in range(CHANNELS):
        figures[f"vddd_off_sel{channel}_v"] = float(sel[channel][-1])
        figures[f"vddd_off_sel_b{channel}_v"] = float(sel_b[channel][-1])
    return figures


def vddd_drop_figures(folder, vdd):
    """Count of gates that conduct once VDDD has fallen. The selected gate must conduct before, or the
    run cannot judge the fall."""
    time, columns = read_wrdata(Path(folder) / "vddd_drop.txt", 2 * CHANNELS)
    sel, sel_b = columns[:CHANNELS], columns[CHANNELS:]
    before = gates_on(time, sel, sel_b, vdd, OFF_SETTLE, DROP_AT)
    if before != [DROP_CHANNEL]:
        raise MeasurementError(f"gates {before} conduct before VDDD falls, expected [{DROP_CHANNEL}]")
    after = gates_on(time, sel, sel_b, vdd, DROP_AT + DROP_FALL + OFF_SETTLE, time[-1])
    return {"vddd_drop_on": len(after)}


def rbk_mux(setting):
    vdd, vddd, folder = setting["vdd"], setting["vddd"], setting["folder"]
    plan = slot_plan()
    decks = [("slots", slots_deck(setting["header"], setting["netlist"], vdd, vddd, plan)),
             ("pm", pm_deck(setting["header"], setting["netlist"], vdd, vddd)),
             ("leak", leak_deck(setting["header"], setting["netlist"], vdd, vddd)),
             ("vddd_off", vddd_off_deck(setting["header"], setting["netlist"], vdd)),
             ("vddd_drop", vddd_drop_deck(setting["header"], setting["netlist"], vdd, vddd))]
    _, _, leak_text, _, _ = sim.run_together(decks, folder, at_once=2)
    figures = slot_figures(folder, vdd, vddd, plan)
    figures.update(pm_figures(folder))
    figures.update(leak_figures(leak_text))
    figures.update(vddd_off_figures(folder, vdd))
    figures.update(vddd_drop_figures(folder, vdd))
    figures.update(trim_bench.rbk_mux_trim(setting))
    return figures


def main(argv):
    if len(argv) != 1:
        print("usage: rbk_mux_bench.py", file=sys.stderr)
        return 2
    return sim.print_figures("rbk_mux", lambda: rbk_mux(trim_bench._setting()))


if __name__ == "__main__":
    sys.exit(main(sys.argv))

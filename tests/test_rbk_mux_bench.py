# -----------------------------------------------------------------------------------------------------
# test_rbk_mux_bench.py   Readback multiplexer figures from synthetic waveforms
# -----------------------------------------------------------------------------------------------------
import numpy as np
import pytest

from spicedata import MeasurementError
import rbk_mux_bench as bench
import trim_bench

VDD = 3.3
PLAN = bench.slot_plan()
TIME = np.linspace(0, PLAN[-1]["convert"] + 0.5e-6, 200001)


def ramp(start, stop, low, high):
    """low before start, high after stop, linear between."""
    return np.interp(TIME, [start, stop], [low, high])


# -----------------------------------------------------------------------------------------------------
# slot plan
# -----------------------------------------------------------------------------------------------------

def test_plan_follows_controller():
    assert [slot["channel"] for slot in PLAN] == list(range(8))
    assert PLAN[1]["start"] - PLAN[0]["start"] == pytest.approx(32e-6)
    assert PLAN[0]["convert"] - PLAN[0]["start"] == pytest.approx(31e-6)


def test_rsel_breaks_before_make():
    vddd = 1.2
    last = bench.rsel_points(7, PLAN, vddd)
    first = bench.rsel_points(0, PLAN, vddd)
    assert last[0] == (0.0, vddd)
    fall = [time for (time, value), (_, after) in zip(last, last[1:]) if value == vddd and after == 0.0][0]
    rise = [time for (time, value), (_, after) in zip(first, first[1:]) if value == 0.0 and after == vddd][0]
    assert rise - fall == pytest.approx(200e-9, abs=2e-9)
    assert bench.rsel_points(3, PLAN, vddd)[0] == (0.0, 0.0)


def test_levels_alternate_by_two_volts():
    assert bench.channel_level(1, VDD) - bench.channel_level(0, VDD) == pytest.approx(2.0)
    assert bench.channel_level(7, VDD) - bench.channel_level(0, VDD) == pytest.approx(2.0)


# -----------------------------------------------------------------------------------------------------
# settling
# -----------------------------------------------------------------------------------------------------

def outputs_and_line(error_slot=None, error=0.0):
    outputs = [np.full_like(TIME, bench.channel_level(channel, VDD)) for channel in range(8)]
    line = np.zeros_like(TIME)
    for slot in PLAN:
        inside = TIME >= slot["start"]
        line[inside] = bench.channel_level(slot["channel"], VDD)
    line[TIME < PLAN[0]["start"]] = bench.channel_level(7, VDD)
    if error_slot is not None:
        slot = PLAN[error_slot]
        line[(TIME >= slot["start"]) & (TIME < slot["start"] + 32e-6)] += error
    return line, outputs


def test_settled_line_reads_zero():
    line, outputs = outputs_and_line()
    assert bench.settle_error(TIME, line, outputs, PLAN) == pytest.approx(0, abs=1e-12)
    assert bench.smallest_step(TIME, line, PLAN) == pytest.approx(2.0)


@pytest.mark.parametrize("slot", [0, 5])
@pytest.mark.parametrize("error", [2e-4, -2e-4])
def test_unsettled_slot_found(slot, error):
    line, outputs = outputs_and_line(slot, error)
    assert bench.settle_error(TIME, line, outputs, PLAN) == pytest.approx(2e-4, rel=1e-6)


def test_settle_compares_selected_channel():
    line, outputs = outputs_and_line()
    outputs[3] = outputs[3] + 1e-3
    assert bench.settle_error(TIME, line, outputs, PLAN) == pytest.approx(1e-3, rel=1e-6)


def kicked(slot_index, kick, residual):
    """The selected buffer's output kicked by kick when its gate closes and decaying to residual at
    CONVERT, with RBK following it, as a slow recovery looks from the line."""
    line, outputs = outputs_and_line()
    slot = PLAN[slot_index]
    level = bench.channel_level(slot["channel"], VDD)
    close = slot["start"] + 100e-9
    tau = (slot["convert"] - close) / np.log(kick / residual)
    inside = (TIME >= close) & (TIME < slot["start"] + 32e-6)
    wave = level + kick * np.exp(-(TIME[inside] - close) / tau)
    outputs[slot["channel"]] = outputs[slot["channel"]].copy()
    outputs[slot["channel"]][inside] = wave
    line[inside] = wave
    return line, outputs


@pytest.mark.parametrize("slot", [0, 7])
def test_kicked_buffer_does_not_cancel(slot):
    line, outputs = kicked(slot, 0.2, 3e-4)
    assert bench.settle_error(TIME, line, outputs, PLAN) == pytest.approx(3e-4, rel=1e-3)


def test_kicked_buffer_downward():
    line, outputs = kicked(4, -0.2, -5e-4)
    assert bench.settle_error(TIME, line, outputs, PLAN) == pytest.approx(5e-4, rel=1e-3)


@pytest.mark.parametrize("first, second", [(3e-4, -1e-4), (-1e-4, 3e-4)])
def test_settle_takes_worst_slot_in_both_orders(first, second):
    line, outputs = outputs_and_line(2, first)
    later, _ = outputs_and_line(6, second)
    line = line + later - outputs_and_line()[0]
    assert bench.settle_error(TIME, line, outputs, PLAN) == pytest.approx(3e-4, rel=1e-6)


def test_settle_rejects_missing_channel_and_short_run():
    line, outputs = outputs_and_line()
    with pytest.raises(MeasurementError):
        bench.settle_error(TIME, line, outputs[:7], PLAN)
    short = TIME < PLAN[-1]["convert"] - 1e-6
    with pytest.raises(MeasurementError):
        bench.settle_error(TIME[short], line[short], [wave[short] for wave in outputs], PLAN)


# -----------------------------------------------------------------------------------------------------
# break before make
# -----------------------------------------------------------------------------------------------------

def test_gate_drive_takes_larger_side():
    drive = bench.gate_drive(np.array([0.0, 0.2, 3.3]), np.array([3.3, 2.0, 0.0]), VDD)
    assert drive == pytest.approx([0.0, 1.3, 3.3])


def test_gap_known():
    boundary = PLAN[1]["start"]
    old = ramp(boundary - 100e-9, boundary - 90e-9, 3.3, 0.0)
    new = ramp(boundary + 100e-9, boundary + 110e-9, 0.0, 3.3)
    # old crosses 0.3 V at 10/11 of its edge, new at 1/11 of its edge
    expected = (boundary + 100e-9 + 10e-9 / 11) - (boundary - 100e-9 + 10e-9 * 10 / 11)
    assert bench.break_gap(TIME, old, new, boundary) == pytest.approx(expected, abs=0.2e-9)


def test_gap_negative_when_gates_overlap():
    boundary = PLAN[1]["start"]
    old = ramp(boundary + 50e-9, boundary + 60e-9, 3.3, 0.0)
    new = ramp(boundary - 60e-9, boundary - 50e-9, 0.0, 3.3)
    assert bench.break_gap(TIME, old, new, boundary) < -90e-9


def test_gap_swapped_gates_fail():
    boundary = PLAN[1]["start"]
    old = ramp(boundary - 100e-9, boundary - 90e-9, 3.3, 0.0)
    new = ramp(boundary + 100e-9, boundary + 110e-9, 0.0, 3.3)
    with pytest.raises(MeasurementError):
        bench.break_gap(TIME, new, old, boundary)


def test_gap_takes_last_opening_and_first_closing():
    boundary = PLAN[1]["start"]
    # the old gate dips open and closes again before it opens for good
    old = np.where((TIME > boundary - 500e-9) & (TIME < boundary - 400e-9), 0.0, ramp(boundary - 100e-9, boundary - 99e-9, 3.3, 0.0))
    new = ramp(boundary + 100e-9, boundary + 101e-9, 0.0, 3.3)
    assert bench.break_gap(TIME, old, new, boundary) == pytest.approx(200e-9, abs=2e-9)


# -----------------------------------------------------------------------------------------------------
# latch state without VDDD
# -----------------------------------------------------------------------------------------------------

def latches(on=(), sel_level=VDD, sel_b_level=0.0):
    """sel and sel_b of eight deselected latches, with those in on at the given levels."""
    sel = [np.zeros_like(TIME) for _ in range(8)]
    sel_b = [np.full_like(TIME, VDD) for _ in range(8)]
    for channel in on:
        sel[channel] = np.full_like(TIME, sel_level)
        sel_b[channel] = np.full_like(TIME, sel_b_level)
    return sel, sel_b


def test_gates_on_known():
    sel, sel_b = latches()
    sel[2] = np.full_like(TIME, 0.31)
    sel_b[5] = np.full_like(TIME, VDD - 0.31)
    sel[6] = np.full_like(TIME, 0.29)
    sel_b[7] = np.full_like(TIME, VDD - 0.29)
    assert bench.gates_on(TIME, sel, sel_b, VDD, 10e-6, 20e-6) == [2, 5]


def test_gates_on_only_inside_window():
    sel, sel_b = latches()
    sel[1] = np.where((TIME > 5e-6) & (TIME < 6e-6), VDD, 0.0)
    sel_b[4] = np.where((TIME > 21e-6) & (TIME < 22e-6), 0.0, VDD)
    assert bench.gates_on(TIME, sel, sel_b, VDD, 10e-6, 20e-6) == []
    assert bench.gates_on(TIME, sel, sel_b, VDD, 5.5e-6, 21.5e-6) == [1, 4]


def test_gates_on_rejects_missing_latch_and_window():
    sel, sel_b = latches()
    with pytest.raises(MeasurementError):
        bench.gates_on(TIME, sel[:7], sel_b, VDD, 10e-6, 20e-6)
    with pytest.raises(MeasurementError):
        bench.gates_on(TIME, sel, sel_b, VDD, 20e-6, 10e-6)
    with pytest.raises(MeasurementError):
        bench.gates_on(TIME, sel, sel_b, VDD, 10e-6, TIME[-1] + 1e-6)


def write_latches(path, sel, sel_b, time=TIME):
    data = []
    for column in [*sel, *sel_b]:
        data += [time, column]
    np.savetxt(path, np.column_stack(data))


def test_vddd_off_figures_from_file(tmp_path):
    time = np.linspace(0, bench.OFF_RAMP + bench.OFF_SETTLE + bench.OFF_HOLD, 2001)
    sel = [np.zeros_like(time) for _ in range(8)]
    sel_b = [np.full_like(time, VDD) for _ in range(8)]
    # channel 3 comes up selected and channel 6 halfway, both after the ramp
    sel[3] = np.full_like(time, VDD)
    sel_b[3] = np.full_like(time, 0.01)
    sel[6] = np.full_like(time, 1.5)
    sel_b[6] = np.full_like(time, 3.25)
    # a gate that conducts only during the ramp is not counted
    sel[0] = np.where(time < bench.OFF_RAMP / 2, 1.0, 0.0)
    write_latches(tmp_path / "vddd_off.txt", sel, sel_b, time)
    figures = bench.vddd_off_figures(tmp_path, VDD)
    assert figures["vddd_off_on"] == 2
    assert figures["vddd_off_sel3_v"] == pytest.approx(VDD)
    assert figures["vddd_off_sel_b3_v"] == pytest.approx(0.01)
    assert figures["vddd_off_sel6_v"] == pytest.approx(1.5)
    assert figures["vddd_off_sel0_v"] == pytest.approx(0.0)
    assert figures["vddd_off_sel_b7_v"] == pytest.approx(VDD)


def test_vddd_off_missing_or_short_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        bench.vddd_off_figures(tmp_path, VDD)
    sel, sel_b = latches()
    write_latches(tmp_path / "vddd_off.txt", sel, sel_b[:7])
    with pytest.raises(MeasurementError):
        bench.vddd_off_figures(tmp_path, VDD)


def drop_run(stays_on=(), selected=(bench.DROP_CHANNEL,)):
    time = np.linspace(0, bench.DROP_AT + bench.DROP_FALL + bench.OFF_SETTLE + bench.OFF_HOLD, 4001)
    before = time < bench.DROP_AT + bench.DROP_FALL
    sel = [np.zeros_like(time) for _ in range(8)]
    sel_b = [np.full_like(time, VDD) for _ in range(8)]
    for channel in selected:
        sel[channel] = np.where(before | (channel in stays_on), VDD, 0.0)
        sel_b[channel] = np.where(before | (channel in stays_on), 0.0, VDD)
    for channel in stays_on:
        if channel not in selected:
            sel[channel] = np.where(before, 0.0, VDD)
    return time, sel, sel_b


def test_vddd_drop_counts_gates_left_on(tmp_path):
    write_latches(tmp_path / "vddd_drop.txt", *drop_run()[1:], time=drop_run()[0])
    assert bench.vddd_drop_figures(tmp_path, VDD) == {"vddd_drop_on": 0}
    time, sel, sel_b = drop_run(stays_on=(bench.DROP_CHANNEL, 5))
    write_latches(tmp_path / "vddd_drop.txt", sel, sel_b, time)
    assert bench.vddd_drop_figures(tmp_path, VDD) == {"vddd_drop_on": 2}


@pytest.mark.parametrize("selected", [(), (5,), (bench.DROP_CHANNEL, 5)])
def test_vddd_drop_without_the_selected_gate_fails(tmp_path, selected):
    time, sel, sel_b = drop_run(selected=selected)
    write_latches(tmp_path / "vddd_drop.txt", sel, sel_b, time)
    with pytest.raises(MeasurementError):
        bench.vddd_drop_figures(tmp_path, VDD)


def test_vddd_decks_hold_vddd_and_rsel_low():
    deck = bench.vddd_off_deck(".param vdd=3.3", "cells.spice", 3.3)
    cards = {line.split()[0]: line for line in deck.splitlines() if line.strip()}
    assert cards["Vddd"].split()[3] == "0" and cards["Vmux_d"].split()[3] == "0"
    assert f"pwl(0 0 {bench.OFF_RAMP:.9g} 3.3)" in cards["Vmux_a"]
    assert cards["Xmux"].split()[9:17] == ["0"] * 8
    deck = bench.vddd_drop_deck(".param vdd=3.3", "cells.spice", 3.3, 1.2)
    mux = [line for line in deck.splitlines() if line.startswith("Xmux")][0].split()
    assert mux[9:17] == ["0"] * 3 + ["rsel"] + ["0"] * 4


# -----------------------------------------------------------------------------------------------------
# power and step
# -----------------------------------------------------------------------------------------------------

def test_power_known():
    # 1 uA for the first half and 3 uA for the second from 3 V, 1 uA from 1 V
    half = TIME[-1] / 2
    charge_a = np.where(TIME < half, 1e-6 * TIME, 1e-6 * half + 3e-6 * (TIME - half))
    charge_d = 1e-6 * TIME
    assert bench.average_power(TIME, [(3.0, charge_a), (1.0, charge_d)]) == pytest.approx(7e-6, rel=1e-6)
    assert bench.average_power(TIME, [(1.0, charge_a), (3.0, charge_d)]) == pytest.approx(5e-6, rel=1e-6)


def test_power_rejects_backward_time():
    with pytest.raises(MeasurementError):
        bench.average_power(TIME[::-1], [(3.0, np.ones_like(TIME))])


def test_overshoot_known():
    time = np.linspace(0, 2e-6, 20001)
    wave = 1.0 + np.where(time < 100e-9, 0.0, 0.05 * (1 - np.exp(-(time - 100e-9) / 50e-9) * np.cos((time - 100e-9) / 50e-9)))
    peak = wave.max()
    assert bench.overshoot_pct(time, wave, 100e-9) == pytest.approx((peak - wave[-1]) / 0.05 * 100, rel=1e-3)
    assert 2 < bench.overshoot_pct(time, wave, 100e-9) < 10


def test_overshoot_falling_step_fails():
    time = np.linspace(0, 2e-6, 2001)
    wave = np.where(time < 100e-9, 1.0, 0.95)
    with pytest.raises(MeasurementError):
        bench.overshoot_pct(time, wave, 100e-9)


# -----------------------------------------------------------------------------------------------------
# read back from the runs
# -----------------------------------------------------------------------------------------------------

def test_leak_takes_larger_magnitude_in_both_orders():
    assert bench.leak_figures("leak_low = 2e-12\nleak_high = -5e-13\n")["leak_pa"] == pytest.approx(2.0)
    assert bench.leak_figures("leak_low = 5e-13\nleak_high = -2e-12\n")["leak_pa"] == pytest.approx(2.0)


def test_leak_missing_or_garbled_fails():
    with pytest.raises(MeasurementError):
        bench.leak_figures("leak_low = 2e-12\n")
    with pytest.raises(MeasurementError):
        bench.leak_figures("leak_low = 2e-12\nleak_high = nan\n")


def write_slots(folder, columns):
    data = []
    for column in columns:
        data += [TIME, column]
    np.savetxt(folder / "slots.txt", np.column_stack(data))


def synthetic_slots():
    line, outputs = outputs_and_line()
    sel, sel_b = [], []
    for channel in range(8):
        on = np.zeros_like(TIME, dtype=bool)
        if channel == 7:
            on |= TIME < PLAN[0]["start"] - 100e-9
        for slot in PLAN:
            if slot["channel"] == channel:
                on |= (TIME > slot["start"] + 100e-9) & (TIME < slot["start"] + 32e-6 - 100e-9)
        sel.append(np.where(on, VDD, 0.0))
        sel_b.append(np.where(on, 0.0, VDD))
    # integrator nodes of the supplies, charge / 1 pF, for 1 uA and 2 uA drawn
    supply = [-1e-6 * TIME / 1e-12, -2e-6 * TIME / 1e-12]
    return [line, *outputs, *sel, *sel_b, *supply]


def test_slot_figures_from_file(tmp_path):
    write_slots(tmp_path, synthetic_slots())
    figures = bench.slot_figures(tmp_path, VDD, 1.2, PLAN)
    assert figures["settle_mv"] == pytest.approx(0, abs=1e-9)
    assert figures["gap_ns"] == pytest.approx(200, abs=3)
    assert figures["power_uw"] == pytest.approx(3.3 + 2.4, rel=1e-6)


def test_slot_figures_missing_or_short_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        bench.slot_figures(tmp_path, VDD, 1.2, PLAN)
    write_slots(tmp_path, synthetic_slots()[:-1])
    with pytest.raises(MeasurementError):
        bench.slot_figures(tmp_path, VDD, 1.2, PLAN)


# -----------------------------------------------------------------------------------------------------
# trim deck
# -----------------------------------------------------------------------------------------------------

def test_mux_trim_deck_reads_the_line():
    deck = trim_bench.rbk_mux_deck(".param vdd=3.3", "cells.spice", 3.3, 1.2)
    assert "let out_0 = v(line)[0]" in deck
    assert f"let out_{trim_bench.RBK_POINTS - 1} = v(line)[{trim_bench.RBK_POINTS - 1}]" in deck
    mux = [line for line in deck.splitlines() if line.startswith("Xmux")][0].split()
    assert mux[1] == "rbk0" and mux[9] == "vddd" and mux[10:17] == ["0"] * 7 and mux[17] == "line"

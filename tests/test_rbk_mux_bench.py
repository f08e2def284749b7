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

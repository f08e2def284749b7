# -----------------------------------------------------------------------------------------------------
# test_model_bench.py   Model bench measurements and the model in Icarus
# -----------------------------------------------------------------------------------------------------
import json
import subprocess
from pathlib import Path

import pytest

import model_bench as bench
import model_sweep
from spicedata import MeasurementError, read_values

ROOT = Path(__file__).resolve().parent.parent
WINDOW = 2.5e-6

ARMS = {"a": 200e-15, "b": 202e-15, "c": 201e-15, "d": 199e-15}
FOLLOWERS = {"inbuf_minus_mv": 0.3, "inbuf_mid_mv": -0.7, "inbuf_plus_mv": -1.1, "guard_mid_mv": -0.3,
             "rbk_mid_mv": 0.02}
HOLD = {"ped1_mv": 0.05, "ped2_mv": -0.75, "drift1_mv": -0.002, "drift2_mv": 0.004, "hold_s": 256e-6}


# -----------------------------------------------------------------------------------------------------
# gain and error
# -----------------------------------------------------------------------------------------------------

def test_transfer_gain_known_answer():
    # +1 uA and -1 uA over 25 periods at 0.5 V: 2 uS
    assert bench.transfer_gain(1e-6 * WINDOW, -1e-6 * WINDOW, WINDOW) == pytest.approx(2e-6, rel=1e-12)
    # an offset drops out of the half difference
    assert bench.transfer_gain(1.1e-6 * WINDOW, -0.9e-6 * WINDOW, WINDOW) == pytest.approx(2e-6, rel=1e-12)


def test_transfer_gain_swapped_or_empty_fails():
    with pytest.raises(MeasurementError):
        bench.transfer_gain(-1e-6 * WINDOW, 1e-6 * WINDOW, WINDOW)
    with pytest.raises(MeasurementError):
        bench.transfer_gain(0.0, 0.0, WINDOW)
    with pytest.raises(MeasurementError):
        bench.transfer_gain(1e-12, -1e-12, 0.0)
    with pytest.raises(MeasurementError):
        bench.transfer_gain(float("nan"), -1e-12, WINDOW)


def test_gain_error_sign_in_both_orders():
    assert bench.gain_error_pct(2.06e-6, 2.0e-6) == pytest.approx(3.0)
    assert bench.gain_error_pct(2.0e-6, 2.06e-6) == pytest.approx(-2.9126, abs=1e-4)
    with pytest.raises(MeasurementError):
        bench.gain_error_pct(2e-6, 0.0)
    with pytest.raises(MeasurementError):
        bench.gain_error_pct(-2e-6, 2e-6)


# -----------------------------------------------------------------------------------------------------
# parameters from block figures
# -----------------------------------------------------------------------------------------------------

def test_parameters_known_answer():
    parameters = bench.model_parameters(ARMS, 203e-15, 0.04, FOLLOWERS, HOLD)
    assert parameters["C_ARM"] == ARMS["c"]
    assert parameters["C_BRIDGE"] == 203e-15
    # (Cb Cc - Ca Cd) / Cb, positive when B and C are the larger pair
    assert parameters["C_RATIO"] == pytest.approx((202 * 201 - 200 * 199) / 202 * 1e-15, rel=1e-9)
    assert parameters["INBUF_GAIN"] == pytest.approx(1 - 1.4e-3, rel=1e-9)
    assert parameters["INBUF_OFFSET"] == pytest.approx(-0.7e-3)
    assert parameters["PEDESTAL"] == pytest.approx(-0.35e-3)
    assert parameters["PEDESTAL_GAIN"] == pytest.approx(0.8e-3)
    assert parameters["DROOP"] == pytest.approx(0.001e-3 / 256e-6)
    assert parameters["DROOP_GAIN"] == pytest.approx(-0.006e-3 / 256e-6)
    assert parameters["GUARD_OFFSET"] == pytest.approx(-0.3e-3)
    assert parameters["RBK_OFFSET"] == pytest.approx(0.02e-3)
    assert set(parameters) == set(model_sweep.PRINTED)


def test_parameters_follow_the_arms_in_both_orders():
    swapped = {"a": ARMS["b"], "b": ARMS["a"], "c": ARMS["d"], "d": ARMS["c"]}
    parameters = bench.model_parameters(swapped, 203e-15, 0.04, FOLLOWERS, HOLD)
    assert parameters["C_ARM"] == ARMS["d"]
    assert parameters["C_RATIO"] < 0
    inverted = dict(FOLLOWERS, inbuf_minus_mv=-1.1, inbuf_plus_mv=0.3)
    assert bench.model_parameters(ARMS, 203e-15, 0.04, inverted, HOLD)["INBUF_GAIN"] == pytest.approx(1 + 1.4e-3)


@pytest.mark.parametrize("change", [
    lambda arms, followers, hold: arms.pop("c"),
    lambda arms, followers, hold: arms.update(c=-1e-15),
    lambda arms, followers, hold: followers.pop("inbuf_plus_mv"),
    lambda arms, followers, hold: followers.update(inbuf_plus_mv="garbled"),
    lambda arms, followers, hold: followers.update(inbuf_plus_mv=800.0),
    lambda arms, followers, hold: hold.pop("ped2_mv"),
    lambda arms, followers, hold: hold.update(drift1_mv=float("nan")),
])
def test_parameters_missing_or_garbled_fail(change):
    arms, followers, hold = dict(ARMS), dict(FOLLOWERS), dict(HOLD)
    change(arms, followers, hold)
    with pytest.raises(MeasurementError):
        bench.model_parameters(arms, 203e-15, 0.04, followers, hold)


def test_parameters_reject_unstable_pole_and_no_bridge():
    with pytest.raises(MeasurementError):
        bench.model_parameters(ARMS, 203e-15, 1.2, FOLLOWERS, HOLD)
    with pytest.raises(MeasurementError):
        bench.model_parameters(ARMS, 0.0, 0.04, FOLLOWERS, HOLD)


# -----------------------------------------------------------------------------------------------------
# sequence
# -----------------------------------------------------------------------------------------------------

def test_each_sign_settles_three_periods_and_measures_two():
    points, period = bench.sim.schedule([bench.STEP], bench.BAND)
    begin, end = points[0]["window"]
    assert period == pytest.approx(100e-9)
    assert (end - begin) / period == pytest.approx(2)
    assert begin == pytest.approx(bench.sim.RAMP + bench.sim.EN_DELAY + 3 * period)
    assert (bench.SETTLE_PERIODS, bench.WINDOW_PERIODS) == (3, 2)
    assert "klu" in bench.BAND.options and "reltol=1e-3" in bench.BAND.options


def test_transistor_run_splits_the_signs_in_order(monkeypatch):
    asked = {}

    def measure(name, inputs, band, header, netlist, folder, vdd, vddd, split=False, **options):
        asked.update(inputs=inputs, band=band, split=split, vdd=vdd, vddd=vddd)
        return [1.01e-6, -0.99e-6], [1.70, 1.60]

    monkeypatch.setattr(bench.sim, "measure", measure)
    setting = {"header": "* h", "netlist": "cells.spice", "folder": ".", "vdd": 3.0, "vddd": 1.08}
    values = bench.transistor_run(setting)
    assert asked == {"inputs": [0.5, -0.5], "band": bench.BAND, "split": True, "vdd": 3.0, "vddd": 1.08}
    assert values == {"i_plus": 1.01e-6, "i_minus": -0.99e-6, "elec_plus": 1.70, "elec_minus": 1.60}


# -----------------------------------------------------------------------------------------------------
# sweep files
# -----------------------------------------------------------------------------------------------------

def test_sweep_points():
    points = model_sweep.transfer_points()
    assert len(points) == 101 and points[0] == (-0.5, 10e6) and points[-1] == pytest.approx((0.5, 10e6))
    assert points[50][0] == pytest.approx(0.0, abs=1e-12)
    clocks = model_sweep.clock_points()
    assert len(clocks) == 20 and clocks[0] == (0.5, 1e6) and clocks[-1] == pytest.approx((-0.5, 10e6))


def test_parse_points_order_count_and_garble():
    lines = ["point = 0 -5.0e-01 1.0e+07 -1.0e-06 1.15 1.64", "point = 1 5.0e-01 1.0e+07 1.0e-06 2.15 1.66"]
    rows = model_sweep.parse_points("\n".join(lines), 2)
    assert rows[1]["current_a"] == 1e-6 and rows[0]["input_v"] == -0.5
    with pytest.raises(MeasurementError):
        model_sweep.parse_points("\n".join(lines[::-1]), 2)
    with pytest.raises(MeasurementError):
        model_sweep.parse_points(lines[0], 2)
    with pytest.raises(MeasurementError):
        model_sweep.parse_points(lines[0].replace("1.0e+07", "ten"), 1)


def test_read_parameters_checks_names(tmp_path):
    path = tmp_path / "model_params.json"
    path.write_text(json.dumps({"vdd": 3.0, "parameters": {"C_ARM": 2e-13, "POLE": 0.01}}))
    assert model_sweep.read_parameters(path) == ({"C_ARM": 2e-13, "POLE": 0.01}, 3.0)
    for data in ({"parameters": {"C_ARMS": 2e-13}}, {"parameters": {"C_ARM": "big"}}, {"parameters": {}}, [1, 2]):
        path.write_text(json.dumps(data))
        with pytest.raises(MeasurementError):
            model_sweep.read_parameters(path)
    path.write_text("{not json")
    with pytest.raises(MeasurementError):
        model_sweep.read_parameters(path)
    with pytest.raises(MeasurementError):
        model_sweep.read_parameters(tmp_path / "missing.json")


# -----------------------------------------------------------------------------------------------------
# model in Icarus
# -----------------------------------------------------------------------------------------------------

def test_model_gain_follows_clock_and_capacitance(tmp_path):
    parameters = {"C_ARM": 150e-15, "C_BRIDGE": 180e-15, "POLE": 0.05}
    points = [(0.4, 10e6), (-0.4, 10e6), (0.4, 2e6)]
    rows = model_sweep.sweep(parameters, points, tmp_path, randles=False)
    expected = [0.4 * 10e6 * 150e-15, -0.4 * 10e6 * 150e-15, 0.4 * 2e6 * 150e-15]
    for row, current in zip(rows, expected):
        assert row["current_a"] == pytest.approx(current, rel=0.005)


def test_model_offsets_enter_the_current(tmp_path):
    parameters = {"C_ARM": 200e-15, "INBUF_GAIN": 0.99, "INBUF_OFFSET": 2e-3, "PEDESTAL": -1e-3}
    rows = model_sweep.sweep(parameters, [(0.5, 10e6)], tmp_path, randles=False)
    volts = 0.99 * (0.5 - 1e-3) + 2e-3
    assert rows[0]["current_a"] == pytest.approx(volts * 10e6 * 200e-15, rel=0.005)
    assert rows[0]["hold_v"] == pytest.approx(1.65 + 0.5 - 1e-3, abs=1e-6)


def test_model_en_low_moves_only_the_bridge_charge(tmp_path):
    parameters = {"C_ARM": 200e-15, "C_BRIDGE": 210e-15, "INBUF_GAIN": 0.98}
    binary = tmp_path / "en_low"
    sources = [ROOT / "tests/cases/model_en_low_tb.sv", ROOT / "model/gs_channel.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), model_sweep.model_defines(parameters), *map(str, sources)],
                   check=True)
    text = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout
    idle, step, after = read_values(text, ["q_idle", "q_step", "q_after"])
    assert idle == 0.0 and after == 0.0
    assert step == pytest.approx(210e-15 * 0.98 * 0.4, rel=1e-6)


def test_model_run_gives_both_signs_in_order(tmp_path):
    values = bench.model_run({"C_ARM": 150e-15, "C_BRIDGE": 150e-15}, tmp_path, 3.3)
    assert values["i_plus"] == pytest.approx(0.5 * 10e6 * 150e-15, rel=0.005)
    assert values["i_minus"] == pytest.approx(-0.5 * 10e6 * 150e-15, rel=0.005)
    assert values["hold_plus"] == pytest.approx(2.15, abs=1e-3) and values["hold_minus"] == pytest.approx(1.15, abs=1e-3)


def test_model_current_falls_as_elec_rises(tmp_path):
    # 1/Rout = f * C_RATIO = 10 MHz * 1 fF = 10 nS, so 0.6 V of ELEC takes 6 nA off the current
    parameters = {"C_ARM": 200e-15, "C_RATIO": 1e-15}
    binary = tmp_path / "rout"
    sources = [ROOT / "tests/cases/model_rout_tb.sv", ROOT / "model/gs_channel.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), model_sweep.model_defines(parameters), *map(str, sources)],
                   check=True)
    text = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout
    low, high = read_values(text, ["i_low", "i_high"])
    assert low == pytest.approx(3e-9, rel=0.01) and high == pytest.approx(-3e-9, rel=0.01)

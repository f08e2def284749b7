# -----------------------------------------------------------------------------------------------------
# test_loop_dt.py   One-period map of the bridged loop and its parameters
# -----------------------------------------------------------------------------------------------------
import math

import numpy as np
import pytest

import loop_bench
import loop_dt
from spicedata import MeasurementError

UNIT = 200e-15


def loop(switched_b=UNIT, parasitic_elec=60e-15, clock=10e6, load=None, dc_gain=1e4):
    switched = {"a": UNIT, "b": switched_b, "c": UNIT, "d": UNIT}
    bridge = {arm: UNIT for arm in "abcd"}
    return loop_dt.Loop(switched=switched, bridge=bridge, parasitic_n=30e-15, parasitic_elec=parasitic_elec,
                        dc_gain=dc_gain, pole_1=10e3, pole_2=200e6, clock=clock, load=load)


def test_equal_bridges_are_deadbeat():
    assert abs(loop_dt.poles(loop())[0]) < 1e-3
    assert loop_dt.settle_periods(loop()) <= 2


def test_arm_b_five_percent_large_moves_pole():
    assert abs(loop_dt.poles(loop(switched_b=1.05 * UNIT, clock=500))[0]) == pytest.approx(0.05, abs=0.005)
    assert abs(loop_dt.poles(loop(switched_b=0.95 * UNIT, clock=500))[0]) == pytest.approx(0.05, abs=0.005)


def test_double_switched_capacitor_is_not_stable():
    assert abs(loop_dt.poles(loop(switched_b=2 * UNIT, clock=500))[0]) > 0.99
    assert loop_dt.settle_periods(loop(switched_b=2 * UNIT, clock=500), limit=200) == 200


def test_resistive_load_pole_follows_net_capacitance():
    # 100 fF more on ELEC than on N with 30 GOhm at 500 Hz: exp(-2 ms / 3 ms)
    pole = abs(loop_dt.poles(loop(parasitic_elec=130e-15, clock=500, load=30e9))[0])
    assert pole == pytest.approx(math.exp(-2e-3 / (30e9 * 100e-15)), abs=0.01)


def test_settling_needs_held_elec():
    with pytest.raises(ValueError):
        loop_dt.settle_periods(loop(load=300e3))


def test_low_gain_settles_slower():
    assert loop_dt.settle_periods(loop(dc_gain=30)) > loop_dt.settle_periods(loop(dc_gain=1e4))


def two_pole(frequency, dc_gain, pole_1, pole_2):
    s = 1j * frequency
    return dc_gain / ((1 + s / pole_1) * (1 + s / pole_2))


def test_fit_two_pole_recovers_poles():
    frequency = np.logspace(0, 10, 801)
    dc_gain, pole_1, pole_2 = loop_bench.fit_two_pole(frequency, two_pole(frequency, 1e4, 5e3, 80e6))
    assert dc_gain == pytest.approx(1e4, rel=1e-3)
    assert pole_1 == pytest.approx(5e3, rel=0.02)
    assert pole_2 == pytest.approx(80e6, rel=0.02)


def test_fit_two_pole_rejects_low_gain_and_garbled():
    frequency = np.logspace(0, 10, 801)
    with pytest.raises(MeasurementError):
        loop_bench.fit_two_pole(frequency, two_pole(frequency, 0.5, 5e3, 80e6))
    with pytest.raises(MeasurementError):
        loop_bench.fit_two_pole(frequency, np.full(len(frequency), 100.0 + 0j))


def rows(parasitic_n=30e-15, parasitic_elec=60e-15, extra_b=0.0):
    gap = {"n": {"n": 2 * UNIT + parasitic_n, "vref": UNIT, "vo": UNIT, "vin": 0, "elec": 0},
           "elec": {"elec": 2 * UNIT + parasitic_elec, "vin": UNIT, "vo": UNIT, "vref": 0, "n": 0}}
    p1 = {"n": dict(gap["n"], n=gap["n"]["n"] + UNIT + extra_b), "elec": dict(gap["elec"], elec=gap["elec"]["elec"] + UNIT)}
    p2 = {"n": dict(gap["n"], n=gap["n"]["n"] + UNIT), "elec": dict(gap["elec"], elec=gap["elec"]["elec"] + UNIT)}
    return {"gap": gap, "p1": p1, "p2": p2}


def test_capacitances_from_rows():
    bridge, switched, parasitic_n, parasitic_elec = loop_bench.capacitances(rows(extra_b=4e-15))
    assert bridge == pytest.approx({arm: UNIT for arm in "abcd"})
    assert switched["b"] == pytest.approx(UNIT + 4e-15) and switched["a"] == pytest.approx(UNIT)
    assert parasitic_n == pytest.approx(30e-15) and parasitic_elec == pytest.approx(60e-15)
    # arm B larger lowers epsilon = (A + D) - (B + C)
    assert loop_bench.epsilon_pct(switched) == pytest.approx(-4e-15 / (UNIT + 1e-15) * 100)


def test_capacitances_reject_negative_arm():
    broken = rows()
    broken["p1"]["n"]["n"] = broken["gap"]["n"]["n"] - 1e-15
    with pytest.raises(MeasurementError):
        loop_bench.capacitances(broken)


def test_runaway_loop_reads_the_cap():
    # a bridge B of half its arm gives more positive than negative feedback with a resistive load
    runaway = loop(clock=500, load=300e3)
    runaway.bridge["b"] = UNIT / 2
    assert loop_dt.poles(runaway)[0] == loop_dt.POLE_CAP


def test_bench_without_signoff_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert loop_bench.main(["loop_bench.py"]) == 1
    assert capsys.readouterr().out == ""

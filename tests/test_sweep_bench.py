# -----------------------------------------------------------------------------------------------------
# test_sweep_bench.py   Tests of the datasheet record measures
# -----------------------------------------------------------------------------------------------------
import pytest

import sweep_bench
from spicedata import MeasurementError


def test_local_rout_of_a_known_source():
    # 1 uA source with 50 MOhm in parallel: ELEC up 0.1 V drops the current by 2 nA
    elec = [-0.1, 0.0, 0.1]
    currents = [1e-6 + 2e-9, 1e-6, 1e-6 - 2e-9]
    assert sweep_bench.local_rout_mohm(elec, currents) == pytest.approx([50.0, 50.0])


def test_local_rout_sign_and_order():
    rising = sweep_bench.local_rout_mohm([0.0, 0.1], [1e-6, 1e-6 + 1e-9])
    assert rising == pytest.approx([-100.0])
    reversed_points = sweep_bench.local_rout_mohm([0.1, 0.0], [1e-6 - 4e-9, 1e-6])
    assert reversed_points == pytest.approx([25.0])


def test_local_rout_rejects_bad_input():
    with pytest.raises(ValueError):
        sweep_bench.local_rout_mohm([0.0], [1e-6])
    with pytest.raises(ValueError):
        sweep_bench.local_rout_mohm([0.0, 0.1], [1e-6])
    with pytest.raises(ValueError):
        sweep_bench.local_rout_mohm([0.0, 0.1], [1e-6, 1e-6])


def test_sweep_points():
    assert sweep_bench.transfer_inputs() == pytest.approx([-0.5, -0.375, -0.25, -0.125, 0, 0.125, 0.25, 0.375, 0.5])
    assert sweep_bench.elec_targets() == pytest.approx([-0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3])


# -----------------------------------------------------------------------------------------------------
# first periods after EN
# -----------------------------------------------------------------------------------------------------
SETTING = {"header": "* tt\n.temp 27\n.param vdd=3.3\n.param vddd=1.2\n", "netlist": "cells.spice",
           "folder": ".", "vdd": 3.3, "vddd": 1.2, "temp": 27.0}


def test_first_window_starts_on_the_clk_rise_after_en():
    clock, en, start, period = sweep_bench.first_periods_times()
    assert period == pytest.approx(100e-9)
    assert clock == pytest.approx(0.6e-6)
    assert en == pytest.approx(1.725e-6)
    assert start == pytest.approx(1.8e-6)
    # EN a quarter period into a CLK high half, CLK rising on whole periods from its start
    assert (en - clock) / period % 1 == pytest.approx(0.25)
    assert (start - clock) / period == pytest.approx(round((start - clock) / period))


def test_first_periods_deck_windows_and_sources():
    text, names = sweep_bench.first_periods_deck(SETTING, -0.5, periods=3)
    lines = text.splitlines()
    assert "Ven      en_cmd     0 pwl(0 0 1.725e-06 0 1.726e-06 1.2)" in lines
    assert next(line for line in lines if line.startswith("Vclk")).split()[5] == "6e-07"
    assert "meas tran q_1_from find v(q_am) at=1.8e-06" in lines
    assert "meas tran q_1_to find v(q_am) at=1.9e-06" in lines
    assert "meas tran q_3_from find v(q_am) at=2e-06" in lines
    assert "meas tran q_3_to find v(q_am) at=2.1e-06" in lines
    assert names[-3:] == ["q_1_fc", "q_2_fc", "q_3_fc"]
    # the double layer starts where a -1 uA current holds it
    assert "v(xel.dl)=-0.2" in text
    assert lines.index(".endc") > max(index for index, line in enumerate(lines) if line.startswith("echo"))


def test_first_start_check():
    good = {"en_rise_ns": 1725.6, "clk_start_ns": 1800.7, "pd1_start_ns": 1803.0}
    sweep_bench.check_first_start(good)
    for name, value in (("en_rise_ns", 1805.0), ("clk_start_ns", 1900.7), ("pd1_start_ns", 1870.0),
                        ("pd1_start_ns", 1799.0)):
        with pytest.raises(MeasurementError):
            sweep_bench.check_first_start({**good, name: value})


# -----------------------------------------------------------------------------------------------------
# model at a temperature and supply
# -----------------------------------------------------------------------------------------------------

def test_header_point():
    assert sweep_bench.header_point("* ff\n.temp 70\n.param vdd=3.6\n.param vddd=1.32\n") == (70.0, 3.6)
    with pytest.raises(sweep_bench.sim.SimulationError):
        sweep_bench.header_point("* ff\n.param vdd=3.6\n")
    with pytest.raises(sweep_bench.sim.SimulationError):
        sweep_bench.header_point("* ff\n.temp 70\n.param vddd=1.32\n")


def test_model_gain_error_known_answer_and_sign():
    # +1.01 uA and -0.99 uA: 2.0 uS, exactly the nominal 10 MHz * 200 fF
    assert sweep_bench.model_gain_error(1.01e-6, -0.99e-6) == pytest.approx(0.0, abs=1e-9)
    assert sweep_bench.model_gain_error(1.03e-6, -1.03e-6) == pytest.approx(3.0)
    assert sweep_bench.model_gain_error(0.5e-6, -0.5e-6) == pytest.approx(-50.0)
    with pytest.raises(MeasurementError):
        sweep_bench.model_gain_error(-1e-6, 1e-6)

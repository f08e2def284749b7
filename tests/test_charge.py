# -----------------------------------------------------------------------------------------------------
# test_charge.py   Charge integrator against a known charge per period
# -----------------------------------------------------------------------------------------------------
from pathlib import Path

import pytest

import channel_sim as sim
import charge
from spicedata import MeasurementError

CASE = Path(__file__).resolve().parent / "cases" / "charge" / "switched_cap.spice"
PERIOD = 1e-6
PER_PERIOD = 1e-12
FARADS = charge.farads_for(1e-6, PERIOD)


def _deck(with_integrator=True, periods=(4, 9), reltol="1e-3"):
    begin, end = (count * PERIOD for count in periods)
    lines = ["* switched capacitor with a charge integrator", f'.include "{CASE}"']
    if with_integrator:
        lines += charge.integrator_cards("vam", "q_am", FARADS)
    lines += [f".options method=gear reltol={reltol}", ".tran 1n 10u 0 10n uic", ".control", "run",
              *charge.window_cards("q_window", "q_am", FARADS, begin, end), ".endc", ".end", ""]
    return "\n".join(lines)


def _window_charge(tmp_path, text):
    log = sim.run("switched_cap", text, tmp_path)
    (value,) = charge.read_charges(log, ["q_window"])
    return value


# known answer
def test_integrator_takes_the_charge_of_five_periods(tmp_path):
    value = _window_charge(tmp_path, _deck())
    assert value == pytest.approx(5 * PER_PERIOD, rel=5e-4)


def test_integrator_takes_one_period(tmp_path):
    value = _window_charge(tmp_path, _deck(periods=(6, 7)))
    assert value == pytest.approx(PER_PERIOD, rel=5e-4)


def test_integrator_holds_with_the_step_control(tmp_path):
    loose = _window_charge(tmp_path, _deck(reltol="1e-3"))
    tight = _window_charge(tmp_path, _deck(reltol="1e-5"))
    assert loose == pytest.approx(tight, rel=5e-4)


# missing integrator
def test_deck_without_integrator_fails(tmp_path):
    with pytest.raises((sim.SimulationError, MeasurementError)):
        _window_charge(tmp_path, _deck(with_integrator=False))


def test_garbled_charge_fails():
    with pytest.raises(MeasurementError):
        charge.read_charges("q_window = 1.2.3e-12\n", ["q_window"])


def test_missing_charge_fails():
    with pytest.raises(MeasurementError):
        charge.read_charges("q_other = 1e-12\n", ["q_window"])


# cards
def test_window_must_not_end_before_it_begins():
    with pytest.raises(ValueError):
        charge.window_cards("q", "q_am", FARADS, 2e-6, 1e-6)


def test_integrator_capacitance_follows_the_range():
    assert charge.farads_for(1e-6, 1e-7) == pytest.approx(1e-12)
    assert charge.farads_for(10e-12, 2e-3) == pytest.approx(2e-13)
    with pytest.raises(ValueError):
        charge.integrator_cards("vam", "q_am", 0)


def test_integrator_sign_follows_the_ammeter():
    cards = charge.integrator_cards("vam", "q_am", FARADS)
    assert cards[0].split()[:4] == ["Fq_am", "0", "q_am", "vam"]

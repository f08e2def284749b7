# -----------------------------------------------------------------------------------------------------
# test_electrode.py   Double layer of the decks and the electrode record
# -----------------------------------------------------------------------------------------------------
import math
from pathlib import Path

import pytest

import channel_sim as sim
import electrode_bench
import electrode_record
from spicedata import MeasurementError

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(autouse=True)
def kit(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")


def _deck(**options):
    return sim.deck("* tt\n.param vdd=3.3\n", "cells.spice", [-0.5], sim.HIGH, 3.3, 1.2, elec_ic=-0.2, **options)


def _cards(text):
    return [line for line in text.splitlines() if line.startswith((".ic", ".param electrode_cdl"))]


# -----------------------------------------------------------------------------------------------------
# decks
# -----------------------------------------------------------------------------------------------------

def test_default_deck_keeps_the_bench_electrode():
    text = _deck()
    assert text == _deck(double_layer=None)
    growth = math.exp((sim.RAMP + sim.EN_DELAY) / (200e3 * 100e-12))
    assert _cards(text) == [f".ic v(xel.ce)=0 v(xel.dl)={-0.2 * growth:.9g}"]
    assert "electrode_cdl" not in text


def test_double_layer_sets_the_parameter_after_the_electrode():
    lines = _deck(double_layer=10e-12).splitlines()
    card = lines.index(".param electrode_cdl=1e-11")
    assert card > next(index for index, line in enumerate(lines) if "electrode.spice" in line)
    # 2 us against 1.7 us to EN: the start is higher by exp(0.85), not by the 100 pF cell's exp(0.085)
    assert lines[card + 1] == f".ic v(xel.ce)=0 v(xel.dl)={-0.2 * math.exp(0.85):.9g}"


def test_fast_and_missing_double_layer():
    assert _cards(_deck(double_layer=1e-12)) == [".param electrode_cdl=1e-12", ".ic v(xel.ce)=0 v(xel.dl)=-0.2"]
    assert _cards(_deck(double_layer=0.0)) == [".param electrode_cdl=0", ".ic v(xel.ce)=0"]


def test_electrode_default_is_100_pf():
    text = (ROOT / "benches" / "electrode.spice").read_text()
    assert ".param electrode_cdl = 100p" in text
    assert ".subckt electrode ELEC CE_REF GUARD VSSA cdl={electrode_cdl}" in text
    assert "Cdl   dl   ce   {cdl}" in text


# -----------------------------------------------------------------------------------------------------
# figures
# -----------------------------------------------------------------------------------------------------

def test_gain_error_known_answer_and_sign():
    assert electrode_bench.gain_error_pct(1.02e-6, -1.00e-6) == pytest.approx(1.0)
    assert electrode_bench.gain_error_pct(0.49e-6, -0.49e-6) == pytest.approx(-51.0)
    assert electrode_bench.gain_error_pct(-1.0e-6, 1.0e-6) == pytest.approx(-200.0)
    with pytest.raises(MeasurementError):
        electrode_bench.gain_error_pct(float("nan"), -1e-6)


def test_trimmed_error_known_answer():
    gain, offset = 2.04e-6, 10e-9
    assert electrode_bench.trimmed_error_pct(1.03e-6, 0.5, gain, offset) == pytest.approx(0.0, abs=1e-9)
    assert electrode_bench.trimmed_error_pct(1.04e-6, 0.5, gain, offset) == pytest.approx(0.980392, rel=1e-5)
    # -1.05 uA maps to -1.0392 uA against -1 uA: too large, so positive
    assert electrode_bench.trimmed_error_pct(-1.05e-6, -0.5, gain, offset) == pytest.approx(3.921569, rel=1e-5)
    with pytest.raises(MeasurementError):
        electrode_bench.trimmed_error_pct(1e-6, 0.0, gain, offset)


def test_load_figures_trim_on_the_100_pf_cell():
    loads = [1e-9, 100e-12, 0.0]
    currents = [(1.02e-6, -1.00e-6), (1.03e-6, -1.01e-6), (0.515e-6, -0.505e-6)]
    figures = electrode_bench.load_figures(loads, currents)
    assert figures["trim_gain_us"] == pytest.approx(2.04)
    assert figures["trim_offset_na"] == pytest.approx(10.0)
    assert figures["trimmed_plus_1_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["trimmed_minus_1_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["cdl_0_pf"] == pytest.approx(1000.0)
    # half the current at both signs reads about -50 % after trim
    assert figures["trimmed_plus_2_pct"] == pytest.approx((0.505 / 1.02 - 1) * 100)
    assert figures["trimmed_minus_2_pct"] == pytest.approx((0.515 / 1.02 - 1) * 100)
    assert figures["gain_err_0_pct"] == pytest.approx(1.0)


def test_load_figures_reject_bad_input():
    with pytest.raises(MeasurementError):
        electrode_bench.load_figures([1e-9, 0.0], [(1e-6, -1e-6), (1e-6, -1e-6)])
    with pytest.raises(MeasurementError):
        electrode_bench.load_figures([100e-12, 0.0], [(1e-6, -1e-6)])
    with pytest.raises(MeasurementError):
        electrode_bench.load_figures([100e-12, 0.0], [(1e-6, -1e-6), (-1e-6, 1e-6)])


# -----------------------------------------------------------------------------------------------------
# record
# -----------------------------------------------------------------------------------------------------
LOADS = [1e-9, 100e-12, 0.0]


def _log(**changes):
    values = {}
    for index, (load, plus, minus) in enumerate(zip(LOADS, [1.02, 1.03, 0.515], [-1.00, -1.01, -0.505])):
        values.update({f"cdl_{index}_pf": load * 1e12, f"plus_{index}_ua": plus, f"minus_{index}_ua": minus,
                       f"elec_plus_{index}_v": 1.85, f"elec_minus_{index}_v": 1.45})
    values.update(changes)
    return "\n".join(f"{name} = {value}" for name, value in values.items()) + "\n"


def test_corner_rows_known_answer():
    rows = electrode_record.corner_rows("ss_cold", _log(), LOADS)
    assert [row[:4] for row in rows] == [["ss_cold", 1000.0, 1.02, -1.0], ["ss_cold", 100.0, 1.03, -1.01],
                                         ["ss_cold", 0.0, 0.515, -0.505]]
    assert rows[0][6] == pytest.approx(1.0)
    assert rows[1][7:] == [0.0, 0.0]
    assert rows[2][7] == pytest.approx((0.505 / 1.02 - 1) * 100, abs=1e-5)


def test_corner_rows_garbled_or_missing_fail():
    with pytest.raises(MeasurementError):
        electrode_record.corner_rows("tt", _log().replace("plus_2_ua", "plus_2_x"), LOADS)
    with pytest.raises(MeasurementError):
        electrode_record.corner_rows("tt", _log(minus_1_ua="nan-ish"), LOADS)
    with pytest.raises(MeasurementError):
        electrode_record.corner_rows("tt", _log(cdl_1_pf=10.0), LOADS)


def test_record_names_its_runs(tmp_path):
    path = tmp_path / "electrode.csv"
    electrode_record.write_record(path, [["tt", 100.0, 1, -1, 1.8, 1.4, 0, 0, 0]], ["sim a --corner tt", "sim b"])
    lines = path.read_text().splitlines()
    assert lines[0] == ("# generated by scripts/electrode_record.py from 'sim a --corner tt' and 'sim b' "
                        "(extracted core); do not edit")
    assert lines[1].split(",") == electrode_record.COLUMNS

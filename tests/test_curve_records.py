# -----------------------------------------------------------------------------------------------------
# test_curve_records.py   Tests of the first-period and temperature-supply records
# -----------------------------------------------------------------------------------------------------
from pathlib import Path

import pytest

import channel_sim as sim
import curve_records as records
from spicedata import MeasurementError
from sweeps import run_folders

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "curve_records"
PARAMS = {"C_ARM": 200e-15, "C_BRIDGE": 200e-15, "POLE": 0.5}


# -----------------------------------------------------------------------------------------------------
# fractions
# -----------------------------------------------------------------------------------------------------

def test_fractions_of_a_known_start():
    # first period half, second 1.5 times, settled at 100 fC
    charges = [50e-15, 150e-15] + [100e-15] * 27
    rows = records.period_fractions(charges, shown=3)
    assert [row[0] for row in rows] == [1, 2, 3]
    assert [row[2] for row in rows] == pytest.approx([0.5, 1.5, 1.0])
    assert rows[1][1] * 1e15 == pytest.approx(150.0)


def test_fractions_of_a_negative_input_stay_positive():
    charges = [-200e-15] + [-100e-15] * 28
    assert records.period_fractions(charges, shown=1)[0][2] == pytest.approx(2.0)


def test_settled_mean_takes_periods_20_to_29():
    charges = [1.0] * 19 + [2.0] * 10 + [100.0]
    assert records.period_fractions(charges, shown=1)[0][2] == pytest.approx(0.5)


def test_fractions_reject_short_empty_or_mixed_sign():
    with pytest.raises(MeasurementError):
        records.period_fractions([1e-15] * 28)
    with pytest.raises(MeasurementError):
        records.period_fractions([0.0] * 29)
    with pytest.raises(MeasurementError):
        records.period_fractions([1e-15] * 28 + [-1e-15])


# -----------------------------------------------------------------------------------------------------
# parsing
# -----------------------------------------------------------------------------------------------------

def transistor_log(plus, minus):
    lines = ["plus_input_v = 0.5", "minus_input_v = -0.5"]
    lines += [f"plus_q_{index + 1}_fc = {value}" for index, value in enumerate(plus)]
    lines += [f"minus_q_{index + 1}_fc = {value}" for index, value in enumerate(minus)]
    return "\n".join(lines) + "\n"


def test_transistor_charges_in_coulomb_and_order():
    text = transistor_log([90.0, 110.0] + [101.8] * 27, [-120.0] + [-101.8] * 28)
    plus = records.transistor_charges(text, "plus")
    assert [value * 1e15 for value in plus[:2]] == pytest.approx([90.0, 110.0])
    assert records.transistor_charges(text, "minus")[0] * 1e15 == pytest.approx(-120.0)


def test_transistor_charges_missing_or_garbled_fail():
    text = transistor_log([100.0] * 28, [-100.0] * 29)
    with pytest.raises(MeasurementError):
        records.transistor_charges(text, "plus")
    with pytest.raises(MeasurementError):
        records.transistor_charges(text.replace("minus_q_3_fc = -100.0", "minus_q_3_fc = nan"), "minus")
    with pytest.raises(MeasurementError):
        records.transistor_charges(text.replace("minus_q_3_fc = -100.0", "minus_q_3_fc = -1o0"), "minus")


def test_model_charges_known_answer():
    text = "period = 1 1.0e-13\nnoise\nperiod = 2 -2.5e-14\n$finish called\n"
    assert [value * 1e15 for value in records.model_charges(text, 2)] == pytest.approx([100.0, -25.0])


def test_model_charges_short_garbled_or_out_of_order_fail():
    with pytest.raises(MeasurementError):
        records.model_charges("period = 1 1.0e-13\n", 2)
    with pytest.raises(MeasurementError):
        records.model_charges("period = 1 1.0e-13\nperiod = 2 x\n", 2)
    with pytest.raises(MeasurementError):
        records.model_charges("period = 2 1.0e-13\nperiod = 1 1.0e-13\n", 2)
    with pytest.raises(MeasurementError):
        records.model_charges("period = 1 1.0e-13 7\n", 1)
    with pytest.raises(MeasurementError):
        records.model_charges("", 1)


def test_first_periods_rows_keep_source_and_sign():
    text = transistor_log([50.0] + [100.0] * 28, [-150.0] + [-100.0] * 28)
    model = {0.5: [101e-15] * 29, -0.5: [-101e-15] * 29}
    rows = records.first_periods_rows(text, model)
    assert len(rows) == 4 * records.FIRST_SHOWN
    assert rows[0][:3] == ["extracted_core", 0.5, 1] and float(rows[0][4]) == pytest.approx(0.5)
    minus = rows[records.FIRST_SHOWN]
    assert minus[:3] == ["extracted_core", -0.5, 1] and float(minus[3]) * 1e15 == pytest.approx(-150.0)
    assert float(minus[4]) == pytest.approx(1.5)
    assert rows[-1][:3] == ["model", -0.5, records.FIRST_SHOWN] and float(rows[-1][4]) == pytest.approx(1.0)


# -----------------------------------------------------------------------------------------------------
# temperature and supply
# -----------------------------------------------------------------------------------------------------

def test_model_rows_of_a_temperature_sweep():
    rows = records.model_rows(run_folders(CASES, "model_point"), "temp", [0, 27, 70])
    assert [row[1] for row in rows] == [0, 27, 70]
    assert rows[0][:5] == ["temp", 0, 3.3, 1.5, -2.1]
    assert rows[2][5] == pytest.approx(204.1)


def test_model_rows_sort_and_check_the_sweep():
    runs = run_folders(CASES, "model_point")
    backwards = dict(reversed(list(runs.items())))
    assert [row[1] for row in records.model_rows(backwards, "temp", [0, 27, 70])] == [0, 27, 70]
    with pytest.raises(MeasurementError):
        records.model_rows(runs, "temp", [0, 27])
    with pytest.raises(MeasurementError):
        records.model_rows(runs, "vdd", [3.0, 3.3, 3.6])


def test_model_rows_missing_figure_or_run_fails(tmp_path):
    runs = run_folders(CASES, "model_point")
    runs["tt_temp_27"] = runs["tt_temp_27"].replace("i0_na", "i0")
    with pytest.raises(MeasurementError):
        records.model_rows(runs, "temp", [0, 27, 70])
    with pytest.raises(MeasurementError):
        run_folders(tmp_path, "model_point")


def test_failed_record_writes_nothing(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "RECORDS_DIR", tmp_path / "records")
    status = records.main(["curve_records.py", "--out", str(tmp_path / "out"), "--collect", "model_temp_supply"])
    assert status == 1
    assert not (tmp_path / "records" / "model_temp_supply.csv").exists()


# -----------------------------------------------------------------------------------------------------
# model in Icarus
# -----------------------------------------------------------------------------------------------------

def test_model_first_periods_follow_the_loop_pole(tmp_path):
    # the first packet is the target and the model does not ring, so every period carries
    # C_ARM * 0.5 V with the sign of the input
    plus = records.model_first_periods(PARAMS, 3.3, 0.5, tmp_path, count=4)
    minus = records.model_first_periods(PARAMS, 3.3, -0.5, tmp_path, count=4)
    assert [value * 1e15 for value in plus] == pytest.approx([100.0] * 4, rel=1e-3)
    assert [value * 1e15 for value in minus] == pytest.approx([-100.0] * 4, rel=1e-3)


def test_model_first_periods_scale_with_the_arm(tmp_path):
    plus = records.model_first_periods({**PARAMS, "C_ARM": 400e-15}, 3.3, 0.5, tmp_path, count=2)
    assert [value * 1e15 for value in plus] == pytest.approx([200.0] * 2, rel=1e-3)
    with pytest.raises(sim.SimulationError):
        records.model_first_periods({"NO_SUCH": 1.0}, 3.3, 0.5, tmp_path, count=2)

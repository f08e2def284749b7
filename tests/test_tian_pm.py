# -----------------------------------------------------------------------------------------------------
# test_tian_pm.py   Phase margin from synthetic Tian probe data
# -----------------------------------------------------------------------------------------------------
import numpy as np
import pytest

from spicedata import MeasurementError
import tian_pm

FREQUENCY = np.logspace(0, 10, 2001)


def probe_runs(gain, beta=0.3, output_resistance=1e3, load=1e-12):
    """v1, i1, v2, i2 of an amplifier -gain*beta*v(x) behind output_resistance, load capacitance at x."""
    s = 2j * np.pi * FREQUENCY
    admittance = s * load
    denominator = 1 + gain * beta + admittance * output_resistance
    v1 = 1 / denominator
    i1 = -admittance * v1
    v2 = output_resistance / denominator
    i2 = 1 - admittance * v2
    true_loop = gain * beta / (1 + admittance * output_resistance)
    return (v1, i1, v2, i2), true_loop


def two_pole(dc_gain, first_pole, second_pole):
    s = 2j * np.pi * FREQUENCY
    return dc_gain / ((1 + s / (2 * np.pi * first_pole)) * (1 + s / (2 * np.pi * second_pole)))


def reference_margin(loop):
    crossing = np.argmax(np.abs(loop) < 1)
    return 180 + np.degrees(np.unwrap(np.angle(loop)))[crossing]


def write_case(folder, name, runs):
    columns = []
    for vector in runs:
        columns += [FREQUENCY, vector.real, vector.imag]
    np.savetxt(folder / f"tian_{name}.txt", np.column_stack(columns))


def test_known_loop():
    runs, loop = probe_runs(two_pole(1e4, 1e3, 3e6))
    margin = tian_pm.phase_margin(FREQUENCY, tian_pm.return_ratio(*runs))
    assert margin == pytest.approx(reference_margin(loop), abs=0.5)
    assert 40 < margin < 70


def test_double_gain_moves_margin():
    low = tian_pm.phase_margin(FREQUENCY, tian_pm.return_ratio(*probe_runs(two_pole(1e4, 1e3, 30e6))[0]))
    high = tian_pm.phase_margin(FREQUENCY, tian_pm.return_ratio(*probe_runs(two_pole(2e4, 1e3, 30e6))[0]))
    assert low - high > 5


def test_positive_feedback_fails():
    runs, _ = probe_runs(-two_pole(1e4, 1e3, 30e6))
    with pytest.raises(MeasurementError):
        tian_pm.phase_margin(FREQUENCY, tian_pm.return_ratio(*runs))


def test_swapped_runs_differ():
    (v1, i1, v2, i2), loop = probe_runs(two_pole(1e4, 1e3, 30e6))
    with pytest.raises(MeasurementError):
        tian_pm.phase_margin(FREQUENCY, tian_pm.return_ratio(v2, i2, v1, i1))


def test_worst_case_in_both_orders(tmp_path, capsys):
    good, _ = probe_runs(two_pole(1e4, 1e3, 100e6))
    poor, poor_loop = probe_runs(two_pole(1e4, 1e3, 10e6))
    for first, second in (("alpha", "beta"), ("beta", "alpha")):
        folder = tmp_path / first
        folder.mkdir()
        write_case(folder, first, good)
        write_case(folder, second, poor)
        assert tian_pm.main(["tian_pm", str(folder)]) == 0
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
        assert float(printed["pm_deg"]) == pytest.approx(reference_margin(poor_loop), abs=0.5)
        assert float(printed[f"pm_{second}_deg"]) == float(printed["pm_deg"])


def test_missing_folder_content_fails(tmp_path):
    assert tian_pm.main(["tian_pm", str(tmp_path)]) == 1


def test_garbled_file_fails(tmp_path):
    runs, _ = probe_runs(two_pole(1e4, 1e3, 30e6))
    write_case(tmp_path, "cut", runs)
    path = tmp_path / "tian_cut.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:10] + ["1.0e3 nan-ish"] + lines[11:]) + "\n")
    assert tian_pm.main(["tian_pm", str(tmp_path)]) == 1


def test_short_row_fails(tmp_path):
    runs, _ = probe_runs(two_pole(1e4, 1e3, 30e6))
    write_case(tmp_path, "short", runs)
    path = tmp_path / "tian_short.txt"
    lines = path.read_text().splitlines()
    lines[5] = " ".join(lines[5].split()[:-3])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        tian_pm.case_margin(path)

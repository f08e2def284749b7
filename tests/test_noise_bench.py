# -----------------------------------------------------------------------------------------------------
# test_noise_bench.py   Noise conversion and band integration
# -----------------------------------------------------------------------------------------------------
import math

import numpy as np
import pytest

import noise_bench as nb
from spicedata import MeasurementError

FREQUENCY = np.logspace(-1, 9, 201)
KT_300 = 1.380649e-23 * 300.0


def _write_noise(path, frequency, input_density, gain):
    rows = [f"{f:.10e} {v:.10e} {f:.10e} {v * gain:.10e}" for f, v in zip(frequency, input_density)]
    path.write_text("\n".join(rows) + "\n")


# -----------------------------------------------------------------------------------------------------
# band integration
# -----------------------------------------------------------------------------------------------------

def test_white_density_over_the_band():
    assert nb.band_power(FREQUENCY, np.full_like(FREQUENCY, 1e-12)) == pytest.approx(9.9e-12, rel=1e-9)


def test_flicker_density_over_the_band():
    # K/f gives K ln(100) over 0.1 to 10 Hz
    assert nb.band_power(FREQUENCY, 1e-10 / FREQUENCY) == pytest.approx(1e-10 * math.log(100), rel=1e-6)


def test_band_between_grid_points():
    frequency = np.logspace(-2, 2, 7)
    assert nb.band_power(frequency, np.full_like(frequency, 2.0), 0.5, 5.0) == pytest.approx(9.0, rel=1e-6)


def test_spectrum_short_of_the_band_fails():
    frequency = np.logspace(0, 9, 181)
    with pytest.raises(MeasurementError):
        nb.band_power(frequency, np.ones_like(frequency))


@pytest.mark.parametrize("bad", [0.0, -1e-12, math.nan, math.inf])
def test_bad_density_fails(bad):
    density = np.full_like(FREQUENCY, 1e-12)
    density[40] = bad
    with pytest.raises(MeasurementError):
        nb.band_power(FREQUENCY, density)


def test_falling_frequencies_fail():
    with pytest.raises(MeasurementError):
        nb.band_power(FREQUENCY[::-1], np.full_like(FREQUENCY, 1e-12))


# -----------------------------------------------------------------------------------------------------
# conversion to current
# -----------------------------------------------------------------------------------------------------

def test_voltage_to_current_known_value():
    # 100 nV/rtHz at 10 MHz on 200 fF, weight 2: 4 uS * 100 nV = 0.4 pA/rtHz
    assert nb.current_density(1e-14, 10e6, 2.0) == pytest.approx((0.4e-12) ** 2, rel=1e-9)


def test_amplifier_counts_twice_the_buffer():
    amp = nb.current_density(1e-14, 500.0, nb.AMP_WEIGHT)
    inbuf = nb.current_density(1e-14, 500.0, nb.INBUF_WEIGHT)
    assert amp / inbuf == pytest.approx(4.0)


def test_arm_ktc_known_value():
    # 16 kT f C at 300 K, 500 Hz and 200 fF
    assert nb.arm_density(500.0, 300.0 - 273.15) == pytest.approx(6.6271e-30, rel=1e-4)
    assert nb.arm_density(500.0, 26.85, arms=1) == pytest.approx(4 * KT_300 * 500 * 200e-15, rel=1e-9)


def test_arm_ktc_follows_temperature_and_clock():
    assert nb.arm_density(100.0, 70.0) / nb.arm_density(500.0, 0.0) == pytest.approx(343.15 / 273.15 / 5, rel=1e-9)


def test_hold_ktc_rate():
    # at 10 MHz a held value lasts 256 us; at 100 Hz every clock period draws a new one
    hold_variance = KT_300 / 1.2e-12
    assert nb.hold_density(10e6, 26.85) == pytest.approx((2e-6) ** 2 * 2 * hold_variance * 256e-6, rel=1e-9)
    assert nb.hold_density(100.0, 26.85) == pytest.approx((2e-11) ** 2 * 2 * hold_variance / 100.0, rel=1e-9)


def test_folded_density_known_value():
    # output 4e-16 V^2/Hz white, gain 2: 1e-16 V^2/Hz input-referred over 5 MHz to 1 GHz
    output = np.full_like(FREQUENCY, 4e-16)
    variance = 1e-16 * (1e9 - 5e6)
    expected = (2e-6) ** 2 * 2 * variance / 10e6
    assert nb.folded_density(output, FREQUENCY, 2.0, 10e6, 1.0) == pytest.approx(expected, rel=1e-6)


# -----------------------------------------------------------------------------------------------------
# figures from known spectra
# -----------------------------------------------------------------------------------------------------

def _spectra(amp_p1=1e-14, amp_p2=1e-14, inbuf=1e-14):
    spectra = {}
    for bias in ("full", "quarter"):
        spectra[f"hamp_p1_{bias}"] = (FREQUENCY, np.full_like(FREQUENCY, amp_p1), np.full_like(FREQUENCY, amp_p1 * 10.24))
        spectra[f"hamp_p2_{bias}"] = (FREQUENCY, np.full_like(FREQUENCY, amp_p2), np.full_like(FREQUENCY, amp_p2 * 10.24))
        spectra[f"inbuf_{bias}"] = (FREQUENCY, np.full_like(FREQUENCY, inbuf), np.full_like(FREQUENCY, inbuf))
    for name in nb.RESISTOR_CHECK:
        spectra[f"res_{name}"] = (FREQUENCY, np.full_like(FREQUENCY, 1e-30), np.full_like(FREQUENCY, 4 * KT_300 * 1e4))
    return spectra, {name: 1e4 for name in nb.RESISTOR_CHECK}


def test_figures_from_white_spectra():
    values = nb.figures(*_spectra(), 26.85)
    band = math.sqrt(9.9)
    # 100 nV/rtHz: amplifier 2 f C, buffer f C
    assert values["hr_amp_pa"] == pytest.approx(4e-6 * 1e-7 * band * 1e12, rel=1e-6)
    assert values["hr_inbuf_pa"] == pytest.approx(2e-6 * 1e-7 * band * 1e12, rel=1e-6)
    assert values["lr_amp_fa"] == pytest.approx(2e-10 * 1e-7 * band * 1e15, rel=1e-6)
    assert values["lr100_inbuf_fa"] == pytest.approx(2e-11 * 1e-7 * band * 1e15, rel=1e-6)
    assert values["lr_ktc_fa"] == pytest.approx(math.sqrt(16 * KT_300 * 500 * 200e-15 * 9.9) * 1e15, rel=1e-6)
    parts = ("amp", "inbuf", "ktc", "hold", "folded")
    # input-referred 1e-14 V^2/Hz from 50 Hz to the sweep's end, sampled by both amplifiers at 100 Hz
    variance = 1e-14 * (FREQUENCY[-1] - 50.0)
    folded = 9.9 * ((2 * 100 * 200e-15) ** 2 + (100 * 200e-15) ** 2) * 2 * variance / 100
    assert values["lr100_folded_fa"] == pytest.approx(math.sqrt(folded) * 1e15, rel=1e-6)
    assert values["lr100_fa"] == pytest.approx(math.sqrt(sum(values[f"lr100_{part}_fa"] ** 2 for part in parts)), rel=1e-9)
    assert values["amp_full_1hz_nv"] == pytest.approx(100.0, rel=1e-6)
    assert values["rppd_1hz_over_4ktr"] == pytest.approx(1.0, rel=1e-6)


def test_worst_switch_state_both_orders():
    louder_p1 = nb.figures(*_spectra(amp_p1=4e-14, amp_p2=1e-14), 27.0)
    louder_p2 = nb.figures(*_spectra(amp_p1=1e-14, amp_p2=4e-14), 27.0)
    assert louder_p1["hr_amp_pa"] == pytest.approx(louder_p2["hr_amp_pa"])
    assert louder_p1["amp_full_1hz_nv"] == pytest.approx(200.0, rel=1e-6)


# -----------------------------------------------------------------------------------------------------
# reading the noise runs
# -----------------------------------------------------------------------------------------------------

def test_read_noise_squares_densities(tmp_path):
    path = tmp_path / "n.txt"
    _write_noise(path, FREQUENCY, np.full_like(FREQUENCY, 1e-7), 3.2)
    frequency, input_density, output_density = nb.read_noise(path, nb.AMP_GAIN, "amp")
    assert input_density[0] == pytest.approx(1e-14)
    assert output_density[0] == pytest.approx(1e-14 * 3.2 ** 2)


def test_read_noise_wrong_gain_fails(tmp_path):
    path = tmp_path / "n.txt"
    _write_noise(path, FREQUENCY, np.full_like(FREQUENCY, 1e-7), 0.5)
    with pytest.raises(MeasurementError):
        nb.read_noise(path, nb.INBUF_GAIN, "inbuf")


def test_read_noise_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        nb.read_noise(tmp_path / "absent.txt", nb.INBUF_GAIN, "inbuf")


def test_read_noise_garbled_file_fails(tmp_path):
    path = tmp_path / "n.txt"
    _write_noise(path, FREQUENCY, np.full_like(FREQUENCY, 1e-7), 1.0)
    lines = path.read_text().splitlines()
    lines[10] = lines[10].replace("e-07", "e-O7")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        nb.read_noise(path, nb.INBUF_GAIN, "inbuf")


def test_read_noise_cut_file_fails(tmp_path):
    path = tmp_path / "n.txt"
    _write_noise(path, FREQUENCY, np.full_like(FREQUENCY, 1e-7), 1.0)
    path.write_text(path.read_text() + "1.0e+10 1.0e-07\n")
    with pytest.raises(MeasurementError):
        nb.read_noise(path, nb.INBUF_GAIN, "inbuf")


def test_simulate_without_outputs_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(nb.sim, "run_together", lambda decks, folder, at_once: ["", "", "r_rppd = 1e4\n"])
    setting = {"header": "", "netlist": "x.spice", "folder": str(tmp_path), "vdd": 3.3, "vddd": 1.2}
    with pytest.raises(MeasurementError):
        nb.simulate(setting)


def test_bench_without_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert nb.main(["noise_bench.py"]) == 1
    assert capsys.readouterr().out == ""

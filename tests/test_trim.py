# -----------------------------------------------------------------------------------------------------
# test_trim.py   Trim, linearity and output-resistance arithmetic
# -----------------------------------------------------------------------------------------------------
import math

import pytest

import trim
from spicedata import MeasurementError


def test_two_point_fit_known_line():
    gain, offset = trim.two_point_fit(-0.5, -0.9e-6, 0.5, 1.1e-6)
    assert gain == pytest.approx(2e-6)
    assert offset == pytest.approx(0.1e-6)


def test_trim_removes_gain_and_offset():
    gain, offset = trim.two_point_fit(-0.5, -0.9e-6, 0.5, 1.1e-6)
    assert trim.trimmed_error_pct(1.1e-6, 0.5, gain, offset, 1e-6) == pytest.approx(0, abs=1e-9)


def test_trimmed_error_is_a_magnitude_both_ways():
    gain, offset = trim.two_point_fit(-0.5, -1e-6, 0.5, 1e-6)
    assert trim.trimmed_error_pct(1.04e-6, 0.5, gain, offset, 1e-6) == pytest.approx(4)
    assert trim.trimmed_error_pct(0.96e-6, 0.5, gain, offset, 1e-6) == pytest.approx(4)


def test_trimmed_error_catches_half_gain():
    gain, offset = trim.two_point_fit(-0.5, -1e-6, 0.5, 1e-6)
    assert trim.trimmed_error_pct(0.5e-6, 0.5, gain, offset, 1e-6) == pytest.approx(50)


def test_difference_error_cancels_offset():
    # trim at 10 pA plus 3 pA of leakage; the measurement has 5 pA of leakage and 2 % more gain
    error = trim.difference_error_pct(10.2e-12 + 5e-12, -10.2e-12 + 5e-12, 10e-12 + 3e-12, -10e-12 + 3e-12, 10e-12)
    assert error == pytest.approx(2)


def test_difference_error_swapped_sign_is_caught():
    error = trim.difference_error_pct(-10e-12, 10e-12, 10e-12, -10e-12, 10e-12)
    assert error == pytest.approx(200)


def test_endpoint_nonlinearity_known_bow():
    inputs = [-0.5 + 0.125 * index for index in range(9)]
    currents = [2e-6 * volts + 5e-9 * (1 - (volts / 0.5) ** 2) for volts in inputs]
    assert trim.endpoint_nonlinearity_pct(inputs, currents, 1e-6) == pytest.approx(0.5)
    assert trim.endpoint_nonlinearity_pct(inputs[::-1], currents[::-1], 1e-6) == pytest.approx(0.5)


def test_endpoint_nonlinearity_of_a_line_is_zero():
    inputs = [-0.5, 0.0, 0.5]
    assert trim.endpoint_nonlinearity_pct(inputs, [-1e-6 + 3e-9, 3e-9, 1e-6 + 3e-9], 1e-6) == pytest.approx(0, abs=1e-9)


def test_output_resistance_both_signs_and_orders():
    # +25 MOhm: current falls by 24 nA as ELEC rises by 0.6 V
    assert trim.output_resistance(1.35, 1.012e-6, 1.95, 0.988e-6, 1e-12) == pytest.approx((25.0, 1))
    assert trim.output_resistance(1.95, 0.988e-6, 1.35, 1.012e-6, 1e-12) == pytest.approx((25.0, 1))
    # -25 MOhm: current rises as ELEC rises; the magnitude is still 25
    assert trim.output_resistance(1.35, 0.988e-6, 1.95, 1.012e-6, 1e-12) == pytest.approx((25.0, -1))
    assert trim.output_resistance(1.95, 1.012e-6, 1.35, 0.988e-6, 1e-12) == pytest.approx((25.0, -1))


def test_output_resistance_capped_when_current_does_not_move():
    assert trim.output_resistance(1.35, 1e-6, 1.95, 1e-6, 1e-12) == (trim.ROUT_CAP_MOHM, 1)


def test_output_resistance_needs_elec_to_move():
    with pytest.raises(MeasurementError):
        trim.output_resistance(1.35, 1e-6, 1.35, 0.9e-6, 1e-12)


def test_garbled_values_fail():
    with pytest.raises(MeasurementError):
        trim.two_point_fit(-0.5, math.nan, 0.5, 1e-6)
    with pytest.raises(MeasurementError):
        trim.trimmed_error_pct(None, 0.5, 2e-6, 0, 1e-6)
    with pytest.raises(MeasurementError):
        trim.endpoint_nonlinearity_pct([0.0, 0.5], [0.0, 1e-6], 1e-6)


def test_readback_line_error_both_orders():
    trim_in = [0.65 + 0.1 * index for index in range(21)]
    trim_out = [1.001 * volts - 0.002 for volts in trim_in]
    inputs = list(trim_in)
    outputs = [1.001 * volts - 0.002 for volts in inputs]
    outputs[7] += 0.8e-3
    assert trim.trimmed_line_error(trim_in, trim_out, inputs, outputs) == pytest.approx(0.8e-3 / 1.001)
    assert trim.trimmed_line_error(trim_in[::-1], trim_out[::-1], inputs[::-1], outputs[::-1]) == pytest.approx(
        0.8e-3 / 1.001)
    outputs[7] -= 1.6e-3
    assert trim.trimmed_line_error(trim_in, trim_out, inputs, outputs) == pytest.approx(0.8e-3 / 1.001)

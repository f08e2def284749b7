# -----------------------------------------------------------------------------------------------------
# trim.py   Trim fits and error figures
# -----------------------------------------------------------------------------------------------------
"""Pure arithmetic of the trim, linearity and output-resistance figures.

Every figure that a one-sided row judges is returned as a magnitude.
"""

import math

from spicedata import MeasurementError

ROUT_CAP_MOHM = 1e6


def _finite(*values):
    for value in values:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasurementError(f"value that is not a finite number: {value!r}")


def two_point_fit(x_low, y_low, x_high, y_high):
    """Gain and offset of the line through two points: y = gain * x + offset."""
    _finite(x_low, y_low, x_high, y_high)
    if x_high == x_low:
        raise MeasurementError("trim points coincide")
    gain = (y_high - y_low) / (x_high - x_low)
    if gain == 0:
        raise MeasurementError("trim gain is zero")
    return gain, y_low - gain * x_low


def trimmed_error_pct(current, input_volts, gain, offset, target):
    """Magnitude of the trimmed current's error against target, in percent.

    The trim maps a measured current back to the input that the fit says produced it; the nominal
    transconductance target / input_volts then turns that input into the current the user asked for.
    """
    _finite(current, input_volts, gain, offset, target)
    if input_volts == 0 or target == 0:
        raise MeasurementError("target or input is zero")
    corrected = (current - offset) / gain * (target / input_volts)
    return abs(corrected / target - 1) * 100


def difference_error_pct(current_plus, current_minus, trim_plus, trim_minus, target):
    """Low-range error: (I+ - I-)/2 scaled by the trim's own (I+ - I-)/2, against target, in percent.

    Trim and measurement use the same plus and minus inputs, so the trim gain is the trim run's half
    difference over target, and leakage offsets cancel in both differences.
    """
    _finite(current_plus, current_minus, trim_plus, trim_minus, target)
    trim_half = (trim_plus - trim_minus) / 2
    if trim_half == 0 or target == 0:
        raise MeasurementError("trim difference or target is zero")
    corrected = (current_plus - current_minus) / 2 / trim_half * target
    return abs(corrected / target - 1) * 100


def endpoint_nonlinearity_pct(inputs, currents, full_scale):
    """Largest distance of the currents from the line through the end points, in percent of full_scale."""
    if len(inputs) != len(currents) or len(inputs) < 3:
        raise MeasurementError("need at least three matching points")
    _finite(*inputs, *currents, full_scale)
    order = sorted(range(len(inputs)), key=lambda index: inputs[index])
    first, last = order[0], order[-1]
    gain, offset = two_point_fit(inputs[first], currents[first], inputs[last], currents[last])
    return max(abs(current - (gain * volts + offset)) for volts, current in zip(inputs, currents)) / abs(full_scale) * 100


def output_resistance(elec_first, current_first, elec_second, current_second, resolution):
    """Magnitude of delta V(ELEC) / delta I in MOhm, capped when delta I is below resolution, and its sign."""
    _finite(elec_first, current_first, elec_second, current_second, resolution)
    delta_v = elec_second - elec_first
    delta_i = current_second - current_first
    if delta_v == 0:
        raise MeasurementError("ELEC did not move")
    # the current falls as ELEC rises through a positive output resistance
    sign = -1 if delta_i * delta_v > 0 else 1
    if abs(delta_i) < resolution:
        return ROUT_CAP_MOHM, sign
    return min(abs(delta_v) / abs(delta_i) / 1e6, ROUT_CAP_MOHM), sign


def trimmed_line_error(inputs_trim, outputs_trim, inputs, outputs):
    """Largest distance of outputs, mapped through the line of the end points of the trim run, from inputs."""
    if len(inputs_trim) != len(outputs_trim) or len(inputs) != len(outputs) or len(inputs) < 2:
        raise MeasurementError("need matching points")
    low = min(range(len(inputs_trim)), key=lambda index: inputs_trim[index])
    high = max(range(len(inputs_trim)), key=lambda index: inputs_trim[index])
    gain, offset = two_point_fit(inputs_trim[low], outputs_trim[low], inputs_trim[high], outputs_trim[high])
    _finite(*inputs, *outputs)
    return max(abs((output - offset) / gain - volts) for volts, output in zip(inputs, outputs))

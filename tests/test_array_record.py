# -----------------------------------------------------------------------------------------------------
# test_array_record.py   Rows of the array record
# -----------------------------------------------------------------------------------------------------
import pytest

import array_record
from spicedata import MeasurementError


def _log(currents, one=1.01e-6, err=None, effect=None):
    errors = [(current / 1e-6 - 1) * 100 for current in currents]
    effects = [(current - one) / 1e-6 * 100 for current in currents]
    lines = [f"current_{index} = {current:.9g}" for index, current in enumerate(currents)]
    lines += [f"current_one = {one:.9g}", f"err_one_pct = {(one / 1e-6 - 1) * 100:.9g}",
              f"err_pct = {max(errors, key=abs) if err is None else err:.9g}",
              f"effect_pct = {max(effects, key=abs) if effect is None else effect:.9g}",
              "power_mw = 21.5", "power_one_mw = 2.69"]
    return "\n".join(lines) + "\n"


def test_row_of_a_known_log():
    currents = [1.01e-6] * 8
    currents[3] = 1.012e-6
    row = array_record.corner_row("ss_cold", _log(currents))
    assert row[0] == "ss_cold"
    assert row[1] == pytest.approx(1.2)
    assert row[2] == pytest.approx(0.2)
    assert row[3:5] == [21.5, 2.69]
    assert row[9] == pytest.approx(1.012)
    assert len(row) == len(array_record.COLUMNS)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_error_keeps_its_sign_in_either_order(order):
    currents = [1.02e-6, 0.97e-6] + [1.0e-6] * 6
    currents = currents[::order]
    row = array_record.corner_row("ff_hot", _log(currents, one=1.0e-6))
    assert row[1] == pytest.approx(-3.0)
    assert row[2] == pytest.approx(-3.0)


def test_printed_figure_that_disagrees_fails():
    with pytest.raises(MeasurementError, match="err_pct"):
        array_record.corner_row("tt", _log([1.01e-6] * 8, err=2.0))
    with pytest.raises(MeasurementError, match="effect_pct"):
        array_record.corner_row("tt", _log([1.01e-6] * 8, effect=-0.5))


def test_missing_or_garbled_figure_fails():
    text = _log([1.01e-6] * 8)
    with pytest.raises(MeasurementError, match="current_5"):
        array_record.corner_row("tt", text.replace("current_5 =", "current_5x ="))
    with pytest.raises(MeasurementError, match="unparsed"):
        array_record.corner_row("tt", text.replace("power_mw = 21.5", "power_mw = 21.5.3"))

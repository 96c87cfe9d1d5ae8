import pytest

from pllbench import measure


def test_centre_error_known_values():
    middle = (0.8e9 * 1.2e9) ** 0.5
    assert measure.centre_error_pct(2 * middle, 0.5 * middle) == pytest.approx(0.0, abs=1e-9)
    assert measure.centre_error_pct(2.2 * middle, 0.55 * middle) == pytest.approx(10.0)
    assert measure.centre_error_pct(1.8 * middle, 0.45 * middle) == pytest.approx(-10.0)


def test_centre_error_rejects_swapped_or_bad_bands():
    with pytest.raises(measure.MeasureError):
        measure.centre_error_pct(0.5e9, 2.0e9)
    with pytest.raises(measure.MeasureError):
        measure.centre_error_pct(float("nan"), 0.5e9)

import numpy as np
import pytest

from rebar_measure import MeasureError
from rebar_measure.model_records import line_error, merge_spectra


def test_line_error_of_a_known_cubic():
    vd = np.linspace(-0.016, 0.016, 221)
    error = line_error(vd, 0.002 + 19.6 * (vd - 50 * vd ** 3))
    # the middle tenth carries a little of the cubic into the slope
    assert error[-1] == pytest.approx(-19.6 * 50 * 0.016 ** 3, rel=0.02)
    assert error[0] == pytest.approx(19.6 * 50 * 0.016 ** 3, rel=0.02)
    assert error[110] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("vd", [np.linspace(0.001, 0.016, 50), np.linspace(0.016, -0.016, 50),
                                np.linspace(-0.016, 0.016, 10)])
def test_line_error_needs_a_rising_sweep_through_zero(vd):
    with pytest.raises(MeasureError):
        line_error(vd, 20 * vd)


def test_merge_spectra_places_the_transistor_points():
    frequency = 0.1 * 10 ** (np.arange(21) / 10)
    model = np.full(21, 2e-8)
    rows = merge_spectra(frequency, model, model / 2, {1.0: 3e-8, 10.0: 2.5e-8},
                         {1.0: 1e-8, 10.0: 0.9e-8})
    assert rows[0] == "freq_hz,model_vn,model_bias_vn,transistor_vn,transistor_bias_vn"
    assert rows[1] == "0.1,2e-08,1e-08,,"
    assert rows[11] == "1,2e-08,1e-08,3e-08,1e-08"
    assert rows[21] == "10,2e-08,1e-08,2.5e-08,9e-09"


def test_merge_spectra_fails_off_the_grid():
    frequency = np.array([1.0, 10.0])
    with pytest.raises(MeasureError, match="grid"):
        merge_spectra(frequency, [1e-8, 1e-8], [1e-9, 1e-9], {3.0: 1e-8}, {3.0: 1e-9})

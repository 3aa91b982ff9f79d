import math

import pytest

from rebar_measure import MeasureError, worst


@pytest.mark.parametrize("values", [[-52.0, -47.5], [-47.5, -52.0]])
def test_max_limit_takes_largest(values):
    assert worst(values, "max") == -47.5


@pytest.mark.parametrize("values", [[2.1e6, 1.4e6], [1.4e6, 2.1e6]])
def test_min_limit_takes_smallest(values):
    assert worst(values, "min") == 1.4e6


def test_three_values():
    assert worst([3.0, 9.0, 5.0], "max") == 9.0
    assert worst([3.0, 9.0, 5.0], "min") == 3.0


@pytest.mark.parametrize("values", [[math.nan, 1.0], [1.0, math.nan]])
def test_nan_wins(values):
    assert math.isnan(worst(values, "max"))
    assert math.isnan(worst(values, "min"))


def test_bad_arguments():
    with pytest.raises(MeasureError):
        worst([], "max")
    with pytest.raises(MeasureError):
        worst([1.0, 2.0], "maximum")

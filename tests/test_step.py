import numpy as np
import pytest

from rebar_measure import MeasureError, settled_step, step_error_pct, window_mean

GAIN = 10 ** (26 / 20)
STEP_TIME = 1e-3
BEFORE = (0.5e-3, 0.95e-3)
AFTER = (1.6e-3, 2.0e-3)


def record(output_gain):
    time = np.sort(np.random.default_rng(3).uniform(0, 2e-3, 4000))
    time = np.concatenate(([0.0], time, [2e-3]))
    vin = np.where(time < STEP_TIME, 0.0, -4e-3)
    settle = 1 - np.exp(-np.clip(time - STEP_TIME, 0, None) / 50e-6)
    vout = 0.9 + output_gain * -4e-3 * settle
    return time, vin, vout


@pytest.mark.parametrize("output_gain, expected", [
    (GAIN, 0.0),
    (1.02 * GAIN, 2.0),
    (-GAIN, 200.0),
])
def test_step_error(output_gain, expected):
    time, vin, vout = record(output_gain)
    input_step = settled_step(time, vin, BEFORE, AFTER)
    output_step = settled_step(time, vout, BEFORE, AFTER)

    assert input_step == pytest.approx(-4e-3, rel=1e-9)
    assert step_error_pct(output_step, input_step) == pytest.approx(expected, abs=0.01)


def test_window_mean_weights_time():
    # linear between samples, so 0.85 and not the sample average of 0.5
    time = np.array([0.0, 0.1, 0.2, 1.0])
    signal = np.array([0.0, 0.0, 1.0, 1.0])
    assert window_mean(time, signal, 0.0, 1.0) == pytest.approx(0.85)


def test_window_outside_record():
    time, vin, _ = record(GAIN)
    with pytest.raises(MeasureError):
        settled_step(time, vin, BEFORE, (1.8e-3, 2.5e-3))


def test_zero_input_step():
    with pytest.raises(MeasureError):
        step_error_pct(0.1, 0.0)


def test_no_output_reads_100():
    assert step_error_pct(0.0, 1e-3) == pytest.approx(100.0)

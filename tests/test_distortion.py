import math

import numpy as np
import pytest

from rebar_measure import MeasureError, harmonic_distortion, read_traces

FUNDAMENTAL = 10e3
AMPLITUDE = 0.2
HD2_DB = -40.0
HD3_DB = -50.0
THD_DB = 10 * math.log10(10 ** (HD2_DB / 10) + 10 ** (HD3_DB / 10))


def tone(time):
    phase = 2 * math.pi * FUNDAMENTAL * time
    return (0.05 + AMPLITUDE * np.sin(phase)
            + AMPLITUDE * 10 ** (HD2_DB / 20) * np.sin(2 * phase + 0.3)
            + AMPLITUDE * 10 ** (HD3_DB / 20) * np.sin(3 * phase + 1.1))


def uniform_time():
    return np.arange(0, 1e-3 + 1e-9, 0.5e-6)


def uneven_time():
    # steps between 0.3 and 1.7 us, as a transient solver would take
    steps = np.random.default_rng(7).uniform(0.3e-6, 1.7e-6, 1200)
    return np.concatenate(([0.0], np.cumsum(steps)))


@pytest.mark.parametrize("make_time", [uniform_time, uneven_time])
def test_known_harmonics(make_time):
    time = make_time()
    result = harmonic_distortion(time, tone(time), FUNDAMENTAL)

    assert result.thd_db == pytest.approx(THD_DB, abs=0.1)
    assert result.hd2_db == pytest.approx(HD2_DB, abs=0.1)
    assert result.hd3_db == pytest.approx(HD3_DB, abs=0.1)
    assert result.fundamental_vpp == pytest.approx(2 * AMPLITUDE, rel=1e-3)


def test_start_up_is_left_out():
    # a start-up burst in the first half must not reach the last 4 periods
    time = uneven_time()
    signal = tone(time) + np.where(time < 0.5e-3, 0.05 * np.sin(2 * math.pi * 20e3 * time), 0.0)
    result = harmonic_distortion(time, signal, FUNDAMENTAL, periods=4)

    assert result.hd2_db == pytest.approx(HD2_DB, abs=0.1)


def test_repeated_time_point():
    time = uneven_time()
    time = np.insert(time, 900, time[900])
    result = harmonic_distortion(time, tone(time), FUNDAMENTAL)

    assert result.hd3_db == pytest.approx(HD3_DB, abs=0.1)


def test_record_too_short():
    time = np.arange(0, 0.3e-3, 0.5e-6)
    with pytest.raises(MeasureError, match="shorter"):
        harmonic_distortion(time, tone(time), FUNDAMENTAL, periods=4)


def test_step_too_coarse():
    time = np.arange(0, 1e-3, 4e-6)
    with pytest.raises(MeasureError, match="coarse"):
        harmonic_distortion(time, tone(time), FUNDAMENTAL)


def test_linear_rc_reads_clean(run_deck):
    folder = run_deck("rc_sine.cir")
    time, traces = read_traces(folder / "rc_tran.raw", ["v(out)"])
    result = harmonic_distortion(time, traces["v(out)"], FUNDAMENTAL)

    # 0.4 Vpp through a pole at 15.9 kHz
    assert result.fundamental_vpp == pytest.approx(0.4 / math.hypot(1, 10 / 15.9155), rel=2e-3)
    assert result.thd_db < -90


@pytest.mark.parametrize("cubic", [-40.0, 25.0])
@pytest.mark.parametrize("phase", [0.0, 0.7])
def test_third_carries_the_cubic_sign(cubic, phase):
    # y = x + a3 x^3 at x = A sin: the third is -a3 A^2/4 on sin(3 wt), over A (1 + 3 a3 A^2/4)
    time = uneven_time()
    amplitude = 0.01
    x = amplitude * np.sin(2 * math.pi * FUNDAMENTAL * time + phase)
    result = harmonic_distortion(time, x + cubic * x ** 3, FUNDAMENTAL)

    expected = (cubic * amplitude ** 2 / 4) / (1 + 3 * cubic * amplitude ** 2 / 4)
    assert result.third == pytest.approx(expected, rel=1e-3)

import numpy as np
import pytest

from rebar_measure import MeasureError, bandwidth_3db, read_traces, signed_gain_db

FREQUENCY = np.logspace(1, 8, 141)
POLE = 2.5e6


def one_pole(gain):
    return gain / (1 + 1j * FREQUENCY / POLE)


def test_gain_of_twenty():
    assert signed_gain_db(FREQUENCY, one_pole(20.0), 1.0, at=1e3) == pytest.approx(26.02, abs=0.005)


def test_inverted_gain_is_negative():
    assert signed_gain_db(FREQUENCY, one_pole(-20.0), 1.0, at=1e3) == pytest.approx(-26.02, abs=0.005)


def test_sign_follows_the_input():
    vin = 0.5 * np.ones(len(FREQUENCY))
    assert signed_gain_db(FREQUENCY, one_pole(10.0), -vin, at=1e3) == pytest.approx(-26.02, abs=0.005)


def test_between_sweep_points():
    assert signed_gain_db(FREQUENCY, one_pole(20.0), at=1.37e3) == pytest.approx(26.02, abs=0.005)


def test_outside_sweep():
    with pytest.raises(MeasureError):
        signed_gain_db(FREQUENCY, one_pole(20.0), at=1.0)


@pytest.mark.parametrize("gain", [20.0, -20.0])
def test_one_pole_bandwidth(gain):
    assert bandwidth_3db(FREQUENCY, one_pole(gain)) == pytest.approx(POLE, rel=0.01)


def test_no_3db_drop():
    short = FREQUENCY[FREQUENCY < 1e6]
    with pytest.raises(MeasureError, match="never falls"):
        bandwidth_3db(short, 20.0 / (1 + 1j * short / POLE))


def test_rc_from_ngspice(run_deck):
    folder = run_deck("rc_sine.cir")
    frequency, traces = read_traces(folder / "rc_ac.raw", ["v(in)", "v(out)"])

    pole = 1 / (2 * np.pi * 1e3 * 10e-9)
    assert bandwidth_3db(frequency, traces["v(out)"], traces["v(in)"]) == pytest.approx(pole, rel=0.01)
    assert signed_gain_db(frequency, traces["v(out)"], traces["v(in)"], at=1e3) == pytest.approx(0.0, abs=0.02)

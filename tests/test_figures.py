import math

import pytest

from rebar_measure import MeasureError
from rebar_measure.figures import parse_figures, read_log

# a log as ngspice leaves it: an echo, a meas line with its padding, and the echo again
LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
gain_1k = 20.1
No. of Data Rows : 1
f3db_hz             =  8.071674e+06
gain_1k = 20.4
"""


# reading a log

def test_known_figures():
    figures = parse_figures(LOG, ["gain_1k", "f3db_hz"])
    assert figures == {"gain_1k": 20.4, "f3db_hz": 8.071674e6}


def test_known_figures_from_a_file(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(LOG)
    assert read_log(log, ["f3db_hz"]) == {"f3db_hz": 8.071674e6}


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_log(tmp_path / "absent.log", ["gain_1k"])


@pytest.mark.parametrize("log", ["other = 1\n", "gain_1k = \n", "gain_1k 20\n", "gain_1k = 20 dB\n",
                                 "gain_1k = 1.2.3\n", "gain_1k = nan\n", "gain_1k = -inf\n"])
def test_garbled_or_missing_figure_fails(log):
    with pytest.raises(MeasureError):
        parse_figures(log, ["gain_1k"])


def test_garbled_value_fails_before_a_good_one():
    with pytest.raises(MeasureError, match="'2O'"):
        parse_figures("gain_1k = 2O\ngain_1k = 20\n", ["gain_1k"])


def test_every_missing_name_is_named():
    with pytest.raises(MeasureError, match="run.log: no 'gain_1k = ' or 'gain_100k = ' lines"):
        parse_figures("vn_1k = 6.4\n", ["gain_1k", "gain_100k"], "run.log")


# options

def test_names_are_case_sensitive_unless_folded():
    with pytest.raises(MeasureError, match="no 'gain_1k = '"):
        parse_figures("GAIN_1K = 20\n", ["gain_1k"])
    assert parse_figures("GAIN_1K = 20\n", ["gain_1k"], fold_case=True) == {"gain_1k": 20.0}


def test_once_refuses_a_repeated_name():
    with pytest.raises(MeasureError, match="2 'gain_1k = ' lines"):
        parse_figures(LOG, ["gain_1k"], once=True)
    assert parse_figures(LOG, ["f3db_hz"], once=True) == {"f3db_hz": 8.071674e6}


def test_non_finite_values_pass_only_when_asked():
    figures = parse_figures("a = nan\nb = inf\n", ["a", "b"], finite=False)
    assert math.isnan(figures["a"]) and figures["b"] == math.inf
    with pytest.raises(MeasureError, match="is not a number"):
        parse_figures("a = n/a\n", ["a"], finite=False)


def test_no_names_takes_every_figure():
    assert parse_figures(LOG, None) == {"gain_1k": 20.4, "f3db_hz": 8.071674e6}
    with pytest.raises(MeasureError, match="servo_err_mv"):
        parse_figures(LOG + "servo_err_mv = 1.2.3\n", None)

import re

import numpy as np
import pytest

from rebar_measure import (
    RawGarbledError,
    RawMissingError,
    RawTruncatedError,
    TraceMissingError,
    read_traces,
)

TRANSIENT_FILES = ["rc_tran.raw", "rc_tran_ascii.raw"]
AC_FILES = ["rc_ac.raw", "rc_ac_ascii.raw"]


@pytest.fixture
def rc_folder(run_deck):
    return run_deck("rc_sine.cir")


@pytest.mark.parametrize("name", TRANSIENT_FILES)
def test_transient_trace(rc_folder, name):
    time, traces = read_traces(rc_folder / name, ["v(in)"])
    vin = traces["v(in)"]

    assert time[0] == 0.0
    assert time[-1] == pytest.approx(500e-6)
    assert len(time) == len(vin) > 500
    assert vin.dtype == np.float64
    assert np.max(vin) == pytest.approx(0.2, rel=1e-3)


@pytest.mark.parametrize("name", AC_FILES)
def test_ac_trace(rc_folder, name):
    frequency, traces = read_traces(rc_folder / name, ["V(IN)", "v(out)"])

    assert frequency.dtype == np.float64
    assert frequency[0] == pytest.approx(100.0)
    assert frequency[-1] == pytest.approx(10e6)
    assert np.iscomplexobj(traces["v(out)"])
    assert traces["V(IN)"] == pytest.approx(np.ones(len(frequency)))


def test_binary_and_ascii_agree(rc_folder):
    time, binary = read_traces(rc_folder / "rc_tran.raw", ["v(out)"])
    same_time, ascii = read_traces(rc_folder / "rc_tran_ascii.raw", ["v(out)"])

    assert same_time == pytest.approx(time, rel=1e-14)
    assert ascii["v(out)"] == pytest.approx(binary["v(out)"], rel=1e-14, abs=1e-18)


def test_missing_file(tmp_path):
    with pytest.raises(RawMissingError):
        read_traces(tmp_path / "absent.raw", ["v(out)"])


def test_missing_trace(rc_folder):
    with pytest.raises(TraceMissingError, match="v\\(nowhere\\)"):
        read_traces(rc_folder / "rc_tran.raw", ["v(nowhere)"])


@pytest.mark.parametrize("name", TRANSIENT_FILES + AC_FILES)
@pytest.mark.parametrize("keep", [0.5, 0.999])
def test_truncated(rc_folder, name, keep):
    data = (rc_folder / name).read_bytes()
    cut = rc_folder / "cut.raw"
    cut.write_bytes(data[:int(len(data) * keep)])

    with pytest.raises(RawTruncatedError):
        read_traces(cut, ["v(out)"])


def test_ascii_cut_inside_last_number(rc_folder):
    # spicelib alone reads the cut exponent as a wrong number
    data = (rc_folder / "rc_tran_ascii.raw").read_bytes().rstrip()
    cut = rc_folder / "cut.raw"
    cut.write_bytes(data[:-4])

    with pytest.raises(RawTruncatedError):
        read_traces(cut, ["v(out)"])


def test_header_only(rc_folder):
    data = (rc_folder / "rc_tran.raw").read_bytes()
    cut = rc_folder / "cut.raw"
    cut.write_bytes(data[:data.index(b"Binary:\n") + 8])

    with pytest.raises(RawTruncatedError):
        read_traces(cut, ["v(out)"])


@pytest.mark.parametrize("name", TRANSIENT_FILES)
def test_points_beyond_header_count(rc_folder, name):
    # spicelib alone ignores the points the header does not count
    data = (rc_folder / name).read_bytes()
    bad = rc_folder / "bad.raw"
    bad.write_bytes(re.sub(rb"No. Points: \d+", b"No. Points: 10", data))

    with pytest.raises(RawGarbledError):
        read_traces(bad, ["v(out)"])


def test_empty_file(tmp_path):
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")

    with pytest.raises(RawTruncatedError):
        read_traces(empty, ["v(out)"])


@pytest.mark.parametrize("content", [
    b"this is not a raw file\n",
    bytes(range(256)) * 8,
])
def test_garbled(tmp_path, content):
    bad = tmp_path / "bad.raw"
    bad.write_bytes(content)

    with pytest.raises(RawGarbledError):
        read_traces(bad, ["v(out)"])


def test_junk_after_data(rc_folder):
    data = (rc_folder / "rc_tran.raw").read_bytes()
    bad = rc_folder / "bad.raw"
    bad.write_bytes(data + bytes(range(256)))

    with pytest.raises(RawGarbledError):
        read_traces(bad, ["v(out)"])


def test_garbled_ascii_numbers(rc_folder):
    text = (rc_folder / "rc_tran_ascii.raw").read_text()
    bad = rc_folder / "bad.raw"
    bad.write_text(text.replace("e-0", "x-0"))

    with pytest.raises(RawGarbledError):
        read_traces(bad, ["v(out)"])

import pytest

# ac_ideal.cir: pin gain 20 (26.02 dB), source gain 10 with poles at 1 and 4 MHz
GAIN_DB = 26.0206
F3DB_MHZ = 0.94559


@pytest.fixture
def ideal(run_deck):
    return run_deck("ac_ideal.cir")


def test_known_gain_and_bandwidth(ideal, run_post):
    result = run_post("ac_post", ideal)

    assert result.returncode == 0, result.stderr
    assert list(result.figures) == ["gain_db", "f3db_mhz"]
    assert result.figures["gain_db"] == pytest.approx(GAIN_DB, abs=0.01)
    assert result.figures["f3db_mhz"] == pytest.approx(F3DB_MHZ, rel=0.01)


def test_inverted_output(ideal, run_post, staged):
    result = run_post("ac_post", staged(ideal / "ac_inverted.raw", "ac.raw"))

    assert result.returncode == 0, result.stderr
    assert result.figures["gain_db"] == pytest.approx(-GAIN_DB, abs=0.01)
    assert result.figures["f3db_mhz"] == pytest.approx(F3DB_MHZ, rel=0.01)


def test_other_frequency(ideal, run_post):
    # 20 / (1 + j 2) at 8 MHz
    result = run_post("ac_post", ideal, "--at", "8e6")

    assert result.returncode == 0, result.stderr
    assert result.figures["gain_db"] == pytest.approx(19.031, abs=0.05)


def test_missing_raw(tmp_path, run_post):
    result = run_post("ac_post", tmp_path)

    assert result.returncode != 0
    assert "ac.raw" in result.stderr
    assert result.stdout == ""


def test_garbled_raw(ideal, run_post):
    data = (ideal / "ac.raw").read_bytes()
    (ideal / "ac.raw").write_bytes(data[:len(data) // 2])
    result = run_post("ac_post", ideal)

    assert result.returncode != 0
    assert result.stdout == ""


def test_raw_without_sources(run_deck, run_post, staged):
    folder = staged(run_deck("rc_sine.cir") / "rc_ac.raw", "ac.raw")
    result = run_post("ac_post", folder)

    assert result.returncode != 0
    assert "v(sa)" in result.stderr
    assert result.stdout == ""


def test_no_signoff_dir(run_post):
    result = run_post("ac_post", None)

    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr

import pytest


@pytest.fixture
def ideal(run_deck):
    return run_deck("step_ideal.cir")


def test_known_error(ideal, run_post):
    result = run_post("step_post", ideal)

    assert result.returncode == 0, result.stderr
    assert result.figures == {"step_err_pct": pytest.approx(2.0, abs=0.01)}


def test_inverted_output(ideal, run_post, staged):
    result = run_post("step_post", staged(ideal / "step_inverted.raw", "step.raw"))

    assert result.returncode == 0, result.stderr
    assert result.figures["step_err_pct"] == pytest.approx(202.0, abs=0.01)


def test_missing_raw(tmp_path, run_post):
    result = run_post("step_post", tmp_path)

    assert result.returncode != 0
    assert "step.raw" in result.stderr
    assert result.stdout == ""


def test_garbled_raw(ideal, run_post):
    (ideal / "step.raw").write_bytes(bytes(range(256)) * 8)
    result = run_post("step_post", ideal)

    assert result.returncode != 0
    assert result.stdout == ""


def test_record_too_short(ideal, run_post, staged):
    result = run_post("step_post", staged(ideal / "step_short.raw", "step.raw"))

    assert result.returncode != 0
    assert "outside the record" in result.stderr
    assert result.stdout == ""


def test_raw_without_step_traces(run_deck, run_post, staged):
    folder = staged(run_deck("rc_sine.cir") / "rc_tran.raw", "step.raw")
    result = run_post("step_post", folder)

    assert result.returncode != 0
    assert "v(bolo_act)" in result.stderr
    assert result.stdout == ""


def test_no_signoff_dir(run_post):
    result = run_post("step_post", None)

    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr

import pytest


@pytest.fixture
def sine(run_deck):
    return run_deck("thd_diff.cir")


def test_prints_figures(sine, run_post):
    result = run_post("thd_post", sine)

    assert result.returncode == 0, result.stderr
    assert list(result.figures) == ["thd_db", "hd2_db", "hd3_db", "out_vpp"]
    assert result.figures["thd_db"] == pytest.approx(-39.586, abs=0.1)
    assert result.figures["hd2_db"] == pytest.approx(-40.0, abs=0.1)
    assert result.figures["hd3_db"] == pytest.approx(-50.0, abs=0.1)
    assert result.figures["out_vpp"] == pytest.approx(0.4, rel=1e-3)


def test_swapped_outputs_read_the_same(sine, run_post, staged):
    result = run_post("thd_post", staged(sine / "thd_swapped.raw", "thd.raw"))

    assert result.returncode == 0, result.stderr
    assert result.figures["thd_db"] == pytest.approx(-39.586, abs=0.1)
    assert result.figures["out_vpp"] == pytest.approx(0.4, rel=1e-3)


def test_options(sine, run_post):
    result = run_post("thd_post", sine, "--fundamental", "10e3", "--periods", "2")

    assert result.returncode == 0, result.stderr
    assert result.figures["hd2_db"] == pytest.approx(-40.0, abs=0.1)


@pytest.mark.parametrize("name, vpp", [("thd_0996.raw", 0.3984), ("thd_1004.raw", 0.4016)])
def test_size_inside_tolerance(sine, run_post, staged, name, vpp):
    result = run_post("thd_post", staged(sine / name, "thd.raw"))

    assert result.returncode == 0, result.stderr
    assert result.figures["out_vpp"] == pytest.approx(vpp, rel=2e-4)


@pytest.mark.parametrize("name", ["thd_0994.raw", "thd_1006.raw"])
def test_size_outside_tolerance_fails(sine, run_post, staged, name):
    result = run_post("thd_post", staged(sine / name, "thd.raw"))

    assert result.returncode != 0
    assert "out_vpp" in result.stderr
    assert result.stdout == ""


def test_no_signoff_dir(run_post):
    result = run_post("thd_post", None)

    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_missing_raw(tmp_path, run_post):
    result = run_post("thd_post", tmp_path)

    assert result.returncode != 0
    assert "thd.raw" in result.stderr
    assert result.stdout == ""


def test_garbled_raw(tmp_path, run_post):
    (tmp_path / "thd.raw").write_text("not a raw file\n")
    result = run_post("thd_post", tmp_path)

    assert result.returncode != 0
    assert result.stdout == ""


def test_wrong_traces(run_deck, run_post, staged):
    folder = staged(run_deck("rc_sine.cir") / "rc_tran.raw", "thd.raw")
    result = run_post("thd_post", folder)

    assert result.returncode != 0
    assert "v(outp)" in result.stderr

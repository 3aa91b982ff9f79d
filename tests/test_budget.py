import csv
import math

import pytest

from rebar_measure import MeasureError
from rebar_measure import budget

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
THREE_SIGMA = "3sigma of 30 samples"

# a small run: every gain within 0.2 dB, offsets near 1 mV, bandwidth 1 MHz at tt
ROWS = (
    [("gain", "tt", "26.1", "dB"), ("gain", "ss_cold", "25.9", "dB")]
    + [("gain", corner, "26.0", "dB") for corner in CORNERS[2:]]
    + [("bandwidth", "tt", "1.0", "MHz"), ("bandwidth", "ss_hot", "2.0", "MHz")]
    + [("bandwidth", corner, "3.0", "MHz") for corner in ("ss_cold", "ff_cold", "ff_hot")]
    + [("offset", f"tt, {THREE_SIGMA}", "-1.0", "mV"), ("offset", f"tt, {THREE_SIGMA}", "1.2", "mV"),
       ("offset", f"ss_hot, {THREE_SIGMA}", "-1.1", "mV"), ("offset", f"ss_hot, {THREE_SIGMA}", "1.0", "mV")]
    + [("gain_mismatch", "tt sample 1", "26.15", "dB"), ("gain_mismatch", "tt sample 2", "26.05", "dB")]
    + [("gain_supply_ends", "tt vdd=1.71", "25.9", "dB"), ("gain_supply_ends", "tt vdd=1.89", "26.2", "dB")]
)

# flat record: 10 nV/rtHz from the channel, 5 nV/rtHz of it from the bias sources
FREQUENCIES = [0.1, 1.0, 10.0, 1e2, 1e3, 1e4, 1e5, 1e6, 1e7]
FLAT = [(f, 10e-9, 5e-9, 12e-9 if f in (10.0, 1e3) else None, 6e-9 if f in (10.0, 1e3) else None)
        for f in FREQUENCIES]
TITLE = "# noise run of the channel model, rebar_model.cir"

# hand values
FLAT_LF_K = 7.866e-6  # 10e-9 * sqrt(9.9) / 4e-3
GAIN_HIGH_K = 0.5925  # 10 * (10^(0.5/20) - 1)
GAIN_LOW_K = 0.55939  # 10 * (1 - 10^(-0.5/20))
BAND_TT_K = 3.13329e-3  # 10e-9 * sqrt(pi/2 * 1e6 - 0.1) / 4e-3
BAND_SS_HOT_K = 4.43113e-3  # 10e-9 * sqrt(pi/2 * 2e6 - 0.1) / 4e-3
BOLOMETER_LF_K = 1.43223e-5  # sqrt(4 * 1.380649e-23 * 300.15 * 20e3) * sqrt(9.9) / 4e-3


def write_run(folder, rows=ROWS):
    spec = folder / "run" / "spec"
    spec.mkdir(parents=True, exist_ok=True)
    with (spec / "values.csv").open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        for row in rows:
            writer.writerow([*row, "schematic"])
    return folder / "run"


def write_record(path, points=FLAT, corner="tt", comments=None):
    if comments is None:
        comments = [TITLE, f"# corner = {corner}"]
    lines = comments + [",".join(budget.RECORD_COLUMNS)]
    for point in points:
        lines.append(",".join("" if cell is None else repr(cell) for cell in point))
    path.write_text("\n".join(lines) + "\n")
    return path


def replaced(name, new_rows, rows=ROWS):
    return [row for row in rows if row[0] != name] + new_rows


def run_budget(tmp_path, rows=ROWS, points=FLAT, corner="tt", scene_k=budget.SCENE_K):
    return budget.budget(write_run(tmp_path, rows), write_record(tmp_path / "noise.csv", points, corner),
                         scene_k)


def test_sensitivity_is_four_mv_per_kelvin():
    assert budget.SENSITIVITY == pytest.approx(4e-3, rel=1e-12)


@pytest.mark.parametrize("values", [("-4.0", "3.9"), ("3.9", "-4.0")])
def test_four_mv_offset_is_one_kelvin(tmp_path, values):
    rows = replaced("offset", [("offset", f"tt, {THREE_SIGMA}", value, "mV") for value in values]
                    + [("offset", f"ss_hot, {THREE_SIGMA}", "-1.5", "mV")])
    item = run_budget(tmp_path, rows)["offset_mk"]

    assert item.kelvin * 1e3 == 1000.0
    assert item.figure == -4.0


def test_flat_noise_over_low_band():
    rms = budget.integrated_rms([0.1, 1.0, 10.0], [10e-9] * 3, 0.1, 10.0)

    assert rms / budget.SENSITIVITY == pytest.approx(FLAT_LF_K, rel=1e-3)


def test_one_over_f_noise():
    # vn^2 = K/f integrates to K ln(stop/start), here through five points
    power = 1e-16
    frequency = [0.1, 0.3, 1.0, 3.0, 10.0]
    density = [math.sqrt(power / f) for f in frequency]

    assert budget.integrated_rms(frequency, density, 0.1, 10.0) == pytest.approx(
        math.sqrt(power * math.log(100)), rel=1e-9)
    assert budget.integrated_rms(frequency, density, 0.2, 5.0) == pytest.approx(
        math.sqrt(power * math.log(25)), rel=1e-9)


def test_rising_noise():
    # vn^2 = K f^2 integrates to K (stop^3 - start^3) / 3
    power = 1e-18
    frequency = [0.1, 1.0, 10.0]
    density = [math.sqrt(power) * f for f in frequency]

    assert budget.integrated_rms(frequency, density, 0.1, 10.0) == pytest.approx(
        math.sqrt(power * (10.0**3 - 0.1**3) / 3), rel=1e-9)


def test_noise_items_from_record(tmp_path):
    items = run_budget(tmp_path)

    assert items["noise_lf_mk"].kelvin == pytest.approx(FLAT_LF_K, rel=1e-3)
    assert items["bias_noise_lf_mk"].kelvin == pytest.approx(FLAT_LF_K / 2, rel=1e-3)
    assert items["noise_band_mk"].kelvin == pytest.approx(BAND_TT_K, rel=1e-4)
    assert items["bias_noise_band_mk"].kelvin == pytest.approx(BAND_TT_K / 2, rel=1e-4)


def test_noise_totals_hold_the_channel_alone(tmp_path):
    items = run_budget(tmp_path)

    assert items["noise_total_lf_mk"].kelvin == items["noise_lf_mk"].kelvin
    assert items["noise_total_band_mk"].kelvin == items["noise_band_mk"].kelvin


@pytest.mark.parametrize("corner, expected", [("tt", BAND_TT_K), ("ss_hot", BAND_SS_HOT_K)])
def test_readout_band_at_record_corner(tmp_path, corner, expected):
    items = run_budget(tmp_path, corner=corner)

    assert items["noise_band_mk"].kelvin == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("delta, expected", [("26.5", GAIN_HIGH_K), ("25.5", GAIN_LOW_K)])
@pytest.mark.parametrize("first", [True, False])
def test_gain_box(tmp_path, delta, expected, first):
    worst = [("gain_supply_ends", "ff_hot vdd=1.71", delta, "dB")]
    others = [row for row in ROWS if row[0] == "gain_supply_ends"]
    ends = worst + others if first else others + worst
    item = run_budget(tmp_path, replaced("gain_supply_ends", ends))["gain_box_mk"]

    assert item.kelvin == pytest.approx(expected, rel=1e-4)
    assert "ff_hot vdd=1.71" in item.source


def test_gain_box_ranks_in_kelvin(tmp_path):
    # +0.49 dB costs 0.5803 K, more than -0.5 dB at 0.5594 K
    ends = [("gain_supply_ends", "tt vdd=1.71", "25.5", "dB"),
            ("gain_supply_ends", "tt vdd=1.89", "26.49", "dB")]
    item = run_budget(tmp_path, replaced("gain_supply_ends", ends))["gain_box_mk"]

    assert item.kelvin == pytest.approx(0.58035, rel=1e-4)


def test_gain_box_scales_with_scene(tmp_path):
    ends = [("gain_supply_ends", "tt vdd=1.71", "26.5", "dB")]
    item = run_budget(tmp_path, replaced("gain_supply_ends", ends), scene_k=20.0)["gain_box_mk"]

    assert item.kelvin == pytest.approx(2 * GAIN_HIGH_K, rel=1e-4)


@pytest.mark.parametrize("samples", [("25.5", "25.2"), ("25.2", "25.5")])
def test_gain_mismatch_against_own_corner(tmp_path, samples):
    # ss_hot sits at 25 dB, so 25.5 dB is +0.5 dB there and -0.5 dB against 26 dB
    rows = [row for row in ROWS if not (row[0] == "gain" and row[1] == "ss_hot")]
    rows.append(("gain", "ss_hot", "25.0", "dB"))
    rows += [("gain_mismatch", f"ss_hot sample {number}", value, "dB")
             for number, value in enumerate(samples, 1)]
    item = run_budget(tmp_path, rows)["gain_mismatch_mk"]

    assert item.kelvin == pytest.approx(GAIN_HIGH_K, rel=1e-4)
    assert item.figure == pytest.approx(0.5)


def test_bolometer_noise(tmp_path):
    items = run_budget(tmp_path)

    assert items["bolometer_lf_mk"].kelvin == pytest.approx(BOLOMETER_LF_K, rel=1e-4)
    band = BOLOMETER_LF_K * math.sqrt((math.pi / 2 * 1e6 - 0.1) / 9.9)
    assert items["bolometer_band_mk"].kelvin == pytest.approx(band, rel=1e-4)


def test_bolometer_noise_at_cold_corner(tmp_path):
    items = run_budget(tmp_path, corner="ss_cold")

    cold = BOLOMETER_LF_K * math.sqrt(253.15 / 300.15)
    assert items["bolometer_lf_mk"].kelvin == pytest.approx(cold, rel=1e-4)


def test_command_line(tmp_path, run_post):
    run = write_run(tmp_path)
    record = write_record(tmp_path / "noise.csv")
    table = tmp_path / "budget.md"
    result = run_post("budget", None, "--run", str(run), "--noise", str(record),
                      "--markdown", str(table))

    assert result.returncode == 0, result.stderr
    assert list(result.figures) == [
        "offset_mk", "noise_lf_mk", "noise_band_mk", "gain_box_mk", "gain_mismatch_mk",
        "bias_noise_lf_mk", "bias_noise_band_mk", "noise_total_lf_mk", "noise_total_band_mk",
        "bolometer_lf_mk", "bolometer_band_mk"]
    assert result.figures["offset_mk"] == pytest.approx(300.0, rel=1e-5)
    assert result.figures["noise_lf_mk"] == pytest.approx(FLAT_LF_K * 1e3, rel=1e-3)

    text = table.read_text()
    assert "| Untrimmed offset, 3 sigma | 1.2 mV | 300 |" in text
    assert str(run) in text
    assert TITLE.lstrip("# ") in text


# each case breaks the good run or record in one way
def no_values(run, record):
    (run / "spec" / "values.csv").unlink()


def no_bandwidth(run, record):
    write_run(run.parent, [row for row in ROWS if row[0] != "bandwidth"])


def garbled_gain(run, record):
    write_run(run.parent, replaced("gain", [("gain", "tt", "26.0x", "dB")]))


def offset_in_volts(run, record):
    write_run(run.parent, replaced("offset", [("offset", f"tt, {THREE_SIGMA}", "0.001", "V")]))


def no_corner_line(run, record):
    write_record(record, comments=[TITLE])


def short_of_ten_hz(run, record):
    write_record(record, [point for point in FLAT if point[0] < 10.0] + [(5.0, 10e-9, 5e-9, None, None)])


def falling_frequency(run, record):
    points = list(FLAT)
    points[2], points[3] = points[3], points[2]
    write_record(record, points)


def empty_model_cell(run, record):
    points = list(FLAT)
    points[4] = (1e3, None, 5e-9, None, None)
    write_record(record, points)


FAILURES = {
    no_values: "values.csv",
    no_bandwidth: "bandwidth",
    garbled_gain: "26.0x",
    offset_in_volts: "offset",
    no_corner_line: "corner",
    short_of_ten_hz: "outside the record",
    falling_frequency: "does not rise",
    empty_model_cell: "model_vn",
}


@pytest.mark.parametrize("breaks", list(FAILURES), ids=lambda case: case.__name__)
def test_bad_input_fails(tmp_path, run_post, breaks):
    run = write_run(tmp_path)
    record = write_record(tmp_path / "noise.csv")
    breaks(run, record)

    with pytest.raises(MeasureError, match=FAILURES[breaks]):
        budget.budget(run, record)

    result = run_post("budget", None, "--run", str(run), "--noise", str(record))
    assert result.returncode != 0
    assert result.stdout == ""
    assert FAILURES[breaks] in result.stderr


def test_values_errors_name_file_and_row(tmp_path):
    run = write_run(tmp_path, replaced("gain", [("gain", "tt", "26.0x", "dB")]))

    with pytest.raises(MeasureError, match=r"values\.csv:\d+: gain at 'tt'"):
        budget.budget(run, write_record(tmp_path / "noise.csv"))


def test_missing_record_fails(tmp_path, run_post):
    run = write_run(tmp_path)
    result = run_post("budget", None, "--run", str(run), "--noise", str(tmp_path / "absent.csv"))

    assert result.returncode == 1
    assert result.stdout == ""
    assert "absent.csv" in result.stderr

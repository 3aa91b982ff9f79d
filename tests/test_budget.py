import math

import pytest

from rebar_measure import MeasureError
from rebar_measure import budget_doc, budget_items

CORNERS = {"tt": ("tt", 1.8, 27.0), "ss_cold": ("ss", 1.71, -20.0), "ss_hot": ("ss", 1.71, 85.0),
           "ff_cold": ("ff", 1.89, -20.0), "ff_hot": ("ff", 1.89, 85.0)}
SUPPLY_ENDS = (1.71, 1.89)
DRIFT_TEMPERATURES = (-20.0, 15.0, 27.0, 45.0, 85.0)

# hand values
RESPONSIVITY_HOT = 1.253946e-3  # 4e-3 * exp(-0.02 * 58)
RESPONSIVITY_COLD = 10.23992e-3  # 4e-3 * exp(0.02 * 47)
RESPONSIVITY_45 = 2.790682e-3  # 4e-3 * exp(-0.02 * 18)


# run folders as signoff leaves them

def write_run(root, bench, corner, vdd=None, celsius=None, sample=None, seed=None, figures=None,
              log="run.log", curve=None):
    process, own_vdd, own_celsius = CORNERS[corner]
    vdd = own_vdd if vdd is None else vdd
    celsius = own_celsius if celsius is None else celsius
    name = corner
    if celsius != own_celsius:
        name += f"_temp_{celsius:.1f}"
    if vdd != own_vdd or bench == "ac":
        name += f"_vdd_{vdd:g}"
    if sample is not None:
        name += f"_sample_{sample}"
    folder = root / "spec" / bench / name
    folder.mkdir(parents=True)
    switch = 0 if sample is None else 1
    (folder / "run.sp").write_text(
        f"* run at {process}, {vdd:g} V, {celsius:g} C\n.param MC_MM_SWITCH={switch}\n"
        f".option seed={sample if seed is None else seed} reltol=1e-4\n.param MC_MM_SWITCH={switch}\n")
    (folder / "cells.spice").write_text(f"* The cells of bench {bench}\n* rebar_gain_core, extracted by Magic\n"
                                        "* rebar_bias\n")
    (folder / log).write_text("".join(f"{name} = {value}\n" for name, value in (figures or {}).items()))
    if curve is not None:
        (folder / "ac_curve.txt").write_text("".join(f" {f:.10e}  {level:.10e} \n" for f, level in curve))
    return folder


def flat_curve(f3db=1e6):
    """One real pole: its noise bandwidth is pi/2 times f3db."""
    frequency = [100 * 10 ** (index / 20) for index in range(121)]
    return [(f, 26 - 10 * math.log10(1 + (f / f3db) ** 2)) for f in frequency]


def two_pole_curve(f0, quality, frequency=None):
    frequency = frequency or [100 * 10 ** (index / 20) for index in range(121)]
    return [(f, 26 - 10 * math.log10((1 - (f / f0) ** 2) ** 2 + (f / (quality * f0)) ** 2)) for f in frequency]


def gain_figures(gain, f3db=1.0):
    return {"gain_db": gain, "f3db_mhz": f3db}


def write_gain_run(root, samples=None, corners=("tt", "ss_cold", "ss_hot")):
    """Gain at every corner and supply end, with mismatch samples; all 26 dB unless given.

    samples: {(corner, vdd): [gain of sample 1, gain of sample 2, ...]}
    """
    samples = samples or {}
    for corner in corners:
        for vdd in SUPPLY_ENDS:
            write_run(root, "ac", corner, vdd=vdd, figures=gain_figures(26.0), log="post.log",
                      curve=flat_curve())
            for number, gain in enumerate(samples.get((corner, vdd), [26.0, 26.0]), 1):
                write_run(root, "ac", corner, vdd=vdd, sample=number, figures=gain_figures(gain), log="post.log")
    return root


def write_drift_run(root, gains=None, curve=None):
    """Gain at tt over temperature and supply, 26 dB unless given as {(celsius, vdd): gain}."""
    gains = gains or {}
    for celsius in DRIFT_TEMPERATURES:
        for vdd in (1.71, 1.8, 1.89):
            at_calibration = (celsius, vdd) == (27.0, 1.8)
            write_run(root, "ac", "tt", vdd=vdd, celsius=celsius,
                      figures=gain_figures(gains.get((celsius, vdd), 26.0), 1.0),
                      log="post.log", curve=(curve or flat_curve()) if at_calibration else None)
    return root


def write_offset_run(root, offsets=None):
    """Offset samples in mV at tt, ss_cold and ss_hot: {corner: [sample 1, sample 2, ...]}."""
    offsets = offsets or {"tt": [0.0, 1.0, 2.0], "ss_cold": [0.0, 1.0, 2.0], "ss_hot": [0.0, 1.0, 2.0]}
    for corner, values in offsets.items():
        for number, value in enumerate(values, 1):
            write_run(root, "offset", corner, sample=number, figures={"vos_mv": value})
    return root


def write_linearity(path, positive=600.0, negative=600.0, corner="tt", comments=None):
    """DC transfer of slope 20, clipped at +positive and -negative mV out."""
    if comments is None:
        comments = ["# linearity record of the channel model", f"# corner = {corner}"]
    lines = comments + [",".join(budget_items.LINEARITY_COLUMNS)]
    for index in range(-80, 81):
        x = 0.5 * index
        y = min(max(20 * x, -negative), positive)
        lines.append(f"{x:.5f},{20 * x:.4f},0.0,{y:.4f}")
    path.write_text("\n".join(lines) + "\n")
    return path


NOISE_TITLE = "# noise_spectrum record of the channel model"


def write_noise(path, corner="tt", comments=None, points=None):
    """Flat 10 nV/rtHz from the channel, 5 of it from the bias sources, 0.1 Hz to 10 MHz."""
    if comments is None:
        comments = [NOISE_TITLE, f"# corner = {corner}"]
    if points is None:
        points = [(0.1 * 10 ** decade, 10e-9, 5e-9, None, None) for decade in range(9)]
    lines = comments + [",".join(budget_items.NOISE_COLUMNS)]
    for point in points:
        lines.append(",".join("" if cell is None else repr(cell) for cell in point))
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def good(tmp_path):
    return budget_items.Inputs(
        gain=write_gain_run(tmp_path / "gain"),
        drift=write_drift_run(tmp_path / "drift"),
        offset=write_offset_run(tmp_path / "offset"),
        linearity=write_linearity(tmp_path / "linearity.csv"),
        noise=[write_noise(tmp_path / "noise.csv")],
    )


# responsivity

def test_responsivity_at_27_c_is_four_mv_per_kelvin():
    assert budget_items.responsivity(27.0) == pytest.approx(4e-3, rel=1e-12)


def test_responsivity_at_85_c():
    assert budget_items.resistance(85.0) == pytest.approx(3134.9, rel=1e-4)
    assert budget_items.responsivity(85.0) == pytest.approx(RESPONSIVITY_HOT, rel=1e-5)


def test_responsivity_at_minus_20_c():
    assert budget_items.resistance(-20.0) == pytest.approx(25599.8, rel=1e-4)
    assert budget_items.responsivity(-20.0) == pytest.approx(RESPONSIVITY_COLD, rel=1e-5)


def test_offset_is_referred_at_its_own_temperature(good):
    # samples 0, 1 and 2 mV: mean 1, sigma 1, so the bound is +4 mV at every corner
    items = budget_items.budget(good).items

    assert items["offset_tt"].kelvin == pytest.approx(4e-3 / 4e-3, rel=1e-6)
    assert items["offset_ss_hot"].kelvin == pytest.approx(4e-3 / RESPONSIVITY_HOT, rel=1e-5)
    assert items["offset_ss_cold"].kelvin == pytest.approx(4e-3 / RESPONSIVITY_COLD, rel=1e-5)
    assert items["offset_ss_hot"].figure == pytest.approx(4.0)


@pytest.mark.parametrize("values, bound", [([0.0, -1.0, -2.0], -4.0), ([-2.0, 0.0, 1.0], -4.9159)])
def test_offset_bound_keeps_the_larger_side(good, values, bound):
    write_offset_run_over(good, {"tt": values, "ss_cold": [0.0, 0.1, 0.2], "ss_hot": [0.0, 0.1, 0.2]})
    item = budget_items.budget(good).items["offset_tt"]

    assert item.figure == pytest.approx(bound, rel=1e-4)
    assert item.kelvin == pytest.approx(abs(bound) / 4.0, rel=1e-4)


def write_offset_run_over(inputs, offsets):
    folder = inputs.offset.parent / "offset_again"
    inputs.offset = write_offset_run(folder, offsets)


# linear range and span

@pytest.mark.parametrize("positive, negative", [(600.0, 500.0), (500.0, 600.0)])
def test_linear_swing_takes_the_smaller_side(tmp_path, positive, negative):
    record = budget_items.read_linearity(write_linearity(tmp_path / "linearity.csv", positive, negative))

    assert record.slope == pytest.approx(20.0, rel=1e-9)
    assert record.swing_mv == pytest.approx(500.0, rel=1e-6)


def test_linear_swing_ends_at_the_limit():
    # y = 20 x (1 - (x/20)^4) leaves its line by 5 % at x = 20 * 0.05^0.25 = 9.457 mV
    inputs = [0.25 * index for index in range(-60, 61)]
    outputs = [20 * x * (1 - (x / 20) ** 4) for x in inputs]
    slope, swing, _ = budget_items.linear_swing(inputs, outputs)

    assert slope == pytest.approx(20.0, rel=1e-4)
    assert swing == pytest.approx(20 * 20 * 0.05 ** 0.25 * 0.95, rel=2e-3)


def test_linear_swing_needs_the_end_of_the_range():
    inputs = [0.5 * index for index in range(-40, 41)]
    with pytest.raises(MeasureError, match="does not show where"):
        budget_items.linear_swing(inputs, [20 * x for x in inputs])


def test_departure_within_the_span(good):
    # y = 20 x (1 - (x/20)^8) leaves its line by 5 % at 13.75 mV, so the input range is near
    # 9.06 mV; at -20 C the last point inside is 9 mV, which departs 180 * 0.45^8 mV, and at
    # 27 C the span stays under 3.6 mV, where it departs less than a microvolt
    lines = ["# linearity record", "# corner = tt", ",".join(budget_items.LINEARITY_COLUMNS)]
    for index in range(-60, 61):
        x = 0.5 * index
        lines.append(f"{x:.5f},{20 * x:.4f},0.0,{20 * x * (1 - (x / 20) ** 8):.6f}")
    good.linearity.write_text("\n".join(lines) + "\n")
    result = budget_items.budget(good)
    items = result.items

    assert result.facts["input_range_mv"] == pytest.approx(20 * 0.05 ** 0.125 * 0.95 - 4, rel=2e-3)
    assert items["linearity_tm20"].figure == pytest.approx(180 * 0.45 ** 8, rel=1e-4)
    assert items["linearity_tm20"].kelvin == pytest.approx(180 * 0.45 ** 8 * 1e-3 / 20 / RESPONSIVITY_COLD,
                                                           rel=1e-4)
    assert items["linearity_t27"].figure < 1e-3


def test_linear_span_is_the_cold_end(good):
    # 600 mV / 20 = 30 mV, less the 4 mV offset, through 10.24 mV/K
    facts = budget_items.budget(good).facts

    assert facts["input_range_mv"] == pytest.approx(26.0, rel=1e-6)
    assert facts["linear_span_k"] == pytest.approx(26e-3 / RESPONSIVITY_COLD, rel=1e-5)
    assert facts["span_k"] == facts["linear_span_k"]
    assert facts["linear_span_t85_k"] == pytest.approx(26e-3 / RESPONSIVITY_HOT, rel=1e-5)


@pytest.mark.parametrize("cold, hot", [([0.0, 1.0, 2.0], [0.0, 0.5, 1.0]), ([0.0, 0.5, 1.0], [0.0, 1.0, 2.0])])
def test_input_range_takes_the_worst_offset(good, cold, hot):
    # bounds of +4 and +2 mV: the range is 30 - 4 mV whichever corner holds the larger
    write_offset_run_over(good, {"tt": [0.0, 0.25, 0.5], "ss_cold": cold, "ss_hot": hot})
    facts = budget_items.budget(good).facts

    assert facts["worst_offset_mv"] == pytest.approx(4.0, rel=1e-9)
    assert facts["input_range_mv"] == pytest.approx(26.0, rel=1e-6)


def test_span_beyond_the_linear_range_is_refused(good):
    good.span_k = 2.55  # the linear span is 2.539 K
    with pytest.raises(MeasureError, match="beyond the linear range read at tt"):
        budget_items.budget(good)


def test_span_inside_the_linear_range_is_taken(good):
    good.span_k = 2.5
    assert budget_items.budget(good).facts["span_k"] == 2.5


# noise bandwidth

def test_noise_bandwidth_of_two_real_poles():
    # |H|^2 = 1 / ((1 + (f/f1)^2) (1 + (f/f2)^2)) integrates to pi/2 f1 f2 / (f1 + f2)
    frequency = [100 * 10 ** (index / 20) for index in range(121)]
    curve = [26 - 10 * math.log10((1 + (f / 1e6) ** 2) * (1 + (f / 4e6) ** 2)) for f in frequency]

    assert budget_items.noise_bandwidth(frequency, curve) == pytest.approx(math.pi / 2 * 0.8e6, rel=2e-3)


def test_noise_bandwidth_of_a_peaking_pair():
    # a pole pair of quality 1 peaks by 1.25 dB and integrates to pi/2 f0 Q
    frequency, curve = zip(*two_pole_curve(2e6, 1.0))

    assert budget_items.noise_bandwidth(list(frequency), list(curve)) == pytest.approx(math.pi * 1e6, rel=5e-3)


def test_noise_bandwidth_carries_on_past_the_curve():
    # one pole at 1 MHz, recorded to 10 MHz: pi/2 MHz in all, atan(10) MHz of it inside the curve
    frequency = [1e3 * 10 ** (index / 20) for index in range(81)]
    curve = [26 - 10 * math.log10(1 + (f / 1e6) ** 2) for f in frequency]

    assert budget_items.noise_bandwidth(frequency, curve) == pytest.approx(math.pi / 2 * 1e6, rel=2e-3)


def test_noise_bandwidth_needs_a_falling_end():
    frequency = [10 ** (index / 10) for index in range(20, 60)]
    with pytest.raises(MeasureError, match="too slowly"):
        budget_items.noise_bandwidth(frequency, [26 - 10 * math.log10(1 + f / 1e4) for f in frequency])


def test_wide_noise_runs_to_the_noise_bandwidth(good):
    # a Butterworth pair at 1 MHz has a noise bandwidth of pi/(2 sqrt 2) MHz, not pi/2 MHz
    good.drift = write_drift_run(good.drift.parent / "drift_again", curve=two_pole_curve(1e6, 1 / math.sqrt(2)))
    result = budget_items.budget(good)
    bandwidth = math.pi / (2 * math.sqrt(2)) * 1e6

    assert result.facts["noise_bandwidth_t27_mhz"] == pytest.approx(bandwidth / 1e6, rel=5e-3)
    assert result.items["noise_wide_t27"].kelvin == pytest.approx(
        10e-9 * math.sqrt(bandwidth) / 4e-3, rel=5e-3)
    assert result.items["bias_noise_wide_t27"].kelvin == pytest.approx(
        5e-9 * math.sqrt(bandwidth) / 4e-3, rel=5e-3)


def test_readout_band_noise(good):
    items = budget_items.budget(good).items

    assert items["noise_readout_t27"].kelvin == pytest.approx(10e-9 * math.sqrt(9.9) / 4e-3, rel=1e-6)
    bolometer = math.sqrt(4 * 1.380649e-23 * 300.15 * 20e3 * 9.9) / 4e-3
    assert items["bolometer_readout_t27"].kelvin == pytest.approx(bolometer, rel=1e-6)


def test_noise_record_at_the_hot_corner(good, tmp_path):
    # the ss_hot record takes its bandwidth from the ss_hot run at 1.71 V
    good.noise = [write_noise(tmp_path / "hot.csv", corner="ss_hot")]
    items = budget_items.budget(good).items

    assert items["noise_readout_t85"].kelvin == pytest.approx(
        10e-9 * math.sqrt(9.9) / RESPONSIVITY_HOT, rel=1e-5)
    hot = math.sqrt(4 * 1.380649e-23 * 358.15 * 2 * 3134.9 * 9.9) / RESPONSIVITY_HOT
    assert items["bolometer_readout_t85"].kelvin == pytest.approx(hot, rel=1e-4)


# gain per sample over the box

def gain_kelvin(delta_db, span):
    return span * abs(10 ** (delta_db / 20) - 1)


@pytest.mark.parametrize("first, second", [((26.2, 25.9), (26.0, 26.4)), ((26.0, 26.4), (26.2, 25.9))])
def test_gain_item_is_the_worst_sample_at_one_point(good, first, second):
    # the worst is one sample at one supply end, +0.4 dB; box and mismatch are not added
    samples = {("tt", 1.71): [first[0], second[0]], ("tt", 1.89): [first[1], second[1]]}
    good.gain = write_gain_run(good.gain.parent / "gain_again", samples)
    result = budget_items.budget(good)
    item = result.items["gain_t27"]

    assert item.figure == pytest.approx(0.4)
    assert item.kelvin == pytest.approx(gain_kelvin(0.4, result.facts["span_k"]), rel=1e-9)
    assert "tt_vdd_1.89_sample_" in item.source


@pytest.mark.parametrize("order", [(26.49, 25.5), (25.5, 26.49)])
def test_gain_item_ranks_in_kelvin(good, order):
    # +0.49 dB is 5.80 % high, -0.5 dB is 5.59 % low
    samples = {("ss_cold", 1.71): list(order)}
    good.gain = write_gain_run(good.gain.parent / "gain_again", samples)
    result = budget_items.budget(good)
    item = result.items["gain_tm20"]

    assert item.figure == pytest.approx(0.49)
    assert item.kelvin == pytest.approx(0.058034 * result.facts["span_k"], rel=1e-4)


def test_gain_items_stay_at_their_temperature(good):
    samples = {("ss_hot", 1.89): [25.0, 26.0]}
    good.gain = write_gain_run(good.gain.parent / "gain_again", samples)
    items = budget_items.budget(good).items

    assert items["gain_t85"].figure == pytest.approx(-1.0)
    assert items["gain_tm20"].figure == 0.0 and items["gain_t27"].figure == 0.0


def test_gain_samples_need_one_seed_each(good):
    write_run(good.gain, "ac", "ff_hot", vdd=1.71, sample=1, seed=1, figures=gain_figures(26.0), log="post.log")
    write_run(good.gain, "ac", "ff_hot", vdd=1.71, sample=2, seed=7, figures=gain_figures(26.0), log="post.log")
    with pytest.raises(MeasureError, match="sample 2"):
        budget_items.budget(good)


# gain drift after calibration

@pytest.mark.parametrize("low, high", [(25.9, 26.099), (26.099, 25.9)])
def test_gain_drift_at_45_c(good, low, high):
    # 45 C at 1.71 and 1.89 V against 26 dB at 27 C and 1.8 V: +0.099 dB is 1.146 % high and
    # -0.1 dB 1.145 % low, so the high end wins in kelvin
    gains = {(45.0, 1.71): low, (45.0, 1.8): 25.964, (45.0, 1.89): high}
    good.drift = write_drift_run(good.drift.parent / "drift_again", gains)
    result = budget_items.budget(good)

    assert result.facts["gain_drift_t45_mdb_per_k"] == pytest.approx(-2.0, rel=1e-6)
    assert result.facts["gain_supply_t45_db_per_v"] == pytest.approx((high - low) / 0.18, rel=1e-6)
    assert result.items["gain_drift_t45"].figure == pytest.approx(0.099)
    assert result.items["gain_drift_t45"].kelvin == pytest.approx(
        gain_kelvin(0.099, result.facts["span_k"]), rel=1e-9)


def test_gain_drift_needs_the_die_span_ends(good):
    good.die_span = (10.0, 45.0)
    with pytest.raises(MeasureError, match="10 C"):
        budget_items.budget(good)


# offset drift from same-seed samples

def drift_offsets(drifts, cold=(1.0, -0.5, 0.25)):
    """Cold and hot samples whose drifts over 105 K are the given uV/K."""
    hot = [value + 105e-3 * drift for value, drift in zip(cold, drifts)]
    return {"tt": [0.0, 1.0, 2.0], "ss_cold": list(cold), "ss_hot": hot}


@pytest.mark.parametrize("drifts", [(1.0, 2.0, 6.0), (6.0, 1.0, 2.0)])
def test_offset_drift_from_same_seed_samples(good, drifts):
    # drifts 1, 2 and 6 uV/K: mean 3, sigma sqrt 7, bound 3 + 3 sqrt 7 = 10.94 uV/K
    write_offset_run_over(good, drift_offsets(drifts))
    result = budget_items.budget(good)
    bound = 3 + 3 * math.sqrt(7)

    assert result.facts["offset_drift_uv_per_k"] == pytest.approx(bound, rel=1e-6)
    assert result.facts["offset_drift_worst_uv_per_k"] == pytest.approx(6.0, rel=1e-6)
    assert result.facts["offset_drift_worst_sample"] == drifts.index(6.0) + 1
    assert result.items["offset_drift_t45"].kelvin == pytest.approx(
        bound * 18e-6 / RESPONSIVITY_45, rel=1e-5)
    assert result.items["offset_drift_t85"].kelvin == pytest.approx(
        bound * 58e-6 / RESPONSIVITY_HOT, rel=1e-5)


def test_offset_drift_keeps_its_sign(good):
    # hot below cold: the drift is negative, and its bound is the negative side
    write_offset_run_over(good, drift_offsets((-1.0, -2.0, -6.0)))
    result = budget_items.budget(good)

    assert result.facts["offset_drift_uv_per_k"] == pytest.approx(-(3 + 3 * math.sqrt(7)), rel=1e-6)
    assert result.items["offset_drift_t15"].kelvin == pytest.approx(
        (3 + 3 * math.sqrt(7)) * 12e-6 / budget_items.responsivity(15.0), rel=1e-6)


def test_offset_drift_needs_the_same_seed(good):
    write_offset_run_over(good, drift_offsets((1.0, 2.0, 6.0)))
    deck = good.offset / "spec" / "offset" / "ss_hot_sample_2" / "run.sp"
    deck.write_text(deck.read_text().replace("seed=2", "seed=5"))
    with pytest.raises(MeasureError, match="sample 2 ran with seeds"):
        budget_items.budget(good)


def test_offset_drift_needs_every_sample_at_both_ends(good):
    offsets = drift_offsets((1.0, 2.0, 6.0))
    offsets["ss_hot"] = offsets["ss_hot"][:2]
    write_offset_run_over(good, offsets)
    with pytest.raises(MeasureError, match="sample 3 has no run"):
        budget_items.budget(good)


# report and command line

def test_markdown_names_its_runs(good):
    result = budget_items.budget(good)
    text = budget_doc.markdown(result, good)

    assert "Generated by `make budget`" in text
    assert "## Hot end, 85 C" in text
    assert str(good.gain) in text and str(good.offset) in text and str(good.linearity) in text
    assert "rebar_gain_core extracted, the rest schematic" in text
    assert "Verilog-A model" in text
    assert "+-26.0 mV between the bolometer pins at tt and 27 C" in text
    assert "| Die | Bolometer | Responsivity | Linear span, range read at tt and 27 C |" in text


def arguments(inputs):
    words = ["--gain", str(inputs.gain), "--drift", str(inputs.drift), "--offset", str(inputs.offset),
             "--linearity", str(inputs.linearity)]
    for path in inputs.noise:
        words += ["--noise", str(path)]
    return words


def test_command_line(good, run_post, tmp_path):
    table = tmp_path / "budget.md"
    result = run_post("budget", None, *arguments(good), "--markdown", str(table))

    assert result.returncode == 0, result.stderr
    assert result.figures["offset_ss_hot_mk"] == pytest.approx(1e3 * 4e-3 / RESPONSIVITY_HOT, rel=1e-5)
    assert result.figures["span_k"] == pytest.approx(26e-3 / RESPONSIVITY_COLD, rel=1e-5)
    assert table.read_text().startswith("# Error budget at the bolometer")


# each case breaks the good inputs in one way

def no_offset_run(inputs):
    inputs.offset = inputs.offset.parent / "absent"


def garbled_offset(inputs):
    log = inputs.offset / "spec" / "offset" / "ss_hot_sample_2" / "run.log"
    log.write_text("vos_mv = 1.2x\n")


def offset_printed_twice(inputs):
    log = inputs.offset / "spec" / "offset" / "tt_sample_1" / "run.log"
    log.write_text("vos_mv = 0.1\nvos_mv = 0.2\n")


def no_gain_figure(inputs):
    (inputs.gain / "spec" / "ac" / "tt_vdd_1.71_sample_1" / "post.log").write_text("f3db_mhz = 1.0\n")


def no_deck_header(inputs):
    deck = inputs.gain / "spec" / "ac" / "tt_vdd_1.89_sample_2" / "run.sp"
    deck.write_text("\n".join(deck.read_text().splitlines()[1:]) + "\n")


def no_cells(inputs):
    (inputs.drift / "spec" / "ac" / "tt_temp_85.0_vdd_1.71" / "cells.spice").unlink()


def no_curve(inputs):
    (inputs.drift / "spec" / "ac" / "tt_vdd_1.8" / "ac_curve.txt").unlink()


def garbled_curve(inputs):
    path = inputs.drift / "spec" / "ac" / "tt_vdd_1.8" / "ac_curve.txt"
    lines = path.read_text().splitlines()
    lines[40] = " 1.0e+04  nan"
    path.write_text("\n".join(lines) + "\n")


def no_calibration_run(inputs):
    folder = inputs.drift / "spec" / "ac" / "tt_vdd_1.8"
    for path in folder.iterdir():
        path.unlink()
    folder.rmdir()


def garbled_linearity(inputs):
    text = inputs.linearity.read_text().replace("20.0000,0.0,20.0000", "20.0000,0.0,2O.0000")
    inputs.linearity.write_text(text)


def no_linearity_corner(inputs):
    write_linearity(inputs.linearity, comments=["# linearity record"])


def no_noise_record(inputs):
    inputs.noise = [inputs.noise[0].parent / "absent.csv"]


def unknown_noise_corner(inputs):
    write_noise(inputs.noise[0], corner="tt_warm")


def empty_model_cell(inputs):
    points = [(0.1 * 10 ** decade, 10e-9, 5e-9, None, None) for decade in range(9)]
    points[2] = (10.0, None, 5e-9, None, None)
    write_noise(inputs.noise[0], points=points)


def unknown_corner_folder(inputs):
    write_run(inputs.offset, "offset", "tt", sample=4, figures={"vos_mv": 0.5})
    (inputs.offset / "spec" / "offset" / "tt_sample_4").rename(inputs.offset / "spec" / "offset" / "hot_sample_4")


FAILURES = {
    no_offset_run: "no such folder",
    garbled_offset: "1.2x",
    offset_printed_twice: "2 'vos_mv = ' lines",
    no_gain_figure: "no 'gain_db = ' lines",
    no_deck_header: "run at",
    no_cells: "cells.spice",
    no_curve: "ac_curve.txt",
    garbled_curve: "nan",
    no_calibration_run: "calibration point",
    garbled_linearity: "2O.0000",
    no_linearity_corner: "corner",
    no_noise_record: "absent.csv",
    unknown_noise_corner: "tt_warm",
    empty_model_cell: "model_vn",
    unknown_corner_folder: "no known corner",
}


@pytest.mark.parametrize("breaks", list(FAILURES), ids=lambda case: case.__name__)
def test_bad_input_fails(good, run_post, breaks):
    breaks(good)

    with pytest.raises(MeasureError, match=FAILURES[breaks]):
        budget_items.budget(good)

    result = run_post("budget", None, *arguments(good))
    assert result.returncode == 1
    assert result.stdout == ""
    assert FAILURES[breaks] in result.stderr


def test_datasheet_summary_replaces_its_block(good, tmp_path):
    sheet = tmp_path / "datasheet.md"
    sheet.write_text(f"# Sheet\n\nbefore\n\n{budget_doc.DATASHEET_START}\nold text\n"
                     f"{budget_doc.DATASHEET_END}\n\nafter\n")
    result = budget_items.budget(good)
    budget_doc.replace_summary(sheet, budget_doc.datasheet_summary(result, good))
    text = sheet.read_text()

    assert "old text" not in text
    assert text.startswith("# Sheet\n\nbefore\n\n") and text.endswith("\n\nafter\n")
    assert "The input range read at tt and 27 C is +-26.0 mV" in text
    assert "| Linear span, range read at tt and 27 C | 2.54 K |" in text
    assert "At the hot end, 85 C, a millivolt at the input is 0.8 K" in text


@pytest.mark.parametrize("text", ["no markers\n", f"{budget_doc.DATASHEET_START}\nonly the start\n"])
def test_datasheet_without_its_markers_fails(good, tmp_path, text):
    sheet = tmp_path / "datasheet.md"
    sheet.write_text(text)
    with pytest.raises(MeasureError, match="marker"):
        budget_doc.replace_summary(sheet, ["summary"])
    assert sheet.read_text() == text

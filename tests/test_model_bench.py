import math
import os
import subprocess
import sys

import numpy as np
import pytest

from rebar_measure import MeasureError
from rebar_measure import model_bench

ROOT = model_bench.ROOT
TOKENS = {"SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_NETLIST": "/run/cells.spice",
          "ROOT": str(ROOT)}


# deck templates and logs

def test_fill_replaces_every_token():
    text = model_bench.fill(".include $SIGNOFF_HEADER\nV1 a 0 {vdd}\necho $&amp\n", TOKENS)
    assert text.startswith(".include /run/header.spice\n")
    assert "{vdd}" in text and "$&amp" in text


def test_fill_fails_on_a_token_left_over():
    with pytest.raises(MeasureError, match=r"\$VIN_DC"):
        model_bench.fill(".param vin_dc = $VIN_DC\n", TOKENS)


def test_read_figures_takes_the_last_value():
    log = "gain_1k = 20.1\nnoise\nf3db_hz             =  8.071674e+06\ngain_1k = 20.4\n"
    figures = model_bench.read_figures(log, ["gain_1k", "f3db_hz"])
    assert figures == {"gain_1k": 20.4, "f3db_hz": 8.071674e6}


@pytest.mark.parametrize("log", ["other = 1\n", "gain_1k = \n", "gain_1k = 1.2.3\n", "gain_1k = nan\n"])
def test_read_figures_fails_on_a_missing_or_garbled_value(log):
    with pytest.raises(MeasureError):
        model_bench.read_figures(log, ["gain_1k"])


def test_read_named_keeps_one_scale(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" frequency frequency onoise_spectrum\n 1 1 2e-6\n 10 10 1e-6\n")
    table = model_bench.read_named(path)
    assert list(table) == ["frequency", "onoise_spectrum"]
    assert table["onoise_spectrum"][1] == 1e-6


@pytest.mark.parametrize("text", ["", " frequency onoise_spectrum\n", " frequency a\n 1 x\n",
                                  " frequency a b\n 1 2\n"])
def test_read_named_fails_on_a_garbled_file(tmp_path, text):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        model_bench.read_named(path)


def test_read_named_fails_on_a_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        model_bench.read_named(tmp_path / "absent.txt")


# fits

def test_white_flicker_recovers_a_known_spectrum():
    frequency = np.logspace(0, 7, 36)
    density = np.sqrt(6e-9 ** 2 + 1.8e-13 / frequency ** 0.87)
    white, flicker, exponent = model_bench.white_flicker(frequency, density)
    assert white == pytest.approx(6e-9, rel=0.01)
    assert flicker == pytest.approx(1.8e-13, rel=0.03)
    assert exponent == pytest.approx(0.87, abs=0.004)


def test_white_flicker_needs_positive_points_in_its_band():
    frequency = np.logspace(0, 7, 36)
    with pytest.raises(MeasureError):
        model_bench.white_flicker(frequency, np.zeros_like(frequency))
    with pytest.raises(MeasureError):
        model_bench.white_flicker(frequency[30:], np.ones(6))


def test_load_reactance_of_a_known_load():
    resistance, inductance, capacitance, frequency = 13.9e3, 0.57e-3, 3.2e-12, 1e6
    omega = 2 * math.pi * frequency
    admittance = 1 / complex(resistance, omega * inductance) + 1j * omega * capacitance
    found = model_bench.load_reactance(resistance, admittance.real, admittance.imag, frequency)
    assert found[0] == pytest.approx(inductance, rel=1e-9)
    assert found[1] == pytest.approx(capacitance, rel=1e-9)


def test_load_reactance_fails_when_the_conductance_exceeds_one_over_r():
    with pytest.raises(MeasureError):
        model_bench.load_reactance(10e3, 2e-4, 1e-5, 1e6)


def test_bootstrap_of_a_known_follower():
    frequency = 3e6
    s = 2j * math.pi * frequency
    follower = 0.984 / (1 + s / (2 * math.pi * 9.8e6))
    admittance = s * (1.65e-12 + 2.05e-12 * (1 - follower))
    found = model_bench.bootstrap(admittance.real, follower.imag, frequency)
    assert found == pytest.approx(2.05e-12, rel=1e-9)


@pytest.mark.parametrize("conductance, lag", [(1.2e-5, -0.34), (-1.2e-5, 0.34), (-1.2e-5, 0.0)])
def test_bootstrap_fails_on_a_wrong_sign(conductance, lag):
    with pytest.raises(MeasureError):
        model_bench.bootstrap(conductance, lag, 3e6)


def test_polynomial_through_the_origin():
    x = np.linspace(-0.16, 0.16, 65)
    c1, c2, c3 = model_bench.polynomial(x, 0.984 * x - 0.003 * x * x - 0.006 * x ** 3)
    assert (c1, c2, c3) == pytest.approx((0.984, -0.003, -0.006), abs=1e-9)


# noise shares and parameters

def noise_table(scale=1.0):
    frequency = np.array([1.0, 10.0, 100.0])
    gain = np.array([4e-6, 2e-6, 1e-6])
    bias = np.array([1e-6, 0.5e-6, 0.2e-6])
    return {
        "frequency": frequency,
        "inoise_spectrum": gain,
        "onoise.m.xgain.xcore.xmd.msky130_fd_pr__pfet_01v8_lvt": gain,
        "onoise.m.xgain.xcore.xmd.msky130_fd_pr__pfet_01v8_lvt.1overf": gain,
        "onoise_r.xbias.xrb.rbody": bias,
        "onoise_r.xbias.xrb.rbody_thermal": bias,
        "onoise.m.xbolo.xm3.msky130_fd_pr__pfet_01v8_lvt": bias,
        "onoise_spectrum": scale * np.sqrt(gain ** 2 + 2 * bias ** 2),
    }


def test_device_power_groups_instances():
    frequency, power = model_bench.device_power(noise_table(), {"amp": ("xgain",), "bias": ("xbias", "xbolo")})
    assert np.sqrt(power["amp"]) == pytest.approx([4e-6, 2e-6, 1e-6])
    assert np.sqrt(power["bias"]) == pytest.approx(math.sqrt(2) * np.array([1e-6, 0.5e-6, 0.2e-6]))


def test_device_power_fails_when_devices_miss_the_total():
    with pytest.raises(MeasureError, match="add up"):
        model_bench.device_power(noise_table(scale=1.1), {"amp": ("xgain",)})


def blocks():
    frequency = np.logspace(0, 7, 36)
    stage = {"idd_ua": 468.0, "ibolo_ua": 20.0, "iref_v": 1.2, "gain_1k": 20.0,
             "cin_ff": 2800.0, "rstage_ohm": 14e3, "lstage": 0.5e-3, "cstage": 3e-12,
             "cubic": -50.0, "vos": 1e-5, "noise_frequency": frequency,
             "noise_amplifier": np.sqrt(6e-9 ** 2 + 1.8e-13 / frequency),
             "noise_bias": np.sqrt(9e-9 ** 2 + 4e-15 / frequency)}
    buffer = {"out_v": 1.27, "idd_ua": 31.0, "follow_1k": 0.98, "cin_ff": 1700.0,
              "f3db_hz": 8e6, "rout_ohm": 2500.0, "square": -0.003, "cubic": -0.006,
              "bootstrap": 2e-12,
              "noise_frequency": frequency, "noise_output": np.zeros_like(frequency)}
    return stage, buffer


def test_parameters_from_block_runs():
    values = model_bench.parameters(*blocks())
    assert values["idd"] == pytest.approx((468 - 40 + 62) * 1e-6)
    assert values["riref"] == pytest.approx(120e3)
    assert values["cstage"] == pytest.approx(3e-12 + 1.7e-12)
    assert values["cbootstrap"] == 2e-12
    assert values["cout"] == pytest.approx(1 / (2 * math.pi * 2500 * 8e6) - 2e-12)
    assert values["vn_white"] == pytest.approx(6e-9, rel=0.01)
    assert values["vb_white"] == pytest.approx(9e-9, rel=0.01)
    assert values["gain"] == 20.0 and values["follow"] == 0.98


def test_parameters_add_the_followers_noise():
    stage, buffer = blocks()
    buffer["noise_output"] = np.full_like(buffer["noise_frequency"], 20 * 0.98 * 6e-9 / math.sqrt(2))
    values = model_bench.parameters(stage, buffer)
    assert values["vn_white"] == pytest.approx(math.sqrt(2) * 6e-9, rel=0.01)


def test_parameters_fail_on_unequal_grids():
    stage, buffer = blocks()
    buffer["noise_frequency"] = buffer["noise_frequency"] * 1.1
    with pytest.raises(MeasureError, match="grids"):
        model_bench.parameters(stage, buffer)


# block offset

@pytest.mark.parametrize("gp, gn, gain, vos", [(0.61, 0.60, 20.0, 0.5e-3), (0.60, 0.61, 20.0, -0.5e-3),
                                               (0.61, 0.60, -20.0, -0.5e-3)])
def test_input_offset_keeps_the_sign_of_the_stage(gp, gn, gain, vos):
    assert model_bench.input_offset(gp, gn, gain) == pytest.approx(vos, rel=1e-9)


@pytest.mark.parametrize("gp, gn", [(0.61, 0.60), (0.60, 0.61)])
def test_model_repeats_the_block_offset(osdi, tmp_path, gp, gn):
    # the model set from a stage at gp - gn = +-10 mV must sit at follow * (gp - gn) with its
    # pins balanced
    card = {"idd": 450e-6, "riref": 120e3, "ibolo": 20e-6, "cin": 0.0, "gain": 20.0, "cubic": 0.0,
            "vos": model_bench.input_offset(gp, gn, 20.0), "rstage": 14e3, "lstage": 0.0,
            "cstage": 1e-12, "follow": 0.98, "vocm": 1.27, "rout": 1.0}
    deck = "\n".join([
        "model offset",
        model_bench.model_card(card).rstrip("\n"),
        f".include {ROOT / 'model' / 'rebar_channel.spice'}",
        "Vsup vdd 0 1.8",
        "Iref 0 iref 10u",
        "Ract bolo_act 0 10k",
        "Rblind bolo_blind 0 10k",
        "Xchan vdd 0 iref bolo_act bolo_blind outp outn rebar_channel",
        ".control",
        f"pre_osdi {osdi}",
        "set num_threads=1",
        "op",
        "let out_mv = 1000*(v(outp)-v(outn))",
        "let pins_mv = 1000*(v(bolo_act)-v(bolo_blind))",
        'echo "out_mv = $&out_mv"',
        'echo "pins_mv = $&pins_mv"',
        ".endc",
        ".end",
    ]) + "\n"
    work, log = model_bench.simulate(tmp_path, "offset", deck)
    figures = model_bench.read_figures(log, ["out_mv", "pins_mv"])

    assert figures["pins_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["out_mv"] == pytest.approx(0.98 * 1000 * (gp - gn), rel=1e-6)


# channel decks

def test_transistor_deck_takes_the_header_and_wiring():
    deck = model_bench.channel_deck("ac.sp", "transistor", TOKENS).splitlines()
    assert deck[0].startswith("REBAR ac")
    assert deck[1:5] == [".include /run/header.spice", ".include /run/cells.spice",
                         f".include {ROOT}/circuit/rebar_gain.spice",
                         f".include {ROOT}/circuit/rebar_channel.spice"]
    assert any(line.startswith("Iextran xchan.xgain.foldn") for line in deck)


def test_model_deck_swaps_the_channel():
    card = ".model rebar_model rebar\n+ gain=20\n"
    deck = model_bench.channel_deck("ac.sp", "model", TOKENS, card)
    assert ".include /run/header.spice" in deck and card in deck
    assert f".include {ROOT}/model/rebar_channel.spice" in deck
    assert "circuit/rebar_" not in deck and "xchan." not in deck.lower()
    assert "Xchan vdd 0 iref bolo_act bolo_blind outp outn rebar_channel" in deck


def test_model_deck_drops_what_the_inner_nodes_set():
    lines = ["let inside = @m.xchan.xgain.xmd[id]", "let twice = 2*inside",
             'echo "inside = $&inside"', 'echo "twice = $&twice"', "let outside = v(outp)",
             'echo "outside = $&outside"']
    assert model_bench.without_inner_nodes(lines) == lines[4:]


def test_model_deck_keeps_the_bolometer_model_reachable():
    deck = model_bench.channel_deck("ac.sp", "model", TOKENS, ".model rebar_model rebar\n")
    assert f".include {ROOT}/bench/bolometer.inc" in deck.splitlines()
    assert "injector_n_ua" not in deck


def test_channel_deck_fails_without_its_wiring(tmp_path, monkeypatch):
    (tmp_path / "odd.sp").write_text("title\n.include ../circuit/rebar_channel.spice\n.end\n")
    monkeypatch.setattr(model_bench, "CHANNEL_DECKS", tmp_path)
    with pytest.raises(MeasureError, match="wiring"):
        model_bench.channel_deck("odd.sp", "transistor", TOKENS)


# ngspice runs

def test_simulate_returns_the_log(tmp_path):
    work, log = model_bench.simulate(tmp_path, "good", "good\nR1 a 0 1k\nI1 0 a 1m\n.control\nop\n"
                                     "let va = v(a)\necho \"va = $&va\"\n.endc\n.end\n")
    assert model_bench.read_figures(log, ["va"]) == {"va": pytest.approx(1.0)}
    assert (work / "good.log").is_file()


def test_simulate_fails_on_an_error_line(tmp_path):
    with pytest.raises(MeasureError, match="bad"):
        model_bench.simulate(tmp_path, "bad", "bad\nR1 a 0 1k\nI1 0 a 1m\n.control\nop\n"
                             "let vb = v(nowhere)\n.endc\n.end\n")


def test_command_fails_without_its_environment():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "rebar_measure.model_bench"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    # the post scripts' frame exits 2 when SIGNOFF_DIR is unset
    assert result.returncode == 2
    assert result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr


def test_command_fails_without_the_header(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, "-m", "rebar_measure.model_bench"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "SIGNOFF_HEADER" in result.stderr

import math
import subprocess

import numpy as np
import pytest

from rebar_measure import harmonic_distortion, read_traces
from rebar_measure.model_bench import ROOT, model_card, read_figures

CARD = {
    "idd": 450e-6, "riref": 120e3, "ibolo": 20e-6, "cin": 0.0,
    "gain": 20.0, "cubic": -50.0, "vos": 0.0,
    "rstage": 14e3, "lstage": 0.5e-3, "cstage": 4.7e-12, "cbootstrap": 0.0,
    "follow": 0.98, "follow_square": 0.0, "follow_cubic": 0.0,
    "vocm": 1.27, "rout": 1.0, "cout": 0.0,
    "vn_white": 6e-9, "kf_flicker": 1.8e-13, "af_flicker": 0.9,
    "vb_white": 9e-9, "kb_flicker": 4e-15, "ab_flicker": 1.1,
}


def run(osdi, folder, control, card=CARD, stimulus="Vsa sa 0 dc 0 ac 0.5\nVsb sb 0 dc 0 ac -0.5"):
    deck = "\n".join([
        "model check",
        model_card(card).rstrip("\n"),
        f".include {ROOT / 'model' / 'rebar_channel.spice'}",
        "Vsup vdd 0 1.8",
        "Iref 0 iref 10u",
        "Ract bolo_act sa 10k noisy=0",
        "Rblind bolo_blind sb 10k noisy=0",
        stimulus,
        "Xchan vdd 0 iref bolo_act bolo_blind outp outn rebar_channel",
        ".control",
        f"pre_osdi {osdi}",
        "set num_threads=1",
        control,
        ".endc",
        ".end",
    ]) + "\n"
    (folder / "check.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=120)
    log = result.stdout + result.stderr
    assert result.returncode == 0 and "rror" not in log, log
    return log


def test_pins_at_rest(osdi, tmp_path):
    log = run(osdi, tmp_path, "\n".join([
        "op",
        "let supply = -i(vsup)*1e6",
        "let pin = v(bolo_act)/10k*1e6",
        "let ref = v(iref)",
        "let outp_v = v(outp)",
        "let outn_v = v(outn)",
        'echo "supply = $&supply"', 'echo "pin = $&pin"', 'echo "ref = $&ref"',
        'echo "outp_v = $&outp_v"', 'echo "outn_v = $&outn_v"']))
    figures = read_figures(log, ["supply", "pin", "ref", "outp_v", "outn_v"])
    assert figures["supply"] == pytest.approx(450 + 40, rel=1e-6)
    assert figures["pin"] == pytest.approx(20, rel=1e-6)
    assert figures["ref"] == pytest.approx(1.2, rel=1e-6)
    assert figures["outp_v"] == pytest.approx(1.27, abs=1e-9)
    assert figures["outn_v"] == pytest.approx(1.27, abs=1e-9)


def test_gain_follows_the_stage_load(osdi, tmp_path):
    # with no input or output poles, vout/vin = gain * follow * Z / R, Z = (R + sL) || 1/(sC)
    log = run(osdi, tmp_path, "\n".join([
        "ac lin 3 1k 2001k",
        "let ratio = (v(outp)-v(outn))/(v(bolo_act)-v(bolo_blind))",
        "let low = abs(ratio[0])", "let high = abs(ratio[2])", "let sign = real(ratio[0])",
        'echo "low = $&low"', 'echo "high = $&high"', 'echo "sign = $&sign"']))
    figures = read_figures(log, ["low", "high", "sign"])
    omega = 2 * math.pi * 2001e3
    resistance, inductance, capacitance = CARD["rstage"], CARD["lstage"], CARD["cstage"]
    load = 1 / (1 / complex(resistance, omega * inductance) + 1j * omega * capacitance)
    assert figures["low"] == pytest.approx(20 * 0.98, rel=1e-6)
    assert figures["sign"] > 0
    assert figures["high"] == pytest.approx(20 * 0.98 * abs(load) / resistance, rel=1e-4)


@pytest.mark.parametrize("bootstrap", [0.0, 2e-12])
def test_follower_inputs_load_the_stage(osdi, tmp_path, bootstrap):
    # a lagging follower gives the stage s Cb (follow - A) more, A = follow / (1 + s rout cout)
    card = {**CARD, "rout": 2.5e3, "cout": 7e-12, "cbootstrap": bootstrap}
    log = run(osdi, tmp_path, "\n".join([
        "ac lin 1 3meg 3meg",
        "let ratio = (v(outp)-v(outn))/(v(bolo_act)-v(bolo_blind))",
        "let re = real(ratio)", "let im = imag(ratio)",
        'echo "re = $&re"', 'echo "im = $&im"']), card=card)
    figures = read_figures(log, ["re", "im"])
    s = 2j * math.pi * 3e6
    follower = card["follow"] / (1 + s * card["rout"] * card["cout"])
    admittance = (1 / (card["rstage"] + s * card["lstage"]) + s * card["cstage"]
                  + s * bootstrap * (card["follow"] - follower))
    expected = card["gain"] / card["rstage"] / admittance * follower
    assert complex(figures["re"], figures["im"]) == pytest.approx(expected, rel=1e-4)


def test_gain_sign_follows_the_parameter(osdi, tmp_path):
    log = run(osdi, tmp_path, "\n".join([
        "ac lin 1 1k 1k", "let sign = real((v(outp)-v(outn))/(v(bolo_act)-v(bolo_blind)))",
        'echo "sign = $&sign"']), card={**CARD, "gain": -20.0})
    assert read_figures(log, ["sign"])["sign"] == pytest.approx(-19.6, rel=1e-6)


@pytest.mark.parametrize("frequency", [1.0, 1e3, 1e5])
def test_input_noise(osdi, tmp_path, frequency):
    log = run(osdi, tmp_path, "\n".join([
        # a one-point .noise leaves its spectrum as the current plot
        f"noise v(outp,outn) Vsa lin 1 {frequency} {frequency}",
        "let vn = onoise_spectrum/19.6",
        'echo "vn = $&vn"']))
    expected = math.sqrt(CARD["vn_white"] ** 2 + CARD["kf_flicker"] / frequency ** CARD["af_flicker"]
                         + CARD["vb_white"] ** 2 + CARD["kb_flicker"] / frequency ** CARD["ab_flicker"])
    assert read_figures(log, ["vn"])["vn"] == pytest.approx(expected, rel=0.005)


def test_third_harmonic_of_the_cubic(osdi, tmp_path):
    amplitude = 5e-3
    stimulus = f"Vsa sa 0 dc 0 sin(0 {amplitude} 10k)\nVsb sb 0 dc 0 sin(0 {-amplitude} 10k)"
    run(osdi, tmp_path, "tran 0.5u 500u 0 0.5u\nwrite thd.raw v(outp) v(outn)", stimulus=stimulus)
    time, traces = read_traces(tmp_path / "thd.raw", ["v(outp)", "v(outn)"])
    result = harmonic_distortion(time, traces["v(outp)"] - traces["v(outn)"], 10e3)

    # input amplitude 2A at the pins, no source drop as cin is zero
    x = 2 * amplitude
    expected = (CARD["cubic"] * x * x / 4) / (1 + 3 * CARD["cubic"] * x * x / 4)
    assert result.third == pytest.approx(expected, rel=0.01)
    assert result.fundamental_vpp == pytest.approx(2 * 19.6 * x * (1 + 3 * CARD["cubic"] * x * x / 4),
                                                   rel=1e-3)
    assert np.isfinite(result.thd_db)

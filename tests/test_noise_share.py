import math

import pytest

from rebar_measure import MeasureError
from rebar_measure import noise_share

GAIN = 20.0

# one device of each kind the bench prints, in V/rtHz at the output
DEVICES = {
    "onoise.m.xchan.xgain.xmdn.msky130_fd_pr__pfet_01v8_lvt": 30e-9,
    "onoise.m.xchan.xgain.xmsn.msky130_fd_pr__nfet_01v8": 40e-9,
    "onoise_r.xchan.xbolo.xr3.rbody": 120e-9,
    "onoise.m.xchan.xfolp.xmi.msky130_fd_pr__nfet_01v8": 10e-9,
    "onoise.m.xchan.xgain.xgbias.xmjn.msky130_fd_pr__nfet_01v8": 3e-9,
    "onoise.m.xchan.xgain.xgbias.xmsp.msky130_fd_pr__nfet_01v8": 4e-9,
    "onoise_rsup": 1e-12,
}

# parts of devices, which must not be counted twice
PARTS = {
    "onoise.m.xchan.xgain.xmdn.msky130_fd_pr__pfet_01v8_lvt.1overf": 25e-9,
    "onoise.m.xchan.xgain.xmdn.msky130_fd_pr__pfet_01v8_lvt.id": 16e-9,
    "onoise_r.xchan.xbolo.xr3.rbody_thermal": 120e-9,
    "onoise_rsup_thermal": 1e-12,
}


def total(devices):
    return math.sqrt(sum(value * value for value in devices.values()))


def write_print(path, devices=DEVICES, spectrum=None):
    lines = ["frequency = 1.0000000000e+03", "inoise_spectrum = 1e-9"]
    lines += [f"{name} = {value:.10e}" for name, value in {**devices, **PARTS}.items()]
    lines.append(f"onoise_spectrum = {(spectrum or total(devices)):.10e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def write_folder(folder, gains="gain_1k = 20\ngain_100k = 20\n", devices=DEVICES):
    write_print(folder / "noise_1k.txt", devices)
    write_print(folder / "noise_100k.txt", devices)
    (folder / "run.log").write_text("Doing analysis\nvn_1k = 6.4\n" + gains)
    return folder


def test_block_shares(tmp_path):
    blocks, devices = noise_share.shares(noise_share.read_print(write_print(tmp_path / "n.txt")))
    assert blocks["gain"] == pytest.approx(math.sqrt(50e-9 ** 2 + 4e-9 ** 2))
    assert blocks["servo"] == pytest.approx(3e-9)
    assert blocks["bolo"] == pytest.approx(120e-9)
    assert blocks["folp"] == pytest.approx(10e-9)
    assert blocks["bench"] == pytest.approx(1e-12)
    assert len(devices) == len(DEVICES)


def test_spectrum_off_by_two_fails(tmp_path):
    path = write_print(tmp_path / "n.txt", spectrum=2 * total(DEVICES))
    with pytest.raises(MeasureError):
        noise_share.shares(noise_share.read_print(path))


def test_missing_print_fails(tmp_path):
    with pytest.raises(MeasureError):
        noise_share.read_print(tmp_path / "absent.txt")


def test_garbled_print_fails(tmp_path):
    path = tmp_path / "n.txt"
    path.write_text("frequency = 1e3\nonoise_spectrum 3e-8\n")
    with pytest.raises(MeasureError):
        noise_share.read_print(path)
    path.write_text("frequency = 1e3\nonoise_spectrum = nan-ish\n")
    with pytest.raises(MeasureError):
        noise_share.read_print(path)


def test_no_spectrum_fails(tmp_path):
    path = tmp_path / "n.txt"
    path.write_text("frequency = 1e3\nonoise.m.xchan.xgain.xmdn.msky130_fd_pr__nfet_01v8 = 1e-8\n")
    with pytest.raises(MeasureError):
        noise_share.shares(noise_share.read_print(path))


def test_main_prints_input_referred_shares(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(write_folder(tmp_path)))
    assert noise_share.main([]) == 0
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if not line.startswith("#"))
    gain_stage = math.sqrt(50e-9**2 + 4e-9**2)
    assert float(figures["share_gain_1k"]) == pytest.approx(1e9 * gain_stage / GAIN, rel=1e-3)
    assert float(figures["share_servo_1k"]) == pytest.approx(1e9 * 3e-9 / GAIN, rel=1e-3)
    assert float(figures["share_bolo_100k"]) == pytest.approx(1e9 * 120e-9 / GAIN, rel=1e-3)
    rest = math.sqrt(gain_stage**2 + 3e-9**2 + 10e-9**2 + 1e-12**2)
    assert float(figures["share_rest_1k"]) == pytest.approx(1e9 * rest / GAIN, rel=1e-3)


@pytest.mark.parametrize("devices", [DEVICES, dict(reversed(DEVICES.items()))])
def test_largest_devices_listed_first(tmp_path, monkeypatch, capsys, devices):
    monkeypatch.setenv("SIGNOFF_DIR", str(write_folder(tmp_path, devices=devices)))
    assert noise_share.main(["--top", "2"]) == 0
    listed = [line for line in capsys.readouterr().out.splitlines() if line.startswith("# 1k")]
    assert [line.split()[2] for line in listed] == ["xchan.xbolo.xr3", "xchan.xgain.xmsn"]


@pytest.mark.parametrize("gains", ["gain_1k = 20\n", "gain_1k = 20\ngain_100k = -20\n",
                                   "gain_1k = 2O\ngain_100k = 20\n"])
def test_missing_negative_or_garbled_gain_fails(tmp_path, monkeypatch, gains):
    monkeypatch.setenv("SIGNOFF_DIR", str(write_folder(tmp_path, gains)))
    assert noise_share.main([]) == 1


def test_no_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert noise_share.main([]) == 2

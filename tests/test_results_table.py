import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("results_table", ROOT / "scripts" / "results_table.py")
results_table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(results_table)
TableError = results_table.TableError

CONFIG = """
[[cell]]
name = "rebar_gain_core"
layout = "build/gds/{{cell}}.gds"

[[bench]]
name = "ac"
deck = "bench/ac.sp"

[[bench]]
name = "plain"
deck = "{plain}"

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 25.5
max = 26.5
unit = "dB"

[[spec]]
name = "noise"
figure = "plain.vn"
max = 12
unit = "nV/rtHz"

[[spec]]
name = "noise_low"
figure = "plain.vn"
max = 10
unit = "nV/rtHz"
stretch = true
"""


def make_run(tmp_path, values, statuses=None, verdict="PASS"):
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},{unit},schematic"
                                                for row, where, value, unit in values]
    (run / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    statuses = statuses or {"gain": "pass", "noise": "pass"}
    items = [{"name": name, "status": status, "text": ""} for name, status in statuses.items()]
    (run / "report.json").write_text(json.dumps({"verdict": verdict, "checks": {"spec": {"items": items}}}))
    plain = tmp_path / "plain.sp"
    plain.write_text("plain deck\nR1 a 0 10k\n.end\n")
    config = tmp_path / "config.toml"
    config.write_text(CONFIG.format(plain=plain))
    return run, config


def table(run, config):
    loaded = results_table.load_config(config)
    verdict, statuses = results_table.read_report(run)
    return results_table.rows(loaded, results_table.read_values(run), statuses)


GOOD = [("gain", "tt", 26.1, "dB"), ("gain", "ff_hot", 25.6, "dB"), ("gain", "ss_cold", 26.45, "dB"),
        ("noise", "tt", 11.5, "nV/rtHz"), ("noise", "ss_hot", 8.3, "nV/rtHz"),
        ("noise_low", "tt", 11.5, "nV/rtHz"), ("noise_low", "ss_hot", 8.3, "nV/rtHz")]


def test_worst_is_the_value_nearest_a_limit_in_either_order(tmp_path):
    for order in (GOOD, list(reversed(GOOD))):
        run, config = make_run(tmp_path / str(id(order)), order)
        gain, noise, _ = table(run, config)
        assert gain[3] == "26.45 dB" and gain[4] == "ss_cold"
        assert noise[3] == "11.5 nV/rtHz" and noise[4] == "tt"


def test_typical_range_limit_and_status(tmp_path):
    run, config = make_run(tmp_path, GOOD)
    gain, noise, _ = table(run, config)
    assert gain[1] == "25.5 to 26.5 dB" and gain[2] == "26.1" and gain[5] == "25.6 to 26.45"
    assert noise[1] == "at most 12 nV/rtHz" and gain[7] == "met"


def test_a_value_outside_reads_missed(tmp_path):
    values = GOOD[:4] + [("noise", "ss_hot", 12.4, "nV/rtHz")] + GOOD[5:]
    run, config = make_run(tmp_path, values, {"gain": "pass", "noise": "fail"}, "FAIL")
    noise = table(run, config)[1]
    assert noise[3] == "12.4 nV/rtHz" and noise[7] == "missed"


def test_bolometer_column_follows_the_deck(tmp_path):
    run, config = make_run(tmp_path, GOOD)
    gain, noise, _ = table(run, config)
    assert gain[6] == "-2 %/K" and noise[6] == "fixed"


def test_stretch_row_reads_missed_without_a_report_item(tmp_path):
    run, config = make_run(tmp_path, GOOD)
    stretch = table(run, config)[2]
    assert stretch[3] == "11.5 nV/rtHz" and stretch[7] == "missed (stretch)"


def test_missing_values_fail(tmp_path):
    run, config = make_run(tmp_path, GOOD)
    (run / "spec" / "values.csv").unlink()
    with pytest.raises(TableError, match="no such file"):
        table(run, config)


def test_garbled_value_fails(tmp_path):
    run, config = make_run(tmp_path, GOOD[:4] + [("noise", "ss_hot", "n/a", "nV/rtHz")] + GOOD[5:])
    with pytest.raises(TableError, match="not a number"):
        table(run, config)


def test_row_without_values_fails(tmp_path):
    run, config = make_run(tmp_path, GOOD[:3])
    with pytest.raises(TableError, match="no values"):
        table(run, config)


def test_row_missing_from_the_report_fails(tmp_path):
    run, config = make_run(tmp_path, GOOD, {"gain": "pass"})
    with pytest.raises(TableError, match="not in the report"):
        table(run, config)


def test_splice_replaces_between_markers_and_needs_them(tmp_path):
    document = tmp_path / "doc.md"
    begin, end = results_table.markers("signoff/rebar.toml")
    document.write_text(f"intro\n{begin}\nold\n{end}\noutro\n")
    results_table.splice(document, f"{begin}\nnew\n{end}", begin, end)
    assert document.read_text() == f"intro\n{begin}\nnew\n{end}\noutro\n"
    document.write_text("no markers\n")
    with pytest.raises(TableError, match="markers"):
        results_table.splice(document, "block", begin, end)


def test_each_configuration_has_its_own_markers(tmp_path):
    document = tmp_path / "doc.md"
    main, crossings = results_table.markers("signoff/rebar.toml"), results_table.markers("signoff/rebar_crossings.toml")
    document.write_text(f"{main[0]}\nold\n{main[1]}\n{crossings[0]}\nkept\n{crossings[1]}\n")
    results_table.splice(document, f"{main[0]}\nnew\n{main[1]}", *main)
    assert document.read_text() == f"{main[0]}\nnew\n{main[1]}\n{crossings[0]}\nkept\n{crossings[1]}\n"

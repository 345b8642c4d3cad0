# Crossed corner table tests

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import crossed  # noqa: E402

LIMITS = """kind = "analog"
[[spec]]
name = "gain"
figure = "amp.gain_db"
min = 70
unit = "dB"
[[spec]]
name = "noise"
figure = "amp.noise_nv"
max = 700
unit = "nV/rtHz"
[[spec]]
name = "noise_stretch"
figure = "amp.noise_nv"
max = 600
stretch = true
[[spec]]
name = "spread"
figure = "amp.noise_nv"
max = 15
samples = 8
[[spec]]
name = "other"
figure = "switch.ron_kohm"
max = 7
"""

HOT = {"vdd": "1.62", "temp": "125"}


@pytest.fixture(autouse=True)
def in_folder(tmp_path, monkeypatch):
    """Work from a scratch root, because included paths are relative to the project's root."""
    monkeypatch.chdir(tmp_path)


def write_config(folder):
    (folder / "limits.toml").write_text(LIMITS)
    (folder / "amp.toml").write_text('include = "limits.toml"\n[[corner]]\nname = "ss_rc_low"\n')
    return "amp.toml"


def write_values(folder, records):
    spec = folder / "spec"
    spec.mkdir(parents=True, exist_ok=True)
    lines = ["row,where,value,unit,netlist"] + [",".join(record) for record in records]
    (spec / "values.csv").write_text("\n".join(lines) + "\n")


def test_rows_follow_includes(tmp_path):
    rows = crossed.bench_rows(crossed.read_config(write_config(tmp_path)), "amp")
    assert [row["name"] for row in rows] == ["gain", "noise", "noise_stretch"]


def test_known_figures_judged(tmp_path):
    print("judging a met, a missed and a stretch row")
    rows = crossed.bench_rows(crossed.read_config(write_config(tmp_path)), "amp")
    values = {"gain": [("ss_rc_low temp=125.0 vdd=1.62", 75.5, "layout")],
              "noise": [("ss_rc_low temp=125.0 vdd=1.62", 1112.0, "schematic")],
              "noise_stretch": [("ss_rc_low temp=125.0 vdd=1.62", 556.0, "schematic")]}
    lines, complete = crossed.judge("OTA", ("k", "label"), rows, values, "ss_rc_low", HOT, {})
    assert complete
    status = {line["row"]: line["status"] for line in lines}
    assert status == {"gain": "met", "noise": "missed", "noise_stretch": "met (stretch)"}
    assert lines[0]["value"] == "75.5" and lines[0]["limit"] == "at least 70 dB"
    assert lines[0]["netlist"] == "extracted" and lines[1]["netlist"] == "schematic"


@pytest.mark.parametrize("value, met", [(69.9, False), (70.0, True), (140.0, True), (35.0, False),
                                        (-75.5, False)])
def test_minimum(value, met):
    assert crossed.meets({"min": 70}, value) is met


@pytest.mark.parametrize("value, met", [(556.0, True), (1112.0, False), (700.0, True), (700.1, False)])
def test_maximum(value, met):
    assert crossed.meets({"max": 700}, value) is met


def test_window_limit():
    assert crossed.meets({"min": -6, "max": 6}, -5.9)
    assert not crossed.meets({"min": -6, "max": 6}, -6.1)
    assert not crossed.meets({"min": -6, "max": 6}, 6.1)
    assert crossed.limit_text({"min": -6, "max": 6, "unit": "%"}) == "-6 to 6 %"


def test_other_corner_or_temperature_refused(tmp_path):
    print("refusing values from another corner, temperature or supply")
    rows = crossed.bench_rows(crossed.read_config(write_config(tmp_path)), "amp")[:1]
    for where in ["slow temp=125.0 vdd=1.62", "ss_rc_low temp=-40.0 vdd=1.62",
                  "ss_rc_low temp=125.0 vdd=1.98", "ss_rc_low temp=125.0", "ss_rc_low"]:
        values = {"gain": [(where, 75.5, "layout")]}
        lines, complete = crossed.judge("OTA", ("k", "label"), rows, values, "ss_rc_low", HOT, {})
        assert not complete, where
        assert lines[0]["status"].startswith("no figure")


@pytest.mark.parametrize("order", [(75.5, 65.0, 80.0), (80.0, 65.0, 75.5)])
def test_worst_of_several_values_under_a_minimum(tmp_path, order):
    rows = crossed.bench_rows(crossed.read_config(write_config(tmp_path)), "amp")[:1]
    values = {"gain": [("ss_rc_low temp=125.0 vdd=1.62", value, "layout") for value in order]}
    lines, complete = crossed.judge("OTA", ("k", "label"), rows, values, "ss_rc_low", HOT, {})
    assert complete
    assert lines[0]["value"] == "65 (worst of 3)" and lines[0]["status"] == "missed"


@pytest.mark.parametrize("order", [(556.0, 690.0), (690.0, 556.0)])
def test_worst_of_several_values_under_a_maximum(tmp_path, order):
    rows = crossed.bench_rows(crossed.read_config(write_config(tmp_path)), "amp")[1:2]
    values = {"noise": [("ss_rc_low temp=125.0 vdd=1.62", value, "schematic") for value in order]}
    lines, complete = crossed.judge("OTA", ("k", "label"), rows, values, "ss_rc_low", HOT, {})
    assert lines[0]["value"] == "690 (worst of 2)" and lines[0]["status"] == "met"


@pytest.mark.parametrize("order", [(-5.0, 6.5), (6.5, -5.0), (5.0, -6.5), (-6.5, 5.0)])
def test_worst_inside_a_window(order):
    row = {"min": -6, "max": 6}
    assert abs(crossed.worst(row, list(order))) == 6.5


def test_schematic_cells_named_in_the_table(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("loop slow: dm_margin_deg=77\n"
                   "Not a sign-off. Schematic of hodra_bias, hodra_gain_bank; runs in x/spec\n")
    assert crossed.schematic_cells(str(log)) == "hodra_bias, hodra_gain_bank"
    rows = crossed.bench_rows(crossed.read_config(write_config(tmp_path)), "amp")[:1]
    values = {"gain": [("ss_rc_low temp=125.0 vdd=1.62", 75.5, "schematic")]}
    lines, _ = crossed.judge("OTA", ("k", "label"), rows, values, "ss_rc_low", HOT, {},
                             crossed.schematic_cells(str(log)))
    assert lines[0]["netlist"] == "schematic of hodra_bias, hodra_gain_bank"
    values["gain"].append(("ss_rc_low temp=125.0 vdd=1.62", 75.0, "layout"))
    lines, _ = crossed.judge("OTA", ("k", "label"), rows, values, "ss_rc_low", HOT, {})
    assert lines[0]["netlist"] == "mixed"


def test_missing_row_takes_the_reason_from_the_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("row gain, not measured: 1 of 1 runs gave no value: at ss_rc_low, ngspice: error\n"
                   "row noise, met on the schematic: 556 nV/rtHz (at most 700)\n")
    notes = crossed.reasons(str(log))
    assert notes == {"gain": "1 of 1 runs gave no value: at ss_rc_low, ngspice: error"}
    rows = crossed.bench_rows(crossed.read_config(write_config(tmp_path)), "amp")[:1]
    lines, complete = crossed.judge("OTA", ("k", "label"), rows, {}, "ss_rc_low", HOT, notes)
    assert not complete
    assert lines[0]["status"] == "no figure: " + notes["gain"]


def test_bench_without_rows_fails():
    lines, complete = crossed.judge("OTA", ("k", "label"), [], {}, "ss_rc_low", HOT, {})
    assert not complete and lines[0]["status"].startswith("no figure")


@pytest.mark.parametrize("text", ["row,where,value,unit,netlist\ngain,ss_rc_low,nan,dB,layout\n",
                                  "row,where,value,unit,netlist\ngain,ss_rc_low,,dB,layout\n",
                                  "row,where,value,unit,netlist\ngain,ss_rc_low,7x,dB,layout\n",
                                  "gain = 75\n", ""])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(crossed.CrossedError):
        crossed.read_values(str(path))


def test_missing_config_and_values_fail(tmp_path):
    with pytest.raises(crossed.CrossedError):
        crossed.read_config(str(tmp_path / "none.toml"))
    with pytest.raises(crossed.CrossedError):
        crossed.read_values(str(tmp_path / "none.csv"))
    (tmp_path / "bad.toml").write_text("include = \n")
    with pytest.raises(crossed.CrossedError):
        crossed.read_config(str(tmp_path / "bad.toml"))


def whole_tree(folder):
    """Configurations and a full set of run folders, as a complete run leaves them."""
    (folder / "crossed").mkdir()
    for block, config, bench in crossed.BENCHES:
        with open(folder / config, "a") as handle:
            handle.write(f'[[spec]]\nname = "{bench}_row"\nfigure = "{bench}.x"\nmin = 1\n')
    runs = folder / "build" / "crossed"
    for block, config, bench in crossed.BENCHES:
        for key, label, corner, settings in crossed.CROSSINGS:
            where = f"{corner} temp={float(settings['temp'])} vdd={settings['vdd']}"
            write_values(runs / f"{bench}-{key}", [(f"{bench}_row", where, "2.5", "", "schematic")])
    return runs


def run_main(folder):
    return subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "crossed.py"), "--no-run"],
                          cwd=folder, capture_output=True, text=True)


def test_whole_table_passes_and_is_written(tmp_path):
    print("tabulating a complete set of runs")
    runs = whole_tree(tmp_path)
    result = run_main(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    count = len(crossed.BENCHES) * len(crossed.CROSSINGS)
    assert f"{count} figures, 0 missed, 0 without a figure" in result.stdout
    table = (runs / "table.md").read_text()
    assert table.count("| met |") == count


def test_whole_table_fails_on_a_lost_run(tmp_path):
    print("tabulating with one run folder lost")
    runs = whole_tree(tmp_path)
    os.remove(runs / "loop-ff_rc_high_cold" / "spec" / "values.csv")
    result = run_main(tmp_path)
    assert result.returncode == 1
    assert "1 without a figure" in result.stdout
    assert "no figure" in (runs / "table.md").read_text()


def test_whole_table_fails_on_a_lost_config(tmp_path):
    runs = whole_tree(tmp_path)
    os.remove(tmp_path / "crossed" / "cmfb.toml")
    result = run_main(tmp_path)
    assert result.returncode == 1
    assert "crossed/cmfb.toml: no such configuration" in result.stdout
    assert "no figure" in (runs / "table.md").read_text()

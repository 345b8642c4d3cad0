# Block-run parameters of the model

import os
import sys

import pytest

from test_waves import ROOT, run_script

sys.path.insert(0, os.path.join(ROOT, "scripts"))
import model_params  # noqa: E402
import waves  # noqa: E402


def test_figures_read_each_name_once():
    print("figures among ngspice's own lines")
    log = "Doing analysis\nresistance = 4.01368E+06\nNote: gmin\ncapacitance_0 = 3.99e-11\n"
    assert model_params.figures(log, ["resistance", "capacitance_0"], "log") == {
        "resistance": 4.01368e6, "capacitance_0": 3.99e-11}


@pytest.mark.parametrize("log, message", [
    ("resistance = 4e6\nresistance = 4e6\n", "printed twice"),
    ("resistance = 4e6\n", "no capacitance_0"),
    ("resistance = 4e6\ncapacitance_0 = nan\n", "not finite"),
    ("resistance = \ncapacitance_0 = 1e-11\n", "no resistance"),
])
def test_bad_figures_fail(log, message):
    with pytest.raises(waves.InputError, match=message):
        model_params.figures(log, ["resistance", "capacitance_0"], "log")


def test_operating_point_limits():
    model_params.check_operating_point({"operating_cm": 0.019, "operating_dm": -0.0049}, "deck")
    for values in ({"operating_cm": 0.021, "operating_dm": 0.0}, {"operating_cm": -0.021, "operating_dm": 0.0},
                   {"operating_cm": 0.0, "operating_dm": 0.0051}, {"operating_cm": 0.0, "operating_dm": -0.0051}):
        with pytest.raises(waves.InputError):
            model_params.check_operating_point(values, "deck")


def test_channel_order_is_held(tmp_path):
    print("the project's channel, then one with the mixer ahead of the buffers")
    model_params.check_channel_order(ROOT)
    text = open(os.path.join(ROOT, "circuits", "hodra_channel.spice")).read()
    mixer = [line for line in text.splitlines() if line.startswith("xmix ")][0]
    moved = text.replace(mixer + "\n", "").replace("* buffers\n", "* buffers\n" + mixer + "\n")
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "hodra_channel.spice").write_text(moved)
    with pytest.raises(waves.InputError, match="not in the order"):
        model_params.check_channel_order(str(tmp_path))


def test_written_file_holds_every_name_once(tmp_path):
    params = {name: float(index + 1) for index, name in enumerate(model_params.NAMES)}
    path = tmp_path / "params.txt"
    model_params.write(str(path), params, "tt")
    rows = [line.split() for line in path.read_text().splitlines() if not line.startswith("#")]
    assert [name for name, _ in rows] == model_params.NAMES
    assert [float(value) for _, value in rows] == [params[name] for name in model_params.NAMES]
    assert len(model_params.NAMES) == 1 + 16 + 1 + 32 + 2 + 8


def test_subcircuit_takes_another_name():
    print("a cell renamed, then a text without its .subckt or .ends line")
    text = ".subckt cell a b\nr1 a b 1k\n.ends cell\n"
    copy = model_params.renamed_subcircuit(text, "cell", "cell_schematic", "cell.spice")
    assert copy == ".subckt cell_schematic a b\nr1 a b 1k\n.ends cell_schematic\n"
    assert model_params.renamed_subcircuit(".SUBCKT cell a\n.ENDS\n", "cell", "copy", "x") == ".SUBCKT copy a\n.ENDS copy\n"
    with pytest.raises(waves.InputError, match="no single .subckt"):
        model_params.renamed_subcircuit(text.replace(".subckt cell", ".subckt other"), "cell", "copy", "x")
    with pytest.raises(waves.InputError, match="no single .ends"):
        model_params.renamed_subcircuit(text.replace(".ends cell\n", ""), "cell", "copy", "x")


def test_deck_takes_the_includes_under_its_title():
    print("includes land on the second line, and a deck of one line fails")
    text = model_params.deck_with_includes("Title\nv1 a 0 1\n.end\n", ["header.spice", "cells.spice"], "deck.sp")
    assert text.splitlines()[:4] == ["Title", ".include header.spice", ".include cells.spice", "v1 a 0 1"]
    with pytest.raises(waves.InputError):
        model_params.deck_with_includes("Title only\n", ["header.spice"], "deck.sp")


def test_log_figures_need_a_clean_log(tmp_path):
    print("figures from a log, then a missing log and one with an ngspice error")
    path = tmp_path / "run.log"
    path.write_text("a = 1.5\nb = -2\n")
    assert model_params.log_figures(str(path), ["a", "b"]) == {"a": 1.5, "b": -2.0}
    with pytest.raises(waves.InputError, match="no such file"):
        model_params.log_figures(str(tmp_path / "absent.log"), ["a"])
    path.write_text("a = 1.5\nError: unknown subckt\n")
    with pytest.raises(waves.InputError, match="reported an error"):
        model_params.log_figures(str(path), ["a"])


@pytest.mark.parametrize("script, device", [
    ("resistor_legs", "sky130_fd_pr__res_high_po w=0.35"),
    ("caps_steps", "sky130_fd_pr__cap_mim_m3_1 w=29.85"),
])
def test_bench_beside_its_schematic(script, device):
    print(f"{script}: the cell's schematic renamed, and no run without the sign-off tool")
    bench = __import__(script)
    path = os.path.join(ROOT, "circuits", f"{bench.CELL}.spice")
    text = open(path).read()
    copy = model_params.renamed_subcircuit(text, bench.CELL, bench.COPY, path)
    assert f".subckt {bench.CELL}_schematic " in copy and f".ends {bench.CELL}_schematic" in copy
    assert copy.count(device) == text.count(device) > 0
    result = run_script(f"{script}.py")
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr

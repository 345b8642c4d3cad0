# Missing PDK tests

import os
import subprocess
import sys

import pytest

from test_waves import ROOT

sys.path.insert(0, os.path.join(ROOT, "scripts"))
import model_params  # noqa: E402
import trim  # noqa: E402
import waves  # noqa: E402


def test_make_names_an_unset_pdk_root():
    print("make kit with PDK_ROOT empty, then naming a folder without sky130A")
    result = subprocess.run(["make", "-s", "kit", "PDK_ROOT="], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "PDK_ROOT is not set" in result.stderr
    result = subprocess.run(["make", "-s", "kit", f"PDK_ROOT={ROOT}/nokit"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "holds no sky130A" in result.stderr


def test_scripts_name_an_unset_pdk_root(tmp_path, monkeypatch):
    print("block and trim decks with PDK_ROOT unset, then pointing at a folder without sky130A")
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(waves.InputError, match="PDK_ROOT is not set"):
        model_params.includes(str(header), str(netlist), ROOT)
    plan = trim.Plan("measure_27c_1v80", 27, 1.8, [trim.Window(127, False, 16, 8, "offset")])
    with pytest.raises(waves.InputError, match="PDK_ROOT is not set"):
        trim.deck_text(plan, str(header), str(netlist), ROOT)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(waves.InputError, match="holds no sky130A"):
        model_params.includes(str(header), str(netlist), ROOT)


def test_no_script_names_a_kit_folder():
    print("scripts, benches and flow files searched for the kit's install folder")
    found = []
    for folder in ("scripts", "benches", "flow", "layout", "circuits", "model", "rtl"):
        for base, _, names in os.walk(os.path.join(ROOT, folder)):
            for name in names:
                path = os.path.join(base, name)
                with open(path, errors="replace") as handle:
                    if "/opt/pdk" in handle.read():
                        found.append(os.path.relpath(path, ROOT))
    assert found == []

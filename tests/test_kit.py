# Missing PDK tests

import os
import shutil
import subprocess
import sys

import pytest

from test_waves import ROOT

sys.path.insert(0, os.path.join(ROOT, "scripts"))
import model_params  # noqa: E402
import trim  # noqa: E402
import waves  # noqa: E402

KIT_NEED = "It must name the folder that holds sky130A"
TOOLS = ["signoff", "ngspice", "iverilog", "vvp", "verilator", "magic", "openroad", "make", "python3", "pip"]
ENTRY_POINTS = {
    "make kit": ["kit"],
    "make test": ["test"],
    "make demo": ["demo"],
    "demo script": [sys.executable, os.path.join(ROOT, "scripts", "demo.py")],
    "flow script": [os.path.join(ROOT, "flow", "run.sh")],
}


def without_kit(tmp_path, kit):
    """Environment with PDK_ROOT unset or naming an empty folder, and every tool a script that leaves a mark."""
    tools = tmp_path / "tools"
    tools.mkdir()
    for name in TOOLS:
        script = tools / name
        script.write_text(f"#!/bin/sh\necho {name} >> {tmp_path / 'started'}\nexit 1\n")
        script.chmod(0o755)
    hidden = ("PDK_ROOT", "MAKEFLAGS", "MAKELEVEL", "MFLAGS")
    environment = {key: value for key, value in os.environ.items() if key not in hidden}
    environment["PATH"] = f"{tools}{os.pathsep}{environment['PATH']}"
    environment["FLOW_HOME"] = str(tmp_path / "orfs")
    if kit == "empty":
        (tmp_path / "kit").mkdir()
        environment["PDK_ROOT"] = str(tmp_path / "kit")
    return environment


def only_line(result):
    lines = (result.stdout + result.stderr).strip().splitlines()
    assert len(lines) == 1, lines
    return lines[0]


@pytest.mark.parametrize("kit", ["unset", "empty"])
@pytest.mark.parametrize("entry", ENTRY_POINTS)
def test_entry_points_stop_without_the_kit(tmp_path, entry, kit):
    print(f"{entry} with PDK_ROOT {'unset' if kit == 'unset' else 'naming an empty folder'}")
    environment = without_kit(tmp_path, kit)
    out = tmp_path / "out"
    command = ENTRY_POINTS[entry]

    # Dry-run every target first, so that a make that got past the kit builds nothing
    if entry.startswith("make"):
        command = [shutil.which("make"), *command]
        dry = subprocess.run([command[0], "-n", "-B", *command[1:]], cwd=ROOT, env=environment,
                             capture_output=True, text=True)
        print(dry.stdout, dry.stderr)
        assert dry.returncode != 0
        assert KIT_NEED in only_line(dry)
    elif entry == "demo script":
        command = [*command, "--out", str(out)]
    else:
        command = [*command, str(out)]

    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    line = only_line(result)
    assert f"{KIT_NEED}." in line
    if kit == "unset":
        assert "PDK_ROOT is not set." in line
    else:
        assert f"PDK_ROOT is {tmp_path / 'kit'}, which holds no sky130A." in line
    assert not (tmp_path / "started").exists()
    assert not out.exists()


def test_make_test_announces_each_stage(tmp_path):
    print("make test dry-run with a kit folder and every target out of date")
    (tmp_path / "sky130A").mkdir()
    hidden = ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")
    environment = {key: value for key, value in os.environ.items() if key not in hidden}
    environment["PDK_ROOT"] = str(tmp_path)
    result = subprocess.run(["make", "-n", "-B", "test"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()

    # Find each stage's label ahead of its own commands
    stages = [("Python packages in build/venv", "-m venv"),
              ("sequencer library, drawn cells and model", "magic -dnull"),
              ("unit tests", "-m pytest"),
              ("sequencer bench and reset test", "vvp -n"),
              ("model trim of the synthetic case", "scripts/model.py trim")]
    labels = [line for line in lines if line.startswith('echo "test: ')]
    assert labels == [f'echo "test: {label}"' for label, _ in stages]
    positions = []
    for label, command in stages:
        start = lines.index(f'echo "test: {label}"')
        positions += [start, next(index for index, line in enumerate(lines) if index > start and command in line)]
    assert positions == sorted(positions)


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

# Flow report script tests

import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
DESIGN = os.path.join("sky130hd", "hodra_sequencer", "base")

FILES = {
    "flow_timing.rpt": ("reports", "hodra_timing.rpt"),
    "flow_route_drc.rpt": ("reports", "5_route_drc.rpt"),
    "flow_route.log": ("logs", "5_2_route.log"),
    "flow_power_tt.rpt": ("reports", "hodra_power_tt.rpt"),
    "flow_area.rpt": ("reports", "hodra_area.rpt"),
}


def place(work, case, text=None):
    """Put one excerpt where the flow writes it, as written or replaced by text."""
    kind, name = FILES[case]
    folder = work / kind / DESIGN
    folder.mkdir(parents=True, exist_ok=True)
    if text is None:
        shutil.copy(os.path.join(CASES, case), folder / name)
    else:
        (folder / name).write_text(text)
    return folder / name


def excerpt(case):
    with open(os.path.join(CASES, case)) as handle:
        return handle.read()


@pytest.fixture
def work(tmp_path):
    for case in FILES:
        place(tmp_path, case)
    return tmp_path


def run(work):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "flow_report.py"), str(work)],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    if result.returncode:
        assert "flow_report: error:" in result.stderr, "a failure must be reported, not a crash"
    return result.returncode, values


# Known answers
def test_excerpts_give_known_figures(work):
    print("parsing the written excerpts")
    code, values = run(work)
    assert code == 0
    assert values["setup_slack_ns"] == pytest.approx(1170.1903)
    assert values["hold_slack_ns"] == pytest.approx(0.2293)
    assert values["route_drc"] == 3
    assert values["antenna_nets"] == 2
    assert values["violations"] == 5
    assert values["power_uw"] == pytest.approx(0.852)
    assert values["cells"] == 502
    assert values["cell_area_um2"] == pytest.approx(4160.24)


def test_clean_route_counts_zero(work):
    print("an empty marker file and clean final counts")
    place(work, "flow_route_drc.rpt", "")
    log = excerpt("flow_route.log")
    log = log.replace("Number of violations = 3.", "Number of violations = 0.")
    log = log.replace("Found 2 net violations", "Found 0 net violations")
    log = log.replace("Found 3 pin violations", "Found 0 pin violations")
    place(work, "flow_route.log", log)
    code, values = run(work)
    assert code == 0
    assert values["violations"] == 0


# Worst corner in both orders
@pytest.mark.parametrize("slow_first", [True, False])
@pytest.mark.parametrize("setup_worse_at", ["slow", "fast"])
def test_worst_corner_in_either_order(work, slow_first, setup_worse_at):
    print(f"slow listed first: {slow_first}, setup worse at {setup_worse_at}")
    hold_worse_at = "fast" if setup_worse_at == "slow" else "slow"
    setup = {setup_worse_at: -0.75, hold_worse_at: 12.5}
    hold = {hold_worse_at: 0.125, setup_worse_at: 0.5}
    corners = ["slow", "fast"] if slow_first else ["fast", "slow"]
    text = "".join(f"corner {corner} setup_slack_ns {setup[corner]}\n"
                   f"corner {corner} hold_slack_ns {hold[corner]}\n" for corner in corners)
    place(work, "flow_timing.rpt", text)
    code, values = run(work)
    assert code == 0
    assert values["setup_slack_ns"] == pytest.approx(-0.75)
    assert values["hold_slack_ns"] == pytest.approx(0.125)


# Missing input
@pytest.mark.parametrize("case", sorted(FILES))
def test_missing_file_fails(work, case):
    print(f"removing {case}")
    kind, name = FILES[case]
    os.remove(work / kind / DESIGN / name)
    code, values = run(work)
    assert code != 0
    assert values == {}


# Garbled or partial input
GARBLED = [
    ("flow_timing.rpt", lambda text: text.replace("corner fast hold_slack_ns 0.2293\n", "")),
    ("flow_timing.rpt", lambda text: text.replace("0.2293", "nan")),
    ("flow_timing.rpt", lambda text: text.replace("0.2293", "1e+30")),
    ("flow_timing.rpt", lambda text: text.replace("0.2293", "0,2293")),
    ("flow_timing.rpt", lambda text: text + "worst slack max 3.1\n"),
    ("flow_timing.rpt", lambda text: text + "corner slow 3.1\n"),
    ("flow_timing.rpt", lambda text: text.replace("corner fast", "corner tt")),
    ("flow_timing.rpt", lambda text: ""),
    ("flow_route_drc.rpt", lambda text: text + "violation type: Short\n"),
    ("flow_route.log", lambda text: text.replace("[INFO DRT-0199]", "[INFO DRT-0000]")),
    ("flow_route.log", lambda text: text.replace("[INFO DRT-0198] Complete detail routing.\n", "")),
    ("flow_route.log", lambda text: text.replace("[INFO ANT-0002]", "[INFO ANT-0000]")),
    ("flow_route.log", lambda text: text.replace("Found 3 pin violations", "Found 0 pin violations")),
    ("flow_power_tt.rpt", lambda text: text.replace("Total                  6.85e-07", "Sum 6.85e-07")),
    ("flow_power_tt.rpt", lambda text: text.replace("8.52e-07 100.0%", "8.52e-04 100.0%")),
    ("flow_power_tt.rpt", lambda text: text.replace("(Watts)", "")),
    ("flow_power_tt.rpt", lambda text: text.replace("1.65e-07", "x")),
    ("flow_area.rpt", lambda text: text.replace("cells 502\n", "")),
    ("flow_area.rpt", lambda text: text.replace("502", "0")),
]


@pytest.mark.parametrize("case, change", GARBLED, ids=[f"{case}-{index}" for index, (case, _) in enumerate(GARBLED)])
def test_garbled_input_fails(work, case, change):
    print(f"garbling {case}")
    place(work, case, change(excerpt(case)))
    code, values = run(work)
    assert code != 0
    assert values == {}

# Feedback capacitor script tests

import os
import sys

import pytest

from test_waves import ROOT, figures, run_script

sys.path.insert(0, os.path.join(ROOT, "scripts"))
import caps_steps  # noqa: E402
import waves  # noqa: E402

UNIT = 1.8
CODES = (0, 1, 2, 4, 8, 15)
HELD = {"cs_p": 1.0, "cs_n": 1.1, "cr_p": 0.25, "cr_n": 0.25,
        "vgp_vss": 0.32, "vgn_vss": 0.33, "outp_vss": 0.9, "outn_vss": 0.89}


def bank(cf_units=21.0, steps=(1.0, 2.0, 4.0, 8.0), offset=0.0):
    """C from the virtual ground to the output at each code, in pF, with steps in units."""
    return {code: (cf_units + sum(steps[bit] for bit in range(4) if code >> bit & 1)) * UNIT + offset
            for code in CODES}


def write_log(path, extracted=None, schematic=None, held=None, extra=""):
    """A deck log with both netlists' banks of each side and the held pairs, in pF."""
    extracted = extracted or {}
    schematic = schematic or {}
    held = held or HELD
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    for side in "pn":
        for netlist, values in (("extracted", extracted.get(side) or bank()),
                                ("schematic", schematic.get(side) or bank())):
            lines += [f"c{side}_code{code}_{netlist}_pf = {values[code]:.10e}" for code in CODES]
    lines += [f"{name}_pf = {value:.10e}" for name, value in held.items()]
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def run(path):
    return run_script("caps_steps.py", "--log", str(path))


def test_known_figures(tmp_path):
    print("Cfp 0.5% high and step 1 of p 0.3% high against an exact schematic")
    extracted = {"p": bank(cf_units=21.105, steps=(1.0, 2.006, 4.0, 8.0))}
    result = run(write_log(tmp_path / "run.log", extracted))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["cf_p_pf"] == pytest.approx(37.989, abs=1e-5)
    assert values["cf_n_pf"] == pytest.approx(37.8, abs=1e-5)
    assert values["step_p1_pf"] == pytest.approx(3.6108, abs=1e-5)
    assert values["full_scale_p_pf"] == pytest.approx(27.0108, abs=1e-4)
    assert values["step_ratio_error_pct"] == pytest.approx(0.3, abs=1e-4)
    assert values["cf_mismatch_pct"] == pytest.approx(0.5, abs=1e-4)
    assert values["cf_p_schematic_error_pct"] == pytest.approx(0.5, abs=1e-4)
    assert values["full_scale_p_schematic_error_pct"] == pytest.approx(0.04, abs=1e-4)
    assert values["schematic_error_pct"] == pytest.approx(0.5, abs=1e-4)
    assert values["full_scale_linearity_p"] == pytest.approx(15.006 / 15, abs=1e-6)
    assert values["cf_step0_p"] == pytest.approx(21.105, abs=1e-4)
    assert values["cs_cr_n"] == pytest.approx(4.4, abs=1e-6)
    assert values["outn_vss_pf"] == pytest.approx(0.89, abs=1e-6)


def test_steps_leave_out_what_every_code_shares(tmp_path):
    print("50 fF of wiring at every code on p moves Cf only, and a bank exact on n")
    extracted = {"p": bank(offset=0.05)}
    result = run(write_log(tmp_path / "run.log", extracted))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["cf_p_pf"] == pytest.approx(37.85, abs=1e-5)
    assert values["step_p0_pf"] == pytest.approx(1.8, abs=1e-6)
    assert values["step_p3_pf"] == pytest.approx(14.4, abs=1e-6)
    assert values["step_ratio_error_pct"] < 1e-6
    assert values["full_scale_linearity_n"] == pytest.approx(1.0, abs=1e-9)
    assert values["schematic_error_pct"] == pytest.approx(100 * 0.05 / 37.8, abs=1e-4)


def test_worst_ratio_in_both_orders(tmp_path):
    print("step 3 0.4% low on one side and step 1 0.1% high on the other, then the other way round")
    for worse, other in (("p", "n"), ("n", "p")):
        extracted = {worse: bank(steps=(1.0, 2.0, 4.0, 7.968)), other: bank(steps=(1.0, 2.002, 4.0, 8.0))}
        result = run(write_log(tmp_path / "run.log", extracted))
        assert result.returncode == 0, result.stderr
        assert figures(result.stdout)["step_ratio_error_pct"] == pytest.approx(0.4, abs=1e-4)
        assert f"{worse} side: step 0 1.8 pF, worst step bit 3" in result.stdout


def test_worst_schematic_item_in_both_orders(tmp_path):
    print("Cfp 0.7% high and the n full scale 0.4% low, then 0.4% and 0.7%")
    for cf_error, full_scale_error, worst in ((0.7, 0.4, "cf_p"), (0.4, 0.7, "full_scale_n")):
        steps = tuple(2 ** bit * (1 - full_scale_error / 100) for bit in range(4))
        extracted = {"p": bank(cf_units=21 * (1 + cf_error / 100)), "n": bank(steps=steps)}
        result = run(write_log(tmp_path / "run.log", extracted))
        assert result.returncode == 0, result.stderr
        values = figures(result.stdout)
        assert values["schematic_error_pct"] == pytest.approx(max(cf_error, full_scale_error), abs=1e-4)
        assert values["schematic_error_pct"] == values[f"{worst}_schematic_error_pct"]
        assert f"worst against the schematic: {worst} at" in result.stdout


def test_schematic_follows_the_corner(tmp_path):
    print("a slow-corner schematic 12% above the extracted bank's tt values")
    schematic = {side: {code: 1.12 * value for code, value in bank().items()} for side in "pn"}
    extracted = {side: {code: 1.12 * value for code, value in bank().items()} for side in "pn"}
    result = run(write_log(tmp_path / "run.log", extracted, schematic))
    assert figures(result.stdout)["schematic_error_pct"] < 1e-6
    result = run(write_log(tmp_path / "run.log", schematic=schematic))
    assert figures(result.stdout)["schematic_error_pct"] == pytest.approx(100 * (1 - 1 / 1.12), abs=1e-4)


def test_cf_mismatch_either_side_high(tmp_path):
    print("Cfn 0.5% above Cfp")
    result = run(write_log(tmp_path / "run.log", {"n": bank(cf_units=21.105)}))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["cf_mismatch_pct"] == pytest.approx(100 * (1 - 21 / 21.105), abs=1e-5)


def test_missing_garbled_and_failed_input_fail(tmp_path):
    print("a missing log, a garbled value, a missing code, a deck error, a negative value and a step of 0")
    assert run(tmp_path / "absent.log").returncode != 0
    path = write_log(tmp_path / "run.log")
    path.write_text(path.read_text().replace("cn_code4_extracted_pf = ", "cn_code4_extracted_pf = x"))
    assert run(path).returncode != 0
    path = write_log(tmp_path / "run.log")
    path.write_text("\n".join(line for line in path.read_text().splitlines()
                              if not line.startswith("cp_code8_schematic_pf")))
    result = run(path)
    assert result.returncode != 0
    assert "cp_code8_schematic_pf" in result.stderr
    result = run(write_log(tmp_path / "run.log", extra="error: side p, code 1, extracted gives -1.8 pF\n"))
    assert result.returncode != 0
    result = run(write_log(tmp_path / "run.log", held=dict(HELD, cr_n=-0.25)))
    assert result.returncode != 0
    assert "not a positive capacitance" in result.stderr
    result = run(write_log(tmp_path / "run.log", {"n": bank(steps=(0.0, 2.0, 4.0, 8.0))}))
    assert result.returncode != 0
    assert "not a positive step" in result.stderr


def test_deck_reads_every_code():
    print("the deck's code loop against the script's codes")
    deck = open(os.path.join(ROOT, caps_steps.DECK)).read()
    assert "foreach code " + " ".join(str(code) for code in caps_steps.CODES) + "\n" in deck

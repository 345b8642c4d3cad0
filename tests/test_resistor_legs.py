# Input resistor legs script tests

import math
import os
import sys

import pytest

from test_waves import ROOT, figures, run_script

sys.path.insert(0, os.path.join(ROOT, "scripts"))
import resistor_legs  # noqa: E402
import waves  # noqa: E402

BOLTZMANN = 1.380649e-23


def thermal(resistance, temperature):
    return math.sqrt(4 * BOLTZMANN * (temperature + 273.15) * resistance)


def write_log(path, rp=4e6, rn=4e6, rp_schematic=4e6, rn_schematic=4e6, temperature=27.0, noise=None, extra=""):
    """A deck log with the four leg resistances, the temperature and the positive leg's noise."""
    noise = thermal(rp, temperature) if noise is None else noise
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
             f"rp_extracted = {rp:.6e}", f"rn_extracted = {rn:.6e}",
             f"rp_schematic = {rp_schematic:.6e}", f"rn_schematic = {rn_schematic:.6e}",
             f"temperature_c = {temperature:g}", f"noise_density = {noise:.6e}"]
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def run(path):
    return run_script("resistor_legs.py", "--log", str(path))


def test_known_error_mismatch_and_noise(tmp_path):
    print("positive leg 0.5% above the schematic, noise 1% above 4kTR")
    result = run(write_log(tmp_path / "run.log", rp=4.02e6, noise=1.01 * thermal(4.02e6, 27.0)))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["schematic_error_pct"] == pytest.approx(0.5, abs=1e-4)
    assert values["mismatch_pct"] == pytest.approx(0.5, abs=1e-4)
    assert values["noise_ratio"] == pytest.approx(1.01, abs=1e-4)
    assert values["rp_mohm"] == pytest.approx(4.02, abs=1e-5)


def test_worse_leg_in_both_orders(tmp_path):
    print("one leg 0.3% off and the other 0.1%, then the other way round")
    for rp, rn, worse in ((4.012e6, 3.996e6, "p"), (4.004e6, 3.988e6, "n")):
        result = run(write_log(tmp_path / "run.log", rp=rp, rn=rn))
        assert result.returncode == 0, result.stderr
        values = figures(result.stdout)
        assert values["schematic_error_pct"] == pytest.approx(0.3, abs=1e-4)
        assert values["schematic_error_pct"] == values[f"schematic_error_{worse}_pct"]
        assert values["mismatch_pct"] == pytest.approx(100 * abs(rp / rn - 1), abs=1e-4)


def test_noise_follows_temperature_and_a_noiseless_leg_reads_zero(tmp_path):
    print("4kTR at -40 C judged at -40 C, then at 125 C, then no noise at all")
    result = run(write_log(tmp_path / "run.log", temperature=-40.0))
    assert figures(result.stdout)["noise_ratio"] == pytest.approx(1.0, abs=1e-5)
    result = run(write_log(tmp_path / "run.log", temperature=125.0, noise=thermal(4e6, -40.0)))
    assert figures(result.stdout)["noise_ratio"] == pytest.approx(math.sqrt(233.15 / 398.15), abs=1e-5)
    result = run(write_log(tmp_path / "run.log", noise=0.0))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["noise_ratio"] == 0


def test_missing_garbled_and_failed_input_fail(tmp_path):
    print("a missing log, a garbled value, a missing name, a deck error and a negative leg")
    assert run(tmp_path / "absent.log").returncode != 0
    path = write_log(tmp_path / "run.log")
    path.write_text(path.read_text().replace("rn_schematic = ", "rn_schematic = x"))
    assert run(path).returncode != 0
    path = write_log(tmp_path / "run.log")
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("noise_density")))
    result = run(path)
    assert result.returncode != 0
    assert "noise_density" in result.stderr
    assert run(write_log(tmp_path / "run.log", extra="Error: unknown subckt: xext\n")).returncode != 0
    assert run(write_log(tmp_path / "run.log", rn=-4e6)).returncode != 0

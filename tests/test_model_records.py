# Long model record tests

import os
import subprocess
import sys

import numpy as np
import pytest

from test_model import CAPACITANCE, ROOT, chip_weights, write_parameters

sys.path.insert(0, os.path.join(ROOT, "scripts"))
import model  # noqa: E402
import model_records  # noqa: E402

TICK = model.TICK
CHIP = model.CHIP
RESISTANCE = 4e6


@pytest.fixture(scope="module", autouse=True)
def built():
    model.ensure_built()


def clipped_line(levels, voffset, tau, saturation):
    integration = (127 - 0.5) * CHIP
    return np.clip(voffset + (levels + voffset) * integration / tau, -saturation, saturation)


# DC transfer

def test_transfer_of_a_straight_line(tmp_path):
    print("transfer at gain code 5, no leak and no clipping")
    params = write_parameters(tmp_path / "params.txt", offset_3=0.0)
    result = model_records.transfer(params, 3, 5, points=9, noise=False, folder=tmp_path)
    tau = RESISTANCE * CAPACITANCE[5]
    expected = clipped_line(np.linspace(-0.08, 0.08, 9), 0.0, tau, 10.0)
    print(f"  full scale {result['full_scale_neg']:.4f} to {result['full_scale_pos']:.4f} V, "
          f"gain {result['gain']:.2f} /s")
    assert result["full_scale_pos"] == pytest.approx(expected[-1], rel=2e-3)
    assert result["full_scale_neg"] == pytest.approx(expected[0], rel=2e-3)
    assert result["gain"] == pytest.approx(1 / tau, rel=2e-3)
    assert np.max(np.abs(result["deviation"])) < 1e-4


@pytest.mark.parametrize("voffset", [0.03, -0.03])
def test_transfer_worst_deviation_in_both_orders(tmp_path, voffset):
    print(f"offset {voffset * 1e3:+.0f} mV clips one end at 0.6 V")
    params = write_parameters(tmp_path / "params.txt", offset_3=voffset, saturation=0.6)
    result = model_records.transfer(params, 3, 8, points=9, noise=False, folder=tmp_path)
    levels = np.linspace(-0.08, 0.08, 9)
    values = clipped_line(levels, voffset, RESISTANCE * CAPACITANCE[8], 0.6)
    deviation = 100 * (values - np.polyval(np.polyfit(levels, values, 1), levels)) / ((values[-1] - values[0]) / 2)
    worst = int(np.argmax(np.abs(deviation)))
    print(f"  worst {result['deviation'][result['worst']]:.3f}% at {levels[result['worst']] * 1e3:+.0f} mV, "
          f"expected {deviation[worst]:.3f}% at {levels[worst] * 1e3:+.0f} mV")
    assert result["worst"] == worst
    assert worst == (8 if voffset > 0 else 0)
    assert result["deviation"][worst] == pytest.approx(deviation[worst], rel=5e-3)


# Two tones

def tone_reference(record, windows, tau, ota_gain, start, offset):
    """Window values from the model equation, integrated apart from the model."""
    values, integrals = [], []
    for j, window in enumerate(windows, start=1):
        begin, end = record.integrating(j)
        width = model.STEP / 2
        t = begin + width * (np.arange(int(round((end - begin) / width))) + 0.5)
        after = t - start
        x = window.level + np.where(after >= 0, 0.2 * (np.sin(2 * np.pi * 3.1e3 * after)
                                                        + np.sin(2 * np.pi * 11.7e3 * after)), 0.0)
        if window.freeze:
            p = np.ones_like(t)
        else:
            p = chip_weights(63, window.member)[np.floor((t - record.bounds[j - 1]) / CHIP).astype(int)]
        kernel = np.exp(-(end - t) / (ota_gain * tau))
        decay = np.exp(-(end - begin) / (ota_gain * tau))
        values.append(offset * decay + np.sum(kernel * (p * x + offset)) * width / tau)
        integrals.append(np.sum(p * x) * width)
    return np.array(values), np.array(integrals)


@pytest.mark.parametrize("ota_gain", [1e12, 40.0])
def test_two_tone_error_against_the_equation(tmp_path, ota_gain):
    print(f"four tone windows at A0 {ota_gain:g}, 2 mV offset, no noise")
    params = write_parameters(tmp_path / "params.txt", offset_3=0.002, ota_gain=ota_gain)
    result = model_records.two_tone(params, 3, 8, count=4, noise=False, folder=tmp_path)

    windows = ([model.Window(63, True, 2, 3, 8, level) for level in (0.0, 0.02)]
               + [model.Window(63, False, 2, 3, 8)] * 5)
    record = model.Record(windows)
    tau = RESISTANCE * CAPACITANCE[8]
    values, integrals = tone_reference(record, windows, tau, ota_gain, record.captures[2], 0.002)
    gain = (values[1] - values[0]) / (integrals[1] - integrals[0])
    ideal = gain * integrals[3:]
    error = values[3:] - values[2] - ideal
    expected = 100 * np.sqrt(np.mean(error ** 2) / np.mean(ideal ** 2))
    print(f"  error {result['error_pct']:.4f}%, expected {expected:.4f}%, gain {result['gain']:.2f} /s")
    assert result["gain"] == pytest.approx(gain, rel=1e-3)
    assert np.allclose(result["ideal"], ideal, rtol=1e-3, atol=1e-3 * np.max(np.abs(ideal)))
    if ota_gain > 1e6:
        assert result["error_pct"] < 0.01
    else:
        assert expected > 1.0
        assert result["error_pct"] == pytest.approx(expected, rel=0.03)


# Command line

def run_records(tmp_path, *args):
    command = [sys.executable, os.path.join(ROOT, "scripts", "model_records.py"), "--out", str(tmp_path / "out"),
               "--label", "case", *args]
    return subprocess.run(command, capture_output=True, text=True, cwd=tmp_path)


def test_command_line_writes_labelled_records(tmp_path):
    print("command line with noise, five levels and two tone windows")
    params = write_parameters(tmp_path / "params.txt")
    result = run_records(tmp_path, "--params", params, "--offset-code", "12", "--gain-code", "8",
                         "--points", "5", "--tone-windows", "2")
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines() if " = " in line]
    assert names and all(name.startswith("model_") for name in names)
    for stem in ("case_model_transfer", "case_model_two_tone"):
        for extension in (".csv", ".png"):
            assert os.path.getsize(tmp_path / "out" / (stem + extension)) > 100
        first = (tmp_path / "out" / (stem + ".csv")).read_text().splitlines()[0]
        assert first.startswith("# model") and "ngspice .noise" in first


@pytest.mark.parametrize("case", ["missing", "garbled", "offset_code", "gain_code"])
def test_command_line_rejects_bad_input(tmp_path, case):
    print(f"command line with a bad {case}")
    params = write_parameters(tmp_path / "params.txt")
    codes = ["--offset-code", "12", "--gain-code", "8"]
    if case == "missing":
        params = str(tmp_path / "absent.txt")
    elif case == "garbled":
        text = (tmp_path / "params.txt").read_text().replace("ota_gain", "ota-gain")
        (tmp_path / "params.txt").write_text(text)
    elif case == "offset_code":
        codes[1] = "32"
    else:
        codes[3] = "-1"
    result = run_records(tmp_path, "--params", params, *codes, "--points", "3", "--tone-windows", "2")
    print(f"  {result.stderr.strip().splitlines()[-1] if result.stderr.strip() else ''}")
    assert result.returncode != 0
    assert "model_records: error" in result.stderr

# Noise share script tests

import math

from test_waves import run_script

# three devices, one of them with parts listed under it, whose powers add to the total
DEVICES = {
    "onoise.m.xint.xota.xin1.msky130_fd_pr__pfet_01v8_lvt": 3e-8,
    "onoise_r.xint.xres.xrp0.rbody": 4e-8,
    "onoise.m.xint.xdac.xunit0.msky130_fd_pr__pfet_01v8_lvt": 1e-8,
}
PARTS = {
    "onoise.m.xint.xota.xin1.msky130_fd_pr__pfet_01v8_lvt.1overf": 2e-8,
    "onoise.m.xint.xota.xin1.msky130_fd_pr__pfet_01v8_lvt.id": 2.2e-8,
    "onoise_r.xint.xres.xrp0.rbody_thermal": 4e-8,
}


def write(path, devices=DEVICES, parts=PARTS, total=None, extra=""):
    if total is None:
        total = math.sqrt(sum(value ** 2 for value in DEVICES.values()))
    lines = ["frequency = 1.0000000000e+04", "inoise_spectrum = 5e-07"]
    lines += [f"{name} = {value:.10e}" for name, value in {**devices, **parts}.items()]
    lines.append(f"onoise_spectrum = {total:.10e}")
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def shares(output):
    values = {}
    for line in output.splitlines():
        parts = line.split()
        if len(parts) >= 2 and line.startswith("  "):
            values[" ".join(parts[:-1])] = float(parts[-1])
    return values


def test_shares_of_known_powers(tmp_path):
    result = run_script("noise_shares.py", "--file", str(write(tmp_path / "n.txt")))
    assert result.returncode == 0, result.stderr
    values = shares(result.stdout)
    total = 9 + 16 + 1
    assert abs(values["xint.xres.xrp0"] - 100 * 16 / total) < 0.01
    assert abs(values["xint.xota.xin1"] - 100 * 9 / total) < 0.01
    assert abs(values["input resistors"] - 100 * 16 / total) < 0.01
    assert abs(values["offset DAC"] - 100 * 1 / total) < 0.01


def test_largest_share_listed_first_in_both_orders(tmp_path):
    for order in (DEVICES, dict(reversed(list(DEVICES.items())))):
        result = run_script("noise_shares.py", "--file", str(write(tmp_path / "n.txt", devices=order)))
        lines = [line.split() for line in result.stdout.splitlines() if line.startswith("  xint")]
        assert lines[0][0] == "xint.xres.xrp0"
        assert lines[-1][0] == "xint.xdac.xunit0"


def test_missing_device_fails(tmp_path):
    devices = dict(list(DEVICES.items())[:2])
    result = run_script("noise_shares.py", "--file", str(write(tmp_path / "n.txt", devices=devices)))
    assert result.returncode != 0
    assert "incomplete" in result.stderr


def test_doubled_total_fails(tmp_path):
    total = 2 * math.sqrt(26) * 1e-8
    result = run_script("noise_shares.py", "--file", str(write(tmp_path / "n.txt", total=total)))
    assert result.returncode != 0


def test_garbled_and_missing_input_fail(tmp_path):
    result = run_script("noise_shares.py", "--file", str(write(tmp_path / "n.txt", extra="onoise_x = abc\n")))
    assert result.returncode != 0
    result = run_script("noise_shares.py", "--file", str(write(tmp_path / "m.txt", extra="no equals sign\n")))
    assert result.returncode != 0
    result = run_script("noise_shares.py", "--file", str(tmp_path / "absent.txt"))
    assert result.returncode != 0
    (tmp_path / "empty.txt").write_text("frequency = 1e4\n")
    result = run_script("noise_shares.py", "--file", str(tmp_path / "empty.txt"))
    assert result.returncode != 0

# OTA swing script tests

import math

from test_waves import figures, run_script

LEVELS = [-0.8, -0.6, -0.4, -0.2, 0.2, 0.4, 0.6, 0.8]
WINDOW_US = 1976.5625
RC_US = 191.4
ARGS = ["--window-us", str(WINDOW_US), "--rc-us", str(RC_US)]


def write_log(path, gains, rest=0.0, temperature=125.0, nmos=(0.12, 0.11), pmos=(0.15, 0.16), extra=""):
    """A deck log with the output held at each level and the input error that each gain implies."""
    lines = ["operating point: outp 0.8 outn 0.8", f"held_error_rest = {rest:.10e}",
             f"temperature_c = {temperature:g}"]
    for k, (level, gain) in enumerate(zip(LEVELS, gains)):
        top, bottom = k == len(LEVELS) - 1, k == 0
        lines += [f"held_out_{k} = {level:.10e}", f"held_error_{k} = {level / gain + rest:.10e}",
                  f"nmos_cascode_outn_vds_{k} = {nmos[0] if top else 0.5:.6f}",
                  f"nmos_cascode_outp_vds_{k} = {nmos[1] if bottom else 0.5:.6f}",
                  f"pmos_cascode_outn_vds_{k} = {pmos[1] if bottom else 0.5:.6f}",
                  f"pmos_cascode_outp_vds_{k} = {pmos[0] if top else 0.5:.6f}"]
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def run(path, *args):
    return run_script("ota_swing.py", "--log", str(path), *(args or ARGS))


def test_constant_gain_gives_the_closed_form(tmp_path):
    print("68 dB at every level, with an input offset at rest")
    gain = 10 ** (68 / 20)
    result = run(write_log(tmp_path / "run.log", [gain] * 8, rest=3e-4))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert abs(values["secant_gain_db"] - 68.0) < 1e-3
    expected = 100 * (1 + WINDOW_US / (2 * RC_US)) / gain
    assert abs(values["window_error_pct"] - expected) < 1e-4 * expected
    assert abs(values["window_error_positive_pct"] - values["window_error_negative_pct"]) < 1e-6


def test_least_gain_and_worse_sign_in_both_orders(tmp_path):
    print("one sign at half the gain of the other, then the other way round")
    for low_side in ("negative", "positive"):
        gains = [2000 if (level < 0) == (low_side == "negative") else 4000 for level in LEVELS]
        gains[3 if low_side == "negative" else 4] = 1500
        result = run(write_log(tmp_path / "run.log", gains))
        assert result.returncode == 0, result.stderr
        values = figures(result.stdout)
        assert abs(values["secant_gain_db"] - 20 * math.log10(1500)) < 1e-3
        assert values["window_error_pct"] == values[f"window_error_{low_side}_pct"]
        other = "positive" if low_side == "negative" else "negative"
        expected = 100 * (1 + WINDOW_US / (2 * RC_US)) / 4000
        assert abs(values[f"window_error_{other}_pct"] - expected) < 1e-4 * expected


def test_cascode_vds_in_thermal_voltages(tmp_path):
    print("171.5 mV at 125 C is five kT/q, and the smaller of each pair is reported")
    for nmos, pmos in (((0.1715, 0.2), (0.3, 0.2058)), ((0.2, 0.1715), (0.2058, 0.3))):
        result = run(write_log(tmp_path / "run.log", [3000] * 8, nmos=nmos, pmos=pmos))
        assert result.returncode == 0, result.stderr
        values = figures(result.stdout)
        assert abs(values["nmos_cascode_low_vds_kt"] - 5.0) < 0.01
        assert abs(values["pmos_cascode_high_vds_kt"] - 6.0) < 0.01


def test_wrong_sign_of_error_fails(tmp_path):
    print("an input error of the wrong sign")
    result = run(write_log(tmp_path / "run.log", [3000] * 4 + [-3000] + [3000] * 3))
    assert result.returncode != 0
    assert "wrong sign" in result.stderr


def test_missing_garbled_and_failed_input_fail(tmp_path):
    print("a missing log, a garbled value, a missing level, a deck error and missing arguments")
    assert run(tmp_path / "absent.log").returncode != 0
    path = write_log(tmp_path / "run.log", [3000] * 8)
    path.write_text(path.read_text().replace("held_error_5 = ", "held_error_5 = x"))
    assert run(path).returncode != 0
    path = write_log(tmp_path / "run.log", [3000] * 8)
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("held_out_2")))
    assert run(path).returncode != 0
    path = write_log(tmp_path / "run.log", [3000] * 8, extra="error: output common mode 0.9 is more than 20 mV from 0.8 V\n")
    assert run(path).returncode != 0
    assert run(write_log(tmp_path / "run.log", [3000] * 8, nmos=(-0.12, 0.11))).returncode != 0
    path = write_log(tmp_path / "run.log", [3000] * 8)
    assert run_script("ota_swing.py", "--log", str(path), "--window-us", "1976").returncode != 0
    assert run_script("ota_swing.py", "--log", str(path), "--window-us", "1976", "--rc-us", "-191").returncode != 0

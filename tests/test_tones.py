# Two-tone script tests

import numpy as np
import pytest

from test_waves import TICK, VDD, figures, make_record, run_script

GAIN = 5000.0
OFFSET = 0.004
ROLES = ["--gain-zero", "1", "--gain-dc", "2", "--zero", "3", "--tones", "4,5,6,7"]
ERRORS = np.array([0.02, -0.01, 0.03, 0.0])


class Bench:
    """Frozen zero and 20 mV windows, a running zero window, then four tone windows."""

    def __init__(self, amplitude=0.2):
        self.amplitude = amplitude

    def __call__(self, t):
        t = np.asarray(t, dtype=float)
        dc = np.where((t >= self.dc[0]) & (t < self.dc[1]), 0.02, 0.0)
        tones = self.amplitude * (np.sin(2 * np.pi * 3.1e3 * t + 0.3) + np.sin(2 * np.pi * 11.7e3 * t + 1.1))
        return dc + np.where(t >= self.tone_start, tones, 0.0)

    def primitive(self, t):
        dc = 0.02 * (min(max(t, self.dc[0]), self.dc[1]) - self.dc[0])
        t = max(t, self.tone_start)
        tones = -self.amplitude * (np.cos(2 * np.pi * 3.1e3 * t + 0.3) / (2 * np.pi * 3.1e3)
                                   + np.cos(2 * np.pi * 11.7e3 * t + 1.1) / (2 * np.pi * 11.7e3))
        base = self.tone_start
        tones -= -self.amplitude * (np.cos(2 * np.pi * 3.1e3 * base + 0.3) / (2 * np.pi * 3.1e3)
                                    + np.cos(2 * np.pi * 11.7e3 * base + 1.1) / (2 * np.pi * 11.7e3))
        return dc + tones


def build(path, errors=ERRORS, sign=1.0, swap_mixer=False, tone_windows=4):
    rng = np.random.default_rng(3)
    running = [list(rng.choice([-1, 1], 63)) for _ in range(1 + tone_windows)]
    chips = [[1] * 63, [1] * 63] + running
    source = Bench()

    # Place the DC and the tones on their windows
    start = 5 * TICK
    length = 63 * 4 * TICK
    capture = [start + k * length + TICK / 64 + TICK / 2 for k in range(len(chips) + 1)]
    source.dc = (capture[1], capture[2])
    source.tone_start = capture[3]

    # Window values from the exact ideals, before they are known
    _, ideals = make_record(path, chips, source, [0.0] * len(chips))
    values = [OFFSET, OFFSET + GAIN * ideals[0], OFFSET + GAIN * ideals[1]]
    values += list(OFFSET + GAIN * ideals[2:2 + tone_windows] * (1 + errors[:tone_windows]))
    values = [sign * value for value in values]
    make_record(path, chips, source, values, swap_mixer=swap_mixer)
    return ideals


def test_known_error_and_gain(tmp_path):
    print("tones with errors of 2, -1, 3 and 0 percent")
    path = str(tmp_path / "waves.txt")
    ideals = build(path)
    result = run_script("tones.py", *ROLES, env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": str(VDD)})
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    values = figures(result.stdout)
    assert values["gain_per_s"] == pytest.approx(GAIN, rel=1e-4)
    assert values["zero_window_v"] == pytest.approx(OFFSET, rel=1e-4)
    tone = GAIN * ideals[2:6]
    expected = 100 * np.sqrt(np.mean((tone * ERRORS) ** 2)) / np.sqrt(np.mean(tone ** 2))
    assert values["error_pct"] == pytest.approx(expected, rel=1e-3)
    assert 1.0 < expected < 3.0
    for k, target in zip(range(4, 8), tone):
        assert values[f"window{k}_ideal_v"] == pytest.approx(target, rel=1e-4)
    assert values["window6_v"] == pytest.approx(OFFSET + tone[2] * 1.03, rel=1e-4)


def test_doubled_error_doubles_the_figure(tmp_path):
    path = str(tmp_path / "waves.txt")
    build(path)
    single = figures(run_script("tones.py", "--waves", path, "--vdd", "1.8", *ROLES).stdout)["error_pct"]
    build(path, errors=2 * ERRORS)
    double = figures(run_script("tones.py", "--waves", path, "--vdd", "1.8", *ROLES).stdout)["error_pct"]
    assert double == pytest.approx(2 * single, rel=1e-3)


def test_swapped_mixer_levels_show_as_error(tmp_path):
    print("straight and cross exchanged in the record")
    path = str(tmp_path / "waves.txt")
    build(path, swap_mixer=True)
    result = run_script("tones.py", "--waves", path, "--vdd", "1.8", *ROLES)
    assert result.returncode != 0
    assert "crossed chip" in result.stderr


def test_inverted_output_fails(tmp_path):
    path = str(tmp_path / "waves.txt")
    build(path, sign=-1.0)
    result = run_script("tones.py", "--waves", path, "--vdd", "1.8", *ROLES)
    assert result.returncode != 0
    assert "not positive" in result.stderr


def test_model_agreement(tmp_path):
    print("model windows 1.5 percent above the transistors")
    path = str(tmp_path / "waves.txt")
    build(path)
    result = run_script("tones.py", "--waves", path, "--vdd", "1.8", *ROLES)
    measured = [figures(result.stdout)[f"window{k}_v"] for k in range(4, 8)]
    lines = ["window vout"] + [f"{k} {1.015 * value:.12e}" for k, value in zip(range(4, 8), measured)]
    model = tmp_path / "model.txt"
    model.write_text("\n".join(lines) + "\n")
    result = run_script("tones.py", "--waves", path, "--vdd", "1.8", "--model", str(model), *ROLES)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["model_error_pct"] == pytest.approx(1.5, rel=1e-3)


@pytest.mark.parametrize("text, message", [
    ("window vout\n4 0.1\n5 0.1\n6 0.1\n", "no model value for window 7"),
    ("window vout\n5 0.1\n5 0.1\n6 0.1\n7 0.1\n8 0.1\n", "appears twice"),
    ("window value\n5 0.1\n6 0.1\n7 0.1\n8 0.1\n", "missing column vout"),
    ("window vout\n5.5 0.1\n6 0.1\n7 0.1\n8 0.1\n", "not an integer"),
    ("window vout\n5 0.1\n6 abc\n7 0.1\n8 0.1\n", "not a number"),
])
def test_bad_model_file_fails(tmp_path, text, message):
    path = str(tmp_path / "waves.txt")
    build(path)
    model = tmp_path / "model.txt"
    model.write_text(text)
    result = run_script("tones.py", "--waves", path, "--vdd", "1.8", "--model", str(model), *ROLES)
    assert result.returncode != 0
    assert message in result.stderr
    assert "model_error_pct" not in result.stdout


def test_too_few_windows_fail(tmp_path):
    path = str(tmp_path / "waves.txt")
    build(path, tone_windows=3)
    result = run_script("tones.py", "--waves", path, "--vdd", "1.8", *ROLES)
    assert result.returncode != 0
    assert "window 7 needed" in result.stderr
    assert "error_pct" not in result.stdout


@pytest.mark.parametrize("arguments, message", [
    (["--vdd", "1.8", "--waves", "absent.txt"], "no such file"),
    (["--waves", "WAVES"], "no supply"),
    (["--vdd", "3.6", "--waves", "WAVES"], "window 7 needed"),
    (["--vdd", "1.8"], "SIGNOFF_DIR is not set"),
])
def test_missing_inputs_fail(tmp_path, arguments, message):
    path = str(tmp_path / "waves.txt")
    build(path)
    arguments = [path if item == "WAVES" else item for item in arguments]
    result = run_script("tones.py", *arguments, *ROLES)
    assert result.returncode != 0
    assert message in result.stderr
    assert "error_pct" not in result.stdout


@pytest.mark.parametrize("roles, message", [
    (["--gain-zero", "1", "--gain-dc", "2", "--zero", "4", "--tones", "4,5,6,7"], "two roles"),
    (["--gain-zero", "1", "--gain-dc", "3", "--zero", "2", "--tones", "4,5,6,7"], "crossed chip"),
    (["--gain-zero", "1", "--gain-dc", "2", "--zero", "3", "--tones", "4,x"], "not a list"),
])
def test_bad_roles_fail(tmp_path, roles, message):
    path = str(tmp_path / "waves.txt")
    build(path)
    result = run_script("tones.py", "--waves", path, "--vdd", "1.8", *roles)
    assert result.returncode != 0
    assert message in result.stderr


def test_gain_ignores_a_shared_offset(tmp_path):
    print("offset on every window, gain from the difference")
    path = str(tmp_path / "waves.txt")
    build(path)
    values = figures(run_script("tones.py", "--waves", path, "--vdd", "1.8", *ROLES).stdout)
    assert values["gain_per_s"] == pytest.approx(GAIN, rel=1e-4)

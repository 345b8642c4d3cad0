# Channel model tests

import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import model  # noqa: E402
import waves  # noqa: E402

TICK = model.TICK
CHIP = model.CHIP
NOMINAL = os.path.join(ROOT, "tests", "cases", "model_params_nominal.txt")

# Distinct values at every code, so a wrong index shows
CAPACITANCE = [50e-12 * (1 + 0.021 * (k - 8)) for k in range(16)]
OFFSET = [1e-3 * (0.37 * (k - 12) + 0.02 * (k - 12) ** 2) for k in range(32)]


def write_parameters(path, **changes):
    values = {"resistance": 4e6, "ota_gain": 1e12, "saturation": 10.0, "noise_density": 500e-9}
    values.update({f"capacitance_{k}": c for k, c in enumerate(CAPACITANCE)})
    values.update({f"offset_{k}": v for k, v in enumerate(OFFSET)})
    values.update(changes)
    for k in range(8):
        values.setdefault(f"swing_gain_{k}", values["ota_gain"])
    with open(path, "w") as handle:
        handle.write("# test parameters\n")
        for name, value in values.items():
            handle.write(f"{name} {value!r}\n")
    return str(path)


def integration_time(chips):
    return (chips - 0.5) * CHIP


@pytest.fixture(scope="session", autouse=True)
def built():
    model.ensure_built()


# Reference Gold sequences from the architecture's polynomials

TAPS = {(63, "first"): (0, 1), (63, "second"): (0, 1, 2, 5),
        (127, "first"): (0, 3), (127, "second"): (0, 1, 2, 3)}


def m_sequence(chips, which):
    degree = 6 if chips == 63 else 7
    bits = [1] + [0] * (degree - 1)
    while len(bits) < 2 * chips:
        k = len(bits) - degree
        bits.append(int(np.bitwise_xor.reduce([bits[k + t] for t in TAPS[(chips, which)]])))
    return bits


def chip_weights(chips, member):
    first, second = m_sequence(chips, "first"), m_sequence(chips, "second")
    if member == 0:
        bits = first[:chips]
    elif member == 1:
        bits = second[:chips]
    else:
        bits = [first[c] ^ second[c + member - 2] for c in range(chips)]
    return np.array([1 - 2 * bit for bit in bits])


def test_reference_sequences_are_m_sequences():
    print("reference m-sequences have period N and N // 2 + 1 ones")
    for chips in (63, 127):
        for which in ("first", "second"):
            bits = m_sequence(chips, which)
            assert bits[:chips] == bits[chips:2 * chips]
            assert sum(bits[:chips]) == chips // 2 + 1


# Frozen DC windows

def test_frozen_dc_window(tmp_path):
    print("frozen DC windows at N = 63 and 127, both signs, distinct codes")
    params = write_parameters(tmp_path / "params.txt")
    cases = [(63, 0.03, 20, 3), (63, -0.03, 20, 3), (127, 0.05, 5, 12), (127, -0.011, 31, 0)]
    windows = [model.Window(chips, True, 0, offset, gain, level) for chips, level, offset, gain in cases]
    rows = model.simulate(params, model.Record(windows), noise=False, folder=tmp_path)
    for value, (chips, level, offset, gain) in zip(rows["vout"], cases):
        voffset = OFFSET[offset]
        expected = voffset + (level + voffset) * integration_time(chips) / (4e6 * CAPACITANCE[gain])
        print(f"  N {chips}, {level * 1e3:+.0f} mV: {value:.6f} V, expected {expected:.6f} V")
        assert value == pytest.approx(expected, rel=2e-3)
    for integral, (chips, level, _, _) in zip(rows["weighted_input"], cases):
        assert integral == pytest.approx(level * integration_time(chips), rel=1e-9)


def test_offset_code_moves_zero_window(tmp_path):
    print("zero windows follow the offset table")
    params = write_parameters(tmp_path / "params.txt")
    codes = [0, 12, 13, 31, 7]
    rows = model.simulate(params, model.Record([model.Window(63, True, 0, code, 8) for code in codes]),
                          noise=False, folder=tmp_path)
    scale = 1 + integration_time(63) / (4e6 * CAPACITANCE[8])
    for value, code in zip(rows["vout"], codes):
        print(f"  code {code}: {value * 1e3:+.4f} mV, table {OFFSET[code] * scale * 1e3:+.4f} mV")
        assert value == pytest.approx(OFFSET[code] * scale, rel=2e-3, abs=1e-9)


def test_finite_gain_leak(tmp_path):
    print("frozen windows at A0 of 2 and 10 against the exponential leak")
    for gain in (2.0, 10.0):
        params = write_parameters(tmp_path / f"params_{gain:g}.txt", ota_gain=gain)
        rows = model.simulate(params, model.Record([model.Window(63, True, 0, 12, 8, 0.02),
                                                    model.Window(63, True, 0, 20, 8, -0.01)]),
                              noise=False, folder=tmp_path)
        tau = 4e6 * CAPACITANCE[8]
        decay = np.exp(-integration_time(63) / (gain * tau))
        for value, (level, code) in zip(rows["vout"], [(0.02, 12), (-0.01, 20)]):
            drive = level + OFFSET[code]
            expected = gain * drive * (1 - decay) + OFFSET[code] * decay
            print(f"  A0 {gain:g}: {value:.6f} V, expected {expected:.6f} V")
            assert value == pytest.approx(expected, rel=2e-3)


def test_gain_falls_toward_full_scale(tmp_path):
    print("80 mV frozen N = 127 windows, A0 1e12 at rest and 400 at +-0.4 V and beyond")
    params = write_parameters(tmp_path / "params.txt", ota_gain=1e12,
                              **{f"swing_gain_{k}": 400.0 for k in range(8)})
    levels = [0.08, -0.08, 0.01]
    rows = model.simulate(params, model.Record([model.Window(127, True, 0, 12, 8, v) for v in levels]),
                          noise=False, folder=tmp_path)
    tau = 4e6 * CAPACITANCE[8]

    # Reference: the same equation stepped finely, 1/A linear from 0 to 0.2 V and 400 beyond
    def inverse_gain(v):
        return min(abs(v), 0.2) / 0.2 / 400.0 + 1e-12

    for value, level in zip(rows["vout"], levels):
        drive = level + OFFSET[12]
        v, steps = OFFSET[12], 200000
        dt = integration_time(127) / steps
        for _ in range(steps):
            v += dt * (drive - v * inverse_gain(v)) / tau
        print(f"  {level * 1e3:+.0f} mV: {value:.6f} V, reference {v:.6f} V")
        assert value == pytest.approx(v, rel=2e-4)
    # The full-scale windows compress by about 1.2%, the 10 mV window by far less
    ideal = [(level + OFFSET[12]) * integration_time(127) / tau + OFFSET[12] for level in levels]
    compression = [1 - value / target for value, target in zip(rows["vout"], ideal)]
    assert 0.008 < compression[0] < 0.02 and 0.008 < compression[1] < 0.02
    assert compression[2] < compression[0] / 2


def test_saturation(tmp_path):
    print("windows clip at +-0.3 V and leave saturation at once")
    params = write_parameters(tmp_path / "params.txt", saturation=0.3)
    levels = [0.08, -0.08, 0.01]
    rows = model.simulate(params, model.Record([model.Window(127, True, 0, 12, 8, v) for v in levels]),
                          noise=False, folder=tmp_path)
    print(f"  windows {rows['vout']}")
    assert rows["vout"][0] == pytest.approx(0.3, rel=1e-9)
    assert rows["vout"][1] == pytest.approx(-0.3, rel=1e-9)
    assert rows["vout"][2] == pytest.approx(0.01 * integration_time(127) / (4e6 * CAPACITANCE[8]), rel=2e-3)


# Running sequence

def test_running_windows_weight_each_chip(tmp_path):
    print("running windows of members 2 and 5 against a reference chip-weighted integral")
    params = write_parameters(tmp_path / "params.txt", offset_12=0.0)
    windows = [model.Window(63, False, 2, 12, 8), model.Window(63, False, 2, 12, 8),
               model.Window(63, False, 5, 12, 8), model.Window(127, False, 2, 12, 8)]
    record = model.Record(windows)
    amplitude, frequency, phase = 0.2, 3.1e3, 0.4
    vin = amplitude * np.sin(2 * np.pi * frequency * record.time + phase)
    rows = model.simulate(params, record, vin, noise=False, folder=tmp_path)

    def primitive(t):
        return -amplitude * np.cos(2 * np.pi * frequency * t + phase) / (2 * np.pi * frequency)

    tau = 4e6 * CAPACITANCE[8]
    for j, window in enumerate(windows, start=1):
        start, stop = record.bounds[j - 1], record.bounds[j]
        edges = start + CHIP * np.arange(window.chips + 1)
        edges[0] = start + 2 * TICK
        chips = chip_weights(window.chips, window.member)
        ideal = np.sum(chips * (primitive(edges[1:]) - primitive(edges[:-1])))
        flipped = np.sum(-chips * (primitive(edges[1:]) - primitive(edges[:-1])))
        print(f"  window {j}: integral {rows['weighted_input'][j - 1]:.4e}, reference {ideal:.4e} V s")
        assert stop == pytest.approx(edges[-1])
        assert rows["weighted_input"][j - 1] == pytest.approx(ideal, rel=1e-4)
        assert rows["vout"][j - 1] == pytest.approx(ideal / tau, rel=2e-3)
        assert abs(rows["vout"][j - 1] - flipped / tau) > 0.1 * abs(ideal / tau)


# Noise

def zero_windows(tmp_path, count, seed, noise=True, step=model.STEP, density=500e-9):
    params = write_parameters(tmp_path / "noise.txt", **{f"offset_{k}": 0.0 for k in range(32)},
                              noise_density=density)
    record = model.Record([model.Window(63, True, 0, 12, 8)] * count, step=step)
    return model.simulate(params, record, seed=seed, noise=noise, folder=tmp_path)["vout"]


def test_noise_seeds(tmp_path):
    print("same seed, same windows; another seed, other windows; no noise, zero windows")
    first = zero_windows(tmp_path, 4, seed=7)
    again = zero_windows(tmp_path, 4, seed=7)
    other = zero_windows(tmp_path, 4, seed=8)
    silent = zero_windows(tmp_path, 4, seed=7, noise=False)
    assert np.array_equal(first, again)
    assert np.all(first != other)
    assert np.all(silent == 0.0)
    assert np.all(first != 0.0)


@pytest.mark.parametrize("steps_per_tick", [8, 32])
def test_noise_rms(tmp_path, steps_per_tick):
    count = 200 if steps_per_tick == 8 else 60
    print(f"rms of {count} zero windows at {steps_per_tick} steps a tick")
    values = zero_windows(tmp_path, count, seed=3, step=TICK / steps_per_tick)
    expected = 500e-9 * np.sqrt(integration_time(63) / 2) / (4e6 * CAPACITANCE[8])
    rms = np.sqrt(np.mean(values ** 2))
    print(f"  rms {rms * 1e6:.2f} uV, expected {expected * 1e6:.2f} uV")
    assert rms == pytest.approx(expected, rel=0.15 if count >= 200 else 0.3)
    assert abs(np.mean(values)) < 4 * expected / np.sqrt(count)


# Trim task

def trim_case(path, offsets, capacitances, **changes):
    values = {f"offset_{k}": v for k, v in enumerate(offsets)}
    values.update({f"capacitance_{k}": c for k, c in enumerate(capacitances)})
    values.update(changes)
    return write_parameters(path, **values)


def test_trim_nominal_case():
    print("trim of the synthetic case")
    figures = model.trim(NOMINAL)
    assert (figures["offset_code"], figures["gain_code"]) == (13, 6)
    scale = 1 + integration_time(63) / 200e-6
    assert figures["model_trimmed_offset_mv"] == pytest.approx(0.1 * scale, rel=5e-3)
    assert figures["model_untrimmed_offset_mv"] == pytest.approx(1.0 * (1 + integration_time(63) / 212e-6),
                                                                 rel=5e-3)
    assert figures["model_gain_error_pct"] == pytest.approx(0.0, abs=0.05)


# Gains 2% apart, so aiming at nominal, or reading the gain from the 20 mV
# window alone, picks another code than the aim of 1.45% above nominal
GAINS = [0.999 + 0.02 * (k - 10) for k in range(16)]
OFFSET_STEPS = [0.4e-3 * (k - 21.3) for k in range(32)]


@pytest.mark.parametrize("offset_order, gain_order", [(1, 1), (-1, 1), (1, -1), (-1, -1)])
def test_trim_picks_best_codes_in_both_orders(tmp_path, offset_order, gain_order):
    offsets = OFFSET_STEPS if offset_order > 0 else OFFSET_STEPS[::-1]
    gains = GAINS if gain_order > 0 else GAINS[::-1]
    capacitances = [1 / (4e6 * g * model.NOMINAL_GAIN) for g in gains]
    expected_offset = 21 if offset_order > 0 else 10
    expected_gain = 11 if gain_order > 0 else 4
    print(f"offset order {offset_order}, gain order {gain_order}: expect codes {expected_offset}, {expected_gain}")
    figures = model.trim(trim_case(tmp_path / "params.txt", offsets, capacitances))
    assert (figures["offset_code"], figures["gain_code"]) == (expected_offset, expected_gain)
    assert figures["model_gain_error_pct"] == pytest.approx(100 * (gains[expected_gain] - 1), abs=0.02)
    scale = 1 + integration_time(63) * gains[expected_gain] * model.NOMINAL_GAIN
    assert figures["model_trimmed_offset_mv"] == pytest.approx(1e3 * offsets[expected_offset] * scale, rel=2e-3)


def test_trim_gain_is_offset_free(tmp_path):
    print("a large residual offset leaves the gain pick alone")
    offsets = [3e-3 + 1e-4 * k for k in range(32)]
    capacitances = [1 / (4e6 * g * model.NOMINAL_GAIN) for g in GAINS]
    figures = model.trim(trim_case(tmp_path / "params.txt", offsets, capacitances))
    assert (figures["offset_code"], figures["gain_code"]) == (0, 11)


def test_trim_cli(tmp_path):
    print("trim from the command line, and a missing file")
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "model.py"), "trim",
                             "--params", NOMINAL, "--noise", "off"], capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    assert "offset_code = 13" in result.stdout.splitlines()
    assert "gain_code = 6" in result.stdout.splitlines()
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "model.py"), "trim",
                             "--params", str(tmp_path / "absent.txt"), "--noise", "off"],
                            capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode != 0
    assert "absent.txt" in result.stderr


# Bad inputs

def nominal_lines():
    with open(NOMINAL) as handle:
        return handle.read().splitlines()


@pytest.mark.parametrize("name, edit, message", [
    ("missing", lambda lines: [line for line in lines if not line.startswith("capacitance_7 ")], "capacitance_7"),
    ("repeated", lambda lines: lines + ["ota_gain 2e4"], "ota_gain"),
    ("garbled", lambda lines: [line.replace("4e6", "4e6x") for line in lines], "4e6x"),
    ("nan", lambda lines: [line.replace("500e-9", "nan") for line in lines], "nan"),
    ("extra", lambda lines: [line + " 1" if line.startswith("saturation") else line for line in lines], "line"),
    ("unknown", lambda lines: lines + ["offset_32 0.001"], "offset_32"),
    ("negative", lambda lines: [line.replace("resistance 4e6", "resistance -4e6") for line in lines],
     "resistance"),
])
def test_bad_parameter_file_fails(tmp_path, name, edit, message):
    print(f"parameter file with a {name} line")
    path = tmp_path / "params.txt"
    path.write_text("\n".join(edit(nominal_lines())) + "\n")
    with pytest.raises(model.ModelError, match=message):
        model.trim(str(path))
    with pytest.raises(model.ModelError, match=message):
        model.simulate(str(path), model.Record([model.Window()]), folder=tmp_path)


def test_bad_stimulus_fails(tmp_path):
    print("stimulus files with a garbled field, a short row and a time off the grid")
    record = model.Record([model.Window()])
    good = tmp_path / "good.txt"
    model.write_stimulus(good, record.time, 0.0, **record.pins)
    lines = good.read_text().splitlines()
    edits = {"field": (5, lambda line: line.replace(" 0 ", " 0x ", 1), "line 6"),
             "short": (9, lambda line: " ".join(line.split()[:8]), "line 10"),
             "time": (20, lambda line: "3e-6 " + line.split(" ", 1)[1], "line 21"),
             "header": (0, lambda line: line.replace("vin", "input"), "header")}
    for name, (index, edit, message) in edits.items():
        print(f"  {name}")
        bad = lines.copy()
        bad[index] = edit(bad[index])
        path = tmp_path / f"{name}.txt"
        path.write_text("\n".join(bad) + "\n")
        with pytest.raises(model.ModelError, match=message):
            model.run(NOMINAL, str(path), str(tmp_path / "windows.txt"), 1, False)


def test_bad_schedule_fails():
    print("pin values out of range and clock edges off the grid")
    record = model.Record([model.Window()])
    pins = dict(record.pins, gain_code=16)
    with pytest.raises(waves.InputError, match="gain_code"):
        model.write_stimulus(os.devnull, record.time, 0.0, **pins)
    with pytest.raises(waves.InputError, match="clock"):
        model.clock(np.arange(100) * TICK / 3, 0.0)
    with pytest.raises(waves.InputError, match="rst_n"):
        model.write_stimulus(os.devnull, record.time, 0.0, **dict(record.pins, rst_n=1))


def test_clock_edges_on_the_grid():
    print("clock rises at the first edge and every tick after, falls half a tick later")
    time = 2.5e-9 + np.arange(200) * model.STEP
    level = model.clock(time, 2.5e-9 + TICK)
    rises = time[1:][np.diff(level) > 0]
    falls = time[1:][np.diff(level) < 0]
    assert np.allclose(rises, 2.5e-9 + TICK * np.array([1, 2, 3, 4, 5, 6]))
    assert np.allclose(falls, 2.5e-9 + TICK * np.array([1.5, 2.5, 3.5, 4.5, 5.5]))


def test_garbled_window_file_fails(tmp_path):
    print("window files with a bad header, a gap in the numbering and a word")
    cases = {"header": "window vout\n1 2\n", "gap": "window time vout weighted_input\n1 0 0 0\n3 0 0 0\n",
             "word": "window time vout weighted_input\n1 0 x 0\n"}
    for name, text in cases.items():
        path = tmp_path / f"{name}.txt"
        path.write_text(text)
        with pytest.raises(waves.InputError):
            model.read_windows(str(path))

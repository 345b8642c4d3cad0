# Window extraction tests

import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import waves  # noqa: E402

VDD = 1.8
TICK = 1 / 256e3
CHIP = 4 * TICK
STEP = TICK / 32


def run_script(name, *args, env=None):
    """Run a script from the project root as the sign-off tool would."""
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(env or {})
    return subprocess.run([sys.executable, os.path.join(ROOT, "scripts", name), *args],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def figures(output):
    values = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name.strip()] = float(value)
    return values


class Tones:
    """Two tones with an exact running integral."""

    def __init__(self, amplitude=0.2, frequencies=(3.1e3, 11.7e3), phases=(0.3, 1.1), start=0.0):
        self.amplitude = amplitude
        self.frequencies = frequencies
        self.phases = phases
        self.start = start

    def __call__(self, t):
        t = np.asarray(t, dtype=float)
        total = sum(np.sin(2 * np.pi * f * t + p) for f, p in zip(self.frequencies, self.phases))
        return np.where(t >= self.start, self.amplitude * total, 0.0)

    def primitive(self, t):
        t = max(t, self.start)
        return -self.amplitude * sum(np.cos(2 * np.pi * f * t + p) / (2 * np.pi * f)
                                     for f, p in zip(self.frequencies, self.phases))


def logic(time, edges, vdd):
    knots_t, knots_v, level = [time[0]], [0.0], 0.0
    for when, value in sorted(edges):
        knots_t += [when - STEP / 2, when + STEP / 2]
        knots_v += [level, value * vdd]
        level = value * vdd
    return np.interp(time, knots_t, knots_v)


def make_record(path, windows, source, values, start=5 * TICK, vdd=VDD, droop=0.05, vcm_out=None,
                swap_mixer=False, extra_rows=None):
    """Write a wrdata-style record of consecutive windows.

    windows: one chip list (+1 or -1) per window, the first without a sample strobe
    values: the window value held at each capture (one fewer than windows)
    Edges sit half a step off the grid, so linear interpolation finds them exactly.
    Returns the capture instants and the exact chip-weighted ideals of windows 2 onwards.
    """
    chips = len(windows[0])
    length = chips * CHIP
    stop = start + len(windows) * length + 2 * CHIP
    time = np.arange(0.0, stop, STEP)
    offset = STEP / 2

    straight_edges, cross_edges, sample_edges, reset_edges, segments = [], [], [], [], []
    captures = []
    for index, sequence in enumerate(windows):
        begin = start + index * length + offset
        if index > 0:
            sample_edges += [(begin, 1), (begin + TICK / 2, 0)]
            captures.append(begin + TICK / 2)
        reset_edges += [(begin + TICK, 1), (begin + 2 * TICK, 0)]
        for chip, value in enumerate(sequence):
            chip_start = begin + chip * CHIP + (2 * TICK if chip == 0 else 0)
            chip_stop = begin + (chip + 1) * CHIP
            high, low = (straight_edges, cross_edges) if value > 0 else (cross_edges, straight_edges)
            high += [(chip_start, 1), (chip_stop, 0)]
            segments.append((chip_start, chip_stop, value))
    end = start + len(windows) * length + offset
    sample_edges += [(end, 1), (end + TICK / 2, 0)]
    captures.append(end + TICK / 2)
    captures = np.array(captures)

    # Merge abutting pulses of one signal
    def merge(edges):
        edges = sorted(edges)
        merged = []
        for when, value in edges:
            if merged and abs(merged[-1][0] - when) < 1e-12 and merged[-1][1] != value:
                merged.pop()
                continue
            merged.append((when, value))
        return merged

    straight = logic(time, merge(straight_edges), vdd)
    cross = logic(time, merge(cross_edges), vdd)
    if swap_mixer:
        straight, cross = cross, straight
    sample = logic(time, sample_edges, vdd)
    reset = logic(time, reset_edges, vdd)

    # Output held through each hold quarter, with a droop so that only the falling edge reads the value
    vout = np.zeros_like(time)
    for capture, value in zip(captures, values):
        rise = capture - TICK / 2
        held = (time >= rise - STEP / 2) & (time < capture + TICK / 2)
        vout = np.where(held, value + droop * (capture - time) / (TICK / 2), vout)

    vin = source(time)
    if vcm_out is None:
        vcm_out = np.full_like(time, 0.8)
    elif callable(vcm_out):
        vcm_out = vcm_out(time)
    columns = {"time": time, "vout": vout, "vcm_out": vcm_out, "vin": vin,
               "straight": straight, "cross": cross, "sample": sample, "reset": reset}
    with open(path, "w") as handle:
        handle.write(" " + "".join(f"{name:<18}" for name in columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" " + "".join(f"{value: .10e} " for value in row) + "\n")
        if extra_rows:
            handle.write(extra_rows)

    ideals = []
    for k in range(1, len(captures)):
        total = 0.0
        for a, b, w in segments:
            a, b = max(a, captures[k - 1]), min(b, captures[k])
            if b > a:
                total += w * (source.primitive(b) - source.primitive(a))
        ideals.append(total)
    return captures, np.array(ideals)


class Constant:
    def __init__(self, value, start=0.0):
        self.value = value
        self.start = start

    def __call__(self, t):
        return np.where(np.asarray(t) >= self.start, self.value, 0.0)

    def primitive(self, t):
        return self.value * max(t - self.start, 0.0)


def write_text(path, text):
    with open(path, "w") as handle:
        handle.write(text)
    return str(path)


# Reader

def test_reader_takes_ngspice_layout(tmp_path):
    print("reading a real and a complex table")
    path = write_text(tmp_path / "a.txt", " time              vout             \n"
                      " 0.0000000000e+00  1.0000000000e+00 \n 1.0000000000e-07 -2.5000000000e-01 \n")
    table = waves.read_table(path)
    assert list(table) == ["time", "vout"]
    assert table["vout"][1] == -0.25
    path = write_text(tmp_path / "b.txt", " frequency v(x) v(x) i(v1) i(v1)\n 1 0.5 -0.5 2 3\n 10 0.1 0.2 4 5\n")
    table = waves.read_table(path)
    assert table["v(x)"][0] == 0.5 - 0.5j
    assert table["i(v1)"][1] == 4 + 5j
    assert not np.iscomplexobj(table["frequency"])


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" 0 1\n 1 2\n", "not a header"),
    (" time vout\n 0 1\n 1 x2\n", "not a number"),
    (" time vout\n 0 1\n 1\n", "fields"),
    (" time vout\n 0 1\n 1 nan\n", "not finite"),
    (" time vout\n 0 1\n", "fewer than two"),
    (" time vout time\n 0 1 2\n 1 2 3\n", "more than once"),
])
def test_reader_rejects_garbled(tmp_path, text, message):
    print(f"garbled table: {message}")
    path = write_text(tmp_path / "bad.txt", text)
    with pytest.raises(waves.InputError, match=message):
        waves.read_table(path)


def test_reader_keeps_the_last_of_a_repeated_time(tmp_path):
    print("a breakpoint written twice")
    path = write_text(tmp_path / "a.txt", " time vout\n 0 1\n 1e-6 2\n 1e-6 3\n 2e-6 4\n")
    table = waves.read_table(path)
    assert list(table["time"]) == [0, 1e-6, 2e-6]
    assert list(table["vout"]) == [1, 3, 4]


def test_time_running_backwards_fails(tmp_path):
    print("time that runs backwards")
    path = write_text(tmp_path / "a.txt", " time vout vin straight cross sample\n"
                      " 0 0 0 0 0 0\n 2e-6 0 0 0 0 0\n 1e-6 0 0 0 0 0\n")
    with pytest.raises(waves.InputError, match="strictly increasing"):
        waves.Windows(waves.read_table(path), path, 1.8)


def test_reader_rejects_a_binary_record(tmp_path):
    print("a record that is not UTF-8 text fails with one message")
    path = tmp_path / "waves.txt"
    path.write_bytes(b"time vout\n0 \xff\xfe\n")
    with pytest.raises(waves.InputError, match="not a text record"):
        waves.read_table(str(path))


def test_reader_rejects_missing_file(tmp_path):
    with pytest.raises(waves.InputError, match="no such file"):
        waves.read_table(str(tmp_path / "absent.txt"))


def test_supply_needs_a_number(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(waves.InputError, match="no supply"):
        waves.supply(None)
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    assert waves.supply(None) == 1.62
    assert waves.supply("1.98") == 1.98
    with pytest.raises(waves.InputError, match="not a number"):
        waves.supply("high")


# Windows

def test_frozen_dc_window_integrates_all_but_half_a_chip(tmp_path):
    print("frozen window with 20 mV DC")
    chips = [[1] * 63] * 3
    path = str(tmp_path / "waves.txt")
    captures, ideals = make_record(path, chips, Constant(0.02), [0.1, 0.2, 0.3])
    record = waves.Windows(waves.read_table(path), path, VDD)
    assert record.count() == 3
    assert np.allclose(record.captures, captures, rtol=0, atol=1e-12)
    expected = 0.02 * (63 - 0.5) * CHIP
    for k in (2, 3):
        assert record.ideal(k) == pytest.approx(expected, rel=1e-9)
        assert record.weights(k) == {0, 1}
    assert [record.value(k) for k in (1, 2, 3)] == pytest.approx([0.1, 0.2, 0.3], abs=1e-9)


def test_chip_weights_follow_straight_and_cross(tmp_path):
    print("running sequence, tones, both mixer orders")
    rng = np.random.default_rng(7)
    chips = [list(rng.choice([-1, 1], 63)) for _ in range(3)]
    source = Tones()
    path = str(tmp_path / "waves.txt")
    _, ideals = make_record(path, chips, source, [0.0, 0.0, 0.0])
    record = waves.Windows(waves.read_table(path), path, VDD)
    measured = [record.ideal(k) for k in (2, 3)]
    assert measured == pytest.approx(list(ideals), rel=1e-5)

    # Swapped mixer levels flip every ideal
    make_record(path, chips, source, [0.0, 0.0, 0.0], swap_mixer=True)
    record = waves.Windows(waves.read_table(path), path, VDD)
    assert [record.ideal(k) for k in (2, 3)] == pytest.approx(list(-ideals), rel=1e-5)


def test_window_one_spans_from_the_record_start(tmp_path):
    print("window 1 integrates from the record's start, where the mixer is open")
    path = str(tmp_path / "waves.txt")
    chips = [1] * 40 + [-1] * 23
    make_record(path, [chips, [1] * 63], Constant(0.01), [0.1, 0.2])
    record = waves.Windows(waves.read_table(path), path, VDD)
    expected = 0.01 * ((40 - 0.5) - 23) * CHIP
    assert record.ideal(1) == pytest.approx(expected, rel=1e-5)
    assert record.weights(1) == {-1, 0, 1}
    with pytest.raises(waves.InputError, match="falling edges"):
        record.value(3)


def test_both_mixer_levels_high_fail(tmp_path):
    path = str(tmp_path / "waves.txt")
    make_record(path, [[1] * 63] * 2, Constant(0.01), [0.1, 0.2])
    table = waves.read_table(path)
    table["cross"] = table["cross"].copy()
    table["cross"][table["straight"] > VDD / 2] = VDD
    with pytest.raises(waves.InputError, match="both high"):
        waves.Windows(table, path, VDD)


def test_brief_overlap_at_a_chip_edge_passes(tmp_path):
    path = str(tmp_path / "waves.txt")
    make_record(path, [[1] * 63] * 2, Constant(0.01), [0.1, 0.2])
    table = waves.read_table(path)
    edge = int(np.nonzero(table["straight"] > VDD / 2)[0][0])
    for name in table:
        table[name] = np.insert(table[name], edge, table[name][edge])
    table["time"][edge] = table["time"][edge + 1] - 1e-9
    table["cross"] = table["cross"].copy()
    table["cross"][edge:edge + 2] = VDD
    table["straight"] = table["straight"].copy()
    table["straight"][edge:edge + 2] = VDD
    record = waves.Windows(table, path, VDD)
    assert record.count() == 2


def test_missing_column_fails(tmp_path):
    path = write_text(tmp_path / "w.txt", " time vout vin straight cross\n 0 0 0 0 0\n 1e-7 0 0 0 0\n")
    with pytest.raises(waves.InputError, match="missing column sample"):
        waves.Windows(waves.read_table(path), path, VDD)

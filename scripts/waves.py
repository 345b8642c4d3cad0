# Waveform reading and window extraction

import math
import os
import re
import sys

import numpy as np


class InputError(Exception):
    pass


# An unconnected d_cosim only warns, so its message fails the run too
NGSPICE_FAILURE = re.compile(r"^\s*error|timestep too small|simulation\(s\) aborted|no such vector"
                             r"|mismatched xspice/co-simulator", re.I | re.M)


def fail(script, message):
    print(f"{script}: error: {message}", file=sys.stderr)
    sys.exit(1)


def report(name, value):
    if not math.isfinite(value):
        raise InputError(f"{name} is not a finite number ({value})")
    print(f"{name} = {value:.6g}", flush=True)


def progress(script, message):
    print(f"{script}: {message}", flush=True)


def kit_root():
    """The PDK's folder from PDK_ROOT, which must hold sky130A."""
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise InputError("PDK_ROOT is not set; it must name the folder that holds sky130A")
    if not os.path.isdir(os.path.join(root, "sky130A")):
        raise InputError(f"PDK_ROOT is {root}, which holds no sky130A; it must name the folder that holds sky130A")
    return root


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_table(path):
    """Read an ngspice wrdata file written with wr_vecnames and wr_singlescale.

    Returns a dict of real arrays, or of complex arrays for a vector whose
    name ngspice wrote twice in a row (real and imaginary part).
    """
    if not os.path.isfile(path):
        raise InputError(f"{path}: no such file")
    try:
        with open(path, encoding="utf-8") as handle:
            lines = [line.split() for line in handle if line.strip()]
    except UnicodeDecodeError:
        raise InputError(f"{path}: not a text record") from None
    if not lines:
        raise InputError(f"{path}: empty file")

    header = lines[0]
    if any(_is_number(name) for name in header):
        raise InputError(f"{path}: the first line is not a header of names")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise InputError(f"{path}: line {number} has {len(fields)} fields, the header {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise InputError(f"{path}: line {number} holds a field that is not a number") from None
    if len(rows) < 2:
        raise InputError(f"{path}: fewer than two rows of data")
    data = np.array(rows)
    bad = np.nonzero(~np.all(np.isfinite(data), axis=1))[0]
    if bad.size:
        raise InputError(f"{path}: line {bad[0] + 2} holds a value that is not finite")

    # Keep the last of repeated time points
    # ngspice can write one instant twice at a breakpoint, and the later row is the one it kept.
    if header[0] == "time":
        data = data[np.concatenate([data[1:, 0] != data[:-1, 0], [True]])]

    # Pair repeated names into complex columns
    table = {}
    column = 0
    while column < len(header):
        name = header[column]
        if name in table:
            raise InputError(f"{path}: column {name} appears more than once")
        if column + 1 < len(header) and header[column + 1] == name:
            table[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            table[name] = data[:, column]
            column += 1
    return table


def require(table, names, path):
    missing = [name for name in names if name not in table]
    if missing:
        raise InputError(f"{path}: missing column {', '.join(missing)}")
    for name in names:
        if np.iscomplexobj(table[name]):
            raise InputError(f"{path}: column {name} is complex, a real one is needed")
    return [table[name] for name in names]


def supply(option):
    text = option if option is not None else os.environ.get("SIGNOFF_VDD")
    if text is None or text == "":
        raise InputError("no supply given (set SIGNOFF_VDD or pass --vdd)")
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"supply '{text}' is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise InputError(f"supply {value} is not positive")
    return value


def add_record_options(parser):
    parser.add_argument("--waves", help="wrdata file (default: $SIGNOFF_DIR/waves.txt)")
    parser.add_argument("--vdd", help="supply for the logic threshold (default: $SIGNOFF_VDD)")


def default_path(option, name):
    if option:
        return option
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise InputError(f"no input file given and SIGNOFF_DIR is not set (looked for {name})")
    return os.path.join(folder, name)


def crossings(time, signal, level, direction):
    """Times where signal crosses level, +1 rising, -1 falling, 0 both."""
    high = signal > level
    change = np.nonzero(high[1:] != high[:-1])[0]
    if direction > 0:
        change = change[high[change + 1]]
    elif direction < 0:
        change = change[~high[change + 1]]
    fraction = (level - signal[change]) / (signal[change + 1] - signal[change])
    return time[change] + fraction * (time[change + 1] - time[change])


OVERLAP_LIMIT = 20e-9


class Windows:
    """Capture instants, window values and chip-weighted ideals of one record."""

    def __init__(self, table, path, vdd):
        self.path = path
        self.time, self.vout, self.vin, self.straight, self.cross, self.sample = require(
            table, ["time", "vout", "vin", "straight", "cross", "sample"], path)
        if np.any(np.diff(self.time) <= 0):
            raise InputError(f"{path}: time is not strictly increasing")
        self.level = vdd / 2

        # Reject a mixer driven both ways
        # Buffer edges cross for a fraction of a nanosecond when one chip ends and the next begins,
        # so only an overlap longer than OVERLAP_LIMIT is a fault. The overlap weighs zero.
        both = (self.straight > self.level) & (self.cross > self.level)
        starts = np.nonzero(both & ~np.concatenate([[False], both[:-1]]))[0]
        ends = np.nonzero(both & ~np.concatenate([both[1:], [False]]))[0]
        for first, last in zip(starts, ends):
            if self.time[last] - self.time[first] > OVERLAP_LIMIT or last == len(both) - 1:
                raise InputError(f"{path}: straight and cross both high at {self.time[first] * 1e6:.3f} us")

        self.captures = crossings(self.time, self.sample, self.level, -1)
        self.edges = np.sort(np.concatenate([
            crossings(self.time, self.straight, self.level, 0),
            crossings(self.time, self.cross, self.level, 0)]))

        # Running integral of the linearly interpolated input
        steps = np.diff(self.time)
        self.running = np.concatenate([[0.0], np.cumsum(steps * (self.vin[1:] + self.vin[:-1]) / 2)])

    def count(self):
        return len(self.captures)

    def capture(self, k):
        if k < 1 or k > len(self.captures):
            raise InputError(f"{self.path}: window {k} asked for, but the record has "
                             f"{len(self.captures)} falling edges of sample")
        return self.captures[k - 1]

    def value(self, k):
        return float(np.interp(self.capture(k), self.time, self.vout))

    def integral(self, t):
        index = int(np.clip(np.searchsorted(self.time, t, side="right") - 1, 0, len(self.time) - 2))
        step = self.time[index + 1] - self.time[index]
        offset = t - self.time[index]
        slope = (self.vin[index + 1] - self.vin[index]) / step
        return self.running[index] + self.vin[index] * offset + 0.5 * slope * offset ** 2

    def level_at(self, signal, t):
        index = int(np.clip(np.searchsorted(self.time, t, side="right") - 1, 0, len(self.time) - 2))
        fraction = (t - self.time[index]) / (self.time[index + 1] - self.time[index])
        return signal[index] + fraction * (signal[index + 1] - signal[index])

    def weight(self, t):
        straight = self.level_at(self.straight, t) > self.level
        cross = self.level_at(self.cross, t) > self.level
        if straight and not cross:
            return 1
        if cross and not straight:
            return -1
        return 0

    def segments(self, start, stop):
        """Pieces of constant chip weight between start and stop."""
        inside = self.edges[(self.edges > start) & (self.edges < stop)]
        bounds = np.concatenate([[start], inside, [stop]])
        return [(a, b, self.weight((a + b) / 2)) for a, b in zip(bounds[:-1], bounds[1:]) if b > a]

    def span_ideal(self, start, stop):
        if start < self.time[0] or stop > self.time[-1]:
            raise InputError(f"{self.path}: span {start * 1e6:.3f} to {stop * 1e6:.3f} us leaves the record")
        return sum(w * (self.integral(b) - self.integral(a)) for a, b, w in self.segments(start, stop))

    def span(self, k):
        # Window 1 starts at the record's start, because the mixer stays open from reset to its first chip
        if k == 1:
            return self.time[0], self.capture(1)
        return self.capture(k - 1), self.capture(k)

    def ideal(self, k):
        return self.span_ideal(*self.span(k))

    def weights(self, k):
        """Set of chip weights that occur in window k."""
        return {w for _, _, w in self.segments(*self.span(k))}


def environment():
    """Run folder, header and netlist of a command bench."""
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise InputError(f"{', '.join(missing)} not set; the sign-off tool runs this script")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(os.environ[name]):
            raise InputError(f"{name} names no file ({os.environ[name]})")
    return os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

#!/usr/bin/env python3
# Channel model driver

import argparse
import fcntl
import os
import re
import subprocess
import sys
import tempfile
from contextlib import contextmanager
from dataclasses import dataclass

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waves  # noqa: E402

SCRIPT = "model"

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build", "model")
RUN_BINARY = os.path.join(BUILD, "run", "hodra_model_run")
TRIM_BINARY = os.path.join(BUILD, "trim", "hodra_trim_task")
SOURCES = ["model/hodra_model_pkg.sv", "model/hodra_model.sv", "model/hodra_model_run.sv",
           "model/hodra_trim_task.sv", "model/model.mk", "rtl/hodra_sequencer.sv"]

TICK = 1 / 256e3
STEPS_PER_TICK = 32
STEP = TICK / STEPS_PER_TICK
CHIP = 4 * TICK
RELEASE_TICKS = 2.25
NOMINAL_GAIN = 1 / 200e-6

COLUMNS = ["time", "vin", "clk", "rst_n", "long", "member", "freeze", "offset_code", "gain_code"]
WINDOW_COLUMNS = ["window", "time", "vout", "weighted_input"]
PIN_RANGES = {"clk": 1, "rst_n": 1, "long": 1, "member": 255, "freeze": 1, "offset_code": 31, "gain_code": 15}
TRIM_FIGURES = ["model_untrimmed_offset_mv", "model_trimmed_offset_mv", "model_gain_per_s", "model_gain_error_pct"]
NOISE_LABEL = "noise density estimated from ngspice .noise"


class ModelError(Exception):
    pass


# Build and lock

@contextmanager
def locked(exclusive):
    """Hold the build lock, exclusive to build and shared to run.

    Sign-off benches run the model side by side, so a rebuild must never
    replace a binary that another process is running.
    """
    os.makedirs(BUILD, exist_ok=True)
    with open(os.path.join(BUILD, ".lock"), "a") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX if exclusive else fcntl.LOCK_SH)
        try:
            yield
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)


def stale():
    binaries = [RUN_BINARY, TRIM_BINARY]
    if not all(os.path.isfile(path) for path in binaries):
        return True
    newest = max(os.path.getmtime(os.path.join(ROOT, path)) for path in SOURCES)
    return min(os.path.getmtime(path) for path in binaries) < newest


def build():
    waves.progress(SCRIPT, f"building the model with make in {ROOT}")
    with locked(True):
        result = subprocess.run(["make", "-C", ROOT, "--no-print-directory", "model"],
                                capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"make model failed:\n{result.stdout[-3000:]}{result.stderr[-3000:]}")
    for path in (RUN_BINARY, TRIM_BINARY):
        if not os.path.isfile(path):
            raise ModelError(f"make model wrote no {path}")


def ensure_built():
    if stale():
        build()


def execute(command, label):
    """Run a model binary under the shared lock and return its standard output."""
    ensure_built()
    with locked(False):
        result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        output = (result.stdout + result.stderr).strip().splitlines()
        raise ModelError(f"{label} failed with status {result.returncode}:\n" + "\n".join(output[-15:]))
    return result.stdout


def existing(path, what):
    if not os.path.isfile(path):
        raise waves.InputError(f"{path}: no such {what}")
    return os.path.abspath(path)


# Stimulus

def clock(time, first_rise, tick=TICK):
    """Clock level at each grid time, high for the first half tick after each rising edge.

    Edges must fall on grid points, so that the model's edges land where the
    transistor deck's do.
    """
    time = np.asarray(time, dtype=float)
    step = time[1] - time[0]
    half_ticks = (time - first_rise) / (tick / 2)
    nearest = np.round(half_ticks)
    on_edge = np.abs(half_ticks - nearest) < 1e-6
    per_half = (tick / 2) / step
    if abs(per_half - round(per_half)) > 1e-6 or not np.any(on_edge):
        raise waves.InputError("clock edges fall between grid points; the step must divide half a tick "
                               "and the first edge must be a grid time")
    count = np.where(on_edge, nearest, np.floor(half_ticks)).astype(np.int64)
    return ((count >= 0) & (count % 2 == 0)).astype(int)


def write_stimulus(path, time, vin, **pins):
    """Write one row a step. Pins are arrays over the grid or constants."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise waves.InputError("the time grid needs at least two points")
    step = time[1] - time[0]
    if not step > 0 or np.any(np.abs(np.diff(time) - step) > 1e-6 * step):
        raise waves.InputError("the time grid is not one fixed, increasing step")
    columns = [time, np.broadcast_to(np.asarray(vin, dtype=float), time.shape)]
    if set(pins) != set(COLUMNS[2:]):
        missing = sorted(set(COLUMNS[2:]) - set(pins))
        unknown = sorted(set(pins) - set(COLUMNS[2:]))
        raise waves.InputError(f"pin schedule: missing {missing}, unknown {unknown}")
    for name in COLUMNS[2:]:
        values = np.broadcast_to(np.asarray(pins[name]), time.shape)
        if np.any(values != np.round(values)) or np.any(values < 0) or np.any(values > PIN_RANGES[name]):
            raise waves.InputError(f"pin {name} holds a value that is not an integer from 0 to {PIN_RANGES[name]}")
        columns.append(values.astype(np.int64))
    if not np.all(np.isfinite(columns[1])):
        raise waves.InputError("vin holds a value that is not finite")
    if columns[3][0] != 0:
        raise waves.InputError("the record must begin with rst_n low")

    # Format every row in one operation, several times faster than savetxt
    rows = np.empty((time.size, len(COLUMNS)), dtype=object)
    rows[:, 0] = columns[0]
    rows[:, 1] = columns[1]
    for k, column in enumerate(columns[2:], start=2):
        rows[:, k] = column.tolist()
    line = "%.15e %.12e" + " %d" * (len(COLUMNS) - 2) + "\n"
    with open(path, "w") as handle:
        handle.write(" ".join(COLUMNS) + "\n")
        handle.write((line * time.size) % tuple(rows.ravel()))


@dataclass
class Window:
    """Pins and DC input of one window."""
    chips: int = 63
    freeze: bool = True
    member: int = 2
    offset_code: int = 16
    gain_code: int = 8
    level: float = 0.0


class Record:
    """Step grid and pin schedule of a run of windows, starting in reset.

    The clock rises at start and every tick after. The sequence pins of window j
    change half a tick before the edge that registers them, and its trim codes
    and DC level at the capture that ends window j - 1, inside the hold quarter.
    """

    def __init__(self, windows, start=0.0, step=STEP):
        if not windows:
            raise waves.InputError("a record needs at least one window")
        for window in windows:
            if window.chips not in (63, 127):
                raise waves.InputError(f"a window of {window.chips} chips; the sequence has 63 or 127")
        self.windows = list(windows)
        self.step = step
        boundary = start + np.ceil(RELEASE_TICKS) * TICK
        self.bounds = boundary + 4 * TICK * np.concatenate([[0], np.cumsum([w.chips for w in windows])])
        self.captures = self.bounds[1:] + TICK / 2
        count = int(round((self.bounds[-1] + TICK - start) / step)) + 1
        self.time = start + step * np.arange(count)

        # Sequence pins from half a tick before their boundary
        self.pins = {name: np.zeros(count, dtype=np.int64) for name in COLUMNS[2:]}
        self.pins["clk"] = clock(self.time, start)
        self.pins["rst_n"] = (self.time >= start + RELEASE_TICKS * TICK - step / 2).astype(np.int64)
        self.level = np.zeros(count)
        for j, window in enumerate(windows):
            sequence = self._from(self.bounds[j] - TICK / 2) if j else slice(0, count)
            self.pins["long"][sequence] = int(window.chips == 127)
            self.pins["member"][sequence] = window.member
            self.pins["freeze"][sequence] = int(window.freeze)
            analog = self._from(self.captures[j - 1]) if j else slice(0, count)
            self.pins["offset_code"][analog] = window.offset_code
            self.pins["gain_code"][analog] = window.gain_code
            self.level[analog] = window.level

    def _from(self, when):
        return slice(int(np.searchsorted(self.time, when - self.step / 2)), None)

    def integrating(self, j):
        """Start and end of window j's integration, numbered from 1."""
        return self.bounds[j - 1] + 2 * TICK, self.bounds[j]


def read_windows(path):
    """Window rows: a header 'window time vout weighted_input', then one row a window."""
    if not os.path.isfile(path):
        raise waves.InputError(f"{path}: no such window file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or lines[0] != WINDOW_COLUMNS:
        raise waves.InputError(f"{path}: the first line is not the header '{' '.join(WINDOW_COLUMNS)}'")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(WINDOW_COLUMNS):
            raise waves.InputError(f"{path}: line {number} has {len(fields)} fields, the header 4")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise waves.InputError(f"{path}: line {number} holds a field that is not a number") from None
    data = np.array(rows).reshape(-1, len(WINDOW_COLUMNS))
    if not np.all(np.isfinite(data)):
        raise waves.InputError(f"{path}: a value is not finite")
    if np.any(data[:, 0] != np.arange(1, len(data) + 1)):
        raise waves.InputError(f"{path}: windows are not numbered 1, 2, 3 and so on")
    return {name: data[:, k] for k, name in enumerate(WINDOW_COLUMNS)}


# Runs

def run(parameters, stimulus, windows_path, seed, noise):
    """Run the file-driven top and return its window rows."""
    if int(seed) < 0:
        raise waves.InputError(f"seed {seed} is negative")
    command = [RUN_BINARY, f"+params={existing(parameters, 'parameter file')}",
               f"+stimulus={existing(stimulus, 'stimulus file')}", f"+windows={os.path.abspath(windows_path)}",
               f"+seed={int(seed)}", f"+noise={int(bool(noise))}"]
    if os.path.exists(windows_path):
        os.remove(windows_path)
    waves.progress(SCRIPT, f"running the model on {stimulus}, noise {'on' if noise else 'off'}, seed {seed}")
    output = execute(command, "the model run")
    summary = [line for line in output.splitlines() if line.startswith("hodra_model_run:") and " windows" in line]
    if not summary:
        raise ModelError("the model run ended without its summary line")
    waves.progress(SCRIPT, summary[-1].split(": ", 1)[1])
    return read_windows(windows_path)


def simulate(parameters, record, vin=None, seed=1, noise=False, folder=None):
    """Run a Record with vin (its DC levels if None) and check its captures."""
    vin = record.level if vin is None else np.asarray(vin, dtype=float)
    with tempfile.TemporaryDirectory(dir=folder) as scratch:
        stimulus = os.path.join(scratch, "stimulus.txt")
        waves.progress(SCRIPT, f"writing {len(record.time)} steps of {len(record.windows)} windows")
        write_stimulus(stimulus, record.time, vin, **record.pins)
        rows = run(parameters, stimulus, os.path.join(scratch, "windows.txt"), seed, noise)
    if len(rows["window"]) != len(record.captures):
        raise ModelError(f"the model captured {len(rows['window'])} windows, the record holds {len(record.captures)}")
    late = np.abs(rows["time"] - record.captures)
    if np.any(late > record.step / 4):
        raise ModelError(f"window {int(np.argmax(late)) + 1} was captured {late.max() * 1e6:.3f} us off its place")
    return rows


def parse_figures(output, names):
    figures = {}
    for line in output.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match and match.group(1) in names:
            if match.group(1) in figures:
                raise ModelError(f"{match.group(1)} printed twice")
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ModelError(f"{match.group(1)} = {match.group(2)} is not a number") from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise ModelError(f"the trim task printed no {', '.join(missing)}")
    return figures


def trim(parameters, seed=1, noise=False):
    """Run the model's tester task and return its codes and figures."""
    if int(seed) < 0:
        raise waves.InputError(f"seed {seed} is negative")
    command = [TRIM_BINARY, f"+params={existing(parameters, 'parameter file')}", f"+seed={int(seed)}",
               f"+noise={int(bool(noise))}"]
    waves.progress(SCRIPT, f"trimming the model of {parameters}, noise {'on' if noise else 'off'}")
    output = execute(command, "the trim task")
    for line in output.splitlines():
        if line.startswith("hodra_trim_task:"):
            waves.progress(SCRIPT, line.split(": ", 1)[1])
    figures = parse_figures(output, ["offset_code", "gain_code"] + TRIM_FIGURES)
    for name, top in (("offset_code", 31), ("gain_code", 15)):
        value = figures[name]
        if value != int(value) or not 0 <= value <= top:
            raise ModelError(f"{name} = {value} is not a code from 0 to {top}")
        figures[name] = int(value)
    return figures


# Command line

def main():
    parser = argparse.ArgumentParser(description="Build and run the channel's real-number model")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("build", help="build both model binaries with make")
    for name in ("run", "trim"):
        command = commands.add_parser(name)
        command.add_argument("--params", required=True, help="model parameter file")
        command.add_argument("--seed", type=int, default=1, help="noise seed (default 1)")
        command.add_argument("--noise", choices=["on", "off"], required=True)
    commands.choices["run"].add_argument("--stimulus", required=True, help="stimulus file, one row a step")
    commands.choices["run"].add_argument("--windows", required=True, help="window file to write")
    args = parser.parse_args()

    try:
        if args.command == "build":
            build()
            waves.progress(SCRIPT, f"built {RUN_BINARY} and {TRIM_BINARY}")
        elif args.command == "run":
            rows = run(args.params, args.stimulus, args.windows, args.seed, args.noise == "on")
            waves.progress(SCRIPT, f"{len(rows['window'])} window rows in {args.windows}"
                           + (f", {NOISE_LABEL}" if args.noise == "on" else ""))
        else:
            figures = trim(args.params, args.seed, args.noise == "on")
            print(f"offset_code = {figures['offset_code']}")
            print(f"gain_code = {figures['gain_code']}")
            for name in TRIM_FIGURES:
                waves.report(name, figures[name])
            if args.noise == "on":
                waves.progress(SCRIPT, f"the model's figures include its {NOISE_LABEL}")
    except (waves.InputError, ModelError) as error:
        waves.fail(SCRIPT, str(error))


if __name__ == "__main__":
    main()

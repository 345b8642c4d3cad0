#!/usr/bin/env python3
# Offset and gain trim of the channel

import os
import re
import sys
from dataclasses import dataclass, field

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model  # noqa: E402
import model_params  # noqa: E402
import waves  # noqa: E402

SCRIPT = "trim"

TICK = 1 / 256e3
CHIP = 4 * TICK
RELEASE = 5.75 * TICK
LEVEL_VDD = 1.8
EDGE = 100e-9
CHANGE = 0.75 * TICK
UNTRIMMED_CHIPS = 127

NOMINAL_GAIN = 1 / 200e-6
GAIN_AIM = 1.0145
DC_INPUT = 0.02
MEMBER = 2
OFFSET_MID = 16
OFFSET_MAX = 31
GAIN_MID = 8
MODEL_SEED = 1
POINTS = [(27, 1.8), (-40, 1.62), (-40, 1.98), (125, 1.62), (125, 1.98)]
TRAN_STEP = "0.5u"
TRAN_MAX_STEP = "0.5u"
CLOCK = "benches/clock.spice"


@dataclass
class Window:
    chips: int
    freeze: bool
    offset: int
    gain: int
    role: str
    input_v: float = 0.0


@dataclass
class Plan:
    name: str
    temp: float
    supply: float
    windows: list
    cpu_s: float = field(default=0.0, compare=False)


@dataclass
class Codes:
    """Codes that the model's tester task picked, with the model's DAC step, gain and untrimmed window."""
    offset: int
    gain: int
    offset_step_v: float
    gain_per_s: float
    untrimmed_v: float = 0.0


def clock_timing(root):
    """Period and edge delay of the sequencer clock, from the testbenches' one definition."""
    path = os.path.join(root, CLOCK)
    try:
        text = open(path).read()
    except OSError:
        raise waves.InputError(f"{path}: no clock definition") from None
    values = {}
    for name in ("clock_period", "clock_edge"):
        match = re.search(rf"\b{name}=([0-9.eE+-]+)([unp]?)\b", text)
        if not match:
            raise waves.InputError(f"{path}: no {name}")
        values[name] = float(match.group(1)) * {"": 1.0, "u": 1e-6, "n": 1e-9, "p": 1e-12}[match.group(2)]
    if abs(values["clock_period"] - TICK) > 1e-6 * TICK:
        raise waves.InputError(f"{path}: clock period {values['clock_period']:.6g} s is not the sequencer's tick")
    return values["clock_period"], values["clock_edge"]


def window_starts(plan, edge=0.0):
    """Chip 0, quarter 0 of every window.

    The clock rises edge after each tick and rst_n rises a quarter tick after a
    falling edge, so the first window starts on the next rising edge.
    """
    first = (np.floor(RELEASE / TICK) + 1) * TICK + edge
    lengths = [w.chips * CHIP for w in plan.windows]
    return first + np.concatenate([[0.0], np.cumsum(lengths)])


def stop_time(plan):
    return window_starts(plan)[-1] + TICK


# Deck text

def pwl(points):
    if len(points) == 1:
        return f"dc {points[0][1]:.9g}"
    return "pwl(" + " ".join(f"{t:.9g} {v:.9g}" for t, v in points) + ")"


def stepped(times, values, start):
    """PWL points holding each value from its change time, with EDGE ramps."""
    points = [(0.0, start)]
    level = start
    for when, value in zip(times, values):
        if value != level:
            points += [(when, level), (when + EDGE, value)]
            level = value
    return points


def logic_source(name, points):
    return (f"v{name}_level {name}_level 0 {pwl(points)}\n"
            f"b{name} {name}_drive 0 v=v(vdd)*v({name}_level)\n"
            f"r{name} {name}_drive {name} 1k\n")


def channel_copy(folder, root):
    """Copy the channel with $ROOT resolved, which a command bench must do itself."""
    source = os.path.join(root, "circuits", "hodra_channel.spice")
    text = open(source).read()
    if "$ROOT" not in text:
        raise waves.InputError(f"{source} names no $ROOT path for the sequencer")
    path = os.path.join(folder, "hodra_channel.spice")
    with open(path, "w") as handle:
        handle.write(text.replace("$ROOT", root))
    return path


def deck_text(plan, header, netlist, root, channel=None):
    starts = window_starts(plan, clock_timing(root)[1])
    windows = plan.windows
    change = starts[:-1] + CHANGE

    # Mode pins act one window late, so they move a window ahead
    mode_times = change[:-1]
    freeze = stepped(mode_times, [float(w.freeze) for w in windows[1:]], float(windows[0].freeze))
    long_mode = stepped(mode_times, [float(w.chips == 127) for w in windows[1:]], float(windows[0].chips == 127))

    half = [w.input_v / 2 for w in windows]
    input_p = stepped(change[1:], [0.7 + h for h in half[1:]], 0.7 + half[0])
    input_n = stepped(change[1:], [0.7 - h for h in half[1:]], 0.7 - half[0])

    lines = [f"Hodra trim, {plan.name}\n"] + model_params.includes(header, netlist, root)
    lines += [f".include {root}/circuits/hodra_integrator.spice\n",
              f".include {channel or os.path.join(root, 'circuits', 'hodra_channel.spice')}\n",
              "\n* Measuring point\n",
              f".temp {plan.temp}\n",
              f".param vdd={plan.supply:.9g}\n",
              "\n* Supply\n",
              "vsupply vdd 0 {vdd}\n",
              "vground vss 0 0\n",
              "\n* Sensor through 1 kOhm each side\n",
              f"vinp inp_src 0 {pwl(input_p)}\n",
              f"vinn inn_src 0 {pwl(input_n)}\n",
              "rinp inp_src inp 1k\n",
              "rinn inn_src inn 1k\n",
              "\n* References and loads\n",
              "vvcm vcm_src 0 0.8\n",
              "rvcm vcm_src vcm 10k\n",
              "iibias 0 ibias 1u\n",
              "cloadp outp 0 1p\n",
              "cloadn outn 0 1p\n",
              "\n* Clock and mode pins\n",
              f".include {os.path.join(root, CLOCK)}\n",
              logic_source("rst_n", [(0.0, 0.0), (RELEASE, 0.0), (RELEASE + 5e-9, 1.0)]),
              logic_source("long", long_mode),
              logic_source("freeze", freeze)]
    for bit in range(8):
        lines.append(logic_source(f"member{bit}", [(0.0, float((MEMBER >> bit) & 1))]))

    # Code pins change inside the hold quarter
    for name, width, key in (("offset", 5, "offset"), ("gain", 4, "gain")):
        codes = [getattr(w, key) for w in windows]
        for bit in range(width):
            levels = [float((code >> bit) & 1) for code in codes]
            lines.append(logic_source(f"{name}{bit}", stepped(change[1:], levels[1:], levels[0])))

    lines += ["\nxdut inp inn outp outn vcm ibias clk rst_n long freeze\n",
              "+ member0 member1 member2 member3 member4 member5 member6 member7\n",
              "+ offset0 offset1 offset2 offset3 offset4 gain0 gain1 gain2 gain3 sample vdd vss hodra_channel\n",
              "\n.control\n",
              "set num_threads=1\n",
              "set wr_singlescale\n",
              "set wr_vecnames\n",
              f"tran {TRAN_STEP} {stop_time(plan):.9g} 0 {TRAN_MAX_STEP}\n",
              "let vout = v(outp) - v(outn)\n",
              "let vin = v(inp_src) - v(inn_src)\n",
              "let straight = v(xdut.straight)\n",
              "let cross = v(xdut.cross)\n",
              "let strobe = v(sample)\n",
              "let reset = v(xdut.reset)\n",
              f"wrdata {plan.name}.txt vout vin straight cross strobe reset\n",
              "quit\n",
              ".endc\n",
              ".end\n"]
    return "".join(lines)


class Ngspice:
    """Runs one deck a plan in the sign-off folder and reads its record."""

    FAILURE = waves.NGSPICE_FAILURE

    def __init__(self, folder, header, netlist, root):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.root = root
        self.channel = channel_copy(folder, root)
        model_params.spiceinit(folder, root)

    def __call__(self, plan):
        with open(os.path.join(self.folder, f"{plan.name}.sp"), "w") as handle:
            handle.write(deck_text(plan, self.header, self.netlist, self.root, self.channel))
        _, plan.cpu_s = model_params.run_ngspice(self.folder, plan.name)
        path = os.path.join(self.folder, f"{plan.name}.txt")
        table = waves.read_table(path)
        waves.require(table, ["time", "vout", "vin", "straight", "cross", "strobe", "reset"], path)
        table["sample"] = table.pop("strobe")
        return table


# Record analysis

class Record:
    def __init__(self, plan, table):
        self.plan = plan
        self.starts = window_starts(plan)
        self.windows = waves.Windows(table, plan.name, plan.supply)
        complete = len(plan.windows)
        if self.windows.count() < complete:
            raise waves.InputError(f"{plan.name}: {self.windows.count()} windows captured, {complete} planned")

        # Hold the sequencer to the schedule the stimulus was built on
        expected = self.starts[1:complete + 1] + TICK / 2
        found = self.windows.captures[:complete]
        late = np.abs(found - expected)
        if np.any(late > TICK / 4):
            k = int(np.argmax(late))
            raise waves.InputError(f"{plan.name}: window {k + 1} was captured at {found[k] * 1e6:.2f} us, "
                                   f"the schedule says {expected[k] * 1e6:.2f} us")

    def value(self, j):
        return self.windows.value(j + 1)

    def ideal(self, j):
        start = self.windows.capture(j) if j > 0 else self.starts[0]
        return self.windows.span_ideal(start, self.windows.capture(j + 1))

    def check_weights(self, j):
        # Start at the previous capture, because the last chip of that window ends a buffer delay
        # after the planned start.
        start = self.windows.capture(j) if j > 0 else self.starts[0]
        weights = self.windows.segments(start, self.windows.capture(j + 1))
        present = {w for _, _, w in weights}
        if self.plan.windows[j].freeze and -1 in present:
            raise waves.InputError(f"{self.plan.name}: frozen window {j + 1} holds a crossed chip")
        if not self.plan.windows[j].freeze and not {-1, 1} <= present:
            raise waves.InputError(f"{self.plan.name}: window {j + 1} does not run the sequence")


def window_offset(input_offset, gain, chips):
    """Window output of an input-referred offset.

    The output resets to Vos and then integrates it, so it reaches Vos (1 + t g) after t.
    """
    if gain <= 0:
        raise waves.InputError("the window gain for an offset is not positive")
    return input_offset * (1 + (chips - 0.5) * CHIP * gain)


def output_step(input_step, gain):
    """DAC step at the N = 127 window output from its input-referred step."""
    return window_offset(input_step, gain, 127)


def gain_of(record, zero, dc):
    for j in (zero, dc):
        record.check_weights(j)
    return (record.value(dc) - record.value(zero)) / (record.ideal(dc) - record.ideal(zero))


# Procedure

def trim(simulate, sample, codes):
    cpu = 0.0

    def run(*plans):
        nonlocal cpu

        # Simulate the plans one after another
        # The sign-off tool already runs one job on every core, and ngspice processes that share a
        # core take about twice the CPU time each.
        tables = [simulate(plan) for plan in plans]
        records = []
        for plan, table in zip(plans, tables):
            records.append(Record(plan, table))
            cpu += plan.cpu_s
            waves.report(f"{plan.name}_cpu_s", plan.cpu_s)
        return records

    # Codes from the model, and the DAC's step and range at the window output
    for name, value, top in (("offset_code", codes.offset, OFFSET_MAX), ("gain_code", codes.gain, 15)):
        if value != int(value) or not 0 <= value <= top:
            raise waves.InputError(f"{name} {value} is not a code from 0 to {top}")
        waves.report(name, value)
    step = abs(output_step(codes.offset_step_v, codes.gain_per_s))
    if step == 0:
        raise waves.InputError("the offset DAC has no step")
    waves.report("offset_step_mv", 1e3 * step)
    waves.report("offset_range_mv", 1e3 * step * OFFSET_MAX / 2)

    # Untrimmed window from the block runs, since the transistors agree with it
    waves.progress(SCRIPT, f"untrimmed window of {UNTRIMMED_CHIPS} chips at mid codes, from the block runs' "
                           "offset through the model's equation")
    waves.report("untrimmed_mv", 1e3 * codes.untrimmed_v)

    # Hold the codes and visit the measuring points, one transient each
    plans = []
    for temp, supply in POINTS:
        windows = [Window(127, False, codes.offset, codes.gain, "offset")]
        if not sample:
            windows.append(Window(63, True, codes.offset, codes.gain, "zero"))
            windows.append(Window(63, True, codes.offset, codes.gain, "dc", DC_INPUT))
        name = "measure_" + ("minus" if temp < 0 else "") + f"{abs(temp):g}c_" + f"{supply:.2f}".replace(".", "v")
        plans.append(Plan(name, temp, supply, windows))
    waves.progress(SCRIPT, "measuring at " + ", ".join(f"{supply:g} V and {temp:g} C" for temp, supply in POINTS))
    records = run(*plans)
    for (temp, supply), record in zip(POINTS, records):
        waves.progress(SCRIPT, f"point {supply:g} V, {temp:g} C")
        record.check_weights(0)
        waves.report("offset_mv", 1e3 * abs(record.value(0)))
        if not sample:
            gain = gain_of(record, 1, 2)
            waves.report("gain_error_pct", 100 * (gain / NOMINAL_GAIN - 1))

    waves.report("cpu_s", cpu)


def model_codes(folder, header, netlist, root):
    """Block runs at 27 C and 1.8 V, then the model's tester task, as production trim does."""
    waves.progress(SCRIPT, "block runs at 27 C, 1.8 V")
    parameters, cpu = model_params.measure(os.path.join(folder, "blocks"), header, netlist, root, GAIN_MID,
                                           point=(27, LEVEL_VDD))
    waves.report("model_params_cpu_s", cpu)
    path = os.path.join(folder, "model_params.txt")
    model_params.write(path, parameters, f"27 C and {LEVEL_VDD:g} V for the {os.environ['SIGNOFF_CORNER']} "
                       "corner" + (f" sample {os.environ['SIGNOFF_SEED']}" if os.environ.get("SIGNOFF_SEED") else ""))

    # Run the tester task on the model, its noise estimated from .noise
    waves.progress(SCRIPT, "trim task on the model")
    found = model.trim(path, seed=MODEL_SEED, noise=True)
    for name in model.TRIM_FIGURES:
        waves.report(name, found[name])
    offsets = [parameters[f"offset_{k}"] for k in range(OFFSET_MAX + 1)]
    step = (offsets[-1] - offsets[0]) / OFFSET_MAX
    gain = 1 / (parameters["resistance"] * parameters[f"capacitance_{found['gain_code']}"])
    middle = 1 / (parameters["resistance"] * parameters[f"capacitance_{GAIN_MID}"])
    untrimmed = window_offset(parameters[f"offset_{OFFSET_MID}"], middle, UNTRIMMED_CHIPS)
    return Codes(found["offset_code"], found["gain_code"], step, gain, untrimmed)


def main():
    try:
        folder, header, netlist = waves.environment()
        root = os.getcwd()
        for level in ("hodra_integrator", "hodra_channel"):
            if not os.path.isfile(os.path.join(root, "circuits", f"{level}.spice")):
                raise waves.InputError(f"circuits/{level}.spice not found under {root}")

        # A mismatch sample has a seed and measures offset only
        sample = bool(os.environ.get("SIGNOFF_SEED"))
        kind = f"sample {os.environ['SIGNOFF_SEED']}" if sample else "corner"
        waves.progress(SCRIPT, f"{os.environ['SIGNOFF_CORNER']} {kind}")
        model.ensure_built()
        codes = model_codes(folder, header, netlist, root)
        trim(Ngspice(folder, header, netlist, root), sample, codes)
    except (waves.InputError, model.ModelError) as error:
        waves.fail(SCRIPT, str(error))


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
# Two-tone bench on the transistors and the model

import argparse
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model  # noqa: E402
import model_params  # noqa: E402
import tones  # noqa: E402
import trim  # noqa: E402
import waves  # noqa: E402

SCRIPT = "tones_bench"

DECK = "benches/tones.sp"
FIXTURE = "benches/channel_fixture.spice"
ROLES = {"gain_zero": 1, "gain_dc": 2, "zero": 3, "tones": [4, 5, 6, 7]}
MODEL_SEED = 1
EDGE_LATE_LIMIT = 20e-9


def deck_parameters(text):
    """Codes and timing of the deck: its .param line, reset release and freeze release."""
    match = re.search(r"^\.param\s+(.*)$", text, re.M)
    if not match:
        raise waves.InputError(f"{DECK}: no .param line with the deck's codes")
    codes = {}
    for item in match.group(1).split():
        name, _, value = item.partition("=")
        codes[name] = int(value)
    for name in ("long_pin", "member_code", "offset_code", "gain_code"):
        if name not in codes:
            raise waves.InputError(f"{DECK}: no {name} on its .param line")
    release = re.search(r"^vreset rst_n 0 pwl\(0 0 (\S+)u 0 (\S+)u \{vdd\}\)", text, re.M)
    freeze = re.search(r"^vfreeze freeze 0 pwl\(0 \{vdd\} (\S+)u \{vdd\} (\S+)u 0\)", text, re.M)
    if not (release and freeze):
        raise waves.InputError(f"{DECK}: the reset or freeze source is not in the form this bench reads")
    codes["release"] = (float(release.group(1)) + float(release.group(2))) / 2 * 1e-6
    codes["thaw"] = (float(freeze.group(1)) + float(freeze.group(2))) / 2 * 1e-6
    return codes


def deck_copy(folder, header, netlist, root):
    """The tones deck with models, cells and the fixture's levels resolved, as signoff would."""
    text = open(os.path.join(root, DECK)).read()
    channel = trim.channel_copy(folder, root)
    fixture = open(os.path.join(root, FIXTURE)).read()
    fixture = fixture.replace(".include circuits/hodra_integrator.spice",
                              f".include {root}/circuits/hodra_integrator.spice")
    fixture = fixture.replace(".include circuits/hodra_channel.spice", f".include {channel}")
    fixture = fixture.replace(".include benches/clock.spice", f".include {root}/benches/clock.spice")
    if f".include {channel}" not in fixture:
        raise waves.InputError(f"{FIXTURE}: no include of the channel to resolve")
    include = ".include benches/channel_fixture.spice"
    if include not in text:
        raise waves.InputError(f"{DECK}: no include of the fixture")
    title, body = text.split("\n", 1)
    body = body.replace(include, "".join(model_params.includes(header, netlist, root)) + fixture)
    path = os.path.join(folder, "tones.sp")
    with open(path, "w") as handle:
        handle.write(title + "\n" + body)
    return path


def clock_phase(record):
    """First rising clock edge, from the record's first sample strobe.

    Sample falls on the falling clock edge half a tick into the hold quarter, so the clock's phase
    follows from the capture time alone, whatever source drove the clock.
    """
    return (record.capture(1) - model.TICK / 2) % model.TICK


def chip_edge_lateness(edges, period, phase):
    """Worst delay of a chip edge after the rising clock edge that the schedule puts before it.

    The mixer's straight and cross change only on rising edges, so an edge that comes more than
    EDGE_LATE_LIMIT after its tick means that the transient lost a clock edge.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0:
        raise waves.InputError("the record has no chip edges to hold to the clock")
    late = (edges - phase) % period
    worst = int(np.argmax(late))
    if late[worst] > EDGE_LATE_LIMIT:
        raise waves.InputError(f"a chip edge at {edges[worst] * 1e6:.4f} us came {late[worst] * 1e9:.1f} ns "
                               f"after its clock edge, more than {EDGE_LATE_LIMIT * 1e9:.0f} ns")
    return late[worst]


def model_windows(folder, parameters, record, codes, stop):
    """Run the model on the deck's own input, clock and pins, without its noise."""
    edge = clock_phase(record)
    time = edge + model.STEP * np.arange(int(np.ceil((stop - edge) / model.STEP)) + 1)
    vin = np.interp(time, record.time, record.vin)
    pins = {"clk": model.clock(time, edge),
            "rst_n": (time >= codes["release"]).astype(int),
            "long": codes["long_pin"],
            "member": codes["member_code"],
            "freeze": (time < codes["thaw"]).astype(int),
            "offset_code": codes["offset_code"],
            "gain_code": codes["gain_code"]}
    stimulus = os.path.join(folder, "model_stimulus.txt")
    model.write_stimulus(stimulus, time, vin, **pins)
    return model.run(parameters, stimulus, os.path.join(folder, "model_windows.txt"), MODEL_SEED, False)


def model_table(path, record, rows, windows):
    """Write the model's windows under the transistor record's window numbers, matched by capture time."""
    lines = ["window vout"]
    for k in windows:
        capture = record.capture(k)
        nearest = int(np.argmin(np.abs(rows["time"] - capture)))
        if abs(rows["time"][nearest] - capture) > model.TICK / 4:
            raise waves.InputError(f"the model has no window captured near {capture * 1e6:.2f} us (window {k})")
        lines.append(f"{k} {rows['vout'][nearest]:.9g}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tones_bench.py", description="Two-tone windows, transistors and model.")
    parser.parse_args(argv)
    try:
        folder, header, netlist = waves.environment()
        root = os.getcwd()
        vdd = waves.supply(None)
        codes = deck_parameters(open(os.path.join(root, DECK)).read())
        model_params.spiceinit(folder, root)
        deck = deck_copy(folder, header, netlist, root)
        model.ensure_built()

        # Run the channel, then the block runs
        # One ngspice process at a time, because the sign-off tool already runs a job on every core.
        _, cpu = model_params.run_ngspice(folder, os.path.splitext(os.path.basename(deck))[0])
        parameters, block_cpu = model_params.measure(os.path.join(folder, "blocks"), header, netlist, root,
                                                     codes["gain_code"])
        waves.report("cpu_s", cpu)
        waves.report("model_params_cpu_s", block_cpu)
        parameter_path = os.path.join(folder, "model_params.txt")
        model_params.write(parameter_path, parameters, os.environ["SIGNOFF_CORNER"])

        # Model on the same input, then both against the ideal and each other
        path = os.path.join(folder, "waves.txt")
        record = waves.Windows(waves.read_table(path), path, vdd)
        period, phase = trim.clock_timing(root)
        waves.report("chip_edge_late_ns", chip_edge_lateness(record.edges, period, phase) * 1e9)
        rows = model_windows(folder, parameter_path, record, codes, record.time[-1])
        table = model_table(os.path.join(folder, "model_tones.txt"), record, rows, ROLES["tones"])
        tones.measure(argparse.Namespace(waves=path, vdd=str(vdd), model=table, **ROLES))
    except (waves.InputError, model.ModelError) as error:
        waves.fail(SCRIPT, str(error))


if __name__ == "__main__":
    main()

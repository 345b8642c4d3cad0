#!/usr/bin/env python3
# Two-tone window error

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waves  # noqa: E402

SCRIPT = "tones"


def window_list(text):
    try:
        values = [int(item) for item in text.split(",") if item.strip()]
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a list of window numbers") from None
    if not values:
        raise argparse.ArgumentTypeError("no window given")
    return values


def read_model(path, windows):
    """Model windows: a header 'window vout', then one row a window."""
    table = waves.read_table(path)
    numbers, values = waves.require(table, ["window", "vout"], path)
    if np.any(numbers != np.round(numbers)):
        raise waves.InputError(f"{path}: a window number is not an integer")
    model = {}
    for number, value in zip(numbers.astype(int), values):
        if number in model:
            raise waves.InputError(f"{path}: window {number} appears twice")
        model[number] = value
    missing = [k for k in windows if k not in model]
    if missing:
        raise waves.InputError(f"{path}: no model value for window {', '.join(map(str, missing))}")
    return np.array([model[k] for k in windows])


def measure(args):
    vdd = waves.supply(args.vdd)
    path = waves.default_path(args.waves, "waves.txt")
    roles = [args.gain_zero, args.gain_dc, args.zero] + args.tones
    if len(set(roles)) != len(roles):
        raise waves.InputError("a window is given two roles")

    waves.progress(SCRIPT, f"reading {path}")
    record = waves.Windows(waves.read_table(path), path, vdd)
    waves.progress(SCRIPT, f"{record.count()} windows captured")
    if record.count() < max(roles):
        raise waves.InputError(f"{path}: {record.count()} windows captured, window {max(roles)} needed")

    # Check the sequence state of each role
    for k in (args.gain_zero, args.gain_dc):
        if -1 in record.weights(k):
            raise waves.InputError(f"window {k} holds a crossed chip, so it is not frozen")
    for k in [args.zero] + args.tones:
        if not {-1, 1} <= record.weights(k):
            raise waves.InputError(f"window {k} lacks straight or crossed chips, so the sequence is not running")

    # Gain from the frozen pair
    delta_ideal = record.ideal(args.gain_dc) - record.ideal(args.gain_zero)
    if abs(delta_ideal) < 1e-12:
        raise waves.InputError("the two gain windows have the same input integral")
    gain = (record.value(args.gain_dc) - record.value(args.gain_zero)) / delta_ideal
    waves.report("gain_per_s", gain)
    if gain <= 0:
        raise waves.InputError("the measured window gain is not positive")

    # Error against the chip-weighted ideal
    zero = record.value(args.zero)
    waves.report("zero_window_v", zero)
    measured = np.array([record.value(k) for k in args.tones])
    ideal = gain * np.array([record.ideal(k) for k in args.tones])
    for k, value, target in zip(args.tones, measured, ideal):
        waves.report(f"window{k}_v", value)
        waves.report(f"window{k}_ideal_v", target)
    scale = np.sqrt(np.mean(ideal ** 2))
    if scale == 0:
        raise waves.InputError("the ideal tone vector is zero")
    error = (measured - zero) - ideal
    waves.report("error_pct", 100 * np.sqrt(np.mean(error ** 2)) / scale)

    # Model against the transistors
    if args.model:
        waves.progress(SCRIPT, f"reading {args.model}")
        model = read_model(args.model, args.tones)
        for k, value in zip(args.tones, model):
            waves.report(f"model_window{k}_v", value)
        measured_scale = np.sqrt(np.mean(measured ** 2))
        if measured_scale == 0:
            raise waves.InputError("the measured tone vector is zero")
        waves.report("model_error_pct", 100 * np.sqrt(np.mean((model - measured) ** 2)) / measured_scale)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tones.py", description="Two-tone window error of the channel.")
    waves.add_record_options(parser)
    parser.add_argument("--gain-zero", type=int, required=True, help="frozen window with zero input")
    parser.add_argument("--gain-dc", type=int, required=True, help="frozen window with DC input")
    parser.add_argument("--zero", type=int, required=True, help="running window with zero input")
    parser.add_argument("--tones", type=window_list, required=True, help="tone windows, e.g. 5,6,7,8")
    parser.add_argument("--model", help="model windows to compare, a header 'window vout' and a row each")
    args = parser.parse_args(argv)
    try:
        measure(args)
    except waves.InputError as error:
        waves.fail(SCRIPT, str(error))


if __name__ == "__main__":
    main()

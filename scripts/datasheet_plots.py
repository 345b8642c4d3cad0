#!/usr/bin/env python3
# Datasheet plots from a sign-off run

import argparse
import csv
import os
import re
import sys
import tomllib

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop_margin  # noqa: E402
import tones_bench  # noqa: E402
import waves  # noqa: E402

SCRIPT = "datasheet_plots"

CORNERS = ["tt", "slow", "fast"]
TONE_WINDOWS = tones_bench.ROLES["tones"]
SAMPLES = 8
SOURCE = "whole sign-off run, bias, DAC and bank on the schematic, the other cells extracted"
FIGURE = re.compile(r"^([A-Za-z_0-9]+) = (\S+)\s*$")
POINT = re.compile(r"^trim: point (\S+) V, (\S+) C\s*$")


def read_log(path):
    """Figures of a bench log in printed order, and the trim's measuring points."""
    if not os.path.isfile(path):
        raise waves.InputError(f"{path}: no such log")
    values, points = {}, []
    with open(path) as handle:
        for line in handle:
            point = POINT.match(line)
            if point:
                points.append((float(point.group(1)), float(point.group(2))))
                continue
            match = FIGURE.match(line)
            if not match:
                continue
            try:
                number = float(match.group(2))
            except ValueError:
                raise waves.InputError(f"{path}: {match.group(1)} = {match.group(2)} is not a number") from None
            values.setdefault(match.group(1), []).append(number)
    return values, points


def one(values, name, path):
    if name not in values:
        raise waves.InputError(f"{path}: no {name} printed")
    if len(values[name]) != 1:
        raise waves.InputError(f"{path}: {name} printed {len(values[name])} times")
    return values[name][0]


def tone_windows(spec, corner):
    """Transistor, model and ideal values of the tone windows at one corner."""
    path = os.path.join(spec, "tones", corner, "command.log")
    values, _ = read_log(path)
    zero = one(values, "zero_window_v", path)
    measured = [one(values, f"window{k}_v", path) for k in TONE_WINDOWS]
    ideal = [zero + one(values, f"window{k}_ideal_v", path) for k in TONE_WINDOWS]
    modelled = [one(values, f"model_window{k}_v", path) for k in TONE_WINDOWS]
    return np.array(measured), np.array(modelled), np.array(ideal), one(values, "model_error_pct", path)


def trim_points(path):
    """Gain error at each measuring point of a corner's trim run, in printed order."""
    values, points = read_log(path)
    gains = values.get("gain_error_pct", [])
    if len(points) != 5 or len(gains) != len(points):
        raise waves.InputError(f"{path}: {len(points)} measuring points and {len(gains)} gain errors, 5 each needed")
    return [(temp, supply, gain) for (supply, temp), gain in zip(points, gains)]


def sample_offsets(spec, count=SAMPLES):
    """Offset before trim and the worst after trim over the five points, for each sample."""
    before, after = [], []
    for k in range(1, count + 1):
        path = os.path.join(spec, "trim", f"tt_sample_{k}", "command.log")
        values, _ = read_log(path)
        before.append(one(values, "untrimmed_mv", path))
        offsets = values.get("offset_mv", [])
        if len(offsets) != 5:
            raise waves.InputError(f"{path}: {len(offsets)} offsets after trim, 5 needed")
        after.append(max(offsets))
    return np.array(before), np.array(after)


def noise_spectrum(spec, corner):
    path = os.path.join(spec, "tones", corner, "blocks", "noise_spectrum.txt")
    table = waves.read_table(path)
    frequency, density = waves.require(table, ["frequency", "density"], path)
    if np.any(frequency <= 0) or np.any(density <= 0):
        raise waves.InputError(f"{path}: a frequency or density is not positive")
    return frequency, density


def loop_response(spec, corner, mode, state="integrating15"):
    path = os.path.join(spec, "loop", corner, f"loop_{mode}_{state}.txt")
    table = waves.read_table(path)
    for name in loop_margin.COLUMNS:
        if name not in table or not np.iscomplexobj(table[name]):
            raise waves.InputError(f"{path}: no complex column {name}")
    return np.real(table["frequency"]), loop_margin.loop_gain(table["vx1"], table["ix2"])


# Table of rows

SOURCES = {"power": "transistors", "noise": "transistors", "tones": "transistors", "trim": "transistors", "loop": "transistors",
           "reset": "transistors", "startup": "transistors", "sequencer": "RTL", "sequencer_reset": "RTL",
           "flow": "routed netlist"}
BEGIN = "<!-- rows: written by scripts/datasheet_plots.py from the run's spec/values.csv -->"
END = "<!-- end of rows -->"


def read_values(path):
    if not os.path.isfile(path):
        raise waves.InputError(f"{path}: no such file")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise waves.InputError(f"{path}: no header with row, where and value")
        for line in reader:
            try:
                number = float(line["value"])
            except (TypeError, ValueError):
                raise waves.InputError(f"{path}: row {line['row']} holds '{line['value']}', not a number") from None
            values.setdefault(line["row"], []).append((line["where"], number))
    return values


def worst(numbers, spec):
    """The value nearest its limit: the largest against a max, the smallest against a min."""
    if "max" in spec and "min" not in spec:
        return max(numbers)
    if "min" in spec and "max" not in spec:
        return min(numbers)
    return max(numbers, key=abs)


def limit_text(spec):
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}"
    if "max" in spec:
        return f"at most {spec['max']:g}"
    if "min" in spec:
        return f"at least {spec['min']:g}"
    return "reported"


def number(value):
    return "" if value is None else f"{value:.4g}"


def rows_table(values_path, limits_path):
    """Markdown rows: worst at each corner, then least, typical (first tt value) and greatest."""
    values = read_values(values_path)
    with open(limits_path, "rb") as handle:
        specs = tomllib.load(handle).get("spec", [])
    if not specs:
        raise waves.InputError(f"{limits_path}: no [[spec]] rows")
    lines = ["| Row | Limit | tt | slow | fast | Min | Typical | Max | Unit | Source |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for spec in specs:
        found = values.get(spec["name"])
        if not found:
            raise waves.InputError(f"{values_path}: no value for row {spec['name']}")
        bench = spec["figure"].split(".")[0]
        source = "model and transistors" if spec["figure"] == "tones.model_error_pct" else SOURCES.get(bench, "")
        corners = []
        for corner in CORNERS:
            here = [v for where, v in found if re.match(rf"{corner}\b", where)]
            corners.append(worst(here, spec) if here else None)
        # A spread over samples has no typical value
        typical = None
        if "samples" not in spec:
            typical = next((v for where, v in found if re.match(r"tt\b", where)), None)
        numbers = [v for _, v in found]
        name = spec.get("about", spec["name"])
        if spec.get("stretch") and "stretch" not in name and "reported" not in name:
            name += " (stretch)"
        lines.append(f"| {name} | {limit_text(spec)} | " + " | ".join(number(v) for v in corners)
                     + f" | {number(min(numbers))} | {number(typical)} | {number(max(numbers))} | "
                     f"{spec.get('unit', '')} | {source} |")
    return lines


def write_rows(document, lines):
    """Replace the rows between the datasheet's markers."""
    if not os.path.isfile(document):
        raise waves.InputError(f"{document}: no such file")
    text = open(document).read()
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise waves.InputError(f"{document}: the row markers are missing or out of order")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    with open(document, "w") as handle:
        handle.write(head + BEGIN + "\n" + "\n".join(lines) + "\n" + END + tail)
    waves.progress(SCRIPT, f"wrote {len(lines) - 2} rows into {document}")


# Plots

def plot_tones(spec, out, pyplot):
    figure, axes = pyplot.subplots(1, 3, figsize=(9, 3), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        measured, modelled, ideal, error = tone_windows(spec, corner)
        axis.plot(TONE_WINDOWS, 1e3 * ideal, "s", mfc="none", ms=9, label="ideal")
        axis.plot(TONE_WINDOWS, 1e3 * measured, "o", label="transistors")
        axis.plot(TONE_WINDOWS, 1e3 * modelled, "x", ms=8, label="model")
        axis.set_title(f"{corner}, model off by {error:.2f}%", fontsize=9)
        axis.set_xlabel("window")
        axis.set_xticks(TONE_WINDOWS)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("window output (mV)")
    axes[0].legend(fontsize=8)
    figure.suptitle(f"Two tones, N = 63 ({SOURCE}; model from block runs)", fontsize=9)
    return save(figure, out, "datasheet_tones.png", pyplot)


def plot_noise(spec, out, pyplot):
    figure, axis = pyplot.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        frequency, density = noise_spectrum(spec, corner)
        axis.loglog(frequency, 1e9 * density, label=corner)
    axis.axhline(700, color="k", ls="--", lw=0.8, label="limit at 10 kHz")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/rtHz)")
    axis.set_title(f"Input noise, .noise estimate, mixer static\n({SOURCE})", fontsize=9)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    return save(figure, out, "datasheet_noise.png", pyplot)


def plot_gain(spec, out, pyplot):
    figure, axis = pyplot.subplots(figsize=(5, 3.2))
    for corner, marker in zip(CORNERS, "osd"):
        points = trim_points(os.path.join(spec, "trim", corner, "command.log"))
        for supply, style in ((1.62, "--"), (1.8, None), (1.98, "-")):
            chosen = sorted((temp, gain) for temp, level, gain in points if level == supply)
            if chosen:
                temps, gains = zip(*chosen)
                axis.plot(temps, gains, marker=marker, ls=style or "none",
                          label=f"{corner} {supply:g} V")
    for limit in (-6, 6):
        axis.axhline(limit, color="k", ls="--", lw=0.8)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("gain error after trim (%)")
    axis.set_title(f"Window gain after trim at 27 C\n({SOURCE})", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=3)
    return save(figure, out, "datasheet_gain.png", pyplot)


def plot_offset(spec, out, pyplot):
    before, after = sample_offsets(spec)
    figure, axis = pyplot.subplots(figsize=(5, 3.2))
    samples = np.arange(1, len(before) + 1)
    axis.bar(samples - 0.2, before, 0.4, label="before trim, 27 C")
    axis.bar(samples + 0.2, after, 0.4, label="after trim, worst of five points")
    for limit in (-15, 15):
        axis.axhline(limit, color="k", ls="--", lw=0.8)
    axis.set_xlabel("mismatch sample at tt")
    axis.set_ylabel("zero-input window, N = 127 (mV)")
    axis.set_title(f"Offset over the mismatch samples\n({SOURCE})", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    return save(figure, out, "datasheet_offset.png", pyplot)


def plot_loops(spec, out, pyplot):
    figure, (magnitude, phase) = pyplot.subplots(2, 1, figsize=(5, 4.5), sharex=True)
    for mode, name in (("dm", "differential"), ("cm", "common mode")):
        for corner in CORNERS:
            frequency, gain = loop_response(spec, corner, mode)
            magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), label=f"{name}, {corner}")
            phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))))
    magnitude.axhline(0, color="k", lw=0.8)
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.legend(fontsize=7, ncol=2)
    magnitude.grid(alpha=0.3, which="both")
    phase.grid(alpha=0.3, which="both")
    magnitude.set_title(f"Loop gains, integrating at gain code 15, CMFB sensing\n({SOURCE})", fontsize=9)
    return save(figure, out, "datasheet_loops.png", pyplot)


def save(figure, out, name, pyplot):
    path = os.path.join(out, name)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    pyplot.close(figure)
    waves.progress(SCRIPT, f"wrote {path}")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="datasheet_plots.py", description="Datasheet plots from a sign-off run.")
    parser.add_argument("--spec", default="build/signoff/hodra/spec", help="the run's spec folder")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    parser.add_argument("--limits", default="signoff/hodra.limits.toml", help="the specification's limits")
    parser.add_argument("--document", help="datasheet whose table of rows is rewritten (default: none)")
    args = parser.parse_args(argv)
    try:
        import matplotlib
        matplotlib.use("Agg")
        from matplotlib import pyplot
        if not os.path.isdir(args.spec):
            raise waves.InputError(f"{args.spec}: no such run folder; run `make signoff` first")
        os.makedirs(args.out, exist_ok=True)
        for plot in (plot_tones, plot_noise, plot_gain, plot_offset, plot_loops):
            plot(args.spec, args.out, pyplot)
        if args.document:
            write_rows(args.document, rows_table(os.path.join(args.spec, "values.csv"), args.limits))
    except waves.InputError as error:
        waves.fail(SCRIPT, str(error))


if __name__ == "__main__":
    main()

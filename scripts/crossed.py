#!/usr/bin/env python3
# Crossed corners

import argparse
import csv
import os
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor

# crossings of process, passives, supply and temperature
# The locked slow and fast corners carry their own passives, so only supply and temperature
# move there. ss_rc_low and ff_rc_high come from the configurations under crossed/.
CROSSINGS = [
    ("slow_hot", "ss, RC high, 1.62 V, 125 C", "slow", {"vdd": "1.62", "temp": "125"}),
    ("fast_low_supply", "ff, RC low, 1.62 V, 125 C", "fast", {"vdd": "1.62", "temp": "125"}),
    ("ss_rc_low_cold", "ss, RC low, 1.62 V, -40 C", "ss_rc_low", {"vdd": "1.62", "temp": "-40"}),
    ("ss_rc_low_hot", "ss, RC low, 1.62 V, 125 C", "ss_rc_low", {"vdd": "1.62", "temp": "125"}),
    ("ff_rc_high_hot", "ff, RC high, 1.62 V, 125 C", "ff_rc_high", {"vdd": "1.62", "temp": "125"}),
    ("ff_rc_high_cold", "ff, RC high, 1.98 V, -40 C", "ff_rc_high", {"vdd": "1.98", "temp": "-40"}),
]

# blocks and their shortest benches, the long transient first
BENCHES = [
    ("integrator", "crossed/hodra.toml", "reset"),
    ("integrator", "crossed/hodra.toml", "noise"),
    ("integrator", "crossed/hodra.toml", "loop"),
    ("OTA", "crossed/ota.toml", "ota_gain"),
    ("mixer", "crossed/mixer.toml", "mixer_ron"),
    ("reset switches", "crossed/reset.toml", "reset_ron"),
    ("CMFB switches", "crossed/cmfb.toml", "cmfb_ron"),
]

NETLISTS = {"layout": "extracted", "schematic": "schematic"}


class CrossedError(Exception):
    pass


def read_config(path, seen=()):
    """Spec rows of a configuration and of every file it includes."""
    if path in seen:
        raise CrossedError(f"{path}: includes itself")
    if not os.path.isfile(path):
        raise CrossedError(f"{path}: no such configuration")
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise CrossedError(f"{path}: {error}") from None
    includes = config.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    rows = []
    for included in includes:
        rows += read_config(included, seen + (path,))
    rows += config.get("spec", [])
    return rows


def bench_rows(rows, bench):
    """Rows judged on one bench's figures, without the mismatch rows."""
    chosen = []
    for row in rows:
        figure = row.get("figure", "")
        if figure.split(".", 1)[0] != bench or "samples" in row:
            continue
        if "min" not in row and "max" not in row:
            continue
        chosen.append(row)
    return chosen


def read_values(path):
    """Figures of one signoff sim run, by row name."""
    if not os.path.isfile(path):
        raise CrossedError(f"{path}: no such file")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise CrossedError(f"{path}: not a values table")
        for number, record in enumerate(reader, 2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise CrossedError(f"{path}:{number}: '{record['value']}' is not a number") from None
            if value != value:
                raise CrossedError(f"{path}:{number}: value is not a number")
            values.setdefault(record["row"], []).append((record["where"], value, record["netlist"]))
    return values


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']}{unit}"
    if "min" in row:
        return f"at least {row['min']}{unit}"
    return f"at most {row['max']}{unit}"


def margin(row, value):
    """Distance inside the nearer bound, negative outside it."""
    distances = []
    if "min" in row:
        distances.append(value - row["min"])
    if "max" in row:
        distances.append(row["max"] - value)
    return min(distances)


def meets(row, value):
    return margin(row, value) >= 0


def worst(row, values):
    return min(values, key=lambda value: margin(row, value))


def reasons(log_path):
    """Why signoff measured no value, by row name."""
    found = {}
    if not os.path.isfile(log_path):
        return found
    with open(log_path, errors="replace") as handle:
        for line in handle:
            if line.startswith("row ") and ", not measured:" in line:
                name, reason = line[4:].split(", not measured:", 1)
                found[name.strip()] = reason.strip()
    return found


def schematic_cells(log_path):
    """Cells that signoff simulated from their schematics, as its summary names them."""
    if not os.path.isfile(log_path):
        return ""
    with open(log_path, errors="replace") as handle:
        for line in handle:
            if line.startswith("Not a sign-off. Schematic of "):
                return line[len("Not a sign-off. Schematic of "):].split(";", 1)[0].strip()
    return ""


def where_matches(where, corner, settings):
    """True when signoff's place of a value names this corner, supply and temperature."""
    words = where.split()
    if not words or words[0] != corner:
        return False
    found = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    for name, value in settings.items():
        try:
            if name not in found or float(found[name]) != float(value):
                return False
        except ValueError:
            return False
    return True


def judge(block, crossing, rows, values, corner, settings, notes, schematic=""):
    """Table lines of one run, and whether every row has its figure."""
    key, label = crossing
    lines = []
    complete = True
    for row in rows:
        entries = [entry for entry in values.get(row["name"], [])
                   if where_matches(entry[0], corner, settings)]
        figure = row["figure"].split(".", 1)[1]
        line = {"block": block, "crossing": label, "key": key, "row": row["name"], "figure": figure,
                "limit": limit_text(row), "value": "", "netlist": "", "status": ""}
        if not entries:
            complete = False
            line["status"] = "no figure: " + notes.get(row["name"], "no value at this crossing")
            lines.append(line)
            continue

        # judge the worst of the values that the bench printed under one name
        value = worst(row, [entry[1] for entry in entries])
        line["value"] = f"{value:.4g}"
        if len(entries) > 1:
            line["value"] += f" (worst of {len(entries)})"
        kinds = {entry[2] for entry in entries}
        line["netlist"] = NETLISTS.get(kinds.pop(), "unknown") if len(kinds) == 1 else "mixed"
        if line["netlist"] == "schematic" and schematic:
            line["netlist"] = f"schematic of {schematic}"
        line["status"] = "met" if meets(row, value) else "missed"
        if row.get("stretch"):
            line["status"] += " (stretch)"
        lines.append(line)
    if not rows:
        complete = False
        lines.append({"block": block, "crossing": label, "key": key, "row": "", "figure": "",
                      "limit": "", "value": "", "netlist": "", "status": "no figure: the bench has no row"})
    return lines, complete


def run_folder(runs, bench, crossing_key):
    return os.path.join(runs, f"{bench}-{crossing_key}")


def simulate(config, bench, corner, settings, folder):
    """One signoff sim run, its output kept beside its folder."""
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "-j", "1",
               "--out", folder]
    for name, value in settings.items():
        command += ["--at", f"{name}={value}"]
    # clear the folder first, because a run that stops early leaves an older table in place
    if os.path.isdir(folder):
        shutil.rmtree(folder)
    place = " ".join([corner] + [f"{name}={value}" for name, value in settings.items()])
    start = time.time()
    print(f"crossed: start {bench} at {place}", flush=True)
    with open(folder + ".log", "w") as log:
        status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode
    print(f"crossed: done {bench} at {place}, exit {status}, {time.time() - start:.0f} s", flush=True)
    return status


def tabulate(runs, benches, crossings):
    lines = []
    complete = True
    for block, config, bench in benches:
        try:
            rows = bench_rows(read_config(config), bench)
        except CrossedError as error:
            rows = []
            print(f"crossed: error: {error}")
        for key, label, corner, settings in crossings:
            folder = run_folder(runs, bench, key)
            try:
                values = read_values(os.path.join(folder, "spec", "values.csv"))
            except CrossedError as error:
                print(f"crossed: error: {error}")
                values = {}
            notes = reasons(folder + ".log")
            schematic = schematic_cells(folder + ".log")
            run_lines, run_complete = judge(block, (key, label), rows, values, corner, settings, notes,
                                            schematic)
            lines += run_lines
            complete = complete and run_complete
    return lines, complete


def markdown(lines):
    table = ["| Block | Crossing | Row | Figure | Value | Limit | Netlist | Status |",
             "|---|---|---|---|---|---|---|---|"]
    for line in lines:
        table.append(f"| {line['block']} | {line['crossing']} | {line['row']} | {line['figure']} | "
                     f"{line['value']} | {line['limit']} | {line['netlist']} | {line['status']} |")
    return "\n".join(table) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Run each block's shortest bench at crossed corners.")
    parser.add_argument("--runs", default="build/crossed", help="folder for every run's own folder")
    parser.add_argument("--jobs", type=int, default=2, choices=[1, 2], help="simulations at once")
    parser.add_argument("--no-run", action="store_true", help="tabulate the runs already in --runs")
    args = parser.parse_args()

    # run every bench at every crossing
    os.makedirs(args.runs, exist_ok=True)
    if not args.no_run:
        jobs = []
        for block, config, bench in BENCHES:
            for key, label, corner, settings in CROSSINGS:
                jobs.append((config, bench, corner, settings, run_folder(args.runs, bench, key)))
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            list(pool.map(lambda job: simulate(*job), jobs))

    # judge and print
    lines, complete = tabulate(args.runs, BENCHES, CROSSINGS)
    table = markdown(lines)
    with open(os.path.join(args.runs, "table.md"), "w") as handle:
        handle.write(table)
    print(table, end="")
    missed = sum(1 for line in lines if line["status"].startswith("missed"))
    missing = sum(1 for line in lines if line["status"].startswith("no figure"))
    print(f"crossed: {len(lines)} figures, {missed} missed, {missing} without a figure; "
          f"table in {os.path.join(args.runs, 'table.md')}")
    if not complete:
        print("crossed: error: some runs gave no figure")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

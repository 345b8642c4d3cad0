#!/usr/bin/env python3
# Two-tone windows at tt

import argparse
import os
import re
import shlex
import shutil
import signal
import subprocess
import sys
import time
import tomllib

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import tones_bench  # noqa: E402
import waves  # noqa: E402

SCRIPT = "demo"
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TONES = os.path.join(ROOT, "scripts", "tones.py")
CONFIG = "signoff/hodra.toml"
BENCH = "tones"
CORNER = "tt"
TT_SUPPLY = 1.8

# A progress line a minute, and a stop after 45 minutes without an end.
POLL_SECONDS = 10.0
POLLS_PER_LINE = 6
POLL_LIMIT = 270

FIGURE = re.compile(r"^(\w+) = (\S+)$")
ERROR_WORD = re.compile(r"\berror\b", re.I)
KIT_NEED = "It must name the folder that holds sky130A."


def check_kit():
    """Stop before any simulation unless PDK_ROOT holds sky130A."""
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise waves.InputError(f"PDK_ROOT is not set. {KIT_NEED}")
    if not os.path.isdir(os.path.join(root, "sky130A")):
        raise waves.InputError(f"PDK_ROOT is {root}, which holds no sky130A. {KIT_NEED}")


def shown(path):
    """A path under the project's root as it is typed there, any other in full."""
    if path.startswith(ROOT + os.sep):
        return os.path.relpath(path, ROOT)
    return path


def minutes_text(seconds):
    minutes = round(seconds / 60)
    return "1 minute" if minutes == 1 else f"{minutes} minutes"


def bench_roles(config, bench=BENCH):
    """Window roles of the tones bench's own script, so the demo and the bench agree."""
    try:
        with open(config, "rb") as handle:
            settings = tomllib.load(handle)
    except FileNotFoundError:
        raise waves.InputError(f"{config}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise waves.InputError(f"{config}: {error}") from None
    entries = [entry for entry in settings.get("bench", []) if entry.get("name") == bench]
    if len(entries) != 1:
        raise waves.InputError(f"{config}: {len(entries)} benches named {bench}, one expected")
    words = shlex.split(entries[0].get("command", ""))
    if not any(word.endswith("scripts/tones_bench.py") for word in words):
        raise waves.InputError(f"{config}: the {bench} bench does not run scripts/tones_bench.py")
    roles = tones_bench.ROLES
    return ["--gain-zero", str(roles["gain_zero"]), "--gain-dc", str(roles["gain_dc"]),
            "--zero", str(roles["zero"]), "--tones", ",".join(str(k) for k in roles["tones"])]


def model_figures(log_path, windows):
    """The model's window values and agreement from the bench's log, labelled as the model's there."""
    if not os.path.isfile(log_path):
        raise waves.InputError(f"{log_path}: no such file")
    figures = {}
    with open(log_path, errors="replace") as handle:
        for line in handle:
            match = FIGURE.match(line.strip())
            if match and match.group(1).startswith("model_"):
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise waves.InputError(f"{log_path}: {match.group(1)} is not a number") from None
    needed = [f"model_window{k}_v" for k in windows] + ["model_error_pct"]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise waves.InputError(f"{log_path}: no {', '.join(missing)}")
    return [figures[f"model_window{k}_v"] for k in windows], figures["model_error_pct"]


def simulate(command, log_path, poll_seconds=POLL_SECONDS, polls_per_line=POLLS_PER_LINE, poll_limit=POLL_LIMIT):
    """Run command with its output in log_path, print progress, and return its exit status."""
    started = time.monotonic()
    with open(log_path, "w") as log:
        try:
            process = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT,
                                       stdin=subprocess.DEVNULL, start_new_session=True)
        except OSError as error:
            raise waves.InputError(f"cannot run {command[0]}: {error.strerror}") from None

        # Stop the simulation's session on every exit, because Ctrl-C at the terminal does not reach it
        try:
            for poll in range(1, poll_limit + 1):
                try:
                    return process.wait(timeout=poll_seconds)
                except subprocess.TimeoutExpired:
                    if poll % polls_per_line == 0:
                        elapsed = minutes_text(time.monotonic() - started)
                        waves.progress(SCRIPT, f"simulation running for {elapsed}")
        finally:
            if process.poll() is None:
                stop(process)
    name = " ".join([os.path.basename(command[0])] + command[1:2])
    limit = minutes_text(poll_seconds * poll_limit)
    raise waves.InputError(f"{name} did not end within {limit} and was stopped")


def stop(process):
    os.killpg(process.pid, signal.SIGTERM)
    try:
        process.wait(timeout=30)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.wait()


def console_lines(log_path, failed):
    """signoff's rows and errors, and the last line of a failed run.

    Its figure lines, notes and traceback frames stay in the log only.
    """
    with open(log_path, errors="replace") as handle:
        lines = [line.rstrip() for line in handle if line.strip()]
    chosen = [line for line in lines
              if not line[0].isspace() and (line.startswith("row ") or ERROR_WORD.search(line))]
    if failed and lines and lines[-1] not in chosen:
        chosen.append(lines[-1])
    return chosen


def require_text(path):
    """Refuse a record that is not UTF-8 text, on which tones.py would stop with a traceback."""
    try:
        with open(path, "rb") as handle:
            handle.read().decode()
    except FileNotFoundError:
        raise waves.InputError(f"{path}: no such file") from None
    except UnicodeDecodeError as error:
        raise waves.InputError(f"{path}: byte {error.start} is not UTF-8 text") from None


def measure(record, roles, vdd):
    """Run the bench's own script on the record and return its figures."""
    require_text(record)
    result = subprocess.run([sys.executable, TONES, "--waves", record, "--vdd", str(vdd), *roles],
                            cwd=ROOT, capture_output=True, text=True, errors="replace")
    if result.returncode != 0:
        lines = result.stderr.strip().splitlines()
        last = lines[-1] if lines else "no message"
        if last.startswith("tones: error: "):
            raise waves.InputError(last[len("tones: error: "):])
        raise waves.InputError(f"tones.py stopped on {record} with exit status {result.returncode} ({last})")
    figures = {}
    for line in result.stdout.splitlines():
        if line.startswith("tones: "):
            print(line, flush=True)
            continue
        match = FIGURE.match(line)
        if not match:
            raise waves.InputError(f"tones.py printed a line that is not a figure: {line!r}")
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise waves.InputError(f"tones.py printed {line!r}, which holds no number") from None
    return figures


def window_table(figures, roles):
    """Rows of window, measured, ideal and error in volts, the error taken after the zero window."""
    tone_windows = tones_option(roles)
    needed = ["zero_window_v", "error_pct"]
    needed += [f"window{k}{suffix}" for k in tone_windows for suffix in ("_v", "_ideal_v")]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise waves.InputError(f"tones.py gave no {', '.join(missing)}")
    zero = figures["zero_window_v"]
    rows = []
    for k in tone_windows:
        measured = figures[f"window{k}_v"]
        ideal = figures[f"window{k}_ideal_v"]
        rows.append((k, measured, ideal, measured - zero - ideal))
    return rows


def tones_option(roles):
    if "--tones" not in roles or roles.index("--tones") + 1 >= len(roles):
        raise waves.InputError("the tones bench names no tone windows")
    text = roles[roles.index("--tones") + 1]
    try:
        return [int(item) for item in text.split(",")]
    except ValueError:
        raise waves.InputError(f"tone windows '{text}' are not a list of numbers") from None


def print_table(rows, zero, error_pct, model=None):
    """One row a tone window, in the plot's terms: measured less the zero window, ideal, error."""
    print(f"zero window = {zero * 1e3:.3f} mV, subtracted from every measured window")
    head = "| Window | Measured less zero (mV) | Ideal (mV) | Error (mV) |"
    rule = "|---|---|---|---|"
    if model is not None:
        head += " Model less measured (mV) |"
        rule += "---|"
    print(head)
    print(rule)
    for index, (k, measured, ideal, error) in enumerate(rows):
        line = f"| {k} | {(measured - zero) * 1e3:.3f} | {ideal * 1e3:.3f} | {error * 1e3:+.3f} |"
        if model is not None:
            line += f" {(model[index] - measured) * 1e3:+.3f} |"
        print(line)
    print(f"two-tone error = {error_pct:.4g} % of the ideal rms")


def plot(rows, zero, error_pct, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    windows = np.array([row[0] for row in rows])
    measured = np.array([row[1] - zero for row in rows]) * 1e3
    ideal = np.array([row[2] for row in rows]) * 1e3
    error = np.array([row[3] for row in rows]) * 1e3

    # Windows and ideals side by side, errors below
    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(7, 6), sharex=True,
                                            gridspec_kw={"height_ratios": [3, 1]})
    width = 0.38
    top.bar(windows - width / 2, ideal, width, label="ideal", color="tab:gray")
    top.bar(windows + width / 2, measured, width, label="measured less zero window", color="tab:blue")
    top.axhline(0, color="black", linewidth=0.8)
    top.set_ylabel("window output (mV)")
    top.set_title(f"Two-tone windows at {CORNER}, error {error_pct:.3g} % of the ideal rms")
    top.legend()
    bottom.bar(windows, error, 0.5, color="tab:red")
    bottom.axhline(0, color="black", linewidth=0.8)
    bottom.set_ylabel("error (mV)")
    bottom.set_xlabel("window")
    bottom.set_xticks(windows)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


def keep(fresh, out, partial, image):
    """Put the fresh record, its log and the plot in place of the last ones."""
    # Hold off Ctrl-C and SIGTERM while the files move, so that a record is never left half replaced
    held = signal.pthread_sigmask(signal.SIG_BLOCK, {signal.SIGINT, signal.SIGTERM})
    try:
        if fresh is not None:
            last = os.path.join(out, "signoff")
            if os.path.isdir(last):
                os.rename(last, os.path.join(fresh, "replaced"))
            os.rename(os.path.join(fresh, "signoff"), last)
            os.replace(os.path.join(fresh, "signoff.log"), os.path.join(out, "signoff.log"))
        os.replace(partial, image)
    finally:
        signal.pthread_sigmask(signal.SIG_SETMASK, held)
    if fresh is not None:
        shutil.rmtree(fresh)


def interrupt(number, frame):
    raise KeyboardInterrupt


def main(argv=None):
    parser = argparse.ArgumentParser(prog="demo.py", description="Two-tone windows of the channel at tt.")
    parser.add_argument("--config", default=CONFIG, help="sign-off configuration with the tones bench")
    parser.add_argument("--out", default="build/demo", help="folder for the record, its log and the plot")
    parser.add_argument("--record", help="judge this wrdata record and run no simulation")
    parser.add_argument("--vdd", type=float, default=TT_SUPPLY, help="supply of the record, for logic levels")
    args = parser.parse_args(argv)
    out = os.path.abspath(args.out)
    record = os.path.abspath(args.record) if args.record else None
    model = None
    fresh = None
    os.chdir(ROOT)

    # Treat SIGTERM as Ctrl-C, so that a demo stopped from outside still stops its simulation
    signal.signal(signal.SIGTERM, interrupt)

    try:
        if record is None:
            check_kit()
        roles = bench_roles(args.config)
        os.makedirs(out, exist_ok=True)
        image = os.path.join(out, "windows.png")

        # Simulate the tones bench into a fresh folder
        # The last record stays in out/signoff until this run has given its table and plot.
        if record is None:
            fresh = os.path.join(out, "run")
            shutil.rmtree(fresh, ignore_errors=True)
            os.makedirs(fresh)
            log_path = os.path.join(fresh, "signoff.log")
            command = ["signoff", "sim", args.config, BENCH, "--corner", CORNER,
                       "--out", shown(os.path.join(fresh, "signoff"))]
            limit = minutes_text(POLL_SECONDS * POLL_LIMIT)
            waves.progress(SCRIPT, f"simulation started: {' '.join(command)} "
                                   f"(at {CORNER}, stopped after {limit})")
            started = time.monotonic()
            status = simulate(command, log_path)
            waves.progress(SCRIPT, f"simulation ended after {minutes_text(time.monotonic() - started)}, "
                                   f"with its whole output in {shown(log_path)}")
            for line in console_lines(log_path, status != 0):
                print(line, flush=True)
            if status != 0:
                raise waves.InputError(f"signoff sim exited with status {status} (see {shown(log_path)})")
            bench_folder = os.path.join(fresh, "signoff", "spec", BENCH, CORNER)
            record = os.path.join(bench_folder, "waves.txt")
            model, model_error = model_figures(os.path.join(bench_folder, "command.log"), tones_option(roles))

        # Judge the window record
        waves.progress(SCRIPT, f"measuring {shown(record)}")
        figures = measure(record, roles, args.vdd)
        rows = window_table(figures, roles)
        print_table(rows, figures["zero_window_v"], figures["error_pct"], model)
        if model is not None:
            print(f"model against transistors = {model_error:.4g} % of the measured rms (model from block runs)")

        # Plot the windows against their ideal
        partial = os.path.join(out, "windows.partial.png")
        plot(rows, figures["zero_window_v"], figures["error_pct"], partial)

        # Replace the last record and plot
        keep(fresh, out, partial, image)
        if fresh is not None:
            kept = os.path.join(out, "signoff", "spec", BENCH, CORNER, "waves.txt")
            log_path = os.path.join(out, "signoff.log")
            waves.progress(SCRIPT, f"record kept in {shown(kept)}, its log in {shown(log_path)}")
        waves.progress(SCRIPT, f"plot written to {shown(image)}")
    except waves.InputError as error:
        waves.fail(SCRIPT, str(error))
    except OSError as error:
        waves.fail(SCRIPT, f"{error.filename}: {error.strerror}" if error.filename else str(error))
    except KeyboardInterrupt:
        print(f"{SCRIPT}: interrupted, so the last record and plot were kept", file=sys.stderr)
        sys.exit(130)
    waves.progress(SCRIPT, "done")


if __name__ == "__main__":
    main()

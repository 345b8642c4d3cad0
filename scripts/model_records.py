#!/usr/bin/env python3
# Long model records: DC transfer and two-tone windows

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model  # noqa: E402
import waves  # noqa: E402

SCRIPT = "model_records"

FULL_SCALE_INPUT = 0.08
TRANSFER_CHIPS = 127
TONE_CHIPS = 63
TONE_MEMBER = 2
TONE_AMPLITUDE = 0.2
TONE_FREQUENCIES = (3.1e3, 11.7e3)
DC_INPUT = 0.02


def source_label(noise, seed):
    return f"noise on, seed {seed} ({model.NOISE_LABEL})" if noise else "noise off"


def check_codes(offset_code, gain_code):
    if not 0 <= offset_code <= 31:
        raise waves.InputError(f"offset code {offset_code} is not from 0 to 31")
    if not 0 <= gain_code <= 15:
        raise waves.InputError(f"gain code {gain_code} is not from 0 to 15")


# DC transfer

def transfer(parameters, offset_code, gain_code, points=33, seed=1, noise=True, folder=None):
    """Frozen 127-chip windows against DC input from -80 to +80 mV."""
    check_codes(offset_code, gain_code)
    if points < 3:
        raise waves.InputError("the transfer needs at least three input levels")
    levels = np.linspace(-FULL_SCALE_INPUT, FULL_SCALE_INPUT, points)
    windows = [model.Window(TRANSFER_CHIPS, True, 0, offset_code, gain_code, level) for level in levels]
    rows = model.simulate(parameters, model.Record(windows), seed=seed, noise=noise, folder=folder)
    values = rows["vout"]

    # Fit the best straight line
    slope, intercept = np.polyfit(levels, values, 1)
    fit = slope * levels + intercept
    full_scale = (values[-1] - values[0]) / 2
    if not full_scale > 0:
        raise waves.InputError(f"the window at +80 mV ({values[-1]:.4g} V) is not above the one at -80 mV "
                               f"({values[0]:.4g} V)")
    deviation = 100 * (values - fit) / full_scale
    worst = int(np.argmax(np.abs(deviation)))
    integration = (TRANSFER_CHIPS - 0.5) * model.CHIP
    return {"levels": levels, "values": values, "fit": fit, "deviation": deviation,
            "full_scale_pos": values[-1], "full_scale_neg": values[0],
            "gain": slope / integration, "worst": worst}


# Two tones

def tone_input(record, start):
    after = record.time - start
    tones = sum(np.sin(2 * np.pi * frequency * after) for frequency in TONE_FREQUENCIES)
    return record.level + np.where(after >= 0, TONE_AMPLITUDE * tones, 0.0)


def two_tone(parameters, offset_code, gain_code, count=64, seed=1, noise=True, folder=None):
    """Frozen zero and 20 mV windows for the gain, a running zero window, then the tone windows."""
    check_codes(offset_code, gain_code)
    if count < 2:
        raise waves.InputError("the two-tone record needs at least two tone windows")
    frozen = [model.Window(TONE_CHIPS, True, TONE_MEMBER, offset_code, gain_code, level) for level in (0.0, DC_INPUT)]
    running = [model.Window(TONE_CHIPS, False, TONE_MEMBER, offset_code, gain_code)] * (1 + count)
    record = model.Record(frozen + running)

    # Tones start at the capture that ends the running zero window
    vin = tone_input(record, record.captures[2])
    rows = model.simulate(parameters, record, vin, seed=seed, noise=noise, folder=folder)
    values, integrals = rows["vout"], rows["weighted_input"]

    # Gain from the frozen pair, then the error of each tone window
    gain = (values[1] - values[0]) / (integrals[1] - integrals[0])
    zero = values[2]
    ideal = gain * integrals[3:]
    error = values[3:] - zero - ideal
    rms_ideal = np.sqrt(np.mean(ideal ** 2))
    if not rms_ideal > 0:
        raise waves.InputError("the tone windows have no ideal signal")
    return {"windows": rows["window"][3:].astype(int), "times": rows["time"][3:], "values": values[3:],
            "ideal": ideal, "error": error, "gain": gain, "zero": zero,
            "error_pct": 100 * np.sqrt(np.mean(error ** 2)) / rms_ideal}


# Files

def write_csv(path, comment, header, columns):
    with open(path, "w") as handle:
        handle.write(f"# {comment}\n")
        handle.write(",".join(header) + "\n")
        for row in zip(*columns):
            handle.write(",".join(f"{value:.9g}" for value in row) + "\n")


def plot_transfer(path, result, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    upper.plot(1e3 * result["levels"], result["values"], "o", markersize=3, label="model window")
    upper.plot(1e3 * result["levels"], result["fit"], "-", linewidth=0.8, label="best straight line")
    upper.set_ylabel("window (V)")
    upper.legend(fontsize=8)
    upper.set_title(title, fontsize=9)
    lower.plot(1e3 * result["levels"], result["deviation"], "o-", markersize=3)
    lower.set_xlabel("DC input (mV differential)")
    lower.set_ylabel("deviation (% of FS)")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def plot_tones(path, result, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.5))
    axes.plot(result["windows"], result["ideal"], "o", markersize=4, fillstyle="none", label="ideal")
    axes.plot(result["windows"], result["values"] - result["zero"], ".", markersize=4,
              label="model, less zero window")
    axes.set_xlabel("window")
    axes.set_ylabel("window output (V)")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Long records of the channel's real-number model")
    parser.add_argument("--params", required=True, help="model parameter file")
    parser.add_argument("--out", required=True, help="folder for the CSV files and plots")
    parser.add_argument("--label", required=True, help="name of the parameter set, used in file names")
    parser.add_argument("--offset-code", type=int, required=True)
    parser.add_argument("--gain-code", type=int, required=True)
    parser.add_argument("--noise", choices=["on", "off"], default="on", help="estimated noise (default on)")
    parser.add_argument("--seed", type=int, default=1, help="noise seed (default 1)")
    parser.add_argument("--points", type=int, default=33, help="DC input levels (default 33)")
    parser.add_argument("--tone-windows", type=int, default=64, help="two-tone windows (default 64)")
    args = parser.parse_args()
    noise = args.noise == "on"

    try:
        if not os.path.isfile(args.params):
            raise waves.InputError(f"{args.params}: no such parameter file")
        os.makedirs(args.out, exist_ok=True)
        codes = f"offset code {args.offset_code}, gain code {args.gain_code}"
        waves.progress(SCRIPT, f"{args.label}: {codes}, {source_label(noise, args.seed)}")

        # Run the DC transfer
        waves.progress(SCRIPT, f"DC transfer, {args.points} levels from -80 to +80 mV, N = {TRANSFER_CHIPS}, frozen")
        result = transfer(args.params, args.offset_code, args.gain_code, args.points, args.seed, noise, args.out)
        waves.report("model_full_scale_pos_v", result["full_scale_pos"])
        waves.report("model_full_scale_neg_v", result["full_scale_neg"])
        waves.report("model_transfer_gain_per_s", result["gain"])
        waves.report("model_transfer_gain_error_pct", 100 * (result["gain"] / model.NOMINAL_GAIN - 1))
        waves.report("model_nonlinearity_pct_fs", abs(result["deviation"][result["worst"]]))
        waves.progress(SCRIPT, f"worst deviation at {1e3 * result['levels'][result['worst']]:+.1f} mV")
        stem = os.path.join(args.out, f"{args.label}_model_transfer")
        write_csv(stem + ".csv", f"model DC transfer, {args.label}, {codes}, {source_label(noise, args.seed)}",
                  ["input_v", "model_window_v", "fit_v", "deviation_pct_fs"],
                  [result["levels"], result["values"], result["fit"], result["deviation"]])
        plot_transfer(stem + ".png", result, f"Model DC transfer, {args.label}, N = {TRANSFER_CHIPS}, frozen")

        # Run the two-tone record
        waves.progress(SCRIPT, f"two tones, {args.tone_windows} windows, N = {TONE_CHIPS}, member {TONE_MEMBER}")
        result = two_tone(args.params, args.offset_code, args.gain_code, args.tone_windows, args.seed, noise,
                          args.out)
        waves.report("model_tone_gain_per_s", result["gain"])
        waves.report("model_zero_window_mv", 1e3 * result["zero"])
        waves.report("model_two_tone_error_pct", result["error_pct"])
        stem = os.path.join(args.out, f"{args.label}_model_two_tone")
        write_csv(stem + ".csv", f"model two-tone windows, {args.label}, {codes}, {source_label(noise, args.seed)}",
                  ["window", "capture_s", "model_window_v", "ideal_v", "error_v"],
                  [result["windows"], result["times"], result["values"], result["ideal"], result["error"]])
        plot_tones(stem + ".png", result, f"Model two-tone windows, {args.label}, "
                   f"error {result['error_pct']:.3g}% of the ideal rms")
        waves.progress(SCRIPT, f"wrote {args.label}_model_transfer and {args.label}_model_two_tone (.csv, .png) "
                       f"in {args.out}")
    except (waves.InputError, model.ModelError) as error:
        waves.fail(SCRIPT, str(error))


if __name__ == "__main__":
    main()

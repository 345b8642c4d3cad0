#!/usr/bin/env python3
# OTA secant gain and full-scale window error

import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_params  # noqa: E402
import waves  # noqa: E402

SCRIPT = "ota_swing"
BOLTZMANN_OVER_Q = 8.617333e-5
LEVELS = model_params.SWING_LEVELS
CASCODES = ["nmos_cascode_outn_vds", "nmos_cascode_outp_vds", "pmos_cascode_outn_vds", "pmos_cascode_outp_vds"]


def read_log(path):
    names = ["held_error_rest", "temperature_c"]
    names += [f"{name}_{k}" for k in range(len(LEVELS)) for name in ["held_out", "held_error"] + CASCODES]
    return model_params.log_figures(path, names)


def window_error(outputs, gains, window_us, rc_us):
    """Relative error of a DC window that ramps from 0 to the last of outputs (one sign).

    The capacitor integrates (vin - v/A(v))/RC, so the leak over a ramp to Vfs in T is
    (T/RC) (1/Vfs^2) integral of v/A(v) dv, and the output falls short of the capacitor's
    voltage by a further Vfs/A(Vfs). A constant A gives (1 + T/2RC)/A.
    """
    points = sorted(zip(outputs, gains))
    if points[0][0] <= 0:
        raise waves.InputError("held outputs of one sign must all be above zero")
    integral, last_v, last_f = 0.0, 0.0, 0.0
    for v, gain in points:
        f = v / gain
        integral += (f + last_f) / 2 * (v - last_v)
        last_v, last_f = v, f
    full_scale, gain_at_full_scale = points[-1]
    return 1 / gain_at_full_scale + window_us / rc_us * integral / full_scale ** 2


def measure(values, window_us, rc_us):
    gains = model_params.swing_gains(values, SCRIPT)
    gain = [gains[f"swing_gain_{k}"] for k in range(len(LEVELS))]
    out = [values[f"held_out_{k}"] for k in range(len(LEVELS))]
    for k, level in enumerate(LEVELS):
        waves.progress(SCRIPT, f"held at {level:+.1f} V: output {out[k]:+.4f} V, secant gain "
                               f"{20 * math.log10(gain[k]):.2f} dB")
    figures = {"secant_gain_db": 20 * math.log10(min(gain))}

    # window error of each sign
    positive = [k for k, level in enumerate(LEVELS) if level > 0]
    negative = [k for k, level in enumerate(LEVELS) if level < 0]
    figures["window_error_positive_pct"] = 100 * window_error([out[k] for k in positive], [gain[k] for k in positive],
                                                              window_us, rc_us)
    figures["window_error_negative_pct"] = 100 * window_error([-out[k] for k in negative], [gain[k] for k in negative],
                                                              window_us, rc_us)
    figures["window_error_pct"] = max(figures["window_error_positive_pct"], figures["window_error_negative_pct"])

    # cascode Vds at both full-scale levels, in kT/q
    thermal = BOLTZMANN_OVER_Q * (values["temperature_c"] + 273.15)
    top, bottom = LEVELS.index(max(LEVELS)), LEVELS.index(min(LEVELS))
    for k in (top, bottom):
        vds = [values[f"{name}_{k}"] for name in CASCODES]
        if min(vds) <= 0:
            raise waves.InputError(f"a cascode's Vds at {LEVELS[k]:+.1f} V is not positive, so the node voltages "
                                   "are garbled")
        waves.progress(SCRIPT, f"held at {LEVELS[k]:+.1f} V, cascode Vds in kT/q ({1000 * thermal:.2f} mV): "
                       + ", ".join(f"{name.replace('_vds', '')} {value / thermal:.2f}"
                                   for name, value in zip(CASCODES, vds)))
    low_side = [values[f"nmos_cascode_outn_vds_{top}"], values[f"nmos_cascode_outp_vds_{bottom}"]]
    high_side = [values[f"pmos_cascode_outp_vds_{top}"], values[f"pmos_cascode_outn_vds_{bottom}"]]
    figures["nmos_cascode_low_vds_kt"] = min(low_side) / thermal
    figures["pmos_cascode_high_vds_kt"] = min(high_side) / thermal
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ota_swing.py", description="OTA secant gain and full-scale window error.")
    parser.add_argument("--log", help="the deck's output (default: $SIGNOFF_DIR/run.log)")
    parser.add_argument("--window-us", type=float, required=True, help="integrating time of a full-scale window")
    parser.add_argument("--rc-us", type=float, required=True, help="trimmed R C that the error is judged at")
    args = parser.parse_args(argv)
    try:
        if not (args.window_us > 0 and args.rc_us > 0):
            raise waves.InputError("--window-us and --rc-us must be positive")
        path = waves.default_path(args.log, "run.log")
        waves.progress(SCRIPT, f"reading {path}")
        figures = measure(read_log(path), args.window_us, args.rc_us)
        for name, value in figures.items():
            waves.report(name, value)
    except waves.InputError as error:
        waves.fail(SCRIPT, str(error))


if __name__ == "__main__":
    main()

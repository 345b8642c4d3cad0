#!/usr/bin/env python3
# Start-up time and first window

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waves  # noqa: E402

SCRIPT = "startup"
BAND_V = 0.010
QUARTER_LIMIT_S = 1.5 / 256e3
FULL_SCALE_V = 1.6


def reset_quarters(time, high):
    """Samples inside the sequence's reset quarters, leaving out the long reset while rst_n is low."""
    quarters = np.zeros_like(high)
    edges = np.diff(high.astype(int))
    starts = list(np.nonzero(edges == 1)[0] + 1)
    ends = list(np.nonzero(edges == -1)[0] + 1)
    if high[0]:
        starts.insert(0, 0)
    if high[-1]:
        ends.append(len(high))
    for first, stop in zip(starts, ends):
        if time[stop - 1] - time[first] < QUARTER_LIMIT_S:
            quarters[first:stop] = True
    return quarters


def ready_time(time, vcm_out, vcm, path, in_reset):
    """Time after which the output common mode stays within BAND_V of vcm outside the reset quarters.

    Each reset collapses the window's differential output within a fraction of a microsecond, and the
    common mode dips while it does, so samples with reset asserted are left out.
    """
    deviation = np.where(in_reset, 0.0, np.abs(vcm_out - vcm))
    outside = np.nonzero(deviation > BAND_V)[0]
    if outside.size == 0:
        return time[0]
    last = outside[-1]
    if last == len(time) - 1:
        raise waves.InputError(f"{path}: the output common mode is {deviation[-1] * 1e3:.1f} mV "
                               f"from vcm at the end of the record")
    fraction = (deviation[last] - BAND_V) / (deviation[last] - deviation[last + 1])
    return time[last] + fraction * (time[last + 1] - time[last])


def measure(args):
    vdd = waves.supply(args.vdd)
    path = waves.default_path(args.waves, "waves.txt")
    waves.progress(SCRIPT, f"reading {path}")
    table = waves.read_table(path)
    record = waves.Windows(table, path, vdd)
    vcm_out, reset = waves.require(table, ["vcm_out", "reset"], path)
    in_reset = reset_quarters(record.time, reset > vdd / 2)
    waves.progress(SCRIPT, f"{record.count()} windows captured")
    if record.count() < 3:
        raise waves.InputError(f"{path}: {record.count()} windows captured, three are needed")

    # Same input in the first and third windows
    length = record.capture(3) - record.capture(2)
    first_input = record.span_ideal(record.capture(1) - length, record.capture(1))
    third_input = record.ideal(3)
    if abs(first_input - third_input) > 0.01 * max(abs(first_input), abs(third_input)) + 1e-9:
        raise waves.InputError("the first and third windows see different inputs")

    # Compare the first window with the third
    first = record.value(1)
    third = record.value(3)
    mismatch = abs(first - third)
    waves.report("first_window_v", first)
    waves.report("third_window_v", third)
    waves.report("first_window_mismatch_mv", mismatch * 1e3)
    if mismatch > 0.01 * FULL_SCALE_V:
        raise waves.InputError(f"the first window is {mismatch * 1e3:.2f} mV from the third "
                               f"(limit {0.01 * FULL_SCALE_V * 1e3:.0f} mV), so no start-up time is given")

    ready = ready_time(record.time, vcm_out, args.vcm, path, in_reset)
    waves.report("ready_us", 1e6 * ready)

    # Report the common-mode dip of the reset quarters after start-up
    later = in_reset & (record.time > ready)
    if not later.any():
        raise waves.InputError(f"{path}: no reset quarter of the sequence after the start-up time")
    waves.report("reset_cm_dip_mv", 1e3 * float(np.max(np.abs(vcm_out[later] - args.vcm))))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="startup.py", description="Start-up time of the channel.")
    waves.add_record_options(parser)
    parser.add_argument("--vcm", type=float, default=0.8, help="output common-mode target in V")
    args = parser.parse_args(argv)
    try:
        measure(args)
    except waves.InputError as error:
        waves.fail(SCRIPT, str(error))


if __name__ == "__main__":
    main()

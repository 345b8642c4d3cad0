#!/usr/bin/env python3
# Noise share of each device and block

import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waves  # noqa: E402

SCRIPT = "noise_shares"
LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")
TOTAL = "onoise_spectrum"

# block of each top-level instance name, by prefix
BLOCKS = [("xota", "OTA"), ("xdac", "offset DAC"), ("xbias", "bias"), ("xres", "input resistors"),
          ("xbank", "gain bank"), ("xreset", "reset switches"),
          ("xcmfb", "CMFB switches"), ("xmix", "mixer"), ("rin", "source resistors")]


def read_densities(path):
    if not os.path.isfile(path):
        raise waves.InputError(f"{path}: no such file")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            match = LINE.match(line)
            if not match:
                raise waves.InputError(f"{path}:{number}: not a 'name = value' line")
            name, text = match.groups()
            try:
                value = float(text)
            except ValueError:
                raise waves.InputError(f"{path}:{number}: '{text}' is not a number") from None
            if value < 0 or value != value:
                raise waves.InputError(f"{path}:{number}: '{text}' is not a noise density")
            values[name] = value
    if TOTAL not in values:
        raise waves.InputError(f"{path}: no {TOTAL} line")
    return values


def device_totals(values):
    """Keep the noise of whole devices, dropping the parts that ngspice lists under each."""
    names = [name for name in values if name.startswith("onoise") and name != TOTAL]
    devices = {}
    for name in names:
        if any(name != other and (name.startswith(other + ".") or name.startswith(other + "_"))
               for other in names):
            continue
        devices[name] = values[name]
    return devices


def instance_of(name):
    """Device path without the noise prefix and the kit's inner model name."""
    path = re.sub(r"^onoise[._](?:[a-z]\.)?", "", name)
    return re.sub(r"\.(msky130\S*|rbody|rhead)$", "", path)


def block_of(instance):
    parts = instance.split(".")
    inner = parts[1] if len(parts) > 1 and parts[0] == "xint" else parts[0]
    for prefix, block in BLOCKS:
        if inner.startswith(prefix):
            return block
    return "other"


def shares(values):
    total = values[TOTAL]
    if total <= 0:
        raise waves.InputError("total output noise is zero")
    devices = device_totals(values)
    if not devices:
        raise waves.InputError("no device noise found")
    power = {}
    for name, density in devices.items():
        instance = instance_of(name)
        power[instance] = power.get(instance, 0.0) + density ** 2
    listed = sum(power.values())
    if abs(listed / total ** 2 - 1) > 0.02:
        raise waves.InputError(f"the devices add to {100 * listed / total ** 2:.1f}% of the total, "
                               "so the list is incomplete or garbled")
    share = {instance: 100 * value / total ** 2 for instance, value in power.items()}
    blocks = {}
    for instance, value in share.items():
        blocks[block_of(instance)] = blocks.get(block_of(instance), 0.0) + value
    return share, blocks


def main(argv=None):
    parser = argparse.ArgumentParser(prog="noise_shares.py", description="Noise share of each device and block.")
    parser.add_argument("--file", help="noise densities (default: $SIGNOFF_DIR/noise_devices.txt)")
    parser.add_argument("--top", type=int, default=12, help="devices to list")
    args = parser.parse_args(argv)
    try:
        path = waves.default_path(args.file, "noise_devices.txt")
        waves.progress(SCRIPT, f"reading {path}")
        share, blocks = shares(read_densities(path))
    except waves.InputError as error:
        waves.fail(SCRIPT, str(error))
    print("noise share by block, percent of output noise power:")
    for block, value in sorted(blocks.items(), key=lambda item: -item[1]):
        print(f"  {block:20s} {value:6.2f}")
    print(f"noise share of the {args.top} largest devices:")
    for instance, value in sorted(share.items(), key=lambda item: -item[1])[:args.top]:
        print(f"  {instance:40s} {value:6.2f}")


if __name__ == "__main__":
    main()

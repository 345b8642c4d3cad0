#!/usr/bin/env python3
# Long model records at one corner

import argparse
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model  # noqa: E402
import model_params  # noqa: E402
import trim  # noqa: E402
import waves  # noqa: E402

SCRIPT = "records_bench"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="records_bench.py", description="Long model records at one corner.")
    parser.add_argument("--temp", type=float, help="temperature of the block runs, in place of the corner's")
    parser.add_argument("--vdd", type=float, help="supply of the block runs, in place of the corner's")
    args = parser.parse_args(argv)
    point = None
    if (args.temp is None) != (args.vdd is None):
        waves.fail(SCRIPT, "--temp and --vdd go together")
    if args.temp is not None:
        point = (args.temp, args.vdd)
    try:
        folder, header, netlist = waves.environment()
        root = os.getcwd()
        corner = os.environ["SIGNOFF_CORNER"]
        model.ensure_built()

        # Trim the model at 27 C and 1.8 V, as production does
        waves.progress(SCRIPT, f"{corner}: trim codes from the model at 27 C, 1.8 V")
        codes = trim.model_codes(folder, header, netlist, root)
        waves.report("offset_code", codes.offset)
        waves.report("gain_code", codes.gain)

        # Parameters at the corner's own supply and temperature, or at the point asked for
        where = f"{point[1]:g} V and {point[0]:g} C" if point else "the corner's supply and temperature"
        waves.progress(SCRIPT, f"{corner}: block runs at {where}")
        parameters, cpu = model_params.measure(os.path.join(folder, "corner_blocks"), header, netlist, root,
                                               codes.gain, point=point)
        waves.report("corner_params_cpu_s", cpu)
        path = os.path.join(folder, "corner_params.txt")
        model_params.write(path, parameters, f"{corner} at {where}")

        # Linearity and the long two-tone record on the model
        label = f"{corner}, {point[1]:g} V, {point[0]:g} C" if point else corner
        command = [sys.executable, os.path.join(root, "scripts", "model_records.py"), "--params", path,
                   "--out", folder, "--label", label, "--offset-code", str(codes.offset),
                   "--gain-code", str(codes.gain)]
        waves.progress(SCRIPT, " ".join(command))
        if subprocess.run(command).returncode != 0:
            raise waves.InputError("the model records failed")
    except (waves.InputError, model.ModelError) as error:
        waves.fail(SCRIPT, str(error))


if __name__ == "__main__":
    main()

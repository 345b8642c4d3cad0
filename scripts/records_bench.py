#!/usr/bin/env python3
# Long model records at one corner

import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model  # noqa: E402
import model_params  # noqa: E402
import trim  # noqa: E402
import waves  # noqa: E402

SCRIPT = "records_bench"


def main():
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

        # Parameters at the corner's own supply and temperature
        waves.progress(SCRIPT, f"{corner}: block runs at the corner's supply and temperature")
        parameters, cpu = model_params.measure(os.path.join(folder, "corner_blocks"), header, netlist, root,
                                               codes.gain)
        waves.report("corner_params_cpu_s", cpu)
        path = os.path.join(folder, "corner_params.txt")
        model_params.write(path, parameters, corner)

        # Linearity and the long two-tone record on the model
        command = [sys.executable, os.path.join(root, "scripts", "model_records.py"), "--params", path,
                   "--out", folder, "--label", corner, "--offset-code", str(codes.offset),
                   "--gain-code", str(codes.gain)]
        waves.progress(SCRIPT, " ".join(command))
        if subprocess.run(command).returncode != 0:
            raise waves.InputError("the model records failed")
    except (waves.InputError, model.ModelError) as error:
        waves.fail(SCRIPT, str(error))


if __name__ == "__main__":
    main()

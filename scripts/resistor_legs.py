#!/usr/bin/env python3
# Input resistor legs against the schematic

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_params  # noqa: E402
import waves  # noqa: E402

SCRIPT = "resistor_legs"
DECK = "benches/resistor_legs.sp"
CELL = "hodra_input_resistors"
COPY = "hodra_input_resistors_schematic"
BOLTZMANN = 1.380649e-23
NAMES = ["rp_extracted", "rn_extracted", "rp_schematic", "rn_schematic", "temperature_c", "noise_density"]


def read_log(path):
    return model_params.log_figures(path, NAMES)


def measure(values):
    legs = {"p": (values["rp_extracted"], values["rp_schematic"]),
            "n": (values["rn_extracted"], values["rn_schematic"])}
    for leg, (extracted, schematic) in legs.items():
        if extracted <= 0 or schematic <= 0:
            raise waves.InputError(f"leg {leg}: resistance {extracted:g} extracted, {schematic:g} schematic, "
                                   "is not positive")
        waves.progress(SCRIPT, f"leg {leg}: {extracted / 1e6:.5f} MOhm extracted, {schematic / 1e6:.5f} MOhm "
                               "schematic")
    figures = {"rp_mohm": legs["p"][0] / 1e6, "rn_mohm": legs["n"][0] / 1e6,
               "rp_schematic_mohm": legs["p"][1] / 1e6, "rn_schematic_mohm": legs["n"][1] / 1e6}

    # compare with the schematic and between the legs
    errors = {leg: 100 * abs(extracted / schematic - 1) for leg, (extracted, schematic) in legs.items()}
    figures["schematic_error_p_pct"] = errors["p"]
    figures["schematic_error_n_pct"] = errors["n"]
    figures["schematic_error_pct"] = max(errors.values())
    figures["mismatch_pct"] = 100 * abs(legs["p"][0] / legs["n"][0] - 1)

    # hold the positive leg's noise to 4kTR
    kelvin = values["temperature_c"] + 273.15
    if kelvin <= 0:
        raise waves.InputError(f"temperature {values['temperature_c']:g} C is below absolute zero")
    if values["noise_density"] < 0:
        raise waves.InputError(f"noise density {values['noise_density']:g} V/rtHz is negative")
    thermal = math.sqrt(4 * BOLTZMANN * kelvin * legs["p"][0])
    waves.progress(SCRIPT, f"noise {values['noise_density'] * 1e9:.3f} nV/rtHz against 4kTR "
                           f"{thermal * 1e9:.3f} nV/rtHz at {values['temperature_c']:g} C")
    figures["noise_nv"] = values["noise_density"] * 1e9
    figures["noise_ratio"] = values["noise_density"] / thermal
    return figures


def main(argv=None):
    model_params.bench_beside_schematic(SCRIPT, "Input resistor legs against the schematic.", DECK, CELL, COPY, read_log, measure, argv)


if __name__ == "__main__":
    main()

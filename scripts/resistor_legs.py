#!/usr/bin/env python3
# Input resistor legs against the schematic

import argparse
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_params  # noqa: E402
import waves  # noqa: E402

SCRIPT = "resistor_legs"
DECK = "benches/resistor_legs.sp"
SCHEMATIC = "circuits/hodra_input_resistors.spice"
CELL = "hodra_input_resistors"
COPY = "hodra_input_resistors_schematic"
BOLTZMANN = 1.380649e-23
NAMES = ["rp_extracted", "rn_extracted", "rp_schematic", "rn_schematic", "temperature_c", "noise_density"]


def schematic_copy(text):
    """The schematic's subcircuit under its own name, so that it can sit beside the extracted one."""
    opening = re.compile(rf"^(\.subckt\s+){CELL}(?=\s)", re.I | re.M)
    closing = re.compile(rf"^(\.ends)(\s+{CELL})?\s*$", re.I | re.M)
    if len(opening.findall(text)) != 1:
        raise waves.InputError(f"{SCHEMATIC}: no single .subckt {CELL} line")
    if len(closing.findall(text)) != 1:
        raise waves.InputError(f"{SCHEMATIC}: no single .ends line for {CELL}")
    text = opening.sub(rf"\g<1>{COPY}", text)
    return closing.sub(rf"\g<1> {COPY}", text)


def deck_text(deck, includes):
    """The bench deck with the models and both subcircuits included under its title line."""
    if "\n" not in deck.strip():
        raise waves.InputError(f"{DECK}: no lines below the title")
    title, body = deck.split("\n", 1)
    return title + "\n" + "".join(f".include {path}\n" for path in includes) + body


def read_log(path):
    if not os.path.isfile(path):
        raise waves.InputError(f"{path}: no such file")
    with open(path, errors="replace") as handle:
        text = handle.read()
    if waves.NGSPICE_FAILURE.search(text):
        raise waves.InputError(f"{path}: the deck reported an error")
    return model_params.figures(text, NAMES, path)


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


def simulate(root):
    """Write the deck into the run folder, run it and return its log's path."""
    folder, header, netlist = waves.environment()
    schematic = os.path.join(root, SCHEMATIC)
    if not os.path.isfile(schematic):
        raise waves.InputError(f"{schematic}: no such file")
    copy = os.path.join(folder, f"{COPY}.spice")
    with open(schematic) as handle:
        text = schematic_copy(handle.read())
    with open(copy, "w") as handle:
        handle.write(text)
    with open(os.path.join(root, DECK)) as handle:
        deck = deck_text(handle.read(), [header, netlist, copy])
    with open(os.path.join(folder, "resistor_legs.sp"), "w") as handle:
        handle.write(deck)
    model_params.spiceinit(folder, root)
    model_params.run_ngspice(folder, "resistor_legs")
    return os.path.join(folder, "resistor_legs.log")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="resistor_legs.py", description="Input resistor legs against the schematic.")
    parser.add_argument("--log", help="read this deck output instead of running the deck")
    args = parser.parse_args(argv)
    try:
        path = args.log if args.log else simulate(os.getcwd())
        waves.progress(SCRIPT, f"reading {path}")
        for name, value in measure(read_log(path)).items():
            waves.report(name, value)
    except waves.InputError as error:
        waves.fail(SCRIPT, str(error))


if __name__ == "__main__":
    main()

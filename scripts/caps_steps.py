#!/usr/bin/env python3
# Feedback capacitors against the schematic

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_params  # noqa: E402
import waves  # noqa: E402

SCRIPT = "caps_steps"
DECK = "benches/caps_steps.sp"
CELL = "hodra_feedback_caps"
COPY = "hodra_feedback_caps_schematic"
SIDES = ("p", "n")
BITS = range(4)
CODES = (0, 1, 2, 4, 8, 15)
NETLISTS = ("extracted", "schematic")
HELD = ["cs_p_pf", "cs_n_pf", "cr_p_pf", "cr_n_pf", "vgp_vss_pf", "vgn_vss_pf", "outp_vss_pf", "outn_vss_pf"]
NAMES = [f"c{side}_code{code}_{netlist}_pf" for side in SIDES for code in CODES for netlist in NETLISTS] + HELD


def read_log(path):
    values = model_params.log_figures(path, NAMES)
    for name, value in values.items():
        if value <= 0:
            raise waves.InputError(f"{path}: {name} = {value:g} is not a positive capacitance")
    return values


def bank(values, side, netlist):
    """Cf and the steps of one side's bank, each step k being C(2^k) - C(0)."""
    capacitance = {code: values[f"c{side}_code{code}_{netlist}_pf"] for code in CODES}
    steps = [capacitance[2 ** bit] - capacitance[0] for bit in BITS]
    full_scale = capacitance[15] - capacitance[0]
    for bit, step in enumerate(steps):
        if step <= 0:
            raise waves.InputError(f"{netlist} side {side}: step {bit} = {step:g} pF is not a positive step")
    return capacitance[0], steps, full_scale


def measure(values):
    figures = {}
    extracted = {side: bank(values, side, "extracted") for side in SIDES}
    schematic = {side: bank(values, side, "schematic") for side in SIDES}

    # list Cf, the steps and the full scale of each side
    for side in SIDES:
        cf, steps, full_scale = extracted[side]
        figures[f"cf_{side}_pf"] = cf
        for bit in BITS:
            figures[f"step_{side}{bit}_pf"] = steps[bit]
        figures[f"full_scale_{side}_pf"] = full_scale
        figures[f"full_scale_linearity_{side}"] = full_scale / (15 * steps[0])
        figures[f"cf_step0_{side}"] = cf / steps[0]

    # compare each step with 2^k times step 0, the worst over both sides
    worst = {}
    for side in SIDES:
        steps = extracted[side][1]
        errors = [abs(steps[bit] / (2 ** bit * steps[0]) - 1) * 100 for bit in BITS[1:]]
        worst[side] = max(errors)
        bit = BITS[1:][errors.index(worst[side])]
        waves.progress(SCRIPT, f"{side} side: step 0 {steps[0]:.5g} pF, worst step bit {bit} at {worst[side]:.4f}%")
    figures["step_ratio_error_pct"] = max(worst.values())

    # compare the two feedback capacitors
    figures["cf_mismatch_pct"] = abs(extracted["p"][0] / extracted["n"][0] - 1) * 100

    # hold Cf and the full scale to the schematic
    errors = {}
    for side in SIDES:
        items = {f"cf_{side}": (extracted[side][0], schematic[side][0]),
                 f"full_scale_{side}": (extracted[side][2], schematic[side][2])}
        for item, (extracted_pf, schematic_pf) in items.items():
            figures[f"{item}_schematic_pf"] = schematic_pf
            errors[item] = abs(extracted_pf / schematic_pf - 1) * 100
            figures[f"{item}_schematic_error_pct"] = errors[item]
    item = max(errors, key=errors.get)
    waves.progress(SCRIPT, f"worst against the schematic: {item} at {errors[item]:.4f}%")
    figures["schematic_error_pct"] = errors[item]

    # record Cs against Cr and the plates' parasitics to vss
    for side in SIDES:
        figures[f"cs_cr_{side}"] = values[f"cs_{side}_pf"] / values[f"cr_{side}_pf"]
    for name in HELD[4:]:
        figures[name] = values[name]
    return figures


def main(argv=None):
    model_params.bench_beside_schematic(SCRIPT, "Feedback capacitors against the schematic.", DECK, CELL, COPY, read_log, measure, argv)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
# Model parameters from block runs

import argparse
import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waves  # noqa: E402

SCRIPT = "model_params"

GAIN_CODES = 16
OFFSET_CODES = 32
BUFFERS = 7
SWING = 0.05
SWING_LEVELS = [-0.8, -0.6, -0.4, -0.2, 0.2, 0.4, 0.6, 0.8]
NAMES = (["resistance"] + [f"capacitance_{k}" for k in range(GAIN_CODES)] + ["ota_gain"]
         + [f"offset_{k}" for k in range(OFFSET_CODES)] + ["saturation", "noise_density"]
         + [f"swing_gain_{k}" for k in range(len(SWING_LEVELS))])
FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)\s*$", re.M)


def includes(header, netlist, root, point=None):
    """Models and cells, then the measuring point when it differs from the corner's."""
    lines = [f".include {header}\n", f".include {netlist}\n"]
    if point:
        lines += [f".temp {point[0]:g}\n", f".param vdd={point[1]:g}\n"]
    text = open(header).read() + open(netlist).read()
    if "sky130_fd_sc_hd" not in text:
        lines.append(f".include {waves.kit_root()}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice\n")
    return lines


def spiceinit(folder, root):
    """The sign-off tool's ngspice settings, which a command bench's own runs need too."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset xtrtol=7\n"
                     f"set ngbehavior=hsa\nsetcs sourcepath = ( $sourcepath '{root}' )\n")


def code_alters(prefix, width, code, vdd_variable):
    return "".join(f"alter v{prefix}{bit} dc = {'$' + vdd_variable if (code >> bit) & 1 else 0}\n"
                   for bit in range(width))


def integrator_deck(header, netlist, root, gain_code, point=None):
    """Input resistance, feedback capacitance at every code and input noise, mixer held straight."""
    lines = ["Hodra model parameters, integrator\n"] + includes(header, netlist, root, point)
    lines += [f".include {root}/circuits/hodra_integrator.spice\n",
              "\n* spare buffers ahead of the mixer, in the channel's order\n"]
    lines += [f"xbuffer{k} 0 0 0 vdd vdd spare{k} sky130_fd_sc_hd__buf_2\n" for k in range(BUFFERS)]
    lines += ["\n* the noise bench's integrator, mixer and probes\n",
              f".include {root}/benches/integrator_fixture.spice\n",
              "\n.control\n",
              "set num_threads=1\n",
              "\n* check the operating point\n",
              "op\n",
              "let vdd_level = v(vdd)\n",
              "set vdd_value = \"$&vdd_level\"\n",
              "let out_cm = (v(outp) + v(outn))/2 - v(vcm)\n",
              "let out_dm = v(outp) - v(outn)\n",
              "echo \"operating_cm = $&out_cm\"\n",
              "echo \"operating_dm = $&out_dm\"\n",
              "let current_zero = i(vdiff)\n",
              "set current_zero_value = \"$&current_zero\"\n",
              "\n* measure one input resistance, mixer included, from a 10 mV step\n",
              "alter vdiff dc = 0.01\n",
              "op\n",
              "let r_input = 0.01/abs(i(vdiff) - $current_zero_value)\n",
              "set r_value = \"$&r_input\"\n",
              "echo \"resistance = $r_value\"\n",
              "alter vdiff dc = 0\n"]

    # Input-referred offset at each DAC code from the anchored operating point
    for code in range(OFFSET_CODES):
        lines += [f"\n* offset code {code}\n", code_alters("off", 5, code, "vdd_value"),
                  "op\n",
                  "let offset_dm = v(outp) - v(outn)\n",
                  "let offset_cm = (v(outp) + v(outn))/2 - v(vcm)\n",
                  f"echo \"offset_{code} = $&offset_dm\"\n",
                  f"echo \"offset_cm_{code} = $&offset_cm\"\n"]
    lines.append(code_alters("off", 5, 16, "vdd_value"))

    # Feedback capacitance from the 1 kHz gain at each code
    for code in range(GAIN_CODES):
        lines += [f"\n* gain code {code}\n", code_alters("gain", 4, code, "vdd_value"),
                  "ac lin 1 1k 1k\n",
                  "let c_code = 1/(2*pi*1e3*$r_value*abs(v(outp,outn)))\n",
                  f"echo \"capacitance_{code} = $&c_code\"\n"]

    # Input noise at the bench's gain code, a spectrum for the datasheet and 10 kHz for the model
    lines += [f"\n* input noise at gain code {gain_code}\n", code_alters("gain", 4, gain_code, "vdd_value"),
              "noise v(outp,outn) vdiff dec 10 10 100k 1\n",
              "setplot previous\n",
              "let density = inoise_spectrum\n",
              "set wr_singlescale\n",
              "set wr_vecnames\n",
              "wrdata noise_spectrum.txt density\n",
              "noise v(outp,outn) vdiff lin 1 10k 10k 1\n",
              "let density = inoise_spectrum\n",
              "echo \"noise_density = $&density\"\n",
              "quit\n",
              ".endc\n",
              ".end\n"]
    return "".join(lines)


def ota_deck(header, netlist, root, point=None):
    """Differential DC gain in a 1 TH feedback loop, and the saturated swing open loop."""
    lines = ["Hodra model parameters, OTA\n"] + includes(header, netlist, root, point)
    lines += ["\n* the OTA gain bench's bias, OTA and probes\n",
              f".include {root}/benches/ota_fixture.spice\n",
              "\n* second OTA, open loop, inputs forced about 0.8 V\n",
              "xswing swp swn satp satn ctl2 foldp2 foldn2 vbt vbp vbpc vbnc vdd 0 hodra_ota\n",
              "cswingp satp 0 1p\n",
              "cswingn satn 0 1p\n",
              "vswing drive 0 dc 0\n",
              "bswingp swp 0 v = 0.8 + v(drive)/2\n",
              "bswingn swn 0 v = 0.8 - v(drive)/2\n",
              "bcmfb2 ctl2 0 v = v(vbcm) + (v(satp) + v(satn))/2 - 0.8\n",
              "\n* third OTA, its output difference forced through the 1 TH returns\n",
              "xheld hgp hgn heldp heldn ctl3 foldp3 foldn3 vbt vbp vbpc vbnc vdd 0 hodra_ota\n",
              "cheldp heldp 0 1p\n",
              "cheldn heldn 0 1p\n",
              "lheldp heldp hretp 1e12\n",
              "vheldp hretp hgn dc 0\n",
              "lheldn heldn hretn 1e12\n",
              "vheldn hgp hretn dc 0\n",
              "bcmfb3 ctl3 0 v = v(vbcm) + (v(heldp) + v(heldn))/2 - 0.8\n",
              "\n.control\n",
              "set num_threads=1\n",
              "op\n",
              "let out_dm = v(outp) - v(outn)\n",
              "echo \"operating_dm = $&out_dm\"\n",
              "\n* input error at rest and at each held output level\n",
              "let held_error = v(hgp) - v(hgn)\n",
              "echo \"held_error_rest = $&held_error\"\n"]
    for k, level in enumerate(SWING_LEVELS):
        lines += [f"alter vheldp dc = {level / 2:g}\n",
                  f"alter vheldn dc = {level / 2:g}\n",
                  "op\n",
                  "let held_out = v(heldp) - v(heldn)\n",
                  "let held_error = v(hgp) - v(hgn)\n",
                  f"echo \"held_out_{k} = $&held_out\"\n",
                  f"echo \"held_error_{k} = $&held_error\"\n"]
    lines += ["alter vheldp dc = 0\n",
              "alter vheldn dc = 0\n",
              "ac lin 1 1 1\n",
              "let gain = abs(v(outp) - v(outn))/abs(v(vgp) - v(vgn))\n",
              "echo \"ota_gain = $&gain\"\n",
              f"alter vswing dc = {SWING}\n",
              "op\n",
              "let swing = v(satp) - v(satn)\n",
              "echo \"swing_positive = $&swing\"\n",
              f"alter vswing dc = {-SWING}\n",
              "op\n",
              "let swing = v(satp) - v(satn)\n",
              "echo \"swing_negative = $&swing\"\n",
              "quit\n",
              ".endc\n",
              ".end\n"]
    return "".join(lines)


def run_deck(folder, name, text):
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(text)
    return run_ngspice(folder, name)


def run_ngspice(folder, name):
    """Run NAME.sp in folder and return its standard output and the CPU seconds it took."""
    waves.progress(SCRIPT, f"running ngspice on {os.path.join(folder, name)}.sp")

    # Keep stderr apart, because its notes would land inside the printed figures
    log_path = os.path.join(folder, f"{name}.log")
    error_path = os.path.join(folder, f"{name}.err")
    with open(log_path, "w") as log_file, open(error_path, "w") as error_file:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                   stdout=log_file, stderr=error_file)
        _, status, usage = os.wait4(process.pid, 0)
    with open(log_path) as handle:
        log = handle.read()
    with open(error_path) as handle:
        errors = handle.read()
    if os.waitstatus_to_exitcode(status) != 0 or waves.NGSPICE_FAILURE.search(log + errors):
        raise waves.InputError(f"ngspice failed on {name} (see {log_path} and {error_path})")
    return log, usage.ru_utime + usage.ru_stime


def figures(log, names, source):
    found = {}
    for name, text in FIGURE.findall(log):
        if name in found:
            raise waves.InputError(f"{source}: {name} printed twice")
        try:
            found[name] = float(text)
        except ValueError:
            raise waves.InputError(f"{source}: {name} = {text} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise waves.InputError(f"{source}: no {', '.join(missing)} printed")
    for name in names:
        if not math.isfinite(found[name]):
            raise waves.InputError(f"{source}: {name} is not finite")
    return {name: found[name] for name in names}


def log_figures(path, names):
    """Figures of a deck's saved output, which must exist and hold no ngspice error."""
    if not os.path.isfile(path):
        raise waves.InputError(f"{path}: no such file")
    with open(path, errors="replace") as handle:
        text = handle.read()
    if waves.NGSPICE_FAILURE.search(text):
        raise waves.InputError(f"{path}: the deck reported an error")
    return figures(text, names, path)


def renamed_subcircuit(text, cell, name, source):
    """A schematic's subcircuit under another name, so that it can sit beside the cell's extraction."""
    opening = re.compile(rf"^(\.subckt\s+){cell}(?=\s)", re.I | re.M)
    closing = re.compile(rf"^(\.ends)(\s+{cell})?[ \t]*$", re.I | re.M)
    if len(opening.findall(text)) != 1:
        raise waves.InputError(f"{source}: no single .subckt {cell} line")
    if len(closing.findall(text)) != 1:
        raise waves.InputError(f"{source}: no single .ends line for {cell}")
    text = opening.sub(rf"\g<1>{name}", text)
    return closing.sub(rf"\g<1> {name}", text)


def deck_with_includes(deck, includes, source):
    """A deck with the given files included under its title line."""
    if "\n" not in deck.strip():
        raise waves.InputError(f"{source}: no lines below the title")
    title, body = deck.split("\n", 1)
    return title + "\n" + "".join(f".include {path}\n" for path in includes) + body


def run_beside_schematic(root, deck, cell, name):
    """Run a command bench's deck on the tool's netlist and the cell's schematic renamed to NAME.

    Returns the path of the deck's output in the run folder.
    """
    folder, header, netlist = waves.environment()
    paths = {"schematic": os.path.join(root, "circuits", f"{cell}.spice"), "deck": os.path.join(root, deck)}
    for path in paths.values():
        if not os.path.isfile(path):
            raise waves.InputError(f"{path}: no such file")

    # write the renamed schematic and the deck into the run folder
    copy = os.path.join(folder, f"{name}.spice")
    with open(paths["schematic"]) as handle:
        text = renamed_subcircuit(handle.read(), cell, name, paths["schematic"])
    with open(copy, "w") as handle:
        handle.write(text)
    stem = os.path.splitext(os.path.basename(deck))[0]
    with open(paths["deck"]) as handle:
        text = deck_with_includes(handle.read(), [header, netlist, copy], paths["deck"])
    with open(os.path.join(folder, f"{stem}.sp"), "w") as handle:
        handle.write(text)

    # run it with the tool's settings
    spiceinit(folder, root)
    run_ngspice(folder, stem)
    return os.path.join(folder, f"{stem}.log")


def bench_beside_schematic(script, description, deck, cell, name, read, measure, argv=None):
    """Command line of a bench that runs a cell's extraction beside its schematic, or rereads a log."""
    parser = argparse.ArgumentParser(prog=f"{script}.py", description=description)
    parser.add_argument("--log", help="read this deck output instead of running the deck")
    args = parser.parse_args(argv)
    try:
        path = args.log if args.log else run_beside_schematic(os.getcwd(), deck, cell, name)
        waves.progress(script, f"reading {path}")
        for figure, value in measure(read(path)).items():
            waves.report(figure, value)
    except waves.InputError as error:
        waves.fail(script, str(error))


def check_operating_point(values, source):
    if abs(values.get("operating_cm", 0.0)) > 0.02:
        raise waves.InputError(f"{source}: output common mode {values['operating_cm']:.4g} V from vcm")
    if abs(values["operating_dm"]) > 0.005:
        raise waves.InputError(f"{source}: outputs differ by {values['operating_dm']:.4g} V at the operating point")


def check_channel_order(root):
    """Hold the block deck to the channel's order of drawn instances.

    A mismatch sample draws each device's deviation in netlist order, so the integrator deck puts
    spare buffers ahead of the mixer and the integrator exactly as the channel does. A change of
    that order in the channel would give the block runs another sample's offsets.
    """
    path = os.path.join(root, "circuits", "hodra_channel.spice")
    cells = re.findall(r"^x\S+\s.*?(\S+)\s*$", join_continuations(open(path).read()), re.M)
    expected = ["sky130_fd_sc_hd__buf_2"] * BUFFERS + ["hodra_mixer", "hodra_integrator"]
    if cells != expected:
        raise waves.InputError(f"{path}: instances {cells} are not in the order the integrator deck copies "
                               f"({expected})")


def swing_gains(ota, source="model_ota"):
    """Secant gain at each held level: output over the input error beyond the OTA's own offset."""
    gains = {}
    for k, level in enumerate(SWING_LEVELS):
        out = ota[f"held_out_{k}"]
        if abs(out - level) > 0.02:
            raise waves.InputError(f"{source}: the held output is {out:.4g} V where {level:g} V was forced")
        error = ota[f"held_error_{k}"] - ota["held_error_rest"]
        if error * out <= 0:
            raise waves.InputError(f"{source}: the input error at {level:g} V has the wrong sign ({error:.4g} V)")
        gains[f"swing_gain_{k}"] = out / error
    return gains


def join_continuations(text):
    return re.sub(r"\n\+", " ", text)


def measure(folder, header, netlist, root, gain_code, point=None):
    """Run the block decks one after another, check them and return the parameters."""
    spiceinit(folder, root)
    check_channel_order(root)
    decks = {"model_integrator": integrator_deck(header, netlist, root, gain_code, point),
             "model_ota": ota_deck(header, netlist, root, point)}
    results = {name: run_deck(folder, name, text) for name, text in decks.items()}
    cpu = sum(seconds for _, seconds in results.values())

    # Integrator: resistance, offset and capacitance at every code, noise
    names = (["operating_cm", "operating_dm", "resistance"] + [f"offset_{k}" for k in range(OFFSET_CODES)]
             + [f"offset_cm_{k}" for k in range(OFFSET_CODES)] + [f"capacitance_{k}" for k in range(GAIN_CODES)]
             + ["noise_density"])
    integrator = figures(results["model_integrator"][0], names, "model_integrator.log")
    check_operating_point(integrator, "model_integrator")
    for k in range(OFFSET_CODES):
        if abs(integrator[f"offset_cm_{k}"]) > 0.02:
            raise waves.InputError(f"model_integrator: output common mode {integrator[f'offset_cm_{k}']:.4g} V "
                                   f"from vcm at offset code {k}")
    levels = [integrator[f"offset_{k}"] for k in range(OFFSET_CODES)]
    if not (np.all(np.diff(levels) < 0) or np.all(np.diff(levels) > 0)):
        raise waves.InputError("model_integrator: the offset is not monotonic in the DAC code")

    # OTA: DC gain, gain at each held output level and the smaller of the two saturated swings
    held = [f"held_out_{k}" for k in range(len(SWING_LEVELS))] + [f"held_error_{k}" for k in range(len(SWING_LEVELS))]
    ota = figures(results["model_ota"][0], ["operating_dm", "ota_gain", "swing_positive", "swing_negative",
                                            "held_error_rest"] + held, "model_ota.log")
    check_operating_point(ota, "model_ota")
    if ota["swing_positive"] * ota["swing_negative"] >= 0:
        raise waves.InputError("model_ota: the two forced inputs give outputs of the same sign")
    saturation = min(abs(ota["swing_positive"]), abs(ota["swing_negative"]))

    params = {"resistance": integrator["resistance"]}
    params.update({f"capacitance_{k}": integrator[f"capacitance_{k}"] for k in range(GAIN_CODES)})
    params["ota_gain"] = ota["ota_gain"]
    params.update({f"offset_{k}": levels[k] for k in range(OFFSET_CODES)})
    params["saturation"] = saturation
    params["noise_density"] = integrator["noise_density"]
    params.update(swing_gains(ota))
    for name in ("resistance", "ota_gain", "saturation", "noise_density"):
        if params[name] <= 0:
            raise waves.InputError(f"{name} is not positive ({params[name]})")
    return params, cpu


def write(path, params, source):
    with open(path, "w") as handle:
        handle.write(f"# Hodra model parameters, written by scripts/model_params.py from block runs at {source}\n")
        handle.write("# The noise density is an estimate from .noise with the mixer static.\n")
        for name in NAMES:
            handle.write(f"{name} {params[name]:.9g}\n")

# ----------------------------------------------------------------------------
# tobra_bench.py    model testbench against the transistors at one corner
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import subprocess
import sys

import numpy as np
from scipy import optimize

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from tobra_extract import (device_values, extract_parameters, find_groups,
                           find_passives, print_lines, read_printed,
                           read_subcircuit, spice_number, write_parameters)
from tobra_model import (BOLTZMANN, Buffer, ModelError, load_parameters,
                         noise_error_pct, settle_error_pct)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LEVELS = {"1v0": 1.0, "1v15": 1.15, "1v3": 1.3}

# Range, load and trim code, each from the command line or from a row's at.
# The trim code is needed only when the testbenches carry the trim bits.
CONDITIONS = {"light": "SIGNOFF_LIGHT", "cload": "SIGNOFF_CLOAD",
              "rload": "SIGNOFF_RLOAD", "trim": "SIGNOFF_TRIM"}
RANGE_AND_LOAD = ("light", "cload", "rload")
TRIM_CODES = 128

# Testbenches whose circuits the model simulates
MODEL_BENCHES = ("noise_fixture.spice", "step.sp", "loop.sp")

# Flicker is fitted below the unity-gain frequency, where the input-referred
# spectrum is the first stage alone
FIT_LOW = 100.0
FIT_HIGH = 1e6
NOISE_AT = 1e6

# A lone finger must carry its group's current per finger within this share,
# or it is not at the group's operating point
LONE_CURRENT_TOLERANCE = 0.02


# ----------------------------------------------------------------------------
# Range, load and trim
# ----------------------------------------------------------------------------

def read_conditions(arguments, environment, names=RANGE_AND_LOAD):
    """light (bool), cload (F), rload (Ohm) and, when named, the trim code
    (int), each given exactly once."""
    parser = argparse.ArgumentParser(prog="tobra_bench.py")
    for name in CONDITIONS:
        parser.add_argument(f"--{name}")
    options = parser.parse_args(arguments)

    values = {}
    for name, variable in CONDITIONS.items():
        given = getattr(options, name)
        from_row = environment.get(variable)
        if name not in names:
            if given is not None:
                raise ModelError(f"--{name} is given, but the testbenches have no {name}")
            continue
        if given is not None and from_row is not None:
            raise ModelError(f"{name} is set both on the command line ({given}) "
                             f"and by the row ({variable}={from_row})")
        if given is None and from_row is None:
            raise ModelError(f"no {name}: give --{name} or run at a row that "
                             f"sets it ({variable})")
        values[name] = spice_number(given if given is not None else from_row)

    if values["light"] not in (0.0, 1.0):
        raise ModelError(f"light must be 0 or 1, not {values['light']:g}")
    for name in ("cload", "rload"):
        if values[name] <= 0:
            raise ModelError(f"{name} must be positive, not {values[name]:g}")
    conditions = {"light": values["light"] == 1.0, "cload": values["cload"],
                  "rload": values["rload"]}
    if "trim" in values:
        code = values["trim"]
        if code != int(code) or not 0 <= code < TRIM_CODES:
            raise ModelError(f"trim must be a code from 0 to {TRIM_CODES - 1}, not {code:g}")
        conditions["trim"] = int(code)
    return conditions


def needed_conditions(benches=MODEL_BENCHES):
    """The range and load, and the trim code if any testbench sets one."""
    for name in benches:
        with open(os.path.join(ROOT, "bench", name)) as handle:
            for line in handle:
                words = line.split()
                if (words and words[0].lower() == ".param"
                        and "trim" in {word.split("=")[0].lower() for word in words[1:]}):
                    return RANGE_AND_LOAD + ("trim",)
    return RANGE_AND_LOAD


def condition_line(conditions):
    line = (f".param light={int(conditions['light'])} "
            f"cload={conditions['cload']:.6g} rload={conditions['rload']:.6g}")
    if "trim" in conditions:
        line += f" trim={conditions['trim']}"
    return line


def describe(conditions):
    name = "light range" if conditions["light"] else "full range"
    text = (f"{name}, {conditions['cload'] * 1e12:g} pF and "
            f"{conditions['rload'] / 1e3:g} kOhm")
    if "trim" in conditions:
        text += f", trim code {conditions['trim']}"
    return text


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def bench_text(name):
    """A testbench of bench/ without its title, its cells, its range, load
    and trim defaults and its .end."""
    lines = []
    with open(os.path.join(ROOT, "bench", name)) as handle:
        source = handle.read().splitlines()[1:]
    for line in source:
        words = line.split()
        if words and words[0].lower() == ".include":
            included = os.path.join(ROOT, "bench", words[1])
            if os.path.dirname(os.path.normpath(included)) == os.path.join(ROOT, "bench"):
                lines.extend(bench_text(words[1]))
            continue
        if words and words[0].lower() == ".end":
            continue
        if words and words[0].lower() == ".param":
            names = {word.split("=")[0].lower() for word in words[1:]}
            if names & set(CONDITIONS):
                if names - set(CONDITIONS):
                    raise ModelError(f"bench/{name} sets other parameters beside "
                                     "the range, load and trim on one line")
                continue
        lines.append(line)
    return lines


def deck(title, body, conditions):
    """The model's own range, load and trim code come last, after signoff's
    header and the bench, because ngspice keeps the last value of a
    parameter."""
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    return "\n".join([f"* {title}", f".include {header}", f".include {netlist}",
                      *body, condition_line(conditions), ".end", ""])


def operating_point_deck(devices, conditions):
    body = bench_text("noise_fixture.spice")
    body.append(".control")
    for name, level in LEVELS.items():
        body.append(f"alter vin dc = {level}")
        body.append("op")
        body.append(f"echo \"operating point {name}\"")
        body.extend(print_lines(devices))
    body.append(".endc")
    return deck("model.sp    operating points of the buffer", body, conditions)


def noise_deck(conditions):
    body = bench_text("noise_fixture.spice")
    body += [
        ".control",
        "op",
        f"noise v(out) vin dec 20 {FIT_LOW:g} {FIT_HIGH:g}",
        "setplot noise1",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata noise_spectrum.txt inoise_spectrum",
        f"noise v(out) vin lin 1 {NOISE_AT:g} {NOISE_AT:g}",
        "let vn_1mhz_nv = inoise_spectrum*1e9",
        "echo \"vn_1mhz_nv = $&vn_1mhz_nv\"",
        ".endc",
    ]
    return deck("noise.sp    input-referred noise spectrum", body, conditions)


def lone_noise_deck(templates, printed):
    """One finger of each first-stage group alone, its source at 0 V and its
    other terminals at the voltages that the finger has in the buffer."""
    header = os.environ["SIGNOFF_HEADER"]
    lines = ["* lone.sp    channel noise of one finger of each first-stage group",
             f".include {header}", ""]
    for group, device in templates.items():
        values = device_values(device, printed)
        sign = -1.0 if "pfet" in device.model else 1.0
        sizes = " ".join(f"{key}={value}" for key, value in device.values.items())
        lines += [
            f"vg_{group} g_{group} 0 dc {sign * values['vgs']:.6f} ac 1",
            f"vd_{group} d_{group} 0 dc {sign * values['vds']:.6f}",
            f"vb_{group} b_{group} 0 dc {sign * values['vbs']:.6f}",
            f"vs_{group} d_{group} dx_{group} 0",
            f"h_{group} sense_{group} 0 vs_{group} 1",
            f"x{group} dx_{group} g_{group} 0 b_{group} {device.model} {sizes}",
            "",
        ]

    # The H source turns the drain current into volts, so each noise run
    # reads the finger's channel noise in A/rtHz
    lines.append(".control")
    lines.append("op")
    for group, device in templates.items():
        base = device.model.split("__")[-1]
        path = f"m.x{group}.msky130_fd_pr__{base}"
        lines += [f"let gm_{group} = @{path}[gm]",
                  f"let id_{group} = abs(@{path}[id])",
                  f"echo \"lone_gm_{group} = $&gm_{group}\"",
                  f"echo \"lone_id_{group} = $&id_{group}\""]
    for group, device in templates.items():
        base = device.model.split("__")[-1]
        lines += [f"noise v(sense_{group}) vg_{group} lin 1 {NOISE_AT:g} {NOISE_AT:g} 1",
                  f"let channel = onoise.m.x{group}.msky130_fd_pr__{base}.id",
                  f"echo \"lone_channel_{group} = $&channel\""]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def excess_noise(devices, printed, temperature, light):
    """Channel noise over 4kT gm of the pair and of the mirror, each the
    mean of its two groups, from .noise of one lone finger of each."""
    groups = find_groups(devices, light)
    templates = {group: groups[group][0] for group in ("m1", "m2", "m3", "m4")}
    log = run("model_lone", lone_noise_deck(templates, printed))
    gammas = {}
    for group in templates:
        members = groups[group]
        share = sum(abs(device_values(device, printed)["id"])
                    for device in members) / len(members)
        current = figure(log, f"lone_id_{group}")
        if abs(current / share - 1) > LONE_CURRENT_TOLERANCE:
            raise ModelError(f"the lone finger of {group} carries {current:.4g} A "
                             f"against {share:.4g} A in the buffer")
        gm = figure(log, f"lone_gm_{group}")
        channel = figure(log, f"lone_channel_{group}")
        gammas[group] = channel ** 2 / (4 * BOLTZMANN * temperature * gm)
    return {"gamma_pair": (gammas["m1"] + gammas["m2"]) / 2,
            "gamma_mirror": (gammas["m3"] + gammas["m4"]) / 2}


def run(name, text):
    directory = os.environ["SIGNOFF_DIR"]
    path = os.path.join(directory, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    # ngspice reads signoff's .spiceinit (one thread, hsa compatibility)
    # from SPICE_USERINIT_DIR, which this command inherits
    result = subprocess.run(["ngspice", "-b", path], cwd=directory,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(directory, f"{name}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or re.search(r"^\s*error", log, re.I | re.M):
        raise ModelError(f"ngspice failed on {name}.sp, see {name}.log")
    return log


def figure(log, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)\s*$", log, re.M)
    if not match:
        raise ModelError(f"no {name} in the log")
    return float(match.group(1))


# ----------------------------------------------------------------------------
# Flicker fit
# ----------------------------------------------------------------------------

def fit_flicker(path):
    data = np.loadtxt(path, skiprows=1)
    frequency, density = data[:, 0], data[:, 1]
    keep = (frequency >= FIT_LOW) & (frequency <= FIT_HIGH) & (density > 0)
    frequency, power = frequency[keep], density[keep] ** 2
    if len(frequency) < 10:
        raise ModelError("too few points of the noise spectrum")

    def misfit(values):
        white, coefficient, exponent = np.exp(values[0]), np.exp(values[1]), values[2]
        return np.log(white + coefficient / frequency ** exponent) - np.log(power)

    start = [math.log(power[-1] / 2), math.log(power[0] * frequency[0]), 1.0]
    result = optimize.least_squares(misfit, start)
    if not result.success:
        raise ModelError("the flicker fit did not converge")
    white, coefficient, exponent = np.exp(result.x[0]), np.exp(result.x[1]), result.x[2]
    return {"flicker_coefficient": float(coefficient),
            "flicker_exponent": float(exponent), "white_fit": float(white)}


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main(arguments):
    needed = needed_conditions()
    conditions = read_conditions(arguments, os.environ, needed)
    light = conditions["light"]
    print(f"model_light = {int(light)}")
    print(f"model_cload_pf = {conditions['cload'] * 1e12:.6g}")
    print(f"model_rload_kohm = {conditions['rload'] / 1e3:.6g}")
    if "trim" in conditions:
        print(f"model_trim = {conditions['trim']}")

    if not os.environ.get("SPICE_USERINIT_DIR"):
        raise ModelError("SPICE_USERINIT_DIR is not set, so ngspice would miss signoff's settings")
    directory = os.environ["SIGNOFF_DIR"]
    corner = os.environ["SIGNOFF_CORNER"]
    operating = {"vdd": float(os.environ["SIGNOFF_VDD"]),
                 "temp": float(os.environ["SIGNOFF_TEMP"])}

    # Groups first, so a netlist without them stops before any simulation
    devices = read_subcircuit(os.environ["SIGNOFF_NETLIST"])
    find_groups(devices, light)
    find_passives(devices)

    log = run("model_op", operating_point_deck(devices, conditions))
    sections = re.split(r"^operating point (\S+)\s*$", log, flags=re.M)
    printed = {sections[index]: read_printed(sections[index + 1])
               for index in range(1, len(sections) - 1, 2)}
    if set(printed) != set(LEVELS):
        raise ModelError("an operating point is missing from model_op.log")

    noise_log = run("model_noise", noise_deck(conditions))
    noise = fit_flicker(os.path.join(directory, "noise_spectrum.txt"))
    noise.update(excess_noise(devices, printed["1v15"],
                              operating["temp"] + 273.15, light))
    transistor_noise = figure(noise_log, "vn_1mhz_nv")

    # Command for the files' headers
    from_row = [name for name in needed if CONDITIONS[name] in os.environ]
    bench = "model_range" if "light" in from_row else "model"
    command = " ".join([f"signoff sim signoff/tobra_drive.toml {bench} --corner {corner}"]
                       + [f"--at {name}={os.environ[CONDITIONS[name]]}"
                          for name in from_row])

    # Parameter files, one for each input level
    buffers = {}
    load = {"cl": conditions["cload"], "rl": conditions["rload"]}
    for name, level in LEVELS.items():
        parameters = extract_parameters(devices, printed[name], load, light)
        parameters["operating"] = {"level": level, **operating,
                                   "light": float(light)}
        if "trim" in conditions:
            parameters["operating"]["trim"] = float(conditions["trim"])
        if name == "1v15":
            parameters["noise"] = noise
        path = os.path.join(directory, f"parameters_{name}.toml")
        write_parameters(path, parameters, [
            f"Model parameters at {corner} ({operating['vdd']:g} V, {operating['temp']:g} C), "
            f"input {level} V, {describe(conditions)},",
            "generated by model/tobra_bench.py from an operating point of the core",
            f"({command})"])
        buffers[name] = Buffer(load_parameters(path))

    # Transistor step and loop through the testbenches' own fixtures
    step_log = run("model_step", deck("step.sp    settling of the buffer",
                                      bench_text("step.sp"), conditions))
    loop_log = run("model_loop", deck("loop.sp    loop gain of the buffer",
                                      bench_text("loop.sp"), conditions))
    transistor = {"rise": figure(step_log, "settle_rise_ns"),
                  "fall": figure(step_log, "settle_fall_ns"),
                  "pm": figure(loop_log, "pm_deg"),
                  "ugb": figure(loop_log, "ugb_mhz")}

    # Model, rising step on the 1.3 V parameters and falling on the 1.0 V
    model = {"rise": buffers["1v3"].settling(1.0, 1.3)[0] * 1e9,
             "fall": buffers["1v0"].settling(1.3, 1.0)[0] * 1e9}
    loops = [buffer.loop() for buffer in buffers.values()]
    model["pm"] = min(loop["pm_deg"] for loop in loops)
    model["ugb"] = min(loop["ugb_hz"] for loop in loops) / 1e6
    model["noise"] = buffers["1v15"].input_noise(NOISE_AT) * 1e9
    thermal = math.sqrt(buffers["1v15"].thermal_noise()) * 1e9
    offset = buffers["1v15"].offset_sigma() * 1e3

    for name, buffer in buffers.items():
        found = buffer.poles_and_zeros()
        for kind, values in found.items():
            text = " ".join(f"{value.real / 1e6:.4g}{value.imag / 1e6:+.4g}j"
                            for value in values)
            print(f"{name} {kind} (MHz): {text}")

    error = settle_error_pct(model, transistor)
    noise_error = noise_error_pct(model["noise"], transistor_noise)
    print(f"model_settle_rise_ns = {model['rise']:.4f}")
    print(f"settle_rise_ns = {transistor['rise']:.4f}")
    print(f"model_settle_fall_ns = {model['fall']:.4f}")
    print(f"settle_fall_ns = {transistor['fall']:.4f}")
    print(f"model_pm_deg = {model['pm']:.3f}")
    print(f"pm_deg = {transistor['pm']:.3f}")
    print(f"model_ugb_mhz = {model['ugb']:.3f}")
    print(f"ugb_mhz = {transistor['ugb']:.3f}")
    print(f"model_noise_nv = {model['noise']:.3f}")
    print(f"model_thermal_nv = {thermal:.3f}")
    print(f"vn_1mhz_nv = {transistor_noise:.3f}")
    print(f"gamma_pair = {noise['gamma_pair']:.4f}")
    print(f"gamma_mirror = {noise['gamma_mirror']:.4f}")
    print(f"noise_error_pct = {noise_error:.3f}")
    print(f"model_offset_sigma_mv = {offset:.4f}")
    print(f"settle_error_pct = {error:.3f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (ModelError, OSError, KeyError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)

# ----------------------------------------------------------------------------
# tobra_extract.py    device groups and parameter files of the model
# ----------------------------------------------------------------------------

import math
import re

from tobra_model import GROUPS, STRAY_NODES, ModelError, stray_keys


# ----------------------------------------------------------------------------
# Groups by their nets
# ----------------------------------------------------------------------------

# Gate net and the two channel nets of each group. Extraction renumbers the
# devices and may swap drain and source, so a device is matched on its gate
# and on the set of its channel nets.
GROUP_NETS = {
    "m1":     ("inn",    {"mirror", "tail"}),
    "m2":     ("inp",    {"a", "tail"}),
    "m3":     ("mirror", {"mirror", "vdd"}),
    "m4":     ("mirror", {"a", "vdd"}),
    "tail":   ("vbn",    {"tail", "vss"}),
    "m5":     ("a",      {"out", "hsrcl"}),
    "header": ("en_n",   {"hsrcl", "vdd"}),
    "m6":     ("g",      {"out", "vss"}),
}

# The rest of the output stage, which joins its groups in the full range
REST_NETS = {
    "m5":     ("a",      {"out", "hsrcr"}),
    "header": ("rest_n", {"hsrcr", "vdd"}),
    "m6":     ("gr",     {"out", "vss"}),
}

# The feedback wire of every testbench, so inn is the output. In the full
# range gr is taken as g: the gate switch and the rest's M6 put their pole
# above 1 GHz even at ss_cold, far beyond the loop.
NET_ALIAS = {"inn": "out"}
FULL_ALIAS = {"inn": "out", "gr": "g"}

# Nets that float in the light range: the source of the rest's M5 behind its
# off header. Taken as AC ground, its capacitance would hide the series path
# that it forms from a to out.
FLOATING_NETS = {"hsrcr"}

MOSFET_PARAMETERS = ["gm", "gds", "gmbs", "id", "vgs", "vds", "vbs", "cgs",
                     "cgd", "cgb", "cdg", "capbd", "capbs", "cgso", "cgdo",
                     "cgbo"]


class Device:
    def __init__(self, name, nets, model, values):
        self.name = name
        self.nets = nets
        self.model = model
        self.values = values

    @property
    def kind(self):
        if "fet" in self.model:
            return "mosfet"
        if "res_" in self.model:
            return "resistor"
        if "cap_" in self.model:
            return "mim"
        return "capacitor"

    @property
    def width(self):
        return float(self.values["w"])

    @property
    def length(self):
        return float(self.values["l"])

    @property
    def fingers(self):
        return int(self.values.get("nf", 1))


# ----------------------------------------------------------------------------
# Netlist reader
# ----------------------------------------------------------------------------

def spice_number(text):
    suffixes = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
                "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise ModelError(f"not a number: {text}")
    return float(match.group(1)) * suffixes.get(match.group(2), 1.0)


def read_subcircuit(path, cell="tobra_amp"):
    with open(path) as handle:
        lines = handle.read().splitlines()

    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    devices = []
    inside = False
    for line in joined:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1] == cell
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside:
            continue

        positional = [word for word in words[1:] if "=" not in word]
        values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        name = words[0].lower()
        if keyword.startswith("c"):
            devices.append(Device(name, positional[:2], "capacitor",
                                  {"c": spice_number(positional[2])}))
        elif keyword.startswith("x"):
            devices.append(Device(name, positional[:-1], positional[-1].lower(),
                                  values))
    if not devices:
        raise ModelError(f"no subcircuit {cell} in {path}")
    return devices


def net(name, light):
    return (NET_ALIAS if light else FULL_ALIAS).get(name, name)


# ----------------------------------------------------------------------------
# Grouping
# ----------------------------------------------------------------------------

def find_groups(devices, light):
    """Device groups in the light range (light true) or the full range."""
    patterns = {group: [nets] for group, nets in GROUP_NETS.items()}
    if not light:
        for group, nets in REST_NETS.items():
            patterns[group].append(nets)

    groups = {group: [] for group in GROUP_NETS}
    for device in devices:
        if device.kind != "mosfet":
            continue
        drain, gate, source, _ = device.nets
        for group, choices in patterns.items():
            if any(gate == group_gate and {drain, source} == channel
                   for group_gate, channel in choices):
                groups[group].append(device)
    for group, members in groups.items():
        if not members:
            raise ModelError(f"no device of group {group} in the netlist")
    return groups


def find_passives(devices):
    mims = [device for device in devices if device.kind == "mim"]
    resistors = [device for device in devices if device.kind == "resistor"]
    passives = {
        "cc": [device for device in mims if set(device.nets) == {"zc", "out"}],
        "cf": [device for device in mims if set(device.nets) == {"a", "g"}],
        "rz": [device for device in resistors
               if set(device.nets[:2]) == {"a", "zc"}],
        "rb": resistor_chain(resistors, "vbff", "g"),
    }
    for name, members in passives.items():
        if not members:
            raise ModelError(f"no device of {name} in the netlist")
    return passives


def resistor_chain(resistors, start, end):
    """Series strips from start to end through nets that no other device uses."""
    chain = []
    here = start
    used = set()
    while here != end:
        step = [device for device in resistors
                if here in device.nets[:2] and device.name not in used]
        if len(step) != 1:
            return []
        device = step[0]
        used.add(device.name)
        chain.append(device)
        first, second = device.nets[:2]
        here = second if first == here else first
    return chain


# ----------------------------------------------------------------------------
# Operating-point deck
# ----------------------------------------------------------------------------

def instance_paths(device, top="xamp"):
    if device.kind == "mosfet":
        base = device.model.split("__")[-1]
        mosfet = f"m.{top}.{device.name}.msky130_fd_pr__{base}"
        return {parameter: f"@{mosfet}[{parameter}]"
                for parameter in MOSFET_PARAMETERS}
    if device.kind == "mim":
        return {"c": f"@c.{top}.{device.name}.c1[capacitance]"}
    if device.kind == "resistor":
        inner = ".x0" if re.search(r"_\dp\d+$", device.model) else ""
        return {"rbody": f"@r.{top}.{device.name}{inner}.rbody[resistance]",
                "rhead": f"@r.{top}.{device.name}{inner}.rhead[resistance]"}
    return {}


def print_lines(devices):
    return [f"print {path}" for device in devices
            for path in instance_paths(device).values()]


def read_printed(log_text):
    """Values of 'print @...' lines, keyed by the vector name in lower case."""
    values = {}
    for match in re.finditer(r"^(@\S+)\s*=\s*(\S+)\s*$", log_text, re.M):
        values[match.group(1).lower()] = float(match.group(2))
    return values


# ----------------------------------------------------------------------------
# Parameters from an operating point
# ----------------------------------------------------------------------------

def device_values(device, printed):
    values = {}
    for parameter, path in instance_paths(device).items():
        if path.lower() not in printed:
            raise ModelError(f"no {parameter} of {device.name} in the operating point")
        values[parameter] = printed[path.lower()]
    return values


def effective_terminals(device, values):
    """Drain and source as the model sees them, from the sign of vds.

    ngspice prints vds of a PMOS with the sign of an NMOS, so a negative vds
    means a reversed channel for both types."""
    drain, gate, source, bulk = device.nets
    if values["vds"] < 0:
        return source, gate, drain, bulk, True
    return drain, gate, source, bulk, False


def group_parameters(members, printed):
    totals = {key: 0.0 for key in ["gm", "gds", "gmbs", "id", "cgs", "cgd",
                                   "cgb", "cdg", "cdb", "csb"]}
    for device in members:
        values = device_values(device, printed)
        _, _, _, _, swapped = effective_terminals(device, values)
        totals["gm"] += values["gm"]
        totals["gds"] += values["gds"]
        totals["gmbs"] += values["gmbs"]
        totals["id"] += abs(values["id"])
        totals["cgs"] += -values["cgs"] + values["cgso"]
        totals["cgd"] += -values["cgd"] + values["cgdo"]
        totals["cgb"] += -values["cgb"] + values["cgbo"]
        # Drain charge per gate volt beyond the reciprocal Cgd, negative in
        # saturation. It puts a zero near gm/cdg in the right half-plane.
        totals["cdg"] += values["cdg"] - values["cgd"]
        junction_drain, junction_source = values["capbd"], values["capbs"]
        if swapped:
            junction_drain, junction_source = junction_source, junction_drain
        totals["cdb"] += junction_drain
        totals["csb"] += junction_source

    # The schematic draws each output segment as one device of several
    # fingers, so a group of unequal devices is compared finger by finger
    sizes = {(device.width, device.length) for device in members}
    fingers = len(members)
    if len(sizes) != 1:
        sizes = {(device.width / device.fingers, device.length) for device in members}
        fingers = sum(device.fingers for device in members)
    if len(sizes) != 1:
        raise ModelError(f"fingers of unequal size in group {members[0].name}")
    width, length = sizes.pop()
    totals["fingers"] = float(fingers)
    totals["width"] = width
    totals["length"] = length
    return totals


def device_capacitances(device, values):
    """Branches (net, net, farad) of one device outside the groups."""
    if device.kind == "capacitor":
        return [(device.nets[0], device.nets[1], device.values["c"])]
    if device.kind != "mosfet":
        return []
    drain, gate, source, bulk, swapped = effective_terminals(device, values)
    junction_drain, junction_source = values["capbd"], values["capbs"]
    if swapped:
        junction_drain, junction_source = junction_source, junction_drain
    return [
        (gate, source, -values["cgs"] + values["cgso"]),
        (gate, drain, -values["cgd"] + values["cgdo"]),
        (gate, bulk, -values["cgb"] + values["cgbo"]),
        (drain, bulk, junction_drain),
        (source, bulk, junction_source),
    ]


def stray_capacitances(devices, grouped, printed, light):
    """Wiring and ungrouped devices, lumped between the model's nodes."""
    strays = {key: 0.0 for key in stray_keys()}

    def add(first, second, farad):
        inside = [node for node in (first, second) if node in STRAY_NODES]
        if len(inside) == 2 and first != second:
            ordered = sorted(inside, key=STRAY_NODES.index)
            strays["_".join(ordered)] += farad
        elif len(inside) == 1:
            strays[inside[0]] += farad

    floating = FLOATING_NETS if light else set()
    stars = {name: {} for name in floating}
    for device in devices:
        if device.name in grouped or device.kind in ("mim", "resistor"):
            continue
        values = device_values(device, printed) if device.kind == "mosfet" else {}
        for first, second, farad in device_capacitances(device, values):
            first, second = net(first, light), net(second, light)
            if first == second:
                continue
            if first in floating or second in floating:
                centre, other = (first, second) if first in floating else (second, first)
                if other not in STRAY_NODES:
                    other = "ground"
                stars[centre][other] = stars[centre].get(other, 0.0) + farad
                continue
            add(first, second, farad)

    # A floating net bridges its neighbours in series. Star to mesh is exact
    # for a net that carries no conductance.
    for branches in stars.values():
        total = sum(branches.values())
        if total <= 0.0:
            continue
        ends = sorted(branches)
        for position, first in enumerate(ends):
            for second in ends[position + 1:]:
                farad = branches[first] * branches[second] / total
                if first == "ground":
                    add(second, "ground", farad)
                elif second == "ground":
                    add(first, "ground", farad)
                else:
                    add(first, second, farad)
    return strays


def extract_parameters(devices, printed, load, light):
    groups = find_groups(devices, light)
    passives = find_passives(devices)

    parameters = {}
    for group, members in groups.items():
        parameters[group] = group_parameters(members, printed)

    values = {}
    for name in ("cc", "cf"):
        values[name] = sum(device_values(device, printed)["c"]
                           for device in passives[name])
    for name in ("rz", "rb"):
        values[name] = sum(sum(device_values(device, printed).values())
                           for device in passives[name])
    values.update(load)
    parameters["passive"] = values

    grouped = {device.name for members in groups.values() for device in members}
    parameters["stray"] = stray_capacitances(devices, grouped, printed, light)
    return parameters


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

def write_parameters(path, parameters, header):
    lines = [f"# {line}" for line in header]
    for section in ["operating"] + list(GROUPS) + ["passive", "stray", "noise"]:
        if section not in parameters:
            continue
        lines.append("")
        lines.append(f"[{section}]")
        for key, value in parameters[section].items():
            if not math.isfinite(value):
                raise ModelError(f"{section}.{key} is not finite")
            lines.append(f"{key:<10} = {value:.9e}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# netlist_to_spice.py    routed sequencer netlist to kit-cell SPICE
# ----------------------------------------------------------------------------

import os
import re
import sys
from collections import Counter
from pathlib import Path

PORTS = ["vdd", "vss", "clk", "en", "light", "bias_en", "pre", "out_en", "light_en",
         "ready"]
RAILS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}

CELL_SPICE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "sky130A/libs.ref/sky130_fd_sc_hd/spice"


def fail(message):
    print(f"netlist_to_spice: {message}", file=sys.stderr)
    sys.exit(1)


# ----------------------------------------------------------------------------
# Kit cells
# ----------------------------------------------------------------------------

def read_cells():
    """Port list of each kit cell, and whether it holds any device."""
    cells = {}
    for path in sorted(CELL_SPICE.glob("*.spice")):
        name = None
        for line in path.read_text().splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                name = words[1]
                cells[name] = {"ports": words[2:], "devices": 0}
            elif words[0].lower() == ".ends":
                name = None
            elif name and words[0][0].upper() in "XMD":
                cells[name]["devices"] += 1
    if not cells:
        fail(f"no cell subcircuits under {CELL_SPICE}")
    return cells


# ----------------------------------------------------------------------------
# Routed netlist
# ----------------------------------------------------------------------------

SPICE_NAMES = {}


def net_name(escaped):
    original = escaped.replace("\\", "").strip()
    name = re.sub(r"[^A-Za-z0-9_]", "_", original)
    if SPICE_NAMES.setdefault(name, original) != original:
        fail(f"{original} and {SPICE_NAMES[name]} would both be {name}")
    return name


def read_verilog(path):
    text = re.sub(r"//.*", "", Path(path).read_text())
    module = re.search(r"\bmodule\s+tobra_seq\s*\((.*?)\)\s*;(.*)\bendmodule\b", text, re.S)
    if not module:
        fail(f"no module tobra_seq in {path}")
    ports, body = module.groups()

    # The flow lists the ports by name, so only the set can be compared
    signals = sorted(port for port in PORTS if port not in RAILS.values())
    if sorted(re.findall(r"\w+", ports)) != signals:
        fail(f"the ports of {path} are not {', '.join(signals)}")
    if re.search(r"\bassign\b", body):
        fail(f"{path} holds assign statements, which this script does not map")

    instances = []
    pattern = re.compile(r"(\w+)\s+(\\\S+|\w+)\s*\((.*?)\)\s*;", re.S)
    for cell, name, pins in pattern.findall(body):
        if cell in ("input", "output", "inout", "wire"):
            continue
        connections = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(\s*(\\\S+\s|[^()\s]+)\s*\)", pins):
            connections[pin] = net_name(net)
        instances.append((net_name(name), cell, connections))
    if not instances:
        fail(f"no cell instances in {path}")
    return instances


def read_def_components(path):
    text = Path(path).read_text()
    block = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", text, re.S | re.M)
    if not block:
        fail(f"no COMPONENTS section in {path}")
    return re.findall(r"^\s*-\s+(\S+)\s+(\S+)", block.group(1), re.M)


# ----------------------------------------------------------------------------
# Subcircuit
# ----------------------------------------------------------------------------

def main():
    if len(sys.argv) != 4:
        fail("usage: netlist_to_spice.py ROUTED.v ROUTED.def OUT.spice")
    verilog, def_file, output = sys.argv[1:]

    cells = read_cells()
    instances = read_verilog(verilog)
    in_netlist = {name for name, _, _ in instances}

    lines = []
    for name, cell, connections in instances:
        if cell not in cells:
            fail(f"{cell} of {name} is not a kit cell")
        nodes = []
        for port in cells[cell]["ports"]:
            if port in RAILS:
                nodes.append(RAILS[port])
            elif port in connections:
                nodes.append(connections[port])
            else:
                # An output left open by synthesis, such as a half adder's sum
                nodes.append(f"open_{name}_{port}")
        lines.append(f"x{name} {' '.join(nodes)} {cell}")

    # Physical-only cells are missing from the Verilog. Those without
    # devices (taps, fill) are dropped; any with devices (decap) sits on the
    # rails, because its leakage belongs to the power-down figure.
    dropped = Counter()
    kept = Counter()
    for name, cell in read_def_components(def_file):
        if net_name(name) in in_netlist:
            continue
        if cell not in cells:
            fail(f"physical cell {cell} of {name} is not a kit cell")
        ports = cells[cell]["ports"]
        if cells[cell]["devices"] == 0:
            dropped[cell] += 1
            continue
        if not all(port in RAILS for port in ports):
            fail(f"{name} ({cell}) is missing from {verilog} but has signal pins")
        kept[cell] += 1
        lines.append(f"x{net_name(name)} {' '.join(RAILS[port] for port in ports)} {cell}")

    header = [
        f"* Generated by flow/netlist_to_spice.py from {verilog} and {def_file}",
        f"* {len(instances)} logic cells",
    ]
    header += [f"* physical cell on the rails: {count} x {cell}"
               for cell, count in sorted(kept.items())]
    header += [f"* dropped, no devices: {count} x {cell}"
               for cell, count in sorted(dropped.items())]

    text = "\n".join(header + ["", f".subckt tobra_seq {' '.join(PORTS)}"]
                     + lines + [".ends tobra_seq", ""])
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text(text)


if __name__ == "__main__":
    main()

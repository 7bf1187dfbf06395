# ----------------------------------------------------------------------------
# top_wires.py    top-level wire loads from the macro's extraction
# ----------------------------------------------------------------------------

import hashlib
import re
import subprocess
import sys
from pathlib import Path

TOP       = "tobra_drive"
SCHEMATIC = Path("netlist/tobra_drive.spice")
EXTRACTED = Path("build/extracted")
OUTPUT    = Path("bench/tobra_drive_wires.spice")

PORTS = ["vdd", "vin", "vout", "en", "light", "clk", "ready",
         "trim6", "trim5", "trim4", "trim3", "trim2", "trim1", "trim0"]
INNER = ["pre", "bias_en", "out_en", "light_en", "vbn", "vbff"]

# A block's extraction may exceed the macro's on a net by this much, where
# the top's metal shields a block's own wiring
SLACK = 0.02


def fail(message):
    print(f"top_wires: {message}", file=sys.stderr)
    sys.exit(1)


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def lines_of(path):
    if not path.exists():
        fail(f"no {path}")
    return path.read_text().replace("\n+", " ").splitlines()


def capacitors(path, cell):
    """(node, node, farad) of every wiring capacitor in the cell's subcircuit."""
    inside, found, seen = False, [], False
    for line in lines_of(path):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
            seen |= inside
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Cc":
            if len(words) != 4:
                fail(f"{path}: cannot read '{line}'")
            try:
                found.append((words[1], words[2], float(words[3])))
            except ValueError:
                fail(f"{path}: cannot read the value of '{line}'")
    if not seen:
        fail(f"{path} defines no subcircuit {cell}")
    if not found:
        fail(f"{path} holds no wiring capacitor in {cell}")
    return found


def block_ports():
    """{block: {port: top net}} of the analog blocks in the top schematic."""
    blocks = {}
    subckts = {}
    for path in (SCHEMATIC.parent / "tobra_amp.spice", SCHEMATIC.parent / "tobra_bias.spice"):
        for line in lines_of(path):
            words = line.split()
            if words and words[0].lower() == ".subckt":
                subckts[words[1]] = words[2:]
    for line in lines_of(SCHEMATIC):
        words = line.split()
        if words and words[0][0] in "Xx" and words[-1] in subckts:
            ports = subckts[words[-1]]
            if len(words) - 2 != len(ports):
                fail(f"{SCHEMATIC}: '{line}' does not match the ports of {words[-1]}")
            blocks[words[-1]] = dict(zip(ports, words[1:-1]))
    if sorted(blocks) != ["tobra_amp", "tobra_bias"]:
        fail(f"{SCHEMATIC} instantiates {sorted(blocks)}, not both analog blocks")
    return blocks


def wiring(caps, names):
    """Capacitance on the nets named, once shorted together."""
    names = set(names)
    return sum(value for one, other, value in caps if (one in names) != (other in names))


def digest(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()[:12]


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        fail(f"git: {error}")
    return head + (" with uncommitted changes" if dirty else "")


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    macro = capacitors(EXTRACTED / f"{TOP}.spice", TOP)
    blocks = {cell: capacitors(EXTRACTED / f"{cell}.spice", cell) for cell in block_ports()}
    ports = block_ports()
    nodes = {node for one, other, _ in macro for node in (one, other)}

    values = {}
    for net in PORTS + INNER:
        if net not in nodes:
            fail(f"the macro's extraction has no net {net}; label it in the top cell")
        total = wiring(macro, [net])
        own = sum(wiring(blocks[cell], [port for port, top in ports[cell].items() if top == net])
                  for cell in blocks)
        if total - own < -SLACK * total:
            fail(f"{net}: the blocks hold {own * 1e15:.2f} fF, the macro only {total * 1e15:.2f} fF")
        values[net] = max(total - own, 0.0)

    sources = [EXTRACTED / f"{cell}.spice" for cell in (TOP, *blocks)]
    rows = [f"cw_{net:<11} {net if net in PORTS else 'xdut.' + net:<14} vss  {values[net] * 1e15:.2f}f"
            for net in PORTS + INNER]
    header = [
        "* " + "-" * 76,
        "* tobra_drive_wires.spice    top-level wire loads of the macro",
        "* " + "-" * 76,
        "*",
        f"* Generated by bench/top_wires.py at commit {commit()}, from the",
        "* extractions of signoff extract (sha256 prefixes):",
        *(f"*   {path}  {digest(path)}" for path in sources),
        "* Each value is the macro's wiring on the net less the blocks' own.",
        "*",
        "* Included after the top by the whole-macro decks, so the LVS schematic holds",
        "* no capacitor. The deck must name the instance xdut and give its port nets",
        "* the port names.",
        "",
        "* Ports",
        *rows[:len(PORTS)],
        "",
        "* Inner nets",
        *rows[len(PORTS):],
    ]
    OUTPUT.write_text("\n".join(header) + "\n")
    print(f"top_wires: {OUTPUT}, {len(rows)} nets")


if __name__ == "__main__":
    main()

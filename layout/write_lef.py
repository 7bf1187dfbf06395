# ----------------------------------------------------------------------------
# write_lef.py    LEF abstract of a drawn cell, by Magic
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import klayout.db as db

import magic_batch

CORE = "tobra_amp"
ABOVE_MET4 = {"via4": (71, 44), "met5": (72, 20)}

# Class and use of each port, for the macro and its amplifier core
PINS = {
    "vdd":      ("inout",  "power"),
    "vss":      ("inout",  "ground"),
    "vin":      ("input",  "analog"),
    "vout":     ("output", "analog"),
    "en":       ("input",  "signal"),
    "light":    ("input",  "signal"),
    "clk":      ("input",  "clock"),
    "ready":    ("output", "signal"),
    "inp":      ("input",  "analog"),
    "inn":      ("input",  "analog"),
    "out":      ("output", "analog"),
    "vbn":      ("input",  "analog"),
    "vbff":     ("input",  "analog"),
    "out_en":   ("input",  "signal"),
    "light_en": ("input",  "signal"),
    "pre":      ("input",  "signal"),
    **{f"trim{bit}": ("input", "signal") for bit in range(7)},
}


def fail(message):
    print(f"write_lef: {message}", file=sys.stderr)
    sys.exit(1)


# ----------------------------------------------------------------------------
# Ports, labels and the core's outline
# ----------------------------------------------------------------------------

def schematic_ports(cell):
    path = Path("netlist") / f"{cell}.spice"
    if not path.exists():
        fail(f"no schematic {path}")
    text = path.read_text().replace("\n+", " ")
    match = re.search(rf"(?im)^\.subckt\s+{cell}\s+(.*)$", text)
    if not match:
        fail(f"{path} defines no subcircuit {cell}")
    return match[1].split()


def read_layout(gds):
    layout = db.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{gds} has {len(tops)} top cells")
    top = tops[0]

    labels = set()
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each(db.Shapes.STexts):
            labels.add(shape.text.string)

    # Nothing above met4, so a chip's met5 straps cross the bias and the
    # sequencer freely
    for name, number in ABOVE_MET4.items():
        index = layout.find_layer(*number)
        count = 0 if index is None else sum(1 for _ in top.begin_shapes_rec(index))
        if count:
            fail(f"{gds} holds {count} {name} shapes, where the macro must stop at met4")

    # The core's outline, or the whole cell when it is the core
    if top.name == CORE:
        core = top.dbbox()
    else:
        core = db.DBox()
        for instance in top.each_inst():
            if instance.cell.name == CORE:
                core += instance.dbbox()
        if core.empty():
            fail(f"{top.name} holds no instance of {CORE}, so met5 over it cannot be blocked")
    return top.name, labels, core


# ----------------------------------------------------------------------------
# Magic
# ----------------------------------------------------------------------------

def magic_script(gds, lef, cell, ports, labels, core):
    lines = [f"gds read {gds.resolve()}", f"load {cell}", "select top cell", "port makeall"]
    lines += [f"port {label} remove" for label in sorted(labels - set(ports))]
    for port in ports:
        direction, use = PINS[port]
        lines += [f"port {port} class {direction}", f"port {port} use {use}"]

    # obsm5 is locked in the kit's tech file. It blocks met5 in the LEF alone,
    # so the core's MIM top plates are shielded without any met5 in the GDS.
    lines += ["tech unlock obsm5",
              f"box values {core.left}um {core.bottom}um {core.right}um {core.top}um",
              "paint obsm5",
              f"lef write {lef.resolve()} -hide",
              "quit -noprompt"]
    return "\n".join(lines) + "\n"


def run_magic(script, folder):
    try:
        log = magic_batch.run(script, folder, "write_lef", minutes=10)
    except magic_batch.MagicError as error:
        fail(str(error))
    for line in log.splitlines():
        if re.match(r"(?i)(error|.*unknown (command|option)|.*not found)", line):
            fail(f"magic: {line}")


# ----------------------------------------------------------------------------
# The abstract's own checks
# ----------------------------------------------------------------------------

def check_lef(lef, cell, ports, core):
    if not lef.exists():
        fail(f"magic wrote no {lef}")
    text = lef.read_text()
    if not re.search(rf"(?m)^MACRO {cell}\s*$", text):
        fail(f"{lef} has no macro {cell}")
    if not re.search(r"(?m)^\s*CLASS BLOCK ;", text):
        fail(f"{lef} is not of CLASS BLOCK")

    pins = dict(re.findall(r"(?ms)^  PIN (\S+)\s*$(.*?)^  END \1\s*$", text))
    if sorted(pins) != sorted(ports):
        fail(f"pins {sorted(pins)} differ from the ports {sorted(ports)}")
    for name, body in pins.items():
        direction, use = PINS[name]
        if not re.search(rf"DIRECTION {direction.upper()} ;", body):
            fail(f"pin {name} has no DIRECTION {direction.upper()}")
        if not re.search(rf"USE {use.upper()} ;", body):
            fail(f"pin {name} has no USE {use.upper()}")
        if "RECT" not in body:
            fail(f"pin {name} has no shape")
        if "LAYER met5" in body:
            fail(f"pin {name} lies on met5")

    # met5 blocked over the whole core
    obs = re.search(r"(?ms)^  OBS\s*$(.*?)^  END\s*$", text)
    if not obs:
        fail(f"{lef} has no OBS")
    met5 = re.search(r"(?ms)LAYER met5 ;(.*?)(?=LAYER|\Z)", obs[1])
    rects = [tuple(map(float, rect)) for rect in
             re.findall(r"RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;", met5[1] if met5 else "")]
    covered = any(left <= core.left + 0.005 and bottom <= core.bottom + 0.005 and
                  right >= core.right - 0.005 and top >= core.top - 0.005
                  for left, bottom, right, top in rects)
    if not covered:
        fail(f"OBS does not block met5 over the core ({core})")
    return len(pins)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    if len(sys.argv) != 3:
        fail("usage: write_lef.py CELL.gds CELL.lef")
    gds, lef = Path(sys.argv[1]), Path(sys.argv[2])
    if not gds.exists():
        fail(f"no layout {gds}")

    cell, labels, core = read_layout(gds)
    ports = schematic_ports(cell)
    if missing := [port for port in ports if port not in labels]:
        fail(f"ports with no label in the top cell of {gds}: {' '.join(missing)}")
    if unknown := [port for port in ports if port not in PINS]:
        fail(f"ports with no class and use: {' '.join(unknown)}")

    lef.unlink(missing_ok=True)
    run_magic(magic_script(gds, lef, cell, ports, labels, core), lef.parent / f"{cell}.magic")
    count = check_lef(lef, cell, ports, core)
    print(f"write_lef: {lef}, {count} pins, met5 blocked over {core}")


if __name__ == "__main__":
    main()

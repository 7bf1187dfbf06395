# ----------------------------------------------------------------------------
# implant.py    enclosure of diffusion and tap by their implant on a drawn layout
# ----------------------------------------------------------------------------
#
# The kit's rules ask nsdm (psdm) to enclose n-type (p-type) diffusion and tap
# by 0.125 um, except on an edge that butts diffusion or tap of the other type
# (the kit's rule list names the diffusion's case nsd.5a and psd.5a and the
# tap's 5b; this script reports both as 5a). The kit's KLayout deck has no
# such rule, and signoff's run of Magic's rules does not report it on a GDS
# that misses it. This script checks the flattened top cell: each edge of the
# n-type (p-type) diffusion and tap, less its butting parts, must have its own
# implant over the 0.125 um band outside it. Diffusion or tap under neither
# implant counts as one more violation, since it has no enclosure at all. It
# prints each marker, a count per rule and 'violations = N'. Under signoff, it
# also checks that the layout holds as many gates as the extracted circuit in
# $SIGNOFF_NETLIST holds transistors.

import os
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
from primitives import LAYERS  # noqa: E402
from netlists import subcircuit_devices  # noqa: E402

ENCLOSURE = 0.125    # um, the kit's nsd.5a and psd.5a


def fail(message):
    print(f"implant: {message}", file=sys.stderr)
    sys.exit(1)


def region(layout, cell, name):
    """The cell's shapes on one layer, flattened."""
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))


def markers(layout, cell):
    """Markers of each rule, as merged regions, in the cell's database units."""
    difftap = (region(layout, cell, "diff") + region(layout, cell, "tap")).merged()
    if difftap.is_empty():
        fail(f"{cell.name} holds no diffusion or tap, so nothing was checked")
    nsdm, psdm = region(layout, cell, "nsdm").merged(), region(layout, cell, "psdm").merged()
    n_type, p_type = difftap & nsdm, difftap & psdm
    band = round(ENCLOSURE / layout.dbu)
    found = {}
    for rule, own, other, implant in (("nsd.5a", n_type, p_type, nsdm),
                                      ("psd.5a", p_type, n_type, psdm)):
        edges = own.edges() - other.edges()
        found[rule] = (edges.extended_out(band) - implant).merged()
    found["no implant"] = (difftap - nsdm - psdm).merged()
    return found


def gates(layout, cell):
    """Gates drawn, one for each piece of poly over diffusion."""
    return (region(layout, cell, "poly") & region(layout, cell, "diff")).merged().count()


def transistors(path, name):
    """Transistors in the cell's subcircuit, in a flat netlist."""
    count = subcircuit_devices(path, name, r"sky130_fd_pr__(?:special_)?[np]fet_\w+")
    if count is None:
        fail(f"{path} holds no subcircuit {name}")
    return count


def main():
    if len(sys.argv) not in (2, 3):
        fail("usage: implant.py CELL.gds [CELL]")
    gds = Path(sys.argv[1])
    name = sys.argv[2] if len(sys.argv) == 3 else gds.stem
    if not gds.exists():
        fail(f"no layout {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        fail(f"{gds} could not be read: {error}")
    if not layout.has_cell(name):
        fail(f"{gds} holds no cell {name}")
    cell = layout.cell(name)

    # The layout checked is the circuit that signoff extracted
    if os.environ.get("SIGNOFF_NETLIST"):
        drawn, extracted = gates(layout, cell), transistors(Path(os.environ["SIGNOFF_NETLIST"]), name)
        if drawn != extracted:
            fail(f"{gds} holds {drawn} gates, but the extracted {name} holds {extracted} transistors")
        print(f"{name}: {drawn} gates, as many as the extracted transistors")

    total = 0
    for rule, found in markers(layout, cell).items():
        for polygon in found.each():
            box = polygon.bbox().to_dtype(layout.dbu)
            print(f"{rule}: ({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f})")
        print(f"{name} {rule}: {found.count()}")
        total += found.count()
    print(f"violations = {total}")


if __name__ == "__main__":
    main()

# ----------------------------------------------------------------------------
# tobra_drive.py    layout of the whole buffer macro
# ----------------------------------------------------------------------------

import os
import re
import sys

import klayout.db as db

from primitives import RING, box, label, start, tap_ring, via_stack

AMP_GDS  = "build/gds/tobra_amp.gds"
BIAS_GDS = "build/gds/tobra_bias.gds"
FLOW     = "build/flow/results/sky130hd/tobra_seq/base"
SEQ_GDS  = FLOW + "/6_final.gds"
SEQ_DEF  = FLOW + "/6_final.def"
KIT_GDS  = "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"

canvas = start("tobra_drive")

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# Supply straps at the left edge, vdd outermost
STRAP_W    = 4.0
VDD_X      = 0.0
VSS_X      = 5.0

# Sequencer die, with its tap ring 1 um outside it
SEQ_X      = 11.5
SEQ_Y      = 146.0
SEQ_GAP    = 1.0

# Channel between the left column and the core: one met3 lane a net, from
# the ring's outer edge to the first lane and from the last lane to the core
LANE_GAP   = 2.2
LANE_W     = 0.4
LANE_PITCH = 0.8
CORE_GAP   = 1.6

# Lanes, from the sequencer outwards; the static trim lanes lie nearest the
# core, whose out trunk runs beside them
LANES = ["clk", "en", "light", "ready", "bias_en", "pre", "out_en", "light_en",
         "trim6", "trim5", "trim4", "trim3", "trim2", "trim1", "trim0"]
TOP_PINS = ["clk", "en", "light", "ready", "trim6", "trim5", "trim4", "trim3",
            "trim2", "trim1", "trim0"]
TOP_PIN_X     = 16.0
TOP_PIN_PITCH = 4.0
TURN_RISE     = 4.0   # sequencer die to the lowest turn row
TURN_PITCH    = 1.0

# Rows of the horizontal met4 links: a centre, or a span from bottom to top
VSS_FEED     = (2.0, 5.0)
PRE_ROW      = 14.9
VBN_ROW      = 42.9
VIN_ROW      = (45.9, 46.9)
FEEDBACK_ROW = (50.5, 51.3)
VBFF_ROW     = 62.0
BIAS_EN_ROW  = 90.0
BIAS_PRE_ROW = 112.0
OUT_EN_ROW   = 115.5
LIGHT_EN_ROW = 97.5
VDD_FEED     = (119.5, 122.0)
VOUT_ROW     = (136.0, 142.0)

WIRE = 0.3           # signal link height in met4
PAD  = 0.25          # half side of a via pad


# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------

def load(path, name):
    """Copy one cell and its tree from a GDS file into the macro's layout."""
    source = db.Layout()
    source.read(path)
    if not source.has_cell(name):
        raise SystemExit(f"{path}: no cell {name}")
    cell = canvas.layout.create_cell(name)
    cell.copy_tree(source.cell(name))
    return cell


def kit_cells(cell):
    """Redraw every kit cell under the sequencer from the kit's own GDS. The
    flow streams out its own copy of the library, whose clkdlybuf4s15_1
    differs in poly and licon and fails licon.8a in Magic's rules."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SystemExit("PDK_ROOT is not set")
    kit = db.Layout()
    kit.read(os.path.join(pdk_root, KIT_GDS))
    layout = canvas.layout
    for index in cell.called_cells():
        child = layout.cell(index)
        if not child.name.startswith("sky130_fd_sc_hd__"):
            continue
        if not kit.has_cell(child.name):
            raise SystemExit(f"{child.name} is not in the kit's GDS")
        child.clear()
        child.copy_tree(kit.cell(child.name))


def place(cell, trans):
    canvas.top.insert(db.DCellInstArray(cell.cell_index(), trans))


def trunks(cell, trans):
    """{port: box} of the met3 trunk under each port label of a block, in the
    macro's frame. The trunk is the piece of met3 through the label across
    and then along it, since a trunk may run on into a plate."""
    layout = canvas.layout
    region = db.Region(cell.begin_shapes_rec(canvas.index["m3"])).merged()
    far = 10 ** 7
    found = {}
    for shape in cell.shapes(canvas.index["m3.label"]).each():
        if not shape.is_text():
            continue
        name, point = shape.text.string, shape.text.position()
        across = piece(region & db.Region(db.Box(-far, point.y - 1, far, point.y + 1)), point)
        along = piece(region & db.Region(db.Box(across.left, -far, across.right, far)), point)
        if not across or not along:
            raise SystemExit(f"{cell.name}: label {name} lies on no met3")
        trunk = db.Box(across.left, along.bottom, across.right, along.top)
        found[name] = trunk.to_dtype(layout.dbu).transformed(trans)
    return found


def piece(region, point):
    for polygon in region.each():
        if polygon.bbox().contains(point):
            return polygon.bbox()
    return None


# ----------------------------------------------------------------------------
# Sequencer pins and supply stripes from the flow's DEF
# ----------------------------------------------------------------------------

def read_def(path):
    text = open(path).read()
    scale = int(re.search(r"UNITS\s+DISTANCE\s+MICRONS\s+(\d+)", text)[1])
    numbers = re.search(r"DIEAREA\s*\(\s*(-?\d+)\s+(-?\d+)\s*\)\s*\(\s*(-?\d+)\s+(-?\d+)\s*\)", text)
    die = db.DBox(*(int(value) / scale for value in numbers.groups()))

    pins = {}
    section = re.search(r"^PINS\b.*?^END PINS", text, re.M | re.S)[0]
    for entry in re.split(r"\n\s*-\s+", section)[1:]:
        name = entry.split()[0]
        if re.search(r"USE\s+(POWER|GROUND)", entry):
            continue
        layers = re.findall(r"LAYER\s+(\w+)\s*\(\s*(-?\d+)\s+(-?\d+)\s*\)\s*\(\s*(-?\d+)\s+(-?\d+)\s*\)", entry)
        where = re.search(r"(?:PLACED|FIXED)\s*\(\s*(-?\d+)\s+(-?\d+)\s*\)\s*(\w+)", entry)
        if len(layers) != 1 or not where or where[3] != "N":
            raise SystemExit(f"{path}: pin {name} is not one shape placed N")
        layer, *corners = layers[0]
        x, y = int(where[1]), int(where[2])
        x1, y1, x2, y2 = (int(value) for value in corners)
        pins[name] = (layer, db.DBox((x + x1) / scale, (y + y1) / scale,
                                     (x + x2) / scale, (y + y2) / scale))

    stripes = {"vdd": [], "vss": []}
    section = re.search(r"^SPECIALNETS\b.*?^END SPECIALNETS", text, re.M | re.S)[0]
    for entry in re.split(r"\n\s*-\s+", section)[1:]:
        use = re.search(r"USE\s+(POWER|GROUND)", entry)
        if not use:
            continue
        net = "vdd" if use[1] == "POWER" else "vss"
        pattern = (r"met4\s+(\d+)\s+\+\s+SHAPE\s+STRIPE\s*\(\s*(-?\d+)\s+(-?\d+)\s*\)"
                   r"\s*\(\s*(-?\d+|\*)\s+(-?\d+|\*)\s*\)")
        for width, x1, y1, x2, y2 in re.findall(pattern, entry):
            x2 = x1 if x2 == "*" else x2
            y2 = y1 if y2 == "*" else y2
            if x1 != x2:
                raise SystemExit(f"{path}: the {net} stripe at y {int(y1) / scale} is not vertical")
            half = int(width) / 2
            stripes[net].append(db.DBox((int(x1) - half) / scale, int(y1) / scale,
                                        (int(x1) + half) / scale, int(y2) / scale))
    if not stripes["vdd"] or not stripes["vss"]:
        raise SystemExit(f"{path}: no met4 stripes of both supplies")
    return die, pins, stripes


def seq_trans(die, pins):
    """Mirror the sequencer when its pins face west, so that they face the
    channel; pins on any other side are refused."""
    sides = set()
    for name, (_, pin) in pins.items():
        if pin.left <= die.left + 0.01:
            sides.add("west")
        elif pin.right >= die.right - 0.01:
            sides.add("east")
        else:
            raise SystemExit(f"sequencer pin {name} is on neither the west nor the east side")
    if len(sides) != 1:
        raise SystemExit("the sequencer's pins lie on both sides")
    if sides == {"east"}:
        return db.DTrans(SEQ_X - die.left, SEQ_Y - die.bottom)
    return db.DTrans(db.DTrans.M90, SEQ_X + die.right, SEQ_Y - die.bottom)


# ----------------------------------------------------------------------------
# Wiring helpers
# ----------------------------------------------------------------------------

def pad(x, y, lower="m3", upper="m4"):
    via_stack(x - PAD, y - PAD, x + PAD, y + PAD, lower, upper)


def hlink(x1, x2, y, height=WIRE, layer="m4"):
    box(layer, x1, y - height / 2, x2, y + height / 2)


def drop(trunk, y):
    """A via pad on a block's trunk at y, which must lie on it."""
    if not trunk.bottom + PAD <= y <= trunk.top - PAD:
        raise SystemExit(f"y {y:.2f} is off the trunk {trunk}")
    pad(trunk.center().x, y)


def pin(layer, net, x1, y1, x2, y2):
    box(layer, x1, y1, x2, y2)
    box(layer + ".pin", x1, y1, x2, y2)
    label(layer, net, (x1 + x2) / 2, (y1 + y2) / 2)


def jumper(x1, x2, y1, y2):
    """met3 under a met4 strap, with via arrays on its two ends."""
    box("m3", x1, y1, x2, y2)
    via_stack(x1, y1, x1 + 2.0, y2, "m3", "m4")
    via_stack(x2 - 2.0, y1, x2, y2, "m3", "m4")


def main(path):
    amp = load(AMP_GDS, "tobra_amp")
    bias = load(BIAS_GDS, "tobra_bias")
    seq = load(SEQ_GDS, "tobra_seq")
    kit_cells(seq)
    amp_box = amp.dbbox()
    bias_box = bias.dbbox()
    die, seq_pins, stripes = read_def(SEQ_DEF)

    # ------------------------------------------------------------------------
    # Placement
    # ------------------------------------------------------------------------

    # The bias is mirrored, so its trunks face the core's; its right edge
    # meets the sequencer's ring
    ring_right = SEQ_X + die.width() + SEQ_GAP + RING
    lane_x = ring_right + LANE_GAP
    core_x = lane_x + (len(LANES) - 1) * LANE_PITCH + CORE_GAP
    amp_trans = db.DTrans(core_x, 0.0)
    bias_trans = db.DTrans(db.DTrans.M90, ring_right + bias_box.left, 0.0)
    trans = seq_trans(die, seq_pins)
    place(amp, amp_trans)
    place(bias, bias_trans)
    place(seq, trans)
    core = trunks(amp, amp_trans)
    reference = trunks(bias, bias_trans)
    seq_box = die.transformed(trans)
    pins = {name: (layer, shape.transformed(trans)) for name, (layer, shape) in seq_pins.items()}
    width = core_x + amp_box.right
    height = amp_box.top

    # ------------------------------------------------------------------------
    # Supply straps, the pins of vdd and vss
    # ------------------------------------------------------------------------

    vdd_right = VDD_X + STRAP_W
    vss_right = VSS_X + STRAP_W
    pin("m4", "vdd", VDD_X, 0.0, vdd_right, height)
    pin("m4", "vss", VSS_X, 0.0, vss_right, height)
    inside = vss_right + 0.6

    # vss to the bias and the core along the bottom
    low, high = VSS_FEED
    box("m4", VSS_X, low, core["vss"].right, high)
    for trunk in (reference["vss"], core["vss"]):
        via_stack(trunk.left, low, trunk.right, high, "m3", "m4")

    # vdd to the bias and the core, under the vss strap
    low, high = VDD_FEED
    jumper(VDD_X + 0.5, inside + 2.0, low, high)
    box("m4", inside, low, core["vdd"].right, high)
    for trunk in (reference["vdd"], core["vdd"]):
        via_stack(trunk.left, low, trunk.right, high, "m3", "m4")

    # ------------------------------------------------------------------------
    # Sequencer: tap ring, supply bars and their stripes
    # ------------------------------------------------------------------------

    ring = tap_ring(seq_box.left - SEQ_GAP, seq_box.bottom - SEQ_GAP,
                    seq_box.right + SEQ_GAP, seq_box.top + SEQ_GAP, "vss")

    # The vss bar lies over the ring's lower side and ties it; the vdd bar
    # reaches its strap under the vss strap
    vss_bar = (seq_box.bottom - 2.5, seq_box.bottom - 0.5)
    box("m4", VSS_X, vss_bar[0], ring[2], vss_bar[1])
    side = (ring[1], ring[1] + RING)
    x = ring[0] + 2.0
    while x < ring[2] - 2.0:
        via_stack(x - PAD, side[0], x + PAD, side[1], "m1", "m4")
        x += 8.0
    vdd_bar = (seq_box.top + 0.5, seq_box.top + 2.5)
    box("m4", inside, vdd_bar[0], ring[2], vdd_bar[1])
    jumper(VDD_X + 0.5, inside + 2.0, *vdd_bar)
    for stripe in stripes["vss"]:
        stripe = stripe.transformed(trans)
        box("m4", stripe.left, vss_bar[1] - 0.1, stripe.right, stripe.bottom + 0.1)
    for stripe in stripes["vdd"]:
        stripe = stripe.transformed(trans)
        box("m4", stripe.left, stripe.top - 0.1, stripe.right, vdd_bar[0] + 0.1)

    # ------------------------------------------------------------------------
    # Channel lanes
    # ------------------------------------------------------------------------

    lane = {net: lane_x + k * LANE_PITCH for k, net in enumerate(LANES)}
    reach = {}

    def run(net, y, lower="m3", upper="m4"):
        low, high = reach.get(net, (y, y))
        reach[net] = (min(low, y), max(high, y))
        pad(lane[net], y, lower, upper)

    # Sequencer pins out through the ring to their lanes
    stub_x = ring[2] + 0.6 + PAD
    for name, (layer, shape) in pins.items():
        y = shape.center().y
        metal = {"met1": "m1", "met2": "m2", "met3": "m3", "met4": "m4"}[layer]
        box(metal, shape.left, shape.bottom, stub_x + PAD, shape.top)
        if metal != "m4":
            via_stack(stub_x - PAD, y - PAD, stub_x + PAD, y + PAD, metal, "m4")
        hlink(stub_x - PAD, lane[name], y)
        run(name, y)

    # Pins on the top edge, down to their turn rows and over to their lanes
    for k, net in enumerate(TOP_PINS):
        x = TOP_PIN_X + k * TOP_PIN_PITCH
        y = seq_box.top + TURN_RISE + k * TURN_PITCH
        pin("m3", net, x - 0.4, height - 1.0, x + 0.4, height)
        box("m3", x - 0.2, y - PAD, x + 0.2, height - 0.5)

        # The long turn runs in met2, so the inputs' gates see no met4 of it
        # while met4 is etched (antenna rule)
        pad(x, y, "m2", "m3")
        hlink(x - PAD, lane[net] + PAD, y, layer="m2")
        run(net, y, "m2", "m3")

    # Links west into the bias
    for net, y in (("bias_en", BIAS_EN_ROW), ("pre", BIAS_PRE_ROW)):
        drop(reference[net], y)
        hlink(reference[net].center().x, lane[net], y)
        run(net, y)
        label("m4", net, (reference[net].right + lane[net]) / 2, y)

    # Links east into the core, the trims at the rows of the core's own
    # trim links
    rows = [("pre", PRE_ROW), ("out_en", OUT_EN_ROW), ("light_en", LIGHT_EN_ROW)]
    rows += [(f"trim{bit}", core[f"trim{bit}"].center().y) for bit in range(7)]
    for net, y in rows:
        drop(core[net], y)
        hlink(lane[net], core[net].center().x, y)
        run(net, y)
    for net in ("out_en", "light_en"):
        label("m4", net, (lane[net] + core_x) / 2, dict(rows)[net])

    for net, (low, high) in reach.items():
        x = lane[net]
        box("m3", x - LANE_W / 2, low - PAD, x + LANE_W / 2, high + PAD)

    # ------------------------------------------------------------------------
    # Analog wiring: vbn, vbff, vin, vout and the feedback
    # ------------------------------------------------------------------------

    for net, y in (("vbn", VBN_ROW), ("vbff", VBFF_ROW)):
        drop(reference[net], y)
        drop(core[net], y)
        hlink(reference[net].center().x, core[net].center().x, y, 0.6)
        label("m4", net, (reference["vdd"].right + lane_x) / 2, y)

    # vin enters under the straps in met3, over the bias's devices, and
    # rises to met4 before the bias's trunks
    low, high = VIN_ROW
    trunk = core["inp"]
    pin("m3", "vin", 0.0, low, 1.0, high)
    box("m3", 0.0, low, reference["kick"].left - 1.0, high)
    rise = reference["kick"].left - 1.0 - 2 * PAD
    via_stack(rise, low, rise + 2 * PAD, high, "m3", "m4")
    box("m4", rise, low, trunk.right, high)
    box("m3", trunk.left, low, trunk.right, trunk.bottom + 0.5)
    via_stack(trunk.left, low, trunk.right, high, "m3", "m4")

    # The out trunk runs down to the feedback link into inn
    out = core["out"]
    low, high = FEEDBACK_ROW
    box("m3", out.left, low, out.right, out.bottom + 0.5)
    via_stack(out.left, low, out.right, high, "m3", "m4")
    box("m4", out.left, low, core["inn"].right, high)
    via_stack(core["inn"].left, low, core["inn"].right, high, "m3", "m4")

    # vout leaves beside M5 and M6, under the straps in met3
    low, high = VOUT_ROW
    pin("m3", "vout", 0.0, low, 1.0, high)
    box("m3", 0.0, low, inside + 2.0, high)
    via_stack(inside, low, inside + 2.0, high, "m3", "m4")
    box("m4", inside, low, out.right, high)
    via_stack(out.left, low, out.right, high, "m3", "m4")

    box("boundary", 0.0, 0.0, width, height)
    canvas.write(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/tobra_drive.gds")

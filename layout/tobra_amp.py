# ----------------------------------------------------------------------------
# tobra_amp.py    layout of the amplifier core
# ----------------------------------------------------------------------------

import os
import sys

import klayout.db as db

# ----------------------------------------------------------------------------
# Device sizes
# ----------------------------------------------------------------------------

PAIR_W,   PAIR_L,   PAIR_NF   = 180.0, 1.5, 16
MIRROR_W, MIRROR_L, MIRROR_NF = 42.0,  1.5, 4
TAIL_W,   TAIL_L,   TAIL_UNITS = 16.0, 2.0, 6
M5_W,     M5_L,     M5_NF     = 768.0, 1.2, 32
HEADER_W, HEADER_L, HEADER_NF = 500.0, 0.25, 20
M6_W,     M6_L,     M6_NF     = 100.0, 0.5, 50
PRE_W,    PRE_L               = 4.0,   0.15
CLAMP_W,  CLAMP_L             = 1.0,   0.15
INV_W,    INV_L               = 2.0,   0.5

CC_SIDE, CC_ROWS = 21.54, 3
CF_SIDE, CF_ROWS = 17.405, 2
RB_W, RB_STRIP, RB_STRIPS = 0.35, 34.0, 6
RZ_W, RZ_STRIP = 1.41, 6.3

# ----------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ----------------------------------------------------------------------------

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20),
    "rpm": (86, 20), "boundary": (235, 4),
    "m3.label": (70, 5),
}

# Cut size, spacing and the metal margin kept around it
CUTS = {
    "licon": (0.17, 0.17, 0.08),
    "mcon":  (0.17, 0.19, 0.06),
    "via1":  (0.15, 0.17, 0.085),
    "via2":  (0.20, 0.20, 0.085),
    "via3":  (0.20, 0.20, 0.09),
}
STACK = ["li", "m1", "m2", "m3", "m4"]
STACK_CUT = {"li": "mcon", "m1": "via1", "m2": "via2", "m3": "via3"}

SD = 0.29            # source or drain length between gates
ENDCAP = 0.15        # poly beyond diffusion
BAR_GAP = 0.3        # diffusion to gate bar
BAR_H = 0.45         # gate bar height
STRAP = 0.26         # source and drain strap width in met1
BUS = 0.5            # bus height in met2
BUS_PITCH = 1.0
RING = 0.5           # tap ring width
RING_GAP = 0.8       # device to tap ring
GRID = 0.005

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("tobra_amp")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}


def snap(value):
    return round(value / GRID) * GRID


def box(layer, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    top.shapes(index[layer]).insert(db.DBox(x1, y1, x2, y2))


def label(layer, text, x, y):
    top.shapes(index[layer + ".label"]).insert(db.DText(text, snap(x), snap(y)))


def cuts(layer, x1, y1, x2, y2):
    """Fill a rectangle with a centred array of cuts, at least one."""
    size, space, _ = CUTS[layer]
    pitch = size + space
    nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    x0 = snap((x1 + x2 - (nx - 1) * pitch - size) / 2)
    y0 = snap((y1 + y2 - (ny - 1) * pitch - size) / 2)
    for i in range(nx):
        for j in range(ny):
            x = x0 + i * pitch
            y = y0 + j * pitch
            box(layer, x, y, x + size, y + size)


def via_stack(x1, y1, x2, y2, lower, upper):
    """Metal on every level from lower to upper, with cuts between them."""
    levels = STACK[STACK.index(lower):STACK.index(upper) + 1]
    for level in levels:
        box(level, x1, y1, x2, y2)
    for level in levels[:-1]:
        cut = STACK_CUT[level]
        margin = CUTS[cut][2]
        cuts(cut, x1 + margin, y1 + margin, x2 - margin, y2 - margin)


# ----------------------------------------------------------------------------
# Finger array
# ----------------------------------------------------------------------------

def finger_array(x, y, width, length, gates, regions, kind, flip=False,
                 heads=False, lift=0.0):
    """Gates and regions in one diffusion row; gates contact above (or below
    with flip) through one poly bar, or through a head on each gate."""
    assert len(regions) == len(gates) + 1
    sign = -1 if flip else 1
    pitch = SD + length
    right = x + len(regions) * SD + len(gates) * length
    box("diff", x, y, right, y + width)
    implant = "nsdm" if kind == "n" else "psdm"
    box(implant, x - 0.125, y - 0.125, right + 0.125, y + width + 0.125)
    if kind == "lvt":
        box("lvtn", x - 0.2, y - 0.2, right + 0.2, y + width + 0.2)

    # Source and drain contacts
    centres = []
    for i in range(len(regions)):
        cx = x + i * pitch + SD / 2
        centres.append(cx)
        cuts("licon", cx - 0.085, y + 0.06, cx + 0.085, y + width - 0.06)
        box("li", cx - 0.085, y - 0.05, cx + 0.085, y + width + 0.05)
        cuts("mcon", cx - 0.085, y + 0.06, cx + 0.085, y + width - 0.06)
        box("m1", cx - STRAP / 2, y, cx + STRAP / 2, y + width)

    # Gates and their contacts
    edge = y + width if not flip else y
    far = y if not flip else y + width
    bar_near = edge + sign * (BAR_GAP + lift)
    bar_far = bar_near + sign * BAR_H
    gate_x = [x + SD + j * pitch for j in range(len(gates))]
    for gx in gate_x:
        box("poly", gx, far - sign * ENDCAP, gx + length, bar_far)
    if heads:
        pads = []
        box("npc", gate_x[0] - 0.1, bar_near, gate_x[-1] + length + 0.1,
            bar_far + sign * 0.1)
        for gx in gate_x:
            cuts("licon", gx + 0.1, min(bar_near, bar_far) + 0.14,
                 gx + length - 0.1, max(bar_near, bar_far) - 0.14)
            box("li", gx, bar_near, gx + length, bar_far)
            cuts("mcon", gx + 0.1, min(bar_near, bar_far) + 0.1,
                 gx + length - 0.1, max(bar_near, bar_far) - 0.1)
            box("m1", gx, bar_near, gx + length, bar_far)
            pads.append((gx + length / 2, bar_far))
        bar = None
    else:
        left, end = gate_x[0], gate_x[-1] + length
        box("poly", left, bar_near, end, bar_far)
        box("npc", left - 0.1, bar_near, end + 0.1, bar_far + sign * 0.1)
        cuts("licon", left + 0.1, min(bar_near, bar_far) + 0.14,
             end - 0.1, max(bar_near, bar_far) - 0.14)
        box("li", left, bar_near, end, bar_far)
        cuts("mcon", left + 0.1, min(bar_near, bar_far) + 0.1,
             end - 0.1, max(bar_near, bar_far) - 0.1)
        box("m1", left, bar_near, end, bar_far)
        cuts("via1", left + 0.1, min(bar_near, bar_far) + 0.1,
             end - 0.1, max(bar_near, bar_far) - 0.1)
        box("m2", left, bar_near, end, bar_far)
        pads = []
        bar = (left, min(bar_near, bar_far), end, max(bar_near, bar_far))

    return {"centres": centres, "regions": regions, "gates": gates,
            "pads": pads, "bar": bar, "x": (x, right),
            "edge": far, "top": y + width, "bottom": y}


def strap(cx, y_from, y_to, width=STRAP):
    """Run met1 from a contact to a bus and drop a via onto the bus."""
    box("m1", cx - width / 2, y_from, cx + width / 2,
        y_to + (BUS / 2 if y_to > y_from else -BUS / 2))
    cuts("via1", cx - 0.075, y_to - BUS / 2 + 0.085, cx + 0.075, y_to + BUS / 2 - 0.085)


def hbus(net, x1, x2, y, height=BUS):
    box("m2", x1, y - height / 2, x2, y + height / 2)
    buses.append((net, x1, x2, y, height))


def connect_regions(array, nets_to_y, from_edge):
    for cx, net in zip(array["centres"], array["regions"]):
        if net in nets_to_y:
            strap(cx, from_edge, nets_to_y[net])


# ----------------------------------------------------------------------------
# Tap ring
# ----------------------------------------------------------------------------

def tap_ring(x1, y1, x2, y2, net):
    """Tap ring with its inner edge on the given box. A vdd ring is an n-well
    tap and carries the well; a vss ring taps the substrate."""
    well = net == "vdd"
    implant = "nsdm" if well else "psdm"
    ox1, oy1, ox2, oy2 = x1 - RING, y1 - RING, x2 + RING, y2 + RING
    sides = [(ox1, oy1, ox2, y1), (ox1, y2, ox2, oy2),
             (ox1, y1, x1, y2), (x2, y1, ox2, y2)]
    for sx1, sy1, sx2, sy2 in sides:
        box("tap", sx1, sy1, sx2, sy2)
        box("li", sx1, sy1, sx2, sy2)
        box("m1", sx1, sy1, sx2, sy2)
    for sx1, sy1, sx2, sy2 in sides[:2]:
        cuts("licon", sx1 + 0.2, sy1 + 0.1, sx2 - 0.2, sy2 - 0.1)
        cuts("mcon", sx1 + 0.2, sy1 + 0.1, sx2 - 0.2, sy2 - 0.1)
    for sx1, sy1, sx2, sy2 in sides[2:]:
        cuts("licon", sx1 + 0.1, sy1 + 0.35, sx2 - 0.1, sy2 - 0.35)
        cuts("mcon", sx1 + 0.1, sy1 + 0.35, sx2 - 0.1, sy2 - 0.35)
    box(implant, ox1 - 0.125, oy1 - 0.125, ox2 + 0.125, y1 + 0.125 - 0.0)
    box(implant, ox1 - 0.125, y2 - 0.0, ox2 + 0.125, oy2 + 0.125)
    box(implant, ox1 - 0.125, oy1 - 0.125, x1 + 0.125, oy2 + 0.125)
    box(implant, x2 - 0.125, oy1 - 0.125, ox2 + 0.125, oy2 + 0.125)
    if well:
        box("nwell", ox1 - 0.2, oy1 - 0.2, ox2 + 0.2, oy2 + 0.2)
    rings.append((net, x1, y1, x2, y2))
    return (ox1, oy1, ox2, oy2)


def ring_tie(net, y, x_ring):
    """Tie a bus to the left side of its own tap ring."""
    cuts("via1", x_ring - RING + 0.1, y - BUS / 2 + 0.085, x_ring - 0.1, y + BUS / 2 - 0.085)


buses = []
rings = []


def gate_bus(net, array):
    x1, y1, x2, y2 = array["bar"]
    buses.append((net, x1, x2, (y1 + y2) / 2, y2 - y1))


def ring_bus(net, x, y):
    """Short bus across the left side of a ring, tied to it."""
    hbus(net, x - RING, x, y)
    ring_tie(net, y, x)


def row_length(gate_count, length):
    return (gate_count + 1) * SD + gate_count * length


# ----------------------------------------------------------------------------
# Input pair, ABBA over BAAB with a dummy at each end
# ----------------------------------------------------------------------------

def input_pair(x0, y0):
    finger = PAIR_W / PAIR_NF
    per_unit = PAIR_NF // 4
    drains = {"A": "mirror", "B": "a"}
    inputs = {"A": "inn", "B": "inp"}

    def row(order):
        gates, regions = ["vss"], ["tail", "tail"]
        for unit in order:
            for k in range(per_unit):
                gates.append(inputs[unit])
                regions.append(drains[unit] if k % 2 == 0 else "tail")
        gates.append("vss")
        regions.append("tail")
        return gates, regions

    x = x0 + RING_GAP
    lower_gate_bus = [y0 + RING_GAP + BUS / 2 + k * BUS_PITCH for k in range(2)]
    row2_bottom = lower_gate_bus[-1] + BUS / 2 + 0.4 + BAR_GAP + BAR_H
    gates, regions = row("BAAB")
    row2 = finger_array(x, row2_bottom, finger, PAIR_L, gates, regions, "n",
                        flip=True, heads=True)
    middle = [row2["top"] + 0.7 + k * BUS_PITCH for k in range(5)]
    row1_bottom = middle[-1] + BUS / 2 + 0.55
    gates, regions = row("ABBA")
    row1 = finger_array(x, row1_bottom, finger, PAIR_L, gates, regions, "n",
                        heads=True)
    upper_gate_bus = [row1["top"] + BAR_GAP + BAR_H + 0.4 + BUS / 2 + k * BUS_PITCH
                      for k in range(2)]
    inner_top = upper_gate_bus[-1] + BUS / 2 + RING_GAP
    right = row1["x"][1]

    for net, y in zip(["mirror", "a", "tail"], middle[:3]):
        hbus(net, x0, right, y)
    for net, y in zip(["mirror", "a"], middle[3:]):
        hbus(net, x0, right, y)
    connect_regions(row2, {"mirror": middle[0], "a": middle[1], "tail": middle[2]},
                    row2["top"])
    connect_regions(row1, {"mirror": middle[3], "a": middle[4], "tail": middle[2]},
                    row1["bottom"])

    for net, y in zip(["inp", "inn"], lower_gate_bus):
        hbus(net, x0, right, y)
    for net, y in zip(["inn", "inp"], upper_gate_bus):
        hbus(net, x0, right, y)
    for pad, net in zip(row2["pads"], row2["gates"]):
        if net == "vss":
            box("m1", pad[0] - 0.2, y0, pad[0] + 0.2, pad[1])
        else:
            strap(*pad, lower_gate_bus[["inp", "inn"].index(net)], width=0.4)
    for pad, net in zip(row1["pads"], row1["gates"]):
        if net == "vss":
            box("m1", pad[0] - 0.2, pad[1], pad[0] + 0.2, inner_top)
        else:
            strap(*pad, upper_gate_bus[["inn", "inp"].index(net)], width=0.4)

    ring = tap_ring(x0, y0, right + RING_GAP, inner_top, "vss")
    ring_bus("vss", x0, (lower_gate_bus[-1] + row2_bottom) / 2 + 0.4)
    return ring


# ----------------------------------------------------------------------------
# Simple blocks: one or more arrays over a stack of buses
# ----------------------------------------------------------------------------

def block(x0, y0, arrays, bus_nets, ring_net, lifts=None):
    """Arrays side by side with aligned tops; each entry is (width, length,
    gates, regions, device kind, gate net)."""
    lifts = lifts or [0.0] * len(arrays)
    bus_y = {net: y0 + RING_GAP + BUS / 2 + k * BUS_PITCH
             for k, net in enumerate(bus_nets)}
    tallest = max(entry[0] for entry in arrays)
    bottom = y0 + RING_GAP + len(bus_nets) * BUS_PITCH + 0.6
    top_edge = bottom + tallest
    x = x0 + RING_GAP
    built = []
    for (width, length, gates, regions, device, gate_net), lift in zip(arrays, lifts):
        span = row_length(len(gates), length)
        array = finger_array(x, top_edge - width, width, length, gates, regions,
                             device, lift=lift)
        if array["bar"][2] - array["bar"][0] < 0.47:
            widen_bar(array)
        connect_regions(array, bus_y, array["bottom"])
        gate_bus(gate_net, array)
        built.append(array)
        x += span + 2.0
    right = x - 2.0 + RING_GAP
    inner_top = max(a["bar"][3] for a in built) + RING_GAP
    for net, y in bus_y.items():
        hbus(net, x0, right, y)
    ring = tap_ring(x0, y0, right, inner_top, ring_net)

    # Fingers over 12 um get a tap strip under them as well, since the ring
    # below sits beyond the buses and would leave their middle too far from
    # a tap (LU.3). The strip is tap and li only, so the met1 straps cross it.
    if tallest > 12.0:
        strip_top = bottom - 0.4
        strip_bottom = strip_top - 0.5
        box("tap", x0 - RING, strip_bottom, right + RING, strip_top)
        box("li", x0 - RING, strip_bottom, right + RING, strip_top)
        cuts("licon", x0 + 0.1, strip_bottom + 0.12, right - 0.1, strip_top - 0.12)
        implant = "nsdm" if ring_net == "vdd" else "psdm"
        box(implant, x0 - 0.125, strip_bottom - 0.125, right + 0.125, strip_top + 0.125)
    if ring_net in bus_y:
        ring_tie(ring_net, bus_y[ring_net], x0)
    else:
        ring_bus(ring_net, x0, bottom + 0.4)
    return ring, built


def widen_bar(array):
    """A single short gate gets a bar wide enough for its contacts."""
    x1, y1, x2, y2 = array["bar"]
    grow = (0.47 - (x2 - x1)) / 2
    x1, x2 = x1 - grow, x2 + grow
    box("poly", x1, y1, x2, y2)
    box("npc", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    box("li", x1, y1, x2, y2)
    box("m1", x1, y1, x2, y2)
    box("m2", x1, y1, x2, y2)
    array["bar"] = (x1, y1, x2, y2)


def alternate(count, first, second):
    return [first if i % 2 == 0 else second for i in range(count + 1)]


# ----------------------------------------------------------------------------
# High-resistance poly strip
# ----------------------------------------------------------------------------

HEAD = 2.08          # contact head beyond the resistor body


def resistor_strip(x, y, width, length):
    """Straight res_high_po strip from y; returns its two head pads."""
    top_y = y + length + 2 * HEAD
    box("poly", x, y, x + width, top_y)
    box("polyres", x, y + HEAD, x + width, y + HEAD + length)
    slots = [(x + (width - 0.19) / 2, 0.19)] if width < 0.9 else \
        [(x + 0.255, 0.19), (x + width - 0.255 - 0.19, 0.19)]
    pads = []
    for head_low, head_high, body_edge in ((y, y + HEAD, y + HEAD),
                                           (top_y - HEAD, top_y, top_y - HEAD)):
        for sx, sw in slots:
            if body_edge == y + HEAD:
                box("licon", sx, body_edge - 2.0, sx + sw, body_edge)
            else:
                box("licon", sx, body_edge, sx + sw, body_edge + 2.0)
        if body_edge == y + HEAD:
            box("li", x, head_low, x + width, body_edge + 0.08)
            box("m1", x, head_low + 0.03, x + width, body_edge + 0.055)
            cuts("mcon", x + 0.06, head_low + 0.1, x + width - 0.06, body_edge - 0.1)
            pads.append((x + width / 2, head_low + 0.03, body_edge + 0.055))
        else:
            box("li", x, body_edge - 0.08, x + width, head_high)
            box("m1", x, body_edge - 0.055, x + width, head_high - 0.03)
            cuts("mcon", x + 0.06, body_edge + 0.1, x + width - 0.06, head_high - 0.1)
            pads.append((x + width / 2, body_edge - 0.055, head_high - 0.03))
    return pads, top_y


def resistors(x0, y0):
    """Rb as strips joined in met1 at alternate ends, and Rz beside it."""
    bus_nets = ["vbff", "g", "a", "vss"]
    bus_y = {net: y0 + RING_GAP + BUS / 2 + k * BUS_PITCH
             for k, net in enumerate(bus_nets)}
    bottom = y0 + RING_GAP + len(bus_nets) * BUS_PITCH + 0.8
    pitch = RB_W + 1.2
    x = x0 + RING_GAP + 0.5
    strips = []
    for k in range(RB_STRIPS):
        pads, top_y = resistor_strip(x + k * pitch, bottom, RB_W, RB_STRIP)
        strips.append(pads)
    for k in range(RB_STRIPS - 1):
        end = 1 if k % 2 == 0 else 0
        low, high = strips[k][end], strips[k + 1][end]
        box("m1", low[0] - RB_W / 2, low[1], high[0] + RB_W / 2, low[2])
    first, last = strips[0][0], strips[-1][0 if RB_STRIPS % 2 == 0 else 1]
    strap(first[0], first[1], bus_y["vbff"])
    strap(last[0], last[1], bus_y["g"])

    rz_x = x + RB_STRIPS * pitch + 1.0
    rz_pads, rz_top = resistor_strip(rz_x, bottom, RZ_W, RZ_STRIP)
    strap(rz_pads[0][0], rz_pads[0][1], bus_y["a"])
    right = rz_x + RZ_W + 0.5
    zc_y = rz_top + 0.9
    strap(rz_pads[1][0], rz_pads[1][2], zc_y)
    hbus("zc", x0, rz_pads[1][0] + 0.3, zc_y)

    end = rz_x + RZ_W
    for layer, margin in (("rpm", 0.2), ("psdm", 0.11), ("npc", 0.095)):
        box(layer, x - margin, bottom - margin, end + margin, top_y + margin)
    for net, y in bus_y.items():
        hbus(net, x0, right, y)
    ring = tap_ring(x0, y0, right + RING_GAP, top_y + 0.2 + RING_GAP, "vss")
    ring_tie("vss", bus_y["vss"], x0)
    return ring


# ----------------------------------------------------------------------------
# MIM capacitor array
# ----------------------------------------------------------------------------

CAP_GAP = 1.2        # between capm units
PLATE = 0.5          # met3 bottom plate beyond capm
VIA3_SPACE = 0.6


def mim_unit(x, y, side):
    """One cap_mim_m3_1 unit: capm on the bottom plate, met4 through via3."""
    box("capm", x, y, x + side, y + side)
    inset = 0.195
    box("m4", x + inset, y + inset, x + side - inset, y + side - inset)
    pitch = 0.2 + VIA3_SPACE
    lo = inset + 0.09
    count = int((side - 2 * lo - 0.2) / pitch) + 1
    start = (side - (count - 1) * pitch - 0.2) / 2
    for i in range(count):
        for j in range(count):
            vx, vy = snap(x + start + i * pitch), snap(y + start + j * pitch)
            box("via3", vx, vy, vx + 0.2, vy + 0.2)


def mim_array(x0, y0, side, rows):
    """Square array on one bottom plate; returns the plate and the collector."""
    step = side + CAP_GAP
    extent = rows * side + (rows - 1) * CAP_GAP
    box("m3", x0 - PLATE, y0 - PLATE, x0 + extent + PLATE, y0 + extent + PLATE)
    for i in range(rows):
        for j in range(rows):
            mim_unit(x0 + i * step, y0 + j * step, side)
    collector_y = y0 - PLATE - 2.0
    for i in range(rows):
        cx = x0 + i * step + side / 2
        box("m4", cx - 1.0, collector_y - 0.5, cx + 1.0, y0 + extent - side / 2)
    box("m4", x0 + side / 2 - 1.0, collector_y - 0.5,
        x0 + (rows - 1) * step + side / 2 + 1.0, collector_y + 0.5)
    return (x0 - PLATE, y0 - PLATE, x0 + extent + PLATE, y0 + extent + PLATE), collector_y


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# Trunks in met3, left to right, with their widths
TRUNKS = [("out", 2.0), ("zc", 0.8), ("vdd", 2.0), ("vss", 2.0), ("inp", 0.8),
          ("inn", 0.8), ("vbn", 0.8), ("vbff", 0.8), ("out_en", 0.8),
          ("pre", 0.8), ("en_n", 0.8), ("tail", 0.8), ("mirror", 0.8),
          ("g", 0.8), ("a", 0.8)]
TRUNK_SPACE = 0.8
PORTS = ["vdd", "vss", "inp", "inn", "out", "vbn", "vbff", "out_en", "pre"]
BLOCK_GAP = 2.5


def main(path):
    trunk_x = {}
    x = 1.0
    for net, width in TRUNKS:
        trunk_x[net] = x + width / 2
        x += width + TRUNK_SPACE
    x0 = x + 3.0
    y = 1.0

    n = "n"
    p = "p"
    lvt = "lvt"

    # Precharge switch and the inverter's NMOS
    ring, _ = block(x0, y, [
        (PRE_W, PRE_L, ["pre"], ["vbff", "g"], n, "pre"),
        (INV_W, INV_L, ["out_en"], ["vss", "en_n"], n, "out_en"),
    ], ["vss", "en_n", "g", "vbff"], "vss", lifts=[0.0, 0.8])
    y = ring[3] + BLOCK_GAP

    # Tail, six units side by side
    ring, _ = block(x0, y, [
        (TAIL_W, TAIL_L, ["vbn"] * TAIL_UNITS, alternate(TAIL_UNITS, "tail", "vss"), n, "vbn"),
    ], ["vss", "tail"], "vss")
    y = ring[3] + BLOCK_GAP

    ring = input_pair(x0, y)
    y = ring[3] + BLOCK_GAP

    # Mirror, ABBA in pairs of fingers
    pattern = {"A": "mirror", "B": "a"}
    regions = ["vdd"]
    for unit in "ABBA":
        regions += [pattern[unit], "vdd"]
    ring, _ = block(x0, y, [
        (MIRROR_W / MIRROR_NF, MIRROR_L, ["mirror"] * (2 * MIRROR_NF), regions, lvt, "mirror"),
    ], ["vdd", "mirror", "a"], "vdd")
    y = ring[3] + BLOCK_GAP

    # Power-down clamps and the inverter's PMOS
    ring, _ = block(x0, y, [
        (CLAMP_W, CLAMP_L, ["out_en"], ["vdd", "a"], p, "out_en"),
        (CLAMP_W, CLAMP_L, ["out_en"], ["vdd", "mirror"], p, "out_en"),
        (INV_W, INV_L, ["out_en"], ["vdd", "en_n"], p, "out_en"),
    ], ["vdd", "a", "mirror", "en_n"], "vdd", lifts=[0.0, 0.0, 0.8])
    y = ring[3] + BLOCK_GAP

    # Header and M5
    ring, _ = block(x0, y, [
        (HEADER_W / HEADER_NF, HEADER_L, ["en_n"] * HEADER_NF,
         alternate(HEADER_NF, "vdd", "hsrc"), p, "en_n"),
        (M5_W / M5_NF, M5_L, ["a"] * M5_NF, alternate(M5_NF, "hsrc", "out"), lvt, "a"),
    ], ["out", "hsrc", "vdd"], "vdd", lifts=[0.0, 1.0])
    y = ring[3] + BLOCK_GAP
    block_right = ring[2]

    # Sink M6
    ring, _ = block(x0, y, [
        (M6_W / M6_NF, M6_L, ["g"] * M6_NF, alternate(M6_NF, "vss", "out"), n, "g"),
    ], ["vss", "out"], "vss")
    y = ring[3] + BLOCK_GAP

    ring = resistors(x0, y)
    y = ring[3] + BLOCK_GAP
    block_right = max(block_right, ring[2])

    # Capacitors above the blocks: Cc over the left trunks, Cf to its right
    cap_y = y + 4.0
    cc_plate, cc_collector = mim_array(trunk_x["out"] - 1.0 + PLATE, cap_y, CC_SIDE, CC_ROWS)
    cf_x = cc_plate[2] + 4.0
    cf_plate, cf_collector = mim_array(cf_x + PLATE, cap_y, CF_SIDE, CF_ROWS)

    # Trunks
    reach = {}
    for net, x1, x2, yb, height in buses:
        if net not in trunk_x:
            continue
        low, high = reach.get(net, (yb, yb))
        reach[net] = (min(low, yb), max(high, yb))
    widths = dict(TRUNKS)
    for net, (low, high) in reach.items():
        tx, half = trunk_x[net], widths[net] / 2
        box("m3", tx - half, low - 0.5, tx + half, high + 0.5)

    # Bus extensions to the trunks
    for net, x1, x2, yb, height in buses:
        if net not in trunk_x:
            continue
        tx = trunk_x[net]
        box("m2", tx - 0.25, yb - height / 2, x1, yb + height / 2)
        via_stack(tx - 0.25, yb - 0.25, tx + 0.25, yb + 0.25, "m2", "m3")

    # Capacitor terminals
    out_x, zc_x = trunk_x["out"], trunk_x["zc"]
    box("m3", out_x - 1.0, reach["out"][1], out_x + 1.0, cc_plate[1] + 1.0)
    box("m3", zc_x - 0.4, reach["zc"][1], zc_x + 0.4, cc_collector)
    via_stack(zc_x - 0.4, cc_collector - 0.5, zc_x + 0.4, cc_collector + 0.5, "m3", "m4")
    box("m4", zc_x - 0.4, cc_collector - 0.5, cc_plate[0] + PLATE + CC_SIDE / 2, cc_collector + 0.5)

    g_x, a_x = trunk_x["g"], trunk_x["a"]
    a_jog = reach["a"][1] + 1.0
    g_jog = a_jog + 2.0
    cf_left = cf_plate[0] + PLATE + CF_SIDE / 2
    a_drop = cf_left + 2.0
    g_drop = cf_plate[0] + 1.0
    box("m3", a_x - 0.4, reach["a"][1], a_x + 0.4, a_jog + 0.4)
    box("m3", a_x - 0.4, a_jog - 0.4, a_drop + 0.4, a_jog + 0.4)
    box("m3", a_drop - 0.4, a_jog - 0.4, a_drop + 0.4, cf_collector)
    via_stack(a_drop - 0.4, cf_collector - 0.5, a_drop + 0.4, cf_collector + 0.5, "m3", "m4")
    box("m4", cf_left - 1.0, cf_collector - 0.5, a_drop + 0.4, cf_collector + 0.5)
    box("m3", g_x - 0.4, reach["g"][1], g_x + 0.4, g_jog + 0.4)
    box("m3", g_x - 0.4, g_jog - 0.4, g_drop + 0.4, g_jog + 0.4)
    box("m3", g_drop - 0.4, g_jog - 0.4, g_drop + 0.4, cf_plate[1] + 1.0)

    # Port labels on the trunks
    for net in PORTS:
        low, high = reach[net]
        label("m3", net, trunk_x[net], (low + high) / 2)

    right = max(block_right, cf_plate[2]) + 1.0
    box("boundary", 0, 0, right, cc_plate[3] + 1.0)

    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/tobra_amp.gds")

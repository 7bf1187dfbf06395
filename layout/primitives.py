# ----------------------------------------------------------------------------
# primitives.py    shared drawing helpers of the layout scripts
# ----------------------------------------------------------------------------

import os

import klayout.db as db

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
    "m3.label": (70, 5), "m4.label": (71, 5), "m3.pin": (70, 16),
    "m4.pin": (71, 16),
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


# ----------------------------------------------------------------------------
# Canvas
# ----------------------------------------------------------------------------

class Canvas:
    """The layout, its one top cell, the layer indices and the buses drawn."""

    def __init__(self, cell_name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(cell_name)
        self.index = {name: self.layout.layer(*number)
                      for name, number in LAYERS.items()}
        self.buses = []

    def write(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)


canvas = None


def start(cell_name):
    """Begin a new layout; every helper below draws into its top cell."""
    global canvas
    canvas = Canvas(cell_name)
    return canvas


# ----------------------------------------------------------------------------
# Boxes, cuts and labels
# ----------------------------------------------------------------------------

def snap(value):
    return round(value / GRID) * GRID


def box(layer, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    canvas.top.shapes(canvas.index[layer]).insert(db.DBox(x1, y1, x2, y2))


def label(layer, text, x, y):
    canvas.top.shapes(canvas.index[layer + ".label"]).insert(db.DText(text, snap(x), snap(y)))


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
    canvas.buses.append((net, x1, x2, y, height))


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
    # The implant encloses each side by 0.125 um on every edge, the inner
    # one too (nsd.5a, psd.5a)
    for sx1, sy1, sx2, sy2 in sides:
        box(implant, sx1 - 0.125, sy1 - 0.125, sx2 + 0.125, sy2 + 0.125)
    if well:
        box("nwell", ox1 - 0.2, oy1 - 0.2, ox2 + 0.2, oy2 + 0.2)
    return (ox1, oy1, ox2, oy2)


def ring_tie(net, y, x_ring):
    """Tie a bus to the left side of its own tap ring."""
    cuts("via1", x_ring - RING + 0.1, y - BUS / 2 + 0.085, x_ring - 0.1, y + BUS / 2 - 0.085)


def gate_bus(net, array):
    x1, y1, x2, y2 = array["bar"]
    canvas.buses.append((net, x1, x2, (y1 + y2) / 2, y2 - y1))


def ring_bus(net, x, y):
    """Short bus across the left side of a ring, tied to it."""
    hbus(net, x - RING, x, y)
    ring_tie(net, y, x)


def row_length(gate_count, length):
    return (gate_count + 1) * SD + gate_count * length




# ----------------------------------------------------------------------------
# Simple blocks: one or more arrays over a stack of buses
# ----------------------------------------------------------------------------

def block(x0, y0, arrays, bus_nets, ring_net, lifts=None, short_buses=False):
    """Arrays side by side with aligned tops; each entry is (width, length,
    gates, regions, device kind, gate net). With short_buses, each bus ends
    just past the last strap that it takes."""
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
    ends = {}
    for array in built:
        for cx, net in zip(array["centres"], array["regions"]):
            ends[net] = max(ends.get(net, x0), cx + 0.5)
    for net, y in bus_y.items():
        hbus(net, x0, ends.get(net, right) if short_buses else right, y)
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


def strip_chain(x, y, width, length, count, gap=1.2):
    """Strips side by side from y, joined in met1 at alternate ends; returns
    the head pads of each strip, the pitch and the top."""
    pitch = width + gap
    strips = []
    for k in range(count):
        pads, top_y = resistor_strip(x + k * pitch, y, width, length)
        strips.append(pads)
    for k in range(count - 1):
        end = 1 if k % 2 == 0 else 0
        low, high = strips[k][end], strips[k + 1][end]
        box("m1", low[0] - width / 2, low[1], high[0] + width / 2, low[2])
    return strips, pitch, top_y



# ----------------------------------------------------------------------------
# MIM capacitor unit
# ----------------------------------------------------------------------------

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


# ----------------------------------------------------------------------------
# Met3 trunks
# ----------------------------------------------------------------------------

def trunk_positions(trunks, x=1.0, space=0.8):
    """Centres of the trunks, left to right, and the x beyond the last."""
    centres = {}
    for net, width in trunks:
        centres[net] = x + width / 2
        x += width + space
    return centres, x


def draw_trunks(trunks, centres, breaks=None):
    """A met3 trunk over the reach of each net's buses, and each bus run out
    to its trunk; returns the reach of each net. A net in breaks has its
    trunk cut at each span given, and every cut bridged in met4."""
    reach = {}
    for net, x1, x2, yb, height in canvas.buses:
        if net not in centres:
            continue
        low, high = reach.get(net, (yb, yb))
        reach[net] = (min(low, yb), max(high, yb))
    widths = dict(trunks)
    breaks = breaks or {}
    for net, (low, high) in reach.items():
        tx, half = centres[net], widths[net] / 2
        bottom = low - 0.5
        for cut_low, cut_high in sorted(breaks.get(net, [])):
            box("m3", tx - half, bottom, tx + half, cut_low)
            via_stack(tx - half, cut_low - 0.8, tx + half, cut_low, "m3", "m4")
            via_stack(tx - half, cut_high, tx + half, cut_high + 0.8, "m3", "m4")
            box("m4", tx - half, cut_low - 0.8, tx + half, cut_high + 0.8)
            bottom = cut_high
        box("m3", tx - half, bottom, tx + half, high + 0.5)

    for net, x1, x2, yb, height in canvas.buses:
        if net not in centres:
            continue
        tx = centres[net]
        box("m2", tx - 0.25, yb - height / 2, x1, yb + height / 2)
        via_stack(tx - 0.25, yb - 0.25, tx + 0.25, yb + 0.25, "m2", "m3")
    return reach

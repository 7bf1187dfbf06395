# ----------------------------------------------------------------------------
# tobra_amp.py    layout of the amplifier core
# ----------------------------------------------------------------------------

import sys

from primitives import (BAR_GAP, BAR_H, BUS, BUS_PITCH, RING, RING_GAP,
                        alternate, block, box, connect_regions, cuts,
                        draw_trunks, finger_array, hbus, label, mim_unit,
                        resistor_strip, ring_bus, ring_tie, start, strap,
                        strip_chain, tap_ring, trunk_positions, via_stack)

# ----------------------------------------------------------------------------
# Device sizes
# ----------------------------------------------------------------------------

PAIR_W,   PAIR_L,   PAIR_NF   = 180.0, 1.5, 16
MIRROR_W, MIRROR_L, MIRROR_NF = 42.0,  1.5, 4
TAIL_W,   TAIL_L,   TAIL_UNITS = 16.0, 2.0, 6
M5_W,     M5_L,     M5_NF     = 768.0, 1.2, 32
HEADER_W, HEADER_L, HEADER_NF = 500.0, 0.25, 20
M6_W,     M6_L,     M6_NF     = 100.0, 0.5, 50
SWITCH_W, SWITCH_L, SWITCH_NF = 40.0,  0.15, 4
GR_OFF_W, GR_OFF_L            = 4.0,   0.5
PRE_W,    PRE_L               = 4.0,   0.15
CLAMP_W,  CLAMP_L             = 1.0,   0.15
INV_N_W,  INV_N_L             = 2.0,   0.5
INV_P_W,  INV_P_L,  INV_P_NF  = 20.0,  0.15, 4
G_OFF_W,  G_OFF_L,  G_OFF_NF  = 16.0,  0.5,  4

# Range gate
FULL_W,   FULL_L              = 1.0,   0.15
REST_P_W, REST_P_L, REST_P_NF = 16.0,  0.15, 4
FULL_P_W, FULL_P_L            = 2.0,   0.15
REST_N_W, REST_N_L            = 2.0,   0.5
ON_P_W,   ON_N_W,   ON_L      = 2.0,   1.0,  0.15

# Light segment of M5, its header and M6, in fingers
M5_LIGHT, HEADER_LIGHT, M6_LIGHT = 10, 6, 14

# Offset trim: units and folded stacks under one plate, switches, inverters
TRIM_BITS = [6, 5, 4, 3, 2, 1, 0]
UNIT_W,   UNIT_L              = 0.42,  17.5
STACK1_W, STACK0_W            = 0.455, 0.48
STEER_W,  STEER_L             = 1.0,   0.5
TRIM_N_W, TRIM_P_W, TRIM_INV_L = 0.42, 0.42, 0.5

CC_SIDE, CC_COLUMNS, CC_ROWS, CC_UNITS = 21.54, 4, 2, 7
CF_SIDE, CF_COLUMNS, CF_ROWS, CF_UNITS = 17.405, 2, 2, 4
RB_W, RB_STRIP, RB_STRIPS = 0.35, 34.0, 6
RZ_W, RZ_STRIP = 1.41, 4.0

canvas = start("tobra_amp")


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
# Rb and Rz strips
# ----------------------------------------------------------------------------

def resistors(x0, y0):
    """Rb as strips joined in met1 at alternate ends, and Rz beside it."""
    bus_nets = ["vbff", "g", "a", "vss"]
    bus_y = {net: y0 + RING_GAP + BUS / 2 + k * BUS_PITCH
             for k, net in enumerate(bus_nets)}
    bottom = y0 + RING_GAP + len(bus_nets) * BUS_PITCH + 0.8
    x = x0 + RING_GAP + 0.5
    strips, pitch, top_y = strip_chain(x, bottom, RB_W, RB_STRIP, RB_STRIPS)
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


def mim_array(x0, y0, side, columns, rows, units):
    """Units filled row by row from the bottom on one bottom plate, so a short
    top row leaves its right end free; returns the plate's box and the
    collector."""
    step = side + CAP_GAP
    counts = [min(columns, units - j * columns) for j in range(rows)]
    for j, count in enumerate(counts):
        low = y0 - PLATE if j == 0 else y0 + j * step - CAP_GAP
        box("m3", x0 - PLATE, low, x0 + count * step - CAP_GAP + PLATE,
            y0 + j * step + side + PLATE)
        for i in range(count):
            mim_unit(x0 + i * step, y0 + j * step, side)

    collector_y = y0 - PLATE - 2.0
    for i in range(columns):
        height = sum(1 for count in counts if count > i)
        cx = x0 + i * step + side / 2
        box("m4", cx - 1.0, collector_y - 0.5, cx + 1.0, y0 + (height - 1) * step + side / 2)
    box("m4", x0 + side / 2 - 1.0, collector_y - 0.5,
        x0 + (columns - 1) * step + side / 2 + 1.0, collector_y + 0.5)
    right = x0 + columns * step - CAP_GAP + PLATE
    top = y0 + rows * step - CAP_GAP + PLATE
    return (x0 - PLATE, y0 - PLATE, right, top), collector_y



# ----------------------------------------------------------------------------
# Offset trim
# ----------------------------------------------------------------------------

STRIP_GAP = 0.27     # diffusion spacing between unit strips
STRIP_END = 0.6      # diffusion beyond the plate, with its contact
TRIM_PITCH = 5.0     # one bit's switches and inverter
LINK_PITCH = 0.75    # met4 runs from the trim nets to their trunks


def unit_order():
    """Binary groups of the 31 single units, interleaved symmetrically about
    the middle strip: bit 6 on every odd place, bit 5 on every other even
    place and so on, bit 2 in the middle."""
    order = []
    for place in range(-15, 16):
        if place % 2:
            order.append(6)
        elif place % 4:
            order.append(5)
        elif place % 8:
            order.append(4)
        elif place:
            order.append(3)
        else:
            order.append(2)
    return order


def strip_contact(cx, low, high, metal):
    """One licon in a strip end, with li, and mcon and met1 when metal."""
    cuts("licon", cx - 0.085, low + 0.06, cx + 0.085, high - 0.06)
    box("li", cx - 0.085, low, cx + 0.085, high - 0.06)
    if metal:
        cuts("mcon", cx - 0.085, low + 0.06, cx + 0.085, high - 0.06)
        box("m1", cx - 0.13, low + 0.03, cx + 0.13, high - 0.03)


def trim_units(x0, y0):
    """Unit strips crossing one poly plate on vbff, a dummy at each end and
    the two folded stacks of bits 1 and 0 at the right. Sources meet a met1
    bar below, drains rise to the buses above."""
    # Each strip: width, net above the plate, net below ("" for a li jumper)
    strips = [(UNIT_W, "vss", "vss")]
    strips += [(UNIT_W, f"dac{bit}", "vss") for bit in unit_order()]
    strips += [(STACK0_W, "dac0", ""), (STACK0_W, "", ""), (STACK0_W, "", ""),
               (STACK0_W, "vss", ""), (STACK1_W, "dac1", ""), (STACK1_W, "vss", ""),
               (UNIT_W, "vss", "vss")]
    first = 1 + len(unit_order())
    bottom_jumpers = [(first, first + 1), (first + 2, first + 3), (first + 4, first + 5)]
    top_jumpers = [(first + 1, first + 2)]

    contact_x = x0 + RING_GAP
    left = contact_x + 0.75
    bottom = y0 + RING_GAP + 0.1
    plate_low = bottom + STRIP_END
    plate_high = plate_low + UNIT_L
    top = plate_high + STRIP_END

    centres = []
    x = left
    for width, _, _ in strips:
        box("diff", x, bottom, x + width, top)
        centres.append(x + width / 2)
        x += width + STRIP_GAP
    right = x - STRIP_GAP
    box("nsdm", left - 0.125, bottom - 0.125, right + 0.125, top + 0.125)

    # Plate, contacted along its left end
    box("poly", contact_x, plate_low, right + 0.13, plate_high)
    box("npc", left - 0.58, plate_low + 0.2, left - 0.09, plate_high - 0.2)
    cuts("licon", left - 0.38, plate_low + 0.3, left - 0.21, plate_high - 0.3)
    box("li", left - 0.38, plate_low + 0.22, left - 0.21, plate_high - 0.22)
    cuts("mcon", left - 0.38, plate_low + 0.3, left - 0.21, plate_high - 0.3)
    box("m1", left - 0.425, plate_low + 0.3, left - 0.165, plate_high - 0.3)
    plate_point = (left - 0.295, (plate_low + plate_high) / 2)

    # Strip ends
    bus_nets = ["vss"] + [f"dac{bit}" for bit in TRIM_BITS]
    bus_y = {net: top + 0.6 + BUS / 2 + k * BUS_PITCH for k, net in enumerate(bus_nets)}
    for cx, (_, above, below) in zip(centres, strips):
        strip_contact(cx, bottom, plate_low, below == "vss")
        strip_contact(cx, plate_high, top, bool(above))
        if above:
            strap(cx, top - 0.3, bus_y[above])
    for first, second in bottom_jumpers:
        box("li", centres[first] - 0.085, bottom + 0.06, centres[second] + 0.085, plate_low - 0.12)
    for first, second in top_jumpers:
        box("li", centres[first] - 0.085, plate_high + 0.06, centres[second] + 0.085, top - 0.12)
    box("m1", x0 - RING / 2, bottom + 0.1, right, plate_low - 0.1)

    inner_right = right + 0.13 + RING_GAP
    for net, y in bus_y.items():
        box("m2", x0 - RING if net == "vss" else x0, y - BUS / 2, inner_right, y + BUS / 2)
    inner_top = bus_y[bus_nets[-1]] + BUS / 2 + RING_GAP
    ring = tap_ring(x0, y0, inner_right, inner_top, "vss")
    ring_tie("vss", bus_y["vss"], x0)
    return ring, bus_y, plate_point


def trim_switches(x0, y0):
    """Each bit's inverter NMOS and its two steering switches in one row over
    the buses; the trim and trim_n lines of each bit leave upwards in met3
    from the points returned."""
    bus_nets = ["vss", "a", "mirror"] + [f"dac{bit}" for bit in TRIM_BITS]
    bus_y = {net: y0 + RING_GAP + BUS / 2 + k * BUS_PITCH for k, net in enumerate(bus_nets)}
    top = y0 + RING_GAP + len(bus_nets) * BUS_PITCH + 0.6 + STEER_W
    near, far = top + BAR_GAP, top + BAR_GAP + BAR_H
    level = far + 0.5

    points = {}
    for index, bit in enumerate(TRIM_BITS):
        x = x0 + RING_GAP + index * TRIM_PITCH
        trim, trim_n = f"trim{bit}", f"trim{bit}_n"
        inverter = finger_array(x, top - TRIM_N_W, TRIM_N_W, TRIM_INV_L, [trim],
                                ["vss", trim_n], "n", heads=True)
        sx = x + 2.08
        steer = finger_array(sx, top - STEER_W, STEER_W, STEER_L, [trim_n, trim],
                             ["mirror", f"dac{bit}", "a"], "n", heads=True)
        connect_regions(inverter, {"vss": bus_y["vss"]}, inverter["bottom"])
        connect_regions(steer, {net: bus_y[net] for net in ("mirror", f"dac{bit}", "a")},
                        steer["bottom"])

        # trim_n from the inverter's drain round its gate to the mirror switch
        drain = inverter["centres"][1]
        box("m1", drain - 0.13, top - 0.26, x + 1.64, top)
        box("m1", x + 1.38, top - 0.26, x + 1.64, far)
        box("m1", x + 1.38, near, sx + 0.79, far)
        via_stack(x + 1.26, top + 0.25, x + 1.76, top + 0.75, "m1", "m3")

        # trim to the inverter's gate and the a switch, in met2 above the pads
        for gx in (x + 0.54, sx + 1.33):
            box("m1", gx - 0.13, far - 0.05, gx + 0.13, level)
            via_stack(gx - 0.25, level - 0.25, gx + 0.25, level + 0.25, "m1", "m2")
        box("m2", x + 0.54, level - 0.15, sx + 1.33, level + 0.15)
        via_stack(sx + 1.08, level - 0.25, sx + 1.58, level + 0.25, "m2", "m3")
        points[bit] = {"trim_n": (x + 1.51, top + 0.5), "trim": (sx + 1.33, level)}

    inner_right = x0 + RING_GAP + (len(TRIM_BITS) - 1) * TRIM_PITCH + 2.08 + 1.87 + RING_GAP
    for net, y in bus_y.items():
        outer = x0 - RING if net == "vss" else x0
        box("m2", outer, y - BUS / 2, inner_right, y + BUS / 2)
    links = [level + 0.9 + k * LINK_PITCH for k in range(len(TRIM_BITS))]
    inner_top = links[-1] + 0.25 + RING_GAP
    ring = tap_ring(x0, y0, inner_right, inner_top, "vss")
    ring_tie("vss", bus_y["vss"], x0)
    return ring, bus_y, points, links


def trim_inverters(x0, y0, points):
    """Each bit's inverter PMOS above its switches: the drain on the bit's
    trim_n line and the gate bar run out to its trim line."""
    vdd_y = y0 + RING_GAP + BUS / 2
    bottom = vdd_y + BUS / 2 + 0.6
    ends = {}
    right = x0
    for bit in TRIM_BITS:
        xn, _ = points[bit]["trim_n"]
        xt, _ = points[bit]["trim"]
        array = finger_array(xn - 0.145, bottom, TRIM_P_W, TRIM_INV_L, [f"trim{bit}"],
                             [f"trim{bit}_n", "vdd"], "p")
        connect_regions(array, {"vdd": vdd_y}, array["bottom"])
        bx1, by1, bx2, by2 = array["bar"]
        box("m2", bx2 - 0.1, by1, xt + 0.25, by2)
        via_stack(xt - 0.25, by1 - 0.025, xt + 0.25, by2 + 0.025, "m2", "m3")
        middle = bottom + TRIM_P_W / 2
        via_stack(xn - 0.25, middle - 0.25, xn + 0.25, middle + 0.25, "m1", "m3")
        ends[bit] = {"trim_n": middle, "trim": (by1 + by2) / 2}
        right = max(right, xt + 0.25, array["x"][1])
        top = by2
    inner_right = right + RING_GAP
    box("m2", x0 - RING, vdd_y - BUS / 2, inner_right, vdd_y + BUS / 2)
    ring = tap_ring(x0, y0, inner_right, top + RING_GAP, "vdd")
    ring_tie("vdd", vdd_y, x0)
    return ring, ends


def trim_dac(pair_ring, mirror_ring, clamp_ring, limit):
    """The three trim blocks in the free space right of the pair, the mirror
    and the clamps, joined by met3 within their column; returns their rings
    and the points that leave for the trunks."""
    units_ring, unit_bus, plate_point = trim_units(pair_ring[2] + BLOCK_GAP + RING,
                                                   pair_ring[1] + RING)
    switch_x = max(mirror_ring[2], clamp_ring[2]) + BLOCK_GAP + RING
    switch_y = max(pair_ring[3], units_ring[3]) + BLOCK_GAP + RING
    switch_ring, switch_bus, points, links = trim_switches(switch_x, switch_y)
    inverter_x = points[TRIM_BITS[0]]["trim_n"][0] - 0.145 - RING_GAP
    inverter_ring, ends = trim_inverters(inverter_x, switch_ring[3] + BLOCK_GAP + RING,
                                         points)
    assert inverter_ring[3] + BLOCK_GAP <= limit, "trim inverters reach the M5 block"

    # dac buses, units to switches
    for k, bit in enumerate(TRIM_BITS):
        net = f"dac{bit}"
        x = units_ring[0] + 3.0 + 3.0 * k
        low, high = unit_bus[net], switch_bus[net]
        via_stack(x - 0.25, low - 0.25, x + 0.25, low + 0.25, "m2", "m3")
        via_stack(x - 0.25, high - 0.25, x + 0.25, high + 0.25, "m2", "m3")
        box("m3", x - 0.15, low, x + 0.15, high)

    # trim and trim_n, switches to inverters
    for bit in TRIM_BITS:
        for net in ("trim", "trim_n"):
            x, low = points[bit][net]
            box("m3", x - 0.15, low, x + 0.15, ends[bit][net])

    # Supplies through the neighbouring rings
    box("m1", pair_ring[2] - 0.1, units_ring[1] + 0.5, units_ring[0] + 0.1, units_ring[1] + 0.9)
    box("m1", units_ring[0] + 0.5, units_ring[3] - 0.1, units_ring[0] + 0.9, switch_ring[1] + 0.1)
    box("m1", clamp_ring[2] - 0.1, inverter_ring[1] + 0.5, inverter_ring[0] + 0.1,
        inverter_ring[1] + 0.9)

    # a and mirror leave the switch buses on the left
    outside = switch_ring[0] - 1.2
    leaving = {}
    for net in ("a", "mirror"):
        y = switch_bus[net]
        box("m2", outside - 0.25, y - BUS / 2, switch_ring[0] + RING, y + BUS / 2)
        via_stack(outside - 0.25, y - 0.25, outside + 0.25, y + 0.25, "m2", "m4")
        leaving[net] = (outside, y)
    for bit, y in zip(TRIM_BITS, links):
        x = points[bit]["trim"][0]
        via_stack(x - 0.25, y - 0.25, x + 0.25, y + 0.25, "m3", "m4")
        leaving[f"trim{bit}"] = (x, y)
    via_stack(plate_point[0] - 0.25, plate_point[1] - 0.25, plate_point[0] + 0.25,
              plate_point[1] + 0.25, "m1", "m4")
    leaving["vbff"] = plate_point
    return [units_ring, switch_ring, inverter_ring], leaving


def link_to_trunk(net, point, trunk_x, stub=False):
    """A met4 run from a trim point left to a trunk. A trim input gets a
    short trunk of its own there, with its label."""
    x, y = point
    via_stack(trunk_x - 0.25, y - 0.25, trunk_x + 0.25, y + 0.25, "m3", "m4")
    box("m4", trunk_x - 0.25, y - 0.15, x, y + 0.15)
    if stub:
        box("m3", trunk_x - 0.4, y - 0.75, trunk_x + 0.4, y + 0.75)
        label("m3", net, trunk_x, y)

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# Trunks in met3, left to right, with their widths
TRUNKS = [("out", 2.0), ("zc", 0.8), ("vdd", 2.0), ("vss", 2.0), ("inp", 0.8),
          ("inn", 0.8), ("vbn", 0.8), ("vbff", 0.8), ("out_en", 0.8),
          ("pre", 0.8), ("en_n", 0.8), ("light_en", 0.8), ("full", 0.8),
          ("rest_n", 0.8), ("rest_on", 0.8), ("tail", 0.8), ("mirror", 0.8),
          ("gr", 0.8), ("g", 0.8), ("a", 0.8)]
TRUNK_SPACE = 0.8
PORTS = ["vdd", "vss", "inp", "inn", "out", "vbn", "vbff", "out_en",
         "light_en", "pre"]
BLOCK_GAP = 2.5

# The trim inputs land where these trunks do not run, so each trim trunk
# shares a column and the core keeps its width
TRIM_COLUMNS = {"trim6": "zc", "trim5": "inp", "trim4": "inn", "trim3": "vbn",
                "trim2": "pre", "trim1": "tail", "trim0": "gr"}


def main(path):
    trunk_x, x = trunk_positions(TRUNKS, space=TRUNK_SPACE)
    x0 = x + 3.0
    y = 1.0

    n = "n"
    p = "p"
    lvt = "lvt"

    # Precharge switch, the NMOS of both inverters and of the range gate, and
    # the G pull-down. Each gate net has its own bar height, so that the bars'
    # met2 runs to the trunks pass over the arrays to their left.
    ring, _ = block(x0, y, [
        (PRE_W, PRE_L, ["pre"], ["vbff", "g"], n, "pre"),
        (INV_N_W, INV_N_L, ["out_en"], ["vss", "en_n"], n, "out_en"),
        (G_OFF_W / G_OFF_NF, G_OFF_L, ["en_n"] * G_OFF_NF,
         alternate(G_OFF_NF, "vss", "g"), n, "en_n"),
        (FULL_W, FULL_L, ["light_en"], ["vss", "full"], n, "light_en"),
        (REST_N_W, REST_N_L, ["out_en"], ["rest_n", "rmid"], n, "out_en"),
        (REST_N_W, REST_N_L, ["full"], ["rmid", "vss"], n, "full"),
        (ON_N_W, ON_L, ["rest_n"], ["vss", "rest_on"], n, "rest_n"),
    ], ["vss", "en_n", "g", "vbff", "full", "rmid", "rest_n", "rest_on"], "vss",
        lifts=[0.0, 0.8, 1.6, 2.4, 0.8, 3.2, 4.0])
    y = ring[3] + BLOCK_GAP

    # Tail, six units side by side
    ring, _ = block(x0, y, [
        (TAIL_W, TAIL_L, ["vbn"] * TAIL_UNITS, alternate(TAIL_UNITS, "tail", "vss"), n, "vbn"),
    ], ["vss", "tail"], "vss")
    y = ring[3] + BLOCK_GAP

    ring = input_pair(x0, y)
    pair_ring = ring
    y = ring[3] + BLOCK_GAP

    # Mirror, ABBA in pairs of fingers
    pattern = {"A": "mirror", "B": "a"}
    regions = ["vdd"]
    for unit in "ABBA":
        regions += [pattern[unit], "vdd"]
    ring, _ = block(x0, y, [
        (MIRROR_W / MIRROR_NF, MIRROR_L, ["mirror"] * (2 * MIRROR_NF), regions, lvt, "mirror"),
    ], ["vdd", "mirror", "a"], "vdd")
    mirror_ring = ring
    y = ring[3] + BLOCK_GAP

    # Power-down clamps, and the PMOS of both inverters and of the range gate
    ring, _ = block(x0, y, [
        (CLAMP_W, CLAMP_L, ["out_en"], ["vdd", "a"], p, "out_en"),
        (CLAMP_W, CLAMP_L, ["out_en"], ["vdd", "mirror"], p, "out_en"),
        (INV_P_W / INV_P_NF, INV_P_L, ["out_en"] * INV_P_NF,
         alternate(INV_P_NF, "vdd", "en_n"), p, "out_en"),
        (REST_P_W / REST_P_NF, REST_P_L, ["out_en"] * REST_P_NF,
         alternate(REST_P_NF, "vdd", "rest_n"), p, "out_en"),
        (FULL_W, FULL_L, ["light_en"], ["vdd", "full"], p, "light_en"),
        (FULL_P_W, FULL_P_L, ["full"], ["vdd", "rest_n"], p, "full"),
        (ON_P_W, ON_L, ["rest_n"], ["vdd", "rest_on"], p, "rest_n"),
    ], ["vdd", "a", "mirror", "en_n", "full", "rest_n", "rest_on"], "vdd",
        lifts=[0.0, 0.0, 0.8, 0.8, 1.6, 2.4, 3.2])
    clamp_ring = ring
    y = ring[3] + BLOCK_GAP

    # Offset trim beside the pair, the mirror and the clamps
    trim_rings, trim_points = trim_dac(pair_ring, mirror_ring, clamp_ring, y)

    # Headers and M5, the light segments side by side in the middle
    header_rest = HEADER_NF - HEADER_LIGHT
    m5_rest = M5_NF - M5_LIGHT
    ring, _ = block(x0, y, [
        (HEADER_W / HEADER_NF, HEADER_L, ["rest_n"] * header_rest,
         alternate(header_rest, "vdd", "hsrcr"), p, "rest_n"),
        (HEADER_W / HEADER_NF, HEADER_L, ["en_n"] * HEADER_LIGHT,
         alternate(HEADER_LIGHT, "vdd", "hsrcl"), p, "en_n"),
        (M5_W / M5_NF, M5_L, ["a"] * M5_LIGHT, alternate(M5_LIGHT, "hsrcl", "out"), lvt, "a"),
        (M5_W / M5_NF, M5_L, ["a"] * m5_rest, alternate(m5_rest, "hsrcr", "out"), lvt, "a"),
    ], ["out", "hsrcl", "hsrcr", "vdd"], "vdd", lifts=[0.0, 1.0, 2.0, 2.0])
    y = ring[3] + BLOCK_GAP
    block_right = max([ring[2]] + [trim[2] for trim in trim_rings])

    # Sink M6, light segment first, then the rest's gate switch and pull-down
    m6_rest = M6_NF - M6_LIGHT
    ring, _ = block(x0, y, [
        (M6_W / M6_NF, M6_L, ["g"] * M6_LIGHT, alternate(M6_LIGHT, "vss", "out"), n, "g"),
        (M6_W / M6_NF, M6_L, ["gr"] * m6_rest, alternate(m6_rest, "vss", "out"), n, "gr"),
        (SWITCH_W / SWITCH_NF, SWITCH_L, ["rest_on"] * SWITCH_NF,
         alternate(SWITCH_NF, "g", "gr"), n, "rest_on"),
        (GR_OFF_W, GR_OFF_L, ["rest_n"], ["gr", "vss"], n, "rest_n"),
    ], ["vss", "out", "g", "gr"], "vss", lifts=[0.0, 0.8, 1.6, 2.4])
    y = ring[3] + BLOCK_GAP
    block_right = max(block_right, ring[2])

    # Rb and Rz, with Cf to their right above the a and g jogs
    ring = resistors(x0, y)
    block_right = max(block_right, ring[2])
    a_jog = max(bus[3] for bus in canvas.buses if bus[0] == "a") + 1.0
    g_jog = a_jog + 2.0
    cf_plate, cf_collector = mim_array(ring[2] + BLOCK_GAP + PLATE, g_jog + 4.0,
                                       CF_SIDE, CF_COLUMNS, CF_ROWS, CF_UNITS)
    y = max(ring[3], cf_plate[3]) + BLOCK_GAP

    # Cc above everything, over the left trunks
    cap_y = y + 4.0
    cc_plate, cc_collector = mim_array(trunk_x["out"] - 1.0 + PLATE, cap_y, CC_SIDE,
                                       CC_COLUMNS, CC_ROWS, CC_UNITS)

    # Trunks and the buses' runs to them
    # light_en's trunk is cut twice and bridged in met4, so that each range
    # gate's small gate sees a short piece of met3 while met3 is etched
    # (antenna ratio). The cuts keep clear of the macro's trim links in met4,
    # which cross this column at 99 to 105 um.
    reach = draw_trunks(TRUNKS, trunk_x, breaks={"light_en": [(38.0, 40.0), (106.0, 108.0)]})

    # Capacitor terminals
    out_x, zc_x = trunk_x["out"], trunk_x["zc"]
    box("m3", out_x - 1.0, reach["out"][1], out_x + 1.0, cc_plate[1] + 1.0)
    box("m3", zc_x - 0.4, reach["zc"][1], zc_x + 0.4, cc_collector)
    via_stack(zc_x - 0.4, cc_collector - 0.5, zc_x + 0.4, cc_collector + 0.5, "m3", "m4")
    box("m4", zc_x - 0.4, cc_collector - 0.5, cc_plate[0] + PLATE + CC_SIDE / 2, cc_collector + 0.5)

    g_x, a_x = trunk_x["g"], trunk_x["a"]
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

    # Trim nets to their trunks in met4, over the blocks to their left
    for net in ("a", "mirror", "vbff"):
        link_to_trunk(net, trim_points[net], trunk_x[net])
    for net, column in TRIM_COLUMNS.items():
        link_to_trunk(net, trim_points[net], trunk_x[column], stub=True)

    # Port labels on the trunks
    for net in PORTS:
        low, high = reach[net]
        label("m3", net, trunk_x[net], (low + high) / 2)

    right = max(block_right, cf_plate[2], cc_plate[2]) + 1.0
    box("boundary", 0, 0, right, cc_plate[3] + 1.0)

    canvas.write(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/tobra_amp.gds")

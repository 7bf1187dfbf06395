# ----------------------------------------------------------------------------
# tobra_amp.py    layout of the amplifier core
# ----------------------------------------------------------------------------

import sys

from primitives import (BAR_GAP, BAR_H, BUS, BUS_PITCH, RING_GAP, alternate,
                        block, box, connect_regions, draw_trunks, finger_array,
                        hbus, label, mim_unit, resistor_strip, ring_bus,
                        ring_tie, start, strap, strip_chain, tap_ring,
                        trunk_positions, via_stack)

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
    y = ring[3] + BLOCK_GAP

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
    block_right = ring[2]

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
    reach = draw_trunks(TRUNKS, trunk_x)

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

    # Port labels on the trunks
    for net in PORTS:
        low, high = reach[net]
        label("m3", net, trunk_x[net], (low + high) / 2)

    right = max(block_right, cf_plate[2], cc_plate[2]) + 1.0
    box("boundary", 0, 0, right, cc_plate[3] + 1.0)

    canvas.write(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/tobra_amp.gds")

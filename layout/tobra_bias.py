# ----------------------------------------------------------------------------
# tobra_bias.py    layout of the bias reference
# ----------------------------------------------------------------------------

import sys

from primitives import (BAR_GAP, BAR_H, BUS, BUS_PITCH, RING_GAP, alternate,
                        block, box, connect_regions, draw_trunks, finger_array,
                        hbus, label, ring_tie, start, strap, strip_chain,
                        tap_ring, trunk_positions)

# ----------------------------------------------------------------------------
# Device sizes
# ----------------------------------------------------------------------------

# vbn unit, repeated for the diode and the K device
UNIT_W,   UNIT_L                = 16.0,  2.0
DIODE_UNITS, K_UNITS            = 1,     8

# PMOS mirror unit, once in the vbn and pg legs and twice in the vbff leg
MIRROR_W, MIRROR_L, MIRROR_NF   = 32.0,  2.0, 4
VBFF_LEG_UNITS                  = 2

RS_W, RS_STRIP, RS_STRIPS       = 1.41,  35.1, 1

# vbff unit, the finger that M6 repeats
VBFF_W,   VBFF_L,   VBFF_NF     = 2.0,   0.5, 2
BOOST_UNITS                     = 10
BOOST_P_W, BOOST_P_L, BOOST_P_NF = 128.0, 1.0, 16
DRAIN_SW_W, DRAIN_SW_L          = 10.0,  0.15
GATE_SW_W, GATE_SW_L            = 1.0,   0.5

CLAMP_W,  CLAMP_L               = 1.0,   0.5
INV_P_W,  INV_N_W,  INV_L       = 1.0,   0.5, 0.5
KICK_EN_W,    KICK_EN_L         = 0.42,  1.0
KICK_UP_W,    KICK_UP_L         = 0.42,  10.0
KICK_SENSE_W, KICK_SENSE_L      = 2.0,   1.0
KICK_OFF_W,   KICK_OFF_L        = 0.42,  0.5
INJECT_W,     INJECT_L          = 1.0,   1.0

canvas = start("tobra_bias")

UNIT_GAP = 0.7       # diffusion between the islands, clear of nsdm.1
GATE_RISE = 0.8      # step between the gate bars of one block


# ----------------------------------------------------------------------------
# Matched rows: gates contacted one by one through heads
# ----------------------------------------------------------------------------

def matched_block(x0, y0, islands, width, length, kind, ring_net, region_nets,
                  gate_nets):
    """Islands of fingers side by side over region buses, with a gate bus
    above for each gate net. Gates on the ring's net are dummies, tied up
    to the ring."""
    region_y = {net: y0 + RING_GAP + BUS / 2 + k * BUS_PITCH
                for k, net in enumerate(region_nets)}
    bottom = y0 + RING_GAP + len(region_nets) * BUS_PITCH + 0.6
    x = x0 + RING_GAP
    arrays = []
    for gates, regions in islands:
        array = finger_array(x, bottom, width, length, gates, regions, kind,
                             heads=True)
        connect_regions(array, region_y, array["bottom"])
        arrays.append(array)
        x = array["x"][1] + UNIT_GAP
    right = x - UNIT_GAP + RING_GAP

    top = arrays[0]["top"]
    gate_y = {net: top + BAR_GAP + BAR_H + 0.4 + BUS / 2 + k * BUS_PITCH
              for k, net in enumerate(gate_nets)}
    inner_top = top + BAR_GAP + BAR_H + 0.4 + len(gate_nets) * BUS_PITCH + RING_GAP
    for array in arrays:
        for pad, net in zip(array["pads"], array["gates"]):
            if net == ring_net:
                box("m1", pad[0] - 0.2, pad[1], pad[0] + 0.2, inner_top)
            else:
                strap(*pad, gate_y[net], width=0.4)

    for net, y in list(region_y.items()) + list(gate_y.items()):
        hbus(net, x0, right, y)
    ring = tap_ring(x0, y0, right, inner_top, ring_net)
    ring_tie(ring_net, region_y[ring_net], x0)
    return ring


def reference_array(x0, y0):
    """vbn diode and K device as equal islands, common centroid, with a
    dummy island at each end."""
    units = {"D": ("vbn", ["vss", "vbn"]), "K": ("vbn", ["src", "pg"])}
    dummy = ("vss", ["vss", "vss"])
    pattern = ("K" * (K_UNITS // 2) + "D" * DIODE_UNITS
               + "K" * (K_UNITS - K_UNITS // 2))
    islands = []
    for position, letter in enumerate("X" + pattern + "X"):
        gate, regions = units.get(letter, dummy)
        if position >= (len(pattern) + 2) / 2:
            regions = regions[::-1]
        islands.append(([gate], regions))
    return matched_block(x0, y0, islands, UNIT_W, UNIT_L, "n", "vss",
                         ["vss", "src", "vbn", "pg"], ["vbn"])


def mirror_row(x0, y0):
    """The three PMOS legs in finger pairs round their drains, sharing vdd,
    with a dummy at each end. The left half is dealt round robin and the
    right half mirrors it, so every leg has its centroid in the middle
    (CABCCBAC for one unit in A and B and two in C)."""
    drains = {"A": "vbn", "B": "pg", "C": "vbff"}
    half_pairs = {"C": VBFF_LEG_UNITS * MIRROR_NF // 4,
                  "A": MIRROR_NF // 4, "B": MIRROR_NF // 4}
    half = ""
    while len(half) < sum(half_pairs.values()):
        for letter, count in half_pairs.items():
            if half.count(letter) < count:
                half += letter
    order = half + half[::-1]
    gates, regions = ["vdd"], ["vdd", "vdd"]
    for letter in order:
        gates += ["pg", "pg"]
        regions += [drains[letter], "vdd"]
    gates.append("vdd")
    regions.append("vdd")
    return matched_block(x0, y0, [(gates, regions)], MIRROR_W / MIRROR_NF,
                         MIRROR_L, "p", "vdd", ["vdd", "vbn", "pg", "vbff"],
                         ["pg"])


# ----------------------------------------------------------------------------
# Rs strips
# ----------------------------------------------------------------------------

def rs_strips(x0, y0):
    """Rs as straight strips joined in met1 at alternate ends, from src to
    vss."""
    bus_nets = ["vss", "src"]
    bus_y = {net: y0 + RING_GAP + BUS / 2 + k * BUS_PITCH
             for k, net in enumerate(bus_nets)}
    bottom = y0 + RING_GAP + len(bus_nets) * BUS_PITCH + 0.8
    x = x0 + RING_GAP + 0.5
    strips, pitch, top_y = strip_chain(x, bottom, RS_W, RS_STRIP, RS_STRIPS)
    first = strips[0][0]
    strap(first[0], first[1], bus_y["src"])

    # An odd count ends at the top, which is tied straight up to the ring
    inner_top = top_y + 0.2 + RING_GAP
    if RS_STRIPS % 2 == 0:
        last = strips[-1][0]
        strap(last[0], last[1], bus_y["vss"])
    else:
        last = strips[-1][1]
        box("m1", last[0] - RS_W / 2, last[1], last[0] + RS_W / 2, inner_top + 0.1)

    end = x + (RS_STRIPS - 1) * pitch + RS_W
    for layer, margin in (("rpm", 0.2), ("psdm", 0.11), ("npc", 0.095)):
        box(layer, x - margin, bottom - margin, end + margin, top_y + margin)
    right = end + 0.5
    for net, y in bus_y.items():
        hbus(net, x0, right, y)
    ring = tap_ring(x0, y0, right + RING_GAP, inner_top, "vss")
    ring_tie("vss", bus_y["vss"], x0)
    return ring


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# Trunks in met3, left to right, with their widths. The high-impedance
# start-up and gate nets sit nearest the blocks, to keep their wires short.
TRUNKS = [("vdd", 2.0), ("vss", 2.0), ("bias_en", 0.8), ("pre", 0.8),
          ("en_b", 0.8), ("nbn", 0.8), ("sup", 0.8), ("src", 0.8),
          ("pgb", 0.8), ("vbff", 0.8), ("vbn", 0.8), ("pg", 0.8),
          ("kick", 0.8)]
TRUNK_SPACE = 0.8
LABELS = ["vdd", "vss", "bias_en", "pre", "vbn", "vbff", "pg", "kick"]
BLOCK_GAP = 2.5


def main(path):
    trunk_x, x = trunk_positions(TRUNKS, space=TRUNK_SPACE)
    x0 = x + 3.0
    y = 1.0
    right = 0.0

    n = "n"
    p = "p"

    # Rs beside the reference array. Its vss and src buses sit at the heights
    # of the array's own, so their runs to the trunks lie on the same nets.
    ring = reference_array(x0, y)
    rs_ring = rs_strips(ring[2] + BLOCK_GAP, y)
    y = max(ring[3], rs_ring[3]) + BLOCK_GAP
    right = max(right, rs_ring[2])

    ring = mirror_row(x0, y)
    y = ring[3] + BLOCK_GAP
    right = max(right, ring[2])

    # Kick pull-up, clamps, the inverter's PMOS and the boost gate pull-up
    ring, _ = block(x0, y, [
        (KICK_UP_W, KICK_UP_L, ["vbn"], ["kick", "sup"], p, "vbn"),
        (KICK_EN_W, KICK_EN_L, ["en_b"], ["sup", "vdd"], p, "en_b"),
        (CLAMP_W, CLAMP_L, ["bias_en", "bias_en"], ["pg", "vdd", "pgb"], p, "bias_en"),
        (INV_P_W, INV_L, ["bias_en"], ["vdd", "en_b"], p, "bias_en"),
        (GATE_SW_W, GATE_SW_L, ["pre"], ["vdd", "pgb"], p, "pre"),
    ], ["vdd", "kick", "sup", "pg", "pgb", "en_b"], "vdd",
        lifts=[0.0, GATE_RISE, 2 * GATE_RISE, 2 * GATE_RISE, 3 * GATE_RISE],
        short_buses=True)
    y = ring[3] + BLOCK_GAP
    right = max(right, ring[2])

    # Injector, kick sense, clamps, the inverter's NMOS and the boost gate pass
    ring, _ = block(x0, y, [
        (INJECT_W, INJECT_L, ["kick"], ["pg", "vss"], n, "kick"),
        (KICK_SENSE_W, KICK_SENSE_L, ["vbn"], ["vss", "kick"], n, "vbn"),
        (KICK_OFF_W, KICK_OFF_L, ["en_b"], ["kick", "vss"], n, "en_b"),
        (CLAMP_W, CLAMP_L, ["en_b", "en_b"], ["vbn", "vss", "vbff"], n, "en_b"),
        (INV_N_W, INV_L, ["bias_en"], ["vss", "en_b"], n, "bias_en"),
        (GATE_SW_W, GATE_SW_L, ["pre"], ["pg", "pgb"], n, "pre"),
    ], ["vss", "kick", "pg", "vbn", "vbff", "en_b", "pgb"], "vss",
        lifts=[0.0, GATE_RISE, 2 * GATE_RISE, 2 * GATE_RISE, 3 * GATE_RISE,
               4 * GATE_RISE], short_buses=True)
    y = ring[3] + BLOCK_GAP
    right = max(right, ring[2])

    # vbff fingers in the middle of the boost units' row, and the drain switch
    pairs = BOOST_UNITS // 2
    order = (["nbn"] * (pairs // 2) + ["vbff"] * (VBFF_NF // 2)
             + ["nbn"] * (pairs - pairs // 2))
    vbff_regions = ["vss"]
    for drain in order:
        vbff_regions += [drain, "vss"]
    ring, _ = block(x0, y, [
        (VBFF_W, VBFF_L, ["vbff"] * (len(vbff_regions) - 1), vbff_regions, n,
         "vbff"),
        (DRAIN_SW_W, DRAIN_SW_L, ["pre"], ["nbn", "vbff"], n, "pre"),
    ], ["vss", "nbn", "vbff"], "vss", lifts=[0.0, GATE_RISE], short_buses=True)
    y = ring[3] + BLOCK_GAP
    right = max(right, ring[2])

    # Boost PMOS
    ring, _ = block(x0, y, [
        (BOOST_P_W / BOOST_P_NF, BOOST_P_L, ["pgb"] * BOOST_P_NF,
         alternate(BOOST_P_NF, "vdd", "vbff"), p, "pgb"),
    ], ["vdd", "vbff"], "vdd")
    right = max(right, ring[2])
    height = ring[3]

    # Trunks and the buses' runs to them
    reach = draw_trunks(TRUNKS, trunk_x)

    # Port and probe labels on the trunks
    for net in LABELS:
        low, high = reach[net]
        label("m3", net, trunk_x[net], (low + high) / 2)

    box("boundary", 0, 0, right + 1.0, height + 1.0)
    canvas.write(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/tobra_bias.gds")

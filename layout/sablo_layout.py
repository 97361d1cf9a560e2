# SABLO cell layouts

import math
import os
from dataclasses import dataclass, field

import gdstk

# Keep equal to the fixed MIM side in the tank schematic
FIXED_SIDE = 24.69

GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "hvi": (75, 20), "hvntm": (125, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "rpm": (86, 20), "urpm": (79, 20),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# Cut size, spacing and the margin kept inside the box it fills
CUTS = {
    "licon": (0.17, 0.17, 0.12),
    "mcon": (0.17, 0.19, 0.1),
    "via1": (0.15, 0.17, 0.085),
    "via2": (0.2, 0.2, 0.1),
    "via3": (0.2, 0.2, 0.1),
}
METALS = ["li", "met1", "met2", "met3", "met4"]
VIAS = {"li": "mcon", "met1": "via1", "met2": "via2", "met3": "via3"}
IMPLANTS = {"n": "nsdm", "p": "psdm"}

IMPLANT = 0.125
TIP_IMPLANT = 0.185
WELL = 0.33
FINGER_LENGTH = 0.5
HEAD = 2.08


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    return (x0, y0, x1, y1)


def label(cell, layer, text, x, y):
    number, texttype = LABELS[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=texttype))


def cut_array(cell, cut, x0, y0, x1, y1, margin=None, pitch=None):
    """Fill a box, less the cut's margin, with a centred cut array and return the array's outline."""
    size, space, table_margin = CUTS[cut]
    margin = table_margin if margin is None else margin
    pitch = pitch or size + space
    x0, x1 = min(x0, x1) + margin, max(x0, x1) - margin
    y0, y1 = min(y0, y1) + margin, max(y0, y1) - margin
    if x1 - x0 < size - 1e-6 or y1 - y0 < size - 1e-6:
        raise ValueError(f"no room for {cut} in {x1 - x0:.3f} x {y1 - y0:.3f}")
    columns = int((x1 - x0 - size) / pitch + 1e-6) + 1
    rows = int((y1 - y0 - size) / pitch + 1e-6) + 1
    left = snap(x0 + (x1 - x0 - (columns - 1) * pitch - size) / 2)
    bottom = snap(y0 + (y1 - y0 - (rows - 1) * pitch - size) / 2)
    for column in range(columns):
        for row in range(rows):
            rect(cell, cut, left + column * pitch, bottom + row * pitch,
                 left + column * pitch + size, bottom + row * pitch + size)
    return (left, bottom, left + (columns - 1) * pitch + size, bottom + (rows - 1) * pitch + size)


def via_stack(cell, x0, y0, x1, y1, bottom, top):
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    for level in levels:
        rect(cell, level, x0, y0, x1, y1)
    for level in levels[:-1]:
        cut_array(cell, VIAS[level], x0, y0, x1, y1)


def tap(cell, kind, x0, y0, x1, y1):
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    rect(cell, "tap", x0, y0, x1, y1)
    rect(cell, IMPLANTS[kind], x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    cut_array(cell, "licon", x0, y0, x1, y1)
    rect(cell, "li", x0, y0, x1, y1)
    cut_array(cell, "mcon", x0, y0, x1, y1)
    return rect(cell, "met1", x0, y0, x1, y1)


def row_width(fingers, strip, length=FINGER_LENGTH):
    return (fingers + 1) * strip + fingers * length


def mos_row(cell, kind, x0, edge, sign, width, fingers, strip=0.29, metal=0.32, pads=False, length=FINGER_LENGTH):
    """Draw one row of vertical 5 V fingers, each with a poly contact beside the edge.

    edge is the diffusion edge on the gate-contact side and sign (+1 or -1) points from it into
    the diffusion, so a row and its mirror image share one description. Returns the strip
    centres, the finger centres, the strips' metal1 boxes and a function from local to global y.
    """
    def y(local):
        return edge + sign * local

    x1 = x0 + row_width(fingers, strip, length)
    rect(cell, "diff", x0, y(0), x1, y(width))
    rect(cell, IMPLANTS[kind], x0 - IMPLANT, y(-IMPLANT), x1 + IMPLANT, y(width + IMPLANT))
    rect(cell, "npc", x0, y(-0.505), x1, y(-0.135))

    # Draw the fingers with their poly contacts
    pitch = strip + length
    centres = [x0 + strip + length / 2 + index * pitch for index in range(fingers)]
    for x in centres:
        rect(cell, "poly", x - length / 2, y(-0.485), x + length / 2, y(width + 0.13))
        rect(cell, "licon", x - 0.085, y(-0.405), x + 0.085, y(-0.235))
        rect(cell, "li", x - 0.165, y(-0.485), x + 0.165, y(-0.155))
        if pads:
            rect(cell, "mcon", x - 0.085, y(-0.405), x + 0.085, y(-0.235))
            rect(cell, "met1", x - 0.145, y(-0.465), x + 0.145, y(-0.175))

    # Contact every source and drain strip up to metal1
    strips = [x0 + strip / 2 + index * pitch for index in range(fingers + 1)]
    metals = []
    for x in strips:
        _, low, _, high = cut_array(cell, "licon", x - 0.205, y(0), x + 0.205, y(width))
        _, low, _, high = rect(cell, "li", x - 0.085, low - 0.08, x + 0.085, high + 0.08)
        _, low, _, high = cut_array(cell, "mcon", x - 0.2, low, x + 0.2, high)
        metals.append(rect(cell, "met1", x - metal / 2, low - 0.06, x + metal / 2, high + 0.06))
    return strips, centres, metals, y


def tip_implant(cell, x0, y0, x1, y1):
    """Draw the HV N-tip implant over 5 V NMOS diffusion as Magic generates it on GDS output."""
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    return rect(cell, "hvntm", x0 - TIP_IMPLANT, y0 - TIP_IMPLANT, x1 + TIP_IMPLANT, y1 + TIP_IMPLANT)


def resistor_implant(cell, x0, y0, x1, y1):
    x0, x1 = sorted((x0, x1))
    rect(cell, "rpm", x0 - 0.46, y0 - 0.2, x1 + 0.46, y1 + 0.2)
    rect(cell, "psdm", x0 - 0.11, y0 - 0.11, x1 + 0.11, y1 + 0.11)
    rect(cell, "npc", x0 - 0.095, y0 - 0.095, x1 + 0.095, y1 + 0.095)


def poly_resistor(cell, x0, y0, width, length, pieces=1, pitch=0.85, implant=True):
    """Draw a p+ poly resistor as vertical pieces joined head to head on metal1.

    The marker runs from contact edge to contact edge, because Magic extracts its length as the
    resistor length. The chain starts at the lower head of the first piece, and a negative pitch
    lays the pieces leftwards. Returns the metal1 boxes of both ends and the poly outline.
    """
    top = y0 + 2 * HEAD + length
    slots = int((width - 0.16 + 0.35 + 1e-6) // 0.54)
    heads = []
    for index in range(pieces):
        x = x0 + index * pitch
        rect(cell, "poly", x, y0, x + width, top)
        rect(cell, "polyres", x, y0 + HEAD, x + width, top - HEAD)

        # Contact both heads with 0.19 um slots along the current
        first = snap(x + (width - slots * 0.19 - (slots - 1) * 0.35) / 2)
        ends = []
        for low in (y0, top - HEAD - 0.08):
            for slot in range(slots):
                rect(cell, "licon", first + slot * 0.54, low + 0.08, first + slot * 0.54 + 0.19, low + 2.08)
            rect(cell, "li", x, low, x + width, low + 2.16)
            cut_array(cell, "mcon", x, low, x + width, low + 2.16, margin=0.03)
            ends.append(rect(cell, "met1", x + 0.05, low + 0.03, x + width - 0.05, low + 2.13))
        heads.append(ends)

    # Join the pieces, top and bottom in turn
    for index in range(pieces - 1):
        near, far = x0 + index * pitch, x0 + (index + 1) * pitch
        band = (top - 0.43, top - 0.03) if index % 2 == 0 else (y0 + 0.03, y0 + 0.43)
        rect(cell, "met1", min(near, far) + 0.05, band[0], max(near, far) + width - 0.05, band[1])

    left, right = sorted((x0, x0 + (pieces - 1) * pitch))
    outline = (left, y0, right + width, top)
    if implant:
        resistor_implant(cell, *outline)
    return heads[0][0], heads[-1][pieces % 2], outline


def mim(cell, x0, y0, side):
    rect(cell, "capm", x0, y0, x0 + side, y0 + side)
    rect(cell, "met3", x0 - 0.2, y0 - 0.2, x0 + side + 0.2, y0 + side + 0.2)
    rect(cell, "met4", x0 + 0.195, y0 + 0.195, x0 + side - 0.195, y0 + side - 0.195)
    cut_array(cell, "via3", x0 + 0.3, y0 + 0.3, x0 + side - 0.3, y0 + side - 0.3, pitch=0.8)


# Core floorplan
# Row heights are local, measured from the diffusion edge on the gate-contact side into the diffusion.
CORE_STRIP = 0.34
CORE_WIDTH = 5.0
# NMOS strips carry 1.0 mA on average at ff, 5.25 V, -40 C (doc/current_density.rst)
CORE_STRIP_METAL = {"n": 0.68, "p": 0.32}
ROW_GAP = 2.55
NEAR_BUS = (-1.3, -0.7)
FAR_BUS = (-2.3, -1.7)
INNER_BAND = (0.2, 2.4)
OUTER_BAND = (2.6, 4.8)
TAP_OFFSET = (0.5, 1.0)
SOURCE_BUS = (0.25, 2.45)
RING_SPACE = 0.6
RING_TAP = 0.5
TRUNK = 2.5
RING_GAP = 2.0
BALLAST_WIDTH = 5.73
BALLAST_LENGTH = 4.29
# Four resistors a side spread the ballast's 4 mW at ff, 5.25 V (doc/current_density.rst)
BALLAST_PIECES = 4
BALLAST_SPACE = 1.0
BALLAST_GAP = 3.4
BALLAST_CLEARANCE = 0.9
DRAIN_TRACK = (1.75, 4.75)
OUT_TRACK = (0.15, 1.45)
GATE_PAD = 0.2

# Pair patterns of the upper rows, A for xmn1 or xmp1 and B for xmn2 or xmp2
# The lower rows are the upper rows with A and B exchanged, so the cell is its own mirror image
# about y = 0 with OUTP and OUTN (and drainp and drainn) exchanged, and each pair is common-centroid.
NMOS_PAIRS = "ABBAAB"
PMOS_PAIRS = "ABBAABBAABBAABBA"


def draw_pair_rows(cell, x0, kind, pairs):
    """Draw the two rows of one pair, their contacts to the buses and the tap ring."""
    fingers = 2 * len(pairs) + 2
    ring_inner = (x0 - RING_SPACE, x0 + row_width(fingers, CORE_STRIP) + RING_SPACE)
    ring_outer = (ring_inner[0] - RING_TAP, ring_inner[1] + RING_TAP)
    tap_kind = "p" if kind == "n" else "n"
    drain_nets = {"A": "drainp", "B": "drainn"}
    gate_nets = {"A": "OUTN", "B": "OUTP"}

    for sign, pattern in ((1, pairs), (-1, pairs.translate(str.maketrans("AB", "BA")))):
        strips, centres, _, y = mos_row(cell, kind, x0, sign * ROW_GAP, sign, CORE_WIDTH, fingers,
                                        strip=CORE_STRIP, metal=CORE_STRIP_METAL[kind], pads=True)
        half = CORE_STRIP_METAL[kind] / 2
        if kind == "n":
            tip_implant(cell, x0, y(0), x0 + row_width(fingers, CORE_STRIP), y(CORE_WIDTH))

        # Place the buses of this row, mirrored with the nets exchanged below the axis
        if sign > 0:
            bands = {"drainp": INNER_BAND, "drainn": OUTER_BAND}
            buses = {"OUTN": NEAR_BUS, "OUTP": FAR_BUS}
        else:
            bands = {"drainn": INNER_BAND, "drainp": OUTER_BAND}
            buses = {"OUTP": NEAR_BUS, "OUTN": FAR_BUS}

        # Drop the drains to their bands and join the sources to the source bus over the tap
        for index, x in enumerate(strips):
            if index % 2 == 0 and 2 <= index <= 2 * len(pattern):
                band = bands[drain_nets[pattern[(index - 2) // 2]]]
                cut_array(cell, "via1", x - half, y(band[0]), x + half, y(band[1]))
            else:
                rect(cell, "met1", x - half, y(0.195), x + half, y(CORE_WIDTH + SOURCE_BUS[0] + 0.1))

        # Tie both dummy gates to their outer strips
        for finger, strip in ((centres[0], strips[0]), (centres[-1], strips[-1])):
            rect(cell, "met1", min(finger, strip) - 0.16, y(-0.465), max(finger, strip) + 0.16, y(-0.175))
            rect(cell, "met1", strip - 0.16, y(-0.465), strip + 0.16, y(0.4))

        # Strap each pair's gates and drop to its gate bus
        for pair, device in enumerate(pattern):
            left, right = centres[1 + 2 * pair], centres[2 + 2 * pair]
            middle = (left + right) / 2
            bus = buses[gate_nets[device]]
            rect(cell, "met1", left - 0.145, y(-0.465), right + 0.145, y(-0.175))
            rect(cell, "met1", middle - 0.16, y(-0.175), middle + 0.16, y(bus[0] + 0.05))
            cut_array(cell, "via1", middle - 0.16, y(bus[0] + 0.05), middle + 0.16, y(bus[1]))

        # Draw the tap and source bus along the outer edge
        tap(cell, tap_kind, ring_inner[0], y(CORE_WIDTH + TAP_OFFSET[0]), ring_inner[1], y(CORE_WIDTH + TAP_OFFSET[1]))
        rect(cell, "met1", ring_outer[0], y(CORE_WIDTH + SOURCE_BUS[0]), ring_outer[1], y(CORE_WIDTH + SOURCE_BUS[1]))
        via_stack(cell, ring_inner[0], y(CORE_WIDTH + SOURCE_BUS[0]), ring_inner[1],
                  y(CORE_WIDTH + SOURCE_BUS[1]), "met1", "met2")

    # Close the tap ring on both sides
    ring_top = ROW_GAP + CORE_WIDTH + TAP_OFFSET[1]
    for left in (ring_outer[0], ring_inner[1]):
        tap(cell, tap_kind, left, -ring_top, left + RING_TAP, ring_top)
    return ring_outer


def draw_core(cell):
    # Place the PMOS array, the track gap and the NMOS array from left to right
    pmos_x0 = TRUNK + RING_TAP + RING_SPACE
    pmos_outer = draw_pair_rows(cell, pmos_x0, "p", PMOS_PAIRS)
    centre = pmos_outer[1] + RING_GAP / 2
    nmos_x0 = pmos_outer[1] + RING_GAP + RING_TAP + RING_SPACE
    nmos_outer = draw_pair_rows(cell, nmos_x0, "n", NMOS_PAIRS)

    # Cover the PMOS with its well and both pairs with the thick-oxide marker
    outer_edge = ROW_GAP + CORE_WIDTH + TAP_OFFSET[1] + WELL
    rect(cell, "nwell", pmos_outer[0] - WELL, -outer_edge, pmos_outer[1] + WELL, outer_edge)
    rect(cell, "hvi", pmos_outer[0] - WELL, -outer_edge, nmos_outer[1] + WELL, outer_edge)

    # Draw the supply trunks on the outer ring sides
    ring_edge = ROW_GAP + CORE_WIDTH + SOURCE_BUS[1]
    via_stack(cell, pmos_outer[0] - TRUNK + RING_TAP, -ring_edge, pmos_outer[0] + RING_TAP, ring_edge, "met1", "met3")
    via_stack(cell, nmos_outer[1] - RING_TAP, -ring_edge, nmos_outer[1] + TRUNK - RING_TAP, ring_edge, "met1", "met3")
    label(cell, "met1", "VCORE", pmos_outer[0] - TRUNK / 2 + RING_TAP, 0)
    label(cell, "met1", "VSS", nmos_outer[1] + TRUNK / 2 - RING_TAP, 0)

    # Run the gate and drain buses across both arrays
    bus_left = pmos_x0 + CORE_STRIP
    bus_right = nmos_x0 + row_width(2 * len(NMOS_PAIRS) + 2, CORE_STRIP) - CORE_STRIP
    for sign in (1, -1):
        for band in (NEAR_BUS, FAR_BUS, INNER_BAND, OUTER_BAND):
            rect(cell, "met2", bus_left, sign * (ROW_GAP + band[0]), bus_right, sign * (ROW_GAP + band[1]))

    # Place the ballast resistors above (drainp to OUTP) and, mirrored, below (drainn to OUTN)
    # Half of each side's resistors sit either side of the gap that its OUT track climbs through.
    height = 2 * HEAD + BALLAST_LENGTH
    pitch = BALLAST_WIDTH + BALLAST_SPACE
    half = BALLAST_PIECES // 2
    starts = [centre + BALLAST_GAP / 2 + index * pitch for index in range(half)]
    starts = [2 * centre - x - BALLAST_WIDTH for x in reversed(starts)] + starts
    for sign, out_net in ((1, "OUTP"), (-1, "OUTN")):
        inner_heads, outer_heads = [], []
        y0 = ring_edge + BALLAST_CLEARANCE if sign > 0 else -ring_edge - BALLAST_CLEARANCE - height
        for x0 in starts:
            lower, upper, _ = poly_resistor(cell, x0, y0, BALLAST_WIDTH, BALLAST_LENGTH, implant=False)
            inner_heads.append(lower if sign > 0 else upper)
            outer_heads.append(upper if sign > 0 else lower)
        resistor_implant(cell, starts[0], y0, starts[-1] + BALLAST_WIDTH, y0 + height)
        inner_bar = (inner_heads[0][0], inner_heads[0][1], inner_heads[-1][2], inner_heads[0][3])
        outer_bar = (outer_heads[0][0], outer_heads[0][1], outer_heads[-1][2], outer_heads[0][3])
        via_stack(cell, *inner_bar, "met1", "met2")
        via_stack(cell, *outer_bar, "met1", "met3")
        label(cell, "met3", out_net, centre, (outer_bar[1] + outer_bar[3]) / 2)

        # Run tracks across the axis, turned half a revolution about the gap centre for the other side
        drain_x = (centre - sign * DRAIN_TRACK[0], centre - sign * DRAIN_TRACK[1])
        out_x = (centre - sign * OUT_TRACK[0], centre - sign * OUT_TRACK[1])
        rect(cell, "met3", drain_x[0], -sign * (ROW_GAP + OUTER_BAND[1]), drain_x[1],
             inner_bar[3] if sign > 0 else inner_bar[1])
        rect(cell, "met3", out_x[0], -sign * (ROW_GAP + NEAR_BUS[1] + GATE_PAD), out_x[1],
             outer_bar[3] if sign > 0 else outer_bar[1])

        # Widen the gate buses under the OUT track so that each landing holds six cuts
        gate_landings = [
            (sign * (ROW_GAP + FAR_BUS[0] - GATE_PAD), sign * (ROW_GAP + FAR_BUS[1] + GATE_PAD)),
            (-sign * (ROW_GAP + NEAR_BUS[0] - GATE_PAD), -sign * (ROW_GAP + NEAR_BUS[1] + GATE_PAD)),
        ]
        for ya, yb in gate_landings:
            rect(cell, "met2", out_x[0], ya, out_x[1], yb)

        # Drop the tracks onto their buses
        landings = [
            (drain_x, sign * (ROW_GAP + INNER_BAND[0]), sign * (ROW_GAP + INNER_BAND[1])),
            (drain_x, -sign * (ROW_GAP + OUTER_BAND[0]), -sign * (ROW_GAP + OUTER_BAND[1])),
            (drain_x, inner_bar[1], inner_bar[3]),
        ] + [(out_x, ya, yb) for ya, yb in gate_landings]
        for (xa, xb), ya, yb in landings:
            cut_array(cell, "via2", xa, ya, xb, yb)


# Header sizes and floorplan
SWITCH_FINGERS = 40
SWITCH_FINGER_WIDTH = 10.0
PULL_DOWN_WIDTH = 4.0
PULL_UP_WIDTH = 2.0
SLOW_PIECES = 5
SLOW_PIECE = 8.616
SLOW_WIDTH = 0.35
HEADER_STRIP_METAL = 0.50
HEADER_TOP = 10.0
VDD_BUS = (10.40, 13.00)
NTAP_Y = (10.90, 11.31)
PULL_DOWN_TOP = -1.0
SLOW_X = 0.60


def draw_header(cell):
    half = CUTS["mcon"][0] / 2
    down_bottom = PULL_DOWN_TOP - PULL_DOWN_WIDTH
    vss_top = down_bottom - 0.45

    # Draw the slow pull-up resistor outside the n-well
    # Its body terminal is VSS, so it sits on the substrate. The chain runs leftwards from the
    # GATE end at the bottom, beside the pull-down drain, to the pull-up end at the top.
    slow_top = VDD_BUS[0] - 0.45
    slow_bottom = slow_top - SLOW_PIECE - 2 * HEAD
    gate_head, pullup_head, outline = poly_resistor(
        cell, SLOW_X + (SLOW_PIECES - 1) * 0.85, slow_bottom, SLOW_WIDTH, SLOW_PIECE, SLOW_PIECES, pitch=-0.85)
    data_x = outline[2] + 0.46 + 0.3
    driver_x = data_x + 0.8

    # Draw the pull-down below and the pull-up above, drains first
    down_strips, down_fingers, down_metals, down_y = mos_row(
        cell, "n", driver_x, PULL_DOWN_TOP, -1, PULL_DOWN_WIDTH, 1, metal=HEADER_STRIP_METAL)
    tip_implant(cell, driver_x, PULL_DOWN_TOP, driver_x + row_width(1, 0.29), PULL_DOWN_TOP - PULL_DOWN_WIDTH)
    up_strips, up_fingers, up_metals, up_y = mos_row(
        cell, "p", driver_x, HEADER_TOP - PULL_UP_WIDTH, 1, PULL_UP_WIDTH, 1, metal=HEADER_STRIP_METAL)

    # Draw the switch with a dummy at each end, sources on the odd strips
    switch_x = driver_x + row_width(1, 0.29) + 1.0
    fingers = SWITCH_FINGERS + 2
    switch_bottom = HEADER_TOP - SWITCH_FINGER_WIDTH
    strips, centres, metals, switch_y = mos_row(
        cell, "p", switch_x, switch_bottom, 1, SWITCH_FINGER_WIDTH, fingers, metal=HEADER_STRIP_METAL)
    switch_right = switch_x + row_width(fingers, 0.29)
    sources = [index for index in range(len(strips)) if index % 2 == 1]
    drains = [index for index in range(2, len(strips) - 1, 2)]
    left, right = 0.0, switch_right + 0.5

    # Draw the well, its tap and the VDD bus
    tap(cell, "n", driver_x, NTAP_Y[0], switch_right, NTAP_Y[1])
    rect(cell, "nwell", driver_x - WELL, switch_bottom - WELL, switch_right + WELL, NTAP_Y[1] + WELL)
    via_stack(cell, left, VDD_BUS[0], right, VDD_BUS[1], "met1", "met3")
    for x0, y0, x1, y1 in [up_metals[1], metals[0], metals[-1]] + [metals[index] for index in sources]:
        rect(cell, "met1", x0, y1 - 0.1, x1, VDD_BUS[0] + 0.1)

    # Tie the dummy gates to the outer strips
    gate_y = switch_y(-0.32)
    for finger, strip in ((centres[0], strips[0]), (centres[-1], strips[-1])):
        rect(cell, "mcon", finger - half, gate_y - half, finger + half, gate_y + half)
        rect(cell, "met1", min(finger, strip) - 0.145, gate_y - 0.145, max(finger, strip) + 0.145, gate_y + 0.145)
        rect(cell, "met1", strip - 0.2, gate_y - 0.145, strip + 0.2, switch_y(0.4))

    # Draw the VSS rail on a substrate tap strip
    ptap = (vss_top - 0.65, vss_top - 0.24)
    tap(cell, "p", left + 0.2, ptap[0], right - 0.2, ptap[1])
    vss_rail = rect(cell, "met1", left, vss_top - 0.9, right, vss_top)
    x0, y0, x1, y1 = down_metals[1]
    rect(cell, "met1", x0, vss_top - 0.1, x1, y0 + 0.1)

    # Draw the VCORE bus under the switch
    vcore_bus = (metals[0][0], vss_top + 0.40, metals[-1][2], -1.25)
    via_stack(cell, *vcore_bus, "met1", "met3")
    for index in drains:
        x0, y0, x1, y1 = metals[index]
        rect(cell, "met1", x0, vcore_bus[3] - 0.1, x1, y0 + 0.1)

    # Strap the switch gates on li and metal2 between the drains
    bar = rect(cell, "li", centres[1] - 0.165, gate_y - 0.165, centres[-2] + 0.165, gate_y + 0.165)
    pads = [strips[index] for index in sources if bar[0] + half <= strips[index] <= bar[2] - half]
    for x in pads:
        rect(cell, "mcon", x - half, gate_y - half, x + half, gate_y + half)
        rect(cell, "met1", x - 0.25, gate_y - 0.16, x + 0.25, gate_y + 0.16)
        rect(cell, "via1", x - 0.075, gate_y - 0.075, x + 0.075, gate_y + 0.075)

    # Join the pull-down drain to the resistor and to the gate strap
    jog_y = (gate_head[1] + gate_head[3]) / 2
    x0, y0, x1, y1 = down_metals[0]
    rect(cell, "met1", x0, min(y0, jog_y - 0.2), x1, max(y1, gate_y + 0.16))
    rect(cell, "met1", gate_head[0], jog_y - 0.2, x1, jog_y + 0.2)
    strap_x = down_strips[0]
    rect(cell, "via1", strap_x - 0.075, gate_y - 0.075, strap_x + 0.075, gate_y + 0.075)
    rect(cell, "met2", strap_x - 0.2, gate_y - 0.25, max(pads) + 0.25, gate_y + 0.25)

    # Join the pull-up drain to the resistor on metal2
    pullup_x = (pullup_head[0] + pullup_head[2]) / 2
    pullup_y = (pullup_head[1] + pullup_head[3]) / 2
    x0, y0, x1, y1 = up_metals[0]
    rect(cell, "met1", x0, min(y0, pullup_y - 0.2), x1, max(y1, pullup_y + 0.2))
    for x in (up_strips[0], pullup_x):
        rect(cell, "via1", x - 0.075, pullup_y - 0.075, x + 0.075, pullup_y + 0.075)
    rect(cell, "met1", pullup_x - 0.225, pullup_y - 0.2, pullup_x + 0.225, pullup_y + 0.2)
    rect(cell, "met2", pullup_x - 0.2, pullup_y - 0.2, up_strips[0] + 0.2, pullup_y + 0.2)

    # Run the DATA line to both driver gates
    down_gate, up_gate = down_y(-0.32), up_y(-0.32)
    data_line = rect(cell, "met1", data_x, down_gate - 0.2, data_x + 0.4, up_gate + 0.2)
    for finger, y in ((down_fingers[0], down_gate), (up_fingers[0], up_gate)):
        rect(cell, "li", data_x + 0.035, y - 0.165, finger + 0.165, y + 0.165)
        rect(cell, "mcon", data_x + 0.115, y - half, data_x + 0.285, y + half)

    # Cover every device and the well with the thick-oxide marker
    rect(cell, "hvi", left - 0.6, ptap[0] - 0.6, right + 0.6, NTAP_Y[1] + WELL + 0.6)

    # Label the ports
    label(cell, "met1", "VDD", (left + right) / 2, sum(VDD_BUS) / 2)
    label(cell, "met1", "VCORE", (vcore_bus[0] + vcore_bus[2]) / 2, (vcore_bus[1] + vcore_bus[3]) / 2)
    label(cell, "met1", "DATA", data_x + 0.2, (data_line[1] + data_line[3]) / 2)
    label(cell, "met1", "VSS", (left + right) / 2, (vss_rail[1] + vss_rail[3]) / 2)


# Tank sizes
TRIM_SIDE = 15.66
HOLD0_SIDE = 21.0
HOLD1_SIDE = 30.0
UNIT1_PIECE = 50.01
UNIT2_PIECE = 49.765
TANK_STRIP_METAL = 0.26
# Each lane carries the whole tank current, 41 mA rms at ss, 5.25 V (doc/current_density.rst)
LANE_WIDTH = 6.0
BIAS_WIDTH = 0.35


def trim_row(cell, bottom, switch, pull, width=10.0):
    """Draw a series switch between two pull-downs, all on one gate bar, with a tap below."""
    gap = 1.0
    switch_width = row_width(switch, 0.29)
    pull_width = row_width(pull, 0.29)
    x0 = -(switch_width / 2 + gap + pull_width)
    x1 = -x0
    top = bottom + width
    left, left_gates, _, _ = mos_row(cell, "n", x0, top, -1, width, pull, metal=TANK_STRIP_METAL, pads=True)
    strips, _, _, _ = mos_row(cell, "n", -switch_width / 2, top, -1, width, switch, metal=TANK_STRIP_METAL, pads=True)
    right, right_gates, _, _ = mos_row(cell, "n", switch_width / 2 + gap, top, -1, width, pull,
                                       metal=TANK_STRIP_METAL, pads=True)
    tip_implant(cell, x0, bottom, x1, top)

    # Join the gates of the row
    gate_bar = (top + 0.175, top + 0.465)
    rect(cell, "li", left_gates[0] - 0.25, top + 0.155, right_gates[-1] + 0.25, top + 0.485)
    rect(cell, "met1", left_gates[0] - 0.25, gate_bar[0], right_gates[-1] + 0.25, gate_bar[1])

    # Lay the inner node buses over the switch, each ending over its own pull-down
    rect(cell, "met2", left[1] - 0.13, bottom + 0.2, strips[0] + 0.13, top - 0.2)
    rect(cell, "met2", strips[0] - 0.13, bottom + 5.3, strips[-2] + 0.16, top - 0.2)
    rect(cell, "met2", strips[1] - 0.16, bottom + 0.2, strips[-1] + 0.13, bottom + 4.7)
    rect(cell, "met2", strips[-1] - 0.13, bottom + 0.2, right[-2] + 0.13, top - 0.2)
    for index, x in enumerate(strips):
        low, high = (bottom + 5.4, top - 0.3) if index % 2 == 0 else (bottom + 0.3, bottom + 4.6)
        cut_array(cell, "via1", x - 0.16, low - 0.085, x + 0.16, high + 0.085)
    for x in left[1::2] + right[1::2]:
        cut_array(cell, "via1", x - 0.16, bottom + 0.215, x + 0.16, top - 0.215)

    # Tie the pull-down sources to the tap below the row
    tap_box = (bottom - 0.91, bottom - 0.5)
    tap(cell, "p", x0, tap_box[0], x1, tap_box[1])
    for x in left[0::2] + right[0::2]:
        rect(cell, "met1", x - 0.13, tap_box[0], x + 0.13, bottom + 0.3)
    return {"x0": x0, "x1": x1, "top": top - 0.2, "tap": tap_box, "bar": gate_bar,
            "gate0": left_gates[0] - 0.25, "gate1": right_gates[-1] + 0.25,
            "left_exit": (left[1] - 0.13, strips[0] + 0.13),
            "right_exit": (strips[-1] - 0.13, right[-2] + 0.13)}


def draw_tank(cell):
    fixed, trim = FIXED_SIDE, TRIM_SIDE
    gap = 7.0
    edge = gap / 2 + fixed
    lane0, lane1 = edge + 2.2, edge + 2.2 + LANE_WIDTH
    trim0 = lane1 + 2.2
    inner_riser = trim0 + trim + 1.4
    outer_riser = inner_riser + 2.0
    floor = -edge - 3.4
    # The 2x run carries 16% of the tank current and the 1x run half of that at code 3
    run1 = (floor - 2.6, floor - 1.1)
    run2 = (floor - 5.4, floor - 2.9)
    resistor_bottom = -edge + 2.1
    row1_bottom = floor - 15.0
    row2_bottom = row1_bottom - 12.2

    # Place the fixed array
    # Diagonal pieces are alike, and the array is its own mirror with OUTP and OUTN exchanged.
    for x0 in (gap / 2, -edge):
        for y0 in (gap / 2, -edge):
            mim(cell, x0, y0, fixed)

    # Join the bottom plates of OUTN across the centre in metal3
    # The metal4 copy above joins the top plates of OUTP the same way.
    for layer, inset in (("met3", -0.2), ("met4", 0.195)):
        rect(cell, layer, -gap / 2 - 2.0 - inset, -1.0, gap / 2 + 2.0 + inset, 1.0)
        rect(cell, layer, gap / 2 + inset, 0.0, gap / 2 + 2.0 + inset, gap / 2 + inset + 0.1)
        rect(cell, layer, -gap / 2 - inset, 0.0, -gap / 2 - 2.0 - inset, -gap / 2 - inset - 0.1)

    # Run the top plate of OUTN over the array and the bottom plate of OUTP under it
    rect(cell, "met4", -gap / 2 - 2.195, edge - 0.3, -gap / 2 - 0.195, edge + 2.2)
    rect(cell, "met4", -gap / 2 - 2.195, edge + 0.7, lane1, edge + 2.2)
    rect(cell, "met3", gap / 2 - 0.2, -edge + 0.1, gap / 2 + 1.8, -edge - 3.4)
    rect(cell, "met3", -lane1 - 0.7, -edge - 3.4, gap / 2 + 1.8, -edge - 1.9)
    cut_array(cell, "via3", -lane1, -edge - 3.4, -lane0, -edge - 1.9)

    # Draw each side, OUTP on the left and OUTN on the right
    for side in (-1, 1):
        tank = "OUTP" if side < 0 else "OUTN"

        # Run the tank lane down the side of the array
        lane_top = edge + 2.2
        rect(cell, "met4", side * lane0, lane_top, side * lane1, -edge - 3.4)
        label(cell, "met4", tank, side * (lane0 + lane1) / 2, lane_top - 1.0)

        # Tie the outer plates of the array to the lane
        middle = gap / 2 + fixed / 2
        rect(cell, "met3", side * (edge + 0.1), middle - 2.0, side * lane1, middle + 2.0)
        cut_array(cell, "via3", side * lane0, middle - 2.0, side * lane1, middle + 2.0)
        rect(cell, "met4", side * (edge - 0.3), -middle - 2.0, side * lane0, -middle + 2.0)

        # Place the trim pieces, the 2x unit above the 1x
        for index, centre in enumerate((trim + 2.0, 0.0, -trim - 2.0)):
            x0 = side * (trim0 + trim / 2) - trim / 2
            mim(cell, x0, centre - trim / 2, trim)
            rect(cell, "met4", side * (trim0 + 0.3), centre - 2.0, side * lane0, centre + 2.0)
            riser = outer_riser if index < 2 else inner_riser
            rect(cell, "met3", side * (trim0 + trim), centre - 2.0, side * (riser + 1.0), centre + 2.0)

        # Run the inner nodes down to the switch rows
        rect(cell, "met3", side * outer_riser, trim + 4.0, side * (outer_riser + 1.0), floor - 4.6)
        rect(cell, "met3", side * inner_riser, -trim, side * (inner_riser + 1.0), run1[0])
        # Keep the 2x landing 1.34 um clear of the TRIM1 hold's MIM, and run it up beside the riser instead
        via_stack(cell, side * (inner_riser + 1.4), floor - 4.6, side * (outer_riser + 2.0), floor - 0.3, "met2", "met3")
        via_stack(cell, side * (inner_riser - 1.5), run1[0], side * (inner_riser + 1.0), run1[1], "met2", "met3")

        # Draw the bias resistors under the lane, the 1x unit inside the 2x
        # Every end sits at the bottom, the 2x inner node outermost and the tank node in the middle.
        # The six pieces share one implant, so each resistor is drawn without its own.
        centre = (lane0 + lane1) / 2
        place = [side * (centre + (2.5 - index) * 0.83) for index in range(6)]
        for low, high, piece, pieces in ((0, 1, UNIT2_PIECE, 2), (2, 5, UNIT1_PIECE, 4)):
            poly_resistor(cell, min(place[low], place[high]) - BIAS_WIDTH / 2, resistor_bottom - HEAD,
                          BIAS_WIDTH, piece, pieces, pitch=0.83, implant=False)
        resistor_implant(cell, side * (centre + 2.25), resistor_bottom - HEAD,
                         side * (centre - 2.25), resistor_bottom + UNIT1_PIECE + HEAD)

        # Join the resistor ends to the runs and the tank node
        head = resistor_bottom + 0.05
        for x, run in ((place[0], run2), (place[5], run1)):
            rect(cell, "met1", x - 0.125, run[0], x + 0.125, head)
            via_stack(cell, x - 0.2, run[0], x + 0.2, run[1], "met1", "met2")
        tank_bar = (-edge - 3.3, -edge - 2.0)
        low, high = min(place[1], place[2]), max(place[1], place[2])
        rect(cell, "met1", low - 0.125, tank_bar[0], high + 0.125, head)
        via_stack(cell, low - 0.3, tank_bar[0], high + 0.3, tank_bar[1], "met1", "met3")
        if side > 0:
            rect(cell, "met3", lane0 - 0.7, -edge - 3.4, lane1 + 0.7, -edge - 1.9)
            cut_array(cell, "via3", lane0, -edge - 3.4, lane1, -edge - 1.9)

    # Draw the switch rows, the 1x unit above the 2x
    row1 = trim_row(cell, row1_bottom, 29, 2)
    row2 = trim_row(cell, row2_bottom, 59, 4)
    rect(cell, "hvi", row2["x0"] - 0.4, row2_bottom - 1.1, row2["x1"] + 0.4, row1_bottom + 10.65)

    # Carry the inner nodes up to their runs
    for row, run, riser in ((row1, run1, inner_riser), (row2, run2, outer_riser)):
        for side, (x0, x1) in ((-1, row["left_exit"]), (1, row["right_exit"])):
            rect(cell, "met2", x0, row["top"], x1, run[1])
            rect(cell, "met2", side * riser, run[0], x1 if side < 0 else x0, run[1])

    # Place the gate holds, TRIM1 on the left and TRIM0 on the right
    hold1 = (row2["x0"] - 2.9 - HOLD1_SIDE, floor - 6.0 - HOLD1_SIDE)
    hold0 = (row2["x1"] + 2.9, floor - 7.0 - HOLD0_SIDE)
    mim(cell, *hold1, HOLD1_SIDE)
    mim(cell, *hold0, HOLD0_SIDE)
    label(cell, "met4", "TRIM1", hold1[0] + HOLD1_SIDE / 2, hold1[1] + HOLD1_SIDE / 2)
    label(cell, "met4", "TRIM0", hold0[0] + HOLD0_SIDE / 2, hold0[1] + HOLD0_SIDE / 2)

    # Feed TRIM1 from the 2x gate bar to its hold
    bar = row2["bar"]
    stack = row2["x0"] - 1.3, row2_bottom + 3.1
    rect(cell, "met1", stack[0], bar[0], row2["gate0"], bar[1])
    rect(cell, "met1", stack[0], stack[1], stack[0] + 0.5, bar[1])
    via_stack(cell, stack[0], stack[1], stack[0] + 0.8, stack[1] + 0.8, "met1", "met4")
    rect(cell, "met4", hold1[0] + HOLD1_SIDE - 0.3, stack[1], stack[0] + 0.8, stack[1] + 0.8)

    # Feed TRIM0 from the 1x gate bar to its hold
    bar = row1["bar"]
    stack = row1["x1"] + 1.1, row1_bottom + 9.85
    rect(cell, "met1", row1["gate1"], bar[0], stack[0] + 0.8, bar[1])
    via_stack(cell, stack[0], stack[1], stack[0] + 0.8, stack[1] + 0.8, "met1", "met4")
    rect(cell, "met4", stack[0], stack[1], hold0[0] + 2.2, stack[1] + 0.8)
    rect(cell, "met4", hold0[0] + 0.7, hold0[1] + HOLD0_SIDE - 0.3, hold0[0] + 2.2, stack[1] + 0.8)

    # Tie the taps to the hold bottom plates
    for row in (row1, row2):
        low, high = row["tap"]
        for side in (-1, 1):
            end = row["x0"] if side < 0 else row["x1"]
            via_stack(cell, end, low - 0.2, end - side * 0.8, high + 0.2, "met1", "met3")
            plate = hold1[0] + HOLD1_SIDE if side < 0 else hold0[0]
            rect(cell, "met3", end, low - 0.2, plate + side * 0.4, high + 0.2)
    rect(cell, "met3", row2["x1"], row2["tap"][0] - 0.2, hold0[0] + 0.4, hold0[1] + 0.4)
    label(cell, "met1", "VSS", 0.0, sum(row1["tap"]) / 2)

    # Leave VDD as a labelled piece that reaches no device
    rect(cell, "met1", hold0[0] + 5.0, row2_bottom - 6.3, hold0[0] + 17.0, row2_bottom - 5.3)
    label(cell, "met1", "VDD", hold0[0] + 11.0, row2_bottom - 5.8)


# Detector sizes and floorplan
# The cell is its own mirror image about x = 0 with OUTP, PKP and the NMOS half of the reference
# on the left and OUTN, PKN and the PMOS half on the right. Heights are absolute.
DETECTOR_EDGE = 2.4
DIODE_WIDTH = 8.0
DIODE_FINGERS = 4
DIODE_X = 14.5
GATE_BAR = (1.4, 2.225)
SOURCE_BAR = (10.6, 11.2)
COPY_BAND = (2.75, 3.25)
VCOPY_LINE = (0.8, 1.2)
VTH_LINE = (0.05, 0.45)
VDD_LINE = (4.3, 5.3)
REPLICA_X = -10.67
SMALL_X = -12.75
MIRROR_X = -7.87
FOLLOWER_X = 9.0
FOLLOWER_TAP = (13.3, 13.71)
MIDDLE_TAP = (15.2, 15.7)
RING_X = 34.93
RESISTOR_BOTTOM = 17.2
CENTRE_GAP = 2.0
PIECE_WIDTH = 0.35
PIECE_PITCH = 0.85
# Equal pieces set the 16 % tap by count, four of xrn1 to 21 of xrn2
REFERENCE_PIECE = 67.85
TAP_PIECES = 4
LOWER_PIECES = 21
AVERAGE_PIECE = 66.21
AVERAGE_PIECES = 8
# Four pieces with their heads give the 200 kohm of one 200.04 um resistor at tt
DROOP_PIECE = 49.285
DROOP_PIECES = 4
IMPLANT_GAP = 1.5
HOLD_SIDE = 17.3
HOLD_X = 13.7
REF_SIDE = 10.0


def draw_detector(cell):
    edge = DETECTOR_EDGE
    bottom = RESISTOR_BOTTOM
    top = bottom + 2 * HEAD + REFERENCE_PIECE
    top_line = (top + 0.7, top + 1.5)
    middle = (bottom + top) / 2
    half = CUTS["mcon"][0] / 2

    def centre(side, index):
        return side * (CENTRE_GAP / 2 + PIECE_WIDTH / 2 + index * PIECE_PITCH)

    def head_via(x, y0, y1):
        rect(cell, "met1", x - 0.2, y0, x + 0.2, y1)
        cut_array(cell, "via1", x - 0.2, y0, x + 0.2, y1)

    # Place the outer edge of the reference array and of the droop pieces beyond it
    last = LOWER_PIECES + TAP_PIECES + AVERAGE_PIECES - 1
    array_edge = abs(centre(1, last)) + PIECE_WIDTH / 2
    droop_first = array_edge + 0.46 + IMPLANT_GAP + 0.46 + PIECE_WIDTH / 2

    for side, out_net, peak_net in ((-1, "OUTP", "PKP"), (1, "OUTN", "PKN")):
        pitch = side * PIECE_PITCH

        # Draw the diode with its drains dropped to the gate bar and its sources raised to the source bar
        x0 = -DIODE_X - row_width(DIODE_FINGERS, 0.29) if side < 0 else DIODE_X
        x1 = x0 + row_width(DIODE_FINGERS, 0.29)
        _, _, metals, _ = mos_row(cell, "n", x0, edge, 1, DIODE_WIDTH, DIODE_FINGERS, pads=True)
        tip_implant(cell, x0, edge, x1, edge + DIODE_WIDTH)
        for index, (sx0, sy0, sx1, sy1) in enumerate(metals):
            if index % 2:
                rect(cell, "met1", sx0, GATE_BAR[1] - 0.1, sx1, sy0 + 0.1)
            else:
                rect(cell, "met1", sx0, sy1 - 0.1, sx1, SOURCE_BAR[0] + 0.1)
        via_stack(cell, x0, GATE_BAR[0], x1, GATE_BAR[1], "met1", "met3")
        rect(cell, "met3", x0, -0.6, x1, GATE_BAR[1])
        label(cell, "met3", out_net, (x0 + x1) / 2, -0.3)

        # Carry the peak to its riser over the droop resistor
        riser = side * (droop_first + 2 * PIECE_PITCH)
        rect(cell, "met1", x0, SOURCE_BAR[0], x1, SOURCE_BAR[1])
        cut_array(cell, "via1", x0, SOURCE_BAR[0], x1, SOURCE_BAR[1])
        rect(cell, "met2", riser - side * 0.25, SOURCE_BAR[0], x1 if side < 0 else x0, SOURCE_BAR[1])
        rect(cell, "met2", riser - 0.25, SOURCE_BAR[0], riser + 0.25, top_line[1])
        label(cell, "met2", peak_net, riser, top_line[1] - 0.3)

        # Lay the reference pieces outwards from the axis, REF innermost
        lower = AVERAGE_PIECES + TAP_PIECES
        for first, length, pieces in ((0, AVERAGE_PIECE, AVERAGE_PIECES), (AVERAGE_PIECES, REFERENCE_PIECE, TAP_PIECES),
                                      (lower, REFERENCE_PIECE, LOWER_PIECES)):
            poly_resistor(cell, centre(side, first) - PIECE_WIDTH / 2, bottom, PIECE_WIDTH, length, pieces,
                          pitch=pitch, implant=False)

        # Join the tap node, which meets the averaging resistor, the tap resistor and the lower resistor
        near, far = centre(side, AVERAGE_PIECES - 1), centre(side, AVERAGE_PIECES)
        rect(cell, "met1", min(near, far) - 0.125, bottom + 0.03, max(near, far) + 0.125, bottom + 0.43)
        tap_x = (centre(side, AVERAGE_PIECES), centre(side, lower))
        for x in tap_x:
            head_via(x, bottom + 0.9, bottom + 1.5)
        rect(cell, "met2", min(tap_x) - 0.2, bottom + 0.9, max(tap_x) + 0.2, bottom + 1.5)

        # Drop the replica end below the array and tie the lower end to the VSS line on top
        replica = centre(side, lower - 1)
        rect(cell, "met1", replica - 0.125, bottom - 1.0, replica + 0.125, bottom + 0.5)
        head_via(replica, bottom - 1.0, bottom - 0.5)
        outer = centre(side, last)
        rect(cell, "met1", outer - 0.125, top - 0.1, outer + 0.125, top_line[0] + 0.1)

        # Draw the droop resistor from the peak at its inner end to VSS at its outer end
        droop_x = side * droop_first - PIECE_WIDTH / 2
        _, _, outline = poly_resistor(cell, droop_x, bottom, PIECE_WIDTH, DROOP_PIECE, DROOP_PIECES, pitch=pitch,
                                      implant=False)
        resistor_implant(cell, *outline)
        head_via(side * droop_first, bottom + 0.9, bottom + 1.5)
        rect(cell, "met2", side * droop_first - side * 0.2, bottom + 0.9, riser + side * 0.25, bottom + 1.5)
        droop_end = side * (droop_first + (DROOP_PIECES - 1) * PIECE_PITCH)
        rect(cell, "met1", droop_end - 0.125, MIDDLE_TAP[1] - 0.1, droop_end + 0.125, bottom + 0.1)

        # Place the hold over the array and bring its top plate out to the riser
        hold_x = side * HOLD_X if side > 0 else -HOLD_X - HOLD_SIDE
        hold_y = middle - HOLD_SIDE / 2
        mim(cell, hold_x, hold_y, HOLD_SIDE)
        plate_edge = side * (HOLD_X + HOLD_SIDE)
        # Keep the landing 1.34 um clear of the capacitor, as the kit requires of unrelated metal3
        rect(cell, "met4", plate_edge - side * 0.3, middle - 1.0, riser + side * 0.4, middle + 1.0)
        island = (riser + side * 0.4, riser - side * 0.4)
        rect(cell, "met3", island[0], middle - 1.0, island[1], middle + 1.0)
        cut_array(cell, "via3", min(island), middle - 1.0, max(island), middle + 1.0)
        cut_array(cell, "via2", riser - 0.25, middle - 1.0, riser + 0.25, middle + 1.0)

        # Join the hold's bottom plate to the REF capacitor and to the VSS line
        rect(cell, "met3", side * REF_SIDE / 2, middle - 1.0, side * HOLD_X, middle + 1.0)
        strap = (side * 21.0, side * 23.0)
        rect(cell, "met3", strap[0], hold_y + HOLD_SIDE, strap[1], top_line[1])
        via_stack(cell, min(strap), top_line[0], max(strap), top_line[1], "met1", "met3")

    # Cover the reference array with its implants
    # Without rpm and with urpm the pieces extract as res_xhigh_po, 2 kohm a square.
    outline = (-array_edge, bottom, array_edge, top)
    rect(cell, "urpm", outline[0] - 0.46, outline[1] - 0.2, outline[2] + 0.46, outline[3] + 0.2)
    rect(cell, "psdm", outline[0] - 0.11, outline[1] - 0.11, outline[2] + 0.11, outline[3] + 0.11)
    rect(cell, "npc", outline[0] - 0.095, outline[1] - 0.095, outline[2] + 0.095, outline[3] + 0.095)

    # Join both averaging resistors at REF and run REF up past its capacitor
    inner = centre(1, 0) + PIECE_WIDTH / 2
    rect(cell, "met1", -inner + 0.05, bottom + 0.03, inner - 0.05, bottom + 0.43)
    cut_array(cell, "via1", -0.3, bottom + 0.03, 0.3, bottom + 0.43)
    rect(cell, "met2", -0.3, bottom + 0.03, 0.3, top_line[1])
    label(cell, "met2", "REF", 0.0, top_line[1] - 0.3)
    mim(cell, -REF_SIDE / 2, middle - REF_SIDE / 2, REF_SIDE)
    tab = middle + REF_SIDE / 2
    rect(cell, "met4", -0.5, tab - 0.5, 0.5, tab + 2.4)
    rect(cell, "met3", -0.5, tab + 1.4, 0.5, tab + 2.4)
    cut_array(cell, "via3", -0.5, tab + 1.4, 0.5, tab + 2.4)
    cut_array(cell, "via2", -0.3, tab + 1.4, 0.3, tab + 2.4)

    # Draw xmr, VTH to the gate, REPN on the inner strip
    strips, centres, metals, _ = mos_row(cell, "n", REPLICA_X, edge, 1, 2.0, 1, pads=True)
    repn, mirror = strips
    gate = centres[0]
    rect(cell, "met1", gate - 0.2, edge - 0.52, gate + 0.2, edge - 0.12)
    cut_array(cell, "via1", gate - 0.2, edge - 0.52, gate + 0.2, edge - 0.12)
    rect(cell, "met2", gate - 0.2, VTH_LINE[0], gate + 0.2, edge - 0.12)
    rect(cell, "met2", -RING_X - 0.5, VTH_LINE[0], gate + 0.2, VTH_LINE[1])
    label(cell, "met2", "VTH", -RING_X - 0.25, sum(VTH_LINE) / 2)
    rect(cell, "met2", repn - 0.25, edge + 1.05, repn + 0.25, bottom - 0.5)
    cut_array(cell, "via1", repn - 0.16, edge + 1.05, repn + 0.16, edge + 1.65)

    # Draw xmc by hand, since 0.5 um leaves no room for the strip contacts of mos_row
    small_top = edge + 0.5
    small_right = SMALL_X + row_width(1, 0.29)
    small_gate = SMALL_X + 0.29 + FINGER_LENGTH / 2
    rect(cell, "diff", SMALL_X, edge, small_right, small_top)
    rect(cell, "nsdm", SMALL_X - IMPLANT, edge - IMPLANT, small_right + IMPLANT, small_top + IMPLANT)
    rect(cell, "npc", SMALL_X, edge - 0.505, small_right, edge - 0.135)
    rect(cell, "poly", small_gate - 0.25, edge - 0.485, small_gate + 0.25, small_top + 0.13)
    for layer in ("licon", "mcon"):
        rect(cell, layer, small_gate - half, edge - 0.405, small_gate + half, edge - 0.235)
    rect(cell, "li", small_gate - 0.165, edge - 0.485, small_gate + 0.165, edge - 0.155)
    rect(cell, "met1", small_gate - 0.145, VCOPY_LINE[0], small_gate + 0.145, edge - 0.175)
    for x in (SMALL_X + 0.145, small_right - 0.145):
        rect(cell, "licon", x - half, edge + 0.165, x + half, edge + 0.335)
        rect(cell, "li", x - half, edge + 0.085, x + half, edge + 0.415)
    drain, source = SMALL_X + 0.145, small_right - 0.145
    rect(cell, "li", drain - half, edge - 0.485, drain + half, edge + 0.415)
    rect(cell, "li", drain - half, edge - 0.485, small_gate, edge - 0.155)
    rect(cell, "mcon", source - half, edge + 0.165, source + half, edge + 0.335)
    rect(cell, "met1", source - 0.145, edge + 0.105, repn, edge + 0.395)
    tip_implant(cell, SMALL_X, edge, REPLICA_X + row_width(1, 0.29), edge + 2.0)

    # Draw xmm and xmmc in one row, the xmm drain outermost and the xmmc drains between sources
    x1 = MIRROR_X + row_width(5, 0.29, 1.0)
    strips, centres, metals, _ = mos_row(cell, "p", MIRROR_X, edge, 1, 1.0, 5, pads=True, length=1.0)
    rect(cell, "met1", strips[0] - 0.16, GATE_BAR[0], centres[-1] + 0.145, GATE_BAR[1])
    rect(cell, "met1", metals[0][0], GATE_BAR[1] - 0.1, metals[0][2], metals[0][1] + 0.1)
    for index in (0, 2, 4):
        rect(cell, "met1", strips[index] - 0.16, COPY_BAND[0], strips[index] + 0.16, COPY_BAND[1])
        cut_array(cell, "via1", strips[index] - 0.16, COPY_BAND[0], strips[index] + 0.16, COPY_BAND[1])
    for index in (1, 3, 5):
        left, _, right, high = metals[index]
        rect(cell, "met1", left, high - 0.1, right, VDD_LINE[0] + 0.1)
    tap(cell, "n", MIRROR_X, VDD_LINE[0], x1, VDD_LINE[0] + 0.41)
    rect(cell, "nwell", MIRROR_X - WELL, GATE_BAR[0] - 0.2, x1 + WELL, VDD_LINE[0] + 0.41 + WELL)
    via_stack(cell, MIRROR_X, VDD_LINE[0], x1, VDD_LINE[1], "met1", "met3")
    rect(cell, "met3", -RING_X - 0.5, VDD_LINE[0], RING_X + 0.5, VDD_LINE[1])
    label(cell, "met3", "VDD", -RING_X - 0.25, sum(VDD_LINE) / 2)

    # Join MIRROR from the xmr drain and VCOPY from the xmmc drains on metal2
    cut_array(cell, "via1", mirror - 0.16, COPY_BAND[0], mirror + 0.16, COPY_BAND[1])
    rect(cell, "met2", mirror - 0.16, COPY_BAND[0], strips[0] + 0.16, COPY_BAND[1])
    follower_source = FOLLOWER_X + 0.145
    rect(cell, "met2", strips[2] - 0.16, COPY_BAND[0], follower_source + 0.16, COPY_BAND[1])
    rect(cell, "met2", strips[2] - 0.16, VCOPY_LINE[0], strips[2] + 0.16, COPY_BAND[1])
    cut_array(cell, "via1", strips[2] - 0.16, VCOPY_LINE[0], strips[2] + 0.16, VCOPY_LINE[1])
    rect(cell, "met1", small_gate - 0.145, VCOPY_LINE[0], strips[2] + 0.16, VCOPY_LINE[1])

    # Draw xmrp in its own well on VCOPY, its drain in the middle tied to the gate bar and REPP
    x1 = FOLLOWER_X + row_width(2, 0.29)
    strips, centres, metals, _ = mos_row(cell, "p", FOLLOWER_X, edge, 1, 10.0, 2, pads=True)
    repp = centre(1, AVERAGE_PIECES + TAP_PIECES - 1)
    rect(cell, "met1", strips[0] - 0.16, GATE_BAR[0], repp + 0.25, GATE_BAR[1])
    rect(cell, "met1", metals[1][0], GATE_BAR[1] - 0.1, metals[1][2], metals[1][1] + 0.1)
    for index in (0, 2):
        left, _, right, high = metals[index]
        rect(cell, "met1", left, high - 0.1, right, FOLLOWER_TAP[0] + 0.1)
    cut_array(cell, "via1", follower_source - 0.16, COPY_BAND[0], follower_source + 0.16, COPY_BAND[1])
    tap(cell, "n", FOLLOWER_X, FOLLOWER_TAP[0], x1, FOLLOWER_TAP[1])
    rect(cell, "nwell", FOLLOWER_X - WELL, GATE_BAR[0] - 0.2, x1 + WELL, FOLLOWER_TAP[1] + WELL)
    rect(cell, "met2", repp - 0.25, GATE_BAR[0], repp + 0.25, bottom - 0.5)
    cut_array(cell, "via1", repp - 0.25, GATE_BAR[0], repp + 0.25, GATE_BAR[1])

    # Draw the substrate tap ring around the devices and close VSS in metal1 around the array
    tap(cell, "p", -RING_X - 0.5, 0.0, RING_X + 0.5, 0.5)
    tap(cell, "p", -RING_X - 0.5, MIDDLE_TAP[0], RING_X + 0.5, MIDDLE_TAP[1])
    for x in (-RING_X - 0.5, RING_X):
        tap(cell, "p", x, 0.5, x + 0.5, MIDDLE_TAP[0])
        rect(cell, "met1", x, MIDDLE_TAP[1], x + 0.5, top_line[1])
    rect(cell, "met1", -RING_X - 0.5, top_line[0], RING_X + 0.5, top_line[1])
    label(cell, "met1", "VSS", 0.0, 0.25)

    # Cover every device, the wells and the ring with the thick-oxide marker
    rect(cell, "hvi", -RING_X - 1.1, -0.6, RING_X + 1.1, MIDDLE_TAP[1] + 0.6)


# LEF abstracts
LEF_LAYERS = {"li": "li1", "met1": "met1", "met2": "met2", "met3": "met3", "met4": "met4"}
NANOMETRES = 1000

# Directions and uses from the cells' schematics and the architecture's port tables
PORT_USES = {
    "sablo_core": {"VCORE": ("INPUT", "POWER"), "OUTP": ("INOUT", "ANALOG"), "OUTN": ("INOUT", "ANALOG"),
                   "VSS": ("INOUT", "GROUND")},
    "sablo_header": {"VDD": ("INOUT", "POWER"), "VCORE": ("OUTPUT", "POWER"), "DATA": ("INPUT", "SIGNAL"),
                     "VSS": ("INOUT", "GROUND")},
    "sablo_tank": {"OUTP": ("INOUT", "ANALOG"), "OUTN": ("INOUT", "ANALOG"), "TRIM0": ("INPUT", "SIGNAL"),
                   "TRIM1": ("INPUT", "SIGNAL"), "VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND")},
    "sablo_detector": {"OUTP": ("INPUT", "ANALOG"), "OUTN": ("INPUT", "ANALOG"), "VTH": ("INPUT", "ANALOG"),
                       "PKP": ("OUTPUT", "ANALOG"), "PKN": ("OUTPUT", "ANALOG"), "REF": ("OUTPUT", "ANALOG"),
                       "VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND")},
    "sablo_comparator": {"PKP": ("INPUT", "ANALOG"), "PKN": ("INPUT", "ANALOG"), "REF": ("INPUT", "ANALOG"),
                         "CLK": ("INPUT", "CLOCK"), "OK": ("OUTPUT", "SIGNAL"), "VDD": ("INOUT", "POWER"),
                         "VSS": ("INOUT", "GROUND")},
}

# Worst currents of the start-up runs at 5.25 V in doc/current_density.rst
PIN_CURRENTS = {
    ("sablo_core", "VCORE"): "16.57 mA, 12.34 mA average (core_vcore, fast, -40 C)",
    ("sablo_core", "OUTP"): "at most 9.34 mA, ballast 7.78 mA and gates 1.56 mA (ballastp, gate_outp, fast, -40 C)",
    ("sablo_core", "OUTN"): "at most 9.34 mA, ballast 7.78 mA and gates 1.56 mA (ballastn, gate_outn, fast, -40 C)",
    ("sablo_core", "VSS"): "not printed, 12.34 mA average and 9.05 mA rms in each NMOS (mn1, mn2, fast, -40 C)",
    ("sablo_header", "VDD"): "16.57 mA, 12.34 mA average in the switch (header_vcore, fast, -40 C)",
    ("sablo_header", "VCORE"): "16.57 mA, 12.34 mA average (header_vcore, fast, -40 C)",
    ("sablo_header", "DATA"): "not printed, driver gates only",
    ("sablo_header", "VSS"): "not printed, gate driver only",
    ("sablo_tank", "OUTP"): "41.14 mA, 0.63 mA average (tank_outp, slow, -40 C)",
    ("sablo_tank", "OUTN"): "41.14 mA, 0.63 mA average (tank_outn, slow, -40 C)",
    ("sablo_tank", "TRIM0"): "not printed, switch gates and hold only",
    ("sablo_tank", "TRIM1"): "not printed, switch gates and hold only",
    ("sablo_tank", "VDD"): "none, reaches no device",
    ("sablo_tank", "VSS"): "not printed, pull-downs of the set trim units",
    ("sablo_detector", "OUTP"): "0.127 mA, 0.032 mA average, 1.87 mA peak in the diode (fast, -40 C)",
    ("sablo_detector", "OUTN"): "0.127 mA, 0.032 mA average, 1.87 mA peak in the diode (fast, -40 C)",
    ("sablo_detector", "VTH"): "gate leakage only, under 1 pA (row vth_current)",
    ("sablo_detector", "PKP"): "comparator gate and its kickback only",
    ("sablo_detector", "PKN"): "comparator gate and its kickback only",
    ("sablo_detector", "REF"): "comparator gates and their kickback only",
    ("sablo_detector", "VDD"): "not printed, the reference's 0.5 uA",
    ("sablo_detector", "VSS"): "not printed, the diode and reference currents",
    ("sablo_comparator", "VDD"): "0.049 mA, 0.017 mA average, 0.37 mA peak (fast, 5.25 V)",
    ("sablo_comparator", "VSS"): "0.049 mA, as VDD",
    ("sablo_comparator", "OK"): "0.025 mA into 50 fF, 0.44 mA peak (fast, -40 C)",
    ("sablo_comparator", "CLK"): "0.019 mA, 0.08 mA peak (fast, -40 C)",
    ("sablo_comparator", "PKP"): "gate and kickback only",
    ("sablo_comparator", "PKN"): "gate and kickback only",
    ("sablo_comparator", "REF"): "gates and kickback only",
}


@dataclass
class Abstract:
    """A cell's ports (metal under each label), label points and the rest of its metal, in one frame."""
    cell: gdstk.Cell
    box: tuple
    ports: dict
    labels: dict
    others: dict


def schematic_ports(name):
    with open(f"cells/{name}.spice") as file:
        for line in file:
            words = line.split()
            if words[:2] == [".subckt", name]:
                return words[2:]
    raise ValueError(f"no subcircuit {name} in cells/{name}.spice")


def rectangles(polygons):
    """Cut Manhattan polygons into rectangles, in nm, each a run of slabs with one span."""
    result = []
    for polygon in polygons:
        points = [(round(x * NANOMETRES), round(y * NANOMETRES)) for x, y in polygon.points]
        edges = []
        for (xa, ya), (xb, yb) in zip(points, points[1:] + points[:1]):
            if xa == xb and ya != yb:
                edges.append((xa, min(ya, yb), max(ya, yb)))
            elif xa != xb and ya != yb:
                raise ValueError(f"edge from ({xa}, {ya}) to ({xb}, {yb}) nm is not Manhattan")
        levels = sorted({y for _, low, high in edges for y in (low, high)})
        running = {}
        for low, high in zip(levels, levels[1:] + [None]):
            spans = []
            if high is not None:
                # Pair the crossings of this slab and join spans that touch
                crossings = sorted(x for x, bottom, top in edges if bottom <= low and top >= high)
                for left, right in zip(crossings[0::2], crossings[1::2]):
                    if right <= left:
                        continue
                    if spans and spans[-1][1] >= left:
                        spans[-1] = (spans[-1][0], max(spans[-1][1], right))
                    else:
                        spans.append((left, right))
            for span in list(running):
                if span not in spans:
                    result.append((span[0], running.pop(span), span[1], low))
            for span in spans:
                running.setdefault(span, low)
    return sorted(result, key=lambda box: (box[1], box[0], box[3], box[2]))


def abstract(cell):
    metal = {}
    for layer in METALS:
        number, datatype = LAYERS[layer]
        metal[layer] = gdstk.boolean(cell.get_polygons(layer=number, datatype=datatype), [], "or")

    # Take the merged metal under each port label
    layers = {value: key for key, value in LABELS.items()}
    ports, labels, owners = {}, {}, {}
    for text in cell.get_labels():
        layer = layers.get((text.layer, text.texttype))
        if layer is None:
            continue
        under = [index for index, polygon in enumerate(metal[layer]) if polygon.contain(text.origin)]
        if not under:
            raise ValueError(f"{cell.name}: label {text.text} lies on no {layer}")
        for index in under:
            if owners.setdefault((layer, index), text.text) != text.text:
                raise ValueError(f"{cell.name}: {text.text} and {owners[layer, index]} share one piece of {layer}")
            if (layer, index) not in [(shape_layer, shape_index) for shape_layer, shape_index, _ in
                                      ports.get(text.text, [])]:
                ports.setdefault(text.text, []).append((layer, index, metal[layer][index]))
        labels.setdefault(text.text, (layer, tuple(text.origin)))
    others = {layer: [polygon for index, polygon in enumerate(polygons) if (layer, index) not in owners]
              for layer, polygons in metal.items()}
    (x0, y0), (x1, y1) = cell.bounding_box()
    return Abstract(cell, (x0, y0, x1, y1),
                    {port: [(layer, polygon) for layer, _, polygon in shapes] for port, shapes in ports.items()},
                    labels, others)


def lef_rects(polygons, indent):
    return [f"{indent}RECT {x0 / NANOMETRES:.3f} {y0 / NANOMETRES:.3f} {x1 / NANOMETRES:.3f} {y1 / NANOMETRES:.3f} ;"
            for x0, y0, x1, y1 in rectangles(polygons)]


def write_lef(cell, path):
    name = cell.name
    view = abstract(cell)
    expected = schematic_ports(name)
    missing = [port for port in expected if port not in view.ports]
    extra = [port for port in view.ports if port not in expected]
    if missing or extra:
        raise ValueError(f"{name}: ports without a label {missing}, labels that are no port {extra}")
    x0, y0, x1, y1 = view.box

    # Keep the drawn coordinates and shift the macro's origin to the lower left of the box
    lines = [
        f"# {name} abstract, generated by layout/sablo_layout.py from the drawn cell",
        "# Pin currents are rms, the worst of the start-up runs at 5.25 V, fast and slow, -40 and 105 C,",
        "# in doc/current_density.rst (sign-off run of 88e8790)",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "UNITS",
        f"  DATABASE MICRONS {NANOMETRES} ;",
        "END UNITS",
        "",
        f"MACRO {name}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {name} ;",
        f"  ORIGIN {-x0:.3f} {-y0:.3f} ;",
        f"  SIZE {x1 - x0:.3f} BY {y1 - y0:.3f} ;",
        "  SYMMETRY X Y ;",
    ]
    for port in expected:
        direction, use = PORT_USES[name][port]
        lines += [
            f"  PIN {port}",
            f"    # current {PIN_CURRENTS.get((name, port), 'not yet in doc/current_density.rst')}",
            f"    DIRECTION {direction} ;",
            f"    USE {use} ;",
            "    PORT",
        ]
        for layer in METALS:
            polygons = [polygon for shape_layer, polygon in view.ports[port] if shape_layer == layer]
            if polygons:
                lines.append(f"      LAYER {LEF_LAYERS[layer]} ;")
                lines += lef_rects(polygons, "        ")
        lines += ["    END", f"  END {port}"]

    # Cover every other piece of metal
    lines.append("  OBS")
    for layer in METALS:
        if view.others[layer]:
            lines.append(f"    LAYER {LEF_LAYERS[layer]} ;")
            lines += lef_rects(view.others[layer], "      ")
    lines += ["  END", f"END {name}", "", "END LIBRARY", ""]
    with open(path, "w") as file:
        file.write("\n".join(lines))


# Floorplan of sablo_top
OUTLINE = (235, 4)
PIN_MARKS = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}
TECH = "sky130A/libs.tech/magic/sky130A.tech"
TECH_PLANES = {"allli": "li", "allm1": "met1", "allm2": "met2", "allm3": "met3", "allm4": "met4"}
CLEARANCE = 2.0
ROUTE_SPACE = 1.0
# Widest metal spacing of the kit up to metal4, kept from every block's metal of another net
METAL_SPACE = 0.3

# Derated limits of doc/current_density.rst, mA/um average and rms and mA a cut
DERATED = {"met1": (1.60, 3.48), "met2": (1.60, 3.48), "met3": (3.88, 8.49), "met4": (3.88, 8.49)}
CUT_LIMITS = {"via1": 0.165, "via2": 0.274, "via3": 0.274}
# Size the routes with the margin that the cells' own straps keep over those limits
ROUTE_MARGIN = 1.15

# Route currents in mA, average and rms (doc/current_density.rst)
# A pad carries the primary's current and a core join the ballast and gate currents of one tank node.
VCORE_CURRENT = (12.34, 16.57)
PRIMARY_CURRENT = (0.64, 43.98)
CORE_OUT_CURRENT = (0.14, 9.34)
TAP_WIDTH = 0.5
SIGNAL_WIDTH = 0.3

# Quarter turns counterclockwise after an optional mirror about the x axis, R0 first
ORIENTATIONS = [(0, False), (0, True), (1, False), (1, True), (2, False), (2, True), (3, False), (3, True)]


def wire_capacitance():
    """Read the nominal area (aF/um2) and perimeter (aF/um) capacitance of each metal to substrate, with their lines."""
    figures, variants = {}, ""
    with open(os.path.join(os.environ["PDK_ROOT"], TECH)) as file:
        for number, line in enumerate(file, 1):
            words = line.split()
            if words[:1] == ["variants"]:
                variants = words[1]
            elif (len(words) == 4 and words[0] in ("defaultareacap", "defaultperimeter")
                  and words[1] in TECH_PLANES and "()" in variants.split(",")):
                figures.setdefault((TECH_PLANES[words[1]], words[0]), (float(words[3]), number))
    missing = [(layer, kind) for layer in TECH_PLANES.values() for kind in ("defaultareacap", "defaultperimeter")
               if (layer, kind) not in figures]
    if missing:
        raise ValueError(f"no nominal capacitance in {TECH} for {missing}")
    return {layer: (figures[layer, "defaultareacap"][0], figures[layer, "defaultperimeter"][0],
                    figures[layer, "defaultareacap"][1], figures[layer, "defaultperimeter"][1])
            for layer in TECH_PLANES.values()}


def route_width(layer, current):
    average, rms = DERATED[layer]
    need = max(current[0] / average, current[1] / rms) * ROUTE_MARGIN
    return snap(math.ceil(need * 10 - 1e-9) / 10)


def cuts_in(cut, box):
    """Count the cuts that cut_array puts in a box."""
    x0, y0, x1, y1 = box
    size, space, margin = CUTS[cut]
    columns = int((x1 - x0 - 2 * margin - size) / (size + space) + 1e-6) + 1
    rows = int((y1 - y0 - 2 * margin - size) / (size + space) + 1e-6) + 1
    return columns * rows


class Placed:
    """A cell turned by quarter turns, optionally mirrored about x first, then moved."""

    def __init__(self, view, turns, mirror, origin=(0.0, 0.0)):
        self.view, self.turns, self.mirror, self.origin = view, turns, mirror, origin

    def point(self, point):
        x, y = point
        if self.mirror:
            y = -y
        for _ in range(self.turns % 4):
            x, y = -y, x
        return (x + self.origin[0], y + self.origin[1])

    def polygon(self, polygon):
        return gdstk.Polygon([self.point(point) for point in polygon.points])

    def box(self):
        x0, y0, x1, y1 = self.view.box
        corners = [self.point(point) for point in ((x0, y0), (x1, y1))]
        xs, ys = sorted(x for x, _ in corners), sorted(y for _, y in corners)
        return (xs[0], ys[0], xs[1], ys[1])

    def label(self, port):
        return self.point(self.view.labels[port][1])

    def moved(self, dx, dy):
        return Placed(self.view, self.turns, self.mirror, (snap(self.origin[0] + dx), snap(self.origin[1] + dy)))

    def reference(self, cell):
        return gdstk.Reference(cell, self.origin, rotation=self.turns * math.pi / 2, x_reflection=self.mirror)

    def pin_boxes(self, port):
        """The port's metal cut into rectangles in um, each with its layer."""
        return [(layer, tuple(value / NANOMETRES for value in box)) for layer, polygon in self.view.ports[port]
                for box in rectangles([self.polygon(polygon)])]

    def exit(self, port, direction):
        """Follow the port's metal from its label in a direction and return where it ends and the edge's span."""
        layer, _ = self.view.labels[port]
        x, y = self.label(port)
        boxes = [box for box_layer, box in self.pin_boxes(port) if box_layer == layer]
        dx, dy = direction
        step = 0.001
        while True:
            inside = [box for box in boxes if box[0] - 1e-9 <= x + dx * step <= box[2] + 1e-9
                      and box[1] - 1e-9 <= y + dy * step <= box[3] + 1e-9]
            if not inside:
                break
            box = inside[0]
            if dx:
                x = box[2] if dx > 0 else box[0]
            else:
                y = box[3] if dy > 0 else box[1]

        # Join the spans of the pieces that end on the same edge, outwards from the label's
        def far(box):
            if dx:
                return box[2] if dx > 0 else box[0]
            return box[3] if dy > 0 else box[1]

        edge, along = (x, y) if dx else (y, x)
        spans = sorted((box[1], box[3]) if dx else (box[0], box[2]) for box in boxes if abs(far(box) - edge) < 1e-6)
        span = next(span for span in spans if span[0] - 1e-6 <= along <= span[1] + 1e-6)
        for low, high in spans + spans[::-1]:
            if low <= span[1] + 1e-6 and high >= span[0] - 1e-6:
                span = (min(span[0], low), max(span[1], high))
        return (snap(x), snap(y)), span

    def facing(self, port):
        """The direction from the label to the nearest side of the cell's box."""
        x, y = self.label(port)
        x0, y0, x1, y1 = self.box()
        return min(((x - x0, (-1, 0)), (x1 - x, (1, 0)), (y - y0, (0, -1)), (y1 - y, (0, 1))))[1]

    def metal(self, layer, net=None):
        """Every piece of this layer, less the port of the given net."""
        shapes = [self.polygon(polygon) for polygon in self.view.others[layer]]
        for port, pieces in self.view.ports.items():
            if port != net:
                shapes += [self.polygon(polygon) for shape_layer, polygon in pieces if shape_layer == layer]
        return shapes


def fits(name, span, centre, width):
    if centre - width / 2 < span[0] - 1e-6 or centre + width / 2 > span[1] + 1e-6:
        raise ValueError(f"{name}: a {width} um route at {centre} overhangs its pin's edge from {span[0]} to {span[1]}")


def orient(view, test):
    for turns, mirror in ORIENTATIONS:
        placed = Placed(view, turns, mirror)
        if test(placed):
            return placed
    raise ValueError(f"{view.cell.name}: no orientation puts its pins where the floorplan needs them")


def beside(placed, a, b):
    """True when port a lies right of port b at the same height."""
    (ax, ay), (bx, by) = placed.label(a), placed.label(b)
    return ax > bx and abs(ay - by) < 1e-6


@dataclass
class Route:
    name: str
    net: str
    start: str
    end: str
    layer: str
    width: float
    points: list
    vias: list = field(default_factory=list)
    joins: list = field(default_factory=list)

    def boxes(self):
        """Cover each segment, carrying the width round every corner."""
        half = self.width / 2
        result = []
        for (xa, ya), (xb, yb) in zip(self.points, self.points[1:]):
            if xa == xb:
                low, high = sorted((ya, yb))
                result.append((xa - half, low, xa + half, high))
            elif ya == yb:
                low, high = sorted((xa, xb))
                result.append((low, ya - half, high, ya + half))
            else:
                raise ValueError(f"{self.net}: segment from ({xa}, {ya}) to ({xb}, {yb}) is not straight")

        # Fill the corners
        for (x, y) in self.points[1:-1]:
            result.append((x - half, y - half, x + half, y + half))
        return [tuple(snap(value) for value in box) for box in result]

    def length(self):
        return sum(abs(xb - xa) + abs(yb - ya) for (xa, ya), (xb, yb) in zip(self.points, self.points[1:]))

    def shape(self):
        return gdstk.boolean([gdstk.rectangle(box[:2], box[2:]) for box in self.boxes()], [], "or")

    def capacitance(self, figures):
        """Area and perimeter capacitance to substrate of the drawn route, in fF."""
        area_cap, perimeter_cap = figures[self.layer][:2]
        area = sum(polygon.area() for polygon in self.shape())
        perimeter = sum(polygon.perimeter() for polygon in self.shape())
        return (area * area_cap + perimeter * perimeter_cap) / 1000


def landing(route, placed, port, point, outward):
    """Drop a via stack inside the port, behind the route's end, when the route's layer is not the port's."""
    layer, _ = placed.view.labels[port]
    if layer == route.layer:
        return
    half = route.width / 2
    x, y = point
    dx, dy = outward
    box = (x - half if dy else x - dx * route.width, y - half if dx else y - dy * route.width,
           x + half if dy else x, y + half if dx else y)
    box = tuple(snap(value) for value in (min(box[0], box[2]), min(box[1], box[3]), max(box[0], box[2]),
                                          max(box[1], box[3])))
    low, high = sorted((METALS.index(layer), METALS.index(route.layer)))

    # Land on the block's own via stack where it has one at the end
    sliver = gdstk.rectangle((x - half, y) if dy else (x, y - half),
                             (x + half, y - dy * 0.05) if dy else (x - dx * 0.05, y + half))
    if all(not gdstk.boolean(sliver, placed.metal(level), "not") for level in METALS[low:high + 1]):
        route.joins.append(sliver)
        return
    route.vias.append((box, METALS[low], METALS[high], placed))


def z_route(net, start, end, layer, width, a, b, middle, vertical=False):
    """Leave a horizontally, turn at x = middle and arrive at b horizontally, or the same turned a quarter."""
    if vertical:
        points = [a, (a[0], b[1])] if abs(a[0] - b[0]) < 1e-6 else [a, (a[0], middle), (b[0], middle), b]
        return Route(net.lower(), net, start, end, layer, width, points)
    if abs(a[1] - b[1]) < 1e-6:
        points = [a, (b[0], a[1])]
    else:
        points = [a, (middle, a[1]), (middle, b[1]), b]
    return Route(net.lower(), net, start, end, layer, width, points)


def floorplan(cells):
    """Place the drawn blocks as sablo_top joins them and route the nets between them."""
    views = {name: abstract(cell) for name, cell in cells.items()}
    missing = [name for name in ("sablo_tank", "sablo_core", "sablo_header", "sablo_detector", "sablo_comparator")
               if name not in views]
    if missing:
        raise ValueError(f"the floorplan needs every block of sablo_top, and {missing} are not drawn")

    # Turn the blocks so that OUTP lies right of the axis, the tank's lanes point up and VCORE faces the header
    tank = orient(views["sablo_tank"], lambda placed: beside(placed, "OUTP", "OUTN")
                  and placed.label("OUTP")[1] > sum(placed.box()[1::2]) / 2)
    core = orient(views["sablo_core"], lambda placed: beside(placed, "OUTP", "OUTN")
                  and placed.label("VCORE")[1] > placed.label("OUTP")[1])
    header = orient(views["sablo_header"], lambda placed: placed.label("VDD")[1] > placed.label("VCORE")[1])
    inputs = ["PKP", "PKN", "REF"]
    detector = orient(views["sablo_detector"], lambda placed: placed.label("OUTP")[0] > placed.label("OUTN")[0]
                      and placed.facing(inputs[0]) != (0, -1))
    side = detector.facing(inputs[0])
    if side == (0, -1) or any(detector.facing(net) != side for net in inputs):
        raise ValueError(f"sablo_detector: {inputs} must all leave from its left, right or top side")
    comparator = orient(views["sablo_comparator"], lambda placed: all(
        placed.facing(net) == (-side[0], -side[1]) for net in inputs) and (side[1] == 0 or all(
            (placed.label(a)[0] - placed.label(b)[0]) * (detector.label(a)[0] - detector.label(b)[0]) > 0
            for a, b in zip(inputs, inputs[1:]))))

    # Put the tank's axis at x = 0 and its top at y = 0
    axis = (tank.label("OUTP")[0] + tank.label("OUTN")[0]) / 2
    tank = tank.moved(-axis, -tank.box()[3])

    # Stand the core on the tank, centred between its nodes
    axis = (core.label("OUTP")[0] + core.label("OUTN")[0]) / 2
    core = core.moved(-axis, CLEARANCE - core.box()[1])

    # Stand the header on the core with its VCORE over the core's
    header = header.moved(core.label("VCORE")[0] - header.label("VCORE")[0],
                          core.box()[3] + CLEARANCE - header.box()[1])

    # Leave a track for the detector's taps above the header, and centre the detector
    tap_track = header.box()[3] + CLEARANCE + TAP_WIDTH / 2
    axis = (detector.label("OUTP")[0] + detector.label("OUTN")[0]) / 2
    detector = detector.moved(-axis, tap_track + TAP_WIDTH / 2 + CLEARANCE - detector.box()[1])

    # Put the comparator on the side of the detector's outputs, bottoms level, with a channel for its inputs
    channel = 2 * CLEARANCE + len(inputs) * SIGNAL_WIDTH + (len(inputs) - 1) * ROUTE_SPACE
    if side[1]:
        centre = sum(detector.label(net)[0] - comparator.label(net)[0] for net in inputs) / len(inputs)
        comparator = comparator.moved(centre, detector.box()[3] + channel - comparator.box()[1])
    elif side[0] < 0:
        comparator = comparator.moved(detector.box()[0] - channel - comparator.box()[2],
                                      detector.box()[1] - comparator.box()[1])
    else:
        comparator = comparator.moved(detector.box()[2] + channel - comparator.box()[0],
                                      detector.box()[1] - comparator.box()[1])
    placed = {"sablo_tank": tank, "sablo_core": core, "sablo_header": header, "sablo_detector": detector,
              "sablo_comparator": comparator}

    routes = []
    primary = route_width("met4", PRIMARY_CURRENT)
    join = route_width("met3", CORE_OUT_CURRENT)
    for net, outward in (("OUTP", 1), ("OUTN", -1)):
        # Lay the primary's pad on the lane top, up to the core's join
        (lane_x, lane_top), lane_span = tank.exit(net, (0, 1))
        (bar_x, _), bar_span = core.exit(net, (outward, 0))
        join_y = snap(bar_span[0] + join / 2)
        pad_top = snap(join_y + join / 2)
        fits(f"sablo_tank {net}", lane_span, lane_x, primary)
        fits(f"sablo_core {net}", bar_span, join_y, join)
        routes.append(Route(f"{net.lower()}_pad", net, "sablo_tank", "pad", "met4", primary,
                            [(lane_x, lane_top), (lane_x, pad_top)]))

        # Join the core's ballast bar across the pad, on enough via3 cuts for its current
        pad_edge = snap(lane_x + outward * primary / 2)
        core_route = Route(f"{net.lower()}_core", net, "sablo_core", "sablo_tank", "met3", join,
                           [(bar_x, join_y), (pad_edge, join_y)])
        cuts = (min(pad_edge, lane_x - outward * primary / 2), join_y - join / 2,
                max(pad_edge, lane_x - outward * primary / 2), join_y + join / 2)
        needed = math.ceil(CORE_OUT_CURRENT[1] * ROUTE_MARGIN / CUT_LIMITS["via3"])
        if cuts_in("via3", cuts) < needed:
            raise ValueError(f"{net}: the core's join holds {cuts_in('via3', cuts)} via3 cuts, short of {needed}")
        core_route.vias.append((cuts, "met3", "met4", None))
        routes.append(core_route)

        # Run the detector's tap up beside the core and header
        direction = detector.facing(net)
        end, _ = detector.exit(net, direction)
        if direction == (0, -1):
            points = [(lane_x, pad_top), (lane_x, tap_track), (end[0], tap_track), end]
        elif direction == (outward, 0):
            points = [(lane_x, pad_top), (lane_x, end[1]), end]
        else:
            raise ValueError(f"sablo_detector: {net} faces neither down nor outwards")
        points = [point for index, point in enumerate(points) if index == 0 or point != points[index - 1]]
        tap = Route(f"{net.lower()}_detector", net, "pad", "sablo_detector", "met4", TAP_WIDTH, points)
        landing(tap, detector, net, end, direction)
        routes.append(tap)

    # Drop VCORE from the header's bus to the core's trunk
    start, header_span = header.exit("VCORE", (0, -1))
    end, core_span = core.exit("VCORE", (0, 1))
    vcore = Route("vcore", "VCORE", "sablo_header", "sablo_core", "met3", route_width("met3", VCORE_CURRENT),
                  [start, (start[0], end[1])])
    fits("sablo_header VCORE", header_span, start[0], vcore.width)
    fits("sablo_core VCORE", core_span, start[0], vcore.width)
    landing(vcore, header, "VCORE", start, (0, -1))
    landing(vcore, core, "VCORE", (start[0], end[1]), (0, 1))
    routes.append(vcore)

    # Carry the peaks and the reference across the channel, each turning in its own track
    # A falling net turns beyond the nets below it, so that no two cross.
    starts = {net: detector.exit(net, side)[0] for net in inputs}
    ends = {net: comparator.exit(net, (-side[0], -side[1]))[0] for net in inputs}
    along = 0 if side[1] else 1
    falling = sum(ends[net][along] - starts[net][along] for net in inputs) < 0
    order = sorted(inputs, key=lambda net: starts[net][along], reverse=not falling)
    for rank, net in enumerate(order):
        edge = {(-1, 0): detector.box()[0], (1, 0): detector.box()[2], (0, 1): detector.box()[3]}[side]
        middle = snap(edge + (side[0] or side[1]) * (CLEARANCE + SIGNAL_WIDTH / 2 + rank * (SIGNAL_WIDTH + ROUTE_SPACE)))
        route = z_route(net, "sablo_detector", "sablo_comparator", "met2", SIGNAL_WIDTH, starts[net], ends[net], middle,
                        vertical=bool(side[1]))
        landing(route, detector, net, starts[net], side)
        landing(route, comparator, net, ends[net], (-side[0], -side[1]))
        routes.append(route)

    check_routes(routes, placed)
    return placed, routes


def check_routes(routes, placed):
    """Refuse a route that comes near another net's route or any block metal but its own port."""
    def shapes(route):
        result = [(route.layer, box) for box in route.boxes()]
        for box, low, high, _ in route.vias:
            result += [(layer, box) for layer in METALS[METALS.index(low):METALS.index(high) + 1]]
        return result

    def grown(box, by):
        return gdstk.rectangle((box[0] - by, box[1] - by), (box[2] + by, box[3] + by))

    for index, route in enumerate(routes):
        for layer, box in shapes(route):
            for other in routes[index + 1:]:
                if other.net == route.net:
                    continue
                for other_layer, other_box in shapes(other):
                    if other_layer == layer and gdstk.boolean(grown(box, ROUTE_SPACE / 2 - 1e-3),
                                                              grown(other_box, ROUTE_SPACE / 2 - 1e-3), "and"):
                        raise ValueError(f"{route.net} and {other.net} routes come within {ROUTE_SPACE} um on {layer}")
            for name, block in placed.items():
                metal = [shape for shape in block.metal(layer, route.net)
                         if not any(gdstk.boolean(shape, join, "and") for join in route.joins)]
                if gdstk.boolean(grown(box, METAL_SPACE - 1e-3), metal, "and"):
                    raise ValueError(f"{route.net} route on {layer} comes within {METAL_SPACE} um of other metal "
                                     f"of {name}")


def draw_floorplan(placed, routes):
    top = gdstk.Cell("sablo_floorplan")
    for name, block in placed.items():
        top.add(block.reference(block.view.cell))
        x0, y0, x1, y1 = block.box()
        top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=OUTLINE[0], datatype=OUTLINE[1]))
        top.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=OUTLINE[0], texttype=OUTLINE[1]))

        # Mark each port's metal on its pin layer
        for port, pieces in block.view.ports.items():
            for layer, polygon in pieces:
                shape = block.polygon(polygon)
                shape.layer, shape.datatype = PIN_MARKS[layer]
                top.add(shape)

    # Draw the routes with their cuts and label each in the middle of its longest segment
    for route in routes:
        for box in route.boxes():
            rect(top, route.layer, *box)
        for box, low, high, _ in route.vias:
            via_stack(top, *box, low, high)
        (xa, ya), (xb, yb) = max(zip(route.points, route.points[1:]),
                                  key=lambda pair: abs(pair[1][0] - pair[0][0]) + abs(pair[1][1] - pair[0][1]))
        label(top, route.layer, route.net, (xa + xb) / 2, (ya + yb) / 2)
    return top


def route_table(routes, figures):
    rows = [(route.net, route.start, route.end, route.layer, route.length(), route.width, route.capacitance(figures))
            for route in routes]
    nets = {}
    for row in rows:
        nets[row[0]] = nets.get(row[0], 0.0) + row[6]
    return rows, nets


def write_route_table(path, rows, nets, figures, size):
    lines = [
        ".. Generated by layout/sablo_layout.py from the floorplan of sablo_top, do not edit",
        "",
        ".. list-table:: Routes between the blocks",
        "   :header-rows: 1",
        "",
        "   * - Net",
        "     - From",
        "     - To",
        "     - Layer",
        "     - Length (um)",
        "     - Width (um)",
        "     - Capacitance (fF)",
    ]
    for net, start, end, layer, length, width, capacitance in rows:
        lines += [f"   * - {net}", f"     - {start}", f"     - {end}", f"     - {layer}", f"     - {length:.2f}",
                  f"     - {width:.2f}", f"     - {capacitance:.2f}"]
    lines += ["", ".. list-table:: Wiring capacitance to substrate a net", "   :header-rows: 1", "",
              "   * - Net", "     - Capacitance (fF)"]
    for net, capacitance in nets.items():
        lines += [f"   * - {net}", f"     - {capacitance:.2f}"]
    lines += ["", ".. list-table:: Capacitance to substrate of each layer, nominal, from sky130A.tech",
              "   :header-rows: 1", "", "   * - Layer", "     - Area (aF/um2)", "     - Perimeter (aF/um)",
              "     - Lines"]
    for layer in sorted({row[3] for row in rows}, key=METALS.index):
        area_cap, perimeter_cap, area_line, perimeter_line = figures[layer]
        lines += [f"   * - {layer}", f"     - {area_cap:g}", f"     - {perimeter_cap:g}",
                  f"     - {area_line}, {perimeter_line}"]
    lines += ["", "Each capacitance is the drawn route's area and perimeter times the nominal figures of its layer, "
              "and cells/sablo_top.spice carries each route as one capacitor to VSS. "
              f"The floorplan's box is {size[0]:.2f} by {size[1]:.2f} um.", ""]
    with open(path, "w") as file:
        file.write("\n".join(lines))


def spice_lines(routes, figures):
    return [f"cwire_{route.name} {route.net} VSS {route.capacitance(figures):.2f}f $ {route.layer}, "
            f"{route.length():.2f} x {route.width:.2f} um, {route.start} to {route.end}" for route in routes]


# Comparator floorplan
# Every strip and finger of the symmetric part sits on a lattice of half a finger pitch, PMOS and
# NMOS strips on even steps and fingers on odd ones, with the input pair half a step aside. Stubs,
# straps and strips then meet only where they are meant to. The PK half lies left of x = 0 and the
# REF half is its mirror image with the nets exchanged.
STEP = 0.395
MIRROR = {"out_pk": "out_ref", "drain_pk": "drain_ref", "set_n": "reset_n", "set_mid": "reset_mid",
          "set_low": "reset_low", "set_high": "reset_high", "ok_hold": "ok_n"}
MIRROR.update({value: key for key, value in list(MIRROR.items())})
STRIP = 0.29
THIN_METAL = 0.23

# Diffusions of the left half as (first strip in steps, width, strip nets, fingers as (gate, length))
# A finger whose gate is on the net of both its strips is a dummy.
PMOS_HALF = [
    (-28, 0.42, ("VDD", "ok_hold"), (("ok_n", 0.5),)),
    (-24, 1.26, ("ok_hold", "set_high", "VDD"), (("VSS", 0.5), ("set_n", 0.5))),
    (-14, 0.42, ("VDD", "set_mid", "set_n"), (("out_ref", 0.5), ("CLK", 0.5))),
    (-8, 0.42, ("drain_pk", "drain_pk", "out_pk"), (("drain_pk", 0.5), ("out_ref", 0.5))),
]
NMOS_HALF = [(-12, 0.42, ("VSS", "VSS", "out_pk"), (("VSS", 0.5), ("clkb", 0.5)))]
NMOS_CENTRE = (-6, 0.42, ("set_n", "set_low", "out_pk", "VSS", "out_ref", "reset_low", "reset_n"),
               (("VDD", 0.5), ("out_ref", 0.5), ("out_ref", 0.5), ("out_pk", 0.5), ("out_pk", 0.5), ("VDD", 0.5)))
# The two diffusions of the input pair read d A B d and d B A d, A for the PK devices and B for REF.
INPUT_LEFT = (-9, 0.5, ("drain_pk", "drain_pk", "tail", "drain_ref", "drain_ref"),
              (("drain_pk", 0.5), ("PKP", 0.5), ("REF", 0.5), ("drain_ref", 0.5)))

# Devices off the lattice as (left edge, width, strip nets, fingers)
# The clock inverter fills the gap between the REF buffer and latch, its supplies on the core's side.
TAIL = (-0.54, 0.42, ("limit", "tail"), (("clkb", 0.5),))
LIMIT = (-12.785, 0.42, ("VDD", "limit"), (("VSS", 0.5),))
KEEP = (-11.955, 0.42, ("VSS", "ok_hold"), (("ok_n", 2.0),))
CLOCK = {"p": (6.175, 0.42, ("VDD", "clkb"), (("CLK", 0.5),)), "n": (5.675, 0.42, ("VSS", "clkb"), (("CLK", 1.5),))}
OUTPUT = {kind: (12.455, 1.0, (supply, "OK"), (("ok_n", 0.5),)) for kind, supply in (("p", "VDD"), ("n", "VSS"))}
# Gates that one poly line carries from the PMOS to the NMOS row: keeper, holder, output and clock inverters
SHARED_GATES = (-10.665, 10.665, 12.995, 6.715)

# Heights, from the PMOS row's gate edge at y = 0
JOG_Y = -0.8
MID_TOP = -1.25
NMOS_EDGE = -5.15
LOW_Y = -5.95
VSS_RAIL = (-8.35, -7.55)
UPPER_BOTTOM = 0.74
INPUT_EDGE = 4.7
INPUT_Y = 5.7
VDD_RAIL = (6.2, 7.0)
PITCH = 0.5

# Depth of each metal2 track under the top of the gate channel (MID), and track of the channel over the
# PMOS row (UPPER)
MID_TRACKS = {"VSS": 0.0, "set_n": 0.0, "reset_n": 0.0, "CLK": 0.5, "clkb": 1.1, "out_ref": 2.3, "out_pk": 2.8,
              "VDD": 3.4}
UPPER_TRACKS = {"limit": 1, "tail": 2, "drain_pk": 4, "drain_ref": 5, "VDD": 6}
# VDD shields, one over the outputs' pair of tracks and one under the drains' pair, so that each
# member of a pair has the same neighbours
SHIELDS = {"MID": MID_TOP - 1.7, "UPPER": UPPER_BOTTOM + 3 * PITCH}
# The latch nodes run under the NMOS row, apart from each other and away from the core
LOW_TRACKS = {"ok_hold": -6.55, "ok_n": -7.25}
# Extents to which tracks near the core are drawn, so that each half sees the same metal
# The REF drain and output tracks run on past their last landing, which evens out the loads that
# extraction finds on the two halves; a 0.2 fF difference moves the offset by about 7 mV at 5.25 V.
BALANCED = {"MID": {"CLK": (-6.915, 6.915), "VDD": (-5.53, 5.53), "out_ref": (-9.0, 0.79)},
            "UPPER": {"drain_pk": (-3.555, 3.555), "drain_ref": (-4.7, 4.7)}}
# Drains joined from the PMOS to the NMOS row on metal1
STRAPS = ("out_pk", "out_ref", "set_n", "reset_n", "ok_hold", "ok_n", "clkb", "OK")
# The latch-node capacitors sit over the VSS rail, one each side
HOLD_CAP = 1.5
HOLD_CAP_X = 11.3


def mirrored(group, nets=MIRROR):
    first, width, strips, fingers = group
    return (-first - 2 * (len(strips) - 1), width, tuple(nets.get(net, net) for net in reversed(strips)),
            tuple((nets.get(gate, gate), length) for gate, length in reversed(fingers)))


def gate_head(cell, x, y):
    """Contact a poly line at (x, y) up to a metal1 pad."""
    rect(cell, "npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    for layer in ("licon", "mcon"):
        rect(cell, layer, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect(cell, "li", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    rect(cell, "met1", x - 0.115, y - 0.145, x + 0.115, y + 0.145)


def device_row(cell, x0, edge, sign, width, lengths, heads):
    """Draw one diffusion of vertical 5 V fingers of any lengths, with a gate pad where heads says so.

    As in mos_row, edge is the diffusion edge on the gate side and sign points into the diffusion.
    The implants are left to the caller. Returns the strip and finger centres and the y range of
    the strips' metal1.
    """
    def y(local):
        return edge + sign * local

    x1 = x0 + (len(lengths) + 1) * STRIP + sum(lengths)
    rect(cell, "diff", x0, y(0), x1, y(width))
    rect(cell, "npc", x0, y(-0.505), x1, y(-0.135))

    # Draw the fingers with their gate pads
    strips, centres, x = [], [], x0
    for length in lengths:
        strips.append(x + STRIP / 2)
        centres.append(x + STRIP + length / 2)
        x += STRIP + length
    strips.append(x + STRIP / 2)
    for x, length, head in zip(centres, lengths, heads):
        rect(cell, "poly", x - length / 2, y(-0.485 if head else -0.13), x + length / 2, y(width + 0.13))
        if head:
            gate_head(cell, x, y(-0.32))

    # Contact every strip up to metal1
    # The li is kept 0.35 um long and the metal1 as long as the diffusion, over the kit's smallest areas.
    for x in strips:
        _, low, _, high = cut_array(cell, "licon", x - 0.205, y(0), x + 0.205, y(width))
        rect(cell, "li", x - 0.085, low - 0.09, x + 0.085, high + 0.09)
        cut_array(cell, "mcon", x - 0.085, low, x + 0.085, high, margin=0)
        low, high = min(low - 0.06, y(0), y(width)), max(high + 0.06, y(0), y(width))
        _, low, _, high = rect(cell, "met1", x - THIN_METAL / 2, low, x + THIN_METAL / 2, high)
    return strips, centres, (low, high)


def draw_comparator(cell):
    tracks = {}
    mid = {net: MID_TOP - depth for net, depth in MID_TRACKS.items()}
    upper = {net: UPPER_BOTTOM + index * PITCH for net, index in UPPER_TRACKS.items()}

    def line(x, y0, y1):
        rect(cell, "met1", x - THIN_METAL / 2, y0, x + THIN_METAL / 2, y1)

    # The guards' VSS track is two pieces, one each side of the set_n and reset_n pieces.
    def land(y, net, x):
        tracks.setdefault((y, net, net == "VSS" and x > 0), []).append(x)
        rect(cell, "via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        rect(cell, "met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)

    def land_via2(y, net, x):
        tracks.setdefault((y, net, False), []).append(x)
        rect(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        rect(cell, "met3", x - 0.165, y - 0.165, x + 0.165, y + 0.165)

    def draw_row(edge, sign, groups, shared=()):
        """Draw diffusions given as (left edge, width, strips, fingers), tie their dummies and list the rest."""
        strips, gates = [], []
        pad = sorted((edge - sign * 0.465, edge - sign * 0.175))
        for x0, width, nets, fingers in groups:
            lengths = [length for _, length in fingers]
            centres = [x0 + STRIP * (index + 1) + sum(lengths[:index]) + length / 2
                       for index, length in enumerate(lengths)]
            heads = [all(abs(x - other) > 0.01 for other in shared) for x in centres]
            xs, centres, contacts = device_row(cell, x0, edge, sign, width, lengths, heads)
            for index, (x, (gate, _)) in enumerate(zip(centres, fingers)):
                if gate == nets[index] == nets[index + 1]:
                    outer = xs[0] if index == 0 else xs[-1]
                    rect(cell, "met1", min(x, outer) - 0.115, pad[0], max(x, outer) + 0.115, pad[1])
                    line(outer, min(pad[0], contacts[0]), max(pad[1], contacts[1]))
                elif heads[index]:
                    gates.append((x, gate))
            strips += [(x, net, contacts) for x, net in zip(xs, nets)]
        return strips, gates

    def on_lattice(groups):
        return [(first * STEP - STRIP / 2, width, nets, fingers) for first, width, nets, fingers in groups]

    def implant(kind, strips, bottom, top):
        xs = [x for x, _, _ in strips]
        rect(cell, IMPLANTS[kind], min(xs) - STRIP / 2 - IMPLANT, bottom - IMPLANT,
             max(xs) + STRIP / 2 + IMPLANT, top + IMPLANT)
        return min(xs) - STRIP / 2, max(xs) + STRIP / 2

    # Draw the PMOS row, gates down, and the NMOS row, gates up
    right = [mirrored(group) for group in reversed(PMOS_HALF)]
    pmos, pmos_gates = draw_row(0.0, 1, [LIMIT] + on_lattice(PMOS_HALF) + [TAIL] + on_lattice(right)
                                + [CLOCK["p"], OUTPUT["p"]], SHARED_GATES)
    hold = (-KEEP[0] - (2 * STRIP + 2.0), KEEP[1], ("ok_n", "VSS"), (("ok_hold", 2.0),))
    nmos, nmos_gates = draw_row(NMOS_EDGE, -1, [KEEP] + on_lattice(NMOS_HALF + [NMOS_CENTRE])
                                + on_lattice([mirrored(group) for group in NMOS_HALF])
                                + [CLOCK["n"], hold, OUTPUT["n"]], SHARED_GATES)
    pmos_left, pmos_right = implant("p", pmos, 0.0, max(group[1] for group in PMOS_HALF))
    nmos_left, nmos_right = implant("n", nmos, NMOS_EDGE - OUTPUT["n"][1], NMOS_EDGE)
    tip_implant(cell, nmos_left, NMOS_EDGE, nmos_right, NMOS_EDGE - OUTPUT["n"][1])

    # Carry each shared gate from the PMOS to the NMOS row, and contact the clock inverter's in the
    # gate channel and the latch inverters' under the NMOS row
    for x in SHARED_GATES:
        rect(cell, "poly", x - 0.25, NMOS_EDGE, x + 0.25, 0.0)
    gate_head(cell, SHARED_GATES[3], mid["CLK"])
    land(mid["CLK"], "CLK", SHARED_GATES[3])
    for x, net, width in zip(SHARED_GATES, ("ok_n", "ok_hold", "ok_n"), (KEEP[1], KEEP[1], OUTPUT["n"][1])):
        foot = NMOS_EDGE - width
        rect(cell, "poly", x - 0.25, foot - 0.485, x + 0.25, foot)
        rect(cell, "npc", x - 0.25, foot - 0.505, x + 0.25, foot - 0.135)
        gate_head(cell, x, foot - 0.32)
        line(x, LOW_TRACKS[net], foot - 0.32)
        land(LOW_TRACKS[net], net, x)

    # Route the PMOS strips up to the VDD rail or the upper tracks
    # The buffer supplies feed the shields, and the shields' gate track on metal3, which passes the
    # precharge gates' stubs with less coupling than a metal1 line beside them.
    for x, net, (low, high) in pmos:
        if net == "VDD":
            line(x, high - 0.1, VDD_RAIL[0] + 0.1)
            if abs(abs(x) - 14 * STEP) < 0.01:
                for y in (SHIELDS["UPPER"], upper["VDD"]):
                    land(y, "VDD", x)
                rect(cell, "met3", x - 0.165, mid["VDD"], x + 0.165, SHIELDS["UPPER"])
                for y in (mid["VDD"], SHIELDS["MID"], SHIELDS["UPPER"]):
                    land_via2(y, "VDD", x)
        elif net in UPPER_TRACKS:
            line(x, high - 0.1, upper[net])
            land(upper[net], net, x)
        elif net == "clkb":
            line(x, high - 0.1, UPPER_BOTTOM + 0.25)
            via_stack(cell, x - 0.25, UPPER_BOTTOM - 0.25, x + 0.25, UPPER_BOTTOM + 0.25, "met1", "met4")

    # Route the NMOS strips down to the VSS rail, and the keepers' sources up to the guards' gate track
    for x, net, (low, high) in nmos:
        if net == "VSS":
            line(x, VSS_RAIL[1] - 0.1, high + 0.1)
            if abs(abs(x) - abs(KEEP[0] + STRIP / 2)) < 0.01:
                line(x, low - 0.1, mid["VSS"])
                land(mid["VSS"], "VSS", x)

    # Join each drain from the PMOS to the nearest NMOS strip, with a jog under the PMOS gates
    # Other PMOS strips of the net are joined along the jog, other NMOS strips under the NMOS row.
    for net in STRAPS:
        ups = [(x, contacts) for x, name, contacts in pmos if name == net]
        downs = [(x, contacts) for x, name, contacts in nmos if name == net]
        (up, up_contacts), (down, down_contacts) = min(
            ((a, b) for a in ups for b in downs), key=lambda pair: abs(pair[0][0] - pair[1][0]))
        line(up, JOG_Y - THIN_METAL / 2, up_contacts[0] + 0.1)
        xs = [x for x, _ in ups] + [down]
        rect(cell, "met1", min(xs) - THIN_METAL / 2, JOG_Y - THIN_METAL / 2,
             max(xs) + THIN_METAL / 2, JOG_Y + THIN_METAL / 2)
        for x, contacts in ups:
            line(x, JOG_Y, contacts[0] + 0.1)
        line(down, down_contacts[1] - 0.1, JOG_Y)
        if len(downs) > 1:
            rect(cell, "met1", min(x for x, _ in downs) - THIN_METAL / 2, LOW_Y - THIN_METAL / 2,
                 max(x for x, _ in downs) + THIN_METAL / 2, LOW_Y + THIN_METAL / 2)
            for x, contacts in downs:
                line(x, LOW_Y, contacts[0] + 0.1)
        if net in MID_TRACKS:
            land(mid[net], net, down)
        if net in LOW_TRACKS:
            line(down, LOW_TRACKS[net], down_contacts[0] + 0.1)
            land(LOW_TRACKS[net], net, down)

    # Drop every gate onto its track
    for x, gate in pmos_gates:
        line(x, mid[gate], -0.175)
        land(mid[gate], gate, x)
    for x, gate in nmos_gates:
        line(x, NMOS_EDGE + 0.175, mid[gate])
        land(mid[gate], gate, x)

    # Contact the tail switch's gate from above too, where clkb arrives from the clock inverter,
    # so that clkb reaches both clears from x = 0 by equal lengths
    # The run is on metal4, well above the core, which it loads little, and the stack over the gate
    # is held narrow on metal1 to pass between the tail switch's strips.
    rect(cell, "poly", -0.25, 0.42, 0.25, 0.42 + 0.485)
    gate_head(cell, 0.0, UPPER_BOTTOM)
    rect(cell, "met1", -0.13, UPPER_BOTTOM - 0.16, 0.13, UPPER_BOTTOM + 0.16)
    rect(cell, "met2", -0.14, UPPER_BOTTOM - 0.19, 0.14, UPPER_BOTTOM + 0.19)
    for layer in ("met3", "met4"):
        rect(cell, layer, -0.25, UPPER_BOTTOM - 0.25, 0.25, UPPER_BOTTOM + 0.25)
    rect(cell, "via1", -0.075, UPPER_BOTTOM - 0.075, 0.075, UPPER_BOTTOM + 0.075)
    for layer in ("via2", "via3"):
        rect(cell, layer, -0.1, UPPER_BOTTOM - 0.1, 0.1, UPPER_BOTTOM + 0.1)
    clock = [x for x, net, _ in pmos if net == "clkb"][0]
    rect(cell, "met4", -0.25, UPPER_BOTTOM - 0.15, clock + 0.25, UPPER_BOTTOM + 0.15)

    # Bring CLK up from the bottom edge on metal3 at x = 0, between the precharge gates,
    # and take OK down to the bottom edge on metal2
    left_edge = pmos_left - 0.5
    right_edge = max(pmos_right, nmos_right) + 0.5
    bottom = VSS_RAIL[0] - 0.3
    rect(cell, "met3", -0.165, bottom, 0.165, mid["CLK"])
    land_via2(mid["CLK"], "CLK", 0.0)
    label(cell, "met3", "CLK", 0.0, bottom + 0.2)
    flag = max(x for x, net, _ in nmos if net == "OK")
    line(flag, LOW_Y, NMOS_EDGE - OUTPUT["n"][1])
    land(LOW_Y, "OK", flag)
    rect(cell, "met2", flag + 0.07, bottom, flag + 0.35, LOW_Y + 0.14)
    label(cell, "met2", "OK", flag + 0.2, bottom + 0.2)

    # Draw the input pair under the VDD rail, gates up
    pair = on_lattice([INPUT_LEFT, mirrored(INPUT_LEFT, {"PKP": "PKN"})])
    inputs, input_gates = draw_row(INPUT_EDGE, -1, pair)
    implant("p", inputs, INPUT_EDGE - INPUT_LEFT[1], INPUT_EDGE)
    for x, net, (low, _) in inputs:
        line(x, upper[net], low + 0.1)
        land(upper[net], net, x)
    references = []
    for x, gate in input_gates:
        line(x, INPUT_EDGE + 0.175, INPUT_Y)
        if gate == "REF":
            references.append(x)
        else:
            land(INPUT_Y, gate, x)
            rect(cell, "met2", x - 0.14, INPUT_Y, x + 0.14, VDD_RAIL[1])
            label(cell, "met2", gate, x, VDD_RAIL[1] - 0.2)
    rect(cell, "met1", min(references) - 0.13, INPUT_Y - 0.16, max(references) + 0.13, INPUT_Y + 0.16)
    land(INPUT_Y, "REF", 0.0)
    rect(cell, "met2", -0.14, INPUT_Y, 0.14, VDD_RAIL[1])
    label(cell, "met2", "REF", 0.0, VDD_RAIL[1] - 0.2)

    # Draw the rails, each with its tap
    well = (pmos_left - WELL, -WELL, pmos_right + WELL, VDD_RAIL[1] + WELL)
    rect(cell, "nwell", *well)
    tap(cell, "n", pmos_left, VDD_RAIL[0] + 0.2, pmos_right, VDD_RAIL[0] + 0.61)
    tap(cell, "p", left_edge + 0.2, VSS_RAIL[0] + 0.2, right_edge - 0.2, VSS_RAIL[0] + 0.61)
    rect(cell, "met1", left_edge, VDD_RAIL[0], right_edge, VDD_RAIL[1])
    rect(cell, "met1", left_edge, VSS_RAIL[0], right_edge, VSS_RAIL[1])
    label(cell, "met1", "VDD", 0.0, sum(VDD_RAIL) / 2)
    label(cell, "met1", "VSS", 0.0, sum(VSS_RAIL) / 2)

    # Place the latch-node capacitors over the VSS rail, each tied to its keeper's drain
    # The bottom plate reaches the rail through a margin grown under the capm, which no via2 may come near.
    for side in (-1, 1):
        x0 = side * HOLD_CAP_X - (HOLD_CAP if side < 0 else 0)
        y0 = VSS_RAIL[1] - 0.05
        mim(cell, x0, y0, HOLD_CAP)
        via_stack(cell, x0 - 0.2, y0 - 0.5, x0 + HOLD_CAP + 0.2, y0, "met1", "met3")
        node = side * abs(KEEP[0] + 2 * STRIP + 2.0 - STRIP / 2)
        via_stack(cell, node - 0.25, LOW_Y - 0.25, node + 0.25, LOW_Y + 0.25, "met1", "met4")
        rect(cell, "met4", node - 0.25, LOW_Y - 0.55, x0 + HOLD_CAP / 2, LOW_Y + 0.25)

    # Draw every metal2 track from its first landing to its last, and merge landings too close for two pads
    for channel, levels in (("MID", mid), ("UPPER", upper)):
        for net, (x0, x1) in BALANCED[channel].items():
            rect(cell, "met2", x0 - 0.2, levels[net] - 0.14, x1 + 0.2, levels[net] + 0.14)
    for (y, _, _), xs in tracks.items():
        rect(cell, "met2", min(xs) - 0.2, y - 0.14, max(xs) + 0.2, y + 0.14)
        xs = sorted(xs)
        for a, b in zip(xs, xs[1:]):
            if b - a < 0.6:
                rect(cell, "met1", a, y - 0.16, b, y + 0.16)

    # Cover every device with the thick-oxide marker
    rect(cell, "hvi", left_edge, VSS_RAIL[0] - 0.3, right_edge, well[3])


CELLS = (("sablo_core", draw_core), ("sablo_header", draw_header), ("sablo_tank", draw_tank),
         ("sablo_detector", draw_detector), ("sablo_comparator", draw_comparator))


def draw_cells():
    cells = {}
    for name, draw in CELLS:
        print(f"drawing {name}")
        cell = gdstk.Cell(name)
        draw(cell)
        cells[name] = cell
    return cells


def main():
    for folder in ("build/gds", "build/lef", "doc"):
        os.makedirs(folder, exist_ok=True)
    cells = draw_cells()
    for name, cell in cells.items():
        library = gdstk.Library(name, unit=1e-6, precision=1e-9)
        library.add(cell)
        path = f"build/gds/{name}.gds"
        library.write_gds(path)
        (x0, y0), (x1, y1) = cell.bounding_box()
        print(f"{name}: {x1 - x0:.2f} x {y1 - y0:.2f} um, from ({x0:.2f}, {y0:.2f}) to ({x1:.2f}, {y1:.2f}), "
              f"written to {path}")
        lef = f"build/lef/{name}.lef"
        write_lef(cell, lef)
        print(f"{name}: abstract written to {lef}")

    # Place and route the blocks of sablo_top
    print("placing sablo_floorplan")
    placed, routes = floorplan(cells)
    top = draw_floorplan(placed, routes)
    library = gdstk.Library("sablo_floorplan", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    path = "build/gds/sablo_floorplan.gds"
    library.write_gds(path)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"sablo_floorplan: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2, written to {path}")

    # Report the routes and their capacitance to substrate
    figures = wire_capacitance()
    rows, nets = route_table(routes, figures)
    print(f"{'net':6} {'from':16} {'to':16} {'layer':5} {'length':>7} {'width':>6} {'fF':>6}")
    for net, start, end, layer, length, width, capacitance in rows:
        print(f"{net:6} {start:16} {end:16} {layer:5} {length:7.2f} {width:6.2f} {capacitance:6.2f}")
    for net, capacitance in nets.items():
        print(f"{net:6} total {capacitance:.2f} fF")
    write_route_table("doc/floorplan_routes.inc", rows, nets, figures, (x1 - x0, y1 - y0))
    print("route table written to doc/floorplan_routes.inc, wiring of cells/sablo_top.spice:")
    for line in spice_lines(routes, figures):
        print(line)


if __name__ == "__main__":
    main()

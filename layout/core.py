#!/usr/bin/env python3
"""Drawn core of OVARC for sky130: rpair_r1 and ddofa, written as GDS by gdstk."""

import argparse
import math
import re
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
GRID = 0.005

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "hvi": (75, 20), "rpm": (86, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "hvntm": (125, 20), "poly_resistor": (66, 13),
}
LABEL_TYPE = 5

# cut between two metals: (cut, size, space, enclosure by either metal)
STACK = {
    ("li", "met1"): ("mcon", 0.17, 0.19, 0.06),
    ("met1", "met2"): ("via", 0.15, 0.17, 0.085),
    ("met2", "met3"): ("via2", 0.20, 0.20, 0.085),
    ("met3", "met4"): ("via3", 0.20, 0.20, 0.09),
}
METALS = ["li", "met1", "met2", "met3", "met4"]
SMALLEST = {"li": 0.17, "met1": 0.29, "met2": 0.29, "met3": 0.5, "met4": 0.5}

# device rules, g5v0d10v5
CONTACT, CONTACT_SPACE = 0.17, 0.17
END = 0.29  # source or drain column: 0.06 to the contact, the contact, 0.06 to the gate
HEAD = 0.485  # poly beyond the diffusion that holds a row of gate contacts, 0.235 clear of it
ENDCAP = 0.13


def snap(value):
    return round(value / GRID) * GRID


# netlist

def read_subckt(path, name):
    """{instance: (nodes, model, {parameter: value})} of one subcircuit, in file order."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    found, inside = {}, False
    for line in text.splitlines():
        line = line.split(";")[0].strip()
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == name
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0].lower() in "xrcm":
            plain = [word for word in words[1:] if "=" not in word]
            values = dict(word.split("=") for word in words[1:] if "=" in word)
            found[words[0].lower()] = (plain[:-1], plain[-1], {key: float(value) for key, value in values.items()})
    if not found:
        sys.exit(f"no devices found for {name} in {path}")
    return found


# drawing

class Sheet:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
        return (x0, y0, x1, y1)

    def ring(self, layer, outer, width):
        x0, y0, x1, y1 = outer
        self.box(layer, x0, y0, x1, y0 + width)
        self.box(layer, x0, y1 - width, x1, y1)
        self.box(layer, x0, y0, x0 + width, y1)
        self.box(layer, x1 - width, y0, x1, y1)

    def polygons(self, shapes):
        for shape in shapes:
            self.cell.add(shape)

    def label(self, layer, text, x, y):
        number, _ = LAYERS[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=LABEL_TYPE))

    def cuts(self, layer, area, size, space):
        """A centred array of square cuts inside area."""
        x0, y0, x1, y1 = area
        columns = int((x1 - x0 + space + 1e-6) // (size + space))
        rows = int((y1 - y0 + space + 1e-6) // (size + space))
        if columns < 1 or rows < 1:
            raise ValueError(f"no room for {layer} in {area}")
        left = snap(x0 + (x1 - x0 - columns * size - (columns - 1) * space) / 2)
        bottom = snap(y0 + (y1 - y0 - rows * size - (rows - 1) * space) / 2)
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * (size + space), bottom + row * (size + space)
                self.box(layer, x, y, x + size, y + size)
        return (left, bottom, left + columns * size + (columns - 1) * space, bottom + rows * size + (rows - 1) * space)

    def via(self, area, lower, upper):
        """Metal on every level from lower to upper over area, with the cuts between them."""
        levels = METALS[METALS.index(lower):METALS.index(upper) + 1]
        for below, above in zip(levels, levels[1:]):
            cut, size, space, enclosure = STACK[below, above]
            room = grown(area, max(0, (size + 2 * enclosure - min(area[2] - area[0], area[3] - area[1])) / 2))
            self.cuts(cut, grown(room, -enclosure), size, space)
            for metal in (below, above):
                self.box(metal, *grown(room, max(0, (SMALLEST[metal] - min(room[2] - room[0], room[3] - room[1])) / 2)))
        return area

    def wire(self, layer, points, width):
        """A path of straight segments, each drawn as a rectangle with square ends."""
        half = width / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            self.box(layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


def grown(area, margin):
    x0, y0, x1, y1 = area
    return (x0 - margin, y0 - margin, x1 + margin, y1 + margin)


def around(areas):
    return (min(a[0] for a in areas), min(a[1] for a in areas), max(a[2] for a in areas), max(a[3] for a in areas))


def centre(area):
    return ((area[0] + area[2]) / 2, (area[1] + area[3]) / 2)


class Pin:
    """A terminal as met1 that a wire can leave from its top edge."""

    def __init__(self, net, area):
        self.net, self.area = net, area


class Strip:
    def __init__(self, columns, gates, heads, extent):
        self.columns, self.gates, self.heads, self.extent = columns, gates, heads, extent

    @property
    def pins(self):
        return self.columns + self.gates


def strip(sheet, x, y, kind, finger, length, gates, columns, pads=True):
    """g5v0d10v5 fingers of one size in a single diffusion, channel length along x, gate heads on top.
    gates names the net of each finger and columns the net of each source or drain column, from the left.
    A head of li joins each run of fingers on one gate net, and pads=True puts a met1 pad on it."""
    fingers = len(gates)
    pitch = END + length
    right = x + fingers * pitch + END
    diffusion = sheet.box("diff", x, y, right, y + finger)
    sheet.box("nsdm" if kind == "n" else "psdm", *grown(diffusion, 0.125))
    if kind == "n":
        sheet.box("hvntm", *grown(diffusion, 0.185))

    pins, gate_pins = [], []
    for index, net in enumerate(columns):
        left = x + index * pitch
        placed = sheet.cuts("licon", (left + 0.06, y + 0.075, left + 0.23, y + finger - 0.075), CONTACT, CONTACT_SPACE)
        column = sheet.box("li", placed[0], min(placed[1] - 0.08, y), placed[2], max(placed[3] + 0.08, y + finger))
        placed = sheet.cuts("mcon", column, 0.17, 0.19)
        pins.append(Pin(net, sheet.box("met1", placed[0] - 0.03, placed[1] - 0.06, placed[2] + 0.03, placed[3] + 0.06)))

    row = (y + finger + 0.235, y + finger + 0.405)
    for index in range(fingers):
        left = x + index * pitch + END
        sheet.box("poly", left, y - ENDCAP, left + length, y + finger + HEAD)
        sheet.cuts("licon", (left + 0.08, row[0], left + length - 0.08, row[1]), CONTACT, CONTACT_SPACE)
    sheet.box("npc", x + END - 0.02, row[0] - 0.1, right - END + 0.02, row[1] + 0.1)

    heads, first = [], 0
    for index in range(1, fingers + 1):
        if index == fingers or gates[index] != gates[first]:
            left = x + first * pitch + END
            heads.append(sheet.box("li", left, row[0], x + (index - 1) * pitch + END + length, row[1]))
            if pads:
                middle = left + length / 2
                sheet.box("mcon", middle - 0.085, row[0], middle + 0.085, row[1])
                gate_pins.append(Pin(gates[first], sheet.box("met1", middle - 0.145, row[0] - 0.06, middle + 0.145, row[1] + 0.06)))
            first = index
    extent = around([grown(diffusion, 0.185), (x, y - ENDCAP, right, y + finger + HEAD + 0.06)])
    return Strip(pins, gate_pins, heads, extent)


def tap(sheet, area, kind, metal=True):
    """A tap strip with its implant, contacts, li and met1."""
    sheet.box("tap", *area)
    sheet.box("psdm" if kind == "p" else "nsdm", *grown(area, 0.125))
    inner = grown(area, -0.06)
    x0, y0, x1, y1 = area
    along = (x0 + 0.2, y0 + 0.085, x1 - 0.2, y1 - 0.085) if x1 - x0 > y1 - y0 else (x0 + 0.085, y0 + 0.2, x1 - 0.085, y1 - 0.2)
    sheet.cuts("licon", along, CONTACT, CONTACT_SPACE)
    sheet.box("li", *inner)
    if metal:
        sheet.cuts("mcon", along, 0.17, 0.19)
        sheet.box("met1", *grown(inner, 0.03))


def tap_ring(sheet, outer, kind, width=0.34, metal="all"):
    """A closed tap ring with li all round, and met1 all round or on the bottom side only (metal="bottom"), so that
    met1 can cross the other sides. The side strips keep their contacts clear of the corners."""
    x0, y0, x1, y1 = outer
    implant = "psdm" if kind == "p" else "nsdm"
    sheet.ring("tap", outer, width)
    sheet.ring(implant, grown(outer, 0.125), width + 0.25)
    sheet.ring("li", grown(outer, -0.06), width - 0.12)
    if metal == "all":
        sheet.ring("met1", grown(outer, -0.03), width - 0.06)
    else:
        sheet.box("met1", x0 + 0.03, y0 + 0.03, x1 - 0.03, y0 + width - 0.03)
    inset = 0.085
    sides = ((x0 + 0.25, y0 + inset, x1 - 0.25, y0 + width - inset), (x0 + 0.25, y1 - width + inset, x1 - 0.25, y1 - inset),
             (x0 + inset, y0 + width + 0.25, x0 + width - inset, y1 - width - 0.25),
             (x1 - width + inset, y0 + width + 0.25, x1 - inset, y1 - width - 0.25))
    for index, area in enumerate(sides):
        sheet.cuts("licon", area, CONTACT, CONTACT_SPACE)
        if metal == "all" or index == 0:
            sheet.cuts("mcon", area, 0.17, 0.19)


def resistor_piece(sheet, left, y, width, length):
    """One straight res_high_po body with a contact head at each end. Returns the bottom and top heads in li."""
    slots = max(1, int((width - 0.16 + 0.52 + 1e-6) // 0.71))
    span = slots * 0.19 + (slots - 1) * 0.52
    top = y + 2 * 2.08 + length
    sheet.box("poly", left, y, left + width, top)
    sheet.box("poly_resistor", left, y + 2.08, left + width, top - 2.08)
    first = snap(left + (width - span) / 2)
    for bottom in (y + 0.08, top - 2.08):
        for slot in range(slots):
            sheet.box("licon", first + slot * 0.71, bottom, first + slot * 0.71 + 0.19, bottom + 2.0)
    return sheet.box("li", left, y, left + width, y + 2.16), sheet.box("li", left, top - 2.16, left + width, top)


def resistor_pad(sheet, head):
    placed = sheet.cuts("mcon", grown(head, -0.06), 0.17, 0.19)
    return sheet.box("met1", placed[0] - 0.03, placed[1] - 0.06, placed[2] + 0.03, placed[3] + 0.06)


def isolated_well(sheet, inner, rails):
    """Isolated p-well around inner: its own tap ring, and the n-well ring over the deep n-well edge. rails names
    the nets of the p-well and the n-well. Returns the p-well ring and the outer edge of the n-well."""
    pwell_net, nwell_net = rails
    ptap = grown(inner, 0.34)
    tap_ring(sheet, ptap, "p")
    hole = grown(ptap, 0.5)
    deep = grown(hole, 1.03)
    outer_well = grown(deep, 0.4)
    sheet.box("dnwell", *deep)
    for strip in ((outer_well[0], outer_well[1], outer_well[2], hole[1]), (outer_well[0], hole[3], outer_well[2], outer_well[3]),
                  (outer_well[0], hole[1], hole[0], hole[3]), (hole[2], hole[1], outer_well[2], hole[3])):
        sheet.box("nwell", *strip)
    ntap = grown(hole, 0.545 + 0.34)
    tap_ring(sheet, ntap, "n")
    sheet.label("met1", pwell_net, ptap[0] + 0.17, centre(ptap)[1])
    sheet.label("met1", nwell_net, ntap[0] + 0.17, centre(ntap)[1])
    return ptap, outer_well


def chains(ends, start, stop):
    """Series chains of two-terminal devices from the node start to the node stop, as (names, nodes) from start.
    ends gives each device's two terminals."""
    found = []
    for name, pair in ends.items():
        if start not in pair:
            continue
        names, nodes = [name], [start, pair[pair.index(start) - 1]]
        while nodes[-1] != stop:
            after = [other for other, terminals in ends.items() if nodes[-1] in terminals and other not in names]
            if len(after) != 1:
                sys.exit(f"{name}: node {nodes[-1]} is not in a plain series chain from {start} to {stop}")
            names.append(after[0])
            terminals = ends[after[0]]
            nodes.append(terminals[terminals.index(nodes[-1]) - 1])
        found.append((names, nodes))
    return found


# rpair_r1

# rows from the bottom between the dummies, as (side, gate); the top half repeats the bottom half mirrored
ROWS = [("p", "vg"), ("n", "vgr"), ("n", "vg"), ("p", "vgr")]


def rpair_r1(devices):
    """Eight series stacks, one a row, between two dummy rows in the isolated p-well, every unit with its channel
    along x, its pin on the left and mid on the right. The Rc chains lie below the well, mirrored about its middle."""
    sheet = Sheet("rpair_r1")
    fets = {name: (nodes, values) for name, (nodes, model, values) in devices.items() if "nfet" in model}
    holds = [name for name, (nodes, _) in fets.items() if nodes[1] == "hold"]
    if len(holds) != 1:
        sys.exit("rpair_r1: one hold switch expected")
    (hold_drain, _, hold_source, hold_body), hold_values = fets.pop(holds[0])
    if {hold_source, hold_body} != {"vcm"}:
        sys.exit("rpair_r1: the hold switch must have its source and body on vcm")
    mid = hold_drain
    sizes = {(values["w"], values["l"]) for _, values in fets.values()}
    if len(sizes) != 1:
        sys.exit(f"rpair_r1: the units must match, found sizes {sizes}")
    width, length = sizes.pop()

    # stacks by side and gate
    ends = {name: (nodes[0], nodes[2]) for name, (nodes, _) in fets.items()}
    stacks = {}
    for side in ("p", "n"):
        for names, nodes in chains(ends, side, mid):
            gates = {fets[name][0][1] for name in names}
            if len(gates) != 1:
                sys.exit(f"rpair_r1: stack {names[0]} has gates on {sorted(gates)}")
            stacks.setdefault((side, gates.pop()), []).append((names, nodes))
    if sorted(stacks) != sorted(ROWS) or any(len(found) != 2 for found in stacks.values()):
        sys.exit(f"rpair_r1: two stacks expected for each of {ROWS}")
    order = [stacks[key][0] for key in ROWS] + [stacks[key][1] for key in reversed(ROWS)]
    longest = max(len(names) for names, _ in order)

    # rows: stacks right-aligned, so the fingers of every row line up and mid is one column
    pitch = snap(width + HEAD + 0.75)
    step = END + length
    right = longest * step + END
    rows = []
    for index, stack in enumerate([None] + order + [None]):
        y = index * pitch
        if stack is None:
            unit = strip(sheet, 0, y, "n", width, length, ["vcm"] * longest, ["vcm"] * (longest + 1), pads=False)
            # dummy: gate, source and drain on vcm through li
            head = unit.heads[0]
            for column in range(longest + 1):
                sheet.box("li", column * step + 0.06, y + width / 2, column * step + 0.23, head[3])
            sheet.box("li", 0.06, head[1], longest * step + 0.23, head[3])
        else:
            names, nodes = stack
            gate = fets[names[0]][0][1]
            unit = strip(sheet, (longest - len(names)) * step, y, "n", width, length, [gate] * len(names), nodes, pads=False)
        rows.append(unit)
    dummies, stacked = [rows[0], rows[-1]], rows[1:-1]
    placed = list(zip(ROWS + ROWS[::-1], stacked))

    # mid on one met1 bar down the right column
    bottom, top = stacked[0].columns[-1].area, stacked[-1].columns[-1].area
    mid_bar = sheet.box("met1", bottom[0], bottom[1], top[2], top[3])

    # pins out to the left, onto the p and n lines
    lines = {"p": -1.0, "n": -2.2}
    for (side, _), unit in placed:
        pad = unit.columns[0].area
        x, y = lines[side], centre(pad)[1]
        sheet.box("met1", x - 0.16, y - 0.16, pad[2], y + 0.16)
        sheet.via((x - 0.16, y - 0.16, x + 0.16, y + 0.16), "met1", "met2")

    # gates: a pad on each head over the fingers that every row has, vg and vgr on met2 lines side by side
    middle = snap(((longest - min(len(names) for names, _ in order)) * step + right) / 2)
    gate_x = {"vg": middle - 0.5, "vgr": middle + 0.5}
    for (_, gate), unit in placed:
        head = unit.heads[0]
        x, y = gate_x[gate], centre(head)[1]
        sheet.cuts("mcon", (x - 0.3, head[1], x + 0.3, head[3]), 0.17, 0.19)
        sheet.box("met1", x - 0.4, y - 0.16, x + 0.4, y + 0.16)
        sheet.via((x - 0.16, y - 0.16, x + 0.16, y + 0.16), "met1", "met2")
    lowest_head = centre(stacked[0].heads[0])[1]

    # hold switch right of mid, level with the middle of the stacks
    hold_width, hold_length = hold_values["w"], hold_values["l"]
    hold_y = snap((centre(stacked[0].columns[0].area)[1] + centre(stacked[-1].columns[0].area)[1] - hold_width) / 2)
    hold = strip(sheet, right + 1.3, hold_y, "n", hold_width, hold_length, ["hold"], [mid, "vcm"], pads=False)
    hold_mid, hold_vcm = (pin.area for pin in hold.columns)
    level = centre(hold_mid)[1]
    sheet.box("met1", mid_bar[0], level - 0.16, hold_mid[2], level + 0.16)
    head = hold.heads[0]
    hold_x, hold_head = centre(head)
    sheet.cuts("mcon", head, 0.17, 0.19)
    sheet.via((hold_x - 0.16, hold_head - 0.16, hold_x + 0.16, hold_head + 0.16), "met1", "met2")

    array = around([unit.extent for unit in rows] + [hold.extent, (lines["n"] - 0.16, 0, 0, 0)])
    ptap, outer_well = isolated_well(sheet, grown(array, 0.6), ("vcm", "vdda"))

    # dummies and the hold's source to the p-well ring
    low, high = dummies[0].columns[0].area, dummies[1].columns[0].area
    sheet.box("met1", low[0], ptap[1], low[2], low[3])
    sheet.box("met1", high[0], high[1], high[2], ptap[3])
    sheet.box("met1", hold_vcm[0], level - 0.16, ptap[2] - 0.1, level + 0.16)

    # Rc below the well: each pin's chain as pieces of equal length side by side, the p chain left of the middle
    # and the n chain its mirror image, pin ends next to each other in the middle and cmr ends outside
    resistors = {name: (nodes, model, values) for name, (nodes, model, values) in devices.items() if "res_high_po" in model}
    ends = {name: (nodes[0], nodes[1]) for name, (nodes, _, _) in resistors.items()}
    rc = {side: chains(ends, side, "cmr") for side in ("p", "n")}
    if any(len(found) != 1 for found in rc.values()):
        sys.exit("rpair_r1: one Rc chain from each pin to cmr expected")
    segments = {side: [resistors[name][2]["l"] for name in found[0][0]] for side, found in rc.items()}
    if len(set(segments["p"] + segments["n"])) != 1:
        sys.exit(f"rpair_r1: the Rc segments must match, found {segments}")
    _, model, values = resistors[rc["p"][0][0][0]]
    # the fixed-width models carry their width in the name (res_high_po_0p35)
    bar = values["w"] if "w" in values else float(model.rsplit("_", 1)[1].replace("p", "."))
    count = len(segments["p"])
    pitch = bar + RESISTOR_GAP
    # pieces per segment to fill the well's width, an even number of pieces in all so both chain ends are on top
    split = int((outer_well[2] - outer_well[0] + RESISTOR_GAP) // (2 * count * pitch))
    split = max(split - (count * split) % 2, 2 if count % 2 else 1)
    piece = snap(segments["p"][0] / split)
    pieces = count * split
    axis = snap(centre(outer_well)[0])
    left = snap(axis - (2 * pieces * pitch - RESISTOR_GAP) / 2)
    tracks = {"p": outer_well[1] - 0.6, "n": outer_well[1] - 1.8}
    top = outer_well[1] - 3.1
    base = top - piece - 2 * 2.08
    pads = {}
    for side, direction in (("p", 1), ("n", -1)):
        heads = []
        for index in range(pieces):
            x = left + index * pitch if direction > 0 else left + (2 * pieces - 1 - index) * pitch
            heads.append(resistor_piece(sheet, x, base, bar, piece))
        for index in range(pieces - 1):
            one, other = heads[index][index % 2], heads[index + 1][index % 2]
            sheet.box("li", min(one[0], other[0]), one[1], max(one[2], other[2]), one[3])
        pads[side] = resistor_pad(sheet, heads[-1][1])
        pads[side + "cmr"] = resistor_pad(sheet, heads[0][1])
    block = (left, base, left + 2 * pieces * pitch - RESISTOR_GAP, top + 0.1)
    sheet.box("rpm", *grown(block, 0.2))
    sheet.box("psdm", *grown(block, 0.11))
    sheet.box("npc", *grown(block, 0.095))

    substrate = grown(around([grown(outer_well, 0.5), grown(block, 1.2)]), 0.34)
    tap_ring(sheet, substrate, "p")
    sheet.label("met1", "vss", substrate[0] + 0.17, centre(substrate)[1])
    edge = substrate
    sheet.box("hvi", *grown(edge, 0.5))

    # pins to the Rc chains: met2 tracks under the well, met1 down to the pads
    for side in ("p", "n"):
        pad, level = pads[side], tracks[side]
        x = centre(pad)[0]
        sheet.box("met2", lines[side] - 0.15, level - 0.15, x + 0.16, level + 0.15)
        sheet.via((x - 0.16, level - 0.16, x + 0.16, level + 0.16), "met1", "met2")
        sheet.box("met1", pad[0], pad[1], pad[2], level)

    # cmr ends joined round the resistors on met1 and out through the bottom edge at the middle. A run above
    # the resistors would lie along the n track and not the p track, and load the two pins unequally.
    run = base - 0.6
    for pad, x in ((pads["pcmr"], block[0] - 0.6), (pads["ncmr"], block[2] + 0.6)):
        level = centre(pad)[1]
        sheet.wire("met1", [centre(pad), (x, level), (x, run)], 0.3)
    sheet.wire("met1", [(block[0] - 0.6, run), (block[2] + 0.6, run)], 0.3)
    sheet.via((axis - 0.16, run - 0.16, axis + 0.16, run + 0.16), "met1", "met2")
    sheet.box("met2", axis - 0.15, edge[1], axis + 0.15, run)
    sheet.label("met2", "cmr", axis, edge[1] + 0.2)

    # met2 lines to the top edge
    for side in ("p", "n"):
        sheet.box("met2", lines[side] - 0.15, tracks[side] - 0.15, lines[side] + 0.15, edge[3])
    for x in gate_x.values():
        sheet.box("met2", x - 0.15, lowest_head - 0.16, x + 0.15, edge[3])
    sheet.box("met2", hold_x - 0.15, hold_head - 0.16, hold_x + 0.15, edge[3])
    mid_x, mid_y = centre(stacked[-1].columns[-1].area)
    sheet.via((mid_x - 0.16, mid_y - 0.16, mid_x + 0.16, mid_y + 0.16), "met1", "met2")
    sheet.box("met2", mid_x - 0.15, mid_y, mid_x + 0.15, edge[3])
    for net, x in list(lines.items()) + list(gate_x.items()) + [("hold", hold_x), (mid, mid_x)]:
        sheet.label("met2", net, x, edge[3] - 0.2)
    return sheet.cell


# ddofa

PORTS = ["v1", "v2", "v3", "v4", "iop", "ion", "ibn", "vdda", "vss"]
RAILS = ["vdda", "vss"]
SEGMENT = 50.0  # longest resistor segment
RESISTOR_GAP = 0.48
TRACK_PITCH = 0.5
SPINE_PITCH = 1.0

# fingers of the larger devices; the rest are drawn as one. Keep every finger under about 13 um wide, so that its
# far end stays within the 15 um that latch-up allows from the band's tap (LU.3).
FINGERS = {"xta": 8, "xtb": 8, "xpt": 4, "xtp": 2, "xpda": 2, "xpdb": 2, "xpdc": 2, "xpdd": 2, "xla": 2, "xlb": 2,
           "xmd": 2, "xpn": 2, "xpo": 2, "xpoa": 2, "xpob": 2, "xnc": 2,
           "xna": 4, "xnb": 4, "xb0": 4, "xc1": 2, "xc2": 2, "xc3": 2, "xc4": 2, "xct1": 2, "xct2": 2,
}

# placement, each band from the left; the bands are stacked from the bottom with a wiring channel above each
RESISTORS = ["xrza", "xrka", "xrla", "xrct1", "xrfa", "xrda", "xrraa", "xrrab", "xrrac", "xrrad", "xrsa",
             "xrnp1a", "xrnp1b", "xrnp1c", "xrnp1d", "xrpda", "xrpdb", "xrtp", "xrpdc", "xrpdd", "xrna", "xrnb",
             "xrnp2a", "xrnp2b", "xrnp2c", "xrnp2d", "xrsb", "xrrba", "xrrbb", "xrrbc", "xrrbd", "xrdb", "xrga", "xrgb",
             "xrb0", "xrbt", "xrbc", "xrcm", "xrmd", "xrpbc", "xro", "xrfb", "xrct2", "xrlb", "xrkb", "xrzb"]
SINKS = ["xka", "xna", "xb0", "xnb", "xkb", "xc1", "xc2", "xct1", "xct2", "xc4", "xc3"]
OUTPUTS = ["xfsa", "xsa", "xnp1a", "xnp1b", "xnp1c", "xnp1d", "xbt", "xbc", "xn2", "xnp2a", "xnp2b", "xnp2c", "xnp2d",
           "xsb", "xfsb"]
ISOLATED = ["xfa", "xca", "xn1", "xnc", "xcb", "xfb"]
LOADS = ["xla", "xpca", "xta", "xpt", "xtb", "xpcb", "xlb", "xpda", "xpdb", "xtp", "xpdc", "xpdd", "xpn", "xpo",
         "xpbc", "xmd"]
# input pairs: each pair ABBA in its own n-well, the two wells stacked so that a and b share one centroid
PAIR_B = ("xm4", "xm3")
PAIR_A = ("xm1", "xm2")
# output stage PMOS, each in the n-well on its own source, beside the pairs
BESIDE_B = ["xpoa", "xpraa", "xprab", "xprac", "xprad"]
BESIDE_A = ["xprba", "xprbb", "xprbc", "xprbd", "xpob"]


class Band:
    """One row of devices drawn at the origin: its sheet, the pins that leave upward, the rail strips that
    run out to the right, and the least room wanted above it."""

    def __init__(self, sheet, pins, rails, room=1.0):
        self.sheet, self.pins, self.rails, self.room = sheet, pins, rails, room
        (self.left, self.bottom), (self.right, self.top) = sheet.cell.bounding_box()


def finger_width(devices, name):
    return devices[name][2]["w"] / FINGERS.get(name, 1)


def transistor(sheet, x, y, name, devices):
    """One device as a strip of its own, source in the first column."""
    (drain, gate, source, _), _, values = devices[name]
    count = FINGERS.get(name, 1)
    columns = [source if index % 2 == 0 else drain for index in range(count + 1)]
    kind = "p" if "pfet" in devices[name][1] else "n"
    return strip(sheet, x, y, kind, snap(values["w"] / count), values["l"], [gate] * count, columns)


def tied(sheet, pins, net, strip_top):
    """Run every column on net down to the tap strip whose met1 ends at strip_top."""
    for pin in pins:
        if pin.net == net and pin.area[1] > strip_top:
            sheet.box("met1", pin.area[0], strip_top - 0.05, pin.area[2], pin.area[1] + 0.05)


def transistor_band(name, kind, names, devices, tie):
    sheet, pins, x = Sheet(name), [], 0.0
    base = 0.34 + 1.0
    for instance in names:
        body = devices[instance][0][3]
        if body != tie:
            sys.exit(f"{instance} has its body on {body}, not on the {tie} of band {name}")
        unit = transistor(sheet, x, base, instance, devices)
        pins += unit.pins
        x = unit.extent[2] + (1.2 if kind == "n" else 1.0)
    width = x - 1.0
    tap(sheet, (0, 0, width, 0.34), "p" if kind == "n" else "n")
    tied(sheet, pins, tie, 0.31)
    if kind == "p":
        sheet.box("nwell", -0.5, -0.45, width + 0.5, base + max(finger_width(devices, n) for n in names) + 0.4)
    return Band(sheet, [pin for pin in pins if pin.net != tie], [(tie, 0.17, width)])


def pair_band(name, pair, devices, extra=()):
    """An input pair as one diffusion, ABBA, between dummies, in an n-well on the pair's source with its tap below.
    extra places more PMOS to the right, each in an n-well on its own body."""
    sheet, pins = Sheet(name), []
    first, second = pair
    (drain_a, gate_a, source, _), _, values = devices[first]
    (drain_b, gate_b, source_b, _), _, values_b = devices[second]
    if source != source_b or (values["w"], values["l"]) != (values_b["w"], values_b["l"]):
        sys.exit(f"{first} and {second} must share their source and size")
    finger, length = snap(values["w"] / 2), values["l"]
    base = 0.34 + 1.0
    dummy = strip(sheet, 0, base, "p", finger, length, [source], [source, source])
    x = dummy.extent[2] + 0.3
    unit = strip(sheet, x, base, "p", finger, length, [gate_a, gate_b, gate_b, gate_a], [drain_a, source, drain_b, source, drain_a])
    x = unit.extent[2] + 0.3
    other = strip(sheet, x, base, "p", finger, length, [source], [source, source])
    pins = dummy.pins + unit.pins + other.pins
    width = other.extent[2]
    sheet.box("psdm", 0, base - 0.125, width, base + finger + 0.125)
    tap(sheet, (0, 0, width, 0.34), "n")
    tied(sheet, pins, source, 0.31)
    sheet.box("nwell", -0.5, -0.45, width + 0.5, base + finger + 0.4)

    x = width + 0.5 + 2.5
    for instance in extra:
        well = devices[instance][0][3]
        unit = transistor(sheet, x, base, instance, devices)
        pins += unit.pins
        right = unit.extent[2]
        tap(sheet, (x, 0, right, 0.34), "n")
        tied(sheet, unit.pins, well, 0.31)
        sheet.box("nwell", x - 0.5, -0.45, right + 0.5, base + finger_width(devices, instance) + 0.4)
        x = right + 0.5 + 2.5
    return Band(sheet, pins, [], room=2.5)


def isolated_band(name, names, devices):
    """NMOS whose body is their source, each in a p-well island of its own, the islands side by side in one deep n-well."""
    sheet, pins, holes, x = Sheet(name), [], [], 0.0
    for instance in names:
        (_, _, source, body), _, _ = devices[instance]
        if body != source:
            sys.exit(f"{instance} has its body on {body}, not on its source")
        ring_left = x + 0.5
        left = ring_left + 0.34 + 0.6 + 0.185
        unit = transistor(sheet, left, 0.0, instance, devices)
        inner = grown(unit.extent, 0.6)
        ring = grown(inner, 0.34)
        tap_ring(sheet, ring, "p", metal="bottom")
        tied(sheet, unit.pins, body, ring[1] + 0.31)
        pins += unit.pins
        holes.append(grown(ring, 0.5))
        x = holes[-1][2] + 1.5
    hull = around(holes)
    sheet.box("dnwell", *grown(hull, 1.03))
    outer = grown(hull, 1.43)
    well = gdstk.rectangle(outer[:2], outer[2:])
    pits = [gdstk.rectangle(hole[:2], hole[2:]) for hole in holes]
    sheet.polygons(gdstk.boolean(well, pits, "not", layer=LAYERS["nwell"][0], datatype=LAYERS["nwell"][1]))
    ring = grown(hull, 0.545 + 0.34)
    tap_ring(sheet, ring, "n", metal="bottom")
    return Band(sheet, pins, [("vdda", ring[1] + 0.17, ring[2])], room=5.5)


def resistor(sheet, x, y, width, length, ends):
    """res_high_po of the given body length as an even number of equal segments side by side, joined in series
    through li at alternate ends so that both terminals come out on top. Returns the pins and the right edge."""
    count = max(2, 2 * math.ceil(length / (2 * SEGMENT)))
    segment = snap(length / count)
    pitch = width + RESISTOR_GAP
    heads = [resistor_piece(sheet, x + index * pitch, y, width, segment) for index in range(count)]
    for index in range(count - 1):
        side = index % 2 == 1
        sheet.box("li", heads[index][side][0], heads[index][side][1], heads[index + 1][side][2], heads[index][side][3])
    pins = [Pin(net, resistor_pad(sheet, head)) for net, head in zip(ends, (heads[0][1], heads[-1][1]))]
    return pins, x + count * pitch - RESISTOR_GAP


def resistor_band(name, names, devices):
    sheet, pins, x = Sheet(name), [], 0.0
    base = 0.34 + 1.5
    for instance in names:
        (first, second, body), _, values = devices[instance]
        if body != "vss":
            sys.exit(f"{instance} has its body on {body}; the resistors sit on the substrate")
        more, right = resistor(sheet, x, base, values["w"], values["l"], (first, second))
        pins += more
        x = right + RESISTOR_GAP
    width = x - RESISTOR_GAP
    high = max(pin.area[3] for pin in pins) + 0.1
    sheet.box("rpm", -0.2, base - 0.2, width + 0.2, high + 0.2)
    sheet.box("psdm", -0.11, base - 0.11, width + 0.11, high + 0.11)
    sheet.box("npc", -0.095, base - 0.095, width + 0.095, high + 0.095)
    tap(sheet, (0, 0, width, 0.34), "p")
    return Band(sheet, pins, [("vss", 0.17, width)])


def mim(sheet, x, y, width, length):
    """cap_mim_m3_1: the top plate reaches met4 through via3 over it, the bottom plate (met3) a met4 strip at its right.
    Returns both met4 areas."""
    plate = sheet.box("capm", x, y, x + width, y + length)
    sheet.box("met3", x - 0.2, y - 0.2, x + width + 1.66, y + length + 0.2)
    sheet.cuts("via3", grown(plate, -0.4), 0.2, 0.2)
    top = sheet.box("met4", *grown(plate, -0.195))
    sheet.cuts("via3", (x + width + 1.3, y, x + width + 1.5, y + length), 0.2, 0.2)
    bottom = sheet.box("met4", x + width + 1.16, y - 0.14, x + width + 1.64, y + length + 0.14)
    return top, bottom


def ddofa(devices):
    """Bands of devices stacked with a wiring channel above each. Every pin leaves upward on met1 to a met2 track of
    its net in the channel above, and nets that reach more than one channel meet on a met3 spine of their own."""
    bands = [resistor_band("resistors", RESISTORS, devices),
             transistor_band("outputs", "n", OUTPUTS, devices, "vss"),
             transistor_band("sinks", "n", SINKS, devices, "vss"),
             isolated_band("isolated", ISOLATED, devices),
             pair_band("pair_b", PAIR_B, devices, BESIDE_B),
             pair_band("pair_a", PAIR_A, devices, BESIDE_A),
             transistor_band("loads", "p", LOADS, devices, "vdda")]
    drawn = {pin.net for band in bands for pin in band.pins} | {net for band in bands for net, *_ in band.rails}
    placed = set(RESISTORS + SINKS + OUTPUTS + ISOLATED + LOADS + BESIDE_A + BESIDE_B) | set(PAIR_A + PAIR_B)
    missing = [name for name, (_, model, _) in devices.items() if name not in placed and "mim" not in model]
    if missing:
        sys.exit(f"ddofa: no place for {', '.join(missing)}")

    caps = [(name, nodes, values) for name, (nodes, model, values) in devices.items() if "mim" in model]
    if len(caps) != 2:
        sys.exit("ddofa: two compensation caps expected")

    channels = [sorted({pin.net for pin in band.pins}, key=lambda net: min(pin.area[0] for pin in band.pins if pin.net == net))
                for band in bands]
    reach = {}
    for index, nets in enumerate(channels):
        for net in nets:
            reach.setdefault(net, set()).add(index)
    spines = list(PORTS) + sorted(net for net in reach if net not in PORTS and len(reach[net]) > 1)
    spines += sorted({net for _, nodes, _ in caps for net in nodes} - set(spines))
    for net in PORTS:
        if net not in drawn:
            sys.exit(f"ddofa: port {net} reaches nothing")
    # each spine near the middle of its pins; those that reach the caps' straps or the resistors' tap stay right of them
    xs = {net: [] for net in spines}
    for band in bands:
        for pin in band.pins:
            if pin.net in xs:
                xs[pin.net].append(centre(pin.area)[0])
    clear = bands[0].right + 2.0
    strapped = {"vss"} | {net for _, nodes, _ in caps for net in nodes}
    wanted = {net: clear if net in strapped or not xs[net] else sorted(xs[net])[len(xs[net]) // 2] for net in spines}
    spine_x, last = {}, -math.inf
    for net in sorted(spines, key=lambda net: wanted[net]):
        spine_x[net] = last = snap(max(wanted[net], last + SPINE_PITCH))

    top = Sheet("ddofa")
    spans = {net: [] for net in spines}
    y = 0.0
    for index, band in enumerate(bands):
        shift = y - band.bottom
        for polygon in band.sheet.cell.polygons:
            top.cell.add(polygon.copy().translate(0, shift))
        band_top = band.top + shift
        for net, height, right in band.rails:
            level = height + shift
            top.box("met1", right - 0.3, level - 0.14, spine_x[net] + 0.16, level + 0.14)
            top.via((spine_x[net] - 0.16, level - 0.14, spine_x[net] + 0.16, level + 0.14), "met1", "met3")
            spans[net].append(level)
        if index == 0:
            cap_zone = (band.left, band.bottom + shift, band.right, band_top)

        # channel above the band
        floor = band_top + 0.6
        tracks = {net: snap(floor + 0.25 + order * TRACK_PITCH) for order, net in enumerate(channels[index])}
        for pin in band.pins:
            middle = snap(centre(pin.area)[0])
            level = tracks[pin.net]
            top.box("met1", middle - 0.115, pin.area[3] + shift - 0.05, middle + 0.115, level + 0.16)
            top.via((middle - 0.16, level - 0.16, middle + 0.16, level + 0.16), "met1", "met2")
        for net, level in tracks.items():
            xs = [snap(centre(pin.area)[0]) for pin in band.pins if pin.net == net]
            if net in spine_x:
                xs.append(spine_x[net])
                top.via((spine_x[net] - 0.16, level - 0.16, spine_x[net] + 0.16, level + 0.16), "met2", "met3")
                spans[net].append(level)
            top.box("met2", min(xs) - 0.16, level - 0.1, max(xs) + 0.16, level + 0.1)
            # pads that nearly touch are joined, since the notch between them breaks the met2 spacing
            xs.sort()
            for one, other in zip(xs, xs[1:]):
                if 0 < other - one < 0.8:
                    top.box("met2", one, level - 0.16, other, level + 0.16)
        y = max(floor + 0.25 + len(tracks) * TRACK_PITCH + 0.4, band_top + band.room)

    # compensation caps over the resistors: the left one's straps run out below the plates, the right one's above
    low = cap_zone[1] + (cap_zone[3] - cap_zone[1] - max(values["l"] for *_, values in caps)) / 2
    x = cap_zone[0] + 2.0
    for (_, (plate_net, bottom_net), values), below in zip(caps, (True, False)):
        plate, rail = mim(top, x, low, values["w"], values["l"])
        bottom, high = low - 0.2, low + values["l"] + 0.2
        straps = ((plate_net, plate[0] + 1.0, bottom - 3.0 if below else high + 3.0, plate),
                  (bottom_net, rail[0], bottom - 1.5 if below else high + 1.5, rail))
        for net, start, level, area in straps:
            edge_y = area[1] if below else area[3]
            top.box("met4", start, min(edge_y, level - 0.25), start + 0.5, max(edge_y, level + 0.25))
            top.box("met4", start, level - 0.25, spine_x[net] + 0.25, level + 0.25)
            top.via((spine_x[net] - 0.15, level - 0.15, spine_x[net] + 0.15, level + 0.15), "met3", "met4")
            spans[net].append(level)
        x = rail[2] + 3.0

    ceiling = y + 1.0
    for net, levels in spans.items():
        high = ceiling if net in PORTS else max(levels) + 0.25
        top.box("met3", spine_x[net] - 0.15, min(levels) - 0.25, spine_x[net] + 0.15, high)
        if net in PORTS:
            top.label("met3", net, spine_x[net], ceiling - 0.2)
    (x0, y0), (x1, y1) = top.cell.bounding_box()
    top.box("hvi", x0 - 1.0, y0 - 1.0, x1 + 1.0, y1 + 1.0)
    return top.cell


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "gds"))
    parser.add_argument("cells", nargs="*", default=["rpair_r1", "ddofa"])
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    makers = {"rpair_r1": (rpair_r1, "cells/rpair.spice"), "ddofa": (ddofa, "cells/ddofa.spice")}
    for name in args.cells:
        make, netlist = makers[name]
        library = gdstk.Library(name, unit=1e-6, precision=1e-9)
        library.add(make(read_subckt(ROOT / netlist, name)))
        library.write_gds(out / f"{name}.gds")
        print(f"wrote {out / name}.gds")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Drawn core of OVARC for sky130: rpair_r1 and ddofa, written as GDS by gdstk."""

import argparse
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
HEAD = 0.44  # poly beyond the diffusion that holds a row of gate contacts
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


class Mos:
    """Where a drawn transistor's terminals are: met1 over each source and drain column, li over the gate head."""

    def __init__(self, diffusion, columns, gate, extent):
        self.diffusion, self.columns, self.gate, self.extent = diffusion, columns, gate, extent


def mos(sheet, x, y, kind, width, length, fingers=1, head="top", metal=True):
    """A g5v0d10v5 transistor with its fingers side by side, channel length along x, from its lower left corner.
    The columns alternate source and drain from the left. The gate head is a poly contact row joined by li."""
    finger = snap(width / fingers)
    pitch = END + length
    right = x + fingers * pitch + END
    diffusion = sheet.box("diff", x, y, right, y + finger)
    implant = "nsdm" if kind == "n" else "psdm"
    sheet.box(implant, *grown(diffusion, 0.125))
    if kind == "n":
        sheet.box("hvntm", *grown(diffusion, 0.185))

    columns = []
    for index in range(fingers + 1):
        left = x + index * pitch
        placed = sheet.cuts("licon", (left + 0.06, y + 0.075, left + 0.23, y + finger - 0.075), CONTACT, CONTACT_SPACE)
        strip = sheet.box("li", placed[0], min(placed[1] - 0.08, y), placed[2], max(placed[3] + 0.08, y + finger))
        if metal:
            placed = sheet.cuts("mcon", strip, 0.17, 0.19)
            columns.append(sheet.box("met1", placed[0] - 0.03, placed[1] - 0.06, placed[2] + 0.03, placed[3] + 0.06))
        else:
            columns.append(strip)

    up = head == "top"
    edge = y + finger if up else y
    sign = 1 if up else -1
    row = sorted((edge + sign * 0.19, edge + sign * 0.36))
    far = edge + sign * HEAD
    for index in range(fingers):
        left = x + index * pitch + END
        sheet.box("poly", left, y - ENDCAP if up else far, left + length, far if up else y + finger + ENDCAP)
        sheet.cuts("licon", (left + 0.08, row[0], left + length - 0.08, row[1]), CONTACT, CONTACT_SPACE)
    first, last = x + END, right - END
    sheet.box("npc", first - 0.02, row[0] - 0.1, last + 0.02, row[1] + 0.1)
    gate = sheet.box("li", first, row[0], last, row[1])
    extent = around([grown(diffusion, 0.185), (first, y - ENDCAP, last, far) if up else (first, far, last, y + finger + ENDCAP)])
    return Mos(diffusion, columns, gate, extent)


def tap(sheet, area, kind, metal=True):
    """A tap strip with its implant, contacts, li and met1."""
    sheet.box("tap", *area)
    sheet.box("psdm" if kind == "p" else "nsdm", *grown(area, 0.125))
    inner = grown(area, -0.06)
    sheet.cuts("licon", inner, CONTACT, CONTACT_SPACE)
    sheet.box("li", *inner)
    if metal:
        sheet.cuts("mcon", inner, 0.17, 0.19)
        sheet.box("met1", *grown(inner, 0.03))


def tap_ring(sheet, outer, kind, width=0.34):
    """A closed tap ring with li and met1 all round. The side strips keep their contacts clear of the corners."""
    x0, y0, x1, y1 = outer
    implant = "psdm" if kind == "p" else "nsdm"
    sheet.ring("tap", outer, width)
    sheet.ring(implant, grown(outer, 0.125), width + 0.25)
    sheet.ring("li", grown(outer, -0.06), width - 0.12)
    sheet.ring("met1", grown(outer, -0.03), width - 0.06)
    inset = 0.085
    for area in ((x0 + 0.25, y0 + inset, x1 - 0.25, y0 + width - inset), (x0 + 0.25, y1 - width + inset, x1 - 0.25, y1 - inset),
                 (x0 + inset, y0 + width + 0.25, x0 + width - inset, y1 - width - 0.25),
                 (x1 - width + inset, y0 + width + 0.25, x1 - inset, y1 - width - 0.25)):
        sheet.cuts("licon", area, CONTACT, CONTACT_SPACE)
        sheet.cuts("mcon", area, 0.17, 0.19)


def isolated_well(sheet, inner, rails):
    """Isolated p-well around inner: its own tap ring, the n-well ring over the deep n-well edge, and a substrate ring.
    rails names the nets of the p-well, the n-well and the substrate. Returns the outer edge."""
    pwell_net, nwell_net, substrate_net = rails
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
    substrate = grown(outer_well, 0.5 + 0.34)
    tap_ring(sheet, substrate, "p")
    sheet.label("met1", pwell_net, ptap[0] + 0.17, centre(ptap)[1])
    sheet.label("met1", nwell_net, ntap[0] + 0.17, centre(ntap)[1])
    sheet.label("met1", substrate_net, substrate[0] + 0.17, centre(substrate)[1])
    return substrate


# rpair_r1

def rpair_r1(devices):
    """Four triode units in ABBA rows between two dummies, all channels in the same direction, vcm on the left."""
    sheet = Sheet("rpair_r1")
    units = {name: values for name, (_, model, values) in devices.items() if "nfet" in model}
    sizes = {(values["w"], values["l"]) for values in units.values()}
    if len(sizes) != 1:
        sys.exit(f"rpair_r1: the units must match, found sizes {sizes}")
    width, length = sizes.pop()
    order = [None, "xa1", "xb1", "xb2", "xa2", None]
    pitch = snap(width + HEAD + 0.75)
    right_column = END + length

    rows = {}
    for index, name in enumerate(order):
        y = index * pitch
        if name is None:
            head = "bottom" if index == 0 else "top"
            unit = mos(sheet, 0, y, "n", width, length, head=head)
            # dummy: gate, source and drain on vcm through li
            low, high = (unit.gate[1], y + width / 2) if head == "bottom" else (y + width / 2, unit.gate[3])
            sheet.box("li", 0.06, low, 0.23, high)
            sheet.box("li", right_column + 0.06, low, right_column + 0.23, high)
            sheet.box("li", 0.06, unit.gate[1], right_column + 0.23, unit.gate[3])
        else:
            unit = mos(sheet, 0, y, "n", width, length, head="top")
        rows[name or f"dummy{index}"] = unit

    # vcm on the left column of every row
    bottom, top = rows["dummy0"].columns[0], rows[f"dummy{len(order) - 1}"].columns[0]
    vcm_bar = sheet.box("met1", bottom[0], bottom[1], top[2], top[3])

    # drains out to the right: p on met2 to the top edge, n on met2 to the bottom edge
    p_x, n_x = right_column + 1.0, right_column + 1.8
    for name, x in (("xa1", p_x), ("xa2", p_x), ("xb1", n_x), ("xb2", n_x)):
        column = rows[name].columns[1]
        y = centre(column)[1]
        sheet.box("met1", column[0], y - 0.16, x + 0.16, y + 0.16)
        sheet.via((x - 0.16, y - 0.16, x + 0.16, y + 0.16), "met1", "met2")

    # gates: a pad on each head, joined on met2 up the middle
    gate_x = END + length / 2
    for name in ("xa1", "xb1", "xb2", "xa2"):
        head = rows[name].gate
        y = centre(head)[1]
        sheet.cuts("mcon", (gate_x - 0.3, head[1], gate_x + 0.3, head[3]), 0.17, 0.19)
        sheet.box("met1", gate_x - 0.4, y - 0.16, gate_x + 0.4, y + 0.16)
        sheet.via((gate_x - 0.16, y - 0.16, gate_x + 0.16, y + 0.16), "met1", "met2")

    array = around([unit.extent for unit in rows.values()] + [vcm_bar, (0, 0, n_x + 0.16, 0)])
    inner = grown(array, 0.6)
    ptap = grown(inner, 0.34)
    sheet.box("met1", vcm_bar[0], ptap[1], vcm_bar[2], ptap[3])
    edge = isolated_well(sheet, inner, ("vcm", "vdda", "vss"))
    sheet.box("hvi", *grown(edge, 0.5))

    heads = [centre(rows[name].gate)[1] for name in ("xa1", "xb1", "xb2", "xa2")]
    drains = {name: centre(rows[name].columns[1])[1] for name in ("xa1", "xb1", "xb2", "xa2")}
    sheet.box("met2", gate_x - 0.15, min(heads) - 0.16, gate_x + 0.15, edge[3])
    sheet.box("met2", p_x - 0.15, min(drains["xa1"], drains["xa2"]) - 0.16, p_x + 0.15, edge[3])
    sheet.box("met2", n_x - 0.15, edge[1], n_x + 0.15, max(drains["xb1"], drains["xb2"]) + 0.16)
    sheet.label("met2", "vg", gate_x, edge[3] - 0.2)
    sheet.label("met2", "p", p_x, edge[3] - 0.2)
    sheet.label("met2", "n", n_x, edge[1] + 0.2)
    return sheet.cell


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "gds"))
    parser.add_argument("cells", nargs="*", default=["rpair_r1"])
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    makers = {"rpair_r1": (rpair_r1, "cells/rpair.spice")}
    for name in args.cells:
        make, netlist = makers[name]
        library = gdstk.Library(name, unit=1e-6, precision=1e-9)
        library.add(make(read_subckt(ROOT / netlist, name)))
        library.write_gds(out / f"{name}.gds")
        print(f"wrote {out / name}.gds")


if __name__ == "__main__":
    main()

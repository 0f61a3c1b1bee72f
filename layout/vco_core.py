"""vco_core drawn with gdstk from its four parts, in um, about the differential axis x = 0.

    python3 -m layout.vco_core build/gds/vco_core.gds

Bottom to top: the bank, the tail mirror, the pair on top of it, and the varactors with the fixed
MIMs, whose top edge carries the coil's two terminals on met5. The tank spine is a met5 rail a side
over the whole column; between the parts' tap pads it lies under the met5 resistor marker, so that
extraction gives its resistance as res_generic_m5 devices, the same as the schematic's rspine
lines. VSS and VDD are met3 straps up the left and right sides.

The input filters (layout/inputs.py) stand left of the tail, with the EN and trim pins on their
left edge. Where the spine crosses the tail, a VSS screen on met3 and met4 lies between it and the
enable logic, the delay line and the trim channels.
"""

import math
import re

import gdstk

from layout import bank, devices as d, inputs, pair, tail, varactor

NAME = "vco_core"
RAIL = (6.0, 82.0)           # |x| of each met5 rail: TANKP at x < 0
STRAP = (86.0, 90.0)         # |x| of the VSS strap (left) and the VDD strap (right)
EDGE = 92.0
BOTTOM = -6.0
TAIL_GAP = 3.0               # the tail's MIM plates come within 0.5 um of its lower edge
VARACTOR_GAP = 3.0
EN_RISER = (90.6, 91.8)      # m4 from the tail's EN down to the bank's
EN_RUN = (-4.5, -3.3)        # y of the m3 under the bank
EN_DROP = (-91.8, -90.6)     # m3 from the enable filter down to that run
FAN = {"T3": -93.0, "T2": -93.8, "T1": -94.6, "T0": -95.4}   # x of each trim line's m2 up to the tail
IREF_HOPS = (-96.1, -92.3)   # via2 at each end of the m3 that takes IREF over the trim lines
INPUTS_RIGHT = -97.0

# screen regions in the tail's coordinates, each cut clear of the tail's own metal and MIMs
SCREEN = (
    ("m4", (24.0, 8.0, 84.5, 18.0)),
    ("m3", (24.0, -3.0, 84.5, 8.5)),
    ("m4", (24.0, 17.5, 84.5, 27.0)),
    ("m4", (28.0, 26.5, 84.5, 55.0)),
    ("m3", (28.0, 53.8, 84.5, 55.5)),
    ("m4", (-84.5, 8.0, -44.0, 18.0)),
    ("m3", (-84.5, -3.0, -44.0, 8.5)),
    ("m3", (-84.5, 17.5, -44.0, 27.0)),
    ("m4", (-44.0, -3.0, -16.3, 27.0)),
)
SCREEN_SPACE = 0.45          # m3.3ab and m4.5ab, since the screen is wider than 3 um


def stack():
    """Each part with its lower y: the bank at 0, the tail, the pair on the tail, the varactors."""
    parts, y = [], 0.0
    for module, gap in ((bank, TAIL_GAP), (tail, 0.0), (pair, VARACTOR_GAP), (varactor, 0.0)):
        cell, ports = module.draw()
        (_, low), (_, high) = cell.bounding_box()
        parts.append((module.NAME, cell, {name: (layer, moved(box, y - low)) for name, (layer, box) in ports.items()},
                      y - low))
        y += high - low + gap
    return parts


def moved(box, dy):
    return (box[0], d.snap(box[1] + dy), box[2], d.snap(box[3] + dy))


def taps(parts, side):
    """The y range of every tank tap pad of one side, from the top of the column down."""
    found = [(box[1], box[3], name, port) for name, _, ports, _ in parts for port, (_, box) in ports.items()
             if port.startswith(side)]
    return sorted(found, reverse=True)


def segments(parts):
    """(upper node, lower node, length) of each marked piece of the spine, top down."""
    bands = taps(parts, "TANKP")
    nodes = [node(name, port) for _, _, name, port in bands]
    return [(nodes[i], nodes[i + 1], d.snap(bands[i][0] - bands[i + 1][1])) for i in range(len(bands) - 1)]


def node(part, port):
    """The schematic's name of the spine node under a part's TANKP pad."""
    if part == "vco_varactor_fixed":
        return "TANKP"
    if part == "vco_pair":
        return "PAIRP"
    return "BANKP" + port.split("_")[1]


def bodies(parts=None):
    """{Magic's name of each spine resistor's body: (upper node, lower node)}, both sides.

    Magic extracts the metal under the resistor marker as the device, and gives the body's own
    capacitance to a net of its own, named after the body's lower-left corner, with no conductor to
    either end; dioptra_lc/fold.py ties each body back to the middle of its resistor.
    """
    parts = parts or stack()
    found = {}
    for side, x0 in (("TANKP", -RAIL[1]), ("TANKN", RAIL[0])):
        bands = taps(parts, side)
        names = [re.sub(r"P(\d*)$", side[-1] + r"\1", node(name, port)) for _, _, name, port in bands]
        for (_, high, _, _), upper, lower in zip(bands[1:], names, names[1:]):
            corner = "_".join(f"{value:g}".replace("-", "n").replace(".", "_") for value in (x0, high))
            found[f"net_{corner}_m5"] = (upper, lower)
    return found


def spine(cell, parts, top):
    for side, sign in (("TANKP", -1), ("TANKN", 1)):
        x0, x1 = sorted((sign * RAIL[0], sign * RAIL[1]))
        bands = taps(parts, side)
        d.rect(cell, "m5", x0, bands[-1][0], x1, top)
        for (low, _, _, _), (_, high, _, _) in zip(bands, bands[1:]):
            d.rect(cell, "m5res", x0, high, x1, low)
        d.label(cell, side, "m5", (x0, top - 2.0, x1, top))


def supplies(cell, parts, top):
    left, right = (-STRAP[1], -STRAP[0]), (STRAP[0], STRAP[1])
    straps = [d.rect(cell, "m3", left[0], 0.0, left[1], top), d.rect(cell, "m3", right[0], 0.0, right[1], top)]
    d.label(cell, "VSS", "m3", straps[0])
    d.label(cell, "VDD", "m3", straps[1])
    for _, _, ports, _ in parts:
        for net, (x0, x1) in (("VSS", left), ("VDD", right)):
            _, box = ports[net]
            reach = (x0, box[1], box[0], box[3]) if net == "VSS" else (box[2], box[1], x1, box[3])
            d.rect(cell, "m1", *reach)
            d.via_stack(cell, (x0, box[1], x1, box[3]), "m1", "m3")
    return straps


def place_inputs(cell, lib, parts):
    """The input filters beside the tail, their top under IREF; returns their ports."""
    block, ports = inputs.draw(lib)
    (_, _), (width, height) = block.bounding_box()
    _, iref = next(part for part in parts if part[0] == tail.NAME)[2]["IREF"]
    x, y = d.snap(INPUTS_RIGHT - width), d.snap(iref[1] - 1.6 - height)
    cell.add(gdstk.Reference(block, (x, y)))
    return {name: (layer, (d.snap(box[0] + x), d.snap(box[1] + y), d.snap(box[2] + x), d.snap(box[3] + y)))
            for name, (layer, box) in ports.items()}


def hop(cell, x, y):
    d.via_stack(cell, (x - 0.25, y - 0.25, x + 0.25, y + 0.25), "m2", "m3")


def signals(cell, parts, filters):
    ports = {name: port for _, _, part, _ in parts for name, port in part.items()}
    left = filters["EN"][1][0]

    # out to the edges on met2
    _, box = ports["VTUNE"]
    d.label(cell, "VTUNE", "m2", d.rect(cell, "m2", left, box[1], box[2], box[3]))
    _, box = ports["NBIAS"]
    d.label(cell, "NBIAS", "m2", d.rect(cell, "m2", box[0], box[1], EDGE, box[3]))

    # IREF crosses the trim lines on met3
    _, box = ports["IREF"]
    y = (box[1] + box[3]) / 2
    d.rect(cell, "m2", IREF_HOPS[1], box[1], box[2], box[3])
    d.rect(cell, "m3", IREF_HOPS[0] - 0.25, y - 0.25, IREF_HOPS[1] + 0.25, y + 0.25)
    for x in IREF_HOPS:
        hop(cell, x, y)
    d.label(cell, "IREF", "m2", d.rect(cell, "m2", left, box[1], IREF_HOPS[0], box[3]))

    # trim lines from their filters up to the tail
    for name, x in FAN.items():
        d.label(cell, name, "m2", filters[name][1])
        _, out = filters[name + "_CORE"]
        _, box = ports[name]
        y = (out[1] + out[3]) / 2
        d.rect(cell, "m3", out[0], out[1], x + 0.25, out[3])
        hop(cell, x, y)
        d.rect(cell, "m2", x - 0.15, y, x + 0.15, box[3])
        d.rect(cell, "m2", x - 0.15, box[1], box[2], box[3])

    # code lines down to the bottom edge
    for name in ("B4", "B3", "B2", "B1", "B0"):
        _, box = ports[name]
        d.label(cell, name, "m2", d.rect(cell, "m2", box[0], BOTTOM, box[2], box[3]))

    # filtered EN down the left side to the m3 under the bank, which takes it to the bank's EN and
    # up the right side on m4 to the tail's
    d.label(cell, "EN", "m2", filters["EN"][1])
    _, out = filters["EN_CORE"]
    d.rect(cell, "m3", out[0], out[1], EN_DROP[1], out[3])
    d.rect(cell, "m3", EN_DROP[0], EN_RUN[0], EN_DROP[1], out[3])
    _, box = tail_en(parts)
    middle = (box[1] + box[3]) / 2
    landing = (EN_RISER[0], middle - 0.6, EN_RISER[1], middle + 0.6)
    d.rect(cell, "m2", box[0], box[1], EN_RISER[1], box[3])
    d.via_stack(cell, landing, "m2", "m4")
    d.rect(cell, "m4", EN_RISER[0], EN_RUN[0], EN_RISER[1], landing[3])
    d.via_stack(cell, (EN_RISER[0], EN_RUN[0], EN_RISER[1], EN_RUN[1]), "m3", "m4")
    _, box = bank_en(parts)
    d.rect(cell, "m3", EN_DROP[0], EN_RUN[0], EN_RISER[1], EN_RUN[1])
    d.rect(cell, "m2", box[0], EN_RUN[0], box[2], box[3])
    d.via_stack(cell, (box[0] - 0.6, EN_RUN[0], box[2] + 0.6, EN_RUN[1]), "m2", "m3")

    # the filters' VSS over to the strap
    _, strip = filters["VSS"]
    y = (strip[1] + strip[3]) / 2
    d.rect(cell, "m4", strip[0], y - 1.0, -STRAP[0], y + 1.0)
    d.cut_array(cell, "via3", (-STRAP[1] + 0.2, y - 0.8, -STRAP[0] - 0.2, y + 0.8), 0.2, 0.2)


def layer_of(flat, layer):
    number, kind = d.LAYERS[layer]
    return [shape for shape in flat.polygons if (shape.layer, shape.datatype) == (number, kind)]


def cuts(cell, cut, areas, pitch):
    """Square cuts of the kit's size on a grid inside each of areas; returns the areas that got one."""
    size = next(entry[1] for entry in d.CUTS if entry[0] == cut)

    def grid(low, high):
        if high - low < size:
            return []
        count = math.floor((high - low - size) / pitch) + 1
        start = low + (high - low - size - (count - 1) * pitch) / 2
        return [d.snap(start + i * pitch) for i in range(count)]

    reached = []
    for area in areas:
        (x0, y0), (x1, y1) = area.bounding_box()
        count = 0
        for x in grid(x0, x1):
            for y in grid(y0, y1):
                corners = [(x, y), (x + size, y), (x, y + size), (x + size, y + size)]
                if all(gdstk.inside(corners, [area])):
                    d.rect(cell, cut, x, y, x + size, y + size)
                    count += 1
        if count:
            reached.append(area)
    return reached


def screen(cell, parts, straps):
    _, _, ports, dy = next(part for part in parts if part[0] == tail.NAME)
    flat = cell.copy(NAME + "_flat").flatten()

    # the delay MIMs' top plates are VSS, so the met4 screen joins them
    joined = [gdstk.rectangle((x, dy + tail.MIM_Y), (x + size, dy + tail.MIM_Y + size))
              for x, size in ((tail.CDLY_X, tail.CDLY), (tail.CDLYB_X, tail.CDLYB))]
    capms = layer_of(flat, "capm")
    drawn = {}
    for metal, capm_space in (("m3", 1.34), ("m4", 0.1)):
        regions = [gdstk.rectangle((x0, y0 + dy), (x1, y1 + dy)) for name, (x0, y0, x1, y1) in SCREEN if name == metal]
        others, near = layer_of(flat, metal), capms
        if metal == "m4":
            others = [shape for shape in others if not gdstk.boolean(shape, joined, "and")]
            near = [shape for shape in capms if not gdstk.boolean(shape, joined, "and")]
        keepout = gdstk.offset(others, SCREEN_SPACE, use_union=True) + gdstk.offset(near, capm_space, use_union=True)
        kept = gdstk.boolean(regions, keepout, "not")
        # an opening drops slivers under the least width
        kept = gdstk.offset(gdstk.offset(kept, -0.2), 0.2, use_union=True)
        drawn[metal] = [shape for shape in kept if shape.area() > 1.0]
        number, kind = d.LAYERS[metal]
        for shape in drawn[metal]:
            shape.layer, shape.datatype = number, kind
            cell.add(shape)

    # ties: met3 onto the tail's VSS rail and met4 onto the VSS strap, then each piece to a tied one
    _, rail = ports["VSS"]
    band = gdstk.rectangle((rail[0], rail[1] + 0.2), (rail[2], rail[3] - 0.2))
    strap = gdstk.rectangle(straps[0][:2], straps[0][2:])
    grounded = [shape for shape in drawn["m4"] if gdstk.boolean(shape, joined, "and")]
    for metal, cut, base in (("m3", "via2", band), ("m4", "via3", strap)):
        for shape in drawn[metal]:
            if cuts(cell, cut, gdstk.offset(gdstk.boolean(shape, base, "and"), -0.1), 1.0):
                grounded.append(shape)
    pieces = drawn["m3"] + drawn["m4"]
    while True:
        added = False
        for shape in [shape for shape in pieces if shape not in grounded]:
            other = [piece for piece in grounded if piece.layer != shape.layer]
            if cuts(cell, "via3", gdstk.offset(gdstk.boolean(shape, other, "and"), -0.1), 2.0):
                grounded.append(shape)
                added = True
        if not added:
            break
    for shape in pieces:
        if shape not in grounded:
            raise ValueError(f"the screen piece at {shape.bounding_box()} reaches no VSS")


def bank_en(parts):
    return next(ports["EN"] for name, _, ports, _ in parts if name == bank.NAME)


def tail_en(parts):
    return next(ports["EN"] for name, _, ports, _ in parts if name == tail.NAME)


def draw(lib=None):
    if lib is None:
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = lib.new_cell(NAME)
    parts = stack()
    for _, part, _, dy in parts:
        lib.add(part, *part.dependencies(True))
        cell.add(gdstk.Reference(part, (0, dy)))
    top = max(box[3] for _, _, ports, _ in parts for _, box in ports.values())
    spine(cell, parts, top)
    straps = supplies(cell, parts, top)
    signals(cell, parts, place_inputs(cell, lib, parts))
    screen(cell, parts, straps)
    return cell, parts


def main():
    _, parts = d.write(draw, "build/gds/vco_core.gds")
    for upper, lower, length in segments(parts):
        print(f"  spine {upper} to {lower}: l = {length}")


if __name__ == "__main__":
    main()

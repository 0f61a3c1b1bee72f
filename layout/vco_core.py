"""vco_core drawn with gdstk from its four parts, in um, about the differential axis x = 0.

    python3 -m layout.vco_core build/gds/vco_core.gds

Bottom to top: the bank, the tail mirror, the pair on top of it, and the varactors with the fixed
MIMs, whose top edge carries the coil's two terminals on met5. The tank spine is a met5 rail a side
over the whole column; between the parts' tap pads it lies under the met5 resistor marker, so that
extraction gives its resistance as res_generic_m5 devices, the same as the schematic's rspine
lines. VSS and VDD are met3 straps up the left and right sides.
"""

import re

import gdstk

from layout import bank, devices as d, pair, tail, varactor

NAME = "vco_core"
RAIL = (6.0, 82.0)           # |x| of each met5 rail: TANKP at x < 0
STRAP = (86.0, 90.0)         # |x| of the VSS strap (left) and the VDD strap (right)
EDGE = 92.0
BOTTOM = -6.0
TAIL_GAP = 3.0               # the tail's MIM plates come within 0.5 um of its lower edge
VARACTOR_GAP = 3.0
EN_RISER = (90.6, 91.8)      # m4 from the tail's EN down to the bank's
EN_RUN = (-4.5, -3.3)        # y of the m3 under the bank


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
    d.label(cell, "VSS", "m3", d.rect(cell, "m3", left[0], 0.0, left[1], top))
    d.label(cell, "VDD", "m3", d.rect(cell, "m3", right[0], 0.0, right[1], top))
    for _, _, ports, _ in parts:
        for net, (x0, x1) in (("VSS", left), ("VDD", right)):
            _, box = ports[net]
            reach = (x0, box[1], box[0], box[3]) if net == "VSS" else (box[2], box[1], x1, box[3])
            d.rect(cell, "m1", *reach)
            d.via_stack(cell, (x0, box[1], x1, box[3]), "m1", "m3")


def signals(cell, parts):
    ports = {name: port for _, _, part, _ in parts for name, port in part.items()}

    # out to the left and right edges on met2
    for name in ("VTUNE", "IREF", "T3", "T2", "T1", "T0", "NBIAS"):
        _, box = ports[name]
        if box[0] < 0:
            d.label(cell, name, "m2", d.rect(cell, "m2", -EDGE, box[1], box[2], box[3]))
        else:
            d.label(cell, name, "m2", d.rect(cell, "m2", box[0], box[1], EDGE, box[3]))

    # code lines down to the bottom edge
    for name in ("B4", "B3", "B2", "B1", "B0", "EN"):
        _, box = ports[name] if name != "EN" else bank_en(parts)
        d.label(cell, name, "m2", d.rect(cell, "m2", box[0], BOTTOM, box[2], box[3]))

    # the tail's EN to the bank's: m2 out, m4 down the right side, m3 under the bank
    _, box = tail_en(parts)
    middle = (box[1] + box[3]) / 2
    landing = (EN_RISER[0], middle - 0.6, EN_RISER[1], middle + 0.6)
    d.rect(cell, "m2", box[0], box[1], EN_RISER[1], box[3])
    d.via_stack(cell, landing, "m2", "m4")
    d.rect(cell, "m4", EN_RISER[0], EN_RUN[0], EN_RISER[1], landing[3])
    d.via_stack(cell, (EN_RISER[0], EN_RUN[0], EN_RISER[1], EN_RUN[1]), "m3", "m4")
    _, box = bank_en(parts)
    d.rect(cell, "m3", box[0] - 0.6, EN_RUN[0], EN_RISER[1], EN_RUN[1])
    d.via_stack(cell, (box[0] - 0.6, EN_RUN[0], box[2] + 0.6, EN_RUN[1]), "m2", "m3")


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
    supplies(cell, parts, top)
    signals(cell, parts)
    return cell, parts


def main():
    _, parts = d.write(draw, "build/gds/vco_core.gds")
    for upper, lower, length in segments(parts):
        print(f"  spine {upper} to {lower}: l = {length}")


if __name__ == "__main__":
    main()

"""SKY130 devices drawn with gdstk, one small function per kind, in um.

Layer numbers are the kit's (libs.tech/klayout/tech/sky130A.lyp and the cifinput section of
libs.tech/magic/sky130A.tech); rule values are those of the KLayout deck sky130A_mr.drc and of
Magic's full rules, whichever is larger. Every function draws into a gdstk cell and returns the
rectangles that a caller connects to, as (x0, y0, x1, y1).
"""

import math
import pathlib
import sys

import gdstk

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "via4": (71, 44),
    "m5": (72, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20),
    "rpm": (86, 20), "polyres": (66, 13), "capm": (89, 44), "m4res": (71, 13), "m5res": (72, 13),
}
# label and pin purposes of each routing layer
TEXT = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5), "m5": (72, 5)}
PIN = {"li": (67, 16), "m1": (68, 16), "m2": (69, 16), "m3": (70, 16), "m4": (71, 16), "m5": (72, 16)}

GRID = 0.005
METALS = ["li", "m1", "m2", "m3", "m4", "m5"]
# cut between METALS[i] and METALS[i + 1]: name, size, spacing, enclosure below, enclosure above
CUTS = [
    ("mcon", 0.17, 0.19, 0.0, 0.06),
    ("via1", 0.15, 0.17, 0.085, 0.085),
    ("via2", 0.20, 0.20, 0.085, 0.085),
    ("via3", 0.20, 0.20, 0.09, 0.09),
    ("via4", 0.80, 0.80, 0.19, 0.31),
]
# minimum width of each metal
WIDTH = {"li": 0.17, "m1": 0.14, "m2": 0.14, "m3": 0.30, "m4": 0.30, "m5": 1.60}

# implant, threshold layer, least finger width and length: the lvt nfet has no model under
# w = 0.42, and Magic wants l >= 0.35 on an lvt pfet (poly.1b)
MOSFETS = {
    "nfet_01v8": ("nsdm", None, 0.42, 0.15), "nfet_01v8_lvt": ("nsdm", "lvtn", 0.42, 0.15),
    "pfet_01v8": ("psdm", None, 0.42, 0.15), "pfet_01v8_lvt": ("psdm", "lvtn", 0.42, 0.35),
}
SD = 0.29            # source or drain strip between two gates (poly.7 0.25, licon 0.17 + 2 x 0.055 to gate)
LICON = 0.17
LICON_PITCH = 0.34
HEAD = 0.24          # poly contact of a gate head from the diffusion edge (Magic licon.9 + psdm.5a 0.235)
HEAD_PITCH = 0.48    # one head level to the next: poly 0.27 + poly spacing 0.21
ENDCAP = 0.13        # poly.8


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    """One rectangle on a layer name of LAYERS, TEXT or PIN ('m1.pin'); returns its box."""
    box = (snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    if box[0] == box[2] or box[1] == box[3]:
        raise ValueError(f"empty rectangle on {layer}: {box}")
    name, _, purpose = layer.partition(".")
    number, kind = (PIN if purpose == "pin" else TEXT if purpose == "text" else LAYERS)[name]
    cell.add(gdstk.rectangle(box[:2], box[2:], layer=number, datatype=kind))
    return box


def label(cell, name, layer, box):
    """A port: a pin shape over box on a metal and its name as text at the centre."""
    rect(cell, layer + ".pin", *box)
    number, kind = TEXT[layer]
    cell.add(gdstk.Label(name, ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2), layer=number, texttype=kind))
    return layer, box


def cut_array(cell, cut, box, size, space):
    """As many square cuts as fit in box at the given spacing, centred; returns how many."""
    pitch = size + space
    counts = [max(0, math.floor((box[2 + i] - box[i] - size) / pitch + 1e-9) + 1) for i in (0, 1)]
    if min(counts) < 1 or box[2] - box[0] < size - 1e-9 or box[3] - box[1] < size - 1e-9:
        raise ValueError(f"no {cut} fits in {box}")
    starts = [snap((box[i] + box[2 + i] - (counts[i] - 1) * pitch - size) / 2) for i in (0, 1)]
    for i in range(counts[0]):
        for j in range(counts[1]):
            x, y = starts[0] + i * pitch, starts[1] + j * pitch
            rect(cell, cut, x, y, x + size, y + size)
    return counts[0] * counts[1]


def via_stack(cell, box, bottom, top, pitch=None):
    """Metal on every layer from bottom to top over box, and cut arrays between them.

    bottom and top are names in METALS. The cuts of each level keep both enclosures inside box;
    pitch (um) spreads them out where fewer are enough. Returns box.
    """
    low, high = METALS.index(bottom), METALS.index(top)
    if low >= high:
        raise ValueError(f"a via stack goes up from {bottom} to {top}")
    for metal in METALS[low:high + 1]:
        rect(cell, metal, *box)
    for level in range(low, high):
        cut, size, space, below, above = CUTS[level]
        margin = max(below, above)
        inner = (box[0] + margin, box[1] + margin, box[2] - margin, box[3] - margin)
        cut_array(cell, cut, inner, size, max(space, (pitch or 0) - size))
    return box


def mosfet(cell, kind, x, y, w, l, strips, gates, well=0.2, lone=()):
    """A row of fingers: one diffusion of height w from (x, y), vertical gates of length l.

    strips: the net of each source/drain strip, left to right (one more than gates).
    gates: (net, side, level) for each gate: its contact head lies above the diffusion (side +1) or
    below it (side -1), level 0 nearest. Two neighbouring gates with the same head share one head
    over the strip between them, so gates come in such pairs; a head whose net is that strip's net
    ties the pair to the strip in li (a dummy). Heads of one net, side and level are joined by an li
    bar under an m1 bar; bars of two nets may not overlap.
    well: n-well margin around the diffusion of a pfet (the caller may draw a larger well).
    lone: indices of gates that take a head of their own over the gate itself (a device of one
    finger). Where l is under 0.33 um the head is widened to 0.33, so a short lone gate must not
    have a neighbour whose poly passes its head.

    Returns {"strips": [(net, m1 box)], "bars": {(net, side, level): m1 box}, "diffusion": box,
    "box": extent of poly, diffusion and implants}.
    """
    implant, vt, least_w, least_l = MOSFETS[kind]
    if w < least_w - 1e-9 or l < least_l - 1e-9:
        raise ValueError(f"{kind} takes w >= {least_w} and l >= {least_l}, not w = {w}, l = {l}")
    nf = len(gates)
    if len(strips) != nf + 1:
        raise ValueError(f"{nf} gates need {nf + 1} strips, not {len(strips)}")
    pitch = SD + l
    x1, y1 = x + (nf + 1) * SD + nf * l, y + w
    rect(cell, "diff", x, y, x1, y1)
    box = [x - 0.125, y - 0.125, x1 + 0.125, y1 + 0.125]
    centres = [x + SD / 2 + i * pitch for i in range(nf + 1)]

    # source and drain strips: licon column, li, mcon column, m1
    found = {"strips": [], "bars": {}, "diffusion": (x, y, x1, y1)}
    count = math.floor((w - 0.2 - LICON) / LICON_PITCH) + 1
    first = y + (w - LICON - (count - 1) * LICON_PITCH) / 2
    mcons = math.floor((w - 0.2 - LICON) / 0.36) + 1
    # ct.4: the mcon column stays on the li of the licon column, which is shorter at some widths (w = 4)
    mcons = min(mcons, math.floor(((count - 1) * LICON_PITCH + 0.16) / 0.36 + 1e-9) + 1)
    mfirst = y + (w - LICON - (mcons - 1) * 0.36) / 2
    for net, cx in zip(strips, centres):
        for i in range(count):
            rect(cell, "licon", cx - LICON / 2, first + i * LICON_PITCH, cx + LICON / 2, first + i * LICON_PITCH + LICON)
        rect(cell, "li", cx - LICON / 2, first - 0.08, cx + LICON / 2, first + (count - 1) * LICON_PITCH + LICON + 0.08)
        for i in range(mcons):
            rect(cell, "mcon", cx - 0.085, mfirst + i * 0.36, cx + 0.085, mfirst + i * 0.36 + 0.17)
        found["strips"].append((net, rect(cell, "m1", cx - 0.13, mfirst - 0.06, cx + 0.13, mfirst + (mcons - 1) * 0.36 + 0.23)))

    # gate heads: pairs of gates around a strip
    heads, i = [], 0
    while i < nf:
        if i in lone:
            heads.append((i, 1, gates[i]))
            i += 1
            continue
        if i + 1 >= nf or gates[i] != gates[i + 1] or i + 1 in lone:
            raise ValueError(f"gate {i} ({gates[i]}) has no neighbour with the same head")
        heads.append((i, 2, gates[i]))
        i += 2
    reach = {+1: [y1 + ENDCAP] * nf, -1: [y - ENDCAP] * nf}
    bars = {}
    for i, span, (net, side, level) in heads:
        edge = y1 if side > 0 else y
        near = edge + side * (HEAD + level * HEAD_PITCH)
        c0, c1 = sorted((near, near + side * LICON))
        p0, p1 = c0 - 0.05, c1 + 0.05
        gx0 = x + SD + i * pitch
        if span == 2:
            gx1 = gx0 + 2 * l + SD
            cx = centres[i + 1]
        else:
            # licon.8a: 0.08 of poly around the contact across a short gate
            cx = gx0 + l / 2
            gx0, gx1 = cx - max(l, LICON + 0.16) / 2, cx + max(l, LICON + 0.16) / 2
        rect(cell, "poly", gx0, p0, gx1, p1)
        for g in range(i, i + span):
            reach[side][g] = p1 if side > 0 else p0
        rect(cell, "licon", cx - LICON / 2, c0, cx + LICON / 2, c1)
        if span == 2 and net == strips[i + 1]:
            # a dummy pair tied to its middle strip in li
            lo, hi = (y1 - 0.5, c1 + 0.08) if side > 0 else (c0 - 0.08, y + 0.5)
            rect(cell, "li", cx - LICON / 2, lo, cx + LICON / 2, hi)
            continue
        bars.setdefault((net, side, level), []).append((cx, c0, c1))
        box[1], box[3] = min(box[1], p0 - 0.1), max(box[3], p1 + 0.1)
    for g in range(nf):
        gx = x + SD + g * pitch
        rect(cell, "poly", gx, reach[-1][g], gx + l, reach[+1][g])
        box[1], box[3] = min(box[1], reach[-1][g]), max(box[3], reach[+1][g])

    # npc over every poly contact (licon.15 0.1, npc.4 0.09 from the gate)
    for side in (+1, -1):
        levels = [level for _, _, (_, s, level) in heads if s == side]
        if levels:
            edge = y1 if side > 0 else y
            far = edge + side * (HEAD + max(levels) * HEAD_PITCH + LICON + 0.1)
            rect(cell, "npc", x - 0.1, edge + side * (HEAD - 0.1), x1 + 0.1, far)

    taken = {}
    for key, spots in bars.items():
        net, side, level = key
        lo, hi = min(s[0] for s in spots), max(s[0] for s in spots)
        c0, c1 = spots[0][1], spots[0][2]
        span = (lo - LICON / 2 - 0.08, hi + LICON / 2 + 0.08)
        if span[1] - span[0] < 0.4:    # m1.6: 0.083 um2 of m1 on a bar 0.23 um high
            span = ((lo + hi) / 2 - 0.2, (lo + hi) / 2 + 0.2)
        for other, (net2, o0, o1) in taken.items():
            if other[1:] == (side, level) and span[0] < o1 + 0.3 and o0 < span[1] + 0.3:
                raise ValueError(f"gate bars of {net} and {net2} overlap on side {side}, level {level}")
        taken[key] = (net, *span)
        rect(cell, "li", span[0], c0, span[1], c1)
        for cx, _, _ in spots:
            rect(cell, "mcon", cx - 0.085, c0, cx + 0.085, c1)
        found["bars"][key] = rect(cell, "m1", span[0], c0 - 0.03, span[1], c1 + 0.03)

    # implants, threshold layer and well
    rect(cell, implant, *box)
    if vt:
        rect(cell, vt, x - 0.18, y - 0.18, x1 + 0.18, y1 + 0.18)
    if implant == "psdm":
        rect(cell, "nwell", x - well, y - well, x1 + well, y1 + well)
    found["box"] = tuple(snap(v) for v in box)
    return found


def tap(cell, kind, box, ring=0.0):
    """A contacted tap: 'p' (substrate, p+ in psdm) or 'n' (n-well, n+ in nsdm inside n-well).

    box is the outer edge of the tap diffusion; ring > 0 draws a ring of that width instead of a
    filled strip (an n-tap ring's well fills the box). Every side gets licons under li, mcons and
    m1 of the side's width. Returns the m1 boxes.
    """
    if kind not in ("n", "p"):
        raise ValueError(f"a tap is 'n' or 'p', not {kind!r}")
    x0, y0, x1, y1 = box
    sides = [box] if ring <= 0 else [
        (x0, y0, x1, y0 + ring), (x0, y1 - ring, x1, y1),
        (x0, y0 + ring, x0 + ring, y1 - ring), (x1 - ring, y0 + ring, x1, y1 - ring)]
    metal = []
    for part in sides:
        rect(cell, "tap", *part)
        inner = (part[0] + 0.12, part[1] + 0.12, part[2] - 0.12, part[3] - 0.12)
        cut_array(cell, "licon", inner, LICON, LICON)
        rect(cell, "li", *part)
        cut_array(cell, "mcon", (part[0] + 0.06, part[1] + 0.06, part[2] - 0.06, part[3] - 0.06), 0.17, 0.19)
        metal.append(rect(cell, "m1", *part))
    # the implant follows the tap, 0.125 beyond it; the well of an n-tap covers the whole box
    for part in sides:
        rect(cell, "nsdm" if kind == "n" else "psdm", part[0] - 0.125, part[1] - 0.125, part[2] + 0.125, part[3] + 0.125)
    if kind == "n":
        rect(cell, "nwell", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)
    return metal


def mim(cell, x, y, w, l, pitch=1.0):
    """cap_mim_m3_1 of w x l from (x, y): capm over a met3 bottom plate, the top plate reached by a
    via3 array (at pitch) from met4. Returns {"top": met4 box, "bottom": met3 box}."""
    if min(w, l) < 1.0:
        raise ValueError("capm is at least 1 um wide")
    rect(cell, "capm", x, y, x + w, y + l)
    bottom = rect(cell, "m3", x - 0.14, y - 0.14, x + w + 0.14, y + l + 0.14)
    inner = (x + 0.14, y + 0.14, x + w - 0.14, y + l - 0.14)
    cut_array(cell, "via3", inner, 0.2, max(0.2, pitch - 0.2))
    top = rect(cell, "m4", x + 0.05, y + 0.05, x + w - 0.05, y + l - 0.05)
    return {"top": top, "bottom": bottom}


def res_high_po(cell, x, y, w, l, segments=1, space=1.0, horizontal=False):
    """res_high_po of width w (0.35 or 1.41) and total body length l; (x, y) is the lower left
    corner of the first segment's body, which runs up (or to the right when horizontal).

    A long one is split into equal straight segments side by side, space um between bodies,
    joined alternately at the far and the near end by met1; LVS merges them in series. Each end
    has 0.19 x 2.0 um licon slots under li, and mcons to an m1 pad. Returns {"a": m1 pad at the
    first segment's near end, "b": m1 pad at the free end of the last segment}.
    """
    if w not in (0.35, 0.69, 1.41, 2.85, 5.73):
        raise ValueError(f"res_high_po has no width {w}")

    def r(layer, u0, v0, u1, v1):
        """A rectangle across (u) and along (v) the body."""
        if horizontal:
            return rect(cell, layer, x + v0, y + u0, x + v1, y + u1)
        return rect(cell, layer, x + u0, y + v0, x + u1, y + v1)

    length = snap(l / segments)
    head = 2.2           # Magic: the contact end reaches 2.16 um past the body
    # slots side by side keep 0.51 um between their long edges (licon.2c)
    columns = max(1, math.floor((w - 0.16 + 0.51) / (0.19 + 0.51)))
    pads = []
    for n in range(segments):
        u = n * (w + space)
        r("poly", u, -head, u + w, length + head)
        r("polyres", u, 0, u + w, length)
        for lo, hi in ((-head, 0), (length, length + head)):
            slot0 = u + (w - columns * 0.19 - (columns - 1) * 0.51) / 2
            c0, c1 = (lo + 0.08, lo + 2.08) if lo < 0 else (hi - 2.08, hi - 0.08)
            for c in range(columns):
                r("licon", slot0 + c * 0.7, c0, slot0 + c * 0.7 + 0.19, c1)
            r("li", u, c0 - 0.08, u + w, c1 + 0.08)
            count = math.floor((c1 - c0 - 0.17) / 0.36) + 1
            m0 = (c0 + c1 - 0.17 - (count - 1) * 0.36) / 2
            for k in range(count):
                r("mcon", u + w / 2 - 0.085, m0 + k * 0.36, u + w / 2 + 0.085, m0 + k * 0.36 + 0.17)
            half = max(0.145, w / 2)
            pads.append((u + w / 2 - half, m0 - 0.06, u + w / 2 + half, m0 + (count - 1) * 0.36 + 0.23))
    boxes = [r("m1", *pad) for pad in pads]
    # joins: segment n and n + 1 at the far end for even n, at the near end for odd n
    for n in range(segments - 1):
        far = 1 if n % 2 == 0 else 0
        a, b = pads[2 * n + far], pads[2 * (n + 1) + far]
        r("m1", a[0], a[1], b[2], a[3])
    across = segments * w + (segments - 1) * space
    grow = max(0.2, (1.27 - across) / 2)   # rpm.3 enclosure, rpm.1a width
    r("rpm", -grow, -head - 0.2, across + grow, length + head + 0.2)
    r("psdm", -0.11, -head - 0.11, across + 0.11, length + head + 0.11)
    r("npc", -0.095, -head - 0.095, across + 0.095, length + head + 0.095)
    return {"a": boxes[0], "b": boxes[-1] if segments % 2 else boxes[-2]}


def metal_res(cell, layer, x, y, w, l, lead=1.0):
    """res_generic_m4 or _m5: a horizontal strip of w on 'm4' or 'm5', with the res marker over
    length l from x + lead, and a lead of metal at each end. Returns {"a": left lead, "b": right lead}."""
    if layer not in ("m4", "m5"):
        raise ValueError(f"metal resistors are drawn on m4 or m5, not {layer}")
    if w < WIDTH[layer]:
        raise ValueError(f"{layer} is at least {WIDTH[layer]} um wide")
    rect(cell, layer, x, y, x + 2 * lead + l, y + w)
    rect(cell, layer + "res", x + lead, y, x + lead + l, y + w)
    return {"a": (snap(x), snap(y), snap(x + lead), snap(y + w)),
            "b": (snap(x + lead + l), snap(y), snap(x + 2 * lead + l), snap(y + w))}


def write(draw, default):
    """Draw a cell into a new library and write it to the path on the command line (or default).

    Prints the cell's extent and returns what draw returns: (cell, its ports or parts).
    """
    path = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else default)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell, found = draw(lib)
    path.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(path)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"wrote {path}: {cell.name} from ({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f})")
    return cell, found

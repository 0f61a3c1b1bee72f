"""vco_tail of circuits/vco_tail.spice drawn with gdstk, about the differential axis x = 0, in um.

    python3 -m layout.tail build/gds/vco_tail.gds

The lower part holds the trim channels at the left, the mirror array on the axis under the tail
filter, and the enable, bypass, boost and bias devices at the right, between the VSS and VDD rails.
Above the VDD rail lie the mirror gate filter (xfilter at the left, xcfilter on the axis) under a
sheet of met2 at VSS, and at the right the two delay MIMs, each over its own delay line.
"""


import gdstk

from layout import devices as d

NAME = "vco_tail"
EDGE = 84.0
HEIGHT = 55.5
VSS_RAIL = (0.0, 1.2)
VDD_RAIL = (25.5, 26.7)

# mirror array: 19 two-finger units a row, bottom row first, X a dummy unit. Every device has its
# centroid on the centre unit, which is the diode's.
UNIT_W, UNIT_L = 4.0, 0.5
PITCH = d.SD + UNIT_L
ROWS_Y = (1.95, 10.3, 18.65)
PATTERN = (
    "X  L2 F  L3 F  L3 F  L3 X  L1 L2 F  X  L0 L3 D  L2 L3 F",
    "L3 L1 X  X  F  L3 F  L2 L3 D  L3 L2 F  L3 F  F  X  L1 L3",
    "F  L3 L2 D  L3 L0 F  F  L2 L1 X  L3 X  L3 F  L3 F  L2 X",
)
UNITS = {"D": ("DIODE", "IREF"), "F": ("TAIL", "MIRROR"), "L0": ("TAIL", "GATE0"), "L1": ("TAIL", "GATE1"),
         "L2": ("TAIL", "GATE2"), "L3": ("TAIL", "GATE3"), "X": ("VSS", "VSS")}
# the diode units take their heads below the row, so that IREF and MIRROR each have a bar of their own
LEVELS = {"MIRROR": 0, "GATE3": 1, "GATE2": 2, "GATE1": 3, "GATE0": 4}
RAIL_BELOW = (1.75, 0.75)        # a row's rail, below its diffusion
BANDS = {"DIODE": (0.25, 0.95), "TAIL": (2.25, 3.75)}

# columns beside the array
TAIL_COLUMN = (17.6, 19.6)       # |x|, on met3
GATE_COLUMNS = {"IREF": -20.3, "GATE3": -21.1, "GATE2": -21.9, "GATE1": -22.7, "GATE0": -23.5}
DIODE_COLUMN = (20.2, 21.0)
MIRROR_COLUMN = (21.6, 22.4)
VSS_COLUMNS = ((-25.3, -24.5), (23.0, 23.8))
IREF_RISER = 24.4
IREF_HOP = (22.7, IREF_RISER)    # row 0's IREF run steps down to met1 over the VSS column
MIRROR_LOW = 3.0
STRAP_VIA = 18.5                 # the left VSS column's via2 up to the sheet's strap

# small devices: nmos tops and pmos bottoms, met3 tracks between them
NMOS_TOP = 7.0
PMOS_BOTTOM = 19.3
TRACKS = tuple(9.2 + 0.9 * i for i in range(9))
ABOVE = tuple(NMOS_TOP + d.HEAD + level * d.HEAD_PITCH + d.LICON / 2 for level in range(3))
BELOW = tuple(PMOS_BOTTOM - d.HEAD - level * d.HEAD_PITCH - d.LICON / 2 for level in range(2))

# trim channels, T3 outermost
CHANNELS = (-80.0, -70.0, -60.0, -50.0)
LEFT_TRACKS = {"IREF": 0, "T3": 1, "T2": 2, "T1": 3, "T0": 4, "GATE3": 5, "GATE2": 6, "GATE1": 7, "GATE0": 8}
NWELL_LEFT = (-83.6, -44.0)

# right side
RIGHT_TRACKS = {"IREF": 0, "BYPASS": 1, "VBN": 2, "BOOSTOFF": 3, "BYPASSB": 5, "NBIAS": 8}
NWELL_RIGHT = (28.0, 83.6)
ISLAND = (24.6, 26.7)           # the bypass pmos's own n-well, on IREF
ENSLOW_X = 32.9                  # the ENSLOW and ENBOOST lines, up to their MIMs' plates
BYPASSP_GATE = 24.9
BYPASS_INVERTER = 74.0
ENBOOST_X = 68.1
EN_X = 37.4                      # EN and VBN cross the VDD rail on met1 under its met2
VBN_X = 38.745
MIRROR_X = -8.0                  # MIRROR up from the array to xcfilter
# IREF and MIRROR cross the rail on met2 under its met1, because the array's gate bars run just below it
CROSSINGS = {"m1": (EN_X, VBN_X), "m2": (GATE_COLUMNS["IREF"], MIRROR_X)}
COVER = (21.4, 23.7)             # met3 at VSS over the MIRROR column
VBNTOP_BAND = (21.0, 22.0)
ENSLOW_VIA = 17.6                # the via2 of each slow line onto its MIM's plate reach

# tail filter over the array, the tail bus above it
CTAIL = 32.0
CTAIL_Y = 0.6
TAIL_BUS = (34.0, 35.0)

# upper band
VBN_RUN = 27.2                   # VBN along the band on met2, to its riser on the axis
VBN_RISER = (3.0, 4.0)
VBN_STACK = 35.45
EN_RUN = 27.9
CDLY, CDLYB = 26.0, 14.0
# both MIMs lie above the n-well and beside xcfilter, so that no capm edge crosses a well or diffusion
CDLY_X, CDLYB_X, MIM_Y = 31.5, 66.5, 27.2
DELAY_Y = 28.6
XDLY_X, XDLYB_X = 37.6, 66.4     # body starts: xdly's far end and xdlyb's near end lie beyond their MIMs
CFILTER_Y = 37.8
FILTER = (1288.0, 28, 0.5)       # length, segments, space between bodies
FILTER_END = -34.1               # body ends next to xcfilter; the bodies run to the left
FILTER_Y = 27.6
SHEET_LOW = 27.05


def point_via(cell, x, y, bottom, top, half=0.25):
    """A via stack of one cut a level, centred on (x, y)."""
    return d.via_stack(cell, (x - half, y - half, x + half, y + half), bottom, top)


def via1(cell, x, y):
    """One via1 with pads of 0.32 um on met1 and met2."""
    d.rect(cell, "m1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    d.rect(cell, "m2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    d.rect(cell, "via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def via2(cell, x, y):
    """One via2 with a pad of 0.4 um on met2 and of 0.5 um on met3 (m3.6 area)."""
    d.rect(cell, "m2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    d.rect(cell, "m3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    d.rect(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def jog(cell, strip, x, y):
    """Met1 from a source or drain strip across to a via1 at (x, y)."""
    d.rect(cell, "m1", min(x, strip[0]), y - 0.16, max(x, strip[2]), y + 0.16)
    via1(cell, x, y)


def bar_to(cell, bar, x):
    """A gate bar run along its level to a via1 at x."""
    d.rect(cell, "m1", min(x - 0.16, bar[0]), bar[1], max(x + 0.16, bar[2]), bar[3])
    via1(cell, x, mid(bar))


def vertical(cell, x, y0, y1):
    """A met2 line 0.3 um wide from y0 to y1."""
    return d.rect(cell, "m2", x - 0.15, min(y0, y1) - 0.16, x + 0.15, max(y0, y1) + 0.16)


def track(cell, y, x0, x1):
    """A met3 line 0.4 um high from x0 to x1, with via2 down to met2 at each end."""
    d.rect(cell, "m3", min(x0, x1) - 0.25, y - 0.2, max(x0, x1) + 0.25, y + 0.2)
    for x in (x0, x1):
        via2(cell, x, y)


def band(cell, strips, net, y0, y1, x0=None, x1=None):
    """A met2 band from y0 to y1 over the strips of net, with via1 columns onto them."""
    boxes = [box for strip_net, box in strips if strip_net == net]
    d.rect(cell, "m2", boxes[0][0] if x0 is None else x0, y0, boxes[-1][2] if x1 is None else x1, y1)
    for box in boxes:
        inner = (box[0] + 0.055, max(y0, box[1]) + 0.085, box[2] - 0.055, min(y1, box[3]) - 0.085)
        d.cut_array(cell, "via1", inner, 0.15, 0.17)


def strip_of(found, net):
    """The met1 box of a device's first strip of net."""
    return next(box for strip_net, box in found["strips"] if strip_net == net)


def mid(box):
    return (box[1] + box[3]) / 2


def centre(box):
    return (box[0] + box[2]) / 2


def to_rail(cell, found, net, y):
    """Every strip of net run on met1 to a rail edge at y."""
    for strip_net, box in found["strips"]:
        if strip_net == net:
            d.rect(cell, "m1", box[0], min(y, box[1]), box[2], max(y, box[3]))


def nmos(cell, kind, x, w, l, strips, gate, level):
    """One finger below the tracks, its head above and its VSS strip down to the main rail."""
    found = d.mosfet(cell, kind, x, NMOS_TOP - w, w, l, strips, [(gate, +1, level)], lone=(0,))
    to_rail(cell, found, "VSS", VSS_RAIL[1] - 0.1)
    return found


def pmos(cell, kind, x, w, l, strips, gate, level):
    """One finger above the tracks, its head below and its VDD strip up to the rail."""
    found = d.mosfet(cell, kind, x, PMOS_BOTTOM, w, l, strips, [(gate, -1, level)], lone=(0,))
    to_rail(cell, found, "VDD", VDD_RAIL[0] + 0.1)
    return found


def gaps(layer="m1"):
    """The x ranges where the VDD rail has no metal on layer, for the lines that cross it there."""
    found = []
    for x in sorted(CROSSINGS[layer]):
        if found and x - 0.5 <= found[-1][1] + 0.6:
            found[-1] = (found[-1][0], x + 0.5)
        else:
            found.append((x - 0.5, x + 0.5))
    return found


def outside_gaps(x0, x1, layer="m1"):
    """The pieces of x0..x1 that miss the rail's gaps on layer."""
    pieces, start = [], x0
    for g0, g1 in gaps(layer):
        if g1 <= start or g0 >= x1:
            continue
        if g0 > start:
            pieces.append((start, g0))
        start = max(start, g1)
    if start < x1:
        pieces.append((start, x1))
    return pieces


def crossing(cell, x, y1):
    """A line up through a gap of the VDD rail on met1, from a via1 below the rail to y1."""
    via1(cell, x, VDD_RAIL[0] - 0.4)
    d.rect(cell, "m1", x - 0.15, VDD_RAIL[0] - 0.56, x + 0.15, y1 + 0.16)


def mirrored_res(cell, end, y, w, l, segments, space):
    """res_high_po drawn by devices.res_high_po and turned over, so that its bodies run to the left
    from x = end and both contact ends of an even count lie at the right."""
    scratch = gdstk.Cell("scratch")
    ends = d.res_high_po(scratch, 0.0, y, w, l, segments=segments, space=space, horizontal=True)
    for polygon in scratch.polygons:
        polygon.mirror((0, 0), (0, 1))
        polygon.translate(end, 0)
        cell.add(polygon)
    return {name: (d.snap(end - box[2]), box[1], d.snap(end - box[0]), box[3]) for name, box in ends.items()}


def mirror(cell):
    """The mirror array with its bands, columns and row rails."""
    rows = []
    for line, y in zip(PATTERN, ROWS_Y):
        strips, gates = ["VSS"] * 3, [("VSS", -1, 0)] * 2
        for unit in line.split():
            drain, gate = UNITS[unit]
            strips += [drain, "VSS"]
            gates += [(gate, -1, 0) if gate in ("VSS", "IREF") else (gate, +1, LEVELS[gate])] * 2
        strips += ["VSS"] * 2
        gates += [("VSS", -1, 0)] * 2
        x0 = -(len(line.split()) + 2) * PITCH - d.SD / 2
        rows.append(d.mosfet(cell, "nfet_01v8", x0, y, UNIT_W, UNIT_L, strips, gates))

    columns = {"TAIL": [(-TAIL_COLUMN[1], -TAIL_COLUMN[0]), TAIL_COLUMN], "DIODE": [DIODE_COLUMN]}
    iref = []
    for r, (row, y) in enumerate(zip(rows, ROWS_Y)):
        # sources down to the row's rail and its substrate tap
        rail = (y - RAIL_BELOW[0], y - RAIL_BELOW[1])
        to_rail(cell, row, "VSS", rail[1] - 0.1)
        if r > 0:
            d.rect(cell, "m1", VSS_COLUMNS[0][0], rail[0], VSS_COLUMNS[1][1], rail[1])
            d.tap(cell, "p", (-16.5, rail[0] + 0.15, 16.5, rail[1] - 0.15))

        # drain bands, tail out at both sides and the diode's at the right
        for net, (b0, b1) in BANDS.items():
            x0, x1 = (-TAIL_COLUMN[1], TAIL_COLUMN[1]) if net == "TAIL" else (None, columns[net][0][1])
            band(cell, row["strips"], net, y + b0, y + b1, x0, x1)
            for c0, c1 in columns[net]:
                d.cut_array(cell, "via2", (c0 + 0.085, y + b0 + 0.085, c1 - 0.085, y + b1 - 0.085), 0.2, 0.2)

        # trim gate bars out to their columns on the left, MIRROR to its column on the right
        for (net, _, _), bar in row["bars"].items():
            if net == "IREF":
                continue
            if net == "MIRROR":
                cx = sum(MIRROR_COLUMN) / 2
                d.rect(cell, "m1", bar[2] - 0.2, bar[1], cx + 0.2, bar[3])
            else:
                cx = GATE_COLUMNS[net]
                d.rect(cell, "m1", cx - 0.2, bar[1], bar[0] + 0.2, bar[3])
            d.rect(cell, "m1", cx - 0.2, mid(bar) - 0.16, cx + 0.2, mid(bar) + 0.16)
            d.cut_array(cell, "via1", (cx - 0.1, bar[1] - 0.05, cx + 0.1, bar[3] + 0.05), 0.15, 0.17)

        # the diode's bar below the row, out to the IREF column on met2
        bar = row["bars"][("IREF", -1, 0)]
        x, y_bar = centre(bar), mid(bar)
        via1(cell, x, y_bar)
        reach = IREF_HOP[0] if r == 0 else x
        d.rect(cell, "m2", GATE_COLUMNS["IREF"] - 0.2, y_bar - 0.16, reach + 0.16, y_bar + 0.16)
        iref.append(y_bar)

    for net, cx in GATE_COLUMNS.items():
        ys = iref if net == "IREF" else [mid(bar) for row in rows for (name, _, _), bar in row["bars"].items()
                                          if name == net]
        top = VDD_RAIL[0] - 0.4 if net == "IREF" else max(ys)
        d.rect(cell, "m2", cx - 0.2, min(ys) - 0.2, cx + 0.2, top + 0.2)
    mirrors = [mid(row["bars"][("MIRROR", 1, 0)]) for row in rows]
    d.rect(cell, "m2", MIRROR_COLUMN[0], MIRROR_LOW, MIRROR_COLUMN[1], max(mirrors) + 0.2)

    # tail straps up to the bus, the diode column over the three rows
    for x0, x1 in columns["TAIL"]:
        d.rect(cell, "m3", x0, ROWS_Y[0] + BANDS["TAIL"][0], x1, TAIL_BUS[1])
    d.rect(cell, "m3", DIODE_COLUMN[0], ROWS_Y[0] + BANDS["DIODE"][0], DIODE_COLUMN[1], ROWS_Y[-1] + BANDS["DIODE"][1])

    # row rails to the main rail; the left column goes on up to the sheet's strap
    for x0, x1 in VSS_COLUMNS:
        top = STRAP_VIA + 0.4 if x0 < 0 else ROWS_Y[-1] - RAIL_BELOW[1]
        d.rect(cell, "m2", x0, VSS_RAIL[0], x1, top)
        for y in ROWS_Y[1:]:
            y -= sum(RAIL_BELOW) / 2
            d.cut_array(cell, "via1", (x0 + 0.1, y - 0.35, x1 - 0.1, y + 0.35), 0.15, 0.17)



def channel(cell, x, k, ports):
    """Trim switch k at x: its inverter, the switch from IREF to GATEk and the off device."""
    t, tb, gate = f"T{k}", f"T{k}B", f"GATE{k}"
    xs = {tb: x + 2.4, t: x + 3.2, "IREF": x + 4.2, gate: x + 7.0}

    # nmos
    xtn = nmos(cell, "nfet_01v8", x + 1.0, 2.6, 0.15, ["VSS", tb], t, 0)
    xsn = nmos(cell, "nfet_01v8_lvt", x + 5.0, 4.0, 0.15, ["IREF", gate], t, 0)
    xoff = nmos(cell, "nfet_01v8", x + 8.0, 0.65, 0.15, [gate, "VSS"], tb, 1)
    jog(cell, strip_of(xtn, tb), xs[tb], NMOS_TOP - 1.3)
    jog(cell, strip_of(xsn, "IREF"), xs["IREF"], NMOS_TOP - 2.0)
    jog(cell, strip_of(xsn, gate), xs[gate], NMOS_TOP - 2.0)
    jog(cell, strip_of(xoff, gate), xs[gate], NMOS_TOP - 0.325)
    bar = xsn["bars"][(t, 1, 0)]
    d.rect(cell, "m1", xtn["bars"][(t, 1, 0)][0], bar[1], bar[2], bar[3])
    via1(cell, xs[t], ABOVE[0])
    bar_to(cell, xoff["bars"][(tb, 1, 1)], xs[tb])

    # pmos
    xtp = pmos(cell, "pfet_01v8", x + 1.0, 5.2, 0.15, ["VDD", tb], t, 0)
    xsp = pmos(cell, "pfet_01v8_lvt", x + 5.0, 4.0, 0.35, ["IREF", gate], tb, 1)
    jog(cell, strip_of(xtp, tb), xs[tb], PMOS_BOTTOM + 2.6)
    jog(cell, strip_of(xsp, "IREF"), xs["IREF"], PMOS_BOTTOM + 2.0)
    jog(cell, strip_of(xsp, gate), xs[gate], PMOS_BOTTOM + 2.0)
    bar_to(cell, xtp["bars"][(t, -1, 0)], xs[t])
    bar_to(cell, xsp["bars"][(tb, -1, 1)], xs[tb])

    # verticals, Tk in from the edge and GATEk out to its column
    bottom = {tb: NMOS_TOP - 1.3, t: ABOVE[0], "IREF": NMOS_TOP - 2.0, gate: NMOS_TOP - 2.0}
    top = {tb: PMOS_BOTTOM + 2.6, t: BELOW[0], "IREF": PMOS_BOTTOM + 2.0, gate: PMOS_BOTTOM + 2.0}
    for net, cx in xs.items():
        vertical(cell, cx, bottom[net], top[net])
    y = TRACKS[LEFT_TRACKS[t]]
    track(cell, y, -EDGE + 0.5, xs[t])
    ports[t] = d.label(cell, t, "m2", d.rect(cell, "m2", -EDGE, y - 0.2, -EDGE + 0.7, y + 0.2))
    track(cell, TRACKS[LEFT_TRACKS[gate]], xs[gate], GATE_COLUMNS[gate])
    via2(cell, xs["IREF"], TRACKS[LEFT_TRACKS["IREF"]])


def left(cell, ports):
    """The four trim channels, their n-well and the IREF port."""
    for k, x in zip((3, 2, 1, 0), CHANNELS):
        channel(cell, x, k, ports)
    y = TRACKS[LEFT_TRACKS["IREF"]]
    track(cell, y, -EDGE + 0.5, GATE_COLUMNS["IREF"])
    ports["IREF"] = d.label(cell, "IREF", "m2", d.rect(cell, "m2", -EDGE, y - 0.2, -EDGE + 0.7, y + 0.2))
    d.rect(cell, "nwell", NWELL_LEFT[0], PMOS_BOTTOM - 1.3, NWELL_LEFT[1], VDD_RAIL[1] + 0.3)
    d.tap(cell, "n", (NWELL_LEFT[0] + 0.4, VDD_RAIL[0] + 0.3, NWELL_LEFT[1] - 0.4, VDD_RAIL[1] - 0.3))


def right(cell, ports):
    """Bypass switches, enable, pair bias, boost and buffer bias devices under the tracks and over
    them."""
    tracks = {net: TRACKS[i] for net, i in RIGHT_TRACKS.items()}

    def gate_line(level, x0, x1, y=None):
        y = ABOVE[level] if y is None else y
        return d.rect(cell, "m1", x0, y - 0.115, x1, y + 0.115)

    def join(lower, upper, net):
        """A drain strip of an nmos and the one of its pmos above it, on one met2 line."""
        x = centre(strip_of(lower, net))
        via1(cell, x, mid(strip_of(lower, net)))
        via1(cell, x, mid(strip_of(upper, net)))
        vertical(cell, x, mid(strip_of(lower, net)), mid(strip_of(upper, net)))
        return x

    def down(x, y, net):
        """A via1 at (x, y) and met2 down or up to the track of net."""
        via1(cell, x, y)
        vertical(cell, x, y, tracks[net])
        via2(cell, x, tracks[net])

    # bypass switches and the MIRROR pull-down, fed from the MIRROR column on met1
    xbypassn = nmos(cell, "nfet_01v8_lvt", 25.3, 5.0, 0.15, ["MIRROR", "IREF"], "BYPASS", 0)
    xoffm = nmos(cell, "nfet_01v8", 27.3, 1.0, 0.15, ["MIRROR", "VSS"], "ENB", 1)
    xoffi = nmos(cell, "nfet_01v8", 29.3, 4.0, 0.15, ["VSS", "IREF"], "ENB", 1)
    xbypassp = pmos(cell, "pfet_01v8_lvt", 25.1, 4.0, 0.35, ["MIRROR", "IREF"], "BYPASSB", 0)
    column = sum(MIRROR_COLUMN) / 2
    low = MIRROR_LOW + 0.5
    via1(cell, column, low)
    d.rect(cell, "m1", column, low - 0.16, strip_of(xbypassn, "MIRROR")[2], low + 0.16)
    stub = strip_of(xoffm, "MIRROR")
    d.rect(cell, "m1", stub[0], low - 0.16, stub[2], stub[1])
    for x in (centre(strip_of(xbypassn, "MIRROR")), centre(stub)):
        via1(cell, x, low)
    d.rect(cell, "m2", centre(strip_of(xbypassn, "MIRROR")), low - 0.16, centre(stub), low + 0.16)
    high = PMOS_BOTTOM + 0.7
    via1(cell, column, high)
    d.rect(cell, "m1", column, high - 0.16, strip_of(xbypassp, "MIRROR")[2], high + 0.16)
    x = centre(strip_of(xbypassn, "IREF"))
    via1(cell, x, NMOS_TOP - 2.0)
    via1(cell, x, PMOS_BOTTOM + 1.7)
    vertical(cell, x, NMOS_TOP - 2.0, PMOS_BOTTOM + 1.7)
    via2(cell, x, tracks["IREF"])
    down(centre(strip_of(xoffi, "IREF")), NMOS_TOP - 2.0, "IREF")
    bar_to(cell, xbypassn["bars"][("BYPASS", 1, 0)], 26.6)
    vertical(cell, 26.6, ABOVE[0], tracks["BYPASS"])
    bar_to(cell, xbypassp["bars"][("BYPASSB", -1, 0)], BYPASSP_GATE)
    vertical(cell, BYPASSP_GATE, BELOW[0], tracks["BYPASSB"])
    via2(cell, BYPASSP_GATE, tracks["BYPASSB"])

    # the bypass pmos's well on IREF, its tap above the device and tied to its IREF strip
    top = PMOS_BOTTOM + 4.0
    d.rect(cell, "nwell", ISLAND[0], PMOS_BOTTOM - 1.3, ISLAND[1], top + 1.3)
    tap = d.tap(cell, "n", (ISLAND[0] + 0.4, top + 0.4, ISLAND[1] - 0.4, top + 0.9))
    strip = strip_of(xbypassp, "IREF")
    d.rect(cell, "m1", strip[0], strip[1], strip[2], tap[0][3])

    # IREF from row 0's diode bar: met1 over the VSS column, then up the riser to its track
    y = ROWS_Y[0] - d.HEAD - d.LICON / 2
    via1(cell, IREF_HOP[0], y)
    via1(cell, IREF_HOP[1], y)
    d.rect(cell, "m1", IREF_HOP[0], y - 0.16, IREF_HOP[1], y + 0.16)
    vertical(cell, IREF_RISER, y, tracks["IREF"])
    via2(cell, IREF_RISER, tracks["IREF"])

    # filter bypass timer: re-arm device and the inverter to BYPASS
    xrearm = nmos(cell, "nfet_01v8", 31.6, 0.42, 0.15, ["VSS", "ENSLOW"], "ENB", 1)
    xbin = nmos(cell, "nfet_01v8", 33.6, 0.65, 0.15, ["VSS", "BYPASS"], "ENSLOW", 2)
    xbip = pmos(cell, "pfet_01v8", 33.6, 1.3, 0.15, ["VDD", "BYPASS"], "ENSLOW", 0)
    jog(cell, strip_of(xrearm, "ENSLOW"), ENSLOW_X, NMOS_TOP - 0.21)
    bar_to(cell, xbin["bars"][("ENSLOW", 1, 2)], ENSLOW_X)
    bar_to(cell, xbip["bars"][("ENSLOW", -1, 0)], ENSLOW_X)
    vertical(cell, ENSLOW_X, NMOS_TOP - 0.21, BELOW[0])
    via2(cell, ENSLOW_X, ENSLOW_VIA)
    track(cell, tracks["BYPASS"], 26.6, join(xbin, xbip, "BYPASS"))

    # enable inverter, ENB along both rows, EN up through the rail
    xenn = nmos(cell, "nfet_01v8", 36.1, 0.65, 0.15, ["VSS", "ENB"], "EN", 0)
    xenp = pmos(cell, "pfet_01v8", 36.1, 1.3, 0.15, ["VDD", "ENB"], "EN", 0)
    enb = join(xenn, xenp, "ENB")
    via1(cell, enb, ABOVE[1])
    via1(cell, enb, BELOW[1])
    bar_to(cell, xenn["bars"][("EN", 1, 0)], EN_X)
    bar_to(cell, xenp["bars"][("EN", -1, 0)], EN_X)
    vertical(cell, EN_X, ABOVE[0], VDD_RAIL[0] - 0.4)
    crossing(cell, EN_X, EN_RUN)
    via1(cell, EN_X, EN_RUN)

    # pair bias divider: enable switch, boost switch, the two resistors and the VBN capacitor
    xoffv = nmos(cell, "nfet_01v8", 38.6, 1.0, 0.15, ["VBN", "VSS"], "ENB", 1)
    xcvbn = d.mosfet(cell, "nfet_01v8", 40.6, NMOS_TOP - 5.0, 5.0, 5.0, ["VSS"] * 3, [("VBN", +1, 0)] * 2)
    to_rail(cell, xcvbn, "VSS", VSS_RAIL[1] - 0.1)
    strips = ["VDD", "VBNTOP", "VDD", "VBNTOP", "VDD"]
    xvbnon = d.mosfet(cell, "pfet_01v8", 40.0, PMOS_BOTTOM, 6.0, 0.3, strips, [("ENB", -1, 1)] * 4)
    to_rail(cell, xvbnon, "VDD", VDD_RAIL[0] + 0.1)
    xboost = pmos(cell, "pfet_01v8", 43.3, 4.0, 0.15, ["VBNTOP", "VBN"], "BOOSTOFF", 0)
    gate_line(0, enb, xvbnon["bars"][("ENB", -1, 1)][0] + 0.2, BELOW[1])
    via1(cell, VBN_X, mid(strip_of(xoffv, "VBN")))
    vertical(cell, VBN_X, mid(strip_of(xoffv, "VBN")), VDD_RAIL[0] - 0.4)
    via2(cell, VBN_X, tracks["VBN"])
    crossing(cell, VBN_X, VBN_RUN)
    via1(cell, VBN_X, VBN_RUN)
    vbn = [VBN_X, centre(xcvbn["bars"][("VBN", 1, 0)]), centre(strip_of(xboost, "VBN"))]
    down(vbn[1], ABOVE[0], "VBN")
    down(centre(strip_of(xboost, "VBN")), PMOS_BOTTOM + 1.0, "VBN")
    bar_to(cell, xboost["bars"][("BOOSTOFF", -1, 0)], 44.6)
    vertical(cell, 44.6, tracks["BOOSTOFF"], BELOW[0])
    via2(cell, 44.6, tracks["BOOSTOFF"])

    # the divider's resistors under the tracks: both VBN ends at the left, VBNTOP and VSS at the right
    xvbnhigh = d.res_high_po(cell, 46.5, 13.2, 0.35, 3.9, horizontal=True)
    xvbnlow = d.res_high_po(cell, 46.5, 15.4, 0.35, 5.1, horizontal=True)
    x = centre(xvbnhigh["a"])
    d.rect(cell, "m1", x - 0.145, mid(xvbnhigh["a"]), x + 0.145, mid(xvbnlow["a"]))
    down(x, mid(xvbnhigh["a"]), "VBN")
    d.rect(cell, "m3", min(vbn + [x]) - 0.25, tracks["VBN"] - 0.25, max(vbn + [x]) + 0.25, tracks["VBN"] + 0.25)
    band(cell, xvbnon["strips"], "VBNTOP", *VBNTOP_BAND, x1=centre(xvbnhigh["b"]) + 0.15)
    band(cell, xboost["strips"], "VBNTOP", *VBNTOP_BAND)
    x = centre(xvbnhigh["b"])
    via1(cell, x, mid(xvbnhigh["b"]))
    vertical(cell, x, mid(xvbnhigh["b"]), VBNTOP_BAND[1] - 0.16)
    x = centre(xvbnlow["b"])
    via1(cell, x, mid(xvbnlow["b"]))
    vertical(cell, x, VSS_RAIL[1] - 0.16, mid(xvbnlow["b"]))

    # off devices on ENB, one gate line along the row
    xoffn = nmos(cell, "nfet_01v8", 53.1, 1.0, 0.15, ["VSS", "NBIAS"], "ENB", 1)

    # buffer bias: NBIAS from xoffn and xcnb up to its track, xrnb from IREF onto it
    xcnb = d.mosfet(cell, "nfet_01v8", 55.1, NMOS_TOP - 5.0, 5.0, 5.0, ["VSS"] * 3, [("NBIAS", +1, 0)] * 2)
    to_rail(cell, xcnb, "VSS", VSS_RAIL[1] - 0.1)
    box = strip_of(xoffn, "NBIAS")
    d.rect(cell, "m1", box[0], box[1], box[2], ABOVE[0] + 0.115)
    gate_line(0, box[0], xcnb["bars"][("NBIAS", 1, 0)][2])
    down(centre(box), mid(box), "NBIAS")
    xrnb = d.res_high_po(cell, 70.0, 12.0, 0.35, 10.0, horizontal=True)
    down(centre(xrnb["a"]), mid(xrnb["a"]), "IREF")
    down(centre(xrnb["b"]), mid(xrnb["b"]), "NBIAS")
    track(cell, tracks["IREF"], IREF_RISER, centre(xrnb["a"]))
    track(cell, tracks["NBIAS"], centre(box), EDGE - 0.5)
    ports["NBIAS"] = d.label(cell, "NBIAS", "m2", d.rect(cell, "m2", EDGE - 0.7, tracks["NBIAS"] - 0.2, EDGE,
                                                          tracks["NBIAS"] + 0.2))

    # boost timer: re-arm device and two inverters to BOOSTOFF
    xrearmb = nmos(cell, "nfet_01v8", 66.8, 0.42, 0.15, ["VSS", "ENBOOST"], "ENB", 1)
    xbon = nmos(cell, "nfet_01v8", 68.9, 0.65, 0.15, ["VSS", "BOOSTON"], "ENBOOST", 2)
    xbfn = nmos(cell, "nfet_01v8", 71.4, 0.65, 0.15, ["VSS", "BOOSTOFF"], "BOOSTON", 0)
    xbop = pmos(cell, "pfet_01v8", 68.9, 1.3, 0.15, ["VDD", "BOOSTON"], "ENBOOST", 0)
    xbfp = pmos(cell, "pfet_01v8", 71.4, 1.3, 0.15, ["VDD", "BOOSTOFF"], "BOOSTON", 1)
    jog(cell, strip_of(xrearmb, "ENBOOST"), ENBOOST_X, NMOS_TOP - 0.21)
    bar_to(cell, xbon["bars"][("ENBOOST", 1, 2)], ENBOOST_X)
    bar_to(cell, xbop["bars"][("ENBOOST", -1, 0)], ENBOOST_X)
    vertical(cell, ENBOOST_X, NMOS_TOP - 0.21, BELOW[0])
    via2(cell, ENBOOST_X, ENSLOW_VIA)
    booston = join(xbon, xbop, "BOOSTON")
    bar_to(cell, xbfn["bars"][("BOOSTON", 1, 0)], booston)
    bar_to(cell, xbfp["bars"][("BOOSTON", -1, 1)], booston)
    x = join(xbfn, xbfp, "BOOSTOFF")
    via2(cell, x, tracks["BOOSTOFF"])
    d.rect(cell, "m3", 44.6 - 0.25, tracks["BOOSTOFF"] - 0.2, x + 0.25, tracks["BOOSTOFF"] + 0.2)
    gate_line(1, xoffm["bars"][("ENB", 1, 1)][0], xrearmb["bars"][("ENB", 1, 1)][2])

    # slow inverter from BYPASS to BYPASSB for the bypass pmos
    xbbn = nmos(cell, "nfet_01v8", BYPASS_INVERTER, 0.42, 1.0, ["VSS", "BYPASSB"], "BYPASS", 0)
    xbbp = pmos(cell, "pfet_01v8", BYPASS_INVERTER, 0.42, 1.0, ["VDD", "BYPASSB"], "BYPASS", 0)
    gate = BYPASS_INVERTER + 2.0
    bar_to(cell, xbbn["bars"][("BYPASS", 1, 0)], gate)
    bar_to(cell, xbbp["bars"][("BYPASS", -1, 0)], gate)
    vertical(cell, gate, ABOVE[0], BELOW[0])
    via2(cell, gate, tracks["BYPASS"])
    d.rect(cell, "m3", join(xbin, xbip, "BYPASS") - 0.25, tracks["BYPASS"] - 0.2, gate + 0.25, tracks["BYPASS"] + 0.2)
    x = join(xbbn, xbbp, "BYPASSB")
    via2(cell, x, tracks["BYPASSB"])

    # MOS capacitors on both lines, right of the inverter
    xcbypass = d.mosfet(cell, "nfet_01v8", BYPASS_INVERTER + 2.5, NMOS_TOP - 4.0, 4.0, 2.5, ["VSS"] * 3,
                        [("BYPASS", +1, 0)] * 2)
    to_rail(cell, xcbypass, "VSS", VSS_RAIL[1] - 0.1)
    bar_to(cell, xcbypass["bars"][("BYPASS", 1, 0)], gate)
    xcbypassb = d.mosfet(cell, "pfet_01v8", BYPASS_INVERTER + 2.5, PMOS_BOTTOM, 4.0, 2.5, ["VDD"] * 3,
                         [("BYPASSB", -1, 1)] * 2)
    to_rail(cell, xcbypassb, "VDD", VDD_RAIL[0] + 0.1)
    bar = xcbypassb["bars"][("BYPASSB", -1, 1)]
    via1(cell, x, mid(bar))
    d.rect(cell, "m1", x - 0.16, bar[1], bar[2], bar[3])
    d.rect(cell, "m3", BYPASSP_GATE - 0.25, tracks["BYPASSB"] - 0.2, x + 0.25, tracks["BYPASSB"] + 0.2)

    # xdrop from the diode column to IREF
    xdrop = d.res_high_po(cell, 26.6, 12.6, 1.41, 8.0, horizontal=True)
    x, y = sum(DIODE_COLUMN) / 2, mid(xdrop["a"])
    point_via(cell, x, y, "m1", "m3")
    d.rect(cell, "m1", x, y - 0.2, xdrop["a"][2], y + 0.2)
    down(centre(xdrop["b"]), mid(xdrop["b"]), "IREF")

    # n-well and its tap under the VDD rail, clear of the rail's gaps
    d.rect(cell, "nwell", NWELL_RIGHT[0], PMOS_BOTTOM - 1.3, NWELL_RIGHT[1], VDD_RAIL[1] + 0.3)
    for x0, x1 in outside_gaps(NWELL_RIGHT[0] + 0.4, NWELL_RIGHT[1] - 0.4):
        d.tap(cell, "n", (x0 + 0.2, VDD_RAIL[0] + 0.3, x1 - 0.2, VDD_RAIL[1] - 0.3))

    # MIRROR column under met3 at VSS, with a wing over the bypass switch and the pull-down
    d.rect(cell, "m3", COVER[0], 2.2, COVER[1], VDD_RAIL[0] - 0.2)
    d.rect(cell, "m3", COVER[0], 2.2, 28.2, NMOS_TOP + 1.5)
    d.cut_array(cell, "via2", (VSS_COLUMNS[1][0] + 0.1, 2.4, VSS_COLUMNS[1][1] - 0.1, 8.3), 0.2, 0.4)
    d.cut_array(cell, "via2", (VSS_COLUMNS[1][0] + 0.1, 10.2, VSS_COLUMNS[1][1] - 0.1, 16.4), 0.2, 0.4)

    # met4 at VSS over each row's MIRROR bar from the tail filter's edge to the column
    for y in ROWS_Y:
        y += UNIT_W + d.HEAD + d.LICON / 2
        d.rect(cell, "m4", CTAIL / 2 + 0.4, y - 0.7, COVER[1], y + 0.7)
        d.cut_array(cell, "via3", (COVER[0] + 0.1, y - 0.6, COVER[0] + 1.5, y + 0.6), 0.2, 0.4)


def delays(cell, ports):
    """The two delay lines under their MIMs, EN along the band to both and to the port, VBN along the
    band to its riser on the axis. Returns the lines' slow ends."""
    xdly = d.res_high_po(cell, XDLY_X, DELAY_Y, 0.35, 97.0, segments=5, horizontal=True)
    xdlyb = d.res_high_po(cell, XDLYB_X, DELAY_Y, 0.35, 97.0, segments=10, horizontal=True)

    # EN from the crossing to the right edge and into both lines
    first = centre(xdly["a"])
    d.rect(cell, "m2", first - 0.16, EN_RUN - 0.15, EDGE, EN_RUN + 0.15)
    ports["EN"] = d.label(cell, "EN", "m2", (EDGE - 0.7, EN_RUN - 0.15, EDGE, EN_RUN + 0.15))
    for line in (xdly, xdlyb):
        x = centre(line["a"])
        via1(cell, x, mid(line["a"]))
        vertical(cell, x, EN_RUN, mid(line["a"]))

    # VBN on met2 under the tail filter to its riser, up under the bus to a stack onto met4
    d.rect(cell, "m2", VBN_RISER[0] + 0.35, VBN_RUN - 0.15, VBN_X, VBN_RUN + 0.15)
    d.rect(cell, "m2", VBN_RISER[0] + 0.35, VBN_RUN - 0.15, VBN_RISER[1] - 0.35, VBN_STACK + 0.5)
    d.via_stack(cell, (VBN_RISER[0], VBN_STACK, VBN_RISER[1], VBN_STACK + 1.0), "m2", "m4")
    d.rect(cell, "m4", VBN_RISER[0], VBN_STACK, VBN_RISER[1], HEIGHT)
    d.rect(cell, "m4", -0.75, HEIGHT - 1.05, VBN_RISER[1], HEIGHT)
    ports["VBN"] = d.label(cell, "VBN", "m4", (-0.75, HEIGHT - 1.05, 0.75, HEIGHT))
    return xdly["b"], xdlyb["b"]


def mims(cell, ends):
    """xcdly and xcdlyb with their slow nodes on the bottom plates, which reach down to the devices
    that they drive in narrow fingers, and the top plates at VSS, narrow over every finger."""
    slow, boost = ends
    cdly = d.mim(cell, CDLY_X, MIM_Y, CDLY, CDLY)
    cdlyb = d.mim(cell, CDLYB_X, MIM_Y, CDLYB, CDLYB)
    plate, plateb = cdly["bottom"], cdlyb["bottom"]

    # bottom plates down to the lines' via2 and across to the far end of each delay line
    bend = (VDD_RAIL[1] - 0.4, VDD_RAIL[1] + 0.1)
    for x, box in ((ENSLOW_X, plate), (ENBOOST_X, plateb)):
        d.rect(cell, "m3", x - 0.25, ENSLOW_VIA - 0.25, x + 0.25, bend[1] if x < box[0] else box[1] + 0.1)
    for end, box in ((slow, plate), (boost, plateb)):
        x, y = centre(end), mid(end)
        point_via(cell, x, y, "m1", "m3")
        if x > box[2]:
            d.rect(cell, "m3", box[2] - 0.1, y - 0.25, x + 0.25, y + 0.25)
        else:
            d.rect(cell, "m3", x - 0.25, y - 0.25, box[0] + 0.1, y + 0.25)

    # top plates at VSS over each finger and its line: xcdly's onto the met3 cover at the left,
    # xcdlyb's down to the VSS rail
    top, topb = cdly["top"], cdlyb["top"]
    cover = ENSLOW_VIA - 0.8
    d.rect(cell, "m4", COVER[0], cover, BYPASSP_GATE + 0.75, cover + 1.4)
    d.rect(cell, "m4", BYPASSP_GATE - 0.75, cover, BYPASSP_GATE + 0.75, bend[1] + 0.3)
    d.rect(cell, "m4", BYPASSP_GATE - 0.75, bend[0] - 0.3, top[0] + 0.1, bend[1] + 0.3)
    d.rect(cell, "m4", top[0] - 0.5, bend[0] - 0.3, top[0] + 1.0, top[1] + 1.0)
    d.rect(cell, "m4", ENSLOW_X - 0.75, NMOS_TOP - 1.5, ENSLOW_X + 0.75, top[1] + 0.1)
    d.cut_array(cell, "via3", (COVER[0] + 0.1, cover + 0.1, COVER[0] + 1.5, cover + 1.3), 0.2, 0.4)
    d.rect(cell, "m4", ENBOOST_X - 0.75, VSS_RAIL[0] + 0.2, ENBOOST_X + 0.75, topb[1] + 0.1)
    d.via_stack(cell, (ENBOOST_X - 0.75, VSS_RAIL[0] + 0.2, ENBOOST_X + 0.75, VSS_RAIL[1] - 0.2), "m2", "m4")
    d.rect(cell, "m4", top[2] - 0.1, mid(slow) - 0.6, centre(slow) + 0.6, mid(slow) + 0.6)
    d.rect(cell, "m4", centre(boost) - 0.6, mid(boost) - 0.6, topb[0] + 0.1, mid(boost) + 0.6)


def filter_band(cell):
    """xfilter at the left and xcfilter on the axis, under a met2 sheet at VSS."""
    length, count, space = FILTER
    xfilter = mirrored_res(cell, FILTER_END, FILTER_Y, 0.35, length, count, space)
    width = 6 * 10.0 + 7 * d.SD
    xcfilter = d.mosfet(cell, "nfet_01v8_lvt", -width / 2, CFILTER_Y, 10.0, 10.0, ["VSS"] * 7,
                        [("MIRROR", -1, 0)] * 6)

    # IREF from its column through the rail into the first segment
    x, y = GATE_COLUMNS["IREF"], mid(xfilter["a"])
    d.rect(cell, "m2", x - 0.2, VDD_RAIL[0] - 0.4, x + 0.2, y)
    via1(cell, x, y)
    d.rect(cell, "m1", xfilter["a"][0], y - 0.16, x, y + 0.16)

    # MIRROR up from the array's top row, into xcfilter's bar and on to the last segment
    bar = xcfilter["bars"][("MIRROR", -1, 0)]
    row = ROWS_Y[-1] + UNIT_W + d.HEAD + d.LICON / 2
    via1(cell, MIRROR_X, row)
    turn = TAIL_BUS[0] - 0.5
    vertical(cell, MIRROR_X, row, turn)
    via1(cell, MIRROR_X, turn)
    d.rect(cell, "m1", MIRROR_X - 0.15, turn - 0.16, MIRROR_X + 0.15, bar[3])
    side = (-width / 2 - 0.6, -width / 2 - 0.3)
    d.rect(cell, "m1", side[0], bar[1], bar[0] + 0.2, bar[3])
    d.rect(cell, "m1", side[0], bar[1], side[1], xfilter["b"][3])
    d.rect(cell, "m1", xfilter["b"][0], xfilter["b"][1], side[1], xfilter["b"][3])

    # a substrate tap along xcfilter's top edge
    tap = d.tap(cell, "p", (-width / 2 + 0.1, CFILTER_Y + 10.5, width / 2 - 0.1, CFILTER_Y + 11.0))
    d.cut_array(cell, "via1", (tap[0][0] + 0.1, tap[0][1] + 0.1, tap[0][2] - 0.1, tap[0][3] - 0.1), 0.15, 0.6)

    # the sheet, tied to xcfilter's strips and tap, and by a met3 strap to the left VSS column
    # It reaches well past xcfilter on every side, because extraction still finds fringe from an
    # edge under it to the spine across a few um of open sky.
    low, high, edge = SHEET_LOW + 1.3, HEIGHT - 1.3, width / 2 + 0.4
    slot = VBN_STACK + 1.4
    sheet = [(-edge, low, MIRROR_X - 0.5, high), (MIRROR_X - 0.5, turn + 0.45, MIRROR_X + 0.5, high),
             (MIRROR_X + 0.5, low, VBN_RISER[0] - 0.4, high), (VBN_RISER[0] - 0.4, slot, VBN_RISER[1] + 0.4, high),
             (VBN_RISER[1] + 0.4, low, edge, high),
             (-EDGE + 0.3, SHEET_LOW, -width / 2 + 0.2, high),
             (-edge, SHEET_LOW, VSS_COLUMNS[0][1] + 0.1, SHEET_LOW + 1.4)]
    for box in sheet:
        d.rect(cell, "m2", *box)
    band(cell, xcfilter["strips"], "VSS", CFILTER_Y + 0.5, CFILTER_Y + 9.5)
    strap = VSS_COLUMNS[0]
    d.rect(cell, "m3", strap[0], STRAP_VIA - 0.3, strap[1], SHEET_LOW + 1.2)
    d.cut_array(cell, "via2", (strap[0] + 0.1, STRAP_VIA - 0.2, strap[1] - 0.1, STRAP_VIA + 0.2), 0.2, 0.2)
    d.cut_array(cell, "via2", (strap[0] + 0.1, SHEET_LOW + 0.2, strap[1] - 0.1, SHEET_LOW + 1.1), 0.2, 0.2)


def plate_to_rail(cell, x, w):
    """A MIM's bottom plate run down onto the main rail. capm.8 keeps via2 off the capm, so the vias
    sit on the plate's extension below it, which stops 0.15 um short of the bottom edge."""
    d.rect(cell, "m3", x - 0.14, VSS_RAIL[0] + 0.15, x + w + 0.14, CTAIL_Y)
    d.cut_array(cell, "via2", (x, VSS_RAIL[0] + 0.235, x + w, VSS_RAIL[0] + 0.435), 0.2, 0.6)


def rails(cell, ports):
    """The VSS rail with its substrate tap, and the VDD rail, open on one layer at each crossing."""
    rail = d.rect(cell, "m1", -EDGE, VSS_RAIL[0], EDGE, VSS_RAIL[1])
    d.rect(cell, "m2", *rail)
    d.cut_array(cell, "via1", (-EDGE + 0.3, VSS_RAIL[0] + 0.2, EDGE - 0.3, VSS_RAIL[1] - 0.2), 0.15, 1.0)
    ports["VSS"] = d.label(cell, "VSS", "m1", rail)
    d.tap(cell, "p", (-EDGE + 0.5, VSS_RAIL[0] + 0.3, EDGE - 0.5, VSS_RAIL[1] - 0.3))

    y0, y1 = VDD_RAIL
    pieces = outside_gaps(-EDGE, EDGE)
    for x0, x1 in pieces:
        d.rect(cell, "m1", x0, y0, x1, y1)
    for x0, x1 in outside_gaps(-EDGE, EDGE, "m2"):
        d.rect(cell, "m2", x0, y0, x1, y1)
        for c0, c1 in outside_gaps(x0, x1):
            d.cut_array(cell, "via1", (c0 + 0.3, y0 + 0.2, c1 - 0.3, y1 - 0.2), 0.15, 1.0)
    ports["VDD"] = d.label(cell, "VDD", "m1", (pieces[-1][0], y0, EDGE, y1))


def draw(lib=None):
    """The vco_tail cell (added to lib when given) and its ports {name: (layer, (x0, y0, x1, y1))}."""
    if lib is None:
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = lib.new_cell(NAME)
    ports = {}

    rails(cell, ports)
    mirror(cell)
    left(cell, ports)
    right(cell, ports)
    mims(cell, delays(cell, ports))
    filter_band(cell)

    # tail filter on the axis, where both tank spines overlap it alike; its top plate joins the bus
    d.mim(cell, -CTAIL / 2, CTAIL_Y, CTAIL, CTAIL)
    plate_to_rail(cell, -CTAIL / 2, CTAIL)
    top = CTAIL / 2 - 0.05
    d.rect(cell, "m4", -top, CTAIL_Y + CTAIL - 0.05, top, TAIL_BUS[1])
    d.rect(cell, "m3", -TAIL_COLUMN[1], TAIL_BUS[0], TAIL_COLUMN[1], TAIL_BUS[1])
    d.cut_array(cell, "via3", (-top + 0.1, TAIL_BUS[0] + 0.09, top - 0.1, TAIL_BUS[1] - 0.09), 0.2, 0.4)

    # tail port: met3 up over the filter sheet, met2 only at the top edge
    d.rect(cell, "m3", -2.5, TAIL_BUS[0], 2.5, HEIGHT)
    d.rect(cell, "m2", -2.5, HEIGHT - 1.0, 2.5, HEIGHT)
    d.cut_array(cell, "via2", (-2.5 + 0.085, HEIGHT - 1.0 + 0.085, 2.5 - 0.085, HEIGHT - 0.085), 0.2, 0.2)
    ports["TAIL"] = d.label(cell, "TAIL", "m2", (-2.5, HEIGHT - 1.0, 2.5, HEIGHT))

    # MIRROR port on its column
    ports["MIRROR"] = d.label(cell, "MIRROR", "m2", (MIRROR_COLUMN[0], 10.0, MIRROR_COLUMN[1], 12.0))
    return cell, ports


def main():
    _, ports = d.write(draw, "build/gds/vco_tail.gds")
    for name, (layer, box) in ports.items():
        print(f"  {name:6s} {layer} {box}")


if __name__ == "__main__":
    main()

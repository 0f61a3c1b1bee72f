"""vco_tail of circuits/vco_tail.spice drawn with gdstk, about the differential axis x = 0, in um.

    python3 -m layout.tail build/gds/vco_tail.gds
"""


import gdstk

from layout import devices as d

NAME = "vco_tail"
EDGE = 84.0
HEIGHT = 36.5
VSS_RAIL = (0.0, 1.2)
VDD_RAIL = (25.5, 26.7)

# mirror array: 19 two-finger units a row, bottom row first, X a dummy unit. Every device has its
# centroid on the centre unit, which is the diode's.
UNIT_W, UNIT_L = 4.0, 0.5
PITCH = d.SD + UNIT_L
ROWS_Y = (1.95, 10.3, 18.65)
PATTERN = (
    "X  L2 F  L3 F  L3 F  L3 B  L1 L2 F  X  L0 L3 D  L2 L3 F",
    "L3 L1 B  X  F  L3 F  L2 L3 D  L3 L2 F  L3 F  F  B  L1 L3",
    "F  L3 L2 D  L3 L0 F  F  L2 L1 B  L3 X  L3 F  L3 F  L2 X",
)
UNITS = {"D": ("DIODE", "IREF"), "F": ("TAIL", "IREF"), "B": ("BOOST", "IREF"), "L0": ("TAIL", "GATE0"),
         "L1": ("TAIL", "GATE1"), "L2": ("TAIL", "GATE2"), "L3": ("TAIL", "GATE3"), "X": ("VSS", "VSS")}
LEVELS = {"IREF": 0, "GATE3": 1, "GATE2": 2, "GATE1": 3, "GATE0": 4}
RAIL_BELOW = (1.75, 0.75)        # a row's rail, below its diffusion
BANDS = {"DIODE": (0.25, 0.95), "BOOST": (1.25, 1.95), "TAIL": (2.25, 3.75)}

# columns beside the array
TAIL_COLUMN = (17.6, 19.6)       # |x|, on met3
GATE_COLUMNS = {"IREF": -20.3, "GATE3": -21.1, "GATE2": -21.9, "GATE1": -22.7, "GATE0": -23.5}
DIODE_COLUMN = (20.2, 21.0)
BOOST_COLUMN = (21.6, 22.4)
VSS_COLUMNS = ((-25.3, -24.5), (23.0, 23.8))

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
RIGHT_TRACKS = {"BOOST": 0, "REPP": 1, "ENSLOW": 5, "IREF": 7}
RIGHT_COLUMNS = {"IREF_ARRAY": 24.4, "REPP_REPLICA": 26.2, "VBN": 37.4, "BOOST": 43.3, "REPP": 45.4,
                 "BOOSTON": 47.9, "ENSLOW": 48.7, "EN": 50.9, "ENB": 53.0, "IREF": 55.3, "REPP_OFF": 55.9,
                 "IREF_STACK": 58.3}
REPLICA_X = 27.0
NWELL_RIGHT = (26.3, 58.0)
XDLY = (40.0, 28.5, 5)           # body start, lowest segment, segments
EN_Y = 35.8
CDLY = 18.0
CDLY_X = 64.5
CNB_X = 71.3

# replica stacks: xreps between the small devices and xdrop, xref in the row beside the buffer bias
XREPS_Y = 8.8
XREPS_STRIPS = ("REPS", "REPS1", "REPS2", "REPS3", "VSS", "REPS3", "REPS2", "REPS1", "REPS")
XREPS_BANDS = {"REPS": 0.135, "REPS1": 0.595, "REPS2": 1.055, "REPS3": 1.515}
XREPS_STUB = (8.1, 8.6)
XREF_X = 57.7
XREF_STRIPS = ("VSS", "REF3", "REF2", "REF1", "REPP", "REF1", "REF2", "REF3") * 2 + ("VSS",)
XREF_BANDS = {"REF3": 0.3, "REF2": 1.15, "REF1": 2.0, "REPP": 2.85}

# tail filter over the array, the tail bus above it, and VBN along the top edge
CTAIL = 32.0
CTAIL_Y = 0.6
TAIL_BUS = (34.0, 35.0)
VBN_STRIP = (35.45, HEIGHT)
VBN_RISER = (3.0, 4.0)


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


def mirror(cell):
    """The mirror array with its bands, columns and row rails; returns the nets' ends on the right."""
    rows = []
    for line, y in zip(PATTERN, ROWS_Y):
        strips, gates = ["VSS"] * 3, [("VSS", -1, 0)] * 2
        for unit in line.split():
            drain, gate = UNITS[unit]
            strips += [drain, "VSS"]
            gates += [(gate, -1, 0) if gate == "VSS" else (gate, +1, LEVELS[gate])] * 2
        strips += ["VSS"] * 2
        gates += [("VSS", -1, 0)] * 2
        x0 = -(len(line.split()) + 2) * PITCH - d.SD / 2
        rows.append(d.mosfet(cell, "nfet_01v8", x0, y, UNIT_W, UNIT_L, strips, gates))

    columns = {"TAIL": [(-TAIL_COLUMN[1], -TAIL_COLUMN[0]), TAIL_COLUMN], "DIODE": [DIODE_COLUMN],
               "BOOST": [BOOST_COLUMN]}
    ends = {}
    for r, (row, y) in enumerate(zip(rows, ROWS_Y)):
        # sources down to the row's rail and its substrate tap
        rail = (y - RAIL_BELOW[0], y - RAIL_BELOW[1])
        to_rail(cell, row, "VSS", rail[1] - 0.1)
        if r > 0:
            d.rect(cell, "m1", VSS_COLUMNS[0][0], rail[0], VSS_COLUMNS[1][1], rail[1])
            d.tap(cell, "p", (-16.5, rail[0] + 0.15, 16.5, rail[1] - 0.15))

        # drain bands, tail out at both sides and the others at the right
        for net, (b0, b1) in BANDS.items():
            x0, x1 = (-TAIL_COLUMN[1], TAIL_COLUMN[1]) if net == "TAIL" else (None, columns[net][0][1])
            band(cell, row["strips"], net, y + b0, y + b1, x0, x1)
            for c0, c1 in columns[net]:
                d.cut_array(cell, "via2", (c0 + 0.085, y + b0 + 0.085, c1 - 0.085, y + b1 - 0.085), 0.2, 0.2)

        # gate bars out to their columns on the left
        for (net, _, _), bar in row["bars"].items():
            cx = GATE_COLUMNS[net]
            d.rect(cell, "m1", cx - 0.2, bar[1], bar[0] + 0.2, bar[3])
            d.rect(cell, "m1", cx - 0.2, mid(bar) - 0.16, cx + 0.2, mid(bar) + 0.16)
            d.cut_array(cell, "via1", (cx - 0.1, bar[1] - 0.05, cx + 0.1, bar[3] + 0.05), 0.15, 0.17)
        if r == 0:
            ends["IREF"] = row["bars"][("IREF", 1, 0)]

    for net, cx in GATE_COLUMNS.items():
        ys = [mid(bar) for row in rows for (name, _, _), bar in row["bars"].items() if name == net]
        d.rect(cell, "m2", cx - 0.2, min(ys) - 0.2, cx + 0.2, max(ys) + 0.2)

    # tail straps up to the bus, diode and boost columns over the three rows
    for x0, x1 in columns["TAIL"]:
        d.rect(cell, "m3", x0, ROWS_Y[0] + BANDS["TAIL"][0], x1, TAIL_BUS[1])
    for net in ("DIODE", "BOOST"):
        x0, x1 = columns[net][0]
        d.rect(cell, "m3", x0, ROWS_Y[0] + BANDS[net][0], x1, ROWS_Y[-1] + BANDS[net][1])

    # row rails to the main rail
    for x0, x1 in VSS_COLUMNS:
        d.rect(cell, "m2", x0, VSS_RAIL[0], x1, ROWS_Y[-1] - RAIL_BELOW[1])
        for y in ROWS_Y[1:]:
            y -= sum(RAIL_BELOW) / 2
            d.cut_array(cell, "via1", (x0 + 0.1, y - 0.35, x1 - 0.1, y + 0.35), 0.15, 0.17)
    return ends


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


def right(cell, ends, ports):
    """Replica, boost, enable and buffer bias devices, the resistors and the delay MIM."""
    xs = RIGHT_COLUMNS
    tracks = {net: TRACKS[i] for net, i in RIGHT_TRACKS.items()}

    def strip_up(found, net):
        """A drain strip run up to the level-0 bar height, to meet a gate line there."""
        box = strip_of(found, net)
        d.rect(cell, "m1", box[0], box[1], box[2], ABOVE[0] + 0.115)

    def gate_line(level, x0, x1):
        return d.rect(cell, "m1", x0, ABOVE[level] - 0.115, x1, ABOVE[level] + 0.115)

    # replica lvt diode, VBN clamp and VBN capacitor
    xrepl = nmos(cell, "nfet_01v8_lvt", 27.2, 3.2, 0.15, ["REPS", "VBN"], "VBN", 0)
    xoffv = nmos(cell, "nfet_01v8", 29.2, 1.0, 0.15, ["VBN", "VSS"], "ENB", 1)
    xcvbn = d.mosfet(cell, "nfet_01v8", 31.2, NMOS_TOP - 5.0, 5.0, 5.0, ["VSS"] * 3, [("VBN", +1, 0)] * 2)
    to_rail(cell, xcvbn, "VSS", VSS_RAIL[1] - 0.1)
    d.rect(cell, "m1", strip_of(xrepl, "VBN")[0], NMOS_TOP - 0.66, strip_of(xoffv, "VBN")[2], NMOS_TOP - 0.34)
    strip_up(xrepl, "VBN")
    gate_line(0, xrepl["bars"][("VBN", 1, 0)][0], xs["VBN"] + 0.16)
    via1(cell, xs["VBN"], ABOVE[0])

    # xreps: two stacks of four over xrepl, inner nodes strapped on met2
    # Only the middle strip is VSS, so a met1 stub from the array's VSS column runs under the others
    # to reach it. REPS drops on met2 from its band to the source of xrepl.
    xreps = d.mosfet(cell, "nfet_01v8", 27.2, XREPS_Y, 2.0, 0.5, list(XREPS_STRIPS), [("VBN", +1, 0)] * 8)
    for net, y in XREPS_BANDS.items():
        band(cell, xreps["strips"], net, XREPS_Y + y, XREPS_Y + y + 0.32)
    d.rect(cell, "m1", VSS_COLUMNS[1][0], XREPS_STUB[0], strip_of(xreps, "VSS")[2], XREPS_STUB[1])
    to_rail(cell, xreps, "VSS", sum(XREPS_STUB) / 2)
    x = centre(strip_of(xrepl, "REPS"))
    via1(cell, x, NMOS_TOP - 0.6)
    vertical(cell, x, NMOS_TOP - 0.6, XREPS_Y + XREPS_BANDS["REPS"] + 0.16)
    bar_to(cell, xreps["bars"][("VBN", 1, 0)], xs["VBN"])

    # boost switch, its inverter and the re-arm device
    xbsw = nmos(cell, "nfet_01v8", 44.0, 4.0, 0.15, ["BOOST", "REPP"], "BOOSTON", 0)
    xbin = nmos(cell, "nfet_01v8", 46.5, 0.65, 0.15, ["VSS", "BOOSTON"], "ENSLOW", 2)
    xrearm = nmos(cell, "nfet_01v8", 49.5, 0.42, 0.15, ["ENSLOW", "VSS"], "ENB", 1)
    jog(cell, strip_of(xbsw, "BOOST"), xs["BOOST"], NMOS_TOP - 2.0)
    jog(cell, strip_of(xbsw, "REPP"), xs["REPP"], NMOS_TOP - 2.0)
    strip_up(xbin, "BOOSTON")
    bar_to(cell, xbsw["bars"][("BOOSTON", 1, 0)], xs["BOOSTON"])
    bar_to(cell, xbin["bars"][("ENSLOW", 1, 2)], xs["ENSLOW"])
    jog(cell, strip_of(xrearm, "ENSLOW"), xs["ENSLOW"], NMOS_TOP - 0.21)

    # enable inverter and the off devices on ENB
    xenn = nmos(cell, "nfet_01v8", 51.7, 0.65, 0.15, ["VSS", "ENB"], "EN", 0)
    xoffi = nmos(cell, "nfet_01v8", 54.0, 4.0, 0.15, ["VSS", "IREF"], "ENB", 1)
    xoffn = nmos(cell, "nfet_01v8", 56.3, 1.0, 0.15, ["VSS", "NBIAS"], "ENB", 1)
    bar_to(cell, xenn["bars"][("EN", 1, 0)], xs["EN"])
    jog(cell, strip_of(xenn, "ENB"), xs["ENB"], NMOS_TOP - 0.325)
    jog(cell, strip_of(xoffi, "IREF"), xs["IREF"], NMOS_TOP - 2.0)
    gate_line(1, xoffv["bars"][("ENB", 1, 1)][0], xoffn["bars"][("ENB", 1, 1)][2])
    via1(cell, xs["ENB"], ABOVE[1])

    # buffer bias: NBIAS along the level-0 height past xcnb to its port
    xcnb = d.mosfet(cell, "nfet_01v8", CNB_X, NMOS_TOP - 5.0, 5.0, 5.0, ["VSS"] * 3, [("NBIAS", +1, 0)] * 2)
    to_rail(cell, xcnb, "VSS", VSS_RAIL[1] - 0.1)
    strip_up(xoffn, "NBIAS")
    nbias = gate_line(0, strip_of(xoffn, "NBIAS")[0], EDGE - 0.5)
    via1(cell, EDGE - 0.7, ABOVE[0])
    ports["NBIAS"] = d.label(cell, "NBIAS", "m2", d.rect(cell, "m2", EDGE - 0.86, ABOVE[0] - 0.2, EDGE, ABOVE[0] + 0.2))
    xrnb = d.res_high_po(cell, 59.3, 12.0, 0.35, 10.0, horizontal=True)
    d.rect(cell, "m1", xrnb["b"][2] - 0.4, nbias[1], xrnb["b"][2], xrnb["b"][3])
    jog(cell, xrnb["a"], xs["IREF"], mid(xrnb["a"]))

    # xref: four stacks of four unit fingers, inner nodes strapped on met2
    # The heads sit on level 1 because NBIAS takes level 0 here. IREF comes down from the end of
    # xrnb and REPP goes up to its track.
    bottom = NMOS_TOP - UNIT_W
    xref = d.mosfet(cell, "nfet_01v8", XREF_X, bottom, UNIT_W, UNIT_L, list(XREF_STRIPS), [("IREF", +1, 1)] * 16)
    to_rail(cell, xref, "VSS", VSS_RAIL[1] - 0.1)
    for net, y in XREF_BANDS.items():
        band(cell, xref["strips"], net, bottom + y, bottom + y + 0.5)
    bar = xref["bars"][("IREF", 1, 1)]
    bar_to(cell, bar, xs["IREF_STACK"])
    vertical(cell, xs["IREF_STACK"], mid(bar), mid(xrnb["a"]))
    via1(cell, xs["IREF_STACK"], mid(xrnb["a"]))
    repp = centre(strip_of(xref, "REPP"))
    vertical(cell, repp, bottom + XREF_BANDS["REPP"] + 0.25, tracks["REPP"])

    # replica pmos: xrepd (REPP) and xrepo (VBN) as ABBA between dummy pairs
    strips = ["VDD"] * 3 + ["REPP", "VDD", "VBN", "VDD", "VBN", "VDD", "REPP", "VDD"] + ["VDD"] * 2
    gates = [("VDD", +1, 0)] * 2 + [("REPP", -1, 0)] * 8 + [("VDD", +1, 0)] * 2
    replica = d.mosfet(cell, "pfet_01v8", REPLICA_X, PMOS_BOTTOM, 2.5, 0.5, strips, gates)
    to_rail(cell, replica, "VDD", VDD_RAIL[0] + 0.1)
    band(cell, replica["strips"], "REPP", PMOS_BOTTOM + 0.25, PMOS_BOTTOM + 1.1, x0=xs["REPP_REPLICA"] - 0.15)
    band(cell, replica["strips"], "VBN", PMOS_BOTTOM + 1.4, PMOS_BOTTOM + 2.25, x1=xs["VBN"] + 0.15)
    bar_to(cell, replica["bars"][("REPP", -1, 0)], xs["REPP_REPLICA"])

    # boost and enable inverters, REPP pull-up
    xbip = pmos(cell, "pfet_01v8", 46.5, 1.3, 0.15, ["VDD", "BOOSTON"], "ENSLOW", 0)
    xenp = pmos(cell, "pfet_01v8", 51.7, 1.3, 0.15, ["VDD", "ENB"], "EN", 0)
    xoffr = pmos(cell, "pfet_01v8", 54.0, 1.0, 0.15, ["VDD", "REPP"], "EN", 1)
    jog(cell, strip_of(xbip, "BOOSTON"), xs["BOOSTON"], PMOS_BOTTOM + 0.65)
    bar_to(cell, xbip["bars"][("ENSLOW", -1, 0)], xs["ENSLOW"])
    jog(cell, strip_of(xenp, "ENB"), xs["ENB"], PMOS_BOTTOM + 0.65)
    bar_to(cell, xenp["bars"][("EN", -1, 0)], xs["EN"])
    bar_to(cell, xoffr["bars"][("EN", -1, 1)], xs["EN"])
    jog(cell, strip_of(xoffr, "REPP"), xs["REPP_OFF"], PMOS_BOTTOM + 0.5)
    d.rect(cell, "nwell", NWELL_RIGHT[0], PMOS_BOTTOM - 1.3, NWELL_RIGHT[1], VDD_RAIL[1] + 0.3)
    d.tap(cell, "n", (NWELL_RIGHT[0] + 0.4, VDD_RAIL[0] + 0.3, NWELL_RIGHT[1] - 0.4, VDD_RAIL[1] - 0.3))

    # verticals
    spans = {"REPP_REPLICA": (tracks["REPP"], PMOS_BOTTOM + 0.7), "VBN": (ABOVE[0], PMOS_BOTTOM + 3.3),
             "BOOST": (tracks["BOOST"], NMOS_TOP - 2.0), "REPP": (tracks["REPP"], NMOS_TOP - 2.0),
             "BOOSTON": (ABOVE[0], PMOS_BOTTOM + 0.65), "ENSLOW": (NMOS_TOP - 0.21, BELOW[0]),
             "EN": (ABOVE[0], 23.5), "ENB": (NMOS_TOP - 0.325, PMOS_BOTTOM + 0.65),
             "IREF": (NMOS_TOP - 2.0, tracks["IREF"]), "REPP_OFF": (tracks["REPP"], PMOS_BOTTOM + 0.5),
             "IREF_ARRAY": (mid(ends["IREF"]), tracks["IREF"])}
    for net, (y0, y1) in spans.items():
        vertical(cell, xs[net], y0, y1)

    # BOOST leaves its column on met3; REPP runs out to xref, IREF comes from the bottom row's bar
    y = tracks["BOOST"]
    d.rect(cell, "m3", BOOST_COLUMN[0], y - 0.2, xs["BOOST"] + 0.25, y + 0.2)
    via2(cell, xs["BOOST"], y)
    track(cell, tracks["REPP"], xs["REPP_REPLICA"], repp)
    for net in ("REPP", "REPP_OFF"):
        via2(cell, xs[net], tracks["REPP"])
    bar_to(cell, ends["IREF"], xs["IREF_ARRAY"])
    track(cell, tracks["IREF"], xs["IREF_ARRAY"], xs["IREF"])

    # xdrop from the diode column to IREF
    xdrop = d.res_high_po(cell, 27.0, 12.6, 1.41, 8.0, horizontal=True)
    x, y = sum(DIODE_COLUMN) / 2, mid(xdrop["a"])
    point_via(cell, x, y, "m1", "m3")
    d.rect(cell, "m1", x, y - 0.2, xdrop["a"][2], y + 0.2)
    x = centre(xdrop["b"])
    via1(cell, x, mid(xdrop["b"]))
    vertical(cell, x, mid(xdrop["b"]), tracks["IREF"])
    via2(cell, x, tracks["IREF"])

    # VBN crosses the VDD rail on met3 and returns on met2 above the tail filter, so that little of
    # it runs on met4 under the tank spine
    x = xs["VBN"]
    via2(cell, x, PMOS_BOTTOM + 3.3)
    d.rect(cell, "m3", x - 0.25, PMOS_BOTTOM + 3.05, x + 0.25, 33.25)
    via2(cell, x, 33.0)
    d.rect(cell, "m2", VBN_RISER[0] + 0.35, 32.8, x + 0.2, 33.2)
    d.rect(cell, "m2", VBN_RISER[0] + 0.35, 32.8, VBN_RISER[1] - 0.35, VBN_STRIP[0] + 0.4)
    d.via_stack(cell, (VBN_RISER[0], VBN_STRIP[0], VBN_RISER[1], HEIGHT), "m2", "m4")
    d.rect(cell, "m4", -0.75, VBN_STRIP[0], VBN_RISER[1], HEIGHT)
    ports["VBN"] = d.label(cell, "VBN", "m4", (-0.75, VBN_STRIP[0], 0.75, HEIGHT))

    # delay line: EN from its port into the first end, ENSLOW from the last end to xcdly
    body, low, count = XDLY
    xdly = d.res_high_po(cell, body, low, 0.35, 97.0, segments=count, horizontal=True)
    x = centre(xdly["a"])
    d.rect(cell, "m2", x - 0.15, EN_Y - 0.2, EDGE, EN_Y + 0.2)
    ports["EN"] = d.label(cell, "EN", "m2", (EDGE - 0.7, EN_Y - 0.2, EDGE, EN_Y + 0.2))
    via1(cell, x, mid(xdly["a"]))
    vertical(cell, x, mid(xdly["a"]), EN_Y)
    # EN takes met3 over the VDD rail only, so that no met3 comes near the pair's MIMs above
    via2(cell, xs["EN"], 23.5)
    d.rect(cell, "m3", xs["EN"] - 0.25, 23.25, xs["EN"] + 0.25, 28.25)
    via2(cell, xs["EN"], 28.0)
    vertical(cell, xs["EN"], 28.0, EN_Y)

    # xcdly has ENSLOW on its bottom plate and VSS on its top plate, which lies under the tank spine
    # and so screens ENSLOW from the tank's swing; the met3 track runs on into the bottom plate
    x, y = centre(xdly["b"]), tracks["ENSLOW"]
    # up from xdly on met3, so that the core's met4 screen can lie over it
    point_via(cell, x, mid(xdly["b"]), "m1", "m3")
    d.rect(cell, "m3", x - 0.25, y - 0.25, x + 0.25, mid(xdly["b"]))
    plate = d.mim(cell, CDLY_X, CTAIL_Y, CDLY, CDLY)
    track(cell, y, xs["ENSLOW"], x)
    d.rect(cell, "m3", x, y - 0.2, plate["bottom"][0] + 0.5, y + 0.2)
    # the top plate reaches out past the capm's left edge to a via stack on the VSS rail's met2,
    # whose met3 keeps 1.4 um from the capm (capm.11) and the bottom plate (capm.2b)
    landing = d.via_stack(cell, (CDLY_X - 3.4, VSS_RAIL[0] + 0.2, CDLY_X - 1.4, VSS_RAIL[1] - 0.2), "m2", "m4")
    d.rect(cell, "m4", landing[0], landing[1], plate["top"][0] + 0.5, landing[3])


def plate_to_rail(cell, x, w):
    """A MIM's bottom plate run down onto the main rail. capm.8 keeps via2 off the capm, so the vias
    sit on the plate's extension below it, which stops 0.15 um short of the bottom edge."""
    d.rect(cell, "m3", x - 0.14, VSS_RAIL[0] + 0.15, x + w + 0.14, CTAIL_Y)
    d.cut_array(cell, "via2", (x, VSS_RAIL[0] + 0.235, x + w, VSS_RAIL[0] + 0.435), 0.2, 0.6)


def draw(lib=None):
    """The vco_tail cell (added to lib when given) and its ports {name: (layer, (x0, y0, x1, y1))}."""
    if lib is None:
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = lib.new_cell(NAME)
    ports = {}

    # rails
    for net, (y0, y1) in (("VSS", VSS_RAIL), ("VDD", VDD_RAIL)):
        rail = d.rect(cell, "m1", -EDGE, y0, EDGE, y1)
        d.rect(cell, "m2", *rail)
        d.cut_array(cell, "via1", (-EDGE + 0.3, y0 + 0.2, EDGE - 0.3, y1 - 0.2), 0.15, 1.0)
        ports[net] = d.label(cell, net, "m1", rail)
    d.tap(cell, "p", (-EDGE + 0.5, VSS_RAIL[0] + 0.3, EDGE - 0.5, VSS_RAIL[1] - 0.3))

    ends = mirror(cell)
    left(cell, ports)
    right(cell, ends, ports)

    # tail filter on the axis, where both tank spines overlap it alike; its top plate joins the bus
    d.mim(cell, -CTAIL / 2, CTAIL_Y, CTAIL, CTAIL)
    plate_to_rail(cell, -CTAIL / 2, CTAIL)
    top = CTAIL / 2 - 0.05
    d.rect(cell, "m4", -top, CTAIL_Y + CTAIL - 0.05, top, TAIL_BUS[1])
    d.rect(cell, "m3", -TAIL_COLUMN[1], TAIL_BUS[0], TAIL_COLUMN[1], TAIL_BUS[1])
    d.cut_array(cell, "via3", (-top + 0.1, TAIL_BUS[0] + 0.09, top - 0.1, TAIL_BUS[1] - 0.09), 0.2, 0.4)

    # tail port on met2 and met3
    d.rect(cell, "m3", -2.5, TAIL_BUS[0], 2.5, HEIGHT)
    d.rect(cell, "m2", -2.5, TAIL_BUS[0], 2.5, HEIGHT)
    d.cut_array(cell, "via2", (-2.5 + 0.085, TAIL_BUS[0] + 0.085, 2.5 - 0.085, HEIGHT - 0.085), 0.2, 0.2)
    ports["TAIL"] = d.label(cell, "TAIL", "m2", (-2.5, TAIL_BUS[1] + 0.3, 2.5, HEIGHT))
    return cell, ports


def main():
    _, ports = d.write(draw, "build/gds/vco_tail.gds")
    for name, (layer, box) in ports.items():
        print(f"  {name:6s} {layer} {box}")


if __name__ == "__main__":
    main()

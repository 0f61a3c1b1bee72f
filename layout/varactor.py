"""vco_varactor of circuits/vco_varactor.spice and the fixed tank MIMs of circuits/vco_core.spice,
drawn with gdstk about the differential axis x = 0, in um.

    python3 -m layout.varactor build/gds/vco_varactor_fixed.gds

The VSS rail and its substrate tap run along the bottom edge. Above them, one n-well holds an n-tap
strip, the two varactor rows and the n-tap under the VDD rail. The MIM row lies above the VDD rail,
under the two met5 tank pads.

The two varactors are interleaved pair by pair in both rows, with the gatep heads above a row and
the gaten heads below it. Interleaving keeps the differential current that passes from one varactor
to the other through the shared VTUNE strips within a finger pitch, and each row maps onto itself,
gatep onto gaten, when turned about its centre. Each gate net has a wide strap along every bar of
its own, fed from a met3 riser at its own side (gatep at x < 0), which also takes its coupling MIM's
bottom plate and its bias resistor.

In the MIM row, xcouplep and xfixedp lie at x < 0 under the TANKP sheet of met4, and xcouplen and
xfixedn are their mirror images. The two fixed MIMs face each other across a gap on the axis, where
each bottom plate reaches over to the other side's sheet: xfixedp's in the lower half of the gap and
xfixedn's in the upper half.
"""


import gdstk

from layout import devices as d

NAME = "vco_varactor_fixed"
FIXED = 12.6            # side of xfixedp and xfixedn; the drawing follows it from 10 to 24 um
COUPLING = 20.0          # side of xcouplep and xcouplen
W, L = 5.0, 0.2
PAIRS = 50               # gate pairs of each varactor in a row: two rows of 100 fingers a side
STRAP = 2.0              # height of each gate strap
BAR = 0.6                # height of the m1 under a gate bar, for one row of via1
ROW_SPACE = 0.6          # between the straps of the two rows
STRAP_OUT = d.HEAD - 0.03 + STRAP   # far edge of a strap from its row's diffusion

# y of rails, taps and rows
VSS_RAIL = (0.0, 1.1)
PTAP = (0.3, 0.8)
NTAP_LOW = (2.0, 2.5)
ROWS = (5.1, 5.1 + W + 2 * STRAP_OUT + ROW_SPACE)
VDD_RAIL = (ROWS[1] + W + STRAP_OUT + 0.4, ROWS[1] + W + STRAP_OUT + 1.5)
NTAP_HIGH = (VDD_RAIL[0] + 0.3, VDD_RAIL[1] - 0.3)
MIM_Y = VDD_RAIL[1] + 1.4

# |x| of the parts beside the rows
EDGE = 84.0
WELL = 51.7
TAP = 51.5
VDD_TIE = (50.7, 51.5)   # m1 from the lower n-tap up to the VDD rail
VTUNE_RISER = (51.9, 53.1)
GATE_RISER = (54.5, 57.5)
RES_X = 60.65            # inner edge of each bias resistor's body
RES_W, RES_L = 0.35, 5.2
RES_Y = 4.5
VTUNE_PORT = (6.6, 8.6)  # y of the VTUNE route out to each edge

# |x| in the MIM row
GAP = 4.0                # from the axis to each fixed MIM
REACH = 1.4              # Magic's capm.11 keeps other met3 1.34 um from a capm
SPLIT = 0.25             # half the space between the two met4 sheets and the two plate reaches
PAD = (12.0, 50.0)
LANDING = 3.2            # met4 band above the MIMs for two rows of via4


def row_nets():
    """Strips and gates of one varactor row: dummy pair, then gatep and gaten pairs in turn, then
    a dummy pair. The dummies are tied to VTUNE, the left one with its head below."""
    gatep, gaten = ("gatep", +1, 0), ("gaten", -1, 0)
    gates = [("VTUNE", -1, 0)] * 2
    for _ in range(PAIRS):
        gates += [gatep] * 2 + [gaten] * 2
    gates += [("VTUNE", +1, 0)] * 2
    return ["VTUNE"] * (len(gates) + 1), gates


def mirrored(x0, x1, side):
    """An |x| range on side -1 (x < 0) or +1."""
    return (-x1, -x0) if side < 0 else (x0, x1)


def gate_strap(cell, bar, side, span, riser):
    """m1 widened away from the row under a gate bar, via1 up to an m2 strap over the row span,
    and m3 over it out to the riser x. Returns the m3 box."""
    inner = bar[1] if side > 0 else bar[3]
    m1 = d.rect(cell, "m1", bar[0], inner, bar[2], inner + side * BAR)
    d.cut_array(cell, "via1", (m1[0] + 0.055, m1[1] + 0.085, m1[2] - 0.055, m1[3] - 0.085), 0.15, 0.17)
    y0, y1 = sorted((inner, inner + side * STRAP))
    d.rect(cell, "m2", span[0], y0, span[1], y1)
    d.cut_array(cell, "via2", (span[0] + 0.1, y0 + 0.1, span[1] - 0.1, y1 - 0.1), 0.2, 0.4)
    return d.rect(cell, "m3", min(span[0], riser), y0, max(span[1], riser), y1)


def vtune_band(cell, row, x0, x1):
    """An m2 band over the whole diffusion height, via1 onto every strip."""
    diffusion = row["diffusion"]
    y0, y1 = diffusion[1] + 0.2, diffusion[3] - 0.2
    box = d.rect(cell, "m2", x0, y0, x1, y1)
    for _, strip in row["strips"]:
        lo, hi = max(y0, strip[1]) + 0.085, min(y1, strip[3]) - 0.085
        d.cut_array(cell, "via1", (strip[0] + 0.055, lo, strip[2] - 0.055, hi), 0.15, 0.17)
    return box


def draw(lib=None):
    """The vco_varactor_fixed cell (added to lib when given) and its ports {name: (layer, (x0, y0, x1, y1))}."""
    if not 10.0 <= FIXED <= 24.0:
        raise ValueError(f"the MIM row is laid out for fixed MIMs of 10 to 24 um, not {FIXED}")
    if lib is None:
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = lib.new_cell(NAME)
    ports = {}

    # varactor rows
    strips, gates = row_nets()
    x0 = -(len(strips) * d.SD + len(gates) * L) / 2
    rows = [d.mosfet(cell, "pfet_01v8", x0, y, W, L, strips, gates) for y in ROWS]
    span = (x0, -x0)

    # gate straps, each out to its own riser
    for row in rows:
        gate_strap(cell, row["bars"][("gatep", +1, 0)], +1, span, -GATE_RISER[1])
        gate_strap(cell, row["bars"][("gaten", -1, 0)], -1, span, GATE_RISER[1])

    # VTUNE bands joined by a riser at each end, out to both edges
    for row in rows:
        vtune_band(cell, row, -VTUNE_RISER[1], VTUNE_RISER[1])
    for side in (-1, +1):
        rx0, rx1 = mirrored(*VTUNE_RISER, side)
        d.rect(cell, "m2", rx0, ROWS[0] + 0.2, rx1, ROWS[1] + W - 0.2)
        ox0, ox1 = mirrored(VTUNE_RISER[0], EDGE, side)
        d.rect(cell, "m2", ox0, VTUNE_PORT[0], ox1, VTUNE_PORT[1])
        lx0, lx1 = mirrored(EDGE - 1.0, EDGE, side)
        port = d.label(cell, "VTUNE", "m2", (lx0, VTUNE_PORT[0], lx1, VTUNE_PORT[1]))
        if side < 0:
            ports["VTUNE"] = port

    # well, n-taps and the VDD rail
    d.rect(cell, "nwell", -WELL, NTAP_LOW[0] - 0.3, WELL, NTAP_HIGH[1] + 0.3)
    d.tap(cell, "n", (-TAP, NTAP_LOW[0], TAP, NTAP_LOW[1]))
    d.tap(cell, "n", (-TAP, NTAP_HIGH[0], TAP, NTAP_HIGH[1]))
    for side in (-1, +1):
        tie = mirrored(*VDD_TIE, side)
        d.rect(cell, "m1", tie[0], NTAP_LOW[0], tie[1], VDD_RAIL[1])
    vdd = d.rect(cell, "m1", -EDGE, VDD_RAIL[0], EDGE, VDD_RAIL[1])
    d.rect(cell, "m2", *vdd)
    d.cut_array(cell, "via1", (-EDGE + 0.5, VDD_RAIL[0] + 0.085, EDGE - 0.5, VDD_RAIL[1] - 0.085), 0.15, 0.17)
    ports["VDD"] = d.label(cell, "VDD", "m1", vdd)
    # met3 on the rail between the gate risers shields the MIM row from the upper gatep strap, which
    # would otherwise couple to TANKN as much as to TANKP
    shield = (-GATE_RISER[0] + 0.5, VDD_RAIL[0], GATE_RISER[0] - 0.5, VDD_RAIL[1])
    d.rect(cell, "m3", *shield)
    d.cut_array(cell, "via2", (shield[0] + 0.1, shield[1] + 0.1, shield[2] - 0.1, shield[3] - 0.1), 0.2, 0.4)

    # substrate tap and the VSS rail
    d.tap(cell, "p", (-EDGE + 4.0, PTAP[0], EDGE - 4.0, PTAP[1]))
    vss = d.rect(cell, "m1", -EDGE, VSS_RAIL[0], EDGE, VSS_RAIL[1])
    d.rect(cell, "m2", *vss)
    d.cut_array(cell, "via1", (-EDGE + 0.5, VSS_RAIL[0] + 0.085, EDGE - 0.5, VSS_RAIL[1] - 0.085), 0.15, 0.17)
    ports["VSS"] = d.label(cell, "VSS", "m1", vss)

    # MIM row
    height = max(COUPLING, FIXED)
    top = MIM_Y + height + 0.14 + LANDING
    coupling_x = max(28.0, GAP + FIXED + 2.0)
    sheet_x = max(PAD[1], coupling_x + COUPLING + 0.14)
    middle = MIM_Y + FIXED / 2
    for side, tank in ((-1, "TANKP"), (+1, "TANKN")):
        d.mim(cell, mirrored(GAP, GAP + FIXED, side)[0], MIM_Y, FIXED, FIXED)
        coupling = d.mim(cell, mirrored(coupling_x, coupling_x + COUPLING, side)[0], MIM_Y, COUPLING, COUPLING)

        # the met4 sheet over both top plates, and this side's pad on it
        sx0, sx1 = mirrored(SPLIT, sheet_x, side)
        d.rect(cell, "m4", sx0, MIM_Y - 0.14, sx1, top)
        # Magic cannot stack a via4 on a MIM's via3, so the via4 arrays keep off the capm: a band
        # above the MIMs, and a column between the two MIMs where it is wide enough
        ax0, ax1 = mirrored(*PAD, side)
        landing = top - LANDING + 0.1
        d.cut_array(cell, "via4", (ax0 + 0.31, landing, ax1 - 0.31, top - 0.31), 0.8, 0.8)
        between = mirrored(GAP + FIXED + 0.2, coupling_x - 0.2, side)
        if between[1] - between[0] >= 0.8:
            d.cut_array(cell, "via4", (between[0], MIM_Y + 0.2, between[1], landing - 0.8), 0.8, 0.8)
        ports[tank] = d.label(cell, tank, "m5", d.rect(cell, "m5", ax0, MIM_Y - 0.14, ax1, top))

        # the other fixed MIM's bottom plate reaches across the gap to this sheet: xfixedp's in the
        # lower half, xfixedn's in the upper half
        lower = side > 0
        y0, y1 = (MIM_Y - 0.14, middle - SPLIT) if lower else (middle + SPLIT, MIM_Y + FIXED + 0.14)
        d.rect(cell, "m3", -side * GAP, y0, side * (GAP - REACH), y1)
        vx0, vx1 = mirrored(SPLIT + 0.09, GAP - REACH - 0.09, side)
        d.cut_array(cell, "via3", (vx0, y0 + 0.09, vx1, y1 - 0.09), 0.2, 0.2)

        # gate riser from the lower strap up to the coupling MIM's bottom plate
        rx0, rx1 = mirrored(*GATE_RISER, side)
        d.rect(cell, "m3", rx0, ROWS[0] - STRAP_OUT, rx1, MIM_Y + 4.0)
        plate = coupling["bottom"]
        d.rect(cell, "m3", *((rx0, MIM_Y - 0.14, plate[0] + 0.14, MIM_Y + 4.0) if side < 0 else
                             (plate[2] - 0.14, MIM_Y - 0.14, rx1, MIM_Y + 4.0)))

        # bias resistor: VSS end down to the rail, gate end over to the riser
        body = mirrored(RES_X, RES_X + RES_W, side)
        ends = d.res_high_po(cell, body[0], RES_Y, RES_W, RES_L)
        low, high = ends["a"], ends["b"]
        d.rect(cell, "m1", low[0], VSS_RAIL[0], low[2], low[3])
        foot = mirrored(GATE_RISER[1] - 2.0, GATE_RISER[1], side)
        d.via_stack(cell, (foot[0], high[1], foot[1], high[3]), "m1", "m3")
        d.rect(cell, "m1", min(high[0], foot[0]), high[1], max(high[2], foot[1]), high[3])
    return cell, ports


def main():
    _, ports = d.write(draw, "build/gds/vco_varactor_fixed.gds")
    for name, (layer, box) in ports.items():
        print(f"  {name:5s} {layer} {box}")


if __name__ == "__main__":
    main()

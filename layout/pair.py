"""vco_pair of circuits/vco_pair.spice drawn with gdstk, about the differential axis x = 0, in um.

    python3 -m layout.pair build/gds/vco_pair.gds

Floorplan, bottom to top: VSS rail over the substrate tap; TAIL rail; nmos row with its gate heads
above it; the two gate bias resistors, VBN between them on the axis; pmos row with its gate heads
below it, in an n-well; VDD rail over the well tap. Each row is ABBA repeated with a dummy pair
at each end tied to the row's source net, so the row is its own mirror image and both devices'
centroids lie on the axis. A drain band on met2 under met3 takes each tank net to a met3 spine at
its own side (TANKP at x < 0); each spine is merged with the bottom plate of the MIM beside it
and rises through via3 and via4 arrays to a met5 pad at the top edge. xcn (bottom plate TANKP) and
xrn sit at x < 0; xcp and xrp are their mirror images.
"""


import gdstk

from layout import devices as d

NAME = "vco_pair"
W, L = 5.0, 0.15
P_UNITS = 16             # two-finger units per pmos device: 32 fingers
N_UNITS = 10             # two-finger units per nmos device: 20 fingers
HEIGHT = 24.4            # the MIM with its bottom plate's 0.14 margin, and a little
MIM = 24.0
MIM_X = 25.86            # |x| of each MIM's inner capm edge: its bottom plate ends at |x| = 50
MIM_Y = (HEIGHT - MIM) / 2
SPINE = (19.0, 25.8)     # |x| of each tank spine on met3
PAD = (12.0, 50.0)       # |x| of each met5 pad
PAD_HEIGHT = 6.0
RES_W, RES_L = 0.35, 6.0
RES_AXIS = 1.5           # |x| of each resistor's VBN end

# y of rails and rows
VSS_RAIL = (0.0, 1.1)
TAIL_RAIL = (1.4, 2.5)
NMOS_Y = 3.0
RES_Y = 12.5
PMOS_Y = HEIGHT - 6.8
NTAP = (HEIGHT - 0.8, HEIGHT - 0.3)
VDD_RAIL = (HEIGHT - 1.1, HEIGHT)
# drain bands over a row, from its diffusion's bottom edge: lower and upper
BANDS = ((0.2, 2.35), (2.65, 4.8))


def row_nets(units, a, b, source, side):
    """Strips and gates of a row of ABBA units between two dummy pairs tied to source.

    a and b are (drain, gate, head level) of the two devices; side is where the real gates have
    their heads (+1 above the row), and the dummies have theirs on the other side."""
    pattern = "ABBA" * (2 * units // 4)
    if len(pattern) != 2 * units:
        raise ValueError(f"{units} units of each device make no whole ABBA groups")
    dummy = (source, -side, 0)
    strips, gates = [source] * 3, [dummy] * 2
    for unit in pattern:
        drain, gate, level = a if unit == "A" else b
        strips += [drain, source]
        gates += [(gate, side, level)] * 2
    return strips + [source] * 2, gates + [dummy] * 2


def centred(strips):
    """x of the left diffusion edge of a row of strips centred on the axis."""
    return -(len(strips) * d.SD + (len(strips) - 1) * L) / 2


def mirrored(x0, x1, side):
    """An |x| range on side -1 (x < 0) or +1."""
    return (-x1, -x0) if side < 0 else (x0, x1)


def band(cell, row, net, y0, y1, x0, x1):
    """A drain band on met2 under a met3 strap from x0 to x1: via1 columns onto the drain strips of
    net, via2 up to the strap."""
    box = d.rect(cell, "m2", x0, y0, x1, y1)
    d.rect(cell, "m3", x0, y0, x1, y1)
    for strip_net, strip in row["strips"]:
        if strip_net == net:
            lo, hi = max(y0, strip[1]) + 0.085, min(y1, strip[3]) - 0.085
            d.cut_array(cell, "via1", (strip[0] + 0.055, lo, strip[2] - 0.055, hi), 0.15, 0.17)
    d.cut_array(cell, "via2", (x0 + 0.085, y0 + 0.085, x1 - 0.085, y1 - 0.085), 0.2, 0.6)
    return box


def draw(lib=None):
    """The vco_pair cell (added to lib when given) and its ports {name: (layer, (x0, y0, x1, y1))}."""
    if lib is None:
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = lib.new_cell(NAME)
    ports = {}

    # pmos row: A = xpp (drain TANKP, gate TANKN), B = xpn (drain TANKN, gate TANKP); heads below
    strips, gates = row_nets(P_UNITS, ("TANKP", "TANKN", 1), ("TANKN", "TANKP", 0), "VDD", -1)
    px = centred(strips)
    pmos = d.mosfet(cell, "pfet_01v8", px, PMOS_Y, W, L, strips, gates)
    # nmos row: A = xnp (drain TANKP, gate GATEP), B = xnn (drain TANKN, gate GATEN); heads above
    strips, gates = row_nets(N_UNITS, ("TANKP", "GATEP", 0), ("TANKN", "GATEN", 1), "TAIL", +1)
    nx = centred(strips)
    nmos = d.mosfet(cell, "nfet_01v8_lvt", nx, NMOS_Y, W, L, strips, gates)

    # sources to their rails
    for net, box in pmos["strips"]:
        if net == "VDD":
            d.rect(cell, "m1", box[0], box[1], box[2], VDD_RAIL[0] + 0.1)
    for net, box in nmos["strips"]:
        if net == "TAIL":
            d.rect(cell, "m1", box[0], TAIL_RAIL[1] - 0.1, box[2], box[3])

    # rails on met1 and met2 along the bottom and top edges, taps and well
    edge = MIM_X + MIM + 0.14
    d.tap(cell, "p", (-20.0, 0.3, 20.0, 0.8))
    ports["VSS"] = d.label(cell, "VSS", "m1", d.rect(cell, "m1", -edge, VSS_RAIL[0], edge, VSS_RAIL[1]))
    well = (px - 0.3, PMOS_Y - 1.2, -px + 0.3, HEIGHT - 0.1)
    d.rect(cell, "nwell", *well)
    d.tap(cell, "n", (well[0] + 0.2, NTAP[0], well[2] - 0.2, NTAP[1]))
    ports["VDD"] = d.label(cell, "VDD", "m1", d.rect(cell, "m1", -edge, VDD_RAIL[0], edge, VDD_RAIL[1]))
    d.rect(cell, "m2", -edge, VDD_RAIL[0], edge, VDD_RAIL[1])
    d.cut_array(cell, "via1", (px, VDD_RAIL[0] + 0.085, -px, VDD_RAIL[1] - 0.085), 0.15, 0.17)
    d.via_stack(cell, (nx - 0.1, TAIL_RAIL[0], -nx + 0.1, TAIL_RAIL[1]), "m1", "m2")
    d.rect(cell, "m2", -2.5, 0.0, 2.5, TAIL_RAIL[1])
    ports["TAIL"] = d.label(cell, "TAIL", "m2", (-2.5, 0.0, 2.5, 1.0))

    # drain bands, out to the spine of their net: TANKP is the lower band of the nmos row and the
    # upper one of the pmos row, so that each tank net has one band nearer its row's gates
    spine_in, spine_out = SPINE
    for row, y, order in ((nmos, NMOS_Y, ("TANKP", "TANKN")), (pmos, PMOS_Y, ("TANKN", "TANKP"))):
        x0 = row["diffusion"][0]
        for net, (b0, b1) in zip(order, BANDS):
            xs = (-(spine_out - 0.3), -x0) if net == "TANKP" else (x0, spine_out - 0.3)
            band(cell, row, net, y + b0, y + b1, *xs)

    pad_y = HEIGHT - PAD_HEIGHT
    for side, tank, gate in ((-1, "TANKP", "GATEN"), (+1, "TANKN", "GATEP")):
        # spine merged with the bottom plate of the MIM beside it
        sx0, sx1 = mirrored(spine_in, spine_out, side)
        d.rect(cell, "m3", sx0, NMOS_Y, sx1, MIM_Y + MIM + 0.14)
        d.mim(cell, mirrored(MIM_X, MIM_X + MIM, side)[0], MIM_Y, MIM, MIM)
        # met4 landing under the pad: via3 down onto the spine, via4 up to the pad
        lx0, lx1 = mirrored(PAD[0], spine_out - 0.5, side)
        d.rect(cell, "m4", lx0, pad_y, lx1, HEIGHT)
        vx0, vx1 = mirrored(spine_in, spine_out - 0.5, side)
        d.cut_array(cell, "via3", (vx0 + 0.09, pad_y + 0.09, vx1 - 0.09, HEIGHT - 0.45), 0.2, 0.2)
        d.cut_array(cell, "via4", (lx0 + 0.31, pad_y + 0.31, lx1 - 0.31, HEIGHT - 0.31), 0.8, 0.8)
        ax0, ax1 = mirrored(*PAD, side)
        ports[tank] = d.label(cell, tank, "m5", d.rect(cell, "m5", ax0, pad_y, ax1, HEIGHT))

        # the pmos gates of this tank net (those of the other side's device): their bar out to the
        # spine, met1 to met3
        bar = pmos["bars"][(tank, -1, 0 if tank == "TANKP" else 1)]
        bx0, bx1 = mirrored(spine_in + 0.3, spine_in + 5.3, side)
        d.rect(cell, "m1", *((bx0, bar[1], bar[0], bar[3]) if side < 0 else (bar[2], bar[1], bx1, bar[3])))
        d.via_stack(cell, (bx0, PMOS_Y - 1.1, bx1, PMOS_Y - 0.1), "m1", "m3")

        # the nmos gates of this side's MIM: their bar out to a riser, met4 over the spine to the
        # MIM's top plate
        bar = nmos["bars"][(gate, +1, 1 if gate == "GATEN" else 0)]
        rx0, rx1 = mirrored(13.1, 14.6, side)
        riser = d.via_stack(cell, (rx0, NMOS_Y + W + 0.2, rx1, NMOS_Y + W + 1.7), "m1", "m4")
        d.rect(cell, "m1", *((rx0, bar[1], bar[0], bar[3]) if side < 0 else (bar[2], bar[1], rx1, bar[3])))
        tx0, tx1 = mirrored(14.6, MIM_X + 0.3, side)
        d.rect(cell, "m4", tx0, riser[1], tx1, riser[3])

        # bias resistor along x: gate end outside, VBN end near the axis; met1 down to the gate bar
        x0 = -(RES_AXIS + 2.2 + RES_L) if side < 0 else RES_AXIS + 2.2
        ends = d.res_high_po(cell, x0, RES_Y, RES_W, RES_L, horizontal=True)
        pad = ends["a"] if side < 0 else ends["b"]
        gx0, gx1 = mirrored(11.0, 11.5, side)
        d.rect(cell, "m1", gx0, bar[1], gx1, pad[3])
        d.rect(cell, "m1", min(gx0, pad[0]), pad[1], max(gx1, pad[2]), pad[3])

    # VBN: both resistors' inner ends joined across the axis, met4 down to the bottom edge
    vbn = d.rect(cell, "m1", -3.8, RES_Y - 0.3, 3.8, RES_Y + RES_W + 0.3)
    d.via_stack(cell, (-0.75, vbn[1], 0.75, vbn[3]), "m1", "m4")
    d.rect(cell, "m4", -0.75, 0.0, 0.75, vbn[3])
    ports["VBN"] = d.label(cell, "VBN", "m4", (-0.75, 0.0, 0.75, 1.5))
    return cell, ports


def main():
    _, ports = d.write(draw, "build/gds/vco_pair.gds")
    for name, (layer, box) in ports.items():
        print(f"  {name:5s} {layer} {box}")


if __name__ == "__main__":
    main()

"""vco_bank of circuits/vco_bank.spice drawn with gdstk about the differential axis x = 0, in um.

    python3 -m layout.bank build/gds/vco_bank.gds [build/scratch/vco_bank_lvs.spice]

The 31 cells of the bank are one column of identical cells between a dummy cell at each end, the
plate-bias divider below it and the VDD rail above it. A cell holds its TANKP MIM at x < 0 and
its TANKN MIM at x > 0, each over its bias resistor, with the switch on the axis between them, the
decoupling nfet below the switch and the inverter beside that. The code lines, VOFF, VON, VDD and
VSS run up the column on met2 between the switch and the MIMs. Bit 4 takes every other cell, bit
3 every fourth and so on, so that the centroid of every bit is the centre of the column. The MIMs
of up to four neighbouring cells share a met4 strap and one met5 tap pad on each tank rail.

A dummy cell is drawn like the others, with its devices tied to VSS (its n-well stays on VDD), so
that LVS drops them. The optional second argument writes the LVS schematic of the drawn block from the same
placement table.
"""

import pathlib
import re
import sys

import gdstk

from layout import devices as d

NAME = "vco_bank"
ROOT = pathlib.Path(__file__).resolve().parents[1]
BITS = 5
GROUP = 4                # most cells on one tap pad
PITCH = 7.0              # capm.2b and capm.11 keep the MIMs of two cells 1.48 um apart
BASE = 15.0              # y of the lowest cell, above the divider
EDGE = 84.0

# y in a cell
DECAP_Y = 0.4
DECAP_L = 2.5            # two fingers of 1.5 um make its w = 3
ROW_TOP = 1.9            # top of the decap and the inverter, whose heads share one level
SWITCH_Y = 3.4
BAND = ((3.5, 4.85), (5.0, 6.3))     # met2 over the switch: bottomp, bottomn
PLATE = (3.35, 6.365)    # met3 from the switch out to each bottom plate
GATE = (2.11, 3.19)      # met1 along the gate heads, across the code lines
BIAS = (1.35, 1.85)      # met3 from the inverter out to both resistors
MIM_Y = 0.775
MIM = 5.45
RES_Y = 1.45
RES_SPACE = 0.4
RES_SEGMENTS = 4

# |x| in a cell
SWITCH_X = 0.25
PTAP = (2.75, 3.25)
NTAP = (3.5, 3.95)
INVERTER_X = 4.25
TRACKS = ((6.0, 6.4), (6.8, 7.2), (7.6, 8.0), (8.4, 8.8), (9.2, 9.6))
NETS = {-1: ("VON", "VSS", "B4", "B2", "B0"), +1: ("VOFF", "VSS", "VDD", "B3", "B1")}
RISER = (10.2, 11.2)     # via stacks on the resistor ends
RES_X = 12.2             # inner end of each resistor body
MIM_X = 13.0

# tank rails and tap pads
RAIL = (12.0, 50.0)
PAD_HEIGHT = 9.0         # reaches the gaps on either side of the middle MIM of three


def placement():
    """The column from the top down, one (bit, group) a slot, (None, None) for a dummy."""
    active = []
    for k in range(2 ** BITS - 1):
        bit = next(b for b in range(BITS) if k % 2 ** (BITS - b) == 2 ** (BITS - 1 - b) - 1)
        active.append((bit, k // GROUP + 1))
    return [(None, None)] + active + [(None, None)]


SLOTS = placement()
GROUPS = max(group for _, group in SLOTS if group)
TOP = BASE + len(SLOTS) * PITCH


def slot_y(slot):
    return BASE + (len(SLOTS) - 1 - slot) * PITCH


def at(side, x0, x1):
    """An |x| range on side -1 (x < 0) or +1."""
    return (-x1, -x0) if side < 0 else (x0, x1)


def flip(box):
    return (-box[2], box[1], -box[0], box[3])


def track(side, net):
    return at(side, *TRACKS[NETS[side].index(net)])


def mid_y(box):
    return (box[1] + box[3]) / 2


def via1(cell, x, y):
    d.rect(cell, "via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def riser(cell, x, y):
    """via1 and via2 on a met1 strip 0.26 wide, under met3 that the caller draws."""
    via1(cell, x, y)
    d.rect(cell, "m2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)
    d.rect(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def resistor(cell, side, x, y, l, segments, width=0.35):
    """A horizontal res_high_po whose near ends face the axis on either side."""
    if side > 0:
        return d.res_high_po(cell, x, y, width, l, segments, RES_SPACE, horizontal=True)
    scratch = gdstk.Cell("scratch")
    ends = d.res_high_po(scratch, x, y, width, l, segments, RES_SPACE, horizontal=True)
    for polygon in scratch.polygons:
        cell.add(polygon.mirror((0, 0), (0, 1)))
    return {key: flip(box) for key, box in ends.items()}


def draw_cell(cell, y, bit):
    """One bank cell from y; bit None draws a dummy."""
    dummy = bit is None
    implants = []
    for side in (-1, +1):
        own, other = ("bottomp", "bottomn") if side < 0 else ("bottomn", "bottomp")

        # switch half: the outer strips are the far plate's
        x0 = SWITCH_X if side > 0 else -SWITCH_X - 5 * d.SD - 4 * 0.15
        half = d.mosfet(cell, "nfet_01v8", x0, y + SWITCH_Y, 3.0, 0.15,
                        [other, own, other, own, other], [("B", -1, 0)] * 4)
        implants.append(half["box"])
        for net, strip in half["strips"]:
            lo, hi = BAND[net == "bottomn"]
            d.cut_array(cell, "via1", (strip[0] + 0.055, y + lo + 0.085, strip[2] - 0.055, y + hi - 0.085), 0.15, 0.17)

        # plate wire out to the MIM, which takes the band of its own net
        px0, px1 = at(side, SWITCH_X, MIM_X)
        d.rect(cell, "m3", px0, y + PLATE[0], px1, y + PLATE[1])
        lo, hi = BAND[side > 0]
        vx0, vx1 = at(side, SWITCH_X + 0.1, SWITCH_X + 1.95)
        d.cut_array(cell, "via2", (vx0 + 0.085, y + lo + 0.085, vx1 - 0.085, y + hi - 0.085), 0.2, 0.2)
        mx = MIM_X if side > 0 else -MIM_X - MIM
        d.mim(cell, mx, y + MIM_Y, MIM, MIM)

        # substrate tap beside the switch
        tx0, tx1 = at(side, *PTAP)
        d.tap(cell, "p", (tx0, y + SWITCH_Y, tx1, y + SWITCH_Y + 3.0))
        sx0, sx1 = at(side, PTAP[0], TRACKS[1][1])
        d.rect(cell, "m1", sx0, y + 3.5, sx1, y + 3.85)
        via1(cell, sum(track(side, "VSS")) / 2, y + 3.675)

        # bias resistor under the MIM: the first segment's end to the bias wire, the last one's to the plate
        resistor(cell, side, RES_X, y + RES_Y, 100, RES_SEGMENTS)
        rx0, rx1 = at(side, *RISER)
        d.via_stack(cell, (rx0, y + RES_Y - 0.05, rx1, y + RES_Y + 0.4), "m1", "m3")
        top = y + RES_Y + (RES_SEGMENTS - 1) * (0.35 + RES_SPACE)
        d.via_stack(cell, (rx0, top - 0.05, rx1, top + 0.4), "m1", "m3")

    for lo, hi in BAND:
        d.rect(cell, "m2", -SWITCH_X - 2.05, y + lo, SWITCH_X + 2.05, y + hi)
    d.rect(cell, "nsdm", implants[0][0], implants[0][1], implants[1][2], implants[1][3])

    # code line decoupling on the axis, strips tied along the bottom to VON
    decap = d.mosfet(cell, "nfet_01v8", -(3 * d.SD + 2 * DECAP_L) / 2, y + DECAP_Y, ROW_TOP - DECAP_Y, DECAP_L,
                     ["VON"] * 3, [("B", +1, 0)] * 2)
    for _, strip in decap["strips"]:
        d.rect(cell, "m1", strip[0], y + 0.25, strip[2], strip[1])
    von = d.rect(cell, "m1", -TRACKS[1][1], y + 0.25, decap["strips"][-1][1][2], y + 0.6)

    # inverter: pfet at x > 0 with its n-tap, nfet at x < 0
    pfet = d.mosfet(cell, "pfet_01v8_lvt", INVERTER_X, y + ROW_TOP - 0.84, 0.84, 0.35,
                    ["bias", "VOFF"], [("B", +1, 0)], lone=(0,))
    nfet = d.mosfet(cell, "nfet_01v8", -INVERTER_X - 0.73, y + ROW_TOP - 0.42, 0.42, 0.15,
                    ["VON", "bias"], [("B", +1, 0)], lone=(0,))
    d.tap(cell, "n", (NTAP[0], y + ROW_TOP - 0.84, NTAP[1], y + ROW_TOP))
    # nsdm.1: one implant from the decap to the n-tap
    d.rect(cell, "nsdm", decap["box"][2] - 0.1, y + ROW_TOP - 0.965, NTAP[0], y + ROW_TOP + 0.125)
    d.rect(cell, "nwell", NTAP[0] - 0.18, y + ROW_TOP - 1.04, pfet["diffusion"][2] + 0.2, y + ROW_TOP + 0.2)
    d.rect(cell, "m1", NTAP[0], y + 0.25, NTAP[1], y + ROW_TOP - 0.84)
    vdd = d.rect(cell, "m1", NTAP[0], y + 0.25, TRACKS[2][1], y + 0.6)
    voff = d.rect(cell, "m1", pfet["strips"][1][1][0], y + 1.2, TRACKS[1][1], y + 1.55)
    source = nfet["strips"][0][1]
    von_source = d.rect(cell, "m1", -TRACKS[1][1], y + 1.5, source[2], y + 1.85)
    drain = nfet["strips"][1][1]
    d.rect(cell, "m1", drain[0], y + 1.3, drain[2], drain[3])
    d.rect(cell, "m3", -RISER[1], y + BIAS[0], RISER[1], y + BIAS[1])
    for _, strip in (pfet["strips"][0], nfet["strips"][1]):
        riser(cell, (strip[0] + strip[2]) / 2, y + (BIAS[0] + BIAS[1]) / 2)

    # gate line across the code lines
    d.rect(cell, "m1", -TRACKS[-1][1], y + GATE[0], TRACKS[-1][1], y + GATE[1])
    gate_y = y + (GATE[0] + GATE[1]) / 2

    # ties to the lines: an active cell's own, a dummy's to VSS but for its well
    if dummy:
        ties = [((-1, "VSS"), gate_y), ((+1, "VSS"), mid_y(voff)), ((-1, "VSS"), mid_y(von)),
                ((-1, "VSS"), mid_y(von_source))]
    else:
        code = f"B{bit}"
        ties = [((-1 if code in NETS[-1] else +1, code), gate_y), ((+1, "VOFF"), mid_y(voff)),
                ((-1, "VON"), mid_y(von)), ((-1, "VON"), mid_y(von_source))]
    for (side, net), height in ties + [((+1, "VDD"), mid_y(vdd))]:
        via1(cell, sum(track(side, net)) / 2, height)
    if not dummy:
        return

    # dummy: bias and both plates to VSS, each top plate down to its bottom plate
    for side in (-1, +1):
        x0, x1 = track(side, "VSS")
        d.cut_array(cell, "via2", (x0 + 0.04, y + BIAS[0] + 0.085, x1 - 0.04, y + BIAS[1] - 0.085), 0.2, 0.2)
        d.cut_array(cell, "via2", (x0 + 0.04, y + 4.2, x1 - 0.04, y + PLATE[1] - 0.3), 0.2, 0.2)
        mx0, mx1 = at(side, MIM_X - 1.4, MIM_X + 0.1)
        d.rect(cell, "m4", mx0, y + 3.5, mx1, y + 6.1)
        vx0, vx1 = at(side, MIM_X - 1.4, MIM_X - 0.25)
        d.cut_array(cell, "via3", (vx0 + 0.09, y + 3.59, vx1 - 0.09, y + 6.01), 0.2, 0.2)


def draw_divider(cell):
    """The plate-bias divider and its MIMs under the column, above the VSS rail."""
    # MIMs: xoffcap at x > 0 on the VOFF line, xoncap at x < 0 on the VON line
    for side, net in ((+1, "VOFF"), (-1, "VON")):
        x0, _ = at(side, 1.5, 11.5)
        mim = d.mim(cell, x0, 2.0, 10.0, 10.0)
        # bottom plate down to the rail
        bx0, bx1 = at(side, 2.0, 5.5)
        d.rect(cell, "m3", bx0, 0.1, bx1, 2.0)
        d.via_stack(cell, (bx0, 0.1, bx1, 1.5), "m1", "m3")
        # top plate up past capm.11 to its line
        lx0, lx1 = track(side, net)
        d.rect(cell, "m4", lx0 - 0.2, mim["top"][3] - 0.5, lx1 + 0.2, 14.2)
        d.via_stack(cell, (lx0 - 0.2, 13.4, lx1 + 0.2, 14.2), "m2", "m4")

    # xoffhigh and xofflow at x > 0, xonlow at x < 0, near ends towards the code lines
    high = resistor(cell, +1, 14.7, 2.5, 12.5, 2)
    low = resistor(cell, +1, 14.7, 5.0, 12.5, 2)
    onlow = resistor(cell, -1, 14.7, 5.75, 3.0, 1, width=1.41)
    lines = ((high["a"], +1, "VDD"), (high["b"], +1, "VOFF"), (low["a"], +1, "VOFF"), (low["b"], -1, "VON"))
    for pad, side, net in lines:
        x0, x1 = track(side, net)
        d.rect(cell, "m1", x0, pad[1], pad[2], pad[3])
        via1(cell, (x0 + x1) / 2, mid_y(pad))
    near = onlow["a"]
    d.rect(cell, "m1", near[0], near[1], track(-1, "VON")[1], near[3])

    # xfoot beside xonlow: sources to the rail, FOOT up on met2, EN down to the bottom edge
    foot = d.mosfet(cell, "nfet_01v8", -22.0, 2.0, 2.0, 0.15, ["VSS", "FOOT", "VSS"], [("EN", +1, 0)] * 2)
    for net, strip in foot["strips"]:
        if net == "VSS":
            d.rect(cell, "m1", strip[0], 0.5, strip[2], strip[3])
    strip = foot["strips"][1][1]
    d.rect(cell, "m1", strip[0], 1.7, strip[2], strip[3])
    fx = (strip[0] + strip[2]) / 2
    via1(cell, fx, 1.95)
    far = onlow["b"]
    d.rect(cell, "m2", fx - 0.14, 1.765, fx + 0.14, mid_y(far) + 0.3)
    d.rect(cell, "m2", fx - 0.14, mid_y(far) - 0.3, far[2], mid_y(far) + 0.3)
    via1(cell, (far[0] + far[2]) / 2, mid_y(far))
    bar = foot["bars"][("EN", +1, 0)]
    d.rect(cell, "m1", -24.0, bar[1], bar[2], bar[3])
    d.rect(cell, "m1", -24.0, bar[1] - 0.1, -23.4, bar[3] + 0.1)
    via1(cell, -23.7, mid_y(bar))
    d.rect(cell, "m2", -23.9, 0.0, -23.5, bar[3] + 0.1)

    d.tap(cell, "p", (-40.0, 0.25, -12.5, 0.75))
    d.tap(cell, "p", (12.5, 0.25, 40.0, 0.75))


def draw(lib=None):
    """The vco_bank cell (added to lib when given) and its ports {name: (layer, (x0, y0, x1, y1))}."""
    if lib is None:
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = lib.new_cell(NAME)
    ports = {}

    for slot, (bit, _) in enumerate(SLOTS):
        draw_cell(cell, slot_y(slot), bit)
    draw_divider(cell)

    # lines up the column: code lines from the bottom edge, supplies from their rails
    starts = {"VSS": 0.0, "VDD": 2.3, "VOFF": 3.1, "VON": 5.6}
    for side, nets in NETS.items():
        for net in nets:
            x0, x1 = track(side, net)
            top = TOP + (1.5 if net == "VDD" else 0.2)
            d.rect(cell, "m2", x0, starts.get(net, 0.0), x1, top)
            if net.startswith("B"):
                ports[net] = d.label(cell, net, "m2", (x0, 0.0, x1, 1.0))
            if net == "VSS":
                d.cut_array(cell, "via1", (x0 + 0.055, 0.1, x1 - 0.055, 0.9), 0.15, 0.17)
    ports["EN"] = d.label(cell, "EN", "m2", (-23.9, 0.0, -23.5, 1.0))

    ports["VSS"] = d.label(cell, "VSS", "m1", d.rect(cell, "m1", -EDGE, 0.0, EDGE, 1.0))
    rail = (-EDGE, TOP + 0.5, EDGE, TOP + 1.5)
    d.rect(cell, "m2", *rail)
    ports["VDD"] = d.label(cell, "VDD", "m1", d.rect(cell, "m1", *rail))
    x0, x1 = track(+1, "VDD")
    d.cut_array(cell, "via1", (x0 + 0.055, rail[1] + 0.085, x1 - 0.055, rail[3] - 0.085), 0.15, 0.17)

    # groups: one met4 strap over each side's top plates and a met5 tap pad over its rail
    for group in range(1, GROUPS + 1):
        members = [slot for slot, (_, g) in enumerate(SLOTS) if g == group]
        low, high = slot_y(members[-1]) + MIM_Y + 0.05, slot_y(members[0]) + MIM_Y + MIM - 0.05
        middle = (low + high) / 2
        for side, tank in ((-1, "TANKP"), (+1, "TANKN")):
            sx0, sx1 = at(side, MIM_X + 0.05, MIM_X + MIM - 0.05)
            d.rect(cell, "m4", sx0, low, sx1, high)
            # via4 only between the MIMs: Magic loses a top plate whose via3 lie under via4
            py0, py1 = middle - PAD_HEIGHT / 2, middle + PAD_HEIGHT / 2
            for upper in members[:-1]:
                gap = slot_y(upper)
                if py0 + 0.71 <= gap <= py1 - 0.71:
                    d.cut_array(cell, "via4", (sx0 + 0.19, gap - 0.4, sx1 - 0.19, gap + 0.4), 0.8, 0.8)
            ax0, ax1 = at(side, *RAIL)
            name = f"{tank}_{group}"
            ports[name] = d.label(cell, name, "m5", d.rect(cell, "m5", ax0, py0, ax1, py1))
    return cell, ports


def schematic():
    """The LVS schematic: the cell without its estimated capacitors, one instance a slot on its group's tank nodes."""
    text = (ROOT / "circuits/vco_bank.spice").read_text()
    cell = re.search(r"^\.subckt vco_bank_cell .*?^\.ends vco_bank_cell", text, re.M | re.S).group(0)
    block = re.search(r"^\.subckt vco_bank .*?^\.ends vco_bank\b", text, re.M | re.S).group(0)
    kept = [line for line in cell.splitlines() if line[:1].lower() in (".", "x")]
    divider = [line for line in block.splitlines() if line[:1].lower() == "x" and "vco_bank_cell" not in line]
    ports = [f"TANKP_{g}" for g in range(1, GROUPS + 1)] + [f"TANKN_{g}" for g in range(1, GROUPS + 1)]
    ports += [f"B{bit}" for bit in range(BITS - 1, -1, -1)] + ["EN", "VDD", "VSS"]
    lines = ["* vco_bank as drawn by layout/bank.py, one pair of tank nodes a tap pad group", ""]
    lines += kept + ["", f".subckt vco_bank {' '.join(ports)}", ""] + divider + [""]
    counts = {}
    for bit, group in SLOTS:
        if bit is not None:
            index = counts[bit] = counts.get(bit, -1) + 1
            lines.append(f"xbit{bit}_{index} TANKP_{group} TANKN_{group} B{bit} VOFF VON VDD VSS vco_bank_cell")
    return "\n".join(lines + [".ends vco_bank", ""])


def main():
    _, ports = d.write(draw, "build/gds/vco_bank.gds")
    if len(sys.argv) > 2:
        spice = pathlib.Path(sys.argv[2])
        spice.parent.mkdir(parents=True, exist_ok=True)
        spice.write_text(schematic())
        print(f"wrote {spice}")
    for slot, (bit, group) in enumerate(SLOTS):
        print(f"  slot {slot:2d}  y {slot_y(slot):7.3f}  {'dummy' if bit is None else f'bit {bit}':6s} {group or ''}")
    for name, (layer, box) in ports.items():
        print(f"  {name:8s} {layer} {box}")


if __name__ == "__main__":
    main()

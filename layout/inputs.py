"""vco_inputs of circuits/vco_inputs.spice drawn with gdstk, in um.

    python3 -m layout.inputs build/gds/vco_inputs.gds

One RC filter for each static logic input, stacked from the bottom: EN, then T3 to T0. In each row
a res_high_po runs from the pin on the left edge to the bottom plate of a MIM whose top plate is
VSS, and the core's side of the input leaves that bottom plate on met3 at the right edge. The MIMs
are aligned on the right, where their top plates reach a VSS strip of met4.
"""

import gdstk

from layout import devices as d

NAME = "vco_inputs"
# input and MIM side, bottom row first
ROWS = (("EN", 30.0), ("T3", 12.0), ("T2", 12.0), ("T1", 12.0), ("T0", 12.0))
RES_W, RES_L = 1.41, 8.0
HEAD = 2.2               # contact end of the resistor beyond its body
PIN = 0.8
BODY_X = PIN + 1.0 + HEAD
ROW_SPACE = 2.0          # between bottom plates, over capm.2b and capm.11
OUTPUT = 1.0             # height of each row's met3 out to the right edge
STRIP = 2.0
MIM_RIGHT = BODY_X + RES_L + HEAD + 2.5 + max(side for _, side in ROWS)
WIDTH = MIM_RIGHT + 0.14 + 1.5 + STRIP


def row(cell, name, y, side, ports):
    """One filter with the bottom of its MIM's bottom plate at y."""
    plate = d.mim(cell, MIM_RIGHT - side, y + 0.14, side, side)
    middle = y + 0.14 + side / 2

    # resistor at the MIM's height, the pin on met2 at the left edge
    ends = d.res_high_po(cell, BODY_X, middle - RES_W / 2, RES_W, RES_L, horizontal=True)
    near = ends["a"]
    d.rect(cell, "m1", 0.0, middle - 0.3, near[2], middle + 0.3)
    d.rect(cell, "m2", 0.0, middle - 0.3, PIN, middle + 0.3)
    d.rect(cell, "via1", PIN / 2 - 0.075, middle - 0.075, PIN / 2 + 0.075, middle + 0.075)
    ports[name] = ("m2", (0.0, d.snap(middle - 0.3), PIN, d.snap(middle + 0.3)))

    # far end up to met3 and into the bottom plate
    far = ends["b"]
    d.via_stack(cell, far, "m1", "m3")
    d.rect(cell, "m3", far[2], far[1], plate["bottom"][0], far[3])

    # core side out of the bottom plate on met3, under the VSS strip
    out = d.rect(cell, "m3", plate["bottom"][2], middle - OUTPUT / 2, WIDTH, middle + OUTPUT / 2)
    ports[name + "_CORE"] = ("m3", (d.snap(WIDTH - 0.5), out[1], WIDTH, out[3]))

    # top plate over to the VSS strip
    top = plate["top"]
    d.rect(cell, "m4", top[2] - 0.5, top[1], WIDTH - STRIP / 2, top[3])


def draw(lib=None):
    """The vco_inputs cell (added to lib when given) and its ports {name: (layer, (x0, y0, x1, y1))}."""
    if lib is None:
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = lib.new_cell(NAME)
    ports = {}
    y = 0.0
    for name, side in ROWS:
        row(cell, name, y, side, ports)
        y += side + 0.28 + ROW_SPACE
    height = d.snap(y - ROW_SPACE)
    ports["VSS"] = ("m4", d.rect(cell, "m4", WIDTH - STRIP, 0.0, WIDTH, height))
    return cell, ports


def main():
    _, ports = d.write(draw, "build/gds/vco_inputs.gds")
    for name, (layer, box) in ports.items():
        print(f"  {name:8s} {layer} {box}")


if __name__ == "__main__":
    main()

"""Parallel fingers of an extracted netlist folded into one instance each.

    python3 -m dioptra_lc.fold build/extracted/vco_core.spice build/extracted/vco_core_folded.spice

Magic gives one MOSFET a finger. Fingers that share all four nets, the model, w and l are one
device with m = N to ngspice, which evaluates it once instead of N times. Their junctions differ
between inner and outer fingers, and Magic gives a shared strip to one finger only (as = 0, ps = 0
on the other), so the folded device takes the mean area and the mean sidewall. Junction charge and
current are linear in area and sidewall, so m times the mean is the sum. The sidewall is the
perimeter less the gate edge (the width), which the model clamps at zero, so the mean is taken of
the clamped sidewalls. Every other line, each capacitor and resistor among them, is kept as it is.

With --spine, the body of each tank spine resistor is tied back to its conductor. Magic gives the
metal under a resistor marker to the device and the body's capacitance to a net of its own, which
signoff holds with a 1e15 ohm resistor to ground, so that the tank would carry none of the spine's
capacitance. Each spine resistor is split into two halves of its length with the body net between
them, the T model of a short distributed line; layout/vco_core.py names the bodies.
"""

import argparse
import pathlib
import re
import sys

MOSFET = re.compile(r"^sky130_fd_pr__(nfet|pfet)_\w+$", re.I)
JUNCTIONS = ("ad", "as", "pd", "ps")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}


class FoldError(ValueError):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?", text.lower())
    if not match:
        raise FoldError(f"{text!r} is not a number")
    return float(match[1]) * SCALE.get(match[2] or "", 1.0)


def parameters(words, line):
    found = {}
    for word in words:
        if "=" not in word:
            raise FoldError(f"a MOSFET line holds more than four nets: {line!r}")
        name, value = word.split("=", 1)
        found[name.lower()] = value
    return found


def fold(text):
    """The netlist text with each subcircuit's parallel fingers folded; returns (text, before, after)."""
    if re.search(r"(?m)^\+", text):
        raise FoldError("continuation lines are not expected in an extracted netlist")
    out, groups = [], {}
    before = after = 0
    inside = False
    for line in text.split("\n"):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            if inside:
                raise FoldError("a .subckt opens inside another")
            inside = True
        elif head == ".ends":
            if not inside:
                raise FoldError(".ends without a .subckt")
            for (nets, model, fixed), (count, sums, width) in groups.items():
                means = [f"{name}={sums[name] / count + (width if name in ('pd', 'ps') else 0):.6g}"
                         for name in JUNCTIONS]
                out.append(" ".join([f"XF{after}", *nets, model, *fixed, *means, f"m={count}"]))
                after += 1
            groups.clear()
            inside = False
        elif inside and head.startswith("x") and len(words) > 5 and MOSFET.match(words[5]):
            found = parameters(words[6:], line)
            if "w" not in found or not all(name in found for name in JUNCTIONS):
                raise FoldError(f"a MOSFET line lacks w or its junctions: {line!r}")
            before += 1
            width = number(found["w"])
            count = int(number(found.pop("m", "1")))
            fixed = tuple(sorted(f"{name}={value}" for name, value in found.items() if name not in JUNCTIONS))
            key = (tuple(words[1:5]), words[5], fixed)
            total, sums, _ = groups.get(key, (0, dict.fromkeys(JUNCTIONS, 0.0), width))
            for name in JUNCTIONS:
                value = number(found[name])
                sums[name] += count * (max(0.0, value - width) if name in ("pd", "ps") else value)
            groups[key] = (total + count, sums, width)
            continue
        out.append(line)
    if inside:
        raise FoldError("the last .subckt is never closed")
    if before == 0:
        raise FoldError("the netlist holds no MOSFET")
    return "\n".join(out), before, after


RESISTOR = re.compile(r"^sky130_fd_pr__res_generic_m\d$", re.I)


def tie_bodies(text, bodies):
    """The netlist with each body net of bodies {net: (end, end)} between two halves of its resistor."""
    wanted = {net.lower(): {a.lower(), b.lower()} for net, (a, b) in bodies.items()}
    tied, out = set(), []
    floating = {words[1].lower() for words in map(str.split, text.split("\n"))
                if len(words) == 4 and words[0].lower().startswith("rfloat") and words[2] == "0"}
    for line in text.split("\n"):
        words = line.split()
        if len(words) == 4 and words[0].lower().startswith("rfloat") and words[1].lower() in wanted:
            continue
        if len(words) >= 4 and words[0][:1].lower() == "r" and RESISTOR.match(words[3]):
            ends = {words[1].lower(), words[2].lower()}
            body = [net for net, pair in wanted.items() if pair == ends]
            if len(body) == 1:
                values = dict(word.split("=", 1) for word in words[4:] if "=" in word)
                if "l" not in values:
                    raise FoldError(f"a spine resistor has no length: {line!r}")
                half = f"l={number(values['l']) / 2:.6g}"
                rest = [word if not word.lower().startswith("l=") else half for word in words[4:]]
                out.append(" ".join([words[0] + "a", words[1], body[0], words[3], *rest]))
                out.append(" ".join([words[0] + "b", body[0], words[2], words[3], *rest]))
                tied.add(body[0])
                continue
        out.append(line)
    if tied != set(wanted):
        raise FoldError(f"no spine resistor between the ends of {', '.join(sorted(set(wanted) - tied))}")
    missing = set(wanted) - floating
    if missing:
        raise FoldError(f"the extraction holds no floating body net {', '.join(sorted(missing))}")
    loose = sorted(net for net in floating - set(wanted) if net.endswith("_m5"))
    if loose:
        raise FoldError(f"floating met5 that is no spine body: {', '.join(loose)}")
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--spine", action="store_true", help="tie the spine resistors' bodies (layout/vco_core.py)")
    args = parser.parse_args(argv)
    source = pathlib.Path(args.source)
    if not source.exists():
        print(f"fold: {source} does not exist; run signoff extract first", file=sys.stderr)
        return 1
    try:
        text, before, after = fold(source.read_text())
        if args.spine:
            from layout import vco_core
            text = tie_bodies(text, vco_core.bodies())
    except FoldError as error:
        print(f"fold: {source}: {error}", file=sys.stderr)
        return 1
    target = pathlib.Path(args.target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* {source.name} with parallel fingers folded by dioptra_lc/fold.py\n" + text)
    print(f"fold: {before} MOSFET lines into {after}" + (", spine bodies tied" if args.spine else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Small helpers for the project's own ngspice runs outside signoff."""

import os
import pathlib
import re
import subprocess

# drain or source strip beside a contacted gate, in um
DIFFUSION = 0.29

ROOT = pathlib.Path(__file__).resolve().parents[1]
CELLS = ("vco_core.spice", "vco_buffer.spice")

INIT = ["set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck", "set numdgt=10"]


def kit_library(process):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = pathlib.Path(root, "sky130A/libs.tech/combined/sky130.lib.spice")
    if not path.exists():
        raise RuntimeError(f"the kit's model library {path} is missing")
    return f".lib {path} {process}"


def geometry(width, fingers=1):
    """ad, as, pd and ps of a device of total width w in fingers, with shared inner strips."""
    finger = width / fingers
    drains = (fingers + 1) // 2
    sources = fingers // 2 + 1
    area_d = drains * finger * DIFFUSION
    area_s = sources * finger * DIFFUSION
    return (f"ad={area_d:.4g} as={area_s:.4g} "
            f"pd={2 * drains * (finger + DIFFUSION):.4g} ps={2 * sources * (finger + DIFFUSION):.4g}")


MACRO = "xdut vdd 0 en iref vtune b4 b3 b2 b1 b0 t3 t2 t1 t0 outp outn dioptra_lc"


def macro_deck(title, header, netlist, params, body, instances=MACRO):
    """A deck of the whole macro on signoff's models and cell netlist, with the shared bench harness.

    The macro's own file includes the cells' schematics, which signoff's netlist replaces, so those
    two includes are dropped here. A bench that takes the macro apart gives its own instances.
    """
    macro = ROOT / "circuits" / "dioptra_lc.spice"
    kept = []
    for line in macro.read_text().split("\n"):
        words = line.split()
        if words[:1] == [".include"]:
            if words[1] in CELLS:
                continue
            line = f".include {(macro.parent / words[1]).resolve()}"
        kept.append(line)
    settings = " ".join(f"{name}={value}" for name, value in params.items())
    return "\n".join([
        title,
        f'.include "{header}"',
        f'.include "{netlist}"',
        *kept,
        f".include {ROOT / 'benches' / 'divider_load.spice'}",
        f".param {settings}",
        f".include {ROOT / 'benches' / 'harness.spice'}",
        instances,
        body,
        ".end",
    ]) + "\n"


def write_init(folder, osdi=()):
    lines = INIT + [f"osdi {pathlib.Path(path).resolve()}" for path in osdi]
    pathlib.Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck_path, minutes=10, log=None, osdi=()):
    """Run ngspice in the deck's folder and return its output; a failure raises, and log keeps the output.

    osdi lists compiled Verilog-A models to load before the deck is read.
    """
    deck_path = pathlib.Path(deck_path)
    write_init(deck_path.parent, osdi)
    done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent, capture_output=True,
                          text=True, timeout=minutes * 60)
    text = done.stdout + done.stderr
    if log:
        pathlib.Path(log).write_text(text)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted", text):
        raise RuntimeError(f"ngspice failed on {deck_path}:\n{text[-3000:]}")
    return text


CORNERS = {
    "tt": {"process": "tt", "vdd": 1.8, "temp": 27, "passives": "nom"},
    "slow_cold": {"process": "ss", "vdd": 1.62, "temp": -40, "passives": "high"},
    "fast_hot": {"process": "ff", "vdd": 1.98, "temp": 85, "passives": "low"},
}


def corner_header(corner, process=None, vdd=None, temp=None, passives=None):
    """Model lines of a corner, with the kit's passive corner swapped in beside slow or fast transistors."""
    setting = dict(CORNERS[corner]) if corner else {}
    for key, value in (("process", process), ("vdd", vdd), ("temp", temp), ("passives", passives)):
        if value is not None:
            setting[key] = value
    root = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined")
    lines = list(_section(root / "sky130.lib.spice", setting["process"]))
    text = "\n".join(lines)
    if setting["passives"] != "nom":
        level = setting["passives"]
        name = "high" if level == "high" else "low"
        text = text.replace("res_nom", f"res_{name}").replace("cap_nom", f"cap_{name}")
        text = text.replace("res_typical__cap_typical", f"res_{name}__cap_{name}")
    return text + f"\n.temp {setting['temp']}\n.param vdd={setting['vdd']}\n"


def _section(path, name):
    body = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)[1]
    for line in body.split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def at_corner(deck_text, corner, **override):
    """A deck with its kit .lib line, .temp and vdd replaced by a corner's."""
    header = corner_header(corner, **override)
    text = re.sub(r"(?im)^\.temp\s+\S+\s*$", "", deck_text)
    text = re.sub(r"(?im)^\.param\s+vdd\s*=\s*\S+\s*$", "", text)
    return re.sub(r"(?im)^\.lib\s+\S*sky130\.lib\.spice\s+\w+\s*$", lambda _: header, text, count=1)


def main(argv=None):
    import argparse
    import shutil
    import sys
    import tempfile
    parser = argparse.ArgumentParser(description="run a hand deck at a corner, in a folder of its own")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--process")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--passives", choices=["nom", "high", "low"])
    parser.add_argument("--keep", help="folder that keeps the run")
    args = parser.parse_args(argv)
    source = pathlib.Path(args.deck).resolve()
    folder = pathlib.Path(args.keep or tempfile.mkdtemp(prefix="dioptra_"))
    folder.mkdir(parents=True, exist_ok=True)
    text = source.read_text().replace("$ROOT", str(pathlib.Path.cwd()))
    text = re.sub(r"(?im)^(\.include\s+)(?![/$])(\S+)", lambda m: m[1] + str((source.parent / m[2]).resolve()), text)
    deck = folder / source.name
    deck.write_text(at_corner(text, args.corner, process=args.process, vdd=args.vdd, temp=args.temp,
                              passives=args.passives))
    try:
        print(run(deck, minutes=60))
    except RuntimeError as error:
        print(error, file=sys.stderr)
        return 1
    finally:
        if not args.keep:
            shutil.rmtree(folder, ignore_errors=True)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())

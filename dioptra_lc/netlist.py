"""Subcircuits of a SPICE netlist, and the MOSFETs of an instance flattened down to its leaves."""

import dataclasses
import re

MOSFET = re.compile(r"^sky130_fd_pr__(nfet|pfet)_\w+$", re.I)


class NetlistError(ValueError):
    pass


@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list = dataclasses.field(default_factory=list)


def lines(text):
    """Logical lines: comments dropped, '+' continuations joined, in lower case."""
    joined = []
    for raw in text.split("\n"):
        line = raw.split("$ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"continuation with nothing before it: {raw!r}")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    return [line.lower() for line in joined]


def read(text):
    """Every .subckt of the text, by name, with its X instances as (name, nodes, model)."""
    found, current = {}, None
    for line in lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current:
                raise NetlistError(f".subckt {words[1]} opens inside {current.name}")
            current = Subcircuit(words[1], [word for word in words[2:] if "=" not in word])
        elif words[0] == ".ends":
            if not current:
                raise NetlistError(".ends without a .subckt")
            found[current.name] = current
            current = None
        elif current and words[0].startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) < 2:
                raise NetlistError(f"instance with no nodes: {line!r}")
            current.instances.append((words[0], plain[:-1], plain[-1]))
    if current:
        raise NetlistError(f".subckt {current.name} is never closed")
    return found


def leaves(subcircuits, model, nodes, path):
    """(instance path, model, [node, ...]) of every instance inside one instance of model whose model
    is no subcircuit of the netlist.

    nodes are the instance's node names as seen from outside; inner nets become path.net.
    """
    if model not in subcircuits:
        raise NetlistError(f"no subcircuit {model} in the netlist")
    cell = subcircuits[model]
    if len(nodes) != len(cell.ports):
        raise NetlistError(f"{path} gives {len(nodes)} nodes to {model}, which has {len(cell.ports)} ports")
    outside = dict(zip(cell.ports, nodes))

    def net(name):
        if name in ("0", "gnd"):
            return "0"
        return outside.get(name, f"{path}.{name}")

    for name, inner, kind in cell.instances:
        where = f"{path}.{name}"
        if kind in subcircuits:
            yield from leaves(subcircuits, kind, [net(node) for node in inner], where)
        else:
            yield where, kind, [net(node) for node in inner]


def mosfets(subcircuits, model, nodes, path):
    """(instance path, model, {d, g, s, b: node}) of every MOSFET inside one instance of model."""
    for where, kind, inner in leaves(subcircuits, model, nodes, path):
        if MOSFET.match(kind):
            if len(inner) != 4:
                raise NetlistError(f"{where} is a MOSFET with {len(inner)} nodes")
            yield where, kind, dict(zip("dgsb", inner))

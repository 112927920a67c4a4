"""Flattens a SPICE deck into the kit devices it holds, with ngspice's hierarchical node names."""

import dataclasses
import re
from pathlib import Path

KIT_PREFIX = "sky130_fd_pr__"
KIT_FILE = re.compile(r"/libs\.tech/|/sky130_fd_pr/|sky130\.lib\.spice$")


class NetlistError(Exception):
    pass


@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list


@dataclasses.dataclass
class Device:
    path: str
    model: str
    nodes: list


def _logical_lines(path, seen=()):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no such netlist: {path}")
    raw = path.read_text(errors="replace").split("\n")
    joined = []
    for number, line in enumerate(raw):
        if number == 0 and not seen and not line.startswith("."):
            continue  # title line
        line = re.sub(r"(\s\$\s.*|\s\$$|;.*)$", "", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    control = False
    for line in joined:
        word = line.split()[0].lower()
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif control:
            continue
        elif word.startswith(".inc"):
            name = line.split(None, 1)[1].strip().strip("'\"")
            if KIT_FILE.search(name):
                continue
            other = path.parent / name if not Path(name).is_absolute() else Path(name)
            if other.resolve() in seen:
                continue
            yield from _logical_lines(other, (*seen, path.resolve()))
        else:
            yield line


def read(path):
    """Returns (subcircuits by lower-case name, top-level element lines)."""
    subcircuits, top, inside = {}, [], None
    for line in _logical_lines(path):
        words = line.split()
        first = words[0].lower()
        if first == ".subckt":
            if inside is not None:
                raise NetlistError(f"nested .subckt {words[1]} in {inside.name}")
            ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
            inside = Subcircuit(words[1].lower(), ports, [])
        elif first == ".ends":
            if inside is None:
                raise NetlistError(".ends without .subckt")
            subcircuits[inside.name] = inside
            inside = None
        elif first.startswith("."):
            continue
        elif inside is not None:
            inside.elements.append(line)
        else:
            top.append(line)
    if inside is not None:
        raise NetlistError(f".subckt {inside.name} has no .ends")
    return subcircuits, top


def _instance(line):
    """Name, nodes and subcircuit of an X line."""
    words = re.sub(r"\s*=\s*", "=", line).split()
    plain = [word for word in words[1:] if "=" not in word and word.lower() != "params:"]
    if len(plain) < 2:
        raise NetlistError(f"can't read the instance: {line}")
    return words[0].lower(), [node.lower() for node in plain[:-1]], plain[-1].lower()


def flatten(path):
    """Every kit device instantiated by an X line, at any depth, with its nodes as ngspice names them."""
    subcircuits, top = read(path)
    devices = []

    def expand(lines, prefix, mapping, stack):
        for line in lines:
            if line[0].lower() != "x":
                continue
            name, nodes, model = _instance(line)
            full = [mapping.get(node, node if node in ("0", "gnd") else prefix + node) for node in nodes]
            if model.startswith(KIT_PREFIX):
                devices.append(Device(prefix + name, model, full))
            elif model in subcircuits:
                if model in stack:
                    raise NetlistError(f"{model} contains itself")
                part = subcircuits[model]
                if len(part.ports) != len(full):
                    raise NetlistError(f"{prefix + name}: {model} has {len(part.ports)} ports, given {len(full)}")
                expand(part.elements, prefix + name + ".", dict(zip(part.ports, full)), (*stack, model))
            else:
                raise NetlistError(f"{prefix + name}: no subcircuit {model}")

    expand(top, "", {}, ())
    return devices


def save_card(path):
    """A .save card of every kit device terminal under the deck's top instances, and vneg."""
    nodes = sorted({node for device in flatten(path) for node in device.nodes} - {"0", "gnd"})
    return ".save i(vvdd) v(vneg) " + " ".join(f"v({node})" for node in nodes)


if __name__ == "__main__":
    import sys

    if len(sys.argv) != 3 or sys.argv[1] != "save":
        sys.exit("usage: python3 -m maiwell.netlist save DECK")
    try:
        print(save_card(sys.argv[2]))
    except NetlistError as error:
        sys.exit(f"netlist: error: {error}")

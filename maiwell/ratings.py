"""Forward bias of every junction and voltage over rating of every device, from a deck and its saved node voltages.

Usage: python3 -m maiwell.ratings DECK RAW [--from SECONDS]
Prints forward (V, largest forward bias of any junction) and stress (largest voltage as a share of its rating).
"""

import argparse
import dataclasses
import re
import sys

import numpy as np

from . import netlist, rawfile

THIN = 1.98
JUNCTION_REVERSE = 10.0

# terminal pairs and their rating, by model
PAIRS = [
    (r"__[np]fet_01v8", [("d", "g", THIN), ("d", "s", THIN), ("d", "b", THIN), ("g", "s", THIN), ("g", "b", THIN), ("s", "b", THIN)]),
    (r"__[np]fet_g5v0d10v5", [("g", "s", 5.5), ("g", "b", 5.5), ("d", "s", 10.5), ("d", "b", 10.5), ("g", "d", 10.5)]),
    (r"__cap_mim_m3_[12]", [("c0", "c1", 5.0)]),
    (r"__res_high_po", [("r0", "r1", 5.0)]),
]
TERMINALS = [
    (r"fet_", ["d", "g", "s", "b"]),
    (r"__cap_mim", ["c0", "c1"]),
    (r"__res_", ["r0", "r1", "b"]),
    (r"diode_", ["a", "c"]),
]
# the specification bounds the shunt and clamp gate-source voltage tighter than the device rating
# an extracted core is flat, so there the device is known by its gate net (xshunt_gate and the like)
OWN_BOUNDS = [(r"(^|\.)x(shunt|clamp)[._]", r"__nfet_g5v0d10v5", ("g", "s", 1.8))]


class RatingsError(Exception):
    pass


@dataclasses.dataclass
class Figure:
    value: float
    where: str
    time: float = float("nan")


def _terminals(device):
    for pattern, names in TERMINALS:
        if re.search(pattern, device.model):
            if len(device.nodes) != len(names):
                raise RatingsError(f"{device.path}: {device.model} has {len(device.nodes)} nodes, expected {len(names)}")
            return dict(zip(names, device.nodes))
    raise RatingsError(f"{device.path}: no rating known for {device.model}")


def _oriented(node, nfet):
    """Drain and source by voltage at each time (an nfet's source is the lower), since an extracted
    symmetric device may come with them exchanged."""
    ends = (node["d"], node["s"])
    return {**node, "d": ("drain", *ends, nfet), "s": ("source", *ends, nfet)}


def checks(devices):
    """(junctions as (where, anode, cathode), pairs as (where, node, node, rating))."""
    junctions, pairs, bounded = [], [], 0
    for device in devices:
        node = _terminals(device)
        junction_nodes = dict(node)
        if "fet_" in device.model:
            node = _oriented(node, "__nfet" in device.model)
        for pattern, rated in PAIRS:
            if re.search(pattern, device.model):
                for first, second, rating in rated:
                    for place, model, bound in OWN_BOUNDS:
                        inside = re.search(place, device.path) or re.search(place, node.get("g", ""))
                        if inside and re.search(model, device.model) and (first, second) == bound[:2]:
                            rating = min(rating, bound[2])
                            bounded += 1
                    pairs.append((f"{device.path} {first}-{second}", node[first], node[second], rating))
        if "__nfet" in device.model:
            junctions += [(f"{device.path} b-{side}", junction_nodes["b"], junction_nodes[side]) for side in ("d", "s")]
        elif "__pfet" in device.model:
            junctions += [(f"{device.path} {side}-b", junction_nodes[side], junction_nodes["b"]) for side in ("d", "s")]
        elif "diode_" in device.model:
            junctions.append((f"{device.path} a-c", node["a"], node["c"]))
    pairs += [(f"{where} reverse", cathode, anode, JUNCTION_REVERSE) for where, anode, cathode in junctions]
    if bounded == 0 and any(".xcore." in device.path or device.path.startswith("xcore.") for device in devices):
        raise RatingsError("the core holds no shunt or clamp device for the own gate-source bound")
    return junctions, pairs


def _trace(waves, node, start):
    if isinstance(node, tuple):
        role, first, second, nfet = node
        low = (role == "source") == nfet
        pick = np.minimum if low else np.maximum
        return pick(_trace(waves, first, start), _trace(waves, second, start))
    if node in ("0", "gnd"):
        return 0.0
    if node not in waves:
        raise RatingsError(f"node {node} was not saved")
    return waves[node][start]


def measure(devices, waves, start_time=0.0):
    """Returns (forward, stress) as Figures."""
    if not devices:
        raise RatingsError("the netlist holds no kit device")
    time = waves.get("time")
    if time is None or len(time) < 2:
        raise RatingsError("the waveform has no time scale")
    start = time >= start_time
    if not start.any():
        raise RatingsError(f"the waveform ends before {start_time}")
    junctions, pairs = checks(devices)
    times = np.real(np.asarray(time))[start]
    forward = Figure(-np.inf, "")
    for where, anode, cathode in junctions:
        difference = np.broadcast_to(np.asarray(_trace(waves, anode, start) - _trace(waves, cathode, start)), times.shape)
        index = int(np.argmax(difference))
        if difference[index] > forward.value:
            forward = Figure(float(difference[index]), where, float(times[index]))
    stress = Figure(-np.inf, "")
    for where, first, second, rating in pairs:
        difference = np.broadcast_to(np.asarray(_trace(waves, first, start) - _trace(waves, second, start)), times.shape)
        if not where.endswith("reverse"):
            difference = np.abs(difference)
        index = int(np.argmax(difference))
        if difference[index] / rating > stress.value:
            stress = Figure(float(difference[index]) / rating, where, float(times[index]))
    return forward, stress


def report(forward, stress, suffix="", digits=4):
    """The printed figures of a bench and where and when each worst case lies."""
    return "\n".join([f"forward{suffix} = {forward.value:.{digits}g}", f"stress{suffix} = {stress.value:.{digits}g}",
                      f"worst forward{suffix} at {forward.where}, {forward.time * 1e6:.4g} us",
                      f"worst stress{suffix} at {stress.where}, {stress.time * 1e6:.4g} us"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("deck")
    parser.add_argument("raw")
    parser.add_argument("--from", dest="start", type=float, default=0.0)
    parser.add_argument("--name", default="", help="suffix for the printed figures")
    arguments = parser.parse_args(argv)
    try:
        devices = netlist.flatten(arguments.deck)
        forward, stress = measure(devices, rawfile.read(arguments.raw), arguments.start)
    except (netlist.NetlistError, rawfile.RawError, RatingsError) as error:
        print(f"ratings: error: {error}", file=sys.stderr)
        return 1
    print(report(forward, stress, arguments.name, digits=6))
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ============================================================================
# fanburst/stress.py : device terminal voltages through the cell hierarchy
# ============================================================================
import itertools
from dataclasses import dataclass

import numpy as np

# Terminal order of the kit subcircuits that the limits watch
KINDS = {
    "npn13g2":      ("c", "b", "e", "bn"),
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
}
GROUND = {"0", "gnd"}


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple
    elements: tuple


@dataclass(frozen=True)
class Device:
    path: str
    model: str
    cell: str
    nodes: dict


@dataclass(frozen=True)
class Worst:
    value: float
    device: str
    cell: str
    index: int


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------

def logical_lines(text):
    """Lines with comments removed and '+' continuations joined, lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].split(";")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse(text):
    """Subcircuits of a netlist by name, and the top-level elements."""
    subckts = {}
    top = []
    current = None
    for line in logical_lines(text):
        tokens = line.split()
        keyword = tokens[0]
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"subckt {tokens[1] if len(tokens) > 1 else '?'} "
                                   f"opens inside {current['name']}")
            if len(tokens) < 2:
                raise NetlistError(".subckt without a name")
            ports = []
            for token in tokens[2:]:
                if token == "params:" or "=" in token:
                    break
                ports.append(token)
            current = {"name": tokens[1], "ports": tuple(ports), "elements": []}
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            if current["name"] in subckts:
                raise NetlistError(f"subckt {current['name']} is defined twice")
            subckts[current["name"]] = Subckt(current["name"], current["ports"],
                                              tuple(current["elements"]))
            current = None
        elif keyword.startswith("x"):
            (top if current is None else current["elements"]).append(tuple(tokens))
    if current is not None:
        raise NetlistError(f"subckt {current['name']} has no .ends")
    return subckts, top


def instance(tokens):
    """Name, nodes and model of an X element."""
    words = [token for token in tokens[1:] if "=" not in token and token != "params:"]
    if len(words) < 2:
        raise NetlistError(f"instance {tokens[0]} has no nodes or no model")
    return tokens[0], words[:-1], words[-1]


# ----------------------------------------------------------------------------
# Flattening
# ----------------------------------------------------------------------------

def flatten(subckts, elements, prefix="", mapping=None, cell="", depth=0):
    """Watched devices under the given elements, with ngspice node names."""
    if depth > 32:
        raise NetlistError("subcircuit hierarchy is recursive or deeper than 32")
    mapping = mapping or {}
    devices = []
    for tokens in elements:
        name, nodes, model = instance(tokens)
        path = prefix + name
        actual = [resolve(node, prefix, mapping) for node in nodes]
        if model in KINDS:
            terminals = KINDS[model]
            if len(actual) != len(terminals):
                raise NetlistError(f"{path}: {model} takes {len(terminals)} nodes, "
                                   f"got {len(actual)}")
            devices.append(Device(path, model, cell or "top", dict(zip(terminals, actual))))
        elif model in subckts:
            sub = subckts[model]
            if len(actual) != len(sub.ports):
                raise NetlistError(f"{path}: {model} has {len(sub.ports)} ports, "
                                   f"got {len(actual)} nodes")
            devices += flatten(subckts, sub.elements, path + ".",
                               dict(zip(sub.ports, actual)), model, depth + 1)
    return devices


def resolve(node, prefix, mapping):
    if node in GROUND:
        return "0"
    if node in mapping:
        return mapping[node]
    return prefix + node


def devices_of(text, top_text):
    """Watched devices of the fixture top_text built from the cells in text."""
    subckts, _ = parse(text)
    extra, top = parse(top_text)
    subckts = {**subckts, **extra}
    return flatten(subckts, top)


def select(devices, instances):
    """Devices under the named top-level instances, which must all hold one."""
    wanted = {name.lower() for name in instances}
    chosen = [device for device in devices if device.path.split(".")[0] in wanted]
    empty = wanted - {device.path.split(".")[0] for device in chosen}
    if empty:
        raise NetlistError(f"no watched device under {', '.join(sorted(empty))}")
    return chosen


def nodes_of(devices):
    """Every non-ground node that a watched device touches, sorted."""
    names = {node for device in devices for node in device.nodes.values()}
    names.discard("0")
    return sorted(names)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def _voltage(voltages, node, length):
    if node == "0":
        return np.zeros(length)
    if node not in voltages:
        raise KeyError(f"no voltage saved for node {node}")
    value = np.asarray(voltages[node], dtype=float).reshape(-1)
    if value.size != length or not np.all(np.isfinite(value)):
        raise ValueError(f"voltage of node {node} is garbled or of the wrong length")
    return value


def _length(voltages):
    sizes = {np.asarray(value).reshape(-1).size for value in voltages.values()}
    if len(sizes) != 1 or 0 in sizes:
        raise ValueError("saved voltages are empty or differ in length")
    return sizes.pop()


def stresses(devices, voltages):
    """Worst vce, base-collector forward bias and thin-oxide voltage.

    voltages maps node names to arrays over the same time points. A figure
    whose devices are absent is left out; a missing node raises.
    """
    length = _length(voltages)
    worst = {}

    def keep(name, trace, device):
        index = int(np.argmax(trace))
        value = float(trace[index])
        if name not in worst or value > worst[name].value:
            worst[name] = Worst(value, device.path, device.cell, index)

    for device in devices:
        volts = {terminal: _voltage(voltages, node, length)
                 for terminal, node in device.nodes.items()}
        if device.model == "npn13g2":
            keep("vce_max_v", volts["c"] - volts["e"], device)
            keep("vbc_max_v", volts["b"] - volts["c"], device)
        else:
            spans = [np.abs(volts[a] - volts[b])
                     for a, b in itertools.combinations(("d", "g", "s", "b"), 2)]
            keep("lv_max_v", np.max(spans, axis=0), device)
    return worst


def combine(*results):
    """Figure-by-figure worst of several stresses() results."""
    merged = {}
    for result in results:
        for name, entry in result.items():
            if name not in merged or entry.value > merged[name].value:
                merged[name] = entry
    return merged


# ----------------------------------------------------------------------------
# Temperature ends
# ----------------------------------------------------------------------------

OTHER_END = "_other_end"


def _figure(figures, name):
    if name not in figures:
        raise KeyError(f"figure {name} is missing")
    value = figures[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
        raise ValueError(f"figure {name} is not a number: {value!r}")
    return value


def worst_of_ends(own, other, worst):
    """Figures of a corner's own temperature merged with the other end's.

    Each name in worst takes the larger value of the two ends, and every
    figure of the other end is repeated with the suffix _other_end. other is
    None for a corner that has no other end.
    """
    merged = {name: _figure(own, name) for name in own}
    for name in worst:
        _figure(own, name)
    if other is None:
        return merged
    for name in worst:
        merged[name] = max(_figure(own, name), _figure(other, name))
    for name in other:
        merged[name + OTHER_END] = _figure(other, name)
    return merged

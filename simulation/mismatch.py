"""Threshold mismatch: one delvtrand a device, drawn from a named seed and the device's path in the lane.

A device's value depends only on the seed and its full instance path in the lane (for example
xlane.xs2.xc5.nsp), so every bench that holds a copy of that device gives it the same value. A block
bench names, for each of its own instances, the lane path that the instance stands for.
"""

import hashlib
import re
import statistics

SEED = "thalweg-rx-1"
SIGMA_V = 0.010
LANE = "xlane"
_NORMAL = statistics.NormalDist()
_chosen = SEED


def use_seed(name):
    """Draw every later device from this seed instead of the named one, for runs outside the sign-off."""
    global _chosen
    if not isinstance(name, str) or not name.strip():
        raise ValueError(f"a mismatch seed must be a nonempty name, not {name!r}")
    _chosen = name


def current_seed():
    return _chosen


def shift(path, seed=None, sigma=SIGMA_V):
    """The delvtrand of the device at this lane path, in volts."""
    seed = _chosen if seed is None else seed
    key = f"{seed}\n{path.lower()}".encode()
    word = int.from_bytes(hashlib.sha256(key).digest()[:8], "big")
    uniform = (word + 0.5) / 2 ** 64
    return sigma * _NORMAL.inv_cdf(uniform)


def _logical_lines(text):
    """Netlist lines with '+' continuations joined, comments and inline '$' comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ValueError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def subcircuits(netlist):
    """Subcircuit name -> (devices, instances): device names, and (instance name, subcircuit) pairs."""
    found, current = {}, None
    for line in _logical_lines(netlist):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ValueError(f".subckt {words[1]} inside .subckt {current}")
            current = words[1].lower()
            found[current] = ([], [])
        elif keyword == ".ends":
            if current is None:
                raise ValueError(".ends with no open .subckt")
            current = None
        elif current is not None and keyword[0] == "n":
            found[current][0].append(keyword)
        elif current is not None and keyword[0] == "x":
            nodes = [word for word in words[1:] if "=" not in word]
            if not nodes:
                raise ValueError(f"instance with no subcircuit: {line!r}")
            found[current][1].append((keyword, nodes[-1].lower()))
    if current is not None:
        raise ValueError(f".subckt {current} has no .ends")
    return found


def device_paths(netlist, subcircuit, prefix):
    """Every transistor under one instance of a subcircuit, as full paths below prefix."""
    table = subcircuits(netlist)
    name = subcircuit.lower()
    if name not in table:
        raise ValueError(f"no subcircuit {subcircuit} in the netlist")
    devices, instances = table[name]
    paths = [f"{prefix}.{device}" for device in devices]
    for instance, child in instances:
        if child not in table:
            raise ValueError(f"{prefix}.{instance}: no subcircuit {child} in the netlist")
        paths += device_paths(netlist, child, f"{prefix}.{instance}")
    return paths


def alter_lines(netlist, instances, seed=None, sigma=SIGMA_V):
    """ngspice alter commands that give every transistor of the named instances its lane value.

    instances maps a bench instance to (subcircuit, lane path), for example
    {"xdut": ("strongarm", "xlane.xs0.xc3")}. The lines go in a .control block before the analysis.
    """
    lines = []
    for bench_path, (subcircuit, lane_path) in instances.items():
        bench_path, lane_path = bench_path.lower(), lane_path.lower()
        for path in device_paths(netlist, subcircuit, bench_path):
            lane_device = lane_path + path[len(bench_path):]
            lines.append(f"alter @n.{path}[delvtrand]={shift(lane_device, seed, sigma):.6e}")
    return lines


def lane_instances():
    """The whole lane as one instance, for the lane decks."""
    return {LANE: ("lane", LANE)}


def parse_alter(line):
    """(bench device path, volts) from one line that alter_lines wrote."""
    match = re.fullmatch(r"alter @n\.([\w.]+)\[delvtrand\]=(\S+)", line.strip())
    if not match:
        raise ValueError(f"not a delvtrand alter line: {line!r}")
    return match.group(1), float(match.group(2))

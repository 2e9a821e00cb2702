"""Per-instance threshold offsets for mismatch runs.

Every subcircuit instance gets its own copy of its definition, so each ASAP7 device (an N line) can carry its own
DELVTRAND. In the OSDI BSIM-CMG model a positive DELVTRAND raises the drain current as the same rise of gate drive
would, for both device types.
"""

import re
from pathlib import Path

import numpy as np

SIGMA_V = 0.010
SIGMA_TOLERANCE = 0.15
MODEL = re.compile(r"^[np]mos_\w+$", re.I)
PASSIVE = set("rclvigefhbd")


class NetlistError(ValueError):
    pass


class MismatchError(ValueError):
    pass


def logical_lines(text, source="deck", folder=None):
    """(source, number, line) with continuations joined and .include files read in place."""
    lines = []
    for number, raw in enumerate(text.split("\n"), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = line.split(";")[0].rstrip() if not line.startswith(".") else line
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{source}:{number}: continuation with nothing to continue")
            where, first, before = lines[-1]
            lines[-1] = (where, first, f"{before} {line[1:].strip()}")
            continue
        match = re.match(r"(?i)^\.include\s+\"?([^\"\s]+)\"?\s*$", line)
        if match:
            path = Path(match.group(1))
            if not path.is_absolute():
                path = Path(folder or ".") / path
            try:
                included = path.read_text()
            except OSError as error:
                raise NetlistError(f"{source}:{number}: {error}") from None
            lines += logical_lines(included, str(path), path.parent)
            continue
        lines.append((source, number, line))
    return lines


def read(path):
    path = Path(path)
    return logical_lines(path.read_text(), str(path), path.parent)


class Definition:
    def __init__(self, name, ports, header, body):
        self.name, self.ports, self.header, self.body = name, ports, header, body


def split(lines):
    """Subcircuit definitions by name, and the lines outside them."""
    definitions, top, current = {}, [], None
    for source, number, line in lines:
        word = line.split()[0].lower()
        if word == ".subckt":
            if current is not None:
                raise NetlistError(f"{source}:{number}: nested .subckt")
            tokens = line.split()
            if len(tokens) < 2:
                raise NetlistError(f"{source}:{number}: .subckt without a name")
            ports = [token for token in tokens[2:] if "=" not in token]
            current = Definition(tokens[1].lower(), ports, tokens, [])
        elif word == ".ends":
            if current is None:
                raise NetlistError(f"{source}:{number}: .ends outside a subcircuit")
            if current.name in definitions:
                raise NetlistError(f"{source}:{number}: {current.name} defined twice")
            definitions[current.name] = current
            current = None
        elif current is not None:
            current.body.append((source, number, line))
        else:
            top.append((source, number, line))
    if current is not None:
        raise NetlistError(f"subcircuit {current.name} has no .ends")
    return definitions, top


def instance(line, definitions, where):
    """Name, nodes, subcircuit and parameters of an X line, checked against its definition."""
    tokens = line.split()
    positional = [token for token in tokens if "=" not in token]
    parameters = [token for token in tokens if "=" in token]
    if len(positional) < 2 or tokens[:len(positional)] != positional:
        raise NetlistError(f"{where}: cannot read instance '{line}'")
    name, nodes, cell = positional[0], positional[1:-1], positional[-1].lower()
    if cell not in definitions:
        raise NetlistError(f"{where}: unknown subcircuit {cell}")
    if len(nodes) != len(definitions[cell].ports):
        raise NetlistError(f"{where}: {len(nodes)} nodes for the {len(definitions[cell].ports)} ports of {cell}")
    return name, nodes, cell, parameters


def device(line, where):
    tokens = line.split()
    if len(tokens) < 6 or any("=" in token for token in tokens[:6]) or not MODEL.match(tokens[5]):
        raise NetlistError(f"{where}: cannot read device '{line}'")
    if any(token.lower().startswith("delvtrand") for token in tokens):
        raise NetlistError(f"{where}: device already carries an offset")
    return tokens


def draw(count, seed, sigma=SIGMA_V):
    return np.random.default_rng(seed).normal(0.0, sigma, count)


def check(offsets, sigma=SIGMA_V, tolerance=SIGMA_TOLERANCE):
    """Raise unless the offsets look like a draw of the stated sigma about zero."""
    offsets = np.asarray(offsets, float)
    if offsets.size < 50 or not np.all(np.isfinite(offsets)):
        raise MismatchError(f"{offsets.size} offsets are too few or not finite to judge a draw")
    spread, mean = float(np.std(offsets, ddof=1)), float(np.mean(offsets))
    if abs(spread / sigma - 1) > tolerance:
        raise MismatchError(f"offset sigma {spread * 1e3:.2f} mV is not within {tolerance:.0%} of {sigma * 1e3:.1f} mV")
    if abs(mean) > 4 * sigma / np.sqrt(offsets.size):
        raise MismatchError(f"offset mean {mean * 1e3:.3f} mV is too far from zero for {offsets.size} devices")
    return spread, mean


def devices(definitions, top):
    """Hierarchical path of every N device, in netlist order."""
    found = []

    def walk(lines, prefix, depth):
        if depth > 20:
            raise NetlistError("subcircuits nest too deep")
        for source, number, line in lines:
            where = f"{source}:{number}"
            first = line[0].lower()
            if first == "x":
                name, _, cell, _ = instance(line, definitions, where)
                walk(definitions[cell].body, f"{prefix}{name.lower()}.", depth + 1)
            elif first == "n":
                found.append(prefix + device(line, where)[0].lower())
    walk(top, "", 0)
    return found


def apply(lines, seed, select=None, sigma=SIGMA_V):
    """A flat netlist in which every instance has its own definition and every N device its own DELVTRAND.

    The offsets are drawn for every device and checked, then zeroed on the devices whose path does not match select,
    so a partial run keeps the offsets of a full run with the same seed. Returns the text and {path: offset}.
    """
    definitions, top = split(lines)
    paths = devices(definitions, top)
    drawn = draw(len(paths), seed, sigma)
    check(drawn, sigma)
    pattern = re.compile(select, re.I) if select else None
    offsets = {path: float(value) if pattern is None or pattern.search(path) else 0.0 for path, value in zip(paths, drawn)}
    return place(definitions, top, offsets), offsets


def place(definitions, top, offsets):
    """A flat netlist in which every instance has its own definition and every N device the DELVTRAND that offsets
    gives for its hierarchical path (every path must be there)."""
    written, counter = [], iter(range(1, 1 << 30))

    def rewrite(lines, prefix):
        out = []
        for source, number, line in lines:
            where = f"{source}:{number}"
            first = line[0].lower()
            if first == "x":
                name, nodes, cell, parameters = instance(line, definitions, where)
                copy = f"{cell}_{next(counter)}"
                body = rewrite(definitions[cell].body, f"{prefix}{name.lower()}.")
                header = definitions[cell].header
                written.append("\n".join([" ".join([header[0], copy] + header[2:])] + body + [".ends"]))
                out.append(" ".join([name] + nodes + [copy] + parameters))
            elif first == "n":
                tokens = device(line, where)
                out.append(f"{line} delvtrand={offsets[prefix + tokens[0].lower()]:.6e}")
            elif first in PASSIVE or first == ".":
                if first == "." and prefix and not line.lower().startswith(".param"):
                    raise NetlistError(f"{where}: '{line.split()[0]}' inside a subcircuit")
                out.append(line)
            else:
                raise NetlistError(f"{where}: cannot read '{line}'")
        return out

    body = rewrite(top, "")
    return "\n".join(written + body) + "\n"

"""Netlists with every set of parallel devices on the same nodes merged into one device of the summed fins.

Parallel fins of one model on the same four nodes carry the sum of their currents, charges and noise, so the merge
is exact for a deck without threshold offsets. A deck with offsets keeps the split netlist, since there each device
carries its own. Repeated instances of a subcircuit that holds only devices, resistors and capacitors merge into one
instance of a copy whose fins, capacitors and conductances are scaled by the count.
"""

import re
from pathlib import Path

from . import mismatch

NFIN = re.compile(r"(?i)^nfin=(\d+)$")
SCALABLE = set("ncr")


class MergeError(ValueError):
    pass


def device(line, where):
    """The tokens of an N line; a device that already carries an offset is refused, since its fins must stay apart."""
    try:
        return mismatch.device(line, where)
    except mismatch.NetlistError as error:
        raise MergeError(str(error)) from None


def device_key(tokens, where):
    """(fins, key) of an N line; the key holds its nodes, model and every parameter but nfin."""
    fins = [NFIN.match(token) for token in tokens[6:]]
    found = [match for match in fins if match]
    if len(found) != 1:
        raise MergeError(f"{where}: device '{' '.join(tokens)}' has no single integer nfin")
    others = tuple(sorted(token.lower() for token, match in zip(tokens[6:], fins) if not match))
    return int(found[0].group(1)), (tuple(token.lower() for token in tokens[1:6]), others)


def joined(body, classify, join):
    """Body lines with every set that classify gives one key written as one line by join. classify(index, line) is
    None for a line kept as it stands, or (key, first, amount); join(first, total, count) gets the first member,
    the summed amounts and the count of its set."""
    groups, order = {}, []
    for index, (source, number, line) in enumerate(body):
        found = classify(index, source, number, line)
        if found is None:
            order.append(("line", (source, number, line)))
            continue
        key, first, amount = found
        if key in groups:
            groups[key][1] += amount
            groups[key][2] += 1
            continue
        groups[key] = [first, amount, 1]
        order.append(("group", key))
    return [entry if kind == "line" else join(*groups[entry]) for kind, entry in order]


def merge_devices(body):
    """Body lines with the N devices of one key joined on the first of them, which takes the summed fins."""

    def classify(index, source, number, line):
        if line[0].lower() != "n":
            return None
        tokens = device(line, f"{source}:{number}")
        fins, key = device_key(tokens, f"{source}:{number}")
        return key, (source, number, tokens), fins

    def join(first, fins, count):
        source, number, tokens = first
        rest = [f"nfin={fins}" if NFIN.match(token) else token for token in tokens[6:]]
        return source, number, " ".join(tokens[:6] + rest)

    return joined(body, classify, join)


def merge_cells(body, ports):
    """Body lines with degenerated cells joined: a device whose source is a node of its own, which one resistor alone
    ties to another node, with every like cell (same drain, gate, bulk, model, fins and resistor) as one device of
    the summed fins over one resistor of the parallel value."""
    uses = {}
    for _, _, line in body:
        for token in line.split()[1:]:
            if "=" not in token:
                uses[token.lower()] = uses.get(token.lower(), 0) + 1
    resistors = {}
    for index, (_, _, line) in enumerate(body):
        tokens = line.split()
        if tokens[0][0].lower() == "r" and len(tokens) >= 4:
            for near, far in ((tokens[1], tokens[2]), (tokens[2], tokens[1])):
                resistors.setdefault(near.lower(), []).append((index, far.lower(), tokens[3]))
    private = {port.lower() for port in ports}
    groups, dropped = {}, set()
    for index, (source, number, line) in enumerate(body):
        if line[0].lower() != "n":
            continue
        tokens = device(line, f"{source}:{number}")
        node = tokens[3].lower()
        if node in private or uses.get(node) != 2 or len(resistors.get(node, [])) != 1:
            continue
        resistor, far, value = resistors[node][0]
        fins, key = device_key(tokens, f"{source}:{number}")
        cell = (tuple(token.lower() for token in (tokens[1], tokens[2], tokens[4], tokens[5])), key[1], fins, far, value)
        groups.setdefault(cell, []).append((index, resistor))
    changed = {}
    for (_, _, fins, _, value), members in groups.items():
        if len(members) < 2:
            continue
        (first, resistor), rest = members[0], members[1:]
        source, number, line = body[first]
        changed[first] = " ".join(f"nfin={fins * len(members)}" if NFIN.match(token) else token for token in line.split())
        tokens = body[resistor][2].split()
        changed[resistor] = " ".join(tokens[:3] + [scaled_value(value, len(members), True)] + tokens[4:])
        dropped |= {index for pair in rest for index in pair}
    return [(source, number, changed.get(index, line)) for index, (source, number, line) in enumerate(body)
            if index not in dropped]


def scalable(definition):
    return all(line[0].lower() in SCALABLE for _, _, line in definition.body)


def scaled_value(token, count, divide):
    body = token[1:-1] if token.startswith("{") and token.endswith("}") else token
    return f"{{({body})/{count}}}" if divide else f"{{({body})*{count}}}"


def scaled_body(definition, count):
    """The body of a copy that stands for count parallel instances."""
    lines = []
    for source, number, line in definition.body:
        where = f"{source}:{number}"
        tokens = line.split()
        first = tokens[0][0].lower()
        if first == "n":
            fins, _ = device_key(device(line, where), where)
            tokens = [f"nfin={fins * count}" if NFIN.match(token) else token for token in tokens]
        elif len(tokens) < 4 or "=" in tokens[3]:
            raise MergeError(f"{where}: cannot scale '{line}'")
        else:
            tokens[3] = scaled_value(tokens[3], count, first == "r")
        lines.append((source, number, " ".join(tokens)))
    return lines


def merge_instances(body, definitions, added):
    """Body lines with repeated instances (same nodes, subcircuit and parameters) of a scalable subcircuit joined
    into one instance of its scaled copy, kept in added."""

    def classify(index, source, number, line):
        if line[0].lower() != "x":
            return None
        name, nodes, cell, parameters = mismatch.instance(line, definitions, f"{source}:{number}")
        key = (tuple(node.lower() for node in nodes), cell, tuple(sorted(parameter.lower() for parameter in parameters)))
        if not scalable(definitions[cell]):
            key += (index,)
        return key, (source, number, name, nodes, cell, parameters), 1

    def join(first, total, count):
        source, number, name, nodes, cell, parameters = first
        if count > 1:
            copy = f"{cell}_par{count}"
            if copy in definitions and copy not in added:
                raise MergeError(f"the netlist already defines {copy}")
            added[copy] = mismatch.Definition(copy, definitions[cell].ports,
                                              [definitions[cell].header[0], copy] + definitions[cell].header[2:],
                                              scaled_body(definitions[cell], count))
            cell = copy
        return source, number, " ".join([name] + nodes + [cell] + parameters)

    return joined(body, classify, join)


def merged_text(lines):
    """(netlist text, devices before, devices after) of logical lines with parallel devices merged."""
    definitions, top = mismatch.split(lines)
    before = sum(1 for definition in definitions.values() for _, _, line in definition.body if line[0].lower() == "n")
    added = {}
    for definition in list(definitions.values()):
        definition.body = merge_instances(definition.body, definitions, added)
    definitions |= added
    for definition in definitions.values():
        definition.body = merge_devices(merge_cells(definition.body, definition.ports))
    after = sum(1 for definition in definitions.values() for _, _, line in definition.body if line[0].lower() == "n")
    blocks = ["\n".join([" ".join(definition.header)] + [line for _, _, line in definition.body] + [".ends"])
              for definition in definitions.values()]
    return "\n".join(blocks + [line for _, _, line in top]) + "\n", before, after


def write(netlists, path):
    """Write the merged form of the netlists (with what they include) to path; returns (before, after), the N lines
    of every definition."""
    try:
        lines = []
        for netlist in netlists:
            lines += mismatch.read(netlist)
        text, before, after = merged_text(lines)
    except mismatch.NetlistError as error:
        raise MergeError(str(error)) from None
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("* generated by sagtic.merge from " + ", ".join(str(netlist) for netlist in netlists)
                          + "\n" + text)
    return before, after

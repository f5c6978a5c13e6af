"""Finger-merged copy of a netlist extracted by Magic.

Magic writes every finger of a multi-finger transistor, and every unit of a MIM array, as a device
of its own, which makes the whole-chain transients several times slower. Fingers that share their
model, length, gate, bulk and drain-source pair become one device with the summed width, nf set to
their count and the summed junction areas. MIM units that share their model, size and plates become
one device with m set to their count. Resistors are kept as extracted, and so are the wiring
capacitors unless --static names the ground net: then every net of the cell is taken to be static
while the chain runs (the trim ladder's are), so a wiring capacitor loads each of its nets as a
grounded one, and each net gets one capacitor to ground with the sum of its wiring capacitance.

Usage: python3 scripts/merge_fingers.py [--static GROUND] EXTRACTED MERGED
"""

import sys


class NetlistError(Exception):
    pass


def logical_lines(text):
    """Lines with their '+' continuations joined, comments dropped."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + raw[1:].strip()
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append(raw.strip())
    return lines


def parameters(words):
    values = {}
    for word in words:
        name, equals, value = word.partition("=")
        if not equals:
            raise NetlistError(f"'{word}' is not a parameter")
        values[name.lower()] = value
    return values


def number(text):
    try:
        return float(text)
    except ValueError as error:
        raise NetlistError(f"'{text}' is not a plain number") from error


def format_number(value):
    return f"{value:.6g}"


def merge(text, ground=None):
    lines = logical_lines(text)
    header = [line for line in lines if line.lower().startswith(".subckt")]
    if len(header) != 1 or not lines[-1].lower().startswith(".ends"):
        raise NetlistError("the netlist must hold exactly one subcircuit")

    transistors = {}
    capacitors = {}
    wiring = {}
    kept = []
    for line in lines:
        words = line.split()
        if ground is not None and words[0].lower().startswith("c"):
            if len(words) != 4:
                raise NetlistError(f"{words[0]} is not a two-node capacitor with a value")
            for net in words[1:3]:
                if net != ground:
                    wiring[net] = wiring.get(net, 0.0) + number(words[3])
            continue
        if not words[0].lower().startswith("x"):
            if not line.lower().startswith((".subckt", ".ends")):
                kept.append(line)
            continue
        first_parameter = next((i for i, word in enumerate(words) if "=" in word), len(words))
        nodes_and_model = words[1:first_parameter]
        model = nodes_and_model[-1]
        nodes = nodes_and_model[:-1]
        values = parameters(words[first_parameter:])

        if "fet" in model:
            if len(nodes) != 4:
                raise NetlistError(f"{words[0]} has {len(nodes)} nodes, not 4")
            drain, gate, source, bulk = nodes
            key = (model, values.get("l"), gate, bulk, frozenset((drain, source)))
            group = transistors.setdefault(key, {"drain": drain, "source": source, "w": 0.0, "nf": 0,
                                                 "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0})
            flipped = drain != group["drain"]
            group["w"] += number(values["w"])
            group["nf"] += int(number(values.get("nf", "1")))
            for side, other in (("d", "s"), ("s", "d")):
                target = other if flipped else side
                group["a" + target] += number(values.get("a" + side, "0"))
                group["p" + target] += number(values.get("p" + side, "0"))
        elif model.startswith("sky130_fd_pr__cap_mim"):
            if len(nodes) != 2:
                raise NetlistError(f"{words[0]} has {len(nodes)} nodes, not 2")
            key = (model, values.get("w"), values.get("l"), tuple(nodes))
            capacitors[key] = capacitors.get(key, 0) + int(number(values.get("m", "1")))
        else:
            kept.append(line)

    merged_parts = "fingers, MIM units and wiring to ground" if ground is not None else "fingers and MIM units"
    out = [f"* {header[0].split()[1]}, extracted by Magic, {merged_parts} merged by merge_fingers.py",
           header[0]]
    for index, (key, group) in enumerate(transistors.items()):
        model, length, gate, bulk, _ = key
        out.append(f"XM{index} {group['drain']} {gate} {group['source']} {bulk} {model}"
                   f" l={length} w={format_number(group['w'])} nf={group['nf']}"
                   f" ad={format_number(group['ad'])} as={format_number(group['as'])}"
                   f" pd={format_number(group['pd'])} ps={format_number(group['ps'])}")
    for index, (key, count) in enumerate(capacitors.items()):
        model, width, length, nodes = key
        out.append(f"XC{index} {' '.join(nodes)} {model} w={width} l={length} mf={count} m={count}")
    for index, (net, value) in enumerate(wiring.items()):
        out.append(f"CG{index} {net} {ground} {value:.6g}")
    out.extend(kept)
    out.append(".ends")
    return "\n".join(out) + "\n"


def main(argv):
    ground = None
    if len(argv) == 5 and argv[1] == "--static":
        ground, argv = argv[2], argv[:1] + argv[3:]
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            text = handle.read()
        merged = merge(text, ground)
    except (OSError, NetlistError, KeyError) as error:
        print(f"merge_fingers: {argv[1]}: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write(merged)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

"""Figures of one mismatch draw: set-A thresholds and switch imbalance, path resistances, trim ladders, TIA offsets.

The match fixture instantiates the chain's own top level with the quads' RF and bias pins apart,
derived here from spice/devrix.spice, so a seed draws the same mismatch as in a chain transient.
"""

import os
import sys

import numpy as np

from devrix import chain, ladder, spectrum
from devrix.quad import HALF_N, HALF_P, PATHS, QUADS

REST = 2


# top level of the block decks

TOP = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "spice", "devrix.spice")
CHAIN_TOP = "devrix"
BLOCK_TOP = "devrix_blocks"

# pins held apart (element, pin position, chain net, block net); the rf wiring capacitors go to
# ground, because the model adds them to the lna's load itself
APART = (
    ("cw_rfp", 0, "rfp", "vss"),
    ("cw_rfn", 0, "rfn", "vss"),
    ("xquad_i", 0, "rfp", "rf_ip"),
    ("xquad_i", 1, "rfn", "rf_in"),
    ("xquad_i", 4, "trim_out_i", "a_p_lop"),
    ("xquad_i", 5, "trim_out_i", "a_p_lon"),
    ("xquad_i", 6, "trim_mid_i", "a_n_lop"),
    ("xquad_i", 7, "trim_mid_i", "a_n_lon"),
    ("xquad_i", 8, "vgb", "b_lop"),
    ("xquad_i", 9, "vgb", "b_lon"),
    ("xquad_q", 0, "rfp", "rf_qp"),
    ("xquad_q", 1, "rfn", "rf_qn"),
    ("xquad_q", 4, "trim_out_q", "a_p_lop"),
    ("xquad_q", 5, "trim_out_q", "a_p_lon"),
    ("xquad_q", 6, "trim_mid_q", "a_n_lop"),
    ("xquad_q", 7, "trim_mid_q", "a_n_lon"),
    ("xquad_q", 8, "vgb", "b_lop"),
    ("xquad_q", 9, "vgb", "b_lon"),
)

# inner nets of the chain that the block decks drive or read, after the chain's own ports
EXPOSED = ("rfp", "rfn", "rf_ip", "rf_in", "rf_qp", "rf_qn", "a_p_lop", "a_p_lon", "a_n_lop", "a_n_lon",
           "b_lop", "b_lon", "vgi_p", "vgi_n", "vgq_p", "vgq_n", "trim_out_i", "trim_mid_i", "trim_out_q",
           "trim_mid_q")


def statements(text):
    """Lines of a SPICE file with continuations joined and comments dropped, each as its words."""
    result = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == "+":
            words = words[1:]
        elif words[0].startswith("+"):
            words[0] = words[0][1:]
        else:
            result.append(words)
            continue
        if not result:
            raise spectrum.MeasurementError("a continuation line opens the file")
        result[-1].extend(words)
    return result


def subcircuit(text, name):
    """Port names and body statements of one subcircuit of a SPICE file."""
    found, inside = None, None
    for words in statements(text):
        keyword = words[0].lower()
        if inside is not None:
            if keyword == ".ends":
                inside = None
            elif keyword == ".subckt":
                raise spectrum.MeasurementError(f"subcircuit {name} holds a nested definition")
            else:
                inside.append(words)
        elif keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            if found:
                raise spectrum.MeasurementError(f"subcircuit {name} is defined twice")
            inside = []
            found = ([word for word in words[2:] if "=" not in word], inside)
    if not found:
        raise spectrum.MeasurementError(f"no subcircuit {name}")
    if inside is not None:
        raise spectrum.MeasurementError(f"subcircuit {name} has no .ends")
    return found


def pin_count(words):
    """Number of nets that an element statement connects."""
    kind = words[0][0].lower()
    if kind == "x":
        plain = [index for index, word in enumerate(words) if "=" in word]
        last = plain[0] if plain else len(words)
        if last < 3:
            raise spectrum.MeasurementError(f"cannot read the instance {' '.join(words)}")
        return last - 2
    if kind in "rcl":
        return 2
    raise spectrum.MeasurementError(f"no rule for the element {words[0]}")


def apart(text):
    """The chain's top level with the pins of APART held apart, as subcircuit BLOCK_TOP.

    Every element keeps its name, cell and place, so the kit draws the same mismatch for each
    instance as in the chain.
    """
    ports, body = subcircuit(text, CHAIN_TOP)
    renames = {}
    for element, position, chain_net, block_net in APART:
        renames.setdefault(element.lower(), {})[position] = (chain_net, block_net)
    lines, nets = [], set()
    for words in body:
        if words[0].startswith("."):
            raise spectrum.MeasurementError(f"no rule for {words[0]} in subcircuit {CHAIN_TOP}")
        count = pin_count(words)
        pins = words[1:1 + count]
        for position, (chain_net, block_net) in renames.pop(words[0].lower(), {}).items():
            if position >= count or pins[position] != chain_net:
                raise spectrum.MeasurementError(
                    f"pin {position} of {words[0]} is not on {chain_net} in subcircuit {CHAIN_TOP}")
            pins[position] = block_net
        nets.update(pins)
        lines.append(" ".join([words[0]] + pins + words[1 + count:]))
    if renames:
        raise spectrum.MeasurementError(f"no element {', '.join(sorted(renames))} in subcircuit {CHAIN_TOP}")
    missing = [net for net in EXPOSED if net not in nets]
    if missing:
        raise spectrum.MeasurementError(f"no net {', '.join(missing)} in the blocks' top level")
    return "\n".join([f".subckt {BLOCK_TOP} {' '.join(ports + list(EXPOSED))}"] + lines
                     + [f".ends {BLOCK_TOP}"]) + "\n"


def block_top():
    """The block decks' top level, derived from the chain's netlist as it stands."""
    try:
        with open(TOP) as handle:
            return apart(handle.read())
    except OSError as error:
        raise spectrum.MeasurementError(f"cannot read {TOP}: {error}") from error


def check_top(deck):
    """Fails unless the run's deck holds the top level that the chain's netlist gives now.

    The plain match deck includes a copy that make writes, so a chain changed since then must
    stop the bench rather than give another draw.
    """
    try:
        with open(deck) as handle:
            text = handle.read()
    except OSError as error:
        raise spectrum.MeasurementError(f"cannot read {deck}: {error}") from error
    found = subcircuit(text.lower(), BLOCK_TOP)
    if found != subcircuit(block_top().lower(), BLOCK_TOP):
        raise spectrum.MeasurementError(f"{os.path.basename(deck)} holds another {BLOCK_TOP} than the chain's "
                                        "netlist gives, so make netlist must run again")


def check_presets(log):
    """Fails on a preset or probe of a node that the netlist does not hold, which ngspice only warns of."""
    try:
        with open(log) as handle:
            text = handle.read()
    except OSError as error:
        raise spectrum.MeasurementError(f"cannot read {log}: {error}") from error
    found = chain.missing_nodes(text)
    if found:
        raise spectrum.MeasurementError(f"{os.path.basename(log)}: {found[0]}")


# figures of one draw

def rows_of(data, phase, sign):
    """Indices of the two points of a phase and injection sign, lower gate level first."""
    found = np.nonzero((data["phase"] == phase) & (data["sign"] == sign))[0]
    if found.size != 2 or data["gate"][found[0]] == data["gate"][found[1]]:
        raise spectrum.MeasurementError(f"phase {phase} with sign {sign:+g} needs two points at two gate levels")
    return found[np.argsort(data["gate"][found])]


def threshold(gate_overdrive, conductance):
    """Gate-to-channel voltage where the conductance line through two points reaches zero."""
    (low, high), (g_low, g_high) = gate_overdrive, conductance
    if not g_high > g_low > 0:
        raise spectrum.MeasurementError("a switch does not conduct more at the higher gate level")
    return low - g_low * (high - low) / (g_high - g_low)


def switch(data, quad, name):
    """Effective threshold (V), set-A and set-B on-resistance (ohm), each the mean of both injection signs."""
    path = PATHS[name]
    rf_node, anode = data[f"rf_{quad}{path.rf}"], data[f"xdut.xquad_{quad}.anode_{name}"]
    current = -data[f"i_vf_{quad}{path.rf}"]
    thresholds, on_a, on_b = [], [], []
    for sign in (1, -1):
        rows = rows_of(data, path.lo, sign)
        if np.any(current[rows] * sign * (1 if path.rf == "p" else -1) <= 0):
            raise spectrum.MeasurementError(f"no current of the injected sign through switch {name} of quad {quad}")
        resistance = (rf_node[rows] - anode[rows]) / current[rows]
        overdrive = data[path.gate_a][rows] - (rf_node[rows] + anode[rows]) / 2
        thresholds.append(threshold(overdrive, 1 / resistance))
        on_a.append(resistance[1])
        on_b.extend((anode[rows] - data[f"bb_{quad}{path.side}"][rows]) / current[rows])
    return float(np.mean(thresholds)), float(np.mean(on_a)), float(np.mean(on_b))


def anode_impedance(data, quad, name):
    """Row of the path's phase in the rm data, and the a-node impedance seen through its set-A switch with set B off."""
    path = PATHS[name]
    found = np.nonzero(data["phase"] == path.lo)[0]
    if found.size != 1:
        raise spectrum.MeasurementError(f"the rm data needs one point of phase {path.lo}")
    row = found[0]
    anode = data[f"anode_{quad}_{name}_re"][row] + 1j * data[f"anode_{quad}_{name}_im"][row]
    current = -(data[f"feed_{quad}{path.rf}_re"][row] + 1j * data[f"feed_{quad}{path.rf}_im"][row])
    if current == 0:
        raise spectrum.MeasurementError(f"no ac current into switch {name} of quad {quad}")
    return row, anode / current


def rm(data, quad, name):
    """Real part of the a-node impedance, which is Rm with the switch's own resistance."""
    return float(np.real(anode_impedance(data, quad, name)[1]))


def figures(switches, paths, ladders):
    rows = []
    for quad in QUADS:
        lsb_mv = None
        for name, value in ladder.figures(ladders["code"], ladders[f"diff_{quad}"], f"_{quad}"):
            rows.append((name, value))
            if name == f"lsb_{quad}_mv":
                lsb_mv = value
        thresholds = {}
        for name in PATHS:
            thresholds[name], on_a, on_b = switch(switches, quad, name)
            rows += [(f"vt_{quad}_{name}_mv", thresholds[name] * 1e3), (f"ron_a_{quad}_{name}_ohm", on_a),
                     (f"ron_b_{quad}_{name}_ohm", on_b), (f"rm_{quad}_{name}_ohm", rm(paths, quad, name))]
        imbalance_mv = 1e3 * (np.mean([thresholds[name] for name in HALF_P]) - np.mean([thresholds[name] for name in HALF_N]))
        rows += [(f"imbalance_{quad}_mv", imbalance_mv), (f"imbalance_{quad}_codes", imbalance_mv / lsb_mv)]
        rest = np.nonzero(switches["phase"] == REST)[0]
        if rest.size != 1:
            raise spectrum.MeasurementError("the switch data needs one point with every switch off")
        offset = switches[f"out_{quad}p"][rest[0]] - switches[f"out_{quad}n"][rest[0]]
        rows.append((f"tia_offset_{quad}_mv", offset * 1e3))
    return rows


SWITCH_COLUMNS = ("phase", "gate", "sign", "a_p_lop", "a_p_lon", "a_n_lop", "a_n_lon", "b_lop", "b_lon") + tuple(
    f"{kind}_{quad}{side}" for kind in ("rf", "i_vf", "bb", "out") for quad in QUADS for side in "pn") + tuple(
    f"xdut.xquad_{quad}.anode_{name}" for quad in QUADS for name in PATHS)
PATH_COLUMNS = ("phase",) + tuple(f"anode_{quad}_{name}_{part}" for quad in QUADS for name in PATHS for part in ("re", "im")) + tuple(
    f"feed_{quad}{side}_{part}" for quad in QUADS for side in "pn" for part in ("re", "im"))
LADDER_COLUMNS = ("code", "diff_i", "diff_q")


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")

    def compute():
        rows = figures(spectrum.read_columns(os.path.join(folder, "switches.dat"), SWITCH_COLUMNS),
                       spectrum.read_columns(os.path.join(folder, "rm.dat"), PATH_COLUMNS),
                       spectrum.read_columns(os.path.join(folder, "ladders.dat"), LADDER_COLUMNS))
        check_top(os.path.join(folder, "run.sp"))
        check_presets(os.path.join(folder, "run.log"))
        return rows

    return spectrum.report("match", compute)


if __name__ == "__main__":
    sys.exit(main(sys.argv))

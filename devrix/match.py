"""Figures of one mismatch draw: set-A thresholds and switch imbalance, path resistances, trim ladders, TIA offsets."""

import os
import sys

import numpy as np

from devrix import ladder, spectrum
from devrix.quad import HALF_N, HALF_P, PATHS, QUADS

REST = 2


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
    rf_node, anode = data[f"rf_{quad}{path.rf}"], data[f"xquad_{quad}.anode_{name}"]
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
    f"xquad_{quad}.anode_{name}" for quad in QUADS for name in PATHS)
PATH_COLUMNS = ("phase",) + tuple(f"anode_{quad}_{name}_{part}" for quad in QUADS for name in PATHS for part in ("re", "im")) + tuple(
    f"feed_{quad}{side}_{part}" for quad in QUADS for side in "pn" for part in ("re", "im"))
LADDER_COLUMNS = ("code", "diff_i", "diff_q")


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")

    def compute():
        return figures(spectrum.read_columns(os.path.join(folder, "switches.dat"), SWITCH_COLUMNS),
                       spectrum.read_columns(os.path.join(folder, "rm.dat"), PATH_COLUMNS),
                       spectrum.read_columns(os.path.join(folder, "ladders.dat"), LADDER_COLUMNS))

    return spectrum.report("match", compute)


if __name__ == "__main__":
    sys.exit(main(sys.argv))

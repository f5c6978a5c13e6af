"""Block simulations that the model takes its parameters from, one ngspice process a condition.

The match bench is run with the model's probes (each switch gate's LO waveform, the TIA
transimpedance and input impedance, the RF node capacitance of a quad, and the LNA with its coils
and tank as a Norton source). Its netlist is the chain's own top level with the blocks apart, so a
seed draws the same mismatch as in a chain transient. Every condition of a draw runs on the same
seed, so on the same draw.
"""

import math
import os
import sys

import numpy as np

from devrix import chain, levels, match, spectrum
from devrix.quad import GATES, PATHS, QUADS

ROOT = chain.ROOT
DECKS = {"model_blocks": os.path.join(ROOT, "benches", "model_blocks.sp")}
NOMINAL = {"temp": 27.0, "vdd": 1.8}


def block_netlist(folder, netlist):
    """A netlist for the block decks: the cells, then the chain's top level with its blocks apart."""
    top = match.block_top()
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "blocks_netlist.spice")
    with open(path, "w") as handle:
        handle.write(f"* cells and the chain's top level with its blocks apart\n.include {os.path.abspath(netlist)}\n{top}")
    return path


def simulate(folder, header, netlist, conditions):
    """Runs each condition (label, temp, vdd) in a folder of its own and returns its figures by label.

    A condition equal to an earlier one (the typical corner of the trim bench) takes its figures, because
    one run holds one mismatch draw and would simulate the same circuit again.
    """
    result, labels = {}, {}
    for label, temp, vdd in conditions:
        if (temp, vdd) in labels:
            result[label] = result[labels[(temp, vdd)]]
            continue
        labels[(temp, vdd)] = label
        run = os.path.join(folder, label)
        settings = {"run_temp": temp, "run_supply": vdd}
        chain.run_bench(DECKS["model_blocks"], header, block_netlist(run, netlist), run, settings, minutes=20)
        result[label] = read_condition(run)
    return result


# reading one condition's folder

def read_condition(folder):
    """Every figure that the model needs, from one condition's data."""
    switches = spectrum.read_columns(os.path.join(folder, "switches.dat"), match.SWITCH_COLUMNS)
    paths = spectrum.read_columns(os.path.join(folder, "rm.dat"), ("frequency",) + match.PATH_COLUMNS)
    ladders = spectrum.read_columns(os.path.join(folder, "ladders.dat"), match.LADDER_COLUMNS + ("mid_i", "mid_q"))
    tia = spectrum.read_columns(os.path.join(folder, "tia.dat"), ("frequency",) + tuple(
        f"{kind}_{quad}_{part}" for kind in ("zt", "zin") for quad in QUADS for part in ("re", "im")))
    rf = spectrum.read_columns(os.path.join(folder, "rf.dat"), ("frequency", "rf_re", "rf_im"))
    lna = spectrum.read_columns(os.path.join(folder, "lna.dat"), ("frequency", "load", "out_re", "out_im",
                                                                   "port_re", "port_im"))
    gates = spectrum.read_columns(os.path.join(folder, "gates.dat"), ("time",) + tuple(
        f"xdut.xquad_{quad}.{gate}" for quad in QUADS for gate in GATES))
    return {
        "switches": switch_figures(switches, paths),
        "ladders": {quad: np.asarray(ladders[f"diff_{quad}"]) for quad in QUADS},
        "mid": {quad: float(np.mean(ladders[f"mid_{quad}"])) for quad in QUADS},
        "codes": np.asarray(ladders["code"]),
        "rf_offset": {quad: bb_offset(switches, quad) for quad in QUADS},
        "rf_feedback": {quad: feedback_resistors(switches, quad) for quad in QUADS},
        "tia": tia_figures(tia),
        "rf_capacitance": rf_capacitance(rf),
        "lna": norton(lna),
        "gates": gate_waveforms(gates),
    }


def switch_figures(switches, paths):
    """Threshold, conductance slope, set-B resistance, Rm and Cm of every path."""
    figures = {}
    for quad in QUADS:
        for name in PATHS:
            vt, slope = threshold_line(switches, quad, name)
            _, _, on_b = match.switch(switches, quad, name)
            rm, cm = rm_cm(paths, quad, name)
            figures[quad, name] = {"vt": vt, "beta": slope, "ron_b": on_b, "rm": rm, "cm": cm}
    return figures


def threshold_line(data, quad, name):
    """Effective threshold and conductance slope (A/V^2) of a set-A switch, means over both signs."""
    path = PATHS[name]
    rf_node, anode = data[f"rf_{quad}{path.rf}"], data[f"xdut.xquad_{quad}.anode_{name}"]
    current = -data[f"i_vf_{quad}{path.rf}"]
    thresholds, slopes = [], []
    for sign in (1, -1):
        rows = match.rows_of(data, path.lo, sign)
        conductance = current[rows] / (rf_node[rows] - anode[rows])
        overdrive = data[path.gate_a][rows] - (rf_node[rows] + anode[rows]) / 2
        thresholds.append(match.threshold(overdrive, conductance))
        slopes.append((conductance[1] - conductance[0]) / (overdrive[1] - overdrive[0]))
    return float(np.mean(thresholds)), float(np.mean(slopes))


def rm_cm(paths, quad, name):
    """Rm and Cm of a path from the a-node impedance at the match bench's test frequency."""
    row, impedance = match.anode_impedance(paths, quad, name)
    if impedance.imag >= 0:
        raise spectrum.MeasurementError(f"the a-node of path {name} of quad {quad} is not capacitive")
    if not paths["frequency"][row] > 0:
        raise spectrum.MeasurementError("the rm data holds no test frequency")
    return float(impedance.real), float(-1 / (2 * math.pi * paths["frequency"][row] * impedance.imag))


def bb_offset(switches, quad):
    """DC of each TIA input with every switch off, which sets each half's channel voltage."""
    rest = np.nonzero(switches["phase"] == match.REST)[0]
    if rest.size != 1:
        raise spectrum.MeasurementError("the switch data needs one point with every switch off")
    return {"p": float(switches[f"bb_{quad}p"][rest[0]]), "n": float(switches[f"bb_{quad}n"][rest[0]])}


def feedback_resistors(switches, quad):
    """Rf of each side from the two injection signs of phase 0, where pp feeds bbp and nn feeds bbn."""
    plus, minus = (match.rows_of(switches, 0, sign)[1] for sign in (1, -1))
    result = {}
    for side, (rf, out) in {"n": ("p", "n"), "p": ("n", "p")}.items():
        current = -switches[f"i_vf_{quad}{rf}"]
        drop = switches[f"bb_{quad}{rf}"] - switches[f"out_{quad}{out}"]
        if current[plus] == current[minus]:
            raise spectrum.MeasurementError(f"no change of current into the tia of quad {quad}")
        result[side] = float((drop[plus] - drop[minus]) / (current[plus] - current[minus]))
    return result


def tia_figures(tia):
    frequency = tia["frequency"]
    result = {"frequency": frequency}
    for quad in QUADS:
        result[quad] = {"zt": tia[f"zt_{quad}_re"] + 1j * tia[f"zt_{quad}_im"],
                        "zin": tia[f"zin_{quad}_re"] + 1j * tia[f"zin_{quad}_im"]}
    return result


def rf_capacitance(rf):
    """Capacitance of one quad at one RF node, from 1 A injected at the LO against its 2 kohm feed."""
    admittance = 1 / (rf["rf_re"][0] + 1j * rf["rf_im"][0])
    return float(admittance.imag / (2 * math.pi * rf["frequency"][0]))


def norton(lna):
    """Short-circuit current and output admittance at the RF nodes, per volt of differential EMF.

    Two resistive loads, each side to the common mode, give the Norton pair: V = I / (Y + 1/R) at each.
    """
    loads = np.unique(lna["load"])
    if loads.size != 2 or not loads[0] > 0:
        raise spectrum.MeasurementError(f"the lna data needs two positive loads, not {loads}")
    frequency = np.unique(lna["frequency"])
    result = {"frequency": frequency, "current": [], "admittance": [], "port": []}
    low, high = 2 * loads
    for value in frequency:
        rows = np.nonzero(lna["frequency"] == value)[0]
        if rows.size != 2 or set(lna["load"][rows]) != set(loads):
            raise spectrum.MeasurementError(f"the lna data needs both loads at {value:.6g} Hz")
        by_load = {lna["load"][row]: row for row in rows}
        v_low = lna["out_re"][by_load[loads[0]]] + 1j * lna["out_im"][by_load[loads[0]]]
        v_high = lna["out_re"][by_load[loads[1]]] + 1j * lna["out_im"][by_load[loads[1]]]
        admittance = (v_high / high - v_low / low) / (v_low - v_high)
        result["admittance"].append(admittance)
        result["current"].append(v_low * (admittance + 1 / low))
        result["port"].append(lna["port_re"][by_load[loads[0]]] + 1j * lna["port_im"][by_load[loads[0]]])
    for key in ("current", "admittance", "port"):
        result[key] = np.array(result[key])
    return result


def gate_waveforms(gates):
    """The last LO period of every gate, less its own mean, on a common time base from 0 to T."""
    time = gates["time"]
    period = 1 / levels.LO_FREQUENCY
    if time[-1] < 2 * period:
        raise spectrum.MeasurementError("the gate run is shorter than two LO periods")
    base = np.linspace(0, period, 1024, endpoint=False)
    start = time[-1] - period
    waves = {}
    for quad in QUADS:
        for gate in GATES:
            wave = np.interp(start + base, time, gates[f"xdut.xquad_{quad}.{gate}"])
            waves[quad, gate] = wave - wave.mean()
    return {"time": base, "period": period, "waves": waves}


def main(argv):
    """Writes the block decks' top level for the plain match deck, which cannot run a program."""
    if len(argv) != 2:
        print("usage: python3 -m devrix.blocks OUTPUT", file=sys.stderr)
        return 2
    try:
        text = match.block_top()
    except spectrum.MeasurementError as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 1
    with open(argv[1], "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

"""Block simulations that the model takes its parameters from, one ngspice process a draw.

The match deck is run as it stands, and after it, in the same process and so on the same mismatch
draw, the probes below: each switch gate's LO waveform, the TIA transimpedance and input impedance,
the RF node capacitance of a quad, and the LNA with its coils and tank as a Norton source.
"""

import math
import os
import re

import numpy as np

from devrix import chain, match, spectrum

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MATCH_DECK = os.path.join(ROOT, "benches", "match.sp")

NOMINAL = {"temp": 27.0, "vdd": 1.8}
F_LO = 958e6
EDGE = 40e-12
LNA_LOADS = (50.0, 200.0)
TIA_BAND = (2e6, 45e6, 44)
LNA_BAND = (F_LO - 45e6, F_LO + 2e6, 48)
GATE_RUN = 3.2e-9
GATE_STEP = 4e-12
OUTPUTS = ("switches.dat", "rm.dat", "ladders.dat", "tia.dat", "rf.dat", "gates.dat")
GATES = tuple(f"gate_{group}_{name}" for group in "ab" for name in match.SWITCHES)

PROBES = """
* model probes: tia test currents and rf node injection
iz_i bb_in bb_ip dc 0 ac 0
iz_q bb_qn bb_qp dc 0 ac 0
irf_i 0 rf_ip dc 0 ac 0
.ic {gate_start}
.save {gate_saves}
"""

# the lna is a deck of its own, because beside it every operating point of the ladder sweep takes
# ten times longer; no figure of the model depends on its mismatch
LNA_DECK = """devrix lna with its coils and tank into a resistive load at the rf nodes
.include {header}
.include {netlist}
.include {root}/spice/coils.spice
.include {root}/spice/devrix.spice
vdd vdd 0 {{vdd}}
vsrc_p src_p 0 dc 0 ac 0.5
vsrc_n src_n 0 dc 0 ac -0.5
rsrc_p src_p rf_p 50
rsrc_n src_n rf_n 50
ilna vdd ib 100u
vcm cm 0 0.5
xfront rf_p rf_n dp dn ib vdd 0 lna_input
xload dp dn rfp rfn vdd lna_load
rload_p rfp cm 50
rload_n rfn cm 50
.save v(rfp) v(rfn) v(rf_p) v(rf_n)
.control
set num_threads=1
set wr_singlescale
{conditions}
.endc
.end
"""

LNA_CONDITION = """shell mkdir -p {label}
alterparam vdd={vdd}
reset
option temp={temp}
set wr_vecnames
unset appendwrite
let index = 0
while index < 2
  if index = 0
    alter rload_p = {load_low}
    alter rload_n = {load_low}
  else
    alter rload_p = {load_high}
    alter rload_n = {load_high}
  end
  ac lin {points} {start} {stop}
  let load = {load_low} + index * ({load_high} - {load_low})
  let out_re = real(v(rfp) - v(rfn))
  let out_im = imag(v(rfp) - v(rfn))
  let port_re = real(v(rf_p) - v(rf_n))
  let port_im = imag(v(rf_p) - v(rf_n))
  wrdata {label}/lna.dat load out_re out_im port_re port_im
  set appendwrite
  unset wr_vecnames
  destroy all
  let index = index + 1
end
"""

PROBE_CONTROL = """
* model probes
alter @vf_ip[acmag] = 0
alter @vf_in[acmag] = 0
alter @vf_qp[acmag] = 0
alter @vf_qn[acmag] = 0
alter va_p_lop dc = 0
alter va_p_lon dc = 0
alter va_n_lop dc = 0
alter va_n_lon dc = 0
alter vb_lop dc = 0
alter vb_lon dc = 0

* tia with every switch off
alter @iz_i[acmag] = 1
alter @iz_q[acmag] = 1
ac lin {tia_points} {tia_start} {tia_stop}
let zt_i_re = real(v(out_ip) - v(out_in))
let zt_i_im = imag(v(out_ip) - v(out_in))
let zin_i_re = real(v(bb_ip) - v(bb_in))
let zin_i_im = imag(v(bb_ip) - v(bb_in))
let zt_q_re = real(v(out_qp) - v(out_qn))
let zt_q_im = imag(v(out_qp) - v(out_qn))
let zin_q_re = real(v(bb_qp) - v(bb_qn))
let zin_q_im = imag(v(bb_qp) - v(bb_qn))
wrdata {prefix}tia.dat zt_i_re zt_i_im zin_i_re zin_i_im zt_q_re zt_q_im zin_q_re zin_q_im
destroy all
alter @iz_i[acmag] = 0
alter @iz_q[acmag] = 0

* rf node of one quad, every switch off
alter @irf_i[acmag] = 1
ac lin 1 {f_lo} {f_lo}
let rf_re = real(v(rf_ip))
let rf_im = imag(v(rf_ip))
wrdata {prefix}rf.dat rf_re rf_im
destroy all
alter @irf_i[acmag] = 0

* gate waveforms with the chain's bias, set a at vg and set b at vgb
alter va_p_lop dc = 0.7
alter va_p_lon dc = 0.7
alter va_n_lop dc = 0.7
alter va_n_lon dc = 0.7
alter vb_lop dc = 0.7
alter vb_lon dc = 0.7
alter @vf_ip[dc] = 0.5
alter @vf_in[dc] = 0.5
alter @vf_qp[dc] = 0.5
alter @vf_qn[dc] = 0.5
tran {gate_step} {gate_run} 0 {gate_step}
wrdata {prefix}gates.dat {gate_saves}
destroy all
"""

CONDITION = """
* {label}: {temp} C, {vdd} V
alterparam vdd={vdd}
reset
option temp={temp}
"""


def deck_parts():
    """Title, netlist lines and control lines of the match deck."""
    try:
        with open(MATCH_DECK) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise spectrum.MeasurementError(f"cannot read the match deck: {error}") from error
    try:
        start, stop = lines.index(".control"), lines.index(".endc")
    except ValueError as error:
        raise spectrum.MeasurementError("the match deck has no control block") from error
    netlist = []
    for line in lines[1:start]:
        found = re.match(r"\.include\s+(\S+)", line, re.IGNORECASE)
        netlist.append(f".include {os.path.join(ROOT, found.group(1))}" if found else line)
    control = [line for line in lines[start + 1:stop] if not line.startswith("set num_threads")]
    return lines[0], netlist, control


def gate_saves():
    return " ".join(f"v(xquad_{quad}.{gate})" for quad in match.QUADS for gate in GATES)


def probe_control(prefix):
    return PROBE_CONTROL.format(
        prefix=prefix, f_lo=F_LO, tia_start=TIA_BAND[0], tia_stop=TIA_BAND[1], tia_points=TIA_BAND[2],
        gate_step=GATE_STEP, gate_run=GATE_RUN,
        gate_saves=gate_saves())


def deck(header, netlist, conditions):
    """The whole deck; conditions is a list of (label, temp, vdd), each run in turn on the same draw."""
    title, lines, control = deck_parts()
    gate_start = " ".join(f"v(xquad_{quad}.{gate})={{0.7-0.21*vdd}}" for quad in match.QUADS for gate in GATES)
    text = [f"{title}, with the model's probes", f".include {header}", f".include {netlist}"]
    text += lines
    text.append(PROBES.format(gate_start=gate_start, gate_saves=gate_saves()))
    text += [".control", "set num_threads=1"]
    for label, temp, vdd in conditions:
        text.append(CONDITION.format(label=label, temp=temp, vdd=vdd))
        text += control
        text.append(probe_control(""))
        text.append(f"shell mkdir -p {label}")
        text.append(f"shell mv {' '.join(OUTPUTS)} {label}/")
    text += [".endc", ".end", ""]
    return "\n".join(text)


def lna_deck(header, netlist, conditions):
    steps = "\n".join(LNA_CONDITION.format(label=label, temp=temp, vdd=vdd, load_low=LNA_LOADS[0],
                                           load_high=LNA_LOADS[1], points=LNA_BAND[2], start=LNA_BAND[0],
                                           stop=LNA_BAND[1]) for label, temp, vdd in conditions)
    return LNA_DECK.format(header=header, netlist=netlist, root=ROOT, conditions=steps)


def simulate(folder, header, netlist, conditions):
    """Every condition of one draw in one ngspice run, so that the draw holds, then the LNA alone.

    Returns the figures of each condition by its label.
    """
    chain.run_deck(deck(header, netlist, conditions), folder, "blocks", minutes=20)
    chain.run_deck(lna_deck(header, netlist, conditions), folder, "lna", minutes=5)
    return {label: read_condition(os.path.join(folder, label)) for label, _, _ in conditions}


# reading one condition's folder

def read_condition(folder):
    """Every figure that the model needs, from one condition's data."""
    switches = spectrum.read_columns(os.path.join(folder, "switches.dat"), match.SWITCH_COLUMNS)
    paths = spectrum.read_columns(os.path.join(folder, "rm.dat"), match.PATH_COLUMNS)
    ladders = spectrum.read_columns(os.path.join(folder, "ladders.dat"), match.LADDER_COLUMNS + ("mid_i", "mid_q"))
    tia = spectrum.read_columns(os.path.join(folder, "tia.dat"), ("frequency",) + tuple(
        f"{kind}_{quad}_{part}" for kind in ("zt", "zin") for quad in match.QUADS for part in ("re", "im")))
    rf = spectrum.read_columns(os.path.join(folder, "rf.dat"), ("frequency", "rf_re", "rf_im"))
    lna = spectrum.read_columns(os.path.join(folder, "lna.dat"), ("frequency", "load", "out_re", "out_im",
                                                                   "port_re", "port_im"))
    gates = spectrum.read_columns(os.path.join(folder, "gates.dat"), ("time",) + tuple(
        f"xquad_{quad}.{gate}" for quad in match.QUADS for gate in GATES))
    return {
        "switches": switch_figures(switches, paths),
        "ladders": {quad: np.asarray(ladders[f"diff_{quad}"]) for quad in match.QUADS},
        "mid": {quad: float(np.mean(ladders[f"mid_{quad}"])) for quad in match.QUADS},
        "codes": np.asarray(ladders["code"]),
        "rf_offset": {quad: bb_offset(switches, quad) for quad in match.QUADS},
        "rf_feedback": {quad: feedback_resistors(switches, quad) for quad in match.QUADS},
        "tia": tia_figures(tia),
        "rf_capacitance": rf_capacitance(rf),
        "lna": norton(lna),
        "gates": gate_waveforms(gates),
    }


def switch_figures(switches, paths):
    """Threshold, conductance slope, set-B resistance, Rm and Cm of every path."""
    figures = {}
    for quad in match.QUADS:
        for name in match.SWITCHES:
            vt, slope = threshold_line(switches, quad, name)
            _, _, on_b = match.switch(switches, quad, name)
            rm, cm = rm_cm(paths, quad, name)
            figures[quad, name] = {"vt": vt, "beta": slope, "ron_b": on_b, "rm": rm, "cm": cm}
    return figures


def threshold_line(data, quad, name):
    """Effective threshold and conductance slope (A/V^2) of a set-A switch, means over both signs."""
    rf, _, gate_a, _, phase = match.SWITCHES[name]
    rf_node, anode = data[f"rf_{quad}{rf}"], data[f"xquad_{quad}.anode_{name}"]
    current = -data[f"i_vf_{quad}{rf}"]
    thresholds, slopes = [], []
    for sign in (1, -1):
        rows = match.rows_of(data, phase, sign)
        conductance = current[rows] / (rf_node[rows] - anode[rows])
        overdrive = data[gate_a][rows] - (rf_node[rows] + anode[rows]) / 2
        thresholds.append(match.threshold(overdrive, conductance))
        slopes.append((conductance[1] - conductance[0]) / (overdrive[1] - overdrive[0]))
    return float(np.mean(thresholds)), float(np.mean(slopes))


def rm_cm(paths, quad, name):
    """Rm and Cm of a path from the a-node impedance at the match deck's test frequency."""
    rf, _, _, _, phase = match.SWITCHES[name]
    found = np.nonzero(paths["phase"] == phase)[0]
    anode = paths[f"anode_{quad}_{name}_re"][found[0]] + 1j * paths[f"anode_{quad}_{name}_im"][found[0]]
    current = -(paths[f"feed_{quad}{rf}_re"][found[0]] + 1j * paths[f"feed_{quad}{rf}_im"][found[0]])
    impedance = anode / current
    if impedance.imag >= 0:
        raise spectrum.MeasurementError(f"the a-node of path {name} of quad {quad} is not capacitive")
    return float(impedance.real), float(-1 / (2 * math.pi * match_test_frequency() * impedance.imag))


def match_test_frequency():
    with open(MATCH_DECK) as handle:
        found = re.search(r"^\.param f_rm=(\S+)", handle.read(), re.MULTILINE)
    if not found:
        raise spectrum.MeasurementError("the match deck gives no f_rm")
    return float(found.group(1).replace("meg", "e6"))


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
    for quad in match.QUADS:
        result[quad] = {"zt": tia[f"zt_{quad}_re"] + 1j * tia[f"zt_{quad}_im"],
                        "zin": tia[f"zin_{quad}_re"] + 1j * tia[f"zin_{quad}_im"]}
    return result


def rf_capacitance(rf):
    """Capacitance of one quad at one RF node, from 1 A injected at F_LO against its 2 kohm feed."""
    admittance = 1 / (rf["rf_re"][0] + 1j * rf["rf_im"][0])
    return float(admittance.imag / (2 * math.pi * rf["frequency"][0]))


def norton(lna):
    """Short-circuit current and output admittance at the RF nodes, per volt of differential EMF.

    Two resistive loads give the Norton pair: V = I / (Y + 1/R) at each.
    """
    frequency = np.unique(lna["frequency"])
    result = {"frequency": frequency, "current": [], "admittance": [], "port": []}
    low, high = (2 * load for load in LNA_LOADS)
    for value in frequency:
        rows = np.nonzero(lna["frequency"] == value)[0]
        if rows.size != 2 or set(lna["load"][rows]) != set(LNA_LOADS):
            raise spectrum.MeasurementError(f"the lna data needs both loads at {value:.6g} Hz")
        by_load = {lna["load"][row]: row for row in rows}
        v_low = lna["out_re"][by_load[LNA_LOADS[0]]] + 1j * lna["out_im"][by_load[LNA_LOADS[0]]]
        v_high = lna["out_re"][by_load[LNA_LOADS[1]]] + 1j * lna["out_im"][by_load[LNA_LOADS[1]]]
        admittance = (v_high / high - v_low / low) / (v_low - v_high)
        result["admittance"].append(admittance)
        result["current"].append(v_low * (admittance + 1 / low))
        result["port"].append(lna["port_re"][by_load[LNA_LOADS[0]]] + 1j * lna["port_im"][by_load[LNA_LOADS[0]]])
    for key in ("current", "admittance", "port"):
        result[key] = np.array(result[key])
    return result


def gate_waveforms(gates):
    """The last LO period of every gate, less its own mean, on a common time base from 0 to T."""
    time = gates["time"]
    period = 1 / F_LO
    if time[-1] < 2 * period:
        raise spectrum.MeasurementError("the gate run is shorter than two LO periods")
    base = np.linspace(0, period, 1024, endpoint=False)
    start = time[-1] - period
    waves = {}
    for quad in match.QUADS:
        for gate in GATES:
            wave = np.interp(start + base, time, gates[f"xquad_{quad}.{gate}"])
            waves[quad, gate] = wave - wave.mean()
    return {"time": base, "period": period, "waves": waves}

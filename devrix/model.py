"""Model of the receive chain: gain, transmit rejection and IM2, from block figures at one corner.

Each quad is taken as four paths on each RF node. A set-A switch charges its Cm through Rm in its
own part of the LO period, and set B drains Cm into the TIA in the opposite part. Each part is the
share of the period in which that gate is above its switch's threshold, and its phase is the
centre of that window, both from the gate's own LO waveform. The baseband state of a path is the
voltage on its Cm, so the embedded filter, the RF input impedance that the LNA sees and the charge
that set B shares back into the RF node all follow from one equation per path.

IM2 comes from the conductance of each set-A switch, which the RF voltage on its own channel
modulates: in the quarter where a switch conducts, its current carries a term in the square of the
RF voltage. The two halves of a quad cancel that term when their gate levels cross their
thresholds at the same instants, and the trim shifts one half's gate bias against the other's to
make them do so. Both quads draw that current from the same RF nodes in turn (on rfp the I bbp
half, the Q bbn half, the I bbn half, the Q bbp half), and the LNA output and node capacitance
turn each window's current into an RF voltage that every path on the node takes back to baseband.
Each output then also follows the other quad's trim, I with the sign of its own and Q with the
opposite sign.
"""

import math

import numpy as np

from devrix import levels
from devrix.quad import PATHS, QUAD_PHASE

WIRING_CAPACITANCE = 60e-15
WANTED = levels.WANTED_OFFSET
BLOCKERS = (-45e6, -43e6)
IM2_OFFSET = 2e6


class ModelError(Exception):
    pass


def dbm(emf):
    """Available power of a differential EMF amplitude from the 100 ohm source."""
    return 10 * math.log10(emf ** 2 / (8 * levels.PORT_RESISTANCE) / 1e-3)


def emf_of(power_dbm):
    return math.sqrt(8 * levels.PORT_RESISTANCE * 1e-3 * 10 ** (power_dbm / 10))


def interpolate(frequency, values, offset):
    """A response measured at positive frequencies, at a signed offset (conjugate below zero)."""
    value = np.interp(abs(offset), frequency, values.real) + 1j * np.interp(abs(offset), frequency, values.imag)
    return value if offset >= 0 else np.conj(value)


# switches

def above(wave, level):
    """Part of the period in which a sampled periodic wave lies above a level, from its crossings."""
    shifted = wave - level
    following = np.roll(shifted, -1)
    inside = np.clip(shifted / np.where(shifted != following, shifted - following, 1), 0, 1)
    share = np.where((shifted > 0) & (following > 0), 1.0,
                     np.where((shifted > 0) & (following <= 0), inside,
                              np.where((shifted <= 0) & (following > 0), 1 - inside, 0.0)))
    return float(share.mean())


def switch(wave, bias, threshold, channel, slope):
    """On-fraction and mean conductance of a switch whose conductance is slope x (gate - channel - threshold)."""
    overdrive = wave + bias - channel - threshold
    return above(overdrive, 0.0), slope * float(np.clip(overdrive, 0, None).mean())


def window_phase(wave, level):
    """LO phase of the window in which a sampled periodic wave lies above a level.

    It is the angle of the window's first harmonic, so a window centred at t conducts at phase
    -2 pi t / T, and a path at phase p takes exp(-jp) from the RF to baseband.
    """
    inside = np.asarray(wave) > level
    if not inside.any():
        return 0.0
    return float(np.angle(np.mean(inside * np.exp(-2j * math.pi * np.arange(inside.size) / inside.size))))


def paths(condition, quad, trim):
    """Every path of a quad at a trim voltage (out minus mid, V) across its halves.

    The half that ends on bbp is biased at the ladder's out and the other half at its mid.
    """
    figures = condition["switches"]
    waves = condition["gates"]["waves"]
    bb = condition["rf_offset"]
    rf_dc = np.mean([bb[name][side] for name in bb for side in "pn"])
    threshold_b = np.mean([figures[quad, name]["vt"] for name in PATHS])
    result = {}
    for name, path in PATHS.items():
        part = figures[quad, name]
        channel = (rf_dc + bb[quad][path.side]) / 2
        bias = condition["mid"][quad] + (trim if path.side == "p" else 0.0)
        wave = waves[quad, f"gate_a_{name}"]
        on, conductance_a = switch(wave, bias, part["vt"], channel, part["beta"])
        slope_b = 1 / (part["ron_b"] * (levels.GATE_B - bb[quad][path.side] - threshold_b))
        on_b, conductance_b = switch(waves[quad, f"gate_b_{name}"], levels.BIAS_B, threshold_b, bb[quad][path.side],
                                     slope_b)
        if conductance_a <= 0 or conductance_b <= 0:
            raise ModelError(f"path {name} of quad {quad} never conducts")
        result[name] = {
            "rf": path.rf, "side": path.side,
            "phase": window_phase(wave, part["vt"] + channel - bias),
            "on": on, "on_b": on_b, "beta": part["beta"], "conductance": conductance_a,
            "ra": on / conductance_a, "rb": on_b / conductance_b,
            "rm": part["rm"], "cm": part["cm"],
        }
    return result


# linear chain

def drain_resistance(path, zin_single):
    """Rm and set B in series with the TIA input, which two paths share half the period each."""
    return path["rb"] + path["rm"] + 2 * path["on_b"] * zin_single


def anode_drain(path, zin_single):
    """Mean admittance from the a-node into the TIA: set B and the TIA input, without Rm.

    Set B sits on the a-node itself and Rm leads from there to Cm, so a current that enters the
    a-node meets Rm only on its way into Cm.
    """
    if not (path["on_b"] > 0 and path["rb"] > 0):
        raise ModelError("set B must conduct for part of the period through a positive resistance")
    return path["on_b"] / (path["rb"] + 2 * path["on_b"] * zin_single)


def harmonic(duty):
    return math.sin(math.pi * duty) / math.pi


def cm_admittance(path, offset, zin_single):
    charge = path["ra"] + path["rm"]
    return (2j * math.pi * offset * path["cm"] + path["on"] / charge + path["on_b"] / drain_resistance(path, zin_single))


def node_voltage(path, v_rf_diff):
    return v_rf_diff / 2 if path["rf"] == "p" else -v_rf_diff / 2


def quad_response(condition, quad, trim, offset, v_rf_diff):
    """Currents into the RF nodes and into each TIA input for a differential RF voltage at f_lo + offset."""
    zin = interpolate(condition["tia"]["frequency"], condition["tia"][quad]["zin"], offset) / 2
    into_rf = {"p": 0j, "n": 0j}
    into_tia = {"p": 0j, "n": 0j}
    for path in paths(condition, quad, trim).values():
        charge = path["ra"] + path["rm"]
        v_node = node_voltage(path, v_rf_diff)
        first = harmonic(path["on"])
        v_cm = first * np.exp(-1j * path["phase"]) * v_node / charge / cm_admittance(path, offset, zin)
        into_rf[path["rf"]] += (path["on"] * v_node - first * np.exp(1j * path["phase"]) * v_cm) / charge
        into_tia[path["side"]] += path["on_b"] * v_cm / drain_resistance(path, zin)
    return into_rf, into_tia


def tia_output(condition, quad, offset, into_tia):
    """Differential TIA output for the currents into its two inputs."""
    zt = interpolate(condition["tia"]["frequency"], condition["tia"][quad]["zt"], offset)
    feedback = condition["rf_feedback"][quad]
    mean = (feedback["p"] + feedback["n"]) / 2
    return zt / 2 * (into_tia["p"] * feedback["n"] / mean - into_tia["n"] * feedback["p"] / mean)


def mixer_admittance(condition, trim, offset):
    """Differential admittance of both quads at the RF nodes."""
    admittance = 0j
    for quad in QUAD_PHASE:
        into_rf, _ = quad_response(condition, quad, trim[quad], offset, 1.0)
        admittance += (into_rf["p"] - into_rf["n"]) / 2
    return admittance


def outer_admittance(condition, f_lo, offset):
    """Differential admittance at the RF nodes at f_lo + offset without the quads' paths.

    It is the LNA output and the node capacitance (both quads' share and the wiring).
    """
    frequency = f_lo + offset
    node_capacitance = 2 * condition["rf_capacitance"] + WIRING_CAPACITANCE
    if not (math.isfinite(node_capacitance) and node_capacitance > 0):
        raise ModelError(f"the rf node capacitance of {node_capacitance!r} F is not a capacitance")
    output = interpolate(condition["lna"]["frequency"], condition["lna"]["admittance"], frequency)
    return output + 2j * math.pi * frequency * node_capacitance / 2


def node_admittance(condition, trim, f_lo, offset):
    """Differential admittance at the RF nodes at f_lo + offset: LNA output, node capacitance and both quads."""
    return outer_admittance(condition, f_lo, offset) + mixer_admittance(condition, trim, offset)


def rf_voltage(condition, trim, f_lo, offset):
    """Differential RF node voltage per volt of differential EMF at f_lo + offset."""
    lna = condition["lna"]
    current = interpolate(lna["frequency"], lna["current"], f_lo + offset)
    return current / node_admittance(condition, trim, f_lo, offset)


def port_voltage(condition, f_lo, offset):
    lna = condition["lna"]
    return interpolate(lna["frequency"], lna["port"], f_lo + offset)


def baseband(condition, trim, f_lo, offset):
    """I and Q outputs per volt of differential EMF at f_lo + offset."""
    v_rf = rf_voltage(condition, trim, f_lo, offset)
    result = {}
    for quad in QUAD_PHASE:
        _, into_tia = quad_response(condition, quad, trim[quad], offset, v_rf)
        result[quad] = tia_output(condition, quad, abs(offset), into_tia)
    return result


def gain_db(condition, trim, f_lo, offset=WANTED):
    """Voltage gain from the port to each baseband output, as the whole-chain bench defines it."""
    port = abs(port_voltage(condition, f_lo, offset))
    return {quad: 20 * math.log10(abs(value) / port) for quad, value in baseband(condition, trim, f_lo, offset).items()}


def rejection_db(condition, trim, f_lo, offset=BLOCKERS[0]):
    wanted = gain_db(condition, trim, f_lo, WANTED)
    blocker = gain_db(condition, trim, f_lo, offset)
    return {quad: wanted[quad] - blocker[quad] for quad in QUAD_PHASE}


# second order

def im2(condition, trim, f_lo, tone_dbm):
    """Signed IM2 at 2 MHz of each output (V) for two blocker tones of tone_dbm each.

    While its channel conducts, a set-A switch draws the square-law current
    s = -beta/2 on (1 - k^2) A1 A2, where A1 and A2 are the tones' amplitudes at the RF node and
    k = Rm / (Ra + Rm) is the share of the RF voltage on its a-node.

    Direct term. At 2 MHz each switch is its mean conductance G from the RF node to its a-node. The
    a-node is loaded by Ya = Yb + 1 / (Rm + 1 / (j w Cm)), where Yb is set B into the TIA input
    (anode_drain), so each switch passes i = (G v0 + s) / (1 + G / Ya) and the TIA takes Yb / Ya of
    it. The node has no other path at 2 MHz, so v0 is the node voltage at which the four i of its
    switches sum to zero.

    Carried term. A switch passes i only within its window, so it also draws c1 exp(j phi) i / on
    from the node at f_lo + 2 MHz and the conjugate at f_lo - 2 MHz, with c1 = sin(pi on) / pi and
    phi its window phase. The windows do not overlap, so each window's current is drawn while its
    own switch alone conducts, and the voltage it leaves is the sum of the window currents over the
    LNA output and the node capacitance (outer_admittance). The paths take that voltage back to
    2 MHz through their windows exactly as they take the wanted signal, and their response is
    counted there, once. The LNA output is inductive at f_lo with little conductance, so the
    carried voltage lies near quadrature with the window current. The smaller part returns to the
    switch's own quad against its direct term, and the larger part reaches the other quad, where
    the path a quarter period later takes it with the sign of the switch's own path and the path a
    quarter earlier reversed. I then follows the sum of the codes and Q their difference.
    """
    emf = emf_of(tone_dbm)
    amplitudes = [abs(rf_voltage(condition, trim, f_lo, offset)) * emf / 2 for offset in BLOCKERS]
    beat = amplitudes[0] * amplitudes[1]
    every = {}
    for quad in QUAD_PHASE:
        zin = interpolate(condition["tia"]["frequency"], condition["tia"][quad]["zin"], IM2_OFFSET) / 2
        for name, path in paths(condition, quad, trim[quad]).items():
            through = path["rm"] / (path["ra"] + path["rm"])
            path["square"] = -0.5 * path["beta"] * path["on"] * (1 - through ** 2) * beat
            path["zin"] = zin
            drain = anode_drain(path, zin)
            shunt = 1 / (path["rm"] + 1 / (2j * math.pi * IM2_OFFSET * path["cm"]))
            path["to_tia"] = drain / (drain + shunt)
            path["loaded"] = 1 + path["conductance"] / (drain + shunt)
            every[quad, name] = path

    # mean currents at 2 mhz
    currents = {}
    for key, path in every.items():
        node = [item for item in every.values() if item["rf"] == path["rf"]]
        v_node = -sum(item["square"] / item["loaded"] for item in node) / sum(
            item["conductance"] / item["loaded"] for item in node)
        currents[key] = (path["conductance"] * v_node + path["square"]) / path["loaded"]

    # the same currents within their windows, at the lo band
    upper, lower = 0j, 0j
    for key, path in every.items():
        window = node_voltage(path, 1.0) * harmonic(path["on"]) * np.exp(1j * path["phase"]) / path["on"]
        upper -= window * currents[key]
        lower -= window * np.conj(currents[key])
    v_upper = upper / outer_admittance(condition, f_lo, IM2_OFFSET)
    v_lower = lower / outer_admittance(condition, f_lo, -IM2_OFFSET)

    result = {}
    for quad in QUAD_PHASE:
        into_tia = {"p": 0j, "n": 0j}
        for name in PATHS:
            path = every[quad, name]
            first = harmonic(path["on"]) * np.exp(-1j * path["phase"])
            down = node_voltage(path, 1.0) * (first * v_upper + np.conj(first) * np.conj(v_lower))
            v_cm = down / (path["ra"] + path["rm"]) / cm_admittance(path, IM2_OFFSET, path["zin"])
            carried = path["on_b"] * v_cm / drain_resistance(path, path["zin"])
            into_tia[path["side"]] += currents[quad, name] * path["to_tia"] + carried
        result[quad] = tia_output(condition, quad, IM2_OFFSET, into_tia)
    return result


def iip2_dbm(condition, trim, f_lo, tone_dbm=-28.0):
    """IIP2 of each channel, the IM2 referred to the input by the wanted gain, on available power."""
    wanted = baseband(condition, trim, f_lo, WANTED)
    products = im2(condition, trim, f_lo, tone_dbm)
    result = {}
    for quad in QUAD_PHASE:
        emf_im2 = abs(products[quad]) / abs(wanted[quad])
        result[quad] = 2 * tone_dbm - dbm(emf_im2) if emf_im2 > 0 else math.inf
    return result

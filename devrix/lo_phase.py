"""Duty, overlap, edges and I/Q errors of the four LO phases at the switch gates."""

import math
import sys

import numpy as np

from devrix import spectrum

# gate of one set-a switch on each phase, in phase order
PHASES = (
    ("lo0", "xquad_i.gate_a_pp"),
    ("lo90", "xquad_q.gate_a_np"),
    ("lo180", "xquad_i.gate_a_np"),
    ("lo270", "xquad_q.gate_a_pp"),
)
COLUMNS = ("time", "flo") + tuple(net for _, net in PHASES)


def crossings(time, values, level, rising):
    """Times at which values cross level, linear between samples."""
    above = values >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    share = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def pulses(time, values, start, stop):
    """Rising and falling mid-swing crossings of the pulses that start in [start, stop)."""
    inside = (time >= start) & (time <= stop)
    low = float(np.min(values[inside]))
    high = float(np.max(values[inside]))
    if high - low < 0.1:
        raise spectrum.MeasurementError(f"gate swings only {high - low:.3f} V")
    middle = (low + high) / 2
    rises = crossings(time, values, middle, True)
    falls = crossings(time, values, middle, False)
    rises = rises[(rises >= start) & (rises < stop)]
    ends = np.searchsorted(falls, rises)
    keep = ends < falls.size
    if np.count_nonzero(keep) < 2:
        raise spectrum.MeasurementError("fewer than two whole gate pulses in the window")
    return rises[keep], falls[ends[keep]], low, high


def edge_times(time, values, low, high, rising, start, stop):
    """Mean 10 to 90% time of the edges in [start, stop)."""
    ten = low + 0.1 * (high - low)
    ninety = low + 0.9 * (high - low)
    first, second = (ten, ninety) if rising else (ninety, ten)
    begin = crossings(time, values, first, rising)
    end = crossings(time, values, second, rising)
    begin = begin[(begin >= start) & (begin < stop)]
    index = np.searchsorted(end, begin)
    keep = index < end.size
    if not np.any(keep):
        raise spectrum.MeasurementError("no whole edge in the window")
    return float(np.mean(end[index[keep]] - begin[keep]))


def gain_error(duties):
    """Q over I amplitude less one, from the duties of lo0, lo90, lo180 and lo270.

    A rectangular pulse of duty d has a fundamental in proportion to sin(pi d), and each path
    takes the difference of its two phases (I from lo0 and lo180, Q from lo270 and lo90).
    """
    d0, d90, d180, d270 = duties
    in_phase = math.sin(math.pi * d0) + math.sin(math.pi * d180)
    quadrature = math.sin(math.pi * d270) + math.sin(math.pi * d90)
    return quadrature / in_phase - 1.0


def quadrature_error(phasors):
    """Phase of the Q drive (lo270 - lo90) over the I drive (lo0 - lo180) less 90 degrees."""
    p0, p90, p180, p270 = phasors
    in_phase = p0 - p180
    quadrature = p270 - p90
    if abs(in_phase) == 0 or abs(quadrature) == 0:
        raise spectrum.MeasurementError("no LO fundamental at the gates")
    error = math.degrees(np.angle(quadrature / in_phase)) - 90.0
    return (error + 180.0) % 360.0 - 180.0


def image_rejection_db(gain, phase_deg):
    """Image rejection of a quadrature mixer with gain error eps and phase error theta.

    IRR = (1 + 2 (1 + eps) cos(theta) + (1 + eps)^2) / (1 - 2 (1 + eps) cos(theta) + (1 + eps)^2)
    """
    ratio = 1.0 + gain
    cosine = math.cos(math.radians(phase_deg))
    wanted = 1.0 + 2.0 * ratio * cosine + ratio * ratio
    image = 1.0 - 2.0 * ratio * cosine + ratio * ratio
    if image <= 0:
        return math.inf
    return 10.0 * math.log10(wanted / image)


def figures(data):
    time = data["time"]
    f_lo = float(data["flo"][0]) * 1e9
    if not f_lo > 0:
        raise spectrum.MeasurementError("no LO frequency in column flo")
    period = 1.0 / f_lo
    whole = math.floor((time[-1] - time[0]) * f_lo * (1 + 1e-9))
    if whole < 4:
        raise spectrum.MeasurementError(f"only {whole} LO periods of data")
    start = float(time[0])
    window = whole * period
    stop = start + window

    # each phase on its own
    rows = []
    timings = []
    rise = []
    fall = []
    phasors = []
    for name, net in PHASES:
        values = data[net]
        rises, falls, low, high = pulses(time, values, start, stop)
        timings.append((rises, falls))
        rows.append((f"duty_{name}_pct", 100.0 * float(np.mean(falls - rises)) / period))
        rise.append(edge_times(time, values, low, high, True, start, stop))
        fall.append(edge_times(time, values, low, high, False, start, stop))
        phasors.append(spectrum.phasor(time, values, f_lo, start, window))
    duties = [value / 100.0 for _, value in rows]

    # overlap with the next phase, negative for a gap
    for index, (name, _) in enumerate(PHASES):
        falls = timings[index][1]
        next_name = PHASES[(index + 1) % 4][0]
        next_rises = timings[(index + 1) % 4][0]
        after = np.searchsorted(next_rises, falls - period / 2)
        keep = after < next_rises.size
        if not np.any(keep):
            raise spectrum.MeasurementError(f"no {next_name} pulse after {name}")
        overlap = float(np.mean(falls[keep] - next_rises[after[keep]]))
        rows.append((f"overlap_{name}_{next_name}_ps", overlap * 1e12))

    rows.append(("rise_ps", max(rise) * 1e12))
    rows.append(("fall_ps", max(fall) * 1e12))
    gain = gain_error(duties)
    phase = quadrature_error(phasors)
    rows.append(("quadrature_error_deg", phase))
    rows.append(("gain_error_pct", 100.0 * gain))
    rows.append(("image_rejection_db", image_rejection_db(gain, phase)))
    return rows


def main(argv):
    path = spectrum.data_path(argv, "lo_phase.dat")
    return spectrum.report("lo_phase", lambda: figures(spectrum.read_columns(path, COLUMNS)))


if __name__ == "__main__":
    sys.exit(main(sys.argv))

"""Second-order intermodulation at 2 MHz from two blockers at the transmit offset, and the trim null."""

import math
import os
import sys

import numpy as np

from devrix import chain, levels, spectrum, tones

FAR_OFFSET = tones.TX_OFFSET
NEAR_OFFSET = FAR_OFFSET + 2e6
BEAT = NEAR_OFFSET - FAR_OFFSET
PORTS = {"i": ("xdut.trim_out_i", "xdut.trim_mid_i"), "q": ("xdut.trim_out_q", "xdut.trim_mid_q")}
COLUMNS = ("time", "flo", "rf_p", "rf_n", "src_p", "src_n", "bb_ip", "bb_in", "bb_qp", "bb_qn",
           *(name for pair in PORTS.values() for name in pair))
DECK = os.path.join(chain.ROOT, "benches", "im2.sp")


def window_start(data, window=tones.WINDOW):
    return data["time"][-1] - window


def f_lo_of(data):
    return tones.round_to_grid(data["flo"][0] * 1e9)


def rf_tones(f_lo):
    return sorted({f_lo + FAR_OFFSET, f_lo + NEAR_OFFSET} | set(tones.lo_harmonics(f_lo)))


def baseband_tones(f_lo):
    """The beat, both blockers after the mixer with their second- and third-order products, and the LO ripple."""
    far, near = -FAR_OFFSET, -NEAR_OFFSET
    products = {BEAT, far, near, far + near, 2 * far, 2 * near, 2 * near - far, 2 * far - near}
    return sorted(products | set(tones.lo_harmonics(f_lo)))


def blockers(data, window=tones.WINDOW):
    """Port amplitude (V, differential) and available power (dBm) of the far and near blockers."""
    f_lo = f_lo_of(data)
    start = window_start(data, window)
    time = data["time"]
    frequencies = rf_tones(f_lo)
    port = spectrum.tone_phasors(time, data["rf_p"] - data["rf_n"], frequencies, start, window)
    port = dict(zip(frequencies, port))
    emf = spectrum.tone_phasors(time, data["src_p"] - data["src_n"], [f_lo + FAR_OFFSET, f_lo + NEAR_OFFSET],
                                start, window)
    result = {}
    for name, offset, source in (("far", FAR_OFFSET, emf[0]), ("near", NEAR_OFFSET, emf[1])):
        power = abs(source) ** 2 / (8 * levels.PORT_RESISTANCE)
        if power <= 0:
            raise spectrum.MeasurementError(f"no {name} blocker at the source")
        result[name] = {"port": port[f_lo + offset], "dbm": 10 * math.log10(power / 1e-3)}
    return result


def beat(data, window=tones.WINDOW):
    """Unit phasor of the 2 MHz beat that the two port tones make, x^2 taking a_near conj(a_far)."""
    found = blockers(data, window)
    product = found["near"]["port"] * found["far"]["port"].conjugate()
    if product == 0:
        raise spectrum.MeasurementError("no blocker at the port")
    return product / abs(product)


def signed_im2(data, window=tones.WINDOW, order=2, extra=()):
    """Complex IM2 (V) at 2 MHz of each differential output, with the phase of the port's beat taken out.

    Both are fitted over the last window of the run, beside a slow drift of the given order and any
    extra baseband tones.
    """
    reference = beat(data, window)
    frequencies = sorted(set(baseband_tones(f_lo_of(data))) | set(extra))
    result = {}
    for channel in ("i", "q"):
        differential = data[f"bb_{channel}p"] - data[f"bb_{channel}n"]
        fit, _ = tones_and_drift(data["time"], differential, frequencies, window_start(data, window), window, order)
        result[channel] = fit[frequencies.index(BEAT)] / reference
    return result


def tones_and_drift(time, values, frequencies, start, window, order=2):
    """Tone phasors and the drift of the slow part over [start, start + window), by one least-squares fit.

    The fit is that of spectrum.tone_phasors: the tones and a polynomial in time, a quadratic unless
    the order says otherwise. The drift is the slow part's value at the end of the window less its
    value at the start.
    """
    if order not in (1, 2):
        raise spectrum.MeasurementError(f"a slow part of order {order} is not fitted, only 1 or 2")
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 2 or np.any(np.diff(time) < 0):
        raise spectrum.MeasurementError("time and values differ in length, or time is not monotonic")
    if time[0] > start + 1e-15 or time[-1] < start + window - 1e-15:
        raise spectrum.MeasurementError(
            f"data covers {time[0]:.4g} to {time[-1]:.4g} s, not the window {start:.4g} to {start + window:.4g} s")
    spacing = np.diff(sorted([0.0] + list(frequencies))).min()
    if spacing * window < 1.0 - 1e-9:
        raise spectrum.MeasurementError(f"tones {spacing:.4g} Hz apart need more than the {window:.4g} s window")
    points = max(int(round(window / 5e-12)), int(math.ceil(32 * max(frequencies) * window)))
    grid = start + window * np.arange(points) / points
    resampled = np.interp(grid, time, values)
    angle = 2 * math.pi * np.outer(grid, frequencies)
    slow = (grid - start) / window - 0.5
    basis = np.column_stack([slow ** power for power in range(order + 1)] + [np.cos(angle), np.sin(angle)])
    coefficients = np.linalg.lstsq(basis, resampled, rcond=None)[0]
    count, first = len(frequencies), order + 1
    return coefficients[first:count + first] - 1j * coefficients[count + first:], coefficients[1]


def bias_ports(data, window=tones.WINDOW):
    """Out minus mid of each quad's trim ladder over the last window: its 2 MHz phasor (V), with the
    phase of the port's beat taken out, so that the real part is the part in phase with the beat,
    and its drift (V) over the window.
    """
    reference = beat(data, window)
    frequencies = baseband_tones(f_lo_of(data))
    result = {}
    for channel, (out, mid) in PORTS.items():
        phasors, drift = tones_and_drift(data["time"], data[out] - data[mid], frequencies,
                                         window_start(data, window), window)
        result[channel] = {"beat": phasors[frequencies.index(BEAT)] / reference, "drift": drift}
    return result


def until(data, stop):
    """The run cut at a time, so that a window can be read that ends before the run does."""
    if not data["time"][0] < stop <= data["time"][-1]:
        raise spectrum.MeasurementError(f"the run covers {data['time'][0]:.4g} to {data['time'][-1]:.4g} s, "
                                        f"not up to {stop:.4g} s")
    keep = data["time"] <= stop + 1e-15
    return {name: values[keep] for name, values in data.items()}


def above_floor_db(im2, floor):
    """How far an IM2 lies above the floor's, in dB."""
    if abs(floor) == 0:
        raise spectrum.MeasurementError("a floor of zero says nothing of the run")
    return spectrum.db(abs(im2) / abs(floor))


def figures(data):
    result = []
    for channel, value in signed_im2(data).items():
        result.append((f"im2_{channel}_mv", 1e3 * abs(value)))
        result.append((f"im2_{channel}_real_mv", 1e3 * value.real))
        result.append((f"im2_{channel}_imag_mv", 1e3 * value.imag))
    for channel, port in bias_ports(data).items():
        result.append((f"port_{channel}_mv", 1e3 * abs(port["beat"])))
        result.append((f"port_{channel}_in_phase_mv", 1e3 * port["beat"].real))
        result.append((f"port_{channel}_drift_mv", 1e3 * port["drift"]))
    for name, blocker in blockers(data).items():
        result.append((f"{name}_port_mv", 1e3 * abs(blocker["port"])))
        result.append((f"{name}_available_dbm", blocker["dbm"]))
    return result


def read(path):
    return spectrum.read_columns(path, COLUMNS)


def main(argv):
    path = spectrum.data_path(argv, "im2.dat")
    return spectrum.report("im2", lambda: figures(read(path)))


if __name__ == "__main__":
    sys.exit(main(sys.argv))

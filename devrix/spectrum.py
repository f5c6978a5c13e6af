"""Tone phasors from ngspice transient data, and the figures built on them."""

import math
import os
import sys

import numpy as np


class MeasurementError(Exception):
    pass


def column_name(header):
    """v(node) reads as node, and i(source) or source#branch as i_source."""
    if header.endswith("#branch"):
        return "i_" + header[:-len("#branch")]
    if header.startswith("v(") and header.endswith(")"):
        return header[2:-1]
    if header.startswith("i(") and header.endswith(")"):
        return "i_" + header[2:-1]
    return header


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if not header or not rows:
        raise MeasurementError(f"{path} holds no data")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasurementError(f"{path} has a line that is not numbers") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasurementError(f"{path} has rows that do not match its {len(header)} columns")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    return {column_name(name): data[:, column] for column, name in enumerate(header)}


def read_columns(path, names):
    data = read_wrdata(path)
    for name in names:
        if name not in data:
            raise MeasurementError(f"{path} has no column {name}")
    return data


def data_path(argv, name):
    """The data file named on the command line, or the bench's own file in the run folder."""
    return argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)


def report(label, compute):
    """Prints each (name, value) pair that compute returns; a measurement error exits with 1."""
    try:
        rows = compute()
    except MeasurementError as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    for name, value in rows:
        print(f"{name} = {value:.4f}")
    return 0


def phasor(time, values, frequency, start, window):
    """Complex amplitude of a tone, x(t) = Re(a exp(j 2 pi f t)), over [start, start + window).

    The window must hold whole periods of every tone present, so no taper is used.
    The samples are resampled on a uniform grid of at most 5 ps, fine enough for the LO
    harmonics that ride on the baseband not to alias onto the baseband bins.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape:
        raise MeasurementError("time and values differ in length")
    grid = _grid(time, start, window, frequency)
    resampled = np.interp(grid, time, values)
    return 2.0 * np.mean(resampled * np.exp(-2j * math.pi * frequency * grid))


def tone_phasors(time, values, frequencies, start, window):
    """Complex amplitudes of known tones over [start, start + window), by a least-squares fit.

    The fit holds every frequency given and a slow quadratic drift, which takes up what is left of
    the DC settling, so the window need not hold whole periods, but it must be at least a period of
    the closest pair of tones long. Each amplitude follows the convention of phasor.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape:
        raise MeasurementError("time and values differ in length")
    frequencies = [float(frequency) for frequency in frequencies]
    if len(set(frequencies)) != len(frequencies) or any(frequency <= 0 for frequency in frequencies):
        raise MeasurementError("the tones of a fit must be distinct and above DC")
    spacing = np.diff(sorted([0.0] + frequencies)).min()
    if spacing * window < 1.0 - 1e-9:
        raise MeasurementError(f"tones {spacing:.4g} Hz apart need more than the {window:.4g} s window")
    grid = _grid(time, start, window, max(frequencies))
    resampled = np.interp(grid, time, values)
    angle = 2 * math.pi * np.outer(grid, frequencies)
    drift = (grid - start) / window - 0.5
    basis = np.column_stack([np.ones_like(grid), drift, drift ** 2, np.cos(angle), np.sin(angle)])
    coefficients = np.linalg.lstsq(basis, resampled, rcond=None)[0]
    count = len(frequencies)
    return coefficients[3:count + 3] - 1j * coefficients[count + 3:]


def mean(time, values, start, window):
    """Time-weighted mean over [start, start + window), whatever the spacing of the samples."""
    grid = _grid(np.asarray(time, dtype=float), start, window, 0.0)
    return float(np.mean(np.interp(grid, time, values)))


def _grid(time, start, window, frequency):
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise MeasurementError("time is too short or not monotonic")
    stop = start + window
    if time[0] > start + 1e-15 or time[-1] < stop - 1e-15:
        raise MeasurementError(
            f"data covers {time[0]:.4g} to {time[-1]:.4g} s, not the window {start:.4g} to {stop:.4g} s")
    points = max(int(round(window / 5e-12)), int(math.ceil(32 * frequency * window)))
    return start + window * np.arange(points) / points


def db(ratio):
    if ratio <= 0:
        raise MeasurementError("a gain of zero or less has no value in dB")
    return 20.0 * math.log10(ratio)


def sideband_db(i_phasor, q_phasor):
    """Wanted over image in I + jQ for a tone at positive frequency (I like cos, Q like sin)."""
    upper = abs(i_phasor + 1j * q_phasor)
    lower = abs(i_phasor - 1j * q_phasor)
    if upper == 0 and lower == 0:
        raise MeasurementError("no tone in I or Q")
    if lower == 0:
        return math.inf
    if upper == 0:
        return -math.inf
    return db(upper / lower)


def s11_db(v_port, i_port, reference=100.0):
    """Input reflection from the port voltage and the current into the port, both phasors."""
    if i_port == 0:
        raise MeasurementError("no current into the port")
    impedance = v_port / i_port
    gamma = (impedance - reference) / (impedance + reference)
    return db(abs(gamma))

"""Tone plan of the whole-chain benches."""

from devrix import levels

WANTED_OFFSET = levels.WANTED_OFFSET
TX_OFFSET = -45e6
BAND = (925e6, 960e6)
BAND_CENTRE = 942e6
WINDOW = 0.5e-6
LO_HARMONICS = 4


def probe_tones(f_lo):
    """S11 probe tones for one LO: the wanted tone, the band centre and the band edge far from the LO.

    The edge near the LO would land within a bin of the 2 MHz wanted and image bins.
    """
    edge = BAND[0] if f_lo > BAND_CENTRE else BAND[1]
    return sorted({f_lo + WANTED_OFFSET, BAND_CENTRE, edge})


def signal_tones(f_lo):
    """The tones that the bench drives: the S11 probes and the transmit tone."""
    return sorted(set(probe_tones(f_lo)) | {f_lo + TX_OFFSET})


def lo_harmonics(f_lo):
    return [harmonic * f_lo for harmonic in range(1, LO_HARMONICS + 1)]


def rf_tones(f_lo):
    """Every tone at the RF port: the driven tones and the LO's leak with its harmonics."""
    return sorted(set(signal_tones(f_lo)) | set(lo_harmonics(f_lo)))


def baseband_tones(f_lo):
    """Every tone at the baseband outputs: each driven tone's offset from the LO, and the LO ripple."""
    return sorted({abs(tone - f_lo) for tone in signal_tones(f_lo)} | set(lo_harmonics(f_lo)))


def round_to_grid(frequency):
    return round(frequency / 1e6) * 1e6

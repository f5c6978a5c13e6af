"""Tone plan of the whole-chain benches, on a 1 MHz grid."""

WANTED_OFFSET = 2e6
TX_OFFSET = -45e6
BAND = (925e6, 960e6)
BAND_CENTRE = 942e6
WINDOW = 1e-6


def probe_tones(f_lo):
    """S11 probe tones for one LO: the wanted tone, the band centre and the band edge far from the LO.

    The edge near the LO would land within a bin of the 2 MHz wanted and image bins.
    """
    edge = BAND[0] if f_lo > BAND_CENTRE else BAND[1]
    return sorted({f_lo + WANTED_OFFSET, BAND_CENTRE, edge})


def round_to_grid(frequency):
    return round(frequency / 1e6) * 1e6

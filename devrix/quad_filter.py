"""Attenuation of the transmit tone against the wanted tone in one quad's baseband current."""

import sys

from devrix import spectrum, tones

COLUMNS = ("time", "flo", "src_p", "src_n", "i_vload_p", "i_vload_n")

# every tone of this bench lies on a 1 MHz grid, so a 1 us window holds whole periods of each
WINDOW = 1e-6


def figures(data):
    time = data["time"]
    f_lo = tones.round_to_grid(data["flo"][0] * 1e9)
    start = time[-1] - WINDOW
    source = data["src_p"] - data["src_n"]
    baseband = (data["i_vload_p"] - data["i_vload_n"]) / 2

    def transfer(rf_frequency, baseband_frequency):
        emf = spectrum.phasor(time, source, rf_frequency, start, WINDOW)
        current = spectrum.phasor(time, baseband, baseband_frequency, start, WINDOW)
        if abs(emf) == 0 or abs(current) == 0:
            raise spectrum.MeasurementError(f"no tone at {rf_frequency / 1e6:.0f} MHz")
        return abs(current) / abs(emf)

    wanted = transfer(f_lo + tones.WANTED_OFFSET, tones.WANTED_OFFSET)
    blocker = transfer(f_lo + tones.TX_OFFSET, -tones.TX_OFFSET)
    return [
        ("rejection_db", spectrum.db(wanted / blocker)),
        ("conversion_ms", 1e3 * wanted),
    ]


def main(argv):
    path = spectrum.data_path(argv, "quad_filter.dat")
    return spectrum.report("quad_filter", lambda: figures(spectrum.read_columns(path, COLUMNS)))


if __name__ == "__main__":
    sys.exit(main(sys.argv))

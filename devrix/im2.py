"""Second-order intermodulation at 2 MHz from two blockers at the transmit offset, and the trim null."""

import math
import os
import sys

from devrix import chain, levels, spectrum, tones

FAR_OFFSET = tones.TX_OFFSET
NEAR_OFFSET = FAR_OFFSET + 2e6
BEAT = NEAR_OFFSET - FAR_OFFSET
COLUMNS = ("time", "flo", "rf_p", "rf_n", "src_p", "src_n", "bb_ip", "bb_in", "bb_qp", "bb_qn")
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


def signed_im2(data, window=tones.WINDOW):
    """Complex IM2 (V) at 2 MHz of each differential output, with the phase of the port's beat taken out.

    Both are fitted over the last window of the run.
    """
    reference = beat(data, window)
    frequencies = baseband_tones(f_lo_of(data))
    result = {}
    for channel in ("i", "q"):
        differential = data[f"bb_{channel}p"] - data[f"bb_{channel}n"]
        fit = spectrum.tone_phasors(data["time"], differential, frequencies, window_start(data, window), window)
        result[channel] = fit[frequencies.index(BEAT)] / reference
    return result


def above_floor_db(im2, floor):
    """How far an IM2 lies above the floor's, in dB."""
    if abs(floor) == 0:
        raise spectrum.MeasurementError("a floor of zero says nothing of the run")
    return spectrum.db(abs(im2) / abs(floor))


def null_code(code_a, im2_a, code_b, im2_b, resolution):
    """Code of the IM2 null between two runs of one channel, from their signed IM2.

    Both phasors are projected onto the line through them, and the code is interpolated linearly to
    where the projection crosses zero. Fails when both lie on the same side of the null, or when they
    differ by no more than the resolution (the code-64 floor, say).
    """
    if code_a == code_b:
        raise spectrum.MeasurementError("two runs at one code give no slope")
    step = complex(im2_b) - complex(im2_a)
    if abs(step) <= resolution:
        raise spectrum.MeasurementError(f"the IM2 of codes {code_a} and {code_b} differ by {abs(step):.3g} V, "
                                        f"within the resolution of {resolution:.3g} V")
    direction = step / abs(step)
    along_a = (complex(im2_a) * direction.conjugate()).real
    along_b = (complex(im2_b) * direction.conjugate()).real
    if along_a > 0 or along_b < 0:
        raise spectrum.MeasurementError(f"codes {code_a} and {code_b} lie on the same side of the null")
    return code_a + (code_b - code_a) * (-along_a) / (along_b - along_a)


def figures(data):
    result = []
    for channel, value in signed_im2(data).items():
        result.append((f"im2_{channel}_mv", 1e3 * abs(value)))
        result.append((f"im2_{channel}_real_mv", 1e3 * value.real))
        result.append((f"im2_{channel}_imag_mv", 1e3 * value.imag))
    for name, blocker in blockers(data).items():
        result.append((f"{name}_port_mv", 1e3 * abs(blocker["port"])))
        result.append((f"{name}_available_dbm", blocker["dbm"]))
    return result


def read(path):
    return spectrum.read_columns(path, COLUMNS)


def at_code(code, header, netlist, folder, minutes=30):
    """Runs the bench with both quads at one code, in a folder of its own, and returns its data."""
    if code != int(code) or not 0 <= code <= 127:
        raise spectrum.MeasurementError(f"{code} is not a 7-bit code")
    chain.run_bench(DECK, header, netlist, folder, {"code_i": int(code), "code_q": int(code)}, minutes)
    return read(os.path.join(folder, "im2.dat"))


def main(argv):
    path = spectrum.data_path(argv, "im2.dat")
    return spectrum.report("im2", lambda: figures(read(path)))


if __name__ == "__main__":
    sys.exit(main(sys.argv))

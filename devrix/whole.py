"""Figures of the whole-chain transient: gain, sideband, transmit rejection, S11, power."""

import os
import sys

from devrix import spectrum, tones

SOURCE_RESISTANCE = 50.0


def window_start(data):
    return data["time"][-1] - tones.WINDOW


def f_lo_of(data):
    return tones.round_to_grid(data["flo"][0] * 1e9)


def channel_phasor(data, channel, frequency):
    start = window_start(data)
    differential = data[f"bb_{channel}p"] - data[f"bb_{channel}n"]
    return spectrum.phasor(data["time"], differential, frequency, start, tones.WINDOW)


def port_phasors(data, frequency):
    start = window_start(data)
    time = data["time"]
    port = data["rf_p"] - data["rf_n"]
    source = data["src_p"] - data["src_n"]
    v_port = spectrum.phasor(time, port, frequency, start, tones.WINDOW)
    i_port = spectrum.phasor(time, source - port, frequency, start, tones.WINDOW) / (2 * SOURCE_RESISTANCE)
    return v_port, i_port


def figures(data):
    f_lo = f_lo_of(data)
    wanted = f_lo + tones.WANTED_OFFSET
    blocker = f_lo + tones.TX_OFFSET
    v_wanted, _ = port_phasors(data, wanted)
    v_blocker, _ = port_phasors(data, blocker)

    result = []
    i_wanted = channel_phasor(data, "i", tones.WANTED_OFFSET)
    q_wanted = channel_phasor(data, "q", tones.WANTED_OFFSET)
    result.append(("sideband_db", spectrum.sideband_db(i_wanted, q_wanted)))
    for channel, bb_wanted in (("i", i_wanted), ("q", q_wanted)):
        gain = spectrum.db(abs(bb_wanted) / abs(v_wanted))
        bb_blocker = channel_phasor(data, channel, -tones.TX_OFFSET)
        gain_blocker = spectrum.db(abs(bb_blocker) / abs(v_blocker))
        result.append(("gain_db", gain))
        result.append(("tx_rejection_db", gain - gain_blocker))
        result.append((f"gain_{channel}_db", gain))
    for probe in tones.probe_tones(f_lo):
        v_port, i_port = port_phasors(data, probe)
        result.append(("s11_db", spectrum.s11_db(v_port, i_port)))
        result.append((f"s11_{int(probe / 1e6)}mhz_db", spectrum.s11_db(v_port, i_port)))

    start = window_start(data)
    supply_power = -data["i_vdd"] * data["vdd"]
    result.append(("power_mw", 1e3 * spectrum.mean(data["time"], supply_power, start, tones.WINDOW)))
    return result


COLUMNS = ("time", "flo", "rf_p", "rf_n", "src_p", "src_n", "bb_ip", "bb_in", "bb_qp", "bb_qn", "i_vdd", "vdd")


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "whole.dat")
    return spectrum.report("whole", lambda: figures(spectrum.read_columns(path, COLUMNS)))


if __name__ == "__main__":
    sys.exit(main(sys.argv))

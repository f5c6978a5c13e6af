"""Figures of the whole-chain transient: gain, sideband, transmit rejection, S11, power."""

import os
import sys

from devrix import levels, spectrum, tones


def window_start(data):
    return data["time"][-1] - tones.WINDOW


def f_lo_of(data):
    return tones.round_to_grid(data["flo"][0] * 1e9)


def channel_phasors(data, channel, start=None):
    """Phasors of the differential baseband output at every tone of the plan, by frequency.

    The window is the last of the run unless a start is given.
    """
    frequencies = tones.baseband_tones(f_lo_of(data))
    start = window_start(data) if start is None else start
    differential = data[f"bb_{channel}p"] - data[f"bb_{channel}n"]
    fit = spectrum.tone_phasors(data["time"], differential, frequencies, start, tones.WINDOW)
    return dict(zip(frequencies, fit))


def port_phasors(data, start=None):
    """Port voltage and the current into the port at every RF tone of the plan, by frequency."""
    frequencies = tones.rf_tones(f_lo_of(data))
    start = window_start(data) if start is None else start
    time = data["time"]
    port = data["rf_p"] - data["rf_n"]
    source = data["src_p"] - data["src_n"]
    v_port = spectrum.tone_phasors(time, port, frequencies, start, tones.WINDOW)
    i_port = spectrum.tone_phasors(time, source - port, frequencies, start, tones.WINDOW) / levels.PORT_RESISTANCE
    return {frequency: (v, i) for frequency, v, i in zip(frequencies, v_port, i_port)}


def figures(data):
    f_lo = f_lo_of(data)
    port = port_phasors(data)
    v_wanted = port[f_lo + tones.WANTED_OFFSET][0]
    v_blocker = port[f_lo + tones.TX_OFFSET][0]
    baseband = {channel: channel_phasors(data, channel) for channel in ("i", "q")}

    result = []
    i_wanted = baseband["i"][tones.WANTED_OFFSET]
    q_wanted = baseband["q"][tones.WANTED_OFFSET]
    result.append(("sideband_db", spectrum.sideband_db(i_wanted, q_wanted)))
    for channel in ("i", "q"):
        gain = spectrum.db(abs(baseband[channel][tones.WANTED_OFFSET]) / abs(v_wanted))
        gain_blocker = spectrum.db(abs(baseband[channel][-tones.TX_OFFSET]) / abs(v_blocker))
        result.append(("gain_db", gain))
        result.append(("tx_rejection_db", gain - gain_blocker))
        result.append((f"gain_{channel}_db", gain))
    for probe in tones.probe_tones(f_lo):
        v_port, i_port = port[probe]
        result.append(("s11_db", spectrum.s11_db(v_port, i_port)))
        result.append((f"s11_{int(probe / 1e6)}mhz_db", spectrum.s11_db(v_port, i_port)))

    start = window_start(data)
    for channel in ("i", "q"):
        differential = data[f"bb_{channel}p"] - data[f"bb_{channel}n"]
        offset = spectrum.mean(data["time"], differential, start, tones.WINDOW)
        result.append((f"dc_offset_{channel}_mv", 1e3 * offset))
    supply_power = -data["i_vdd"] * data["vdd"]
    result.append(("power_mw", 1e3 * spectrum.mean(data["time"], supply_power, start, tones.WINDOW)))
    return result


COLUMNS = ("time", "flo", "rf_p", "rf_n", "src_p", "src_n", "bb_ip", "bb_in", "bb_qp", "bb_qn", "i_vdd", "vdd")


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "whole.dat")
    return spectrum.report("whole", lambda: figures(spectrum.read_columns(path, COLUMNS)))


if __name__ == "__main__":
    sys.exit(main(sys.argv))

"""Gain drop at 2 MHz under a -25 dBm blocker at the transmit offset.

One transient holds both cases: the wanted tone alone in the window that ends where the blocker
starts (ton, in us), and with the blocker in the last window of the run, which must begin at least
0.5 us after the blocker. At ss the drop read 0.3 us after the blocker was 0.06 dB below the one
read 0.5 us after, because the blocker moves DC levels that settle with a time constant near 0.3 us.
"""

import os
import sys

from devrix import spectrum, tones, whole

BLOCKER_SETTLING = 0.5e-6
COLUMNS = ("time", "flo", "ton", "rf_p", "rf_n", "src_p", "src_n", "bb_ip", "bb_in", "bb_qp", "bb_qn")


def wanted_gains(data, start):
    wanted = whole.f_lo_of(data) + tones.WANTED_OFFSET
    v_wanted = whole.port_phasors(data, start)[wanted][0]
    return {channel: spectrum.db(abs(whole.channel_phasors(data, channel, start)[tones.WANTED_OFFSET]) / abs(v_wanted))
            for channel in ("i", "q")}


def figures(data):
    blocker_start = data["ton"][0] * 1e-6
    quiet_start = blocker_start - tones.WINDOW
    blocked_start = whole.window_start(data)
    if blocked_start < blocker_start + BLOCKER_SETTLING - 1e-12:
        raise spectrum.MeasurementError("the run leaves no settling time between the blocker's start and its window")
    gains_quiet = wanted_gains(data, quiet_start)
    gains_blocked = wanted_gains(data, blocked_start)
    result = []
    for channel in ("i", "q"):
        drop = gains_quiet[channel] - gains_blocked[channel]
        result.append(("desense_db", drop))
        result.append((f"desense_{channel}_db", drop))
    return result


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "desense.dat")
    return spectrum.report("desense", lambda: figures(spectrum.read_columns(path, COLUMNS)))


if __name__ == "__main__":
    sys.exit(main(sys.argv))

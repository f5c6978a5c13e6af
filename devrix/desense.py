"""Gain drop at 2 MHz under a -25 dBm blocker at the transmit offset."""

import os
import sys

from devrix import spectrum, tones, whole

COLUMNS = ("time", "flo", "rf_p", "rf_n", "src_p", "src_n", "bb_ip", "bb_in", "bb_qp", "bb_qn")


def wanted_gains(data):
    f_lo = whole.f_lo_of(data)
    v_wanted, _ = whole.port_phasors(data, f_lo + tones.WANTED_OFFSET)
    return {channel: spectrum.db(abs(whole.channel_phasor(data, channel, tones.WANTED_OFFSET)) / abs(v_wanted))
            for channel in ("i", "q")}


def figures(quiet, blocked):
    if whole.f_lo_of(quiet) != whole.f_lo_of(blocked):
        raise spectrum.MeasurementError("the two runs were made at different LO frequencies")
    gains_quiet = wanted_gains(quiet)
    gains_blocked = wanted_gains(blocked)
    result = []
    for channel in ("i", "q"):
        drop = gains_quiet[channel] - gains_blocked[channel]
        result.append(("desense_db", drop))
        result.append((f"desense_{channel}_db", drop))
    return result


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    return spectrum.report("desense", lambda: figures(
        spectrum.read_columns(os.path.join(folder, "desense_off.dat"), COLUMNS),
        spectrum.read_columns(os.path.join(folder, "desense_on.dat"), COLUMNS)))


if __name__ == "__main__":
    sys.exit(main(sys.argv))

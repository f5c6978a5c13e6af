"""Transmit rejection at other blocker offsets: whole-chain transients against the model.

Recorded run, not in CI: `make rejection_offsets` after the model bench has run at tt (it takes the
header, the netlist and the block figures of that run folder, given as the argument or the last
`signoff run`'s). Each offset is one run of benches/whole.sp
with its transmit tone moved, about 10 CPU minutes, the three side by side.
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from devrix import blocks, chain, levels, model, spectrum, tones  # noqa: E402

F_LO = levels.LO_FREQUENCY
OFFSETS = (-25e6, -45e6, -65e6)
RUN = "build/signoff/devrix/spec/model/tt_1v80_27c_f_lo_958000000.0"


def transistor_rejection(folder, offset):
    """Gain at the wanted tone over the gain at the blocker, I channel, from one run of whole.sp."""
    data = spectrum.read_columns(os.path.join(folder, "whole.dat"), ("time", "rf_p", "rf_n", "bb_ip", "bb_in"))
    start = data["time"][-1] - tones.WINDOW
    wanted, blocker = F_LO + tones.WANTED_OFFSET, F_LO + offset
    driven = set(tones.probe_tones(F_LO)) | {blocker}
    rf = sorted(driven | set(tones.lo_harmonics(F_LO)))
    port = dict(zip(rf, spectrum.tone_phasors(data["time"], data["rf_p"] - data["rf_n"], rf, start, tones.WINDOW)))
    baseband = sorted({abs(tone - F_LO) for tone in driven} | set(tones.lo_harmonics(F_LO)))
    output = dict(zip(baseband, spectrum.tone_phasors(data["time"], data["bb_ip"] - data["bb_in"], baseband,
                                                      start, tones.WINDOW)))
    return (spectrum.db(abs(output[tones.WANTED_OFFSET]) / abs(port[wanted]))
            - spectrum.db(abs(output[abs(offset)]) / abs(port[blocker])))


def main(argv):
    run = argv[1] if len(argv) > 1 else RUN
    header, netlist = os.path.abspath(os.path.join(run, "header.spice")), os.path.abspath(os.path.join(run, "cells.spice"))
    if not (os.path.isfile(header) and os.path.isfile(netlist)):
        print(f"rejection_offsets: no model run at tt in {run}", file=sys.stderr)
        return 1
    condition = blocks.read_condition(os.path.join(run, "corner"))
    trim = {quad: float(condition["ladders"][quad][levels.RESET_CODE]) for quad in model.QUAD_PHASE}
    def one(offset):
        folder = os.path.join("build", "rejection_offsets", f"{int(-offset / 1e6)}mhz")
        chain.run_bench(os.path.join(blocks.ROOT, "benches", "whole.sp"), header, netlist, folder,
                        {"f_tx": f"{{f_lo{offset:+.0f}}}"}, minutes=60)
        return transistor_rejection(folder, offset)

    status = 0
    with ThreadPoolExecutor(max_workers=len(OFFSETS)) as pool:
        jobs = {offset: pool.submit(one, offset) for offset in OFFSETS}
    for offset, job in jobs.items():
        try:
            measured = job.result()
        except spectrum.MeasurementError as error:
            print(f"rejection_offsets: {int(-offset / 1e6)} MHz: {error}", file=sys.stderr)
            status = 1
            continue
        modelled = model.rejection_db(condition, trim, F_LO, offset)["i"]
        print(f"{int(-offset / 1e6)} MHz below the LO: transistors {measured:.2f} dB, model {modelled:.2f} dB")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))

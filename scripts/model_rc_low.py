"""Transmit rejection of the model with Rm, Cm, Rf and Cf at 0.8 of nominal, from a model bench run.

Recorded run, not in CI: `make model_rc_low` after `signoff run signoff/devrix.toml` (or a
`signoff sim` of the model bench at the corners named below).

The TIA's measured transimpedance and input impedance are scaled as an RC pair scales, Z(f) to
0.8 Z(0.64 f), which holds while the op-amp's loop gain is high. The LNA, its tank and the coupling
capacitors keep their simulated values.
"""

import copy
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from devrix import blocks, levels, model  # noqa: E402

SCALE = 0.8
CORNERS = ("tt_1v80_27c", "ss_1v70_m30c", "ff_1v90_85c")
FOLDER = "build/signoff/{config}/spec/model/{corner}_f_lo_958000000.0/corner"


def scaled(condition):
    low = copy.deepcopy(condition)
    for figures in low["switches"].values():
        figures["rm"] *= SCALE
        figures["cm"] *= SCALE
    frequency = low["tia"]["frequency"]
    for quad in model.QUAD_PHASE:
        for key in ("zt", "zin"):
            values = condition["tia"][quad][key]
            shifted = frequency * SCALE ** 2
            low["tia"][quad][key] = SCALE * (np.interp(shifted, frequency, values.real)
                                             + 1j * np.interp(shifted, frequency, values.imag))
    return low


def main(argv):
    config = argv[1] if len(argv) > 1 else "devrix"
    status = 0
    for corner in CORNERS:
        path = FOLDER.format(config=config, corner=corner)
        if not os.path.isdir(path):
            print(f"model_rc_low: no model run at {path}", file=sys.stderr)
            status = 1
            continue
        condition = blocks.read_condition(path)
        trim = {quad: float(condition["ladders"][quad][levels.RESET_CODE]) for quad in model.QUAD_PHASE}
        nominal = model.rejection_db(condition, trim, levels.LO_FREQUENCY)["i"]
        low = model.rejection_db(scaled(condition), trim, levels.LO_FREQUENCY)["i"]
        print(f"{corner}: rejection {nominal:.2f} dB nominal, {low:.2f} dB with Rm, Cm, Rf and Cf at {SCALE}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))

"""The model against transistor transients of the whole chain on the extracted core.

At every corner the model's transmit rejection is compared with the whole-chain transient's. At tt
the model's IM2 is compared with two-tone transients at codes 0 and 127, which must lie well above
the code-64 run's floor, and the transistors' null code, from the signed IM2 of those two runs, is
compared with the model's.
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

from devrix import blocks, chain, im2, model, spectrum, trim, whole

ROOT = blocks.ROOT
TYPICAL = "tt"
IM2_CODES = (0, 127)
FLOOR_CODE = trim.MID_CODE


def transistor_rejection(folder, header, netlist):
    chain.run_bench(os.path.join(ROOT, "benches", "whole.sp"), header, netlist, os.path.join(folder, "whole"),
                    minutes=60)
    data = spectrum.read_columns(os.path.join(folder, "whole", "whole.dat"), whole.COLUMNS)
    values = whole.figures(data)
    gains = {quad: dict(values)[f"gain_{quad}_db"] for quad in model.QUAD_PHASE}
    rejections = dict(zip(model.QUAD_PHASE, [value for name, value in values if name == "tx_rejection_db"]))
    return gains, rejections


def transistor_im2(folder, header, netlist, code):
    run = os.path.join(folder, f"im2_code_{code}")
    chain.run_bench(os.path.join(ROOT, "benches", "im2.sp"), header, netlist, run,
                    settings={"code_i": code, "code_q": code}, minutes=60)
    data = im2.read(os.path.join(run, "im2.dat"))
    return im2.signed_im2(data), im2.blockers(data)


def rejection_rows(condition, f_lo, gains, rejections):
    trim_mid = trim.held(condition, {quad: trim.MID_CODE for quad in model.QUAD_PHASE})
    model_gain = model.gain_db(condition, trim_mid, f_lo)
    model_rejection = model.rejection_db(condition, trim_mid, f_lo)
    rows = []
    for quad in model.QUAD_PHASE:
        rows += [(f"model_gain_{quad}_db", model_gain[quad]), (f"transistor_gain_{quad}_db", gains[quad]),
                 (f"model_rejection_{quad}_db", model_rejection[quad]),
                 (f"transistor_rejection_{quad}_db", rejections[quad]),
                 ("rejection_error_db", abs(model_rejection[quad] - rejections[quad]))]
    return rows


def im2_rows(condition, f_lo, transistor):
    """transistor: code -> (signed IM2 by channel, blockers)."""
    rows, errors, unresolved = [], [], False
    floor = transistor[FLOOR_CODE][0]
    predicted = {}
    for code in IM2_CODES:
        found = transistor[code][1]
        tone = (found["far"]["dbm"] + found["near"]["dbm"]) / 2
        predicted[code] = model.im2(condition, trim.held(condition, {name: code for name in model.QUAD_PHASE}),
                                    f_lo, tone)
    mid = trim.held(condition, {name: trim.MID_CODE for name in model.QUAD_PHASE})
    for quad in model.QUAD_PHASE:
        for code in IM2_CODES:
            signed = transistor[code][0]
            rows += [(f"model_im2_{quad}_code_{code}_mv", 1e3 * abs(predicted[code][quad])),
                     (f"transistor_im2_{quad}_code_{code}_mv", 1e3 * abs(signed[quad])),
                     ("im2_error_db", abs(spectrum.db(abs(predicted[code][quad]) / abs(signed[quad])))),
                     ("im2_above_floor_db", im2.above_floor_db(signed[quad], floor[quad]))]
        rows.append((f"transistor_im2_{quad}_floor_mv", 1e3 * abs(floor[quad])))
        modelled = model.code_of(condition["ladders"][quad], condition["codes"],
                                 model.null_trim(condition, mid, quad, f_lo))
        rows.append((f"model_null_{quad}_code", modelled))
        try:
            transistors = im2.null_code(IM2_CODES[0], transistor[IM2_CODES[0]][0][quad],
                                        IM2_CODES[1], transistor[IM2_CODES[1]][0][quad], abs(floor[quad]))
        except spectrum.MeasurementError as error:
            print(f"model: no transistor null for quad {quad}: {error}", file=sys.stderr)
            unresolved = True
            continue
        rows.append((f"transistor_null_{quad}_code", transistors))
        errors.append(("null_code_error", abs(modelled - transistors)))
    # a channel without a transistor null leaves the row null_code with no figure at all, so that it
    # fails rather than judging the other channel alone
    return rows + ([] if unresolved else errors)


def main():
    try:
        folder, header, netlist, settings = chain.command_environment(("TEMP", "VDD", "F_LO", "PROCESS"))
        corner, f_lo = (float(settings["TEMP"]), float(settings["VDD"])), float(settings["F_LO"])
    except (chain.SimulationError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    process = settings["PROCESS"]

    def rows():
        condition = blocks.simulate(folder, header, netlist, [("corner",) + corner])["corner"]
        codes = IM2_CODES + (FLOOR_CODE,) if process == TYPICAL else ()
        # the transients are independent runs of one thread each, two at a time
        with ThreadPoolExecutor(max_workers=2) as pool:
            rejection = pool.submit(transistor_rejection, folder, header, netlist)
            products = {code: pool.submit(transistor_im2, folder, header, netlist, code) for code in codes}
            gains, rejections = rejection.result()
            transistor = {code: job.result() for code, job in products.items()}
        try:
            result = rejection_rows(condition, f_lo, gains, rejections)
            if transistor:
                result += im2_rows(condition, f_lo, transistor)
        except model.ModelError as error:
            raise spectrum.MeasurementError(str(error)) from error
        return result

    return spectrum.report("model", rows)


if __name__ == "__main__":
    sys.exit(main())

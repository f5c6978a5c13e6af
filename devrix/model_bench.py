"""The model against transistor transients of the whole chain on the extracted core.

At every corner the model's transmit rejection is compared with the whole-chain transient's. At tt
the model's IM2 is compared with two-tone transients at three code pairs. The I output follows the
sum of the codes and Q their difference, so (127, 127) drives I and (127, 0) drives Q, each judged in
the channel it drives against that channel's IM2 at (64, 64). Both null pairs come from the same
joint solve of the three runs.
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

from devrix import blocks, chain, im2, joint, model, spectrum, trim, whole

ROOT = blocks.ROOT
TYPICAL = "tt"
FLOOR_PAIR = (trim.MID_CODE, trim.MID_CODE)
DRIVES = {"i": (127, 127), "q": (127, 0)}
PAIRS = (FLOOR_PAIR, DRIVES["i"], DRIVES["q"])

# the floor run is read over 1 us with 1 and 3 MHz in the fit, because the simulator's own error
# near those frequencies moved a 0.5 us window's floor by 0.67 mV between consecutive windows
FLOOR_RUN = {"stop": 1.5e-6, "window": 1e-6, "extra": (1e6, 3e6)}
SPLIT_RUN = {"stop": 1e-6, "window": 0.5e-6, "extra": ()}


def transistor_rejection(folder, header, netlist):
    chain.run_bench(os.path.join(ROOT, "benches", "whole.sp"), header, netlist, os.path.join(folder, "whole"),
                    minutes=60)
    data = spectrum.read_columns(os.path.join(folder, "whole", "whole.dat"), whole.COLUMNS)
    values = whole.figures(data)
    gains = {quad: dict(values)[f"gain_{quad}_db"] for quad in model.QUAD_PHASE}
    rejections = dict(zip(model.QUAD_PHASE, [value for name, value in values if name == "tx_rejection_db"]))
    return gains, rejections


def transistor_im2(folder, header, netlist, pair):
    run = os.path.join(folder, "im2_codes_{}_{}".format(*pair))
    length = FLOOR_RUN if pair == FLOOR_PAIR else SPLIT_RUN
    chain.run_bench(im2.DECK, header, netlist, run,
                    settings={"code_i": pair[0], "code_q": pair[1], "stop": length["stop"]}, minutes=60)
    data = im2.read(os.path.join(run, "im2.dat"))
    window = length["window"]
    return (im2.signed_im2(data, window, extra=length["extra"]), im2.blockers(data, window),
            im2.bias_ports(data, window))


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


def label(pair):
    return "codes_{}_{}".format(*pair)


def lever_rows(source, solved):
    rows = []
    for quad in model.QUAD_PHASE:
        for lever, code in (("b", "i"), ("c", "q")):
            value = 64 * solved["fit"][quad][lever]
            rows += [(f"{source}_lever_{quad}_code_{code}_mv", 1e3 * abs(value)),
                     (f"{source}_lever_{quad}_code_{code}_real_mv", 1e3 * value.real),
                     (f"{source}_lever_{quad}_code_{code}_imag_mv", 1e3 * value.imag)]
    rows.append((f"{source}_lever_condition", solved["condition"]))
    for quad, code in zip(model.QUAD_PHASE, solved["null"]):
        rows.append((f"{source}_null_{quad}_code", code))
    for quad in model.QUAD_PHASE:
        rows.append((f"{source}_residual_{quad}_mv", 1e3 * abs(solved["residual"][quad])))
    return rows


def port_rows(transistor):
    """The beat's term on out minus mid of each ladder and its drift over the window, every run."""
    rows = []
    for pair, (_, _, ports) in transistor.items():
        for quad in model.QUAD_PHASE:
            beat = ports[quad]["beat"]
            rows += [(f"port_{quad}_{label(pair)}_in_phase_mv", 1e3 * beat.real),
                     ("port_beat_mv", 1e3 * abs(beat)),
                     ("port_drift_mv", 1e3 * ports[quad]["drift"])]
    return rows


def im2_rows(condition, f_lo, transistor):
    """transistor: code pair -> (signed IM2 by channel, blockers)."""
    predicted = {}
    for pair in PAIRS:
        found = transistor[pair][1]
        tone = (found["far"]["dbm"] + found["near"]["dbm"]) / 2
        predicted[pair] = model.im2(condition, trim.held(condition, dict(zip(model.QUAD_PHASE, pair))), f_lo, tone)
    measured = {pair: transistor[pair][0] for pair in PAIRS}

    rows = []
    for pair in PAIRS:
        for quad in model.QUAD_PHASE:
            rows += [(f"model_im2_{quad}_{label(pair)}_mv", 1e3 * abs(predicted[pair][quad])),
                     (f"transistor_im2_{quad}_{label(pair)}_mv", 1e3 * abs(measured[pair][quad]))]
    for quad, pair in DRIVES.items():
        rows += [("im2_error_db", abs(spectrum.db(abs(predicted[pair][quad]) / abs(measured[pair][quad])))),
                 ("im2_above_floor_db", im2.above_floor_db(measured[pair][quad], measured[FLOOR_PAIR][quad]))]

    modelled = joint.solve(predicted)
    rows += lever_rows("model", modelled)
    try:
        transistors = joint.solve(measured)
    except joint.JointError as error:
        # no figure for null_code, so that the row fails
        print(f"model: no transistor null pair: {error}", file=sys.stderr)
        return rows
    rows += lever_rows("transistor", transistors)
    for ours, theirs in zip(modelled["null"], transistors["null"]):
        rows.append(("null_code_error", abs(ours - theirs)))
    return rows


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
        pairs = PAIRS if process == TYPICAL else ()
        # the transients are independent runs of one thread each, two at a time
        with ThreadPoolExecutor(max_workers=2) as pool:
            rejection = pool.submit(transistor_rejection, folder, header, netlist)
            products = {pair: pool.submit(transistor_im2, folder, header, netlist, pair) for pair in pairs}
            gains, rejections = rejection.result()
            transistor = {pair: job.result() for pair, job in products.items()}
        try:
            result = rejection_rows(condition, f_lo, gains, rejections)
            if transistor:
                result += im2_rows(condition, f_lo, transistor) + port_rows(transistor)
        except (model.ModelError, joint.JointError) as error:
            raise spectrum.MeasurementError(str(error)) from error
        return result

    return spectrum.report("model", rows)


if __name__ == "__main__":
    sys.exit(main())

"""Production trim of one mismatch draw, and its IIP2 at the corner with the code pair held.

A die is trimmed once, at 27 C and 1.8 V, so the code pair is picked from the block figures of that
condition and then held while the same draw is run at the corner's own supply and temperature.
Both codes are trimmed together, because each output follows both quads' trims.
"""

import sys

from devrix import blocks, chain, joint, levels, model, spectrum

TONE_DBM = -28.0
IIP2_LIMIT_DBM = 55.0
MID_CODE = levels.RESET_CODE


def held(condition, codes):
    """Trim voltage of each quad at its code, from that condition's own ladder."""
    return {quad: float(condition["ladders"][quad][code]) for quad, code in codes.items()}


def measurer(condition, f_lo, tone_dbm=TONE_DBM):
    """Signed IM2 of both outputs of the model at a code pair."""
    def measure(code_i, code_q):
        return model.im2(condition, held(condition, {"i": code_i, "q": code_q}), f_lo, tone_dbm)
    return measure


def joint_rows(solved, label):
    rows = []
    for quad, code in zip(model.QUAD_PHASE, solved["null"]):
        rows.append((f"{label}null_{quad}_codes", code - MID_CODE))
    for quad in model.QUAD_PHASE:
        rows.append((f"{label}residual_{quad}_mv", 1e3 * abs(solved["residual"][quad])))
    return rows


def figures(nominal, corner, f_lo):
    measure = measurer(nominal, f_lo)
    runs = {pair: measure(*pair) for pair in joint.PAIRS}
    best, solved, _ = joint.pick(measure, runs)
    codes = dict(zip(model.QUAD_PHASE, best))
    nulls = dict(zip(model.QUAD_PHASE, (code - MID_CODE for code in solved["null"])))
    rows = [(f"code_{quad}", codes[quad]) for quad in model.QUAD_PHASE]
    rows += [(f"imbalance_{quad}_codes", nulls[quad]) for quad in model.QUAD_PHASE]
    rows.append(("imbalance_codes", max(nulls.values(), key=abs)))
    rows += [(f"residual_{quad}_mv", 1e3 * abs(solved["residual"][quad])) for quad in model.QUAD_PHASE]
    rows.append(("lever_condition", solved["condition"]))
    for quad in model.QUAD_PHASE:
        for lever, other in (("b", "i"), ("c", "q")):
            rows.append((f"lever_{quad}_code_{other}_mv", 64e3 * abs(solved["fit"][quad][lever])))

    # the pair held at the corner
    mid = {quad: MID_CODE for quad in model.QUAD_PHASE}
    trimmed = model.iip2_dbm(corner, held(corner, codes), f_lo, TONE_DBM)
    untrimmed = model.iip2_dbm(corner, held(corner, mid), f_lo, TONE_DBM)
    drifted = joint.solve({pair: measurer(corner, f_lo)(*pair) for pair in joint.PAIRS})
    for quad, code in zip(model.QUAD_PHASE, drifted["null"]):
        rows += [(f"corner_null_{quad}_codes", code - MID_CODE), (f"held_{quad}_codes", codes[quad] - code)]
    for quad in model.QUAD_PHASE:
        rows += [(f"iip2_trimmed_{quad}_dbm", trimmed[quad]), (f"iip2_untrimmed_{quad}_dbm", untrimmed[quad])]
    worst = min(trimmed.values())
    rows += [("iip2_trimmed_dbm", worst), ("iip2_untrimmed_dbm", min(untrimmed.values())),
             ("iip2_pass", 1.0 if worst >= IIP2_LIMIT_DBM else 0.0)]
    return rows


def main():
    try:
        folder, header, netlist, settings = chain.command_environment(("TEMP", "VDD", "F_LO"))
        corner, f_lo = (float(settings["TEMP"]), float(settings["VDD"])), float(settings["F_LO"])
    except (chain.SimulationError, ValueError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    def rows():
        conditions = blocks.simulate(folder, header, netlist, [
            ("nominal", blocks.NOMINAL["temp"], blocks.NOMINAL["vdd"]), ("corner",) + corner])
        try:
            return figures(conditions["nominal"], conditions["corner"], f_lo)
        except (model.ModelError, joint.JointError) as error:
            raise spectrum.MeasurementError(str(error)) from error

    return spectrum.report("trim", rows)


if __name__ == "__main__":
    sys.exit(main())

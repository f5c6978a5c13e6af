"""Production trim of one mismatch draw, and its IIP2 at the corner with the code held.

A die is trimmed once, at 27 C and 1.8 V, so the code is picked from the block figures of that
condition and then held while the same draw is run at the corner's own supply and temperature.
"""

import sys

from devrix import blocks, chain, levels, model, spectrum

TONE_DBM = -28.0
IIP2_LIMIT_DBM = 55.0
MID_CODE = levels.RESET_CODE


def held(condition, codes):
    """Trim voltage of each quad at its code, from that condition's own ladder."""
    return {quad: float(condition["ladders"][quad][code]) for quad, code in codes.items()}


def figures(nominal, corner, f_lo):
    mid = {quad: MID_CODE for quad in model.QUAD_PHASE}
    codes, nulls, rows = {}, {}, []
    for quad in model.QUAD_PHASE:
        codes[quad], _ = model.search(nominal, quad, f_lo, held(nominal, mid), TONE_DBM)
        null = model.null_trim(nominal, held(nominal, mid), quad, f_lo, TONE_DBM)
        null_code = model.code_of(nominal["ladders"][quad], nominal["codes"], null)
        nulls[quad] = null_code - MID_CODE
        rows += [(f"code_{quad}", codes[quad]), (f"imbalance_{quad}_codes", nulls[quad]), (f"null_{quad}_mv", 1e3 * null)]
    rows.append(("imbalance_codes", max(nulls.values(), key=abs)))

    trimmed = model.iip2_dbm(corner, held(corner, codes), f_lo, TONE_DBM)
    untrimmed = model.iip2_dbm(corner, held(corner, mid), f_lo, TONE_DBM)
    for quad in model.QUAD_PHASE:
        null = model.null_trim(corner, held(corner, codes), quad, f_lo, TONE_DBM)
        residual = held(corner, codes)[quad] - null
        rows += [(f"corner_null_{quad}_mv", 1e3 * null), (f"residual_{quad}_mv", 1e3 * residual),
                 (f"iip2_trimmed_{quad}_dbm", trimmed[quad]), (f"iip2_untrimmed_{quad}_dbm", untrimmed[quad])]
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
        except model.ModelError as error:
            raise spectrum.MeasurementError(str(error)) from error

    return spectrum.report("trim", rows)


if __name__ == "__main__":
    sys.exit(main())

"""Trimmed mismatch draws on the transistors: the model's code pair against two-tone transients.

Recorded run, not in CI: `make trim_draws`. signoff runs the trim bench at tt for three seeded
draws, which leaves each draw's header, netlist and block figures. For each draw the trim bench's
own functions pick the code pair, and benches/im2.sp runs on the same seed at that pair, two
transients side by side, about 8 CPU minutes each. The trimmed pair lies near the null, so each run
is read as the model bench reads its (64, 64) floor, over 1 us of a 1.5 us run. Both IIP2 figures are referred to the input by
the model's wanted gain of the same draw, as model.iip2_dbm does, because the two-tone bench has no
wanted tone. A short deck of the chain with the LO stopped shows that the block decks and the chain
hold the same draw: its TIA offsets must equal those of the block deck's rest point.
"""

import glob
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from devrix import blocks, chain, im2, match, model, model_bench, spectrum, trim  # noqa: E402

CORNER = "tt_1v80_27c"
DRAWS = 3
TONE_DBM = -22.0
AGREEMENT_DB = 3.0
OFFSET_AGREEMENT_MV = 0.01
FOLDER = os.path.join("build", "trim_draws")

REST_DECK = """devrix chain with the lo stopped and the port at rest, offsets of one draw

.include spice/coils.spice
.include spice/tia.spice
.include spice/devrix.spice
.include benches/levels.spice

.param f_lo={lo_frequency}
.param code_i={reset_code}
.param code_q={reset_code}

.include benches/chain_fixture.spice

* lo stopped and the port at rest
vlo0 lo0 0 0
vlo90 lo90 0 0
vlo180 lo180 0 0
vlo270 lo270 0 0
rsrc_p rf_p 0 {source_resistance}
rsrc_n rf_n 0 {source_resistance}

.nodeset v(bb_ip)=0.5 v(bb_in)=0.5 v(bb_qp)=0.5 v(bb_qn)=0.5
.nodeset v(xdut.xtia_i.xamp.first_p)=0.72 v(xdut.xtia_i.xamp.first_n)=0.72 v(xdut.xtia_i.xamp.cmfb)=0.79
+ v(xdut.xtia_i.xamp.cmref)=0.79 v(xdut.xtia_i.xamp.cs)=1.2 v(xdut.xtia_i.xamp.cs_cm)=1.49 v(xdut.xtia_i.xamp.pbias)=0.59
.nodeset v(xdut.xtia_q.xamp.first_p)=0.72 v(xdut.xtia_q.xamp.first_n)=0.72 v(xdut.xtia_q.xamp.cmfb)=0.79
+ v(xdut.xtia_q.xamp.cmref)=0.79 v(xdut.xtia_q.xamp.cs)=1.2 v(xdut.xtia_q.xamp.cs_cm)=1.49 v(xdut.xtia_q.xamp.pbias)=0.59

.control
set num_threads=1
op
let tia_offset_i_mv = 1000 * (v(bb_ip) - v(bb_in))
let tia_offset_q_mv = 1000 * (v(bb_qp) - v(bb_qn))
echo "tia_offset_i_mv = $&tia_offset_i_mv"
echo "tia_offset_q_mv = $&tia_offset_q_mv"
.endc
.end
"""


def draws(run):
    """Run folders of the trim bench's seeded draws, by seed."""
    found = {}
    for folder in glob.glob(os.path.join(run, "spec", "trim", f"{CORNER}_*sample_*")):
        with open(os.path.join(folder, "header.spice")) as handle:
            header = handle.read()
        seed = re.search(r"^\.option\s+seed\s*=\s*(\d+)", header, re.MULTILINE)
        if not seed or not re.search(r"^\.param\s+MC_MM_SWITCH\s*=\s*1\s*$", header, re.MULTILINE):
            raise spectrum.MeasurementError(f"{folder} holds no seeded mismatch draw")
        found[int(seed.group(1))] = folder
    if len(found) != DRAWS:
        raise spectrum.MeasurementError(f"the trim run left {len(found)} seeded draws, not {DRAWS}")
    return dict(sorted(found.items()))


def iip2_dbm(im2_volts, wanted, tone_dbm):
    """IIP2 of an output's IM2 (V), referred to the input by the wanted gain (V per V of EMF)."""
    if not abs(im2_volts) > 0 or not abs(wanted) > 0:
        raise spectrum.MeasurementError("an IM2 or a wanted gain of zero cannot be referred to the input")
    return 2 * tone_dbm - model.dbm(abs(im2_volts) / abs(wanted))


def lo_frequency(header):
    with open(header) as handle:
        found = re.search(r"^\.param\s+f_lo\s*=\s*(\S+)\s*$", handle.read(), re.MULTILINE)
    if not found:
        raise spectrum.MeasurementError(f"{header} sets no f_lo")
    return float(found.group(1))


def pick(condition, f_lo):
    """The trim bench's code pair for a draw trimmed and held at the same condition."""
    rows = dict(trim.figures(condition, condition, f_lo))
    codes = {quad: rows.get(f"code_{quad}") for quad in model.QUAD_PHASE}
    if any(code is None or code != int(code) or not 0 <= code <= 127 for code in codes.values()):
        raise spectrum.MeasurementError(f"the trim bench gave no code pair, only {codes}")
    return {quad: int(code) for quad, code in codes.items()}


def transistor_iip2(data, condition, codes):
    """Each channel's IIP2 from one two-tone run, with the model's wanted gain at the same codes."""
    f_lo = im2.f_lo_of(data)
    window, extra = model_bench.FLOOR_RUN["window"], model_bench.FLOOR_RUN["extra"]
    tones = [blocker["dbm"] for blocker in im2.blockers(data, window).values()]
    if max(tones) - min(tones) > 0.1:
        raise spectrum.MeasurementError(f"the two blockers differ: {tones[0]:.2f} and {tones[1]:.2f} dBm")
    trimmed = {quad: float(condition["ladders"][quad][code]) for quad, code in codes.items()}
    wanted = model.baseband(condition, trimmed, f_lo, model.WANTED)
    products = im2.signed_im2(data, window, extra=extra)
    return {quad: iip2_dbm(products[quad], wanted[quad], sum(tones) / 2) for quad in model.QUAD_PHASE}


def rest_offsets(header, netlist, folder):
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, "chain_rest.sp")
    with open(deck, "w") as handle:
        handle.write(REST_DECK)
    text = chain.run_bench(deck, header, netlist, folder, minutes=10)
    return {quad: chain.read_printed(text, f"tia_offset_{quad}_mv") for quad in model.QUAD_PHASE}


def block_offsets(condition_folder):
    switches = spectrum.read_columns(os.path.join(condition_folder, "switches.dat"), match.SWITCH_COLUMNS)
    rows = dict((name, value) for name, value in match.figures(
        switches, spectrum.read_columns(os.path.join(condition_folder, "rm.dat"), match.PATH_COLUMNS),
        spectrum.read_columns(os.path.join(condition_folder, "ladders.dat"), match.LADDER_COLUMNS)))
    return {quad: rows[f"tia_offset_{quad}_mv"] for quad in model.QUAD_PHASE}


def one_draw(seed, folder):
    header, netlist = (os.path.abspath(os.path.join(folder, name)) for name in ("header.spice", "cells.spice"))
    condition_folder = os.path.join(folder, "nominal")
    condition = blocks.read_condition(condition_folder)
    work = os.path.join(FOLDER, f"seed_{seed}")

    offsets = {"blocks": block_offsets(condition_folder), "chain": rest_offsets(header, netlist, os.path.join(work, "rest"))}

    f_lo = lo_frequency(header)
    codes = pick(condition, f_lo)
    trimmed = {quad: float(condition["ladders"][quad][code]) for quad, code in codes.items()}
    modelled = model.iip2_dbm(condition, trimmed, f_lo, TONE_DBM)

    run = os.path.join(work, "im2")
    chain.run_bench(im2.DECK, header, netlist, run, {"code_i": codes["i"], "code_q": codes["q"],
                                                      "stop": model_bench.FLOOR_RUN["stop"],
                                                      "tone_dbm": TONE_DBM}, minutes=60)
    measured = transistor_iip2(im2.read(os.path.join(run, "im2.dat")), condition, codes)
    return {"codes": codes, "offsets": offsets, "model": modelled, "transistors": measured}


def report(seed, result):
    """Printed lines of one draw, and whether every figure agrees."""
    lines, agrees = [], True
    codes = result["codes"]
    for quad in model.QUAD_PHASE:
        blocks_mv, chain_mv = result["offsets"]["blocks"][quad], result["offsets"]["chain"][quad]
        same = abs(blocks_mv - chain_mv) <= OFFSET_AGREEMENT_MV
        agrees &= same
        lines.append(f"seed {seed} tia offset {quad}: block deck {blocks_mv:.4f} mV, chain {chain_mv:.4f} mV"
                     + ("" if same else " (different draws)"))
    for quad in model.QUAD_PHASE:
        measured, modelled = result["transistors"][quad], result["model"][quad]
        difference = measured - modelled
        within = math.isfinite(difference) and abs(difference) <= AGREEMENT_DB
        agrees &= within
        lines.append(f"seed {seed} codes ({codes['i']}, {codes['q']}) IIP2 {quad}: transistors {measured:.2f} dBm, "
                     f"model {modelled:.2f} dBm, difference {difference:+.2f} dB" + ("" if within else " (miss)"))
    return lines, agrees


def main(argv):
    run = os.path.join(FOLDER, "signoff")
    command = ["signoff", "sim", "signoff/devrix.toml", "trim", "--corner", CORNER, "--samples", str(DRAWS),
               "-j", "2", "--out", run]
    log = os.path.join(FOLDER, "trim.log")
    os.makedirs(FOLDER, exist_ok=True)
    with open(log, "w") as handle:
        if subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT).returncode != 0:
            print(f"trim_draws: the trim bench failed, see {log}", file=sys.stderr)
            return 1
    try:
        found = draws(run)
    except (OSError, spectrum.MeasurementError) as error:
        print(f"trim_draws: {error}", file=sys.stderr)
        return 1
    os.environ["SPICE_USERINIT_DIR"] = os.path.abspath(os.path.join(run, "spice"))

    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {seed: pool.submit(one_draw, seed, folder) for seed, folder in found.items()}
    status = 0
    for seed, job in jobs.items():
        try:
            lines, agrees = report(seed, job.result())
        except (OSError, spectrum.MeasurementError, model.ModelError) as error:
            print(f"trim_draws: seed {seed}: {error}", file=sys.stderr)
            status = 1
            continue
        print("\n".join(lines))
        status = status or (0 if agrees else 1)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))

"""Two consecutive IM2 windows of one two-tone run, to show that the bench reads a settled chain.

Recorded run, not in CI: `make im2_windows` runs benches/im2.sp at tt on the extracted chain with no
mismatch, 1.5 us long, at codes (64, 64), (127, 127) and (127, 0), two runs side by side, about
8 CPU minutes each. Each run is read in the windows 0.5 to 1 us and 1 to 1.5 us. The channel that a
split pair drives (I at the code sum, Q at the code difference) must agree within 1 dB between the
windows, and every channel near its floor (both at (64, 64)) within 0.05 mV. The checks are printed
for the bench's own fit, which fails the run, and for a fit with a linear drift in place of the
quadratic, which leaks less of the simulator's own error near 1 and 3 MHz into the 2 MHz term.
`make im2_windows RELTOL=1e-4` runs the same with a tighter ngspice tolerance, about 20 CPU minutes a
run.
"""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from devrix import chain, im2, spectrum, tones  # noqa: E402

FOLDER = os.path.join(chain.ROOT, "build", "im2_windows")
CELLS = ("build/merged/trim_dac.spice", "build/merged/efp_quad.spice", "build/xschem/lo_buffer.spice",
         "build/xschem/lna.spice", "build/xschem/opamp.spice")
PAIRS = {(64, 64): None, (127, 127): "i", (127, 0): "q"}
STOP = 1.5e-6
WINDOW_ENDS = (1.0e-6, 1.5e-6)
AGREE_DB = 1.0
AGREE_FLOOR_V = 0.05e-3


# the kit's own ngspice settings, as signoff writes them for its runs
SPICE_INIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


def inputs(folder, reltol=None):
    """Header at tt, 1.8 V, 27 C with no mismatch, the cells as the whole-chain benches take them, and
    the ngspice settings, which every run in the folder reads.
    """
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICE_INIT)
    os.environ["SPICE_USERINIT_DIR"] = os.path.abspath(folder)
    header, netlist = os.path.join(folder, "header.spice"), os.path.join(folder, "cells.spice")
    with open(header, "w") as handle:
        handle.write(_text("build/kit/tt.spice") + ".temp 27\n.param vdd=1.8\n")
        if reltol:
            handle.write(f".option reltol={reltol}\n")
    with open(netlist, "w") as handle:
        handle.write("".join(_text(path) for path in CELLS))
    return header, netlist


def _text(path):
    try:
        with open(os.path.join(chain.ROOT, path)) as handle:
            return handle.read()
    except OSError as error:
        raise spectrum.MeasurementError(f"cannot read {path}, run make netlist kit layout merged first") from error


def run(pair, header, netlist, folder):
    code_i, code_q = pair
    run_folder = os.path.join(folder, f"codes_{code_i}_{code_q}")
    chain.run_bench(im2.DECK, header, netlist, run_folder, {"code_i": code_i, "code_q": code_q, "stop": STOP},
                    minutes=60)
    return im2.read(os.path.join(run_folder, "im2.dat"))


def windows(data):
    """Signed IM2 and bias-port figures of each window, earlier first, and the signed IM2 over both
    windows together, which hold a whole period of the drive (1 MHz is the tones' and the LO's
    common divisor).
    """
    found = []
    for end in WINDOW_ENDS:
        part = im2.until(data, end)
        found.append({"end": end, "im2": im2.signed_im2(part), "linear": im2.signed_im2(part, order=1),
                      "ports": im2.bias_ports(part)})
    found[-1]["period"] = im2.signed_im2(data, window=WINDOW_ENDS[-1] - WINDOW_ENDS[0] + tones.WINDOW)
    return found


def agreement(pair, found, fit="im2"):
    """(channel, figure, unit, holds) for each check of one pair, on the bench's own fit or on the
    fit with a linear drift.
    """
    first, second = found[0][fit], found[1][fit]
    driven = PAIRS[pair]
    checks = []
    for channel in "iq":
        if channel == driven:
            change = abs(spectrum.db(abs(second[channel]) / abs(first[channel])))
            checks.append((channel, change, "dB", change <= AGREE_DB))
        else:
            change = abs(second[channel] - first[channel])
            checks.append((channel, 1e3 * change, "mV", change <= AGREE_FLOOR_V))
    return checks


def report(results):
    print("| Codes (I, Q) | Window (us) | I IM2 (mV) | Q IM2 (mV) | I port (mV, in phase) | Q port (mV, in phase) "
          "| I drift (mV) | Q drift (mV) |")
    print("|---|---|---|---|---|---|---|---|")
    for pair, found in results.items():
        for window in found:
            signed, ports = window["im2"], window["ports"]
            start = window["end"] - tones.WINDOW
            cells = [f"{pair[0]}, {pair[1]}", f"{1e6 * start:.1f} to {1e6 * window['end']:.1f}"]
            cells += [f"{1e3 * abs(signed[c]):.3f} ({1e3 * signed[c].real:.3f}, {1e3 * signed[c].imag:.3f})"
                      for c in "iq"]
            cells += [f"{1e3 * abs(ports[c]['beat']):.4f} ({1e3 * ports[c]['beat'].real:.4f})" for c in "iq"]
            cells += [f"{1e3 * ports[c]['drift']:.4f}" for c in "iq"]
            print("| " + " | ".join(cells) + " |")
    print()
    for pair, found in results.items():
        whole = found[-1]["period"]
        print(f"codes {pair[0]}, {pair[1]}, one window of 0.5 to 1.5 us: "
              + ", ".join(f"{c.upper()} {1e3 * abs(whole[c]):.3f} mV ({1e3 * whole[c].real:.3f}, {1e3 * whole[c].imag:.3f})"
                          for c in "iq"))
    failed = 0
    for fit, label in (("im2", "the bench's fit"), ("linear", "a fit with a linear drift")):
        print()
        for pair, found in results.items():
            for channel, change, unit, holds in agreement(pair, found, fit):
                driven = "driven" if PAIRS[pair] == channel else "floor"
                print(f"{label}, codes {pair[0]}, {pair[1]}: {channel.upper()} ({driven}) moves {change:.3f} {unit} "
                      f"between the windows: {'holds' if holds else 'FAILS'}")
                failed += fit == "im2" and not holds
    return failed


def main(argv):
    parser = argparse.ArgumentParser(prog="scripts/im2_windows.py", description=__doc__.splitlines()[0])
    parser.add_argument("folder", nargs="?", default=FOLDER)
    parser.add_argument("--reltol", type=float, help="ngspice reltol of the runs, in place of the default 1e-3")
    options = parser.parse_args(argv[1:])
    folder = os.path.abspath(options.folder)
    try:
        header, netlist = inputs(folder, options.reltol)
        with ThreadPoolExecutor(max_workers=2) as pool:
            data = dict(zip(PAIRS, pool.map(lambda pair: run(pair, header, netlist, folder), PAIRS)))
        results = {pair: windows(values) for pair, values in data.items()}
    except spectrum.MeasurementError as error:
        print(f"im2_windows: {error}", file=sys.stderr)
        return 1
    return 1 if report(results) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

"""DSB noise figure estimate from two .noise runs, joined by the model's conversion and the folding factors.

ngspice has no periodic noise analysis, so the LNA (loaded by the quad's RF input with one set-A phase
held on) and the TIA (fed through one path with set B held on) are run apart and joined here.
"""

import math
import os
import re
import sys

from devrix import blocks, levels, model, spectrum, trim
from devrix.chain import ROOT, SimulationError, command_environment, read_printed, run_bench

BOLTZMANN = 1.380649e-23
BASEBAND = levels.WANTED_OFFSET
F_LO = levels.LO_FREQUENCY
DECKS = {name: os.path.join(ROOT, "benches", f"{name}.sp") for name in ("noise_lna", "noise_tia")}

NoiseError = SimulationError


def conversion_fold(order):
    """Power of the n-th LO harmonic against the first in the differential 25% mixing waveform."""
    if order % 2 == 0:
        return 0.0
    first = math.sin(math.pi / 4)
    return (math.sin(order * math.pi / 4) / (order * first)) ** 2


def combine(lna, tia, temperature, conversion):
    """NF_dsb and chain gain from the two runs, converted by the model.

    lna: onoise (V^2/Hz at the RF nodes, differential) at f_lo + 2 MHz, harmonics (the same at
         n f_lo + 2 MHz, by each odd n that the deck runs), rf_gain (RF node over port voltage) and
         port (port over source EMF), with the quads held in one phase.
    tia: onoise (V^2/Hz at the outputs at 2 MHz).
    conversion: the model's gain (baseband over port voltage at 2 MHz) and rf_gain (RF node over
         port voltage), with the mixers switching. The LNA's own noise reaches the RF nodes through
         the same impedance as the signal, so it is scaled from the held quads' load to the model's.
    """
    kt4 = 4 * BOLTZMANN * (temperature + 273.15)
    gain = abs(conversion["gain"])
    to_baseband = gain / abs(conversion["rf_gain"])
    loading = abs(conversion["rf_gain"]) / abs(lna["rf_gain"])

    source = 2 * kt4 * levels.PORT_RESISTANCE * (abs(lna["port"]) * gain) ** 2
    front = 2 * lna["onoise"] * (loading * to_baseband) ** 2
    folded = sum(2 * conversion_fold(order) * density * to_baseband ** 2
                 for order, density in lna["harmonics"].items())
    total = front + folded + tia["onoise"]
    if source <= 0 or total < source * (1 - 1e-9):
        raise NoiseError("output noise below the source's own share")
    return {
        "nf_dsb_db": 10 * math.log10(total / source),
        "nf_lna_db": 10 * math.log10(front / source),
        "noise_chain_gain_db": 20 * math.log10(gain),
    }


def model_conversion(folder, header, netlist, temperature, supply):
    """Gain and RF node voltage per port volt at the wanted tone, from the model at this corner."""
    condition = blocks.simulate(folder, header, netlist, [("corner", temperature, supply)])["corner"]
    mid = trim.held(condition, {quad: trim.MID_CODE for quad in model.QUAD_PHASE})
    port = model.port_voltage(condition, F_LO, BASEBAND)
    return {"gain": model.baseband(condition, mid, F_LO, BASEBAND)["i"] / port,
            "rf_gain": model.rf_voltage(condition, mid, F_LO, BASEBAND) / port}


def printed_noise(text):
    """Output noise densities that the lna deck prints as onoise_N for each LO harmonic N it runs."""
    found = {int(order): read_printed(text, f"onoise_{order}")
             for order in re.findall(r"^\s*onoise_(\d+)\s*=", text, re.MULTILINE)}
    if 1 not in found:
        raise NoiseError("ngspice printed no onoise_1")
    return found


def measure(folder, header, netlist):
    text = run_bench(DECKS["noise_lna"], header, netlist, folder)
    value = lambda name: read_printed(text, name)
    densities = printed_noise(text)
    lna = {
        "rf_gain": complex(value("real(rf_gain)"), value("imag(rf_gain)")),
        "port": complex(value("real(port)"), value("imag(port)")),
        "onoise": densities.pop(1) ** 2,
        "harmonics": {order: density ** 2 for order, density in sorted(densities.items())},
    }

    text = run_bench(DECKS["noise_tia"], header, netlist, folder)
    value = lambda name: read_printed(text, name)
    tia = {
        "onoise": value("tia_onoise") ** 2,
        "pair_source_v": value("pair_source_v"),
        "settled_error_mv": value("settled_error_mv"),
    }
    return lna, tia


def main():
    try:
        folder, header, netlist, settings = command_environment(("TEMP", "VDD"))
        temperature, supply = float(settings["TEMP"]), float(settings["VDD"])
    except (SimulationError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    def rows():
        lna, tia = measure(folder, header, netlist)
        try:
            conversion = model_conversion(folder, header, netlist, temperature, supply)
        except model.ModelError as error:
            raise NoiseError(str(error)) from error
        figures = combine(lna, tia, temperature, conversion)
        figures["pair_source_v"] = tia["pair_source_v"]
        figures["settled_error_mv"] = tia["settled_error_mv"]
        return list(figures.items())

    return spectrum.report("noise", rows)


if __name__ == "__main__":
    sys.exit(main())

"""DSB noise figure estimate from two .noise runs, joined by the model's conversion and the folding factors.

ngspice has no periodic noise analysis, so the LNA (loaded by the quad's RF input with one set-A phase
held on) and the TIA (fed through one path with set B held on) are run apart and joined here.
"""

import math
import os
import sys

from devrix import blocks, model, spectrum, trim
from devrix.chain import SimulationError, command_environment, read_printed, run_deck

BOLTZMANN = 1.380649e-23
SOURCE_RESISTANCE = 100.0
BASEBAND = 2e6
F_LO = 958e6
HARMONICS = (3, 5, 7)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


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
         n f_lo + 2 MHz for each odd n), rf_gain (RF node over port voltage) and port (port over
         source EMF), with the quads held in one phase.
    tia: onoise (V^2/Hz at the outputs at 2 MHz).
    conversion: the model's gain (baseband over port voltage at 2 MHz) and rf_gain (RF node over
         port voltage), with the mixers switching. The LNA's own noise reaches the RF nodes through
         the same impedance as the signal, so it is scaled from the held quads' load to the model's.
    """
    kt4 = 4 * BOLTZMANN * (temperature + 273.15)
    gain = abs(conversion["gain"])
    to_baseband = gain / abs(conversion["rf_gain"])
    loading = abs(conversion["rf_gain"]) / abs(lna["rf_gain"])

    source = 2 * kt4 * SOURCE_RESISTANCE * (abs(lna["port"]) * gain) ** 2
    front = 2 * lna["onoise"] * (loading * to_baseband) ** 2
    folded = sum(2 * conversion_fold(order) * lna["harmonics"][order] * to_baseband ** 2 for order in HARMONICS)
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


LNA_DECK = """devrix noise, lna with coils and tank into the quads' rf input
.include {header}
.include {netlist}
.include {root}/spice/coils.spice
.include {root}/spice/devrix.spice
.param on_gate={{0.5+1.3}} off_gate={{0.5-0.2}}
vdd vdd 0 {{vdd}}
ilna vdd ib 100u
von on 0 {{on_gate}}
voff off 0 {{off_gate}}
vcm vcm 0 0.5
vsrc src_p 0 dc 0 ac 1
esrc src_n 0 src_p 0 -1
rsrc_p src_p rf_p 50
rsrc_n src_n rf_n 50
xfront rf_p rf_n dp dn ib vdd 0 lna_input
xload dp dn rfp rfn vdd lna_load
xquad_i rfp rfn 0 0 on off on off off off bb_ip bb_in 0 efp_quad
xquad_q rfp rfn 0 0 off off off off off off bb_qp bb_qn 0 efp_quad
rdc_p rfp vcm 10k
rdc_n rfn vcm 10k
vbb_ip bb_ip vcm 0
vbb_in bb_in vcm 0
vbb_qp bb_qp vcm 0
vbb_qn bb_qn vcm 0
.control
set num_threads=1
{noise_runs}
op
ac lin 1 {wanted} {wanted}
let rf_gain = (v(rfp) - v(rfn)) / (v(rf_p) - v(rf_n))
let port = (v(rf_p) - v(rf_n)) / (v(src_p) - v(src_n))
print real(rf_gain) imag(rf_gain) real(port) imag(port)
.endc
.end
"""

TIA_DECK = """devrix noise, tia fed through one quad path with set b held on
.include {header}
.include {netlist}
.include {root}/spice/tia.spice
.param on_gate={{0.5+1.3}} off_gate={{0.5-0.2}}
vdd vdd 0 {{vdd}}
vcm vcm 0 0.5
von on 0 {{on_gate}}
voff off 0 {{off_gate}}
ib vdd ib 20u
rrf_p rf_p vcm 1k
rrf_n rf_n vcm 1k
xquad rf_p rf_n 0 0 off off off off off on in_p in_n 0 efp_quad
iin in_n in_p dc 0 ac 1
xtia in_p in_n out_p out_n vcm ib vdd 0 tia
cl_p out_p 0 2p
cl_n out_n 0 2p
rl out_p out_n 20k
.control
set num_threads=1
noise v(out_p, out_n) iin lin 2 {baseband} {baseband_next}
setplot noise1
let tia_onoise = onoise_spectrum[0]
print tia_onoise
tran 10n 10u uic
meas tran pair_source_v find v(xtia.xamp.cs) at=10u
set pair_source = "$&pair_source_v"
op
let settled_error_mv = 1000 * abs(v(xtia.xamp.cs) - $pair_source)
print settled_error_mv
.endc
.end
"""


def noise_block(frequency, index):
    return (f"noise v(rfp, rfn) vsrc lin 2 {frequency:.10g} {frequency + 1e3:.10g}\n"
            f"setplot noise{2 * index + 1}\n"
            f"let onoise_{index} = onoise_spectrum[0]\n"
            f"print onoise_{index}")


def measure(folder, header, netlist):
    wanted = F_LO + BASEBAND
    frequencies = [wanted] + [order * F_LO + BASEBAND for order in HARMONICS]
    runs = "\n".join(noise_block(frequency, index) for index, frequency in enumerate(frequencies))
    text = run_deck(LNA_DECK.format(header=header, netlist=netlist, root=ROOT, wanted=wanted, noise_runs=runs),
                    folder, "lna_noise")
    value = lambda name: read_printed(text, name)
    lna = {
        "rf_gain": complex(value("real(rf_gain)"), value("imag(rf_gain)")),
        "port": complex(value("real(port)"), value("imag(port)")),
        "onoise": value("onoise_0") ** 2,
        "harmonics": {order: value(f"onoise_{index + 1}") ** 2 for index, order in enumerate(HARMONICS)},
    }

    text = run_deck(TIA_DECK.format(header=header, netlist=netlist, root=ROOT, baseband=BASEBAND,
                                    baseband_next=BASEBAND + 1e3), folder, "tia_noise")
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

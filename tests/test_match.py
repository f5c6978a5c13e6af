import os

import numpy as np
import pytest

from devrix import match, spectrum
from devrix.quad import PATHS, QUADS
from tests.test_ladder import CODES, transfer_with_steps

BETA = 0.05
GATES = (1.4, 1.7)
INJECT = 50e-6


def on_resistance(gate, anode, current, threshold):
    """Set-A resistance of a switch whose conductance is BETA (gate - channel - threshold)."""
    resistance = 20.0
    for _ in range(60):
        middle = anode + current * resistance / 2
        resistance = 1 / (BETA * (gate - middle - threshold))
    return resistance


def switch_data(thresholds, set_b=None, offsets=(0.0, 0.0), shuffle=False):
    """switches.dat of the match deck for switches with the given thresholds (V) and set-B resistances (ohm)."""
    set_b = set_b or {}
    points = [(phase, gate, sign) for phase in (0, 1) for gate in GATES for sign in (1, -1)] + [(2, 0.0, 0)]
    columns = {name: [] for name in match.SWITCH_COLUMNS}
    for phase, gate, sign in points:
        row = {name: 0.5 for name in match.SWITCH_COLUMNS}
        row.update(phase=phase, gate=gate, sign=sign)
        for quad, (offset_p, offset_n) in zip(QUADS, (offsets, offsets[::-1])):
            row[f"out_{quad}p"], row[f"out_{quad}n"] = 0.5 + offset_p / 2, 0.5 - offset_p / 2
            for side in "pn":
                row[f"i_vf_{quad}{side}"] = 0.0
            for name, path in PATHS.items():
                row[path.gate_a] = gate if phase == path.lo else 0.0
                if phase != path.lo:
                    continue
                current = INJECT * sign * (1 if path.rf == "p" else -1)
                resistance_b = set_b.get((quad, name), 25.0)
                anode = row[f"bb_{quad}{path.side}"] + current * resistance_b
                resistance_a = on_resistance(gate, anode, current, thresholds[(quad, name)])
                row[f"xdut.xquad_{quad}.anode_{name}"] = anode
                row[f"rf_{quad}{path.rf}"] = anode + current * resistance_a
                row[f"i_vf_{quad}{path.rf}"] = -current
        for name in columns:
            columns[name].append(row[name])
    order = np.random.default_rng(3).permutation(len(points)) if shuffle else np.arange(len(points))
    return {name: np.array(values)[order] for name, values in columns.items()}


def path_data(rm=None):
    """rm.dat of the match deck: a-node voltage and feed current of every path, one ac point per phase."""
    rm = rm or {}
    columns = {name: np.zeros(2) for name in match.PATH_COLUMNS}
    columns["phase"] = np.array([0.0, 1.0])
    for quad in QUADS:
        for name, path in PATHS.items():
            current = 1e-3 * (1 - 0.2j) * (1 if path.rf == "p" else -1)
            anode = current * (rm.get((quad, name), 45.0) - 19.0j)
            columns[f"anode_{quad}_{name}_re"][path.lo] = anode.real
            columns[f"anode_{quad}_{name}_im"][path.lo] = anode.imag
            columns[f"feed_{quad}{path.rf}_re"][path.lo] = -current.real
            columns[f"feed_{quad}{path.rf}_im"][path.lo] = -current.imag
    return columns


def ladder_data(lsb=0.111e-3):
    return {"code": CODES.astype(float), "diff_i": transfer_with_steps(lsb=lsb), "diff_q": transfer_with_steps(lsb=2 * lsb)}


def thresholds_with(changes):
    values = {(quad, name): 0.7 for quad in QUADS for name in PATHS}
    values.update(changes)
    return values


def as_dict(rows):
    grouped = {}
    for name, value in rows:
        grouped.setdefault(name, []).append(value)
    return {name: values[0] if len(values) == 1 else values for name, values in grouped.items()}


def test_known_imbalance_and_thresholds():
    thresholds = thresholds_with({("i", "pp"): 0.703, ("i", "np"): 0.701, ("i", "nn"): 0.698, ("q", "pn"): 0.704})
    figures = as_dict(match.figures(switch_data(thresholds), path_data(), ladder_data()))
    assert figures["vt_i_pp_mv"] == pytest.approx(703.0, abs=1e-3)
    assert figures["vt_i_nn_mv"] == pytest.approx(698.0, abs=1e-3)
    assert figures["imbalance_i_mv"] == pytest.approx(3.0, abs=1e-3)
    assert figures["imbalance_i_codes"] == pytest.approx(3.0 / 0.111, abs=1e-2)
    assert figures["imbalance_q_mv"] == pytest.approx(-2.0, abs=1e-3)
    assert figures["imbalance_q_codes"] == pytest.approx(-2.0 / 0.222, abs=1e-2)


def test_swapped_halves_change_sign():
    high_p = as_dict(match.figures(switch_data(thresholds_with({("i", "np"): 0.704})), path_data(), ladder_data()))
    high_n = as_dict(match.figures(switch_data(thresholds_with({("i", "pn"): 0.704})), path_data(), ladder_data()))
    assert high_p["imbalance_i_mv"] == pytest.approx(2.0, abs=1e-3)
    assert high_n["imbalance_i_mv"] == pytest.approx(-2.0, abs=1e-3)


def test_rows_in_any_order():
    thresholds = thresholds_with({("q", "nn"): 0.695})
    ordered = as_dict(match.figures(switch_data(thresholds), path_data(), ladder_data()))
    shuffled = as_dict(match.figures(switch_data(thresholds, shuffle=True), path_data(), ladder_data()))
    assert shuffled["imbalance_q_mv"] == pytest.approx(ordered["imbalance_q_mv"], abs=1e-9)
    assert ordered["imbalance_q_mv"] == pytest.approx(2.5, abs=1e-3)


def test_path_resistances_and_offsets():
    figures = as_dict(match.figures(
        switch_data(thresholds_with({}), set_b={("i", "np"): 31.0}, offsets=(2e-3, -1e-3)),
        path_data({("q", "pn"): 48.0}), ladder_data()))
    assert figures["ron_b_i_np_ohm"] == pytest.approx(31.0, rel=1e-6)
    assert figures["ron_b_i_pp_ohm"] == pytest.approx(25.0, rel=1e-6)
    both_signs = [on_resistance(GATES[1], 0.5 + current * 25, current, 0.7) for current in (INJECT, -INJECT)]
    assert figures["ron_a_i_pp_ohm"] == pytest.approx(np.mean(both_signs), rel=1e-9)
    assert both_signs[0] != pytest.approx(both_signs[1], rel=1e-3)
    assert figures["rm_q_pn_ohm"] == pytest.approx(48.0, rel=1e-9)
    assert figures["rm_i_pn_ohm"] == pytest.approx(45.0, rel=1e-9)
    assert figures["tia_offset_i_mv"] == pytest.approx(2.0, abs=1e-9)
    assert figures["tia_offset_q_mv"] == pytest.approx(-1.0, abs=1e-9)
    assert figures["span_q_mv"] == pytest.approx(2 * figures["span_i_mv"], rel=1e-9)
    assert len(figures["dnl_lsb"]) == 4


def test_missing_point_fails():
    data = switch_data(thresholds_with({}))
    keep = ~((data["phase"] == 1) & (data["gate"] == GATES[1]) & (data["sign"] == -1))
    with pytest.raises(spectrum.MeasurementError, match="two points at two gate levels"):
        match.figures({name: values[keep] for name, values in data.items()}, path_data(), ladder_data())


def test_switch_that_never_turns_on_fails():
    data = switch_data(thresholds_with({}))
    data["i_vf_ip"][:] = 0.0
    with pytest.raises(spectrum.MeasurementError, match="no current"):
        match.figures(data, path_data(), ladder_data())


def test_missing_file_fails(tmp_path, capsys):
    (tmp_path / "switches.dat").write_text("phase gate\n0 1.4\n")
    assert match.main(["match", str(tmp_path)]) == 1
    assert "no column" in capsys.readouterr().err


CHAIN = """* chain
.subckt devrix rf_p rf_n lo0 lo90 lo180 lo270 vg vgb vdd vss
xfront rf_p rf_n dp dn vdd vss lna_input
xload dp dn rfp rfn vdd lna_load
cw_rfp rfp vss 60f
cw_rfn rfn vss 60f
xquad_i rfp rfn lo0_gate lo180_gate trim_out_i trim_out_i trim_mid_i trim_mid_i vgb vgb
+ vgi_p vgi_n vss efp_quad
xquad_q rfp rfn lo270_gate lo90_gate trim_out_q trim_out_q trim_mid_q trim_mid_q vgb vgb
+ vgq_p vgq_n vss efp_quad
xdac_i b0 vg trim_out_i trim_mid_i vdd vss trim_dac w=2
xdac_q b0 vg trim_out_q trim_mid_q vdd vss trim_dac
.ends devrix
"""


def test_blocks_keep_every_element_in_the_chain_order():
    ports, body = match.subcircuit(match.apart(CHAIN), match.BLOCK_TOP)
    assert [words[0] for words in body] == ["xfront", "xload", "cw_rfp", "cw_rfn", "xquad_i", "xquad_q", "xdac_i",
                                          "xdac_q"]
    assert ports == "rf_p rf_n lo0 lo90 lo180 lo270 vg vgb vdd vss".split() + list(match.EXPOSED)
    quads = {words[0]: words[1:-1] for words in body if words[0].startswith("xquad")}
    assert quads["xquad_i"][:10] == "rf_ip rf_in lo0_gate lo180_gate a_p_lop a_p_lon a_n_lop a_n_lon b_lop b_lon".split()
    assert quads["xquad_q"][:2] == ["rf_qp", "rf_qn"]
    assert body[2] == ["cw_rfp", "vss", "vss", "60f"]
    assert body[6] == "xdac_i b0 vg trim_out_i trim_mid_i vdd vss trim_dac w=2".split()


@pytest.mark.parametrize("change", [("trim_out_i trim_out_i trim_mid_i", "trim_out_i trim_mid_i trim_out_i"),
                                    ("cw_rfn rfn vss", "cw_rfn vss rfn"),
                                    ("xquad_q rfp", "xquad_x rfp"),
                                    (".ends devrix\n", ""),
                                    (".subckt devrix ", ".subckt chain ")])
def test_a_changed_chain_stops_the_derivation(change):
    with pytest.raises(spectrum.MeasurementError):
        match.apart(CHAIN.replace(*change))


def test_fixture_drives_every_port_of_the_derived_top_level():
    ports, body = match.subcircuit(match.block_top(), match.BLOCK_TOP)
    _, chain = match.subcircuit(open(match.TOP).read(), match.CHAIN_TOP)
    assert [words[0] for words in body] == [words[0] for words in chain]
    assert [words[-1] for words in body] == [words[-1] for words in chain]
    fixture = os.path.join(os.path.dirname(match.TOP), "..", "benches", "match_fixture.spice")
    instance = [words for words in match.statements(open(fixture).read()) if words[0] == "xdut"]
    assert len(instance) == 1 and instance[0][-1] == match.BLOCK_TOP
    assert len(instance[0]) - 2 == len(ports)


def test_run_deck_must_hold_the_current_top_level(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("title\n" + match.block_top().upper() + ".end\n")
    match.check_top(str(deck))
    deck.write_text("title\n" + match.block_top().replace("xquad_i rf_ip", "xquad_i rfp") + ".end\n")
    with pytest.raises(spectrum.MeasurementError, match="make netlist"):
        match.check_top(str(deck))
    deck.write_text("title\n.end\n")
    with pytest.raises(spectrum.MeasurementError):
        match.check_top(str(deck))
    with pytest.raises(spectrum.MeasurementError):
        match.check_top(str(tmp_path / "missing.sp"))


def test_a_preset_on_a_missing_node_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: devrix\nDoing analysis at TEMP = 27.000000\n")
    match.check_presets(str(log))
    log.write_text("Warning : IC on non-existent node xquad_i.gate_a_pp, ignored\n")
    with pytest.raises(spectrum.MeasurementError, match="xquad_i.gate_a_pp"):
        match.check_presets(str(log))
    with pytest.raises(spectrum.MeasurementError):
        match.check_presets(str(tmp_path / "missing.log"))


def test_fixture_bits_spell_every_code():
    fixture = os.path.join(os.path.dirname(match.TOP), "..", "benches", "match_fixture.spice")
    sources = {words[0]: " ".join(words[3:]) for words in match.statements(open(fixture).read())
               if words[0].startswith("bbit")}
    assert sorted(sources) == [f"bbit{bit}" for bit in range(7)]
    for name, text in sources.items():
        expression = text.removeprefix("v=").replace("{vdd}", "1").replace("v(code_level)", "code")
        for code in range(128):
            level = eval(expression, {"floor": np.floor, "code": float(code)})
            assert level == (code >> int(name[-1])) & 1, (name, code)

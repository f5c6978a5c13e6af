import os

import pytest

from devrix import logic_flow, spectrum

CASES = os.path.join(os.path.dirname(__file__), "cases", "logic_flow")
PLACES = {
    "5_2_route.log": "logs",
    "6_report.json": "logs",
    "5_route_drc.rpt": "reports",
    "6_corner_slack.rpt": "reports",
    "6_final.sdc": "results",
}


def flow_tree(root, replace=None):
    """The flow's folders with the stored reports, each edited by replace[name] = (old, new)."""
    for name, place in PLACES.items():
        folder = root / place / logic_flow.STAGE
        folder.mkdir(parents=True, exist_ok=True)
        with open(os.path.join(CASES, name)) as handle:
            text = handle.read()
        for old, new in (replace or {}).get(name, []):
            assert old in text
            text = text.replace(old, new)
        (folder / name).write_text(text)
    return root


def test_known_reports(tmp_path):
    rows = dict(logic_flow.figures(str(flow_tree(tmp_path))))
    assert rows["route_violations"] == 0
    assert rows["setup_slack_ns"] == pytest.approx(5.7817, abs=1e-4)
    assert rows["hold_slack_ns"] == pytest.approx(0.2041, abs=1e-4)
    assert rows["hold_slack_slow_ns"] == pytest.approx(0.4656, abs=1e-4)
    assert rows["setup_slack_fast_ns"] == pytest.approx(6.8557, abs=1e-4)


def test_worst_corner_in_both_orders(tmp_path):
    slow = "slow setup_ns 5.7817 hold_ns 0.4656"
    fast = "fast setup_ns 6.8557 hold_ns 0.2041"
    swapped = ("slow setup_ns 6.8557 hold_ns 0.2041", "fast setup_ns 5.7817 hold_ns 0.4656")
    for text in (f"{fast}\n{slow}\n", f"{swapped[0]}\n{swapped[1]}\n", f"{swapped[1]}\n{swapped[0]}\n"):
        tree = flow_tree(tmp_path / str(len(list(tmp_path.iterdir()))),
                         {"6_corner_slack.rpt": [(f"{slow}\n{fast}\n", text)]})
        rows = dict(logic_flow.figures(str(tree)))
        assert rows["setup_slack_ns"] == pytest.approx(5.7817, abs=1e-4)
        assert rows["hold_slack_ns"] == pytest.approx(0.2041, abs=1e-4)


def test_negative_slack_keeps_its_sign(tmp_path):
    tree = flow_tree(tmp_path, {
        "6_corner_slack.rpt": [("hold_ns 0.2041", "hold_ns -0.0315")],
        "6_report.json": [("0.204103", "-0.0315")],
    })
    assert dict(logic_flow.figures(str(tree)))["hold_slack_ns"] == pytest.approx(-0.0315, abs=1e-4)


def test_violations_left_by_routing(tmp_path):
    listing = "violation type: Short\n\tsrcs: net:sdo net:VSS\n" * 2
    tree = flow_tree(tmp_path, {
        "5_2_route.log": [("Number of violations = 0.", "Number of violations = 2.")],
        "5_route_drc.rpt": [("", listing)],
    })
    assert dict(logic_flow.figures(str(tree)))["route_violations"] == 2


@pytest.mark.parametrize("name, old, new, message", [
    ("6_corner_slack.rpt", "fast setup_ns 6.8557 hold_ns 0.2041\n", "", "no line for fast"),
    ("6_corner_slack.rpt", "hold_ns 0.4656", "hold_ns nan", "not a number"),
    ("6_corner_slack.rpt", "hold_ns 0.4656", "hold_ns 0.4x", "not a number"),
    ("6_corner_slack.rpt", "hold_ns 0.4656", "hold_ns 1e+30", "no constrained path"),
    ("6_corner_slack.rpt", "slow setup_ns", "slow setup", "unread line"),
    ("6_corner_slack.rpt", "fast setup_ns", "slow setup_ns", "twice"),
    ("5_2_route.log", "Number of violations", "Violations", "counts no violations"),
    ("5_2_route.log", "Number of violations = 0.", "Number of violations = 1.", "DRC report lists 0"),
    ("6_final.sdc", "set_timing_derate -late 1.0500", "", "-late"),
    ("6_final.sdc", "-early 0.9500", "-early 1.0000", "-early"),
    ("6_report.json", "0.204103", "0.5", "hold__ws"),
    ("6_report.json", '"finish__timing__setup__ws"', '"setup"', "no finish__timing__setup__ws"),
    ("6_report.json", "{", "", "not JSON"),
])
def test_garbled_reports_fail(tmp_path, name, old, new, message):
    tree = flow_tree(tmp_path, {name: [(old, new)]})
    with pytest.raises(spectrum.MeasurementError, match=message):
        logic_flow.figures(str(tree))


@pytest.mark.parametrize("name", sorted(PLACES))
def test_missing_report_fails(tmp_path, name):
    tree = flow_tree(tmp_path)
    os.remove(tree / PLACES[name] / logic_flow.STAGE / name)
    with pytest.raises(spectrum.MeasurementError, match="cannot read"):
        logic_flow.figures(str(tree))


def test_flow_that_cannot_start_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic_flow.main(["logic_flow"]) == 1
    assert "the flow exited" in capsys.readouterr().err
    assert os.path.isfile(tmp_path / "logic_flow.log")


def test_stale_reports_are_cleared_before_a_run(tmp_path, monkeypatch):
    flow_tree(tmp_path / "flow")
    monkeypatch.delenv("FLOW_HOME", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic_flow.main(["logic_flow"]) == 1
    assert not os.path.exists(tmp_path / "flow" / "reports")

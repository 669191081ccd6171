"""Known answers for the logic_flow bench's report readers (benches/logic_flow.py)."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

_spec = importlib.util.spec_from_file_location("logic_flow", ROOT / "benches" / "logic_flow.py")
logic_flow = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(logic_flow)


def case(name):
    return (CASES / name).read_text()


def test_slacks_of_one_corner():
    # the slow corner's session of a routed run: worst setup 34.621807 ns, hold 0.372259 ns
    text = case("logic_flow_sta_slow.log")
    assert logic_flow.parse_sta(text) == {"setup": pytest.approx(34.621807), "hold": pytest.approx(0.372259)}
    assert logic_flow.parse_annotation(text) == 0
    assert logic_flow.parse_check_setup(text) == []


def test_worse_corner_is_picked_in_either_order():
    slow = logic_flow.parse_sta(case("logic_flow_sta_slow.log"))
    fast = logic_flow.parse_sta(case("logic_flow_sta_fast.log"))
    # setup is worse at slow, hold at fast: each order of unequal slacks
    assert slow["setup"] < fast["setup"] and fast["hold"] < slow["hold"]
    for pair in ((slow, fast), (fast, slow)):
        assert logic_flow.worse(c["setup"] for c in pair) == pytest.approx(34.621807)
        assert logic_flow.worse(c["hold"] for c in pair) == pytest.approx(0.127384)
    assert logic_flow.worse([-0.2, 0.5]) == pytest.approx(-0.2)
    assert logic_flow.worse([0.5, -0.2]) == pytest.approx(-0.2)
    with pytest.raises(logic_flow.ReportError):
        logic_flow.worse([])


@pytest.mark.parametrize("name", ["logic_flow_sta_garbled.log", "logic_flow_sta_cut.log",
                                  "logic_flow_sta_unconstrained.log"])
def test_garbled_cut_or_unconstrained_session_raises(name):
    with pytest.raises(logic_flow.ReportError):
        logic_flow.parse_sta(case(name))


def test_empty_session_raises():
    with pytest.raises(logic_flow.ReportError):
        logic_flow.parse_sta("")
    with pytest.raises(logic_flow.ReportError):
        logic_flow.parse_annotation("")
    with pytest.raises(logic_flow.ReportError):
        logic_flow.parse_check_setup("")


def test_unconstrained_endpoints_and_missing_parasitics_are_found():
    assert len(logic_flow.parse_check_setup(case("logic_flow_sta_unconstrained.log"))) == 4
    assert logic_flow.parse_annotation(case("logic_flow_sta_unannotated.log")) == 3


def test_router_count():
    assert logic_flow.parse_drc_count(case("logic_flow_route.json")) == 0
    assert logic_flow.parse_drc_report(case("logic_flow_drc_two.rpt")) == 2
    assert logic_flow.parse_drc_report("") == 0


@pytest.mark.parametrize("name", ["logic_flow_route_nocount.json", "logic_flow_route_cut.json"])
def test_router_metrics_without_count_raise(name):
    with pytest.raises(logic_flow.ReportError):
        logic_flow.parse_drc_count(case(name))


def test_missing_report_raises(tmp_path):
    dirs = logic_flow.results(tmp_path)
    with pytest.raises(logic_flow.ReportError):
        logic_flow.route_violations(dirs)
    # metrics present, the router's report missing
    dirs["logs"].mkdir(parents=True)
    (dirs["logs"] / "5_2_route.json").write_text(case("logic_flow_route.json"))
    with pytest.raises(logic_flow.ReportError):
        logic_flow.route_violations(dirs)
    # both present but disagreeing
    dirs["reports"].mkdir(parents=True)
    (dirs["reports"] / "5_route_drc.rpt").write_text(case("logic_flow_drc_two.rpt"))
    with pytest.raises(logic_flow.ReportError):
        logic_flow.route_violations(dirs)
    (dirs["reports"] / "5_route_drc.rpt").write_text("")
    assert logic_flow.route_violations(dirs) == 0

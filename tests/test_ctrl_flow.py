"""Known answers of the control register's flow report parsers."""

import os

import pytest

from measure import bench, ctrl_flow

CASES = os.path.join(os.path.dirname(__file__), "cases", "ctrl")


RULES = {"M1.b": "5.16.M1.b : Min. Metal1 space or notch = 0.18 um", "M2.a": "5.17.M2.a : Min. Metal2 width = 0.2 um"}


def drc_report(rules, markers):
    """A report database as the kit's KLayout DRC deck writes it, with one marker a (rule, edge pair)."""
    categories = "".join(f"  <category>\n   <name>{rule}</name>\n   <description>{RULES[rule]}</description>\n"
                         "  </category>\n" for rule in rules)
    items = "".join(f"  <item>\n   <tags />\n   <category>'{rule}'</category>\n   <cell>islquad_ctrl</cell>\n"
                    f"   <visited>false</visited>\n   <multiplicity>1</multiplicity>\n   <values>\n"
                    f"    <value>edge-pair: {pair}</value>\n   </values>\n  </item>\n" for rule, pair in markers)
    return ("<?xml version='1.0' encoding='utf-8'?>\n<report-database>\n"
            " <description>Main DRC Run Report at</description>\n <original-file />\n"
            f" <top-cell>islquad_ctrl</top-cell>\n <categories>\n{categories} </categories>\n"
            " <cells>\n  <cell>\n   <name>islquad_ctrl</name>\n  </cell>\n </cells>\n"
            f" <items>\n{items} </items>\n</report-database>\n")


MARKERS = [("M1.b", "(10.1,20.4;10.1,21.0)|(10.25,21.0;10.25,20.4)"),
           ("M2.a", "(40.0,5.0;40.0,6.0)|(40.15,6.0;40.15,5.0)"),
           ("M1.b", "(60.2,30.1;60.2,30.9)|(60.35,30.9;60.35,30.1)")]

# Report databases are written here rather than kept as files
REPORTS = {
    "drc_clean.lyrdb": drc_report(["M1.b"], []),
    "drc_markers.lyrdb": drc_report(["M1.b", "M2.a"], MARKERS),
}
REPORTS["drc_truncated.lyrdb"] = REPORTS["drc_markers.lyrdb"][:337]


def case(name):
    if name in REPORTS:
        return REPORTS[name]
    with open(os.path.join(CASES, name), encoding="utf-8") as file:
        return file.read()


def reversed_paths(text):
    """The same report with its paths in the opposite order."""
    paths = ["Startpoint:" + part for part in text.split("Startpoint:")[1:]]
    return "".join(reversed(paths))


# Slack

@pytest.mark.parametrize("name, path_type, expected", [
    ("setup_met.rpt", "max", 5.299),
    ("setup_violated.rpt", "max", -0.412),
    ("hold_met.rpt", "min", 0.145),
])
def test_worst_slack_in_either_order(name, path_type, expected):
    print(f"least slack of {name}, paths in both orders")
    text = case(name)
    assert reversed_paths(text) != text
    assert ctrl_flow.worst_slack(text, path_type) == pytest.approx(expected, abs=1e-9)
    assert ctrl_flow.worst_slack(reversed_paths(text), path_type) == pytest.approx(expected, abs=1e-9)


def test_report_of_the_other_path_type_fails():
    print("a hold report read as setup, and a setup report read as hold")
    with pytest.raises(bench.MeasureError, match="not max"):
        ctrl_flow.worst_slack(case("hold_met.rpt"), "max")
    with pytest.raises(bench.MeasureError, match="not min"):
        ctrl_flow.worst_slack(case("setup_met.rpt"), "min")


@pytest.mark.parametrize("text, message", [
    ("", "no slack"),
    ("No paths found.\n", "no slack"),
    (case("setup_met.rpt").replace("5.299   slack", "5.2x9   slack"), "garbled"),
    (case("setup_met.rpt").replace("5.299   slack (MET)", "-5.299   slack (MET)"), "calls a slack"),
    (case("setup_violated.rpt").replace("slack (VIOLATED)", "slack (MET)"), "calls a slack"),
    (case("setup_met.rpt").replace("Path Type: max\n", "", 1), "2 slacks for 1 paths"),
])
def test_missing_or_garbled_slack_fails(text, message):
    print(f"a bad timing report must fail: {message}")
    with pytest.raises(bench.MeasureError, match=message):
        ctrl_flow.worst_slack(text, "max")


# Router

def test_router_count_is_the_last_iteration():
    print("the router's last count, 2, not the first, 17")
    assert ctrl_flow.router_violations(case("route.log")) == 2


@pytest.mark.parametrize("name, message", [
    ("route_unfinished.log", "did not|does not"),
    ("route_garbled.log", "not a count"),
])
def test_unfinished_or_garbled_routing_fails(name, message):
    print(f"{name} must fail")
    with pytest.raises(bench.MeasureError, match=message):
        ctrl_flow.router_violations(case(name))


def test_routing_log_without_counts_fails():
    print("a routing log with no count must fail")
    with pytest.raises(bench.MeasureError, match="no violation count"):
        ctrl_flow.router_violations("[INFO DRT-0198] Complete detail routing.\n")


# DRC

def test_drc_markers_by_rule():
    print("three markers, two of M1.b and one of M2.a; none in the clean report")
    assert ctrl_flow.drc_markers(case("drc_markers.lyrdb"), case("drc_markers.log")) == (3, {"M1.b": 2, "M2.a": 1})
    assert ctrl_flow.drc_markers(case("drc_clean.lyrdb"), case("drc_clean.log")) == (0, {})


@pytest.mark.parametrize("report, log, message", [
    ("drc_truncated.lyrdb", "drc_markers.log", "not readable"),
    ("drc_markers.lyrdb", "drc_clean.log", "says Passed and its report holds 3 markers"),
    ("drc_clean.lyrdb", "drc_markers.log", "says Failed and its report holds 0 markers"),
    ("drc_clean.lyrdb", "lvs_pass.log", "no verdict"),
])
def test_bad_drc_results_fail(report, log, message):
    print(f"{report} with {log} must fail")
    with pytest.raises(bench.MeasureError, match=message):
        ctrl_flow.drc_markers(case(report), case(log))


def test_drc_report_without_items_fails():
    print("a report with no list of items must fail")
    text = case("drc_clean.lyrdb").replace(" <items>\n </items>\n", "")
    with pytest.raises(bench.MeasureError, match="no list of items"):
        ctrl_flow.drc_markers(text, case("drc_clean.log"))


# LVS

def test_lvs_pass_and_mismatch():
    print("LVS: a match gives 0 errors, a mismatch its count")
    assert ctrl_flow.lvs_errors(case("lvs_pass.log")) == 0
    assert ctrl_flow.lvs_errors(case("lvs_mismatch.log")) == 1


@pytest.mark.parametrize("name, message", [
    ("lvs_no_summary.log", "no Status"),
    ("lvs_inconsistent.log", "did not compare"),
])
def test_lvs_without_a_comparison_fails(name, message):
    print(f"{name} must fail")
    with pytest.raises(bench.MeasureError, match=message):
        ctrl_flow.lvs_errors(case(name))


# Design size

def test_design_size():
    print("cells and areas of a typed-in design report")
    assert ctrl_flow.design_size(case("design.rpt")) == {"cells": 148, "cell_area_um2": 3146.2, "die_area_um2": 14535.9}


@pytest.mark.parametrize("text, message", [
    (case("design_short.rpt"), "no die_area_um2"),
    ("cells many\n", "garbled value"),
    ("cells 148 extra\n", "garbled line"),
])
def test_bad_design_report_fails(text, message):
    print(f"a bad design report must fail: {message}")
    with pytest.raises(bench.MeasureError, match=message):
        ctrl_flow.design_size(text)


def test_flow_without_its_kit_fails(tmp_path, monkeypatch):
    print("the flow stops plainly when $FLOW_HOME is unset")
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(bench.MeasureError, match="FLOW_HOME"):
        ctrl_flow.orfs(str(tmp_path))

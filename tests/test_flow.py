# Flow report tests

from pathlib import Path

import pytest

from girth.flow import (FlowError, antenna_violations, corner_slacks, design_size, drc_items, route_violations,
                        section, worst_slack)

CASES = Path(__file__).resolve().parent / "cases"
TIMING = (CASES / "flow_timing.txt").read_text()
DRC = (CASES / "flow_drc_two.lyrdb").read_text()
ROUTE = (CASES / "flow_route.log").read_text()


def path(slack):
    verdict = "VIOLATED" if slack < 0 else "MET"
    return f"Startpoint: a\nEndpoint: b\n-----\n  {slack:9.3f}   slack ({verdict})\n\n"


def without_section(text, name):
    start = text.index(f"section {name}\n")
    end = text.index("section ", start + 1)
    return text[:start] + text[end:]


# known answers
def test_corner_slacks_of_the_slow_report():
    print("reading the slow-corner excerpt")
    assert corner_slacks(TIMING) == (pytest.approx(11.221), pytest.approx(0.627))


def test_design_size_of_the_slow_report():
    assert design_size(TIMING) == (355, pytest.approx(4139.0))


def test_gate_hold_that_is_worst_sets_the_hold_slack():
    text = TIMING.replace("            2.013   slack (MET)", "            0.313   slack (MET)")
    assert corner_slacks(text)[1] == pytest.approx(0.313)


def test_negative_slack_keeps_its_sign():
    assert worst_slack(path(-0.250)) == pytest.approx(-0.250)


# worst of two paths, both orders
@pytest.mark.parametrize("first, second", [(0.400, -0.120), (-0.120, 0.400), (2.5, 1.25), (1.25, 2.5)])
def test_worst_slack_is_the_least_in_either_order(first, second):
    assert worst_slack(path(first) + path(second)) == pytest.approx(min(first, second))


# missing or garbled input
@pytest.mark.parametrize("name", ["setup", "hold", "gate_setup", "gate_hold"])
def test_missing_section_fails(name):
    with pytest.raises(FlowError):
        corner_slacks(without_section(TIMING, name))


def test_report_cut_before_its_end_fails():
    with pytest.raises(FlowError):
        section(TIMING.replace("section end\n", ""), "setup")


def test_repeated_section_fails():
    with pytest.raises(FlowError):
        section("section setup\n" + path(1.0) + "section setup\n" + path(2.0) + "section end\n", "setup")


def test_garbled_slack_line_fails():
    with pytest.raises(FlowError):
        corner_slacks(TIMING.replace("11.221   slack (MET)", "11.2x1   slack (MET)"))


def test_verdict_against_its_sign_fails():
    with pytest.raises(FlowError):
        worst_slack("  -0.250   slack (MET)\n")


def test_section_without_a_path_fails():
    with pytest.raises(FlowError):
        worst_slack("No paths found.\n")


def test_ungated_report_fails():
    with pytest.raises(FlowError):
        corner_slacks(TIMING.replace("clock gating-check end-point", "edge-triggered flip-flop"))


def test_design_section_without_area_fails():
    with pytest.raises(FlowError):
        design_size(TIMING.replace("Design area 4139 um^2 53% utilization.\n", ""))


# violations
def test_route_violations_are_the_last_count():
    assert route_violations(ROUTE) == 3


def test_antenna_violations_are_the_last_counts():
    assert antenna_violations(ROUTE) == 2


def test_route_log_without_a_count_fails():
    with pytest.raises(FlowError):
        route_violations(ROUTE.replace("DRT-0199", "DRT-0000"))
    with pytest.raises(FlowError):
        antenna_violations(ROUTE.replace("ANT-0001", "ANT-0000"))


def test_drc_items_are_counted():
    assert drc_items(DRC) == 2


def test_clean_drc_database_gives_zero():
    start = DRC.index("  <item>")
    end = DRC.rindex("</item>") + len("</item>\n")
    assert drc_items(DRC[:start] + DRC[end:]) == 0


def test_garbled_drc_database_fails():
    with pytest.raises(FlowError):
        drc_items(DRC[: len(DRC) // 2])


def test_drc_database_without_rules_fails():
    start = DRC.index("  <category>")
    end = DRC.rindex("</category>") + len("</category>\n")
    with pytest.raises(FlowError):
        drc_items(DRC[:start] + DRC[end:])

import pytest

import flow_figures
from conftest import CASES, figures_of, run_script


def figures(slow="flow_timing_slow.log", fast="flow_timing_fast.log", route="flow_route_clean.json",
            drc="flow_drc_clean.lyrdb"):
    return figures_of(flow_figures, "--slow", CASES / slow, "--fast", CASES / fast,
                      "--route", CASES / route, "--drc", CASES / drc)


# KNOWN ANSWERS
def test_clean_run():
    result = figures()
    assert result["violations"] == 0
    assert result["setup_slow_ns"] == pytest.approx(388.9451)
    assert result["hold_slow_ns"] == pytest.approx(0.4521)
    assert result["setup_fast_ns"] == pytest.approx(395.4194)
    assert result["hold_fast_ns"] == pytest.approx(0.1896)
    assert result["slack_slow_ns"] == pytest.approx(0.4521)
    assert result["slack_fast_ns"] == pytest.approx(0.1896)


def test_violations_add_up():
    result = figures(route="flow_route_dirty.json", drc="flow_drc_dirty.lyrdb")
    assert result["route_violations"] == 4  # 3 route errors, 1 antenna net
    assert result["drc_violations"] == 3  # one marker of multiplicity 2, one of 1
    assert result["violations"] == 7


def test_negative_hold_is_the_worst():
    result = figures(slow="flow_timing_hold_negative.log")
    assert result["slack_slow_ns"] == pytest.approx(-0.0312)
    assert result["slack_fast_ns"] == pytest.approx(0.1896)


def test_negative_setup_is_the_worst():
    result = figures(fast="flow_timing_setup_negative.log")
    assert result["slack_fast_ns"] == pytest.approx(-2.5)
    assert result["slack_slow_ns"] == pytest.approx(0.4521)


def test_command_prints_figures():
    result = run_script("flow_figures.py", "--slow", CASES / "flow_timing_slow.log",
                        "--fast", CASES / "flow_timing_fast.log",
                        "--route", CASES / "flow_route_clean.json", "--drc", CASES / "flow_drc_clean.lyrdb")
    assert result.status == 0
    assert result.figures["violations"] == 0
    assert result.figures["slack_slow_ns"] == pytest.approx(0.4521)


# BROKEN REPORTS
@pytest.mark.parametrize("changes, message", [
    ({"slow": "flow_timing_fast.log"}, "corner slow"),
    ({"slow": "flow_timing_garbled.log"}, "unreadable line"),
    ({"slow": "flow_timing_no_hold.log"}, "worst slack min"),
    ({"slow": "flow_timing_unconstrained.log"}, "no path is constrained"),
    ({"slow": "empty.dat"}, "empty"),
    ({"fast": "missing.log"}, "cannot read"),
    ({"route": "flow_route_garbled.json"}, "not JSON"),
    ({"route": "flow_route_no_antenna.json"}, "antenna"),
    ({"route": "empty.dat"}, "not JSON"),
    ({"drc": "flow_drc_garbled.lyrdb"}, "not a KLayout report database"),
    ({"drc": "flow_drc_no_rules.lyrdb"}, "no rule"),
    ({"drc": "empty.dat"}, "not a KLayout report database"),
])
def test_broken_report_fails(changes, message):
    arguments = {"slow": "flow_timing_slow.log", "fast": "flow_timing_fast.log",
                 "route": "flow_route_clean.json", "drc": "flow_drc_clean.lyrdb"}
    arguments.update(changes)
    result = run_script("flow_figures.py", *[item for key, value in arguments.items()
                                              for item in (f"--{key}", CASES / value)])
    assert result.failed()
    assert message in result.stderr

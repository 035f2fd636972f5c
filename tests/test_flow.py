# ----------------------------------------------------------------------------
# test_flow.py: sequencer flow reports and bench
# ----------------------------------------------------------------------------

import pytest

from klovan import flow

# Reports in the form of flow/timing.tcl and of the router's metrics, with
# figures chosen so that a swapped corner, check or sign shows
TIMING_MET = """\
setup_slow = 399.6518
hold_slow = 0.2706
setup_fast = 399.8682
hold_fast = 0.1142
cells = 162
area = 2834.1
"""

TIMING_NEGATIVE = """\
setup_slow = -0.3125
hold_slow = 0.0625
setup_fast = 1.5000
hold_fast = -0.0450
cells = 40
area = 512.5
"""

ROUTE_CLEAN = """\
{
    "detailedroute__route__drc_errors__iter:0": 74,
    "detailedroute__route__drc_errors__iter:1": 5,
    "detailedroute__route__drc_errors__iter:2": 0,
    "detailedroute__route__drc_errors": 0,
    "detailedroute__antenna__violating__nets": 0
}
"""

ROUTE_VIOLATIONS = """\
{
    "detailedroute__route__drc_errors__iter:0": 74,
    "detailedroute__route__drc_errors__iter:1": 12,
    "detailedroute__route__drc_errors": 3,
    "detailedroute__antenna__violating__nets": 0
}
"""

# stand-ins for flow/run.sh
FLOW_PASSES = 'echo "stand-in flow: done"\n'
FLOW_FAILS = 'echo "stand-in flow: routing stopped"\nexit 3\n'


def work_folder(tmp_path, timing=TIMING_MET, route=ROUTE_CLEAN, layout=True):
    """A finished run's folder, holding the given reports."""
    work = tmp_path / "work"
    for text, target in ((timing, flow.TIMING), (route, flow.ROUTE)):
        if text is not None:
            (work / target).parent.mkdir(parents=True, exist_ok=True)
            (work / target).write_text(text)
    if layout:
        (work / flow.LAYOUT).parent.mkdir(parents=True, exist_ok=True)
        (work / flow.LAYOUT).write_bytes(b"")
    return work


def stand_in(tmp_path, monkeypatch, text):
    script = tmp_path / "run.sh"
    script.write_text(text)
    monkeypatch.setattr(flow, "SCRIPT", script)


# ----------------------------------------------------------------------------
# Timing report
# ----------------------------------------------------------------------------

def test_met_slacks_read():
    values = flow.timing(TIMING_MET)
    assert values["setup_slow"] == pytest.approx(399.6518)
    assert values["hold_slow"] == pytest.approx(0.2706)
    assert values["setup_fast"] == pytest.approx(399.8682)
    assert values["hold_fast"] == pytest.approx(0.1142)
    assert values["cells"] == 162
    assert values["area"] == pytest.approx(2834.1)


def test_negative_slacks_keep_their_sign():
    values = flow.timing(TIMING_NEGATIVE)
    assert values["setup_slow"] == pytest.approx(-0.3125)
    assert values["hold_fast"] == pytest.approx(-0.0450)
    assert values["hold_slow"] == pytest.approx(0.0625)


def test_setup_from_slow_and_hold_from_fast():
    values = flow.figures(flow.timing(TIMING_NEGATIVE), 0)
    assert values["setup_slack_ns"] == pytest.approx(-0.3125)
    assert values["hold_slack_ns"] == pytest.approx(-0.0450)
    assert values["setup_slack_fast_ns"] == pytest.approx(1.5)
    assert values["hold_slack_slow_ns"] == pytest.approx(0.0625)
    assert values["cells"] == 40
    assert values["area_um2"] == pytest.approx(512.5)


@pytest.mark.parametrize("text", [
    TIMING_MET.replace("setup_fast = ", "setup_fast: "),
    TIMING_MET.replace("hold_fast = 0.1142", "hold_fast = 1e+30"),
    TIMING_MET[:TIMING_MET.index("hold_fast")],
    TIMING_MET.replace("\n", " "),
    "",
], ids=["garbled", "unconstrained", "truncated", "one_line", "empty"])
def test_bad_timing_report_fails(text):
    with pytest.raises(flow.FlowError):
        flow.timing(text)


@pytest.mark.parametrize("old, new", [
    ("hold_fast = 0.1142", "hold_fast = nan"),
    ("hold_fast = 0.1142", "hold_fast = inf"),
    ("hold_fast = 0.1142", "hold_fast = 0.11x"),
    ("hold_fast = 0.1142", "hold_fast = -1e+30"),
    ("cells = 162", "cells = 162.5"),
    ("cells = 162", "cells = 0"),
    ("area = 2834.1", "area = 0.0"),
    ("setup_slow", "setup_typ"),
    ("hold_slow = 0.2706", "hold_slow = 0.2706\nhold_slow = 0.3"),
])
def test_wrong_timing_value_fails(old, new):
    assert old in TIMING_MET
    with pytest.raises(flow.FlowError):
        flow.timing(TIMING_MET.replace(old, new))


# ----------------------------------------------------------------------------
# Router metrics
# ----------------------------------------------------------------------------

def test_clean_route_reads_zero():
    assert flow.route_violations(ROUTE_CLEAN) == 0


def test_route_violations_counted():
    assert flow.route_violations(ROUTE_VIOLATIONS) == 3


@pytest.mark.parametrize("text", [
    ROUTE_CLEAN.replace('"detailedroute__route__drc_errors": 0,\n', ""),
    ROUTE_CLEAN[:ROUTE_CLEAN.index(": 0,")],
    "[0]",
    "",
], ids=["no_count", "truncated", "list", "empty"])
def test_bad_route_metrics_fail(text):
    with pytest.raises(flow.FlowError):
        flow.route_violations(text)


@pytest.mark.parametrize("value", ["-1", "2.5", "true", "null", '"0"'])
def test_route_count_not_a_count_fails(value):
    with pytest.raises(flow.FlowError):
        flow.route_violations('{"detailedroute__route__drc_errors": %s}' % value)


# ----------------------------------------------------------------------------
# Work folder and bench
# ----------------------------------------------------------------------------

def test_collect_reads_both_reports(tmp_path):
    values = flow.collect(work_folder(tmp_path, route=ROUTE_VIOLATIONS))
    assert values["setup_slack_ns"] == pytest.approx(399.6518)
    assert values["hold_slack_ns"] == pytest.approx(0.1142)
    assert values["route_violations"] == 3


@pytest.mark.parametrize("missing", [{"timing": None}, {"route": None}, {"layout": False}])
def test_collect_without_a_report_fails(tmp_path, missing):
    with pytest.raises(flow.FlowError):
        flow.collect(work_folder(tmp_path, **missing))


def test_bench_prints_the_figures(tmp_path, monkeypatch, capsys):
    work = work_folder(tmp_path)
    stand_in(tmp_path, monkeypatch, FLOW_PASSES)
    monkeypatch.setenv("SIGNOFF_DIR", str(work))
    assert flow.main(["flow"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == [
        "setup_slack_ns = 399.6518",
        "hold_slack_ns = 0.1142",
        "route_violations = 0",
        "setup_slack_fast_ns = 399.8682",
        "hold_slack_slow_ns = 0.2706",
        "cells = 162",
        "area_um2 = 2834.1000",
    ]
    assert "stand-in flow: done" in (work / flow.LOG).read_text()


def test_failed_flow_fails_the_bench(tmp_path, monkeypatch, capsys):
    work = work_folder(tmp_path)
    stand_in(tmp_path, monkeypatch, FLOW_FAILS)
    monkeypatch.setenv("SIGNOFF_DIR", str(work))
    assert flow.main(["flow"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "exit 3" in captured.err and "routing stopped" in captured.err


def test_bench_without_reports_fails(tmp_path, monkeypatch, capsys):
    work = work_folder(tmp_path, timing=None)
    stand_in(tmp_path, monkeypatch, FLOW_PASSES)
    monkeypatch.setenv("SIGNOFF_DIR", str(work))
    assert flow.main(["flow"]) == 1
    assert capsys.readouterr().out == ""

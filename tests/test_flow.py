"""The flow's reading of its post-route timing report."""
import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "flow" / "flow.py"
spec = importlib.util.spec_from_file_location("pa_ctrl_flow", SCRIPT)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def test_routed_report(cases):
    figures = flow.read_report(cases / "timing_routed.rpt")
    assert figures["route_violations"] == 0
    assert figures["setup_slack_ns_slow"] == pytest.approx(11.360198)
    assert figures["setup_slack_ns_fast"] == pytest.approx(11.733304)
    assert figures["setup_slack_ns"] == pytest.approx(11.360198)
    assert figures["hold_slack_ns_slow"] == pytest.approx(0.414745)
    assert figures["hold_slack_ns"] == pytest.approx(0.171824)


def test_violations_add_up(cases):
    assert flow.read_report(cases / "timing_violations.rpt")["route_violations"] == 4


@pytest.mark.parametrize("case, message", [
    ("timing_absent.rpt", "no report"),
    ("empty.txt", "no end marker"),
    ("timing_truncated.rpt", "no end marker"),
    ("timing_garbled.rpt", "cannot read"),
    ("timing_unconstrained.rpt", "unconstrained path RANGE to ON1"),
    ("timing_no_hold.rpt", "no constrained hold path"),
    ("timing_output_unreached.rpt", "through ON0"),
    ("timing_no_drc.rpt", "no drc markers"),
])
def test_bad_report_fails(cases, case, message):
    with pytest.raises(flow.ReportError, match=message):
        flow.read_report(cases / case)

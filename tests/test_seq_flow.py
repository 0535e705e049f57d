"""Known-answer tests of flow/flow.py's readers: the detailed router's report and log, and
the timing script's output."""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "flow"))
import flow  # noqa: E402

# Two violations as the detailed router writes them in its report.
REPORT_2 = """\
violation type: Short
\tsrcs: net12 net14
\tbbox = ( 20.1, 30.2 ) - ( 20.3, 30.4 ) on Layer met1
violation type: Metal Spacing
\tsrcs: _23_ PIN/tclk
\tbbox = ( 5.0, 6.0 ) - ( 5.1, 6.2 ) on Layer met2
"""


def log(*counts):
    return "".join("[INFO DRT-0199]   Number of violations = %d.\n" % n for n in counts)


def test_route_counts_the_report():
    assert flow.count_route_violations(REPORT_2, log(9, 4, 2)) == 2
    assert flow.count_route_violations("", log(3, 1, 0)) == 0


def test_route_takes_the_logs_last_count():
    # The same counts in the other order: the last iteration's count is the router's.
    with pytest.raises(flow.FlowError):
        flow.count_route_violations(REPORT_2, log(2, 4, 9))
    with pytest.raises(flow.FlowError):
        flow.count_route_violations("", log(0, 1))


@pytest.mark.parametrize("report, text", [
    (None, log(0)),                                  # report missing
    ("", None),                                      # log missing
    ("", "routing done\n"),                          # log without a count
    ("something else\n", log(0)),                    # unread line in the report
    (REPORT_2, log(0)),                              # report and log disagree
])
def test_route_missing_or_garbled_fails(report, text):
    with pytest.raises(flow.FlowError):
        flow.count_route_violations(report, text)


STA = """\
Startpoint: run (rising edge-triggered flip-flop clocked by tclk)
seq_flow_endpoints 20
seq_flow_setup_ns 29.5297
seq_flow_hold_ns 0.3021
"""


def test_sta_known_answer():
    assert flow.read_sta(STA) == (29.5297, 0.3021)


def test_sta_order_and_sign():
    text = "seq_flow_hold_ns -0.125\nseq_flow_setup_ns 3.5\nseq_flow_endpoints 4\n"
    assert flow.read_sta(text) == (3.5, -0.125)
    text = "seq_flow_hold_ns 3.5\nseq_flow_setup_ns -0.125\nseq_flow_endpoints 4\n"
    assert flow.read_sta(text) == (-0.125, 3.5)


@pytest.mark.parametrize("text", [
    "",
    STA.replace("seq_flow_hold_ns 0.3021\n", ""),                     # a slack missing
    STA + "seq_flow_setup_ns 1.0\n",                                  # twice
    STA.replace("0.3021", "nan?"),                                    # not a number
    STA.replace("29.5297", "1e+30"),                                  # unconstrained
    STA.replace("20", "0"),                                           # no endpoint
    "Warning: There is 1 input port missing set_input_delay.\n" + STA,
    "Warning: There are 2 unclocked register/latch pins.\n" + STA,
])
def test_sta_missing_or_garbled_fails(text):
    with pytest.raises(flow.FlowError):
        flow.read_sta(text)

import pytest

from dolmen import flow_report
from dolmen.flow_report import ReportError

HEADER = """
                                      Required    Actual
Endpoint                                 Delay     Delay     Slack
------------------------------------------------------------------
"""


def group(check, name, endpoint, required, actual):
    slack = required - actual if check == "max_delay/setup" else actual - required
    mark = "VIOLATED" if slack < 0 else "MET"
    return (f"{check} group {name}\n{HEADER}"
            f"{endpoint} (sg13g2_dfrbpq_1) {required:10.4f} {actual:9.4f} {slack:9.4f} ({mark})\n\n")


def corner(name, setup_clk, setup_async, hold_clk, hold_async):
    # each slack is built from a required time and an actual delay
    return (f"corner {name}\n"
            + group("max_delay/setup", "asynchronous", "count[1]$_DFF_PN0_/RESET_B", 952.0, 952.0 - setup_async)
            + group("max_delay/setup", "clk", "dout[13]$_DFFE_PN0P_/D", 952.5, 952.5 - setup_clk)
            + group("min_delay/hold", "asynchronous", "dout[16]$_DFFE_PN0P_/RESET_B", 0.2, 0.2 + hold_async)
            + group("min_delay/hold", "clk", "slicing_q$_DFF_PN0_/D", 0.3, 0.3 + hold_clk))


TAIL = """electrical
max fanout

Pin                                   Limit Fanout  Slack
---------------------------------------------------------
clkbuf_0_clk/X                            8     16     -8 (VIOLATED)

antenna
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 4 pin violations.
"""

DRC = """violation type: Short
\tsrcs: net12 net40
\tbbox = ( 20.1, 30.2 ) - ( 20.5, 30.6 ) on Layer Metal2
violation type: Metal3.b
\tsrcs: net7
\tbbox = ( 1.0, 2.0 ) - ( 1.2, 2.1 ) on Layer Metal3
"""


def report(first="slow", second="fast"):
    slow = corner("slow", 431.8473, 761.2, 0.2973, 0.3484)
    fast = corner("fast", 434.489, 760.9, 0.1204, 0.1322)
    text = {"slow": slow, "fast": fast}
    return text[first] + text[second] + TAIL


def write(tmp_path, timing, drc=DRC):
    (tmp_path / flow_report.TIMING_REPORT).write_text(timing)
    path = tmp_path / flow_report.DRC_REPORT
    path.parent.mkdir(parents=True)
    path.write_text(drc)
    return tmp_path


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_over_corners_and_groups(order):
    found = flow_report.slacks(report(*order))
    assert found["slow"] == {"setup": pytest.approx(431.8473), "hold": pytest.approx(0.2973)}
    assert found["fast"]["hold"] == pytest.approx(0.1204)
    assert flow_report.worst(found, "setup") == pytest.approx(431.8473)
    assert flow_report.worst(found, "hold") == pytest.approx(0.1204)


def test_worst_group_within_a_corner_in_either_order():
    # the asynchronous group holds the worst hold slack here
    text = corner("slow", 400.0, 761.0, 0.5, 0.25) + corner("fast", 410.0, 700.0, 0.3, 0.6)
    assert flow_report.slacks(text)["slow"]["hold"] == pytest.approx(0.25)
    assert flow_report.slacks(text)["fast"]["setup"] == pytest.approx(410.0)


def test_negative_slack_keeps_its_sign():
    text = corner("slow", -1.25, 700.0, 0.3, 0.4) + corner("fast", 5.0, 700.0, -0.05, 0.4)
    found = flow_report.slacks(text)
    assert flow_report.worst(found, "setup") == pytest.approx(-1.25)
    assert flow_report.worst(found, "hold") == pytest.approx(-0.05)


def test_figures_known_answer(tmp_path):
    result = flow_report.figures(write(tmp_path, report()))
    # two DRC markers, three antenna nets, one fanout violator
    assert result["route_drc"] == 2
    assert result["antenna_nets"] == 3
    assert result["electrical_violations"] == 1
    assert result["violations"] == 6
    assert result["setup_slack_ns"] == pytest.approx(431.8473)
    assert result["hold_slack_ns"] == pytest.approx(0.1204)


def test_clean_layout_has_no_violations(tmp_path):
    timing = report().split("electrical")[0] + "electrical\nantenna\n[INFO ANT-0002] Found 0 net violations.\n"
    result = flow_report.figures(write(tmp_path, timing, drc=""))
    assert result["violations"] == 0


def test_missing_reports_fail(tmp_path):
    with pytest.raises(ReportError):
        flow_report.figures(tmp_path)
    (tmp_path / flow_report.TIMING_REPORT).write_text(report())
    with pytest.raises(ReportError):
        flow_report.figures(tmp_path)


def test_missing_corner_fails():
    with pytest.raises(ReportError, match="fast"):
        flow_report.slacks(corner("slow", 400.0, 700.0, 0.3, 0.4))


def test_missing_hold_fails():
    text = report().replace("min_delay/hold", "min_delay/removed")
    with pytest.raises(ReportError, match="hold"):
        flow_report.slacks(text)


def test_garbled_slack_fails():
    # slack no longer equals required minus actual
    text = report().replace("431.8473 (MET)", "31.8473 (MET)")
    with pytest.raises(ReportError, match="columns"):
        flow_report.slacks(text)


def test_mark_against_sign_fails():
    text = report().replace("431.8473 (MET)", "431.8473 (VIOLATED)")
    with pytest.raises(ReportError, match="marked"):
        flow_report.slacks(text)


def test_group_without_endpoint_fails():
    text = report().replace("dout[13]$_DFFE_PN0P_/D (sg13g2_dfrbpq_1)", "No paths found.")
    with pytest.raises(ReportError):
        flow_report.slacks(text)


def test_garbled_drc_report_fails():
    with pytest.raises(ReportError):
        flow_report.drc_markers("[ERROR DRT-0001] something else\n")
    assert flow_report.drc_markers(DRC) == 2


def test_missing_antenna_count_fails():
    with pytest.raises(ReportError):
        flow_report.electrical(report().replace("Found 3 net violations.", "done"))
    with pytest.raises(ReportError):
        flow_report.electrical(report().split("electrical")[0])

"""Figures of the controller's routed layout, from flow/report.tcl and the router's DRC report.

    python3 -m dolmen.flow_report [WORK_FOLDER]
"""

import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
TIMING_REPORT = "signoff_timing.rpt"
DRC_REPORT = "reports/ihp-sg13g2/ctrl/base/5_route_drc.rpt"

GROUP = re.compile(r"^(max_delay/setup|min_delay/hold) group (\S+)\s*$")
ENDPOINT = re.compile(
    r"^(\S.*?)\s+(-?\d+(?:\.\d+)?)\s+(-?\d+(?:\.\d+)?)\s+(-?\d+(?:\.\d+)?)\s+\((MET|VIOLATED)\)\s*$")
ANTENNA = re.compile(r"Found (\d+) net violations")


class ReportError(Exception):
    pass


def _check_endpoint(match, check):
    required, actual, slack = (float(match.group(index)) for index in (2, 3, 4))
    expected = required - actual if check == "setup" else actual - required
    # report_checks rounds each column to 4 digits
    if abs(expected - slack) > 2e-4:
        raise ReportError(f"slack {slack} of {match.group(1)} does not follow its columns")
    if (slack < 0) != (match.group(5) == "VIOLATED"):
        raise ReportError(f"slack {slack} of {match.group(1)} is marked {match.group(5)}")
    return slack


def slacks(text):
    """Worst setup and hold slack of each corner: {corner: {"setup": ns, "hold": ns}}."""
    found = {}
    corner = check = None
    for line in text.splitlines():
        if line.startswith("corner "):
            corner = line.split()[1]
            if corner in found:
                raise ReportError(f"corner {corner} reported twice")
            found[corner] = {}
            check = None
            continue
        group = GROUP.match(line)
        if group:
            if corner is None:
                raise ReportError("a path group comes before any corner")
            if check is not None:
                raise ReportError(f"group before {line.strip()!r} has no endpoint")
            check = "setup" if group.group(1).startswith("max") else "hold"
            continue
        if check is None:
            continue
        if "No paths" in line:
            raise ReportError(f"corner {corner} has a path group with no paths")
        endpoint = ENDPOINT.match(line)
        if endpoint:
            slack = _check_endpoint(endpoint, check)
            worst = found[corner].get(check)
            found[corner][check] = slack if worst is None else min(worst, slack)
            check = None
    if check is not None:
        raise ReportError("the last path group has no endpoint")

    for name in CORNERS:
        for kind in ("setup", "hold"):
            if kind not in found.get(name, {}):
                raise ReportError(f"no {kind} slack at corner {name}")
    return found


def worst(found, kind):
    return min(found[name][kind] for name in CORNERS)


def electrical(text):
    """Slew, capacitance and fanout violators, and antenna nets, from the same report."""
    lines = [line.strip() for line in text.splitlines()]
    if "electrical" not in lines or "antenna" not in lines[lines.index("electrical"):]:
        raise ReportError("the electrical or antenna section is missing")
    start = lines.index("electrical")
    end = start + lines[start:].index("antenna")
    violators = sum("(VIOLATED)" in line for line in lines[start:end])
    antenna = ANTENNA.search("\n".join(lines[end:]))
    if not antenna:
        raise ReportError("the antenna check printed no count")
    return violators, int(antenna.group(1))


def drc_markers(text):
    """Markers left by the detailed router; its report is empty when there are none."""
    if not text.strip():
        return 0
    count = len(re.findall(r"^\s*violation type:", text, flags=re.MULTILINE))
    if count == 0:
        raise ReportError("the DRC report holds no violation that can be read")
    return count


def figures(work):
    work = Path(work)
    try:
        timing = (work / TIMING_REPORT).read_text()
        drc = (work / DRC_REPORT).read_text()
    except OSError as error:
        raise ReportError(str(error)) from None
    found = slacks(timing)
    violators, antenna = electrical(timing)
    markers = drc_markers(drc)
    result = {
        "violations": markers + antenna + violators,
        "setup_slack_ns": worst(found, "setup"),
        "hold_slack_ns": worst(found, "hold"),
        "route_drc": markers,
        "antenna_nets": antenna,
        "electrical_violations": violators,
    }
    for name in CORNERS:
        result[f"setup_slack_{name}_ns"] = found[name]["setup"]
        result[f"hold_slack_{name}_ns"] = found[name]["hold"]
    return result


def main(argv):
    work = argv[1] if len(argv) > 1 else "build/ctrl_flow"
    try:
        result = figures(work)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

import math
import re
import sys
from pathlib import Path


class FlowReportError(ValueError):
    pass


DRC_LINES = (
    re.compile(r"violation type: \S.*"),
    re.compile(r"\tsrcs:( \S+)*"),
    re.compile(r"\tbbox = \( *-?[\d.]+, *-?[\d.]+ *\) - \( *-?[\d.]+, *-?[\d.]+ *\) on Layer \S+"),
)
ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\] +Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
SLACK = re.compile(r"(setup|hold)_slack_ns = (-?\d+(?:\.\d+)?)")
UNTIMED_NS = 1e6


def drc_violations(report):
    """Violations in the detailed router's DRC report, every line read."""
    count = 0
    for number, line in enumerate(report.splitlines(), 1):
        if not line.strip():
            continue
        if not any(form.fullmatch(line) for form in DRC_LINES):
            raise FlowReportError(f"DRC report line {number} is not understood: {line!r}")
        if line.startswith("violation type:"):
            count += 1
    return count


def last_count(pattern, log, what):
    found = pattern.findall(log)
    if not found:
        raise FlowReportError(f"the route log has no {what}")
    return int(found[-1])


def routing_violations(drc_report, antenna_report, route_log):
    """DRC violations from the router's report and antenna nets from its final check.

    The report's count must agree with the router's own last count, and an antenna report must be
    empty exactly when no net violates.
    """
    drc = drc_violations(drc_report)
    logged = last_count(ROUTE_VIOLATIONS, route_log, "count of violations")
    if drc != logged:
        raise FlowReportError(f"the DRC report holds {drc} violations and the route log {logged}")
    antenna = last_count(ANTENNA_NETS, route_log, "antenna check")
    if (antenna == 0) != (not antenna_report.strip()):
        raise FlowReportError(f"the antenna report does not match the {antenna} net violations logged")
    return drc, antenna


def slacks(log, corner):
    """Worst setup and hold slack printed by one timing session."""
    found = {}
    for line in log.splitlines():
        if not line.startswith(("setup_slack", "hold_slack")):
            continue
        match = SLACK.fullmatch(line.strip())
        if not match:
            raise FlowReportError(f"{corner}: slack line is not understood: {line!r}")
        if match.group(1) in found:
            raise FlowReportError(f"{corner}: {match.group(1)} slack printed twice")
        value = float(match.group(2))
        # OpenSTA reports 1e30 where no path was timed.
        if not math.isfinite(value) or abs(value) > UNTIMED_NS:
            raise FlowReportError(f"{corner}: {match.group(1)} slack {value:g} ns means no path was timed")
        found[match.group(1)] = value
    for check in ("setup", "hold"):
        if check not in found:
            raise FlowReportError(f"{corner}: no {check} slack")
    return found


def worst(per_corner):
    """Lowest setup and hold slack over the corners, with the corner of each."""
    if not per_corner:
        raise FlowReportError("no corner was timed")
    result = {}
    for check in ("setup", "hold"):
        corner = min(per_corner, key=lambda name: per_corner[name][check])
        result[check] = (per_corner[corner][check], corner)
    return result


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowReportError(f"cannot read {path}: {error.strerror}") from error


def main(arguments):
    if len(arguments) != 3:
        print("usage: python3 -m measure.sequencer_flow WORK_HOME SLOW_STA_LOG FAST_STA_LOG", file=sys.stderr)
        return 2
    work = Path(arguments[0])
    reports = work / "reports/sky130hd/trim_sar/base"
    drc, antenna = routing_violations(read(reports / "5_route_drc.rpt"), read(reports / "drt_antennas.log"),
                                      read(work / "logs/sky130hd/trim_sar/base/5_2_route.log"))
    per_corner = {"slow": slacks(read(arguments[1]), "slow"), "fast": slacks(read(arguments[2]), "fast")}
    picked = worst(per_corner)

    for corner, found in per_corner.items():
        print(f"{corner}: setup {found['setup']:.4f} ns, hold {found['hold']:.4f} ns")
    print(f"routing_drc = {drc}")
    print(f"antenna_nets = {antenna}")
    print(f"violations = {drc + antenna}")
    for check in ("setup", "hold"):
        value, corner = picked[check]
        print(f"{check}_slack_ns = {value:.4f}")
        print(f"worst {check} at the {corner} corner")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

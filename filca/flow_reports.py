# ============================================================================
# flow_reports.py           Slack and router figures from flow reports
# ============================================================================
import re

WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
CHECK_WARNING = re.compile(r"^Warning: There (?:is|are) \d+ (unclocked|unconstrained|.*?) ", re.MULTILINE)
VIOLATION = re.compile(r"^\s*violation type:", re.MULTILINE | re.IGNORECASE)
ROUTER_TOTAL = re.compile(r"Number of violations = (\d+)")


def sta_slacks(text):
    """Worst max and min slack (ns) from an OpenSTA log of signoff_timing.tcl.

    Each must be printed exactly once and be a finite number, and the log must
    hold no error and no unclocked or unconstrained endpoint from check_setup.
    """
    if re.search(r"^Error", text, re.MULTILINE):
        raise ValueError("OpenSTA reported an error")
    found = {}
    for kind, value in WORST_SLACK.findall(text):
        if kind in found:
            raise ValueError(f"worst {kind} slack printed twice")
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"worst {kind} slack '{value}' is not a number") from None
        if number != number or abs(number) == float("inf") or abs(number) > 1e20:
            raise ValueError(f"worst {kind} slack '{value}' is not a finite slack")
        found[kind] = number
    for kind in ("max", "min"):
        if kind not in found:
            raise ValueError(f"no worst {kind} slack in the OpenSTA log")
    problems = CHECK_WARNING.findall(text)
    if problems:
        raise ValueError(f"check_setup found {', '.join(problems)} paths")
    return found


def route_violations(report, log):
    """Violations left by the detailed router.

    The count of the report's entries must equal the router's last printed
    total, and both files must be present.
    """
    if report is None:
        raise ValueError("no detailed-route DRC report")
    if log is None:
        raise ValueError("no detailed-route log")
    totals = ROUTER_TOTAL.findall(log)
    if not totals:
        raise ValueError("the detailed-route log gives no violation count")
    listed = len(VIOLATION.findall(report))
    if listed != int(totals[-1]):
        raise ValueError(f"the report lists {listed} violations and the log {totals[-1]}")
    return listed

"""Reads the sign-off figures of the decoder's flow from the stock OpenROAD flow's own
reports and logs, and prints them as signoff's figures flow.*:

  violations = N       DRC violations left by detailed routing (REPORTS/5_route_drc.rpt,
                       whose count must agree with the router's last "Number of violations"
                       in LOGS/5_2_route.log) plus the antenna checker's net violations after
                       routing (its last "Found N net violations" in that log)
  setup_slack_ns = X   the worst slack of REPORTS/6_finish.rpt's "report_checks -path_delay
                       max" section and its "worst slack max" line
  hold_slack_ns = Y    the worst slack of its "report_checks -path_delay min" section

The final report is made after extraction, with both corners loaded (LOGS/6_report.log must
read the Liberty of corner slow and of corner fast) and the 5% derate in force
(RESULTS/6_final.sdc must hold set_timing_derate -early 0.95 and -late 1.05); each path it
lists names its corner, and the worst over the paths is the worst over both corners, each
path group's worst path being listed.  Also printed: drc_violations, antenna_violations.
A missing file, a report that lacks its sections, or one whose lines do not read as above
raises (exit status 1), never a zero.

Usage: python3 flow/reports.py REPORTS LOGS RESULTS
"""

import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
DERATE = {"early": 0.95, "late": 1.05}


class ReportError(ValueError):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    return path.read_text(errors="replace")


def drc_count(rpt_text, log_text):
    """Violations in the detailed router's DRC report, checked against its log."""
    entries = len(re.findall(r"^\s*violation type:", rpt_text, re.M))
    other = [ln for ln in rpt_text.splitlines() if ln.strip()
             and not re.match(r"^\s*(violation type:|srcs:|bbox\s*=|\S+ = )", ln)]
    if entries == 0 and other:
        raise ReportError("the DRC report holds lines that are not violations")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log_text)
    if not counts:
        raise ReportError("the routing log has no final count of violations")
    if int(counts[-1]) != entries:
        raise ReportError(f"the DRC report lists {entries} violations, the router's log "
                          f"{counts[-1]}")
    return entries


def antenna_count(log_text):
    """Net violations of the antenna checker's last run after detailed routing."""
    found = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log_text)
    if not found:
        raise ReportError("the routing log has no antenna check")
    return int(found[-1])


def section(text, title):
    """The body of the report section whose header line is 'finish TITLE'."""
    m = re.search(r"^finish " + re.escape(title) + r"\s*\n-+\n(.*?)(?=^={10,}|\Z)", text, re.M | re.S)
    if not m:
        raise ReportError(f"the final report has no section '{title}'")
    return m.group(1)


def path_slacks(body, title):
    """The slack of every path listed in a report_checks section, each with its corner."""
    starts = len(re.findall(r"^Startpoint:", body, re.M))
    corners = re.findall(r"^Corner: (\S+)", body, re.M)
    slacks = re.findall(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$", body, re.M)
    if starts == 0:
        raise ReportError(f"'{title}' lists no path")
    if len(slacks) != starts or len(corners) != starts:
        raise ReportError(f"'{title}': {starts} paths, {len(slacks)} slacks, {len(corners)} corners")
    bad = [c for c in corners if c not in CORNERS]
    if bad:
        raise ReportError(f"'{title}': a path at corner '{bad[0]}', not one of {CORNERS}")
    out = []
    for value, verdict in slacks:
        try:
            v = float(value)
        except ValueError:
            raise ReportError(f"'{title}': slack '{value}' is not a number") from None
        if (v < 0) != (verdict == "VIOLATED"):
            raise ReportError(f"'{title}': slack {v} marked {verdict}")
        out.append(v)
    return out


def worst_slack_line(text):
    body = section(text, "report_worst_slack")
    m = re.search(r"^worst slack max (\S+)\s*$", body, re.M)
    if not m:
        raise ReportError("the final report's report_worst_slack has no 'worst slack max'")
    try:
        return float(m.group(1))
    except ValueError:
        raise ReportError(f"worst slack max '{m.group(1)}' is not a number") from None


def check_corners(log_text):
    for corner in CORNERS:
        if not re.search(r"^read_liberty -corner " + corner + r" \S+\.lib\s*$", log_text, re.M):
            raise ReportError(f"the final report's log loads no Liberty of corner {corner}")


def check_derate(sdc_text):
    for kind, value in DERATE.items():
        found = re.findall(r"^set_timing_derate -" + kind + r" (\S+)\s*$", sdc_text, re.M)
        if not found or abs(float(found[-1]) - value) > 1e-9:
            raise ReportError(f"the final SDC has no set_timing_derate -{kind} {value}")


def figures(reports, logs, results):
    reports, logs, results = Path(reports), Path(logs), Path(results)
    route_log = read(logs / "5_2_route.log")
    drc = drc_count(read(reports / "5_route_drc.rpt"), route_log)
    read(reports / "drt_antennas.log")  # the post-route antenna check wrote its report
    antenna = antenna_count(route_log)
    check_corners(read(logs / "6_report.log"))
    check_derate(read(results / "6_final.sdc"))
    final = read(reports / "6_finish.rpt")
    setup = min(path_slacks(section(final, "report_checks -path_delay max"), "max")
                + [worst_slack_line(final)])
    hold = min(path_slacks(section(final, "report_checks -path_delay min"), "min"))
    return {"violations": drc + antenna, "drc_violations": drc, "antenna_violations": antenna,
            "setup_slack_ns": setup, "hold_slack_ns": hold}


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    try:
        f = figures(*argv)
    except ReportError as e:
        sys.exit(f"flow: {e}")
    for name in ("violations", "drc_violations", "antenna_violations"):
        print(f"{name} = {f[name]}")
    for name in ("setup_slack_ns", "hold_slack_ns"):
        print(f"{name} = {f[name]:.3f}")


if __name__ == "__main__":
    main(sys.argv[1:])

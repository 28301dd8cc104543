"""Known answers and bad inputs for flow/reports.py, the reader of the decoder's flow reports.

Cases (hand-written, in the stock flow's formats; each folder's README gives its answer):
  flow_known     no violation; setup 60.72 ns, hold 0.56 ns, each the second of two paths
  flow_violated  2 DRC and 3 antenna violations; setup -1.25 ns, hold -0.10 ns
The tests copy a case and change one thing: the paths' order, a missing file, a garbled line.
"""

import importlib.util
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
_spec = importlib.util.spec_from_file_location("flow_reports", ROOT / "flow" / "reports.py")
reports = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(reports)

FILES = ["5_route_drc.rpt", "drt_antennas.log", "5_2_route.log", "6_report.log", "6_final.sdc",
         "6_finish.rpt"]


def figures(folder):
    return reports.figures(folder, folder, folder)


def copy(case, tmp_path):
    dst = tmp_path / case
    shutil.copytree(CASES / case, dst)
    return dst


def edit(folder, name, old, new, count=1):
    path = folder / name
    text = path.read_text()
    assert text.count(old) >= count, old
    path.write_text(text.replace(old, new, count))


def reverse_paths(text, title):
    """The section's paths in the opposite order."""
    head = f"finish {title}\n"
    start = text.index(head)
    body_start = text.index("Startpoint:", start)
    end = text.index("==========", body_start)
    body = text[body_start:end]
    paths = re.split(r"(?=^Startpoint:)", body, flags=re.M)
    paths = [p.rstrip("\n") + "\n\n\n" for p in paths if p.strip()]
    return text[:body_start] + "".join(reversed(paths)) + text[end:]


def test_known_answer():
    f = figures(CASES / "flow_known")
    assert f["violations"] == 0 and f["drc_violations"] == 0 and f["antenna_violations"] == 0
    assert f["setup_slack_ns"] == pytest.approx(60.72, abs=1e-9)
    assert f["hold_slack_ns"] == pytest.approx(0.56, abs=1e-9)


def test_violated_known_answer():
    f = figures(CASES / "flow_violated")
    assert (f["drc_violations"], f["antenna_violations"], f["violations"]) == (2, 3, 5)
    assert f["setup_slack_ns"] == pytest.approx(-1.25, abs=1e-9)
    assert f["hold_slack_ns"] == pytest.approx(-0.10, abs=1e-9)


@pytest.mark.parametrize("case,setup,hold", [("flow_known", 60.72, 0.56),
                                             ("flow_violated", -1.25, -0.10)])
def test_worst_in_both_orders(case, setup, hold, tmp_path):
    d = copy(case, tmp_path)
    rpt = d / "6_finish.rpt"
    text = rpt.read_text()
    for title in ("report_checks -path_delay max", "report_checks -path_delay min"):
        text = reverse_paths(text, title)
    assert text != (CASES / case / "6_finish.rpt").read_text()
    rpt.write_text(text)
    f = figures(d)
    assert f["setup_slack_ns"] == pytest.approx(setup, abs=1e-9)
    assert f["hold_slack_ns"] == pytest.approx(hold, abs=1e-9)


def test_worst_slack_line_counts(tmp_path):
    d = copy("flow_known", tmp_path)
    edit(d, "6_finish.rpt", "worst slack max 60.72", "worst slack max -3.00")
    assert figures(d)["setup_slack_ns"] == pytest.approx(-3.0, abs=1e-9)


@pytest.mark.parametrize("name", FILES)
def test_missing_file_fails(name, tmp_path):
    d = copy("flow_known", tmp_path)
    (d / name).unlink()
    with pytest.raises(reports.ReportError, match="missing"):
        figures(d)


GARBLED = [
    ("6_finish.rpt", "                                 60.72   slack (MET)\n", ""),       # path cut
    ("6_finish.rpt", "60.72   slack (MET)", "6O.72   slack (MET)"),                      # not a number
    ("6_finish.rpt", "0.56   slack (MET)", "-0.56   slack (MET)"),                       # sign and verdict
    ("6_finish.rpt", "Corner: fast\n", ""),                                              # no corner
    ("6_finish.rpt", "Corner: fast", "Corner: typical"),                                 # another corner
    ("6_finish.rpt", "finish report_checks -path_delay min", "finish report_checks min"),  # no section
    ("6_finish.rpt", "worst slack max 60.72", "worst slack 60.72"),
    ("5_2_route.log", "Number of violations = 0.", "Number of violations = 1."),         # rpt disagrees
    ("5_2_route.log", "[INFO ANT-0002]", "[INFO ANT-0003]"),                             # no antenna check
    ("6_report.log", "read_liberty -corner fast", "read_liberty"),                       # one corner
    ("6_final.sdc", "set_timing_derate -late 1.0500", "set_timing_derate -late 1.1000"),
    ("6_final.sdc", "set_timing_derate -early 0.9500\n", ""),
]


@pytest.mark.parametrize("name,old,new", GARBLED)
def test_garbled_fails(name, old, new, tmp_path):
    d = copy("flow_known", tmp_path)
    count = 2 if old == "[INFO ANT-0002]" else 1
    edit(d, name, old, new, count)
    with pytest.raises(reports.ReportError):
        figures(d)


def test_drc_report_garbled_fails(tmp_path):
    d = copy("flow_known", tmp_path)
    (d / "5_route_drc.rpt").write_text("Segmentation fault\n")
    with pytest.raises(reports.ReportError):
        figures(d)
    d = copy("flow_violated", tmp_path / "v")
    edit(d, "5_2_route.log", "Number of violations = 2.", "Number of violations = 3.")
    with pytest.raises(reports.ReportError):
        figures(d)


def test_command_fails_on_a_missing_folder(tmp_path):
    missing = str(tmp_path / "none")
    proc = subprocess.run([sys.executable, str(ROOT / "flow" / "reports.py"), missing, missing, missing],
                          capture_output=True, text=True)
    assert proc.returncode != 0 and "missing" in proc.stderr and "=" not in proc.stdout


def test_command_prints_the_figures():
    d = str(CASES / "flow_violated")
    proc = subprocess.run([sys.executable, str(ROOT / "flow" / "reports.py"), d, d, d],
                          capture_output=True, text=True, check=True)
    assert proc.stdout.splitlines() == ["violations = 5", "drc_violations = 2",
                                        "antenna_violations = 3", "setup_slack_ns = -1.250",
                                        "hold_slack_ns = -0.100"]

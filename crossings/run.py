"""make crossings: the whole loop at the crossings of process, supply and temperature that
the sign-off's three corners leave out, and an overload run, outside the sign-off.

    python3 crossings/run.py [-j CORES] [--only loop|overload] [--corners A,B,...]
                             [--doc docs/crossings.md] [--report]

It runs, through the project's sign-off command (`signoff sim`, one ngspice thread a run,
the runs in parallel, fixed seeds):
  loop      the loop bench (benches/loop.py: benches/loop.sp, then the loop model on the
            same input with that corner's block figures) at every corner of crossings/crossings.toml, +0.4 FS DC,
            200 cycles, the first 20 discarded (as loop_dc);
  overload  benches/loop.sp at tt: 1.2 FS for the first 40 cycles, then 0.3 FS, judged
            on the last 100 cycles (nfirst = 101): the loop must come back and meet
            loop_dc's 0.5 % FS there;
and writes docs/crossings.md: the command, the date, a table of the judged figures
(loop.err_pct, loop.wrong_side_mv, loop.power_uw, loop.model_gap_pct) at each corner against the limits of
the rows that judge them in the sign-off, and every line that signoff printed about a row,
so that a failure is recorded with its reason.  Each run's folder is build/crossings/NAME.
A run that gave no figure shows "no value"; it is a failure, never a pass.  --corners runs
only the corners named; the table still lists every corner of the configuration, and a
corner left out shows "not run".  --report runs nothing and writes the document from the
runs already in build/crossings (each job's command is kept in build/crossings/NAME.cmd,
its output in NAME.log).
"""

import datetime
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "docs"))
import gen_results  # noqa: E402

CONFIG = "crossings/crossings.toml"
ROWS = (("loop_dc", "err_pct", "%FS", 0.5), ("loop_wrong_side", "wrong_side_mv", "mV", 5.0),
        ("power", "power_uw", "uW", 450.0), ("model_agreement", "model_gap_pct", "%FS", 0.5))
# The overload run has no DC input throughout: the loop bench prints no model figures for it,
# and power is judged at +0.4 FS only.
OVERLOAD_ROWS = ROWS[:2]
OVERLOAD = ["--at", "vin=0.3", "--at", "vover=1.2", "--at", "nover=40", "--at", "nfirst=101"]


def corner_names():
    data = tomllib.loads((ROOT / CONFIG).read_text())
    names = [corner["name"] for corner in data.get("corner", [])]
    if not names:
        raise SystemExit(f"error: {CONFIG} names no corner")
    return names


def start(name, corners, extra, cores):
    out = ROOT / "build" / "crossings" / name
    command = ["signoff", "sim", CONFIG, "loop", "--corner", ",".join(corners), "--samples", "0",
               "-j", str(cores), "--out", str(out.relative_to(ROOT)), *extra]
    (ROOT / "build" / "crossings").mkdir(parents=True, exist_ok=True)
    (ROOT / "build" / "crossings" / f"{name}.cmd").write_text(" ".join(command) + "\n")
    log = open(ROOT / "build" / "crossings" / f"{name}.log", "w")
    return command, subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, text=True), out


def values(out, corners):
    """{(row, corner): value} from the run's spec/values.csv, read by the README's results
    generator (a garbled line or an unknown corner is an error); a run that wrote no file
    yet gives no values, which the table shows as "no value"."""
    path = out / "spec" / "values.csv"
    if not path.is_file():
        return {}
    try:
        rows = gen_results.read_values(path, corners=set(corners))
    except gen_results.ResultsError as problem:
        raise SystemExit(f"error: {problem}") from None
    return {(row, corner): points[0][0] for row, by_corner in rows.items() for corner, points in by_corner.items()}


def table(title, corners, found, ran, rows=ROWS):
    lines = [f"### {title}", "", "| corner | " + " | ".join(f"{row} ({unit}, limit {limit:g})" for row, _, unit, limit in rows) + " | stands |",
             "|---|" + "---|" * (len(rows) + 1)]
    for corner in corners:
        if corner not in ran:
            lines.append(f"| {corner} | " + " | ".join(["not run"] * len(rows)) + " | not run |")
            continue
        cells, ok = [], True
        for row, _, _, limit in rows:
            value = found.get((row, corner))
            if value is None:
                cells.append("no value")
                ok = False
            else:
                cells.append(f"{value:.4g}")
                ok = ok and value <= limit
        lines.append(f"| {corner} | " + " | ".join(cells) + f" | {'met' if ok else 'FAILED'} |")
    return lines


def main(argv):
    args = list(argv[1:])
    cores, only, doc = 6, None, ROOT / "docs" / "crossings.md"
    if "-j" in args:
        cores = int(args.pop(args.index("-j") + 1)); args.remove("-j")
    if "--only" in args:
        only = args.pop(args.index("--only") + 1); args.remove("--only")
    chosen, report = None, "--report" in args
    if report:
        args.remove("--report")
    if "--corners" in args:
        chosen = args.pop(args.index("--corners") + 1).split(","); args.remove("--corners")
    if "--doc" in args:
        doc = Path(args.pop(args.index("--doc") + 1)); args.remove("--doc")
    corners = corner_names()
    if chosen and not set(chosen) <= set(corners):
        raise SystemExit(f"error: not corners of {CONFIG}: {sorted(set(chosen) - set(corners))}")
    ran = chosen or corners
    date = datetime.date.today().isoformat()
    jobs = []
    if only in (None, "loop"):
        jobs.append(("loop", "The loop at the crossings, +0.4 FS DC", ran, ["--at", "vin=0.4"]))
    if only in (None, "overload"):
        jobs.append(("overload", "Overload at tt: 1.2 FS for 40 cycles, then 0.3 FS, judged on cycles 101-200",
                     ["tt"], OVERLOAD))
    lines = ["# ADAMOD at the crossings", "",
             "Written by crossings/run.py (`make crossings`) from the runs below; do not edit by hand. "
             "Every figure is from the schematic, or from the extracted layout of the drawn blocks "
             "where signoff/adamod.toml gives one (the ladder and the first DAC's array), as the sign-off's are. Outside the "
             "sign-off: CI does not run these. A failure stays in this table with its reason.", ""]
    # Both jobs run at once; the overload job takes one core of the given ones.
    if report:
        folder = ROOT / "build" / "crossings"
        started = []
        for name, title, which, _ in jobs:
            cmd = (folder / f"{name}.cmd").read_text().split() if (folder / f"{name}.cmd").is_file() else ["(no", "record)"]
            if name == "loop" and "--corner" in cmd:
                which = cmd[cmd.index("--corner") + 1].split(",")
            started.append((name, title, which, cmd, None, folder / name))
    else:
        started = [(name, title, which, *start(name, which, extra, 1 if name == "overload" else max(1, cores - 1)))
                   for name, title, which, extra in jobs]
    status = 0
    for name, title, which, command, process, out in started:
        returncode = process.wait() if process else "not recorded: written by --report"
        found = values(out, corners + ["tt"])
        lines += table(title, corners if name == "loop" else which, found, which,
                       ROWS if name == "loop" else OVERLOAD_ROWS)
        printed = (ROOT / "build" / "crossings" / f"{name}.log").read_text(errors="replace")
        lines += ["", f"Run {date}: `{' '.join(command)}` (exit {returncode}). What signoff printed of the rows:", "", "```"]
        lines += [line for line in printed.splitlines() if line.startswith(("row ", "loop "))] or ["(nothing: see build/crossings/" + name + ".log)"]
        lines += ["```", ""]
        status |= returncode if isinstance(returncode, int) else 0
    doc.write_text("\n".join(lines) + "\n")
    print(f"wrote {doc}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))

"""make crossings: each block's shortest bench and the whole loop at the crossings of process,
supply and temperature that the sign-off's three corners leave out, and an overload run,
outside the sign-off.

    python3 crossings/run.py [-j CORES] [--only BENCH,BENCH,...] [--corners A,B,...]
                             [--doc docs/crossings.md] [--report]

Benches (BENCHES below, the specification's "each block's shortest bench once, at the
crossings"): ota1, ota2, startup, comparator, quant (its threshold search with V2's common mode
where OTA2 holds it, mode 0, dcm 0), dac1 (nominal, on the extracted array), int1_step,
int2_step, ladder, and the loop (benches/loop.py at +0.4 FS DC, 200 cycles, the first 20
discarded, then the loop model on the same input).  Each (bench, corner) is one job,
`signoff sim crossings/crossings.toml BENCH --corner C --samples 0 -j 1` in its own folder
build/crossings/BENCH/C, one ngspice thread; CORES jobs run at once, the longest first.  The
overload job is benches/loop.py at tt: 1.2 FS for the first 40 cycles, then 0.3 FS, judged on
the last 100 cycles (nfirst = 101): the loop must come back and meet loop_dc's 0.5 % FS there.

docs/crossings.md gets one table a bench: for every row of the sign-off configuration whose
figure that bench prints at the job's points (a row at mode = 1, the quantizer's staircase, is
not judged by the search at mode = 0, nor the loop's rows at -0.7 and +0.004 FS by the run at
+0.4 FS; signoff's own judgement, read from each job's spec/values.csv), the
worst value at each corner against the row's limits, and for dac1 the drawn array's own rows
(signoff/dac1_array.toml), whose figures are read from the run's log since the crossings
configuration includes only signoff/adamod.toml; then every line that signoff printed about a
row, so that a failure is recorded with its reason.  A job that gave no figure shows
"no value" and fails; a corner not run shows "not run"; neither reads as met.  --report runs
nothing and writes the document from the jobs already in build/crossings (each job's command
is kept in its folder as job.cmd, its output as job.log).
"""

import datetime
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "docs"))
import gen_results  # noqa: E402

CONFIG = "crossings/crossings.toml"
ROW_FILES = ("signoff/adamod.limits.toml", "signoff/adamod.toml")
# (bench, title, signoff sim's extra arguments), the longest first.
BENCHES = [
    ("loop", "The loop, +0.4 FS DC", ["--at", "vin=0.4"]),
    ("quant", "Quantizer thresholds: the search with V2 from OTA2 at its own common mode", ["--at", "mode=0", "--at", "dcm=0"]),
    ("comparator", "One quantizer slice on the clock: resolution of a 10 uV input", []),
    ("startup", "Bias start-up from a supply ramp", []),
    ("ladder", "The ladder (extracted) under the quantizer", []),
    ("int1_step", "One transfer of the first integrator", []),
    ("int2_step", "One transfer of the second integrator", []),
    ("ota1", "OTA1 in its integrator", []),
    ("ota2", "OTA2 in its integrator", []),
    ("dac1", "The first DAC's array (extracted, nominal)", []),
]
OVERLOAD = ("overload", "Overload at tt: 1.2 FS for 40 cycles, then 0.3 FS, judged on cycles 101-200",
            ["--at", "vin=0.3", "--at", "vover=1.2", "--at", "nover=40", "--at", "nfirst=101"])
# The overload run has no DC input throughout: the loop bench prints no model figures for it,
# and power is judged at +0.4 FS only.
OVERLOAD_ROWS = ("loop_dc", "loop_wrong_side", "loop_t_hold", "loop_v2_step")
# Rows of other configurations whose figures a bench prints here (read from its log).
LOGGED = {"dac1": ("signoff/dac1_array.toml", ("dac1_array_level_sys", "dac1_array_nonprop"))}


class CrossingsError(Exception):
    pass


def corner_names():
    data = tomllib.loads((ROOT / CONFIG).read_text())
    names = [corner["name"] for corner in data.get("corner", [])]
    if not names:
        raise CrossingsError(f"{CONFIG} names no corner")
    return names


def rows(files=ROW_FILES):
    """{row name: row} of the given configurations, in file order."""
    try:
        return dict(gen_results.rows_of([ROOT / f for f in files]))
    except gen_results.ResultsError as problem:
        raise CrossingsError(str(problem)) from None


def judge(value, row):
    """True when value meets the row's min and max."""
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def worst(values, row):
    """The value with the least margin to the row's limits (both sides for a window)."""
    if not values:
        raise CrossingsError(f"row {row['name']}: no values")

    def margin(v):
        sides = ([v - row["min"]] if "min" in row else []) + ([row["max"] - v] if "max" in row else [])
        if not sides:
            raise CrossingsError(f"row {row['name']} has neither min nor max")
        return min(sides)
    return min(values, key=margin)


def job_folder(bench, corner):
    return ROOT / "build" / "crossings" / bench / corner


def judged_values(folder, corner):
    """{row: [values]} that signoff judged in one job (its spec/values.csv); {} when the job
    wrote none (no value); a garbled file is an error."""
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        return {}
    try:
        found = gen_results.read_values(path, corners={corner})
    except gen_results.ResultsError as problem:
        raise CrossingsError(str(problem)) from None
    return {row: [v for v, _, _ in by[corner]] for row, by in found.items() if corner in by}


NAME_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def logged_values(folder, bench):
    """{name: [values]} printed as 'name = number' in the bench's run logs of one job."""
    out = {}
    for log in sorted((folder / "spec" / bench).glob("*/*.log")):
        for line in log.read_text(errors="replace").splitlines():
            m = NAME_VALUE.match(line)
            if m:
                try:
                    value = float(m.group(2))
                except ValueError:
                    continue
                out.setdefault(m.group(1), []).append(value)
    return out


def table(title, corners, found, ran, row_names, limits):
    """Markdown lines: a corner a line, a column a row; found[(row, corner)] is a list of values
    (empty or missing: no value, which fails)."""
    heads = [f"{name} ({gen_results.limit_text(limits[name])})" for name in row_names]
    lines = [f"### {title}", "", "| corner | " + " | ".join(heads) + " | stands |",
             "|---|" + "---|" * (len(row_names) + 1)]
    for corner in corners:
        if corner not in ran:
            lines.append(f"| {corner} | " + " | ".join(["not run"] * len(row_names)) + " | not run |")
            continue
        cells, ok = [], bool(row_names)
        for name in row_names:
            values = found.get((name, corner)) or []
            if not values:
                cells.append("no value")
                ok = False
                continue
            value = worst(values, limits[name])
            cells.append(f"{value:.4g}")
            ok = ok and judge(value, limits[name])
        lines.append(f"| {corner} | " + " | ".join(cells) + f" | {'met' if ok else 'FAILED'} |")
    return lines


def job_points(extra):
    """{parameter: value} that a job's extra arguments set (--at NAME=VALUE); a garbled one
    is an error."""
    points, words = {}, list(extra)
    for i, word in enumerate(words):
        if word == "--at":
            if i + 1 >= len(words) or "=" not in words[i + 1]:
                raise CrossingsError(f"garbled --at in {' '.join(words)}")
            name, value = words[i + 1].split("=", 1)
            try:
                points[name.lower()] = float(value)
            except ValueError:
                raise CrossingsError(f"--at {words[i + 1]}: not a number") from None
    return points


def runs_at(row, points):
    """True when the job's points are among the row's: every parameter that both name has the
    job's value in the row's list (a row at mode = 1 is not judged by a job at mode = 0)."""
    for name, values in (row.get("at") or {}).items():
        if name.lower() not in points:
            continue
        values = values if isinstance(values, list) else [values]
        if not any(abs(float(v) - points[name.lower()]) <= 1e-9 * max(1.0, abs(float(v))) for v in values):
            return False
    return True


def bench_rows(bench, limits, extra=()):
    """The rows (without samples) whose figure this bench prints and whose points include the
    job's (extra: its --at arguments), in file order."""
    points = job_points(extra)
    return [name for name, row in limits.items()
            if row.get("figure", "").split(".")[0] == bench and not row.get("samples") and not row.get("stretch")
            and runs_at(row, points)]


def head_commit():
    """The work tree's commit (with '+changes' when it differs from it), or 'unknown'."""
    try:
        rev = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                             text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return rev + ("+changes" if dirty else "")


def job_commits(folders):
    """The commits that the jobs in these folders ran on (job.commit), 'not recorded' for a job
    without one."""
    found = set()
    for folder in folders:
        path = Path(folder) / "job.commit"
        found.add(path.read_text().strip() if path.is_file() else "not recorded")
    return sorted(found)


def start(bench, corner, extra):
    folder = job_folder(bench, corner)
    folder.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", CONFIG, "loop" if bench == "overload" else bench, "--corner", corner,
               "--samples", "0", "-j", "1", "--out", str((folder / "run").relative_to(ROOT)), *extra]
    (folder / "job.cmd").write_text(" ".join(command) + "\n")
    (folder / "job.commit").write_text(head_commit() + "\n")
    log = open(folder / "job.log", "w")
    return subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, text=True)


def run_jobs(jobs, cores):
    """Runs (bench, corner, extra) jobs, cores at once, in the order given; {(bench, corner): exit}."""
    waiting, running, done = list(jobs), {}, {}
    while waiting or running:
        while waiting and len(running) < cores:
            bench, corner, extra = waiting.pop(0)
            running[(bench, corner)] = start(bench, corner, extra)
        for key, proc in list(running.items()):
            if proc.poll() is not None:
                done[key] = proc.returncode
                del running[key]
        time.sleep(2)
    return done


def row_of_line(line):
    """The row that a line of signoff's output is about ('row NAME, ...' or 'row NAME: ...'), or None."""
    m = re.match(r"row ([A-Za-z_]\w*)\b", line)
    return m.group(1) if m else None


def section(name, title, corners, ran, limits, row_names):
    found, printed, commands = {}, [], []
    for corner in ran:
        folder = job_folder(name, corner)
        for row, values in judged_values(folder / "run", corner).items():
            found[(row, corner)] = values
        if name in LOGGED:
            extra_limits = rows((LOGGED[name][0],))
            logged = logged_values(folder / "run", name)
            for row in LOGGED[name][1]:
                quantity = extra_limits[row]["figure"].split(".", 1)[1]
                found[(row, corner)] = logged.get(quantity, [])
        cmd = folder / "job.cmd"
        commands.append(cmd.read_text().strip() if cmd.is_file() else f"(no record of the job at {corner})")
        log = folder / "job.log"
        text = log.read_text(errors="replace") if log.is_file() else ""
        printed += [line for line in text.splitlines()
                    if line.startswith(("error", "Error")) or row_of_line(line) in row_names] \
            or [f"({corner}: nothing about a row: see build/crossings/{name}/{corner}/job.log)"]
    lines = table(title, corners, found, ran, row_names, limits)
    lines += ["", "Jobs: `" + commands[0] + "`" + (f", and the same at the other {len(commands) - 1} corners" if len(commands) > 1 else "")
              + ". What signoff printed about the rows of this table, and any error:", "", "```"] + printed + ["```", ""]
    return lines, all(line.endswith("| met |") or line.endswith("| not run |")
                      for line in lines if line.startswith("| ") and not line.startswith("| corner"))


def main(argv):
    args = list(argv[1:])
    cores, only, doc = 6, None, ROOT / "docs" / "crossings.md"
    try:
        if "-j" in args:
            cores = int(args.pop(args.index("-j") + 1)); args.remove("-j")
        if "--only" in args:
            only = args.pop(args.index("--only") + 1).split(","); args.remove("--only")
        report = "--report" in args
        if report:
            args.remove("--report")
        chosen = None
        if "--corners" in args:
            chosen = args.pop(args.index("--corners") + 1).split(","); args.remove("--corners")
        if "--doc" in args:
            doc = Path(args.pop(args.index("--doc") + 1)); args.remove("--doc")
        if args:
            raise CrossingsError(f"unknown arguments {args}")
        corners = corner_names()
        if chosen and not set(chosen) <= set(corners):
            raise CrossingsError(f"not corners of {CONFIG}: {sorted(set(chosen) - set(corners))}")
        known = [b for b, _, _ in BENCHES] + [OVERLOAD[0]]
        if only and not set(only) <= set(known):
            raise CrossingsError(f"--only takes {','.join(known)}")
        limits = rows()
    except (CrossingsError, ValueError, IndexError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 2
    ran = chosen or corners
    selected = [b for b in BENCHES + [OVERLOAD] if not only or b[0] in only]
    jobs = [(name, corner, extra) for name, _, extra in selected
            for corner in (["tt"] if name == "overload" else ran)]
    if not report:
        done = run_jobs(jobs, cores)
        print(f"crossings: {len(done)} jobs, {sum(1 for rc in done.values() if rc)} with a non-zero exit")
    date = datetime.date.today().isoformat()
    lines = ["# ADAMOD at the crossings", "",
             "Written by crossings/run.py (`make crossings`) from the jobs below; do not edit by hand. "
             "Every figure is from the schematic, or from the extracted layout of the drawn blocks "
             "where signoff/adamod.toml gives one (the ladder and the first DAC's array), as the sign-off's are. "
             "Outside the sign-off: CI does not run these. A failure stays in its table with its reason.", "",
             f"Written {date}" + (" by --report from the jobs in build/crossings." if report else ".")
             + " The jobs ran on commit " + ", ".join(job_commits(job_folder(n, c) for n, c, _ in jobs))
             + " (each job's job.commit).", ""]
    status = 0
    for name, title, extra in selected:
        if name == "overload":
            names = list(OVERLOAD_ROWS)
            body, ok = section("overload", title, ["tt"], ["tt"], limits, names)
        else:
            names = bench_rows(name, limits, extra) + list(LOGGED.get(name, ("", ()))[1])
            if name in LOGGED:
                limits = {**limits, **rows((LOGGED[name][0],))}
            body, ok = section(name, title, corners, ran, limits, names)
        lines += body
        status |= 0 if ok else 1
    doc.write_text("\n".join(lines) + "\n")
    print(f"wrote {doc}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))

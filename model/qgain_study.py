"""qnoise_gain of candidate levels (a, N) with the block figures of model bench runs.

The model bench (benches/model.py) writes every parameter of its run at full precision to
params.json in its run folder.  For each such run and each candidate (a, N_target) this
study makes the table as design/levels/table.py makes it (without writing levels.json) and
runs the bench's own qnoise_gain estimator (measure/qgain.py) on it: the drawn side with the
candidate's levels, both DACs as drawn (n_i / N), the uniform side with 1/15, both with the
run's leaks, coefficients and threshold errors, NREP start phases a cell, the same grid.

The run's threshold errors (bisection, mV at V2) are applied to the candidate's thresholds
as they are: the comparators' offsets, the larger share, do not move with the levels, the
ladder's share would (an approximation, model only).  The uniform side does not depend on
(a, N) and runs once a run.

With --digits D every parameter is first rounded to D significant digits (as a run's
printout gives them): the figure's change under it, against its printed spread, shows how
far the estimator hangs on digits far below any circuit tolerance.  With --scale S every
threshold error is multiplied by S on both sides (a quantizer of smaller offsets; the
ladder's share scales too), and with --part odd or --part even only that part of the errors
is kept, (e_j - e_(14-j)) / 2 or (e_j + e_(14-j)) / 2: an odd part moves the thresholds
symmetrically about mid-code, an even part shifts them all one way on one side of it.

Usage: python3 model/qgain_study.py [--procs P] [--digits D] [--scale S] [--part odd|even]
       RUN_FOLDER [...] -- A:N [...]
       (A:N as table.py's arguments: 0.96:140 is the design's a = 0.96, N = 139)
Prints a markdown table: run, a, N, n_i, qnoise_gain_db, spread, least less spread, cell.
"""

import json
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "design" / "levels"))
import table  # noqa: E402
import run as loopmodel  # noqa: E402
from params import (NSAMP, NWARM, drawn_record, qgain_cell_name, qgain_cells, qgain_grid,  # noqa: E402
                    uniform_record)
from measure import qgain  # noqa: E402

UNI = [(2 * j - 15) / 15 for j in range(16)]


def noise(recs, levels, procs, workdir):
    got = loopmodel.run(recs, procs=procs, workdir=workdir)
    vals = [qgain.inband_noise(c, levels, r.bin, r.nsamp) for r, (c, _) in zip(recs, got)]
    return qgain_cells(vals)


def rounded(v, digits):
    return float(f"{v:.{digits}g}") if digits else v


def errors(p, scale=1.0, part=None):
    """The run's threshold errors scaled, or their odd or even part about mid-code."""
    e = np.array([p[f"thr{j}_err_mv"][0] for j in range(15)])
    if part == "odd":
        e = (e - e[::-1]) / 2
    elif part == "even":
        e = (e + e[::-1]) / 2
    elif part is not None:
        raise ValueError(f"part {part!r}: odd or even")
    q = dict(p)
    for j in range(15):
        q[f"thr{j}_err_mv"] = (float(e[j] * scale), p[f"thr{j}_err_mv"][1])
    return q


def study(folders, cands, procs=2, digits=0, workdir=None, scale=1.0, part=None):
    # a folder of its own for each study process: the compiled model is never shared
    workdir = ROOT / "build" / "qgain_study" / str(os.getpid()) if workdir is None else workdir
    rows = []
    for folder in folders:
        data = json.loads((Path(folder) / "params.json").read_text())
        p = errors({k: (rounded(v[0], digits), v[1]) for k, v in data["p"].items()}, scale, part)
        base = dict(nsamp=NSAMP, nwarm=NWARM, seed=1)
        uni = noise([uniform_record(p, amp=10 ** (db / 20), bin=b, phase=ph, **base) for ph, b, db in qgain_grid()],
                    UNI, procs, workdir)
        for a, n in cands:
            tab = table.make(a, n)
            drw = noise([drawn_record(p, tab, amp=10 ** (db / 20), bin=b, phase=ph, **base) for ph, b, db in qgain_grid()],
                        tab["L"], procs, workdir)
            f = qgain.estimate(drw, uni)
            c = f["cell"]
            rows.append((Path(folder).name, a, tab["N"], tab["n"][:8], f["least_db"], f["spread_db"],
                         qgain_cell_name(c)))
            r = rows[-1]
            print(f"| {r[0]} | {r[1]} | {r[2]} | {' '.join(map(str, r[3]))} | {r[4]:.2f} | {r[5]:.2f} | "
                  f"{r[4] - r[5]:.2f} | {r[6]} |", flush=True)
    return rows


def main(argv):
    opts = {"--procs": 2, "--digits": 0, "--scale": 1.0, "--part": None}
    while argv[:1] and argv[0] in opts:
        kind = type(opts[argv[0]]) if opts[argv[0]] is not None else str
        opts[argv[0]] = kind(argv[1])
        argv = argv[2:]
    if "--" not in argv:
        sys.exit(__doc__)
    i = argv.index("--")
    folders, cands = argv[:i], [(float(c.split(":")[0]), int(c.split(":")[1])) for c in argv[i + 1:]]
    if not folders or not cands:
        sys.exit(__doc__)
    print("| run | a | N | n_i (i = 0..7) | qnoise_gain dB | spread dB | least - spread | at |")
    print("|---|---|---|---|---|---|---|---|")
    study(folders, cands, opts["--procs"], opts["--digits"], scale=opts["--scale"], part=opts["--part"])


if __name__ == "__main__":
    main(sys.argv[1:])

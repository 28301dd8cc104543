"""The decoder's command bench (signoff bench `logic`): the self-checking bench and the
reset test of rtl/adamod_dec.sv, both in Icarus.

The two Icarus benches sit in benches/logic/, with the project's other benches, and not
under rtl/, which holds only what the flow synthesises; this script is the command that
signoff runs.

Stimulus, generated each run with fixed seeds (written to the run folder, $SIGNOFF_DIR, or
build/logic by hand):
  - the real-number loop model's thermometer words (model/adamod_loop.sv through
    model.run.run_therm): four records of 4096 samples (three sines and a DC level, with
    white input noise of 0.002 FS), each with comparator offsets of sigma 0.04 (V2/k
    units) that break the thresholds' order, so that the words hold real bubbles; fewer
    than MIN_MODEL_BUBBLES words with bubbles fails the run;
  - hand-written words: every clean thermometer code, a lone 0 at every place among 1s, a
    lone 1 at every place among 0s, two bubbles, alternating bits, all zeros and all ones;
  - every one of the 2^15 words, in a fixed shuffled order;
  - resets: three cycles at the start, two in mid-run and one alone, each pulled low 100 ns
    after CLK rises.
The expectation of each cycle is computed here from design/levels/levels.json alone, never
from the RTL or its generated table: code = the number of ones of the word (the bubble
correction by counting, as the ADAMOD specification's Implementation section and the
architecture's Logic row ask), y = N L_code, an integer; under reset code = 0 and y = 0.
The model's own code for each sample (its ones count) must equal the one computed here, or
the stimulus is taken as garbled.

Prints (signoff's figures logic.*):
  failures = N          output checks of the self-checking bench that did not match, plus
                        those of cycles that were not checked
  unknown_outputs = N   output bits that were x or z in the reset test, in any sample from
                        the first reset on
and, to read beside them: cycles, checks, model_words, model_bubbles, reset_cycles,
reset_samples.  Any failure to compile or simulate, a missing file, a short or garbled
stimulus, or an output that does not hold the expected lines exits non-zero.

Usage: python3 benches/logic/run.py [--workdir DIR]
"""

import argparse
import json
import os
import random
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = ROOT / "benches" / "logic"
LEVELS = ROOT / "design" / "levels" / "levels.json"
RTL = ROOT / "rtl" / "adamod_dec.sv"
TB = HERE / "adamod_dec_tb.sv"
RESET_TB = HERE / "adamod_dec_reset_tb.sv"

M = 15                    # comparators, bits of the thermometer word
MIN_MODEL_BUBBLES = 100   # the model's words must hold at least this many bubbles
# Reset test sizes: cycles of unknown code in the two resets, words run after each.
R1, K1, R2, K2 = 3, 2000, 2, 500


class BenchError(RuntimeError):
    """A stimulus, compile or simulation failure: the bench cannot give a figure."""


def levels_y(levels):
    """y_j = N L_j for the 16 codes, as integers; the table must make them integers."""
    n_full, lj = levels["N"], levels["L"]
    if len(lj) != M + 1:
        raise BenchError(f"levels: {len(lj)} levels, expected {M + 1}")
    out = []
    for j, level in enumerate(lj):
        v = n_full * level
        r = int(round(v))
        if abs(v - r) > 1e-6:
            raise BenchError(f"levels: N L_{j} = {v} is not an integer")
        out.append(r)
    if out != sorted(out) or len(set(out)) != len(out):
        raise BenchError("levels: N L_j does not rise with j")
    return out


def ones(word):
    return bin(word).count("1")


def is_bubble(word):
    """True for a word that is not a clean thermometer code (2^j - 1)."""
    return word & (word + 1) != 0


def hand_words():
    """Hand-written words: clean codes, lone 0s among 1s, lone 1s among 0s, and a few more."""
    full = (1 << M) - 1
    words = [(1 << j) - 1 for j in range(M + 1)]              # every clean code, 0..15 ones
    for j in range(2, M + 1):                                  # a lone 0 inside j ones
        words += [((1 << j) - 1) & ~(1 << i) for i in range(j - 1)]
    for j in range(0, M - 1):                                  # a lone 1 above j ones
        words += [((1 << j) - 1) | (1 << i) for i in range(j + 1, M)]
    words += [0b000000000101111, 0b000011111011011, 0b111111111011010,
              0b010101010101010, 0b101010101010101, 0, full, full, 0]
    return words


def model_records(levels):
    """The model's records: fixed seeds, offsets of sigma 0.04 that break the order."""
    from model.run import Record  # noqa: E402  (imported here so the tests need no Icarus)
    t = list(levels["t"])
    w = [ni / levels["N"] for ni in levels["n"]]
    if len(t) != M or len(w) != M:
        raise BenchError("levels: t and n need 15 values")
    recs = []
    for seed, amp, dc, bin_ in ((11, 0.6, 0.0, 13), (12, 0.1, 0.0, 29), (14, 0.7, 0.0, 7),
                                (15, 0.0, 0.3, 0)):
        rng = random.Random(seed)
        o = [rng.gauss(0.0, 0.04) for _ in range(M)]
        recs.append(Record(amp=amp, bin=bin_, t=t, w1=w, o=o, seed=seed, dc=dc,
                           sigma=0.002, nsamp=4096, nwarm=64))
    return recs


def model_words(levels, workdir):
    """The model's thermometer words, checked against its own codes."""
    from model.run import run_therm  # noqa: E402
    recs = model_records(levels)
    mdir = Path(workdir) / "model"
    mdir.mkdir(parents=True, exist_ok=True)
    results, therm = run_therm(recs, mdir)
    words = []
    for r, ((codes, _peak), tw) in enumerate(zip(results, therm)):
        if len(codes) != len(tw) or len(tw) != recs[r].nsamp:
            raise BenchError(f"model record {r}: {len(codes)} codes, {len(tw)} words")
        bad = [n for n, (c, x) in enumerate(zip(codes, tw)) if int(c) != ones(x)]
        if bad:
            raise BenchError(f"model record {r}: its code is not the ones count of its word "
                             f"at sample {bad[0]}")
        words += tw
    return words


def exhaustive_words(seed=7):
    words = list(range(1 << M))
    random.Random(seed).shuffle(words)
    return words


# Sources of the words, as the bench counts its mismatches.
HAND, MODEL, SWEEP = 0, 1, 2


def schedule(items, resets, y_of):
    """Cycles (therm, rst, mid_code, mid_y, end_code, end_y, src) for the (word, src) items,
    with a reset in the cycles listed in resets (indices into the schedule).  Under reset
    (pulled low before the mid check) both checks expect 0 and the word is held; otherwise
    mid expects the previous cycle's end, and end the word's own code and y."""
    cycles = []
    prev = (0, 0)
    it = iter(items)
    for c in range(len(items) + len(resets)):
        if c in resets:
            w = cycles[-1][0] if cycles else 0
            cycles.append((w, 1, 0, 0, 0, 0, HAND))
            prev = (0, 0)
            continue
        w, src = next(it)
        if not 0 <= w < 1 << M:
            raise BenchError(f"word {w} is not a 15-bit word")
        code = ones(w)
        end = (code, y_of[code])
        cycles.append((w, 0, prev[0], prev[1], end[0], end[1], src))
        prev = end
    return cycles


def vectors_text(cycles):
    lines = [str(len(cycles))]
    lines += [" ".join([f"{c[0]:04x}"] + [str(v) for v in c[1:]]) for c in cycles]
    return "\n".join(lines) + "\n"


FIG = re.compile(r"^([a-z_]+) = (-?\d+)$")


def figures(text, names):
    """The 'name = integer' lines of a bench's output; each name exactly once."""
    found = {}
    for line in text.splitlines():
        m = FIG.match(line.strip())
        if m and m.group(1) in names:
            if m.group(1) in found:
                raise BenchError(f"'{m.group(1)}' printed twice")
            found[m.group(1)] = int(m.group(2))
    missing = [n for n in names if n not in found]
    if missing:
        raise BenchError(f"no {', '.join(missing)} in the bench's output")
    return found


def sim(sources, top, workdir, plusargs, log_name):
    Path(workdir).mkdir(parents=True, exist_ok=True)
    vvp = Path(workdir) / f"{top}.vvp"
    vvp.unlink(missing_ok=True)
    cmd = ["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-s", top, "-o", str(vvp)]
    comp = subprocess.run(cmd + [str(s) for s in sources], capture_output=True, text=True)
    if comp.returncode != 0 or not vvp.exists():
        raise BenchError(f"iverilog failed on {top}:\n{comp.stdout}{comp.stderr}")
    run = subprocess.run(["vvp", "-n", str(vvp)] + plusargs, capture_output=True, text=True)
    (Path(workdir) / log_name).write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr:
        raise BenchError(f"vvp failed on {top}:\n{run.stdout[-3000:]}{run.stderr[-3000:]}")
    return run.stdout


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic")))
    args = ap.parse_args(argv)
    work = Path(args.workdir)
    work.mkdir(parents=True, exist_ok=True)
    sys.path.insert(0, str(ROOT))

    levels = json.loads(LEVELS.read_text())
    y_of = levels_y(levels)
    mwords = model_words(levels, work)
    bubbles = sum(1 for w in mwords if is_bubble(w))
    if bubbles < MIN_MODEL_BUBBLES:
        raise BenchError(f"the model's words hold {bubbles} bubbles, fewer than {MIN_MODEL_BUBBLES}")
    items = ([(w, HAND) for w in hand_words()] + [(w, MODEL) for w in mwords]
             + [(w, SWEEP) for w in exhaustive_words()])
    # Resets: three cycles at the start, two after the hand-written words, one alone in the
    # middle of the model's words.
    nh = len(hand_words())
    resets = {0, 1, 2, 3 + nh, 4 + nh, 5 + nh + len(mwords) // 2}
    cycles = schedule(items, resets, y_of)
    vfile = work / "logic_vectors.txt"
    vfile.write_text(vectors_text(cycles))

    out = sim([RTL, TB], "adamod_dec_tb", work, [f"+vectors={vfile}"], "logic_tb.log")
    f = figures(out, ["cycles", "checks", "failures", "failures_hand", "failures_model",
                      "failures_sweep"])
    if f["failures_hand"] + f["failures_model"] + f["failures_sweep"] != f["failures"]:
        raise BenchError("the bench's mismatches of each source do not add up")
    if f["cycles"] != len(cycles) or f["checks"] != 2 * len(cycles):
        raise BenchError(f"the bench ran {f['cycles']} cycles and {f['checks']} checks of "
                         f"{len(cycles)} and {2 * len(cycles)}")

    # The reset test runs on model words only (those of the first records).
    rfile = work / "reset_vectors.txt"
    rfile.write_text(vectors_text(schedule([(w, MODEL) for w in mwords[:K1 + K2]], set(), y_of)))
    out = sim([RTL, RESET_TB], "adamod_dec_reset_tb", work,
              [f"+vectors={rfile}", f"+r1={R1}", f"+k1={K1}", f"+r2={R2}", f"+k2={K2}"],
              "reset_tb.log")
    r = figures(out, ["reset_cycles", "reset_samples", "unknown_outputs"])
    # Cycles from the first reset on: r1 + k1 + r2 + k2 and the two cycles in which the code
    # is known before each release; eight samples each, five in the cycle of the first
    # reset, after rst_n falls 200 ns into it.
    want = R1 + K1 + R2 + K2 + 2
    if r["reset_cycles"] != want or r["reset_samples"] != 8 * want - 3:
        raise BenchError(f"the reset test ran {r['reset_cycles']} cycles and "
                         f"{r['reset_samples']} samples of {want} and {8 * want - 3}")

    print(f"model_words = {len(mwords)}")
    print(f"model_bubbles = {bubbles}")
    print(f"cycles = {f['cycles']}")
    print(f"checks = {f['checks']}")
    for name in ("failures_hand", "failures_model", "failures_sweep", "failures"):
        print(f"{name} = {f[name]}")
    print(f"reset_cycles = {r['reset_cycles']}")
    print(f"reset_samples = {r['reset_samples']}")
    print(f"unknown_outputs = {r['unknown_outputs']}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, RuntimeError, ValueError, OSError, KeyError) as e:
        sys.exit(f"logic: {e}")

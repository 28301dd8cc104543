"""Runs the real-number loop model (model/adamod_loop.sv), compiled by Verilator.

A record is one run of the loop: a DC level dc plus a sine of amplitude A (FS units) at an
integer bin of an nsamp-point record, start phase phase (radians), white input noise sigma (FS units per sample, seeded), the ladder
thresholds t_i and comparator offsets o_i (V2/k units), and the element weights of both
DACs (C_i / sum C).  run(records) splits them over at most `procs` processes of the
compiled model, each with its own parameter file, and returns (codes, peak |V2/k|) per
record, in order.  Any failure of Verilator or of the compiled model, or a short output,
raises.

The model is compiled by Verilator (--binary, one build job, the compiler's default
optimisation, no machine-specific flags): about 10 s of CPU a compile, against 0.7 s of
Icarus's vvp a 2^16-sample record; a model bench runs about 300 such records, 3.5 CPU-minutes
in vvp and about 2 s compiled.  The same source in Icarus 13 (iverilog -g2012) and in
Verilator 5 writes the same files byte for byte (codes, peaks, thermometer words, V2/k and
the seeded $dist_normal noise); tests/test_model_run.py compares the two where both are on
the machine.

Usage: python3 model/run.py PARAMS OUT    (one parameter file, as adamod_loop.sv reads it)
"""

import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "model" / "adamod_loop.sv"
BUILD = ROOT / "build" / "model"
sys.path.insert(0, str(ROOT))
from measure.spectrum import read_codes  # noqa: E402
import numpy as np  # noqa: E402

M = 15


@dataclass
class Record:
    amp: float
    bin: int
    t: list
    w1: list
    w2: list = None
    o: list = field(default_factory=lambda: [0.0] * M)
    seed: int = 1
    sigma: float = 0.0
    k: float = 0.5
    g1: float = 1.0
    g2: float = 1.0
    c1: float = 1.0
    c2: float = 1.0
    dc: float = 0.0
    phase: float = 0.0
    nsamp: int = 1 << 16
    nwarm: int = 256

    def line(self):
        w2 = self.w1 if self.w2 is None else self.w2
        for name, v in (("t", self.t), ("o", self.o), ("w1", self.w1), ("w2", w2)):
            if len(v) != M:
                raise ValueError(f"record: {name} needs {M} values, has {len(v)}")
        head = [self.nsamp, self.nwarm, repr(float(self.dc)), repr(float(self.amp)), int(self.bin),
                repr(float(self.phase)), int(self.seed), repr(float(self.sigma)), repr(float(self.k)), repr(float(self.g1)),
                repr(float(self.g2)), repr(float(self.c1)), repr(float(self.c2))]
        body = [repr(float(x)) for x in list(self.t) + list(self.o) + list(self.w1) + list(w2)]
        return " ".join(str(x) for x in head + body)


def compile_model(dest=None):
    """The compiled model: dest/adamod_loop, compiled there (a run folder of its own, so that
    parallel runs never share one file), or build/model's, recompiled when older than the
    source.  A missing Verilator or a failed compile raises, with Verilator's log."""
    folder = BUILD if dest is None else Path(dest)
    folder.mkdir(parents=True, exist_ok=True)
    exe = folder / "adamod_loop"
    if not exe.exists() or exe.stat().st_mtime < SOURCE.stat().st_mtime:
        if shutil.which("verilator") is None:
            raise RuntimeError("the loop model needs Verilator (verilator is not on PATH)")
        cmd = ["verilator", "--binary", "--build-jobs", "1", "--Mdir", str(folder / "adamod_loop.obj"),
               "--top-module", "adamod_loop", "-o", str(exe.resolve()), str(SOURCE)]
        proc = subprocess.run(cmd, capture_output=True, text=True)
        if proc.returncode != 0 or not exe.exists():
            raise RuntimeError(f"verilator failed on {SOURCE}:\n{proc.stdout[-3000:]}{proc.stderr[-3000:]}")
    return exe


def command(exe, *plusargs):
    """The command line of one run of the compiled model."""
    return [str(exe)] + list(plusargs)


def failed(proc_rc, log):
    """The compiled model failed: a non-zero exit or a $fatal in its log."""
    return proc_rc != 0 or "Fatal" in log or "FATAL" in log


def run_file(params, out):
    """One run of the compiled model on one parameter file; raises if it fails."""
    exe = compile_model()
    proc = subprocess.run(command(exe, f"+params={params}", f"+out={out}"), capture_output=True, text=True)
    if failed(proc.returncode, proc.stdout + proc.stderr):
        raise RuntimeError(f"model failed on {params}:\n{proc.stdout}{proc.stderr}")


def read_therm(path, counts):
    """Thermometer words of a +therm file: one array of 15-bit ints a record, of the sizes in
    counts.  A garbled line, a wrong length or a missing record raises."""
    lines = Path(path).read_text().splitlines()
    if len(lines) != len(counts):
        raise ValueError(f"{path}: {len(lines)} records, expected {len(counts)}")
    out = []
    for lineno, (line, count) in enumerate(zip(lines, counts), 1):
        if len(line) != 4 * count or any(c not in "0123456789abcdef" for c in line):
            raise ValueError(f"{path}:{lineno}: not {count} words of 4 hex digits")
        words = [int(line[i:i + 4], 16) for i in range(0, len(line), 4)]
        if max(words) >= 1 << M:
            raise ValueError(f"{path}:{lineno}: a word wider than {M} bits")
        out.append(words)
    return out


def run_therm(records, workdir, v2=False):
    """One run of the model with +therm: (codes, peak) and the thermometer words of each record, and
    with v2=True also V2/k at each decision (an array a record).  The files stay in workdir
    (model.txt, codes.txt, therm.txt, v2.txt)."""
    if not records:
        raise ValueError("run_therm: no records")
    workdir = Path(workdir)
    exe = compile_model(workdir)
    params, out, therm = workdir / "model.txt", workdir / "codes.txt", workdir / "therm.txt"
    params.write_text(f"{len(records)}\n" + "\n".join(r.line() for r in records) + "\n")
    cmd = command(exe, f"+params={params}", f"+out={out}", f"+therm={therm}")
    if v2:
        cmd.append(f"+v2={workdir / 'v2.txt'}")
    proc = subprocess.run(cmd, capture_output=True, text=True)
    if failed(proc.returncode, proc.stdout + proc.stderr):
        raise RuntimeError(f"model failed on {params}:\n{proc.stdout}{proc.stderr}")
    got = read_codes(out)
    if len(got) != len(records):
        raise RuntimeError(f"model wrote {len(got)} records of {len(records)}")
    words = read_therm(therm, [r.nsamp for r in records])
    if not v2:
        return got, words
    lines = (workdir / "v2.txt").read_text().splitlines()
    if len(lines) != len(records):
        raise RuntimeError(f"model wrote V2 for {len(lines)} records of {len(records)}")
    v2k = [np.array([float(x) for x in line.split()]) for line in lines]
    if any(len(v) != r.nsamp for v, r in zip(v2k, records)):
        raise RuntimeError("model wrote a V2 record of the wrong length")
    return got, words, v2k


def run(records, procs=3, workdir=None):
    """Codes and peak |V2/k| of each record, by at most procs parallel runs of the model
    (compiled into workdir, when given)."""
    if not records:
        raise ValueError("run: no records")
    exe = compile_model(workdir)
    procs = max(1, min(procs, 3, len(records)))
    chunks = [records[i::procs] for i in range(procs)]
    with tempfile.TemporaryDirectory(dir=exe.parent) as tmp:
        running = []
        for c, chunk in enumerate(chunks):
            params, out = Path(tmp) / f"p{c}.txt", Path(tmp) / f"o{c}.txt"
            params.write_text(f"{len(chunk)}\n" + "\n".join(r.line() for r in chunk) + "\n")
            cmd = command(exe, f"+params={params}", f"+out={out}")
            running.append((subprocess.Popen(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                             text=True), out, len(chunk)))
        results = []
        for proc, out, count in running:
            log = proc.communicate()[0]
            if failed(proc.returncode, log):
                raise RuntimeError(f"model failed:\n{log}")
            got = read_codes(out)
            if len(got) != count:
                raise RuntimeError(f"model wrote {len(got)} records of {count}")
            results.append(got)
    ordered = [None] * len(records)
    for c, got in enumerate(results):
        for j, res in enumerate(got):
            ordered[c + j * procs] = res
    return ordered


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    run_file(sys.argv[1], sys.argv[2])

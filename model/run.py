"""Runs the real-number loop model (model/adamod_loop.sv) in Icarus.

A record is one run of the loop: a sine of amplitude A (FS units) at an integer bin of an
nsamp-point record, white input noise sigma (FS units per sample, seeded), the ladder
thresholds t_i and comparator offsets o_i (V2/k units), and the element weights of both
DACs (C_i / sum C).  run(records) splits them over at most `procs` vvp processes, each
with its own parameter file, and returns (codes, peak |V2/k|) per record, in order.
Any failure of iverilog or vvp, or a short output, raises.

Usage: python3 model/run.py PARAMS OUT    (one parameter file, as adamod_loop.sv reads it)
"""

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
    nsamp: int = 1 << 16
    nwarm: int = 256

    def line(self):
        w2 = self.w1 if self.w2 is None else self.w2
        for name, v in (("t", self.t), ("o", self.o), ("w1", self.w1), ("w2", w2)):
            if len(v) != M:
                raise ValueError(f"record: {name} needs {M} values, has {len(v)}")
        head = [self.nsamp, self.nwarm, repr(float(self.amp)), int(self.bin), int(self.seed),
                repr(float(self.sigma)), repr(float(self.k)), repr(float(self.g1)), repr(float(self.g2))]
        body = [repr(float(x)) for x in list(self.t) + list(self.o) + list(self.w1) + list(w2)]
        return " ".join(str(x) for x in head + body)


def compile_model():
    BUILD.mkdir(parents=True, exist_ok=True)
    vvp = BUILD / "adamod_loop.vvp"
    if not vvp.exists() or vvp.stat().st_mtime < SOURCE.stat().st_mtime:
        subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(SOURCE)], check=True)
    return vvp


def run_file(params, out):
    """One vvp run on one parameter file; raises if vvp fails."""
    vvp = compile_model()
    proc = subprocess.run(["vvp", "-n", str(vvp), f"+params={params}", f"+out={out}"],
                          capture_output=True, text=True)
    if proc.returncode != 0 or "FATAL" in proc.stdout + proc.stderr:
        raise RuntimeError(f"model failed on {params}:\n{proc.stdout}{proc.stderr}")


def run(records, procs=3):
    """Codes and peak |V2/k| of each record, by at most procs parallel vvp runs."""
    if not records:
        raise ValueError("run: no records")
    compile_model()
    procs = max(1, min(procs, 3, len(records)))
    chunks = [records[i::procs] for i in range(procs)]
    with tempfile.TemporaryDirectory(dir=BUILD) as tmp:
        running = []
        for c, chunk in enumerate(chunks):
            params, out = Path(tmp) / f"p{c}.txt", Path(tmp) / f"o{c}.txt"
            params.write_text(f"{len(chunk)}\n" + "\n".join(r.line() for r in chunk) + "\n")
            cmd = ["vvp", "-n", str(BUILD / "adamod_loop.vvp"), f"+params={params}", f"+out={out}"]
            running.append((subprocess.Popen(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                             text=True), out, len(chunk)))
        results = []
        for proc, out, count in running:
            log = proc.communicate()[0]
            if proc.returncode != 0 or "FATAL" in log:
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

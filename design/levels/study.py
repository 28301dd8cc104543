"""The levels study: chooses the atanh strength a and the unit count N on the rows' own
statistics (design review, finding R8), with the real-number loop model in Icarus.

For each candidate (a, N_target) the table is made as table.py makes it, and the ideal loop
(model/adamod_loop.sv, k = 0.5) runs 2^16-sample records (256 warm-up samples dropped):

qnoise_gain   least, over tones of -60..-20 dBFS in 2 dB steps at two bins and ten seeded
              comparator-offset draws, of the in-band quantization noise (20 Hz-20 kHz, tone
              bins left out) of uniform 4-bit levels with the same FS and midpoint thresholds
              less that of the atanh levels, in dB.  Both quantizers get the same offset draw
              for the same seed: sigma 2.5 mV on the comparator's differential input, which
              is V2, so 2.5 mV / k / FS = 0.005 in units of V2/k.  No thermal noise.
dr            60 dB + the SNR of a -60 dBFS tone with the planned thermal noise of the
              architecture (section Budgets) at ff_hot, 70 C, as white input noise: kT/C of
              INT1, 4kT/(C_tot1 OSR), C_tot1 = 4 pF less 11%; OTA1 in band 0.8e-10 V^2;
              folded wideband 0.8e-10; INT2 and references 0.3e-10 (0 dBFS = 0.5 V^2 at
              FS = 1 V).  Worst of ten seeds (offsets and noise) and the two bins.
sndr          SNDR of a -3 dBFS tone with the same noise and offsets and with every DAC unit
              drawn: sigma 0.47% / sqrt(area) per cap_mim_m3_1 unit, area (w + 0.15 um)^2,
              3.65 um units in DAC1 and 1.2 um in DAC2, P and N sides each, element i of the
              differential DAC weighing (C_Pi + C_Ni) / sum.  Worst of ten draws and two bins.
peak_v2k      largest |V2/k| of those -3 dBFS records (OTA2's swing allows 1.2).

Usage: python3 design/levels/study.py [--seed-base S] [A:N ...]
       (default: the candidates below, seeds 0..9; --seed-base S draws seeds S..S+9)
Prints the table (markdown) that docs/levels.md holds.  Runs at most 3 model processes.
"""

import math
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT))
import table  # noqa: E402
import run as model  # noqa: E402
from measure.spectrum import analyse, decode  # noqa: E402

K = 0.5
OSR = 32
BINS = [61, 263]                      # 1.19 kHz and 5.14 kHz in a 2^16 record at 1.28 MHz
AMPS_DB = list(range(-60, -19, 2))    # -60 .. -20 dBFS
SEEDS = list(range(10))
OFFSET_SIGMA = 2.5e-3 / K / 1.0       # comparator offset, in V2/k units (FS = 1 V)
UNIT_SIGMA = {"dac1": 0.0047 / (3.65 + 0.15), "dac2": 0.0047 / (1.2 + 0.15)}

# Thermal noise at ff_hot, in-band, input-referred, V^2 (architecture, section Budgets).
KT = 1.380649e-23 * (273.15 + 70)
C_TOT1 = 4e-12 * (1 - 0.11)
THERMAL = {"ktc_int1": 4 * KT / (C_TOT1 * OSR), "ota1_inband": 0.8e-10,
           "ota1_folded": 0.8e-10, "int2_refs": 0.3e-10}
P_THERMAL = sum(THERMAL.values())
SIGMA_IN = math.sqrt(P_THERMAL * OSR)  # white over 0..fs/2, so P_THERMAL in 20 kHz

CANDIDATES = [(0.90, 140), (0.93, 140), (0.95, 140), (0.96, 140), (0.97, 140),
              (0.96, 124), (0.96, 160)]

LIMITS = {"qnoise_gain": 3.0, "dr": 84.0, "dr_stretch": 88.0, "sndr": 60.0, "peak_v2k": 1.2}


def uniform_table():
    level = [(2 * j - 15) / 15 for j in range(16)]
    return {"a": 0.0, "n_target": 15, "N": 15, "n": [1] * 15, "L": level,
            "t": table.thresholds(level)}


def offsets(seed):
    return list(np.random.RandomState(1000 + seed).normal(0.0, OFFSET_SIGMA, 15))


def drawn_weights(n, unit_sigma, rng):
    """Element weights (C_Pi + C_Ni) / sum of a differential DAC with every unit drawn."""
    c = np.array([sum(1 + unit_sigma * rng.standard_normal(2 * ni)) for ni in n])
    return list(c / c.sum())


def amp(db):
    return 10 ** (db / 20)


def qnoise_records(tab):
    w = [ni / tab["N"] for ni in tab["n"]]
    return [model.Record(amp(db), b, tab["t"], w, o=offsets(s), seed=1 + s)
            for s in SEEDS for b in BINS for db in AMPS_DB]


def noisy_records(tab, db, mismatch):
    recs = []
    for s in SEEDS:
        rng = np.random.RandomState(2000 + s)
        if mismatch:
            w1 = drawn_weights(tab["n"], UNIT_SIGMA["dac1"], rng)
            w2 = drawn_weights(tab["n"], UNIT_SIGMA["dac2"], rng)
        else:
            w1 = w2 = [ni / tab["N"] for ni in tab["n"]]
        for b in BINS:
            recs.append(model.Record(amp(db), b, tab["t"], w1, w2=w2, o=offsets(s),
                                     seed=1 + s, sigma=SIGMA_IN))
    return recs


def figures(records, results, levels):
    out = []
    for rec, (codes, peak) in zip(records, results):
        f = analyse(decode(codes, levels), rec.bin)
        f["peak"] = peak
        out.append(f)
    return out


def least_gain(uniform_noise, drawn_noise):
    """Gain in dB of each (uniform, drawn) pair of in-band noises, and where the least is."""
    u, d = np.asarray(uniform_noise, float), np.asarray(drawn_noise, float)
    if u.shape != d.shape or u.size == 0 or not (np.all(u > 0) and np.all(d > 0)):
        raise ValueError("least_gain: need two equal, non-empty lists of positive noise powers")
    gain = 10 * np.log10(u / d)
    return gain, int(np.argmin(gain))


def study(candidates):
    uni = uniform_table()
    tabs = [table.make(a, n) for a, n in candidates]
    jobs = [("uniform", uni, qnoise_records(uni))]
    for tab in tabs:
        jobs.append(("q", tab, qnoise_records(tab)))
        jobs.append(("dr", tab, noisy_records(tab, -60, mismatch=False)))
        jobs.append(("sndr", tab, noisy_records(tab, -3, mismatch=True)))
    allrec = [r for _, _, recs in jobs for r in recs]
    t0 = time.time()
    results = model.run(allrec, procs=3)
    elapsed = time.time() - t0
    figs, i = [], 0
    for kind, tab, recs in jobs:
        figs.append(figures(recs, results[i:i + len(recs)], tab["L"]))
        i += len(recs)
    uni_noise = np.array([f["noise"] for f in figs[0]])
    rows = []
    for c, tab in enumerate(tabs):
        q, dr, sn = figs[1 + 3 * c], figs[2 + 3 * c], figs[3 + 3 * c]
        gain, worst = least_gain(uni_noise, [f["noise"] for f in q])
        per_seed = gain.reshape(len(SEEDS), -1).min(axis=1)
        s_w, rest = divmod(worst, len(BINS) * len(AMPS_DB))
        b_w, a_w = divmod(rest, len(AMPS_DB))
        rows.append({
            "a": tab["a"], "n_target": tab["n_target"], "N": tab["N"], "n": tab["n"],
            "qnoise_gain": float(gain.min()), "qnoise_median": float(np.median(gain)),
            "qnoise_seed_spread": (float(per_seed.min()), float(per_seed.max())),
            "qnoise_where": (AMPS_DB[a_w], BINS[b_w], SEEDS[s_w]),
            "dr": 60 + min(f["snr_db"] for f in dr),
            "sndr": min(f["sndr_db"] for f in sn),
            "peak_v2k": max(f["peak"] for f in sn),
        })
    return rows, len(allrec), elapsed


def markdown(rows):
    lines = [
        "| a | N_target | N | n_i (i = 0..7) | qnoise_gain dB (>= 3) | margin | median | "
        "DR dB (>= 84; 88) | margin | SNDR -3 dBFS dB (>= 60) | margin | peak V2/k (<= 1.2) | margin |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for r in rows:
        lines.append(
            f"| {r['a']:.2f} | {r['n_target']} | {r['N']} | {' '.join(map(str, r['n'][:8]))} | "
            f"{r['qnoise_gain']:.2f} | {r['qnoise_gain'] - LIMITS['qnoise_gain']:+.2f} | "
            f"{r['qnoise_median']:.2f} | {r['dr']:.2f} | {r['dr'] - LIMITS['dr']:+.2f}; "
            f"{r['dr'] - LIMITS['dr_stretch']:+.2f} | {r['sndr']:.2f} | "
            f"{r['sndr'] - LIMITS['sndr']:+.2f} | {r['peak_v2k']:.3f} | "
            f"{LIMITS['peak_v2k'] - r['peak_v2k']:+.3f} |")
    lines.append("")
    lines.append("Where each least qnoise_gain falls (amplitude dBFS, bin, seed), and the range "
                 "of the ten per-seed least gains:")
    lines.append("")
    for r in rows:
        lo, hi = r["qnoise_seed_spread"]
        lines.append(f"- a = {r['a']:.2f}, N = {r['N']}: at {r['qnoise_where']}; "
                     f"per-seed least {lo:.2f} .. {hi:.2f} dB")
    return "\n".join(lines)


def main(argv):
    global SEEDS
    if argv[:1] == ["--seed-base"]:
        # another set of ten draws, to see how far the least gain moves with the draws
        SEEDS = [int(argv[1]) + s for s in range(10)]
        argv = argv[2:]
    cands = [(float(x.split(":")[0]), int(x.split(":")[1])) for x in argv] or CANDIDATES
    rows, count, elapsed = study(cands)
    print(markdown(rows))
    print()
    print(f"thermal noise in band at ff_hot: " + ", ".join(f"{k} {v:.3g}" for k, v in THERMAL.items())
          + f"; total {P_THERMAL:.3g} V^2 (sigma per sample {SIGMA_IN:.3g} FS)")
    print(f"{count} records of 2^16 samples in {elapsed:.0f} s on 3 processes")


if __name__ == "__main__":
    main(sys.argv[1:])

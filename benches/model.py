"""ADAMOD model bench (command): the loop model with its parameters from block simulations at
the corner and sample that signoff gives, then dr_db, qnoise_gain_db and sndr_db.

Block simulations (model/blocks.py: each a deck of benches/, one ngspice thread, through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, in its own folder under $SIGNOFF_DIR; nothing cached):
  ota1      benches/ota1.sp: gain_db, ugb_mhz; noise_uvrms (in band, flicker included) and
            noise_white_nv (the white floor), both .noise estimates of the held PHI2 state
  ota2      benches/ota2.sp: gain_db, ugb_mhz, out_cm_phi1_v (V2's common mode, held in PHI1)
  dac1      benches/dac1.sp on the extracted array: each element's differential weight c_i
  dac2      benches/dac2.sp on the schematic array: the same
  unitcap   benches/unitcap.sp: the unit cells that Ci1 (278 of DAC1's) and Ci2 (139 of
            DAC2's) count
  quant     benches/quant_mc.sp: the quantizer's bisection on the extracted ladder with the
            sample's mismatch, V2 from a source at ota2's out_cm_phi1_v, NSRCH decisions a
            slice (measure.thresholds reads it); the only bisection of the sign-off: the row
            quant_thr_mismatch reads this bench's thr_err_max_mv
The loop (model/adamod_loop.sv, section Signal flow of the architecture):
  V1[n+1] = g1 V1[n] + c1 (1/2) (X[n] - Y1[n]),  V2[n+1] = g2 V2[n] + c2 2k (X[n] + V1[n] - Y2[n])
with, for an integrator of sampling-to-integrating ratio b (INT1: C_tot1 / Ci1 = 1/2; INT2:
(C_tot2 + Cs2) / Ci2 = 2) and OTA gain A, feedback factor beta = 1 / (1 + b), phase t_s:
  g = (1 + 1/A) / (1 + (1 + b)/A)                       (leak, finite gain)
  c = r (1 - exp(-2 pi UGB beta t_s)) / (1 + (1 + b)/A)   (r: the drawn capacitor ratio over
                                                          the table's; linear settling)
Thresholds t_i = t_i(table) + e_i / (k FS) (e_i the quant bench's errors, V), DAC weights
w_m,i = c_i / sum c.  Thermal noise, input-referred in 20 Hz-20 kHz (V^2, FS = 1 V, 0 dBFS =
0.5 V^2), enters as seeded white input noise of the same in-band power:
  ktc_int1    4 k T / (C_tot1 OSR), C_tot1 the extracted array's mean total per side
  ota1_inband noise_uvrms^2 (the top plates reset to VCM: a factor of about 1 to the input)
  ota1_folded S_w (pi/2) beta1 UGB1 / OSR (the white floor S_w sampled in the closed loop's
              noise bandwidth, spread over 0..fs/2)
  int2_ktc    4 k T 2 / (C_tot2 OSR) x (pi / OSR)^2 / 3 (INT2's two sampling capacitors, first-
              order shaped when referred to the input)
Figures (all from the model; records of 2^16 samples, 256 warm-up samples dropped, one
run of the model compiled by Verilator, model/run.py):
  qnoise_gain_db   the row qnoise_gain (measure/qgain.py): at each cell of the grid, 21 levels
                   of -60..-20 dBFS in 2 dB steps x three tone bins (61, 263, 503: 1.19,
                   5.14, 9.82 kHz; the last puts its second harmonic near the band's top),
                   the mean in-band noise of NREP = 3 records that differ only in the tone's
                   start phase, for each side; the gain per cell is the uniform side's
                   mean over the drawn side's, the figure the least over the 63 cells.  Both sides without thermal noise, with
                   the sample's thresholds from the bisection (extracted ladder, mismatch
                   offsets) and the same DAC treatment, the levels as drawn: the drawn side's
                   DACs weigh n_i / N (the table's unit counts), the uniform side's 1/15, so
                   DAC1's element mismatch is left to sndr_peak; in-band noise counts the
                   harmonics on both sides alike.
  qnoise_gain_spread_db  the jackknife standard error of qnoise_gain_db over the start
                   phases (each left out in turn, on both sides)
  qnoise_gain_asbuilt_db information only, not the row: the drawn side with the sample's DAC
                   weights (DAC1 extracted) against the uniform side's phase-0 records, one
                   record a cell, as the figure stood until the third review
  dr_db            60 + the least SNR of a -60 dBFS tone at two bins, thermal noise included
  sndr_db          the least SNDR of a -3 dBFS tone at two bins, the sample's DAC weights
  thr_err_max_mv   the largest threshold error of the bisection (row quant_thr_mismatch)
  cpu_min          the bench's own CPU minutes: itself, its ngspice children and the compiled model
A mismatch sample past the most that a row on the loop's figures reads (loop_samples: 10,
from the rows' samples in the configuration's files) runs the bisection alone, with OTA2's
bench for V2's common mode, and prints v2_cm_v, thr_err_max_mv, thr0..thr14_err_mv and
cpu_min: at tt, samples 11-30 serve quant_thr_mismatch only, and the loop model there would
be figures that no row reads (the sample comes from signoff's run folder, NAME_sample_N).
Every parameter is printed with its source, and written at full precision to params.json in
the run folder (for model studies with the same block figures).  A failed simulation, a
missing figure or a failed model run exits 1.
"""

import json
import math
import re
import resource
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "design" / "levels"))
import table  # noqa: E402
import run as loopmodel  # noqa: E402
import blocks  # noqa: E402
from params import (AMPS_DB, BINS, BUDGET, FS, K, NREP, NSAMP, NWARM, OSR, QBINS, block_parameters,  # noqa: E402
                    drawn_record, loop_record, qgain_cell_name, qgain_cells, qgain_grid, quantizer,
                    threshold_parameters, uniform_record)
from measure import qgain, thresholds  # noqa: E402
from measure.spectrum import analyse, decode, psd  # noqa: E402


def say(name, value, source):
    """A parameter or figure: `name = value`, and where it comes from."""
    print(f"{name} = {value:.6g}")
    print(f"#   {name}: {source}")


def amp(db):
    return 10 ** (db / 20)


CURVE_DB = list(range(-90, 1, 6))      # the datasheet's SNDR and SNR against input level


def records(p, tab, sigma, seed, curves):
    """The model's records by group: (name, levels that decode it, records).  qnoise_gain's
    groups run the grid (QBINS x AMPS_DB) once per start phase, phase outermost."""
    base = dict(nsamp=NSAMP, nwarm=NWARM)
    uni_levels = [(2 * j - 15) / 15 for j in range(16)]
    grid = qgain_grid()
    groups = [
        ("drawn", tab["L"], [drawn_record(p, tab, amp=amp(db), bin=b, phase=ph, seed=1, **base)
                             for ph, b, db in grid]),
        ("uniform", uni_levels, [uniform_record(p, amp=amp(db), bin=b, phase=ph, seed=1, **base)
                                 for ph, b, db in grid]),
        ("asbuilt", tab["L"], [loop_record(p, tab, amp=amp(db), bin=b, seed=1, **base)
                               for b in QBINS for db in AMPS_DB]),
        ("dr", tab["L"], [loop_record(p, tab, amp=amp(-60), bin=b, seed=100 + seed, sigma=sigma, **base)
                          for b in BINS]),
        ("sndr", tab["L"], [loop_record(p, tab, amp=amp(-3), bin=b, seed=200 + seed, sigma=sigma, **base)
                            for b in BINS]),
    ]
    if curves:
        groups.append(("curve", tab["L"], [loop_record(p, tab, amp=amp(db), bin=BINS[0], seed=300 + i,
                                                       sigma=sigma, **base) for i, db in enumerate(CURVE_DB)]))
        groups.append(("curve_uniform", uni_levels, [uniform_record(p, amp=amp(db), bin=BINS[0], seed=300 + i,
                                                                    sigma=sigma, **base)
                                                     for i, db in enumerate(CURVE_DB)]))
    return groups


def write_curves(folder, got, codes):
    """curves.json for the datasheet's plots (docs/gen_plots.py): SNDR and SNR against level,
    drawn and uniform levels, and the spectra of the -60 and -3 dBFS records (first bin)."""
    out = {"level_dbfs": CURVE_DB, "bin": BINS[0], "nsamp": NSAMP, "fs_hz": 1.28e6}
    for name in ("curve", "curve_uniform"):
        out[name] = {"sndr_db": [f["sndr_db"] for f in got[name]], "snr_db": [f["snr_db"] for f in got[name]]}
    for name, (c, levels) in codes.items():
        out[f"spectrum_{name}"] = [round(10 * math.log10(max(x, 1e-30) / 0.5), 2) for x in psd(decode(c, levels))]
    (Path(folder) / "curves.json").write_text(json.dumps(out))


LOOP_ROW_FILES = ("signoff/adamod.limits.toml", "signoff/adamod.toml")


def loop_samples(files=LOOP_ROW_FILES):
    """The most mismatch samples that any row on one of the loop's figures reads (every
    model.* figure but thr_err_max_mv): rows without samples read the nominal run only."""
    most = 0
    for f in files:
        rows = tomllib.loads((ROOT / f).read_text()).get("spec", [])
        for row in rows:
            fig = row.get("figure", "")
            if fig.startswith("model.") and fig != "model.thr_err_max_mv":
                most = max(most, int(row.get("samples", 0)))
    return most


def sample_index(folder):
    """The mismatch sample of a run from signoff's run folder (NAME_sample_N), or None."""
    m = re.search(r"_sample_(\d+)$", Path(folder).name)
    return int(m.group(1)) if m else None


def thresholds_only(corner, tab):
    """A sample that only quant_thr_mismatch reads: the bisection and what it needs (OTA2's
    common mode), no loop."""
    _, v2cm, err_v = quantizer(corner, tab)
    print(f"# model bench at {corner.name}, sample {sample_index(corner.folder)}: the bisection only; no row on the "
          f"loop's figures reads a sample past {loop_samples()}, so the loop model was not run")
    say("v2_cm_v", v2cm, "schematic: benches/ota2.sp out_cm_phi1_v (transient)")
    for name, (value, source) in threshold_parameters(err_v).items():
        say(name, value, source)


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime) / 60


def main():
    try:
        corner = blocks.Corner.from_env()
        seed = int(corner.seed) if corner.seed else 0
        tab = table.load()
        index = sample_index(corner.folder)
        if index is not None and index > loop_samples():
            thresholds_only(corner, tab)
            say("cpu_min", cpu_minutes(), "the bench's own CPU time (user + system, itself and its ngspice children), minutes")
            return 0
        p, noise = block_parameters(corner, tab)
        # Every parameter at full precision, for model studies with this run's block figures.
        (Path(corner.folder) / "params.json").write_text(json.dumps({"p": p, "noise": noise}))
        thermal = sum(noise.values())
        sigma = math.sqrt(thermal * OSR) / FS
        groups = records(p, tab, sigma, seed, curves=not corner.seed)
        flat = [r for _, _, recs in groups for r in recs]
        results = loopmodel.run(flat, procs=1, workdir=corner.folder)
        got, codes, i = {}, {}, 0
        for name, levels, recs in groups:
            res = results[i:i + len(recs)]
            if name in ("drawn", "uniform"):
                got[name] = [qgain.inband_noise(c, levels, r.bin, r.nsamp) for r, (c, _) in zip(recs, res)]
            else:
                got[name] = [analyse(decode(c, levels), r.bin) for r, (c, _) in zip(recs, res)]
            if name in ("dr", "sndr"):
                codes[{"dr": "m60", "sndr": "m3"}[name]] = (res[0][0], levels)
            if name == "sndr":
                peak = max(pk for _, pk in res)
            i += len(recs)
        if not corner.seed:
            write_curves(corner.folder, got, codes)
        drawn, uniform = qgain_cells(got["drawn"]), qgain_cells(got["uniform"])
        fig = qgain.estimate(drawn, uniform)
    except (blocks.BlockError, thresholds.QuantError, RuntimeError, ValueError, KeyError, OSError) as e:
        print(f"error: model bench: {e}", file=sys.stderr)
        return 1
    # As built: the sample's DAC weights (DAC1 extracted) on the drawn side, ideal ones on the
    # uniform side, one record a cell at phase 0 (the uniform side's first replicate).
    asbuilt = np.array([10 * math.log10(u / d["noise"]) for u, d in zip(uniform[:, 0], got["asbuilt"])])
    worst_ab = int(np.argmin(asbuilt))
    print(f"# model bench at {corner.name}, seed {corner.seed or 'none (nominal)'}")
    for name, (value, source) in p.items():
        say(name, value, source)
    q60 = max(drawn[c].mean() for c in range(drawn.shape[0]) if AMPS_DB[c % len(AMPS_DB)] == -60) * FS ** 2
    print("# noise budget, input-referred in 20 Hz-20 kHz (V^2): model figure / architecture budget")
    for name, v in list(noise.items()) + [("qnoise_m60", q60)]:
        print(f"#   {name:12s} {v:.3g} / {BUDGET[name]:.3g}")
    say("thermal_v2", thermal, "model: sum of the thermal terms")
    say("qnoise_m60_v2", q60, f"model: in-band quantization noise of the drawn levels at -60 dBFS, mean of {NREP} start phases, the larger bin")
    say("noise_sigma_fs", sigma, "model: white input noise per sample with the thermal terms' in-band power")
    print("# qnoise_gain per cell (dB, mean of the start phases): level dBFS: " + "; ".join(
        f"bin {b}: " + " ".join(f"{fig['gain_db'][j * len(AMPS_DB) + a]:.2f}" for a in range(len(AMPS_DB)))
        for j, b in enumerate(QBINS)))
    say("qnoise_gain_db", fig["least_db"],
        f"model: least over {drawn.shape[0]} cells ({len(AMPS_DB)} levels x {len(QBINS)} bins) of the uniform "
        f"levels' in-band noise less the drawn levels', each the mean of {NREP} start phases; both sides the "
        f"sample's thresholds, DACs as drawn (n_i/N, uniform 1/15), harmonics counted; at {qgain_cell_name(fig['cell'])}")
    say("qnoise_gain_spread_db", fig["spread_db"],
        f"model: jackknife standard error of qnoise_gain_db over the {NREP} start phases (one left out at a time, both sides)")
    say("qnoise_median_db", fig["median_db"], "model: median of the same cells")
    # Information only, not the row: the drawn side gets the sample's mismatched DAC weights
    # and the uniform side ideal ones, so DAC1's element mismatch counts as quantization noise
    # on one side only (it belongs to sndr_peak), and one deterministic record a cell.
    say("qnoise_gain_asbuilt_db", float(asbuilt[worst_ab]),
        f"model, information only (not the row qnoise_gain): the drawn side with the sample's DAC weights, "
        f"one record a cell at phase 0; least of {asbuilt.size} at {qgain_cell_name(worst_ab)}")
    say("dr_db", 60 + min(f["snr_db"] for f in got["dr"]),
        "model: 60 dB + the least SNR of a -60 dBFS tone at two bins, thermal noise included (the OTA terms are .noise estimates: ngspice has no periodic noise analysis)")
    say("sndr_db", min(f["sndr_db"] for f in got["sndr"]),
        "model: the least SNDR of a -3 dBFS tone at two bins, thermal noise included")
    say("peak_v2k", peak, "model: largest |V2/k| of the -3 dBFS records")
    say("cpu_min", cpu_minutes(), "the bench's own CPU time (user + system, itself, its ngspice children and the compiled model), minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())

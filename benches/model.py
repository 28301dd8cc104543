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
            slice (measure.thresholds reads it)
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
Figures: dr_db = 60 + the least SNR of a -60 dBFS tone at two bins; qnoise_gain_db = the least,
over -60..-20 dBFS in 2 dB steps at two bins, of the in-band noise of uniform 4-bit levels
(same FS, midpoint thresholds moved by the same threshold errors) less that of the drawn
levels, no thermal noise; sndr_db = the least SNDR of a -3 dBFS tone at two bins.  Records of
2^16 samples (256 warm-up samples dropped), one Icarus process.  Every parameter is printed
with its source; every figure comes from the model.  A failed simulation, a missing figure
or a failed model run exits 1.
"""

import json
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "design" / "levels"))
import table  # noqa: E402
import run as loopmodel  # noqa: E402
import blocks  # noqa: E402
from params import (AMPS_DB, BINS, BUDGET, FS, K, NSAMP, NWARM, OSR, block_parameters,  # noqa: E402
                    loop_record, uniform_record)
from measure import thresholds  # noqa: E402
from measure.spectrum import analyse, decode, psd  # noqa: E402


def say(name, value, source):
    """A parameter or figure: `name = value`, and where it comes from."""
    print(f"{name} = {value:.6g}")
    print(f"#   {name}: {source}")


def amp(db):
    return 10 ** (db / 20)


CURVE_DB = list(range(-90, 1, 6))      # the datasheet's SNDR and SNR against input level


def records(p, tab, sigma, seed, curves):
    """The model's records by group: (name, levels that decode it, records)."""
    base = dict(nsamp=NSAMP, nwarm=NWARM)
    uni_levels = [(2 * j - 15) / 15 for j in range(16)]
    groups = [
        ("qnoise", tab["L"], [loop_record(p, tab, amp=amp(db), bin=b, seed=1, **base)
                              for b in BINS for db in AMPS_DB]),
        ("uniform", uni_levels, [uniform_record(p, amp=amp(db), bin=b, seed=1, **base)
                                 for b in BINS for db in AMPS_DB]),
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


def main():
    try:
        corner = blocks.Corner.from_env()
        seed = int(corner.seed) if corner.seed else 0
        tab = table.load()
        p, noise = block_parameters(corner, tab)
        thermal = sum(noise.values())
        sigma = math.sqrt(thermal * OSR) / FS
        groups = records(p, tab, sigma, seed, curves=not corner.seed)
        flat = [r for _, _, recs in groups for r in recs]
        results = loopmodel.run(flat, procs=1, workdir=corner.folder)
        got, codes, i = {}, {}, 0
        for name, levels, recs in groups:
            res = results[i:i + len(recs)]
            got[name] = [analyse(decode(c, levels), r.bin) for r, (c, _) in zip(recs, res)]
            if name in ("dr", "sndr"):
                codes[{"dr": "m60", "sndr": "m3"}[name]] = (res[0][0], levels)
            if name == "sndr":
                peak = max(pk for _, pk in res)
            i += len(recs)
        if not corner.seed:
            write_curves(corner.folder, got, codes)
    except (blocks.BlockError, thresholds.QuantError, RuntimeError, ValueError, KeyError, OSError) as e:
        print(f"error: model bench: {e}", file=sys.stderr)
        return 1
    gain = np.array([10 * math.log10(u["noise"] / d["noise"]) for u, d in zip(got["uniform"], got["qnoise"])])
    worst = int(np.argmin(gain))
    print(f"# model bench at {corner.name}, seed {corner.seed or 'none (nominal)'}")
    for name, (value, source) in p.items():
        say(name, value, source)
    q60 = max(f["noise"] for f, db in zip(got["qnoise"], AMPS_DB * len(BINS)) if db == -60) * FS ** 2
    print("# noise budget, input-referred in 20 Hz-20 kHz (V^2): model figure / architecture budget")
    for name, v in list(noise.items()) + [("qnoise_m60", q60)]:
        print(f"#   {name:12s} {v:.3g} / {BUDGET[name]:.3g}")
    say("thermal_v2", thermal, "model: sum of the thermal terms")
    say("qnoise_m60_v2", q60, "model: in-band quantization noise of the drawn levels at -60 dBFS, the larger bin")
    say("noise_sigma_fs", sigma, "model: white input noise per sample with the thermal terms' in-band power")
    say("qnoise_gain_db", float(gain[worst]),
        f"model: least of {gain.size} records, at {AMPS_DB[worst % len(AMPS_DB)]} dBFS, bin {BINS[worst // len(AMPS_DB)]}")
    say("qnoise_median_db", float(np.median(gain)), "model: median of the same records")
    say("dr_db", 60 + min(f["snr_db"] for f in got["dr"]),
        "model: 60 dB + the least SNR of a -60 dBFS tone at two bins, thermal noise included (the OTA terms are .noise estimates: ngspice has no periodic noise analysis)")
    say("sndr_db", min(f["sndr_db"] for f in got["sndr"]),
        "model: the least SNDR of a -3 dBFS tone at two bins, thermal noise included")
    say("peak_v2k", peak, "model: largest |V2/k| of the -3 dBFS records")
    return 0


if __name__ == "__main__":
    sys.exit(main())

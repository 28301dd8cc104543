"""The loop model's parameters from the block simulations of one corner and sample
(the model bench, benches/model.py, and the loop bench, benches/loop.py, share them).

block_parameters(corner, tab) runs the block decks (model/blocks.py) and returns every
parameter of model/adamod_loop.sv with its source, and the thermal noise terms; the
equations are in benches/model.py's docstring.  loop_record() (the sample's DAC
weights), drawn_record() (the levels as drawn) and uniform_record() make model records with
them.
"""

import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))
import blocks  # noqa: E402
import run as loopmodel  # noqa: E402
from measure import qgain, thresholds  # noqa: E402

K = 0.5
FS = 1.0
OSR = 32
TCLK = 781.25e-9
T_SETTLE = 0.45 * TCLK           # PHI2 less the gaps and the delayed phases' edges
KB = 1.380649e-23
INT1, INT2 = ROOT / "ip" / "int1.sp", ROOT / "ip" / "int2.sp"
BINS = [61, 263]                 # 1.19 kHz and 5.14 kHz in a 2^16 record at 1.28 MHz
# qnoise_gain's tones: bin 503 (9.82 kHz) puts its second harmonic near the band's top, where
# the NTF suppresses least, so an even-order error of the thresholds shows there
QBINS = BINS + [503]
AMPS_DB = list(range(-60, -19, 2))
NSAMP, NWARM = 1 << 16, 256
NREP = 3                         # start phases a cell of the qnoise_gain grid (measure/qgain.py)
NSRCH = 7                        # decisions a slice, as the quant benches: a 0.5 mV bracket
# The architecture's noise budget (section Budgets), V^2 in band, for the printout.
BUDGET = {"ktc_int1": 1.7e-10, "ota1_inband": 0.8e-10, "ota1_folded": 0.8e-10,
          "int2_ktc": 0.3e-10, "qnoise_m60": 2.2e-10}


def qgain_grid():
    """qnoise_gain's records in order, (start phase, tone bin, level dBFS): phase outermost."""
    return [(ph, b, db) for ph in qgain.phases(NREP) for b in QBINS for db in AMPS_DB]


def qgain_cells(values):
    """Per-record figures in qgain_grid()'s order as a (cells x NREP) array, cell = bin-major,
    level-minor."""
    return np.array(values, dtype=float).reshape(NREP, len(QBINS) * len(AMPS_DB)).T


def qgain_cell_name(c):
    return f"{AMPS_DB[c % len(AMPS_DB)]} dBFS, bin {QBINS[c // len(AMPS_DB)]}"


def cells(path, name):
    """The unit-cell count (m) of instance name in a parent's netlist (ip/int2.sp: XCIP, XCSP; INT1's Ci1 is drawn in the first DAC's array)."""
    import re
    for line in Path(path).read_text().splitlines():
        if line.split()[:1] == [name]:
            m = re.search(r"\bm=(\d+)", line)
            if m:
                return int(m.group(1))
    raise blocks.BlockError(f"{path}: no instance {name} with m=N")


def integrator(gain_db, ugb_mhz, b, ratio):
    """(leak g, coefficient factor c) of a delaying SC integrator (module docstring)."""
    a = 10 ** (gain_db / 20)
    beta = 1 / (1 + b)
    settle = 1 - math.exp(-2 * math.pi * ugb_mhz * 1e6 * beta * T_SETTLE)
    g = (1 + 1 / a) / (1 + (1 + b) / a)
    c = ratio * settle / (1 + (1 + b) / a)
    return g, c


def weights(fig, name):
    c = np.array([fig[f"cel{i}_ff"] for i in range(15)])
    if not np.all(c > 0):
        raise blocks.BlockError(f"{name}: an element weight is not positive: {c}")
    return c


def quantizer(corner, tab):
    """OTA2's figures (benches/ota2.sp), V2's common mode where OTA2 holds it in PHI1, and
    the quantizer's threshold errors (V, differential V2) from the bisection at that common
    mode (benches/quant_mc.sp, the sample's mismatch, NSRCH decisions a slice)."""
    sim = blocks.simulate
    o2, _ = sim("benches/ota2.sp", corner, "ota2", need=("gain_db", "ugb_mhz", "out_cm_phi1_v"))
    v2cm = o2["out_cm_phi1_v"]
    _, qdir = sim("benches/quant_mc.sp", corner, "quant",
                  params={"v2cm_mc": f"{v2cm:.6g}", "nsrch": NSRCH})
    qf = thresholds.analyse(qdir, tab["t"])
    return o2, v2cm, np.array([qf[f"thr{j}_err_mv"] for j in range(15)]) * 1e-3


def threshold_parameters(err_v):
    """thr_err_max_mv and thr0..thr14_err_mv (mV) with their source."""
    p = {"thr_err_max_mv": (float(np.max(np.abs(err_v))) * 1e3,
                            f"extracted ladder, schematic slices: benches/quant_mc.sp bisection, {NSRCH} "
                            "decisions a slice, V2 common mode v2_cm_v")}
    for j in range(15):
        p[f"thr{j}_err_mv"] = (err_v[j] * 1e3, "as thr_err_max_mv")
    return p


def block_parameters(corner, tab):
    """Every parameter of the model at this corner and sample, from the block simulations."""
    sim = blocks.simulate
    o1, _ = sim("benches/ota1.sp", corner, "ota1",
                need=("gain_db", "ugb_mhz", "noise_uvrms", "noise_white_nv"))
    o2, v2cm, err_v = quantizer(corner, tab)
    cel = [f"cel{i}_ff" for i in range(15)]
    d1, _ = sim("benches/dac1.sp", corner, "dac1", need=cel + ["ctot_p_pf", "ctot_n_pf", "ci1_pf"])
    d2, _ = sim("benches/dac2.sp", corner, "dac2", need=cel + ["ctot_p_pf", "ctot_n_pf"])
    uc, _ = sim("benches/unitcap.sp", corner, "unitcap", need=("cu1_ff", "cu2_ff"))
    c1 = weights(d1, "dac1")
    c2 = weights(d2, "dac2")
    ci1 = d1["ci1_pf"] * 1e3     # fF: Ci1 drawn in the first DAC's array, extracted
    ci2, cs2 = cells(INT2, "XCIP"), cells(INT2, "XCSP")
    # Each integrator's DAC charge over its Ci (c_i holds both sides), against the table's
    # 1/2 (INT1) and 2k = 1 (INT2); b: the sampling capacitance on the summing node over Ci.
    r1 = (c1.sum() / 2) / ci1 / 0.5
    r2 = (c2.sum() / 2) / (ci2 * uc["cu2_ff"]) / (2 * K)
    b1 = (c1.sum() / 2) / ci1
    b2 = (tab["N"] + cs2) / ci2
    g1, k1 = integrator(o1["gain_db"], o1["ugb_mhz"], b1, r1)
    g2, k2 = integrator(o2["gain_db"], o2["ugb_mhz"], b2, r2)
    temp_k = corner.temp + 273.15
    ctot1 = (d1["ctot_p_pf"] + d1["ctot_n_pf"]) / 2 * 1e-12
    ctot2 = (d2["ctot_p_pf"] + d2["ctot_n_pf"]) / 2 * 1e-12
    s_w = (o1["noise_white_nv"] * 1e-9) ** 2
    noise = {
        "ktc_int1": 4 * KB * temp_k / (ctot1 * OSR),
        "ota1_inband": (o1["noise_uvrms"] * 1e-6) ** 2,
        "ota1_folded": s_w * (math.pi / 2) * (1 / (1 + b1)) * o1["ugb_mhz"] * 1e6 / OSR,
        "int2_ktc": 4 * KB * temp_k * 2 / (ctot2 * OSR) * (math.pi / OSR) ** 2 / 3,
    }
    p = {
        "ota1_gain_db": (o1["gain_db"], "schematic: benches/ota1.sp gain_db (AC)"),
        "ota1_ugb_mhz": (o1["ugb_mhz"], "schematic: benches/ota1.sp ugb_mhz (AC)"),
        "ota1_noise_uvrms": (o1["noise_uvrms"], "schematic: benches/ota1.sp noise_uvrms, a .noise estimate (no periodic noise analysis)"),
        "ota1_noise_white_nv": (o1["noise_white_nv"], "schematic: benches/ota1.sp noise_white_nv, a .noise estimate"),
        "ota2_gain_db": (o2["gain_db"], "schematic: benches/ota2.sp gain_db (AC)"),
        "ota2_ugb_mhz": (o2["ugb_mhz"], "schematic: benches/ota2.sp ugb_mhz (AC)"),
        "v2_cm_v": (v2cm, "schematic: benches/ota2.sp out_cm_phi1_v (transient)"),
        "dac1_ctot_pf": (ctot1 * 1e12, "extracted: benches/dac1.sp ctot_p_pf, ctot_n_pf (AC)"),
        "dac2_ctot_pf": (ctot2 * 1e12, "schematic: benches/dac2.sp ctot_p_pf, ctot_n_pf (AC)"),
        "cu1_ff": (uc["cu1_ff"], "schematic: benches/unitcap.sp"),
        "cu2_ff": (uc["cu2_ff"], "schematic: benches/unitcap.sp"),
        "ci1_ff": (ci1, "extracted: benches/dac1.sp ci1_pf (AC)"),
        "ci2_cells": (ci2, "schematic: ip/int2.sp XCIP m"),
        "cs2_cells": (cs2, "schematic: ip/int2.sp XCSP m"),
        "ratio1": (r1, "extracted: (sum c_i / 2) / ci1_ff / (1/2)"),
        "ratio2": (r2, "schematic: (sum c_i / 2) / (ci2_cells cu2) / 2k"),
        "g1": (g1, "model: leak of INT1 from ota1_gain_db"),
        "c1": (k1, "model: INT1's coefficient factor from ratio1, ota1_gain_db, ota1_ugb_mhz"),
        "g2": (g2, "model: leak of INT2 from ota2_gain_db"),
        "c2": (k2, "model: INT2's coefficient factor from ratio2, ota2_gain_db, ota2_ugb_mhz"),
    }
    p.update(threshold_parameters(err_v))
    for j in range(15):
        p[f"w1_{j}"] = (c1[j] / c1.sum(), "extracted: benches/dac1.sp cel_ff (AC)")
    for j in range(15):
        p[f"w2_{j}"] = (c2[j] / c2.sum(), "schematic: benches/dac2.sp cel_ff (AC)")
    for name, v in noise.items():
        p[f"{name}_v2"] = (v, "model from the figures above (module docstring)")
    return p, noise


def loop_record(p, tab, **kw):
    """A model record with this corner's block parameters."""
    t = list(np.asarray(tab["t"], float) + np.array([p[f"thr{j}_err_mv"][0] for j in range(15)]) * 1e-3 / (K * FS))
    w1 = [p[f"w1_{j}"][0] for j in range(15)]
    w2 = [p[f"w2_{j}"][0] for j in range(15)]
    return loopmodel.Record(t=t, w1=w1, w2=w2, g1=p["g1"][0], g2=p["g2"][0], c1=p["c1"][0],
                            c2=p["c2"][0], k=K, **kw)


def drawn_record(p, tab, **kw):
    """The drawn levels with both DACs as drawn (weights n_i / N of the table, no element
    mismatch, which belongs to sndr_peak) and the sample's thresholds: the drawn side of
    qnoise_gain."""
    t = list(np.asarray(tab["t"], float) + np.array([p[f"thr{j}_err_mv"][0] for j in range(15)]) * 1e-3 / (K * FS))
    w = [n / tab["N"] for n in tab["n"]]
    return loopmodel.Record(t=t, w1=w, w2=w, k=K, g1=p["g1"][0], g2=p["g2"][0], c1=p["c1"][0],
                            c2=p["c2"][0], **kw)


def uniform_record(p, **kw):
    """Uniform 4-bit levels, same FS, midpoint thresholds moved by the same errors."""
    lev = [(2 * j - 15) / 15 for j in range(16)]
    t = [(lev[j] + lev[j + 1]) / 2 + p[f"thr{j}_err_mv"][0] * 1e-3 / (K * FS) for j in range(15)]
    return loopmodel.Record(t=t, w1=[1 / 15] * 15, k=K, g1=p["g1"][0], g2=p["g2"][0],
                            c1=p["c1"][0], c2=p["c2"][0], **kw)



"""qnoise_gain: the in-band quantization noise of uniform 4-bit levels less that of the drawn
levels, estimated so that it does not hang on one deterministic record.

A loop without thermal noise is deterministic, and one record's in-band noise carries
pattern noise (idle tones) that moves with any digit of any parameter: the least over the
grid of single records moved by 0.4 dB when the parameters were rounded to six digits (the
third review's finding S2).  So at each cell of the grid (input level, tone bin) the
model runs R records per side that differ only in the tone's start phase (fixed phases,
PHASES below; nothing else changes), and:

  N_s(c)      = (1/R) sum_r noise_s(c, r)             mean in-band noise of side s at cell c
  G(c)        = 10 log10(N_uniform(c) / N_drawn(c))   the gain at cell c, dB
  least       = min_c G(c)                            the figure (qnoise_gain_db)
  spread      = sqrt((R-1)/R sum_r (least_(r) - mean_r least_(r))^2)
                the jackknife standard error of least: least_(r) is the same figure with
                replicate r (the r-th start phase, on both sides) left out

noise_s(c, r) is the in-band power of the decoded record outside the tone's bins, harmonics
counted, the same on both sides (measure.spectrum.analyse, "noise").  Replicates are paired
across sides (the same phase on both), so the spread is that of the paired comparison.

inband_noise() reads one record; estimate() takes the two (cells x R) arrays.  A record of
the wrong length or with a code outside 0..15, fewer than two replicates, arrays of unequal
shapes, or a noise that is not a positive finite number raise ValueError.
"""

import math

import numpy as np

from measure.spectrum import analyse, decode

GOLDEN = (math.sqrt(5) - 1) / 2


def phases(count):
    """Start phases of the replicates (radians): 0 first, then the golden-ratio sequence, so
    that no two are a half turn apart (a sign-flipped input) for any count."""
    if count < 1:
        raise ValueError("phases: need at least one replicate")
    return [2 * math.pi * ((r * GOLDEN) % 1.0) for r in range(count)]


def inband_noise(codes, levels, tone_bin, nsamp):
    """In-band noise power (FS^2, harmonics counted) of one record of codes 0..15."""
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size != nsamp:
        raise ValueError(f"record of {codes.size} codes, expected {nsamp}")
    if codes.size and (codes.min() < 0 or codes.max() > 15):
        raise ValueError("record: a code outside 0..15")
    noise = analyse(decode(codes, levels), tone_bin)["noise"]
    if not (math.isfinite(noise) and noise > 0):
        raise ValueError(f"record: in-band noise {noise} is not positive")
    return noise


def _checked(a, name):
    a = np.asarray(a, dtype=float)
    if a.ndim != 2 or a.shape[0] < 1:
        raise ValueError(f"{name}: need a (cells x replicates) array")
    if a.shape[1] < 2:
        raise ValueError(f"{name}: {a.shape[1]} replicate(s); the spread needs at least 2")
    if not np.all(np.isfinite(a)) or not np.all(a > 0):
        raise ValueError(f"{name}: a noise power that is not a positive finite number")
    return a


def _least(drawn, uniform):
    gain = 10 * np.log10(uniform.mean(axis=1) / drawn.mean(axis=1))
    return gain, int(np.argmin(gain))


def estimate(drawn, uniform):
    """The figure from the noise powers of both sides, each (cells x replicates):
    least_db, cell (index of the least), gain_db (per cell), spread_db (jackknife standard
    error of least_db over the replicates), median_db (median of gain_db)."""
    d, u = _checked(drawn, "drawn"), _checked(uniform, "uniform")
    if d.shape != u.shape:
        raise ValueError(f"drawn {d.shape} and uniform {u.shape} differ in shape")
    gain, worst = _least(d, u)
    reps = d.shape[1]
    loo = []
    for r in range(reps):
        keep = [j for j in range(reps) if j != r]
        g, w = _least(d[:, keep], u[:, keep])
        loo.append(g[w])
    loo = np.array(loo)
    spread = math.sqrt((reps - 1) / reps * float(np.sum((loo - loo.mean()) ** 2)))
    return {"least_db": float(gain[worst]), "cell": worst, "gain_db": gain,
            "spread_db": spread, "median_db": float(np.median(gain))}

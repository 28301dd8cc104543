"""Spectra of the modulator's output: windowed FFT, in-band power, SNR and SNDR of a tone.

The record y[n] (in units of FS) is windowed with a Hann window and turned into a
one-sided power spectrum P_k, scaled so that sum_k P_k is the mean square of y (a sine of
amplitude A gives A^2/2 over its bins; white noise of variance s^2 gives s^2 over 0..fs/2).
A tone is meant to be coherent (an integer bin b, as the model makes it), so Hann keeps it
within bins b-1..b+1; TONE_HALF = 2 bins each side are taken as the tone.

In band is 20 Hz to 20 kHz at fs = 1.28 MHz: bins ceil(20/df)..floor(20000/df), df = fs/N.
In-band noise is the in-band power outside the tone bins, scaled up by the share of the
band the tone bins took (so it estimates noise over the whole band).  SNDR counts every
in-band bin but the tone's; SNR also leaves out harmonics 2..5 of the tone (their bins,
+/- TONE_HALF).

Usage: python3 -m measure.spectrum CODES LEVELS_JSON BIN
  CODES is a model output file (one record a line: hex codes, then peak |V2/k|),
  LEVELS_JSON the table whose L_j decode code j; prints sndr_db, snr_db, noise_db per record.
"""

import json
import math
import sys
from pathlib import Path

import numpy as np

FS_HZ = 1.28e6
F_LO = 20.0
F_HI = 20e3
TONE_HALF = 2


def psd(y):
    """One-sided Hann-windowed power per bin, sum = mean square of y."""
    y = np.asarray(y, dtype=float)
    n = y.size
    if y.ndim != 1 or n < 64 or not np.all(np.isfinite(y)):
        raise ValueError("psd: need a finite 1-D record of at least 64 samples")
    w = np.hanning(n + 1)[:n]  # periodic Hann
    spec = np.fft.rfft(y * w)
    p = np.abs(spec) ** 2 / (n * np.sum(w ** 2))
    p[1:] *= 2.0
    if n % 2 == 0:
        p[-1] /= 2.0
    return p


def band_bins(n, fs=FS_HZ, f_lo=F_LO, f_hi=F_HI):
    """Indices of the bins from f_lo to f_hi in an n-point record."""
    df = fs / n
    lo, hi = math.ceil(f_lo / df), math.floor(f_hi / df)
    if hi < lo or hi > n // 2:
        raise ValueError(f"band {f_lo}-{f_hi} Hz is not inside a {n}-point record at {fs} Hz")
    return np.arange(lo, hi + 1)


def _near(bins, centre, half=TONE_HALF):
    return (bins >= centre - half) & (bins <= centre + half)


def analyse(y, tone_bin, fs=FS_HZ, f_lo=F_LO, f_hi=F_HI):
    """Figures of one record with a tone at tone_bin: powers in FS^2 and ratios in dB."""
    p = psd(y)
    n = len(y)
    band = band_bins(n, fs, f_lo, f_hi)
    if not band[0] + TONE_HALF <= tone_bin <= band[-1] - TONE_HALF:
        raise ValueError(f"tone bin {tone_bin} is not inside the band {band[0]}..{band[-1]}")
    tone = _near(band, tone_bin)
    signal = float(np.sum(p[band[tone]]))
    rest = ~tone
    noise = float(np.sum(p[band[rest]])) * band.size / np.count_nonzero(rest)
    clean = rest.copy()
    for h in range(2, 6):
        clean &= ~_near(band, h * tone_bin)
    noise_only = float(np.sum(p[band[clean]])) * band.size / np.count_nonzero(clean)
    return {
        "signal": signal,
        "noise": noise,          # in-band, all but the tone (noise and distortion)
        "noise_clean": noise_only,  # in-band, all but the tone and harmonics 2..5
        "sndr_db": 10 * math.log10(signal / noise),
        "snr_db": 10 * math.log10(signal / noise_only),
        "noise_db": 10 * math.log10(noise / 0.5),  # in dBFS: 0 dBFS = a full-scale sine, 0.5 FS^2
    }


def read_codes(path):
    """Model output: a list of (codes as an int array, peak |V2/k|).  Garbled lines raise."""
    text = Path(path).read_text()
    records = []
    for lineno, line in enumerate(text.splitlines(), 1):
        parts = line.split()
        if len(parts) != 2 or not parts[0] or any(c not in "0123456789abcdef" for c in parts[0]):
            raise ValueError(f"{path}:{lineno}: not a line of hex codes and a peak")
        codes = np.frombuffer(parts[0].encode(), dtype=np.uint8)
        codes = np.where(codes >= ord("a"), codes - ord("a") + 10, codes - ord("0")).astype(int)
        records.append((codes, float(parts[1])))
    if not records:
        raise ValueError(f"{path}: no records")
    return records


def decode(codes, levels):
    """y[n] = L_code[n], as the decoder's look-up table does."""
    levels = np.asarray(levels, dtype=float)
    if levels.size != 16:
        raise ValueError("decode: need 16 levels")
    return levels[np.asarray(codes)]


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    levels = json.loads(Path(argv[1]).read_text())["L"]
    for i, (codes, peak) in enumerate(read_codes(argv[0])):
        f = analyse(decode(codes, levels), int(argv[2]))
        print(f"record {i}: sndr_db = {f['sndr_db']:.2f} snr_db = {f['snr_db']:.2f} "
              f"noise_db = {f['noise_db']:.2f} peak_v2k = {peak:.4f}")


if __name__ == "__main__":
    main(sys.argv[1:])

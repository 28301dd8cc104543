"""Tests of measure.spectrum: known answers, edges of the band, garbled input."""

import math

import numpy as np
import pytest

from measure import spectrum

N = 1 << 16


def tone(amp, b, n=N):
    return amp * np.sin(2 * np.pi * b * np.arange(n) / n)


def test_sine_power_and_white_noise_in_band():
    sigma = 1e-3
    band = spectrum.band_bins(N)
    assert (band[0], band[-1]) == (2, 1024)                        # 20 Hz .. 20 kHz at 19.53 Hz
    expect = sigma ** 2 * band.size / (N / 2)                      # white: share of 0..fs/2
    figs = [spectrum.analyse(tone(0.5, 61) + sigma * np.random.RandomState(s).standard_normal(N), 61)
            for s in range(8)]                                     # one record scatters ~6%
    assert np.mean([f["signal"] for f in figs]) == pytest.approx(0.125, rel=0.01)  # A^2/2
    assert np.mean([f["noise"] for f in figs]) == pytest.approx(expect, rel=0.08)
    assert np.mean([f["sndr_db"] for f in figs]) == pytest.approx(10 * math.log10(0.125 / expect), abs=0.5)


def test_out_of_band_tone_is_not_in_band_noise():
    rng = np.random.RandomState(3)
    base = tone(0.5, 61) + 1e-4 * rng.standard_normal(N)
    with_oob = base + tone(0.3, 5000)                              # 97.7 kHz, outside the band
    a, b = spectrum.analyse(base, 61), spectrum.analyse(with_oob, 61)
    assert b["noise"] == pytest.approx(a["noise"], rel=0.05)


def test_harmonic_counts_in_sndr_not_snr():
    rng = np.random.RandomState(5)
    y = tone(0.5, 61) + tone(0.005, 183) + 1e-5 * rng.standard_normal(N)  # 3rd at -40 dBc
    f = spectrum.analyse(y, 61)
    assert f["sndr_db"] == pytest.approx(40.0, abs=0.3)
    assert f["snr_db"] > 70


def test_tone_outside_band_or_bad_record_fails():
    with pytest.raises(ValueError):
        spectrum.analyse(tone(0.5, 61), 3000)
    with pytest.raises(ValueError):
        spectrum.psd([1.0, float("nan")] * 64)
    with pytest.raises(ValueError):
        spectrum.decode([0, 1], [0.0] * 15)


def test_read_codes_known_and_garbled(tmp_path):
    good = tmp_path / "codes.txt"
    good.write_text("0f7a 1.125000\n")
    (codes, peak), = spectrum.read_codes(good)
    assert list(codes) == [0, 15, 7, 10] and peak == 1.125
    for text in ("", "0f7g 1.0\n", "0f7a\n"):
        bad = tmp_path / "bad.txt"
        bad.write_text(text)
        with pytest.raises(ValueError):
            spectrum.read_codes(bad)
    with pytest.raises(FileNotFoundError):
        spectrum.read_codes(tmp_path / "missing.txt")

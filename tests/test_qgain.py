"""measure.qgain: the qnoise_gain estimator (mean over start phases, least over cells,
jackknife spread), and the model records that feed it."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))
from measure import qgain  # noqa: E402
import run as loopmodel  # noqa: E402

UNI = [(2 * j - 15) / 15 for j in range(16)]


def test_known_answer_least_and_cell():
    # Uniform noise twice the drawn in every cell (3.01 dB) but cell 5 (1.5 times: 1.76 dB).
    d = np.full((42, 3), 1e-9)
    u = np.full((42, 3), 2e-9)
    u[5] = 1.5e-9
    f = qgain.estimate(d, u)
    assert f["least_db"] == pytest.approx(10 * math.log10(1.5), abs=1e-9)   # 1.761, not 3.01 or 4.77
    assert f["cell"] == 5
    assert f["spread_db"] == pytest.approx(0.0, abs=1e-12)                  # every replicate alike
    assert f["median_db"] == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_known_answer_mean_before_ratio_and_jackknife():
    # One cell, three replicates: the gain is of the means (10 log10 2 = 3.01 dB), not the
    # mean of the per-record gains (10 log10 of 1, 2, 3 averaged: 2.59 dB).
    d = np.array([[1.0, 1.0, 1.0]])
    u = np.array([[1.0, 2.0, 3.0]])
    f = qgain.estimate(d, u)
    assert f["least_db"] == pytest.approx(3.0103, abs=1e-4)
    loo = np.array([10 * math.log10(2.5), 10 * math.log10(2.0), 10 * math.log10(1.5)])
    se = math.sqrt(2 / 3 * np.sum((loo - loo.mean()) ** 2))
    assert f["spread_db"] == pytest.approx(se, rel=1e-12)
    assert f["spread_db"] == pytest.approx(1.2842, abs=1e-3)


def test_equal_sides_give_zero():
    rng = np.random.default_rng(3)
    a = rng.uniform(1e-10, 1e-9, size=(42, 3))
    f = qgain.estimate(a, a.copy())
    assert f["least_db"] == 0.0
    assert abs(f["least_db"]) <= f["spread_db"] + 1e-12


def test_least_picked_in_both_orders_and_swap_flips_sign():
    d = np.ones((3, 2))
    u = np.array([[2.0, 2.0], [1.25, 1.25], [1.6, 1.6]])        # 3.01, 0.97, 2.04 dB
    f = qgain.estimate(d, u)
    assert f["least_db"] == pytest.approx(10 * math.log10(1.25)) and f["cell"] == 1
    g = qgain.estimate(d[::-1], u[::-1])
    assert g["least_db"] == pytest.approx(10 * math.log10(1.25)) and g["cell"] == 1
    s = qgain.estimate(u, d)                                    # sides swapped
    assert s["least_db"] == pytest.approx(-10 * math.log10(2.0)) and s["cell"] == 0
    same = qgain.estimate(np.ones((1, 2)), 2 * np.ones((1, 2)))
    swapped = qgain.estimate(2 * np.ones((1, 2)), np.ones((1, 2)))
    assert same["least_db"] == pytest.approx(-swapped["least_db"]) and same["least_db"] > 0


@pytest.mark.parametrize("bad", [
    np.full((4, 3), np.nan), np.zeros((4, 3)), -np.ones((4, 3)), np.ones((4, 1)), np.ones(4),
    np.ones((0, 3)),
])
def test_garbled_arrays_fail(bad):
    with pytest.raises(ValueError):
        qgain.estimate(bad, np.ones_like(bad) if bad.size else np.ones((0, 3)))


def test_shapes_must_agree():
    with pytest.raises(ValueError):
        qgain.estimate(np.ones((4, 3)), np.ones((4, 2)))


def test_short_or_garbled_record_fails():
    codes = np.tile(np.arange(16), 256)                          # 4096 codes
    assert qgain.inband_noise(codes, UNI, 5, 4096) > 0
    with pytest.raises(ValueError):
        qgain.inband_noise(codes[:4000], UNI, 5, 4096)          # short
    bad = codes.copy()
    bad[7] = 16
    with pytest.raises(ValueError):
        qgain.inband_noise(bad, UNI, 5, 4096)                    # a code outside 0..15
    with pytest.raises(ValueError):
        qgain.inband_noise(codes.reshape(64, 64), UNI, 5, 4096)  # not one record


def test_phases():
    ph = qgain.phases(5)
    assert ph[0] == 0.0 and len(set(ph)) == 5
    for a in ph:
        for b in ph:
            assert abs(abs(a - b) - math.pi) > 0.1                # never a sign-flipped replicate
    with pytest.raises(ValueError):
        qgain.phases(0)


def model_noise(levels, t, w, phases, tmp_path, amp=0.05, nsamp=4096, tone=5):
    recs = [loopmodel.Record(amp=amp, bin=tone, t=t, w1=w, phase=ph, nsamp=nsamp, nwarm=64) for ph in phases]
    got = loopmodel.run(recs, procs=1, workdir=tmp_path)
    return [qgain.inband_noise(c, levels, tone, nsamp) for c, _ in got]


def test_model_records_equal_levels_zero_and_phase_moves_record(tmp_path):
    # The same levels and thresholds on both sides: the same records, 0 dB, no spread.
    t = [(UNI[j] + UNI[j + 1]) / 2 for j in range(15)]
    ph = qgain.phases(3)
    a = model_noise(UNI, t, [1 / 15] * 15, ph, tmp_path / "a")
    b = model_noise(UNI, t, [1 / 15] * 15, ph, tmp_path / "b")
    f = qgain.estimate(np.array([a]), np.array([b]))
    assert f["least_db"] == 0.0 and f["spread_db"] == 0.0
    # The start phase reaches the loop: the replicates differ.
    assert len(set(a)) == 3


def test_study_rounding_and_missing_run(tmp_path):
    import qgain_study
    assert qgain_study.rounded(1.23456789, 6) == 1.23457
    assert qgain_study.rounded(-0.000987654321, 3) == -0.000988
    assert qgain_study.rounded(1.23456789, 0) == 1.23456789          # 0: full precision
    with pytest.raises(OSError):
        qgain_study.study([tmp_path], [(0.96, 140)], procs=1, workdir=tmp_path / "w")
    (tmp_path / "params.json").write_text("{\"p\": {\"g1\": [1.0, \"x\"]")  # garbled
    with pytest.raises(ValueError):
        qgain_study.study([tmp_path], [(0.96, 140)], procs=1, workdir=tmp_path / "w")


def test_study_error_parts():
    import qgain_study
    e = [float(j + 1) for j in range(15)]                  # 1..15 mV, unequal at every slice
    p = {f"thr{j}_err_mv": (e[j], "s") for j in range(15)}
    odd = [qgain_study.errors(p, part="odd")[f"thr{j}_err_mv"][0] for j in range(15)]
    even = [qgain_study.errors(p, part="even")[f"thr{j}_err_mv"][0] for j in range(15)]
    assert odd[0] == -7.0 and odd[14] == 7.0 and odd[7] == 0.0    # (1 - 15) / 2, (15 - 1) / 2
    assert even == [8.0] * 15                                      # (1 + 15) / 2 everywhere
    assert [o + v for o, v in zip(odd, even)] == e
    half = qgain_study.errors(p, scale=0.5)
    assert half["thr3_err_mv"] == (2.0, "s") and p["thr3_err_mv"] == (4.0, "s")
    with pytest.raises(ValueError):
        qgain_study.errors(p, part="both")
    with pytest.raises(KeyError):
        qgain_study.errors({"thr0_err_mv": (1.0, "s")})

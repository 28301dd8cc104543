"""measure/thresholds.py: the quant bench's thresholds and staircase, on hand-made runs
(tests/cases/quant, written by its make_cases.py with the known answers in its header)."""
import json
from pathlib import Path

import pytest

from measure import thresholds

CASES = Path(__file__).resolve().parent / "cases" / "quant"
T_TABLE = json.loads((Path(__file__).resolve().parents[1] / "design" / "levels" / "levels.json").read_text())["t"]


def test_known_thresholds_and_their_signs():
    figures = thresholds.analyse(CASES / "known", T_TABLE)
    for j in range(15):
        assert figures[f"thr{j}_err_mv"] == pytest.approx((j - 7) * 0.3 - 0.5, abs=1e-6)
    assert figures["thr_err_max_mv"] == pytest.approx(2.6, abs=1e-6)
    assert figures["v2_cm_v"] == pytest.approx(0.91)
    assert figures["v2_unsettled_mv"] == pytest.approx(0.4, abs=1e-6)


def test_worst_slice_found_in_either_order():
    figures = thresholds.analyse(CASES / "reversed", T_TABLE)
    assert figures["thr14_err_mv"] == pytest.approx(-2.6, abs=1e-6)
    assert figures["thr0_err_mv"] == pytest.approx(1.6, abs=1e-6)
    assert figures["thr_err_max_mv"] == pytest.approx(2.6, abs=1e-6)
    assert figures["v2_unsettled_mv"] == pytest.approx(0.0, abs=1e-9)


def test_staircase_counts_the_non_monotonic_slice_and_the_largest_flip():
    figures = thresholds.analyse(CASES / "stair", T_TABLE)
    assert figures["stair_nonmono"] == 1
    assert figures["stair_worst_flip_mv"] == pytest.approx(1.0, abs=1e-6)


def test_bracket_and_monotonic_helpers():
    import numpy as np
    assert thresholds.bracket(np.array([2e-3, -1e-3, 1e-3]), np.array([True, False, True])) == pytest.approx(0.0)
    with pytest.raises(thresholds.QuantError):
        thresholds.bracket(np.array([1e-3, 2e-3]), np.array([False, True]) & False)
    with pytest.raises(thresholds.QuantError):  # a 0 one millivolt above a 1
        thresholds.bracket(np.array([1e-3, 0.0]), np.array([False, True]))
    assert thresholds.monotonic(np.array([False, False, True]))
    assert not thresholds.monotonic(np.array([True, False, True]))


@pytest.mark.parametrize("case", ["product", "product_reversed"])
def test_product_wiring_finds_the_worst_wrong_side_in_either_order(case):
    figures = thresholds.analyse(CASES / case, T_TABLE)
    assert figures["product_wrong_side_mv"] == pytest.approx(6.0, abs=1e-6)
    assert figures["product_wrong_side_count"] == 2
    assert figures["product_reach_mv"] == pytest.approx(6.0, abs=1e-6)


def test_product_reach_and_one_sided_test():
    import numpy as np
    table_v = np.array([0.0, 0.1])
    assert thresholds.reach(np.array([0.003, -0.004, 0.105, 0.098]), table_v) == pytest.approx(0.005)
    assert thresholds.reach(np.array([-0.004, 0.003, 0.098, 0.105]), table_v) == pytest.approx(0.005)
    with pytest.raises(thresholds.QuantError):
        thresholds.reach(np.array([0.003, 0.004, 0.105, 0.098]), table_v)


@pytest.mark.parametrize("case", ["nobracket", "garbled", "missing", "product_oneside"])
def test_bad_input_fails(case):
    with pytest.raises(thresholds.QuantError):
        thresholds.analyse(CASES / case, T_TABLE)


def test_main_exits_nonzero_on_bad_input(capsys):
    assert thresholds.main(["x", str(CASES / "garbled")]) == 1
    assert "error" in capsys.readouterr().err

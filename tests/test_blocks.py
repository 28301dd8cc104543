"""model/blocks.py: composing a bench deck for a corner, and reading its figures."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import blocks  # noqa: E402
import params  # noqa: E402

CASES = ROOT / "tests" / "cases" / "blocks"
LEAVES = {"ladder", "ota1"}


def corner(tmp_path, seed="7"):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return blocks.Corner(header, netlist, 70.0, 1.71, seed, "ss_cold", tmp_path)


def test_inline_drops_leaf_subckts_and_keeps_their_params():
    lines = blocks.inline(CASES / "deck.sp", LEAVES)
    text = "\n".join(lines)
    assert ".subckt ladder" not in text.lower()
    assert "ladder_f0" in text                      # the leaf file's .params stay
    assert ".subckt tgate " in text                 # a file that is no leaf stays whole
    assert not any(line.lower().startswith(".include") for line in lines)


def test_inline_fails_on_a_missing_or_looping_include(tmp_path):
    bad = tmp_path / "bad.sp"
    bad.write_text("title\n.include nothere.sp\n")
    with pytest.raises(blocks.BlockError):
        blocks.inline(bad, LEAVES)
    with pytest.raises(blocks.BlockError):
        blocks.inline(CASES / "loops.sp", LEAVES)


def test_set_params_sets_only_the_named_params():
    lines = [".param vin=0.4 xvin=7 vin2=3", ".param nsrch={12} other=1", "R1 a b vin=9"]
    out = blocks.set_params(lines, {"vin": "-0.7", "nsrch": 8})
    assert out[0] == ".param vin=-0.7 xvin=7 vin2=3"
    assert out[1] == ".param nsrch=8 other=1"
    assert out[2] == "R1 a b vin=9"                 # not a .param line
    with pytest.raises(blocks.BlockError):
        blocks.set_params(lines, {"vinn": 1})


def test_compose_puts_the_corner_first_and_one_thread(tmp_path):
    c = corner(tmp_path)
    sp = blocks.compose(CASES / "deck.sp", c, tmp_path / "run.sp", {"vin": 0.3}, LEAVES)
    lines = sp.read_text().splitlines()
    assert lines[0].startswith("ADAMOD test deck")
    assert lines[1] == f".include {c.header}"
    assert ".temp 70" in lines and ".param vdd=1.71" in lines and ".option seed=7" in lines
    assert lines.index(f".include {c.netlist}") < lines.index(".param vin=0.3 xvin=7 vin2=3")
    assert lines[lines.index(".control") + 1] == "set num_threads=1"
    nominal = blocks.compose(CASES / "deck.sp", corner(tmp_path, seed=""), tmp_path / "n.sp", None, LEAVES)
    assert not any(line.startswith(".option seed") for line in nominal.read_text().splitlines())


def test_figures_reads_name_value_lines_last_wins():
    log = "gain_db = 7.5e+01\nx_ugb   =  2.4e7\nnote: dc = used\ngain_db = 76\nbad = nan-ish\n"
    got = blocks.figures(log)
    assert got == {"gain_db": 76.0, "x_ugb": 2.4e7}


def test_corner_from_env_needs_signoff(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.Corner.from_env({"SIGNOFF_DIR": str(tmp_path)})
    c = corner(tmp_path)
    env = {"SIGNOFF_HEADER": str(c.header), "SIGNOFF_NETLIST": str(c.netlist), "SIGNOFF_TEMP": "0",
           "SIGNOFF_VDD": "1.71", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "ss_cold"}
    got = blocks.Corner.from_env(env)
    assert got.temp == 0.0 and got.vdd == 1.71 and got.seed == ""
    env["SIGNOFF_HEADER"] = str(tmp_path / "none.spice")
    with pytest.raises(blocks.BlockError):
        blocks.Corner.from_env(env)


def test_integrator_leak_and_coefficient():
    # A = 1000 (60 dB), settled: g = 1.001 / (1 + (1 + b) / 1000), c = 1 / (1 + (1 + b) / 1000)
    g, c = params.integrator(60.0, 1e6, 0.5, 1.0)
    assert g == pytest.approx(1.001 / 1.0015, rel=1e-9)
    assert c == pytest.approx(1 / 1.0015, rel=1e-9)
    g2, c2 = params.integrator(60.0, 1e6, 2.0, 1.0)
    assert g2 == pytest.approx(1.001 / 1.003, rel=1e-9) and g2 < g
    # the capacitor ratio scales the coefficient, not the leak
    g3, c3 = params.integrator(60.0, 1e6, 0.5, 1.066)
    assert g3 == g and c3 == pytest.approx(1.066 * c, rel=1e-12)
    # slow settling: 1 MHz with beta 2/3 over 0.45 T leaves exp(-2 pi 1e6 (2/3) 351.6e-9)
    _, c4 = params.integrator(200.0, 1.0, 0.5, 1.0)
    assert c4 == pytest.approx(1 - 2.718281828 ** (-2 * 3.14159265 * 1e6 * (2 / 3) * 0.45 * 781.25e-9), rel=1e-6)


def test_cells_reads_an_instance_count(tmp_path):
    # INT2's Ci2 and Cs2 are counts of cells; INT1's Ci1 is drawn in the first DAC's array, and
    # the model reads it from the dac1 bench (ci1_pf), so int1 has no XCIP of its own.
    assert params.cells(params.INT2, "XCIP") == 139
    assert params.cells(params.INT2, "XCSP") == 139
    with pytest.raises(blocks.BlockError):
        params.cells(params.INT1, "XCIP")
    f = tmp_path / "x.sp"
    f.write_text("XCIPX a b cap m=5\nXCIP a b cap w=1\n")
    with pytest.raises(blocks.BlockError):
        params.cells(f, "XCIP")          # no m= on the named instance
    with pytest.raises(blocks.BlockError):
        params.cells(f, "XCSP")


def test_thin_couplings_drops_only_small_couplings_of_drawn_cells(tmp_path):
    src = tmp_path / "cells.spice"
    src.write_text("\n".join([
        ".subckt ladder A B VSS",
        "Cw0 A B 0.4f",             # a small coupling: dropped
        "Cw1 A net_1 3e-16",        # dropped
        "Cw2 A VSS 0.1f",           # to ground: kept, however small
        "Cw3 A B 0.6e-15",          # above the bar: kept
        "Cw4 net_1 B 2.0e-13",      # kept
        ".ends",
        ".subckt ota1 X Y VSS",
        "CWX X Y 0.1f",             # not a drawn cell: kept
        ".ends",
    ]) + "\n")
    out = tmp_path / "thin.spice"
    dropped, kept, farads = blocks.thin_couplings(src, out, ["ladder"], 0.5e-15)
    assert (dropped, kept) == (2, 2)
    assert farads == pytest.approx(0.7e-15, rel=1e-9)
    text = out.read_text()
    assert "Cw0" not in text and "Cw1" not in text
    assert all(name in text for name in ("Cw2", "Cw3", "Cw4", "CWX", ".ends"))
    # with a bar below every coupling, nothing goes
    assert blocks.thin_couplings(src, out, ["ladder"], 1e-18)[:2] == (0, 4)


def test_thin_couplings_fails_on_an_unread_value(tmp_path):
    src = tmp_path / "cells.spice"
    src.write_text(".subckt ladder A B VSS\nCw0 A B {cw}\n.ends\n")
    with pytest.raises(blocks.BlockError):
        blocks.thin_couplings(src, tmp_path / "thin.spice", ["ladder"], 0.5e-15)
    with pytest.raises(OSError):
        blocks.thin_couplings(tmp_path / "missing.spice", tmp_path / "thin.spice", ["ladder"], 0.5e-15)

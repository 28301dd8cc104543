"""Writes the reference ladder netlist ip/ladder.sp from the levels table.

The ladder is a string of identical res_high_po unit resistors from VREFN to VREFP.  Tap i
sits at TAP(i) = VCM + k t_(i+1) FS / 2 (k = 0.5, FS = VREFP - VREFN, VCM the string's
midpoint), that is at the fraction f_i = 1/2 + k t_(i+1) / 2 of the string above VREFN.
With t_j = m_j / N (m_j an integer), every f_i is a multiple of 1/(4N), so the string is
4N equal units and each segment holds a whole number of them, proportional to its tap
difference.  Every unit has the same body and the same contact heads (the kit's model
puts the heads of both ends in one series rhead), so the tap ratios are unit counts at
every corner and temperature, whatever the head-to-body ratio does.

The file also defines .param ladder_f0 .. ladder_f14 (the fractions above) outside the
subcircuit, so that benches compare the taps with the table without typing the values.

The layout (layout/ladder.tcl) reads the same unit size, segment counts and decoupling size
from a Tcl file that this generator writes with --tcl, so a change of the table or of the
constants below redraws the ladder as it rewrites the netlist.  The cell carries no estimated
wire loads: it is drawn, and what is simulated is its extraction.  The taps' runs to the
comparators are the quantizer's wiring, not the ladder's.

Usage: python3 design/levels/gen_ladder.py [table.json] [--tcl build/layout/ladder_params.tcl]
"""

import argparse
import math
import sys
from fractions import Fraction
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import table  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "ip" / "ladder.sp"

K = Fraction(1, 2)          # V2 scale: the quantizer decides on V2 / k (architecture, Signal flow)
MAX_UNITS = 2000            # a string longer than this is not sensible; then change the unit plan

# Unit resistor: res_high_po at the kit's 5.73 um width (its widest drawn width), l = 2.25 um.
# Typical: head 345.8 / (5.73 + 0.156) = 59 ohm, body 325 * (2.25 + 0.247) / 5.73 = 142 ohm,
# so about 200 ohm per unit; 4N = 556 units give about 111 kohm, 9 uA from 1.0 V (<= 20 uA).
# Matching sets the size: the kit's mismatch is 6.3 % / sqrt(w) on the contact heads and
# 2.06 % / sqrt(w l) on the body, so the unit's sigma is about 0.8 % here (2.2 % at
# w = 2.85, l = 0.5, where the heads dominate).  A tap at the fraction f of M units moves by
# sigma sqrt(f (1 - f) / M) of FS: at 2.85 x 0.5, 30 mismatch draws at tt gave a largest
# tap error (of the 15) of mean + 3 sigma = 1.8 mV, over the 1 mV tap budget (architecture,
# Blocks and ports); 6 x 2.4 gave 0.63 mV, 10 x 4.86 gave 0.32 mV (operating point, the
# ladder under its comparators).
UNIT_W = 5.73
UNIT_L = 2.25
UNIT_OHM_TT = 345.8312 / (UNIT_W - 0.001 + 0.1558) + 325.0 * (UNIT_L + 0.247) / (UNIT_W - 0.001)

# Tap decoupling: one cap_mim_m3_1 of 30 x 30 um per tap, 2.0 fF/um2 * 30.15^2 = 1.82 pF.
# A kick on one tap alone decays with that tap's Thevenin resistance (<= 28 kohm) in
# <= 51 ns.  A kick common to all taps (the preamps' tails follow V2's step, and their
# gates couple it to every tap) decays only through the two end segments, 2 x 166 units
# in parallel, about 16.6 kohm on 15 x 1.84 pF: near 0.46 us, so part of it is still there
# at the next decision (the ladder bench reads about 1.7 mV at tt).  Smaller decoupling
# settles sooner but takes a larger kick at the decision itself (10 x 10 um, run with a
# 2.85 x 0.5 unit of the same resistance: 0.6 mV before the decision, twice the kick just
# after CLKC rises); the choice rests with the
# quantizer's threshold bench.
DECAP_W = 30.0



def fractions(levels):
    """f_i = 1/2 + k t_(i+1) / 2, i = 0..14, as exact fractions of the string above VREFN."""
    n = levels["n"]
    total = sum(n)
    # Exact thresholds from the unit counts: t_j = (L_(j-1) + L_j) / 2, L_j = (sum_{i<j} n_i - sum_{i>=j} n_i) / N.
    lev = [Fraction(sum(n[:j]) - sum(n[j:]), total) for j in range(len(n) + 1)]
    t = [(lev[j - 1] + lev[j]) / 2 for j in range(1, len(lev))]
    for exact, stored in zip(t, levels["t"]):
        if abs(float(exact) - stored) > 1e-12:
            raise ValueError("the stored thresholds disagree with the unit counts")
    return [Fraction(1, 2) + K * tj / 2 for tj in t]


def segments(f):
    """Unit counts from VREFN to TAP0, TAP0 to TAP1, ..., TAP14 to VREFP."""
    edges = [Fraction(0)] + list(f) + [Fraction(1)]
    steps = [b - a for a, b in zip(edges, edges[1:])]
    if any(step <= 0 for step in steps):
        raise ValueError("taps are not strictly increasing")
    units = math.lcm(*(step.denominator for step in steps))
    if units > MAX_UNITS:
        raise ValueError(f"the string would need {units} units")
    return [int(step * units) for step in steps], units


def netlist(levels):
    f = fractions(levels)
    counts, units = segments(f)
    taps = [f"TAP{i}" for i in range(15)]
    nodes = ["VREFN"] + taps + ["VREFP"]
    lines = [
        "* ladder: tapered res_high_po reference string with tap decoupling.",
        "* GENERATED by design/levels/gen_ladder.py from design/levels/levels.json: do not edit;",
        "* change the table or the generator and run 'make build'.",
        f"* a = {levels['a']}, N = {levels['N']}, k = {K}: TAP(i) = VCM + k t_(i+1) FS / 2",
        f"* {units} identical units, res_high_po w = {UNIT_W} l = {UNIT_L} "
        f"(about {UNIT_OHM_TT:.0f} ohm typical, string {units * UNIT_OHM_TT / 1e3:.0f} kohm)",
        "* units per segment, VREFN -> TAP0 -> ... -> TAP14 -> VREFP: " + " ".join(map(str, counts)),
        "* Drawn by layout/ladder.tcl from the same values (make layout); the modulator's benches",
        "* simulate its extraction.  No estimated wire loads here: the taps' runs to the",
        "* comparators are the quantizer's wiring.",
        "* fraction of the string above VREFN, per tap:",
    ]
    lines += [f"*   TAP{i}: {float(fi):.9f} = {fi.numerator}/{fi.denominator}" for i, fi in enumerate(f)]
    lines.append("* the same fractions as parameters, for the benches:")
    lines += [f".param ladder_f{i} = {float(fi):.12f}" for i, fi in enumerate(f)]
    lines.append(f".subckt ladder VREFP VREFN {' '.join(taps)} VSS")
    lines.append("* Units run upward; r0 (the model's head end) always faces VREFN, body on VSS.")
    for s, count in enumerate(counts):
        low, high = nodes[s], nodes[s + 1]
        for u in range(count):
            a = low if u == 0 else f"s{s}_{u}"
            b = high if u == count - 1 else f"s{s}_{u + 1}"
            lines.append(f"XR{s}_{u} {a} {b} VSS sky130_fd_pr__res_high_po w={UNIT_W} l={UNIT_L}")
    lines.append("* Tap decoupling, MIM top plate on the tap, bottom plate (metal3) on VSS.")
    for tap in taps:
        lines.append(f"XCD{tap[3:]} {tap} VSS sky130_fd_pr__cap_mim_m3_1 w={DECAP_W} l={DECAP_W} mult=1")
    lines.append(".ends ladder")
    return "\n".join(lines) + "\n"


def layout_params(levels):
    """The layout's inputs as Tcl: unit size, decoupling size and units per segment.

    The layout mirrors the string's two halves about TAP7, which needs equal counts at equal
    distances from the middle; the table's n_i = n_(14-i) gives that, and it is checked here.
    """
    counts, units = segments(fractions(levels))
    if counts != counts[::-1] or units % 2:
        raise ValueError("the segment counts are not symmetric about TAP7: the mirrored layout needs them so")
    lines = [
        "# GENERATED by design/levels/gen_ladder.py --tcl from design/levels/levels.json: do not edit.",
        "# The reference ladder's layout inputs, the same values that ip/ladder.sp is written from.",
        f"set ladder_unit_w {UNIT_W}",
        f"set ladder_unit_l {UNIT_L}",
        f"set ladder_decap_w {DECAP_W}",
        "# units per segment, VREFN -> TAP0 -> ... -> TAP14 -> VREFP",
        f"set ladder_counts {{{' '.join(map(str, counts))}}}",
        f"set ladder_units {units}",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write ip/ladder.sp (and the layout's inputs) from the levels table.")
    parser.add_argument("table", nargs="?", help="levels table (default: design/levels/levels.json)")
    parser.add_argument("--tcl", help="also write the layout's inputs to this Tcl file")
    args = parser.parse_args(argv)
    levels = table.load(args.table) if args.table else table.load()
    OUT.write_text(netlist(levels))
    print(f"wrote {OUT}")
    if args.tcl:
        path = Path(args.tcl)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(layout_params(levels))
        print(f"wrote {path}")


if __name__ == "__main__":
    main()

"""The one table of ADAMOD's atanh levels (architecture, section 'Levels: the one table').

Element i (i = 0..14) of each DAC holds n_i unit capacitors, n_i = n_(14-i).
Level j (j = 0..15), with the j lowest elements at VREFP:
    L_j = (sum_{i<j} n_i - sum_{i>=j} n_i) / N,   N = sum n_i
so L_0 = -1 and L_15 = +1 (in units of FS).  The n_i follow
    y(x) = atanh(a x) / atanh(a)   on   x_j = (2j - 15) / 15,
rounded:  n_i = round(N_target (y(x_(i+1)) - y(x_i)) / 2).
Comparator thresholds are the midpoints t_j = (L_(j-1) + L_j) / 2, j = 1..15;
comparator i (i = 0..14) decides against t_(i+1), and its output is T[i].

Usage:  python3 design/levels/table.py A N_TARGET   writes design/levels/levels.json
"""

import json
import math
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
TABLE = HERE / "levels.json"
ELEMENTS = 15


def counts(a, n_target):
    """Unit counts n_i of the 15 elements for the atanh law of strength a."""
    if not 0 < a < 1 or n_target < ELEMENTS:
        raise ValueError(f"need 0 < a < 1 and N >= {ELEMENTS}, got a={a}, N={n_target}")
    y = [math.atanh(a * (2 * j - ELEMENTS) / ELEMENTS) / math.atanh(a) for j in range(ELEMENTS + 1)]
    n = [max(1, round(n_target * (y[i + 1] - y[i]) / 2)) for i in range(ELEMENTS)]
    for i in range(ELEMENTS // 2):  # exact symmetry, whatever the rounding did
        n[ELEMENTS - 1 - i] = n[i]
    return n


def levels(n):
    """L_j, j = 0..15, in units of FS, from the unit counts."""
    total = sum(n)
    return [(sum(n[:j]) - sum(n[j:])) / total for j in range(len(n) + 1)]


def thresholds(level):
    """t_j = (L_(j-1) + L_j) / 2 for j = 1..15, in units of FS."""
    return [(level[j - 1] + level[j]) / 2 for j in range(1, len(level))]


def make(a, n_target):
    n = counts(a, n_target)
    level = levels(n)
    return {"a": a, "n_target": n_target, "N": sum(n), "n": n, "L": level, "t": thresholds(level),
            "generator": "design/levels/table.py"}


def load(path=TABLE):
    """The committed table; a missing or garbled file raises."""
    table = json.loads(Path(path).read_text())
    n = table["n"]
    if len(n) != ELEMENTS or sum(n) != table["N"] or n != n[::-1] or levels(n) != table["L"]:
        raise ValueError(f"{path}: the table is not self-consistent")
    return table


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    TABLE.write_text(json.dumps(make(float(sys.argv[1]), int(sys.argv[2])), indent=1) + "\n")
    print(f"wrote {TABLE}")

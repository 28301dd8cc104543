"""Reads and checks the placement that layout/dac1_array.tcl writes (build/layout/dac1_array.place).

Each line: row column side element, with side P or N and element an index, "ci" (a unit of
INT1's integrating capacitor Ci1, drawn in the same array) or "spare".
The checks are the array's plan (ADAMOD architecture, section Layout; design review S3):
- every element has n_i units on each side, and Ci1 the schematic's count on each side;
- a column holds element units or Ci1 units, never both (one top-plate strap a column);
- P units on even columns, N units on odd ones;
- each P unit at (r, c) has its N twin, same element, at (R-1-r, C-1-c);
- spares only at column ends (first or last row);
- each element's centroid, and Ci1's, on each side within tol slots of that side's centre
  (rows, and columns counted within the side).

Usage: python3 layout/placement.py build/layout/dac1_array.place design/levels/levels.json ip/dac1_array.sp
"""

import json
import re
import sys


def read(path):
    units = {}
    with open(path) as f:
        for lineno, line in enumerate(f, 1):
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            parts = line.split()
            if len(parts) != 4 or parts[2] not in ("P", "N"):
                raise ValueError(f"{path}:{lineno}: not 'row column side element': {line!r}")
            r, c = int(parts[0]), int(parts[1])
            e = parts[3] if parts[3] in ("spare", "ci") else int(parts[3])
            if (r, c) in units:
                raise ValueError(f"{path}:{lineno}: slot ({r}, {c}) twice")
            units[(r, c)] = (parts[2], e)
    if not units:
        raise ValueError(f"{path}: no units")
    return units


def ci_count(path):
    """Ci1's units a side in the array's schematic (instances XCIP_u and XCIN_u)."""
    count = {"P": 0, "N": 0}
    with open(path) as f:
        for line in f:
            m = re.match(r"XCI([PN])_\d+\s", line)
            if m:
                count[m.group(1)] += 1
    if count["P"] == 0 or count["P"] != count["N"]:
        raise ValueError(f"{path}: Ci1 units a side P {count['P']}, N {count['N']}")
    return count["P"]


def centroids(units):
    """Centroid of each (side, element) in slots: (row, column within the side)."""
    acc = {}
    for (r, c), (side, e) in units.items():
        if e == "spare":
            continue
        k = c // 2
        s = acc.setdefault((side, e), [0.0, 0.0, 0])
        s[0] += r
        s[1] += k
        s[2] += 1
    return {key: (s[0] / s[2], s[1] / s[2]) for key, s in acc.items()}


def check(units, n, nci=0, tol=0.75):
    rows = 1 + max(r for r, _ in units)
    cols = 1 + max(c for _, c in units)
    problems = []
    if len(units) != rows * cols:
        problems.append(f"{len(units)} slots in a {rows} x {cols} grid")
    count = {}
    kind = {}
    for (r, c), (side, e) in units.items():
        if e != "spare":
            kind.setdefault(c, set()).add(e == "ci")
        if side != ("P" if c % 2 == 0 else "N"):
            problems.append(f"({r}, {c}): side {side} on a column of the other side")
        twin = units.get((rows - 1 - r, cols - 1 - c))
        if twin is None or twin[1] != e or twin[0] == side:
            problems.append(f"({r}, {c}) {side}{e}: twin at ({rows - 1 - r}, {cols - 1 - c}) is {twin}")
        if e == "spare":
            if r not in (0, rows - 1):
                problems.append(f"({r}, {c}): spare inside a column")
            continue
        count[(side, e)] = count.get((side, e), 0) + 1
    for c, k in sorted(kind.items()):
        if len(k) > 1:
            problems.append(f"column {c}: element units and Ci1 units")
    for side in "PN":
        for i, ni in enumerate(n):
            if count.get((side, i), 0) != ni:
                problems.append(f"{side}{i}: {count.get((side, i), 0)} units, n_{i} = {ni}")
        if count.get((side, "ci"), 0) != nci:
            problems.append(f"{side}ci: {count.get((side, 'ci'), 0)} Ci1 units, schematic {nci}")
    centre = ((rows - 1) / 2.0, (cols // 2 - 1) / 2.0)
    for (side, e), (cr, ck) in sorted(centroids(units).items(), key=str):
        d = max(abs(cr - centre[0]), abs(ck - centre[1]))
        if d > tol:
            problems.append(f"{side}{e}: centroid ({cr:.2f}, {ck:.2f}) is {d:.2f} slots from the centre")
    return problems


def main(argv):
    if len(argv) != 4:
        sys.exit(__doc__)
    units = read(argv[1])
    with open(argv[2]) as f:
        n = json.load(f)["n"]
    problems = check(units, n, ci_count(argv[3]))
    for p in problems:
        print(p)
    if problems:
        sys.exit(f"placement: {len(problems)} problem(s)")
    print(f"placement: {len(units)} slots, every check holds")


if __name__ == "__main__":
    main(sys.argv)

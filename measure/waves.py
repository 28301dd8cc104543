"""Readers shared by the post scripts: a deck's printed parameters and wrdata columns.

Each takes the calling script's own exception class, so that every failure names the
script that met it; a missing, short or garbled input always raises.
"""

import os
import re
import sys

import numpy as np


def run_values(log_text, names, error):
    """The deck's own printed values `name = number`, each exactly once."""
    found = {}
    for name in names:
        hits = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)\s*$", log_text)
        if len(hits) != 1:
            raise error(f"run.log gives {name} {len(hits)} times, not once")
        try:
            found[name] = float(hits[0])
        except ValueError:
            raise error(f"run.log: {name} = {hits[0]!r} is not a number") from None
    return found


def read_columns(path, count, error):
    """(time, data[samples, count]) from a wrdata file with one time column and an optional
    header line of vector names; time must not run backwards."""
    if not path.is_file():
        raise error(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words or number == 1 and not re.match(r"[-+0-9.]", words[0]):
            continue  # the header of vector names
        if len(words) != count + 1:
            raise error(f"{path.name} line {number}: {len(words)} columns, not {count + 1}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise error(f"{path.name} line {number}: not numbers: {line[:60]!r}") from None
    if len(rows) < 2:
        raise error(f"{path.name} holds no waveform")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise error(f"{path.name}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise error(f"{path.name}: time runs backwards")
    return data[:, 0], data[:, 1:]


def crossing(time, wave, level, start, stop, rising):
    """First time in [start, stop) at which wave crosses level in the given direction
    (straight line between samples), or None."""
    inside = np.nonzero((time >= start) & (time < stop))[0]
    if len(inside) < 2:
        return None
    above = wave[inside] > level
    change = np.nonzero(above[1:] != above[:-1])[0]
    for index in change:
        if above[index + 1] == rising:
            a, b = inside[index], inside[index + 1]
            return time[a] + (level - wave[a]) * (time[b] - time[a]) / (wave[b] - wave[a])
    return None


def post_main(argv, analyse, t_table, error, label):
    """The shared entry of a post script: the run folder (argument or $SIGNOFF_DIR), the
    figures of analyse(folder, t_table) printed as `name = value`; exit 1 on any failure."""
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: give the run folder, or set SIGNOFF_DIR", file=sys.stderr)
        return 1
    try:
        figures = analyse(folder, t_table())
    except (error, ValueError, KeyError, OSError) as problem:
        print(f"error: {label} post: {problem}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0

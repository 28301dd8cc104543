"""startup.bias_settle_us: how long the bias current takes to settle after a supply ramp.

Run as `python3 -m measure.settle startup` after benches/startup.sp; reads its run folder
($SIGNOFF_DIR, or a folder given as the second argument):
  run.log              the deck's printed startup_tramp_fast, startup_tramp_slow,
                       startup_tafter and startup_tclk (each once)
  startup_fast.txt     wrdata of one run (one time column, a header of vector names):
  startup_slow.txt     time i_core i_su v1cm v2cm
For each ramp, the end values are means over the last clock period of the record:
I_end of i_core (the bias core's branch, I0), the start-up branch's |i_su|, and each OTA's
output common mode.  The settling time is the last time after the ramp's end at which
|i_core - I_end| > 5 % of I_end, taken where the straight line between two samples
crosses that band, less the ramp's end (0 if the current is within the band from the
ramp's end on).  bias_settle_us is the larger of the two ramps' times.
No settling time is given for a run whose I_end lies outside the bias design window
(1.5 to 4 uA) or whose start-up branch still carries more than 1 % of I_end at the end
(design review R9: a dead bias or a start-up branch left on is not "settled"); nor when a
file is missing, short or garbled.  Each such case prints an error line and exits 1.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

BAND = 0.05                     # settled: within 5 % of the end value
I_WINDOW = (1.5e-6, 4.0e-6)     # bias design window of I0 over the corners (ip/bias.sp)
LEAK_FRACTION = 0.01            # start-up branch "off": below 1 % of I_end
COLUMNS = ("time", "i_core", "i_su", "v1cm", "v2cm")
RAMPS = ("fast", "slow")


class SettleError(Exception):
    pass


def run_values(log_text, prefix):
    """The deck's printed ramp times, time after the ramp and clock period, each exactly once."""
    found = {}
    for key in ("tramp_fast", "tramp_slow", "tafter", "tclk"):
        name = f"{prefix}_{key}"
        hits = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)\s*$", log_text)
        if len(hits) != 1:
            raise SettleError(f"run.log gives {name} {len(hits)} times, not once")
        try:
            value = float(hits[0])
        except ValueError:
            raise SettleError(f"run.log: {name} = {hits[0]!r} is not a number") from None
        if not np.isfinite(value) or value <= 0:
            raise SettleError(f"run.log: {name} = {value} is not a positive time")
        found[key] = value
    return found


def read_record(path):
    """Columns of a wrdata file with the header 'time i_core i_su v1cm v2cm'."""
    if not path.is_file():
        raise SettleError(f"{path} is missing")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise SettleError(f"{path.name} is empty")
    header = tuple(word.lower() for word in lines[0].split())
    if header != COLUMNS:
        raise SettleError(f"{path.name}: header {' '.join(header)!r}, not {' '.join(COLUMNS)!r}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(COLUMNS):
            raise SettleError(f"{path.name} line {number}: {len(words)} columns, not {len(COLUMNS)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise SettleError(f"{path.name} line {number}: not numbers: {line[:60]!r}") from None
        if not all(np.isfinite(values)):
            raise SettleError(f"{path.name} line {number}: not finite: {line[:60]!r}")
        rows.append(values)
    if len(rows) < 3:
        raise SettleError(f"{path.name} holds no waveform")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise SettleError(f"{path.name}: time does not increase")
    return {name: data[:, k] for k, name in enumerate(COLUMNS)}


def window_mean(time, values, start):
    """Time-weighted mean of values over [start, time[-1]] (trapezoids on the samples)."""
    keep = time >= start
    if np.count_nonzero(keep) < 2:
        raise SettleError("fewer than two samples in the last clock period")
    t, v = time[keep], values[keep]
    area = np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2  # np.trapz is gone from numpy 2
    return float(area / (t[-1] - t[0]))


def settle_time(time, current, i_end, t_ramp):
    """Last time after t_ramp at which |current - i_end| > BAND * |i_end|, less t_ramp.

    The last sample outside the band may lie before t_ramp while the line to the next
    sample leaves the band only after it: the crossing, not the sample, counts."""
    limit = BAND * abs(i_end)
    if time[-1] < t_ramp:
        raise SettleError("the record ends before the ramp does")
    out = np.nonzero(np.abs(current - i_end) > limit)[0]
    if out.size == 0:
        return 0.0
    k = out[-1]
    if k == len(time) - 1:
        return max(0.0, float(time[k] - t_ramp))
    # Where the segment k..k+1 enters the band: |i - i_end| falls to the limit.
    d0, d1 = current[k] - i_end, current[k + 1] - i_end
    edge = limit if d0 > 0 else -limit
    share = (d0 - edge) / (d0 - d1)
    return max(0.0, float(time[k] + share * (time[k + 1] - time[k]) - t_ramp))


def ramp_figures(record, t_ramp, t_after, t_clk):
    """End values and the settling time (s) of one run; errors for R9's cases."""
    time = record["time"]
    if time[-1] < t_ramp + t_after - t_clk:
        raise SettleError(f"the record ends at {time[-1]:.4g} s, before {t_ramp + t_after:.4g} s")
    start = time[-1] - t_clk
    figures = {
        "i_end": window_mean(time, record["i_core"], start),
        "leak": window_mean(time, np.abs(record["i_su"]), start),
        "ota1_cm": window_mean(time, record["v1cm"], start),
        "ota2_cm": window_mean(time, record["v2cm"], start),
    }
    low, high = I_WINDOW
    if not low <= figures["i_end"] <= high:
        raise SettleError(f"I_end = {figures['i_end'] * 1e6:.4g} uA is outside the design window "
                          f"{low * 1e6:g} to {high * 1e6:g} uA", figures)
    if figures["leak"] > LEAK_FRACTION * figures["i_end"]:
        raise SettleError(f"the start-up branch still carries {figures['leak'] * 1e6:.4g} uA at the end "
                          f"(limit {LEAK_FRACTION * 100:g} % of I_end)", figures)
    figures["settle"] = settle_time(time, record["i_core"], figures["i_end"], t_ramp)
    return figures


def measure(folder, prefix="startup"):
    """(lines to print, errors): the figures of both ramps and bias_settle_us if both hold."""
    folder = Path(folder)
    log = folder / "run.log"
    if not log.is_file():
        raise SettleError(f"{log} is missing")
    run = run_values(log.read_text(errors="replace"), prefix)
    lines, errors, settles = [], [], []
    for ramp in RAMPS:
        try:
            record = read_record(folder / f"{prefix}_{ramp}.txt")
            figures = ramp_figures(record, run[f"tramp_{ramp}"], run["tafter"], run["tclk"])
        except SettleError as problem:
            errors.append(f"{ramp} ramp: {problem.args[0]}")
            figures = problem.args[1] if len(problem.args) > 1 else {}
        if "i_end" in figures:
            lines.append(f"i_end_{ramp}_ua = {figures['i_end'] * 1e6:.6g}")
            lines.append(f"startup_leak_{ramp}_ua = {figures['leak'] * 1e6:.6g}")
            lines.append(f"ota1_cm_{ramp}_v = {figures['ota1_cm']:.6g}")
            lines.append(f"ota2_cm_{ramp}_v = {figures['ota2_cm']:.6g}")
        if "settle" in figures:
            lines.append(f"settle_{ramp}_us = {figures['settle'] * 1e6:.6g}")
            settles.append(figures["settle"])
    if not errors:
        lines.append(f"bias_settle_us = {max(settles) * 1e6:.6g}")
    return lines, errors


def main(argv):
    prefix = argv[1] if len(argv) > 1 else "startup"
    folder = argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: give the run folder, or set SIGNOFF_DIR", file=sys.stderr)
        return 1
    try:
        lines, errors = measure(folder, prefix)
    except (SettleError, ValueError, OSError) as problem:
        print(f"error: settle post: {problem.args[0] if problem.args else problem}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    for error in errors:
        print(f"error: settle post: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

"""The datasheet's curves from a sign-off run: SNDR and SNR against input level at each corner
with the uniform 4-bit curve beside them, and the output spectra at -60 and -3 dBFS.

Reads RUN/spec/model/CORNER/curves.json, which the model bench (benches/model.py) writes in
its nominal run at each corner, and writes docs/sndr_level.png and docs/spectrum.png, each
titled with the label (the run that made it).  All figures are the model's.  A missing
corner, a missing key or lists of unequal length stop the script (exit 1).

Usage: python3 docs/gen_plots.py RUN --label "TEXT" [--out docs]
"""

import argparse
import json
import textwrap
import math
import sys
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


class CurveError(Exception):
    pass


def load_curves(path):
    """One corner's curves.json, checked: equal lengths, finite numbers, a power-of-2 record."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path} is missing")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as e:
        raise CurveError(f"{path}: not JSON: {e}") from None
    need = ("level_dbfs", "bin", "nsamp", "fs_hz", "curve", "curve_uniform", "spectrum_m60", "spectrum_m3")
    missing = [k for k in need if k not in data]
    if missing:
        raise CurveError(f"{path}: no " + ", ".join(missing))
    n = len(data["level_dbfs"])
    for name in ("curve", "curve_uniform"):
        for key in ("sndr_db", "snr_db"):
            values = data[name].get(key) if isinstance(data[name], dict) else None
            if not isinstance(values, list) or len(values) != n:
                raise CurveError(f"{path}: {name}.{key} is not {n} values")
            if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
                raise CurveError(f"{path}: {name}.{key} holds a value that is not a finite number")
    half = int(data["nsamp"]) // 2 + 1
    for key in ("spectrum_m60", "spectrum_m3"):
        if len(data[key]) != half:
            raise CurveError(f"{path}: {key} has {len(data[key])} bins, not {half}")
    return data


def peak_sndr(data):
    """(level, SNDR) of the highest SNDR of the drawn-level curve."""
    values = data["curve"]["sndr_db"]
    i = max(range(len(values)), key=lambda j: values[j])
    return data["level_dbfs"][i], values[i]


def main(argv):
    ap = argparse.ArgumentParser()
    ap.add_argument("run")
    ap.add_argument("--label", required=True)
    ap.add_argument("--out", default=str(Path(__file__).resolve().parent))
    args = ap.parse_args(argv)
    try:
        curves = {c: load_curves(Path(args.run) / "spec" / "model" / c / "curves.json") for c in CORNERS}
    except CurveError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for c, d in curves.items():
        ax.plot(d["level_dbfs"], d["curve"]["sndr_db"], "-o", ms=3, color=COLOURS[c], label=f"SNDR {c}")
        ax.plot(d["level_dbfs"], d["curve"]["snr_db"], ":", color=COLOURS[c], label=f"SNR {c}")
    d = curves["tt"]
    ax.plot(d["level_dbfs"], d["curve_uniform"]["sndr_db"], "--", color="grey", label="SNDR, uniform 4-bit levels (tt)")
    ax.set_xlabel("input level (dBFS)")
    ax.set_ylabel("dB in 20 Hz-20 kHz")
    # The label names the run and can be long: wrapped, so that the title is never cut off.
    ax.set_title("\n".join(textwrap.wrap("ADAMOD SNDR and SNR (model; " + args.label + ")", 90)), fontsize=8)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7, loc="upper left")
    fig.tight_layout()
    fig.savefig(Path(args.out) / "sndr_level.png")
    plt.close(fig)

    fig, axes = plt.subplots(1, 2, figsize=(8.0, 3.6), dpi=100, sharey=True)
    for ax, key, title in ((axes[0], "spectrum_m60", "-60 dBFS"), (axes[1], "spectrum_m3", "-3 dBFS")):
        df = d["fs_hz"] / d["nsamp"]
        f = [k * df for k in range(1, len(d[key]))]
        ax.semilogx(f, d[key][1:], lw=0.5, color="tab:blue")
        ax.axvline(20e3, color="grey", ls="--", lw=0.8)
        ax.set_title(f"{title} tone, tt (model)", fontsize=9)
        ax.set_xlabel("frequency (Hz)")
        ax.grid(True, alpha=0.3)
    axes[0].set_ylabel("dBFS per bin (Hann)")
    fig.suptitle("\n".join(textwrap.wrap("ADAMOD output spectrum, 2^16 samples (" + args.label + ")", 110)), fontsize=8)
    fig.tight_layout()
    fig.savefig(Path(args.out) / "spectrum.png")
    plt.close(fig)
    for c, dd in curves.items():
        level, value = peak_sndr(dd)
        print(f"{c}: peak SNDR {value:.1f} dB at {level} dBFS")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

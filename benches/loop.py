"""ADAMOD loop bench (command): the whole modulator on transistors, then the loop model on the
same input and cycles at the same corner.

1. benches/loop.sp (200 cycles from a supply ramp, the decoder by d_cosim in Icarus), composed
   with the corner's header and netlist (model/blocks.py) and run in $SIGNOFF_DIR on one
   ngspice thread, its input from signoff's parameters (SIGNOFF_VIN, and SIGNOFF_VOVER,
   SIGNOFF_NOVER, SIGNOFF_NFIRST for the overload run of `make crossings`).  Its figures:
   the deck's own (power_uw, ota1_cm_c20, ota2_cm_c20), measure.loopdc's (err_pct, mean_fs,
   cycles_used), measure.inloop's (wrong_side_mv, wrong_side_count, decisions, codes_used,
   t_hold_breaks)
   and measure.loopstep's (v2_step_err_mv, v2_step_cycle, v2_step_mean_mv, v2_steps: each
   cycle's V2 step against the loop's equations, design review S6).  The netlist is the
   corner's without the drawn cells' couplings below COUPLING_BELOW (couplings_dropped,
   couplings_kept, couplings_dropped_ff), and sim_cpu_min is the CPU minutes of the probe
   and the loop run.
2. The block simulations of the model bench (model/params.py) in $SIGNOFF_DIR/blocks, and the
   model (model/adamod_loop.sv) on the DC input vin for the same judged cycles, after as many
   warm-up cycles as the transistor run discards: model_mean_fs, and
   model_gap_pct = |model_mean_fs - mean_fs| x 100 (% of FS), the row model_agreement.  Beside
   it, the model's in-loop threshold figure as measure.inloop judges the transistors':
   model_wrong_side_mv and model_wrong_side_count, its decisions on the wrong side of the
   table's thresholds (V2 = k FS V2/k at each decision), and model_codes_used.
   An overload run (nover > 0) has no DC input: it prints no model figures, and says so.
cpu_min, printed last, is the CPU minutes (user plus system) of all the bench's
simulations, the model's included.  A failed simulation, post script or model run exits 1.
"""

import os
import resource
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "design" / "levels"))
import table  # noqa: E402
import run as loopmodel  # noqa: E402
import blocks  # noqa: E402
from params import FS, K, block_parameters, loop_record  # noqa: E402
from measure import inloop, loopdc, loopstep  # noqa: E402
from measure.waves import crossing, read_columns, run_values  # noqa: E402
from measure.spectrum import decode  # noqa: E402

DECK = "benches/loop.sp"
COSIM = ROOT / "build" / "rtl" / "adamod_dec_cosim.vvp"
AT = ("vin", "vover", "nover", "nfirst")


def deck_params(env):
    """The deck's .params that signoff sets for this run (SIGNOFF_VIN ...)."""
    return {name: env[f"SIGNOFF_{name.upper()}"] for name in AT if env.get(f"SIGNOFF_{name.upper()}")}


# The solver's time points around the comparators' decisions (design review Q2): the deck's
# VBRK source forces a point every nanosecond from 100 to 210 ns after each CLK rise, the
# window where CLKC rises at any corner.  A short probe run of the same deck (PROBE_CYCLES)
# measures when CLKC rises at this corner, and the sign-off run puts the points only from
# WINDOW_BEFORE before to WINDOW_AFTER after that instant (the latches' outputs settle
# within 2.5 ns of it), and a few points ahead of each edge of CLK, EDGE_LEAD before it,
# so that no long step ends on a CLK breakpoint (design review S6; docs/failures.md).
# CLKC rises up to about 5 ns earlier in the run's later cycles than in the probe's (tt:
# 150.6 ns in the probe, 146 to 146.6 ns by cycle 16), so the window opens WINDOW_BEFORE =
# 8 ns ahead: a window of 4 ns before and 10 ns after let CLKC rise before its first point
# in most cycles, and 127 of 180 decisions came out of the solver (docs/failures.md).  After
# the run every judged cycle's CLKC rise must lie at least RISE_GUARD inside the window, and
# LATCH_SETTLE before its end, or the run is an error (window_check).
PROBE_CYCLES = 4
WINDOW_BEFORE, WINDOW_AFTER = 8e-9, 22e-9
RISE_GUARD, LATCH_SETTLE = 1e-9, 3e-9
PROBE_SPREAD = 3e-9
EDGE_LEAD = (3e-9, 1e-9)


# Coupling capacitors of the drawn cells' extraction below COUPLING_BELOW are left out of the
# loop's netlist (design review S4): in the ladder (its taps hold DC) and the first DAC's
# array they are 1911 of 2214 couplings and 0.43 pF in all, and they cost the sparse solver
# time out of proportion (docs/loop_speed.md).  Couplings to VSS and every larger coupling stay.
COUPLING_BELOW = 0.5e-15


def drawn_cells(config=ROOT / "signoff" / "adamod.toml"):
    """The cells that signoff simulates from their extracted layout ([[cell]] with a layout)."""
    cells = [c["name"] for c in tomllib.loads(Path(config).read_text()).get("cell", []) if c.get("layout")]
    if not cells:
        raise blocks.BlockError(f"{config}: no drawn cell")
    return cells


def thinned_netlist(corner, folder):
    """The corner's netlist without the drawn cells' couplings below COUPLING_BELOW, written
    into folder; returns its path and (dropped, kept, dropped farads)."""
    path = Path(folder) / "netlist_thin.spice"
    counts = blocks.thin_couplings(corner.netlist, path, drawn_cells(), COUPLING_BELOW)
    return path, counts


def prepare(deck_text, folder):
    """The composed deck with d_cosim's simulation linked into folder (a short path)."""
    link = folder / "cosim.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(COSIM)
    text = deck_text.replace(str(COSIM), "./cosim.vvp")
    if "./cosim.vvp" not in text:
        raise blocks.BlockError(f"{DECK}: no d_cosim of {COSIM.name}")
    return text


def clkc_delay(folder):
    """(CLKC's rise through vdd/2 after CLK's rise, the clock period) in s, from the probe's last
    two cycles: the earlier of the two, since CLKC rises earlier as the bias settles (tt: 150.6
    ns in the probe, 148.0 to 150.0 ns in the run; ss_cold: 191.3 and 192.5 ns in the probe's
    cycles 3 and 4).  The two must agree within PROBE_SPREAD, a probe that has settled enough
    to place the window; every judged cycle of the run is then checked against the window
    itself (window_check)."""
    run = run_values((folder / "run.log").read_text(errors="replace"), inloop.RUN_NAMES,
                     inloop.InLoopError)
    time, data = read_columns(folder / "loop_v2.txt", 2 + inloop.SLICES, inloop.InLoopError)
    t0, tclk, ncyc = run["loop_t0"], run["loop_tclk"], int(round(run["loop_ncyc"]))
    delays = []
    for cycle in (ncyc - 1, ncyc):
        start = t0 + (cycle - 1) * tclk
        rise = crossing(time, data[:, 0], run["loop_vdd"] / 2, start, start + tclk, True)
        if rise is None:
            raise blocks.BlockError(f"probe: CLKC does not rise in cycle {cycle}")
        delays.append(rise - start)
    if abs(delays[0] - delays[1]) > PROBE_SPREAD:
        raise blocks.BlockError(f"probe: CLKC's delay moved from {delays[0]:.4g} to {delays[1]:.4g} s")
    return min(delays), tclk


def window_span(delay):
    """The first and last forced 1 ns point around CLKC's rise, in whole ns from CLK's rise."""
    return round((delay - WINDOW_BEFORE) * 1e9), round((delay + WINDOW_AFTER) * 1e9)


def window_points(delay, tclk):
    """The forced time points of one cycle in ns from CLK's rise: every nanosecond in
    [delay - WINDOW_BEFORE, delay + WINDOW_AFTER], and EDGE_LEAD ahead of CLK's fall and of
    the next cycle's rise."""
    first, last = window_span(delay)
    if first < 5 or last * 1e-9 > tclk / 2 - 5e-9 - max(EDGE_LEAD):
        raise blocks.BlockError(f"CLKC's delay {delay:.4g} s puts the window outside PHI1")
    points = [float(n) for n in range(first, last + 1)]
    for edge in (tclk / 2, tclk):
        points += [round((edge - lead) * 1e9, 3) for lead in EDGE_LEAD]
    return sorted(points)


def window_check(offsets, delay, tclk):
    """CLKC's rise in each judged cycle (offsets: s after that cycle's CLK rise) against the
    forced window of window_points: (earliest, latest) in s, or BlockError when a rise lies
    less than RISE_GUARD inside the window's start or LATCH_SETTLE before its end."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or offsets.size == 0 or not np.all(np.isfinite(offsets)):
        raise blocks.BlockError("window check: no CLKC rise to check")
    first, last = (n * 1e-9 for n in window_span(delay))
    early, late = float(offsets.min()), float(offsets.max())
    if early < first + RISE_GUARD or late > last - LATCH_SETTLE:
        raise blocks.BlockError(
            f"CLKC rose {early * 1e9:.2f} to {late * 1e9:.2f} ns after CLK, outside the forced points' "
            f"window {first * 1e9:.0f}-{last * 1e9:.0f} ns less its guards: the decisions are the solver's")
    return early, late


def clkc_offsets(folder):
    """CLKC's rise in each judged cycle of a finished run, s after that cycle's CLK rise."""
    run = run_values((folder / "run.log").read_text(errors="replace"), inloop.RUN_NAMES, inloop.InLoopError)
    time, data = read_columns(folder / "loop_v2.txt", 2 + inloop.SLICES, inloop.InLoopError)
    rises, _ = inloop.instants(time, data[:, 0], run)
    first = int(round(run["loop_first"]))
    starts = run["loop_t0"] + (np.arange(first, first + len(rises)) - 1) * run["loop_tclk"]
    return rises - starts


def window_source(delay, tclk):
    """The VBRK line: a corner of a bench-only PWL at each of window_points, repeated every
    cycle from t0 as the deck's own."""
    points = window_points(delay, tclk)
    words = ["0 0"] + [f"{p:g}n {(i + 1) % 2}" for i, p in enumerate(points)] + [f"{tclk * 1e9:.2f}n 0"]
    return "VBRK brk_s 0 PWL(" + " ".join(words) + ") r=0 td={t0}"


def replace_vbrk(text, line):
    lines = text.splitlines()
    start = next((i for i, l in enumerate(lines) if l.startswith("VBRK ")), None)
    if start is None:
        raise blocks.BlockError(f"{DECK}: no VBRK source")
    end = start + 1
    while end < len(lines) and lines[end].startswith("+"):
        end += 1
    return "\n".join(lines[:start] + [line] + lines[end:]) + "\n"


def run_transistors(corner, params):
    """The loop deck in corner.folder; returns the figures that it and its post scripts print."""
    if not COSIM.is_file():
        raise blocks.BlockError(f"{COSIM} is missing (make cosim)")
    folder = Path(corner.folder)
    probe = folder / "probe"
    probe.mkdir(exist_ok=True)
    # The probe's own cycles: the power and cycle-20 figures move into them (not reported).
    netlist, (dropped, kept, farads) = thinned_netlist(corner, folder)
    sp = blocks.compose(DECK, corner, probe / "run.sp",
                        dict(params, ncyc=PROBE_CYCLES, nfirst=2, t21="{t0+2*tclk}", tc20="{t0+2.75*tclk}"),
                        netlist=netlist)
    sp.write_text(prepare(sp.read_text(), probe))
    blocks.run_ngspice(sp, probe, "loop probe")
    delay, tclk = clkc_delay(probe)
    sp = blocks.compose(DECK, corner, folder / "run.sp", params, netlist=netlist)
    sp.write_text(replace_vbrk(prepare(sp.read_text(), folder), window_source(delay, tclk)))
    got = blocks.run_ngspice(sp, folder, "loop")
    got.update({"couplings_dropped": dropped, "couplings_kept": kept, "couplings_dropped_ff": farads * 1e15})
    tab = table.load()
    error, mean_fs, count = loopdc.err_pct(folder, tab["N"])
    got.update({"err_pct": error, "mean_fs": mean_fs, "cycles_used": count, "clkc_delay_ns": delay * 1e9})
    early, late = window_check(clkc_offsets(folder), delay, tclk)
    got.update({"clkc_rise_early_ns": early * 1e9, "clkc_rise_late_ns": late * 1e9})
    got.update(inloop.analyse(folder, tab["t"]))
    got.update(loopstep.analyse(folder, tab["n"]))
    return got


def run_model(corner, tab, vin, nfirst, ncyc):
    """(model mean in FS, its wrong-side figure in V, its count, codes used) at DC input vin."""
    sub = blocks.Corner(corner.header, corner.netlist, corner.temp, corner.vdd, corner.seed,
                        corner.name, Path(corner.folder) / "blocks")
    sub.folder.mkdir(parents=True, exist_ok=True)
    p, _ = block_parameters(sub, tab)
    rec = loop_record(p, tab, amp=0.0, bin=0, dc=vin, nsamp=ncyc - nfirst + 1, nwarm=nfirst - 1)
    res, words, v2k = loopmodel.run_therm([rec], sub.folder, v2=True)
    codes = res[0][0]
    bits = np.array([[(w >> i) & 1 == 1 for i in range(15)] for w in words[0]])
    v2 = v2k[0] * K * FS
    largest, count = inloop.wrong_side(v2, bits, K * FS * np.asarray(tab["t"], float))
    mean = float(np.mean(decode(codes, tab["L"])))
    return mean, largest, count, len(set(codes.tolist())), p


def cpu_minutes():
    """CPU minutes (user plus system) of the bench's finished children so far: ngspice
    (with the decoder in Icarus) and the compiled model's runs; the bench's own Python is not counted."""
    use = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (use.ru_utime + use.ru_stime) / 60


def main():
    try:
        corner = blocks.Corner.from_env()
        params = deck_params(os.environ)
        got = run_transistors(corner, params)
        got["sim_cpu_min"] = cpu_minutes()
        for name, value in got.items():
            print(f"{name} = {value:.6g}")
        if float(params.get("nover", 0)) > 0:
            print("# an overload run (nover > 0): no DC input, so no model figures")
            print(f"cpu_min = {cpu_minutes():.6g}")
            return 0
        tab = table.load()
        run = loopdc.run_values((Path(corner.folder) / "run.log").read_text(errors="replace"))
        ncyc, nfirst = int(round(run["loop_ncyc"])), int(round(run["loop_first"]))
        mean, largest, count, used, p = run_model(corner, tab, run["loop_vin"], nfirst, ncyc)
    except (blocks.BlockError, loopdc.LoopError, inloop.InLoopError, loopstep.StepError,
            RuntimeError, ValueError, KeyError, OSError) as e:
        print(f"error: loop bench: {e}", file=sys.stderr)
        return 1
    for name in ("ota1_gain_db", "ota2_gain_db", "c1", "c2", "g1", "g2", "thr_err_max_mv", "v2_cm_v"):
        value, source = p[name]
        print(f"model_{name} = {value:.6g}")
        print(f"#   model_{name}: {source}")
    print(f"model_mean_fs = {mean:.6g}")
    print(f"model_gap_pct = {abs(mean - got['mean_fs']) * 100:.6g}")
    print(f"model_wrong_side_mv = {largest * 1e3:.6g}")
    print(f"model_wrong_side_count = {count}")
    print(f"model_codes_used = {used}")
    print(f"cpu_min = {cpu_minutes():.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Block simulations of the command benches (model, loop): a bench deck of benches/, run at
the corner and sample that signoff gives, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST.

compose() writes a deck as signoff writes its own runs: the title, the corner's header,
.temp, vdd and the sample's seed, the netlist of the listed cells, then the deck with its
includes inlined, without its own copies of those cells (the subcircuits in the files of
the leaf cells of signoff/adamod.toml's [library], which the netlist holds; their .params
stay), with the .params given set to
new values, and `set num_threads=1` at the top of its .control section.  simulate() runs
ngspice on it in a folder of its own and returns the figures that it printed
("name = number"); a non-zero exit, an error line or a figure missing that the caller
needs raises BlockError.  Nothing is cached: each call simulates.  ngspice reads signoff's
own start-up file through SPICE_USERINIT_DIR, which signoff sets for a command bench (among
its lines: ngbehavior=hsa and ng_nomodcheck); run by hand without it, the same decks parse
and check models otherwise (docs/failures.md).
"""

import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE)


class BlockError(Exception):
    pass


def leaf_cells(config=ROOT / "signoff" / "adamod.toml"):
    """The leaf cells that signoff's netlist holds: [library] cells and [[cell]] names."""
    data = tomllib.loads(Path(config).read_text())
    cells = set(data.get("library", {}).get("cells", []))
    cells.update(c["name"] for c in data.get("cell", []))
    if not cells:
        raise BlockError(f"{config}: no leaf cells")
    return cells


@dataclass
class Corner:
    """What signoff gives a command bench: header, netlist, temperature, supply, seed."""
    header: Path
    netlist: Path
    temp: float
    vdd: float
    seed: str
    name: str
    folder: Path

    @classmethod
    def from_env(cls, env=None):
        env = os.environ if env is None else env
        missing = [k for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD",
                               "SIGNOFF_DIR", "SIGNOFF_CORNER") if not env.get(k)]
        if missing:
            raise BlockError("not run by signoff: " + ", ".join(missing) + " unset")
        for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not Path(env[k]).is_file():
                raise BlockError(f"{k} = {env[k]}: no such file")
        return cls(Path(env["SIGNOFF_HEADER"]), Path(env["SIGNOFF_NETLIST"]),
                   float(env["SIGNOFF_TEMP"]), float(env["SIGNOFF_VDD"]),
                   env.get("SIGNOFF_SEED", ""), env["SIGNOFF_CORNER"], Path(env["SIGNOFF_DIR"]))


def inline(path, leaves, seen=()):
    """The deck's lines with its .include files inlined (paths relative to the including
    file), leaving out the includes of leaf cells (ip/CELL.sp)."""
    path = Path(path).resolve()
    if path in seen:
        raise BlockError(f"{path}: included twice in one chain")
    if not path.is_file():
        raise BlockError(f"{path}: no such file")
    out = []
    for line in path.read_text().splitlines():
        m = re.match(r"^\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if not m:
            out.append(line)
            continue
        target = (path.parent / m.group(1).strip('"')).resolve()
        lines = inline(target, leaves, seen + (path,))
        if target.parent == (ROOT / "ip").resolve() and target.stem in leaves:
            lines = without_subckts(lines, target.stem)
        out.extend(lines)
    return out


def without_subckts(lines, cell):
    """A leaf cell's file without its subcircuits (the netlist holds them), keeping the rest
    (its .params); a file that defines no subcircuit named cell raises."""
    out, depth, found = [f"* (leaf cell {cell}: its subcircuits from the netlist)"], 0, False
    for line in lines:
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            depth += 1
            found = found or (len(line.split()) > 1 and line.split()[1].lower() == cell.lower())
            continue
        if word == ".ends":
            depth -= 1
            continue
        if depth == 0 and not line.lstrip().startswith("+"):
            out.append(line)
        elif depth == 0:
            out.append(line)
    if depth != 0 or not found:
        raise BlockError(f"ip/{cell}.sp: no balanced .subckt {cell} ... .ends")
    return out


def set_params(lines, params):
    """Sets each NAME=VALUE of params on the .param lines that define NAME; a name that no
    .param line defines raises (a typo would otherwise leave the deck's own value)."""
    found = set()
    out = []
    for line in lines:
        if re.match(r"^\s*\.param\b", line, re.IGNORECASE):
            for name, value in params.items():
                pattern = re.compile(rf"(?<![\w.]){re.escape(name)}\s*=\s*(\{{[^}}]*\}}|[^\s{{}}]+)")
                line, count = pattern.subn(f"{name}={value}", line)
                if count:
                    found.add(name)
        out.append(line)
    unknown = set(params) - found
    if unknown:
        raise BlockError("no .param defines " + ", ".join(sorted(unknown)))
    return out


CAP_VALUE = re.compile(r"^([-+0-9.eE]+)([a-zA-Z]*)$")
CAP_SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}


def thin_couplings(netlist, out_path, cells, below, ground=("VSS", "0")):
    """Copies the netlist to out_path without the coupling capacitors (C lines between two
    nets, neither of them ground) below `below` farads inside the subcircuits named in cells
    (the drawn cells, whose extraction holds them); returns (dropped, kept couplings, dropped
    farads in all).  A C line whose value can't be read raises."""
    cells = {c.lower() for c in cells}
    ground = {g.lower() for g in ground}
    out, inside, dropped, kept, farads = [], None, 0, 0, 0.0
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1:
            inside = words[1].lower()
        elif head == ".ends":
            inside = None
        elif inside in cells and head.startswith("c") and len(words) >= 4:
            if words[1].lower() not in ground and words[2].lower() not in ground:
                m = CAP_VALUE.match(words[3])
                scale = CAP_SCALE.get(m.group(2).lower()[:1]) if m else None
                if scale is None:
                    raise BlockError(f"{netlist}: can't read the capacitance of: {line.strip()}")
                value = float(m.group(1)) * scale
                if value < below:
                    dropped, farads = dropped + 1, farads + value
                    continue
                kept += 1
        out.append(line)
    Path(out_path).write_text("\n".join(out) + "\n")
    return dropped, kept, farads


def compose(deck, corner, out_path, params=None, leaves=None, netlist=None):
    """Writes the deck for this corner to out_path and returns out_path; netlist, if given,
    stands in for the corner's netlist (a thinned copy of it)."""
    leaves = leaf_cells() if leaves is None else leaves
    lines = inline(ROOT / deck if not Path(deck).is_absolute() else deck, leaves)
    if not lines:
        raise BlockError(f"{deck}: empty")
    title, body = lines[0], lines[1:]
    body = set_params(body, params or {})
    text = "\n".join(body)
    if "$ROOT" in text:
        text = text.replace("$ROOT", str(ROOT))
    body = text.splitlines()
    for i, line in enumerate(body):
        if re.match(r"^\s*\.control\b", line, re.IGNORECASE):
            body.insert(i + 1, "set num_threads=1")
            break
    head = [title, f".include {corner.header}", f".temp {corner.temp:g}",
            f".param vdd={corner.vdd:g}"]
    if corner.seed:
        head.append(f".option seed={corner.seed}")
    head.append(f".include {corner.netlist if netlist is None else netlist}")
    Path(out_path).write_text("\n".join(head + body) + "\n")
    return Path(out_path)


def figures(log_text):
    """Every `name = number` line of an ngspice log; the last value of a name wins."""
    out = {}
    for line in log_text.splitlines():
        m = FIGURE.match(line)
        if m:
            try:
                out[m.group(1).lower()] = float(m.group(2))
            except ValueError:
                continue
    return out


def run_ngspice(sp, folder, name, timeout_s=3 * 3600):
    """ngspice -b on sp in folder (log: folder/run.log); the figures that it printed.  A
    non-zero exit or an error line raises BlockError."""
    folder = Path(folder)
    with open(folder / "run.log", "w") as log:
        proc = subprocess.run(["ngspice", "-b", str(sp)], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT, timeout=timeout_s)
    text = (folder / "run.log").read_text(errors="replace")
    bad = [line for line in text.splitlines() if ERROR.match(line)]
    if proc.returncode != 0 or bad:
        raise BlockError(f"{name}: ngspice failed (exit {proc.returncode}): "
                         + ("; ".join(bad[:3]) or "see " + str(folder / "run.log")))
    return figures(text)


def simulate(deck, corner, name, params=None, need=(), timeout_s=3600):
    """Runs one deck in corner.folder/name (one ngspice thread) and returns (figures, folder).
    A failed run, an error line in its log or a missing needed figure raises BlockError."""
    folder = Path(corner.folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    sp = compose(deck, corner, folder / "run.sp", params)
    got = run_ngspice(sp, folder, name, timeout_s)
    missing = [n for n in need if n not in got]
    if missing:
        raise BlockError(f"{name}: no figure " + ", ".join(missing) + f" in {folder / 'run.log'}")
    return got, folder

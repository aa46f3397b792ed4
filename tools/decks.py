"""Deck writing and running shared by the project's command benches (model/bench.py,
benches/trim.py): signoff runs them with SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST
set, and they write their own decks into the run folder from those and the project's files.

  env(name)                  a variable signoff sets (BenchError when it is not)
  inline(path)               a project file with its .include lines of project files inlined
                             and $ROOT written as the project's root
  kit_cells(text, out, ...)  the kit's standard cells that TEXT instantiates, to a file
  run_deck(name, text, dir)  NAME.sp run by ngspice in batch; its log's text
  figures(text, names, where)  `name = number` lines of a log, each printed once and finite
"""

import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice"
# the kit's sky130_fd_sc_hd cells and its sky130_ef_sc_hd decap and fill cells
KIT_CELL = r"(sky130_[fe][df]_sc_hd__\w+)\s*$"


class BenchError(Exception):
    pass


def env(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"${name} is not set (run through signoff)")
    return value


def inline(path, seen=()):
    """The text of a project file with its .include lines of project files inlined and
    $ROOT written as the project's root; other .include lines ($-paths, absolute paths)
    are kept as they are."""
    path = Path(path)
    if path in seen:
        raise BenchError(f"{path}: includes itself")
    out = []
    for line in path.read_text().splitlines():
        mm = re.match(r"^\s*\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if mm and not mm.group(1).startswith("$") and not os.path.isabs(mm.group(1).strip("'\"")):
            out.append(f"* .include {mm.group(1)} (inlined)")
            out.append(inline(ROOT / mm.group(1).strip("'\""), seen + (path,)))
            continue
        out.append(line)
    return "\n".join(out).replace("$ROOT", str(ROOT))


def kit_cells(text, out, defined="", need_some=False):
    """The kit's standard cells that TEXT instantiates (a cell name ending a line), less
    those that DEFINED already holds as subcircuits, written to OUT: ngspice reads only
    those. A cell the kit lacks fails; so does TEXT with none, with need_some."""
    used = set(re.findall(KIT_CELL, text, re.M))
    if need_some and not used:
        raise BenchError(f"{out.name}: the text instantiates no kit cell")
    need = sorted(used - set(re.findall(r"^\.subckt\s+(\S+)", defined, re.M | re.I)))
    blocks = {}
    if need:
        kitdir = Path(env("PDK_ROOT")) / KIT_SPICE
        for f in sorted(kitdir.glob("*.spice")):
            for mm in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends", f.read_text(), re.M | re.S | re.I):
                blocks.setdefault(mm.group(1), mm.group(0))
        missing = [c for c in need if c not in blocks]
        if missing:
            raise BenchError(f"kit cells not found in {kitdir}: {missing}")
    out.write_text("\n".join(blocks[c] for c in need) + "\n")
    return out


def run_deck(name, text, rundir, need_op=False):
    """Write NAME.sp into RUNDIR, run ngspice in batch there, return the log's text; fail on
    an exit code, an error line, and with need_op where ngspice fell back to a transient
    operating point (a deck that linearises about it, or reads a static state)."""
    sp, log = rundir / f"{name}.sp", rundir / f"{name}.log"
    sp.write_text(text)
    with open(log, "w") as fh:
        p = subprocess.run(["ngspice", "-b", sp.name], cwd=rundir, stdout=fh,
                           stderr=subprocess.STDOUT, timeout=1800)
    out = log.read_text(errors="replace")
    if p.returncode != 0:
        raise BenchError(f"{name}: ngspice exited {p.returncode} (see {log})")
    for line in out.splitlines():
        low = line.lower()
        if low.startswith("error") or "fatal" in low or "simulation interrupted" in low:
            raise BenchError(f"{name}: ngspice: {line.strip()} (see {log})")
        if need_op and "transient op" in low:
            raise BenchError(f"{name}: no DC operating point, ngspice fell back to a "
                             f"transient one: {line.strip()} (see {log})")
    return out


def figures(text, names, where):
    """`name = number` lines of a log: every name must be there once, and finite."""
    got = {}
    for mm in re.finditer(r"^(\w+) = (\S+)\s*$", text, re.M):
        got.setdefault(mm.group(1), []).append(mm.group(2))
    out = {}
    for n in names:
        vals = got.get(n, [])
        if len(vals) != 1:
            raise BenchError(f"{where}: {n} printed {len(vals)} times")
        try:
            out[n] = float(vals[0])
        except ValueError:
            raise BenchError(f"{where}: {n} = {vals[0]!r} is not a number")
        if not math.isfinite(out[n]):
            raise BenchError(f"{where}: {n} is not finite")
    return out

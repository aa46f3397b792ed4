#!/usr/bin/env python3
"""Area estimate of alder-drive's analog blocks, for the datasheet's floorplan.

Each block's devices are read from its schematic (spice/CELL.spice) and given a drawn
footprint by the rules below; the drawn core calibrates them: k = the core's drawn area
(signoff's core.area_um2, from build/signoff/core/report.json) over the core's own footprint
sum less its MIM caps, which carries its guard rings, dummies, wiring and spacing. Every block
is estimated as k times its devices' footprint plus its MIM caps' own (a MIM cap is drawn as
its plate, with no dummies: the core's CC are), and the floorplan adds 15% for the runs
between blocks (the top's wire estimate: 50..150 um runs on the blocks' edges). k comes from
a matched block with dummies and a cross-quad, so the other blocks' estimates lean high. The
result is an estimate, and says so.

Footprints (um2), from the kit's layout rules as the core's script draws them:
  MOS            nf (l + 0.6)(w/nf + 0.6): gate, one shared contact strip a finger, diffusion end
  res_high_po_W  (W + 1.2)(l + 2.4): body, and a head with its contact and spacing at each end
  cap_mim_m3_1   (w + 1.0)(l + 1.0): the plate and its metal-3 enclosure
  kit cells      the LEF's SIZE
A subcircuit of the same file counts once for each of its instances.
"""

import argparse
import json
import os
import re
import sys

ANALOG = ["core", "outstage", "cmfb", "bias", "fbnet", "testmux", "enbuf", "cmref"]
ROUTING = 0.15
LEF = "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"


class AreaError(Exception):
    """A schematic line or a size cannot be read."""


def params(tokens):
    out = {}
    for tok in tokens:
        if "=" in tok:
            k, v = tok.split("=", 1)
            try:
                out[k.lower()] = float(v)
            except ValueError as err:
                raise AreaError(f"unparsed parameter {tok!r}") from err
    return out


def lef_sizes(pdk_root):
    path = os.path.join(pdk_root, LEF)
    if not os.path.isfile(path):
        raise AreaError(f"{path}: no such file")
    sizes, macro = {}, None
    with open(path, encoding="ascii", errors="replace") as fh:
        for line in fh:
            m = re.match(r"\s*MACRO\s+(\S+)", line)
            if m:
                macro = m.group(1)
                continue
            m = re.match(r"\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", line)
            if m and macro:
                sizes[macro] = float(m.group(1)) * float(m.group(2))
                macro = None
    return sizes


def device(model, p, cells, path):
    """Footprint of one kit device or kit cell: (devices but MIM, MIM caps)."""
    if "fet_" in model:
        nf = p.get("nf", 1.0)
        return nf * (p["l"] + 0.6) * (p["w"] / nf + 0.6), 0.0
    if "res_high_po_" in model:
        w = {"0p35": 0.35, "0p69": 0.69, "1p41": 1.41, "2p85": 2.85, "5p73": 5.73}[
            model.rsplit("_", 1)[1]]
        return (w + 1.2) * (p["l"] + 2.4), 0.0
    if "cap_mim" in model:
        return 0.0, (p["w"] + 1.0) * (p["l"] + 1.0)
    if model in cells:
        return cells[model], 0.0
    raise AreaError(f"{path}: no footprint rule for {model}")


def footprint(path, cells, top=None):
    """Device footprints (um2) of one schematic file's top cell, every instance of its own
    subcircuits counted: (devices but MIM, MIM caps, device count)."""
    subckts, order, current = {}, [], None
    with open(path, encoding="ascii") as fh:
        for line in fh:
            tok = line.split()
            if not tok:
                continue
            if tok[0].lower() == ".subckt":
                current = tok[1]
                subckts[current] = []
                order.append(current)
            elif tok[0].lower() == ".ends":
                current = None
            elif current is not None and tok[0].upper().startswith("X"):
                subckts[current].append(tok)
    top = top or os.path.splitext(os.path.basename(path))[0]
    if top not in subckts:
        raise AreaError(f"{path}: no .subckt {top}")

    def walk(name, depth):
        if depth > 20:
            raise AreaError(f"{path}: subcircuits nest too deep at {name}")
        total, mim, count = 0.0, 0.0, 0
        for tok in subckts[name]:
            model = next((t for t in tok if t.startswith("sky130_")), None)
            names = [t for t in tok[1:] if "=" not in t]
            if model is None and names and names[-1] in subckts:
                t, m, n = walk(names[-1], depth + 1)
            elif model is None:
                raise AreaError(f"{path}: {tok[0]} names no kit device or subcircuit of this file")
            else:
                t, m = device(model, params(tok), cells, path)
                n = 1
            total, mim, count = total + t, mim + m, count + n
        return total, mim, count

    total, mim, count = walk(top, 0)
    if count == 0:
        raise AreaError(f"{path}: no devices read")
    return total, mim, count


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--report", default="build/signoff/core/report.json",
                    help="signoff's report of the drawn core (core.area_um2)")
    ap.add_argument("--run", required=True, help="the run that drew and judged the core: command and date")
    ap.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    args = ap.parse_args(argv)
    try:
        with open(args.report, encoding="utf-8") as fh:
            drawn = float(json.load(fh)["figures"]["core.area_um2"])
        cells = lef_sizes(args.pdk_root)
        rows = [(c, *footprint(f"spice/{c}.spice", cells)) for c in ANALOG]
    except (OSError, KeyError, ValueError, AreaError) as err:
        print(f"area: {err}", file=sys.stderr)
        return 1
    k = (drawn - rows[0][2]) / rows[0][1]
    print("# Area estimate of the analog blocks\n")
    print("Generated by tools/area.py (`make area`) from the schematics in spice/ and the drawn")
    print(f"core's area (signoff's core.area_um2) from {args.run}. An estimate: only the core is drawn.\n")
    print("| block | devices | footprint, devices (um2) | MIM caps (um2) | estimate (um2) |")
    print("|---|---|---|---|---|")
    blocks = 0.0
    for name, fp, mim, n in rows:
        est = drawn if name == "core" else k * fp + mim
        blocks += est
        note = " (drawn)" if name == "core" else ""
        print(f"| {name} | {n} | {fp:.0f} | {mim:.0f} | {est:.0f}{note} |")
    whole = blocks * (1 + ROUTING)
    print(f"| runs between blocks ({ROUTING:.0%}) | | | | {blocks * ROUTING:.0f} |")
    print(f"| **all analog** | | | | **{whole:.0f} ({whole * 1e-6:.4f} mm2)** |")
    print(f"\nk = {k:.2f} (the core drawn, {drawn:.0f} um2, less its MIM caps, {rows[0][2]:.0f} um2, "
          f"over its devices' footprint, {rows[0][1]:.0f} um2)")
    return 0


if __name__ == "__main__":
    sys.exit(main())

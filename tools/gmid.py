#!/usr/bin/env python3
"""gm/ID tables of the SKY130 1.8 V devices, simulated in ngspice (`make gmid`).

Devices: nfet_01v8_lvt and nfet_01v8 at L = 0.15, 0.35, 0.5, 1, 2 um, and pfet_01v8_lvt
at L = 0.35, 0.5, 1, 2 um (0.35 um is its shortest length). Each is one instance of
W = 5 um, nf = 1, with drain and source junctions of 0.29 um length (ad = as = 1.45 um2,
pd = ps = 10.58 um). Bias: source and body at 0 (VSB = 0), |VDS| = 0.9 V, |VGS| swept from
0 to 1.8 V in 10 mV steps; for the PMOS the gate and drain go negative and the table lists
magnitudes. Corner tt, 27 C, the kit's models under $PDK_ROOT/sky130A.

All fourteen instances sit in one deck and share one DC sweep; the figures are the BSIM4
operating-point values that ngspice reports for each instance:

    vgs       |VGS| in V
    id_per_w  |id| / W in A/um
    gm_id     gm / |id| in 1/V
    gm_gds    gm / gds, the intrinsic gain
    ft_hz     gm / (2 pi cgg) in Hz (cgg: the gate's total small-signal capacitance)
    vdsat     |vdsat| in V

Writes doc/gmid/<device>_L<l>.csv (a comment line naming this script, the kit, corner and
bias, then the header and 181 rows), doc/gmid/gmid_L0p5.png (gm/ID against ID/W of the
three devices at L = 0.5 um) and doc/gmid/README.md. The ngspice deck, its log and raw
tables go to the work folder (build/gmid by default). Exits non-zero when ngspice fails,
reports an error, or leaves a table that is missing, short or not finite.
"""

import argparse
import datetime
import math
import os
import re
import subprocess
import sys

import numpy as np

W = 5.0                                   # um, total width, nf = 1
JUNCTION = 0.29                           # um, drain/source diffusion length
VDS = 0.9                                 # V, |VDS|
VSTEP = 0.01                              # V, sweep step of |VGS|
VMAX = 1.8                                # V
DEVICES = [                               # (device, polarity, lengths in um)
    ("nfet_01v8_lvt", "n", [0.15, 0.35, 0.5, 1.0, 2.0]),
    ("nfet_01v8", "n", [0.15, 0.35, 0.5, 1.0, 2.0]),
    ("pfet_01v8_lvt", "p", [0.35, 0.5, 1.0, 2.0]),
]
PLOT_L = 0.5
QUANTITIES = ["gm", "gds", "cgg", "id", "vdsat"]
COLUMNS = ["vgs", "id_per_w", "gm_id", "gm_gds", "ft_hz", "vdsat"]

# The tt model set of the kit's combined library, as its `.lib ... tt` section loads it,
# without the 12 s that the .lib call costs.
MODEL_LINES = """\
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include {lib}/continuous/parameters_fet_tt.spice
.include {lib}/continuous/parameters_res_nom.spice
.include {lib}/continuous/parameters_cap_nom.spice
.include {lib}/continuous/models_global.spice
.include {lib}/continuous/models_fet.spice
.include {lib}/continuous/models_bjt.spice
.include {lib}/continuous/models_diodes.spice
.include {lib}/continuous/models_resistors.spice
.include {lib}/continuous/models_capacitors.spice
.include {lib}/corners/tt.spice
.include {lib}/corners/tt/specialized_cells.spice
.include {lib}/rescap/res_typical__cap_typical.spice
.include {lib}/rescap/res_typical__cap_typical__lin.spice
"""

# Start-up settings read from the work folder: sizes in um (the kit's scale = 1e-6 applies
# in hsa mode), one thread.
SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def lname(length):
    """0.15 -> '0p15', 1.0 -> '1p00' (file names)."""
    return f"{length:.2f}".replace(".", "p")


def instances():
    """(index, device, polarity, length) of every instance in the deck."""
    out = []
    for device, pol, lengths in DEVICES:
        for length in lengths:
            out.append((len(out) + 1, device, pol, length))
    return out


def vec(index, device, quantity):
    return f"@m.xm{index}.msky130_fd_pr__{device}[{quantity}]"


def deck(lib):
    area = W * JUNCTION
    perim = 2 * (W + JUNCTION)
    lines = ["gm/ID characterisation of the SKY130 1.8 V devices, tt, 27 C",
             MODEL_LINES.format(lib=lib).rstrip(),
             ".temp 27",
             "* gate: VG sweeps |VGS|; the PMOS gate follows at -VG",
             "VG gn 0 0",
             "EGP gp 0 gn 0 -1",
             f"VDN dn 0 {VDS}",
             f"VDP dp 0 {-VDS}"]
    saves = []
    for index, device, pol, length in instances():
        d, g = ("dn", "gn") if pol == "n" else ("dp", "gp")
        lines.append(f"XM{index} {d} {g} 0 0 sky130_fd_pr__{device} w={W:g} l={length:g} nf=1 "
                     f"ad={area:.4g} as={area:.4g} pd={perim:.4g} ps={perim:.4g}")
        saves += [vec(index, device, q) for q in QUANTITIES]
    for i in range(0, len(saves), 5):
        lines.append(".save " + " ".join(saves[i:i + 5]))
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"dc VG 0 {VMAX} {VSTEP}"]
    for index, device, pol, length in instances():
        names = " ".join(vec(index, device, q) for q in QUANTITIES)
        lines.append(f"wrdata op{index}.txt {names}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_ngspice(ngspice, work, lib):
    os.makedirs(work, exist_ok=True)
    with open(os.path.join(work, ".spiceinit"), "w") as fh:
        fh.write(SPICEINIT)
    with open(os.path.join(work, "gmid.sp"), "w") as fh:
        fh.write(deck(lib))
    for index, *_ in instances():
        path = os.path.join(work, f"op{index}.txt")
        if os.path.exists(path):
            os.remove(path)
    proc = subprocess.run([ngspice, "-b", "gmid.sp"], cwd=work, capture_output=True,
                          text=True)
    log = proc.stdout + proc.stderr
    with open(os.path.join(work, "gmid.log"), "w") as fh:
        fh.write(log)
    bad = [line for line in log.splitlines()
           if re.search(r"\berror\b|could not find|not found|no such", line, re.IGNORECASE)]
    if proc.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed (status {proc.returncode}); see "
                           f"{os.path.join(work, 'gmid.log')}: " + "; ".join(bad[:3]))
    version = re.search(r"ngspice-\S+", subprocess.run(
        [ngspice, "-v"], capture_output=True, text=True).stdout)
    return version.group(0) if version else "ngspice"


def table(work, index):
    """Rows of the device's op file: vgs and the five quantities, checked."""
    path = os.path.join(work, f"op{index}.txt")
    if not os.path.isfile(path):
        raise RuntimeError(f"{path}: ngspice wrote no table")
    with open(path) as fh:
        header = fh.readline().split()
        data = np.array([[float(x) for x in line.split()] for line in fh if line.strip()])
    points = int(round(VMAX / VSTEP)) + 1
    if len(header) != 1 + len(QUANTITIES) or data.shape != (points, 1 + len(QUANTITIES)):
        raise RuntimeError(f"{path}: expected {points} rows of {1 + len(QUANTITIES)} columns, "
                           f"got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise RuntimeError(f"{path}: NaN or inf in the table")
    vgs = data[:, 0]
    gm, gds, cgg, idr, vdsat = (np.abs(data[:, 1 + k]) for k in range(len(QUANTITIES)))
    if np.any(idr <= 0) or np.any(gds <= 0) or np.any(cgg <= 0):
        raise RuntimeError(f"{path}: zero drain current, gds or cgg")
    return np.column_stack([vgs, idr / W, gm / idr, gm / gds, gm / (2 * math.pi * cgg), vdsat])


def write_csv(path, rows, device, pol, length, version):
    vds = f"VDS = {VDS:g} V" if pol == "n" else f"VSD = {VDS:g} V (magnitudes listed)"
    with open(path, "w") as fh:
        fh.write(f"# generated by tools/gmid.py (make gmid): sky130A sky130_fd_pr__{device}, "
                 f"W = {W:g} um, L = {length:g} um, nf = 1, {vds}, VSB = 0, corner tt, 27 C, "
                 f"{version}\n")
        fh.write(",".join(COLUMNS) + "\n")
        for r in rows:
            fh.write(f"{r[0]:.2f}," + ",".join(f"{x:.5g}" for x in r[1:]) + "\n")


def plot(path, curves):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.0, 4.0), dpi=80)
    for device, rows in curves:
        keep = rows[:, 1] > 1e-10                   # above 0.1 nA/um
        ax.semilogx(rows[keep, 1], rows[keep, 2], label=device)
    ax.set_xlabel("ID/W (A/um)")
    ax.set_ylabel("gm/ID (1/V)")
    ax.set_title(f"sky130A, L = {PLOT_L:g} um, |VDS| = {VDS:g} V, tt, 27 C")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend()
    fig.tight_layout()
    fig.savefig(path, metadata={"Software": None})
    plt.close(fig)


def readme(path, version, files):
    today = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    text = f"""# gm/ID tables

Generated by tools/gmid.py through `make gmid` (which runs
`python3 tools/gmid.py --out doc/gmid --work build/gmid`): do not
edit by hand; rerun the target instead. Last generated {today} with {version}, kit sky130A
(models under $PDK_ROOT/sky130A/libs.tech/combined), corner tt, 27 C.

Each table is one instance of W = {W:g} um, nf = 1, with ad = as = {W * JUNCTION:.4g} um2 and
pd = ps = {2 * (W + JUNCTION):.4g} um, source and body at 0 V (VSB = 0), |VDS| = {VDS:g} V,
and |VGS| swept from 0 to {VMAX:g} V in {VSTEP * 1e3:g} mV steps. PMOS values are magnitudes.
The values are the BSIM4 operating-point figures that ngspice reports for the instance.

| column | meaning |
|---|---|
| vgs | \\|VGS\\| (V) |
| id_per_w | \\|ID\\| / W (A/um) |
| gm_id | gm / \\|ID\\| (1/V) |
| gm_gds | gm / gds, intrinsic gain |
| ft_hz | gm / (2 pi cgg) (Hz), cgg the gate's total capacitance |
| vdsat | \\|VDSAT\\| (V) |

Only tt at 27 C and W = {W:g} um were simulated: other corners, temperatures, widths and
finger counts are not in these tables.

Files:

""" + "\n".join(f"- {f}" for f in files) + "\n"
    with open(path, "w") as fh:
        fh.write(text)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--out", default="doc/gmid", help="folder of the tables")
    ap.add_argument("--work", default="build/gmid", help="folder of the deck and log")
    ap.add_argument("--ngspice", default="ngspice")
    args = ap.parse_args(argv)
    pdk = os.environ.get("PDK_ROOT", "")
    lib = os.path.join(pdk, "sky130A", "libs.tech", "combined")
    try:
        if not pdk or not os.path.isfile(os.path.join(lib, "continuous", "models_fet.spice")):
            raise RuntimeError(f"no sky130A models under PDK_ROOT={pdk!r}")
        version = run_ngspice(args.ngspice, args.work, lib)
        os.makedirs(args.out, exist_ok=True)
        files, curves = [], []
        for index, device, pol, length in instances():
            rows = table(args.work, index)
            name = f"{device}_L{lname(length)}.csv"
            write_csv(os.path.join(args.out, name), rows, device, pol, length, version)
            files.append(name)
            if abs(length - PLOT_L) < 1e-9:
                curves.append((device, rows))
        if len(curves) != len(DEVICES):
            raise RuntimeError(f"no L = {PLOT_L:g} um table for every device")
        png = f"gmid_L{lname(PLOT_L)}.png"
        plot(os.path.join(args.out, png), curves)
        readme(os.path.join(args.out, "README.md"), version, files + [png])
    except (RuntimeError, OSError, ValueError) as exc:
        print(f"gmid.py: {exc}", file=sys.stderr)
        return 1
    print(f"gmid.py: {len(files)} tables and {png} in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

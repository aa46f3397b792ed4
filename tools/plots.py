#!/usr/bin/env python3
"""The datasheet's curves, drawn from the records of one named sign-off run.

Generates doc/settle_edge.png, doc/hd3_spectrum.png, doc/wake.png, doc/loops.png,
doc/settle_g1_edge.png and doc/trim_cm.png (`make plots`) from the run folders that
`signoff run signoff/alder_drive.toml` leaves under build/signoff/alder_drive/spec/BENCH/CORNER:
  settle.txt   the settle bench's differential output (both edges)
  hd3.txt      the hd3 bench's differential output (100 kHz, 1.2 Vpp)
  wake.txt     the wake bench's differential output and EN
  loops_dm.txt, loops_cm.txt   the loops bench's loop gain |T| (dB) and phase (deg)
  settle_g1.txt   the settle_g1 bench's differential output (gain 1, GSEL high)
  trim_table.txt  the trim search's tap and estimated output CM by code, and the chosen
                  code's output CM from its transient, for each VREF12 case
Every figure carries the run's name (--run), which the datasheet repeats. A missing or
unreadable record fails: no figure is drawn from part of a run.
"""

import argparse
import os
import sys

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_hot", "ff_cold", "ss_cold"]
COLOURS = {"tt": "k", "ss_hot": "tab:red", "ff_cold": "tab:blue", "ss_cold": "tab:purple"}


class RecordError(Exception):
    """A record is missing or cannot be read."""


def read_table(path, columns):
    """An ngspice wrdata table (wr_singlescale, wr_vecnames): header, then `columns` numbers a row."""
    if not os.path.isfile(path):
        raise RecordError(f"{path}: no such file")
    with open(path, encoding="ascii") as fh:
        header = fh.readline().split()
        if len(header) != columns:
            raise RecordError(f"{path}: header {header!r} is not {columns} names")
        try:
            data = np.loadtxt(fh, ndmin=2)
        except ValueError as err:
            raise RecordError(f"{path}: {err}") from err
    if data.shape[0] < 2 or data.shape[1] != columns or not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: not {columns} finite columns")
    return data


TRIM_CASES = ("lo", "nom", "hi")       # VREF12 = 1.176, 1.200, 1.224 V
TRIM_CODES = 16
TRIM_NOMINAL = 8
TRIM_COLUMNS = ["case", "vref12_v", "code", "tap_v", "est_cm_v", "tr_cm_v"]


def read_trim_table(path):
    """The trim search's record (benches/trim.py, record_text): '#' lines, the column names,
    then a row per VREF12 case and code. Returns case -> dict(vref, tap, est: 16 values by
    code, code: the chosen one, tr: its transient's output CM), every case and code once."""
    if not os.path.isfile(path):
        raise RecordError(f"{path}: no such file")
    with open(path, encoding="ascii") as fh:
        lines = [(n, ln.split()) for n, ln in enumerate(fh, 1)
                 if ln.strip() and not ln.lstrip().startswith("#")]
    if not lines or lines[0][1] != TRIM_COLUMNS:
        raise RecordError(f"{path}: no column names {' '.join(TRIM_COLUMNS)!r}")
    rows = {}
    for n, f in lines[1:]:
        try:
            if len(f) != len(TRIM_COLUMNS) or f[0] not in TRIM_CASES:
                raise ValueError
            vref, code, tap, est = float(f[1]), int(f[2]), float(f[3]), float(f[4])
            tr = None if f[5] == "-" else float(f[5])
            if not (0 <= code < TRIM_CODES and all(np.isfinite([vref, tap, est]))
                    and (tr is None or np.isfinite(tr))):
                raise ValueError
        except ValueError:
            raise RecordError(f"{path}:{n}: unparsed line {' '.join(f)!r}") from None
        if (f[0], code) in rows:
            raise RecordError(f"{path}:{n}: case {f[0]} code {code} twice")
        rows[(f[0], code)] = (vref, tap, est, tr)
    out = {}
    for case in TRIM_CASES:
        got = [rows.get((case, c)) for c in range(TRIM_CODES)]
        if None in got:
            raise RecordError(f"{path}: case {case} lacks a code")
        chosen = [c for c in range(TRIM_CODES) if got[c][3] is not None]
        if len(chosen) != 1:
            raise RecordError(f"{path}: case {case} has {len(chosen)} chosen codes, not 1")
        if len({g[0] for g in got}) != 1:
            raise RecordError(f"{path}: case {case} has more than one VREF12")
        out[case] = {"vref": got[0][0], "tap": np.array([g[1] for g in got]),
                     "est": np.array([g[2] for g in got]), "code": chosen[0],
                     "tr": got[chosen[0]][3]}
    return out


def record(spec_dir, bench, corner, name):
    return os.path.join(spec_dir, bench, corner, name)


def settle_plot(spec_dir, run, out, bench="settle", name="settle.txt",
                title="Settling of a 1.0 V differential step (extracted core)"):
    """The first edge (+0.5 V final, source step at 2.0 us) of BENCH's record NAME at the
    four corners: output and its error in % of the step."""
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for c in CORNERS:
        d = read_table(record(spec_dir, bench, c, name), 2)
        t, v = d[:, 0], d[:, 1]
        sel = (t >= 1.98e-6) & (t <= 2.2e-6)
        final = np.mean(v[(t >= 2.3e-6) & (t <= 2.4e-6)])
        start = np.mean(v[(t >= 1.9e-6) & (t <= 2.0e-6)])
        tn = (t[sel] - 2.0e-6) * 1e9
        ax1.plot(tn, v[sel], COLOURS[c], label=c, lw=1)
        err = 100 * (v[sel] - final) / (final - start)
        ax2.plot(tn, err, COLOURS[c], lw=1)
    ax1.set_ylabel("OUTP - OUTN (V)")
    ax1.legend(fontsize=8)
    ax1.grid(alpha=0.3)
    ax2.axhline(0.1, color="g", ls="--", lw=0.8)
    ax2.axhline(-0.1, color="g", ls="--", lw=0.8)
    ax2.axvline(150, color="r", ls=":", lw=0.8)
    ax2.set_ylim(-0.5, 0.5)
    ax2.set_ylabel("error (% of step)")
    ax2.set_xlabel("time from the input edge (ns)")
    ax2.grid(alpha=0.3)
    fig.suptitle(f"{title}\n{run}", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    plt.close(fig)


def spectrum(t, v, f0, periods, points=512):
    """Amplitude spectrum of the last `periods` whole periods, resampled evenly (rectangular window)."""
    t1 = t[-1]
    t0 = t1 - periods / f0
    if t0 < t[0]:
        raise RecordError("record shorter than the periods asked for")
    n = periods * points
    tu = t0 + np.arange(n) * (periods / f0) / n
    vu = np.interp(tu, t, v)
    a = np.abs(np.fft.rfft(vu)) * 2 / n
    f = np.fft.rfftfreq(n, d=(periods / f0) / n)
    return f, a


def hd3_plot(spec_dir, run, out, corner="ss_hot", f0=100e3, periods=1):
    d = read_table(record(spec_dir, "hd3", corner, "hd3.txt"), 2)
    f, a = spectrum(d[:, 0], d[:, 1], f0, periods)
    ref = a[periods]
    db = 20 * np.log10(np.maximum(a, 1e-12) / ref)
    keep = (f > 0) & (f <= 1.05e6)
    fig, ax = plt.subplots(figsize=(6, 3.5))
    ax.stem(f[keep] / 1e3, np.maximum(db[keep], -150), basefmt=" ", markerfmt=".", bottom=-150)
    ax.set_ylim(-150, 5)
    ax.axhline(-63, color="r", ls=":", lw=0.8, label="-63 dBc (binding row)")
    ax.axhline(-70, color="tab:orange", ls=":", lw=0.8, label="-70 dBc (stretch row)")
    ax.set_xlabel("frequency (kHz)")
    ax.set_ylabel("dBc")
    ax.legend(fontsize=8)
    ax.grid(alpha=0.3)
    ax.set_title(f"Output spectrum at {corner}: 100 kHz, 1.2 Vpp differential, extracted core\n"
                 f"(last {periods} period{'s' if periods != 1 else ''}) {run}", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    plt.close(fig)


def wake_plot(spec_dir, run, out):
    fig, ax = plt.subplots(figsize=(6, 3.5))
    for c in CORNERS:
        d = read_table(record(spec_dir, "wake", c, "wake.txt"), 3)
        t, vd = d[:, 0], d[:, 1]
        ax.plot((t - 200e-9) * 1e9, vd, COLOURS[c], lw=1, label=c)
    ax.axvline(1000, color="r", ls=":", lw=0.8, label="1 us limit")
    ax.set_xlim(-50, 1050)
    ax.set_xlabel("time from EN rising (ns)")
    ax.set_ylabel("OUTP - OUTN (V)")
    ax.legend(fontsize=8)
    ax.grid(alpha=0.3)
    ax.set_title(f"Wake from EN, +0.25 V differential input (schematic)\n{run}", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    plt.close(fig)


def loops_plot(spec_dir, run, out):
    fig, axes = plt.subplots(2, 2, figsize=(8, 5), sharex=True)
    for col, (name, title) in enumerate([("loops_dm.txt", "differential loop"),
                                         ("loops_cm.txt", "common-mode loop")]):
        for c in CORNERS:
            d = read_table(record(spec_dir, "loops", c, name), 3)
            f, mag, ph = d[:, 0], d[:, 1], d[:, 2]
            # a whole number of turns so that the phase at the crossover lies in (-180, 180]
            k = np.nonzero((mag[:-1] >= 0) & (mag[1:] < 0))[0]
            if k.size == 0:
                raise RecordError(f"{c} {name}: |T| does not cross 0 dB")
            ph = ph - 360 * np.floor((ph[k[0]] + 180) / 360)
            axes[0, col].semilogx(f, mag, COLOURS[c], lw=1, label=c)
            axes[1, col].semilogx(f, ph, COLOURS[c], lw=1)
        axes[0, col].set_title(title, fontsize=9)
        axes[0, col].axhline(0, color="gray", lw=0.6)
        axes[1, col].axhline(-120, color="r", ls=":", lw=0.8)
        axes[1, col].set_xlabel("frequency (Hz)")
        for r in range(2):
            axes[r, col].grid(alpha=0.3, which="both")
    axes[0, 0].set_ylabel("|T| (dB)")
    axes[1, 0].set_ylabel("phase of T (deg)")
    axes[0, 0].legend(fontsize=7)
    fig.suptitle(f"Loop gain (Tian double injection, schematic); dotted: -120 deg "
                 f"(60 deg margin)\n{run}", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    plt.close(fig)


def settle_g1_plot(spec_dir, run, out):
    settle_plot(spec_dir, run, out, "settle_g1", "settle_g1.txt",
                "Gain 1 (GSEL high): settling of a 1.0 V differential output step "
                "(extracted core)")


TRIM_COLOURS = {"lo": "tab:blue", "nom": "k", "hi": "tab:red"}


def trim_plot(spec_dir, run, out, corner="tt", target=0.900, band_mv=3.0, zoom_mv=8.0):
    """Output CM (mV from the target) against the trim code, one line per VREF12 case:
    the estimate from the operating point at code 8 (lines), and the chosen code's output
    CM from its transient (circles). Below, the same about the target band, enlarged."""
    t = read_trim_table(record(spec_dir, "trim", corner, "trim_table.txt"))
    fig, axes = plt.subplots(2, 1, figsize=(7.5, 6), sharex=True,
                             gridspec_kw={"height_ratios": [3, 2]})
    codes = np.arange(TRIM_CODES)
    for ax in axes:
        ax.axhspan(-band_mv, band_mv, color="g", alpha=0.15, lw=0)
        ax.axhline(0, color="g", lw=0.8)
        for case in TRIM_CASES:
            d = t[case]
            tr_mv = (d["tr"] - target) * 1e3
            ax.plot(codes, (d["est"] - target) * 1e3, TRIM_COLOURS[case], lw=1, marker=".",
                    label=f"VREF12 = {d['vref']:.3f} V")
            ax.plot(d["code"], tr_mv, TRIM_COLOURS[case], marker="o", ms=9, mfc="none",
                    mew=1.5, ls="none")
            if ax is axes[1]:
                ax.annotate(f"code {d['code']}: {tr_mv:+.2f} mV", (d["code"], tr_mv),
                            xytext=(8, -12 if tr_mv >= 0 else 6), textcoords="offset points",
                            fontsize=7, color=TRIM_COLOURS[case])
        ax.grid(alpha=0.3)
        ax.set_ylabel(f"output CM - {target:.3f} V (mV)")
    handles, _ = axes[0].get_legend_handles_labels()
    handles += [plt.Line2D([], [], color="gray", lw=1, marker="."),
                plt.Line2D([], [], color="gray", marker="o", ms=9, mfc="none", mew=1.5,
                           ls="none"),
                plt.Rectangle((0, 0), 1, 1, color="g", alpha=0.15, lw=0)]
    labels = [f"VREF12 = {t[c]['vref']:.3f} V" for c in TRIM_CASES] + [
        f"estimate: the code's tap\n+ the output-CM offset\nat code {TRIM_NOMINAL} "
        "(operating point)",
        "chosen code: output CM\nfrom its transient",
        f"{target:.3f} V +-{band_mv:g} mV"]
    axes[0].legend(handles, labels, fontsize=7, loc="upper left", bbox_to_anchor=(1.02, 1))
    axes[1].set_ylim(-zoom_mv, zoom_mv)
    axes[1].set_xticks(codes)
    axes[1].set_xlabel("TRIM[3:0] (code)")
    fig.suptitle(f"On-chip CM reference (CMSEL high): output CM against trim code at {corner} "
                 f"(extracted core)\n{run}", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    plt.close(fig)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--spec-dir", default="build/signoff/alder_drive/spec")
    ap.add_argument("--run", required=True, help="the run's name: command and date")
    ap.add_argument("--out-dir", default="doc")
    args = ap.parse_args(argv)
    jobs = [(settle_plot, "settle_edge.png"), (hd3_plot, "hd3_spectrum.png"),
            (wake_plot, "wake.png"), (loops_plot, "loops.png"),
            (settle_g1_plot, "settle_g1_edge.png"), (trim_plot, "trim_cm.png")]
    try:
        for fn, name in jobs:
            fn(args.spec_dir, args.run, os.path.join(args.out_dir, name))
            print(f"wrote {os.path.join(args.out_dir, name)}")
    except RecordError as err:
        print(f"plots: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

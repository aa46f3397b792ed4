#!/usr/bin/env python3
"""0.1% settling time of the settle bench's differential output step (settle.txt: time vd)."""

import argparse
import math
import sys

import numpy as np

from wrdata import MeasureError, read_wrdata, resolve

PRE_WINDOW = 20e-9        # s, averaging window before each edge for the initial value
FINAL_FRACTION = 0.1      # the final value is the mean over the last 10% of the window
EXPECT_TOL = 0.2          # --expect: |step| within 20% of the expected step
DRIFT_LIMIT = 0.5         # largest drift across the final window, as a fraction of the band
FIT_POINTS = 201          # uniform points for the straight-line fit over the final window


def piece(t, v, a, b):
    """The piecewise-linear waveform on [a, b]: samples inside, interpolated ends added."""
    inside = (t > a) & (t < b)
    tt = np.concatenate(([a], t[inside], [b]))
    vv = np.concatenate(([np.interp(a, t, v)], v[inside], [np.interp(b, t, v)]))
    return tt, vv


def mean_over(t, v, a, b):
    """Time-weighted mean of the linear interpolant over [a, b]."""
    tt, vv = piece(t, v, a, b)
    return float(np.sum(0.5 * (vv[1:] + vv[:-1]) * np.diff(tt)) / (b - a))


def settle_edge(t, v, te, window, tol=1e-3, min_step=0.1, expect=None):
    """Settling of one edge te in the window W: a dict with t_settle (s), step, initial, final.

        initial  = mean of vd over [te - 20 ns, te)
        final    = mean of vd over the last 10% of [te, te + W]
        band     = tol * |final - initial|           (tol 0.001 for 0.1%)
        t_settle = (last time in [te, te + W] with |vd - final| > band) - te

    Means are time-weighted over the piecewise-linear waveform (ngspice's steps are not
    uniform); the last band exit is interpolated to the crossing of final +- band. Fails when
    the record does not cover the window, |step| is below min_step or more than 20% off
    expect, or the record is truncated or still moving: the last exit lies inside the final
    averaging window, or vd drifts by more than half the band across it (a straight-line fit;
    a slow tail drags its own final mean along and passes the band test alone).
    """
    slack = 1e-6 * window            # the end of the record may be rounded in print
    if t[0] >= te:
        raise MeasureError(f"edge {te:g} s: no samples before the edge")
    if t[0] > te - PRE_WINDOW + slack:
        raise MeasureError(
            f"edge {te:g} s: record starts at {t[0]:g} s, after te - {PRE_WINDOW * 1e9:g} ns")
    end = te + window
    if t[-1] < end - slack:
        raise MeasureError(
            f"edge {te:g} s: record ends at {t[-1]:g} s, before te + window = {end:g} s")
    end = min(end, t[-1])
    initial = mean_over(t, v, te - PRE_WINDOW, te)
    f_start = te + (1.0 - FINAL_FRACTION) * window
    final = mean_over(t, v, f_start, end)
    step = final - initial
    if abs(step) < min_step:
        raise MeasureError(
            f"edge {te:g} s: step {step:.4g} V is below the minimum {min_step:g} V")
    if expect is not None and abs(abs(step) - abs(expect)) > EXPECT_TOL * abs(expect):
        raise MeasureError(
            f"edge {te:g} s: step {step:.4g} V is more than {EXPECT_TOL:.0%} off {expect:g} V")
    band = tol * abs(step)
    tf = np.linspace(f_start, end, FIT_POINTS)
    drift = np.polyfit(tf - f_start, np.interp(tf, t, v), 1)[0] * (end - f_start)
    if abs(drift) > DRIFT_LIMIT * band:
        raise MeasureError(
            f"edge {te:g} s: vd drifts {drift * 1e3:+.3f} mV across the final averaging window, "
            f"more than half the band ({band * 1e3:.3f} mV): truncated or still moving")
    tt, vv = piece(t, v, te, end)
    err = vv - final
    out = np.nonzero(np.abs(err) > band)[0]
    if out.size == 0:
        t_exit = te                  # inside the band from the edge on (cannot happen
    else:                            # with |step| > band, kept for completeness)
        i = out[-1]
        if i == len(tt) - 1:
            raise MeasureError(f"edge {te:g} s: still outside the band at the window's end")
        level = band if err[i] > 0 else -band
        frac = (err[i] - level) / (err[i] - err[i + 1])
        t_exit = tt[i] + frac * (tt[i + 1] - tt[i])
    if t_exit > f_start:
        raise MeasureError(
            f"edge {te:g} s: last band exit {1e9 * (t_exit - te):.2f} ns is inside the final "
            f"averaging window (after {1e9 * (f_start - te):.2f} ns): truncated or still moving")
    return {"te": te, "t_settle": t_exit - te, "step": step, "initial": initial,
            "final": final, "band": band}


def parse_list(text):
    try:
        values = [float(x) for x in text.split(",") if x.strip()]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a comma-separated list of times: {text!r}")
    if not values or not all(math.isfinite(x) for x in values):
        raise argparse.ArgumentTypeError(f"no usable edge times in {text!r}")
    return values


def main(argv=None):
    """Prints t_settle_rise_ns and t_settle_fall_ns (worst edge of each sign, where there is
    one) and t_settle_ns (worst of all); exit 1 with no figure when the record can't give one."""
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("file", help="wrdata file: time vd")
    ap.add_argument("--edges", type=parse_list, required=True,
                    help="edge times in s, comma-separated, e.g. 100e-9,500e-9")
    ap.add_argument("--window", type=float, required=True, help="window after each edge, s")
    ap.add_argument("--tol", type=float, default=1e-3, help="band as a fraction of |step|")
    ap.add_argument("--min-step", type=float, default=0.1, help="smallest |step| accepted, V")
    ap.add_argument("--expect", type=float, default=None,
                    help="expected |step| in V; more than 20%% off fails")
    args = ap.parse_args(argv)
    try:
        if not (args.window > 0 and args.tol > 0 and args.min_step >= 0):
            raise MeasureError("--window and --tol must be positive, --min-step not negative")
        for a, b in zip(args.edges, args.edges[1:]):
            if b < a + args.window * (1 - 1e-6):
                raise MeasureError(f"edge {b:g} s comes before the window of edge {a:g} s "
                                   f"ends (edges must increase, at least --window apart)")
        t, v = read_wrdata(resolve(args.file))
        results = [settle_edge(t, v, te, args.window, args.tol, args.min_step, args.expect)
                   for te in args.edges]
    except MeasureError as exc:
        print(f"settle.py: {exc}", file=sys.stderr)
        return 1
    for r in results:
        print(f"settle.py: edge {r['te'] * 1e9:g} ns: initial {r['initial']:.6f} V, "
              f"final {r['final']:.6f} V, step {r['step']:+.6f} V, band {r['band'] * 1e3:.4f} mV, "
              f"t_settle {r['t_settle'] * 1e9:.3f} ns", file=sys.stderr)
    rise = [r["t_settle"] for r in results if r["step"] > 0]
    fall = [r["t_settle"] for r in results if r["step"] < 0]
    if rise:
        print(f"t_settle_rise_ns = {max(rise) * 1e9:.3f}")
    if fall:
        print(f"t_settle_fall_ns = {max(fall) * 1e9:.3f}")
    print(f"t_settle_ns = {max(r['t_settle'] for r in results) * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Harmonic distortion of the hd3 bench's differential output sine (hd3.txt: time vd)."""

import argparse
import math
import sys

import numpy as np

from wrdata import MeasureError, read_wrdata, resolve

HARMONICS = 10            # harmonics used to bound |vd''| for the resampling error
FLOOR_DBC = -300.0        # printed for an exactly zero harmonic (log of zero)


def harmonics(t, v, f0, periods, points=256, min_amp=0.1):
    """Amplitudes A_1..A_10 (V peak) of the last `periods` periods, and the resampling bound.

    The last N whole periods are resampled on N M uniform points (linear interpolation), the
    mean removed, and a rectangular DFT taken: the span is coherent, so harmonic k falls on
    bin k N and A_k = 2 |X[k N]| / (N M). Linear interpolation between samples h apart errs
    by at most h^2 max|vd''| / 8, and a bin of that error is at most twice its peak, so A_3
    may move by at most h_max^2 max|vd''| / 4 with max|vd''| <= sum (2 pi k f0)^2 A_k; for a
    pure sine that is -90 dBc at h_max = T/560. Fails on a short record or a fundamental
    below min_amp.
    """
    period = 1.0 / f0
    span = periods * period
    t_end = t[-1]
    t_start = t_end - span
    if t_start < t[0] - 1e-6 * period:
        raise MeasureError(
            f"record spans {(t_end - t[0]) / period:.4f} periods, fewer than {periods}")
    n = periods * points
    grid = t_start + span * np.arange(n) / n
    grid[0] = max(grid[0], t[0])             # within the rounding slack above
    x = np.interp(grid, t, v)
    x = x - x.mean()
    spec = np.fft.rfft(x)
    top = min(HARMONICS, points // 2)
    amp = np.array([2.0 * abs(spec[k * periods]) / n for k in range(1, top + 1)])
    if amp[0] < min_amp:
        raise MeasureError(
            f"fundamental {amp[0]:.4g} V peak is below the minimum {min_amp:g} V")
    first = max(0, int(np.searchsorted(t, t_start, side="right")) - 1)
    h_max = float(np.diff(t[first:]).max())  # every ngspice step that the span overlaps
    curvature = float(sum((2 * math.pi * (k + 1) * f0) ** 2 * a for k, a in enumerate(amp)))
    bound = h_max ** 2 * curvature / 4.0
    return amp, bound, h_max


def dbc(a, ref):
    return 20.0 * math.log10(a / ref) if a > 0 else FLOOR_DBC


def main(argv=None):
    """Prints hd3_dbc, hd2_dbc (20 log10 A_k/A_1) and fund_vpp (2 A_1, V); exit 1 with no
    figure when the resampling bound is above --max-bound-dbc or the record can't give one."""
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("file", help="wrdata file: time vd")
    ap.add_argument("--f0", type=float, required=True, help="fundamental frequency, Hz")
    ap.add_argument("--periods", type=int, required=True,
                    help="whole periods analysed, ending at the record's end")
    ap.add_argument("--points", type=int, default=256, help="resampled points per period")
    ap.add_argument("--min-amp", type=float, default=0.1,
                    help="smallest fundamental accepted, V peak")
    ap.add_argument("--max-bound-dbc", type=float, default=-90.0,
                    help="largest resampling error bound accepted, dBc")
    args = ap.parse_args(argv)
    try:
        if not (args.f0 > 0 and math.isfinite(args.f0)):
            raise MeasureError("--f0 must be a positive frequency")
        if args.periods < 1:
            raise MeasureError("--periods must be at least 1")
        if args.points < 8:
            raise MeasureError("--points must be at least 8 (the 3rd harmonic below Nyquist)")
        t, v = read_wrdata(resolve(args.file))
        amp, bound, h_max = harmonics(t, v, args.f0, args.periods, args.points, args.min_amp)
        a1, a2, a3 = amp[0], amp[1], amp[2]
        print(f"fft.py: A1 {a1:.6g} V, A2 {a2:.4g} V, A3 {a3:.4g} V; largest step "
              f"{h_max * 1e9:.3g} ns, resampling bound {dbc(bound, a1):.1f} dBc",
              file=sys.stderr)
        if dbc(bound, a1) > args.max_bound_dbc:
            raise MeasureError(
                f"resampling bound {dbc(bound, a1):.1f} dBc is above {args.max_bound_dbc:g} dBc: "
                f"largest step {h_max * 1e9:.3g} ns is too coarse for f0 = {args.f0:g} Hz")
    except MeasureError as exc:
        print(f"fft.py: {exc}", file=sys.stderr)
        return 1
    print(f"hd3_dbc = {dbc(a3, a1):.3f}")
    print(f"hd2_dbc = {dbc(a2, a1):.3f}")
    print(f"fund_vpp = {2.0 * a1:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

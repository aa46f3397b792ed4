#!/usr/bin/env python3
"""Reader of ngspice `wrdata` records of one vector, shared by the measurement tools."""

import os
import re

import numpy as np

NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")
NONFINITE = re.compile(r"^[+-]?(nan|inf|infinity)$", re.IGNORECASE)


class MeasureError(Exception):
    """The record cannot give a trustworthy figure."""


def resolve(path):
    """A relative path is taken from $SIGNOFF_DIR when it is set (signoff runs a bench's post
    script from the project root with SIGNOFF_DIR set to the run folder), else from the cwd."""
    base = os.environ.get("SIGNOFF_DIR", "")
    if base and not os.path.isabs(path):
        return os.path.join(base, path)
    return path


def read_wrdata(path):
    """Read an ngspice `wrdata` file of one vector (wr_singlescale, wr_vecnames).

    Returns (t, v) as float arrays, time in s. Blank lines are skipped; the first non-blank
    line may be the `time NAME` header; every other line must be exactly two numbers. Fails
    (MeasureError) on a missing or empty file, an unparsed line, a NaN or inf, fewer than two
    samples, or time stepping back.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    rows = []
    with open(path, encoding="ascii", errors="replace") as fh:
        first = True
        for lineno, line in enumerate(fh, 1):
            tokens = line.split()
            if not tokens:
                continue
            if any(NONFINITE.match(x) for x in tokens):
                raise MeasureError(f"{path}:{lineno}: NaN or inf in the data: {line.strip()!r}")
            numeric = all(NUMBER.match(x) for x in tokens)
            if first and not numeric:
                first = False
                if len(tokens) != 2 or tokens[0].lower() != "time":
                    raise MeasureError(
                        f"{path}:{lineno}: header is not 'time NAME': {line.strip()!r}")
                continue
            first = False
            if not numeric or len(tokens) != 2:
                raise MeasureError(f"{path}:{lineno}: unparsed line: {line.strip()!r}")
            rows.append((float(tokens[0]), float(tokens[1])))
    if len(rows) < 2:
        raise MeasureError(f"{path}: no data (fewer than two samples)")
    data = np.array(rows)
    t, v = data[:, 0], data[:, 1]
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError(f"{path}: NaN or inf in the data")
    # ngspice's wrdata writes a breakpoint's time twice at its printed precision:
    # samples of equal time are merged (the later kept); a step back in time fails.
    keep = np.append(np.diff(t) != 0, True)
    t, v = t[keep], v[keep]
    bad = np.nonzero(np.diff(t) <= 0)[0]
    if bad.size:
        i = bad[0]
        raise MeasureError(
            f"{path}: time not strictly increasing at sample {i + 1}: {t[i]!r} then {t[i + 1]!r}")
    return t, v

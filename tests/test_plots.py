"""Tests of tools/plots.py's reading of the records of the two modes' curves: the settle_g1
bench's edge (settle_plot with the bench and record as arguments) and the trim search's
table (read_trim_table, trim_plot). Each case writes records into pytest's tmp_path in the
layout that signoff leaves (spec/BENCH/CORNER/NAME); the trim table is written by the trim
bench's own record_text, so the two sides are held to one format."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


plots = load("plots_tool", "tools/plots.py")
trim = load("trim_bench", "benches/trim.py")


def edge_record(path, tau=10e-9):
    """A settle_g1.txt like ngspice's wrdata: -0.5 -> +0.5 V at 2.0 us, back at 2.4 us."""
    t = np.concatenate([np.arange(0, 2.8e-6, 1e-9), [2.8e-6]])
    v = np.where(t < 2.0e-6, -0.5,
                 np.where(t < 2.4e-6, 0.5 - np.exp(-(t - 2.0e-6) / tau),
                          -0.5 + np.exp(-(t - 2.4e-6) / tau)))
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as fh:
        fh.write(" time            vd             \n")
        for a, b in zip(t, v):
            fh.write(f" {a:.10e} {b:.10e} \n")
    return path


def settle_g1_records(spec):
    return [edge_record(spec / "settle_g1" / c / "settle_g1.txt") for c in plots.CORNERS]


def trim_record(spec, corner="tt"):
    """A trim_table.txt from trim.py's record_text: 3.8 mV steps, 0.900 V at code 8 for
    VREF12 = 1.200 V, a +2.1 mV output-CM offset, each case's chosen code confirmed."""
    taps, op_cm, codes, tr_cm = {}, {}, {}, {}
    for name, vref in trim.CASES:
        taps[name] = [0.75 * vref + 3.8e-3 * (c - 8) for c in range(trim.CODES)]
        op_cm[name] = taps[name][8] + 2.1e-3
        codes[name] = trim.choose_code(taps[name], op_cm[name] - trim.VOCM)
        tr_cm[name] = taps[name][codes[name]] + 2.1e-3 + 0.3e-3
    path = spec / "trim" / corner / trim.RECORD
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(trim.record_text(f"corner {corner}", taps, op_cm, codes, tr_cm))
    return path, codes, tr_cm


def edit(path, old, new, count=1):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, count))


def test_settle_g1_edge_drawn(tmp_path):
    settle_g1_records(tmp_path)
    out = tmp_path / "settle_g1_edge.png"
    plots.settle_g1_plot(str(tmp_path), "test run", str(out))
    assert out.stat().st_size > 0


def test_settle_g1_missing_corner_fails(tmp_path):
    paths = settle_g1_records(tmp_path)
    paths[2].unlink()
    out = tmp_path / "settle_g1_edge.png"
    with pytest.raises(plots.RecordError, match="no such file"):
        plots.settle_g1_plot(str(tmp_path), "test run", str(out))
    assert not out.exists()


def test_settle_g1_malformed_line_fails(tmp_path):
    paths = settle_g1_records(tmp_path)
    lines = paths[0].read_text().splitlines(keepends=True)
    lines[1000] = " 9.99e-07 0.4x3 \n"
    paths[0].write_text("".join(lines))
    with pytest.raises(plots.RecordError, match="settle_g1.txt"):
        plots.settle_g1_plot(str(tmp_path), "test run", str(tmp_path / "e.png"))


def test_settle_reads_its_own_bench_only(tmp_path):
    # the gain-2 curve reads settle/CORNER/settle.txt, not the gain-1 records
    settle_g1_records(tmp_path)
    with pytest.raises(plots.RecordError, match="settle.txt: no such file"):
        plots.settle_plot(str(tmp_path), "test run", str(tmp_path / "e.png"))


def test_trim_table_read_back(tmp_path):
    path, codes, tr_cm = trim_record(tmp_path)
    t = plots.read_trim_table(str(path))
    assert list(t) == list(plots.TRIM_CASES)
    for name, vref in trim.CASES:
        assert t[name]["vref"] == pytest.approx(vref)
        assert t[name]["code"] == codes[name]
        assert t[name]["tr"] == pytest.approx(tr_cm[name], abs=1e-6)
        assert t[name]["est"] - t[name]["tap"] == pytest.approx([2.1e-3] * 16, abs=1e-6)
    # -15.9, +2.1, +20.1 mV at code 8: 4.2, -0.6, -5.3 steps away
    assert codes == {"lo": 12, "nom": 7, "hi": 3}
    out = tmp_path / "trim_cm.png"
    plots.trim_plot(str(tmp_path), "test run", str(out))
    assert out.stat().st_size > 0


def test_trim_table_missing_fails(tmp_path):
    trim_record(tmp_path, corner="ss_hot")
    with pytest.raises(plots.RecordError, match="no such file"):
        plots.trim_plot(str(tmp_path), "test run", str(tmp_path / "trim_cm.png"))
    assert not (tmp_path / "trim_cm.png").exists()


@pytest.mark.parametrize("old, new, words", [
    ("nom 1.200 5 ", "nom 1.200 5x ", "unparsed line"),         # not a number
    ("nom 1.200 5 ", "nom 1.200 16 ", "unparsed line"),         # no such code
    ("\nhi 1.224 3 ", "\nhigh 1.224 3 ", "unparsed line"),      # no such case
    ("\nlo 1.176 4 ", "\nlo 1.176 4 0.9 ", "unparsed line"),    # a column too many
    ("\nlo 1.176 6 ", "\nlo 1.176 5 ", "twice"),                # a code twice
    ("\nlo 1.176 6 ", "\n# lo 1.176 6 ", "lacks a code"),       # a code left out
    ("case vref12_v", "case vref_v", "no column names"),
    ("\nhi 1.224 3 ", "\nhi 1.225 3 ", "more than one VREF12"),
])
def test_trim_table_malformed_fails(tmp_path, old, new, words):
    path, _, _ = trim_record(tmp_path)
    edit(path, old, new)
    with pytest.raises(plots.RecordError, match=words):
        plots.read_trim_table(str(path))


def test_trim_table_needs_one_chosen_code_a_case(tmp_path):
    path, codes, _ = trim_record(tmp_path)
    lines = path.read_text().splitlines()
    # no chosen code in case nom
    nom = [i for i, ln in enumerate(lines) if ln.startswith(f"nom 1.200 {codes['nom']} ")][0]
    bare = lines[:nom] + [lines[nom].rsplit(" ", 1)[0] + " -"] + lines[nom + 1:]
    path.write_text("\n".join(bare) + "\n")
    with pytest.raises(plots.RecordError, match="0 chosen codes"):
        plots.read_trim_table(str(path))
    # two in case nom
    two = lines[:nom + 1] + [lines[nom + 1].rsplit(" ", 1)[0] + " 0.9001"] + lines[nom + 2:]
    path.write_text("\n".join(two) + "\n")
    with pytest.raises(plots.RecordError, match="2 chosen codes"):
        plots.read_trim_table(str(path))


def test_trim_table_nan_fails(tmp_path):
    path, codes, _ = trim_record(tmp_path)
    lines = path.read_text().splitlines()
    i = [k for k, ln in enumerate(lines) if ln.startswith("hi 1.224 9 ")][0]
    f = lines[i].split()
    f[4] = "nan"
    lines[i] = " ".join(f)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(plots.RecordError, match="unparsed line"):
        plots.read_trim_table(str(path))

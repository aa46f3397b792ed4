"""Tests of the command benches' shared deck helpers (tools/decks.py): a log's figures must
each be printed once and be finite numbers, an include loop fails, and the kit cells that a
text instantiates are copied from the kit (a cell the kit lacks fails)."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import decks  # noqa: E402


def test_figures_read_once_each():
    log = "noise line\nvos_mv = 1.25\nidd_ma = 7.08e-01\n"
    assert decks.figures(log, ["vos_mv", "idd_ma"], "t") == {"vos_mv": 1.25, "idd_ma": 0.708}


@pytest.mark.parametrize("log", [
    "a = 1\n",                      # b missing
    "a = 1\nb = 2\nb = 3\n",        # b twice
    "a = 1\nb = nan\n",             # not finite
    "a = 1\nb = 1.0mV\n",           # not a number
])
def test_figures_fail(log):
    with pytest.raises(decks.BenchError):
        decks.figures(log, ["a", "b"], "t")


def test_inline_loop_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(decks, "ROOT", tmp_path)
    (tmp_path / "a.inc").write_text("* a\n.include b.inc\n")
    (tmp_path / "b.inc").write_text("* b\n.include a.inc\n")
    with pytest.raises(decks.BenchError):
        decks.inline(tmp_path / "a.inc")


def test_inline_keeps_dollar_includes(tmp_path, monkeypatch):
    monkeypatch.setattr(decks, "ROOT", tmp_path)
    (tmp_path / "b.inc").write_text("R1 a b 1k\n")
    (tmp_path / "a.sp").write_text("title\n.include b.inc\n.include $KIT_CELLS\nX1 $ROOT\n")
    text = decks.inline(tmp_path / "a.sp")
    assert "R1 a b 1k" in text and ".include $KIT_CELLS" in text
    assert f"X1 {tmp_path}" in text


def fake_kit(tmp_path, monkeypatch):
    kit = tmp_path / "pdk" / decks.KIT_SPICE
    kit.mkdir(parents=True)
    (kit / "cells.spice").write_text(
        ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n"
        ".subckt sky130_fd_sc_hd__nor3_1 A B C VGND VNB VPB VPWR Y\n.ends\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))


def test_kit_cells_copies_used_less_defined(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch)
    text = "X1 a 0 0 v v b sky130_fd_sc_hd__inv_1\nX2 a b b 0 0 v v c sky130_fd_sc_hd__nor3_1\n"
    out = decks.kit_cells(text, tmp_path / "k.spice",
                          defined=".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n")
    got = out.read_text()
    assert "nor3_1" in got and "inv_1" not in got


def test_kit_cells_missing_cell_fails(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch)
    with pytest.raises(decks.BenchError):
        decks.kit_cells("X1 a 0 0 v v b sky130_fd_sc_hd__nand9_1\n", tmp_path / "k.spice")


def test_kit_cells_none_used_fails_when_needed(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch)
    with pytest.raises(decks.BenchError):
        decks.kit_cells("R1 a b 1k\n", tmp_path / "k.spice", need_some=True)

"""Cases of the report generators: tools/results_table.py and tools/area.py."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import area  # noqa: E402
import results_table as rt  # noqa: E402


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w", encoding="utf-8") as fh:
        fh.write(text)


def test_state_judges_both_bounds_and_every_corner():
    row = {"min": 1.92, "max": 2.08}
    assert rt.state(row, {"tt": (2.0, "tt"), "ss_hot": (1.95, "ss_hot")}) == "met"
    # the worst corner decides, in either order
    assert rt.state(row, {"tt": (2.0, "tt"), "ss_hot": (2.09, "ss_hot")}) == "missed"
    assert rt.state(row, {"tt": (1.91, "tt"), "ss_hot": (2.0, "ss_hot")}) == "missed"
    assert rt.state({"max": 1, "stretch": True}, {"ff_cold": (7.1, "ff_cold")}) == "missed (stretch)"
    assert rt.state(row, {}) == "not measured"


def test_limit_text():
    assert rt.limit({"min": 1.92, "max": 2.08, "unit": "V/V"}) == ">= 1.92 and <= 2.08 V/V"
    assert rt.limit({"max": 150, "unit": "ns"}) == "<= 150 ns"


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(rt.TableError):
        rt.load_values(str(tmp_path / "values.csv"))


def test_garbled_value_fails(tmp_path):
    p = tmp_path / "values.csv"
    write(str(p), "row,where,value,unit,netlist\ngain,tt,2.0x,V/V,schematic\n")
    with pytest.raises(rt.TableError):
        rt.load_values(str(p))


def test_values_by_corner(tmp_path):
    p = tmp_path / "values.csv"
    write(str(p), "row,where,value,unit,netlist\noffset,\"tt, sigma of 20 samples\",2.04,mV,schematic\n"
                  "ipd,ff_cold temp=125,7.09,uA,schematic\n")
    v = rt.load_values(str(p))
    assert v["offset"]["tt"][0] == pytest.approx(2.04)
    assert v["ipd"]["ff_cold"][0] == pytest.approx(7.09)


def test_samples_keep_the_worst(tmp_path):
    p = tmp_path / "values.csv"
    write(str(p), "row,where,value,unit,netlist\n"
                  "err,ss_cold sample 4,2.05,%,schematic\nerr,ss_cold sample 20,1.36,%,schematic\n"
                  "pm,tt sample 1,61.0,deg,schematic\npm,tt sample 2,66.0,deg,schematic\n")
    v = rt.load_values(str(p), {"err": {"max": 2}, "pm": {"min": 60}})
    assert v["err"]["ss_cold"] == (pytest.approx(2.05), "ss_cold sample 4")
    assert v["pm"]["tt"][0] == pytest.approx(61.0)
    assert rt.state({"max": 2}, v["err"]) == "missed"
    with pytest.raises(rt.TableError):
        rt.load_values(str(p))


def test_update_needs_markers(tmp_path):
    p = tmp_path / "README.md"
    write(str(p), "no markers here\n")
    with pytest.raises(rt.TableError):
        rt.update(str(p), "table")
    write(str(p), f"a\n{rt.START}\nold\n{rt.END}\nb\n")
    rt.update(str(p), "new")
    text = p.read_text()
    assert "new" in text and "old" not in text and text.startswith("a\n") and text.endswith("b\n")


def test_update_writes_printed_figures_only_where_marked(tmp_path):
    readme, sheet = tmp_path / "README.md", tmp_path / "datasheet.md"
    write(str(readme), f"{rt.START}\nold\n{rt.END}\n")
    write(str(sheet), f"{rt.START}\nold\n{rt.END}\n{rt.PSTART}\nstale\n{rt.PEND}\n")
    rt.update(str(readme), "rows", "figures")
    rt.update(str(sheet), "rows", "figures")
    assert "figures" not in readme.read_text()
    text = sheet.read_text()
    assert "rows" in text and "figures" in text and "stale" not in text
    write(str(sheet), f"{rt.START}\nold\n{rt.END}\n{rt.PSTART}\nno end\n")
    with pytest.raises(rt.TableError):
        rt.update(str(sheet), "rows", "figures")


def test_rows_fall_in_their_mode():
    assert rt.section_of("settle") == "base"
    assert rt.section_of("hd3_margin") == "base"
    assert rt.section_of("settle_g1") == "gain1"
    assert rt.section_of("settle_g1_margin") == "gain1"
    assert rt.section_of("range_change") == "gain1"
    assert rt.section_of("cm_trim_err_mv") == "cmref"
    assert rt.section_of("wake_cmref") == "cmref"


def test_update_fills_each_marked_section_and_leaves_the_rest(tmp_path):
    sheet = tmp_path / "datasheet.md"
    s1, e1 = rt.markers("gain1")
    s2, e2 = rt.markers("base")
    write(str(sheet), f"{s2}\nold base\n{e2}\nmiddle\n{s1}\nold g1\n{e1}\n")
    rt.update(str(sheet), "all rows", None, {"base": "base rows", "gain1": "g1 rows",
                                              "cmref": "cm rows"})
    text = sheet.read_text()
    assert "base rows" in text and "g1 rows" in text and "middle" in text
    assert "old" not in text and "cm rows" not in text and "all rows" not in text
    write(str(sheet), f"{s1}\nno end\n")
    with pytest.raises(rt.TableError):
        rt.update(str(sheet), "all rows", None, {"gain1": "g1 rows"})


def test_area_footprints(tmp_path):
    p = tmp_path / "cell.spice"
    write(str(p), "* a cell\n.subckt cell a b VSS VDD\n"
                  "XM1 d g s b sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1 as=1 pd=1 ps=1\n"
                  "XR1 a b VSS sky130_fd_pr__res_high_po_0p69 l=4\n"
                  "XC1 a b sky130_fd_pr__cap_mim_m3_1 w=9 l=9\n"
                  "XI1 a VSS VSS VDD VDD y sky130_fd_sc_hd__inv_1\n.ends cell\n")
    dev, mim, n = area.footprint(str(p), {"sky130_fd_sc_hd__inv_1": 3.7536})
    assert n == 4
    assert mim == pytest.approx(100.0)
    assert dev == pytest.approx(2 * 1.6 * 5.6 + 1.89 * 6.4 + 3.7536)


def test_area_counts_each_instance_of_a_subcircuit(tmp_path):
    p = tmp_path / "cell.spice"
    write(str(p), ".subckt cell a b VSS\nXU1 a m VSS unit\nXU2 m b VSS unit\n.ends cell\n"
                  ".subckt unit a b VSS\nXR1 a b VSS sky130_fd_pr__res_high_po_0p69 l=4\n"
                  "XR2 a b VSS sky130_fd_pr__res_high_po_0p69 l=4\n.ends unit\n")
    dev, mim, n = area.footprint(str(p), {})
    assert n == 4
    assert dev == pytest.approx(4 * 1.89 * 6.4)


@pytest.mark.parametrize("text", [
    ".subckt cell c b e\nXQ1 c b e sky130_fd_pr__pnp_05v5_W0p68L0p68\n.ends\n",  # no footprint rule
    ".subckt cell a\nXU1 a nowhere\n.ends\n",  # neither a kit device nor a subcircuit
    ".subckt cell a\n.ends\n",  # no devices
    "* nothing\n",  # no .subckt cell
])
def test_area_unreadable_cell_fails(tmp_path, text):
    p = tmp_path / "cell.spice"
    write(str(p), text)
    with pytest.raises(area.AreaError):
        area.footprint(str(p), {})

"""Tests of tools/seq_cells.py on a small powered netlist and kit cells of known pin order."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "seq_cells.py"

KIT = """\
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
X0 Q D VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 Q D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
.ends
.subckt sky130_fd_sc_hd__clkbuf_1 A VGND VNB VPB VPWR X
X0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
.subckt sky130_fd_sc_hd__tapvpwrvgnd_1 VGND VPWR
.ends
"""

NETLIST = """\
module alder_seq (clk, done, en, rdy, selm, seln, selp, selz, test, VSS, VDD);
 input clk; output done; input en; input rdy; output selm; output seln;
 output selp; output selz; input test; inout VSS; inout VDD;
 wire \\cnt[0] ;
 sky130_fd_sc_hd__dfrtp_1 \\rst_n$_DFF_PN0_  (.VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .CLK(clk), .D(test), .Q(\\cnt[0] ), .RESET_B(en));
 sky130_fd_sc_hd__clkbuf_1 clkload0 (.VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A(\\cnt[0] ), .X());
 sky130_fd_sc_hd__clkbuf_1 out1 (.VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A(rdy), .X(done));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 (.VGND(VSS), .VPWR(VDD));
endmodule
"""


def gen(tmp_path, netlist=NETLIST, check=False, out=None):
    (tmp_path / "kit.spice").write_text(KIT)
    (tmp_path / "n.v").write_text(netlist)
    out = out or tmp_path / "cells.spice"
    cmd = [sys.executable, SCRIPT, "--netlist", tmp_path / "n.v", "--out", out,
           "--kit", tmp_path / "kit.spice"] + (["--check"] if check else [])
    return subprocess.run(cmd, capture_output=True, text=True), out


def test_pins_in_kit_order_and_names_made_safe(tmp_path):
    r, out = gen(tmp_path)
    assert r.returncode == 0, r.stderr
    text = out.read_text()
    assert ".subckt alder_seq_cells VDD VSS clk test en rdy seln selz selp selm done" in text
    assert "Xrst_n__DFF_PN0_ clk test en VSS VSS VDD VDD n_cnt_0_ sky130_fd_sc_hd__dfrtp_1" in text
    assert "Xclkload0 n_cnt_0_ VSS VSS VDD VDD nc_1 sky130_fd_sc_hd__clkbuf_1" in text
    assert "Xout1 rdy VSS VSS VDD VDD done sky130_fd_sc_hd__clkbuf_1" in text
    assert "XTAP_1 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1" in text
    assert "4 instances, 4 MOS" in text


def test_check_catches_a_count_either_way(tmp_path):
    r, out = gen(tmp_path)
    assert gen(tmp_path, check=True)[0].returncode == 0
    lines = out.read_text().splitlines()
    one_less = [l for l in lines if not l.startswith("Xout1 ")]
    out.write_text("\n".join(one_less) + "\n")
    assert gen(tmp_path, check=True)[0].returncode == 1
    one_more = lines + ["Xextra rdy VSS VSS VDD VDD done sky130_fd_sc_hd__clkbuf_1"]
    out.write_text("\n".join(one_more) + "\n")
    assert gen(tmp_path, check=True)[0].returncode == 1


def test_check_without_file_fails(tmp_path):
    assert gen(tmp_path, check=True, out=tmp_path / "none.spice")[0].returncode == 1


def test_garbled_netlist_fails(tmp_path):
    assert gen(tmp_path, netlist="module other (a); endmodule\n")[0].returncode != 0
    assert gen(tmp_path, netlist=NETLIST.replace("sky130_fd_sc_hd__clkbuf_1 out1",
                                                 "sky130_fd_sc_hd__clkbuf_9 out1"))[0].returncode != 0
    assert gen(tmp_path, netlist=NETLIST.replace("input test;", "").replace("test, ", ""))[0].returncode != 0

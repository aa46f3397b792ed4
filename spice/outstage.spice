* outstage: output stage of alder-drive (the specification, section 2, "Output stage").
* Class-A PMOS common-source pair (gates on the first-stage drains XP/XN) with cascoded,
* source-degenerated NMOS current-sink loads mirrored from IBO (sourced by bias), and a
* header switch above the PMOS sources. Power-down: header off, PMOS gates to VDD, sink
* gates to VSS.
.subckt outstage VDD VSS XP XN OUTP OUTN IBO EN ENB
* Output PMOS: pfet_01v8_lvt (pfet_01v8 needs about 1 V of VSG at L >= 0.35 and would
* starve the first stage of headroom), W/L = 640/1 in 64 fingers of 10 um, sources on the
* header node VH, wells on VDD. HD3 is set by this device's output conductance at the top
* crest of the HD3 swing (output 1.2 V, 0.42 V of VSD at 1.62 V): the width keeps gm/ID
* near 11 at ss, 125 C, so Vdsat stays about 0.25 V below VSD there. Its gate (640 um2)
* sits on the Miller node beside CC; the servo's replica XMPR in bias is 1/40 of it.
XMP1 OUTP XP VH VDD sky130_fd_pr__pfet_01v8_lvt w=640 l=1 nf=64 ad=92.8 as=92.8 pd=704 ps=704
XMP2 OUTN XN VH VDD sky130_fd_pr__pfet_01v8_lvt w=640 l=1 nf=64 ad=92.8 as=92.8 pd=704 ps=704
* Header: pfet_01v8_hvt 320/0.15 in 80 fingers of 4 um, gate ENB (on while enabled),
* shared by both sides so that it carries only the common-mode current. Off at VSG = 0 it
* leaks about 0.03 nA/um at ff, 125 C, where the lvt output PMOS leak 4.5 nA/um; on, it
* drops about 6 mV (12..16 ohm) at the stage's 0.4..0.5 mA. Its replica XMHR in bias (one
* 4 um finger) sits above XMPR at 1/80 of its current, so the servo sees the same VSG.
XMH VH ENB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=320 l=0.15 nf=80 ad=46.4 as=46.4 pd=832 ps=832
* Sinks: nfet_01v8 W/L = 50/1, 12.5 x the 4/1 diode MNB, each on its degeneration RS (3
* units res_high_po_1p41 l=4 in parallel, about 0.4 kohm), the diode on RB = 12.5 x RS (4
* units in series and 6 in parallel), so devices and resistors share the ratio. RS (gm RS
* about 0.8) cuts the sink's share of the output noise power to less than half of the
* undegenerated sink's, for a drop of about 85 mV. With the sinks' VDS below the diode's
* they carry about 12.2 x IBO. Class A needs the sink >= 5 x the peak load current
* (feedback network ~33 uA at 0.3 V peak a side, 2 pF at 100 kHz ~0.4 uA); the plan's
* floor is 180 uA at ss_cold.
XMN1 SNKP VBN SRP VSS sky130_fd_pr__nfet_01v8 w=50 l=1 nf=10 ad=7.25 as=7.25 pd=60 ps=60
XMN2 SNKN VBN SRN VSS sky130_fd_pr__nfet_01v8 w=50 l=1 nf=10 ad=7.25 as=7.25 pd=60 ps=60
XRSP0 SRP VSS VSS sky130_fd_pr__res_high_po_1p41 l=4
XRSP1 SRP VSS VSS sky130_fd_pr__res_high_po_1p41 l=4
XRSP2 SRP VSS VSS sky130_fd_pr__res_high_po_1p41 l=4
XRSN0 SRN VSS VSS sky130_fd_pr__res_high_po_1p41 l=4
XRSN1 SRN VSS VSS sky130_fd_pr__res_high_po_1p41 l=4
XRSN2 SRN VSS VSS sky130_fd_pr__res_high_po_1p41 l=4
* Sink cascodes, nfet_01v8_lvt W/L = 120/0.5: raise the sink's output resistance above the
* PMOS's, so the second stage's gain is set by the PMOS and the feedback load; the low lvt
* threshold and the width (gm/ID about 15 at ss, 125 C, Vdsat 0.12 V) leave the cascode
* room above the sink and RS at the 0.6 V crest (bottom of the HD3 swing).
XMNC1 OUTP IBO SNKP VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 nf=24 ad=17.4 as=17.4 pd=144 ps=144
XMNC2 OUTN IBO SNKN VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 nf=24 ad=17.4 as=17.4 pd=144 ps=144
* Bias: IBO enters at the cascode gate line, drops IBO x RBC across RBC, then the diode MNB
* and its degeneration RB set VBN. V(IBO) = VGS(MNB) + IBO (RB + RBC), so the sink keeps
* VDS = VGS(MNB) + IBO RBC - VGS(MNC) (RB and RS drop alike). RBC = res_high_po_1p41 l=4 +
* l=8 + l=16 (7.3 kohm tt, about 0.13 V) shares the 0.6 V crest between the sink and its
* cascode: each keeps about 90 mV above Vdsat at ss, 1.62 V, 125 C.
XRBC1 IBO RBM VSS sky130_fd_pr__res_high_po_1p41 l=4
XRBC3 RBM RBM3 VSS sky130_fd_pr__res_high_po_1p41 l=8
XRBC4 RBM3 VBN VSS sky130_fd_pr__res_high_po_1p41 l=16
XMNB VBN VBN SRB VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRB0 SRB RBB1 VSS sky130_fd_pr__res_high_po_1p41 l=4
XRB1 RBB1 RBB2 VSS sky130_fd_pr__res_high_po_1p41 l=4
XRB2 RBB2 RBB3 VSS sky130_fd_pr__res_high_po_1p41 l=4
XRB3 RBB3 RBB4 VSS sky130_fd_pr__res_high_po_1p41 l=4
XRB4 RBB4 VSS VSS sky130_fd_pr__res_high_po_1p41 l=4
XRB5 RBB4 VSS VSS sky130_fd_pr__res_high_po_1p41 l=4
XRB6 RBB4 VSS VSS sky130_fd_pr__res_high_po_1p41 l=4
XRB7 RBB4 VSS VSS sky130_fd_pr__res_high_po_1p41 l=4
XRB8 RBB4 VSS VSS sky130_fd_pr__res_high_po_1p41 l=4
XRB9 RBB4 VSS VSS sky130_fd_pr__res_high_po_1p41 l=4
* Power-down switches: PMOS gates to VDD (pfet_01v8_lvt 1/0.35, on when EN low), sink and
* cascode gates to VSS (nfet_01v8 1/0.15, on when ENB high). Small, so they add < 5 fF to XP/XN.
XSWP1 XP EN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSWP2 XN EN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSWN1 VBN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSWN2 IBO ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends outstage

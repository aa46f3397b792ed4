* outstage: output stage of alder-drive (the specification, section 2, "Output stage").
* Class-A PMOS common-source pair (gates on the first-stage drains XP/XN) with cascoded
* NMOS current-sink loads mirrored from IBO (sourced by bias). Power-down: PMOS gates to
* VDD, sink gates to VSS.
.subckt outstage VDD VSS XP XN OUTP OUTN IBO EN ENB
* Output PMOS: pfet_01v8_lvt (pfet_01v8 needs about 1 V of VSG at L >= 0.35 and would
* starve the first stage of headroom; 320/0.5 of it still needs 1.15 V at ss_cold). W/L =
* 320/1 in 32 fingers of 10 um. At the top of the HD3 swing (output 1.2 V, VDD 1.62 V) it
* has 0.42 V of VSD, and its output resistance there sets the HD3: in the hd3 bench at ff,
* 1.62 V, 125 C with res low (signoff sim sweeps/crossings.toml hd3 --corner ff_hot_lv,
* internal nodes saved, 2026-12-22) the former 160/1 carried 281 uA at gm/ID 6.4, Vdsat
* 0.29..0.31 V, and its gds rose from 29 uS at mid swing to 90.5 uS at the top crest,
* against 64 uS of feedback and sense load: the second stage's gain fell from 20 to 12
* there, while the sink cascode at the 0.6 V crest (4.2 uS from 1.1 uS) hardly moved
* it. The first stage (6.3) passed it through: HD3 -34 dBc at XP - XN, and a loop gain of
* 33.7 dB at 100 kHz and 32.4 dB at 300 kHz left -66.7 dBc. Twice the width at the same
* current halves the density: less Vdsat, more margin at the crest. hd3 at ff_hot_lv
* (same command, 2026-12-22): 160/1 -66.7, 320/1 -73.6, 320/0.75 -74.7 dBc; at ss_hot
* (signoff/alder_drive.toml): -72.1, -78.1, -79.0 dBc. 320/0.75 lowered VSG most (0.49 ->
* 0.33 V at ff_hot_lv), and with it the pair current (I_pair RL = VSG), the injector's
* current and the error amplifier's balance: output CM 10.03 mV off after the zero-state
* release there (zerostate bench), over the 10 mV row. 320/1 keeps VSG at 0.39 V there
* (7.2 mV). Earlier sizes (hd3 at ss_hot / ff_hot_lv): 50/0.5 -61.2 / -51.4 dBc, 80/0.5
* -66.7 / -62.0, 120/0.75 - / -65.3. Its gate (320 um2) sits on the Miller node
* beside CC; the servo's replica XMPR in bias is 1/40 of it (8/1 at 1/40 of the sink
* current), and pm_cm stays 62.9 deg at ff_cold (loops bench, 2026-12-22).
XMP1 OUTP XP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=320 l=1 nf=32 ad=46.4 as=46.4 pd=352 ps=352
XMP2 OUTN XN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=320 l=1 nf=32 ad=46.4 as=46.4 pd=352 ps=352
* Sinks: nfet_01v8 W/L = 50/1, 12.5 x the 4/1 diode; with the sink's VDS below the
* diode's they carry about 11.6..12.2 x IBO. With the 320/1 PMOS (lower VSG, so a lower
* I_R and IBO): 218 uA a side at tt and 190 uA at ss_cold, mean over the HD3 swing in a
* scratch copy of the headroom deck that saves the sink's current (signoff sim, 2026-12-22);
* the plan's class-A floor is 180 uA at ss_cold. (With the 160/1 PMOS: 229 uA tt, 198 uA
* ss_cold, 209 uA ss_hot.)
* Class A needs the sink >= 5 x the peak load current (feedback network ~15 uA, 2 pF at
* 100 kHz ~1 uA). Vdsat 0.13..0.22 V over the corners.
XMN1 SNKP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=1 nf=10 ad=7.25 as=7.25 pd=60 ps=60
XMN2 SNKN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=1 nf=10 ad=7.25 as=7.25 pd=60 ps=60
* Sink cascodes, nfet_01v8_lvt W/L = 40/0.5: raise the sink's output resistance above the
* PMOS's, so the second stage's gain is set by the PMOS and the feedback load; the low
* lvt threshold lets the cascode gate sit only ~0.1 V above the diode, so the sink needs
* about 0.35 V and the output reaches 0.6 V (bottom of the HD3 swing) with margin.
XMNC1 OUTP IBO SNKP VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=5.8 pd=48 ps=48
XMNC2 OUTN IBO SNKN VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=5.8 pd=48 ps=48
* Bias: IBO enters at the cascode gate line, drops IBO x RBC across RBC, then the diode MNB sets VBN.
* V(IBO) = VGS(MNB) + IBO RBC, so the sink keeps VDS = VGS(MNB) + IBO RBC - VGS(MNC). RBC = 4
* units res_high_po_1p41 l=4 + 2 units l=16 (12.7 kohm tt, about 0.25 V): the sink keeps
* about 100 mV above Vdsat at 125 C and the cascode about 90 mV at the 0.6 V crest of the
* HD3 swing (headroom bench, 2026-12-22). With 2.4 kohm alone the sink sat in triode
* (-55 mV at ss_hot, 8 mV at ss_cold); with 10.3 kohm it kept 64 mV at ff, 1.62 V, 125 C.
XRBC1 IBO RBM VSS sky130_fd_pr__res_high_po_1p41 l=4
XRBC2 RBM RBM1 VSS sky130_fd_pr__res_high_po_1p41 l=4
XRBC5 RBM1 RBM1B VSS sky130_fd_pr__res_high_po_1p41 l=4
XRBC6 RBM1B RBM2 VSS sky130_fd_pr__res_high_po_1p41 l=4
XRBC3 RBM2 RBM3 VSS sky130_fd_pr__res_high_po_1p41 l=16
XRBC4 RBM3 VBN VSS sky130_fd_pr__res_high_po_1p41 l=16
XMNB VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Power-down switches: PMOS gates to VDD (pfet_01v8_lvt 1/0.35, on when EN low), sink and
* cascode gates to VSS (nfet_01v8 1/0.15, on when ENB high). Small, so they add < 5 fF to XP/XN.
XSWP1 XP EN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSWP2 XN EN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSWN1 VBN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSWN2 IBO ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends outstage

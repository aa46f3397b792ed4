* testmux: normal switches and test-input mux of alder-drive (the specification, section 3;
* the plan, section 2 "Test mux at the summing nodes"; the design review, R6, R10, R17).
*
* Normal switches S_n (RIP -> VGP, RIN -> VGN), on when SELN is high: tm_sw, a
* pfet_01v8_lvt 52/0.35 with its well at VDD and its gate at VSS when on (no NMOS half:
* at ss, -40 C, 1.62 V and a 0.9 V node an lvt NMOS sits at threshold and only adds
* capacitance). Ron of S_n at the 0.9 V node (small-signal, scratch operating-point deck,
* 2026-12-22): tt 278 ohm, ss_cold 476, ss_hot 310, ff_cold 230, ff 1.62 V 125 C 217;
* Rs + Rin is 9.84 kohm tt (10.73 kohm at res high), so Ron <= 4.8% of 9.84 kohm at every
* corner (the plan, section 1: <= 5%, set by HD3 <= -70 dBc).
*
* Each summing node carries S_n and exactly one test switch, TP into VGP and TN into VGN,
* copies of S_n (on when SELN is low), so Ron adds the same in the test and normal paths
* and the node sees the same capacitance in both modes. The taps are selected on the
* string side, ahead of the series units, into the test nodes TAP and TAN.
*
* SHORT (R17): both summing nodes from ONE 0.900 V node, tap T36 of the plus-side string,
* each through its own select switch (a copy of S_n) and 4 units: the two paths carry
* equal and opposite differential currents, so the shared tap carries only common-mode
* current and string mismatch adds nothing to the shorted output. Differential path
* 4 R + Ron(select) + Ron(TP), against Rs + Rin + Ron(S_n) in normal mode (4.08 R + Ron):
* +0.8% tt, +2.6% ss_cold, so the noise gain stays within 2% of 3 (the select's Ron
* stands for the 200 ohm of Rs).
*
* PLUS and MINUS (R6): two mirrored strings of VREF12, one per summing node, so no tap
* carries the other side's current. A string is 48 slots of four parallel units from the
* foot switch to VREF12 (12 R = 28.9 kohm tt, 41.5 uA from VREF12 a string, in test mode
* only); taps at 31/48, 36/48, 41/48 of VREF12 (0.775 / 0.900 / 1.025 V at 1.2 V).
* R is the Rin unit, res_high_po_0p69 l=4 (2.41 kohm tt): only identical units ratio over
* the res corners. Tap path = tap Thevenin + select switch + series units + TP:
*   T41: Rth 12R (41/48)(7/48) = 1.495 R, series 2.583 R (2R + R/3 + R/4): 4.078 R + Ron_sel
*   T31: Rth 12R (31/48)(17/48) = 2.745 R, series 1.333 R (R + R/3):       4.078 R + Ron_sel
* against Rs + Rin = 4.083 R tt, 4.076 R at res high, 4.098 R at res low (the bench's
* 200 ohm does not follow the res corner). The selects sit at the taps, ahead of the series
* units; loaded by the path current the taps sit at 0.98 V and 0.85 V. The 1.025 V tap
* takes a pfet_01v8_lvt 240/0.35, the 0.775 V tap a transmission gate (nfet_01v8_lvt
* 240/0.15 with pfet_01v8_lvt 480/0.35), as one lvt device alone is weak there at ss_cold
* (an NMOS alone is 300 ohm there at ss_cold, 1.7% of test-gain error in the selftest bench). PLUS and MINUS each
* use one of each, so the differential path carries their mean: 28 ohm tt, 56 ss_cold,
* 38 ss_hot, 21 ff_cold (scratch operating-point deck, 2026-12-22). Their capacitance stays
* behind the series units. Test gain against normal gain (`signoff sim signoff/alder_drive.toml
* selftest`, 2026-12-22): err_pct 0.30 tt, 0.64 ss_hot, 0.08 ff_cold, 0.67 ss_cold.
* Mismatch of the applied +-0.25 V (res_high_po 2.06 %um/sqrt(w l), 1.24% a unit): the
* four-unit slots give 0.26% sigma (seeded Monte Carlo of the two strings, 20000 draws);
* a string of 26 single units gives 0.93%. Series units (about 0.3% a path, sigma) and Rin
* (0.43% differential) add to the test-against-normal gain spread.
*
* In normal mode the strings carry no current (foot off) and float to VREF12; the selects
* are off. In power-down the sequencer is held in reset (SELN high): no DC path from VDD.
.subckt testmux VDD VSS VREF12 RIP RIN VGP VGN SELN SELZ SELP SELM
* complements (kit cells); SELZB, SELPB, SELMB drive the PMOS selects, SELNB the foot and S_n
XIN SELN VSS VSS VDD VDD SELNB sky130_fd_sc_hd__inv_1
XIZ SELZ VSS VSS VDD VDD SELZB sky130_fd_sc_hd__inv_1
XIP SELP VSS VSS VDD VDD SELPB sky130_fd_sc_hd__inv_1
XIM SELM VSS VSS VDD VDD SELMB sky130_fd_sc_hd__inv_1
* normal switches S_n (gate SELNB: at VSS in normal mode)
XSN1 RIP SELNB VGP VDD tm_sw
XSN2 RIN SELNB VGN VDD tm_sw
* test switches, one a summing node (gate SELN: at VSS in test mode)
XTP TAP SELN VGP VDD tm_sw
XTN TAN SELN VGN VDD tm_sw
* strings (test mode only: SELN low -> SELNB high)
XSTRP VREF12 VSS SELNB P31 P36 P41 tm_string
XSTRN VREF12 VSS SELNB N31 N36 N41 tm_string
* SHORT: one 0.900 V node (P36) into both sides
XSZP P36 SELZB ZP VDD tm_sw
XSZN P36 SELZB ZN VDD tm_sw
XRZP ZP TAP VSS tm_ser4
XRZN ZN TAN VSS tm_ser4
* plus side into TAP: SELP -> 1.025 V (P41), SELM -> 0.775 V (P31)
XSPP P41 SELPB AP41 VDD tm_selp
XSPM P31 SELM SELMB AP31 VDD VSS tm_sello
XRPP AP41 TAP VSS tm_ser41
XRPM AP31 TAP VSS tm_ser31
* minus side into TAN: SELP -> 0.775 V (N31), SELM -> 1.025 V (N41)
XSNP N31 SELP SELPB AN31 VDD VSS tm_sello
XSNM N41 SELMB AN41 VDD tm_selp
XRNP AN31 TAN VSS tm_ser31
XRNM AN41 TAN VSS tm_ser41
.ends testmux

* S_n and its copies: pfet_01v8_lvt 52/0.35, 4 fingers of 13 um, well at VDD. B (the
* summing-node side) takes the two inner diffusions. 24.7 kohm um at ss_cold, 0.9 V.
.subckt tm_sw A GB B VDD
XP A GB B VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=8 ad=17.4 as=21.75 pd=2.32 ps=32.9
.ends tm_sw

* select at a 1.025 V tap: pfet_01v8_lvt 240/0.35 (8 x 30 um); loaded, the tap sits at
* 0.98 V: 47 ohm tt, 64 ss_cold, 55 ss_hot, 38 ff_cold there
.subckt tm_selp A GB B VDD
XP A GB B VDD sky130_fd_pr__pfet_01v8_lvt w=240 l=0.35 nf=8 ad=34.8 as=43.5 pd=2.32 ps=62.9
.ends tm_selp

* select at a 0.775 V tap: nfet_01v8_lvt 240/0.15 (8 x 30 um) with pfet_01v8_lvt 480/0.35
* (16 x 30 um). Loaded by the path, the tap sits at 0.85 V (its Thevenin is two thirds of
* the path), where one lvt device alone is weak at ss_cold: 49 ohm ss_cold, 8 tt, 22 ss_hot,
* 3.5 ff_cold at 0.85 V.
.subckt tm_sello A G GB B VDD VSS
XN A G B VSS sky130_fd_pr__nfet_01v8_lvt w=240 l=0.15 nf=8 ad=34.8 as=43.5 pd=2.32 ps=62.9
XP A GB B VDD sky130_fd_pr__pfet_01v8_lvt w=480 l=0.35 nf=16 ad=69.6 as=78.3 pd=4.64 ps=65.22
.ends tm_sello

* one slot of a string: four units in parallel (R/4), for matching of the tap ratios
.subckt tm_quad A B VSS
XR1 A B VSS sky130_fd_pr__res_high_po_0p69 l=4
XR2 A B VSS sky130_fd_pr__res_high_po_0p69 l=4
XR3 A B VSS sky130_fd_pr__res_high_po_0p69 l=4
XR4 A B VSS sky130_fd_pr__res_high_po_0p69 l=4
.ends tm_quad

* one string: foot switch, 48 slots, VREF12; taps after slots 31, 36 and 41 from the foot
.subckt tm_string VREF VSS EN T31 T36 T41
* foot switch nfet_01v8 40/0.15 (8 x 5 um): about 15 ohm against 28.9 kohm
XFOOT F EN VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=2.32 ps=12.9
XQ1 F S1 VSS tm_quad
XQ2 S1 S2 VSS tm_quad
XQ3 S2 S3 VSS tm_quad
XQ4 S3 S4 VSS tm_quad
XQ5 S4 S5 VSS tm_quad
XQ6 S5 S6 VSS tm_quad
XQ7 S6 S7 VSS tm_quad
XQ8 S7 S8 VSS tm_quad
XQ9 S8 S9 VSS tm_quad
XQ10 S9 S10 VSS tm_quad
XQ11 S10 S11 VSS tm_quad
XQ12 S11 S12 VSS tm_quad
XQ13 S12 S13 VSS tm_quad
XQ14 S13 S14 VSS tm_quad
XQ15 S14 S15 VSS tm_quad
XQ16 S15 S16 VSS tm_quad
XQ17 S16 S17 VSS tm_quad
XQ18 S17 S18 VSS tm_quad
XQ19 S18 S19 VSS tm_quad
XQ20 S19 S20 VSS tm_quad
XQ21 S20 S21 VSS tm_quad
XQ22 S21 S22 VSS tm_quad
XQ23 S22 S23 VSS tm_quad
XQ24 S23 S24 VSS tm_quad
XQ25 S24 S25 VSS tm_quad
XQ26 S25 S26 VSS tm_quad
XQ27 S26 S27 VSS tm_quad
XQ28 S27 S28 VSS tm_quad
XQ29 S28 S29 VSS tm_quad
XQ30 S29 S30 VSS tm_quad
XQ31 S30 T31 VSS tm_quad
XQ32 T31 S32 VSS tm_quad
XQ33 S32 S33 VSS tm_quad
XQ34 S33 S34 VSS tm_quad
XQ35 S34 S35 VSS tm_quad
XQ36 S35 T36 VSS tm_quad
XQ37 T36 S37 VSS tm_quad
XQ38 S37 S38 VSS tm_quad
XQ39 S38 S39 VSS tm_quad
XQ40 S39 S40 VSS tm_quad
XQ41 S40 T41 VSS tm_quad
XQ42 T41 S42 VSS tm_quad
XQ43 S42 S43 VSS tm_quad
XQ44 S43 S44 VSS tm_quad
XQ45 S44 S45 VSS tm_quad
XQ46 S45 S46 VSS tm_quad
XQ47 S46 S47 VSS tm_quad
XQ48 S47 VREF VSS tm_quad
.ends tm_string

* series units of the tap paths (see the header)
* 4 R (SHORT)
.subckt tm_ser4 A B VSS
XR1 A M VSS sky130_fd_pr__res_high_po_0p69 l=4
XR2 M N VSS sky130_fd_pr__res_high_po_0p69 l=4
XR3 N O VSS sky130_fd_pr__res_high_po_0p69 l=4
XR4 O B VSS sky130_fd_pr__res_high_po_0p69 l=4
.ends tm_ser4
* R + R/3
.subckt tm_ser31 A B VSS
XR1 A M VSS sky130_fd_pr__res_high_po_0p69 l=4
XR2 M B VSS sky130_fd_pr__res_high_po_0p69 l=4
XR3 M B VSS sky130_fd_pr__res_high_po_0p69 l=4
XR4 M B VSS sky130_fd_pr__res_high_po_0p69 l=4
.ends tm_ser31
* 2R + R/3 + R/4
.subckt tm_ser41 A B VSS
XR1 A M VSS sky130_fd_pr__res_high_po_0p69 l=4
XR2 M N VSS sky130_fd_pr__res_high_po_0p69 l=4
XR3 N O VSS sky130_fd_pr__res_high_po_0p69 l=4
XR4 N O VSS sky130_fd_pr__res_high_po_0p69 l=4
XR5 N O VSS sky130_fd_pr__res_high_po_0p69 l=4
XR6 O B VSS sky130_fd_pr__res_high_po_0p69 l=4
XR7 O B VSS sky130_fd_pr__res_high_po_0p69 l=4
XR8 O B VSS sky130_fd_pr__res_high_po_0p69 l=4
XR9 O B VSS sky130_fd_pr__res_high_po_0p69 l=4
.ends tm_ser41

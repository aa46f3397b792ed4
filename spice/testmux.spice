* testmux: normal switches and test-input mux of alder-drive (the specification, section 3;
* the plan, section 2 "Test mux at the summing nodes"; the design review, R6, R14, R17, R21, R26).
*
* Normal switches S_n (RIP -> VGP, RIN -> VGN), on when SELN is high: tm_sw, pfet_01v8_lvt
* 120/0.35 with its well at VDD and its gate at VSS when on (an lvt NMOS sits at threshold
* at ss, -40 C, 1.62 V on the 0.9 V node). Its size is set with fbnet's Rin (Ron <= 5% of
* Rs + Rin for HD3): 121 ohm tt, 134 ss_hot, 100 ff_cold, 207 ss_cold at 0.9 V.
* Gain-1 range (the plan, section 7.1; the design review, R25): S_1 (RIP1 -> VGP, RIN1 ->
* VGN), a full copy of S_n at the end of fbnet's Rin1, on when SELN is high and GSEL is
* high; S_n is then open. So each summing node's one test switch matches the normal path in
* both ranges. The range selects are kit NAND gates of SELN and the buffered GSEL (GSI,
* GSB from enbuf).
* Each summing node carries S_n, S_1 and exactly one test switch (TP into VGP, TN into VGN),
* copies of S_n on when SELN is low, so Ron adds the same in test and normal mode and the
* summing node sees the same capacitance in both. Taps are selected on the string side,
* ahead of the series units, into the test nodes TAP and TAN.
*
* Unit U = res_high_po_1p41 l=8, fbnet's Rin unit (2120 ohm tt, 2524 ss_hot, 1780 ff_cold,
* 2331 ss_cold): only identical units ratio over the res corners, and its area (four times
* the 0p69 l=4 unit's) halves the unit mismatch (2.06 %um/sqrt(w l): 0.61% a unit).
* Target of every tap path (tap Thevenin + select + series units): Rs + Rin = 2 U + 200 ohm,
* 2.094 U tt, 2.079 U ss_hot, 2.112 U ff_cold, 2.086 U ss_cold.
* Hazard: the bench's 200 ohm Rs does not follow the res corners, so paths of U can match
* Rs + Rin within +-0.77% at best over the four corners; the paths are centred on that spread.
*
* Strings (R6): two mirrored strings of VREF12, one per summing node, so no tap carries
* the other side's current. A string is a foot switch and 48 slots of six parallel U from
* the foot to VREF12: 8 U = 17.0 kohm tt, 70.7 uA a string from VREF12 in test mode only.
* Taps at 31/48, 36/48, 41/48 of VREF12 (0.775 / 0.900 / 1.025 V at 1.2 V); applied input
* = T41 - T31 of the two strings = +-0.25 V x VREF12/1.2 V. Six units a slot: 8 U is the
* largest string of whole slots whose 31/48 tap Thevenin (1.83 U) fits under the path
* (2.09 U), and 288 units a string put 0.12% sigma on the applied input.
*   T41: Thevenin 8 U (41/48)(7/48)  = 0.997 U, series U + U/12: 2.080 U + Ron(select)
*   T31: Thevenin 8 U (31/48)(17/48) = 1.829 U, series U/4:      2.079 U + Ron(select)
* The paths are centred on the corner spread of Rs against U: test against normal gain
* 0.08% tt, 0.78 ss_hot, 0.78 ff_cold, 0.59 ss_cold (selftest bench). Loaded by the path current (27 uA) the taps sit at 0.97 V (T41) and 0.88 V
* (T31). Mismatch, sigma of the test-against-normal gain (seeded, 300 draws, tt): tap paths
* 0.11%, applied input 0.12%, fbnet's Rin 0.36%.
*
* SHORT (R17): both summing nodes from ONE 0.900 V node, tap T36 of the plus-side string,
* each through its own select (a copy of S_n) and 2 U: the two paths carry equal and
* opposite differential currents, so the shared tap carries only common-mode current and
* string mismatch adds nothing to the shorted output. Differential path 2 U + 2 Ron
* (4.48 kohm tt) against 4.56 kohm in normal mode: the noise gain stays within 1.5% of 3.
*
* In normal mode and in power-down the foot is off, the strings carry no current and float
* to VREF12, and the selects are off; in power-down the sequencer is held in reset (SELN
* high): no DC path from VDD or VREF12.
.subckt testmux VDD VSS VREF12 RIP RIN RIP1 RIN1 VGP VGN SELN SELZ SELP SELM GSI GSB
* complements (kit cells); SELZB, SELPB, SELMB drive the selects, SELNB the foot
XIN SELN VSS VSS VDD VDD SELNB sky130_fd_sc_hd__inv_1
XIZ SELZ VSS VSS VDD VDD SELZB sky130_fd_sc_hd__inv_1
XIP SELP VSS VSS VDD VDD SELPB sky130_fd_sc_hd__inv_1
XIM SELM VSS VSS VDD VDD SELMB sky130_fd_sc_hd__inv_1
* range selects: S2B = NAND(SELN, GSB) is low in normal mode in gain 2, S1B = NAND(SELN,
* GSI) in gain 1
XNS2 SELN GSB VSS VSS VDD VDD S2B sky130_fd_sc_hd__nand2_1
XNS1 SELN GSI VSS VSS VDD VDD S1B sky130_fd_sc_hd__nand2_1
* normal switches S_n (gain 2) and S_1 (gain 1), gates at VSS when on
XSN1 RIP S2B VGP VDD tm_sw
XSN2 RIN S2B VGN VDD tm_sw
XS11 RIP1 S1B VGP VDD tm_sw
XS12 RIN1 S1B VGN VDD tm_sw
* test switches, one a summing node (gate SELN: at VSS in test mode)
XTP TAP SELN VGP VDD tm_sw
XTN TAN SELN VGN VDD tm_sw
* strings (test mode only: SELN low -> SELNB high)
XSTRP VREF12 VSS SELNB P31 P36 P41 tm_string
XSTRN VREF12 VSS SELNB N31 N36 N41 tm_string
* SHORT: one 0.900 V node (P36) into both sides
XSZP P36 SELZB ZP VDD tm_sw
XSZN P36 SELZB ZN VDD tm_sw
XRZP ZP TAP VSS tm_ser36
XRZN ZN TAN VSS tm_ser36
* plus side into TAP: SELP -> 1.025 V (P41), SELM -> 0.775 V (P31)
XSPP P41 SELPB AP41 tm_sel
XSPM P31 SELMB AP31 tm_sel
XRPP AP41 TAP VSS tm_ser41
XRPM AP31 TAP VSS tm_ser31
* minus side into TAN: SELP -> 0.775 V (N31), SELM -> 1.025 V (N41)
XSNP N31 SELPB AN31 tm_sel
XSNM N41 SELMB AN41 tm_sel
XRNP AN31 TAN VSS tm_ser31
XRNM AN41 TAN VSS tm_ser41
.ends testmux

* S_n and its copies: pfet_01v8_lvt 120/0.35, 8 fingers of 15 um, well at VDD. B (the
* summing-node side) takes the inner diffusions.
.subckt tm_sw A GB B VDD
XP A GB B VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=8 ad=17.4 as=21.75 pd=2.32 ps=32.9
.ends tm_sw

* tap select: pfet_01v8_lvt 352/0.35 (16 x 22 um) in its own n-well tied to the tap (A),
* which removes the body effect at the 0.88 V tap. Its width sets the last few ohms of the
* paths: 352 um (Ron about 29..46 ohm over the corners) centres the test-against-normal
* gain on the corner spread of the fixed 200 ohm Rs.
* Its capacitance stays behind the series units and the tap's Thevenin.
.subckt tm_sel A GB B
XP A GB B A sky130_fd_pr__pfet_01v8_lvt w=352 l=0.35 nf=16 ad=51.04 as=57.42 pd=4.64 ps=49.22
.ends tm_sel

* one slot of a string: six parallel U (U/6)
.subckt tm_slot A B VSS
XR1 A B VSS sky130_fd_pr__res_high_po_1p41 l=8
XR2 A B VSS sky130_fd_pr__res_high_po_1p41 l=8
XR3 A B VSS sky130_fd_pr__res_high_po_1p41 l=8
XR4 A B VSS sky130_fd_pr__res_high_po_1p41 l=8
XR5 A B VSS sky130_fd_pr__res_high_po_1p41 l=8
XR6 A B VSS sky130_fd_pr__res_high_po_1p41 l=8
.ends tm_slot

* one string: foot switch, 48 slots, VREF12; taps after slots 31, 36 and 41 from the foot
.subckt tm_string VREF VSS EN T31 T36 T41
* foot switch nfet_01v8 80/0.15 (8 x 10 um): 9 ohm tt, 15 ss_hot against 17 kohm
XFOOT F EN VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=2.32 ps=22.9
XQ1 F S1 VSS tm_slot
XQ2 S1 S2 VSS tm_slot
XQ3 S2 S3 VSS tm_slot
XQ4 S3 S4 VSS tm_slot
XQ5 S4 S5 VSS tm_slot
XQ6 S5 S6 VSS tm_slot
XQ7 S6 S7 VSS tm_slot
XQ8 S7 S8 VSS tm_slot
XQ9 S8 S9 VSS tm_slot
XQ10 S9 S10 VSS tm_slot
XQ11 S10 S11 VSS tm_slot
XQ12 S11 S12 VSS tm_slot
XQ13 S12 S13 VSS tm_slot
XQ14 S13 S14 VSS tm_slot
XQ15 S14 S15 VSS tm_slot
XQ16 S15 S16 VSS tm_slot
XQ17 S16 S17 VSS tm_slot
XQ18 S17 S18 VSS tm_slot
XQ19 S18 S19 VSS tm_slot
XQ20 S19 S20 VSS tm_slot
XQ21 S20 S21 VSS tm_slot
XQ22 S21 S22 VSS tm_slot
XQ23 S22 S23 VSS tm_slot
XQ24 S23 S24 VSS tm_slot
XQ25 S24 S25 VSS tm_slot
XQ26 S25 S26 VSS tm_slot
XQ27 S26 S27 VSS tm_slot
XQ28 S27 S28 VSS tm_slot
XQ29 S28 S29 VSS tm_slot
XQ30 S29 S30 VSS tm_slot
XQ31 S30 T31 VSS tm_slot
XQ32 T31 S32 VSS tm_slot
XQ33 S32 S33 VSS tm_slot
XQ34 S33 S34 VSS tm_slot
XQ35 S34 S35 VSS tm_slot
XQ36 S35 T36 VSS tm_slot
XQ37 T36 S37 VSS tm_slot
XQ38 S37 S38 VSS tm_slot
XQ39 S38 S39 VSS tm_slot
XQ40 S39 S40 VSS tm_slot
XQ41 S40 T41 VSS tm_slot
XQ42 T41 S42 VSS tm_slot
XQ43 S42 S43 VSS tm_slot
XQ44 S43 S44 VSS tm_slot
XQ45 S44 S45 VSS tm_slot
XQ46 S45 S46 VSS tm_slot
XQ47 S46 S47 VSS tm_slot
XQ48 S47 VREF VSS tm_slot
.ends tm_string

* series units of the tap paths (see the header)
* 2 U (SHORT)
.subckt tm_ser36 A B VSS
XR1 A M VSS sky130_fd_pr__res_high_po_1p41 l=8
XR2 M B VSS sky130_fd_pr__res_high_po_1p41 l=8
.ends tm_ser36
* U/4 (T31)
.subckt tm_ser31 A B VSS
XR1 A B VSS sky130_fd_pr__res_high_po_1p41 l=8
XR2 A B VSS sky130_fd_pr__res_high_po_1p41 l=8
XR3 A B VSS sky130_fd_pr__res_high_po_1p41 l=8
XR4 A B VSS sky130_fd_pr__res_high_po_1p41 l=8
.ends tm_ser31
* U + U/12 (T41): the U as two series pairs of parallel units, which halves its mismatch
.subckt tm_ser41 A B VSS
XR1 A M VSS sky130_fd_pr__res_high_po_1p41 l=8
XR2 A M VSS sky130_fd_pr__res_high_po_1p41 l=8
XR3 M N VSS sky130_fd_pr__res_high_po_1p41 l=8
XR4 M N VSS sky130_fd_pr__res_high_po_1p41 l=8
XR5 N B VSS sky130_fd_pr__res_high_po_1p41 l=8
XR6 N B VSS sky130_fd_pr__res_high_po_1p41 l=8
XR7 N B VSS sky130_fd_pr__res_high_po_1p41 l=8
XR8 N B VSS sky130_fd_pr__res_high_po_1p41 l=8
XR9 N B VSS sky130_fd_pr__res_high_po_1p41 l=8
XR10 N B VSS sky130_fd_pr__res_high_po_1p41 l=8
XR11 N B VSS sky130_fd_pr__res_high_po_1p41 l=8
XR12 N B VSS sky130_fd_pr__res_high_po_1p41 l=8
XR13 N B VSS sky130_fd_pr__res_high_po_1p41 l=8
XR14 N B VSS sky130_fd_pr__res_high_po_1p41 l=8
XR15 N B VSS sky130_fd_pr__res_high_po_1p41 l=8
XR16 N B VSS sky130_fd_pr__res_high_po_1p41 l=8
.ends tm_ser41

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
* In gain 1 the same holds against Rs + Rin1 (see "Gain-1 tap paths" below).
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
* (T31). Mismatch, sigma of each phase's test-against-normal gain (20 fixed-seed samples at
* ss_cold, each term from the sample's drawn resistor values): strings 0.15%, series units
* 0.09%, fbnet's Rin 0.17% (four series pairs of parallel units a side); the input offset
* adds 0.31%, with one sign in both phases, where the gain terms take opposite signs.
*
* SHORT (R17): both summing nodes from ONE 0.900 V node, tap T36 of the plus-side string,
* each through its own select (a copy of S_n) and 2 U: the two paths carry equal and
* opposite differential currents, so the shared tap carries only common-mode current and
* string mismatch adds nothing to the shorted output. Differential path 2 U + 2 Ron
* (4.48 kohm tt) against 4.56 kohm in normal mode: the noise gain stays within 1.5% of 3.
*
* Gain-1 tap paths (the plan, section 7.1): in gain 1 every path must follow Rs + Rin1
* (Rin1 = 4 + 1/6 U: Rs + Rin1 = 4.26 U tt). Each gain-1 path is a copy of its gain-2 path
* (the same tap, a tm_sel select, the same series units) up to a node QP (QN), then one
* block of Rin1 - Rin = 2 U + U/6 a side (tm_d1) into TAP (TAN). So a gain-1 path is its
* gain-2 path plus Rin1 - Rin in identical units: its error in ohms is about the gain-2
* path's, on twice the resistance, and it is centred on the corner spread as the gain-2
* paths are; the floor set by the fixed 200 ohm Rs is +-0.39% in gain 1. Path resistance
* against Rs + Rin1 (DC, the taps' open-circuit values): T41 -0.04% tt, +0.31 ss_hot,
* -0.47 ff_cold, +0.18 ss_cold; T31 +0.10, +0.44, -0.32, +0.48 (in gain 2: T41
* -0.90..+0.66, T31 -0.75..+0.80). Test against normal gain in gain 1 (selftest_g1 bench):
* 0.09% tt, 0.44 ss_hot, 0.36 ff_cold, 0.37 ss_cold. The gain-1 SHORT paths take a tm_sel
* (well at P36) and 2 U + U/12 before tm_d1, so that select plus U/12 stands for Rs as on
* the T41 path: differential SHORT path within -0.22..+0.16% of the normal one.
* The range is chosen by which select conducts (NAND gates of SELZ/SELP/SELM with GSI or
* GSB), so no switch is added in any path, the gain-2 paths carry what they did, every
* select stays behind its series units (its capacitance off TAP and the summing node), and
* TAP/TAN gain only one tm_d1 end. In gain 1 the path current halves (14 uA), which only
* lightens the taps; each tap carries one more select's source and well (the two selects
* of a tap can share the tap's well).
* tm_d1 assumes fbnet's Rin1 = Rin + 2 U + U/6 in identical units: if Rin1 moves by whole
* units, tm_d1 moves by the same whole units and the paths stay centred.
*
* In normal mode and in power-down the foot is off, the strings carry no current and float
* to VREF12, and the selects are off; in power-down the sequencer is held in reset (SELN
* high): no DC path from VDD or VREF12.
.subckt testmux VDD VSS VREF12 RIP RIN RIP1 RIN1 VGP VGN SELN SELZ SELP SELM GSI GSB
* foot enable (kit cell): SELNB high in test mode
XIN SELN VSS VSS VDD VDD SELNB sky130_fd_sc_hd__inv_1
* tap selects by range, kit NAND gates of the sequencer's one-hot selects and the buffered
* GSEL: Z2B, P2B, M2B low for the gain-2 paths (GSB high), Z1B, P1B, M1B for the gain-1
* paths (GSI high); all high in normal mode and in power-down (SELZ, SELP, SELM low)
XNZ2 SELZ GSB VSS VSS VDD VDD Z2B sky130_fd_sc_hd__nand2_1
XNP2 SELP GSB VSS VSS VDD VDD P2B sky130_fd_sc_hd__nand2_1
XNM2 SELM GSB VSS VSS VDD VDD M2B sky130_fd_sc_hd__nand2_1
XNZ1 SELZ GSI VSS VSS VDD VDD Z1B sky130_fd_sc_hd__nand2_1
XNP1 SELP GSI VSS VSS VDD VDD P1B sky130_fd_sc_hd__nand2_1
XNM1 SELM GSI VSS VSS VDD VDD M1B sky130_fd_sc_hd__nand2_1
* range selects of the normal path: S2B = NAND(SELN, GSB) is low in normal mode in gain 2,
* S1B = NAND(SELN, GSI) in gain 1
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
* gain-2 paths (Rs + Rin), into TAP and TAN
* SHORT: one 0.900 V node (P36) into both sides
XSZP P36 Z2B ZP VDD tm_sw
XSZN P36 Z2B ZN VDD tm_sw
XRZP ZP TAP VSS tm_ser36
XRZN ZN TAN VSS tm_ser36
* plus side into TAP: SELP -> 1.025 V (P41), SELM -> 0.775 V (P31)
XSPP P41 P2B AP41 tm_sel
XSPM P31 M2B AP31 tm_sel
XRPP AP41 TAP VSS tm_ser41
XRPM AP31 TAP VSS tm_ser31
* minus side into TAN: SELP -> 0.775 V (N31), SELM -> 1.025 V (N41)
XSNP N31 P2B AN31 tm_sel
XSNM N41 M2B AN41 tm_sel
XRNP AN31 TAN VSS tm_ser31
XRNM AN41 TAN VSS tm_ser41
* gain-1 paths (Rs + Rin1): each a copy of its gain-2 path up to a node QP (QN), then one
* block of Rin1 - Rin per side (tm_d1) into TAP (TAN)
* SHORT from the same P36 node
XSZP1 P36 Z1B YP tm_sel
XSZN1 P36 Z1B YN tm_sel
XRZP1 YP QP VSS tm_ser36s
XRZN1 YN QN VSS tm_ser36s
* plus side
XSPP1 P41 P1B BP41 tm_sel
XSPM1 P31 M1B BP31 tm_sel
XRPP1 BP41 QP VSS tm_ser41
XRPM1 BP31 QP VSS tm_ser31
* minus side
XSNP1 N31 P1B BN31 tm_sel
XSNM1 N41 M1B BN41 tm_sel
XRNP1 BN31 QN VSS tm_ser31
XRNM1 BN41 QN VSS tm_ser41
* Rin1 - Rin, one a side
XDP QP TAP VSS tm_d1
XDN QN TAN VSS tm_d1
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
XU12 N B VSS tm_u12
.ends tm_ser41
* U/12
.subckt tm_u12 A B VSS
XR1 A B VSS sky130_fd_pr__res_high_po_1p41 l=8
XR2 A B VSS sky130_fd_pr__res_high_po_1p41 l=8
XR3 A B VSS sky130_fd_pr__res_high_po_1p41 l=8
XR4 A B VSS sky130_fd_pr__res_high_po_1p41 l=8
XR5 A B VSS sky130_fd_pr__res_high_po_1p41 l=8
XR6 A B VSS sky130_fd_pr__res_high_po_1p41 l=8
XR7 A B VSS sky130_fd_pr__res_high_po_1p41 l=8
XR8 A B VSS sky130_fd_pr__res_high_po_1p41 l=8
XR9 A B VSS sky130_fd_pr__res_high_po_1p41 l=8
XR10 A B VSS sky130_fd_pr__res_high_po_1p41 l=8
XR11 A B VSS sky130_fd_pr__res_high_po_1p41 l=8
XR12 A B VSS sky130_fd_pr__res_high_po_1p41 l=8
.ends tm_u12
* gain-1 SHORT path: 2 U + U/12 (its select a tm_sel, centred as the T41 path)
.subckt tm_ser36s A B VSS
XR1 A M VSS sky130_fd_pr__res_high_po_1p41 l=8
XR2 M N VSS sky130_fd_pr__res_high_po_1p41 l=8
XU12 N B VSS tm_u12
.ends tm_ser36s
* Rin1 - Rin = 2 U + U/6, the same units in the same arrangement as fbnet's Rin1 beyond its
* first two units (each U two series pairs of parallel units, four times the area): a change of
* Rin1 by whole units is a change of whole units here
.subckt tm_d1 A B VSS
XR1 A M1 VSS sky130_fd_pr__res_high_po_1p41 l=8
XR2 A M1 VSS sky130_fd_pr__res_high_po_1p41 l=8
XR3 M1 M3 VSS sky130_fd_pr__res_high_po_1p41 l=8
XR4 M1 M3 VSS sky130_fd_pr__res_high_po_1p41 l=8
XR5 M3 M4 VSS sky130_fd_pr__res_high_po_1p41 l=8
XR6 M3 M4 VSS sky130_fd_pr__res_high_po_1p41 l=8
XR7 M4 M2 VSS sky130_fd_pr__res_high_po_1p41 l=8
XR8 M4 M2 VSS sky130_fd_pr__res_high_po_1p41 l=8
XRP0 M2 B VSS sky130_fd_pr__res_high_po_1p41 l=8
XRP1 M2 B VSS sky130_fd_pr__res_high_po_1p41 l=8
XRP2 M2 B VSS sky130_fd_pr__res_high_po_1p41 l=8
XRP3 M2 B VSS sky130_fd_pr__res_high_po_1p41 l=8
XRP4 M2 B VSS sky130_fd_pr__res_high_po_1p41 l=8
XRP5 M2 B VSS sky130_fd_pr__res_high_po_1p41 l=8
.ends tm_d1

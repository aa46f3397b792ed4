* fbnet: feedback network of alder-drive.
* Ports: VDD VSS; INP INN inputs; RIP RIN to the normal switches S_n; RIP1 RIN1 to the
* gain-1 switches S_1; VGP VGN summing nodes; OUTP OUTN outputs; GSI GSB the buffered
* range pin (GSI = GSEL, GSB its complement, from enbuf); VCM the sensed output CM (cmfb's
* sense midpoint VCMS), where Cf1 is held in gain 2.
* Rin from each input to the normal switch S_n (in testmux) and Rf from each output,
* crossed (OUTP -> VGN, OUTN -> VGP), ending in an always-on replica switch RSW at the
* summing node. Every resistor is one unit, res_high_po_1p41 l=8 (2.12 kohm tt), since the
* heads do not follow the res corner and only identical units ratio; the testmux's strings
* and tap paths use the same unit.
* G = (Rf + Ron_r) / (Rs + Rin + Ron), Rs = 200 ohm a side from the bench, Ron the normal
* switch, Ron_r = 2 Ron the replica (half of S_n's width, same gate drive, same 0.9 V node).
.subckt fbnet VDD VSS INP INN RIP RIN RIP1 RIN1 VGP VGN OUTP OUTN GSI GSB VCM
* Rin = 2 units (4.24 kohm tt): Rs + Rin = 4.44 kohm, 8.6 nV/rtHz of thermal noise a side.
* Each side is four series pairs of parallel units (8 units, the same 2 U): four times the
* area halves Rin's mismatch (0.27% a side, 0.53% in two units), the largest term of the
* self-test's error, where Rin is the one path not shared with the test paths.
XRI1 INP RI1 VSS sky130_fd_pr__res_high_po_1p41 l=8
XRI2 INP RI1 VSS sky130_fd_pr__res_high_po_1p41 l=8
XRI3 RI1 RI2 VSS sky130_fd_pr__res_high_po_1p41 l=8
XRI4 RI1 RI2 VSS sky130_fd_pr__res_high_po_1p41 l=8
XRI5 RI2 RI3 VSS sky130_fd_pr__res_high_po_1p41 l=8
XRI6 RI2 RI3 VSS sky130_fd_pr__res_high_po_1p41 l=8
XRI7 RI3 RIP VSS sky130_fd_pr__res_high_po_1p41 l=8
XRI8 RI3 RIP VSS sky130_fd_pr__res_high_po_1p41 l=8
XRI11 INN RI11 VSS sky130_fd_pr__res_high_po_1p41 l=8
XRI12 INN RI11 VSS sky130_fd_pr__res_high_po_1p41 l=8
XRI13 RI11 RI12 VSS sky130_fd_pr__res_high_po_1p41 l=8
XRI14 RI11 RI12 VSS sky130_fd_pr__res_high_po_1p41 l=8
XRI15 RI12 RI13 VSS sky130_fd_pr__res_high_po_1p41 l=8
XRI16 RI12 RI13 VSS sky130_fd_pr__res_high_po_1p41 l=8
XRI17 RI13 RIN VSS sky130_fd_pr__res_high_po_1p41 l=8
XRI18 RI13 RIN VSS sky130_fd_pr__res_high_po_1p41 l=8
* Rin1, the gain-1 path (the plan, section 7.1), 4 units + 6 in parallel (4.167 units):
* gain 1 = (Rf + 2 Ron) / (Rs + Rin1 + Ron) (1 - 1/T) keeps the switch residue Ron/Rf
* (1.3..2.2% over the corners) and the loop gain's 1/T (about 1% at beta 1/2); Rin1 sits
* that far under Rf - Rs, which centres gain 1 at 0.996..1.010 over the four corners by
* this arithmetic (U 1780..2524 ohm, Ron 100..207 ohm, Rs 200 ohm). The 4 units are eight
* series pairs of parallel units, four times the area, as Rin's: Rin1 is the gain-1
* self-test's one path not shared with the test paths.
XRJ1 INP RJ1 VSS sky130_fd_pr__res_high_po_1p41 l=8
XRJ2 INP RJ1 VSS sky130_fd_pr__res_high_po_1p41 l=8
XRJ3 RJ1 RJ2 VSS sky130_fd_pr__res_high_po_1p41 l=8
XRJ4 RJ1 RJ2 VSS sky130_fd_pr__res_high_po_1p41 l=8
XRJ5 RJ2 RJ3 VSS sky130_fd_pr__res_high_po_1p41 l=8
XRJ6 RJ2 RJ3 VSS sky130_fd_pr__res_high_po_1p41 l=8
XRJ7 RJ3 RJ4 VSS sky130_fd_pr__res_high_po_1p41 l=8
XRJ8 RJ3 RJ4 VSS sky130_fd_pr__res_high_po_1p41 l=8
XRJ9 RJ4 RJ5 VSS sky130_fd_pr__res_high_po_1p41 l=8
XRJ10 RJ4 RJ5 VSS sky130_fd_pr__res_high_po_1p41 l=8
XRJ11 RJ5 RJ6 VSS sky130_fd_pr__res_high_po_1p41 l=8
XRJ12 RJ5 RJ6 VSS sky130_fd_pr__res_high_po_1p41 l=8
XRJ13 RJ6 RJ7 VSS sky130_fd_pr__res_high_po_1p41 l=8
XRJ14 RJ6 RJ7 VSS sky130_fd_pr__res_high_po_1p41 l=8
XRJ15 RJ7 RJ8 VSS sky130_fd_pr__res_high_po_1p41 l=8
XRJ16 RJ7 RJ8 VSS sky130_fd_pr__res_high_po_1p41 l=8
XRJP0 RJ8 RIP1 VSS sky130_fd_pr__res_high_po_1p41 l=8
XRJP1 RJ8 RIP1 VSS sky130_fd_pr__res_high_po_1p41 l=8
XRJP2 RJ8 RIP1 VSS sky130_fd_pr__res_high_po_1p41 l=8
XRJP3 RJ8 RIP1 VSS sky130_fd_pr__res_high_po_1p41 l=8
XRJP4 RJ8 RIP1 VSS sky130_fd_pr__res_high_po_1p41 l=8
XRJP5 RJ8 RIP1 VSS sky130_fd_pr__res_high_po_1p41 l=8
XRJ21 INN RJ21 VSS sky130_fd_pr__res_high_po_1p41 l=8
XRJ22 INN RJ21 VSS sky130_fd_pr__res_high_po_1p41 l=8
XRJ23 RJ21 RJ22 VSS sky130_fd_pr__res_high_po_1p41 l=8
XRJ24 RJ21 RJ22 VSS sky130_fd_pr__res_high_po_1p41 l=8
XRJ25 RJ22 RJ23 VSS sky130_fd_pr__res_high_po_1p41 l=8
XRJ26 RJ22 RJ23 VSS sky130_fd_pr__res_high_po_1p41 l=8
XRJ27 RJ23 RJ24 VSS sky130_fd_pr__res_high_po_1p41 l=8
XRJ28 RJ23 RJ24 VSS sky130_fd_pr__res_high_po_1p41 l=8
XRJ29 RJ24 RJ25 VSS sky130_fd_pr__res_high_po_1p41 l=8
XRJ30 RJ24 RJ25 VSS sky130_fd_pr__res_high_po_1p41 l=8
XRJ31 RJ25 RJ26 VSS sky130_fd_pr__res_high_po_1p41 l=8
XRJ32 RJ25 RJ26 VSS sky130_fd_pr__res_high_po_1p41 l=8
XRJ33 RJ26 RJ27 VSS sky130_fd_pr__res_high_po_1p41 l=8
XRJ34 RJ26 RJ27 VSS sky130_fd_pr__res_high_po_1p41 l=8
XRJ35 RJ27 RJ28 VSS sky130_fd_pr__res_high_po_1p41 l=8
XRJ36 RJ27 RJ28 VSS sky130_fd_pr__res_high_po_1p41 l=8
XRJQ0 RJ28 RIN1 VSS sky130_fd_pr__res_high_po_1p41 l=8
XRJQ1 RJ28 RIN1 VSS sky130_fd_pr__res_high_po_1p41 l=8
XRJQ2 RJ28 RIN1 VSS sky130_fd_pr__res_high_po_1p41 l=8
XRJQ3 RJ28 RIN1 VSS sky130_fd_pr__res_high_po_1p41 l=8
XRJQ4 RJ28 RIN1 VSS sky130_fd_pr__res_high_po_1p41 l=8
XRJQ5 RJ28 RIN1 VSS sky130_fd_pr__res_high_po_1p41 l=8
* Rf = 4 units + 4 in parallel (4.25 units, 9.01 kohm tt).
* OUTN -> VGP side
XRF1 OUTN RFA1 VSS sky130_fd_pr__res_high_po_1p41 l=8
XRF2 RFA1 RFA2 VSS sky130_fd_pr__res_high_po_1p41 l=8
XRF3 RFA2 RFA3 VSS sky130_fd_pr__res_high_po_1p41 l=8
XRF4 RFA3 RFA4 VSS sky130_fd_pr__res_high_po_1p41 l=8
XRFAP0 RFA4 RFAE VSS sky130_fd_pr__res_high_po_1p41 l=8
XRFAP1 RFA4 RFAE VSS sky130_fd_pr__res_high_po_1p41 l=8
XRFAP2 RFA4 RFAE VSS sky130_fd_pr__res_high_po_1p41 l=8
XRFAP3 RFA4 RFAE VSS sky130_fd_pr__res_high_po_1p41 l=8
* OUTP -> VGN side
XRF11 OUTP RFB1 VSS sky130_fd_pr__res_high_po_1p41 l=8
XRF12 RFB1 RFB2 VSS sky130_fd_pr__res_high_po_1p41 l=8
XRF13 RFB2 RFB3 VSS sky130_fd_pr__res_high_po_1p41 l=8
XRF14 RFB3 RFB4 VSS sky130_fd_pr__res_high_po_1p41 l=8
XRFBP0 RFB4 RFBE VSS sky130_fd_pr__res_high_po_1p41 l=8
XRFBP1 RFB4 RFBE VSS sky130_fd_pr__res_high_po_1p41 l=8
XRFBP2 RFB4 RFBE VSS sky130_fd_pr__res_high_po_1p41 l=8
XRFBP3 RFB4 RFBE VSS sky130_fd_pr__res_high_po_1p41 l=8
* Cf across each Rf: Rf Cf = (Rs + Rin + Ron) C_sum cancels the summing-node pole, and
* Rf Cf is then a real closed-loop pole outside the loop. C_sum is about 1.65 pF tt, most of
* it the pair's gates, which do not follow the cap corner, with S_n, S_1 and the test
* switch: Cf 20 x 20 um (0.77 pF tt) puts Rf Cf within -17% (ff_cold) .. +15% (ss_cold) of
* (Rs + Rin + Ron) C_sum. A smaller Cf lets the lag at ff_cold overshoot after slewing,
* which the model does not follow; a larger one slows the ss corners.
XCF1 RFAE OUTN sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCF2 RFBE OUTP sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* Replica switches RSW, always on: half of S_n (pfet_01v8_lvt 120/0.35, 8 x 15 um) in
* 4 fingers of the same 15 um, gate at VSS, well at VDD.
XRSW1 RFAE VSS VGP VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=4 ad=8.7 as=13.05 pd=1.16 ps=31.74
XRSW2 RFBE VSS VGN VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=4 ad=8.7 as=13.05 pd=1.16 ps=31.74
* Cf1, the gain-1 feedback capacitor (the plan, section 7.1; the design review, R24). In
* gain 1 (Rs + Rin1 about Rf) the divider is flat only for Rf (Cf + Cf1) = (Rs + Rin1) C_sum,
* and with Cf alone its pole lags its zero at the crossover. Cf1 a side, from the output
* (same sense as that side's Rf) to a node CXA (CXB) that S_C joins to the summing node in
* gain 1 and S_H holds at the sensed output CM in gain 2, where Cf1 only loads the output
* through S_H.
* Cf1 14 x 14 um (0.40 pF tt, 0.35 ff_cold), Cf + Cf1 about 0.6 C_sum, short of the flat
* C_sum (1.1 pF of Cf1): Rf (Cf + Cf1) is a real closed-loop pole outside the loop (R18)
* and sets gain-1 settling, and a flatter divider raises beta at the crossover towards
* 1/2, whose higher crossover then costs as much phase as the doublet gives back. pm_dm_g1
* at ff_cold, the worst corner, is flat from 12 to 17 um (61.0..61.6 deg, loops_g1 bench),
* while settle_g1 at ss_hot grows from 83 to 117 ns: 14 um keeps both rows with margin.
XCF11 CXA OUTN sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCF12 CXB OUTP sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* S_C: pfet_01v8_lvt 40/0.35 (2 x 20 um), gate at GSB (low in gain 1), well at VDD, at the
* quiet 0.9 V node as S_n. A third of S_n: Ron 363 ohm tt, 620 ss_cold, so Ron Cf1 = 0.15 ns
* tt, 0.26 ns ss_cold (a pole at 600 MHz and more, over ten times the crossover). In gain 2 it
* is off and adds its drain (the one middle diffusion, on VGP) and gate overlap to C_sum:
* 9 fF (0.6%, pm_dm 68.85 against 68.92 deg at ff_cold); twice the width gains 0.3 deg in
* gain 1 and costs twice that C in gain 2.
XSC1 VGP GSB CXA VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=2 ad=5.8 as=11.6 pd=0.58 ps=41.16
XSC2 VGN GSB CXB VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=2 ad=5.8 as=11.6 pd=0.58 ps=41.16
* S_H: pfet_01v8_lvt 0.42/2, gate at GSI (low in gain 2), weak on purpose (hundreds of
* kohm): it holds CX's DC at the output CM, so S_C never sees more than the output's swing
* coupled through Cf1 and a range change finds CX at the summing node's 0.9 V; above a few
* MHz the branch Cf1 + S_H is a resistor of hundreds of kohm on the output, not 0.4 pF of
* load at the crossover. VCM is cmfb's sense midpoint, which follows the output CM at every
* frequency (its CS): the output's CM swing at wake puts no charge through Cf1, and the
* two sides' differential currents cancel there. Not the CM reference: the wake's CM
* swing would pump charge into the trimmed tap (115 kohm Thevenin).
XSH1 CXA GSI VCM VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSH2 CXB GSI VCM VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends fbnet

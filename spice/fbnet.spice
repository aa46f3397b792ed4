* fbnet: feedback network of alder-drive (the plan, section 1 "Gain").
* Rin from each input to the normal switch (in testmux) and Rf from each output, crossed
* (OUTP -> VGN, OUTN -> VGP), ending in an always-on replica switch RSW at the summing
* node. All resistors are one unit, res_high_po_0p69 l=4 (2.41 kohm tt), because the
* heads do not follow the res corner and only identical units ratio.
* G = (Rf + Ron_r) / (Rs + Rin + Ron), Rs = 200 ohm a side from the bench, Ron the normal
* switch, Ron_r = 2 Ron the replica (half the normal switch's width, same devices, same
* gate drive, same 0.9 V node): the switches cancel to first order (the design review, R2).
* Both are PMOS-led (pfet_01v8_lvt, well at VDD) with Ron <= 4.8% of Rs + Rin, since they
* carry the whole signal current and set HD3 at 1.62 V otherwise (the design review, R10).
.subckt fbnet VDD VSS INP INN RIP RIN VGP VGN OUTP OUTN
* Rin = 4 units (9.64 kohm tt): Rs + Rin = 9.84 kohm; upper end of the plan's range, as
* the feedback resistors' noise sets it and a lighter load lifts the second stage's gain.
XRI1 INP RI1 VSS sky130_fd_pr__res_high_po_0p69 l=4
XRI2 RI1 RI2 VSS sky130_fd_pr__res_high_po_0p69 l=4
XRI3 RI2 RI3 VSS sky130_fd_pr__res_high_po_0p69 l=4
XRI4 RI3 RIP VSS sky130_fd_pr__res_high_po_0p69 l=4
XRI5 INN RI5 VSS sky130_fd_pr__res_high_po_0p69 l=4
XRI6 RI5 RI6 VSS sky130_fd_pr__res_high_po_0p69 l=4
XRI7 RI6 RI7 VSS sky130_fd_pr__res_high_po_0p69 l=4
XRI8 RI7 RIN VSS sky130_fd_pr__res_high_po_0p69 l=4
* Rf = 8 units in series + seven parallel strings of two units (2/7 unit): 8.29 units,
* 19.96 kohm tt, ideal ratio 2.030. Centred on the driver's own gain spread over the four
* corners (the plan, section 3 "Gain"; the SAR switch's pedestal is not in it, the design
* review, R13): with the 160/1 output PMOS the DC loop gain rose to 36..41 dB, and 8.43
* units gave 2.0324 tt, 2.0294 ss_hot, 2.0289 ff_cold, 2.0425 ss_cold, 2.0062 at ff, 1.62 V,
* 125 C (gain bench, 2026-12-22); 8.29 units move the spread down by 1.7%.
* OUTN -> VGP side
XRF1 OUTN RFA1 VSS sky130_fd_pr__res_high_po_0p69 l=4
XRF2 RFA1 RFA2 VSS sky130_fd_pr__res_high_po_0p69 l=4
XRF3 RFA2 RFA3 VSS sky130_fd_pr__res_high_po_0p69 l=4
XRF4 RFA3 RFA4 VSS sky130_fd_pr__res_high_po_0p69 l=4
XRF5 RFA4 RFA5 VSS sky130_fd_pr__res_high_po_0p69 l=4
XRF6 RFA5 RFA6 VSS sky130_fd_pr__res_high_po_0p69 l=4
XRF7 RFA6 RFA7 VSS sky130_fd_pr__res_high_po_0p69 l=4
XRF8 RFA7 RFA8 VSS sky130_fd_pr__res_high_po_0p69 l=4
XRFAP0A RFA8 RFAP0M VSS sky130_fd_pr__res_high_po_0p69 l=4
XRFAP0B RFAP0M RFAE VSS sky130_fd_pr__res_high_po_0p69 l=4
XRFAP1A RFA8 RFAP1M VSS sky130_fd_pr__res_high_po_0p69 l=4
XRFAP1B RFAP1M RFAE VSS sky130_fd_pr__res_high_po_0p69 l=4
XRFAP2A RFA8 RFAP2M VSS sky130_fd_pr__res_high_po_0p69 l=4
XRFAP2B RFAP2M RFAE VSS sky130_fd_pr__res_high_po_0p69 l=4
XRFAP3A RFA8 RFAP3M VSS sky130_fd_pr__res_high_po_0p69 l=4
XRFAP3B RFAP3M RFAE VSS sky130_fd_pr__res_high_po_0p69 l=4
XRFAP4A RFA8 RFAP4M VSS sky130_fd_pr__res_high_po_0p69 l=4
XRFAP4B RFAP4M RFAE VSS sky130_fd_pr__res_high_po_0p69 l=4
XRFAP5A RFA8 RFAP5M VSS sky130_fd_pr__res_high_po_0p69 l=4
XRFAP5B RFAP5M RFAE VSS sky130_fd_pr__res_high_po_0p69 l=4
XRFAP6A RFA8 RFAP6M VSS sky130_fd_pr__res_high_po_0p69 l=4
XRFAP6B RFAP6M RFAE VSS sky130_fd_pr__res_high_po_0p69 l=4
* OUTP -> VGN side
XRF11 OUTP RFB1 VSS sky130_fd_pr__res_high_po_0p69 l=4
XRF12 RFB1 RFB2 VSS sky130_fd_pr__res_high_po_0p69 l=4
XRF13 RFB2 RFB3 VSS sky130_fd_pr__res_high_po_0p69 l=4
XRF14 RFB3 RFB4 VSS sky130_fd_pr__res_high_po_0p69 l=4
XRF15 RFB4 RFB5 VSS sky130_fd_pr__res_high_po_0p69 l=4
XRF16 RFB5 RFB6 VSS sky130_fd_pr__res_high_po_0p69 l=4
XRF17 RFB6 RFB7 VSS sky130_fd_pr__res_high_po_0p69 l=4
XRF18 RFB7 RFB8 VSS sky130_fd_pr__res_high_po_0p69 l=4
XRFBP0A RFB8 RFBP0M VSS sky130_fd_pr__res_high_po_0p69 l=4
XRFBP0B RFBP0M RFBE VSS sky130_fd_pr__res_high_po_0p69 l=4
XRFBP1A RFB8 RFBP1M VSS sky130_fd_pr__res_high_po_0p69 l=4
XRFBP1B RFBP1M RFBE VSS sky130_fd_pr__res_high_po_0p69 l=4
XRFBP2A RFB8 RFBP2M VSS sky130_fd_pr__res_high_po_0p69 l=4
XRFBP2B RFBP2M RFBE VSS sky130_fd_pr__res_high_po_0p69 l=4
XRFBP3A RFB8 RFBP3M VSS sky130_fd_pr__res_high_po_0p69 l=4
XRFBP3B RFBP3M RFBE VSS sky130_fd_pr__res_high_po_0p69 l=4
XRFBP4A RFB8 RFBP4M VSS sky130_fd_pr__res_high_po_0p69 l=4
XRFBP4B RFBP4M RFBE VSS sky130_fd_pr__res_high_po_0p69 l=4
XRFBP5A RFB8 RFBP5M VSS sky130_fd_pr__res_high_po_0p69 l=4
XRFBP5B RFBP5M RFBE VSS sky130_fd_pr__res_high_po_0p69 l=4
XRFBP6A RFB8 RFBP6M VSS sky130_fd_pr__res_high_po_0p69 l=4
XRFBP6B RFBP6M RFBE VSS sky130_fd_pr__res_high_po_0p69 l=4
* Cf across each Rf (cap_mim_m3_1 12 x 12 um: 0.295 pF tt, 0.334 cap high, 0.259 cap low)
* for Rf Cf = (Rs + Rin + Ron) C_sum (the design review, R5, R18). C_sum, the summing node's
* capacitance with the RIP and RFAE nodes behind S_n and RSW (scratch ac deck at 5 MHz:
* the core's gate side from the loop broken at the summing nodes, plus the network side
* with Cf removed and its other ports at AC ground, 2026-12-22): tt 0.583 pF (core 0.279,
* switches and wires 0.304), ss_hot 0.599, ff_cold 0.580, ss_cold 0.527 pF. (Rs + Rin)
* C_sum: 5.7 ns tt, 6.9 ss_hot, 4.9 ff_cold, 5.7 ss_cold, over the plan's 3..4 ns: the core
* alone gives 2.7..3.3 ns and PMOS switches of Ron <= 5% add 0.24..0.32 pF.
* (Rs + Rin + Ron) C_sum: 5.9 / 7.1 / 5.0 / 5.9 ns; (Rf + Ron_r) Cf: 6.2 tt, 8.2 ss_hot,
* 4.6 ff_cold, 7.7 ss_cold ns: matched within -8..+30%, leaning high where the phase margin
* was short (pm_dm 78..89 deg over the corners, loops bench, 2026-12-22).
XCF1 RFAE OUTN sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCF2 RFBE OUTP sky130_fd_pr__cap_mim_m3_1 w=12 l=12
* Replica switches RSW, always on: half of S_n (testmux's tm_sw, pfet_01v8_lvt 52/0.35 in
* 4 fingers of 13 um) in 2 fingers of the same 13 um, gate at VSS as S_n's is when on,
* well at VDD, at the same 0.9 V node: Ron_r = 2 Ron (556 ohm tt, 954 ss_cold, 619 ss_hot,
* 461 ff_cold, 435 at ff 1.62 V 125 C; scratch operating-point deck, 2026-12-22). The summing
* node takes the inner diffusion, as at S_n.
XRSW1 RFAE VSS VGP VDD sky130_fd_pr__pfet_01v8_lvt w=26 l=0.35 nf=2 ad=3.77 as=7.54 pd=0.58 ps=27.16
XRSW2 RFBE VSS VGN VDD sky130_fd_pr__pfet_01v8_lvt w=26 l=0.35 nf=2 ad=3.77 as=7.54 pd=0.58 ps=27.16
.ends fbnet

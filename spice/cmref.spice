* cmref: trimmed on-chip common-mode reference of alder-drive (the plan, section 7.2; the
* design review, R27, R28).
* A res_high_po string from VREF12 to VSS with 16 taps around 0.900 V, one selected by
* TRIM[3:0] (code 8 nominal) through a binary tree of PMOS switches; a CMSEL switch pair
* gives the cell's output VOCMI either the VOCM pin (CMSEL = 0) or the selected tap
* (CMSEL = 1). VOCMI feeds only MOS gates (cmfb's error-amplifier input and bias's VCAS
* replica), so no switch carries DC current and no Ron adds an error.
*
* String: 312 identical units U (res_high_po_0p69 l=3: 1.94 kohm tt, 1.65 ff_cold,
* 2.12 ss_cold; only identical units ratio over the res corners, since the heads do not
* follow them) from the foot F to VREF12. Tap Tc sits 226 + c units above the foot, so
* T8 = 234/312 = 3/4 of VREF12 = 0.900 V at 1.200 V, and a step is VREF12/312 = 3.85 mV
* (3.77 at 1.176 V, 3.92 at 1.224 V): the nominal step leaves 4.5 sigma of the step's
* mismatch (below) under 4 mV at VREF12 = 1.224 V, so the half-step error stays under 2 mV
* in every sample. Range from code 8: -8 steps (-30.8 mV, -31.4 at VREF12 = 1.224 V),
* +7 steps (+26.9 mV, +26.4 at 1.176 V), for VREF12 +-2% (+-18 mV at the tap), the CM
* error amplifier's offset as the plan puts it (2.7 mV sigma at the output CM, 8.1 mV at
* 3 sigma), the string's own mismatch and the CM loop's residual (2.4..3.0 mV at code 8
* over the corners). The whole CM loop's offset is larger: 4.8 mV sigma (output CM less
* tap 8, 20 samples at tt), every one of the 20 samples trimmed within 1.94 mV
* (`signoff sim sweeps/mismatch.toml trim --corner tt`, 2026-12-23).
* Unit: a 0p69 l=3 unit has the resistance of a 0p35 l=1 one in 1.9 times its footprint
* and mismatches 2.0% with its head by the kit's model (head 7.6% of 0.41 kohm, body 1.4%
* of 1.53 kohm) against 4.5%: the wider head carries less of the resistance and
* mismatches less.
* Steps: each step is an array S of 16 U (4 rows in series of 4 in parallel), one U of
* resistance, so the ratio holds over the res corners, and 16 U of area, so a quarter of
* a unit's mismatch: S 0.44% as simulated (20 samples at tt, 300 steps: 3.72..3.97 mV
* over the three tables), every step positive by about 200 sigma. The foot and head
* units need no such area: their mismatch only moves tap 8 (0.6 mV sigma), which the
* trim takes up.
* String current: 312 U = 605 kohm tt, 515 kohm ff_cold: 2.0 uA tt, 2.38 uA at
* VREF12 = 1.224 V on ff_cold, under the 10 uA allowed, and only while enabled with
* CMSEL = 1 (foot).
* Settling at wake: tap Thevenin 312 U x 3/16 = 113 kohm tt (124 ss_cold), the tree's four
* switches 4 x 12 kohm at ss_cold and the CMSEL switch 6 kohm, into about 0.15 pF (cmfb's
* 2/4 input, bias's 20/0.5 replica, 300 um of wire) and the string's own capacitance
* (the S arrays at the taps): tau 50 ns tt, 63 ns ss_hot (cmref alone into 0.15 pF). In
* power-down the taps float to VREF12 while VOCMI holds the pin; at wake only the tree's
* few fF of internal nodes share charge with VOCMI, which then follows the CM loop's own
* wake: within 0.1 mV of its final value 563..690 ns after EN in the whole driver (the
* wake_cmref deck at tt, ss_hot, ff_cold, ss_cold), inside the wake time.
*
* Enable and power-down (R28): CSI = CMSEL AND EN, CSB its inverse. In power-down (EN
* low) CSI is low whatever CMSEL is: the pin path is on, the tap path and the foot are
* off, the string carries no current and floats to VREF12 behind the off tap switch. So
* the power-down state does not depend on CMSEL. The pins CMSEL and TRIM0..TRIM3 are
* static CMOS inputs into kit cells: gate leakage only, at either level.
.subckt cmref VDD VSS VREF12 VOCM TRIM0 TRIM1 TRIM2 TRIM3 CMSEL EN ENB VOCMI
* input buffers (kit cells): TnB = NOT TRIMn, Tn = TRIMn buffered
XIT0 TRIM0 VSS VSS VDD VDD T0B sky130_fd_sc_hd__inv_1
XBT0 T0B VSS VSS VDD VDD T0 sky130_fd_sc_hd__inv_1
XIT1 TRIM1 VSS VSS VDD VDD T1B sky130_fd_sc_hd__inv_1
XBT1 T1B VSS VSS VDD VDD T1 sky130_fd_sc_hd__inv_1
XIT2 TRIM2 VSS VSS VDD VDD T2B sky130_fd_sc_hd__inv_1
XBT2 T2B VSS VSS VDD VDD T2 sky130_fd_sc_hd__inv_1
XIT3 TRIM3 VSS VSS VDD VDD T3B sky130_fd_sc_hd__inv_1
XBT3 T3B VSS VSS VDD VDD T3 sky130_fd_sc_hd__inv_1
* CMSEL gated with the enable: PSEL = NOR(CMSEL, ENB) = EN AND NOT CMSEL, CSI = NOR(PSEL,
* ENB) = CMSEL AND EN. Each NOR3 takes ENB on two inputs: in power-down its output is low
* behind two or three off hvt PMOS in series, never one, and CMSEL high adds the third:
* with XBC they leak 0.18 nA with CMSEL high and 0.20 nA low at ff, 1.98 V, 125 C, so
* CMSEL = 1 adds no current in power-down
XNC1 CMSEL ENB ENB VSS VSS VDD VDD PSEL sky130_fd_sc_hd__nor3_1
XNC2 PSEL ENB ENB VSS VSS VDD VDD CSI sky130_fd_sc_hd__nor3_1
XBC CSI VSS VSS VDD VDD CSB sky130_fd_sc_hd__inv_1
* CMSEL switch pair, pfet_01v8_lvt 4/0.35, well at VDD, gate at VSS when on: an lvt PMOS
* on a 0.9 V node gives about 24 kohm.um at ss, 1.62 V, -40 C (6 kohm here), where an lvt
* NMOS sits at threshold. The pin switch sits in the specification's path (CMSEL = 0):
* 6 kohm into 0.15 pF of gates is a 1 ns pole, with no DC current.
XSP VOCM CSI VOCMI VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XST TS CSB VOCMI VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tap decoder: a binary tree of cr_sw (pfet_01v8_lvt 2/0.35, 12 kohm at ss_cold), one
* level a bit, TRIM0 next to the taps: a branch "0" takes Tn as its gate (on when the bit
* is low), a branch "1" takes TnB
* level 1 (TRIM0): taps to A0..A7
XA0 TP0 T0 A0 VDD cr_sw
XA1 TP1 T0B A0 VDD cr_sw
XA2 TP2 T0 A1 VDD cr_sw
XA3 TP3 T0B A1 VDD cr_sw
XA4 TP4 T0 A2 VDD cr_sw
XA5 TP5 T0B A2 VDD cr_sw
XA6 TP6 T0 A3 VDD cr_sw
XA7 TP7 T0B A3 VDD cr_sw
XA8 TP8 T0 A4 VDD cr_sw
XA9 TP9 T0B A4 VDD cr_sw
XA10 TP10 T0 A5 VDD cr_sw
XA11 TP11 T0B A5 VDD cr_sw
XA12 TP12 T0 A6 VDD cr_sw
XA13 TP13 T0B A6 VDD cr_sw
XA14 TP14 T0 A7 VDD cr_sw
XA15 TP15 T0B A7 VDD cr_sw
* level 2 (TRIM1): A0..A7 to B0..B3
XB0 A0 T1 B0 VDD cr_sw
XB1 A1 T1B B0 VDD cr_sw
XB2 A2 T1 B1 VDD cr_sw
XB3 A3 T1B B1 VDD cr_sw
XB4 A4 T1 B2 VDD cr_sw
XB5 A5 T1B B2 VDD cr_sw
XB6 A6 T1 B3 VDD cr_sw
XB7 A7 T1B B3 VDD cr_sw
* level 3 (TRIM2): B0..B3 to C0, C1
XC0 B0 T2 C0 VDD cr_sw
XC1 B1 T2B C0 VDD cr_sw
XC2 B2 T2 C1 VDD cr_sw
XC3 B3 T2B C1 VDD cr_sw
* level 4 (TRIM3): C0, C1 to TS
XD0 C0 T3 TS VDD cr_sw
XD1 C1 T3B TS VDD cr_sw
* foot switch nfet_01v8 4/0.15, gate CSI: about 0.4 kohm at ss_cold, 0.2 U, which lifts
* the taps by 0.05 U (0.2 mV) and moves no step
XFOOT F CSI VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* string: 226 U from the foot to TP0 (28 blocks of 8 and 2 U), one S a step to TP15,
* 71 U from TP15 to VREF12 (8 blocks of 8 and 7 U)
XL1 F L1 VSS cr_u8
XL2 L1 L2 VSS cr_u8
XL3 L2 L3 VSS cr_u8
XL4 L3 L4 VSS cr_u8
XL5 L4 L5 VSS cr_u8
XL6 L5 L6 VSS cr_u8
XL7 L6 L7 VSS cr_u8
XL8 L7 L8 VSS cr_u8
XL9 L8 L9 VSS cr_u8
XL10 L9 L10 VSS cr_u8
XL11 L10 L11 VSS cr_u8
XL12 L11 L12 VSS cr_u8
XL13 L12 L13 VSS cr_u8
XL14 L13 L14 VSS cr_u8
XL15 L14 L15 VSS cr_u8
XL16 L15 L16 VSS cr_u8
XL17 L16 L17 VSS cr_u8
XL18 L17 L18 VSS cr_u8
XL19 L18 L19 VSS cr_u8
XL20 L19 L20 VSS cr_u8
XL21 L20 L21 VSS cr_u8
XL22 L21 L22 VSS cr_u8
XL23 L22 L23 VSS cr_u8
XL24 L23 L24 VSS cr_u8
XL25 L24 L25 VSS cr_u8
XL26 L25 L26 VSS cr_u8
XL27 L26 L27 VSS cr_u8
XL28 L27 L28 VSS cr_u8
XL29 L28 L29 VSS sky130_fd_pr__res_high_po_0p69 l=3
XL30 L29 TP0 VSS sky130_fd_pr__res_high_po_0p69 l=3
XS1 TP0 TP1 VSS cr_s4
XS2 TP1 TP2 VSS cr_s4
XS3 TP2 TP3 VSS cr_s4
XS4 TP3 TP4 VSS cr_s4
XS5 TP4 TP5 VSS cr_s4
XS6 TP5 TP6 VSS cr_s4
XS7 TP6 TP7 VSS cr_s4
XS8 TP7 TP8 VSS cr_s4
XS9 TP8 TP9 VSS cr_s4
XS10 TP9 TP10 VSS cr_s4
XS11 TP10 TP11 VSS cr_s4
XS12 TP11 TP12 VSS cr_s4
XS13 TP12 TP13 VSS cr_s4
XS14 TP13 TP14 VSS cr_s4
XS15 TP14 TP15 VSS cr_s4
XH1 TP15 H1 VSS cr_u8
XH2 H1 H2 VSS cr_u8
XH3 H2 H3 VSS cr_u8
XH4 H3 H4 VSS cr_u8
XH5 H4 H5 VSS cr_u8
XH6 H5 H6 VSS cr_u8
XH7 H6 H7 VSS cr_u8
XH8 H7 H8 VSS cr_u8
XH9 H8 H9 VSS sky130_fd_pr__res_high_po_0p69 l=3
XH10 H9 H10 VSS sky130_fd_pr__res_high_po_0p69 l=3
XH11 H10 H11 VSS sky130_fd_pr__res_high_po_0p69 l=3
XH12 H11 H12 VSS sky130_fd_pr__res_high_po_0p69 l=3
XH13 H12 H13 VSS sky130_fd_pr__res_high_po_0p69 l=3
XH14 H13 H14 VSS sky130_fd_pr__res_high_po_0p69 l=3
XH15 H14 VREF12 VSS sky130_fd_pr__res_high_po_0p69 l=3
.ends cmref

* tree switch: pfet_01v8_lvt 2/0.35, well at VDD; carries only gate charge
.subckt cr_sw A G B VDD
XP A G B VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends cr_sw

* eight string units in series
.subckt cr_u8 A B VSS
XR1 A M1 VSS sky130_fd_pr__res_high_po_0p69 l=3
XR2 M1 M2 VSS sky130_fd_pr__res_high_po_0p69 l=3
XR3 M2 M3 VSS sky130_fd_pr__res_high_po_0p69 l=3
XR4 M3 M4 VSS sky130_fd_pr__res_high_po_0p69 l=3
XR5 M4 M5 VSS sky130_fd_pr__res_high_po_0p69 l=3
XR6 M5 M6 VSS sky130_fd_pr__res_high_po_0p69 l=3
XR7 M6 M7 VSS sky130_fd_pr__res_high_po_0p69 l=3
XR8 M7 B VSS sky130_fd_pr__res_high_po_0p69 l=3
.ends cr_u8

* step array S: 4 rows in series of 4 U in parallel, one U of resistance (the units'
* ratio holds over the res corners) and 16 U of area: a quarter of a unit's mismatch
.subckt cr_s4 A B VSS
XR1a A R1 VSS sky130_fd_pr__res_high_po_0p69 l=3
XR1b A R1 VSS sky130_fd_pr__res_high_po_0p69 l=3
XR1c A R1 VSS sky130_fd_pr__res_high_po_0p69 l=3
XR1d A R1 VSS sky130_fd_pr__res_high_po_0p69 l=3
XR2a R1 R2 VSS sky130_fd_pr__res_high_po_0p69 l=3
XR2b R1 R2 VSS sky130_fd_pr__res_high_po_0p69 l=3
XR2c R1 R2 VSS sky130_fd_pr__res_high_po_0p69 l=3
XR2d R1 R2 VSS sky130_fd_pr__res_high_po_0p69 l=3
XR3a R2 R3 VSS sky130_fd_pr__res_high_po_0p69 l=3
XR3b R2 R3 VSS sky130_fd_pr__res_high_po_0p69 l=3
XR3c R2 R3 VSS sky130_fd_pr__res_high_po_0p69 l=3
XR3d R2 R3 VSS sky130_fd_pr__res_high_po_0p69 l=3
XR4a R3 B VSS sky130_fd_pr__res_high_po_0p69 l=3
XR4b R3 B VSS sky130_fd_pr__res_high_po_0p69 l=3
XR4c R3 B VSS sky130_fd_pr__res_high_po_0p69 l=3
XR4d R3 B VSS sky130_fd_pr__res_high_po_0p69 l=3
.ends cr_s4

* cmfb: common-mode control of alder-drive (the specification, section 2, "Common-mode
* control"; the technique that sets the design apart). Resistive sense of OUTP/OUTN, a
* cascoded error amplifier against VOCM, and a PMOS injector MINJ (source VDD, drain CMI)
* that injects current at the midpoint of the core's split degeneration. A series RC from
* MINJ's gate to its source (VDD) makes the error amplifier's output the loop's dominant
* node and places the zero that gives the loop its phase margin.
* Polarity (the plan, section 1): more injection into CMI lowers the pair current, raises
* XP/XN and lowers the output CM; a rising sensed CM pulls the MINJ gate down.
* At wake the injector gate and the RC are precharged to the planned injection for a timed
* window after RDY, with bias's sink IPC (below).
.subckt cmfb VDD VSS OUTP OUTN VOCM CMI IBC IPC RDY EN ENB VCMS
* VCMS, the sense midpoint, is also a port: fbnet holds Cf1 there in gain 2.
* Sense: 2 x res_high_po_0p35 l=50 a side (~95 kohm), light against the 30 kohm
* feedback load; CS across each half (cap_mim 14 x 14, ~0.4 pF) keeps the sense flat past
* the CM crossover despite the error amplifier's input capacitance: the divider of CS
* against that capacitance lags between the two RC corners near the crossover (11 MHz at
* ss, 1.62 V, -40 C, res low). pm_cm there: 7 x 7 60.8, 10 x 10 62.6, 14 x 14 64.2 deg; at
* ff, 1.62 V, 125 C, res low 62.8, 63.2, 64.0 deg (loops bench, 2026-12-22); pm_dm at the
* same two crossings fell 69.4 -> 68.1 and 73.0 -> 70.9 deg with 14 x 14.
XRS1 OUTP RSP VSS sky130_fd_pr__res_high_po_0p35 l=50
XRS2 RSP VCMS VSS sky130_fd_pr__res_high_po_0p35 l=50
XRS3 OUTN RSN VSS sky130_fd_pr__res_high_po_0p35 l=50
XRS4 RSN VCMS VSS sky130_fd_pr__res_high_po_0p35 l=50
XCS1 VCMS OUTP sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCS2 VCMS OUTN sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* Error amplifier: nfet_01v8_lvt pair W/L = 2/4 at 5 uA a side: long L for a low gm
* (about 30 uS), so the RC's resistor, not a large C, sets the crossover; the lvt
* threshold keeps the input range over 0.9 V at ss_cold. W = 1 needed 0.8 V of VGS at
* ff, 1.62 V, 125 C, which left the tail at 0.10 V in triode, the pair at 15 uS, and the
* output CM 29 mV high (loops bench at that crossing, 2026-12-22).
XMEA1 E1 VOCM ET VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMEA2 E2 VCMS ET VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* NMOS cascodes (lvt 2/0.5) lift the amplifier's output resistance: DC CM loop gain >= 50 dB.
XMEC1 E1C IBC E1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMEC2 EO IBC E2 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PMOS mirror load, pfet_01v8_lvt at W/L = 1.5 (3/2, below) and 5 uA: it balances (EO =
* E1C) where MINJ (7/1, 4.7 times the load's W/L) carries about 23 uA, mid-way in the
* injection the loop needs: 19.7 uA at ff, 1.62 V, 125 C, res low, 36.8 uA at ss, 1.62 V,
* -40 C, res low (loops operating point, 2026-12-22). Away from balance the mirror's VSD
* differs on its two sides, and gds(load) x dVSD / gm(pair) is the CM error; the load's
* gds is highest and the amplifier's gain lowest (12 at 125 C: gm 29 uS, gds 2.3 uS) where
* the injection is least. With 1/1 (balance at 35 uA) EO sat 155 mV above E1C at ff, 1.62
* V, 125 C and the output CM 7.2 mV low; with 1.5/1 it is 1.5 mV low there and 1.1 mV high
* at ss, 1.62 V, -40 C. A cascoded load (lvt 4/1 under 4/0.5) left 4.5 mV there: the 0.58
* V between EO and VDD at 1.62 V held both devices near the edge of saturation, and its
* mirror pole cost pm_cm 1.2..1.5 deg. The error pair's tail from the tail line (IBC
* tracking I_R) halved the tail at 125 C, the pair's cascode gate fell with IBC RCB, the
* pair went to triode (gm 8.7 uS) and pm_cm fell to 41.9 deg there.
* Load area (the plan, section 7.2; the design review, R27): the load's threshold mismatch
* reaches the output CM as gm(load)/gm(pair) times itself. 3/2 (the same W/L, four times
* the area of 1.5/1): the CM loop's offset 5.2 mV sigma at the output CM at tt, within the
* trimmed reference's range; a larger load lowers the mirror pole and pm_cm (design
* failures, 75).
XMEP1 E1C E1C VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMEP2 EO E1C VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
* Injector: pfet_01v8_lvt 7/1; Cgs about 40 fF, so CC_CM >= 40 Cgs holds. With the tails
* from bias's servo it carries 24..26% of the tail current (loops bench, four corners).
XMINJ CMI EO VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
* Series RC from MINJ's gate to VDD: R (res_high_po_0p35 l=20, about 19 kohm at 325 ohm/sq)
* sets the loop gain at crossover, gm_ea R gm_inj / (2 s CC): 4.2..11.4 MHz over the
* corners; C (cap_mim 56x56, ~6.1 pF) puts the zero at 1/(2 pi R C), about 1.4 MHz (RC
* about 115 ns), so pm_cm stays 63..67 deg with the 160/1 output PMOS on XP/XN (loops
* bench, four corners and ff, 1.62 V, 125 C, 2026-12-22); with the 320/1 PMOS, the 1.5/1
* mirror load and CS 14 x 14: 66.0 (ff_cold) .. 70.3 deg (ss_cold) at the four corners,
* 64.0 and 64.2 at the two res-low crossings above. Wake does not wait for it: the
* precharge below sets EO. R at l=37 with the 2/4 error pair put the crossover at 17.9 MHz
* and pm_cm at 58.6 deg at ff_cold; RC = 84 ns gave 57.7 deg at ff, 1.62 V, 125 C.
XRCM VDD RCM VSS sky130_fd_pr__res_high_po_0p35 l=20
XCCM EO RCM sky130_fd_pr__cap_mim_m3_1 w=56 l=56
* Tail and bias: IBC (10 uA from bias) is the cascode gate line, drops IBC RCB (~0.45 V) and sets
* the tail mirror on the diode MEB; so the cascodes sit about 0.45 V above the diode.
* Diode and tail nfet_01v8 12/1 (1:1), the lowest Vdsat that fits: the tail keeps 71 mV
* above Vdsat at ss_cold, 37 at tt, but only 5 mV at ss_hot, where the 2/4 pair needs
* most of the 0.9 V input CM as VGS (loops operating point, 2026-12-22; 6/1 kept 2 and 25
* mV, 2/1 sat in triode at every corner). The tail's output resistance is then low at
* ss_hot: the CM loop keeps 76 dB and the CM error 0.07 mV there (loops bench, make
* signoff, 2026-12-22, with the 1.5/1 mirror load), but this is open (the design review
* table, own review).
XRCB IBC EBD VSS sky130_fd_pr__res_high_po_0p35 l=48
XMEB EBD EBD VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.74 as=3.48 pd=13.16 ps=26.32
XMET ET EBD VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.74 as=3.48 pd=13.16 ps=26.32
* Power-down: MINJ gate to VDD (pfet_01v8 1/0.5 on when EN low), tail gate to VSS. EO is the
* loop's high-impedance node: a current leaking into it reads as I/gm of CM error. The lvt
* 1/0.35 leaked 0.44 uA at ff, 1.62 V, 125 C (29 mV of output CM error); a regular-threshold
* device with a longer L leaks nanoamps.
XSWP EO EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSWN EBD ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Wake precharge of the slow state (the plan, section 3 "Wake-up"; reviews R12, R16): while
* PRE is high (80..140 ns from RDY's rise over the corners), the transmission gate XPTN/XPTP
* joins EO to ER, the diode of XMINR, a replica of MINJ at twice its width (14/1, two 7 um
* fingers like MINJ's one), fed through XPSN by IPC, bias's sink of 1.25 I_R (about twice
* the injection); XPRB shorts RCM to VDD, so CCM charges straight to MINJ's VSG at the
* planned injection. The sink slews EO through the gate (2.45 pF x 0.9 V / 40..65 uA), then
* ER settles in C / gm(XMINR). The error amplifier stays on and pulls EO through the
* replica's low impedance, so the loop is closed (at a low gain) during the window and the
* output CM is near VOCM when PRE falls. EO ends 2..12 mV from its working value (wake
* bench, four corners, 2026-12-22). RDY also rises at power-on, so the first wake is the
* same. The gate keeps the replica's capacitance off EO (with the replica on EO itself,
* pm_cm fell to 61.6 deg at ff_cold). No current flows outside the window: XPSN is open,
* ER floats up to VDD - |Vth|, and in power-down (RDY low) PRE stays low and the timer's
* capacitor sits at VDD.
XMINR ER ER VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=1 nf=2 ad=4.06 as=4.06 pd=29.16 ps=29.16
XPSN ER PRE IPC VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPTN EO PRE ER VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPTP EO PREB ER VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPRB RCM PREB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
* Window timer: PRE = NOR(RDB, DNI) = RDY AND (DN still high), DN = RDY's inverse delayed
* by RT CT (2 x res_high_po_0p35 l=60, about 112 kohm, and cap_mim 22 x 22, about 1 pF):
* PRE lasts 99 ns at tt, 124 ns at ss_hot, 77 ns at ff_cold, 138 ns at ss_cold (wake bench
* traces, 2026-12-22). Kit cells.
XTI1 RDY VSS VSS VDD VDD RDB sky130_fd_sc_hd__inv_1
XRT1 RDB RT1 VSS sky130_fd_pr__res_high_po_0p35 l=60
XRT2 RT1 DN VSS sky130_fd_pr__res_high_po_0p35 l=60
XCT DN VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XTI2 DN VSS VSS VDD VDD DNI sky130_fd_sc_hd__inv_1
XTN RDB DNI VSS VSS VDD VDD PRE sky130_fd_sc_hd__nor2_1
XTI3 PRE VSS VSS VDD VDD PREB sky130_fd_sc_hd__inv_1
.ends cmfb

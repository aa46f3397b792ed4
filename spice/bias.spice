* bias: reference and bias lines of alder-drive (the specification, section 2, "Bias";
* the plan, section 3 "Load drop against VSG", "Headroom at ss_cold", "Start-up",
* "Power-down").
* Beta-multiplier (XM1..XM4, RB = 2 units of the load's res_high_po_1p41 l=16 unit, so the
* load drop tracks across corners) with a start-up leg; PMOS mirror outputs IBO's reference
* part and IBC (10 uA into cmfb).
* Tail replica servo (review R1): one RL (4 load units) from VDD to RR, pulled by the
* replica tail XMR (cascoded by XMRC); a 1/40 output PMOS XMPR (gate RR) carries the
* replica sink current XMSK + XMSG (1/40 of the output sinks, built like IBO below); the
* sink node SD, filtered by CD, drives the tail gate line GT through XME, so the loop
* settles where I_R RL = VSG(XMPR). The core's loads are RL/2, so its pair carries 2 I_R;
* the tails, mirrored 66:24 from XMR on their own diode leg XMDT (review R9), carry
* 2.75 I_R, and cmfb's injector takes the rest (about 27% of the tail).
* From the tail line (so they follow I_R): the VCAS stack, IBO's servo part and IPC, the
* sink of cmfb's wake precharge.
* RDY: the start-up sense X (low once the reference runs) NOR ENB, a kit cell.
* Power-down (EN low): every mirror gate to its rail, SD to VDD, VCAS and the tail line to
* VSS.
* Operating point, tt, 27 C, whole driver: I_R 38.7 uA, tails 105 uA, injection 56 uA,
* VSG(XMPR) 0.61 V.
.subckt bias_core VDD VSS SP SN VOCM VCAS IBO IBC IPC RDY EN ENB SD SG
* reference
XM1 VN VN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
XM2 VP VN S2 VSS sky130_fd_pr__nfet_01v8 w=36 l=1 nf=12 ad=10.44 as=10.44 pd=78.96 ps=78.96
XRB1 S2 RB1 VSS sky130_fd_pr__res_high_po_1p41 l=16
XRB2 RB1 VSS VSS sky130_fd_pr__res_high_po_1p41 l=16
XM3 VP VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XM4 VN VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
* outputs. IBO = I_ref (XMIBO, 1 x XM3) + 0.21 I_R (XMKO, below): the reference part falls
* at cold and with res high while I_R rises (it follows the output PMOS's VSG), so the sum
* stays 16.7..22.1 uA over the corners and the sinks keep >= 180 uA at ss_cold (198 uA)
* without starving the output PMOS's headroom at ss_hot (209 uA, 87 mV margin at the HD3
* crest); IBO from the reference alone (2 x I_ref) gave 172 uA at ss_cold, and 257 uA at
* ss_hot once the sinks were out of triode (56 mV margin).
XMIBO IBO VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMIBC IBC VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
* VCAS referred to the pair's source (review R11, R19) through a static replica of it:
* XMRS, the pair's device (nfet_01v8_lvt, L = 0.5, two 10 um fingers like the pair's) at
* the pair's current density (20/0.5 at I_R/8 against 320/0.5 at 2 I_R), follows VOCM (the
* input and output CM, 0.9 V, where the summing nodes sit) to RSN = VOCM - VGS(pair), the
* pair's source potential, body effect and temperature included. On it: RM (6 load units,
* 1.5 RL) and XMCD, the cascode's device at its density (2.5/0.5 at I_K = I_R/4 against
* 20/0.5 at 2 I_R), diode-connected above RM so its body bias matches the cascode's:
* VCAS = RSN + I_K RM + VGS(XMCD), and the pair keeps VDS = I_K RM = 6 VSG(XMPR)/16; the
* pair's and the cascode's margins share it (6 units: both >= 85 mV at the crossings of
* the HD3 swing). I_K comes from the tail line: XMKN (6/1 against XMR's 24/1, 0.25 I_R)
* feeds the PMOS mirror XMKP/XMKS (pfet_01v8: an lvt mirror leaks 0.19 uA at ff, 125 C in
* power-down), which sources I_K into the stack; XMKR (9/1, 0.375 I_R) returns I_K and
* the replica's I_R/8 out of RSN, the node they enter (review R19). The replica sees only
* VOCM, never CMI, whose moves during a step would reach the cascode gates.
* XMKO (10/1 against XMKP's 12/1) is IBO's servo part.
XMKN PK GT VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
XMKP PK PK VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=1 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74
XMKS VCAS PK VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=1 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74
XMKO IBO PK VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMCD VCAS VCAS VM VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XRM1 VM RM1 VSS sky130_fd_pr__res_high_po_1p41 l=16
XRM2 RM1 RM2 VSS sky130_fd_pr__res_high_po_1p41 l=16
XRM3 RM2 RM3 VSS sky130_fd_pr__res_high_po_1p41 l=16
XRM4 RM3 RM4 VSS sky130_fd_pr__res_high_po_1p41 l=16
XRM5 RM4 RM5 VSS sky130_fd_pr__res_high_po_1p41 l=16
XRM6 RM5 RSN VSS sky130_fd_pr__res_high_po_1p41 l=16
XMRS VDD VOCM RSN VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
XMKR RSN GT VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=1 nf=3 ad=2.61 as=2.61 pd=19.74 ps=19.74
* servo: XMRC's gate on VCAS keeps the replica tail's VDS near the tails'. XMDT (24/1) loads
* XME with I_R so that the tail line's pole (its ~1.6 pF of gates over gm(XMDT)) stays
* well above the servo's crossover (pm_bias >= 60 deg at every corner).
* Tails XMTP/XMTN 66/1 (2.75 I_R, 105 uA tt): L = 1 and XMR's density keep their Vdsat
* near 0.11 V under the pair's source (0.37 V tt); their noise and mismatch current reach
* the input only through RS/2 (v = i RS/2).
XRL1 VDD RL1 VSS sky130_fd_pr__res_high_po_1p41 l=16
XRL2 RL1 RL2 VSS sky130_fd_pr__res_high_po_1p41 l=16
XRL3 RL2 RL3 VSS sky130_fd_pr__res_high_po_1p41 l=16
XRL4 RL3 RR VSS sky130_fd_pr__res_high_po_1p41 l=16
XMRC RR VCAS RD VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMR RD GT VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=1 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64
XMTP SP GT VSS VSS sky130_fd_pr__nfet_01v8 w=66 l=1 nf=22 ad=19.14 as=19.14 pd=138.38 ps=138.38
XMTN SN GT VSS VSS sky130_fd_pr__nfet_01v8 w=66 l=1 nf=22 ad=19.14 as=19.14 pd=138.38 ps=138.38
XMDT GT GT VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=1 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64
XMPR SD RR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* IPC: cmfb's wake precharge sink, 2.5 I_R (60/1 against XMR's 24/1) into a replica of
* twice the injector: twice the injection (about 1.45 I_R) less the replica's lower VSD;
* it carries current only while cmfb's PRE is high.
XMPC IPC GT VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=1 nf=20 ad=17.4 as=17.4 pd=125.8 ps=125.8
* Replica sink: XMSK 1.75/1 (0.29 I_ref) + XMSG 1.5/1 (0.0625 I_R), 1/40 of the output sinks
* (11.6 x IBO, the sinks' VDS below the diode's), for XMPR at 1/40 of the 320/1 output PMOS
* (the same density, the same VSG); XMSG's positive path is 8% of the loop's. At half the
* current the servo crosses lower: pm_bias 82.8..86.2 deg (loops bench, tt, ss_hot,
* ff_cold and ff, 1.62 V, 125 C, 2026-12-22).
XMSK SD VN VSS VSS sky130_fd_pr__nfet_01v8 w=1.75 l=1 nf=1 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
XMSG SD GT VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XME GT SG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=2 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
* CD (cap_mim 36 x 36, 2.6 pF): the servo's dominant pole at SD (30 x 30 left pm_bias
* 61.9 deg at ff_cold with the larger replica XMPR).
XCD SD VDD sky130_fd_pr__cap_mim_m3_1 w=36 l=36
* start-up and sense: X is high while VN is low (weak pfet_01v8 0.42/4 pull-up against
* XMIN 1/1 on VN). While X and EN are high, XMSU/XMSE push current into VN, XMSV/XMSVE pull
* the PMOS mirror gate VP down (its ~0.6 pF would set the reference's start), and
* XMSS/XMSSE (8/0.5, some 100s of uA) pull SD from VDD to VSS within X's pulse, so the
* tail driver XME starts fully on and the servo settles from above instead of waiting for
* XMSK to slew CD down (about 130 ns at ss_cold). X falls once the reference runs, and the
* legs carry nothing. At ss_cold the reference runs 15 ns after EN and the tail line is
* settled 50 ns after EN (wake bench traces, 2026-12-22).
XMSU VDD X SU1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSE SU1 EN VN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSV VP X SV1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSVE SV1 EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSS SD X SS1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMSSE SS1 EN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMIP X VN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIN X VN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRDY X ENB VSS VSS VDD VDD RDY sky130_fd_sc_hd__nor2_1
* power-down: minimum switches pull VP, PK and SD to VDD, VN, GT and VCAS to VSS. (SD held
* at VSS with XME cut from VDD by a series switch woke as fast but leaked 0.65 uA more
* through XMPR and the switch at ff, 125 C.)
XPD1 VP EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD2 VN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD3 SD EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD4 GT ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD5 VCAS ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD6 PK EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias_core

* The servo loop closes at SD = SG; bias_core keeps the two apart so that the loops bench
* can break the loop there (double injection) with the rest of the cell unchanged.
.subckt bias VDD VSS SP SN VOCM VCAS IBO IBC IPC RDY EN ENB
XBC VDD VSS SP SN VOCM VCAS IBO IBC IPC RDY EN ENB SD SD bias_core
.ends bias

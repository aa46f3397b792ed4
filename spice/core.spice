* core: gain stage of alder-drive. Cascoded, source-degenerated nfet_01v8_lvt pair with
* res_high_po loads and a Miller RC (cap_mim_m3_1 CC, res_high_po RZ) from each output to
* the first-stage drain on its own side; the degeneration is split in two halves whose
* midpoint CMI takes cmfb's injection. Polarity: VGP up -> XP down -> OUTP up.
* Ports: VDD VSS; VGP VGN summing nodes (inputs); XP XN first-stage drains (to outstage);
* OUTP OUTN outputs (Miller RC); SP SN pair sources (tails in bias); CMI injection node;
* VCAS cascode gate (from bias); ENB starter enable (high in power-down).
.subckt core VDD VSS VGP VGN XP XN OUTP OUTN SP SN CMI VCAS ENB
* Input pair, 2+2 instances a side for cross-quading; per side W/L = 320/0.5 (10 um
* fingers). WL = 160 um2 a side: sigma(Vth) 5.46/sqrt(160) = 0.43 mV, the largest term
* of the offset. At 2 I_R (77 uA a side, tt) gm/ID is about 24 and gm 1.8 mS a side,
* which sets the amplifier's input-referred noise with RS.
XM1A DP VGP SP VSS sky130_fd_pr__nfet_01v8_lvt w=160 l=0.5 nf=16 ad=46.4 as=46.4 pd=321.7 ps=321.7
XM1B DP VGP SP VSS sky130_fd_pr__nfet_01v8_lvt w=160 l=0.5 nf=16 ad=46.4 as=46.4 pd=321.7 ps=321.7
XM2A DN VGN SN VSS sky130_fd_pr__nfet_01v8_lvt w=160 l=0.5 nf=16 ad=46.4 as=46.4 pd=321.7 ps=321.7
XM2B DN VGN SN VSS sky130_fd_pr__nfet_01v8_lvt w=160 l=0.5 nf=16 ad=46.4 as=46.4 pd=321.7 ps=321.7
* NMOS cascodes: keep the pair's drains still (no Miller multiplication of the pair's Cgd
* at the summing nodes). W/L = 20/0.5 lvt at 2 I_R: the density of bias's replica XMCD
* (2.5/0.5 at I_R/4), so VCAS leaves the pair its designed VDS.
XMC1 XP VCAS DP VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=41.2 ps=41.2
XMC2 XN VCAS DN VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=41.2 ps=41.2
* Split degeneration: each half RS/2 is six res_high_po_1p41 l=1 units in parallel
* (85 ohm tt). gm RS/2 about 0.16: Gm = gm/(1 + gm RS/2) is 86% of gm. RS/2 turns the
* tails' noise and mismatch current into input voltage (v = i RS/2), so it is kept small;
* the halves carry half the injected current each (about 28 uA, 2.4 mV).
XRS1 SP CMI VSS sky130_fd_pr__res_high_po_1p41 l=1
XRS1B SP CMI VSS sky130_fd_pr__res_high_po_1p41 l=1
XRS1C SP CMI VSS sky130_fd_pr__res_high_po_1p41 l=1
XRS1D SP CMI VSS sky130_fd_pr__res_high_po_1p41 l=1
XRS1E SP CMI VSS sky130_fd_pr__res_high_po_1p41 l=1
XRS1F SP CMI VSS sky130_fd_pr__res_high_po_1p41 l=1
XRS2 CMI SN VSS sky130_fd_pr__res_high_po_1p41 l=1
XRS2B CMI SN VSS sky130_fd_pr__res_high_po_1p41 l=1
XRS2C CMI SN VSS sky130_fd_pr__res_high_po_1p41 l=1
XRS2D CMI SN VSS sky130_fd_pr__res_high_po_1p41 l=1
XRS2E CMI SN VSS sky130_fd_pr__res_high_po_1p41 l=1
XRS2F CMI SN VSS sky130_fd_pr__res_high_po_1p41 l=1
* Loads RL/2 a side: two parallel strings of four res_high_po_1p41 l=16 units (7.9 kohm
* tt), the unit of bias's reference and of its replica RL (four units in series): the pair
* carries twice the replica's current, so I_pair RL/2 = VSG of the output PMOS (0.61 V
* tt). Eight units a side: 2.06 %um/sqrt(1.41 x 128) = 0.15% a side.
XRL1 VDD RLP1 VSS sky130_fd_pr__res_high_po_1p41 l=16
XRL2 RLP1 RLP2 VSS sky130_fd_pr__res_high_po_1p41 l=16
XRL3 RLP2 RLP3 VSS sky130_fd_pr__res_high_po_1p41 l=16
XRL4 RLP3 XP VSS sky130_fd_pr__res_high_po_1p41 l=16
XRL5 VDD RLN1 VSS sky130_fd_pr__res_high_po_1p41 l=16
XRL6 RLN1 RLN2 VSS sky130_fd_pr__res_high_po_1p41 l=16
XRL7 RLN2 RLN3 VSS sky130_fd_pr__res_high_po_1p41 l=16
XRL8 RLN3 XN VSS sky130_fd_pr__res_high_po_1p41 l=16
XRL11 VDD RLP11 VSS sky130_fd_pr__res_high_po_1p41 l=16
XRL12 RLP11 RLP12 VSS sky130_fd_pr__res_high_po_1p41 l=16
XRL13 RLP12 RLP13 VSS sky130_fd_pr__res_high_po_1p41 l=16
XRL14 RLP13 XP VSS sky130_fd_pr__res_high_po_1p41 l=16
XRL15 VDD RLN11 VSS sky130_fd_pr__res_high_po_1p41 l=16
XRL16 RLN11 RLN12 VSS sky130_fd_pr__res_high_po_1p41 l=16
XRL17 RLN12 RLN13 VSS sky130_fd_pr__res_high_po_1p41 l=16
XRL18 RLN13 XN VSS sky130_fd_pr__res_high_po_1p41 l=16
* Miller compensation: CC from each output (bottom plate, low impedance) to the drain on
* its own side through the nulling resistor RZ. CC (34 x 34 um, 2.3 pF tt) over Gm sets
* the loop's crossover: 28 MHz tt, 16 MHz ss_hot with beta = 1/3. RZ, one l=3 unit
* (0.97 kohm), over twice 1/gm of the output PMOS at rest (0.41 kohm tt), so its zero
* stays in the left half plane also on the falling side of a large step, where that PMOS
* carries about a third of its current, and the loop leaves slewing without ringing.
XCC1 CZP OUTP sky130_fd_pr__cap_mim_m3_1 w=34 l=34
XCC2 CZN OUTN sky130_fd_pr__cap_mim_m3_1 w=34 l=34
XRZ1 CZP XP VSS sky130_fd_pr__res_high_po_1p41 l=3
XRZ2 CZN XN VSS sky130_fd_pr__res_high_po_1p41 l=3
* Starter (the driver's own zero state): with both outputs near VSS, Rf holds the summing
* nodes low, the pair and tails collapse, XP/XN sit at VDD and the outputs stay at VSS
* while the bias is healthy. XST1/XST2 (nfet_01v8 gates on the outputs) hold STB low
* whenever either output is above about 0.5 V; with both outputs low the weak pull-up
* XSTP (pfet_01v8_lvt 0.42/8, about 1 uA) lets STB rise and XSD1/XSD2 (nfet_01v8 1/4)
* pull a few uA from XP/XN, turning the output PMOS on. In normal operation STB sits at
* VSS and the pull-downs are off. XSTP's gate is ENB, so the starter draws nothing in
* power-down, where S_n holds the outputs at the input's 0.9 V.
XSTP STB ENB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XST1 STB OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST2 STB OUTN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSD1 XP STB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSD2 XN STB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends core

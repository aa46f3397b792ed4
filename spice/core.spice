* core: gain stage of alder-drive (the specification, section 2, "Gain stage").
* Cascoded, source-degenerated nfet_01v8_lvt differential pair with res_high_po loads,
* Miller-compensated by cap_mim_m3_1 with a res_high_po nulling resistor from each
* output to the first-stage drain on its own side. The degeneration is split in two
* halves whose midpoint CMI takes the common-mode correction current (cmfb's injector).
* Polarity (the plan, section 1): VGP up -> XP down -> OUTP up.
* Tails are in bias (SP, SN), cascode gate VCAS from bias.
.subckt core VDD VSS VGP VGN XP XN OUTP OUTN SP SN CMI VCAS ENB
* Input pair, 2+2 instances a side for cross-quading. Per side W/L = 120/0.5:
* WL = 60 um2 a side keeps sigma(Vth) at 5.46/sqrt(60) = 0.70 mV (the plan's budget of
* 1.0 mV for the pair at the amplifier's input, which is 1.47 mV at the driver's input:
* noise gain 3 over signal gain 2; offset budget by sensitivity, 2026-12-22); moderate inversion at 45 uA (gm/ID about 11 with body effect, tt), so the
* pair sources sit at 0.29 V even at ss_cold and the tails keep their headroom.
XM1A DP VGP SP VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=6 ad=17.4 as=17.4 pd=121.7 ps=121.7
XM1B DP VGP SP VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=6 ad=17.4 as=17.4 pd=121.7 ps=121.7
XM2A DN VGN SN VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=6 ad=17.4 as=17.4 pd=121.7 ps=121.7
XM2B DN VGN SN VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=6 ad=17.4 as=17.4 pd=121.7 ps=121.7
* NMOS cascodes: keep the pair's drains still (no Miller multiplication of the pair's
* Cgd at the summing nodes) and lift the first-stage output resistance to RL alone.
* W/L = 10/0.5 lvt: VGS about 0.6 V at 45 uA, so VCAS near 1.0..1.1 V leaves the pair
* 0.15 V above its saturation voltage.
XMC1 XP VCAS DP VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.2 ps=21.2
XMC2 XN VCAS DN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.2 ps=21.2
* Split degeneration RS/2 + RS/2, one res_high_po_1p41 l=4 unit each (1.2 kohm tt):
* gm RS/2 about 0.6, so Gm = gm/(1 + gm RS/2) is 62% of gm and the pair stays linear
* over the loop error; the halves carry only half the injected current each (~17 uA,
* 20 mV drop).
XRS1 SP CMI VSS sky130_fd_pr__res_high_po_1p41 l=4
XRS1B SP CMI VSS sky130_fd_pr__res_high_po_1p41 l=4
XRS2 CMI SN VSS sky130_fd_pr__res_high_po_1p41 l=4
XRS2B CMI SN VSS sky130_fd_pr__res_high_po_1p41 l=4
* Loads RL = 4 units of res_high_po_1p41 l=16 in series (15.85 kohm tt), the unit that
* the bias reference and the tail replica servo use: I_pair RL = VSG of the output PMOS
* (0.70 V tt). Width 1.41 um for matching: 2.06 %um/sqrt(1.41*64) = 0.22% a side.
XRL1 VDD RLP1 VSS sky130_fd_pr__res_high_po_1p41 l=16
XRL2 RLP1 RLP2 VSS sky130_fd_pr__res_high_po_1p41 l=16
XRL3 RLP2 RLP3 VSS sky130_fd_pr__res_high_po_1p41 l=16
XRL4 RLP3 XP VSS sky130_fd_pr__res_high_po_1p41 l=16
XRL5 VDD RLN1 VSS sky130_fd_pr__res_high_po_1p41 l=16
XRL6 RLN1 RLN2 VSS sky130_fd_pr__res_high_po_1p41 l=16
XRL7 RLN2 RLN3 VSS sky130_fd_pr__res_high_po_1p41 l=16
XRL8 RLN3 XN VSS sky130_fd_pr__res_high_po_1p41 l=16
* Miller compensation: CC from each output (bottom plate, low impedance) to the drain on
* its own side through the nulling resistor RZ. CC (21 x 21 um, 0.9 pF) sets GBW = Gm/(2 pi CC):
* loop crossover 23 MHz at tt, 15 MHz at ss_hot with beta = 1/3. RZ = 2 units (2.4 kohm),
* well above 1/gm2 (0.6 kohm): the left-half-plane zero near 90 MHz gives back the phase
* that the output pole takes at ss_cold.
XCC1 CZP OUTP sky130_fd_pr__cap_mim_m3_1 w=21 l=21
XCC2 CZN OUTN sky130_fd_pr__cap_mim_m3_1 w=21 l=21
XRZ1 CZP RZP VSS sky130_fd_pr__res_high_po_1p41 l=4
XRZ1B RZP XP VSS sky130_fd_pr__res_high_po_1p41 l=4
XRZ2 CZN RZN VSS sky130_fd_pr__res_high_po_1p41 l=4
XRZ2B RZN XN VSS sky130_fd_pr__res_high_po_1p41 l=4
* Starter (the driver's own zero state): with both outputs near VSS, Rf holds the summing
* nodes near 0.6 V x 2/3 or lower, the pair and tails collapse, XP/XN sit at VDD and the
* outputs stay at VSS, while the bias and the servo are healthy. XST1/XST2 (nfet_01v8 gates
* on the outputs) hold STB low whenever either output is above about 0.5 V; with both
* outputs low the weak pull-up XSTP (pfet_01v8_lvt 0.42/8, about 1 uA) lets STB rise and
* XSD1/XSD2 (nfet_01v8 1/4) pull a few uA from XP/XN, turning the output PMOS on. In
* normal operation (outputs 0.6..1.2 V) STB sits at VSS and the pull-downs are off, while
* XSTP carries its 1..3 uA into XST1/XST2. XSTP's gate is ENB: in power-down it is off, so
* the starter draws nothing there (with its gate on VSS it drew 2.9 uA at tt and 5.4 uA at
* ff, -40 C in power-down, where S_n holds the outputs at the input's 0.9 V).
XSTP STB ENB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XST1 STB OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST2 STB OUTN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSD1 XP STB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSD2 XN STB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends core

alder-drive model_op: operating point, slew currents, capacitors and noise for the model
* Run by model/bench.py (the command bench "model"), which puts the corner's header and
* netlist ahead of this text and sets the parameters wcc, lcc (CC, read from the core's
* netlist) and wcs, lcs (the SAR's sampling capacitor, from benches/sarload.spice).
* The driver's leaf cells are wired as in spice/alder_drive.spice with its estimated wire
* loads, the sequencer replaced by kit buffers holding normal mode (SELN high), as in the
* loops bench; 0 V sources at the cells' ports measure what the model needs without
* naming a device (signoff renumbers them):
*   VMSP, VMSN  each tail's current, bias -> core (SP, SN)
*   VMCI        the injector's current, cmfb -> core (CMI)
*   VDDO        the output stage's supply: 2 x the output PMOS current = 2 x the sink
*               current at rest, less the feedback network's share (outputs at VOCM)
* Input: 400 ohm differential source (200 ohm a side) at 0.9 V, driven from VIN through
* noiseless bench-side controlled sources (VIN is .noise's input: inoise is referred to
* the differential input). SAR switch tracking, 2 pF a side.
* Printed: the currents, the outputs at zero input (systematic offset), CC and the SAR
* capacitor at 1 MHz, the output noise over 1 kHz..1 GHz, the output and input-referred
* noise densities at 1 MHz, and one res_high_po
* unit's noise against 4 k T R (poly resistors must make noise in .noise).
.include spice/alder_drive.spice
.include benches/sarload.spice
VDD vdd 0 {vdd}
VDDL vddl 0 {vdd}
VDDO vdd vddo 0
VOCM vocm 0 0.9
VREF vref12 0 1.2
VEN en0 0 {vdd}
REN en0 en 200
VSEL sel0 0 {vdd}
VZERO zero 0 0
XBUF1 sel0 0 0 vdd vdd seln sky130_fd_sc_hd__buf_2
XBUF2 zero 0 0 vdd vdd selz sky130_fd_sc_hd__buf_2
XBUF3 zero 0 0 vdd vdd selp sky130_fd_sc_hd__buf_2
XBUF4 zero 0 0 vdd vdd selm sky130_fd_sc_hd__buf_2
* GSEL (the range pin) from .param gsel: 0, gain 2, for the specification's rows
.param gsel=0
VGSEL gsel 0 {vdd*gsel}
XENB vdd 0 en eni enb gsel gsi gsb enbuf
* bias as the cell bias wires it (its servo's SD and SG joined), bias_core named for the hints
XBIAS vdd 0 spb snb vocm vcas ibo ibc ipc rdy eni enb bsd bsd bias_core
VMSP spb sp 0
VMSN snb sn 0
XCORE vdd 0 vgp vgn xp xn outp outn sp sn cmi vcas enb core
XOUT vddo 0 xp xn outp outn ibo eni enb outstage
XCM vdd 0 outp outn vocm cmib ibc ipc rdy eni enb vcms cmfb
VMCI cmib cmi 0
XFB vdd 0 inp inn rip rin rip1 rin1 vgp vgn outp outn gsi gsb vcms fbnet
XMUX vdd 0 vref12 rip rin rip1 rin1 vgp vgn seln selz selp selm gsi gsb testmux
XWOUT 0 xp xn outp outn ibo eni enb outstage_wires
XWCM 0 outp outn cmi ibc ipc rdy eni enb cmfb_wires
XWBIAS 0 sp sn vocm vcas ibo ibc ipc rdy bias_wires
XWFB 0 inp inn rip rin rip1 rin1 vgp vgn vcms fbnet_wires
XWMUX 0 vref12 rip rin seln selz selp selm testmux_wires
XWENB 0 en eni enb gsel gsi gsb enbuf_wires
* source
VIN vin 0 dc 0 ac 1
VCM0 vcm0 0 0.9
ESP sp0 vcm0 vin 0 0.5
ESN sn0 vcm0 vin 0 -0.5
RSP sp0 inp 200
RSN sn0 inn 200
VTRK trk vdd 0
XLOAD vddl 0 outp outn trk cp cn sarload
* replicas of CC and of the SAR capacitor, for their value at this corner
VCCR ccr 0 dc 0 ac 1
XCCR ccr 0 sky130_fd_pr__cap_mim_m3_1 w={wcc} l={lcc}
VCSR csr 0 dc 0 ac 1
XCSR csr 0 sky130_fd_pr__cap_mim_m3_1 w={wcs} l={lcs}
* one feedback resistor unit, for its noise (a current drive sees its impedance)
IRN 0 rn dc 0 ac 0
XRN rn 0 0 sky130_fd_pr__res_high_po_0p69 l=4
* the loops bench's hints to the working point (its nodesets, with the tails' bias side)
.nodeset v(outp)=0.9 v(outn)=0.9 v(xp)=1.106 v(xn)=1.106 v(vgp)=0.9 v(vgn)=0.9
.nodeset v(sp)=0.35 v(sn)=0.35 v(spb)=0.35 v(snb)=0.35 v(cmi)=0.36 v(cmib)=0.36
.nodeset v(vcas)=1.284 v(ibo)=1.027 v(ibc)=1.284 v(rdy)=1.8
.nodeset v(xbias.vn)=0.713 v(xbias.vp)=0.987 v(xbias.gt)=0.695 v(bsd)=0.612
.nodeset v(xbias.rr)=1.098 v(xbias.rd)=0.459 v(xbias.pk)=0.661 v(xbias.rsn)=0.355
.nodeset v(xbias.vm)=0.576 v(xbias.x)=0
.nodeset v(xcm.eo)=0.943 v(xcm.e1c)=0.930 v(xcm.e1)=0.590 v(xcm.e2)=0.591 v(xcm.et)=0.135
.nodeset v(vcms)=0.9 v(xcm.ebd)=0.711 v(xout.vbn)=0.778 v(xout.snkp)=0.327 v(xout.snkn)=0.327
.control
* KLU breaks .noise: the sparse solver for every analysis here
option sparse
op
let i_tail_p = -i(vmsp)
let i_tail_n = -i(vmsn)
let i_inj = i(vmci)
let i_out_stage = i(vddo)
let vod = v(outp)-v(outn)
let voc = (v(outp)+v(outn))/2
let vgd = v(vgp)-v(vgn)
echo "i_tail_p_a = $&i_tail_p"
echo "i_tail_n_a = $&i_tail_n"
echo "i_inj_a = $&i_inj"
echo "i_outstage_a = $&i_out_stage"
echo "vod0_v = $&vod"
echo "voc0_v = $&voc"
echo "vgd0_v = $&vgd"
ac lin 1 1e6 1e6
let c_cc = imag(-i(vccr))/(2*pi*1e6)
let c_sar = imag(-i(vcsr))/(2*pi*1e6)
echo "c_cc_f = $&c_cc"
echo "c_sar_f = $&c_sar"
noise v(outp,outn) VIN dec 10 1k 1g
setplot noise2
let on = onoise_total
echo "onoise_total_v = $&on"
noise v(outp,outn) VIN lin 1 1e6 1e6
let on1m = onoise_spectrum
let in1m = inoise_spectrum
echo "onoise_1m_vrthz = $&on1m"
echo "inoise_1m_vrthz = $&in1m"
alter IRN ac = 1
noise v(rn) IRN lin 1 1e6 1e6
let rno = onoise_spectrum
let rni = inoise_spectrum
echo "rnoise_on_vrthz = $&rno"
echo "rnoise_in_arthz = $&rni"
.endc
.end

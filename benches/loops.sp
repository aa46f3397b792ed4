alder-drive loops: phase margins of the differential, common-mode and bias servo loops
* Tian double injection (voltage then current, each loop broken at one point, the rest of
* the circuit unchanged), SAR load tracking (2 pF a side). The driver's leaf cells are wired
* as in spice/alder_drive.spice, with its estimated wire loads; the sequencer is replaced by
* kit buffers holding normal mode (SELN high).
*   differential: broken at the summing nodes, network side (x) against the pair's gates
*   common mode:  broken at the injection node, MINJ's drain (x) against CMI
*   bias servo:   broken inside bias between SD (x) and the tail-line driver's gate SG
* T = (Tv Ti - 1)/(Tv + Ti + 2), Tv = -v(x)/v(y) under voltage injection,
* Ti = -i(x side)/i(y side) under current injection; PM = 180 + phase(T) at |T| = 1,
* folded into (-180, 180].
* Sign convention: T is the return ratio, positive at low frequency for negative feedback;
* so it reads for the differential and bias loops. The CM loop is broken at the injector's
* drain, a current source, where the voltage injection is ill-conditioned: at 1 kHz Tv
* comes out near 180 deg and Ti near 0 deg, and T takes the sign of the larger, which
* differs from corner to corner (so t_cm_1k_db is not a loop gain). Near the crossover
* |Tv| stays far above |Ti| (48 dB where |Ti| is 0 dB, checked at tt) and T follows Ti,
* the current return ratio, so pm_cm reads that loop's margin. The direct check is the
* closed-loop step printed beside it:
* cm_step_overshoot_pct, the output CM's overshoot for a 10 mV VOCM step through 200 ohm
* (cm_step_mv its final step, which should be 10).
* Also printed: DC loop gains, the injector's share of the tail current, output CM error,
* and the summing node's capacitance and the feedback network's time constants, at 1 MHz,
* far below both loops' crossovers:
*   c_core_pf  the core's side of the summing node, -i(VBP)/v(vgp) under the differential
*              voltage injection (the pair's gate with its degeneration, the core's wiring);
*   c_net_pf   the network's side without Cf: a second fbnet + testmux with their wire
*              loads, outputs and inputs held at 0.9 V, driven at its summing node (VS2P):
*              Im(Y_self)/w less Cf; switches, resistor ends and wiring;
*   cf_pf      Im(Y21)/w from OUTN of that copy into its VGP (i(VS2P) under VO2N), Cf with
*              Rf's own coupling; Y_self = -i(VS2P) under VS2P;
*   rf_kohm    1/Re(Y21) at 10 kHz, Rf + Ron_r; rin_kohm the rest of Re(Y_self): Rs + Rin + Ron;
*   c_sum_pf = c_core_pf + c_net_pf; tau_in_ns = (Rs + Rin + Ron) C_sum; tau_f_ns = Rf Cf.
.include spice/alder_drive.spice
.include benches/sarload.spice
VDD vdd 0 {vdd}
VDDL vddl 0 {vdd}
* VOCM through 200 ohm; its pulse is the CM step of the transient (DC and AC see 0.9 V)
VOCM vocm0 0 dc 0.9 pulse(0.9 0.91 0.5u 1n 1n 10u 20u)
RVOCM vocm0 vocm 200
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
XBIAS vdd 0 sp sn vocm vcas ibo ibc ipc rdy eni enb bsd bsg bias_core
* an unpowered instance of the bias cell: signoff includes a cell's file (and bias_core
* with it) only for cells the deck instantiates by name
XBDUM 0 0 bd1 bd2 0 bd4 bd5 bd6 bd7 bd8 0 0 bias
XCORE vdd 0 vgp vgn xp xn outp outn sp sn cmi vcas enb core
XOUT vdd 0 xp xn outp outn ibo eni enb outstage
XCM vdd 0 outp outn vocm cmix ibc ipc rdy eni enb vcms cmfb
XFB vdd 0 inp inn rip rin rip1 rin1 vgpx vgnx outp outn gsi gsb vcms fbnet
XMUX vdd 0 vref12 rip rin rip1 rin1 vgpx vgnx seln selz selp selm gsi gsb testmux
XWOUT 0 xp xn outp outn ibo eni enb outstage_wires
XWCM 0 outp outn cmi ibc ipc rdy eni enb cmfb_wires
XWBIAS 0 sp sn vocm vcas ibo ibc ipc rdy bias_wires
XWFB 0 inp inn rip rin rip1 rin1 vgpx vgnx vcms fbnet_wires
XWMUX 0 vref12 rip rin seln selz selp selm testmux_wires
XWENB 0 en eni enb gsel gsi gsb enbuf_wires
* breaks
VBP vgp vgpx dc 0 ac 0
VBN vgn vgnx dc 0 ac 0
IBP 0 vgpx dc 0 ac 0
IBN 0 vgnx dc 0 ac 0
VBC cmi cmix dc 0 ac 0
IBC 0 cmix dc 0 ac 0
VBB bsg bsd dc 0 ac 0
IBB 0 bsd dc 0 ac 0
* the network's copy for C_sum and Rf Cf (normal mode, quiet except VS2P or VO2N)
XFB2 vdd 0 inp2 inn2 rip2 rin2 rip12 rin12 vgp2 vgn2 outp2 outn2 gsi gsb vocm fbnet
XMUX2 vdd 0 vref12 rip2 rin2 rip12 rin12 vgp2 vgn2 seln selz selp selm gsi gsb testmux
XWFB2 0 inp2 inn2 rip2 rin2 rip12 rin12 vgp2 vgn2 vocm fbnet_wires
XWMUX2 0 vref12 rip2 rin2 seln selz selp selm testmux_wires
VS2P vgp2 0 dc 0.9 ac 0
VS2N vgn2 0 dc 0.9 ac 0
VO2P outp2 0 dc 0.9 ac 0
VO2N outn2 0 dc 0.9 ac 0
VI2 in2 0 0.9
RI2P in2 inp2 200
RI2N in2 inn2 200
* source 200 ohm a side at 0.9 V; SAR load tracking
VSP sp0 0 0.9
VSN sn0 0 0.9
RSP sp0 inp 200
RSN sn0 inn 200
VTRK trk vdd 0
XLOAD vddl 0 outp outn trk cp cn sarload
* Operating point: the bias's start-up and the core's starter give this circuit more than
* one DC solution, and ngspice's gmin and source stepping fail on it unaided. The nodesets
* are the working point at tt; the deck prints the voltages it linearises about (op_*),
* so a reader can see that it is the working point (outputs and summing nodes at 0.9 V,
* the bias running).
.nodeset v(outp)=0.9 v(outn)=0.9 v(xp)=1.106 v(xn)=1.106 v(vgp)=0.9 v(vgn)=0.9
.nodeset v(vgpx)=0.9 v(vgnx)=0.9 v(sp)=0.35 v(sn)=0.35 v(cmi)=0.36 v(cmix)=0.36
.nodeset v(vcas)=1.284 v(ibo)=1.027 v(ibc)=1.284 v(rdy)=1.8
.nodeset v(xbias.vn)=0.713 v(xbias.vp)=0.987 v(xbias.gt)=0.695 v(bsd)=0.612 v(bsg)=0.612
.nodeset v(xbias.rr)=1.098 v(xbias.rd)=0.459 v(xbias.pk)=0.661 v(xbias.rsn)=0.355
.nodeset v(xbias.vm)=0.576 v(xbias.x)=0
.nodeset v(xcm.eo)=0.943 v(xcm.e1c)=0.930 v(xcm.e1)=0.590 v(xcm.e2)=0.591 v(xcm.et)=0.135
.nodeset v(vcms)=0.9 v(xcm.ebd)=0.711 v(xout.vbn)=0.778 v(xout.snkp)=0.327 v(xout.snkn)=0.327
.control
op
let ishare = 100*@m.xcm.xminj.msky130_fd_pr__pfet_01v8_lvt[id]/(2*@m.xbias.xmtp.msky130_fd_pr__nfet_01v8[id])
let cmerr = 1000*((v(outp)+v(outn))/2-0.9)
echo "inj_share_pct = $&ishare"
echo "cm_err_mv = $&cmerr"
let op_outp = v(outp)
let op_outn = v(outn)
let op_vgp = v(vgp)
let op_xp = v(xp)
let op_sp = v(sp)
let op_cmi = v(cmi)
let op_vcas = v(vcas)
let op_eo = v(xcm.eo)
let op_gt = v(xbias.gt)
let op_vn = v(xbias.vn)
echo "op_outp_v = $&op_outp"
echo "op_outn_v = $&op_outn"
echo "op_vgp_v = $&op_vgp"
echo "op_xp_v = $&op_xp"
echo "op_sp_v = $&op_sp"
echo "op_cmi_v = $&op_cmi"
echo "op_vcas_v = $&op_vcas"
echo "op_eo_v = $&op_eo"
echo "op_gt_v = $&op_gt"
echo "op_vn_v = $&op_vn"
alter VBP ac = 1
alter VBN ac = -1
ac dec 20 1k 2g
alter VBP ac = 0
alter VBN ac = 0
alter IBP ac = 1
alter IBN ac = -1
ac dec 20 1k 2g
alter IBP ac = 0
alter IBN ac = 0
alter VBC ac = 1
ac dec 20 1k 2g
alter VBC ac = 0
alter IBC ac = 1
ac dec 20 1k 2g
alter IBC ac = 0
alter VBB ac = 1
ac dec 20 10 2g
alter VBB ac = 0
alter IBB ac = 1
ac dec 20 10 2g
alter IBB ac = 0
alter VS2P ac = 1
ac dec 20 1k 2g
alter VS2P ac = 0
alter VO2N ac = 1
ac dec 20 1k 2g
setplot ac8
let w = 2*pi*frequency
let yself = -ac7.i(vs2p)
let y21 = ac8.i(vs2p)
let ycore = -ac1.i(vbp)/ac1.v(vgp)
let ccore = 1e12*imag(ycore)/w
let cf = 1e12*imag(y21)/w
let cself = 1e12*imag(yself)/w
let gf = real(y21)
let gs = real(yself)
meas ac ccorem find ccore at=1e6
meas ac cfm find cf at=1e6
meas ac cselfm find cself at=1e6
meas ac gfm find gf at=1e4
meas ac gsm find gs at=1e4
let cnet = cselfm-cfm
let csum = ccorem+cnet
let rf = 1e-3/abs(gfm)
let rin = 1e-3/(gsm-abs(gfm))
let tin = rin*csum
let tf = rf*cfm
echo "c_core_pf = $&ccorem"
echo "c_net_pf = $&cnet"
echo "c_sum_pf = $&csum"
echo "cf_pf = $&cfm"
echo "rf_kohm = $&rf"
echo "rin_kohm = $&rin"
echo "tau_in_ns = $&tin"
echo "tau_f_ns = $&tf"
setplot ac6
let tvb = -ac5.v(bsd)/(ac5.v(bsd)+1)
let tib = (1+ac6.i(vbb))/(-ac6.i(vbb))
let tb = (tvb*tib-1)/(tvb+tib+2)
let tbd = db(tb)
let phb = 180/pi*cph(tb)
meas ac fcb when tbd=0
meas ac phbm find phb at=fcb
meas ac t0b find tbd at=10
setplot ac4
let tvd = -ac1.v(vgpx)/(ac1.v(vgpx)+1)
let tid = (1+ac2.i(vbp))/(-ac2.i(vbp))
let td = (tvd*tid-1)/(tvd+tid+2)
let tvc = -ac3.v(cmix)/(ac3.v(cmix)+1)
let tic = (1+ac4.i(vbc))/(-ac4.i(vbc))
let tc = (tvc*tic-1)/(tvc+tic+2)
let tdd = db(td)
let tcd = db(tc)
let phd = 180/pi*cph(td)
let phc = 180/pi*cph(tc)
meas ac fcd when tdd=0
meas ac fcc when tcd=0
meas ac phdm find phd at=fcd
meas ac phcm find phc at=fcc
meas ac t0d find tdd at=10k
meas ac t0c find tcd at=1k
* phase margins folded into (-180, 180]: cph may start a turn away
let pmd = 180+phdm
let pmd = pmd-360*floor((pmd+180)/360)
let pmc = 180+phcm
let pmc = pmc-360*floor((pmc+180)/360)
let pmb = 180+ac6.phbm
let pmb = pmb-360*floor((pmb+180)/360)
let fcbh = ac6.fcb
let t0bd = ac6.t0b
echo "pm_dm_deg = $&pmd"
echo "pm_cm_deg = $&pmc"
echo "pm_bias_deg = $&pmb"
echo "fc_dm_hz = $&fcd"
echo "fc_cm_hz = $&fcc"
echo "fc_bias_hz = $&fcbh"
echo "t_dm_10k_db = $&t0d"
echo "t_cm_1k_db = $&t0c"
echo "t_bias_10_db = $&t0bd"
* the records for the datasheet's loop plots (tools/plots.py): |T| in dB and its phase
setplot ac4
set wr_singlescale
set wr_vecnames
wrdata loops_dm.txt tdd phd
wrdata loops_cm.txt tcd phc
* closed-loop CM step: VOCM rises 10 mV at 0.5 us, every AC source at 0
tran 0.5n 2u
let vcm = (v(outp)+v(outn))/2
meas tran vcm0 avg vcm from=0.3u to=0.5u
meas tran vcm1 avg vcm from=1.8u to=2u
meas tran vcmmax max vcm from=0.5u to=2u
let cmstep = 1000*(vcm1-vcm0)
let cmos = 100*(vcmmax-vcm1)/(vcm1-vcm0)
echo "cm_step_mv = $&cmstep"
echo "cm_step_overshoot_pct = $&cmos"
.endc
.end

alder-drive loops: phase margins of the differential, common-mode and bias servo loops
* The plan, section 4 "loops": Tian double injection (voltage then current, each loop
* broken at one point, the rest of the circuit unchanged), SAR load tracking (2 pF a side).
* The driver's leaf cells are wired as in spice/alder_drive.spice, with its estimated wire
* loads; the sequencer is replaced by kit buffers holding normal mode (SELN high).
*   differential: broken at the summing nodes, network side (x) against the pair's gates
*   common mode:  broken at the injection node, MINJ's drain (x) against CMI
*   bias servo:   broken inside bias between SD (x) and the tail-line driver's gate SG
* T = (Tv Ti - 1)/(Tv + Ti + 2), Tv = -v(x)/v(y) under voltage injection,
* Ti = -i(x side)/i(y side) under current injection; PM = 180 + phase(T) at |T| = 1.
* Also printed: DC loop gains, the injector's share of the tail current, output CM error.
.include spice/alder_drive.spice
.include benches/sarload.spice
VDD vdd 0 {vdd}
VDDL vddl 0 {vdd}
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
XENB vdd 0 en eni enb enbuf
XBIAS vdd 0 sp sn cmi vcas ibo ibc ipc rdy eni enb bsd bsg bias_core
* an unpowered instance of the bias cell: signoff includes a cell's file (and bias_core
* with it) only for cells the deck instantiates by name
XBDUM 0 0 bd1 bd2 bd3 bd4 bd5 bd6 bd7 bd8 0 0 bias
XCORE vdd 0 vgp vgn xp xn outp outn sp sn cmi vcas core
XOUT vdd 0 xp xn outp outn ibo eni enb outstage
XCM vdd 0 outp outn vocm cmix ibc ipc rdy eni enb cmfb
XFB vdd 0 inp inn rip rin vgpx vgnx outp outn fbnet
XMUX vdd 0 vref12 rip rin vgpx vgnx seln selz selp selm testmux
XWOUT 0 xp xn outp outn ibo eni enb outstage_wires
XWCM 0 outp outn cmi ibc ipc rdy eni enb cmfb_wires
XWBIAS 0 sp sn cmi vcas ibo ibc ipc rdy bias_wires
XWFB 0 inp inn rip rin vgpx vgnx fbnet_wires
XWMUX 0 vref12 rip rin seln selz selp selm testmux_wires
XWENB 0 en eni enb enbuf_wires
* breaks
VBP vgp vgpx dc 0 ac 0
VBN vgn vgnx dc 0 ac 0
IBP 0 vgpx dc 0 ac 0
IBN 0 vgnx dc 0 ac 0
VBC cmi cmix dc 0 ac 0
IBC 0 cmix dc 0 ac 0
VBB bsg bsd dc 0 ac 0
IBB 0 bsd dc 0 ac 0
* source 200 ohm a side at 0.9 V; SAR load tracking
VSP sp0 0 0.9
VSN sn0 0 0.9
RSP sp0 inp 200
RSN sn0 inn 200
VTRK trk vdd 0
XLOAD vddl 0 outp outn trk cp cn sarload
.control
op
let ishare = 100*@m.xcm.xminj.msky130_fd_pr__pfet_01v8_lvt[id]/(2*@m.xbias.xmtp.msky130_fd_pr__nfet_01v8[id])
let cmerr = 1000*((v(outp)+v(outn))/2-0.9)
echo "inj_share_pct = $&ishare"
echo "cm_err_mv = $&cmerr"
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
.endc
.end

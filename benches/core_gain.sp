alder-drive core_gain: the gain stage alone, first-stage differential gain at 1 kHz
* The core's own row (signoff/core.toml), on the drawn and extracted core: the pair,
* cascodes, split degeneration and loads with bench-side bias, as the plan's section 3
* sets it at typical. Tails 60 uA a side into SP/SN and 30 uA into CMI from VDD (the
* injector's share), so the pair carries 45 uA a side; VCAS 1.15 V (bias, typical);
* the inputs at 0.9 V through 6.6 kohm a side (the summing node's resistance at tt,
* Rs + Rin in parallel with Rf); XP/XN loaded by the output stage's PMOS gates (kit
* pfet_01v8_lvt w=50 l=0.5 nf=10, drains held at 0.9 V); OUTP/OUTN, which reach the CC
* plates and the starter's gates, held at 0.9 V (the output common mode).
* a1 = |v(xp) - v(xn)| / |v(vgp) - v(vgn)| at 1 kHz (AC, 1 V differential at the sources).
VDD vdd 0 {vdd}
VCAS vcas 0 1.15
ITP sp 0 60u
ITN sn 0 60u
IINJ vdd cmi 30u
VIP inp 0 dc 0.9 ac 0.5
VIN inn 0 dc 0.9 ac 0.5 180
RIP inp vgp 6.6k
RIN inn vgn 6.6k
VOP outp 0 0.9
VON outn 0 0.9
VDP dlp 0 0.9
VDN dln 0 0.9
XDUT vdd 0 vgp vgn xp xn outp outn sp sn cmi vcas 0 core
XLP dlp xp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=0.5 nf=10 ad=7.25 as=7.25 pd=60 ps=60
XLN dln xn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=0.5 nf=10 ad=7.25 as=7.25 pd=60 ps=60
.control
op
let vxp = v(xp)
let vsp = v(sp)
echo "xp_v = $&vxp"
echo "sp_v = $&vsp"
ac lin 1 1k 1k
let a = mag(v(xp) - v(xn)) / mag(v(vgp) - v(vgn))
let a1 = a
echo "a1 = $&a1"
.endc
.end

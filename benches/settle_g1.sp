alder-drive settle_g1: 0.1% settling of a 1.0 V differential output step in the gain-1 range
* The settle bench with GSEL = 1 (the plan, section 7.1): the same 1.0 V differential
* output step, so the source steps -0.5 V -> +0.5 V differential at 2.0 us (1 ns edges)
* and back at 2.4 us; output -0.5 V -> +0.5 V and the sign-swapped step, each output
* 0.65..1.15 V as in gain 2. The first 2 us let the driver leave the zero state that the
* operating point finds (the settle bench says why). SAR switch tracking: 2 pF a side.
* tools/settle.py measures the worse edge from settle_g1.txt (the post line of the
* configuration).
.include benches/front.inc
.param gsel=1
VDD vdd 0 {vdd}
VEN en0 0 {vdd}
VTEST test0 0 0
VTRK trk0 0 {vdd}
VSP sp0 0 pwl(0 0.65 2000n 0.65 2001n 1.15 2400n 1.15 2401n 0.65)
VSN sn0 0 pwl(0 1.15 2000n 1.15 2001n 0.65 2400n 0.65 2401n 1.15)
.save v(outp) v(outn)
.control
tran 0.2n 2800n
let vd = v(outp)-v(outn)
set wr_singlescale
set wr_vecnames
wrdata settle_g1.txt vd
.endc
.end

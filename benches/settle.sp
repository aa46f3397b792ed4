alder-drive settle: 0.1% settling of a 1.0 V differential output step
* The specification, section 4: at most 150 ns. The source steps -0.25 V -> +0.25 V
* differential at 2.0 us (1 ns edges), and back at 2.4 us. The first 2 us let the
* sequencer leave its start-up state and the driver leave the state the operating point
* finds it in: d_cosim's outputs are 0 there, so SELN is low, the inputs are open and the
* outputs rest at VSS (the zero state, about 0.9 us to leave at ss_cold with the core's
* starter and the CM loop's RC). Output -0.5 V -> +0.5 V and
* the sign-swapped step. SAR switch tracking: 2 pF a side. tools/settle.py measures the
* worse edge from settle.txt (the post line of the configuration).
.include benches/front.inc
VDD vdd 0 {vdd}
VEN en0 0 {vdd}
VTEST test0 0 0
VTRK trk0 0 {vdd}
VSP sp0 0 pwl(0 0.775 2000n 0.775 2001n 1.025 2400n 1.025 2401n 0.775)
VSN sn0 0 pwl(0 1.025 2000n 1.025 2001n 0.775 2400n 0.775 2401n 1.025)
.save v(outp) v(outn)
.control
tran 0.2n 2800n
let vd = v(outp)-v(outn)
set wr_singlescale
set wr_vecnames
wrdata settle.txt vd
.endc
.end

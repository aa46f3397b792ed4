alder-drive hd3_g1: third harmonic at 100 kHz and 1.2 Vpp differential output in the gain-1 range
* The hd3 bench with GSEL = 1 (the plan, section 7.1): the same 1.2 Vpp differential
* output (each output 0.6..1.2 V), so the source is 1.2 Vpp differential (0.3 V peak a
* side, antiphase), 5 periods; tools/fft.py reads the last 4. SAR switch tracking: 2 pF a
* side.
.include benches/front.inc
.param gsel=1
VDD vdd 0 {vdd}
VEN en0 0 {vdd}
VTEST test0 0 0
VTRK trk0 0 {vdd}
VSP sp0 0 sin(0.9 0.3 100k)
VSN sn0 0 sin(0.9 -0.3 100k)
.save v(outp) v(outn)
.options reltol=1e-5 abstol=1e-13 vntol=1e-7
.control
tran 5n 50u 0 5n
let vd = v(outp)-v(outn)
set wr_singlescale
set wr_vecnames
wrdata hd3_g1.txt vd
.endc
.end

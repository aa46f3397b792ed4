alder-drive hd3: third harmonic at 100 kHz and 1.2 Vpp differential output
* The specification, section 4: at most -63 dBc (stretch -70). Source 0.6 Vpp
* differential (0.15 V peak a side, antiphase), 2 periods; tools/fft.py reads the last,
* one whole period of a periodic steady state.
* SAR switch tracking: 2 pF a side.
.include benches/front.inc
VDD vdd 0 {vdd}
VEN en0 0 {vdd}
VTEST test0 0 0
VTRK trk0 0 {vdd}
VSP sp0 0 sin(0.9 0.15 100k)
VSN sn0 0 sin(0.9 -0.15 100k)
.save v(outp) v(outn)
.options reltol=1e-5 abstol=1e-13 vntol=1e-7
.control
tran 5n 20u 0 5n
let vd = v(outp)-v(outn)
set wr_singlescale
set wr_vecnames
wrdata hd3.txt vd
.endc
.end

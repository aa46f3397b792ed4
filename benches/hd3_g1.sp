alder-drive hd3_g1: third harmonic at 100 kHz and 1.2 Vpp differential output in the gain-1 range
* The hd3 bench with GSEL = 1 (the plan, section 7.1): the same 1.2 Vpp differential
* output (each output 0.6..1.2 V), so the source is 1.2 Vpp differential (0.3 V peak a
* side, antiphase). SAR switch tracking: 2 pF a side. Shorter than the hd3 deck, for CI:
* 2 periods, tools/fft.py reads the last one; steps of at most 10 ns (fft.py's resampling
* bound is then -100 dBc) and reltol 1e-4. Against the hd3 deck's settings (5 periods,
* the last 4 read, 5 ns, reltol 1e-5) in gain 1, HD3 agrees within 0.02 dB at tt, ss_hot
* and ss_cold (-88.65, -80.39, -82.29 dBc; `signoff sim signoff/alder_drive.toml hd3_g1`,
* 2026-12-23), at a third of the time.
.include benches/front.inc
.param gsel=1
VDD vdd 0 {vdd}
VEN en0 0 {vdd}
VTEST test0 0 0
VTRK trk0 0 {vdd}
VSP sp0 0 sin(0.9 0.3 100k)
VSN sn0 0 sin(0.9 -0.3 100k)
.save v(outp) v(outn)
.options reltol=1e-4 abstol=1e-13 vntol=1e-7
.control
tran 10n 20u 0 10n
let vd = v(outp)-v(outn)
set wr_singlescale
set wr_vecnames
wrdata hd3_g1.txt vd
.endc
.end

alder-drive gain: differential gain at 10 kHz from the 400 ohm source's open-circuit voltage
* The specification, section 4: gain 2.00 within 4% at 10 kHz. SAR switch tracking (2 pF
* a side), EN high, TEST low. gain = peak-to-peak of v(outp) - v(outn) over that of the
* source's open-circuit voltage (0.2 V peak differential), over 5..65 us of a 10 kHz
* sine started at 54 deg, so that the window holds its crest (10 us) and trough (60 us)
* after the wake from the operating point (about 0.3 us). A transient, because the
* sequencer (d_cosim) holds its reset state only in time, and one analysis a run: its
* Icarus simulation can't be restarted.
.include benches/front.inc
VDD vdd 0 {vdd}
VEN en0 0 {vdd}
VTEST test0 0 0
VTRK trk0 0 {vdd}
VSP sp0 0 sin(0.9 0.1 10k 0 0 54)
VSN sn0 0 sin(0.9 -0.1 10k 0 0 54)
.save v(outp) v(outn) v(sp0) v(sn0)
.control
tran 20n 65u 0 50n
let vd = v(outp)-v(outn)
let vs = v(sp0)-v(sn0)
meas tran vo pp vd from=5u to=65u
meas tran vi pp vs from=5u to=65u
let g = vo/vi
echo "gain = $&g"
.endc
.end

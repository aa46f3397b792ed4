alder-drive gain: differential gain at 10 kHz from the 400 ohm source's open-circuit voltage
* The specification, section 4: gain 2.00 within 4% at 10 kHz. SAR switch tracking (2 pF
* a side), EN high, TEST low. gain = peak-to-peak of v(outp) - v(outn) over that of the
* source's open-circuit voltage (0.2 V peak differential), over the last 100 us of 1.5
* periods of a 10 kHz sine. A transient, because the sequencer (d_cosim) holds its reset
* state only in time, and one analysis a run: its Icarus simulation can't be restarted.
.include benches/front.inc
VDD vdd 0 {vdd}
VEN en0 0 {vdd}
VTEST test0 0 0
VTRK trk0 0 {vdd}
VSP sp0 0 sin(0.9 0.1 10k)
VSN sn0 0 sin(0.9 -0.1 10k)
.save v(outp) v(outn) v(sp0) v(sn0)
.control
tran 20n 150u 0 50n
let vd = v(outp)-v(outn)
let vs = v(sp0)-v(sn0)
meas tran vo pp vd from=50u to=150u
meas tran vi pp vs from=50u to=150u
let g = vo/vi
echo "gain = $&g"
.endc
.end

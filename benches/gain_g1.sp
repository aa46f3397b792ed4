alder-drive gain_g1: differential gain in the gain-1 range, referred to the source's open-circuit voltage
* The plan, section 7.1: gain 1 within 4% at 10 kHz. Measured from two settled DC levels
* instead of the gain bench's 1.5 periods of a 10 kHz sine (150 us of transient): the
* differential loop gain's dominant pole is at 0.2..0.3 MHz (fc_dm over |T| at 10 kHz:
* 19..47 MHz over 40..47 dB at the four corners in the loops_g1 bench), so |T| at 10 kHz
* is within 0.2% of its DC value and 1/T moves the gain by under 0.01%, and the closed
* loop's poles (Rf (Cf + Cf1) among them) are at 10 MHz and above; nothing in the
* differential path is slower, so the two settled levels give the 10 kHz gain. The
* source steps +0.25 V -> -0.25 V differential at 2.0 us (1 ns edges); each level is
* read 50 ns before the next event (1.95 us, 2.95 us), after the driver has left the
* zero state that the operating point finds (the settle bench says why). gain is the
* output's step over the source's open-circuit step (0.5 V), both read at those times.
* SAR switch tracking (2 pF a side), EN high, TEST low.
.include benches/front.inc
.param gsel=1
VDD vdd 0 {vdd}
VEN en0 0 {vdd}
VTEST test0 0 0
VTRK trk0 0 {vdd}
VSP sp0 0 pwl(0 1.025 2u 1.025 2.001u 0.775)
VSN sn0 0 pwl(0 0.775 2u 0.775 2.001u 1.025)
.save v(outp) v(outn) v(sp0) v(sn0)
.control
tran 0.5n 3u
let vd = v(outp)-v(outn)
let vs = v(sp0)-v(sn0)
meas tran vpos find vd at=1.95u
meas tran vneg find vd at=2.95u
meas tran spos find vs at=1.95u
meas tran sneg find vs at=2.95u
let g = (vpos-vneg)/(spos-sneg)
echo "gain = $&g"
.endc
.end

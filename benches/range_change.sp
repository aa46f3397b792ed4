alder-drive range_change: GSEL toggled while enabled, time to 0.1% of the new output
* The plan, section 7.1: a range change while enabled must be back within 0.1% of its new
* final value within 1 us. DC input +0.5 V differential (open circuit), so the output is
* +1.0 V in gain 2 and +0.5 V in gain 1 (each output within 0.65..1.15 V). GSEL (through
* front.inc's 200 ohm) rises at 2.0 us (gain 2 -> 1) and falls at 3.5 us (gain 1 -> 2),
* 1 ns edges; the first 2 us let the driver leave the zero state that the operating point
* finds (the settle bench says why). tools/settle.py measures both edges from
* range_change.txt over 1.5 us each (post line of the configuration): its band is 0.1% of
* the 0.5 V step, which is 0.1% of the new value going to gain 1 and half of that going to
* gain 2; t_settle_ns is the worse edge (t_settle_fall_ns 2 -> 1, t_settle_rise_ns 1 -> 2).
* GSEL's source is front.inc's VGSEL, turned into a pulse at the corner's supply (.csparam
* hands the supply to the control language). Steps of at most 1 ns (the settle bench's
* 0.1 ns moves t_settle by under 0.2 ns at tt, at four times the run time).
.include benches/front.inc
.param gsel=0
.csparam vddc={vdd}
VDD vdd 0 {vdd}
VEN en0 0 {vdd}
VTEST test0 0 0
VTRK trk0 0 {vdd}
VSP sp0 0 1.15
VSN sn0 0 0.65
.save v(outp) v(outn) v(gsel)
.control
alter @vgsel[pulse] = [ 0 $&vddc 2u 1n 1n 1.499u 10u ]
tran 0.1n 5u 0 1n
let vd = v(outp)-v(outn)
meas tran gs1 find v(gsel) at=2.5u
meas tran gs2 find v(gsel) at=4.5u
echo "gsel_high_v = $&gs1"
echo "gsel_low_v = $&gs2"
set wr_singlescale
set wr_vecnames
wrdata range_change.txt vd
.endc
.end

alder-drive offset: input-referred offset, untrimmed, one mismatch sample a run
* The specification, section 4: sigma at most 3 mV over 20 fixed-seed samples. The
* differential output at zero input over the gain measured in the same run (one
* transient: zero input to 2 us, then +50 mV differential at the source; the first
* 2 us let the driver leave the zero state that the operating point finds it in; the sequencer's
* Icarus run allows one analysis); signed figure.
.include benches/front.inc
VDD vdd 0 {vdd}
VEN en0 0 {vdd}
VTEST test0 0 0
VTRK trk0 0 {vdd}
VSP sp0 0 pwl(0 0.9 2u 0.9 2.001u 0.925)
VSN sn0 0 pwl(0 0.9 2u 0.9 2.001u 0.875)
.save v(outp) v(outn)
.control
tran 1n 2.6u
let vd = v(outp)-v(outn)
meas tran vd0 avg vd from=1.9u to=2u
meas tran vd1 avg vd from=2.5u to=2.6u
let g = (vd1-vd0)/0.05
let vos = 1000*vd0/g
echo "gain_dc = $&g"
echo "vos_mv = $&vos"
.endc
.end

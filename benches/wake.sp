alder-drive wake: from EN rising to 0.1% of the final output
* The specification, section 4: at most 1 us, every corner. Power-down from the start;
* the source holds +0.25 V differential (final output +0.5 V); EN rises at 200 ns (1 ns
* edge, 200 ohm). t_wake = last time |vd - final| exceeds 0.1% of |final|, from EN's
* 50% point; final = mean of vd over the last 200 ns of a 2 us record.
* Start state (the plan, section 3 "Wake-up"; reviews R12, R16): the CM loop's slow state
* empty, as after power-on or a long power-down at 125 C: .ic sets the injector gate EO and
* the RC's other plate RCM to VDD (the capacitor holds 0 V), the state the power-down switch
* already holds EO in. cm_err_100ns_mv: output common mode minus VOCM 100 ns after EN's
* 50% point, signed. overshoot_pct: how far vd passes its final value after EN rises, in
* percent of the final value.
.include benches/front.inc
VDD vdd 0 {vdd}
VEN en0 0 pwl(0 0 200n 0 201n {vdd})
VTEST test0 0 0
VTRK trk0 0 {vdd}
VSP sp0 0 1.025
VSN sn0 0 0.775
.ic v(xdut.xcm.eo)={vdd} v(xdut.xcm.rcm)={vdd}
.save v(outp) v(outn) v(en)
.control
tran 0.2n 2u
let vd = v(outp)-v(outn)
meas tran vfin avg vd from=1.8u to=2u
let band = 0.001*abs(vfin)
let err = abs(vd-vfin)-band
meas tran ten when v(en)=0.9 rise=1
meas tran tlast when err=0 fall=last
let tw = (tlast-ten)*1e9
echo "t_wake_ns = $&tw"
echo "final_v = $&vfin"
meas tran vpk max vd from=200n to=2u
let osh = 100*(vpk-vfin)/vfin
echo "overshoot_pct = $&osh"
let vcm = (v(outp)+v(outn))/2-0.9
let t100 = ten+100n
meas tran cm100 find vcm at=t100
let cme = 1000*cm100
echo "cm_err_100ns_mv = $&cme"
* the record for the datasheet's wake plot (tools/plots.py)
set wr_singlescale
set wr_vecnames
wrdata wake.txt vd v(en)
.endc
.end

alder-drive wake_cmref: wake with the on-chip CM reference (CMSEL = 1, code 8)
* The wake deck (benches/wake.sp) with CMSEL = 1 at trim code 8 (the plan, section 7.2):
* the same start state, source, measure and figures; the string and the tap path start
* with EN. Also printed: cm_fin_mv, the output CM over the last 200 ns less 0.900 V
* (untrimmed at code 8), and vocmi_fin_v, the reference cmref gives cmfb and bias.
* What follows is the wake deck's own description.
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
.param cmsel=1 trim=8
VDD vdd 0 {vdd}
VEN en0 0 pwl(0 0 200n 0 201n {vdd})
VTEST test0 0 0
VTRK trk0 0 {vdd}
VSP sp0 0 1.025
VSN sn0 0 0.775
.ic v(xdut.xcm.eo)={vdd} v(xdut.xcm.rcm)={vdd}
.save v(outp) v(outn) v(en) v(xdut.vocmi)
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
let vcmo = (v(outp)+v(outn))/2
meas tran cmfin avg vcmo from=1.8u to=2u
let cmf = 1000*(cmfin-0.9)
echo "cm_fin_mv = $&cmf"
meas tran vocmi_fin avg v(xdut.vocmi) from=1.8u to=2u
echo "vocmi_fin_v = $&vocmi_fin"
.endc
.end

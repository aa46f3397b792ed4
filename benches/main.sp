alder-drive main: whole driver, duty-cycled conversion into the SAR
* Bias from a 10 us supply ramp with EN held high, EN from the bench, SAR switch from the
* 10 MHz bench clock. Three conversions: EN rises at 13, 15 and 17 us; 1 us later the
* switch tracks for 150 ns (from a clock edge) and opens. The sample is the capacitors'
* differential voltage at the sampling instant, the SAR clock's falling edge (TRK through
* VDD/2 at the switch drivers' input), before either of the switch's gates moves and its
* channel charge leaves: that charge, level-dependent, is the SAR's own and moves the held
* sample by tens of mV. The sample is compared with 2 x the source's open-circuit voltage.
* The source is -0.25, +0.25, -0.25 V differential, so the cap holds the other sign before
* each judged track (kickback). err_pct is the worse of the last two. pedestal_mv: what the
* SAR's own switch adds to the held differential sample in the 100 ns after that instant
* (its charge injection, a figure of the SAR, not of the driver; the worse of the two).
* cm_ramp_mv: output common mode against VOCM at 12 us, after the ramp with EN high (a
* latched state with both outputs at VSS shows here).
.include benches/front.inc
.param tr=10u
VDD vdd 0 pwl(0 0 10u {vdd})
VEN en0 0 pwl(0 0 0.1u {vdd} 12u {vdd} 12.001u 0 13u 0 13.001u {vdd} 14.3u {vdd} 14.301u 0 15u 0 15.001u {vdd} 16.3u {vdd} 16.301u 0 17u 0 17.001u {vdd})
VTEST test0 0 0
VTRK trk0 0 pwl(0 0 14.005u 0 14.006u {vdd} 14.155u {vdd} 14.156u 0 16.005u 0 16.006u {vdd} 16.155u {vdd} 16.156u 0 18.005u 0 18.006u {vdd} 18.155u {vdd} 18.156u 0)
VSP sp0 0 pwl(0 0.775 14.5u 0.775 14.501u 1.025 16.5u 1.025 16.501u 0.775)
VSN sn0 0 pwl(0 1.025 14.5u 1.025 14.501u 0.775 16.5u 0.775 16.501u 1.025)
.save v(outp) v(outn) v(cp) v(cn) v(trk) v(vhalf)
.control
tran 1n 18.4u
let vh = v(cp)-v(cn)
let cm = (v(outp)+v(outn))/2
meas tran cmr find cm at=12u
meas tran ts2 when v(trk)=v(vhalf) fall=2
meas tran ts3 when v(trk)=v(vhalf) fall=3
let tp2 = ts2+100n
let tp3 = ts3+100n
meas tran h2 find vh at=ts2
meas tran h3 find vh at=ts3
meas tran q2 find vh at=tp2
meas tran q3 find vh at=tp3
let e2 = 100*abs(h2-0.5)/0.5
let e3 = 100*abs(h3+0.5)/0.5
let err = max(e2, e3)
let ped = 1000*max(abs(q2-h2), abs(q3-h3))
let cmm = 1000*abs(cmr-0.9)
let ts2u = ts2*1e6
echo "t_sample2_us = $&ts2u"
echo "held_plus_v = $&h2"
echo "held_minus_v = $&h3"
echo "err_pct = $&err"
echo "pedestal_mv = $&ped"
echo "cm_ramp_mv = $&cmm"
.endc
.end

alder-drive selftest_g1: the self-test in the gain-1 range (GSEL = 1), normal gain then test mode
* The selftest bench with GSEL = 1 (the plan, section 7.1: the same sequence, the tap paths
* following Rs + Rin1), the same method and figures, against the specification's limits
* (section 3: test-mode outputs within 2% of measured gain times the applied input; shorted
* input within 10 mV of zero). In one run: the gain in normal
* mode from the 400 ohm source (a DC step +0.25 -> -0.25 V differential, settled values
* at 1.95 us and 2.95 us, after the driver has left the zero state that the operating point
* finds with the sequencer's outputs at 0), then TEST rises at 3.1 us: SHORT, PLUS, MINUS (64 clocks each
* of the 10 MHz bench clock), each phase's output read 100 ns before that phase's select
* falls. Applied input: the strings' open-circuit tap difference, +-0.25 V x VREF12/1.2 V,
* with VREF12 read at the pin in each phase (the bench's 10 ohm source carries both strings).
.include benches/front.inc
.param gsel=1
VDD vdd 0 {vdd}
VEN en0 0 {vdd}
VTEST test0 0 pwl(0 0 3.1u 0 3.101u {vdd})
VTRK trk0 0 {vdd}
VSP sp0 0 pwl(0 1.025 2u 1.025 2.001u 0.775)
VSN sn0 0 pwl(0 0.775 2u 0.775 2.001u 1.025)
.save v(vhalf) v(vref12) v(outp) v(outn) v(xdut.selz) v(xdut.selp) v(xdut.selm) v(done)
.control
tran 5n 23.5u
let vd = v(outp)-v(outn)
meas tran vpos find vd at=1.95u
meas tran vneg find vd at=2.95u
meas tran tz when v(xdut.selz)=v(vhalf) fall=1
meas tran tp when v(xdut.selp)=v(vhalf) fall=1
meas tran tm when v(xdut.selm)=v(vhalf) fall=1
meas tran td when v(done)=v(vhalf) rise=1
let tz1 = tz-100n
let tp1 = tp-100n
let tm1 = tm-100n
meas tran vz find vd at=tz1
meas tran vp find vd at=tp1
meas tran vm find vd at=tm1
meas tran vrp find v(vref12) at=tp1
meas tran vrm find v(vref12) at=tm1
let g = (vpos-vneg)/0.5
let vappp = 0.25*vrp/1.2
let vappm = 0.25*vrm/1.2
let ep = 100*abs(vp-g*vappp)/(g*vappp)
let em = 100*abs(vm+g*vappm)/(g*vappm)
let err = max(ep, em)
let zero = 1000*abs(vz)
echo "gain_normal = $&g"
echo "err_plus_pct = $&ep"
echo "err_minus_pct = $&em"
echo "err_pct = $&err"
echo "zero_mv = $&zero"
.endc
.end

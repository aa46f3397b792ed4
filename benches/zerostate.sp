alder-drive zerostate: release from both outputs forced to VSS (the driver's zero state)
* The second review of the plan, case 1: with both outputs at VSS, Rf holds the summing nodes
* low, the pair and tails collapse and the output PMOS stays off, while the bias is healthy;
* the core's starter must bring the outputs back. Supply up from the start, EN high, inputs
* at 0.9 V. A bench-side kit NMOS clamp (nfet_01v8 20/0.15 from each output to VSS, gate
* from the bench through 200 ohm with 1 ns edges) holds both outputs at VSS until 2 us,
* well after the bias has started, then lets go. cm_err_mv: |output CM - VOCM| 2 us after
* the release; clamp_mv: the outputs' mean while clamped (the forced state is real).
.include benches/front.inc
VDD vdd 0 {vdd}
VEN en0 0 {vdd}
VTEST test0 0 0
VTRK trk0 0 {vdd}
VSP sp0 0 0.9
VSN sn0 0 0.9
VCLMP clmp0 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
RCLMP clmp0 clmp 200
XCLP outp clmp 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=22.9 ps=22.9
XCLN outn clmp 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=22.9 ps=22.9
.save v(outp) v(outn)
.control
tran 1n 4.1u
let cm = (v(outp)+v(outn))/2
meas tran cmc avg cm from=1.8u to=1.95u
meas tran cmr find cm at=4u
let err = 1000*abs(cmr-0.9)
let cl = 1000*cmc
echo "clamp_mv = $&cl"
echo "cm_err_mv = $&err"
.endc
.end

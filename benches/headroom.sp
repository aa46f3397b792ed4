alder-drive headroom: VDS - Vdsat of every stacked device at both crests of the HD3 swing
* The plan, section 3 "Headroom at ss_cold" and "Linearity"; the design review, R11.
* Whole driver, EN high from the start, SAR switch tracking. The source holds the HD3
* bench's crests as DC points (a slow sine's crests, where its slope is zero): +0.15 V
* a side, antiphase (each output near 1.2 / 0.6 V) to 2 us, then -0.15 V from 2.2 us.
* Each device's VDS - Vdsat (magnitudes, BSIM4 operating point) in mV at 1.9 us (crest
* a) and 3.2 us (crest b), both sides: tail, pair, cascode, output PMOS, sink and sink
* cascode; min_margin_mv is the least of them (the plan: >= 50 mV at every corner).
.include benches/front.inc
VDD vdd 0 {vdd}
VEN en0 0 {vdd}
VTEST test0 0 0
VTRK trk0 0 {vdd}
VSP sp0 0 pwl(0 1.05 2u 1.05 2.2u 0.75)
VSN sn0 0 pwl(0 0.75 2u 0.75 2.2u 1.05)
.save v(outp) v(outn)
.save @m.xdut.xbias.xbc.xmtp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xbc.xmtp.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xbias.xbc.xmtn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xbc.xmtn.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xcore.xm1a.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xcore.xm1a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xdut.xcore.xm2a.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xcore.xm2a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xdut.xcore.xmc1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xcore.xmc1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xdut.xcore.xmc2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xcore.xmc2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xdut.xout.xmp1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xout.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xdut.xout.xmp2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xout.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xdut.xout.xmn1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xout.xmn1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xout.xmn2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xout.xmn2.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xout.xmnc1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xout.xmnc1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xdut.xout.xmnc2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xout.xmnc2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.control
tran 1n 3.2u
meas tran outp_a find v(outp) at=1.9u
meas tran outn_a find v(outn) at=1.9u
meas tran outp_b find v(outp) at=3.2u
meas tran outn_b find v(outn) at=3.2u
let mtp = 1000*(abs(@m.xdut.xbias.xbc.xmtp.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xbias.xbc.xmtp.msky130_fd_pr__nfet_01v8[vdsat]))
let mtn = 1000*(abs(@m.xdut.xbias.xbc.xmtn.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xbias.xbc.xmtn.msky130_fd_pr__nfet_01v8[vdsat]))
let m1p = 1000*(abs(@m.xdut.xcore.xm1a.msky130_fd_pr__nfet_01v8_lvt[vds])-abs(@m.xdut.xcore.xm1a.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let m1n = 1000*(abs(@m.xdut.xcore.xm2a.msky130_fd_pr__nfet_01v8_lvt[vds])-abs(@m.xdut.xcore.xm2a.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let mcp = 1000*(abs(@m.xdut.xcore.xmc1.msky130_fd_pr__nfet_01v8_lvt[vds])-abs(@m.xdut.xcore.xmc1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let mcn = 1000*(abs(@m.xdut.xcore.xmc2.msky130_fd_pr__nfet_01v8_lvt[vds])-abs(@m.xdut.xcore.xmc2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let mop = 1000*(abs(@m.xdut.xout.xmp1.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xdut.xout.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let mon = 1000*(abs(@m.xdut.xout.xmp2.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xdut.xout.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let msp = 1000*(abs(@m.xdut.xout.xmn1.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xout.xmn1.msky130_fd_pr__nfet_01v8[vdsat]))
let msn = 1000*(abs(@m.xdut.xout.xmn2.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xout.xmn2.msky130_fd_pr__nfet_01v8[vdsat]))
let mkp = 1000*(abs(@m.xdut.xout.xmnc1.msky130_fd_pr__nfet_01v8_lvt[vds])-abs(@m.xdut.xout.xmnc1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let mkn = 1000*(abs(@m.xdut.xout.xmnc2.msky130_fd_pr__nfet_01v8_lvt[vds])-abs(@m.xdut.xout.xmnc2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
meas tran tail_p_a_mv find mtp at=1.9u
meas tran tail_n_a_mv find mtn at=1.9u
meas tran pair_p_a_mv find m1p at=1.9u
meas tran pair_n_a_mv find m1n at=1.9u
meas tran casc_p_a_mv find mcp at=1.9u
meas tran casc_n_a_mv find mcn at=1.9u
meas tran pout_p_a_mv find mop at=1.9u
meas tran pout_n_a_mv find mon at=1.9u
meas tran sink_p_a_mv find msp at=1.9u
meas tran sink_n_a_mv find msn at=1.9u
meas tran skc_p_a_mv find mkp at=1.9u
meas tran skc_n_a_mv find mkn at=1.9u
meas tran tail_p_b_mv find mtp at=3.2u
meas tran tail_n_b_mv find mtn at=3.2u
meas tran pair_p_b_mv find m1p at=3.2u
meas tran pair_n_b_mv find m1n at=3.2u
meas tran casc_p_b_mv find mcp at=3.2u
meas tran casc_n_b_mv find mcn at=3.2u
meas tran pout_p_b_mv find mop at=3.2u
meas tran pout_n_b_mv find mon at=3.2u
meas tran sink_p_b_mv find msp at=3.2u
meas tran sink_n_b_mv find msn at=3.2u
meas tran skc_p_b_mv find mkp at=3.2u
meas tran skc_n_b_mv find mkn at=3.2u
let mm = tail_p_a_mv
if tail_n_a_mv < mm
  let mm = tail_n_a_mv
end
if pair_p_a_mv < mm
  let mm = pair_p_a_mv
end
if pair_n_a_mv < mm
  let mm = pair_n_a_mv
end
if casc_p_a_mv < mm
  let mm = casc_p_a_mv
end
if casc_n_a_mv < mm
  let mm = casc_n_a_mv
end
if pout_p_a_mv < mm
  let mm = pout_p_a_mv
end
if pout_n_a_mv < mm
  let mm = pout_n_a_mv
end
if sink_p_a_mv < mm
  let mm = sink_p_a_mv
end
if sink_n_a_mv < mm
  let mm = sink_n_a_mv
end
if skc_p_a_mv < mm
  let mm = skc_p_a_mv
end
if skc_n_a_mv < mm
  let mm = skc_n_a_mv
end
if tail_p_b_mv < mm
  let mm = tail_p_b_mv
end
if tail_n_b_mv < mm
  let mm = tail_n_b_mv
end
if pair_p_b_mv < mm
  let mm = pair_p_b_mv
end
if pair_n_b_mv < mm
  let mm = pair_n_b_mv
end
if casc_p_b_mv < mm
  let mm = casc_p_b_mv
end
if casc_n_b_mv < mm
  let mm = casc_n_b_mv
end
if pout_p_b_mv < mm
  let mm = pout_p_b_mv
end
if pout_n_b_mv < mm
  let mm = pout_n_b_mv
end
if sink_p_b_mv < mm
  let mm = sink_p_b_mv
end
if sink_n_b_mv < mm
  let mm = sink_n_b_mv
end
if skc_p_b_mv < mm
  let mm = skc_p_b_mv
end
if skc_n_b_mv < mm
  let mm = skc_n_b_mv
end
echo "min_margin_mv = $&mm"
.endc
.end

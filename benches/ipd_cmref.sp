alder-drive ipd_cmref: power-down supply current with CMSEL = 1, against CMSEL = 0
* The ipd deck's measure (benches/ipd.sp) on the trim search's front (benches/trim_front.inc:
* the whole driver, its sequencer's outputs static at their reset levels, SELN high and the
* others low, as the ipd deck's sequencer holds them in power-down; the Icarus model draws
* no current and can't be restarted within one run). EN low, TEST low, the clock low, the
* inputs at 0.9 V, VREF12 1.2 V; XSEQC, the routed sequencer's kit cells in reset on the
* same VDD, as in the ipd deck. Two transients in one run, the same devices: CMSEL = 1 at
* code 8, then CMSEL = 0 (the CMSEL source altered); mean of the VDD current over 2..3 us
* of each. Printed: ipd_ua (CMSEL = 1), ipd_cmsel0_ua and ipd_diff_na, their difference,
* and iref_na, iref_cmsel0_na, the current drawn from the VREF12 source (the strings off)
* (the plan, section 7.2; the design review, R28: CMSEL is gated by the enable, so the
* power-down state of the analog blocks does not depend on it). The CMSEL pin then moves
* only the input of its NOR3 (XNC1), whose output stays low behind off PMOS in series.
.include benches/trim_front.inc
.include spice/seq_cells.spice
.param cmsel=1 trim=8
VEN en0 0 0
XSEQC vdd 0 xdut.xseq.clkg test xdut.eni xdut.rdy seqc_seln seqc_selz seqc_selp seqc_selm
+ seqc_done alder_seq_cells
.save i(vdd) i(vref) v(xdut.eni) v(xdut.xcr.csi) v(xdut.vocmi)
.control
tran 5n 3u
meas tran iavg avg i(vdd) from=2u to=3u
meas tran csi_v avg v(xdut.xcr.csi) from=2u to=3u
meas tran vocmi_v avg v(xdut.vocmi) from=2u to=3u
meas tran irefa avg i(vref) from=2u to=3u
let iref = -irefa*1e9
echo "iref_na = $&iref"
let ipd = -iavg*1e6
echo "ipd_ua = $&ipd"
set ipd1 = "$&ipd"
alter vcmsel dc=0
tran 5n 3u
meas tran iavg0 avg i(vdd) from=2u to=3u
meas tran vocmi0_v avg v(xdut.vocmi) from=2u to=3u
meas tran irefa0 avg i(vref) from=2u to=3u
let iref0 = -irefa0*1e9
echo "iref_cmsel0_na = $&iref0"
let ipd0 = -iavg0*1e6
echo "ipd_cmsel0_ua = $&ipd0"
let dna = ( $ipd1 - ipd0 ) * 1e3
echo "ipd_diff_na = $&dna"
.endc
.end

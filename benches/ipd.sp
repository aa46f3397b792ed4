alder-drive ipd: power-down supply current
* The specification, section 5 (stretch): at most 1 uA at 125 C, fast corner. EN low,
* the bench clock still running (gated by EN ahead of the sequencer), TEST low. Mean of
* the VDD current over 2..3 us. The sequencer's selects come from its d_cosim model
* (spice/seq.spice), which draws no supply current; its leakage comes from XSEQC, the
* routed sequencer's kit cells at transistor level (spice/seq_cells.spice, from the
* stock OpenROAD flow's final netlist), powered from the same VDD source and held in
* reset as in power-down: its clock is the gated clock (CLK AND EN, low), EN the driver's
* buffered enable ENI and RDY the bias's flag, the nets of XDUT themselves, TEST low.
* Its outputs drive nothing: the selects that the analog blocks see are the model's.
.include benches/front.inc
.include spice/seq_cells.spice
VDD vdd 0 {vdd}
VEN en0 0 0
VTEST test0 0 0
VTRK trk0 0 0
VSP sp0 0 0.9
VSN sn0 0 0.9
XSEQC vdd 0 xdut.xseq.clkg test xdut.eni xdut.rdy seqc_seln seqc_selz seqc_selp seqc_selm
+ seqc_done alder_seq_cells
.save i(vdd) v(xdut.xseq.clkg) v(xdut.eni) v(xdut.rdy) v(seqc_seln) v(seqc_done)
.control
tran 5n 3u
meas tran iavg avg i(vdd) from=2u to=3u
meas tran clkg_v avg v(xdut.xseq.clkg) from=2u to=3u
meas tran eni_v avg v(xdut.eni) from=2u to=3u
meas tran rdy_v avg v(xdut.rdy) from=2u to=3u
meas tran seln_v avg v(seqc_seln) from=2u to=3u
meas tran done_v avg v(seqc_done) from=2u to=3u
let ipd = -iavg*1e6
echo "ipd_ua = $&ipd"
.endc
.end

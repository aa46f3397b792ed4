* startup bench circuit: two bias cells with their next stages' loads (bench side)
VDDA vdda 0 {vdd}
VDDB vddb 0 pwl(0 0 100u {vdd})
VHALF vhalf 0 {vdd/2}
VOCM vocm 0 0.9
VENA ena0 0 pwl(0 0 1u 0 1.001u {vdd})
RENA ena0 ena 200
XEA vdda 0 ena enai enab 0 gsia gsba enbuf
XBA vdda 0 spa sna vocm vcasa iboa ibca ipca rdya enai enab bias
VPRA pra 0 0.45
XRSPA pra spa 0 sky130_fd_pr__res_high_po_0p69 l=4
XRSNA pra sna 0 sky130_fd_pr__res_high_po_0p69 l=4
XDOA iboa iboa 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDCA ibca ibca 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCVA vcasa 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XEB vddb 0 vddb enbi enbb 0 gsib gsbb enbuf
XBB vddb 0 spb snb vocm vcasb ibob ibcb ipcb rdyb enbi enbb bias
VPRB prb 0 0.45
XRSPB prb spb 0 sky130_fd_pr__res_high_po_0p69 l=4
XRSNB prb snb 0 sky130_fd_pr__res_high_po_0p69 l=4
XDOB ibob ibob 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDCB ibcb ibcb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCVB vcasb 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

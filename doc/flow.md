# The sequencer's flow

    make flow              # python3 flow/run_flow.py; the signoff bench "flow"
    make seq-cells-spice   # spice/seq_cells.spice from the netlist of the last make flow

`flow/run_flow.py` takes `rtl/alder_seq.sv` through the stock OpenROAD flow scripts
(`$FLOW_HOME/Makefile`, platform sky130hd, `flow/config.mk`: CORNERS = slow fast with the
kit's ss_100C_1v60 and ff_n40C_1v95 Liberty, HOLD_SLACK_MARGIN 0.2 ns, a 50 x 50 um die,
one thread) from scratch into build/flow, with the constraints `flow/alder_seq.sdc`:
100 ns clock on clk, 5% derate (late 1.05, early 0.95), setup uncertainty 0.5 ns and hold
0.05 ns; TEST, EN and RDY are asynchronous and synchronised in the RTL (two flops for TEST,
the reset released through two flops), so their paths are false, with an input delay of 0
and 1 ns edges for sizing; the outputs must be valid 50 ns after the clock edge. It then
runs OpenSTA (in OpenROAD) on the routed 6_final.odb with the flow's extracted 6_final.spef
at the slow and at the fast corner, and prints `violations` (the detailed router's DRC
count from 5_2_route.log with 5_route_drc.rpt, plus check_antennas on the routed design)
and `slack_ns` (the worst setup or hold slack of both corners). It fails when a step or
report is missing, and when `spice/seq_cells.spice` no longer lists the routed netlist's
cell types and counts. About 75 s on one thread.

`python3 flow/run_flow.py`, 2026-12-23: violations = 0, slack_ns = 0.204 (hold at the fast
corner). The routed block holds 212 instances (15 dfrtp_1, the logic, port and hold
buffers, the clock tree, a tie cell, 16 taps and 130 fill cells). The kit's delay cells
whose hvt PMOS is 0.42/0.5 are kept out of hold repair: at ss, 125 C the kit's model of
that device leaks 0.64 uA, and three such hold buffers drew 1.9 uA of the driver's 2.0 uA
in power-down at ss_hot (model bench, 2026-12-22); without them, 0.118 uA there. With the
cells in `benches/ipd.sp`, held in reset from the driver's own gated clock, ENI and RDY,
the sequencer added 0.117 uA to ipd at ff_cold, 125 C (`signoff sim
signoff/alder_drive.toml ipd --corner ff_cold`, 2026-12-22, on the earlier netlist).

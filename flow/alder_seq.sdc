# alder_seq: timing constraints for the stock OpenROAD flow (sky130hd), read again by
# the final OpenSTA run at the slow (ss_100C_1v60) and fast (ff_n40C_1v95) corners.
# Units: ns, pF.

# CLK: the 10 MHz bench clock, gated by EN in a kit and2_1 ahead of this block.
create_clock -name clk -period 100 [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__and2_1 -pin X [get_ports clk]
# Setup: 0.5 ns for the bench clock's jitter. Hold: 0.05 ns; launch and capture are one
# edge, so jitter drops out and the tree's skew is timed from the routed clock net.
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# The plan's 5% derate: late paths 5% slower, early paths 5% faster, at both corners.
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# TEST, EN and RDY are asynchronous to CLK (the tester's pin, the enable, the bias's
# ready flag) and each is synchronised in the RTL: TEST by two flops, EN AND RDY as the
# reset that asserts at once and is released through two flops. No clock relation
# exists, so their paths are false; they still get an input delay of 0 and the
# bench's 1 ns edge so that the flow sizes their nets. The reset that the two flops
# release (rst_n) is a register output: its recovery and removal are timed.
set async_inputs [get_ports {test en rdy}]
set_input_delay 0 -clock clk $async_inputs
set_input_transition 1.0 $async_inputs
set_false_path -from $async_inputs

# Outputs: SELN SELZ SELP SELM drive the test switches' kit inverters, DONE the pin's
# kit buffer; each change stays for 64 clocks. Budget: valid 50 ns (half a period)
# after the clock edge, no hold requirement at the analog side.
set outs [get_ports {seln selz selp selm done}]
set_output_delay -max 50 -clock clk $outs
set_output_delay -min 0 -clock clk $outs
set_load 0.01 $outs

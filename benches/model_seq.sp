alder-drive model_seq: supply current of the sequencer's kit cells, enabled and in reset
* Run by model/bench.py (the command bench "model"), which puts the corner's header ahead
* of this text and writes, in place of $KIT_CELLS, a file of the kit's standard cells
* (sky130_fd_sc_hd.spice) that spice/seq_cells.spice uses.
* spice/seq_cells.spice is the sequencer's routed netlist at transistor level (kit cells of
* sky130_fd_sc_hd): .subckt alder_seq_cells VDD VSS clk test en rdy seln selz selp selm done.
* Two copies, each on its own supply, in one transient:
*   XON   enabled: the 10 MHz bench clock running (1 ns edges, 200 ohm), TEST low, EN and
*         RDY high, as the driver runs between the wake and the end of the track
*   XOFF  in reset: clock low, EN low, RDY low (the bias's RDY falls with EN), TEST low,
*         as the driver rests in power-down
* Each select output drives 20 fF (testmux's select wires) and DONE 20 fF. Mean supply
* current over 500..700 ns, two clock periods (the reset synchroniser released by then,
* the logic idling in NORMAL); 1 ns largest step (the clock's edges are breakpoints).
.include spice/seq_cells.spice
.include $KIT_CELLS
VON von 0 {vdd}
VOFF voff 0 {vdd}
VHI hi0 0 {vdd}
VLO lo0 0 0
VCLK clk0 0 pulse(0 {vdd} 5n 1n 1n 49n 100n)
RCLK clk0 clk 200
RTEST lo0 test 200
REN hi0 en 200
RRDY hi0 rdy 200
RCLK2 lo0 clk2 200
RLO2 lo0 lo2 200
XON von 0 clk test en rdy s1 s2 s3 s4 s5 alder_seq_cells
XOFF voff 0 clk2 lo2 lo2 lo2 t1 t2 t3 t4 t5 alder_seq_cells
C1 s1 0 20f
C2 s2 0 20f
C3 s3 0 20f
C4 s4 0 20f
C5 s5 0 20f
C6 t1 0 20f
C7 t2 0 20f
C8 t3 0 20f
C9 t4 0 20f
C10 t5 0 20f
.save i(von) i(voff) v(s1) v(s5)
.control
tran 1n 700n
meas tran ion avg i(von) from=500n to=700n
meas tran ioff avg i(voff) from=500n to=700n
meas tran seln_end find v(s1) at=700n
let iseq_on = -ion
let iseq_off = -ioff
echo "iseq_on_a = $&iseq_on"
echo "iseq_off_a = $&iseq_off"
echo "seq_seln_v = $&seln_end"
.endc
.end

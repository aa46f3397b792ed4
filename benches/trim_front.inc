* Bench front of the trim search (benches/trim.py): the whole driver as benches/front.inc
* drives it, with CMSEL = 1, the code from .param trim, VREF12 from .param vref and EN
* from the deck. TEST is low for the whole search, so the sequencer's outputs are static
* in normal mode (SELN high, the others low): here its Icarus model is replaced by static
* levels into its own kit cells (the clock gate and the five output buffers), which lets
* the search take a DC operating point of the driver; the operating-point deck and the
* transient decks then hold the same devices in the same order, so a mismatch sample
* draws the same devices in both.
.include spice/alder_drive.spice
.include benches/sarload.spice
.subckt seq VDD VSS CLK TEST EN RDY SELN SELZ SELP SELM DONE
XGCLK CLK EN VSS VSS VDD VDD CLKG sky130_fd_sc_hd__and2_1
XBN VDD VSS VSS VDD VDD SELN sky130_fd_sc_hd__buf_2
XBZ VSS VSS VSS VDD VDD SELZ sky130_fd_sc_hd__buf_2
XBP VSS VSS VSS VDD VDD SELP sky130_fd_sc_hd__buf_2
XBM VSS VSS VSS VDD VDD SELM sky130_fd_sc_hd__buf_2
XBD VSS VSS VSS VDD VDD DONE sky130_fd_sc_hd__buf_2
.ends seq
.param cmsel=1 trim=8 vref=1.2
VDD vdd 0 {vdd}
VOCM vocm 0 0.9
VREF vref0 0 {vref}
RREF vref0 vref12 10
VCLK clk0 0 0
RCLK clk0 clk 200
VTEST test0 0 0
RTEST test0 test 200
REN en0 en 200
VSP sp0 0 0.9
VSN sn0 0 0.9
RSP sp0 inp 200
RSN sn0 inn 200
VTRK trk0 0 {vdd}
RTRK trk0 trk 200
VGSEL gsel0 0 0
RGSEL gsel0 gsel 200
VCMSEL cmsel0 0 {vdd*cmsel}
RCMSEL cmsel0 cmsel 200
VTRIM0 trim00 0 {vdd*(floor(trim/1)-2*floor(trim/2))}
RTRIM0 trim00 trim0 200
VTRIM1 trim10 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
RTRIM1 trim10 trim1 200
VTRIM2 trim20 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
RTRIM2 trim20 trim2 200
VTRIM3 trim30 0 {vdd*(floor(trim/8)-2*floor(trim/16))}
RTRIM3 trim30 trim3 200
XDUT vdd 0 inp inn outp outn vocm en test clk vref12 done gsel cmsel trim0 trim1 trim2 trim3
+ alder_drive
VDDL vddl 0 {vdd}
XLOAD vddl 0 outp outn trk cp cn sarload

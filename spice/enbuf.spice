* enbuf: enable buffers of alder-drive (the plan, section 2). Kit inverters from EN:
* ENB = NOT EN, ENI = EN buffered. inv_2 then inv_4: about 1 pF of power-down switch
* gates and wiring is driven with edges of a few ns.
* GSEL, the range pin (static): GSB = NOT GSEL, GSI = GSEL buffered, for fbnet's and
* testmux's range selects; a CMOS input, no current at either level.
.subckt enbuf VDD VSS EN ENI ENB GSEL GSI GSB
XI1 EN VSS VSS VDD VDD ENB sky130_fd_sc_hd__inv_2
XI2 ENB VSS VSS VDD VDD ENI sky130_fd_sc_hd__inv_4
XG1 GSEL VSS VSS VDD VDD GSB sky130_fd_sc_hd__inv_1
XG2 GSB VSS VSS VDD VDD GSI sky130_fd_sc_hd__inv_1
.ends enbuf

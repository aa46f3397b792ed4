* sarload: the SAR's sampling switch and capacitor, bench side (the plan, section 4,
* "Load everywhere"). A transmission gate of kit lvt MOS (a regular NMOS is off at
* 0.9 V and 1.62 V, ss_cold), NMOS 40/0.15 and PMOS 80/0.35: Ron at ss, 1.62 V, -40 C is
* 43 / 283 / 94 ohm at 0.6 / 0.9 / 1.2 V (<= 300 ohm; ngspice op, 2026-12-22), so the track
* phase adds a 0.6 ns pole. Driven by kit inverters (inv_4, about 0.3 pF of gates) from the
* bench clock TRK (high = track), into 2 pF cap_mim_m3_1 per side. The switch's charge
* injection after it opens is the SAR's own pedestal: main prints it apart (review R13).
.subckt sarload VDD VSS OUTP OUTN TRK CP CN
XI1 TRK VSS VSS VDD VDD TRKB sky130_fd_sc_hd__inv_4
XI2 TRKB VSS VSS VDD VDD TRKI sky130_fd_sc_hd__inv_4
XN1 OUTP TRKI CP VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=5.8 as=5.8 pd=43 ps=43
XP1 OUTP TRKB CP VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad=11.6 as=11.6 pd=84 ps=84
XN2 OUTN TRKI CN VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=5.8 as=5.8 pd=43 ps=43
XP2 OUTN TRKB CN VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad=11.6 as=11.6 pd=84 ps=84
* 2 pF each: cap_mim_m3_1 31 x 31 um (2.03 fF/um2 with its perimeter, measured tt)
XC1 CP VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XC2 CN VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31
.ends sarload

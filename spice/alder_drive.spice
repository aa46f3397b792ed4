* alder_drive: top cell of the alder-drive ADC driver. It only wires the leaf cells
* (one a file in spice/) and carries one <cell>_wires instance of estimated wire loads
* per leaf (the plan, section 2): capacitance on each port from the floorplan's wire
* lengths at about 0.1 fF/um. A drawn cell loses its _wires instance.
* The sequencer (rtl/alder_seq.sv) runs through d_cosim in spice/seq.spice; decks
* .include this file and spice/seq.spice.
* Mode pins (the plan, section 7), static CMOS inputs: GSEL (1: the gain-1 range), CMSEL
* (1: the output CM from the on-chip reference cmref in place of the VOCM pin) and
* TRIM0..TRIM3 (the reference's trim code, TRIM3 the most significant bit).
.subckt alder_drive VDD VSS INP INN OUTP OUTN VOCM EN TEST CLK VREF12 DONE GSEL CMSEL
+ TRIM0 TRIM1 TRIM2 TRIM3
XENB VDD VSS EN ENI ENB GSEL GSI GSB enbuf
XBIAS VDD VSS SP SN VOCMI VCAS IBO IBC IPC RDY ENI ENB bias
XCORE VDD VSS VGP VGN XP XN OUTP OUTN SP SN CMI VCAS ENB core
XOUT VDD VSS XP XN OUTP OUTN IBO ENI ENB outstage
XCM VDD VSS OUTP OUTN VOCMI CMI IBC IPC RDY ENI ENB VCMS cmfb
* the CM reference of cmfb and bias: the VOCM pin (CMSEL = 0) or the trimmed tap
XCR VDD VSS VREF12 VOCM TRIM0 TRIM1 TRIM2 TRIM3 CMSEL ENI ENB VOCMI cmref
XFB VDD VSS INP INN RIP RIN RIP1 RIN1 VGP VGN OUTP OUTN GSI GSB VCMS fbnet
XMUX VDD VSS VREF12 RIP RIN RIP1 RIN1 VGP VGN SELN SELZ SELP SELM GSI GSB testmux
XSEQ VDD VSS CLK TEST ENI RDY SELN SELZ SELP SELM DONE seq
* estimated wire loads (lengths in um from the floorplan, 0.1 fF/um)
XWOUT VSS XP XN OUTP OUTN IBO ENI ENB outstage_wires
XWCM VSS OUTP OUTN CMI IBC IPC RDY ENI ENB cmfb_wires
XWBIAS VSS SP SN VOCMI VCAS IBO IBC IPC RDY bias_wires
XWFB VSS INP INN RIP RIN RIP1 RIN1 VGP VGN VCMS fbnet_wires
XWMUX VSS VREF12 RIP RIN SELN SELZ SELP SELM testmux_wires
XWENB VSS EN ENI ENB GSEL GSI GSB enbuf_wires
XWCR VSS VOCM VOCMI TRIM0 TRIM1 TRIM2 TRIM3 CMSEL cmref_wires
.ends alder_drive

* outstage: XP/XN 50 um to the output PMOS, outputs 100 um to the pins, bias lines 150 um
.subckt outstage_wires VSS XP XN OUTP OUTN IBO ENI ENB
C1 XP VSS 5f
C2 XN VSS 5f
C3 OUTP VSS 10f
C4 OUTN VSS 10f
C5 IBO VSS 15f
C6 ENI VSS 15f
C7 ENB VSS 15f
.ends outstage_wires
* cmfb: sense taps 100 um a side, CMI run 120 um, IBC and IPC 150 um, RDY 100 um (its
* branch from bias's RDY run), enables 150 um
.subckt cmfb_wires VSS OUTP OUTN CMI IBC IPC RDY ENI ENB
C1 OUTP VSS 10f
C2 OUTN VSS 10f
C3 CMI VSS 12f
C4 IBC VSS 15f
C5 IPC VSS 15f
C6 RDY VSS 10f
C7 ENI VSS 15f
C8 ENB VSS 15f
.ends cmfb_wires
* bias: tail lines 150 um, VOCMI 150 um (from cmref), VCAS 150 um, IBO/IBC/IPC
* 200 um, RDY 200 um
.subckt bias_wires VSS SP SN VOCMI VCAS IBO IBC IPC RDY
C1 SP VSS 15f
C2 SN VSS 15f
C3 VOCMI VSS 15f
C4 VCAS VSS 15f
C5 IBO VSS 20f
C6 IBC VSS 20f
C7 IPC VSS 20f
C8 RDY VSS 20f
.ends bias_wires
* fbnet: inputs 150 um to the pins, RIP/RIN and RIP1/RIN1 50 um, summing nodes 60 um,
* VCM 100 um (cmfb's sense midpoint to Cf1's hold switches)
.subckt fbnet_wires VSS INP INN RIP RIN RIP1 RIN1 VGP VGN VCM
C1 INP VSS 15f
C2 INN VSS 15f
C3 RIP VSS 5f
C4 RIN VSS 5f
C8 RIP1 VSS 5f
C9 RIN1 VSS 5f
C5 VGP VSS 6f
C6 VGN VSS 6f
C10 VCM VSS 10f
.ends fbnet_wires
* testmux: VREF12 300 um from its pin, selects 200 um from the sequencer
.subckt testmux_wires VSS VREF12 RIP RIN SELN SELZ SELP SELM
C1 VREF12 VSS 30f
C2 RIP VSS 5f
C3 RIN VSS 5f
C4 SELN VSS 20f
C5 SELZ VSS 20f
C6 SELP VSS 20f
C7 SELM VSS 20f
.ends testmux_wires
* enbuf: EN 200 um from its pin; GSEL 200 um from its pin, GSI and GSB 200 um to fbnet
* and testmux
.subckt enbuf_wires VSS EN ENI ENB GSEL GSI GSB
C1 EN VSS 20f
C2 ENI VSS 10f
C3 ENB VSS 10f
C4 GSEL VSS 20f
C5 GSI VSS 20f
C6 GSB VSS 20f
.ends enbuf_wires
* cmref: VOCM 100 um from its pin, VOCMI 150 um to cmfb (bias's run is in bias_wires),
* TRIM0..TRIM3 and CMSEL 200 um from their pins (VREF12's branch and the enables are short
* runs inside the cell's own edge)
.subckt cmref_wires VSS VOCM VOCMI TRIM0 TRIM1 TRIM2 TRIM3 CMSEL
C1 VOCM VSS 10f
C2 VOCMI VSS 15f
C3 TRIM0 VSS 20f
C4 TRIM1 VSS 20f
C5 TRIM2 VSS 20f
C6 TRIM3 VSS 20f
C7 CMSEL VSS 20f
.ends cmref_wires

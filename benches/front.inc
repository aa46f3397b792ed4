* Bench front shared by the driver's decks (bench side only): supply, references,
* clock, enable and TEST from the bench through 200 ohm with 1 ns edges, the 400 ohm
* differential source (200 ohm a side, see each deck's VSP/VSN), and the SAR load.
.include spice/alder_drive.spice
.include spice/seq.spice
.include benches/sarload.spice
VOCM vocm 0 0.9
VREF vref0 0 1.2
RREF vref0 vref12 10
VCLK clk0 0 pulse(0 {vdd} 5n 1n 1n 49n 100n)
RCLK clk0 clk 200
RTEST test0 test 200
REN en0 en 200
RSP sp0 inp 200
RSN sn0 inn 200
RTRK trk0 trk 200
* Mode pins through 200 ohm: GSEL = gsel, CMSEL = cmsel (0 or 1), TRIM[3:0] = trim
* (0..15). The specification's benches keep gain 2 and the VOCM pin (gsel = 0, cmsel = 0,
* code 8); a deck of a mode sets its own .param after this file's.
.param gsel=0 cmsel=0 trim=8
VGSEL gsel0 0 {vdd*gsel}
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
VHALF vhalf 0 {vdd/2}
XLOAD vddl 0 outp outn trk cp cn sarload

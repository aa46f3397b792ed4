# Crossings

The specification's ranges crossed outside the locked corners (the specification, section
8; the plan, section 4 "Corners"): each block's shortest bench and the whole driver at five
crossings, every cell as its schematic with estimated wire loads, judged against the
specification's limits (sweeps/crossings.toml), and the two modes' own rows (the gain-1
loop, settling and HD3; the trim search of the CM reference). Run: `signoff run
sweeps/crossings.toml --out build/signoff/crossings` (`make crossings`), 2026-12-23, on
the circuit with the gain-1 range (Rin1, S_1, Cf1 14 x 14 held at cmfb's sense midpoint in
gain 2), Rin and Rin1 at four times the unit area, Cf 20 x 20, cmfb's 3/2 mirror load, the
CM reference cmref with its step arrays and NOR3 gating, and the shorter benches of CI.
Verdict SIGNOFF FAIL, for one cause: the sweep's own hd3 post still read 4 periods of a
deck that now writes 2 ("record spans 2.0000 periods, fewer than 4"), so hd3 was not
measured. With the post mended (one period, as signoff/alder_drive.toml), the hd3 bench
alone at the five crossings (`signoff sim sweeps/crossings.toml hd3`, 2026-12-23) met
the row: -72.096 dBc at ff_hot_lv at worst; its line below is from that run, the others
from the sweep. The whole sweep was not re-run after the mend. Earlier runs are in the git
history of this file.

| crossing | process | supply | temperature | res and cap |
|---|---|---|---|---|
| ff_hot_lv | ff | 1.62 V | 125 C | low |
| tt_res_low | tt | 1.8 V | 27 C | low |
| tt_res_high | tt | 1.8 V | 27 C | high |
| ss_cold_res_low | ss | 1.62 V | -40 C | low |
| ff_cold_res_high | ff | 1.98 V | -40 C | high |

Worst over the five crossings (signoff's table of that run):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain | at least 1.92, at most 2.08 | 1.9501 | V/V | ff_hot_lv | 1.9501 | 2.0111 | met on the schematic |
| settle | at most 150 | 84.601 | ns | tt_res_high | 36.123 | 84.601 | met on the schematic |
| hd3 | at most -63 | -72.096 | dBc | ff_hot_lv | -89.649 | -72.096 | met on the schematic (the hd3 bench alone) |
| wake | at most 1000 | 311.84 | ns | ff_cold_res_high | 108.64 | 311.84 | met on the schematic |
| selftest_gain | at most 2 | 0.52391 | % | tt_res_low | 0.31125 | 0.52391 | met on the schematic |
| selftest_zero | at most 10 | 2.6907e-05 | mV | ff_hot_lv | 7.4286e-08 | 2.6907e-05 | met on the schematic |
| main | at most 4 | 2.5147 | % | ff_hot_lv | 0.3049 | 2.5147 | met on the schematic |
| pm_dm | at least 60 | 68.723 | deg | tt_res_low | 68.723 | 79.308 | met on the schematic |
| pm_cm | at least 60 | 61.08 | deg | ff_hot_lv | 61.08 | 69.26 | met on the schematic |
| pm_bias | at least 60 | 81.06 | deg | ss_cold_res_low | 81.06 | 84.003 | met on the schematic |
| startup | at most 500 | 150.87 | ns | ff_hot_lv | 84.152 | 150.87 | met on the schematic |
| no_zero_state | at most 10 | 2.4479 | mV | ff_hot_lv | 0.7548 | 2.4479 | met on the schematic |
| zero_state_release | at most 10 | 2.4372 | mV | ff_hot_lv | 0.7145 | 2.4372 | met on the schematic |
| headroom | at least 50 | 91.77 | mV | ff_hot_lv | 91.77 | 169.31 | met on the schematic |
| pm_dm_g1 | at least 60 | 60.096 | deg | tt_res_low | 60.096 | 69.838 | met on the schematic |
| settle_g1 | at most 150 | 96.842 | ns | tt_res_high | 51.744 | 96.842 | met on the schematic |
| hd3_g1 | at most -63 | -75.387 | dBc | ff_hot_lv | -91.91 | -75.387 | met on the schematic |
| cm_trim_err | at most 3 | 1.853 | mV | tt_res_low | 1.243 | 1.853 | met on the schematic |

Least margins in this run: pm_dm_g1 60.1 deg at tt_res_low (met by a hair: Cf1 and
Rf Cf are low with the caps while C_sum, mostly gates, is not), pm_cm 61.1 deg at
ff_hot_lv, HD3 -72.1 dBc (gain 2) and -75.4 dBc (gain 1) at ff_hot_lv against -63, main
2.51% at ff_hot_lv, headroom 91.8 mV at ff_hot_lv, trim residual 1.85 mV at tt_res_low
against 3.

Cases that stopped a block or missed a row at a crossing in earlier runs, and what was
done (doc/failures.md):
- ff_hot_lv, before the repair: output CM 29 mV high (an lvt power-down switch leaking
  0.44 uA into the CM loop's high-impedance node, the error pair's tail in triode); hd3
  -51.4 dBc (the output PMOS at the top crest). Mended in cmfb and outstage; with the
  160/1 output PMOS hd3 there was -66.6 dBc, which met the locked -63 but not the plan's
  -70 bar; the 320/1 output PMOS (half the density) gives -73.2 dBc in this sweep
  (design failures, 30). The hd3 row holds it in this sweep.
- ss_cold_res_low, first run of this sweep: the cascode 25 mV above Vdsat (headroom row
  missed) with RM of 6 units; mended with 5 units (67.7 mV). With the 320/1 output PMOS
  VSG is lower and RM is 6 units again: 91.4 mV at the least (ff_hot_lv). The headroom row
  holds the case here and in signoff/headroom.toml at the four corners.
- pm_cm was thinnest at ss_cold_res_low (60.9 deg, met by a hair): the sense CS against
  the error pair's input capacitance; CS 14 x 14 gives 64.2 deg there (design failures,
  33). The least is now 64.0 deg at ff_hot_lv.
- ff_hot_lv, with the 320/1 output PMOS: the output CM sat 7.2 mV low (loops' cm_err_mv
  -7.25 mV; no_zero_state 7.27 and zero_state_release 7.25 mV against the project's 10 mV
  rows). The lower VSG lowered I_R and the injection that the loop needs (19.7 uA), and EO
  settled away from the error amplifier's mirror balance (35 uA). Mended with the mirror
  load at 1.5/1 (balance about 23 uA): 1.5 mV (design failures, 33). The zero-state rows
  hold the case in this sweep and at the four corners.

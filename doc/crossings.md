# Crossings

The specification's ranges crossed outside the locked corners (the specification, section
8; the plan, section 4 "Corners"): each block's shortest bench and the whole driver at five
crossings, every cell as its schematic with estimated wire loads, judged against the
specification's limits (sweeps/crossings.toml). Run: `signoff run sweeps/crossings.toml --out build/signoff/crossings`
(`make crossings`), 2026-12-22, on the circuit with the 320/1 output PMOS and cmfb's
error-amplifier tail at 12/1, mirror load 1.5/1 and sense CS 14 x 14; verdict SIGNOFF PASS.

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
| gain | at least 1.92, at most 2.08 | 1.9739 | V/V | ff_hot_lv | 1.9739 | 2.0097 | met on the schematic |
| settle | at most 150 | 70.892 | ns | tt_res_high | 31.372 | 70.892 | met on the schematic |
| hd3 | at most -63 | -73.168 | dBc | ff_hot_lv | -97.83 | -73.168 | met on the schematic |
| wake | at most 1000 | 175.43 | ns | ss_cold_res_low | 111.97 | 175.43 | met on the schematic |
| selftest_gain | at most 2 | 0.48939 | % | tt_res_high | 0.046848 | 0.48939 | met on the schematic |
| selftest_zero | at most 10 | 4.723e-05 | mV | ff_hot_lv | 5.1785e-10 | 4.723e-05 | met on the schematic |
| main | at most 4 | 1.3219 | % | ff_hot_lv | 0.12376 | 1.3219 | met on the schematic |
| pm_dm | at least 60 | 66.074 | deg | tt_res_low | 66.074 | 79.038 | met on the schematic |
| pm_cm | at least 60 | 63.963 | deg | ff_hot_lv | 63.963 | 70.382 | met on the schematic |
| pm_bias | at least 60 | 83.841 | deg | ss_cold_res_low | 83.841 | 86.196 | met on the schematic |
| startup | at most 500 | 163.59 | ns | tt_res_high | 59.521 | 163.59 | met on the schematic |
| no_zero_state | at most 10 | 1.5407 | mV | ff_hot_lv | 0.5664 | 1.5407 | met on the schematic |
| zero_state_release | at most 10 | 1.5253 | mV | ff_hot_lv | 0.5677 | 1.5253 | met on the schematic |
| headroom | at least 50 | 91.371 | mV | ff_hot_lv | 91.371 | 169.4 | met on the schematic |

Cases that stopped a block or missed a row at a crossing, and what was done (doc/failures.md):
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

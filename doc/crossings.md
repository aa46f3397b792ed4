# Crossings

The specification's ranges crossed outside the locked corners (the specification, section
8; the plan, section 4 "Corners"): each block's shortest bench and the whole driver at five
crossings, every cell as its schematic with estimated wire loads, judged against the
specification's limits (sweeps/crossings.toml). Run: `signoff run sweeps/crossings.toml --out build/signoff/crossings`
(`make crossings`), 2026-12-22, on the circuit with the 320/1 output PMOS and cmfb's
error-amplifier tail at 12/1; verdict SIGNOFF PASS.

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
| settle | at most 150 | 71.715 | ns | tt_res_high | 25.445 | 71.715 | met on the schematic |
| hd3 | at most -63 | -73.581 | dBc | ff_hot_lv | -97.819 | -73.581 | met on the schematic |
| wake | at most 1000 | 172.48 | ns | tt_res_high | 111.5 | 172.48 | met on the schematic |
| selftest_gain | at most 2 | 0.48993 | % | tt_res_high | 0.04773 | 0.48993 | met on the schematic |
| selftest_zero | at most 10 | 5.3215e-05 | mV | ff_hot_lv | 6.6742e-11 | 5.3215e-05 | met on the schematic |
| main | at most 4 | 1.3113 | % | ff_hot_lv | 0.12708 | 1.3113 | met on the schematic |
| pm_dm | at least 60 | 67.699 | deg | tt_res_low | 67.699 | 81 | met on the schematic |
| pm_cm | at least 60 | 60.876 | deg | ss_cold_res_low | 60.876 | 67.315 | met on the schematic |
| pm_bias | at least 60 | 83.864 | deg | ss_cold_res_low | 83.864 | 86.198 | met on the schematic |
| startup | at most 500 | 163.59 | ns | tt_res_high | 59.521 | 163.59 | met on the schematic |
| no_zero_state | at most 10 | 7.2662 | mV | ff_hot_lv | 0.0283 | 7.2662 | met on the schematic |
| zero_state_release | at most 10 | 7.2466 | mV | ff_hot_lv | 0.0291 | 7.2466 | met on the schematic |
| headroom | at least 50 | 85.65 | mV | ff_hot_lv | 85.65 | 169.38 | met on the schematic |

Cases that stopped a block or missed a row at a crossing, and what was done (doc/failures.md):
- ff_hot_lv, before the repair: output CM 29 mV high (an lvt power-down switch leaking
  0.44 uA into the CM loop's high-impedance node, the error pair's tail in triode); hd3
  -51.4 dBc (the output PMOS at the top crest). Mended in cmfb and outstage; with the
  160/1 output PMOS hd3 there was -66.6 dBc, which met the locked -63 but not the plan's
  -70 bar; the 320/1 output PMOS (half the density) gives -73.6 dBc (design failures, 24).
  The hd3 row holds it in this sweep.
- ss_cold_res_low, first run of this sweep: the cascode 25 mV above Vdsat (headroom row
  missed) with RM of 6 units; mended with 5 units (67.7 mV). With the 320/1 output PMOS
  VSG is lower and RM is 6 units again: 85.7 mV at the least (ff_hot_lv). The headroom row
  holds the case here and in signoff/headroom.toml at the four corners.
- pm_cm is thinnest at ss_cold_res_low (60.9 deg): met, with less margin than at the
  locked corners (62.9 deg and up).
- ff_hot_lv: the output CM sits 7.2 mV low (loops' cm_err_mv -7.25 mV; no_zero_state 7.27
  and zero_state_release 7.25 mV against the project's 10 mV rows; 2.8 mV with the 160/1
  PMOS). The lower VSG lowers I_R and the injector's current, and EO settles away from the
  error amplifier's balance point, whose gain is lowest at 125 C. Met, with 27% margin;
  an open finding in the design review table.

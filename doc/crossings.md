# Crossings

The specification's ranges crossed outside the locked corners (the specification, section
8; the plan, section 4 "Corners"): each block's shortest bench and the whole driver at five
crossings, every cell as its schematic with estimated wire loads, judged against the
specification's limits (sweeps/crossings.toml). Run: `signoff run sweeps/crossings.toml -j 4`
(`make crossings`), 2026-12-22; verdict SIGNOFF PASS. The run was made before cmfb's
error-amplifier tail and diode went from 6/1 to 12/1 (same current); not rerun since.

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
| gain | at least 1.92, at most 2.08 | 1.9728 | V/V | ff_hot_lv | 1.9728 | 2.008 | met on the schematic |
| settle | at most 150 | 70.328 | ns | tt_res_high | 28.714 | 70.328 | met on the schematic |
| hd3 | at most -63 | -66.567 | dBc | ff_hot_lv | -96.682 | -66.567 | met on the schematic |
| wake | at most 1000 | 199.58 | ns | tt_res_high | 130.24 | 199.58 | met on the schematic |
| selftest_gain | at most 2 | 0.48946 | % | tt_res_high | 0.047279 | 0.48946 | met on the schematic |
| selftest_zero | at most 10 | 4.8535e-05 | mV | ff_hot_lv | 2.7764e-10 | 4.8535e-05 | met on the schematic |
| main | at most 4 | 1.3912 | % | ff_hot_lv | 0.20256 | 1.3912 | met on the schematic |
| pm_dm | at least 60 | 69.817 | deg | tt_res_low | 69.817 | 82.148 | met on the schematic |
| pm_cm | at least 60 | 60.936 | deg | ss_cold_res_low | 60.936 | 67.684 | met on the schematic |
| pm_bias | at least 60 | 77.542 | deg | ss_cold_res_low | 77.542 | 82.501 | met on the schematic |
| startup | at most 500 | 109.85 | ns | ff_hot_lv | 67.798 | 109.85 | met on the schematic |
| no_zero_state | at most 10 | 2.8302 | mV | ff_hot_lv | 0.0245 | 2.8302 | met on the schematic |
| zero_state_release | at most 10 | 2.7815 | mV | ff_hot_lv | 0.0207 | 2.7815 | met on the schematic |
| headroom | at least 50 | 67.716 | mV | ss_cold_res_low | 67.716 | 177.49 | met on the schematic |

Cases that stopped a block or missed a row at a crossing, and what was done (doc/failures.md):
- ff_hot_lv, before the repair: output CM 29 mV high (an lvt power-down switch leaking
  0.44 uA into the CM loop's high-impedance node, the error pair's tail in triode); hd3
  -51.4 dBc (the output PMOS at the top crest). Mended in cmfb and outstage; hd3 there is
  now -66.6 dBc: the locked -63 is met, the plan's -70 bar is not (signoff/pending,
  hd3_crossing). The hd3 row also holds it in this sweep. After this sweep the output
  PMOS went from 160/1 to 320/1 (half the current density, less Vdsat at the 1.2 V crest):
  -73.6 dBc there (`signoff sim sweeps/crossings.toml hd3 --corner ff_hot_lv`,
  2026-12-22), the headroom row 85.6 mV there and 118.6 mV at ss_cold_res_low, and
  zero_state_release 7.2 mV there (same command, benches headroom and zerostate); the
  whole sweep has not been rerun since.
- ss_cold_res_low, first run of this sweep: the cascode 25 mV above Vdsat (headroom row
  missed) with RM of 6 units; mended with 5 units (67.7 mV). The headroom row holds the
  case here and in signoff/headroom.toml at the four corners.
- pm_cm is thinnest at ss_cold_res_low (60.9 deg): met, with less margin than at the
  locked corners (63.3 deg and up).

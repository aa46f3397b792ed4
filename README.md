# alder-drive

A fully differential, gain-of-2 ADC driver IP for the 10-bit, 1 MS/s telemetry SAR of a
power-management chip, on the SKY130 1.8 V devices (sky130A under `$PDK_ROOT`). It settles
a 1.0 V differential output step to 0.1% in 150 ns, wakes from power-down in 1 us so it can
be duty-cycled between conversions, and tests itself on a TEST pin: a sequencer selects a
shorted input, then +-0.25 V differential from a res_high_po divider of a 1.2 V bench
reference, 64 clocks each, and raises DONE. Supply 1.62..1.98 V, -40..125 C, input and
output common mode 0.9 V.

The defining technique: common-mode correction injected at the midpoint of the gain
stage's split source degeneration (cmfb's PMOS injector into CMI), with the tails set by a
replica servo so that the load drop tracks the output PMOS's VSG over the corners.

```
          400 ohm diff source (bench)        VOCM (bench)   VREF12 (bench)  CLK, TEST (bench)
INP --Rin--o--S_n--+-- VGP                      |               |              |
INN --Rin--o--S_n--+-- VGN                  [cmfb]          [testmux]-----[seq] (SystemVerilog, d_cosim)
                   |                            | MINJ            | taps + switches into VGP/VGN
            [core] pair+cascodes+RL+RS/2|RS/2   |                 |
   VGP,VGN -> XP,XN (first-stage drains)  <-- CMI (degeneration midpoint) <-- injected current
            [outstage] PMOS CS + cascoded NMOS sinks: XP->OUTP, XN->OUTN
   OUTP --Rf--> VGN     OUTN --Rf--> VGP      Miller: OUTP--CC--RZ--XP, OUTN--CC--RZ--XN
   [bias] beta-multiplier + start-up, tail replica servo, VCAS from a replica of the
          pair's source, IBO, IBC, IPC (wake precharge), RDY
   [cmfb] error amplifier, injector MINJ, series RC, wake precharge of MINJ's gate after RDY
   [enbuf] EN -> ENI/ENB for every power-down switch (kit inverters)
```

Signal switches are PMOS-led (S_n and the test switches pfet_01v8_lvt 52/0.35, the replica
RSW 26/0.35); each summing node carries S_n, RSW and one test switch, and SHORT takes both
summing nodes from one 0.900 V node.

Files: `spice/` one leaf cell a file (core, outstage, cmfb, bias, fbnet, testmux, enbuf),
the top `spice/alder_drive.spice` (wiring and estimated wire loads of the cells not drawn)
and `spice/seq.spice` (the sequencer `rtl/alder_seq.sv` in ngspice through d_cosim/Icarus);
`layout/core.py` the drawn gain-stage core (gdstk; `make layout` writes
build/layout/core.gds, `make layout-png` the picture doc/core_layout.png); `benches/` plain
ngspice decks; `tools/` the settling and FFT measurements, the wrdata reader, the mismatch
table and the gm/ID table generator (`doc/gmid/`, generated); `tests/` pytest cases, the
sequencer's Icarus bench and the planted faults (`tests/faults/`); `signoff/` the sign-off
configurations (alder_drive: every row, with the core extracted; core: the drawn core's
DRC, LVS and its own row; headroom: the stacked devices' margins on the schematic), the
locked limits' copy and `signoff/pending`; `sweeps/` the crossings and the mismatch run,
outside CI; `doc/` failure notes, the design review table (`doc/design_review.rst`), the
crossings and mismatch records and the layout picture.

The model (`model/alder_model.py`, numpy) gives gain from the loop gain, 0.1% settling from
the closed loop of the measured crossover and phase margin with the feedback network's
doublet and Rf Cf, plus slew, offset, noise (an estimate from .noise), SNR into the SAR and
the duty-cycled average current; its command bench `model/bench.py` (bench "model") runs
the loops, settle, idd and ipd decks, benches/model_op.sp and benches/model_seq.sp (the
sequencer's kit cells, spice/seq_cells.spice) at each corner and prints agree_pct against
the transistors' settling. `make model-tt` runs it at typical; `make model-records` writes
doc/model_records.md (SNR and SNDR over the input range, average current against the
conversion rate, four corners; mk/model.mk), outside CI.

## Tools the project needs

ngspice (with XSPICE d_cosim), Icarus Verilog, yosys, Magic, netgen and KLayout (the
sign-off's DRC and LVS of the drawn core), Python 3 with numpy, pytest and gdstk, the
SKY130 kit under `$PDK_ROOT`, and the machine's sign-off command `signoff`. `signoff run`'s
last line is its verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means all that
failed is listed in `signoff/pending`; SIGNOFF FAIL means something failed that is not.

## The two commands

    make run     # the main bench (whole driver, duty-cycled conversion) at typical, with its figures
    make test    # pytest cases, the sequencer's Icarus bench, `signoff run` on each
                 # configuration in signoff/, and signoff/pending

`bash .ci/run` installs the Python packages and calls `make test`.

## Results

Made by `make signoff` (`signoff run` on signoff/alder_drive.toml, signoff/headroom.toml and
signoff/core.toml) on 2026-12-22; `bash .ci/run` in a fresh clone of the same circuit ran the
same runs with the same figures. In signoff/alder_drive.toml the
gain-stage core runs from its drawn layout, extracted by Magic (capacitance only: 295 fF of
wiring); every other cell is its schematic with estimated wire loads, which is why signoff
labels the rows "on the schematic". Corners: tt 1.8 V 27 C; ss_hot 1.62 V 125 C res/cap
high; ff_cold 1.98 V -40 C res/cap low; ss_cold 1.62 V -40 C res/cap high. Verdicts:
alder_drive SIGNOFF OPEN (every failing item is in signoff/pending: the model, the
sequencer's bench and flow; its planted circuit fault caught), headroom SIGNOFF PASS, core SIGNOFF PASS (zero Magic and
KLayout DRC errors, LVS match, its planted layout fault caught).

| row | limit | tt | ss_hot | ff_cold | ss_cold | state |
|---|---|---|---|---|---|---|
| gain (core extracted) | 1.92..2.08 V/V | 2.001 | 1.998 | 1.998 | 2.011 | met |
| settle (core extracted) | <= 150 ns | 46.1 | 77.6 | 28.9 | 66.6 | met |
| hd3 (core extracted) | <= -63 dBc | -90.7 | -77.9 | -95.9 | -84.1 | met |
| hd3_stretch | <= -70 dBc | -90.7 | -77.9 | -95.9 | -84.1 | met |
| wake | <= 1000 ns | 141.8 | 235.7 | 118.6 | 252.9 | met |
| idd | <= 1.2 mA (tt) | 0.708 | - | - | - | met |
| offset (sigma, 20 seeded samples, tt) | <= 3 mV | 2.04 | - | - | - | met |
| selftest_gain | <= 2 % | 0.30 | 0.66 | 0.08 | 0.69 | met |
| selftest_zero | <= 10 mV | 2e-9 | 5e-7 | 6e-9 | 9e-10 | met |
| main_tt, main | <= 4 % | 0.028 | 0.124 | 0.057 | 0.514 | met |
| pm_dm | >= 60 deg | 72.4 | 77.9 | 67.1 | 82.6 | met |
| pm_cm | >= 60 deg | 67.9 | 68.3 | 66.0 | 70.3 | met |
| pm_bias | >= 60 deg | 84.6 | 86.0 | 82.8 | 84.1 | met |
| startup | <= 500 ns | 119.8 | 228.4 | 79.3 | 166.5 | met |
| no_zero_state (project row) | <= 10 mV | 0.56 | 0.08 | 0.76 | 1.02 | met |
| zero_state_release (project row) | <= 10 mV | 0.56 | 0.07 | 0.75 | 1.04 | met |
| headroom (project row, schematic) | >= 50 mV | 139.0 | 104.6 | 165.3 | 151.6 | met |
| core_a1 (core alone, extracted) | >= 6 V/V | 8.74 | 6.78 | 8.89 | 10.26 | met |
| ipd (stretch, ff_cold at 125 C) | <= 1 uA | - | - | 7.09 | - | missed (stretch) |
| model_settle (model against transistors) | <= 15 % | 9.24 | 6.74 | 0.60 | 8.12 | met (one bench a corner, below) |
| seq, flow rows | | | | | | not built (pending) |

Loop figures printed by the loops bench (same run):

| figure | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| differential loop gain at 10 kHz, dB | 38.9 | 36.5 | 40.2 | 41.6 |
| differential crossover, MHz | 24.9 | 15.2 | 35.5 | 29.7 |
| CM loop gain at 1 kHz, dB | 71.9 | 76.3 | 71.0 | 68.0 |
| CM crossover, MHz | 6.8 | 4.0 | 10.9 | 8.3 |
| bias servo loop gain at 10 Hz, dB | 37.9 | 35.5 | 39.6 | 39.4 |
| injector share of the tail, % | 25.1 | 25.2 | 25.3 | 23.3 |
| output CM error, mV | 0.56 | -0.07 | 0.75 | 1.02 |
| summing node C_sum, pF | 0.61 | 0.63 | 0.60 | 0.52 |
| (Rs + Rin) C_sum, ns | 6.1 | 7.5 | 5.2 | 5.9 |
| Rf Cf, ns | 5.7 | 7.6 | 4.2 | 6.9 |

main also prints the SAR switch's own pedestal after the sampling instant (25..52 mV over the
corners, a figure of the bench's SAR switch, not of the driver). The drawn core is 6167 um2
(signoff's core.area_um2; 77.9 x 78.6 um), against the plan's 0.02 mm2; the layout picture
is doc/core_layout.png.

The model_settle row is from `signoff sim signoff/alder_drive.toml model --corner C`, one
corner at a time (2026-12-22), not from `make signoff`: the model's 0.1% settling 41.8 /
72.4 / 28.7 / 61.1 ns against the transistors' 46.1 / 77.6 / 28.9 / 66.6 ns (tt, ss_hot,
ff_cold, ss_cold), no slewing at any corner; SNR into the SAR at 1.2 Vpp 58.7 / 58.6 /
58.9 / 59.3 dB (output noise 349 / 361 / 341 / 306 uV rms over 1 kHz..1 GHz, an estimate
from .noise); average current at 100 kS/s 84 / 73 / 100 / 79 uA.

Outside CI: `make crossings` passes every row at five crossings of the specification's
ranges (doc/crossings.md; HD3 -73.2 dBc at ff, 1.62 V, 125 C, the worst; pm_cm 64.0 deg,
pm_dm 66.1 deg and headroom 91.4 mV at the least); `make mismatch` records selftest,
settle, wake and loops over 20 seeded samples at ss_cold (doc/mismatch.md): the
self-test's gain error reaches 2.80% (4 of 20 samples over 2%) and its shorted output
8.65 mV. The offset budget by sensitivity (doc/offset.md) gives 1.71 mV sigma at tt and
1.82 mV at ss_cold at the driver's input, the drawn pair alone 1.47 mV; the 20-sample CI
row reads one draw of it. All three were run on 2026-12-22 on the circuit of these
results.

Not met and listed in signoff/pending: the sequencer's signoff bench and flow, the
datasheet and the logic fault (not built yet); the
sequencer's share of ipd; ipd (stretch); the plan's (Rs + Rin) C_sum budget of 3..4 ns
(four recorded attempts); the self-test under mismatch (the offset that the drawn pair
sets).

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

Made by `signoff run signoff/alder_drive.toml` on 2026-12-22, schematic with estimated
wire loads (no extracted core yet). Corners: tt 1.8 V 27 C; ss_hot 1.62 V 125 C res/cap high;
ff_cold 1.98 V -40 C res/cap low; ss_cold 1.62 V -40 C res/cap high.

| row | limit | tt | ss_hot | ff_cold | ss_cold | state |
|---|---|---|---|---|---|---|
| gain | 1.92..2.08 V/V | 2.018 | 2.045 | 1.997 | 1.94 | met |
| settle | <= 150 ns | 43.8 | 110.7 | 32.19 | 87.99 | met |
| hd3 | <= -63 dBc | -83.51 | -47.8 | -89.76 | -36.48 | missed at ss_hot, ss_cold (pending) |
| wake | <= 1000 ns | 617.8 | 932.4 | 389.2 | 996 | met (ss_cold by 4 ns only) |
| idd | <= 1.2 mA (tt) | 0.7769 | - | - | - | met |
| selftest_gain | <= 2 % | 0.1225 | 0.3781 | 0.2456 | 0.2168 | met |
| selftest_zero | <= 10 mV | 1.044e-10 | 2.703e-07 | 7.325e-07 | 2.017e-10 | met |
| main | <= 4 % | 2.976 | 3.618 | 2.735 | 3.287 | met |
| pm_dm | >= 60 deg | 74.25 | 74.55 | 70.46 | 61.67 | met |
| pm_cm | >= 60 deg | 67.17 | 68.03 | 64.9 | 68.67 | met |
| pm_bias | >= 60 deg | 66.06 | 69.44 | 62.13 | 65.5 | met |
| startup | <= 500 ns | 151.3 | 195.3 | 119.5 | 407.6 | met |
| offset (sigma, 20 seeded samples, tt) | <= 3 mV | 2.347 | - | - | - | met |
| ipd (stretch, ff_cold at 125 C) | <= 1 uA | - | - | 9.399 | - | missed (stretch) |

Loop figures printed by the loops bench (same run):

| figure | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| differential loop gain at 10 kHz, dB | 31.93 | 30.15 | 32.57 | 33.29 |
| differential crossover, Hz | 2.343e+07 | 1.489e+07 | 3.212e+07 | 1.7e+07 |
| CM loop gain at 1 kHz, dB | 78.47 | 67.33 | 98.54 | 74.5 |
| CM crossover, Hz | 8.063e+06 | 4.634e+06 | 1.347e+07 | 9.557e+06 |
| bias servo loop gain at 10 Hz, dB | 31.12 | 28.81 | 32.49 | 32.63 |
| injector share of the tail, % | 28.46 | 28.55 | 29.34 | 27.22 |
| output CM error, mV | 1.906 | 3.664 | 1.545 | 1.779 |

Not built yet and listed in `signoff/pending`: the drawn and extracted core, the Python
model, the sequencer's signoff bench and OpenROAD flow, the datasheet, the planted faults and
the crossings run. Figures marked schematic come from the schematic with estimated wire
loads; none is extracted yet.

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
`spice/seq_cells.spice` the routed sequencer's kit cells at transistor level (generated);
`flow/` the sequencer through the stock OpenROAD flow (`flow/run_flow.py`, its
`config.mk` and SDC);
`layout/core.py` the drawn gain-stage core (gdstk; `make layout` writes
build/layout/core.gds, `make layout-png` the picture doc/core_layout.png); `benches/` plain
ngspice decks and `benches/seq.sh`, the sequencer's logic bench (signoff's bench seq and
`make seq-test`: it builds `rtl/alder_seq.sv` and `tests/seq_tb.sv` with Icarus, runs the
self-checking bench with its reset test, where EN never goes low, and prints failures and
unknown_outputs); `tools/` the settling and FFT measurements, the wrdata reader, the mismatch
table, the gm/ID table generator (`doc/gmid/`, generated) and the generator of
`spice/seq_cells.spice` (`tools/seq_cells.py`); `tests/` pytest cases, the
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

ngspice (with XSPICE d_cosim), Icarus Verilog, yosys (with read_slang), Magic, netgen and
KLayout (the sign-off's DRC and LVS of the drawn core), OpenROAD and the OpenROAD flow
scripts (`$FLOW_HOME`, platform sky130hd: the sequencer's flow), Python 3 with numpy, pytest and gdstk, the
SKY130 kit under `$PDK_ROOT`, and the machine's sign-off command `signoff`. `signoff run`'s
last line is its verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means all that
failed is listed in `signoff/pending`; SIGNOFF FAIL means something failed that is not.

## The sequencer's flow

    make flow              # python3 flow/run_flow.py; the signoff bench "flow"
    make seq-cells-spice   # spice/seq_cells.spice from the netlist of the last make flow

`flow/run_flow.py` takes `rtl/alder_seq.sv` through the stock OpenROAD flow scripts
(`$FLOW_HOME/Makefile`, platform sky130hd, `flow/config.mk`: CORNERS = slow fast with the
kit's ss_100C_1v60 and ff_n40C_1v95 Liberty, HOLD_SLACK_MARGIN 0.2 ns, a 50 x 50 um die,
one thread) from scratch into build/flow, with the constraints `flow/alder_seq.sdc`:
100 ns clock on clk, 5% derate (late 1.05, early 0.95), setup uncertainty 0.5 ns and hold
0.05 ns; TEST, EN and RDY are asynchronous and synchronised in the RTL (two flops for TEST,
the reset released through two flops), so their paths are false, with an input delay of 0
and 1 ns edges for sizing; the outputs must be valid 50 ns after the clock edge. It then
runs OpenSTA (in OpenROAD) on the routed 6_final.odb with the flow's extracted 6_final.spef
at the slow and at the fast corner, and prints `violations` (the detailed router's DRC
count from 5_2_route.log with 5_route_drc.rpt, plus check_antennas on the routed design)
and `slack_ns` (the worst setup or hold slack of both corners). It fails when a step or
report is missing, and when `spice/seq_cells.spice` no longer lists the routed netlist's
cell types and counts. About 75 s on one thread.

`python3 flow/run_flow.py`, 2026-12-23: violations = 0, slack_ns = 0.198 (hold at the fast
corner). The routed block holds 208 instances (15 dfrtp_1, the logic, port and hold
buffers, the clock tree, a tie cell, 16 taps and 126 fill cells). The kit's delay cells
whose hvt PMOS is 0.42/0.5 are kept out of hold repair: at ss, 125 C the kit's model of
that device leaks 0.64 uA, and three such hold buffers drew 1.9 uA of the driver's 2.0 uA
in power-down at ss_hot (model bench, 2026-12-22); without them, 0.118 uA there. With the
cells in `benches/ipd.sp`, held in reset from the driver's own gated clock, ENI and RDY,
the sequencer added 0.117 uA to ipd at ff_cold, 125 C (`signoff sim
signoff/alder_drive.toml ipd --corner ff_cold`, 2026-12-22, on the earlier netlist).

## The two commands

    make run     # the main bench (whole driver, duty-cycled conversion) at typical, with its figures
    make test    # pytest cases, the sequencer's Icarus bench, `signoff run` on each
                 # configuration in signoff/, and signoff/pending

`bash .ci/run` installs the Python packages and calls `make test`.

## Results

The datasheet is doc/datasheet.md (pins, operating conditions, every row at every corner,
the model's SNR and average current, area, the self-test's procedure and the main curves).
The table below is the same as the datasheet's, written by `make results` from one run:
`make signoff` (`signoff run` on signoff/alder_drive.toml, signoff/headroom.toml and
signoff/core.toml), 2026-12-23. In signoff/alder_drive.toml the gain-stage core runs from
its drawn layout, extracted by Magic (capacitance only); every other cell is its schematic
with estimated wire loads, which is why signoff labels the rows "on the schematic".
Corners: tt 1.8 V 27 C; ss_hot 1.62 V 125 C res/cap high; ff_cold 1.98 V -40 C res/cap
low; ss_cold 1.62 V -40 C res/cap high. Verdicts: alder_drive SIGNOFF PASS (every row met
but the stretch row ipd, which gates nothing; its three planted faults caught: the wake
precharge's gate on a stray net, both Cf at half value, the sequencer's SHORT phase 63
clocks), headroom SIGNOFF PASS, core SIGNOFF PASS (zero Magic and KLayout DRC errors, LVS
match, its planted layout fault caught).

<!-- results table: generated by tools/results_table.py (make results) -->
Figures from `make signoff` (signoff run on each configuration in signoff/), 2026-12-23; a dash is a corner that the row is not judged at.

| row | limit | source | tt | ss_hot | ff_cold | ss_cold | state |
|---|---|---|---|---|---|---|---|
| gain | >= 1.92 and <= 2.08 V/V | extracted core, other cells schematic | 2.001 | 1.998 | 1.998 | 2.011 | met |
| settle | <= 150 ns | extracted core, other cells schematic | 46.10 | 77.61 | 28.87 | 66.55 | met |
| hd3 | <= -63 dBc | extracted core, other cells schematic | -90.67 | -77.94 | -95.91 | -84.12 | met |
| wake | <= 1000 ns | extracted core, other cells schematic | 141.9 | 235.8 | 118.7 | 253.0 | met |
| offset | <= 3 mV | extracted core, other cells schematic | 2.036 (sigma of 20 samples) | - | - | - | met |
| idd | <= 1.2 mA | extracted core, other cells schematic | 0.708 | - | - | - | met |
| selftest_gain | <= 2 % | extracted core, other cells schematic | 0.304 | 0.660 | 0.079 | 0.690 | met |
| selftest_zero | <= 10 mV | extracted core, other cells schematic | 1.4e-06 | 2.2e-06 | 1.7e-06 | 4.1e-07 | met |
| ipd | <= 1 uA | extracted core, other cells schematic | - | - | 3.068 (temp=125) | - | missed (stretch) |
| hd3_stretch | <= -70 dBc | extracted core, other cells schematic | -90.67 | -77.94 | -95.91 | -84.12 | met (stretch) |
| main_tt | <= 4 % | extracted core, other cells schematic | 0.028 | - | - | - | met |
| main | <= 4 % | extracted core, other cells schematic | 0.028 | 0.124 | 0.057 | 0.514 | met |
| pm_dm | >= 60 deg | extracted core, other cells schematic | 72.45 | 77.94 | 67.14 | 82.57 | met |
| pm_cm | >= 60 deg | extracted core, other cells schematic | 67.85 | 68.34 | 66.05 | 70.25 | met |
| pm_bias | >= 60 deg | extracted core, other cells schematic | 84.58 | 85.96 | 82.77 | 84.11 | met |
| startup | <= 500 ns | extracted core, other cells schematic | 119.8 | 228.4 | 79.32 | 166.5 | met |
| model_settle | <= 15 % | model, against the transistors (extracted core) | 9.242 | 6.742 | 0.597 | 8.124 | met |
| seq_bench | <= 0 | RTL in Icarus | 0.000 | - | - | - | met |
| seq_unknown | <= 0 | RTL in Icarus | 0.000 | - | - | - | met |
| flow_violations | <= 0 | routed netlist (OpenROAD), OpenSTA | 0.000 | - | - | - | met |
| flow_slack | >= 0 ns | routed netlist (OpenROAD), OpenSTA | 0.198 | - | - | - | met |
| no_zero_state | <= 10 mV | extracted core, other cells schematic | 0.560 | 0.076 | 0.756 | 1.023 | met |
| zero_state_release | <= 10 mV | extracted core, other cells schematic | 0.560 | 0.072 | 0.755 | 1.036 | met |
| headroom | >= 50 mV | schematic | 139.0 | 104.6 | 165.3 | 151.6 | met |
| core_a1 | >= 6 V/V | extracted core alone | 8.744 | 6.784 | 8.888 | 10.26 | met |

Figures that the benches print beside their rows (same run):

| figure | bench | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|---|
| differential loop gain at 10 kHz, dB | loops | 38.85 | 36.47 | 40.21 | 41.60 |
| differential crossover, MHz | loops | 24.87 | 15.20 | 35.50 | 29.74 |
| CM loop gain at 1 kHz, dB | loops | 71.92 | 76.32 | 70.96 | 68.03 |
| CM crossover, MHz | loops | 6.849 | 3.968 | 10.90 | 8.276 |
| bias servo loop gain at 10 Hz, dB | loops | 37.90 | 35.53 | 39.64 | 39.35 |
| injector share of the tail, % | loops | 25.09 | 25.23 | 25.25 | 23.29 |
| output CM error, mV | loops | 0.560 | -0.073 | 0.755 | 1.023 |
| summing node C_sum, pF | loops | 0.607 | 0.632 | 0.599 | 0.524 |
| (Rs + Rin) C_sum, ns | loops | 6.137 | 7.487 | 5.157 | 5.877 |
| Rf Cf, ns | loops | 5.700 | 7.604 | 4.242 | 6.940 |
| SAR switch's own pedestal after the sampling instant, mV | main | 40.40 | 35.18 | 52.10 | 24.60 |
| settling, model, ns | model | 41.84 | 72.38 | 28.70 | 61.14 |
| settling, transistors (the model bench's own settle run), ns | model | 46.10 | 77.61 | 28.87 | 66.55 |
| model: 1 / slowest real part of the closed-loop poles, ns | model | 4.682 | 8.287 | 3.730 | 8.062 |
| model: differential slew rate, V/us | model | 85.57 | 55.74 | 121.5 | 89.74 |
| model: gain from the loop gain, G0 / (1 + 1/T) | model | 2.006 | 2.005 | 2.002 | 2.015 |
| model: input offset sigma of the drawn pair (Pelgrom), mV | model | 1.495 | 1.495 | 1.495 | 1.495 |
| model: output noise, 1 kHz..1 GHz, uV rms (estimate from .noise) | model | 349.0 | 360.7 | 341.0 | 306.2 |
| model: input noise density at 1 MHz, nV/rtHz (estimate) | model | 28.96 | 36.24 | 24.28 | 27.79 |
| model: SNR into the SAR at 1.2 Vpp, dB | model | 58.74 | 58.58 | 58.85 | 59.31 |
| model: enabled current with the sequencer's share, uA | model | 712.0 | 612.6 | 826.7 | 669.2 |
| model: power-down current with the sequencer in reset, uA | model | 0.013 | 0.118 | 0.023 | 0.001 |
| model: average current at 1 MS/s, uA | model | 712.0 | 612.6 | 826.7 | 669.2 |
| model: average current at 100 kS/s, uA | model | 81.89 | 70.55 | 95.09 | 76.96 |
| model: average current at 10 kS/s, uA | model | 8.200 | 7.161 | 9.530 | 7.697 |
| model: average current at 1 kS/s, uA | model | 0.832 | 0.822 | 0.974 | 0.771 |
<!-- end of results table -->

The drawn core is 6167 um2 (signoff's core.area_um2) against the plan's
0.02 mm2, and all analog blocks about 0.053 mm2 by estimate (doc/area.md) against 0.06 mm2;
the layout picture is doc/core_layout.png.

Outside CI: `make crossings` passes every row at five crossings of the specification's
ranges (doc/crossings.md; HD3 -73.2 dBc at ff, 1.62 V, 125 C, the worst; pm_cm 64.0 deg,
pm_dm 66.1 deg and headroom 91.4 mV at the least); `make mismatch` records selftest,
settle, wake and loops over 20 seeded samples at ss_cold (doc/mismatch.md): the
self-test's gain error reaches 2.80% (4 of 20 samples over 2%) and its shorted output
8.65 mV. The offset budget by sensitivity (doc/offset.md) gives 1.71 mV sigma at tt and
1.82 mV at ss_cold at the driver's input, the drawn pair alone 1.47 mV; the 20-sample CI
row reads one draw of it. `make model-records` writes the model's SNR and SNDR over the
input range and its average current against the conversion rate (doc/model_records.md).
The first three were run on 2026-12-22, before the core's starter took its gate from ENB, and were
not re-run: in normal operation ENB is at VSS, as that gate was, and at the four corners
wake moved by 0.1 ns at most, the shorted self-test output by under 3 nV, and every other
row kept its figure. The model records are of 2026-12-23, on this circuit.

Not met, and listed in signoff/pending with their figures and attempts: ipd (stretch,
3.07 uA at ff, 125 C: the output PMOS's leakage); the plan's noise budget (output noise
306..361 uV against 300 uV, SNR 58.6..59.3 dB against 59 dB; three attempts); the plan's
(Rs + Rin) C_sum budget of 3..4 ns (four attempts); the self-test under mismatch (three
attempts).

# Design failures met, with cause and fix

Each entry: what failed, its cause, its fix, and the run that showed it.
1. **Common-mode loop phase margin 42.6 deg at tt** (exploratory loops deck with ideal bias
   stand-ins, `signoff sim ... loops --corner tt`, 2026-12-22). Cause: the series RC's zero
   (14 kohm, 2.5 pF: 4.5 MHz) sat above the CM crossover (3.9 MHz): two integrators crossed
   with little help from the zero. Fix: the RC's resistor raised to 35 kohm (res_high_po_0p35
   l=37), which lifts the crossover to about 8 MHz and puts the zero at 1.8 MHz, below
   crossover/2.2; PM 67 deg with stand-ins, 64.9 deg with the real bias.
2. **Differential loop gain 27.5 dB and crossover 11.9 MHz at tt** (same deck). Cause: the
   degeneration RS/2 = 1.2 kohm cut Gm to 62% of gm, so both A1 and GBW fell short of the
   plan (T >= 30 dB, fc >= 12 MHz at ss_hot). Fix: RS/2 = two units in parallel (0.6 kohm)
   and CC 21 x 21 um (0.9 pF): T = 31.9 dB at 10 kHz, fc 22.9 MHz, PM 67.1 deg at tt with
   the whole driver (`signoff sim signoff/alder_drive.toml loops --corner tt`, 2026-12-22).
3. **The driver held both outputs at VSS** (gain bench, first run of the whole driver at tt,
   2026-12-22: outputs 2 uV, summing nodes 2 uV, XP at VDD, tails at 0 V, bias healthy).
   Cause: the zero state of the second case in the second review of the plan: with both
   outputs at VSS, Rf holds the summing nodes low, the pair and tails collapse, XP sits at VDD
   and the output PMOS stays off; the CM loop can only turn the injector off. Fix: a starter
   in the core (XST1/XST2 sense the outputs, a ~1 uA pull-up raises STB only when both
   outputs are low, XSD1/XSD2 then pull a few uA from XP/XN); gain 2.038 at tt afterwards.
4. **Gain bench read 1.8e-10** (AC analysis after an operating point, 2026-12-22). Cause: the
   sequencer's Icarus simulation (d_cosim) runs once a run ("This VVP simulation has already
   run and can not be reused"), and in the operating point its outputs sit at 0, so SELN was
   low and the input switches open. Fix: every bench of the driver is one transient analysis;
   gain is measured on a 10 kHz sine.
5. **Settling 305 ns on the rising edge at tt** (settle bench, edges at 100 and 500 ns,
   2026-12-22). Cause: the bench, not the circuit: the sequencer leaves its start-up state
   (SELN low) only after the first clocks, so the first edge met open input switches. Fix:
   edges at 600 and 1000 ns; 52 ns on both edges at tt afterwards.
6. **Output CM 170 mV low, injector off, main 22% and gain 1.49 at ss_cold** (first whole
   `signoff run signoff/alder_drive.toml`, 2026-12-22). Cause: the tail replica servo's
   tail-line driver XME (pfet_01v8_lvt 1/2) could not source the diode current that the
   servo asked for at ss_cold (I_pair RL must reach 0.87 V there), so the servo rested
   against its limit (loop gain -31 dB) and the tails stayed short. Fix: XME 3/2; the servo
   then holds I_R RL = VSG at every corner (injector share 27..29%, loop gain 29..33 dB,
   PM 62..69 deg). XME 6/1 had overshot the servo's crossover (55 MHz, PM 48 deg at ss_cold).
7. **Differential PM 55 deg at ss_cold** (loops, same day). Cause: the output pole falls
   relative to the crossover at cold; RZ = 1.2 kohm gave little zero. Fix: RZ two units
   (2.4 kohm): PM 61.7..74.6 deg over the corners.
8. **main 4.03% at tt, 4.45% at ss_hot** (second whole run). Cause: the gain's spread was
   centred at 2.006, and the SAR switch's charge injection adds about 2% to the held sample.
   Fix: Rf 8.4 units: main 2.7..3.6% over the corners, gain 1.940..2.045.
9. **HD3 -47.8 dBc at ss_hot and -36.5 dBc at ss_cold** (third whole run). Cause: the
   NMOS signal switches at threshold at 1.62 V (review R10), the pair in triode (R11) and,
   at 125 C, the output PMOS (18 below). Fix: PMOS-led switches, VCAS from the pair's
   source, output PMOS 160/1.
10. **fft.py refused an ngspice record** (hd3 at ss_cold): wrdata wrote a breakpoint's time
   twice. Fix: equal times are merged (the later sample kept) in both tools, with a test.
11. **main read 11% high at tt after the SAR switch was enlarged to meet Ron <= 300 ohm**
   (`signoff sim ... main --corner tt`, 2026-12-22). Cause: the sample was read when the
   switch's NMOS gate crossed VDD/2, but its PMOS gate is driven first and had already
   turned off, dumping a level-dependent charge (+50 mV differential at 40/0.15 + 80/0.35).
   Fix: the sample is read at the SAR clock's edge at the switch drivers' input, before
   either gate moves; the SAR switch's pedestal is printed apart (review R13).
12. **Core layout, first LVS: two RZ ends and the XST2 gate open** (`signoff run
   signoff/core.toml`). Cause: met2 tracks stopped short of the met3 straps above them.
   Fix: tracks run to the straps' columns.
13. **Core layout, first DRC: KLayout psdm.1 at the tap ring's corners** (`signoff run
   signoff/core.toml`). Cause: the side strips' implant stopped 0.05 um short of the
   corners. Fix: one psdm over each side strip's height.
14. **Core layout: Magic LU.2** (`signoff run signoff/core.toml`). Cause: the starter's
   n-diffusions lay over 15 um from a tap. Fix: a local p-tap beside them.
15. **Core layout: unequal summing-node wiring** (VGP 25.3 fF, VGN 28.5 fF extracted). Cause:
   both pair rows had XM1's tracks nearest. Fix: row 2's bands mirrored (26.87 / 26.92 fF).
16. **Test gain 1.74% off at ss_cold** (selftest, after the PMOS-led test mux). Cause: the
   0.775 V tap sits at 0.85 V under load, where an lvt NMOS select is 300 ohm at ss_cold.
   Fix: a transmission gate there (0.67% afterwards).
17. **Cf sized for a 0.2 pF summing node**: measured 0.32 pF with the first switches and
   0.53..0.60 pF with the PMOS-led ones. Fix: Cf 12 x 12 from the measurement; the loops
   bench now prints C_sum and Rf Cf (review R18).
18. **Output sinks in triode** (headroom bench: -55 mV at ss_hot, 8 mV at ss_cold). Cause:
   RBC 2.4 kohm. Fix: 10.3 kohm, then 12.7 kohm for 125 C at 1.62 V.
19. **Sink current 172..257 uA over the corners.** Cause: IBO came from the reference alone,
   which falls at cold. Fix: IBO = I_ref + 0.21 I_R.
20. **pm_bias 57 deg at ff_cold** after new gates on the tail line. Fix: XMDT 24/1, XME 6/2.
21. **Servo start about 300 ns at ss_cold.** Fix: a strong X-gated pull-down of SD while the
   reference starts (holding SD at VSS instead leaked 0.65 uA more at ff, 125 C).
22. **Wake precharge, first versions**: a 2/0.15 gate slewed EO at only 19 uA; the replica on
   EO itself cost pm_cm (61.6 deg at ff_cold); the error amplifier switched off during the
   window left the CM 150..400 mV off at release. Fix: the replica on its own node behind a
   6/0.15 transmission gate, the error amplifier left on.
23. **settle at ss_hot 149 ns** (110.7 before) with VCAS referred to CMI. Cause: the stack
   followed CMI's moves during a step into the cascode gates and the servo's replica
   cascode, and the CM loop carried them out with its slow RC; a capacitor on VCAS cost
   pm_cm 3..8 deg (57.7 deg at ss_hot with 2 pF). Fix: VCAS from a static replica of the
   pair's source following VOCM: settle 78 ns at ss_hot.
24. **hd3 -61.2 dBc at ss_hot and -51.4 at ff, 1.62 V, 125 C** after the switch repair
   (linear-resistor switches in a scratch copy gave the same: not the switches). Cause:
   the 50/0.5 output PMOS, 87 mV out of triode at the top crest, its output resistance
   falling there; at 125 C the loop (30 dB) could not suppress it. Headroom alone (80/0.5,
   RM 6 units, RBC 12.7 kohm) gave -66.7 / -62.0. Fix: 160/1 (loop gain +6 dB): -71.6 /
   -66.1 dBc. The crossing still misses the -70 bar of the plan (listed).
25. **Output CM 29 mV high at ff, 1.62 V, 125 C** (loops at that crossing). Cause: EO's
   power-down switch, an lvt PMOS 1/0.35, leaked 0.44 uA into the loop's high-impedance
   node, and the error pair (lvt 1/4) needed 0.8 V of VGS, leaving its tail in triode at
   0.10 V (15 uS). Fix: pfet_01v8 1/0.5 there, error pair 2/4 on a 6/1 tail: -3.0 mV.
26. **pm_cm 58.6 deg at ff_cold** (the wider error pair raised the CM crossover to 17.9 MHz),
   then **56.7 deg** with the 160/1 output PMOS on XP/XN. Fix: RC 19 kohm / 6.1 pF (zero
   at 1.4 MHz): 63.3..67.3 deg. **pm_bias 43.8 deg at ff_cold** with a 16/1 replica of
   the output PMOS: the replica at 1/20 (8/1) and CD 36 x 36: 75.6..82.4 deg.
27. **settle and selftest read an unsettled driver at ss_cold** (selftest err 9.1%, settle's
   step 0.51 V). Cause: the benches' operating point has the sequencer's d_cosim outputs
   at 0, so SELN is low and the inputs open, and it settles in the zero state; with the
   6.1 pF RC the driver needs about 0.9 us to leave it at ss_cold (no precharge: RDY is
   already high). Fix: settle, selftest and offset measure after 2 us; the zero_state
   rows hold the release itself.
28. **loops reached its operating point only through the transient fallback.** Cause: the
   unpowered dummy bias's VOCM gate node floated (singular matrix), and without hints
   gmin and source stepping fail. Fix: that node tied, nodesets at the working point, and
   the node voltages printed.
29. **Cascode 25 mV above Vdsat at ss, 1.62 V, -40 C with res low** (`make crossings`,
   headroom row missed there). Cause: RM of 6 units gave the pair's margin at 125 C from
   the cascode's at cold. Fix: RM 5 units: both >= 67 mV at the corners and crossings.
30. **hd3 -66.6 dBc at ff, 1.62 V, 125 C** (the plan's -70 bar; `signoff sim
   sweeps/crossings.toml hd3 --corner ff_hot_lv`, 2026-12-22). Cause, traced with the
   internal nodes saved: the 160/1 output PMOS ran at gm/ID 6.4 (Vdsat 0.29..0.31 V), its
   gds rose from 29 uS at mid swing to 90.5 uS at the top crest, so the second stage's gain
   fell from 20 to 12 there; the first stage passed it (-34 dBc at XP - XN) and 33.7 dB of
   loop gain left -66.7 dBc. Fix: 320/1 (half the density), the replica XMPR at 1/40 with
   its sink halved, RM 6 units: -73.6 dBc there, -78.1 at ss_hot. **320/0.75 first**: VSG
   fell 0.49 -> 0.33 V, the pair's and the injector's currents with it, and the output CM
   was 10.03 mV off after the zero-state release at the crossing (zerostate bench); **the
   pair 56.5 mV above Vdsat** there with RM 5 units (its VDS is 5 VSG/16).
31. **(Rs + Rin) C_sum 5.1..7.5 ns against the plan's 3..4 ns** (loops bench). Attempts, each
   measured (2026-12-22; signoff/pending, c_sum_budget): (1) the PMOS-led switches sized for
   Ron <= 5%: the core's gate side alone is 2.7..3.3 ns and the switches add 0.24..0.32 pF;
   (2) other devices at the 0.9 V node (scratch operating-point and AC deck, 52 um devices):
   pfet_01v8 at L = 0.15 is 51.5 kohm at ss_cold, nfet_01v8_lvt 2.64 kohm there, so neither
   they nor a transmission gate beat the lvt PMOS where its width is set; (3) fewer Rin
   units with the switches re-sized (loops on a scratch copy): 3 units 4.30..6.26 ns, 2 units
   3.64..5.29 ns; (4) the switches' wells on VOCM (no body effect: 0.72 x the capacitance
   for the same Ron at ss_cold): 4 units 4.31..6.14 ns; 2 units 3.0..4.33 ns, in a copy
   with every bench run at the four corners (settle 27..68 ns, hd3 -70.75 dBc at ss_hot,
   -65.7 at the crossing, selftest err 1.12% at ss_hot). Not adopted: Rin of 2 units
   (5 kohm) leaves the plan's Rin range (7.5..10 kohm) and its light-load budget
   (Rf + Rin >= 22 kohm), costs 3 dB of loop gain and HD3 margin, breaks the test-gain
   target of 1%, and ties the switches' wells to the VOCM pin (well capacitance and
   leakage on the reference, and a forward-biased junction if a summing node rises 0.6 V
   above it at start-up); ss_hot still misses at 4.33 ns. The row it guards, settle, keeps
   48% margin or more with the present network.
32. **Offset: "ss_cold twice tt"** (20 samples: 1.18 mV at tt in CI, about 2.2 mV from the
   SHORT output of the ss_cold mismatch run). Cause: two different draws; the same seed
   draws differently when the instance list differs (the extracted core has 16 fingers a
   side, the schematic two instances), and 20 samples carry about 16% of sampling spread.
   With one draw (`signoff sim ... offset --samples 20 --schematic`) tt gives 1.96 mV and
   ss_cold 2.06 mV. The offset budget by sensitivity (a scratch operating-point deck, not
   committed, that steps each device by its kit sigma, 2026-12-22) gives 1.71 mV at tt and
   1.82 mV at ss_cold at the driver's input, the pair alone 1.47 mV (doc/mismatch.md).
   **Attempt on the tails** (the term that grows at cold: 0.70 -> 0.96 mV): each tail two
   66/1 in series (four times the gate area at W/L 33): 1.63 mV at ss_cold by the budget,
   but with the 320/1 output PMOS's slower servo the wake at ff_cold went from 119 to 560 ns
   and pm_bias lost 7 deg; not adopted. **Single long tails 66/2, 132/4**: the L = 1 replica
   has a higher Vth, so the tails carried 90..106 uA against 58 uA. Meeting 1.5 mV needs a
   larger pair in the drawn core (90/0.5 a side: 1.39 mV with stacked tails; C_sum +0.12 pF).
33. **Output CM 7.2 mV low at ff, 1.62 V, 125 C** (`make crossings` with the 320/1 output
   PMOS: loops' cm_err_mv -7.25, no_zero_state 7.27 mV against the project's 10 mV, 2.8 mV
   before). Cause: the error amplifier's 1/1 mirror load balanced where MINJ carries 35 uA;
   the lower VSG lowered I_R and the needed injection to 19.7 uA there, EO sat 155 mV
   above the mirror's diode, and gds(load) x that difference over the pair's gm (gain 12
   at 125 C) was the CM error. Fix: the load 1.5/1 (balance at about 23 uA, mid-way in
   19.7..36.8 uA over the crossings): -1.5 mV there, +1.1 mV at ss, 1.62 V, -40 C, res low.
   **IBC from the tail line** (so the balance tracks I_R): the error amplifier's tail halved
   at 125 C, the pair's cascode gate fell with IBC RCB, the pair went to triode and pm_cm
   fell to 41.9 deg; **a cascoded load**: 4.5 mV (0.58 V between EO and VDD holds both
   devices at the edge of saturation). **pm_cm 60.9 deg at ss, 1.62 V, -40 C, res low**:
   the sense CS against the error pair's input capacitance lagged near the 11 MHz
   crossover; CS 14 x 14 (from 7 x 7): 64.2 deg, pm_dm 1..2 deg lower for the load.
34. **The mismatch record carried a whole signoff report in its run line, and `make
   mismatch` took twice as long** (2026-12-22). Cause: the run's name holds backticks,
   and the Makefile passed it in double quotes, so the shell ran `signoff run
   sweeps/mismatch.toml` a second time to fill them. Fix: single quotes; the record was
   regenerated from the run's values.
35. **The sequencer's bench let two likely slips through** (tests/seq_tb.sv, 2026-12-22).
   A DONE that timed out after 64 clocks, and a phase counter not cleared on an abort,
   both passed. Cause: DONE was watched for 20 clocks only, and no phase length was checked
   after an abort. Fix: DONE held and watched for 200 clocks; aborts in each phase, then a
   whole sequence with exact phase lengths, and the same after RDY falls mid-sequence. Both
   slips, tried on a scratch copy of the RTL, now give failures (6 and 2).
36. **The sequencer's bench could not be judged by the sign-off.** It called `$fatal` when
   a count was not 0, so a bench that found failures and one that crashed both ended with
   a non-zero exit, and a crash does not count as catching a fault. Fix: the bench always
   ends after printing failures and unknown_outputs; benches/seq.sh fails only when the
   bench cannot run (missing tool, build error, crash, time-out, a figure not printed);
   `make seq-test` adds --gate to fail on a count other than 0.
37. **The sequencer's first flow run added 25 hold buffers** (flow/, 2026-12-22; 26 hold
   endpoints at the clock-tree step). Cause: the SDC's 0.5 ns clock uncertainty applied
   to hold too, where launch and capture are the same edge and jitter drops out. Fix:
   setup uncertainty 0.5 ns, hold 0.05 ns; two hold buffers are left.
38. **Placement density below the cells' own** (flow/config.mk). A density of 0.35 against
   the cells' 0.52: the placer overrode it (GPL-0302). Cause: set without working it out
   from the cell area. Fix: the platform's 0.60.
39. **Hold slack 0.087 ns after routing** (density 0.60, HOLD_SLACK_MARGIN 0.1). Cause: the
   flow's single extraction is read at both corners, so the fast corner's lower wire RC
   is not modelled and the flow's margin is all that covers it. Fix: HOLD_SLACK_MARGIN
   0.2 ns, routed hold slack 0.201 ns at the fast corner.
40. **The model's settling as one pole at the slowest real part, with Rf Cf cascaded, missed
   the transistors** by +28% at ff_cold and -18% at ss_cold (a calculation on the loops and
   settle figures of `make signoff`, 2026-12-22). Cause: (Rs + Rin) C_sum and Rf Cf differ
   (the plan's C_sum budget is missed, entry 31), so the feedback network's doublet sits
   near the crossover: the measured PM holds it, and it moves the closed-loop poles. Fix:
   the model takes the doublet out of the measured fc and PM, closes the loop exactly (a
   cubic: the amplifier's two poles and the network's pole) and takes the step response
   from its poles and residues; the slowest real part is printed beside it
   (tau_slow_model_ns). agree_pct 9.2 / 6.7 / 0.6 / 8.1% at tt / ss_hot / ff_cold / ss_cold.
41. **Slew then linear came out shorter than linear alone** (27.8 against 30.1 ns in a
   scratch case at ff_cold). Cause: a response of more than one pole starts with zero
   slope, so a ramp at the slew rate from t = 0 runs ahead of it. Fix: slewing only delays;
   the model's time is never less than the linear one.
42. **`meas` is refused after a noise analysis** ("measure limited to tran, dc, sp, or
   ac"), and a one-point `.noise` gives scalars. Fix: separate one-point noise runs for
   the spot densities in benches/model_op.sp.
43. **The model's operating-point deck named `xbias.*` nodesets under the bias wrapper**,
   which ngspice ignored ("Please check line .nodeset"). Fix: it instantiates bias_core, as
   the loops deck does.
44. **The model's sequencer deck took 3.5 minutes.** Cause: a 0.2 ns print step over 3 us.
   Fix: a 1 ns step over 700 ns, the current averaged over two clock periods: 26 s.
45. **The model bench failed in the whole sign-off run once the ipd deck held the routed
   sequencer's cells** ("unknown subckt ... sky130_fd_sc_hd__fill_8", `make signoff`,
   2026-12-22), and it counted the sequencer's reset current twice. Cause: a command
   bench's netlist carries only the kit cells of its cell list. Fix: the model bench adds
   the kit cells that the netlist lacks to the ipd deck, and takes the power-down current
   from ipd alone.
46. **A DC path in power-down through the core's starter** (the model bench's ipd at each
   corner's own temperature, 2026-12-22: 2.92 uA at tt 27 C, 5.42 uA at ff_cold -40 C,
   more than at 125 C; block ammeters in a scratch copy of the ipd deck: the core 2.9 uA
   at tt, 5.4 uA at ff -40 C, 4.1 uA at ff 125 C). Cause: in power-down the sequencer's
   reset holds SELN high, so S_n holds both outputs at the input's 0.9 V through Rin and
   Rf; XST1/XST2 stay on and XSTP, its gate on VSS, conducts into them all the time. Fix:
   XSTP's gate on ENB (a new core port, drawn on the track that held its VSS gate): ipd at
   ff, 1.98 V, 125 C 7.21 -> 3.07 uA (`signoff sim signoff/alder_drive.toml ipd --corner
   ff_cold`), wake at ss_cold 253.7 ns as before. The rest is the two 320/1 lvt output
   PMOS at VSG = 0 (2.8 uA at ff, 125 C). **Tried and not used**: S_n opened in power-down
   (its gate from NAND(SELN, ENI), the outputs pulled to VDD): 8.89 uA, the S_n switches
   leak more into the 0.9 V inputs with the summing nodes near VDD.
47. **The plan's noise budget is missed: output 349 / 361 / 341 / 306 uV against 300 uV,
   SNR 58.74 / 58.58 / 58.85 / 59.31 dB against 59 dB** (the model bench, tt / ss_hot /
   ff_cold / ss_cold, 2026-12-22). Cause: the plan set the budget on "Rin/Rf noise
   dominates"; by each device's integrated contribution (scratch .noise decks from the model
   bench's op deck, 1 kHz..1 GHz) the resistors are about 40% of the power and the
   amplifier 60% (core 32%, output sinks 17%, tails 10% at tt): with Miller compensation the
   second stage's noise reaches the output over the whole loop band (noise bandwidth 37 MHz,
   pi/2 the crossover). Cutting Rin or Rf within the plan's range removes at most about
   12,000 uV2 of the 40,000 uV2 gap at ss_hot. Three attempts: (1) larger Cf, 14 x 14 and
   16 x 16: 330 / 344 and 314 / 329 uV at tt / ss_hot, not enough, and each lifts the
   crossover and costs pm_dm at ff_cold; (2) a series resistor RO of 1.2 kohm between each
   amplifier output and its pin, outside the loop: 290.5 / 307.8 uV, ss_hot misses; (3) RO of
   one unit, 2.41 kohm: 257 / 277 / 245 / 226 uV, SNR 59.6..60.3 dB, pm_dm 78.9..94.8 deg,
   but settling 46.1 -> 62.2 ns at tt and 28.9 -> 47.8 ns at ff_cold, and the model, which
   does not carry the RO C pole nor an amplifier margin over 90 deg, misses the transistors
   by 18.5% at tt and 37.4% at ff_cold and stops at ss_cold. Not adopted: the
   specification bounds settling and has no SNR row; the plan's SNR target is missed by
   0.16..0.42 dB. Listed in signoff/pending (noise_budget).
48. **The sequencer's hold buffers drew 1.9 uA in power-down at ss_hot** (model bench's
   sequencer deck, 2026-12-22: 1925 nA in reset at ss, 1.62 V, 125 C against 0.94 nA at
   tt). Cause: the flow repaired hold with three dlygate4sd3_1, whose hvt PMOS 0.42/0.5
   the kit's ss model gives 0.64 uA at VGS = 0 at 125 C (3.9 pA at ff, 125 C); the deck's
   reset copy was sound. Fix: the kit's delay cells with that device (dlygate4sd3_1,
   clkdlybuf4s50_1/_2) kept out of the flow (DONT_USE_CELLS): 0.118 uA in power-down at
   ss_hot (model bench), hold slack 0.198 ns.
49. **The generated results table labelled most of the sign-off's rows "schematic"**
   (tools/results_table.py, first cut, 2026-12-23). Cause: it took the source from the
   bench's name, while in signoff/alder_drive.toml the core is a drawn cell, so every
   transistor bench there runs the extracted core. Fix: every alder_drive bench is
   "extracted core, other cells schematic"; headroom's "schematic"; model, seq and flow
   their own; README and datasheet regenerated before the run was cited.
50. **A scratch rerun of the loops deck gave another operating point** (VCAS 1.25 V against
   1.31 V, pm_cm 70.3 against 69.1 deg at tt, 2026-12-23). Cause: ngspice was started on
   the deck alone, without the sign-off's start-up file (`set ngbehavior=hsa` among others),
   which the kit's models need. Fix: scratch reruns take the start-up file of the sign-off's
   run folder (SPICE_USERINIT_DIR at its spice/ folder).
51. **The loops bench read the CM loop's phase as 180 deg at low frequency** at some corners
   and 0 deg at others (design review R20; loops bench, 2026-12-23). Cause: the
   CM break sits at the injector's drain, a current source, where voltage injection is
   ill-conditioned: Tv comes out near 180 deg and Ti near 0 deg, and Tian's T takes the sign
   of the larger, which differs from corner to corner. Near the crossover T follows Ti, so pm_cm stands. Fix: the bench states
   the convention and prints the closed-loop CM step (10 mV VOCM step through 200 ohm).
52. **selftest err_pct 54% after fbnet's Rin change** (selftest at tt, 2026-12-23). Cause:
   the strings and tap paths were sized in the old 0p69 l=4 unit for 9.84 kohm. Fix: both
   rebuilt in fbnet's unit U for Rs + Rin = 4.44 kohm.
53. **T31 tap path +1.07% at ss_cold** (selftest, scratch DC deck). Cause: the select PMOS's
   body effect at the 0.88 V loaded tap, with its well at VDD. Fix: the select's well tied
   to its tap side (+0.56%).
54. **Systematic self-test error under 0.3% not reached: 0.08% tt, 0.78 ss_hot, 0.78
   ff_cold, 0.59 ss_cold** (`signoff sim signoff/alder_drive.toml selftest`, four corners,
   2026-12-23). Cause: the bench's 200 ohm Rs is fixed and is now 4.5% of Rs + Rin (2% with
   the former Rin); every kit resistor and switch moves -16..+19% between ff_cold and
   ss_hot, so no path of kit devices follows 2 U + 200 ohm closer than about +-0.77%.
   Three attempts (scratch DC deck, within 0.02% of the bench): (1) paths of U centred on
   the corner spread, adopted and then re-centred by the select's width (352/0.35) once
   the bench read VREF12 at the pin; (2) the select's Ron standing in for Rs (120 um
   selects): +-1.24% at best, since Ron moves with the resistors and more at ss_cold;
   (3) an n+ diffusion of 170 ohm a path for Rs: +-0.77%, the same floor, met only by a
   temperature-coefficient coincidence between the corners and worse at tt, -40 C; not
   adopted. Reaching 0.3% needs a smaller share of Rs (a larger Rin, against the noise) or
   another split of the self-test's budget. Listed in signoff/pending (selftest_systematic).
55. **The self-test bench charged the driver with the bench's VREF12 source drop** (selftest,
   2026-12-23): the applied input was 0.25 V x 1.2/1.2, while the bench's 10 ohm source
   carries both strings' 147 uA (-0.12%). Fix: the bench reads VREF12 at the pin in each
   phase.
56. **The area estimate counted each device line of a cell once** (tools/area.py, found on
   testmux). Cause: it read device lines, not instances, so the strings' 48 slots of six
   units counted as one slot (1,422 um2 of footprint against 19,543). Fix: every instance
   of a file's own subcircuits counted; a case in tests/test_reports.py.
57. **Wake overshoot of 30..40% at the cold corners** (design review R23; wake bench at
   ss_cold with the core's nodes saved, 2026-12-23, before this issue's circuit changes).
   Cause: in power-down XP and XN sit at VDD and the outputs at the input's level through
   the network; at EN the sinks come on at once while the first stage pulls XP and XN about
   0.8 V down, which CC carries into the outputs: the output CM falls to 0.44 V within 40 ns
   and one output to 0.09 V, its sink out of saturation, and the differential loop with one
   side clipped and the CM loop's slow state still empty overshoots to 0.69 V against 0.50
   V. Not mended: a mend changes the power-down state of XP/XN or the order in which the
   sinks and the output PMOS start; the wake bench prints the overshoot.
58. **HD3 margin row (-80 dBc) missed at ss_hot** (hd3 bench, 2026-12-23). Cause: the output
   PMOS's output conductance at the top crest of the HD3 swing (output 1.2 V at 1.62 V,
   125 C): in a scratch hd3 deck the first stage passes the predistortion linearly, an
   ideal linear 1.9 mS transconductor in place of the PMOS gives -98.6 dBc and ideal sinks
   -75.8 dBc (no change); the PMOS's gds swings by 10.8 uS about 30.6 uS under 33 dB of
   loop gain. Attempts on the former core with a header switch (`signoff sim
   signoff/alder_drive.toml hd3 loops`, 2026-12-23): (1) wider, 480/1 -77.1 dBc, 640/1
   -77.8, 960/1 -78.0 but pm_dm 59.9 deg; (2) longer, 480/1.5 -77.2, 640/2 -77.7, 640/1.5
   -78.1 but pm_dm 49.4 deg; (3) sink side, cascode 80/0.5 -75.6 dBc. On the new core the
   640/1 gave -79.6 dBc but model_settle 18.5% at ff_cold (note 59). Adopted: 320/1 on the
   new core, -77.2 dBc. More loop gain at 100 kHz or more VSD at 1.62 V would be needed.
   Listed in signoff/pending (hd3_margin).
59. **With a header switch the model misses the transistors at ff_cold** (model bench,
   2026-12-23). A shared pfet_01v8_hvt 320/0.15 header above the output PMOS, its replica
   above XMPR, takes the power-down current to 0.25 uA at ff, 125 C (stretch row met). But
   the transistors then settle at ff_cold in 25.6 ns against the model's 30.8 ns (20.5%;
   with the 320/1 PMOS, degenerated sinks and 120/0.5 cascodes 16.8%; with 640/1 18.5%),
   against 7.0% without it. Cause not resolved: the model has no header node, whose
   common-mode drop moves during a large step. Not adopted; listed in signoff/pending
   (ipd_stretch).
60. **Core loads at RL/4, operating point in the zero state** (core, first cut of the
   larger pair). Cause: the four load units a side drawn as 2 series x 2 parallel, RL/4,
   not RL/2. Fix: two parallel strings of four.
61. **core_a1 5.74 at ss_hot with RS/2 = 185 ohm** (`signoff run signoff/core.toml`). Cause:
   the core_gain bench biases the pair at the former 45 uA, where RL/2 halves A1. Fix:
   RS/2 = 85 ohm (six l=1 units in parallel): 6.33.
62. **model_settle 18.7% at ff_cold with RZ 0.74 kohm** (model 31.2 ns, transistors 38.4 ns).
   Cause: after slewing the loop rang: the falling side's output PMOS carries about a third
   of its current, so its 1/gm exceeds RZ. Cf 18.5 x 18.5 or smaller left a 0.13%
   undershoot tail. Fix: RZ 0.97 kohm (one l=3 unit) and Cf 19.5 x 19.5: 7.0%.
63. **The Cf-half fault was no longer caught with RZ 1.2 kohm** (patched pm_dm 62.6 deg).
   Fix: RZ 0.97 kohm, which also brings pm_dm into the 62..75 deg design range; the patched
   copy gives 58.8 deg and is caught. The patch was re-cut to 13.79 x 13.79, half of Cf's
   area; it had stopped applying when Cf left 12 x 12.
64. **Core layout DRC with the larger pair** (`signoff run signoff/core.toml`): the wider
   pair and cascode rows broke the 15 um latch-up rule (LU.2), and the first tap strips
   overlapped the ring's contacts with small li/met1 gaps at the joins. Fix: two substrate
   tap strips across the pair column from the ring's inner edge, with li/met1 bridges.
65. **The tap strips broke the planted layout fault's context** (layout_row2_pattern.patch).
   Fix: the tap code after the row loop; the patch applies again and is caught.
66. **Wake at ff_cold 119 -> 427 ns with the larger pair and tails** (wake bench,
   2026-12-23; row 1000 ns met). During the servo's start the tail line undershoots, the
   output CM dips to 0.1..0.5 V, then overshoots to 1.36 V. XMPC 30/1, 45/1 and 60/1 gave
   462, 433 and 427 ns. Cause not resolved; 60/1 kept.
67. **A scratch copy of the project under a folder with capitals lost the sequencer**
   (model bench, 2026-12-23: settle step 6e-16 V). Cause: ngspice lowercases the deck's
   text, so d_cosim looked for build/rtl/alder_seq.vvp under the lowercased path and ran
   with no co-simulator. Fix: the project's folder path in lower case (README).
68. **Output sinks 13.5% of the output noise power at tt** (scratch .noise deck, 2026-12-23).
   Cause: 50/1 sinks at gm/ID 9.9 (2.16 mS). Attempts: 50/2 (10.1%, Vdsat 85 mV higher at
   ss_hot); 0.3 kohm source degeneration with an 80/0.5 cascode (6.6% tt); 0.4 kohm with a
   120/0.5 cascode and RBC 7.3 kohm (5.75% tt, headroom 88.5 mV at ss_hot). Not adopted
   with the header (note 59): the noise rows are met without it (191..231 uV).
69. **The hvt header's neighbours in the kit** (scratch ipd decks, ff, 125 C, 2026-12-23):
   pfet_01v8 at L = 0.15 leaks 27.7 nA/um; the hvt PMOS at 5 um fingers reads 7.1 kohm um
   against 3.4..4.7 at other widths; the hvt 0.42/0.5 fails BSIM parameter checks at ss
   (Dsub and Pclm negative). Fix: the header drawn as pfet_01v8_hvt 320/0.15 in 4 um
   fingers, should it be taken up.
70. **Trim search's same-sample check failed at ff_cold** (nominal models): the transient's
   tap table differed from the operating point's by 76..84 uV against the check's 0.02 mV. Cause: the second and third operating points start from the previous VREF12
   case's solution and stop within ngspice's tolerance, which shifts a whole table; the
   steps agree within a microvolt. Fix: the check compares the tables' steps (another
   mismatch draw moves a step by 0.13 mV sigma), not the taps.
71. **A tap table read from the string's own nodes hid a decoder fault.** With
   TRIM0 and TRIM1 swapped in the tree the string is still monotonic, and the codes chosen
   at tt (12, 7, 3) are symmetric in those bits, so even the residual error row passed.
   Fix: the table by code is the string's taps in the order the decoder selects them,
   the map taken from a cheap deck of cmref alone (an operating point at each code).
72. **A table of VOCMI at every code from the whole driver was too slow**: 48 operating points,
   or a DC sweep of a code source into the trim pins, cost 37..53 CPU-s more a corner
   (about 1 s an operating point); with reltol 1e-6 for exact steps the operating points
   fell back to transient ones (4 min). Fix: the decoder's map from the cheap deck, the
   taps from the one operating point at code 8 (about 40 CPU-s a corner in all).
73. **ipd_cmref as two transients failed**: two transients in one run (CMSEL altered
   between them) and two drivers in one deck both failed; the second Icarus co-simulation
   reported 0 inputs and outputs (one d_cosim instance a run). Fix: the deck runs on the trim search's front, the sequencer's
   outputs static at their power-down levels in its own kit buffers (the Icarus model draws
   no current); the ipd deck's leakage cells XSEQC are kept.
74. **The trim search's 1.5 us transient was short at ff_cold**: the output CM still moved
   0.09 mV between the last two 200 ns windows and VOCMI sat 0.1 mV from its tap. Fix: 2 us.
75. **Trim search under mismatch: 5 of 20 samples out of range** (tt, `signoff sim
   sweeps/mismatch.toml trim --corner tt -j 1`, 2026-12-23): they ended 3.4..8.9 mV from
   0.900 V (mean 2.67, the other 15 within 1.93 mV). Cause: the output CM at code 8 moves 9.3 mV sigma (the CM
   loop's own offset, output CM less VOCMI, 9.15 mV sigma; the tap 1.46 mV), not the
   2.7 mV of the plan: with VREF12 at -2% or +2% those samples need more than the +26.4 or
   -30.8 mV that 16 codes of at most 4 mV give. The CM error amplifier's PMOS mirror load
   (lvt 1.5/1, 5 uA a side) is most of it: with the load at 6/4 (16 times the area, same
   W/L; a scratch copy) the same 20 samples move 4.1 mV sigma and all trim within 2.01 mV,
   but pm_cm at ff_cold falls to 58.5 deg (loops bench on that copy). Fix: the load at
   3/2 (four times the area, same W/L): 5.2 mV sigma, all 20 samples trimmed within
   1.77 mV; pm_cm 65.2 deg at ff_cold (67.2 before), 61.4 at the crossing ff, 1.62 V,
   125 C, res low.
76. **Trim steps over 4 mV under mismatch**: the same run gives steps of 3.30..4.48 mV, the
   largest over 4 mV in every sample at VREF12 = 1.224 V (nominal 3.77..3.92 at every corner). Cause: the
   res_high_po_0p35 l=1 unit mismatches 6.6% with its heads as simulated (tap 8 at 1.46 mV
   sigma), not the body's 3.5%; and the plan's range (+27 mV in 7 steps above code 8) needs
   a 3.86 mV step, which leaves no room for the step's own spread under 4 mV. Not fixed:
   the rows judge the nominal table; halving the spread of the 15 step units (2s2p of the
   same unit, ratio kept) would still leave about 4.2 mV.
77. **The gain-1 loop missed its margin without Cf1.** pm_dm_g1 57.5 deg at ff_cold (61.1 tt,
   65.3 ss_hot, 71.1 ss_cold; loops_g1, 2026-12-23). Cause: with Rin1 about Rf the
   feedback divider is flat only for Rf Cf = (Rs + Rin1) C_sum, i.e. Cf = C_sum; with Cf
   alone (0.64 pF ff_cold, C_sum 1.64 pF) its pole lags its zero at the 41 MHz crossover
   (the design review, R24). Fix: Cf1 a side from the output to a node that S_C joins to
   the summing node in gain 1 and S_H holds at VOCM in gain 2 (fbnet).
78. **Cf1 at the plan's C_sum - Cf would not serve.** The flat divider asks for Cf + Cf1 =
   C_sum, about 1.05 pF of Cf1 at tt (the plan's "about 0.3 pF" is not C_sum - Cf: 1.6 -
   0.73 = 0.87 pF before Cf1's own switch adds to C_sum). Swept at ff_cold (S_C 40 um):
   Cf1 12 / 17 / 21.6 um gave pm_dm_g1 61.0 / 61.6 / 60.2 deg, so the margin peaks near
   0.5 pF and falls as beta at the crossover rises towards 1/2 (crossover 45 -> 56 MHz).
   And Rf (Cf + Cf1) is a real closed-loop pole outside the loop: at 17 um settle_g1 was
   116.6 ns at ss_hot against the 110 ns margin row (87.3 ns at 14 um, 82.6 at 12 um).
   Fix: Cf1 14 x 14 um (0.40 pF tt): pm_dm_g1 61.5 deg ff_cold, settle_g1 87.3 ns ss_hot,
   90.9 ns ss_cold.
79. **A wider Cf1 switch buys little.** S_C at 20 / 40 / 80 um (Cf1 17 um) gave pm_dm_g1
   60.9 / 61.6 / 61.9 deg at ff_cold and added 0 / 9 / 18 fF to C_sum in gain 2 (pm_dm
   68.92 -> 68.85 -> 68.72 deg at ff_cold): its on-state gate capacitance adds to C_sum in
   gain 1 as much as its Ron costs. Kept at 40 um (Ron Cf1 0.15 ns tt, 0.26 ns ss_cold).
80. **model_settle missed at ff_cold once S_1 was in** (model bench, ff_cold, 2026-12-23:
   16.98% with S_1, 19.24% with Cf1's switches too, against 15; 7.0% before). Cause: S_1's
   and S_C's capacitance raised C_sum by about 4%, so Rf Cf sat 21% under (Rs + Rin) C_sum at
   ff_cold; after slewing the summing node's charge left a 3.2 mV overshoot (1.4 mV before)
   that decays with about 5.5 ns, and the 0.1% time moved out along it (transistors 35.8 ns,
   model 28.9 ns). A 0.1 V step shows no overshoot: it is the slewing's charge, which the
   model's ramp-then-linear step does not carry. Removing S_1 on a scratch copy gave
   33.9 ns, removing Rin1 alone changed nothing. Cf 20.5 x 20.5 um: 3.2% at ff_cold but
   settle 62.2 ns at tt (the tail's crossing moved the other way). Fix: Cf 20 x 20 um
   (0.77 pF tt): model_settle 8.7% ff_cold, 5.6 tt, 7.2 ss_hot, 5.7 ss_cold; settle 31.7 ns
   ff_cold, 57.0 tt, 94.8 ss_hot, 73.6 ss_cold; the half-Cf fault re-cut to 14.14 um.
81. **The trim search's transient did not settle at ss_hot and ff_cold** (`signoff sim
   signoff/alder_drive.toml trim`, 2026-12-23: "the output CM has not settled", ff_cold
   0.861 then 0.888 V in the last two 200 ns windows before 2 us). With EN rising the output
   CM swung 0.46..1.89 V, then sat at 0.840 V from 0.7 to 1.4 us with VOCMI and every tap
   low in proportion, as if current left the string through the selected tap. Cause: Cf1's
   hold switches S_H held Cf1 at the CM reference VOCMI; the wake's CM swing of both outputs
   pumped charge through Cf1 and S_H into the tap (115 kohm Thevenin). With S_H on the VOCM
   pin (a scratch copy) the same run passed (1.748 mV at ff_cold). Fix: Cf1 held at cmfb's
   sense midpoint VCMS, which follows the output CM: no CM charge flows; trim passes at
   ff_cold (1.748 mV) and ss_hot (1.677 mV), pm_cm 64.8 and pm_dm_g1 61.6 deg at ff_cold.
82. **Power-down current 1.73 nA higher with CMSEL high** (ipd_cmref, ff_cold at 125 C,
   2026-12-23: 3.0759 against 3.0742 uA). Cause: CMSEL entered a kit inverter and then a
   NOR2 with ENB; with CMSEL high the inverter's hvt PMOS and one PMOS of the NOR2 each
   stood off alone (about 0.9 nA each at ff, 125 C), with CMSEL low the NOR2's two PMOS
   were off in series and the inverter's NMOS off (0.26 nA in all). Scratch deck of the
   gating cells alone at ff, 1.98 V, 125 C: inverter + NOR2 2.00 / 0.26 nA (CMSEL high /
   low), NOR2 of CMSEL and ENB twice 1.10 / 2.00, NAND2 with EN 1.03 / 0.96, NAND3 0.96 /
   0.95, NOR3 with ENB on two inputs, twice, 0.18 / 0.20 nA. Fix: the NOR3 pair; ipd_cmref
   -0.022 nA, and its row judges "no higher" (max 0).
83. **CI's whole run took 49 min 52 s** (`bash .ci/run`, fresh clone, 364 CPU-min,
   2026-12-23) against the 30 minutes allowed. Cause: decks with steps far finer than their
   figures need, run at four corners and, for the self-test, in 40 mismatch samples: the
   self-test at a 0.5 ns step over 23.5 us (157 s at tt), gain over 150 us for one 10 kHz
   period (504 s under load), HD3 over 5 periods at reltol 1e-5 (394 s at ss_hot), ipd
   at 0.5 ns over a static state (126 s with the sequencer's cells). Timings and figures
   at tt unless named, `signoff sim`, scratch clone: self-test at 5 ns 59 s, err_pct the
   same to 5 digits at tt and ss_cold (2, 10 and 20 ns gave the same figures: the 10 MHz
   clock's edges then set the step); gain over 5..65 us of a sine started at 54 deg (crest
   and trough inside) 179 s, 1.9953 as before; HD3 over 2 periods, one read, -77.309
   against -77.308 dBc at ss_hot, 142 s; settle at 0.2 ns 46 s, within 0.02 ns at tt and
   ff_cold; main at 1 ns 100 s, err 0.229 against 0.233% (2 ns gave 0.223%: the held
   sample moves with the step at the switch's opening, so 1 ns); ipd at 5 ns 39 s, 3.0936
   against 3.0933 uA. Fix: those steps and spans.
84. **Trim steps under mismatch with 4 x 4 step arrays, 320 units** (`signoff sim
   sweeps/mismatch.toml trim --corner tt -j 3`, 2026-12-23). The same run on the former
   string gave steps of 3.324..4.325 mV (the largest over 4 mV in every sample), a step
   spread of 4.2% as simulated (4.5% by the kit's model: head 10.6% of 0.72 kohm, body 3.5%
   of 1.24 kohm), not the 6.6% of note 76. Each of the 15 steps an array of 16
   res_high_po_0p35 l=1 units, one unit of resistance (the ratio holds over the res
   corners), taps at 232 + c units, a 3.75 mV step: spread 1.01%, steps 3.562..3.928 mV,
   every sample within 1.969 mV; nominal trim 1.28..1.60 mV, steps 3.673..3.824 mV, wake_cmref
   138..440 ns. But the range above code 8 fell to 25.7 mV at VREF12 = 1.176 V (from 26.4),
   and with steps of 4 mV at most 7 steps reach 26.9 mV at the most. Superseded by 85.
85. **The same at the full range: 312 units of res_high_po_0p69 l=3 with 4 x 4 arrays.** The
   wider unit has the 0p35 l=1 unit's 1.94 kohm in 1.9 times its area and a 2.0% spread by
   the model (its head carries less of the resistance). Step spread 0.44%, steps
   3.723..3.966 mV, every sample within 1.938 mV; nominal trim 1.69..1.90 mV, steps
   3.767..3.922 mV, wake_cmref 138..443 ns (ss_hot +12 ns from the arrays' capacitance);
   ipd_cmref unchanged; the string 1644 -> 5481 um2. Adopted. A 3 x 3 array of the same
   unit also met (spread 0.59%, 3.706..3.980 mV, 4409 um2) but leaves 3.4 sigma under 4 mV,
   so about one redraw in ten would fail: not adopted.
   Still open by analysis: the CM loop's own offset (output CM less tap 8) is 4.8 mV sigma
   at tt; +3 sigma at VREF12 = 1.176 V would ask about 31.6 mV above code 8 less the 3 mV
   allowed, which 7 steps of at most 4 mV cannot give: about 2.3 sigma is covered.
86. **Self-test yield at ss_cold without margin: Rin's mismatch** (`signoff sim
   signoff/alder_drive.toml selftest --corner ss_cold --samples 20`, 2026-12-23, before the
   cmref step arrays): worst 1.737%, mean 0.705%, sigma 0.389%, mean + 3 sigma 1.87% (tt
   1.245%, 1.47%). The pending record's 2.053% sample was a draw that no longer exists:
   any change of the instance list after the core redraws fbnet's and testmux's samples.
   Terms per sample from its drawn resistor values (an ideal-amplifier model of the paths
   with the measured shorted output as the offset, within 0.04% sigma of the bench), sigma
   a phase: Rin 0.355%, the input offset 0.32%, strings 0.15..0.17%, series units
   0.08..0.10%, the rest 0.04%; systematic -0.59%. The offset has one sign in both phases
   and the gain terms opposite signs, so err is about |gain terms| + |offset|. The unit
   U mismatches 0.75% with its heads, not the body's 0.61%. Fix: Rin as four series pairs
   of parallel units a side (the same 2 U, four times the area): ss_cold worst 1.241%,
   mean + 3 sigma 1.46%; tt 0.959%, 1.08%; C_sum +2.4 fF at ff_cold, model_settle 7.65 ->
   8.33% there. Four times the area on the series units or the strings would buy 0.025%
   and 0.07% (the latter for about 1,700 more units): not done.
87. **The gain-1 self-test under mismatch at 2.07% mean + 3 sigma** (selftest_g1, ss_cold,
   20 samples, after 86; worst 1.618%). Cause: Rin1 and testmux's tm_d1 still in single
   units. Fix: both as series pairs of parallel units (the same resistance, so tm_d1 still
   matches Rin1 by whole units): worst 1.277%, mean + 3 sigma 1.60%; gain 2 at ss_cold
   1.339% and 1.48%, tt 0.984% and 1.10%; nominal self-test figures unchanged to 5 digits.
88. **A self-test decomposition by hand drew other mismatch values for the same seed**: an
   ngspice deck run without signoff's start-up file (ngbehavior and the rest) is another
   draw. Fix: copy the run folder's spice/.spiceinit beside the deck.
89. **The crossings sweep failed for want of HD3** (`make crossings`, 2026-12-23: "record
   spans 2.0000 periods, fewer than 4" at all five crossings). Cause: the sweep's own hd3
   bench entry kept its post's 4 periods when the deck was cut to 2 periods (note 83).
   Fix: its post reads one period, as the configuration's; the hd3 bench at the five
   crossings then met (-72.096 dBc at ff_hot_lv).
90. **doc/mismatch.md gave the trim's least step as 3.75 mV, signoff's table 3.723 mV** (the
   `make mismatch` run of 2026-12-23). Cause: tools/mismatch_table.py takes a row's worst
   as its greatest unless the row is named a lower limit, and cm_trim_step_min, new in the
   sweep, was not. Fix: cm_trim_step_min among the lower-limit rows; the table regenerated
   from the same values.

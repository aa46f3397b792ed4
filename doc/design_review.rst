=====================================
alder-drive: design review table
=====================================

One row for each finding of the design review of the plan (R1 to R9, by hand calculation
before any circuit), of the review of the first whole circuit (R10 to R14, from its
netlists and traces), of the review of the repairs (R15 to R19, by reading), and for each
of the two cases of the second review of the plan, and for the findings of this table's
own passes. Figures name their runs: "corners" means the whole ``signoff run
signoff/alder_drive.toml`` (``make signoff``) at tt, ss_hot, ff_cold and ss_cold, schematic
with estimated wire loads except the core, which runs from its extracted layout;
"crossings" means ``make crossings`` at five crossings of the specification's ranges
(doc/crossings.md), every cell as its schematic. The corners' figures come from ``make
signoff`` of 2026-12-23 unless a row says otherwise; R20 to R28 and the rows they touch
were re-run on this issue's circuit (the larger input pair, the self-test paths in the
input resistor's unit): ``make test`` on a fresh clone, ``make crossings`` and ``make
mismatch`` of 2026-12-23. Older rows keep the figures of their own runs. The corners' figures are in the README and the datasheet.

Severity: critical (a binding row fails), serious (a row fails at a corner or crossing, or
a figure is judged wrongly), minor (a budget or a second-order error).

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 32 22

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - R1
     - ss_cold: a beta-multiplier's I RL falls to 0.5..0.7 V while the output PMOS's VSG
       rises to 0.85 V; the outputs fall to VSS; at ss_hot the injector takes over half the
       tail.
     - critical
     - Tails from a replica servo in bias (I_R RL = VSG of a 1/20 replica of the output
       PMOS at the sinks' density, 1/40 since the output PMOS is 320/1); the injector
       trims only.
     - loops prints inj_share_pct: 23.3..25.3% over the corners, 22.8..26.4% over the
       crossings; row pm_bias (82.8..86.0 deg, corners); gain and main at every corner.
   * - R2
     - ss_cold: the NMOS normal switch at the 0.9 V summing node nearly off; G 1.84..1.87.
     - critical
     - Always-on replica switch RSW (half width, same devices and gate drive) at the
       summing-node end of Rf; both PMOS-led since R10.
     - gain 1.998..2.011 over the corners, 1.974..2.010 over the crossings; main.
   * - R3
     - ss_hot: resistor-loaded stages give T 26..34 dB; gain error 5%, HD3 barely
       suppressed.
     - serious
     - The second stage carries the gain (cascoded sinks, light feedback load); since R10
       the output PMOS is 320/1 for its output resistance; Rf centred on the spread.
     - loops prints t_dm_10k_db: 36.5 dB ss_hot, 38.9 tt, 40.2 ff_cold, 41.6 ss_cold
       (corners), 33.7 at ff, 1.62 V, 125 C (crossings); gain and hd3 at ss_hot.
   * - R4
     - CM loop: RC zero, crossover and wake don't fit; 30 dB leaves 90 mV of CM error at
       ss_hot.
     - serious
     - Cascoded error amplifier (CM loop gain >= 50 dB); RC 19 kohm / 6.1 pF, zero at
       1.4 MHz, crossover 4.2..11.4 MHz; wake served by the precharge (R12). The plan's
       RC of 30..50 ns is not kept: with the 160/1 output PMOS on XP/XN, RC = 84 ns gave
       pm_cm 57.7 deg at the crossing.
     - Row pm_cm: 66.0..70.3 deg over the corners, 64.0 at the least of the crossings;
       loops prints cm_err_mv (<= 1.04 mV at the corners, 1.5 mV over the crossings) and
       fc_cm_hz.
   * - R5
     - ss_hot: output pole at 3 fc and a 0.8 pF summing node cost 25 deg; PM 55..58 deg.
     - serious
     - Cf across each Rf; output pole above 6 fc.
     - Row pm_dm: 67.1..82.6 deg (corners), 66.1 at the least of the crossings; settle at
       ss_hot 77.6 ns with the extracted core.
   * - R6
     - PLUS/MINUS: a single string's mutual resistance moves test gain by percents.
     - serious
     - Two mirrored strings, one a summing node, each tap path equal to Rs + Rin.
     - Row selftest_gain: 0.08..0.69% over the corners, 0.05..0.49% over the crossings.
   * - R7
     - Supply ramp with EN high: the sequencer stays unknown; S_n and taps half on.
     - serious
     - reset = NOT(EN AND RDY), asynchronous assert, synchronous release; SELN decoded.
     - Rows seq_bench and seq_unknown: the bench seq (benches/seq.sh, tests/seq_tb.sv in
       Icarus, with a case where EN never falls and one where RDY falls mid-sequence):
       failures 0, unknown_outputs 0 (6224 checks over 3058 clocks); its planted fault
       (SHORT 63 clocks) gives failures 6 and is caught. main with EN high through a 10 us
       ramp, row no_zero_state.
   * - R8
     - A 1/wc single pole misses the transistors by over 15% away from PM 60..66 deg.
     - serious
     - The model's pole is the slowest closed-loop real part, from fc and PM measured at
       the corner, plus slew, plus Rf Cf (R18). That form alone, with Rf Cf cascaded,
       missed the transistors by +28% at ff_cold and -18% at ss_cold: (Rs + Rin) C_sum and
       Rf Cf differ (R18's budget is missed), so the network's doublet sits near the
       crossover and moves the closed-loop poles. The model takes the doublet out of the
       measured fc and PM, closes the loop exactly (three poles) and takes the step
       response from poles and residues, with slew ahead (design failures, 40, 41).
     - Row model_settle (bench model, which runs the transistors' settle deck itself):
       9.2 / 6.7 / 0.6 / 8.1% at tt / ss_hot / ff_cold / ss_cold (limit 15%); the
       highest-PM corner, ss_cold (82.6 deg), is 8.1%. The model reads 4..9% fast at three
       corners; its two-pole fit of the amplifier leaves out RZ/CC's zero and the cascode
       pole. Planted fault circuit_cf_half (both Cf at half value) moves Rf Cf and pm_dm
       (57.4 deg at ff_cold) and is caught by row pm_dm.
   * - R9
     - ss_cold: tails of 100..150 um2 slow the bias start-up past 500 ns.
     - serious
     - Tails 33/1 on their own diode leg; start-up legs kick VN, VP and SD while X is high.
     - Row startup: 79.3..228.4 ns over the corners, 59.5..163.6 ns over the crossings.
   * - R10
     - hd3 -36.5 dBc at ss_cold, -47.8 at ss_hot: S_n and RSW (lvt NMOS at threshold)
       carry the whole signal current.
     - critical
     - PMOS-led switches: S_n pfet_01v8_lvt 52/0.35, Ron <= 4.8% of Rs + Rin at every
       corner and at the crossing; RSW 26/0.35. At 125 C the rest was the output PMOS's
       falling output resistance at the top crest: 160/1 (-61.2 -> -71.6 dBc at ss_hot),
       then 320/1 at half the density (gds at the top crest 90.5 uS with 160/1 against
       64 uS of load; design failures, 30).
     - Rows hd3 and hd3_stretch (the README gives the four corners, extracted core);
       -73.2 dBc at the crossing ff 1.62 V 125 C, the worst of ``make crossings``
       (doc/crossings.md).
   * - R11
     - ss_cold: pair VDS 53 mV (VCAS 1.077 V, an lvt diode on resistors to VSS).
     - critical
     - VCAS = (the pair's source) + I_K RM + VGS(cascode replica), the pair's source taken
       from a static replica (the pair's device at its density, following VOCM) with the
       stack's current returned from the same node. Referring it to CMI itself coupled
       CMI's moves into the cascodes (settle at ss_hot 149 ns).
     - Row headroom (signoff/headroom.toml, >= 50 mV; the README gives the four corners):
       104.6 mV ss_hot, 151.6 ss_cold, 91.4 at the least of the crossings (ff, 1.62 V,
       125 C); hd3 at ss_cold -84.1 dBc (corners).
   * - R12
     - Wake at ss_cold 996 ns: EO, parked at VDD, slews 1 V into the RC capacitor; the
       bias takes 250 ns.
     - serious
     - A precharge window (80..140 ns after RDY) joins EO to a diode replica of MINJ at 2x
       fed 2x the planned injection; start-up kicks for the bias.
     - Row wake (bench starts with EO at VDD, prints cm_err_100ns_mv): 118.6..252.9 ns
       over the corners, 112..175 ns over the crossings; planted fault
       circuit_precharge_open (caught by the wake row in CI).
   * - R13
     - main at tt: the SAR switch's charge injection (+2.1%) absorbed by re-centring Rf.
     - serious
     - main judges the sample at the SAR clock's edge and prints pedestal_mv apart; Rf
       centred on the driver's own gain.
     - Rows main and main_tt; gain (R2's figures).
   * - R14
     - selftest zero_mv 1e-10 mV: judged on a nominal circuit only.
     - serious
     - Selftest in a 20-sample mismatch run at ss_cold; offset design target 1.5 mV sigma.
     - ``make mismatch`` (doc/mismatch.md) records zero_mv and err_pct over 20 samples at
       ss_cold; some samples miss the self-test's limits (signoff/pending,
       selftest_mismatch). The offset budget by sensitivity (doc/offset.md) gives 1.71 mV
       at tt and 1.82 mV at ss_cold at the driver's input, the pair alone 1.47 mV: the
       1.5 mV target is not met without a larger pair in the drawn core (design failures,
       32). Row offset (20 samples at tt in CI; one draw, see doc/offset.md).
   * - R15
     - Bottom-plate sampling would leave 0.5..0.7 V of differential error on the plates.
     - serious
     - Not used: the sample is read at the sampling instant (R13).
     - main.
   * - R16
     - A held injector gate is undefined at power-on and leaks away at 125 C.
     - serious
     - The precharge of R12 sets EO at every wake; nothing is held in power-down.
     - wake starts from EO at VDD (the state after power-on or a long power-down).
   * - R17
     - SHORT reads two strings' mismatch: 4.8..6.2 mV sigma at the output.
     - serious
     - SHORT takes both summing nodes from one 0.900 V node through equal paths; taps
       selected on the string side (one test switch a summing node); strings of four-unit
       slots (0.26% sigma on the applied 0.25 V).
     - selftest in ``make mismatch`` (doc/mismatch.md: the SHORT output's spread is the
       amplifier's offset, twice the input-referred); row selftest_zero.
   * - R18
     - Cf turns the summing-node pole into a real pole outside the loop.
     - serious
     - Rf Cf carried as a pole in the settling budget and in the model. The plan's
       (Rs + Rin) C_sum <= 3..4 ns is not met: 5.2..7.5 ns. The core alone is 2.7..3.3 ns,
       and PMOS switches with Ron <= 5% of Rs + Rin add 0.24..0.32 pF whatever Rin is.
       Four recorded attempts (design failures, 31): no kit device at the 0.9 V node has a
       smaller Ron C at ss_cold; the best (Rin 2 units, the switches' wells on VOCM,
       3.0..4.33 ns) still misses at ss_hot and breaks the plan's Rin range and light-load
       budget, so it is not used; settling meets its row with 48% margin or more.
     - loops prints c_sum_pf (0.61 pF tt), tau_in_ns (6.1) and tau_f_ns (5.7) at every
       corner; the model carries the network's pole and zero in its closed loop (R8).
       Listed in signoff/pending (c_sum_budget).
   * - R19
     - A VCAS stack's 5 uA into one tail node: 3 mV between SP and SN.
     - minor
     - The stack's current enters and leaves the replica's own node (R11); nothing enters
       the tails or CMI.
     - Row offset; loops inj_share_pct.
   * - R20
     - Every corner: the CM loop gain's phase sits at 180 deg from low frequencies up, so
       pm_cm is read against a sign that the loops bench never stated.
     - minor
     - The bench states the convention: T is the return ratio, positive at low frequency
       for negative feedback. At the CM break (the injector's drain, a current source) the
       voltage injection is ill-conditioned: at 1 kHz Tv comes out near 180 deg and Ti
       near 0 deg, and T takes the sign of the larger, which differs from corner to
       corner; near the crossover T follows Ti (\|Tv\| 48 dB where \|Ti\| is 0 dB,
       checked at tt), so pm_cm reads the loop's margin. The closed-loop step is printed
       beside it: a 10 mV VOCM step through 200 ohm overshoots by 7.8 (tt), 9.3 (ss_hot),
       7.1 (ff_cold) and 7.6% (ss_cold) (``make signoff``, 2026-12-23).
     - loops at every corner prints cm_step_overshoot_pct and cm_step_mv beside pm_cm; the
       datasheet's printed figures carry it.
   * - R21
     - ss_cold, 20 fixed-seed samples: the self-test's gain error reached 2.80%, 4 of 20
       samples over 2%, with every locked row met on the nominal circuit.
     - serious
     - R26's budget: the input offset from 2.04 to 0.95 mV sigma (pair 320/0.5 a side at
       twice the current, tails 66/1, RS/2 85 ohm; the core redrawn), the strings and tap
       paths rebuilt in fbnet's unit U (their mismatch terms 0.11% and 0.12% sigma), the
       tap selects centred on the corner spread. The systematic part stays 0.78% at worst
       (R26).
     - Rows selftest_gain_mc and selftest_zero_mc, 20 samples at tt and ss_cold in
       ``make signoff`` (2026-12-23): every sample within 2% (worst 1.74%, ss_cold) and
       10 mV (worst 4.53 mV, tt); ``make mismatch`` (every cell as its schematic, the
       core too) has one sample at 2.04% (doc/mismatch.md; listed in signoff/pending).
   * - R22
     - A new clone: ``make`` built only the RTL, and ``signoff sim`` then failed for want of
       the core's GDS; the README opened with a file list and carried two results tables.
     - serious
     - ``make`` (all) builds the RTL and the drawn core. The README opens with what the IP
       is, its block diagram and one results table that names its run; the printed figures
       go to the datasheet alone, the flow's notes to doc/flow.md.
     - .ci/run in a fresh clone with HOME empty (``make test`` builds through ``make``);
       tests/test_reports.py covers the split of the two tables.
   * - R23
     - Wake at ss_cold and ff_cold: the differential output passes its final value by 30 to
       40% before it settles (37.0% ss_cold, 29.6% ff_cold, 12.8% tt, 0.5% ss_hot; wake
       bench, 2026-12-23, before this issue's circuit changes).
     - minor
     - Cause, from the wake bench's nodes at ss_cold: in power-down XP and XN sit at VDD
       (the output PMOS off) and the outputs at the input's level through the network.
       At EN the sinks come on at once while the first stage pulls XP and XN 0.8 V down to
       their operating point, which CC carries into the outputs: the output CM falls to
       0.44 V within 40 ns, one output to 0.09 V (its sink and cascode out of saturation),
       and the differential loop, with one side clipped and the CM loop's slow state still
       empty, overshoots to 0.69 V against 0.50 V before the CM recovers. Not mended: a
       mend changes the power-down state of XP/XN or the order in which the sinks and the
       output PMOS start (design failures, 57). With this issue's core the overshoot is
       4.1 (tt), 0.6 (ss_hot), 21.4 (ff_cold) and 18.3% (ss_cold) (``make signoff``,
       2026-12-23).
     - wake prints overshoot_pct at every corner; row wake (1 us) holds it.
   * - R24
     - GSEL = 1 with today's CC, RZ and Cf: pm_dm about 59.2 deg tt, 54.5 deg ff_cold
       (the model's loop equations); a capacitor across Rin1 makes it worse.
     - serious
     - Cf1 a side (cap_mim 14 x 14 um, 0.40 pF tt) from the output to a node that S_C
       (pfet lvt 40/0.35, gate GSB) joins to the summing node in gain 1 and a weak S_H
       (0.42/2, gate GSI) holds at cmfb's sense midpoint in gain 2 (design failures, 81); no switch at a Miller node or
       in series with the outputs. Not the plan's C_sum - Cf (about 1 pF): the margin peaks
       near 0.5 pF as beta at the crossover rises towards 1/2, and Rf (Cf + Cf1) slows
       gain-1 settling (design failures, 77 to 79). Without Cf1 pm_dm_g1 was 57.5 deg at
       ff_cold.
     - Row pm_dm_g1 (loops_g1) at every corner: 61.6 deg at ff_cold, the least, in
       ``signoff sim ... model --corner ff_cold`` of 2026-12-23; planted fault
       circuit_cf1_phase (Cf1's selects on the wrong phases of GSEL: pm_dm_g1 57.5 deg at
       ff_cold). Rows gain_g1, settle_g1, settle_g1_margin, hd3_g1, hd3_g1_margin,
       range_change, model_settle_g1 and vn_out_g1_uv judge the rest of the range.
   * - R25
     - In gain 1 a half-width S_1 against the full-width test switch would leave a test-gain
       error of 1.24% tt and 1.87% ss_cold.
     - serious
     - S_1 a full copy of S_n behind Rin1 (4 + 1/6 units, centred on the Ron/Rf residue and
       the loop's 1/T); the self-test's gain-1 tap paths copy the gain-2 paths and add
       Rin1 - Rin at the string side, selected by kit NAND gates of the selects and GSEL, so
       no switch enters a path. S_1's capacitance at the summing node moved model_settle at
       ff_cold (design failures, 80): Cf re-centred at 20 x 20 um.
     - Rows selftest_gain_g1 and selftest_zero_g1 (selftest_g1) at every corner; the gain-1
       self-test over 20 mismatch samples at tt and ss_cold in ``make mismatch``
       (doc/mismatch.md).
   * - R26
     - The self-test's yield budget left out the resistor mismatch and the offset's weight:
       at the plan's targets about 4% of samples fail.
     - serious
     - \|systematic\| + 3 sigma <= 2%: offset 0.95 mV sigma against the 1.25 mV target
       (row offset_margin), Rin in units of four times the former area, tap paths and
       strings in the same unit, then Rin and Rin1 as arrays of four times that area again
       (Rin's mismatch was the largest term, design failures, 86, 87): every one of 40
       samples within 1.29%, mean + 3 sigma 1.55% at ss_cold (`bash .ci/run`, 2026-12-23).
       The systematic target of 0.3% is not met: 0.08% tt, 0.78 ss_hot, 0.79 ff_cold, 0.59
       ss_cold, since the bench's fixed 200 ohm Rs (4.5% of Rs + Rin) follows no kit
       device; three recorded attempts (design failures, 54).
     - Rows offset_margin, selftest_gain_mc, selftest_zero_mc; the systematic part listed
       in signoff/pending (selftest_systematic).
   * - R27
     - A trim code chosen from the reference string alone cannot absorb the CM error
       amplifier's offset (about 2.7 mV sigma at the output CM).
     - serious
     - The trim search (bench trim) picks the code from the whole driver's output CM: one
       operating point at code 8, the tap table in the decoder's order, a transient at the
       chosen code, for VREF12 = 1.176, 1.200 and 1.224 V. The whole CM loop's offset was
       9.3 mV sigma, not 2.7 (five of 20 samples out of range): cmfb's mirror load went from
       1.5/1 to 3/2, 5.2 mV sigma (design failures, 75). Steps 3.77..3.92 mV nominal, and
       3.72..3.97 mV in every one of 20 mismatch samples with each step an array of 16
       units (design failures, 84, 85).
     - Rows cm_trim_err, cm_trim_step_min and cm_trim_step_max (trim) at every corner;
       the trim search over 20 mismatch samples at tt in ``make mismatch``, its error and
       steps judged in every sample (doc/mismatch.md); planted fault circuit_trim_bit_order (TRIM0 and TRIM1 swapped in
       the decoder: step min -3.92 mV at tt).
   * - R28
     - With CMSEL = 1 in power-down the reference input would float up to VREF12 and lift
       the bias replica's source across off devices.
     - minor
     - CMSEL gated with the enable in cmref (CSI = CMSEL AND EN, two kit NOR3 with ENB on
       two inputs each): in power-down the pin path is on and the string's foot is off
       whatever CMSEL is, and no CMSEL level leaves a lone off PMOS.
     - Row ipd_cmref (ipd_cmref bench, ff, 125 C): the power-down current with CMSEL = 1
       less that with CMSEL = 0, at most 0 (no higher): -0.022 nA (`signoff sim
       signoff/alder_drive.toml ipd_cmref --corner ff_cold`, 2026-12-23; VREF12 2.29 nA and
       VOCMI 0.900 V in both states). Row wake_cmref (wake with CMSEL = 1 at code 8).
   * - Second review, case 1
     - Both outputs at VSS: Rf holds the summing nodes low, pair and tails collapse, the
       bias stays healthy.
     - critical
     - A starter in the core pulls XP/XN down while both outputs are low.
     - Rows no_zero_state (main, after a 10 us ramp with EN high) and zero_state_release
       (zerostate: a bench clamp holds both outputs at VSS, then lets go), every corner.
   * - Second review, case 2
     - The running clock keeps the sequencer drawing current in power-down, unseen by ipd.
     - serious
     - CLK AND EN in a kit and2 ahead of the sequencer; the routed sequencer's kit cells
       (spice/seq_cells.spice, generated from the stock OpenROAD flow's netlist) held in
       reset in the ipd bench.
     - Stretch row ipd: the sequencer's cells add 0.117 uA at ff, 125 C; ipd 3.07 uA
       (signoff/pending, ipd_stretch). The model bench clocks the same cells at 10 MHz for
       the enabled share: 3.0..5.1 uA over the corners.
   * - Own review (this table's last pass)
     - The cmfb error amplifier's tail (nfet_01v8 12/1 under the lvt 2/4 pair) keeps only
       5 mV above Vdsat at ss_hot (71 mV ss_cold, 37 tt): the pair needs most of the 0.9 V
       input CM as VGS at 125 C.
     - minor
     - Open. A wider pair lowers VGS but raises the CM crossover; a lower tail current
       slows the CM loop's recovery. The error amplifier's gain is lowest there (12 at
       ff, 1.62 V, 125 C), which the next row's CM error shows.
     - loops operating point at each corner (device margins read from a scratch copy of the
       loops deck, 2026-12-22); loops prints cm_err_mv and t_cm_1k_db. With the 1.5/1
       mirror load, a scratch copy of the headroom deck that saves XMET's operating point
       (top crest, 2026-12-22) reads 87 mV above Vdsat at ss_cold and 6 mV at ff, 1.62 V,
       125 C, res low.
   * - Own review (crossings after the 320/1 output PMOS)
     - Output CM 7.2 mV low at ff, 1.62 V, 125 C (no_zero_state 7.27 mV against 10 mV):
       the error amplifier's mirror balanced at 35 uA of injection, the loop needed 19.7 uA
       there (design failures, 33).
     - serious
     - Mirror load 1.5/1: balance at about 23 uA, mid-way in the 19.7..36.8 uA that the
       crossings need. The balance is still set by the reference current, not by I_R:
       deriving IBC from the tail line failed (pm_cm 41.9 deg), so an injection outside
       that range would move the error again. Open as a second-order finding.
     - loops cm_err_mv and the zero-state rows at every corner (CI) and at the five
       crossings (``make crossings``, doc/crossings.md).
   * - Own review (crossings)
     - pm_cm 60.9 deg at ss, 1.62 V, -40 C, res low: met by a hair.
     - minor
     - Sense CS 14 x 14 (from 7 x 7): the lag of CS against the error pair's input
       capacitance near the 11 MHz crossover; pm_dm gives 1..2 deg for the added load.
     - Row pm_cm at every corner (CI) and at the five crossings (``make crossings``).
   * - Own review (power-down, after the model)
     - ipd rose as the temperature fell (model bench: 2.92 uA at tt 27 C, 5.42 uA at
       ff_cold -40 C): a DC path, not leakage. In power-down S_n holds both outputs at the
       input's 0.9 V, so the starter's XST1/XST2 stay on and XSTP (gate on VSS) fed them.
     - serious
     - XSTP's gate on ENB, a new core port on its own drawn track (design failures, 46):
       ipd at ff, 1.98 V, 125 C 7.21 -> 3.07 uA, 13 nA at tt 27 C; wake unchanged. The
       rest is the 320/1 lvt output PMOS's leakage (stretch row, open).
     - Stretch row ipd (CI); the model bench's i_off_ua at each corner's own temperature;
       core.toml's DRC and LVS with the new port. With XSTP off in power-down STB has no
       pull-up: a scratch copy of the ipd deck with both inputs at 0 V (outputs 0.27..0.37 V,
       so XST1/XST2 are weak) read STB within 1.5 mV of VSS and 0.055 uA at ff_cold, 3.62
       uA at ff, 125 C, 0.147 uA at ss_hot (`signoff sim` on a scratch configuration,
       --schematic, 2026-12-23): no path opens through XSD1/XSD2.
   * - Own review (noise, from the model)
     - The plan's 300 uV and 59 dB are missed: 306..361 uV, 58.58..59.31 dB. The plan
       assumed Rin/Rf dominate; by device, the amplifier is 60% of the noise power (core
       32%, output sinks 17%, tails 10% at tt), over a 37 MHz noise bandwidth.
     - minor
     - Open: three attempts (design failures, 47); an output series resistor of 2.41 kohm
       meets the budget but slows settling by 35..65% and takes the model off the
       transistors. The specification has no SNR row. Listed in signoff/pending
       (noise_budget).
     - Model bench: vn_out_uv and snr_db at every corner (CI); doc/model_records.md.
   * - Own review (the sequencer's cells)
     - The kit's standard-cell SPICE carries no junction areas (none of its MOS lines has
       ad/as/pd/ps), against the project's rule; and at ss, 125 C the kit's model of the hvt
       PMOS 0.42/0.5 in the flow's three dlygate4sd3_1 hold buffers leaks 0.64 uA each (1.9
       uA of the 2.0 uA power-down current at ss_hot), where ff leaks pA.
     - minor
     - The cells are the kit's, taken as they are: with estimated junction areas
       (W x 0.29 um a side, a side deck at ff, 125 C) the cells draw 3% more (open). The
       delay cells with that device are kept out of hold repair (flow/config.mk): the
       power-down current at ss_hot falls to 0.118 uA, hold slack 0.198 ns.
     - ipd and the model bench's i_off_ua; flow bench (slack, and the cell list against
       spice/seq_cells.spice).
   * - Own review (curves of make signoff, 2026-12-23)
     - Wake at ss_cold overshoots to 0.70 V against a final 0.50 V at about 60 ns after EN
       (doc/wake.png), then settles to 0.1% by 253 ns.
     - minor
     - Open: the CM loop and the bias servo start together at wake; the row holds with 747 ns
       of margin.
     - Row wake at every corner.
   * - Own review (the modes)
     - hd3_g1 at ss_hot is -80.47 dBc against the project's -80 dBc margin row: met by a
       hair (``signoff sim signoff/alder_drive.toml hd3_g1 --corner ss_hot``, 2026-12-23),
       as gain 2's -77.2 dBc there misses it; the top crest's VSD on the output PMOS at
       1.62 V, 125 C sets both. Not a numerical floor: at gain 2's tolerances (reltol 1e-5,
       5 ns step) the same deck gives -80.468 dBc (scratch copy, ss_hot, 2026-12-23).
     - minor
     - Open, with hd3_margin (signoff/pending): the same output stage serves both ranges.
     - Rows hd3_g1 and hd3_g1_margin at every corner (CI); hd3_g1 at the five crossings
       (``make crossings``, doc/crossings.md).
   * - Own review (the modes)
     - model_settle at ff_cold rose from 7.0% to 19.2% once S_1 and Cf1's switches were in
       (design failures, 80): the transistors' step overshoots after slewing and decays
       along the summing node's time constant, which the model's ramp-then-linear step does
       not carry; the 0.1% crossing then moves in jumps with a few percent of C_sum.
     - serious
     - Cf 20 x 20 um re-centres Rf Cf on the larger C_sum (-17% ff_cold .. +15% ss_cold);
       model_settle 7.6% at ff_cold. The model still has no slewing charge on the summing
       node: a change of C_sum or Cf needs the model bench at ff_cold.
     - Row model_settle (locked) and model_settle_g1 at every corner (CI).
   * - Own review (the modes)
     - Cf1 held at the CM reference VOCMI let the wake's output CM swing pump charge into
       the trimmed tap: the trim search's transient did not settle at ss_hot and ff_cold
       (design failures, 81).
     - serious
     - Cf1 held at cmfb's sense midpoint VCMS, which follows the output CM.
     - Rows cm_trim_err (trim, transient from power-down) and wake_cmref at every corner
       (CI).
   * - Own review (crossings, the modes)
     - pm_dm_g1 60.1 deg at tt, 1.8 V, 27 C, res and cap low: met by a hair; Cf1 and Cf fall
       with the cap corner while C_sum, mostly the pair's gates, does not, so the gain-1
       divider's lag returns. pm_cm 61.1 deg at ff, 1.62 V, 125 C, res low (62.4 before
       cmfb's 3/2 mirror load, design failures, 75).
     - minor
     - Open. Cf1's size is flat for pm_dm_g1 at ff_cold (design failures, 78); a Cf1 that
       tracks C_sum (a MOS capacitor of the pair's kind) is not tried yet.
     - Rows pm_dm_g1 and pm_cm at every corner (CI) and at the five crossings (``make
       crossings``, doc/crossings.md).
   * - Own review (CI's time)
     - CI's whole run took 49 min 52 s against the 30 minutes allowed: decks ran at steps
       and over spans far beyond what their figures need (design failures, 83).
     - minor
     - Each deck's step and span cut with its figure compared before and after at the
       corner that binds it (self-test equal to 5 digits, gain 1.9953 both, HD3 -77.309
       against -77.308 dBc, settle within 0.02 ns, main 0.229 against 0.233%, ipd within
       0.01%); the crossings sweep's hd3 post then failed on the shorter record and was
       mended (design failures, 89). CI's whole run 20 min 20 s (`bash .ci/run`, fresh
       clone, 2026-12-23).
     - The whole CI run (``bash .ci/run``), whose time the README states.
   * - Own review (the CM reference)
     - The cmref header gave the tap's settling as tau 27 ns and VOCMI within 0.1 mV in
       150 ns; cmref alone gives 40 ns, and in the whole driver VOCMI follows the CM loop's
       wake, 551..690 ns to 0.1 mV.
     - minor
     - Header corrected with the step arrays (tau 50 ns tt, 63 ns ss_hot); wake_cmref,
       which judges the differential output, 138..443 ns.
     - Row wake_cmref at every corner (CI).

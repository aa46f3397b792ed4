# Offset budget

Not re-run on the present circuit: the budget below is of the core before its pair grew
to 320/0.5 a side and its tails to 66/1 (2026-12-23). On the present circuit the row
offset reads 0.95 mV sigma over 20 fixed-seed samples at tt (`make signoff`, 2026-12-23),
and the Pelgrom sigma of the drawn pair alone is 0.92 mV at the driver's input (model
bench's vos_pair_sigma_mv). The ranking of the terms (the pair first, then the tails)
is why the pair and the tails grew.

Input-referred offset at the driver's input (output offset over the gain), one sigma, by
sensitivity: a scratch operating-point deck (a copy of the driver with the sequencer's
selects tied through kit buffers, so that `.op` runs; not committed) steps each MOS's
threshold by its kit sigma (A/sqrt(WL): nfet_01v8 3.356, nfet_01v8_lvt 5.456,
pfet_01v8_lvt 10.89 mV um) and each res_high_po body by its unit's sigma (body 2.06 %um
over sqrt(w l), head 6.3 %um over sqrt(w)), reads the output change, and sums the 216
terms in quadrature. Run 2026-12-22 on the circuit with the 160/1 output PMOS (the 320/1
PMOS changes the output stage's terms, which are each under 0.21 mV; not re-run).

| term | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| input pair | 1.472 | 1.483 | 1.466 | 1.469 |
| tails XMTP/XMTN | 0.705 | 0.580 | 0.804 | 0.957 |
| loads RL | 0.402 | 0.440 | 0.381 | 0.407 |
| RS halves | 0.188 | 0.168 | 0.200 | 0.217 |
| output PMOS | 0.168 | 0.208 | 0.150 | 0.145 |
| output sinks | 0.126 | 0.151 | 0.118 | 0.100 |
| pair cascodes | 0.101 | 0.127 | 0.094 | 0.091 |
| sink cascodes, outstage mirror | <= 0.026 | | | |
| cmfb, Rf/Rin/RSW, testmux, rest of bias | <= 0.003 | | | |
| **total** | **1.707** | **1.685** | **1.739** | **1.824** |

All in mV. The limit is 3 mV sigma (the specification, section 4); the plan's design
target is 1.5 mV, which the pair alone nearly takes (0.70 mV a side at the amplifier's
input, times 3/2 from the noise gain over the signal gain). It is not met: the pair is in
the drawn core, and a pair of 90/0.5 a side (1.39 mV with stacked tails, by the same
budget) adds about 0.12 pF to C_sum. The tails' term grows at cold with their gm (+24%)
and RS/2 (+10%); stacking each tail as two 66/1 halves it (1.63 mV at ss_cold) but slowed
the wake at ff_cold to 560 ns with the 320/1 output PMOS, so it is not used (the design
failures, 32).

The 20-sample figures scatter about this budget by their own sampling spread (about 16%),
and a seed draws differently when the instance list differs: the CI row's 1.18 mV at tt
runs with the extracted core (16 fingers a side); `signoff sim signoff/alder_drive.toml
offset --samples 20 --schematic` gave 1.96 mV at tt and 2.06 mV at ss_cold; 100 samples at
ss_cold gave 1.74 mV (2026-12-22, 160/1 output PMOS).

What this means for the self-test (the specification, section 4: shorted output within
10 mV, test-mode outputs within 2%): SHORT reads twice the input-referred offset, 3.4 to
3.6 mV sigma, so 10 mV is about 2.8 sigma, and the offset enters PLUS and MINUS as 0.7%
sigma of the 0.5 V test output. The locked rows judge the nominal circuit at every corner,
where both are met. Under mismatch, a normal spread of that sigma puts about 0.5% of parts
outside 10 mV in SHORT (two-sided, 2.8 sigma), and more outside 2% in PLUS or MINUS, where
the strings' and paths' mismatch adds to the offset (doc/mismatch.md; signoff/pending,
selftest_mismatch).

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
9. **HD3 -47.8 dBc at ss_hot and -36.5 dBc at ss_cold** (third whole run): not fixed yet;
   listed in signoff/pending with its figures.
10. **fft.py refused an ngspice record** (hd3 at ss_cold): wrdata wrote a breakpoint's time
   twice. Fix: equal times are merged (the later sample kept) in both tools, with a test.

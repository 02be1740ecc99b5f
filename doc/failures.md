# Design failures

Each entry is a failure met while the circuit was designed and its corners were closed, with its cause and the fix. The figures come from the bench named in each entry, run on the schematic or on the extracted power stage as the entry says, at the state of the circuit described there.

## First cut compressed at 4.8 dBm

The `p1db` bench at tt gave an output P1dB of 4.8 dBm, and the driver (12.5 uA/um, resistive input match) compressed slightly instead of expanding. Two causes were found. The power-stage cascode needed so much gate-source voltage at the current peaks that the lv drains fell into triode, and the driver's gate swing at the chain's P1dB (about 50 mV) was too small to reach its expansion region. The input match became an L section that doubles the gate swing, and the driver moved to 2 uA/um.

## Wide power-stage cascode lost the gain

Widening the hv cascode to 600 um to ease the lv drain lowered the power stage's gain at 5.25 GHz, because the cascode's source capacitance shunted half of the signal current. The cascode is 400 um, with a 140 um lv device at 9.7 mA.

## Driver cascode pole below the band

With the driver's hv cascode at 120 um and 1 uA/um, the pole at its source sat near 2 GHz. S21 fell to 11 dB at ss_hot in the `sparam` bench. The cascode is now 140 um for a 120 um lv device at 2 uA/um, so both run at about the same low density, and the driver carries 0.25 mA a side.

## Regenerative gain and negative output resistance

At one stage the chain showed 21 to 25 dB of S21 with a sharp peak. The `sparam` bench then gave |S22| of 2.07 at 5.02 GHz and a Rollett K of -306 at tt. The power stage alone had a positive output resistance, but with the interstage tank at its gates the feedback through the lv gate-drain capacitance made it negative just below the tank's resonance. In an impedance run of the power stage with that tank, a 30 ohm gate stopper left only 11 to 24 ohm of positive output resistance, while cross-coupled neutralisation (75 fF from each lv drain to the opposite gate) gave 110 to 200 ohm. With neutralisation the whole `signoff run` gives K of at least 77 at every corner, and the honest gain of about 14.5 dB was then raised to 18 dB by doubling the driver width.

## Cascode gate against P1dB over temperature

The same cascode gate voltage sets both the lv drain headroom at the current peak, which limits P1dB, and the lv drain at the current null, which the `lv_drain` row limits to 1.2 V. With the replica stack fed from vdd_pa through rsil and an lv diode under the hv replica, the whole `signoff run` gave 7.42 dBm at ss_hot and 1.274 V at ss_cold. Lowering the voltage with a wider lv diode only traded one miss for the other, because the voltage fell with temperature when it should rise. Replacing the lv diode with rsil alone and feeding the stack from a mirror of the reference overshot the other way (at tt 7.7 dBm with the lv drain at 1.03 V, and 0.88 V at ss_cold). The stack now carries eight times the reference through an hv PMOS mirror, with an rsil resistor and a weak lv diode in parallel under the hv replica.

## Stack mirror collapsed at the cascode switch-on

In the first version of that mirror, the hv cascode of its lv leg took its gate from the line that the mirror feeds, with a 40 uA rsil trickle to start it. The whole `signoff run` then gave a wake-up time of 134 ns at ss_hot and ready before the settled output at every corner. When casc_en closed the transmission gate, charge sharing with the cascode gates pulled the line below the mirror cascode's threshold, the mirror stopped, and only the trickle recharged the line. The cascode now takes its gate from an hv diode in the reference path, so the mirror runs whenever the reference flows and the trickle is gone. That hv diode lifts the iref_pa pin to about 1.7 V, so the reference switch became an hv PMOS. In the `p1db` and `func` benches at the four corners this gives P1dB of 8.45 to 9.62 dBm, an lv drain of 1.056 to 1.181 V and wake-up times of 61 to 75 ns, with ready 9 to 23 ns after the output settles.

## Power-up bench reference pulled below ground

In the first `powerup` bench the reference's set current was an ideal 100 uA sink, which drove its node negative while the supply ramped from zero. The reference is now a resistor to ground on its own supply, which follows the ramp.

## Driver cascode gate slew-limited at ff_hot

The first whole `signoff run` gave a wake-up time of 103 ns at ff_hot, with ready 20 ns ahead of the settled output. The driver's cascode gate rose at 20 mV/ns after casc_en, because its hv PMOS pass device had only the 1.15 V cascode bias on its source and was barely on. Both cores now pass the cascode bias through a transmission gate, and the `func` bench at ff_hot gives 66 ns with ready 17.6 ns after settling.

## Power-stage current followed one reference finger

The power stage's reference diode was one 0.72 um finger mirrored 194 times. The kit's threshold mismatch of 3.9 mV for a square micron gave that finger a sigma of 13 mV, and the `idle` bench at tt with 8 mismatch samples spread the quiescent power from 38.5 to 51.2 mW. The 50 uA pin current is now multiplied by four in a long-channel hv mirror and by four again in an hv PMOS mirror, so that a 16-finger reference diode runs at the pair's own density and sets it twelve times over. With the same bench the power spans 45.96 to 49.09 mW (sigma 1.03 mW, 2.2%).

## Cascode gate moved with the resistor corner

The power stage's cascode bias rested on an rsil resistor carrying a mirrored current, so the cascode gate moved with the resistor's 14% corner and its 3100 ppm/K. With typical transistors and bcs passives the `p1db` bench gave 7.83 dBm, and with wcs passives the lv drain reached 1.247 V. The stack is now an hv diode at the cascode's own density over an lv diode, both fed from the reference, so the gate holds no I·R term.

## lv drain kicked up at the current null

At full swing the lv drain of the power stage rose 0.3 to 0.4 V above the level at which its hv cascode turns off. When the lv device turns off, its drain floats on the junction and overlap capacitance alone, and the hv drain, rising by up to 4 V within a quarter cycle, couples charge into it. Raising the cascode gate for P1dB at 2.3 V therefore raised the lv drain at 2.7 V still faster, and the `swing` bench gave 1.355 V at ss_hot and 2.7 V. A smaller neutralisation capacitor or 100 fF from each lv drain to ground took only 25 to 60 mV off. An 80 fF capacitor from each lv drain to the opposite hv drain cancels the differential part of that charge. In the `p1db` sweep at tt the lv drain peak at 0 dBm fell from 1.42 to 1.04 V and the small-signal gain moved by less than 0.3 dB.

## Drawn wiring detuned the interstage tank

The first drawn pa_core carried 184 fF of wiring on each gate net against the 15 fF that the schematic assumed, and 174 fF on each drain. With it in the chain the `sparam` bench at tt gave its gain peak at 4.77 GHz and only 10.2 dB at 5.25 GHz. The gate tracks moved to narrow Metal5 lanes away from vss, which brought the gates to 58 fF and the drains to 108 fF, and the interstage coil was retuned for the drawn gate load.

## Drawn lv drain capacitance cut the driver's expansion

The drawn core puts about 350 fF of wiring on each lv drain, most of it between the drain and source strips of the 192 fingers and 90 fF between the two sides. The `p1db` bench at ff_hot and 2.3 V fell from 9.09 dBm on the schematic to 6.50 dBm on the extracted core, with the driver's gain change at P1dB down from +3.3 to +1.4 dB. The same run with only the lv drain wiring removed gave 9.32 dBm, which placed the loss there. The extra capacitance left the neutralisation too strong, so the small-signal gain rose and the driver's expansion no longer matched the stage's compression.

## Driver current followed a weak-inversion reference

The driver's 24 um reference diode set a pair five times wider at 2 uA/um, where a threshold error moves the current exponentially, and its cascode bias was a resistor from vdd_pa into a diode stack. The pin current is now multiplied in long-channel hv mirrors into a reference diode as wide as the pair, and a mirrored copy feeds the cascode replica stack. The pair and the diode are built from repeated small cells, each its own instance, because the kit's models draw a length error for each instance, and one 120 um device would carry about 4% of current error from it.

## Gear integration understated the gain

The RF benches integrated with the second-order Gear rule at a relative tolerance of 1e-4. Gear damps a sampled sine, and the loss grows with the step, so through the chain's resonant tanks the gain came out about 0.3 dB low, and P1dB, read where the gain has fallen 1 dB from its small-signal value, moved by up to 0.2 dB with the tolerance. Runs on the extracted chain with `signoff sim`, one corner each:

| Bench, corner | Rule, reltol | Small-signal gain | Figure | CPU |
|---|---|---|---|---|
| `p1db`, tt, 2.5 V | Gear, 1e-3 | 16.71 dB | P1dB 9.81 dBm | 124 s |
| | Gear, 1e-4 | 16.76 dB | 10.01 dBm | 207 s |
| | Gear, 1e-5 | 17.06 dB | 9.87 dBm | 521 s |
| | trapezoidal, 1e-4 | 17.08 dB | 9.80 dBm | 152 s |
| | trapezoidal, 1e-3 | 17.08 dB | 9.79 dBm | 118 s |
| `swing`, tt, 2.7 V | Gear, 1e-4 | 17.09 dB | lv drain 1.1812 V, hv 4.268 V | 371 s |
| | Gear, 1e-5 | 17.37 dB | 1.1847 V, 4.286 V | 888 s |
| | trapezoidal, 1e-4 | 17.39 dB | 1.1809 V, 4.279 V | 283 s |
| | trapezoidal, 1e-3 | 17.39 dB | 1.1802 V, 4.261 V | 151 s |
| `func`, ss_hot | Gear, 1e-4 | 15.15 dB | wake-up 80.712 ns | 395 s |
| | trapezoidal, 1e-3 | 15.23 dB | 80.712 ns | 213 s |

The trapezoidal rule does not damp, and its figures move by less than 0.02 dB in P1dB, 1 mV in the lv drain and 18 mV in the hv peak between the two tolerances, so `p1db`, `swing` and `pa_stage` now integrate with it at 1e-3, in less than half the CPU time. `powerup` keeps Gear at 1e-4, and `func` uses Gear at 1e-3. At ss_cold the trapezoidal rule moved the nanoampere supply currents of `powerup` (2.1 to 9.1 nA on vdd_ctl), which is ringing on the latch's stiff nodes, not a change of the circuit. `func` with the trapezoidal rule stopped with a timestep too small at 59.4 ns, while the level shifters switched, at two crossings (ff, 85 C, 2.3 V and ss, -40 C, 2.7 V); its rows are timing rows and a gain limit 3 dB under the figure. With Gear at 1e-3 `func` takes 244 s at ss_hot against 395 s at 1e-4, its wake-up and ready figures agree within 0.01 ns at ss_hot and at both of those crossings, and its gain reads 14.83 dB against 15.15 dB at 1e-4 and 15.23 dB with the trapezoidal rule, an error of 0.4 dB on the safe side of its 12 dB limit, which the `sparam` rows measure in AC analysis. The P1dB figures recorded before this change were up to 0.2 dB high.

## Capacitor corner against the neutralisation

With the cascode gate free of rsil, the passive corner now works through the cap_cmim neutralisation. The crossing runs (Crossings, Findings) gave P1dB 7.34 dBm at ff, 85 C, 2.3 V with wcs passives, and lv drains of 1.228 V at ss, 85 C, 2.7 V and 1.213 V at tt, 2.7 V with bcs passives. Splitting the ff case showed the capacitors at wcs cost 0.93 dB and the resistors 0.19 dB, and setting single capacitors back to their typical value placed it in the 54 fF lv-drain-to-gate neutralisation (0.38 dB of the 0.93; the drain-source pair 0.06 dB, the output, input and coupling capacitors 0.03 dB or less). More neutralisation than the lv device's gate-drain capacitance raises the small-signal gain and leaves less of the driver's expansion at P1dB. The runs that traded it, `p1db` at 2.3 V and `swing` at 2.7 V on the extracted chain, with both copies of each capacitor scaled in area (experiment copies of the netlists, not committed):

| Neutralisation, scale | Drain-source, scale | P1dB, ff, wcs | P1dB, ss_hot | P1dB, ff_hot | S21 least, 2.3 V | lv drain, ss_hot, 2.7 V |
|---|---|---|---|---|---|---|
| 1.0 (54 fF) | 1.0 (106 fF) | 7.34 dBm | 8.12 dBm | 8.46 dBm | 13.72 dB (ss, bcs) | 1.162 V |
| 0.9 | 1.0 | 7.79 dBm | 8.49 dBm | 8.69 dBm | | |
| 0.8 | 1.0 | 8.13 dBm | 8.77 dBm | 8.87 dBm | 12.84 dB (ss, bcs) | 1.177 V; 8 samples up to 1.196 V |
| 0.7 | 1.0 | 8.41 dBm | 8.99 dBm | 9.00 dBm | 12.42 dB | |
| 0.6 | 1.0 | 8.61 dBm | 9.15 dBm | 9.12 dBm | 12.03 dB | |
| 0.8 | 1.25 | 7.79 dBm | 8.45 dBm | | | 1.134 V (1.198 V at ss with bcs) |
| 0.8 | 1.5 | 7.38 dBm | 8.07 dBm | | | 1.097 V (1.160 V at ss with bcs) |

Less neutralisation buys P1dB at the low supply and costs gain and lv drain at the high supply; more drain-source capacitance buys lv drain and costs both gain and P1dB. At 0.8 the P1dB crossing is met, but the row `lv_drain_mismatch` keeps only 4 mV, the cold rows still miss (1.303 V at ss_cold and 1.221 V at ff, -40 C, both at 2.7 V), and the bcs crossings were not rerun, because they miss at 54 fF already and the lv drain rises as the neutralisation falls. No setting of the two capacitors meets both crossings, so the circuit keeps 54 fF and 106 fF and the passive crossings stand in `signoff/pending`. The fix is the one that the lv drain at the cold corner needs: a cascode gate that falls as the stage supply rises and as the temperature falls, so that the lv drain at 2.7 V no longer binds the neutralisation.

The neutralisation stays at 54 fF and 106 fF. With the generator of the section Cascode gate against its window, every crossing is met: P1dB 8.173 dBm at ff, 85 C, 2.3 V with wcs passives, and the lv drain 1.172 V at ss, 85 C, 2.7 V with bcs passives (Crossings, Findings).

## lv drain at the cold slow corner

The lv drain row is not met on the extracted chain. The power stage's cascode gate comes from an lv diode whose gate voltage rises as the temperature falls, while the drive that sets the peak changes little, so the lv drain is highest at ss_cold. The attempts, each with the `swing` bench at 2.7 V and the `p1db` bench at 2.3 V, were these.

| Attempt | Change | lv drain | P1dB |
|---|---|---|---|
| 1 | stack lv diode of 60 fingers, schematic | 1.039 V at ss_hot | 8.29 dBm at ff_hot |
| 2 | 12 fingers, schematic | 1.249 V at ss_hot | 10.02 dBm at ff_hot |
| 3 | 32 fingers, schematic | 1.104 V at ss_hot, 1.215 V at ss_cold | 9.09 dBm at ff_hot |
| 4 | drawn core, 26 fingers, 12 mA a side, neutralisation rebalanced | 1.161 V at ss_hot, 1.294 V at ss_cold | 8.63 dBm at ff_hot, 8.31 dBm at ss_hot |

Any cascode gate low enough for ss_cold at 2.7 V costs more P1dB at ss_hot and 2.3 V than the row's 0.3 dB of margin there. The next step is a cascode gate that falls as the temperature falls, for example part of the lv diode's voltage replaced by an rsil drop, whose +3100 ppm/K works the other way, sized against the resistor corner at every corner and supply end.

The row is met now, with a generator that rises with temperature instead (section Cascode gate against its window).

## Model's driver sweep without the power stage's load

The first stage sweep for the chain model loaded the driver with the power stage's input alone, its drains tied to vdd_pa. Without the drain swing, the power stage's input impedance differed from the chain's. The driver's small-signal gain then read 0.7 dB low, and its expansion read as much too high. The model's P1dB came out 10.21 dBm against the transistors' 9.79 dBm at tt, 0.43 dB off against the 0.5 dB that the model_p1db row allows (`signoff sim` of the model_fit bench at tt, in a trial configuration). The driver sweep now runs the power stage into xfmr_out and 100 ohm, as in the chain, and the model bench at tt read 9.797 dBm against 9.787 dBm, an error of 0.0098 dB (same trial configuration). The power stage's own sweep, driven at its gates by an ideal source, still reads its gain up to 0.2 dB low near 0 dBm in, which this error includes.

## Two-tone record 6 dB low

The first two-tone record gave each tone half the source EMF of its stated available power, because it took the two-tone envelope's amplitude as shared between the tones. Each tone is its own amplitude there, so every row was driven 6 dB under its label, and the chain's gain read 11 dB instead of 17 dB at tt. The record now takes each tone's EMF from its available power with `modelmeas.source_emf`, and a test plays linear tables that deliver the source's available power to the load through the model in Icarus, and requires each tone's output power to equal its available power. The IM3 record in `doc/im3.md` (`make im3`) is from the corrected code.

## Mismatch at the second corner of each compression row

The mismatch rows now run at two corners each. At ss_hot and 2.3 V, P1dB falls to 7.894 dBm in one sample of 8 (sample 5), where the nominal chain keeps only 0.12 dB over the limit. At ss_cold and 2.7 V every sample of the lv drain misses, 1.268 to 1.3085 V, because the nominal chain already reads 1.288 V there (`make signoff at commit e18a22f`). Both come from the same cascode gate as the open lv drain row above: raising it for P1dB at ss_hot raises the lv drain at ss_cold. No attempt was made on them in this change, and the circuit is unchanged. The fix still to make is a cascode gate that falls as the temperature falls and as the supply rises. After the retune to the faithful view, P1dB at ss_hot and 2.3 V holds in every sample (8.800 to 8.961 dBm, .ci/run at commit b353785), and that row left the pending list. The lv drain samples now hold at ss_hot and still miss at ss_cold (1.2464 to 1.2762 V). With the generator of the section Cascode gate against its window, every sample holds at both corners.

## Common mode oscillated with pad capacitance

With 0.3 pF from each output pin to ground, a common-mode kick into both outputs grew to several volts on the drains near 4 GHz. The cross-coupled drain-source capacitors of the power stage cancel the lv drain's kick in the differential mode and add to the cascode's drain-source feedback in the common mode, so the stage is a common-gate oscillator for the common mode. The coil models made it worse: each half of tank_mid and of the transformer was its own inductor, so the common mode saw the full differential inductance. The halves are now coupled with k of 0.3 to 0.6 (a parameter of both subcircuits), each half sized for its differential inductance. The `sparam_cm` bench at ss_cold, before any damping, gave a common-mode K of -11 with uncoupled halves, -1.08 at k = 0.2 and 12.7 at k = 0.3, so the margin at the low end of the range was thin.

A series R-C on the power stage's cascode gate made it worse (20 ohm and 2 pF: K -16.8 at k = 0, -3.0 at k = 0.3), and so did 5 pF more decoupling there (K -18.9 and -18.2). The damping went instead into the transformer secondary's centre tap, which carries no DC and is a virtual ground for the differential mode. With uncoupled halves at ss_cold, the tap resistance gave K of 1.15 (10 ohm), 3.86 (30 ohm), 5.30 (50 ohm) and 8.7 (100 ohm), with |Delta| least near 50 ohm (0.42). The tap is now 50 ohm of rsil. These trials ran the `sparam_cm` deck with the element added at the top level, in a trial configuration. The kick check is recorded below with the final circuit.

## Interstage tuned to a view that dropped the overlap

The finger merge wrote the power stage's devices with `pre_layout = 0`, which removes gate overlap that Magic never puts back (doc/views.md), so the interstage, the transformer primary and the neutralisation were tuned to about 0.26 fF a finger too little gate capacitance. In the faithful view the chain's gain peak fell from 5.2 to 4.71 GHz and S21 in the band fell to 9.49 dB at tt and 7.30 dB at ss_hot (`signoff sim` of sparam, before the retune). A smaller interstage coil alone brought the peak back but only 12.0 dB at tt, because the tank's impedance falls with its inductance. The chain was retuned with four changes: the input match steps 50 ohm up to about 460 ohm instead of 200 ohm at the driver gates, the interstage halves are 2.55 nH instead of 3.2 nH, the transformer primary halves 2.2 nH instead of 2.6 nH, and the lv neutralisation capacitors 76 fF instead of 54 fF, to cancel the larger gate-drain capacitance of the faithful device. S21 then read 16.89 dB at tt and 14.76 dB at ss_hot, and with the view's fringe uncertainty of 54 fF added to each power-stage gate 14.10 dB at ss_hot and 15.20 dB at ff_hot (sparam in a trial configuration).

## lv drain rose with the coupled coil halves

Coupling the halves lowers the primary's common-mode inductance by (1-k)/(1+k), which put its common-mode resonance with the drain capacitance near the second harmonic. The stage's even-order current then drove a larger common-mode swing at the drains, which the drain-source neutralisation couples onto the lv drains at the current null. The `swing` bench at ss_cold and 2.7 V (5 ps step, trial configurations) read the lv drain at 1.281 V with uncoupled halves, 1.332 V at k = 0.3, 1.377 V at k = 0.45 and 1.340 V at k = 0.6, against 1.288 V on the earlier circuit with its uncoupled model.

The first attempt moved the resonance below the second harmonic with 0.3 pF from each drain to ground and the secondary's tuning capacitor removed. It read 1.254 V, but P1dB at ss_hot and 2.3 V fell to 8.06 dBm and S21 to 13.7 dB with the primary retuned to 1.6 nH, so it was not kept. The second attempt fed the primary's centre tap from vdd through an inductor, which adds only to the common-mode inductance (2 ps step, ss_cold, 2.7 V).

| Tap feed | lv drain | Common-mode K at ss_cold, least over k |
|---|---|---|
| none | 1.3778 V | 239 |
| 0.3 nH | 1.3252 V | not run |
| 0.6 nH | 1.3055 V | 0.79 at k = 0.3 |
| 1.0 nH | 1.2951 V | not run |
| 1.5 nH | 1.2890 V | 42.6 |
| 1.5 nH, 1 ohm, 50 ohm across | 1.2952 V | 3373 |
| 2.0 nH, 0.5 ohm, 100 ohm across | 1.2889 V | 6528 |

The feed is now 2 nH with 0.5 ohm of metal and 100 ohm of rsil across it. The resistor keeps the common mode damped where a bare feed of 0.6 nH made it unstable, and the 12 mV of DC drop cost 0.04 dB of P1dB at ss_hot and 2.3 V (9.154 to 9.110 dBm).

That left the lv drain at ff, -40 C and 2.7 V at 1.2112 V, 7 mV above the earlier circuit on the same bench. The third attempt changed the drain-source neutralisation, with capacitors added at the top level beside the drawn 106 fF (2 ps step, trial configurations).

| Change | lv drain, ss_cold, 2.7 V | lv drain, ff, -40 C, 2.7 V | P1dB, ss_hot, 2.3 V | S21, ss_hot |
|---|---|---|---|---|
| 20 fF less | not run | 1.2511 V | not run | not run |
| as drawn, 106 fF | 1.2894 V | 1.2112 V | 9.110 dBm | 14.75 dB |
| 20 fF more | 1.2626 V | 1.1840 V | 8.886 dBm | 14.17 dB |
| 35 fF more | 1.2427 V | 1.1642 V | 8.727 dBm | not run |

The capacitors are now 126 fF (9.1 um), which keeps 0.9 dB of P1dB margin at ss_hot and 2.3 V for the mismatch samples and the fringe uncertainty.

## Common-mode damping and retune, before and after

The figures below compare the circuit at commit 3988ba8 (uncoupled coil model, earlier merge) with the final circuit, both on the present 2 ps `swing` bench. The earlier circuit ran in trial configurations, and the final one is `.ci/run at commit b353785`. The secondary's 50 ohm tap changed none of these figures on its own (1.3778 V and 4.4199 V at ss_cold with the tap tied straight to ground and with 50 ohm, and 9.1543 dBm both ways), because the held-tone bench gives the output pins no common-mode return.

| Figure | Commit 3988ba8 | Final circuit |
|---|---|---|
| lv drain, ss_cold, 2.7 V | 1.2955 V | 1.2616 V |
| lv drain, ff, -40 C, 2.7 V | 1.2043 V | 1.1879 V |
| hv peak, ss_cold, 2.7 V | 4.5822 V | 4.2404 V |
| hv peak, ff, -40 C, 2.7 V | 4.6007 V | 4.2669 V |
| P1dB, ss_hot, 2.3 V | 8.12 dBm (make signoff at commit e18a22f) | 8.877 dBm |

Every figure is now no worse than before. The centre-tap feed alone had left the lv drain at ff, -40 C and 2.7 V 7 mV higher (1.2112 V), which the larger drain-source neutralisation mended. The lv drain at ss_cold and 2.7 V still misses and stays on the pending list for the cascode-gate work.

## Common-mode kick with pad capacitance

`make -j2 kick` kicks both outputs with 2 mA for 100 ps at 20 ns into the enabled chain, loaded by 100 ohm differential, and reads the drains' common mode just after the kick and over the last 5 ns of an 80 ns run.

| Pad capacitance | tt, after the kick | tt, last 5 ns | ss_cold, after the kick | ss_cold, last 5 ns |
|---|---|---|---|---|
| none | 21.65 mV | 0 mV | 22.01 mV | 0 mV |
| 0.3 pF | 20.73 mV | 0 mV | 21.86 mV | 0 mV |
| 0.75 pF | 10.83 mV | 0 mV | 12.19 mV | 0 mV |
| 1.5 pF | 5.01 mV | 0 mV | 5.81 mV | 0 mV |
| 0.3 pF, tone at -6 dBm available | 11.77 mV | 0.0015 mV | 11.25 mV | 0.38 mV |

Every kick rang down (`make -j2 kick` on the circuit of commit b353785, and again with the same figures on the bench of commit a791340, which runs the six cases in one loop). The figures are peak-to-peak. In the driven run the same run without the kick is subtracted. At ss_cold 3.3% of the kick is left at the end of the driven run. The runs with and without the kick choose their own time steps, and how much of that remainder is their difference was not separated. -6 dBm available lies near the input P1dB of ss_hot and 2.3 V (-5.27 dBm). Before the fix, the review of the drawn chain saw the same kick with 0.3 pF grow to 3.5 to 4 V on the drains.

## Swing bench under-read the cold peaks

The held-tone bench ran with a 5 ps step. At ss_cold and 2.7 V the sampled peaks wandered by a few millivolts from cycle to cycle and read low: the lv drain was 1.3959 V at 5 ps, 1.4028 V at 2.5 ps, 1.4035 V at 2 ps and 1.4055 V at 1 ps, and the hv peak 4.6993, 4.7246, 4.7289 and 4.7386 V (the circuit of that time, run directly with ngspice on the bench's own netlist). The bench now runs at 2 ps, within 2 mV (lv) and 10 mV (hv) of the 1 ps run. At 2 ps every corner settles to a repeating waveform within about 30 ns of the hold's start, so the hold now ends once the lv and hv peaks of the last 15 ns match those of the 15 ns before within 0.05 mV at two checks in a row, and runs its full 100 ns otherwise. The search for the 5 dB drive also runs only where 0 dBm does not already compress the gain by 5 dB. A run at ss_cold and 2.7 V took 55 ns of hold.

## Cascode gate against its window

The first cascode-gate generator, an hv diode at the cascode's density over an lv diode, fed by a PMOS mirror of 0.75 mA, sat outside the window of gate voltages that hold P1dB at 2.3 V and the lv drain at 2.7 V. The map of that window with an ideal source (Cascode-gate window) showed why four attempts had only traded the two rows: the window rises by about 0.1 V from -40 C to 85 C, while the generator was flat over temperature, and the generator rose by 53 mV from 2.3 V to 2.7 V at ss, -40 C, because its PMOS source left saturation at the low supply. No fixed offset of that generator fits the window at both ss, -40 C, 2.7 V and ss, 85 C, 2.3 V.

The generator is now an hv device under an rsil divider, whose output is its gate-source voltage times 1.8 (Cascode-gate window, section The generator). Two attempts were made in this change, each judged on the map first and then by the sign-off:

| Attempt | Change | Figures |
|---|---|---|
| 1 | hv device 25 um wide, divider 800 um over 1000 um, own PMOS diode at a tenth of the old density | every locked corner inside the window on the map; the crossing configuration read P1dB of 7.989 dBm at ff, 85 C, 2.3 V with wcs passives, under the 8 dBm limit, and the lv drain 1.1508 V at ss, 85 C, 2.7 V with bcs (`signoff run signoff/crossings.toml` at commit 7e350f0) |
| 2 | hv device 23.5 um wide, 22 mV higher at 85 C and 12 mV at -40 C | P1dB 8.173 dBm at ff with wcs, lv drain 1.1724 V (85 C) and 1.1468 V (-40 C) at ss with bcs (`signoff run signoff/crossings.toml` at commit 33a0b10, circuit of commit e8ecc0c) |

The rows before and after, on the same benches:

| Figure | First generator (.ci/run at commit b353785) | Attempt 2 (make signoff at commit 6b7a890) |
|---|---|---|
| lv drain, ss_cold, 2.7 V | 1.2616 V | 1.1283 V |
| lv drain, ss_hot, 2.7 V | not recorded here | 1.1514 V |
| lv drain, ff, -40 C, 2.7 V | 1.1879 V | 1.0533 V |
| lv drain, 8 samples, ss_cold, 2.7 V | 1.2464 to 1.2762 V | 1.1118 to 1.1426 V |
| lv drain, 8 samples, ss_hot, 2.7 V | 1.1488 to 1.1778 V | 1.1398 to 1.1654 V |
| P1dB, ss_hot, 2.3 V | 8.877 dBm | 9.218 dBm |
| P1dB, 8 samples, ss_hot, 2.3 V | 8.800 to 8.961 dBm | 9.080 to 9.297 dBm |
| P1dB, 8 samples, ff_hot, 2.3 V | not recorded here | 8.879 to 9.126 dBm |
| hv peak, ss_cold, 2.7 V | 4.2404 V | 4.1323 V |
| hv peak, ff, -40 C, 2.7 V | 4.2669 V | 4.1307 V |

Both mismatch rows now keep the margins aimed at: 0.88 dB of P1dB and 34.6 mV of lv drain in the worst sample. The generator's own mismatch, about 12 mV sigma at the output (Cascode-gate window, section The generator), is the larger part of the lv drain's spread at ss_hot. The two crossings that bind keep less: 0.17 dB of P1dB at ff with wcs, and 27.6 mV of lv drain at ss, 85 C with bcs, which the crossing configuration holds in CI without samples. The map places them: the capacitor corner moves the P1dB edge by 0.12 to 0.13 V, which no generator of MOS devices and rsil ratios can follow, and the generator's process spread, 0.28 V from ff to ss at 85 C, is wider than the window's 0.21 to 0.24 V.


## Cascode gate resistance in the signed-off view

The merge joined all 80 fingers of each power-stage cascode into one device. The kit's hv model takes its gate-resistance offset once per device, so each side's gates had 36 ohm in series where the eight drawn units have 5.4 ohm (Views of the drawn devices, section Gate resistance). Through the gate-drain capacitance the gate then followed its drain, which lifted the lv drain at the current null and cost headroom at the current peak. The lv drain at the cold corner, the cascode-gate window and the generator's sizing were all worked against that artifact. Two more faults came with it: the primary's 2 nH centre-tap feed had 0.5 ohm in series, a Q of 132 where every other coil has 10, and the cascode gate's strap from the units to their decoupling was in no view.

The schematic now lists every device of the power stage as its drawn units, the merge joins fingers only within a unit, the cascode gate is decoupled over each cascode row with a low-resistance strap whose resistance the merged view carries, and the feed has a Q of 10 (6.6 ohm). The driver's cascodes are written as seven units of four fingers a side. The generator was not changed. On the new view its output keeps every aim of 1 dB of P1dB over the limit, 50 mV of lv drain and 0.2 V of hv peak under theirs, at every locked corner, both passive crossings and every sample, so no re-centring was needed. The rerun of `make casc-window` on the new view was started and stopped after 35 of its 115 runs to keep the time for the sign-off, so the window table in Cascode-gate window is still the map of the old view.

| Aim | Worst figure | Where |
|---|---|---|
| P1dB at least 9 dBm | 9.4637 dBm | ff with wcs passives, 85 C, 2.3 V, sample 1 |
| lv drain at most 1.15 V | 0.99254 V | ss with bcs passives, 85 C, 2.7 V, sample 2 |
| hv peak at most 4.57 V | 4.2226 V | ff, -40 C, 2.7 V |

P1dB at the band edges at the corners where it binds is 9.88 to 10.17 dBm at ss_hot and 2.3 V and 9.54 to 9.76 dBm at ff with wcs passives and 2.3 V (rows `p1db_band_edges`, lowest at 5.35 GHz). The worst hv peaks are 4.21 V at ss with bcs passives, -40 C and 2.7 V and 4.16 V in the worst sample at ss_cold and 2.7 V, read from the swing runs' logs.

Every row before and after, on the same benches. Before is `make signoff at commit 6b7a890`; after is `make signoff at commit 0be5a00` for the chain and `signoff run signoff/crossings.toml` in the same run for the crossings.

| Row | Before | After | Unit |
|---|---|---|---|
| S21, differential mode, lowest from 5.15 to 5.35 GHz | 14.209 (ss_hot) | 14.892 (ss_hot) | dB |
| Output P1dB at 5.25 GHz into 100 ohm differential, at both ends of the stage supply | 9.0328 (ff_hot vdd=2.3) | 9.9377 (ss_hot vdd=2.3) | dBm |
| Rollett K, lowest from 0.1 to 20 GHz | 108.46 (ss_cold) | 1659.6 (ss_cold) |  |
| \|Delta\|, highest from 0.1 to 20 GHz | 0.97058 (ss_hot) | 0.9728 (ss_hot) |  |
| Quiescent power, both supplies, in every mismatch sample | 61.462 (tt sample 1) | 61.728 (tt sample 4) | mW |
| Power-down current summed over both supplies | 0.37786 (ff_hot) | 0.37787 (ff_hot) | uA |
| Wake-up from the enable edge to the output within 0.5 dB of final | 79.95 (ss_hot) | 80.521 (ss_hot) | ns |
| Model P1dB against the transistors, absolute difference | 0.1841 (tt) | 0.082585 (ss_hot) | dB |
| Highest drain voltage of the sg13_lv devices of both stages under a held tone at full swing, settled, at both ends of the stage supply | 1.1514 (ss_hot vdd=2.7) | 0.96336 (ss_hot vdd=2.7) | V |
| Whole circuit wakes and amplifies, typical corner | 16.797 (tt) | 16.961 (tt) | dB |
| Whole circuit wakes and amplifies, every corner | 14.948 (ff_hot) | 15.101 (ss_hot) | dB |
| Supply current after power-up in either supply order, and with vdd_pa alone, enable low | 0.62782 (ff_hot) | 0.63096 (ff_hot) | uA |
| The same after power-up in every mismatch sample, since mismatch decides an undefined latch | 0.16179 (tt sample 5) | 0.17628 (tt sample 4) | uA |
| Sequencer self-checking bench around the model, failures | 0 (tt) | 0 (tt) |  |
| Sequencer outputs unknown after reset, Icarus | 0 (tt) | 0 (tt) |  |
| Sequencer routed with the kit's OpenROAD flow, violations | 0 (tt) | 0 (tt) |  |
| Sequencer worst setup or hold slack, slow corner, 5% derate | 0.2903 (tt) | 0.2903 (tt) | ns |
| Sequencer worst setup or hold slack, fast corner, 5% derate | 0.1225 (tt) | 0.1225 (tt) | ns |
| Output P1dB in every mismatch sample, slow and fast corners, 85 C, 2.3 V | 8.8792 (ff_hot vdd=2.3 sample 3) | 9.8779 (ss_hot vdd=2.3 sample 3) | dBm |
| Highest sg13_lv drain voltage under a held tone at full swing in every mismatch sample, slow corner, -40 C and 85 C, 2.7 V | 1.1654 (ss_hot vdd=2.7 sample 1) | 0.97574 (ss_hot vdd=2.7 sample 2) | V |
| PAE at P1dB, typical corner | 10.439 (tt) | 10.928 (tt) | % |
| S11, differential mode, highest from 5.15 to 5.35 GHz | -12.435 (ss_cold) | -12.178 (ss_hot) | dB |
| Gain imbalance between the halves at 5.25 GHz, mismatch samples | 0.0088 (tt sample 1) | -0.002389 (tt sample 1) | dB |
| Phase error from 180 degrees between the halves at 5.25 GHz, mismatch samples | -0.05043 (tt sample 1) | -0.010675 (tt sample 1) | deg |
| ready rises after the output has settled within 0.5 dB | 16.255 (ss_hot) | 15.684 (ss_hot) | ns |
| Driver gain at the chain's P1dB against its small-signal gain, expansion positive | 3.0687 (ss_cold vdd=2.3) | 4.3908 (ss_cold vdd=2.3) | dB |
| Highest sg13_lv drain voltage under a held tone at full swing, fast corner at -40 C and 2.7 V | 1.0533 (ff_hot temp=-40 vdd=2.7) | 0.88697 (ff_hot temp=-40 vdd=2.7) | V |
| Rollett K of the common-mode two-port, lowest from 0.1 to 20 GHz over the coils' centre-tap coupling of 0.3 to 0.6 | 7381.7 (ss_cold) | 14132 (ss_cold) |  |
| \|Delta\| of the common-mode two-port, highest from 0.1 to 20 GHz over the coils' centre-tap coupling of 0.3 to 0.6 | 0.51046 (ss_hot) | 0.51023 (ss_hot) |  |
| Common-mode Rollett K at the highest-gain crossing, fast corner at -40 C and 2.7 V | 5646 (ff_hot temp=-40 vdd=2.7) | 8557 (ff_hot temp=-40 vdd=2.7) |  |
| Common-mode \|Delta\| at the highest-gain crossing, fast corner at -40 C and 2.7 V | 0.35379 (ff_hot temp=-40 vdd=2.7) | 0.35086 (ff_hot temp=-40 vdd=2.7) |  |
| Highest sg13_hv drain-source voltage under a held tone at full swing, 90% of the hv NMOS's least off-state breakdown of 5.3 V | 4.1323 (ss_cold vdd=2.7) | 4.1489 (ss_cold vdd=2.7) | V |
| Highest sg13_hv drain-source voltage at full swing, fast corner at -40 C and 2.7 V | 4.1307 (ff_hot temp=-40 vdd=2.7) | 4.2226 (ff_hot temp=-40 vdd=2.7) | V |
| The model's own output P1dB from the stage sweeps at the corner, without the chain's transistors | 9.0858 (ss_hot) | 10.02 (ss_hot) | dBm |
| Output P1dB at 5.15 and 5.35 GHz, slow corner, 85 C, 2.3 V, no limit | not run | 10.17 (ss_hot ftone=5150000000.0 vdd=2.3) | dBm |
| Crossings: P1dB, ff with wcs passives, 85 C, 2.3 V | 8.173 (commit 33a0b10) | 9.5634 | dBm |
| Crossings: lv drain, ss with bcs passives, 85 C and -40 C, 2.7 V | 1.1724 (commit 33a0b10) | 0.98023 (85 C) | V |
| Crossings: P1dB in 8 samples, ff with wcs passives, 2.3 V | not run | 9.4637 (sample 1) | dBm |
| Crossings: lv drain in 8 samples, ss with bcs passives, 85 C, 2.7 V | not run | 0.99254 (sample 2) | V |

The lv drain fell by about 0.19 V and P1dB at the binding corner rose by about 0.9 dB, although the feed at Q 10 now drops 0.16 V more. The hv peak at ff, -40 C and 2.7 V rose by 92 mV, because the cascode gate no longer gives way to its drain. The power stage's own row on its extracted layout and the per-finger view are in the README's table.

## PAE at P1dB on the drawn core

PAE at P1dB read 10.9% at tt against the stretch row's 15%. `make power-split` runs the `p1db` bench at tt, 2.5 V and 5.25 GHz with the branch currents of every coil saved, and parts the DC power and the losses at the P1dB point (scripts/power_split.py). On commit e8c582b's circuit it gave this split.

| Part | mW |
|---|---|
| DC power, power-stage drains | 113.4 |
| DC power, driver drains | 7.8 |
| DC power, bias generators, gate feeds and level shifters | 7.2 |
| Tone out of the power-stage drains | 18.8 |
| Lost in the primary and its feed by the drain DC | 19.4 |
| Lost in the transformer by the signal | 4.4 |
| Tone into the load | 14.4 (11.57 dBm) |

The power stage turned only 20% of the DC at its pins into the tone, although it compressed against its knee with 1.64 V of drain swing on 2.06 V of drain DC. The drains saw the primary as 113 + j142 ohm (differential), so most of the stage's current at the tone was reactive. The same bench gave 17.7% with the schematic of pa_core, 14.9% with the 0.22 pF of extracted capacitance on d_p and d_n left out, and 13.9% with the 0.80 pF on src_p and src_n left out. The drawn drain capacitance, about 100 fF a side more than the schematic's wire estimate, had moved the primary's resonance below the band, and the primary's load line left the stage's current unused.

Three attempts were made, each run with the `p1db` bench at tt, 2.5 V and 5.25 GHz on the extracted power stage.

| Attempt | Change | P1dB | DC power at P1dB | PAE | Small-signal gain |
|---|---|---|---|---|---|
| before | | 11.57 dBm | 128.4 mW | 10.93% | 17.35 dB |
| 1 | reference diode's source at 14 fingers, 0.7 mA | 11.89 dBm | 135.6 mW | 11.02% | 15.73 dB |
| 1 | the same at 10 fingers, 0.5 mA | 12.04 dBm | 139.5 mW | 10.88% | 13.91 dB |
| 2 | secondary tuning 0.3 pF | 11.41 dBm | 122.1 mW | 11.11% | 17.89 dB |
| 2 | secondary tuning 0.2 pF | 11.16 dBm | 115.4 mW | 11.11% | 18.37 dB |
| 2 | secondary tuning 0.1 pF | 10.84 dBm | 109.0 mW | 10.96% | 18.76 dB |
| 3 | primary 1.6 nH a half, Q 10 | 13.16 dBm | 129.1 mW | 15.77% | 18.65 dB |
| 3 | primary 1.4 nH a half, Q 10 | 13.66 dBm | 130.9 mW | 17.47% | 18.85 dB |
| 3 | primary 1.2 nH a half, Q 10 | 13.99 dBm | 133.6 mW | 18.42% | 18.77 dB |

Less current in the power stage stopped because the stage then expands on its own, so P1dB moves to a higher drive where its class-AB current is as high as before, and PAE stays at 11%. The secondary tuning raised the gain but not the share of the drains' current that is real, and PAE stayed at 11%. The primary at 1.4 nH a half, with its resistance scaled to keep Q at 10 (4.62 ohm), tunes out the drawn drain capacitance and lowers the load line, so the same DC current gives 2.1 dB more tone at the drains. It is the chosen circuit. 1.2 nH gains one point more for 2.7 mW more DC at P1dB and a lower load line again, whose current the straps and the lv drains would carry. A first pass that scaled the inductance alone, with the resistance held at 7.26 ohm and so a Q below 10, gave 12.0%, 13.2% and 14.3% at 2.0, 1.8 and 1.6 nH, and set the direction.

The two currents were also tried together on the 1.4 nH primary. At 0.6 mA of reference the quiescent power falls from 61.1 to 40.6 mW (`idle`, tt) with PAE at 17.7%, but the gain falls 2.6 dB (S21 13.40 dB at ff_hot), the hv peak at ff, -40 C and 2.7 V rises from 4.12 to 4.36 V, and at ff_hot and 2.7 V the gain no longer falls 1 dB within the `p1db` bench's sweep, which ends at 0 dBm. At 0.7 mA the quiescent power is 45.8 mW. Neither was taken, so the quiescent power stays above the aim of 45 mW.

The split of the chosen circuit is in the datasheet (Power at P1dB). The power stage now turns 31% of the DC at its pins into the tone. Of the 131 mW at P1dB, 17.2 mW is still lost in the DC resistance of the primary and its feed, whose Q of 10 holds at DC too in the lumped model, and 7.2 mW is taken by the bias generators.

The rows that moved, before in `make signoff at commit 0be5a00` and after in `make signoff at commit 44f520c`. Every margin of the cascode-gate work still holds: P1dB at least 9 dBm, the lv drain at most 1.15 V and the hv peak at most 4.57 V in every sample, corner and passive crossing.

| Row | Before | After | Unit |
|---|---|---|---|
| Output P1dB, worst corner (ss_hot, 2.3 V) | 9.938 | 12.022 | dBm |
| Output P1dB, worst mismatch sample | 9.878 | 11.934 | dBm |
| Output P1dB, ff with wcs passives, 2.3 V, worst of 8 samples | 9.464 | 11.344 | dBm |
| S21, lowest in the band (ff_hot) | 14.892 | 16.294 | dB |
| PAE at P1dB, tt | 10.928 | 17.470 | % |
| lv drain at full swing, locked corners (ss_hot, 2.7 V) | 0.963 | 1.000 | V |
| lv drain, worst mismatch sample | 0.976 | 1.013 | V |
| lv drain, ss with bcs passives, 85 C, 2.7 V, worst of 8 samples | 0.993 | 1.023 | V |
| hv peak at full swing, ff, -40 C, 2.7 V | 4.223 | 4.121 | V |
| hv peak at full swing, ss with bcs passives, -40 C, 2.7 V | 4.21 | 4.28 | V |
| Model's own P1dB, ss_hot | 10.02 | 11.975 | dBm |
| Quiescent power, worst of 8 samples at tt | 61.73 | 61.74 | mW |

The lv drain rose by 30 to 37 mV with the retune, and the hv peak rose by 70 mV at ss with bcs passives and fell by 100 mV at ff, -40 C. Which part of the new load line moves them was not isolated.

## Planted fault escaped after the retune

The planted fault that gives the driver's reference diode 15 of its 30 cells was caught by the model's P1dB row while that P1dB was near 10 dBm. The 1.4 nH primary raised the model's P1dB at ss_hot from 10.02 to 11.975 dBm, and with the fault it now reads 9.582 dBm, above the row's 8 dBm (`.ci/run` at commit f02b976). The fault stays in and is listed in `signoff/pending`. The row model_fit_expansion now holds the model's driver expansion at its P1dB at 0 dB or more, and the fault that writes the reference cells with the finger width as their width takes that expansion to -0.09 to -0.21 dB, so it is caught (`make signoff at commit 44f520c`).

## Drawn driver lost its gain at the cascode source

The first drawing of drv_core, put into the chain in place of its schematic, took S21 down by 5 to 8 dB, to 8.4 dB at ss_hot against the limit of 12 dB (`signoff sim` of sparam on a trial copy). The extraction put about 160 fF on each of src_p and src_n, the node between the lv pair and its hv cascode: the seven cascode units a side, each with its gate riser running the full height of the unit beside the source strips, and source tracks 1 um wide. At 0.25 mA a side the cascode's 1/gm is about 200 ohm, and 160 fF is 190 ohm at 5.25 GHz, so that capacitance set a pole in the band and took half of the signal current before it reached the cascode.

Each change was run with the `sparam` bench at the four locked corners on a trial copy, with every other block as it stood.

| Attempt | Change | Result |
|---|---|---|
| 1 | the layout trimmed: cascode-gate risers ended at the gate bar, source tracks 0.5 um on the lv side and 0.6 um on the cascode side, the cascode-gate strap 1.0 um, the rows lifted 0.4 um to keep the Metal5 spacing | S21 recovered partly; the intermediate figures were not kept |
| 2 | the cascode five units a side instead of seven, and a sixth reference cell, so the pair runs at 0.3 mA a side and 2.5 uA/um | S21 least 13.78 dB at ss_hot, 15.07 at ff_hot, 16.19 at tt, 16.66 at ss_cold |
| 2 | the cascode four units a side | S21 least 13.0 dB; the cascode's own density rose too far |
| 3 | the interstage coil 2.4 to 2.85 nH a half, and the input match retuned | no gain over 2.55 nH and the match as it was |

The circuit of attempt 2 with five units was kept, with the layout of attempt 1. The wake-up grew from 80.5 to 89.9 ns at ss_hot and ready's margin after the settled output fell from 15.7 to 6.35 ns, because the drawn driver's cascode gate settles more slowly: the output settles 31.3 ns after casc_en instead of 21.9 ns (`signoff sim` of func at ss_hot on the trial copy), and the model's settling time follows. The rows before and after, from `make signoff at commit 44f520c` and from the sign-off of this section's circuit, are in the next section.

## A layout fault that only the drawing can show

A slip in the drawing that breaks a connection, such as the reference diode's drain wired to one side's cells, never reaches a row: the sign-off compares the extracted netlist with the schematic before it simulates, and refuses a netlist that differs. A slip that keeps the connections and adds capacitance reaches the rows, but the driver's expansion (row drv_expansion_drawn) holds against it: 60 fF from d_p to the gate-bias line left the expansion at 5.92 dB, and 30 fF from each drain to its own gate (Miller) at 4.82 dB, both at tt (`drv_stage` on a trial copy). The driver's gain falls first, so drv_core's configuration carries a second row on the same bench, the small-signal gain at -22 dBm at the specification's least S21 of 12 dB, and the planted fault draws the cascode's drain tracks 20 um wide instead of 2 um. It took that gain to 9.3 dB at tt and 6.4 dB at ss_hot in a trial run, and the fault is caught by the row drv_gain_drawn in `signoff/drv_core.toml`.


## Every row before and after the drawn driver and level shifter

Before is `make signoff at commit 44f520c`, with pa_core drawn and the driver and level shifter as schematics with estimated wire loads; after is `make signoff at commit c70ddbd`, with all three drawn and extracted. The crossing rows are from `signoff/crossings.toml` in the same two runs (before from the README's notes of that run). "new" marks a row that did not exist before. No row moved past its limit. S21 lost 2.5 dB of its 4.3 dB of margin, and the gain of the whole circuit about 2 dB, from the drawn driver's cascode source (section "Drawn driver lost its gain at the cascode source"). The lv drain and the hv peak at full swing fell, by 20 to 25 mV and by about 0.2 V; which part of the drawn driver moved them was not isolated. Wake-up rose by 9.3 ns and ready's margin fell from 15.7 to 6.35 ns, because the drawn driver's cascode gate settles later.

| Row | Limit | Before | After | Unit |
|---|---|---|---|---|
| S21, differential mode, lowest from 5.15 to 5.35 GHz | at least 12 | 16.294 | 13.778 | dB |
| Output P1dB at 5.25 GHz into 100 ohm differential, at both ends of the stage supply | at least 8 | 12.022 | 12.015 | dBm |
| Rollett K, lowest from 0.1 to 20 GHz | at least 1 | 1266.5 | 761.58 |  |
| \|Delta\|, highest from 0.1 to 20 GHz | at most 1 | 0.96793 | 0.9689 |  |
| Quiescent power, both supplies, in every mismatch sample | at most 80 | 61.74 | 62.886 | mW |
| Power-down current summed over both supplies | at most 2 | 0.37787 | 0.37692 | uA |
| Wake-up from the enable edge to the output within 0.5 dB of final | at most 100 | 80.521 | 89.855 | ns |
| Model P1dB against the transistors, absolute difference | at most 0.5 | 0.17586 | 0.24117 | dB |
| Highest drain voltage of the sg13_lv devices of both stages under a held tone at full swing, settled, at both ends of the stage supply | at most 1.2 | 0.99969 | 0.97744 | V |
| Whole circuit wakes and amplifies, typical corner | at least 12 | 18.474 | 16.629 | dB |
| Whole circuit wakes and amplifies, every corner | at least 12 | 16.64 | 14.374 | dB |
| Supply current after power-up in either supply order, and with vdd_pa alone, enable low | at most 2 | 0.63096 | 0.61393 | uA |
| The same after power-up in every mismatch sample, since mismatch decides an undefined latch | at most 2 | 0.17628 | 0.17989 | uA |
| Sequencer self-checking bench around the model, failures | at most 0 | 0 | 0 |  |
| Sequencer outputs unknown after reset, Icarus | at most 0 | 0 | 0 |  |
| Sequencer routed with the kit's OpenROAD flow, violations | at most 0 | 0 | 0 |  |
| Sequencer worst setup or hold slack, slow corner, 5% derate | at least 0 | 0.2903 | 0.2903 | ns |
| Sequencer worst setup or hold slack, fast corner, 5% derate | at least 0 | 0.1225 | 0.1225 | ns |
| Output P1dB in every mismatch sample, slow and fast corners, 85 C, 2.3 V | at least 8 | 11.934 | 11.957 | dBm |
| Highest sg13_lv drain voltage under a held tone at full swing in every mismatch sample, slow corner, -40 C and 85 C, 2.7 V | at most 1.2 | 1.0127 | 0.98764 | V |
| PAE at P1dB, typical corner | at least 15 | 17.47 | 17.324 | % |
| S11, differential mode, highest from 5.15 to 5.35 GHz | at most -8 | -12.181 | -12.869 | dB |
| Gain imbalance between the halves at 5.25 GHz, mismatch samples | no limit | -0.001254 | -0.008426 | dB |
| Phase error from 180 degrees between the halves at 5.25 GHz, mismatch samples | no limit | -0.007651 | -0.025119 | deg |
| ready rises after the output has settled within 0.5 dB | at least 0 | 15.684 | 6.3502 | ns |
| Driver gain at the chain's P1dB against its small-signal gain, expansion positive | at least 0 | 4.6876 | 4.4622 | dB |
| Highest sg13_lv drain voltage under a held tone at full swing, fast corner at -40 C and 2.7 V | at most 1.2 | 0.88962 | 0.88738 | V |
| Rollett K of the common-mode two-port, lowest from 0.1 to 20 GHz over the coils' centre-tap coupling of 0.3 to 0.6 | at least 1 | 17486 | 18484 |  |
| \|Delta\| of the common-mode two-port, highest from 0.1 to 20 GHz over the coils' centre-tap coupling of 0.3 to 0.6 | at most 1 | 0.51195 | 0.51216 |  |
| Common-mode Rollett K at the highest-gain crossing, fast corner at -40 C and 2.7 V | at least 1 | 10801 | 11236 |  |
| Common-mode \|Delta\| at the highest-gain crossing, fast corner at -40 C and 2.7 V | at most 1 | 0.37537 | 0.37557 |  |
| Highest sg13_hv drain-source voltage under a held tone at full swing, 90% of the hv NMOS's least off-state breakdown of 5.3 V | at most 4.77 | 4.1517 | 3.9579 | V |
| Highest sg13_hv drain-source voltage at full swing, fast corner at -40 C and 2.7 V | at most 4.77 | 4.1214 | 3.8929 | V |
| The model's own output P1dB from the stage sweeps at the corner, without the chain's transistors | at least 8 | 11.975 | 11.955 | dBm |
| The model's driver gain at the model's own P1dB against its small-signal gain, from the stage sweeps at the corner, expansion positive | at least 0 | 4.9782 | 4.6971 | dB |
| Output P1dB at 5.15 and 5.35 GHz, slow corner, 85 C, 2.3 V, no limit | no limit | 12.231 | 12.146 | dBm |
| Highest sg13_lv drain voltage of the power stage alone, from its extracted layout, driven through the interstage tank into the output transformer and 100 ohm, at full swing, settled, at both ends of the stage supply | at most 1.2 | 0.94764 | 0.94764 | V |
| Driver gain at the P1dB of its own stepped tone against its small-signal gain, from its extracted layout, driven through the input match and loaded by the interstage tank and the drawn power stage, expansion positive | at least 0 | new | 4.4638 | dB |
| Gain at 5.25 GHz and -22 dBm available from the driver's stepped tone, from its extracted layout, driven through the input match and loaded by the interstage tank, the drawn power stage and 100 ohm, at the specification's least S21 | at least 12 | new | 15.234 | dB |
| Worst of the four delays from in to out and outb, both edges, at half swing, driven through sg13g2_buf_2 and loaded with the gates that XLS_CASC drives in the chain. The casc_en path (buffer, level shifter and cascode-gate switch) has 15 ns in all, and the bias_en path two 80 MHz cycles (25 ns), so the casc_en path binds. The level shifter is given a third of it, and the buffer and the switch settling the cascode gates the rest. | at most 5 | new | 4.5761 | ns |
| Highest out while vdd_pa ramps in 10 ns and in 1 us with vdd_ctl at 0. The limit is 0.1 V under the 0.50 V threshold of sg13_hv_nmos at ff, 85 C (100 nA W/L at 0.1 V drain), the lowest of the four corners, where the 30 um of casc_on switches pass under 1 uA. It is held at every corner, because out rises highest at ss_cold. | at most 0.4 | new | 0.35967 | V |
| S21, differential mode, lowest from 5.15 to 5.35 GHz, Magic's per-finger view | at least 12 | 17.975 | 16.979 | dB |
| Output P1dB at 5.25 GHz into 100 ohm differential, Magic's per-finger view | at least 8 | 14.061 | 14.097 | dBm |
| Output P1dB at 5.25 GHz, passive crossings, 85 C, 2.3 V (ff with wcs) | at least 8 | 11.498 | 11.524 | dBm |
| Output P1dB in every mismatch sample, ff with wcs passives, 85 C, 2.3 V | at least 8 | 11.344 | 11.437 | dBm |
| Highest sg13_lv drain at full swing, passive crossings, 2.7 V (ss with bcs, 85 C) | at most 1.2 | 1.0105 | 0.99305 | V |
| Highest sg13_lv drain at full swing in every mismatch sample, ss with bcs passives, 85 C, 2.7 V | at most 1.2 | 1.0234 | 1.0034 | V |
| Output P1dB at 5.15 and 5.35 GHz, ff with wcs passives, 85 C, 2.3 V, highest of the two | no limit | 11.71 | 11.659 | dBm |

## Sign-off time

`.ci/run` at commit 44f520c took 52.9 minutes against the aim of 30. Four changes were made, each checked on the figures before it was kept.

| Attempt | Change | Check | Time |
|---|---|---|---|
| 1 | the KLU solver in every configuration's ngspice options | lv drain 0.99969 V at ss_hot, 2.7 V, and lv drain 0.88962 V and hv peak 4.1214 V at ff, -40 C, 2.7 V, unchanged (`signoff sim` of swing) | ngspice runs 1.74 times faster |
| 2 | the held tone's early end also after the search, and its peaks compared within 0.5 mV instead of 0.05 mV | ff, -40 C, 2.7 V: hold 55 ns instead of 100 ns, lv drain 0.8 mV higher, hv peak unchanged (`signoff sim` of swing) | most holds 45 ns instead of 100 ns |
| 3 | the search of `swing` run first, paused at the end of each step and stopped at the first step that compresses the gain by 5 dB, instead of a 0 dBm run, a whole search to +8 dBm and then the hold | every figure of the post script identical at tt, 2.7 V, at 27 C and -40 C (`signoff sim` of swing, side by side with the bench before) | a `swing` run 108 s instead of 142 s on a quiet machine |

`make signoff at commit c70ddbd`, with all three and with drv_core and lvl_shift drawn and signed off in their own configurations, took 32.4 minutes, and `.ci/run` at commit 5053d42 took 32.7 minutes, over the aim. Its runs then added up to 216 CPU minutes without the planted faults, 27 minutes at 8 cores. The hold runs on a 2 ps grid where each point takes about three Newton iterations, and 84% of the time goes into evaluating the devices (ngspice's `rusage` on a `swing` run at tt). A fourth attempt took out work done twice and the tail of the chain's planted faults. The sign-off ran `model_fit` and `model` at the same four corners, and `model` repeats every stage sweep of `model_fit`; the rows of the model's own P1dB and driver expansion now read the same figures from `model`, which also runs the chain's stepped tone beside its sweeps in a second ngspice process (`signoff sim` of model at tt: the same 13.5704 dBm, 13.7601 dBm and error, in 109 s instead of 201 s). The sign-off gives each planted fault its configuration's runs divided among the faults, so the chain at 6 runs gave each of its four faults one, and the driver-reference fault ran its four `model` corners one after another, 444 s on few cores; the chain's lane now asks for 8, and the per-finger view, one run of 452 s, has a lane of its own. `.ci/run` at commit 24ffdd8 then passed in 26.6 minutes, with the chain's planted faults taking 222 s instead of 444 s. In one side-by-side run of `swing` at tt, 2.7 V, 27 C and -40 C, a looser absolute current tolerance (1e-10 A) took 3 to 8% less time and moved the hv peak by 1 mV, and a looser voltage tolerance (1e-5 V) took 4 to 5% less time with the same figures. Neither was kept: the gain is within the spread of run times on this machine and would not bring the sign-off under the aim. Fewer runs, which the locked mismatch rows fix at 8 samples at two corners each, or a coarser grid, which reads the peaks low, were not needed.

On a later machine of the same kind, `.ci/run` at commit db3bc24, which changed only the README, took 34.3 minutes and 242 CPU minutes for the work that took 26.6 and 187 at commit 24ffdd8. The chain took 1874 s and the crossings 1489 s, against 1453 s and 1140 s before. The same `p1db` deck at tt and 2.3 V took 86 s of CPU time alone, 68 to 75 s with four copies at once, 72 to 81 s with eight, 75 to 81 s with nine, 87 to 95 s with ten and 90 to 98 s with twelve. A fifth attempt therefore asked for fewer runs at a time: the chain on 6, the per-finger view, lvl_shift, the crossings and pa_core one after another on 3, and drv_core on 1. `.ci/run` at commit 514d271 took 34.7 minutes and 229 CPU minutes, and it was reverted. The chain's spec rows ended at 1498 s, but with 6 runs its four planted faults got one each. The driver-reference fault then ran its four `model` corners one after another, a tail of 532 s, as at commit c70ddbd. The work itself bounds the time. 229 CPU minutes, nearly all of them the sign-off's runs, are 28.6 minutes on 8 cores with no core ever idle, so no order of the lanes brings `.ci/run` under 30 minutes on this machine. Fewer or cheaper runs would, but the locked rows and the project's own rows fix the runs, and a coarser grid reads the peaks low. This stays open as `ci:time` in `signoff/pending`.

## Planted-fault builds raced in the kit's PCell library

`.ci/run` at commit a967dce read SIGNOFF FAIL for the chain: the build of the planted fault pulldown_wrong_node stopped in KLayout with "No such file or directory: '/tmp/bondpad_code_pre.py'". The sign-off builds the chain's planted faults side by side, and three of them run `make layout extract`. The kit's PCell library writes a preprocessed copy of a PCell module to that fixed name in the temporary folder, loads it and removes it, so a second KLayout run at the same moment can lose the file. Three `make layout` runs side by side in copies of the tree failed once in six with the old Makefile and not in nine with the fix: `make layout` and `make layout-png` now give each KLayout run a TMPDIR of its own.

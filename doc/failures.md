# Design failures

Each entry is a failure met while the first circuit was designed, with its cause and the fix. The figures come from the bench named in each entry, run on the schematic at the state of the circuit described there.

## First cut compressed at 4.8 dBm

The `p1db` bench at tt gave an output P1dB of 4.8 dBm, and the driver (12.5 uA/um, resistive input match) compressed slightly instead of expanding. Two causes were found. The power-stage cascode needed so much gate-source voltage at the current peaks that the lv drains fell into triode, and the driver's gate swing at the chain's P1dB (about 50 mV) was too small to reach its expansion region. The input match became an L section that doubles the gate swing, and the driver moved to 2 uA/um.

## Wide power-stage cascode lost the gain

Widening the hv cascode to 600 um to ease the lv drain lowered the power stage's gain at 5.25 GHz, because the cascode's source capacitance shunted half of the signal current. The cascode is 400 um, with a 140 um lv device at 9.7 mA.

## Driver cascode pole below the band

With the driver's hv cascode at 120 um and 1 uA/um, the pole at its source sat near 2 GHz. S21 fell to 11 dB at ss_hot in the `sparam` bench. The cascode is now 140 um for a 120 um lv device at 2 uA/um, so both run at about the same low density, and the driver carries 0.25 mA a side.

## Regenerative gain and negative output resistance

At one stage the chain showed 21 to 25 dB of S21 with a sharp peak. The `sparam` bench then gave |S22| of 2.07 at 5.02 GHz and a Rollett K of -306 at tt. The power stage alone had a positive output resistance, but with the interstage tank at its gates the feedback through the lv gate-drain capacitance made it negative just below the tank's resonance. A 30 ohm gate stopper moved it only partly. Cross-coupled neutralisation (75 fF from each lv drain to the opposite gate) made K larger than 100 at every corner, and the honest gain of about 14.5 dB was then raised to 18 dB by doubling the driver width.

## Cascode gate against P1dB over temperature

The same cascode gate voltage sets both the lv drain headroom at the current peak, which limits P1dB, and the lv drain at the current null, which the `lv_drain` row limits to 1.2 V. Lowering it with a wider lv diode in the replica stack trades one for the other: ss_cold has the highest lv drain and ss_hot the lowest P1dB. With the diode at an eighth of the main density, both rows stand close to their limits, and the misses are listed in `signoff/pending`. A cascode bias that falls at cold and rises at hot would serve both, and is the next change.

## Power-up bench reference pulled below ground

In the first `powerup` bench the reference's set current was an ideal 100 uA sink, which drove its node negative while the supply ramped from zero. The reference is now a resistor to ground on its own supply, which follows the ramp.

## Driver cascode gate slew-limited at ff_hot

The first whole `signoff run` gave a wake-up time of 103 ns at ff_hot, with ready 20 ns ahead of the settled output. The driver's cascode gate rose at 20 mV/ns after casc_en, because its hv PMOS pass device had only the 1.15 V cascode bias on its source and was barely on. Both cores now pass the cascode bias through a transmission gate, and the `func` bench at ff_hot gives 66 ns with ready 17.6 ns after settling.

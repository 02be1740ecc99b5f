# Cascode-gate window

The power stage's cascode gate sets two limits at once. At the current peak the lv drain must stay high enough for the lv device to deliver the current, which sets P1dB at the low end of the stage supply. At the current null the hv device turns off and the lv drain floats up towards the cascode gate less an hv threshold, plus the kick that the rising hv drain couples in, which must stay below 1.2 V at the high end. A third limit is the hv drain-source peak, which rises with the gate because the output then swings further. The voltages on the cascode bias that hold all three form a window, and the generator must stay inside it at every corner, supply end, passive corner and mismatch sample.

## How the window is mapped

`benches/casc_window.sp` replaces the generator with an ideal source on `casc_bias`, behind the transmission-gate switch and the 1.35 pF decoupling, so the drive's pump through the cascode's gate-drain capacitance and the switch's damping stay as drawn. `make -j8 casc-window` writes these lines into copies of the `swing` and `p1db` benches and sweeps the source over four voltages at each place. `make casc-window-table` reads the runs, finds each edge by linear interpolation between the two voltages that bracket it, and writes the table below and `doc/cascode_window.png`. An edge that lies outside the sweep is extended along the end segment and marked "x".

| Edge | Bench and supply | Target | Margin it keeps to the limit |
|---|---|---|---|
| P1dB edge, lowest voltage | `p1db` at 2.3 V | 8.5 dBm | 0.5 dB over the 8 dBm limit |
| lv edge, highest voltage | `swing` at 2.7 V and 2.3 V | 1.17 V | 30 mV under the 1.2 V limit |
| hv edge, highest voltage | `swing` at 2.7 V | 4.77 V | 90% of the hv NMOS's 5.3 V minimum off-state breakdown |

The places are the locked corners, ff at -40 C and 2.7 V, and the passive crossings of `benches/crossings.toml` (ss with bcs passives and ff with wcs passives at 85 C and -40 C, tt with either). Eight mismatch samples with the ideal source, at ss_hot and ff_hot for P1dB and at ss_cold and ss_hot for the lv drain, give each edge the spread of its worst sample, carried along the sweep's slope. With the generator out of the chain these spreads are small: 14 to 18 mV for the P1dB edge, 2 to 6 mV for the lv edge and for the hv edge. The generator's own mismatch comes on top, and the generator table below gives it.

The driver's cascode gate was not mapped. Its lv drains peak at 0.71 to 0.83 V in the map's `swing` runs (ss, -40 C: 0.828 V; ss, -40 C with bcs: 0.797 V; ss, 85 C: 0.756 V; tt: 0.734 V; ff, -40 C: 0.710 V, all at 2.7 V, read from each run's waveform table), far from the 1.15 V at which the map would be needed.

## The window and the first generator

The first generator stacked an hv diode at the cascode's density on an lv diode at the pair's density, fed by a PMOS mirror of 0.75 mA. This table holds it on the map. The window is the map of `make casc-window` on the chain of commit 7e350f0; the ideal source holds the cascode bias, so the generator's own devices do not reach the chain, and the same window stands for both generators. The first generator's outputs are the `casc_gen` runs of the same target at commit 41c42c9, and `scripts/casc_window.py` printed the table from both. Voltages are in volts; the margins include the mismatch spread of the edges.

| Place | P1dB edge, 2.3 V | with mismatch | lv edge, 2.7 V | with mismatch | lv edge, 2.3 V | with mismatch | hv edge, 2.7 V | generator, 2.3 V | generator, 2.7 V | generator's margins |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.669 | 1.688 | 1.866 | 1.860 | 1.877 | 1.871 | 2.917 x | 1.837 | 1.869 | 2.3 V: +150 mV above the P1dB edge, +34 mV below the upper edge; 2.7 V: -9 mV below the upper edge |
| ss, -40 C | 1.748 x | 1.766 | 1.936 | 1.933 | 1.954 | 1.951 | 2.639 x | 1.964 | 2.017 | 2.3 V: +199 mV above the P1dB edge, -13 mV below the upper edge; 2.7 V: -83 mV below the upper edge |
| ss, 85 C | 1.881 | 1.899 | 2.017 | 2.011 | 2.031 | 2.025 | 3.829 x | 1.928 | 2.008 | 2.3 V: +28 mV above the P1dB edge, +97 mV below the upper edge; 2.7 V: +3 mV below the upper edge |
| ff, 85 C | 1.640 | 1.654 | 1.809 x | 1.803 | 1.825 x | 1.819 | 3.251 x | 1.698 | 1.719 | 2.3 V: +44 mV above the P1dB edge, +121 mV below the upper edge; 2.7 V: +85 mV below the upper edge |
| ff, -40 C | not run | not run | 1.716 | 1.710 | not run | not run | 2.212 x | not run | 1.731 | 2.7 V: -21 mV below the upper edge |
| tt, wcs | 1.733 | 1.752 | 1.890 | 1.884 | not run | not run | 3.001 x | 1.837 | 1.869 | 2.3 V: +86 mV above the P1dB edge; 2.7 V: +15 mV below the upper edge |
| tt, bcs | 1.604 x | 1.622 | 1.844 | 1.838 | not run | not run | 2.808 x | 1.837 | 1.869 | 2.3 V: +215 mV above the P1dB edge; 2.7 V: -31 mV below the upper edge |
| ss, 85 C, bcs | 1.766 | 1.784 | 1.970 | 1.964 | not run | not run | 3.856 x | 1.928 | 2.008 | 2.3 V: +144 mV above the P1dB edge; 2.7 V: -44 mV below the upper edge |
| ss, -40 C, bcs | not run | not run | 1.889 | 1.883 | not run | not run | 2.490 x | not run | 2.017 | 2.7 V: -134 mV below the upper edge |
| ff, 85 C, wcs | 1.772 | 1.790 | 1.857 x | 1.851 | not run | not run | 3.452 x | 1.698 | 1.719 | 2.3 V: -92 mV above the P1dB edge; 2.7 V: +132 mV below the upper edge |
| ff, -40 C, wcs | not run | not run | 1.760 | 1.754 | not run | not run | 2.290 x | not run | 1.731 | 2.7 V: +23 mV below the upper edge |

Mismatch shifts of the edges (worst sample of 8, carried along the sweep's slope): hv at ss_cold 2 mV, hv at ss_hot 6 mV, lv at ss_cold 2 mV, lv at ss_hot 6 mV, p1db at ff_hot 14 mV, p1db at ss_hot 18 mV

The map shows two faults of the first generator:

- The window rises with temperature. At ss the lv edge at 2.7 V moves from 1.936 V at -40 C to 2.017 V at 85 C, and at ff from 1.716 V to 1.809 V. The P1dB edge at 2.3 V moves the same way, from 1.748 V to 1.881 V at ss. The first generator was nearly flat over temperature, because the lv diode's fall with temperature cancelled the hv diode's rise, so at ss, -40 C and 2.7 V it sat 83 mV over the lv edge with mismatch, while at ss, 85 C and 2.3 V it kept only 28 mV over the P1dB edge with mismatch.
- Its output rose by 53 mV from 2.3 V to 2.7 V at ss, -40 C, because the PMOS source had 0.35 V across it against about 0.6 V of overdrive and left saturation at the low supply. The lv edge falls slightly from 2.3 V to 2.7 V, so the supply coefficient should be zero or negative.

The passive corner moves the P1dB edge by 0.12 to 0.13 V: from 1.640 V with bcs to 1.772 V with wcs at ff, 85 C, and from 1.766 V to 1.881 V at ss, 85 C. The wcs passives raise the small-signal gain and leave the driver less expansion at P1dB (3.1 dB against 4.2 dB at ff and 1.7 V), so the chain compresses earlier. A generator built from MOS devices and rsil ratios cannot follow the capacitor corner, so at ff the window between the P1dB edge with wcs and the lv edge with bcs is only what the two passive corners leave.

## The generator

An hv NMOS under an rsil divider, a Vgs multiplier, now sets the cascode bias: casc_bias = Vgs(XMCG) x (1 + R_top/R_bot), with R_top/R_bot = 0.8 (800 um over 1000 um of 1 um rsil, interleaved in 100 um segments). The PMOS source XMPSTK mirrors 0.75 mA from the reference; about 0.14 mA runs down the divider and the rest through XMCG, 23.5 um wide, at about 26 uA/um. The output follows the hv threshold once, and the hv device's positive temperature coefficient at this density, times 1.8, gives about 0.1 V from -40 C to 85 C, as the window does. The divider is a ratio of rsil to rsil. Its string current is the only absolute resistor term, and rsil's corner moves the diode's current by about 4%. The PMOS source has its own diode at a tenth of the old density, so it stays saturated at ss, 85 C and 2.3 V, and the output rises by only 7 to 15 mV from 2.3 V to 2.7 V. There is no loop, so no start-up or loop stability is added.

The first cut had XMCG 25 um wide. On the map it kept every locked corner inside the window, but at ff, 85 C, 2.3 V with wcs passives it sat at 1.704 V, where `signoff run signoff/crossings.toml` read P1dB of 7.989 dBm against the 8 dBm limit, while the lv drain at ss, 85 C, 2.7 V with bcs passives read 1.1508 V. 23.5 um lifts the output by 22 mV at 85 C and 12 mV at -40 C (the `casc_gen` bench at both widths), which splits the crossings' two margins.

The generator's own figures, from the `casc_gen` bench on the extracted core at commit e8ecc0c:

| Figure | Value | Run |
|---|---|---|
| Output, tt, 2.3 V and 2.7 V | 1.804 V and 1.811 V | `make -j8 casc-window-generator` |
| Output over temperature, ss, 2.7 V, -40 C to 85 C | 1.898 V to 1.997 V | `make -j8 casc-window-generator` |
| Output over process, 85 C, 2.3 V, ff to ss | 1.706 V to 1.982 V | `make -j8 casc-window-generator` |
| Output with the rsil corner, tt, 2.3 V, bcs and wcs | 1.790 V and 1.813 V (-14 mV and +9 mV) | `make -j8 casc-window-generator` |
| Mismatch, 8 samples, ff, 85 C, 2.3 V | 1.6851 V to 1.7197 V, sigma 12.9 mV (nominal 1.706 V) | `signoff sim benches/casc_window.toml casc_gen --corner ff_hot --at vdd=2.3 --samples 8` |
| Mismatch, 8 samples, ss, -40 C, 2.7 V | 1.8806 V to 1.9111 V, sigma 11.0 mV (nominal 1.898 V) | `signoff sim benches/casc_window.toml casc_gen --corner ss_cold --at vdd=2.7 --samples 8` |

The generator's mismatch, about 12 mV sigma, is twice the spread of the window's edges, and comes on top of the margins in the table below. The worst sample lies 21 mV under nominal at ff, 85 C, 2.3 V, and 13 mV over it at ss, -40 C, 2.7 V. The mismatch rows of the sign-off run the generator with its samples, so their figures hold both spreads.

## The window with the generator

The map below is of the view that merged each cascode into one device, with 36 ohm in series with its gates. On the present view, with the drawn units' gate resistance, the edges have moved: the lv drain lies 0.2 V lower and P1dB about 0.9 dB higher at the same generator, and the hv peak about 0.1 V higher at ff, -40 C (Design failures, section "Cascode gate resistance in the signed-off view"). The map was rerun on the present view with the targets of 9 dBm, 1.15 V and 4.57 V now in `scripts/casc_window.py`, and stopped after 35 of its 115 runs, so no table of the present view is given. The sign-off's rows hold the generator inside those targets at every locked corner, both passive crossings and every sample.

The window of the map above with the generator of commit e8ecc0c on it (`make -j8 casc-window-generator`, then `make casc-window-table`). The margins are the generator's nominal output against the edges with their mismatch spread; the generator's own mismatch is not in them. At the passive crossings the margins are read against the same targets, 8.5 dBm and 1.17 V, although the crossings' rows hold the 8 dBm and 1.2 V limits: at ff, 85 C with wcs the generator sits 64 mV under the 8.5 dBm edge, where `signoff run signoff/crossings.toml` at commit 33a0b10 read P1dB of 8.173 dBm, and at ss, 85 C with bcs it sits 9 mV over the 1.17 V edge, where the same run read the lv drain at 1.1724 V.

<!-- casc_window: generated by make casc-window-table from the runs under build/casc_window/runs; do not edit by hand -->
| Place | P1dB edge, 2.3 V | with mismatch | lv edge, 2.7 V | with mismatch | lv edge, 2.3 V | with mismatch | hv edge, 2.7 V | generator, 2.3 V | generator, 2.7 V | generator's margins |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.669 | 1.688 | 1.866 | 1.860 | 1.877 | 1.871 | 2.917 x | 1.804 | 1.811 | 2.3 V: +116 mV above the P1dB edge, +68 mV below the upper edge; 2.7 V: +49 mV below the upper edge |
| ss, -40 C | 1.748 x | 1.766 | 1.936 | 1.933 | 1.954 | 1.951 | 2.639 x | 1.890 | 1.898 | 2.3 V: +125 mV above the P1dB edge, +61 mV below the upper edge; 2.7 V: +35 mV below the upper edge |
| ss, 85 C | 1.881 | 1.899 | 2.017 | 2.011 | 2.031 | 2.025 | 3.829 x | 1.982 | 1.997 | 2.3 V: +83 mV above the P1dB edge, +43 mV below the upper edge; 2.7 V: +13 mV below the upper edge |
| ff, 85 C | 1.640 | 1.654 | 1.809 x | 1.803 | 1.825 x | 1.819 | 3.251 x | 1.706 | 1.713 | 2.3 V: +52 mV above the P1dB edge, +114 mV below the upper edge; 2.7 V: +90 mV below the upper edge |
| ff, -40 C | not run | not run | 1.716 | 1.710 | not run | not run | 2.212 x | not run | 1.616 | 2.7 V: +93 mV below the upper edge |
| tt, wcs | 1.733 | 1.752 | 1.890 | 1.884 | not run | not run | 3.001 x | 1.813 | 1.821 | 2.3 V: +62 mV above the P1dB edge; 2.7 V: +62 mV below the upper edge |
| tt, bcs | 1.604 x | 1.622 | 1.844 | 1.838 | not run | not run | 2.808 x | 1.790 | 1.798 | 2.3 V: +168 mV above the P1dB edge; 2.7 V: +40 mV below the upper edge |
| ss, 85 C, bcs | 1.766 | 1.784 | 1.970 | 1.964 | not run | not run | 3.856 x | 1.958 | 1.972 | 2.3 V: +174 mV above the P1dB edge; 2.7 V: -9 mV below the upper edge |
| ss, -40 C, bcs | not run | not run | 1.889 | 1.883 | not run | not run | 2.490 x | not run | 1.870 | 2.7 V: +13 mV below the upper edge |
| ff, 85 C, wcs | 1.772 | 1.790 | 1.857 x | 1.851 | not run | not run | 3.452 x | 1.726 | 1.734 | 2.3 V: -64 mV above the P1dB edge; 2.7 V: +117 mV below the upper edge |
| ff, -40 C, wcs | not run | not run | 1.760 | 1.754 | not run | not run | 2.290 x | not run | 1.638 | 2.7 V: +115 mV below the upper edge |

Mismatch shifts of the edges (worst sample of 8, carried along the sweep's slope): hv at ss_cold 2 mV, hv at ss_hot 6 mV, lv at ss_cold 2 mV, lv at ss_hot 6 mV, p1db at ff_hot 14 mV, p1db at ss_hot 18 mV
<!-- end casc_window -->

![Cascode-gate window](cascode_window.png)

# Views of the drawn devices

The benches simulate the power stage `pa_core` from its drawn layout. Magic extracts one device per finger, and the merge script (`layout/merge_fingers.py`) joins the parallel fingers of each drawn unit, one PCell instance with its own gate bar, into one device with the summed width, areas, perimeters and finger count. It never joins fingers of two units, because the kit's hv model takes part of its gate resistance once per device. The kit's MOS model has a `pre_layout` switch that changes the gate capacitance, and the merge must choose its value. This guide gives the model's terms, what Magic extracts inside a bare array, the gate capacitance of each view and the view that the benches now simulate.

## The model's terms

The kit's PSP model (the parameter files of the lv and hv MOS libraries) takes part of the extrinsic gate capacitance out when `pre_layout = 0`, so that an extractor can put it back as wiring. The outer fringe `cfrw` is given per um of finger width on each side and is divided by `ng`. Because the model treats a device as `ng` fingers in parallel, the whole device carries the fringe of one finger, whatever its finger count.

| Term | sg13_lv_nmos | sg13_hv_nmos | Gate capacitance per finger |
|---|---|---|---|
| `lov` (overlap length) | 29.4 nm, less 9 nm at pre_layout = 0 | 63.9 nm, less 10 nm at pre_layout = 0 | lv 0.20 fF, hv 0.46 fF lost at pre_layout = 0 (both sides, full overlap) |
| `dlq` (CV length) | -13.7 nm, less 20 nm at pre_layout = 0 | 52.2 nm, no pre_layout term | lv up to 0.23 fF lost at pre_layout = 0 (in strong inversion) |
| `cfrw` (outer fringe) | 2e-16 / ng | pre_layout * 1.2e-16 / ng | lv 0.28 fF / ng, hv 1.21 fF / ng at pre_layout = 1 and none at 0 |
| `rshg`, `rgo` (gate resistance) | 0 unless rfmode | 20 and 35 ohm, `rgo` taken ng times | none at low frequency |
| `rbulko`, `rwello` (body network) | 0 unless rfmode | 0.002 * ng / w | none at low frequency |

The overlap and fringe figures are the model's own formulas for a 0.72 um lv finger and a 5 um hv finger (oxide capacitance of the overlap oxide times the width for CV times the length term). Together, `lov` and `dlq` take 0.265 fF from each lv finger at the pair's bias and 0.197 fF when it is off (runs `lv192_c_merged_pre0_on.cir` against `lv192_d_merged_pre1_on.cir`, and the same for off, in the table below).

With `rfmode = 1` the RF model is used instead. For the lv device it widens the CV width by 0.48 um per finger (`dwq`), shortens `dlq` by 15.4 nm (and lengthens it by 40 nm when ng < 3), replaces `cfrw` with (1e-18 + pre_layout * 3.85e-17) / ng, and turns on the gate resistance (3 ohm per square, 40 ohm per finger), the body network and the non-quasi-static charge (`swnqs` 5). The hv RF model does the same with 71 nm on `dwq`, -20 nm on `dlq` and (pre_layout * 4.12e-16) / ng for `cfrw`. `signoff extract` writes `rfmode=1` only on fingers whose gate is a radio net of the schematic, and `pa_core` has none today.

Note that the hv model scales its gate resistance (`rgo` is taken `ng` times) and its body resistance with `ng` even without `rfmode`. A merged hv device and Magic's 80 separate fingers hold the same charge at 10 MHz, but they differ at 1 GHz, as the table shows.

## Gate resistance

The kit's sg13_hv models carry a gate resistance outside `rfmode` too: `rshg` is 20 ohm a square and `rgo` 35 ohm for sg13_hv_nmos, and 40 ohm and 15 ohm for sg13_hv_pmos. `rgo` is taken once for each device, whatever its `ng`, so a device merged across units gets the offset of one unit for all of them. sg13_lv has `rshg` and `rgo` only with `rfmode = 1`.

The test `tests/test_merge_fingers.py::test_merge_keeps_the_units_gate_impedance` merges a netlist of four ten-finger hv units (and four eight-finger lv units) in the form of Magic's, once into the units and once into one device, and compares the gate impedance with the kit's model of the four units (tt, hv gate 1.5 V, drain 1.5 V, source 0.6 V; lv gate 0.55 V, drain 0.6 V, source 0 V). The units must agree within 2% in real and imaginary part at 5.25 and 10.5 GHz, and the one merged hv device must not.

| Array | 5.25 GHz, kit's units | 5.25 GHz, merged units | 5.25 GHz, one merged device | 10.5 GHz, kit's units | 10.5 GHz, one merged device |
|---|---|---|---|---|---|
| 4 x 10 fingers, sg13_hv_nmos | 10.39 - 93.13j ohm | 10.39 - 93.13j ohm | 36.03 - 96.54j ohm | 9.89 - 47.10j ohm | 34.98 - 48.99j ohm |
| 4 x 8 fingers, sg13_lv_nmos | 3.66 - 1000.1j ohm | 3.66 - 1000.1j ohm | 3.64 - 1029.1j ohm | 3.66 - 500.1j ohm | 3.64 - 514.5j ohm |

One merged hv device has three and a half times the units' resistance. For the power stage's cascode, eight ten-finger units a side, the old merge into one device of 80 fingers gave 36.0 ohm in series with each side's gates where the drawn units give 5.4 ohm, and 80 one-finger devices 0.77 ohm (tt, same bias). With the units' resistance the lv drain at full swing falls by about 0.2 V and P1dB at 2.3 V rises by about 1.5 dB against the old merge (Design failures, section "Cascode gate resistance in the signed-off view").

For the lv devices the merge changes no resistance. Only the outer fringe differs, which the kit gives once per device, so one merged device has about 3% less gate capacitance than its units. The pair's 24 units a side are kept apart like the cascode's, which adds about 7 fF to each power-stage gate by the fringe figures below. The bias devices carry DC, and their gates see at most a few pF through a few hundred ohm, so their gate resistance sets time constants of a nanosecond or less against the 12.5 ns clock of the wake-up. The switches and clamps are driven by the level shifters, whose edges are slower still. They are merged within their drawn units like every other device, and it does not matter there.

## The cascode-gate strap

The cascode gate is decoupled where its units are. Each cascode row carries a cap_cmim of 26 um by 13 um over its middle, where the P and N units' gate currents meet, on a via stack of 289 cuts a level, and the units alternate P and N, so that the differential gate current closes between neighbours. Each unit's gate bar reaches an 8 um Metal3 track through a riser shared with the next unit (66 Via1 and 102 Via2 cuts).

What a capacitance-only extraction leaves out of that path is estimated by `layout/pa_core.py` from the drawn coordinates and written to `build/layout/pa_core_strap.json`. Each metal segment's resistance is its squares times the sheet resistance of the kit's tech LEF (0.103 ohm a square on Metal2 and Metal3), each via array's is the LEF's cut resistance (20 ohm on Via1 to Via4) over its cut count, and each segment's inductance is that of a rectangular bar, L = 2e-7 l (ln(2 l / (w + t)) + 0.5 + (w + t) / (3 l)) henry, with the layer's thickness from the LEF. Via arrays add no inductance.

| Path, two rows in parallel | Resistance | Inductance | Reactance at 5.25 GHz |
|---|---|---|---|
| Meeting point to the farthest unit of one side | 0.668 ohm | 15.2 pH | 0.50 ohm |
| Meeting point to the decoupling capacitor | 0.069 ohm | 0 | 0 |

`make extract` puts the strap into the merged netlist as a lumped model: each side's cascode units hang on their own gate node (`casc_gate_d_p`, `casc_gate_d_n`), each node reaches a meeting node through the side's resistance, and the meeting node reaches `casc_gate`, where the capacitors, the switch and Magic's wiring sit, through the capacitor's resistance. The resistance of the farthest unit is given to every unit of its side, which overstates the strap. The signed-off view holds the resistance only, because the sign-off refuses an inductor in a project's extraction, and the inductance stands in `signoff/pending` with that reason. `make -j8 strap-sensitivity` runs the chain with the strap, resistance and inductance, at zero, at the estimate and at twice the estimate (benches/strap.toml), with pa_core simulated as a schematic from those netlists.

The figures below come from `make -j8 strap-sensitivity` on the circuit of commit 0be5a00. P1dB is at 2.3 V, the lv drain and the hv peak at 2.7 V, and ss with bcs passives is at 85 C.

| Strap | P1dB, ss_hot | P1dB, ff with wcs | lv drain, ss_cold | hv peak, ss_cold | lv drain, ss with bcs | hv peak, ss with bcs |
|---|---|---|---|---|---|---|
| none | 9.963 dBm | 9.591 dBm | 0.9425 V | 4.1475 V | 0.9785 V | 3.9116 V |
| estimate | 9.956 dBm | 9.588 dBm | 0.9417 V | 4.1481 V | 0.9775 V | 3.9092 V |
| twice the estimate | 9.948 dBm | 9.583 dBm | 0.9414 V | 4.1484 V | 0.9772 V | 3.9064 V |

Twice the estimate moves P1dB by 0.015 dB and the lv drain and hv peak by a few millivolts, so the rows do not depend on the strap as drawn. With the estimate's resistance alone, the signed-off view reads 9.9377 dBm at ss_hot, 2.3 V and 0.9437 V at ss_cold, 2.7 V (`make signoff at commit 0be5a00`). These runs simulate pa_core as a schematic from the netlists above, and the sign-off simulates it as the project's extraction without the inductance. The two differ by 0.02 dB and 2 mV, about as much as the strap's whole range here, and the difference was not traced further.

## What Magic extracts inside a bare array

Bare arrays of the kit's PCells were drawn, extracted and simulated in `build/views_study` (not committed), with every command run from that folder. Each array has its gate bar contacted at one end on Metal1 (`g`), its sources taken down on Metal2 (`s`), its drains on Metal3 (`d`) and a ptap1 strip (`vss`).

```
export KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout
klayout -zz -rd cell=lv4 -rd kind=nmos -rd wf=0.72 -rd l=0.13 -rd ng=4 -rd out=lv4.gds -r draw_array.py
klayout -zz -rd cell=lv192 -rd kind=nmos -rd wf=0.72 -rd l=0.13 -rd ng=192 -rd out=lv192.gds -r draw_array.py
klayout -zz -rd cell=hv80 -rd kind=nmosHV -rd wf=5 -rd l=0.45 -rd ng=80 -rd out=hv80.gds -r draw_array.py
signoff extract extract.toml lv4 -j 1 --to extracted
signoff extract extract.toml lv192 -j 1 --to extracted
signoff extract extract.toml hv80 -j 1 --to extracted
```

`extract.toml` follows the project's extraction config (kind analog, kit ihp-sg13g2) and `arrays.sp` holds the schematic of each array. Every array matched its schematic. Magic writes one device per finger with `w`, `l`, `ad`, `as`, `pd` and `ps`, and the extraction adds `pre_layout=0` to each. The kit's Magic rules hold no capacitance between a gate and its own diffusion. The only gate capacitors inside the device come from the sidewalls of the metal strips over source and drain onto the gate poly, and the gate bar adds its capacitance to the substrate.

| Array (`extracted/CELL.spice`) | Gate to drain | Gate to source | Gate to vss | Gate to drain and source, per finger |
|---|---|---|---|---|
| lv4, 4 fingers of 0.72 um, l = 0.13 um | 0.045 fF | 0.049 fF | 0.538 fF | 0.024 fF |
| lv192, 192 fingers of 0.72 um, l = 0.13 um | 2.29 fF | 2.36 fF | 16.6 fF | 0.024 fF |
| hv80, 80 fingers of 5 um, l = 0.45 um | 8.86 fF | 9.05 fF | 26.0 fF | 0.224 fF |

Magic therefore puts back none of the 0.265 fF per lv finger, nor the 0.45 fF of overlap per hv finger, that `pre_layout = 0` removes.

## Gate capacitance of each view

`python3 gatecap.py` builds the views from each extracted array, writes one ngspice deck per view and bias in `views/` (named ARRAY_VIEW_BIAS.cir), runs them two at a time with `set num_threads=1` and writes `gatecap.txt`. Each deck includes `cornerMOSlv.lib` and `cornerMOShv.lib` at `mos_tt`, with the kit's OSDI models loaded by a `.spiceinit` beside the decks. The gate capacitance is the imaginary part of the gate admittance over omega at 1 GHz, with drain and source held by DC sources. The lv arrays are biased as the pair (gate 0.55 V, drain 0.6 V, source 0 V) and off (gate 0 V). The hv array is biased with gate 1.5 V, drain 1.5 V, source 0.6 V and off with gate and source at 0 V.

The views are (a) Magic's netlist as extracted, (b) the same with `pre_layout=1` on every finger, (c) one merged device with the summed fingers and `pre_layout=0`, (d) the merged device with `pre_layout=1`, and (e) the schematic line. The figures below are the devices alone, in fF per finger; "with wiring" adds Magic's capacitors of the same netlist.

| View | lv4 on | lv4 off | lv192 on | lv192 off | hv80 on | hv80 off |
|---|---|---|---|---|---|---|
| (a) Magic's fingers, pre_layout = 0 | 0.853 | 0.721 | 0.853 | 0.721 | 7.50 | 4.53 |
| (a) with wiring | 1.011 | 0.879 | 0.964 | 0.832 | 8.05 | 5.08 |
| (b) Magic's fingers, pre_layout = 1 | 1.118 | 0.918 | 1.118 | 0.918 | 9.15 | 6.13 |
| (c) merged, pre_layout = 0 | 0.640 | 0.508 | 0.571 | 0.439 | 7.23 (7.50) | 3.24 (4.53) |
| (d) merged, pre_layout = 1 | 0.905 | 0.705 | 0.835 | 0.636 | 7.65 (7.95) | 3.63 (4.94) |
| (d) with wiring | 1.063 | 0.863 | 0.946 | 0.746 | 8.20 | 4.18 |
| (e) schematic | 0.905 | 0.705 | 0.835 | 0.636 | 7.65 | 3.63 |

Figures in parentheses are the same decks at 10 MHz, where the hv views differ only by their charge. Every figure comes from the deck `views/ARRAY_VIEW_BIAS.cir` of that run, for example `views/lv192_d_merged_pre1_on.cir` for 0.835 fF.

Magic's netlist lands close to the schematic only by chance. Its fingers lose 0.265 fF of overlap and channel length to `pre_layout = 0` and gain 0.282 fF of outer fringe, because each one-finger device carries the fringe that the model gives a whole device. The earlier merge, view (c), kept the loss and dropped the fringe, so it was 0.26 fF per finger short of the drawn device.

## Faithful view

Magic adds none of the overlap that `pre_layout = 0` removes, so the faithful device is the merged one with the overlap kept. That is `pre_layout = 1` with `ng` as drawn, plus Magic's wiring capacitors. View (d) equals the schematic line, because `ad`, `as`, `pd` and `ps` do not enter the gate capacitance.

| Figure | On | Off |
|---|---|---|
| sg13_lv_nmos, per finger (device) | 0.835 fF, +0.28 / -0 fF | 0.636 fF, +0.28 / -0 fF |
| Power-stage gate g_p, 192 fingers and wiring | 218 fF, +54 / -0 fF | 180 fF, +54 / -0 fF |
| sg13_hv_nmos cascode, per finger (device, 1 GHz) | 7.65 fF, +1.2 / -0 fF | 3.63 fF, +1.2 / -0 fF |

The power-stage gate figure is 192 fingers of view (d) (160.3 fF on, 122.1 fF off) plus the 58.0 fF of Magic's capacitors on g_p in `build/extracted/pa_core_merged.spice` after `make extract` (58.2 fF on g_n). Magic's gate-to-drain and gate-to-source sidewall capacitance (0.024 fF per finger) is part of that wiring.

The uncertainty is set by the outer fringe. The kit gives a multi-finger device the fringe of one finger, and the faithful view takes that value. If every inner finger carried the full one-finger fringe on both sides, the gate would gain 0.28 fF per lv finger (0.282 fF, view (a) against view (d) of lv192) and 1.2 fF per hv finger, which bounds the error from above. Magic's sidewall capacitance of the strips covers about a tenth of that for the lv device.

## What the benches simulate

`make extract` redraws `pa_core`, extracts it with `signoff extract layout/extract.toml pa_core` and runs `layout/merge_fingers.py` on `build/extracted/pa_core.spice` with the schematic `circuit/pa_core.sp`, which lists every transistor as the units it is drawn as, one instance a unit. The layout script checks that list against what it draws. The merge deals the parallel fingers of each transistor into those units and writes `build/extracted/pa_core_merged.spice` with one device per unit, `ng` set to the unit's fingers (a line that already carries `ng` counts with all its fingers), `pre_layout=1` on every MOS device and the strap above. It fails where the fingers do not fill whole units. Parameters other than the sizes, such as `rfmode` and `m`, must match for fingers to merge and are kept. The power-stage configuration, the chain's configuration and the crossings' configuration read this netlist as their extracted `pa_core`.

`python3 -m pytest tests/test_merge_fingers.py -v` checks the merge, including a case of lines with `ng` above 1 and an ngspice run in which the merge of Magic's 4-finger array must give the gate capacitance of the schematic device plus Magic's wiring within 1% at 1 GHz.

The merged netlist is the faithful view itself, not an approximation of it: it holds the drawn devices with `ng` as drawn and `pre_layout = 1`, Magic's junction areas and every capacitor that Magic extracted. A separate comparison of S21, P1dB and the lv drain between the merged netlist and an unmerged netlist of the same view was therefore not run. No unmerged netlist can hold that view, because the kit's fringe term depends on `ng`.

## The chain in each view

The lv drain-to-gate transcapacitance of the faithful device is 0.372 fF per finger against 0.255 fF in the earlier merge (`views/lv192_c_merged_pre0_on.cir` against `views/lv192_d_merged_pre1_on.cir`, column `cdg_fF_per_finger`), about 22 fF more on each device of the pair. The input match, the interstage coil, the transformer primary and the lv neutralisation capacitors were retuned to the faithful view (Design failures, section "Interstage tuned to a view that dropped the overlap").

| View of pa_core | Run | S21, lowest in band | P1dB |
|---|---|---|---|
| faithful (merged, `pre_layout = 1`) | `.ci/run` at commit b353785, tt (P1dB at 2.3 and 2.7 V) | 16.26 dB | 9.995 and 11.357 dBm |
| faithful | the same, ss_hot (P1dB at 2.3 V) | 14.15 dB | 8.877 dBm |
| faithful, with 54 fF more on each power-stage gate | `sparam`, and `p1db` at 2.3 V, with the capacitors added, ss_hot | 13.32 dB | 8.761 dBm |
| faithful, with 54 fF more on each power-stage gate | the same at ff_hot | 14.55 dB | 8.877 dBm |
| Magic's fingers, `pre_layout = 0` | `signoff/views.toml` in the same `.ci/run`, tt (P1dB at 2.5 V) | 16.62 dB | 13.45 dBm |

The upper end of the fringe uncertainty was run with the capacitors added at the top level in S21 (0.1 to 20 GHz, trial configuration) and in P1dB at 2.3 V (a copy of tank_mid with 54 fF from each power-stage gate to ground), at the two corners where those rows bind, on the circuit of commit b353785. Magic's per-finger netlist holds a gate capacitance within 0.02 fF a finger of the faithful view (0.853 against 0.835 fF), and `signoff/views.toml` keeps its S21 and P1dB at tt within the specification's limits in CI.

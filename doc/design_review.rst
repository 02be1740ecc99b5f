Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the
requirements and the plan. A second review of the plan followed. Each finding
below is a case that was worked through by hand, with the fix now in the design
and the bench or row that covers it.

.. list-table::
   :header-rows: 1
   :widths: 30 8 37 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The hv cascode was sized like the lv device, so at 7 mA its gate-source
       voltage left the lv drain in triode at rest, and a higher cascode gate
       pushed the lv drain to 1.2 V at the current null.
     - high
     - The hv devices are 2.9 times the lv width, and the cascode gate comes from
       a replica stack that holds the hv device with its body effect. Device
       curves at tt, ss_cold and ff_hot set the sizes.
     - ``p1db.lv_drain_max_v`` at every corner, ``curves`` bench
   * - A free-running 80 MHz clock on the sequencer's flip-flops draws several
       microamps in power-down at ff_hot.
     - high
     - The clock enters through a kit AND gate enabled by en or a non-idle state,
       and every flip-flop is held in reset while the gate is closed.
     - ``pdown`` and ``powerup`` with the synthesised netlist on transistors and
       the clock running
   * - A driver at 40 uA/um compresses instead of expanding.
     - high
     - The driver runs at 2 uA/um behind an input network that doubles the gate
       swing.
     - ``p1db.drv_gain_change_db`` (row ``drv_expansion``)
   * - The gain budget left out the 200 ohm to 100 ohm step of the transformer.
     - medium
     - The budget is a voltage cascade aimed at about 18 dB at typical.
     - ``sparam.s21_min_db`` at every corner
   * - The bias lines start at ground and cannot charge from a 50 uA reference
       within the wake-up time.
     - high
     - Each bias generator has a start-up boost, active while bias_on is high and
       casc_on low, with a boost leg near the main density so the line settles
       close to its final level. Every gate-feed RC is 5 ns or less.
     - ``func.wake_ns`` at every corner
   * - With vdd_ctl absent the level-shifter latch has no defined state, and
       mismatch can bring it up enabled.
     - high
     - A weak, always-on, long-channel pull-down on the enabling latch node and a
       start-up capacitor on its complement.
     - ``powerup.idd_ua`` in three supply orders with 8 mismatch samples (rows
       ``startup`` and ``startup_mismatch``), and a planted fault that moves the
       pull-down
   * - The level shifter's hardest flip (ss, -40 C, 1.08 V against 2.7 V) is
       not a locked corner.
     - medium
     - lv input devices under hv cascodes. The flip was simulated at that
       crossing when the block was designed.
     - crossing runs before the corners close (listed as not done)
   * - The CPU estimate was about half of what the benches need.
     - medium
     - Each bench's CPU time is measured and recorded in the README.
     - README, CPU table
   * - The start-up boost was to end on ready, which no analog block receives,
       and ready could rise while the output still moved.
     - high
     - The boost is decoded inside each core from bias_on and casc_on, so it ends
       when casc_en rises, three clock cycles before ready. ready counts its
       settling from there, and the ``func`` bench prints the margin.
     - row ``ready_after_settle`` (``func.ready_margin_ns`` at least 0) at every
       corner

Review of the first circuit
---------------------------

The first circuit was rerun at the supply crossings, with a held tone and with
8 mismatch samples, and its netlists were read. The plan for corners and layout
was then reviewed against the budgets and the tools. The cases below were found,
and each is closed by the fix and the run named beside it.

.. list-table::
   :header-rows: 1
   :widths: 30 8 37 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The compression rows bind at opposite ends of the stage supply. P1dB at
       ff, 85 C, 2.3 V was 7.72 dBm and the lv drain at ss, 85 C, 2.7 V was
       1.322 V, while the locked corners ran ff at 2.7 V and ss at 2.3 V only.
     - high
     - The rows run at both ends of vdd_pa at every corner. The lv drain kick at
       the current null was traced to the hv drain's coupling and cancelled with
       cross-coupled drain-source capacitors, which left room to raise the
       cascode gate for P1dB at 2.3 V. On the extracted chain P1dB holds at
       every corner and supply end, and the lv drain still misses at ss_cold
       (1.294 V at 2.7 V), which stands in ``signoff/pending``.
     - rows ``p1db`` and ``lv_drain`` with ``at = {vdd = [2.3, 2.7]}``
   * - The lv drain was read during a 30-cycle power step, before the bias
       lines had settled. A tone held at 0 dBm for 400 ns gave 1.216 V at tt,
       where the sweep reported 1.174 V.
     - high
     - The ``swing`` bench finds the drive that compresses the gain by 5 dB,
       holds the higher of that and 0 dBm, and fails unless the lv drain peak
       moves less than 5 mV over the last 50 ns. With the schematic power
       stage at ss_hot and 2.7 V, a 300 ns hold gave the same 1.1038 V as the
       100 ns hold that CI runs.
     - rows ``lv_drain`` and ``lv_drain_mismatch``
   * - The bias references were too small to match. One 0.72 um finger set 194,
       and the driver's reference sat in weak inversion, so 8 samples spread the
       quiescent power from 38.5 to 51.2 mW and P1dB at ff_hot from 7.14 to
       9.28 dBm.
     - high
     - Both references are multiplied in long-channel mirrors, so each
       reference diode runs at its pair's density with many fingers.
     - rows ``quiescent_power``, ``p1db_mismatch`` and ``lv_drain_mismatch``
   * - The power-stage cascode gate rested on an rsil I·R term, so it moved with
       the resistor corner. With typical transistors P1dB fell to 7.83 dBm with
       bcs passives, and the lv drain rose to 1.247 V with wcs passives.
     - medium
     - The generator's only resistor term is a ratio of rsil to rsil, a divider
       over an hv device fed from the reference. Its string current is the one
       absolute rsil term and moves the output by about 8 mV over rsil's corner.
     - ``signoff/crossings.toml``
   * - The driver's cascode bias was a resistor from vdd_pa into a diode stack,
       so it followed the supply and the resistor corner.
     - medium
     - The driver's cascode bias is a mirrored reference current into a replica
       stack.
     - ``p1db`` and ``swing`` at both supply ends
   * - The hv drain-source peak reached 3.75 to 3.92 V at ss, -40 C, 2.7 V,
       above the 3.3 V rating of sg13_hv.
     - medium
     - Reported. The peak at P1dB is printed by ``p1db`` and at full swing by
       ``swing``, and the datasheet must state it against the rating.
     - ``p1db.hv_vds_p1db_v``, ``swing.hv_vds_max_v``
   * - The new rows multiply the longest bench. With samples and both supplies
       the stepped sweep would run 28 times, and a long hold on an extracted
       core with one device per finger takes 14 to 21 minutes a run.
     - medium
     - The held tone has its own bench with a 100 ns hold, the sweep keeps its
       short steps, project rows on a bench share the locked rows' ``at``, and
       each bench's CPU time is recorded in the README.
     - README, CPU table
   * - A layout fault patched into the layout script never reached the GDS,
       because no build step redrew it.
     - high
     - ``make build`` draws the layout, and the fault's entry rebuilds it with
       ``make layout`` and expects ``lvs`` to fail.
     - planted layout fault in ``signoff/pa_core.toml``
   * - A passive-corner crossing cannot be kept as a row, because ``at`` sets
       supply, temperature and parameters only.
     - low
     - A small configuration of kind models holds the two crossings that bind,
       ss with bcs passives and ff with wcs passives, as corners of its own.
       The other crossings are run with ``make crossings`` and recorded with
       their commands.
     - ``signoff/crossings.toml``, ``doc/crossings.md``
   * - The model's planted fault would sit on the ``model`` bench, which also
       runs the chain's stepped tone on transistors, so rerunning the fault at
       four corners would cost four of the longest runs.
     - medium
     - A shorter ``model_fit`` bench runs the stage sweeps and the model alone.
       It carries the project row ``model_fit_p1db`` and the planted fault
       that gives the driver's reference diode half its cells.
     - row ``model_fit_p1db`` at every corner, planted fault
       ``tests/faults/drv_ref_half_cells.patch``
   * - New measurement code was planned without tests: the held-tone and
       power-stage measurements, the model's P1dB and its error against the
       transistors, IM3, EVM and the flow-report reader.
     - medium
     - Each measurement script has tests with a known answer, unequal values in
       both orders where it picks a worst, and a missing or garbled input that
       must fail.
     - ``tests/test_swing.py``, ``tests/test_modelmeas.py``,
       ``tests/test_flow_reports.py`` and ``tests/test_rfmeas.py``, run by
       ``make pytest`` in CI

Review of the drawn chain
-------------------------

The landed chain with the drawn pa_core was then rerun with benches the
project did not have: a common-mode two-port, a common-mode kick with pad
capacitance, and Magic's per-finger netlist in place of the merged one.

.. list-table::
   :header-rows: 1
   :widths: 30 8 37 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - With 0.3 pF from each output pin to ground, a 2 mA common-mode kick grew
       to 3.5 to 4 V peak-to-peak on the drains near 4 GHz, and the
       common-mode two-port had K of -3 to -11. The cross-coupled capacitors
       cancel feedback for the differential mode and add to it for the common
       mode.
     - high
     - The coils' halves are coupled (next row). 50 ohm of rsil in the
       transformer secondary's centre tap, which carries no DC and is a virtual
       ground for the differential mode, damps the common mode. K stays above 5
       even with uncoupled halves at ss_cold.
     - bench ``sparam_cm``, rows ``cm_k_factor``, ``cm_delta`` and their
       ``_ff_cold`` rows; ``make kick`` (outside CI, recorded in
       ``doc/failures.md``)
   * - The drawn chain's gain depended on the view of the pair by 5 dB, because
       the merged netlist used ``pre_layout = 0``, which drops overlap that
       Magic never adds back.
     - high
     - The merge writes the drawn device with ``pre_layout = 1``, the view shown
       faithful in ``doc/views.md``. The input match, interstage, transformer
       primary and neutralisation were retuned to it.
     - ``sparam`` and ``p1db`` on the merged netlist at every corner;
       ``signoff/views.toml`` with Magic's per-finger netlist at tt
   * - Lowering the cascode gate moves drain-source stress onto the hv device,
       whose full-swing peak reached 4.57 V against a least off-state
       breakdown of 5.3 V.
     - high
     - The hv peak at full swing is a row at 4.77 V (90% of 5.3 V) at both
       supply ends of every corner.
     - row ``hv_stress``
   * - The timing exception named ``_23_``, a cell number that synthesis gave.
     - medium
     - The gate that makes awake is the kit cell instance ``awake_gate`` in the
       RTL, synthesis fails if it is lost, and the SDC names it. The timing
       script fails if the SDC disables no arc.
     - ``seq_flow`` bench, ``rtl/synth.tcl`` check
   * - The finger merge's tests could not tell fingers from devices.
     - medium
     - A test case holds devices of several fingers, and a test compares the
       gate capacitance that ngspice gives for the merged and per-finger
       netlists.
     - ``tests/test_merge_fingers.py``
   * - Each half of the centre-tapped coils was its own inductor, so the common
       mode saw the differential inductance.
     - high
     - The halves are coupled with k from 0.3 to 0.6 (a parameter of tank_mid
       and xfmr_out), and each half is sized for its differential inductance.
     - ``sparam_cm`` sweeps k over the range at every corner
   * - Damping in a centre tap or in the cascode-gate line meets the stage's DC
       current and its even harmonics.
     - medium
     - The damping sits where no DC flows, in the secondary's tap. A series R-C
       on the power stage's cascode gate was tried and made the common mode
       less stable.
     - lv drain, hv peak and P1dB with and without the damping, recorded in
       ``doc/failures.md``
   * - Tuning the interstage to the middle of two views would leave it about
       33 fF a gate away from the faithful one.
     - high
     - The interstage is tuned to the faithful view, and S21 holds with the
       view's fringe uncertainty of 54 fF on each power-stage gate.
     - ``doc/views.md`` runs, ``signoff/views.toml``
   * - The hv-stress row missed its own worst corner, fast at -40 C and 2.7 V.
     - medium
     - A second row runs there, on the run that also holds
       ``lv_drain_ff_cold``.
     - row ``hv_stress_ff_cold``
   * - P1dB failed in mismatch samples at the slow corner: 16 samples of
       another seed gave 7.71 to 8.26 dBm at ss_hot and 2.3 V, while the
       mismatch row ran at ff_hot only.
     - high
     - The mismatch rows run at two corners each, P1dB at ss_hot and ff_hot
       and the lv drain at ss_cold and ss_hot, and the cascode gate is set for
       0.5 dB of P1dB margin and 30 mV of lv-drain margin in the worst sample.
     - rows ``p1db_mismatch`` and ``lv_drain_mismatch``
   * - The cascode gate had the wrong temperature and supply coefficients: the
       replica's lv diode rose at cold, where the lv drain binds, and the PMOS
       source left saturation at 2.3 V, so one fixed offset traded the lv drain
       at ss_cold and 2.7 V against P1dB at ss_hot and 2.3 V.
     - high
     - The window of cascode-gate voltages was mapped with an ideal source at
       every corner, supply end and passive corner. An hv device under an rsil
       divider now sets the gate, rising with temperature as the window does,
       and its source runs saturated at 2.3 V.
     - ``make casc-window`` (outside CI, in ``doc/cascode_window.md``), rows
       ``lv_drain``, ``p1db`` and their mismatch rows
   * - An rsil drop made by the fixed reference current carries rsil's whole
       corner, and the passive crossings ran once, before the redraw.
     - medium
     - Resistor terms are ratios of rsil to rsil. The crossings that bind hold
       rows in CI, and the crossing runs are repeated on the final circuit.
     - ``signoff/crossings.toml``, ``make crossings``
   * - The signed-off view merged each power-stage cascode into one device of
       80 fingers, which the kit's hv model gives one unit's gate-resistance
       offset: 36 ohm in series with each side's gates where the eight drawn
       units have 5.4 ohm. The lv drain at the cold corner and the cascode-gate
       window were worked against that artifact.
     - high
     - The schematic lists every device as its drawn units, the layout script
       checks the list, and the merge joins fingers only within a unit. The
       driver's cascodes are written as the units a side they are drawn as,
       five since the driver was drawn.
     - ``tests/test_merge_fingers.py`` (gate impedance of the units against
       the kit's model at 5.25 and 10.5 GHz, and the whole-device merge failing
       it), every RF row
   * - The cascode gate's strap, whose resistance and inductance a
       capacitance-only extraction drops, was in no view, while 5 to 36 ohm in
       series with the gates moves P1dB by 2.4 dB.
     - high
     - The gate is decoupled over each cascode row at the point where the P
       and N units meet, with wide risers and track. The layout script
       estimates the strap from the kit's sheet and via resistances and a bar
       inductance, and the merged view carries its resistance. The sign-off
       refuses an inductor in a project extraction, so the inductance stands in
       ``signoff/pending`` with a ``tool:`` reason.
     - ``make strap-sensitivity`` at zero, one and two times the estimate,
       recorded in ``doc/views.md``
   * - The primary's 2 nH centre-tap feed had 0.5 ohm in series, a Q of 132,
       where every other coil has a Q of 10.
     - medium
     - The feed is a coil with a Q of 10 at 5.25 GHz, 6.6 ohm in series.
     - every compression row
   * - The passive crossings kept 0.17 dB of P1dB and 27.6 mV of lv drain with
       no mismatch samples.
     - high
     - The crossings' configuration runs both compression rows in 8 samples,
       and P1dB at the band edges is recorded where it binds.
     - rows ``p1db_mismatch``, ``lv_drain_mismatch`` and ``p1db_band_edges``
       of ``signoff/crossings.toml``
   * - CI ran its configurations one after another, 36.2 minutes on 8 cores,
       with the shorter ones on one or two cores while the rest idled.
     - medium
     - ``make signoff`` runs the configurations side by side in two lanes
       with the cores split between them, and prints each one's time.
     - ``.ci/run``, times in the README
   * - The primary was tuned on the schematic's drain capacitance. The drawn
       drains carry about 100 fF a side more, so the drains saw 113 + j142
       ohm, the power stage turned 20% of its DC into the tone, and PAE at
       P1dB was 10.9% at tt.
     - medium
     - The primary is 1.4 nH a half at Q 10. Three attempts and the power
       split are recorded in Design failures, section "PAE at P1dB on the
       drawn core".
     - row ``pae``, ``make power-split``
   * - The drain and source metal of pa_core is sized for 20 mA a side at the
       average current densities of the kit's tech LEF, but at P1dB at tt the
       power stage draws 23.3 mA a side of DC (``make power-split``), so a
       tone held at P1dB runs that metal about 17% over the LEF's figures, and
       more at 2.7 V.
     - medium
     - None yet. Widening the source, vss and drain straps across the gate
       lanes is open. The mean current of a modulated signal at back-off was
       not simulated.
     - none
   * - The driver's cascode source node was drawn with about 160 fF a side of
       wiring, against a cascode whose 1/gm is about 200 ohm at 0.25 mA, so
       the drawn driver put a pole in the band and S21 fell to 8.4 dB at
       ss_hot.
     - high
     - The cascode-gate risers end at the gate bar, the source tracks are 0.5
       and 0.6 um, the cascode is five units a side and the pair runs at
       2.5 uA/um. Design failures, section "Drawn driver lost its gain at the
       cascode source", has the attempts.
     - ``sparam.s21_min_db`` at every corner, row ``drv_gain_drawn`` of
       ``signoff/drv_core.toml``
   * - A drawing slip in the driver that keeps its connections is not seen by
       LVS, and its expansion row holds against added capacitance.
     - medium
     - drv_core's configuration holds the driver's small-signal gain on its
       extracted layout as well as its expansion.
     - row ``drv_gain_drawn`` and the planted fault
       ``tests/faults/drv_drain_track_width.patch``

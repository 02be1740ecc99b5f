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

Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand calculation
against the requirements. The findings below are the ones that held. Each has its fix in
the circuit or the sequence and a bench or test that covers it. Rows marked open are in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Off window cells dumped to ground, so the folding diodes, mirrors and quads followed
       the code. Their poles moved from about 1.4 GHz at code 31 to 200 MHz at code 1, and
       the response at 2.5 f_w rose to -25 to -28 dB.
     - serious
     - Off cells steer into one shared dummy pair with its gates at VG. The folding diodes
       carry 77.5 uA at every code and only the number of signal pairs follows the window.
     - ``wdac_gain`` (gain and phase per code at 0.5 and 1.0 GHz, every corner) and the
       ``rejection`` row of ``sense`` at every corner.
   * - The quads pump charge ``Cs dVt`` at every LO handover, about 5 LSB sigma over a
       window, and the LO does not chop it.
     - serious
     - CHOP at mid-window inverts both LO phases at the buffers and crosses the quad
       outputs, so the signal keeps its sign and the pumped charge cancels between halves.
     - ``offset`` bench, mixer term per sample with CHOP, and the same term with CHOP held
       low as a diagnostic (``mixer_i_unchopped_lsb``, ``mixer_q_unchopped_lsb``).
   * - Whole-core readings cost 15 to 20 CPU minutes each, so twelve readings sharing eight
       cores could time out every sense row.
     - serious
     - The four readings of a corner run side by side as one-thread ngspice processes, the
       bench minutes come from a measured reading, and planted faults aim at block rows.
       Measured cost is higher than planned (see the README), which is open.
     - CPU minutes of one reading and CI wall time, recorded with each landing.
   * - Rejection is read from code differences, so rounding alone moves it by several dB
       near the limit.
     - moderate
     - alpha = 1/8 puts -10 dBm near 93 LSB. The sense bench also prints the rejection
       from the top-plate voltages before the first decision.
     - ``tests/test_figures.py`` (codes at bin edges, on and off readings in both orders)
       and ``reject_analog_db`` of ``sense``.
   * - First-stage headroom at 1.08 V and 0 C was taken with the room-temperature |Vtp|
       and no body effect.
     - moderate
     - Each slice pair sits in an n-well tied to its source, and VG comes from a replica
       (NMOS diode at the folding density, rppd, PMOS near threshold) that tracks
       Vtn - |Vtp|.
     - ``wdac_headroom`` prints the unit-source VDS - VDSAT and the folding margin at
       -10 and -5 dBm, every corner.
   * - LO buffer power was costed at 29 uW, for 10 fF a phase.
     - moderate
     - Costed with the CHOP mux and crowbar current.
     - ``lo_buffer`` at 1 GHz, and ``power_uw`` of ``sense`` at typical.
   * - With FW_SEL high the window is 4 us, so a pumped residue accepted at 500 MHz and
       2 us doubles, and quadruples at a 1 GHz LO.
     - moderate
     - The offset bench runs the mixer part in both modes, the 250 kHz mode with the LO at
       1 GHz, every sample, and the row takes the worst.
     - ``offset`` (``mixer_i_250k_lsb``, ``mixer_q_250k_lsb``).

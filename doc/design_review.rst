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
     - CHOP stays at mid-window. With the 250 kHz mode and the LO at 1 GHz the chopped mixer
       term was 0.52 LSB at most over 8 mismatch samples at typical, against 0.26 LSB in the
       500 kHz mode and up to 10.9 LSB with CHOP held low (schematic, offset bench of the
       full signoff run of commit 5c0d036), so toggling every 4 steps is not
       needed. The signed-off ``offset`` row runs the 500 kHz mode; the 250 kHz mode is
       ``make offset-slow`` because it triples the bench time. Slow and fast corners are
       not rerun (``offset_corners``).
     - ``offset`` (500 kHz mode, 10 samples) and ``make offset-slow`` (both modes).

Found while building
--------------------

These came up while the first-cut cells and the controller were written and run. They are
not faults of the plan's budgets but of its sequence or its assumptions.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Case
     - Severity
     - Fix or reason for none
     - Covered by
   * - The plan counts 78 clocks a reading. With the VALID cycle it is 79 (2.469 us back to
       back), and START from idle adds 2 to 3 clocks of synchroniser delay.
     - minor
     - The power figure is averaged over 79 clocks.
     - ``power_uw`` of ``sense``.
   * - The plan says the window ends on two zero codes, so the order of EN_N and INT is
       harmless. With the dummy pair the mixers still sink their full current at code 0, so
       the IF nodes fall for the half clock between EN_N rising and INT falling.
     - minor
     - None needed. The top plates float from EN_N on, and the top-plate difference moved
       0.1 mV in a schematic ``cdac_settle`` variant with the current left on, run once at
       typical and not committed.
     - ``cdac_settle``.
   * - SAT passes a two-flop synchroniser, so integration stops 2 to 3 clocks after the
       threshold, 12 to 18 mV of extra common-mode drop at typical.
     - minor
     - None in the controller. At the fast corner the common-mode drop itself reaches the
       threshold and every reading sets OVF, which is open (``function_flags``).
     - ``satdet_threshold`` and ``sense`` at every corner.
   * - A SAT that rises in the last two integration clocks reaches the controller after
       integration has ended and does not set OVF.
     - moderate
     - The controller also takes SAT during the first three convert clocks.
     - not simulated yet; the controller bench is still to come
   * - After an overflowed reading, back to back, SAT must fall within about 3 clocks of
       RS_N falling, or the next reading sets OVF at its first integration clock.
     - moderate
     - Open, listed as ``sat_recovery``.
     - none yet
   * - The comparator offset is 1.2 to 1.6 mV sigma, not 1 mV, because the preamplifier
       gain at a 0.95 V common mode is only 4 to 7.
     - moderate
     - The offset row still holds at about 3 sigma for the comparator alone, and the mixer
       term is under 0.3 LSB with CHOP in the 500 kHz mode (schematic, same full run).
     - ``comparator_offset`` and ``offset``, 10 samples.
   * - The satdet threshold window is nearly used by the rppd corners alone (0.548 to 0.658 V
       against 0.545 to 0.66 V).
     - moderate
     - ISAT now comes from the bias cell in the bench, so its current error is included.
       Mismatch samples of the threshold are not run yet (``satdet_mismatch``).
     - ``satdet_threshold`` at every corner.

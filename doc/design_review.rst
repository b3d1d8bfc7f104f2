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
       Measured cost was higher than planned; the reading has since been made cheaper
       (see the review of the first landing below).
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
       ``make offset-slow`` because it triples the bench time. At the slow and fast
       corners, on the cells with the cascoded k mirror, ``make offset-corners`` left a
       chopped term of up to 5.9 LSB in the 250 kHz mode (samples 1 to 6). With the keeper
       slice the chopped term is within 2.1 LSB. With the 160 um comparator pair and the
       signed sum, all 10 samples read 1.5 to 3.5 LSB at slow and 0.5 to 2.5 LSB at fast
       (``doc/offset_corners.rst``).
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
   * - ``cdac_first_error`` measured the top-plate attenuation, which the signal and the DAC
       share, and not lost charge. To hold that row the comparator pair had been narrowed
       from 120 to 100 um, which raised its offset term to 2.6 LSB.
     - serious
     - The bench scales its prediction by the DAC's own MSB step in the same run and prints
       that step. The comparator pair is 160 um a side again for the offset margin.
     - ``cdac_settle`` at the three corners reads -0.0004, +0.021 and -0.025 LSB with the
       160 um pair (MSB step 63.31 to 63.43 LSB), and -0.027 to +0.022 LSB at the 11
       crossings (``doc/crossings.rst``). ``comparator_offset``, ``comparator_decision`` and
       ``comparator_kickback`` at the three corners (``doc/failures.rst``, first-step error
       that was the top-plate attenuation).
   * - The offset figure added the comparator and mixer terms by magnitude, so a sample read
       worse or better than the code it returns (fast sample 8 at 4.5 LSB, code 126 with the
       signs of the chain).
     - moderate
     - The code is floor(127.5 + comparator + mixer), with the signs derived once from the
       top-plate charge, the comparator and the SAR register and written beside the code.
     - ``tests/test_offset_code.py`` (terms of both signs near the limit in both orders), the
       ``offset`` row over 10 samples, ``make offset-corners`` and the whole-core no-input
       readings of ``make quiet-samples`` (``doc/offset_corners.rst``).
   * - Power read 433 uW at typical with the LO at 1 GHz, against 400 uW, while ``sense``
       measured it at 500 MHz only.
     - serious
     - ``sense`` also prints ``power_1ghz_uw``, the 500 MHz reading's power plus the increase
       of both LO buffers in their own short runs at the corner, and the project row
       ``power_1ghz`` holds it at 400 uW at typical. The VG, VCAS and satdet threshold
       replicas run at a quarter of their current, the satdet tails at half, and the LO
       buffers' first stage is narrower. No block is gated.
     - ``power_1ghz`` of ``sense`` at typical. On the final cells the on-LO reading at
       typical draws 343.6 uW with the LO at 500 MHz and the estimate gives 396.6 uW at
       1 GHz (``benches/sense_reading.sp`` and ``benches/lo_buffer_power.sp`` by hand on the
       cells of commit ee182c2). The estimate read 437.6 uW
       against 434.6 uW from a whole-core reading with the LO at 1 GHz on the same cells,
       before the currents were cut (``doc/failures.rst``, power at the top of the LO band).
   * - The recorded reason for leaving ``iq_balance`` unmet did not hold. Its attempts changed
       the circuit and never the RF phase, and the corners span 18 degrees of the 20 that
       a ratio of 0.7 allows.
     - moderate
     - The on-LO tone's RF phase is 98 degrees, which centres the vector over the three
       corners. The limit stays at 0.7.
     - ``iq_balance`` of ``sense`` at every corner, off ``signoff/pending``. On-LO readings
       by hand on the cells of commit ee182c2 at 98 degrees read 0.821, 0.721 and 0.735 at
       typical, slow and fast (codes 159/88, 158/84 and 161/102 against 127/127), and at
       97.25 degrees fast fell to 0.686. The margin is one or two codes.
   * - The offset bench and ``comparator_offset`` measured the comparator with two different
       decks, and the row held the I comparator only.
     - moderate
     - ``benches/comparator_offset.sp`` holds both comparators with Gear, and both benches run
       it.
     - ``comparator_offset`` over both comparators and 10 samples at the three corners, and
       the ``offset`` row from the same deck.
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
     - None in the controller. With the cascoded k mirror the common-mode drop stays at
       0.37 V or less at every corner, against a threshold of 0.545 V at least.
     - ``satdet_threshold`` and ``sense`` at every corner.
   * - A SAT that rises in the last two integration clocks reaches the controller after
       integration has ended and does not set OVF.
     - moderate
     - The controller also takes SAT during the first three convert clocks.
     - The overload bench of ``logic`` raises SAT in the last integration clock and checks
       that OVF is set.
   * - After an overflowed reading, back to back, SAT must fall within about 3 clocks of
       RS_N falling, or the next reading sets OVF at its first integration clock.
     - moderate
     - None needed. SAT fell 10.5, 12.4 and 10.1 ns after RS_N at typical, slow and fast,
       with both arrays resetting from P nodes 0.75 V and N nodes 0.45 V below VDDA
       (schematic, ``signoff sim`` of ``sat_recovery``).
     - ``sat_recovery`` at every corner.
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
       Over 10 mismatch samples at typical the threshold ran from 0.585 to 0.620 V
       (schematic, ``signoff sim`` of ``satdet_threshold`` with 10 samples).
     - ``satdet_threshold`` at every corner, and its two mismatch rows at typical.

Review of the first landing
---------------------------

The first landing was reviewed by reading its netlists, benches, controller and results.
Its findings, most serious first, with the fix and what covers each.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The IF current followed VDDA through the k mirror, because the quad sources sit at
       VDDA less a quad VGS while the folding diode's drain sits at its own VGS. It ran from
       3.8 uA a side at slow to 6.2 uA at fast, and every fast-corner reading set OVF.
     - serious
     - Cascodes on the mirror outputs with their gate VCAS from a replica in wdac hold the
       output drains near FP, so k is its geometric 1/20 (``doc/failures.rst``, overflow
       at the fast corner).
     - ``if_drop``, ``if_drop_250k`` and ``if_mirror_drain`` of ``if_common_mode`` at
       every corner, each at 1.08, 1.2 and 1.32 V and at 0, 27 and 85 C, and
       ``function_flags`` of ``sense`` at every corner.
   * - The sense bench could not see the Q path. At an RF phase of 30 degrees Q carried 0.5
       to 2 percent of the power, so a dead Q path passed.
     - serious
     - The on-LO tone's RF phase is 93 degrees, which puts I and Q near equal at typical, and
       ``sense`` prints ``iq_ratio``, the smaller over the larger of the two.
     - ``iq_balance`` (at least 0.7) of ``sense`` at every corner, and
       ``tests/test_figures.py``. On the extracted core the vector turns to -28 degrees at
       fast, and the row reads 0.541 there. It stays unmet after three attempts and is
       listed in ``signoff/pending``. ``iq_gain_balance`` (at least 0.9) takes the I and Q
       path gains from the on-LO reading and a fifth reading 90 degrees on, so it fails a
       weak path at any turn (0.986, 0.987 and 0.968 at typical, slow and fast, extracted
       core, clean-clone CI run of commit 4e06ac7).
   * - Rejection read from codes at reltol 3e-3 is partly numerical, since the last
       decisions carry about one LSB of solver uncertainty.
     - moderate
     - The quiet and off-LO readings at every corner were run at 3e-3 and at 3e-4 on the
       extracted core (commit 5513e2f). All 12 codes agree, and the top-plate differences
       before the first decision agree within 0.21 mV (0.16 LSB at fast), most within 0.08 mV.
       A reading at 3e-4 takes 43,000 to 56,000 time points against 26,600. The readings stay
       at 3e-3. The smooth LO and clock sources give the same on-LO codes as pulse sources at
       the same step control (README, cost of a whole-core reading).
     - The comparison in the README, run outside CI. ``reject_analog_db`` of ``sense``, from
       the top plates, carries no code rounding.
   * - Block benches ran at typical levels at every corner (offset IF level, comparator
       ramp common mode, cdac_settle currents).
     - moderate
     - Each bench first runs bias, wdac_rf, wdac and a mixer at its corner and takes the IF
       level, current, capacitance and common mode from that run. The comparator ramp became
       the command bench ``comparator_offset`` for this.
     - ``offset``, ``comparator_offset`` and ``cdac_settle`` at their corners, and
       ``make offset-corners`` (``doc/offset_corners.rst``). At the fast corner's common mode
       this showed a comparator offset of up to 4.65 mV, and the latch was redesigned
       (``doc/failures.rst``, comparator offset at the fast corner).
   * - The offset figure missed the converter's transfer centre, which lies between codes
       127 and 128.
     - moderate
     - ``offset_lsb`` is the distance of the returned code from 127.5, worst of I and Q. The
       code is floor(127.5 + comparator + mixer), with the signs that the circuit gives the
       two terms (see the review of the drawn core below).
     - ``tests/test_offset_code.py`` (terms of both signs near 4 LSB, in both orders) and
       the ``offset`` row over 10 samples.
   * - Every P-side gate couples into FP through its Cgd at every code, a feedthrough with a
       rectangular window (1.83 slice equivalents at 0.5 GHz in an AC run at typical).
     - moderate
     - An off PMOS from RFG to FN and its mirror from RFR to FP make the term common mode,
       sized on the extracted wdac. With the keeper slice it reads 0.085, 0.048 and 0.236 slice
       equivalents at typical, slow and fast (``signoff run signoff/wdac.toml`` on commit
       5513e2f). The layout runs RFG and FP on different metals with a grounded shield between
       them.
     - ``wdac_feedthrough`` of ``signoff/wdac.toml`` on the extracted wdac at every corner.
       Rejection on the extracted core reads 31.13, 34.49 and 32.48 dB at typical, slow and
       fast (``signoff sim`` of ``sense`` on commit 5513e2f).
   * - CI time. Extracted blocks, the model's block runs and planted faults would take the
       whole run past 120 minutes.
     - serious
     - A reading went from about 78,000 to 26,600 time points (tanh-shaped LO, clock and
       ripple, tmax 100 ps, chgtol 1e-13), 22 CPU minutes on the schematic. The folded wdac
       extracts to 410 MOS rather than 499.
     - The CPU minutes of every bench and the wall time of the whole run, recorded with
       each landing. The clean-clone run of commit a15817d, with the extracted blocks in every
       reading, took 57 minutes on 8 cores, 303 CPU minutes of them in the 12 readings.

Review of the drawn core
------------------------

The landing with the wdac and mixers drawn and every reading on their extracted netlists
(commit 81b9645) was reviewed by reading it, with short block runs and whole-core readings
of its own. Its findings and their fixes are below. The fall of the conversion gain across
the LO band is left to the real-number model, which is not built yet, and is not in this
table.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - OVF could not rise at the locked corners. The deepest IF drop is about 0.5 V
       against a 0.6 V threshold, so a 0 dBm tone read 119 LSB at typical, 2.9 dB under
       linear, with OVF low.
     - moderate
     - The controller also raises OVF when (I - 128)² + (Q - 128)² exceeds 6400 (80 LSB),
       the input 1 dB compression point at slow and fast from whole-core readings at -20 to
       0 dBm (``doc/overload.rst``). A level under 127² covers every clipped code at any
       phase.
     - ``logic_overload`` of the ``logic`` bench (levels every 45 degrees, the edge at every
       code, clipped codes, SAT latency), and ``sat_stop_latency`` and ``sat_stop_flag`` of
       ``sat_stop``, in which one overdriven IF node ends the integration through the
       controller at every corner (INT falls 2.67, 3.20 and 3.16 clocks after SAT at
       typical, slow and fast, OVF set).
   * - ``make sense`` failed on a fresh clone in two seconds with no word of ``make
       layout``, then printed nothing for 30 minutes, and a typo in a ``.param`` line ran as
       another number.
     - serious
     - ``sense`` builds the controller and both layouts, prints its run folder and a
       progress line every minute, and stops every reading when one echoes a parameter
       other than the one asked, quoting the first error line of its log. The README gives
       the set-up and the run times.
     - ``tests/test_sense_watch.py`` (a log with a changed parameter, one with no echo, a
       good one). On a fresh clone with an empty HOME the first progress line came 71.5 s
       after ``make sense`` started, and ``-1O``, ``501.25MHz`` and ``-10 -3`` each stopped
       the readings within 10 s.
   * - The controller runs on VDDD, and no level shift sits between it and the analog
       drivers on VDDA. With VDDD 0.24 V under VDDA about 60 PMOS see 0.24 V of VSG.
     - minor
     - None needed. An on-LO reading at tt, 27 C and VDDA 1.32 V read 164/98 with VDDD at
       1.08 V and with VDDD at 1.32 V, with the top-plate differences within 0.022 mV, and
       drew 431.0 against 430.6 uW from VDDA. The supply relation that was run is
       VDDD from 1.08 V up to VDDA.
     - Whole-core readings by hand outside CI, extracted core, cells of commit 81b9645.

Found while building the model
------------------------------

These came up while the real-number model was fitted to the extracted core and compared
with its whole-core readings. The rows name the run behind each figure.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - Averages of switched IF currents taken with ``meas ... avg`` moved from -250 to
       -361 nA with where a 2 ns window fell against the LO edges, against -319.6 nA from
       the integrated charge (typical, 500 MHz, no tone, by hand).
     - serious
     - The conversion deck and ``wdac_gain`` read every current from a charge meter in the
       bench (a behavioural source into 1 pF). ``wdac_gain`` then read 0.241, 0.288 and 0.409 dB
       of gain spread at 1 GHz at typical, slow and fast (reltol 1e-4, CI run of commit
       17232cd), against 0.529 dB at fast with the averages.
     - ``wdac_gain`` and ``model`` at every corner.
   * - Fitted from 25 ns conversion runs, the model read the on-LO vector 0.55 dB above the
       extracted core at typical. The IF pair leaks through the output conductance of its
       mixer, array and detector (1.34 uS, 19.5 us on 26 pF), so the second half of the
       window loses what the first half built up.
     - serious
     - The model takes each path's leak from a run with the IF pair started 30 mV apart and
       integrates the decay exactly.
     - ``agreement`` in ``sense`` at every corner: 0.120, 0.169 and 0.250 dB at typical, slow
       and fast in the clean-clone CI run of commit 17232cd.
   * - The describing function of the DC curve of a slice pair put 0.21 dB of compression at
       -10 dBm and 2.44 dB at 0 dBm at 500 MHz, against 0.33 and 3.27 dB from the conversion
       runs, and the difference changed with the LO frequency.
     - moderate
     - The compression is a complex table at each LO frequency from tone pairs in the
       conversion run, solved from both paths.
     - ``p1db_dbm`` and ``dr_db`` of ``model``.
   * - The conversion gain falls across the band (finding 22 above): -4.3 dB at 1 GHz and
       +2.5 dB at 100 MHz against 500 MHz at typical, -5.7 and +3.0 dB at slow.
     - moderate
     - The model carries the gain and phase at every 0.1 GHz from 0.1 to 1.0 GHz, and the
       dynamic range is averaged over them (44.29 dB at slow, the lowest, in the CI run of
       commit 17232cd). The 1 dB
       compression magnitude follows the gain, so a level in LSB fits one LO frequency only.
     - ``gain_100mhz_db`` and ``gain_1ghz_db`` of ``model``.
   * - OVF rose at 80 LSB, set from whole-core readings on earlier cells. The model's 1 dB
       compression at 500 MHz in the 500 kHz mode reads 78.1, 76.3 and 75.3 LSB at typical,
       slow and fast.
     - moderate
     - ``OVERLOAD_LEVEL`` is 5670 LSB² (75.3 LSB), the fast corner's, so a reading 1 dB
       compressed at 500 MHz sets OVF at every locked corner. Toward 1 GHz the magnitude
       at 1 dB compression is lower and OVF rises later than 1 dB.
     - ``logic_overload`` and the model bench of ``logic``.
   * - The tone of a whole-core reading starts at t = 0 at its RF phase, so the coupling
       capacitors hold a decaying offset of about -90 mV on RFG through the first 300 ns.
     - minor
     - None in the reading deck: a first half window read 31.55 mV with that start and
       31.39 mV with the tone started at a zero crossing (typical, by hand). The model's
       conversion deck changes the tone only where old and new waveforms meet.
     - By hand, typical, final cells.

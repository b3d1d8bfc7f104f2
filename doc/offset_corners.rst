Offset at the slow and fast corners
===================================

The ``offset`` row is signed off on 10 mismatch samples at typical in the 500 kHz mode.
``make offset-corners`` runs the same bench at slow_1p08V_0C and fast_1p32V_85C with the
250 kHz mode added (LO at 1 GHz, one mirror half off, a 4 us window). Every sample starts
with a window run of its own corner, so the IF levels of both half windows, the side
capacitance and the comparator common mode are the corner's. The figure is the distance of
the returned code from 127.5, worst of I and Q and of both modes, with the comparator and
mixer terms added in the sign that lowers the code.

Samples run from the first, so a shorter run must still reach the worst samples at
typical. In the clean-clone CI run of commit a15817d (extracted wdac and mixer, schematic
comparator), samples 1, 6, 8 and 10 read 2.5 LSB at typical, the most of the 10.

Run
---

``make offset-corners OFFSET_SAMPLES=6 OFFSET_JOBS=2`` on commit 5513e2f, with the extracted
wdac (keeper slice included) and mixers and the comparator whose latch is fed by PMOS. Terms
are in LSB of each corner's VDDA/1024. The unchopped term is the 500 kHz mixer term with CHOP
held low, a diagnostic.

.. list-table::
   :header-rows: 1
   :widths: 7 6 8 8 13 13 13 12 10

   * - Corner
     - Sample
     - offset_lsb
     - Summed analog
     - Comparator I / Q
     - Mixer 500 kHz I / Q
     - Mixer 250 kHz I / Q
     - Unchopped I / Q
     - Ramp common mode (V)
   * - fast
     - 1
     - 3.500
     - 2.959
     - -1.435 / 1.901
     - 0.083 / 0.340
     - 0.024 / 1.058
     - -10.3 / 4.4
     - 1.0304
   * - fast
     - 2
     - 1.500
     - 1.271
     - 0.659 / -0.504
     - -0.045 / 0.058
     - -0.612 / -0.112
     - -15.8 / -9.3
     - 1.0211
   * - fast
     - 3
     - 1.500
     - 0.650
     - -0.349 / -0.272
     - 0.093 / 0.003
     - 0.248 / -0.378
     - -6.9 / -12.0
     - 1.0288
   * - fast
     - 4
     - 1.500
     - 1.451
     - -0.504 / -0.815
     - 0.265 / -0.092
     - 0.926 / -0.636
     - 0.6 / -16.2
     - 1.0532
   * - fast
     - 5
     - 1.500
     - 0.919
     - -0.582 / -0.116
     - -0.006 / 0.163
     - -0.337 / 0.345
     - -16.6 / -4.9
     - 1.0212
   * - fast
     - 6
     - 2.500
     - 2.253
     - -0.659 / -1.668
     - 0.172 / -0.054
     - 0.495 / -0.585
     - -5.3 / -16.0
     - 1.0594
   * - slow
     - 1
     - 3.500
     - 2.790
     - -1.090 / 1.375
     - -1.700 / -0.118
     - -0.526 / 0.051
     - -16.8 / 0.8
     - 0.8187
   * - slow
     - 2
     - 3.500
     - 3.171
     - 0.996 / -0.521
     - -2.175 / -0.288
     - -2.099 / -0.552
     - -24.8 / -17.6
     - 0.8089
   * - slow
     - 3
     - 2.500
     - 1.572
     - -0.427 / 0.521
     - -1.033 / -0.335
     - 0.589 / -1.050
     - -12.1 / -20.1
     - 0.8148
   * - slow
     - 4
     - 2.500
     - 1.653
     - -0.142 / -0.237
     - -1.511 / -0.234
     - 0.986 / -0.866
     - -3.6 / -23.5
     - 0.8390
   * - slow
     - 5
     - 2.500
     - 2.201
     - -0.332 / -0.142
     - -1.869 / -0.173
     - -1.095 / -0.310
     - -25.5 / -9.6
     - 0.8080
   * - slow
     - 6
     - 3.500
     - 2.876
     - -1.375 / -1.564
     - -1.502 / -0.215
     - 0.329 / -0.476
     - -10.1 / -23.7
     - 0.8433

The 12 sample runs took 78 minutes of wall time as two jobs, beside other simulations on the
same 8 cores.

Findings
--------

- Every sample meets the 4 LSB limit at both corners: 2.5 to 3.5 LSB at slow and 1.5 to
  3.5 LSB at fast. The summed analog offset is at most 3.17 LSB.
- The comparator term is within 1.9 LSB. Before the comparator's latch was redesigned the
  same bench read up to 3.4 LSB at fast (schematic, samples 1 to 6), and it is now the
  smaller term in most samples.
- The chopped 250 kHz term is within 2.1 LSB. On the schematic before the keeper slice it
  reached 5.9 LSB. Part of that came from the dummy pair's cut-off at code 31, which the
  compressed half window scaled 15.6 to 31 times (``doc/failures.rst``).
- At slow the 500 kHz I term is negative in every sample (-1.0 to -2.2 LSB) while the Q term
  stays within 0.34 LSB. The compressed window steps the code on LO I edges, and whether that
  alignment sets the I term has not been run.
- The unchopped term stays below 26 LSB in magnitude, against up to 77 LSB in the earlier run.
- Not run: samples 7 to 10 at slow and fast, and the 250 kHz mode at typical on these cells.

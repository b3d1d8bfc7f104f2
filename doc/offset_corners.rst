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
typical. There, samples 1, 6, 8 and 10 read 2.5 LSB, and samples 6 and 1 had the largest
summed analog offset (1.98 and 1.95 LSB).

Run
---

``make offset-corners OFFSET_SAMPLES=6``, schematic, on the cells with the cascoded k mirror
(working tree after commit b8475da), before the bias cascode and before the drawn wdac and
mixer were hooked into the benches. It has not been rerun since. Terms are in LSB of each
corner's VDDA/1024.

.. list-table::
   :header-rows: 1
   :widths: 8 7 9 10 15 15 15 10

   * - Corner
     - Sample
     - offset_lsb
     - Summed analog
     - Comparator I / Q
     - Mixer 500 kHz I / Q
     - Mixer 250 kHz I / Q
     - Ramp common mode (V)
   * - fast
     - 1
     - 6.500
     - 5.903
     - 0.194 / 2.521
     - 0.437 / 0.542
     - -5.709 / -1.313
     - 1.0203
   * - fast
     - 2
     - 2.500
     - 2.445
     - 0.116 / -0.504
     - 0.713 / 1.034
     - -2.329 / -1.089
     - 1.0451
   * - fast
     - 3
     - 6.500
     - 5.519
     - 3.375 / -0.349
     - 0.830 / 0.246
     - -1.483 / -5.170
     - 1.0629
   * - fast
     - 4
     - 6.500
     - 5.570
     - -2.909 / -3.064
     - -0.193 / 0.326
     - -1.501 / -2.506
     - 1.0419
   * - fast
     - 5
     - 6.500
     - 6.387
     - 3.375 / -0.427
     - 0.395 / 0.695
     - -3.012 / -2.626
     - 1.0534
   * - fast
     - 6
     - 4.500
     - 4.486
     - -0.582 / 2.599
     - -0.771 / 0.916
     - -3.394 / -1.887
     - 1.0650
   * - slow
     - 1
     - 6.500
     - 6.329
     - -0.521 / 2.039
     - -0.094 / -0.022
     - -5.808 / -1.995
     - 0.7626
   * - slow
     - 2
     - 3.500
     - 2.744
     - 0.996 / 0.332
     - 0.484 / 1.499
     - -0.338 / -2.412
     - 0.7828
   * - slow
     - 3
     - 4.500
     - 4.269
     - 0.237 / -0.901
     - 0.896 / -0.185
     - -2.770 / -3.368
     - 0.7981
   * - slow
     - 4
     - 6.500
     - 6.258
     - -0.521 / -0.711
     - 0.652 / 0.194
     - -2.204 / -5.547
     - 0.7792
   * - slow
     - 5
     - 5.500
     - 5.354
     - 0.237 / -0.047
     - 0.986 / -0.250
     - -2.467 / -5.307
     - 0.7903
   * - slow
     - 6
     - 8.500
     - 8.255
     - -2.323 / -0.901
     - -0.293 / 0.802
     - -5.932 / -3.300
     - 0.7990

It took 129 CPU minutes for the 12 sample runs, about 11 a sample, in 46 minutes on three cores.

Findings
--------

- The 4 LSB limit is missed at both corners, in 10 of the 12 sample runs: 3.5 to 8.5 LSB at
  slow and 2.5 to 6.5 LSB at fast.
- The 250 kHz mode's chopped mixer term dominates, up to 5.9 LSB at slow and 5.7 LSB at
  fast, negative in every sample and both paths. In the 500 kHz mode it stays within
  1.5 LSB at slow and 1.0 LSB at fast, against 0.09 LSB at typical.
- The unchopped 500 kHz term was -4.6 to -54.6 LSB at slow and -28.9 to -76.7 LSB at
  fast, negative in every sample, against either sign within 10.6 LSB at typical. Whether
  this belongs to the circuit or to the start of the compressed half window is not
  separated yet.
- The comparator term at fast reached 3.4 LSB (sample 3). Over 10 samples at fast the
  ``comparator_offset`` bench put samples 3, 4, 5 and 10 outside 3.5 mV.
- Not run: samples 7 to 10 at slow and fast, and the 250 kHz mode at typical on these cells.

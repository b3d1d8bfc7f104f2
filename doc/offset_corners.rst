Offset at the slow and fast corners
===================================

The ``offset`` row is signed off on 10 mismatch samples at typical in the 500 kHz mode.
``make offset-corners`` runs the same bench at slow_1p08V_0C and fast_1p32V_85C with the
250 kHz mode added (LO at 1 GHz, one mirror half off, a 4 us window). Every sample starts
with a window run of its own corner, so the IF levels of both half windows, the side
capacitance and the comparator common mode are the corner's. The figure is the distance of
the returned code floor(127.5 + comparator + mixer) from 127.5, worst of I and Q and of both
modes, with each term in the sign that its deck prints (``pecan_listen/figures.py``).

Samples run from the first, so a shorter run must still reach the worst samples at
typical. In the clean-clone CI run of commit b3e7a17, sample 8 read 2.5 LSB at typical, the
most of the 10, so the run below takes all 10.

Run
---

``make offset-corners OFFSET_SAMPLES=10 OFFSET_JOBS=3`` on commit 299ec9c, with the extracted
wdac (keeper slice included) and mixers, and the bias, arrays and comparator (latch fed by
PMOS, 160 um input pair) as schematics. The bias currents were cut after this commit, which
leaves the comparator and the mixer devices as they were. Terms are in LSB of each corner's
VDDA/1024, each with the sign that its deck prints, and the signed sum is the worse of I and Q
and of both modes. The unchopped term is the 500 kHz mixer term with CHOP held low, a
diagnostic. The runs shared the machine with a CI run at a lower priority, and fast samples
7 to 10 ran past the bench's 40 minutes and were stopped. They were run again by hand with
the same header and cells (``python3 -m pecan_listen.offset`` with the same environment as
the bench).

.. list-table::
   :header-rows: 1
   :widths: 7 6 8 8 13 13 13 12 10

   * - Corner
     - Sample
     - offset_lsb
     - Signed sum, worst
     - Comparator I / Q
     - Mixer 500 kHz I / Q
     - Mixer 250 kHz I / Q
     - Unchopped I / Q
     - Ramp common mode (V)
   * - fast
     - 1
     - 2.500
     - 2.726
     - -1.358 / 1.668
     - 0.083 / 0.340
     - 0.024 / 1.058
     - -10.3 / 4.4
     - 1.0304
   * - fast
     - 2
     - 1.500
     - 0.538
     - 0.582 / -0.427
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
     - 1.373
     - -0.504 / -0.737
     - 0.265 / -0.092
     - 0.926 / -0.636
     - 0.6 / -16.2
     - 1.0532
   * - fast
     - 5
     - 1.500
     - 0.919
     - -0.582 / -0.039
     - -0.006 / 0.163
     - -0.337 / 0.345
     - -16.6 / -4.9
     - 1.0212
   * - fast
     - 6
     - 2.500
     - 2.175
     - -0.427 / -1.590
     - 0.172 / -0.054
     - 0.495 / -0.585
     - -5.3 / -16.0
     - 1.0594
   * - fast
     - 7
     - 2.500
     - 2.244
     - 0.504 / -0.737
     - 0.081 / -0.264
     - 0.194 / -1.508
     - -7.0 / -24.7
     - 1.0326
   * - fast
     - 8
     - 2.500
     - 1.952
     - -0.892 / -2.133
     - -0.176 / 0.324
     - -1.059 / 1.065
     - -19.9 / 4.5
     - 1.0369
   * - fast
     - 9
     - 0.500
     - 0.429
     - 0.427 / -0.039
     - 0.003 / 0.075
     - -0.328 / 0.022
     - -14.4 / -10.5
     - 1.0147
   * - fast
     - 10
     - 1.500
     - 1.872
     - -1.047 / 1.978
     - 0.065 / -0.106
     - 0.092 / -0.862
     - -8.9 / -17.0
     - 1.0694
   * - slow
     - 1
     - 3.500
     - 2.600
     - -0.901 / 1.185
     - -1.700 / -0.118
     - -0.526 / 0.051
     - -16.8 / 0.8
     - 0.8187
   * - slow
     - 2
     - 1.500
     - 1.274
     - 0.901 / -0.427
     - -2.175 / -0.288
     - -2.099 / -0.552
     - -24.8 / -17.6
     - 0.8089
   * - slow
     - 3
     - 1.500
     - 1.365
     - -0.332 / 0.427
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
     - -0.332 / -0.047
     - -1.869 / -0.173
     - -1.095 / -0.310
     - -25.5 / -9.6
     - 0.8080
   * - slow
     - 6
     - 3.500
     - 2.687
     - -1.185 / -1.470
     - -1.502 / -0.215
     - 0.329 / -0.476
     - -10.1 / -23.7
     - 0.8433
   * - slow
     - 7
     - 2.500
     - 2.030
     - 0.427 / -0.427
     - -1.357 / -0.342
     - 0.730 / -1.603
     - -12.2 / -35.1
     - 0.8184
   * - slow
     - 8
     - 3.500
     - 2.860
     - -0.996 / -2.039
     - -1.865 / -0.169
     - -1.193 / 0.096
     - -28.1 / -0.1
     - 0.8237
   * - slow
     - 9
     - 1.500
     - 0.836
     - 0.996 / 0.806
     - -1.832 / -0.132
     - -0.288 / -0.451
     - -21.9 / -14.8
     - 0.8029
   * - slow
     - 10
     - 2.500
     - 1.899
     - -0.237 / 1.564
     - -1.662 / -0.287
     - -0.019 / -1.196
     - -15.7 / -25.6
     - 0.8541

No-input readings of the whole core
-----------------------------------

``make quiet-samples`` on the same commit runs the whole-core no-input reading
(``benches/sense_reading.sp``) over the same 10 sample numbers at fast. A whole-core deck draws
its mismatch in the order of its own devices, so sample n here is another draw than sample n
of the offset bench, and only the worst and the spread compare. Samples 7 to 10 also ran past
their time and were run again by hand with the same header and cells.

.. list-table::
   :header-rows: 1
   :widths: 10 15 15 15 15

   * - Sample
     - Codes I / Q
     - Distance (LSB)
     - Top plates I / Q before the first decision (LSB)
     - Run
   * - 1
     - 127 / 127
     - 0.5
     - -0.047 / -0.031
     - ``make quiet-samples``
   * - 2
     - 128 / 128
     - 0.5
     - -0.109 / -0.217
     - ``make quiet-samples``
   * - 3
     - 129 / 127
     - 1.5
     - 0.341 / 0.396
     - ``make quiet-samples``
   * - 4
     - 126 / 125
     - 2.5
     - 0.078 / -0.054
     - ``make quiet-samples``
   * - 5
     - 128 / 126
     - 1.5
     - 0.140 / -0.419
     - ``make quiet-samples``
   * - 6
     - 126 / 128
     - 1.5
     - -0.272 / 0.101
     - ``make quiet-samples``
   * - 7
     - 127 / 129
     - 1.5
     - 0.264 / 0.000
     - by hand, same header and cells
   * - 8
     - 127 / 128
     - 0.5
     - 0.008 / -0.225
     - by hand, same header and cells
   * - 9
     - 130 / 126
     - 2.5
     - -0.054 / 0.473
     - by hand, same header and cells
   * - 10
     - 128 / 128
     - 0.5
     - 0.101 / -0.590
     - by hand, same header and cells

Findings
--------

- Every sample meets the 4 LSB limit. The offset bench reads 1.5 to 3.5 LSB at slow and
  0.5 to 2.5 LSB at fast over all 10 samples, and the whole-core readings read 0.5 to
  2.5 LSB at fast.
- At fast the whole-core readings and the offset bench agree in their worst (2.5 LSB) and in
  their spread. The whole-core top plates before the first decision are within 0.6 LSB of
  zero, so most of their code distance is the comparator's, which the offset bench puts at
  up to 2.1 LSB here.
- With the signs of the circuit a comparator term and a mixer term of opposite signs cancel.
  Fast sample 8 of commit e3e8e5f, which read 4.5 LSB summed by magnitude, reads 2.5 LSB with
  the 160 um pair and the signed sum.
- The comparator term reaches 2.1 LSB (Q, fast sample 8) against 2.6 LSB with the 100 um
  pair.
- At slow the 500 kHz I term is negative in every sample (-1.0 to -2.2 LSB), as before, while
  the Q term stays within 0.35 LSB. Whether the compressed window's alignment with the LO I
  edges sets it has not been run.
- Not run: the 250 kHz mode at typical on these cells, and these samples on the cells with the
  bias currents cut.

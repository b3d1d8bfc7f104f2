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
typical. In the clean-clone CI run of commit 4e06ac7, sample 8 read 3.5 LSB at typical, the
most of the 10, so the run below takes all 10.

Run
---

``make offset-corners OFFSET_SAMPLES=10 OFFSET_JOBS=8`` on commit e3e8e5f (the cells of
435fa23), with the extracted wdac (keeper slice included) and mixers, and the bias, arrays
and comparator (latch fed by PMOS, 100 um input pair) as schematics. Terms are in LSB of each corner's
VDDA/1024. The unchopped term is the 500 kHz mixer term with CHOP held low, a diagnostic.
The 20 sample runs took 34 minutes of wall time as eight jobs, with nothing else on the
machine.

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
     - 3.114
     - -1.513 / 2.056
     - 0.083 / 0.340
     - 0.024 / 1.058
     - -10.3 / 4.4
     - 1.0304
   * - fast
     - 2
     - 1.500
     - 1.271
     - 0.659 / -0.582
     - -0.045 / 0.058
     - -0.612 / -0.112
     - -15.8 / -9.3
     - 1.0211
   * - fast
     - 3
     - 1.500
     - 0.597
     - -0.349 / -0.194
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
     - 2.330
     - -0.815 / -1.745
     - 0.172 / -0.054
     - 0.495 / -0.585
     - -5.3 / -16.0
     - 1.0594
   * - fast
     - 7
     - 2.500
     - 2.400
     - 0.504 / -0.892
     - 0.081 / -0.264
     - 0.194 / -1.508
     - -7.0 / -24.7
     - 1.0326
   * - fast
     - 8
     - 4.500
     - 3.508
     - -1.047 / -2.444
     - -0.176 / 0.324
     - -1.059 / 1.065
     - -19.9 / 4.5
     - 1.0369
   * - fast
     - 9
     - 1.500
     - 0.987
     - 0.659 / -0.039
     - 0.003 / 0.075
     - -0.328 / 0.022
     - -14.4 / -10.5
     - 1.0147
   * - fast
     - 10
     - 3.500
     - 3.461
     - -1.047 / 2.599
     - 0.065 / -0.106
     - 0.092 / -0.862
     - -8.9 / -17.0
     - 1.0694
   * - slow
     - 1
     - 3.500
     - 2.790
     - -1.090 / 1.470
     - -1.700 / -0.118
     - -0.526 / 0.051
     - -16.8 / 0.8
     - 0.8187
   * - slow
     - 2
     - 3.500
     - 3.171
     - 0.996 / -0.616
     - -2.175 / -0.288
     - -2.099 / -0.552
     - -24.8 / -17.6
     - 0.8089
   * - slow
     - 3
     - 2.500
     - 1.667
     - -0.521 / 0.616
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
     - 3.066
     - -1.564 / -1.659
     - -1.502 / -0.215
     - 0.329 / -0.476
     - -10.1 / -23.7
     - 0.8433
   * - slow
     - 7
     - 2.500
     - 2.124
     - 0.521 / -0.521
     - -1.357 / -0.342
     - 0.730 / -1.603
     - -12.2 / -35.1
     - 0.8184
   * - slow
     - 8
     - 3.500
     - 2.955
     - -1.090 / -2.418
     - -1.865 / -0.169
     - -1.193 / 0.096
     - -28.1 / -0.1
     - 0.8237
   * - slow
     - 9
     - 3.500
     - 3.112
     - 1.280 / 0.996
     - -1.832 / -0.132
     - -0.288 / -0.451
     - -21.9 / -14.8
     - 0.8029
   * - slow
     - 10
     - 3.500
     - 3.330
     - -0.237 / 2.133
     - -1.662 / -0.287
     - -0.019 / -1.196
     - -15.7 / -25.6
     - 0.8541

Findings
--------

- Fast sample 8 misses the 4 LSB limit with 4.5 LSB. Its summed analog offset is 3.508 LSB
  (comparator Q -2.444 and the 250 kHz mixer Q term 1.065), and when both terms lower the
  code it lands 4.5 codes from mid-scale. It is listed in ``signoff/pending`` as
  ``offset_corners``. The same sample reads 3.5 LSB at slow and at typical.
- Every other sample meets the limit: 1.5 to 3.5 LSB at fast and 2.5 to 3.5 LSB at slow.
- The comparator term reaches 2.6 LSB (Q, fast). The earlier run of samples 1 to 6 with the
  120 um pair read at most 1.9 LSB. The narrower 100 um pair, which keeps
  cdac_first_error inside 0.5 LSB at fast, trades that margin back.
- The chopped 250 kHz term is within 2.1 LSB, and the 500 kHz term within 2.2 LSB.
- At slow the 500 kHz I term is negative in every sample (-1.0 to -2.2 LSB) while the Q term
  stays within 0.34 LSB. The compressed window steps the code on LO I edges, and whether that
  alignment sets the I term has not been run.
- The unchopped term stays within 36 LSB in magnitude.
- Not run: the 250 kHz mode at typical on these cells.

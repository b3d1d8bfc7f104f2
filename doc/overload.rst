Overload
========

The current into the folding nodes is fixed at 32 unit currents, so an input far above
-10 dBm does not drive an integrating node into the saturation detector at the locked
corners. The slice pairs compress instead, and the codes grow more slowly than the input.
The controller therefore raises OVF in two cases:

- SAT ended the integration, because an IF node fell 0.6 V below VDDA.
- The reading lies beyond the linear range, which is when (I - 128)² + (Q - 128)² of the
  decided codes exceeds 5670 LSB² (75.3 LSB, ``OVERLOAD_LEVEL`` in ``rtl/sensor_ctrl.sv``).

A level under 127² also covers every code at 0 or 255, so a clipped component always sets
OVF whatever the tone's phase.

Compression on the extracted core
---------------------------------

We ran whole-core readings of a tone on the LO at four input powers and a quiet reading at
each locked corner. They are the reading deck ``benches/sense_reading.sp`` with the corner
header and cells that ``signoff sim`` gives the ``sense`` bench (extracted wdac and mixers,
cells of commit 81b9645), the LO at 500 MHz, f_w = 500 kHz and the RF phase of ``sense``
(93 degrees), run by hand outside CI. Each took 19 to 22 CPU minutes. The magnitude is taken
once from the codes and once from the top-plate differences before the first decision, both
less the quiet reading, and the compression is that of the top plates against the
-20 dBm reading scaled by the input.

.. list-table::
   :header-rows: 1

   * - Corner
     - Input (dBm)
     - Codes I/Q
     - From codes (LSB)
     - From top plates (LSB)
     - Compression (dB)
   * - typical
     - -20 / -3 / 0
     - 139/116, 200/61, 217/49
     - 16.28, 98.41, 119.10
     - 16.42, 97.93, 117.95
     - 0, 1.49, 2.87
   * - slow
     - -20 / -6 / -3 / 0
     - 139/115, 183/71, 199/58, 213/49
     - 16.97, 79.20, 99.72, 116.10
     - 17.33, 78.18, 99.25, 115.27
     - 0, 0.91, 1.84, 3.54
   * - fast
     - -20 / -6 / -3 / 0
     - 139/121, 184/96, 203/88, 223/81
     - 13.42, 64.88, 85.42, 106.45
     - 13.61, 64.05, 84.79, 105.49
     - 0, 0.55, 1.11, 2.22

The quiet readings gave 127/127 at every corner, and no reading set OVF under the old rule
(SAT only). Between -6 and 0 dBm the compression doubles for every 3 dB of input, as a
third-order term does, so the 1 dB point follows from the nearest reading:

.. list-table::
   :header-rows: 1

   * - Corner
     - Input 1 dB compression (dBm)
     - Magnitude there (LSB)
   * - typical
     - -4.7
     - 85.1
   * - slow
     - -5.6
     - 80.8
   * - fast
     - -3.5
     - 81.6

Interpolating the compression linearly between the two readings around 1 dB gives -5.7 dBm
and 79.9 LSB at slow, and -3.6 dBm and 80.2 LSB at fast. The level was first set at 80 LSB
from these readings.

The real-number model now places it. The ``model`` bench sweeps the input from -14 to +4 dBm
at four RF phases at 500 MHz in the 500 kHz mode, and reads the 1 dB compression from the
top plates with each component held to the code range, so full scale counts. In the
clean-clone CI run of commit 17232cd it gives -5.65 dBm and 78.1 LSB at typical, -6.36 dBm
and 76.3 LSB at slow, and -4.46 dBm and 75.3 LSB at fast. The level is
5670 LSB² (75.3 LSB), the lowest of these, so that a reading 1 dB compressed at any locked
corner sets OVF, and at typical OVF rises at about 0.9 dB of compression. The level is
measured from code 128 while the quiet codes are 127, which moves the threshold by at most
1.4 LSB with the tone's phase.

The conversion gain falls by about 5 dB from 500 MHz to 1 GHz (``gain_1ghz_db`` of the
model), and the magnitude at 1 dB compression falls with it, so toward the top of the band
OVF rises only once a reading is compressed by more than 1 dB. Over the band in the 250 kHz
mode the model's input 1 dB compression lies between -7.22 dBm (slow, 0.9 GHz) and -2.38 dBm
(fast, 0.1 GHz), short of the -3 dBm of the stretch row at its lowest, and a -10 dBm tone sits
3 to 7 dB under it.

Saturation on the whole core
----------------------------

``benches/sat_stop.sp`` runs the whole core with the controller in d_cosim, the LO static
and no RF, and draws 20 uA more from IFIP through a bench mirror while INT is high, as an
input far beyond full scale would. It is the ``sat_stop`` bench of ``signoff/sensor.toml``
at every locked corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - IF drop when SAT rises (V)
     - 0.623
     - 0.619
     - 0.618
   * - SAT to INT falling (clocks)
     - 2.67
     - 3.20
     - 3.16
   * - SAT to window code 0 (clocks)
     - 2.17
     - 2.70
     - 2.66
   * - IF drop at the sampling instant (V)
     - 0.686
     - 0.683
     - 0.707
   * - Integration (clocks of 64)
     - 22.5
     - 25.5
     - 20.5
   * - OVF, I code
     - 1, 0
     - 1, 0
     - 1, 0

These come from ``signoff sim`` of the bench at the three corners, with the deck and cells of
commit 1b86d7b, and the clean-clone CI run of commit ef4b22f printed the same figures. At the sampling instant IFIP sits 0.51, 0.40 and 0.61 V above ground at
typical, slow and fast. Each run took about 6 CPU minutes.

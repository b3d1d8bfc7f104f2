pecan-listen datasheet
======================

pecan-listen is a listen-before-talk spectrum sensor for IHP SG13G2. It computes one bin of a
short-time Fourier transform in the analog domain: the RF input is weighted by a Hann window
held in the transconductance of 31 unit slices, mixed to DC by quadrature square-wave mixers,
and integrated for one window period on capacitor arrays that then serve as the DAC of an
8-bit SAR in each path. A reading returns an I and a Q code, and (I - I0)² + (Q - Q0)², less
the no-input codes I0 and Q0, is the power in a detection bandwidth of about 1.44 f_w around
the LO.

Unless a figure says otherwise, it comes from the clean-clone CI run of commit 17232cd
(``signoff run`` of ``signoff/sensor.toml``). Transistor figures are on the extracted wdac and
mixers with the other blocks as schematics, and model figures are from the real-number model
fitted in the same run at the same corner. The corners are typical (tt, 1.20 V, 27 C), slow
(ss, 1.08 V, 0 C, passives wcs) and fast (ff, 1.32 V, 85 C, passives bcs).

Key parameters
--------------

The LO is at 500 MHz, f_w is 500 kHz and the tone is on the LO at an RF phase of 98 degrees,
unless the row names other conditions. Minimum and maximum are over the three corners.
Analog power is what VDDA draws, averaged over a reading, and it includes the LO buffers
inside the core. The 10 uA IBIAS reference, the LO, the clocks and the controller on VDDD
come from their own sources and are not counted.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Source and conditions
   * - On-LO tone at -10 dBm, sqrt(I² + Q²)
     - 42.2
     - 50.4
     - 53.0
     - LSB
     - extracted core
   * - Rejection of a tone at LO + 2.5 f_w, codes
     - 32.5
     - 34.1
     - 34.5
     - dB
     - extracted core
   * - Rejection, codes, worst of 8 tone phases
     - 29.7
     - 31.2
     - 31.7
     - dB
     - model; 31.0 to 31.6 dB over 10 mismatch samples at typical
   * - Average dynamic range, f_w = 250 kHz, LO 0.1 to 1.0 GHz
     - 44.3
     - 45.8
     - 45.8
     - dB
     - model, noise an estimate from .noise
   * - Input 1 dB compression, 500 MHz, f_w = 500 kHz
     - -6.4
     - -5.7
     - -4.5
     - dBm
     - model
   * - Input 1 dB compression, lowest over 0.1 to 1.0 GHz, f_w = 250 kHz
     - -7.2
     - -5.8
     - -4.7
     - dBm
     - model
   * - No-input code from mid-scale, untrimmed
     - 0.5
     -
     - 2.5
     - LSB
     - 10 mismatch samples at typical, comparator and mixer terms
   * - Analog power, LO at 500 MHz
     - 291.7
     - 343.5
     - 402.1
     - uW
     - extracted core, f_w = 500 kHz
   * - Analog power, LO at 1 GHz
     -
     - 396.5
     -
     - uW
     - extracted core, typical only
   * - Reading time, f_w = 500 kHz / 250 kHz
     -
     - 2.47 / 4.47
     -
     - us
     - 79 and 143 clocks of 32 MHz
   * - Energy per reading, f_w = 500 kHz, LO at 500 MHz
     -
     - 0.85
     -
     - nJ
     - extracted core, typical

The power of the 250 kHz mode has not been simulated on transistors.

Pins
----

The analog core (``cells/sensor_core.sp``) and the controller (``rtl/sensor_ctrl.sv``) are
delivered apart. The controller drives every control of the core through drivers inside the
analog blocks.

.. list-table::
   :header-rows: 1

   * - Pin
     - Block
     - Direction
     - Level or range
     - Notes
   * - VDDA, VSSA
     - core
     - supply
     - 1.08 to 1.32 V
     - analog blocks, DAC references, LO buffers
   * - VDDD, VSSD
     - controller
     - supply
     - 1.08 V up to VDDA
     - controller logic
   * - RF
     - core
     - in
     - 50 ohm, -40 to +5 dBm
     - 0.1 to 1.0 GHz, terminated on chip
   * - LOIP, LOIN, LOQP, LOQN
     - core
     - in
     - CMOS square, 0 to VDDA
     - quadrature LO, 80 ps edges through 50 ohm
   * - IBIAS
     - core
     - in
     - 10 uA into the pin
     - bias reference
   * - CLK, RST_N, START, FW_SEL
     - controller
     - in
     - CMOS, VDDD
     - CLK at 32 MHz; FW_SEL high selects f_w = 250 kHz
   * - CODE_I[7:0], CODE_Q[7:0]
     - controller
     - out
     - offset binary
     - mid-scale between 127 and 128, valid with VALID
   * - VALID, OVF
     - controller
     - out
     - CMOS, VDDD
     - VALID for one clock; OVF as described under Overload
   * - T[30:0], INT, INTH, CHOP, RS_N, EN_N, BIF, DI[7:0], DQ[7:0], CLKC
     - controller to core
     - out / in
     - CMOS, VDDD
     - window code, integration and conversion controls, DAC codes, comparator clock
   * - CMPI, CMPQ, SAT
     - core to controller
     - out / in
     - CMOS, VDDA
     - comparator decisions and the saturation flag

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply, VDDA and VDDD
     - 1.08 to 1.32 V, VDDD not above VDDA
   * - Temperature
     - 0 to 85 C
   * - LO frequency
     - 0.1 to 1.0 GHz
   * - Window rate f_w
     - 500 kHz (FW_SEL low) or 250 kHz (FW_SEL high)
   * - Clock
     - 32 MHz

Specification rows
------------------

The rows of the specification at the three corners, with the transistor figure beside the
model's where both exist. The schematic of the current cells was not run as a whole; the last
schematic figures, from earlier cells, are in the README.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Extracted core, typ / slow / fast
     - Model, typ / slow / fast
   * - function, sqrt(I² + Q²) at -10 dBm
     - 32 to 127 LSB (40 to 120 at typical)
     - 50.4 / 53.0 / 42.2
     - 51.2 / 54.4 / 43.3 (codes, by hand with the CI run's parameters)
   * - rejection
     - at least 26 dB
     - 34.06 / 34.49 / 32.51
     - 31.18 / 31.70 / 29.72 (worst of 8 tone phases); 31.03 to 31.57 over 10 samples
   * - supply_ripple
     - at most 2 LSB
     - 0 / 0 / 0
     -
   * - offset
     - at most 4 LSB
     - 0.5 to 2.5 (10 samples, typical)
     -
   * - power
     - at most 400 uW at typical
     - 343.5 (396.5 with the LO at 1 GHz)
     -
   * - dynamic_range
     - at least 25 dB (stretch 28)
     -
     - 45.75 / 44.29 / 45.15
   * - agreement
     - at most 0.5 dB
     - model less transistors, top plates: +0.120 / +0.169 / +0.250 dB; codes +0.133 / +0.226 / +0.371 dB
     -
   * - compression (stretch)
     - at least -3 dBm
     -
     - -5.78 / -7.22 / -4.72 (missed)
   * - iq_balance, iq_gain_balance
     - at least 0.7, 0.9
     - 0.821 / 0.721 / 0.735, 0.988 / 0.989 / 0.981
     -

Overload
--------

The current into the folding nodes is fixed, so a strong input compresses the slice pairs
before it drives an integrating node to the saturation detector at the locked corners. The
controller raises OVF when SAT ended the integration or when (I - 128)² + (Q - 128)² exceeds
5670 LSB² (75.3 LSB). That level is the model's 1 dB compression magnitude at 500 MHz at the
fast corner, the lowest of the three, so a reading compressed by 1 dB at 500 MHz sets OVF at
every corner. The conversion gain falls by about 5 dB from 500 MHz to 1 GHz and the magnitude
at 1 dB compression falls with it, so toward the top of the band OVF rises only once a reading
is compressed by more than 1 dB.

Codes against input power, LO at 500 MHz, f_w = 500 kHz, RF phase 98 degrees, from the model
with the parameters that the CI run fitted at each corner (run by hand). The magnitude is
taken from the codes less the no-input codes.

.. list-table::
   :header-rows: 1

   * - Input (dBm)
     - typical, codes / LSB / OVF
     - slow
     - fast
   * - -40
     - 128/126, 1.4, 0
     - 128/126, 1.4, 0
     - 128/126, 1.4, 0
   * - -30
     - 131/123, 5.7, 0
     - 131/123, 5.7, 0
     - 131/124, 5.0, 0
   * - -20
     - 138/114, 17.0, 0
     - 138/113, 17.8, 0
     - 138/118, 14.2, 0
   * - -10
     - 159/87, 51.2, 0
     - 159/83, 54.4, 0
     - 160/99, 43.3, 0
   * - -6
     - 175/68, 76.1, 1
     - 174/64, 78.6, 1
     - 178/85, 66.1, 0
   * - -4
     - 184/58, 89.5, 1
     - 183/54, 92.0, 1
     - 188/77, 78.9, 1
   * - 0
     - 201/38, 115.8, 1
     - 198/37, 114.6, 1
     - 210/61, 106.0, 1
   * - +5
     - 217/22, 138.3, 1
     - 208/24, 131.0, 1
     - 232/46, 132.6, 1

Whole-core readings on the extracted core at typical, at the same LO, mode and RF phase, less
the no-input reading (127/127), run by hand with the reading deck and the cells of commit
17232cd beside the model of the CI run. The controller in these readings was built with the
earlier level of 6400 LSB², which both strong readings exceed as they exceed 5670.

.. list-table::
   :header-rows: 1

   * - Input (dBm)
     - Extracted core, codes / LSB / OVF
     - Model, codes / LSB / OVF
   * - -25
     - 133/120, 9.2, 0
     - 133/120, 9.2, 0
   * - -10
     - 159/88, 50.4, 0
     - 159/87, 51.2, 0
   * - 0
     - 207/43, 116.0, 1
     - 201/38, 115.8, 1
   * - +5
     - 220/35, 130.8, 1
     - 217/22, 138.3, 1

At 0 dBm the magnitudes agree within 0.02 dB while the model's vector sits about 4 degrees
from the transistors'. At +5 dBm the model reads 0.5 dB high, beyond its highest compression
level of +3 dBm, where it carries the last step of its table on.

Between the 1 dB compression point and full scale the codes still grow with the input, but
more slowly, and OVF marks them. At the sense phase no component reaches 0 or 255 up to
+5 dBm. SAT marks a saturated integrating node, which the locked corners do not reach: the
common-mode drop of a window is at most 0.375 V (``if_common_mode``, fast, 1.32 V, 85 C) and
full scale adds 0.075 V on one node, against a detector threshold of at least 0.568 V
(``satdet_threshold`` over 10 mismatch samples).

Power against LO frequency
--------------------------

The LO buffers draw only while INT is high, 64.5 of the 79 clocks of a reading, and their power
grows with the LO frequency. The table takes the buffers of both mixers from
``benches/lo_buffer_power.sp`` at each frequency (typical, by hand on the cells of commit
17232cd) and the rest of the core from the 500 MHz reading of the CI run (343.5 uW).

.. list-table::
   :header-rows: 1

   * - LO (GHz)
     - LO buffers while INT is high (uW)
     - Reading average (uW)
   * - 0.1
     - 13.0
     - 301.0
   * - 0.2
     - 26.0
     - 311.6
   * - 0.3
     - 39.0
     - 322.3
   * - 0.4
     - 52.0
     - 332.8
   * - 0.5
     - 65.0
     - 343.5
   * - 0.6
     - 78.0
     - 354.1
   * - 0.7
     - 91.1
     - 364.7
   * - 0.8
     - 104.0
     - 375.3
   * - 0.9
     - 117.0
     - 385.9
   * - 1.0
     - 130.1
     - 396.6

Reading time
------------

A reading in the 500 kHz mode takes 79 clocks of 32 MHz (2.47 us): 4 of reset, 64 of
integration, 10 of conversion and 1 in which VALID is high. The 250 kHz mode integrates for
128 clocks, so a reading takes 143 clocks (4.47 us). With START held high the readings follow
each other at that rate. The LO must be settled before START, and its settling time is the
synthesiser's.

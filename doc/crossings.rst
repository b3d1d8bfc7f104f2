Crossed corners
===============

The locked corners pair slow transistors with cold, low supply and high passives, and fast
transistors with hot, high supply and low passives. We also ran the shortest bench of each
block once at the crossings that the specification's ranges allow, outside CI, with
``make crossings`` (configuration ``benches/crossings.toml``, which adds these corners to
``signoff/sensor.toml``). Every figure below is from ``signoff sim``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - rppd and MIM
   * - ss_1p08V_85C
     - ss
     - 1.08 V
     - 85 C
     - wcs
   * - ss_1p32V_0C
     - ss
     - 1.32 V
     - 0 C
     - wcs
   * - ff_1p08V_85C
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - ff_1p08V_0C
     - ff
     - 1.08 V
     - 0 C
     - bcs
   * - ss_1p08V_0C_rc_bcs
     - ss
     - 1.08 V
     - 0 C
     - bcs
   * - ff_1p32V_85C_rc_wcs
     - ff
     - 1.32 V
     - 85 C
     - wcs
   * - tt_1p32V_27C_rc_bcs
     - tt
     - 1.32 V
     - 27 C
     - bcs
   * - sf and fs, each at 1.08 V 0 C and 1.32 V 85 C
     - sf, fs
     - 1.08, 1.32 V
     - 0, 85 C
     - typical

``if_common_mode`` sweeps 1.08, 1.2 and 1.32 V and 0, 27 and 85 C at every corner by
itself, in CI too, so at the crossings it was run only where the process or the passives
are crossed.

Results
-------

The table is from ``make -j2 crossings`` on commit 80a0452 (the cells of 435fa23: keeper
slice, PMOS-fed comparator latch with a 100 um input pair, bias cascode, extracted wdac and
mixers), except the ``comparator_decision`` and ``cdac_settle`` rows. These were rerun with
``signoff sim benches/crossings.toml cdac_settle comparator_decision`` at the 11 crossings
once the comparator had its 160 um input pair and ``cdac_settle`` judged the first step
against its own MSB step. The satdet rows take 10 mismatch samples at each crossing.

.. list-table::
   :header-rows: 1
   :widths: 20 25 35 20

   * - Bench
     - Netlists
     - Worst figure over the 11 crossings
     - Result
   * - ``satdet_threshold``
     - schematic
     - threshold 0.517 V at ss_1p08V_0C_rc_bcs, 0.700 V at ff_1p32V_85C_rc_wcs, 0.540 V
       at ff_1p08V_0C (rows 0.545 to 0.66 V); over mismatch 0.503 to 0.721 V; no false
       trip at 0.5 V anywhere
     - misses at 6 crossings, counting mismatch samples, listed as ``satdet_crossed``
   * - ``wdac_headroom``
     - extracted wdac and mixers
     - unit source 0.033 V and folding node 0.043 V above VDSAT at -5 dBm
       (ss_1p08V_85C and ff_1p08V_85C)
     - met
   * - ``lo_buffer``
     - extracted mixer
     - 95 ps edge at ss_1p08V_85C (100 ps row), 1.69 % duty error and 12.8 ps skew at
       fs_1p08V_0C
     - met
   * - ``comparator_decision``
     - schematic
     - 5.46 ns at 0.5 LSB and 8.64 ns at the high common mode at ss_1p08V_85C (10 ns row), no
       wrong decision
     - met
   * - ``cdac_settle``
     - schematic cdac and comparator, extracted wdac and mixer
     - first-step error -0.027 LSB at ss_1p08V_0C_rc_bcs and +0.022 LSB at
       ff_1p32V_85C_rc_wcs (row within 0.5 LSB), MSB step 63.30 to 63.44 LSB; settling at most
       10.9 ns (15.6 ns row), reset residue at most 0.10 mV
     - met
   * - ``if_common_mode``
     - extracted wdac and mixers
     - drop 0.370 V at tt_1p32V_27C_rc_bcs, mirror drains 24.0 mV from FP at
       ss_1p08V_0C_rc_bcs
     - met

The satdet threshold is a copy of the bench current through an rppd resistor (10 uA in these
runs, 2.5 uA since), so it follows the resistor corner. At the locked corners the transistor and resistor corners pull it in
opposite directions and it stays at 0.595 to 0.604 V. Crossed, they add up. At the low
crossing (ss_1p08V_0C_rc_bcs) the common-mode drop is at most 0.365 V over 1.08 to 1.32 V
and 0 to 85 C, so the drop plus 0.075 V of full-scale signal stays 63 mV under the lowest
mismatch sample's threshold (0.503 V) and no reading trips early. At
the high crossing SAT trips 40 mV late, which lets a saturated node fall further before OVF
stops the integration. A threshold that does not depend on the absolute rppd value needs a
reference that the block does not have, so this stays open.

The first-step error of ``cdac_settle`` is the top-plate difference after the first step
against charge conservation, on a step of about 55 LSB. The parasitic capacitance on the top
plates, mostly the comparator's input pair, attenuates the IF difference and the DAC's steps
by the same fraction, so no code moves by it, and the bench scales its prediction by the MSB
step that the DAC makes in the same run (63.30 to 63.44 LSB of 64 at the crossings). The
error left, -0.027 to +0.022 LSB, is charge that the switches lose or inject. Judged against
the unscaled prediction, the same bench read -0.547, -0.544 and -0.529 LSB at ff_1p08V_0C,
ff_1p08V_85C and ss_1p08V_0C_rc_bcs with the 100 um pair, which was the attenuation and not
lost charge.

The 1.30 V common mode of ``comparator_decision`` lies above VDDA at 1.08 V and does not
occur in the core there (the top plates convert at the drop plus VDDA/2), so that figure is
a bench bound, not a core figure.

No whole-core reading was run at the crossings.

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

.. list-table::
   :header-rows: 1
   :widths: 20 25 35 20

   * - Bench
     - Netlists
     - Worst figure over the 11 crossings
     - Result
   * - ``satdet_threshold``
     - schematic
     - threshold 0.519 V at ss_1p08V_0C_rc_bcs, 0.700 V at ff_1p32V_85C_rc_wcs, 0.540 V
       at ff_1p08V_0C (rows 0.545 to 0.66 V); no false trip at 0.5 V anywhere
     - 3 crossings miss, listed as ``satdet_crossed``
   * - ``wdac_headroom``
     - extracted wdac (folded) and mixers, before the bias cascode
     - unit source 0.074 V and folding node 0.026 V above VDSAT at -5 dBm
       (ss_1p08V_85C and ss_1p08V_0C_rc_bcs); rerun at those two crossings with the bias
       cascode, 0.033 V and 0.052 V
     - met
   * - ``lo_buffer``
     - extracted mixer
     - 76 ps edge at ss_1p08V_85C, 1.53 % duty error at ss_1p08V_0C_rc_bcs, 12 ps skew
       at fs_1p08V_0C
     - met
   * - ``comparator_decision``
     - schematic
     - 9.71 ns at a 1.30 V common mode at ss_1p08V_85C (10 ns row), no wrong decision
     - met
   * - ``if_common_mode``
     - extracted wdac (folded) and mixers, before the bias cascode
     - drop 0.367 V at tt_1p32V_27C_rc_bcs, mirror drains 17.6 mV from FP
     - met

The satdet threshold is 10 uA from the bench through an rppd resistor, so it follows the
resistor corner. At the locked corners the transistor and resistor corners pull it in
opposite directions and it stays at 0.595 to 0.604 V. Crossed, they add up. At the low
crossing the common-mode drop was 0.349 V at worst, so the drop plus 0.075 V of full-scale
signal stays 95 mV under the threshold and no reading trips early. At the high crossing
SAT trips 40 mV late, which lets a saturated node fall further before OVF stops the
integration. A threshold that does not depend on the absolute rppd value needs a
reference that the block does not have, so this stays open.

The 1.30 V common mode of ``comparator_decision`` lies above VDDA at 1.08 V and does not
occur in the core there (the top plates convert at the drop plus VDDA/2), so the 9.7 ns
is a bench bound, not a core figure.

Not run at the crossings: ``cdac_settle`` (its corner-dependent bench came after the
crossing runs) and every whole-core reading.

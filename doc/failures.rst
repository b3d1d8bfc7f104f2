Design failures
===============

Each entry is a failure met while bringing up the first-cut schematic, with its cause and
the fix now in the cells. Figures come from schematic runs named in each entry.

Unit currents and the mirror ratio moved with the corner
--------------------------------------------------------

The first cut gave 6.1 uA per unit source instead of 5 uA, and the mixer's IF current was
5.2, 3.1 and 7.6 uA at typical, slow and fast (DC operating points of bias, wdac and one
mixer). Two causes added up. The NMOS copies of IBIAS run at a much higher VDS than the
reference diode, and DIBL added about 20 percent even at L = 2 um. The mirror outputs were
0.5 um wide while the folding diode was built of 4 um fingers, so narrow-width effects
changed k by corner. We now build the folding diode of 40 fingers of 1 um and make each
mirror half one such finger, and the copies of IBIAS that feed the unit-source diode and
the satdet threshold are 12 percent narrower than the reference. The IF current is now
4.7, 4.1 and 5.2 uA.

VG too high, unit sources in triode at the slow corner
------------------------------------------------------

The VG replica first had 36 kohm in series with its NMOS diode, which put VG at 0.44 V.
The slice sources then sat so high that at 1.08 V and 0 C the unit source had 0.12 V of
VDS against a VDSAT of 0.18 V. The resistor is now 20 kohm.

Folding margin negative at -5 dBm
---------------------------------

With VG at 0.15 V the pair's VSD minus VDSAT went to -15 mV at the slow corner with a
-5 dBm tone (``wdac_headroom``, schematic). Raising VG by 60 mV moved the margin to
+32 mV and left the unit source 0.10 V above VDSAT, so both sides of the first stage now
have margin at the slow corner.

Top plates above VDDA when the arrays leave IF
----------------------------------------------

When BIF fell, the header switches that take CA1 and the set bits to VDDA led the footers,
and the floating top plates rose above VDDA by the IF drop (1.33 V at the slow corner). At
the fast corner this forward-biased the top-plate switch drain, and the first-step error
grew from -0.25 to -0.52 LSB (``cdac_settle``). The drivers are now skewed so that the IF
gates open first, the footers close next and the headers last.

Comparator offset above 1 mV
----------------------------

The first comparator gave 3 to 15 mV of offset over mismatch samples. At a common mode
near 0.95 V the input pair's drains leave saturation before the latch fires, so the
preamplifier gain is only 4 to 7 and the latch devices reach the input almost undivided.
The latch and its input devices were enlarged (``comparator_offset``, 10 samples). The
offset is now 1.2 to 1.6 mV sigma, above the 1 mV that the offset budget assumes.

Saturation detector late at the fast corner
-------------------------------------------

A NAND driven directly by the four detector outputs tripped 20 to 40 mV late at the fast
corner, because a detector output only falls to its tail node. Each detector now drives a
PMOS stage into a shared pull-down, which forms the OR with gain.

LO buffers set the simulation time step
---------------------------------------

The first LO buffers drove the quad gates with 35 ps edges and drew 59 uW per mixer at
1 GHz (``lo_buffer``). The edges were far faster than the 80 ps of the LO inputs and set the
time step of every whole-core run. The output inverters are now minimum size, which gives
edges near the inputs' (76 ps at typical) and 43 uW per mixer at 1 GHz. They turned out
too weak at the slow corner, 121 ps and 15.4 ps of skew against the bench's 100 ps and
15 ps, which stays open until a wider stage has been rerun with the whole core. The
smaller stage did not shorten the whole-core runs in the end (13,457 against 13,849 time
points over the same 330 ns).

Per-slice gain fell with the code
---------------------------------

With 2 pF coupling capacitors the gain of one slice fell smoothly from code 1 to code 31, by
0.47 dB at 0.5 GHz and 0.53 dB at 1.0 GHz (``wdac_gain``, typical, schematic), against the
0.5 dB of the design review. The phase held within 1 degree. An active pair has a larger
gate capacitance than an idle one, so the gate node load grows by about 60 fF from code 1
to code 31 and the capacitive divider from the RF pin attenuates more. The coupling
capacitors are now about 3.8 pF, which halves the effect (0.33 and 0.41 dB in the same
bench).

Comparator decisions at random in the offset bench
--------------------------------------------------

The first offset bench put both comparators on one pair of ramped top plates and ran at
ngspice's default reltol of 1e-3. Seven of ten samples read about -5 mV, the start of the
ramp. Written out decision by decision, the outputs toggled at random over a window about
3 mV wide, and they did so with a single comparator too. The comparator resolves a
fraction of a millivolt on nodes near 1 V, which is inside the solver's tolerance at
1e-3. At reltol 1e-5 the same sample switched cleanly at -0.35 mV. The comparator benches
and the comparator part of the offset bench now run at reltol 1e-5, each comparator on its
own plates and clock resistor. The whole-core readings still run at 3e-3 for time, so
their last decisions carry this numerical uncertainty of about one LSB.

Overflow at the fast corner
---------------------------

At 1.32 V and 85 C all four whole-core readings set OVF (``sense``, schematic), although
their codes stayed in range (tone 66.8 LSB, rejection 30.5 dB). The IF current per side is
about 6.1 uA at the fast corner against 5.0 uA at typical (DC operating points of bias,
wdac and a mixer), because the unit currents and the k mirror both rise with the corner,
and 2 us of it on the fast-corner capacitors brings the common-mode drop to the 0.595 V
threshold. This is open. The mirror ratio must be held over corners, with longer folding
and mirror devices or by following the unit current in the bias.

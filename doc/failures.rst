Design failures
===============

Each entry is a failure met while bringing up the schematic and the drawn blocks, with its
cause and the fix now in the cells. Figures come from the runs named in each entry.

Unit currents and the mirror ratio moved with the corner
--------------------------------------------------------

The first cut gave 6.1 uA per unit source instead of 5 uA, and the mixer's IF current was
5.2, 3.1 and 7.6 uA at typical, slow and fast (DC operating points of bias, wdac and one
mixer). Two causes added up. The NMOS copies of IBIAS run at a much higher VDS than the
reference diode, and DIBL added about 20 percent even at L = 2 um. The mirror outputs were
0.5 um wide while the folding diode was built of 4 um fingers, so narrow-width effects
changed k by corner. We now build the folding diode of 40 fingers of 1 um and make each
mirror half one such finger, and the copies of IBIAS that feed the unit-source diode and
the satdet threshold were made 12 percent narrower than the reference, which gave an IF
current of 4.7, 4.1 and 5.2 uA. The unit-source copy later got a cascode of its own and is
now 5 percent wider than the reference (see the entry on the conversion common mode below).

VG too high, unit sources in triode at the slow corner
------------------------------------------------------

The VG replica first had 36 kohm in series with its NMOS diode, which put VG at 0.44 V.
The slice sources then sat so high that at 1.08 V and 0 C the unit source had 0.12 V of
VDS against a VDSAT of 0.18 V. The resistor became 20 kohm, and 78 kohm once the replica
ran at a quarter of its current (power at the top of the LO band, below).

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

At 1.32 V and 85 C all four whole-core readings set OVF (``sense``, schematic, first
landing), although their codes stayed in range. The IF current per side was 6.2 uA at the
fast corner against 5.0 uA at typical and 3.8 uA at slow (DC operating points of bias,
wdac and a mixer). Two causes added up. The quad sources sit at VDDA less a quad VGS while
the folding diode's drain sits at its own VGS, so the k mirror saw 0.1 V more drain at slow
and 0.58 V more at fast, and DIBL moved k from 1/18.5 to 1/14.3. The unit current also
moves from 4.5 to 5.7 uA over the corners. Longer mirror devices would have loaded the
folding node, which already lags 119 degrees at 1 GHz at slow.

Each mirror output now has a cascode, and its gate VCAS comes from a replica in wdac (two
unit-source copies into five folding-diode fingers under five cascode fingers, later a
quarter of that current in single 1.25 um devices at the same densities). The
mirror output drains then sit within 19 mV of FP at every corner, supply and temperature
(``if_common_mode``), and k is its geometric 2/40. The drop at the fast corner is now
0.38 V at worst, so the drop plus 0.075 V of full-scale signal stays 57 mV under the
lowest satdet threshold of 0.545 V. The remaining spread of the drop, 0.24 to 0.38 V,
comes from the unit current and the cap corner. The signal falls with the drop, so the
on-LO tone reads about 20 percent lower than in the first landing.

LO buffer edges at the slow corner
----------------------------------

With minimum-size output inverters the quad gate edges were 121 ps at 1.08 V and 0 C,
with 15.4 ps of skew (``lo_buffer``). Widening the output stage to 0.5/1.0 um gave 79 ps
but left 15.2 ps of skew, because the stacked pull-down of the NAND stage and the wider
PMOS pull-up then set unequal delays for the rising and the falling phase. A sweep of the
output PMOS and the NAND pull-up at slow settled on 0.9 um and 1.3 um: 84 ps and 5.6 ps at
slow, 54 ps and 4.1 ps at typical, 38 ps and 2.2 ps at fast. Wider output PMOS made the
skew worse (27 ps at 1.2 um).

Gate-to-drain feedthrough of the window DAC
-------------------------------------------

Every P-side input gate stays on RFG and couples into FP through its Cgd at every code,
and RFR carries no signal, so the feedthrough is differential and is integrated with a
rectangular window. An AC run of bias, wdac_rf and wdac at typical read it as 1.83 slice
equivalents at 0.5 GHz and 3.57 at 1.0 GHz, mostly in quadrature with the slice signal.
An off PMOS with its source on its drain from RFG to FN, and its mirror from RFR to FP,
now makes the term common mode. The same AC run crossed zero near a width of 20 um
(0.41 slice equivalents left at 15.5 um, -1.05 at 31 um), so the schematic first used
20 um. The cells now use 15 um, set from the extracted feedthrough (see the entry on the
neutralisation sized on the schematic below).

Block benches at typical conditions
-----------------------------------

The offset bench held the IF nodes at a fixed 0.37 V drop and converted its charge with a
fixed 25.6 pF, both comparator ramps sat at 0.95 V, and ``cdac_settle`` integrated 4.84 and
4.0 uA at every corner. With the cascoded k mirror the core integrates 3.99, 3.44 and
4.51 uA a side at typical, slow and fast, so the top plates convert near 0.91, 0.78 and
1.04 V. Each of these benches now takes its conditions from its own corner. The offset and
comparator offset benches first run bias, wdac_rf, wdac and one mixer with the LO static
and no RF into one array for a whole window, and take the IF level of each half window,
the side capacitance and the top-plate common mode (the drop plus VDDA/2) from that run.
``cdac_settle`` and ``comparator_kickback`` integrate the mixer's own current onto the array
under test.

Conversion common mode below the cdac_first_cm floor at slow
------------------------------------------------------------

With the core's own current, ``cdac_first_cm`` read 0.908 V at typical, 0.782 V at slow and
1.044 V at fast (``signoff sim`` of ``cdac_settle``, schematic), against 0.8 to 1.1 V. At
slow the drop was only 0.24 V, and the top plates sit at the drop plus VDDA/2. Most of the
spread of the drop came from the unit current, 4.52, 5.15 and 5.73 uA at slow, typical and
fast, because the NMOS copy of IBIAS that feeds the unit-source diode sat at VDDA less a
PMOS VSG (0.52 to 0.86 V) while the reference sat at its own VGS, and DIBL moved the copy
from 9.3 to 11.3 uA. A cascode diode now sits on top of the reference and gives that copy
a cascode, so its drain stays within 16 mV of the reference's and it carries 10.6 to
10.8 uA at every corner (DC operating points of bias, wdac_rf and wdac), because the copy
is 5 percent wider than the reference. ``cdac_first_cm`` now reads 0.918, 0.814 and
1.027 V (extracted mixer, ``signoff sim`` of ``cdac_settle``). The diode and its copy were later cut to a quarter of that current (power at the top of
the LO band, below).

First-step error of cdac_settle with the extracted mixer
--------------------------------------------------------

With the extracted mixer in ``cdac_settle``, the first step read 1.58 LSB off charge
conservation at slow (1.73 LSB with the bias cascode), against -0.24 LSB with the
schematic mixer. INT fell only 2 ns before EN_N rose, and the extracted mixer, with its
wiring on the mirror gates, took longer than that to turn off at slow, so the IF nodes
still moved at the instant the figure takes as the sampling point. With INT falling 10 ns
earlier the same run reads -0.23 LSB. In the core INT falls half a clock after EN_N, and
the top-plate charge is frozen by EN_N, so this was the bench and not the circuit.

The window DAC drawn as one row
-------------------------------

The first drawn wdac was one row of devices 1063 um long, so FP and FN each carried about
1 mm of wire (117 and 131 fF) and a single slice lost 1.6 dB at 0.5 GHz and 3.4 dB at
1 GHz against the schematic (AC run of the extracted wdac at typical). Its extracted
netlist also held 499 MOS against 288 in the schematic, because multi-finger devices are
extracted finger by finger, which slowed every whole-core reading by about 30 percent. The
array is now folded into two rows about a central FP/FN channel (523 by 47 um), with fewer,
wider fingers in the dummy pair, and FP and FN carry 88 fF each, a slice loses 1.3 and
2.7 dB, and the extraction holds 410 MOS.

Neutralisation sized on the schematic
-------------------------------------

The neutralisation devices were first sized from an AC run of the schematic. Drawn, the
block's code-0 feedthrough read 0.78 slice equivalents at 0.5 GHz and 1.40 at 1 GHz
(``wdac_feedthrough``, extracted), because the model gives separate fingers about 25
percent more gate coupling than the same device written with ng, and the drawn wiring adds
about 3 fF from RFG to FN. Their width is now set from the extracted feedthrough (15 um),
which read 0.004, 0.033 and 0.133 at typical, slow and fast (clean-clone run of commit
3aa95e6), and 0.085, 0.048 and 0.236 once the keeper slice was added. The schematic alone is
now under-neutralised (0.35 slice equivalents at 0.5 GHz and 0.69 at 1 GHz in the AC run at
typical), so only the extracted wdac shows the designed feedthrough.

Corner common mode in a plain deck
----------------------------------

A second circuit built with ``circbyline`` in the comparator offset deck does not see the
models that signoff places ahead of the deck, so it cannot hold the window run. Putting the
first stage, a mixer and an array into the ramp circuit itself adds about 400 MOS to every
time point of the 3.2 us ramp at reltol 1e-5, about 9 CPU minutes a sample instead of under
one. ``comparator_offset`` is therefore a command bench. It runs the window run and then
the committed ``benches/comparator_offset.sp`` with the common mode as a parameter.

Window average that voided a run
--------------------------------

The first ``cdac_settle`` with the mixer averaged the IF current with ``vecsum``, which ngspice
45 does not have. It printed an error and an empty figure, and any ngspice error voids a
run. The deck now uses ``mean`` over the integration window.

Comparator offset at the fast corner
------------------------------------

At 1.32 V and 85 C the conversion common mode is 1.00 to 1.06 V, and the comparator offset
spread to -3.85 to +4.65 mV over 10 samples (2.6 mV sigma, against 1.3 mV at typical). The
latch was released by NMOS gated by the preamplifier outputs, which turn off only near Vtn.
At that common mode the pair drains had reached the tail node about 1.5 ns after the clock
edge, so the pair was in triode and its difference had collapsed before the latch fired. The
latch devices then reached the input divided by 2.3 rather than 6. A voltage source in series
with one gate at a time, without mismatch, gave these divisors, and the common mode moved
them more than the temperature did.

The latch is now fed by PMOS gated by PREP and PREN, which fire about |Vtp| below VDDA at
any input common mode, with the input pair widened to 60 um2 a side (later 50 um2, next
entry) and 100 fF of MIM on each preamplifier output to slow their fall. Over 10 samples the
offset is -1.75 to +0.85 mV at fast, -1.55 to +1.25 mV at slow and -1.35 to +1.05 mV at
typical (``signoff sim`` of ``comparator_offset``, extracted wdac and mixer, about 0.9 mV
sigma at every corner). The decision time at a 1.30 V common mode is 3.4, 7.0 and 4.4 ns at
fast, slow and typical, and each decision draws 2.05 pC instead of 1.21 pC.

Top-plate load of the wider comparator pair
-------------------------------------------

With the comparator's input pair at 120 um a side, ``cdac_first_error`` read -0.433, -0.380
and -0.505 LSB at typical, slow and fast (clean-clone run of commit a15817d), against -0.23
to -0.32 LSB with the earlier comparator. The pair's gate capacitance sits on the top plates
(137 fF in reset against 70 fF), and it takes its share of the charge at the first step, so
the top-plate difference fell short of the IF drop by about 0.9 percent against 0.6 percent
before. The pair is now 100 um a side (50 um2), and the row reads -0.379, -0.331 and -0.444
LSB (``signoff sim`` of ``cdac_settle``). Over 10 samples the comparator offset is then
-1.55 to +1.15 mV at typical and -1.95 to +0.85 mV at fast, the decision at slow takes 4.4,
4.4 and 6.6 ns at the three common modes, and the kickback at fast reads 3.3e-4 LSB.

The narrower pair gives some offset back. Over all 10 samples at slow and fast (``make
offset-corners`` on commit e3e8e5f) the comparator term reaches 2.6 LSB, and fast sample 8
reads 4.5 LSB against the 4 LSB limit, with 3.508 LSB summed by magnitude. At the three
crossings at 1.08 V, ``cdac_first_error`` still read -0.53 to -0.55 LSB. Both cases stood
in ``signoff/pending`` until the bench was corrected (next entry).

First-step error that was the top-plate attenuation
---------------------------------------------------

``cdac_settle`` predicted the first step from the IF drops as if the top plates carried no
parasitic capacitance. The DAC's own MSB step in the same run was short by the same
fraction (63.52 of 64 LSB at fast with the 100 um pair), and the signal and the DAC share
that attenuation, so no code moves by it. Most of the -0.444 LSB at fast and of the
-0.53 to -0.55 LSB at the crossings at 1.08 V was this attenuation, and the narrowing of the
comparator pair to 100 um (previous entry) traded offset for a bench artefact. The bench
now prints the MSB step (code 128 to 64) and scales its prediction by it. With the 100 um
pair the error then reads -0.0005, +0.021 and -0.026 LSB at typical, slow and fast
(``signoff sim`` of ``cdac_settle``).

The comparator pair is now 160 um a side (80 um2). We ran 120 and 160 um at the three
corners (``signoff sim`` of ``comparator_offset`` over 10 samples, ``cdac_settle``,
``comparator_decision`` and ``comparator_kickback``). Over the 60 offsets of both
comparators the worst was 3.05 mV with 120 um and -2.75 mV with 160 um, against the 3.5 mV
row. The gain is smaller than the area alone gives, because the latch PMOS and the ramp
capacitors also reach the input. With 160 um the MSB step is 63.31 to 63.43 LSB, the
first-step error stays within -0.026 to +0.021 LSB, the decision at the high common mode
takes 7.55 ns at slow (8.64 ns at ss_1p08V_85C, ``doc/crossings.rst``) against 10 ns, and
the kickback stays under 5e-4 LSB.

Offset terms summed by magnitude
--------------------------------

The offset figure took the comparator and mixer terms by magnitude and the worse of both
relative signs, because their benches measure them apart. The circuit fixes both signs.
Before the first decision the top plates hold the IF drops with their sign turned
(TOPP - TOPN = (VDDA - IFP) - (VDDA - IFN) + (code - 127.5) LSB, which ``cdac_settle``
matches within 0.03 LSB), the comparator output is high once TOPP - TOPN passes its
threshold, and a high output drops the bit on trial. The returned code is therefore
floor(127.5 + comparator + mixer), with the comparator threshold and the IF difference
IFP - IFN each in LSB as their benches print them. Fast sample 8 of ``make offset-corners``
on commit e3e8e5f was reported at 4.5 LSB (code 123), while its terms (comparator Q -2.444
LSB, 250 kHz mixer Q +1.065 LSB) give code 126. ``tests/test_offset_code.py`` holds terms of
both signs near the limit in both orders.

Two decks for one comparator
----------------------------

The ``comparator_offset`` row read the I comparator alone from
``benches/comparator_offset.sp`` with the trapezoidal rule, while the offset bench wrote its
own deck with both comparators and Gear. The Q comparator, which the row never judged, read
3.35 and -3.15 mV at fast (samples 10 and 8). Both benches now run
``benches/comparator_offset.sp``, which holds both comparators on their own top plates with
Gear, and the row takes both.

Dummy pair cut off at the window's peak
---------------------------------------

At code 31 every unit flows to its own pair, so the shared dummy pair carried no current and
its source node SD, which holds every steering switch's drain and the dummy pair's well,
was left floating. When the window fell from 31 to 30, the switched unit first had to recharge
SD, and the IF common-mode current dipped by 16 percent (3.99 to 3.36 uA at slow, the
offset bench's decks run by hand on the extracted cells) for 30 to 40 ns. The offset bench's compressed half window scaled that dip 15.6 and 31 times, which
took up to 1.3 LSB off its chopped mixer term, always with the sign of the unchopped term.
With the extracted wdac, code 31 also stood apart in ``wdac_gain``, whose per-code spread at
1 GHz read 0.49 dB at typical and 0.52 dB at fast against 0.5.

The array's spare position now holds a keeper, a 32nd slice with its code on VSSA, so one
unit always flows through the dummy pair. ``wdac_gain`` on the extracted wdac (``signoff
sim``, commit 5513e2f) then reads
0.35, 0.28 and 0.48 dB at 1 GHz and 0.20, 0.39 and 0.20 dB at 0.5 GHz at typical, slow and
fast. The keeper's pair adds
to the code-0 feedthrough, which reads 0.085, 0.048 and 0.236 slice equivalents at typical,
slow and fast (``signoff run signoff/wdac.toml``), and its unit adds 5 uA of supply current.

Chopped mixer term at the slow and fast corners
-----------------------------------------------

At slow_1p08V_0C the offset reached 3.5 to 8.5 LSB over samples 1 to 6, and at
fast_1p32V_85C 2.5 to 6.5 LSB (``make offset-corners OFFSET_SAMPLES=6``, schematic), against
1.5 to 2.5 LSB at typical. The figures below are those of the slow corner, and the fast
corner looks alike (unchopped -28.9 to -76.7 LSB, chopped up to 5.7 LSB in the 250 kHz mode).
The chopped mixer term was up to 1.5 LSB in the 500 kHz mode and up to 5.9 LSB in the
250 kHz mode, and the unchopped term ran from -4.6 to -54.6 LSB, negative in every sample
and in both paths, where at typical it had either sign and stayed within 10.6 LSB. In the
window run of sample 1, with the LO static, the IF currents of the two sides differed by
2 percent (3 percent in the 250 kHz mode), while its compressed half windows with the LO
running differed by about 24 percent, so the imbalance comes with the running LO. Each compressed
half window of sample 1 carried the same charge imbalance (about 50 fC) in both modes,
although the 250 kHz half has twice the LO cycles, which points at the start of the
compressed half window rather than at charge pumped every cycle.

Rerun on the extracted cells with the dwell of the compressed window doubled from 4 to 8 ns,
the first half of the worst slow sample read -6.86 and -6.88 LSB in the 250 kHz mode, so the
charge grows with time from the first nanosecond, and the large unchopped term is a steady
current that comes with the running LO. The part that did not scale came from the dummy
pair's cut-off at code 31 (entry above). The rest of the chopped term, up to about 1 LSB,
is left because the two halves integrate at different IF levels (1.006 and 0.859 V at slow),
and the offset current of the running LO depends on that level. With the keeper slice and the
redesigned comparator, ``make offset-corners`` read 2.5 to 3.5 LSB at slow and 1.5 to
3.5 LSB at fast over samples 1 to 6 with the 120 um comparator pair (commit 5513e2f). With
the 100 um pair and all 10 samples it read 2.5 to 3.5 LSB at slow and 1.5 to 4.5 LSB at fast,
summed by magnitude. With the 160 um pair and the signed sum it reads 1.5 to 3.5 LSB at slow
and 0.5 to 2.5 LSB at fast (commit 299ec9c, ``doc/offset_corners.rst``).

Extracted mixer lags at the quad sources
----------------------------------------

With the extracted wdac and mixers in every reading (clean-clone CI run of commit 3aa95e6),
the on-LO tone read 36.7, 38.8 and 29.2 LSB at typical, slow and fast against 61.6 LSB on
the schematic at typical, and the on-LO vector turned by about 36 degrees, so I and Q were
no longer near equal (iq_ratio 0.19 at typical). The per-code gain spread of ``wdac_gain``
rose to 1.1 to 2.6 dB at 0.5 GHz. An AC run of wdac and one mixer with the LO held in one
phase gave the same FP-FN voltage with either mixer netlist, but an IF current 2.1 dB
lower and 40 degrees late at 0.5 GHz (5.5 dB and 58 degrees at 1 GHz) with the extracted
mixer. Its quad sources SP and SN carry 12.5 and 14.2 fF of wiring. A quad source is a
node of about 9 kohm at 4 uA, and in weak inversion its gm does not grow with the quad
width, so the wiring alone puts a pole near the LO frequency. The quads must sit at the
cascode drains with only a few fF on SP and SN.

The mixer is now redrawn with each quad pair beside its cascodes, and SP and SN carry
2.5 and 2.8 fF (DP and DN 6 and 8 fF). In the same AC run the IF current is within 0.1 dB
and 9 degrees of the schematic at 0.5 GHz, and a new row of ``signoff/mixer.toml``,
``mixer_lag``, holds the lag of the IF current behind FP-FN at 0.5 GHz to 60 degrees (41,
56 and 40 degrees at typical, slow and fast, against 71 to 90 for the first drawing). The
longer LO lines of this arrangement slowed the quad gate edge at slow to 92 ps (100 ps
row, one ``lo_buffer`` run by hand). With the redrawn mixer and the extracted wdac in every
reading, the on-LO tone reads 50.9, 53.0 and 42.1 LSB at typical, slow and fast, and
rejection 31.13, 34.49 and 32.48 dB (``signoff sim`` of ``sense`` on commit 5513e2f). The
on-LO vector sits at -43 and -46 degrees at typical and slow, but at -28 degrees at fast,
where ``iq_ratio`` reads 0.541 against 0.7. That row is listed in ``signoff/pending``.

On-LO vector turns at the fast corner
-------------------------------------

``iq_ratio`` reads I and Q of one on-LO reading at a fixed RF phase, so it cannot tell a
weak path from a vector that has turned. We ran the on-LO reading at fast with the RF phase
at 48, 93, 138 and 183 degrees (``benches/sense_reading.sp`` by hand on the cells of commit
435fa23). The top-plate vectors are 54.11 to 54.26 mV long, and they step by 44.8, 45.3
and 90.1 degrees for RF steps of 45, 45 and 90 degrees. The two paths therefore have equal
gain and stand in quadrature, and only the vector's angle moves with the corner (-43, -46
and -28 degrees at typical, slow and fast). A fixed RF phase holds the ratio at 0.7 over
20 degrees of turn, and the corners span 18.

``make iq-angle`` reads the angle from the IF currents of both extracted mixers with the
window at full code, in 30 ns, while the mixers integrate into their arrays and the
detector from a 0.33 V drop. On the cells of commit 435fa23 it reads 53.2, 56.1 and 41.9
degrees from the I axis at typical, slow and fast, which follows the readings within 4
degrees. Taking one condition of the fast corner at a time from typical, 85 C alone turns
the vector by -6.9 degrees, 1.32 V by -2.0, ff by -2.2 and the bcs passives by -0.7. An AC
run of the same path with the LO held, not kept in the project, shows why. At a fixed bias
current the folding diode and the mirror cascodes lose gm at 85 C, and the lag of FP behind
RF grows from 42.2 to 46.7 degrees and that of the cascode source from 17.2 to 19.3. In a
transient of the LO path, also not kept, the LO buffers take 167, 258 and 120 ps from the
bench LO to the quad gates at typical, slow and fast, which follows supply and process and
not the bias. At slow the two delays grow together, while at fast only the LO speeds up.

Two attempts beyond the drawn core did not bring fast within reach (the ``iq-angle`` deck
at each corner):

- The LO mux, NAND and inverter twice as wide and the mirror gate switches three times as
  wide, scaled in a copy of the extracted mixer netlist. The angles became 48.9, 56.2 and
  38.1 degrees, so fast moved 0.5 degrees towards typical and slow 4.5 degrees away.
- IBIAS proportional to absolute temperature (9.1 uA at 0 C, 11.93 uA at 85 C, ``IREF``).
  Slow read 54.5 and fast 47.4 degrees, still 5.9 degrees from typical, and the IF current
  rises 19 percent at 85 C, which takes the worst common-mode drop from 0.375 V to about
  0.45 V, past the 0.44 V that the margin allows.

We then took holding the turn within 10 degrees to need an LO delay that follows C/gm of
the folding node, and listed ``iq_balance`` as unmet at 0.541. That reasoning missed that a
ratio of 0.7 allows 20 degrees of turn about 45 degrees and the corners span 18, so the RF
phase alone can bring every corner in (next entry but one). The design review's
check for a dead or weak path is now ``iq_gain_balance``. ``sense`` runs a fifth reading
with the RF phase 90 degrees on, and the row takes the smaller over the larger of the I and
Q path gains, each the length of its codes in the two on-LO readings. It reads 0.986, 0.987
and 0.968 at typical, slow and fast (extracted core, clean-clone CI run of commit 4e06ac7,
which the hand runs at 183 degrees had given before).

RF phase of the on-LO reading
-----------------------------

The three attempts on ``iq_balance`` changed the circuit and never the RF phase of the
tone. At 93 degrees the vector sat at -43, -46 and -28 degrees at typical, slow and fast,
so the phase was set to put I and Q equal at typical, the middle of neither end. With the
160 um comparator pair and the RF phase at 101 degrees, on-LO readings by hand
(``benches/sense_reading.sp`` on the cells of commit 62fa7a2) read codes 158/87, 158/84 and
161/102 and top-plate vectors at -52.7, -54.5 and -37.6 degrees, so slow stood 8.5 and fast
7.4 degrees from 45. At 100 degrees, after the bias currents were cut, the clean-clone CI run
of commit b3e7a17 put the vectors at -53.3, -56.7 and -38.0 degrees, and slow read 0.682.
On the final cells (commit ee182c2) readings by hand at 97.25 and 98 degrees read 0.821,
0.762 and 0.686 and 0.821, 0.721 and 0.735 at typical, slow and fast, so the phase is now
98 degrees. The vectors span 18.1 degrees of the 20 that a ratio of 0.7 allows, and the
margin at slow and fast is one or two codes.

Power at the top of the LO band
-------------------------------

``sense`` measured power with the LO at 500 MHz, and the LO buffers draw in proportion to
the LO frequency while INT is high, 64.5 of the 79 clocks. A whole-core reading at typical
with the LO at 1 GHz (``benches/sense_reading.sp`` by hand with ``lo_frequency`` at 1 GHz, on
the cells of commit 62fa7a2) drew 434.6 uW against 381.8 uW at 500 MHz. The estimate that
``sense`` now prints, the 500 MHz reading plus the increase of both buffers from 68.3 to
136.6 uW in their own runs (``benches/lo_buffer_power.sp``), gives 437.6 uW, 3 uW above the
reading. A DC operating point of the core at typical showed 23.8 uA in the bias cell,
20.9 uA in the satdet and 10 uA in the VCAS replica besides the 32 unit sources. The VG,
VCAS and satdet threshold replicas now take a quarter of their current with scaled devices,
and the satdet tails and its OR pull-down take half, at the same ratios to each other.
Together they save 29.4 uA (35.3 uW, DC operating points before and after). The LO
buffers' first stage is narrower, which brings the buffers of both mixers to 65.0 and
129.9 uW at 500 MHz and 1 GHz at typical.

Two steps on the way failed. A single 1.2 um copy for the VG branch ran 17 percent low at
slow and 5 percent high at fast, so the copy is four reference-width devices in series. The
unit-source diode at a quarter of its current, with its copies ratioed from it, saved
another 8 uA, but ``wdac_gain`` then read a 1 GHz gain spread of 0.56 dB and a 500 MHz
phase spread of 2.7 degrees at fast (reltol 1e-4), against 0.28 dB and 1.0 degrees before
the cut (reltol 1e-4 and 1e-3), so the diode keeps its 10.7 uA. On the final cells (commit
ee182c2) the on-LO reading at typical draws 343.5 uW, and the estimate at 1 GHz is 396.5 uW,
3.5 uW under the row. ``wdac_gain`` runs at reltol
1e-4 since, because at 1e-3 its code-1 point moved by up to 0.9 dB between netlists that
differed only in the bias cell. The final cells still read 0.529 dB at fast at
1e-4, against 0.281 dB on cells that differed only in the satdet tail width, which is off the
signal path. That row is listed in ``signoff/pending`` until the code-1 point is resolved
from the integration error.

The main job on a fresh clone
-----------------------------

On a fresh clone ``make sense`` built only the controller, so every reading failed within
two seconds because signoff found no ``build/layout/wdac.gds``, and the message did not
name ``make layout``. Once running it printed nothing for about 30 minutes, because signoff
keeps a command bench's standard output and error in ``command.log`` and shows only the
figures, or the last line of a failed command, when the bench ends. A typo in a reading's
``.param`` line (``-1O`` for -10, ``500MHz``) is read by ngspice as another number without
a warning, and the reading deck did not print what it ran. ``sense`` now depends on the
two layouts as file targets, which ``make layout`` draws when they are missing or older
than ``layout/draw.py``. The driver writes its run folder and a progress line every minute
to ``command.log`` and to the terminal that started the run. The reading deck prints its
parameters as ngspice took them, and the driver stops every reading as soon as one differs
from its request or has no echo, quoting the first error line of the log.

The echo first reached the log only after the operating point, about 45 s after the start
with five readings on a loaded machine, because ngspice keeps its standard output in a
block buffer when it writes to a file. ngspice now runs under ``stdbuf -oL``, and on a
fresh clone with the machine loaded the parameters of all five readings were checked 22 s
after the driver started.

The Python 3 of the design machine had no pytest, so ``python3 -m pytest`` failed. Only
``.ci/run`` installs it, and the README did not name it. pytest was installed with pip as
``.ci/run`` does, and the README's set-up now lists it.

Overload level through two multipliers
--------------------------------------

The first overload level squared the codes less 128 with two signed multipliers, formed
the sums of the four outcomes of the last decision from DI and DQ, and let CMPI and CMPQ
pick one. Mapped by Yosys onto the kit's typical library (``synth``, ``dfflibmap`` and
``abc``, no placement), the controller grew from 337 to 1,218 cells, and a version that
squared the decided codes directly took 962 cells and put both multipliers behind the
comparator inputs. The controller now holds a constant table of the level's edge, the
smallest distance of Q from 128 beyond the level at each distance of I, indexed by the
seven decided bits of DI, and CMPI and CMPQ only select between the two outcomes of each
LSB. With the level at 8100 it maps to 530 cells. OpenSTA on the slow library, with CMPI
and CMPQ arriving 26.5 ns after the rising edge (CLKC rises at the falling edge and the
comparator row allows 10 ns), gives 1.6 ns from CMPI to OVF against 0.3 ns to DI. With
the level at 6400 the stock flow later closed with 1.816 ns of setup slack at slow.

A clipped-code term that no case could reach
--------------------------------------------

That version also set OVF on any code at 0 or 255 by a term of its own. Under a level of
127² a clipped code is already beyond the level, and a scratch copy without the term
passed the overload bench unchanged, so the term was removed. The bench's clipped cases
now fail if the level is ever set at 127² or above.

A result named after a node in the controller smoke test
--------------------------------------------------------

The first PASS or FAIL version of ``benches/controller_smoke.sp`` set each result to -1
with ``let`` before its ``meas``, so that a failed measure could not pass. Results named
``code_i`` and ``code_q`` replaced the waves of the nodes of the same names, the measures
then found no crossing, and a good reading printed FAIL. The results now have names of
their own, and both a missing controller and a wrong expected code were run to FAIL.

Clock root over its fanout limit
--------------------------------

With ``CTS_BUF_DISTANCE`` at 100 um, the first run of the controller's stock flow ended with
one electrical violation in its final report. The root buffer of the clock tree drove all
16 leaf buffers, against Liberty's fanout limit of 8. On this block of about 200 by 200 um
the branches of the H-tree are one wire unit (18.9 um) long, so at 100 um the tree builder
placed no buffer between the root and the leaves. At 50 um it builds three levels with 21
buffers, and the final report has no slew, capacitance or fanout violation.

Density rules on the routed controller
--------------------------------------

The kit's KLayout deck flags the global density rules AFil.g, GFil.g and M1.j to M5.j on
the final GDS of the controller. With the flow's metal fill the block reads 21 percent
Activ, 13 percent GatPoly and 15 to 30 percent on Metal1 to Metal5, against minima of 35
percent (15 percent for GatPoly). The flow draws no Activ or GatPoly fill, and its metal fill
finds little room between the routes. These rules are judged over the whole chip, so the
flow script prints them by name as density rules and leaves them out of ``violations``.
Every other rule of the deck's main set and antenna set counts, including the slit density
of wide metal. This is not fixed in the block.

An ideal bench current through the sampling instant
---------------------------------------------------

The first ``sat_stop`` bench drew its extra current from IFIP with an ideal source. Left
on at 12 uA after the integration, it held IFIP at 0.175 V when INT fell at typical. Gated
by INT at 20 uA, it still pulled for the half clock between EN_N rising and INT falling,
when the top plates float and IFIP sees only the series capacitance of its array, and IFIP
fell to -0.04 V at typical and -0.08 V at slow, forward-biasing junctions that no mixer
current could reach. The codes were still those of the frozen charge, but the drop printed
at INT falling (1.02 to 1.27 V) described the bench, not the circuit. These were ``signoff
sim`` runs of the working deck, the first at typical and the second at the three corners,
not kept. The extra current now comes from a bench mirror of two kit NMOS whose reference
follows INT, and its output device leaves saturation near ground as the mixer's own does.
The bench prints the drop at the sampling instant (EN_N rising) instead.

Averages of switched currents taken by the meas command
--------------------------------------------------------

The first conversion runs of the model took each IF current as ``meas tran ... avg`` over
whole LO periods. With the LO running and no tone, the I difference read -250 to -361 nA
over 2 ns windows that differed only in where they started against the LO edges, while the
charge that the simulator itself integrated on a 1 pF meter read -319.6 nA for all of them
(typical corner, LO at 500 MHz, by hand). The switching spikes are a few tens of ps wide,
and the average of the stored waveform depends on which of them its window cuts. The model's
conversion deck and ``wdac_gain`` now read every current from such a charge meter (a
behavioural current source into 1 pF, in the bench only). The spread of the code-1 point
that ``wdac_gain`` showed between near-identical netlists (0.27 to 0.74 dB at 1 GHz) came at
least partly from this.

The first conversion runs also took the quiet current from a segment right after the
operating point and subtracted it from the tone segments, so a baseline that moved by tens
of nA moved the -20 dBm point by up to 8 percent. Each level is now run at the tone's phase
and half a turn later, and half the difference of the pair is the tone's own response.

A tone switched on away from its zero crossing
----------------------------------------------

The coupling capacitors and the 50 kohm gate resistors of the input hold a step of the tone
for about 190 ns, as an offset between RFG and RFR. A tone that starts at its peak leaves
about -90 mV on RFG at -10 dBm. The model's conversion deck switches the tone, its level and
its phase only where the old and new waveforms have the same value. The whole-core reading
starts its tone at t = 0 with the RF phase of the reading, and the operating point takes the
source at that value, so the first 300 ns or so of its window see a few tens of mV of offset
that decays. A first half window run both ways by hand (typical, LO at 500 MHz, cells of this
commit) read 31.55 mV with that start and 31.39 mV with the tone started at a zero crossing
at t = 0, so the reading deck is left as it is.

The IF leak that the first model missed
---------------------------------------

The first model, fitted from 25 ns conversion runs, read the on-LO vector 0.55 dB above the
extracted core at typical (top plates, RF phase 98 degrees). Probing the IF nodes of a
whole-core reading (by hand, typical, final cells) showed the first half of the window where
the block runs put it (I 19.01 mV against 18.93, Q -24.55 against -25.04, tone less quiet)
and the second half short (I 18.16 against 18.68, Q -21.61 against -24.50). The second half
starts from the difference that the first half built up, and each IF pair leaks through the
output conductance of its mixer, detector and array: 30 mV of P over N changes the quiet
difference current by -40 nA (1.34 uS, a time constant of 19.5 us on 26 pF), alike for I and
Q and for CHOP low and high. The model now takes this conductance from a short run of the
conversion deck with the IF pair started 30 mV apart, and integrates the decay exactly. With
it the model reads the same reading within 0.15 dB by hand.

Compression from the DC curve of a slice pair
---------------------------------------------

The model first took its compression from a DC sweep of the gate difference at full code,
as the describing function of that curve. At 500 MHz (typical, full code) this gave 0.21 dB
at -10 dBm and 2.44 dB at 0 dBm, while the conversion runs read 0.33 dB and 3.27 dB, and
the difference changed across the band. The first stage does not compress as a memoryless
pair at these frequencies, so the model now takes a complex compression table at each LO
frequency from the conversion run itself (-20 dBm as the small-signal reference, then -10,
-6, -3 and 0 dBm, and +3 dBm at 500 MHz), solved from both paths at once, which also gives
the phase that the vector turns by (about 1.6 degrees at 0 dBm at 500 MHz).

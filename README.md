# pecan-listen

pecan-listen is a listen-before-talk spectrum sensor IP in IHP SG13G2 for a wearable
patient-monitor radio. It computes one bin of a short-time Fourier transform in the analog
domain and returns it as an I and a Q code. The RF input is weighted by a Hann window held
in the transconductance of 31 unit slices, mixed to DC by quadrature square-wave mixers,
integrated for one window period T = 1/f_w on capacitor arrays, and converted by an 8-bit
differential SAR whose DAC is the integrating array itself. I² + Q², after subtracting the
no-input codes, is the power in a bin about 1.44 f_w wide around the LO (K. Banović and
A. Chan Carusone, "A Sub-mW Integrating Mixer SAR Spectrum Sensor for Portable Cognitive
Radio Applications", IEEE TCAS-I, 2018, Sections II and IV).

```
 RF 50 ohm ──┬─ 50 ohm rppd ── VSSA                           CLK 32 MHz, RST_N, START, FW_SEL
             └─ cap_cmim ── wdac ── FP/FN ─┬─ mixer I ── IFIP/IFIN ── cdac I ── comparator I ──┐
    IBIAS ── bias ──┘  31 slices   folding  └─ mixer Q ── IFQP/IFQN ── cdac Q ── comparator Q ──┤
                       + dummy pair diodes    LO I, LO Q, CHOP  │                             │
                       (Hann in gm)                          satdet ── SAT ─────────── controller (SystemVerilog)
                                                                                  CODE_I, CODE_Q, VALID, OVF
```

A slice that is off steers its 5 uA into one shared dummy pair, so the folding diodes,
mirrors and quads carry the same current at every window code and only the number of
signal pairs follows the Hann table. The window therefore holds in gm with no gain or
phase that moves with the code.

## Results

All figures are from schematic simulation (hand-written SPICE with estimated wire loads),
none from an extracted layout or a model yet. The whole-core figures come from the `sense`
bench, run with `signoff sim` once per corner on commit 0741bd8 (the circuits as now
committed; the reading stop time was shortened afterwards from 2.7 to 2.62 us, after VALID
was seen at 2.573 us). All four readings of a corner set OVF at the fast corner, so
function_flags is open there. Rows still open are in `signoff/pending`.

| Row | Limit | typ 1.2 V 27 C | slow 1.08 V 0 C | fast 1.32 V 85 C | Source |
|---|---|---|---|---|---|
| function_typical and function, tone_lsb | 40 to 120 typ, 32 to 127 all | 74.2 | 67.3 | 66.8 | schematic, sense |
| function_flags, flags | at most 0 | 0 | 0 | 4 | schematic, sense |
| rejection, reject_db | at least 26 dB | 30.4 | 29.6 | 30.5 | schematic, sense |
| reject_analog_db (diagnostic) |  | 31.6 | 31.1 | 31.8 | schematic, sense |
| supply_ripple, ripple_lsb | at most 2 LSB | 0 | 0 | 0 | schematic, sense |
| power, power_uw | at most 400 uW at typical | 327 | | | schematic, sense |
| I/Q codes | | quiet 127/127, on_lo 201/132, off_lo 128/125, ripple 127/127 | quiet 127/127, on_lo 194/133, off_lo 128/125, ripple 127/127 | quiet 127/127, on_lo 193/137, off_lo 127/125, ripple 127/127 | schematic, sense |
| offset_lsb, worst of the samples run | at most 4 LSB | 2.5 (10 samples) | 8.5 (samples 1 to 6) | 6.5 (samples 1 to 6) | schematic, offset, see below |
| rejection on the model, dynamic range, agreement | | open | open | open | model not built |

Block rows, schematic. The wdac, LO buffer and satdet figures come from the same full run,
except wdac_gain at the fast corner, which timed out there under load and was rerun alone
with `signoff sim`.
The comparator decision figures come from `signoff sim` reruns at reltol 1e-5, one per
corner. The cdac, comparator offset, comparator kickback, sat_recovery and satdet mismatch
figures come from `signoff sim` runs of the benches as now committed, on the cells with the
cascoded k mirror, one run per corner and 10 mismatch samples where a row has them.

| Figure | Limit | typ | slow | fast |
|---|---|---|---|---|
| wdac_gain_spread_500mhz | at most 0.5 dB | 0.327 | 0.393 | 0.338 |
| wdac_phase_spread_500mhz | at most 10 deg | 0.654 | 0.752 | 0.630 |
| wdac_gain_spread_1ghz | at most 0.5 dB | 0.412 | 0.472 | 0.423 |
| wdac_phase_spread_1ghz | at most 10 deg | 1.09 | 1.17 | 1.20 |
| wdac_source_margin_m10 | at least 0 V | 0.262 | 0.12 | 0.407 |
| wdac_fold_margin_m10 | at least 0 V | 0.0998 | 0.0883 | 0.104 |
| wdac_source_margin_m5 | at least 0 V | 0.243 | 0.103 | 0.388 |
| wdac_fold_margin_m5 | at least 0 V | 0.0426 | 0.0291 | 0.049 |
| lo_duty | at most 2 % | 0.81 | 1.54 | 0.857 |
| lo_skew | at most 15 ps | 8.1 | 15.4 | 8.57 |
| lo_edge | at most 100 ps | 75.9 | 121 | 55.9 |
| cdac_reset_if | at most 0.25 mV | 0.0009 | 0.043 | 0.0044 |
| cdac_reset_top | at most 0.25 mV | 0.0007 | 0.043 | 0.0002 |
| cdac_reset_plate | at most 0.25 mV | 0.0012 | 0.057 | 0.0065 |
| cdac_first_cm | at least 0.8 and at most 1.1 V | 0.908 | 0.782 (unmet) | 1.044 |
| cdac_first_error | at least -0.5 and at most 0.5 LSB | -0.271 | -0.235 | -0.322 |
| cdac_first_settle | at most 31.25 ns | 2.45 | 7.15 | 2.1 |
| cdac_msb_settle | at most 15.6 ns | 6.85 | 10.1 | 5.1 |
| cdac_mid_settle | at most 15.6 ns | 3.65 | 6.85 | 2.45 |
| comparator_decision | at most 10 ns | 2.79 | 3.14 | 2.97 |
| comparator_decision_cm_low | at most 10 ns | 3.64 | 4.18 | 3.59 |
| comparator_decision_cm_high | at most 10 ns | 5.90 | 6.86 | 5.92 |
| comparator_sign | at most 0 | 0 | 0 | 0 |
| satdet_threshold_low | at least 0.545 V | 0.604 | 0.604 | 0.595 |
| satdet_threshold_high | at most 0.66 V | 0.604 | 0.604 | 0.595 |
| satdet_false_trip | at most 0 | 0 | 0 | 0 |
| satdet_threshold_low_mismatch and _high_mismatch, 10 samples | 0.545 to 0.66 V | 0.585 to 0.620 | | |
| sat_recovery | at most 93.75 ns | 10.5 | 12.4 | 10.1 |
| comparator_kickback | at most 0.25 LSB | 0.00002 | 0.00002 | 0.0001 |
| comparator_offset, 10 samples | -3.5 to 3.5 mV | -2.25 to 1.85 | -2.45 to 1.75 | -3.75 to 4.65 (4 of 10 outside) |

The offset figure is the distance from 127.5 of the code that the converter returns, worst
of I and Q. The bench measures the comparator and mixer terms apart and cannot tell their
relative sign, so it adds their magnitudes and takes the sign that lowers the code. Over 10
samples at typical (`signoff sim` of `offset`, schematic, the cells with the cascoded k
mirror) the worst was 2.5 LSB, in samples 1, 6, 8 and 10, from a summed analog offset of at
most 1.98 LSB. The chopped mixer term stayed within 0.09 LSB, and with CHOP held low it
reached 10.6 LSB. The bench took 54 CPU minutes for the 10 samples. The slow and fast
figures come from `make offset-corners` on samples 1 to 6. Both miss the 4 LSB limit,
mostly through the chopped mixer term of the 250 kHz mode, which is open and recorded in
`doc/offset_corners.rst`.

One whole-core reading took 74 minutes of wall time (about 75,000 time points) while
twelve readings and one block bench shared eight cores, about 45 CPU minutes, so the four
readings at three corners dominate the CI time.


## Benches

| Bench | What it runs |
|---|---|
| `sense` | Four whole-core readings side by side, each a one-thread ngspice process with the controller in d_cosim: no input, a -10 dBm tone on a 500 MHz LO at an RF phase of 93 degrees, the same tone at LO + 2.5 f_w, and no input with 20 mVpp square ripple at the SAR clock on VDDA, all at f_w = 500 kHz. A reading is the deck `benches/sense_reading.sp`, which a short run deck includes after the corner header, the cells, `cells/sensor_core.sp` and its `.param` lines (`tone`, `tone_frequency`, `tone_phase`, `tone_dbm`, `ripple_vpp`, `fw_sel`). The run decks stay in `build/signoff/sensor.sim.sense/spec/sense/CORNER/NAME/reading.sp`, and one reading is rerun by hand with `ngspice -b reading.sp` in that folder, after editing its `.param` lines if needed. It prints the codes of each reading, `tone_lsb`, `flags`, `reject_db`, `reject_analog_db` (from the top-plate voltages before the first decision, a diagnostic), `ripple_lsb`, `power_uw` (VDDA over the 79-clock cycle ending at VALID) and `iq_ratio` (the smaller over the larger of I and Q of the on-LO reading less the no-input codes). |
| `offset` | Per mismatch sample: one mixer integrating onto its array for a whole window with the LO static, which gives the corner's IF current, side capacitance and IF levels, then both comparators on a slow ramp at the top plates' conversion common mode, then wdac, both mixers and their arrays over a window with the LO running and no input. The window is compressed in time: each half is run at the mean IF level of that half, 16 steps of 4 ns through the Hann table, and its charge is scaled to the real half window. The pumped charge per LO cycle does not depend on the code because the bias is constant. It prints the code distance from 127.5 (worst of I and Q), the summed analog offset, the terms, and the mixer term with CHOP held low. |
| `wdac_gain` | wdac, both mixers and their arrays at codes 0, 1, 2, 4, 8, 16 and 31 with a tone on a 0.5 and a 1.0 GHz LO, gain and phase per slice against code 31. |
| `wdac_headroom` | Every slice on, -10 and -5 dBm at 500 MHz: unit-source VDS - VDSAT and input-pair VSD - VDSAT at their worst instant. |
| `lo_buffer` | One mixer at 1 GHz: quad gate edges, duty cycle, skew and buffer power. |
| `cdac_settle` | One array through reset, a 2 us integration of the current of bias, wdac and one mixer (LO static) with 0.84 uA of differential bench current, and the first conversion steps. |
| `comparator_decision`, `comparator_offset` | Decision time at 0.5 LSB at three common modes, and offset by a slow ramp over mismatch samples. `comparator_offset` is a command bench that first runs the window run of `offset` and then `benches/comparator_offset.sp` at the top plates' conversion common mode. |
| `comparator_kickback` | One array integrating a mixer's current, then five decisions at mid-code. The top-plate difference at each sampling edge against its value before the first decision. |
| `satdet_threshold` | The IF drop that raises SAT on each node, with the bias cell, and no trip at 0.5 V. |
| `sat_recovery` | Both arrays and the detector after an overflowed reading: the time from RS_N falling to SAT low. |

Every deck that resolves a comparator decision runs at reltol 1e-5. The whole-core
readings run at 3e-3 to fit CI, so their last decisions carry a numerical uncertainty of
about one LSB (see `doc/failures.rst`). The tolerance study of the readings is still open.

### Cost of a whole-core reading

Device evaluation (the matrix load, PSP through OSDI) takes 87 to 88 percent of a reading's
CPU time in every setting we ran, so the cost follows the Newton iterations. We profiled
the first 400 ns of an on-LO reading at typical (reset and the first window steps, 800 LO
edges), one change at a time, with `rusage all` and the CPU time of the process. The
schematic was the working tree of the time, before the wdac's off pair was split into
fingers.

| Setting | Time points | Rejected | Newton iterations | Iterations a point | CPU s |
|---|---|---|---|---|---|
| Pulse LO, clock and ripple, tmax 250 ps (as committed) | 11,435 | 1,073 | 38,574 | 3.4 | 409 |
| tanh LO | 6,517 | 2,227 | 25,866 | 4.0 | 286 |
| tanh LO, tmax 100 ps | 6,161 | 1,291 | 23,660 | 3.8 | 237 |
| tanh LO, clock and ripple, tmax 100 ps | 5,966 | 1,275 | 23,110 | 3.9 | 222 |
| The same with chgtol 1e-13 | 4,052 | 1 | 17,652 | 4.4 | 177 |

- A pulse source puts a breakpoint at both corners of every edge, and ngspice restarts
  after each breakpoint at first order with a tenth of the previous step. With four LO
  edges every 2 ns this gave 14 time points an edge.
- The tanh sources had the slope of the 80 ps (LO) or 100 ps (clock) ramp at mid-supply
  and crossed mid-supply at the same instants, still through 50 ohm. An LO edge was then
  56 ps from 20 to 80 percent and 88 ps from 10 to 90 percent, against 48 and 64 ps.
- With smooth edges the step grew between edges and about one step in five was then
  rejected. Every node but the arrays holds less than 0.1 pC, so chgtol, not reltol, set
  their truncation limit, and at chgtol 1e-13 one step in 4,052 was rejected.
- tmax of 50, 70, 150 and 250 ps gave 29,301, 26,017, 24,156 and 25,866 iterations, against
  23,110 at 100 ps. trtol 10 and itl4 30 changed nothing, and abstol 1e-10 with vntol 1e-5
  saved 4 percent.

Whole readings at typical, schematic, same netlist for both settings:

| Reading | Setting | I, Q | Top plates I, Q (mV) | Time points | Iterations | CPU min |
|---|---|---|---|---|---|---|
| quiet | as committed | 127, 127 | 0.671, 0.671 | 78,182 | 271,010 | 38.9 |
| quiet | last row above | 127, 127 | 0.671, 0.671 | 26,609 | 149,706 | 22.8 |
| on-LO, 75 degrees | as committed | 179, 95 | -59.576, 38.345 | 78,173 | 274,527 | 42.5 |
| on-LO, 75 degrees | last row above | 181, 99 | -62.744, 33.075 | 26,609 | 149,029 | 21.9 |

The cheaper setting kept the no-input reading to 4 uV on every top plate but turned the
on-LO vector by 5 degrees at the same length (2 and 4 codes), so it is not used. Which of
its three changes turns the vector is not known yet. The as-committed reading takes 39 to
43 CPU minutes with four readings side by side and a load average of 7 to 10 on the 8
cores. The cheaper readings ran four side by side in `signoff sim`, 27 to 28 minutes of
wall time each at a load average of 10 to 16.

## Use

| Command | What it does |
|---|---|
| `make sense` | One reading set (no input, on-LO tone, off-LO tone, supply ripple) of the whole core at the typical corner. It prints the I and Q codes of each reading and the figures. |
| `make offset-corners` | The offset bench at the slow and fast corners with the 250 kHz mode added, on the first `OFFSET_SAMPLES` samples (10 unless set). |
| `make test` | The pytest tests of the measurement code, then `signoff run` on every configuration in `signoff/`. This is what CI runs. |

The project needs `signoff`, the sign-off command installed on the design machines, with
ngspice 45 (OSDI and d_cosim with Icarus), Icarus Verilog and the IHP SG13G2 PDK under
`PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in
SIGNOFF OPEN has failures that are all listed in `signoff/pending` with their reasons.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit per block, and `sensor_core.sp`, the top-level netlist that instantiates them |
| `rtl/` | The controller in SystemVerilog and its d_cosim wrapper |
| `benches/` | Block benches (plain ngspice decks) and the controller include for d_cosim |
| `pecan_listen/` | The measurement code and the drivers of the `sense` and `offset` command benches |
| `signoff/` | The configuration, the copy of the locked limits and the pending list |
| `doc/` | Design review table and design failures |
| `tests/` | pytest tests, with their own inputs in `tests/cases/` |

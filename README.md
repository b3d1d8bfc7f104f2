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
| offset_lsb, worst of 10 samples | at most 4 LSB | 2.1 | not run | not run | schematic, see below |
| rejection on the model, dynamic range, agreement | | open | open | open | model not built |

Block rows, schematic. The wdac, LO buffer and satdet figures come from the same full run,
except wdac_gain at the fast corner, which timed out there under load and was rerun alone
with `signoff sim`.
The cdac and comparator figures come from `signoff sim` reruns of those benches at
reltol 1e-5, as now committed, one per corner, and the comparator offset from 10 samples
at typical.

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
| cdac_reset_if | at most 0.25 mV | 0.0009 | 0.043 | 0.0033 |
| cdac_reset_top | at most 0.25 mV | 0.0007 | 0.043 | 0.0002 |
| cdac_reset_plate | at most 0.25 mV | 0.0012 | 0.057 | 0.0054 |
| cdac_first_cm | at least 0.8 and at most 1.1 V | 0.941 | 0.850 | 1.037 |
| cdac_first_error | at least -0.5 and at most 0.5 LSB | -0.271 | -0.236 | -0.322 |
| cdac_first_settle | at most 31.25 ns | 2.5 | 7.1 | 2.1 |
| cdac_msb_settle | at most 15.6 ns | 6.8 | 10.1 | 5.1 |
| cdac_mid_settle | at most 15.6 ns | 3.65 | 6.8 | 2.45 |
| comparator_decision | at most 10 ns | 2.79 | 3.14 | 2.97 |
| comparator_decision_cm_low | at most 10 ns | 3.64 | 4.18 | 3.59 |
| comparator_decision_cm_high | at most 10 ns | 5.90 | 6.86 | 5.92 |
| comparator_sign | at most 0 | 0 | 0 | 0 |
| satdet_threshold_low | at least 0.545 V | 0.604 | 0.604 | 0.595 |
| satdet_threshold_high | at most 0.66 V | 0.604 | 0.604 | 0.595 |
| satdet_false_trip | at most 0 | 0 | 0 | 0 |
| comparator_offset, 10 samples at typical | -3.5 to 3.5 mV | -2.05 to 1.75 | not run | not run |

The offset figure has not come from one committed run yet. The full run's own offset
row failed, because its comparator deck put both comparators on one pair of top plates
at reltol 1e-3 (see `doc/failures.rst`). The committed driver was then run outside signoff on
that run's mismatch headers for samples 1 and 2 (2.01 and 0.78 LSB). For samples 3 to 10
its comparator deck was run alone and added to the mixer terms of the full run, which
use the same segments, giving 2.1 LSB at worst (the mixer term of sample 8 is missing and
was taken as the largest other one, 0.4 LSB). With CHOP held low the mixer term reached
10.9 LSB in the same samples, and 0.26 LSB with CHOP. One whole-core reading took 74 minutes of wall time (about 75,000 time points) while
twelve readings and one block bench shared eight cores, about 45 CPU minutes, so the four
readings at three corners dominate the CI time.


## Benches

| Bench | What it runs |
|---|---|
| `sense` | Four whole-core readings side by side, each a one-thread ngspice process with the controller in d_cosim: no input, a -10 dBm tone on a 500 MHz LO, the same tone at LO + 2.5 f_w, and no input with 20 mVpp square ripple at the SAR clock on VDDA, all at f_w = 500 kHz. It prints the codes of each reading, `tone_lsb`, `flags`, `reject_db`, `reject_analog_db` (from the top-plate voltages before the first decision, a diagnostic), `ripple_lsb` and `power_uw` (VDDA over the 79-clock cycle ending at VALID). |
| `offset` | Per mismatch sample: both comparators on a slow ramp, then wdac, both mixers and their arrays over a window with the LO running and no input. The window is compressed in time: each half is run at the mean IF level of that half, 16 steps of 4 ns through the Hann table, and its charge is scaled to the real half window. The pumped charge per LO cycle does not depend on the code because the bias is constant. It prints the worst of I and Q of comparator plus mixer term, the terms, and the mixer term with CHOP held low. |
| `wdac_gain` | wdac, both mixers and their arrays at codes 0, 1, 2, 4, 8, 16 and 31 with a tone on a 0.5 and a 1.0 GHz LO, gain and phase per slice against code 31. |
| `wdac_headroom` | Every slice on, -10 and -5 dBm at 500 MHz: unit-source VDS - VDSAT and input-pair VSD - VDSAT at their worst instant. |
| `lo_buffer` | One mixer at 1 GHz: quad gate edges, duty cycle, skew and buffer power. |
| `cdac_settle` | One array through reset, a 2 us integration from bench current sinks and the first conversion steps. |
| `comparator_decision`, `comparator_offset` | Decision time at 0.5 LSB at three common modes, and offset by a slow ramp over mismatch samples. |
| `satdet_threshold` | The IF drop that raises SAT on each node, with the bias cell, and no trip at 0.5 V. |

Every deck that resolves a comparator decision runs at reltol 1e-5. The whole-core
readings run at 3e-3 to fit CI, so their last decisions carry a numerical uncertainty of
about one LSB (see `doc/failures.rst`).

## Use

| Command | What it does |
|---|---|
| `make sense` | One reading set (no input, on-LO tone, off-LO tone, supply ripple) of the whole core at the typical corner. It prints the I and Q codes of each reading and the figures. |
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

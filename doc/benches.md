# Drawn blocks

The window DAC unit array and the mixer are drawn from the PDK's PCells by
`layout/draw.py` (`make layout` writes `build/layout/wdac.gds` and `build/layout/mixer.gds`,
and `make layout-png` the pictures below). `signoff/wdac.toml` and `signoff/mixer.toml`
judge the drawn cells and their extracted netlists (capacitance only), and every reading
and block bench of `signoff/sensor.toml` simulates the extracted netlists.

- wdac: two rows of 16 slice positions facing a central FP/FN channel, 523 by 47 um. The
  slices turn on from the centre outwards on alternating sides, so a linear gradient moves
  the window's centroid and not its shape, and a dummy unit source closes each row end.
  The one spare position holds the keeper, a slice whose code input is tied to VSSA, so the
  shared dummy pair never cuts off at code 31.
  Each slice's input pair sits in its own n-well tied to the slice source. FP and FN run
  as one Metal3 pair on the channel's centre line with a grounded rail beside them, and
  the gate buses RFG and RFR as a Metal4 pair on the far side of each row.
- mixer: one row, 131 by 22 um. Each quad pair sits beside its cascodes, so the quad
  sources SP and SN carry under 3 fF of wiring, because a quad source is a node of about
  9 kohm at 4 uA. The A and B LO paths are mirror images, and LOA and LOB see two quad
  gates and about 6 fF of wiring each. The IFP and IFN groups are matched by translation.

![wdac layout](wdac.png)

![mixer layout](mixer.png)


# Benches

`make sense` builds the controller and draws the layouts when they are missing or older
than `layout/draw.py`. signoff keeps a command bench's output until the bench ends, so the
driver also writes its progress to the terminal that started it. It prints the run folder
at once, then a line once every reading has taken its parameters as asked (within about
half a minute of the start), and then each reading's simulated time against its stop time
every minute. The same lines go to `command.log` in the run folder, so a run without a
terminal can be followed there. A reading whose parameters differ from those asked stops
the whole set, and a failed reading is reported with the first error line of its ngspice
log.

| Bench | What it runs |
|---|---|
| `sense` | Five whole-core readings side by side, each a one-thread ngspice process with the controller in d_cosim: no input, a -10 dBm tone on a 500 MHz LO at an RF phase of 100 degrees, the same tone at 190 degrees, the same tone at LO + 2.5 f_w, and no input with 20 mVpp square ripple at the SAR clock on VDDA, all at f_w = 500 kHz. A reading is the deck `benches/sense_reading.sp`, which a short run deck includes after the corner header, the cells, `cells/sensor_core.sp` and its `.param` lines (`tone`, `tone_frequency`, `tone_phase`, `tone_dbm`, `ripple_vpp`, `fw_sel`). The deck prints these parameters as ngspice took them before the transient, and the driver stops every reading when one differs from its request by more than one part in a million. The run decks stay in `build/signoff/sensor.sim.sense/spec/sense/CORNER/NAME/reading.sp`, and one reading is rerun by hand with `ngspice -b reading.sp` in that folder, after editing its `.param` lines if needed. It prints the codes of each reading, `tone_lsb`, `flags`, `reject_db`, `reject_analog_db` (from the top-plate voltages before the first decision, a diagnostic), `ripple_lsb`, `power_uw` (VDDA over the 79-clock cycle ending at VALID), `lo_buffer_uw_500mhz` and `lo_buffer_uw_1ghz` (both mixers' LO buffers with INT high, `benches/lo_buffer_power.sp` at this corner, two short runs beside the readings), `power_1ghz_uw` (`power_uw` plus the buffers' increase from 500 MHz to 1 GHz over the 64.5 clocks that INT is high), `iq_ratio` (the smaller over the larger of I and Q of the on-LO reading less the no-input codes) and `iq_gain_ratio` (the smaller over the larger of the I and Q path gains, each the length of its codes in the two on-LO readings less the no-input codes). |
| `offset` | Per mismatch sample: one mixer integrating onto its array for a whole window with the LO static, which gives the corner's IF current, side capacitance and IF levels, then both comparators on a slow ramp at the top plates' conversion common mode (`benches/comparator_offset.sp`), then wdac, both mixers and their arrays over a window with the LO running and no input. The window is compressed in time: each half is run at the mean IF level of that half, 16 steps of 4 ns through the Hann table, and its charge is scaled to the real half window. The pumped charge per LO cycle does not depend on the code because the bias is constant. It prints the code distance from 127.5 (worst of I and Q), the summed analog offset, the terms, and the mixer term with CHOP held low. The returned code is floor(127.5 + comparator + mixer), with the comparator threshold and the IF difference IFP - IFN in LSB as the decks print them (the sign chain is written beside `offset_code` in `pecan_listen/figures.py`). |
| `model` | Block runs at the corner, the fit (`pecan_listen/fit.py`) and the real-number model (`model/sensor_core_model.sv`) driven by the controller in Icarus (`benches/model_readings_tb.sv`). The block runs are plain decks under `benches/`: `model_codes.sp` (AC of bias, wdac_rf, wdac and both mixers with the LO held, FP - FN and the gate difference per source volt at every window code from 0.1 to 1.0 GHz, and the IF current), `model_conversion.sp` (the same blocks with both arrays and the detector and the LO running, full code: the quiet IF differences, then tone pairs at -20 to +3 dBm, each at the RF phase and half a turn on, read through charge meters), `model_noise.sp` (.noise of the IF difference currents at codes 0 and 31), `model_array.sp` (AC of one array with its comparator: IF capacitance and top-plate transfer), `model_detector.sp` (DC threshold of the detector) and `comparator_offset.sp`. At a corner it prints dr_db (250 kHz mode, LO at 0.1 to 1.0 GHz, the noise an estimate from .noise), p1db_dbm, reject_db and the band figures; a mismatch sample runs only what reject_db needs, at 500 MHz in the 500 kHz mode. |
| `if_common_mode` | Bias, wdac_rf, wdac at code 0, both mixers with the LO held in one phase, their arrays and the detector: a 2 us window in the 500 kHz mode and a 4 us window in the 250 kHz mode. It prints the IF current, SP - FP, the distance of the k mirror drains from FP and the common-mode drop, at 1.08, 1.2 and 1.32 V and at 0, 27 and 85 C at every corner. |
| `wdac_gain` | wdac, both mixers and their arrays at codes 0, 1, 2, 4, 8, 16 and 31 with a tone on a 0.5 and a 1.0 GHz LO, gain and phase per slice against code 31. |
| `wdac_headroom` | Every slice on, -10 and -5 dBm at 500 MHz: unit-source VDS - VDSAT and input-pair VSD - VDSAT at their worst instant. |
| `lo_buffer` | One mixer at 1 GHz: quad gate edges, duty cycle, skew and buffer power. |
| `cdac_settle` | One array through reset, a 2 us integration of the current of bias, wdac and one mixer (LO static) with 0.84 uA of differential bench current, and the first conversion steps. The first step is judged against charge conservation scaled by the DAC's own MSB step (code 128 to 64) in the same run, which the bench prints, so the top-plate attenuation that the signal and the DAC share is left out. |
| `comparator_decision`, `comparator_offset` | Decision time at 0.5 LSB at three common modes, and offset by a slow ramp over mismatch samples. `comparator_offset` is a command bench that first runs the window run of `offset` and then `benches/comparator_offset.sp`, which holds both comparators, at the top plates' conversion common mode. It prints `vos_mv` once for each comparator, and the row takes both. |
| `comparator_kickback` | One array integrating a mixer's current, then five decisions at mid-code. The top-plate difference at each sampling edge against its value before the first decision. |
| `satdet_threshold` | The IF drop that raises SAT on each node, with the bias cell, and no trip at 0.5 V. |
| `wdac_feedthrough` (in `signoff/wdac.toml`) | Bias, wdac_rf and the drawn wdac, AC from a 50 ohm RF source: the code-0 FP-FN feedthrough over one slice's signal at 0.5 and 1.0 GHz, in slice equivalents. |
| `mixer_mirror` (in `signoff/mixer.toml`) | The drawn mixer with folding-diode fingers and the cascode replica written in the deck: k, the IF current over the folding-diode current, with the IF at VDDA. |
| `sat_recovery` | Both arrays and the detector after an overflowed reading: the time from RS_N falling to SAT low. |
| `sat_stop` | The whole core with the controller in d_cosim, the LO static and no RF, and 20 uA more drawn from IFIP by a bench mirror while INT is high. It prints the IF drop at which SAT rises, the clocks from SAT to INT falling and to window code 0, the drop at the sampling instant, OVF and the I code. |
| `logic` | The controller's three Icarus testbenches, no corners. The reset test (`benches/controller_reset_tb.sv`) starts a reading in each mode and asserts RST_N at every clock of it, from the edge that samples START to the one after VALID (82 clocks at 500 kHz, 146 at 250 kHz), at the rising edge, the falling edge and 0.37 and 0.81 of a period after the rising edge, and holds it for one to three clocks. On both edges of every clock it counts the output bits that are X or Z, and under reset it compares the outputs with their reset values (all low but BIF). After each release the outputs must be idle and a full reading must return the codes of a comparator stand-in. The controller sets OVF when SAT ended the integration or when (I - 128)² + (Q - 128)² of the codes exceeds `OVERLOAD_LEVEL` in `rtl/sensor_ctrl.sv`, 5670 LSB² (75.3 LSB), the model's 1 dB compression magnitude at fast (`overload.rst`). The overload bench (`benches/controller_overload_tb.sv`) forces the comparators so that the SAR settles on chosen codes and checks OVF against the controller's own level: vectors just inside and just beyond the level every 45 degrees in the 500 kHz mode and at 0, 45 and 90 degrees in the 250 kHz mode, the last code inside and the first beyond at every code of either component, clipped codes, and SAT raised at three phases of a clock in mid-integration (INT low and T at 0 within 2.5 to 3.5 clocks, OVF set) and in the last integration clock. It also checks the reading's length, 79 clocks in the 500 kHz mode and 143 in the 250 kHz mode between two VALID pulses with START held high, and 80 and 144 from the edge that samples START. The model bench (`benches/controller_model_tb.sv`) runs the controller around the real-number model with the fitted parameter set in `tests/cases/model_parameters_typical.txt` and checks 3,449 items against an ideal window sequence of its own: codes and top plates of known tones on and off the LO in both modes, OVF at an overdrive at 0, 45 and 90 degrees, START during a reading, RST_N at every clock of a reading, back-to-back readings and SAT in the last two integration clocks. It prints `unknown_outputs`, `reset_failures`, `overload_failures`, `failures` and the counts of checks, cycles, bits and readings, and the reading lengths. |
| `flow` | `rtl/sensor_ctrl.sv` through the kit's stock ORFS flow with `flow/config.mk` and `flow/constraint.sdc` (CLK at 32 MHz, 5% derate, the platform's slow and fast Liberty), then the kit's KLayout deck (main, antenna and density sets) on the final GDS, no corners. It prints `setup_slack_ns` and `hold_slack_ns`, each the worst of both Liberty corners, and `violations`, the sum of routing DRC violations, antenna-violating nets and KLayout markers. The global density rules are named in the output and not counted, because they are judged over the whole chip. It also prints each corner's slacks, the cell and flip-flop counts and the areas. |

Every deck that resolves a comparator decision runs at reltol 1e-5. The whole-core
readings run at 3e-3 to fit CI. Run again at 3e-4, the quiet and off-LO readings returned
the same codes at every corner (see `results.md`).

## Cost of a whole-core reading

Device evaluation (the matrix load, PSP through OSDI) takes 87 to 88 percent of a reading's
CPU time in every setting we ran, so the cost follows the Newton iterations. We profiled
the first 400 ns of an on-LO reading at typical (reset and the first window steps, 800 LO
edges), one change at a time, with `rusage all` and the CPU time of the process. The
schematic was the working tree of the time, before the wdac's off pair was split into
fingers.

| Setting | Time points | Rejected | Newton iterations | Iterations a point | CPU s |
|---|---|---|---|---|---|
| Pulse LO, clock and ripple, tmax 250 ps | 11,435 | 1,073 | 38,574 | 3.4 | 409 |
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
| quiet | pulse sources | 127, 127 | 0.671, 0.671 | 78,182 | 271,010 | 38.9 |
| quiet | last row above | 127, 127 | 0.671, 0.671 | 26,609 | 149,706 | 22.8 |
| on-LO, 75 degrees | pulse sources | 179, 95 | -59.576, 38.345 | 78,173 | 274,527 | 42.5 |
| on-LO, 75 degrees | last row above | 181, 99 | -62.744, 33.075 | 26,609 | 149,029 | 21.9 |

The readings use the last setting. It kept the no-input reading to 4 uV on every top plate
but turned the on-LO vector by 5 degrees at the same length (2 and 4 codes). To find which
change turns it, the on-LO reading at typical on the extracted wdac and mixer (RF phase 93
degrees) was run once more with pulse LO and clock sources but with tmax 100 ps and chgtol
1e-13. It returned the same codes as the tanh sources (164/93), with the top-plate
differences 0.05 and 0.12 mV apart (-42.406 and 40.780 mV against -42.354 and 40.664 mV), in
63,934 time points against 26,609. The source shape therefore does not turn the vector, and
the 5 degrees came with tmax or chgtol, both of which the readings now hold tighter. The
pulse-source reading took 39 to 43 CPU minutes with four readings side by side and a load
average of 7 to 10 on the 8 cores. The cheaper readings ran four side by side in
`signoff sim`, 27 to 28 minutes of wall time each at a load average of 10 to 16.

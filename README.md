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
                       (Hann in gm)  VCAS                    satdet ── SAT ─────────── controller (SystemVerilog)
                                                                                  CODE_I, CODE_Q, VALID, OVF
```

A slice that is off steers its 5 uA into one shared dummy pair, so the folding diodes,
mirrors and quads carry the same current at every window code and only the number of
signal pairs follows the Hann table. A 32nd slice, the keeper, always steers into the dummy
pair, so that pair never cuts off at the window's peak, and the window holds in gm with no
gain or phase that moves with the code. Each mixer copies the folding current with k = 1/20
through cascoded mirrors whose gate VCAS comes from a replica in wdac, so the mirror output
drains sit at FP and the common-mode drop of the IF nodes does not follow VDDA. An off
PMOS from each gate bus to the opposite folding node makes the gate-to-drain feedthrough of
the input pairs common mode.

## Key parameters

From the clean-clone CI run of commit 17232cd, LO at 500 MHz, f_w = 500 kHz, -10 dBm on the
LO, over the typical, slow and fast corners. The datasheet gives the conditions of each.

| Parameter | Min | Typ | Max | Source |
|---|---|---|---|---|
| On-LO tone, sqrt(I² + Q²) (LSB) | 42.2 | 50.4 | 53.0 | extracted core |
| Rejection at LO + 2.5 f_w (dB) | 32.5 | 34.1 | 34.5 | extracted core |
| Rejection, worst tone phase (dB) | 29.7 | 31.2 | 31.7 | model |
| Dynamic range, f_w = 250 kHz, 0.1 to 1.0 GHz (dB) | 44.3 | 45.8 | 45.8 | model, noise from .noise |
| Input 1 dB compression (dBm) | -6.4 | -5.7 | -4.5 | model |
| No-input offset, 10 samples (LSB) | 0.5 | | 2.5 | extracted core |
| Analog power, LO at 500 MHz / 1 GHz (uW) | | 343.5 / 396.5 | | extracted core, typical, VDDA alone (datasheet) |
| Reading time, 500 / 250 kHz mode (us) | | 2.47 / 4.47 | | controller |

## Pins

| Pin | Block | Level | Notes |
|---|---|---|---|
| VDDA, VSSA | core | 1.08 to 1.32 V | analog supply |
| VDDD, VSSD | controller | 1.08 V up to VDDA | logic supply |
| RF | core | 50 ohm, -40 to +5 dBm | 0.1 to 1.0 GHz, terminated on chip |
| LOIP, LOIN, LOQP, LOQN | core | CMOS square, 0 to VDDA | quadrature LO, 80 ps edges |
| IBIAS | core | 10 uA into the pin | bias reference |
| CLK, RST_N, START, FW_SEL | controller | CMOS | CLK at 32 MHz, FW_SEL high for f_w = 250 kHz |
| CODE_I[7:0], CODE_Q[7:0], VALID, OVF | controller | CMOS | offset binary codes, valid with VALID |

## Commands

| Command | What it does | Wall time on 8 cores |
|---|---|---|
| `make test` | Builds the controller and the layouts, runs the pytest tests, then `signoff run` on every configuration in `signoff/`. This is what CI runs. | 56.5 minutes (commit 17232cd) |
| `make sense` | One reading set of the whole core at the typical corner (`CORNER=` picks another), with the model's agreement. | about 30 minutes |

Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN
has failures that are all listed in `signoff/pending` with their reasons. `make sense` runs
`signoff sim`, which is never a sign-off.

## Set-up

The project needs these tools:

- `signoff`, the sign-off command installed on the design machines
- ngspice 45 with OSDI and d_cosim, built with the Icarus interface (`ivlng`)
- Icarus Verilog
- KLayout, Magic and Netgen
- the OpenROAD flow scripts under `FLOW_HOME`, for the controller's flow
- the IHP SG13G2 PDK under `PDK_ROOT`
- Python 3 with pytest, which `.ci/run` installs with pip

## Documents

- `doc/datasheet.rst`: key parameters, pins, operating conditions, rows, overload, power against LO frequency
- `doc/results.md`: every row at every corner, the model, the controller, the drawn blocks and the CI time
- `doc/benches.md`: the drawn blocks and what each bench runs, with the cost of a whole-core reading
- `doc/design_review.rst` and `doc/failures.rst`: the review of the plan and of each landing, and each design failure with its cause and fix

## Other make targets

| Command | What it does |
|---|---|
| `make model` | The model bench at one corner: block runs, fit and the model in Icarus (`CORNER=` picks another). |
| `make iq-angle` | The on-LO vector angle from the IF currents of both mixers, with the window at full code, in 30 ns (`benches/iq_angle.sp`). It uses the header and cells of a `make sense` run at the same `CORNER`; `TONE_PHASE=` and `IREF=` set the RF phase and the bias current. |
| `make layout`, `make layout-png` | The GDS of wdac and mixer under `build/layout/`, drawn again when `layout/draw.py` is newer, and their pictures in `doc/`. |
| `make crossings` | The shortest bench of each block at the crossed corners (`doc/crossings.rst`), outside CI. |
| `make offset-corners` | The offset bench at the slow and fast corners with the 250 kHz mode added, on the first `OFFSET_SAMPLES` samples (10 unless set). |
| `make offset-slow` | The offset bench with the 250 kHz mode added, 10 samples at typical. |
| `make quiet-samples` | Whole-core no-input readings over 10 mismatch samples at the fast corner (`benches/quiet_samples.toml`, `QUIET_JOBS` at a time), about 20 CPU minutes a sample, outside CI. |
| `make logic` | The logic bench's three Icarus testbenches of the controller by themselves, in `build/logic/`, in about 75 s. |
| `make controller-smoke` | One reading of the compiled controller in ngspice d_cosim against a comparator stand-in, which prints PASS or FAIL on its codes (90 and 165) and its 2 us integration. |
| `make flow`, `make flow-png` | The controller through the kit's stock OpenROAD flow and KLayout DRC in `build/flow/`, 5.5 to 9.5 minutes on two cores, with the figures of the `flow` bench, and the picture of the routed controller in `doc/controller.png`. |

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit per block, and `sensor_core.sp`, the top-level netlist that instantiates them |
| `layout/` | The KLayout script that draws wdac and mixer from the PDK's PCells, and the script of the pictures of wdac, mixer and the routed controller |
| `rtl/` | The controller in SystemVerilog and its d_cosim wrapper |
| `flow/` | The controller's ORFS configuration, constraints and run script |
| `benches/` | Block benches and the whole-core reading (plain ngspice decks), the controller's Icarus testbenches, the controller include for d_cosim, the quadrature LO sources that the reading, `iq_angle` and the LO buffer runs share, and the crossed-corner and no-input sample configurations |
| `pecan_listen/` | The measurement code, the model's fit, and the drivers of the `sense`, `model`, `offset`, `comparator_offset`, `quiet`, `logic` and `flow` command benches |
| `model/` | The real-number SystemVerilog model of the analog core |
| `signoff/` | The configurations, the copies of the locked limits and the pending list |
| `doc/` | Datasheet, results, benches, design review, design failures, crossed corners, offset at the corners, overload, layout pictures |
| `tests/` | pytest tests, with their own inputs in `tests/cases/` and the planted faults in `tests/faults/` |

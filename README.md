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
bench of the full `signoff run` of 2026-12-19 on commit 5c0d036 (the design as committed,
before the bench changes listed under the table). Rows still open are in
`signoff/pending`.

| Row | Limit | typ 1.2 V 27 C | slow 1.08 V 0 C | fast 1.32 V 85 C | Source |
|---|---|---|---|---|---|
SENSE_ROWS
| offset_lsb, worst of 10 samples | at most 4 LSB | OFFSET_VALUE | not run | not run | schematic, see below |
| rejection on the model, dynamic range, agreement | | open | open | open | model not built |

Block rows, same full run, schematic:

| Figure | Limit | typ | slow | fast |
|---|---|---|---|---|
BLOCK_ROWS

The offset figure is the worst over samples 1 to 10 of `python3 -m pecan_listen.offset`,
run by hand on the mismatch headers of the full run. That run's own offset row failed,
because its comparator deck shared one pair of top plates between both comparators and
ran at reltol 1e-3 (see `doc/failures.rst`). The mixer term with CHOP held low reached
10.9 LSB in the same samples. One whole-core reading costs about CPU_MINUTES CPU minutes
of one core, so the four readings at three corners dominate the CI time.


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

import sys
from pathlib import Path

from . import figures, ngspice

CLOCK_PERIOD = 31.25e-9
READING_CLOCKS = 79
LO_FREQUENCY = 500e6
WINDOW_FREQUENCY = 500e3
TONE_DBM = -10.0
TONE_PHASE = 93.0  # degrees, puts I and Q near equal at typical
RIPPLE_VPP = 0.020

BITS = [f"code_i{bit}" for bit in range(7, -1, -1)] + [f"code_q{bit}" for bit in range(7, -1, -1)]
TOPS = ["top_ip", "top_in", "top_qp", "top_qn"]
RESULTS = BITS + ["valid_time", "ovf", "energy"] + TOPS

# READINGS
# name: (tone frequency or None, ripple on VDDA, RF phase added to TONE_PHASE)
READINGS = {
    "quiet": (None, False, 0.0),
    "on_lo": (LO_FREQUENCY, False, 0.0),
    "on_lo_turned": (LO_FREQUENCY, False, 90.0),
    "off_lo": (LO_FREQUENCY + 2.5 * WINDOW_FREQUENCY, False, 0.0),
    "ripple": (None, True, 0.0),
}


def parameters(tone, ripple, turn=0.0):
    return {
        "tone": 0 if tone is None else 1,
        "tone_frequency": f"{LO_FREQUENCY if tone is None else tone:.9g}",
        "tone_phase": f"{TONE_PHASE + turn:g}",
        "tone_dbm": f"{TONE_DBM:g}",
        "ripple_vpp": f"{RIPPLE_VPP if ripple else 0.0:g}",
        "fw_sel": 0,
    }


def deck(root, header, netlist, name, values):
    lines = [
        f"sensor reading {name}",
        f".include {header}",
        f".include {netlist}",
        f".include {root}/cells/sensor_core.sp",
        f'.param controller_vvp="{root}/build/rtl/sensor_ctrl.vvp"',
    ]
    lines += [f".param {key}={value}" for key, value in values.items()]
    lines += [f".include {root}/benches/sense_reading.sp", ".end", ""]
    return "\n".join(lines)


def reading_values(raw, vddd):
    return {
        "code_i": figures.code_from_bits([raw[f"code_i{b}"] for b in range(7, -1, -1)], vddd),
        "code_q": figures.code_from_bits([raw[f"code_q{b}"] for b in range(7, -1, -1)], vddd),
        "ovf": 1.0 if raw["ovf"] > vddd / 2 else 0.0,
        "energy": raw["energy"],
        "valid_time": raw["valid_time"],
        "top_i": raw["top_ip"] - raw["top_in"],
        "top_q": raw["top_qp"] - raw["top_qn"],
    }


def report(values):
    quiet, on_lo, off_lo, ripple = (values[name] for name in ("quiet", "on_lo", "off_lo", "ripple"))
    period = READING_CLOCKS * CLOCK_PERIOD
    on_top = ((on_lo["top_i"] - quiet["top_i"]) ** 2 + (on_lo["top_q"] - quiet["top_q"]) ** 2)
    off_top = ((off_lo["top_i"] - quiet["top_i"]) ** 2 + (off_lo["top_q"] - quiet["top_q"]) ** 2)
    lines = []
    for name in READINGS:
        lines.append(f"code_i_{name} = {values[name]['code_i']}")
        lines.append(f"code_q_{name} = {values[name]['code_q']}")
    lines += [
        f"tone_lsb = {figures.tone_lsb(on_lo, quiet):.3f}",
        f"flags = {figures.flags(list(values.values()))}",
        f"reject_db = {figures.rejection_db(on_lo, off_lo, quiet):.2f}",
        f"reject_analog_db = {figures.rejection_from_power(on_top, off_top):.2f}",
        f"ripple_lsb = {figures.ripple_lsb(ripple, quiet):.0f}",
        f"power_uw = {figures.mean_power_uw(on_lo['energy'], 0.0, period):.1f}",
        f"iq_ratio = {figures.iq_ratio(on_lo, quiet):.3f}",
        f"iq_gain_ratio = {figures.iq_gain_ratio(on_lo, values['on_lo_turned'], quiet):.3f}",
    ]
    return lines


def main():
    root = Path.cwd()
    try:
        environment = ngspice.bench_environment("SIGNOFF_VDDD")
    except ngspice.SimulationError as error:
        print(f"sense: {error}", file=sys.stderr)
        return 2
    header, netlist, work = (environment[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    vddd = float(environment["SIGNOFF_VDDD"])
    if not (root / "build/rtl/sensor_ctrl.vvp").is_file():
        print("sense: build/rtl/sensor_ctrl.vvp is missing; run make rtl", file=sys.stderr)
        return 2
    running = {}
    for name, (tone, ripple, turn) in READINGS.items():
        folder = Path(work) / name
        text = deck(root, header, netlist, name, parameters(tone, ripple, turn))
        running[name] = (folder, *ngspice.start(text, folder))
    values = {}
    failed = []
    for name, (folder, process, log) in running.items():
        try:
            values[name] = reading_values(ngspice.finish(process, log, folder, RESULTS), vddd)
        except (ngspice.SimulationError, ValueError) as error:
            failed.append(f"{name}: {error}")
    if failed:
        for line in failed:
            print("sense: " + line, file=sys.stderr)
        return 1
    try:
        lines = report(values)
    except ValueError as error:
        print(f"sense: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())

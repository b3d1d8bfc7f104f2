import sys
from pathlib import Path

from . import figures, ngspice

CLOCK_PERIOD = 31.25e-9
READING_CLOCKS = 79
LO_FREQUENCY = 500e6
WINDOW_FREQUENCY = 500e3
TONE_DBM = -10.0
RIPPLE_VPP = 0.020
START_TIME = 12e-9
STOP_TIME = 2.62e-6

BITS = [f"code_i{bit}" for bit in range(7, -1, -1)] + [f"code_q{bit}" for bit in range(7, -1, -1)]
TOPS = ["top_ip", "top_in", "top_qp", "top_qn"]
RESULTS = BITS + ["valid_time", "ovf", "energy"] + TOPS

# READINGS
# name: (tone frequency or None, ripple on VDDA)
READINGS = {
    "quiet": (None, False),
    "on_lo": (LO_FREQUENCY, False),
    "off_lo": (LO_FREQUENCY + 2.5 * WINDOW_FREQUENCY, False),
    "ripple": (None, True),
}


def source_emf(dbm):
    """Open-circuit peak voltage of a 50 ohm source delivering dbm into a matched load."""
    power = 1e-3 * 10 ** (dbm / 10)
    return 2 * (2 * 50 * power) ** 0.5


def deck(root, header, netlist, tone, ripple, vddd):
    t_lo = 1 / LO_FREQUENCY
    edge = 80e-12
    lines = [
        "sensor reading",
        f".include {header}",
        f".include {netlist}",
        f".include {root}/cells/sensor_core.sp",
        f'.param controller_vvp="{root}/build/rtl/sensor_ctrl.vvp"',
        f".include {root}/benches/controller.inc",
        ".option reltol=3e-3",
        "",
        "* SUPPLIES",
    ]
    if ripple:
        # Square ripple at the SAR clock, edges aligned with CLK
        half = CLOCK_PERIOD / 2
        lines.append(f"VDDA vdda vripple {{vdd}}")
        lines.append(f"VRIPPLE vripple 0 pulse({-RIPPLE_VPP / 2} {RIPPLE_VPP / 2} 10n 100p 100p "
                     f"{half - 100e-12:.6g} {CLOCK_PERIOD:.6g})")
    else:
        lines.append("VDDA vdda 0 {vdd}")
    lines += [
        "VBENCH vbench 0 {vdd}",
        "IBIAS vbench ibias 10u",
        "",
        "* RF, 50 OHM",
    ]
    if tone is None:
        lines.append("VRF rfs 0 0")
    else:
        lines.append(f"VRF rfs 0 sin(0 {source_emf(TONE_DBM):.6g} {tone:.9g} 0 0 30)")
    lines += [
        "RRF rfs rf 50",
        "",
        "* LO, 50 OHM, 80 PS EDGES",
        f"VLOIP loip_s 0 pulse(0 {{vdd}} 0 {edge} {edge} {t_lo / 2 - edge:.6g} {t_lo:.6g})",
        f"VLOIN loin_s 0 pulse({{vdd}} 0 0 {edge} {edge} {t_lo / 2 - edge:.6g} {t_lo:.6g})",
        f"VLOQP loqp_s 0 pulse(0 {{vdd}} {t_lo / 4:.6g} {edge} {edge} {t_lo / 2 - edge:.6g} {t_lo:.6g})",
        f"VLOQN loqn_s 0 pulse({{vdd}} 0 {t_lo / 4:.6g} {edge} {edge} {t_lo / 2 - edge:.6g} {t_lo:.6g})",
        "RLOIP loip_s loip 50",
        "RLOIN loin_s loin 50",
        "RLOQP loqp_s loqp 50",
        "RLOQN loqn_s loqn 50",
        "",
        "* CLOCK AND CONTROLS, 50 OHM, 100 PS EDGES",
        f"VCLK clk_s 0 pulse(0 {{vddd}} 10n 100p 100p {CLOCK_PERIOD / 2 - 100e-12:.6g} {CLOCK_PERIOD:.6g})",
        "RCLK clk_s clk 50",
        "VRST rst_s 0 pwl(0 0 4n 0 4.1n {vddd})",
        "RRST rst_s rst_n 50",
        f"VSTART start_s 0 pwl(0 0 {START_TIME:.4g} 0 {START_TIME + 100e-12:.6g} {{vddd}} "
        f"{START_TIME + 4 * CLOCK_PERIOD:.6g} {{vddd}} {START_TIME + 4 * CLOCK_PERIOD + 100e-12:.6g} 0)",
        "RSTART start_s start 50",
        "VFW fw_s 0 0",
        "RFW fw_s fw_sel 50",
        "",
        "* SUPPLY POWER AS A VOLTAGE",
        "BPOWER supply_power 0 v=-i(VDDA)*v(vdda)",
        "",
        "* SENSOR",
        "XCORE vdda 0 rf loip loin loqp loqn ibias",
        "+ " + " ".join(f"t{i}" for i in range(31)),
        "+ int inth chop rs_n en_n bif " + " ".join(f"di{i}" for i in range(7, -1, -1)),
        "+ " + " ".join(f"dq{i}" for i in range(7, -1, -1)) + " clkc cmpi cmpq sat sensor_core",
        "",
        ".control",
        "save v(valid) v(ovf) v(clkc) v(supply_power) v(xcore.topip) v(xcore.topin) v(xcore.topqp) v(xcore.topqn) "
        + " ".join(f"v({name})" for name in BITS),
        f"tran 250p {STOP_TIME:.6g} 0 250p",
        f"meas tran valid_time when v(valid)={vddd / 2:.4g} rise=1",
        f"meas tran first_decision when v(clkc)={vddd / 2:.4g} rise=1",
        "let sample = valid_time + 5n",
        "let before = first_decision - 1n",
        f"let cycle_start = valid_time - {READING_CLOCKS * CLOCK_PERIOD:.6g}",
        "meas tran energy integ v(supply_power) from=$&cycle_start to=$&valid_time",
        "meas tran ovf find v(ovf) at=$&sample",
        "meas tran top_ip find v(xcore.topip) at=$&before",
        "meas tran top_in find v(xcore.topin) at=$&before",
        "meas tran top_qp find v(xcore.topqp) at=$&before",
        "meas tran top_qn find v(xcore.topqn) at=$&before",
    ]
    for name in BITS:
        lines.append(f"meas tran {name} find v({name}) at=$&sample")
    for name in RESULTS:
        lines.append(f'echo "result {name} = $&{name}"')
    lines += ["rusage all", ".endc", ".end", ""]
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
    for name, (tone, ripple) in READINGS.items():
        folder = Path(work) / name
        running[name] = (folder, *ngspice.start(deck(root, header, netlist, tone, ripple, vddd), folder))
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
    for line in report(values):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())

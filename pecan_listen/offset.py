import os
import sys
from pathlib import Path

from . import figures, ngspice

HANN = [0, 1, 2, 4, 6, 8, 11, 14, 17, 20, 23, 25, 27, 29, 30, 31,
        31, 30, 29, 27, 25, 23, 20, 17, 14, 11, 8, 6, 4, 2, 1, 0]
SETTLE = 8e-9
DWELL = 4e-9          # one window step, time-compressed
RAMP_MV = 5.0
RAMP_DECISIONS = 100
CLOCK_PERIOD = 31.25e-9
ALPHA = 1 / 8
RESET_END = 20e-9     # start of the corner window run

# MODES
# name: (LO frequency, window length, INTH level as a fraction of vdd)
MODES = {
    "500k": (500e6, 2e-6, 1.0),
    "250k": (1e9, 4e-6, 0.0),
}

# HALF WINDOWS
# name: (mode, half, CHOP level)
SEGMENTS = {
    "500k_first": ("500k", 0, 0),
    "500k_second": ("500k", 1, 1),
    "500k_second_unchopped": ("500k", 1, 0),
    "250k_first": ("250k", 0, 0),
    "250k_second": ("250k", 1, 1),
}

# The signed-off bench runs the 500 kHz mode. OFFSET_MODES=500k,250k adds the 250 kHz
# mode with the LO at 1 GHz, which costs three times as much and is run by make offset-slow
# and make offset-corners.
DEFAULT_MODES = ("500k",)


def includes(root, header, netlist):
    return [f".include {header}", f".include {netlist}"]


def window_deck(root, header, netlist, mode):
    """One mixer integrating onto its array for a whole window with the LO static."""
    _, window, inth = MODES[mode]
    start = RESET_END
    stop = start + window
    half = start + window / 2
    lines = ["IF current, array capacitance and IF levels over one window"]
    lines += includes(root, header, netlist)
    lines += [
        ".option reltol=1e-4",
        "",
        "* SUPPLIES AND BIAS",
        "VDDA vdda 0 {vdd}",
        "VBENCH vbench 0 {vdd}",
        "IBIAS vbench ibias 10u",
        "XBIAS ibias vbp vg nbias isat vdda 0 bias",
        "",
        "* NO RF, WINDOW CODE 0",
        "RRF rf 0 50",
        "VCODE code 0 0",
        "",
        "* CONTROLS",
        "VLOP lop 0 {vdd}",
        "VLON lon 0 0",
        "VCHOP chop 0 0",
        f"VINTH inth 0 {{{inth}*vdd}}",
        f"VINT int 0 pwl(0 0 {start:.6g} 0 {start + 100e-12:.6g} {{vdd}})",
        f"VRSN rs_n 0 pwl(0 0 {start - 1e-9:.6g} 0 {start - 0.9e-9:.6g} {{vdd}})",
        "VENN en_n 0 0",
        "VBIF bif 0 {vdd}",
        "VD d0 0 0",
        "",
        "* FIRST STAGE, ONE MIXER AND ITS ARRAY",
        "XRF rf rfg rfr vg 0 wdac_rf",
        f"XWDAC rfg rfr vg {' '.join(['code'] * 31)} vbp fp fn vcas vdda 0 wdac",
        "XMIX fp fn vcas lop lon chop int inth mp mn vdda 0 mixer",
        "VSP ifp mp 0",
        "VSN ifn mn 0",
        "XCDAC ifp ifn topp topn bif en_n rs_n d0 d0 d0 d0 d0 d0 d0 d0 vdda 0 cdac",
        "",
        ".control",
        "save v(ifp) v(ifn) i(vsp) i(vsn)",
        f"tran 1n {stop:.6g} 0 10n",
        f"meas tran current_p avg i(vsp) from={start:.6g} to={stop:.6g}",
        f"meas tran current_n avg i(vsn) from={start:.6g} to={stop:.6g}",
        f"meas tran end_p find v(ifp) at={stop:.6g}",
        f"meas tran end_n find v(ifn) at={stop:.6g}",
        f"meas tran first_p avg v(ifp) from={start:.6g} to={half:.6g}",
        f"meas tran first_n avg v(ifn) from={start:.6g} to={half:.6g}",
        f"meas tran second_p avg v(ifp) from={half:.6g} to={stop:.6g}",
        f"meas tran second_n avg v(ifn) from={half:.6g} to={stop:.6g}",
    ]
    for name in WINDOW_RESULTS:
        lines.append(f'echo "result {name} = $&{name}"')
    lines += ["rusage all", ".endc", ".end", ""]
    return "\n".join(lines)


WINDOW_RESULTS = ("current_p", "current_n", "end_p", "end_n", "first_p", "first_n", "second_p", "second_n")


def window_conditions(raw, vdd, window):
    """IF current, side capacitance, drop and the mean IF level of each half, from a window run."""
    current = (raw["current_p"] + raw["current_n"]) / 2
    drop = vdd - (raw["end_p"] + raw["end_n"]) / 2
    if current <= 0 or drop <= 0:
        raise ngspice.SimulationError(f"no integration in the window run: {current:.3g} A, {drop:.3g} V")
    return {
        "current": current,
        "drop": drop,
        "side_cap": current * window / drop,
        "levels": ((raw["first_p"] + raw["first_n"]) / 2, (raw["second_p"] + raw["second_n"]) / 2),
    }


def top_plate_common(drop, vdd):
    """Top-plate common mode during conversion."""
    return drop + vdd * (ALPHA / 2 + 7 / 16)


def mixer_deck(root, header, netlist, mode, half, chop, if_level):
    frequency, _, inth = MODES[mode]
    period = 1 / frequency
    edge = 80e-12
    codes = HANN[16 * half:16 * half + 16]
    lines = ["mixer imbalance over a time-compressed half window"]
    lines += includes(root, header, netlist)
    lines += [
        ".option reltol=1e-3",
        "",
        "* SUPPLIES AND BIAS",
        "VDDA vdda 0 {vdd}",
        "VBENCH vbench 0 {vdd}",
        "IBIAS vbench ibias 10u",
        "XBIAS ibias vbp vg nbias isat vdda 0 bias",
        "XSAT ifip ifin ifqp ifqn isat nbias sat vdda 0 satdet",
        "",
        "* NO RF, 50 OHM SOURCE",
        "RRF rf 0 50",
        "",
        "* LO",
        f"VLOIP loip_s 0 pulse(0 {{vdd}} 0 {edge} {edge} {period / 2 - edge:.6g} {period:.6g})",
        f"VLOIN loin_s 0 pulse({{vdd}} 0 0 {edge} {edge} {period / 2 - edge:.6g} {period:.6g})",
        f"VLOQP loqp_s 0 pulse(0 {{vdd}} {period / 4:.6g} {edge} {edge} {period / 2 - edge:.6g} {period:.6g})",
        f"VLOQN loqn_s 0 pulse({{vdd}} 0 {period / 4:.6g} {edge} {edge} {period / 2 - edge:.6g} {period:.6g})",
        "RLOIP loip_s loip 50",
        "RLOIN loin_s loin 50",
        "RLOQP loqp_s loqp 50",
        "RLOQN loqn_s loqn 50",
        "",
        "* CONTROLS",
        "VINT int 0 {vdd}",
        f"VINTH inth 0 {{{inth}*vdd}}",
        f"VCHOP chop 0 {{{chop}*vdd}}",
        "VBIF bif 0 {vdd}",
        "VENN en_n 0 0",
        "VRSN rs_n 0 {vdd}",
        "VD d0 0 0",
    ]
    for line in range(31):
        points = ["0", "0" if codes[0] <= line else "{vdd}"]
        for step, code in enumerate(codes[1:], start=1):
            time = SETTLE + step * DWELL
            before = "{vdd}" if codes[step - 1] > line else "0"
            after = "{vdd}" if code > line else "0"
            points += [f"{time:.6g}", before, f"{time + 100e-12:.6g}", after]
        lines.append(f"VT{line} t{line}_s 0 pwl({' '.join(points)})")
        lines.append(f"RT{line} t{line}_s t{line} 100")
    window = " ".join(f"t{line}" for line in range(31))
    stop = SETTLE + 16 * DWELL
    lines += [
        "",
        "* WINDOW DAC, MIXERS AND THEIR ARRAYS",
        "XRF rf rfg rfr vg 0 wdac_rf",
        f"XWDAC rfg rfr vg {window} vbp fp fn vcas vdda 0 wdac",
        "XMIXI fp fn vcas loip loin chop int inth mip min vdda 0 mixer",
        "XMIXQ fp fn vcas loqp loqn chop int inth mqp mqn vdda 0 mixer",
        "VSIP mip ifip 0",
        "VSIN min ifin 0",
        "VSQP mqp ifqp 0",
        "VSQN mqn ifqn 0",
        "XCDACI ifip ifin topip topin bif en_n rs_n d0 d0 d0 d0 d0 d0 d0 d0 vdda 0 cdac",
        "XCDACQ ifqp ifqn topqp topqn bif en_n rs_n d0 d0 d0 d0 d0 d0 d0 d0 vdda 0 cdac",
        f".ic v(ifip)={if_level:.4f} v(ifin)={if_level:.4f} v(ifqp)={if_level:.4f} v(ifqn)={if_level:.4f}",
        "",
        ".control",
        "save i(vsip) i(vsin) i(vsqp) i(vsqn)",
        f"tran 100p {stop:.6g} 0 100p",
        f"meas tran charge_ip integ i(vsip) from={SETTLE:.6g} to={stop:.6g}",
        f"meas tran charge_in integ i(vsin) from={SETTLE:.6g} to={stop:.6g}",
        f"meas tran charge_qp integ i(vsqp) from={SETTLE:.6g} to={stop:.6g}",
        f"meas tran charge_qn integ i(vsqn) from={SETTLE:.6g} to={stop:.6g}",
    ]
    for name in ("charge_ip", "charge_in", "charge_qp", "charge_qn"):
        lines.append(f'echo "result {name} = $&{name}"')
    lines += ["rusage all", ".endc", ".end", ""]
    return "\n".join(lines)


COMPARATOR_DECK = Path("benches/comparator_offset.sp")


def comparator_deck(text, header, netlist, common):
    """The comparator offset deck with the kit, the cells and the corner's ramp common mode."""
    title, _, body = text.partition("\n")
    if not title.strip() or "{ramp_common}" not in body:
        raise ngspice.SimulationError(f"{COMPARATOR_DECK} has no title line or no ramp_common")
    return "\n".join([title, f".include {header}", f".include {netlist}",
                      f".param ramp_common={common:.4f}", body])


def mixer_lsb(charges, window, vdd, side_cap):
    """Differential IF voltage of one path, in LSB, from the charge of a compressed half window."""
    scale = (window / 2) / (16 * DWELL)
    lsb = vdd / 1024
    return {
        "i": (charges["charge_ip"] - charges["charge_in"]) * scale / side_cap / lsb,
        "q": (charges["charge_qp"] - charges["charge_qn"]) * scale / side_cap / lsb,
    }


def combine(comparator_mv, halves, vdd, side_caps, modes=DEFAULT_MODES):
    """Worst code distance from mid-scale over paths and modes, with the terms and the unchopped diagnostic."""
    lsb_mv = vdd / 1024 * 1e3
    comparator = {path: comparator_mv[path] / lsb_mv for path in ("i", "q")}
    result = {}
    worst = 0.0
    analog = 0.0
    for mode in modes:
        window = MODES[mode][1]
        first = mixer_lsb(halves[f"{mode}_first"], window, vdd, side_caps[mode])
        second = mixer_lsb(halves[f"{mode}_second"], window, vdd, side_caps[mode])
        mixer = {path: first[path] + second[path] for path in ("i", "q")}
        for path in ("i", "q"):
            result[f"mixer_{path}_{mode}_lsb"] = mixer[path]
            analog = max(analog, abs(comparator[path] + mixer[path]))
        worst = max(worst, figures.worst_offset_distance(comparator, mixer))
    unchopped_second = mixer_lsb(halves["500k_second_unchopped"], MODES["500k"][1], vdd, side_caps["500k"])
    first = mixer_lsb(halves["500k_first"], MODES["500k"][1], vdd, side_caps["500k"])
    for path in ("i", "q"):
        result[f"mixer_{path}_unchopped_lsb"] = first[path] + unchopped_second[path]
        result[f"comparator_{path}_lsb"] = comparator[path]
    result["offset_analog_lsb"] = analog
    result["offset_lsb"] = worst
    return result


def selected_modes():
    names = tuple(name for name in os.environ.get("OFFSET_MODES", ",".join(DEFAULT_MODES)).split(",") if name)
    unknown = [name for name in names if name not in MODES]
    if unknown or "500k" not in names:
        raise ngspice.SimulationError(f"OFFSET_MODES must name 500k and may add 250k, not {names}")
    return names


def main():
    root = Path.cwd()
    try:
        environment = ngspice.bench_environment("SIGNOFF_VDD")
    except ngspice.SimulationError as error:
        print(f"offset: {error}", file=sys.stderr)
        return 2
    header, netlist, work = (environment[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    vdd = float(environment["SIGNOFF_VDD"])
    try:
        modes = selected_modes()

        # CORNER CONDITIONS
        conditions = {}
        for mode in modes:
            folder = Path(work) / f"window_{mode}"
            process, log = ngspice.start(window_deck(root, header, netlist, mode), folder)
            raw = ngspice.finish(process, log, folder, WINDOW_RESULTS)
            conditions[mode] = window_conditions(raw, vdd, MODES[mode][1])
        common = top_plate_common(conditions["500k"]["drop"], vdd)

        # COMPARATORS
        folder = Path(work) / "comparator"
        text = (root / COMPARATOR_DECK).read_text()
        process, log = ngspice.start(comparator_deck(text, header, netlist, common), folder)
        raw = ngspice.finish(process, log, folder, ["vos_i", "vos_q"])
        comparator_mv = {"i": raw["vos_i"], "q": raw["vos_q"]}

        # MIXER HALF WINDOWS
        halves = {}
        for name, (mode, half, chop) in SEGMENTS.items():
            if mode not in modes:
                continue
            level = conditions[mode]["levels"][half]
            folder = Path(work) / name
            process, log = ngspice.start(mixer_deck(root, header, netlist, mode, half, chop, level), folder)
            halves[name] = ngspice.finish(process, log, folder,
                                          ["charge_ip", "charge_in", "charge_qp", "charge_qn"])
        side_caps = {mode: conditions[mode]["side_cap"] for mode in modes}
        result = combine(comparator_mv, halves, vdd, side_caps, modes)
    except (ngspice.SimulationError, ValueError, OSError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    for mode in modes:
        print(f"if_current_ua_{mode} = {conditions[mode]['current'] * 1e6:.3f}")
        print(f"if_drop_v_{mode} = {conditions[mode]['drop']:.4f}")
        print(f"side_cap_pf_{mode} = {conditions[mode]['side_cap'] * 1e12:.3f}")
    print(f"ramp_common_v = {common:.4f}")
    for name, value in result.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

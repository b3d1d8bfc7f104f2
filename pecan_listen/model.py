import math
import os
import subprocess
import sys
import time
from pathlib import Path

from . import figures, fit, ngspice, offset, sense

LO_FREQUENCY = 500e6
TONE_PHASE = sense.TONE_PHASE
TONE_DBM = -10.0
WORKERS = 4
POLL_SECONDS = 1
ICARUS_SECONDS = 600

# READING OFFSETS FROM THE LO, 2.5 f_w IN EACH MODE
OFF_LO = {0: 1.25e6, 1: 0.625e6}

# SWEEPS
# Off-LO tones at eight phases, so that the rejection is the worst over the tone's phase, and
# input powers at four RF phases a third of a quarter turn apart, so that one of them puts the
# vector near an axis of the code square.
OFF_LO_PHASES = [45.0 * step for step in range(8)]
SWEEP_PHASES = [0.0, 30.0, 60.0, 90.0]
SWEEP_DBM = [float(power) for power in range(-14, 5)]
LINEAR_DBM = -30.0
FULL_SCALE = 127.5  # LSB from mid-scale to either end of the codes

# CONVERSION SEGMENTS
# Quiet, then pairs at -20, -10, -10 a quarter turn on, -6, -3, 0 and +3 dBm
SEGMENTS_READING = 15
SEGMENTS_BAND = 13
SEGMENTS_SAMPLE = 7
SEGMENTS_LEAK = 2

# TIME STEP, POINTS AN LO PERIOD
# At 1 GHz 50 points moved the gains by 0.1 percent and 0.5 degrees against 100 at half the
# cost, so the band runs take 50 and the runs at the reading's LO and mode 100.
STEP_POINTS_READING = 100
STEP_POINTS_BAND = 50
IF_DIFFERENCE = 0.03  # V, P above N at the start of the leak run

MODEL_SOURCES = ["model/sensor_core_model.sv", "rtl/sensor_ctrl.sv", "benches/model_readings_tb.sv"]
READING_LINE = "reading"


class ModelError(RuntimeError):
    pass


# BLOCK DECKS
def block_deck(root, header, netlist, title, body, values):
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".param {key}={value}" for key, value in values.items()]
    lines += [f".include {root}/benches/{body}", ".end", ""]
    return "\n".join(lines)


class Job:
    def __init__(self, name, deck, results, asked=None):
        self.name = name
        self.deck = deck
        self.results = results
        self.asked = asked or {}


def check_echo(text, asked, name):
    if not asked:
        return
    echoed = sense.echoed_parameters(text)
    if echoed is None:
        raise ngspice.SimulationError(f"{name}: no parameter echo")
    for key, value in asked.items():
        if key not in echoed:
            raise ngspice.SimulationError(f"{name}: parameter {key} is not echoed")
        wanted = float(value)
        if abs(echoed[key] - wanted) > 1e-6 * max(abs(wanted), abs(echoed[key]), 1e-30):
            raise ngspice.SimulationError(f"{name}: parameter {key} was asked as {value} and ngspice took {echoed[key]}")


def run_jobs(jobs, work, workers=WORKERS, say=None, stop=None):
    """Run block decks, at most `workers` at a time, each in its own folder; the first failure raises."""
    waiting = list(jobs)
    running = {}
    results = {}
    try:
        while waiting or running:
            if stop is not None and stop.is_set():
                raise ModelError("block runs stopped")
            while waiting and len(running) < workers:
                job = waiting.pop(0)
                folder = Path(work) / job.name
                running[job.name] = (job, folder, *ngspice.start(job.deck, folder))
            for name, (job, folder, process, log) in list(running.items()):
                if process.poll() is None:
                    continue
                del running[name]
                try:
                    values = ngspice.finish(process, log, folder, job.results)
                    check_echo((folder / "reading.log").read_text(errors="replace"), job.asked, name)
                except ngspice.SimulationError as error:
                    raise ngspice.SimulationError(f"block run {name} failed: {error}") from None
                fit.finite(values, name)
                results[name] = values
                if say:
                    say(f"model: {name} done")
            if running:
                time.sleep(POLL_SECONDS)
    finally:
        for job, folder, process, log in running.values():
            if process.poll() is None:
                process.kill()
                process.wait()
            log.close()
    return results


def codes_results():
    names = ["if_current"]
    for index in range(fit.CODES * len(fit.BAND)):
        names += [f"fold_re_{index}", f"fold_im_{index}", f"gate_{index}"]
    return names


def conversion_results(segments):
    names = ["if_current"]
    for segment in range(segments):
        names += [f"current_i_{segment}", f"current_q_{segment}"]
    return names


def noise_results():
    return [f"noise_{path}_{index}" for path in "iq" for index in range(2 * fit.NOISE_POINTS)]


def conversion_job(root, header, netlist, mode, frequency, segments, if_level, difference=0.0,
                   step_points=STEP_POINTS_READING):
    values = {"lo_frequency": f"{frequency:.9g}", "fw_sel": mode, "tone_phase": f"{TONE_PHASE:g}",
              "if_level": f"{if_level:.4f}", "if_difference": f"{difference:g}", "segments": segments,
              "step_points": step_points}
    name = f"conversion_{fit.MODES[mode]}_{round(frequency / 1e6)}mhz"
    if difference:
        name = f"leak_{fit.MODES[mode]}"
    deck = block_deck(root, header, netlist, f"conversion at {frequency / 1e6:g} MHz", "model_conversion.sp", values)
    return Job(name, deck, conversion_results(segments), values)


def codes_job(root, header, netlist, mode, if_level):
    values = {"fw_sel": mode, "if_level": f"{if_level:.4f}"}
    deck = block_deck(root, header, netlist, "transfer at every window code", "model_codes.sp", values)
    return Job(f"codes_{fit.MODES[mode]}", deck, codes_results(), values)


# OPERATING POINT OF THE CORNER
def operating_point(root, header, netlist, vdd, work, say, stop=None):
    first_level = vdd - 0.17
    jobs = [
        Job("array", block_deck(root, header, netlist, "array capacitance and top-plate transfer",
                                "model_array.sp", {"if_level": f"{first_level:.4f}"}),
            ["side_cap", "top_transfer"], {"if_level": f"{first_level:.4f}"}),
        Job("detector", block_deck(root, header, netlist, "detector threshold", "model_detector.sp", {}),
            ["sat_threshold"]),
        codes_job(root, header, netlist, 0, first_level),
    ]
    results = run_jobs(jobs, work, say=say, stop=stop)
    array = results["array"]
    current = results["codes_500k"]["if_current"]
    if array["side_cap"] <= 0 or current <= 0 or not 0 < array["top_transfer"] <= 1:
        raise fit.FitError(f"no integration at this corner: {array['side_cap']:.3g} F, {current:.3g} A, "
                           f"top transfer {array['top_transfer']:.3g}")
    drop = current * fit.window_time(0) / array["side_cap"]
    return results, drop


# ICARUS
def compile_model(root, work):
    compiled = Path(work) / "model.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", str(root / "model"), "-I", str(root / "benches"),
               "-o", str(compiled)]
    command += [str(root / source) for source in MODEL_SOURCES]
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                            errors="replace", timeout=ICARUS_SECONDS)
    if result.returncode != 0 or not compiled.is_file():
        raise ModelError(f"the model does not compile: {result.stdout.strip()[:400]}")
    return compiled


def parse_readings(text, names):
    """The reading lines of a model run, by name; each asked reading exactly once."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != READING_LINE:
            continue
        if len(words) != 7:
            raise ModelError(f"unreadable reading line: {line.strip()}")
        name = words[1]
        try:
            code_i, code_q, ovf = int(words[2]), int(words[3]), int(words[6])
            top_i, top_q = float(words[4]), float(words[5])
        except ValueError:
            raise ModelError(f"garbled reading line: {line.strip()}") from None
        if not (0 <= code_i <= 255 and 0 <= code_q <= 255 and ovf in (0, 1)):
            raise ModelError(f"reading out of range: {line.strip()}")
        if not (math.isfinite(top_i) and math.isfinite(top_q)):
            raise ModelError(f"reading {name} is not finite")
        if name in found:
            raise ModelError(f"reading {name} printed twice")
        found[name] = {"code_i": code_i, "code_q": code_q, "top_i": top_i, "top_q": top_q, "ovf": float(ovf)}
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError("missing readings: " + ", ".join(missing[:5]))
    return found


def start_model(compiled, folder, parameters, readings):
    """Write a parameter file and a readings list into folder and start vvp on them."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "parameters.txt").write_text(parameters)
    lines = [f"{name} {mode} {amplitude:.9e} {offset_hz:.9g} {phase:.6g}"
             for name, (mode, amplitude, offset_hz, phase) in readings.items()]
    (folder / "readings.txt").write_text("\n".join(lines) + "\n")
    log = open(folder / "model.log", "w")
    process = subprocess.Popen(["vvp", "-n", str(compiled), f"+model_parameters={folder / 'parameters.txt'}",
                                f"+readings={folder / 'readings.txt'}"],
                               cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    return process, log


def run_models(compiled, work, runs, workers=WORKERS, stop=None):
    """runs: name -> (parameter text, readings). Returns name -> parsed readings."""
    waiting = list(runs.items())
    running = {}
    results = {}
    started = time.monotonic()
    try:
        while waiting or running:
            if stop is not None and stop.is_set():
                raise ModelError("model runs stopped")
            while waiting and len(running) < workers:
                name, (parameters, readings) = waiting.pop(0)
                folder = Path(work) / name
                running[name] = (folder, readings, *start_model(compiled, folder, parameters, readings))
            for name, (folder, readings, process, log) in list(running.items()):
                if process.poll() is None:
                    if time.monotonic() - started > ICARUS_SECONDS:
                        raise ModelError(f"model run {name} ran past {ICARUS_SECONDS} s")
                    continue
                del running[name]
                log.close()
                text = (folder / "model.log").read_text(errors="replace")
                if process.returncode != 0:
                    last = [line for line in text.splitlines() if line.strip()][-1:] or ["no output"]
                    raise ModelError(f"model run {name} exited with {process.returncode}: {last[0]}")
                results[name] = parse_readings(text, list(readings))
            if running:
                time.sleep(0.2)
    finally:
        for folder, readings, process, log in running.values():
            if process.poll() is None:
                process.kill()
                process.wait()
            log.close()
    return results


# READINGS OF ONE LO FREQUENCY
def reading_list(mode, sweep):
    readings = {"quiet": (mode, 0.0, 0.0, 0.0),
                "on_lo": (mode, fit.amplitude(TONE_DBM), 0.0, TONE_PHASE)}
    for phase in OFF_LO_PHASES:
        readings[f"off_lo_{phase:g}"] = (mode, fit.amplitude(TONE_DBM), OFF_LO[mode], phase)
    if sweep:
        for phase in SWEEP_PHASES:
            readings[f"linear_{phase:g}"] = (mode, fit.amplitude(LINEAR_DBM), 0.0, phase)
            for power in SWEEP_DBM:
                readings[f"sweep_{phase:g}_{power:g}"] = (mode, fit.amplitude(power), 0.0, phase)
    return readings


def top_lsb(vdd, beta):
    return beta * vdd / 1024


def rejection(readings):
    """Worst rejection over the off-LO phases, from codes and from the top plates."""
    quiet, on = readings["quiet"], readings["on_lo"]
    on_top = (on["top_i"] - quiet["top_i"]) ** 2 + (on["top_q"] - quiet["top_q"]) ** 2
    worst_codes = worst_analog = math.inf
    for phase in OFF_LO_PHASES:
        off = readings[f"off_lo_{phase:g}"]
        worst_codes = min(worst_codes, figures.rejection_db(on, off, quiet))
        off_top = (off["top_i"] - quiet["top_i"]) ** 2 + (off["top_q"] - quiet["top_q"]) ** 2
        worst_analog = min(worst_analog, figures.rejection_from_power(on_top, off_top))
    return worst_codes, worst_analog


def clipped_power(reading, quiet, lsb):
    """I^2 + Q^2 of the top plates less the quiet reading, each component held to the code range (LSB^2)."""
    power = 0.0
    for path in ("i", "q"):
        # The top plates sit half an LSB above the level that the IF difference takes them to.
        level = min(FULL_SCALE, max(-FULL_SCALE, 0.5 - reading[f"top_{path}"] / lsb))
        power += (level - (0.5 - quiet[f"top_{path}"] / lsb)) ** 2
    return power


def compression_point(readings, lsb):
    """Lowest input 1 dB compression over the sweep phases (dBm) and the magnitude there (LSB)."""
    quiet = readings["quiet"]
    worst = (math.inf, math.nan)
    for phase in SWEEP_PHASES:
        gain = clipped_power(readings[f"linear_{phase:g}"], quiet, lsb)
        if gain <= 0:
            raise ModelError("the linear reading shows no signal")
        gain /= 10 ** (LINEAR_DBM / 10)
        previous = None
        for power in SWEEP_DBM:
            measured = clipped_power(readings[f"sweep_{phase:g}_{power:g}"], quiet, lsb)
            compression = 10 * math.log10(max(measured, 1e-9) / (gain * 10 ** (power / 10)))
            if compression <= -1.0:
                if previous is None:
                    point = power
                else:
                    low_power, low_compression = previous
                    point = low_power + (power - low_power) * (-1.0 - low_compression) / (compression - low_compression)
                magnitude = math.sqrt(gain * 10 ** (point / 10) * 10 ** (-0.1))
                if point < worst[0]:
                    worst = (point, magnitude)
                break
            previous = (power, compression)
        else:
            raise ModelError(f"no 1 dB compression up to {SWEEP_DBM[-1]:g} dBm at {phase:g} degrees")
    return worst


def dynamic_range(readings, lsb, noise_lsb2):
    """Input 1 dB compression less the input at which the tone's power equals the noise floor."""
    quiet = readings["quiet"]
    gains = [clipped_power(readings[f"linear_{phase:g}"], quiet, lsb) / 10 ** (LINEAR_DBM / 10)
             for phase in SWEEP_PHASES]
    gain = sum(gains) / len(gains)
    floor = noise_lsb2["i"] + noise_lsb2["q"] + 2 / 12
    noise_dbm = 10 * math.log10(floor / gain)
    point, _ = compression_point(readings, lsb)
    return point - noise_dbm, point, noise_dbm


def on_lo_magnitude(readings):
    quiet, on = readings["quiet"], readings["on_lo"]
    return math.hypot(on["top_i"] - quiet["top_i"], on["top_q"] - quiet["top_q"])


# FIT AND MODEL OF ONE CORNER OR SAMPLE
def corner_parameters(block, vdd, frequency, modes_segments):
    array, detector = block["array"], block["detector"]
    comparator = (block["comparator"]["vos_i"] * 1e-3, block["comparator"]["vos_q"] * 1e-3)
    modes = {}
    for mode, segments in modes_segments.items():
        conversion = block[f"conversion_{fit.MODES[mode]}_{round(frequency / 1e6)}mhz"]
        reference = block[f"conversion_{fit.MODES[mode]}_{round(LO_FREQUENCY / 1e6)}mhz"]
        leak = fit.leak_conductance(reference, block[f"leak_{fit.MODES[mode]}"], IF_DIFFERENCE)
        modes[mode] = fit.mode_parameters(block[f"codes_{fit.MODES[mode]}"], conversion, segments,
                                          frequency, TONE_PHASE, leak)
    return fit.parameter_text(frequency, vdd, array, detector, comparator, modes)


def reading_blocks(root, header, netlist, vdd, work, say, segments, stop=None):
    """Block runs for the model at the reading's LO and mode: operating point, comparators, conversion."""
    block, drop = operating_point(root, header, netlist, vdd, work, say, stop)
    if_level = vdd - drop / 2
    common = offset.top_plate_common(drop, vdd)
    text = (root / offset.COMPARATOR_DECK).read_text()
    jobs = [Job("comparator", offset.comparator_deck(text, header, netlist, common), ["vos_i", "vos_q"]),
            conversion_job(root, header, netlist, 0, LO_FREQUENCY, segments, if_level),
            conversion_job(root, header, netlist, 0, LO_FREQUENCY, SEGMENTS_LEAK, if_level, IF_DIFFERENCE)]
    return block, drop, if_level, jobs


def agreement_readings(root, header, netlist, vdd, work, say, stop=None):
    """The model's quiet and on-LO readings at the reading's LO, mode, tone and RF phase."""
    block, drop, if_level, jobs = reading_blocks(root, header, netlist, vdd, work, say, SEGMENTS_SAMPLE, stop)
    block.update(run_jobs(jobs, work, say=say, stop=stop))
    compiled = compile_model(root, work)
    parameters = corner_parameters(block, vdd, LO_FREQUENCY, {0: SEGMENTS_SAMPLE})
    readings = {"quiet": (0, 0.0, 0.0, 0.0), "on_lo": (0, fit.amplitude(TONE_DBM), 0.0, TONE_PHASE)}
    return run_models(compiled, work, {"model_500mhz_500k": (parameters, readings)}, stop=stop)["model_500mhz_500k"]


def run(root, header, netlist, vdd, work, sample, say):
    """Block runs, fit and model readings; returns the figures as (name, value, format) rows."""
    block, drop, if_level, jobs = reading_blocks(root, header, netlist, vdd, work, say,
                                                 SEGMENTS_SAMPLE if sample else SEGMENTS_READING)

    # BLOCK RUNS
    if not sample:
        jobs.append(codes_job(root, header, netlist, 1, if_level))
        jobs.append(conversion_job(root, header, netlist, 1, LO_FREQUENCY, SEGMENTS_LEAK, if_level, IF_DIFFERENCE))
        jobs.append(Job("noise_250k", block_deck(root, header, netlist, "IF noise", "model_noise.sp",
                                                 {"fw_sel": 1, "if_level": f"{if_level:.4f}"}),
                        noise_results(), {"fw_sel": 1, "if_level": f"{if_level:.4f}"}))
        for frequency in reversed(fit.BAND):
            jobs.append(conversion_job(root, header, netlist, 1, frequency, SEGMENTS_BAND, if_level,
                                       step_points=STEP_POINTS_BAND))
    block.update(run_jobs(jobs, work, say=say))

    # MODEL READINGS
    compiled = compile_model(root, work)
    lsb = top_lsb(vdd, block["array"]["top_transfer"])
    runs = {}
    reading_modes = {0: SEGMENTS_SAMPLE if sample else SEGMENTS_READING}
    if not sample:
        reading_modes[1] = SEGMENTS_BAND
    parameters = corner_parameters(block, vdd, LO_FREQUENCY, reading_modes)
    runs["model_500mhz_500k"] = (parameters, reading_list(0, sweep=not sample))
    if not sample:
        for frequency in fit.BAND:
            modes = {1: SEGMENTS_BAND}
            if frequency == LO_FREQUENCY:
                modes[0] = SEGMENTS_READING
            runs[f"model_{round(frequency / 1e6)}mhz_250k"] = (
                corner_parameters(block, vdd, frequency, modes), reading_list(1, sweep=True))
    readings = run_models(compiled, work, runs)

    # FIGURES
    rows = []
    reading = readings["model_500mhz_500k"]
    reject_codes, reject_analog = rejection(reading)
    rows += [("reject_db", reject_codes, "{:.2f}"), ("reject_analog_db", reject_analog, "{:.2f}")]
    quiet = reading["quiet"]
    rows += [("code_i_quiet", quiet["code_i"], "{:d}"), ("code_q_quiet", quiet["code_q"], "{:d}"),
             ("code_i_on_lo", reading["on_lo"]["code_i"], "{:d}"),
             ("code_q_on_lo", reading["on_lo"]["code_q"], "{:d}"),
             ("comparator_i_mv", block["comparator"]["vos_i"], "{:.3f}"),
             ("comparator_q_mv", block["comparator"]["vos_q"], "{:.3f}"),
             ("side_cap_pf", block["array"]["side_cap"] * 1e12, "{:.3f}"),
             ("top_transfer", block["array"]["top_transfer"], "{:.4f}"),
             ("if_drop_v", drop, "{:.4f}"),
             ("sat_threshold_v", block["detector"]["sat_threshold"], "{:.4f}")]
    if sample:
        return rows

    point, magnitude = compression_point(reading, lsb)
    rows += [("p1db_dbm_500mhz_500k", point, "{:.2f}"), ("p1db_magnitude_lsb", magnitude, "{:.1f}")]
    spectra = fit.noise_spectra(block["noise_250k"])
    ranges, points, worst_reject, worst_analog = [], [], math.inf, math.inf
    magnitudes = {}
    for frequency in fit.BAND:
        band = readings[f"model_{round(frequency / 1e6)}mhz_250k"]
        noise = fit.window_noise_lsb2(spectra, frequency, 1, block["array"]["side_cap"], vdd)
        value, compression, noise_dbm = dynamic_range(band, lsb, noise)
        ranges.append(value)
        points.append(compression)
        codes_db, analog_db = rejection(band)
        worst_reject = min(worst_reject, codes_db)
        worst_analog = min(worst_analog, analog_db)
        magnitudes[frequency] = on_lo_magnitude(band)
        name = f"{round(frequency / 1e6)}mhz"
        rows += [(f"dr_db_{name}", value, "{:.2f}"), (f"p1db_dbm_{name}", compression, "{:.2f}"),
                 (f"noise_floor_dbm_{name}", noise_dbm, "{:.2f}"),
                 (f"noise_lsb_{name}", math.sqrt(noise["i"] + noise["q"]), "{:.4f}")]
    rows += [
        ("dr_db", sum(ranges) / len(ranges), "{:.2f}"),
        ("p1db_dbm", min(points), "{:.2f}"),
        ("reject_band_db", worst_reject, "{:.2f}"),
        ("reject_band_analog_db", worst_analog, "{:.2f}"),
        ("gain_100mhz_db", 20 * math.log10(magnitudes[fit.BAND[0]] / magnitudes[LO_FREQUENCY]), "{:.2f}"),
        ("gain_1ghz_db", 20 * math.log10(magnitudes[fit.BAND[-1]] / magnitudes[LO_FREQUENCY]), "{:.2f}"),
    ]
    return rows


def main():
    root = Path.cwd()
    try:
        environment = ngspice.bench_environment("SIGNOFF_VDD")
    except ngspice.SimulationError as error:
        print(f"model: {error}", file=sys.stderr)
        return 2
    header, netlist, work = (environment[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    vdd = float(environment["SIGNOFF_VDD"])
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    say = sense.speaker()
    say(f"model: run folder {Path(work).resolve()}")
    try:
        rows = run(root, header, netlist, vdd, work, sample, say)
    except (ngspice.SimulationError, fit.FitError, ModelError, ValueError, OSError,
            subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    if not sample:
        say("model: the noise floor of dr_db is an estimate from .noise of the first stage and mirrors at "
            "codes 0 and 31, chopped by the square LO and integrated over the window, with the quantization "
            "of both codes")
    for name, value, form in rows:
        print(f"{name} = {form.format(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

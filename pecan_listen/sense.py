import math
import re
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path

from . import figures, ngspice

CLOCK_PERIOD = 31.25e-9
READING_CLOCKS = 79
LO_FREQUENCY = 500e6
WINDOW_FREQUENCY = 500e3
TONE_DBM = -10.0
TONE_PHASE = 98.0  # degrees, centres the on-LO vector over the corners
RIPPLE_VPP = 0.020

BITS = [f"code_i{bit}" for bit in range(7, -1, -1)] + [f"code_q{bit}" for bit in range(7, -1, -1)]
TOPS = ["top_ip", "top_in", "top_qp", "top_qn"]
RESULTS = BITS + ["valid_time", "ovf", "energy"] + TOPS

# WATCH
POLL_SECONDS = 2
PROGRESS_SECONDS = 60
ECHO_SECONDS = 300  # the echo comes within half a minute
ECHO_TOLERANCE = 1e-6
ECHO_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)$")

# LO AT THE TOP OF THE BAND
# The LO buffers draw only while INT is high, 64.5 of the 79 clocks of a reading (the
# controller holds INT half a clock past the window). Power at 1 GHz is the 500 MHz reading's
# plus the increase of both mixers' buffers in their own short runs at this corner.
TOP_LO_FREQUENCY = 1e9
INT_CLOCKS = 64.5
BUFFER_RUNS = {"lo_buffer_500mhz": LO_FREQUENCY, "lo_buffer_1ghz": TOP_LO_FREQUENCY}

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


def echoed_parameters(text):
    """The values printed between the deck's parameter markers, or None until the end marker."""
    lines = [line.strip() for line in text.splitlines()]
    if "parameters begin" not in lines:
        return None
    begin = lines.index("parameters begin")
    if "parameters end" not in lines[begin:]:
        return None
    echoed = {}
    for line in lines[begin + 1:lines.index("parameters end", begin)]:
        match = ECHO_LINE.match(line)
        if not match:
            raise ngspice.SimulationError(f"unreadable line in the parameter echo: {line}")
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise ngspice.SimulationError(f"garbled parameter echo: {line}") from None
        if not math.isfinite(number):
            raise ngspice.SimulationError(f"parameter {name} was taken as {value}")
        if name in echoed:
            raise ngspice.SimulationError(f"parameter {name} echoed twice")
        echoed[name] = number
    return echoed


def check_parameters(text, asked):
    """Compare the echo of a reading log with the parameters asked for, and return the echo."""
    echoed = echoed_parameters(text)
    if echoed is None:
        raise ngspice.SimulationError("no parameter echo")
    for name, value in asked.items():
        try:
            wanted = float(value)
        except (TypeError, ValueError):
            raise ngspice.SimulationError(f"parameter {name} was asked as {value!r}, not a number") from None
        if name not in echoed:
            raise ngspice.SimulationError(f"parameter {name} is not echoed")
        taken = echoed[name]
        if abs(taken - wanted) > ECHO_TOLERANCE * max(abs(wanted), abs(taken)):
            raise ngspice.SimulationError(f"parameter {name} was asked as {value} and ngspice took {taken:.10g}")
    if "stop_time" not in echoed:
        raise ngspice.SimulationError("stop_time is not echoed")
    return echoed


def buffer_deck(root, header, netlist, frequency):
    return "\n".join([
        f"LO buffer supply at {frequency / 1e6:g} MHz",
        f".include {header}",
        f".include {netlist}",
        f".param lo_frequency={frequency:.9g}",
        f".include {root}/benches/lo_buffer_power.sp",
        ".end",
        "",
    ])


def top_lo_power_uw(power_uw, buffer_uw):
    """Reading power with the LO at the top of the band, from the buffers' increase."""
    increase = buffer_uw["lo_buffer_1ghz"] - buffer_uw["lo_buffer_500mhz"]
    return power_uw + increase * INT_CLOCKS / READING_CLOCKS


class Stopped(Exception):
    pass


def stopped_by_signal(number, frame):
    raise Stopped(f"stopped by signal {number}")


class Reading:
    def __init__(self, name, folder, asked, process, log):
        self.name = name
        self.folder = Path(folder)
        self.asked = asked
        self.process = process
        self.log = log
        self.stop_time = None
        self.values = None

    @property
    def log_path(self):
        return self.folder / "reading.log"

    def check(self, ended, elapsed):
        """Check the parameter echo once it is complete or can no longer come, else return False."""
        text = self.log_path.read_text(errors="replace")
        try:
            if (echoed_parameters(text) is None and not ended and elapsed < ECHO_SECONDS
                    and ngspice.simulated_time(self.log_path) is None):
                return False
            self.stop_time = check_parameters(text, self.asked)["stop_time"]
        except ngspice.SimulationError as error:
            raise ngspice.SimulationError(f"{error}, {ngspice.quote_log(text, self.log_path)}") from None
        return True

    def progress(self):
        if self.values is not None:
            return f"{self.name} done"
        simulated = ngspice.simulated_time(self.log_path)
        if simulated is None or self.stop_time is None:
            return f"{self.name} starting"
        return f"{self.name} {simulated * 1e6:.3f}/{self.stop_time * 1e6:.3f} us"


def watch(readings, vddd, say, poll_seconds=POLL_SECONDS, label="sense"):
    """Follow the readings to their end. The first failure raises, naming its reading."""
    started = time.monotonic()
    next_report = started + PROGRESS_SECONDS
    unchecked = set(readings)
    running = list(readings.values())
    while running:
        for reading in running:
            ended = reading.process.poll() is not None
            try:
                if reading.name in unchecked and reading.check(ended, time.monotonic() - started):
                    unchecked.discard(reading.name)
                    if not unchecked:
                        say(f"{label}: every reading took its parameters as asked")
                if ended:
                    raw = ngspice.finish(reading.process, reading.log, reading.folder, RESULTS)
                    reading.values = reading_values(raw, vddd)
            except (ngspice.SimulationError, ValueError) as error:
                raise ngspice.SimulationError(f"reading {reading.name} failed: {error}") from None
        running = [reading for reading in running if reading.values is None]

        now = time.monotonic()
        if running and now >= next_report:
            minutes = round((now - started) / 60)
            say(f"{label} {minutes} min: " + ", ".join(reading.progress() for reading in readings.values()))
            next_report += PROGRESS_SECONDS
        if running:
            time.sleep(poll_seconds)
    return {name: reading.values for name, reading in readings.items()}


def stop(readings):
    for reading in readings.values():
        if reading.process.poll() is None:
            reading.process.terminate()
    for reading in readings.values():
        try:
            reading.process.wait(timeout=5)
        except subprocess.TimeoutExpired:
            reading.process.kill()
            reading.process.wait()
        reading.log.close()


def stop_buffers(buffers):
    for folder, process, log in buffers.values():
        if process.poll() is None:
            process.kill()
            process.wait()
        log.close()


def speaker():
    """Print to stderr, and to the terminal when stderr goes elsewhere."""
    # signoff keeps a command bench's output in command.log until the bench ends, so
    # progress also goes to the terminal that started the run, when there is one.
    terminal = None
    if not sys.stderr.isatty():
        try:
            terminal = open("/dev/tty", "w")
        except OSError:
            terminal = None

    def say(line):
        print(line, file=sys.stderr, flush=True)
        if terminal is not None:
            try:
                terminal.write(line + "\n")
                terminal.flush()
            except OSError:
                pass
    return say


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


class ModelRun(threading.Thread):
    """The model's readings at this corner, from its own block runs, beside the transistor readings."""

    def __init__(self, root, header, netlist, vdd, work, say):
        super().__init__(daemon=True)
        self.arguments = (root, header, netlist, vdd, work, say)
        self.stop = threading.Event()
        self.readings = None
        self.failure = None

    def run(self):
        from . import fit, model
        try:
            self.readings = model.agreement_readings(*self.arguments, stop=self.stop)
        except (ngspice.SimulationError, fit.FitError, model.ModelError, ValueError, OSError,
                subprocess.TimeoutExpired) as error:
            self.failure = str(error)
        except Exception as error:  # a fault in the fit must still stop the bench with a message
            self.failure = f"{type(error).__name__}: {error}"


def agreement(model_readings, values):
    """Model against transistors on the on-LO I^2 + Q^2, from the top plates and from the codes, in dB."""
    quiet, on_lo = values["quiet"], values["on_lo"]
    model_quiet, model_on = model_readings["quiet"], model_readings["on_lo"]
    transistor_top = (on_lo["top_i"] - quiet["top_i"]) ** 2 + (on_lo["top_q"] - quiet["top_q"]) ** 2
    model_top = (model_on["top_i"] - model_quiet["top_i"]) ** 2 + (model_on["top_q"] - model_quiet["top_q"]) ** 2
    transistor_codes = (on_lo["code_i"] - quiet["code_i"]) ** 2 + (on_lo["code_q"] - quiet["code_q"]) ** 2
    model_codes = (model_on["code_i"] - model_quiet["code_i"]) ** 2 + (model_on["code_q"] - model_quiet["code_q"]) ** 2
    if min(transistor_top, model_top, transistor_codes, model_codes) <= 0:
        raise ValueError("an on-LO reading shows no tone, so agreement has no meaning")
    return 10 * math.log10(model_top / transistor_top), 10 * math.log10(model_codes / transistor_codes)


def report(values, buffer_uw, model_readings):
    quiet, on_lo, off_lo, ripple = (values[name] for name in ("quiet", "on_lo", "off_lo", "ripple"))
    period = READING_CLOCKS * CLOCK_PERIOD
    on_top = ((on_lo["top_i"] - quiet["top_i"]) ** 2 + (on_lo["top_q"] - quiet["top_q"]) ** 2)
    off_top = ((off_lo["top_i"] - quiet["top_i"]) ** 2 + (off_lo["top_q"] - quiet["top_q"]) ** 2)
    power_uw = figures.mean_power_uw(on_lo["energy"], 0.0, period)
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
        f"power_uw = {power_uw:.1f}",
        f"lo_buffer_uw_500mhz = {buffer_uw['lo_buffer_500mhz']:.1f}",
        f"lo_buffer_uw_1ghz = {buffer_uw['lo_buffer_1ghz']:.1f}",
        f"power_1ghz_uw = {top_lo_power_uw(power_uw, buffer_uw):.1f}",
        f"iq_ratio = {figures.iq_ratio(on_lo, quiet):.3f}",
        f"iq_gain_ratio = {figures.iq_gain_ratio(on_lo, values['on_lo_turned'], quiet):.3f}",
    ]
    top_db, code_db = agreement(model_readings, values)
    lines += [
        f"code_i_model_on_lo = {model_readings['on_lo']['code_i']}",
        f"code_q_model_on_lo = {model_readings['on_lo']['code_q']}",
        f"model_minus_transistor_db = {top_db:.3f}",
        f"agree_db = {abs(top_db):.3f}",
        f"agree_code_db = {abs(code_db):.3f}",
    ]
    return lines


def main():
    root = Path.cwd()
    try:
        environment = ngspice.bench_environment("SIGNOFF_VDDD", "SIGNOFF_VDD")
    except ngspice.SimulationError as error:
        print(f"sense: {error}", file=sys.stderr)
        return 2
    header, netlist, work = (environment[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    vddd = float(environment["SIGNOFF_VDDD"])
    vdd = float(environment["SIGNOFF_VDD"])
    if not (root / "build/rtl/sensor_ctrl.vvp").is_file():
        print("sense: build/rtl/sensor_ctrl.vvp is missing; run make rtl", file=sys.stderr)
        return 2
    say = speaker()
    say(f"sense: run folder {Path(work).resolve()} (ngspice logs in NAME/reading.log)")

    # A time-out of signoff ends the driver with SIGTERM, and every ngspice must go with it.
    signal.signal(signal.SIGTERM, stopped_by_signal)
    readings = {}
    buffers = {}
    buffer_uw = {}
    failure = None
    model_run = ModelRun(root, header, netlist, vdd, Path(work) / "model", say)
    try:
        model_run.start()
        for name, frequency in BUFFER_RUNS.items():
            folder = Path(work) / name
            buffers[name] = (folder, *ngspice.start(buffer_deck(root, header, netlist, frequency), folder))
        for name, (tone, ripple, turn) in READINGS.items():
            folder = Path(work) / name
            asked = parameters(tone, ripple, turn)
            readings[name] = Reading(name, folder, asked,
                                     *ngspice.start(deck(root, header, netlist, name, asked), folder))
        values = watch(readings, vddd, say)
        for name, (folder, process, log) in buffers.items():
            try:
                buffer_uw[name] = ngspice.finish(process, log, folder, ["lo_power_uw"])["lo_power_uw"]
            except ngspice.SimulationError as error:
                raise ngspice.SimulationError(f"{name} failed: {error}") from None
        model_run.join()
        if model_run.failure:
            raise ngspice.SimulationError(f"model: {model_run.failure}")
    except (ngspice.SimulationError, Stopped, OSError) as error:
        failure = str(error)
    except KeyboardInterrupt:
        failure = "stopped by an interrupt"
    finally:
        signal.signal(signal.SIGTERM, signal.SIG_IGN)
        model_run.stop.set()
        stop(readings)
        stop_buffers(buffers)
        if model_run.is_alive():
            model_run.join()
    if failure:
        say(f"sense: {failure}; every reading was stopped")
        return 1
    try:
        lines = report(values, buffer_uw, model_run.readings)
    except ValueError as error:
        print(f"sense: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())

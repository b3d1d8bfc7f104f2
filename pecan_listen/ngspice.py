import os
import re
import subprocess
from pathlib import Path

OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# A result line written by the decks: "result NAME = VALUE"
RESULT_LINE = re.compile(r"^result\s+(\w+)\s*=\s*(\S+)\s*$")

FAILURE_MARKERS = ("Error:", "Timestep too small", "doAnalyses: TRAN")
ERROR_WORD = re.compile(r"[Ee]rror")

# Batch progress, one "Reference value : TIME" after another, separated by carriage returns
PROGRESS = re.compile(rb"Reference value\s*:\s*([-+0-9.eE]+)[\r\n]")


class SimulationError(RuntimeError):
    pass


def bench_environment(*extra):
    """The paths and corner values that signoff gives a command bench; every one must be set."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") + extra
    values = {name: os.environ.get(name) for name in names}
    missing = [name for name, value in values.items() if not value]
    if missing:
        raise SimulationError("not set: " + ", ".join(missing))
    return values


def write_spiceinit(folder):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SimulationError("PDK_ROOT is not set")
    osdi_dir = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in OSDI_MODELS:
        path = osdi_dir / name
        if not path.is_file():
            raise SimulationError(f"missing OSDI model {path}")
        lines.append(f"osdi '{path}'")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def parse_results(text, names):
    """Return the named results of a deck's log; every name must appear once as a number."""
    found = {}
    for line in text.splitlines():
        match = RESULT_LINE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise SimulationError(f"garbled result {name} = {value}") from None
        if number != number:
            raise SimulationError(f"result {name} is not a number")
        if name in found:
            raise SimulationError(f"result {name} printed twice")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError("missing results: " + ", ".join(missing))
    return found


def start(deck_text, folder):
    """Write a deck into its own folder and start one single-thread ngspice on it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck = folder / "reading.sp"
    deck.write_text(deck_text)
    log = open(folder / "reading.log", "w")
    # ngspice holds its standard output in a block buffer when it writes to a file, so
    # echoed lines would show only after the operating point. stdbuf makes it line-buffered.
    process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=folder,
                               stdout=log, stderr=subprocess.STDOUT)
    return process, log


def first_error(text):
    """The first line that names an error or carries a failure marker, or None."""
    for line in text.splitlines():
        if ERROR_WORD.search(line) or any(marker in line for marker in FAILURE_MARKERS):
            return line.strip()
    return None


def quote_log(text, path):
    line = first_error(text)
    if line is None:
        return f"no error line in {path}"
    return f"first error in {path}: {line}"


def simulated_time(path, tail=4096):
    """The last simulated time that a batch log reports, or None before the transient."""
    with open(path, "rb") as log:
        log.seek(0, os.SEEK_END)
        log.seek(max(0, log.tell() - tail))
        data = log.read()
    times = PROGRESS.findall(data)
    return float(times[-1]) if times else None


def finish(process, log, folder, names):
    code = process.wait()
    log.close()
    path = Path(folder) / "reading.log"
    text = path.read_text(errors="replace")
    if code != 0:
        raise SimulationError(f"ngspice exited with {code}, {quote_log(text, path)}")
    for marker in FAILURE_MARKERS:
        if marker in text:
            raise SimulationError(f"ngspice reported '{marker}', {quote_log(text, path)}")
    try:
        return parse_results(text, names)
    except SimulationError as error:
        raise SimulationError(f"{error}, {quote_log(text, path)}") from None

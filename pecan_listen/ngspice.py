import os
import re
import subprocess
from pathlib import Path

OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# A result line written by the decks: "result NAME = VALUE"
RESULT_LINE = re.compile(r"^result\s+(\w+)\s*=\s*(\S+)\s*$")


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
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder,
                               stdout=log, stderr=subprocess.STDOUT)
    return process, log


def finish(process, log, folder, names):
    code = process.wait()
    log.close()
    text = (Path(folder) / "reading.log").read_text(errors="replace")
    if code != 0:
        raise SimulationError(f"ngspice exited with {code} in {folder}")
    for marker in ("Error:", "Timestep too small", "doAnalyses: TRAN"):
        if marker in text:
            raise SimulationError(f"ngspice reported '{marker}' in {folder}")
    return parse_results(text, names)

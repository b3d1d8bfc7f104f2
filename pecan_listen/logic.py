import os
import re
import subprocess
import sys
from pathlib import Path

RTL = ["rtl/sensor_ctrl.sv"]

# Testbench under benches/ and the counts it prints, in the order printed here
BENCHES = {
    "controller_reset_tb": ["unknown_outputs", "reset_failures", "reset_cycles_checked", "reset_bits_checked"],
    "controller_overload_tb": ["overload_failures", "overload_checks", "reading_clocks_500k", "reading_clocks_250k"],
    "controller_model_tb": ["failures", "checks", "model_readings"],
}

# Benches that run the controller around the real-number model, with the parameter file each reads
MODEL_SOURCES = ["model/sensor_core_model.sv"]
MODEL_PARAMETERS = {
    "controller_model_tb": "tests/cases/model_parameters_typical.txt",
}

COMPILE_SECONDS = 120
RUN_SECONDS = 900

COUNT_LINE = re.compile(r"^(\w+) = (.*)$")


class LogicError(RuntimeError):
    pass


def parse_counts(text, names):
    """Return the named counts of a testbench log; each must appear once as a whole number."""
    found = {}
    for line in text.splitlines():
        match = COUNT_LINE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if not re.fullmatch(r"\d+", value.strip()):
            raise LogicError(f"garbled count {name} = {value}")
        if name in found:
            raise LogicError(f"count {name} printed twice")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise LogicError("missing counts: " + ", ".join(missing))
    return found


def run(command, folder, log, seconds):
    try:
        result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, errors="replace", timeout=seconds)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{command[0]} ran past {seconds} s (log {log})") from None
    except OSError as error:
        raise LogicError(f"{command[0]}: {error}") from None
    log.write_text(result.stdout)
    return result


def plusargs(root, name):
    """Return the vvp plusargs of one testbench, which name the parameter file of a model bench."""
    if name not in MODEL_PARAMETERS:
        return []
    parameters = Path(root).resolve() / MODEL_PARAMETERS[name]
    if not parameters.is_file():
        raise LogicError(f"{name}: parameter file {parameters} is missing")
    return [f"+model_parameters={parameters}"]


def run_bench(root, work, name):
    """Compile one testbench with the controller in Icarus, run it and return its counts."""
    root = Path(root).resolve()
    arguments = plusargs(root, name)
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    paths = RTL + (MODEL_SOURCES if name in MODEL_PARAMETERS else [])
    sources = [str(root / "benches" / f"{name}.sv")] + [str(root / path) for path in paths]
    compiled = work / f"{name}.vvp"
    compiled.unlink(missing_ok=True)

    # The controller takes the timescale of the testbench.
    result = run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", str(root / "benches"),
                  "-I", str(root / "model"), "-s", name, "-o", str(compiled)] + sources,
                 work, work / f"{name}.compile.log", COMPILE_SECONDS)
    if result.returncode != 0 or not compiled.is_file():
        first = next((line for line in result.stdout.splitlines() if "error" in line.lower()), "no message")
        raise LogicError(f"{name} does not compile: {first}")

    log = work / f"{name}.log"
    result = run(["vvp", "-n", str(compiled)] + arguments, work, log, RUN_SECONDS)
    if result.returncode != 0:
        raise LogicError(f"vvp {name} exited with {result.returncode} (log {log})")
    failed = [line for line in result.stdout.splitlines() if line.startswith("FAIL")]
    for line in failed[:20]:
        print(f"{name}: {line}", file=sys.stderr)
    return parse_counts(result.stdout, BENCHES[name])


def main():
    root = Path.cwd()
    work = os.environ.get("SIGNOFF_DIR")
    if not work:
        print("logic: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    counts = {}
    try:
        for name in BENCHES:
            counts.update(run_bench(root, work, name))
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for names in BENCHES.values():
        for name in names:
            print(f"{name} = {counts[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

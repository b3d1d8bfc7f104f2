import signal
import sys
from pathlib import Path

from . import figures, ngspice, sense


def report(values, vdd):
    """Code distances of a no-input reading, and its top-plate differences before the first decision."""
    lsb = vdd / 1024
    distances = {path: figures.code_distance(values[f"code_{path}"]) for path in ("i", "q")}
    return [
        f"code_i = {values['code_i']}",
        f"code_q = {values['code_q']}",
        f"distance_i_lsb = {distances['i']:.1f}",
        f"distance_q_lsb = {distances['q']:.1f}",
        f"top_i_lsb = {values['top_i'] / lsb:.3f}",
        f"top_q_lsb = {values['top_q'] / lsb:.3f}",
        f"ovf = {values['ovf']:.0f}",
        f"offset_lsb = {max(distances.values()):.1f}",
    ]


def main():
    root = Path.cwd()
    try:
        environment = ngspice.bench_environment("SIGNOFF_VDD", "SIGNOFF_VDDD")
    except ngspice.SimulationError as error:
        print(f"quiet: {error}", file=sys.stderr)
        return 2
    header, netlist, work = (environment[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    vdd = float(environment["SIGNOFF_VDD"])
    vddd = float(environment["SIGNOFF_VDDD"])
    if not (root / "build/rtl/sensor_ctrl.vvp").is_file():
        print("quiet: build/rtl/sensor_ctrl.vvp is missing; run make rtl", file=sys.stderr)
        return 2
    say = sense.speaker()

    # A time-out of signoff ends the driver with SIGTERM, and ngspice must go with it.
    signal.signal(signal.SIGTERM, sense.stopped_by_signal)
    readings = {}
    failure = None
    try:
        folder = Path(work) / "quiet"
        asked = sense.parameters(None, False)
        readings["quiet"] = sense.Reading("quiet", folder, asked,
                                          *ngspice.start(sense.deck(root, header, netlist, "quiet", asked), folder))
        values = sense.watch(readings, vddd, say, label="quiet")["quiet"]
    except (ngspice.SimulationError, sense.Stopped, OSError) as error:
        failure = str(error)
    except KeyboardInterrupt:
        failure = "stopped by an interrupt"
    finally:
        signal.signal(signal.SIGTERM, signal.SIG_IGN)
        sense.stop(readings)
    if failure:
        say(f"quiet: {failure}")
        return 1
    for line in report(values, vdd):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())

import sys
from pathlib import Path

from . import ngspice, offset


def main():
    root = Path.cwd()
    try:
        environment = ngspice.bench_environment("SIGNOFF_VDD")
        header, netlist, work = (environment[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        vdd = float(environment["SIGNOFF_VDD"])

        # TOP-PLATE COMMON MODE AT THIS CORNER
        folder = Path(work) / "window"
        process, log = ngspice.start(offset.window_deck(root, header, netlist, "500k"), folder)
        raw = ngspice.finish(process, log, folder, offset.WINDOW_RESULTS)
        conditions = offset.window_conditions(raw, vdd, offset.MODES["500k"][1])
        common = offset.top_plate_common(conditions["drop"], vdd)

        # RAMP
        folder = Path(work) / "ramp"
        text = (root / offset.COMPARATOR_DECK).read_text()
        process, log = ngspice.start(offset.comparator_deck(text, header, netlist, common), folder)
        result = ngspice.finish(process, log, folder, ["vos_i", "vos_q"])
    except (ngspice.SimulationError, OSError) as error:
        print(f"comparator_offset: {error}", file=sys.stderr)
        return 1
    print(f"if_drop_v = {conditions['drop']:.4f}")
    print(f"ramp_common_v = {common:.4f}")
    # The row reads vos_mv over both comparators, printed once for each.
    print(f"vos_i_mv = {result['vos_i']:.3f}")
    print(f"vos_q_mv = {result['vos_q']:.3f}")
    print(f"vos_mv = {result['vos_i']:.3f}")
    print(f"vos_mv = {result['vos_q']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import sys
from pathlib import Path

from . import ngspice, offset

DECK = Path("benches/comparator_offset.sp")


def ramp_deck(text, header, netlist, common):
    """The comparator offset deck with the kit, the cells and the corner's ramp common mode."""
    title, _, body = text.partition("\n")
    if not title.strip() or "{ramp_common}" not in body:
        raise ngspice.SimulationError(f"{DECK} has no title line or no ramp_common")
    return "\n".join([title, f".include {header}", f".include {netlist}",
                      f".param ramp_common={common:.4f}", body])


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
        process, log = ngspice.start(ramp_deck((root / DECK).read_text(), header, netlist, common), folder)
        result = ngspice.finish(process, log, folder, ["vos_mv"])
    except (ngspice.SimulationError, OSError) as error:
        print(f"comparator_offset: {error}", file=sys.stderr)
        return 1
    print(f"if_drop_v = {conditions['drop']:.4f}")
    print(f"ramp_common_v = {common:.4f}")
    print(f"vos_mv = {result['vos_mv']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

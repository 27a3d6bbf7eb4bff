import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from nipla import phases, spice
from nipla.char import measure
from nipla.study import record as study_record

ROOT = Path(__file__).resolve().parents[2]
COMMAND = "python -m nipla.study.phases"
EXTRACTED = ROOT / "build" / "extracted"
FED = ("nipla", "cells", "benches", "doc/pulse_budget.json")
CROSS_CORNER = "typ_1p20V_25C"
CROSS_STEP = 0.02         # ns; the schematic's op point is not found reliably, so the check uses the stops run
FIGURES = ("width_ps", "width_margin_ps", "least_write_ps", "gap_ps", "wrap_ps", "loop_ps", "gap_margin_ps",
           "peak_share", "sequence_errors", "overlaps", "startup_pulses", "stop_errors", "latency_ps", "widest_ps",
           "width1_ps", "width2_ps", "width3_ps", "width4_ps", "gap12_ps", "gap23_ps", "gap34_ps", "pin_ff",
           "fast_overlaps", "sequence_ps", "fmax_mhz", "above_overlaps", "above_waits")


class StudyError(Exception):
    pass


def corner_run(corner, netlist, load_netlist, folder, real):
    vdd = spice.CORNERS[corner][1]
    include = spice.header(corner).rstrip()
    figures, _, _ = phases.run(corner, include, netlist, vdd, Path(folder) / corner, load_netlist, real=real)
    return figures


def cross_check(corner, netlists, folder):
    """Gaps and widths of the first sequence of the stops run on each netlist, which starts from power-up
    and so needs no op point of the cell."""
    vdd = spice.CORNERS[corner][1]
    include = spice.header(corner).rstrip()
    pin_ff = phases.pin_capacitance(corner)
    found = {}
    for name, netlist in netlists.items():
        edges = phases.stop_edges()
        time, lines = phases.simulate(include, netlist, phases.LOAD_NETLIST, vdd, edges, Path(folder) / name,
                                      pin_ff, step=CROSS_STEP)
        groups, errors = phases.sequences(phases.pulses(time, lines, vdd), edges)
        if errors:
            raise StudyError(f"{name}: {errors} pulses out of place")
        inner, _ = phases.gaps(groups[0])
        found[name] = {"gaps_ps": inner, "widths_ps": [1e3 * (pulse.fall - pulse.rise) for pulse in groups[0]]}
    return found


def read_record(path):
    record, fields = study_record.load(path, COMMAND, StudyError)
    corners = fields.field(record, "corners", "corners")
    for corner in spice.CORNERS:
        fields.numbers(corners, corner, FIGURES, f"corners {corner}")
    fields.field(record, "netlists", "netlists")
    return record


def write_record(path, command, commit, uncommitted, corners, netlists):
    record = {
        "generated": f"by {COMMAND}; do not edit",
        "command": command,
        "commit": commit,
        "uncommitted": uncommitted,
        "netlists": {name: {"path": str(Path(file).resolve().relative_to(ROOT)), "sha256": study_record.digest(file)}
                     for name, file in netlists.items()},
        "corners": corners,
    }
    return study_record.save(path, record, read_record)


def table(corners):
    rows = [("width at the far latch, least (ps)", "width_ps"), ("least write pulse of tplat_1 (ps)", "least_write_ps"),
            ("width margin (ps)", "width_margin_ps"), ("inner gap, least (ps)", "gap_ps"),
            ("wrap at 500 MHz (ps)", "wrap_ps"), ("t_CQ + t_hold (ps)", "loop_ps"),
            ("gap margin (ps)", "gap_margin_ps"), ("peak, least (share of vdd)", "peak_share"),
            ("sequence period (ps)", "sequence_ps"), ("highest clock (MHz)", "fmax_mhz")]
    lines = ["| figure | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for label, key in rows:
        lines.append(f"| {label} | " + " | ".join(f"{corners[corner][key]:.4g}" for corner in corners) + " |")
    return "\n".join(lines)


def main(argv=None):
    given = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--out", default="build/study/phases")
    parser.add_argument("--netlist", default=str(EXTRACTED / f"{phases.CELL}.spice"))
    parser.add_argument("--schematic", action="store_true", help="simulate the hand schematic in place of --netlist")
    parser.add_argument("--real", type=int, default=phases.REAL_LOADS, choices=range(1, phases.LOADS + 1),
                        help="latches simulated at the far end of each line, the rest lumped")
    parser.add_argument("--corners", nargs="*", default=list(spice.CORNERS))
    parser.add_argument("--record", help="write the figures to this JSON record")
    parser.add_argument("--cross-check", action="store_true",
                        help="compare the first sequence of the schematic and the extracted cell at typical")
    arguments = parser.parse_args(argv)
    if arguments.cross_check:
        out = Path(arguments.out).resolve()
        out.mkdir(parents=True, exist_ok=True)
        schematic = out / f"{phases.CELL}.schematic.spice"
        schematic.write_text(spice.subcircuit(ROOT / "cells" / f"{phases.CELL}.cdl"))
        try:
            found = cross_check(CROSS_CORNER, {"schematic": schematic, "extracted": Path(arguments.netlist).resolve()},
                                out / "cross")
        except (phases.BenchError, spice.SpiceError, measure.MeasureError) as problem:
            raise SystemExit(f"{COMMAND}: {problem}") from None
        for name, figures in found.items():
            gaps = ", ".join(f"{pair[0]} to {pair[1]} {value:.1f}" for pair, value in figures["gaps_ps"].items())
            widths = ", ".join(f"{value:.1f}" for value in figures["widths_ps"])
            print(f"{name} at {CROSS_CORNER}: gaps (ps) {gaps}; widths of P1 to P4 (ps) {widths}")
        return
    if arguments.record and (arguments.schematic or arguments.real != phases.REAL_LOADS
                             or arguments.corners != list(spice.CORNERS)):
        parser.error("a record holds the extracted cell with the bench's own loads at every corner")
    netlist = Path(arguments.netlist).resolve()
    if arguments.schematic:
        netlist = Path(arguments.out).resolve() / f"{phases.CELL}.schematic.spice"
        netlist.parent.mkdir(parents=True, exist_ok=True)
        netlist.write_text(spice.subcircuit(ROOT / "cells" / f"{phases.CELL}.cdl"))
    netlists = {phases.CELL: netlist, phases.LOAD_CELL: phases.LOAD_NETLIST}
    for name, file in netlists.items():
        if not file.is_file():
            raise SystemExit(f"{file}: no netlist of {name}")
    commit = study_record.head(ROOT, StudyError)
    uncommitted = study_record.changed(ROOT, FED, StudyError)
    try:
        with ThreadPoolExecutor(len(arguments.corners)) as pool:
            jobs = {corner: pool.submit(corner_run, corner, netlists[phases.CELL], netlists[phases.LOAD_CELL],
                                        arguments.out, arguments.real) for corner in arguments.corners}
            corners = {corner: job.result() for corner, job in jobs.items()}
    except (phases.BenchError, spice.SpiceError, measure.MeasureError) as problem:
        raise SystemExit(f"{COMMAND}: {problem}") from None
    print(table(corners))
    if arguments.record:
        command = " ".join([COMMAND, *given])
        print(write_record(arguments.record, command, commit, uncommitted, corners, netlists))


if __name__ == "__main__":
    main()

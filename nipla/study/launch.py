import argparse
import concurrent.futures
import os
import re
import shlex
import shutil
import statistics
import sys
from pathlib import Path
from time import monotonic

from nipla import spice, timing_rule
from nipla.char import measure
from nipla.char.bench import Ramp, netlist
from nipla.char.latch import LatchError, storage_nodes
from nipla.char.search import SearchError, grid_search
from nipla.study import pulse_budget as budget
from nipla.study import record as study_record

ROOT = Path(__file__).resolve().parents[2]
COMMAND = "python -m nipla.study.launch"
FED = ("nipla", "cells")
CHAIN = "tmr_chain32"
LATCH = budget.LATCH
SINGLE = budget.SINGLE
DRIVER = budget.DRIVER
SLOW = "slow_1p08V_125C"
EDGES = ("rise", "fall")
COPIES = ("qa", "qb", "qc")

SHAPES = ROOT / "doc" / "pulse_budget.json"
SHAPE_FIGURES = ("rise_ps", "fall_ps", "width_ps")

# LOADS ON Q
LOADS = ("one_d", "one_d_routing", "none")
VOTER_LOADS = ("one_d", "one_d_routing")
LOAD_LABELS = {"one_d": "one D", "one_d_routing": "one D and routing", "none": "none"}

# VOTER
VOTER = re.compile(r"(?im)^(M[NP]V\w*\s.*?\bw=)([\d.]+)u\b")
SCALES = {"1": 1.0, "1.5": 1.5, "2": 2.0}

# NETLISTS
UNITS = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
VALUE = re.compile(r"((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([afpnu]?)")
SOURCES = ("tmr_chain32.spice", "tmr_chain32.v", "tplat_1.spice", "pl_lat_1.spice", "tplat_1.cdl")
Q_NET_FIGURES = ("largest_ff", "median_ff", "least_ff", "cell_q_ff", "cell_d_ff", "routing_ff")
SPLIT_FIGURES = ("t_cq_ps", "q_slew_ps", "copy_write_ps", "voter_ps")


class LaunchError(Exception):
    pass


# FAR-END PULSE

def shapes(path):
    """Far-end edges and width of each corner, from a record of the pulse budget study."""
    record = budget.read_record(path)
    found = {}
    for corner, figures in record["corners"].items():
        line = figures["line"]
        if line["runt"]:
            raise LaunchError(f"{path}: the far pulse at {corner} is a runt")
        found[corner] = {key: line[key] for key in SHAPE_FIGURES}
    return found


# Q NETS OF THE CHAIN

def logical_lines(text, where):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise LaunchError(f"{where}: continuation without a line: '{raw}'")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def femtofarads(text, where):
    match = VALUE.fullmatch(text.lower())
    if not match:
        raise LaunchError(f"{where}: unreadable capacitance '{text}'")
    return float(match.group(1)) * UNITS[match.group(2)] * 1e15


def net_capacitance(path, cell, nets):
    """Capacitance (fF) on each net inside cell; a capacitor between two of the nets counts on both."""
    path = Path(path)
    if not path.is_file():
        raise LaunchError(f"{path}: no netlist")
    lines = logical_lines(path.read_text(), path)
    heads = [index for index, line in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{re.escape(cell)}\s", line)]
    if len(heads) != 1:
        raise LaunchError(f"{path}: {len(heads)} subcircuits named {cell}")
    wanted = {net.lower() for net in nets}
    found = {}
    for line in lines[heads[0] + 1:]:
        if line.lower().startswith(".ends"):
            break
        fields = line.split()
        if not fields[0].lower().startswith("c"):
            continue
        if len(fields) < 4:
            raise LaunchError(f"{path}: capacitor without a value: '{line}'")
        value = femtofarads(fields[3], f"{path}: {fields[0]}")
        for net in {fields[1].lower(), fields[2].lower()} & wanted:
            found[net] = found.get(net, 0.0) + value
    missing = sorted(wanted - set(found))
    if missing:
        raise LaunchError(f"{path}: no capacitance on {', '.join(missing)} in {cell}")
    return found


def chain_q_nets(path, stages):
    """Q-net capacitance (fF) of each stage, in chain order."""
    found = net_capacitance(path, CHAIN, [stage.out for stage in stages])
    return {stage.name: found[stage.out.lower()] for stage in stages}


def q_net_figures(values):
    """Largest and median of all Q nets (fF), and the least of those that drive a next D; the first wins a tie."""
    if len(values) < 2:
        raise LaunchError("a chain of fewer than two stages has no Q net that drives a next D")
    names = list(values)
    largest = max(names, key=values.get)
    least = min(names[:-1], key=values.get)
    return {"stages": len(names), "largest_ff": values[largest], "largest_stage": largest,
            "median_ff": statistics.median(values.values()), "least_ff": values[least], "least_stage": least}


def q_nets(chain, verilog, cell):
    """Q-net figures of the routed chain and the routing alone on its largest Q net."""
    try:
        stages, _ = timing_rule.chain(Path(verilog).read_text())
    except timing_rule.RuleError as error:
        raise LaunchError(f"{verilog}: {error}") from None
    figures = q_net_figures(chain_q_nets(chain, stages))
    inside = net_capacitance(cell, LATCH, ("Q", "D"))
    figures.update({"cell_q_ff": inside["q"], "cell_d_ff": inside["d"],
                    "routing_ff": figures["largest_ff"] - inside["q"] - inside["d"]})
    if figures["routing_ff"] < 0:
        raise LaunchError(f"the largest Q net ({figures['largest_ff']:.2f} fF) holds less than the Q and D wiring "
                          f"of one {LATCH} ({inside['q'] + inside['d']:.2f} fF)")
    return figures


# VOTER VARIANTS

def width_text(width):
    return f"{width:.2f}" if round(width, 2) == round(width, 3) else f"{width:.3f}"


def scaled_voter(text, scale):
    """Schematic text with the width of every voter device (MNV*, MPV*) times scale."""
    if scale <= 0:
        raise LaunchError(f"voter scale {scale} is not positive")
    scaled, count = VOTER.subn(lambda match: match.group(1) + width_text(float(match.group(2)) * scale) + "u", text)
    devices = len(re.findall(r"(?im)^M[NP]V\w*\s", text))
    if count == 0 or count != devices:
        raise LaunchError(f"{count} of {devices} voter devices have a width in um")
    return scaled


def voter_netlist(folder, schematic, name, scale):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    source = folder / f"{LATCH}_voter_{name}.cdl"
    source.write_text(scaled_voter(Path(schematic).read_text(), scale))
    path = source.with_suffix(".sp")
    path.write_text(spice.subcircuit(source))
    return path


# P TO Q

def copy_write(time, pulse, copies, vdd, edge):
    """Crossing of half vdd by each storage node and by the second of them (ps from P's 50 % rise).

    Each storage node holds the complement of Q, so it moves against Q's edge."""
    if set(copies) != set(COPIES):
        raise LaunchError(f"storage nodes {', '.join(copies)} are not {', '.join(COPIES)}")
    start = measure.crossing(time, pulse, vdd / 2, "rise", budget.TRIAL)
    moved = "fall" if edge == "rise" else "rise"
    crossed = {}
    for node in COPIES:
        try:
            moment = measure.crossing(time, copies[node], vdd / 2, moved, budget.TRIAL)
        except measure.MeasureError:
            raise LaunchError(f"storage node {node} never {moved}s through half of vdd after P opens") from None
        crossed[node] = (moment - start) * 1e3
    return crossed, sorted(crossed.values())[1]


def launch(corner, folder, netlists, line, next_stage=True, wire_ff=0.0):
    """t_CQ of both Q edges of tplat_1 split into the copies' write and the voter with its load.

    Q drives one tplat_1 D input and wire_ff of wiring, or nothing without next_stage."""
    vdd = spice.CORNERS[corner][1]
    rise, fall, width = budget.shape(line)
    storage = storage_nodes(netlists[LATCH], LATCH)
    bench = budget.Bench(corner, f"{LATCH} P to Q, copies and voter", netlists)
    for edge, value in (("rise", 1), ("fall", 0)):
        bench.drive(f"d_{edge}", Ramp(vdd, 1 - value).to(value, budget.DATA_MOVE))
        bench.drive(f"p_{edge}", budget.latch_pulse(vdd, width, rise, fall))
        bench.place(f"launch_{edge}", LATCH, {"D": f"d_{edge}", "P": f"p_{edge}", "Q": f"q_{edge}"})
        if next_stage:
            bench.place(f"next_{edge}", LATCH, {"D": f"q_{edge}", "P": "0", "Q": f"next_{edge}"})
        if wire_ff > 0:
            bench.lines.append(f"cwire_{edge} q_{edge} 0 {wire_ff:g}f")
        bench.watch(f"p_{edge}", f"q_{edge}", *(f"xlaunch_{edge}.{node}" for node in storage))
    stop = budget.trial_stop(width, rise, fall)
    trace = bench.run(stop, folder, budget.MAX_STEP)
    waves = {edge: (trace(f"p_{edge}"), trace(f"q_{edge}")) for edge in EDGES}
    delays, slews = budget.launch_figures(trace.time, waves, vdd, stop)

    found = {}
    for edge in EDGES:
        copies = {node: trace(f"xlaunch_{edge}.{node}") for node in storage}
        crossed, write = copy_write(trace.time, trace(f"p_{edge}"), copies, vdd, edge)
        found[edge] = {"t_cq_ps": delays[edge], "q_slew_ps": slews[edge], "copy_write_ps": write,
                       "voter_ps": delays[edge] - write, "copies_ps": crossed}
    return found


def load_options(load, routing_ff):
    return {"one_d": {}, "one_d_routing": {"wire_ff": routing_ff}, "none": {"next_stage": False}}[load]


# LEAST WRITE

def least_writes(corner, root, netlists, line):
    """Least pulse (ps) that writes each level into all three copies of tplat_1."""
    keys = [(f"write{value}:{LATCH}", 0, 0) for value in (0, 1)]
    evaluate = budget.trials(corner, root, netlists, line, {})
    found = grid_search(keys, evaluate, budget.BRACKETS["write"], span=0.05)
    return {str(value): found[f"write{value}:{LATCH}", 0, 0] * 1e3 for value in (0, 1)}


# INPUTS AND PROVENANCE

def snapshot(folder, chain, verilog, extracted, cells):
    """Copy every input, so that a new route or extraction during the run cannot mix versions."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    chain = Path(chain)
    if not chain.is_file():
        raise LaunchError(f"{chain}: no extracted chain; run signoff extract signoff/nipla.toml {CHAIN}")
    verilog = Path(verilog)
    if not verilog.is_file():
        raise LaunchError(f"{verilog}: no chain netlist; run python -m nipla.chain first")
    schematic = Path(cells) / f"{LATCH}.cdl"
    if not schematic.is_file():
        raise LaunchError(f"{schematic}: no schematic")
    sources = dict(zip(SOURCES, (chain, verilog, netlist(LATCH, extracted), netlist(SINGLE, extracted), schematic)))
    copies = {}
    for name, source in sources.items():
        copies[name] = folder / name
        shutil.copy(source, copies[name])
    return copies


def provenance():
    return study_record.head(ROOT, LaunchError), study_record.changed(ROOT, FED, LaunchError)


# RECORD

def check_split(fields, loads, names, where):
    if not isinstance(loads, dict) or set(loads) != set(names):
        raise LaunchError(f"{fields.path}: {where} must hold exactly the loads {', '.join(names)}")
    for load in names:
        for edge in EDGES:
            figures = fields.field(loads[load], edge, f"{where} {load} {edge}")
            for key in SPLIT_FIGURES:
                if not study_record.is_number(fields.field(figures, key, f"{where} {load} {edge} {key}")):
                    raise LaunchError(f"{fields.path}: {where} {load} {edge} {key} is not a number")
            fields.numbers(figures, "copies_ps", COPIES, f"{where} {load} {edge} copies_ps")


def read_record(path):
    """The record of a study run, with every field that the tables use checked."""
    path = Path(path)
    record, fields = study_record.load(path, COMMAND, LaunchError)
    field = fields.field
    uncommitted = field(record, "uncommitted", "uncommitted")
    if not isinstance(uncommitted, list) or not all(isinstance(name, str) for name in uncommitted):
        raise LaunchError(f"{path}: uncommitted is not a list of files")
    sources = field(record, "netlists", "netlists")
    for name in SOURCES:
        digest = field(field(sources, name, f"netlist {name}"), "sha256", f"sha256 of {name}")
        if not isinstance(digest, str) or not re.fullmatch(r"[0-9a-f]{64}", digest):
            raise LaunchError(f"{path}: sha256 of {name} is not a digest")

    nets = field(record, "q_nets", "q_nets")
    for key in ("stages", *Q_NET_FIGURES):
        if not study_record.is_number(field(nets, key, f"q_nets {key}")):
            raise LaunchError(f"{path}: q_nets {key} is not a number")
    for key in ("largest_stage", "least_stage"):
        if not isinstance(field(nets, key, f"q_nets {key}"), str):
            raise LaunchError(f"{path}: q_nets {key} is not a stage name")

    corners = field(record, "corners", "corners")
    if (not isinstance(corners, list) or SLOW not in corners or len(set(corners)) != len(corners)
            or not set(corners) <= set(spice.CORNERS)):
        raise LaunchError(f"{path}: corners must be distinct corners of {', '.join(spice.CORNERS)} and hold {SLOW}")
    lines = field(record, "shapes", "shapes")
    if not isinstance(lines, dict) or not set(corners) <= set(lines):
        raise LaunchError(f"{path}: shapes must hold the corners {', '.join(corners)}")
    for corner in corners:
        fields.numbers(lines, corner, SHAPE_FIGURES, f"shapes {corner}")
    split = field(record, "split", "split")
    if not isinstance(split, dict) or set(split) != set(corners):
        raise LaunchError(f"{path}: split must hold exactly the corners {', '.join(corners)}")
    for corner in corners:
        check_split(fields, split[corner], LOADS, f"split {corner}")

    voter = field(record, "voter", "voter")
    if not isinstance(voter, dict) or set(voter) != set(SCALES):
        raise LaunchError(f"{path}: voter must hold exactly the scales {', '.join(SCALES)}")
    for name in SCALES:
        check_split(fields, field(voter[name], "split", f"voter {name} split"), VOTER_LOADS, f"voter {name}")
        fields.numbers(voter[name], "least_write_ps", ("0", "1"), f"voter {name} least_write_ps")
    if not study_record.is_number(field(record, "seconds", "seconds")):
        raise LaunchError(f"{path}: seconds is not a number")
    return record


def write_record(path, command, commit, uncommitted, sources, nets, split, voter, seconds, lines):
    record = {
        "generated": f"by {COMMAND}; do not edit",
        "command": command,
        "commit": commit,
        "uncommitted": uncommitted,
        "netlists": {name: {"sha256": study_record.digest(source)} for name, source in sources.items()},
        "shapes": {corner: lines[corner] for corner in split},
        "q_nets": nets,
        "corners": list(split),
        "split": split,
        "voter": voter,
        "seconds": seconds,
    }
    return study_record.save(path, record, read_record)


# REPORT

def split_table(split):
    lines = ["| corner | load | Q edge | qa | qb | qc | copy write | voter and load | t_CQ | Q slew |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for corner, loads in split.items():
        for load, edges in loads.items():
            for edge, figures in edges.items():
                copies = " | ".join(f"{figures['copies_ps'][node]:.0f}" for node in COPIES)
                lines.append(f"| {corner} | {LOAD_LABELS[load]} | {edge} | {copies} | {figures['copy_write_ps']:.0f} | "
                             f"{figures['voter_ps']:.0f} | {figures['t_cq_ps']:.0f} | {figures['q_slew_ps']:.0f} |")
    return "\n".join(lines)


def voter_table(voter):
    lines = ["| voter | load | t_CQ rise / fall | copy write rise / fall | voter and load rise / fall | "
             "change of worse t_CQ | least write 0 / 1 | change of worse write |",
             "|---|---|---|---|---|---|---|---|"]
    base = voter["1"]
    for name, figures in voter.items():
        write = max(figures["least_write_ps"].values())
        write_change = write - max(base["least_write_ps"].values())
        for load, edges in figures["split"].items():
            worst = max(edges[edge]["t_cq_ps"] for edge in EDGES)
            change = worst - max(base["split"][load][edge]["t_cq_ps"] for edge in EDGES)
            pairs = [" / ".join(f"{edges[edge][key]:.0f}" for edge in EDGES)
                     for key in ("t_cq_ps", "copy_write_ps", "voter_ps")]
            lines.append(f"| x{name} | {LOAD_LABELS[load]} | {' | '.join(pairs)} | {change:+.1f} | "
                         f"{figures['least_write_ps']['0']:.0f} / {figures['least_write_ps']['1']:.0f} | "
                         f"{write_change:+.0f} |")
    return "\n".join(lines)


# RUN

def main(argv=None):
    given = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--out", default="build/study/launch")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--corners", nargs="*", default=[], choices=list(spice.CORNERS),
                        help=f"corners of the extracted split besides {SLOW}")
    parser.add_argument("--chain", default=str(ROOT / "build" / "extracted" / f"{CHAIN}.spice"),
                        help="extracted netlist of the routed chain")
    parser.add_argument("--verilog", default=str(ROOT / "build" / "chain" / f"{CHAIN}.v"),
                        help="generated netlist of the chain")
    parser.add_argument("--extracted", default=str(ROOT / "build" / "extracted"),
                        help="folder of the extracted cell netlists")
    parser.add_argument("--cells", default=str(ROOT / "cells"), help="folder of the schematics")
    parser.add_argument("--shapes", default=str(SHAPES), help="record of the pulse budget study that gives P")
    parser.add_argument("--record", help="write the figures and their provenance to this JSON file")
    arguments = parser.parse_args(given)
    corners = list(dict.fromkeys([SLOW, *arguments.corners]))
    root = Path(arguments.out).resolve()
    began = monotonic()
    commit, uncommitted = provenance()

    try:
        lines = shapes(arguments.shapes)
        sources = snapshot(root / "netlists", arguments.chain, arguments.verilog, arguments.extracted, arguments.cells)
        nets = q_nets(sources["tmr_chain32.spice"], sources["tmr_chain32.v"], sources["tplat_1.spice"])
        extracted = {LATCH: sources["tplat_1.spice"]}
        schematics = {name: {DRIVER: spice.kit() / budget.KIT_SPICE, SINGLE: sources["pl_lat_1.spice"],
                             LATCH: voter_netlist(root / "netlists", sources["tplat_1.cdl"], name, scale)}
                      for name, scale in SCALES.items()}
        with concurrent.futures.ProcessPoolExecutor(max(1, arguments.jobs)) as pool:
            split_jobs = {(corner, load): pool.submit(launch, corner, root / corner / load, extracted, lines[corner],
                                                      **load_options(load, nets["routing_ff"]))
                          for corner in corners for load in LOADS}
            voter_jobs = {(name, load): pool.submit(launch, SLOW, root / f"voter_{name}" / load, paths, lines[SLOW],
                                                    **load_options(load, nets["routing_ff"]))
                          for name, paths in schematics.items() for load in VOTER_LOADS}
            write_jobs = {name: pool.submit(least_writes, SLOW, root / f"voter_{name}" / "write", paths, lines[SLOW])
                          for name, paths in schematics.items()}
            split = {corner: {load: split_jobs[corner, load].result() for load in LOADS} for corner in corners}
            voter = {name: {"split": {load: voter_jobs[name, load].result() for load in VOTER_LOADS},
                            "least_write_ps": write_jobs[name].result()} for name in SCALES}
    except (spice.SpiceError, measure.MeasureError, SearchError, budget.BudgetError, LatchError, LaunchError) as error:
        raise SystemExit(f"launch study failed: {error}") from None
    seconds = monotonic() - began

    print(f"Q nets of {CHAIN} ({nets['stages']} stages): largest {nets['largest_ff']:.2f} fF at "
          f"{nets['largest_stage']}, median {nets['median_ff']:.2f} fF, least that drives a next D "
          f"{nets['least_ff']:.2f} fF at {nets['least_stage']}.")
    print(f"{LATCH} already carries {nets['cell_q_ff']:.2f} fF on Q and {nets['cell_d_ff']:.2f} fF on D, "
          f"so the routing alone on the largest net is {nets['routing_ff']:.2f} fF.")
    print()
    print(f"P to Q of the extracted {LATCH}, ps from P's 50 % rise")
    print(split_table(split))
    print()
    print(f"Voter scaled on the schematic of {LATCH} at {SLOW}, ps")
    print(voter_table(voter))
    if arguments.record:
        command = " ".join([COMMAND, shlex.join(given)]).strip()
        if provenance()[0] != commit:
            raise SystemExit("HEAD moved during the run; run the study again")
        written = write_record(arguments.record, command, commit, uncommitted, sources, nets, split, voter, seconds,
                               lines)
        print(f"wrote {written}")
    print(f"ran in {seconds:.1f} s", file=sys.stderr)


if __name__ == "__main__":
    main()

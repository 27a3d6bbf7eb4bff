import argparse
import collections
import concurrent.futures
import os
import shlex
import subprocess
import sys
from pathlib import Path
from time import monotonic

from nipla import lef, spice
from nipla.chain import demo
from nipla.char import measure
from nipla.char.bench import EXTRACTED, RAMP, Deck, Ramp, netlist
from nipla.char.gate import GATES, GateError, side_states, when
from nipla.char.gate import events as gate_events
from nipla.char.latch import LatchError, ports, supply_energy
from nipla.study import latch_compare
from nipla.study import record as study_record
from nipla.study.latch_compare import ROOT, StudyError, read_liberty, table_at, text

COMMAND = "python -m nipla.study.drive_compare"
KIT_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
OWN_LEF = (ROOT / "lef", ROOT / "build" / "lef")      # searched in this order

# LATCHES
LATCH = "pl_lat_2"
FIRST_LATCH = "pl_lat_1"
KIT_LATCH = latch_compare.KIT_CELL
ENABLES = {LATCH: "P", FIRST_LATCH: "P", KIT_LATCH: "GATE"}
LATCH_ARCS = ("enable_ps", "data_ps")
ARC_NAMES = {"enable_ps": "{enable} to Q", "data_ps": "D to Q"}
WRITES = ("write_rise", "write_fall")

# VOTERS
VOTER = "maj3_2"
KIT_VOTER = "kit_voter"                 # subcircuit of the reference chain's voter, written for the deck
KIT_VOTER_CELLS = {"sg13g2_o21ai_1": 1, "sg13g2_nand2_1": 2}
VOTERS = (VOTER, KIT_VOTER)
INPUTS, OUTPUT, FUNCTION = GATES[VOTER]
CHECK_ARC = ("A", "B&!C")               # the kit voter's arc that the Liberty check follows

# GRID POINTS
SLEW = latch_compare.SLEW               # ns, 20-80 % of every switching input
LOADS = {"4ff": 0.004, "40ff": 0.04}    # pF on Q and X
SMALL_LOAD, FAST_LOAD = LOADS           # the second drive must be faster into the larger
EDGES = ("rise", "fall")
SETTLED = 0.1                           # share of VDD within which an output counts as at its rail

# CHECKS
LIBERTY_TOLERANCE = 0.15                # share of the kit Liberty's delay
ENERGY_TOLERANCE = 0.1                  # share of the added load's C V squared


# NETLISTS

def extracted(cells, folder=ROOT / EXTRACTED):
    """The netlists that signoff extracted, after extracting the kit cells that are missing."""
    folder = Path(folder)
    missing = [cell for cell in cells if cell.startswith("sg13g2_") and not (folder / f"{cell}.spice").is_file()]
    if missing:
        try:
            done = subprocess.run(["signoff", "extract", latch_compare.CONFIG, *missing, "--to", str(folder)],
                                  cwd=ROOT, capture_output=True, text=True, timeout=600)
        except FileNotFoundError:
            raise StudyError("signoff is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise StudyError(f"signoff extract {' '.join(missing)} ran past 10 minutes") from None
        if done.returncode != 0:
            last = (done.stdout + done.stderr).strip().splitlines()[-3:]
            raise StudyError(f"signoff extract {' '.join(missing)} exited with {done.returncode}: {' | '.join(last)}")
    return {cell: netlist(cell, folder) for cell in cells}


def kit_voter(folder, paths):
    """The kit voter as one subcircuit, wired as the reference chain wires its voter."""
    stem = f"{demo.REFERENCE}1"
    nets = {f"{stem}_q{copy}": pin for copy, pin in zip("abc", INPUTS)}
    nets["QR"] = OUTPUT
    instances = [instance for instance in demo.reference(1) if instance.cell in KIT_VOTER_CELLS]
    counts = dict(collections.Counter(instance.cell for instance in instances))
    if counts != KIT_VOTER_CELLS:
        raise StudyError(f"the reference chain's voter holds {counts}, not {KIT_VOTER_CELLS}")

    lines = [f"* {KIT_VOTER}: the voter of the reference chain"]
    lines += [f".include {paths[cell]}" for cell in KIT_VOTER_CELLS]
    lines.append(f".subckt {KIT_VOTER} {' '.join(INPUTS)} {OUTPUT} VDD VSS")
    used = set()
    for instance in instances:
        pins = dict(instance.pins)
        nodes = []
        for port in ports(paths[instance.cell], instance.cell):
            if port in ("VDD", "VSS"):
                nodes.append(port)
            elif port in pins:
                nodes.append(nets.get(pins[port], pins[port]))
            else:
                raise StudyError(f"{instance.name}: port {port} of {instance.cell} is not connected")
        used.update(nodes)
        lines.append(f"x{instance.name} {' '.join(nodes)} {instance.cell}")
    unused = [pin for pin in (*INPUTS, OUTPUT) if pin not in used]
    if unused:
        raise StudyError(f"{KIT_VOTER}: {', '.join(unused)} reach no kit cell")
    lines += [f".ends {KIT_VOTER}", ""]

    path = Path(folder) / f"{KIT_VOTER}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path.resolve()


# AREA

def own_lef(cell, folder=None):
    """The LEF of one of our cells, from folder when it is given."""
    folders = [Path(folder)] if folder else list(OWN_LEF)
    for place in folders:
        path = place / f"{cell}.lef"
        if path.is_file():
            return path
    raise StudyError(f"no {cell}.lef in {' or '.join(str(place) for place in folders)}")


def areas(lef_folder=None, kit_lef=None):
    """Area of each cell in um2, and the LEF that gave each of ours."""
    kit_lef = kit_lef or spice.kit() / KIT_LEF
    lefs = {cell: own_lef(cell, lef_folder) for cell in (LATCH, FIRST_LATCH, VOTER)}
    found = {cell: lef.macro(path, cell).area for cell, path in lefs.items()}
    found[KIT_LATCH] = lef.macro(kit_lef, KIT_LATCH).area
    found[KIT_VOTER] = round(sum(count * lef.macro(kit_lef, cell).area for cell, count in KIT_VOTER_CELLS.items()), 4)
    return found, lefs


# LATCH BENCH

def latch_events(ramp):
    """The enable pulses of the latch comparison, then P held high while D rises and falls."""
    at, window = latch_compare.events(ramp)
    at["open"] = at["stop"]
    at["data_rise"] = at["open"] + ramp + latch_compare.LEAD
    at["data_fall"] = at["data_rise"] + window
    at["end"] = at["data_fall"] + window
    return at, window


def latch_sources(enable, vdd, ramp):
    at, _ = latch_events(ramp)
    found = latch_compare.sources(enable, vdd, ramp)
    found[enable].to(1, at["open"], ramp)
    found["D"].to(1, at["data_rise"], ramp).to(0, at["data_fall"], ramp)
    return found


def settled(time, values, moment, level, vdd, what):
    value = measure.value_at(time, values, moment)
    if abs(value - level * vdd) > SETTLED * vdd:
        raise measure.MeasureError(f"{what} is at {value:.3f} V at {moment:.3f} ns, not at {level * vdd:.2f} V")


def data_delays(probe, index, vdd, ramp):
    """D to Q rise and fall while P is high, in ps."""
    at, window = latch_events(ramp)
    time = probe.time
    data, output = probe.voltage("D", index), probe.voltage("Q", index)
    found = {}
    for edge, old, new in (("rise", 0, 1), ("fall", 1, 0)):
        start = at["data_" + edge]
        settled(time, output, start, old, vdd, "Q")
        settled(time, output, start + window, new, vdd, "Q")
        found[edge] = measure.delay(time, data, output, vdd, edge, edge, start, start + window) * 1e3
    return found


def latch_run(cell, corner, folder, path):
    """Enable and D to Q delays and write energies of one latch at each load."""
    vdd = spice.CORNERS[corner][1]
    ramp = SLEW * RAMP
    enable = ENABLES[cell]
    deck = Deck(cell, corner, ports(path, cell), f"{cell} {enable} and D to Q at {SLEW} ns into 4 and 40 fF")
    indices = {load: deck.instance(latch_sources(enable, vdd, ramp), {"Q": farads}) for load, farads in LOADS.items()}
    at, _ = latch_events(ramp)
    probe = deck.run(at["end"], Path(folder) / corner / cell, path)

    found = {}
    for load, index in indices.items():
        try:
            energy = latch_compare.energies(probe, index, enable, vdd, ramp, LOADS[load])
            found[load] = {"enable_ps": latch_compare.delays(probe, index, enable, vdd, ramp),
                           "data_ps": data_delays(probe, index, vdd, ramp),
                           "energy_fj": {name: energy[name] for name in WRITES}}
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{cell} at {corner} into {load}: {error}") from None
    return found


# VOTER BENCH

def sides(pin):
    """Names of the side states under which X follows pin."""
    return [when(side) for side in side_states(FUNCTION, INPUTS, pin)[0]]


def voter_plan(deck, vdd, ramp, at):
    """One instance for every input, side state and load, in which the input rises and falls once."""
    plan = []
    for pin in INPUTS:
        for side in side_states(FUNCTION, INPUTS, pin)[0]:
            for load, farads in LOADS.items():
                sources = {other: Ramp(vdd, level) for other, level in side.items()}
                sources[pin] = Ramp(vdd, 0).to(1, at["rise"], ramp).to(0, at["fall"], ramp)
                plan.append((pin, when(side), load, deck.instance(sources, {OUTPUT: farads})))
    return plan


def voter_figures(probe, plan, at, window, vdd):
    """Delay of every arc in ps and the mean supply energy of an X rise and of an X fall in fJ, by load."""
    time = probe.time
    found = {load: {"delay_ps": {pin: {edge: {} for edge in EDGES} for pin in INPUTS},
                    "energy_fj": {edge: [] for edge in EDGES}} for load in LOADS}
    for pin, side, load, index in plan:
        source, output = probe.voltage(pin, index), probe.voltage(OUTPUT, index)
        for edge, old, new in (("rise", 0, 1), ("fall", 1, 0)):
            start, end = at[edge], at[edge] + window
            where = f"{pin} {edge} under {side} into {load}: {OUTPUT}"
            settled(time, output, start, old, vdd, where)
            settled(time, output, end, new, vdd, where)
            delay = measure.delay(time, source, output, vdd, edge, edge, start, end) * 1e3
            found[load]["delay_ps"][pin][edge][side] = delay
            found[load]["energy_fj"][edge].append(supply_energy(probe, index, vdd, start, end) * 1e3)
    for figures in found.values():
        for edge, values in figures["energy_fj"].items():
            if not values:
                raise measure.MeasureError(f"no {OUTPUT} {edge} was measured")
            figures["energy_fj"][edge] = sum(values) / len(values)
    return found


def voter_run(cell, corner, folder, path):
    vdd = spice.CORNERS[corner][1]
    ramp = SLEW * RAMP
    at, window = gate_events(ramp)
    deck = Deck(cell, corner, ports(path, cell), f"{cell} inputs to {OUTPUT} at {SLEW} ns into 4 and 40 fF")
    plan = voter_plan(deck, vdd, ramp, at)
    probe = deck.run(at["stop"], Path(folder) / corner / cell, path)
    try:
        return voter_figures(probe, plan, at, window, vdd)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{cell} at {corner}: {error}") from None


def worst(delays, edges=EDGES):
    """The slowest arc as (ps, input, edge, side state).

    Of equal arcs the first in input, edge and side order is taken."""
    found = None
    for pin, by_edge in delays.items():
        for edge in edges:
            for side, value in by_edge[edge].items():
                if found is None or value > found[0]:
                    found = (value, pin, edge, side)
    if found is None:
        raise StudyError("no arc to pick the slowest from")
    return found


def not_faster(corners, load=FAST_LOAD):
    """Arcs on which the second drive is not faster than the first, as (corner, arc, edge, second ps, first ps)."""
    found = []
    for corner, figures in corners.items():
        second, first = figures["latches"][LATCH][load], figures["latches"][FIRST_LATCH][load]
        for arc in LATCH_ARCS:
            for edge in EDGES:
                if second[arc][edge] >= first[arc][edge]:
                    found.append((corner, arc, edge, second[arc][edge], first[arc][edge]))
    return found


# KIT LIBERTY

def liberty_arc(library, cell, pin, related, kind, where):
    """The one timing group of cell's pin from related of the given timing_type."""
    cells = library.get_groups("cell", cell)
    if len(cells) != 1:
        raise StudyError(f"{where}: {len(cells)} cell groups named {cell}")
    pins = cells[0].get_groups("pin", pin)
    if len(pins) != 1:
        raise StudyError(f"{where}: {len(pins)} pin groups named {pin} in {cell}")
    arcs = []
    for timing in pins[0].get_groups("timing"):
        found = timing.get("timing_type")
        found = "combinational" if found is None else text(found)
        if text(timing.get("related_pin")) == related and found == kind:
            arcs.append(timing)
    if len(arcs) != 1:
        raise StudyError(f"{where}: {len(arcs)} {kind} arcs from {related} to {pin} in {cell}")
    return arcs[0]


def pin_capacitance(library, cell, pin, where):
    cells = library.get_groups("cell", cell)
    pins = cells[0].get_groups("pin", pin) if len(cells) == 1 else []
    value = pins[0].get("capacitance") if len(pins) == 1 else None
    try:
        return float(value)
    except (TypeError, ValueError):
        raise StudyError(f"{where}: no capacitance of {cell} pin {pin}") from None


def kit_latch_reference(library, load, where):
    """GATE to Q and D to Q of the kit latch at the study's slew, in ps."""
    found = {}
    for arc, related, kind in (("enable_ps", ENABLES[KIT_LATCH], "rising_edge"), ("data_ps", "D", "combinational")):
        timing = liberty_arc(library, KIT_LATCH, "Q", related, kind, where)
        found[arc] = {edge: table_at(library, timing, f"cell_{edge}", SLEW, load, where) for edge in EDGES}
    return found


def kit_voter_reference(library, load, where):
    """Delay of the kit voter from A under B&!C, by the kit Liberty, in ps.

    Under B&!C the o21ai output stays high, so A passes the first NAND and then the A pin of the
    vote NAND. The first NAND drives that pin alone, and its output slew is the second's input slew."""
    nand = liberty_arc(library, "sg13g2_nand2_1", "Y", "A", "combinational", where)
    inner = pin_capacitance(library, "sg13g2_nand2_1", "A", where)
    found = {}
    for edge, middle in (("rise", "fall"), ("fall", "rise")):
        first = table_at(library, nand, f"cell_{middle}", SLEW, inner, where)
        slew = table_at(library, nand, f"{middle}_transition", SLEW, inner, where) / 1e3
        found[edge] = first + table_at(library, nand, f"cell_{edge}", slew, load, where)
    return found


def kit_references(corner):
    path = spice.kit() / latch_compare.KIT_LIBERTY.format(corner=corner)
    library = read_liberty(path)
    return {"latch": {load: kit_latch_reference(library, farads, path) for load, farads in LOADS.items()},
            "voter": {load: kit_voter_reference(library, farads, path) for load, farads in LOADS.items()}}


# CHECKS

def load_energy(corner, loads=LOADS):
    """C V squared of the added load in fJ, which a 0 to 1 edge into the larger load takes over the smaller."""
    vdd = spice.CORNERS[corner][1]
    return (max(loads.values()) - min(loads.values())) * vdd * vdd * 1e3


def added_energy(by_load, key):
    """Energy into the larger load less that into the smaller, in fJ."""
    return by_load[FAST_LOAD]["energy_fj"][key] - by_load[SMALL_LOAD]["energy_fj"][key]


def near(value, reference, tolerance, where):
    if abs(value - reference) > tolerance * reference:
        raise StudyError(f"{where}: {value:.2f} lies more than {tolerance:.0%} from {reference:.2f}")


def check(corners):
    """Hold the kit cells' delays to the kit Liberty, and the energy of the added load to its C V squared."""
    for corner, figures in corners.items():
        for load in LOADS:
            reference = figures["kit_liberty"]["latch"][load]
            for arc in LATCH_ARCS:
                for edge in EDGES:
                    near(figures["latches"][KIT_LATCH][load][arc][edge], reference[arc][edge], LIBERTY_TOLERANCE,
                         f"{corner} {KIT_LATCH} {arc} {edge} into {load} against the kit Liberty")
            pin, side = CHECK_ARC
            for edge in EDGES:
                near(figures["voters"][KIT_VOTER][load]["delay_ps"][pin][edge][side],
                     figures["kit_liberty"]["voter"][load][edge], LIBERTY_TOLERANCE,
                     f"{corner} {KIT_VOTER} {pin} {edge} under {side} into {load} against the kit Liberty")

        bound = load_energy(corner)
        for cell in ENABLES:
            near(added_energy(figures["latches"][cell], "write_rise"), bound, ENERGY_TOLERANCE,
                 f"{corner} {cell} write 0 to 1, 40 fF less 4 fF, against 36 fF times VDD squared")
        for cell in VOTERS:
            near(added_energy(figures["voters"][cell], "rise"), bound, ENERGY_TOLERANCE,
                 f"{corner} {cell} {OUTPUT} rise, 40 fF less 4 fF, against 36 fF times VDD squared")


# PROVENANCE

def require_clean(root=ROOT):
    latch_compare.require_clean(root, latch_compare.FED)


# RECORD

def positive(fields, parent, key, names, where):
    values = fields.numbers(parent, key, names, where)
    for name in names:
        if values[name] <= 0:
            raise StudyError(f"{fields.path}: {where} {name} is not positive")
    return values


def read_record(path):
    """The record of a study run, with every field that a figure uses checked."""
    path = Path(path)
    record, fields = study_record.load(path, COMMAND, StudyError)
    field = fields.field
    if not study_record.is_number(field(record, "slew_ns", "slew_ns")) or record["slew_ns"] <= 0:
        raise StudyError(f"{path}: slew_ns is not a positive number")
    positive(fields, record, "loads_pf", list(LOADS), "loads_pf")
    positive(fields, record, "areas_um2", [LATCH, FIRST_LATCH, KIT_LATCH, VOTER, KIT_VOTER], "areas_um2")
    lefs = field(record, "lefs", "lefs")
    for cell in (LATCH, FIRST_LATCH, VOTER):
        if not isinstance(field(field(lefs, cell, f"lefs {cell}"), "path", f"lefs {cell} path"), str):
            raise StudyError(f"{path}: lefs {cell} path is not text")
    corners = field(record, "corners", "corners")
    if not isinstance(corners, dict) or list(corners) != list(spice.CORNERS):
        raise StudyError(f"{path}: corners must be {', '.join(spice.CORNERS)}, in that order")
    for corner, figures in corners.items():
        latches, voters = field(figures, "latches", f"{corner} latches"), field(figures, "voters", f"{corner} voters")
        references = field(figures, "kit_liberty", f"{corner} kit_liberty")
        for load in LOADS:
            for cell in ENABLES:
                where = f"{corner} {cell} {load}"
                entry = field(field(latches, cell, f"{corner} {cell}"), load, where)
                for arc in LATCH_ARCS:
                    positive(fields, entry, arc, EDGES, f"{where} {arc}")
                positive(fields, entry, "energy_fj", WRITES, f"{where} energy_fj")
            for cell in VOTERS:
                where = f"{corner} {cell} {load}"
                entry = field(field(voters, cell, f"{corner} {cell}"), load, where)
                delays = field(entry, "delay_ps", f"{where} delay_ps")
                for pin in INPUTS:
                    by_edge = field(delays, pin, f"{where} {pin}")
                    for edge in EDGES:
                        positive(fields, by_edge, edge, sides(pin), f"{where} {pin} {edge}")
                positive(fields, entry, "energy_fj", EDGES, f"{where} energy_fj")
            where = f"{corner} kit_liberty"
            latch = field(field(references, "latch", f"{where} latch"), load, f"{where} latch {load}")
            for arc in LATCH_ARCS:
                positive(fields, latch, arc, EDGES, f"{corner} kit_liberty {load} {arc}")
            positive(fields, field(references, "voter", f"{corner} kit_liberty voter"), load, EDGES,
                     f"{corner} kit_liberty voter {load}")
    return record


def gather(measured, references):
    """Figures by corner, as the record holds them, from the runs by cell and corner."""
    return {corner: {"latches": {cell: measured[cell, corner] for cell in ENABLES},
                     "voters": {cell: measured[cell, corner] for cell in VOTERS},
                     "kit_liberty": references[corner]} for corner in spice.CORNERS}


def write_record(path, command, commit, corners, netlists, area, lefs):
    def source(file):
        return {"path": os.path.relpath(file, ROOT), "sha256": study_record.digest(file)}

    record = {
        "generated": f"by {COMMAND}; do not edit",
        "command": command,
        "commit": commit,
        "slew_ns": SLEW,
        "loads_pf": dict(LOADS),
        "netlists": {cell: source(file) for cell, file in netlists.items()},
        "lefs": {cell: source(file) for cell, file in lefs.items()},
        "kit_lef": KIT_LEF,
        "areas_um2": area,
        "corners": corners,
    }
    return study_record.save(path, record, read_record)


# REPORT

def pair(values, digits=1):
    return f"{values['rise']:.{digits}f} / {values['fall']:.{digits}f}"


def writes(energy):
    return f"{energy['write_rise']:.2f} / {energy['write_fall']:.2f}"


def change(second, first):
    return (second - first) / first * 100


def report(corners, area, lefs):
    """The study's tables, in Markdown, from figures shaped as in the record."""
    lines = ["| cell | area (um2) | from |", "|---|---|---|"]
    for cell in (LATCH, FIRST_LATCH, VOTER):
        lines.append(f"| {cell} | {area[cell]:.4f} | {os.path.relpath(lefs[cell], ROOT)} SIZE |")
    lines.append(f"| {KIT_LATCH} | {area[KIT_LATCH]:.4f} | kit LEF SIZE |")
    lines.append(f"| {KIT_VOTER} | {area[KIT_VOTER]:.4f} | kit LEF SIZE, "
                 + " + ".join(f"{count} {cell}" for cell, count in KIT_VOTER_CELLS.items()) + " |")

    for load, farads in LOADS.items():
        lines += ["", f"Latch delays into {farads * 1000:g} fF, rise / fall (ps), input slew {SLEW} ns", "",
                  "| corner | " + " | ".join(f"{cell} {ENABLES[cell]} to Q" for cell in ENABLES)
                  + f" | kit Liberty {KIT_LATCH} GATE to Q | "
                  + " | ".join(f"{cell} D to Q" for cell in ENABLES) + f" | kit Liberty {KIT_LATCH} D to Q |",
                  "|---" * 9 + "|"]
        for corner, figures in corners.items():
            latches, reference = figures["latches"], figures["kit_liberty"]["latch"][load]
            row = [pair(latches[cell][load]["enable_ps"]) for cell in ENABLES] + [pair(reference["enable_ps"])]
            row += [pair(latches[cell][load]["data_ps"]) for cell in ENABLES] + [pair(reference["data_ps"])]
            lines.append(f"| {corner} | " + " | ".join(row) + " |")

    lines += ["", "Supply energy of a write, 0 to 1 / 1 to 0 (fJ), and the 0 to 1 write at 40 fF less that at "
                  "4 fF against 36 fF times VDD squared", "",
              "| corner | " + " | ".join(f"{cell} {load}" for cell in ENABLES for load in LOADS)
              + " | " + " | ".join(f"{cell} 40 less 4 fF" for cell in ENABLES) + " | 36 fF V2 |",
              "|---" * (2 + 3 * len(ENABLES)) + "|"]
    for corner, figures in corners.items():
        latches = figures["latches"]
        row = [writes(latches[cell][load]["energy_fj"]) for cell in ENABLES for load in LOADS]
        row += [f"{added_energy(latches[cell], 'write_rise'):.2f}" for cell in ENABLES]
        row.append(f"{load_energy(corner):.2f}")
        lines.append(f"| {corner} | " + " | ".join(row) + " |")

    lines += ["", f"{LATCH} against {FIRST_LATCH} into 40 fF (ps, change against {FIRST_LATCH})", "",
              "| corner | P to Q rise | P to Q fall | D to Q rise | D to Q fall |", "|---|---|---|---|---|"]
    for corner, figures in corners.items():
        second, first = figures["latches"][LATCH][FAST_LOAD], figures["latches"][FIRST_LATCH][FAST_LOAD]
        row = [f"{second[arc][edge]:.1f} / {first[arc][edge]:.1f} "
               f"({change(second[arc][edge], first[arc][edge]):+.1f} %)" for arc in LATCH_ARCS for edge in EDGES]
        lines.append(f"| {corner} | " + " | ".join(row) + " |")
    slower = not_faster(corners)
    lines.append("")
    if not slower:
        lines.append(f"{LATCH} is faster than {FIRST_LATCH} into 40 fF on every arc at every corner.")
    for corner, arc, edge, second, first in slower:
        name = ARC_NAMES[arc].format(enable=ENABLES[LATCH])
        lines.append(f"NOT FASTER: {LATCH} {name} {edge} at {corner} takes {second:.1f} ps against {first:.1f} ps, "
                     f"{second - first:.1f} ps ({change(second, first):+.1f} %) more.")

    lines += ["", f"Voter delays, slowest arc of each edge (ps, input and side state), input slew {SLEW} ns, "
                  f"and {CHECK_ARC[0]} under {CHECK_ARC[1]} against the kit Liberty", "",
              "| corner | load | "
              + " | ".join(f"{cell} X rise | {cell} X fall | {cell} slowest input" for cell in VOTERS)
              + f" | {KIT_VOTER} {CHECK_ARC[0]} under {CHECK_ARC[1]} | kit Liberty, two NAND2 stages |",
              "|---" * 10 + "|"]
    for corner, figures in corners.items():
        for load in LOADS:
            row = []
            for cell in VOTERS:
                delays = figures["voters"][cell][load]["delay_ps"]
                for edge in EDGES:
                    value, pin, _, side = worst(delays, (edge,))
                    row.append(f"{value:.1f} ({pin}, {side})")
                value, pin, edge, side = worst(delays)
                row.append(f"{pin} ({edge} under {side}, {value:.1f})")
            delays = figures["voters"][KIT_VOTER][load]["delay_ps"][CHECK_ARC[0]]
            row.append(pair({edge: delays[edge][CHECK_ARC[1]] for edge in EDGES}))
            row.append(pair(figures["kit_liberty"]["voter"][load]))
            lines.append(f"| {corner} | {load} | " + " | ".join(row) + " |")

    lines += ["", "Voter supply energy per output transition, mean of an X rise / X fall over the inputs and side "
                  "states (fJ)", "",
              "| corner | " + " | ".join(f"{cell} {load}" for cell in VOTERS for load in LOADS)
              + " | " + " | ".join(f"{cell} rise 40 less 4 fF" for cell in VOTERS) + " | 36 fF V2 |",
              "|---" * (2 + 3 * len(VOTERS)) + "|"]
    for corner, figures in corners.items():
        voters = figures["voters"]
        row = [pair(voters[cell][load]["energy_fj"], 2) for cell in VOTERS for load in LOADS]
        row += [f"{added_energy(voters[cell], 'rise'):.2f}" for cell in VOTERS]
        row.append(f"{load_energy(corner):.2f}")
        lines.append(f"| {corner} | " + " | ".join(row) + " |")
    return "\n".join(lines)


def main(argv=None):
    given = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--out", default="build/study/drive_compare")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--lef", help="folder of our LEF files; by default lef/ and then build/lef")
    parser.add_argument("--extracted", default=str(ROOT / EXTRACTED), help="folder of the extracted netlists")
    parser.add_argument("--record", help="write the figures and their provenance to this JSON file")
    arguments = parser.parse_args(given)
    root = Path(arguments.out).resolve()
    began = monotonic()

    try:
        # The record names the commit, so the tree must be that commit for the whole run.
        if arguments.record:
            require_clean()
            commit = latch_compare.head_commit()

        paths = extracted((*ENABLES, VOTER, *KIT_VOTER_CELLS), arguments.extracted)
        paths[KIT_VOTER] = kit_voter(root / "netlists", paths)
        area, lefs = areas(arguments.lef)

        with concurrent.futures.ProcessPoolExecutor(max(1, arguments.jobs)) as pool:
            futures = {(cell, corner): pool.submit(latch_run, cell, corner, root, paths[cell])
                       for corner in spice.CORNERS for cell in ENABLES}
            futures.update({(cell, corner): pool.submit(voter_run, cell, corner, root, paths[cell])
                            for corner in spice.CORNERS for cell in VOTERS})

            # Read the kit Liberty while ngspice runs.
            references = {corner: kit_references(corner) for corner in spice.CORNERS}
            measured = {key: future.result() for key, future in futures.items()}
    except (StudyError, spice.SpiceError, measure.MeasureError, lef.LefError, LatchError, GateError) as error:
        print(f"drive_compare: {error}", file=sys.stderr)
        return 1

    corners = gather(measured, references)
    print(report(corners, area, lefs))
    try:
        check(corners)
    except StudyError as error:
        print(f"drive_compare: {error}", file=sys.stderr)
        return 1

    if arguments.record:
        try:
            require_clean()
            if latch_compare.head_commit() != commit:
                raise StudyError("HEAD moved during the run; run the study again")
            command = " ".join([COMMAND, shlex.join(given)]).strip()
            netlists = {cell: path for cell, path in paths.items() if cell != KIT_VOTER}
            print(f"wrote {write_record(arguments.record, command, commit, corners, netlists, area, lefs)}")
        except StudyError as error:
            print(f"drive_compare: {error}", file=sys.stderr)
            return 1
    print(f"ran in {monotonic() - began:.1f} s with {max(1, arguments.jobs)} jobs", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())

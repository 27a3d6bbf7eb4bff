import argparse
import functools
import importlib
import itertools
import json
import math
import re
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

import klayout.lay as lay
from liberty.parser import parse_liberty

from nipla import spice
from nipla.lef import LefError, macro
from nipla.study import phases as phase_study
from nipla.study import pulse_budget
from nipla.study.critical_charge import UPPER_FC, bench
from nipla.template import LAYERS, read_cell

CORNERS = tuple(spice.CORNERS)
TYPICAL = "typ_1p20V_25C"
UNITS = {"time_unit": "1ns", "leakage_power_unit": "1pW", "capacitive_load_unit": "1pf", "voltage_unit": "1V"}
EDGES = ("rise", "fall")
SUPPLIES = ("VDD", "VSS")
COPIES = ("a", "b", "c")
DRIVES = {1: "the unit output drive", 2: "twice the output drive", 4: "four times the output drive"}


class DatasheetError(Exception):
    pass


# CELL KINDS

@dataclass(frozen=True)
class Kind:
    function: str                 # paragraph, with {cell} and {drive}
    ports: dict                   # port to its use, in page order
    arcs: tuple                   # output, related pin, timing type, row label
    own: dict                     # input to the row label of its own energy
    slew: float                   # ns
    loads: tuple                  # pF, smaller and larger
    constrained: tuple = ()       # data and enable pin of setup, hold and pulse width
    timing_note: str = ""
    power_note: str = ""
    records: tuple = ()           # further sources of the page


LATCH_ARCS = (("Q", "P", "rising_edge", "P rising to Q"), ("Q", "D", "combinational", "D to Q"))
LATCH_OWN = {"P": "P pulse that leaves Q", "D": "D rise and fall while P is low"}
LATCH_NOTE = "D to Q is the delay of the open latch, while P is high."
LATCH_PORTS = {"D": "data", "P": "pulse enable from a phase line, transparent while high"}
SUPPLY_PORTS = {"VDD": "supply", "VSS": "ground"}
VOTES = ("A", "B", "C")

KINDS = {
    "latch": Kind(
        function=(
            "``{cell}`` is a pulsed latch{drive}. It is transparent while P is high, so Q follows D, and it "
            "holds the last value of D while P is low. P comes from ``pl_pgen_1`` on a phase line, and the "
            "latch closes on the falling edge of P, against which setup and hold are given."),
        ports={**LATCH_PORTS, "Q": "data output", **SUPPLY_PORTS},
        arcs=LATCH_ARCS, own=LATCH_OWN, slew=0.15, loads=(0.004, 0.03), constrained=("D", "P"),
        timing_note=LATCH_NOTE),
    "tmr": Kind(
        function=(
            "``{cell}`` holds one bit of a configuration chain in three pulsed-latch copies (A, B and C) "
            "and an inverting majority voter. Each copy has its own P inverter, is transparent while P is "
            "high and holds the complement of D on its storage node (``qa``, ``qb``, ``qc``) while P is low. "
            "Q is the inverted majority of the three storage nodes, so Q follows D and one upset copy is "
            "outvoted."),
        ports={**LATCH_PORTS, "Q": "voted output", **SUPPLY_PORTS},
        arcs=LATCH_ARCS, own=LATCH_OWN, slew=0.15, loads=(0.004, 0.03), constrained=("D", "P"),
        timing_note=LATCH_NOTE, records=("schematic", "critical-charge record")),
    "voter": Kind(
        function=(
            "``{cell}`` is a majority voter{drive}. X is high while at least two of A, B and C are high "
            "(X = AB + BC + CA). A mirror majority gate makes the complement of the majority, and an "
            "output inverter drives X."),
        ports={**{name: "vote input" for name in VOTES}, "X": "majority of A, B and C", **SUPPLY_PORTS},
        arcs=tuple(("X", name, "combinational", f"{name} to X") for name in VOTES),
        own={name: f"{name} rise and fall with X held" for name in VOTES}, slew=0.15, loads=(0.004, 0.03)),
    "pulse": Kind(
        function=(
            "``{cell}`` makes one high pulse on P for each rising edge of CLK{drive} and drives a phase "
            "line of pulsed latches. The pulse starts when a buffered CLK rises, and a replica of one "
            "latch copy's write ends it, so the width follows the write time of the latches across "
            "corners (pulse width note)."),
        ports={"CLK": "clock, one pulse for each rising edge", "P": "pulse to a phase line", **SUPPLY_PORTS},
        arcs=(("P", "CLK", "rising_edge", "CLK rising to P"),),
        own={"CLK": "CLK rise and fall besides the pulse"}, slew=0.05, loads=(0.02, 0.2),
        timing_note=(
            "For CLK rising to P the rise entry is the delay to the rising edge of P and the fall entry the "
            "delay to its falling edge, so their difference is the width of the pulse at the pin."),
        power_note="The Liberty splits the energy of one pulse evenly between the two edges of P.",
        records=("pulse budget record",)),
    "phases": Kind(
        function=(
            "``{cell}`` makes one pulse on each of P1, P2, P3 and P4 in turn for each rising edge of CLK{drive} "
            "and drives four phase lines of pulsed latches. Each line's far end comes back on its R pin, and a "
            "phase starts once both ends of the phase before it have fallen, so two phases never overlap. "
            "Phase 1 starts once CLK has risen and the phase 4 line is low. A clock too fast for the sequence "
            "delays phase 1 and drops edges. Each pulse is ended by a replica of one latch copy's write, as in "
            "``pl_pgen_1``. An open R pin is pulled low inside the cell, and the phase then starts from the near "
            "end of the line before it."),
        ports={"CLK": "clock, one sequence for each rising edge",
               **{f"P{phase}": f"phase {phase} to its line" for phase in range(1, 5)},
               **{f"R{phase}": f"far end of the phase {phase} line" for phase in range(1, 5)}, **SUPPLY_PORTS},
        arcs=tuple((f"P{phase}", "CLK", "rising_edge", f"CLK rising to P{phase}") for phase in range(1, 5)),
        own={"CLK": "CLK rise and fall besides the phases"}, slew=0.05, loads=(0.05, 0.18),
        timing_note=(
            "For CLK rising to a phase the rise entry is the delay to the rising edge of the phase and the fall "
            "entry the delay to its falling edge. Each R pin was tied to its own output, as on a line of no "
            "length."),
        power_note="The Liberty shares the energy of one sequence evenly among the four phases and splits each share between its two edges.",
        records=("phase controller record",)),
}
FAMILIES = {"pl_lat": "latch", "tplat": "tmr", "maj3": "voter", "pl_pgen": "pulse", "pl_phgen4": "phases"}


def family_of(cell):
    """Family, kind and drive of a cell named FAMILY_DRIVE."""
    match = re.fullmatch(r"(\w+?)_(\d+)", cell)
    if not match or match.group(1) not in FAMILIES:
        raise DatasheetError(f"{cell}: no cell kind for this name")
    return match.group(1), FAMILIES[match.group(1)], int(match.group(2))


def drive_words(drive):
    return DRIVES.get(drive, f"{drive} times the unit output drive")


@dataclass(frozen=True)
class Views:
    libraries: dict                               # corner to Liberty file
    lef: Path                                     # folder of CELL.lef
    gds: Path                                     # folder of CELL.gds
    pictures: Path                                # folder for CELL.png
    records: Path = Path("doc/datasheets")        # folder of CELL.qcrit.json
    schematics: Path = Path("cells")
    pulse_record: Path = Path("doc/pulse_budget.json")
    phase_record: Path = Path("doc/phases.json")


# LIBERTY

def value(item):
    return getattr(item, "value", item)


def close(first, second):
    return math.isclose(first, second, rel_tol=1e-6, abs_tol=1e-12)


@functools.lru_cache(maxsize=8)
def parsed(text):
    return parse_liberty(text)


def read_library(path, corner):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no Liberty file for {corner}")
    try:
        library = parsed(path.read_text())
    except Exception as error:
        raise DatasheetError(f"{path}: unreadable Liberty ({error})") from None
    units = {attribute.name: attribute.value for attribute in library.attributes}
    for name, expected in UNITS.items():
        found = units.get(name)
        found = "".join(str(value(part)) for part in found) if isinstance(found, list) else str(value(found))
        if found.lower() != expected.lower():
            raise DatasheetError(f"{path}: {name} is {found}, not {expected}")
    conditions = str(value(units.get("default_operating_conditions")))
    if conditions != corner:
        raise DatasheetError(f"{path}: operating conditions {conditions}, not {corner}")
    return library


def cell_group(library, path, cell):
    """The cell group of a library, or None when the library has no such cell."""
    cells = library.get_groups("cell", cell)
    if len(cells) > 1:
        raise DatasheetError(f"{path}: {len(cells)} cells named {cell}")
    return cells[0] if cells else None


def pin(cell, name, where):
    pins = cell.get_groups("pin", name)
    if len(pins) != 1:
        raise DatasheetError(f"{where}: {len(pins)} pins named {name}")
    return pins[0]


def arc(group, related, kind, where):
    found = [timing for timing in group.get_groups("timing")
             if related_pin(timing) == related and str(value(timing.get("timing_type"))) == kind]
    if len(found) != 1:
        raise DatasheetError(f"{where}: {len(found)} {kind} arcs from {related}")
    return found[0]


def entry(group, name, where, *points):
    """One entry of a table with one or two indices, at index values that must be among its indices."""
    tables = group.get_groups(name)
    if len(tables) != 1:
        raise DatasheetError(f"{where}: {len(tables)} {name} tables")
    table = tables[0]
    try:
        values = table.get_array("values")
        indices = [table.get_array(f"index_{axis}")[0] for axis in range(1, len(points) + 1)]
    except Exception as error:
        raise DatasheetError(f"{where}: unreadable {name} table ({error})") from None
    shape = tuple(len(index) for index in indices) if len(points) == 2 else (1, len(indices[0]))
    if values.shape != shape:
        raise DatasheetError(f"{where}: {name} holds {values.shape[0]}x{values.shape[1]} values, "
                             f"not {shape[0]}x{shape[1]}")
    places = []
    for index, point in zip(indices, points):
        found = [place for place, item in enumerate(index) if close(item, point)]
        if not found:
            raise DatasheetError(f"{where}: {name} has no index point {point:g}")
        places.append(found[0])
    found = float(values[tuple(places) if len(places) == 2 else (0, places[0])])
    if not math.isfinite(found):
        raise DatasheetError(f"{where}: {name} holds {found}")
    return found


def number(group, key, where):
    try:
        found = float(value(group[key]))
    except (KeyError, TypeError, ValueError):
        raise DatasheetError(f"{where}: no {key}") from None
    if not math.isfinite(found):
        raise DatasheetError(f"{where}: {key} is not finite")
    return found


def related_pin(group):
    found = group.get("related_pin")
    return None if found is None else str(value(found))


def powers(group, related, where):
    """Internal power groups of a pin, those of one arc or, for related None, the pin's own."""
    found = [power for power in group.get_groups("internal_power") if related_pin(power) == related]
    if not found:
        raise DatasheetError(f"{where}: no internal power" + (f" from {related}" if related else ""))
    return found


def figures(cell, kind, where):
    """Figures of one cell at one corner, in ps, fF, pW and fJ."""
    found = {"area": number(cell, "area", where), "leakage": number(cell, "cell_leakage_power", where),
             "direction": {}, "capacitance": {}, "max_load": {}, "delay": {}, "transition": {}, "energy": {},
             "own": {}}
    signals = [name for name in kind.ports if name not in SUPPLIES]
    names = sorted(str(value(group.args[0])) for group in cell.get_groups("pin"))
    if names != sorted(signals):
        raise DatasheetError(f"{where}: pins {' '.join(names)} are not {' '.join(signals)}")

    # Pins
    for name in signals:
        group = pin(cell, name, where)
        found["direction"][name] = str(value(group.get("direction"))).lower()
        if found["direction"][name] not in ("input", "output", "inout"):
            raise DatasheetError(f"{where}: pin {name} has no direction")
        if found["direction"][name] == "input":
            found["capacitance"][name] = 1e3 * number(group, "capacitance", f"{where} {name}")
        if found["direction"][name] == "output":
            found["max_load"][name] = 1e3 * number(group, "max_capacitance", f"{where} {name}")

    # Arcs
    small = kind.loads[0]
    for output, related, timing_type, label in kind.arcs:
        group = pin(cell, output, where)
        place = f"{where} {related} to {output}"
        timing = arc(group, related, timing_type, f"{where} {output}")
        for load, edge in itertools.product(kind.loads, EDGES):
            found["delay"][label, load, edge] = 1e3 * entry(timing, f"cell_{edge}", place, kind.slew, load)
            found["transition"][label, load, edge] = 1e3 * entry(timing, f"{edge}_transition", place,
                                                                 kind.slew, load)
        states = powers(group, related, place)
        found["energy"][label] = {edge: 1e3 * max(entry(state, f"{edge}_power", place, kind.slew, small)
                                                  for state in states) for edge in EDGES}

    # Own energy of inputs
    for name in kind.own:
        place = f"{where} {name}"
        states = powers(pin(cell, name, where), None, place)
        found["own"][name] = 1e3 * max(sum(entry(state, f"{edge}_power", place, kind.slew) for edge in EDGES)
                                       for state in states)

    # Setup, hold and pulse width
    if kind.constrained:
        data, enable = kind.constrained
        for label, timing_type in (("setup", "setup_falling"), ("hold", "hold_falling")):
            timing = arc(pin(cell, data, where), enable, timing_type, f"{where} {data}")
            found[label] = {edge: 1e3 * entry(timing, f"{edge}_constraint", f"{where} {label}",
                                              kind.slew, kind.slew) for edge in EDGES}
        timing = arc(pin(cell, enable, where), enable, "min_pulse_width", f"{where} {enable}")
        found["width"] = 1e3 * entry(timing, "rise_constraint", f"{where} pulse width", kind.slew)
    return found


def slowest(found, kind):
    """Largest delay of every arc and edge at the larger load."""
    return max(found["delay"][label, kind.loads[-1], edge] for *_, label in kind.arcs for edge in EDGES)


def siblings(library, path, cell, kind):
    """Figures of the other drives of a cell's family that the library holds."""
    family, _, _ = family_of(cell)
    others = []
    for group in library.get_groups("cell"):
        name = str(value(group.args[0]))
        match = re.fullmatch(rf"{re.escape(family)}_(\d+)", name)
        if match and name != cell:
            others.append((int(match.group(1)), name, figures(group, kind, f"{path}: {name}")))
    return sorted(others)


# PICTURE

STYLE = (  # layer, colour, dither pattern, colour name; later layers are drawn on top
    ("NWell", 0x888888, 1, None),
    ("pSD", 0xcc9900, 1, None),
    ("prBoundary", 0x000000, 1, None),
    ("Activ", 0x00aa00, 9, "green"),
    ("GatPoly", 0xcc0000, 0, "red"),
    ("Cont", 0x000000, 0, "black"),
    ("Metal1", 0x0066ff, 8, "blue"),
    ("Via1", 0x330066, 0, "dark violet"),
    ("Metal2", 0x9933cc, 4, "violet"),
    ("Metal1.text", 0x000000, 1, None),
    ("Metal2.text", 0x000000, 1, None),
)
VIEW_CONFIG = {"background-color": "#ffffff", "grid-visible": "false", "text-visible": "true",
               "default-text-size": "0.3", "text-font": "0", "apply-text-trans": "false"}
PIXELS_PER_UM = 100
OVERSAMPLING = 3
FRAME_UM = 0.3


def render(gds, cell, out):
    """Picture of the cell of a GDS file, at a fixed scale and with fixed layer colours."""
    gds, out = Path(gds), Path(out)
    _, top = read_cell(gds, cell, DatasheetError)
    box = top.dbbox()
    if box.empty():
        raise DatasheetError(f"{gds}: cell {cell} is empty")
    box = box.enlarged(FRAME_UM)

    view = lay.LayoutView()
    for key, setting in VIEW_CONFIG.items():
        view.set_config(key, setting)
    index = view.load_layout(str(gds), False)
    view.select_cell(view.cellview(index).layout().cell(cell).cell_index(), index)
    view.clear_layers()
    for name, colour, dither, _ in STYLE:
        node = lay.LayerPropertiesNode()
        node.source = "{}/{}@1".format(*LAYERS[name])
        node.fill_color = node.frame_color = colour
        node.dither_pattern = dither
        view.insert_layer(view.end_layers(), node)
    view.max_hier()

    out.parent.mkdir(parents=True, exist_ok=True)
    try:
        view.save_image_with_options(str(out), round(box.width() * PIXELS_PER_UM),
                                     round(box.height() * PIXELS_PER_UM), 1, OVERSAMPLING, 0, box, False)
    except RuntimeError as error:
        raise DatasheetError(f"{out}: picture not written ({error})") from None
    return out


def legend():
    filled = [f"{name} {colour}" for name, _, _, colour in STYLE if colour]
    outlined = [name for name, _, _, colour in STYLE if not colour and not name.endswith(".text")]
    filled[0] = filled[0].replace(" ", " is ", 1)
    return f"{series(filled)}. {series(outlined)} are drawn as outlines, and the pin labels are shown."


# STUDY RECORDS

def source(record):
    text = f"``{record['command']}`` on commit {record['commit'][:7]}"
    if record["uncommitted"]:
        text += f", with uncommitted changes in {', '.join(f'``{name}``' for name in record['uncommitted'])}"
    return text


def read_pulse_record(path, corners):
    """Width of the pulse at the far latch at each corner, from a pulse budget record."""
    try:
        record = pulse_budget.read_record(path)
    except pulse_budget.BudgetError as error:
        raise DatasheetError(str(error)) from None
    widths = {}
    for corner in corners:
        line = record["corners"][corner]["line"]
        if line["runt"]:
            raise DatasheetError(f"{path}: the far pulse at {corner} is a runt and has no width")
        writes = record["corners"][corner]["least_write_ps"][pulse_budget.LATCH]
        widths[corner] = (line["width_ps"], max(writes.values()))
    return record, widths


def read_phase_record(path, corners):
    """Figures of the phase bench at each corner, from a phase controller record."""
    try:
        record = phase_study.read_record(path)
    except phase_study.StudyError as error:
        raise DatasheetError(str(error)) from None
    return record, {corner: record["corners"][corner] for corner in corners}


def read_record(path, nets):
    """Critical-charge rows of a study record, which must cover exactly the given nets at both bits."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no critical-charge record")
    try:
        record = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: unreadable record ({error})") from None
    if not isinstance(record, dict):
        raise DatasheetError(f"{path}: the record is no object")
    for key in ("command", "commit", "corner", "netlist", "nodes", "uncommitted"):
        if key not in record:
            raise DatasheetError(f"{path}: no {key}")
    if not re.fullmatch(r"[0-9a-f]{40}", str(record["commit"])):
        raise DatasheetError(f"{path}: commit is not a 40-digit hash")
    if record["corner"] != TYPICAL:
        raise DatasheetError(f"{path}: corner {record['corner']}, not {TYPICAL}")
    if not isinstance(record["uncommitted"], list):
        raise DatasheetError(f"{path}: uncommitted is no list")

    charges = {}
    for row in record["nodes"] if isinstance(record["nodes"], list) else [None]:
        if not isinstance(row, dict) or not {"node", "copy", "bit", "qcrit_fc"} <= set(row):
            raise DatasheetError(f"{path}: a node row lacks node, copy, bit or qcrit_fc")
        key = (str(row["node"]).lower(), row["bit"])
        if row["bit"] not in (0, 1) or key in charges:
            raise DatasheetError(f"{path}: node {row['node']} has a bad or repeated bit")
        charge = row["qcrit_fc"]
        if charge != f"> {UPPER_FC:g}" and not (isinstance(charge, (int, float)) and not isinstance(charge, bool)
                                                and 0 < charge <= UPPER_FC):
            raise DatasheetError(f"{path}: node {row['node']} has charge {charge!r}")
        if row["copy"] not in (*COPIES, "shared"):
            raise DatasheetError(f"{path}: node {row['node']} has copy {row['copy']!r}")
        charges[key] = row

    wanted = {(net.lower(), bit) for net in nets for bit in (0, 1)}
    missing = sorted(wanted - set(charges))
    extra = sorted(set(charges) - wanted)
    if missing:
        raise DatasheetError(f"{path}: no charge for {', '.join(f'{net} at bit {bit}' for net, bit in missing)}")
    if extra:
        raise DatasheetError(f"{path}: {', '.join(f'{net} at bit {bit}' for net, bit in extra)} not in the netlist")
    seu = bench()
    for net in nets:
        expected = seu.copy_of(net) or "shared"
        for bit in (0, 1):
            if charges[(net.lower(), bit)]["copy"] != expected:
                raise DatasheetError(f"{path}: node {net} is marked {charges[(net.lower(), bit)]['copy']}, "
                                     f"not {expected}")
    for key in ("rise_ps", "fall_ps", "resolution_fc"):
        found = record.get(key)
        if not isinstance(found, (int, float)) or isinstance(found, bool) or not math.isfinite(found):
            raise DatasheetError(f"{path}: no {key}")
    return record, charges


def netlist_nets(path):
    seu = bench()
    try:
        ports, nets, _ = seu.read_cell(path)
        return seu.strike_nodes(ports, nets)
    except seu.BenchError as error:
        raise DatasheetError(str(error)) from None


def group_of(net):
    return bench().copy_of(net) or "z"


# STORAGE NODE SPACING

def box_distance(first, second):
    dx = max(0.0, second[0] - first[2], first[0] - second[2])
    dy = max(0.0, second[1] - first[3], first[1] - second[3])
    return math.hypot(dx, dy)


def smallest_distance(diffusions):
    """Least distance (um) between the diffusions of two storage nodes, and that pair."""
    if not isinstance(diffusions, dict):
        raise DatasheetError("storage diffusions are no mapping")
    for node in (f"q{copy}" for copy in COPIES):
        boxes = diffusions.get(node)
        if not boxes:
            raise DatasheetError(f"no diffusion for storage node {node}")
        for box in boxes:
            if (len(box) != 4 or not all(isinstance(x, (int, float)) and math.isfinite(x) for x in box)
                    or box[0] >= box[2] or box[1] >= box[3]):
                raise DatasheetError(f"storage node {node}: bad box {box!r}")
    best = None
    for first, second in itertools.combinations((f"q{copy}" for copy in COPIES), 2):
        distance = min(box_distance(one, other) for one in diffusions[first] for other in diffusions[second])
        if best is None or distance < best[0]:
            best = (distance, (first, second))
    return best


def layout_diffusion(cell):
    try:
        module = importlib.import_module(f"nipla.layout.{cell}")
        return module.storage_diffusion()
    except (ImportError, AttributeError) as error:
        raise DatasheetError(f"nipla.layout.{cell}: no storage_diffusion ({error})") from None


# TEXT

def table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header, *rows]:
        lines += [f"   {'*' if index == 0 else ' '} - {entry}".rstrip() for index, entry in enumerate(row)]
    return "\n".join(lines)


def corner_table(corners, rows):
    return table(("Figure", *corners), rows, (40, *[60 // len(corners)] * len(corners)))


def paragraph(*sentences):
    return textwrap.fill(" ".join(sentences), width=100, break_long_words=False, break_on_hyphens=False)


def series(items):
    items = list(items)
    return items[0] if len(items) == 1 else f"{', '.join(items[:-1])} and {items[-1]}"


def heading(title, mark="-"):
    return f"{title}\n{mark * len(title)}"


def whole(number):
    text = f"{number:.0f}"
    return "0" if text == "-0" else text


def pair(values, digits=whole):
    return f"{digits(values['rise'])} / {digits(values['fall'])}"


def energy(number):
    text = f"{number:.1f}" if abs(number) >= 1 else f"{number:.2f}"
    return text.replace("-0.00", "0.00")


def femto(load):
    return f"{load * 1e3:g}"


def capacitance_text(capacitance):
    return "" if capacitance is None else f"{capacitance:.2f}"


def charge_text(row):
    charge = row["qcrit_fc"]
    return charge if isinstance(charge, str) else f"{charge:.1f}"


# SECTIONS

def timing_sections(cell, kind, found, names):
    corners = list(found)
    rows = []
    for output, _, _, label in kind.arcs:
        for load in kind.loads:
            rows.append((f"{label} delay, {femto(load)} fF",
                         *[pair({edge: found[corner]["delay"][label, load, edge] for edge in EDGES})
                           for corner in corners]))
        for load in kind.loads:
            rows.append((f"{label} transition, {femto(load)} fF",
                         *[pair({edge: found[corner]["transition"][label, load, edge] for edge in EDGES})
                           for corner in corners]))
    outputs = sorted({output for output, *_ in kind.arcs})
    text = [
        heading("Timing"),
        paragraph(
            f"The figures are read from the Liberty files {series(f'``{name}``' for name in names)}",
            f"at {kind.slew * 1e3:g} ps input transition, into {femto(kind.loads[0])} and {femto(kind.loads[1])}",
            f"fF. Each entry gives rise / fall in ps, for the edge of {series(outputs)}.",
            kind.timing_note),
        corner_table(corners, rows),
    ]
    if kind.constrained:
        data, enable = kind.constrained
        rows = [
            (f"Setup of {data} to {enable} falling", *[pair(found[corner]["setup"]) for corner in corners]),
            (f"Hold of {data} after {enable} falling", *[pair(found[corner]["hold"]) for corner in corners]),
            (f"Least {enable} pulse width", *[whole(found[corner]["width"]) for corner in corners]),
        ]
        text += [
            paragraph(
                f"Setup and hold are taken at {kind.slew * 1e3:g} ps on both {data} and {enable}, and a rise or",
                f"fall entry refers to the edge of {data}. The least pulse width is the narrowest high pulse",
                f"on {enable}, with {kind.slew * 1e3:g} ps edges, that writes both levels over the opposite one."),
            corner_table(corners, rows),
        ]
    return text


def power_sections(kind, found):
    corners = list(found)
    rows = [("Leakage (pW)", *[whole(found[corner]["leakage"]) for corner in corners])]
    for output, _, _, label in kind.arcs:
        rows.append((f"{label} energy (fJ)",
                     *[pair(found[corner]["energy"][label], energy) for corner in corners]))
    for name, label in kind.own.items():
        rows.append((f"{label} (fJ)", *[energy(found[corner]["own"][name]) for corner in corners]))
    return [
        heading("Power"),
        paragraph(
            "Leakage is the cell leakage power of the Liberty files. The internal energy of an arc is read at",
            f"{kind.slew * 1e3:g} ps input transition and {femto(kind.loads[0])} fF, and where the Liberty",
            "gives it for several states of the other inputs the largest is kept. The own energy of an input",
            "is the energy booked on the pin itself for one rise and one fall, also the largest over its",
            "states.",
            kind.power_note),
        corner_table(corners, rows),
    ]


def load_text(found):
    return " and ".join(f"{whole(load)} fF on {name}" for name, load in sorted(found["max_load"].items()))


def drive_section(cell, kind, area, found, others):
    load = femto(kind.loads[-1])
    sentences = []
    for drive, name, figures_of in others:
        sentences += [
            f"``{name}`` has the same function with {drive_words(drive)}. It takes",
            f"{figures_of['area']:.2f} um2, drives up to {load_text(figures_of)} and its slowest delay into",
            f"{load} fF at {TYPICAL} is {whole(slowest(figures_of, kind))} ps, against {area:.2f} um2, up to",
            f"{load_text(found)} and {whole(slowest(found, kind))} ps for ``{cell}``."]
    return [heading("Other drives"), paragraph(*sentences)]


def pulse_section(record, widths):
    corners = list(widths)
    return [
        heading("Pulse width at the far latch"),
        paragraph(
            "The generator drives the phase line model of the pulse width note (section Phase line model),",
            "and the width of the pulse at 50 % of VDD is read at the P pin of the far latch. The least",
            f"write pulse is the narrowest pulse of the same shape that writes all three copies of ``{pulse_budget.LATCH}``",
            "at that latch, the larger of its two levels. It is shorter than the least pulse width of the",
            f"``{pulse_budget.LATCH}`` page, which is taken with 150 ps edges. The figures come from {source(record)}."),
        corner_table(corners, [
            ("Width at the far latch (ps)", *[whole(widths[corner][0]) for corner in corners]),
            (f"Least write pulse of ``{pulse_budget.LATCH}`` (ps)", *[whole(widths[corner][1]) for corner in corners]),
            ("Margin (ps)", *[whole(widths[corner][0] - widths[corner][1]) for corner in corners])]),
    ]


def phase_section(record, figures):
    corners = list(figures)
    slow = next(corner for corner in corners if corner.startswith("slow"))
    rows = [(f"Width of P{phase} at the far latch (ps)", *[whole(figures[corner][f"width{phase}_ps"]) for corner in corners])
            for phase in range(1, 5)]
    rows += [("Least write pulse of ``tplat_1`` (ps)", *[whole(figures[corner]["least_write_ps"]) for corner in corners]),
             ("Width margin (ps)", *[whole(figures[corner]["width_margin_ps"]) for corner in corners]),
             *[(f"Gap from P{pair[0]} to P{pair[1]} (ps)", *[whole(figures[corner][f"gap{pair}_ps"]) for corner in corners])
               for pair in ("12", "23", "34")],
             ("Wrap from P4 to P1 at 500 MHz (ps)", *[whole(figures[corner]["wrap_ps"]) for corner in corners]),
             ("t_CQ + t_hold of ``tplat_1`` (ps)", *[whole(figures[corner]["loop_ps"]) for corner in corners]),
             ("Gap margin (ps)", *[whole(figures[corner]["gap_margin_ps"]) for corner in corners]),
             ("Lowest peak (share of VDD)", *[f"{figures[corner]['peak_share']:.2f}" for corner in corners]),
             ("Sequence period (ps)", *[whole(figures[corner]["sequence_ps"]) for corner in corners]),
             ("Highest clock (MHz)", *[whole(figures[corner]["fmax_mhz"]) for corner in corners])]
    return [
        heading("Phases at the far latch"),
        paragraph(
            "Each output drives the phase line model of the pulse width note (section Phase line model) with",
            "its R pin on the far end, and CLK runs at 500 MHz. Widths and gaps are read at 50 % of VDD at the",
            "far end. A gap runs from the fall of one phase to the rise of the next, and the wrap from P4 to the",
            "next P1. The least write pulse and t_CQ + t_hold come from the pulse budget record. The sequence",
            "period is the time from one P1 to the next when every edge waits for phase 4. The highest clock is",
            "the one at which the sequence still fits the period and the widest pulse with t_CQ + t_hold fits a",
            f"quarter of it, {whole(figures[slow]['fmax_mhz'])} MHz at {slow}. The figures come from {source(record)}."),
        corner_table(corners, rows),
    ]


def charge_sections(cell, record, charges, nets, distance, pair_of):
    rows = []
    for net in sorted(nets, key=lambda net: (group_of(net), net.lower())):
        zero, one = charges[(net.lower(), 0)], charges[(net.lower(), 1)]
        copy = "shared" if zero["copy"] == "shared" else zero["copy"].upper()
        rows.append((f"``{net}``", copy, charge_text(zero), charge_text(one)))
    return [
        heading("Critical charge"),
        paragraph(
            f"A double-exponential current with {record['rise_ps']:g} ps rise and",
            f"{record['fall_ps']:g} ps fall time constants is injected on one node at a time during",
            "a hold, with D opposite to the stored bit, in the direction that pulls the node away from",
            "its level. For a node of one copy the table gives the least charge that flips that copy's",
            "stored bit, which the voter then masks. The voter's nodes and Q are shared by the three",
            "copies, and for them the table gives the least charge that drives Q past half of VDD at",
            f"any time. Charges are bisected to {record['resolution_fc']:g} fC up to {UPPER_FC:g} fC",
            f"at {TYPICAL}. The stored bit is the value of Q. The figures come from {source(record)},",
            f"on ``{record['netlist']}``."),
        table(("Node", "Copy", "Stored 0 (fC)", "Stored 1 (fC)"), rows, (28, 16, 28, 28)),
        heading("Storage node spacing"),
        paragraph(
            "One particle track can deposit charge on neighbouring nodes, so the storage nodes of the",
            "three copies are placed apart. The smallest distance between the drain diffusions of two",
            f"storage nodes is {distance:.2f} um (``{pair_of[0]}`` to ``{pair_of[1]}``), from",
            f"``nipla/layout/{cell}.py``."),
    ]


# PAGE

def page(cell, views):
    """Text of the datasheet page of a cell; its picture is written to views.pictures."""
    family, kind_name, drive = family_of(cell)
    kind = KINDS[kind_name]
    corners = list(views.libraries)
    if TYPICAL not in corners:
        raise DatasheetError(f"no Liberty file for {TYPICAL}, which gives the pin capacitances")

    # LEF
    lef = Path(views.lef) / f"{cell}.lef"
    try:
        shape = macro(lef, cell)
    except LefError as error:
        raise DatasheetError(str(error)) from None
    if set(shape.pins) != set(kind.ports):
        raise DatasheetError(f"{lef}: pins {' '.join(shape.pins)} are not {' '.join(kind.ports)}")

    # LIBERTY
    found, names = {}, []
    for corner in corners:
        path = Path(views.libraries[corner])
        library = read_library(path, corner)
        group = cell_group(library, path, cell)
        if group is None:
            raise DatasheetError(f"{path}: no cell {cell}")
        found[corner] = figures(group, kind, f"{path}: {cell}")
        if not math.isclose(found[corner]["area"], shape.area, rel_tol=1e-4):
            raise DatasheetError(f"{path}: area of {cell} is {found[corner]['area']:g} um2, "
                                 f"not {shape.area:g} as in {lef}")
        for name, direction in found[corner]["direction"].items():
            if direction != shape.pins[name].lower():
                raise DatasheetError(f"{path}: {cell} pin {name} is {direction}, not {shape.pins[name].lower()}")
        names.append(path.name)
        if corner == TYPICAL:
            others = siblings(library, path, cell, kind)

    # RECORDS
    if kind_name == "pulse":
        pulse_record, widths = read_pulse_record(views.pulse_record, corners)
    if kind_name == "phases":
        phase_record, phase_figures = read_phase_record(views.phase_record, corners)
    if kind_name == "tmr":
        nets = netlist_nets(Path(views.schematics) / f"{cell}.cdl")
        record, charges = read_record(Path(views.records) / f"{cell}.qcrit.json", nets)
        distance, pair_of = smallest_distance(layout_diffusion(cell))

    render(Path(views.gds) / f"{cell}.gds", cell, Path(views.pictures) / f"{cell}.png")

    capacitances = found[TYPICAL]["capacitance"]
    for corner in corners:
        if found[corner]["max_load"] != found[TYPICAL]["max_load"]:
            raise DatasheetError(f"{views.libraries[corner]}: the max_capacitance of {cell} differs from that "
                                 f"of {TYPICAL}")
    ports = [(f"``{name}``", shape.pins[name].lower(), capacitance_text(capacitances.get(name)), use)
             for name, use in kind.ports.items()]
    drive_text = "" if drive == 1 else f" with {drive_words(drive)} of ``{family}_1``"
    sources = series(("Liberty files", "LEF", "GDS", *kind.records))
    header = (f"Generated by nipla/datasheet.py from the {sources} of {cell}. Do not edit; make datasheet "
              "rebuilds it in build/datasheets and its picture in build/doc.")
    sections = [
        textwrap.fill(header, width=100, initial_indent=".. ", subsequent_indent="   "),
        heading(cell, "="),
        paragraph(kind.function.format(cell=cell, drive=drive_text)),
        heading("Ports"),
        paragraph(f"Input capacitances are those of {TYPICAL}. The Liberty files let the cell drive up to",
                  f"{load_text(found[TYPICAL])} (``max_capacitance``, the same at every corner)."),
        table(("Port", "Direction", "Capacitance (fF)", "Use"), ports, (10, 12, 16, 62)),
        heading("Layout"),
        paragraph(
            f"The cell is {shape.width:.2f} um wide and {shape.height:.2f} um high, {shape.area:.2f} um2.",
            "The picture is drawn by KLayout from the GDS that ``make layout`` writes.", legend()),
        f".. image:: {cell}.png\n   :alt: Layout of {cell}",
        *timing_sections(cell, kind, found, names),
        *power_sections(kind, found),
    ]
    if others:
        sections += drive_section(cell, kind, shape.area, found[TYPICAL], others)
    if kind_name == "pulse":
        sections += pulse_section(pulse_record, widths)
    if kind_name == "phases":
        sections += phase_section(phase_record, phase_figures)
    if kind_name == "tmr":
        sections += charge_sections(cell, record, charges, nets, distance, pair_of)
    return "\n\n".join(sections) + "\n"


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nipla.datasheet",
                                     description="Write the datasheet page and layout picture of each cell.")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--out", required=True, help="folder for CELL.rst")
    parser.add_argument("--libs", default="lib", help="folder of nipla_CORNER.lib")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS, metavar="CORNER")
    parser.add_argument("--lef", default="lef", help="folder of CELL.lef")
    parser.add_argument("--gds", default="build/gds", help="folder of CELL.gds")
    parser.add_argument("--pictures", default="build/doc", help="folder for CELL.png")
    parser.add_argument("--records", default="doc/datasheets", help="folder of CELL.qcrit.json")
    parser.add_argument("--schematics", default="cells", help="folder of CELL.cdl")
    parser.add_argument("--pulse-record", default="doc/pulse_budget.json")
    arguments = parser.parse_args(argv)

    views = Views(libraries={corner: Path(arguments.libs) / f"nipla_{corner}.lib" for corner in arguments.corners},
                  lef=Path(arguments.lef), gds=Path(arguments.gds), pictures=Path(arguments.pictures),
                  records=Path(arguments.records), schematics=Path(arguments.schematics),
                  pulse_record=Path(arguments.pulse_record))
    for cell in arguments.cells:
        try:
            text = page(cell, views)
        except DatasheetError as error:
            print(f"datasheet: {error}", file=sys.stderr)
            return 1
        out = Path(arguments.out) / f"{cell}.rst"
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
        print(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())

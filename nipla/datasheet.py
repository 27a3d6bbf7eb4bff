import argparse
import importlib
import itertools
import json
import math
import re
import sys
import textwrap
from pathlib import Path

from liberty.parser import parse_liberty

from nipla.study.critical_charge import UPPER_FC, bench

CORNER = "typ_1p20V_25C"
SLEW_NS = 0.15
LOAD_PF = 0.004
UNITS = {"time_unit": "1ns", "leakage_power_unit": "1pW", "capacitive_load_unit": "1pf"}
COPIES = ("a", "b", "c")

FUNCTION = {
    "tplat_1": (
        "``tplat_1`` holds one bit of a configuration chain in three pulsed-latch copies (A, B and C) "
        "and an inverting majority voter. Each copy has its own P inverter, is transparent while P is "
        "high and holds the complement of D on its storage node (``qa``, ``qb``, ``qc``) while P is low. "
        "Q is the inverted majority of the three storage nodes, so Q follows D and one upset copy is "
        "outvoted."
    ),
}
PORTS = {
    "tplat_1": {
        "D": "data",
        "P": "pulse enable from a phase line, transparent while high",
        "Q": "voted output",
        "VDD": "supply",
        "VSS": "ground",
    },
}


class DatasheetError(Exception):
    pass


def value(item):
    return getattr(item, "value", item)


def close(first, second):
    return math.isclose(first, second, rel_tol=1e-6, abs_tol=1e-12)


# LEF

def read_lef(path, cell):
    """Width, height and port directions of one macro."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no LEF")
    text = path.read_text()
    macro = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$",
                      text, re.MULTILINE | re.DOTALL)
    if not macro:
        raise DatasheetError(f"{path}: no macro {cell}")
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", macro.group(1), re.MULTILINE)
    if not size:
        raise DatasheetError(f"{path}: {cell} has no SIZE")
    directions = dict(re.findall(r"^\s*PIN\s+(\S+)\s*$.*?^\s*DIRECTION\s+(\w+)\s*;", macro.group(1),
                                 re.MULTILINE | re.DOTALL))
    return float(size.group(1)), float(size.group(2)), directions


# LIBERTY

def read_cell(path, cell):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no Liberty file")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise DatasheetError(f"{path}: unreadable Liberty ({error})") from None
    units = {attribute.name: attribute.value for attribute in library.attributes}
    for name, expected in UNITS.items():
        found = units.get(name)
        found = "".join(str(value(part)) for part in found) if isinstance(found, list) else str(value(found))
        if found.lower() != expected.lower():
            raise DatasheetError(f"{path}: {name} is {found}, not {expected}")
    cells = library.get_groups("cell", cell)
    if len(cells) != 1:
        raise DatasheetError(f"{path}: {len(cells)} cells named {cell}")
    return cells[0]


def pin(cell, name, where):
    pins = cell.get_groups("pin", name)
    if len(pins) != 1:
        raise DatasheetError(f"{where}: {len(pins)} pins named {name}")
    return pins[0]


def arc(group, related, kind, where):
    found = [timing for timing in group.get_groups("timing")
             if str(value(timing["related_pin"])) == related and str(value(timing["timing_type"])) == kind]
    if len(found) != 1:
        raise DatasheetError(f"{where}: {len(found)} {kind} arcs from {related}")
    return found[0]


def table_at(timing, name, first, second, where):
    """One entry of a 2D table, at index values that must be in its indices."""
    table = timing.get_group(name)
    if table is None:
        raise DatasheetError(f"{where}: no {name} table")
    try:
        values = table.get_array("values")
        rows, columns = table.get_array("index_1")[0], table.get_array("index_2")[0]
    except Exception as error:
        raise DatasheetError(f"{where}: unreadable {name} table ({error})") from None
    row = [index for index, entry in enumerate(rows) if close(entry, first)]
    column = [index for index, entry in enumerate(columns) if close(entry, second)]
    if not row or not column:
        raise DatasheetError(f"{where}: {name} has no entry at {first}, {second}")
    return float(values[row[0], column[0]])


def number(group, key, where):
    try:
        found = float(group[key])
    except (KeyError, TypeError, ValueError):
        raise DatasheetError(f"{where}: no {key}") from None
    if not math.isfinite(found):
        raise DatasheetError(f"{where}: {key} is not finite")
    return found


def figures(path, cell):
    """Typical-corner figures, in ps, fF and pW."""
    library = read_cell(path, cell)
    where = f"{path}: {cell}"
    output, data, enable = (pin(library, name, where) for name in ("Q", "D", "P"))
    found = {"leakage_pw": number(library, "cell_leakage_power", where),
             "d_ff": 1e3 * number(data, "capacitance", f"{where} D"),
             "p_ff": 1e3 * number(enable, "capacitance", f"{where} P")}
    for label, related, kind in (("p_to_q", "P", "rising_edge"), ("d_to_q", "D", "combinational")):
        timing = arc(output, related, kind, f"{where} Q")
        for edge in ("rise", "fall"):
            found[f"{label}_{edge}_ps"] = 1e3 * table_at(timing, f"cell_{edge}", SLEW_NS, LOAD_PF, where)
    for label, kind in (("setup", "setup_falling"), ("hold", "hold_falling")):
        timing = arc(data, "P", kind, f"{where} D")
        for edge in ("rise", "fall"):
            found[f"{label}_{edge}_ps"] = 1e3 * table_at(timing, f"{edge}_constraint", SLEW_NS, SLEW_NS, where)
    return found


# CRITICAL CHARGE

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
    if record["corner"] != CORNER:
        raise DatasheetError(f"{path}: corner {record['corner']}, not {CORNER}")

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
    return record, charges


def netlist_nets(path):
    seu = bench()
    try:
        ports, nets, _ = seu.read_cell(path)
        return seu.strike_nodes(ports, nets)
    except seu.BenchError as error:
        raise DatasheetError(str(error)) from None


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


# PAGE

def table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header, *rows]:
        lines += [f"   {'*' if index == 0 else ' '} - {entry}".rstrip() for index, entry in enumerate(row)]
    return "\n".join(lines)


def charge_text(row):
    charge = row["qcrit_fc"]
    return charge if isinstance(charge, str) else f"{charge:.1f}"


def paragraph(*sentences):
    return textwrap.fill(" ".join(sentences), width=100, break_long_words=False, break_on_hyphens=False)


def page(cell, lib, lef, record_path, schematic, diffusions):
    width, height, directions = read_lef(lef, cell)
    if set(directions) != set(PORTS[cell]):
        raise DatasheetError(f"{lef}: pins {' '.join(sorted(directions))} are not {' '.join(PORTS[cell])}")
    found = figures(lib, cell)
    nets = netlist_nets(schematic)
    record, charges = read_record(record_path, nets)
    distance, pair = smallest_distance(diffusions)

    # PORTS
    capacitance = {"D": f"{found['d_ff']:.2f}", "P": f"{found['p_ff']:.2f}"}
    ports = [(f"``{name}``", directions[name].lower(), capacitance.get(name, ""), use)
             for name, use in PORTS[cell].items()]

    # TIMING
    timing = [(name, f"{found[key + '_rise_ps']:.0f}", f"{found[key + '_fall_ps']:.0f}") for name, key in (
        ("P rising to Q delay", "p_to_q"), ("D to Q delay, P high", "d_to_q"),
        ("Setup of D to P falling", "setup"), ("Hold of D after P falling", "hold"))]
    slew, load = f"{SLEW_NS * 1e3:.0f}", f"{LOAD_PF * 1e3:.0f}"

    # CRITICAL CHARGE
    rows = []
    for net in sorted(nets, key=lambda net: (group_of(net), net.lower())):
        zero, one = charges[(net.lower(), 0)], charges[(net.lower(), 1)]
        copy = "shared" if zero["copy"] == "shared" else zero["copy"].upper()
        rows.append((f"``{net}``", copy, charge_text(zero), charge_text(one)))
    uncommitted = record["uncommitted"]
    if not isinstance(uncommitted, list):
        raise DatasheetError(f"{record_path}: uncommitted is no list")
    source = f"``{record['command']}`` on commit {record['commit'][:7]}, on ``{record['netlist']}``"
    if uncommitted:
        source += f", with uncommitted changes in {', '.join(f'``{name}``' for name in uncommitted)}"

    sections = [
        f".. Generated by nipla/datasheet.py from the Liberty, LEF, schematic and critical-charge\n"
        f"   record of {cell}. Do not edit; run python -m nipla.datasheet --out doc/datasheets {cell}.",
        f"{cell}\n{'=' * len(cell)}",
        paragraph(FUNCTION[cell]),
        "Ports\n-----",
        table(("Port", "Direction", "Capacitance (fF)", "Use"), ports, (10, 12, 16, 62)),
        "Size and timing\n---------------",
        paragraph(
            f"The cell is {width:.2f} um wide and {height:.2f} um high, {width * height:.2f} um2.",
            f"The figures below are read from the Liberty file ``{Path(lib).name}`` ({CORNER}) at {slew} ps input",
            f"transition and {load} fF on Q. Setup and hold are taken at {slew} ps on both D and P.",
            "A rise or fall column refers to the edge of Q for delays and to the edge of D for setup",
            "and hold."),
        table(("Figure", "Rise (ps)", "Fall (ps)"), timing, (50, 25, 25)),
        paragraph(f"The cell leakage power in the Liberty file is {found['leakage_pw']:.0f} pW."),
        "Critical charge\n---------------",
        paragraph(
            f"A double-exponential current with {fmt(record, 'rise_ps')} ps rise and",
            f"{fmt(record, 'fall_ps')} ps fall time constants is injected on one node at a time during",
            "a hold, with D opposite to the stored bit, in the direction that pulls the node away from",
            "its level. For a node of one copy the table gives the least charge that flips that copy's",
            "stored bit, which the voter then masks. The voter's nodes and Q are shared by the three",
            "copies, and for them the table gives the least charge that drives Q past half of VDD at",
            f"any time. Charges are bisected to {fmt(record, 'resolution_fc')} fC up to {UPPER_FC:g} fC",
            f"at {CORNER}. The stored bit is the value of Q. The figures come from {source}."),
        table(("Node", "Copy", "Stored 0 (fC)", "Stored 1 (fC)"), rows, (28, 16, 28, 28)),
        "Storage node spacing\n--------------------",
        paragraph(
            "One particle track can deposit charge on neighbouring nodes, so the storage nodes of the",
            "three copies are placed apart. The smallest distance between the drain diffusions of two",
            f"storage nodes is {distance:.2f} um (``{pair[0]}`` to ``{pair[1]}``), from",
            f"``nipla/layout/{cell}.py``."),
    ]
    return "\n\n".join(sections) + "\n"


def fmt(record, key):
    found = record.get(key)
    if not isinstance(found, (int, float)) or isinstance(found, bool) or not math.isfinite(found):
        raise DatasheetError(f"critical-charge record: no {key}")
    return f"{found:g}"


def group_of(net):
    copy = bench().copy_of(net)
    return copy or "z"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nipla.datasheet")
    parser.add_argument("cells", nargs="+", metavar="CELL", choices=sorted(FUNCTION))
    parser.add_argument("--out", required=True, help="folder for CELL.rst")
    parser.add_argument("--lib", default=f"lib/nipla_{CORNER}.lib")
    parser.add_argument("--lef", default="lef", help="folder of CELL.lef")
    parser.add_argument("--records", default="doc/datasheets", help="folder of CELL.qcrit.json")
    parser.add_argument("--schematics", default="cells", help="folder of CELL.cdl")
    arguments = parser.parse_args(argv)
    for cell in arguments.cells:
        try:
            text = page(cell, arguments.lib, Path(arguments.lef) / f"{cell}.lef",
                        Path(arguments.records) / f"{cell}.qcrit.json",
                        Path(arguments.schematics) / f"{cell}.cdl", layout_diffusion(cell))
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

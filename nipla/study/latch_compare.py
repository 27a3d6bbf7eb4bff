import argparse
import concurrent.futures
import os
import shlex
import subprocess
import sys
from bisect import bisect_right
from pathlib import Path
from time import monotonic

from liberty.parser import parse_liberty

from nipla import lef, spice
from nipla.char import measure
from nipla.char.bench import EXTRACTED, RAMP, Deck, Ramp, netlist
from nipla.char.latch import SETTLE, pin_charge, ports, supply_energy
from nipla.study import record as study_record

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "signoff/nipla.toml"
LEF = ROOT / "lef"
KIT_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"

OWN_CELL = "pl_lat_1"
KIT_CELL = "sg13g2_dlhq_1"
ENABLES = {OWN_CELL: "P", KIT_CELL: "GATE"}

# GRID POINT
SLEW = 0.05              # ns, 20-80 % of the enable
LOAD = 0.004             # pF on Q

# TIMELINE (ns)
LEAD = 0.5               # D is at its new level this long before the enable starts to rise
AXES = ("input_net_transition", "total_output_net_capacitance")

# ENABLE PULSES (name, level of Q before, level after)
PULSES = (("write_rise", 0, 1), ("same_1", 1, 1), ("write_fall", 1, 0), ("same_0", 0, 0))
ENERGIES = tuple(name for name, _, _ in PULSES) + ("enable",)

# RECORD
COMMAND = "python -m nipla.study.latch_compare"
FED = ("nipla", "cells", "lef")         # a figure depends on these folders


class StudyError(Exception):
    pass


# BENCH

def events(ramp):
    """Start of each enable pulse and of its falling edge, and the window in which Q must settle.

    Each pulse is followed by a quiet window before anything else moves, so that its supply
    energy can be taken from the start of its rise to one window after the start of its fall."""
    window = ramp + SETTLE
    at = {"rise": 1.0}
    at["close_rise"] = at["rise"] + window
    at["same_1"] = at["close_rise"] + window
    at["close_same_1"] = at["same_1"] + window
    at["d_fall"] = at["close_same_1"] + window
    at["fall"] = at["d_fall"] + LEAD
    at["close_fall"] = at["fall"] + window
    at["same_0"] = at["close_fall"] + window
    at["close_same_0"] = at["same_0"] + window
    at["stop"] = at["close_same_0"] + window
    return at, window


def pulse_windows(at, window):
    """Start of the opening edge, start of the closing edge and end of the energy window of each pulse."""
    starts = {"write_rise": "rise", "same_1": "same_1", "write_fall": "fall", "same_0": "same_0"}
    found = {}
    for name, start in starts.items():
        close = at["close_" + start]
        found[name] = (at[start], close, close + window)
    return found


def sources(enable, vdd, ramp):
    at, _ = events(ramp)
    data = Ramp(vdd, 0).to(1, at["rise"] - LEAD).to(0, at["d_fall"])

    # The enable is high at the start, so that Q begins at the 0 that D holds.
    gate = Ramp(vdd, 1).to(0, 0.3)
    for start in ("rise", "same_1", "fall", "same_0"):
        gate.to(1, at[start], ramp).to(0, at["close_" + start], ramp)
    return {"D": data, enable: gate}


def delays(probe, index, enable, vdd, ramp):
    """Enable rise to Q rise and to Q fall, in ps; Q must start and end within 10 % of its rails."""
    at, window = events(ramp)
    time = probe.time
    gate = probe.voltage(enable, index)
    output = probe.voltage("Q", index)
    found = {}
    for edge, old, new in (("rise", 0, 1), ("fall", 1, 0)):
        start, end = at[edge], at[edge] + window
        for moment, level in ((start, old), (end, new)):
            value = measure.value_at(time, output, moment)
            if abs(value - level * vdd) > 0.1 * vdd:
                raise measure.MeasureError(f"Q is at {value:.3f} V at {moment:.3f} ns, not at {level * vdd:.2f} V")
        found[edge] = measure.delay(time, gate, output, vdd, "rise", edge, start, end) * 1e3
    return found


def energies(probe, index, enable, vdd, ramp, load=LOAD):
    """Supply energy of each enable pulse and the enable pin's charge times VDD, in fJ.

    The supply energy includes the charge of the load and the leakage over the window. The
    enable figure is taken over the opening half of the pulse that leaves Q at 0, as the
    characteriser takes its pin capacitance."""
    at, window = events(ramp)
    time = probe.time
    output = probe.voltage("Q", index)
    windows = pulse_windows(at, window)
    found = {}
    for name, old, new in PULSES:
        start, _, end = windows[name]
        before = measure.value_at(time, output, start)
        after = measure.value_at(time, output, end)
        for moment, value, level in ((start, before, old), (end, after, new)):
            if abs(value - level * vdd) > 0.1 * vdd:
                raise measure.MeasureError(f"{name}: Q is at {value:.3f} V at {moment:.3f} ns, not at {level * vdd:.2f} V")
        if old == new:
            low = measure.extreme(time, output, start, end, highest=False)
            high = measure.extreme(time, output, start, end)
            if max(high - old * vdd, old * vdd - low) > 0.1 * vdd:
                raise measure.MeasureError(f"{name}: Q moved to {low:.3f} to {high:.3f} V on a pulse that keeps it")
        found[name] = supply_energy(probe, index, vdd, start, end) * 1e3
    start, close, _ = windows["same_0"]
    found["enable"] = pin_charge(probe, enable, index, start, close) * vdd * 1e3
    bound = load * vdd * vdd * 1e3
    if found["write_rise"] <= bound:
        raise measure.MeasureError(f"write_rise takes {found['write_rise']:.2f} fJ, not more than "
                                   f"the {bound:.2f} fJ of the load alone")
    return found


def simulate(cell, corner, folder, path):
    vdd = spice.CORNERS[corner][1]
    ramp = SLEW * RAMP
    enable = ENABLES[cell]
    deck = Deck(cell, corner, ports(path, cell), f"{cell} {enable} to Q at {SLEW} ns and {LOAD} pF")
    index = deck.instance(sources(enable, vdd, ramp), {"Q": LOAD})
    at, _ = events(ramp)
    probe = deck.run(at["stop"], Path(folder) / corner / cell, path)
    try:
        return {"delay_ps": delays(probe, index, enable, vdd, ramp),
                "energy_fj": energies(probe, index, enable, vdd, ramp)}
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{cell} at {corner}: {error}") from None


# NETLISTS AND AREA

def extracted(cell, folder=ROOT / EXTRACTED):
    """The netlist that signoff extracted; the kit cell is extracted when it is missing."""
    path = Path(folder) / f"{cell}.spice"
    if cell == KIT_CELL and not path.is_file():
        try:
            done = subprocess.run(["signoff", "extract", CONFIG, cell], cwd=ROOT,
                                  capture_output=True, text=True, timeout=600)
        except FileNotFoundError:
            raise StudyError("signoff is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise StudyError(f"signoff extract {cell} ran past 10 minutes") from None
        if done.returncode != 0:
            last = (done.stdout + done.stderr).strip().splitlines()[-3:]
            raise StudyError(f"signoff extract {cell} exited with {done.returncode}: {' | '.join(last)}")
    return netlist(cell, folder)


# KIT LIBERTY

def bracket(index, value):
    """Lower node of the interval that holds value, and the share of the way to the next."""
    if len(index) < 2 or any(later <= earlier for earlier, later in zip(index, index[1:])):
        raise StudyError(f"index {list(index)} does not increase over two or more points")
    if not index[0] <= value <= index[-1]:
        raise StudyError(f"{value} lies outside the table, {index[0]} to {index[-1]}")
    lower = min(bisect_right(index, value) - 1, len(index) - 2)
    return lower, (value - index[lower]) / (index[lower + 1] - index[lower])


def bilinear(index_1, index_2, values, first, second):
    i, share_1 = bracket(index_1, first)
    j, share_2 = bracket(index_2, second)
    near = values[i][j] + share_2 * (values[i][j + 1] - values[i][j])
    far = values[i + 1][j] + share_2 * (values[i + 1][j + 1] - values[i + 1][j])
    return near + share_1 * (far - near)


def read_liberty(path):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: no such Liberty file")
    try:
        return parse_liberty(path.read_text())
    except Exception as error:      # the parser raises several kinds, none of them shared
        raise StudyError(f"{path}: unreadable Liberty ({type(error).__name__}: {error})") from None


def text(value):
    return str(getattr(value, "value", value))


def table_at(library, timing, key, slew, load, where):
    """One delay table of a timing group at the given slew (ns) and load (pF), in ps."""
    tables = timing.get_groups(key)
    if len(tables) != 1:
        raise StudyError(f"{where}: {len(tables)} {key} tables")
    table = tables[0]
    templates = library.get_groups("lu_table_template", text(table.args[0])) if table.args else []
    if len(templates) != 1:
        raise StudyError(f"{where}: {key} has no single template")
    axes = (text(templates[0].get("variable_1")), text(templates[0].get("variable_2")))
    if axes != AXES:
        raise StudyError(f"{where}: {key} has axes {axes}, not {AXES}")
    try:
        index_1, index_2 = (list((table if table.get(name) is not None else templates[0])
                                 .get_array(name).reshape(-1)) for name in ("index_1", "index_2"))
        values = table.get_array("values")
    except (AssertionError, TypeError, ValueError, AttributeError):
        raise StudyError(f"{where}: {key} has a value that is not a number, or rows of unequal length") from None
    if values.shape != (len(index_1), len(index_2)):
        raise StudyError(f"{where}: {key} has shape {values.shape}, its indices give {(len(index_1), len(index_2))}")
    return bilinear(index_1, index_2, values.tolist(), slew, load) * 1e3


def kit_reference(library, cell, enable, slew, load, where="Liberty"):
    """Enable rise to Q rise and fall (ps) and the area of cell."""
    cells = library.get_groups("cell", cell)
    if len(cells) != 1:
        raise StudyError(f"{where}: {len(cells)} cell groups named {cell}")
    where = f"{where} {cell}"
    pins = cells[0].get_groups("pin", "Q")
    if len(pins) != 1:
        raise StudyError(f"{where}: {len(pins)} pin groups named Q")
    arcs = [timing for timing in pins[0].get_groups("timing")
            if text(timing.get("related_pin")) == enable and text(timing.get("timing_type")) == "rising_edge"]
    if len(arcs) != 1:
        raise StudyError(f"{where}: {len(arcs)} rising_edge arcs from {enable} to Q")
    area = cells[0].get("area")
    if area is None:
        raise StudyError(f"{where}: no area")
    return {"rise": table_at(library, arcs[0], "cell_rise", slew, load, where),
            "fall": table_at(library, arcs[0], "cell_fall", slew, load, where),
            "area": float(area)}


# PROVENANCE

def head_commit(root=ROOT):
    return study_record.head(root, StudyError)


def require_clean(root=ROOT, folders=FED):
    """Refuse when the folders that feed a figure differ from HEAD, untracked files included."""
    changed = study_record.changed(root, folders, StudyError)
    if changed:
        shown = ", ".join(changed[:5]) + (", ..." if len(changed) > 5 else "")
        raise StudyError(f"uncommitted changes in {' '.join(folders)} ({shown}); "
                         "commit them first, so that the cited commit is the one that ran")


# RECORD

def read_record(path):
    """The record of a study run, with every field that a figure uses checked."""
    path = Path(path)
    record, fields = study_record.load(path, COMMAND, StudyError)
    field, numbers = fields.field, fields.numbers
    for key in ("slew_ns", "load_pf"):
        if not study_record.is_number(field(record, key, key)) or record[key] <= 0:
            raise StudyError(f"{path}: {key} is not a positive number")
    corners = field(record, "corners", "corners")
    if not isinstance(corners, dict) or list(corners) != list(spice.CORNERS):
        raise StudyError(f"{path}: corners must be {', '.join(spice.CORNERS)}, in that order")
    for corner, cells in corners.items():
        for cell in ENABLES:
            where = f"{corner} {cell}"
            numbers(field(cells, cell, where), "delay_ps", ("rise", "fall"), f"{where} delay_ps")
            numbers(field(cells, cell, where), "energy_fj", ENERGIES, f"{where} energy_fj")
        numbers(cells, "kit_liberty", ("rise", "fall"), f"{corner} kit_liberty")
    return record


def write_record(path, command, commit, measured, references, netlists):
    corners = {}
    for corner in spice.CORNERS:
        corners[corner] = {cell: measured[cell, corner] for cell in ENABLES}
        corners[corner]["kit_liberty"] = {edge: references[corner][edge] for edge in ("rise", "fall")}
    record = {
        "generated": f"by {COMMAND}; do not edit",
        "command": command,
        "commit": commit,
        "slew_ns": SLEW,
        "load_pf": LOAD,
        "netlists": {cell: {"path": os.path.relpath(netlist_path, ROOT), "sha256": study_record.digest(netlist_path)}
                     for cell, netlist_path in netlists.items()},
        "corners": corners,
    }
    return study_record.save(path, record, read_record)


# REPORT

def ratio(own, reference):
    """Slower edge of own over the slower edge of reference."""
    return max(own["rise"], own["fall"]) / max(reference["rise"], reference["fall"])


def main(argv=None):
    arguments_given = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--out", default="build/study/latch_compare")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--record", help="write the figures and their provenance to this JSON file")
    arguments = parser.parse_args(arguments_given)
    root = Path(arguments.out).resolve()
    began = monotonic()

    # The record names the commit, so the tree must be that commit for the whole run.
    if arguments.record:
        require_clean()
        commit = head_commit()

    paths = {cell: extracted(cell) for cell in ENABLES}
    own_area = lef.area(LEF / f"{OWN_CELL}.lef")

    with concurrent.futures.ProcessPoolExecutor(max(1, arguments.jobs)) as pool:
        futures = {(cell, corner): pool.submit(simulate, cell, corner, root, paths[cell])
                   for corner in spice.CORNERS for cell in ENABLES}

        # Read the kit Liberty while ngspice runs.
        references = {}
        for corner in spice.CORNERS:
            path = spice.kit() / KIT_LIBERTY.format(corner=corner)
            references[corner] = kit_reference(read_liberty(path), KIT_CELL, ENABLES[KIT_CELL], SLEW, LOAD, path)
        measured = {key: future.result() for key, future in futures.items()}

    kit_areas = {reference["area"] for reference in references.values()}
    if len(kit_areas) != 1:
        raise StudyError(f"the kit Liberty gives {KIT_CELL} the areas {sorted(kit_areas)} at its corners")

    print(f"Enable to Q at an input slew of {SLEW} ns and a load of {LOAD} pF, ngspice on the extracted netlists.")
    print()
    print(f"| corner | {OWN_CELL} P to Q rise / fall (ps) | {KIT_CELL} GATE to Q rise / fall (ps) "
          f"| slower edge, {OWN_CELL} / {KIT_CELL} | kit Liberty {KIT_CELL} GATE to Q rise / fall (ps) |")
    print("|---|---|---|---|---|")
    for corner in spice.CORNERS:
        own, kit = measured[OWN_CELL, corner]["delay_ps"], measured[KIT_CELL, corner]["delay_ps"]
        reference = references[corner]
        print(f"| {corner} | {own['rise']:.1f} / {own['fall']:.1f} | {kit['rise']:.1f} / {kit['fall']:.1f} "
              f"| {ratio(own, kit):.2f} | {reference['rise']:.1f} / {reference['fall']:.1f} |")
    print()
    print("Supply energy of one enable pulse (fJ): writes 0 to 1 and 1 to 0, pulses on a held 1 and 0, "
          "and the enable pin's charge times VDD.")
    print()
    print("| corner | cell | write 0 to 1 | write 1 to 0 | held 1 | held 0 | enable pin |")
    print("|---|---|---|---|---|---|---|")
    for corner in spice.CORNERS:
        for cell in ENABLES:
            energy = measured[cell, corner]["energy_fj"]
            print(f"| {corner} | {cell} | {energy['write_rise']:.2f} | {energy['write_fall']:.2f} "
                  f"| {energy['same_1']:.2f} | {energy['same_0']:.2f} | {energy['enable']:.2f} |")
    print()
    print("| cell | area (um2) | from |")
    print("|---|---|---|")
    print(f"| {OWN_CELL} | {own_area:.4f} | lef/{OWN_CELL}.lef SIZE |")
    print(f"| {KIT_CELL} | {kit_areas.pop():.4f} | kit Liberty area |")

    if arguments.record:
        require_clean()
        if head_commit() != commit:
            raise StudyError("HEAD moved during the run; run the study again")
        command = " ".join([COMMAND, shlex.join(arguments_given)]).strip()
        print(f"wrote {write_record(arguments.record, command, commit, measured, references, paths)}")
    print(f"ran in {monotonic() - began:.1f} s", file=sys.stderr)


if __name__ == "__main__":
    main()

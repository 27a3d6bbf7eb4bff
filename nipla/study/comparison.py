import argparse
import os
import re
import shlex
import sys
import textwrap
from pathlib import Path

from nipla import spice
from nipla.char.latch import SETTLE
from nipla.study.latch_compare import (ENABLES, KIT_CELL, OWN_CELL, ROOT, StudyError, head_commit,
                                       read_record, require_clean)
from nipla.study import record as study_record

COMMAND = "python -m nipla.study.comparison"
KIT_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
RECORD = "doc/comparison.json"
OUT = "doc/comparison.rst"

# KIT REFERENCES (cell: count)
KIT_VOTER = {"sg13g2_o21ai_1": 1, "sg13g2_nand2_1": 2}
KIT_BIT = {"sg13g2_dfrbpq_1": 3, **KIT_VOTER}
ROWS = (("tplat_1", KIT_BIT), (OWN_CELL, {KIT_CELL: 1}), ("maj3_1", KIT_VOTER))

# A change to any of these between the record's commit and HEAD makes the record stale.
LATCH_INPUTS = ("nipla/study/latch_compare.py", "nipla/char/bench.py", "nipla/char/measure.py",
                "nipla/char/latch.py", "nipla/spice.py", "nipla/layout", "nipla/template.py", f"cells/{OWN_CELL}.cdl")

SIZE = re.compile(r"SIZE\s+(\d+(?:\.\d+)?)\s+BY\s+(\d+(?:\.\d+)?)\s*;")


# LEF

def macro_sizes(path):
    """Width and height of every macro of a LEF file, in um."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: no LEF")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise StudyError(f"{path}: unreadable LEF ({error})") from None

    sizes = {}
    macro = None
    block = None         # other top-level block, such as PROPERTYDEFINITIONS or a SITE, by the name that ends it
    for number, line in enumerate(lines, start=1):
        line = line.split("#", 1)[0]
        words = line.split()
        where = f"{path}:{number}"
        if not words:
            continue
        if block is not None:
            if words == ["END", block]:
                block = None
        elif macro is None:
            if words[0] == "MACRO":
                if len(words) != 2:
                    raise StudyError(f"{where}: unparsed MACRO line")
                macro = words[1]
                if macro in sizes:
                    raise StudyError(f"{where}: second macro {macro}")
                sizes[macro] = None
            elif words[0] == "SIZE":
                raise StudyError(f"{where}: SIZE outside a macro")
            elif words[0] == "PROPERTYDEFINITIONS":
                block = words[0]
            elif len(words) == 2 and words[0] != "END" and words[-1] != ";":
                block = words[1]
        elif words[0] == "MACRO":
            raise StudyError(f"{where}: MACRO inside macro {macro}")
        elif words[0] == "SIZE":
            match = SIZE.fullmatch(line.strip())
            if not match:
                raise StudyError(f"{where}: unparsed SIZE line '{line.strip()}'")
            if sizes[macro] is not None:
                raise StudyError(f"{where}: second SIZE in macro {macro}")
            sizes[macro] = (float(match.group(1)), float(match.group(2)))
        elif words == ["END", macro]:
            if sizes[macro] is None:
                raise StudyError(f"{where}: macro {macro} has no SIZE")
            macro = None
    if macro is not None or block is not None:
        raise StudyError(f"{path}: {macro or block} has no END")
    return sizes


def macro_area(path, cell):
    """Area in um2 of one macro of a LEF file."""
    sizes = macro_sizes(path)
    if cell not in sizes:
        raise StudyError(f"{path}: no macro {cell}")
    width, height = sizes[cell]
    return round(width * height, 4)


def areas(lef_folder, kit_lef):
    """Our area and the kit reference's of each row, and the area of each kit cell."""
    kit_cells = {cell for _, reference in ROWS for cell in reference}
    kit = {cell: macro_area(kit_lef, cell) for cell in sorted(kit_cells)}
    rows = []
    for cell, reference in ROWS:
        own = macro_area(Path(lef_folder) / f"{cell}.lef", cell)
        rows.append((cell, own, reference, round(sum(count * kit[name] for name, count in reference.items()), 4)))
    return rows, kit


# RECORD

def require_fresh(record, root=ROOT):
    """Refuse a record made before a change to the code or cell that it measured."""
    changed = study_record.git(root, "diff", "--name-only", record["commit"], "HEAD", "--", *LATCH_INPUTS,
                               error=StudyError).split()
    if changed:
        raise StudyError(f"the record of commit {record['commit'][:7]} is stale: {', '.join(changed[:5])} "
                         "changed since; run python -m nipla.study.latch_compare --record again")


# DOCUMENT

def literal(name):
    return f"``{name}``"


def reference_text(reference):
    return ", ".join(f"{count} {literal(name)}" for name, count in reference.items())


def table(widths, header, rows):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def pair(figures, first, second, digits):
    return f"{figures[first]:.{digits}f} / {figures[second]:.{digits}f}"


def quotient(own, kit, where):
    if kit <= 0 or own <= 0:
        raise StudyError(f"{where}: {own} against {kit}, a ratio needs two positive figures")
    return f"{own / kit:.2f}"


def paragraph(text):
    """Text filled to 78 columns without breaking an inline literal."""
    parts = re.split(r"(``.*?``)", text)
    kept = "".join(part.replace(" ", "\0") if part.startswith("``") else part for part in parts)
    return [line.replace("\0", " ") for line in textwrap.wrap(kept, 78, break_on_hyphens=False)] + [""]


def document(rows, kit, record, record_name, command, commit, kit_lef):
    own_run = f"{literal(command)} on commit {commit[:7]}"
    study_run = f"{literal(record['command'])} on commit {record['commit'][:7]}"
    slew, load = record["slew_ns"], record["load_pf"]
    corners = record["corners"]
    first_corner = next(iter(corners))
    vdd = spice.CORNERS[first_corner][1]

    lines = [f".. Generated by {COMMAND} from lef/, the kit LEF and {record_name}; do not edit.", "",
             "Comparison with the kit cells", "=============================", ""]
    lines += paragraph("A configuration chain bit built from kit cells is three ``sg13g2_dfrbpq_1`` and a voter "
                       "of one ``sg13g2_o21ai_1`` and two ``sg13g2_nand2_1``. We set ``tplat_1`` against that "
                       f"bit, ``maj3_1`` against the kit voter and {literal(OWN_CELL)} against the kit latch "
                       f"{literal(KIT_CELL)}.")

    # AREA
    lines += ["Area", "----", ""]
    lines += paragraph("Every area is the width times the height on the ``SIZE`` line of the cell's LEF macro, "
                       f"ours from ``lef/`` and the kit's from ``$PDK_ROOT/ihp-sg13g2/{kit_lef}``. The areas "
                       f"were read by {own_run}.")
    area_rows = [[literal(cell), f"{own:.2f}", reference_text(reference), f"{total:.2f}",
                  quotient(own, total, f"{cell} area")]
                 for cell, own, reference, total in rows]
    lines += table((14, 12, 46, 14, 14), ["Cell", "Area (um2)", "Kit reference", "Kit area (um2)", "Ratio"],
                   area_rows)
    lines += [""] + paragraph("The kit cells take the following areas, read by the same run.")
    lines += table((50, 50), ["Kit cell", "Area (um2)"], [[literal(name), f"{area:.4f}"] for name, area in kit.items()])

    # LATCH
    lines += ["", "Enable to Q and energy per pulse", "--------------------------------", ""]
    lines += paragraph(f"{literal(OWN_CELL)} and {literal(KIT_CELL)} run through the same ngspice bench on the "
                       f"netlists that ``signoff extract`` writes, with an enable slew of {slew:g} ns and a load "
                       f"of {load * 1000:g} fF on Q. The enable pulses four times. It writes a 1 over a 0, pulses "
                       "with D at the 1 that Q holds, writes a 0 over the 1 and pulses with D at 0. Each pulse "
                       f"stays at the rail for {SETTLE:g} ns, and nothing else moves for {SETTLE:g} ns after its "
                       "closing ramp.")
    lines += paragraph("The supply energy of a pulse is drawn from the cell's VDD between the start of its "
                       f"opening ramp and {SETTLE:g} ns after the end of its closing ramp. It contains the charge "
                       f"of the load on a write of a 1 (C V squared, {load * vdd * vdd * 1000:.2f} fJ at "
                       f"{first_corner}) and the leakage over the window. The enable pin figure is the charge "
                       "into the enable over the opening half of the pulse on a held 0, times VDD, which is what "
                       "a driver takes from its own supply. The delay ratio is that of the slower edges, and the "
                       "write ratio that of the mean of both writes.")
    lines += paragraph(f"These figures come from {study_run}, which wrote {literal(record_name)}.")

    def each(make):
        return [make(corners[corner], corner) for corner in corners]

    def cell_rows(label, kind, first, second, digits):
        return [[f"{literal(cell)} {label.format(enable=ENABLES[cell])}"]
                + each(lambda figures, corner: pair(figures[cell][kind], first, second, digits))
                for cell in ENABLES]

    def mean_write(figures):
        energy = figures["energy_fj"]
        return (energy["write_rise"] + energy["write_fall"]) / 2

    figure_rows = cell_rows("{enable} to Q, rise / fall (ps)", "delay_ps", "rise", "fall", 1)
    figure_rows.append(["Delay ratio"] + each(lambda figures, corner: quotient(
        max(figures[OWN_CELL]["delay_ps"].values()), max(figures[KIT_CELL]["delay_ps"].values()),
        f"{corner} delay")))
    figure_rows.append([f"Kit Liberty, {literal(KIT_CELL)} {ENABLES[KIT_CELL]} to Q, rise / fall (ps)"]
                       + each(lambda figures, corner: pair(figures["kit_liberty"], "rise", "fall", 1)))
    figure_rows += cell_rows("write 0 to 1 / 1 to 0 (fJ)", "energy_fj", "write_rise", "write_fall", 2)
    figure_rows.append(["Write ratio"] + each(lambda figures, corner: quotient(
        mean_write(figures[OWN_CELL]), mean_write(figures[KIT_CELL]), f"{corner} write energy")))
    figure_rows += cell_rows("pulse on a held 1 / 0 (fJ)", "energy_fj", "same_1", "same_0", 2)
    figure_rows += [[f"{literal(cell)} {ENABLES[cell]} pin (fJ)"]
                    + each(lambda figures, corner: f"{figures[cell]['energy_fj']['enable']:.2f}")
                    for cell in ENABLES]
    lines += table((34, 22, 22, 22), ["Figure"] + list(corners), figure_rows)
    return "\n".join(lines) + "\n"


def build(record_path=RECORD, lef_folder=ROOT / "lef", kit_lef=None, root=ROOT, command=COMMAND):
    """The document's text; every input is read and checked before anything is written."""
    require_clean(root)
    commit = head_commit(root)
    record = read_record(record_path)
    require_fresh(record, root)
    rows, kit = areas(lef_folder, kit_lef or spice.kit() / KIT_LEF)
    return document(rows, kit, record, Path(record_path).as_posix(), command, commit, KIT_LEF)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Write the comparison with the kit cells.")
    parser.add_argument("--record", default=RECORD, help="JSON record of python -m nipla.study.latch_compare")
    parser.add_argument("--out", default=OUT)
    given = sys.argv[1:] if argv is None else list(argv)
    arguments = parser.parse_args(given)
    try:
        text = build(arguments.record, command=" ".join([COMMAND, shlex.join(given)]).strip())
    except (StudyError, spice.SpiceError) as error:
        print(f"comparison: {error}", file=sys.stderr)
        return 1
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(out.name + ".partial")
    partial.write_text(text)
    os.replace(partial, out)
    print(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())

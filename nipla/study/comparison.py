import argparse
import os
import re
import shlex
import sys
import textwrap
from pathlib import Path

from nipla import lef, spice
from nipla.char import gate
from nipla.char.latch import SETTLE
from nipla.study.latch_compare import (ENABLES, KIT_CELL, OWN_CELL, ROOT, StudyError, head_commit,
                                       read_record, require_clean)
from nipla.study import drive_compare, launch
from nipla.study import record as study_record
from nipla.template import SITE_WIDTH

COMMAND = "python -m nipla.study.comparison"
KIT_LEF = drive_compare.KIT_LEF
RECORD = "doc/comparison.json"
LAUNCH_RECORD = "doc/launch.json"
DRIVE_RECORD = "doc/drive_compare.json"
OUT = "doc/comparison.rst"

# KIT REFERENCES (cell: count)
KIT_VOTER = {"sg13g2_o21ai_1": 1, "sg13g2_nand2_1": 2}
KIT_BIT = {"sg13g2_dfrbpq_1": 3, **KIT_VOTER}
ROWS = (("tplat_1", KIT_BIT), (OWN_CELL, {KIT_CELL: 1}), ("maj3_1", KIT_VOTER))

# A change to any of these between the record's commit and HEAD makes the record stale.
LATCH_INPUTS = ("nipla/study/latch_compare.py", "nipla/char/bench.py", "nipla/char/measure.py",
                "nipla/char/latch.py", "nipla/spice.py", "nipla/layout", "nipla/template.py", f"cells/{OWN_CELL}.cdl")
LAUNCH_INPUTS = ("nipla/study/launch.py", "nipla/study/pulse_budget.py", f"cells/{launch.LATCH}.cdl",
                 f"nipla/layout/{launch.LATCH}.py")
DRIVE_CELLS = (drive_compare.LATCH, drive_compare.FIRST_LATCH, drive_compare.VOTER)
DRIVE_INPUTS = ("nipla/study/drive_compare.py", "nipla/study/latch_compare.py", "nipla/char/bench.py",
                "nipla/char/measure.py", "nipla/char/latch.py", "nipla/char/gate.py", "nipla/chain/demo.py",
                "nipla/spice.py", "nipla/lef.py", "nipla/layout", "nipla/template.py",
                *(f"cells/{cell}.cdl" for cell in DRIVE_CELLS), *(f"lef/{cell}.lef" for cell in DRIVE_CELLS))

# CELLS OF A CHAIN BIT (the chain's kit delay cells left out)
GENERATOR = "pl_pgen_1"
CHAIN_BITS = 32
CHAIN_STAGES = 42
CHAIN_GENERATORS = 4

# A 1.5x or 2x voter needs a second mirror of the voter's columns. By a hand calculation at the
# column pitches of nipla/layout/tplat_1.py the mirror is 2.995 um wide, so tplat_1 grows by 7 sites.
MIRROR_WIDTH = 2.995
WIDE_VOTER_SITES = 7

# Delay-chain pl_pgen_1 of commit 07f05ff, 58 sites
PREVIOUS_GENERATOR_COMMIT = "07f05ff"
PREVIOUS_GENERATOR_WIDTH = 27.84       # um

# LAUNCHING STAGE
SPLIT_LOADS = {"none": "no load", "one_d": "one D", "one_d_routing": "one D and routing"}
PARTS = {"write": "Copies' write (second storage node at half of VDD)", "voter": "Voter on its own",
         "next_d": "Next stage's D input", "routing": "Q routing"}
PARTS_TOLERANCE = 0.01                  # ps between the parts' sum and t_CQ



# LEF

def areas(lef_folder, kit_lef):
    """Our area and the kit reference's of each row, and the area of each kit cell."""
    kit_cells = {cell for _, reference in ROWS for cell in reference}
    kit = {cell: lef.area(kit_lef, cell) for cell in sorted(kit_cells)}
    rows = []
    for cell, reference in ROWS:
        own = lef.area(Path(lef_folder) / f"{cell}.lef", cell)
        rows.append((cell, own, reference, round(sum(count * kit[name] for name, count in reference.items()), 4)))
    return rows, kit


def bit_area(latch_area, generator_area):
    return round((CHAIN_STAGES * latch_area + CHAIN_GENERATORS * generator_area) / CHAIN_BITS, 4)


def chain_areas(lef_folder):
    """Width of the present and the previous pulse generator, and the area per chain bit that each gives
    with the voter as committed and with a wide voter."""
    folder = Path(lef_folder)
    latch_path = folder / f"{launch.LATCH}.lef"
    latch = lef.macro(latch_path, launch.LATCH)
    latch_width, latch_height = latch.width, latch.height
    committed = latch.area
    wide = round((latch_width + WIDE_VOTER_SITES * SITE_WIDTH) * latch_height, 4)

    generator_path = folder / f"{GENERATOR}.lef"
    generator = lef.macro(generator_path, GENERATOR)
    generator_width, generator_height = generator.width, generator.height
    generators = {"present": (generator_width, generator.area),
                  "previous": (PREVIOUS_GENERATOR_WIDTH, round(PREVIOUS_GENERATOR_WIDTH * generator_height, 4))}
    return {key: {"width": width, "committed": bit_area(committed, area), "wide": bit_area(wide, area)}
            for key, (width, area) in generators.items()}


# RECORDS

def require_fresh(record, root=ROOT, inputs=LATCH_INPUTS):
    """Refuse a record made before a change to the code or cell that it measured."""
    changed = study_record.git(root, "diff", "--name-only", record["commit"], "HEAD", "--", *inputs,
                               error=StudyError).split()
    if changed:
        raise StudyError(f"the record of commit {record['commit'][:7]} is stale: {', '.join(changed[:5])} "
                         f"changed since; run {record['command']} again")


def read_launch(path):
    """The launch record, refused when its run was not on a clean commit or on a chain of another size."""
    try:
        record = launch.read_record(path)
    except launch.LaunchError as error:
        raise StudyError(str(error)) from None
    if record["uncommitted"]:
        raise StudyError(f"{path}: the run of commit {record['commit'][:7]} had uncommitted changes "
                         f"({', '.join(record['uncommitted'][:5])}); run {record['command']} again on a clean tree")
    stages = record["q_nets"]["stages"]
    if stages != CHAIN_STAGES:
        raise StudyError(f"{path}: the record's chain has {stages} stages, the area per bit counts {CHAIN_STAGES}")
    return record


# LAUNCH FIGURES

def slower_edge(edges):
    """The Q edge with the larger t_CQ; the rise wins a tie."""
    return max(launch.EDGES, key=lambda edge: edges[edge]["t_cq_ps"])


def launch_split(loads, where):
    """Slower edge into one D and routing, its t_CQ, and the parts of it from the voter parts of the three loads."""
    edge = slower_edge(loads["one_d_routing"])
    voter = {load: loads[load][edge]["voter_ps"] for load in SPLIT_LOADS}
    t_cq = loads["one_d_routing"][edge]["t_cq_ps"]
    parts = {"write": loads["one_d_routing"][edge]["copy_write_ps"], "voter": voter["none"],
             "next_d": voter["one_d"] - voter["none"], "routing": voter["one_d_routing"] - voter["one_d"]}
    if abs(sum(parts.values()) - t_cq) > PARTS_TOLERANCE:
        raise StudyError(f"{where}: copies' write and voter part add to {sum(parts.values()):.2f} ps, "
                         f"not to the t_CQ of {t_cq:.2f} ps")
    return edge, t_cq, parts


def percent(value, base, where):
    if base <= 0:
        raise StudyError(f"{where}: a change against {base} needs a positive base")
    return (value - base) / base * 100


def voter_figures(voter, areas):
    """t_CQ of the slower edge into one D and routing, larger least write and area per bit of each voter scale,
    with the changes against scale 1; a scale above 1 takes the wide voter's area."""
    found = {}
    for name, figures in voter.items():
        t_cq = max(figures["split"]["one_d_routing"][edge]["t_cq_ps"] for edge in launch.EDGES)
        area = areas["committed"] if launch.SCALES[name] == 1 else areas["wide"]
        found[name] = {"t_cq_ps": t_cq, "write_ps": max(figures["least_write_ps"].values()), "area": area}
    base = found["1"]
    for name, figures in found.items():
        figures["t_cq_change"] = percent(figures["t_cq_ps"], base["t_cq_ps"], f"voter {name} t_CQ")
        figures["write_change"] = figures["write_ps"] - base["write_ps"]
        figures["area_change"] = percent(figures["area"], base["area"], f"voter {name} area per bit")
    return found


def decision(figures):
    """One sentence that keeps the voter or takes the larger voter whose t_CQ gain beats its added area."""
    larger = [name for name in figures if name != "1"]
    best = min(larger, key=lambda name: figures[name]["t_cq_change"])
    gain, area = -figures[best]["t_cq_change"], figures[best]["area_change"]
    if gain <= 0:
        return "We keep the voter at its size, because no larger voter shortens t_CQ at the slow corner."
    if gain > area:
        return (f"We take the {best}x voter, because it takes {gain:.1f} % off t_CQ at the slow corner, more "
                f"than the {area:.1f} % that it adds to the area per bit.")
    return (f"We keep the voter at its size, because the best of the larger voters, {best}x, takes {gain:.1f} % "
            f"off t_CQ at the slow corner, no more than the {area:.1f} % that it adds to the area per bit.")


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
    wrapped = textwrap.wrap(kept, 78, break_on_hyphens=False, break_long_words=False)
    return [line.replace("\0", " ") for line in wrapped] + [""]


def launch_section(record, record_name, chain, own_run):
    """The section on the launching stage, from the launch record and the area per chain bit."""
    latch = literal(launch.LATCH)
    generator = literal(GENERATOR)
    launch_run = f"{literal(record['command'])} on commit {record['commit'][:7]}"
    nets = record["q_nets"]
    corners = [corner for corner in spice.CORNERS if corner in record["corners"]]

    lines = ["", "Launching stage", "---------------", ""]
    lines += paragraph(f"We split the P-to-Q delay t_CQ of the extracted {latch} into the write of its three "
                       "copies and the voter with its load. P carries the pulse at the far end of a phase line, "
                       "with the width and edges of the pulse width note (section Results) at each corner, and D "
                       "takes its new level before P opens. t_CQ runs from the 50 % point of P's rise to Q at "
                       "50 %. The copies' write ends when the second storage node crosses half of VDD, since the "
                       "voter follows the second copy that turns, and the voter part is the rest of t_CQ.")
    lines += paragraph(f"Q drives nothing, the D input of a second {latch}, or that D input and the routing of the "
                       f"most loaded Q net of the routed {literal(launch.CHAIN)}. Of its {nets['stages']:g} Q nets "
                       f"the most loaded is that of stage {literal(nets['largest_stage'])}, with "
                       f"{nets['largest_ff']:.2f} fF in the extracted chain. The extracted {latch} already carries "
                       f"{nets['cell_q_ff']:.2f} fF on Q and {nets['cell_d_ff']:.2f} fF on D, so the bench puts the "
                       f"remaining {nets['routing_ff']:.2f} fF of routing on Q as one capacitor. These figures come "
                       f"from {launch_run}, which wrote {literal(record_name)}.")
    load_rows = [[f"t_CQ into {label}, Q rise / fall (ps)"]
                 + [f"{record['split'][corner][load]['rise']['t_cq_ps']:.1f} / "
                    f"{record['split'][corner][load]['fall']['t_cq_ps']:.1f}" for corner in corners]
                 for load, label in SPLIT_LOADS.items()]
    lines += table((40,) + (20,) * len(corners), ["Figure"] + corners, load_rows)

    # SPLIT AT SLOW
    edge, t_cq, parts = launch_split(record["split"][launch.SLOW], f"{record_name} {launch.SLOW}")
    lines += [""] + paragraph(f"At {launch.SLOW} the slower Q edge into one D and routing is the {edge}, with a "
                              f"t_CQ of {t_cq:.1f} ps. The next table splits it, from the same run. The voter on "
                              "its own is the voter part into no load. The next stage's D input is the voter part "
                              "into one D less that into no load, and the Q routing is the voter part into one D "
                              "and routing less that into one D.")
    part_rows = [[label, f"{parts[key]:.1f}", f"{parts[key] / t_cq * 100:.1f}"] for key, label in PARTS.items()]
    part_rows.append([f"t_CQ, Q {edge}", f"{t_cq:.1f}", "100.0"])
    lines += table((60, 20, 20), [f"Part of t_CQ at {launch.SLOW}", "Time (ps)", "Share (%)"], part_rows)

    # AREA PER BIT
    lines += [""] + paragraph(f"The {CHAIN_BITS} bits of {literal(launch.CHAIN)} take {CHAIN_STAGES} {latch} and "
                              f"{CHAIN_GENERATORS} {generator}, so the area per bit is the area of these cells "
                              f"over {CHAIN_BITS}. We leave out the kit delay cells of the chain's phase lines. "
                              f"The areas are those of the LEF macros in ``lef/``, read by {own_run}. A 1.5x or 2x voter needs a second mirror of the voter's columns. A hand "
                              f"calculation at the column pitches of the {latch} layout generator makes that mirror "
                              f"{MIRROR_WIDTH:g} um wide, so {latch} grows by {WIDE_VOTER_SITES} sites of "
                              f"{SITE_WIDTH:g} um. The second row takes the delay-chain {generator} of commit "
                              f"{PREVIOUS_GENERATOR_COMMIT}, {PREVIOUS_GENERATOR_WIDTH:.2f} um wide, in place of the "
                              "present one.")
    labels = {"present": f"{generator} as committed",
              "previous": f"Delay-chain {generator} of commit {PREVIOUS_GENERATOR_COMMIT}"}
    area_rows = [[labels[key], f"{areas['width']:.2f}", f"{areas['committed']:.2f}", f"{areas['wide']:.2f}"]
                 for key, areas in chain.items()]
    lines += table((40, 16, 22, 22), ["Pulse generator", "Width (um)", "Area per bit, voter as committed (um2)",
                                      "Area per bit, 1.5x or 2x voter (um2)"], area_rows)

    # VOTER SCALES
    figures = voter_figures(record["voter"], chain["present"])
    lines += [""] + paragraph(f"The voter variants run at {launch.SLOW} on the schematic of {latch}, with the width "
                              f"of every voter device scaled by {', '.join(list(launch.SCALES)[:-1])} and "
                              f"{list(launch.SCALES)[-1]}. So each is set against the schematic at scale 1, and "
                              "not against the extracted cell. For each scale the next table gives t_CQ of the "
                              "slower Q edge into one D and routing and the least pulse that writes all three "
                              f"copies, the larger of the two levels, from {launch_run}. The area per bit with the "
                              f"present {generator} is from {own_run}. Each change is against scale 1.")
    voter_rows = [[f"{name}x", f"{values['t_cq_ps']:.1f}", f"{values['t_cq_change']:+.1f}",
                   f"{values['write_ps']:.1f}", f"{values['write_change']:+.1f}", f"{values['area']:.2f}",
                   f"{values['area_change']:+.1f}"] for name, values in figures.items()]
    lines += table((10, 14, 14, 16, 14, 18, 14), ["Voter", "t_CQ (ps)", "Change (%)", "Least write (ps)",
                                                  "Change (ps)", "Area per bit (um2)", "Change (%)"], voter_rows)
    return lines + [""] + paragraph(decision(figures))[:-1]


# SECOND OUTPUT DRIVE

def drive_loads(record):
    """Labels of the record's loads, the keys of the smaller and the larger, and the label of their difference."""
    loads = {load: f"{value * 1000:g} fF" for load, value in record["loads_pf"].items()}
    small, large = drive_compare.SMALL_LOAD, drive_compare.FAST_LOAD
    added = f"{(record['loads_pf'][large] - record['loads_pf'][small]) * 1000:g} fF"
    return loads, small, large, added


def arc_name(arc):
    return drive_compare.ARC_NAMES[arc].format(enable=drive_compare.ENABLES[drive_compare.LATCH])


def against(second, first):
    return f"{second:.1f} / {first:.1f} ({drive_compare.change(second, first):+.1f} %)"


def latch_drive_section(record, record_name):
    """The sections on pl_lat_2, against the kit latch and against pl_lat_1."""
    own, first, kit = (literal(cell) for cell in (drive_compare.LATCH, drive_compare.FIRST_LATCH,
                                                  drive_compare.KIT_LATCH))
    run = f"{literal(record['command'])} on commit {record['commit'][:7]}"
    corners = record["corners"]
    loads, small, large, added = drive_loads(record)
    area = record["areas_um2"]
    enables = drive_compare.ENABLES

    def each(make):
        return [make(figures["latches"], corner) for corner, figures in corners.items()]

    lines = ["", "Latch with a two-finger output", "------------------------------", ""]
    lines += paragraph(f"{own} is {first} with a two-finger output inverter. We set it against the kit latch {kit} "
                       f"and against {first}, into {loads[small]} and {loads[large]} on Q. The three cells run "
                       "through the bench of the section on enable to Q, on the netlists that ``signoff extract`` "
                       f"writes, with one instance for each load and an input slew of {record['slew_ns']:g} ns. "
                       "After the four enable pulses the enable is held high while D rises and falls, which gives "
                       "D to Q of the transparent latch. Every delay runs from the input at 50 % to Q at 50 %.")
    lines += paragraph(f"Our areas are those of the LEF macros that the run read, and the kit latch's is that of the "
                       f"kit LEF. These figures come from {run}, which wrote {literal(record_name)}.")
    area_rows = [[literal(cell), f"{area[cell]:.2f}",
                  quotient(area[cell], area[drive_compare.KIT_LATCH], f"{cell} area"),
                  literal(record["lefs"][cell]["path"])] for cell in (drive_compare.LATCH, drive_compare.FIRST_LATCH)]
    area_rows.append([kit, f"{area[drive_compare.KIT_LATCH]:.2f}", "1.00", "kit LEF"])
    lines += table((25, 20, 20, 35), ["Cell", "Area (um2)", f"Ratio to {kit}", "LEF"], area_rows)

    # DELAYS BY LOAD
    lines += [""] + paragraph(f"The kit Liberty rows give the tables of {kit} at the same slew and load, as a check "
                              f"on the bench. The study refuses a run in which {kit} strays more than "
                              f"{drive_compare.LIBERTY_TOLERANCE:.0%} from them. A delay ratio is that of the slower "
                              f"edges of {own} and {kit}. The delays into {loads[small]} come from the same run.")
    for load in (small, large):
        if load != small:
            lines += [""] + paragraph(f"The delays into {loads[load]} come from the same run.")
        rows = []
        for arc in drive_compare.LATCH_ARCS:
            name = drive_compare.ARC_NAMES[arc]
            rows += [[f"{literal(cell)} {name.format(enable=enables[cell])}, rise / fall (ps)"]
                     + each(lambda latches, corner: pair(latches[cell][load][arc], "rise", "fall", 1))
                     for cell in enables]
            rows.append([f"Kit Liberty, {kit} {name.format(enable=enables[drive_compare.KIT_LATCH])} (ps)"]
                        + [pair(figures["kit_liberty"]["latch"][load][arc], "rise", "fall", 1)
                           for figures in corners.values()])
            rows.append([f"Delay ratio, {arc_name(arc)}"] + each(lambda latches, corner: quotient(
                max(latches[drive_compare.LATCH][load][arc].values()),
                max(latches[drive_compare.KIT_LATCH][load][arc].values()),
                f"{corner} {arc_name(arc)} into {loads[load]}")))
        lines += table((34, 22, 22, 22), [f"Into {loads[load]}"] + list(corners), rows)

    # WRITE ENERGY
    lines += [""] + paragraph("A write's supply energy is taken as in the section on enable to Q, so it contains the "
                              f"charge of the load on a write of a 1. The write of a 1 into {loads[large]} less that "
                              f"into {loads[small]} must then come close to {added} times VDD squared, and the study "
                              f"refuses a difference that is more than {drive_compare.ENERGY_TOLERANCE:.0%} away. "
                              "These figures come from the same run.")
    rows = [[f"{literal(cell)} write 0 to 1 / 1 to 0 into {loads[load]} (fJ)"]
            + each(lambda latches, corner: pair(latches[cell][load]["energy_fj"], "write_rise", "write_fall", 2))
            for cell in enables for load in (small, large)]
    rows += [[f"{literal(cell)} write 0 to 1, {loads[large]} less {loads[small]} (fJ)"]
             + each(lambda latches, corner: f"{drive_compare.added_energy(latches[cell], 'write_rise'):.2f}")
             for cell in enables]
    rows.append([f"{added} times VDD squared (fJ)"]
                + [f"{drive_compare.load_energy(corner, record['loads_pf']):.2f}" for corner in corners])
    lines += table((34, 22, 22, 22), ["Figure"] + list(corners), rows)

    # TWO FINGERS AGAINST ONE
    fast = drive_compare.FAST_LOAD
    lines += ["", "Two output fingers against one", "------------------------------", ""]
    lines += paragraph(f"Into {loads[fast]} the second output finger must make {own} faster than {first}. Each "
                       f"entry gives {own} against {first} in ps, and the change against {first}, from {run}.")
    rows = [[f"{arc_name(arc)} {edge}"]
            + each(lambda latches, corner: against(latches[drive_compare.LATCH][fast][arc][edge],
                                                   latches[drive_compare.FIRST_LATCH][fast][arc][edge]))
            for arc in drive_compare.LATCH_ARCS for edge in drive_compare.EDGES]
    lines += table((28, 24, 24, 24), ["Arc"] + list(corners), rows)
    slower = drive_compare.not_faster(corners, fast)
    lines.append("")
    if not slower:
        lines += paragraph(f"{own} is faster than {first} on every arc at every corner.")
    for corner, arc, edge, second, base in slower:
        lines += paragraph(f"{own} is not faster than {first} on {arc_name(arc)} {edge} at {corner}. "
                           f"It takes {second:.1f} ps against {base:.1f} ps, which is {second - base:.1f} ps "
                           f"({drive_compare.change(second, base):+.1f} %) more.")
    return lines[:-1]


def voter_drive_section(record, record_name):
    """The section on maj3_2 against the kit voter."""
    voter, kit = literal(drive_compare.VOTER), "the kit voter"
    run = f"{literal(record['command'])} on commit {record['commit'][:7]}"
    corners = record["corners"]
    loads, small, large, added = drive_loads(record)
    area = record["areas_um2"]
    labels = {drive_compare.VOTER: voter, drive_compare.KIT_VOTER: "Kit voter"}
    pin, side = drive_compare.CHECK_ARC

    def each(make):
        return [make(figures["voters"], corner) for corner, figures in corners.items()]

    def slowest(voters, cell, load, edges=drive_compare.EDGES):
        return drive_compare.worst(voters[cell][load]["delay_ps"], edges)

    def edge_entry(voters, cell, load):
        found = []
        for edge in drive_compare.EDGES:
            value, name, _, state = slowest(voters, cell, load, (edge,))
            found.append(f"{value:.1f} ({name}, ``{state}``)")
        return " / ".join(found)

    def input_entry(voters, cell, load):
        _, name, edge, state = slowest(voters, cell, load)
        return f"{name}, {edge} under ``{state}``"

    lines = ["", "Voter with a two-finger output", "------------------------------", ""]
    lines += paragraph(f"{voter} is ``maj3_1`` with a two-finger output inverter. We set it against {kit} of one "
                       "``sg13g2_o21ai_1`` and two ``sg13g2_nand2_1``, wired as in the reference chain of the "
                       f"demonstration block, into {loads[small]} and {loads[large]} on X. Each input rises and "
                       "falls once under each level of the other two inputs that X follows, at an input slew of "
                       f"{record['slew_ns']:g} ns, so each input has four arcs. The area of {kit} is the sum of its "
                       f"cells' areas in the kit LEF, and that of {voter} is from "
                       f"{literal(record['lefs'][drive_compare.VOTER]['path'])}. These figures come from {run}, "
                       f"which wrote {literal(record_name)}.")
    lines += table((50, 25, 25), ["Cell", "Area (um2)", "Ratio to the kit voter"],
                   [[voter, f"{area[drive_compare.VOTER]:.2f}",
                     quotient(area[drive_compare.VOTER], area[drive_compare.KIT_VOTER], "maj3_2 area")],
                    ["Kit voter", f"{area[drive_compare.KIT_VOTER]:.2f}", "1.00"]])

    # DELAYS
    lines += [""] + paragraph("For each X edge the next table gives the slowest arc over the three inputs, with its "
                              "input and side state in parentheses. The slowest input is the one whose arc is the "
                              "slowest of both edges, and the delay ratio is that of the two slowest arcs. As a "
                              f"check, the arc of {kit} from {pin} under ``{side}`` is set against the kit Liberty. "
                              "Under these levels the ``sg13g2_o21ai_1`` output stays high, so the edge passes the "
                              "first ``sg13g2_nand2_1`` and then the A pin of the vote ``sg13g2_nand2_1``. The "
                              "Liberty figure is the first NAND delay into that pin's capacitance plus the second's "
                              "at the first's output slew. The study refuses a run in which the two differ by more "
                              f"than {drive_compare.LIBERTY_TOLERANCE:.0%}. These delays come from the same run.")
    rows = []
    for load in (small, large):
        rows += [[f"{label} X rise / fall into {loads[load]}, slowest arc (ps)"]
                 + each(lambda voters, corner: edge_entry(voters, cell, load)) for cell, label in labels.items()]
        rows += [[f"{label} slowest input into {loads[load]}"]
                 + each(lambda voters, corner: input_entry(voters, cell, load)) for cell, label in labels.items()]
        rows.append([f"Delay ratio into {loads[load]}"] + each(lambda voters, corner: quotient(
            slowest(voters, drive_compare.VOTER, load)[0], slowest(voters, drive_compare.KIT_VOTER, load)[0],
            f"{corner} voter delay into {loads[load]}")))
        rows.append([f"Kit voter, {pin} under ``{side}`` into {loads[load]}, rise / fall (ps)"] + each(
            lambda voters, corner: pair({edge: voters[drive_compare.KIT_VOTER][load]["delay_ps"][pin][edge][side]
                                         for edge in drive_compare.EDGES}, "rise", "fall", 1)))
        rows.append([f"Kit Liberty, two NAND stages into {loads[load]} (ps)"]
                    + [pair(figures["kit_liberty"]["voter"][load], "rise", "fall", 1) for figures in corners.values()])
    lines += table((31, 23, 23, 23), ["Figure"] + list(corners), rows)

    # ENERGY
    lines += [""] + paragraph("The energy of an output transition is the supply energy from the start of the "
                              f"input's ramp to {gate.SETTLE:g} ns after its end, averaged over the six arcs of each "
                              f"X edge. An X rise into {loads[large]} less one into {loads[small]} must come close "
                              f"to {added} times VDD squared, and the study refuses a difference that is more than "
                              f"{drive_compare.ENERGY_TOLERANCE:.0%} away. These figures come from the same run.")
    rows = [[f"{label} X rise / fall into {loads[load]} (fJ)"]
            + each(lambda voters, corner: pair(voters[cell][load]["energy_fj"], "rise", "fall", 2))
            for cell, label in labels.items() for load in (small, large)]
    rows += [[f"{label} X rise, {loads[large]} less {loads[small]} (fJ)"]
             + each(lambda voters, corner: f"{drive_compare.added_energy(voters[cell], 'rise'):.2f}")
             for cell, label in labels.items()]
    rows.append([f"{added} times VDD squared (fJ)"]
                + [f"{drive_compare.load_energy(corner, record['loads_pf']):.2f}" for corner in corners])
    lines += table((31, 23, 23, 23), ["Figure"] + list(corners), rows)
    return lines


def document(rows, kit, record, record_name, command, commit, kit_lef, launch_record, launch_name, chain,
             drive=None, drive_name=None):
    own_run = f"{literal(command)} on commit {commit[:7]}"
    study_run = f"{literal(record['command'])} on commit {record['commit'][:7]}"
    slew, load = record["slew_ns"], record["load_pf"]
    corners = record["corners"]
    first_corner = next(iter(corners))
    vdd = spice.CORNERS[first_corner][1]
    records = f"{record_name} and {launch_name}" if drive is None else f"{record_name}, {launch_name} and {drive_name}"

    lines = [f".. Generated by {COMMAND} from lef/, the kit LEF, {records}; do not edit.", "",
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
    lines += launch_section(launch_record, launch_name, chain, own_run)
    if drive is not None:
        lines += latch_drive_section(drive, drive_name) + voter_drive_section(drive, drive_name)
    return "\n".join(lines) + "\n"


def build(record_path=RECORD, lef_folder=ROOT / "lef", kit_lef=None, root=ROOT, command=COMMAND,
          launch_path=LAUNCH_RECORD, drive_path=None):
    """The document's text; every input is read and checked before anything is written.

    The sections on the two-finger cells are left out when no drive record is given."""
    require_clean(root)
    commit = head_commit(root)
    record = read_record(record_path)
    require_fresh(record, root)
    launch_record = read_launch(launch_path)
    require_fresh(launch_record, root, LAUNCH_INPUTS)
    drive = None
    if drive_path is not None:
        drive = drive_compare.read_record(drive_path)
        require_fresh(drive, root, DRIVE_INPUTS)
    rows, kit = areas(lef_folder, kit_lef or spice.kit() / KIT_LEF)
    chain = chain_areas(lef_folder)
    return document(rows, kit, record, Path(record_path).as_posix(), command, commit, KIT_LEF, launch_record,
                    Path(launch_path).as_posix(), chain, drive, drive_path and Path(drive_path).as_posix())


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Write the comparison with the kit cells.")
    parser.add_argument("--record", default=RECORD, help="JSON record of python -m nipla.study.latch_compare")
    parser.add_argument("--launch", default=LAUNCH_RECORD, help="JSON record of python -m nipla.study.launch")
    parser.add_argument("--drive", default=DRIVE_RECORD, help="JSON record of python -m nipla.study.drive_compare")
    parser.add_argument("--out", default=OUT)
    given = sys.argv[1:] if argv is None else list(argv)
    arguments = parser.parse_args(given)
    try:
        text = build(arguments.record, command=" ".join([COMMAND, shlex.join(given)]).strip(),
                     launch_path=arguments.launch, drive_path=arguments.drive)
    except (StudyError, lef.LefError, spice.SpiceError) as error:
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

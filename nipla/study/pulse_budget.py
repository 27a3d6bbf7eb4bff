import argparse
import concurrent.futures
import math
import os
import shlex
import shutil
import subprocess
import sys
from pathlib import Path
from time import monotonic

from nipla import spice
from nipla.char import measure
from nipla.char.bench import EXTRACTED, RAMP, Ramp, netlist
from nipla.char.latch import GLITCH, READ_SETTLE, ports, storage_nodes
from nipla.char.search import SearchError, grid_search
from nipla.study import record as study_record

ROOT = Path(__file__).resolve().parents[2]
COMMAND = "python -m nipla.study.pulse_budget"
CONFIG = "signoff/nipla.toml"
CELLS = ROOT / "cells"
KIT_SPICE = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
FED = ("nipla", "cells")

DRIVER = "sg13g2_inv_1"
GENERATOR = "pl_pgen_1"
LATCH = "tplat_1"
SINGLE = "pl_lat_1"
EXTRACTED_CELLS = (DRIVER, GENERATOR, LATCH, SINGLE)
SCHEMATIC_CELLS = (GENERATOR, LATCH)

# PHASE LINE
# 250 um of Metal2 as a pi model, with the P pins of 11 tplat_1 at the far end.
LINE_OHMS = 129
LINE_END_FF = 21
LOADS = 11

# CLOCK AND PHASES
FREQUENCY_MHZ = 500
PHASES = 4

# PASS RULES
RUNT = 0.8               # share of vdd that the far pulse must reach
SECOND = 0.1             # share of vdd that nothing after the falling CLK may reach
SETTLED = 0.1            # share of vdd within which Q counts as at a rail
AGREEMENT = 1.3          # largest ratio of the extracted and schematic widths
CROSS_CORNER = "typ_1p20V_25C"

# TIMELINE (ns)
CLOCK_RISE = 1.0
CLOCK_FALL = 2.2
LINE_STOP = 3.5
PRESET = (0.1, 0.5)      # an ideal pulse that writes the old level first
DATA_MOVE = 0.7          # D takes its new level, for writes and P to Q
TRIAL = 1.0              # start of the pulse with the far end's shape
MAX_STEP = 0.005         # largest internal step; a 2 ps cap moved no figure at typ by more than 1 ps
BRACKETS = {"write": (0.0, 0.6), "hold": (-0.5, 0.5)}

MARGINS = ("write", "paper", "exact")


class BudgetError(Exception):
    pass


# SOURCES AND BENCH

class Pulse(Ramp):
    """Ramp with a high pulse whose rise and fall have their own full-swing ramps."""

    def pulse(self, start, width, rise, fall):
        """A pulse narrower than the mean of its ramps keeps both slopes and peaks below the rail."""
        if self.points[-1][1] != 0:
            raise ValueError("a pulse must start from 0")
        if width >= (rise + fall) / 2:
            self.to(1, start, rise)
            self.to(0, start + rise / 2 + width - fall / 2, fall)
        else:
            top = 0.5 + max(width, 0.0) / (rise + fall)
            self.points.append((start, 0.0))
            self.points.append((start + top * rise, top * self.vdd))
            self.points.append((start + top * (rise + fall), 0.0))
        return self


def closing(start, width, rise):
    """50 % point of the falling edge of Pulse.pulse."""
    return start + rise / 2 + width


class Bench:
    """One transient of several cells, each port mapped by name from its netlist."""

    def __init__(self, corner, title, netlists):
        self.corner = corner
        self.vdd = spice.CORNERS[corner][1]
        self.title = title
        self.netlists = netlists
        self.lines = [f"vdd VDD 0 {self.vdd}"]
        self.probes = []

    def place(self, name, cell, nodes):
        order = ports(self.netlists[cell], cell)
        nodes = dict(nodes, VDD="VDD", VSS="0")
        missing = set(order) - set(nodes)
        if missing:
            raise BudgetError(f"{cell}: no node for {', '.join(sorted(missing))}")
        self.lines.append(f"x{name} {' '.join(nodes[port] for port in order)} {cell}")

    def drive(self, node, source):
        self.lines.append(f"v{node} {node} 0 {source.spice()}")

    def watch(self, *nodes):
        self.probes += [f"v({node})" for node in nodes]

    def text(self, stop_ns, max_step_ns):
        includes = [f".include {path}" for path in dict.fromkeys(self.netlists.values())]
        return "\n".join([
            f"* {self.title}",
            spice.header(self.corner).rstrip(),
            *includes,
            *self.lines,
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            f"tran 0.01n {stop_ns:.6g}n 0 {max_step_ns}n",
            "wrdata waves.txt " + " ".join(self.probes),
            ".endc",
            ".end",
            "",
        ])

    def run(self, stop_ns, folder, max_step_ns, minutes=10):
        folder = Path(folder)
        spice.simulate(self.text(stop_ns + 0.05, max_step_ns), folder, minutes)
        waves = measure.Waves.read(folder / "waves.txt")
        for probe in self.probes:
            waves[probe]
        return Trace(waves)


class Trace:
    def __init__(self, waves):
        self.waves = waves
        self.time = [moment * 1e9 for moment in waves.time]

    def __call__(self, node):
        return self.waves[f"v({node})"]


# PHASE LINE

def line_bench(corner, netlists):
    bench = Bench(corner, f"{GENERATOR} on 250 um of Metal2 with {LOADS} {LATCH} at the far end", netlists)
    bench.drive("source", Ramp(bench.vdd, 0).to(1, CLOCK_RISE).to(0, CLOCK_FALL))
    bench.place("drive1", DRIVER, {"A": "source", "Y": "source_b"})
    bench.place("drive2", DRIVER, {"A": "source_b", "Y": "clk"})
    bench.place("gen", GENERATOR, {"CLK": "clk", "P": "near"})
    bench.lines += [f"cnear near 0 {LINE_END_FF}f", f"rline near far {LINE_OHMS}", f"cfar far 0 {LINE_END_FF}f"]

    # Half the loads hold a 0 and half a 1 on D, as a shifting chain does.
    for index in range(LOADS):
        bench.place(f"load{index}", LATCH, {"D": "0" if index % 2 else "VDD", "P": "far", "Q": f"load_q{index}"})
    bench.watch("clk", "near", "far")
    return bench


def far_pulse(time, clock, far, vdd):
    """Shape of the pulse at the far end, in ps and shares of vdd; a runt gives its peak only."""
    peak = measure.extreme(time, far, CLOCK_RISE, CLOCK_FALL)
    second = measure.extreme(time, far, CLOCK_FALL, time[-1])
    found = {"runt": peak < RUNT * vdd, "peak_share": peak / vdd, "second_share": second / vdd}
    if found["runt"]:
        return found
    clock_half = measure.crossing(time, clock, vdd / 2, "rise", CLOCK_RISE, CLOCK_FALL)
    rise_half = measure.crossing(time, far, vdd / 2, "rise", CLOCK_RISE, CLOCK_FALL)
    fall_half = measure.crossing(time, far, vdd / 2, "fall", rise_half, CLOCK_FALL)
    try:
        again = measure.crossing(time, far, vdd / 2, "rise", fall_half, CLOCK_FALL)
    except measure.MeasureError:
        again = None
    if again is not None:
        raise BudgetError(f"the far pulse splits: it rises through half of vdd again at {again:.3f} ns")
    found.update({
        "width_ps": (fall_half - rise_half) * 1e3,
        "delay_ps": (rise_half - clock_half) * 1e3,
        "rise_ps": measure.slew(time, far, vdd, "rise", CLOCK_RISE, CLOCK_FALL) * 1e3,
        "fall_ps": measure.slew(time, far, vdd, "fall", rise_half, CLOCK_FALL) * 1e3,
        "clock_rise_ps": measure.slew(time, clock, vdd, "rise", CLOCK_RISE, CLOCK_FALL) * 1e3,
    })
    return found


def line_run(corner, folder, netlists, max_step=MAX_STEP):
    bench = line_bench(corner, netlists)
    trace = bench.run(LINE_STOP, folder, max_step)
    return far_pulse(trace.time, trace("clk"), trace("far"), bench.vdd)


def shape(line):
    """Full-swing ramps (ns) and 50 % width (ns) of the far pulse."""
    return line["rise_ps"] * RAMP * 1e-3, line["fall_ps"] * RAMP * 1e-3, line["width_ps"] * 1e-3


# LATCH TRIALS

def latch_pulse(vdd, width, rise, fall):
    """P of a trial: an ideal pulse that writes the old level, then one of the far end's shape."""
    return Pulse(vdd, 0).to(1, PRESET[0]).to(0, PRESET[1]).pulse(TRIAL, width, rise, fall)


def trial_stop(width, rise, fall, data_end=0.0):
    return max(TRIAL + rise + max(width, 0.0) + fall, data_end) + READ_SETTLE


def taken(value, final, vdd):
    return abs(final - value * vdd) < SETTLED * vdd


def kept(old, final, swing, vdd):
    return abs(final - old * vdd) < SETTLED * vdd and swing < GLITCH * vdd


def judged(kind, target, final, swing, copies, vdd):
    """Outcome of a write (target written) or hold (target kept) trial from Q and the storage nodes.

    Each storage node holds the complement of Q. It may dip while P closes, as long as it returns,
    so only Q has a limit on its swing."""
    stored = all(taken(1 - target, copy, vdd) for copy in copies)
    if kind == "write":
        return taken(target, final, vdd) and stored
    return kept(target, final, swing, vdd) and stored


def clock_to_q(corner, folder, netlists, line, max_step=MAX_STEP, q_wire_ff=0.0):
    """P to Q (ps) and Q's 20-80 % slew (ps) of tplat_1 into one tplat_1 D input and q_wire_ff of
    wiring, both Q edges."""
    vdd = spice.CORNERS[corner][1]
    rise, fall, width = shape(line)
    bench = Bench(corner, f"{LATCH} P to Q with the far pulse", netlists)
    for edge, value in (("rise", 1), ("fall", 0)):
        bench.drive(f"d_{edge}", Ramp(vdd, 1 - value).to(value, DATA_MOVE))
        bench.drive(f"p_{edge}", latch_pulse(vdd, width, rise, fall))
        bench.place(f"launch_{edge}", LATCH, {"D": f"d_{edge}", "P": f"p_{edge}", "Q": f"q_{edge}"})
        bench.place(f"next_{edge}", LATCH, {"D": f"q_{edge}", "P": "0", "Q": f"next_{edge}"})
        if q_wire_ff > 0:
            bench.lines.append(f"cwire_{edge} q_{edge} 0 {q_wire_ff:g}f")
        bench.watch(f"p_{edge}", f"q_{edge}")
    stop = trial_stop(width, rise, fall)
    trace = bench.run(stop, folder, max_step)
    return launch_figures(trace.time, {edge: (trace(f"p_{edge}"), trace(f"q_{edge}")) for edge in ("rise", "fall")},
                          vdd, stop)


def launch_figures(time, waves, vdd, stop):
    """P to Q and the slew of Q for each Q edge; Q must start and end at its rails."""
    delays, slews = {}, {}
    for edge, (pulse, output) in waves.items():
        old, new = (0, 1) if edge == "rise" else (1, 0)
        for moment, value in ((TRIAL, old), (stop, new)):
            if not taken(value, measure.value_at(time, output, moment), vdd):
                raise BudgetError(f"Q of the {edge} launch is not at {value * vdd:.2f} V at {moment:.3f} ns")
        delays[edge] = measure.delay(time, pulse, output, vdd, "rise", edge, TRIAL) * 1e3
        slews[edge] = measure.slew(time, output, vdd, edge, TRIAL) * 1e3
    return delays, slews


def trials(corner, root, netlists, line, data_slews, max_step=MAX_STEP):
    """Evaluator for grid_search over write and hold keys, with every open trial in one transient.

    A key write0:CELL or write1:CELL asks whether a pulse of the given width (ns) writes that level
    over the other, with D from sg13g2_inv_1. A key hold_rise:tplat_1 or hold_fall:tplat_1 asks
    whether Q keeps its old level when D moves a given lag (ns) after the 50 % point of P's fall,
    as a straight ramp with the launching Q's own 20-80 % slew. Every Q drives the D input of one
    tplat_1.

    Every storage node must end at its level, not only Q, because the voter of tplat_1 hides one
    copy that was not written or that lost its level."""
    vdd = spice.CORNERS[corner][1]
    rise, fall, width = shape(line)
    close = closing(TRIAL, width, rise)
    storage = {cell: storage_nodes(netlists[cell], cell) for cell in (LATCH, SINGLE)}
    rounds = [0]

    def evaluate(keys_and_values):
        bench = Bench(corner, "least write pulse and hold at the far end's edges", netlists)
        plans = []
        for index, ((name, _, _), value) in enumerate(keys_and_values):
            kind, cell = name.split(":")
            if kind.startswith("write"):
                new = int(kind[-1])
                bench.drive(f"in{index}", Ramp(vdd, new).to(1 - new, DATA_MOVE))
                bench.place(f"drive{index}", DRIVER, {"A": f"in{index}", "Y": f"d{index}"})
                bench.drive(f"p{index}", latch_pulse(vdd, value, rise, fall))
                plans.append(("write", new, trial_stop(value, rise, fall), cell))
            else:
                old, new = (0, 1) if kind == "hold_rise" else (1, 0)
                ramp = data_slews[kind.removeprefix("hold_")] * RAMP * 1e-3
                start = close + value - ramp / 2
                bench.drive(f"d{index}", Ramp(vdd, old).to(new, start, ramp))
                bench.drive(f"p{index}", latch_pulse(vdd, width, rise, fall))
                plans.append(("hold", old, trial_stop(width, rise, fall, start + ramp), cell))
            bench.place(f"cell{index}", cell, {"D": f"d{index}", "P": f"p{index}", "Q": f"q{index}"})
            bench.place(f"next{index}", LATCH, {"D": f"q{index}", "P": "0", "Q": f"next_q{index}"})
            bench.watch(f"q{index}", *(f"xcell{index}.{node}" for node in storage[cell]))
        stop = max(plan[2] for plan in plans)
        trace = bench.run(stop, Path(root) / f"round{rounds[0]:02d}", max_step)
        rounds[0] += 1

        outcome = []
        for index, (kind, target, _, cell) in enumerate(plans):
            output = trace(f"q{index}")
            swing = max(abs(value - target * vdd) for moment, value in zip(trace.time, output) if moment >= TRIAL)
            copies = [measure.value_at(trace.time, trace(f"xcell{index}.{node}"), stop) for node in storage[cell]]
            outcome.append(judged(kind, target, measure.value_at(trace.time, output, stop), swing, copies, vdd))
        return outcome

    return evaluate


def searches(corner, root, netlists, line, data_slews, max_step=MAX_STEP):
    """Least write pulse (ps) of each level and cell, and the hold (ps) of each D edge of tplat_1."""
    writes = [(f"write{value}:{cell}", 0, 0) for cell in (LATCH, SINGLE) for value in (0, 1)]
    holds = [(f"hold_{edge}:{LATCH}", 0, 0) for edge in ("rise", "fall")]
    brackets = {key[0]: BRACKETS["write"] for key in writes} | {key[0]: BRACKETS["hold"] for key in holds}
    evaluate = trials(corner, root, netlists, line, data_slews, max_step)
    found = grid_search(writes + holds, evaluate, brackets, span=0.05)
    least = {cell: {str(value): found[f"write{value}:{cell}", 0, 0] * 1e3 for value in (0, 1)}
             for cell in (LATCH, SINGLE)}
    return least, {edge: found[f"hold_{edge}:{LATCH}", 0, 0] * 1e3 for edge in ("rise", "fall")}


# BUDGET

def budget(width, writes_ps, clock_to_q_ps, hold_ps, frequency_mhz=FREQUENCY_MHZ, phases=PHASES):
    """Window of Tp (ps) by the paper's and the exact race bound, and the margin of width against it."""
    slot = 1e6 / frequency_mhz / phases
    least_write = max(writes_ps.values())
    launch, launch_min = max(clock_to_q_ps.values()), min(clock_to_q_ps.values())
    hold = max(hold_ps.values())
    loop = width + launch + hold
    if loop <= 0:
        raise BudgetError(f"Tp + t_CQ + t_hold is {loop:.1f} ps, so the paper's rule gives no frequency bound")
    paper_top = slot - (launch + hold)
    exact_top = slot - (hold - launch_min)
    return {
        "slot_ps": slot,
        "t_cq_ps": launch,
        "t_cq_min_ps": launch_min,
        "t_hold_ps": hold,
        "loop_ps": loop,
        "window_ps": {"low": least_write, "paper": paper_top, "exact": exact_top},
        "margin_ps": {"write": width - least_write, "paper": paper_top - width, "exact": exact_top - width},
        "paper_fmax_mhz": 1e6 / (phases * loop),
    }


def worst(values):
    """Corner of the least value; the first listed wins a tie."""
    if not values:
        raise BudgetError("no corner to pick from")
    for corner, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BudgetError(f"{corner}: {value!r} is not a number")
    corner = min(values, key=values.get)
    return {"corner": corner, "value": values[corner]}


def agreement(extracted_ps, schematic_ps):
    """Ratio of the larger width to the smaller; the study fails past AGREEMENT."""
    if min(extracted_ps, schematic_ps) <= 0:
        raise BudgetError(f"widths {extracted_ps} and {schematic_ps} ps must be positive")
    return max(extracted_ps, schematic_ps) / min(extracted_ps, schematic_ps)


def judge(corners, cross, expected=tuple(spice.CORNERS)):
    """Every failure of a run, as lines of text."""
    failures = []
    for corner in expected:
        if corner not in corners:
            failures.append(f"{corner}: not run")
            continue
        figures = corners[corner]
        line = figures["line"]
        if line["runt"]:
            failures.append(f"{corner}: the far pulse is a runt, peaking at {line['peak_share']:.2f} of vdd")
            continue
        if line["second_share"] > SECOND:
            failures.append(f"{corner}: a second pulse reaches {line['second_share']:.2f} of vdd")
        for name, value in figures["budget"]["margin_ps"].items():
            if value < 0:
                failures.append(f"{corner}: {name} margin {value:.1f} ps")
    if cross is None:
        failures.append(f"{CROSS_CORNER}: no schematic cross-check of the width")
    elif cross["ratio"] > AGREEMENT:
        failures.append(f"{cross['corner']}: extracted and schematic widths differ by a factor {cross['ratio']:.2f}")
    return failures


# CORNER

def corner_figures(corner, root, netlists, max_step=MAX_STEP, q_wire_ff=0.0):
    began = monotonic()
    folder = Path(root) / corner
    line = line_run(corner, folder / "line", netlists, max_step)
    figures = {"line": line}
    if not line["runt"]:
        delays, slews = clock_to_q(corner, folder / "launch", netlists, line, max_step, q_wire_ff)
        writes, holds = searches(corner, folder / "search", netlists, line, slews, max_step)
        figures.update({
            "least_write_ps": writes,
            "clock_to_q_ps": delays,
            "q_slew_ps": slews,
            "hold_ps": holds,
            "budget": budget(line["width_ps"], writes[LATCH], delays, holds),
        })
    figures["seconds"] = monotonic() - began
    return figures


def schematic_width(corner, root, cells=CELLS, max_step=MAX_STEP):
    """Far-end width (ps) on the hand-written schematics, with the kit's own inverter netlist."""
    folder = Path(root) / "schematic"
    folder.mkdir(parents=True, exist_ok=True)
    paths = {DRIVER: spice.kit() / KIT_SPICE}
    for cell in SCHEMATIC_CELLS:
        paths[cell] = folder / f"{cell}.cdl.sp"
        source = Path(cells) / f"{cell}.cdl"
        if not source.is_file():
            raise BudgetError(f"{source}: no schematic")
        paths[cell].write_text(spice.subcircuit(source))
    line = line_run(corner, folder / "line", paths, max_step)
    if line["runt"]:
        raise BudgetError(f"{corner}: the schematic far pulse is a runt at {line['peak_share']:.2f} of vdd")
    return line["width_ps"]


# NETLISTS AND PROVENANCE

def snapshot(folder, source=ROOT / EXTRACTED):
    """Copy the extracted netlists, so that a new extraction during the run cannot mix versions."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for cell in EXTRACTED_CELLS:
        original = Path(source) / f"{cell}.spice"
        if cell == DRIVER and not original.is_file() and Path(source) == ROOT / EXTRACTED:
            extract(cell)
        paths[cell] = folder / f"{cell}.spice"
        shutil.copy(netlist(cell, source), paths[cell])
    return paths


def extract(cell):
    try:
        done = subprocess.run(["signoff", "extract", CONFIG, cell], cwd=ROOT,
                              capture_output=True, text=True, timeout=600)
    except FileNotFoundError:
        raise BudgetError("signoff is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BudgetError(f"signoff extract {cell} ran past 10 minutes") from None
    if done.returncode != 0:
        last = (done.stdout + done.stderr).strip().splitlines()[-3:]
        raise BudgetError(f"signoff extract {cell} exited with {done.returncode}: {' | '.join(last)}")


def provenance():
    """HEAD and the files under the folders that feed the figures that differ from it."""
    return study_record.head(ROOT, BudgetError), study_record.changed(ROOT, FED, BudgetError)


# RECORD

def read_record(path):
    """The record of a study run, with every field that the table and the verdict use checked."""
    path = Path(path)
    record, fields = study_record.load(path, COMMAND, BudgetError)
    field, numbers = fields.field, fields.numbers
    if not isinstance(field(record, "uncommitted", "uncommitted"), list):
        raise BudgetError(f"{path}: uncommitted is not a list")
    for key in ("frequency_mhz", "phases", "max_step_ps"):
        if not study_record.is_number(field(record, key, key)) or record[key] <= 0:
            raise BudgetError(f"{path}: {key} is not a positive number")
    if not study_record.is_number(field(record, "q_wire_ff", "q_wire_ff")) or record["q_wire_ff"] < 0:
        raise BudgetError(f"{path}: q_wire_ff is not a number of at least 0")
    corners = field(record, "corners", "corners")
    if not isinstance(corners, dict) or list(corners) != list(spice.CORNERS):
        raise BudgetError(f"{path}: corners must be {', '.join(spice.CORNERS)}, in that order")
    for corner, figures in corners.items():
        line = field(figures, "line", f"{corner} line")
        if not isinstance(field(line, "runt", f"{corner} runt"), bool):
            raise BudgetError(f"{path}: {corner} runt is not true or false")
        names = ("peak_share", "second_share")
        if not line["runt"]:
            names += ("width_ps", "delay_ps", "rise_ps", "fall_ps", "clock_rise_ps")
        for name in names:
            if not study_record.is_number(field(line, name, f"{corner} line {name}")):
                raise BudgetError(f"{path}: {corner} line {name} is not a number")
        if not study_record.is_number(field(figures, "seconds", f"{corner} seconds")):
            raise BudgetError(f"{path}: {corner} seconds is not a number")
        if line["runt"]:
            continue
        for cell in (LATCH, SINGLE):
            numbers(field(figures, "least_write_ps", f"{corner} least_write_ps"), cell, ("0", "1"),
                    f"{corner} least_write_ps {cell}")
        for key in ("clock_to_q_ps", "q_slew_ps", "hold_ps"):
            numbers(figures, key, ("rise", "fall"), f"{corner} {key}")
        plan = field(figures, "budget", f"{corner} budget")
        numbers(plan, "window_ps", ("low", "paper", "exact"), f"{corner} window_ps")
        numbers(plan, "margin_ps", MARGINS, f"{corner} margin_ps")
        for key in ("slot_ps", "t_cq_ps", "t_cq_min_ps", "t_hold_ps", "loop_ps", "paper_fmax_mhz"):
            if not study_record.is_number(field(plan, key, f"{corner} budget {key}")):
                raise BudgetError(f"{path}: {corner} budget {key} is not a number")
    cross = field(record, "cross_check", "cross_check")
    if field(cross, "corner", "cross_check corner") not in spice.CORNERS:
        raise BudgetError(f"{path}: cross_check corner is not a corner")
    for key in ("extracted_width_ps", "schematic_width_ps", "ratio"):
        if not study_record.is_number(field(cross, key, f"cross_check {key}")):
            raise BudgetError(f"{path}: cross_check {key} is not a number")
    failures = field(record, "failures", "failures")
    if not isinstance(failures, list) or not all(isinstance(line, str) for line in failures):
        raise BudgetError(f"{path}: failures is not a list of text")
    return record


def worst_corners(corners):
    """Corner of the least value of each margin and of the paper's highest clock, over corners without a runt."""
    measured = {corner: figures["budget"] for corner, figures in corners.items() if "budget" in figures}
    if not measured:
        return {}
    picked = {name: worst({corner: plan["margin_ps"][name] for corner, plan in measured.items()})
              for name in MARGINS}
    picked["paper_fmax_mhz"] = worst({corner: plan["paper_fmax_mhz"] for corner, plan in measured.items()})
    return picked


def write_record(path, command, commit, uncommitted, corners, cross, netlists, failures, max_step=MAX_STEP,
                 q_wire_ff=0.0):
    record = {
        "generated": f"by {COMMAND}; do not edit",
        "command": command,
        "commit": commit,
        "uncommitted": uncommitted,
        "frequency_mhz": FREQUENCY_MHZ,
        "phases": PHASES,
        "max_step_ps": max_step * 1e3,
        "q_wire_ff": q_wire_ff,
        "netlists": {cell: {"sha256": study_record.digest(netlist_path)} for cell, netlist_path in netlists.items()},
        "corners": {corner: corners[corner] for corner in spice.CORNERS},
        "worst": worst_corners(corners),
        "cross_check": cross,
        "failures": failures,
    }
    return study_record.save(path, record, read_record)


# REPORT

ROWS = ("Width at the far latch (ps)", "CLK to far P (ps)", "Far rise / fall, 20-80 % (ps)", "Peak (share of vdd)",
        f"{LATCH} least write 0 / 1 (ps)", f"{SINGLE} least write 0 / 1 (ps)", "t_CQ, Q rise / fall (ps)",
        "t_hold, D rise / fall (ps)", "Tp + t_CQ + t_hold (ps)", "Tp window, paper (ps)", "Tp window, exact (ps)",
        "Margin over least write (ps)", "Margin under paper top (ps)", "Margin under exact top (ps)", "Highest clock, paper's rule (MHz)",
        "Run time (s)")


def pair(values, first="rise", second="fall"):
    return f"{values[first]:.0f} / {values[second]:.0f}"


def column(figures):
    """Table cells of one corner, in the order of ROWS."""
    line = figures["line"]
    if line["runt"]:
        return [f"runt, {line['peak_share']:.2f} of vdd"] * (len(ROWS) - 1) + [f"{figures['seconds']:.0f}"]
    plan = figures["budget"]
    window, margin = plan["window_ps"], plan["margin_ps"]
    return [f"{line['width_ps']:.0f}", f"{line['delay_ps']:.0f}", pair(line, "rise_ps", "fall_ps"),
            f"{line['peak_share']:.2f}", pair(figures["least_write_ps"][LATCH], "0", "1"),
            pair(figures["least_write_ps"][SINGLE], "0", "1"), pair(figures["clock_to_q_ps"]), pair(figures["hold_ps"]),
            f"{plan['loop_ps']:.0f}",
            f"{window['low']:.0f} to {window['paper']:.0f}", f"{window['low']:.0f} to {window['exact']:.0f}",
            f"{margin['write']:.0f}", f"{margin['paper']:.0f}", f"{margin['exact']:.0f}",
            f"{plan['paper_fmax_mhz']:.0f}", f"{figures['seconds']:.0f}"]


def table(corners):
    columns = {corner: column(figures) for corner, figures in corners.items()}
    lines = ["| figure | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
    for index, label in enumerate(ROWS):
        lines.append(f"| {label} | " + " | ".join(columns[corner][index] for corner in corners) + " |")
    return "\n".join(lines)


def main(argv=None):
    given = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--out", default="build/study/pulse_budget")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--corners", nargs="*", default=list(spice.CORNERS), choices=list(spice.CORNERS))
    parser.add_argument("--max-step-ps", type=float, default=MAX_STEP * 1e3)
    parser.add_argument("--q-wire-ff", type=float, default=0.0,
                        help="wiring capacitance on the launching Q, besides one tplat_1 D input")
    parser.add_argument("--extracted", default=str(ROOT / EXTRACTED), help="folder of the extracted netlists")
    parser.add_argument("--cells", default=str(CELLS), help="folder of the schematics for the cross-check")
    parser.add_argument("--record", help="write the figures and their provenance to this JSON file")
    arguments = parser.parse_args(given)
    if arguments.max_step_ps <= 0:
        parser.error("--max-step-ps must be positive")
    if arguments.q_wire_ff < 0:
        parser.error("--q-wire-ff must not be negative")
    max_step = arguments.max_step_ps * 1e-3
    if arguments.record and arguments.corners != list(spice.CORNERS):
        parser.error("a record needs every corner")
    root = Path(arguments.out).resolve()
    began = monotonic()
    commit, uncommitted = provenance()

    try:
        netlists = snapshot(root / "netlists", Path(arguments.extracted).resolve())
        schematics = {cell: Path(arguments.cells).resolve() / f"{cell}.cdl" for cell in SCHEMATIC_CELLS}
        with concurrent.futures.ProcessPoolExecutor(max(1, arguments.jobs)) as pool:
            cross_job = None
            if CROSS_CORNER in arguments.corners:
                cross_job = pool.submit(schematic_width, CROSS_CORNER, root, arguments.cells, max_step)
            jobs = {corner: pool.submit(corner_figures, corner, root, netlists, max_step, arguments.q_wire_ff)
                    for corner in arguments.corners}
            corners = {corner: job.result() for corner, job in jobs.items()}
            cross = None
            if cross_job:
                if corners[CROSS_CORNER]["line"]["runt"]:
                    raise BudgetError(f"{CROSS_CORNER}: no extracted width to compare, the far pulse is a runt")
                extracted_width = corners[CROSS_CORNER]["line"]["width_ps"]
                schematic = cross_job.result()
                cross = {"corner": CROSS_CORNER, "extracted_width_ps": extracted_width,
                         "schematic_width_ps": schematic, "ratio": agreement(extracted_width, schematic)}
    except (spice.SpiceError, measure.MeasureError, SearchError, BudgetError) as error:
        raise SystemExit(f"pulse budget failed: {error}") from None

    print(f"Pulse budget of {LATCH} on {GENERATOR}, {FREQUENCY_MHZ} MHz and k = {PHASES}, "
          "ngspice on the extracted netlists.")
    print()
    print(table(corners))
    picked = worst_corners(corners)
    if picked:
        print()
        for name in MARGINS:
            print(f"Least {name} margin: {picked[name]['value']:.0f} ps at {picked[name]['corner']}")
        print(f"Lowest highest clock: {picked['paper_fmax_mhz']['value']:.0f} MHz at {picked['paper_fmax_mhz']['corner']}")
    if cross:
        print()
        print(f"Width at {CROSS_CORNER}: {cross['extracted_width_ps']:.0f} ps extracted, "
              f"{cross['schematic_width_ps']:.0f} ps on the schematics (ratio {cross['ratio']:.2f}).")
    failures = judge(corners, cross, arguments.corners)
    if arguments.record:
        command = " ".join([COMMAND, shlex.join(given)]).strip()
        if provenance()[0] != commit:
            raise SystemExit("HEAD moved during the run; run the study again")
        sources = netlists | {f"{cell}.cdl": path for cell, path in schematics.items()}
        written = write_record(arguments.record, command, commit, uncommitted, corners, cross, sources, failures,
                               max_step, arguments.q_wire_ff)
        print(f"wrote {written}")
    print(f"ran in {monotonic() - began:.1f} s", file=sys.stderr)
    if failures:
        raise SystemExit("pulse budget misses:\n  " + "\n  ".join(failures))


if __name__ == "__main__":
    main()

import argparse
import json
import math
import shlex
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path
from time import monotonic

from nipla import spice, timing_rule
from nipla.char import measure
from nipla.char.bench import RAMP, Ramp, netlist
from nipla.char.latch import storage_nodes
from nipla.study import record as study_record
from nipla.study.pulse_budget import Bench, Pulse

ROOT = Path(__file__).resolve().parents[2]
COMMAND = "python -m nipla.study.rule_margin"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
LATCH = "tplat_1"
EXTRACTED = ROOT / "build" / "extracted"
MEASURED = ROOT / "build" / "dev" / "rule"
CHAIN = ROOT / "build" / "chain" / "tmr_chain32.v"
FED = ("nipla", "cells", "benches")

# PAIR
# U's Q drives S's D pin and about 20 um of Metal2 between neighbouring stages.
WIRE_FF = 3.0
BITS = (0, 1)

# TIMELINE (ns)
CHECK = 0.15             # both latches have settled into their starting state
DATA_MOVE = 0.2          # U's D takes the new value
OPEN = 1.0               # S's P starts to rise
PERIOD = 2.0
READ = OPEN + PERIOD     # S's next pulse would open here
SETTLE = 0.5             # least time from the end of U's pulse to the read
MAX_STEP = 0.002         # largest internal step

# SEARCH
SETTLED = 0.1            # share of vdd within which a node counts as at a rail
RESOLUTION_PS = 1.0
EARLY_PS = 100.0         # U's Q moves at least this long before S opens at the failing end


class MarginError(Exception):
    pass


@dataclass(frozen=True)
class Figures:
    corner: str
    source: str
    t_cq_max_ps: float
    t_cq_min_ps: float
    t_hold_ps: float
    least_gap_ps: float
    closing_phase: int        # phase of S, which closes first
    opening_phase: int        # phase of U, which opens Delta later
    closing_width_ps: float
    opening_width_ps: float
    closing_slews_ps: list    # 20-80 % rise and fall of S's P
    opening_slews_ps: list
    data_slews_ps: list       # least and greatest 20-80 % slew of a stage's Q


# MEASURED FIGURES

def positive(value, where):
    if not study_record.is_number(value) or value <= 0:
        raise MarginError(f"{where}: {value!r} is not a positive number")
    return float(value)


def slew_pair(value, where):
    if not isinstance(value, (list, tuple)) or len(value) != 2:
        raise MarginError(f"{where}: not a pair of slews")
    return [positive(item, where) for item in value]


def shown(path):
    """A path relative to the repository when it lies inside it."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def read_json(path):
    path = Path(path)
    if not path.is_file():
        raise MarginError(f"{path}: no such file")
    try:
        return json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as problem:
        raise MarginError(f"{path}: not JSON ({problem})") from None


def from_files(corner, folder, chain_path=CHAIN):
    """Figures of one corner from the rule and shape files of benches/rule.py and the chain netlist."""
    folder = Path(folder)
    rule_path, shape_path = folder / "rule.json", folder / "shape.json"
    try:
        values = timing_rule.load(rule_path)
        chain_path = Path(chain_path)
        if not chain_path.is_file():
            raise MarginError(f"{chain_path}: no chain netlist")
        stages, phases = timing_rule.chain(chain_path.read_text())
        result = timing_rule.judge(stages, phases, values)
    except timing_rule.RuleError as problem:
        raise MarginError(str(problem)) from None
    if values.corner != corner:
        raise MarginError(f"{rule_path}: corner {values.corner}, not {corner}")
    shape = read_json(shape_path)
    if not isinstance(shape, dict) or shape.get("corner") != corner:
        raise MarginError(f"{shape_path}: not the shape of {corner}")
    slews = shape.get("phase_slews_ps")
    if not isinstance(slews, dict) or set(slews) != {str(phase) for phase in range(1, phases + 1)}:
        raise MarginError(f"{shape_path}: phase_slews_ps must hold phases 1 to {phases}")
    data = slew_pair(shape.get("data_slews_ps"), f"{shape_path} data_slews_ps")
    if data[0] > data[1]:
        raise MarginError(f"{shape_path}: data_slews_ps {data} is not [least, greatest]")

    least = result.least
    phase_of = {stage.name: stage.phase for stage in stages}
    closing, opening = phase_of[least.downstream], phase_of[least.upstream]
    pulses = values.pulses
    return Figures(
        corner, f"{shown(rule_path)} and {shown(shape_path)}", values.t_cq_max_ps, values.t_cq_min_ps, values.t_hold_ps,
        least.delta_ps, closing, opening,
        pulses[least.downstream][1] - pulses[least.downstream][0],
        pulses[least.upstream][1] - pulses[least.upstream][0],
        slew_pair(slews[str(closing)], f"{shape_path} phase {closing}"),
        slew_pair(slews[str(opening)], f"{shape_path} phase {opening}"), data)


# BOUNDS AND MARGINS

def bounds(figures):
    """Least Delta by the paper's rule and by the exact race bound (ps)."""
    return {"paper": figures.t_cq_max_ps + figures.t_hold_ps,
            "exact": figures.t_hold_ps - figures.t_cq_min_ps}


def margins(gap, limits, failing):
    """Gap less each bound and less the first failing Delta of the simulation (ps)."""
    return {"paper": gap - limits["paper"], "exact": gap - limits["exact"], "simulated": gap - failing}


def latest_failure(brackets):
    """The bit whose first failing Delta is the largest, with that Delta; the first bit wins a tie."""
    if not brackets:
        raise MarginError("no bit searched")
    bit = max(brackets, key=lambda key: (brackets[key][0], -list(brackets).index(key)))
    return bit, brackets[bit][0]


def least_margin(rows):
    """Corner of the least simulated margin; the first corner wins a tie."""
    if not rows:
        raise MarginError("no corner to pick from")
    corner = min(rows, key=lambda key: (rows[key]["margin_ps"]["simulated"], list(rows).index(key)))
    return {"corner": corner, "margin_ps": rows[corner]["margin_ps"]["simulated"]}


# SEARCH

def halvings(failing, passing, resolution=RESOLUTION_PS):
    return max(0, math.ceil(math.log2((passing - failing) / resolution)))


def bisect(outcome, keys, failing, passing, steps):
    """Bracket [fails, passes] of Delta for every key after steps halvings.

    outcome takes a list of (key, Delta) and gives a list of passes. Both ends are tried first,
    and every key must fail at the one and pass at the other."""
    if not failing < passing:
        raise MarginError(f"a failing Delta of {failing} ps must lie below the passing {passing} ps")
    ends = [(key, failing) for key in keys] + [(key, passing) for key in keys]
    results = outcome(ends)
    for (key, delta), passed in zip(ends, results):
        if delta == failing and passed:
            raise MarginError(f"{key}: passes at {delta:.1f} ps, so the bracket holds no failure")
        if delta == passing and not passed:
            raise MarginError(f"{key}: fails at {delta:.1f} ps, so the bracket holds no pass")
    brackets = {key: [failing, passing] for key in keys}
    for _ in range(steps):
        trials = [(key, sum(bracket) / 2) for key, bracket in brackets.items()]
        for (key, delta), passed in zip(trials, outcome(trials)):
            brackets[key][1 if passed else 0] = delta
    return {key: tuple(bracket) for key, bracket in brackets.items()}


# PAIR BENCH

def node_state(value, kept, vdd):
    """kept, new or unsettled: where a storage node of S ends, kept being the level of U's old bit."""
    if abs(value - kept * vdd) < SETTLED * vdd:
        return "kept"
    if abs(value - (1 - kept) * vdd) < SETTLED * vdd:
        return "new"
    return "unsettled"


class Pair:
    """U and S of one corner at the measured pulse shapes, one or more trials in each transient."""

    def __init__(self, figures, path):
        self.figures = figures
        self.path = path
        self.vdd = spice.CORNERS[figures.corner][1]
        self.storage = storage_nodes(path, LATCH)
        closing_rise, closing_fall = (slew * RAMP * 1e-3 for slew in figures.closing_slews_ps)
        self.opening_ramps = [slew * RAMP * 1e-3 for slew in figures.opening_slews_ps]
        self.closing = (closing_rise, closing_fall)
        self.close = OPEN + closing_rise / 2 + figures.closing_width_ps * 1e-3
        self.data_ramp = max(figures.data_slews_ps) * RAMP * 1e-3

    def failing_end(self):
        """Delta at which U's Q moves EARLY_PS before S starts to open."""
        return -(self.figures.closing_width_ps + self.figures.t_cq_max_ps + EARLY_PS)

    def opening(self, delta_ps):
        """Start of U's rising ramp, so that it crosses half of vdd Delta after S's fall does."""
        start = self.close + delta_ps * 1e-3 - self.opening_ramps[0] / 2
        if start < DATA_MOVE + self.data_ramp:
            raise MarginError(f"Delta {delta_ps:.1f} ps opens U at {start:.3f} ns, before its D has settled")
        return start

    def bench(self, trials):
        figures = self.figures
        bench = Bench(figures.corner, f"{LATCH} pair, S closes and U opens Delta later", {LATCH: self.path})
        initial = []
        stops = []
        for index, (bit, delta) in enumerate(trials):
            old, new = bit, 1 - bit
            start = self.opening(delta)
            stops.append(start + self.opening_ramps[0] + figures.opening_width_ps * 1e-3 + self.opening_ramps[1])
            bench.drive(f"du{index}", Ramp(self.vdd, old).to(new, DATA_MOVE, self.data_ramp))
            bench.drive(f"pu{index}", Pulse(self.vdd, 0).pulse(start, figures.opening_width_ps * 1e-3,
                                                                 *self.opening_ramps))
            bench.drive(f"ps{index}", Pulse(self.vdd, 0).pulse(OPEN, figures.closing_width_ps * 1e-3,
                                                                 *self.closing))
            bench.place(f"u{index}", LATCH, {"D": f"du{index}", "P": f"pu{index}", "Q": f"qu{index}"})
            bench.place(f"s{index}", LATCH, {"D": f"qu{index}", "P": f"ps{index}", "Q": f"qs{index}"})
            bench.lines += [f"cu{index} qu{index} 0 {WIRE_FF}f", f"cs{index} qs{index} 0 {WIRE_FF}f"]

            # Storage holds the complement of the bit. U holds the old bit and S the new one.
            initial += [f"v(xu{index}.{node})={new * self.vdd:g}" for node in self.storage]
            initial += [f"v(xs{index}.{node})={old * self.vdd:g}" for node in self.storage]
            bench.watch(f"pu{index}", f"qu{index}", f"qs{index}", *(f"xu{index}.{node}" for node in self.storage),
                        *(f"xs{index}.{node}" for node in self.storage))
        bench.lines.append(".ic " + " ".join(initial))
        if max(stops) + SETTLE > READ:
            raise MarginError(f"U's pulse ends at {max(stops):.3f} ns, too close to the read at {READ} ns")
        return bench, READ

    def run(self, trials, folder, max_step=MAX_STEP):
        """One result for each (bit, Delta): whether S kept U's old bit, and how each node ended."""
        bench, stop = self.bench(trials)
        trace = bench.run(stop, folder, max_step)
        vdd = self.vdd
        results = []
        for index, (bit, delta) in enumerate(trials):
            old, new = bit, 1 - bit
            where = f"{folder} bit {bit} Delta {delta:.1f} ps"

            def level(node, moment):
                return measure.value_at(trace.time, trace(node), moment)

            for node in self.storage:
                if node_state(level(f"xu{index}.{node}", CHECK), new, vdd) != "kept":
                    raise MarginError(f"{where}: U's {node} does not start at its old level")
                if node_state(level(f"xs{index}.{node}", CHECK), old, vdd) != "kept":
                    raise MarginError(f"{where}: S's {node} does not start at its new level")
                if node_state(level(f"xu{index}.{node}", stop), old, vdd) != "kept":
                    raise MarginError(f"{where}: U's {node} did not take the new value, so S saw no race")
            if node_state(level(f"qu{index}", CHECK), old, vdd) != "kept":
                raise MarginError(f"{where}: U's Q does not start at the old value")

            start = self.opening(delta)
            edge = "rise" if new else "fall"
            launch = measure.delay(trace.time, trace(f"pu{index}"), trace(f"qu{index}"), vdd, "rise", edge, start)
            ends = {node: level(f"xs{index}.{node}", stop) for node in self.storage}
            states = {node: node_state(value, 1 - old, vdd) for node, value in ends.items()}
            results.append({
                "bit": bit, "delta_ps": delta, "passed": all(state == "kept" for state in states.values()),
                "nodes_v": ends, "states": states, "q_state": node_state(level(f"qs{index}", stop), old, vdd),
                "t_cq_ps": launch * 1e3,
                "q_slew_ps": measure.slew(trace.time, trace(f"qu{index}"), vdd, edge, start) * 1e3,
            })
        return results


# CORNER

def corner_study(figures, path, folder, max_step=MAX_STEP):
    """First failing Delta of each bit, the bounds and the margins at the measured least gap."""
    began = monotonic()
    pair = Pair(figures, path)
    folder = Path(folder)
    trials = []

    def outcome(batch):
        results = pair.run(batch, folder / f"run{len(trials):02d}", max_step)
        trials.append(results)
        return [result["passed"] for result in results]

    failing, passing = pair.failing_end(), figures.least_gap_ps
    steps = halvings(failing, passing)
    brackets = bisect(outcome, BITS, failing, passing, steps)
    bit, first = latest_failure(brackets)
    limits = bounds(figures)
    unsettled = [result for batch in trials for result in batch if "unsettled" in result["states"].values()]
    at_gap = [result for result in trials[0] if result["delta_ps"] == passing]
    return {
        "measured": asdict(figures),
        "bench": {"wire_ff": WIRE_FF, "max_step_ps": max_step * 1e3, "read_ns": READ,
                  "failing_end_ps": failing, "passing_end_ps": passing, "halvings": steps},
        "bounds_ps": limits,
        "brackets_ps": {str(key): list(bracket) for key, bracket in brackets.items()},
        "first_failing_ps": first,
        "first_failing_bit": bit,
        "least_gap_ps": passing,
        "margin_ps": margins(passing, limits, first),
        "at_least_gap": [{key: result[key] for key in ("bit", "passed", "t_cq_ps", "q_slew_ps")}
                         for result in at_gap],
        "unsettled": [{key: result[key] for key in ("bit", "delta_ps", "nodes_v")} for result in unsettled],
        "trials": [{key: result[key] for key in ("bit", "delta_ps", "passed", "states", "q_state")}
                   for batch in trials for result in batch],
        "runs": len(trials),
        "seconds": monotonic() - began,
    }


# RECORD

def read_record(path):
    path = Path(path)
    record, fields = study_record.load(path, COMMAND, MarginError)
    field, numbers = fields.field, fields.numbers
    if not isinstance(field(record, "uncommitted", "uncommitted"), list):
        raise MarginError(f"{path}: uncommitted is not a list")
    measured = field(record, "measured", "measured")
    if not isinstance(measured, dict) or not measured or not all(
            isinstance(digest, str) and len(digest) == 64 for digest in measured.values()):
        raise MarginError(f"{path}: measured is not a table of file digests")
    corners = field(record, "corners", "corners")
    if not isinstance(corners, dict) or list(corners) != list(CORNERS):
        raise MarginError(f"{path}: corners must be {', '.join(CORNERS)}, in that order")
    for corner, row in corners.items():
        numbers(row, "bounds_ps", ("paper", "exact"), f"{corner} bounds_ps")
        numbers(row, "margin_ps", ("paper", "exact", "simulated"), f"{corner} margin_ps")
        for key in ("first_failing_ps", "least_gap_ps", "seconds"):
            if not study_record.is_number(field(row, key, f"{corner} {key}")):
                raise MarginError(f"{path}: {corner} {key} is not a number")
        at_gap = field(row, "at_least_gap", f"{corner} at_least_gap")
        if len(at_gap) != len(BITS) or not all(result.get("passed") is True for result in at_gap):
            raise MarginError(f"{path}: {corner} does not pass at the least gap for both bits")
    least = field(record, "least", "least")
    if field(least, "corner", "least corner") not in CORNERS:
        raise MarginError(f"{path}: least corner is not a corner")
    return record


def write_record(path, record):
    return study_record.save(path, record, read_record)


# REPORT

ROWS = (("Paper's bound, t_CQ + t_hold (ps)", lambda row: row["bounds_ps"]["paper"]),
        ("Exact bound, t_hold - t_CQ(min) (ps)", lambda row: row["bounds_ps"]["exact"]),
        ("First failing Delta, simulated (ps)", lambda row: row["first_failing_ps"]),
        ("Least measured gap (ps)", lambda row: row["least_gap_ps"]),
        ("Gap less the paper's bound (ps)", lambda row: row["margin_ps"]["paper"]),
        ("Gap less the exact bound (ps)", lambda row: row["margin_ps"]["exact"]),
        ("Gap less the first failing Delta (ps)", lambda row: row["margin_ps"]["simulated"]))


def table(rows):
    lines = ["| figure | " + " | ".join(rows) + " |", "|---" * (len(rows) + 1) + "|"]
    for label, value in ROWS:
        lines.append(f"| {label} | " + " | ".join(f"{value(row):.1f}" for row in rows.values()) + " |")
    return "\n".join(lines)


def main(argv=None):
    given = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--out", default="build/study/rule_margin")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    parser.add_argument("--measured", default=str(MEASURED), help="folder of one rule.json and shape.json per corner")
    parser.add_argument("--max-step-ps", type=float, default=MAX_STEP * 1e3)
    parser.add_argument("--record", help="write the rows and their provenance to this JSON file")
    arguments = parser.parse_args(given)
    if arguments.max_step_ps <= 0:
        parser.error("--max-step-ps must be positive")
    root = Path(arguments.out).resolve()
    began = monotonic()

    try:
        commit = study_record.head(ROOT, MarginError)
        uncommitted = study_record.changed(ROOT, FED, MarginError)
        root.mkdir(parents=True, exist_ok=True)
        path = root / f"{LATCH}.spice"
        shutil.copy(netlist(LATCH, EXTRACTED), path)
        folder = Path(arguments.measured).resolve()
        measured = {corner: from_files(corner, folder / corner) for corner in CORNERS}
        sources = {shown(folder / corner / name): study_record.digest(folder / corner / name)
                   for corner in CORNERS for name in ("rule.json", "shape.json")}
        sources[shown(CHAIN)] = study_record.digest(CHAIN)
        with ThreadPoolExecutor(arguments.jobs) as pool:
            jobs = {corner: pool.submit(corner_study, measured[corner], path, root / corner,
                                        arguments.max_step_ps * 1e-3) for corner in CORNERS}
            rows = {corner: job.result() for corner, job in jobs.items()}
    except (spice.SpiceError, measure.MeasureError, MarginError, ValueError) as problem:
        raise SystemExit(f"rule margin failed: {problem}") from None

    print(f"Timing rule of {LATCH} against the first failing Delta, ngspice on the extracted netlist, "
          f"measured figures from {shown(folder)}.")
    print()
    print(table(rows))
    least = least_margin(rows)
    print()
    print(f"Least margin to the first failing Delta: {least['margin_ps']:.1f} ps at {least['corner']}")
    for corner, row in rows.items():
        for item in row["unsettled"]:
            print(f"{corner}: bit {item['bit']} at Delta {item['delta_ps']:.1f} ps left a storage node unsettled")
    if arguments.record:
        if study_record.head(ROOT, MarginError) != commit:
            raise SystemExit("HEAD moved during the run; run the study again")
        record = {
            "generated": f"by {COMMAND}; do not edit",
            "command": " ".join([COMMAND, shlex.join(given)]).strip(),
            "commit": commit,
            "uncommitted": uncommitted,
            "netlist": {"path": str(EXTRACTED.relative_to(ROOT) / f"{LATCH}.spice"),
                        "sha256": study_record.digest(path)},
            "measured": sources,
            "corners": rows,
            "least": least,
        }
        print(f"wrote {write_record(arguments.record, record)}")
    print(f"ran in {monotonic() - began:.1f} s", file=sys.stderr)


if __name__ == "__main__":
    main()

import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from nipla.chain import reader
from nipla.chain.plan import ChainError

CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")
BOUNDS = ("order", "group", "paper", "exact", "window")
FIELDS = ("corner", "period_ps", "t_cq_max_ps", "t_cq_min_ps", "t_hold_ps", "pulses")


class RuleError(Exception):
    pass


@dataclass(frozen=True)
class Measured:
    corner: str
    period_ps: float
    t_cq_max_ps: float      # P to Q of a launching stage, slower edge
    t_cq_min_ps: float      # P to Q, faster edge
    t_hold_ps: float        # D after P falls
    pulses: dict            # stage -> (start, end) of its P pulse in ps after the CLK edge


@dataclass(frozen=True)
class Gap:
    upstream: str
    downstream: str
    same_cycle: bool        # the downstream stage takes the new value in this cycle
    delta_ps: float
    spacing_ps: float       # from the start of the downstream pulse to that of the upstream one


@dataclass(frozen=True)
class Result:
    corner: str
    phases: int
    group: int
    order: list             # breaches of the phase order
    gaps: list
    widest_ps: float
    margins: dict           # bound -> ps, for the timed bounds
    loop_ps: float = 0.0    # t_CQ + t_hold, the paper's least gap
    period_ps: float = 0.0

    @property
    def least(self):
        return min(self.gaps, key=lambda gap: gap.delta_ps)

    @property
    def broken(self):
        found = []
        if self.order:
            found.append("order")
        if self.group > self.phases - 1:
            found.append("group")
        found += [bound for bound in ("paper", "exact", "window") if self.margins[bound] < 0]
        return found

    @property
    def violations(self):
        return len(self.broken)


# NETLIST

def chain(text):
    """Stages from D to Q and the phase count of a generated chain netlist."""
    try:
        netlist = reader.read_verilog(text)
        stages = reader.chain_order(netlist)
        phases = len(reader.phase_numbers(netlist))
    except ChainError as error:
        raise RuleError(f"netlist: {error}") from None
    if len(stages) < 2:
        raise RuleError("netlist: a chain of fewer than two stages has no gap to judge")
    return stages, phases


# MEASUREMENTS

def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RuleError(f"{where}: {value!r} is not a finite number")
    return float(value)


def measured(data, where="measurements"):
    """Measured values of one corner from a mapping, every field checked."""
    if not isinstance(data, dict):
        raise RuleError(f"{where}: not a table of values")
    missing = [field for field in FIELDS if field not in data]
    if missing:
        raise RuleError(f"{where}: no {', '.join(missing)}")
    extra = sorted(set(data) - set(FIELDS))
    if extra:
        raise RuleError(f"{where}: unknown {', '.join(extra)}")
    corner = data["corner"]
    if corner not in CORNERS:
        raise RuleError(f"{where}: corner {corner!r} is not one of {', '.join(CORNERS)}")
    values = {field: number(data[field], f"{where} {field}") for field in FIELDS[1:5]}
    if values["period_ps"] <= 0:
        raise RuleError(f"{where}: period_ps {values['period_ps']} is not positive")
    if values["t_cq_min_ps"] <= 0 or values["t_cq_min_ps"] > values["t_cq_max_ps"]:
        raise RuleError(f"{where}: t_cq_min_ps {values['t_cq_min_ps']} is not in (0, t_cq_max_ps]")
    pulses = data["pulses"]
    if not isinstance(pulses, dict) or not pulses:
        raise RuleError(f"{where}: pulses is not a table of stages")
    read = {}
    for stage, pair in pulses.items():
        if not isinstance(pair, (list, tuple)) or len(pair) != 2:
            raise RuleError(f"{where}: pulse of {stage} is not a (start, end) pair")
        start, end = (number(value, f"{where} pulse of {stage}") for value in pair)
        if end <= start:
            raise RuleError(f"{where}: pulse of {stage} ends at {end} ps, not after its start {start} ps")
        read[stage] = (start, end)
    return Measured(corner, pulses=read, **values)


def load(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise RuleError(f"{path}: not JSON ({error})") from None
    return measured(data, str(path))


# RULE

def gaps(stages, measured_values):
    """The gap from the end of each stage's pulse to the start of its upstream stage's.

    A stage on a lower phase than its upstream neighbour closes first in the cycle, so the
    gap runs to the upstream pulse of the same cycle. One on a higher phase takes the new
    value in the same cycle (the group edge), and its race is with the upstream pulse of
    the next cycle. Equal phases open together and leave a negative gap."""
    pulses = measured_values.pulses
    names = [stage.name for stage in stages]
    missing = [name for name in names if name not in pulses]
    if missing:
        raise RuleError(f"{measured_values.corner}: no pulse measured for {', '.join(missing)}")
    extra = sorted(set(pulses) - set(names))
    if extra:
        raise RuleError(f"{measured_values.corner}: pulses of stages not in the chain: {', '.join(extra)}")
    found = []
    for upstream, downstream in zip(stages, stages[1:]):
        start = pulses[upstream.name][0]
        opened, end = pulses[downstream.name]
        same_cycle = downstream.phase > upstream.phase
        if same_cycle:
            start += measured_values.period_ps
        found.append(Gap(upstream.name, downstream.name, same_cycle, start - end, start - opened))
    return found


def judge(stages, phases, measured_values):
    """Every bound of the rule at one corner.

    The paper's left side asks t_CQ + t_hold of each gap, and the exact race bound
    t_hold - t_CQ(min). The k spacings of the phases sum to the period, so a measured gap
    above T/k - Tp is no fault by itself. The right side is read as the window it leaves:
    the widest pulse and the paper's least gap must fit into T/k."""
    if phases < 2:
        raise RuleError(f"{phases} phases: a chain needs at least two")
    numbers = [stage.phase for stage in stages]
    found = gaps(stages, measured_values)
    least = min(gap.delta_ps for gap in found)
    widest = max(end - start for start, end in measured_values.pulses.values())
    paper = measured_values.t_cq_max_ps + measured_values.t_hold_ps
    exact = measured_values.t_hold_ps - measured_values.t_cq_min_ps
    margins = {
        "paper": least - paper,
        "exact": least - exact,
        "window": measured_values.period_ps / phases - widest - paper,
    }
    return Result(measured_values.corner, phases, max(reader.group_sizes(numbers)),
                  reader.order_faults(numbers), found, widest, margins, paper, measured_values.period_ps)


def split(result, gap):
    """The paper margin of one gap as the part the cells leave in an even slot, less the spacing error.

    With even phases each spacing is T/k, so T/k - Tp - (t_CQ + t_hold) is what the pulse and
    the latches leave, and T/k minus the measured spacing is what the phase timing takes."""
    slot = result.period_ps / result.phases
    error = slot - gap.spacing_ps
    margin = gap.delta_ps - result.loop_ps
    return {"paper_ps": margin, "spacing_error_ps": error, "cells_ps": margin + error}


def worst(results):
    """Least margin of each timed bound over the corners, with its corner.

    Equal margins go to the corner that comes first in CORNERS."""
    if not results:
        raise RuleError("no corner measured")
    rank = {corner: index for index, corner in enumerate(CORNERS)}
    found = {}
    for bound in ("paper", "exact", "window"):
        chosen = min(results, key=lambda result: (result.margins[bound], rank[result.corner]))
        found[bound] = (chosen.margins[bound], chosen.corner)
    return found


def report(result, phases_of=None):
    """Least gap of each pair of phases, then the margins. phases_of maps a stage to its phase."""
    lines = [f"corner {result.corner}: k {result.phases}, largest group {result.group}, "
             f"widest pulse {result.widest_ps:.0f} ps"]
    for breach in result.order:
        lines.append(f"  phase order: {breach}")
    least = {}
    for gap in result.gaps:
        key = (phases_of[gap.downstream], phases_of[gap.upstream]) if phases_of else (gap.downstream, gap.upstream)
        if key not in least or gap.delta_ps < least[key].delta_ps:
            least[key] = gap
    for (closing, opening), gap in sorted(least.items(), key=lambda item: str(item[0])):
        kind = "next cycle" if gap.same_cycle else "same cycle"
        label = f"phase {closing} to phase {opening}" if phases_of else f"{closing} to {opening}"
        parts = split(result, gap)
        lines.append(f"  gap {label} ({kind}): {gap.delta_ps:.1f} ps, least at {gap.downstream} to {gap.upstream}; "
                     f"paper margin {parts['paper_ps']:.1f} ps = cells {parts['cells_ps']:.1f} ps "
                     f"- spacing error {parts['spacing_error_ps']:.1f} ps")
    for bound in ("paper", "exact", "window"):
        lines.append(f"  {bound} margin {result.margins[bound]:.1f} ps")
    lines.append(f"  broken: {', '.join(result.broken) or 'none'}")
    return "\n".join(lines)


# COMMAND

def structure(stages, phases):
    """Breaches of the phase order and of N <= k - 1, which need no measurement."""
    numbers = [stage.phase for stage in stages]
    found = [f"phase order: {breach}" for breach in reader.order_faults(numbers)]
    group = max(reader.group_sizes(numbers))
    if group > phases - 1:
        found.append(f"group of {group} plain stages with k = {phases}, more than k - 1")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nipla.timing_rule",
                                     description="Judge the pulsed-latch timing rule on measured values.")
    parser.add_argument("--netlist", required=True, help="generated chain Verilog")
    parser.add_argument("--structure", action="store_true",
                        help="judge the phase order and the group size only, with no measured values")
    parser.add_argument("measured", nargs="*", help="JSON of measured values, one for each corner")
    arguments = parser.parse_args(argv)
    try:
        path = Path(arguments.netlist)
        if not path.is_file():
            raise RuleError(f"{path}: no such netlist")
        stages, phases = chain(path.read_text())
        if arguments.structure:
            if arguments.measured:
                raise RuleError("--structure takes no measured values")
            found = structure(stages, phases)
            for breach in found:
                print(breach)
            print(f"violations = {len(found)}")
            return 0 if not found else 2
        if not arguments.measured:
            raise RuleError("no measured values given")
        results = [judge(stages, phases, load(item)) for item in arguments.measured]
        corners = [result.corner for result in results]
        if len(set(corners)) != len(corners):
            raise RuleError(f"a corner is measured twice: {', '.join(corners)}")
    except RuleError as error:
        print(f"timing_rule: {error}", file=sys.stderr)
        return 1
    phases_of = {stage.name: stage.phase for stage in stages}
    for result in results:
        print(report(result, phases_of))
    for bound, (margin, corner) in worst(results).items():
        print(f"worst {bound} margin {margin:.1f} ps at {corner}")
    broken = max(result.violations for result in results)
    print(f"violations = {broken}")
    return 0 if broken == 0 else 2


if __name__ == "__main__":
    sys.exit(main())

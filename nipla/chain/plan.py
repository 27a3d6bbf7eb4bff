import math
import re
from dataclasses import dataclass

# The pulse margin of a phase line was measured with the P pins of 11 tplat_1 at its far
# end (pulse budget), so no generator is given more than that.
MAX_STAGES_PER_PHASE = 11

IDENTIFIER = re.compile(r"[A-Za-z][A-Za-z0-9_]*\Z")


class ChainError(Exception):
    pass


@dataclass(frozen=True)
class Stage:
    name: str
    group: int
    position: int       # 1 = upstream end of the group, 0 = boundary stage
    phase: int
    data: str           # net on D
    out: str            # net on Q

    @property
    def boundary(self):
        return self.position == 0


# PHASE ORDER

def phase_of(position, phases):
    """Phase of plain stage `position` of a group, counted from the upstream end."""
    return phases - position + 1


BOUNDARY_PHASE = 1


# ARGUMENTS

def check(bits, phases, group, period_ns, name):
    for label, value in (("--bits", bits), ("--phases", phases), ("--group", group)):
        if isinstance(value, bool) or not isinstance(value, int):
            raise ChainError(f"{label} must be a whole number, not {value!r}")
    if bits < 1:
        raise ChainError(f"--bits {bits}: a chain holds at least one bit")
    if phases < 2:
        raise ChainError(f"--phases {phases}: the boundary stage and the plain stages need at least two phases")
    if group < 1:
        raise ChainError(f"--group {group}: a group holds at least one plain stage")
    if group > phases - 1:
        raise ChainError(
            f"--group {group} with --phases {phases}: a group of plain stages needs strictly falling "
            f"phase numbers above the boundary's phase 1, so it holds at most k - 1 = {phases - 1} stages")
    if isinstance(period_ns, bool) or not isinstance(period_ns, (int, float)) \
            or not math.isfinite(period_ns) or period_ns <= 0:
        raise ChainError(f"--period-ns {period_ns!r}: the clock period must be a positive number of ns")
    if not isinstance(name, str) or not IDENTIFIER.match(name):
        raise ChainError(f"--name {name!r}: the module name must be a plain Verilog identifier")


# STAGES

def stages(bits, phases, group):
    """Stages from D to Q.

    Every group but the last ends in a boundary stage. The last group may hold fewer than
    `group` plain stages, and its last plain stage drives Q without a boundary stage."""
    groups = math.ceil(bits / group)
    found = []
    data = "D"
    bit = 0
    for number in range(1, groups + 1):
        size = min(group, bits - bit)
        for position in range(1, size + 1):
            bit += 1
            out = "Q" if bit == bits else f"bit{bit}_q"
            found.append(Stage(f"bit{bit}", number, position, phase_of(position, phases), data, out))
            data = out
        if number < groups:
            out = f"boundary{number}_q"
            found.append(Stage(f"boundary{number}", number, 0, BOUNDARY_PHASE, data, out))
            data = out
    return found


def phase_loads(chain, phases):
    """Number of stages on each phase line, and a refusal above the measured load."""
    loads = {phase: 0 for phase in range(1, phases + 1)}
    for stage in chain:
        loads[stage.phase] += 1
    for phase, count in loads.items():
        if count > MAX_STAGES_PER_PHASE:
            raise ChainError(
                f"phase {phase} would carry {count} tplat_1, more than the {MAX_STAGES_PER_PHASE} "
                "at which the pulse of one pl_pgen_1 was measured")
    return loads

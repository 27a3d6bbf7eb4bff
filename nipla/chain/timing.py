import functools
import itertools
import math
import os
from bisect import bisect_right
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from nipla.chain.plan import ChainError

ROOT = Path(__file__).resolve().parents[2]
KIT_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"
OWN_LIBERTY = ROOT / "lib" / "nipla_{corner}.lib"
SELECTION_CORNER = "slow_1p08V_125C"
REPORT_CORNERS = ("slow_1p08V_125C", "typ_1p20V_25C")
AXES = ("input_net_transition", "total_output_net_capacitance")

DELAY_CELLS = ("sg13g2_dlygate4sd3_1", "sg13g2_dlygate4sd2_1", "sg13g2_dlygate4sd1_1", "sg13g2_buf_1")
FILL_LIMIT = 3          # at most this many of each shorter delay cell in one step
CLOCK_SLEW = 0.05       # ns, 20-80 % at the CLK port; the SDC sets the same value
LAUNCH_CELL = "sg13g2_dfrbpq_1"
LAUNCH_LOAD = 0.005     # pF, a short net to one D pin
TOLERANCE = 0.10        # share of T/k that a phase offset may miss by


@dataclass(frozen=True)
class Arc:
    delay: tuple        # index_1, index_2, values of cell_rise
    slew: tuple         # the same of rise_transition

    def __call__(self, slew, load):
        return lookup(*self.delay, slew, load), lookup(*self.slew, slew, load)


@dataclass(frozen=True)
class Cell:
    name: str
    input_pin: str
    output_pin: str
    capacitance: float  # pF of the input pin
    arc: Arc


# LIBERTY

def text(value):
    return str(getattr(value, "value", value)).strip('"')


def segment(index, value):
    """Lower node of the segment used for value; the end segments extend past the table, as in STA."""
    lower = bisect_right(index, value) - 1
    return min(max(lower, 0), len(index) - 2)


def lookup(index_1, index_2, values, first, second):
    i = segment(index_1, first)
    j = segment(index_2, second)
    share_1 = (first - index_1[i]) / (index_1[i + 1] - index_1[i])
    share_2 = (second - index_2[j]) / (index_2[j + 1] - index_2[j])
    near = values[i][j] + share_2 * (values[i][j + 1] - values[i][j])
    far = values[i + 1][j] + share_2 * (values[i + 1][j + 1] - values[i + 1][j])
    return near + share_1 * (far - near)


@functools.lru_cache(maxsize=8)
def read_library(path):
    path = Path(path)
    if not path.is_file():
        raise ChainError(f"{path}: no such Liberty file")
    try:
        return parse_liberty(path.read_text())
    except Exception as error:      # the parser raises several kinds, none of them shared
        raise ChainError(f"{path}: unreadable Liberty ({type(error).__name__}: {error})") from None


def table(library, timing, key, where):
    tables = timing.get_groups(key)
    if len(tables) != 1:
        raise ChainError(f"{where}: {len(tables)} {key} tables")
    found = tables[0]
    templates = library.get_groups("lu_table_template", text(found.args[0])) if found.args else []
    if len(templates) != 1:
        raise ChainError(f"{where}: {key} has no single template")
    axes = (text(templates[0].get("variable_1")), text(templates[0].get("variable_2")))
    if axes != AXES:
        raise ChainError(f"{where}: {key} has axes {axes}, not {AXES}")
    try:
        index_1, index_2 = (tuple(float(x) for x in (found if found.get(name) is not None else templates[0])
                                  .get_array(name).reshape(-1)) for name in ("index_1", "index_2"))
        values = found.get_array("values").tolist()
    except (AssertionError, TypeError, ValueError, AttributeError):
        raise ChainError(f"{where}: {key} has a value that is not a number, or rows of unequal length") from None
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise ChainError(f"{where}: {key} does not match its indices")
    for index in (index_1, index_2):
        if len(index) < 2 or any(later <= earlier for earlier, later in zip(index, index[1:])):
            raise ChainError(f"{where}: {key} index {list(index)} does not increase over two or more points")
    if not all(math.isfinite(value) for row in values for value in row):
        raise ChainError(f"{where}: {key} holds a value that is not finite")
    return index_1, index_2, tuple(tuple(row) for row in values)


def pin(cell, name, where):
    pins = cell.get_groups("pin", name)
    if len(pins) != 1:
        raise ChainError(f"{where}: {len(pins)} pin groups named {name}")
    return pins[0]


def read_cell(path, name, input_pin, output_pin, timing_type):
    """Rising arc and input capacitance of one cell."""
    library = read_library(path)
    where = f"{path} {name}"
    cells = library.get_groups("cell", name)
    if len(cells) != 1:
        raise ChainError(f"{where}: {len(cells)} cell groups")
    capacitance = pin(cells[0], input_pin, where).get("capacitance")
    if capacitance is None:
        raise ChainError(f"{where}: pin {input_pin} has no capacitance")
    arcs = [timing for timing in pin(cells[0], output_pin, where).get_groups("timing")
            if text(timing.get("related_pin")) == input_pin
            and text(timing.get("timing_type") or "combinational") == timing_type]
    if len(arcs) != 1:
        raise ChainError(f"{where}: {len(arcs)} {timing_type} arcs from {input_pin} to {output_pin}")
    arc = Arc(table(library, arcs[0], "cell_rise", where), table(library, arcs[0], "rise_transition", where))
    return Cell(name, input_pin, output_pin, float(capacitance), arc)


def kit_root():
    root = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2"
    if not root.is_dir():
        raise ChainError(f"{root}: no ihp-sg13g2 kit under PDK_ROOT")
    return root


@dataclass(frozen=True)
class Corner:
    name: str
    delays: dict            # delay cell name -> Cell
    generator: Cell         # pl_pgen_1, CLK to P rise
    stage_load: float       # pF of one tplat_1 P pin
    launch: float           # ns, CLK to Q rise of the flip-flop that drives D


def corner(name, kit=None, own=None):
    kit = Path(kit) if kit else kit_root() / KIT_LIBERTY.format(corner=name)
    own = Path(own) if own else Path(str(OWN_LIBERTY).format(corner=name))
    delays = {cell: read_cell(kit, cell, "A", "X", "combinational") for cell in DELAY_CELLS}
    generator = read_cell(own, "pl_pgen_1", "CLK", "P", "rising_edge")
    library = read_library(own)
    latches = library.get_groups("cell", "tplat_1")
    if len(latches) != 1:
        raise ChainError(f"{own}: {len(latches)} cell groups named tplat_1")
    load = pin(latches[0], "P", f"{own} tplat_1").get("capacitance")
    if load is None:
        raise ChainError(f"{own} tplat_1: pin P has no capacitance")
    flop = read_cell(kit, LAUNCH_CELL, "CLK", "Q", "rising_edge")
    return Corner(name, delays, generator, float(load), flop.arc(CLOCK_SLEW, LAUNCH_LOAD)[0])


# DELAY NETWORK

def trace(steps, loads, corner_timing):
    """Rise of each phase at its generator's P pin and the delay of every delay cell (ns).

    `steps` holds the delay cells between tap j - 1 and tap j, tap 0 being CLK. Each cell is
    taken at its own input slew and load, and wires are left out."""
    generator = corner_timing.generator
    arrival, slew = 0.0, CLOCK_SLEW
    rises, delays = [], []
    for phase in range(1, len(steps) + 2):
        if phase > 1:
            cells = steps[phase - 2]
            following = steps[phase - 1] if phase <= len(steps) else ()
            tap_load = generator.capacitance + (corner_timing.delays[following[0]].capacitance if following else 0.0)
            for index, name in enumerate(cells):
                if index + 1 < len(cells):
                    load = corner_timing.delays[cells[index + 1]].capacitance
                else:
                    load = tap_load
                delay, slew = corner_timing.delays[name].arc(slew, load)
                delays.append(delay)
                arrival += delay
        rise, _ = generator.arc(slew, loads[phase] * corner_timing.stage_load)
        rises.append(arrival + rise)
    return rises, delays


def phase_offsets(steps, loads, corner_timing):
    return trace(steps, loads, corner_timing)[0]


def candidates(least, most):
    """Rows of delay cells for one step, longest cells first."""
    longest = DELAY_CELLS[0]
    for counts in itertools.product(range(FILL_LIMIT + 1), repeat=len(DELAY_CELLS) - 1):
        for count in range(least, most + 1):
            row = (longest,) * count + tuple(
                itertools.chain.from_iterable((cell,) * n for cell, n in zip(DELAY_CELLS[1:], counts)))
            if row:
                yield row


def choose(phases, period_ns, loads, corner_timing):
    """Delay cells of each step, chosen so that phase j rises (j - 1) T/k after phase 1."""
    target = period_ns / phases
    longest = corner_timing.delays[DELAY_CELLS[0]].arc(CLOCK_SLEW, 0.002)[0]
    if not longest > 0:
        raise ChainError(f"{DELAY_CELLS[0]} has a delay of {longest} ns at {corner_timing.name}")
    share = target / longest
    least, most = max(0, math.floor(share) - 1), math.ceil(share) + 1
    steps = []
    for phase in range(2, phases + 1):
        best = None
        # Every tap but the last also drives the next step's first cell, so a stand-in
        # cell loads it during the search.
        following = [(DELAY_CELLS[0],)] if phase < phases else []
        for row in candidates(least, most):
            rises = phase_offsets(steps + [row] + following, loads, corner_timing)
            miss = abs(rises[phase - 1] - rises[0] - (phase - 1) * target)
            key = (round(miss, 4), len(row))
            if best is None or key < best[0]:
                best = (key, row)
        steps.append(best[1])
    rises = phase_offsets(steps, loads, corner_timing)
    for phase in range(2, phases + 1):
        offset = rises[phase - 1] - rises[0]
        wanted = (phase - 1) * target
        if abs(offset - wanted) > TOLERANCE * target:
            raise ChainError(
                f"no row of {', '.join(DELAY_CELLS)} puts phase {phase} within {TOLERANCE:.0%} of "
                f"{wanted * 1e3:.0f} ps after phase 1 at {corner_timing.name} "
                f"(best {offset * 1e3:.0f} ps for T/k = {target * 1e3:.0f} ps)")
    return steps

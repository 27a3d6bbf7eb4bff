import json
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from nipla import spice
from nipla.char import measure
from nipla.char import phgen as char

ROOT = Path(__file__).resolve().parents[1]

CELL = "pl_phgen4_1"
LOAD_CELL = "tplat_1"
LOAD_NETLIST = ROOT / "build" / "extracted" / f"{LOAD_CELL}.spice"
BUDGET = ROOT / "doc" / "pulse_budget.json"
PHASES = 4
OPTIONS = "klu"

# PHASE LINE
# 250 um of Metal2 as a pi model with the P pins of 11 tplat_1 at the far end, as in the
# pulse budget, and each R pin on its own line's far end.
LINE_OHMS = 129
LINE_END_FF = 21
LOADS = 11

# MAIN RUN (ns)
# The main, fast and above runs start from the cell's op point at rest, which a run of the cell
# alone finds first (as in its characterisation): a supply ramped up in 1 ns made P2 to P4 pulse
# in the extracted cell. Two edges come at 500 MHz. Widths, gaps and peaks are read on the first
# sequence, and the wrap against the second one's P1. All 11 tplat_1 of each line are simulated:
# lumped into their Liberty pin capacitance, ten of them raised the peak at the far end by 0.017
# of vdd at the typical corner (phase controller note, section Bench).
FIRST_EDGE = 0.5
PERIOD = 2.0
EDGES = 2
TIMED = 1
REAL_LOADS = 11
CLOCK_EDGE = 0.083        # full swing, 50 ps from 20 to 80 %
SETTLE = 4.0              # after the last edge, for four pulses at the slow corner
STEP = 0.01               # print step, which also caps the internal step

# OTHER RUNS (ns)
# These only count pulses and time whole sequences, so every latch is lumped.
# Stops: the supply ramps up in 10 ns with CLK low, then one edge, CLK high for 100 ns and low
# for 100 ns, and one more edge.
# Fast: a 2 GHz clock keeps an edge waiting at every corner, so from the second P1 on phase 1
# follows R4 at once and successive P1 give the cell's own sequence period. The edges last long
# enough for three P1 at the slow corner.
# Above: 3 % above the highest clock for five edges.
STOP_RAMP = 10.0
STOP_EDGE = 15.0
STOP_HIGH = 100.0
STOP_LOW = 100.0
STOP_STEP = 0.2          # print step; a pulse lasts 100 ps or more, and this run only counts them
FAST_PERIOD = 0.5
FAST_EDGES = 16
ABOVE = 1.03
ABOVE_EDGES = 5
LIBERTY = ROOT / "lib" / "nipla_{corner}.lib"

# PASS RULES
HALF = 0.5                # a pulse is any rise of a far node through half of vdd
WAIT_PS = 20.0            # a P1 this much later after CLK than in the main run waited for R4


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Pulse:
    phase: int
    rise: float           # ns, 50 % points at the far end
    fall: float
    peak: float           # share of vdd


def clock_points(vdd, edges):
    """PWL points of CLK from (rise, fall) times in ns."""
    points = [(0.0, 0.0)]
    for rise, fall in edges:
        points += [(rise - CLOCK_EDGE / 2, 0.0), (rise + CLOCK_EDGE / 2, vdd),
                   (fall - CLOCK_EDGE / 2, vdd), (fall + CLOCK_EDGE / 2, 0.0)]
    return " ".join(f"{time:.6g}n {value:.6g}" for time, value in points)


def main_edges():
    return periodic_edges(PERIOD, EDGES)


def stop_edges():
    high = STOP_EDGE + STOP_HIGH
    return [(STOP_EDGE, high), (high + STOP_LOW, high + STOP_LOW + PERIOD / 2)]


def periodic_edges(period, count, first=FIRST_EDGE):
    return [(first + period * n, first + period * n + period / 2) for n in range(count)]


def deck(include, netlist, load_netlist, vdd, edges, stop, ramp, step, pin_ff, real=0, levels=None):
    """Each line ends in real tplat_1 and the rest of its latches as pin_ff each. Given the cell's
    levels at rest, the run starts from its op point; otherwise the supply ramps up over ramp."""
    includes = [f".include {netlist}"] + ([f".include {load_netlist}"] if real else [])
    supply = f"vdd vdd 0 {vdd}" if levels else f"vdd vdd 0 pwl(0 0 {ramp}n {vdd})"
    lines = [f"* {CELL} into four phase lines", include, f".options num_threads=1 {OPTIONS}",
             *includes, supply,
             f"vclk clk 0 pwl({clock_points(vdd, edges)})",
             f"xdut clk {' '.join(f'near{p}' for p in range(1, PHASES + 1))} "
             f"{' '.join(f'far{p}' for p in range(1, PHASES + 1))} vdd 0 {CELL}"]
    for phase in range(1, PHASES + 1):
        far = LINE_END_FF + (LOADS - real) * pin_ff
        lines += [f"cnear{phase} near{phase} 0 {LINE_END_FF}f", f"rline{phase} near{phase} far{phase} {LINE_OHMS}",
                  f"cfar{phase} far{phase} 0 {far:.6g}f"]
        # Half the loads hold a 0 and half a 1 on D, as a shifting chain does.
        for index in range(real):
            data = "0" if index % 2 else "vdd"
            lines.append(f"xload{phase}_{index} {data} far{phase} q{phase}_{index} vdd 0 {LOAD_CELL}")
    lines += [f".nodeset v(xdut.{net})={value:.6g}" for net, value in (levels or {}).items()]
    probes = " ".join(["v(clk)"] + [f"v(far{phase})" for phase in range(1, PHASES + 1)])
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran {step}n {stop:.6g}n" + ("" if levels else " uic"), f"wrdata waves.txt {probes}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def resting(include, netlist, vdd, folder):
    """Levels of every net of the cell at rest with CLK low, from its op point."""
    ports = char.ports(netlist, CELL)
    nodes = {"CLK": "clk", "VDD": "vdd", "VSS": "0", **{f"P{phase}": f"p{phase}" for phase in range(1, PHASES + 1)},
             **{f"R{phase}": f"p{phase}" for phase in range(1, PHASES + 1)}}
    lines = [f"* {CELL} at rest", include, ".options num_threads=1", f".include {netlist}",
             f"x0 {' '.join(nodes[port] for port in ports)} {CELL}", f"vdd vdd 0 {vdd}", "vclk clk 0 0",
             *[f".nodeset v(x0.{net})={value:g}" for net, value in char.rest_state(vdd).items()],
             ".control", "op", "print all", ".endc", ".end", ""]
    output = spice.simulate("\n".join(lines), folder, allowed=char.OP_WARNINGS)
    try:
        return char.resting_levels(output, vdd)
    except char.PhaseError as problem:
        raise BenchError(str(problem)) from None


def simulate(include, netlist, load_netlist, vdd, edges, folder, pin_ff, real=0, ramp=STOP_RAMP, step=STEP,
             levels=None, minutes=20):
    stop = edges[-1][0] + SETTLE
    text = deck(include, netlist, load_netlist, vdd, edges, stop, ramp, step, pin_ff, real, levels)
    spice.simulate(text, folder, minutes)
    waves = measure.Waves.read(Path(folder) / "waves.txt")
    time = [moment * 1e9 for moment in waves.time]
    return time, {phase: waves[f"v(far{phase})"] for phase in range(1, PHASES + 1)}


# ANALYSIS

def pulses(time, lines, vdd):
    """Every pulse of every far node, in order of its rise."""
    found = []
    for phase, wave in lines.items():
        rises = crossings(time, wave, HALF * vdd, True)
        falls = crossings(time, wave, HALF * vdd, False)
        if wave[0] > HALF * vdd:
            raise BenchError(f"far{phase} starts high")
        if len(falls) != len(rises) or any(fall <= rise for rise, fall in zip(rises, falls)):
            raise BenchError(f"far{phase} rises {len(rises)} and falls {len(falls)} times out of order")
        for rise, fall in zip(rises, falls):
            peak = max(value for moment, value in zip(time, wave) if rise <= moment <= fall)
            found.append(Pulse(phase, rise, fall, peak / vdd))
    return sorted(found, key=lambda pulse: pulse.rise)


def crossings(time, wave, level, rising):
    found = []
    for index in range(1, len(time)):
        before, after = wave[index - 1], wave[index]
        if (before < level <= after) if rising else (before > level >= after):
            found.append(time[index - 1] + (level - before) * (time[index] - time[index - 1]) / (after - before))
    return found


def sequences(found, edges):
    """Pulses grouped into sequences that each start at a P1, and every pulse out of place.

    Each edge must give one whole sequence, P1 to P4 in turn, whose P1 comes after that edge; a
    pulse before the first edge, a sequence too many or too few and a phase out of turn are errors."""
    groups, early = [], []
    for pulse in found:
        if pulse.phase == 1:
            groups.append([pulse])
        elif groups:
            groups[-1].append(pulse)
        else:
            early.append(pulse)
    errors = len(early)
    for group in groups:
        phases = [pulse.phase for pulse in group]
        if phases != list(range(1, PHASES + 1)):
            errors += abs(len(phases) - PHASES) or PHASES
    errors += PHASES * abs(len(groups) - len(edges))
    for group, (edge, _) in zip(groups, edges):
        if group[0].rise < edge:
            errors += 1
    return groups, errors


def overlaps(found):
    """Pulses that rise before the one ahead of them has fallen."""
    return sum(1 for ahead, pulse in zip(found, found[1:]) if pulse.rise < ahead.fall)


def gaps(group, following=None):
    """Inner gaps of one sequence and, given the next one, the wrap to its P1, in ps."""
    inner = {f"{a.phase}{b.phase}": 1e3 * (b.rise - a.fall) for a, b in zip(group, group[1:])}
    wrap = 1e3 * (following[0].rise - group[-1].fall) if following else None
    return inner, wrap


def least(values):
    """Smallest value and its key, from a dict; unequal values in any order give the same."""
    if not values:
        raise BenchError("nothing to take the least of")
    key = min(values, key=lambda name: (values[name], name))
    return values[key], key


def pin_capacitance(corner, path=None):
    """fF of the P pin of tplat_1 in the Liberty of one corner."""
    from nipla.chain import timing
    path = Path(path or str(LIBERTY).format(corner=corner))
    where = f"{path} {LOAD_CELL}"
    try:
        library = timing.read_library(path)
        cells = library.get_groups("cell", LOAD_CELL)
        if len(cells) != 1:
            raise BenchError(f"{where}: {len(cells)} cell groups")
        value = float(timing.text(timing.pin(cells[0], "P", where).get("capacitance")))
    except (timing.ChainError, TypeError, ValueError) as problem:
        raise BenchError(f"{where}: no P capacitance ({problem})") from None
    if not 0 < value < 1:
        raise BenchError(f"{where}: P capacitance {value} pF")
    return 1e3 * value


def budget(corner, path=BUDGET):
    """t_CQ + t_hold and the least write pulse of tplat_1 at one corner, from the pulse budget record."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no pulse budget record")
    try:
        record = json.loads(path.read_text())
        entry = record["corners"][corner]
        loop = entry["budget"]["t_cq_ps"] + entry["budget"]["t_hold_ps"]
        write = max(entry["least_write_ps"][LOAD_CELL].values())
    except (ValueError, KeyError, TypeError) as problem:
        raise BenchError(f"{path}: no budget at {corner} ({problem})") from None
    return float(loop), float(write)


def main_figures(found, edges, vdd, loop, write):
    groups, errors = sequences(found, edges)
    timed = groups[:TIMED]
    if len(timed) < TIMED or len(groups) <= TIMED or any(len(group) != PHASES for group in timed):
        raise BenchError(f"the 500 MHz edges gave {len(groups)} sequences, not {len(edges)} whole ones")
    widths = {f"{pulse.phase}@{n}": 1e3 * (pulse.fall - pulse.rise) for n, group in enumerate(timed) for pulse in group}
    peaks = {f"{pulse.phase}@{n}": pulse.peak for n, group in enumerate(timed) for pulse in group}
    inner, wraps = {}, {}
    for n, group in enumerate(timed):
        found_inner, wrap = gaps(group, groups[n + 1] if n + 1 < len(groups) else None)
        inner.update({f"{key}@{n}": value for key, value in found_inner.items()})
        if wrap is not None:
            wraps[f"41@{n}"] = wrap
    width, width_at = least(widths)
    peak, _ = least(peaks)
    gap, gap_at = least(inner)
    wrap, _ = least(wraps)
    latency = 1e3 * (timed[0][0].rise - edges[0][0])
    figures = {
        "width_ps": width, "width_margin_ps": width - write, "least_write_ps": write,
        "gap_ps": gap, "wrap_ps": wrap, "loop_ps": loop, "gap_margin_ps": min(gap, wrap) - loop,
        "peak_share": peak, "sequence_errors": errors, "overlaps": overlaps(found),

        "latency_ps": latency, "widest_ps": max(widths.values()),
    }
    for phase in range(1, PHASES + 1):
        figures[f"width{phase}_ps"] = min(value for key, value in widths.items() if key.startswith(f"{phase}@"))
    for pair in ("12", "23", "34"):
        figures[f"gap{pair}_ps"] = min(value for key, value in inner.items() if key.startswith(f"{pair}@"))
    return figures, width_at, gap_at


def sequence_period(found):
    """ns between successive P1 once every edge waits; the first P1 did not wait, so it is skipped."""
    starts = [pulse.rise for pulse in found if pulse.phase == 1]
    if len(starts) < 3:
        raise BenchError(f"only {len(starts)} P1 at the 2 GHz clock")
    intervals = [later - earlier for earlier, later in zip(starts[1:], starts[2:])]
    return max(intervals)


def highest_clock(period_ns, widest_ps, loop_ps):
    """MHz: the sequence must fit the period, and the widest pulse and the least gap a quarter of it."""
    window_ns = PHASES * (widest_ps + loop_ps) * 1e-3
    return 1e3 / max(period_ns, window_ns)


def waits(found, edges, latency_ps):
    """P1 that started more than WAIT_PS later after their edge than in the main run."""
    count = 0
    starts = [pulse.rise for pulse in found if pulse.phase == 1]
    for rise, _ in edges:
        after = [start for start in starts if start >= rise]
        if after and 1e3 * (after[0] - rise) > latency_ps + WAIT_PS:
            count += 1
    return count


def run(corner, include, netlist, vdd, folder, load_netlist=LOAD_NETLIST, budget_path=BUDGET, liberty=None,
        real=REAL_LOADS):
    """Every figure of the bench at one corner, with the places of the least width and gap."""
    if corner not in spice.CORNERS:
        raise BenchError(f"corner {corner!r} is not one of {', '.join(spice.CORNERS)}")
    if real and not Path(load_netlist).is_file():
        raise BenchError(f"{load_netlist}: no extracted {LOAD_CELL}; run make extract first")
    loop, write = budget(corner, budget_path)
    pin_ff = pin_capacitance(corner, liberty)
    folder = Path(folder)

    # Main, stops and fast runs
    levels = resting(include, netlist, vdd, folder / "rest")
    edges, stops, fast = main_edges(), stop_edges(), periodic_edges(FAST_PERIOD, FAST_EDGES)
    with ThreadPoolExecutor(3) as pool:
        main_job = pool.submit(simulate, include, netlist, load_netlist, vdd, edges, folder / "main", pin_ff, real,
                               levels=levels)
        stop_job = pool.submit(simulate, include, netlist, load_netlist, vdd, stops, folder / "stops", pin_ff,
                               step=STOP_STEP)
        fast_job = pool.submit(simulate, include, netlist, load_netlist, vdd, fast, folder / "fast", pin_ff,
                               levels=levels)
        found = pulses(*main_job.result(), vdd)
        stop_found = pulses(*stop_job.result(), vdd)
        fast_found = pulses(*fast_job.result(), vdd)
    figures, width_at, gap_at = main_figures(found, edges, vdd, loop, write)
    figures["pin_ff"] = pin_ff
    figures["startup_pulses"] = sum(1 for pulse in stop_found if pulse.rise < stops[0][0])
    figures["stop_errors"] = sequences(stop_found, stops)[1]
    figures["fast_overlaps"] = overlaps(fast_found)
    period = sequence_period(fast_found)
    figures["sequence_ps"] = 1e3 * period
    figures["fmax_mhz"] = highest_clock(period, figures["widest_ps"], loop)

    # Just above the highest clock
    above = periodic_edges(1e3 / (figures["fmax_mhz"] * ABOVE), ABOVE_EDGES)
    above_found = pulses(*simulate(include, netlist, load_netlist, vdd, above, folder / "above", pin_ff,
                                   levels=levels), vdd)
    figures["above_overlaps"] = overlaps(above_found)
    figures["above_waits"] = waits(above_found, above, figures["latency_ps"])
    return figures, width_at, gap_at

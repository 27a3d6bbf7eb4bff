#!/usr/bin/env python3
import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import chain  # noqa: E402
import extracted  # noqa: E402
from extracted import BenchError  # noqa: E402
from nipla import spice, timing_rule  # noqa: E402
from nipla.chain import timing  # noqa: E402
from nipla.chain.plan import ChainError  # noqa: E402

LIBERTY = ROOT / "lib" / "nipla_{corner}.lib"

# STIMULUS
# The stages start from alternate bits and D alternates, so every stage turns on every
# pulse and both edges of P to Q are seen. Cycle 1 is read; cycle 0 settles the state that
# the operating point left.
CYCLES = 3
READ_CYCLE = 1
STOP_AFTER = 3e-9               # the last phase and its Q edges are over at the slow corner
HALF = 0.5
LOW, HIGH = 0.2, 0.8
STEP = 10e-12                   # largest time step; 5 ps moved the least gap by up to 2.4 ps


# WAVES

def read_waves(path, names):
    """Columns of a wrdata file with one time scale, by vector name."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no waveform file")
    rows = path.read_text().split("\n")
    header = rows[0].split()
    if header[:1] != ["time"] or [name.lower() for name in header[1:]] != [name.lower() for name in names]:
        raise BenchError(f"{path}: columns {' '.join(header)} are not time and {' '.join(names)}")
    columns = [[] for _ in header]
    for row in rows[1:]:
        if not row.strip():
            continue
        fields = row.split()
        if len(fields) != len(header):
            raise BenchError(f"{path}: row of {len(fields)} fields, not {len(header)}")
        for column, field in zip(columns, fields):
            column.append(float(field))
    if len(columns[0]) < 2:
        raise BenchError(f"{path}: fewer than two time points")
    return columns[0], dict(zip((name.lower() for name in names), columns[1:]))


def crossings(time, wave, level, after, before, rising):
    """Times in (after, before) at which wave crosses level in the given sense, interpolated."""
    found = []
    for index in range(1, len(time)):
        low, high = wave[index - 1], wave[index]
        if time[index] <= after or time[index - 1] >= before:
            continue
        if rising and low < level <= high or not rising and low > level >= high:
            moment = time[index - 1] + (level - low) * (time[index] - time[index - 1]) / (high - low)
            if after < moment < before:
                found.append(moment)
    return found


def one(times, what):
    if len(times) != 1:
        raise BenchError(f"{what}: {len(times)} crossings, not one")
    return times[0]


def pulse(time, wave, vdd, start, period, what):
    """The first pulse that rises in (start, start + period): rise and fall at half vdd and
    the 20-80 % slews of the fall and the rise, in s. A late phase may fall after the next
    CLK edge."""
    rises = crossings(time, wave, HALF * vdd, start, start + period, True)
    if not rises:
        raise BenchError(f"{what}: no rise in the cycle")
    rise = rises[0]
    falls = crossings(time, wave, HALF * vdd, rise, rise + period, False)
    if not falls:
        raise BenchError(f"{what}: no fall within a period of its rise")
    fall = falls[0]
    upper = crossings(time, wave, HIGH * vdd, rise, fall, False)
    lower = crossings(time, wave, LOW * vdd, fall, fall + period, False)
    if not upper or not lower:
        raise BenchError(f"{what}: the fall has no 80 % and 20 % crossings around half vdd")
    early = crossings(time, wave, LOW * vdd, start, rise, True)
    late = crossings(time, wave, HIGH * vdd, rise, fall, True)
    if not early or not late:
        raise BenchError(f"{what}: the rise has no 20 % and 80 % crossings around half vdd")
    return rise, fall, lower[0] - upper[-1], late[0] - early[-1]


def edge(time, wave, vdd, start, stop, what):
    """Half-vdd crossing of the one edge in (start, stop), either sense, and its 20-80 % slew."""
    found = [(moment, True) for moment in crossings(time, wave, HALF * vdd, start, stop, True)]
    found += [(moment, False) for moment in crossings(time, wave, HALF * vdd, start, stop, False)]
    if len(found) != 1:
        raise BenchError(f"{what}: {len(found)} edges, not one")
    moment, rising = found[0]
    first, last = (LOW, HIGH) if rising else (HIGH, LOW)
    slew = (one(crossings(time, wave, last * vdd, moment, stop, rising), f"{what} at {last:.0%}")
            - one(crossings(time, wave, first * vdd, start, moment, rising), f"{what} at {first:.0%}"))
    return moment, slew


# HOLD

def hold_tables(path):
    """Both hold_falling tables of tplat_1 D against P."""
    library = timing.read_library(path)
    where = f"{path} tplat_1"
    cells = library.get_groups("cell", "tplat_1")
    if len(cells) != 1:
        raise BenchError(f"{where}: {len(cells)} cell groups")
    arcs = [arc for arc in timing.pin(cells[0], "D", where).get_groups("timing")
            if timing.text(arc.get("related_pin")) == "P" and timing.text(arc.get("timing_type")) == "hold_falling"]
    if len(arcs) != 1:
        raise BenchError(f"{where}: {len(arcs)} hold_falling arcs of D")
    found = []
    for key in ("rise_constraint", "fall_constraint"):
        tables = arcs[0].get_groups(key)
        if len(tables) != 1:
            raise BenchError(f"{where}: {len(tables)} {key} tables")
        index_1, index_2 = (tuple(float(x) for x in tables[0].get_array(name).reshape(-1))
                            for name in ("index_1", "index_2"))
        found.append((index_1, index_2, tuple(tuple(row) for row in tables[0].get_array("values").tolist())))
    return found


def hold(tables, data_slew, pulse_slew):
    """Hold in ps at a D slew and a P slew (ns), the larger of the two D edges."""
    return 1e3 * max(timing.lookup(*table, data_slew, pulse_slew) for table in tables)


# DECK

def initial_bits(stages):
    """Alternate bits along the plain stages; a boundary stage holds the bit that its next stage takes."""
    bits = {}
    count = 0
    for stage in stages:
        if not stage.name.startswith("boundary"):
            count += 1
            bits[stage.name] = count % 2
    for index, stage in enumerate(stages):
        if stage.name.startswith("boundary"):
            bits[stage.name] = 1 - bits[stages[index - 1].name]
    return bits


def deck(include, netlist, cell, vdd, stages, names, phases):
    bits = initial_bits(stages)
    first = stages[0].name
    sent = [(bits[first] + 1 + cycle) % 2 for cycle in range(CYCLES)]
    stop = chain.edge_time(READ_CYCLE) + STOP_AFTER
    kit = extracted.kit_spice()
    initial = []
    for stage in stages:
        bit = bits[stage.name]
        for label, node in names.stage_nodes(stage):
            initial.append(f"v({node})={(bit if label == 'q' else 1 - bit) * vdd:g}")
    vectors = [f"v({names.node(f'phase{phase}')})" for phase in range(1, phases + 1)]
    vectors += [f"v({names.node(stage.out)})" for stage in stages]
    lines = [f"* {cell} phase pulses and P to Q", include, f".options num_threads=1 {chain.OPTIONS}",
             f".include {Path(netlist).resolve()}", f".include {kit}",
             f"VDD VDD 0 {vdd}", "VSS VSS 0 0", chain.clock_source(vdd, CYCLES), chain.data_source(vdd, sent),
             f"VRESET RESET_B 0 {vdd}",
             extracted.kit_instance("XLAUNCH", "sg13g2_dfrbpq_1", chain.LAUNCH_PINS),
             f"XCHAIN {' '.join(names.ports)} {cell}",
             "CQ CHAIN_Q 0 5f",
             ".ic " + " ".join(initial),
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"save {' '.join(vectors)}",
             f"tran {STEP:.3g} {stop:.6g}",
             f"wrdata waves.txt {' '.join(vectors)}",
             ".endc", ".end", ""]
    return "\n".join(lines), vectors


# MEASUREMENT

def measure(time, waves, vdd, stages, names, phases, corner, period, tables):
    """Pulses at each stage's P net and P to Q of each stage in the read cycle, in ps.

    The last phase can rise after the next CLK edge at the slow corner, so each phase is
    taken as the first pulse after the rise of the phase before it."""
    start = chain.edge_time(READ_CYCLE)
    shapes = {}
    after = start
    for phase in range(1, phases + 1):
        shapes[phase] = pulse(time, waves[f"v({names.node(f'phase{phase}')})".lower()], vdd, after, period,
                              f"phase{phase}")
        after = shapes[phase][0]
    pulses, clock_to_q, holds, data_slews = {}, [], [], []
    for stage in stages:
        rise, fall, _, _ = shapes[stage.phase]
        pulses[stage.name] = [1e12 * (rise - start), 1e12 * (fall - start)]
        moment, _ = edge(time, waves[f"v({names.node(stage.out)})".lower()], vdd, rise, rise + period / 2,
                         f"{stage.out} after phase{stage.phase}")
        clock_to_q.append(1e12 * (moment - rise))
    for upstream, stage in zip(stages, stages[1:]):
        rise = shapes[upstream.phase][0]
        _, data_slew = edge(time, waves[f"v({names.node(upstream.out)})".lower()], vdd, rise, rise + period / 2,
                            f"{upstream.out} after phase{upstream.phase}")
        data_slews.append(1e12 * data_slew)
        holds.append(hold(tables, 1e9 * data_slew, 1e9 * shapes[stage.phase][2]))
    values = {"corner": corner, "period_ps": 1e12 * period, "t_cq_max_ps": max(clock_to_q),
              "t_cq_min_ps": min(clock_to_q), "t_hold_ps": max(holds), "pulses": pulses}
    shape = {"corner": corner,
             "phase_slews_ps": {phase: [1e12 * shapes[phase][3], 1e12 * shapes[phase][2]] for phase in shapes},
             "data_slews_ps": [min(data_slews), max(data_slews)]}
    return values, shape


def main():
    try:
        vdd, include, netlist, folder = extracted.signoff_environment()
        corner = os.environ.get("SIGNOFF_CORNER", "")
        if corner not in timing_rule.CORNERS:
            raise BenchError(f"SIGNOFF_CORNER {corner!r} is not one of {', '.join(timing_rule.CORNERS)}")
        if not chain.CHAIN.is_file():
            raise BenchError(f"{chain.CHAIN}: no such chain netlist")
        stages, phases = timing_rule.chain(chain.CHAIN.read_text())
        tables = hold_tables(Path(str(LIBERTY).format(corner=corner)))
        names = extracted.ChainNames(netlist, "tmr_chain32", stages)
        text, vectors = deck(include, netlist, "tmr_chain32", vdd, stages, names, phases)
        run = Path(folder) / "rule"
        spice.simulate(text, run, minutes=30)
        time, waves = read_waves(run / "waves.txt", vectors)
        values, shape = measure(time, waves, vdd, stages, names, phases, corner, chain.PERIOD, tables)
        (Path(folder) / "rule.json").write_text(json.dumps(values, indent=1) + "\n")
        (Path(folder) / "shape.json").write_text(json.dumps(shape, indent=1) + "\n")
        result = timing_rule.judge(stages, phases, timing_rule.measured(values))
    except (BenchError, spice.SpiceError, timing_rule.RuleError, ChainError, ValueError) as problem:
        print(f"rule: {problem}", file=sys.stderr)
        return 1
    print(timing_rule.report(result, {stage.name: stage.phase for stage in stages}))
    print(f"t_cq_max_ps = {values['t_cq_max_ps']:.1f}")
    print(f"t_cq_min_ps = {values['t_cq_min_ps']:.1f}")
    print(f"t_hold_ps = {values['t_hold_ps']:.1f}")
    print(f"widest_pulse_ps = {result.widest_ps:.1f}")
    print(f"least_gap_ps = {result.least.delta_ps:.1f}")
    for bound in ("paper", "exact", "window"):
        print(f"{bound}_margin_ps = {result.margins[bound]:.1f}")
    print(f"violations = {result.violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

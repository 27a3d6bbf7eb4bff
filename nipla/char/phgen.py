import re
from pathlib import Path

from nipla import spice
from nipla.char import measure
from nipla.char.bench import RAMP, Deck, Ramp, netlist
from nipla.char.latch import pin_charge, ports, supply_energy

# TABLE INDICES (ns, pF)
SLEWS = (0.01, 0.05, 0.1, 0.2, 0.4)
LOADS = (0.01, 0.05, 0.1, 0.18, 0.25)
PHASES = 4

# TIMELINE (ns)
# SEQUENCE runs from the CLK edge past the end of the last pulse into the largest load with the
# slowest CLK, about 3.4 ns at the slow corner in the extracted cell.
CLOCK_RISE = 0.3
SEQUENCE = {"typ_1p20V_25C": 3.0, "slow_1p08V_125C": 4.2, "fast_1p32V_m40C": 2.2}

# RUNS
# Each table point is its own run of one instance, because instances in one run share its time
# steps: two instances took 2.3 times as long as one. Only the cross of points through the middle
# slew and the middle load is run. CLK reaches the outputs only through the request latch, five
# gates ahead of any phase's output, so a point off the cross takes its load's value at the
# middle slew plus its slew's shift at the middle load. python -m nipla.char.phgen --compare runs
# the whole grid against the cross (characterisation note, section pl_phgen4_1).
MIDDLE = 2               # slew and load index of the cross

RUNT = 0.9               # a pulse must reach this share of vdd
SECOND = 0.1             # and nothing above this share may follow the fourth pulse
# OP POINT
# ngspice finds no op point of the resting cell from scratch, and from the levels of its latching
# nets alone it fell back on its transient op in the extracted cell at typical, which stopped short
# of rest (150 uA into the supply). So a transient from a supply ramp gives every inner net's level
# first, and the op point starts from those. The stepping warnings are let through, an op point
# that needed the transient op fails, and the levels found are checked against the expected ones.
# The timing runs then start from that op point, which ngspice solves at once; from the latching
# nets alone five instances took up to a minute of gmin stepping, and a supply ramped up from zero
# in 1 ns made P2 to P4 pulse before CLK rose.
OP_WARNINGS = ("Warning: Dynamic gmin stepping failed", "Warning: True gmin stepping failed",
               "Warning: source stepping failed")
SETTLE_RAMP = 10.0       # ns, supply and CLK ramp of the run that guesses the op point
SETTLE_STOP = 20.0
SETTLE_STEP = 0.1


class PhaseError(Exception):
    pass


def outputs():
    return [f"P{phase}" for phase in range(1, PHASES + 1)]


def events(ramp, corner):
    at = {"clk_rise": CLOCK_RISE}
    at["clk_fall"] = at["clk_rise"] + ramp + SEQUENCE[corner]
    at["stop"] = at["clk_fall"] + ramp + 0.5
    return at


def clock_run(cell, corner, folder, path, slew, levels, loads):
    vdd = spice.CORNERS[corner][1]
    ramp = slew * RAMP
    at = events(ramp, corner)
    deck = Deck(cell, corner, ports(path, cell), f"{cell} phase delays, slews and energy at {slew} ns")
    clock = Ramp(vdd, 0).to(1, at["clk_rise"], ramp).to(0, at["clk_fall"], ramp)
    indices = []
    for load in loads:
        index = deck.instance({"CLK": clock}, {pin: load for pin in outputs()})
        # Each return pin is tied to its own output through a 0 V source, which gives its charge.
        for phase in range(1, PHASES + 1):
            deck.lines.append(f"vret{phase}_{index} p{phase}{index} r{phase}{index} 0")
            deck.probes.append(f"i(vret{phase}_{index})")
        deck.lines += [f".nodeset v(x{index}.{net})={value:.6g}" for net, value in levels.items()]
        indices.append(index)
    return deck.run(at["stop"], folder, path), indices, at


def phase_figures(probe, index, vdd, load, at):
    """Both edges of each phase's pulse after the rising CLK edge, and the sequence's energy."""
    time = probe.time
    clock = probe.voltage("CLK", index)
    start, middle = at["clk_rise"], at["clk_fall"]
    clock_half = measure.crossing(time, clock, vdd / 2, "rise", start, middle)
    found = {}
    previous_fall = start
    for pin in outputs():
        pulse = probe.voltage(pin, index)
        early = measure.extreme(time, pulse, time[0], start)
        if early > SECOND * vdd:
            raise PhaseError(f"{pin} into {load} pF reaches {early / vdd:.2f} of vdd before CLK rises")
        peak = measure.extreme(time, pulse, start, middle)
        if peak < RUNT * vdd:
            raise PhaseError(f"{pin} into {load} pF peaks at {peak / vdd:.2f} of vdd")
        rise_half = measure.crossing(time, pulse, vdd / 2, "rise", start, middle)
        fall_half = measure.crossing(time, pulse, vdd / 2, "fall", rise_half, middle)
        if rise_half < previous_fall:
            raise PhaseError(f"{pin} into {load} pF rises at {rise_half:.3f} ns, before the previous phase fell")
        low = measure.crossing(time, pulse, SECOND * vdd, "fall", fall_half, at["stop"])
        again = measure.extreme(time, pulse, low + 0.05, at["stop"])
        if again > SECOND * vdd:
            raise PhaseError(f"{pin} into {load} pF rises again to {again / vdd:.2f} of vdd")
        previous_fall = fall_half
        found[pin] = {
            "rise": rise_half - clock_half,
            "rise_slew": measure.slew(time, pulse, vdd, "rise", start, middle),
            "fall": fall_half - clock_half,
            "fall_slew": measure.slew(time, pulse, vdd, "fall", rise_half, middle),
        }
    energy = supply_energy(probe, index, vdd, start, middle) - PHASES * load * vdd * vdd
    idle = supply_energy(probe, index, vdd, middle, at["stop"])
    return found, energy, idle


def return_capacitance(probe, index, vdd, at):
    """Charge into each R pin while its line rises, over vdd (pF)."""
    time = probe.time
    values = {}
    for phase in range(1, PHASES + 1):
        pulse = probe.voltage(f"P{phase}", index)
        rise_half = measure.crossing(time, pulse, vdd / 2, "rise", at["clk_rise"], at["clk_fall"])
        fall_half = measure.crossing(time, pulse, vdd / 2, "fall", rise_half, at["clk_fall"])
        current = probe.current(f"vret{phase}_{index}")
        charge = measure.integral(time, current, at["clk_rise"], (rise_half + fall_half) / 2) * 1e3
        values[f"R{phase}"] = charge / vdd
    return values


def rest_state(vdd):
    """Levels of the latching nets once the cell has settled with CLK held: no edge waits, phase 1 is
    idle with its replica reset, and phases 2 to 4 are idle with their replicas written."""
    high, low = vdd, 0.0
    state = {"req_b": high, "req": low, "ask_b": high, "go1": low, "rep1": high, "late1": low, "late_b1": high}
    for phase in range(2, PHASES + 1):
        state.update({f"go{phase}": high, f"rep{phase}": low, f"late{phase}": high, f"late_b{phase}": low})
    state.update({f"pulse_b{phase}": high for phase in range(1, PHASES + 1)})
    return state


def clock_delay(vdd, level):
    """Levels of the three inverters that delay CLK, with CLK held at level."""
    return {"clk_d1": (1 - level) * vdd, "clk_d2": level * vdd, "clk_d": (1 - level) * vdd}


def check_nets(path, cell, nets):
    """Every net that a run sets must be a net of the netlist, or ngspice would pass it over."""
    text = Path(path).read_text()
    body = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b", text)
    if not body:
        raise PhaseError(f"{path}: no .subckt {cell} closed by .ends")
    missing = [net for net in nets if not re.search(rf"(?i)(?<![\w.]){re.escape(net)}(?![\w.])", body.group(0))]
    if missing:
        raise PhaseError(f"{path}: {cell} has no net {', '.join(missing)}, so its resting levels cannot be set")


def rest_run(cell, corner, folder, path, level, nodesets, allowed=()):
    """Op point of one instance with CLK held at level (0 or 1): its supply current in A, P and
    req_b levels, and ngspice's output."""
    vdd = spice.CORNERS[corner][1]
    nodes = {"CLK": "clk", "VDD": "vdd", "VSS": "0"}
    for phase in range(1, PHASES + 1):
        nodes[f"P{phase}"] = nodes[f"R{phase}"] = f"p{phase}"
    probes = [f"p{phase}" for phase in range(1, PHASES + 1)]
    lines = [f"* {cell} at rest with CLK at {level}", spice.header(corner).rstrip(), f".include {path}",
             f"x0 {' '.join(nodes[name] for name in ports(path, cell))} {cell}",
             f"vdd vdd 0 {vdd}", f"vclk clk 0 {level * vdd}",
             *[f".nodeset v(x0.{net})={value:.6g}" for net, value in nodesets.items()],
             ".control", "set num_threads=1", "op", "let supply = -i(vdd)", "let req = v(x0.req_b)",
             *[f"let {probe}_rest = v({probe})" for probe in probes],
             "print supply req " + " ".join(f"{probe}_rest" for probe in probes), "print all", ".endc", ".end", ""]
    output = spice.simulate("\n".join(lines), folder, allowed=allowed)
    found = spice.figures(output, ["supply", "req", *[f"{probe}_rest" for probe in probes]], folder, allowed)
    for phase in range(1, PHASES + 1):
        if found[f"p{phase}_rest"] > SECOND * vdd:
            raise PhaseError(f"P{phase} rests at {found[f'p{phase}_rest']:.3f} V with CLK at {level}")
    if found["req"] < (1 - SECOND) * vdd:
        raise PhaseError(f"req_b rests at {found['req']:.3f} V with CLK at {level}, not high")
    if found["supply"] <= 0:
        raise PhaseError(f"supply current {found['supply']:.3g} A with CLK at {level}")
    return found["supply"], output


def inner_nets(path, cell):
    """Nets of the cell's netlist that are not ports, from its devices and capacitors."""
    text = Path(path).read_text()
    body = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b", text)
    if not body:
        raise PhaseError(f"{path}: no .subckt {cell} closed by .ends")
    nets = set()
    for line in body.group(0).splitlines()[1:]:
        fields = line.split()
        if not fields:
            continue
        if fields[0][0] in "Xx" and len(fields) > 5:
            nets.update(fields[1:5])
        elif fields[0][0] in "Cc" and len(fields) > 3:
            nets.update(fields[1:3])
    found = sorted(nets - set(ports(path, cell)) - {"0"})
    if not found:
        raise PhaseError(f"{path}: {cell} has no inner net")
    return found


def settle_run(cell, corner, folder, path, level):
    """Every inner net after the supply has ramped up with CLK held at level, as the op point's guess."""
    vdd = spice.CORNERS[corner][1]
    nets = inner_nets(path, cell)
    nodes = {"CLK": "clk", "VDD": "vdd", "VSS": "0"}
    for phase in range(1, PHASES + 1):
        nodes[f"P{phase}"] = nodes[f"R{phase}"] = f"p{phase}"
    lines = [f"* {cell} settling with CLK at {level}", spice.header(corner).rstrip(), f".include {path}",
             f"x0 {' '.join(nodes[name] for name in ports(path, cell))} {cell}",
             f"vdd vdd 0 pwl(0 0 {SETTLE_RAMP}n {vdd})", f"vclk clk 0 pwl(0 0 {SETTLE_RAMP}n {level * vdd})",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"tran {SETTLE_STEP}n {SETTLE_STOP}n uic",
             "wrdata levels.txt " + " ".join(f"v(x0.{net})" for net in nets), ".endc", ".end", ""]
    spice.simulate("\n".join(lines), folder)
    waves = measure.Waves.read(Path(folder) / "levels.txt")
    return {net: waves[f"v(x0.{net})"][-1] for net in nets}


def leakage_run(cell, corner, folder, path):
    """Leakage with CLK low and high, and every level at rest with CLK low. Each op point starts
    from the levels that a supply ramp left."""
    vdd = spice.CORNERS[corner][1]
    states, levels = [], None
    for level, when in ((0, "!CLK"), (1, "CLK")):
        guess = settle_run(cell, corner, Path(folder) / f"settle{level}", path, level)
        current, output = rest_run(cell, corner, Path(folder) / f"rest{level}", path, level, guess, OP_WARNINGS)
        if "Transient op started" in output:
            raise PhaseError(f"the op point with CLK at {level} needed ngspice's transient op, which may stop short of it")
        if level == 0:
            levels = resting_levels(output, vdd)
        states.append({"when": when, "value": vdd * current * 1e12})
    return states, levels


def resting_levels(output, vdd):
    """Every net of the instance with CLK low, from ngspice's print all after the op point."""
    levels = {}
    for line in output.splitlines():
        match = re.match(r"^x0\.([\w.]+) = (\S+)$", line.strip())
        if match and "#" not in match.group(1):
            try:
                levels[match.group(1)] = float(match.group(2))
            except ValueError:
                raise PhaseError(f"unreadable op level in '{line.strip()}'") from None
    expected = rest_state(vdd)
    missing = sorted(set(expected) - set(levels))
    if missing:
        raise PhaseError(f"the op point gives no level of {', '.join(missing)}")
    for net, level in expected.items():
        if abs(levels[net] - level) > SECOND * vdd:
            raise PhaseError(f"{net} rests at {levels[net]:.3f} V, not {level:g} V")
    return levels


def points(full=False):
    """(slew index, load index) of the runs: the whole grid, or its cross through the middle."""
    if full:
        return [(i, j) for i in range(len(SLEWS)) for j in range(len(LOADS))]
    return [(MIDDLE, j) for j in range(len(LOADS))] + [(i, MIDDLE) for i in range(len(SLEWS)) if i != MIDDLE]


def fill(measured, full=False):
    """Table of a figure from its runs. On the cross, a point off it takes its load's value at the middle
    slew plus its slew's shift at the middle load."""
    if full:
        return [[measured[i, j] for j in range(len(LOADS))] for i in range(len(SLEWS))]
    return [[measured[MIDDLE, j] + measured[i, MIDDLE] - measured[MIDDLE, MIDDLE] for j in range(len(LOADS))]
            for i in range(len(SLEWS))]


def characterise(cell, corner, root, area, extracted=None, full=False):
    path = netlist(cell, extracted) if extracted else netlist(cell)
    process, vdd, temp = spice.CORNERS[corner]
    check_nets(path, cell, {**rest_state(vdd), **clock_delay(vdd, 1)})
    leakage, levels = leakage_run(cell, corner, root / "leakage", path)
    mean_leakage = sum(state["value"] for state in leakage) / len(leakage)
    measured = {}
    idle = {}
    clock_capacitance, return_capacitances = None, None
    for i, j in points(full):
        slew, load = SLEWS[i], LOADS[j]
        probe, (index,), at = clock_run(cell, corner, root / f"clock{i}_{j}", path, slew, levels, loads=(load,))
        busy = mean_leakage * (at["clk_fall"] - at["clk_rise"]) * 1e-9
        found, energy, rest = phase_figures(probe, index, vdd, load, at)
        for pin, figures in found.items():
            for key, value in figures.items():
                measured.setdefault((pin, key), {})[i, j] = value
        measured.setdefault(("energy", None), {})[i, j] = energy - busy
        idle[i] = rest - mean_leakage * (at["stop"] - at["clk_fall"]) * 1e-9
        if (i, j) == (MIDDLE, 0):
            clock_capacitance = (pin_charge(probe, "CLK", index, at["clk_rise"], at["clk_fall"]) / vdd,
                                 -pin_charge(probe, "CLK", index, at["clk_fall"], at["stop"]) / vdd)
            return_capacitances = return_capacitance(probe, index, vdd, at)
            if min(clock_capacitance) <= 0 or min(return_capacitances.values()) <= 0:
                raise PhaseError(f"input capacitance {clock_capacitance} {return_capacitances} is not positive")
    tables = {pin: {key: fill(measured[pin, key], full) for key in ("rise", "rise_slew", "fall", "fall_slew")}
              for pin in outputs()}
    energies = fill(measured["energy", None], full)
    idle = [idle[i] for i in range(len(SLEWS))]
    # The energy of the sequence is shared evenly by the four outputs and split between each one's edges.
    share = [[energy / (2 * PHASES) for energy in row] for row in energies]
    pins = [{"name": "CLK", "direction": "input", "clock": True, "max_transition": max(SLEWS),
             "rise_capacitance": clock_capacitance[0], "fall_capacitance": clock_capacitance[1]}]
    pins += [{"name": pin, "direction": "output", "max_capacitance": max(LOADS)} for pin in outputs()]
    pins += [{"name": name, "direction": "input", "rise_capacitance": value, "fall_capacitance": value}
             for name, value in return_capacitances.items()]
    timing = [{
        "pin": pin, "related_pin": "CLK", "timing_type": "rising_edge", "timing_sense": "non_unate",
        "slews": list(SLEWS), "loads": list(LOADS),
        "cell_rise": tables[pin]["rise"], "rise_transition": tables[pin]["rise_slew"],
        "cell_fall": tables[pin]["fall"], "fall_transition": tables[pin]["fall_slew"],
    } for pin in outputs()]
    power = [{"pin": pin, "related_pin": "CLK", "slews": list(SLEWS), "loads": list(LOADS),
              "rise_power": share, "fall_power": share} for pin in outputs()]
    power.append({"pin": "CLK", "slews": list(SLEWS), "rise_power": [0.0] * len(SLEWS), "fall_power": idle})
    return {
        "cell": cell, "corner": corner, "process": process, "vdd": vdd, "temp": temp, "area": area,
        "pins": pins, "timing": timing, "constraints": [], "internal_power": power,
        "leakage": leakage, "cell_leakage_power": mean_leakage,
    }


def deviation(cross, full):
    """Largest difference between two records' timing tables, in ps, by table name."""
    found = {}
    for arc_cross, arc_full in zip(cross["timing"], full["timing"]):
        for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            worst = max(abs(a - b) for row_a, row_b in zip(arc_cross[key], arc_full[key]) for a, b in zip(row_a, row_b))
            found[key] = max(found.get(key, 0.0), 1e3 * worst)
    return found


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(prog="python -m nipla.char.phgen")
    parser.add_argument("--corner", default="typ_1p20V_25C", choices=list(spice.CORNERS))
    parser.add_argument("--compare", action="store_true", help="run the whole grid and the cross, and compare them")
    parser.add_argument("--work", default="build/char/phgen_grid")
    parser.add_argument("--extracted", default="build/extracted")
    arguments = parser.parse_args(argv)
    if not arguments.compare:
        parser.error("nothing to do without --compare")
    work = Path(arguments.work) / arguments.corner
    cross = characterise("pl_phgen4_1", arguments.corner, work / "cross", 0.0, arguments.extracted)
    full = characterise("pl_phgen4_1", arguments.corner, work / "full", 0.0, arguments.extracted, full=True)
    for key, value in deviation(cross, full).items():
        print(f"{key}: largest difference {value:.2f} ps")


if __name__ == "__main__":
    main()

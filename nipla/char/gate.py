import itertools
import re

from nipla import spice
from nipla.char import measure
from nipla.char.bench import RAMP, Deck, Ramp, netlist
from nipla.char.latch import SLEWS, loads_of, ports, pin_charge, supply_energy

SETTLE = 1.5             # after a ramp, for the output and the supply current to settle
CAP_SLEW = 2             # slew index whose run gives the pin capacitance
SETTLED = 0.1            # share of vdd within which an output counts as at its rail

GATES = {  # cell: (inputs, output, Liberty function)
    "maj3_1": (("A", "B", "C"), "X", "(A&B)|(B&C)|(C&A)"),
    "maj3_2": (("A", "B", "C"), "X", "(A&B)|(B&C)|(C&A)"),
}


class GateError(Exception):
    pass


# LOGIC

def evaluate(function, levels):
    """Value, 0 or 1, of a Liberty function of &, |, ! and parentheses at the given pin levels."""
    if not re.fullmatch(r"[A-Za-z0-9_&|!() ]+", function):
        raise GateError(f"function {function!r} holds more than &, |, ! and parentheses")
    names = set(re.findall(r"[A-Za-z_][A-Za-z0-9_]*", function))
    missing = names - set(levels)
    if missing:
        raise GateError(f"function {function!r} names {', '.join(sorted(missing))}, which has no level")
    return eval(function.replace("!", "~"), {"__builtins__": {}}, {name: levels[name] for name in names}) & 1


def when(levels):
    return "&".join(("" if level else "!") + name for name, level in levels.items())


def side_states(function, inputs, pin):
    """Side input levels of pin: those under which the output follows it, and those under which it stays."""
    others = [name for name in inputs if name != pin]
    follow, stay = [], []
    for values in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, values))
        low, high = (evaluate(function, {**side, pin: level}) for level in (0, 1))
        if low == high:
            stay.append(side)
        elif high:
            follow.append(side)
        else:
            raise GateError(f"{pin} inverts the output under {when(side)}; only positive unate arcs are measured")
    if not follow:
        raise GateError(f"{pin} never moves the output of {function}")
    return follow, stay


def slowest(candidates):
    """The (delay, slew) pair of the slowest side state; the slew stays with its own delay."""
    if not candidates:
        raise GateError("no side state to pick from")
    return max(candidates, key=lambda pair: pair[0])


def capacitance(charges, vdd):
    """The largest charge over the swing, in pF, from the pin's charges (pC) in each side state."""
    if not charges:
        raise GateError("no charge to take a capacitance from")
    if min(charges) <= 0:
        raise GateError(f"pin charge {min(charges):.3g} pC is not positive")
    return max(charges) / vdd


# DELAY, SLEW, ENERGY AND CAPACITANCE

def events(ramp):
    window = ramp + SETTLE
    at = {"rise": 1.0}
    at["fall"] = at["rise"] + window
    at["stop"] = at["fall"] + window
    return at, window


def delay_run(cell, corner, folder, path, slew):
    """One slew: every input through every side state into every load, and the idle states at the least load."""
    inputs, output, function = GATES[cell]
    vdd = spice.CORNERS[corner][1]
    ramp = slew * RAMP
    at, window = events(ramp)
    deck = Deck(cell, corner, ports(path, cell), f"{cell} delays, slews and energy at {slew} ns")
    plan = []
    for pin in inputs:
        follow, stay = side_states(function, inputs, pin)
        for kind, states, loads in (("follow", follow, loads_of(cell)), ("stay", stay, loads_of(cell)[:1])):
            for side in states:
                for load in loads:
                    sources = {name: Ramp(vdd, level) for name, level in side.items()}
                    sources[pin] = Ramp(vdd, 0).to(1, at["rise"], ramp).to(0, at["fall"], ramp)
                    index = deck.instance(sources, {output: load})
                    plan.append({"pin": pin, "kind": kind, "side": side, "load": load, "index": index})
    return deck.run(at["stop"], folder, path), plan, at, window


def run_figures(probe, plan, at, window, output, function, vdd, leakage_pw):
    """Delay, slew and energy of each instance that follows its input, energy of the others, and pin charges."""
    time = probe.time
    leak = leakage_pw * window * 1e-9
    found = []
    for entry in plan:
        index, pin = entry["index"], entry["pin"]
        source, target = probe.voltage(pin, index), probe.voltage(output, index)
        figures = dict(entry)
        for edge in ("rise", "fall"):
            start, end = at[edge], at[edge] + window
            energy = supply_energy(probe, index, vdd, start, end) - leak
            level = evaluate(function, {**entry["side"], pin: int(edge == "rise")})
            final = measure.value_at(time, target, end)
            if abs(final - level * vdd) > SETTLED * vdd:
                raise GateError(f"{pin} {edge} under {when(entry['side'])}: {output} settled at {final:.3f} V, "
                                f"not {level * vdd:.3f} V")
            if entry["kind"] == "follow":
                figures[f"{edge}_delay"] = measure.delay(time, source, target, vdd, edge, edge, start, end)
                figures[f"{edge}_slew"] = measure.slew(time, target, vdd, edge, start, end)
                if edge == "rise":
                    energy -= entry["load"] * vdd * vdd
            figures[f"{edge}_energy"] = energy
            charge = pin_charge(probe, pin, index, start, end)
            figures[f"{edge}_charge"] = charge if edge == "rise" else -charge
        found.append(figures)
    return found


# LEAKAGE

def leakage_run(cell, corner, folder, path):
    """Supply power of every input state at its operating point."""
    inputs, output, function = GATES[cell]
    vdd = spice.CORNERS[corner][1]
    names = ports(path, cell)
    states = [dict(zip(inputs, values)) for values in itertools.product((0, 1), repeat=len(inputs))]
    lines = [f"* {cell} leakage per state", spice.header(corner).rstrip(), f".include {path}"]
    for index, levels in enumerate(states):
        nodes = {name: f"{name.lower()}{index}" for name in names}
        nodes.update(VDD=f"vdd{index}", VSS="0")
        lines.append(f"x{index} {' '.join(nodes[name] for name in names)} {cell}")
        lines.append(f"vdd{index} vdd{index} 0 {vdd}")
        for name, level in levels.items():
            lines.append(f"v{name.lower()}{index} {name.lower()}{index} 0 {level * vdd}")
    probes = [f"out{index}" for index in range(len(states))] + [f"i{index}" for index in range(len(states))]
    lines += [".control", "set num_threads=1", "op"]
    for index in range(len(states)):
        lines.append(f"let out{index} = v({output.lower()}{index})")
        lines.append(f"let i{index} = -i(vdd{index})")
    lines += ["print " + " ".join(probes), ".endc", ".end", ""]
    found = spice.run("\n".join(lines), folder, probes)
    leakage = []
    for index, levels in enumerate(states):
        expected = evaluate(function, levels) * vdd
        if abs(found[f"out{index}"] - expected) > SETTLED * vdd:
            raise GateError(f"leakage state {when(levels)}: {output} settled at {found[f'out{index}']:.3f} V")
        if found[f"i{index}"] <= 0:
            raise GateError(f"leakage state {when(levels)}: supply current {found[f'i{index}']:.3g} A")
        leakage.append({"when": when(levels), "value": vdd * found[f"i{index}"] * 1e12})
    return leakage


# RECORD

def characterise(cell, corner, root, area, extracted=None):
    if cell not in GATES:
        raise GateError(f"no gate description of {cell}")
    path = netlist(cell, extracted) if extracted else netlist(cell)
    inputs, output, function = GATES[cell]
    loads = loads_of(cell)
    process, vdd, temp = spice.CORNERS[corner]
    leakage = leakage_run(cell, corner, root / "leakage", path)
    mean_leakage = sum(state["value"] for state in leakage) / len(leakage)

    figures = []
    for i, slew in enumerate(SLEWS):
        probe, plan, at, window = delay_run(cell, corner, root / f"delay{i}", path, slew)
        figures.append(run_figures(probe, plan, at, window, output, function, vdd, mean_leakage))

    def table(pin, side, key):
        rows = []
        for run in figures:
            entries = {entry["load"]: entry[key] for entry in run if entry["pin"] == pin and entry["side"] == side}
            rows.append([entries[load] for load in loads])
        return rows

    def row(pin, side, key):
        return [next(entry[key] for entry in run if entry["pin"] == pin and entry["side"] == side
                     and entry["load"] == loads[0]) for run in figures]

    record = {
        "cell": cell, "corner": corner, "process": process, "vdd": vdd, "temp": temp, "area": area,
        "pins": [],
        "timing": [],
        "constraints": [],
        "internal_power": [],
        "leakage": leakage,
        "cell_leakage_power": mean_leakage,
    }
    for pin in inputs:
        follow, stay = side_states(function, inputs, pin)
        charges = [entry for entry in figures[CAP_SLEW] if entry["pin"] == pin and entry["load"] == loads[0]]
        record["pins"].append({
            "name": pin, "direction": "input",
            "rise_capacitance": capacitance([entry["rise_charge"] for entry in charges], vdd),
            "fall_capacitance": capacitance([entry["fall_charge"] for entry in charges], vdd),
        })

        arc = {"pin": output, "related_pin": pin, "timing_type": "combinational", "timing_sense": "positive_unate",
               "slews": list(SLEWS), "loads": list(loads)}
        for edge, delay_key, slew_key in (("rise", "cell_rise", "rise_transition"),
                                          ("fall", "cell_fall", "fall_transition")):
            delays = [table(pin, side, f"{edge}_delay") for side in follow]
            slews = [table(pin, side, f"{edge}_slew") for side in follow]
            picked = [[slowest([(delay[i][j], slew[i][j]) for delay, slew in zip(delays, slews)])
                       for j in range(len(loads))] for i in range(len(SLEWS))]
            arc[delay_key] = [[pair[0] for pair in line] for line in picked]
            arc[slew_key] = [[pair[1] for pair in line] for line in picked]
        record["timing"].append(arc)

        for side in follow:
            record["internal_power"].append({
                "pin": output, "related_pin": pin, "when": when(side), "slews": list(SLEWS), "loads": list(loads),
                "rise_power": table(pin, side, "rise_energy"), "fall_power": table(pin, side, "fall_energy"),
            })
        for side in stay:
            record["internal_power"].append({
                "pin": pin, "when": when(side), "slews": list(SLEWS),
                "rise_power": row(pin, side, "rise_energy"), "fall_power": row(pin, side, "fall_energy"),
            })
    record["pins"].append({"name": output, "direction": "output", "function": function,
                           "max_capacitance": max(loads)})
    return record

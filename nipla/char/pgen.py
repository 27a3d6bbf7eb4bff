from nipla import spice
from nipla.char import measure
from nipla.char.bench import RAMP, Deck, Ramp, netlist
from nipla.char.latch import ports, supply_energy, pin_charge

# TABLE INDICES (ns, pF)
# CLK slews stop at 0.4 ns: from a 1 ns CLK ramp at the fast corner the pulse into 200 fF
# peaks at 0.71 of vdd, because CLK and its delayed copy overlap for too short a time.
SLEWS = (0.01, 0.05, 0.1, 0.2, 0.4)
LOADS = (0.005, 0.02, 0.06, 0.12, 0.2)

SETTLE = 1.5             # after the CLK ramp, for the whole pulse and the supply current
CAP_SLEW = 2
RUNT = 0.9               # a pulse must reach this share of vdd
SECOND = 0.1             # and nothing above this share may follow the falling edge of CLK


class PulseError(Exception):
    pass


def clock_events(ramp):
    window = ramp + SETTLE
    at = {"clk_rise": 1.0}
    at["clk_fall"] = at["clk_rise"] + window
    at["stop"] = at["clk_fall"] + window
    return at, window


def clock_run(cell, corner, folder, path, slew, loads=LOADS):
    vdd = spice.CORNERS[corner][1]
    ramp = slew * RAMP
    at, window = clock_events(ramp)
    deck = Deck(cell, corner, ports(path, cell), f"{cell} pulse delays, slews and energy at {slew} ns")
    clock = Ramp(vdd, 0).to(1, at["clk_rise"], ramp).to(0, at["clk_fall"], ramp)
    indices = [deck.instance({"CLK": clock}, {"P": load}) for load in loads]
    return deck.run(at["stop"], folder, path), indices, at, window


def pulse_figures(probe, index, vdd, load, at, window):
    """Both edges of the pulse that follows the rising edge of CLK, and its supply energy."""
    time = probe.time
    clock, pulse = probe.voltage("CLK", index), probe.voltage("P", index)
    start, middle = at["clk_rise"], at["clk_fall"]
    peak = measure.extreme(time, pulse, start, middle)
    if peak < RUNT * vdd:
        raise PulseError(f"the pulse into {load} pF peaks at {peak / vdd:.2f} of vdd")
    second = measure.extreme(time, pulse, middle, middle + window)
    if second > SECOND * vdd:
        raise PulseError(f"a second pulse into {load} pF reaches {second / vdd:.2f} of vdd after CLK falls")
    clock_half = measure.crossing(time, clock, vdd / 2, "rise", start, middle)
    rise_half = measure.crossing(time, pulse, vdd / 2, "rise", start, middle)
    fall_half = measure.crossing(time, pulse, vdd / 2, "fall", rise_half, middle)
    return {
        "rise": rise_half - clock_half,
        "rise_slew": measure.slew(time, pulse, vdd, "rise", start, middle),
        "fall": fall_half - clock_half,
        "fall_slew": measure.slew(time, pulse, vdd, "fall", rise_half, middle),
        "energy": supply_energy(probe, index, vdd, start, middle) - load * vdd * vdd,
        "idle_energy": supply_energy(probe, index, vdd, middle, middle + window),
    }


def leakage_run(cell, corner, folder, path):
    vdd = spice.CORNERS[corner][1]
    names = ports(path, cell)
    lines = [f"* {cell} leakage per state", spice.header(corner).rstrip(), f".include {path}"]
    for level in (0, 1):
        nodes = {"CLK": f"clk{level}", "P": f"p{level}", "VDD": f"vdd{level}", "VSS": "0"}
        lines += [f"x{level} {' '.join(nodes[name] for name in names)} {cell}",
                  f"vdd{level} vdd{level} 0 {vdd}", f"vclk{level} clk{level} 0 {level * vdd}"]
    lines += [".control", "set num_threads=1", "op", "let i0 = -i(vdd0)", "let i1 = -i(vdd1)",
              "let p0 = v(p0)", "let p1 = v(p1)", "print i0 i1 p0 p1", ".endc", ".end", ""]
    found = spice.run("\n".join(lines), folder, ["i0", "i1", "p0", "p1"])
    states = []
    for level in (0, 1):
        if found[f"p{level}"] > SECOND * vdd:
            raise PulseError(f"P rests at {found[f'p{level}']:.3f} V with CLK at {level}")
        if found[f"i{level}"] <= 0:
            raise PulseError(f"supply current {found[f'i{level}']:.3g} A with CLK at {level}")
        states.append({"when": "CLK" if level else "!CLK", "value": vdd * found[f"i{level}"] * 1e12})
    return states


def characterise(cell, corner, root, area, extracted=None):
    path = netlist(cell, extracted) if extracted else netlist(cell)
    process, vdd, temp = spice.CORNERS[corner]
    leakage = leakage_run(cell, corner, root / "leakage", path)
    mean_leakage = sum(state["value"] for state in leakage) / len(leakage)
    tables = {}
    idle, capacitance = [], None
    for i, slew in enumerate(SLEWS):
        probe, indices, at, window = clock_run(cell, corner, root / f"clock{i}", path, slew)
        leak = mean_leakage * window * 1e-9
        for j, load in enumerate(LOADS):
            found = pulse_figures(probe, indices[j], vdd, load, at, window)
            found["energy"] -= leak
            for key, value in found.items():
                tables.setdefault(key, [[None] * len(LOADS) for _ in SLEWS])[i][j] = value
        idle.append(tables["idle_energy"][i][0] - leak)
        if i == CAP_SLEW:
            index = indices[0]
            capacitance = (pin_charge(probe, "CLK", index, at["clk_rise"], at["clk_fall"]) / vdd,
                           -pin_charge(probe, "CLK", index, at["clk_fall"], at["stop"]) / vdd)
            if min(capacitance) <= 0:
                raise PulseError(f"CLK capacitance {capacitance} is not positive")
    half = [[energy / 2 for energy in row] for row in tables["energy"]]
    return {
        "cell": cell, "corner": corner, "process": process, "vdd": vdd, "temp": temp, "area": area,
        "pins": [
            {"name": "CLK", "direction": "input", "clock": True, "max_transition": max(SLEWS),
             "rise_capacitance": capacitance[0], "fall_capacitance": capacitance[1]},
            {"name": "P", "direction": "output", "max_capacitance": max(LOADS)},
        ],
        "timing": [{
            "pin": "P", "related_pin": "CLK", "timing_type": "rising_edge", "timing_sense": "non_unate",
            "slews": list(SLEWS), "loads": list(LOADS),
            "cell_rise": tables["rise"], "rise_transition": tables["rise_slew"],
            "cell_fall": tables["fall"], "fall_transition": tables["fall_slew"],
        }],
        "constraints": [],
        # The energy of one pulse is split evenly between its two edges, which STA counts once each.
        "internal_power": [
            {"pin": "P", "related_pin": "CLK", "slews": list(SLEWS), "loads": list(LOADS),
             "rise_power": half, "fall_power": half},
            {"pin": "CLK", "slews": list(SLEWS), "rise_power": [0.0] * len(SLEWS), "fall_power": idle},
        ],
        "leakage": leakage,
        "cell_leakage_power": mean_leakage,
    }

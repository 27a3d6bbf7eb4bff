import itertools
import math
import re
from pathlib import Path

import pytest

from nipla import spice
from nipla.char import gate, latch, measure, pgen
from nipla.char.bench import RAMP, Deck, Ramp, netlist
from nipla.char.search import STOP_NS, SearchError, grid_search

CASES = Path(__file__).parent / "cases" / "char"
IDEAL = CASES / "ideal_cells.spice"
TYPICAL = "typ_1p20V_25C"

# A 1 V ramp from 1 ns to 2 ns and its mirror from 3 ns to 4 ns.
TIME = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
UP_DOWN = [0.0, 0.0, 1.0, 1.0, 0.0, 0.0]
DOWN_UP = [1.0, 1.0, 0.0, 0.0, 1.0, 1.0]


# CROSSINGS, DELAYS AND SLEWS

@pytest.mark.parametrize("values, edge, expected", [
    (UP_DOWN, "rise", 1.5), (UP_DOWN, "fall", 3.5), (DOWN_UP, "fall", 1.5), (DOWN_UP, "rise", 3.5),
])
def test_crossing_of_both_edges(values, edge, expected):
    assert measure.crossing(TIME, values, 0.5, edge) == pytest.approx(expected)


def test_crossing_starts_where_told():
    assert measure.crossing(TIME, UP_DOWN, 0.2, "rise", start=1.1) == pytest.approx(1.2)
    with pytest.raises(measure.MeasureError):
        measure.crossing(TIME, UP_DOWN, 0.2, "rise", start=1.3)
    with pytest.raises(measure.MeasureError):
        measure.crossing(TIME, UP_DOWN, 0.2, "rise", start=2.5)


def test_waveform_that_never_crosses_fails():
    with pytest.raises(measure.MeasureError):
        measure.crossing(TIME, [0.0, 0.1, 0.4, 0.45, 0.2, 0.0], 0.5, "rise")
    with pytest.raises(measure.MeasureError):
        measure.slew(TIME, [0.0, 0.1, 0.7, 0.75, 0.2, 0.0], 1.0, "rise", 0.0)


@pytest.mark.parametrize("source, target, source_edge, target_edge, expected", [
    (UP_DOWN, [0.0, 0.0, 0.0, 1.0, 1.0, 1.0], "rise", "rise", 1.0),     # buffer, rising
    (UP_DOWN, [1.0, 1.0, 1.0, 0.0, 0.0, 0.0], "rise", "fall", 1.0),     # inverter, falling output
    (DOWN_UP, [1.0, 1.0, 1.0, 0.0, 0.0, 0.0], "fall", "fall", 1.0),     # buffer, falling
    (DOWN_UP, [0.0, 0.0, 0.0, 1.0, 1.0, 1.0], "fall", "rise", 1.0),     # inverter, rising output
])
def test_delay_of_both_edges_and_senses(source, target, source_edge, target_edge, expected):
    assert measure.delay(TIME, source, target, 1.0, source_edge, target_edge, 0.0) == pytest.approx(expected)


def test_slew_of_both_edges():
    assert measure.slew(TIME, UP_DOWN, 1.0, "rise", 0.0) == pytest.approx(0.6)
    assert measure.slew(TIME, UP_DOWN, 1.0, "fall", 0.0) == pytest.approx(0.6)


def test_integral_of_a_pulse():
    assert measure.integral(TIME, UP_DOWN, 0.0, 5.0) == pytest.approx(2.0)
    assert measure.integral(TIME, UP_DOWN, 1.5, 2.0) == pytest.approx(0.375)
    with pytest.raises(measure.MeasureError):
        measure.integral(TIME, UP_DOWN, 4.0, 6.0)


# NGSPICE OUTPUT

def write(tmp_path, text):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    return path


def test_waves_are_read(tmp_path):
    waves = measure.Waves.read(write(tmp_path, " time v(a) i(vdd0)\n 0 0 1e-6\n 1e-9 1.2 -2e-6\n"))
    assert waves["v(a)"] == [0.0, 1.2]
    assert waves["I(VDD0)"] == [1e-6, -2e-6]


@pytest.mark.parametrize("text", [
    "",                                                # empty
    " v(a) time\n 0 0\n 1 1\n",                        # no time column first
    " time v(a)\n 0 0\n 1e-9\n",                       # truncated row
    " time v(a)\n 0 0\n 1e-9 1.2x\n",                  # garbled number
    " time v(a)\n 0 0\n 1e-9 nan\n",                   # not finite
    " time v(a)\n 0 0\n",                              # one point
    " time v(a)\n 0 0\n 0 1\n",                        # time does not increase
])
def test_garbled_waves_fail(tmp_path, text):
    with pytest.raises(measure.MeasureError):
        measure.Waves.read(write(tmp_path, text))


def test_missing_waves_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.Waves.read(tmp_path / "none.txt")


def test_missing_vector_fails(tmp_path):
    waves = measure.Waves.read(write(tmp_path, " time v(a)\n 0 0\n 1e-9 1.2\n"))
    with pytest.raises(measure.MeasureError):
        waves["v(b)"]


def test_ngspice_error_fails(tmp_path):
    deck = "* broken deck\nv1 a 0 1\nr1 a 0 nonsense\n.control\ntran 1p 1n\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError):
        spice.simulate(deck, tmp_path)


def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        netlist("pl_lat_1", tmp_path)
    (tmp_path / "pl_lat_1.spice").write_text(".subckt other A Y\n.ends\n")
    with pytest.raises(spice.SpiceError):
        netlist("pl_lat_1", tmp_path)


# SEARCH

def threshold_evaluator(thresholds, log=None):
    def evaluate(trials):
        if log is not None:
            log.append(list(trials))
        return [value >= thresholds[key] for key, value in trials]
    return evaluate


def test_search_finds_each_threshold_from_its_passing_side():
    thresholds = {("setup", i, j): 0.05 + 0.1 * i - 0.03 * j for i in range(3) for j in range(3)}
    found = grid_search(list(thresholds), threshold_evaluator(thresholds), (-1.0, 2.0), 0.05)
    for key, value in found.items():
        assert thresholds[key] <= value <= thresholds[key] + STOP_NS


def test_search_stops_at_the_bound():
    keys = [("mpw", 0, 0)]
    log = []
    found = grid_search(keys, threshold_evaluator({keys[0]: 0.001}, log), (0.0, STOP_NS), 0.05)
    assert len(log) == 1 and found[keys[0]] == STOP_NS
    log = []
    grid_search(keys, threshold_evaluator({keys[0]: 0.001}, log), (0.0, STOP_NS * 1.01), 0.05)
    assert len(log) == 2


def test_search_widens_a_warm_start_that_misses():
    thresholds = {("hold", 0, 0): 0.0, ("hold", 1, 0): 0.4}
    log = []
    found = grid_search(list(thresholds), threshold_evaluator(thresholds, log), (-1.0, 1.0), 0.05)
    assert 0.4 <= found["hold", 1, 0] <= 0.4 + STOP_NS
    second_wave = [trial for trials in log for trial in trials if trial[0] == ("hold", 1, 0)]
    assert second_wave[0][1] == pytest.approx(-0.05) or second_wave[1][1] == pytest.approx(0.05)


@pytest.mark.parametrize("threshold", [-1.5, 2.5])
def test_search_outside_its_bracket_fails(threshold):
    key = ("setup", 0, 0)
    with pytest.raises(SearchError):
        grid_search([key], threshold_evaluator({key: threshold}), (-1.0, 2.0), 0.05)


def test_search_that_is_not_monotonic_fails():
    key = ("setup", 0, 0)
    with pytest.raises(SearchError):
        grid_search([key], lambda trials: [value < 0 for _, value in trials], (-1.0, 2.0), 0.05)


def test_search_with_a_lost_result_fails():
    key = ("setup", 0, 0)
    with pytest.raises(SearchError):
        grid_search([key], lambda trials: [True], (-1.0, 2.0), 0.05)


# PICKS

@pytest.mark.parametrize("kept", [[-0.2, 0.099], [0.099, -0.2]])
def test_hold_takes_the_latest_kept_lead(kept):
    assert latch.hold_from(kept, 0.1) == pytest.approx(-0.099)


def test_hold_far_from_setup_needs_its_own_search():
    assert latch.hold_from([0.09], 0.1) is None
    assert latch.hold_from([], 0.1) is None
    with pytest.raises(latch.LatchError):
        latch.hold_from([0.2], 0.1)


@pytest.mark.parametrize("edge, target", [("rise", 1), ("fall", 0)])
def test_window_trial_puts_d_ahead_of_the_closing_edge(edge, target):
    sources, read_at, level = latch.constraint_sources(1.2, f"window_{edge}", 0.15, 0.01, 0.1)
    data_half = measure.crossing(*zip(*sources["D"].points), 0.6, edge)
    pulse_half = measure.crossing(*zip(*sources["P"].points), 0.6, "fall")
    assert pulse_half - data_half == pytest.approx(0.1)
    assert level == target and read_at > max(data_half, pulse_half)


def test_pulse_trial_has_the_asked_width():
    sources, _, level = latch.constraint_sources(1.2, "mpw_1", 0.01, 0.15, 0.3)
    time, values = zip(*sources["P"].points)
    rise = measure.crossing(time, values, 0.6, "rise")
    assert measure.crossing(time, values, 0.6, "fall", rise) - rise == pytest.approx(0.3)
    assert level == 1


def test_narrow_pulse_peaks_below_the_rail():
    ramp = Ramp(1.0).peak(1.0, 0.1, 0.4)
    time, values = zip(*ramp.points)
    assert max(values) == pytest.approx(0.5 + 0.1 / 0.8)
    rise = measure.crossing(time, values, 0.5, "rise")
    assert measure.crossing(time, values, 0.5, "fall", rise) - rise == pytest.approx(0.1)


# TRIAL OUTCOMES

@pytest.mark.parametrize("target, final, swing, copies, expected", [
    (1, 1.18, 1.18, [0.02, 0.0, 0.01], 1),       # Q and every copy took 1
    (1, 1.18, 1.18, [0.02, 1.1, 0.01], None),    # Q took 1, qb did not
    (1, 0.02, 0.1, [1.18, 1.2, 1.19], 0),        # all kept 0
    (1, 0.02, 0.1, [1.18, 0.05, 1.19], None),    # Q kept 0, qb flipped
    (1, 0.02, 0.5, [1.18, 1.2, 1.19], None),     # Q glitched past the limit
    (0, 0.01, 1.19, [1.18], 1),
    (0, 1.19, 0.1, [0.3], None),
])
def test_outcome_needs_q_and_every_copy(target, final, swing, copies, expected):
    assert latch.outcome(target, final, swing, copies, 1.2) is expected


@pytest.mark.parametrize("offset, expected", [(0.12 - 1e-6, 1), (0.12 + 1e-6, None)])
def test_copy_just_past_ten_percent_of_its_rail_is_not_taken(offset, expected):
    assert latch.outcome(1, 1.2, 1.2, [0.0, offset, 0.0], 1.2) is expected
    assert latch.outcome(0, 0.0, 1.2, [1.2, 1.2 - offset, 1.2], 1.2) is expected


@pytest.mark.parametrize("offset, expected", [(0.12 - 1e-6, 0), (0.12 + 1e-6, None)])
def test_copy_just_past_ten_percent_of_its_old_level_is_not_kept(offset, expected):
    assert latch.outcome(1, 0.0, 0.1, [1.2, 1.2 - offset, 1.2], 1.2) is expected


@pytest.mark.parametrize("final, copies", [
    (1.2, []), (1.2, [0.0, None, 0.0]), (1.2, [0.0, math.nan, 0.0]), (1.2, [0.0, math.inf]),
    (math.nan, [0.0, 0.0, 0.0]), (1.2, [0.0, "0.0", 0.0]),
])
def test_outcome_without_a_readable_copy_fails(final, copies):
    with pytest.raises(latch.LatchError):
        latch.outcome(1, final, 1.2, copies, 1.2)


NODE_LIMITS = {"Q": (0.05, -0.02, 0.06), "qa": (0.10, 0.00, 0.08), "qb": (0.15, -0.04, 0.12), "qc": (0.10, 0.03, 0.08)}


def synthetic_trials(limits):
    """Stand-in for constraint_trials: each node has its own (setup, hold, mpw) and is judged by outcome."""
    outcomes = {}

    def level(value, name, setup, hold, width):
        if name.startswith("mpw"):
            return 1 if value >= width else 0
        return 1 if value >= setup else 0 if value < -hold else 0.5

    def evaluate(trials):
        taken = []
        for key, value in trials:
            target = 0 if key[0].endswith(("fall", "0")) else 1
            levels = {node: level(value, key[0], *figures) for node, figures in limits.items()}
            shares = {node: target * share + (1 - target) * (1 - share) for node, share in levels.items()}
            copies = [1.2 * (1 - shares[node]) for node in limits if node != "Q"]
            final = 1.2 * shares["Q"]
            outcomes[key, value] = latch.outcome(target, final, abs(final - 1.2 * (1 - target)), copies, 1.2)
            taken.append(outcomes[key, value] == 1)
        return taken

    return lambda cell, corner, root, path: (evaluate, outcomes, [0])


@pytest.mark.parametrize("order", [("qa", "qb", "qc"), ("qb", "qa", "qc")])
def test_copy_that_misses_sets_every_constraint(monkeypatch, order):
    limits = {"Q": NODE_LIMITS["Q"], **{node: NODE_LIMITS[source] for node, source in zip(("qa", "qb", "qc"), order)}}
    monkeypatch.setattr(latch, "constraint_trials", synthetic_trials(limits))
    found, _ = latch.constraints("tplat_1", TYPICAL, None, None)
    for (name, _, _), value in found.items():
        least = {"setup": 0.15, "hold": 0.03, "mpw": 0.12}[name.split("_")[0]]
        assert least <= value <= least + STOP_NS, name


def stand_in_latch(tmp_path, nets=("qa", "qb", "qc")):
    path = tmp_path / "tplat_1.spice"
    body = "".join(f"X{index} {net} P D VSS sg13_lv_nmos\n" for index, net in enumerate(nets))
    path.write_text(f".subckt tplat_1 D P Q VDD VSS\n{body}.ends tplat_1\n")
    return path


@pytest.mark.parametrize("copies, expected", [
    ({"qa": 1.2, "qb": 1.2, "qc": 1.2}, 0), ({"qa": 1.2, "qb": 0.0, "qc": 1.2}, None),
])
def test_trial_reads_every_storage_node(tmp_path, monkeypatch, copies, expected):
    def simulate(deck, folder, minutes=10, allowed=()):
        names = re.search(r"(?m)^wrdata waves.txt (.*)$", deck).group(1).split()
        stop = float(re.search(r"(?m)^tran \S+ (\S+)n", deck).group(1)) * 1e-9
        values = [str(copies[name[5:-1]]) if name.startswith("v(x0.") else "0" for name in names]
        rows = [" ".join([f"{moment:.6g}", *values]) for moment in (0.0, stop / 2, stop)]
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "waves.txt").write_text("\n".join([" ".join(["time", *names]), *rows]) + "\n")
        return ""
    monkeypatch.setattr(spice, "simulate", simulate)
    evaluate, outcomes, _ = latch.constraint_trials("tplat_1", TYPICAL, tmp_path / "runs", stand_in_latch(tmp_path))
    key = ("window_rise", 0, 0)
    assert evaluate([(key, 0.1)]) == [False]
    assert outcomes[key, 0.1] is expected


def test_trials_without_a_storage_node_fail(tmp_path):
    with pytest.raises(latch.LatchError):
        latch.constraint_trials("tplat_1", TYPICAL, tmp_path / "runs", stand_in_latch(tmp_path, ("qa", "qb_x", "qc")))
    assert not (tmp_path / "runs").exists()


# GATE

MAJORITY = "(A&B)|(B&C)|(C&A)"


def test_majority_function():
    for a, b, c in itertools.product((0, 1), repeat=3):
        assert gate.evaluate(MAJORITY, {"A": a, "B": b, "C": c}) == int(a + b + c >= 2)
    assert gate.evaluate("!A&B", {"A": 0, "B": 1}) == 1


@pytest.mark.parametrize("function", ["A&Q", "A+B", "__import__('os')", ""])
def test_function_that_cannot_be_read_fails(function):
    with pytest.raises(gate.GateError):
        gate.evaluate(function, {"A": 1, "B": 0})


def test_side_states_of_the_majority():
    follow, stay = gate.side_states(MAJORITY, ("A", "B", "C"), "A")
    assert follow == [{"B": 0, "C": 1}, {"B": 1, "C": 0}]
    assert stay == [{"B": 0, "C": 0}, {"B": 1, "C": 1}]
    with pytest.raises(gate.GateError):
        gate.side_states("!A|B", ("A", "B"), "A")


@pytest.mark.parametrize("candidates", [[(0.10, 0.05), (0.12, 0.03)], [(0.12, 0.03), (0.10, 0.05)]])
def test_slower_side_state_is_kept_with_its_own_slew(candidates):
    assert gate.slowest(candidates) == (0.12, 0.03)


@pytest.mark.parametrize("charges", [[0.0042, 0.0054], [0.0054, 0.0042]])
def test_capacitance_takes_the_larger_charge(charges):
    assert gate.capacitance(charges, 1.2) == pytest.approx(0.0045)


@pytest.mark.parametrize("charges", [[], [0.005, 0.0], [-0.001, 0.005]])
def test_capacitance_without_a_positive_charge_fails(charges):
    with pytest.raises(gate.GateError):
        gate.capacitance(charges, 1.2)


def test_gate_without_extracted_netlist_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        gate.characterise("maj3_1", TYPICAL, tmp_path / "runs", 16.33, tmp_path)
    (tmp_path / "maj3_1.spice").write_text(".subckt maj3_2 A B C X VDD VSS\n.ends\n")
    with pytest.raises(spice.SpiceError):
        gate.characterise("maj3_1", TYPICAL, tmp_path / "runs", 16.33, tmp_path)
    assert not (tmp_path / "runs").exists()


def stand_in(tmp_path):
    path = tmp_path / "maj3_1.spice"
    path.write_text(".subckt maj3_1 A B C X VDD VSS\n.ends maj3_1\n")
    return path


def fake_ngspice(monkeypatch, rows):
    """ngspice replaced by a writer of the deck's waveform file, cut or spoilt by rows."""
    def simulate(deck, folder, minutes=10, allowed=()):
        names = re.search(r"(?m)^wrdata waves.txt (.*)$", deck).group(1).split()
        stop = float(re.search(r"(?m)^tran \S+ (\S+)n", deck).group(1)) * 1e-9
        lines = [" ".join(["time"] + names)]
        lines += rows(len(names), stop)
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "waves.txt").write_text("\n".join(lines) + "\n")
        return ""
    monkeypatch.setattr(spice, "simulate", simulate)


def flat(count, stop, cut=None):
    rows = [" ".join([f"{moment:.6g}"] + ["0"] * count) for moment in (0.0, stop / 2, stop)]
    if cut:
        rows[-1] = rows[-1][:cut]
    return rows


@pytest.mark.parametrize("rows", [
    lambda count, stop: flat(count, stop, cut=20),                      # truncated last row
    lambda count, stop: [row.replace(" 0 ", " 0.0x ", 1) for row in flat(count, stop)],
    lambda count, stop: [],                                            # header only
])
def test_gate_on_a_garbled_waveform_fails(tmp_path, monkeypatch, rows):
    fake_ngspice(monkeypatch, rows)
    with pytest.raises(measure.MeasureError):
        gate.delay_run("maj3_1", TYPICAL, tmp_path / "delay0", stand_in(tmp_path), 0.01)


def test_gate_on_a_waveform_without_edges_fails(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, flat)
    run = gate.delay_run("maj3_1", TYPICAL, tmp_path / "delay0", stand_in(tmp_path), 0.01)
    with pytest.raises((measure.MeasureError, gate.GateError)):
        gate.run_figures(*run, "X", MAJORITY, 1.2, 100.0)


# STORAGE NODES

def leakage_deck(tmp_path, monkeypatch, cell, body):
    path = tmp_path / f"{cell}.spice"
    path.write_text(f".subckt {cell} D P Q VDD VSS\n{body}.ends {cell}\n")
    decks = []

    def run(deck, folder, names, minutes=10):
        decks.append(deck)
        raise spice.SpiceError("stopped after the deck was written")
    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(spice.SpiceError, match="stopped"):
        latch.leakage_run(cell, TYPICAL, tmp_path / "leakage", path)
    return decks[0]


def test_leakage_sets_every_storage_node(tmp_path, monkeypatch):
    nets = "X0 qa P D VSS sg13_lv_nmos\nX1 qb P D VSS sg13_lv_nmos\nX2 qc P D VSS sg13_lv_nmos\n"
    deck = leakage_deck(tmp_path, monkeypatch, "tplat_1", nets)
    assert ".nodeset v(q0)=0.0 v(x0.qa)=1.2 v(x0.qb)=1.2 v(x0.qc)=1.2\n" in deck
    assert ".nodeset v(q1)=1.2 v(x1.qa)=0.0 v(x1.qb)=0.0 v(x1.qc)=0.0\n" in deck


def test_leakage_of_the_single_latch_keeps_its_nodeset(tmp_path, monkeypatch):
    deck = leakage_deck(tmp_path, monkeypatch, "pl_lat_1", "X0 store_b store VSS VSS sg13_lv_nmos\n")
    assert ".nodeset v(q0)=0.0 v(x0.store)=1.2\n" in deck


@pytest.mark.parametrize("cell, body", [
    ("tplat_1", "X0 qa P D VSS sg13_lv_nmos\nX1 qb P D VSS sg13_lv_nmos\nX2 qc_b P D VSS sg13_lv_nmos\n"),
    ("pl_lat_1", "X0 store_b P D VSS sg13_lv_nmos\n"),
    ("pl_lat_9", "X0 store P D VSS sg13_lv_nmos\n"),
])
def test_missing_storage_node_fails(tmp_path, cell, body):
    path = tmp_path / f"{cell}.spice"
    path.write_text(f".subckt {cell} D P Q VDD VSS\n{body}.ends {cell}\n")
    with pytest.raises(latch.LatchError):
        latch.storage_nodes(path, cell)


# HAND CHECKS ON IDEAL CELLS

def ideal_run(tmp_path, cell, sources, loads=None, stop=4.0):
    deck = Deck(cell, TYPICAL, ["A", "Y", "VDD", "VSS"], f"{cell} hand check")
    index = deck.instance(sources, loads)
    return deck.run(stop, tmp_path, IDEAL), index


def test_rc_delay_matches_hand_value(tmp_path):
    # A 1 ps ramp into 10 kohm and 10 fF: the 50 % delay is ln 2 RC.
    vdd = spice.CORNERS[TYPICAL][1]
    probe, index = ideal_run(tmp_path, "ideal_rc", {"A": Ramp(vdd).to(1, 1.0, 0.001)})
    found = measure.delay(probe.time, probe.voltage("A", index), probe.voltage("Y", index), vdd, "rise", "rise", 0.5)
    assert found == pytest.approx(0.6931 * 0.1, rel=0.02)


def test_switching_energy_matches_cv2(tmp_path):
    # The supply gives C V^2 while the output of an ideal inverter rises, and nothing while it falls.
    vdd = spice.CORNERS[TYPICAL][1]
    source = Ramp(vdd, 1).to(0, 1.0).to(1, 2.5)
    probe, index = ideal_run(tmp_path, "ideal_inv", {"A": source})
    rise = latch.supply_energy(probe, index, vdd, 0.9, 2.4)
    fall = latch.supply_energy(probe, index, vdd, 2.4, 3.9)
    load = 0.010 * vdd * vdd
    assert rise == pytest.approx(load, rel=0.02)
    assert abs(fall) < 0.02 * load


def test_pin_capacitance_matches_the_capacitor(tmp_path):
    vdd = spice.CORNERS[TYPICAL][1]
    probe, index = ideal_run(tmp_path, "ideal_pin", {"A": Ramp(vdd).to(1, 1.0, 0.1).to(0, 2.5, 0.1)})
    assert latch.pin_charge(probe, "A", index, 0.9, 2.4) / vdd == pytest.approx(0.005, rel=0.01)
    assert -latch.pin_charge(probe, "A", index, 2.4, 3.9) / vdd == pytest.approx(0.005, rel=0.01)


def test_ramp_has_the_slew_it_is_given(tmp_path):
    vdd = spice.CORNERS[TYPICAL][1]
    probe, index = ideal_run(tmp_path, "ideal_pin", {"A": Ramp(vdd).to(1, 1.0, 0.15 * RAMP)})
    assert measure.slew(probe.time, probe.voltage("A", index), vdd, "rise", 0.5) == pytest.approx(0.15, abs=1e-3)


def test_pulse_limits_are_enforced():
    assert pgen.RUNT > 0.5 > pgen.SECOND


def test_double_drive_loads_go_on_to_twice_the_largest():
    single, double = latch.loads_of("pl_lat_1"), latch.loads_of("pl_lat_2")
    assert double[:len(single)] == single
    assert max(double) == pytest.approx(2 * max(single))
    assert latch.loads_of("maj3_2") == double
    assert latch.loads_of("maj3_1") == single

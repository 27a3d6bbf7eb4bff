import copy
import json
import re
import subprocess
from pathlib import Path

import pytest

from nipla import spice
from nipla.char import measure
from nipla.study import pulse_budget
from nipla.study.pulse_budget import BudgetError, Pulse, agreement, budget, far_pulse, judge, worst

TYPICAL = "typ_1p20V_25C"
SLOW = "slow_1p08V_125C"
FAST = "fast_1p32V_m40C"
COMMIT = "0123456789abcdef0123456789abcdef01234567"

# t_CQ 190 / 170 ps and hold -120 / -80 ps, so the paper's top is 500 - (190 - 80) = 390 ps
# and the exact top 500 - (-80 - 170) = 750 ps at 500 MHz and k = 4.
LAUNCH = {"rise": 170.0, "fall": 190.0}
HOLD = {"rise": -120.0, "fall": -80.0}
LEAST = 120.0
WRITES = {"0": 110.0, "1": LEAST}
PAPER_TOP = 390.0
EXACT_TOP = 750.0


def swapped(edges):
    return {"rise": edges["fall"], "fall": edges["rise"]}


def line(width=200.0, runt=False, peak=1.0, second=0.0):
    if runt:
        return {"runt": True, "peak_share": peak, "second_share": second}
    return {"runt": False, "peak_share": peak, "second_share": second, "width_ps": width, "delay_ps": 220.0,
            "rise_ps": 88.0, "fall_ps": 73.0, "clock_rise_ps": 36.0}


def corner(width=200.0, **options):
    figures = {"line": line(width, **options), "seconds": 80.0}
    if figures["line"]["runt"]:
        return figures
    figures.update({
        "least_write_ps": {"tplat_1": dict(WRITES), "pl_lat_1": {"0": 100.0, "1": 112.0}},
        "clock_to_q_ps": dict(LAUNCH),
        "q_slew_ps": {"rise": 80.0, "fall": 68.0},
        "hold_ps": dict(HOLD),
        "budget": budget(width, WRITES, LAUNCH, HOLD),
    })
    return figures


CROSS = {"corner": TYPICAL, "extracted_width_ps": 220.0, "schematic_width_ps": 200.0, "ratio": 1.1}


# WINDOW

@pytest.mark.parametrize("writes, launch, hold", [
    (WRITES, LAUNCH, HOLD),
    ({"0": LEAST, "1": 110.0}, swapped(LAUNCH), swapped(HOLD)),
])
def test_window_against_hand_values(writes, launch, hold):
    found = budget(200.0, writes, launch, hold)
    assert found["t_cq_ps"] == 190.0 and found["t_cq_min_ps"] == 170.0 and found["t_hold_ps"] == -80.0
    assert found["window_ps"] == {"low": LEAST, "paper": pytest.approx(PAPER_TOP), "exact": pytest.approx(EXACT_TOP)}
    assert found["margin_ps"]["write"] == pytest.approx(80.0)
    assert found["margin_ps"]["paper"] == pytest.approx(190.0)
    assert found["margin_ps"]["exact"] == pytest.approx(550.0)
    assert found["loop_ps"] == pytest.approx(200.0 + 190.0 - 80.0)
    assert found["paper_fmax_mhz"] == pytest.approx(1e6 / (4 * (200.0 + 190.0 - 80.0)))


@pytest.mark.parametrize("width, failing", [
    (LEAST - 0.1, "write"), (LEAST + 0.1, None),            # just under and over the least write pulse
    (PAPER_TOP + 0.1, "paper"), (PAPER_TOP - 0.1, None),    # the paper's top, T_clk/k - (t_CQ + t_hold)
])
def test_width_just_past_each_end_of_the_window(width, failing):
    failures = judge({name: corner(width) for name in spice.CORNERS}, CROSS)
    named = [line for line in failures if line.startswith(f"{TYPICAL}: ")]
    if failing:
        assert len(named) == 1 and f"{failing} margin" in named[0]
    else:
        assert failures == []


@pytest.mark.parametrize("width, fails", [(EXACT_TOP + 0.1, True), (EXACT_TOP - 0.1, False)])
def test_width_just_past_the_exact_top(width, fails):
    found = budget(width, WRITES, LAUNCH, HOLD)
    assert (found["margin_ps"]["exact"] < 0) is fails
    failures = judge({name: corner(width) for name in spice.CORNERS}, CROSS)
    assert any("exact margin" in line for line in failures) is fails


@pytest.mark.parametrize("share, fails", [(1.001, True), (0.999, False)])
def test_clock_just_past_the_highest_frequency_fails(share, fails):
    fmax = budget(200.0, WRITES, LAUNCH, HOLD)["paper_fmax_mhz"]
    found = budget(200.0, WRITES, LAUNCH, HOLD, frequency_mhz=share * fmax)
    assert (found["margin_ps"]["paper"] < 0) is fails


def test_no_frequency_bound_fails():
    with pytest.raises(BudgetError):
        budget(50.0, WRITES, {"rise": 20.0, "fall": 30.0}, {"rise": -100.0, "fall": -90.0})


# WORST CORNER

@pytest.mark.parametrize("values", [
    {TYPICAL: 40.0, SLOW: -3.0, FAST: 12.0},
    {FAST: 12.0, SLOW: -3.0, TYPICAL: 40.0},
])
def test_worst_corner_is_the_least_margin(values):
    assert worst(values) == {"corner": SLOW, "value": -3.0}


@pytest.mark.parametrize("values", [{TYPICAL: 5.0, SLOW: 7.0}, {SLOW: 7.0, TYPICAL: 5.0}])
def test_worst_corner_in_both_orders(values):
    assert worst(values)["corner"] == TYPICAL


@pytest.mark.parametrize("values", [{}, {TYPICAL: float("nan")}, {TYPICAL: "5"}])
def test_worst_of_nothing_or_garbage_fails(values):
    with pytest.raises(BudgetError):
        worst(values)


# SCHEMATIC CROSS-CHECK

@pytest.mark.parametrize("first, second, passes", [
    (129.0, 100.0, True), (100.0, 129.0, True),
    (131.0, 100.0, False), (100.0, 131.0, False),
    (200.0, 100.0, False), (100.0, 200.0, False),     # a factor of 2
])
def test_extracted_and_schematic_widths_agree_within_30_percent(first, second, passes):
    ratio = agreement(first, second)
    cross = {"corner": TYPICAL, "extracted_width_ps": first, "schematic_width_ps": second, "ratio": ratio}
    failures = judge({name: corner() for name in spice.CORNERS}, cross)
    assert (failures == []) is passes


def test_missing_cross_check_fails():
    assert judge({name: corner() for name in spice.CORNERS}, None) != []


@pytest.mark.parametrize("first, second", [(0.0, 100.0), (100.0, -1.0)])
def test_cross_check_of_no_width_fails(first, second):
    with pytest.raises(BudgetError):
        agreement(first, second)


# FAR PULSE

def trapezoid(vdd, peak, second=0.0):
    """CLK rising at 1.05 to 1.15 ns, and a far pulse from 1.3 to 1.4 ns up and 1.6 to 1.7 ns down."""
    time = [0.0, 1.05, 1.15, 1.3, 1.4, 1.6, 1.7, 2.5, 2.6, 2.7, 3.5]
    clock = [0.0, 0.0, vdd, vdd, vdd, vdd, vdd, vdd, vdd, vdd, vdd]
    far = [0.0, 0.0, 0.0, 0.0, peak * vdd, peak * vdd, 0.0, 0.0, second * vdd, 0.0, 0.0]
    return time, clock, far


def test_far_pulse_against_hand_values():
    vdd = 1.2
    found = far_pulse(*trapezoid(vdd, 1.0), vdd)
    assert not found["runt"]
    assert found["width_ps"] == pytest.approx(300.0)
    assert found["delay_ps"] == pytest.approx(250.0)
    assert found["rise_ps"] == pytest.approx(60.0)
    assert found["fall_ps"] == pytest.approx(60.0)
    assert found["clock_rise_ps"] == pytest.approx(60.0)


@pytest.mark.parametrize("peak, runt", [(0.79, True), (0.81, False)])
def test_pulse_below_80_percent_is_a_runt_and_fails(peak, runt):
    vdd = 1.2
    found = far_pulse(*trapezoid(vdd, peak), vdd)
    assert found["runt"] is runt
    assert found["peak_share"] == pytest.approx(peak)
    corners = {name: corner() for name in spice.CORNERS}
    if runt:
        corners[SLOW] = {"line": found, "seconds": 20.0}
        failures = judge(corners, CROSS)
        assert failures == [f"{SLOW}: the far pulse is a runt, peaking at 0.79 of vdd"]
        assert "runt" in pulse_budget.table(corners)
    else:
        assert "width_ps" in found


def test_pulse_that_splits_fails():
    vdd = 1.2
    time, clock, far = trapezoid(vdd, 1.0)
    time[7:7] = [1.8, 1.9, 2.0]
    clock[7:7] = [vdd] * 3
    far[7:7] = [0.0, 0.6 * vdd, 0.0]
    with pytest.raises(BudgetError):
        far_pulse(time, clock, far, vdd)


@pytest.mark.parametrize("second, fails", [(0.11, True), (0.09, False)])
def test_second_pulse_after_clk_falls_fails(second, fails):
    vdd = 1.2
    found = far_pulse(*trapezoid(vdd, 1.0, second), vdd)
    corners = {name: corner() for name in spice.CORNERS}
    corners[FAST]["line"] = found
    assert any("second pulse" in line for line in judge(corners, CROSS)) is fails


# TRIAL PULSE

@pytest.mark.parametrize("width, rise, fall", [
    (0.2, 0.15, 0.1), (0.2, 0.1, 0.15),         # wider than its ramps, unequal edges both ways
    (0.05, 0.15, 0.1), (0.05, 0.1, 0.15),       # narrower: it peaks below the rail
])
def test_trial_pulse_has_the_asked_width(width, rise, fall):
    vdd = 1.2
    points = Pulse(vdd, 0).pulse(1.0, width, rise, fall).points + [(3.0, 0.0)]
    time, values = [point[0] for point in points], [point[1] for point in points]
    up = measure.crossing(time, values, vdd / 2, "rise")
    assert up == pytest.approx(1.0 + rise / 2)
    assert measure.crossing(time, values, vdd / 2, "fall", up) - up == pytest.approx(width)
    assert pulse_budget.closing(1.0, width, rise) == pytest.approx(up + width)
    if width < (rise + fall) / 2:
        assert max(values) == pytest.approx(vdd * (0.5 + width / (rise + fall)))


# TRIAL OUTCOME

@pytest.mark.parametrize("copies, passes", [
    ([0.05, 0.05, 0.05], True),
    ([0.05, 0.05, 1.15], False),    # Q is 1 by the vote, but copy C kept its old level
    ([1.15, 0.05, 0.05], False),
])
def test_write_needs_every_copy(copies, passes):
    assert pulse_budget.judged("write", 1, 1.18, 0.0, copies, 1.2) is passes


@pytest.mark.parametrize("final, swing, copies, passes", [
    (0.02, 0.10, [1.18, 1.18, 1.18], True),
    (0.02, 0.10, [1.18, 0.03, 1.18], False),    # copy B took the new level under the vote
    (0.02, 0.49, [1.18, 1.18, 1.18], False),    # Q glitched past 40 % of the swing
    (0.02, 0.47, [1.18, 1.18, 1.18], True),
    (0.13, 0.13, [1.18, 1.18, 1.18], False),    # Q ended more than 10 % off its rail
])
def test_hold_needs_every_copy_and_a_quiet_q(final, swing, copies, passes):
    assert pulse_budget.judged("hold", 0, final, swing, copies, 1.2) is passes


# LAUNCH

def launch_waves(reach):
    """P rising at 1.0 to 1.1 ns; Q of each edge moves from 1.2 to 1.3 ns, the falling one only to reach."""
    time = [0.0, 1.0, 1.1, 1.2, 1.3, 2.0, 3.0]
    pulse = [0.0, 0.0, 1.2, 1.2, 1.2, 0.0, 0.0]
    rising = [0.0, 0.0, 0.0, 0.0, 1.2, 1.2, 1.2]
    falling = [1.2, 1.2, 1.2, 1.2, (1 - reach) * 1.2, (1 - reach) * 1.2, (1 - reach) * 1.2]
    return time, {"rise": (pulse, rising), "fall": (pulse, falling)}


def test_launch_against_hand_values():
    time, waves = launch_waves(1.0)
    delays, slews = pulse_budget.launch_figures(time, waves, 1.2, 3.0)
    assert delays == {"rise": pytest.approx(200.0), "fall": pytest.approx(200.0)}
    assert slews == {"rise": pytest.approx(60.0), "fall": pytest.approx(60.0)}


def test_launch_that_stops_short_of_the_rail_fails():
    time, waves = launch_waves(0.85)
    with pytest.raises(BudgetError):
        pulse_budget.launch_figures(time, waves, 1.2, 3.0)


# GARBLED NGSPICE OUTPUT

def netlists(folder):
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for cell, pins in ((pulse_budget.DRIVER, "Y A VDD VSS"), (pulse_budget.GENERATOR, "CLK P VDD VSS"),
                       (pulse_budget.LATCH, "D P Q VDD VSS"), (pulse_budget.SINGLE, "D P Q VDD VSS")):
        paths[cell] = folder / f"{cell}.spice"
        paths[cell].write_text(f".subckt {cell} {pins}\n.ends\n")
    return paths


def flat(names):
    return [f"{step * 1e-10:g} " + " ".join(["0"] * len(names)) for step in range(40)]


def unreadable(names):
    return flat(names)[:10] + ["1e-9 " + " ".join(["x"] * len(names))]


def short_row(names):
    return flat(names)[:10] + ["1e-9 0"]


def fake_ngspice(output, rows):
    def ngspice(command, cwd, **options):
        deck = (Path(cwd) / "deck.sp").read_text()
        names = re.search(r"^wrdata waves\.txt (.*)$", deck, re.MULTILINE).group(1).split()
        (Path(cwd) / "waves.txt").write_text("\n".join(["time " + " ".join(names)] + rows(names)) + "\n")
        return subprocess.CompletedProcess(command, 0, output, "")
    return ngspice


@pytest.mark.parametrize("output, rows, error", [
    ("Error: unknown subckt: xgen clk near VDD 0 pl_pgen_1\n", flat, spice.SpiceError),
    ("", unreadable, measure.MeasureError),
    ("", short_row, measure.MeasureError),
])
def test_garbled_ngspice_output_fails(tmp_path, monkeypatch, output, rows, error):
    monkeypatch.setattr(spice.subprocess, "run", fake_ngspice(output, rows))
    with pytest.raises(error):
        pulse_budget.line_run(TYPICAL, tmp_path / "run", netlists(tmp_path / "netlists"))


def test_far_end_that_never_moves_is_a_runt_and_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice.subprocess, "run", fake_ngspice("", flat))
    found = pulse_budget.line_run(TYPICAL, tmp_path / "run", netlists(tmp_path / "netlists"))
    assert found["runt"] and found["peak_share"] == 0.0
    corners = {name: corner() for name in spice.CORNERS}
    corners[TYPICAL] = {"line": found, "seconds": 1.0}
    assert judge(corners, CROSS) == [f"{TYPICAL}: the far pulse is a runt, peaking at 0.00 of vdd"]


def test_missing_waveform_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice.subprocess, "run",
                        lambda command, cwd, **options: subprocess.CompletedProcess(command, 0, "", ""))
    with pytest.raises(measure.MeasureError):
        pulse_budget.line_run(TYPICAL, tmp_path / "run", netlists(tmp_path / "netlists"))


@pytest.mark.parametrize("wire, expected", [(0.0, []), (12.5, ["cwire_rise q_rise 0 12.5f", "cwire_fall q_fall 0 12.5f"])])
def test_launch_carries_the_wire_load(tmp_path, monkeypatch, wire, expected):
    monkeypatch.setattr(spice.subprocess, "run", fake_ngspice("", flat))
    with pytest.raises(BudgetError):
        pulse_budget.clock_to_q(TYPICAL, tmp_path / "run", netlists(tmp_path / "netlists"), line(200.0),
                                q_wire_ff=wire)
    deck = (tmp_path / "run" / "deck.sp").read_text()
    assert re.findall(r"^cwire.*$", deck, re.MULTILINE) == expected


# NETLISTS

def test_missing_extracted_netlist_fails(tmp_path):
    paths = netlists(tmp_path / "extracted")
    paths[pulse_budget.LATCH].unlink()
    with pytest.raises(spice.SpiceError):
        pulse_budget.snapshot(tmp_path / "copy", tmp_path / "extracted")


def test_netlist_without_its_subcircuit_fails(tmp_path):
    paths = netlists(tmp_path / "extracted")
    paths[pulse_budget.GENERATOR].write_text(".subckt nokit_pgen CLK P VDD VSS\n.ends\n")
    with pytest.raises(spice.SpiceError):
        pulse_budget.snapshot(tmp_path / "copy", tmp_path / "extracted")


def test_missing_schematic_fails(tmp_path):
    (tmp_path / "cells").mkdir()
    with pytest.raises(BudgetError):
        pulse_budget.schematic_width(TYPICAL, tmp_path / "run", tmp_path / "cells")


def test_cell_without_a_named_port_fails(tmp_path):
    bench = pulse_budget.Bench(TYPICAL, "ports", netlists(tmp_path))
    with pytest.raises(BudgetError):
        bench.place("gen", pulse_budget.GENERATOR, {"CLK": "clk"})


# RECORD

def record_file(tmp_path, corners=None):
    paths = netlists(tmp_path / "netlists")
    corners = corners or {name: corner() for name in spice.CORNERS}
    return pulse_budget.write_record(tmp_path / "record.json", "python -m nipla.study.pulse_budget --record x",
                                     COMMIT, [], corners, CROSS, paths, judge(corners, CROSS))


def test_record_reads_back_with_its_worst_corners(tmp_path):
    corners = {name: corner(200.0 + 10.0 * index) for index, name in enumerate(spice.CORNERS)}
    record = pulse_budget.read_record(record_file(tmp_path, corners))
    assert record["worst"]["write"] == {"corner": TYPICAL, "value": pytest.approx(80.0)}
    assert record["worst"]["paper"] == {"corner": FAST, "value": pytest.approx(PAPER_TOP - 220.0)}
    assert record["worst"]["paper_fmax_mhz"]["corner"] == FAST
    assert record["failures"] == []
    assert len(record["netlists"][pulse_budget.GENERATOR]["sha256"]) == 64


def test_record_of_a_runt_corner_reads_back(tmp_path):
    corners = {name: corner() for name in spice.CORNERS}
    corners[FAST] = corner(runt=True, peak=0.7)
    record = pulse_budget.read_record(record_file(tmp_path, corners))
    assert record["failures"] == [f"{FAST}: the far pulse is a runt, peaking at 0.70 of vdd"]
    assert set(record["worst"]["write"]) == {"corner", "value"}


def garble(record, change):
    figures = record["corners"][TYPICAL]
    if change == "no corner":
        del record["corners"][SLOW]
    elif change == "corners out of order":
        record["corners"] = dict(reversed(list(record["corners"].items())))
    elif change == "short commit":
        record["commit"] = "c2a70e4"
    elif change == "other command":
        record["command"] = "python -m nipla.study.pulse_width"
    elif change == "no hold edge":
        del figures["hold_ps"]["fall"]
    elif change == "text figure":
        figures["clock_to_q_ps"]["rise"] = "173.7"
    elif change == "no margin":
        del figures["budget"]["margin_ps"]["exact"]
    elif change == "no width":
        del figures["line"]["width_ps"]
    elif change == "runt as text":
        figures["line"]["runt"] = "no"
    elif change == "no cross-check":
        del record["cross_check"]
    elif change == "cross-check of nokit":
        record["cross_check"]["corner"] = "nokit"
    elif change == "no pl_lat_1 write":
        del figures["least_write_ps"]["pl_lat_1"]
    elif change == "no loop":
        del figures["budget"]["loop_ps"]
    elif change == "negative wire":
        record["q_wire_ff"] = -1.0
    return record


@pytest.mark.parametrize("change", ["no corner", "corners out of order", "short commit", "other command",
                                    "no hold edge", "text figure", "no margin", "no width", "runt as text",
                                    "no cross-check", "cross-check of nokit", "no pl_lat_1 write", "no loop",
                                    "negative wire"])
def test_garbled_record_fails(tmp_path, change):
    path = record_file(tmp_path)
    path.write_text(json.dumps(garble(json.loads(path.read_text()), change)))
    with pytest.raises(BudgetError):
        pulse_budget.read_record(path)


@pytest.mark.parametrize("text", ["", "{", "\x00\xff"])
def test_unreadable_record_fails(tmp_path, text):
    path = tmp_path / "record.json"
    path.write_text(text)
    with pytest.raises(BudgetError):
        pulse_budget.read_record(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(BudgetError):
        pulse_budget.read_record(tmp_path / "record.json")


def test_missing_corner_in_a_run_fails():
    corners = {name: corner() for name in spice.CORNERS}
    del corners[FAST]
    assert judge(corners, CROSS) == [f"{FAST}: not run"]


def test_record_that_fails_its_own_check_is_not_written(tmp_path):
    corners = {name: corner() for name in spice.CORNERS}
    broken = copy.deepcopy(corners)
    del broken[TYPICAL]["hold_ps"]
    with pytest.raises(BudgetError):
        record_file(tmp_path, broken)
    assert not (tmp_path / "record.json").exists()

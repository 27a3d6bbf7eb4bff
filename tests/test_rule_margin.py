import dataclasses
import functools
import json
from pathlib import Path

import pytest

from nipla.chain import build, netlist, timing
from nipla.study import rule_margin
from nipla.study.rule_margin import (Figures, MarginError, bisect, bounds, from_files, halvings, latest_failure,
                                     least_margin, margins, node_state)

TYPICAL = "typ_1p20V_25C"
SLOW = "slow_1p08V_125C"
PERIOD = 2000.0
WIDTH = 300.0
# The timeline needs only the storage nets, which the schematic names as the extraction does,
# so these tests run before anything is built.
SCHEMATIC = Path(__file__).resolve().parents[1] / "cells" / "tplat_1.cdl"

SLOW_FIGURES = Figures(SLOW, "test", t_cq_max_ps=333.0, t_cq_min_ps=275.9, t_hold_ps=-142.7, least_gap_ps=105.3,
                       closing_phase=4, opening_phase=1, closing_width_ps=302.3, opening_width_ps=303.5,
                       closing_slews_ps=[92.0, 73.6], opening_slews_ps=[86.4, 68.5], data_slews_ps=[108.4, 145.4])


# BISECTION

def threshold(limits, calls):
    """Outcome of a pair that passes above its limit; every batch is kept in calls."""
    def outcome(trials):
        calls.append(list(trials))
        return [delta > limits[key] for key, delta in trials]
    return outcome


def test_bisection_brackets_each_boundary_within_the_resolution():
    limits = {0: -230.4, 1: -251.7}
    calls = []
    steps = halvings(-500.0, 100.0)
    brackets = bisect(threshold(limits, calls), (0, 1), -500.0, 100.0, steps)
    assert steps == 10
    assert len(calls) == steps + 1
    for key, (failing, passing) in brackets.items():
        assert failing <= limits[key] < passing
        assert passing - failing <= 1.0


def test_bisection_tries_both_ends_first():
    calls = []
    bisect(threshold({0: 0.0}, calls), (0,), -8.0, 8.0, 2)
    assert calls[0] == [(0, -8.0), (0, 8.0)]
    assert calls[1:] == [[(0, 0.0)], [(0, 4.0)]]


def test_bisection_refuses_a_bracket_that_never_fails():
    with pytest.raises(MarginError, match="no failure"):
        bisect(threshold({0: -300.0, 1: -600.0}, []), (0, 1), -500.0, 100.0, 10)


def test_bisection_refuses_a_bracket_that_never_passes():
    with pytest.raises(MarginError, match="no pass"):
        bisect(threshold({0: -300.0, 1: 100.0}, []), (0, 1), -500.0, 100.0, 10)


def test_bisection_refuses_ends_in_the_wrong_order():
    with pytest.raises(MarginError, match="below"):
        bisect(threshold({0: 0.0}, []), (0,), 100.0, -500.0, 10)


def test_halvings_reach_the_resolution():
    assert halvings(-500.0, 12.0) == 9
    assert halvings(-500.0, 12.5) == 10
    assert halvings(-500.0, 524.0) == 10
    assert halvings(-500.0, 525.0) == 11
    assert halvings(0.0, 0.5) == 0


# JUDGEMENT OF A NODE

@pytest.mark.parametrize("value, kept, state", [
    (1.2 - 0.119, 1, "kept"), (1.2 - 0.121, 1, "unsettled"),
    (0.119, 1, "new"), (0.121, 1, "unsettled"),
    (0.119, 0, "kept"), (1.2 - 0.119, 0, "new"),
])
def test_a_node_counts_only_within_a_tenth_of_vdd_of_a_rail(value, kept, state):
    assert node_state(value, kept, 1.2) == state


# BOUNDS, MARGINS AND WORST CASES

def test_bounds_and_margins():
    limits = bounds(SLOW_FIGURES)
    assert limits["paper"] == pytest.approx(333.0 - 142.7)
    assert limits["exact"] == pytest.approx(-142.7 - 275.9)
    assert margins(105.3, limits, -370.0) == pytest.approx({"paper": -85.0, "exact": 523.9, "simulated": 475.3})


def test_the_paper_bound_exceeds_the_exact_one_by_both_launches():
    limits = bounds(SLOW_FIGURES)
    assert limits["paper"] - limits["exact"] == pytest.approx(333.0 + 275.9)


def test_the_latest_failure_is_picked_in_either_order():
    assert latest_failure({0: (-230.8, -230.2), 1: (-250.9, -250.3)}) == (0, -230.8)
    assert latest_failure({0: (-250.9, -250.3), 1: (-230.8, -230.2)}) == (1, -230.8)
    assert latest_failure({0: (-240.0, -239.0), 1: (-240.0, -239.0)}) == (0, -240.0)
    with pytest.raises(MarginError):
        latest_failure({})


def row(margin):
    return {"margin_ps": {"paper": 0.0, "exact": 0.0, "simulated": margin}}


def test_the_least_margin_is_picked_in_either_order():
    assert least_margin({TYPICAL: row(344.0), SLOW: row(475.0)}) == {"corner": TYPICAL, "margin_ps": 344.0}
    assert least_margin({TYPICAL: row(475.0), SLOW: row(344.0)}) == {"corner": SLOW, "margin_ps": 344.0}
    assert least_margin({TYPICAL: row(300.0), SLOW: row(300.0)})["corner"] == TYPICAL
    with pytest.raises(MarginError):
        least_margin({})


# MEASURED FILES

@functools.lru_cache(maxsize=None)
def small_chain():
    """Four bits on four phases: bit1, bit2, bit3, boundary1, bit4."""
    corners = {name: timing.corner(name) for name in timing.REPORT_CORNERS}
    return netlist.verilog(build(bits=4, corners=corners))


PHASES = {"bit1": 4, "bit2": 3, "bit3": 2, "boundary1": 1, "bit4": 4}


def measured(tmp_path, corner=TYPICAL, longer=None, rule=None, shape=None):
    """Files of one corner with even pulses that leave 200 ps gaps; the pulse of stage longer
    ends 10 ps late, which narrows the gap to its upstream neighbour."""
    chain_path = tmp_path / "tmr_chain32.v"
    chain_path.write_text(small_chain())
    pulses = {}
    for stage, phase in PHASES.items():
        start = 100.0 + (phase - 1) * PERIOD / 4
        pulses[stage] = [start, start + WIDTH + (10.0 if stage == longer else 0.0)]
    values = {"corner": corner, "period_ps": PERIOD, "t_cq_max_ps": 204.0, "t_cq_min_ps": 170.8,
              "t_hold_ps": -88.0, "pulses": pulses}
    slews = {"corner": corner, "phase_slews_ps": {str(phase): [40.0 + phase, 50.0 + phase] for phase in range(1, 5)},
             "data_slews_ps": [77.0, 84.0]}
    folder = tmp_path / corner
    folder.mkdir()
    (folder / "rule.json").write_text(rule if rule is not None else json.dumps(values))
    (folder / "shape.json").write_text(shape if shape is not None else json.dumps(slews))
    return folder, chain_path


@pytest.mark.parametrize("longer, gap, closing, opening", [
    ("bit3", 190.0, 2, 3),
    ("bit4", 190.0, 4, 1),
    ("bit2", 190.0, 3, 4),
])
def test_the_files_give_the_least_gap_and_the_shapes_of_its_pair(tmp_path, longer, gap, closing, opening):
    folder, chain_path = measured(tmp_path, longer=longer)
    figures = from_files(TYPICAL, folder, chain_path)
    assert figures.least_gap_ps == pytest.approx(gap)
    assert (figures.closing_phase, figures.opening_phase) == (closing, opening)
    assert (figures.closing_width_ps, figures.opening_width_ps) == (WIDTH + 10.0, WIDTH)
    assert figures.closing_slews_ps == [40.0 + closing, 50.0 + closing]
    assert figures.opening_slews_ps == [40.0 + opening, 50.0 + opening]
    assert figures.data_slews_ps == [77.0, 84.0]
    assert figures.t_cq_min_ps == 170.8


def test_a_missing_measured_folder_fails(tmp_path):
    with pytest.raises(MarginError, match="no such file"):
        from_files(TYPICAL, tmp_path / TYPICAL, tmp_path / "tmr_chain32.v")


def test_a_missing_shape_file_fails(tmp_path):
    folder, chain_path = measured(tmp_path)
    (folder / "shape.json").unlink()
    with pytest.raises(MarginError, match="no such file"):
        from_files(TYPICAL, folder, chain_path)


def test_a_missing_chain_netlist_fails(tmp_path):
    folder, chain_path = measured(tmp_path)
    chain_path.unlink()
    with pytest.raises(MarginError, match="no chain netlist"):
        from_files(TYPICAL, folder, chain_path)


@pytest.mark.parametrize("rule, shape, message", [
    ("{ not json", None, "not JSON"),
    (None, "{ not json", "not JSON"),
    (json.dumps({"corner": TYPICAL}), None, "no period_ps"),
    (None, json.dumps({"corner": TYPICAL, "phase_slews_ps": {"1": [40.0, 50.0]}, "data_slews_ps": [77.0, 84.0]}),
     "phases 1 to 4"),
    (None, json.dumps({"corner": TYPICAL, "phase_slews_ps": {str(phase): [40.0, -1.0] for phase in range(1, 5)},
                       "data_slews_ps": [77.0, 84.0]}), "not a positive number"),
    (None, json.dumps({"corner": TYPICAL, "phase_slews_ps": {str(phase): [40.0, 50.0] for phase in range(1, 5)},
                       "data_slews_ps": [84.0, 77.0]}), "least, greatest"),
    (None, json.dumps({"corner": SLOW, "phase_slews_ps": {str(phase): [40.0, 50.0] for phase in range(1, 5)},
                       "data_slews_ps": [77.0, 84.0]}), "not the shape"),
])
def test_a_garbled_measured_file_fails(tmp_path, rule, shape, message):
    folder, chain_path = measured(tmp_path, rule=rule, shape=shape)
    with pytest.raises(MarginError, match=message):
        from_files(TYPICAL, folder, chain_path)


def test_a_file_of_another_corner_fails(tmp_path):
    folder, chain_path = measured(tmp_path, corner=SLOW)
    with pytest.raises(MarginError, match="corner"):
        from_files(TYPICAL, folder.rename(tmp_path / TYPICAL), chain_path)


# PAIR TIMELINE

def test_the_failing_end_moves_q_before_s_opens():
    figures = SLOW_FIGURES
    pair = rule_margin.Pair(figures, SCHEMATIC)
    failing = pair.failing_end()
    start = pair.opening(failing)
    opens = rule_margin.OPEN
    assert start + pair.opening_ramps[0] / 2 + figures.t_cq_max_ps * 1e-3 == pytest.approx(
        opens + pair.closing[0] / 2 - rule_margin.EARLY_PS * 1e-3)


def test_u_may_not_open_before_its_data_settles():
    figures = dataclasses.replace(SLOW_FIGURES, t_cq_max_ps=700.0)
    pair = rule_margin.Pair(figures, SCHEMATIC)
    with pytest.raises(MarginError, match="before its D has settled"):
        pair.opening(pair.failing_end())


def test_u_must_close_well_before_the_read():
    figures = SLOW_FIGURES
    pair = rule_margin.Pair(figures, SCHEMATIC)
    pair.bench([(0, figures.least_gap_ps)])
    longest = rule_margin.READ - rule_margin.SETTLE - pair.opening(figures.least_gap_ps) - sum(pair.opening_ramps)
    late = dataclasses.replace(figures, opening_width_ps=longest * 1e3 + 1.0)
    with pytest.raises(MarginError, match="too close to the read"):
        rule_margin.Pair(late, SCHEMATIC).bench([(0, figures.least_gap_ps)])


# RECORD

COMMIT = "0123456789abcdef0123456789abcdef01234567"


def record(passed=True):
    rows = {}
    for corner in rule_margin.CORNERS:
        rows[corner] = {"bounds_ps": {"paper": 116.0, "exact": -258.8}, "first_failing_ps": -230.8,
                        "least_gap_ps": 113.1, "margin_ps": {"paper": -2.9, "exact": 371.9, "simulated": 343.9},
                        "seconds": 80.0, "at_least_gap": [{"bit": bit, "passed": passed} for bit in (0, 1)]}
    return {"command": rule_margin.COMMAND + " --record doc/rule_margin.json", "commit": COMMIT, "uncommitted": [],
            "measured": {"build/dev/rule/typ_1p20V_25C/rule.json": "0" * 64},
            "corners": rows, "least": {"corner": TYPICAL, "margin_ps": 343.9}}


def test_a_record_is_written_and_read_back(tmp_path):
    path = rule_margin.write_record(tmp_path / "rule_margin.json", record())
    assert rule_margin.read_record(path)["least"]["corner"] == TYPICAL


def test_a_record_that_fails_at_the_least_gap_is_refused(tmp_path):
    with pytest.raises(MarginError, match="least gap"):
        rule_margin.write_record(tmp_path / "rule_margin.json", record(passed=False))
    assert not (tmp_path / "rule_margin.json").exists()


def test_a_record_without_a_corner_is_refused(tmp_path):
    broken = record()
    del broken["corners"][SLOW]
    with pytest.raises(MarginError, match="corners must be"):
        rule_margin.write_record(tmp_path / "rule_margin.json", broken)


def test_a_record_without_the_digests_of_its_measured_files_is_refused(tmp_path):
    broken = record()
    broken["measured"] = {}
    with pytest.raises(MarginError, match="measured"):
        rule_margin.write_record(tmp_path / "rule_margin.json", broken)

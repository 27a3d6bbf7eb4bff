import pytest

from nipla.char import latch
from nipla.char.search import STOP_NS, SearchError, grid_search, plane_guess


def threshold_evaluator(thresholds, log):
    def evaluate(trials):
        log.extend(trials)
        return [value >= thresholds[key] for key, value in trials]
    return evaluate


def fixed_guess(centre, span):
    return lambda key, result: (centre, span)


# WARM BRACKETS

def test_guess_that_holds_starts_at_its_ends():
    key = ("setup", 0, 0)
    log = []
    found = grid_search([key], threshold_evaluator({key: 0.013}, log), (-1.0, 2.0), 0.05, guess=fixed_guess(0.0, 0.02))
    assert 0.013 <= found[key] <= 0.013 + STOP_NS
    assert [value for _, value in log[:2]] == [-0.02, 0.02]
    assert all(-0.02 <= value <= 0.02 for _, value in log)


@pytest.mark.parametrize("threshold", [-0.37, 0.41])
def test_guess_that_misses_widens(threshold):
    key = ("setup", 0, 0)
    log = []
    found = grid_search([key], threshold_evaluator({key: threshold}, log), (-1.0, 2.0), 0.05, guess=fixed_guess(0.0, 0.02))
    assert threshold <= found[key] <= threshold + STOP_NS


@pytest.mark.parametrize("threshold, fails", [(0.999, False), (1.001, True)])
def test_guess_next_to_the_upper_limit(threshold, fails):
    key = ("setup", 0, 0)
    search = lambda: grid_search([key], threshold_evaluator({key: threshold}, []), (-1.0, 1.0), 0.05,
                                 guess=fixed_guess(0.95, 0.02))
    if fails:
        with pytest.raises(SearchError):
            search()
    else:
        assert threshold <= search()[key] <= threshold + STOP_NS


def test_no_guess_falls_back_to_the_neighbour():
    thresholds = {("hold", 0, 0): 0.0, ("hold", 1, 0): 0.01}
    log = []
    grid_search(list(thresholds), threshold_evaluator(thresholds, log), (-1.0, 1.0), 0.05, guess=lambda key, result: None)
    second = [value for key, value in log if key == ("hold", 1, 0)]
    assert second[:2] == [pytest.approx(-0.05, abs=STOP_NS), pytest.approx(0.05, abs=STOP_NS)]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_plane_guess_adds_both_steps(order):
    steps = (0.1, 0.3)
    a, b = steps[order[0]], steps[order[1]]
    result = {("s", 0, 0): 0.05, ("s", 1, 0): 0.05 + a, ("s", 0, 1): 0.05 + b}
    assert plane_guess(("s", 1, 1), result) == pytest.approx(0.05 + a + b)
    assert plane_guess(("s", 2, 0), result) is None
    assert plane_guess(("s", 2, 1), result) is None


# KNOWN TRIALS

def test_known_ends_are_not_tried_again():
    key = ("hold", 0, 0)
    log = []
    known = {key: {-0.2: False, 0.1: False, 0.3: True, 0.9: True}}
    found = grid_search([key], threshold_evaluator({key: 0.17}, log), (-1.0, 1.0), 0.05, known=known)
    assert 0.17 <= found[key] <= 0.17 + STOP_NS
    assert all(0.1 < value < 0.3 for _, value in log)


def test_known_bracket_already_closed_needs_no_trial():
    key = ("hold", 0, 0)
    log = []
    found = grid_search([key], threshold_evaluator({key: 0.0}, log), (-1.0, 1.0), 0.05, known={key: {-0.001: False, 0.001: True}})
    assert found[key] == 0.001 and log == []


@pytest.mark.parametrize("threshold", [0.12, 0.6])
def test_guess_below_a_known_failure_moves_up(threshold):
    key = ("hold", 0, 0)
    log = []
    found = grid_search([key], threshold_evaluator({key: threshold}, log), (-1.0, 1.0), 0.05,
                        guess=fixed_guess(0.0, 0.02), known={key: {0.1: False}})
    assert threshold <= found[key] <= threshold + STOP_NS
    assert all(value > 0.1 for _, value in log)


@pytest.mark.parametrize("threshold", [-0.12, -0.6])
def test_guess_above_a_known_pass_moves_down(threshold):
    key = ("hold", 0, 0)
    log = []
    found = grid_search([key], threshold_evaluator({key: threshold}, log), (-1.0, 1.0), 0.05,
                        guess=fixed_guess(0.0, 0.02), known={key: {-0.1: True}})
    assert threshold <= found[key] <= threshold + STOP_NS
    assert all(value < -0.1 for _, value in log)


def test_widening_stops_at_a_known_end():
    key = ("hold", 0, 0)
    log = []
    found = grid_search([key], threshold_evaluator({key: 0.55}, log), (-1.0, 1.0), 0.05,
                        guess=fixed_guess(0.0, 0.02), known={key: {-0.5: False, 0.6: True}})
    assert 0.55 <= found[key] <= 0.55 + STOP_NS
    assert max(value for _, value in log) < 0.6


@pytest.mark.parametrize("known", [{0.2: False, 0.1: True}, {0.1: True, 0.2: False}])
def test_known_trials_that_contradict_fail(known):
    key = ("hold", 0, 0)
    with pytest.raises(SearchError):
        grid_search([key], threshold_evaluator({key: 0.0}, []), (-1.0, 1.0), 0.05, known={key: known})


@pytest.mark.parametrize("known", [{1.0: False}, {1.001: False}, {-1.0: True}])
def test_known_trial_past_a_limit_fails(known):
    key = ("hold", 0, 0)
    with pytest.raises(SearchError):
        grid_search([key], threshold_evaluator({key: 0.0}, []), (-1.0, 1.0), 0.05, known={key: known})


def test_known_trial_just_inside_the_limit_is_used():
    key = ("hold", 0, 0)
    found = grid_search([key], threshold_evaluator({key: 0.9995}, []), (-1.0, 1.0), 0.05, known={key: {0.999: False}})
    assert found[key] == 1.0


# PULSE WIDTH OF BOTH LEVELS

def level_trials(widths, log):
    outcomes = {}

    def evaluate(trials):
        log.extend(trials)
        for key, value in trials:
            outcomes[key, value] = 1 if value >= widths[key[0]] else 0
        return [outcomes[trial] == 1 for trial in trials]

    return evaluate, outcomes


@pytest.mark.parametrize("widths", [(0.06, 0.1), (0.1, 0.06)])
def test_pulse_width_takes_the_wider_level(widths):
    log = []
    evaluate, outcomes = level_trials({"mpw_0": widths[0], "mpw_1": widths[1]}, log)
    key = ("mpw", 0, 0)
    found = grid_search([key], latch.both_levels(evaluate, outcomes), (0.0, 2.0), 0.05)
    assert 0.1 <= found[key] <= 0.1 + STOP_NS

    # A level is never run again at a width wider than one that wrote it
    for level in ("mpw_0", "mpw_1"):
        tried = [value for (name, _, _), value in log if name == level]
        for index, value in enumerate(tried):
            assert not any(earlier <= value and outcomes[(level, 0, 0), earlier] for earlier in tried[:index])
    narrow, wide = (f"mpw_{widths.index(width)}" for width in sorted(widths))
    assert sum(name == narrow for (name, _, _), _ in log) < sum(name == wide for (name, _, _), _ in log)


def test_window_trials_pass_through_both_levels():
    log = []
    evaluate, outcomes = level_trials({"window_rise": 0.03}, log)
    key = ("window_rise", 0, 0)
    found = grid_search([key], latch.both_levels(evaluate, outcomes), (-1.0, 2.0), 0.05)
    assert 0.03 <= found[key] <= 0.03 + STOP_NS
    assert {name for (name, _, _), _ in log} == {"window_rise"}


def test_first_guess_of_each_kind_of_key():
    found = {("window_rise", 0, 0): 0.1, ("window_rise", 1, 0): 0.2, ("window_rise", 0, 1): 0.15}
    assert latch.first_guess(("window_rise", 0, 0), {}) == latch.FIRST_GUESS
    assert latch.first_guess(("window_rise", 1, 1), found) == (pytest.approx(0.25), latch.PLANE_SPAN)
    assert latch.first_guess(("window_rise", 2, 0), found) is None


# HOLD FROM THE WINDOW SEARCH

def window_trials(setups, holds, widths=(0.05, 0.08)):
    """Stand-in for constraint_trials with a setup and hold for each window key: 1 past setup,
    0 before minus hold, None between. Every trial is logged."""
    outcomes = {}
    log = []

    def evaluate(trials):
        log.extend(trials)
        for key, value in trials:
            name, i, j = key
            if name.startswith("mpw"):
                outcomes[key, value] = 1 if value >= widths[int(name[-1])] else 0
            else:
                outcomes[key, value] = 1 if value >= setups[i, j] else 0 if value <= -holds[i, j] else None
        return [outcomes[trial] == 1 for trial in trials]

    return (lambda cell, corner, root, path: (evaluate, outcomes, [0])), log


def grid(function):
    return {(i, j): function(i, j) for i in range(3) for j in range(3)}


SETUPS = grid(lambda i, j: 0.08 + 0.06 * i + 0.05 * j + 0.1 * i * j)


@pytest.mark.parametrize("holds", [
    grid(lambda i, j: 0.02 - SETUPS[i, j]),                            # even gap, the guess holds
    grid(lambda i, j: (0.3 if (i, j) == (2, 2) else 0.02) - SETUPS[i, j]),  # the guess misses at one corner
    grid(lambda i, j: 0.3 + 0.01 * (i + j)),                           # far from setup
])
def test_hold_search_from_the_window_search(monkeypatch, holds):
    stand_in, log = window_trials(SETUPS, holds)
    monkeypatch.setattr(latch, "constraint_trials", stand_in)
    found, _ = latch.constraints("tplat_1", "typ_1p20V_25C", None, None)
    for (i, j), hold in holds.items():
        for edge in ("rise", "fall"):
            assert hold <= found[f"hold_{edge}", i, j] <= hold + 2 * STOP_NS
            assert SETUPS[i, j] <= found[f"setup_{edge}", i, j] <= SETUPS[i, j] + STOP_NS
    assert len(log) == len(set(log))


@pytest.mark.parametrize("hold, fails", [(0.999, False), (1.001, True)])
def test_hold_next_to_its_upper_limit(monkeypatch, hold, fails):
    stand_in, _ = window_trials(SETUPS, grid(lambda i, j: hold))
    monkeypatch.setattr(latch, "constraint_trials", stand_in)
    if fails:
        with pytest.raises(SearchError):
            latch.constraints("tplat_1", "typ_1p20V_25C", None, None)
    else:
        found, _ = latch.constraints("tplat_1", "typ_1p20V_25C", None, None)
        assert hold <= found["hold_rise", 2, 2] <= hold + STOP_NS


@pytest.mark.parametrize("widths", [(0.05, 0.08), (0.08, 0.05)])
def test_pulse_width_of_the_constraints_takes_the_wider_level(monkeypatch, widths):
    stand_in, _ = window_trials(SETUPS, grid(lambda i, j: 0.02 - SETUPS[i, j]), widths)
    monkeypatch.setattr(latch, "constraint_trials", stand_in)
    found, _ = latch.constraints("tplat_1", "typ_1p20V_25C", None, None)
    for i in range(3):
        assert 0.08 <= found["mpw", i, 0] <= 0.08 + STOP_NS

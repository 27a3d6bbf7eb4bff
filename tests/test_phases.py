import json

import pytest

from nipla import phases as phgen
from nipla.char import measure

VDD = 1.2


def sequence(start, widths, gaps, peak=1.0):
    """Pulses of one CLK edge from the first rise, in ns."""
    found, rise = [], start
    for phase, width in enumerate(widths, start=1):
        found.append(phase_pulse(phase, rise, rise + width, peak))
        rise += width + (gaps[phase - 1] if phase <= len(gaps) else 0)
    return found


def phase_pulse(phase, rise, fall, peak=1.0):
    return phgen.Pulse(phase, rise, fall, peak)


def main_run(widths=(0.25, 0.25, 0.25, 0.25), gaps=(0.23, 0.23, 0.23)):
    edges = phgen.main_edges()
    found = []
    for rise, _ in edges:
        found += sequence(rise + 0.5, widths, gaps)
    return found, edges


# SEQUENCES

def test_clean_run_has_no_errors():
    found, edges = main_run()
    figures, _, _ = phgen.main_figures(found, edges, VDD, loop=180.0, write=170.0)
    assert figures["sequence_errors"] == 0
    assert figures["overlaps"] == 0
    assert figures["gap_ps"] == pytest.approx(230.0)
    assert figures["width_margin_ps"] == pytest.approx(80.0)


def test_pulse_before_the_first_edge_is_counted():
    found, edges = main_run()
    early = sorted(found + [phase_pulse(3, 0.1, 0.2)], key=lambda pulse: pulse.rise)
    assert phgen.sequences(early, edges)[1] == 1
    early_p1 = sorted(found[4:] + [phase_pulse(1, 0.3, 0.4)] + found[1:4], key=lambda pulse: pulse.rise)
    assert phgen.sequences(early_p1, edges)[1] == 1


def test_dropped_sequence_is_an_error():
    found, edges = main_run()
    assert phgen.sequences(found[:-4], edges)[1] == 4
    with pytest.raises(phgen.BenchError):
        phgen.main_figures(found[:4], edges, VDD, loop=180.0, write=170.0)


def test_second_sequence_during_the_high_stop_is_an_error():
    edges = phgen.stop_edges()
    found = []
    for rise, _ in edges:
        found += sequence(rise + 0.5, (0.25,) * 4, (0.23,) * 3)
    assert phgen.sequences(found, edges)[1] == 0
    found = sorted(found + sequence(edges[0][0] + 50.0, (0.25,) * 4, (0.23,) * 3), key=lambda pulse: pulse.rise)
    assert phgen.sequences(found, edges)[1] == 5


def test_missing_and_swapped_phases_are_errors():
    edges = [(1.0, 2.0)]
    missing = sequence(1.5, (0.2, 0.2, 0.2), (0.2, 0.2))
    assert phgen.sequences(missing, edges)[1] == 1
    swapped = [phase_pulse(2, 1.5, 1.7), phase_pulse(1, 1.9, 2.1), phase_pulse(3, 2.3, 2.5), phase_pulse(4, 2.7, 2.9)]
    assert phgen.sequences(swapped, edges)[1] == 2
    doubled = sequence(1.5, (0.2, 0.2, 0.2, 0.2), (0.2, 0.2, 0.2)) + [phase_pulse(3, 3.0, 3.1)]
    assert phgen.sequences(doubled, edges)[1] == 1


def test_overlap_is_counted():
    found = [phase_pulse(1, 1.0, 1.3), phase_pulse(2, 1.25, 1.5)]
    assert phgen.overlaps(found) == 1
    assert phgen.overlaps([phase_pulse(1, 1.0, 1.3), phase_pulse(2, 1.31, 1.5)]) == 0


# BOUNDS

def test_gap_just_under_the_loop_fails():
    found, edges = main_run(gaps=(0.23, 0.1799, 0.23))
    figures, _, gap_at = phgen.main_figures(found, edges, VDD, loop=180.0, write=170.0)
    assert figures["gap_margin_ps"] == pytest.approx(-0.1, abs=1e-6)
    assert gap_at.startswith("23@")


def test_gap_just_over_the_loop_passes():
    found, edges = main_run(gaps=(0.23, 0.1801, 0.23))
    figures, _, _ = phgen.main_figures(found, edges, VDD, loop=180.0, write=170.0)
    assert figures["gap_margin_ps"] == pytest.approx(0.1, abs=1e-6)


def test_width_just_under_the_least_write_fails():
    found, edges = main_run(widths=(0.25, 0.1699, 0.25, 0.25))
    figures, width_at, _ = phgen.main_figures(found, edges, VDD, loop=180.0, write=170.0)
    assert figures["width_margin_ps"] == pytest.approx(-0.1, abs=1e-6)
    assert width_at.startswith("2@")


@pytest.mark.parametrize("narrow, wide", [(2, 3), (3, 2)])
def test_narrowest_phase_is_found_in_either_order(narrow, wide):
    widths = [0.25] * 4
    widths[narrow - 1], widths[wide - 1] = 0.20, 0.22
    found, edges = main_run(widths=tuple(widths))
    figures, width_at, _ = phgen.main_figures(found, edges, VDD, loop=180.0, write=170.0)
    assert width_at.startswith(f"{narrow}@")
    assert figures[f"width{narrow}_ps"] == pytest.approx(200.0)
    assert figures[f"width{wide}_ps"] == pytest.approx(220.0)


@pytest.mark.parametrize("values", [{"a": 1.0, "b": 2.0}, {"b": 2.0, "a": 1.0}])
def test_least_in_either_order(values):
    assert phgen.least(values) == (1.0, "a")


def test_least_of_nothing_fails():
    with pytest.raises(phgen.BenchError):
        phgen.least({})


def test_highest_clock_takes_the_tighter_bound():
    assert phgen.highest_clock(2.1, widest_ps=250.0, loop_ps=180.0) == pytest.approx(1e3 / 2.1)
    assert phgen.highest_clock(1.5, widest_ps=250.0, loop_ps=180.0) == pytest.approx(1e3 / 1.72)


def test_sequence_period_is_the_longest_interval():
    found = [phase_pulse(1, start, start + 0.2) for start in (1.0, 2.5, 4.5, 6.6, 8.6)]
    assert phgen.sequence_period(found) == pytest.approx(2.1)
    assert phgen.sequence_period(found[:3]) == pytest.approx(2.0)
    with pytest.raises(phgen.BenchError):
        phgen.sequence_period(found[:2])


def test_waits_are_counted_against_the_main_latency():
    edges = [(1.0, 1.5), (3.0, 3.5)]
    found = [phase_pulse(1, 1.4, 1.6), phase_pulse(1, 3.45, 3.6)]
    assert phgen.waits(found, edges, latency_ps=400.0) == 1
    assert phgen.waits(found, edges, latency_ps=440.0) == 0


# INPUTS

def test_pulses_from_waves_and_a_split_pulse_fails():
    time = [0.0, 1.0, 1.1, 1.3, 1.4, 2.0]
    lines = {1: [0.0, 0.0, 1.2, 1.2, 0.0, 0.0], 2: [0.0] * 6, 3: [0.0] * 6, 4: [0.0] * 6}
    found = phgen.pulses(time, lines, VDD)
    assert len(found) == 1 and found[0].rise == pytest.approx(1.05) and found[0].fall == pytest.approx(1.35)
    lines[2] = [0.0, 0.0, 1.2, 1.2, 1.2, 1.2]
    with pytest.raises(phgen.BenchError):
        phgen.pulses(time, lines, VDD)


def test_garbled_waves_fail(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(far1)\n0 0\n1e-9 garbled\n")
    with pytest.raises(measure.MeasureError):
        measure.Waves.read(path)


def test_missing_corner_fails(tmp_path):
    for corner in ("", "nokit_corner"):
        with pytest.raises(phgen.BenchError):
            phgen.run(corner, "", "", 1.2, tmp_path)
    record = {"corners": {"typ_1p20V_25C": {"budget": {"t_cq_ps": 200.0, "t_hold_ps": -90.0},
                                            "least_write_ps": {"tplat_1": {"0": 110.0, "1": 100.0}}}}}
    path = tmp_path / "budget.json"
    path.write_text(json.dumps(record))
    assert phgen.budget("typ_1p20V_25C", path) == (110.0, 110.0)
    with pytest.raises(phgen.BenchError):
        phgen.budget("slow_1p08V_125C", path)
    with pytest.raises(phgen.BenchError):
        phgen.budget("typ_1p20V_25C", tmp_path / "none.json")


def test_deck_from_the_op_point_keeps_the_supply_steady():
    edges = phgen.periodic_edges(2.0, 2)
    steady = phgen.deck("* header", "cell.spice", "load.spice", 1.2, edges, 10.0, 10.0, 0.01, 15.0,
                        levels={"req_b": 1.2, "go2": 1.2})
    assert "vdd vdd 0 1.2" in steady and ".nodeset v(xdut.req_b)=1.2" in steady
    assert not any(line.startswith("tran ") and line.endswith("uic") for line in steady.splitlines())
    ramped = phgen.deck("* header", "cell.spice", "load.spice", 1.2, edges, 10.0, 10.0, 0.01, 15.0)
    assert "vdd vdd 0 pwl(0 0 10.0n 1.2)" in ramped and ".nodeset" not in ramped
    assert any(line.startswith("tran ") and line.endswith("uic") for line in ramped.splitlines())


def test_lumped_deck_has_no_latches():
    edges = phgen.periodic_edges(2.0, 2)
    lumped = phgen.deck("* header", "cell.spice", "load.spice", 1.2, edges, 10.0, 1.0, 0.01, 15.0)
    assert "xload" not in lumped and "load.spice" not in lumped and "cfar1 far1 0 186f" in lumped
    one = phgen.deck("* header", "cell.spice", "load.spice", 1.2, edges, 10.0, 1.0, 0.01, 15.0, real=1)
    assert one.count("xload1_") == 1 and "load.spice" in one and "cfar1 far1 0 171f" in one
    full = phgen.deck("* header", "cell.spice", "load.spice", 1.2, edges, 10.0, 1.0, 0.01, 15.0, real=phgen.LOADS)
    assert full.count("xload1_") == phgen.LOADS and "cfar1 far1 0 21f" in full


def test_pin_capacitance_of_committed_liberty_and_a_missing_one(tmp_path):
    assert 5 < phgen.pin_capacitance("typ_1p20V_25C") < 30
    with pytest.raises(phgen.BenchError):
        phgen.pin_capacitance("typ_1p20V_25C", tmp_path / "none.lib")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("library (x) { cell (tplat_1) { pin (P) { capacitance : ; } } ")
    with pytest.raises(phgen.BenchError):
        phgen.pin_capacitance("typ_1p20V_25C", garbled)


def test_committed_budget_has_every_corner():
    for corner in ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"):
        loop, write = phgen.budget(corner)
        assert 0 < loop < 300 and 0 < write < 300

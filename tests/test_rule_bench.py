import sys
from pathlib import Path

import pytest

from nipla.chain import plan, reader

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import rule  # noqa: E402
from extracted import BenchError  # noqa: E402

VDD = 1.0
SLOW_LIBERTY = ROOT / "lib" / "nipla_slow_1p08V_125C.lib"


def trapezoid(start, rise, top, fall, step=1e-12, stop=None):
    """Time points and levels of one pulse: 0 until start, linear edges of the given full-swing times."""
    stop = stop or start + rise + top + fall + 100e-12
    time, wave = [], []
    moment = 0.0
    while moment <= stop:
        if moment < start:
            level = 0.0
        elif moment < start + rise:
            level = (moment - start) / rise
        elif moment < start + rise + top:
            level = 1.0
        elif moment < start + rise + top + fall:
            level = 1.0 - (moment - start - rise - top) / fall
        else:
            level = 0.0
        time.append(moment)
        wave.append(level * VDD)
        moment += step
    return time, wave


# CROSSINGS AND PULSES

def test_pulse_reads_half_vdd_points_and_both_slews():
    time, wave = trapezoid(100e-12, 100e-12, 200e-12, 50e-12)
    rise, fall, fall_slew, rise_slew = rule.pulse(time, wave, VDD, 0.0, 1e-9, "p")
    assert rise == pytest.approx(150e-12, abs=0.5e-12)
    assert fall == pytest.approx(425e-12, abs=0.5e-12)
    assert rise_slew == pytest.approx(60e-12, abs=1e-12)
    assert fall_slew == pytest.approx(30e-12, abs=1e-12)


def test_pulse_without_a_fall_or_a_rise_fails():
    time, wave = trapezoid(100e-12, 100e-12, 2e-9, 50e-12, step=5e-12, stop=1.5e-9)
    with pytest.raises(BenchError, match="no fall"):
        rule.pulse(time, wave, VDD, 0.0, 1e-9, "p")
    with pytest.raises(BenchError, match="no rise"):
        rule.pulse(time, [0.0] * len(time), VDD, 0.0, 1e-9, "p")


def test_the_pulse_after_the_window_start_is_taken():
    first = trapezoid(100e-12, 50e-12, 100e-12, 50e-12, stop=500e-12)
    second = trapezoid(700e-12, 50e-12, 100e-12, 50e-12, stop=1.2e-9)
    time = first[0] + second[0][len(first[0]):]
    wave = first[1] + second[1][len(first[1]):]
    rise, _, _, _ = rule.pulse(time, wave, VDD, 300e-12, 1e-9, "p")
    assert rise == pytest.approx(725e-12, abs=0.5e-12)


def test_edge_reads_either_sense_and_refuses_two():
    time, wave = trapezoid(100e-12, 100e-12, 300e-12, 50e-12)
    moment, slew = rule.edge(time, wave, VDD, 0.0, 300e-12, "q")
    assert moment == pytest.approx(150e-12, abs=0.5e-12)
    assert slew == pytest.approx(60e-12, abs=1e-12)
    moment, slew = rule.edge(time, wave, VDD, 300e-12, 700e-12, "q")
    assert moment == pytest.approx(525e-12, abs=0.5e-12)
    assert slew == pytest.approx(30e-12, abs=1e-12)
    with pytest.raises(BenchError, match="2 edges"):
        rule.edge(time, wave, VDD, 0.0, 700e-12, "q")
    with pytest.raises(BenchError, match="0 edges"):
        rule.edge(time, wave, VDD, 700e-12, 800e-12, "q")


# HOLD

def test_hold_matches_a_hand_interpolation_of_the_slow_table():
    tables = rule.hold_tables(SLOW_LIBERTY)
    assert len(tables) == 2
    # Both index at 0.01, 0.15, 1 ns. Halfway between the first two points on each axis the
    # bilinear value is the mean of the four corner values.
    for index_1, index_2, values in tables:
        assert index_1[:2] == (0.01, 0.15) and index_2[:2] == (0.01, 0.15)
    expected = max(sum(values[i][j] for i in (0, 1) for j in (0, 1)) / 4 for _, _, values in tables)
    assert rule.hold(tables, 0.08, 0.08) == pytest.approx(1e3 * expected, abs=1e-6)


def test_hold_takes_the_larger_edge_in_either_order():
    rising = ((0.0, 1.0), (0.0, 1.0), ((-0.10, -0.10), (-0.10, -0.10)))
    falling = ((0.0, 1.0), (0.0, 1.0), ((-0.05, -0.05), (-0.05, -0.05)))
    assert rule.hold([rising, falling], 0.5, 0.5) == pytest.approx(-50.0)
    assert rule.hold([falling, rising], 0.5, 0.5) == pytest.approx(-50.0)


def test_a_library_without_tplat_1_fails(tmp_path):
    library = tmp_path / "nokit.lib"
    library.write_text("library (nokit) {\n  cell (other) {\n  }\n}\n")
    with pytest.raises(BenchError, match="0 cell groups"):
        rule.hold_tables(library)


# STATE

def test_initial_bits_alternate_and_each_boundary_holds_its_next_stage_bit():
    stages = [reader.ChainStage(stage.name, stage.phase, stage.data, stage.out) for stage in plan.stages(32, 4, 3)]
    bits = rule.initial_bits(stages)
    plain = [bits[stage.name] for stage in stages if not stage.name.startswith("boundary")]
    assert plain == [number % 2 for number in range(1, 33)]
    assert bits["boundary1"] == bits["bit4"] == 1 - bits["bit3"]


# WAVES

def test_waves_are_read_by_name(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time v(a) v(b)\n 0 0.1 0.2\n 1e-12 0.3 0.4\n")
    time, waves = rule.read_waves(path, ["v(a)", "v(b)"])
    assert time == [0.0, 1e-12]
    assert waves["v(b)"] == [0.2, 0.4]


@pytest.mark.parametrize("text, message", [
    (" time v(a)\n 0 0.1\n 1e-12 0.3\n", "are not time and"),
    (" time v(a) v(b)\n 0 0.1\n 1e-12 0.3 0.4\n", "row of 2 fields"),
    (" time v(a) v(b)\n 0 0.1 0.2\n", "fewer than two"),
])
def test_garbled_waves_fail(tmp_path, text, message):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(BenchError, match=message):
        rule.read_waves(path, ["v(a)", "v(b)"])


def test_missing_waves_and_unreadable_numbers_fail(tmp_path):
    with pytest.raises(BenchError, match="no waveform file"):
        rule.read_waves(tmp_path / "absent.txt", ["v(a)"])
    path = tmp_path / "waves.txt"
    path.write_text(" time v(a)\n 0 0.1\n 1e-12 high\n")
    with pytest.raises(ValueError):
        rule.read_waves(path, ["v(a)"])

import dataclasses
import functools
import json

import pytest

from nipla import timing_rule
from nipla.chain import assemble, build, netlist, plan, timing
from nipla.timing_rule import RuleError

PERIOD = 2000.0
WIDTH = 300.0
FIRST = 100.0           # start of phase 1 after the CLK edge


@functools.lru_cache(maxsize=None)
def corners():
    return {name: timing.corner(name) for name in timing.REPORT_CORNERS}


@functools.lru_cache(maxsize=None)
def small_chain():
    """Four bits on four phases: bit1, bit2, bit3, boundary1, bit4."""
    return netlist.verilog(build(bits=4, corners=dict(corners())))


def chain_with(phases):
    stages = [dataclasses.replace(stage, phase=phase) for stage, phase in zip(plan.stages(4, 4, 3), phases)]
    return netlist.verilog(assemble("tmr_chain32", 4, 4, 3, 2.0, stages, dict(corners())))


def values(corner="typ_1p20V_25C", t_cq_max=300.0, t_cq_min=150.0, t_hold=-100.0, phases=None, widths=None):
    """Evenly spaced pulses of WIDTH, which leave gaps of exactly 200 ps."""
    phases = phases or {"bit1": 4, "bit2": 3, "bit3": 2, "boundary1": 1, "bit4": 4}
    widths = widths or {}
    pulses = {}
    for stage, phase in phases.items():
        start = FIRST + (phase - 1) * PERIOD / 4
        pulses[stage] = [start - widths.get(stage, 0.0), start + WIDTH]
    return {"corner": corner, "period_ps": PERIOD, "t_cq_max_ps": t_cq_max, "t_cq_min_ps": t_cq_min,
            "t_hold_ps": t_hold, "pulses": pulses}


def judged(text=None, **arguments):
    stages, phases = timing_rule.chain(text or small_chain())
    return timing_rule.judge(stages, phases, timing_rule.measured(values(**arguments)))


# BOUNDS

def test_the_even_chain_meets_every_bound_with_no_margin():
    result = judged()
    assert [gap.delta_ps for gap in result.gaps] == [200.0] * 4
    assert [gap.same_cycle for gap in result.gaps] == [False, False, False, True]
    assert result.margins == {"paper": 0.0, "exact": 450.0, "window": 0.0}
    assert result.violations == 0


def test_one_ps_past_the_paper_bound_fails():
    result = judged(t_hold=-99.0)
    assert result.margins["paper"] == -1.0
    assert result.broken == ["paper", "window"]


def test_one_ps_past_the_exact_bound_fails():
    assert judged(t_hold=249.0, t_cq_min=50.0, t_cq_max=50.0).margins["exact"] == 1.0
    result = judged(t_hold=251.0, t_cq_min=50.0, t_cq_max=50.0)
    assert result.margins["exact"] == -1.0
    assert "exact" in result.broken


def test_one_ps_past_the_window_fails_alone():
    # Only Q's stage starts earlier, and no gap reads its start.
    result = judged(widths={"bit4": 1.0})
    assert result.widest_ps == WIDTH + 1
    assert result.margins == {"paper": 0.0, "exact": 450.0, "window": -1.0}
    assert result.broken == ["window"]


def test_even_phases_leave_no_spacing_error():
    result = judged()
    for gap in result.gaps:
        assert timing_rule.split(result, gap) == {"paper_ps": 0.0, "spacing_error_ps": 0.0, "cells_ps": 0.0}


def test_a_late_phase_moves_the_miss_into_the_spacing():
    late = values()
    for stage in ("bit2",):
        late["pulses"][stage] = [start + 10.0 for start in late["pulses"][stage]]
    stages, phases = timing_rule.chain(small_chain())
    result = timing_rule.judge(stages, phases, timing_rule.measured(late))
    parts = [timing_rule.split(result, gap) for gap in result.gaps]
    # bit2 (phase 3) opens 10 ps late: its gap to bit3 (phase 2) grows, the one from bit1 shrinks
    assert parts[0] == {"paper_ps": -10.0, "spacing_error_ps": 10.0, "cells_ps": 0.0}
    assert parts[1] == {"paper_ps": 10.0, "spacing_error_ps": -10.0, "cells_ps": 0.0}
    assert "paper margin -10.0 ps = cells 0.0 ps - spacing error 10.0 ps" in timing_rule.report(result)


def test_a_late_upstream_pulse_narrows_no_gap_but_an_early_one_does():
    early = values()
    early["pulses"]["bit1"][0] -= 5
    early["pulses"]["bit1"][1] -= 5
    stages, phases = timing_rule.chain(small_chain())
    result = timing_rule.judge(stages, phases, timing_rule.measured(early))
    assert result.least.upstream == "bit1"
    assert result.least.delta_ps == 195.0
    assert result.margins["paper"] == -5.0


def test_forward_phase_order_breaks_the_order_bound():
    text = chain_with([2, 3, 4, 1, 2])
    result = judged(text, phases={"bit1": 2, "bit2": 3, "bit3": 4, "boundary1": 1, "bit4": 2})
    assert result.order
    assert "order" in result.broken


def test_equal_phases_leave_a_negative_gap():
    text = chain_with([4, 3, 1, 1, 4])
    result = judged(text, phases={"bit1": 4, "bit2": 3, "bit3": 1, "boundary1": 1, "bit4": 4})
    assert result.least.delta_ps == -WIDTH
    assert {"order", "paper", "exact"} <= set(result.broken)


def test_a_group_of_k_stages_breaks_the_group_bound():
    # Four plain stages cannot fall strictly above phase 1 with k = 4, so the fourth repeats.
    stages = [dataclasses.replace(stage, phase=phase)
              for stage, phase in zip(plan.stages(5, 4, 4), [4, 3, 2, 2, 1, 4])]
    text = netlist.verilog(assemble("tmr_chain32", 5, 4, 4, 2.0, stages, dict(corners())))
    data = values(phases={"bit1": 4, "bit2": 3, "bit3": 2, "bit4": 2, "boundary1": 1, "bit5": 4})
    result = timing_rule.judge(*timing_rule.chain(text), timing_rule.measured(data))
    assert result.group == 4
    assert "group" in result.broken
    assert "order" in result.broken


# WORST CORNER

def test_worst_corner_is_found_in_either_order():
    typical = judged(corner="typ_1p20V_25C", t_hold=-110.0)
    slow = judged(corner="slow_1p08V_125C", t_hold=-90.0)
    for results in ([typical, slow], [slow, typical]):
        found = timing_rule.worst(results)
        assert found["paper"] == (-10.0, "slow_1p08V_125C")
        assert found["window"] == (-10.0, "slow_1p08V_125C")
    fast = judged(corner="fast_1p32V_m40C", t_hold=-120.0, t_cq_min=50.0)
    for results in ([typical, fast], [fast, typical]):
        assert timing_rule.worst(results)["exact"] == (370.0, "fast_1p32V_m40C")
        assert timing_rule.worst(results)["paper"] == (10.0, "typ_1p20V_25C")


def test_no_corner_is_an_error():
    with pytest.raises(RuleError, match="no corner"):
        timing_rule.worst([])


# INPUTS

@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("t_hold_ps"), "no t_hold_ps"),
    (lambda data: data.update(t_cq_max_ps="fast"), "not a finite number"),
    (lambda data: data.update(t_cq_max_ps=float("nan")), "not a finite number"),
    (lambda data: data.update(corner="nokit_tt"), "is not one of"),
    (lambda data: data.update(extra=1), "unknown extra"),
    (lambda data: data.update(period_ps=0), "not positive"),
    (lambda data: data.update(t_cq_min_ps=400.0), "not in"),
    (lambda data: data["pulses"].update(bit2=[500.0]), "not a .start, end. pair"),
    (lambda data: data["pulses"].update(bit2=[500.0, 400.0]), "not after its start"),
    (lambda data: data.update(pulses={}), "not a table of stages"),
])
def test_garbled_values_fail(change, message):
    data = values()
    change(data)
    with pytest.raises(RuleError, match=message):
        timing_rule.measured(data)


def test_a_stage_without_a_pulse_fails():
    data = values()
    del data["pulses"]["bit3"]
    stages, phases = timing_rule.chain(small_chain())
    with pytest.raises(RuleError, match="no pulse measured for bit3"):
        timing_rule.judge(stages, phases, timing_rule.measured(data))


def test_a_pulse_off_the_chain_fails():
    data = values()
    data["pulses"]["bit9"] = [0.0, 1.0]
    stages, phases = timing_rule.chain(small_chain())
    with pytest.raises(RuleError, match="not in the chain: bit9"):
        timing_rule.judge(stages, phases, timing_rule.measured(data))


def test_a_garbled_netlist_fails():
    text = small_chain().replace("endmodule", "")
    with pytest.raises(RuleError, match="netlist"):
        timing_rule.chain(text)


def test_missing_and_unreadable_files_fail(tmp_path):
    with pytest.raises(RuleError, match="no such file"):
        timing_rule.load(tmp_path / "absent.json")
    broken = tmp_path / "broken.json"
    broken.write_text("{\"corner\": ")
    with pytest.raises(RuleError, match="not JSON"):
        timing_rule.load(broken)


# COMMAND

def test_command_prints_violations_and_exits_by_them(tmp_path, capsys):
    (tmp_path / "chain.v").write_text(small_chain())
    for corner, hold in (("typ_1p20V_25C", -100.0), ("slow_1p08V_125C", -90.0)):
        (tmp_path / f"{corner}.json").write_text(json.dumps(values(corner=corner, t_hold=hold)))
    arguments = ["--netlist", str(tmp_path / "chain.v")]
    assert timing_rule.main(arguments + [str(tmp_path / "typ_1p20V_25C.json")]) == 0
    assert "violations = 0" in capsys.readouterr().out
    assert timing_rule.main(arguments + [str(tmp_path / f"{corner}.json")
                                         for corner in ("typ_1p20V_25C", "slow_1p08V_125C")]) == 2
    out = capsys.readouterr().out
    assert "worst paper margin -10.0 ps at slow_1p08V_125C" in out
    assert "violations = 2" in out
    assert timing_rule.main(arguments + [str(tmp_path / "typ_1p20V_25C.json")] * 2) == 1
    assert timing_rule.main(["--netlist", str(tmp_path / "absent.v"), str(tmp_path / "typ_1p20V_25C.json")]) == 1


def test_structure_alone_passes_the_chain_and_fails_a_reordered_one(tmp_path, capsys):
    (tmp_path / "chain.v").write_text(small_chain())
    assert timing_rule.main(["--structure", "--netlist", str(tmp_path / "chain.v")]) == 0
    assert "violations = 0" in capsys.readouterr().out
    (tmp_path / "forward.v").write_text(chain_with([2, 3, 4, 1, 2]))
    assert timing_rule.main(["--structure", "--netlist", str(tmp_path / "forward.v")]) == 2
    out = capsys.readouterr().out
    assert "phase order: stage 2" in out
    assert timing_rule.main(["--structure", "--netlist", str(tmp_path / "chain.v"), "x.json"]) == 1
    assert timing_rule.main(["--netlist", str(tmp_path / "chain.v")]) == 1


def test_structure_sees_a_group_past_k_minus_1():
    stages = [dataclasses.replace(stage, phase=phase)
              for stage, phase in zip(plan.stages(5, 4, 4), [4, 3, 2, 2, 1, 4])]
    text = netlist.verilog(assemble("tmr_chain32", 5, 4, 4, 2.0, stages, dict(corners())))
    found = timing_rule.structure(*timing_rule.chain(text))
    assert any(line.startswith("group of 4") for line in found)

import subprocess
import sys
from pathlib import Path

import pytest

from nipla.chain import plan, reader

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import chain  # noqa: E402
import extracted  # noqa: E402
from extracted import BenchError  # noqa: E402

VDD = 1.2

# Invented extraction with the chain's ports and a few of its nets
SMALL = """* small chain
.subckt tmr_chain32 CLK D Q VDD VSS
X0 xbit1_qa phase4 xbit1_data_ba VSS sg13_lv_nmos w=0.6u l=0.13u
X1 xbit1_qb phase4 xbit1_data_bb VSS sg13_lv_nmos w=0.6u
+ l=0.13u
X2 xbit1_qc phase4 xbit1_data_bc VSS sg13_lv_nmos w=0.6u l=0.13u
X3 Q xbit1_qa VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X4 D CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
C0 Q VSS 1e-15
.ends
"""


def one_stage():
    return [reader.ChainStage("bit1", 4, "D", "Q")]


# STREAM

def test_prbs15_runs_its_full_period_and_starts_from_the_seed():
    bits = chain.prbs15(2 ** 15 + 14)
    assert bits[:15] == [int(digit) for digit in f"{chain.SEED:015b}"]
    assert bits[2 ** 15 - 1:2 ** 15 + 14] == bits[:15]
    assert bits[:2 ** 15 - 1] != bits[1:2 ** 15]
    assert sum(bits[:2 ** 15 - 1]) == 2 ** 14


def test_compared_window_holds_both_values():
    sent = chain.prbs15(chain.CYCLES)
    window = sent[:chain.COMPARED]
    assert 0 < sum(window) < len(window)
    assert chain.COMPARED >= 16 and chain.FILL == 32


def test_compare_counts_each_wrong_and_unsettled_output():
    sent = chain.prbs15(chain.CYCLES)
    sampled = [None] * chain.FILL + sent[:chain.COMPARED]
    assert chain.compare(sent, sampled, chain.FILL) == 0
    sampled[chain.FILL + 3] = 1 - sampled[chain.FILL + 3]
    sampled[chain.FILL + 7] = None
    assert chain.compare(sent, sampled, chain.FILL) == 2


def test_a_shortened_chain_fails_the_compare_and_shows_its_latency():
    sent = chain.prbs15(chain.CYCLES)
    for latency in (11, 28):
        sampled = [None] * latency + sent[:chain.CYCLES - latency]
        assert chain.compare(sent, sampled, chain.FILL) > 0
        assert chain.best_latency(sent, sampled) == (0, latency)


def test_best_latency_ties_go_to_the_shorter():
    sent = [0, 1] * (chain.CYCLES // 2)
    sampled = [None] * 2 + sent[:-2]
    assert chain.best_latency(sent, sampled) == (0, 2)


def test_levels_between_the_thresholds_read_as_unknown():
    assert chain.level(0.2 * VDD, VDD) == 0
    assert chain.level(0.2 * VDD + 0.001, VDD) is None
    assert chain.level(0.8 * VDD - 0.001, VDD) is None
    assert chain.level(0.8 * VDD, VDD) == 1


# STORED BITS

def test_stored_bits_follow_the_last_inputs_and_the_boundaries_copy():
    stages = [reader.ChainStage(stage.name, stage.phase, stage.data, stage.out) for stage in plan.stages(32, 4, 3)]
    sent = chain.prbs15(chain.CYCLES)
    held = chain.expected_store(stages, sent)
    assert held["bit1"] == sent[-1]
    assert held["bit32"] == sent[-32]
    assert held["boundary1"] == held["bit4"] == sent[-4]
    assert held["boundary10"] == held["bit31"]


def test_a_chain_of_the_wrong_length_is_refused():
    stages = [reader.ChainStage(stage.name, stage.phase, stage.data, stage.out) for stage in plan.stages(31, 4, 3)]
    with pytest.raises(BenchError, match="31 plain stages"):
        chain.expected_store(stages, chain.prbs15(chain.CYCLES))


def test_one_wrong_copy_makes_its_stage_wrong():
    stage = one_stage()[0]
    names = type("Names", (), {"stage_nodes": staticmethod(lambda s: extracted.ChainNames.inner_nodes(s))})
    found = {"s_bit1_q": VDD, "s_bit1_qa": 0.0, "s_bit1_qb": 0.0, "s_bit1_qc": 0.0}
    assert chain.store_errors([stage], {"bit1": 1}, found, VDD, names) == []
    found["s_bit1_qb"] = 0.5 * VDD
    assert chain.store_errors([stage], {"bit1": 1}, found, VDD, names) == ["bit1"]


# STIMULUS

def test_data_turns_half_a_period_before_each_edge():
    source = chain.data_source(VDD, [0, 1, 1, 0])
    points = source.split("PWL(")[1].rstrip(")").split()
    pairs = list(zip(points[::2], points[1::2]))
    assert pairs[0] == ("0", "0.0")
    assert float(pairs[1][0]) == pytest.approx(chain.edge_time(1) - chain.PERIOD / 2)
    assert float(pairs[2][1]) == VDD
    assert float(pairs[-1][1]) == 0


def test_clock_crosses_half_vdd_at_each_edge_time():
    points = chain.clock_source(VDD, 3).split("PWL(")[1].rstrip(")").split()
    times = [float(value) for value in points[::2]]
    rise = times[1:3]
    assert sum(rise) / 2 == pytest.approx(chain.edge_time(0))
    assert rise[1] - rise[0] == pytest.approx(chain.EDGE)


# NETLIST

def test_chain_names_reach_every_stage_net(tmp_path):
    path = tmp_path / "chain.spice"
    path.write_text(SMALL)
    names = extracted.ChainNames(path, "tmr_chain32", one_stage())
    assert names.ports == ["CLK", "CHAIN_D", "CHAIN_Q", "VDD", "VSS"]
    assert names.stage_nodes(one_stage()[0]) == [
        ("q", "CHAIN_Q"), ("qa", "xchain.xbit1_qa"), ("qb", "xchain.xbit1_qb"), ("qc", "xchain.xbit1_qc")]


def test_a_missing_stage_net_fails(tmp_path):
    path = tmp_path / "chain.spice"
    path.write_text(SMALL.replace("xbit1_qb", "xbit1_other"))
    with pytest.raises(BenchError, match="no net xbit1_qb"):
        extracted.ChainNames(path, "tmr_chain32", one_stage())


def test_wrong_ports_and_missing_files_fail(tmp_path):
    path = tmp_path / "chain.spice"
    path.write_text(SMALL.replace("CLK D Q VDD VSS", "CLK D Q VDD"))
    with pytest.raises(BenchError, match="are not CLK D Q VDD VSS"):
        extracted.ChainNames(path, "tmr_chain32", one_stage())
    with pytest.raises(BenchError, match="no such netlist"):
        extracted.ChainNames(tmp_path / "absent.spice", "tmr_chain32", one_stage())
    path.write_text(SMALL.replace("tmr_chain32", "nokit_chain"))
    with pytest.raises(BenchError, match="0 subcircuits"):
        extracted.ChainNames(path, "tmr_chain32", one_stage())


def test_the_launch_flip_flop_takes_the_kit_port_order():
    line = extracted.kit_instance("XLAUNCH", "sg13g2_dfrbpq_1", chain.LAUNCH_PINS)
    assert line == "XLAUNCH CHAIN_D CLK DATA RESET_B VDD VSS sg13g2_dfrbpq_1"
    with pytest.raises(BenchError, match="differ"):
        extracted.kit_instance("XLAUNCH", "sg13g2_dfrbpq_1", {"D": "DATA", "Q": "CHAIN_D"})


def test_the_bench_fails_without_its_environment(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "chain.py")], capture_output=True, text=True,
                          env={"PATH": "", "PDK_ROOT": str(tmp_path)}, timeout=60)
    assert done.returncode != 0
    assert "is not set" in done.stderr

import json
import re
from pathlib import Path

import pytest

from nipla.chain.reader import ChainStage
from nipla.study import launch
from nipla.study.launch import LaunchError
from nipla.study.pulse_budget import BudgetError

ROOT = Path(__file__).resolve().parents[1]
SLOW = "slow_1p08V_125C"
TYPICAL = "typ_1p20V_25C"
COMMIT = "0123456789abcdef0123456789abcdef01234567"
VDD = 1.08
STAGES = [ChainStage("bit1", 2, "D", "bit1_q"), ChainStage("bit2", 1, "bit1_q", "Q")]


# Q NETS

def chain_netlist(folder, first="1.5f", second="3e-15"):
    path = folder / "tmr_chain32.spice"
    path.write_text("\n".join([
        "* tmr_chain32, hand-written",
        ".subckt tmr_chain32 CLK D Q VDD VSS",
        "X0 xbit2_data_ba bit1_q VDD VDD sg13_lv_pmos w=0.98u l=0.13u",
        f"C0 bit1_q VSS {first}",
        "C1 bit1_q Q 0.25f",
        f"C2 Q VDD {second}",
        "C3 xbit2_qa bit1_q",
        "+ 5e-16",
        "C4 CLK VSS 9f",
        ".ends",
        "",
    ]))
    return path


@pytest.mark.parametrize("first, second, totals, largest", [
    ("1.5f", "3e-15", {"bit1": 2.25, "bit2": 3.25}, "bit2"),
    ("3f", "1.5e-15", {"bit1": 3.75, "bit2": 1.75}, "bit1"),
])
def test_q_nets_against_hand_values(tmp_path, first, second, totals, largest):
    found = launch.chain_q_nets(chain_netlist(tmp_path, first, second), STAGES)
    assert found == pytest.approx(totals)
    figures = launch.q_net_figures(found)
    assert figures["largest_stage"] == largest
    assert figures["largest_ff"] == pytest.approx(max(totals.values()))
    assert figures["median_ff"] == pytest.approx(sum(totals.values()) / 2)
    assert figures["least_stage"] == "bit1"


def test_netlist_without_a_stage_net_fails(tmp_path):
    stages = [STAGES[0], ChainStage("bit2", 1, "bit1_q", "bit2_q")]
    with pytest.raises(LaunchError, match="bit2_q"):
        launch.chain_q_nets(chain_netlist(tmp_path), stages)


@pytest.mark.parametrize("value", ["1.5x", "one", "-1.5f"])
def test_garbled_capacitor_value_fails(tmp_path, value):
    with pytest.raises(LaunchError, match="unreadable capacitance"):
        launch.chain_q_nets(chain_netlist(tmp_path, first=value), STAGES)


# VOTER SCALING

def widths(text):
    return dict(re.findall(r"(?m)^(M\w+)\s.*?\bw=([\d.]+)u", text))


@pytest.mark.parametrize("scale", [1.5, 2.0])
def test_voter_scaling_touches_only_the_voter(scale):
    text = (ROOT / "cells" / "tplat_1.cdl").read_text()
    before, after = widths(text), widths(launch.scaled_voter(text, scale))
    assert set(before) == set(after)
    voter = {name for name in before if re.match(r"M[NP]V", name)}
    assert len(voter) == 10
    for name, width in before.items():
        expected = float(width) * scale if name in voter else float(width)
        assert float(after[name]) == pytest.approx(expected)
    if scale == 2.0:
        assert after["MNV0"] == "1.00"


# SPLIT

def ramp(time, middle, rising):
    step = 1 if rising else -1
    return [VDD * min(1.0, max(0.0, 0.5 + step * (moment - middle) / 0.1)) for moment in time]


TIME = [index * 0.01 for index in range(300)]
PULSE = ramp(TIME, 1.1, True)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("middles", [{"qa": 1.2, "qb": 1.25, "qc": 1.35}, {"qa": 1.35, "qb": 1.2, "qc": 1.25}])
def test_copy_write_is_the_second_storage_crossing(edge, middles):
    copies = {node: ramp(TIME, middle, edge == "fall") for node, middle in middles.items()}
    crossed, write = launch.copy_write(TIME, PULSE, copies, VDD, edge)
    assert write == pytest.approx(150.0)
    assert crossed == pytest.approx({node: (middle - 1.1) * 1e3 for node, middle in middles.items()})


def test_copy_that_never_crosses_fails():
    copies = {"qa": ramp(TIME, 1.2, False), "qb": ramp(TIME, 1.25, False), "qc": [VDD] * len(TIME)}
    with pytest.raises(LaunchError, match="qc"):
        launch.copy_write(TIME, PULSE, copies, VDD, "rise")


# RECORD

def edges(t_cq):
    return {edge: {"t_cq_ps": t_cq, "q_slew_ps": 140.0, "copy_write_ps": 110.0, "voter_ps": t_cq - 110.0,
                   "copies_ps": {"qa": 150.0, "qb": 105.0, "qc": 110.0}} for edge in ("rise", "fall")}


def record_file(tmp_path):
    sources = {}
    for name in launch.SOURCES:
        sources[name] = tmp_path / name
        sources[name].write_text(f"* {name}\n")
    nets = {"stages": 42, "largest_ff": 8.47, "largest_stage": "bit12", "median_ff": 4.79, "least_ff": 3.95,
            "least_stage": "bit18", "cell_q_ff": 0.71, "cell_d_ff": 2.90, "routing_ff": 4.86}
    split = {corner: {load: edges(300.0) for load in launch.LOADS} for corner in (SLOW, TYPICAL)}
    voter = {name: {"split": {load: edges(280.0) for load in launch.VOTER_LOADS},
                    "least_write_ps": {"0": 140.0, "1": 165.0}} for name in launch.SCALES}
    lines = {corner: {"rise_ps": 89.0, "fall_ps": 70.0, "width_ps": 270.0} for corner in (SLOW, TYPICAL)}
    return launch.write_record(tmp_path / "record.json", "python -m nipla.study.launch --record x", COMMIT, [],
                               sources, nets, split, voter, 120.0, lines)


def test_record_reads_back(tmp_path):
    record = launch.read_record(record_file(tmp_path))
    assert record["corners"] == [SLOW, TYPICAL]
    assert record["voter"]["2"]["least_write_ps"]["1"] == 165.0
    assert len(record["netlists"]["tmr_chain32.spice"]["sha256"]) == 64


def garble(record, change):
    if change == "no q_nets":
        del record["q_nets"]
    elif change == "text figure":
        record["split"][SLOW]["one_d"]["fall"]["t_cq_ps"] = "338"
    elif change == "true figure":
        record["q_nets"]["routing_ff"] = True
    elif change == "no corner":
        del record["split"][TYPICAL]
    elif change == "no slow corner":
        record["corners"].remove(SLOW)
        del record["split"][SLOW]
    elif change == "no variant":
        del record["voter"]["1.5"]
    elif change == "no load":
        del record["voter"]["2"]["split"]["one_d_routing"]
    elif change == "no digest":
        del record["netlists"]["tplat_1.cdl"]
    elif change == "no shape":
        del record["shapes"][TYPICAL]
    elif change == "shape as text":
        record["shapes"][SLOW]["rise_ps"] = "89"
    return json.dumps(record)


@pytest.mark.parametrize("change", ["no q_nets", "text figure", "true figure", "no corner", "no slow corner",
                                    "no variant", "no load", "no digest", "no shape", "shape as text",
                                    "unreadable"])
def test_garbled_record_fails(tmp_path, change):
    path = record_file(tmp_path)
    path.write_text("{" if change == "unreadable" else garble(json.loads(path.read_text()), change))
    with pytest.raises(LaunchError):
        launch.read_record(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(LaunchError):
        launch.read_record(tmp_path / "record.json")


def test_shapes_need_a_pulse_budget_record(tmp_path):
    with pytest.raises(BudgetError):
        launch.shapes(tmp_path / "pulse_budget.json")

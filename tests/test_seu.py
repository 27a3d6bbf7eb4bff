import sys
from pathlib import Path

import pytest

from nipla import spice
from nipla.study import critical_charge

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import seu  # noqa: E402

VDD = 1.2

# Invented extraction of a cut-down tplat_1, for the netlist reader only
SMALL = """* small cell
.subckt tplat_1 D P Q VDD VSS
X0 store_ba qa VSS VSS sg13_lv_nmos ad=0.1p w=0.3u l=0.13u
X1 store_ba qa VDD VDD sg13_lv_pmos w=0.42u
+ l=0.13u
X2 qa P D VSS sg13_lv_nmos w=0.6u l=0.13u
X3 Q qa vote_n1 VSS sg13_lv_nmos w=0.5u l=0.13u
X4 qb qa VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X5 qc qa VSS VSS sg13_lv_nmos w=0.5u l=0.13u
Cw0 D P 1e-16
Cw1 vote_n1 VSS 2e-16
.ends
"""


def write(tmp_path, text, name="cell.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def standin(tmp_path):
    """The schematic with the kit's MOSFETs as subcircuit calls, standing in for an extraction."""
    return write(tmp_path, spice.subcircuit(ROOT / "cells" / "tplat_1.cdl"), "tplat_1.spice")


# INJECTED CHARGE

@pytest.mark.parametrize("charge", [50e-15, 2e-15])
@pytest.mark.parametrize("sign", [1, -1])
def test_injected_charge_matches(tmp_path, charge, sign):
    deck = f"""* charge of one strike into a 0 V source
{seu.strike_source("hit", "node", charge, sign)}
Vsense node 0 0
.control
tran {seu.STEP:.4g} {seu.END:.4g} 0 {seu.STEP:.4g}
meas tran charge integ i(Vsense) from=0 to={seu.END:.4g}
.endc
.end
"""
    found = spice.run(deck, tmp_path, ["charge"])
    assert found["charge"] == pytest.approx(sign * charge, rel=0.02)


def test_amplitude_is_charge_over_45_ps():
    assert seu.amplitude(50e-15) == pytest.approx(50e-15 / 45e-12)


# DIRECTION AND SETTLING

def test_direction_pushes_a_low_node_up_and_pulls_a_high_node_down():
    assert seu.direction(0.0, VDD) == 1
    assert seu.direction(VDD, VDD) == -1
    assert seu.strike_source("x", "qa", 50e-15, 1).startswith("Ix 0 qa ")
    assert seu.strike_source("x", "qa", 50e-15, -1).startswith("Ix qa 0 ")


@pytest.mark.parametrize("bit, level, expected", [
    (0, 0.1 * VDD - 1e-3, True),
    (0, 0.1 * VDD + 1e-3, False),
    (1, 0.9 * VDD + 1e-3, True),
    (1, 0.9 * VDD - 1e-3, False),
])
def test_settle_threshold(bit, level, expected):
    assert seu.settled(level, bit, VDD) is expected


def test_judge_reads_each_strike_on_either_side_of_the_threshold():
    plan = [("qa", 50e-15, -1), ("pulse_bb", 50e-15, -1), ("vote_n1", 50e-15, 1), ("Q", 50e-15, 1)]
    found = {
        "q0": 0.9 * VDD + 1e-3, "s0": 0.1 * VDD + 1e-3,
        "q1": 0.9 * VDD - 1e-3, "s1": 0.1 * VDD - 1e-3,
        "q2": VDD, "q3": VDD,
    }
    results = seu.judge(found, plan, 1, VDD)
    assert [results[net]["q_wrong"] for net in ("qa", "pulse_bb", "vote_n1", "Q")] == [False, True, False, False]
    assert [results[net]["flipped"] for net in ("qa", "pulse_bb", "vote_n1", "Q")] == [True, False, False, False]


def test_tally_counts_both_bits():
    results = {
        0: {"qa": {"q_wrong": False, "flipped": True}, "Q": {"q_wrong": True, "flipped": False}},
        1: {"qa": {"q_wrong": False, "flipped": False}},
    }
    assert seu.tally(results) == (1, 1, 3)


# NETLIST

def test_nets_of_an_extraction(tmp_path):
    ports, nets, body = seu.read_cell(write(tmp_path, SMALL))
    assert ports == ["D", "P", "Q", "VDD", "VSS"]
    assert len(body) == 8
    assert seu.strike_nodes(ports, nets) == ["Q", "qa", "qb", "qc", "store_ba", "vote_n1"]


def test_copy_of_each_net():
    assert [seu.copy_of(net) for net in ("qa", "pulse_bb", "keep_nc", "store_ba", "Q", "vote_p2")] == \
        ["a", "b", "c", "a", None, None]
    with pytest.raises(seu.BenchError):
        seu.copy_of("net7")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(seu.BenchError):
        seu.read_cell(tmp_path / "none.spice")


def test_netlist_without_the_cell_fails(tmp_path):
    with pytest.raises(seu.BenchError):
        seu.read_cell(write(tmp_path, SMALL.replace("tplat_1", "pl_lat_1")))


def test_cell_without_ends_fails(tmp_path):
    with pytest.raises(seu.BenchError):
        seu.read_cell(write(tmp_path, SMALL.replace(".ends\n", "")))


@pytest.mark.parametrize("line", ["L1 qa VSS 1n", "X9 qa", ".param w=1"])
def test_unread_line_fails(tmp_path, line):
    with pytest.raises(seu.BenchError):
        seu.read_cell(write(tmp_path, SMALL.replace(".ends", f"{line}\n.ends")))


def test_empty_node_list_fails(tmp_path):
    text = ".subckt tplat_1 D P Q VDD VSS\nX0 D P VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n"
    ports, nets, _ = seu.read_cell(write(tmp_path, text))
    with pytest.raises(seu.BenchError):
        seu.strike_nodes(ports, nets)


def test_port_that_reaches_no_device_fails(tmp_path):
    text = SMALL.replace("X2 qa P D VSS", "X2 qa P VSS VSS").replace("Cw0 D P", "Cw0 VSS P")
    ports, nets, _ = seu.read_cell(write(tmp_path, text))
    with pytest.raises(seu.BenchError):
        seu.strike_nodes(ports, nets)


def test_net_of_no_copy_fails(tmp_path):
    with pytest.raises(seu.BenchError):
        seu.prepare(write(tmp_path, SMALL.replace("vote_n1", "net7")))


def test_opened_cell_exposes_every_net(tmp_path):
    ports, nets, body = seu.read_cell(write(tmp_path, SMALL))
    opened, order = seu.open_cell(body, ports, nets)
    assert opened.splitlines()[0] == ".subckt tplat_1_open D P Q VDD VSS store_ba qa vote_n1 qb qc"
    assert order == ["D", "P", "Q", "VDD", "VSS", "store_ba", "qa", "vote_n1", "qb", "qc"]


# COMMAND

def environment(monkeypatch, tmp_path, netlist):
    header = write(tmp_path, ".lib cornerMOSlv.lib mos_tt\n.param vdd=1.2\n.temp 25\n", "header.spice")
    for key, value in {"VDD": "1.2", "HEADER": header,
                       "NETLIST": netlist, "DIR": tmp_path / "run"}.items():
        monkeypatch.setenv(f"SIGNOFF_{key}", str(value))


def fake_ngspice(monkeypatch, tmp_path, output, status=0):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text(f"#!/bin/sh\ncat <<'END'\n{output}\nEND\nexit {status}\n")
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{Path(sys.executable).parent}:/usr/bin:/bin")


def test_command_without_netlist_fails(monkeypatch, tmp_path):
    environment(monkeypatch, tmp_path, tmp_path / "none.spice")
    assert seu.main() == 1


def test_command_without_variables_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert seu.main() == 1


@pytest.mark.parametrize("output", ["v_q = 1.2x", "", "meas tran v_qa find v(n0_qa) at=9.9e-10 failed!"])
def test_command_with_garbled_ngspice_fails(monkeypatch, tmp_path, output):
    environment(monkeypatch, tmp_path, standin(tmp_path))
    fake_ngspice(monkeypatch, tmp_path, output)
    assert seu.main() == 1


def test_command_with_a_crashed_ngspice_fails(monkeypatch, tmp_path, capsys):
    environment(monkeypatch, tmp_path, standin(tmp_path))
    levels = "\n".join(f"v_{net.lower()} = 0.0" for net in seu.prepare(standin(tmp_path))[1])
    fake_ngspice(monkeypatch, tmp_path, levels, status=1)
    assert seu.main() == 1
    assert "ngspice exited with 1" in capsys.readouterr().err


# SIMULATION

def test_strike_on_one_copy_is_masked(tmp_path):
    netlist = standin(tmp_path)
    header = spice.header("typ_1p20V_25C")
    prepared = seu.prepare(netlist)
    before = seu.levels(header, netlist, prepared, 1, VDD, tmp_path / "levels")
    assert before["qa"] == pytest.approx(0, abs=0.05) and before["Q"] == pytest.approx(VDD, abs=0.05)
    results = seu.strikes(header, netlist, prepared, 1, VDD, {"qa": 50e-15, "vote_n1": 50e-15},
                          tmp_path / "strikes", before)
    assert results["qa"]["sign"] == 1 and results["qa"]["flipped"] and not results["qa"]["q_wrong"]
    assert not results["vote_n1"]["flipped"] and not results["vote_n1"]["q_wrong"]


# CRITICAL CHARGE SEARCH

def threshold_outcome(thresholds, calls):
    def outcome(charges):
        calls.append(dict(charges))
        return {net: thresholds[net] is not None and charge >= thresholds[net] for net, charge in charges.items()}
    return outcome


@pytest.mark.parametrize("thresholds", [
    {"qa": 37.3, "vote_n1": 120.0, "qb": None},
    {"qa": 120.0, "vote_n1": 37.3, "qb": None},
])
def test_search_brackets_each_net_within_the_resolution(thresholds):
    calls = []
    found = critical_charge.search(threshold_outcome(thresholds, calls), list(thresholds))
    for net, threshold in thresholds.items():
        if threshold is None:
            assert found[net] is None
        else:
            held, upset = found[net]
            assert held < threshold <= upset and upset - held <= 0.5
    assert calls[0] == {net: 200.0 for net in thresholds}
    assert len(calls) == 10


@pytest.mark.parametrize("threshold, expected", [(200.0, 200.0), (200.1, None)])
def test_search_at_the_upper_bound(threshold, expected):
    found = critical_charge.search(threshold_outcome({"qa": threshold}, []), ["qa"])
    assert (found["qa"] and found["qa"][1]) == expected


@pytest.mark.parametrize("bit, key, level, expected", [
    (1, "q_min", 0.6 - 1e-3, True), (1, "q_min", 0.6 + 1e-3, False),
    (0, "q_max", 0.6 + 1e-3, True), (0, "q_max", 0.6 - 1e-3, False),
])
def test_shared_node_upsets_when_q_crosses_half_of_vdd(bit, key, level, expected):
    result = {"flipped": False, "q_min": bit * VDD, "q_max": bit * VDD, key: level}
    assert critical_charge.upset(result, True, bit, VDD) is expected


def test_copy_node_upsets_when_its_copy_flips():
    assert critical_charge.upset({"flipped": True, "q_min": 0, "q_max": 0}, False, 0, VDD)
    assert not critical_charge.upset({"flipped": False, "q_min": 0, "q_max": VDD}, False, 0, VDD)


def test_study_without_netlist_fails(tmp_path):
    out = tmp_path / "record.json"
    assert critical_charge.main(["--netlist", str(tmp_path / "none.spice"), "--out", str(out),
                                 "--runs", str(tmp_path / "runs")]) == 1
    assert not out.exists()

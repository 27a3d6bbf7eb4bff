import re
import sys
from pathlib import Path

import pytest

from nipla import spice

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import copies  # noqa: E402
import seu  # noqa: E402

VDD = 1.08
KEEPER_B = ("XMNB4", "XMNB5", "XMPB4", "XMPB5")


def netlist(tmp_path, without=()):
    """The schematic as a stand-in extraction, less the named devices."""
    text = spice.subcircuit(ROOT / "cells" / "tplat_1.cdl")
    kept = [line for line in text.splitlines() if not line.startswith(tuple(f"{name} " for name in without))]
    path = tmp_path / "tplat_1.spice"
    path.write_text("\n".join(kept) + "\n")
    return path


def passing(bit):
    """Figures of a run in which every copy passes every step."""
    found = {}
    for index in range(3):
        found.update({f"first{index}": (1 - bit) * VDD, f"second{index}": bit * VDD,
                      f"recovered{index}": (1 - bit) * VDD, f"held{index}": (1 - bit) * VDD,
                      f"held_q{index}": bit * VDD})
    return found


# FORCING

@pytest.mark.parametrize("copy", list("abc"))
def test_other_copies_are_forced_apart(copy):
    levels = copies.forced(copy)
    assert copy not in levels and sorted(levels.values()) == [0, 1]


def test_deck_forces_disturbs_and_holds(tmp_path):
    ports, nets, body = seu.read_cell(netlist(tmp_path))
    opened, order = seu.open_cell(body, ports, nets)
    text, names = copies.copies_deck(".include header", "cells.spice", opened, ports, order, 0, VDD, False)
    assert "Vforce0b n0_qb 0 0" in text and "Vforce0c n0_qc 0 1.08" in text
    assert re.search(r"^Idisturb0 n0_qa 0 EXP\(0 4\.44444e-05 ", text, re.MULTILINE)
    assert "recovered2" in names and "held0" not in names
    text, names = copies.copies_deck(".include header", "cells.spice", opened, ports, order, 1, VDD, True)
    assert "Idisturb" not in text and "tran 1e-11 0.001 0 1e-05" in text
    assert names == ["held0", "held_q0", "held1", "held_q1", "held2", "held_q2"]


# JUDGEMENT

@pytest.mark.parametrize("bit", [0, 1])
def test_every_step_passes(bit):
    assert copies.judge(passing(bit), bit, VDD) == {"a": [], "b": [], "c": []}


@pytest.mark.parametrize("key, step", [
    ("first1", "write 0"), ("second1", "write 1"), ("recovered1", "recovery of 1"),
    ("held1", "hold of 1"), ("held_q1", "hold of 1"),
])
def test_a_step_just_past_the_limit_fails(key, step):
    found = passing(1)
    inside = found[key] + (0.1 * VDD - 1e-3) * (1 if found[key] < VDD / 2 else -1)
    outside = found[key] + (0.1 * VDD + 1e-3) * (1 if found[key] < VDD / 2 else -1)
    assert copies.judge({**found, key: inside}, 1, VDD)["b"] == []
    assert copies.judge({**found, key: outside}, 1, VDD) == {"a": [], "b": [step], "c": []}


def test_failed_counts_copies_once_over_both_bits():
    one = {"a": [], "b": ["hold of 0"], "c": []}
    other = {"a": ["write 1"], "b": ["hold of 1"], "c": []}
    assert copies.failed({0: ({}, one), 1: ({}, other)}) == 2
    assert copies.failed({0: ({}, other), 1: ({}, one)}) == 2
    assert copies.failed({0: ({}, {"a": [], "b": [], "c": []}), 1: ({}, one)}) == 1


# COMMAND

def environment(monkeypatch, tmp_path, path):
    header = tmp_path / "header.spice"
    header.write_text(".lib cornerMOSlv.lib mos_ss\n.param vdd=1.08\n.temp 125\n")
    for key, value in {"VDD": VDD, "HEADER": header, "NETLIST": path, "DIR": tmp_path / "run"}.items():
        monkeypatch.setenv(f"SIGNOFF_{key}", str(value))


def test_command_without_netlist_fails(monkeypatch, tmp_path):
    environment(monkeypatch, tmp_path, tmp_path / "none.spice")
    assert copies.main() == 1


def test_command_without_the_cell_fails(monkeypatch, tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(netlist(tmp_path).read_text().replace("tplat_1", "pl_lat_1"))
    environment(monkeypatch, tmp_path, path)
    assert copies.main() == 1


def test_command_with_garbled_ngspice_fails(monkeypatch, tmp_path):
    environment(monkeypatch, tmp_path, netlist(tmp_path))
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "ngspice").write_text("#!/bin/sh\necho 'first0 = 1.08 V'\n")
    (folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:/usr/bin:/bin")
    assert copies.main() == 1


# SIMULATION

def test_intact_cell_passes(monkeypatch, tmp_path, capsys):
    environment(monkeypatch, tmp_path, netlist(tmp_path))
    assert copies.main() == 0
    assert "failed = 0" in capsys.readouterr().out.splitlines()


def test_cut_keeper_in_copy_b_fails(monkeypatch, tmp_path, capsys):
    environment(monkeypatch, tmp_path, netlist(tmp_path, KEEPER_B))
    assert copies.main() == 0
    output = capsys.readouterr().out.splitlines()
    assert "failed = 1" in output
    assert [line.split(":")[0] for line in output if "missed" in line] == \
        ["copy b holding 0", "copy b holding 1"]

import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from nipla.char.liberty import write
from nipla.lef import read_pininfo
from nipla.verilog import MODELS, VerilogError, main, write_models

CASES = Path(__file__).parent / "cases" / "char"
COMMITTED = Path(__file__).parent.parent / "verilog"
SCHEMATICS = Path(__file__).parent.parent / "cells"
LIBRARY = "nipla_typ_1p20V_25C.lib"


def records():
    return {path.stem: json.loads(path.read_text()) for path in sorted(CASES.glob("*.json"))}


def library(folder, cases=None):
    return write(list((cases or records()).values()), Path(folder) / LIBRARY)


def models(folder, cases=None, cells=None):
    cells = cells or tuple(sorted(cases or records()))
    paths = write_models(library(folder, cases), Path(folder) / "verilog", cells)
    return {path.stem: path.read_text() for path in paths}


def specify(text):
    return re.search(r"specify\n(.*)  endspecify", text, re.S).group(1)


# GRID POINT

@pytest.mark.parametrize("double, single", [("pl_lat_2", "pl_lat_1"), ("maj3_2", "maj3_1")])
def test_double_drive_takes_the_model_of_its_single(tmp_path, double, single):
    cases = records()
    cases[double] = dict(cases[single], cell=double)
    found = models(tmp_path, cases)
    assert found[double].count(f"module {double}") == 1
    assert specify(found[double]) == specify(found[single])


def test_numbers_come_from_the_middle_point(tmp_path):
    text = models(tmp_path)["pl_lat_1"]
    assert specify(text) == (
        "    (D => Q) = (0.169, 0.1676);\n"
        "    (posedge P => (Q +: D)) = (0.1815, 0.1786);\n"
        "    $setuphold(negedge P, D, 0.0825, -0.023);\n"
        "    $width(posedge P, 0.095);\n")


@pytest.mark.parametrize("middle", [0.25, 0.35])
def test_delay_is_the_middle_entry(tmp_path, middle):
    cases = records()
    table = cases["pl_lat_1"]["timing"][0]["cell_rise"]
    for row in table:
        row[:] = [0.3] * len(row)
    table[2][2] = middle
    text = models(tmp_path, cases, ["pl_lat_1"])["pl_lat_1"]
    assert f"(posedge P => (Q +: D)) = ({middle}, 0.1786);" in text


@pytest.mark.parametrize("middle", [0.02, 0.2])
def test_width_is_the_middle_entry(tmp_path, middle):
    cases = records()
    cases["pl_lat_1"]["constraints"][2]["rise_constraint"] = [0.04, middle, 0.3]
    text = models(tmp_path, cases, ["pl_lat_1"])["pl_lat_1"]
    assert f"$width(posedge P, {middle});" in text


@pytest.mark.parametrize("swap", [False, True])
def test_setup_and_hold_take_the_larger_constraint(tmp_path, swap):
    # Setup has the larger rise constraint and hold the larger fall constraint, and swapping
    # the two tables must not change the result.
    cases = records()
    for check in cases["pl_lat_1"]["constraints"][:2]:
        if swap:
            check["rise_constraint"], check["fall_constraint"] = check["fall_constraint"], check["rise_constraint"]
    text = models(tmp_path, cases, ["pl_lat_1"])["pl_lat_1"]
    assert "$setuphold(negedge P, D, 0.0825, -0.023);" in text


def test_majority_takes_each_arc_from_its_own_pin(tmp_path):
    assert specify(models(tmp_path)["maj3_1"]) == (
        "    (A => X) = (0.1998, 0.2018);\n"
        "    (B => X) = (0.2008, 0.2028);\n"
        "    (C => X) = (0.1858, 0.1878);\n")


def test_triple_latch_has_its_own_numbers(tmp_path):
    assert specify(models(tmp_path)["tplat_1"]) == (
        "    (D => Q) = (0.254, 0.2526);\n"
        "    (posedge P => (Q +: D)) = (0.2665, 0.2636);\n"
        "    $setuphold(negedge P, D, 0.0885, -0.017);\n"
        "    $width(posedge P, 0.099);\n")


def test_pulse_width_is_fall_less_rise(tmp_path):
    text = models(tmp_path)["pl_pgen_1"]
    assert "  parameter real WIDTH = 0.168;\n" in text
    assert specify(text) == "    (posedge CLK => (P +: 1'b1)) = (0.162, 0.33);\n"


def test_phases_take_their_own_arcs(tmp_path):
    text = models(tmp_path)["pl_phgen4_1"]
    assert "    P1 <= #(0.41) 1'b1;\n    P1 <= #(0.59) 1'b0;\n" in text
    assert "    P4 <= #(1.49) 1'b1;\n    P4 <= #(1.67) 1'b0;\n" in text
    lines = specify(text).splitlines()
    assert lines[0] == "    (posedge CLK => (P1 +: 1'b1)) = (0.41, 0.59);"
    assert lines[3] == "    (posedge CLK => (P4 +: 1'b1)) = (1.49, 1.67);"


@pytest.mark.parametrize("phase", [2, 3, 4])
def test_phase_that_rises_before_the_one_ahead_falls_fails(tmp_path, phase):
    cases = records()
    arc = cases["pl_phgen4_1"]["timing"][phase - 1]
    ahead = cases["pl_phgen4_1"]["timing"][phase - 2]
    arc["cell_rise"] = [[value - 0.001 for value in row] for row in ahead["cell_fall"]]
    with pytest.raises(VerilogError, match=f"P{phase} rises"):
        models(tmp_path, cases, ["pl_phgen4_1"])


def test_pulse_that_does_not_fall_fails(tmp_path):
    cases = records()
    arc = cases["pl_pgen_1"]["timing"][0]
    arc["cell_fall"] = [[value - 0.17 for value in row] for row in arc["cell_rise"]]
    with pytest.raises(VerilogError, match="not later than rise"):
        models(tmp_path, cases, ["pl_pgen_1"])


# TEXT

def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def test_models_compile(tmp_path):
    for cell in models(tmp_path):
        run = subprocess.run([tool("iverilog"), "-o", "/dev/null", str(tmp_path / "verilog" / f"{cell}.v")],
                             capture_output=True, text=True, timeout=60)
        assert run.returncode == 0 and not run.stdout + run.stderr, run.stdout + run.stderr


@pytest.mark.parametrize("cell", ["pl_lat_1", "pl_pgen_1"])
def test_models_keep_the_cell_interface(tmp_path, cell):
    lines = models(tmp_path)[cell].splitlines()
    committed = (COMMITTED / f"{cell}.v").read_text().splitlines()
    assert lines[0] == committed[0]
    assert lines[1] == "// Generated by nipla.verilog from the typical Liberty (nipla_typ_1p20V_25C), do not edit."
    assert lines[2:4] == ["`timescale 1ns/1ps", "`celldefine"]
    ports = [line for line in committed if re.match(r"\s*(module|input|output)\b", line)]
    assert [line for line in lines if re.match(r"\s*(module|input|output)\b", line)] == ports
    assert lines[-2:] == ["endmodule", "`endcelldefine"]


@pytest.mark.parametrize("cell", ["maj3_1", "tplat_1", "pl_phgen4_1"])
def test_models_follow_the_schematic_ports(tmp_path, cell):
    ports = {name: direction for name, direction in read_pininfo(SCHEMATICS / f"{cell}.cdl", cell).items()
             if name not in ("VDD", "VSS")}
    lines = models(tmp_path)[cell].splitlines()
    assert lines[1] == "// Generated by nipla.verilog from the typical Liberty (nipla_typ_1p20V_25C), do not edit."
    assert f"module {cell} ({', '.join(ports)});" in lines
    for direction in ("input", "output"):
        names = [name for name, kind in ports.items() if kind == direction.upper()]
        assert f"  {direction} {', '.join(names)};" in lines
    assert lines[-2:] == ["endmodule", "`endcelldefine"]


# FAILURES

def drop_hold(cases):
    cases["pl_lat_1"]["constraints"].pop(1)


def drop_arc(cases):
    cases["pl_pgen_1"]["timing"].clear()
    cases["pl_pgen_1"]["pins"][1]["max_capacitance"] = 0.2


def drop_side_arc(cases):
    cases["maj3_1"]["timing"].pop(2)


@pytest.mark.parametrize("change, cells, message", [
    (lambda cases: None, ["pl_nor2_1"], "unknown cell pl_nor2_1"),
    (lambda cases: cases.pop("pl_pgen_1"), ["pl_pgen_1"], "0 cell groups named pl_pgen_1"),
    (drop_hold, ["pl_lat_1"], "arc P to D \\(hold_falling\\) is missing"),
    (drop_arc, ["pl_pgen_1"], "arc CLK to P \\(rising_edge\\) is missing"),
    (drop_side_arc, ["maj3_1"], "arc C to X \\(combinational\\) is missing"),
])
def test_missing_parts_fail(tmp_path, change, cells, message):
    cases = records()
    change(cases)
    with pytest.raises(VerilogError, match=message):
        models(tmp_path, cases, cells)
    assert not (tmp_path / "verilog").exists()


def test_slow_library_fails(tmp_path):
    cases = records()
    for record in cases.values():
        record.update(corner="slow_1p08V_125C", process="ss", vdd=1.08, temp=125)
    path = write(list(cases.values()), tmp_path / "nipla_slow_1p08V_125C.lib")
    with pytest.raises(VerilogError, match="not the typical one"):
        write_models(path, tmp_path / "verilog", ["pl_lat_1"])


def test_missing_library_fails(tmp_path, capsys):
    assert main(["--lib", str(tmp_path / LIBRARY), "--out", str(tmp_path / "verilog")]) == 1
    assert "no such Liberty file" in capsys.readouterr().err
    assert not (tmp_path / "verilog").exists()


@pytest.mark.parametrize("damage", [
    lambda text: text[: len(text) // 2],
    lambda text: text.replace('"0.0895, 0.0825, 0.04"', '"0.0895, 0.0825"'),
    lambda text: text.replace('"0.132, 0.1455, 0.1815, 0.2625, 0.3975"', '"0.132, 0.1455, x.18, 0.2625, 0.3975"'),
    lambda text: text.replace('index_1 ("0.01, 0.15, 1");', ""),
    lambda text: text.replace('"0.0895, 0.0825, 0.04"', '"0.0895, nan, 0.04"'),
])
def test_garbled_library_fails(tmp_path, capsys, damage):
    path = library(tmp_path)
    text = path.read_text()
    assert damage(text) != text
    path.write_text(damage(text))
    assert main(["--lib", str(path), "--out", str(tmp_path / "verilog")]) == 1
    assert capsys.readouterr().err.startswith(f"verilog: {path}")
    assert not (tmp_path / "verilog").exists()


def test_main_writes_every_model(tmp_path, capsys):
    cases = records()
    cases["pl_lat_2"] = dict(cases["pl_lat_1"], cell="pl_lat_2")
    cases["maj3_2"] = dict(cases["maj3_1"], cell="maj3_2")
    path = library(tmp_path, cases)
    assert main(["--lib", str(path), "--out", str(tmp_path / "verilog")]) == 0
    assert sorted(item.name for item in (tmp_path / "verilog").iterdir()) == \
        ["maj3_1.v", "maj3_2.v", "pl_lat_1.v", "pl_lat_2.v", "pl_pgen_1.v", "pl_phgen4_1.v", "tplat_1.v"]


def test_main_fails_on_a_cell_missing_from_the_liberty(tmp_path, capsys):
    path = library(tmp_path)
    assert main(["--lib", str(path), "--out", str(tmp_path / "verilog")]) == 1
    assert "0 cell groups named" in capsys.readouterr().err

import sys
from pathlib import Path

import pytest

from nipla import spice

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import cut  # noqa: E402
import pgen  # noqa: E402
from seu import BenchError  # noqa: E402

VDD = 1.2

# Invented flat extraction with "rc" pieces: instance lat is cut with the whole net line, and
# lat_2 only shares the start of its name.
SMALL = """* small extraction
.subckt top CLK D Q VDD VSS
X0 xgen_mid CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X1 line xgen_mid VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X2 xLAT_pb line__2 VSS__1 VSS sg13_lv_nmos w=0.42u
+ l=0.13u
X3 xlat_q__1 D__1 xlat_pb VSS sg13_lv_nmos w=0.6u l=0.13u
X4 Q xlat_q VDD VDD sg13_lv_pmos w=0.5u l=0.13u
X5 xother_n Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X6 xlat_2_n line__3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X7 net_1_2 xlat_pb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X8 xlat_q net_1_2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X9 xlat_2_m xlat_2_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
R0 line line__2 50
R1 line__2 line__3 25
R2 xlat_q xlat_q__1 10
R3 D D__1 5
R4 VSS VSS__1 2
R5 VDD__1 VDD 2
Rfloat0 net_9 0 1e15
C0 xlat_q xother_n 1e-15
C1 xlat_q D 2e-15
C2 line__3 xgen_mid 3e-15
C3 net_1_2 VSS 4e-15
C4 net_9 xlat_q 5e-17
C5 VDD__1 VSS 6e-15
C6 xother_n VSS 7e-15
.ends
"""
KNOWN = ["gen", "lat", "lat_2", "other"]

# Invented chain of two stages on two phases
TINY_CHAIN = """`timescale 1ns/1ps
module tiny (CLK, D, Q);
  input CLK;
  input D;
  output Q;

  wire tap1;
  wire phase1;
  wire phase2;
  wire bit1_q;

  sg13g2_buf_1 delay1_1 (.A(CLK), .X(tap1));
  pl_pgen_1 pgen1 (.CLK(CLK), .P(phase1));
  pl_pgen_1 pgen2 (.CLK(tap1), .P(phase2));
  tplat_1 bit1 (.D(D), .P(phase2), .Q(bit1_q));
  tplat_1 boundary1 (.D(bit1_q), .P(phase1), .Q(Q));
endmodule
"""


def write(tmp_path, text, name):
    path = tmp_path / name
    path.write_text(text)
    return path


def small(tmp_path):
    return cut.read(write(tmp_path, SMALL, "small.spice"), "top")[1]


def small_cut(tmp_path):
    return cut.cut(small(tmp_path), ["lat"], KNOWN, whole=["line"], rails=["vdd", "vss"],
                   outside=["clk", "d", "q", "vdd", "vss"])


def flat_latch(instance, data, phase, out):
    """tplat_1's schematic as flat extracted lines of one instance."""
    outer = {"d": data, "p": phase, "q": out, "vdd": "VDD", "vss": "VSS"}
    lines = []
    for line in (ROOT / "cells" / "tplat_1.cdl").read_text().splitlines():
        if line.startswith("M"):
            name, *nodes = line.split()[:5]
            nodes = [outer.get(node.lower(), f"x{instance}_{node}") for node in nodes]
            lines.append(" ".join([f"X{instance}{name}", *nodes, *line.split()[5:]]))
    return lines


def tiny_netlist(tmp_path, phase="phase2"):
    lines = [".subckt tmr_chain32 CLK D Q VDD VSS",
             "Xd0 xdelay1_1_n CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u",
             "Xd1 tap1 xdelay1_1_n VSS VSS sg13_lv_nmos w=0.42u l=0.13u",
             "Xg0 xpgen2_b tap1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u",
             f"Xg1 {phase} xpgen2_b VSS VSS sg13_lv_nmos w=4u l=0.13u",
             f"Xg2 {phase} xpgen2_b VDD VDD sg13_lv_pmos w=6u l=0.13u",
             *flat_latch("bit1", "D", phase, "bit1_q"),
             *flat_latch("boundary1", "bit1_q", "phase1", "Q"),
             f"C0 {phase} VSS 20e-15", ".ends"]
    return write(tmp_path, "\n".join(lines) + "\n", "tiny.spice")


def tiny_line(tmp_path):
    netlist, stages = pgen.read_chain(write(tmp_path, TINY_CHAIN, "tiny.v"))
    return netlist, pgen.phase_line(netlist, stages)


# CUT

def test_cut_keeps_inner_nets_and_whole_nets_with_their_pieces(tmp_path):
    done = small_cut(tmp_path)
    names = {element.name for element in done.elements}
    assert {"X1", "X2", "X3", "X4", "X6", "R0", "R1", "R2"} <= names
    assert not names & {"X0", "X5", "X9", "R3", "Rfloat0"}


def test_cut_gives_a_net_to_the_longest_instance_name():
    assert cut.owner("xlat_2_n__4", KNOWN) == "lat_2"
    assert cut.owner("XLAT_pb", KNOWN) == "lat"
    assert cut.owner("xlattice_n", KNOWN) is None


def test_cut_joins_the_pieces_of_a_port_net(tmp_path):
    done = small_cut(tmp_path)
    x3 = next(element for element in done.elements if element.name == "X3")
    assert x3.nodes == ("xlat_q__1", "d", "xlat_pb", "vss")
    assert done.ports == ["d", "q", "vdd", "vss", "xgen_mid", "xlat_2_n"]


def test_a_port_of_the_netlist_stays_a_port(tmp_path):
    assert "d" in small_cut(tmp_path).ports
    unmarked = cut.cut(small(tmp_path), ["lat"], KNOWN, whole=["line"], rails=["vdd", "vss"])
    assert "d" not in unmarked.ports


def test_cut_grounds_a_capacitor_to_a_dropped_net(tmp_path):
    done = small_cut(tmp_path)
    capacitors = {element.name: element.nodes for element in done.elements if element.kind == "c"}
    assert capacitors["C0"] == ("xlat_q", "0")
    assert capacitors["C4"] == ("0", "xlat_q")
    assert capacitors["C1"] == ("xlat_q", "d")
    assert capacitors["C2"] == ("line__3", "xgen_mid")
    assert "C6" not in capacitors
    assert done.grounded == 2


def test_cut_keeps_an_unnamed_net_that_only_kept_devices_reach(tmp_path):
    done = small_cut(tmp_path)
    capacitors = {element.name: element.nodes for element in done.elements if element.kind == "c"}
    assert capacitors["C3"] == ("net_1_2", "vss")
    assert "net_1_2" not in done.ports


def test_cut_keeps_the_rail_network(tmp_path):
    done = small_cut(tmp_path)
    kept = {element.name: element.nodes for element in done.elements}
    assert kept["R4"] == ("vss", "vss__1") and kept["R5"] == ("vdd__1", "vdd") and "C5" in kept


def test_cut_puts_named_elements_first(tmp_path):
    done = small_cut(tmp_path)
    lines = done.subckt("part", first=["X4", "X2"]).splitlines()
    assert lines[0].startswith(".subckt part ") and lines[1].startswith("X2 ") and lines[2].startswith("X4 ")


@pytest.mark.parametrize("line", ["L1 xlat_q 0 1n", "C9 xlat_q 0", "C9 xlat_q 0 1e-15 m=2", "R9 xlat_q 0 lots", "R9 xlat_q 0 1.5x",
                                  "X9 xlat_q D VSS VSS sg13_hv_nmos w=1u l=1u",
                                  "X9 xlat_q D VSS sg13_lv_nmos w=1u l=1u"])
def test_unparsed_element_fails(tmp_path, line):
    path = write(tmp_path, SMALL.replace(".ends", f"{line}\n.ends"), "bad.spice")
    with pytest.raises(BenchError):
        cut.read(path, "top")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="no such netlist"):
        cut.read(tmp_path / "absent.spice", "top")


def test_missing_instance_or_net_fails(tmp_path):
    with pytest.raises(BenchError, match="instance ghost"):
        cut.cut(small(tmp_path), ["lat", "ghost"], KNOWN)
    with pytest.raises(BenchError, match="net phase9"):
        cut.cut(small(tmp_path), ["lat"], KNOWN, whole=["phase9"])


# LINE AND FAR LATCH

def test_line_of_the_tiny_chain(tmp_path):
    _, line = tiny_line(tmp_path)
    assert (line.phase, line.net, line.generator, line.driver, line.source) == (2, "phase2", "pgen2", "delay1_1", "CLK")
    assert line.stages == ["bit1"] and line.data == {"bit1": "D"}


def test_line_on_the_clock_port(tmp_path):
    text = TINY_CHAIN.replace(".P(phase2), .Q(bit1_q)", ".P(phase1), .Q(bit1_q)")
    netlist, stages = pgen.read_chain(write(tmp_path, text, "tiny.v"))
    line = pgen.phase_line(netlist, stages)
    assert (line.phase, line.generator, line.driver, line.source) == (1, "pgen1", None, "CLK")
    assert line.stages == ["bit1", "boundary1"]


@pytest.mark.parametrize("phases, expected", [([4, 3, 3], 3), ([3, 4, 4], 4), ([1, 2], 2), ([2, 1], 2)])
def test_busiest_phase_and_its_tie(phases, expected):
    stages = [pgen.reader.ChainStage(f"s{index}", phase, "", "") for index, phase in enumerate(phases)]
    assert pgen.busiest_phase(stages) == expected


def test_parallel_resistors():
    found = pgen.resistances([("g", "a", 100), ("g", "a", 100), ("a", "b", 25)], {"g"}, {"a", "b"})
    assert found["a"] == pytest.approx(50) and found["b"] == pytest.approx(75)


@pytest.mark.parametrize("near, far", [(10, 30), (30, 10)])
def test_far_latch_by_resistance_in_both_orders(near, far):
    resistors = [("g", "n1", near), ("g", "n2", far), ("n1", "n1b", 1)]
    pieces = {"first": {"n1", "n1b"}, "second": {"n2"}}
    stage, node, ohms = pgen.far_latch(pieces, {"g"}, resistors, ["first", "second"])
    if near > far:
        assert (stage, node, ohms) == ("first", "n1b", pytest.approx(near + 1))
    else:
        assert (stage, node, ohms) == ("second", "n2", pytest.approx(far))


def test_far_latch_on_one_node_takes_the_last_stage():
    assert pgen.far_latch({"a": {"line"}, "b": {"line"}}, {"line"}, [], ["a", "b"]) == ("b", "line", 0.0)


def test_far_latch_without_a_path_fails():
    with pytest.raises(BenchError, match="no resistive path"):
        pgen.far_latch({"a": {"n1"}, "b": {"n2"}}, {"g"}, [("g", "n1", 5)], ["a", "b"])


def test_far_latch_of_a_stage_off_the_line_fails():
    with pytest.raises(BenchError, match="no phase-net node at b"):
        pgen.far_latch({"a": {"g"}, "b": set()}, {"g"}, [], ["a", "b"])


@pytest.mark.parametrize("text, expected", [("26.5", 26.5), ("1.5k", 1500), ("2meg", 2e6), ("3m", 3e-3),
                                            ("1e15", 1e15), ("2.5e-16", 2.5e-16)])
def test_spice_values(text, expected):
    assert cut.value(text) == pytest.approx(expected)


def test_garbled_value_fails():
    with pytest.raises(BenchError):
        cut.value("2.0e-1x")


def test_line_deck_puts_the_far_latch_first_as_in_its_write_search(tmp_path):
    netlist, line = tiny_line(tmp_path)
    outside, elements = cut.read(tiny_netlist(tmp_path), "tmr_chain32")
    known = list(netlist.instances)
    lined = cut.cut(elements, ["pgen2", "delay1_1", "bit1"], known, whole=["phase2", "tap1"], rails=pgen.RAILS,
                    exposed=["CLK", "D"], outside=outside)
    first = [element.name for element in lined.elements if element.name.startswith("Xbit1")]
    text = pgen.line_deck(".include header", lined, line, "phase2", VDD, first)
    alone = cut.cut(elements, ["bit1"], known, rails=pgen.RAILS, exposed=["D", "phase2"], outside=outside)
    devices = [element.name for element in alone.elements if element.kind == "x"]
    body = text.split(".subckt line", 1)[1].splitlines()[1:1 + len(devices)]
    assert [row.split()[0] for row in body] == devices


# WRITE SEARCH

def replay(threshold, bit, runs=pgen.RUNS, low=pgen.LOW, high=pgen.HIGH):
    """The runs of a bisection against a latch that writes from threshold ps on."""
    failing, passing, found = low, high, []
    for _ in range(runs):
        width = (failing + passing) / 2
        level = (1 - bit) * VDD if threshold is not None and width >= threshold else bit * VDD
        found.append((width, [level] * 3))
        if threshold is not None and width >= threshold:
            passing = width
        else:
            failing = width
    return found


@pytest.mark.parametrize("bit", [0, 1])
@pytest.mark.parametrize("threshold", [37.3, 177.0, 250.5])
def test_least_width_within_the_resolution(bit, threshold):
    least = pgen.least_width(replay(threshold, bit), bit, VDD)
    assert threshold <= least < threshold + 2


@pytest.mark.parametrize("bit", [0, 1])
def test_search_that_never_writes_fails(bit):
    with pytest.raises(BenchError, match="no width"):
        pgen.least_width(replay(None, bit), bit, VDD)


@pytest.mark.parametrize("bit", [0, 1])
def test_search_that_always_writes_fails(bit):
    with pytest.raises(BenchError, match="not bracketed"):
        pgen.least_width(replay(0, bit), bit, VDD)


def test_one_copy_just_past_the_window_is_no_write():
    just_past = [(128, [0.0, 0.0, 0.1 * VDD + 1e-6]), (192, [0.0] * 3)]
    assert pgen.least_width(just_past, 1, VDD) == 192
    at_the_limit = [(128, [0.0, 0.0, 0.1 * VDD]), (64, [VDD] * 3)]
    assert pgen.least_width(at_the_limit, 1, VDD) == 128


def test_search_off_the_bisection_fails():
    runs = replay(100, 0)
    runs[3] = (runs[3][0] + 4, runs[3][1])
    with pytest.raises(BenchError, match="not the midpoint"):
        pgen.least_width(runs, 0, VDD)


@pytest.mark.parametrize("least, expected", [({0: 178, 1: 174}, 125), ({0: 174, 1: 178}, 125)])
def test_margin_takes_the_larger_least_width(least, expected):
    assert pgen.margin(303, least) == expected


# COMMAND

def environment(monkeypatch, tmp_path, netlist):
    header = write(tmp_path, spice.header("typ_1p20V_25C"), "header.spice")
    for key, value in {"VDD": str(VDD), "HEADER": header, "NETLIST": netlist, "DIR": tmp_path / "run"}.items():
        monkeypatch.setenv(f"SIGNOFF_{key}", str(value))
    monkeypatch.setattr(pgen, "CHAIN", write(tmp_path, TINY_CHAIN, "tiny.v"))


def fake_ngspice(monkeypatch, tmp_path, line, write0, write1):
    """Canned output for the line deck and for each write search, told apart by their title."""
    folder = tmp_path / "bin"
    folder.mkdir()
    for name, text in {"line": line, "write0": write0, "write1": write1}.items():
        (folder / f"{name}.out").write_text(text)
    program = folder / "ngspice"
    program.write_text("#!/bin/sh\n"
                       f"if head -1 deck.sp | grep -q 'pulse for 0'; then cat {folder}/write0.out\n"
                       f"elif head -1 deck.sp | grep -q 'pulse for 1'; then cat {folder}/write1.out\n"
                       f"else cat {folder}/line.out; fi\n")
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:/usr/bin:/bin")


LINE_FIGURES = "width = 2.0e-10\ndelay = 3e-10\nrise = 6e-11\nfall = 5e-11\npeak = 1.2\nend = 0.0\n"


def write_figures(threshold, bit):
    return "\n".join(f"qa{number} = {levels[0]}\nqb{number} = {levels[1]}\nqc{number} = {levels[2]}\n"
                     f"width{number} = {width}" for number, (width, levels) in enumerate(replay(threshold, bit), 1))


def test_command_on_the_tiny_chain(monkeypatch, tmp_path, capsys):
    environment(monkeypatch, tmp_path, tiny_netlist(tmp_path))
    fake_ngspice(monkeypatch, tmp_path, LINE_FIGURES, write_figures(120, 0), write_figures(130, 1))
    assert pgen.main() == 0
    printed = capsys.readouterr().out
    for figure in ("width_ps = 200.0", "least0_ps = 120.0", "least1_ps = 130.0", "least_ps = 130.0",
                   "margin_ps = 70.0", "edge_ps = 100.0"):
        assert figure in printed


def test_command_whose_search_never_writes_fails(monkeypatch, tmp_path, capsys):
    environment(monkeypatch, tmp_path, tiny_netlist(tmp_path))
    fake_ngspice(monkeypatch, tmp_path, LINE_FIGURES, write_figures(None, 0), write_figures(130, 1))
    assert pgen.main() == 1
    assert "no width up to 256 ps wrote 0" in capsys.readouterr().err


def test_command_whose_search_always_writes_fails(monkeypatch, tmp_path, capsys):
    environment(monkeypatch, tmp_path, tiny_netlist(tmp_path))
    fake_ngspice(monkeypatch, tmp_path, LINE_FIGURES, write_figures(120, 0), write_figures(0, 1))
    assert pgen.main() == 1
    assert "not bracketed" in capsys.readouterr().err


def test_command_with_garbled_line_figures_fails(monkeypatch, tmp_path):
    environment(monkeypatch, tmp_path, tiny_netlist(tmp_path))
    fake_ngspice(monkeypatch, tmp_path, LINE_FIGURES.replace("2.0e-10", "2.0e-1x"),
                 write_figures(120, 0), write_figures(130, 1))
    assert pgen.main() == 1


def test_command_with_a_failed_measure_fails(monkeypatch, tmp_path):
    environment(monkeypatch, tmp_path, tiny_netlist(tmp_path))
    failed = LINE_FIGURES.replace("width = 2.0e-10", "meas tran width trig v(xline.phase2) val=0.6 rise=1 failed!")
    fake_ngspice(monkeypatch, tmp_path, failed, write_figures(120, 0), write_figures(130, 1))
    assert pgen.main() == 1


def test_command_with_a_runt_at_the_far_latch_fails(monkeypatch, tmp_path, capsys):
    environment(monkeypatch, tmp_path, tiny_netlist(tmp_path))
    fake_ngspice(monkeypatch, tmp_path, LINE_FIGURES.replace("peak = 1.2", "peak = 1.07"),
                 write_figures(120, 0), write_figures(130, 1))
    assert pgen.main() == 1
    assert "peaks at 1.070 V" in capsys.readouterr().err


def test_command_without_netlist_fails(monkeypatch, tmp_path, capsys):
    environment(monkeypatch, tmp_path, tmp_path / "absent.spice")
    assert pgen.main() == 1
    assert "no such netlist" in capsys.readouterr().err


def test_command_with_a_garbled_netlist_fails(monkeypatch, tmp_path):
    garbled = tiny_netlist(tmp_path).read_text().replace("C0 phase2 VSS 20e-15", "C0 phase2 VSS")
    environment(monkeypatch, tmp_path, write(tmp_path, garbled, "garbled.spice"))
    assert pgen.main() == 1


def test_command_without_the_phase_net_fails(monkeypatch, tmp_path, capsys):
    environment(monkeypatch, tmp_path, tiny_netlist(tmp_path, phase="phase7"))
    assert pgen.main() == 1
    assert "phase2" in capsys.readouterr().err


def test_command_without_variables_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert pgen.main() == 1


# SIMULATION

def test_write_search_on_the_schematic_latch(tmp_path):
    netlist, line = tiny_line(tmp_path)
    read = cut.read(tiny_netlist(tmp_path), "tmr_chain32")
    include = spice.header("typ_1p20V_25C")
    least = pgen.write_run(include, read, list(netlist.instances), line, "bit1", 0, VDD, 100, tmp_path)
    assert 40 <= least <= 200 and least % 2 == 0

import dataclasses
import functools
import os
import re
import subprocess
from pathlib import Path

import pytest

from nipla.chain import ChainError, assemble, build, netlist, plan, reader, timing
from nipla.chain.__main__ import main

ROOT = Path(__file__).resolve().parents[1]
KIT_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"
DEFAULT_PHASES = [4, 3, 2, 1] * 10 + [4, 3]


@functools.lru_cache(maxsize=None)
def corners():
    return {name: timing.corner(name) for name in timing.REPORT_CORNERS}


def design(**arguments):
    return build(corners=dict(corners()), **arguments)


def forward_design():
    """The default chain with its phase order reversed, as a race that the checks must see."""
    stages = [dataclasses.replace(stage, phase=5 - stage.phase) for stage in plan.stages(32, 4, 3)]
    return assemble("tmr_chain32", 32, 4, 3, 2.0, stages, dict(corners()))


def read_back(text):
    return [stage.phase for stage in reader.chain_order(reader.read_verilog(text))]


# PHASE ORDER

def test_default_phase_order_read_back_from_verilog():
    text = netlist.verilog(design())
    order = reader.chain_order(reader.read_verilog(text))
    phases = [stage.phase for stage in order]
    assert phases == DEFAULT_PHASES
    assert all(stage.phase == 1 for stage in order if stage.name.startswith("boundary"))
    assert reader.order_faults(phases) == []
    assert reader.latency(phases) == 32
    assert reader.group_sizes(phases) == [3] * 10 + [2]
    assert sum(not stage.name.startswith("boundary") for stage in order) == 32


def test_instance_count_of_the_default_block():
    cells = [instance.cell for instance in design().instances()]
    assert cells.count("tplat_1") == 42
    assert cells.count("pl_pgen_1") == 4
    assert len(cells) == 55


def test_forward_order_reads_back_as_a_fault():
    phases = read_back(netlist.verilog(forward_design()))
    assert phases == [1, 2, 3, 4] * 10 + [1, 2]
    assert reader.order_faults(phases)
    assert reader.latency(phases) == 11
    assert reader.group_sizes(phases) == [0] + [3] * 10 + [1]


@pytest.mark.parametrize("phases, faults", [
    ([4, 3, 2, 1, 4, 3, 2], 0),
    ([4, 3, 2, 1, 4], 0),
    ([3, 4, 2, 1, 4], 1),           # rising inside a group
    ([4, 3, 3, 1, 4], 1),           # equal phases inside a group
    ([4, 3, 2, 1, 1, 4], 1),        # a boundary stage with no group before it
    ([4, 3, 2, 1], 1),              # the chain ends in a boundary stage
])
def test_order_faults(phases, faults):
    assert len(reader.order_faults(phases)) == faults


@pytest.mark.parametrize("phases, cycles", [
    ([4, 3, 2, 1, 4, 3], 5),
    ([1, 2, 3, 4, 1, 2], 2),
    ([2, 2], 1),
    ([4], 1),
])
def test_latency(phases, cycles):
    assert reader.latency(phases) == cycles


# REFUSALS

def test_group_of_k_minus_1_is_accepted():
    assert design(group=3).group == 3


@pytest.mark.parametrize("phases, group", [(4, 4), (3, 3), (2, 2)])
def test_group_just_past_k_minus_1_is_refused(phases, group):
    with pytest.raises(ChainError, match=r"strictly falling.*at most k - 1"):
        design(phases=phases, group=group)


@pytest.mark.parametrize("arguments, message", [
    ({"bits": 0}, "at least one bit"),
    ({"phases": 1, "group": 1}, "at least two phases"),
    ({"group": 0}, "at least one plain stage"),
    ({"period_ns": 0.0}, "positive"),
    ({"period_ns": float("nan")}, "positive"),
    ({"name": "3chain"}, "identifier"),
    ({"bits": 2.5}, "whole number"),
])
def test_bad_values_are_refused(arguments, message):
    with pytest.raises(ChainError, match=message):
        design(**arguments)


def test_one_bit_is_accepted():
    assert read_back(netlist.verilog(design(bits=1))) == [4]


@pytest.mark.parametrize("argv", [
    ["--bits", "3x"],
    ["--phases", "4.5"],
    ["--period-ns", "two"],
    ["--group"],
    ["--colour", "red"],
])
def test_garbled_argument_is_refused(argv, tmp_path, capsys):
    with pytest.raises(SystemExit) as stopped:
        main(argv + ["--out", str(tmp_path)])
    assert stopped.value.code == 2
    assert "error" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("argv, message", [
    (["--group", "4"], "at most k - 1"),
    (["--bits", "0"], "at least one bit"),
    (["--phases", "1", "--group", "1"], "at least two phases"),
    (["--period-ns", "nan"], "positive"),
])
def test_command_refuses_with_a_message(argv, message, tmp_path, capsys):
    assert main(argv + ["--out", str(tmp_path)]) == 1
    assert message in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


def test_phase_line_just_past_the_measured_load_is_refused():
    assert design(bits=33).loads[4] == 11
    with pytest.raises(ChainError, match="12 tplat_1"):
        design(bits=34)


def test_period_too_short_for_the_delay_cells_is_refused():
    with pytest.raises(ChainError, match="within 10%"):
        design(period_ns=0.6)


# DELAY CHAIN

def flat(value):
    return ((0.001, 10.0), (0.0001, 10.0), ((value, value), (value, value)))


def fake_corner(delays, rise=0.3):
    cells = {cell: timing.Cell(cell, "A", "X", 0.0014, timing.Arc(flat(delay), flat(0.05)))
             for cell, delay in delays.items()}
    generator = timing.Cell("pl_pgen_1", "CLK", "P", 0.0019, timing.Arc(flat(rise), flat(0.08)))
    return timing.Corner(timing.SELECTION_CORNER, cells, generator, 0.0135, 0.25)


def fake_corners(delays):
    found = fake_corner(delays)
    return {name: dataclasses.replace(found, name=name) for name in timing.REPORT_CORNERS}


# Two phases make one step, so the offset of phase 2 is the one delay under test.
@pytest.mark.parametrize("delay, accepted", [(0.549, True), (0.551, False), (0.451, True), (0.449, False)])
def test_offset_limit_is_ten_percent_of_the_step(delay, accepted):
    fakes = fake_corners({cell: delay for cell in timing.DELAY_CELLS})
    if accepted:
        built = build(bits=2, phases=2, group=1, period_ns=1.0, corners=fakes)
        rises = built.rises[timing.SELECTION_CORNER]
        assert rises[1] - rises[0] == pytest.approx(delay)
    else:
        with pytest.raises(ChainError, match="within 10%"):
            build(bits=2, phases=2, group=1, period_ns=1.0, corners=fakes)


@pytest.mark.parametrize("swap", [False, True])
def test_the_nearer_delay_is_chosen(swap):
    near, far = (timing.DELAY_CELLS[0], timing.DELAY_CELLS[1])
    if swap:
        near, far = far, near
    delays = {cell: 5.0 for cell in timing.DELAY_CELLS}
    delays[near], delays[far] = 0.49, 0.53
    built = build(bits=2, phases=2, group=1, period_ns=1.0, corners=fake_corners(delays))
    assert built.steps == [(near,)]


def test_offsets_add_up_along_the_chain():
    # Each step aims at its own total from phase 1, so a short first step is made up later.
    delays = {cell: 5.0 for cell in timing.DELAY_CELLS}
    delays[timing.DELAY_CELLS[0]], delays[timing.DELAY_CELLS[1]] = 0.46, 0.54
    built = build(corners=fake_corners(delays))
    rises = built.rises[timing.SELECTION_CORNER]
    assert [round(rise - rises[0], 3) for rise in rises] == [0, 0.46, 1.0, 1.46]


def test_default_offsets_at_the_slow_corner():
    built = design()
    rises = built.rises[timing.SELECTION_CORNER]
    for phase in range(2, 5):
        assert abs(rises[phase - 1] - rises[0] - (phase - 1) * 0.5) <= 0.05
    assert built.delays[timing.SELECTION_CORNER] and all(
        cell.startswith(("sg13g2_dlygate4sd", "sg13g2_buf_")) for cells in built.steps for cell in cells)


def test_missing_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    with pytest.raises(ChainError, match="nokit"):
        timing.corner(timing.SELECTION_CORNER)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(ChainError, match="no such Liberty"):
        timing.corner(timing.SELECTION_CORNER, own=tmp_path / "nipla_slow.lib")


def test_garbled_liberty_fails(tmp_path):
    text = (ROOT / "lib" / "nipla_slow_1p08V_125C.lib").read_text()
    table = re.compile(r'values \([^"]*"[^"]*?(\d)')
    found = table.search(text, text.index("cell_rise", text.index("cell (pl_pgen_1)")))
    broken = tmp_path / "broken.lib"
    broken.write_text(text[:found.start(1)] + "x" + text[found.end(1):])
    with pytest.raises(ChainError, match="unreadable|not a number"):
        timing.corner(timing.SELECTION_CORNER, own=broken)


def test_liberty_without_the_generator_fails(tmp_path):
    own = ROOT / "lib" / "nipla_slow_1p08V_125C.lib"
    renamed = tmp_path / "renamed.lib"
    renamed.write_text(own.read_text().replace("cell (pl_pgen_1)", "cell (pl_pgen_9)"))
    with pytest.raises(ChainError, match="0 cell groups"):
        timing.corner(timing.SELECTION_CORNER, own=renamed)


# NETLISTS

SPICE_LINE = re.compile(r"X(\w+) (.*) (\w+)\Z")


def spice_instances(text, orders):
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            match = SPICE_LINE.match(line)
            assert match, line
            name, nets, cell = match.groups()
            pins = dict(zip(orders[cell], nets.split()))
            assert len(pins) == len(orders[cell]) == len(nets.split()), line
            assert pins.pop("VDD") == "VDD" and pins.pop("VSS") == "VSS", line
            found[name] = (cell, pins)
    return found


def test_spice_and_verilog_hold_the_same_instances_and_nets():
    built = design()
    from_verilog = reader.read_verilog(netlist.verilog(built)).instances
    orders = netlist.port_orders(cell for cell, _ in from_verilog.values())
    text = netlist.spice(built, orders)
    assert ".SUBCKT tmr_chain32 CLK D Q VDD VSS" in text
    assert spice_instances(text, orders) == from_verilog


def test_kit_port_order_comes_from_the_kit_netlist():
    orders = netlist.port_orders(["sg13g2_dlygate4sd1_1", "tplat_1", "pl_pgen_1"])
    assert orders == {"sg13g2_dlygate4sd1_1": ("X", "A", "VDD", "VSS"),
                      "tplat_1": ("D", "P", "Q", "VDD", "VSS"),
                      "pl_pgen_1": ("CLK", "P", "VDD", "VSS")}


def test_spice_with_a_wrong_port_list_fails():
    built = design()
    orders = netlist.port_orders(instance.cell for instance in built.instances())
    orders["tplat_1"] = ("D", "P", "Z", "VDD", "VSS")
    with pytest.raises(ChainError, match="tplat_1"):
        netlist.spice(built, orders)


def test_command_writes_three_generated_files(tmp_path):
    assert main(["--out", str(tmp_path)]) == 0
    for suffix, comment in (("v", "//"), ("spice", "*"), ("sdc", "#")):
        lines = (tmp_path / f"tmr_chain32.{suffix}").read_text().splitlines()
        assert lines[1] == (f"{comment} Generated by python -m nipla.chain --bits 32 --phases 4 --group 3 "
                            "--period-ns 2 --name tmr_chain32, do not edit.")


def test_verilog_ports_are_clk_d_and_q():
    parsed = reader.read_verilog(netlist.verilog(design()))
    assert parsed.name == "tmr_chain32"
    assert parsed.ports == ("CLK", "D", "Q")


# READER

def default_text():
    return netlist.verilog(design())


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("  tplat_1 bit5 ", "  tplat_1 bit5 garbled "), "unparsed"),
    (lambda text: text.replace("endmodule\n", ""), "no endmodule"),
    (lambda text: text.replace(".D(bit4_q)", ".D(delay1_1_x)"), "not the chain input"),
    (lambda text: text.replace(".D(bit4_q)", ".D(phase2)"), "not the chain input"),
    (lambda text: text.replace(".D(bit4_q)", ".D(nowhere)"), "not declared"),
    (lambda text: text.replace(".P(phase3), .Q(bit5_q)", ".P(tap1), .Q(bit5_q)"), "not driven"),
    (lambda text: text.replace(".CLK(tap2)", ".CLK(tap1)"), "share one tap"),
    (lambda text: text.replace(".Q(Q)", ".Q(bit32_q)").replace("wire bit31_q;", "wire bit31_q;\n  wire bit32_q;"),
     "ends at bit32_q"),
    (lambda text: text.replace("endmodule", "  wire loop_q;\n  tplat_1 loop (.D(loop_q), .P(phase2), .Q(loop_q));\n"
                                            "endmodule"), "off the chain"),
    (lambda text: text.replace("endmodule", "  wire branch_q;\n  tplat_1 branch (.D(bit4_q), .P(phase2), .Q(branch_q));\n"
                                            "endmodule"), "both take D from bit4_q"),
    (lambda text: "", "no module"),
])
def test_reader_refuses_a_broken_netlist(edit, message):
    with pytest.raises(ChainError, match=message):
        read_back(edit(default_text()))


# STA

def run_sta(tmp_path, design_to_time, corner, sdc_edit=None):
    """Worst min and max slack of the chain in OpenSTA; any error or warning fails."""
    written = netlist.write(design_to_time, tmp_path)
    sdc = tmp_path / f"{design_to_time.name}.sdc"
    if sdc_edit:
        sdc.write_text(sdc_edit(sdc.read_text()))
    kit = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / KIT_LIBERTY.format(corner=corner)
    script = tmp_path / "sta.tcl"
    script.write_text(
        f"read_liberty {kit}\n"
        f"read_liberty {ROOT / 'lib' / f'nipla_{corner}.lib'}\n"
        f"read_verilog {written[0]}\n"
        f"link_design {design_to_time.name}\n"
        f"read_sdc {sdc}\n"
        "report_worst_slack -min\n"
        "report_worst_slack -max\n")
    done = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True,
                          timeout=120)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    problems = [line for line in output.splitlines() if re.match(r"\s*(Error|Warning)\b", line)]
    if problems:
        raise AssertionError("\n".join(problems))
    slack = dict(re.findall(r"worst slack (min|max) (-?[0-9.]+)", output))
    if set(slack) != {"min", "max"}:
        raise AssertionError(f"no worst slack in:\n{output}")
    return float(slack["min"]), float(slack["max"])


@pytest.mark.parametrize("corner", ["typ_1p20V_25C", "slow_1p08V_125C"])
def test_sta_reads_the_sdc_and_meets_timing(tmp_path, corner):
    least_hold, least_setup = run_sta(tmp_path, design(), corner)
    assert least_hold >= 0
    assert least_setup >= 0


def test_sta_sees_the_forward_race(tmp_path):
    least_hold, _ = run_sta(tmp_path, forward_design(), "typ_1p20V_25C")
    assert least_hold < 0


def test_sta_reports_a_broken_sdc(tmp_path):
    with pytest.raises(AssertionError):
        run_sta(tmp_path, design(), "typ_1p20V_25C", lambda text: text.replace("pgen2/P", "pgen9/P"))


@pytest.mark.xfail(strict=True, reason="a last group of one stage puts Q on phase k, which at the slow corner "
                                       "settles about 100 ps after the next CLK edge")
def test_q_settles_before_the_next_edge_when_the_last_group_holds_one_stage(tmp_path):
    _, least_setup = run_sta(tmp_path, design(bits=31, name="chain31"), "slow_1p08V_125C")
    assert least_setup >= 0

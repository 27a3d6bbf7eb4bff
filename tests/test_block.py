import os
import re
import subprocess
from collections import Counter
from pathlib import Path

import pytest

from nipla.chain.plan import ChainError
from nipla.chain.reader import read_verilog

ROOT = Path(__file__).resolve().parents[1]
STA_REPORT = ROOT / "flow/scripts/sta_report.tcl"
KIT_LIBERTY = "{root}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{{corner}}.lib"
ROW_CELLS = {"pl_lat_1", "pl_pgen_1", "maj3_1", "tplat_1", "pl_lat_2", "maj3_2", "pl_phgen4_1"}

# Clock ports on which the flow may build a tree, for each block.
BLOCKS = {"tmr_chain32": (), "nipla_demo": ("CLKR",)}

# The kit has no tap cell, so spacers and clock tree buffers are the only cells the flow may add.
IGNORED_PREFIXES = ("sg13g2_fill_", "sg13g2_decap_")
TREE_BUFFERS = ("sg13g2_buf_",)
POWER_PINS = {"VDD", "VSS"}


class DefError(Exception):
    pass


# DEF READER

def section(tokens, name):
    """Statements of one DEF section, each a token list without its leading '-' and final ';'."""
    try:
        start = tokens.index(name)
    except ValueError:
        raise DefError(f"no {name} section") from None
    if tokens[start + 2] != ";":
        raise DefError(f"{name} header is not '{name} count ;'")
    try:
        count = int(tokens[start + 1])
    except ValueError:
        raise DefError(f"{name} count is not a number: {tokens[start + 1]}") from None
    statements = []
    current = None
    position = start + 3
    while True:
        if position >= len(tokens):
            raise DefError(f"{name} section has no END {name}")
        token = tokens[position]
        if token == "END" and current is None:
            if tokens[position + 1:position + 2] != [name]:
                raise DefError(f"{name} section ends with END {tokens[position + 1]}")
            break
        if current is None:
            if token != "-":
                raise DefError(f"{name}: statement starts with {token}, not '-'")
            current = []
        elif token == ";":
            statements.append(current)
            current = None
        else:
            current.append(token)
        position += 1
    if len(statements) != count:
        raise DefError(f"{name} declares {count} statements and holds {len(statements)}")
    return statements


def unescape(name):
    return name.replace("\\", "")


def read_def(text):
    """Ports, instances with their signal connections, and ignored instances of a routed DEF."""
    tokens = text.split()

    ports = set()
    for statement in section(tokens, "PINS"):
        if "SPECIAL" in statement or "POWER" in statement or "GROUND" in statement:
            continue
        ports.add(unescape(statement[0]))

    instances = {}
    ignored = {}
    for statement in section(tokens, "COMPONENTS"):
        if len(statement) < 2:
            raise DefError(f"COMPONENTS: no master in '- {' '.join(statement)}'")
        name, master = unescape(statement[0]), statement[1]
        if name in instances or name in ignored:
            raise DefError(f"COMPONENTS: {name} appears twice")
        if master.startswith(IGNORED_PREFIXES):
            ignored[name] = master
        else:
            instances[name] = (master, {})

    port_nets = {}
    for statement in section(tokens, "NETS"):
        net = unescape(statement[0])
        position = 1
        while position < len(statement) and statement[position] != "+":
            group = statement[position:position + 4]
            if len(group) != 4 or group[0] != "(" or group[3] != ")":
                raise DefError(f"net {net}: connection is not '( instance pin )': {' '.join(group)}")
            owner, pin = unescape(group[1]), unescape(group[2])
            position += 4
            if owner == "PIN":
                port_nets[pin] = net
            elif owner in ignored or pin in POWER_PINS:
                continue
            elif owner not in instances:
                raise DefError(f"net {net}: connects {owner}, which is not a component")
            elif pin in instances[owner][1]:
                raise DefError(f"{owner}.{pin} is on nets {instances[owner][1][pin]} and {net}")
            else:
                instances[owner][1][pin] = net
    return ports, port_nets, instances, ignored


# COMPARISON

def clock_tree(netlist, routed, port):
    """Nets and added buffers of the tree that the flow built on a clock port."""
    _, port_nets, instances, _ = routed
    if port not in port_nets:
        raise DefError(f"clock port {port} is on no net")
    nets = {port_nets[port]}
    buffers = {}
    grown = True
    while grown:
        grown = False
        for name, (master, pins) in instances.items():
            if name in netlist.instances or name in buffers or not master.startswith(TREE_BUFFERS):
                continue
            if pins.get("A") in nets:
                buffers[name] = master
                if "X" in pins:
                    nets.add(pins["X"])
                grown = True
    return nets, buffers


def differences(netlist, routed, tree_ports=()):
    """Every way the routed block's cells and connections differ from the compiler's netlist.
    A pin on a clock port in tree_ports may sit on any net of that port's tree."""
    ports, port_nets, instances, _ = routed
    found = []
    trees = {port: clock_tree(netlist, routed, port) for port in tree_ports}
    tree_buffers = {name for _, buffers in trees.values() for name in buffers}

    if set(netlist.ports) != ports:
        found.append(f"ports: netlist {sorted(netlist.ports)}, routed {sorted(ports)}")
    for port in netlist.ports:
        if port in port_nets and port_nets[port] != port:
            found.append(f"port {port} is on net {port_nets[port]}")

    for name in sorted(set(netlist.instances) - set(instances)):
        found.append(f"{name} ({netlist.instances[name][0]}) is missing from the routed block")
    for name in sorted(set(instances) - set(netlist.instances) - tree_buffers):
        found.append(f"{name} ({instances[name][0]}) was added by the flow")

    for name in sorted(set(netlist.instances) & set(instances)):
        cell, pins = netlist.instances[name]
        master, routed_pins = instances[name]
        if cell != master:
            found.append(f"{name} is {master}, not {cell}")
        wanted = {pin: net for pin, net in pins.items() if pin not in POWER_PINS}
        for pin in sorted(set(wanted) | set(routed_pins)):
            if wanted.get(pin) in trees and routed_pins.get(pin) in trees[wanted[pin]][0]:
                continue
            if wanted.get(pin) != routed_pins.get(pin):
                found.append(f"{name}.{pin} is on {routed_pins.get(pin)}, not {wanted.get(pin)}")
    return found


def additions(netlist, routed, tree_ports=()):
    """Cells that the comparison ignores, counted by master: spacers, and each port's clock tree."""
    counts = {"spacers": Counter(routed[3].values())}
    for port in tree_ports:
        counts[f"tree on {port}"] = Counter(clock_tree(netlist, routed, port)[1].values())
    return counts


# SYNTHETIC CASES

VERILOG = """\
module tmr_chain32 (CLK, D, Q);
  input CLK;
  input D;
  output Q;
  wire tap1;
  wire phase1;
  wire phase2;
  wire bit1_q;
  sg13g2_dlygate4sd1_1 delay1_1 (.A(CLK), .X(tap1));
  pl_pgen_1 pgen1 (.CLK(CLK), .P(phase1));
  pl_pgen_1 pgen2 (.CLK(tap1), .P(phase2));
  tplat_1 bit1 (.D(D), .P(phase2), .Q(bit1_q));
  tplat_1 bit2 (.D(bit1_q), .P(phase1), .Q(Q));
endmodule
"""

COMPONENTS = [
    "delay1_1 sg13g2_dlygate4sd1_1 + PLACED ( 0 0 ) N",
    "pgen1 pl_pgen_1 + PLACED ( 0 3780 ) N",
    "pgen2 pl_pgen_1 + PLACED ( 0 7560 ) N",
    "bit1 tplat_1 + PLACED ( 0 11340 ) N",
    "bit2 tplat_1 + PLACED ( 0 15120 ) N",
    "FILLER_0_0 sg13g2_fill_2 + SOURCE DIST + PLACED ( 4320 0 ) N",
]

NETS = [
    "CLK ( PIN CLK ) ( pgen1 CLK ) ( delay1_1 A ) + USE CLOCK + ROUTED Metal3 ( 480 65940 0 ) ( 24240 * )",
    "D ( PIN D ) ( bit1 D ) + USE SIGNAL",
    "Q ( PIN Q ) ( bit2 Q ) + USE SIGNAL",
    "tap1 ( delay1_1 X ) ( pgen2 CLK ) + USE CLOCK",
    "phase1 ( pgen1 P ) ( bit2 P ) + USE CLOCK",
    "phase2 ( pgen2 P ) ( bit1 P ) + USE CLOCK",
    "bit1_q ( bit1 Q ) ( bit2 D ) + USE SIGNAL",
]

PINS = [
    "CLK + NET CLK + DIRECTION INPUT + USE SIGNAL",
    "D + NET D + DIRECTION INPUT + USE SIGNAL",
    "Q + NET Q + DIRECTION OUTPUT + USE SIGNAL",
    "VDD + NET VDD + SPECIAL + DIRECTION INOUT + USE POWER",
]


def def_text(components=COMPONENTS, nets=NETS, pins=PINS):
    def block(name, statements):
        body = "".join(f"    - {statement} ;\n" for statement in statements)
        return f"{name} {len(statements)} ;\n{body}END {name}\n"
    return ("VERSION 5.8 ;\nDESIGN tmr_chain32 ;\n" + block("COMPONENTS", components)
            + block("PINS", pins) + "SPECIALNETS 1 ;\n    - VDD ( * VDD ) + USE POWER ;\n"
            + "END SPECIALNETS\n" + block("NETS", nets) + "END DESIGN\n")


def replace(statements, old, new):
    assert old in statements
    return [new if statement == old else statement for statement in statements]


def test_matching_block_has_no_difference():
    assert differences(read_verilog(VERILOG), read_def(def_text())) == []


def test_filler_is_ignored():
    _, _, instances, ignored = read_def(def_text())
    assert ignored == {"FILLER_0_0": "sg13g2_fill_2"}
    assert "FILLER_0_0" not in instances


def test_swapped_d_and_p_are_found():
    nets = replace(NETS, "D ( PIN D ) ( bit1 D ) + USE SIGNAL", "D ( PIN D ) ( bit1 P ) + USE SIGNAL")
    nets = replace(nets, "phase2 ( pgen2 P ) ( bit1 P ) + USE CLOCK", "phase2 ( pgen2 P ) ( bit1 D ) + USE CLOCK")
    found = differences(read_verilog(VERILOG), read_def(def_text(nets=nets)))
    assert found == ["bit1.D is on phase2, not D", "bit1.P is on D, not phase2"]


def test_removed_delay_cell_is_found():
    components = [statement for statement in COMPONENTS if not statement.startswith("delay1_1 ")]
    nets = replace(NETS, "CLK ( PIN CLK ) ( pgen1 CLK ) ( delay1_1 A ) + USE CLOCK + ROUTED Metal3 ( 480 65940 0 ) ( 24240 * )",
                   "CLK ( PIN CLK ) ( pgen1 CLK ) ( pgen2 CLK ) + USE CLOCK")
    nets = [statement for statement in nets if not statement.startswith("tap1 ")]
    found = differences(read_verilog(VERILOG), read_def(def_text(components, nets)))
    assert "delay1_1 (sg13g2_dlygate4sd1_1) is missing from the routed block" in found
    assert "pgen2.CLK is on CLK, not tap1" in found


def test_buffered_phase_net_is_found():
    components = COMPONENTS + ["cts_buf_1 sg13g2_buf_8 + PLACED ( 0 18900 ) N"]
    nets = replace(NETS, "phase1 ( pgen1 P ) ( bit2 P ) + USE CLOCK", "phase1 ( pgen1 P ) ( cts_buf_1 A ) + USE CLOCK")
    nets = nets + ["clknet_0_phase1 ( cts_buf_1 X ) ( bit2 P ) + USE CLOCK"]
    found = differences(read_verilog(VERILOG), read_def(def_text(components, nets)))
    assert "cts_buf_1 (sg13g2_buf_8) was added by the flow" in found
    assert "bit2.P is on clknet_0_phase1, not phase1" in found


def test_resized_cell_is_found():
    components = replace(COMPONENTS, "delay1_1 sg13g2_dlygate4sd1_1 + PLACED ( 0 0 ) N",
                         "delay1_1 sg13g2_dlygate4sd3_1 + PLACED ( 0 0 ) N")
    found = differences(read_verilog(VERILOG), read_def(def_text(components)))
    assert found == ["delay1_1 is sg13g2_dlygate4sd3_1, not sg13g2_dlygate4sd1_1"]


def test_buffered_port_is_found():
    components = COMPONENTS + ["input1 sg13g2_buf_1 + PLACED ( 0 18900 ) N"]
    nets = replace(NETS, "D ( PIN D ) ( bit1 D ) + USE SIGNAL", "D ( PIN D ) ( input1 A ) + USE SIGNAL")
    nets = nets + ["net1 ( input1 X ) ( bit1 D ) + USE SIGNAL"]
    found = differences(read_verilog(VERILOG), read_def(def_text(components, nets)))
    assert found == ["input1 (sg13g2_buf_1) was added by the flow", "bit1.D is on net1, not D"]


def test_missing_port_is_found():
    pins = [statement for statement in PINS if not statement.startswith("Q ")]
    found = differences(read_verilog(VERILOG), read_def(def_text(pins=pins)))
    assert found == ["ports: netlist ['CLK', 'D', 'Q'], routed ['CLK', 'D']"]


def test_missing_nets_section_fails():
    text = def_text().replace("NETS 7 ;", "").replace("END NETS\n", "")
    with pytest.raises(DefError, match="no NETS section"):
        read_def(text)


def test_wrong_statement_count_fails():
    with pytest.raises(DefError, match="declares 7 statements and holds 6"):
        read_def(def_text(nets=NETS[:-1]).replace("NETS 6 ;", "NETS 7 ;"))


def test_garbled_connection_fails():
    nets = replace(NETS, "D ( PIN D ) ( bit1 D ) + USE SIGNAL", "D ( PIN D ) ( bit1 D + USE SIGNAL")
    with pytest.raises(DefError, match="connection is not"):
        read_def(def_text(nets=nets))


def test_connection_to_unknown_component_fails():
    nets = replace(NETS, "D ( PIN D ) ( bit1 D ) + USE SIGNAL", "D ( PIN D ) ( bit9 D ) + USE SIGNAL")
    with pytest.raises(DefError, match="bit9, which is not a component"):
        read_def(def_text(nets=nets))


def test_unterminated_section_fails():
    with pytest.raises(DefError, match="NETS section ends with END DESIGN"):
        read_def(def_text().replace("END NETS\n", ""))


def test_truncated_file_fails():
    text = def_text()
    with pytest.raises(DefError, match="no END NETS"):
        read_def(text[:text.index("END NETS")])


def test_garbled_verilog_fails():
    with pytest.raises(ChainError):
        read_verilog(VERILOG.replace("  tplat_1 bit1 (.D(D), .P(phase2), .Q(bit1_q));\n",
                                     "  tplat_1 bit1 (.D(D), .P(phase2) .Q(bit1_q));\n"))


# CLOCK TREE

TREE_VERILOG = """\
module nipla_demo (CLKR, DR, QR);
  input CLKR;
  input DR;
  output QR;
  wire one;
  wire q1;
  sg13g2_tiehi tie (.L_HI(one));
  sg13g2_dfrbpq_1 ff1 (.CLK(CLKR), .D(DR), .RESET_B(one), .Q(q1));
  sg13g2_dfrbpq_1 ff2 (.CLK(CLKR), .D(q1), .RESET_B(one), .Q(QR));
endmodule
"""

TREE_COMPONENTS = [
    "tie sg13g2_tiehi + PLACED ( 0 0 ) N",
    "ff1 sg13g2_dfrbpq_1 + PLACED ( 0 3780 ) N",
    "ff2 sg13g2_dfrbpq_1 + PLACED ( 0 7560 ) N",
    "clkbuf_0_CLKR sg13g2_buf_4 + SOURCE TIMING + PLACED ( 0 11340 ) N",
    "clkbuf_1_0__f_CLKR sg13g2_buf_4 + SOURCE TIMING + PLACED ( 0 15120 ) N",
    "FILLER_0_1 sg13g2_fill_1 + SOURCE DIST + PLACED ( 4320 0 ) N",
]

TREE_NETS = [
    "CLKR ( PIN CLKR ) ( clkbuf_0_CLKR A ) + USE CLOCK",
    "clknet_0_CLKR ( clkbuf_0_CLKR X ) ( clkbuf_1_0__f_CLKR A ) + USE CLOCK",
    "clknet_1_0__leaf_CLKR ( clkbuf_1_0__f_CLKR X ) ( ff1 CLK ) ( ff2 CLK ) + USE CLOCK",
    "DR ( PIN DR ) ( ff1 D ) + USE SIGNAL",
    "QR ( PIN QR ) ( ff2 Q ) + USE SIGNAL",
    "q1 ( ff1 Q ) ( ff2 D ) + USE SIGNAL",
    "one ( tie L_HI ) ( ff1 RESET_B ) ( ff2 RESET_B ) + USE SIGNAL",
]

TREE_PINS = [
    "CLKR + NET CLKR + DIRECTION INPUT + USE CLOCK",
    "DR + NET DR + DIRECTION INPUT + USE SIGNAL",
    "QR + NET QR + DIRECTION OUTPUT + USE SIGNAL",
]


def tree_def(components=TREE_COMPONENTS, nets=TREE_NETS):
    return def_text(components, nets, TREE_PINS)


def test_clock_tree_on_a_tree_port_is_ignored_and_counted():
    netlist = read_verilog(TREE_VERILOG)
    routed = read_def(tree_def())
    assert differences(netlist, routed, ("CLKR",)) == []
    assert additions(netlist, routed, ("CLKR",)) == {
        "spacers": Counter({"sg13g2_fill_1": 1}), "tree on CLKR": Counter({"sg13g2_buf_4": 2})}


def test_clock_tree_off_the_tree_ports_is_found():
    found = differences(read_verilog(TREE_VERILOG), read_def(tree_def()))
    assert "clkbuf_0_CLKR (sg13g2_buf_4) was added by the flow" in found
    assert "ff1.CLK is on clknet_1_0__leaf_CLKR, not CLKR" in found


def test_sink_left_on_the_port_net_is_accepted():
    nets = replace(TREE_NETS, "clknet_1_0__leaf_CLKR ( clkbuf_1_0__f_CLKR X ) ( ff1 CLK ) ( ff2 CLK ) + USE CLOCK",
                   "clknet_1_0__leaf_CLKR ( clkbuf_1_0__f_CLKR X ) ( ff2 CLK ) + USE CLOCK")
    nets = replace(nets, "CLKR ( PIN CLKR ) ( clkbuf_0_CLKR A ) + USE CLOCK",
                   "CLKR ( PIN CLKR ) ( clkbuf_0_CLKR A ) ( ff1 CLK ) + USE CLOCK")
    assert differences(read_verilog(TREE_VERILOG), read_def(tree_def(nets=nets)), ("CLKR",)) == []


def test_tree_net_on_a_data_pin_is_found():
    nets = replace(TREE_NETS, "DR ( PIN DR ) ( ff1 D ) + USE SIGNAL", "DR ( PIN DR ) + USE SIGNAL")
    nets = replace(nets, "clknet_0_CLKR ( clkbuf_0_CLKR X ) ( clkbuf_1_0__f_CLKR A ) + USE CLOCK",
                   "clknet_0_CLKR ( clkbuf_0_CLKR X ) ( clkbuf_1_0__f_CLKR A ) ( ff1 D ) + USE CLOCK")
    found = differences(read_verilog(TREE_VERILOG), read_def(tree_def(nets=nets)), ("CLKR",))
    assert found == ["ff1.D is on clknet_0_CLKR, not DR"]


def test_buffer_off_the_tree_is_found():
    components = TREE_COMPONENTS + ["split1 sg13g2_buf_4 + PLACED ( 0 18900 ) N"]
    nets = replace(TREE_NETS, "one ( tie L_HI ) ( ff1 RESET_B ) ( ff2 RESET_B ) + USE SIGNAL",
                   "one ( tie L_HI ) ( ff1 RESET_B ) ( split1 A ) + USE SIGNAL")
    nets = nets + ["one_split ( split1 X ) ( ff2 RESET_B ) + USE SIGNAL"]
    found = differences(read_verilog(TREE_VERILOG), read_def(tree_def(components, nets)), ("CLKR",))
    assert found == ["split1 (sg13g2_buf_4) was added by the flow", "ff2.RESET_B is on one_split, not one"]


def test_inverter_on_the_tree_is_found():
    components = replace(TREE_COMPONENTS, "clkbuf_1_0__f_CLKR sg13g2_buf_4 + SOURCE TIMING + PLACED ( 0 15120 ) N",
                         "clkbuf_1_0__f_CLKR sg13g2_inv_4 + SOURCE TIMING + PLACED ( 0 15120 ) N")
    found = differences(read_verilog(TREE_VERILOG), read_def(tree_def(components)), ("CLKR",))
    assert "clkbuf_1_0__f_CLKR (sg13g2_inv_4) was added by the flow" in found
    assert "ff1.CLK is on clknet_1_0__leaf_CLKR, not CLKR" in found


def test_tree_port_without_a_net_fails():
    nets = [statement for statement in TREE_NETS if not statement.startswith("CLKR ")]
    with pytest.raises(DefError, match="clock port CLKR is on no net"):
        differences(read_verilog(TREE_VERILOG), read_def(tree_def(nets=nets)), ("CLKR",))


# ROUTED BLOCKS

@pytest.mark.parametrize("design", BLOCKS)
def test_routed_block_keeps_the_compiler_netlist(design):
    routed_def = ROOT / f"build/block/{design}/6_final.def"
    if not routed_def.exists():
        if os.environ.get("NIPLA_BLOCK_REQUIRED"):
            pytest.fail(f"{routed_def} does not exist")
        pytest.skip(f"{routed_def} does not exist; run make block")
    netlist = read_verilog((ROOT / f"build/chain/{design}.v").read_text())
    routed = read_def(routed_def.read_text())
    assert differences(netlist, routed, BLOCKS[design]) == []
    for group, counts in additions(netlist, routed, BLOCKS[design]).items():
        listed = ", ".join(f"{count} {master}" for master, count in sorted(counts.items())) or "none"
        print(f"{design}: {group}: {listed}")
    wanted = {"tplat_1", "pl_pgen_1"} if design == "tmr_chain32" else ROW_CELLS
    assert {cell for cell, _ in netlist.instances.values()} >= wanted


# OPENSTA REPORT

PAIR_VERILOG = """\
module pair (CLKA, CLKB, D);
  input CLKA;
  input CLKB;
  input D;
  wire one;
  wire a1;
  wire a2;
  wire a3;
  wire b1;
  wire qa;
  wire qb;
  sg13g2_tiehi tie (.L_HI(one));
  sg13g2_buf_1 long1 (.A(D), .X(a1));
  sg13g2_buf_1 long2 (.A(a1), .X(a2));
  sg13g2_buf_1 long3 (.A(a2), .X(a3));
  sg13g2_dfrbpq_1 long_ff (.CLK(LONG_CLOCK), .D(a3), .RESET_B(one), .Q(qa));
  sg13g2_buf_1 short1 (.A(D), .X(b1));
  sg13g2_dfrbpq_1 short_ff (.CLK(SHORT_CLOCK), .D(b1), .RESET_B(one), .Q(qb));
endmodule
"""

PAIR_SDC = """\
create_clock -name CLKA -period 2 [get_ports CLKA]
create_clock -name CLKB -period 2 [get_ports CLKB]
set_input_delay 1.2 -clock CLKA [get_ports D]
set_input_delay 1.2 -clock CLKB -add_delay [get_ports D]
set_clock_groups -asynchronous -group CLKA -group CLKB
"""

CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
ROW = re.compile(r"(\S+)\s+(-?[0-9.]+)\s+(\S+)\s+(\S+)\s+(-?[0-9.]+)\s+(\S+)\s+(\S+)")


def run_report(tmp_path, long_clock="CLKA", sdc=PAIR_SDC, verilog=None, spef="none", kit="ihp-sg13g2"):
    """The report of sta_report.tcl on a two-register block, with the return code and output."""
    short_clock = {"CLKA": "CLKB", "CLKB": "CLKA"}[long_clock]
    netlist = tmp_path / "pair.v"
    netlist.write_text(verilog or PAIR_VERILOG.replace("LONG_CLOCK", long_clock).replace("SHORT_CLOCK", short_clock))
    (tmp_path / "pair.sdc").write_text(sdc)
    report = tmp_path / "sta.txt"
    liberty = KIT_LIBERTY.format(root=os.environ.get("PDK_ROOT", "/nonexistent")).replace("ihp-sg13g2", kit)
    environment = dict(os.environ, NIPLA_STA_DESIGN="pair", NIPLA_STA_VERILOG=str(netlist),
                       NIPLA_STA_SDC=str(tmp_path / "pair.sdc"), NIPLA_STA_SPEF=spef,
                       NIPLA_STA_CORNERS=" ".join(CORNERS), NIPLA_STA_LIBERTY=liberty,
                       NIPLA_STA_REPORT=str(report))
    environment.pop("NIPLA_STA_CORNER", None)
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(STA_REPORT)], env=environment,
                          capture_output=True, text=True, timeout=120)
    text = report.read_text() if report.exists() else None
    return done.returncode, done.stdout + done.stderr, text


def slack_rows(text):
    rows = {}
    for line in text.splitlines():
        match = ROW.fullmatch(line)
        if match and match.group(1) in CORNERS:
            corner, setup, setup_end, setup_clock, hold, hold_end, hold_clock = match.groups()
            rows[corner] = (float(setup), setup_end, setup_clock, float(hold), hold_end, hold_clock)
    return rows


@pytest.mark.parametrize("long_clock", ["CLKA", "CLKB"])
def test_report_names_the_worst_path_of_each_check(tmp_path, long_clock):
    code, output, text = run_report(tmp_path, long_clock)
    assert code == 0, output
    short_clock = {"CLKA": "CLKB", "CLKB": "CLKA"}[long_clock]
    rows = slack_rows(text)
    assert set(rows) == set(CORNERS)
    for setup, setup_end, setup_clock, hold, hold_end, hold_clock in rows.values():
        assert (setup_end, setup_clock) == ("long_ff/D", long_clock)
        assert (hold_end, hold_clock) == ("short_ff/D", short_clock)
    assert rows["slow_1p08V_125C"][0] < rows["typ_1p20V_25C"][0]
    assert "Parasitics:  none" in text
    assert text.count("Warnings at ") == 2 and "Warning " not in text


def test_report_lists_every_warning(tmp_path):
    code, output, text = run_report(tmp_path, sdc=PAIR_SDC + "set_input_transition 0.05 [get_ports NOPE]\n")
    assert code == 0, output
    for corner in CORNERS:
        assert f"Warnings at {corner}: 1\n  Warning 366: " in text
    assert text.count("port 'NOPE' not found") == 2


def test_missing_spef_fails(tmp_path):
    code, output, text = run_report(tmp_path, spef=str(tmp_path / "pair.spef"))
    assert code != 0 and text is None
    assert "SPEF" in output and "does not exist" in output


def test_missing_liberty_fails(tmp_path):
    code, output, text = run_report(tmp_path, kit="nokit")
    assert code != 0 and text is None
    assert "Liberty" in output and "nokit" in output


def test_garbled_netlist_fails(tmp_path):
    code, output, text = run_report(tmp_path, verilog=PAIR_VERILOG.replace(".Q(qb));", ".Q(qb)"))
    assert code != 0 and text is None
    assert "syntax error" in output


def test_garbled_sdc_fails(tmp_path):
    code, output, text = run_report(tmp_path, sdc=PAIR_SDC.replace("-period 2 [get_ports CLKB]", "-period 2 [get_ports CLKB"))
    assert code != 0 and text is None
    assert "incomplete command" in output


def test_block_without_a_clock_fails(tmp_path):
    code, output, text = run_report(tmp_path, sdc="set_input_delay 0 [get_ports D]\n")
    assert code != 0 and text is None
    assert "no constrained setup path" in output


def test_unexpected_output_fails(tmp_path):
    code, output, text = run_report(tmp_path, sdc=PAIR_SDC + "puts {slack is fine}\n")
    assert code != 0 and text is None
    assert "line not understood" in output and "slack is fine" in output

import dataclasses
import functools
import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

from nipla.chain import assemble, build, netlist, plan, timing

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import chain as chain_bench  # noqa: E402

BUDGET = ROOT / "doc" / "pulse_budget.json"
LATCH_MODEL = ROOT / "verilog" / "tplat_1.v"
CYCLES = 80
BITS = 32
SEED = 0x7FFF

# Kit delay cells are plain buffers in the kit Verilog, so the bench gives each instance its
# own delay, and the pulse generator its own CLK-to-P delay and pulse width.
PHASE_MODELS = """\
`timescale 1ns/1ps
{delay_modules}
module pl_pgen_1 (CLK, P);
  input CLK;
  output reg P;
  parameter real RISE = 0.3;
  parameter real WIDTH = 0.2;

  initial P = 1'b0;

  always @(posedge CLK) begin
    P <= #(RISE) 1'b1;
    P <= #(RISE + WIDTH) 1'b0;
  end
endmodule
"""

DELAY_MODULE = """\
module {cell} (X, A);
  input A;
  output X;
  parameter real DELAY = 0.1;

  assign #(DELAY) X = A;
endmodule
"""

BENCH = """\
`timescale 1ns/1ps
module bench;
  reg CLK = 1'b0;
  reg D = 1'b0;
  reg [14:0] prbs = 15'h{seed:04x};
  wire Q;
  integer cycle = 0;

  {name} chain (.CLK(CLK), .D(D), .Q(Q));
{defparams}
  // CLOCK
  always #({half:g}) CLK = ~CLK;

  // PRBS-15 SOURCE, x^15 + x^14 + 1, launched as from a flip-flop
  always @(posedge CLK) begin
    $display("cycle %0d sent %b q %b", cycle, prbs[14], Q);
    D <= #({launch:.4f}) prbs[14];
    prbs <= {{prbs[13:0], prbs[14] ^ prbs[13]}};
    cycle = cycle + 1;
    if (cycle == {cycles}) $finish;
  end

  // PHASE RISES
{probes}endmodule
"""

CYCLE_LINE = re.compile(r"cycle (\d+) sent ([01]) q ([01xz])\Z")
RISE_LINE = re.compile(r"rise phase(\d+) ([0-9.]+)\Z")
TIMING_CHECK_LINE = re.compile(r"\S*tplat_1\.v:\d+: warning: Timing checks are not supported\.\s*\Z")
FINISH_LINE = re.compile(r"\S*bench\.v:\d+: \$finish called at \d+ \(1ps\)\Z")


# DESIGNS

@functools.lru_cache(maxsize=None)
def corners():
    return {name: timing.corner(name) for name in timing.REPORT_CORNERS}


@functools.lru_cache(maxsize=None)
def chain_design(forward=False):
    """The default chain, or with forward=True the same chain with its phase order reversed."""
    if not forward:
        return build(corners=dict(corners()))
    stages = [dataclasses.replace(stage, phase=5 - stage.phase) for stage in plan.stages(BITS, 4, 3)]
    return assemble("tmr_chain32", BITS, 4, 3, 2.0, stages, dict(corners()))


def prbs15(count, seed=SEED):
    return chain_bench.prbs15(count, seed)


# BENCH

def defparams(design, corner, width):
    """Per-instance delays: each delay cell's own, and each generator's CLK-to-P rise."""
    lines = []
    delays = design.delays[corner]
    index = 0
    arrival = 0.0
    taps = [0.0]
    for number, cells in enumerate(design.steps, start=1):
        for position, _ in enumerate(cells, start=1):
            lines.append(f"  defparam chain.delay{number}_{position}.DELAY = {delays[index]:.4f};")
            arrival += delays[index]
            index += 1
        taps.append(arrival)
    for phase in range(1, design.phases + 1):
        rise = design.rises[corner][phase - 1] - taps[phase - 1]
        lines.append(f"  defparam chain.pgen{phase}.RISE = {rise:.4f};")
        lines.append(f"  defparam chain.pgen{phase}.WIDTH = {width:.4f};")
    return "\n".join(lines) + "\n"


def pulse_width(corner):
    return json.loads(BUDGET.read_text())["corners"][corner]["line"]["width_ps"] * 1e-3


def run_bench(folder, design, corner, specify=False):
    folder.mkdir(parents=True, exist_ok=True)
    chain = folder / "chain.v"
    chain.write_text(netlist.verilog(design))
    cells = sorted({cell for cells in design.steps for cell in cells})
    models = folder / "phase_models.v"
    models.write_text(PHASE_MODELS.format(
        delay_modules="\n".join(DELAY_MODULE.format(cell=cell) for cell in cells)))
    probes = "".join(f"  always @(posedge chain.phase{phase}) $display(\"rise phase{phase} %0.4f\", $realtime);\n"
                     for phase in range(1, design.phases + 1))
    bench = folder / "bench.v"
    bench.write_text(BENCH.format(
        seed=SEED, name=design.name, defparams=defparams(design, corner, pulse_width(corner)),
        half=design.period_ns / 2, launch=corners()[corner].launch, cycles=CYCLES, probes=probes))
    flags = ["-gspecify"] if specify else []
    compiled = subprocess.run(["iverilog", "-g2012", *flags, "-o", str(folder / "sim"),
                               str(bench), str(chain), str(models), str(LATCH_MODEL)],
                              capture_output=True, text=True, timeout=120)
    assert compiled.returncode == 0, compiled.stderr
    # Icarus drops $setuphold and $width with a warning, so the specify run checks delays only.
    warnings = [line for line in compiled.stderr.splitlines() if not TIMING_CHECK_LINE.match(line)]
    assert not warnings, compiled.stderr
    ran = subprocess.run(["vvp", "-n", str(folder / "sim")], capture_output=True, text=True, timeout=120)
    assert ran.returncode == 0, ran.stderr
    return parse(ran.stdout, design.phases)


def parse(output, phases):
    """Sent bits and sampled Q per cycle, and the phase rises; any other line fails."""
    sent, sampled, rises = [], [], {phase: [] for phase in range(1, phases + 1)}
    for line in output.splitlines():
        line = line.strip()
        if not line or FINISH_LINE.match(line):
            continue
        match = CYCLE_LINE.match(line)
        if match:
            if int(match.group(1)) != len(sent):
                raise AssertionError(f"cycle {match.group(1)} out of order")
            sent.append(int(match.group(2)))
            sampled.append(match.group(3))
            continue
        match = RISE_LINE.match(line)
        if match and int(match.group(1)) in rises:
            rises[int(match.group(1))].append(float(match.group(2)))
            continue
        raise AssertionError(f"unparsed bench line: {line}")
    if len(sent) != CYCLES:
        raise AssertionError(f"{len(sent)} cycles in the bench output, not {CYCLES}")
    return sent, sampled, rises


def errors_at(sent, sampled, latency):
    """Outputs that differ from the input exactly `latency` cycles earlier; X counts as wrong."""
    return sum(sampled[cycle] != str(sent[cycle - latency]) for cycle in range(latency, len(sent)))


# TESTS

CASES = [("slow_1p08V_125C", False), ("typ_1p20V_25C", False), ("typ_1p20V_25C", True)]
IDS = ["slow", "typ", "typ-specify"]


@pytest.mark.parametrize("corner, specify", CASES, ids=IDS)
def test_prbs_comes_out_exactly_32_cycles_later(tmp_path, corner, specify):
    sent, sampled, _ = run_bench(tmp_path, chain_design(), corner, specify)
    assert sent == prbs15(CYCLES)
    assert CYCLES - BITS == 48
    assert errors_at(sent, sampled, BITS) == 0


@pytest.mark.parametrize("corner, specify", CASES, ids=IDS)
def test_forward_phase_order_is_caught(tmp_path, corner, specify):
    # The race leaves a clean stream at a shorter latency, so only the compare at exactly 32
    # cycles sees it.
    sent, sampled, _ = run_bench(tmp_path, chain_design(forward=True), corner, specify)
    assert errors_at(sent, sampled, BITS) > 0
    assert errors_at(sent, sampled, 11) == 0


def test_phase_model_rises_on_the_offsets(tmp_path):
    design = chain_design()
    corner = timing.SELECTION_CORNER
    _, _, rises = run_bench(tmp_path, design, corner)
    step = design.period_ns / design.phases
    for phase in range(2, design.phases + 1):
        offset = rises[phase][5] - rises[1][5]
        assert offset == pytest.approx(design.rises[corner][phase - 1] - design.rises[corner][0], abs=2e-3)
        assert abs(offset - (phase - 1) * step) <= 0.1 * step


def test_one_bit_off_is_an_error():
    sent = prbs15(CYCLES)
    sampled = ["x"] * BITS + [str(bit) for bit in sent[:CYCLES - BITS]]
    assert errors_at(sent, sampled, BITS) == 0
    sampled[50] = "1" if sampled[50] == "0" else "0"
    assert errors_at(sent, sampled, BITS) == 1
    sampled[60] = "x"
    assert errors_at(sent, sampled, BITS) == 2


@pytest.mark.parametrize("output", [
    "cycle 0 sent 1 q x\n",
    "".join(f"cycle {n} sent 1 q x\n" for n in range(CYCLES)) + "garbled\n",
    "".join(f"cycle {n} sent 1 q x\n" for n in range(CYCLES) if n != 7),
])
def test_bench_output_that_is_short_or_garbled_fails(output):
    with pytest.raises(AssertionError):
        parse(output, 4)

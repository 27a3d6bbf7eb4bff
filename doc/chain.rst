Chain compiler
==============

``python -m nipla.chain`` writes a shift chain of ``tplat_1`` stages as
structural Verilog, as a SPICE netlist (the block's schematic) and as an SDC.
Its arguments are the chain length L in bits, the phase count k, the plain
stages N of a group and the clock period T. The project's block,
``tmr_chain32``, is L = 32, k = 4, N = 3 and T = 2 ns, which are also the
defaults. ``python -m nipla.chain.demo`` writes the demonstration block around
it.

Stages and phases
-----------------

A group holds N plain stages and a boundary stage. Within a group the phases
fire from the downstream end, so stage i of a group (1 is the upstream stage)
takes phase k - i + 1 and the boundary stage takes phase 1, which fires first.
A run of plain stages needs strictly falling phase numbers, so the compiler
refuses N > k - 1, as well as L < 1, k < 2 and N < 1.

The plain stages hold the L bits and the latency is exactly L cycles. The
boundary stages only carry a bit across the group edge within a cycle. For
``tmr_chain32`` there are ten full groups on phases 4, 3, 2 and 1 and a short
last group of two stages on phases 4 and 3, whose second stage drives Q. That
is 42 ``tplat_1`` (32 plain and 10 boundary), so a phase line carries 10 or 11
stages. The compiler refuses a chain that puts more than 11 stages on one
phase line, the load at which the pulse margin was measured (pulse width
note).

Every D is driven by a voter output (Q of the stage upstream) or by the chain
input, never by a storage node.

Phase generators
----------------

Until a four-phase controller exists, each phase comes from its own
``pl_pgen_1``. Phase 1 takes CLK directly and phase j takes CLK through kit
delay cells, chosen from ``sg13g2_dlygate4sd1_1``, ``sg13g2_dlygate4sd2_1``,
``sg13g2_dlygate4sd3_1`` and ``sg13g2_buf_1`` with the kit's Liberty at the
slow corner, so that phase j rises (j - 1) T/k after phase 1 within 10 % of
T/k. For ``tmr_chain32`` (``python -m nipla.chain`` on commit 8a67a18, from
the header of the SDC it writes):

.. list-table::
   :header-rows: 1
   :widths: 16 28 18 19 19

   * - Phase
     - Delay cells before it
     - Wanted (ps)
     - slow_1p08V_125C (ps)
     - typ_1p20V_25C (ps)
   * - 1
     - none
     - 0
     - 0
     - 0
   * - 2
     - 2 ``dlygate4sd1``, 1 ``buf_1``
     - 500
     - 478
     - 296
   * - 3
     - and 1 ``dlygate4sd2``, 3 ``buf_1``
     - 1000
     - 1021
     - 639
   * - 4
     - and 2 ``dlygate4sd1``, 1 ``buf_1``
     - 1500
     - 1488
     - 929

These offsets are the compiler's estimate from the Liberty, with no wires. On
the routed and extracted block the phases rise later and further apart (see
Timing rule below), so the gaps between the pulses differ from what the
offsets above suggest.

Constraints
-----------

The SDC declares CLK at T and each phase as a generated clock of CLK on the P
pin of its generator, with ``-edges {1 1 3}`` and propagated clocks, so that
the delay chain and the CLK-to-P arcs of ``pl_pgen_1`` give the offset and
width of each phase. The first stage of a group (phase k) takes the boundary
stage (phase 1) and the chain input in the cycle in which they change, so a
multicycle setting of 0 moves that setup check into the same cycle. D is
launched by a ``sg13g2_dfrbpq_1`` on CLK, 278 ps after the edge at the slow
corner, and Q must settle before the next CLK edge. OpenSTA reads the SDC with
our Liberty and the kit's without warnings (``tests/test_chain.py``).

Quick test
----------

``tests/test_chain_icarus.py`` runs the generated Verilog in Icarus with the
committed model of ``tplat_1`` and phase models with explicit delays, because
the kit's delay cells have no delay in Verilog and Icarus ignores specify
blocks unless told. A PRBS-15 stream enters D at the flip-flop's clock-to-Q,
and after 32 cycles to fill the chain, 48 outputs are compared with the input
exactly 32 cycles earlier, at the slow and typical offsets. A variant with the
phases in forward order, made inside the test, shifts a clean stream after 11
cycles and fails the compare, so the exact-latency compare catches the race.

Chain bench
-----------

The ``chain`` bench (``benches/chain.py``, a signoff command bench on
``tmr_chain32``) runs the extracted block in ngspice at each corner. A kit
``sg13g2_dfrbpq_1`` on CLK launches a PRBS-15 stream (seed 1ACE hex) into D,
so D moves one clock-to-Q after each edge. CLK runs at 500 MHz with 50 ps
edges (20 to 80 %). Q is read at each CLK edge and compared with the input
exactly 32 cycles earlier, an output between 20 % and 80 % of VDD counting as
wrong. After the last edge the clock stops low, and 3 ns later the bench reads
Q and the three storage nodes of every one of the 42 stages. A stage whose Q
or any copy differs from the bit it must hold is an error. The bench prints
``errors`` (wrong outputs and wrong stages) and, as a second figure, the
latency whose compare has the fewest wrong outputs.

The extracted chain has 2,344 transistors. Run by hand at slow with
signoff's environment (the bench of commit b2aa6ae, 48 cycles, 419 s with
other runs on the machine), it took about 4 s a simulated nanosecond on one
core, so 80 cycles would take about 12 minutes a corner. The bench therefore
fills the chain in 32 cycles and compares 16, the least the compare may use.
Even so a corner took 11 to 15 minutes in the CI run below, over the
8 minutes planned. The fast corner is the slowest: an 8 ns run by hand of its
deck with ngspice's ``rusage all`` took 5.7 Newton iterations a time point.
The bench uses KLU, because in the first 4 ns trials by hand at typical the
default solver was still in gmin stepping for the operating point after two
minutes.

``signoff run signoff/nipla.toml`` in ``.ci/run`` on commit 24d8ebd, on two
cores (``taskset -c 0,1``), two benches at a time:

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
     - fast_1p32V_m40C
   * - ``chain.errors``
     - 0
     - 0
     - 0
   * - ``chain.latency`` (cycles)
     - 32
     - 32
     - 32
   * - ngspice time on 2 cores (s)
     - 831
     - 665
     - 911

With the replica generator, ``signoff run signoff/nipla.toml`` on commit
ded38b0 gave no errors and latency 32 at every corner, with all 42 stages
right after the clock stop.

The second simulation of the same compare is the Icarus test (Quick test
above), which gives no errors at 32 cycles and catches the forward order.

Timing rule
-----------

``nipla/timing_rule.py`` judges the reference paper's rule
t_CQ + t_hold <= Delta <= T/k - Tp on measured values, with the exact race
bound Delta >= t_hold - t_CQ(min), N <= k - 1 and the phase order of the
generated Verilog. For each pair of neighbouring stages the gap runs from the
end of the downstream stage's pulse to the start of the upstream stage's. A
stage on a lower phase than its neighbour closes first in the same cycle. One
on a higher phase (the first stage after a boundary) takes the new bit in the
same cycle, so its race is with the upstream pulse of the next cycle. The k
spacings of the phases sum to T, so a gap above T/k - Tp is no fault by
itself. The checker reads the right side as the window it leaves: the widest
pulse and the paper's least gap must fit into T/k. It reports the margin of
each bound and counts the broken ones in ``rule.violations``.

The ``rule`` bench (``benches/rule.py``) runs the extracted block for two
cycles at each corner, with every stage starting from alternate bits so that
each stage turns on every pulse. It reads the pulse of each phase at half VDD
and the P-to-Q delay of every stage in the second cycle, at steps of at most
10 ps. The bench of commit b2aa6ae, run at 5 ps steps with signoff's
environment, gave least gaps up to 2.4 ps larger (slow). The hold comes from
our Liberty of ``tplat_1`` at each stage's D and P slews, the largest of both
D edges. Since commit ded38b0 that Liberty judges the hold at all three
storage nodes (characterisation note).

For each gap the checker also splits the paper's margin into what the cells
leave and what the phase timing takes. With even phases every spacing is T/k,
so T/k - Tp - (t_CQ + t_hold) is the part of the cells, and T/k less the
measured spacing from the start of one phase to the start of the next is the
spacing error. The paper's margin of the gap is the first less the second.

``signoff run signoff/nipla.toml`` on commit ded38b0:

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure (ps)
     - typ_1p20V_25C
     - slow_1p08V_125C
     - fast_1p32V_m40C
   * - Phase 1 rise after CLK, then phases 2, 3, 4
     - 234, 565, 895, 1205
     - 366, 906, 1445, 1952
     - 162, 376, 590, 792
   * - Widest pulse
     - 175.5
     - 275.4
     - 117.8
   * - t_CQ, slowest / fastest stage
     - 195.7 / 163.4
     - 322.2 / 263.6
     - 124.1 / 107.8
   * - t_hold, all copies
     - -84.5
     - -137.9
     - -50.4
   * - Gap, phase 1 closing to phase 2: margin = cells - spacing error
     - 51.2 = 220.0 - 168.8
     - 91.7 = 51.3 + 40.4
     - 26.4 = 312.5 - 286.1
   * - Gap, phase 2 to phase 3
     - 43.2 = 213.2 - 170.0
     - 79.1 = 40.3 + 38.9
     - 22.9 = 308.5 - 285.6
   * - Gap, phase 3 to phase 4
     - 24.1 = 214.5 - 190.4
     - 48.9 = 41.9 + 7.1
     - 10.9 = 309.3 - 298.4
   * - Gap, phase 4 to the next phase 1
     - 745.5 = 216.3 + 529.2
     - -40.8 = 45.5 - 86.3
     - 1180.5 = 310.4 + 870.1
   * - Margin to the paper's left bound
     - 24.1
     - -40.8
     - 10.9
   * - Margin to the exact race bound
     - 383.2
     - 545.0
     - 242.8
   * - Margin of the window
     - 213.2
     - 40.3
     - 308.5
   * - ``rule.violations``
     - 0
     - 1
     - 0

On commit e6ef97e, with the delay-chain generator and the hold judged at Q,
the paper's margin was -1.9, -87.3 and 3.3 ps, the widest pulse 305.3 ps and
t_CQ of the slowest stage 333.0 ps at slow. The replica generator and the
sharper P edges now leave 40 to 51 ps in every gap at slow on the cells'
side, so the whole remaining miss at slow is spacing. The routed delay cells
space the phases 540, 539 and 507 ps apart against 500 ps, and the wrap from
phase 4 back to phase 1 gets 86 ps less than T/k. At typical and fast the
phases lie much closer together than T/k, and the wrap takes the rest of the
period, so their least gaps are those inside the cycle.

``timing_rule`` therefore stays on the pending list, failing at slow by
40.8 ps. For the paper's rule at slow, ``pl_phgen4_1`` must start each phase
at least t_CQ + t_hold = 184 ps after the previous phase has fallen at every
stage's P pin, the wrap included. Four pulses of 275 ps and four such gaps
take 1838 ps of the 2000 ps period at slow, which leaves 162 ps for gap
delays above that bound and for the spread along the lines. Evenly spaced
phases, as the delay cells try to give, would need every spacing within
40 ps of 500 ps, the least part that the cells leave. The exact race bound
holds by 242 ps or more, and the chain bench shifts without error at every
corner.

Chain faults
------------

Two faults are planted in the generator by patches. ``forward_phases`` gives
the plain stages of a group their phases in forward order (2, 3, 4), and
``n8_unguarded`` removes the guard against N > k - 1, makes N = 8 the default
and wraps the phases round (4, 3, 2, 1, 4, 3, 2, 1). The paper's bound of
``timing_rule`` already fails on the clean chain, so the faults cannot turn it
from pass to fail. In CI they are judged by the rule's structural part
(``python -m nipla.timing_rule --structure`` on the generated Verilog), which
passes on the clean chain and reports 21 and 4 breaches of the phase order
under the two patches. At a release each patch rebuilds and re-routes the
block and must fail ``chain_shift``. ``signoff run --release`` has not been
run. By hand at typical on a patched copy of commit 24d8ebd (``make chain
block-tmr_chain32``, ``signoff extract signoff/nipla.toml tmr_chain32``,
then ``benches/chain.py`` with signoff's environment), the chain bench gave:

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Patch
     - ``chain.errors``
     - Wrong stages after the stop
     - Latency of a clean stream
   * - ``forward_phases``
     - 29
     - 19 of 42
     - 11
   * - ``n8_unguarded``
     - 24
     - 15 of 35
     - 28

Demonstration block
-------------------

``nipla_demo`` holds ``tmr_chain32`` under the compiler's instance names, a
32-bit reference chain of three ``sg13g2_dfrbpq_1`` and a voter of one
``sg13g2_o21ai_1`` and two ``sg13g2_nand2_1`` a bit (instances ``ref*``, with
one ``sg13g2_tiehi`` on the resets), and one each of ``pl_lat_1``, ``maj3_1``,
``pl_lat_2`` and ``maj3_2`` on ports of their own, so that every row cell is
routed.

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

The gap from the end of one phase pulse to the start of the next follows from
these offsets and the pulse widths of the pulse budget (303 ps at slow, 184 ps
at typical). At the slow corner the gaps are 175, 240, 164 and 209 ps (phase 1
to 2, 2 to 3, 3 to 4 and 4 to the next phase 1) against the paper's left
bound t_CQ + t_hold = 305 - 133 = 172 ps, and at typical 112, 159, 106 and
887 ps against 191 - 80 = 111 ps. The gap from phase 3 to phase 4 misses the
paper's bound by 8 ps at slow and 5 ps at typical, because the delay cells
quantise the offsets and the compiler accepts 10 % of T/k. The exact race
bound holds by far at every corner. The timing-rule checker takes the gaps at
each corner, and the delay choice must tighten before it can pass.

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

Demonstration block
-------------------

``nipla_demo`` holds ``tmr_chain32`` under the compiler's instance names, a
32-bit reference chain of three ``sg13g2_dfrbpq_1`` and a voter of one
``sg13g2_o21ai_1`` and two ``sg13g2_nand2_1`` a bit (instances ``ref*``, with
one ``sg13g2_tiehi`` on the resets), and one ``pl_lat_1`` and one ``maj3_1``
on ports of their own, so that every row cell is routed.

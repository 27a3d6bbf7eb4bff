Studies
=======

Timing rule against the first failing Delta
-------------------------------------------

A chain of ``tplat_1`` stages shifts on k = 4 phase pulses at T = 2 ns.
Within a group the downstream stage S closes first and its upstream
neighbour U opens Delta later. Delta runs from the 50 % point of S's falling
P to the 50 % point of U's rising P. When U's new Q reaches S before S has
closed, S takes the new bit and the old one is lost.

The reference paper asks t_CQ + t_hold <= Delta, and the exact race bound is
Delta >= t_hold - t_CQ(min). Both are formed from figures of the extracted
routed chain (the timing-rule bench), with t_hold from our Liberty. We find
by simulation the Delta at which S first loses the old bit, and set it beside
both bounds and the least gap measured on the chain.

Bench
~~~~~

The pair is two instances of the signoff extraction of ``tplat_1``. U's Q
drives S's D and 3 fF for about 20 um of Metal2 between neighbouring stages.
S's Q carries 3 fF. P of each latch is an ideal trapezoid with the measured
50 % width and 20-80 % slews of its own stage at the chain's least gap, each
slew stretched to a full-swing ramp. U's D is a ramp with the greatest
measured Q slew.

A trial runs as follows:

* An initial condition puts U's old bit b in U and the opposite bit in S.
* U's D moves to the new bit at 0.2 ns.
* S's P starts to rise at 1 ns, and its pulse must write b.
* U's P crosses half of VDD Delta after S's P falls through it.
* Every storage node is read at 3 ns, one period after S opened, when S's
  next pulse would begin.

S passes when all three storage nodes (``qa``, ``qb`` and ``qc``) hold b. A
node counts as at a rail only within 10 % of VDD of it, so a node between
the rails is a failure, and the record lists every such trial. The study
stops with an error when either latch does not start in its state or U does
not take the new bit, because S would then pass without a race.

Both bits run in the same transient, each pair with its own sources. The
failing end of the search moves U's Q 100 ps before S opens, at
Delta = -(Tp + t_CQ + 100 ps), and the passing end is the least measured
gap. Both ends are simulated first, and the study stops unless every bit
fails at the one and passes at the other. Ten halvings then leave a bracket
below 1 ps. The first failing Delta of a bit is the lower end of its final
bracket, and the later of the two bits is reported.

The internal step is capped at 2 ps. A trial of the study before commit
b2aa6ae, on an earlier set of measured figures, gave the same brackets at
both corners with ``--max-step-ps 1``. In a trial run that read the nodes 1 ns after the last P edge,
nodes of S near the boundary at slow were still between the rails and
settled later, some to the kept rail and some to the new one, so we read
when the next pulse would open.

Measured figures
~~~~~~~~~~~~~~~~

The figures come from the timing-rule bench on the extracted chain (steps of
at most 10 ps) in ``signoff run signoff/nipla.toml`` on commit e6ef97e. The
least gap closes phase 3 and opens phase 4 at typical. At slow it closes
phase 4 and opens phase 1 of the next cycle.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - Least gap (ps)
     - 113.9
     - 102.9
   * - Width of S / U (ps)
     - 187 / 186
     - 303 / 304
   * - P rise / fall of S, 20-80 % (ps)
     - 61 / 47
     - 92 / 74
   * - P rise / fall of U, 20-80 % (ps)
     - 61 / 47
     - 87 / 69
   * - Q slew on the chain, least to greatest (ps)
     - 74 to 101
     - 109 to 145
   * - t_CQ, slower / faster edge (ps)
     - 203.9 / 170.9
     - 333.0 / 275.9
   * - t_hold (ps)
     - -88.1
     - -142.8

Results
~~~~~~~

``python -m nipla.study.rule_margin --jobs 2 --measured
build/signoff/nipla/spec/rule --record doc/rule_margin.json`` on commit
e6ef97e, with no uncommitted change under ``nipla``, ``cells`` or
``benches``, wrote ``doc/rule_margin.json``. The record holds the digests of
the measured files, the chain netlist and the extraction.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - Paper's bound, t_CQ + t_hold (ps)
     - 115.8
     - 190.2
   * - Exact bound, t_hold - t_CQ(min) (ps)
     - -259.0
     - -418.7
   * - First failing Delta, bit 0 / bit 1 (ps)
     - -228.6 / -255.2
     - -362.2 / -411.4
   * - First failing Delta (ps)
     - -228.6
     - -362.2
   * - Least measured gap (ps)
     - 113.9
     - 102.9
   * - Gap less the paper's bound (ps)
     - -1.9
     - -87.3
   * - Gap less the exact bound (ps)
     - 372.9
     - 521.6
   * - Gap less the first failing Delta (ps)
     - 342.5
     - 465.1
   * - P to Q of U in the bench, Q rise / fall (ps)
     - 174 / 193
     - 279 / 309

The pair keeps the old bit at the least measured gap at both corners and for
both bits. The chain misses the paper's rule at both corners, by 1.9 ps at
typical and 87.3 ps at slow, yet S only loses its bit when U opens 229 ps
(typical) or 362 ps (slow) before S closes. The measured gap clears that
point by 342 and 465 ps.

The paper's bound lies 344 ps (typical) and 552 ps (slow) above the first
failing Delta. It exceeds the exact bound by t_CQ + t_CQ(min), 375 and
609 ps, which is the 2 t_CQ by which it is conservative, because the paper
adds U's launch to the hold where the race subtracts it.

The exact bound is not conservative for this cell. The first failing Delta
lies 30 ps (typical) and 56 ps (slow) above it, so a gap at the exact bound
would lose a copy. At every first failing Delta only copy A had taken the
new bit and the voted Q still held the old one. The Liberty hold, from which
the exact bound is formed, is judged on Q, so it does not see a single copy
that flipped. Copy A is the first to flip in every failing trial near the
boundary. In the netlist that ``signoff extract signoff/nipla.toml tplat_1``
writes on commit ded38b0, ``qa`` carries 7.3 fF of wiring against 4.5 fF on
``qb`` and 3.4 fF on ``qc``, and it drives two voter gate pairs, as ``qc``
does, against one on ``qb``. That makes copy A the slowest copy. Since that commit the Liberty judges the
hold at all three copies (characterisation note), but this study has not been
run again. At slow the failing trial at the lower
end of the bit-0 bracket left ``qa`` at 0.95 V (88 % of VDD), between the
rails, which counts as a failure.

Bit 0, in which U's Q rises, fails first at both corners. Its launch is the
faster edge of U, 174 ps at typical against 193 ps for bit 1.

Each corner ran 11 transients in turn on one thread. The two corners ran
side by side in 97 s.

Limits
~~~~~~

* P comes from ideal sources with the measured shape, not from the phase
  line, and U's Q carries an assumed 3 fF of wire.
* U's P to Q in the bench is 3 ps slower at both corners than the fastest
  launch on the chain (174 against 170.8 ps at typical, 279 against
  275.9 ps at slow). The first failing Delta may therefore lie about 3 ps
  too low.
* The bisection assumes one boundary between the ends. It checks that the
  ends differ, not that no pass lies below the reported Delta.
* Only typical and slow are run.

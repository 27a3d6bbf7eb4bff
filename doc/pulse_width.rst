Pulse width of pl_pgen_1
========================

``pl_pgen_1`` makes one pulse on P for each rising edge of CLK. An input
inverter makes ``clk_b``. One three-finger buffer turns it back into
``clk_buf``, and a chain of five inverters followed by a second three-finger
buffer makes ``late_b``, the inverted copy of CLK delayed by the chain. A NAND
of ``clk_buf`` and ``late_b`` is low from the rising edge of ``clk_buf`` until
``late_b`` falls, and it drives the 20-finger output inverter directly. The
chain sets the width.

The pulse is formed one stage before the phase line. In the earlier generator
it was formed ahead of a taper of 2, 5 and 16 fingers and shrank at every
stage of it, so a short pulse became a runt at the fast corner. Both inputs of
the NAND now pass through the same kind of buffer with the same load, and only
the output inverter lies between the NAND and the line.

The width must write the farthest latch on a loaded phase line and must leave
room for the timing rule of the reference paper at the slow corner, so we set
it from both and check the other corners.

Phase line model
----------------

The generator drives a pi model of 250 um of Metal2 with the P inputs of 11
``tplat_1`` at its far end, the load of one phase of the 32-bit chain:

* 129 ohm, for 1250 squares of 0.20 um Metal2 at 0.103 ohm per square, the
  high-corner sheet resistance of the kit's Magic extraction rules
* 42 fF, at 0.169 fF/um, the Metal2 capacitance that the ORFS platform of the
  kit uses, split into 21 fF at each end
* about 151 fF of P pins (13.7 fF for each ``tplat_1`` in its Liberty at
  typ_1p20V_25C)

CLK comes from an ideal source through two ``sg13g2_inv_1``, so that it has
the slew of a gate output. Every netlist is the one that ``signoff extract``
writes.

Timing rule
-----------

The rule of the reference paper is t_CQ + t_hold <= Delta <= T_clk/k - Tp.
Delta is the gap from the end of one phase pulse to the start of the next,
t_CQ the P-to-Q delay of the launching ``tplat_1`` and t_hold the hold of D
after P falls. Tp therefore lies in a window, from the least write pulse of
the far ``tplat_1`` up to T_clk/k - (t_CQ + t_hold). The exact race bound,
Delta >= t_hold - t_CQ(min), gives a second top,
T_clk/k - (t_hold - t_CQ(min)). At 500 MHz with k = 4, T_clk/k is 500 ps.

``python -m nipla.study.pulse_budget`` measures every term at each corner:

* Tp is the width at 50 % of the far node.
* The least write pulse is bisected on one ``tplat_1`` whose D comes from
  ``sg13g2_inv_1``. P has the far end's measured rise and fall, each
  stretched from 20-80 % to a full ramp. Both levels are written over the
  opposite one, and the larger width is kept. ``pl_lat_1`` is measured the
  same way for reference.
* t_CQ runs from P rising to Q at 50 %, with the far end's pulse on P. Q
  drives the D input of a second ``tplat_1`` here and in every other trial.
  The slower Q edge enters the paper's bound and the faster one the exact
  bound.
* t_hold is the least lag of D behind the 50 % point of P's fall at which Q
  keeps its old level, judged as in the characterisation note. D is a
  straight ramp with the 20-80 % slew of the launching Q, and the larger of
  the two D edges is kept.

A write counts only when all three storage nodes (``qa``, ``qb`` and ``qc``)
have taken the new level, and a hold only when all three have kept the old
one, because the voter hides a single copy that missed.

Every search is a bisection that stops at 2 ps. The study fails when a margin
is negative, when the far pulse stays below 80 % of VDD (a runt), or when the
extracted width and the width on the schematics differ by more than a factor
of 1.3. The internal step is capped at 5 ps, and a run at typical with a cap
of 2 ps moved no figure by more than 1 ps.

Results
-------

``python -m nipla.study.pulse_budget --jobs 4 --record doc/pulse_budget.json``
on commit 29a2aa3, which wrote ``doc/pulse_budget.json``:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
     - fast_1p32V_m40C
   * - Width at the far latch (ps)
     - 184
     - 303
     - 110
   * - CLK to far P (ps)
     - 246
     - 393
     - 167
   * - Far rise / fall, 20-80 % (ps)
     - 85 / 67
     - 113 / 91
     - 70 / 65
   * - Peak (share of VDD)
     - 0.97
     - 1.01
     - 0.89
   * - ``tplat_1`` least write 0 / 1 (ps)
     - 118 / 116
     - 184 / 173
     - 80 / 88
   * - ``pl_lat_1`` least write 0 / 1 (ps)
     - 97 / 107
     - 150 / 161
     - 68 / 80
   * - t_CQ, Q rise / fall (ps)
     - 171 / 191
     - 269 / 305
     - 124 / 129
   * - t_hold, D rise / fall (ps)
     - -119 / -80
     - -182 / -133
     - -92 / -51
   * - Window for Tp, paper's bound (ps)
     - 118 to 389
     - 184 to 327
     - 88 to 422
   * - Margin over the least write pulse (ps)
     - 66
     - 119
     - 22
   * - Margin under the paper's top (ps)
     - 205
     - 25
     - 312
   * - Highest clock by the paper's rule (MHz)
     - 849
     - 526
     - 1329

The width lies inside the window at every corner. The least margins are
22 ps over the write pulse at the fast corner and 25 ps under the paper's top
at the slow corner, where the rule holds up to 526 MHz. At the fast corner the
far pulse peaks at 0.89 of VDD, above the 80 % that the study requires of a
full pulse but short of the rail.

t_hold is negative at every corner. A copy needs about as long to take a new
value as its least write pulse, so a D edge that reaches the pass gate later
than that before P closes is not taken. For the same reason t_hold - t_CQ(min)
is about -400 ps at the slow corner, and the exact top (751, 902 and 675 ps)
lies above T_clk/k at every corner. The phases never overlap (Delta >= 0), so
for the chain the exact top is T_clk/k itself, 500 ps, which every corner
meets.

As a second simulation of the width, the study runs the same line and loads
at typical on the hand-written schematics of ``pl_pgen_1`` and ``tplat_1``
and the kit's own ``sg13g2_inv_1`` netlist. That gives 181 ps against 184 ps
extracted.

A corner takes 148 to 165 s on one core. The three corners and the schematic
run took 165 s with ``--jobs 4``.

On the routed chain
-------------------

The ``pgen`` bench (``benches/pgen.py``, a signoff command bench on
``tmr_chain32``) holds the rows ``pgen_margin`` and ``pgen_margin_mismatch``.
It cuts one generator out of the extracted block, with the phase line that
carries the most stages (phase 4, 11 ``tplat_1``; phase 3 has as many and
loses the tie), the delay cell that drives the generator's CLK, the whole
phase net and the 11 stages. Coupling capacitors to the nets left out go to
ground. An ideal 50 ps edge drives the delay cell, every D is held high, and
the pulse is read at the P pin of the far latch. signoff's extraction keeps
capacitance only, so all 11 latches share one P node and the bench reads the
last stage of the line. The far latch's least write pulse is then bisected in
7 runs from 0 to 256 ps on a cut of that one latch, with P an ideal trapezoid
of the measured edges. A write counts only when ``qa``, ``qb`` and ``qc`` all
take the new value. The latch's devices come first in both decks, so a
mismatch sample gives them the same values in both.

``signoff run signoff/nipla.toml`` on commit e6ef97e:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
     - fast_1p32V_m40C
   * - Width at the far latch (ps)
     - 186.6
     - 303.3
     - 114.7
   * - Least write pulse, three copies (ps)
     - 112
     - 180
     - 74
   * - ``pgen.margin_ps``
     - 74.6
     - 123.3
     - 40.7

With 30 mismatch samples at slow the margin lies between 108.5 and 149.1 ps
(sigma 10.0 ps), the width between 291.3 and 325.1 ps and the least write
pulse between 172 and 188 ps. The line runs at steps of at most 10 ps and
the write search at 10 ps too. Against 5 ps steps (``signoff run`` on commit
24d8ebd) that moved the margins by 0.9 to 1.7 ps. The widths agree with the
study above within 5 ps. With the "rc" extraction of the same block
(``signoff extract`` with ``parasitics = "rc"``, and the bench of commit
b2aa6ae run by hand at 5 ps steps with signoff's environment) the far latch
lies 160 ohm from the generator and the margin at slow is 116.7 ps, against
125.0 ps from the same bench on the capacitance-only netlist.

Earlier generator
-----------------

The earlier ``pl_pgen_1`` delayed CLK through seven inverters, formed the
pulse in a NAND of one finger and drove the line through three inverters of
2, 5 and 16 fingers. The same study on its netlists (``--extracted`` and
``--cells`` pointing at the netlists and schematics of commit 0581154, run on
commit 29a2aa3) gave:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
     - fast_1p32V_m40C
   * - Width at the far latch (ps)
     - 223
     - 370
     - 138
   * - Margin over the least write pulse (ps)
     - 103
     - 186
     - 49
   * - Margin under the paper's top (ps)
     - 167
     - -42
     - 284
   * - Highest clock by the paper's rule (MHz)
     - 752
     - 461
     - 1158

It missed the paper's rule at the slow corner by 42 ps. On its schematics the
width at typical was 178 ps against 223 ps extracted. A shorter chain could
not help it: five stages gave 66 ps at the fast corner on the schematics,
where the pulse peaked at 0.79 of VDD and stayed below the write pulse of the
far latch (``python -m nipla.study.pulse_width --stages 5`` on commit
061322b, a study that was removed with the earlier generator).

The redesign narrows the pulse by 17 to 20 % at every corner, about the same
share, because the chain still sets it. The ratio of the slow to the fast
width stays near 2.7, so a pulse that is full at the fast corner and inside
the window at the slow corner leaves little room at either end. The design
review lists this case.

Pulse width of pl_pgen_1
========================

``pl_pgen_1`` makes one pulse on P for each rising edge of CLK. An input
inverter makes ``clk_b``, and a three-finger buffer turns it back into
``clk_buf``. A NAND of ``clk_buf`` and ``late_b`` drives the 32-finger output
inverter directly, so the pulse starts when ``clk_buf`` rises and ends when
``late_b`` falls.

``late_b`` comes from a replica of one latch copy's write. While CLK is low a
0.30 um pMOS holds the replica's storage node ``rep`` high. When CLK rises it
opens a stack of a 0.60 um and a 0.15 um nMOS, which write ``rep`` low against
a keeper of two 0.15 um pMOS. The keeper, the feedback inverter (0.30 and
0.42 um) and the node's load are those of a ``tplat_1`` copy, and two MOS
gates of 1.13 and 1.76 um stand for the voter inputs on the copy's storage
node. Once ``rep`` has fallen through the feedback inverter's threshold,
``rep_b`` rises, the late buffer pulls ``late_b`` down and the NAND ends the
pulse. The quarter-width write device and the load gates set the width.

The width must write the farthest latch on a loaded phase line at every
corner and must leave room for the timing rule of the reference paper at the
slow corner. A fixed delay chain cannot do both well. The width of the
delay-chain generator grew 2.75 times from the fast to the slow corner, while
the least write pulse of ``tplat_1`` at the far latch grew 2.09 times
(section Delay-chain generator). The replica puts a copy's own write into the
width, so the width follows the latch more closely.

What tracks and what does not
-----------------------------

* The replica writes its storage node through an nMOS against a pMOS keeper,
  as a copy does when it takes a 1 on D, so its write time moves with
  process, supply and temperature as the copy's does.
* The gates around the replica (the clock and late buffers, the NAND and the
  output inverter) and the RC of the phase line add delays that scale as gate
  delays and do not track the latch.
* The replica sees a sharp gate edge on CLK, while the far latch sees the
  slower edges of the line. The replica writes only one level, while the
  copies need both.
* The replica is one small device. It does not see the mismatch of the far
  latch, and its own mismatch moves the width of every pulse on its line.
* The replica opens with CLK itself, so a slow CLK edge opens it before the
  NAND fires and widens the pulse. Into 120 fF at typical the width (CLK to
  P falling less CLK to P rising in the Liberty of commit ded38b0) is 171 ps
  at a CLK slew of 0.01 ns, 170 ps at 0.1 ns, 182 ps at 0.2 ns and 230 ps at
  0.4 ns, the largest slew of the Liberty. A replica opened by ``clk_buf``, or
  by an inverter after ``clk_b``, made the width grow more from the fast to the
  slow corner in trial runs on the schematic that are not kept, so the
  replica takes CLK.

The width at the far latch grows 2.36 times from the fast to the slow corner,
against 2.75 for the delay-chain generator, and the least write pulse of
``tplat_1`` grows 2.24 times (Results below). A ratio near 2.2 with a margin of
25 ps at the fast corner would put the slow width near 230 ps. With 2.36 the
width was set so that the pulse reaches 0.95 of VDD at the far latch at the
fast corner, where the width is 115 ps, and the slow width is then 272 ps.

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
after P falls. With evenly spaced phases Delta is T_clk/k - Tp, so the rule
asks Tp + t_CQ + t_hold <= T_clk/k, and Tp lies in a window from the least
write pulse of the far ``tplat_1`` up to T_clk/k - (t_CQ + t_hold). The exact
race bound, Delta >= t_hold - t_CQ(min), gives a second top,
T_clk/k - (t_hold - t_CQ(min)). At 500 MHz with k = 4, T_clk/k is 500 ps. We
keep 30 ps of it for the spacing error of the phases, so the budget is
Tp + t_CQ + t_hold <= 470 ps at the slow corner.

``python -m nipla.study.pulse_budget`` measures every term at each corner:

* Tp is the width at 50 % of the far node.
* The least write pulse is bisected on one ``tplat_1`` whose D comes from
  ``sg13g2_inv_1``. P has the far end's measured rise and fall, each
  stretched from 20-80 % to a full ramp. Both levels are written over the
  opposite one, and the larger width is kept. ``pl_lat_1`` is measured the
  same way for reference.
* t_CQ runs from P rising to Q at 50 %, with the far end's pulse on P. Q
  drives the D input of a second ``tplat_1`` and the routing of the most
  loaded Q net of the routed ``tmr_chain32`` (``--q-wire-ff``). The slower Q
  edge enters the paper's bound and the faster one the exact bound.
* t_hold is the least lag of D behind the 50 % point of P's fall at which the
  latch keeps its old level. D is a straight ramp with the 20-80 % slew of the
  launching Q, and the larger of the two D edges is kept.

A write counts only when Q and all three storage nodes (``qa``, ``qb`` and
``qc``) have taken the new level, and a hold only when all of them have kept
the old one, because the voter hides a single copy that missed. The
characteriser judges the Liberty's setup, hold and pulse width the same way
(characterisation note).

Every search is a bisection that stops at 2 ps. The study fails when a margin
is negative, when the far pulse stays below 80 % of VDD (a runt), or when the
extracted width and the width on the schematics differ by more than a factor
of 1.3. The internal step is capped at 5 ps, and a run at typical with a cap
of 2 ps moved no figure by more than 1 ps.

Results
-------

``python -m nipla.study.pulse_budget --jobs 4 --q-wire-ff 5.83 --record
doc/pulse_budget.json`` on commit ded38b0, which wrote ``doc/pulse_budget.json``.
The 5.83 fF are the routing on ``bit13_q``, the most loaded Q net of the
routed chain of the same commit, besides the Q and D wiring that the
extracted ``tplat_1`` carries (``python -m nipla.study.launch`` on the same
commit, comparison note, section Launching stage).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
     - fast_1p32V_m40C
   * - Width at the far latch, Tp (ps)
     - 173
     - 272
     - 115
   * - CLK to far P (ps)
     - 245
     - 389
     - 165
   * - Far rise / fall, 20-80 % (ps)
     - 68 / 54
     - 89 / 70
     - 59 / 52
   * - Peak (share of VDD)
     - 0.99
     - 1.02
     - 0.95
   * - ``tplat_1`` least write 0 / 1, all copies (ps)
     - 111 / 103
     - 176 / 154
     - 75 / 79
   * - ``pl_lat_1`` least write 0 / 1 (ps)
     - 88 / 95
     - 134 / 141
     - 63 / 71
   * - t_CQ, Q rise / fall (ps)
     - 185 / 206
     - 292 / 335
     - 128 / 137
   * - t_hold, D rise / fall, all copies (ps)
     - -127 / -90
     - -197 / -148
     - -88 / -55
   * - Tp + t_CQ + t_hold (ps)
     - 289
     - 459
     - 198
   * - Margin over the least write pulse (ps)
     - 61
     - 96
     - 37
   * - Margin under the paper's top, T_clk/k less the row above (ps)
     - 211
     - 41
     - 302
   * - Margin under the exact top (ps)
     - 603
     - 668
     - 567
   * - Highest clock by the paper's rule (MHz)
     - 866
     - 545
     - 1264

At the slow corner Tp + t_CQ + t_hold is 459 ps, inside the 470 ps of the
budget, and the paper's rule holds up to 545 MHz. The width at the far latch
is 272 ps there, 42 ps above the 230 ps that was the target for the slow
corner. The budget closes all the same, because the hold of all three copies
judged on the extracted cells at the far end's edges is -148 ps at slow,
while the design review had estimated about -87 ps from the rule-margin
study. The least margin over the write pulse is 37 ps at the fast corner,
where the pulse peaks at 0.95 of VDD.

As a second simulation of the width, the study runs the same line and loads
at typical on the hand-written schematics of ``pl_pgen_1`` and ``tplat_1``
and the kit's own ``sg13g2_inv_1`` netlist. That gives 183 ps against 173 ps
extracted. A corner took 200 to 216 s on one core, and the whole study
218 s with ``--jobs 4``.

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

``signoff run signoff/nipla.toml`` on commit ded38b0:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
     - fast_1p32V_m40C
   * - Width at the far latch (ps)
     - 173.3
     - 272.0
     - 116.7
   * - Least write pulse, three copies (ps)
     - 106
     - 172
     - 68
   * - ``pgen.margin_ps``
     - 67.3
     - 100.0
     - 48.7

The widths agree with the study above within 2 ps. The line runs at steps of
at most 10 ps and the write search at 10 ps too. With the delay-chain
generator (commit e6ef97e) the margins were 74.6, 123.3 and 40.7 ps.

With 30 mismatch samples at slow the margin lies between 37.7 and 173.3 ps
(mean 109.2 ps, sigma 31.1 ps), the least write pulse between 162 and 182 ps,
and the width between 211.7 and 335.3 ps (mean 282.2 ps, sigma 30.8 ps). The
delay-chain generator gave a width between 291.3 and 325.1 ps (sigma about
10 ps). The replica's write device and keeper are single devices of the least
size, so their mismatch moves the width three times as much as the mismatch of
five inverters did. The least margin still holds ``pgen_margin_mismatch``,
but the widest sample would put Tp + t_CQ + t_hold at slow about 50 ps above
the 470 ps of the budget for the stages on that generator's line. Larger
replica devices would cut the spread, at the cost of load gates in proportion
and, on the schematic, of a width that grows more from fast to slow when the
devices are made longer. This is not done yet and stands on the pending list.

Delay-chain generator
---------------------

Before the replica, ``pl_pgen_1`` (58 sites) set the width with a chain of
five inverters and a three-finger buffer on the late input of a NAND of
six series pairs, which drove a 20-finger output inverter. The same study on
commit 29a2aa3, whose record that commit holds, judged the writes and holds at
all three copies and loaded Q with one D input only:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
     - fast_1p32V_m40C
   * - Width at the far latch, Tp (ps)
     - 184
     - 303
     - 110
   * - Peak (share of VDD)
     - 0.97
     - 1.01
     - 0.89
   * - ``tplat_1`` least write, larger level (ps)
     - 118
     - 184
     - 88
   * - t_CQ, slower Q edge, one D input (ps)
     - 191
     - 305
     - 129
   * - t_hold, larger D edge (ps)
     - -80
     - -133
     - -51
   * - Tp + t_CQ + t_hold (ps)
     - 295
     - 475
     - 188
   * - Highest clock by the paper's rule (MHz)
     - 849
     - 526
     - 1329

The replica generator narrows the slow pulse by 30 ps and widens the fast one
by 5 ps. Its sharper edges (59 against 70 ps from 20 to 80 % at the fast
corner) also shorten the least write pulse by 7 to 9 ps. It takes 73 sites
against 58, for the wider NAND and output stage that the peak at the fast
corner needs, and its CLK input carries 4.9 fF against 2.0 fF at typical in
the Liberty of commits ded38b0 and 07f05ff, because CLK also drives the
replica.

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

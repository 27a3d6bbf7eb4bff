Design review
=============

The plan in the architecture went to a design review before any design work
started. The reviewers had only the requirements (the customer's brief, the
draft limits and the ``signoff`` manual) and the plan. They worked every
suspected fault as a concrete failing case at the worst corner with real loads,
recomputed the budgets, and reported only the faults they could show. The plan
was then fixed as listed below.

The numbers in the table are estimates from the reviewers' stand-in runs. They
come from short ngspice runs on stand-in cells of the reviewers' own (kit
models, schematic netlists) and from the kit's Liberty and LEF. They are not
measurements of our cells, and our own benches replace them as they run.

The review also worked cases that did not fail. A logic model of the 32-bit
chain with k = 4 and N = 3 gave a latency of 32 cycles and no errors. The exact
race bound, the fast corner (t_CQ 124 ps, hold -30 ps), the area budget (ratio
0.51 to 0.70) and the timing budget at 500 MHz (t_CQ + t_hold about 200 ps at
the slow corner against a bound of about 355 ps) held as planned.

Findings
--------

L1 was found before the review, on the phase order, and the review gave it no
severity. We rate it high, because the chain would move data two places in one
cycle. The other severities are the review's.

The last column names the test or run that covers each row. Where the part is
not built yet, it names what will cover the row and the issue that will deliver
it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1
     - With k = 4, the phase numbers must fall strictly along a run of plain
       stages, so a group can hold only three of them. With N = 8, stage 5
       would fire after stage 4 had been rewritten, and the data would move
       two places in one cycle.
     - high
     - The block uses k = 4 with N = 3 (three stages and a ``tplat_1``
       boundary stage on phase 1). The chain compiler refuses N > k - 1 with
       an error, the timing-rule checker checks N <= k - 1, and the k = 4,
       N = 8 row stays on the pending list with this reason.
     - * ``tests/test_chain.py``: the compiler refuses N = 4 with k = 4 and
         accepts N = 3.
       * ``tests/test_timing_rule.py``: the checker finds a group of four
         plain stages with k = 4 and a breach of the phase order.
       * Fault ``n8_unguarded_order`` (patch ``n8_unguarded``: guard removed,
         N = 8, phases wrapped round) fails the rule's structural part on the
         generated netlist in ``signoff run``. It cannot fail
         ``timing_rule`` itself, which already fails on the clean chain
         (pending). ``n8_unguarded_chain`` re-routes the block and must fail
         ``chain_shift`` at a release (see R4 for a run by hand).
   * - R1
     - A phase line carries 33 P inputs (11 ``tplat_1``) and its Metal2, about
       110 to 150 fF. A width of three inverter delays (about 145 ps at the
       slow corner) is too short there, a unit AND into 120 fF swings only
       68 mV, and a ``buf_8``-class stage still leaves the far latch about
       53 ps short of its write pulse.
     - high
     - ``pl_pgen_1`` forms the pulse in a ``buf_16``-class output stage sized
       for 150 fF, and its width is set from the far-end write requirement at
       the slow corner (about four inverter delays). It is characterised to
       200 fF with ``max_capacitance``. The phase nets stay out of clock tree
       synthesis, because a buffered pulse vanishes. ``pgen_margin`` and
       ``pgen_margin_mismatch`` hold the width.
     - * ``pl_pgen_1`` has a 16-finger output stage (nMOS 9.6 um, pMOS
         15.7 um) and a seven-stage chain. ``python -m nipla.study.pulse_width``
         on commit 061322b
         gives 290 ps at the far latch of the phase-line model at the slow
         corner, 154 ps over that latch's least write pulse (schematic
         netlists, see the pulse width note).
       * The ``pulse`` bench (stand-in for the logic and arcs of
         ``pl_pgen_1``) drives 33 ``pl_lat_1`` P inputs behind the same
         line model on extracted netlists. ``signoff run
         signoff/nipla.toml`` on commit 65daa7d gives a margin of 124 / 218 /
         70 ps (typ / slow / fast) in its row ``pulse_margin``. The Liberty of
         ``pl_pgen_1`` is characterised to 200 fF with ``max_capacitance``
         (see the characterisation note). Since commit 973e0de the bench also
         bisects the least write pulse of ``pl_lat_2``, which has the P load
         of ``pl_lat_1`` and can share its line, in the row
         ``pulse_margin_double`` (60.6 / 99.7 / 36.7 ps with the replica
         generator, characterisation note, section pl_pgen_1).
       * ORFS skips CLK and the phase nets in clock tree synthesis
         (``flow/scripts/skip_phase_cts.tcl``), and ``tests/test_block.py``,
         run by ``make routed``, finds no cell on the routed phase nets beyond
         the generator's.
       * ``pgen_margin`` and ``pgen_margin_mismatch`` (bench ``pgen``, one
         generator cut from the extracted ``tmr_chain32`` with its phase net
         and 11 ``tplat_1``): ``signoff run`` on commit e6ef97e gives
         74.6 / 123.3 / 40.7 ps (typ / slow / fast) and 108.5 ps at least over
         30 samples at slow (pulse width note, section On the routed chain).
   * - R2
     - With one P inverter shared by the three copies, a strike on its output
       during a hold with D opposite to the stored bit opens all three pass
       gates, and about 22 fC at the slow corner (30 fC at typical) rewrites
       the bit against 7 to 10 fC for one storage node. A 40 fC strike inside
       ``pl_pgen_1`` with CLK stopped puts a 303 ps pulse on a phase line, and
       its 11 stages each take their upstream neighbour's value.
     - high
     - Every copy has its own P inverter, and ``seu_mask`` states its charge
       (50 fC), its shape (5 ps rise, 50 ps fall) and D opposite to the bit.
       The voter, the phase lines and the generators remain common nodes.
       Their critical charge is measured and listed in the datasheet, and the
       upset benches extend to ``tplatv_1`` and the generators when those
       cells are built.
     - * ``tplat_1`` holds three copies, each with its own P inverter
         (``pulse_ba``, ``pulse_bb``, ``pulse_bc``), held by LVS of
         ``tplat_1`` in ``signoff run``.
       * ``seu_mask`` (bench ``seu``, ``signoff run`` at three corners):
         50 fC on each of the 23 nets other than D, P and the rails, for both
         stored bits, gives ``unmasked`` 0 while the struck copy flips in 23
         of 46 injections at typical and slow and 25 at fast.
       * The critical charge of every node at typical, shared nodes marked,
         is in the ``tplat_1`` datasheet (``python -m
         nipla.study.critical_charge`` on commit 1e8e02d). A P inverter
         output takes 18 to 23 fC to flip its own copy. Q itself crosses half
         of VDD at 18.4 fC (bit 1) and 22.7 fC (bit 0) and then recovers.
         ``seu_mask`` judges Q after it settles, so no spec row covers a
         downstream latch that is open during that glitch.
       * pending: upset benches for ``tplatv_1`` and the generators, with
         those cells (no issue yet)
   * - R3
     - ``remove_buffers`` in global placement deletes every cell whose
       function equals its input, so the kit delay cells between the four
       ``pl_pgen_1`` go (all phases rise together) and so do ``setf_1`` and
       ``setf_2``. ``buffer_ports`` adds buffers on D and Q, which breaks LVS
       against the generator's netlist, and the Icarus test fails on a correct
       chain because kit delay cells have zero delay in Verilog.
     - high
     - A PRE_GLOBAL_PLACE hook sets dont_touch on the delay cells, the
       ``setf`` instances and the phase nets. DONT_BUFFER_PORTS = 1, and
       FILL_CELLS holds fill cells only. A test holds the routed instances and
       nets to the generator's, block schematics come only from the generator,
       phase delays sit inside our own phase cells, and the Icarus phase
       models carry explicit delays.
     - * ``flow/tmr_chain32/config.mk`` and ``flow/nipla_demo/config.mk``:
         the compiler's netlist goes in as the synthesis result, hooks before
         floorplan and global placement set dont_touch on the generators, their
         CLK fan-in (kit delay cells and buffers) and the phase nets, a hook
         before clock tree synthesis keeps CLK and the phases out of it,
         DONT_BUFFER_PORTS is 1 and FILL_CELLS holds fill cells only.
       * ``tests/test_block.py``, run by ``make routed`` after ORFS, holds the
         routed instances and nets to the compiler's netlist.
       * ``tests/test_chain_icarus.py`` runs the generated chain in Icarus
         with explicit phase delays (chain note, section Quick test).
   * - R4
     - A race shortens the chain but leaves the stream clean. Forward phase
       order gives a clean PRBS-15 at a latency of 11 and N = 8 one at 28, and
       a self-synchronising or best-lag compare counts no errors in either.
     - high
     - ``chain.errors`` compares each output with the input exactly 32 cycles
       earlier. The input is launched a fixed time after CLK, so the latency
       is 32 at every corner, and every stored bit is read after a clock stop.
     - * ``tests/test_chain_icarus.py`` compares each output with the input
         exactly 32 cycles earlier after a launch at the flip-flop's
         clock-to-Q. A forward-order variant made in the test gives 21 errors
         there and a clean stream at 11 cycles, so the compare catches the
         race in Icarus.
       * ``chain_shift`` (bench ``chain`` on the extracted ``tmr_chain32``,
         launch from a kit ``sg13g2_dfrbpq_1``, 16 outputs compared at exactly
         32 cycles after 32 to fill, then all 42 stages read after a clock
         stop): no errors and latency 32 at every corner in ``signoff run``
         in ``.ci/run`` on commit 24d8ebd (chain note, section Chain bench).
       * The two chain faults against ``chain_shift`` (``forward_phases_chain``
         and ``n8_unguarded_chain``) run only at a release, and ``signoff run
         --release`` has not been run. By hand at typical on a patched copy
         of commit 24d8ebd (``make chain block-tmr_chain32``, ``signoff
         extract``, then ``benches/chain.py`` with signoff's environment),
         the forward order gave 29 errors and a clean stream at latency 11,
         and N = 8 gave 24 errors and a clean stream at latency 28.
   * - R5
     - A guard gate is a C-element, so swapping its direct and delayed inputs
       only reorders transistors in series stacks. Both orders block a 380 ps
       glitch and pass a 400 ps pulse, 0.5 to 2 ps apart, so no bench catches
       the planted swap and the fault check fails.
     - high
     - The swap is planted in the layout and must fail LVS. The bench fault
       bypasses the delay instead, after which a 300 ps glitch passes.
     - * pending: the ``setf_1`` swap fault (lvs) and the bypass fault (setf
         bench), added with ``setf_1`` in the rest of the core (no issue yet)
   * - R6
     - With the keeper of copy B cut, a written 1 still reads 0.97 V after
       3 us and 0.82 V after 10 us at the slow corner, so a hold of a few
       nanoseconds passes.
     - medium
     - After each write the copy holds against D opposite and a 2 fC
       disturbance and must recover to within 10 % of the rail. It then holds
       1 ms with the clock stopped. The planted cut is in the keeper.
     - * ``copy_test`` (bench ``copies``, ``signoff run`` at three
         corners): each copy writes both values, recovers from 2 fC within
         10 % of the rail and holds 1 ms with the clock stopped, while the
         other two storage nodes are held apart.
       * Faults ``keeper_cut_lvs`` and ``keeper_cut_copy_test`` (patch
         ``keeper_cut_b``, a break in the Activ between ``qb`` and its
         keeper) fail lvs and ``copy_test`` in ``signoff run``. With the
         planted cut, copy B already misses the 2 fC recovery at every
         corner, before the 1 ms hold.
   * - R7
     - 7x7 tables, full constraint searches and one ngspice process a point
       come to about 16,000 runs for 11 cells at three corners. At 0.7 to
       2 CPU-s a run, that is about 130 minutes on 2 cores against a budget of
       15.
     - high
     - Our own 5x5 index values (loads to 60 fF, 120 fF for the
       double-drive cells and 200 fF for phase drivers), both edges measured in one run, constraint searches started
       from the neighbouring result and stopped at 2 ps, and one ngspice
       process for each cell and corner. CI prints the time of each stage, and
       each issue reports the total on 2 cores.
     - * ``python -m nipla.char`` on commit 65daa7d: 5x5 tables, both edges
         in each run, 3x3 constraints from warm-started searches that stop
         at 2 ps, one process for each cell and corner. Both cells at three
         corners took 187 s on two cores (``taskset -c 0,1``).
       * ``.ci/run`` on a clean clone of commit 4250ade on two cores: the
         characterisation stage of six cells took 1,163 s.
       * ``.ci/run`` on a clean clone of commit 169c18e on two cores, with
         searches that start from a plane through three neighbours and holds
         that start from the window search's trials, and ``pl_phgen4_1`` run
         on a cross of nine points: seven cells in 770 s. Projected to the
         eleven cells, about 19 minutes, so the 15-minute budget is not met
         yet (see the characterisation note, section Run time).
   * - R8
     - ``chain_shift`` over 200 cycles costs about 26 CPU-minutes at three
       corners, and each chain-generator fault needs ORFS, extraction and a
       chain run of about 12 minutes. The N = 8 fault stops at the compiler's
       guard, and a crash is no catch.
     - high
     - The chain bench runs 80 cycles (32 to fill, 48 compared). In CI both
       chain faults are judged by ``timing_rule``, which reads the phase order
       and N of the generated netlist, and ``chain_shift`` judges them only at
       a release. The N = 8 patch removes the guard as well. Mismatch samples
       run on one generator and its phase net, and critical charge per node
       moves to the study.
     - * The chain bench was timed first, by hand at slow (the bench of
         commit b2aa6ae): about 4 s a simulated nanosecond on one core, so 80
         cycles would take about 12 minutes a corner. It compares 16 outputs after 32 to fill, the least the plan
         allows (chain note, section Chain bench).
       * Both chain faults are judged in CI by the timing rule's structural
         part on the generated netlist (faults ``forward_phases_order`` and
         ``n8_unguarded_order``), because ``timing_rule`` fails on the clean
         chain (pending) and so cannot be turned from pass to fail.
       * Mismatch runs on one generator and its phase net (bench ``pgen``).
       * pending: critical charge per node in the study, outside CI (no issue
         yet)
   * - R9
     - For the 32-bit chain at typical, the phase lines take about 720 fJ a
       cycle, but the stages' P inverters (about 440 fJ), the generators'
       output stages (about 640 fJ) and their delay logic (about 360 fJ) bring
       the clock energy to about 2.2 pJ. Power model (2) with only the line
       capacitance in C_clk accounts for about 34 % of it.
     - medium
     - C_clk of each phase counts the wire, each stage's P-pin capacitance
       plus its internal energy over V squared, and the generator's own
       energy. The model is compared at one point with supply-current
       integration.
     - * The Liberty of ``pl_lat_1`` carries the P-pin capacitance (3.3 fF
         at typ) and the internal energy of P with and without a change of Q,
         and that of ``pl_pgen_1`` the energy of one pulse (159 fJ at typ into
         120 fF), from ``python -m nipla.char`` on commit 65daa7d. signoff's
         arcs check compares the capacitance and energy of ``pl_lat_1`` with
         ngspice within a factor of 1.35.
       * pending: comparison with supply-current integration in the study,
         outside CI (no issue yet)

Found while building
--------------------

Cases found by our own runs after the reviews, in the same form.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The phase pulse of the first ``pl_pgen_1`` was too wide for the paper's
       timing rule at the slow corner. On its extracted netlist it was 370 ps
       at the far latch of a phase line with 11 ``tplat_1``, against a top of
       500 - (t_CQ + t_hold) = 328 ps, so the rule held only up to 461 MHz.
       The pulse was formed ahead of a three-stage taper, and a shorter chain
       gave a runt at the fast corner.
     - high
     - The pulse is formed by a NAND of two equal buffers, one on CLK and one
       on the delayed copy, that drives the output inverter directly, and the
       chain is five stages long. The far pulse is 303 ps at the slow corner
       and 110 ps at the fast corner.
     - * ``python -m nipla.study.pulse_budget`` on commit 29a2aa3 (pulse
         width note, section Results): every corner inside the window, 25 ps
         under the paper's top at the slow corner (526 MHz) and 22 ps over the
         least write pulse at the fast corner, where the pulse peaks at 0.89
         of VDD.
       * The generator now ends its pulse with a replica of one copy's write
         (G1). ``python -m nipla.study.pulse_budget`` on commit ded38b0 gives
         272 ps at the far latch at the slow corner and 459 ps for
         Tp + t_CQ + t_hold, with all three copies judged (pulse width note,
         section Results).
       * ``timing_rule`` on the routed chain (chain note, section Timing rule)
   * - B2
     - The replica that ends the pulse of ``pl_pgen_1`` is built from single
       devices of the least size. Over 30 mismatch samples at slow its width
       at the far latch spreads from 212 to 335 ps (sigma 31 ps), three times
       the spread of the delay-chain generator, and the widest sample puts
       Tp + t_CQ + t_hold about 50 ps over the 470 ps budget on its line.
     - medium
     - Not fixed yet. Larger replica devices with their load gates in
       proportion, weighed against the width's growth from fast to slow.
     - * ``pgen_margin_mismatch`` (bench ``pgen``, ``signoff run`` on commit
         ded38b0): least margin 37.7 ps over the 30 samples, so the row holds
         (pulse width note, section On the routed chain).
       * pending: row ``pulse:pl_pgen_1:mismatch_width``. ``pl_phgen4_1`` draws
         its replicas with 1.40 um write devices in three fingers and a
         1.96 um reset, against 0.60 and 0.15 um and 0.30 um in
         ``pl_pgen_1``, but its spread under mismatch is not measured yet.

Review of the phase generator plan
----------------------------------

One reviewer, who had the requirements, the plan with the design note of
``pl_phgen4_1`` and the measured chain and pulse notes, worked cases at the
limits, under errors and across mode changes. The severities are the
reviewer's.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - G1
     - The slow budget took t_hold = -143 ps from the Liberty of ``tplat_1``,
       which was judged at Q. The rule-margin study found one copy flipping
       56 ps above the bound built from it, so t_CQ + t_hold of all three
       copies was estimated at 246 ps, and four spacings of 305 + 246 ps take
       2204 ps of the 2000 ps period at the slow corner.
     - high
     - Setup, hold and least pulse width of ``tplat_1`` are judged at ``qa``,
       ``qb`` and ``qc`` as well as at Q, in the Liberty and so in the rule
       bench. The pulse of ``pl_pgen_1`` is ended by a replica of one copy's
       write, so its width follows the latch's write time, and a stronger
       voter was measured and not taken.
     - * ``tests/test_char.py``: a copy that misses while Q does not sets
         setup, hold and pulse width, with the copies in both orders.
       * The all-copies hold of the Liberty at slow is -92 / -100 ps at the
         fastest slews (D rise / fall) in ``make views`` on commit ded38b0,
         against -103 / -106 ps judged at Q on commit 07f05ff. Judged with
         the study's edges,
         Tp + t_CQ + t_hold at slow is 459 ps against 470 ps (pulse
         width note, section Results).
       * ``timing_rule`` on the re-routed chain in ``signoff run`` on commit
         ded38b0: the cells leave 40 to 51 ps in every gap at slow, and the
         rule fails there by 40.8 ps on the spacing of the delay cells
         (chain note, section Timing rule; pending).
   * - G2
     - At the slow corner the last stage is on phase 3 and Q settles about
       1705 ps after CLK. A ``setf`` that blocks a 380 ps glitch adds at
       least that much, so Q settles after the next CLK edge, where the chain
       bench and a downstream kit flip-flop read it.
     - high
     - The chain captures its output on the filtered clock, or its last
       stage moves to an earlier phase, and the rule bench checks that Q
       settles before the edge that reads it, through ``setf``.
     - * pending: ``setf_1`` and ``setf_2`` and the chain's input stage
         (pending row ``review2:C3``; no issue yet)
   * - G3
     - At slow the wrap is what four pulses and three gaps leave of the
       period. One pulse former at the widest of 30 mismatch samples takes
       22 ps, a 505 MHz clock takes the rest, and at 558 MHz phase 1 rises
       before phase 4 falls, so the phases overlap.
     - medium
     - Phase 1 starts only after CLK has risen, phase 4 has fallen and a gap
       has run. The datasheet states the highest clock at slow, with a bench
       case just above it that must fail, and the rule bench runs with
       mismatch samples at slow.
     - * ``pl_phgen4_1`` starts phase 1 from a NOR3 of P4, R4 and a CLK
         request, so it waits for phase 4 (phase controller note, section
         Circuit). The ``phgen`` bench runs a 2 GHz clock and a clock 3 %
         above the highest clock at every corner, and the rows
         ``phgen_fast_overlap``, ``phgen_above_overlap`` and
         ``phgen_above_waits`` bind them. The highest clock at slow is
         ``phgen_fmax`` (phase controller note, section Results).
       * pending: the rule under mismatch (issue: tmr_chain32 on
         pl_phgen4_1)
   * - G4
     - At slow the far latch lies about 160 ohm and 172 fF from the driver,
       so its P falls about 19 ps after the driver's. A gap timed from the
       near end is 19 ps short at the far latch, and the rule bench on the
       capacitance-only extraction, where the 11 latches share one P node,
       cannot see it.
     - medium
     - Each phase starts from the fall of the previous line's far end,
       brought back on a return wire. The chain is extracted with resistance
       and each gap is measured at the two stages' own P pins.
     - * ``pl_phgen4_1`` starts each phase from a NOR of the previous
         phase's output and its R pin, so the far end's fall sets the gap. The
         ``phgen`` bench ties each R pin to the far end of the phase line
         model and reads every gap there (row ``phgen_gap_margin``).
       * pending: the chain extracted with resistance, with its gaps at each
         stage's own P pin (issue: tmr_chain32 on pl_phgen4_1)
   * - G5
     - A stand-in ``tplatv_1`` needs 273 ps at slow. With the fast-corner
       write scaled by the latch's ratio, a pulse wide enough at fast is 343
       to 358 ps at slow, above the 310 ps top, and with the all-copies hold
       of G1 the slow window is empty.
     - medium
     - The feedback of ``tplatv_1`` is released while P is high, so a write
       never fights the voter, and ``pgen_margin`` and the rule run on a
       ``tplatv_1`` chain at all three corners.
     - * pending: ``tplatv_1`` (pending rows ``brief:cell:tplatv_1`` and
         ``review2:C2``; no issue yet)

Where the brief does not hold
-----------------------------

Two premises of the customer's brief turned out not to hold, and the plan
departs from them. The brief plants a swap of the direct and delayed inputs of
``setf_1`` as a swap of asymmetric pins. In a guard gate those two inputs are
symmetric in function, so the swap moves the filter by a picosecond or two and
only LVS can see it (R5, and the architecture, section Faults). The brief also
asks for k = 4 with N = 8 in the block (requirement 6). No phase order makes
that chain free of races, because four phases can order at most three plain
stages in a group (L1, and the architecture, section Phase order and
grouping). The block is built with N = 3, and the N = 8 row stays pending.

Second review
-------------

A second review read the plan and the specification and filed four cases
without simulating them. We ran the shortest simulation that shows each case
where the part exists in some form, on stand-in schematics for cells that are
not drawn yet (``python3 nipla/study/feedback_voter/run.py`` on commit 3e12c15,
where the folder was still named ``nipla/study/review2``, and
``python -m nipla.study.pulse_width`` on commit 061322b). The rule that each case sets is kept
with the part on the pending list until the part is built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - In ``tplatv_1`` as planned, one voter drives every copy's keeper. A
       50 fC strike (5 ps rise, 50 ps fall) on that voter's output during a
       hold flips all three stores and Q, and they stay flipped. The case
       holds at the typical and slow corners for both stored values on
       stand-in schematics.
     - high
     - Each copy of ``tplatv_1`` gets its own feedback voter, apart from the
       voter that drives Q. On the stand-in the same strike on one feedback
       voter leaves the bit in all four runs, and the struck copy is
       rewritten. The upset and copy benches must run on ``tplatv_1`` too,
       with a strike on every voter node.
     - * ``python3 nipla/study/feedback_voter/run.py`` (stand-in schematics)
       * pending: ``tplatv_1`` with per-copy feedback voters, and the upset
         and copy benches on it (no issue yet)
   * - C2
     - With a voter in the keeper loop, a pulse that ends before the voter
       has switched lets the keepers restore the old bit. On the stand-in
       with per-copy voters the least write pulse at the slow corner grows
       from 152 to 273 ps (writing 1) and from 130 to 204 ps (writing 0),
       against a far-end pulse of 290 ps from ``pl_pgen_1``.
     - high
     - Not fixed yet, because ``tplatv_1`` is not drawn. The rule is that the
       pulse width is set from the larger least write pulse of ``tplat_1``
       and ``tplatv_1``, and ``pgen_margin`` and the timing rule run for a
       ``tplatv_1`` chain before ``pl_phgen4_1`` is drawn.
     - * ``python3 nipla/study/feedback_voter/run.py`` and
         ``python -m nipla.study.pulse_width`` (schematic estimates)
       * pending: ``pgen_margin`` on a ``tplatv_1`` phase net (no issue yet)
   * - C3
     - A CLK filter that blocks 380 ps delays CLK by about 600 ps at the slow
       corner. With the generator's own delay, phase 4 can close after a kit
       flip-flop has launched the next input bit, so stage 1 takes it a cycle
       early. Without the filter our generator alone takes 312 ps from CLK to
       the far latch at the slow corner.
     - high
     - Not run, because ``setf_1`` is not drawn. The rule is that the
       signed-off chain has ``setf`` in its CLK path, captures D in an added
       phase-1 input stage launched at the kit flip-flop's clock-to-Q, and
       states the setup and hold of D against CLK.
     - * pending: ``setf_1`` and ``setf_2``, and the chain's input stage
         (no issue yet)
   * - C4
     - Thirty mismatch samples above zero can pass with a mean margin of two
       sigma, when one latch in 44 fails to write. A 32-bit chain has about
       126 latches, so about three copies would not write, and the voter
       hides them. A least write pulse judged at Q hides a weak copy the same
       way.
     - medium
     - Not run, because the mismatch bench is not written. The rule is that
       the write is judged at each copy's storage node, and that the mean less
       a sigma count derived from the longest supported chain stays at or
       above zero, besides the 30 samples of the specification.
     - * ``pgen_margin_mismatch`` (bench ``pgen``) judges the write at each
         copy's storage node over 30 samples at slow (pulse width note,
         section On the routed chain).
       * pending: the mean less a sigma count derived from the longest chain
         (pending row ``review2:C4``; no issue yet)

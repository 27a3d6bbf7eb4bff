Phase controller pl_phgen4_1
=============================

``pl_phgen4_1`` drives the four phase lines of a chain. For each rising edge
of CLK it gives one pulse on P1, P2, P3 and P4 in turn. Each line's far end
comes back to the cell on its R pin, and a phase starts only once both ends
of the line before it have fallen, so two phases cannot overlap at any corner
or clock rate. Phase 1 waits for the same condition on the phase 4 line, so a
clock that is too fast for the sequence delays phase 1 and drops edges
instead of racing. No kit delay cell or buffer sets a phase.

Circuit
-------

Each phase has its own pulse former, built as the one of ``pl_pgen_1``: a
start net ``go``, a replica of one latch copy's write, a sense inverter, a
late buffer, a pulse NAND and a 40-finger output inverter. The pulse starts
when ``go`` rises, through the NAND and the output inverter, and ends when
the replica has been written and ``late_b`` falls. While ``go`` is low a pMOS
resets the replica.

* Phases 2 to 4 take ``go`` from a NOR of the previous phase's output and its
  R pin. The R input sits next to the output in the pMOS stack, because the
  far end falls last. An R pin that is left open is held low by a weak
  pull-down (0.15 um by 2 um), and the phase then starts from the near end.
* Phase 1 takes ``go`` from a NOR3 of ``ask_b``, P4 and R4. A CLK edge sets a
  request latch through an nMOS stack of CLK and CLK delayed by three
  inverters, and the latch is cleared once the phase 1 replica has been
  written. ``ask_b`` falls when the request is set, the replica of phase 4
  has been written in this sequence and the lines of phases 2 and 3 are low
  with their replicas written. Phase 1 therefore starts when the last of CLK,
  P4 and R4 allows it, and an edge that comes while phases 2 or 3 run is not
  lost but waits.
* The request latch powers up clear: a MOS capacitor holds ``req_b`` to VDD
  while the supply ramps.

What sets the timing
--------------------

The gap from the fall of one line's far end to the rise of the next one's is
the latency of three gates (the start gate, the NAND and the output inverter)
and the line. It must be at least t_CQ + t_hold of ``tplat_1`` at every
corner (187 ps at slow in the pulse budget), and the pulse width plus the gap
must fit a quarter of the 2 ns period at slow. The replica sets the width, as
in ``pl_pgen_1``, and its reset must finish within the previous phase's pulse,
so its reset pMOS, the sense inverter's nMOS and the late buffer's pMOS are
sized for a fast reset.

Bench
-----

The ``phgen`` bench (``benches/phgen.py`` with ``nipla/phases.py``) stands in
for signoff's logic and arcs checks. Each output drives the phase line model
of the pulse width note (section Phase line model): 129 ohm between 21 fF at
each end, the P pins of 11 ``tplat_1`` at the far end, and the R pin of the
phase on the far end. Widths and gaps are read at 50 % of VDD at the far end.
At each corner it makes four runs:

* Main: from the cell's op point, two CLK edges at 500 MHz. The first
  sequence gives the width and peak of each phase and the three inner gaps,
  and the rise of the second P1 gives the wrap. All 44 latches are simulated.
* Stops: the supply ramps up in 10 ns with CLK low, then one edge, CLK held
  high for 100 ns and low for 100 ns, and one more edge.
* Fast: a 2 GHz clock, so that every edge waits for phase 4. The time from
  one P1 to the next is the sequence period.
* Above: 3 % above the highest clock, for five edges.

The stops, fast and above runs only count pulses and time whole sequences,
so the latches of each line are lumped into their P pin capacitance from the
Liberty. In the main run, ten of the eleven latches of each line lumped in the
same way raised the lowest peak at typical by 0.017 of VDD and the least gap
by 3.5 ps, against the run with all eleven (``python -m nipla.study.phases
--schematic --real 1`` and ``--real 11`` at typical and slow, on the hand
schematic of the uncommitted tree of commit 0c7ebe3, before the tap
inverters), so the main run keeps them all.

The main, fast and above runs start from the op point of the cell at rest. A
run of the cell alone finds it first from the resting levels of its latching
nets, its levels are checked, and they seed the op point of each run. From a
supply ramped up in 1 ns the extracted cell gave pulses on P2 to P4 before the
first edge.

The highest clock is the lower of two: the one whose period equals the
sequence period, above which phase 1 waits and edges are dropped, and the one
at which the widest pulse and t_CQ + t_hold of ``tplat_1`` fill a quarter of
the period (the right side of the reference paper's rule, as the rule bench
reads it). t_CQ + t_hold and the least write pulse of ``tplat_1`` come from
the pulse budget record.

.. list-table::
   :header-rows: 1
   :widths: 24 40 36

   * - Row
     - Figure
     - Bound
   * - ``phgen_width_margin``
     - least width at the far end less the least write pulse
     - at least 0 ps
   * - ``phgen_gap_margin``
     - least inner gap or wrap less t_CQ + t_hold
     - at least 0 ps
   * - ``phgen_peak``
     - lowest peak at the far end
     - at least 0.95 of VDD
   * - ``phgen_sequence``
     - pulses out of place in the main run
     - none
   * - ``phgen_overlap``
     - phases that rise before the one ahead has fallen, main run
     - none
   * - ``phgen_stops``
     - pulses out of place in the stops run
     - none
   * - ``phgen_startup``
     - pulses before the first edge of the stops run
     - none
   * - ``phgen_fast_overlap``
     - overlapping phases at 2 GHz
     - none
   * - ``phgen_above_overlap``
     - overlapping phases 3 % above the highest clock
     - none
   * - ``phgen_above_waits``
     - edges whose P1 waited for R4, 3 % above the highest clock
     - at least 1
   * - ``phgen_fmax``
     - highest clock at the slow corner
     - at least 500 MHz

The tests of ``tests/test_phases.py`` hold the bench's measures to cases
just past each bound, pick the narrowest phase and the least gap with unequal
values in either order, and fail on garbled waves, a missing corner, a
missing budget record and a missing Liberty.

Results
-------

``python -m nipla.study.phases --record doc/phases.json`` on commit 4a340d8
runs the bench's four runs at each corner on the extracted cell and writes
``doc/phases.json``, from which the datasheet page takes its table:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
     - fast_1p32V_m40C
   * - Width of P1 at the far latch (ps)
     - 200
     - 326
     - 128
   * - Width of P2 to P4, least (ps)
     - 178
     - 290
     - 114
   * - Least write pulse of ``tplat_1`` (ps)
     - 111
     - 176
     - 79
   * - Width margin (ps)
     - 67
     - 114
     - 36
   * - Inner gap, least (ps)
     - 172
     - 264
     - 119
   * - t_CQ + t_hold of ``tplat_1`` (ps)
     - 116
     - 187
     - 82
   * - Gap margin (ps)
     - 56
     - 77
     - 36
   * - Lowest peak (share of VDD)
     - 0.95
     - 1.02
     - 0.88
   * - Sequence period (ps)
     - 1892
     - 2827
     - 1241
   * - Highest clock (MHz)
     - 529
     - 354
     - 806

Every edge gives one sequence in turn, no phase overlaps another in any run,
and neither power-up with CLK low nor CLK held high or low for 100 ns gives a
pulse. Above the highest clock phase 1 waits for R4 and edges are dropped.

Two rows are missed and stay in ``signoff/pending``:

* ``phgen_peak``: at the fast corner the pulses are 114 to 129 ps wide at
  the far latch and peak at 0.88 to 0.92 of VDD in the first sequence, whose
  latches all take new data. The width grows 2.5 times from the fast to the
  slow corner, against 2.24 for the least write pulse of ``tplat_1``, so a
  pulse wide enough to reach 0.95 at fast would lengthen the slow sequence
  further.
* ``phgen_fmax``: at the slow corner the sequence takes 2827 ps, so the
  highest clock is 354 MHz against the 500 MHz of the chain. The wiring of
  each ``go`` (23 to 33 fF) and of ``late_b1`` (31 fF) makes the extracted
  pulses and gaps longer than the schematic's (section Second simulation). The wrap from the fall of R4 to the rise of P1 takes
  about 670 ps, against 264 ps for an inner gap, because the ready NOR3 and
  the ``wrote4`` tap drive 75 and 59 fF of wire through 1.26 um and 0.98 um
  pMOS, so ``ask_b`` falls after R4 when phase 1 waits. A buffer after the
  ready NOR3 and a three-finger ``wrote4`` tap are the next fix. Four
  spacings of the present width and gap alone take 2216 ps at slow, so the
  pulses must also get narrower there, which the fast corner's peak does not
  allow with the present tracking.

Routing
-------

The spare ``pl_phgen4_1`` of ``nipla_demo`` routes with no violation left,
with each R pin on its own phase's port net (routed blocks note). With the R pins
as Metal2 stubs only, the detailed router kept six Metal2 spacing violations
at R1 to R3; the Metal3 pads on them removed those (layout note, section
pl_phgen4_1). Pin access is slow: ``flow/scripts/pin_access.tcl`` with
``NIPLA_PA_MASTERS=pl_phgen4_1`` on the placed demonstration block of commit
4a340d8 took 370 s on one thread for the one instance, against 15 to 20 s for
``tplat_1`` or ``pl_pgen_1``, and the global routing step of the block took
356 s in ``make block`` on the tree of that commit on eight cores. Its P
pins are the three Metal1 levels and the 40 straps of each output inverter
(84 rectangles a pin), over 961 Metal1
rectangles of obstruction. In a trial whose generator is not kept, P pins
without the straps left the router no access point for P1 at all.

Second simulation
-----------------

``python -m nipla.study.phases --cross-check`` on commit 79f80ce (before the Metal3 pads of the R pins) runs the
stops run of the bench, which starts from power-up and needs no op point, on
the hand schematic and on the extracted cell at typical (the schematic's op
point at rest came out with the request latch set and ``go1`` at mid-rail, a
metastable state that the bench rejects). The first sequence gave:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure (ps)
     - Schematic
     - Extracted
   * - Gap from P1 to P2
     - 157.3
     - 179.4
   * - Gaps from P2 to P3 and P3 to P4
     - 159.1, 159.1
     - 185.3, 175.2
   * - Widths of P1 to P4
     - 171.9, 165.2, 166.0, 167.0
     - 204.1, 180.0, 179.3, 179.2

The extraction lengthens the gaps by 10 to 16 % and the widths by 8 to 19 %,
which the wiring of the ``go`` nets (23 to 33 fF) and of ``late_b1`` (31 fF)
accounts for; the figures are of the same size and sense in both, so the
bench measures what the schematic predicts.

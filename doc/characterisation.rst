Characterisation
================

The Liberty files in ``lib/`` come from our own ngspice runs on the netlists
that ``signoff extract`` writes, with the kit's ``.spiceinit`` and
``cornerMOSlv``. ``make views`` extracts the cells, runs ``python -m
nipla.char``, which writes one JSON record per cell and corner under
``build/char/``, and then writes ``build/lib/nipla_CORNER.lib`` with
``nipla.char.liberty`` and the Verilog views with ``nipla.verilog``. Both
generated files say so in their first lines, and ``[[rebuilt]]`` holds the
committed copies to the rebuilt ones.

Method
------

Every input is a straight ramp whose full swing takes the 20-80 % slew divided
by 0.6. Delays are taken at 50 % and slews between 20 and 80 %, as in the
kit's Liberty. Each run puts many instances of one cell into one transient,
each with its own supply source, input sources and load, so that one ngspice
process holds many measurements. Each cell and corner is one job, and the jobs
run in a pool of ``nproc`` processes with one ngspice thread each.

The internal step is capped at 10 ps in the delay runs. In ``python -m
nipla.study.char_settings`` on commit aeea887, the 20-80 % rise of Q of
``pl_lat_1`` into 1 fF at typ was 24.3 ps with a 2 ps cap, 25.2 ps with 10 ps
and 28.1 ps with 20 ps. The constraint trials use a 20 ps cap, which in the
same run kept every setup and hold of the typical corner within 3.1 ps of a
run with a 10 ps cap.

.. list-table:: Table indices
   :header-rows: 1
   :widths: 30 70

   * - Index
     - Values
   * - Input slew, delay and power tables
     - 0.01, 0.05, 0.15, 0.4, 1.0 ns
   * - Load, ``pl_lat_1``, ``tplat_1`` and ``maj3_1``
     - 1, 4, 12, 30, 60 fF (``max_capacitance`` 60 fF)
   * - Load, ``pl_lat_2`` and ``maj3_2``
     - 1, 4, 12, 30, 60, 120 fF (``max_capacitance`` 120 fF)
   * - CLK slew, ``pl_pgen_1``
     - 0.01, 0.05, 0.1, 0.2, 0.4 ns (``max_transition`` 0.4 ns)
   * - Load, ``pl_pgen_1``
     - 5, 20, 60, 120, 200 fF (``max_capacitance`` 200 fF)
   * - Slews of D and P, constraints of ``pl_lat_1``, ``pl_lat_2`` and ``tplat_1``
     - 0.01, 0.15, 1.0 ns (3x3)

pl_lat_1
--------

A write run at each input slew drives the five loads. P opens the latch with
D at the opposite level (P to Q, both edges), and then P stays high while D
rises and falls (D to Q). Each event has a window of the ramp plus 1.5 ns, in
which the supply energy is integrated. The internal energy of an event is that
energy less the leakage over the window and, where Q rises, less C V squared of
the load. An idle run gives the energy of P pulses that leave Q where it is,
and of D moving while P is low, and the pin capacitance as the charge into the
pin over the swing.

Setup and hold are taken against the falling edge of P, which closes the
latch. A trial holds P high from the start, moves D a given lead ahead of the
50 % point of P's fall, and reads Q 1 ns after the last ramp. Q has taken D
when it lies within 10 % of the new rail. Q has kept its level when it lies
within 10 % of the old rail and never moved by more than 40 % of the swing in
between. The same trial serves both constraints. Setup is the least lead at
which Q takes D, and hold is the negated largest lead at which Q keeps its
level. Where the two leads lie more than 4 ps apart, a second search finds the
hold. The least pulse width is the narrowest high pulse on P that writes both
levels over the opposite one, and a pulse narrower than its ramp keeps the
slope and peaks below the rail.

Every search is a bisection that stops when its bracket is 2 ps wide and
returns the passing end. The grid is solved in waves of rising index sum, and
a bracket that misses its threshold is widened until it holds. All open points
of a wave run in one ngspice process per round. A point starts from the best
guess at hand:

* the first point of the grid from 0 to 0.2 ns;
* a point with three solved neighbours from the plane through them (a + b - c),
  30 ps either side;
* any other point 50 ps either side of one solved neighbour;
* a hold of the second search from its own setup less the gap between setup
  and hold of a solved neighbour, 20 ps either side, and bounded from the start
  by the leads that the window search already judged, which it does not run
  again.

The least pulse width is one search per slew that passes where both levels
are written, and a level that a narrower pulse already wrote is not run
again. Against the searches of commit 0c7ebe3 this saves 25 to 31 % of the
constraint time of ``tplat_1`` and 40 % of that of ``pl_lat_1`` at typical
(run time below), and no setup, hold or pulse width moved by more than
1.7 ps.

Leakage is the supply current at the operating point of six states (D, P and
Q), where a ``.nodeset`` on Q and on the storage node selects the state.

pl_pgen_1
---------

One rising edge of CLK gives both edges of the pulse, so the Liberty arc from
CLK to P is ``rising_edge`` and ``non_unate``. Its ``cell_rise`` is CLK rising
to P rising, and its ``cell_fall`` is CLK rising to P falling. The energy of
one pulse is split evenly between the two edges, because STA counts each edge
once, and CLK's own falling edge carries the energy of the chain that it
resets.

The CLK slew stops at 0.4 ns. With a 1 ns CLK ramp at the fast corner, the
delay-chain generator's pulse into 200 fF peaked at 0.71 of VDD, against 0.98
at 0.4 ns and 0.94 at 0.6 ns (``python -m nipla.study.char_settings`` on
commit aeea887). The replica of the present generator opens with CLK itself,
so its pulse grows wider with the CLK slew (pulse width note, section What
tracks and what does not). The characteriser fails on any
pulse that peaks below 0.9 of VDD or that is followed by more than 0.1 of VDD
after CLK falls.

The cell has no static logic, so signoff's logic and arcs checks are replaced
by the ``pulse`` bench. It drives 250 um of Metal2 (129 ohm, 21 fF at each end)
with 33 ``pl_lat_1`` P inputs at the far end, and bisects the least write
pulses of one ``pl_lat_1`` and of one ``pl_lat_2`` with the far end's slower
edge. The ``pulse_margin``, ``pulse_margin_double`` and ``pulse_single`` rows
of ``signoff/nipla.toml`` bind its figures. The specification's
``pgen_margin`` rows are judged on the phase net of the routed ``tmr_chain32``
(bench ``pgen``).

pl_phgen4_1
-----------

One rising edge of CLK gives a pulse on each of P1 to P4, so each output has a
``rising_edge`` and ``non_unate`` arc from CLK whose ``cell_rise`` and
``cell_fall`` are the delays to the rise and the fall of that phase. Each R
pin is tied to its own output through a 0 V source, as on a line of no
length, and all four outputs carry the same load. The R pins are inputs with
no arc: in silicon they close the loop from each phase to the next, and an arc
through them would close a loop in STA. Their capacitance is the charge
through the 0 V source while the phase rises, over the swing. The energy of a
sequence is shared evenly by the four outputs, and each share is split between
its two edges. The loads go on to 250 fF (``max_capacitance``), above the
190 fF of a phase line of the 32-bit chain with its return wire.

ngspice finds no operating point of the cell from scratch. From the resting
levels of its latching nets alone it fell back on its transient op in the
extracted cell at typical, which stopped short of rest with 150 uA flowing
into the supply. So the leakage run first ramps the supply up over 10 ns with
CLK held low (and then high), reads every inner net of the netlist 10 ns
later, and starts the operating point from those levels, which ngspice then
solves directly. The stepping warnings of ngspice are let through, an
operating point that needed the transient op fails, and the levels with CLK
low are checked against the expected resting levels (the request latch clear,
the replica of phase 1 reset and those of phases 2 to 4 written). The timing
runs start every instance from those levels as ``.nodeset``. A supply ramped
up from zero in 1 ns instead made P2 to P4 pulse before CLK rose.

Each table point is its own run of one instance, because instances in one run
share its time steps: in a trial at slow on the extracted cell of the tree of
commit 79f80ce, with a script that is not kept, two instances took 2.3 times
as long as one. Only the
nine points of the cross through the middle slew (0.1 ns) and the middle load
(0.1 pF) are run. CLK reaches the outputs only through the request latch, five
gates ahead of any phase's output, so a point off the cross takes its load's
value at the middle slew plus its slew's shift at the middle load.
``python -m nipla.char.phgen --compare`` runs the whole grid against the
cross.

The characteriser fails on any phase that peaks below 0.9 of VDD, that rises
before the phase ahead of it has fallen, that moves above 0.1 of VDD before
CLK rises or that rises above 0.1 of VDD again after its pulse. The
``phgen`` bench stands in for signoff's logic and arcs checks (phase
controller note, section Bench).

``pl_lat_2`` has the P load of ``pl_lat_1``, so a phase line can mix the two,
but its store node carries twice the output gate and it needs a longer pulse.
The bench with ``benches/pulse.sp`` alone (a scratch configuration of the
three cells and the two margin rows, ``signoff run ... --only spec`` on commit
973e0de) gives these figures. The far-end width and the ``pl_lat_1`` figures
are those of the full sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (ps)
     - typ_1p20V_25C
     - slow_1p08V_125C
     - fast_1p32V_m40C
   * - Width at the far end
     - 170.6
     - 267.7
     - 114.7
   * - Least write pulse, ``pl_lat_1``
     - 92
     - 140
     - 66
   * - Least write pulse, ``pl_lat_2``
     - 110
     - 168
     - 78
   * - Margin, ``pl_lat_2``
     - 60.6
     - 99.7
     - 36.7

Both latches need their longest pulse to write a 1.

maj3_1
------

``maj3_1`` is characterised as a combinational cell by ``nipla.char.gate``. Its
Liberty cell has no latch group and no clock pin, and X carries the function
``(A&B)|(B&C)|(C&A)``. Each input has two side states in which X follows it
(for A: B=1, C=0 and B=0, C=1) and two in which X stays (B=C=0 and B=C=1). The
side states are found from the function, so a cell whose function has an
inverting or non-unate input is refused.

A delay run at each input slew holds one instance for every input, following
side state and load, and one at the least load for every input and staying
side state. The input rises and falls once, so every run gives both edges of
X. Each arc is ``combinational`` and ``positive_unate``. At every table point
we keep the slower of the two following side states, and the transition comes
from that same state, because STA applies the arc to any side state. The
internal energy is written for each following side state with its ``when``,
less the leakage over the window and, where X rises, less C V squared of the
load. The staying states give the input pins' own energy, also with ``when``.

We take the pin capacitance as the largest charge over the swing among the
four side states, at 0.15 ns and the least load. Leakage is the supply current
at the operating point of all eight input states. A delay run that leaves X
more than 10 % of VDD off the rail that the function gives fails.

pl_lat_2 and maj3_2
-------------------

The double-drive cells go through the runs of ``pl_lat_1`` and ``maj3_1``,
with one more load of 120 fF in every delay and energy table and a
``max_capacitance`` of 120 fF, twice that of the unit cells, as the kit
doubles it from ``sg13g2_buf_1`` to ``sg13g2_buf_2``. The other five loads are
those of the unit cells, so the tables of the two drives can be read at the
same points. The constraint searches of ``pl_lat_2`` judge its single storage
node as those of ``pl_lat_1`` do.

tplat_1
-------

``tplat_1`` goes through the same runs as ``pl_lat_1``, with ``nipla.char.latch``
and the same indices, constraint slews and pass rules. Q is the output of the
voter, which hides a copy that missed, so every setup, hold and pulse width
trial also reads the three storage nodes (``qa``, ``qb`` and ``qc``, each the
complement of Q) at the moment Q is read. A trial has taken D only when Q and
every storage node lie within 10 % of their new rails, and has kept its level
only when all of them lie within 10 % of the old ones and Q never moved by
more than 40 % of the swing. ``pl_lat_1`` is judged at its single storage node
in the same way. The copies of ``tplat_1`` are not alike, because ``qa``
carries the most wiring (study note, section Timing rule against the first
failing Delta). Judged at all three copies, setup and the least pulse width
grow by up to 83 ps at slow, and the hold by up to 28 ps, against the same
searches judged at Q (``make views`` on commit ded38b0 against commit
07f05ff). Every hold of ``tplat_1`` then needs the second search, because the
copies disagree between setup and hold.

In the leakage run the ``.nodeset`` sets all three storage nodes. A nodeset on a missing node is
dropped by ngspice without a word, so the characteriser fails when one of the
three is not a net of the extracted netlist.

Results
-------

``make views`` on commit 65daa7d. Delays at an input slew of 0.05 ns into
4 fF (``pl_pgen_1``: into 120 fF). Setup and hold at the fastest slews of D
and P, rise / fall.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
     - fast_1p32V_m40C
   * - ``pl_lat_1`` P to Q, rise / fall (ps)
     - 94 / 124
     - 141 / 189
     - 69 / 86
   * - ``pl_lat_1`` D to Q, rise / fall (ps)
     - 115 / 119
     - 176 / 181
     - 82 / 81
   * - ``pl_lat_1`` setup (ps)
     - 74 / 58
     - 116 / 94
     - 52 / 37
   * - ``pl_lat_1`` hold (ps)
     - -63 / -48
     - -101 / -77
     - -42 / -31
   * - ``pl_lat_1`` least P pulse at 0.01 ns slew (ps)
     - 61
     - 100
     - 39
   * - ``pl_lat_1`` D and P capacitance (fF)
     - 2.9 and 3.3
     - 2.8 and 3.3
     - 3.0 and 3.4
   * - ``pl_lat_1`` mean leakage (pW)
     - 166
     - 1012
     - 240
   * - ``pl_lat_1`` internal energy, P to Q rise (fJ)
     - 8.9
     - 7.2
     - 11.1
   * - ``pl_pgen_1`` CLK to P rise / fall (ps)
     - 233 / 403
     - 364 / 631
     - 161 / 276
   * - ``pl_pgen_1`` CLK capacitance (fF)
     - 5.0
     - 4.8
     - 5.1
   * - ``pl_pgen_1`` internal energy of one pulse (fJ)
     - 279
     - 220
     - 350

The ``pl_pgen_1`` rows are those of the replica generator (pulse width
note), from ``make views`` on commit ded38b0. CLK drives the replica as well
as the input inverter, so it presents 2.5 times the capacitance of the
delay-chain generator (2.0 fF at typ on commit 50c8728), and the wider NAND
and output stage take about 45 % more energy a pulse (191 fJ at typ there).

The ``pulse`` bench, in ``signoff run signoff/nipla.toml`` on commit ded38b0,
gave a margin of 78.6, 127.7 and 48.7 ps over the least write pulse of
``pl_lat_1`` at typ, slow and fast, for far-end widths of 170.6, 267.7 and
114.7 ps. The delay-chain generator, on commit 50c8728, gave 85, 149 and
42 ps for widths of 187, 305 and 114 ps, and the earlier generator, on commit
65daa7d, 124, 218 and 70 ps for widths of 226, 370 and 142 ps.

Against the kit latch
---------------------

``python -m nipla.study.latch_compare`` on commit ff94229 runs ``pl_lat_1``
and ``sg13g2_dlhq_1`` through the same bench, both from ``signoff extract``,
at 0.05 ns into 4 fF. The kit's own Liberty is given as a second reference.
It lies 6 to 9 % below the extracted ``sg13g2_dlhq_1``.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 12 14

   * - Corner
     - ``pl_lat_1`` P to Q, rise / fall (ps)
     - ``sg13g2_dlhq_1`` GATE to Q, rise / fall (ps)
     - Ratio
     - Kit Liberty (ps)
   * - typ_1p20V_25C
     - 94.2 / 123.9
     - 184.0 / 195.6
     - 0.63
     - 173.0 / 182.0
   * - slow_1p08V_125C
     - 141.3 / 189.2
     - 284.4 / 304.9
     - 0.62
     - 263.0 / 279.6
   * - fast_1p32V_m40C
     - 68.8 / 85.9
     - 124.6 / 134.7
     - 0.64
     - 117.8 / 125.8

The ratio is that of the slower edges. ``pl_lat_1`` takes 19.96 um2 against
30.84 um2.

Checks of our own
-----------------

``tests/test_char.py`` compares the measures with hand values on ideal cells
in ngspice: the 50 % delay of 10 kohm into 10 fF against ln 2 RC (within 2 %),
the supply energy of an ideal inverter into 10 fF against C V squared while
its output rises and against zero while it falls (within 2 %), and the charge
into a 5 fF input against C V (within 1 %).

Run time
--------

``taskset -c 0,1 python -m nipla.char --jobs 2`` on commit 65daa7d took 187 s
for both cells at the three corners. A ``pl_lat_1`` job took 83 to 94 s, of
which the constraint searches take about two thirds, and a ``pl_pgen_1`` job
27 to 33 s. The records came out byte for byte the same as those of an 8-core
run.

In ``make views`` on commit ded38b0 on eight cores, a ``tplat_1`` job took
281 to 307 s, against about 200 s when its constraints were judged at Q,
because its searches took 95 to 97 rounds instead of 65 to 75 and every hold
needed the second search. A ``pl_lat_1`` job took 97 to 107 s, a
``pl_pgen_1`` job 66 to 68 s and a ``maj3_1`` job 53 to 55 s. That is about
1,540 CPU-seconds for the four cells at three corners, or about 13 minutes on
two cores.

In ``.ci/run`` on a clean clone of commit 4250ade on two cores
(``taskset -c 0,1``), the characterisation stage of the six cells took 1,163 s.
The jobs took, at the three corners:

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Cell
     - One job (s)
     - Three corners (CPU-s)
   * - ``tplat_1``
     - 306 to 341
     - 983
   * - ``pl_lat_2``
     - 122 to 133
     - 384
   * - ``pl_lat_1``
     - 100 to 104
     - 305
   * - ``pl_pgen_1``
     - 74 to 76
     - 225
   * - ``maj3_2``
     - 63 to 75
     - 205
   * - ``maj3_1``
     - 49 to 59
     - 159

The double-drive cells cost about a quarter more than their unit cells,
because every delay run carries a sixth load.

In ``.ci/run`` on a clean clone of commit 169c18e on two cores, with the
warm-started searches and ``pl_phgen4_1``, the characterisation stage of the
seven cells took 770 s:

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Cell
     - One job (s)
     - Three corners (CPU-s)
   * - ``tplat_1``
     - 145 to 163
     - 463
   * - ``pl_phgen4_1``
     - 112 to 144
     - 380
   * - ``pl_lat_2``
     - 48 to 62
     - 163
   * - ``pl_lat_1``
     - 41 to 44
     - 128
   * - ``pl_pgen_1``
     - 41 to 44
     - 128
   * - ``maj3_2``
     - 46 to 49
     - 142
   * - ``maj3_1``
     - 31 to 34
     - 97

Against the run of commit 4250ade the latch jobs took about half as long. The
warm-started searches account for a quarter to a third of that (section
Method). The rest is the machine: other work shared it during the earlier
run, and ran only on the other six cores during this one.

The cross of ``pl_phgen4_1`` was held against the whole grid with
``python -m nipla.char.phgen --compare`` at typ_1p20V_25C on commit 169c18e:
the largest difference over the four arcs is 0.31 ps in ``cell_rise``,
0.21 ps in ``cell_fall``, 1.13 ps in ``rise_transition`` and 1.05 ps in
``fall_transition``.

Projected to the eleven cells of the plan, with ``pl_tmp_1`` costing as much
as ``pl_lat_1``, ``tplatv_1`` as much as ``tplat_1`` and the filters as much
as ``maj3_1``, the three corners need about 2,300 CPU-seconds, or 19 minutes
on two cores, over the 15 minutes of the CI budget. The two redundant latches
take about 930 CPU-seconds of it.

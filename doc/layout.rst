Layout
======

Every NIPLA cell is drawn with klayout.db on the row template of the kit's
``sg13g2_stdcell`` library. It abuts the kit cells in a row and shares their
rails, ties and wells. Each cell has a generator in ``nipla.layout``, built on
the shared drawing module ``nipla.layout.draw``, and ``python -m nipla.layout``
writes the GDS of every cell. We do not generate the cells with PDKMaster and
c4m-flexcell, because the flexcell canvas set to this template fails the DRC
deck of the kit on its stock cells (section Flexcell at the template).

Row template
------------

The template numbers live in ``nipla.template``. The same module measures
these figures on four kit cells (``sg13g2_inv_1``, ``sg13g2_nand2_1``,
``sg13g2_a21o_1`` and ``sg13g2_dfrbpq_1``) at their left and right sides and
reports any figure that is off the template by more than the 5 nm grid. On the
kit as installed, all four cells agree with the template.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Value
   * - Row height
     - 3.78 um
   * - Site (``CoreSite``)
     - 0.48 um
   * - Metal1 rails
     - 0.44 um wide, centred on y = 0 (VSS) and y = 3.78 (VDD)
   * - Ties
     - Activ 0.30 um wide under each rail and centred on it, with a contact
       every 0.48 um from x = 0.24
   * - NWell
     - y = 1.75 to 4.17, 0.24 um past the left and right cell edges
   * - pSD over the VSS tie
     - y = -0.18 to 0.18
   * - pSD over the pMOS
     - y = 1.76 to 3.60
   * - pSD past the cell edges
     - 0.07 um
   * - Metal1 tracks
     - horizontal, 0.42 um pitch (nine a row)
   * - Metal2 tracks
     - vertical, at x = 0.48 k on the site grid

The VDD tie lies above the pSD edge at 3.60 and is therefore an nSD tie in the
NWell. The VSS tie is covered by a separate pSD strip.

Device bands
------------

Between the rails a cell has an nMOS band, a middle band and a pMOS band. The
device rows are aligned to the middle band, which is the same in every cell
whatever the device widths.

* The nMOS Activ hangs from y = 1.08 and reaches down to y = 0.48 at most.
  This keeps the NFET gates 0.30 um from the pSD over the VSS tie (pSD.j).
* The pMOS Activ stands on y = 2.32 and reaches up to y = 3.30 at most, which
  keeps the PFET gates 0.30 um inside the pSD edge at 3.60 (pSD.i).
* The middle band holds three Metal1 levels, A at y = 1.32, M at 1.66 and B at
  2.00 (line centres).

Gate poly is 0.13 um wide and ends 0.18 um past its Activ (Gat.c). A gate
takes its input on a 0.30 um poly pad with one contact, and the pads sit at
level A or B, or at M. Supply columns carry their contacts and a Metal1 strap
to the rail. A Metal1 strap from the contacts of an nMOS drain can rise to
level A, and one from a pMOS drain can drop to level B, without crossing the
other levels.

A net that also drives a gate of the cell can cross the middle band through
the poly of that gate. Its nMOS strap then ends at level A, its pMOS strap at
level B, and the gate carries a pad at each level, joined to the straps by
Metal1 lines. Other nets cross the band with a straight strap from the nMOS
contacts to the pMOS contacts. A straight strap cuts all three levels, and no
horizontal Metal1 can pass it inside the cell.

Spacing kept by the generators
------------------------------

The generators place columns at fixed centre distances:

* A gate stands 0.255 um from a contacted column.
* A gate stands 0.29 um from a column whose Activ is wider than its own,
  because Gat.d applies at the step in the Activ.
* A gate stands 0.39 um from a crossing strap when it carries a pad in the
  middle band.
* Blocks are split by a break of 0.51 um between the last strap of one block
  and the supply column of the next.

pl_lat_1
--------

``pl_lat_1`` is 11 sites wide. From left to right it holds the pulse inverter,
which makes the complement of P, the data inverter, the pass gate, the clocked
keeper, the forward inverter and the output inverter that drives Q. The store
node drives the forward and output inverters on level M, and the forward
inverter feeds the keeper on level B. D is a Metal1 pin on the gate pad of the
data inverter at level M, and Q is the output strap.

The pass gate sits between two straight straps, the data inverter's output and
the store node, which fence the middle band on both sides. P and its
complement therefore reach the pass gate on Metal2 inside the cell:

* P runs on a Metal2 U from the gate of the pulse inverter to the nMOS pad of
  the pass gate at level A, with its bar at y = 0.45 to 0.65. The U is the P
  pin. It spans the Metal2 tracks at x = 0.96, 1.44 and 1.92, and its bar
  stays clear of the VSS rail.
* The complement leaves the output of the pulse inverter on a Metal2 bar at
  y = 2.85 to 3.05 and drops to the pMOS pad of the pass gate at level B and
  to the pad of the clocked keeper at level A.

This Metal2 covers x = 0.17 to 2.865 and y = 0.45 to 3.095. Vertical Metal2
cannot pass over the left 2.9 um of the cell, and only the tracks at x = 3.36
to 4.80 stay free over it. This is a known cost for the router, which must
reach P on the U and route past the cell elsewhere.

pl_pgen_1
---------

``pl_pgen_1`` is 73 sites (35.04 um) wide. From left to right it holds the
input inverter, whose gate pad is the CLK pin, a three-finger buffer that
makes ``clk_buf`` from ``clk_b``, the replica, a three-finger buffer that
makes ``late_b`` from ``rep_b``, the pulse NAND and the 32-finger output
inverter. Neighbouring blocks share a supply column where they can, and the
0.51 um break separates the others.

* The clock buffer is drawn with its output columns first, so that ``clk_b``
  passes under the first output on poly bars at levels A and B, and CLK runs
  over the buffer on level M to the replica. The buffer's outputs meet on
  Metal2 at y = 0.90, and ``clk_buf`` runs on Metal2 at y = 2.45 to the NAND.
* The replica starts on the clock buffer's last supply column. Its two load
  gates are each drawn as two fingers (0.60 and 0.53 um nMOS, 0.98 and
  0.78 um pMOS) whose sources and drains are the supply columns. Then come
  the CLK gate of the 0.60 um nMOS and the reset pMOS, the split gate of the
  0.15 um pass device over the first keeper pMOS, the second keeper pMOS and
  the feedback inverter. Where a narrow device meets a wider one the Activ
  steps 0.08 um beside the contacted column, and the gate keeps 0.29 um from
  that column (Gat.d).
* ``rep`` has about 4.1 um of Metal1 (levels M and A and two straps) and no
  Metal2, because its wiring capacitance is part of the pulse width. The
  extraction gives it 1.4 fF in all. ``rep_b`` lands on a pad in the break
  and reaches the late buffer's gates on a poly bar at level B.
* The NAND holds five units. In each unit the nMOS row runs VSS, late,
  middle, clock, out, clock, middle, late and VSS, so it holds two series
  pairs, and the pMOS row puts all four gates in parallel between VDD and
  the output. The output columns of both rows are joined on Metal2 at
  y = 0.90 and 2.90, and a Metal2 bar at level B takes ``pulse_b`` to the
  gate pad of the output inverter.
* The output inverter uses straight straps, and its Metal1 line at level A is
  the P pin.

maj3_1
------

``maj3_1`` is 9 sites wide. It holds a mirror majority gate, whose output
``vote_b`` is the complement of the majority, and an output inverter that
drives X. The mirror gate is one diffusion strip of five gates. From left to
right they take A, B, C, B and A, between the columns n2 (its first half),
VSS, n2, ``vote_b``, n1 and VSS, and the pMOS strip repeats the order with
VDD and p2 and p1.

* A joins its two gates on a Metal1 line at level M, which is the A pin. B
  joins its gates at level B, which is the B pin. C is a pad at level A with
  a Metal1 drop into the nMOS band, and the pad and the drop form the C pin.
* The two halves of n2 and of p2 are joined on Metal2 over the nMOS band
  (y = 0.95) and over the pMOS band (y = 2.45).
* ``vote_b`` crosses the middle band on a Metal2 column from its nMOS
  contacts to its pMOS contacts, so that level M stays free for the A line.
  A Metal2 bar at level M takes it to the gate pad of the output inverter,
  which stands 0.315 um from its supply column so that its pad clears the
  last pad of the mirror gate.
* A router cannot land a via on the A or B line, because the other line lies
  0.18 um away. So each input also reaches a Metal2 bar over a Metal2 track,
  which is part of its pin: A through a via on the pad of its first gate, B
  through a Metal1 rise from the pad of its second gate into the pMOS band,
  and C through the via at the foot of its drop. The joins of n2 sit at
  y = 0.96 to clear the bar of C.

tplat_1
-------

``tplat_1`` is 35 sites (16.80 um) wide. It holds three latch copies A, B and
C, side by side, and at its right end the mirror majority gate of ``maj3_1``
without its output inverter. The copies store the complement of D on ``qa``,
``qb`` and ``qc``, and the mirror gate drives Q from them directly, so Q
follows D with one stage after the storage nodes.

Each copy has the devices and sizes of ``pl_lat_1`` without its output
inverter. From left to right it holds the data inverter, the pass gate, the
storage node, the clocked keeper, the forward inverter and its own P
inverter. The P inverter of one copy shares its supply column with the data
inverter of the next. The clocked keeper differs from ``pl_lat_1`` in one
place: its pMOS gate takes ``store_b`` over the top of the keeper on a poly
bar, so that its nMOS gate can take the complement of P on a pad at level M.

Two nets cross all three copies and three storage nodes reach the voter, so
the cell uses Metal2 on fixed heights (centres):

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Net
     - y (um)
     - Route
   * - ``qb``
     - 0.505
     - from the nMOS contacts of ``qb`` to a drop on the C-input gate of the
       voter
   * - ``qa``
     - 0.915
     - from the nMOS contacts of ``qa`` to a leg left of the voter, which
       joins its A line at level M
   * - P
     - 1.325
     - one bar through the vias on the P pads of the pass gates and the P
       inverters; it is the P pin
   * - complement of P
     - 2.00
     - inside each copy, from its P inverter to the pass gate and the keeper
   * - ``qc``
     - 2.91
     - from the pMOS contacts of ``qc`` to a rise on the B-input gate of the
       voter
   * - D
     - 3.325
     - one bar with a leg down to the gate pad of each data inverter; the bar
       is the Metal2 part of the D pin

The D leg of each copy lies left of its pass gate, outside the span of that
copy's complement bar, and ``qc`` leaves copy C right of the last D leg. The
P and D bars keep at least 0.21 um from the Metal2 landings of stacked vias
on the rails. D is also a Metal1 pin on the gate pad of copy A, and Q is a
Metal2 pin on the output column of the voter.

The labels ``qa``, ``qb`` and ``qc`` on Metal1 name the storage nodes in the
top cell, so that benches can force and probe them in the extracted netlist.
The drain diffusions of the storage nodes, between each pass gate and its
keeper gate, are 4.205 um apart from copy to copy (the copy pitch), and
``nipla.layout.tplat_1.storage_diffusion`` gives their boxes.

pl_lat_2 and maj3_2
-------------------

The double-drive cells are ``pl_lat_1`` and ``maj3_1`` with a second finger
on the output inverter, drawn by the same generator functions
(``nipla.layout.pl_lat_1.latch`` and ``nipla.layout.maj3_1.voter`` with two
fingers). Every column left of the output inverter, and so every input pin,
is the same as in the single-drive cell, which keeps the D and P loads of
``pl_lat_2`` and the A, B and C loads of ``maj3_2`` at those of ``pl_lat_1``
and ``maj3_1``.

* The output strap (Q or X) is shared by the two fingers, and a second
  supply column closes the strip on the right. Each cell grows by one site,
  to 12 sites (5.76 um) and 10 sites (4.80 um).
* The two output gates are joined by a poly bar at level M, which passes
  under the output strap. In ``pl_lat_2`` the bar is the continuation of the
  one that takes the store node from the forward inverter's gate.
* The store node of ``pl_lat_2`` and ``vote_b`` of ``maj3_2`` carry twice
  the output gate, so the light-load delays are a little longer than those of
  the single-drive cells and the delays above about 12 fF are shorter.

Both double-drive cells are drawn with klayout.db for the same reason as the others
(section Flexcell at the template). The first drawing passed the kit's DRC
deck, LVS, the LEF check and the abutment check of
``signoff run build/scratch/new.toml --only drc,lvs,abutment,lef``, a
scratch configuration of the two cells, on commit 608a297.

pl_phgen4_1
-----------

``pl_phgen4_1`` is 678 sites (325.44 um) wide. The control logic of phase 1
takes the left 17 um, and the four phase blocks follow from left to right,
starting at x = 17.2, 100.1, 171.3 and 251.0 um. Each phase block holds its
start gate, the replica, the sense inverter, the late buffer, the pulse NAND
and the 40-finger output inverter, in that order. Phases 2 to 4 add a tap
inverter after the late buffer (``wrote2`` to ``wrote4``) and one after the
go bar (``busy3``, ``busy4``), and phase 4 adds ``p4_copy`` ahead of its
output inverter, so that the long wires to the control logic hang on the taps
and not on a net of a pulse.

* The control block holds, from the left, the three CLK edge inverters, the
  request stack (VSS, clk_d, req_m, CLK, ``req_b`` and the mirror of the
  first four), ``MPQ1`` with the long-channel keeper, the MOS capacitor on
  ``req_b``, the request inverter and the ask stack. The request stack has no
  pMOS above it, so its pairs of CLK and clk_d gates are joined by poly bars
  at y = 2.50 and 3.00.
* The start gate of phases 2 to 4 holds the weak pull-down of its R pin, the
  P fingers with pads at level M and the R fingers with pads at level A. The
  NOR3 of phase 1 holds the ``ask_b``, ``p4_copy`` and R4 fingers (16 pMOS
  each). The ready gates (the ``busy3`` tap, the ya NAND and the ready NOR3)
  sit between the go bar of phase 3 and its replica.
* In phases 2 to 4, ``late_b`` hops over its tap on Metal2 at y = 2.98 to the
  NAND's late line.
* Each NAND unit runs VSS, ``late_b``, mid, go, out, go, mid, ``late_b``, VSS
  in the nMOS row, with the mid node joined at level A, ``late_b`` on level M
  and ``go`` on level B.
* Every device keeps the series order of the schematic, with the input that
  comes last next to the output node.

Nets between blocks run on Metal2:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - y (um)
     - Nets
   * - 0.51
     - ``wrote4`` to the ask stack
   * - 0.93
     - local joins over the nMOS row; the R1 to R3 pins; ``busy3``
   * - 1.34
     - ``ready`` to the ask stack; ``busy4`` to the ready NOR3
   * - 1.75
     - ``p4_copy`` back to the phase 1 NOR3; ``ask_b``
   * - 2.16
     - ``late_b1`` to ``MPQ1``; ``wrote2`` and ``wrote3`` to the ya NAND
   * - 2.57
     - each ``go`` to its replica and NAND; CLK
   * - 2.98
     - local joins over the pMOS row; ``late_b`` over its tap; the R4 pin

The pins are CLK (a Metal2 bar at y = 2.57), R1 to R4 and P1 to P4 (the
Metal1 levels and the 40 straps of each output inverter). Each R pin is a
Metal2 stub of 0.945 by 0.20 um (at y = 0.93 for R1 to R3, 2.98 for R4) with
a Via2 and a Metal3 pad of 0.49 by 0.31 um on it. The stubs alone lie between
the cell's Metal2 tracks, and in the first routing of ``nipla_demo`` the
detailed router kept six Metal2 spacing violations at R1 to R3 through 19
rounds of repair, so the pads give it a way in from Metal3. They are the only
Metal3 of the library, and ``nipla.lef`` writes Metal3 pins and obstructions
like those of the lower metals.

The cell is wide because nothing is shared between the phase blocks and the
wrap from phase 4 to phase 1 crosses the whole cell. The wiring figures below
are the sums of the capacitors on each net in the netlist that
``signoff extract build/scratch/phgen_layout.toml pl_phgen4_1`` wrote, on the
uncommitted trees of commit 0c7ebe3 (first drawing) and of commit 79f80ce
(with the taps). In the first drawing,
without the taps, the P4 net carried 108 fF of wiring back to the phase 1
NOR3, and ``late2`` and ``late4`` 26 and 59 fF to the control logic, which
made phases 2 and 4 about 90 ps wider than phases 1 and 3 at the slow corner.
With the taps those nets carry 2.5 to 11 fF, and the long wires are
``p4_copy`` (99 fF), ``ready`` (75 fF), ``wrote4`` (59 fF) and ``busy4``
(30 fF). Each ``go`` carries 23 to 33 fF. The Metal2 tracks block vertical
Metal2 over most of the cell, so a router reaches the pins from Metal3. Both
drawings passed the kit's DRC deck, LVS, the LEF check, the original check
and the abutment check with the other six row cells, in
``signoff run build/scratch/phgen_layout.toml --only drc,lvs,lef,original``
and a scratch abutment configuration of all seven row cells, on the
uncommitted tree of commit 0c7ebe3.

Cell sizes
----------

The areas are the figure ``CELL.area_um2`` of
``signoff run signoff/nipla.toml --only lvs`` on commit 061322b (``maj3_1`` and ``tplat_1`` on commit b968aab, ``pl_pgen_1`` on commit ded38b0, ``pl_lat_2`` and ``maj3_2`` from ``signoff run signoff/nipla.toml`` on commit ef2fa5b, ``pl_phgen4_1`` from the same command in ``.ci/run`` on commit 169c18e). The kit's ``sg13g2_dlhq_1`` is
given for comparison.

.. list-table::
   :header-rows: 1
   :widths: 30 20 25 25

   * - Cell
     - Sites
     - Width (um)
     - Area (um2)
   * - ``pl_lat_1``
     - 11
     - 5.28
     - 19.958
   * - ``pl_pgen_1``
     - 73
     - 35.04
     - 132.451
   * - ``maj3_1``
     - 9
     - 4.32
     - 16.330
   * - ``tplat_1``
     - 35
     - 16.80
     - 63.504
   * - ``pl_lat_2``
     - 12
     - 5.76
     - 21.773
   * - ``maj3_2``
     - 10
     - 4.80
     - 18.144
   * - ``pl_phgen4_1``
     - 678
     - 325.44
     - 1230.163
   * - ``sg13g2_dlhq_1`` (kit)
     - 17
     - 8.16
     - 30.84

Pin access
----------

The supply straps of a cell are drawn as one Metal1 polygon with the rail,
but only the rail is labelled as pin. The LEF writer (``python -m nipla.lef``)
puts every Metal1 polygon that holds a rail pin into that rail's PORT, as the
kit's LEF does for its own cells (``sg13g2_inv_1``, ``sg13g2_dfrbpq_1``), and
fails on a polygon that holds the pins of two ports. Before this the straps
went into OBS and touched the rail pins, which slowed OpenROAD's pin access.

We timed the detailed router's pin access alone on the placement of the
routed demonstration block, once with the LEFs of commit 74e0892
(``git show 74e0892:lef/CELL.lef``) and once with those of the commit that
follows (97b8172). ``flow/scripts/pin_access.tcl`` reads the platform's
technology and cell LEFs from OpenROAD-flow-scripts, our four LEFs and the DEF
into a fresh database and runs ``pin_access`` on one thread over Metal2 to
Metal5. The kit's own technology LEF cannot be used, because the DEF names
the platform's via rules ``viagen56`` and ``viagen67``. OpenROAD reports only
the time of the whole run, so the script deletes the instances of masters
that ``NIPLA_PA_MASTERS`` does not match, and a master's time is that of a run
over its instances alone. The runs after the change were made with:

.. code-block:: sh

   K=$FLOW_HOME/platforms/ihp-sg13g2/lef
   NIPLA_PA_LEFS="$K/sg13g2_tech.lef $K/sg13g2_stdcell.lef lef/pl_lat_1.lef lef/pl_pgen_1.lef lef/maj3_1.lef lef/tplat_1.lef" \
   NIPLA_PA_DEF=build/block/nipla_demo/6_final.def NIPLA_PA_MASTERS=tplat_1 \
   openroad -no_init -no_splash -threads 1 -exit flow/scripts/pin_access.tcl

``NIPLA_PA_MASTERS`` was each master in turn, ``sg13g2_*`` for the kit cells,
and empty for the whole block. The before and after runs of a selection
followed each other, and the times varied by up to 40% from round to round
on the same LEFs, so the table gives the median and the range of five
rounds (two for ``pl_lat_1`` and ``maj3_1``).

.. list-table::
   :header-rows: 1
   :widths: 22 14 32 32

   * - Masters
     - Instances
     - Before (s)
     - After (s)
   * - ``tplat_1``
     - 42
     - 30.3 (25.4 to 31.2)
     - 19.7 (15.2 to 22.7)
   * - ``pl_pgen_1``
     - 4
     - 40.1 (26.5 to 43.5)
     - 17.5 (10.6 to 19.0)
   * - ``pl_lat_1``
     - 1
     - 0.2 (0.2 to 0.3)
     - 0.2 (0.2 to 0.3)
   * - ``maj3_1``
     - 1
     - 0.8 (0.6 to 0.9)
     - 0.7 (0.4 to 0.9)
   * - ``sg13g2_*`` (kit)
     - 959
     - 14.2 (9.6 to 15.3)
     - 13.8 (9.2 to 15.4)
   * - whole block
     - 1007
     - 89.6 (62.5 to 93.7)
     - 57.0 (41.4 to 61.6)

Both LEF sets give the same counts of access points on the whole block (859
generated, 58 planar and 461 via access points valid, on 898 pins), so the
change is in the time only. ``tplat_1`` and ``pl_pgen_1`` still take far
longer than kit cells of their size.

Flexcell at the template
------------------------

We set the flexcell ``StdCellCanvas`` to the template with the kit's
low-voltage devices (``sg13g2_lv_nmos`` and ``sg13g2_lv_pmos``), a height of
3.78 um, a placement grid of 0.48 um, rails 0.44 um wide and the well edge at
1.75 um. At this height the canvas generates only with a minimum device width
of 0.42 um. Both 0.30 and 0.36 um fail with 'Not enough height for fitting one
row', while our cells use 0.30 um nMOS devices and a 0.15 um pMOS keeper.

The probe ``python -m nipla.layout.flexprobe`` generates five stock cells with
PDKMaster 0.12.1, c4m-flexcell 0.4.7 and c4m-pdk-ihpsg13g2 0.1.3, flattens
each into its own GDS, and runs ``signoff run build/flexprobe/probe.toml
--only drc`` on them, which applies the kit's KLayout deck without the density
and antenna rules. The figures below were produced on commit 061322b, which adds the
probe. All five cells fail.

.. list-table::
   :header-rows: 1
   :widths: 18 10 10 62

   * - Cell
     - Width (um)
     - Markers
     - Rules (markers)
   * - ``inv_x1``
     - 1.44
     - 24
     - Gat.c 2, pSD.i 1, Cnt.f 2, CntB.a 4, CntB.a1 2, CntB.b2 2, CntB.d 4,
       CntB.j 2, M1.c1 2, LU.a 1, CntB.h1 2
   * - ``nand2_x1``
     - 1.92
     - 36
     - Gat.c 4, pSD.i 2, Cnt.j 4, CntB.a 4, CntB.a1 3, CntB.b2 8, CntB.f 2,
       M1.c1 3, LU.a 1, Cnt.d 2, CntB.h1 3
   * - ``nsnrlatch_x1``
     - 2.88
     - 41
     - Gat.c 8, pSD.i 4, Cnt.f 4, Cnt.j 8, CntB.a 2, CntB.a1 1, CntB.b2 2,
       M1.c1 1, LU.a 1, Cnt.b 5, Cnt.d 4, CntB.h1 1
   * - ``mux2_x1``
     - 3.84
     - 96
     - Gat.c 12, pSD.i 6, Cnt.f 6, Cnt.j 10, CntB.a 8, CntB.a1 4, CntB.b2 14,
       CntB.d 4, CntB.f 2, CntB.j 2, M1.c1 4, LU.a 1, Gat.d 4, Cnt.d 4,
       Cnt.g1 2, Cnt.g2 2, CntB.h1 4, M1.b 4, M1.e 3
   * - ``dff_x1``
     - 7.68
     - 185
     - Gat.c 24, pSD.i 12, Cnt.f 12, Cnt.j 22, CntB.a 4, CntB.a1 6,
       CntB.b2 22, CntB.d 4, CntB.f 4, CntB.j 2, M1.c1 6, LU.a 1, Gat.d 17,
       Cnt.b 4, Cnt.d 8, Cnt.g1 7, Cnt.g2 6, CntB.h1 6, M1.b 16, M1.e 2

Most markers lie under or next to the rails, and they come from a few
constructs:

* Rail placement. Flexcell draws its rails inside the cell, from y = 0 to 0.44
  and from 3.34 to 3.78, where the kit centres them on y = 0 and 3.78
  (-0.22 to 0.22 and 3.56 to 4.00). The canvas sets the rail widths but has no
  parameter for their position.
* Merged tap under the rail. The Activ under each rail is merged with the
  source diffusions, and the gate poly runs across it. In ``inv_x1`` the poly
  then ends 0.075 um past that Activ instead of 0.18 um (Gat.c), and the PFET
  gate it forms under the VDD rail lies 0.195 um inside the pSD edge instead
  of 0.30 um (pSD.i). The tap contacts sit on or next to that poly (Cnt.j,
  Cnt.f, Cnt.d).
* Contact bars. Where a tap contact overlaps a source contact under the rail,
  the two merge into one larger contact, which the deck checks as a contact
  bar (CntB.a, CntB.a1, CntB.b2, CntB.h1) with too little Metal1 endcap
  (M1.c1). In several cells the bar also reaches or nears the gate poly
  (CntB.d, CntB.f, CntB.j).
* The tie. The Activ under the VDD rail lies inside the pMOS pSD. It is p+,
  and the cell has no NWell tie. The deck finds no nSD tie within 20 um of the
  PFETs (LU.a, one marker in each cell).
* Metal1 spacing in the denser cells. In ``mux2_x1`` and ``dff_x1`` the
  compaction puts horizontal Metal1 0.065 um from the rail edge (M1.b, and
  M1.e for the wider lines). The canvas has a ``min_m1_space`` option that
  widens the Metal1 spaces of all cells, and the probe leaves it at its
  default.
* Poly and implant spacing in the denser cells. ``mux2_x1`` and ``dff_x1``
  also have gate poly closer than 0.07 um to Activ (Gat.d) and contacts too
  close to the pSD edge over the VSS tap (Cnt.g1, Cnt.g2).

The rails, the merged taps and the tie come from the canvas and appear in all
five cells. We therefore draw the NIPLA cells with klayout.db on the template
instead.

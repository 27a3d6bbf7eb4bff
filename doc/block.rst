Routed blocks
=============

We route two blocks with OpenROAD-flow-scripts on the ihp-sg13g2 platform.
``tmr_chain32`` is the 32-bit TMR chain alone. It is signed off as a cell of
its own with ``row = false``, so the flow also writes its abstract LEF.
``nipla_demo`` holds the same chain under the compiler's instance names, the
32-bit reference chain of kit cells on its own clock port CLKR, and one spare
each of ``pl_lat_1``, ``maj3_1``, ``pl_lat_2``, ``maj3_2`` and
``pl_phgen4_1``, so that every row cell is routed. The spare ``pl_phgen4_1``
takes CLK from the port GCLK and drives the ports GP1 to GP4, and each of its
R pins is on its own phase's port net, so the router draws the return wire.

Both take the compiler's netlist (``python -m nipla.chain`` and
``python -m nipla.chain.demo``) as the synthesis result, so Yosys never sees
it. The settings that both blocks share are in ``flow/common.mk``, and each
``flow/DESIGN/config.mk`` adds its floorplan. ``make block`` runs the flow on
both, copies ``6_final.{odb,gds,def,v,spef}`` into ``build/block/DESIGN/``,
adds ``tmr_chain32.lef`` for the chain and runs OpenSTA on each routed block.

Unless noted, every figure below comes from
``taskset -c 0,1 make block NUM_CORES=2`` on the working tree on top of
commit 646f158, in which ``flow/`` and ``tests/test_block.py`` were not
committed yet and the ``Makefile`` was modified to include
``flow/Makefile.flow``.

Floorplans
----------

.. list-table::
   :header-rows: 1

   * - Block
     - Die (um)
     - Core (um)
     - Rows x sites
     - Cell area (um2)
     - Utilization
     - PLACE_DENSITY
     - Instances
   * - ``tmr_chain32``
     - 132.48 x 132.3
     - 95.04 x 94.5
     - 25 x 198
     - 3,197
     - 0.36
     - 0.45
     - 56
   * - ``nipla_demo``
     - 384 x 128.52
     - 344.16 x 83.16
     - 22 x 717
     - 10,077
     - 0.35
     - 0.60
     - 253

Cell area, utilization and instance count are the ones that floorplanning
prints (``build/orfs/logs/ihp-sg13g2/DESIGN/base/2_1_floorplan.log``). The
``nipla_demo`` row is that of ``make block`` on the tree of commit 4a340d8,
whose core was widened from 132.48 um so that ``pl_phgen4_1`` (325.44 um)
fits in a row. The
core starts about 20 um inside the die, which leaves room for the platform's
power ring. Its corners sit on multiples of the 0.48 um site and the 3.78 um
row, because floorplanning moves a core edge that is off the row grid up to
the next row, and the Metal1 to Metal5 tracks of ``flow/scripts/make_tracks.tcl``
start at the die origin.

Keeping the netlist
-------------------

ORFS must route the netlist as the compiler wrote it. These settings hold it:

- ``DONT_BUFFER_PORTS = 1`` keeps buffers off the ports.
- ``SKIP_REPAIR_TIE_FANOUT = 1`` keeps the single ``sg13g2_tiehi`` of the
  reference chain, which drives all 96 resets.
- ``flow/scripts/dont_touch.tcl`` runs before floorplanning and before global
  placement. It holds the phase generators, every cell in their CLK fan-in and
  every kit delay cell, and the nets on them and on the tie output. It reports
  14 instances and 15 nets for ``tmr_chain32`` and 14 instances and 16 nets for
  ``nipla_demo``.
- ``flow/scripts/skip_phase_cts.tcl`` keeps CLK, the tap nets of the delay line
  and the four phase nets out of clock tree synthesis (15 nets in both blocks).
  CLKR gets a tree with ``CTS_CLUSTER_SIZE = 8``, because the kit's fanout
  limit of 8 holds for clock buffers too, and ``CTS_BUF_DISTANCE = 100``.
- ``SKIP_CTS_REPAIR_TIMING = 1`` and ``SKIP_INCREMENTAL_REPAIR = 1`` stop the
  resizer after clock tree synthesis.
- ``FILL_CELLS`` lists ``sg13g2_fill_1``, ``_2``, ``_4`` and ``_8`` only,
  because decap cells break M1.b in the kit deck.

``tests/test_block.py`` reads each routed DEF and compares every instance,
master and pin connection with the compiler's Verilog. Fill cells are ignored,
and so are buffers that clock tree synthesis added on the tree of CLKR in
``nipla_demo``. Both groups are counted and printed. The kit has no tap cell.
For ``tmr_chain32`` the routed block holds the netlist exactly, with 467 fill
cells added (34 ``fill_1``, 33 ``fill_2``, 28 ``fill_4``, 372 ``fill_8``).
``nipla_demo`` holds the netlist too, with 17 ``sg13g2_buf_4`` added on the
tree of CLKR (96 sinks).

Run time
--------

On 2 cores the flow takes 89 s for ``tmr_chain32``, including the abstract LEF
(``== stage orfs``). Pin access on ``tplat_1`` and ``pl_pgen_1`` is the largest
part of global routing, about 20 s of it. OpenSTA takes about 1 s a block.
``nipla_demo`` took 100 s in ``make block NUM_CORES=4`` on the working tree on
top of commit 646f158 with the access bars of ``maj3_1`` (see below), on a
machine that was characterising the cells at the same time. The CI budget for
both blocks is 6 minutes, and the CI run of the closing note gives both on 2
cores.

Note that ``make block`` calls ORFS's ``do-generate_abstract`` and not
``generate_abstract``. The prerequisites of ``generate_abstract`` run the whole
flow a second time, which doubled the run time of ``tmr_chain32``.

Static timing
-------------

``flow/scripts/sta_report.tcl`` reads our Liberty (``lib/nipla_CORNER.lib``)
and the kit's, the routed Verilog, the compiler's SDC and the SPEF that
OpenRCX writes at the end of the flow. Each corner runs in an OpenSTA session
of its own, because the phases are generated clocks of CLK and a session with
several corners mixes their latencies. The script writes the worst setup and
hold slack of each corner and every warning that OpenSTA prints into
``build/block/DESIGN/sta.txt``. It fails when OpenSTA fails, prints a line it
does not expect or finds no constrained path.

For ``tmr_chain32`` (OpenSTA 3.1.0):

.. list-table::
   :header-rows: 1

   * - Corner
     - Setup slack (ns)
     - Endpoint
     - Hold slack (ns)
     - Endpoint
   * - typ_1p20V_25C
     - 0.751
     - ``bit19/D`` (phase4)
     - 0.374
     - ``bit17/D`` (phase3)
   * - slow_1p08V_125C
     - 0.299
     - ``Q`` (CLK)
     - 0.140
     - ``bit1/D`` (phase4)

OpenSTA prints no warning at either corner. For ``nipla_demo`` (same run as
its flow time above) the worst slacks are 0.749 ns setup (``bit10/D``) and
0.227 ns hold (``QR``) at typ_1p20V_25C, and 0.288 ns setup (``Q``) and
0.144 ns hold (``bit1/D``) at slow_1p08V_125C. OpenSTA warns at both corners
of 5 input ports without an input delay, 2 output ports without an output
delay, 1 unclocked latch pin and 3 unconstrained endpoints. All of them are
the ports of the spare ``pl_lat_1`` and ``maj3_1``, which the demonstration
SDC sets as false paths only. With the spare ``pl_lat_2`` and ``maj3_2``
added (``make block`` on commit 3d621fe on eight cores) the counts are 10
input ports, 4 output ports, 2 unclocked latch pins and 6 unconstrained
endpoints, again the spares' ports and no other.

Sign-off of tmr_chain32 as a cell
---------------------------------

We ran ``signoff run CONFIG --only drc,lvs,pex,lef`` with this configuration,
on the block of the run above and on 2 cores (``taskset -c 0,1``):

.. code-block:: toml

   kind = "cells"
   kit = "ihp-sg13g2"

   [library]
   cells = ["pl_lat_1", "pl_pgen_1", "maj3_1", "tplat_1"]
   layout = "build/gds/{cell}.gds"
   schematic = "cells/{cell}.cdl"
   lef = ["lef/{cell}.lef"]

   [[cell]]
   name = "tmr_chain32"
   row = false
   layout = "build/block/tmr_chain32/6_final.gds"
   schematic = "build/chain/tmr_chain32.spice"
   lef = ["build/block/tmr_chain32/tmr_chain32.lef"]

The row cells are listed because the chain's schematic takes their
subcircuits from them.

.. list-table::
   :header-rows: 1

   * - Check
     - Result for ``tmr_chain32``
     - Time of the check (s)
   * - drc
     - pass, no violation
     - 36
   * - lvs
     - pass, 2120 devices and 5 ports match
     - 27
   * - pex
     - pass, 1760 fF of wiring
     - 28
   * - lef
     - pass, 132.48 by 132.3 um, 5 pins
     - 2

The times cover the four row cells too. The whole run took 37 s, against 15 s
for the same checks on the row cells alone.

The ``routed`` check on ``tmr_chain32`` alone (``build/block/tmr_chain32/6_final.{odb,gds}``
under ``[routed]``, ``--only routed``) passes its DRC and LVS (2120 devices)
and fails only because ``pl_lat_1`` and ``maj3_1`` have no instance in it, which
is the reason for ``nipla_demo`` and its spares (``pl_lat_2`` and ``maj3_2`` too,
since commit 608a297).

Access to the pins of maj3_1
----------------------------

The first ``nipla_demo`` run stopped in global routing with ``DRT-0073 No
access point for spare_maj3_1/B``. B was a Metal1 bar at level B, 0.18 um
above the A bar, so a Via1 pad centred on it came 0.155 um from A, and C was
a Metal1 bar between the cell's own Metal2 columns. OpenROAD's ``pin_access``
on a single ``maj3_1`` found no access point for either. Each input of
``maj3_1`` now also reaches a Metal2 bar over a Metal2 track (layout note,
section maj3_1), and the block routes. The ``routed`` check of
``signoff run signoff/nipla.toml`` then passes on ``nipla_demo``, DRC and LVS
included.

Pulse width of pl_pgen_1
========================

``pl_pgen_1`` makes one pulse on P for each rising edge of CLK. A chain of
seven inverters delays and inverts CLK, a NAND of CLK and that late copy is low
from the rising edge of CLK until the late copy falls, and three inverters
with 2, 5 and 16 fingers turn it into a positive pulse on the phase line. The
chain sets the width.

The width must write the farthest latch on a loaded phase line at the slow
corner, so we size it there and check the other corners.

Phase line model
----------------

The generator drives a pi model of 250 um of Metal2 with 33 ``pl_lat_1`` P
inputs at its far end, which is the load of 11 ``tplat_1`` on one phase:

* 129 ohm, for 1250 squares of 0.20 um Metal2 at 0.103 ohm per square, the
  high-corner sheet resistance of the kit's Magic extraction rules
* 42 fF, at 0.169 fF/um, the Metal2 capacitance that the ORFS platform of the
  kit uses, split into 21 fF at each end

The least write pulse of a latch is found on one ``pl_lat_1`` whose D comes
from ``sg13g2_inv_1``. P is a pulse with the far end's slower edge, stretched
from 20-80 % to a full swing. It is bisected to 2 ps, and a pulse narrower
than its edge keeps the slope and peaks below the rail.

Results
-------

``python -m nipla.study.pulse_width`` on commit 061322b, on the hand-written
schematics (no parasitics):

.. list-table::
   :header-rows: 1
   :widths: 22 13 11 14 10 10 12 8

   * - Corner
     - Width at far latch (ps)
     - CLK to P (ps)
     - Rise / fall 20-80 % (ps)
     - Chain stage (ps)
     - Three stages (ps)
     - Least write 0 / 1 (ps)
     - Margin (ps)
   * - typ_1p20V_25C
     - 181
     - 204
     - 63 / 52
     - 29
     - 87
     - 80 / 94
     - 88
   * - slow_1p08V_125C
     - 290
     - 312
     - 82 / 74
     - 47
     - 140
     - 119 / 136
     - 154
   * - fast_1p32V_m40C
     - 115
     - 144
     - 51 / 46
     - 19
     - 57
     - 55 / 67
     - 48

The margin is the width at the far latch less the larger least write pulse.
No second pulse appears on the falling edge of CLK at any corner.

Why seven stages
----------------

The reference paper sets the width to three inverter delays (section IV,
its table of settings). A stage of our chain takes 47 ps at the slow
corner, so that rule gives 140 ps. The far latch needs 136 ps there, and the
gate and the output stage shorten a pulse on its way to the line, so a
three-delay pulse would leave no margin.

The fast corner sets the length. With a five-stage chain
(``python -m nipla.study.pulse_width --stages 5`` on the same commit) the far
pulse is 184 ps at the slow corner and 113 ps at typical, but 66 ps at the fast
corner, where it peaks at 0.79 of VDD. The run stops there, because the pulse
never reaches its 80 % point, and 66 ps is already short of the 67 ps that the
latch needs. With seven stages every corner keeps at least 48 ps, and the
pulse at the slow corner is about six chain delays wide.

The width also enters the timing rule of the reference paper, which limits the
phase spacing to T_clk/k - Tp. At 500 MHz with k = 4 that leaves 210 ps at the
slow corner. The rule is checked on measured values when the chain is built.

These figures come from schematics. The signed-off margin, ``pgen_margin``,
is taken on the extracted phase net with 11 ``tplat_1``. The second review
(case C2 in the design review) found that ``tplatv_1`` may need a longer pulse.

# NIPLA

NIPLA (Non-overlapping Interleaved Pulsed-Latch Array) is a library of triple-redundant pulsed-latch cells for long configuration chains on IHP SG13G2. A chain bit is three transmission-gate latches and a majority voter in one row cell, clocked by narrow pulses from a shared generator on k non-overlapping phases. The cells abut the kit's `sg13g2_stdcell` rows (3.78 um height, 0.48 um site, rails on Metal1).

## Cells

| cell | function | state |
|---|---|---|
| `pl_lat_1` | pulsed latch, transparent while P is high | drawn, LVS and DRC clean, Liberty at three corners |
| `pl_pgen_1` | one pulse on P for each rising edge of CLK, drives a 150 fF phase line; a replica of one latch copy's write ends the pulse | drawn, LVS and DRC clean, Liberty at three corners, pulse bench |
| `maj3_1` | majority voter, X = AB + BC + CA | drawn, LVS and DRC clean, Liberty at three corners |
| `tplat_1` | three pulsed-latch copies and a voter, one chain bit | drawn, LVS and DRC clean, Liberty at three corners with setup, hold and pulse width judged at all three copies, upset and copy benches |
| `pl_lat_2` | `pl_lat_1` with a two-finger output inverter, same D and P loads | drawn, LVS and DRC clean, Liberty at three corners |
| `maj3_2` | `maj3_1` with a two-finger output inverter, same input loads | drawn, LVS and DRC clean, Liberty at three corners |
| `pl_phgen4_1` | four-phase controller: one pulse on P1 to P4 in turn for each rising CLK edge, each phase started by the fall of the previous line's far end (R1 to R4), so phases never overlap | drawn, LVS and DRC clean, Liberty at three corners, phgen bench; not yet in the chain (see the phase controller note) |

Every drawn cell has a datasheet page in `doc/datasheets/`, made by `make datasheet` from the Liberty, LEF, GDS and study records. The other cells of the library are listed in `signoff/pending` until they are drawn.

The 32-bit chain `tmr_chain32` (k = 4, N = 3, 500 MHz) is compiled by `python -m nipla.chain` and routed with ORFS. Its extracted netlist is judged by three benches: `chain` (PRBS-15 at exactly 32 cycles' latency, then every stored bit), `rule` (the reference paper's timing rule on measured pulses and delays, with `nipla/timing_rule.py`) and `pgen` (the pulse margin of one generator and its phase line, also under mismatch). The chain note and the study note give their figures.

## Commands

    make            # build every view, then run signoff on what was built
    make check      # pytest, then make

`make` makes the Python environment in `.venv` when it is missing, draws the layouts, writes the LEF, extracts the cells with `signoff extract`, characterises them in ngspice at the three corners, writes the Liberty, Verilog and datasheet views, compiles the 32-bit chain and the demonstration block and routes both with ORFS before it runs `signoff`. The characterisation note gives the method and its run time. `make check` is the test command. CI runs it through `.ci/run`, which installs the Python environment first and prints `signoff/pending` and the time of each stage.

## Sign-off

Sign-off is the command `signoff`, which is installed on the machine and is a required tool. The project configures it in `signoff/nipla.toml`, which includes the locked specification `signoff/nipla.limits.toml`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed, with its reason, in `signoff/pending`.

## Tools

The project needs these on the machine:

- `signoff`, the sign-off command
- KLayout, Magic, Netgen and ngspice (used by `signoff`, and ngspice by our own benches and characterisation)
- OpenSTA (`sta`), Yosys and Icarus Verilog, which the tests use to read the Liberty and compile the Verilog views
- OpenROAD and OpenROAD-flow-scripts (`$FLOW_HOME`), which place and route the chain blocks
- the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`
- Python 3.11, GNU make and patch

Python packages are pinned in `pyproject.toml` and installed by `.ci/run` into `.venv`. Every package that the brief names was served by PyPI at the pinned version: PDKMaster 0.12.1, c4m-flexcell 0.4.7, c4m-pdk-ihpsg13g2 0.1.3, liberty-parser 0.0.29, klayout 0.30.12 and pytest 9.2.0. The cells themselves are drawn with `klayout.db`, because the flexcell canvas at the kit's template does not pass the kit's DRC deck; the layout notes give the probe and its figures.

## Layout of the repository

| folder | contents |
|---|---|
| `nipla/` | Python package: template, layout generators, LEF writer, characterisation, Liberty and Verilog writers, studies |
| `cells/` | hand-written CDL schematics |
| `lef/`, `lib/`, `verilog/` | committed views, rebuilt by `make` and compared by `signoff` |
| `benches/` | the project's own benches (SPICE decks and Python commands) |
| `flow/` | ORFS configurations and hook scripts of the routed blocks |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `doc/` | design review, layout notes, pulse width note, characterisation note, chain and block notes, study note, comparison with the kit cells, datasheets |
| `tests/` | pytest, `cases/` for own inputs, `faults/` for planted test bugs |

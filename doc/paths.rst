Mapping and whole paths
=======================

A library is only proven when a flow uses it. We map two small designs of our own onto
our Liberty with Yosys, time paths through them with OpenSTA, and hold each arrival to an
ngspice run of the same mapped netlist built from the kit's transistor netlists.

The mapping
-----------

``mextalk map --corner tt`` runs ``yosys/map.tcl`` on ``tests/cases/rtl/compare4.v``, a
4-bit magnitude comparator with outputs for less, equal and greater, and on
``tests/cases/rtl/larger4.v``, which passes on the larger of two 4-bit operands through a
select. The script synthesises without ABC, maps with ``abc -liberty`` onto our Liberty
alone, and refuses any generic cell that is left. It writes ``build/paths/DESIGN.v`` for
OpenSTA and ``DESIGN.json`` for our netlist reader, and writes the JSON from the Verilog
read back, so that both name every net and instance alike.

ABC's default script is used with ``scorr`` and ``dretime`` left out. Both serve
registers, and on a purely combinational network each prints a warning; we fail the
mapping on any warning in Yosys's log, so they had to go. Any cell outside the Liberty,
any generic cell, a design that maps to nothing, or a Yosys that is missing, exits non-zero
or runs past its time-out, fails the mapping (``mextalk/paths/mapping.py``).

Both designs take 27 cells of six kinds: a21oi_1, inv_2, mux2_1, nand2_1, nand3_1 and
xor2_1. buf_8 is not used. Without nand2_1, ABC can't map onto the other cells at all: it
stops with an assertion. ``tests/test_mapping.py`` maps both designs onto the committed
Liberty and checks the mapped netlist against the design's intent on all 256 input
vectors, and holds OpenSTA's reading of each netlist to ours net by net.

The paths bench
---------------

Each case of ``tests/cases/points/paths.toml`` names a design, the input levels as bus
values, the input bit that flips, the output, a wire length and an input slew. One input
flips while the others hold their levels:

- We evaluate the netlist before and after the flip with the Liberty's functions, which
  gives both edges and the chain of cells that switch between the input and the output
  (``mextalk/paths/flip.py``). A cell on the way with two switching inputs is refused:
  the output then moves with whichever path is sensitised, while a timer takes the
  longest of them.
- OpenSTA (``sta/arrival.tcl``) reads our Liberty and the mapped Verilog, holds every other
  input with ``set_case_analysis``, sets the slew with ``set_input_transition`` and the
  wire with ``set_load`` on each net, and reports the unconstrained path for the two
  edges. With no clock, the input arrives at 0 and the arrival is the plain sum of the arc
  delays.
- ngspice runs the same netlist built from the kit's cells (``decks/paths_design.sp``,
  ``$SIGNOFF_NETLIST`` under sign-off), with a straight ramp on the flipped input, its
  slew between the Liberty's slew thresholds, and the same lumped wire on each net. Each
  design is one board in a worker of its own; a case sets the sources and wires with
  ``alter``. The delay runs from the input's threshold crossing to the output's last one.
  The output must sit at its rail before the flip and settle at the other one by the end
  of the run.

Every net a cell drives carries the case's length times our met2 pair's ground and
coupling capacitance per um, with the neighbour quiet, from ``build/wires/met2.json``.
The receivers' pins come from the Liberty in OpenSTA and from the transistors in ngspice.

The bench prints ``err_pct``, the worst absolute error of the arrival over all cases in %
of the ngspice delay (spec row ``paths_err``, at most 10), and ``rejected_cases`` (spec row
``paths_rejected``, at most 0): a case whose output stays, whose flip runs along more than
one chain, for which OpenSTA finds no path, or whose output does not toggle and settle in
ngspice. A failed simulation fails the bench.

The eight cases were picked from every flip of both designs, each of four cells or more
along one chain, to cover every cell kind the mappings use, the A and B arcs of xor2_1 in
both senses, the select arc of mux2_1 in both senses, and both input edges in each design.
``tests/test_paths.py`` holds the committed list to that on the committed Liberty. Their
figures are in ``reports/paths.md``.

Checks of the bench
-------------------

``tests/test_sta.py`` holds OpenSTA's arrival through a chain of two of our cells to the
same flip timed from our own Liberty tables, with the bilinear lookup done in the test,
within 1 % on both edges; the two edges differ by about 16 %, so a swapped rise and fall
shows. ``tests/test_paths.py`` runs the whole bench on a copy of the project with a case
whose output stays, which must come out as a rejected case and not as a zero error.

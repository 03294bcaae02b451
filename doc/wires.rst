The wires stage
===============

The wires stage gives the closed form its line: r, c and cm per um of met2 at minimum
width and spacing (0.14 um each), from our own Magic extraction, with a second source
beside each figure. It writes ``build/wires/met2.json``.

Extraction
----------

``magic/wires.tcl`` draws vertical met2 wires, the direction the kit's tech LEF prefers,
as a pair and as five parallel wires, each at 100 um and 1000 um, and extracts the four
layouts with ``extract all`` and ``ext2spice`` (``cthresh 0``, ``rthresh 0``). Ground and
coupling capacitances come from ext2spice. ext2spice writes resistors only from
``extresist``, which splits nets starting at device terminals, and bare wires have none,
so R is the lumped node resistance that ``extract all`` writes into the ``.ext`` file, in
whole ohms.

Every per-um value is the difference of the two lengths over 900 um, so the end effects
cancel. Each length alone, X(L)/L, must lie within 2 % of it. The pair gives the values
the glitch and push-out studies use; the middle wire of the five gives the hand-off's,
whose ground capacitance is lower because its neighbours shield it.

Second sources
--------------

For c and cm we write the same wires as a DEF and extract them with OpenRCX
(``openroad/extract_parasitics.tcl``) and the kit's nominal rules,
``rules.openrcx.sky130A.nom.calibre``, with the coupling threshold at 0 so that no coupling
is folded into ground, and take the per-um values from the difference of the lengths as
for Magic. For r the second source is the sheet resistance in the kit's tech LEF over the
width. Each ratio must lie between 0.7 and 1.43, which catches a factor of 2.

Admission
---------

Each layout is admitted when all of its figures meet the spec rows; the bench prints the
figures of admitted layouts, and a left-out layout stands on ``signoff/pending`` with its
measured figures. The two extractors agree on the pair, but not on the small ground
capacitance of the bus's middle wire, where Magic shields nearly all of it and OpenRCX
keeps about three times as much, while the two totals c + 2 cm agree within 3 %.
``reports/drivers.md`` gives the figures of the run that made it. Nothing built yet reads
the bus values; the hand-off will, and it must not use a left-out layout.

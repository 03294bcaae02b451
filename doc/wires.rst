The wires stage
===============

The wires stage gives the closed form its lines: r, c and cm per um of met2 at minimum width
and spacing (0.14 um each), from our own Magic extraction, with two more sources beside each
figure. It writes ``build/wires/met2.json``. The glitch and push-out studies take the pair; the
hand-off takes the whole matrix of five wires, once the bus is admitted.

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
cancel. Each length alone, X(L)/L, must lie within 2 % of it. We keep the whole matrix of
each layout: every wire's r and ground c, and every coupling the extractor gives. Magic and
OpenRCX give couplings between adjacent wires only; a coupling a source does not give reads
as zero in the checks. The victim is the second wire of the pair and the middle one of the
five, whose ground capacitance is lower because its neighbours shield it.

Second sources
--------------

For c and cm we write the same wires as a DEF and extract them with OpenRCX
(``openroad/extract_parasitics.tcl``) and the kit's nominal rules,
``rules.openrcx.sky130A.nom.calibre``, with the coupling threshold at 0 so that no coupling
is folded into ground, and take the per-um values from the difference of the lengths as
for Magic. For r the second source is the sheet resistance in the kit's tech LEF over the
width. Each ratio must lie between 0.7 and 1.43, which catches a factor of 2.

The field solve
---------------

The third source is a 2-D electrostatic solve of the cross-section
(``mextalk/wires/field.py``, with scikit-fem). The wires sit at the met2 level of the kit's
Magic technology file (its ``height`` lines), in planar dielectric slabs over the substrate,
which is ground. The slabs' permittivities and the thicknesses that are not a Magic level come
from the process stack diagram of the SkyWater SKY130 PDK documentation (Design Rules,
"Criteria and Assumptions"); the values and how each slab is bounded are in
``tests/cases/wires/met2_stack.toml``. The 0.030 um NILD4_C liner is put on both sides of
each wire.

We put one wire at 1 V and the rest at 0, and take each wire's charge from the residual of the
stiffness matrix at its nodes, which gives the Maxwell matrix per um. The mesh is a tensor
grid of quadratic triangles whose lines hold every wire edge and every interface, 0.5 nm wide
at each and growing away from it, 40 um past the outer wires and 40 um high, with no flux
through the sides and top. In two runs of the solver made while we built it, doubling the
domain moved the bus's middle ground c by 0.005 aF/um and doubling the cell counts by
0.0001 aF/um; ``tests/test_field.py`` repeats the first and holds it under 0.02 aF/um. A matrix that is not symmetric to 1e-6,
has a negative ground c or a positive off-diagonal term fails the stage.

Its tests hold it to a plate 1000 times wider than its height (0.59 % over eps W/h, where the
fringe should add 0.58 %), to two slabs in series under a wide plate (0.52 %), and to the
pair's symmetry.

Checks and admission
--------------------

Each layout is admitted when all of its checks hold; the bench prints the figures of
admitted layouts, and a left-out layout stands on ``signoff/pending`` with its measured
figures.

.. list-table::
   :header-rows: 1

   * - check
     - pair
     - bus
   * - linearity of every matrix entry, Magic and OpenRCX
     - 2 %
     - 2 %
   * - ratio of c to OpenRCX
     - 0.7 to 1.43
     - not held
   * - ratio of cm, and of c + cm (c + 2 cm on the bus), to OpenRCX
     - 0.7 to 1.43
     - 0.7 to 1.43
   * - ratio of r to the sheet resistance
     - 0.7 to 1.43
     - 0.7 to 1.43
   * - field solve's c and cm over each extractor's
     - 0.7 to 1.43
     - must hold on the pair
   * - ground c of each inner wire, and each second-neighbour coupling, against the field solve
     -
     - 2 aF/um

The bus's ground c is not held to OpenRCX by ratio: on that small c the two extractors differ
by a factor of 3.5 while c + 2 cm agree, and the split, not the total, is what moves the
five-line glitch (design review, TL-3). The field solve settles it instead, after it has been
held to both extractors on the pair. The two bus checks against the field solve have no spec
row yet: a left-out bus prints no figure, and a row with no figure fails sign-off, so the rows
join the configuration when the bus is admitted (``signoff/pending`` names them).

Where the bus stands
--------------------

In the CI run of 0048d7e (``reports/drivers.md`` gives every entry of the matrix from the
three sources) the three sources disagree on the bus. The field solve puts
the middle wire's ground c at 11.6 aF/um, between Magic's 4.8 and OpenRCX's 16.9, gives a
second-neighbour coupling of 7.5 to 10.5 aF/um that neither extractor reports, and a larger
adjacent coupling (123 aF/um against Magic's 114 and OpenRCX's 105). Magic's inner ground c
also misses the linearity bar (2.20 %). So the bus stays left out, and the hand-off must not
use it.

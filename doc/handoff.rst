The hand-off
============

Use case 4 gives the macro integrator, for each input pin of a bus, the worst glitch and
push-out its neighbours can put on it, and a SPEF of the bus that OpenSTA reads with our
Liberty. ``mextalk handoff tests/cases/buses/sram_din.toml --corner tt`` reads the wires,
drivers, cells and receiver records and writes ``build/handoff/sram_din/``: the record
``sram_din.json``, the SPEF ``sram_din.spef``, the Verilog ``sram_din.v`` and the pin table as
``sram_din_table.csv`` and ``sram_din_table.md``. ``make`` runs it after the receiver stage.

The five-wire matrix the hand-off stands on is left out by the wires stage
(``left-out:wires:met2/bus/nominal``, ``doc/wires.rst``). The stage writes every view from it
all the same and marks each one not for release, and both benches below judge the model
against ngspice on those same wires. Their figures therefore say how well the model and the
views follow the matrix, not whether the matrix is right.

The bus case
------------

A case file names the macro, the layer, the length, the input slew at every driver, and one
``[[bit]]`` per track in track order: the macro pin, the driver cell, the cell input that
switches it and the side inputs that sensitise it (``when``). The stage refuses a case with
fewer than five bits, a pin the receiver record lacks, a layer the wires stage did not
extract, or an arc the drivers record does not have. The sample case takes ``din0[0]`` to
``din0[7]`` of sky130_sram_1kbyte_1rw1r_32x256_8 on 700 um of met2 at a 0.2 ns slew, driven
by nand3_1, a21oi_1, xor2_1 and nand2_1 inputs so that no two adjacent bits are alike and
their responses peak apart.

Each bit takes the wire of the five-wire layout that stands as it does: the two outer bits
on each side their own wires, every inner bit the middle one. A coupling between two inner
bits takes the mean of the matrix's couplings at that distance between wires off the
layout's edge, and a coupling the extractor gives no value for reads zero
(``mextalk/handoff/case.py``). Each pin's receiver is the mean of its rise and fall
capacitance from the receiver stage (``doc/receiver.rst``).

The bus state
-------------

A pin's figures come from every line of the bus, solved whole. No line or coupling is
dropped or merged (design review TL-1), and every line has its own driver and receiver.
The bus state is the worst one, with every other bit switching with the aggressors:

* glitch: the pin is held, low on the first row of its rising arc's current table or high
  on its falling arc's, and every other bit switches toward the other rail. The bits on the
  pin's left cross at time 0 and those on its right at the skew of the scan below;
* push-out: all inputs cross together, the pin switching and every other bit switching
  against it. The quiet run holds the other bits at their levels before the edge, and the
  push-out is the delay less the quiet delay, both taken at the last crossing of the
  Liberty's delay threshold at the pin's receiver.

The several-line form
---------------------

``mextalk/xtalk/lines.py`` solves K coupled lines whole. From the per-um matrices R, L, G and
C (Maxwell form) it builds each chain term as a matrix power series in the line basis, with
P = Z Y L^2, kept to s^4, so it needs no eigenvectors and holds for unequal lines. The
drivers and receivers close the ends, T(s) V(L) = Gs Vsrc(s), and every entry of T is cut at
s^4. The poles are the eigenvalues of the block companion matrix of T0 + ... + T4 s^4,
4K by 4K with time in ps, and the residue at a simple pole p is v w^T / (w^T T'(p) v) from
the null vectors of T(p). With two lines it is the two-line form, and with two equal
neighbours the scaled N = 2 form.

For the answers we hand over every line is driven by its cell's current tables, as in the
glitch and push-out benches (``doc/pushout.rst``). ``Network.of_lines`` in
``mextalk/xtalk/stepped.py`` steps the K driver ends in time and solves them together, one
Newton solve over all K at each step.

The skew scan
-------------

Neighbours with different drivers peak at different times, so aligned inputs are not the
worst glitch (design review TL-2). We find the worst skew in two passes.

The first pass uses the fitted linear drivers, which superpose. The bits on each side of the
pin switch together, and each side's response at the pin's receiver is computed once, each
switching source read at its effective capacitance on its own line. The right side's
response is then shifted and added to the left side's over a fixed grid of 41 skews from
minus to plus (the gap between the two responses' peak times plus the larger of the 50 %
delays of the pin's two adjacent bits), as design review R2-2 asks. The pin is held through a chord
of its holding curve, which starts at the rail's slope and is iterated at the worst skew to
the chord at the peak of the pin's driver end. A worst skew at an end of the grid is a
rejected case.

The current tables don't superpose, so the second pass steps every line of the bus on them
at the worst skew of the scan and at two grid steps on each side of it. Where the worst of
those lies at an end of the stepped skews, the stepping goes on along the grid a step at a
time until the worst lies inside them; a worst at an end of the grid is again a rejected
case. The table gives that glitch and names its skew, and the bench simulates that skew.

The columns
-----------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - column
     - meaning
   * - ``glitch_low_mv``, ``glitch_high_mv``
     - the worst move of the pin's receiver toward the other rail, held low and held high
   * - ``t_peak_ps``
     - the time of the larger glitch's peak after the inputs of the bits on the pin's left
       cross
   * - ``skew_low_ps``, ``skew_high_ps``
     - the input crossing of the bits on the pin's right less that of those on its left, for
       each glitch
   * - ``pushout_rise_ps``, ``pushout_fall_ps``
     - the push-out with every other bit switching against the pin
   * - ``pushout_n4_ps``
     - the thesis's column: four equal aggressors of the arc of the adjacent neighbour with
       the lower fitted Rs for that edge (the other neighbour's arc can give a larger
       push-out), on the pin's own wire with the larger of its two adjacent couplings, the
       greater of the two edges
   * - ``margin_mv``
     - the lesser of (low threshold - ``glitch_low_mv``) and (VDD - high threshold -
       ``glitch_high_mv``), the thresholds from the receiver stage (design review SR-4)

The CSV carries the figures, the left-out arcs and the rejected figures of each pin; the
Markdown table carries the same with the bus state and units in words.

Left-out columns
----------------

A column stands on every driver arc of the bus that it uses. Where one of them is
left out, by the drivers record or by a ``left-out:`` row of any bench on
``signoff/pending``, the column is blank and the table names the arc (design review TL-4).
The hand-off bench still runs such a pin, and its gates count only the pins with no blank
column.

The SPEF and the Verilog
------------------------

The SPEF has one ``*D_NET`` per bit from its driver's output pin to the macro's pin, as 20
pi sections of the bit's per-um r and ground c. Each coupling is split the same way between
matching nodes of the two nets and listed in both nets' ``*CAP`` sections, since OpenSTA adds
to a net only the side of a coupling that lies on it. Its first line names the command, and
a left-out matrix is named in a comment above ``*DESIGN``.

The Verilog is one module named after the case: a driver instance per bit, whose inputs are
top-level ports, and the macro with each of its buses the case uses declared at full width.

What OpenSTA reads
------------------

OpenSTA reads our Liberty (``build/lib/tt/mextalk_tt.lib``), the macro pin Liberty of the
receiver stage, the Verilog, an SDC that sets the case's input transition, and the SPEF with
``read_spef``'s defaults, which count each coupling to ground in full
(``sta/dcalc.tcl``). For each bit it gives ``report_dcalc`` on the driver arc, and the wire's
delay is read off the wire edge's ``arc_delay``, which ``report_dcalc`` passes over.
``tests/test_spef.py`` has OpenSTA read our Liberty, the macro pins, the Verilog and the
SPEF with no warning, and reads one coupling back through OpenSTA against the matrix worked
by hand.

Verification
------------

Two benches hold the hand-off to ngspice runs of the kit's cells.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - bench.figure
     - compares
     - with
   * - ``dcalc.err_pct`` (10 %), ``dcalc.rejected_cases`` (0)
     - OpenSTA's gate and wire delay of every bit and output edge, from the SPEF and Verilog
       the bench writes afresh from the wires record
     - ngspice of the kit's driver cell into 20 pi sections per wire built from the same
       matrix, not from the SPEF, with every coupling to ground in full, as read_spef counts
       it, and the pin's measured capacitance at the far end; the error is in % of
       ngspice's delay
   * - ``handoff.glitch_err_mv`` (25 mV), ``handoff.pushout_err_over_bound`` (1.0),
       ``handoff.rejected_cases`` (0)
     - each pin's glitches at the table's skews, and its push-outs, from the stage record
     - every line of the bus at transistor level in the table's bus state: each line's own
       kit cell, its inputs set from the drivers record, the pin held and the other bits
       switching, those on the pin's right at the table's skew; 50-block lines with every
       coupling, the pins' capacitances at the far ends; the push-out's error is over max(5 %
       of ngspice's push-out, 2 ps)
   * - ``handoff.margin_err_mv`` (printed, no limit)
     - each pin's margin
     - the levels ngspice's peaks reach against the same thresholds, read directly rather
       than through the table's formula
   * - ``handoff.t_peak_err_ps`` (printed, no limit)
     - the time of each glitch's peak
     - the time of ngspice's peak in the same run

Each bench counts what it could not compare in ``rejected_cases``: a failed ngspice run,
a missing crossing, a delay OpenSTA did not report or a figure the stage rejected. The
dcalc bench is a bench of its own so that the coupling fault reruns only OpenSTA and its
short decks (design review R2-4). That fault,
``tests/faults/coupling_unit_scale.patch``, writes every coupling of the SPEF 1000 times too
large and must fail ``dcalc_err``; ``tests/test_faults.py`` applies it to a copy of the
project and finds the figure past its limit with nothing rejected.

The several-line form has tests of its own in ``tests/test_lines.py`` (the two-line and
scaled forms, chains of right-L blocks of five and of eight unequal lines, the sum of
residues, the DC divider of leaky lines, and refused unstable or garbled lines), and the
ladder bench holds it to 200-block ngspice ladders of five lines with the linear drivers in
eight cases at 150, 700 and 1500 um, as ``ladder.lines_peak_err_pct``, which also counts in
``ladder.fine_peak_err_pct``.

This note carries no bench figures. ``mextalk report`` writes the stage's table and both
benches' comparisons, pin by pin, to ``reports/handoff.md``, naming the sign-off run they
come from.

Special cases and known misses
------------------------------

*The bus is left out.* The plan has the SPEF writer refuse a left-out bus; ours writes it,
with the reason in the SPEF's header and under the Markdown table, so that the views can be
built and held to OpenSTA and ngspice while the matrix is open. Until the wires stage admits
the matrix, nothing the hand-off writes is for release.

On the bus with each neighbour held by its own driver cell, as the Verilog connects them,
ngspice's delay is lower than OpenSTA's by more than 10 %, so the dcalc row does not cover
that case.

*A pin at the bus's edge* has bits on one side only. They cross together, so there is no
skew to scan and the skew columns read 0.

*The linear scan is a poor guide.* In our local runs of the stage on the sample bus, the
linear form's summed peaks lie far under the stepped ones, and the stepped walk often moves
several grid steps from the scan's worst skew; we have not traced why. Each step costs a
stepped run of every line of the bus. The walk climbs to the first maximum it meets, so a
stepped curve with two maxima would keep the nearer one.

*Stepped driver ends.* A stepped run of five lines on linear tables meets the several-line
form's own response at the receivers, but misses at the driver ends by more than the test's
20 uV (``miss:xtalk:stepped_driver_ends``; ``tests/test_lines.py``, a strict expected
failure). Cut at s^4, the driver-end transfer keeps a high-frequency limit that a 1 ps step
does not follow when the reference Rs differs from the table's own. The hand-off reads only
the receivers of stepped runs.

*R2-2 did not show.* ``tests/test_handoff.py`` sets out to show the review's case, buf_8
and nand3_1 falling beside a pin held high on 700 um, with its worst skew past plus and minus
the larger 50 % delay. On our three lines the worst skew lies inside that range, so the
plain range would have held it (``miss:handoff:r2_2_plain_range``, a strict expected
failure). We keep the wider range all the same; another test finds the scan's worst skew
within one grid step of a fine brute-force scan with the two neighbours in both orders, and
another rejects a grid that stops short of the worst skew.

Under-etch
==========

Use case 3 asks what an under-etch defect does to a pair of lines. A bad etch narrows the
gap between two wires over p of the line's n blocks, which raises the coupling capacitance
of those blocks by factors k_i and leaves a leaky, resistive bridge across them, the mutual
conductance raised by factors w_i (thesis Section 3.2). The thesis spreads the defect over
the whole line, k = ((n - p) + sum k_i) / n and w = ((n - p) + sum w_i) / n (Section 3.2.1),
so that the closed form of ``doc/closed_form.rst`` serves unchanged with k cm and w gm per
um. The under-etch bench measures what that spreading costs by placing the real defect in
the middle and at each end of the lines in ngspice.

The defect
----------

``mextalk/xtalk/defect.py`` holds a defect as n, the k_i and w_i of its p blocks, and the
pair's nominal gm per um. It refuses more factors than blocks and a factor under 1, which
would be an over-etch; the thesis leaves those out and so do we. The thesis's case is ours
too, in ``tests/cases/underetch/thesis.toml``: n = 20, p = 6,
k_i = (2.5, 4, 7, 6, 4.5, 2), w_i = (125, 200, 1000, 333.3, 142.8, 100) and a nominal gm of
0.5e-7 S per um on a 200 um pair, which gives k = 2 and w = 95.7. Magic extracts no mutual
conductance, so the nominal gm comes from the case file.

The thesis's bridge is severe beside our cells. On 200 um it comes to about 1 kohm in all,
against converged holding chords of 0.8 to 13 kohm. In the CI run of 2ccfaab
(``reports/underetch.md``), inv_2, mux2_1 and nand2_1 held low beside an aggressor held high
sat 140 to 220 mV off ground, buf_8 dragged nand3_1's series pull-down up by 1.6 V, and the
weak pull-ups held high were dragged down by 1.3 to 1.6 V. The bench's points are therefore
mostly DC moves with a glitch on top, and few are glitches alone.

Levels before and after the edge
--------------------------------

Under a bridge the quiet levels are not the rails (design review finding DR-4). We solve
the pair at DC with each driver held by its holding curve: each driver is a resistance to
its rail, the lines are solved at s = 0 (``Pair.dc``), and each resistance moves to the chord
of its curve at its driver end's new level, until both driver ends move less than 10 uV.
This is the same fixed point as the nonlinear DC solution, since a chord at the answer
carries the curve's own current. 40 solves without that is a rejected case. The aggressor
takes the holding curve of its arc's input state before the edge, then the one after it.

The offset the integrator sees after the edge is the victim receiver's level from the
solution after the edge, less its rail (DR-5). ``tests/test_defect.py`` holds it to the
divider worked by hand on a 50 um line within 1 %: the aggressor's holding resistance, half
of each line's resistance, the whole bridge and the victim's holding resistance in series.
With no bridge the solution gives the rails exactly.

The glitch
----------

The glitch comes from the closed form with the thesis's linear drivers, as on the glitch
bench before its current tables (``doc/glitch.rst``): the aggressor's fitted Rs and Cs with
its source read at its line's effective capacitance, and the victim a resistance iterated
to a chord of its holding curve. Two things change under a bridge.

Each driver's source is set so that the lines start from the DC solution before the edge
and the aggressor settles at the one after it. A driver whose end rests at V with its
holding curve giving current I stands as the source V + R I behind its resistance R. The
aggressor's source moves from that level before the edge to that level after it, in the
fitted source's shape, td and tc; the victim's stays at the level for its chord. Adding
the DC solution before the edge to the response of the rail-to-rail swing instead, the
first way we built it, left the lines settling where the switching Rs puts them, not where
the holding curves do, and read up to 752 mV wrong on the committed case, in a local run
while the bench was written whose record was not kept.

The victim's chord is taken about its level before the edge, not its rail, and the
iteration starts from the chord from that level to the level after the edge. We take the
chord at the driver end's largest excursion (the peak chord), not the charge chord of the
glitch bench. Where the victim settles at its offset without turning back, its largest
excursion is that settled level, and only the peak chord puts the closed form's settled
level on the DC solution. We chose it on a probe case that shares no pair, length or slew
with the committed one (``tests/cases/underetch/probe.toml``: 450 um, 0.1 ns, four other
pairs): in local runs while the bench was written, ngspice once with ``--case`` on that
file and the closed form with each chord against its record, the worst error with the
defect in the middle was 15.7 mV with the peak chord and 55.1 mV with the charge chord.
Before that probe existed we had run both chords on the committed case, where they gave
15.7 and 45.5 mV, so the committed case was not unseen for this choice.

The peak is the victim receiver's largest excursion from its level before the edge
(``waveform.excursion``). When that is the level it settles at, the peak is the final level
and its time is the end of the span.

The bench
---------

``python -m mextalk.bench underetch`` reads the case file and resolves every combination of
its cell pairs, aggressor edges, victim levels and slews: the aggressor's fastest arc, and
the victim's weakest holding state, the one whose converged chord is the highest. The case
takes four pairs, so that each of the seven cells takes part once, both edges, both levels
and the drivers' unseen slews of 0.04 and 0.2 ns, 32 points in all.

One ngspice board holds a fixture for each pair and defect position: the two cells from
the kit's netlist, two 100-section met2 ladders and an inv_2 receiver on each. The defect's
k_i and w_i scale the coupling capacitors of the sections that make up its blocks (five
sections a block) and add a bridge resistor across each of them; the other sections keep
cm and the nominal gm. The defect lies in blocks 1 to 6 (near), 8 to 13 (middle) or 15 to
20 (far). Each transient runs one case per fixture, with the aggressor input crossing its
threshold at 1 ns; it lasts ten bounds on the case's slowest time constant (its larger
resistance, or the path through the whole bridge to the aggressor where that is less, into
the line with its largest coupling factor), with a step ceiling of a 1,000th of the run. In
local runs on 2 free cores while the bench was written, a 2,000th moved no ngspice peak of
the committed case by more than 0.02 mV and took 93 s of ngspice against 59 s, and a 500th
saved nothing more. A
departure that is largest at the end of the run counts only if the wave moved less than
0.5 mV over the run's last tenth; otherwise the run fails. The offsets come from an
operating point of each fixture with its inputs at their levels after the edge.

.. list-table::
   :header-rows: 1

   * - figure
     - compares
     - limit
   * - ``mid_peak_err_mv``
     - the spread closed form's glitch peak against ngspice with the defect in the middle
     - 25
   * - ``near_peak_err_mv``, ``far_peak_err_mv``
     - the same with the defect at the driver end and at the receiver end
     - printed, none
   * - ``offset_err_mv``
     - the DC offset after the edge against ngspice's operating point, defect in the middle
     - 25
   * - ``rejected_cases``
     - points whose model gave no answer
     - 0

Each point judges four parts: the aggressor's arc, its holding states before and after the
edge, and the victim's holding state. A part whose worst error in the middle, peak or
offset, is past its limit is left out and stands on ``signoff/pending`` as
``left-out:underetch:PART``; the figures count points whose parts are all admitted and
whose drivers the drivers stage admitted. A part that no point takes has no verdict: the
drivers record marks it with ``admitted`` null, and it is neither admitted nor left out.
``reports/underetch.md`` gives every point at each position, the offsets and the parts
from the last sign-off run.

Faults
------

``tests/faults/defect_spread_division.patch`` sums the k_i without the division by n,
which gives k = 40 for the thesis case, and must fail ``underetch_mid_peak``.
``tests/test_faults.py`` applies it to a copy of the project with inv_2's real holding
curves from the cells stage's sweep, made-up drivers and one point (inv_2 rising beside
inv_2 held low), and runs the bench on the clean and the patched copy. The clean copy
passes every row. In the patched one the point's error in the middle is past the limit, so
the bench leaves its parts out, and with no admitted point it prints no middle figure: the
row fails as missing, not with a number. That follows from the gates counting admitted
parts alone, as the glitch bench's do.

What this does not cover
------------------------

The drivers are the thesis's linear ones, not the current tables of the push-out bench, and
the aggressor's effective capacitance ignores the current that the bridge draws during the
edge. One defect and one length are in the committed case. A defect weak enough to leave
the capacitive glitch on top of a small offset, where the drivers' shape matters more, is
not in it.

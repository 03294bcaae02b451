The glitch on a quiet victim
============================

Use case 1 asks how far a neighbour's edge moves a quiet input. We answer with the closed
form of two coupled lines (``doc/closed_form.rst``, n going to infinity), stepped in time
with a current table of the kit's cell at each driver end, as the push-out bench does
(``doc/pushout.rst``): the aggressor on its arc's table, the victim on the held table of
its holding state, both lines ending in the receiver's CL. The thesis's own linear form,
with the fitted drivers, stands beside it at every point. The glitch bench holds both to
ngspice runs of the kit's own cells.

The current tables
------------------

The aggressor's table is its arc's I(t, V) at the point's input slew, read linearly in slew
between the tables at the two fit slews on each side, with the output's capacitance after
the edge. The victim holds on a table of one row: the cell in its holding state, its output
held at each of the 31 levels from 1.35 V below ground to 1.35 V above VDD, with the
output's capacitance in that state. For a state from which an arc starts, the row is the
first of that arc's table, taken before its input moves; the bench takes an arc it measured
for an aggressor where there is one, else the state's first arc at its fastest fit slew.
Six states start no arc, because no single input change switches the output (nand3_1 held
high with two or three inputs low, a21oi_1 held low with all inputs high, nand2_1 held high
with both inputs low); each gets a run of its own with every input held, and its
capacitance from output ramps in that state (design review R2-3). ``measure_drivers`` and
``measure_held`` in ``mextalk/bench/currents.py`` make both, on the boards the push-out
bench uses, so a run that both benches ask for has the same deck text and the cache makes
it once. When sign-off runs the two benches side by side, the second to ask for a run waits
on its claim in the cache until the first has made it.

The victim needs no chord: its table gives the holding current at every level the driver
end reaches. The stepped form runs from the aggressor table's first row to five of the
lines' slowest time constants past its last, and again twice as long, up to three times,
until the victim's receiver ends within 5 % of its peak (or 0.1 mV) of its level before
the edge; a run that never does, or a driver end that leaves its table, is a rejected
case. The peak is the receiver's largest departure from that level, refined as on
ngspice's waveforms.

The thesis's linear form beside it
----------------------------------

The linear answer takes the aggressor's fitted driver and the victim's holding chord, as
below, and prints ``linear_peak_err_mv`` with no limit. It also picks the points' parts:
a point of the list's combinations takes the aggressor's fastest arc by its linear
crossing into the line's effective capacitance, and the victim's weakest holding state by
its converged chord. Where the linear form can't take a part point, its columns stay empty
and the point stays.

The linear aggressor
~~~~~~~~~~~~~~~~~~~~

The aggressor switches on its fastest arc for the output edge: the arc whose crossing
into the line's effective capacitance comes first. Its driver is the drivers stage's Rs
and Cs with its raised-cosine source (``doc/drivers.rst``), and the source's td and tc are
read at the effective capacitance of the line.

That effective capacitance counts the coupling less the victim's share of the move. The
victim's driver end follows the aggressor by its peak Vp1, so we load the aggressor's
line with c + cm (1 - abs(Vp1) / VDD) per um and redo the charge iteration at each step
of the holding iteration below. Read at c + cm, as if the victim stood still, the source
was too slow beside a weak holder: with inv_2 held high the glitch came out up to 79 mV
under ngspice, in local runs while the bench was written whose records were not kept.

The charge iteration for the glitch matches charge up to the slew's upper threshold (80 %),
not the delay threshold as the arc's own timing does. A cell's edge into a long line is
fast, then slow: at buf_8 rising on 1500 um beside buf_8 held high, ngspice's near end went
from 10 % to 30 % in 31 ps and bent over after that, while the source behind Rs, read at
the 50 % Ceff of 109 fF, kept climbing and went from 30 % to 70 % in 117 ps against
ngspice's 150 ps, just before the victim peaks. Driving the closed form's aggressor line
with ngspice's own near-end waveform brought that point from 566.6 mV to 528.9 mV against
ngspice's 526.2 mV, so the line, the victim's chord and the receivers were not at fault.
Read at the 80 % Ceff the source is slower through the slew, and the long lines came
within 21.7 mV, where the 50 % Ceff missed by up to 40.4 mV. We chose the threshold in that
diagnosis, which read only the 96 points of the list as it stood before the seven cells
came (inv_2 and buf_8, two slews); the 300 points added with the seven cells did not take
part. It moves the near end's 50 % crossing later (203 ps against ngspice's 185 ps at
50 %, 237 ps at 80 %), so it mends the glitch, not the edge.

The linear quiet victim
~~~~~~~~~~~~~~~~~~~~~~~

A victim held at 0 or 1 is held by its driver's output stage, whose current bends over
well before VDD/2. We model it as a resistance, a chord of its holding I-V along the
driver-end node Vp1. The receiver end peaks higher on a long line, but the line's
resistance lies between it and the holding transistor, which only sees Vp1.

The chord is matched by charge: the resistance whose current (Vp1 - rail) / R carries,
from the start of the response up to Vp1's peak, the same charge as the holding curve's
own current along the same waveform. We sample the modelled Vp1 on 2,000 points and
integrate both by the trapezoid rule. The plan took the chord at the peak of Vp1 instead,
and that errs towards a larger glitch, because at the smaller excursions before the peak
the holding transistor gives more current than the chord at the peak says.
``mextalk/xtalk/quiet.py`` keeps both as chord kinds, and the study below compares them.

The iteration starts from the slope at the rail, solves the pair for Vp1 and the
receiver, moves to the chord along the new Vp1, and stops when both peaks move less than
1 mV. Eight solves without that, or a Vp1 outside the swept curve, make the point a
rejected case; we never clamp it. The curve is the cells stage's sweep from 0.75 VDD below
ground to 0.75 VDD above VDD.

The victim holds its level in its weakest holding state: we run the iteration in each
state that holds the level and keep the one whose chord comes out highest. Its Cs is
that of its fitted driver whose edge ends at the level. Every output names both the
aggressor's arc and the victim's holding state.

The driver-end node is V1 = E Vo / 2, with E the column of 2 V1 each mode gives for a
unit Vo. Its numerator keeps every power up to s^8, the product of two series cut after
s^4: cut again at s^4 it put Vp1 6 mV off a 200-block ladder at 1500 um, in a local run
while it was written. The holder ladder (``mextalk/bench/holder.py``, held by
``tests/test_quiet.py``) is an ngspice ladder whose victim is held by a table-driven source
that follows a saturating curve. Against its 852.8 mV at the receiver and 534.1 mV at the
driver end, the charge chord gives -1.7 and -12.9 mV of error, the peak chord +13.3 and
+13.9 mV, and a chord at the receiver's peak +57.9 and +94.3 mV.

The bench
---------

``python -m mextalk.bench glitch`` takes every combination of the lists in
``tests/cases/points/glitch.toml``: eleven cell pairs, both aggressor edges, the victim held
low and high, lengths of 150, 700 and 1500 um and aggressor input slews of 0.04, 0.2 and
0.7 ns, 396 points. The pairs are the four of inv_2 and buf_8, a cycle through nand3_1,
a21oi_1, mux2_1, xor2_1 and nand2_1, buf_8 beside a21oi_1 (the weakest holder, 8.5 kohm
held high) and xor2_1 beside inv_2. A slow input shapes the cell's edge quite differently
from a fast one, which is why the list reaches 0.7 ns. The bench refuses a list in which a
configured cell is never the aggressor or never the victim, and one with a slew on a fit
grid.

The combinations take each cell's fastest arc and weakest state alone, so the list adds 31
part points, each naming an arc and a holding state, at 700 um and 0.2 ns; the list's
comment says how they were chosen. One of them is the review's point for R2-3: buf_8
falling beside nand3_1 held high with every input low. Before it measures a table the
bench checks that every arc and holding state of the configured cells takes part in one
point at least, and fails naming those that don't. ``make full`` takes every pair of the
configured cells with every arc and every holding state, and writes its own record without
touching the verdicts.

ngspice runs one board (``decks/glitch_pair.sp``, with ``decks/glitch_fixture.sp`` once
per cell pair): the aggressor and victim cells from the kit's netlist, or from
``$SIGNOFF_NETLIST`` with ``$SIGNOFF_HEADER`` when sign-off runs the bench, each driving
a 20-block right-L ladder of the met2 pair with the extracted per-um values and
coupling, each ending in the receiver cell's input pin. At the list's eight worst points
20 blocks moved no peak by more than 0.015 of the limit from 100 (``doc/blocks.rst``).
The aggressor's input is a straight ramp whose 20-80 % time is the slew and which crosses
50 % at 1 ns; the victim's inputs are held in the point's state. A run holds one point per
cell pair, and a pair with no point in the run is held quiet. Each run lasts five bounds
on the slowest time constant, taken from the drivers, the holding curve and the line
alone, with a step ceiling of 1/4000 of that and reltol 1e-5.

We take the largest excursion of the victim's receiver node from its level before the
edge, signed, and its time after the aggressor input's crossing. The bench prints
``peak_err_mv``, the worst absolute error of our peak over the admitted points,
``t_peak_err_ps``, ``linear_peak_err_mv`` over the same points, and ``rejected_cases``,
and the time of its linear, table, stepped and ngspice stages. The time of a flat peak is
poorly defined: a slow inv_2 aggressor on 1500 um gives peaks that agree within 4 mV but
whose times differ by over 200 ps, so ``t_peak_err_ps`` is printed with no limit.

Admission
---------

A point judges two parts: the aggressor's arc and the victim's holding state, keyed as
``CELL/ARC/CORNER`` and ``CELL/PIN_LEVEL_when_STATE/CORNER`` in ``build/drivers/CORNER.json``.
A part whose worst error over the points it takes part in is past the limit of
``glitch.peak_err_mv`` is left out; the error is our stepped answer's, not the linear
form's. A part that no point judged, which the check above only lets happen when its
points were rejected, is neither admitted nor left out. The bench writes each part's verdict into the drivers
record, the gate counts only points whose two parts are admitted, and each left-out part
stands on ``signoff/pending`` as ``left-out:glitch:KEY`` with its worst error. CI holds
those rows to the record in both directions. A part that passes later is admitted again
by the same run.

Choosing the source and the chord
---------------------------------

``mextalk study --corner tt`` fits the drivers once for each source shape on the same cells
records, runs the holder ladder once, and runs the glitch list for each shape by each
chord; ``mextalk report --corner tt --study`` writes ``reports/glitch_study.md`` from its
record. The choice reads no glitch point: the shape is the one with the least shape figure
of those that hold the drivers' kit median and unseen limits, and the chord is the one
closer on the holder ladder. The study shows the glitch list's figures for every
combination all the same.

In the study run named in that report, the three shapes left the kit median (12.29 %) and
the unseen figure (0.418) alike, since each fits delay and slew exactly at every grid point,
and their shape figures were 20.0 % of VDD for the exponential, 13.0 % for the ramp and
11.7 % for the raised cosine. On the holder ladder the charge chord missed by -1.7 mV and
the peak chord by +13.3 mV. So the drivers take the raised cosine and the victim the charge
chord. On the glitch list the ramp with the charge chord did best (worst 29.8 mV, 7 parts
past 25 mV, against 38.8 mV and 14 parts for the raised cosine); we keep the choice the
rule made, since the list would stop being a test of the model once we picked by it.

Where it stands
---------------

The figures of each CI run are in ``reports/glitch.md``. Every point now resolves: the
load axes reach past 0.5 pF, so the small cells' drivers can be read along 1500 um, and the
secant step settles the weakest holders. The parts that miss are falling aggressors beside
victims held high by a weak pull-up on 700 and 1500 um, where the model's glitch is 28 to
39 mV too small, and one rising nand2_1 beside nand3_1 held low. Each stands on
``signoff/pending`` with its worst point.

We looked for the cause on a probe list of our own, at 400 and 1100 um and slews of 0.1
and 0.45 ns, none of which the fixed list holds. Driving the closed form's aggressor line
with ngspice's own near-end waveform took 60 to 85 % of the miss away, and nearly all of
it where the victim is held low: on a long line the cell's near end starts later, falls
faster through the middle and has a longer tail than the source behind Rs makes of it at
any one effective capacitance. The victim's side holds the rest, 5 to 13 mV, some of it its
Cs. Reading the source at another share of the swing or dropping the victim's Cs traded
these misses for overestimates beside buf_8, so we changed neither. Closing the gap needs
a driver whose edge into a line bends as the cell's does, which the thesis's linear driver
can't give.

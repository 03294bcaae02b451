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
a 50-block right-L ladder of the met2 pair with the extracted per-um values and
coupling, each ending in the receiver cell's input pin. Against 100 blocks, 50 moved no
peak by more than 0.041 of the limit at the eighteen points we compared (``doc/blocks.rst``).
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

The figures of each CI run are in ``reports/glitch.md``. In the CI run of d7e4494 (2 cores,
the fixed list of 427 points, the board then of 20 blocks a line), our worst error over
the admitted points was 21.53 mV and the median over all points 2.78 mV; the linear form's were 39.15 mV over
the same points and a median of 9.80 mV, with 38 points past 25 mV against our one. That
point, buf_8 falling beside buf_8 held high on 150 um at 0.7 ns, misses by 25.31 mV (our
-282.5 mV against ngspice's -257.2 mV), so buf_8's falling arc and its high holding state
are left out and stand on ``signoff/pending``; on a 100-block board it misses by 25.95 mV.
The next worst are also buf_8 aggressors on 150 um, where our glitch is 18 to 23 mV too
large. The part point of design review R2-3, buf_8 falling beside nand3_1 held high with
every input low on 700 um, came within 4.99 mV (our -941.2 mV against -936.3 mV).

The linear form's misses were falling aggressors beside victims held high by a weak
pull-up on 700 and 1500 um, its glitch 28 to 39 mV too small. We had looked for their cause
on a probe list of our own, at 400 and 1100 um and slews of 0.1 and 0.45 ns: driving the
closed form's aggressor line with ngspice's own near-end waveform took 60 to 85 % of the
miss away, because on a long line the cell's near end starts later, falls faster through
the middle and has a longer tail than a source behind Rs makes of it at any one effective
capacitance. The current tables carry that shape: in the same CI run, the 27 points
where the linear form missed by more than 25 mV (all falling aggressors beside victims held
high on 700 and 1500 um) came within 4.60 mV, with a median of 0.94 mV.

What is left
------------

The stepped glitch still comes out too large beside a strong aggressor, most of all with a
slow input: on the fixed list, in the local run of 4bb5478 whose build the probe below ran
against, the worst point was buf_8 falling beside buf_8 held high on 150 um at 0.7 ns, -282.5 mV against
ngspice's -257.2 mV. To find out where that comes from we force ngspice's own waveform at a
driver end into the model, as we did for the linear driver, and see how much of the miss
goes away.

The probe
~~~~~~~~~

``python -m mextalk.probe`` takes every combination of ``tests/cases/points/glitch_probe.toml``:
buf_8 as the aggressor beside inv_2, buf_8 and a21oi_1, and nand2_1 beside nand3_1, both
edges, both levels, lengths of 100 and 300 um and input slews of 0.5 and 0.9 ns, 64 points.
It shares no length and no slew with the fixed list, and refuses a list that does. At each
point it ran the bench's board, then of 20 blocks a line, keeping the waveforms of both driver
ends and of the victim's receiver, and then steps the model five ways:

==================== ================================================================
variant              what the model is given
==================== ================================================================
model                the bench's tables: the aggressor's blended in slew, the victim's
                     held row
forced aggressor     the aggressor's end on a table whose source V + r I is ngspice's
                     waveform, behind r = 1 ohm
forced victim        the victim's end forced in the same way
both forced          both ends forced, which leaves the lines and the receiver's CL
own-slew table       the aggressor's table measured at the point's own slew, run for
                     the probe only, with the bench's capacitance
refitted C           the own-slew table with the capacitance that meets ngspice at the
                     point of the other length, otherwise the same
==================== ================================================================

The figures below come from one run of the probe from a worktree at 09ae5c9 against the
build of a local clone of 4bb5478: its cells, drivers and wires records and its cache of
current tables. The probe's own runs, tables and record (``build/probe/probe.json``) stay
under ``build/probe``. Every run it asked for finished.

What forcing shows
~~~~~~~~~~~~~~~~~~

The absolute error of the receiver's peak, median and worst, in mV:

=============================== ====== ============ ============ ============ =========== ============ ===========
points                          count  model        forced       forced       both        own-slew     refitted C
                                                    aggressor    victim       forced      table
=============================== ====== ============ ============ ============ =========== ============ ===========
buf_8 beside inv_2 and buf_8    32     11.4 / 39.3  1.4 / 7.1    3.5 / 30.0   1.0 / 3.7   19.7 / 56.6  4.2 / 10.8
buf_8 beside a21oi_1            16     6.5 / 31.0   6.5 / 20.1   3.1 / 27.3   0.2 / 2.0   10.6 / 45.0  2.8 / 12.3
nand2_1 beside nand3_1          16     4.8 / 17.8   1.0 / 2.6    0.4 / 0.6    0.2 / 0.6   6.9 / 17.5   5.3 / 8.4
all                             64     8.2 / 39.3   1.8 / 20.1   1.7 / 30.0   0.4 / 3.7   13.8 / 56.6  4.1 / 12.3
=============================== ====== ============ ============ ============ =========== ============ ===========

With both ends forced no point misses by more than 3.7 mV, so the lines and the receiver's
CL are not at fault. Forcing the aggressor's end alone takes the miss away beside inv_2,
buf_8 and nand3_1: what is left lies with the aggressor's table. The model's glitch is the
larger at 52 of the 64 points, and more so with the slower input: buf_8 at 0.9 ns misses by
a median of 14.8 mV rising and 25.3 mV falling (worst 27.0 and 39.3 mV), at 0.5 ns by 5.5
and 3.9 mV (worst 16.5 and 13.2 mV). The model's aggressor end sets off with ngspice's and
then runs too steep: buf_8 falling on 100 um at 0.9 ns beside inv_2 held high crosses 20 %
and 80 % of its swing 338 and 377 ps after the input, ngspice's 344 and 390 ps.

Forcing the victim's end takes much of the miss away too, but it says little about the
holder, since ngspice's victim end already carries the right coupling from the right
aggressor. The holder's own error shows where the aggressor alone is forced, and only
beside a21oi_1: there the model's glitch comes out smaller than ngspice's by 4 to 20 mV
on 100 um and by 2 to 10 mV on 300 um, held low on its A1 and A2 stack or held high with
A2 alone high, most when the glitch pushes the output towards the other rail. In the model as it stands the aggressor's error hides it: buf_8 rising
beside a21oi_1 held low on 100 um at 0.5 ns gives 572.2 mV against ngspice's 571.8 mV,
and 551.7 mV once the aggressor is right. We haven't looked for its cause.

Why the aggressor misses
~~~~~~~~~~~~~~~~~~~~~~~~

The blend in slew is not the cause. The table measured at the point's own slew does worse,
not better. At 0.9 ns, close to buf_8's fit slew of 0.916 ns, it gives nearly the blend's
peak; at 0.5 ns its edge is steeper than the blend's and the glitch grows by up to 37 mV
(buf_8 falling beside inv_2 held low on 300 um: -490.5 mV blended, -527.2 mV from its own
table, ngspice -498.7 mV). Two tables blended at equal times after the input's crossing
give a softer edge than either, which hides part of the miss between fit slews.

Nor is it a wrong value of the output's capacitance. We found, by a secant on the
capacitance, the value with which the own-slew table meets ngspice's peak. For buf_8's
fall it hardly moves with the length or the victim, and for every arc it grows with the
input slew, which no fixed capacitance can follow:

========================= ============ ============ ============
arc                       measured     fit at 0.5   fit at 0.9
                          (fF)         ns (fF)      ns (fF)
========================= ============ ============ ============
buf_8 A to X, fall        10.7         16.2 - 22.1  24.5 - 30.0
buf_8 A to X, rise        6.3          6.4 - 9.7    8.8 - 13.2
nand2_1 B to Y, fall      1.0          2.1 - 3.3    2.6 - 5.0
========================= ============ ============ ============

The buf_8 ranges leave out the a21oi_1 victims, whose fits absorb the holder's error above
(13.1 to 19.3 fF and 17.7 to 26.9 fF falling). The nand2_1 rise is too small a miss to fit
well.

We think the table drives harder than the cell because it is measured with the output held
at each level, so the cell never feels its own output move. In buf_8 the output stage's
gate is driven by the first stage, and as the output swings, the output stage's Miller
capacitance pulls that gate back; with a slow input the first stage is still only partly
on when the output moves, so the pull is the larger. To the line that looks like a
capacitance that grows with the input slew. nand2_1's fall follows the same trend, perhaps
through the node inside its series stack. We didn't probe the cells' internal nodes, so
this is our reading of the figures, not a finding.

The change we would make
~~~~~~~~~~~~~~~~~~~~~~~~

We would give each measured table a capacitance of its own, fitted at its fit slew so that
the table, stepped into a reference line, reproduces ngspice's driver end of the cell on
that line, and read it in slew beside the table. The probe gives an estimate of what that
buys: with the table at each point's own slew and the capacitance fitted at the point of
the other length, the probe's error goes from a median of 8.2 mV and a worst of 39.3 mV to
4.1 and 12.3 mV (63 points; nand2_1 rising beside nand3_1 held high on 100 um at 0.9 ns gave
no fit, so its partner on 300 um has none). Beside nand3_1 it does no better (median 5.3 mV
against 4.8 mV), since nand2_1's small misses fit loosely. That estimate fits on ngspice's own glitch runs
and reads the own-slew table, not the blend, so the built change will land somewhat off it;
a capacitance fitted on a reference line alone would also bare the a21oi_1 holder's error of
up to 20 mV on short lines, which the fits here absorb.

The change was chosen on this probe list and is not built. The fixed list judges it once
it is.

The probe's points
~~~~~~~~~~~~~~~~~~

The receiver's peak at each point, in mV, from the run named above:

================================================== ======= ================ ============= =========== ============== ========== =======
point                                                model forced aggressor forced victim both forced own-slew table refitted C ngspice
================================================== ======= ================ ============= =========== ============== ========== =======
buf_8 rise / inv_2 held low / 100 um / 0.5 ns        244.5            231.3         229.8       229.7          248.5      232.7   229.8
buf_8 rise / inv_2 held low / 100 um / 0.9 ns        218.7            193.1         192.0       191.6          219.1      201.2   191.8
buf_8 rise / inv_2 held low / 300 um / 0.5 ns        425.5            416.7         413.0       412.3          428.6      410.8   413.6
buf_8 rise / inv_2 held low / 300 um / 0.9 ns        407.1            388.0         384.4       383.9          407.5      376.7   387.5
buf_8 rise / inv_2 held high / 100 um / 0.5 ns       444.6            423.6         426.5       427.4          448.3      433.5   428.0
buf_8 rise / inv_2 held high / 100 um / 0.9 ns       414.9            384.5         386.2       388.0          415.3      395.4   388.3
buf_8 rise / inv_2 held high / 300 um / 0.5 ns       641.0            630.1         628.9       629.7          643.1      628.8   632.9
buf_8 rise / inv_2 held high / 300 um / 0.9 ns       627.0            609.0         606.3       608.8          627.3      605.6   611.6
buf_8 fall / inv_2 held low / 100 um / 0.5 ns       -260.7           -254.9        -244.2      -254.4         -286.6     -255.5  -254.6
buf_8 fall / inv_2 held low / 100 um / 0.9 ns       -232.9           -203.8        -197.3      -203.3         -243.9     -203.4  -203.5
buf_8 fall / inv_2 held low / 300 um / 0.5 ns       -490.5           -499.9        -470.6      -497.2         -527.2     -497.6  -498.7
buf_8 fall / inv_2 held low / 300 um / 0.9 ns       -468.6           -439.2        -419.2      -436.9         -481.0     -438.6  -438.3
buf_8 fall / inv_2 held high / 100 um / 0.5 ns      -591.7           -581.7        -581.1      -588.5         -623.3     -586.4  -588.8
buf_8 fall / inv_2 held high / 100 um / 0.9 ns      -552.2           -508.7        -506.3      -512.6         -569.4     -512.0  -512.8
buf_8 fall / inv_2 held high / 300 um / 0.5 ns      -889.0           -888.7        -870.0      -891.6         -912.8     -894.4  -893.0
buf_8 fall / inv_2 held high / 300 um / 0.9 ns      -867.5           -840.4        -822.6      -843.0         -879.0     -845.7  -845.0
buf_8 rise / buf_8 held low / 100 um / 0.5 ns         72.6             69.7          69.1        68.6           74.1       74.0    68.7
buf_8 rise / buf_8 held low / 100 um / 0.9 ns         65.0             57.7          57.6        56.5           65.1       61.9    56.8
buf_8 rise / buf_8 held low / 300 um / 0.5 ns        160.5            161.2         159.6       160.4          162.4      155.9   162.3
buf_8 rise / buf_8 held low / 300 um / 0.9 ns        153.0            148.5         148.7       147.4          153.3      141.2   148.9
buf_8 rise / buf_8 held high / 100 um / 0.5 ns       164.2            156.6         156.9       156.7          166.9      162.8   157.0
buf_8 rise / buf_8 held high / 100 um / 0.9 ns       148.3            132.5         133.0       132.3          148.6      139.9   132.5
buf_8 rise / buf_8 held high / 300 um / 0.5 ns       292.8            290.3         289.7       289.7          295.2      285.6   291.4
buf_8 rise / buf_8 held high / 300 um / 0.9 ns       281.1            271.1         271.3       270.3          281.5      263.1   271.7
buf_8 fall / buf_8 held low / 100 um / 0.5 ns        -85.8            -84.3         -77.8       -83.8          -96.0      -88.6   -84.3
buf_8 fall / buf_8 held low / 100 um / 0.9 ns        -76.1            -65.8         -64.5       -64.9          -80.0      -68.2   -65.2
buf_8 fall / buf_8 held low / 300 um / 0.5 ns       -221.5           -230.9        -217.9      -231.7         -245.6     -227.9  -234.7
buf_8 fall / buf_8 held low / 300 um / 0.9 ns       -211.4           -195.9        -195.6      -196.0         -218.1     -192.9  -198.6
buf_8 fall / buf_8 held high / 100 um / 0.5 ns      -217.9           -213.4        -197.5      -207.8         -241.0     -209.4  -208.3
buf_8 fall / buf_8 held high / 100 um / 0.9 ns      -193.3           -168.2        -158.5      -164.9         -203.1     -165.2  -165.2
buf_8 fall / buf_8 held high / 300 um / 0.5 ns      -454.4           -463.7        -427.4      -454.8         -491.5     -456.2  -457.4
buf_8 fall / buf_8 held high / 300 um / 0.9 ns      -431.4           -402.1        -376.0      -395.1         -444.1     -397.4  -397.3
buf_8 rise / a21oi_1 held low / 100 um / 0.5 ns      572.2            551.7         570.8       572.0          575.6      569.0   571.8
buf_8 rise / a21oi_1 held low / 100 um / 0.9 ns      541.7            510.7         525.9       527.6          542.1      529.9   527.5
buf_8 rise / a21oi_1 held low / 300 um / 0.5 ns      828.5            816.5         825.6       827.4          830.3      827.7   826.0
buf_8 rise / a21oi_1 held low / 300 um / 0.9 ns      814.2            795.7         803.3       806.6          814.5      803.9   805.7
buf_8 rise / a21oi_1 held high / 100 um / 0.5 ns     714.7            700.9         705.2       706.2          716.6      707.0   706.3
buf_8 rise / a21oi_1 held high / 100 um / 0.9 ns     698.8            678.7         681.5       682.9          699.0      686.1   683.1
buf_8 rise / a21oi_1 held high / 300 um / 0.5 ns     851.2            845.4         844.1       845.4          851.8      847.0   847.4
buf_8 rise / a21oi_1 held high / 300 um / 0.9 ns     847.3            839.6         836.5       839.6          847.4      839.8   841.3
buf_8 fall / a21oi_1 held low / 100 um / 0.5 ns     -562.1           -552.6        -553.4      -561.8         -588.7     -557.3  -561.6
buf_8 fall / a21oi_1 held low / 100 um / 0.9 ns     -531.0           -492.3        -493.3      -499.9         -545.0     -495.2  -500.0
buf_8 fall / a21oi_1 held low / 300 um / 0.5 ns     -797.5           -798.4        -773.9      -801.5         -816.8     -803.7  -801.2
buf_8 fall / a21oi_1 held low / 300 um / 0.9 ns     -784.3           -761.7        -741.7      -764.9         -792.3     -768.3  -765.4
buf_8 fall / a21oi_1 held high / 100 um / 0.5 ns    -849.2           -841.0        -854.8      -857.6         -862.5     -846.1  -857.7
buf_8 fall / a21oi_1 held high / 100 um / 0.9 ns    -832.3           -810.6        -823.6      -826.3         -840.6     -814.1  -826.4
buf_8 fall / a21oi_1 held high / 300 um / 0.5 ns   -1089.4          -1087.6       -1081.0     -1091.9        -1097.4    -1095.4 -1090.5
buf_8 fall / a21oi_1 held high / 300 um / 0.9 ns   -1082.4          -1072.2       -1066.0     -1076.9        -1086.5    -1080.9 -1075.6
nand2_1 rise / nand3_1 held low / 100 um / 0.5 ns    225.2            225.5         224.4       224.6          228.7      221.7   224.6
nand2_1 rise / nand3_1 held low / 100 um / 0.9 ns    176.0            178.4         177.7       177.9          175.6      173.0   177.9
nand2_1 rise / nand3_1 held low / 300 um / 0.5 ns    329.3            325.7         324.9       325.0          331.6      328.0   325.4
nand2_1 rise / nand3_1 held low / 300 um / 0.9 ns    306.3            306.4         305.7       305.9          309.5      312.4   306.3
nand2_1 rise / nand3_1 held high / 100 um / 0.5 ns   202.5            202.5         203.4       203.7          205.6      197.2   203.7
nand2_1 rise / nand3_1 held high / 100 um / 0.9 ns   160.1            162.8         163.5       163.6          159.8      157.4   163.6
nand2_1 rise / nand3_1 held high / 300 um / 0.5 ns   284.8            278.8         279.6       279.7          287.0      285.5   280.1
nand2_1 rise / nand3_1 held high / 300 um / 0.9 ns   266.8            266.1         266.7       266.9          270.0          -   267.3
nand2_1 fall / nand3_1 held low / 100 um / 0.5 ns   -253.0           -241.0        -239.9      -239.5         -253.0     -241.7  -239.6
nand2_1 fall / nand3_1 held low / 100 um / 0.9 ns   -209.0           -192.3        -192.1      -192.1         -208.7     -196.1  -192.1
nand2_1 fall / nand3_1 held low / 300 um / 0.5 ns   -369.0           -363.4        -362.2      -361.4         -370.9     -360.2  -361.8
nand2_1 fall / nand3_1 held low / 300 um / 0.9 ns   -333.0           -322.8        -322.5      -322.3         -333.1     -319.8  -322.9
nand2_1 fall / nand3_1 held high / 100 um / 0.5 ns  -296.2           -277.9        -279.9      -279.4         -296.0     -287.7  -279.5
nand2_1 fall / nand3_1 held high / 100 um / 0.9 ns  -239.7           -221.2        -221.9      -221.9         -239.4     -230.4  -222.0
nand2_1 fall / nand3_1 held high / 300 um / 0.5 ns  -459.5           -452.0        -454.2      -454.1         -461.6     -447.5  -454.6
nand2_1 fall / nand3_1 held high / 300 um / 0.9 ns  -408.9           -399.3        -400.8      -400.7         -408.9     -393.7  -401.2
================================================== ======= ================ ============= =========== ============== ========== =======

Push-out against N aggressors
=============================

Use case 2 asks how much later a victim's receiver crosses 50 % when N neighbours switch
the other way at the same moment. We answer with the closed form's lines, N aggressors
beside one victim (``doc/closed_form.rst``, n going to infinity), driven by current
tables of the kit's cells measured in ngspice and stepped in time. The push-out bench holds
that answer to ngspice runs of the same cells on ladders, and it shows beside it what the
thesis's linear drivers and a timer without a crosstalk model would give.

The delay and the push-out
--------------------------

The victim switches on its slowest arc for its output edge and the aggressors on their
fastest for the other edge, all inputs crossing their thresholds at time 0. The delay is
the victim receiver's last crossing of the delay threshold after that. The quiet delay is
the same crossing with the aggressors held at the level they start from, and the
push-out is the delay less the quiet delay.

Current-source drivers
----------------------

A switching cell's output stage is in saturation for most of its swing, so it gives
nearly the same current whatever a neighbour does to its output. A resistance behind a
source can't show that, and the linear drivers miss the push-out by several times its
bound (below). We therefore describe each driver by the current out of its output pin
with the pin held at a fixed voltage, against time, as the input ramps: I(t, V).

The current board (``mextalk/bench/currents.py``, ``decks/current_board.sp``) holds
31 copies of the cell, each output on a source of its own at one level from 1.35 V below
ground to 1.35 V above VDD, 0.15 V apart, while the arc's input ramps at one slew and its
side inputs hold the arc's state. Rows are kept every 1 ps from 10 ps before the input
moves to 0.6 ns after it stops. Four strong aggressors push a weak victim's driver
end 0.9 V past its rail, hence the reach, and the board integrates with Gear, since the
trapezoidal rule stalls with an output forced that far.

Tables are measured at the slews of the driver's own fit grid, the two on each side of a
point's slew, and read linearly in slew at equal times after the input's crossing, as a
timer reads Liberty. Between levels we read them on a 0.025 V grid filled in by a monotone
cubic. Two more runs per arc give the output's capacitance: with the inputs held before
and then after the edge, one output ramps up and another down over 2 ns, and the
capacitance is the difference of their currents over twice the ramp's rate, averaged from
ground to VDD. A switching driver takes the capacitance after its edge: in the scratch
runs of a lone cell below it came within 5 ps of ngspice, where the one before the edge
missed by up to 12 ps.

The glitch bench measures its tables on the same boards, so a run that both benches want
has the same deck text and cache key. Sign-off runs the two side by side; each run is made
under a claim on its key in the cache (``Cache.claim``), so the bench that asks second
waits for the first and reads its result. Each bench prints the time of its linear form,
its table runs, its stepped runs and its ngspice boards.

Stepping the closed form
------------------------

The closed form gives each node's voltage as N / det(T) times each driver's source, with
the source behind the End's Rs (``mextalk/xtalk/pair.py``). We take each source as
piecewise linear over 1 ps steps, so every node is the sum of the closed form's exact
ramp responses, carried from step to step by exp(p h) on each pole
(``mextalk/xtalk/stepped.py``). At each step the source that makes the current through
Rs equal the table's is V + Rs I(t, V) at the driver end's voltage V, and Newton solves
the two driver ends together. Any Rs serves as the reference; we take the fitted one,
which keeps Newton's steps well scaled. For N aggressors the equivalent source stands
behind Rs / N and carries N times one aggressor's current, which gives the same
V + Rs I.

A run lasts five of the lines' slowest time constants past the tables' last row. Those
poles stand on the reference Rs and not on the tables, so a run whose victim has not come
within 5 % of its swing from its final level is run again twice as long, three times at
most, and then rejected. A driver end that leaves its table is rejected too.

Held aggressors take their table's first row, the cell before its input moves, with the
capacitance before the edge. A timer without a crosstalk model grounds each coupling
capacitance and doubles it for opposing aggressors. The report puts that estimate beside
ours: the victim's same table on its line alone (``Lone``) with c + 2 N cm per um, and
with c + N cm for the quiet delay.

Two-stage drivers
-----------------

A table taken with the output held can't show a cell whose output stage is driven by a
weak internal node: when a neighbour moves the output, the output stage's gate-drain
capacitance moves that node too. We model such an arc as its two stages, in the form of
Liberty's CCS noise groups (``mextalk/drivers/twostage.py``):

.. list-table::
   :header-rows: 1

   * - piece
     - how it is measured (``mextalk/bench/stagetables.py``)
   * - first stage, I(t, V_int)
     - the current into the internal node, held at 19 levels from 0.45 V below ground to
       0.45 V above VDD, as the input ramps with the output held at its level before the
       edge; rows every 1 ps, at the fit slews as for the output tables
   * - internal node's capacitance
     - output held, inputs before and after the edge; it holds the Miller capacitance
   * - last stage, I(V_int, V_out)
     - a DC sweep of both nodes with the inputs after the edge, filled in to 25 mV on both
       axes by a monotone cubic
   * - Miller capacitance
     - internal node held at seven levels from 0 to VDD while the output ramps up and
       down; the current in the internal node's source, averaged
   * - output capacitance
     - the same ramps, from the output's current; it holds the Miller capacitance too

The board is the cell's own subcircuit copied under a new name with the internal net as
one more port, made at run time from the netlist the deck reads. The stepped form takes
the internal node as one more unknown of each step's Newton: its charge over the step,
less the Miller capacitance's, equals the first stage's current by the trapezoidal rule,
and the current out of the pin is the last stage's DC current plus the Miller
capacitance's current into the output, by the same rule. Newton solves every driver end
and internal node of the point together. An internal node that leaves its tables rejects
the run, as a driver end does. Held aggressors take the first row of their first stage,
so the victim's swing reaches their internal node through the Miller capacitance too.

Which arcs have two stages comes from the kit's netlist (``mextalk/cells/stages.py``).
The output stage is every transistor that a channel connects to the output short of the
supplies. An arc is two-stage only when that stage is gated by one internal net and by
side inputs, and, with the side inputs at the arc's state, whether the stage pulls up or
down does not depend on the switching pin for either level of the internal net. Of the 44
arcs of the seven cells:

.. list-table::
   :header-rows: 1

   * - arcs
     - stages
     - internal net
     - why
   * - buf_8, both
     - two
     - a_27_47#
     - the output stage inverts it
   * - mux2_1, all 12
     - two
     - a_76_199#
     - the output stage inverts it
   * - xor2_1 A-X with B low, B-X with A low
     - two
     - a_35_297#
     - the held input at 0 turns the switching pin's devices into a bypassed parallel
       branch and an open series one
   * - xor2_1 A-X with B high, B-X with A high
     - one
     - a_35_297#
     - the output stage is an AOI: with the internal net at 0 it pulls up or down as the
       switching pin does
   * - inv_2, nand2_1, nand3_1, a21oi_1, all
     - one
     - none
     - the output stage is gated by inputs alone

A one-stage arc keeps its table. The two-stage form replaces the table only for the cells
and output edges named under ``two_stage`` in the point list, those for which the probe
list gave a lower worst error. The bench runs both forms wherever it takes two stages and
records both, and with ``--case`` it runs both for every two-stage arc.

The probe list, ``tests/cases/points/pushout_probe.toml``, shares no length and no slew
with the fixed list: mux2_1 as the victim and as the aggressor, buf_8 as the victim and
xor2_1 as the aggressor beside a21oi_1, on 400 and 1000 um at 0.1 and 0.4 ns, one and three
aggressors, 16 points. Its run (``python -m mextalk.bench pushout --case``, a local run
on two workers of the tree that became 3a230b7) gave these worst scores, each the worse of
the delay and push-out errors over their bounds over the points that take such an arc:

.. list-table::
   :header-rows: 1

   * - cell, output edge
     - points
     - one stage
     - two stages
     - taken
   * - mux2_1 falling
     - 4
     - 3.19
     - 0.61
     - two stages
   * - mux2_1 rising
     - 4
     - 0.14
     - 0.48
     - one stage
   * - buf_8 rising
     - 2
     - 0.43
     - 0.62
     - one stage
   * - buf_8 falling
     - 2
     - 0.27
     - 0.40
     - one stage
   * - xor2_1 rising
     - 2
     - 0.27
     - 2.03
     - one stage
   * - xor2_1 falling
     - 2
     - 0.28
     - 0.94
     - one stage

So only mux2_1 falling takes two stages. There the victim's internal node overshoots its
rail by 76 mV in the two-stage run at 400 um and 0.1 ns, which is the feedback a held
output can't show, and the push-out error falls from 3.19 to 0.61 of its bound. Where the
two-stage form errs more we have not traced why. Its Miller and output capacitances are
single values, though they move by about 15 % over the internal node's swing, the first
stage is measured with the output held at its level before the edge, and in xor2_1's
two-stage arcs the switching pin still gates devices that the side input bypasses, whose
capacitance the DC last stage leaves out.

The linear drivers
------------------

The thesis's closed form with the fitted linear drivers runs at every point too, and the
report shows its errors. Each switching driver reads td and tc at its effective
capacitance in the coupled system: the charge it has put into its line, through Rs and
less what Cs holds, up to its own driver end's delay threshold, over that share of the
swing, with the victim and the aggressors iterated together to 1 %, ten steps at most.
Held aggressors stand as a chord of their holding curve, iterated by charge as for a
quiet glitch victim (``doc/glitch.rst``). Aggressors that have finished their edge when
the victim is halfway load each coupling capacitance with three times its share of the
swing, so a weak victim on 1500 um beside four aggressors draws up to 2.1 pF; the cells
stage carries every load axis to 2.5 pF for that reason (``doc/drivers.rst``). A point
that this form can't take keeps its place with a dash in the report.

The bench
---------

``python -m mextalk.bench pushout`` takes ``tests/cases/points/pushout.toml``: 14
settings, each a victim cell beside an aggressor cell on lines of one length at one input
slew, run with the victim rising and falling against 1, 2, 3 and 4 aggressors, 112
points. Each of the seven cells is the victim in two settings and the aggressor in two,
and every length (150, 700 and 1500 um) meets every slew (0.04, 0.2 and 0.7 ns). The
first setting holds the case of design review finding SR-1.

The settings take each cell's slowest victim arc and fastest aggressor arc alone, so 29
part points follow, each naming a victim arc and an aggressor arc of opposite edges on
700 um at 0.2 ns with one aggressor, chosen so that every one of the 44 arcs is the
victim's arc at one point and the aggressors' arc at another. The bench fails and names
any arc that takes no such point; a part that no point judged is never read as admitted.
Holding states are no push-out part, since a held aggressor stands on its own arc's
table, and their push-out verdict is null. ``--case FILE`` runs another list, such as the
probe list below, into a folder of its own and marks nothing in the drivers record.

Each setting is a deck of its own: the victim cell, four aggressor cells sharing their
inputs, five lines of 100 right-L blocks and five receivers. Each aggressor line couples
to the victim alone, through capacitors scaled by a factor that a run sets to 1 for the
first N lines and to 0 for the others, and a run takes one victim edge, aggressor count
and kind (switching or quiet): 16 transients a setting. A part point's deck carries the
one aggressor line it couples. The decks run side by side, one worker each. A victim
receiver that has not settled within 5 % of its final rail at the end of the run, or
never crosses, makes the point a rejected case.

.. list-table::
   :header-rows: 1

   * - figure
     - what it holds
     - limit
   * - ``pushout.err_over_bound``
     - worst of abs(model delay - ngspice delay) / max(5 % of the ngspice delay, 2 ps)
     - 1.0
   * - ``pushout.diff_err_over_bound``
     - the same for the push-out, over max(5 % of the ngspice push-out, 2 ps)
     - 1.0
   * - ``pushout.rejected_cases``
     - points the model or ngspice could not give a delay for
     - 0

A point judges two parts, the victim's arc and the aggressors' arc. A part with a point
past either bound is left out and stands on ``signoff/pending`` as
``left-out:pushout:KEY`` with its worst point; the two error figures count only points
whose parts are both admitted. The bench also prints the linear drivers' and the Miller-2
estimate's worst errors over the same points, with no limit.

The reference
-------------

A point's ngspice figures must not move by more than 0.02 of their bound with the other
fixtures that share its deck. Until issue 23 the fixtures of one length shared a deck,
and each run carried every case of one victim edge and aggressor count. Two things then
hung on the neighbours. The run's step ceiling is (finish - ``ORIGIN``) / 2000, and the
finish follows the slowest case in the run. And ngspice takes one time step for the whole
deck, cut short at every fixture's edges.

``python -m mextalk.isolation`` runs points of a push-out record twice: on a board of the
point's own fixture, with the bench's rule applied to its case alone, and in the run of its
full deck as the bench built it before issue 23, a board of every setting of its length.
It prints the moves of the delay, the quiet delay and the push-out, each over its own bound.
By default it takes the point of issue 23 (buf_8 falling beside four nand3_1), then the
worst remaining point by delay error and by push-out error in turn, four in all; ``--every``
takes every point, and ``--ceilings`` puts a fixed step ceiling per length in place of the
bench's rule. We ran it on the record of the CI run of 3554817 with that run's build, from
the tree of 3554817 with the study added, four workers on cores 2 to 5. Its decks gave back
the record's figures exactly.

.. list-table::
   :header-rows: 1

   * - point
     - delay alone / in the deck (ps)
     - quiet delay
     - push-out
     - moves over bound: delay, quiet, push-out
   * - buf_8 fall / 4 nand3_1 rise / 700 um / 0.2 ns
     - 273.98 / 274.00
     - 257.42 / 257.48
     - 16.56 / 16.52
     - 0.0011, 0.0048, 0.0233
   * - buf_8 rise / 2 mux2_1 fall / 1500 um / 0.2 ns
     - 396.70 / 396.68
     - 351.42 / 351.41
     - 45.28 / 45.27
     - 0.0013, 0.0006, 0.0065
   * - mux2_1 fall / 2 xor2_1 rise / 700 um / 0.7 ns
     - 1025.38 / 1025.38
     - 1044.36 / 1044.37
     - -18.98 / -18.99
     - 0.0001, 0.0001, 0.0037
   * - nand2_1 fall / 1 inv_2 rise / 150 um / 0.7 ns
     - 501.82 / 501.82
     - 363.45 / 363.45
     - 138.37 / 138.37
     - 0.0000, 0.0000, 0.0000

Over all 112 points (``--every``), 5 move past 0.02, every one a push-out of buf_8 falling at
0.2 ns, where the push-out is small and its bound the 2 ps floor or near it: beside two,
three and four nand3_1 on 700 um (0.084, 0.056, 0.023) and beside one and three mux2_1 on
1500 um (0.032, 0.101). The worst is buf_8 fall / 3 mux2_1 rise / 1500 um / 0.2 ns, -45.30 ps
alone against -45.53 ps in the deck. No delay or quiet delay moves by more than 0.0103. The
worst points by error are not where the reference moves most: of the four above, only the
issue's own point moves past 0.02.

The step ceiling does most of it. At the worst point the run of its deck has a ceiling of
26.0 ps, set by a slower case of another fixture, where the point alone has 15.7 ps; at the
issue's point 16.1 ps against 15.2 ps. Given the deck's ceiling, the issue's point moves its
push-out by 0.005 of its bound in place of 0.023. The shared time steps do the rest: with
every run of a length on one fixed ceiling (0.85, 4.8 and 9.8 ps on 150, 700 and 1500 um, the
finest the bench's rule gives at each length), the four points above hold, but 3 of the 112
still move past 0.02, worst buf_8 fall / 1 mux2_1 rise / 1500 um at 0.077.

We tried both repairs over the bench's whole ngspice stage, 112 points on two cores, each
beside the arrangement it is compared with, so that both saw the same load. The 112-point
runs came from scratch scripts that build the study's boards (``TimedBoard``) as the bench
arranges them; the one-fixture figures equal the study's own.

.. list-table::
   :header-rows: 1

   * - arrangement
     - runs
     - ngspice transient (s)
     - wall (s)
     - points past 0.02
   * - a deck per length, a pool of two workers per deck (the bench before issue 23)
     - 48
     - 1238 / 1066
     - 765 / 637
     - 5, worst 0.101
   * - the same decks with a fixed ceiling per length
     - 48
     - 3124
     - 1798
     - 3, worst 0.077
   * - one fixture a deck, a pool of two workers per deck
     - 224
     - 996
     - 770
     - none
   * - one fixture a deck, each deck in a process of its own that sources it once
     - 224
     - 819
     - 540
     - none

The first row's two figures are its two runs, beside the third row and beside the fourth.
A fixed ceiling fine enough for the fastest cases costs 2.4 times as long and still leaves
the shared steps. One fixture a deck can't move with its neighbours, as it has none, and it
costs less: its runs are smaller, and each ends when its own case has settled. The bench
therefore gives each setting a deck of its own, on one worker of its own, and each point a
switching and a quiet run of its own.

The bench's rule still leaves the reference short of a finer ceiling at buf_8 falling: the
fixed ceilings above move its push-outs by up to 0.079 of their bounds from the one-fixture
runs (buf_8 fall / 2 mux2_1 rise / 1500 um), and no delay or quiet delay by more than 0.014.
That is the ceiling's own error, not the neighbours', and we have not repaired it. It
matters at the issue's point: one fixture a deck puts its push-out error at 0.985 of its
bound, against 1.008 in the shared deck, and the finer ceiling moves that push-out by 0.031
of the bound.

The internal node of the two-stage cells
----------------------------------------

Eight of the twelve points that missed in the CI run of 5919ec2 take mux2_1 falling. The
likely cause was that the output's swing moves the weak internal node that drives the output
stage, through that stage's gate-drain capacitance, while a current table is measured with
the output held. ``python -m mextalk.pushout_probe`` tests it on the probe list
``tests/cases/points/pushout_probe.toml``: four settings on 400 and 1000 um at 0.1 and
0.4 ns, which share no length and no slew with the fixed list, with mux2_1 as the victim and
as the aggressor, buf_8 as the victim and xor2_1 as the aggressor, each beside a21oi_1, both
victim edges and one and three aggressors, 16 points.

For each point we run ngspice three ways, each fixture on a board of its own:

- free: the bench's own switching and quiet runs, with the internal node recorded
  (``a_76_199#`` of mux2_1, ``a_27_47#`` of buf_8, ``a_35_297#`` of xor2_1) wherever the
  netlist makes the arc two-stage (``classify`` of ``mextalk/cells/stages.py``);
- held: the same cell on the current board, its output held by a source at each of the
  board's levels, its input ramping at the point's own slew, as tables are measured. The
  node a table assumes is this held node at the free run's output level at each moment,
  read linearly between levels;
- replayed: the free runs again, with each two-stage cell split at its internal node
  (``split_subcircuit``) and that node on a source that plays the held node, so that the
  output stage sees what a table assumes. The move from the free run is the part of the
  model's miss that the node's motion explains.

As a check of the forcing, each free run is also played back with the node on a source that
plays its own free waveform; that moved no delay by more than 0.38 ps. The model's figures are
the bench's stepped delays with one-stage tables, from its own planning, tables and stepping.
We ran it on the build of the CI run of 3554817, from the tree of 3554817 with the probe and
the netlist classification added, two workers on cores 4 and 5. Its 64 forced runs took
851 s: each plays its waveform through one breakpoint per point of the free run, which gives
ngspice four times the free run's time points.

.. list-table::
   :header-rows: 1

   * - point
     - node
     - departure, switching / quiet (mV)
     - delay: free / replayed / model (ps)
     - push-out: free / replayed / model (ps)
     - share of the miss explained: delay / push-out
   * - mux2_1 rise / 1 a21oi_1 fall / 400 um / 0.1 ns
     - victim
     - -40 / 4
     - 1149.2 / 1147.6 / 1141.3
     - 635.3 / 635.3 / 634.5
     - 0.20 / -
   * - mux2_1 rise / 3 a21oi_1 fall / 400 um / 0.1 ns
     - victim
     - -81 / -3
     - 2519.1 / 2516.6 / 2506.0
     - 1390.2 / 1389.1 / 1388.9
     - 0.19 / -
   * - mux2_1 fall / 1 a21oi_1 rise / 400 um / 0.1 ns
     - victim
     - 44 / -41
     - 448.8 / 444.1 / 454.3
     - 9.6 / 13.7 / 15.9
     - -0.86 / 0.65
   * - mux2_1 fall / 3 a21oi_1 rise / 400 um / 0.1 ns
     - victim
     - 85 / -23
     - 1012.6 / 1011.1 / 1026.9
     - 286.6 / 292.6 / 301.3
     - -0.11 / 0.41
   * - a21oi_1 rise / 1 mux2_1 fall / 1000 um / 0.4 ns
     - aggressor
     - -23 / 1
     - 5425.7 / 5416.6 / 5380.4
     - 3069.3 / 3060.2 / 3045.7
     - 0.20 / 0.38
   * - a21oi_1 rise / 3 mux2_1 fall / 1000 um / 0.4 ns
     - aggressor
     - -33 / 1
     - 11848.6 / 11837.5 / 11774.3
     - 6086.6 / 6075.6 / 6032.8
     - 0.15 / 0.21
   * - a21oi_1 fall / 1 mux2_1 rise / 1000 um / 0.4 ns
     - aggressor
     - -6 / -4
     - 1165.3 / 1165.4 / 1168.9
     - 253.6 / 253.8 / 254.9
     - 0.04 / -
   * - a21oi_1 fall / 3 mux2_1 rise / 1000 um / 0.4 ns
     - aggressor
     - -4 / -2
     - 5253.0 / 5252.8 / 5255.0
     - 3111.4 / 3111.1 / 3113.8
     - - / -0.09
   * - buf_8 rise / 1 a21oi_1 fall / 1000 um / 0.1 ns
     - victim
     - 19 / 25
     - 208.3 / 206.6 / 208.4
     - 31.9 / 31.7 / 32.3
     - - / -
   * - buf_8 rise / 3 a21oi_1 fall / 1000 um / 0.1 ns
     - victim
     - -20 / 18
     - 702.2 / 699.3 / 692.2
     - 423.0 / 421.8 / 413.9
     - 0.28 / 0.14
   * - buf_8 fall / 1 a21oi_1 rise / 1000 um / 0.1 ns
     - victim
     - -105 / -106
     - 178.4 / 172.7 / 176.5
     - -2.6 / -2.2 / -2.4
     - - / -
   * - buf_8 fall / 3 a21oi_1 rise / 1000 um / 0.1 ns
     - victim
     - -78 / -83
     - 233.1 / 227.1 / 231.2
     - -22.7 / -22.0 / -22.1
     - - / -
   * - a21oi_1 rise / 1 xor2_1 fall / 400 um / 0.4 ns
     - aggressor
     - -29 / 1
     - 2386.6 / 2382.7 / 2352.4
     - 1358.3 / 1354.5 / 1346.1
     - 0.11 / 0.32
   * - a21oi_1 rise / 3 xor2_1 fall / 400 um / 0.4 ns
     - aggressor
     - -43 / 1
     - 4894.4 / 4888.3 / 4846.4
     - 2557.6 / 2551.5 / 2531.2
     - 0.13 / 0.23
   * - a21oi_1 fall / 1 xor2_1 rise / 400 um / 0.4 ns
     - aggressor
     - -6 / -2
     - 449.4 / 449.3 / 452.5
     - -24.6 / -24.7 / -24.1
     - -0.03 / -
   * - a21oi_1 fall / 3 xor2_1 rise / 400 um / 0.4 ns
     - aggressor
     - -3 / -1
     - 1605.8 / 1606.1 / 1615.3
     - 650.1 / 650.4 / 658.8
     - 0.04 / 0.04

The departure is the free node less the held one at its greatest, in the switching and the
quiet run. A share is the replay's move over the model's miss, given only where the miss is at
least the bench's 2 ps floor: 1 would mean the node explains the whole miss, below 0 that the
replay moves ngspice away from the model.

The node moves. It leaves its held waveform by up to 85 mV in mux2_1 as the victim and
106 mV in buf_8, and by up to 33 mV in mux2_1 and 43 mV in xor2_1 as falling aggressors.
Rising aggressors hardly move theirs, 6 mV at most. Replaying the held node moves a delay by
up to 11 ps, but it explains only part of each miss, and most of none but one:

- mux2_1 falling as the victim: 0.65 and 0.41 of the push-out's miss. The rising aggressors
  kick the victim's output up early, which lifts the node by 44 and 85 mV, while in the quiet
  run the falling output pulls it down by 41 and 23 mV; a table sees neither, so the two runs
  move apart. The delays themselves move the other way from the model's;
- mux2_1 falling as an aggressor: 0.15 and 0.20 of the delay's miss, 0.21 and 0.38 of the
  push-out's; xor2_1 falling as an aggressor: 0.11 and 0.13, and 0.23 and 0.32;
- buf_8 as the victim: its node departs as much in the quiet run as in the switching run, the
  cell's own swing and not its neighbours', so replaying it moves both delays by up to
  6.6 ps and the push-out by 1.2 ps at most. The model's falling buf_8 delays lie nearer the
  free runs than the replays, so something else in the table takes up that motion.

So the cause is real, and a two-stage driver should take up to two thirds of a falling
mux2_1 victim's push-out miss, but 0.35 to 0.79 of each push-out miss at the falling mux2_1
and xor2_1 points lies elsewhere.

The held node depends on the level the output is held at, by up to 85 mV in mux2_1, 106 mV
in buf_8 and 178 mV in xor2_1 over the levels the output passes through, so it is read at
the output's own level. A replay is read at the free run's output, not its own: read at the
replay's own output, the held node differs from the one played by 9 mV at most (buf_8
falling) and 5 mV elsewhere, a tenth of the departures or less.

What was not run: only the tt corner and these 16 points; the held node at the point's own
slew, not the blend of the two fit slews the bench's tables read; no second pass of the
replay on its own output; and no lone cell into a lumped load.

Checks
------

The tests hold each piece against a second calculation:

.. list-table::
   :header-rows: 1

   * - piece
     - held against
     - test
   * - stepped run
     - the closed form's own response with linear tables, N = 1 and 3, and a reference
       Rs unlike the tables', within 20 uV; the lone line the same way
     - ``tests/test_current.py``
   * - current table
     - inv_2's first and last rows against a DC sweep of the held output, within 0.2 %
     - ``tests/test_current.py``
   * - output capacitance
     - inv_2's against an AC run at 13 biases from ground to VDD, within 3 %
     - ``tests/test_current.py``
   * - bench's ngspice
     - a hand-written deck of inv_2 falling on 150 um beside two buf_8 lines, switching
       and quiet, within 1 ps of both delays and their difference
     - ``tests/test_pushout.py``
   * - two-stage stepping
     - linear stages (a resistor behind a ramp, a transconductance and a Miller capacitor)
       on 200 um against a hand-built ngspice deck of the same circuit, within 20 uV at
       the receiver's 50 % crossing
     - ``tests/test_twostage.py``
   * - last stage's table
     - mux2_1's against a DC run of its two output transistors alone, within 1 %
     - ``tests/test_stagetables.py``
   * - stage verdicts
     - xor2_1 A-X_fall_when_B one stage and B-X_rise_when_!A two, buf_8 and mux2_1 two,
       the gates with inputs alone one, made-up cells with two internal nets
     - ``tests/test_stages.py``
   * - a one-stage xor2_1 arc
     - A-X_fall_when_B's table stepped on 700 um against ngspice of the cell on a
       100-block ladder, within the bench's bound
     - ``tests/test_xor_stages.py``

The SR-1 case gives one more check of the ngspice side: on 100-block lines the bench puts
inv_2 falling beside four buf_8 at 341.2 ps against 145.2 ps with the aggressors held, a
push-out of 196.0 ps, where the review's own deck of 20-section lines gave 197.9 ps
(``doc/design_review.rst``).

Where the model stands
----------------------

The figures below are from a local run of the bench on four workers of this tree, with
mux2_1 falling as two stages and one setting a deck (``python -m mextalk.bench pushout``).
A local run gives CI's figures: before the decks were split, a local run matched every
ngspice and model delay of the CI run of 3554817 to 0.0 ps. No point was rejected, every
one of the 44 arcs was judged and 34 were admitted, and over the 62 points whose parts and
drivers are all admitted the worst delay error was 0.42 of its bound and the worst
push-out error 0.99. The bench took 9.5 minutes on four workers with its tables and
stages in the cache: 164 s of stepped runs and 371 s of ngspice. Over all 141 points:

.. list-table::
   :header-rows: 1

   * - figure, over its bound
     - median
     - worst
     - points within 1
   * - our delay
     - 0.11
     - 0.74
     - 141
   * - our push-out
     - 0.11
     - 2.87
     - 133
   * - linear drivers' delay
     - 1.51
     - 7.62
     - 43
   * - linear drivers' push-out
     - 3.23
     - 62.3
     - 21
   * - Miller-2 delay
     - 4.00
     - 43.3
     - 21
   * - Miller-2 push-out
     - 8.65
     - 275
     - 8

Two stages brought mux2_1 falling's worst score over its 25 points from 6.20 to 2.87. The
worst point of the CI run of 5919ec2, buf_8 rising on 1500 um beside two mux2_1 falling,
went from 6.20 to 0.93 of its bound, with the held aggressors' internal nodes moving by
5 mV in the quiet case, and mux2_1 falling beside one xor2_1 on 700 um at 0.7 ns from 2.90
to 0.40. Eight points still miss their push-out bound, and each of the ten parts they touch
stands on ``signoff/pending`` with its worst point:

.. list-table::
   :header-rows: 1

   * - point
     - push-out error over its bound
   * - mux2_1 falling beside one inv_2 on 150 um at 0.04 ns
     - 2.87 (3.48 as one stage); the victim's internal node overshoots its rail by 83 mV
   * - nand2_1 falling beside one inv_2 on 150 um at 0.7 ns
     - 1.93 (13 ps of 138 ps)
   * - mux2_1 falling beside two xor2_1 on 700 um at 0.7 ns
     - 1.88 (5.90 as one stage)
   * - a21oi_1 B1 falling beside one mux2_1 A0 rising, a part point on 700 um
     - 1.40
   * - nand3_1 B falling beside one xor2_1 on 700 um at 0.2 ns
     - 1.35 (4.5 ps of 66 ps)
   * - inv_2 falling beside one buf_8 on 150 um at 0.04 ns
     - 1.27 (2.5 ps of 35 ps, where the bound is 2 ps)
   * - mux2_1 falling beside two inv_2 on 150 um at 0.04 ns
     - 1.18 (1.62 as one stage)
   * - mux2_1 falling beside three xor2_1 on 700 um at 0.7 ns
     - 1.16 (3.41 as one stage)

The one part point that misses takes a weak mux2_1 rising against a21oi_1 falling; as
two stages it missed by 2.90, which is why mux2_1 rising keeps its table. We have not
traced the other misses to a cause.

Two scratch runs made while we built the tables, with a first version of them (0.1 V
apart, taken at each point's own slew) and not kept, bound where the misses come from. An
explicit 100-block ladder stepped with the same tables gave the push-outs of the closed
form within 0.6 ps at the two worst points, so the lines are not the cause. A lone mux2_1
or xor2_1 into a lumped load, with an ideal ramp coupled in against it, came within 5 ps
of ngspice at delays of 0.8 to 4 ns, so the tables are sound for a cell alone.

Against the linear drivers, whose push-out misses by three times its bound at the median,
the tables bring both errors under their bounds almost everywhere. The linear victim
gives nearly a fixed resistance where the transistors give nearly a fixed current, so it
holds its line too firmly against strong aggressors and lets weak ones hold it back too
much. Against weak, slow aggressors ngspice even gives a negative push-out at 12 points,
because the victim drags the half-switched aggressor lines along with it; the tables
follow that, and the linear drivers do not.

The drivers stage
=================

The drivers stage turns the cells stage's tables into the thesis's linear driver
(Section 3.1): a voltage source behind a resistance Rs, with a capacitance Cs at the
driver's output node, where the line or the receiver's CL hangs. It fits one driver per
cell, arc, side state and output edge and writes them, with their fit points, their
errors and whether each is admitted, to ``build/drivers/CORNER.json``. The closed form
and every bench read the drivers from there.

The model
---------

The source starts td after the input's threshold crossing and moves to its final level in
a time set by its duration tc. Into a lumped load CL it gives the output one more pole,
tau = Rs (Cs + CL), and the output's delay and slew follow from two root searches on the
closed-form response. A rising and a falling output use the same normalised response; the
thresholds of the kit's Liberty header are turned round for a fall, so a header with
unequal rise and fall thresholds is read as it is written.

We have three source shapes (``mextalk/drivers/shapes.py``), and the drivers stage fits
one of them to every driver:

============== ==================================================== ========================================
shape          source from its start                                transform of a unit move
============== ==================================================== ========================================
exponential    1 - exp(-t/tc), the thesis's non-ideal input         1 / (s (1 + s tc))
ramp           t/tc up to tc, then 1 (Dartu, Menezes and Pileggi)  (1 - exp(-s tc)) / (tc s^2)
raised cosine  (1 - cos(pi t/tc)) / 2 up to tc, then 1              two shifted copies of w^2 / (2 s (s^2 + w^2)), w = pi/tc
============== ==================================================== ========================================

Each transform is a rational kernel summed over shifted pieces, so the closed form keeps
its partial fractions: the ramp adds a double pole at the origin, whose term in t the
second piece cancels, and the raised cosine adds a pair of poles on the imaginary axis,
which its second piece cancels after tc. In ngspice the exponential is an ``exp`` source,
the ramp a ``pwl`` source and the raised cosine a behavioural source on ``time``.

The drivers take the raised cosine. The exponential meets the cell's 50 % delay and
20-80 % slew, but it starts late and its tail beyond 80 % is slower than the cell's own
edge, and a weakly held victim peaks on that tail. The ramp and the raised cosine both
start earlier and end sooner; the raised cosine lies closest to ngspice over the whole
edge. In the study run named in ``reports/glitch_study.md`` the worst gap over the edge
(`Edge shape`_ below) was 20.0 % of VDD for the exponential, 13.0 % for the ramp and
11.7 % for the raised cosine, with the kit median and unseen figures alike for all three.

Rs and Cs
---------

One RC alone can't carry both delay and slew, so Rs and Cs only set the load's share and
the source takes the rest. Rs is the output's holding resistance at the rail its edge
ends on: the slope of the cells stage's holding I-V at that rail, in the input state the
arc ends in (``steady_state_resistance_high`` for a rising output). That is the output
stage in its linear region, which is what drives the tail of the edge into a line.

We first took Rs from the slope of slew against load at the fastest input slew, over the
five largest loads, where the source is nearly a step and the slew grows as
ln 4 Rs (Cs + CL). That Rs is about twice the holding one (inv_2 rise 3745 against
2121 ohm, buf_8 fall 377 against 179 ohm). Both give the same delay and slew into a
lumped load, since td and tc take up the rest, but a line driven through the larger Rs
trails the cell's own near end: the glitch beside it missed ngspice by a median of 21 to
41 mV per arc, where the holding Rs gave 3 to 13 mV. Those were local runs of the glitch
bench while it was written (``doc/glitch.rst``), and their records were not kept. The slew slope stays as a
ceiling: it is the largest Rs whose step into Cs + CL is still faster than every measured
slew, by 1 %, so that every grid point keeps a tc to fit. Cs is that slope line's
intercept over its slope, and not below zero. The record keeps the slope of delay
against load as ``delay_slope_rs``.

td and tc
---------

At every grid point of the cells stage we solve for the duration tc so that the model's
slew into that load is the measured one (the slew grows with tc from the step's ln 4 tau),
and then for td so that the delay is the measured one. td may be negative: with a slow input a
fast cell's output crosses its threshold before the input does. Between grid points td
and tc are read bilinearly in slew and load, as a timer reads a Liberty table. A point
outside the fit grid is an error, never an extrapolation.

The plan read td and tc in log slew and log load. Where the load is well above the
cell's own capacitance, tc grows about in proportion to it, and a lookup in log load
overshoots a straight line: by about 10 % in the middle of a kit interval, where the
grid load grows 2.6 times. On the same grids (13 by 13, in the middle of every grid cell)
the lookup in the logs missed half of max(5 %, 2 ps) at 48 of 144 points for inv_2, 57
for buf_8 and 25 for mux2_1 A1, and the linear lookup at 13, 15 and 0. That was a local
run while the seven cells were added, and its records were not kept.

The cells stage refines its grid for the drivers as well as for the Liberty
(``doc/method.rst``): it fits the drivers on the grid as it stands and splits every grid
cell in whose middle a driver misses ngspice by more than half the bar of max(5 %, 2 ps).
The drivers stage then fits on the cells stage's final grid, which is the Liberty's grid
too, and runs no simulation. Before the seven cells, the drivers stage refined a grid of
its own, at the middle in the logs of every interval along each grid line; for two cells
on two cores it took 274 s, most of it in those probes (the plan's Budgets section, from a
clean clone of the first landings).

Effective capacitance
---------------------

A line is not a lumped load, so the load at which td and tc are read is the line's
effective capacitance: the lumped capacitance that draws the same charge from the driver
up to its delay threshold as the real load does. We start from the load's total
capacitance, read td and tc there, drive the real load (Cs stays with the driver and is
not counted), take the charge on the load's capacitors when the driver's node crosses
its threshold, divide it by the threshold and repeat. The estimate must settle within
1 % in 10 iterations; otherwise the case is an error. The load is any RC network with
its capacitors to ground. We solve it exactly by its modes: in C^-1/2 G C^-1/2 each mode
is a single pole that the source drives, so the waveform at any time is a sum of
closed-form terms, and the crossing is the last one found on 2,000 samples,
refined by Brent's method.

Unseen points and the kit
-------------------------

``tests/cases/points/drivers.toml`` lists input slews of 0.04 and 0.2 ns and, for each
cell, ten loads between its grid loads. The cells stage runs those points on each arc's
board after its last round; the drivers stage refuses the list if any slew or load lies
on a fit grid, and compares each driver's delay and slew there. The figure is the worst error over max(5 % of ngspice,
2 ps), the bar sign-off holds the Liberty's own tables to. The unseen results are kept
apart from the fit points, so none can become one. The drivers bench evaluates each
driver afresh at those points against the stage's ngspice figures; it runs no
simulation of its own.

The drivers bench also compares each driver's delay into a lumped load with the kit's
own Liberty tables of the same corner, at the kit's index points and with the kit
header's thresholds. Our grid holds the kit's points, so this measures our ngspice runs
against the kit through the whole fit and lookup: a fault in either shows as a shift.

Edge shape
----------

Delay and slew fix two points of the edge. The shape figure, ``drivers.shape_err_pct``,
measures the rest: at each unseen point the cells stage keeps the times at which the
output crosses 5 %, 10 %, ... 95 % of its swing, and we take the largest gap between the
driver's output at those times and the level ngspice crossed, in % of VDD. The drivers
bench prints the worst over the admitted drivers. It has no limit; it chose the source
shape. A gap at the edge's start saturates at its level: where the model has not started
when ngspice crosses 20 %, the gap reads 20 whatever the model does later.

The cells stage's timing board declares what it measures in a label that goes into the
result cache's key, so a board whose measurement changes can't take a stale cached result.

Admission
---------

A driver is admitted when its fit stands at every grid point, no kit or unseen point is
rejected, and its kit median and unseen figures meet the spec rows of
``signoff/mextalk.toml``. A driver that misses is left out: it still runs in the bench,
which prints it, but the gate counts admitted drivers only, and it stands on
``signoff/pending`` as ``left-out:drivers:CELL/ARC/CORNER`` with its measured error. CI
holds those rows to the built record in both directions.

Checks of the stage
-------------------

``tests/test_drivers.py`` holds the response to a step and to a numerical convolution,
the fit at every grid point, the lookup off the grid in both axes in the last interval
of a table whose corners all differ, the effective capacitance of a pi load against the
two-pole solution worked in the test, and a case that needs 11 iterations and fails at
10. ``tests/test_playback.py`` plays a fitted driver back in ngspice (its source, Rs, Cs
and a lumped load, ``decks/driver_playback.sp``) and holds it to its own fit point within
1 %. ``tests/test_shapes.py`` holds each shape into one RC to its hand formula at three
times on the edge, the closed form of each shape on the coupled lines to the step response
convolved with the source, and each shape's ngspice source to the model.

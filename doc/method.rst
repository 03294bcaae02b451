The cells stage
===============

The cells stage characterises each configured cell at one corner in ngspice, from the
kit's own netlist and models, and leaves one JSON record per cell for the Liberty writer
and, later, the driver fit. This note says how each figure is measured and why the
settings are what they are.

Boards and workers
------------------

The stage builds one timing board for each kit timing arc, and one holding board for all
the cells. A timing board holds one fixture per side state that sensitises its arc: the
kit cell, a straight-ramp source on the switching input, the side inputs tied to their
rails and a lumped load on the output. All the fixtures of one arc run at the same slew
and load, so one transient serves every side state. The holding board holds every cell
in every input state that holds an output level, with the output forced along one swept
voltage.

Each board runs in a worker process of its own, which opens one libngspice session,
sources its board once and then runs that arc's every point, round after round, before it
exits. The kit's netlist enters the deck as the text of the subcircuits the board uses.
A point sets the ramp and the load with ``alter`` on the source's ``pwl`` and on the
capacitor, and runs the transient without a ``reset``: on a small board the reset cost
more than the run (inv_2: 0.04 against 0.02 s), and ``tests/test_pool.py`` holds an
altered device to the same run with the value set by ``alterparam`` and a reset. Every
result is cached under the hash of the deck text, the point's commands, the ngspice
version and every file the deck includes, so a board whose points are all cached opens no
session at all.

We first put every arc of the seven cells on one board, as the plan has it. Then every
transient carried all 22 fixtures, and each arc was run at as many points as the arc with
the finest grid needed: about 15,000 fixture runs for 6,200 wanted, with the reset of the
large board near 1 s. The stage took 430 s on six workers (2,440 s of processor time),
about 20 minutes on two cores; that was a local run while this was built, and its record
was not kept. With one board per arc and devices altered in place, the stage took 198 s
and the drivers stage 9 s on two cores, from an empty cache, in the CI run of ee43c25
(``.ci/run`` on a clean clone, empty HOME).

Timing tables
-------------

The input is a straight ramp whose time between the slew thresholds of the kit's Liberty
header, times its ``slew_derate_from_library``, is the index slew. Delay runs from the
input's to the output's crossing of the header's delay thresholds, and the table slew is
the output's time between the slew thresholds divided by the derate. Each run drives the
input up at 1 ns and down at 41 ns and stops at 81 ns, which leaves the slowest kit grid
point (buf_8 at a 5 ns input slew into 5 pF) time to settle. Before each edge and at the
end of its window the output must sit within 2 % of VDD of its rail, or the point fails.
A crossing is the last one in its window.

With ngspice's default tolerances a step ceiling alone does not help: the step stays at
the ceiling through the edge, and an edge of a few picoseconds is resolved by a handful of
points. We hold the local truncation error tight instead (``reltol=1e-6``, ``trtol=1``)
and let the ceiling be 1 ns. ``tests/test_timestep.py`` holds these settings to a run
with a 0.25 ps ceiling, within 1 %, at the fastest corner of inv_2's grid.

Each table starts on the kit's own index grid for the cell, with its load axis carried on
to 0.5 pF and then to 2.5 pF where the kit's stops short of it. The drivers are read along
a 1500 um met2 line, whose 0.41 pF with its receiver is where the effective capacitance
starts, and a push-out victim beside four aggressors draws up to 2.1 pF
(``doc/pushout.rst``); a21oi_1 and xor2_1 stop at 0.08 pF. The added loads step no wider
than the kit's last two, the second reach keeps the first one's points, and the
Liberty's ``max_capacitance`` follows them. Past 0.5 pF each edge's window grows with the
run's largest load, from 40 ns to 200 ns at 2.5 pF, because a21oi_1 rising through its two
series pull-ups needs over 100 ns there to come within 2 % of the supply. We then simulate the middle
of every grid cell and make two checks there. The first is a timer's bilinear lookup of
the tables: where it misses by more than 2.5 % and 1 ps, half of sign-off's bar of 5 % or
2 ps, the grid cell is split in both axes. The second is the drivers stage's fit
(``doc/drivers.rst``): we fit the linear drivers on the grid as it stands, with Rs from the
holding curves, which is why the holding board runs first, and split every grid cell
where a driver's delay or slew misses ngspice by more than half of max(5 %, 2 ps). Both
run for at most three rounds and 20 points per axis. Where a round would pass 20, the
points of the worst misses go in first, the Liberty's ahead of the drivers'. An arc whose
lookup still misses sign-off's bar at a probe is left out of the Liberty. Where a cell has
several side states for an arc, the Liberty takes the slowest of each table entry, and the
record keeps every state.

After the last round each arc's board also runs the drivers stage's unseen points
(``tests/cases/points/drivers.toml``: input slews of 0.04 and 0.2 ns and ten loads per
cell between its grid loads). The record keeps them apart from the tables, under each
side state, so the drivers stage needs no simulator of its own.

Pin capacitance
---------------

The capacitance of an input is the charge its ramp source delivers over a whole edge,
from the settled state before it to the settled state after it, over VDD. It is taken in
every timing run and the record keeps the median and the spread; over a full swing the
charge depends hardly at all on slew and load. Because the input returns to the same
state, the rising and the falling edge give the same charge. ``tests/test_second_methods.py``
holds the Liberty's value to a second simulation that charges the pin with a constant
current, within 3 %.

Holding curves and resistances
------------------------------

For each output level and each input state that holds it, a DC sweep forces the output
from 0.75 VDD below ground to 0.75 VDD above VDD in 10 mV steps and records the current out
of the output pin. The plan asked for 0.3 V past each rail, but the glitch bench reads the
victim's holding chord along its driver end, and the holding iteration's first solve, at
the rail resistance, puts the driver end of a21oi_1 held high 0.93 V over VDD when buf_8
rises beside it on 700 um. The steady-state resistances are the slopes of that curve over 30 mV on
either side of the rail: ``steady_state_resistance_low`` and ``_below_low`` at ground,
``_high`` and ``_above_high`` at VDD. The Liberty takes the weakest holding state, the one
with the highest resistance at its rail, and every tenth sweep point from 0.3 V below
ground to 0.3 V above VDD as its ``steady_state_current_high`` and ``_low`` tables, in
the header's current unit.

Sign-off does not simulate these figures, so ``tests/test_second_methods.py`` checks each
against a second simulation: each resistance against the voltage change that a 10 uA
current makes at the held output (within 5 %), and each current table against a held
output settled into a 2 kohm resistor to the other rail (within 3 %).

Failures
--------

A run that fails to converge, a vector that is missing and a measure that finds no
crossing all raise ``SimulationError``; no value is filled in. A cell with a failed point,
an unreadable holding curve or an arc left out carries the reason in its record's
``failures`` and is left out of the Liberty. It then belongs on ``signoff/pending`` as
``mextalk:liberty:CELL/CORNER/present`` with that reason until it passes.

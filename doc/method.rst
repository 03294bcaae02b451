The cells stage
===============

The cells stage characterises each configured cell at one corner in ngspice, from the
kit's own netlist and models, and leaves one JSON record per cell for the Liberty writer
and, later, the driver fit. This note says how each figure is measured and why the
settings are what they are.

Boards and workers
------------------

A stage builds two boards, each one deck with everything it needs side by side. The
timing board holds one fixture per sensitised arc state: the kit cell, a straight-ramp
source on the switching input, the side inputs tied to their rails and a lumped load on
the output. Slew and load of every fixture are ``.param`` values, so one transient
serves every fixture at once, each at its own point. The holding board holds every cell
in every input state that holds an output level, with the output forced along one swept
voltage.

Each worker process opens one libngspice session, sources its board once and then runs
its points by ``alterparam``, ``reset`` and ``run``. The pool lives for the whole stage,
so the model load, several seconds, is paid once per worker. The kit's netlist enters the deck as
the text of the subcircuits the board uses, which keeps ``reset`` short. Every result is
cached under the hash of the deck text, the point's commands, the ngspice version and
every file the deck includes.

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

Each table starts on the kit's own index grid for the cell. We then simulate the middle
of every grid cell and compare it with a timer's bilinear lookup there. Where the lookup
misses by more than 2.5 % and 1 ps, half of sign-off's bar of 5 % or 2 ps, we split that
grid cell in both axes, for at most three rounds and 20 points per axis. An arc whose
lookup still misses sign-off's bar at a probe is left out of the Liberty. Where a cell
has several side states for an arc, the Liberty takes the slowest of each table entry and
the record keeps every state.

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
from VDD/2 below ground to VDD/2 above VDD in 10 mV steps and records the current out of
the output pin. The plan asked for 0.3 V past each rail, but the glitch bench reads the
victim's holding chord at its driver-end peak, and with buf_8 rising beside inv_2 held
high that node goes 0.6 V over VDD. The steady-state resistances are the slopes of that curve over 30 mV on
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

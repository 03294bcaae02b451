Ladder blocks of the reference boards
=====================================

The glitch and push-out benches hold the closed form to ngspice runs of the kit's cells
driving met2 ladders of right-L blocks, 100 blocks a line (``BLOCKS`` in
``mextalk/bench/glitch.py`` and ``mextalk/bench/pushout.py``). CI is over its time budget,
and fewer blocks make cheaper boards. We take fewer blocks only where they move no bench
figure by more than 0.05 of its bound at the bench's eight worst points.
``python -m mextalk.blocks`` measures that.

What we measure
---------------

At each point we run ngspice on 100 blocks, the reference, and then on 50, 40, 25 and 20
blocks in turn. A count holds when, at every point, each judged figure moves by no more
than 0.05 of its bound from the reference. We stop at the first count that does not hold,
and a count with a failed ngspice run does not hold either.

.. list-table::
   :header-rows: 1

   * - bench
     - figure
     - bound
   * - glitch
     - the victim receiver's peak, as the board's ``measure`` gives it
     - the specification's 25 mV
   * - glitch
     - the time of that peak
     - none, printed only
   * - push-out
     - the switching delay
     - max(5 % of the 100-block delay, 2 ps), times the limit of 1.0 (``pushout.over``)
   * - push-out
     - the push-out, switching less quiet delay
     - max(5 % of the 100-block push-out, 2 ps), times the limit of 1.0

The points
----------

The points come from the records of the last clean-clone CI run, of 8b0c16a
(``build/signoff/mextalk/spec/glitch/tt/glitch.json`` and ``.../pushout/tt/pushout.json``).
We rank all points of each record, admitted or not: the glitch points by ``err_mv``, the
push-out points by the larger of ``err_over_bound`` and ``diff_err_over_bound``. All
sixteen happen to be points whose parts the benches leave out.

.. list-table::
   :header-rows: 1

   * - glitch
     - push-out
   * - nand2_1 fall / nand3_1 held high / 1500 um / 0.04 ns
     - buf_8 rise / 2 mux2_1 fall / 1500 um / 0.2 ns
   * - nand2_1 fall / nand3_1 held high / 1500 um / 0.2 ns
     - mux2_1 fall / 2 xor2_1 rise / 700 um / 0.7 ns
   * - nand3_1 fall / a21oi_1 held high / 1500 um / 0.04 ns
     - mux2_1 fall / 1 inv_2 rise / 150 um / 0.04 ns
   * - nand3_1 fall / a21oi_1 held high / 1500 um / 0.2 ns
     - mux2_1 fall / 3 xor2_1 rise / 700 um / 0.7 ns
   * - nand2_1 fall / nand3_1 held high / 700 um / 0.04 ns
     - mux2_1 fall / 1 xor2_1 rise / 700 um / 0.7 ns
   * - inv_2 fall / inv_2 held high / 700 um / 0.7 ns
     - nand2_1 fall / 1 inv_2 rise / 150 um / 0.7 ns
   * - nand3_1 fall / a21oi_1 held high / 1500 um / 0.7 ns
     - mux2_1 fall / 2 inv_2 rise / 150 um / 0.04 ns
   * - nand2_1 fall / nand3_1 held high / 1500 um / 0.7 ns
     - nand3_1 fall / 1 xor2_1 rise / 700 um / 0.2 ns

Each point is rebuilt from the record's fields and resolved by the bench's own ``resolve``;
the script refuses a point whose label or parts (the arcs and the holding state) differ
from the record's. Each point gets a board of its own holding only its pair or setting,
built by the bench's own board class with the count as its ``blocks`` argument, and runs as
the bench's ``evaluate`` runs it: one run for a glitch point, a switching and a quiet run
for a push-out point. Each board has a pool of one worker with a run folder of its own, and
``MEXTALK_JOBS`` boards run at once. The cache is the study's own, under ``build/blocks/``,
and is cleared at each start, so every figure and time comes from that run. Every deck is
checked before it runs: each ladder must hold the count's blocks and each receiver must sit
on a ladder's last node.

The run below was made by a first form of the script that set the benches' module-wide
``BLOCKS`` instead, before the boards took the count as an argument; its decks passed the
same check.

The time of a run is ngspice's own transient time (``rusage trantime``). It leaves out the
worker's start and the deck's source of the models, which take most of each board's 10 to
25 s of wall time, and which the bench pays once a worker, not once a run.

Running it
----------

From the root of a checkout whose ``build/`` holds a full CI build::

    MEXTALK_JOBS=6 taskset -c 2-7 python -m mextalk.blocks

It prints the time of each board's runs, then a table per bench and ``glitch_blocks`` and
``pushout_blocks``, the counts it recommends. To run a worktree's script against another
clone's build, we run it from that clone with ``PYTHONSAFEPATH=1`` and ``PYTHONPATH`` on the
worktree: ``python -m`` otherwise puts the clone's own ``mextalk`` first, which has no
``blocks`` module.

Results
-------

From one run of ``python -m mextalk.blocks`` in a clean clone of 8b0c16a holding that CI
run's build, six workers on cores 2 to 7 with other work running on the machine. Its record,
``build/blocks/blocks.json`` in that clone, is not committed. The moves are over each
figure's bound.

.. list-table::
   :header-rows: 1

   * - bench
     - blocks
     - ngspice s a run
     - worst move over bound
     - worst peak time move
     - verdict
   * - glitch
     - 100
     - 1.22
     - reference
     - reference
     -
   * - glitch
     - 50
     - 0.76
     - peak 0.0036
     - 0.46 ps
     - holds
   * - glitch
     - 40
     - 0.65
     - peak 0.0055
     - 0.69 ps
     - holds
   * - glitch
     - 25
     - 0.66
     - peak 0.0112
     - 1.39 ps
     - holds
   * - glitch
     - 20
     - 0.74
     - peak 0.0151 (0.38 mV)
     - 1.85 ps
     - holds
   * - push-out
     - 100
     - 4.60
     - reference
     -
     -
   * - push-out
     - 50
     - 3.06
     - delay 0.065 (1.29 ps), push-out 0.375 (0.85 ps)
     -
     - fails

Every glitch count holds at these points. Its worst peak move comes
at nand3_1 fall / a21oi_1 held high / 1500 um / 0.2 ns and its worst time move at
nand2_1 fall / nand3_1 held high / 1500 um / 0.7 ns, at each count. The push-out bench keeps
100 blocks: at 50, five of its eight points move their push-out past 0.05 of its bound,
worst at buf_8 rise / 2 mux2_1 fall / 1500 um / 0.2 ns, all five on 700 and 1500 um lines.
The three on 150 um lines move by no more than 0.0035.

The transient times, means over each count's runs, vary by up to a third from run to run
on this machine. A first run, by a draft of the script that gave the same moves to the
fourth decimal and whose record the second replaced, took 1.00 s a run at 100 glitch blocks
and 0.54 s at 20, and 4.95 s and 3.50 s at 100 and 50 push-out blocks. Below about 40
blocks the glitch board's time hardly falls further.

At 100 blocks our one-point boards move the CI record's own ngspice figures by at most
0.0004 of the glitch bound and 0.0076 of the push-out bound. That is what the make-up of
the boards and their runs alone moves, well under 0.05.

The glitch moves grow as 100/N - 1 times the 50-block move (0.0054, 0.0108 and 0.0144
predicted against 0.0055, 0.0112 and 0.0151), the first-order convergence of right-L
blocks. By the same law the 100-block reference sits about as far from the continuous line
as the 50-block board sits from the reference. For the push-out that would be about 0.37 of
the bound at buf_8 rise / 2 mux2_1 fall / 1500 um; this is inferred from two counts, not
measured.

A second check of the glitch
----------------------------

The eight worst points all lie on 150 and 1500 um. The CI run of d7e4494, the first with 20
blocks, put the glitch bench's part point of design review R2-3 (buf_8 falling beside
nand3_1 held high with every input low, 700 um, 0.2 ns) at -936.3 mV, where a local run of
the same point on 100 blocks had given -940.4 mV. So we ran ten points of 700 um at 0.2 ns
on a board of their five cell pairs at 100, 50 and 20 blocks: the bench's own ``resolve``
and ``GlitchBoard`` with its ``blocks`` argument, from a short script in a scratch folder
that we did not keep, against the build and cache of 4bb5478 in a local clone. Moves over
the 25 mV limit:

.. list-table::
   :header-rows: 1

   * - point
     - 100 blocks (mV)
     - 50 blocks
     - 20 blocks
   * - buf_8/A-X_fall / nand3_1/Y_high_when_!A&!B&!C
     - -940.39
     - 0.041
     - 0.165
   * - inv_2 fall / inv_2 held low
     - -348.83
     - 0.031
     - 0.124
   * - buf_8 rise / a21oi_1 held low
     - 923.33
     - 0.022
     - 0.090
   * - inv_2 rise / inv_2 held low
     - 177.99
     - 0.017
     - 0.069
   * - buf_8 fall / a21oi_1 held low
     - -923.81
     - 0.015
     - 0.063
   * - buf_8 fall / a21oi_1 held high
     - -1170.46
     - 0.014
     - 0.057
   * - inv_2 rise / inv_2 held high
     - 338.25
     - 0.011
     - 0.045
   * - inv_2 fall / inv_2 held high
     - -745.47
     - 0.010
     - 0.042
   * - xor2_1/A-X_rise_when_!B / nand2_1/Y_high_when_!A&!B
     - 100.13
     - 0.005
     - 0.020
   * - buf_8 rise / a21oi_1 held high
     - 912.43
     - 0.002
     - 0.008

At 20 blocks six of the ten move past 0.05 of the limit, so the eight worst points alone
did not show what 20 blocks cost. At 50 none does. The moves again go as 100/N - 1.

What was not run
----------------

Only the tt corner, the eight worst points of each bench's list and the ten points above
were run, not the whole lists. The push-out bench ran no count between 100 and 50 and none
below 50, and neither bench ran more than 100 blocks or ladders of other sections than
right-L. The script in its present form, with the block count as the boards' argument, has
not been run again on the records.

What we changed
---------------

The glitch bench takes 50 blocks a line (``BLOCKS`` in ``mextalk/bench/glitch.py``); the
push-out bench keeps 100. The study's one-point runs took 0.76 s of transient time at 50
glitch blocks against 1.22 s at 100. ``reports/glitch.md`` gives the glitch bench's time
from the CI run that wrote it.

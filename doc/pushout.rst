Push-out against N aggressors
=============================

Use case 2 asks how much later a victim's receiver crosses 50 % when N neighbours switch
the other way at the same moment. We answer with the closed form of N aggressors beside
one victim (``doc/closed_form.rst``, n going to infinity), with the fitted linear drivers
of ``doc/drivers.rst`` on every line and the receiver's CL at every far end. The push-out
bench holds that answer to ngspice runs of the kit's own cells, and it misses: the
results below say by how much and why.

The delay and the push-out
--------------------------

The victim switches on its slowest arc for its output edge and the aggressors on their
fastest for the other edge, all inputs crossing their thresholds at time 0. The delay is
the victim receiver's last crossing of the delay threshold after that, found on the
sampled waveform and refined with ``brentq``. The quiet delay is the same crossing with
the aggressors held at the level they start from, and the push-out is the delay less the
quiet delay.

Every switching driver reads its td and tc at its effective capacitance in the coupled
system (``mextalk/xtalk/pushout.py``). As for a lone line, it is the charge the driver
has put into its line, through Rs and less what Cs holds, up to its own driver end's
delay threshold, over that share of the swing; here the driver end comes from the closed
form with every neighbour moving. The victim and the aggressors are iterated together to
1 %, ten steps at most. Aggressors that have finished their edge when the victim is
halfway load each coupling capacitance with three times its share of the swing, so a
weak victim on 1500 um beside four aggressors draws up to 2.1 pF. The cells stage now
carries every load axis to 2.5 pF for that reason (``doc/drivers.rst``).

Held aggressors stand as a chord of their holding curve, iterated by charge as for a
quiet glitch victim (``doc/glitch.rst``). The holding curve is the one of the input state
the aggressor's arc starts from, and its Cs is that of the cell's weakest driver ending
at that level. The victim's effective capacitance is settled again at every step of the
holding iteration.

A timer without a crosstalk model grounds each coupling capacitance and doubles it for
opposing aggressors. The report puts that estimate beside ours: the same closed form of
the victim's line alone (``Lone`` in ``mextalk/xtalk/pair.py``) with c + 2 N cm per um,
and with c + N cm for the quiet delay.

The bench
---------

``python -m mextalk.bench pushout`` takes ``tests/cases/points/pushout.toml``: 14
settings, each a victim cell beside an aggressor cell on lines of one length at one input
slew, run with the victim rising and falling against 1, 2, 3 and 4 aggressors, 112
points. Each of the seven cells is the victim in two settings and the aggressor in two,
and every length (150, 700 and 1500 um) meets every slew (0.04, 0.2 and 0.7 ns). The
first setting holds the case of design review finding SR-1.

The deck has one fixture per setting: the victim cell, four aggressor cells sharing
their inputs, five lines of 100 right-L blocks and five receivers. Each aggressor line
couples to the victim alone, through capacitors scaled by a factor that a run sets to 1
for the first N lines and to 0 for the others. The fixtures of one length share a deck,
and a run switches all of them at once, one victim edge, aggressor count and kind
(switching or quiet) per run: 16 transients for each of the three lengths. Keeping the
lengths apart lets the short lines' runs end when they settle, not with the longest
line's. In the CI run of 8d3ec33 the bench took 18 minutes on 2 cores, beside the glitch
bench. A victim receiver that has not settled within 5 % of its final rail at the
end of the run, or never crosses, makes the point a rejected case.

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
whose parts are both admitted. The bench also prints the Miller-2 estimate's worst
errors, with no limit.

A hand-written deck in ``tests/test_pushout.py`` checks the bench's own ngspice figures:
inv_2 falling on 150 um beside two buf_8 lines, switching and quiet, within 1 ps of the
bench's two delays and their difference. The SR-1 case gives a second check: on
100-block lines the bench's ngspice in the CI run of 8d3ec33 puts inv_2 falling beside
four buf_8 at 341.2 ps against 145.2 ps with the aggressors held, a push-out of 196.0 ps,
where the review's own deck of 20-section lines gave 197.9 ps
(``doc/design_review.rst``).

Where the model stands
----------------------

The CI run of 8d3ec33 (2 cores, ``reports/pushout.md``) rejected no point and admitted no
part: every victim arc and aggressor arc of the list missed at some point, so neither
error figure has a point to count and both rows fail as missing. Over all 112 points:

.. list-table::
   :header-rows: 1

   * - figure, over its bound
     - median
     - worst
     - points within 1
   * - our delay
     - 1.44
     - 7.62
     - 39
   * - our push-out
     - 3.01
     - 62.3
     - 19
   * - our quiet delay
     - 0.17
     - 2.06
     - 109
   * - Miller-2 delay
     - 3.60
     - 43.2
     - 19
   * - Miller-2 push-out
     - 8.17
     - 276
     - 8

The quiet delay is within its bound at most points, so the lines, the held aggressors'
chords and the receivers are sound. The misses come when the neighbours move against
the victim. They go both ways: beside weak aggressors (nand3_1, mux2_1 or a21oi_1 beside
buf_8 or inv_2) the model's push-out is too large, and beside strong ones too small.
Against weak, slow aggressors ngspice even gives a negative push-out at 12 points,
because the victim drags the half-switched aggressor lines along with it.

To find which driver carries the miss we ran, at N = 1 and 4 of every setting, two
mixed decks of the same lines: the victim's transistors with the aggressors' linear
drivers, and the victim's linear driver with the aggressors' transistors, each driver at
the source and effective capacitance the closed form used. That run was made with a
scratch deck builder on 0894322 and is not kept. With the victim's transistors the delay
came within 0.16 of its bound at the median (ngspice with every cell at transistor level
as the reference); with the victim's linear driver it missed by 1.54, as the closed form
does. So the aggressors' linear drivers are good enough, and the victim's is not.

A victim whose input has switched is its output stage's I-V, which is in saturation for
most of the swing: it gives nearly the same current whatever the neighbours do to its
output. A resistance behind a source gives more current the further the output is pushed,
so the linear victim holds its line too firmly against a kick from strong aggressors and
lets weak ones hold it back too much. Its fitted source also starts moving before the
input crosses (td of -0.27 ns for inv_2 falling into 211 fF), which a lumped load never
shows but a neighbour's edge does. We tried, on the list's own points and so only as a
diagnosis, a softer Rs (the slew slope's, about twice the holding resistance), a victim
of A times Rs with A times the swing for A from 2 to 16, the ramp and exponential shapes,
the superposition of the aggressors' noise on the quiet edge, and other shares for the
effective capacitance. None brought the push-out's median error under twice its bound.

Closing the gap needs a victim driver that follows its output stage's current, such as a
current-source model built from I(Vin, Vout) tables; the linear driver of the thesis
can't give it.

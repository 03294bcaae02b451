The closed form
===============

``mextalk/xtalk/`` is the thesis's model of two coupled lines (Section 3.1 and Appendix A):
an aggressor and a victim of the same wire, each driven by a linear driver (a source
behind Rs, with Cs at the driver node) and ending in a receiver's CL. It reads no file
and runs no simulator, so every bench and use case calls the same code. The ladder bench
holds it to ngspice decks of the same circuit.

The lines
---------

One block of length dx is a right-L section: the series element a = (r + s l) dx comes
first and the shunt after it. In the combination mode (Va + Vp) the shunt is
b = (g + s c) dx and the block's ABCD matrix is [[1 + a b, a], [b, 1]]. In the
differential mode (Va - Vp) the coupling adds twice its admittance,
d = ((g + 2 gm) + s (c + 2 cm)) dx. Each entry is a power series in s, and we keep every
series up to s^4 (``ORDER`` in ``series.py``).

A block has determinant 1, so n blocks are U(n-1, x) M - U(n-2, x) I, with U the
Chebyshev polynomials of the second kind and x = 1 + a b / 2. We run the Chebyshev
three-term recurrence on the truncated series, which costs n short convolutions and never
forms the huge coefficients of U(n-1) itself. For n going to infinity the matrix is
[[cosh, Z0 sinh], [sinh / Z0, cosh]] of theta L; we write it as cosh(sqrt(X)) and
L z sinh(sqrt(X)) / sqrt(X) (and L y times the same) with X = z y L^2, whose Taylor
coefficients sympy derives once per process. When g or gm is not zero X has a constant
term, every power of X reaches s^0, and the sum runs until its terms vanish; a line
whose sum has not settled in 40 terms is refused.

Closing the ports
-----------------

At the far end each receiver draws s CL Vo. At the near end each driver gives
Vi = h V1 + Rs I1 with h = 1 + s Rs Cs. Writing the two modes back as line voltages and
currents gives 2 (Via, Vip) = T (Voa, Vop), where T11 to T22 are the thesis's T1 to T4.
Each is a series cut after s^4, so det T is of degree 8, and the receivers follow as
Vo = 2 adj(T) Vi / det T. With no coupling the off-diagonal entries cancel exactly and
the victim does not move at all.

N aggressors
------------

N aggressor lines beside one victim, each coupled to the victim alone and all with the
same driver and edge, reduce to one equivalent aggressor (thesis Section 3.3). The
combination mode carries N Va + Vp and the differential mode N (Va - Vp). Both keep the
block's own a, the combination shunt stays b, and the differential shunt becomes
d_N = ((g + (1 + N) gm) + s (c + (1 + N) cm)) dx. The equivalent aggressor ends in
Rs / N, N Cs and N CL, and its node carries each aggressor's own voltage. ``Pair`` takes
N as ``aggressors`` and one aggressor's driver and receiver; N = 1 is the pair above.
``tests/test_xtalk.py`` holds N = 1 to the pair's own form to 1e-12, and N = 2 and 4 to
the first four moments of every node of a nodal network with each line built out, to
1e-9.

A line with no neighbour, ``Lone``, closes the same way with one ABCD matrix: Vi = T Vo
with T = h (A1 + A2 s CL) + Rs (A3 + A4 s CL). The push-out report uses it for the
estimate of a timer that grounds the coupling capacitance (``doc/pushout.rst``).

Both also take drivers that are not linear. ``mextalk/xtalk/stepped.py`` treats each
source as piecewise linear over 1 ps steps and carries the closed form's ramp responses
from step to step on its poles, while Newton sets each source so that the current
through Rs matches a driver's current table. With a linear table it gives the closed
form's own response to within 20 uV (``tests/test_current.py``); the push-out bench uses
it with current tables of the kit's cells (``doc/pushout.rst``).

Responses
---------

A source holds its level before the edge until td and then moves to its level after it
in one of the drivers' shapes (``doc/drivers.rst``): the thesis's exponential, a ramp or a
raised cosine, of duration tc. Each shape's transform is a kernel with simple poles, or a
double pole at the origin for the ramp, summed over shifted pieces, so each piece is one
more set of residues on the same poles of det T. Every response is the DC solution with both
sources at their levels before the edge (the transfer at s = 0, which the truncation
keeps exact) plus the response to each source's change. Under a bridge the victim then
starts where the divider puts it; the thesis's falling input from 0 to -VDD is the
special case with no bridge. An under-etch defect enters as k cm and w gm per um, spread
over the line, and its drivers' sources are set to hold the bridged levels that their
holding curves give (``doc/underetch.rst``).

For each change we take the roots of det T with ``numpy.roots``, after scaling s by the
first moment of det T so that the eight coefficients stay near 1. The residues of
N / (det T s (1 + s tc)) come from the derivative of that denominator at each pole, and
the response is the sum of residue times exp(p t), shifted by td.

The glitch peak is the victim receiver's largest excursion from its level before the
edge, signed. We sample the waveform on 2,000 points from the first change to ten times
the slowest time constant after the last, take the largest sample, and refine it with
``brentq`` on the slope between its neighbours, in 60 iterations at most. The 50 %
crossing is found the same way, and it is the last crossing in the edge's sense; the
ngspice measures of the benches take the last crossing too.

The closed form raises ``UnstableModel`` for a pole of det T at or right of the
imaginary axis, for a largest excursion at the end of the span, for a crossing or a
turn of the slope with no bracket, and for a search that does not settle. Two poles that
coincide also raise it, because the residues of a repeated pole are not built. A bench
counts each of these as a rejected case and goes on.

The ladder bench
----------------

``python -m mextalk.bench ladder`` builds one ngspice deck from the wire's per-um values
alone: a 20-block and a 200-block ladder side by side, each of a victim line and four
aggressor lines. Every line has its own source of the drivers' shape (for the raised
cosine a behavioural source on ngspice's ``time``), Rs, Cs and receiver CL, and the four
aggressor lines share the same parameters. Nothing of the modal algebra enters it. Each
run of the fixed list in ``tests/cases/points/ladder.toml`` alters those parameters and
runs one transient.

Each aggressor line k couples to the victim alone, through capacitors scaled by a factor
``couple_k``, and its source moves by ``drive_k`` times the aggressor's change. A run of
N aggressors sets both factors to 1 for the first N lines and to 0 for the others, which
then stay quiet and apart from the victim. ngspice takes a capacitor whose value comes to
0; we checked on a small deck that the victim's waveform is then that of a deck without
the line to within 2e-14 V.

The list has 48 cases. The first 24 have one aggressor: inv_2 as aggressor beside buf_8
as victim and the reverse, both aggressor edges, the victim held low and high, at 150,
700 and 1500 um. inv_2 rising beside buf_8 held low at 1500 um is the weak aggressor and
strong victim of design review finding DR-10. The other 24 give ``aggressors``, N = 2 or
4 (design review finding DR-3): for each N both cells are the aggressor at every length,
in two pairs of edge and level, one of which runs the victim's delay, and N = 4 takes
the two pairs that N = 2 leaves out. Each case runs a glitch with the victim held, and
the 24 cases whose victim would leave its level against the aggressor's edge also run
the victim's delay, with all inputs crossing their threshold at the same moment.

The drivers come from ``build/drivers/CORNER.json``. The aggressor switches on its
fastest arc, with td and tc read at the effective capacitance of its line (the line with
its neighbour held, and the receiver). Each of N aggressor lines has the victim as its
one neighbour, so that load holds for every N. The victim that moves in a delay run
reads its td and tc at the same load for every N; the closed form and the deck take the
same source, so this only picks the edge we compare. The held victim's driver is the
fitted driver of the edge that ends at its level, the weakest one if there are several;
the nonlinear holding chord of the glitch bench is not part of this bench. Both
receivers are the input pin of inv_2, at the mean of its rise and fall capacitance from
the cells stage. The wire is the met2 pair of ``build/wires/met2.json``.

In the deck the inputs cross their threshold at 0.5 ns, so a negative td still starts
inside the run. The stop time is ten times a bound on the slowest time constant taken
from the circuit alone (the larger Rs and the line's resistance, into the larger Cs, the
line with its coupling taken N + 1 times and the larger CL), the step ceiling is a
4,000th of that, and the relative tolerance is 1e-6. The quiet level is ngspice's own
operating point, the peak is the largest sample refined by the parabola through its
neighbours, and the crossing is the last one in the edge's sense.

The bench prints four figures, each against a spec row:

.. list-table::
   :header-rows: 1

   * - figure
     - compares
     - limit
   * - ``peak_err_pct``
     - the glitch peak with n = 20 against the 20-block ladder
     - 2
   * - ``fine_peak_err_pct``
     - the glitch peak with n going to infinity against the 200-block ladder
     - 2
   * - ``delay_err_pct``
     - the victim's crossing with n = 20 against the 20-block ladder
     - 2
   * - ``rejected_cases``
     - runs whose model gave no answer, or whose drivers could not be set up
     - 0

Errors are in % of ngspice, the worst over the admitted runs. A run whose driver is left
out still runs and is written to the bench's record, but stays out of the figures. An
error figure with no admitted run behind it is not printed, so its row fails as missing,
while ``rejected_cases`` is always printed. ``reports/ladder.md`` gives each run's
figures from the last CI run.

The n = 20 form and the 20-block ladder are the same circuit, so their difference is the
truncation at s^4 and the two solvers' own error. The 200-block ladder is not the
distributed line: a right-L block puts its capacitance after its resistance, and 200 of
them still differ from the limit by a part in a few thousand.

Faults
------

Two patches in ``tests/faults/`` plant two of the plan's faults in the closed form. Swapping
the aggressor's and the victim's Rs in the driver terms fails ``ladder_peak``, because
inv_2 and buf_8 drive with resistances several times apart. Flipping the sign of the
coupling in the differential shunt makes c - (1 + N) cm negative for every N, its poles
cross into the right half-plane, and its runs are rejected, which fails
``ladder_rejected``.
``tests/test_faults.py`` applies each patch to a copy of the sources with records of its
own and a two-case list, and checks that the bench exits normally with the named figure
past its limit.

Speed
-----

``mextalk bench-speed`` times both paths on the bench's 20-block runs in one process:
the closed form from the pair to the figure, and ngspice's alterparam, reset, transient
and measure on a 20-block deck sourced once beforehand. That deck holds only the N
aggressor lines of the run, one deck for each N, since idle lines would cost ngspice
time that the closed form never spends. Each time is the median of five runs, and
``make check`` writes them to ``build/bench/speed/CORNER.json``. ngspice's time depends
on the deck's tolerance and step ceiling, which are tighter than a plain default run
would use.

Review findings
===============

This page is our own record of the findings raised against the plan, the mextalk
architecture. The first table holds DR-1 to DR-10 from the design review of the plan;
the second holds four cases, SR-1 to SR-4, from a second review, the third R2-1 to
R2-4 from the review of the current-table drivers, and the fourth TL-1 to TL-5 from the
review of the hand-off's design. For each finding we give the failing case, the fix, the
test or run that must cover it and where it stands. So far the cells stage, the Liberty,
the wires stage and the linear drivers of seven cells at tt, the Yosys mapping and the
paths bench, the closed form with its ladder bench, the current tables, the glitch,
push-out and under-etch benches, the macro's receiver, the several-line form, and the
hand-off with its dcalc and hand-off benches are built (``doc/handoff.rst``). The hand-off
stands on a five-wire matrix that the wires stage leaves out, so its views are not for
release yet. A fix that is not built yet stands on ``signoff/pending`` under its key until
the part and the test that covers it land. We quote no bench figure of the hand-off here:
so far only local runs have made them.

Design review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 33 6 24 20 12

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - DR-1
     - The chord of the victim's holding curve was read at the receiver's peak, but the
       holding transistor only sees the driver end. With buf_8 rising beside inv_2 held
       low on a 1500 um pair, the receiver peaks near 520 mV and the driver end at 230 to
       280 mV, so the iteration overshot by 39 to 56 mV (27 to 38 mV at 700 um). Weak
       holders (nand3_1 low, a21oi_1 high) reach 0.9 to 1.0 V, past a sweep that ended at
       VDD/2.
     - high
     - Take the chord at the peak of the driver-end node Vp1. Sweep the holding I-V from
       0.3 V below ground to 0.3 V above VDD. A Vp1 outside the sweep is a rejected case.
     - Glitch bench points with buf_8 against inv_2 at 700 and 1500 um; a unit test of the
       iteration on a tabulated nonlinear holder against an ngspice ladder whose holder is
       a table-driven source.
     - Built: the holding iteration takes its chord along Vp1, matched by charge up to
       the Vp1 peak (the peak chord stays as a second kind), and rejects a Vp1 outside the
       sweep (``mextalk/xtalk/quiet.py``); the glitch bench runs buf_8 against inv_2, and
       the weakest holders (a21oi_1 held high beside buf_8), at 700 and 1500 um.
       ``tests/test_quiet.py`` holds both chords to an ngspice ladder with a table-driven
       holder. The sweep reaches 0.75 VDD past each rail, wider than the fix asked,
       because the iteration's first solve put Vp1 0.93 V over VDD with buf_8 rising beside
       a21oi_1 held high.
   * - DR-2
     - A fault that makes the model unstable crashed the bench, and signoff does not count
       a crash as a catch. The flipped sign gives c - 2 cm = 40 - 228 aF/um, negative at
       every length, with right-half-plane poles (+4.4e14 /s at 150 um).
     - high
     - Every bench prints ``rejected_cases`` (limit 0) and counts unstable, unbracketed or
       unconverged cases there instead of raising. The fault entry names the row it fails.
     - A pytest that applies each fault patch to a copy and finds a failing figure, not an
       exception; signoff's ``faults`` check.
     - Built: the drivers, ladder, glitch, push-out, under-etch, paths, dcalc and hand-off
       benches print ``rejected_cases``, and all four faults fail their rows in signoff's
       ``faults`` check and in ``tests/test_faults.py``: the two ladder faults, the
       under-etch spread fault, and the coupling fault, which scales the SPEF's couplings
       by 1000 and fails ``dcalc_err`` with nothing rejected.
   * - DR-3
     - N aggressors were put into the two-line modes as N cm. For N = 4 that gives
       c + 8 cm where the thesis (Section 3.3) gives c + 5 cm, 55 % too much (30 % for
       N = 2), so push-out is overstated for every N of 2 or more.
     - high
     - The scaled modes (N Va + Vp) and N (Va - Vp), with
       d_N = (g + (1 + N) gm) + s (c + (1 + N) cm) and N a parameter.
     - Ladder bench cases with N = 2 and N = 4 separate aggressor lines.
     - Built: the closed form takes N as ``aggressors``, and the ladder bench holds N = 2
       and N = 4 to ngspice ladders of N separate aggressor lines in
       ``ladder.peak_err_pct``, ``ladder.fine_peak_err_pct`` and ``ladder.delay_err_pct``.
   * - DR-4
     - Under a bridge the levels before the edge are not zero, but the thesis's trick for
       a falling input assumes they are. With the thesis defect on 200 um, inv_2 drivers
       and the aggressor falling beside a victim held low, the victim really goes from
       +0.56 V to 0, where the plan gave 0 to -0.56 V.
     - high
     - Every response is the DC solution before the edge plus the response to the change.
     - Underetch bench cases with a falling aggressor, and with a rising aggressor beside a
       victim held high.
     - Built: the closed form answers with the DC solution before the edge plus the
       response to the change, and ``tests/test_xtalk.py`` holds a bridged level to a
       divider worked by hand. Under a defect each driver's source is set so that the lines
       start from the DC solution with both drivers on their holding curves
       (``doc/underetch.rst``). The under-etch bench runs falling and rising aggressors
       beside victims held low and held high, inv_2 beside inv_2 among them, in
       ``underetch.mid_peak_err_mv``.
   * - DR-5
     - The check of the steady-state offset compared two different circuits: the hand
       divider used holding resistances and no line resistance, the closed form the
       switching Rs. They differed by 6.5 % to 30 % against a 1 % limit.
     - high
     - The offset is a DC solution with both drivers at their holding chords. A pytest
       holds it to a hand divider (holding resistances, half of each line, the bridge) on
       a 50 um line within 1 %; the bench compares it with a transistor-level operating
       point.
     - The hand-divider pytest; ``underetch.offset_err_mv``.
     - Built: ``mextalk/xtalk/defect.py`` solves the offset with both drivers at chords of
       their holding curves, iterated to the levels they give; ``tests/test_defect.py``
       holds it to the hand divider on a 50 um line within 1 %, and the under-etch bench
       holds it to ngspice's operating point in ``underetch.offset_err_mv``.
   * - DR-6
     - A cell that misses a bench gate had no legal state: the gate's worst covers all
       cells, the row can't stand on the pending list, and the points can't be swapped.
     - medium
     - Each cell, arc and corner is admitted or left out. Gates count admitted ones; a
       left-out one still runs and stands on the pending list with its measured error. CI
       fails if an ``unbuilt:`` row names a part that exists.
     - A pytest of the admission rule with one cell just past the limit and one just
       inside, in both orders; the pending-list check in CI.
     - Built: the drivers and wires stages mark each driver and layout admitted or left
       out, and the glitch bench marks each aggressor arc and holding state in the
       drivers record. Their benches count admitted ones only, and CI holds every
       left-out row to the built records (``tests/test_pending.py``).
       ``tests/test_glitch.py`` takes parts just past and just inside the limit in both
       orders.
   * - DR-7
     - The pin table was never compared with a simulation of the bus, and did not say what
       the second neighbours do. On a 1500 um bus with buf_8 neighbours the reduction gave
       1032 mV, the five-line bus 704 mV with bits k+2 and k-2 quiet and 1155 mV with them
       rising.
     - medium
     - The table names its bus state (the worst one), the reduction models that state
       through the aggressors' ground capacitance, and a bench compares each pin with a
       transistor-level five-line neighbourhood.
     - ``handoff.glitch_err_mv`` and ``handoff.pushout_err_over_bound``.
     - Built, with the reduction replaced: since TL-1 the hand-off reduces nothing and
       solves every line of the bus whole for each pin, every other bit switching with the
       aggressors. The pin table states that bus state, and the hand-off bench runs the
       whole sample bus in it at transistor level for each of its eight pins, held low and
       high at the table's skews and switching both ways, in ``handoff.glitch_err_mv`` and
       ``handoff.pushout_err_over_bound``. Both hold the model to ngspice on the left-out
       bus matrix (TL-3).
   * - DR-8
     - One linear Rs can't carry both delay and slew: an RC's slew over delay tends to
       2.0, while the kit's cells show 1.23 to 1.44. inv_2 A fall at 0.053 ns into 112 fF
       came out 21 % fast, and 222 of 384 unseen loads missed max(5 %, 2 ps).
     - high
     - One Rs and Cs per cell, arc and edge, with the source's td and tc fitted at every
       (slew, load) grid point to match delay and slew and interpolated in both axes. A
       line enters by its effective capacitance.
     - The interpolation tests (off grid in both axes, the last interval, corners all
       different); ``pushout.err_over_bound`` on unseen loads.
     - Built: the drivers stage fits td and tc at every grid point and reads them
       bilinearly in slew and load, at a line's effective capacitance, with the
       interpolation tests in ``tests/test_drivers.py``. The plan read them in the logs;
       ``doc/drivers.rst`` says why we do not. Against neighbours switching the other way
       the linear driver still misses: in the push-out bench its delay and push-out miss
       their bounds at most points, with the victim's coupled effective capacitance. The
       push-out figures therefore stand on current tables of the cells, and the linear
       drivers' errors are reported beside them (``doc/pushout.rst``).
   * - DR-9
     - Fitting on every other kit slew and interpolating in log slew missed 5 % or 2 ps at
       315 of 672 points. For inv_2 A fall at 0.5 fF the interpolated delay at 0.651 ns
       was -0.7 ps, where the kit has 15.7 ps.
     - high
     - The fit uses every grid point. Validation uses off-grid slews (0.04 and 0.2 ns),
       off-grid loads and every wire case.
     - A pytest that the validation points and the fit points are disjoint; the glitch and
       push-out benches.
     - Built: the fit takes every grid point, ``drivers.unseen_err_over_bound`` holds each
       driver at slews of 0.04 and 0.2 ns and loads between grid loads, the glitch and
       push-out benches hold them over lines at slews of 0.04, 0.2 and 0.7 ns, and the
       stage and all three benches refuse a point on the fit grid. The push-out bench's
       current tables are measured on the same fit slews and read between them, never at
       a point's own slew (``doc/pushout.rst``).
   * - DR-10
     - The closed form with n going to infinity differs from a 20-block right-L ladder by
       more than 2 % of peak when a weak aggressor meets a strong victim: a 4.5 kohm
       aggressor against a 200 ohm victim on 1500 um gives 163.5 mV with 20 blocks and
       159.5 mV with 400. The design review reports a re-run with a separate linear ladder
       script at -2.6 % (1500 um) and -2.5 % (700 um).
     - high
     - n is a parameter, and the n-th power for finite n uses Chebyshev polynomials. The
       ladder bench compares n = 20 with the 20-block deck and n going to infinity with a
       200-block deck; transistor-level references use 100-block lines.
     - ``ladder.peak_err_pct`` and ``ladder.fine_peak_err_pct`` with this case in the list.
     - Built: n is a parameter of the closed form, and the ladder bench holds n = 20 to
       the 20-block deck and n going to infinity to the 200-block deck, with inv_2 rising
       beside buf_8 held low at 1500 um in its list. The 100-block transistor-level lines
       come with the glitch bench.

Second review
-------------

The verdict is one of: fixed, already handled, not built yet, still open, wrong. The
rule is what the part must do when it is built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 24 8

   * - id
     - case
     - verdict
     - rule when built
     - basis
     - key
   * - SR-1
     - The plan doesn't say which 50 % crossing counts for push-out. The review put an
       inv_2 victim falling on 150 um beside four buf_8 aggressors rising from the same
       input moment (4 x 115 aF/um x 150 um = 69 fF of coupling against about 6 fF to
       ground) at a first crossing near 70 ps, a lift back above 0.9 V when the buf_8
       outputs switch near 120 ps, and a last crossing near 200 ps, so that both paths
       would agree on a push-out near zero against a true one over 100 ps.
     - wrong
     - No change follows from this case. The crossing measure of the cells stage already
       takes the last crossing in its window, and the closed form's crossing search should
       take the last one too, so that any re-crossing reads the same in both paths.
     - Simulated in ngspice: the victim crosses 50 % once, 198 ps later than with quiet
       aggressors, because the aggressors switch before it gets there (see below). The
       push-out bench keeps the case among its points (inv_2 falling on 150 um beside
       four buf_8 rising, at 0.04 ns) and takes the last crossing in both paths.
     - none; the case does not hold
   * - SR-2
     - A pin whose two neighbours have different drivers (buf_8 on the left and nand3_1 on
       the right of a pin driven by inv_2) can't be reduced to one equivalent aggressor,
       which assumes N aggressors with the same driver.
     - built
     - The hand-off uses a three-line closed form with its own driver and termination for
       each neighbour, and the eight pins the hand-off bench checks include neighbours
       with mixed drivers. Since TL-1 it is the several-line form on every line of the
       bus.
     - The equivalent aggressor of the thesis (Section 3.3) scales one line by N, which
       holds only when every aggressor line carries the same waveform, and a buf_8 and a
       nand3_1 into the same line do not.
     - ``handoff.glitch_err_mv`` and ``handoff.pushout_err_over_bound`` over the sample
       bus, whose every pin has unlike neighbours; the skew scan's pytest with buf_8 and
       nand3_1 beside one pin (TL-2)
   * - SR-3
     - The push-out row checks only the switching delay, never the figure we report (the
       delay with opposing aggressors less the delay with quiet ones), and
       ``pushout_n4_ps`` is never checked as a difference.
     - built
     - Both paths also run the quiet case, and a figure with a limit for the error of the
       difference, N = 4 included, stands beside the present row.
     - Each delay may pass its own bound of max(5 %, 2 ps) while the two errors add in the
       difference, and no row in the verification table of the mextalk architecture takes
       a difference at all.
     - ``pushout.diff_err_over_bound``, over N = 1 to 4, on the parts it admits; the
       others are the ``left-out:pushout:`` rows (``doc/pushout.rst``)
   * - SR-4
     - ``margin_mv`` (threshold less glitch) is wrong for a pin held high. At VDD 1.8 V,
       with a receiver that leaves its low rail when its input falls to 1.0 V, a 0.9 V
       glitch on a pin held at 1 leaves -100 mV, but the formula gives +100 mV.
     - built
     - Measure both thresholds, report the lesser of (low threshold - low glitch) and
       (VDD - high threshold - high glitch), and test one held-high pin against a second
       simulation.
     - The case's own arithmetic shows it: a pin held high has 1.8 - 1.0 = 0.8 V of room
       below VDD, and 0.8 - 0.9 V is -100 mV.
     - ``tests/test_handoff.py`` takes the review's case (-100 mV) and each side the lesser
       in turn; the hand-off bench reads every pin's margin off the levels ngspice's peaks
       reach, held low and held high, in ``handoff.margin_err_mv``, which is printed with no
       limit. ``tests/test_handoff_bench.py`` checks that reading on a held-high pin, and
       that a table which added the high glitch would stand 760 mV off

The SR-1 study
~~~~~~~~~~~~~~

We ran the shortest deck that could show the case, ``decks/review_recross.sp``, once
with the aggressors rising and once with them held at 0, at tt. Each line is 150 um of
met2 as a 20-section RC ladder, with r from the kit's met2 sheet resistance over the
0.14 um width, 40 aF/um to ground and 115 aF/um from each aggressor to the victim, and
ends in an inv_2 receiver. Both inputs are straight ramps of 0.04 ns (20-80 %) that start
together. Times are from the victim input's 50 % crossing to the 50 % crossings of the
victim's receiver end. The figures were printed by the ``recross`` fixture of
``tests/test_review_cases.py``, whose three tests assert the single crossings, the order
of events and a push-out of more than 100 ps.

.. list-table::
   :header-rows: 1

   * - quantity
     - aggressors rising
     - aggressors quiet
   * - victim 50 % crossings
     - one, falling, at 344.0 ps
     - one, falling, at 146.1 ps
   * - aggressor receiver end at 50 %
     - 74.0 ps
     -
   * - victim receiver end, lowest before then
     - 1.474 V
     -
   * - victim receiver end, highest
     - 2.543 V
     -

The push-out is 197.9 ps by the first crossing and by the last. The review had the order
of events reversed. Until the aggressors move, their 69 fF of coupling loads the inv_2
like capacitance to ground, so the quiet victim alone takes 146 ps, while the buf_8
outputs reach the far end of their lines at 74 ps. The victim is still above 1.47 V
when they get there, and it is then lifted to 2.54 V before it falls through 50 % once.
We simulated only this alignment and these cells; a victim that outruns its aggressors
could still re-cross, which is why we keep the last-crossing rule in both paths.

Review of the current-table drivers
-----------------------------------

The four findings of the review of the current-table drivers, in the columns of the first
table.

.. list-table::
   :header-rows: 1
   :widths: 5 33 6 24 20 12

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - R2-1
     - xor2_1 was to be taken as two stages, but its output stage is an AOI gated by A and
       B as well as by its internal node. For A-X_fall_when_B a DC last-stage table puts
       the 50 % crossing at 449 ps against ngspice's 687 ps, and four of its eight arcs
       switch this way.
     - high
     - Choose two stages per arc from the netlist: only where every gate of the output
       stage is the internal node or a static side input.
     - A pytest that classifies xor2_1's arcs from the netlist; a stepped run of
       A-X_fall_when_B on 700 um against ngspice.
     - Built: ``tests/test_stages.py`` classifies A-X_fall_when_B as one stage and
       B-X_rise_when_!A as two, and ``tests/test_xor_stages.py`` steps A-X_fall_when_B's
       one-stage table on 700 um within 0.17 of the push-out bound of ngspice
       (``doc/pushout.rst``, Two-stage drivers).
   * - R2-2
     - The hand-off's skew scan covered plus and minus the larger 50 % delay, which misses
       a worst skew at 467 ps beside buf_8 and nand3_1 on 700 um by 16.8 mV.
     - high
     - Scan plus and minus the gap between the two responses' peak times plus the larger
       delay; a worst skew at an end of the grid is a rejected case.
     - A pytest with buf_8 and nand3_1 neighbours in both orders against a fine
       brute-force scan.
     - Built: the scan's range and the rejection of a worst skew at the grid's end are in
       ``mextalk/handoff/pins.py``. ``tests/test_handoff.py`` finds the scan's worst skew
       within one grid step of a brute-force scan of 201 skews with buf_8 and nand3_1 in
       both orders, and rejects a grid that stops 10 % short of the worst skew while
       keeping one 20 % past it. The review's shortfall itself did not show: on our three
       lines the worst skew lies near 846 ps, inside the plain range of 937 ps, so the test
       that sets out to show it stands as a strict expected failure
       (``miss:handoff:r2_2_plain_range``). We keep the wider range.
   * - R2-3
     - A held driver was to take its table's first row, but six holding states start no
       arc (nand3_1 held high with two or three inputs low, a21oi_1 held low with all
       inputs high, nand2_1 held high with both inputs low).
     - medium
     - Give each such state a one-row held table of its own at the same 31 levels with
       every input held, and its capacitance from output ramps in that state.
     - The glitch bench's part point buf_8/A-X_fall beside nand3_1 held high with every
       input low on 700 um at 0.2 ns, against ngspice; ``tests/test_current.py`` for a
       garbled or missing held row.
     - Built: ``measure_held`` in ``mextalk/bench/currents.py`` takes the first row of an
       arc that starts from the state, and a held run for the six. In the CI run of
       d7e4494 the review's point came within 4.99 mV of ngspice (limit 25 mV).
   * - R2-4
     - The budget did not hold: the glitch's tables and stepped runs add at least 5
       minutes to its 6, the push-out's 25 minutes must fall to 14, and the coupling
       fault was to rerun the whole hand-off bench.
     - high
     - Rewrite the share table from the CI run that lands the glitch tables; make the
       reference boards cheaper by a measured reason before a bench is added; make dcalc
       a bench of its own.
     - ``.ci/run``'s printed step times in that landing, held to the share table.
     - Open (``unbuilt:review:R2-4``). The glitch board went from 100 to 50 blocks a line
       on the study in ``doc/blocks.rst``, and the hand-off board takes 50 by the same
       study; that study keeps the push-out board at 100. In the CI run of d7e4494 the
       whole run took 75 minutes on 2 cores of a host slower than the one the share table
       was measured on, the glitch bench 54 and the push-out bench 50 side by side, so the
       budget is not met, and the share table is not rewritten from a CI run. dcalc is a
       bench of its own, so the coupling fault reruns only OpenSTA and its short decks. No
       CI run has timed the hand-off stage or its two benches yet; only local runs have.

Review of the hand-off's design
-------------------------------

The five findings of the review of the hand-off's design, in the columns of the first table.

.. list-table::
   :header-rows: 1
   :widths: 5 33 6 24 20 12

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - TL-1
     - The reduction dropped each aggressor's coupling to its outer neighbour, as if the two
       switched together. They don't: the outer bit has no quiet line beside it and drags
       the aggressor along. With every bit inv_2 and the victim held through 1 kohm, the
       reduced form read 40, 150 and 200 mV under the five-line ladder at 150, 700 and
       1500 um, 340 mV under with buf_8 outer bits, and push-out missed by 4.2 to 16.6
       times its bound.
     - high
     - No reduction: solve each pin's five-line neighbourhood whole with the several-line
       form (matrix power series in the line basis, poles from the block companion).
     - The several-line form against a 200-block ladder of five lines in the ladder bench;
       ``handoff.glitch_err_mv`` and ``handoff.pushout_err_over_bound`` against the
       whole bus at transistor level.
     - Built: ``mextalk/xtalk/lines.py``, with ``Network.of_lines`` stepping every line's
       current-table driver together. ``tests/test_lines.py`` holds it to the two-line and
       scaled forms, to chains of right-L blocks of five and of eight unequal lines and to
       the DC divider of leaky lines; the ladder bench's eight five-line cases at 150, 700
       and 1500 um give ``ladder.lines_peak_err_pct``, which counts in
       ``ladder.fine_peak_err_pct``. A five-line neighbourhood still missed the whole bus,
       one ring further out: each second neighbour's coupling to the bit beyond sets its
       edge. Each pin is now solved on every line of the bus, and the hand-off bench runs
       the whole bus. The stepped run's driver ends miss the form's own response by more
       than 20 uV (``miss:xtalk:stepped_driver_ends``); the hand-off reads only receivers.
   * - TL-2
     - "Worst glitch" assumed aligned inputs. With one buf_8 and one inv_2 neighbour rising
       and the victim held through 1.2 kohm on 700 um, the glitch was 1066.9 mV aligned and
       1096.4 mV with the buf_8 input 60 ps late; 30.5 mV more at 1500 um and 30.2 mV
       falling.
     - medium
     - Compute each aggressor's response once, scan the skew of the two adjacent neighbours
       on a fixed 41-step grid by superposition, redo the holding iteration at the worst
       skew, and name the skew in the table.
     - A pytest with two unequal neighbours in both orders that finds the worst skew; the
       hand-off bench simulates the named skew.
     - Built: ``mextalk/handoff/pins.py`` scans on the linear drivers, iterates the pin's
       chord at the worst skew, and steps the current tables there and two grid steps each
       side, walking on while the worst lies at an end. ``tests/test_handoff.py`` finds the
       worst skew of buf_8 and nand3_1 neighbours in both orders within a grid step of a
       brute-force scan; the table's skew columns name the skew and the hand-off bench runs
       it. In local runs on the sample bus the linear scan's peaks lie far under the stepped
       ones, and the stepped walk often moves several steps from the scan's worst
       (``doc/handoff.rst``).
   * - TL-3
     - The bus check held Magic's inner ground c (4.80 aF/um) to OpenRCX's (16.87) by ratio,
       which no third method can change, while c + 2 cm agree and the split moves the
       five-line glitch by 45 to 155 mV.
     - medium
     - Hold cm and c + 2 cm to OpenRCX by ratio, and the inner ground c and the
       second-neighbour coupling to a 2-D field solve within 2 aF/um each; the bus stays
       left out until it passes.
     - The wires bench's bus rows; a pytest of the field solve against a hand
       parallel-plate case.
     - Open: the field solve is built (``doc/wires.rst``; ``tests/test_field.py`` holds it
       to a wide plate over ground and two slabs in series), and the bus fails it, so the
       five-wire matrix is left out (``left-out:wires:met2/bus/nominal``). The stage applies
       the bar to the bus's admission, and the two spec rows join the configuration when the
       bus is admitted. The hand-off writes its SPEF, Verilog and pin table from the matrix
       all the same, marks each one not for release, and its benches hold the model to
       ngspice on the same wires; the plan's SPEF writer would refuse a left-out bus.
   * - TL-4
     - A pin whose neighbour's driver was left out still printed and gated figures made
       with that driver, so one miss failed CI again through another row.
     - medium
     - A column that needs a left-out driver is blank and names it, and the pin stands as
       ``left-out:handoff:PIN`` with cell, arc and error.
     - A pytest with one left-out neighbour driver; the pending check.
     - Partly built. ``tests/test_handoff.py`` blanks the columns that a left-out arc of any
       bit of the bus feeds, three tracks away as well, and the CSV and Markdown tables name
       the arc; ``tests/test_handoff_bench.py`` keeps such a pin out of the gate figures. The
       pending row is not built: a ``left-out:handoff:`` row takes the pending list's
       CELL/ARC/CORNER form rather than a pin, and the pending check does not hold one to
       the hand-off's records (``tests/test_pending.py``). No arc of the sample bus stands
       on ``signoff/pending`` as left out, so no pin of it takes this path outside the
       pytests.
   * - TL-5
     - Mutual inductance was to be added to fixed modes, but with lm2 different from lm the
       inductance and capacitance matrices don't commute, so the modes change with s.
     - medium
     - The several-line form works in the line basis and needs no eigenvectors; only the
       two-line form keeps its modes.
     - The later release's ladder cases with mutual inductance.
     - The line basis is built: ``Matrices`` takes a full L, and no eigenvector enters the
       series, the poles or the residues. Mutual inductance itself is not
       (``unbuilt:model:mutual_inductance``): no test or bench case gives the form an L, and
       the benches' lines are RC.

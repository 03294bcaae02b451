# mextalk

mextalk tells a macro integrator how much glitch and how much extra delay a neighbouring wire can put on each input pin of our memory macros. It answers with the closed-form coupled-line model of the crosstalk thesis, fed by met2 parasitics from Magic and by drivers measured in our own ngspice runs of sky130_fd_sc_hd cells (current tables, with the thesis's linear fit beside them), and hands the results over as Liberty, SPEF and per-pin tables that OpenSTA and Yosys read.

What stands today is that data flow at the tt corner. The wires stage extracts the per-um matrix of met2 wires with Magic, as a pair and as a bus of five, and holds it to OpenRCX, the sheet resistance and a 2-D field solve of the cross-section. The cells stage characterises seven cells of sky130_fd_sc_hd at the tt corner in ngspice (inv_2, buf_8, nand3_1, a21oi_1, mux2_1, xor2_1 and nand2_1), the Liberty writer turns the results into `build/lib/tt/mextalk_tt.lib`, and the drivers stage fits the thesis's linear driver to each arc, side state and edge. Yosys maps two small designs onto that Liberty alone, and OpenSTA's arrival over them is held to ngspice runs of the same netlists at transistor level. The closed form of a victim beside one aggressor line or N of them (`mextalk/xtalk/`) is built and held to ngspice ladders of the same circuit, and both the glitch on a quiet victim (use case 1) and the push-out against one to four aggressors (use case 2) are held to ngspice runs of the kit's cells. For both the closed form's lines are driven by current tables of the cells measured in ngspice, since the linear drivers miss them; the linear answer is printed beside (`doc/glitch.rst`, `doc/pushout.rst`). The thesis's under-etch defect spread over the pair (use case 3) is held to ngspice runs with the real defect at the driver end, the middle and the receiver end, and its steady offset to ngspice's operating point (`doc/underetch.rst`). The receiver stage traces each input pin of our macro sky130_sram_1kbyte_1rw1r_32x256_8 down the kit's netlist to its first stage and measures that stage in ngspice, for a Liberty of the macro's pin capacitances that OpenSTA reads (`doc/receiver.rst`). The hand-off (use case 4) takes a bus of eight of the macro's data pins, solves every line of the bus whole for each pin with the several-line form of the closed form on the cells' current tables, and writes a pin table of glitch, push-out and margin, a SPEF and a Verilog netlist of the bus; OpenSTA's delay calculation on that SPEF and each pin's figures are held to ngspice runs of the kit's cells (`doc/handoff.rst`). The five-wire matrix it stands on is left out by the wires stage, so its views are marked not for release. `signoff` judges the Liberty and runs our benches. Everything the plan holds beyond that is listed, row by row, in `signoff/pending`.

## Set-up

Two commands, from the project's root:

```
make          # build the venv in .venv and run the main job at tt: wires, cells, drivers, Liberty, the Yosys mapping, the macro's receiver and the sample bus's hand-off
make check    # run the tests, then `signoff run signoff/mextalk.toml`, then time the closed form against ngspice
```

`make full` runs the glitch bench over every cell pair, arc and holding state, beside the fixed list that CI takes.

`make check` builds what sign-off reads first, so it also works on a fresh clone. CI (`.ci/run`) installs what it needs, checks the tools below, runs `make check`, prints the pending list and holds its left-out rows to what was built.

## Tools

| tool | used for |
| --- | --- |
| Python 3.11 | the package; `make` makes the venv and installs numpy, scipy, sympy, matplotlib, liberty-parser, scikit-fem and pytest |
| ngspice 45 with `libngspice.so.0` | every simulation, through ctypes |
| the sky130A kit under `$PDK_ROOT` | models (`libs.tech/combined`), the cells' SPICE netlists, Liberty and LEF |
| Yosys | mapping two small designs onto our Liberty (`yosys/map.tcl`), and reading the Liberty in the tests |
| OpenSTA (`sta`) | arrivals over the mapped designs (`sta/arrival.tcl`), the delay calculation on the hand-off's SPEF (`sta/dcalc.tcl`), and reading the Liberty in the tests |
| Magic and OpenROAD | the wires stage: Magic's extraction and OpenRCX beside it |
| `signoff` | the project's sign-off |

`signoff` is the sign-off of this project: we build the models and it judges them. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that what failed stands on `signoff/pending`.

## Data flow

| stage | command | reads | writes |
| --- | --- | --- | --- |
| wires | `mextalk wires` | the kit's Magic technology, tech LEF and OpenRCX rules; `tests/cases/wires/met2_stack.toml` | `build/wires/met2.json`: the per-um matrix of met2 r, ground c and couplings of a pair and of five wires, with the OpenRCX, sheet-resistance and field-solve figures beside them |
| cells | `mextalk cells --corner tt` | the kit's netlists, models, Liberty header and LEF; `tests/cases/points/drivers.toml` | `build/cells/tt/CELL.json`: delay and slew tables on grids refined for the Liberty's and the drivers' lookups, pin capacitances, holding I-V curves, steady-state resistances, and ngspice at the drivers' unseen points |
| drivers | `mextalk drivers --corner tt` | `build/cells/tt`, the kit's Liberty | `build/drivers/tt.json`: Rs, Cs and the source's td and tc per cell, arc, side state and edge, the fit points, the errors against the kit and at unseen points, and which drivers are admitted; it runs no simulation |
| liberty | `mextalk liberty --corner tt` | `build/cells/tt` | `build/lib/tt/mextalk_tt.lib` |
| receiver | `mextalk receiver --corner tt` | the kit's SPICE netlist and Liberty of sky130_sram_1kbyte_1rw1r_32x256_8 | `build/receiver/tt/sky130_sram_1kbyte_1rw1r_32x256_8.json`: each input pin traced to its first stage, its capacitance per edge beside the kit's, and its thresholds; `build/lib/tt/macro_pins_tt.lib`: those capacitances alone, for OpenSTA |
| handoff | `mextalk handoff tests/cases/buses/sram_din.toml --corner tt` | the bus case; the wires, cells, drivers and receiver records; `build/lib/tt/mextalk_tt.lib`; the `left-out:` rows of `signoff/pending` | `build/handoff/sram_din/sram_din.json`: each pin's figures with the skew scan and the line states of every run; beside it `sram_din.spef`, `sram_din.v`, and the pin table as `sram_din_table.csv` and `sram_din_table.md`, each marked not for release while the bus is left out |
| map | `mextalk map --corner tt` | `build/lib/tt/mextalk_tt.lib`, `tests/cases/rtl/` | `build/paths/DESIGN.v` and `.json`: the 4-bit comparator and the larger-of-two select mapped onto our cells by Yosys's `abc -liberty`, with Yosys's log |
| speed | `mextalk bench-speed --corner tt` | the ladder bench's inputs | `build/bench/speed/tt.json`: the closed form's and ngspice's time per ladder run, and their ratio |
| study | `mextalk study --corner tt` | the cells records, the glitch bench's list | `build/study/tt/study.json`: each source shape by each holding chord, on the drivers' figures, the holder ladder and the glitch list, and the combination the drivers and the glitch bench take |
| report | `mextalk report --corner tt` | the last sign-off run and the built records | `reports/coverage.md`, `reports/drivers.md`, `reports/ladder.md`, `reports/glitch.md` and `reports/pushout.md` with their histograms, `reports/paths.md`, `reports/underetch.md`, `reports/receiver.md`, `reports/handoff.md`; with `--study`, `reports/glitch_study.md` from the last study run |

`mextalk glitch --aggressor buf_8 --victim inv_2 --length 1000 --edge rise --slew 0.1` measures the two cells' current tables in ngspice and prints the stepped closed form's glitch at the receiver and its time, the linear form's beside it, the aggressor's arc and the victim's holding state, for the victim held low and high (`--holds` takes one). With `--plot` it also runs ngspice on the kit's cells and writes both receivers and the victim's driver end, closed form beside ngspice, to `build/glitch/tt/`.

Sign-off runs nine benches of ours, each a command that prints its figures (`python -m mextalk.bench NAME`):

| bench | figures | compares |
| --- | --- | --- |
| wires | `linearity_err_pct`, `second_ratio_c`, `second_ratio_cm`, `second_ratio_r`, `second_ratio_total_c`, `field_ratio_c`, `field_ratio_cm` | each length against the per-um value; Magic against OpenRCX and the sheet resistance; the field solve against both extractors on the pair |
| drivers | `kit_median_err_pct`, `unseen_err_over_bound`, `shape_err_pct`, `rejected_cases` | the fitted drivers against the kit's tables, and against ngspice at points off the fit grid, in delay and slew and over the whole edge |
| ladder | `peak_err_pct`, `fine_peak_err_pct`, `delay_err_pct`, `lines_peak_err_pct`, `rejected_cases` | the closed form against ngspice ladders of 20 and 200 blocks with the same linear drivers; `lines_peak_err_pct` is the several-line form against 200-block ladders of five lines in eight cases, and counts in `fine_peak_err_pct` |
| glitch | `peak_err_mv`, `t_peak_err_ps`, `linear_peak_err_mv`, `rejected_cases` | the closed form stepped with the aggressor's current table and the victim's held table against ngspice runs of the kit's cells on 50-block lines; the linear figure is the thesis's fitted drivers with the victim's holding chord, printed with no limit |
| pushout | `err_over_bound`, `diff_err_over_bound`, `miller_err_over_bound`, `miller_diff_err_over_bound`, `linear_err_over_bound`, `linear_diff_err_over_bound`, `rejected_cases` | the delay and push-out against one to four aggressors, from the closed form's lines driven by current tables of the kit's cells, against ngspice runs of the same cells on 100-block lines with the aggressors switching and held; the Miller-2 figures are a timer's estimate without a crosstalk model and the linear ones the thesis's fitted drivers, printed with no limit |
| paths | `err_pct`, `rejected_cases` | OpenSTA's arrival over the mapped designs, with one input flipping and the others held by `set_case_analysis`, against ngspice of the same netlists built from the kit's cells, with the same slew and the same lumped wire on each net |
| underetch | `mid_peak_err_mv`, `near_peak_err_mv`, `far_peak_err_mv`, `offset_err_mv`, `rejected_cases` | the closed form with the thesis's defect spread over the pair, its drivers set to hold the bridged DC levels, against ngspice runs of the kit's cells on 100-block lines with the real defect in the middle (gated) and at either end (printed, no limit); the offset after the edge against ngspice's operating point |
| dcalc | `err_pct`, `rejected_cases` | OpenSTA's `report_dcalc` on each bit's driver arc and wire, from our Liberty, the macro pin Liberty and the bus's Verilog and SPEF, against ngspice of the kit's driver cell into the wire model with every coupling grounded and the pin's measured capacitance; the bench writes the SPEF afresh, and its ngspice decks take the wires record, not the SPEF |
| handoff | `glitch_err_mv`, `pushout_err_over_bound`, `margin_err_mv`, `t_peak_err_ps`, `rejected_cases` | each pin's glitches at the table's skews and its push-outs against ngspice of every line of the bus in the table's bus state, each line on its own kit cell and 50-block ladder; the margin is read off ngspice's peaks, and it and t_peak are printed with no limit. Both hand-off benches run on the left-out bus matrix |

`python -m mextalk.bench underetch --case FILE` runs a case file of one's own in place of the committed one, such as the probe `tests/cases/underetch/probe.toml`, into a folder of its own and without writing its verdicts into the drivers record.

Four fault patches in `tests/faults/` plant bugs in the closed form, the defect spread and the SPEF writer; sign-off's `faults` check applies each to a copy and expects its row to fail: the two ladder rows, the under-etch bench's `underetch_mid_peak`, and `dcalc_err` for the SPEF's couplings written 1000 times too large.

A driver, holding state or layout that misses a spec row is left out: it still runs and is printed, the gate counts the admitted ones, and it stands on `signoff/pending` as `left-out:BENCH:PART` with its measured error.

`lib/mextalk_tt.lib` is a committed copy of the tt library; sign-off's `rebuilt` check holds it equal to the one just built. The method of the cells stage is in `doc/method.rst`, of the wires stage in `doc/wires.rst`, of the drivers in `doc/drivers.rst`, of the closed form and its ladder bench in `doc/closed_form.rst`, of the glitch on a quiet victim in `doc/glitch.rst`, of the push-out in `doc/pushout.rst`, of the under-etch defect in `doc/underetch.rst`, of the mapping and the paths bench in `doc/paths.rst`, of the macro's receiver in `doc/receiver.rst`, and of the hand-off and its two benches in `doc/handoff.rst`; our record of the plan's design review is in `doc/design_review.rst`.

## Reading the kit's Liberty

We read the kit's Liberty with liberty-parser: it parsed the whole tt library of sky130_fd_sc_hd, and the header thresholds and the inv_2 and buf_8 groups we compared came out as the file has them (`tests/test_reader.py` keeps some of those values). It does accept a group that is never closed without complaint, so our reader (`mextalk/liberty/reader.py`) cuts the header and each cell group out itself, checks their braces, and refuses a header that lacks a threshold, a unit or a number we need.

## Layout

| path | contents |
| --- | --- |
| `mextalk/spice/` | the ngspice session, worker pool, cache and deck expansion |
| `mextalk/wires/` | the wires stage: Magic and OpenRCX runs, their readers, the per-um fit and the field solve |
| `mextalk/cells/` | the cells stage: boards, measurements, grid refinement, holding curves |
| `mextalk/drivers/` | the linear driver: its response, fit, the lookup check the cells stage refines for, effective capacitance and unseen points |
| `mextalk/handoff/` | the hand-off: the bus case, each pin's glitch with its skew scan, push-out and margin, the pin table, the SPEF and Verilog writers, and the transistor-level board of the bus |
| `mextalk/receiver/` | the macro's receiver: its netlist traced pin by pin, the board of first stages, and the macro pin Liberty |
| `mextalk/paths/` | the Yosys mapping and its netlist, the chain a flip sensitises, and OpenSTA's arrival |
| `mextalk/xtalk/` | the closed form: line modes, ports, poles and residues, the several-line form, peak and crossing, the quiet victim's holding chord, the under-etch spread and the levels a bridge holds |
| `mextalk/bench/` | the benches that sign-off runs, and the speed run |
| `mextalk/admission.py` | which drivers, holding states and layouts stand in the gates |
| `mextalk/liberty/` | the kit Liberty reader, table lookup, LEF sizes and the Liberty writer |
| `mextalk/pending.py` | the reader of `signoff/pending` and its CI check |
| `decks/` | SPICE deck templates |
| `magic/`, `openroad/`, `sta/`, `yosys/` | Tcl for Magic, OpenRCX, OpenSTA and Yosys |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `lib/`, `reports/`, `doc/` | committed Liberty, short reports, design notes |
| `tests/`, `tests/cases/`, `tests/fixtures/`, `tests/faults/` | pytest, our own inputs (point lists in `tests/cases/points/`), inputs taken from elsewhere, fault patches |

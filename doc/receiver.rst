The receiver stage
==================

Each bus line of the hand-off ends at an input pin of sky130_sram_1kbyte_1rw1r_32x256_8,
and what it drives there is the macro's own input stage. The receiver stage finds that
stage in the kit's SPICE netlist of the macro and measures it in ngspice: the pin's
capacitance for each edge, and the two input thresholds the hand-off's margin column reads.
``mextalk receiver --corner tt`` writes them, with the trace of each pin, to
``build/receiver/tt/sky130_sram_1kbyte_1rw1r_32x256_8.json``, and the capacitances alone to
``build/lib/tt/macro_pins_tt.lib`` for OpenSTA. The macro is a setting of the command
(``--macro``); the corner comes from the configuration, as in the other stages.

Tracing
-------

We read every subcircuit of the netlist (continuation lines, comments, ``.subckt`` in either
case) and take the input pins from the top subcircuit's ``*.PININFO`` line. An X line is a
transistor when its model is one of the kit's ``sky130_fd_pr__*fet*`` devices, and an
instance when its model is a subcircuit of the file; anything else, a port count that does
not match, or an element we can't follow stops the stage with the file and line. Names are
compared without case, since the netlist writes a port ``CLK`` in one place and ``clk`` in
another.

From each pin we follow the net down through every instance port it is wired to, until it
reaches transistors. A level whose own devices don't touch the net only passes it on; the
record lists those levels as pass-throughs. The rails ``vccd1`` and ``vssd1`` are traced
the same way, so each leaf instance knows which of its ports are supplies. A pin that reaches
no transistor fails the stage and is named.

All 57 inputs reach exactly one leaf instance each:

* the 55 data, address, mask, chip-select and write-enable pins reach the D input of a
  ``sky130_fd_bd_sram__openram_dff``, through one pass-through level for the data, address
  and mask flops and three for ``csb0``, ``csb1`` and ``web0`` (the control logic's
  buffered flops);
* ``clk0`` and ``clk1`` reach the first inverter (``pinv_6``) of their clock driver.

The first stage
---------------

From the devices the pin gates we name the stage. A plain inverter is one n and one p device
gated by the pin, with their drains on one net and their sources on the rails. In the flop,
D gates X1009 and X1010, and each sits in series with a device gated by the clock side
(X1003 by the flop's own inverted clock, X1004 by CLK) on the way to ``a_11_624#``: a clocked
inverter, open while CLK is low, whose output is the master latch's storage node. Any other
arrangement is named by its device count and the stage takes no thresholds from it.

The stage whose threshold counts is the first one in both cases. The clock driver's later
inverters take the first one's output alone and only restore its level. In the flop, the
inverter after the clocked inverter does the same, and when the clock closes, the latch
keeps whichever side of its trip point ``a_11_624#`` is on.

Capacitance
-----------

One board holds the pins' leaf instances side by side, each placed as the macro's netlist
writes it, with its rails at VDD and 0. Pins whose leaf instances are the same subcircuits
with their ports tied the same way are one circuit, since the netlist carries no wiring, so
the board holds one of them and each such pin takes its figures (the record names it under
``simulated_as``): two fixtures for this macro's 57 pins. A port that reaches only gates (the flop's CLK) is
held at a level, and a port the leaf drives (Q, the inverter's Z) is left open. Every pin
follows one source through a unit voltage-controlled source of its own, whose current is
the pin's: a 100 ps ramp from 0 to VDD and back, with 10 ns after each edge. The
capacitance of an edge is the charge drawn over its 10 ns, over VDD. The flop's input devices
keep charging their stack nodes through off devices for nanoseconds after an edge, so the
stage checks that the last tenth of each window carries less than 0.1 % of the edge's charge,
and fails otherwise.

A held port is run at each level. The flop's figure is larger with CLK low, where the
clocked inverter is open and its output swings against the pin's devices, than with CLK
high, where they drive only their own stack nodes; each pin takes the greater figure for
each edge, and the record keeps both.

Thresholds
----------

Each threshold comes from a DC sweep of the pin in 5 mV steps, with the held ports in a
state that lets the deciding stage's output follow the pin. The low threshold is the input
level at which that output has left its starting rail by 10 % of VDD as the input rises from
0; the high threshold is the same as the input falls from VDD. For a clocked stage we check
at every point of both sweeps that its series devices are on (n gate within 10 % of VDD, p
gate within 10 % of 0). With CLK high the flop's stage is shut, so its thresholds come
from CLK low; the record keeps the sweep of each state and the node it watched. Where more
than one state follows, the pin takes the least low and the greatest high threshold.

The Liberty
-----------

``macro_pins_tt.lib`` is one cell, the macro, with its 57 input pins and nothing else. The
buses are declared as the kit's Liberty declares them (``din0``, ``addr0``, ``addr1``,
``wmask0`` with their ``type`` groups), with a pin group for each bit. Each pin carries
``rise_capacitance`` and ``fall_capacitance`` and, as in our cell library, their mean as
``capacitance``. Our test writes the library into a temporary folder, reads it with OpenSTA,
links a small Verilog design that places the macro with five pins connected, and reads
``din0[5]``'s two figures back with no warning. Another test reads it with Yosys's
``read_liberty -lib``, also with no warning.

Figures
-------

From the receiver stage of the CI run of 0048d7e on a clean clone (ngspice 45, tt, 1.8 V,
25 C), as ``reports/receiver.md`` gives them.
Rise and fall are the greater of the held states; the kit's Liberty gives 6.89 fF to every
input pin.

================================================ ===== ======================================== ======= ======= ====== =============== ===== ======
pins                                             count first stage                              rise fF fall fF kit fF ours / kit      low V high V
================================================ ===== ======================================== ======= ======= ====== =============== ===== ======
din0, addr0, addr1, wmask0, csb0, csb1, web0     55    clocked inverter, flop D (CLK low)       4.786   4.758   6.89   0.695 / 0.691   0.839 0.918
clk0, clk1                                       2     inverter, first of the clock driver      1.842   1.842   6.89   0.267 / 0.267   0.810 0.957
================================================ ===== ======================================== ======= ======= ====== =============== ===== ======

That CI run still put every pin on the board; its figures agree within each group to better
than 1e-8 fF and 1e-13 V. In local runs of the stage before and after pins came to share a
fixture, no pin's capacitance or threshold moved by more than 1.4e-6 fF or V, and the stage
took 8 s in place of about 100 s.

The second simulation
---------------------

The test holds one pin's charge figure to a small-signal AC run of the same flop: D biased
at VDD/2 with a 1 mV source at 10 MHz, C = Im(I) / (2 pi f V). We take ``din0[0]`` with CLK
high, because that is the one state with no gain behind the pin. With CLK low, or on a clock
pin, the stage behind the pin sits at its switching point at VDD/2, and the AC current
carries its gate-drain capacitance times the stage's gain, which no swing average has (the
same AC deck with CLK low gave us 9.56 fF).

It misses the 5 % bar. In the test's runs the AC deck gives 4.953 fF, and the one-pin board 4.429 fF
rising and 4.387 fF falling with CLK high, 10.6 % and 11.4 % apart. At mid-swing both of
D's devices are in inversion, while over the swing the n device is off until the input
passes its threshold and the p device is off once the input comes within its threshold of
VDD, so the swing's average lies below the mid-swing slope. The test stays in as an
expected failure with these figures.

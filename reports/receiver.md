# The macro's receiver

Written by `mextalk report --corner tt` from `build/receiver/tt/sky130_sram_1kbyte_1rw1r_32x256_8.json` (`mextalk receiver --corner tt`, ngspice-45; Creation Date: Thu Jan  1 00:00:01 UTC 1970) of commit c44ee3f, made by the CI run of c44ee3f on a clean clone (`.ci/run`, empty HOME, `taskset -c 0,1`); regenerate it after a run of the stage, never edit it.

Each input pin of sky130_sram_1kbyte_1rw1r_32x256_8, traced down the kit's netlist of the macro to the first transistors it reaches, and that stage simulated at tt (1.8 V, 25 C). Capacitance is the charge drawn over each edge of a full swing over VDD, the greater of the held states of the stage's other inputs; the kit's figure is the macro's own Liberty at the same corner. The thresholds are the input levels at which the deciding stage's output leaves its rail by 10 % of VDD, rising from 0 (low) and falling from VDD (high). Pins that reach the same leaf port through the same kind of stage share a row, with the spread of their figures.

| pins | count | leaf and port | first stage | rise (fF) | fall (fF) | kit (fF) | ours / kit, rise / fall | low threshold (V) | high threshold (V) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| din0[0], din0[1], din0[2], ... | 55 | sky130_fd_bd_sram__openram_dff D | clocked inverter | 4.786 | 4.758 | 6.89 | 0.695 / 0.691 | 0.839 | 0.918 |
| clk0, clk1 | 2 | pinv_6 A | inverter | 1.842 | 1.842 | 6.89 | 0.267 / 0.267 | 0.810 | 0.957 |

`build/lib/tt/macro_pins_tt.lib` carries these capacitances, and nothing else, for OpenSTA.

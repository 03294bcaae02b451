# Coverage

Written by `mextalk report --corner tt` from `signoff run signoff/mextalk.toml` (signoff 1.6c, verdict PASS) of commit 98cb58f, made by the CI run of 98cb58f (`.ci/run` on a clean clone, 2 cores, empty HOME, 421 s); regenerate it after a sign-off run, never edit it.

## Cells

| cell | corner | in the Liberty | grid (slews x loads) |
| --- | --- | --- | --- |
| sky130_fd_sc_hd__inv_2 | tt | yes | A to Y 15 x 18 |
| sky130_fd_sc_hd__buf_8 | tt | yes | A to X 15 x 20 |
| sky130_fd_sc_hd__nand3_1 | none | not built yet | |
| sky130_fd_sc_hd__a21oi_1 | none | not built yet | |
| sky130_fd_sc_hd__mux2_1 | none | not built yet | |
| sky130_fd_sc_hd__xor2_1 | none | not built yet | |

## Sign-off's error on each arc

Sign-off simulates each delay and slew table again at one grid point and one point between grid points, and holds it to 5 % or 2 ps. The error is the table less ngspice.

| cell | corner | arc | table | point | table ps | ngspice ps | error ps | error % | status |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| inv_2 | tt | A-Y fall | delay | grid | 43.79 | 43.73 | +0.07 | +0.16 | pass |
| inv_2 | tt | A-Y fall | slew | grid | 59.88 | 60.12 | -0.23 | -0.39 | pass |
| inv_2 | tt | A-Y fall | delay | between | 17.98 | 17.95 | +0.03 | +0.19 | pass |
| inv_2 | tt | A-Y fall | slew | between | 11.27 | 10.98 | +0.30 | +2.71 | pass |
| inv_2 | tt | A-Y rise | delay | grid | 246.72 | 246.77 | -0.05 | -0.02 | pass |
| inv_2 | tt | A-Y rise | slew | grid | 151.28 | 151.87 | -0.59 | -0.39 | pass |
| inv_2 | tt | A-Y rise | delay | between | 245.88 | 246.38 | -0.50 | -0.20 | pass |
| inv_2 | tt | A-Y rise | slew | between | 146.14 | 147.18 | -1.04 | -0.70 | pass |
| buf_8 | tt | A-X fall | delay | grid | 409.70 | 409.62 | +0.08 | +0.02 | pass |
| buf_8 | tt | A-X fall | slew | grid | 38.84 | 38.95 | -0.11 | -0.28 | pass |
| buf_8 | tt | A-X fall | delay | between | 1283.06 | 1283.75 | -0.68 | -0.05 | pass |
| buf_8 | tt | A-X fall | slew | between | 476.24 | 475.98 | +0.26 | +0.06 | pass |
| buf_8 | tt | A-X rise | delay | grid | 103.39 | 103.29 | +0.09 | +0.09 | pass |
| buf_8 | tt | A-X rise | slew | grid | 130.90 | 131.84 | -0.94 | -0.71 | pass |
| buf_8 | tt | A-X rise | delay | between | 166.26 | 167.55 | -1.29 | -0.77 | pass |
| buf_8 | tt | A-X rise | slew | between | 102.49 | 103.46 | -0.97 | -0.93 | pass |

The median error of our delays and slews against the kit's own tables at tt is 12.4 % (sign-off's reference check, plain netlists, bar 25 %).

| pin | sign-off's reading |
| --- | --- |
| sky130_fd_sc_hd__inv_2/tt/capacitance/A | capacitance is 4.113 fF; charge over swing in ngspice is 4.109 to 4.112 fF |
| sky130_fd_sc_hd__buf_8/tt/capacitance/A | capacitance is 6.169 fF; charge over swing in ngspice is 6.166 to 6.168 fF |

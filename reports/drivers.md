# Drivers and wires

Written by `mextalk report --corner tt` from `signoff run signoff/mextalk.toml` (signoff 1.6c, verdict PASS) of commit 98cb58f, made by the CI run of 98cb58f (`.ci/run` on a clean clone, 2 cores, empty HOME, 421 s); regenerate it after a sign-off run, never edit it. The tables below are the built records `build/drivers/tt.json` and `build/wires/met2.json` of the same run.

## Sign-off's verdict on our rows

| row | figure | status |
| --- | --- | --- |
| wires_linearity | 0.373134 (at most 2) at tt | pass |
| wires_ratio_c | 0.794034 (at least 0.7, at most 1.43) at tt | pass |
| wires_ratio_cm | 1.0876 (at least 0.7, at most 1.43) at tt | pass |
| wires_ratio_r | 1.00053 (at least 0.7, at most 1.43) at tt | pass |
| drivers_kit_median | 13.7247 (at most 25) at tt | pass |
| drivers_rejected | 0 (at most 0) at tt | pass |
| drivers_unseen | 0.408824 (at most 1) at tt | pass |

## Linear drivers

One driver per cell, arc and output edge at tt. Rs is the holding resistance at the rail the edge ends on, under the ceiling the slope of slew against load sets; the column beside it is the Rs that the slope of delay would give a plain RC, for comparison. Kit median is the median error of the driver's delay against the kit's own tables at the kit's index points; unseen is the worst error at points off the fit grid, over max(5 % of ngspice, 2 ps).

| driver | Rs (ohm) | Cs (fF) | Rs from delay (ohm) | fit grid | kit median % | unseen / bound | status |
| --- | --- | --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__inv_2/A-Y_rise/tt | 2121 | 1.14 | 5310 | 16 x 19 | 11.3 | 0.32 | admitted |
| sky130_fd_sc_hd__inv_2/A-Y_fall/tt | 715 | 1.14 | 2317 | 16 x 19 | 6.5 | 0.33 | admitted |
| sky130_fd_sc_hd__buf_8/A-X_rise/tt | 530 | 5.46 | 1327 | 18 x 25 | 16.8 | 0.36 | admitted |
| sky130_fd_sc_hd__buf_8/A-X_fall/tt | 179 | 10.82 | 579 | 18 x 25 | 12.5 | 0.41 | admitted |

## Wires

Per-um values of met2 at 0.14 um width and 0.14 um spacing from Magic, from the difference of the 100 um and 1000 um layouts, beside the second source. Linearity is the worst of the two lengths against the per-um value. The bus row is the inner wire of five.

| layout | figure | Magic | second source | ratio | linearity % | status |
| --- | --- | --- | --- | --- | --- | --- |
| pair | r (ohm/um) | 0.8933 | 0.8929 (sheet resistance over width) | 1.001 | 0.37 | admitted |
| pair | c (aF/um) | 41.39 | 52.12 (OpenRCX) | 0.794 | 0.26 | |
| pair | cm (aF/um) | 113.64 | 104.49 (OpenRCX) | 1.088 | 0.00 | |
| bus | r (ohm/um) | 0.8933 | 0.8929 (sheet resistance over width) | 1.001 | 0.37 | left out: Magic bus c: X(L)/L lies 2.20 % from the per-um value, past 2 %; bus ratio_c 0.285 is under the limit of 0.7 |
| bus | c (aF/um) | 4.80 | 16.87 (OpenRCX) | 0.285 | 2.20 | |
| bus | cm (aF/um) | 113.64 | 104.49 (OpenRCX) | 1.088 | 0.00 | |

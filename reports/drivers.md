# Drivers and wires

Written by `mextalk report --corner tt` from `signoff run signoff/mextalk.toml` (signoff 1.6c, verdict PASS) of commit a7e1f6d, made by the CI run of a7e1f6d (`.ci/run` on a clean clone, 2 cores, empty HOME, 840 s); regenerate it after a sign-off run, never edit it. The tables below are the built records `build/drivers/tt.json` and `build/wires/met2.json` of the same run.

## Sign-off's verdict on our rows

| row | figure | status |
| --- | --- | --- |
| wires_linearity | 0.373134 (at most 2) at tt | pass |
| wires_ratio_c | 0.794034 (at least 0.7, at most 1.43) at tt | pass |
| wires_ratio_cm | 1.0876 (at least 0.7, at most 1.43) at tt | pass |
| wires_ratio_r | 1.00053 (at least 0.7, at most 1.43) at tt | pass |
| drivers_kit_median | 12.2886 (at most 25) at tt | pass |
| drivers_unseen | 0.418019 (at most 1) at tt | pass |
| drivers_rejected | 0 (at most 0) at tt | pass |

## Linear drivers

One driver per cell, arc and output edge at tt. Rs is the holding resistance at the rail the edge ends on, under the ceiling the slope of slew against load sets; the column beside it is the Rs that the slope of delay would give a plain RC, for comparison. Kit median is the median error of the driver's delay against the kit's own tables at the kit's index points; unseen is the worst error at points off the fit grid, over max(5 % of ngspice, 2 ps); shape is the worst gap of the driver's output from ngspice's over 5 % to 95 % of the edge at those points, in % of VDD. Every driver's source is a raised cosine.

| driver | Rs (ohm) | Cs (fF) | Rs from delay (ohm) | fit grid | kit median % | unseen / bound | shape % of VDD | status |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__inv_2/A-Y_rise/tt | 2121 | 1.18 | 5309 | 15 x 19 | 11.3 | 0.34 | 8.2 | admitted |
| sky130_fd_sc_hd__inv_2/A-Y_fall/tt | 715 | 1.15 | 2317 | 15 x 19 | 6.5 | 0.33 | 6.3 | admitted |
| sky130_fd_sc_hd__buf_8/A-X_rise/tt | 530 | 5.61 | 1327 | 15 x 20 | 16.8 | 0.10 | 8.1 | admitted |
| sky130_fd_sc_hd__buf_8/A-X_fall/tt | 179 | 14.19 | 579 | 15 x 20 | 12.5 | 0.10 | 6.3 | admitted |
| sky130_fd_sc_hd__nand3_1/A-Y_rise_when_B&C/tt | 4243 | 1.13 | 10619 | 12 x 16 | 8.0 | 0.37 | 8.4 | admitted |
| sky130_fd_sc_hd__nand3_1/A-Y_fall_when_B&C/tt | 4261 | 1.41 | 10936 | 12 x 16 | 7.8 | 0.38 | 7.1 | admitted |
| sky130_fd_sc_hd__nand3_1/B-Y_rise_when_A&C/tt | 4243 | 1.80 | 10618 | 11 x 15 | 5.3 | 0.30 | 8.0 | admitted |
| sky130_fd_sc_hd__nand3_1/B-Y_fall_when_A&C/tt | 4261 | 1.39 | 10936 | 11 x 15 | 7.7 | 0.24 | 7.6 | admitted |
| sky130_fd_sc_hd__nand3_1/C-Y_rise_when_A&B/tt | 4243 | 2.42 | 10619 | 11 x 14 | 7.0 | 0.12 | 7.9 | admitted |
| sky130_fd_sc_hd__nand3_1/C-Y_fall_when_A&B/tt | 4261 | 1.39 | 10936 | 11 x 14 | 8.2 | 0.17 | 8.7 | admitted |
| sky130_fd_sc_hd__a21oi_1/A1-Y_rise_when_A2&!B1/tt | 8459 | 1.10 | 21821 | 11 x 17 | 7.4 | 0.06 | 10.4 | admitted |
| sky130_fd_sc_hd__a21oi_1/A1-Y_fall_when_A2&!B1/tt | 2846 | 1.94 | 7720 | 11 x 17 | 5.5 | 0.34 | 8.2 | admitted |
| sky130_fd_sc_hd__a21oi_1/A2-Y_rise_when_A1&!B1/tt | 8459 | 1.86 | 21820 | 10 x 16 | 5.3 | 0.03 | 7.1 | admitted |
| sky130_fd_sc_hd__a21oi_1/A2-Y_fall_when_A1&!B1/tt | 2846 | 1.91 | 7720 | 10 x 16 | 9.7 | 0.18 | 6.2 | admitted |
| sky130_fd_sc_hd__a21oi_1/B1-Y_rise_when_!A1&!A2/tt | 6347 | 0.95 | 15949 | 13 x 20 | 25.4 | 0.39 | 8.2 | left out: kit_median_err_pct 25.4 is over the limit of 25 |
| sky130_fd_sc_hd__a21oi_1/B1-Y_fall_when_!A1&!A2/tt | 1431 | 0.82 | 4633 | 13 x 20 | 11.5 | 0.33 | 6.3 | admitted |
| sky130_fd_sc_hd__a21oi_1/B1-Y_rise_when_!A1&A2/tt | 8459 | 1.12 | 21818 | 13 x 20 | 8.7 | 0.42 | 9.1 | admitted |
| sky130_fd_sc_hd__a21oi_1/B1-Y_fall_when_!A1&A2/tt | 1431 | 0.82 | 4633 | 13 x 20 | 11.3 | 0.33 | 6.3 | admitted |
| sky130_fd_sc_hd__a21oi_1/B1-Y_rise_when_A1&!A2/tt | 8459 | 1.86 | 21818 | 13 x 20 | 4.8 | 0.07 | 7.0 | admitted |
| sky130_fd_sc_hd__a21oi_1/B1-Y_fall_when_A1&!A2/tt | 1431 | 1.79 | 4635 | 13 x 20 | 10.3 | 0.33 | 8.9 | admitted |
| sky130_fd_sc_hd__mux2_1/A0-X_rise_when_!A1&!S/tt | 4243 | 0.75 | 10622 | 9 x 12 | 15.0 | 0.40 | 8.2 | admitted |
| sky130_fd_sc_hd__mux2_1/A0-X_fall_when_!A1&!S/tt | 1431 | 6.25 | 4661 | 9 x 12 | 24.7 | 0.16 | 5.1 | admitted |
| sky130_fd_sc_hd__mux2_1/A0-X_rise_when_A1&!S/tt | 4243 | 0.73 | 10620 | 9 x 12 | 15.4 | 0.41 | 8.2 | admitted |
| sky130_fd_sc_hd__mux2_1/A0-X_fall_when_A1&!S/tt | 1431 | 4.55 | 4650 | 9 x 12 | 18.1 | 0.11 | 5.5 | admitted |
| sky130_fd_sc_hd__mux2_1/A1-X_rise_when_!A0&S/tt | 4243 | 0.77 | 10620 | 9 x 12 | 16.3 | 0.40 | 8.2 | admitted |
| sky130_fd_sc_hd__mux2_1/A1-X_fall_when_!A0&S/tt | 1431 | 6.25 | 4661 | 9 x 12 | 26.0 | 0.16 | 5.1 | left out: kit_median_err_pct 26 is over the limit of 25 |
| sky130_fd_sc_hd__mux2_1/A1-X_rise_when_A0&S/tt | 4243 | 0.75 | 10619 | 9 x 12 | 16.3 | 0.41 | 8.2 | admitted |
| sky130_fd_sc_hd__mux2_1/A1-X_fall_when_A0&S/tt | 1431 | 4.56 | 4650 | 9 x 12 | 20.2 | 0.11 | 5.5 | admitted |
| sky130_fd_sc_hd__mux2_1/S-X_rise_when_!A0&A1/tt | 4243 | 0.75 | 10620 | 9 x 12 | 17.9 | 0.34 | 8.2 | admitted |
| sky130_fd_sc_hd__mux2_1/S-X_fall_when_!A0&A1/tt | 1431 | 4.54 | 4649 | 9 x 12 | 21.0 | 0.14 | 5.6 | admitted |
| sky130_fd_sc_hd__mux2_1/S-X_rise_when_A0&!A1/tt | 4243 | 0.77 | 10621 | 7 x 9 | 15.5 | 0.26 | 8.6 | admitted |
| sky130_fd_sc_hd__mux2_1/S-X_fall_when_A0&!A1/tt | 1431 | 4.54 | 4650 | 7 x 9 | 26.4 | 0.22 | 5.6 | left out: kit_median_err_pct 26.4 is over the limit of 25 |
| sky130_fd_sc_hd__xor2_1/A-X_rise_when_!B/tt | 8459 | 1.14 | 21822 | 9 x 14 | 9.7 | 0.36 | 11.7 | admitted |
| sky130_fd_sc_hd__xor2_1/A-X_fall_when_!B/tt | 1431 | 1.83 | 4630 | 9 x 14 | 15.5 | 0.24 | 6.9 | admitted |
| sky130_fd_sc_hd__xor2_1/A-X_rise_when_B/tt | 8459 | 1.86 | 21819 | 10 x 16 | 9.2 | 0.03 | 7.0 | admitted |
| sky130_fd_sc_hd__xor2_1/A-X_fall_when_B/tt | 2846 | 1.93 | 7720 | 10 x 16 | 8.7 | 0.19 | 6.2 | admitted |
| sky130_fd_sc_hd__xor2_1/B-X_rise_when_!A/tt | 8459 | 1.85 | 21811 | 9 x 12 | 14.4 | 0.04 | 7.3 | admitted |
| sky130_fd_sc_hd__xor2_1/B-X_fall_when_!A/tt | 1431 | 1.83 | 4630 | 9 x 12 | 13.3 | 0.08 | 5.4 | admitted |
| sky130_fd_sc_hd__xor2_1/B-X_rise_when_A/tt | 8459 | 1.12 | 21821 | 11 x 17 | 8.9 | 0.06 | 10.1 | admitted |
| sky130_fd_sc_hd__xor2_1/B-X_fall_when_A/tt | 2846 | 1.96 | 7720 | 11 x 17 | 9.1 | 0.35 | 8.3 | admitted |
| sky130_fd_sc_hd__nand2_1/A-Y_rise_when_B/tt | 4243 | 0.84 | 10618 | 13 x 19 | 10.2 | 0.35 | 8.3 | admitted |
| sky130_fd_sc_hd__nand2_1/A-Y_fall_when_B/tt | 2846 | 0.97 | 7719 | 13 x 19 | 5.1 | 0.33 | 6.6 | admitted |
| sky130_fd_sc_hd__nand2_1/B-Y_rise_when_A/tt | 4243 | 1.55 | 10619 | 13 x 18 | 9.6 | 0.31 | 8.0 | admitted |
| sky130_fd_sc_hd__nand2_1/B-Y_fall_when_A/tt | 2846 | 0.93 | 7719 | 13 x 18 | 5.4 | 0.18 | 6.7 | admitted |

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

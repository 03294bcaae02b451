# Drivers and wires

Written by `mextalk report --corner tt` from `signoff run signoff/mextalk.toml` (signoff 1.6c, verdict PASS) of commit c45305d, made by the CI run of c45305d (`.ci/run` on a clean clone, 2 cores, empty HOME, 412 s); regenerate it after a sign-off run, never edit it. The tables below are the built records `build/drivers/tt.json` and `build/wires/met2.json` of the same run.

## Sign-off's verdict on our rows

| row | figure | status |
| --- | --- | --- |
| wires_linearity | 0.373134 (at most 2) at tt | pass |
| wires_ratio_c | 0.794034 (at least 0.7, at most 1.43) at tt | pass |
| wires_ratio_cm | 1.0876 (at least 0.7, at most 1.43) at tt | pass |
| wires_ratio_r | 1.00053 (at least 0.7, at most 1.43) at tt | pass |
| drivers_kit_median | 12.2886 (at most 25) at tt | pass |
| drivers_unseen | 0.415459 (at most 1) at tt | pass |
| drivers_rejected | 0 (at most 0) at tt | pass |

## Linear drivers

One driver per cell, arc and output edge at tt. Rs is the holding resistance at the rail the edge ends on, under the ceiling the slope of slew against load sets; the column beside it is the Rs that the slope of delay would give a plain RC, for comparison. Kit median is the median error of the driver's delay against the kit's own tables at the kit's index points; unseen is the worst error at points off the fit grid, over max(5 % of ngspice, 2 ps).

| driver | Rs (ohm) | Cs (fF) | Rs from delay (ohm) | fit grid | kit median % | unseen / bound | status |
| --- | --- | --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__inv_2/A-Y_rise/tt | 2121 | 1.16 | 5310 | 15 x 18 | 11.3 | 0.34 | admitted |
| sky130_fd_sc_hd__inv_2/A-Y_fall/tt | 715 | 1.11 | 2317 | 15 x 18 | 6.5 | 0.33 | admitted |
| sky130_fd_sc_hd__buf_8/A-X_rise/tt | 530 | 5.61 | 1327 | 15 x 20 | 16.8 | 0.10 | admitted |
| sky130_fd_sc_hd__buf_8/A-X_fall/tt | 179 | 14.19 | 579 | 15 x 20 | 12.5 | 0.10 | admitted |
| sky130_fd_sc_hd__nand3_1/A-Y_rise_when_B&C/tt | 4243 | 1.08 | 10622 | 12 x 14 | 8.0 | 0.37 | admitted |
| sky130_fd_sc_hd__nand3_1/A-Y_fall_when_B&C/tt | 4261 | 1.40 | 10937 | 12 x 14 | 7.8 | 0.38 | admitted |
| sky130_fd_sc_hd__nand3_1/B-Y_rise_when_A&C/tt | 4243 | 1.75 | 10621 | 11 x 13 | 5.3 | 0.30 | admitted |
| sky130_fd_sc_hd__nand3_1/B-Y_fall_when_A&C/tt | 4261 | 1.40 | 10937 | 11 x 13 | 7.7 | 0.24 | admitted |
| sky130_fd_sc_hd__nand3_1/C-Y_rise_when_A&B/tt | 4243 | 2.37 | 10629 | 11 x 12 | 7.0 | 0.12 | admitted |
| sky130_fd_sc_hd__nand3_1/C-Y_fall_when_A&B/tt | 4261 | 1.39 | 10937 | 11 x 12 | 8.2 | 0.17 | admitted |
| sky130_fd_sc_hd__a21oi_1/A1-Y_rise_when_A2&!B1/tt | 8459 | 1.10 | 21834 | 11 x 13 | 7.4 | 0.06 | admitted |
| sky130_fd_sc_hd__a21oi_1/A1-Y_fall_when_A2&!B1/tt | 2846 | 1.89 | 7740 | 11 x 13 | 5.5 | 0.34 | admitted |
| sky130_fd_sc_hd__a21oi_1/A2-Y_rise_when_A1&!B1/tt | 8459 | 1.80 | 21830 | 10 x 13 | 5.3 | 0.03 | admitted |
| sky130_fd_sc_hd__a21oi_1/A2-Y_fall_when_A1&!B1/tt | 2846 | 1.90 | 7740 | 10 x 13 | 9.7 | 0.18 | admitted |
| sky130_fd_sc_hd__a21oi_1/B1-Y_rise_when_!A1&!A2/tt | 6347 | 1.00 | 15962 | 13 x 19 | 25.4 | 0.39 | left out: kit_median_err_pct 25.4 is over the limit of 25 |
| sky130_fd_sc_hd__a21oi_1/B1-Y_fall_when_!A1&!A2/tt | 1431 | 0.81 | 4635 | 13 x 19 | 11.5 | 0.33 | admitted |
| sky130_fd_sc_hd__a21oi_1/B1-Y_rise_when_!A1&A2/tt | 8459 | 1.11 | 21835 | 13 x 19 | 8.7 | 0.42 | admitted |
| sky130_fd_sc_hd__a21oi_1/B1-Y_fall_when_!A1&A2/tt | 1431 | 0.81 | 4635 | 13 x 19 | 11.3 | 0.33 | admitted |
| sky130_fd_sc_hd__a21oi_1/B1-Y_rise_when_A1&!A2/tt | 8459 | 1.80 | 21840 | 13 x 19 | 4.8 | 0.08 | admitted |
| sky130_fd_sc_hd__a21oi_1/B1-Y_fall_when_A1&!A2/tt | 1431 | 1.78 | 4639 | 13 x 19 | 10.3 | 0.33 | admitted |
| sky130_fd_sc_hd__mux2_1/A0-X_rise_when_!A1&!S/tt | 4243 | 0.82 | 10636 | 9 x 10 | 15.0 | 0.40 | admitted |
| sky130_fd_sc_hd__mux2_1/A0-X_fall_when_!A1&!S/tt | 1431 | 9.11 | 4923 | 9 x 10 | 24.7 | 0.16 | admitted |
| sky130_fd_sc_hd__mux2_1/A0-X_rise_when_A1&!S/tt | 4243 | 0.86 | 10632 | 9 x 10 | 15.4 | 0.41 | admitted |
| sky130_fd_sc_hd__mux2_1/A0-X_fall_when_A1&!S/tt | 1431 | 6.98 | 4818 | 9 x 10 | 18.1 | 0.11 | admitted |
| sky130_fd_sc_hd__mux2_1/A1-X_rise_when_!A0&S/tt | 4243 | 0.81 | 10637 | 9 x 10 | 16.3 | 0.40 | admitted |
| sky130_fd_sc_hd__mux2_1/A1-X_fall_when_!A0&S/tt | 1431 | 9.11 | 4923 | 9 x 10 | 26.0 | 0.16 | left out: kit_median_err_pct 26 is over the limit of 25 |
| sky130_fd_sc_hd__mux2_1/A1-X_rise_when_A0&S/tt | 4243 | 0.86 | 10634 | 9 x 10 | 16.3 | 0.41 | admitted |
| sky130_fd_sc_hd__mux2_1/A1-X_fall_when_A0&S/tt | 1431 | 6.98 | 4818 | 9 x 10 | 20.2 | 0.11 | admitted |
| sky130_fd_sc_hd__mux2_1/S-X_rise_when_!A0&A1/tt | 4243 | 0.82 | 10635 | 9 x 10 | 17.9 | 0.34 | admitted |
| sky130_fd_sc_hd__mux2_1/S-X_fall_when_!A0&A1/tt | 1431 | 6.97 | 4817 | 9 x 10 | 21.0 | 0.14 | admitted |
| sky130_fd_sc_hd__mux2_1/S-X_rise_when_A0&!A1/tt | 4243 | 0.85 | 10643 | 7 x 7 | 15.5 | 0.26 | admitted |
| sky130_fd_sc_hd__mux2_1/S-X_fall_when_A0&!A1/tt | 1431 | 6.89 | 4849 | 7 x 7 | 26.4 | 0.22 | left out: kit_median_err_pct 26.4 is over the limit of 25 |
| sky130_fd_sc_hd__xor2_1/A-X_rise_when_!B/tt | 8459 | 1.13 | 21874 | 9 x 11 | 9.7 | 0.36 | admitted |
| sky130_fd_sc_hd__xor2_1/A-X_fall_when_!B/tt | 1431 | 3.73 | 4797 | 9 x 11 | 15.5 | 0.24 | admitted |
| sky130_fd_sc_hd__xor2_1/A-X_rise_when_B/tt | 8459 | 1.83 | 21829 | 10 x 13 | 9.2 | 0.03 | admitted |
| sky130_fd_sc_hd__xor2_1/A-X_fall_when_B/tt | 2846 | 1.90 | 7739 | 10 x 13 | 8.7 | 0.19 | admitted |
| sky130_fd_sc_hd__xor2_1/B-X_rise_when_!A/tt | 8459 | 1.79 | 21644 | 9 x 9 | 14.4 | 0.04 | admitted |
| sky130_fd_sc_hd__xor2_1/B-X_fall_when_!A/tt | 1431 | 3.74 | 4824 | 9 x 9 | 13.3 | 0.08 | admitted |
| sky130_fd_sc_hd__xor2_1/B-X_rise_when_A/tt | 8459 | 1.13 | 21834 | 11 x 13 | 8.9 | 0.06 | admitted |
| sky130_fd_sc_hd__xor2_1/B-X_fall_when_A/tt | 2846 | 1.90 | 7739 | 11 x 13 | 9.1 | 0.35 | admitted |
| sky130_fd_sc_hd__nand2_1/A-Y_rise_when_B/tt | 4243 | 0.83 | 10621 | 13 x 17 | 10.2 | 0.35 | admitted |
| sky130_fd_sc_hd__nand2_1/A-Y_fall_when_B/tt | 2846 | 0.95 | 7719 | 13 x 17 | 5.1 | 0.33 | admitted |
| sky130_fd_sc_hd__nand2_1/B-Y_rise_when_A/tt | 4243 | 1.50 | 10620 | 13 x 16 | 9.6 | 0.31 | admitted |
| sky130_fd_sc_hd__nand2_1/B-Y_fall_when_A/tt | 2846 | 0.97 | 7719 | 13 x 16 | 5.4 | 0.18 | admitted |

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

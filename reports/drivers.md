# Drivers and wires

Written by `mextalk report --corner tt` from `signoff run signoff/mextalk.toml` (signoff 1.6c, verdict PASS) of commit c44ee3f, made by the CI run of c44ee3f on a clean clone (`.ci/run`, empty HOME, `taskset -c 0,1`); regenerate it after a sign-off run, never edit it. The tables below are the built records `build/drivers/tt.json` and `build/wires/met2.json` of the same run.

## Sign-off's verdict on our rows

| row | figure | status |
| --- | --- | --- |
| wires_linearity | 0.373134 (at most 2) at tt | pass |
| wires_ratio_c | 0.794034 (at least 0.7, at most 1.43) at tt | pass |
| wires_ratio_cm | 1.0876 (at least 0.7, at most 1.43) at tt | pass |
| wires_ratio_r | 1.00053 (at least 0.7, at most 1.43) at tt | pass |
| drivers_kit_median | 12.2886 (at most 25) at tt | pass |
| drivers_unseen | 0.417884 (at most 1) at tt | pass |
| drivers_rejected | 0 (at most 0) at tt | pass |
| wires_ratio_total_c | 0.989898 (at least 0.7, at most 1.43) at tt | pass |
| wires_field_ratio_c | 0.753916 (at least 0.7, at most 1.43) at tt; 2 values from 0.75392 to 0.94948 | pass |
| wires_field_ratio_cm | 1.35193 (at least 0.7, at most 1.43) at tt; 2 values from 1.243 to 1.3519 | pass |

## Linear drivers

One driver per cell, arc and output edge at tt. Rs is the holding resistance at the rail the edge ends on, under the ceiling the slope of slew against load sets; the column beside it is the Rs that the slope of delay would give a plain RC, for comparison. Kit median is the median error of the driver's delay against the kit's own tables at the kit's index points; unseen is the worst error at points off the fit grid, over max(5 % of ngspice, 2 ps); shape is the worst gap of the driver's output from ngspice's over 5 % to 95 % of the edge at those points, in % of VDD. Every driver's source is a raised cosine.

| driver | Rs (ohm) | Cs (fF) | Rs from delay (ohm) | fit grid | kit median % | unseen / bound | shape % of VDD | status |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__inv_2/A-Y_rise/tt | 2121 | 1.06 | 5310 | 17 x 20 | 11.3 | 0.35 | 8.3 | admitted |
| sky130_fd_sc_hd__inv_2/A-Y_fall/tt | 715 | 1.21 | 2317 | 17 x 20 | 6.5 | 0.33 | 6.3 | admitted |
| sky130_fd_sc_hd__buf_8/A-X_rise/tt | 530 | 5.59 | 1327 | 15 x 20 | 16.8 | 0.10 | 8.1 | admitted |
| sky130_fd_sc_hd__buf_8/A-X_fall/tt | 179 | 13.97 | 579 | 15 x 20 | 12.5 | 0.10 | 6.3 | admitted |
| sky130_fd_sc_hd__nand3_1/A-Y_rise_when_B&C/tt | 4243 | 1.29 | 10617 | 12 x 19 | 8.0 | 0.37 | 8.3 | admitted |
| sky130_fd_sc_hd__nand3_1/A-Y_fall_when_B&C/tt | 4261 | 1.41 | 10935 | 12 x 19 | 7.8 | 0.38 | 7.1 | admitted |
| sky130_fd_sc_hd__nand3_1/B-Y_rise_when_A&C/tt | 4243 | 1.84 | 10618 | 11 x 18 | 5.3 | 0.30 | 8.0 | admitted |
| sky130_fd_sc_hd__nand3_1/B-Y_fall_when_A&C/tt | 4261 | 1.57 | 10935 | 11 x 18 | 7.7 | 0.24 | 7.4 | admitted |
| sky130_fd_sc_hd__nand3_1/C-Y_rise_when_A&B/tt | 4243 | 2.53 | 10617 | 11 x 17 | 7.0 | 0.12 | 7.9 | admitted |
| sky130_fd_sc_hd__nand3_1/C-Y_fall_when_A&B/tt | 4261 | 1.41 | 10935 | 11 x 17 | 8.2 | 0.17 | 8.7 | admitted |
| sky130_fd_sc_hd__a21oi_1/A1-Y_rise_when_A2&!B1/tt | 8459 | 1.31 | 21817 | 11 x 20 | 7.4 | 0.06 | 10.0 | admitted |
| sky130_fd_sc_hd__a21oi_1/A1-Y_fall_when_A2&!B1/tt | 2846 | 1.91 | 7718 | 11 x 20 | 5.5 | 0.34 | 8.2 | admitted |
| sky130_fd_sc_hd__a21oi_1/A2-Y_rise_when_A1&!B1/tt | 8459 | 2.01 | 21817 | 10 x 19 | 5.3 | 0.03 | 7.0 | admitted |
| sky130_fd_sc_hd__a21oi_1/A2-Y_fall_when_A1&!B1/tt | 2846 | 2.12 | 7718 | 10 x 19 | 9.7 | 0.18 | 6.2 | admitted |
| sky130_fd_sc_hd__a21oi_1/B1-Y_rise_when_!A1&!A2/tt | 6347 | 1.16 | 15947 | 14 x 20 | 25.4 | 0.39 | 8.1 | left out: kit_median_err_pct 25.4 is over the limit of 25 |
| sky130_fd_sc_hd__a21oi_1/B1-Y_fall_when_!A1&!A2/tt | 1431 | 0.78 | 4633 | 14 x 20 | 11.5 | 0.33 | 6.3 | admitted |
| sky130_fd_sc_hd__a21oi_1/B1-Y_rise_when_!A1&A2/tt | 8459 | 1.21 | 21817 | 14 x 20 | 8.7 | 0.42 | 9.0 | admitted |
| sky130_fd_sc_hd__a21oi_1/B1-Y_fall_when_!A1&A2/tt | 1431 | 0.78 | 4633 | 14 x 20 | 11.3 | 0.33 | 6.3 | admitted |
| sky130_fd_sc_hd__a21oi_1/B1-Y_rise_when_A1&!A2/tt | 8459 | 1.95 | 21817 | 14 x 20 | 4.8 | 0.07 | 7.0 | admitted |
| sky130_fd_sc_hd__a21oi_1/B1-Y_fall_when_A1&!A2/tt | 1431 | 1.74 | 4633 | 14 x 20 | 10.3 | 0.33 | 8.9 | admitted |
| sky130_fd_sc_hd__mux2_1/A0-X_rise_when_!A1&!S/tt | 4243 | 0.81 | 10618 | 9 x 16 | 15.0 | 0.40 | 8.2 | admitted |
| sky130_fd_sc_hd__mux2_1/A0-X_fall_when_!A1&!S/tt | 1431 | 2.07 | 4633 | 9 x 16 | 24.7 | 0.17 | 5.1 | admitted |
| sky130_fd_sc_hd__mux2_1/A0-X_rise_when_A1&!S/tt | 4243 | 0.79 | 10617 | 9 x 16 | 15.4 | 0.41 | 8.2 | admitted |
| sky130_fd_sc_hd__mux2_1/A0-X_fall_when_A1&!S/tt | 1431 | 2.21 | 4633 | 9 x 16 | 18.1 | 0.11 | 5.5 | admitted |
| sky130_fd_sc_hd__mux2_1/A1-X_rise_when_!A0&S/tt | 4243 | 0.90 | 10617 | 9 x 16 | 16.3 | 0.40 | 8.2 | admitted |
| sky130_fd_sc_hd__mux2_1/A1-X_fall_when_!A0&S/tt | 1431 | 2.14 | 4634 | 9 x 16 | 26.0 | 0.17 | 5.1 | left out: kit_median_err_pct 26 is over the limit of 25 |
| sky130_fd_sc_hd__mux2_1/A1-X_rise_when_A0&S/tt | 4243 | 0.88 | 10617 | 9 x 16 | 16.3 | 0.41 | 8.2 | admitted |
| sky130_fd_sc_hd__mux2_1/A1-X_fall_when_A0&S/tt | 1431 | 2.24 | 4634 | 9 x 16 | 20.2 | 0.11 | 5.5 | admitted |
| sky130_fd_sc_hd__mux2_1/S-X_rise_when_!A0&A1/tt | 4243 | 0.89 | 10617 | 9 x 16 | 17.9 | 0.34 | 8.2 | admitted |
| sky130_fd_sc_hd__mux2_1/S-X_fall_when_!A0&A1/tt | 1431 | 2.15 | 4633 | 9 x 16 | 21.0 | 0.14 | 5.6 | admitted |
| sky130_fd_sc_hd__mux2_1/S-X_rise_when_A0&!A1/tt | 4243 | 0.85 | 10617 | 7 x 13 | 15.5 | 0.26 | 8.6 | admitted |
| sky130_fd_sc_hd__mux2_1/S-X_fall_when_A0&!A1/tt | 1431 | 2.18 | 4634 | 7 x 13 | 26.4 | 0.21 | 5.6 | left out: kit_median_err_pct 26.4 is over the limit of 25 |
| sky130_fd_sc_hd__xor2_1/A-X_rise_when_!B/tt | 8459 | 1.35 | 21817 | 9 x 17 | 9.7 | 0.36 | 11.4 | admitted |
| sky130_fd_sc_hd__xor2_1/A-X_fall_when_!B/tt | 1431 | 1.42 | 4629 | 9 x 17 | 15.5 | 0.24 | 6.9 | admitted |
| sky130_fd_sc_hd__xor2_1/A-X_rise_when_B/tt | 8459 | 2.13 | 21817 | 10 x 19 | 9.2 | 0.03 | 7.0 | admitted |
| sky130_fd_sc_hd__xor2_1/A-X_fall_when_B/tt | 2846 | 1.97 | 7718 | 10 x 19 | 8.7 | 0.19 | 6.2 | admitted |
| sky130_fd_sc_hd__xor2_1/B-X_rise_when_!A/tt | 8459 | 2.05 | 21817 | 9 x 15 | 14.4 | 0.05 | 7.3 | admitted |
| sky130_fd_sc_hd__xor2_1/B-X_fall_when_!A/tt | 1431 | 1.44 | 4630 | 9 x 15 | 13.3 | 0.08 | 5.4 | admitted |
| sky130_fd_sc_hd__xor2_1/B-X_rise_when_A/tt | 8459 | 1.38 | 21817 | 11 x 20 | 8.9 | 0.06 | 9.6 | admitted |
| sky130_fd_sc_hd__xor2_1/B-X_fall_when_A/tt | 2846 | 1.94 | 7718 | 11 x 20 | 9.1 | 0.35 | 8.3 | admitted |
| sky130_fd_sc_hd__nand2_1/A-Y_rise_when_B/tt | 4243 | 1.02 | 10617 | 13 x 20 | 10.2 | 0.35 | 8.3 | admitted |
| sky130_fd_sc_hd__nand2_1/A-Y_fall_when_B/tt | 2846 | 0.75 | 7719 | 13 x 20 | 5.1 | 0.36 | 6.6 | admitted |
| sky130_fd_sc_hd__nand2_1/B-Y_rise_when_A/tt | 4243 | 1.65 | 10617 | 13 x 20 | 9.6 | 0.31 | 8.0 | admitted |
| sky130_fd_sc_hd__nand2_1/B-Y_fall_when_A/tt | 2846 | 0.77 | 7719 | 13 x 20 | 5.4 | 0.19 | 6.7 | admitted |

## Wires

Per-um values of met2 at 0.14 um width and 0.14 um spacing from Magic, from the difference of the 100 um and 1000 um layouts, beside OpenRCX (r beside the sheet resistance over the width) and the field solve. The ratio is Magic's over the second source; linearity is the worst of the two lengths against the per-um value. The bus rows are the inner wire of five.

| layout | figure | Magic | OpenRCX or hand | field solve | ratio | linearity % | status |
| --- | --- | --- | --- | --- | --- | --- | --- |
| pair | r (ohm/um) | 0.8933 | 0.8929 (hand) | | 1.001 | 0.37 | admitted |
| pair | c (aF/um) | 41.39 | 52.12 | 39.30 | 0.794 | 0.26 | |
| pair | cm (aF/um) | 113.64 | 104.49 | 141.26 | 1.088 | 0.00 | |
| pair | c + 1 cm (aF/um) | 155.03 | 156.61 | 180.55 | 0.990 | | |
| bus | r (ohm/um) | 0.8933 | 0.8929 (hand) | | 1.001 | 0.37 | left out: Magic bus c:w1: X(L)/L lies 2.20 % from the per-um value, past 2 %; Magic bus c:w2: X(L)/L lies 2.20 % from the per-um value, past 2 %; Magic bus c:w3: X(L)/L lies 2.20 % from the per-um value, past 2 %; bus ground c of w1 lies 7.89 aF/um from the field solve, past 2; bus second-neighbour coupling of w2:w4 lies 10.48 aF/um from the field solve, past 2 |
| bus | c (aF/um) | 4.80 | 16.87 | 11.63 | 0.285 | 2.20 | |
| bus | cm (aF/um) | 113.64 | 104.49 | 122.56 | 1.088 | 0.00 | |
| bus | c + 2 cm (aF/um) | 232.08 | 225.85 | 256.75 | 1.028 | | |

### The five-wire matrix

The field solve is a 2-D finite-element solve of the cross-section (tensor grid of quadratic triangles, pair 193 x 99 grid lines, bus 385 x 99 grid lines, 40 um past the outer wires and 40 um high), with the layer heights of the kit's Magic technology file and the permittivities of the case file `tests/cases/wires/met2_stack.toml`. On the pair its victim's figures are c 0.949 of Magic's, c 0.754 of OpenRCX's, cm 1.243 of Magic's, cm 1.352 of OpenRCX's.

On the bus, Magic's inner ground c lies at most 7.89 aF/um from the field solve (w1), and its second-neighbour coupling at most 10.48 aF/um (w2-w4); the bar for each is 2 aF/um. A blank cell is a coupling that the source does not give; the checks read it as zero.

| entry | Magic | OpenRCX | field solve | Magic linearity % |
| --- | --- | --- | --- | --- |
| ground c of w0 | 41.39 | 52.12 | 32.49 | 0.26 |
| ground c of w1 | 4.80 | 16.87 | 12.70 | 2.20 |
| ground c of w2 | 4.80 | 16.87 | 11.63 | 2.20 |
| ground c of w3 | 4.80 | 16.87 | 12.70 | 2.20 |
| ground c of w4 | 41.39 | 52.12 | 32.49 | 0.26 |
| cm w0-w1 | 113.64 | 104.49 | 129.36 | 0.00 |
| cm w0-w2 |  |  | 10.48 |  |
| cm w0-w3 |  |  | 5.11 |  |
| cm w0-w4 |  |  | 5.52 |  |
| cm w1-w2 | 113.64 | 104.49 | 122.56 | 0.00 |
| cm w1-w3 |  |  | 7.48 |  |
| cm w1-w4 |  |  | 5.11 |  |
| cm w2-w3 | 113.64 | 104.49 | 122.56 | 0.00 |
| cm w2-w4 |  |  | 10.48 |  |
| cm w3-w4 | 113.64 | 104.49 | 129.36 | 0.00 |

# Push-out against N aggressors

Written by `mextalk report --corner tt` from `signoff run signoff/mextalk.toml` (signoff 1.6c, verdict FAIL) of commit 8d3ec33, made by the CI run of 8d3ec33 (clean clone, empty HOME, 2 cores; SIGNOFF FAIL on the two push-out rows; bench-speed run after it by hand, because make check stops at sign-off); regenerate it after a sign-off run, never edit it. The point tables are the push-out bench's record `build/signoff/mextalk/spec/pushout/tt/pushout.json` from that sign-off run.

## What is compared

We compare the victim's delay from the closed form, driven by the fitted drivers at their coupled effective capacitances, with N aggressors switching against the victim and with the same aggressors held at the level they start from (the quiet case), against ngspice runs of the kit's cells on 100-block met2 ladders. Each aggressor line is coupled to the victim alone, and every line ends in the inv_2 receiver (4.11 fF). The lines carry 0.8933 ohm/um, 41.39 aF/um to ground and 113.64 aF/um to each aggressor. The points cover N = 1, 2, 3, 4, lengths of 150, 700, 1500 um and input slews of 0.04, 0.2, 0.7 ns; each takes the victim cell's slowest arc and the aggressor cell's fastest.

Delays are in ps from the victim input's threshold crossing, and the push-out is the delay with the aggressors switching less the delay with them held. Each error is taken over its bound, the greater of 5 % of ngspice's figure and 2 ps; the limits are 1 for the delay and 1 for the push-out.

Beside our errors stand those of the estimate a timer makes without a crosstalk model, which we call Miller 2: the victim's delay by the same closed form with the aggressor lines removed and the victim's coupling capacitance doubled and grounded. Its push-out is that delay less the one with the coupling grounded once. It is held to the same bounds as ours.

## Sign-off's verdict on our rows

| row | figure | status |
| --- | --- | --- |
| pushout_delay | 1 of 1 runs gave no value: at tt, no line 'err_over_bound = number' was printed (only: rejected_cases); see build/signoff/mextalk/spec/pushout/tt/command.log | fail |
| pushout_difference | 1 of 1 runs gave no value: at tt, no line 'diff_err_over_bound = number' was printed (only: rejected_cases); see build/signoff/mextalk/spec/pushout/tt/command.log | fail |
| pushout_rejected | 0 (at most 0) at tt | pass |

## Parts

Each part is a victim's arc or an aggressors' arc. Its score is the worse of its delay and push-out errors over the points it takes part in, each over its bound and divided by its limit; a part that scores past 1 is left out. Sign-off's rows count only the points whose two parts are admitted and whose drivers the driver fit admitted. Parts that take part in no point are not listed: 53 of the drivers record's 80.

| part | status | worst score | points |
| --- | --- | --- | --- |
| sky130_fd_sc_hd__inv_2/A-Y_rise/tt | left out: worst delay error 2.29 of its bound (inv_2 rise / 2 buf_8 fall / 150 um / 0.04 ns) and push-out error 9.87 of its bound (mux2_1 fall / 1 inv_2 rise / 150 um / 0.04 ns) over 16 points, past the limits of 1 and 1 | 9.87 | 16 |
| sky130_fd_sc_hd__inv_2/A-Y_fall/tt | left out: worst delay error 7.62 of its bound (inv_2 fall / 3 a21oi_1 rise / 700 um / 0.04 ns) and push-out error 33.02 of its bound (inv_2 fall / 4 a21oi_1 rise / 700 um / 0.04 ns) over 16 points, past the limits of 1 and 1 | 33.02 | 16 |
| sky130_fd_sc_hd__buf_8/A-X_rise/tt | left out: worst delay error 6.03 of its bound (buf_8 rise / 2 mux2_1 fall / 1500 um / 0.2 ns) and push-out error 62.34 of its bound (buf_8 rise / 2 mux2_1 fall / 1500 um / 0.2 ns) over 16 points, past the limits of 1 and 1 | 62.34 | 16 |
| sky130_fd_sc_hd__buf_8/A-X_fall/tt | left out: worst delay error 3.08 of its bound (buf_8 fall / 4 mux2_1 rise / 1500 um / 0.2 ns) and push-out error 28.52 of its bound (buf_8 fall / 3 mux2_1 rise / 1500 um / 0.2 ns) over 16 points, past the limits of 1 and 1 | 28.52 | 16 |
| sky130_fd_sc_hd__nand3_1/A-Y_rise_when_B&C/tt | left out: worst delay error 2.23 of its bound (buf_8 fall / 4 nand3_1 rise / 700 um / 0.2 ns) and push-out error 17.90 of its bound (buf_8 fall / 4 nand3_1 rise / 700 um / 0.2 ns) over 8 points, past the limits of 1 and 1 | 17.90 | 8 |
| sky130_fd_sc_hd__nand3_1/A-Y_fall_when_B&C/tt | left out: worst delay error 2.00 of its bound (nand3_1 fall / 4 a21oi_1 rise / 1500 um / 0.7 ns) and push-out error 19.06 of its bound (nand3_1 fall / 1 a21oi_1 rise / 1500 um / 0.7 ns) over 4 points, past the limits of 1 and 1 | 19.06 | 4 |
| sky130_fd_sc_hd__nand3_1/B-Y_fall_when_A&C/tt | left out: worst delay error 3.25 of its bound (nand3_1 fall / 1 xor2_1 rise / 700 um / 0.2 ns) and push-out error 34.41 of its bound (nand3_1 fall / 1 xor2_1 rise / 700 um / 0.2 ns) over 4 points, past the limits of 1 and 1 | 34.41 | 4 |
| sky130_fd_sc_hd__nand3_1/C-Y_rise_when_A&B/tt | left out: worst delay error 1.65 of its bound (nand3_1 rise / 1 xor2_1 fall / 700 um / 0.2 ns) and push-out error 2.68 of its bound (nand3_1 rise / 1 xor2_1 fall / 700 um / 0.2 ns) over 8 points, past the limits of 1 and 1 | 2.68 | 8 |
| sky130_fd_sc_hd__nand3_1/C-Y_fall_when_A&B/tt | left out: worst delay error 3.89 of its bound (buf_8 rise / 4 nand3_1 fall / 700 um / 0.2 ns) and push-out error 29.04 of its bound (buf_8 rise / 4 nand3_1 fall / 700 um / 0.2 ns) over 8 points, past the limits of 1 and 1 | 29.04 | 8 |
| sky130_fd_sc_hd__a21oi_1/A1-Y_fall_when_A2&!B1/tt | left out: worst delay error 2.26 of its bound (a21oi_1 fall / 4 mux2_1 rise / 150 um / 0.2 ns) and push-out error 4.20 of its bound (a21oi_1 fall / 4 mux2_1 rise / 150 um / 0.2 ns) over 8 points, past the limits of 1 and 1 | 4.20 | 8 |
| sky130_fd_sc_hd__a21oi_1/A2-Y_rise_when_A1&!B1/tt | left out: worst delay error 2.24 of its bound (a21oi_1 rise / 2 mux2_1 fall / 150 um / 0.2 ns) and push-out error 4.01 of its bound (a21oi_1 rise / 1 mux2_1 fall / 150 um / 0.2 ns) over 4 points, past the limits of 1 and 1 | 4.01 | 4 |
| sky130_fd_sc_hd__a21oi_1/B1-Y_rise_when_!A1&!A2/tt | left out: worst delay error 7.62 of its bound (inv_2 fall / 3 a21oi_1 rise / 700 um / 0.04 ns) and push-out error 33.02 of its bound (inv_2 fall / 4 a21oi_1 rise / 700 um / 0.04 ns) over 8 points, past the limits of 1 and 1 | 33.02 | 8 |
| sky130_fd_sc_hd__a21oi_1/B1-Y_fall_when_!A1&!A2/tt | left out: worst delay error 1.57 of its bound (inv_2 rise / 2 a21oi_1 fall / 700 um / 0.04 ns) and push-out error 2.40 of its bound (nand3_1 rise / 1 a21oi_1 fall / 1500 um / 0.7 ns) over 8 points, past the limits of 1 and 1 | 2.40 | 8 |
| sky130_fd_sc_hd__a21oi_1/B1-Y_rise_when_A1&!A2/tt | left out: worst delay error 2.22 of its bound (a21oi_1 rise / 1 nand2_1 fall / 1500 um / 0.7 ns) and push-out error 3.88 of its bound (a21oi_1 rise / 1 nand2_1 fall / 1500 um / 0.7 ns) over 4 points, past the limits of 1 and 1 | 3.88 | 4 |
| sky130_fd_sc_hd__mux2_1/A1-X_fall_when_A0&S/tt | left out: worst delay error 1.18 of its bound (mux2_1 fall / 2 xor2_1 rise / 700 um / 0.7 ns) and push-out error 31.96 of its bound (mux2_1 fall / 2 xor2_1 rise / 700 um / 0.7 ns) over 4 points, past the limits of 1 and 1 | 31.96 | 4 |
| sky130_fd_sc_hd__mux2_1/S-X_rise_when_!A0&A1/tt | left out: worst delay error 3.08 of its bound (buf_8 fall / 4 mux2_1 rise / 1500 um / 0.2 ns) and push-out error 28.52 of its bound (buf_8 fall / 3 mux2_1 rise / 1500 um / 0.2 ns) over 8 points, past the limits of 1 and 1 | 28.52 | 8 |
| sky130_fd_sc_hd__mux2_1/S-X_rise_when_A0&!A1/tt | left out: worst delay error 1.99 of its bound (mux2_1 rise / 4 inv_2 fall / 150 um / 0.04 ns) and push-out error 6.76 of its bound (mux2_1 rise / 1 inv_2 fall / 150 um / 0.04 ns) over 8 points, past the limits of 1 and 1 | 6.76 | 8 |
| sky130_fd_sc_hd__mux2_1/S-X_fall_when_A0&!A1/tt | left out: worst delay error 6.03 of its bound (buf_8 rise / 2 mux2_1 fall / 1500 um / 0.2 ns) and push-out error 62.34 of its bound (buf_8 rise / 2 mux2_1 fall / 1500 um / 0.2 ns) over 12 points, past the limits of 1 and 1 | 62.34 | 12 |
| sky130_fd_sc_hd__xor2_1/A-X_rise_when_B/tt | left out: worst delay error 2.50 of its bound (xor2_1 rise / 4 buf_8 fall / 700 um / 0.7 ns) and push-out error 5.69 of its bound (xor2_1 rise / 4 buf_8 fall / 700 um / 0.7 ns) over 8 points, past the limits of 1 and 1 | 5.69 | 8 |
| sky130_fd_sc_hd__xor2_1/A-X_fall_when_B/tt | left out: worst delay error 1.85 of its bound (xor2_1 fall / 4 nand2_1 rise / 1500 um / 0.04 ns) and push-out error 2.94 of its bound (xor2_1 fall / 4 nand2_1 rise / 1500 um / 0.04 ns) over 4 points, past the limits of 1 and 1 | 2.94 | 4 |
| sky130_fd_sc_hd__xor2_1/B-X_rise_when_!A/tt | left out: worst delay error 3.25 of its bound (nand3_1 fall / 1 xor2_1 rise / 700 um / 0.2 ns) and push-out error 34.41 of its bound (nand3_1 fall / 1 xor2_1 rise / 700 um / 0.2 ns) over 8 points, past the limits of 1 and 1 | 34.41 | 8 |
| sky130_fd_sc_hd__xor2_1/B-X_fall_when_!A/tt | left out: worst delay error 1.65 of its bound (nand3_1 rise / 1 xor2_1 fall / 700 um / 0.2 ns) and push-out error 2.77 of its bound (mux2_1 rise / 1 xor2_1 fall / 700 um / 0.7 ns) over 8 points, past the limits of 1 and 1 | 2.77 | 8 |
| sky130_fd_sc_hd__xor2_1/B-X_fall_when_A/tt | left out: worst delay error 1.51 of its bound (xor2_1 fall / 1 buf_8 rise / 700 um / 0.7 ns) and push-out error 3.72 of its bound (xor2_1 fall / 1 buf_8 rise / 700 um / 0.7 ns) over 4 points, past the limits of 1 and 1 | 3.72 | 4 |
| sky130_fd_sc_hd__nand2_1/A-Y_rise_when_B/tt | left out: worst delay error 1.85 of its bound (xor2_1 fall / 4 nand2_1 rise / 1500 um / 0.04 ns) and push-out error 3.34 of its bound (a21oi_1 fall / 1 nand2_1 rise / 1500 um / 0.7 ns) over 8 points, past the limits of 1 and 1 | 3.34 | 8 |
| sky130_fd_sc_hd__nand2_1/A-Y_fall_when_B/tt | left out: worst delay error 2.31 of its bound (xor2_1 rise / 1 nand2_1 fall / 1500 um / 0.04 ns) and push-out error 4.68 of its bound (nand2_1 fall / 3 inv_2 rise / 150 um / 0.7 ns) over 12 points, past the limits of 1 and 1 | 4.68 | 12 |
| sky130_fd_sc_hd__nand2_1/B-Y_rise_when_A/tt | left out: worst delay error 1.52 of its bound (nand2_1 rise / 3 nand3_1 fall / 1500 um / 0.2 ns) and push-out error 4.62 of its bound (nand2_1 rise / 4 inv_2 fall / 150 um / 0.7 ns) over 8 points, past the limits of 1 and 1 | 4.62 | 8 |
| sky130_fd_sc_hd__nand2_1/B-Y_fall_when_A/tt | left out: worst delay error 2.22 of its bound (a21oi_1 rise / 1 nand2_1 fall / 1500 um / 0.7 ns) and push-out error 3.88 of its bound (a21oi_1 rise / 1 nand2_1 fall / 1500 um / 0.7 ns) over 4 points, past the limits of 1 and 1 | 3.88 | 4 |

## The worst points

Errors are over their bounds, ours first and the Miller-2 estimate's beside them. The points with the worst delay error, ten at most:

| point | model delay (ps) | ngspice delay (ps) | model push-out (ps) | ngspice push-out (ps) | delay error | Miller 2 | push-out error | Miller 2 | admitted |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| inv_2 fall / 3 a21oi_1 rise / 700 um / 0.04 ns | 403.8 | 292.4 | 30.0 | -96.6 | 7.62 | 42.03 | 26.21 | 105.71 | no |
| inv_2 fall / 2 a21oi_1 rise / 700 um / 0.04 ns | 270.0 | 199.6 | 18.0 | -58.9 | 7.05 | 43.22 | 26.12 | 113.76 | no |
| inv_2 fall / 4 a21oi_1 rise / 700 um / 0.04 ns | 571.5 | 423.2 | 66.2 | -101.7 | 7.01 | 35.89 | 33.02 | 128.54 | no |
| buf_8 rise / 2 mux2_1 fall / 1500 um / 0.2 ns | 516.4 | 396.7 | 186.4 | 45.3 | 6.03 | 29.69 | 62.34 | 156.89 | no |
| inv_2 fall / 1 a21oi_1 rise / 700 um / 0.04 ns | 164.1 | 130.6 | 13.4 | -19.1 | 5.12 | 34.34 | 16.28 | 78.48 | no |
| buf_8 rise / 4 mux2_1 fall / 1500 um / 0.2 ns | 1696.3 | 2278.6 | 1164.2 | 1685.3 | 5.11 | 4.33 | 6.18 | 10.51 | no |
| buf_8 rise / 3 mux2_1 fall / 1500 um / 0.2 ns | 899.8 | 1174.1 | 477.4 | 714.1 | 4.67 | 3.60 | 6.63 | 3.18 | no |
| buf_8 rise / 4 nand3_1 fall / 700 um / 0.2 ns | 413.7 | 346.3 | 126.6 | 51.6 | 3.89 | 26.94 | 29.04 | 110.26 | no |
| buf_8 rise / 1 mux2_1 fall / 1500 um / 0.2 ns | 310.6 | 260.9 | 58.8 | -1.6 | 3.81 | 24.86 | 30.19 | 100.98 | no |
| buf_8 rise / 3 nand3_1 fall / 700 um / 0.2 ns | 322.0 | 273.6 | 78.3 | 26.9 | 3.53 | 27.12 | 25.69 | 112.66 | no |

Those with the worst push-out error:

| point | model delay (ps) | ngspice delay (ps) | model push-out (ps) | ngspice push-out (ps) | delay error | Miller 2 | push-out error | Miller 2 | admitted |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| buf_8 rise / 2 mux2_1 fall / 1500 um / 0.2 ns | 516.4 | 396.7 | 186.4 | 45.3 | 6.03 | 29.69 | 62.34 | 156.89 | no |
| nand3_1 fall / 1 xor2_1 rise / 700 um / 0.2 ns | 925.8 | 796.2 | 47.7 | -66.3 | 3.25 | 19.48 | 34.41 | 205.67 | no |
| inv_2 fall / 4 a21oi_1 rise / 700 um / 0.04 ns | 571.5 | 423.2 | 66.2 | -101.7 | 7.01 | 35.89 | 33.02 | 128.54 | no |
| mux2_1 fall / 2 xor2_1 rise / 700 um / 0.7 ns | 1085.8 | 1025.4 | 44.9 | -19.0 | 1.18 | 12.70 | 31.96 | 276.10 | no |
| buf_8 rise / 1 mux2_1 fall / 1500 um / 0.2 ns | 310.6 | 260.9 | 58.8 | -1.6 | 3.81 | 24.86 | 30.19 | 100.98 | no |
| buf_8 rise / 4 nand3_1 fall / 700 um / 0.2 ns | 413.7 | 346.3 | 126.6 | 51.6 | 3.89 | 26.94 | 29.04 | 110.26 | no |
| buf_8 fall / 3 mux2_1 rise / 1500 um / 0.2 ns | 424.7 | 374.7 | 19.4 | -45.5 | 2.67 | 30.11 | 28.52 | 176.59 | no |
| inv_2 fall / 3 a21oi_1 rise / 700 um / 0.04 ns | 403.8 | 292.4 | 30.0 | -96.6 | 7.62 | 42.03 | 26.21 | 105.71 | no |
| inv_2 fall / 2 a21oi_1 rise / 700 um / 0.04 ns | 270.0 | 199.6 | 18.0 | -58.9 | 7.05 | 43.22 | 26.12 | 113.76 | no |
| buf_8 rise / 3 nand3_1 fall / 700 um / 0.2 ns | 322.0 | 273.6 | 78.3 | 26.9 | 3.53 | 27.12 | 25.69 | 112.66 | no |

## By aggressor count

The worst and, after the slash, the median error over the bound of every point with N aggressors, admitted or not.

| N | points | admitted | delay error | Miller 2 | push-out error | Miller 2 |
| --- | --- | --- | --- | --- | --- | --- |
| 1 | 28 | 0 | 5.12 / 1.38 | 34.34 / 4.26 | 34.41 / 3.60 | 205.67 / 10.39 |
| 2 | 28 | 0 | 7.05 / 1.25 | 43.22 / 3.21 | 62.34 / 2.71 | 276.10 / 8.32 |
| 3 | 28 | 0 | 7.62 / 1.50 | 42.03 / 3.61 | 28.52 / 2.85 | 176.59 / 7.49 |
| 4 | 28 | 0 | 7.01 / 1.84 | 35.89 / 3.31 | 33.02 / 3.11 | 128.54 / 7.67 |
| all | 112 | 0 | 7.62 / 1.44 | 43.22 / 3.60 | 62.34 / 3.01 | 276.10 / 8.17 |

## Histograms

The delay and push-out errors over their bounds of every point of each victim cell and edge, admitted or not, ours filled and the Miller-2 estimate's outlined, from the sign-off run made by the CI run of 8d3ec33 (clean clone, empty HOME, 2 cores; SIGNOFF FAIL on the two push-out rows; bench-speed run after it by hand, because make check stops at sign-off). The dashed line is the limit. The axes are logarithmic from 0.01 to 1000 times the limit, and a point outside is counted in the end bin.

![a21oi_1 fall](pushout_a21oi_1_fall.png)
![a21oi_1 rise](pushout_a21oi_1_rise.png)
![buf_8 fall](pushout_buf_8_fall.png)
![buf_8 rise](pushout_buf_8_rise.png)
![inv_2 fall](pushout_inv_2_fall.png)
![inv_2 rise](pushout_inv_2_rise.png)
![mux2_1 fall](pushout_mux2_1_fall.png)
![mux2_1 rise](pushout_mux2_1_rise.png)
![nand2_1 fall](pushout_nand2_1_fall.png)
![nand2_1 rise](pushout_nand2_1_rise.png)
![nand3_1 fall](pushout_nand3_1_fall.png)
![nand3_1 rise](pushout_nand3_1_rise.png)
![xor2_1 fall](pushout_xor2_1_fall.png)
![xor2_1 rise](pushout_xor2_1_rise.png)

## Rejected points

None.

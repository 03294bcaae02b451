# Push-out against N aggressors

Written by `mextalk report --corner tt` from `signoff run signoff/mextalk.toml` (signoff 1.6c, verdict PASS) of commit d7e4494, made by the CI run of d7e4494 on a clean clone, 2 cores; regenerate it after a sign-off run, never edit it. The point tables are the push-out bench's record `build/signoff/mextalk/spec/pushout/tt/pushout.json` from that sign-off run.

## What is compared

We compare the victim's delay from the closed form's lines, driven by current tables of the cells measured in ngspice and stepped in time, with N aggressors switching against the victim and with the same aggressors held at the level they start from (the quiet case), against ngspice runs of the kit's cells on 100-block met2 ladders. Each aggressor line is coupled to the victim alone, and every line ends in the inv_2 receiver (4.11 fF). The lines carry 0.8933 ohm/um, 41.39 aF/um to ground and 113.64 aF/um to each aggressor. The points cover N = 1, 2, 3, 4, lengths of 150, 700, 1500 um and input slews of 0.04, 0.2, 0.7 ns; each takes the victim cell's slowest arc and the aggressor cell's fastest.

Delays are in ps from the victim input's threshold crossing, and the push-out is the delay with the aggressors switching less the delay with them held. Each error is taken over its bound, the greater of 5 % of ngspice's figure and 2 ps; the limits are 1 for the delay and 1 for the push-out.

Beside our errors stand two others, held to the same bounds. The linear drivers are the thesis's closed form with the fitted Thevenin drivers, read at their effective capacitances in the coupled system; a dash marks a point their closed form could not take. Miller 2 is the estimate a timer makes without a crosstalk model: the victim's delay with our current table on its line alone, with the coupling capacitance doubled and grounded, and its push-out that delay less the one with the coupling grounded once.

## Sign-off's verdict on our rows

| row | figure | status |
| --- | --- | --- |
| pushout_delay | 0.329716 (at most 1) at tt | pass |
| pushout_difference | 0.732356 (at most 1) at tt | pass |
| pushout_rejected | 0 (at most 0) at tt | pass |

## Parts

Each part is a victim's arc or an aggressors' arc. Its score is the worse of its delay and push-out errors over the points it takes part in, each over its bound and divided by its limit; a part that scores past 1 is left out. Sign-off's rows count only the points whose two parts are admitted and whose drivers the driver fit admitted. Parts that take part in no point are not listed: 53 of the drivers record's 80.

| part | status | worst score | points |
| --- | --- | --- | --- |
| sky130_fd_sc_hd__inv_2/A-Y_rise/tt | left out: worst delay error 0.74 of its bound (nand2_1 fall / 1 inv_2 rise / 150 um / 0.7 ns) and push-out error 3.48 of its bound (mux2_1 fall / 1 inv_2 rise / 150 um / 0.04 ns) over 16 points, past the limits of 1 and 1 | 3.48 | 16 |
| sky130_fd_sc_hd__inv_2/A-Y_fall/tt | left out: worst delay error 0.33 of its bound (inv_2 fall / 1 a21oi_1 rise / 700 um / 0.04 ns) and push-out error 1.26 of its bound (inv_2 fall / 1 buf_8 rise / 150 um / 0.04 ns) over 16 points, past the limits of 1 and 1 | 1.26 | 16 |
| sky130_fd_sc_hd__buf_8/A-X_rise/tt | left out: worst delay error 0.80 of its bound (buf_8 rise / 2 mux2_1 fall / 1500 um / 0.2 ns) and push-out error 6.19 of its bound (buf_8 rise / 2 mux2_1 fall / 1500 um / 0.2 ns) over 16 points, past the limits of 1 and 1 | 6.19 | 16 |
| sky130_fd_sc_hd__buf_8/A-X_fall/tt | left out: worst delay error 0.28 of its bound (xor2_1 rise / 1 buf_8 fall / 700 um / 0.7 ns) and push-out error 1.01 of its bound (buf_8 fall / 4 nand3_1 rise / 700 um / 0.2 ns) over 16 points, past the limits of 1 and 1 | 1.01 | 16 |
| sky130_fd_sc_hd__nand3_1/A-Y_rise_when_B&C/tt | left out: worst delay error 0.21 of its bound (buf_8 fall / 1 nand3_1 rise / 700 um / 0.2 ns) and push-out error 1.01 of its bound (buf_8 fall / 4 nand3_1 rise / 700 um / 0.2 ns) over 8 points, past the limits of 1 and 1 | 1.01 | 8 |
| sky130_fd_sc_hd__nand3_1/A-Y_fall_when_B&C/tt | admitted | 0.80 | 4 |
| sky130_fd_sc_hd__nand3_1/B-Y_fall_when_A&C/tt | left out: worst delay error 0.33 of its bound (nand3_1 fall / 1 xor2_1 rise / 700 um / 0.2 ns) and push-out error 1.35 of its bound (nand3_1 fall / 1 xor2_1 rise / 700 um / 0.2 ns) over 4 points, past the limits of 1 and 1 | 1.35 | 4 |
| sky130_fd_sc_hd__nand3_1/C-Y_rise_when_A&B/tt | admitted | 0.17 | 8 |
| sky130_fd_sc_hd__nand3_1/C-Y_fall_when_A&B/tt | admitted | 0.36 | 8 |
| sky130_fd_sc_hd__a21oi_1/A1-Y_fall_when_A2&!B1/tt | admitted | 0.73 | 8 |
| sky130_fd_sc_hd__a21oi_1/A2-Y_rise_when_A1&!B1/tt | admitted | 0.35 | 4 |
| sky130_fd_sc_hd__a21oi_1/B1-Y_rise_when_!A1&!A2/tt | admitted | 0.80 | 8 |
| sky130_fd_sc_hd__a21oi_1/B1-Y_fall_when_!A1&!A2/tt | admitted | 0.11 | 8 |
| sky130_fd_sc_hd__a21oi_1/B1-Y_rise_when_A1&!A2/tt | admitted | 0.16 | 4 |
| sky130_fd_sc_hd__mux2_1/A1-X_fall_when_A0&S/tt | left out: worst delay error 0.22 of its bound (mux2_1 fall / 3 xor2_1 rise / 700 um / 0.7 ns) and push-out error 5.90 of its bound (mux2_1 fall / 2 xor2_1 rise / 700 um / 0.7 ns) over 4 points, past the limits of 1 and 1 | 5.90 | 4 |
| sky130_fd_sc_hd__mux2_1/S-X_rise_when_!A0&A1/tt | admitted | 0.73 | 8 |
| sky130_fd_sc_hd__mux2_1/S-X_rise_when_A0&!A1/tt | admitted | 0.20 | 8 |
| sky130_fd_sc_hd__mux2_1/S-X_fall_when_A0&!A1/tt | left out: worst delay error 0.80 of its bound (buf_8 rise / 2 mux2_1 fall / 1500 um / 0.2 ns) and push-out error 6.19 of its bound (buf_8 rise / 2 mux2_1 fall / 1500 um / 0.2 ns) over 12 points, past the limits of 1 and 1 | 6.19 | 12 |
| sky130_fd_sc_hd__xor2_1/A-X_rise_when_B/tt | admitted | 0.44 | 8 |
| sky130_fd_sc_hd__xor2_1/A-X_fall_when_B/tt | admitted | 0.07 | 4 |
| sky130_fd_sc_hd__xor2_1/B-X_rise_when_!A/tt | left out: worst delay error 0.33 of its bound (nand3_1 fall / 1 xor2_1 rise / 700 um / 0.2 ns) and push-out error 5.90 of its bound (mux2_1 fall / 2 xor2_1 rise / 700 um / 0.7 ns) over 8 points, past the limits of 1 and 1 | 5.90 | 8 |
| sky130_fd_sc_hd__xor2_1/B-X_fall_when_!A/tt | admitted | 0.17 | 8 |
| sky130_fd_sc_hd__xor2_1/B-X_fall_when_A/tt | admitted | 0.14 | 4 |
| sky130_fd_sc_hd__nand2_1/A-Y_rise_when_B/tt | admitted | 0.07 | 8 |
| sky130_fd_sc_hd__nand2_1/A-Y_fall_when_B/tt | left out: worst delay error 0.74 of its bound (nand2_1 fall / 1 inv_2 rise / 150 um / 0.7 ns) and push-out error 1.93 of its bound (nand2_1 fall / 1 inv_2 rise / 150 um / 0.7 ns) over 12 points, past the limits of 1 and 1 | 1.93 | 12 |
| sky130_fd_sc_hd__nand2_1/B-Y_rise_when_A/tt | admitted | 0.77 | 8 |
| sky130_fd_sc_hd__nand2_1/B-Y_fall_when_A/tt | admitted | 0.16 | 4 |

## The worst points

Errors are over their bounds, ours first and the linear drivers' and the Miller-2 estimate's beside them. The points with the worst delay error, ten at most:

| point | model delay (ps) | ngspice delay (ps) | model push-out (ps) | ngspice push-out (ps) | delay error | linear | Miller 2 | push-out error | linear | Miller 2 | admitted |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| buf_8 rise / 2 mux2_1 fall / 1500 um / 0.2 ns | 380.8 | 396.7 | 31.3 | 45.3 | 0.80 | 6.03 | 32.67 | 6.19 | 62.34 | 168.96 | no |
| nand2_1 fall / 1 inv_2 rise / 150 um / 0.7 ns | 520.5 | 501.8 | 151.7 | 138.4 | 0.74 | 0.62 | 0.37 | 1.93 | 1.63 | 3.10 | no |
| buf_8 rise / 3 mux2_1 fall / 1500 um / 0.2 ns | 1130.7 | 1174.1 | 673.9 | 714.1 | 0.74 | 4.67 | 5.08 | 1.13 | 6.63 | 2.04 | no |
| mux2_1 fall / 1 inv_2 rise / 150 um / 0.04 ns | 384.0 | 375.7 | 56.1 | 47.8 | 0.44 | 1.41 | 0.96 | 3.48 | 9.87 | 4.70 | no |
| a21oi_1 rise / 2 mux2_1 fall / 150 um / 0.2 ns | 1638.0 | 1667.1 | 873.9 | 883.9 | 0.35 | 2.24 | 4.06 | 0.23 | 3.91 | 8.30 | no |
| mux2_1 fall / 2 inv_2 rise / 150 um / 0.04 ns | 501.5 | 493.2 | 116.5 | 107.8 | 0.34 | 1.36 | 0.54 | 1.62 | 5.98 | 0.93 | no |
| nand3_1 fall / 1 xor2_1 rise / 700 um / 0.2 ns | 809.5 | 796.2 | -61.8 | -66.3 | 0.33 | 3.25 | 19.39 | 1.35 | 34.41 | 204.97 | no |
| a21oi_1 fall / 1 mux2_1 rise / 150 um / 0.2 ns | 254.0 | 249.9 | 31.2 | 29.8 | 0.33 | 1.07 | 6.21 | 0.73 | 3.49 | 30.92 | yes |
| inv_2 fall / 1 a21oi_1 rise / 700 um / 0.04 ns | 132.8 | 130.6 | -19.1 | -19.1 | 0.33 | 5.12 | 34.42 | 0.02 | 16.28 | 78.59 | no |
| a21oi_1 rise / 3 mux2_1 fall / 150 um / 0.2 ns | 2101.1 | 2132.9 | 1083.0 | 1095.6 | 0.30 | 0.93 | 2.70 | 0.23 | 1.60 | 5.85 | no |

Those with the worst push-out error:

| point | model delay (ps) | ngspice delay (ps) | model push-out (ps) | ngspice push-out (ps) | delay error | linear | Miller 2 | push-out error | linear | Miller 2 | admitted |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| buf_8 rise / 2 mux2_1 fall / 1500 um / 0.2 ns | 380.8 | 396.7 | 31.3 | 45.3 | 0.80 | 6.03 | 32.67 | 6.19 | 62.34 | 168.96 | no |
| mux2_1 fall / 2 xor2_1 rise / 700 um / 0.7 ns | 1034.7 | 1025.4 | -7.2 | -19.0 | 0.18 | 1.18 | 12.60 | 5.90 | 31.96 | 275.68 | no |
| mux2_1 fall / 1 inv_2 rise / 150 um / 0.04 ns | 384.0 | 375.7 | 56.1 | 47.8 | 0.44 | 1.41 | 0.96 | 3.48 | 9.87 | 4.70 | no |
| mux2_1 fall / 3 xor2_1 rise / 700 um / 0.7 ns | 1423.7 | 1408.6 | 120.7 | 103.1 | 0.22 | 1.00 | 11.28 | 3.42 | 14.42 | 134.88 | no |
| mux2_1 fall / 1 xor2_1 rise / 700 um / 0.7 ns | 779.4 | 776.4 | -12.7 | -18.5 | 0.08 | 0.79 | 9.34 | 2.90 | 14.52 | 142.69 | no |
| nand2_1 fall / 1 inv_2 rise / 150 um / 0.7 ns | 520.5 | 501.8 | 151.7 | 138.4 | 0.74 | 0.62 | 0.37 | 1.93 | 1.63 | 3.10 | no |
| mux2_1 fall / 2 inv_2 rise / 150 um / 0.04 ns | 501.5 | 493.2 | 116.5 | 107.8 | 0.34 | 1.36 | 0.54 | 1.62 | 5.98 | 0.93 | no |
| nand3_1 fall / 1 xor2_1 rise / 700 um / 0.2 ns | 809.5 | 796.2 | -61.8 | -66.3 | 0.33 | 3.25 | 19.39 | 1.35 | 34.41 | 204.97 | no |
| inv_2 fall / 1 buf_8 rise / 150 um / 0.04 ns | 96.0 | 96.8 | 32.1 | 34.7 | 0.17 | 0.87 | 0.60 | 1.26 | 2.98 | 3.36 | no |
| buf_8 rise / 3 mux2_1 fall / 1500 um / 0.2 ns | 1130.7 | 1174.1 | 673.9 | 714.1 | 0.74 | 4.67 | 5.08 | 1.13 | 6.63 | 2.04 | no |

## By aggressor count

The worst and, after the slash, the median error over the bound of every point with N aggressors, admitted or not.

| N | points | admitted | delay error | linear | Miller 2 | push-out error | linear | Miller 2 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | 28 | 8 | 0.74 / 0.16 | 5.12 / 1.38 | 34.42 / 4.25 | 3.48 / 0.15 | 34.41 / 3.60 | 204.97 / 10.43 |
| 2 | 28 | 8 | 0.80 / 0.13 | 7.05 / 1.25 | 43.28 / 3.28 | 6.19 / 0.11 | 62.34 / 2.71 | 275.68 / 8.29 |
| 3 | 28 | 8 | 0.74 / 0.11 | 7.62 / 1.50 | 42.08 / 3.70 | 3.42 / 0.10 | 28.52 / 2.85 | 185.75 / 7.53 |
| 4 | 28 | 8 | 0.26 / 0.09 | 7.01 / 1.84 | 35.94 / 3.22 | 1.01 / 0.10 | 33.02 / 3.11 | 128.73 / 7.74 |
| all | 112 | 32 | 0.80 / 0.12 | 7.62 / 1.44 | 43.28 / 3.63 | 6.19 / 0.11 | 62.34 / 3.01 | 275.68 / 8.22 |

## Histograms

The delay and push-out errors over their bounds of every point of each victim cell and edge, admitted or not, ours filled and the linear drivers' and the Miller-2 estimate's outlined, from the sign-off run made by the CI run of d7e4494 on a clean clone, 2 cores. The dashed line is the limit. The axes are logarithmic from 0.01 to 1000 times the limit, and a point outside is counted in the end bin.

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

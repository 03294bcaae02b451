# Push-out against N aggressors

Written by `mextalk report --corner tt` from `signoff run signoff/mextalk.toml` (signoff 1.6c, verdict PASS) of commit c44ee3f, made by the CI run of c44ee3f on a clean clone (`.ci/run`, empty HOME, `taskset -c 0,1`); regenerate it after a sign-off run, never edit it. The point tables are the push-out bench's record `build/signoff/mextalk/spec/pushout/tt/pushout.json` from that sign-off run.

## What is compared

We compare the victim's delay from the closed form's lines, driven by current tables of the cells measured in ngspice and stepped in time, with N aggressors switching against the victim and with the same aggressors held at the level they start from (the quiet case), against ngspice runs of the kit's cells on 100-block met2 ladders. Each aggressor line is coupled to the victim alone, and every line ends in the inv_2 receiver (4.11 fF). The lines carry 0.8933 ohm/um, 41.39 aF/um to ground and 113.64 aF/um to each aggressor. The points cover N = 1, 2, 3, 4, lengths of 150, 700, 1500 um and input slews of 0.04, 0.2, 0.7 ns. The list's combinations take the victim cell's slowest arc and the aggressor cell's fastest, and its part points name both arcs, so that every arc is the victim's at one point and the aggressors' at another.

Delays are in ps from the victim input's threshold crossing, and the push-out is the delay with the aggressors switching less the delay with them held. Each error is taken over its bound, the greater of 5 % of ngspice's figure and 2 ps; the limits are 1 for the delay and 1 for the push-out.

Beside our errors stand two others, held to the same bounds. The linear drivers are the thesis's closed form with the fitted Thevenin drivers, read at their effective capacitances in the coupled system; a dash marks a point their closed form could not take. Miller 2 is the estimate a timer makes without a crosstalk model: the victim's delay with our current table on its line alone, with the coupling capacitance doubled and grounded, and its push-out that delay less the one with the coupling grounded once.

## Sign-off's verdict on our rows

| row | figure | status |
| --- | --- | --- |
| pushout_delay | 0.420943 (at most 1) at tt | pass |
| pushout_difference | 0.985178 (at most 1) at tt | pass |
| pushout_rejected | 0 (at most 0) at tt | pass |

## Parts

Each part is a victim's arc or an aggressors' arc. Its score is the worse of its delay and push-out errors over the points it takes part in, each over its bound and divided by its limit; a part that scores past 1 is left out. Sign-off's rows count only the points whose two parts are admitted and whose drivers the driver fit admitted. Parts that take part in no point are not listed: 36 of the drivers record's 80.

| part | status | worst score | points |
| --- | --- | --- | --- |
| sky130_fd_sc_hd__inv_2/A-Y_rise/tt | left out: worst delay error 0.74 of its bound (nand2_1 fall / 1 inv_2 rise / 150 um / 0.7 ns) and push-out error 2.87 of its bound (mux2_1 fall / 1 inv_2 rise / 150 um / 0.04 ns) over 16 points, past the limits of 1 and 1 | 2.87 | 16 |
| sky130_fd_sc_hd__inv_2/A-Y_fall/tt | left out: worst delay error 0.33 of its bound (inv_2 fall / 1 a21oi_1 rise / 700 um / 0.04 ns) and push-out error 1.27 of its bound (inv_2 fall / 1 buf_8 rise / 150 um / 0.04 ns) over 19 points, past the limits of 1 and 1 | 1.27 | 19 |
| sky130_fd_sc_hd__buf_8/A-X_rise/tt | left out: worst delay error 0.64 of its bound (buf_8 rise / 3 mux2_1 fall / 1500 um / 0.2 ns) and push-out error 1.27 of its bound (inv_2 fall / 1 buf_8 rise / 150 um / 0.04 ns) over 16 points, past the limits of 1 and 1 | 1.27 | 16 |
| sky130_fd_sc_hd__buf_8/A-X_fall/tt | admitted | 0.99 | 16 |
| sky130_fd_sc_hd__nand3_1/A-Y_rise_when_B&C/tt | admitted | 0.99 | 9 |
| sky130_fd_sc_hd__nand3_1/A-Y_fall_when_B&C/tt | admitted | 0.80 | 5 |
| sky130_fd_sc_hd__nand3_1/B-Y_rise_when_A&C/tt | admitted | 0.41 | 2 |
| sky130_fd_sc_hd__nand3_1/B-Y_fall_when_A&C/tt | left out: worst delay error 0.33 of its bound (nand3_1 fall / 1 xor2_1 rise / 700 um / 0.2 ns) and push-out error 1.35 of its bound (nand3_1 fall / 1 xor2_1 rise / 700 um / 0.2 ns) over 5 points, past the limits of 1 and 1 | 1.35 | 5 |
| sky130_fd_sc_hd__nand3_1/C-Y_rise_when_A&B/tt | admitted | 0.62 | 9 |
| sky130_fd_sc_hd__nand3_1/C-Y_fall_when_A&B/tt | admitted | 0.67 | 9 |
| sky130_fd_sc_hd__a21oi_1/A1-Y_rise_when_A2&!B1/tt | admitted | 0.22 | 2 |
| sky130_fd_sc_hd__a21oi_1/A1-Y_fall_when_A2&!B1/tt | admitted | 0.73 | 9 |
| sky130_fd_sc_hd__a21oi_1/A2-Y_rise_when_A1&!B1/tt | admitted | 0.80 | 5 |
| sky130_fd_sc_hd__a21oi_1/A2-Y_fall_when_A1&!B1/tt | admitted | 0.84 | 2 |
| sky130_fd_sc_hd__a21oi_1/B1-Y_rise_when_!A1&!A2/tt | admitted | 0.80 | 9 |
| sky130_fd_sc_hd__a21oi_1/B1-Y_fall_when_!A1&!A2/tt | admitted | 0.82 | 9 |
| sky130_fd_sc_hd__a21oi_1/B1-Y_rise_when_!A1&A2/tt | admitted | 0.73 | 2 |
| sky130_fd_sc_hd__a21oi_1/B1-Y_fall_when_!A1&A2/tt | admitted | 0.84 | 2 |
| sky130_fd_sc_hd__a21oi_1/B1-Y_rise_when_A1&!A2/tt | admitted | 0.28 | 5 |
| sky130_fd_sc_hd__a21oi_1/B1-Y_fall_when_A1&!A2/tt | left out: worst delay error 0.44 of its bound (a21oi_1/B1-Y_fall_when_A1&!A2 / 1 mux2_1/A0-X_rise_when_A1&!S / 700 um / 0.2 ns) and push-out error 1.40 of its bound (a21oi_1/B1-Y_fall_when_A1&!A2 / 1 mux2_1/A0-X_rise_when_A1&!S / 700 um / 0.2 ns) over 2 points, past the limits of 1 and 1 | 1.40 | 2 |
| sky130_fd_sc_hd__mux2_1/A0-X_rise_when_!A1&!S/tt | admitted | 0.67 | 2 |
| sky130_fd_sc_hd__mux2_1/A0-X_fall_when_!A1&!S/tt | admitted | 0.79 | 2 |
| sky130_fd_sc_hd__mux2_1/A0-X_rise_when_A1&!S/tt | left out: worst delay error 0.44 of its bound (a21oi_1/B1-Y_fall_when_A1&!A2 / 1 mux2_1/A0-X_rise_when_A1&!S / 700 um / 0.2 ns) and push-out error 1.40 of its bound (a21oi_1/B1-Y_fall_when_A1&!A2 / 1 mux2_1/A0-X_rise_when_A1&!S / 700 um / 0.2 ns) over 2 points, past the limits of 1 and 1 | 1.40 | 2 |
| sky130_fd_sc_hd__mux2_1/A0-X_fall_when_A1&!S/tt | admitted | 0.28 | 2 |
| sky130_fd_sc_hd__mux2_1/A1-X_rise_when_!A0&S/tt | admitted | 0.84 | 2 |
| sky130_fd_sc_hd__mux2_1/A1-X_fall_when_!A0&S/tt | admitted | 0.73 | 2 |
| sky130_fd_sc_hd__mux2_1/A1-X_rise_when_A0&S/tt | admitted | 0.82 | 2 |
| sky130_fd_sc_hd__mux2_1/A1-X_fall_when_A0&S/tt | left out: worst delay error 0.19 of its bound (mux2_1 fall / 1 xor2_1 rise / 700 um / 0.7 ns) and push-out error 1.88 of its bound (mux2_1 fall / 2 xor2_1 rise / 700 um / 0.7 ns) over 5 points, past the limits of 1 and 1 | 1.88 | 5 |
| sky130_fd_sc_hd__mux2_1/S-X_rise_when_!A0&A1/tt | admitted | 0.73 | 9 |
| sky130_fd_sc_hd__mux2_1/S-X_fall_when_!A0&A1/tt | admitted | 0.80 | 2 |
| sky130_fd_sc_hd__mux2_1/S-X_rise_when_A0&!A1/tt | admitted | 0.84 | 9 |
| sky130_fd_sc_hd__mux2_1/S-X_fall_when_A0&!A1/tt | left out: worst delay error 0.64 of its bound (buf_8 rise / 3 mux2_1 fall / 1500 um / 0.2 ns) and push-out error 2.87 of its bound (mux2_1 fall / 1 inv_2 rise / 150 um / 0.04 ns) over 12 points, past the limits of 1 and 1 | 2.87 | 12 |
| sky130_fd_sc_hd__xor2_1/A-X_rise_when_!B/tt | admitted | 0.79 | 2 |
| sky130_fd_sc_hd__xor2_1/A-X_fall_when_!B/tt | admitted | 0.22 | 2 |
| sky130_fd_sc_hd__xor2_1/A-X_rise_when_B/tt | admitted | 0.44 | 9 |
| sky130_fd_sc_hd__xor2_1/A-X_fall_when_B/tt | admitted | 0.14 | 5 |
| sky130_fd_sc_hd__xor2_1/B-X_rise_when_!A/tt | left out: worst delay error 0.33 of its bound (nand3_1 fall / 1 xor2_1 rise / 700 um / 0.2 ns) and push-out error 1.88 of its bound (mux2_1 fall / 2 xor2_1 rise / 700 um / 0.7 ns) over 9 points, past the limits of 1 and 1 | 1.88 | 9 |
| sky130_fd_sc_hd__xor2_1/B-X_fall_when_!A/tt | admitted | 0.62 | 9 |
| sky130_fd_sc_hd__xor2_1/B-X_rise_when_A/tt | admitted | 0.22 | 2 |
| sky130_fd_sc_hd__xor2_1/B-X_fall_when_A/tt | admitted | 0.14 | 5 |
| sky130_fd_sc_hd__nand2_1/A-Y_rise_when_B/tt | admitted | 0.57 | 9 |
| sky130_fd_sc_hd__nand2_1/A-Y_fall_when_B/tt | left out: worst delay error 0.74 of its bound (nand2_1 fall / 1 inv_2 rise / 150 um / 0.7 ns) and push-out error 1.93 of its bound (nand2_1 fall / 1 inv_2 rise / 150 um / 0.7 ns) over 12 points, past the limits of 1 and 1 | 1.93 | 12 |
| sky130_fd_sc_hd__nand2_1/B-Y_rise_when_A/tt | admitted | 0.77 | 9 |
| sky130_fd_sc_hd__nand2_1/B-Y_fall_when_A/tt | admitted | 0.41 | 5 |

## The worst points

Errors are over their bounds, ours first and the linear drivers' and the Miller-2 estimate's beside them. The points with the worst delay error, ten at most:

| point | model delay (ps) | ngspice delay (ps) | model push-out (ps) | ngspice push-out (ps) | delay error | linear | Miller 2 | push-out error | linear | Miller 2 | admitted |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| nand2_1 fall / 1 inv_2 rise / 150 um / 0.7 ns | 520.5 | 501.8 | 151.7 | 138.4 | 0.74 | 0.62 | 0.37 | 1.93 | 1.63 | 3.10 | no |
| buf_8 rise / 3 mux2_1 fall / 1500 um / 0.2 ns | 1136.5 | 1174.2 | 680.0 | 714.1 | 0.64 | 4.67 | 5.08 | 0.95 | 6.63 | 2.04 | no |
| a21oi_1/B1-Y_fall_when_A1&!A2 / 1 mux2_1/A0-X_rise_when_A1&!S / 700 um / 0.2 ns | 366.3 | 358.4 | -16.8 | -19.6 | 0.44 | 3.95 | 20.68 | 1.40 | 33.94 | 142.65 | no |
| nand2_1/A-Y_rise_when_B / 1 nand3_1/A-Y_fall_when_B&C / 700 um / 0.2 ns | 1536.3 | 1569.3 | 782.5 | 805.3 | 0.42 | 0.01 | 0.21 | 0.57 | 0.09 | 5.16 | yes |
| nand3_1/C-Y_fall_when_A&B / 1 mux2_1/A0-X_rise_when_!A1&!S / 700 um / 0.2 ns | 1556.2 | 1525.1 | 693.4 | 671.0 | 0.41 | 0.04 | 0.45 | 0.67 | 0.38 | 1.73 | yes |
| a21oi_1 rise / 2 mux2_1 fall / 150 um / 0.2 ns | 1634.1 | 1667.1 | 870.1 | 883.9 | 0.40 | 2.24 | 4.06 | 0.31 | 3.91 | 8.30 | no |
| nand3_1 fall / 1 xor2_1 rise / 700 um / 0.2 ns | 809.5 | 796.2 | -61.8 | -66.3 | 0.33 | 3.26 | 19.39 | 1.35 | 34.41 | 204.96 | no |
| a21oi_1 rise / 3 mux2_1 fall / 150 um / 0.2 ns | 2097.6 | 2132.9 | 1079.5 | 1095.6 | 0.33 | 0.93 | 2.70 | 0.29 | 1.60 | 5.85 | no |
| a21oi_1 fall / 1 mux2_1 rise / 150 um / 0.2 ns | 254.0 | 249.9 | 31.2 | 29.8 | 0.33 | 1.07 | 6.21 | 0.73 | 3.49 | 30.92 | yes |
| inv_2 fall / 1 a21oi_1 rise / 700 um / 0.04 ns | 132.8 | 130.7 | -19.1 | -19.1 | 0.33 | 5.12 | 34.41 | 0.02 | 16.29 | 78.60 | no |

Those with the worst push-out error:

| point | model delay (ps) | ngspice delay (ps) | model push-out (ps) | ngspice push-out (ps) | delay error | linear | Miller 2 | push-out error | linear | Miller 2 | admitted |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| mux2_1 fall / 1 inv_2 rise / 150 um / 0.04 ns | 377.8 | 375.7 | 54.6 | 47.8 | 0.11 | 1.41 | 0.74 | 2.87 | 9.87 | 5.19 | no |
| nand2_1 fall / 1 inv_2 rise / 150 um / 0.7 ns | 520.5 | 501.8 | 151.7 | 138.4 | 0.74 | 0.62 | 0.37 | 1.93 | 1.63 | 3.10 | no |
| mux2_1 fall / 2 xor2_1 rise / 700 um / 0.7 ns | 1020.2 | 1025.4 | -15.2 | -19.0 | 0.10 | 1.18 | 12.42 | 1.88 | 31.95 | 275.20 | no |
| a21oi_1/B1-Y_fall_when_A1&!A2 / 1 mux2_1/A0-X_rise_when_A1&!S / 700 um / 0.2 ns | 366.3 | 358.4 | -16.8 | -19.6 | 0.44 | 3.95 | 20.68 | 1.40 | 33.94 | 142.65 | no |
| nand3_1 fall / 1 xor2_1 rise / 700 um / 0.2 ns | 809.5 | 796.2 | -61.8 | -66.3 | 0.33 | 3.26 | 19.39 | 1.35 | 34.41 | 204.96 | no |
| inv_2 fall / 1 buf_8 rise / 150 um / 0.04 ns | 96.0 | 96.9 | 32.1 | 34.7 | 0.17 | 0.87 | 0.60 | 1.27 | 2.98 | 3.37 | no |
| mux2_1 fall / 2 inv_2 rise / 150 um / 0.04 ns | 495.5 | 493.2 | 114.1 | 107.8 | 0.10 | 1.36 | 0.40 | 1.18 | 5.98 | 1.01 | no |
| mux2_1 fall / 3 xor2_1 rise / 700 um / 0.7 ns | 1404.8 | 1408.6 | 109.1 | 103.1 | 0.05 | 1.00 | 11.15 | 1.16 | 14.41 | 134.64 | no |
| buf_8 fall / 4 nand3_1 rise / 700 um / 0.2 ns | 272.7 | 274.0 | 18.5 | 16.6 | 0.10 | 2.23 | 18.94 | 0.99 | 17.88 | 77.22 | yes |
| buf_8 rise / 3 mux2_1 fall / 1500 um / 0.2 ns | 1136.5 | 1174.2 | 680.0 | 714.1 | 0.64 | 4.67 | 5.08 | 0.95 | 6.63 | 2.04 | no |

## Two stages

An arc is taken as two stages when its output stage follows one internal node alone in the arc's state, as the kit's netlist shows; the first stage's current table then charges that node, which drives the last stage's DC table I(V_int, V_out) through a Miller capacitance to the output. The answer above takes two stages for the two-stage arcs of mux2_1/fall (cell and output edge), those for which the probe list's run gave the lower worst error (doc/pushout.rst); every other arc keeps its one-stage table. On this run's points, the worst score (the worse of the delay and push-out errors over their bounds) in either form:

| cell and edge | points | one stage | two stages | answer |
| --- | --- | --- | --- | --- |
| mux2_1/fall | 25 | 6.20 | 2.87 | two stages |

The points with a two-stage arc where either form errs most, each error over its bound, with the internal node's greatest departure in the two-stage run: the victim's past its rails while it switches, and the held aggressors' from their level in the quiet case.

| point | taken as two stages | delay, one stage | delay, two | push-out, one stage | push-out, two | victim node (mV) | aggressor node (mV) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| buf_8 rise / 2 mux2_1 fall / 1500 um / 0.2 ns | mux2_1 | 0.80 | 0.00 | 6.20 | 0.93 | - | 5 |
| mux2_1 fall / 2 xor2_1 rise / 700 um / 0.7 ns | mux2_1 | 0.18 | 0.10 | 5.90 | 1.88 | 5 | - |
| mux2_1 fall / 1 inv_2 rise / 150 um / 0.04 ns | mux2_1 | 0.44 | 0.11 | 3.48 | 2.87 | 83 | - |
| mux2_1 fall / 3 xor2_1 rise / 700 um / 0.7 ns | mux2_1 | 0.21 | 0.05 | 3.41 | 1.16 | 5 | - |
| mux2_1 fall / 1 xor2_1 rise / 700 um / 0.7 ns | mux2_1 | 0.08 | 0.19 | 2.90 | 0.40 | 5 | - |
| mux2_1/A0-X_fall_when_!A1&!S / 1 xor2_1/A-X_rise_when_!B / 700 um / 0.2 ns | mux2_1 | 0.13 | 0.20 | 1.71 | 0.79 | 25 | - |
| mux2_1 fall / 2 inv_2 rise / 150 um / 0.04 ns | mux2_1 | 0.34 | 0.10 | 1.62 | 1.18 | 79 | - |
| mux2_1/A1-X_fall_when_!A0&S / 1 a21oi_1/B1-Y_rise_when_!A1&A2 / 700 um / 0.2 ns | mux2_1 | 0.12 | 0.20 | 1.51 | 0.73 | 25 | - |
| mux2_1/A0-X_fall_when_A1&!S / 1 a21oi_1/B1-Y_rise_when_A1&!A2 / 700 um / 0.2 ns | mux2_1 | 0.11 | 0.07 | 1.39 | 0.28 | 25 | - |
| buf_8 rise / 3 mux2_1 fall / 1500 um / 0.2 ns | mux2_1 | 0.74 | 0.64 | 1.13 | 0.95 | - | 4 |

## By aggressor count

The worst and, after the slash, the median error over the bound of every point with N aggressors, admitted or not.

| N | points | admitted | delay error | linear | Miller 2 | push-out error | linear | Miller 2 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | 57 | 29 | 0.74 / 0.14 | 5.12 / 1.55 | 34.41 / 4.42 | 2.87 / 0.14 | 34.41 / 3.91 | 204.96 / 10.53 |
| 2 | 28 | 11 | 0.40 / 0.12 | 7.05 / 1.25 | 43.27 / 3.28 | 1.88 / 0.12 | 62.32 / 2.71 | 275.20 / 8.29 |
| 3 | 28 | 11 | 0.64 / 0.11 | 7.62 / 1.50 | 42.08 / 3.70 | 1.16 / 0.10 | 28.57 / 2.85 | 186.59 / 7.53 |
| 4 | 28 | 11 | 0.28 / 0.08 | 7.01 / 1.84 | 35.94 / 3.22 | 0.99 / 0.10 | 33.02 / 3.11 | 128.76 / 7.74 |
| all | 141 | 62 | 0.74 / 0.11 | 7.62 / 1.51 | 43.27 / 4.00 | 2.87 / 0.11 | 62.32 / 3.23 | 275.20 / 8.65 |

## Histograms

The delay and push-out errors over their bounds of every point of each victim cell and edge, admitted or not, ours filled and the linear drivers' and the Miller-2 estimate's outlined, from the sign-off run made by the CI run of c44ee3f on a clean clone (`.ci/run`, empty HOME, `taskset -c 0,1`). The dashed line is the limit. The axes are logarithmic from 0.01 to 1000 times the limit, and a point outside is counted in the end bin.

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

# Glitch on a quiet victim

Written by `mextalk report --corner tt` from `signoff run signoff/mextalk.toml` (signoff 1.6c, verdict PASS) of commit a7e1f6d, made by the CI run of a7e1f6d (`.ci/run` on a clean clone, 2 cores, empty HOME, 840 s); regenerate it after a sign-off run, never edit it. The point tables are the glitch bench's record `build/signoff/mextalk/spec/glitch/tt/glitch.json` from that sign-off run.

## Sign-off's verdict on our rows

| row | figure | status |
| --- | --- | --- |
| glitch_peak | 23.0395 (at most 25) at tt | pass |
| glitch_rejected | 0 (at most 0) at tt | pass |

## What is compared

We compare the closed form with n going to infinity, driven by the fitted drivers with the aggressor's Ceff and the victim's holding chord, against ngspice runs of the kit's cells driving 100-block met2 ladders into the inv_2 receiver (4.11 fF). The points cover lengths of 150, 700, 1500 um and input slews of 0.04, 0.2, 0.7 ns. Errors are absolute, in mV of the receiver's peak; t_peak is taken from the aggressor input's threshold crossing. The limit is 25 mV. In ngspice the victim's driver end went 828 mV past its rail at most (buf_8 rise / a21oi_1 held high / 700 um / 0.04 ns).

## Parts

Each part is an aggressor's switching arc or a victim's holding state, with its worst error over the points it takes part in. Sign-off's glitch_peak row counts only the points whose two parts are admitted and whose drivers the driver fit admitted; each part left out stands as a `left-out:glitch:` row in signoff/pending.

| part | status | worst error (mV) | points |
| --- | --- | --- | --- |
| sky130_fd_sc_hd__inv_2/A-Y_rise/tt | admitted | 21.66 | 36 |
| sky130_fd_sc_hd__inv_2/A-Y_fall/tt | left out: worst glitch peak error 35.48 mV over 36 points, past the limit of 25 mV | 35.48 | 36 |
| sky130_fd_sc_hd__buf_8/A-X_rise/tt | admitted | 20.69 | 54 |
| sky130_fd_sc_hd__buf_8/A-X_fall/tt | admitted | 23.21 | 54 |
| sky130_fd_sc_hd__nand3_1/A-Y_rise_when_B&C/tt | admitted | 23.04 | 18 |
| sky130_fd_sc_hd__nand3_1/A-Y_fall_when_B&C/tt | left out: worst glitch peak error 36.44 mV over 6 points, past the limit of 25 mV | 36.44 | 6 |
| sky130_fd_sc_hd__nand3_1/B-Y_rise_when_A&C/tt | admitted |  | 0 |
| sky130_fd_sc_hd__nand3_1/B-Y_fall_when_A&C/tt | admitted |  | 0 |
| sky130_fd_sc_hd__nand3_1/C-Y_rise_when_A&B/tt | admitted |  | 0 |
| sky130_fd_sc_hd__nand3_1/C-Y_fall_when_A&B/tt | left out: worst glitch peak error 36.36 mV over 12 points, past the limit of 25 mV | 36.36 | 12 |
| sky130_fd_sc_hd__a21oi_1/A1-Y_rise_when_A2&!B1/tt | admitted |  | 0 |
| sky130_fd_sc_hd__a21oi_1/A1-Y_fall_when_A2&!B1/tt | admitted |  | 0 |
| sky130_fd_sc_hd__a21oi_1/A2-Y_rise_when_A1&!B1/tt | admitted |  | 0 |
| sky130_fd_sc_hd__a21oi_1/A2-Y_fall_when_A1&!B1/tt | admitted |  | 0 |
| sky130_fd_sc_hd__a21oi_1/B1-Y_rise_when_!A1&!A2/tt | admitted | 12.81 | 18 |
| sky130_fd_sc_hd__a21oi_1/B1-Y_fall_when_!A1&!A2/tt | left out: worst glitch peak error 32.32 mV over 18 points, past the limit of 25 mV | 32.32 | 18 |
| sky130_fd_sc_hd__a21oi_1/B1-Y_rise_when_!A1&A2/tt | admitted |  | 0 |
| sky130_fd_sc_hd__a21oi_1/B1-Y_fall_when_!A1&A2/tt | admitted |  | 0 |
| sky130_fd_sc_hd__a21oi_1/B1-Y_rise_when_A1&!A2/tt | admitted |  | 0 |
| sky130_fd_sc_hd__a21oi_1/B1-Y_fall_when_A1&!A2/tt | admitted |  | 0 |
| sky130_fd_sc_hd__mux2_1/A0-X_rise_when_!A1&!S/tt | admitted | 22.96 | 6 |
| sky130_fd_sc_hd__mux2_1/A0-X_fall_when_!A1&!S/tt | admitted | 12.18 | 2 |
| sky130_fd_sc_hd__mux2_1/A0-X_rise_when_A1&!S/tt | admitted |  | 0 |
| sky130_fd_sc_hd__mux2_1/A0-X_fall_when_A1&!S/tt | admitted |  | 0 |
| sky130_fd_sc_hd__mux2_1/A1-X_rise_when_!A0&S/tt | admitted |  | 0 |
| sky130_fd_sc_hd__mux2_1/A1-X_fall_when_!A0&S/tt | admitted | 17.76 | 4 |
| sky130_fd_sc_hd__mux2_1/A1-X_rise_when_A0&S/tt | admitted |  | 0 |
| sky130_fd_sc_hd__mux2_1/A1-X_fall_when_A0&S/tt | admitted |  | 0 |
| sky130_fd_sc_hd__mux2_1/S-X_rise_when_!A0&A1/tt | admitted | 22.97 | 12 |
| sky130_fd_sc_hd__mux2_1/S-X_fall_when_!A0&A1/tt | admitted |  | 0 |
| sky130_fd_sc_hd__mux2_1/S-X_rise_when_A0&!A1/tt | admitted |  | 0 |
| sky130_fd_sc_hd__mux2_1/S-X_fall_when_A0&!A1/tt | admitted | 15.39 | 12 |
| sky130_fd_sc_hd__xor2_1/A-X_rise_when_!B/tt | admitted |  | 0 |
| sky130_fd_sc_hd__xor2_1/A-X_fall_when_!B/tt | admitted |  | 0 |
| sky130_fd_sc_hd__xor2_1/A-X_rise_when_B/tt | admitted |  | 0 |
| sky130_fd_sc_hd__xor2_1/A-X_fall_when_B/tt | admitted | 9.60 | 8 |
| sky130_fd_sc_hd__xor2_1/B-X_rise_when_!A/tt | admitted | 11.00 | 32 |
| sky130_fd_sc_hd__xor2_1/B-X_fall_when_!A/tt | left out: worst glitch peak error 27.83 mV over 24 points, past the limit of 25 mV | 27.83 | 24 |
| sky130_fd_sc_hd__xor2_1/B-X_rise_when_A/tt | admitted | 8.69 | 4 |
| sky130_fd_sc_hd__xor2_1/B-X_fall_when_A/tt | admitted | 15.57 | 4 |
| sky130_fd_sc_hd__nand2_1/A-Y_rise_when_B/tt | left out: worst glitch peak error 25.75 mV over 18 points, past the limit of 25 mV | 25.75 | 18 |
| sky130_fd_sc_hd__nand2_1/A-Y_fall_when_B/tt | left out: worst glitch peak error 38.77 mV over 6 points, past the limit of 25 mV | 38.77 | 6 |
| sky130_fd_sc_hd__nand2_1/B-Y_rise_when_A/tt | admitted |  | 0 |
| sky130_fd_sc_hd__nand2_1/B-Y_fall_when_A/tt | left out: worst glitch peak error 38.57 mV over 12 points, past the limit of 25 mV | 38.57 | 12 |
| sky130_fd_sc_hd__inv_2/Y_low_when_A/tt | admitted | 21.66 | 54 |
| sky130_fd_sc_hd__inv_2/Y_high_when_!A/tt | left out: worst glitch peak error 35.48 mV over 54 points, past the limit of 25 mV | 35.48 | 54 |
| sky130_fd_sc_hd__buf_8/X_low_when_!A/tt | admitted | 20.42 | 36 |
| sky130_fd_sc_hd__buf_8/X_high_when_A/tt | admitted | 18.04 | 36 |
| sky130_fd_sc_hd__nand3_1/Y_low_when_A&B&C/tt | left out: worst glitch peak error 25.75 mV over 18 points, past the limit of 25 mV | 25.75 | 18 |
| sky130_fd_sc_hd__nand3_1/Y_high_when_!A&!B&!C/tt | admitted |  | 0 |
| sky130_fd_sc_hd__nand3_1/Y_high_when_!A&!B&C/tt | admitted |  | 0 |
| sky130_fd_sc_hd__nand3_1/Y_high_when_!A&B&!C/tt | admitted |  | 0 |
| sky130_fd_sc_hd__nand3_1/Y_high_when_!A&B&C/tt | left out: worst glitch peak error 38.77 mV over 18 points, past the limit of 25 mV | 38.77 | 18 |
| sky130_fd_sc_hd__nand3_1/Y_high_when_A&!B&!C/tt | admitted |  | 0 |
| sky130_fd_sc_hd__nand3_1/Y_high_when_A&!B&C/tt | admitted |  | 0 |
| sky130_fd_sc_hd__nand3_1/Y_high_when_A&B&!C/tt | admitted |  | 0 |
| sky130_fd_sc_hd__a21oi_1/Y_low_when_!A1&!A2&B1/tt | admitted |  | 0 |
| sky130_fd_sc_hd__a21oi_1/Y_low_when_!A1&A2&B1/tt | admitted |  | 0 |
| sky130_fd_sc_hd__a21oi_1/Y_low_when_A1&!A2&B1/tt | admitted |  | 0 |
| sky130_fd_sc_hd__a21oi_1/Y_low_when_A1&A2&!B1/tt | admitted | 23.04 | 36 |
| sky130_fd_sc_hd__a21oi_1/Y_low_when_A1&A2&B1/tt | admitted |  | 0 |
| sky130_fd_sc_hd__a21oi_1/Y_high_when_!A1&!A2&!B1/tt | admitted |  | 0 |
| sky130_fd_sc_hd__a21oi_1/Y_high_when_!A1&A2&!B1/tt | left out: worst glitch peak error 36.44 mV over 36 points, past the limit of 25 mV | 36.44 | 36 |
| sky130_fd_sc_hd__a21oi_1/Y_high_when_A1&!A2&!B1/tt | admitted |  | 0 |
| sky130_fd_sc_hd__mux2_1/X_low_when_!A0&!A1&!S/tt | admitted |  | 0 |
| sky130_fd_sc_hd__mux2_1/X_low_when_!A0&!A1&S/tt | admitted |  | 0 |
| sky130_fd_sc_hd__mux2_1/X_low_when_!A0&A1&!S/tt | admitted | 12.11 | 18 |
| sky130_fd_sc_hd__mux2_1/X_low_when_A0&!A1&S/tt | admitted |  | 0 |
| sky130_fd_sc_hd__mux2_1/X_high_when_!A0&A1&S/tt | admitted | 12.81 | 9 |
| sky130_fd_sc_hd__mux2_1/X_high_when_A0&!A1&!S/tt | left out: worst glitch peak error 32.32 mV over 9 points, past the limit of 25 mV | 32.32 | 9 |
| sky130_fd_sc_hd__mux2_1/X_high_when_A0&A1&!S/tt | admitted |  | 0 |
| sky130_fd_sc_hd__mux2_1/X_high_when_A0&A1&S/tt | admitted |  | 0 |
| sky130_fd_sc_hd__xor2_1/X_low_when_!A&!B/tt | admitted |  | 0 |
| sky130_fd_sc_hd__xor2_1/X_low_when_A&B/tt | admitted | 22.97 | 18 |
| sky130_fd_sc_hd__xor2_1/X_high_when_!A&B/tt | admitted |  | 0 |
| sky130_fd_sc_hd__xor2_1/X_high_when_A&!B/tt | admitted | 17.76 | 18 |
| sky130_fd_sc_hd__nand2_1/Y_low_when_A&B/tt | admitted | 11.00 | 18 |
| sky130_fd_sc_hd__nand2_1/Y_high_when_!A&!B/tt | admitted |  | 0 |
| sky130_fd_sc_hd__nand2_1/Y_high_when_!A&B/tt | left out: worst glitch peak error 27.83 mV over 18 points, past the limit of 25 mV | 27.83 | 18 |
| sky130_fd_sc_hd__nand2_1/Y_high_when_A&!B/tt | admitted |  | 0 |

## Error by cell pair, edge and length

Each row is the worst over its points, which differ in the victim's level and the input slew.

| aggressor | victim | aggressor edge | length (um) | worst error (mV) | worst t_peak error (ps) | points | all admitted |
| --- | --- | --- | --- | --- | --- | --- | --- |
| a21oi_1 | mux2_1 | fall | 150 | 26.85 | 62.8 | 6 | no |
| a21oi_1 | mux2_1 | fall | 700 | 32.32 | 157.9 | 6 | no |
| a21oi_1 | mux2_1 | fall | 1500 | 27.45 | 308.5 | 6 | no |
| a21oi_1 | mux2_1 | rise | 150 | 9.02 | 214.5 | 6 | no |
| a21oi_1 | mux2_1 | rise | 700 | 11.14 | 880.9 | 6 | no |
| a21oi_1 | mux2_1 | rise | 1500 | 12.81 | 1812.4 | 6 | no |
| buf_8 | a21oi_1 | fall | 150 | 13.60 | 6.9 | 6 | no |
| buf_8 | a21oi_1 | fall | 700 | 9.67 | 12.6 | 6 | no |
| buf_8 | a21oi_1 | fall | 1500 | 6.49 | 21.8 | 6 | no |
| buf_8 | a21oi_1 | rise | 150 | 20.69 | 6.6 | 6 | no |
| buf_8 | a21oi_1 | rise | 700 | 15.59 | 26.3 | 6 | no |
| buf_8 | a21oi_1 | rise | 1500 | 5.47 | 45.9 | 6 | no |
| buf_8 | buf_8 | fall | 150 | 8.29 | 8.7 | 6 | yes |
| buf_8 | buf_8 | fall | 700 | 4.16 | 13.7 | 6 | yes |
| buf_8 | buf_8 | fall | 1500 | 10.94 | 10.0 | 6 | yes |
| buf_8 | buf_8 | rise | 150 | 8.64 | 14.4 | 6 | yes |
| buf_8 | buf_8 | rise | 700 | 20.42 | 57.4 | 6 | yes |
| buf_8 | buf_8 | rise | 1500 | 11.18 | 91.8 | 6 | yes |
| buf_8 | inv_2 | fall | 150 | 23.21 | 4.9 | 6 | no |
| buf_8 | inv_2 | fall | 700 | 8.29 | 13.7 | 6 | no |
| buf_8 | inv_2 | fall | 1500 | 12.58 | 9.5 | 6 | no |
| buf_8 | inv_2 | rise | 150 | 15.99 | 8.6 | 6 | no |
| buf_8 | inv_2 | rise | 700 | 18.15 | 26.8 | 6 | no |
| buf_8 | inv_2 | rise | 1500 | 11.60 | 49.4 | 6 | no |
| inv_2 | buf_8 | fall | 150 | 4.64 | 73.2 | 6 | no |
| inv_2 | buf_8 | fall | 700 | 11.03 | 109.2 | 6 | no |
| inv_2 | buf_8 | fall | 1500 | 18.04 | 166.0 | 6 | no |
| inv_2 | buf_8 | rise | 150 | 8.69 | 81.2 | 6 | yes |
| inv_2 | buf_8 | rise | 700 | 13.94 | 324.0 | 6 | yes |
| inv_2 | buf_8 | rise | 1500 | 17.86 | 608.2 | 6 | yes |
| inv_2 | inv_2 | fall | 150 | 21.04 | 62.7 | 6 | no |
| inv_2 | inv_2 | fall | 700 | 35.48 | 71.4 | 6 | no |
| inv_2 | inv_2 | fall | 1500 | 19.92 | 137.8 | 6 | no |
| inv_2 | inv_2 | rise | 150 | 13.52 | 62.2 | 6 | no |
| inv_2 | inv_2 | rise | 700 | 18.62 | 261.3 | 6 | no |
| inv_2 | inv_2 | rise | 1500 | 21.66 | 521.7 | 6 | no |
| mux2_1 | xor2_1 | fall | 150 | 17.76 | 21.5 | 6 | no |
| mux2_1 | xor2_1 | fall | 700 | 16.06 | 80.6 | 6 | no |
| mux2_1 | xor2_1 | fall | 1500 | 12.18 | 207.0 | 6 | no |
| mux2_1 | xor2_1 | rise | 150 | 12.89 | 109.0 | 6 | yes |
| mux2_1 | xor2_1 | rise | 700 | 20.69 | 442.9 | 6 | yes |
| mux2_1 | xor2_1 | rise | 1500 | 22.97 | 929.2 | 6 | yes |
| nand2_1 | nand3_1 | fall | 150 | 15.44 | 52.8 | 6 | no |
| nand2_1 | nand3_1 | fall | 700 | 35.30 | 222.3 | 6 | no |
| nand2_1 | nand3_1 | fall | 1500 | 38.77 | 445.2 | 6 | no |
| nand2_1 | nand3_1 | rise | 150 | 12.69 | 116.3 | 6 | no |
| nand2_1 | nand3_1 | rise | 700 | 21.30 | 462.0 | 6 | no |
| nand2_1 | nand3_1 | rise | 1500 | 25.75 | 736.4 | 6 | no |
| nand3_1 | a21oi_1 | fall | 150 | 9.56 | 90.9 | 6 | no |
| nand3_1 | a21oi_1 | fall | 700 | 33.27 | 366.5 | 6 | no |
| nand3_1 | a21oi_1 | fall | 1500 | 36.44 | 751.4 | 6 | no |
| nand3_1 | a21oi_1 | rise | 150 | 14.44 | 111.0 | 6 | no |
| nand3_1 | a21oi_1 | rise | 700 | 20.90 | 444.7 | 6 | no |
| nand3_1 | a21oi_1 | rise | 1500 | 23.04 | 930.8 | 6 | no |
| xor2_1 | inv_2 | fall | 150 | 12.15 | 98.6 | 6 | no |
| xor2_1 | inv_2 | fall | 700 | 21.19 | 199.6 | 6 | no |
| xor2_1 | inv_2 | fall | 1500 | 27.23 | 392.6 | 6 | no |
| xor2_1 | inv_2 | rise | 150 | 6.67 | 362.2 | 6 | no |
| xor2_1 | inv_2 | rise | 700 | 7.60 | 1448.2 | 6 | no |
| xor2_1 | inv_2 | rise | 1500 | 7.35 | 3046.5 | 6 | no |
| xor2_1 | nand2_1 | fall | 150 | 15.57 | 49.1 | 6 | no |
| xor2_1 | nand2_1 | fall | 700 | 27.83 | 93.6 | 6 | no |
| xor2_1 | nand2_1 | fall | 1500 | 26.81 | 210.6 | 6 | no |
| xor2_1 | nand2_1 | rise | 150 | 8.69 | 269.0 | 6 | no |
| xor2_1 | nand2_1 | rise | 700 | 9.90 | 1104.4 | 6 | no |
| xor2_1 | nand2_1 | rise | 1500 | 11.00 | 2206.4 | 6 | no |

## The worst points

| point | model peak (mV) | ngspice peak (mV) | error (mV) | model driver end (mV) | ngspice driver end (mV) | model t_peak (ps) | ngspice t_peak (ps) | chord (ohm) | iterations | admitted |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| nand2_1 fall / nand3_1 held high / 1500 um / 0.04 ns | -541.4 | -580.1 | 38.77 | -479.8 | -520.6 | 1669.9 | 1391.3 | 5293 | 6 | no |
| nand2_1 fall / nand3_1 held high / 1500 um / 0.2 ns | -541.3 | -579.9 | 38.57 | -479.8 | -520.3 | 1721.1 | 1442.6 | 5293 | 6 | no |
| nand3_1 fall / a21oi_1 held high / 1500 um / 0.04 ns | -657.0 | -693.5 | 36.44 | -619.1 | -658.9 | 2365.5 | 2095.3 | 11118 | 6 | no |
| nand3_1 fall / a21oi_1 held high / 1500 um / 0.2 ns | -657.1 | -693.4 | 36.36 | -619.1 | -658.9 | 2411.8 | 2141.6 | 11119 | 6 | no |
| inv_2 fall / inv_2 held high / 700 um / 0.7 ns | -571.3 | -606.8 | 35.48 | -511.2 | -548.7 | 566.1 | 530.8 | 2696 | 5 | no |
| nand2_1 fall / nand3_1 held high / 700 um / 0.04 ns | -508.2 | -543.5 | 35.30 | -479.7 | -516.1 | 812.6 | 701.9 | 5294 | 6 | no |
| nand2_1 fall / nand3_1 held high / 1500 um / 0.7 ns | -541.1 | -576.0 | 34.88 | -479.6 | -516.7 | 1873.1 | 1601.6 | 5293 | 6 | no |
| nand3_1 fall / a21oi_1 held high / 1500 um / 0.7 ns | -656.9 | -691.7 | 34.82 | -619.0 | -657.2 | 2527.3 | 2259.6 | 11118 | 6 | no |
| nand2_1 fall / nand3_1 held high / 700 um / 0.2 ns | -508.2 | -542.5 | 34.30 | -479.7 | -515.2 | 863.5 | 753.7 | 5294 | 6 | no |
| nand3_1 fall / a21oi_1 held high / 700 um / 0.04 ns | -627.9 | -661.1 | 33.27 | -610.5 | -645.3 | 1159.3 | 1046.8 | 11065 | 6 | no |

## Rejected points

None.

## Histograms

The peak error of every point of each aggressor cell and edge, admitted or not, from the sign-off run made by the CI run of a7e1f6d (`.ci/run` on a clean clone, 2 cores, empty HOME, 840 s); the dashed line is the limit.

![a21oi_1 fall](glitch_a21oi_1_fall.png)
![a21oi_1 rise](glitch_a21oi_1_rise.png)
![buf_8 fall](glitch_buf_8_fall.png)
![buf_8 rise](glitch_buf_8_rise.png)
![inv_2 fall](glitch_inv_2_fall.png)
![inv_2 rise](glitch_inv_2_rise.png)
![mux2_1 fall](glitch_mux2_1_fall.png)
![mux2_1 rise](glitch_mux2_1_rise.png)
![nand2_1 fall](glitch_nand2_1_fall.png)
![nand2_1 rise](glitch_nand2_1_rise.png)
![nand3_1 fall](glitch_nand3_1_fall.png)
![nand3_1 rise](glitch_nand3_1_rise.png)
![xor2_1 fall](glitch_xor2_1_fall.png)
![xor2_1 rise](glitch_xor2_1_rise.png)

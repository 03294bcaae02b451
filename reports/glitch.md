# Glitch on a quiet victim

Written by `mextalk report --corner tt` from `signoff run signoff/mextalk.toml` (signoff 1.6c, verdict PASS) of commit 2ccfaab, made by the CI run of 2ccfaab on a clean clone, 2 cores; regenerate it after a sign-off run, never edit it. The point tables are the glitch bench's record `build/signoff/mextalk/spec/glitch/tt/glitch.json` from that sign-off run.

## Sign-off's verdict on our rows

| row | figure | status |
| --- | --- | --- |
| glitch_peak | 23.0215 (at most 25) at tt | pass |
| glitch_rejected | 0 (at most 0) at tt | pass |

## What is compared

We compare the closed form with n going to infinity, driven by the fitted drivers with the aggressor's Ceff and the victim's holding chord, against ngspice runs of the kit's cells driving 100-block met2 ladders into the inv_2 receiver (4.11 fF). The points cover lengths of 150, 700, 1500 um and input slews of 0.04, 0.2, 0.7 ns. Errors are absolute, in mV of the receiver's peak; t_peak is taken from the aggressor input's threshold crossing. The limit is 25 mV. In ngspice the victim's driver end went 828 mV past its rail at most (buf_8 rise / a21oi_1 held high / 700 um / 0.04 ns).

## Parts

Each part is an aggressor's switching arc or a victim's holding state, with its worst error over the points it takes part in. Sign-off's glitch_peak row counts only the points whose two parts are admitted and whose drivers the driver fit admitted; each part left out stands as a `left-out:glitch:` row in signoff/pending.

| part | status | worst error (mV) | points |
| --- | --- | --- | --- |
| sky130_fd_sc_hd__inv_2/A-Y_rise/tt | admitted | 21.67 | 36 |
| sky130_fd_sc_hd__inv_2/A-Y_fall/tt | left out: worst glitch peak error 35.21 mV over 36 points, past the limit of 25 mV | 35.21 | 36 |
| sky130_fd_sc_hd__buf_8/A-X_rise/tt | admitted | 20.42 | 54 |
| sky130_fd_sc_hd__buf_8/A-X_fall/tt | admitted | 21.29 | 54 |
| sky130_fd_sc_hd__nand3_1/A-Y_rise_when_B&C/tt | admitted | 23.02 | 18 |
| sky130_fd_sc_hd__nand3_1/A-Y_fall_when_B&C/tt | left out: worst glitch peak error 36.81 mV over 6 points, past the limit of 25 mV | 36.81 | 6 |
| sky130_fd_sc_hd__nand3_1/B-Y_rise_when_A&C/tt | admitted |  | 0 |
| sky130_fd_sc_hd__nand3_1/B-Y_fall_when_A&C/tt | admitted |  | 0 |
| sky130_fd_sc_hd__nand3_1/C-Y_rise_when_A&B/tt | admitted |  | 0 |
| sky130_fd_sc_hd__nand3_1/C-Y_fall_when_A&B/tt | left out: worst glitch peak error 36.73 mV over 12 points, past the limit of 25 mV | 36.73 | 12 |
| sky130_fd_sc_hd__a21oi_1/A1-Y_rise_when_A2&!B1/tt | admitted |  | 0 |
| sky130_fd_sc_hd__a21oi_1/A1-Y_fall_when_A2&!B1/tt | admitted |  | 0 |
| sky130_fd_sc_hd__a21oi_1/A2-Y_rise_when_A1&!B1/tt | admitted |  | 0 |
| sky130_fd_sc_hd__a21oi_1/A2-Y_fall_when_A1&!B1/tt | admitted |  | 0 |
| sky130_fd_sc_hd__a21oi_1/B1-Y_rise_when_!A1&!A2/tt | admitted | 12.79 | 18 |
| sky130_fd_sc_hd__a21oi_1/B1-Y_fall_when_!A1&!A2/tt | left out: worst glitch peak error 32.79 mV over 18 points, past the limit of 25 mV | 32.79 | 18 |
| sky130_fd_sc_hd__a21oi_1/B1-Y_rise_when_!A1&A2/tt | admitted |  | 0 |
| sky130_fd_sc_hd__a21oi_1/B1-Y_fall_when_!A1&A2/tt | admitted |  | 0 |
| sky130_fd_sc_hd__a21oi_1/B1-Y_rise_when_A1&!A2/tt | admitted |  | 0 |
| sky130_fd_sc_hd__a21oi_1/B1-Y_fall_when_A1&!A2/tt | admitted |  | 0 |
| sky130_fd_sc_hd__mux2_1/A0-X_rise_when_!A1&!S/tt | admitted | 22.96 | 6 |
| sky130_fd_sc_hd__mux2_1/A0-X_fall_when_!A1&!S/tt | admitted |  | 0 |
| sky130_fd_sc_hd__mux2_1/A0-X_rise_when_A1&!S/tt | admitted |  | 0 |
| sky130_fd_sc_hd__mux2_1/A0-X_fall_when_A1&!S/tt | admitted |  | 0 |
| sky130_fd_sc_hd__mux2_1/A1-X_rise_when_!A0&S/tt | admitted |  | 0 |
| sky130_fd_sc_hd__mux2_1/A1-X_fall_when_!A0&S/tt | admitted | 16.71 | 6 |
| sky130_fd_sc_hd__mux2_1/A1-X_rise_when_A0&S/tt | admitted |  | 0 |
| sky130_fd_sc_hd__mux2_1/A1-X_fall_when_A0&S/tt | admitted |  | 0 |
| sky130_fd_sc_hd__mux2_1/S-X_rise_when_!A0&A1/tt | admitted | 22.96 | 12 |
| sky130_fd_sc_hd__mux2_1/S-X_fall_when_!A0&A1/tt | admitted |  | 0 |
| sky130_fd_sc_hd__mux2_1/S-X_rise_when_A0&!A1/tt | admitted |  | 0 |
| sky130_fd_sc_hd__mux2_1/S-X_fall_when_A0&!A1/tt | admitted | 16.14 | 12 |
| sky130_fd_sc_hd__xor2_1/A-X_rise_when_!B/tt | admitted |  | 0 |
| sky130_fd_sc_hd__xor2_1/A-X_fall_when_!B/tt | admitted |  | 0 |
| sky130_fd_sc_hd__xor2_1/A-X_rise_when_B/tt | admitted |  | 0 |
| sky130_fd_sc_hd__xor2_1/A-X_fall_when_B/tt | admitted | 10.52 | 8 |
| sky130_fd_sc_hd__xor2_1/B-X_rise_when_!A/tt | admitted | 10.98 | 32 |
| sky130_fd_sc_hd__xor2_1/B-X_fall_when_!A/tt | left out: worst glitch peak error 28.52 mV over 24 points, past the limit of 25 mV | 28.52 | 24 |
| sky130_fd_sc_hd__xor2_1/B-X_rise_when_A/tt | admitted | 8.60 | 4 |
| sky130_fd_sc_hd__xor2_1/B-X_fall_when_A/tt | admitted | 16.55 | 4 |
| sky130_fd_sc_hd__nand2_1/A-Y_rise_when_B/tt | left out: worst glitch peak error 25.74 mV over 18 points, past the limit of 25 mV | 25.74 | 18 |
| sky130_fd_sc_hd__nand2_1/A-Y_fall_when_B/tt | left out: worst glitch peak error 38.92 mV over 6 points, past the limit of 25 mV | 38.92 | 6 |
| sky130_fd_sc_hd__nand2_1/B-Y_rise_when_A/tt | admitted |  | 0 |
| sky130_fd_sc_hd__nand2_1/B-Y_fall_when_A/tt | left out: worst glitch peak error 38.72 mV over 12 points, past the limit of 25 mV | 38.72 | 12 |
| sky130_fd_sc_hd__inv_2/Y_low_when_A/tt | admitted | 21.67 | 54 |
| sky130_fd_sc_hd__inv_2/Y_high_when_!A/tt | left out: worst glitch peak error 35.21 mV over 54 points, past the limit of 25 mV | 35.21 | 54 |
| sky130_fd_sc_hd__buf_8/X_low_when_!A/tt | admitted | 20.42 | 36 |
| sky130_fd_sc_hd__buf_8/X_high_when_A/tt | admitted | 18.03 | 36 |
| sky130_fd_sc_hd__nand3_1/Y_low_when_A&B&C/tt | left out: worst glitch peak error 25.74 mV over 18 points, past the limit of 25 mV | 25.74 | 18 |
| sky130_fd_sc_hd__nand3_1/Y_high_when_!A&!B&!C/tt | admitted |  | 0 |
| sky130_fd_sc_hd__nand3_1/Y_high_when_!A&!B&C/tt | admitted |  | 0 |
| sky130_fd_sc_hd__nand3_1/Y_high_when_!A&B&!C/tt | admitted |  | 0 |
| sky130_fd_sc_hd__nand3_1/Y_high_when_!A&B&C/tt | left out: worst glitch peak error 38.92 mV over 18 points, past the limit of 25 mV | 38.92 | 18 |
| sky130_fd_sc_hd__nand3_1/Y_high_when_A&!B&!C/tt | admitted |  | 0 |
| sky130_fd_sc_hd__nand3_1/Y_high_when_A&!B&C/tt | admitted |  | 0 |
| sky130_fd_sc_hd__nand3_1/Y_high_when_A&B&!C/tt | admitted |  | 0 |
| sky130_fd_sc_hd__a21oi_1/Y_low_when_!A1&!A2&B1/tt | admitted |  | 0 |
| sky130_fd_sc_hd__a21oi_1/Y_low_when_!A1&A2&B1/tt | admitted |  | 0 |
| sky130_fd_sc_hd__a21oi_1/Y_low_when_A1&!A2&B1/tt | admitted |  | 0 |
| sky130_fd_sc_hd__a21oi_1/Y_low_when_A1&A2&!B1/tt | admitted | 23.02 | 36 |
| sky130_fd_sc_hd__a21oi_1/Y_low_when_A1&A2&B1/tt | admitted |  | 0 |
| sky130_fd_sc_hd__a21oi_1/Y_high_when_!A1&!A2&!B1/tt | admitted |  | 0 |
| sky130_fd_sc_hd__a21oi_1/Y_high_when_!A1&A2&!B1/tt | left out: worst glitch peak error 36.81 mV over 36 points, past the limit of 25 mV | 36.81 | 36 |
| sky130_fd_sc_hd__a21oi_1/Y_high_when_A1&!A2&!B1/tt | admitted |  | 0 |
| sky130_fd_sc_hd__mux2_1/X_low_when_!A0&!A1&!S/tt | admitted |  | 0 |
| sky130_fd_sc_hd__mux2_1/X_low_when_!A0&!A1&S/tt | admitted |  | 0 |
| sky130_fd_sc_hd__mux2_1/X_low_when_!A0&A1&!S/tt | admitted | 12.08 | 18 |
| sky130_fd_sc_hd__mux2_1/X_low_when_A0&!A1&S/tt | admitted |  | 0 |
| sky130_fd_sc_hd__mux2_1/X_high_when_!A0&A1&S/tt | admitted | 12.79 | 9 |
| sky130_fd_sc_hd__mux2_1/X_high_when_A0&!A1&!S/tt | left out: worst glitch peak error 32.79 mV over 9 points, past the limit of 25 mV | 32.79 | 9 |
| sky130_fd_sc_hd__mux2_1/X_high_when_A0&A1&!S/tt | admitted |  | 0 |
| sky130_fd_sc_hd__mux2_1/X_high_when_A0&A1&S/tt | admitted |  | 0 |
| sky130_fd_sc_hd__xor2_1/X_low_when_!A&!B/tt | admitted |  | 0 |
| sky130_fd_sc_hd__xor2_1/X_low_when_A&B/tt | admitted | 22.96 | 18 |
| sky130_fd_sc_hd__xor2_1/X_high_when_!A&B/tt | admitted |  | 0 |
| sky130_fd_sc_hd__xor2_1/X_high_when_A&!B/tt | admitted | 16.71 | 18 |
| sky130_fd_sc_hd__nand2_1/Y_low_when_A&B/tt | admitted | 10.98 | 18 |
| sky130_fd_sc_hd__nand2_1/Y_high_when_!A&!B/tt | admitted |  | 0 |
| sky130_fd_sc_hd__nand2_1/Y_high_when_!A&B/tt | left out: worst glitch peak error 28.52 mV over 18 points, past the limit of 25 mV | 28.52 | 18 |
| sky130_fd_sc_hd__nand2_1/Y_high_when_A&!B/tt | admitted |  | 0 |

## Error by cell pair, edge and length

Each row is the worst over its points, which differ in the victim's level and the input slew.

| aggressor | victim | aggressor edge | length (um) | worst error (mV) | worst t_peak error (ps) | points | all admitted |
| --- | --- | --- | --- | --- | --- | --- | --- |
| a21oi_1 | mux2_1 | fall | 150 | 27.29 | 65.6 | 6 | no |
| a21oi_1 | mux2_1 | fall | 700 | 32.79 | 156.2 | 6 | no |
| a21oi_1 | mux2_1 | fall | 1500 | 27.73 | 307.2 | 6 | no |
| a21oi_1 | mux2_1 | rise | 150 | 9.02 | 211.1 | 6 | no |
| a21oi_1 | mux2_1 | rise | 700 | 11.13 | 877.9 | 6 | no |
| a21oi_1 | mux2_1 | rise | 1500 | 12.79 | 1809.9 | 6 | no |
| buf_8 | a21oi_1 | fall | 150 | 14.37 | 6.8 | 6 | no |
| buf_8 | a21oi_1 | fall | 700 | 9.84 | 12.6 | 6 | no |
| buf_8 | a21oi_1 | fall | 1500 | 6.57 | 21.7 | 6 | no |
| buf_8 | a21oi_1 | rise | 150 | 17.76 | 6.8 | 6 | no |
| buf_8 | a21oi_1 | rise | 700 | 14.80 | 26.5 | 6 | no |
| buf_8 | a21oi_1 | rise | 1500 | 5.58 | 46.2 | 6 | no |
| buf_8 | buf_8 | fall | 150 | 8.28 | 8.7 | 6 | yes |
| buf_8 | buf_8 | fall | 700 | 4.24 | 13.7 | 6 | yes |
| buf_8 | buf_8 | fall | 1500 | 10.96 | 10.0 | 6 | yes |
| buf_8 | buf_8 | rise | 150 | 8.62 | 14.4 | 6 | yes |
| buf_8 | buf_8 | rise | 700 | 20.42 | 57.4 | 6 | yes |
| buf_8 | buf_8 | rise | 1500 | 11.18 | 91.8 | 6 | yes |
| buf_8 | inv_2 | fall | 150 | 21.29 | 4.9 | 6 | no |
| buf_8 | inv_2 | fall | 700 | 8.21 | 13.7 | 6 | no |
| buf_8 | inv_2 | fall | 1500 | 12.56 | 9.6 | 6 | no |
| buf_8 | inv_2 | rise | 150 | 17.20 | 8.6 | 6 | no |
| buf_8 | inv_2 | rise | 700 | 18.23 | 26.8 | 6 | no |
| buf_8 | inv_2 | rise | 1500 | 11.76 | 49.4 | 6 | no |
| inv_2 | buf_8 | fall | 150 | 4.63 | 73.2 | 6 | no |
| inv_2 | buf_8 | fall | 700 | 11.01 | 109.2 | 6 | no |
| inv_2 | buf_8 | fall | 1500 | 18.03 | 165.9 | 6 | no |
| inv_2 | buf_8 | rise | 150 | 8.71 | 81.2 | 6 | yes |
| inv_2 | buf_8 | rise | 700 | 13.95 | 324.1 | 6 | yes |
| inv_2 | buf_8 | rise | 1500 | 17.86 | 608.3 | 6 | yes |
| inv_2 | inv_2 | fall | 150 | 19.04 | 62.7 | 6 | no |
| inv_2 | inv_2 | fall | 700 | 35.21 | 71.4 | 6 | no |
| inv_2 | inv_2 | fall | 1500 | 19.75 | 137.8 | 6 | no |
| inv_2 | inv_2 | rise | 150 | 13.56 | 62.3 | 6 | no |
| inv_2 | inv_2 | rise | 700 | 18.63 | 261.4 | 6 | no |
| inv_2 | inv_2 | rise | 1500 | 21.67 | 521.8 | 6 | no |
| mux2_1 | xor2_1 | fall | 150 | 16.71 | 22.5 | 6 | no |
| mux2_1 | xor2_1 | fall | 700 | 15.07 | 81.8 | 6 | no |
| mux2_1 | xor2_1 | fall | 1500 | 11.95 | 208.3 | 6 | no |
| mux2_1 | xor2_1 | rise | 150 | 12.90 | 109.0 | 6 | yes |
| mux2_1 | xor2_1 | rise | 700 | 20.69 | 442.9 | 6 | yes |
| mux2_1 | xor2_1 | rise | 1500 | 22.96 | 929.2 | 6 | yes |
| nand2_1 | nand3_1 | fall | 150 | 16.39 | 53.1 | 6 | no |
| nand2_1 | nand3_1 | fall | 700 | 35.62 | 222.5 | 6 | no |
| nand2_1 | nand3_1 | fall | 1500 | 38.92 | 445.5 | 6 | no |
| nand2_1 | nand3_1 | rise | 150 | 12.65 | 116.5 | 6 | no |
| nand2_1 | nand3_1 | rise | 700 | 21.27 | 462.1 | 6 | no |
| nand2_1 | nand3_1 | rise | 1500 | 25.74 | 736.4 | 6 | no |
| nand3_1 | a21oi_1 | fall | 150 | 11.12 | 90.8 | 6 | no |
| nand3_1 | a21oi_1 | fall | 700 | 34.03 | 366.4 | 6 | no |
| nand3_1 | a21oi_1 | fall | 1500 | 36.81 | 751.3 | 6 | no |
| nand3_1 | a21oi_1 | rise | 150 | 14.34 | 110.8 | 6 | no |
| nand3_1 | a21oi_1 | rise | 700 | 20.87 | 444.4 | 6 | no |
| nand3_1 | a21oi_1 | rise | 1500 | 23.02 | 930.5 | 6 | no |
| xor2_1 | inv_2 | fall | 150 | 12.03 | 98.6 | 6 | no |
| xor2_1 | inv_2 | fall | 700 | 21.07 | 199.7 | 6 | no |
| xor2_1 | inv_2 | fall | 1500 | 27.18 | 392.7 | 6 | no |
| xor2_1 | inv_2 | rise | 150 | 6.64 | 361.6 | 6 | no |
| xor2_1 | inv_2 | rise | 700 | 7.58 | 1447.9 | 6 | no |
| xor2_1 | inv_2 | rise | 1500 | 7.34 | 3046.1 | 6 | no |
| xor2_1 | nand2_1 | fall | 150 | 16.55 | 48.8 | 6 | no |
| xor2_1 | nand2_1 | fall | 700 | 28.52 | 93.6 | 6 | no |
| xor2_1 | nand2_1 | fall | 1500 | 27.12 | 210.6 | 6 | no |
| xor2_1 | nand2_1 | rise | 150 | 8.60 | 268.0 | 6 | no |
| xor2_1 | nand2_1 | rise | 700 | 9.88 | 1103.4 | 6 | no |
| xor2_1 | nand2_1 | rise | 1500 | 10.98 | 2205.5 | 6 | no |

## The worst points

| point | model peak (mV) | ngspice peak (mV) | error (mV) | model driver end (mV) | ngspice driver end (mV) | model t_peak (ps) | ngspice t_peak (ps) | chord (ohm) | iterations | admitted |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| nand2_1 fall / nand3_1 held high / 1500 um / 0.04 ns | -541.2 | -580.1 | 38.92 | -479.7 | -520.6 | 1670.5 | 1391.3 | 5293 | 6 | no |
| nand2_1 fall / nand3_1 held high / 1500 um / 0.2 ns | -541.2 | -579.9 | 38.72 | -479.6 | -520.3 | 1721.7 | 1442.6 | 5293 | 6 | no |
| nand3_1 fall / a21oi_1 held high / 1500 um / 0.04 ns | -656.6 | -693.5 | 36.81 | -618.8 | -658.9 | 2366.3 | 2095.3 | 11116 | 6 | no |
| nand3_1 fall / a21oi_1 held high / 1500 um / 0.2 ns | -656.7 | -693.4 | 36.73 | -618.8 | -658.9 | 2412.6 | 2141.6 | 11116 | 6 | no |
| nand2_1 fall / nand3_1 held high / 700 um / 0.04 ns | -507.9 | -543.5 | 35.62 | -479.4 | -516.1 | 813.2 | 701.9 | 5293 | 6 | no |
| inv_2 fall / inv_2 held high / 700 um / 0.7 ns | -571.6 | -606.8 | 35.21 | -511.5 | -548.7 | 566.0 | 530.8 | 2696 | 5 | no |
| nand3_1 fall / a21oi_1 held high / 1500 um / 0.7 ns | -656.5 | -691.7 | 35.19 | -618.6 | -657.2 | 2528.0 | 2259.5 | 11116 | 6 | no |
| nand2_1 fall / nand3_1 held high / 1500 um / 0.7 ns | -541.0 | -576.0 | 35.03 | -479.4 | -516.7 | 1873.6 | 1601.6 | 5292 | 6 | no |
| nand2_1 fall / nand3_1 held high / 700 um / 0.2 ns | -507.9 | -542.5 | 34.62 | -479.4 | -515.2 | 864.1 | 753.7 | 5293 | 6 | no |
| nand3_1 fall / a21oi_1 held high / 700 um / 0.04 ns | -627.1 | -661.1 | 34.03 | -609.7 | -645.3 | 1160.1 | 1046.8 | 11060 | 6 | no |

## Rejected points

None.

## Histograms

The peak error of every point of each aggressor cell and edge, admitted or not, from the sign-off run made by the CI run of 2ccfaab on a clean clone, 2 cores; the dashed line is the limit.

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

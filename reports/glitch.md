# Glitch on a quiet victim

Written by `mextalk report --corner tt` from `signoff run signoff/mextalk.toml` (signoff 1.6c, verdict PASS) of commit d7e4494, made by the CI run of d7e4494 on a clean clone, 2 cores; regenerate it after a sign-off run, never edit it. The point tables are the glitch bench's record `build/signoff/mextalk/spec/glitch/tt/glitch.json` from that sign-off run.

## Sign-off's verdict on our rows

| row | figure | status |
| --- | --- | --- |
| glitch_peak | 21.5257 (at most 25) at tt | pass |
| glitch_rejected | 0 (at most 0) at tt | pass |

## What is compared

Our answer is the closed form with n going to infinity, stepped in time with the aggressor on its arc's current table at the point's slew and the victim on its holding state's one-row held table. We compare it against ngspice runs of the kit's cells driving 20-block met2 ladders into the inv_2 receiver (4.11 fF). The thesis's linear form, with the fitted drivers, the aggressor's Ceff and the victim's holding chord, stands beside it in the `linear` columns and gates nothing. The points cover lengths of 150, 700, 1500 um and input slews of 0.04, 0.2, 0.7 ns. Errors are absolute, in mV of the receiver's peak; t_peak is taken from the aggressor input's threshold crossing. The limit is 25 mV. In ngspice the victim's driver end went 826 mV past its rail at most (buf_8 rise / a21oi_1 held high / 700 um / 0.04 ns).

Beside it, the linear form took every point; its worst error is 39.15 mV over all of them and 39.15 mV over the admitted ones.

In that run the bench took 287 s on the linear form, 1295 s measuring the current tables, 248 s on the stepped runs and 1434 s on the ngspice board.

## Parts

Each part is an aggressor's switching arc or a victim's holding state, with its worst error over the points it takes part in. Sign-off's glitch_peak row counts only the points whose two parts are admitted and whose drivers the driver fit admitted; each part left out stands as a `left-out:glitch:` row in signoff/pending.

| part | status | worst error (mV) | points |
| --- | --- | --- | --- |
| sky130_fd_sc_hd__inv_2/A-Y_rise/tt | admitted | 7.20 | 36 |
| sky130_fd_sc_hd__inv_2/A-Y_fall/tt | admitted | 11.69 | 36 |
| sky130_fd_sc_hd__buf_8/A-X_rise/tt | admitted | 21.53 | 57 |
| sky130_fd_sc_hd__buf_8/A-X_fall/tt | left out: worst glitch peak error 25.31 mV over 57 points, past the limit of 25 mV | 25.31 | 57 |
| sky130_fd_sc_hd__nand3_1/A-Y_rise_when_B&C/tt | admitted | 4.41 | 18 |
| sky130_fd_sc_hd__nand3_1/A-Y_fall_when_B&C/tt | admitted | 7.46 | 6 |
| sky130_fd_sc_hd__nand3_1/B-Y_rise_when_A&C/tt | admitted | 1.06 | 1 |
| sky130_fd_sc_hd__nand3_1/B-Y_fall_when_A&C/tt | admitted | 2.25 | 1 |
| sky130_fd_sc_hd__nand3_1/C-Y_rise_when_A&B/tt | admitted | 0.38 | 1 |
| sky130_fd_sc_hd__nand3_1/C-Y_fall_when_A&B/tt | admitted | 10.99 | 12 |
| sky130_fd_sc_hd__a21oi_1/A1-Y_rise_when_A2&!B1/tt | admitted | 0.01 | 1 |
| sky130_fd_sc_hd__a21oi_1/A1-Y_fall_when_A2&!B1/tt | admitted | 0.05 | 1 |
| sky130_fd_sc_hd__a21oi_1/A2-Y_rise_when_A1&!B1/tt | admitted | 0.38 | 1 |
| sky130_fd_sc_hd__a21oi_1/A2-Y_fall_when_A1&!B1/tt | admitted | 0.04 | 1 |
| sky130_fd_sc_hd__a21oi_1/B1-Y_rise_when_!A1&!A2/tt | admitted | 2.60 | 18 |
| sky130_fd_sc_hd__a21oi_1/B1-Y_fall_when_!A1&!A2/tt | admitted | 10.26 | 18 |
| sky130_fd_sc_hd__a21oi_1/B1-Y_rise_when_!A1&A2/tt | admitted | 0.00 | 1 |
| sky130_fd_sc_hd__a21oi_1/B1-Y_fall_when_!A1&A2/tt | admitted | 1.09 | 1 |
| sky130_fd_sc_hd__a21oi_1/B1-Y_rise_when_A1&!A2/tt | admitted | 0.38 | 1 |
| sky130_fd_sc_hd__a21oi_1/B1-Y_fall_when_A1&!A2/tt | admitted | 0.59 | 1 |
| sky130_fd_sc_hd__mux2_1/A0-X_rise_when_!A1&!S/tt | admitted | 3.46 | 6 |
| sky130_fd_sc_hd__mux2_1/A0-X_fall_when_!A1&!S/tt | admitted | 2.51 | 1 |
| sky130_fd_sc_hd__mux2_1/A0-X_rise_when_A1&!S/tt | admitted | 0.24 | 1 |
| sky130_fd_sc_hd__mux2_1/A0-X_fall_when_A1&!S/tt | admitted | 3.89 | 1 |
| sky130_fd_sc_hd__mux2_1/A1-X_rise_when_!A0&S/tt | admitted | 1.34 | 1 |
| sky130_fd_sc_hd__mux2_1/A1-X_fall_when_!A0&S/tt | admitted | 12.33 | 6 |
| sky130_fd_sc_hd__mux2_1/A1-X_rise_when_A0&S/tt | admitted | 1.74 | 1 |
| sky130_fd_sc_hd__mux2_1/A1-X_fall_when_A0&S/tt | admitted | 3.96 | 1 |
| sky130_fd_sc_hd__mux2_1/S-X_rise_when_!A0&A1/tt | admitted | 3.71 | 12 |
| sky130_fd_sc_hd__mux2_1/S-X_fall_when_!A0&A1/tt | admitted | 4.13 | 1 |
| sky130_fd_sc_hd__mux2_1/S-X_rise_when_A0&!A1/tt | admitted | 1.24 | 1 |
| sky130_fd_sc_hd__mux2_1/S-X_fall_when_A0&!A1/tt | admitted | 9.98 | 12 |
| sky130_fd_sc_hd__xor2_1/A-X_rise_when_!B/tt | admitted | 0.79 | 1 |
| sky130_fd_sc_hd__xor2_1/A-X_fall_when_!B/tt | admitted | 6.31 | 1 |
| sky130_fd_sc_hd__xor2_1/A-X_rise_when_B/tt | admitted | 0.73 | 1 |
| sky130_fd_sc_hd__xor2_1/A-X_fall_when_B/tt | admitted | 6.76 | 8 |
| sky130_fd_sc_hd__xor2_1/B-X_rise_when_!A/tt | admitted | 2.33 | 32 |
| sky130_fd_sc_hd__xor2_1/B-X_fall_when_!A/tt | admitted | 6.19 | 24 |
| sky130_fd_sc_hd__xor2_1/B-X_rise_when_A/tt | admitted | 3.26 | 4 |
| sky130_fd_sc_hd__xor2_1/B-X_fall_when_A/tt | admitted | 5.65 | 4 |
| sky130_fd_sc_hd__nand2_1/A-Y_rise_when_B/tt | admitted | 11.68 | 19 |
| sky130_fd_sc_hd__nand2_1/A-Y_fall_when_B/tt | admitted | 4.46 | 7 |
| sky130_fd_sc_hd__nand2_1/B-Y_rise_when_A/tt | admitted | 3.63 | 1 |
| sky130_fd_sc_hd__nand2_1/B-Y_fall_when_A/tt | admitted | 15.03 | 12 |
| sky130_fd_sc_hd__inv_2/Y_low_when_A/tt | admitted | 23.19 | 54 |
| sky130_fd_sc_hd__inv_2/Y_high_when_!A/tt | admitted | 22.24 | 54 |
| sky130_fd_sc_hd__buf_8/X_low_when_!A/tt | admitted | 11.69 | 36 |
| sky130_fd_sc_hd__buf_8/X_high_when_A/tt | left out: worst glitch peak error 25.31 mV over 36 points, past the limit of 25 mV | 25.31 | 36 |
| sky130_fd_sc_hd__nand3_1/Y_low_when_A&B&C/tt | admitted | 15.03 | 18 |
| sky130_fd_sc_hd__nand3_1/Y_high_when_!A&!B&!C/tt | admitted | 4.99 | 1 |
| sky130_fd_sc_hd__nand3_1/Y_high_when_!A&!B&C/tt | admitted | 1.86 | 1 |
| sky130_fd_sc_hd__nand3_1/Y_high_when_!A&B&!C/tt | admitted | 2.73 | 1 |
| sky130_fd_sc_hd__nand3_1/Y_high_when_!A&B&C/tt | admitted | 14.84 | 18 |
| sky130_fd_sc_hd__nand3_1/Y_high_when_A&!B&!C/tt | admitted | 0.19 | 1 |
| sky130_fd_sc_hd__nand3_1/Y_high_when_A&!B&C/tt | admitted | 3.64 | 1 |
| sky130_fd_sc_hd__nand3_1/Y_high_when_A&B&!C/tt | admitted | 3.63 | 1 |
| sky130_fd_sc_hd__a21oi_1/Y_low_when_!A1&!A2&B1/tt | admitted | 1.06 | 1 |
| sky130_fd_sc_hd__a21oi_1/Y_low_when_!A1&A2&B1/tt | admitted | 0.38 | 1 |
| sky130_fd_sc_hd__a21oi_1/Y_low_when_A1&!A2&B1/tt | admitted | 10.84 | 1 |
| sky130_fd_sc_hd__a21oi_1/Y_low_when_A1&A2&!B1/tt | admitted | 18.72 | 36 |
| sky130_fd_sc_hd__a21oi_1/Y_low_when_A1&A2&B1/tt | admitted | 5.49 | 1 |
| sky130_fd_sc_hd__a21oi_1/Y_high_when_!A1&!A2&!B1/tt | admitted | 2.25 | 1 |
| sky130_fd_sc_hd__a21oi_1/Y_high_when_!A1&A2&!B1/tt | admitted | 12.89 | 36 |
| sky130_fd_sc_hd__a21oi_1/Y_high_when_A1&!A2&!B1/tt | admitted | 1.61 | 1 |
| sky130_fd_sc_hd__mux2_1/X_low_when_!A0&!A1&!S/tt | admitted | 0.01 | 1 |
| sky130_fd_sc_hd__mux2_1/X_low_when_!A0&!A1&S/tt | admitted | 0.38 | 1 |
| sky130_fd_sc_hd__mux2_1/X_low_when_!A0&A1&!S/tt | admitted | 8.71 | 19 |
| sky130_fd_sc_hd__mux2_1/X_low_when_A0&!A1&S/tt | admitted | 0.00 | 1 |
| sky130_fd_sc_hd__mux2_1/X_high_when_!A0&A1&S/tt | admitted | 2.60 | 10 |
| sky130_fd_sc_hd__mux2_1/X_high_when_A0&!A1&!S/tt | admitted | 10.26 | 10 |
| sky130_fd_sc_hd__mux2_1/X_high_when_A0&A1&!S/tt | admitted | 0.05 | 1 |
| sky130_fd_sc_hd__mux2_1/X_high_when_A0&A1&S/tt | admitted | 0.04 | 1 |
| sky130_fd_sc_hd__xor2_1/X_low_when_!A&!B/tt | admitted | 2.51 | 2 |
| sky130_fd_sc_hd__xor2_1/X_low_when_A&B/tt | admitted | 12.33 | 20 |
| sky130_fd_sc_hd__xor2_1/X_high_when_!A&B/tt | admitted | 3.96 | 2 |
| sky130_fd_sc_hd__xor2_1/X_high_when_A&!B/tt | admitted | 3.71 | 20 |
| sky130_fd_sc_hd__nand2_1/Y_low_when_A&B/tt | admitted | 5.12 | 19 |
| sky130_fd_sc_hd__nand2_1/Y_high_when_!A&!B/tt | admitted | 0.79 | 1 |
| sky130_fd_sc_hd__nand2_1/Y_high_when_!A&B/tt | admitted | 6.76 | 18 |
| sky130_fd_sc_hd__nand2_1/Y_high_when_A&!B/tt | admitted | 6.31 | 1 |

## Error by cell pair, edge and length

Each row is the worst over its points, which differ in the victim's level and the input slew; the points of the list's combinations, which take each cell's fastest arc and weakest holding state.

| aggressor | victim | aggressor edge | length (um) | worst error (mV) | worst t_peak error (ps) | points | all admitted |
| --- | --- | --- | --- | --- | --- | --- | --- |
| a21oi_1 | mux2_1 | fall | 150 | 10.26 | 15.7 | 6 | yes |
| a21oi_1 | mux2_1 | fall | 700 | 4.70 | 38.8 | 6 | yes |
| a21oi_1 | mux2_1 | fall | 1500 | 5.34 | 40.3 | 6 | yes |
| a21oi_1 | mux2_1 | rise | 150 | 2.60 | 47.7 | 6 | no |
| a21oi_1 | mux2_1 | rise | 700 | 1.00 | 84.2 | 6 | no |
| a21oi_1 | mux2_1 | rise | 1500 | 1.40 | 99.7 | 6 | no |
| buf_8 | a21oi_1 | fall | 150 | 18.35 | 17.2 | 6 | no |
| buf_8 | a21oi_1 | fall | 700 | 8.05 | 19.8 | 6 | no |
| buf_8 | a21oi_1 | fall | 1500 | 6.89 | 28.6 | 6 | no |
| buf_8 | a21oi_1 | rise | 150 | 18.72 | 6.3 | 6 | yes |
| buf_8 | a21oi_1 | rise | 700 | 11.41 | 9.6 | 6 | yes |
| buf_8 | a21oi_1 | rise | 1500 | 8.92 | 12.1 | 6 | yes |
| buf_8 | buf_8 | fall | 150 | 25.31 | 16.5 | 6 | no |
| buf_8 | buf_8 | fall | 700 | 10.36 | 13.1 | 6 | no |
| buf_8 | buf_8 | fall | 1500 | 6.57 | 13.3 | 6 | no |
| buf_8 | buf_8 | rise | 150 | 10.88 | 6.7 | 6 | no |
| buf_8 | buf_8 | rise | 700 | 9.12 | 6.9 | 6 | no |
| buf_8 | buf_8 | rise | 1500 | 7.37 | 8.8 | 6 | no |
| buf_8 | inv_2 | fall | 150 | 23.19 | 16.8 | 6 | no |
| buf_8 | inv_2 | fall | 700 | 6.94 | 16.8 | 6 | no |
| buf_8 | inv_2 | fall | 1500 | 10.20 | 19.4 | 6 | no |
| buf_8 | inv_2 | rise | 150 | 21.53 | 6.3 | 6 | yes |
| buf_8 | inv_2 | rise | 700 | 6.85 | 6.2 | 6 | yes |
| buf_8 | inv_2 | rise | 1500 | 5.62 | 7.9 | 6 | yes |
| inv_2 | buf_8 | fall | 150 | 4.58 | 13.7 | 6 | no |
| inv_2 | buf_8 | fall | 700 | 6.25 | 7.1 | 6 | no |
| inv_2 | buf_8 | fall | 1500 | 11.69 | 18.0 | 6 | no |
| inv_2 | buf_8 | rise | 150 | 2.14 | 13.6 | 6 | no |
| inv_2 | buf_8 | rise | 700 | 5.81 | 26.3 | 6 | no |
| inv_2 | buf_8 | rise | 1500 | 5.48 | 23.3 | 6 | no |
| inv_2 | inv_2 | fall | 150 | 11.00 | 12.3 | 6 | yes |
| inv_2 | inv_2 | fall | 700 | 5.86 | 7.8 | 6 | yes |
| inv_2 | inv_2 | fall | 1500 | 7.92 | 16.4 | 6 | yes |
| inv_2 | inv_2 | rise | 150 | 7.20 | 19.0 | 6 | yes |
| inv_2 | inv_2 | rise | 700 | 5.56 | 40.1 | 6 | yes |
| inv_2 | inv_2 | rise | 1500 | 5.15 | 19.7 | 6 | yes |
| mux2_1 | xor2_1 | fall | 150 | 12.33 | 14.0 | 6 | no |
| mux2_1 | xor2_1 | fall | 700 | 4.97 | 9.2 | 6 | no |
| mux2_1 | xor2_1 | fall | 1500 | 2.41 | 8.8 | 6 | no |
| mux2_1 | xor2_1 | rise | 150 | 3.71 | 32.2 | 6 | yes |
| mux2_1 | xor2_1 | rise | 700 | 1.39 | 64.4 | 6 | yes |
| mux2_1 | xor2_1 | rise | 1500 | 0.71 | 110.2 | 6 | yes |
| nand2_1 | nand3_1 | fall | 150 | 15.03 | 27.3 | 6 | yes |
| nand2_1 | nand3_1 | fall | 700 | 4.31 | 50.9 | 6 | yes |
| nand2_1 | nand3_1 | fall | 1500 | 1.28 | 47.7 | 6 | yes |
| nand2_1 | nand3_1 | rise | 150 | 11.68 | 41.6 | 6 | yes |
| nand2_1 | nand3_1 | rise | 700 | 3.89 | 96.5 | 6 | yes |
| nand2_1 | nand3_1 | rise | 1500 | 1.07 | 52.9 | 6 | yes |
| nand3_1 | a21oi_1 | fall | 150 | 10.99 | 40.9 | 6 | yes |
| nand3_1 | a21oi_1 | fall | 700 | 3.51 | 44.2 | 6 | yes |
| nand3_1 | a21oi_1 | fall | 1500 | 3.45 | 27.8 | 6 | yes |
| nand3_1 | a21oi_1 | rise | 150 | 4.41 | 36.3 | 6 | yes |
| nand3_1 | a21oi_1 | rise | 700 | 1.38 | 90.0 | 6 | yes |
| nand3_1 | a21oi_1 | rise | 1500 | 0.72 | 118.5 | 6 | yes |
| xor2_1 | inv_2 | fall | 150 | 5.65 | 26.2 | 6 | yes |
| xor2_1 | inv_2 | fall | 700 | 3.98 | 29.6 | 6 | yes |
| xor2_1 | inv_2 | fall | 1500 | 6.19 | 6.0 | 6 | yes |
| xor2_1 | inv_2 | rise | 150 | 1.47 | 8.7 | 6 | yes |
| xor2_1 | inv_2 | rise | 700 | 0.85 | 37.1 | 6 | yes |
| xor2_1 | inv_2 | rise | 1500 | 1.00 | 49.4 | 6 | yes |
| xor2_1 | nand2_1 | fall | 150 | 6.76 | 25.9 | 6 | yes |
| xor2_1 | nand2_1 | fall | 700 | 4.90 | 10.6 | 6 | yes |
| xor2_1 | nand2_1 | fall | 1500 | 0.98 | 9.5 | 6 | yes |
| xor2_1 | nand2_1 | rise | 150 | 3.26 | 31.6 | 6 | yes |
| xor2_1 | nand2_1 | rise | 700 | 0.80 | 29.6 | 6 | yes |
| xor2_1 | nand2_1 | rise | 1500 | 1.37 | 33.2 | 6 | yes |

## Part points

The points that name their arc and holding state, so that every part takes part in one point at least.

| point | model peak (mV) | linear peak (mV) | ngspice peak (mV) | error (mV) | linear error (mV) | admitted |
| --- | --- | --- | --- | --- | --- | --- |
| mux2_1/A0-X_fall_when_!A1&!S / xor2_1/X_low_when_!A&!B / 700 um / 0.2 ns | -299.4 | -298.7 | -301.9 | 2.51 | 3.26 | yes |
| buf_8/A-X_fall / nand3_1/Y_high_when_!A&!B&!C / 700 um / 0.2 ns | -941.2 | -943.8 | -936.3 | 4.99 | 7.52 | no |
| mux2_1/A0-X_fall_when_A1&!S / xor2_1/X_low_when_A&B / 700 um / 0.2 ns | -472.2 | -469.0 | -468.3 | 3.89 | 0.64 | yes |
| buf_8/A-X_fall / nand3_1/Y_high_when_A&!B&C / 700 um / 0.2 ns | -1110.0 | -1117.6 | -1106.4 | 3.64 | 11.26 | no |
| nand3_1/B-Y_rise_when_A&C / a21oi_1/Y_low_when_!A1&!A2&B1 / 700 um / 0.2 ns | 153.9 | 137.9 | 154.9 | 1.06 | 17.03 | yes |
| a21oi_1/A1-Y_rise_when_A2&!B1 / mux2_1/X_low_when_!A0&!A1&!S / 700 um / 0.2 ns | 76.4 | 69.6 | 76.4 | 0.01 | 6.82 | yes |
| xor2_1/A-X_fall_when_!B / nand2_1/Y_high_when_A&!B / 700 um / 0.2 ns | -757.1 | -735.5 | -763.4 | 6.31 | 27.95 | yes |
| nand2_1/B-Y_rise_when_A / nand3_1/Y_high_when_A&B&!C / 700 um / 0.2 ns | 322.7 | 311.8 | 319.1 | 3.63 | 7.27 | yes |
| buf_8/A-X_fall / a21oi_1/Y_low_when_A1&A2&B1 / 700 um / 0.2 ns | -766.7 | -772.2 | -761.2 | 5.49 | 10.98 | no |
| mux2_1/A1-X_fall_when_A0&S / xor2_1/X_high_when_!A&B / 700 um / 0.2 ns | -951.2 | -945.3 | -955.2 | 3.96 | 9.92 | yes |
| nand3_1/C-Y_rise_when_A&B / a21oi_1/Y_low_when_!A1&A2&B1 / 700 um / 0.2 ns | 152.8 | 137.1 | 153.2 | 0.38 | 16.07 | yes |
| a21oi_1/A2-Y_rise_when_A1&!B1 / mux2_1/X_low_when_!A0&!A1&S / 700 um / 0.2 ns | 75.8 | 69.1 | 75.5 | 0.38 | 6.33 | yes |
| xor2_1/A-X_rise_when_B / nand2_1/Y_low_when_A&B / 700 um / 0.2 ns | 135.3 | 126.3 | 136.1 | 0.73 | 9.79 | yes |
| nand2_1/A-Y_rise_when_B / nand3_1/Y_high_when_!A&!B&C / 700 um / 0.2 ns | 193.2 | 180.0 | 195.0 | 1.86 | 14.99 | yes |
| mux2_1/S-X_fall_when_!A0&A1 / xor2_1/X_low_when_A&B / 700 um / 0.2 ns | -472.5 | -469.0 | -468.4 | 4.13 | 0.64 | yes |
| a21oi_1/B1-Y_rise_when_!A1&A2 / mux2_1/X_low_when_A0&!A1&S / 700 um / 0.2 ns | 76.4 | 69.6 | 76.4 | 0.00 | 6.76 | yes |
| mux2_1/S-X_rise_when_A0&!A1 / xor2_1/X_high_when_A&!B / 700 um / 0.2 ns | 508.2 | 503.0 | 507.0 | 1.24 | 4.02 | yes |
| a21oi_1/B1-Y_rise_when_A1&!A2 / mux2_1/X_low_when_!A0&A1&!S / 700 um / 0.2 ns | 75.8 | 69.1 | 75.5 | 0.38 | 6.31 | yes |
| buf_8/A-X_rise / nand3_1/Y_high_when_A&!B&!C / 700 um / 0.2 ns | 732.1 | 743.9 | 732.3 | 0.19 | 11.62 | yes |
| nand3_1/B-Y_fall_when_A&C / a21oi_1/Y_high_when_!A1&!A2&!B1 / 700 um / 0.2 ns | -548.8 | -511.1 | -546.5 | 2.25 | 35.45 | yes |
| a21oi_1/A1-Y_fall_when_A2&!B1 / mux2_1/X_high_when_A0&A1&!S / 700 um / 0.2 ns | -539.8 | -504.8 | -539.8 | 0.05 | 35.06 | yes |
| xor2_1/A-X_rise_when_!B / nand2_1/Y_high_when_!A&!B / 700 um / 0.2 ns | 99.8 | 93.7 | 100.6 | 0.79 | 6.97 | yes |
| nand2_1/A-Y_fall_when_B / nand3_1/Y_high_when_!A&B&!C / 700 um / 0.2 ns | -301.2 | -283.3 | -304.0 | 2.73 | 20.68 | yes |
| buf_8/A-X_rise / a21oi_1/Y_low_when_A1&!A2&B1 / 700 um / 0.2 ns | 780.5 | 761.5 | 769.7 | 10.84 | 8.14 | yes |
| a21oi_1/A2-Y_fall_when_A1&!B1 / mux2_1/X_high_when_A0&A1&S / 700 um / 0.2 ns | -540.3 | -504.8 | -540.4 | 0.04 | 35.58 | yes |
| buf_8/A-X_rise / a21oi_1/Y_high_when_A1&!A2&!B1 / 700 um / 0.2 ns | 911.0 | 926.7 | 912.6 | 1.61 | 14.06 | yes |
| a21oi_1/B1-Y_fall_when_!A1&A2 / mux2_1/X_high_when_!A0&A1&S / 700 um / 0.2 ns | -763.6 | -739.1 | -764.7 | 1.09 | 25.57 | yes |
| mux2_1/A0-X_rise_when_A1&!S / xor2_1/X_high_when_!A&B / 700 um / 0.2 ns | 506.8 | 503.0 | 507.0 | 0.24 | 4.01 | yes |
| a21oi_1/B1-Y_fall_when_A1&!A2 / mux2_1/X_high_when_A0&!A1&!S / 700 um / 0.2 ns | -760.3 | -735.0 | -759.7 | 0.59 | 24.76 | yes |
| mux2_1/A1-X_rise_when_!A0&S / xor2_1/X_high_when_A&!B / 700 um / 0.2 ns | 508.3 | 502.9 | 507.0 | 1.34 | 4.03 | yes |
| mux2_1/A1-X_rise_when_A0&S / xor2_1/X_low_when_!A&!B / 700 um / 0.2 ns | 155.5 | 139.2 | 157.3 | 1.74 | 18.08 | yes |

## The worst points

| point | model peak (mV) | linear peak (mV) | ngspice peak (mV) | error (mV) | linear error (mV) | model driver end (mV) | ngspice driver end (mV) | model t_peak (ps) | ngspice t_peak (ps) | admitted |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| buf_8 fall / buf_8 held high / 150 um / 0.7 ns | -282.5 | -248.3 | -257.2 | 25.31 | 8.95 | -254.4 | -229.7 | 336.9 | 353.4 | no |
| buf_8 fall / inv_2 held low / 150 um / 0.7 ns | -326.4 | -292.7 | -303.2 | 23.19 | 10.46 | -297.9 | -275.7 | 335.7 | 352.5 | no |
| buf_8 fall / inv_2 held high / 150 um / 0.2 ns | -768.7 | -775.9 | -791.0 | 22.24 | 15.08 | -754.6 | -776.2 | 192.1 | 192.9 | no |
| buf_8 fall / inv_2 held high / 150 um / 0.7 ns | -700.3 | -657.2 | -678.2 | 22.11 | 21.05 | -686.8 | -664.3 | 342.4 | 358.1 | no |
| buf_8 rise / inv_2 held low / 150 um / 0.7 ns | 297.4 | 276.7 | 275.9 | 21.53 | 0.83 | 275.8 | 254.8 | 184.0 | 187.0 | yes |
| buf_8 rise / inv_2 held high / 150 um / 0.7 ns | 512.5 | 502.9 | 493.3 | 19.24 | 9.61 | 495.9 | 476.4 | 189.7 | 196.0 | yes |
| buf_8 rise / a21oi_1 held low / 150 um / 0.04 ns | 708.8 | 718.8 | 727.6 | 18.72 | 8.73 | 698.6 | 717.1 | 110.5 | 108.0 | yes |
| buf_8 fall / a21oi_1 held low / 150 um / 0.7 ns | -651.7 | -620.1 | -633.3 | 18.35 | 13.18 | -634.0 | -616.1 | 339.7 | 355.7 | no |
| buf_8 fall / a21oi_1 held low / 150 um / 0.2 ns | -705.0 | -716.3 | -721.2 | 16.22 | 4.84 | -684.4 | -699.6 | 189.1 | 189.7 | no |
| buf_8 fall / inv_2 held low / 150 um / 0.2 ns | -396.5 | -402.5 | -411.8 | 15.27 | 9.28 | -361.8 | -374.5 | 185.7 | 187.0 | no |

## Rejected points

None.

## Histograms

The peak error of every point of each aggressor cell and edge, admitted or not, from the sign-off run made by the CI run of d7e4494 on a clean clone, 2 cores; the dashed line is the limit.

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

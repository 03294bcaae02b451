# Glitch on a quiet victim

Written by `mextalk report --corner tt` from `signoff run signoff/mextalk.toml` (signoff 1.6c, verdict PASS) of commit c44ee3f, made by the CI run of c44ee3f on a clean clone (`.ci/run`, empty HOME, `taskset -c 0,1`); regenerate it after a sign-off run, never edit it. The point tables are the glitch bench's record `build/signoff/mextalk/spec/glitch/tt/glitch.json` from that sign-off run.

## Sign-off's verdict on our rows

| row | figure | status |
| --- | --- | --- |
| glitch_peak | 21.8641 (at most 25) at tt | pass |
| glitch_rejected | 0 (at most 0) at tt | pass |

## What is compared

Our answer is the closed form with n going to infinity, stepped in time with the aggressor on its arc's current table at the point's slew and the victim on its holding state's one-row held table. We compare it against ngspice runs of the kit's cells driving 50-block met2 ladders into the inv_2 receiver (4.11 fF). The thesis's linear form, with the fitted drivers, the aggressor's Ceff and the victim's holding chord, stands beside it in the `linear` columns and gates nothing. The points cover lengths of 150, 700, 1500 um and input slews of 0.04, 0.2, 0.7 ns. Errors are absolute, in mV of the receiver's peak; t_peak is taken from the aggressor input's threshold crossing. The limit is 25 mV. In ngspice the victim's driver end went 827 mV past its rail at most (buf_8 rise / a21oi_1 held high / 700 um / 0.04 ns).

Beside it, the linear form took every point; its worst error is 38.99 mV over all of them and 38.99 mV over the admitted ones.

In that run the bench took 115 s on the linear form, 541 s measuring the current tables, 103 s on the stepped runs and 617 s on the ngspice board.

## Parts

Each part is an aggressor's switching arc or a victim's holding state, with its worst error over the points it takes part in. Sign-off's glitch_peak row counts only the points whose two parts are admitted and whose drivers the driver fit admitted; each part left out stands as a `left-out:glitch:` row in signoff/pending.

| part | status | worst error (mV) | points |
| --- | --- | --- | --- |
| sky130_fd_sc_hd__inv_2/A-Y_rise/tt | admitted | 7.35 | 36 |
| sky130_fd_sc_hd__inv_2/A-Y_fall/tt | admitted | 11.12 | 36 |
| sky130_fd_sc_hd__buf_8/A-X_rise/tt | admitted | 21.86 | 57 |
| sky130_fd_sc_hd__buf_8/A-X_fall/tt | left out: worst glitch peak error 25.82 mV over 57 points, past the limit of 25 mV | 25.82 | 57 |
| sky130_fd_sc_hd__nand3_1/A-Y_rise_when_B&C/tt | admitted | 4.36 | 18 |
| sky130_fd_sc_hd__nand3_1/A-Y_fall_when_B&C/tt | admitted | 7.47 | 6 |
| sky130_fd_sc_hd__nand3_1/B-Y_rise_when_A&C/tt | admitted | 0.39 | 1 |
| sky130_fd_sc_hd__nand3_1/B-Y_fall_when_A&C/tt | admitted | 2.33 | 1 |
| sky130_fd_sc_hd__nand3_1/C-Y_rise_when_A&B/tt | admitted | 0.29 | 1 |
| sky130_fd_sc_hd__nand3_1/C-Y_fall_when_A&B/tt | admitted | 11.01 | 12 |
| sky130_fd_sc_hd__a21oi_1/A1-Y_rise_when_A2&!B1/tt | admitted | 0.39 | 1 |
| sky130_fd_sc_hd__a21oi_1/A1-Y_fall_when_A2&!B1/tt | admitted | 0.09 | 1 |
| sky130_fd_sc_hd__a21oi_1/A2-Y_rise_when_A1&!B1/tt | admitted | 0.76 | 1 |
| sky130_fd_sc_hd__a21oi_1/A2-Y_fall_when_A1&!B1/tt | admitted | 0.10 | 1 |
| sky130_fd_sc_hd__a21oi_1/B1-Y_rise_when_!A1&!A2/tt | admitted | 2.52 | 18 |
| sky130_fd_sc_hd__a21oi_1/B1-Y_fall_when_!A1&!A2/tt | admitted | 10.31 | 18 |
| sky130_fd_sc_hd__a21oi_1/B1-Y_rise_when_!A1&A2/tt | admitted | 0.39 | 1 |
| sky130_fd_sc_hd__a21oi_1/B1-Y_fall_when_!A1&A2/tt | admitted | 1.52 | 1 |
| sky130_fd_sc_hd__a21oi_1/B1-Y_rise_when_A1&!A2/tt | admitted | 0.76 | 1 |
| sky130_fd_sc_hd__a21oi_1/B1-Y_fall_when_A1&!A2/tt | admitted | 0.17 | 1 |
| sky130_fd_sc_hd__mux2_1/A0-X_rise_when_!A1&!S/tt | admitted | 3.52 | 6 |
| sky130_fd_sc_hd__mux2_1/A0-X_fall_when_!A1&!S/tt | admitted | 1.21 | 1 |
| sky130_fd_sc_hd__mux2_1/A0-X_rise_when_A1&!S/tt | admitted | 0.00 | 1 |
| sky130_fd_sc_hd__mux2_1/A0-X_fall_when_A1&!S/tt | admitted | 4.74 | 1 |
| sky130_fd_sc_hd__mux2_1/A1-X_rise_when_!A0&S/tt | admitted | 1.58 | 1 |
| sky130_fd_sc_hd__mux2_1/A1-X_fall_when_!A0&S/tt | admitted | 12.49 | 6 |
| sky130_fd_sc_hd__mux2_1/A1-X_rise_when_A0&S/tt | admitted | 1.06 | 1 |
| sky130_fd_sc_hd__mux2_1/A1-X_fall_when_A0&S/tt | admitted | 4.50 | 1 |
| sky130_fd_sc_hd__mux2_1/S-X_rise_when_!A0&A1/tt | admitted | 3.76 | 12 |
| sky130_fd_sc_hd__mux2_1/S-X_fall_when_!A0&A1/tt | admitted | 4.98 | 1 |
| sky130_fd_sc_hd__mux2_1/S-X_rise_when_A0&!A1/tt | admitted | 1.48 | 1 |
| sky130_fd_sc_hd__mux2_1/S-X_fall_when_A0&!A1/tt | admitted | 10.13 | 12 |
| sky130_fd_sc_hd__xor2_1/A-X_rise_when_!B/tt | admitted | 0.41 | 1 |
| sky130_fd_sc_hd__xor2_1/A-X_fall_when_!B/tt | admitted | 6.73 | 1 |
| sky130_fd_sc_hd__xor2_1/A-X_rise_when_B/tt | admitted | 0.38 | 1 |
| sky130_fd_sc_hd__xor2_1/A-X_fall_when_B/tt | admitted | 6.82 | 8 |
| sky130_fd_sc_hd__xor2_1/B-X_rise_when_!A/tt | admitted | 2.27 | 32 |
| sky130_fd_sc_hd__xor2_1/B-X_fall_when_!A/tt | admitted | 5.76 | 24 |
| sky130_fd_sc_hd__xor2_1/B-X_rise_when_A/tt | admitted | 3.19 | 4 |
| sky130_fd_sc_hd__xor2_1/B-X_fall_when_A/tt | admitted | 5.50 | 4 |
| sky130_fd_sc_hd__nand2_1/A-Y_rise_when_B/tt | admitted | 11.75 | 19 |
| sky130_fd_sc_hd__nand2_1/A-Y_fall_when_B/tt | admitted | 4.52 | 7 |
| sky130_fd_sc_hd__nand2_1/B-Y_rise_when_A/tt | admitted | 4.06 | 1 |
| sky130_fd_sc_hd__nand2_1/B-Y_fall_when_A/tt | admitted | 15.12 | 12 |
| sky130_fd_sc_hd__inv_2/Y_low_when_A/tt | admitted | 23.66 | 54 |
| sky130_fd_sc_hd__inv_2/Y_high_when_!A/tt | admitted | 22.56 | 54 |
| sky130_fd_sc_hd__buf_8/X_low_when_!A/tt | admitted | 9.25 | 36 |
| sky130_fd_sc_hd__buf_8/X_high_when_A/tt | left out: worst glitch peak error 25.82 mV over 36 points, past the limit of 25 mV | 25.82 | 36 |
| sky130_fd_sc_hd__nand3_1/Y_low_when_A&B&C/tt | admitted | 15.12 | 18 |
| sky130_fd_sc_hd__nand3_1/Y_high_when_!A&!B&!C/tt | admitted | 1.88 | 1 |
| sky130_fd_sc_hd__nand3_1/Y_high_when_!A&!B&C/tt | admitted | 1.22 | 1 |
| sky130_fd_sc_hd__nand3_1/Y_high_when_!A&B&!C/tt | admitted | 1.96 | 1 |
| sky130_fd_sc_hd__nand3_1/Y_high_when_!A&B&C/tt | admitted | 14.90 | 18 |
| sky130_fd_sc_hd__nand3_1/Y_high_when_A&!B&!C/tt | admitted | 0.65 | 1 |
| sky130_fd_sc_hd__nand3_1/Y_high_when_A&!B&C/tt | admitted | 1.92 | 1 |
| sky130_fd_sc_hd__nand3_1/Y_high_when_A&B&!C/tt | admitted | 4.06 | 1 |
| sky130_fd_sc_hd__a21oi_1/Y_low_when_!A1&!A2&B1/tt | admitted | 0.39 | 1 |
| sky130_fd_sc_hd__a21oi_1/Y_low_when_!A1&A2&B1/tt | admitted | 0.29 | 1 |
| sky130_fd_sc_hd__a21oi_1/Y_low_when_A1&!A2&B1/tt | admitted | 9.26 | 1 |
| sky130_fd_sc_hd__a21oi_1/Y_low_when_A1&A2&!B1/tt | admitted | 18.91 | 36 |
| sky130_fd_sc_hd__a21oi_1/Y_low_when_A1&A2&B1/tt | admitted | 3.83 | 1 |
| sky130_fd_sc_hd__a21oi_1/Y_high_when_!A1&!A2&!B1/tt | admitted | 2.33 | 1 |
| sky130_fd_sc_hd__a21oi_1/Y_high_when_!A1&A2&!B1/tt | admitted | 13.06 | 36 |
| sky130_fd_sc_hd__a21oi_1/Y_high_when_A1&!A2&!B1/tt | admitted | 1.48 | 1 |
| sky130_fd_sc_hd__mux2_1/X_low_when_!A0&!A1&!S/tt | admitted | 0.39 | 1 |
| sky130_fd_sc_hd__mux2_1/X_low_when_!A0&!A1&S/tt | admitted | 0.76 | 1 |
| sky130_fd_sc_hd__mux2_1/X_low_when_!A0&A1&!S/tt | admitted | 8.45 | 19 |
| sky130_fd_sc_hd__mux2_1/X_low_when_A0&!A1&S/tt | admitted | 0.39 | 1 |
| sky130_fd_sc_hd__mux2_1/X_high_when_!A0&A1&S/tt | admitted | 2.52 | 10 |
| sky130_fd_sc_hd__mux2_1/X_high_when_A0&!A1&!S/tt | admitted | 10.31 | 10 |
| sky130_fd_sc_hd__mux2_1/X_high_when_A0&A1&!S/tt | admitted | 0.09 | 1 |
| sky130_fd_sc_hd__mux2_1/X_high_when_A0&A1&S/tt | admitted | 0.10 | 1 |
| sky130_fd_sc_hd__xor2_1/X_low_when_!A&!B/tt | admitted | 1.21 | 2 |
| sky130_fd_sc_hd__xor2_1/X_low_when_A&B/tt | admitted | 12.49 | 20 |
| sky130_fd_sc_hd__xor2_1/X_high_when_!A&B/tt | admitted | 4.50 | 2 |
| sky130_fd_sc_hd__xor2_1/X_high_when_A&!B/tt | admitted | 3.76 | 20 |
| sky130_fd_sc_hd__nand2_1/Y_low_when_A&B/tt | admitted | 5.76 | 19 |
| sky130_fd_sc_hd__nand2_1/Y_high_when_!A&!B/tt | admitted | 0.41 | 1 |
| sky130_fd_sc_hd__nand2_1/Y_high_when_!A&B/tt | admitted | 6.82 | 18 |
| sky130_fd_sc_hd__nand2_1/Y_high_when_A&!B/tt | admitted | 6.73 | 1 |

## Error by cell pair, edge and length

Each row is the worst over its points, which differ in the victim's level and the input slew; the points of the list's combinations, which take each cell's fastest arc and weakest holding state.

| aggressor | victim | aggressor edge | length (um) | worst error (mV) | worst t_peak error (ps) | points | all admitted |
| --- | --- | --- | --- | --- | --- | --- | --- |
| a21oi_1 | mux2_1 | fall | 150 | 10.31 | 15.7 | 6 | yes |
| a21oi_1 | mux2_1 | fall | 700 | 3.37 | 38.9 | 6 | yes |
| a21oi_1 | mux2_1 | fall | 1500 | 2.73 | 40.7 | 6 | yes |
| a21oi_1 | mux2_1 | rise | 150 | 2.52 | 47.7 | 6 | no |
| a21oi_1 | mux2_1 | rise | 700 | 0.60 | 84.6 | 6 | no |
| a21oi_1 | mux2_1 | rise | 1500 | 0.48 | 102.1 | 6 | no |
| buf_8 | a21oi_1 | fall | 150 | 18.33 | 17.1 | 6 | no |
| buf_8 | a21oi_1 | fall | 700 | 7.02 | 18.6 | 6 | no |
| buf_8 | a21oi_1 | fall | 1500 | 3.42 | 22.4 | 6 | no |
| buf_8 | a21oi_1 | rise | 150 | 18.91 | 6.3 | 6 | yes |
| buf_8 | a21oi_1 | rise | 700 | 9.77 | 9.2 | 6 | yes |
| buf_8 | a21oi_1 | rise | 1500 | 5.29 | 9.8 | 6 | yes |
| buf_8 | buf_8 | fall | 150 | 25.82 | 16.6 | 6 | no |
| buf_8 | buf_8 | fall | 700 | 7.68 | 13.3 | 6 | no |
| buf_8 | buf_8 | fall | 1500 | 2.68 | 12.4 | 6 | no |
| buf_8 | buf_8 | rise | 150 | 11.39 | 6.7 | 6 | no |
| buf_8 | buf_8 | rise | 700 | 5.32 | 7.0 | 6 | no |
| buf_8 | buf_8 | rise | 1500 | 2.72 | 9.4 | 6 | no |
| buf_8 | inv_2 | fall | 150 | 23.66 | 16.8 | 6 | no |
| buf_8 | inv_2 | fall | 700 | 5.88 | 16.2 | 6 | no |
| buf_8 | inv_2 | fall | 1500 | 4.89 | 16.3 | 6 | no |
| buf_8 | inv_2 | rise | 150 | 21.86 | 6.3 | 6 | yes |
| buf_8 | inv_2 | rise | 700 | 7.30 | 5.9 | 6 | yes |
| buf_8 | inv_2 | rise | 1500 | 3.92 | 6.4 | 6 | yes |
| inv_2 | buf_8 | fall | 150 | 4.82 | 13.8 | 6 | no |
| inv_2 | buf_8 | fall | 700 | 5.04 | 7.8 | 6 | no |
| inv_2 | buf_8 | fall | 1500 | 6.56 | 16.6 | 6 | no |
| inv_2 | buf_8 | rise | 150 | 1.86 | 13.6 | 6 | no |
| inv_2 | buf_8 | rise | 700 | 4.50 | 26.7 | 6 | no |
| inv_2 | buf_8 | rise | 1500 | 2.71 | 25.7 | 6 | no |
| inv_2 | inv_2 | fall | 150 | 11.12 | 12.3 | 6 | yes |
| inv_2 | inv_2 | fall | 700 | 5.13 | 8.2 | 6 | yes |
| inv_2 | inv_2 | fall | 1500 | 4.70 | 15.2 | 6 | yes |
| inv_2 | inv_2 | rise | 150 | 7.35 | 19.0 | 6 | yes |
| inv_2 | inv_2 | rise | 700 | 4.36 | 40.6 | 6 | yes |
| inv_2 | inv_2 | rise | 1500 | 2.62 | 20.1 | 6 | yes |
| mux2_1 | xor2_1 | fall | 150 | 12.49 | 14.0 | 6 | no |
| mux2_1 | xor2_1 | fall | 700 | 5.81 | 9.5 | 6 | no |
| mux2_1 | xor2_1 | fall | 1500 | 2.04 | 9.6 | 6 | no |
| mux2_1 | xor2_1 | rise | 150 | 3.76 | 32.1 | 6 | yes |
| mux2_1 | xor2_1 | rise | 700 | 1.63 | 64.7 | 6 | yes |
| mux2_1 | xor2_1 | rise | 1500 | 1.17 | 111.7 | 6 | yes |
| nand2_1 | nand3_1 | fall | 150 | 15.12 | 27.3 | 6 | yes |
| nand2_1 | nand3_1 | fall | 700 | 4.86 | 51.0 | 6 | yes |
| nand2_1 | nand3_1 | fall | 1500 | 2.41 | 47.4 | 6 | yes |
| nand2_1 | nand3_1 | rise | 150 | 11.75 | 41.7 | 6 | yes |
| nand2_1 | nand3_1 | rise | 700 | 4.32 | 96.8 | 6 | yes |
| nand2_1 | nand3_1 | rise | 1500 | 2.08 | 50.6 | 6 | yes |
| nand3_1 | a21oi_1 | fall | 150 | 11.01 | 40.9 | 6 | yes |
| nand3_1 | a21oi_1 | fall | 700 | 2.86 | 44.7 | 6 | yes |
| nand3_1 | a21oi_1 | fall | 1500 | 2.07 | 30.6 | 6 | yes |
| nand3_1 | a21oi_1 | rise | 150 | 4.36 | 36.3 | 6 | yes |
| nand3_1 | a21oi_1 | rise | 700 | 1.72 | 90.1 | 6 | yes |
| nand3_1 | a21oi_1 | rise | 1500 | 1.18 | 120.2 | 6 | yes |
| xor2_1 | inv_2 | fall | 150 | 5.50 | 26.2 | 6 | yes |
| xor2_1 | inv_2 | fall | 700 | 4.58 | 30.7 | 6 | yes |
| xor2_1 | inv_2 | fall | 1500 | 2.99 | 4.4 | 6 | yes |
| xor2_1 | inv_2 | rise | 150 | 1.40 | 8.8 | 6 | yes |
| xor2_1 | inv_2 | rise | 700 | 0.81 | 37.1 | 6 | yes |
| xor2_1 | inv_2 | rise | 1500 | 0.49 | 69.9 | 6 | yes |
| xor2_1 | nand2_1 | fall | 150 | 6.82 | 25.9 | 6 | yes |
| xor2_1 | nand2_1 | fall | 700 | 5.76 | 10.8 | 6 | yes |
| xor2_1 | nand2_1 | fall | 1500 | 2.06 | 10.5 | 6 | yes |
| xor2_1 | nand2_1 | rise | 150 | 3.19 | 31.7 | 6 | yes |
| xor2_1 | nand2_1 | rise | 700 | 0.46 | 31.0 | 6 | yes |
| xor2_1 | nand2_1 | rise | 1500 | 0.61 | 37.9 | 6 | yes |

## Part points

The points that name their arc and holding state, so that every part takes part in one point at least.

| point | model peak (mV) | linear peak (mV) | ngspice peak (mV) | error (mV) | linear error (mV) | admitted |
| --- | --- | --- | --- | --- | --- | --- |
| mux2_1/A0-X_fall_when_!A1&!S / xor2_1/X_low_when_!A&!B / 700 um / 0.2 ns | -299.4 | -298.7 | -300.6 | 1.21 | 1.96 | yes |
| buf_8/A-X_fall / nand3_1/Y_high_when_!A&!B&!C / 700 um / 0.2 ns | -941.2 | -943.8 | -939.4 | 1.88 | 4.41 | no |
| mux2_1/A0-X_fall_when_A1&!S / xor2_1/X_low_when_A&B / 700 um / 0.2 ns | -472.2 | -469.0 | -467.5 | 4.74 | 1.48 | yes |
| buf_8/A-X_fall / nand3_1/Y_high_when_A&!B&C / 700 um / 0.2 ns | -1110.0 | -1117.6 | -1108.1 | 1.92 | 9.54 | no |
| nand3_1/B-Y_rise_when_A&C / a21oi_1/Y_low_when_!A1&!A2&B1 / 700 um / 0.2 ns | 153.9 | 137.9 | 154.3 | 0.39 | 16.36 | yes |
| a21oi_1/A1-Y_rise_when_A2&!B1 / mux2_1/X_low_when_!A0&!A1&!S / 700 um / 0.2 ns | 76.4 | 69.6 | 76.0 | 0.39 | 6.44 | yes |
| xor2_1/A-X_fall_when_!B / nand2_1/Y_high_when_A&!B / 700 um / 0.2 ns | -757.1 | -735.5 | -763.8 | 6.73 | 28.37 | yes |
| nand2_1/B-Y_rise_when_A / nand3_1/Y_high_when_A&B&!C / 700 um / 0.2 ns | 322.7 | 311.8 | 318.7 | 4.06 | 6.84 | yes |
| buf_8/A-X_fall / a21oi_1/Y_low_when_A1&A2&B1 / 700 um / 0.2 ns | -766.7 | -772.2 | -762.8 | 3.83 | 9.33 | no |
| mux2_1/A1-X_fall_when_A0&S / xor2_1/X_high_when_!A&B / 700 um / 0.2 ns | -951.2 | -945.3 | -955.7 | 4.50 | 10.47 | yes |
| nand3_1/C-Y_rise_when_A&B / a21oi_1/Y_low_when_!A1&A2&B1 / 700 um / 0.2 ns | 152.8 | 137.1 | 152.5 | 0.29 | 15.40 | yes |
| a21oi_1/A2-Y_rise_when_A1&!B1 / mux2_1/X_low_when_!A0&!A1&S / 700 um / 0.2 ns | 75.8 | 69.1 | 75.1 | 0.76 | 5.95 | yes |
| xor2_1/A-X_rise_when_B / nand2_1/Y_low_when_A&B / 700 um / 0.2 ns | 135.3 | 126.3 | 135.7 | 0.38 | 9.44 | yes |
| nand2_1/A-Y_rise_when_B / nand3_1/Y_high_when_!A&!B&C / 700 um / 0.2 ns | 193.2 | 180.0 | 194.4 | 1.22 | 14.35 | yes |
| mux2_1/S-X_fall_when_!A0&A1 / xor2_1/X_low_when_A&B / 700 um / 0.2 ns | -472.5 | -469.0 | -467.5 | 4.98 | 1.49 | yes |
| a21oi_1/B1-Y_rise_when_!A1&A2 / mux2_1/X_low_when_A0&!A1&S / 700 um / 0.2 ns | 76.4 | 69.6 | 76.0 | 0.39 | 6.38 | yes |
| mux2_1/S-X_rise_when_A0&!A1 / xor2_1/X_high_when_A&!B / 700 um / 0.2 ns | 508.2 | 503.0 | 506.7 | 1.48 | 3.79 | yes |
| a21oi_1/B1-Y_rise_when_A1&!A2 / mux2_1/X_low_when_!A0&A1&!S / 700 um / 0.2 ns | 75.8 | 69.1 | 75.1 | 0.76 | 5.94 | yes |
| buf_8/A-X_rise / nand3_1/Y_high_when_A&!B&!C / 700 um / 0.2 ns | 732.1 | 743.9 | 732.8 | 0.65 | 11.15 | yes |
| nand3_1/B-Y_fall_when_A&C / a21oi_1/Y_high_when_!A1&!A2&!B1 / 700 um / 0.2 ns | -548.8 | -511.1 | -546.4 | 2.33 | 35.37 | yes |
| a21oi_1/A1-Y_fall_when_A2&!B1 / mux2_1/X_high_when_A0&A1&!S / 700 um / 0.2 ns | -539.8 | -504.8 | -539.7 | 0.09 | 34.92 | yes |
| xor2_1/A-X_rise_when_!B / nand2_1/Y_high_when_!A&!B / 700 um / 0.2 ns | 99.8 | 93.7 | 100.3 | 0.41 | 6.60 | yes |
| nand2_1/A-Y_fall_when_B / nand3_1/Y_high_when_!A&B&!C / 700 um / 0.2 ns | -301.2 | -283.3 | -303.2 | 1.96 | 19.91 | yes |
| buf_8/A-X_rise / a21oi_1/Y_low_when_A1&!A2&B1 / 700 um / 0.2 ns | 780.5 | 761.5 | 771.3 | 9.26 | 9.73 | yes |
| a21oi_1/A2-Y_fall_when_A1&!B1 / mux2_1/X_high_when_A0&A1&S / 700 um / 0.2 ns | -540.3 | -504.8 | -540.2 | 0.10 | 35.44 | yes |
| buf_8/A-X_rise / a21oi_1/Y_high_when_A1&!A2&!B1 / 700 um / 0.2 ns | 911.0 | 926.7 | 912.5 | 1.48 | 14.20 | yes |
| a21oi_1/B1-Y_fall_when_!A1&A2 / mux2_1/X_high_when_!A0&A1&S / 700 um / 0.2 ns | -763.6 | -739.1 | -765.1 | 1.52 | 26.00 | yes |
| mux2_1/A0-X_rise_when_A1&!S / xor2_1/X_high_when_!A&B / 700 um / 0.2 ns | 506.8 | 503.0 | 506.8 | 0.00 | 3.77 | yes |
| a21oi_1/B1-Y_fall_when_A1&!A2 / mux2_1/X_high_when_A0&!A1&!S / 700 um / 0.2 ns | -760.3 | -735.0 | -760.1 | 0.17 | 25.18 | yes |
| mux2_1/A1-X_rise_when_!A0&S / xor2_1/X_high_when_A&!B / 700 um / 0.2 ns | 508.3 | 502.9 | 506.7 | 1.58 | 3.79 | yes |
| mux2_1/A1-X_rise_when_A0&S / xor2_1/X_low_when_!A&!B / 700 um / 0.2 ns | 155.5 | 139.2 | 156.6 | 1.06 | 17.40 | yes |

## The worst points

| point | model peak (mV) | linear peak (mV) | ngspice peak (mV) | error (mV) | linear error (mV) | model driver end (mV) | ngspice driver end (mV) | model t_peak (ps) | ngspice t_peak (ps) | admitted |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| buf_8 fall / buf_8 held high / 150 um / 0.7 ns | -282.5 | -248.3 | -256.7 | 25.82 | 8.44 | -254.4 | -230.0 | 336.9 | 353.4 | no |
| buf_8 fall / inv_2 held low / 150 um / 0.7 ns | -326.4 | -292.7 | -302.7 | 23.66 | 9.99 | -297.9 | -276.0 | 335.7 | 352.5 | no |
| buf_8 fall / inv_2 held high / 150 um / 0.2 ns | -768.7 | -775.9 | -791.3 | 22.56 | 15.40 | -754.6 | -776.9 | 192.1 | 192.9 | no |
| buf_8 fall / inv_2 held high / 150 um / 0.7 ns | -700.3 | -657.2 | -678.4 | 21.93 | 21.23 | -686.8 | -664.9 | 342.4 | 358.1 | no |
| buf_8 rise / inv_2 held low / 150 um / 0.7 ns | 297.4 | 276.7 | 275.6 | 21.86 | 1.17 | 275.8 | 255.0 | 184.0 | 187.0 | yes |
| buf_8 rise / inv_2 held high / 150 um / 0.7 ns | 512.5 | 502.9 | 493.2 | 19.35 | 9.71 | 495.9 | 476.8 | 189.7 | 196.0 | yes |
| buf_8 rise / a21oi_1 held low / 150 um / 0.04 ns | 708.8 | 718.8 | 727.8 | 18.91 | 8.92 | 698.6 | 717.6 | 110.5 | 108.0 | yes |
| buf_8 fall / a21oi_1 held low / 150 um / 0.7 ns | -651.7 | -620.1 | -633.3 | 18.33 | 13.20 | -634.0 | -616.6 | 339.7 | 355.7 | no |
| buf_8 fall / a21oi_1 held low / 150 um / 0.2 ns | -705.0 | -716.3 | -721.2 | 16.28 | 4.90 | -684.4 | -700.3 | 189.1 | 189.7 | no |
| nand2_1 fall / nand3_1 held low / 150 um / 0.7 ns | -274.7 | -266.7 | -259.6 | 15.12 | 7.15 | -270.2 | -255.2 | 403.1 | 375.9 | yes |

## Rejected points

None.

## Histograms

The peak error of every point of each aggressor cell and edge, admitted or not, from the sign-off run made by the CI run of c44ee3f on a clean clone (`.ci/run`, empty HOME, `taskset -c 0,1`); the dashed line is the limit.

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

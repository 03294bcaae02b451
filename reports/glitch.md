# Glitch on a quiet victim

Written by `mextalk report --corner tt` from `signoff run signoff/mextalk.toml` (signoff 1.6c, verdict PASS) of commit c45305d, made by the CI run of c45305d (`.ci/run` on a clean clone, 2 cores, empty HOME, 412 s); regenerate it after a sign-off run, never edit it. The point tables are the glitch bench's record `build/signoff/mextalk/spec/glitch/tt/glitch.json` from that sign-off run.

## Sign-off's verdict on our rows

| row | figure | status |
| --- | --- | --- |
| glitch_peak | 22.2633 (at most 25) at tt | pass |
| glitch_rejected | 0 (at most 0) at tt | pass |

## What is compared

We compare the closed form with n going to infinity, driven by the fitted drivers with the aggressor's Ceff and the victim's holding chord, against ngspice runs of the kit's cells driving 100-block met2 ladders into the inv_2 receiver (4.11 fF). The points cover lengths of 150, 700, 1500 um and input slews of 0.04, 0.2 ns. Errors are absolute, in mV of the receiver's peak; t_peak is taken from the aggressor input's threshold crossing. The limit is 25 mV. In ngspice the victim's driver end went 630 mV past its rail at most (buf_8 rise / inv_2 held high / 700 um / 0.04 ns).

## Parts

Each part is an aggressor's switching arc or a victim's holding state, with its worst error over the points it takes part in. Sign-off's glitch_peak row counts only the points whose two parts are admitted and whose drivers the driver fit admitted; each part left out stands as a `left-out:glitch:` row in signoff/pending.

| part | status | worst error (mV) | points |
| --- | --- | --- | --- |
| sky130_fd_sc_hd__inv_2/A-Y_rise/tt | admitted | 19.36 | 24 |
| sky130_fd_sc_hd__inv_2/A-Y_fall/tt | admitted | 22.26 | 24 |
| sky130_fd_sc_hd__buf_8/A-X_rise/tt | left out: worst glitch peak error 30.03 mV over 24 points, past the limit of 25 mV | 30.03 | 24 |
| sky130_fd_sc_hd__buf_8/A-X_fall/tt | left out: worst glitch peak error 52.97 mV over 24 points, past the limit of 25 mV | 52.97 | 24 |
| sky130_fd_sc_hd__nand3_1/A-Y_rise_when_B&C/tt | admitted |  | 0 |
| sky130_fd_sc_hd__nand3_1/A-Y_fall_when_B&C/tt | admitted |  | 0 |
| sky130_fd_sc_hd__nand3_1/B-Y_rise_when_A&C/tt | admitted |  | 0 |
| sky130_fd_sc_hd__nand3_1/B-Y_fall_when_A&C/tt | admitted |  | 0 |
| sky130_fd_sc_hd__nand3_1/C-Y_rise_when_A&B/tt | admitted |  | 0 |
| sky130_fd_sc_hd__nand3_1/C-Y_fall_when_A&B/tt | admitted |  | 0 |
| sky130_fd_sc_hd__a21oi_1/A1-Y_rise_when_A2&!B1/tt | admitted |  | 0 |
| sky130_fd_sc_hd__a21oi_1/A1-Y_fall_when_A2&!B1/tt | admitted |  | 0 |
| sky130_fd_sc_hd__a21oi_1/A2-Y_rise_when_A1&!B1/tt | admitted |  | 0 |
| sky130_fd_sc_hd__a21oi_1/A2-Y_fall_when_A1&!B1/tt | admitted |  | 0 |
| sky130_fd_sc_hd__a21oi_1/B1-Y_rise_when_!A1&!A2/tt | admitted |  | 0 |
| sky130_fd_sc_hd__a21oi_1/B1-Y_fall_when_!A1&!A2/tt | admitted |  | 0 |
| sky130_fd_sc_hd__a21oi_1/B1-Y_rise_when_!A1&A2/tt | admitted |  | 0 |
| sky130_fd_sc_hd__a21oi_1/B1-Y_fall_when_!A1&A2/tt | admitted |  | 0 |
| sky130_fd_sc_hd__a21oi_1/B1-Y_rise_when_A1&!A2/tt | admitted |  | 0 |
| sky130_fd_sc_hd__a21oi_1/B1-Y_fall_when_A1&!A2/tt | admitted |  | 0 |
| sky130_fd_sc_hd__mux2_1/A0-X_rise_when_!A1&!S/tt | admitted |  | 0 |
| sky130_fd_sc_hd__mux2_1/A0-X_fall_when_!A1&!S/tt | admitted |  | 0 |
| sky130_fd_sc_hd__mux2_1/A0-X_rise_when_A1&!S/tt | admitted |  | 0 |
| sky130_fd_sc_hd__mux2_1/A0-X_fall_when_A1&!S/tt | admitted |  | 0 |
| sky130_fd_sc_hd__mux2_1/A1-X_rise_when_!A0&S/tt | admitted |  | 0 |
| sky130_fd_sc_hd__mux2_1/A1-X_fall_when_!A0&S/tt | admitted |  | 0 |
| sky130_fd_sc_hd__mux2_1/A1-X_rise_when_A0&S/tt | admitted |  | 0 |
| sky130_fd_sc_hd__mux2_1/A1-X_fall_when_A0&S/tt | admitted |  | 0 |
| sky130_fd_sc_hd__mux2_1/S-X_rise_when_!A0&A1/tt | admitted |  | 0 |
| sky130_fd_sc_hd__mux2_1/S-X_fall_when_!A0&A1/tt | admitted |  | 0 |
| sky130_fd_sc_hd__mux2_1/S-X_rise_when_A0&!A1/tt | admitted |  | 0 |
| sky130_fd_sc_hd__mux2_1/S-X_fall_when_A0&!A1/tt | admitted |  | 0 |
| sky130_fd_sc_hd__xor2_1/A-X_rise_when_!B/tt | admitted |  | 0 |
| sky130_fd_sc_hd__xor2_1/A-X_fall_when_!B/tt | admitted |  | 0 |
| sky130_fd_sc_hd__xor2_1/A-X_rise_when_B/tt | admitted |  | 0 |
| sky130_fd_sc_hd__xor2_1/A-X_fall_when_B/tt | admitted |  | 0 |
| sky130_fd_sc_hd__xor2_1/B-X_rise_when_!A/tt | admitted |  | 0 |
| sky130_fd_sc_hd__xor2_1/B-X_fall_when_!A/tt | admitted |  | 0 |
| sky130_fd_sc_hd__xor2_1/B-X_rise_when_A/tt | admitted |  | 0 |
| sky130_fd_sc_hd__xor2_1/B-X_fall_when_A/tt | admitted |  | 0 |
| sky130_fd_sc_hd__nand2_1/A-Y_rise_when_B/tt | admitted |  | 0 |
| sky130_fd_sc_hd__nand2_1/A-Y_fall_when_B/tt | admitted |  | 0 |
| sky130_fd_sc_hd__nand2_1/B-Y_rise_when_A/tt | admitted |  | 0 |
| sky130_fd_sc_hd__nand2_1/B-Y_fall_when_A/tt | admitted |  | 0 |
| sky130_fd_sc_hd__inv_2/Y_low_when_A/tt | left out: worst glitch peak error 30.03 mV over 24 points, past the limit of 25 mV | 30.03 | 24 |
| sky130_fd_sc_hd__inv_2/Y_high_when_!A/tt | left out: worst glitch peak error 52.97 mV over 24 points, past the limit of 25 mV | 52.97 | 24 |
| sky130_fd_sc_hd__buf_8/X_low_when_!A/tt | admitted | 22.26 | 24 |
| sky130_fd_sc_hd__buf_8/X_high_when_A/tt | admitted | 21.40 | 24 |
| sky130_fd_sc_hd__nand3_1/Y_low_when_A&B&C/tt | admitted |  | 0 |
| sky130_fd_sc_hd__nand3_1/Y_high_when_!A&!B&!C/tt | admitted |  | 0 |
| sky130_fd_sc_hd__nand3_1/Y_high_when_!A&!B&C/tt | admitted |  | 0 |
| sky130_fd_sc_hd__nand3_1/Y_high_when_!A&B&!C/tt | admitted |  | 0 |
| sky130_fd_sc_hd__nand3_1/Y_high_when_!A&B&C/tt | admitted |  | 0 |
| sky130_fd_sc_hd__nand3_1/Y_high_when_A&!B&!C/tt | admitted |  | 0 |
| sky130_fd_sc_hd__nand3_1/Y_high_when_A&!B&C/tt | admitted |  | 0 |
| sky130_fd_sc_hd__nand3_1/Y_high_when_A&B&!C/tt | admitted |  | 0 |
| sky130_fd_sc_hd__a21oi_1/Y_low_when_!A1&!A2&B1/tt | admitted |  | 0 |
| sky130_fd_sc_hd__a21oi_1/Y_low_when_!A1&A2&B1/tt | admitted |  | 0 |
| sky130_fd_sc_hd__a21oi_1/Y_low_when_A1&!A2&B1/tt | admitted |  | 0 |
| sky130_fd_sc_hd__a21oi_1/Y_low_when_A1&A2&!B1/tt | admitted |  | 0 |
| sky130_fd_sc_hd__a21oi_1/Y_low_when_A1&A2&B1/tt | admitted |  | 0 |
| sky130_fd_sc_hd__a21oi_1/Y_high_when_!A1&!A2&!B1/tt | admitted |  | 0 |
| sky130_fd_sc_hd__a21oi_1/Y_high_when_!A1&A2&!B1/tt | admitted |  | 0 |
| sky130_fd_sc_hd__a21oi_1/Y_high_when_A1&!A2&!B1/tt | admitted |  | 0 |
| sky130_fd_sc_hd__mux2_1/X_low_when_!A0&!A1&!S/tt | admitted |  | 0 |
| sky130_fd_sc_hd__mux2_1/X_low_when_!A0&!A1&S/tt | admitted |  | 0 |
| sky130_fd_sc_hd__mux2_1/X_low_when_!A0&A1&!S/tt | admitted |  | 0 |
| sky130_fd_sc_hd__mux2_1/X_low_when_A0&!A1&S/tt | admitted |  | 0 |
| sky130_fd_sc_hd__mux2_1/X_high_when_!A0&A1&S/tt | admitted |  | 0 |
| sky130_fd_sc_hd__mux2_1/X_high_when_A0&!A1&!S/tt | admitted |  | 0 |
| sky130_fd_sc_hd__mux2_1/X_high_when_A0&A1&!S/tt | admitted |  | 0 |
| sky130_fd_sc_hd__mux2_1/X_high_when_A0&A1&S/tt | admitted |  | 0 |
| sky130_fd_sc_hd__xor2_1/X_low_when_!A&!B/tt | admitted |  | 0 |
| sky130_fd_sc_hd__xor2_1/X_low_when_A&B/tt | admitted |  | 0 |
| sky130_fd_sc_hd__xor2_1/X_high_when_!A&B/tt | admitted |  | 0 |
| sky130_fd_sc_hd__xor2_1/X_high_when_A&!B/tt | admitted |  | 0 |
| sky130_fd_sc_hd__nand2_1/Y_low_when_A&B/tt | admitted |  | 0 |
| sky130_fd_sc_hd__nand2_1/Y_high_when_!A&!B/tt | admitted |  | 0 |
| sky130_fd_sc_hd__nand2_1/Y_high_when_!A&B/tt | admitted |  | 0 |
| sky130_fd_sc_hd__nand2_1/Y_high_when_A&!B/tt | admitted |  | 0 |

## Error by cell pair, edge and length

Each row is the worst over its points, which differ in the victim's level and the input slew.

| aggressor | victim | aggressor edge | length (um) | worst error (mV) | worst t_peak error (ps) | points | all admitted |
| --- | --- | --- | --- | --- | --- | --- | --- |
| buf_8 | buf_8 | fall | 150 | 16.21 | 9.3 | 4 | no |
| buf_8 | buf_8 | fall | 700 | 7.78 | 2.6 | 4 | no |
| buf_8 | buf_8 | fall | 1500 | 12.90 | 2.7 | 4 | no |
| buf_8 | buf_8 | rise | 150 | 13.44 | 3.9 | 4 | no |
| buf_8 | buf_8 | rise | 700 | 8.32 | 19.0 | 4 | no |
| buf_8 | buf_8 | rise | 1500 | 21.36 | 19.8 | 4 | no |
| buf_8 | inv_2 | fall | 150 | 52.97 | 5.4 | 4 | no |
| buf_8 | inv_2 | fall | 700 | 15.54 | 5.5 | 4 | no |
| buf_8 | inv_2 | fall | 1500 | 26.10 | 6.0 | 4 | no |
| buf_8 | inv_2 | rise | 150 | 20.90 | 1.4 | 4 | no |
| buf_8 | inv_2 | rise | 700 | 13.77 | 9.5 | 4 | no |
| buf_8 | inv_2 | rise | 1500 | 30.03 | 3.8 | 4 | no |
| inv_2 | buf_8 | fall | 150 | 21.40 | 40.7 | 4 | yes |
| inv_2 | buf_8 | fall | 700 | 20.35 | 40.4 | 4 | yes |
| inv_2 | buf_8 | fall | 1500 | 22.26 | 25.1 | 4 | yes |
| inv_2 | buf_8 | rise | 150 | 8.81 | 38.9 | 4 | yes |
| inv_2 | buf_8 | rise | 700 | 5.70 | 155.6 | 4 | yes |
| inv_2 | buf_8 | rise | 1500 | 5.14 | 262.4 | 4 | yes |
| inv_2 | inv_2 | fall | 150 | 20.85 | 32.3 | 4 | no |
| inv_2 | inv_2 | fall | 700 | 13.09 | 12.8 | 4 | no |
| inv_2 | inv_2 | fall | 1500 | 13.80 | 20.0 | 4 | no |
| inv_2 | inv_2 | rise | 150 | 19.36 | 23.1 | 4 | no |
| inv_2 | inv_2 | rise | 700 | 7.66 | 105.2 | 4 | no |
| inv_2 | inv_2 | rise | 1500 | 6.04 | 200.0 | 4 | no |

## The worst points

| point | model peak (mV) | ngspice peak (mV) | error (mV) | model driver end (mV) | ngspice driver end (mV) | model t_peak (ps) | ngspice t_peak (ps) | chord (ohm) | iterations | admitted |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| buf_8 fall / inv_2 held high / 150 um / 0.2 ns | -738.4 | -791.4 | 52.97 | -724.7 | -777.2 | 197.9 | 192.8 | 3580 | 5 | no |
| buf_8 fall / inv_2 held high / 150 um / 0.04 ns | -755.6 | -805.8 | 50.17 | -741.7 | -791.5 | 124.8 | 119.4 | 3632 | 5 | no |
| buf_8 rise / inv_2 held low / 1500 um / 0.04 ns | 647.7 | 617.7 | 30.03 | 368.1 | 345.5 | 319.5 | 315.7 | 933 | 5 | no |
| buf_8 rise / inv_2 held low / 1500 um / 0.2 ns | 647.0 | 617.2 | 29.80 | 367.7 | 345.2 | 362.6 | 359.7 | 933 | 5 | no |
| buf_8 fall / inv_2 held high / 1500 um / 0.04 ns | -1039.0 | -1012.9 | 26.10 | -857.4 | -831.3 | 312.3 | 318.3 | 3988 | 6 | no |
| buf_8 fall / inv_2 held high / 1500 um / 0.2 ns | -1038.4 | -1012.8 | 25.61 | -857.0 | -831.2 | 386.2 | 391.6 | 3986 | 6 | no |
| inv_2 fall / buf_8 held low / 1500 um / 0.2 ns | -327.8 | -305.6 | 22.26 | -67.8 | -62.8 | 437.0 | 421.1 | 175 | 3 | yes |
| inv_2 fall / buf_8 held high / 150 um / 0.2 ns | -158.9 | -137.5 | 21.40 | -142.1 | -122.7 | 108.6 | 143.0 | 569 | 3 | yes |
| buf_8 rise / buf_8 held high / 1500 um / 0.04 ns | 548.0 | 526.7 | 21.36 | 231.5 | 223.0 | 302.8 | 283.0 | 506 | 3 | no |
| buf_8 rise / buf_8 held high / 1500 um / 0.2 ns | 547.4 | 526.2 | 21.23 | 231.3 | 222.9 | 345.9 | 327.0 | 506 | 3 | no |

## Rejected points

None.

## Histograms

The peak error of every point of each aggressor cell and edge, admitted or not, from the sign-off run made by the CI run of c45305d (`.ci/run` on a clean clone, 2 cores, empty HOME, 412 s); the dashed line is the limit.

![buf_8 fall](glitch_buf_8_fall.png)
![buf_8 rise](glitch_buf_8_rise.png)
![inv_2 fall](glitch_inv_2_fall.png)
![inv_2 rise](glitch_inv_2_rise.png)

# Glitch on a quiet victim

Written by `mextalk report --corner tt` from `signoff run signoff/mextalk.toml` (signoff 1.6c, verdict PASS) of commit 98cb58f, made by the CI run of 98cb58f (`.ci/run` on a clean clone, 2 cores, empty HOME, 421 s); regenerate it after a sign-off run, never edit it. The point tables are the glitch bench's record `build/signoff/mextalk/spec/glitch/tt/glitch.json` from that sign-off run.

## Sign-off's verdict on our rows

| row | figure | status |
| --- | --- | --- |
| glitch_peak | 21.6847 (at most 25) at tt | pass |
| glitch_rejected | 0 (at most 0) at tt | pass |

## What is compared

We compare the closed form with n going to infinity, driven by the fitted drivers with the aggressor's Ceff and the victim's holding chord, against ngspice runs of the kit's cells driving 100-block met2 ladders into the inv_2 receiver (4.11 fF). The points cover lengths of 150, 700, 1500 um and input slews of 0.04, 0.2 ns. Errors are absolute, in mV of the receiver's peak; t_peak is taken from the aggressor input's threshold crossing. The limit is 25 mV. In ngspice the victim's driver end went 630 mV past its rail at most (buf_8 rise / inv_2 held high / 700 um / 0.04 ns).

## Parts

Each part is an aggressor's switching arc or a victim's holding state, with its worst error over the points it takes part in. Sign-off's glitch_peak row counts only the points whose two parts are admitted and whose drivers the driver fit admitted; each part left out stands as a `left-out:glitch:` row in signoff/pending.

| part | status | worst error (mV) | points |
| --- | --- | --- | --- |
| sky130_fd_sc_hd__inv_2/A-Y_rise/tt | admitted | 19.07 | 24 |
| sky130_fd_sc_hd__inv_2/A-Y_fall/tt | admitted | 21.68 | 24 |
| sky130_fd_sc_hd__buf_8/A-X_rise/tt | left out: worst glitch peak error 29.65 mV over 24 points, past the limit of 25 mV | 29.65 | 24 |
| sky130_fd_sc_hd__buf_8/A-X_fall/tt | left out: worst glitch peak error 55.57 mV over 24 points, past the limit of 25 mV | 55.57 | 24 |
| sky130_fd_sc_hd__inv_2/Y_low_when_A/tt | left out: worst glitch peak error 29.65 mV over 24 points, past the limit of 25 mV | 29.65 | 24 |
| sky130_fd_sc_hd__inv_2/Y_high_when_!A/tt | left out: worst glitch peak error 55.57 mV over 24 points, past the limit of 25 mV | 55.57 | 24 |
| sky130_fd_sc_hd__buf_8/X_low_when_!A/tt | admitted | 21.68 | 24 |
| sky130_fd_sc_hd__buf_8/X_high_when_A/tt | admitted | 21.31 | 24 |

## Error by cell pair, edge and length

Each row is the worst over its points, which differ in the victim's level and the input slew.

| aggressor | victim | aggressor edge | length (um) | worst error (mV) | worst t_peak error (ps) | points | all admitted |
| --- | --- | --- | --- | --- | --- | --- | --- |
| buf_8 | buf_8 | fall | 150 | 18.53 | 8.4 | 4 | no |
| buf_8 | buf_8 | fall | 700 | 6.45 | 4.1 | 4 | no |
| buf_8 | buf_8 | fall | 1500 | 12.57 | 1.8 | 4 | no |
| buf_8 | buf_8 | rise | 150 | 12.35 | 4.5 | 4 | no |
| buf_8 | buf_8 | rise | 700 | 7.23 | 19.9 | 4 | no |
| buf_8 | buf_8 | rise | 1500 | 19.82 | 21.8 | 4 | no |
| buf_8 | inv_2 | fall | 150 | 55.57 | 6.5 | 4 | no |
| buf_8 | inv_2 | fall | 700 | 15.05 | 7.4 | 4 | no |
| buf_8 | inv_2 | fall | 1500 | 26.29 | 5.2 | 4 | no |
| buf_8 | inv_2 | rise | 150 | 18.67 | 1.7 | 4 | no |
| buf_8 | inv_2 | rise | 700 | 13.21 | 10.6 | 4 | no |
| buf_8 | inv_2 | rise | 1500 | 29.65 | 4.6 | 4 | no |
| inv_2 | buf_8 | fall | 150 | 21.31 | 41.0 | 4 | yes |
| inv_2 | buf_8 | fall | 700 | 18.72 | 41.9 | 4 | yes |
| inv_2 | buf_8 | fall | 1500 | 21.68 | 26.6 | 4 | yes |
| inv_2 | buf_8 | rise | 150 | 8.57 | 38.9 | 4 | yes |
| inv_2 | buf_8 | rise | 700 | 4.77 | 156.9 | 4 | yes |
| inv_2 | buf_8 | rise | 1500 | 3.90 | 265.4 | 4 | yes |
| inv_2 | inv_2 | fall | 150 | 20.52 | 32.1 | 4 | no |
| inv_2 | inv_2 | fall | 700 | 13.26 | 14.7 | 4 | no |
| inv_2 | inv_2 | fall | 1500 | 13.89 | 20.5 | 4 | no |
| inv_2 | inv_2 | rise | 150 | 19.07 | 23.5 | 4 | no |
| inv_2 | inv_2 | rise | 700 | 6.25 | 107.4 | 4 | no |
| inv_2 | inv_2 | rise | 1500 | 4.44 | 204.4 | 4 | no |

## The worst points

| point | model peak (mV) | ngspice peak (mV) | error (mV) | model driver end (mV) | ngspice driver end (mV) | model t_peak (ps) | ngspice t_peak (ps) | chord (ohm) | iterations | admitted |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| buf_8 fall / inv_2 held high / 150 um / 0.2 ns | -735.8 | -791.4 | 55.57 | -722.1 | -777.2 | 199.3 | 192.8 | 3573 | 5 | no |
| buf_8 fall / inv_2 held high / 150 um / 0.04 ns | -753.6 | -805.8 | 52.16 | -739.8 | -791.5 | 125.4 | 119.4 | 3626 | 5 | no |
| buf_8 rise / inv_2 held low / 1500 um / 0.04 ns | 647.3 | 617.7 | 29.65 | 367.9 | 345.5 | 320.3 | 315.7 | 933 | 5 | no |
| buf_8 rise / inv_2 held low / 1500 um / 0.2 ns | 646.6 | 617.2 | 29.39 | 367.4 | 345.2 | 363.5 | 359.7 | 933 | 5 | no |
| buf_8 fall / inv_2 held high / 1500 um / 0.04 ns | -1039.2 | -1012.9 | 26.29 | -857.5 | -831.3 | 313.1 | 318.3 | 3988 | 6 | no |
| buf_8 fall / inv_2 held high / 1500 um / 0.2 ns | -1038.6 | -1012.8 | 25.77 | -857.1 | -831.2 | 387.9 | 391.6 | 3987 | 6 | no |
| inv_2 fall / buf_8 held low / 1500 um / 0.2 ns | -327.3 | -305.6 | 21.68 | -67.7 | -62.8 | 438.3 | 421.1 | 175 | 3 | yes |
| inv_2 fall / buf_8 held high / 150 um / 0.2 ns | -158.8 | -137.5 | 21.31 | -142.0 | -122.7 | 108.7 | 143.0 | 569 | 3 | yes |
| inv_2 fall / buf_8 held high / 150 um / 0.04 ns | -218.5 | -197.2 | 21.30 | -196.1 | -176.5 | 63.4 | 65.7 | 590 | 4 | yes |
| inv_2 fall / inv_2 held low / 150 um / 0.2 ns | -188.9 | -168.4 | 20.52 | -172.5 | -153.7 | 109.1 | 141.3 | 703 | 2 | no |

## Rejected points

None.

## Histograms

The peak error of every point of each aggressor cell and edge, admitted or not, from the sign-off run made by the CI run of 98cb58f (`.ci/run` on a clean clone, 2 cores, empty HOME, 421 s); the dashed line is the limit.

![buf_8 fall](glitch_buf_8_fall.png)
![buf_8 rise](glitch_buf_8_rise.png)
![inv_2 fall](glitch_inv_2_fall.png)
![inv_2 rise](glitch_inv_2_rise.png)

# The closed form against the ladder

Written by `mextalk report --corner tt` from `signoff run signoff/mextalk.toml` (signoff 1.6c, verdict PASS) of commit 0048d7e, made by the CI run of 0048d7e on a clean clone (`.ci/run`, empty HOME, `taskset -c 0,1`); regenerate it after a sign-off run, never edit it. The case table is the ladder bench's record from that sign-off run; the speed table is `build/bench/speed/tt.json` of the same run.

## Sign-off's verdict on our rows

| row | figure | status |
| --- | --- | --- |
| ladder_peak | 1.13709 (at most 2) at tt | pass |
| ladder_fine_peak | 0.963735 (at most 2) at tt | pass |
| ladder_delay | 1.39051 (at most 2) at tt | pass |
| ladder_rejected | 0 (at most 0) at tt | pass |

Each fault is planted in a copy of the project, where it must fail the row it names.

| fault | result | status |
| --- | --- | --- |
| differential_sign | caught by spec:ladder_rejected: 72 (at most 0) at tt | pass |
| swapped_driver_resistance | caught by spec:ladder_peak: 700.426 (at most 2) at tt | pass |
| defect_spread_division | caught by spec:underetch_mid_peak: 1 of 1 runs gave no value: at tt, no line 'mid_peak_err_mv = number' was printed (only: rejected_cases); see build/signoff/mextalk/faults/defect_spread_division/run/spec/underetch/tt/command.log | pass |

## Cases

The closed form with n = 20 against ngspice's 20-block ladder, and with n going to infinity against its 200-block ladder, with the same linear drivers at an input slew of 0.1 ns and receivers of 4.11 fF. A glitch run holds the victim and gives its largest excursion at the receiver; a delay run moves the victim against the aggressor and gives its last 50 % crossing after the inputs' own crossing. Errors are in % of ngspice.

| case | figure | n = 20 | 20 blocks | error % | n infinite | 200 blocks | error % | status |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| inv_2 rise / buf_8 held low / 150 um | peak (mV) | 33.428 | 33.428 | 0.001 | 32.994 | 33.038 | 0.132 |  |
| inv_2 rise / buf_8 held low / 700 um | peak (mV) | 79.722 | 79.723 | 0.000 | 77.479 | 77.704 | 0.290 |  |
| inv_2 rise / buf_8 held low / 1500 um | peak (mV) | 141.794 | 140.796 | 0.709 | 137.291 | 136.792 | 0.365 |  |
| inv_2 rise / buf_8 held high / 150 um | peak (mV) | 78.850 | 78.850 | 0.000 | 78.450 | 78.491 | 0.051 |  |
| inv_2 rise / buf_8 held high / 150 um | crossing (ps) | 131.999 | 132.000 | 0.001 | 131.942 | 131.949 | 0.005 |  |
| inv_2 rise / buf_8 held high / 700 um | peak (mV) | 131.468 | 131.469 | 0.000 | 129.448 | 129.652 | 0.157 |  |
| inv_2 rise / buf_8 held high / 700 um | crossing (ps) | 170.551 | 170.554 | 0.002 | 169.765 | 169.848 | 0.049 |  |
| inv_2 rise / buf_8 held high / 1500 um | peak (mV) | 192.579 | 191.111 | 0.768 | 188.590 | 187.574 | 0.541 |  |
| inv_2 rise / buf_8 held high / 1500 um | crossing (ps) | 232.447 | 232.117 | 0.142 | 228.307 | 228.482 | 0.077 |  |
| inv_2 fall / buf_8 held low / 150 um | peak (mV) | -73.866 | -73.867 | 0.001 | -72.950 | -73.043 | 0.126 |  |
| inv_2 fall / buf_8 held low / 150 um | crossing (ps) | 109.126 | 109.126 | 0.000 | 109.044 | 109.053 | 0.008 |  |
| inv_2 fall / buf_8 held low / 700 um | peak (mV) | -193.996 | -193.997 | 0.000 | -189.420 | -189.884 | 0.244 |  |
| inv_2 fall / buf_8 held low / 700 um | crossing (ps) | 221.867 | 221.872 | 0.002 | 220.255 | 220.423 | 0.076 |  |
| inv_2 fall / buf_8 held low / 1500 um | peak (mV) | -335.875 | -335.873 | 0.000 | -328.730 | -329.464 | 0.223 |  |
| inv_2 fall / buf_8 held low / 1500 um | crossing (ps) | 492.436 | 492.466 | 0.006 | 479.136 | 480.531 | 0.290 |  |
| inv_2 fall / buf_8 held high / 150 um | peak (mV) | -167.242 | -167.242 | 0.000 | -166.503 | -166.578 | 0.045 |  |
| inv_2 fall / buf_8 held high / 700 um | peak (mV) | -303.095 | -303.096 | 0.000 | -299.814 | -300.149 | 0.111 |  |
| inv_2 fall / buf_8 held high / 1500 um | peak (mV) | -431.840 | -431.840 | 0.000 | -427.283 | -427.758 | 0.111 |  |
| buf_8 rise / inv_2 held low / 150 um | peak (mV) | 296.908 | 296.909 | 0.000 | 296.183 | 296.256 | 0.025 |  |
| buf_8 rise / inv_2 held low / 700 um | peak (mV) | 484.706 | 484.706 | 0.000 | 482.774 | 482.978 | 0.042 |  |
| buf_8 rise / inv_2 held low / 1500 um | peak (mV) | 609.873 | 609.828 | 0.007 | 610.293 | 610.227 | 0.011 |  |
| buf_8 rise / inv_2 held high / 150 um | peak (mV) | 559.192 | 559.191 | 0.000 | 559.106 | 559.115 | 0.002 |  |
| buf_8 rise / inv_2 held high / 150 um | crossing (ps) | 103.284 | 103.284 | 0.000 | 103.166 | 103.178 | 0.011 |  |
| buf_8 rise / inv_2 held high / 700 um | peak (mV) | 742.932 | 742.932 | 0.000 | 744.206 | 744.088 | 0.016 |  |
| buf_8 rise / inv_2 held high / 700 um | crossing (ps) | 306.151 | 306.154 | 0.001 | 304.372 | 304.553 | 0.060 |  |
| buf_8 rise / inv_2 held high / 1500 um | peak (mV) | 806.947 | 807.103 | 0.019 | 811.654 | 811.366 | 0.035 |  |
| buf_8 rise / inv_2 held high / 1500 um | crossing (ps) | 628.369 | 628.382 | 0.002 | 619.504 | 620.403 | 0.145 |  |
| buf_8 fall / inv_2 held low / 150 um | peak (mV) | -412.588 | -412.590 | 0.000 | -411.832 | -411.910 | 0.019 |  |
| buf_8 fall / inv_2 held low / 150 um | crossing (ps) | 203.614 | 203.614 | 0.000 | 203.504 | 203.516 | 0.006 |  |
| buf_8 fall / inv_2 held low / 700 um | peak (mV) | -727.634 | -727.607 | 0.004 | -730.460 | -730.176 | 0.039 |  |
| buf_8 fall / inv_2 held low / 700 um | crossing (ps) | 617.696 | 617.695 | 0.000 | 615.424 | 615.654 | 0.037 |  |
| buf_8 fall / inv_2 held low / 1500 um | peak (mV) | -776.469 | -776.491 | 0.003 | -784.098 | -783.328 | 0.098 |  |
| buf_8 fall / inv_2 held low / 1500 um | crossing (ps) | 1282.472 | 1280.261 | 0.173 | 1272.683 | 1271.518 | 0.092 |  |
| buf_8 fall / inv_2 held high / 150 um | peak (mV) | -685.644 | -685.643 | 0.000 | -685.684 | -685.681 | 0.001 |  |
| buf_8 fall / inv_2 held high / 700 um | peak (mV) | -934.436 | -934.574 | 0.015 | -939.206 | -938.893 | 0.033 |  |
| buf_8 fall / inv_2 held high / 1500 um | peak (mV) | -940.545 | -941.893 | 0.143 | -949.777 | -950.463 | 0.072 |  |
| inv_2 rise / buf_8 held low / 150 um / 2 aggressors | peak (mV) | 66.158 | 66.158 | 0.001 | 65.310 | 65.396 | 0.130 |  |
| inv_2 rise / buf_8 held low / 700 um / 2 aggressors | peak (mV) | 155.201 | 155.202 | 0.001 | 150.994 | 151.418 | 0.280 |  |
| inv_2 rise / buf_8 held low / 1500 um / 2 aggressors | peak (mV) | 269.087 | 266.916 | 0.813 | 261.140 | 259.870 | 0.489 |  |
| inv_2 fall / buf_8 held low / 150 um / 2 aggressors | peak (mV) | -143.873 | -143.874 | 0.001 | -142.150 | -142.324 | 0.122 |  |
| inv_2 fall / buf_8 held low / 150 um / 2 aggressors | crossing (ps) | 122.854 | 122.855 | 0.001 | 122.696 | 122.713 | 0.014 |  |
| inv_2 fall / buf_8 held low / 700 um / 2 aggressors | peak (mV) | -359.212 | -359.214 | 0.000 | -351.614 | -352.388 | 0.220 |  |
| inv_2 fall / buf_8 held low / 700 um / 2 aggressors | crossing (ps) | 365.528 | 365.530 | 0.000 | 361.215 | 361.652 | 0.121 |  |
| inv_2 fall / buf_8 held low / 1500 um / 2 aggressors | peak (mV) | -582.706 | -582.687 | 0.003 | -572.530 | -573.568 | 0.181 |  |
| inv_2 fall / buf_8 held low / 1500 um / 2 aggressors | crossing (ps) | 885.690 | 885.701 | 0.001 | 867.387 | 869.233 | 0.212 |  |
| buf_8 fall / inv_2 held high / 150 um / 2 aggressors | peak (mV) | -991.374 | -991.371 | 0.000 | -991.481 | -991.470 | 0.001 |  |
| buf_8 fall / inv_2 held high / 700 um / 2 aggressors | peak (mV) | -1243.651 | -1243.891 | 0.019 | -1248.282 | -1248.100 | 0.015 |  |
| buf_8 fall / inv_2 held high / 1500 um / 2 aggressors | peak (mV) | -1264.856 | -1265.592 | 0.058 | -1274.364 | -1274.151 | 0.017 |  |
| buf_8 rise / inv_2 held high / 150 um / 2 aggressors | peak (mV) | 850.416 | 850.414 | 0.000 | 850.358 | 850.363 | 0.001 |  |
| buf_8 rise / inv_2 held high / 150 um / 2 aggressors | crossing (ps) | 132.261 | 132.261 | 0.000 | 132.076 | 132.095 | 0.014 |  |
| buf_8 rise / inv_2 held high / 700 um / 2 aggressors | peak (mV) | 1056.539 | 1056.557 | 0.002 | 1058.104 | 1057.976 | 0.012 |  |
| buf_8 rise / inv_2 held high / 700 um / 2 aggressors | crossing (ps) | 417.992 | 417.996 | 0.001 | 414.099 | 414.492 | 0.095 |  |
| buf_8 rise / inv_2 held high / 1500 um / 2 aggressors | peak (mV) | 1130.932 | 1131.128 | 0.017 | 1136.155 | 1135.857 | 0.026 |  |
| buf_8 rise / inv_2 held high / 1500 um / 2 aggressors | crossing (ps) | 983.058 | 983.059 | 0.000 | 964.381 | 966.247 | 0.193 |  |
| inv_2 fall / buf_8 held high / 150 um / 4 aggressors | peak (mV) | -536.630 | -536.632 | 0.000 | -534.842 | -535.024 | 0.034 |  |
| inv_2 fall / buf_8 held high / 700 um / 4 aggressors | peak (mV) | -841.251 | -841.251 | 0.000 | -835.859 | -836.418 | 0.067 |  |
| inv_2 fall / buf_8 held high / 1500 um / 4 aggressors | peak (mV) | -1057.411 | -1057.273 | 0.013 | -1052.726 | -1053.093 | 0.035 |  |
| inv_2 rise / buf_8 held high / 150 um / 4 aggressors | peak (mV) | 286.632 | 286.634 | 0.000 | 285.350 | 285.480 | 0.046 |  |
| inv_2 rise / buf_8 held high / 150 um / 4 aggressors | crossing (ps) | 140.681 | 140.684 | 0.002 | 140.510 | 140.530 | 0.014 |  |
| inv_2 rise / buf_8 held high / 700 um / 4 aggressors | peak (mV) | 449.543 | 449.545 | 0.000 | 443.977 | 444.542 | 0.127 |  |
| inv_2 rise / buf_8 held high / 700 um / 4 aggressors | crossing (ps) | 241.087 | 241.060 | 0.011 | 236.127 | 236.574 | 0.189 |  |
| inv_2 rise / buf_8 held high / 1500 um / 4 aggressors | peak (mV) | 614.210 | 607.304 | 1.137 | 604.935 | 599.161 | 0.964 |  |
| inv_2 rise / buf_8 held high / 1500 um / 4 aggressors | crossing (ps) | 1109.870 | 1094.649 | 1.391 | 1028.856 | 1020.888 | 0.780 |  |
| buf_8 rise / inv_2 held low / 150 um / 4 aggressors | peak (mV) | 804.828 | 804.828 | 0.000 | 803.664 | 803.784 | 0.015 |  |
| buf_8 rise / inv_2 held low / 700 um / 4 aggressors | peak (mV) | 1106.716 | 1106.698 | 0.002 | 1105.429 | 1105.562 | 0.012 |  |
| buf_8 rise / inv_2 held low / 1500 um / 4 aggressors | peak (mV) | 1254.762 | 1253.882 | 0.070 | 1257.075 | 1255.922 | 0.092 |  |
| buf_8 fall / inv_2 held low / 150 um / 4 aggressors | peak (mV) | -989.354 | -989.353 | 0.000 | -988.505 | -988.595 | 0.009 |  |
| buf_8 fall / inv_2 held low / 150 um / 4 aggressors | crossing (ps) | 351.073 | 351.074 | 0.000 | 350.717 | 350.752 | 0.010 |  |
| buf_8 fall / inv_2 held low / 700 um / 4 aggressors | peak (mV) | -1359.770 | -1359.342 | 0.032 | -1363.725 | -1362.906 | 0.060 |  |
| buf_8 fall / inv_2 held low / 700 um / 4 aggressors | crossing (ps) | 1375.659 | 1375.662 | 0.000 | 1367.888 | 1368.666 | 0.057 |  |
| buf_8 fall / inv_2 held low / 1500 um / 4 aggressors | peak (mV) | -1413.915 | -1411.394 | 0.179 | -1422.050 | -1418.512 | 0.249 |  |
| buf_8 fall / inv_2 held low / 1500 um / 4 aggressors | crossing (ps) | 3173.418 | 3158.603 | 0.469 | 3137.507 | 3126.544 | 0.351 |  |

Rejected cases:

None.

## Speed

Each time is the median of 5 runs on one machine, in one process. ngspice's time is alterparam, reset, the transient of the 20-block deck (relative tolerance 1e-6) and the measure, with the deck sourced once beforehand; the closed form's is building the pair, its poles and residues, and the same figure. The median ratio is 24.5.

| case | run | closed form (ms) | ngspice (ms) | ratio |
| --- | --- | --- | --- | --- |
| inv_2 rise / buf_8 held low / 150 um | glitch | 3.20 | 56.60 | 17.7 |
| inv_2 rise / buf_8 held low / 700 um | glitch | 2.40 | 52.75 | 22.0 |
| inv_2 rise / buf_8 held low / 1500 um | glitch | 2.44 | 52.49 | 21.5 |
| inv_2 rise / buf_8 held high / 150 um | glitch | 2.55 | 57.07 | 22.4 |
| inv_2 rise / buf_8 held high / 150 um | delay | 4.20 | 56.92 | 13.6 |
| inv_2 rise / buf_8 held high / 700 um | glitch | 2.39 | 53.10 | 22.2 |
| inv_2 rise / buf_8 held high / 700 um | delay | 3.98 | 53.34 | 13.4 |
| inv_2 rise / buf_8 held high / 1500 um | glitch | 2.41 | 51.60 | 21.4 |
| inv_2 rise / buf_8 held high / 1500 um | delay | 3.95 | 52.78 | 13.4 |
| inv_2 fall / buf_8 held low / 150 um | glitch | 2.36 | 63.56 | 26.9 |
| inv_2 fall / buf_8 held low / 150 um | delay | 4.09 | 63.03 | 15.4 |
| inv_2 fall / buf_8 held low / 700 um | glitch | 2.33 | 54.49 | 23.4 |
| inv_2 fall / buf_8 held low / 700 um | delay | 3.86 | 54.29 | 14.1 |
| inv_2 fall / buf_8 held low / 1500 um | glitch | 2.27 | 53.02 | 23.4 |
| inv_2 fall / buf_8 held low / 1500 um | delay | 4.15 | 52.86 | 12.7 |
| inv_2 fall / buf_8 held high / 150 um | glitch | 2.47 | 63.80 | 25.8 |
| inv_2 fall / buf_8 held high / 700 um | glitch | 2.30 | 54.31 | 23.6 |
| inv_2 fall / buf_8 held high / 1500 um | glitch | 2.42 | 52.67 | 21.8 |
| buf_8 rise / inv_2 held low / 150 um | glitch | 2.52 | 68.33 | 27.1 |
| buf_8 rise / inv_2 held low / 700 um | glitch | 2.48 | 56.47 | 22.8 |
| buf_8 rise / inv_2 held low / 1500 um | glitch | 2.41 | 53.05 | 22.0 |
| buf_8 rise / inv_2 held high / 150 um | glitch | 2.58 | 63.27 | 24.5 |
| buf_8 rise / inv_2 held high / 150 um | delay | 4.11 | 63.86 | 15.5 |
| buf_8 rise / inv_2 held high / 700 um | glitch | 2.50 | 54.86 | 22.0 |
| buf_8 rise / inv_2 held high / 700 um | delay | 3.88 | 54.80 | 14.1 |
| buf_8 rise / inv_2 held high / 1500 um | glitch | 2.52 | 52.72 | 20.9 |
| buf_8 rise / inv_2 held high / 1500 um | delay | 3.92 | 52.43 | 13.4 |
| buf_8 fall / inv_2 held low / 150 um | glitch | 2.42 | 70.94 | 29.3 |
| buf_8 fall / inv_2 held low / 150 um | delay | 4.27 | 57.00 | 13.3 |
| buf_8 fall / inv_2 held low / 700 um | glitch | 2.52 | 57.31 | 22.8 |
| buf_8 fall / inv_2 held low / 700 um | delay | 4.19 | 54.03 | 12.9 |
| buf_8 fall / inv_2 held low / 1500 um | glitch | 2.44 | 54.97 | 22.5 |
| buf_8 fall / inv_2 held low / 1500 um | delay | 3.98 | 54.06 | 13.6 |
| buf_8 fall / inv_2 held high / 150 um | glitch | 2.56 | 63.18 | 24.7 |
| buf_8 fall / inv_2 held high / 700 um | glitch | 2.60 | 56.18 | 21.6 |
| buf_8 fall / inv_2 held high / 1500 um | glitch | 2.47 | 56.47 | 22.8 |
| inv_2 rise / buf_8 held low / 150 um / 2 aggressors | glitch | 2.44 | 85.21 | 34.9 |
| inv_2 rise / buf_8 held low / 700 um / 2 aggressors | glitch | 2.41 | 80.52 | 33.3 |
| inv_2 rise / buf_8 held low / 1500 um / 2 aggressors | glitch | 2.46 | 79.90 | 32.5 |
| inv_2 fall / buf_8 held low / 150 um / 2 aggressors | glitch | 2.43 | 98.58 | 40.6 |
| inv_2 fall / buf_8 held low / 150 um / 2 aggressors | delay | 4.08 | 100.02 | 24.5 |
| inv_2 fall / buf_8 held low / 700 um / 2 aggressors | glitch | 2.34 | 85.81 | 36.7 |
| inv_2 fall / buf_8 held low / 700 um / 2 aggressors | delay | 4.05 | 84.63 | 20.9 |
| inv_2 fall / buf_8 held low / 1500 um / 2 aggressors | glitch | 2.36 | 82.51 | 35.0 |
| inv_2 fall / buf_8 held low / 1500 um / 2 aggressors | delay | 4.17 | 85.44 | 20.5 |
| buf_8 fall / inv_2 held high / 150 um / 2 aggressors | glitch | 2.76 | 97.81 | 35.5 |
| buf_8 fall / inv_2 held high / 700 um / 2 aggressors | glitch | 2.53 | 87.17 | 34.5 |
| buf_8 fall / inv_2 held high / 1500 um / 2 aggressors | glitch | 2.55 | 87.40 | 34.3 |
| buf_8 rise / inv_2 held high / 150 um / 2 aggressors | glitch | 2.75 | 96.45 | 35.0 |
| buf_8 rise / inv_2 held high / 150 um / 2 aggressors | delay | 4.17 | 98.83 | 23.7 |
| buf_8 rise / inv_2 held high / 700 um / 2 aggressors | glitch | 2.58 | 84.37 | 32.7 |
| buf_8 rise / inv_2 held high / 700 um / 2 aggressors | delay | 4.11 | 85.10 | 20.7 |
| buf_8 rise / inv_2 held high / 1500 um / 2 aggressors | glitch | 2.52 | 83.09 | 32.9 |
| buf_8 rise / inv_2 held high / 1500 um / 2 aggressors | delay | 4.09 | 81.83 | 20.0 |
| inv_2 fall / buf_8 held high / 150 um / 4 aggressors | glitch | 2.47 | 192.38 | 78.0 |
| inv_2 fall / buf_8 held high / 700 um / 4 aggressors | glitch | 2.49 | 169.88 | 68.1 |
| inv_2 fall / buf_8 held high / 1500 um / 4 aggressors | glitch | 2.38 | 168.70 | 70.9 |
| inv_2 rise / buf_8 held high / 150 um / 4 aggressors | glitch | 2.43 | 178.07 | 73.3 |
| inv_2 rise / buf_8 held high / 150 um / 4 aggressors | delay | 4.05 | 183.22 | 45.2 |
| inv_2 rise / buf_8 held high / 700 um / 4 aggressors | glitch | 2.44 | 168.92 | 69.3 |
| inv_2 rise / buf_8 held high / 700 um / 4 aggressors | delay | 3.96 | 172.78 | 43.6 |
| inv_2 rise / buf_8 held high / 1500 um / 4 aggressors | glitch | 2.46 | 171.01 | 69.5 |
| inv_2 rise / buf_8 held high / 1500 um / 4 aggressors | delay | 4.17 | 178.44 | 42.8 |
| buf_8 rise / inv_2 held low / 150 um / 4 aggressors | glitch | 2.54 | 213.33 | 83.8 |
| buf_8 rise / inv_2 held low / 700 um / 4 aggressors | glitch | 2.81 | 177.78 | 63.2 |
| buf_8 rise / inv_2 held low / 1500 um / 4 aggressors | glitch | 2.51 | 169.28 | 67.3 |
| buf_8 fall / inv_2 held low / 150 um / 4 aggressors | glitch | 2.46 | 221.54 | 90.1 |
| buf_8 fall / inv_2 held low / 150 um / 4 aggressors | delay | 4.58 | 189.35 | 41.4 |
| buf_8 fall / inv_2 held low / 700 um / 4 aggressors | glitch | 2.49 | 187.45 | 75.3 |
| buf_8 fall / inv_2 held low / 700 um / 4 aggressors | delay | 7.24 | 300.99 | 41.6 |
| buf_8 fall / inv_2 held low / 1500 um / 4 aggressors | glitch | 4.41 | 275.53 | 62.4 |
| buf_8 fall / inv_2 held low / 1500 um / 4 aggressors | delay | 4.16 | 180.71 | 43.4 |

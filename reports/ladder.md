# The closed form against the ladder

Written by `mextalk report --corner tt` from `signoff run signoff/mextalk.toml` (signoff 1.6c, verdict PASS) of commit c44ee3f, made by the CI run of c44ee3f on a clean clone (`.ci/run`, empty HOME, `taskset -c 0,1`); regenerate it after a sign-off run, never edit it. The case table is the ladder bench's record from that sign-off run; the speed table is `build/bench/speed/tt.json` of the same run.

## Sign-off's verdict on our rows

| row | figure | status |
| --- | --- | --- |
| ladder_peak | 0.178609 (at most 2) at tt | pass |
| ladder_fine_peak | 0.330294 (at most 2) at tt | pass |
| ladder_delay | 0.0537034 (at most 2) at tt | pass |
| ladder_rejected | 0 (at most 0) at tt | pass |

Each fault is planted in a copy of the project, where it must fail the row it names.

| fault | result | status |
| --- | --- | --- |
| differential_sign | caught by spec:ladder_rejected: 72 (at most 0) at tt | pass |
| swapped_driver_resistance | caught by spec:ladder_peak: 700.426 (at most 2) at tt | pass |
| coupling_unit_scale | caught by spec:dcalc_err: 92089.7 (at most 10) at tt | pass |
| defect_spread_division | caught by spec:underetch_mid_peak: 1 of 1 runs gave no value: at tt, no line 'mid_peak_err_mv = number' was printed (only: rejected_cases); see build/signoff/mextalk/faults/defect_spread_division/run/spec/underetch/tt/command.log | pass |

## Cases

The closed form with n = 20 against ngspice's 20-block ladder, and with n going to infinity against its 200-block ladder, with the same linear drivers at an input slew of 0.1 ns and receivers of 4.11 fF. A glitch run holds the victim and gives its largest excursion at the receiver; a delay run moves the victim against the aggressor and gives its last 50 % crossing after the inputs' own crossing. Errors are in % of ngspice.

| case | figure | n = 20 | 20 blocks | error % | n infinite | 200 blocks | error % | status |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| inv_2 rise / buf_8 held low / 150 um | peak (mV) | 33.428 | 33.428 | 0.001 | 32.994 | 33.038 | 0.132 |  |
| inv_2 rise / buf_8 held low / 700 um | peak (mV) | 79.722 | 79.723 | 0.000 | 77.479 | 77.704 | 0.290 |  |
| inv_2 rise / buf_8 held low / 1500 um | peak (mV) | 141.794 | 141.794 | 0.000 | 137.291 | 137.746 | 0.330 |  |
| inv_2 rise / buf_8 held high / 150 um | peak (mV) | 78.850 | 78.850 | 0.000 | 78.450 | 78.491 | 0.051 |  |
| inv_2 rise / buf_8 held high / 150 um | crossing (ps) | 131.999 | 132.000 | 0.001 | 131.942 | 131.949 | 0.005 |  |
| inv_2 rise / buf_8 held high / 700 um | peak (mV) | 131.468 | 131.469 | 0.000 | 129.448 | 129.652 | 0.157 |  |
| inv_2 rise / buf_8 held high / 700 um | crossing (ps) | 170.551 | 170.555 | 0.002 | 169.765 | 169.848 | 0.049 |  |
| inv_2 rise / buf_8 held high / 1500 um | peak (mV) | 192.579 | 192.580 | 0.000 | 188.590 | 188.994 | 0.214 |  |
| inv_2 rise / buf_8 held high / 1500 um | crossing (ps) | 232.447 | 232.572 | 0.054 | 228.307 | 228.905 | 0.261 |  |
| inv_2 fall / buf_8 held low / 150 um | peak (mV) | -73.866 | -73.867 | 0.001 | -72.950 | -73.043 | 0.126 |  |
| inv_2 fall / buf_8 held low / 150 um | crossing (ps) | 109.126 | 109.126 | 0.000 | 109.044 | 109.053 | 0.008 |  |
| inv_2 fall / buf_8 held low / 700 um | peak (mV) | -193.996 | -193.997 | 0.000 | -189.420 | -189.884 | 0.244 |  |
| inv_2 fall / buf_8 held low / 700 um | crossing (ps) | 221.867 | 221.870 | 0.001 | 220.255 | 220.421 | 0.075 |  |
| inv_2 fall / buf_8 held low / 1500 um | peak (mV) | -335.875 | -335.873 | 0.000 | -328.730 | -329.464 | 0.223 |  |
| inv_2 fall / buf_8 held low / 1500 um | crossing (ps) | 492.436 | 492.467 | 0.006 | 479.136 | 480.531 | 0.290 |  |
| inv_2 fall / buf_8 held high / 150 um | peak (mV) | -167.242 | -167.242 | 0.000 | -166.503 | -166.578 | 0.045 |  |
| inv_2 fall / buf_8 held high / 700 um | peak (mV) | -303.095 | -303.096 | 0.000 | -299.814 | -300.149 | 0.111 |  |
| inv_2 fall / buf_8 held high / 1500 um | peak (mV) | -431.840 | -431.840 | 0.000 | -427.283 | -427.758 | 0.111 |  |
| buf_8 rise / inv_2 held low / 150 um | peak (mV) | 296.908 | 296.909 | 0.000 | 296.183 | 296.256 | 0.025 |  |
| buf_8 rise / inv_2 held low / 700 um | peak (mV) | 484.706 | 484.706 | 0.000 | 482.774 | 482.978 | 0.042 |  |
| buf_8 rise / inv_2 held low / 1500 um | peak (mV) | 609.873 | 609.828 | 0.007 | 610.293 | 610.227 | 0.011 |  |
| buf_8 rise / inv_2 held high / 150 um | peak (mV) | 559.192 | 559.191 | 0.000 | 559.106 | 559.115 | 0.002 |  |
| buf_8 rise / inv_2 held high / 150 um | crossing (ps) | 103.284 | 103.284 | 0.000 | 103.166 | 103.178 | 0.012 |  |
| buf_8 rise / inv_2 held high / 700 um | peak (mV) | 742.932 | 742.933 | 0.000 | 744.206 | 744.089 | 0.016 |  |
| buf_8 rise / inv_2 held high / 700 um | crossing (ps) | 306.151 | 306.155 | 0.001 | 304.372 | 304.554 | 0.060 |  |
| buf_8 rise / inv_2 held high / 1500 um | peak (mV) | 806.947 | 807.102 | 0.019 | 811.654 | 811.365 | 0.036 |  |
| buf_8 rise / inv_2 held high / 1500 um | crossing (ps) | 628.369 | 628.382 | 0.002 | 619.504 | 620.403 | 0.145 |  |
| buf_8 fall / inv_2 held low / 150 um | peak (mV) | -412.588 | -412.590 | 0.000 | -411.832 | -411.910 | 0.019 |  |
| buf_8 fall / inv_2 held low / 150 um | crossing (ps) | 203.614 | 203.615 | 0.001 | 203.504 | 203.517 | 0.006 |  |
| buf_8 fall / inv_2 held low / 700 um | peak (mV) | -727.634 | -727.607 | 0.004 | -730.460 | -730.176 | 0.039 |  |
| buf_8 fall / inv_2 held low / 700 um | crossing (ps) | 617.696 | 617.696 | 0.000 | 615.424 | 615.654 | 0.037 |  |
| buf_8 fall / inv_2 held low / 1500 um | peak (mV) | -776.469 | -776.491 | 0.003 | -784.098 | -783.328 | 0.098 |  |
| buf_8 fall / inv_2 held low / 1500 um | crossing (ps) | 1282.472 | 1282.476 | 0.000 | 1272.683 | 1273.664 | 0.077 |  |
| buf_8 fall / inv_2 held high / 150 um | peak (mV) | -685.644 | -685.643 | 0.000 | -685.684 | -685.681 | 0.001 |  |
| buf_8 fall / inv_2 held high / 700 um | peak (mV) | -934.436 | -934.574 | 0.015 | -939.206 | -938.893 | 0.033 |  |
| buf_8 fall / inv_2 held high / 1500 um | peak (mV) | -940.545 | -941.893 | 0.143 | -949.777 | -950.463 | 0.072 |  |
| inv_2 rise / buf_8 held low / 150 um / 2 aggressors | peak (mV) | 66.158 | 66.158 | 0.001 | 65.310 | 65.396 | 0.130 |  |
| inv_2 rise / buf_8 held low / 700 um / 2 aggressors | peak (mV) | 155.201 | 155.202 | 0.001 | 150.994 | 151.418 | 0.280 |  |
| inv_2 rise / buf_8 held low / 1500 um / 2 aggressors | peak (mV) | 269.087 | 269.088 | 0.000 | 261.140 | 261.946 | 0.308 |  |
| inv_2 fall / buf_8 held low / 150 um / 2 aggressors | peak (mV) | -143.873 | -143.874 | 0.001 | -142.150 | -142.324 | 0.122 |  |
| inv_2 fall / buf_8 held low / 150 um / 2 aggressors | crossing (ps) | 122.854 | 122.855 | 0.001 | 122.696 | 122.713 | 0.014 |  |
| inv_2 fall / buf_8 held low / 700 um / 2 aggressors | peak (mV) | -359.212 | -359.214 | 0.000 | -351.614 | -352.388 | 0.220 |  |
| inv_2 fall / buf_8 held low / 700 um / 2 aggressors | crossing (ps) | 365.528 | 365.530 | 0.000 | 361.215 | 361.651 | 0.121 |  |
| inv_2 fall / buf_8 held low / 1500 um / 2 aggressors | peak (mV) | -582.706 | -582.687 | 0.003 | -572.530 | -573.568 | 0.181 |  |
| inv_2 fall / buf_8 held low / 1500 um / 2 aggressors | crossing (ps) | 885.690 | 885.701 | 0.001 | 867.387 | 869.234 | 0.212 |  |
| buf_8 fall / inv_2 held high / 150 um / 2 aggressors | peak (mV) | -991.374 | -991.371 | 0.000 | -991.481 | -991.470 | 0.001 |  |
| buf_8 fall / inv_2 held high / 700 um / 2 aggressors | peak (mV) | -1243.651 | -1243.891 | 0.019 | -1248.282 | -1248.100 | 0.015 |  |
| buf_8 fall / inv_2 held high / 1500 um / 2 aggressors | peak (mV) | -1264.856 | -1265.592 | 0.058 | -1274.364 | -1274.151 | 0.017 |  |
| buf_8 rise / inv_2 held high / 150 um / 2 aggressors | peak (mV) | 850.416 | 850.414 | 0.000 | 850.358 | 850.363 | 0.001 |  |
| buf_8 rise / inv_2 held high / 150 um / 2 aggressors | crossing (ps) | 132.261 | 132.261 | 0.000 | 132.076 | 132.095 | 0.014 |  |
| buf_8 rise / inv_2 held high / 700 um / 2 aggressors | peak (mV) | 1056.539 | 1056.557 | 0.002 | 1058.104 | 1057.976 | 0.012 |  |
| buf_8 rise / inv_2 held high / 700 um / 2 aggressors | crossing (ps) | 417.992 | 417.996 | 0.001 | 414.099 | 414.492 | 0.095 |  |
| buf_8 rise / inv_2 held high / 1500 um / 2 aggressors | peak (mV) | 1130.932 | 1131.128 | 0.017 | 1136.155 | 1135.858 | 0.026 |  |
| buf_8 rise / inv_2 held high / 1500 um / 2 aggressors | crossing (ps) | 983.058 | 983.060 | 0.000 | 964.381 | 966.244 | 0.193 |  |
| inv_2 fall / buf_8 held high / 150 um / 4 aggressors | peak (mV) | -536.630 | -536.632 | 0.000 | -534.842 | -535.024 | 0.034 |  |
| inv_2 fall / buf_8 held high / 700 um / 4 aggressors | peak (mV) | -841.251 | -841.251 | 0.000 | -835.859 | -836.418 | 0.067 |  |
| inv_2 fall / buf_8 held high / 1500 um / 4 aggressors | peak (mV) | -1057.411 | -1057.273 | 0.013 | -1052.726 | -1053.093 | 0.035 |  |
| inv_2 rise / buf_8 held high / 150 um / 4 aggressors | peak (mV) | 286.632 | 286.634 | 0.000 | 285.350 | 285.480 | 0.046 |  |
| inv_2 rise / buf_8 held high / 150 um / 4 aggressors | crossing (ps) | 140.681 | 140.684 | 0.002 | 140.510 | 140.529 | 0.013 |  |
| inv_2 rise / buf_8 held high / 700 um / 4 aggressors | peak (mV) | 449.543 | 449.545 | 0.000 | 443.977 | 444.542 | 0.127 |  |
| inv_2 rise / buf_8 held high / 700 um / 4 aggressors | crossing (ps) | 241.087 | 241.075 | 0.005 | 236.127 | 236.574 | 0.189 |  |
| inv_2 rise / buf_8 held high / 1500 um / 4 aggressors | peak (mV) | 614.210 | 614.210 | 0.000 | 604.935 | 605.885 | 0.157 |  |
| inv_2 rise / buf_8 held high / 1500 um / 4 aggressors | crossing (ps) | 1109.870 | 1109.846 | 0.002 | 1028.856 | 1037.248 | 0.809 |  |
| buf_8 rise / inv_2 held low / 150 um / 4 aggressors | peak (mV) | 804.828 | 804.828 | 0.000 | 803.664 | 803.784 | 0.015 |  |
| buf_8 rise / inv_2 held low / 700 um / 4 aggressors | peak (mV) | 1106.716 | 1106.698 | 0.002 | 1105.429 | 1105.561 | 0.012 |  |
| buf_8 rise / inv_2 held low / 1500 um / 4 aggressors | peak (mV) | 1254.762 | 1253.884 | 0.070 | 1257.075 | 1255.918 | 0.092 |  |
| buf_8 fall / inv_2 held low / 150 um / 4 aggressors | peak (mV) | -989.354 | -989.353 | 0.000 | -988.505 | -988.595 | 0.009 |  |
| buf_8 fall / inv_2 held low / 150 um / 4 aggressors | crossing (ps) | 351.073 | 351.073 | 0.000 | 350.717 | 350.752 | 0.010 |  |
| buf_8 fall / inv_2 held low / 700 um / 4 aggressors | peak (mV) | -1359.770 | -1359.342 | 0.032 | -1363.725 | -1362.906 | 0.060 |  |
| buf_8 fall / inv_2 held low / 700 um / 4 aggressors | crossing (ps) | 1375.659 | 1375.663 | 0.000 | 1367.888 | 1368.664 | 0.057 |  |
| buf_8 fall / inv_2 held low / 1500 um / 4 aggressors | peak (mV) | -1413.915 | -1411.394 | 0.179 | -1422.050 | -1418.512 | 0.249 |  |
| buf_8 fall / inv_2 held low / 1500 um / 4 aggressors | crossing (ps) | 3173.418 | 3173.424 | 0.000 | 3137.507 | 3141.089 | 0.114 |  |

Rejected cases:

None.

## Speed

Each time is the median of 5 runs on one machine, in one process. ngspice's time is alterparam, reset, the transient of the 20-block deck (relative tolerance 1e-6) and the measure, with the deck sourced once beforehand; the closed form's is building the pair, its poles and residues, and the same figure. The median ratio is 25.0.

| case | run | closed form (ms) | ngspice (ms) | ratio |
| --- | --- | --- | --- | --- |
| inv_2 rise / buf_8 held low / 150 um | glitch | 2.35 | 56.54 | 24.0 |
| inv_2 rise / buf_8 held low / 700 um | glitch | 2.30 | 53.41 | 23.2 |
| inv_2 rise / buf_8 held low / 1500 um | glitch | 2.26 | 52.71 | 23.3 |
| inv_2 rise / buf_8 held high / 150 um | glitch | 2.47 | 56.06 | 22.7 |
| inv_2 rise / buf_8 held high / 150 um | delay | 3.96 | 55.98 | 14.1 |
| inv_2 rise / buf_8 held high / 700 um | glitch | 2.26 | 52.30 | 23.1 |
| inv_2 rise / buf_8 held high / 700 um | delay | 4.00 | 53.52 | 13.4 |
| inv_2 rise / buf_8 held high / 1500 um | glitch | 2.33 | 52.72 | 22.7 |
| inv_2 rise / buf_8 held high / 1500 um | delay | 4.22 | 55.98 | 13.3 |
| inv_2 fall / buf_8 held low / 150 um | glitch | 2.30 | 65.74 | 28.6 |
| inv_2 fall / buf_8 held low / 150 um | delay | 4.01 | 62.79 | 15.6 |
| inv_2 fall / buf_8 held low / 700 um | glitch | 2.19 | 54.52 | 24.9 |
| inv_2 fall / buf_8 held low / 700 um | delay | 3.71 | 55.63 | 15.0 |
| inv_2 fall / buf_8 held low / 1500 um | glitch | 2.21 | 53.57 | 24.2 |
| inv_2 fall / buf_8 held low / 1500 um | delay | 3.82 | 52.69 | 13.8 |
| inv_2 fall / buf_8 held high / 150 um | glitch | 2.51 | 64.81 | 25.8 |
| inv_2 fall / buf_8 held high / 700 um | glitch | 2.25 | 54.69 | 24.3 |
| inv_2 fall / buf_8 held high / 1500 um | glitch | 2.18 | 52.55 | 24.1 |
| buf_8 rise / inv_2 held low / 150 um | glitch | 2.29 | 67.25 | 29.3 |
| buf_8 rise / inv_2 held low / 700 um | glitch | 2.22 | 55.78 | 25.2 |
| buf_8 rise / inv_2 held low / 1500 um | glitch | 2.25 | 54.39 | 24.1 |
| buf_8 rise / inv_2 held high / 150 um | glitch | 2.56 | 67.14 | 26.3 |
| buf_8 rise / inv_2 held high / 150 um | delay | 4.53 | 75.98 | 16.8 |
| buf_8 rise / inv_2 held high / 700 um | glitch | 2.73 | 56.09 | 20.6 |
| buf_8 rise / inv_2 held high / 700 um | delay | 3.84 | 55.70 | 14.5 |
| buf_8 rise / inv_2 held high / 1500 um | glitch | 2.40 | 54.04 | 22.5 |
| buf_8 rise / inv_2 held high / 1500 um | delay | 3.83 | 52.40 | 13.7 |
| buf_8 fall / inv_2 held low / 150 um | glitch | 2.29 | 70.07 | 30.6 |
| buf_8 fall / inv_2 held low / 150 um | delay | 4.18 | 57.94 | 13.9 |
| buf_8 fall / inv_2 held low / 700 um | glitch | 2.35 | 56.95 | 24.2 |
| buf_8 fall / inv_2 held low / 700 um | delay | 3.94 | 54.25 | 13.8 |
| buf_8 fall / inv_2 held low / 1500 um | glitch | 2.25 | 54.68 | 24.3 |
| buf_8 fall / inv_2 held low / 1500 um | delay | 3.84 | 54.26 | 14.1 |
| buf_8 fall / inv_2 held high / 150 um | glitch | 2.88 | 67.73 | 23.5 |
| buf_8 fall / inv_2 held high / 700 um | glitch | 2.74 | 66.95 | 24.4 |
| buf_8 fall / inv_2 held high / 1500 um | glitch | 2.65 | 57.41 | 21.6 |
| inv_2 rise / buf_8 held low / 150 um / 2 aggressors | glitch | 2.34 | 85.31 | 36.4 |
| inv_2 rise / buf_8 held low / 700 um / 2 aggressors | glitch | 2.24 | 80.99 | 36.2 |
| inv_2 rise / buf_8 held low / 1500 um / 2 aggressors | glitch | 2.24 | 80.67 | 36.0 |
| inv_2 fall / buf_8 held low / 150 um / 2 aggressors | glitch | 2.24 | 96.06 | 42.9 |
| inv_2 fall / buf_8 held low / 150 um / 2 aggressors | delay | 3.81 | 97.99 | 25.7 |
| inv_2 fall / buf_8 held low / 700 um / 2 aggressors | glitch | 2.20 | 84.11 | 38.2 |
| inv_2 fall / buf_8 held low / 700 um / 2 aggressors | delay | 3.91 | 97.43 | 24.9 |
| inv_2 fall / buf_8 held low / 1500 um / 2 aggressors | glitch | 3.98 | 83.04 | 20.9 |
| inv_2 fall / buf_8 held low / 1500 um / 2 aggressors | delay | 4.03 | 82.38 | 20.4 |
| buf_8 fall / inv_2 held high / 150 um / 2 aggressors | glitch | 2.65 | 95.17 | 35.9 |
| buf_8 fall / inv_2 held high / 700 um / 2 aggressors | glitch | 2.49 | 85.11 | 34.2 |
| buf_8 fall / inv_2 held high / 1500 um / 2 aggressors | glitch | 2.43 | 83.27 | 34.3 |
| buf_8 rise / inv_2 held high / 150 um / 2 aggressors | glitch | 2.52 | 95.26 | 37.9 |
| buf_8 rise / inv_2 held high / 150 um / 2 aggressors | delay | 3.99 | 98.77 | 24.8 |
| buf_8 rise / inv_2 held high / 700 um / 2 aggressors | glitch | 2.44 | 83.12 | 34.1 |
| buf_8 rise / inv_2 held high / 700 um / 2 aggressors | delay | 3.96 | 114.32 | 28.8 |
| buf_8 rise / inv_2 held high / 1500 um / 2 aggressors | glitch | 4.02 | 82.36 | 20.5 |
| buf_8 rise / inv_2 held high / 1500 um / 2 aggressors | delay | 3.83 | 81.70 | 21.3 |
| inv_2 fall / buf_8 held high / 150 um / 4 aggressors | glitch | 2.30 | 190.05 | 82.6 |
| inv_2 fall / buf_8 held high / 700 um / 4 aggressors | glitch | 2.33 | 168.40 | 72.4 |
| inv_2 fall / buf_8 held high / 1500 um / 4 aggressors | glitch | 2.36 | 171.82 | 72.7 |
| inv_2 rise / buf_8 held high / 150 um / 4 aggressors | glitch | 3.02 | 190.11 | 63.0 |
| inv_2 rise / buf_8 held high / 150 um / 4 aggressors | delay | 3.96 | 180.20 | 45.5 |
| inv_2 rise / buf_8 held high / 700 um / 4 aggressors | glitch | 2.31 | 168.64 | 73.0 |
| inv_2 rise / buf_8 held high / 700 um / 4 aggressors | delay | 3.81 | 170.89 | 44.9 |
| inv_2 rise / buf_8 held high / 1500 um / 4 aggressors | glitch | 2.54 | 189.56 | 74.7 |
| inv_2 rise / buf_8 held high / 1500 um / 4 aggressors | delay | 3.93 | 172.52 | 43.9 |
| buf_8 rise / inv_2 held low / 150 um / 4 aggressors | glitch | 2.56 | 206.09 | 80.6 |
| buf_8 rise / inv_2 held low / 700 um / 4 aggressors | glitch | 2.49 | 173.07 | 69.6 |
| buf_8 rise / inv_2 held low / 1500 um / 4 aggressors | glitch | 2.64 | 174.12 | 66.0 |
| buf_8 fall / inv_2 held low / 150 um / 4 aggressors | glitch | 2.57 | 217.54 | 84.6 |
| buf_8 fall / inv_2 held low / 150 um / 4 aggressors | delay | 4.32 | 190.85 | 44.2 |
| buf_8 fall / inv_2 held low / 700 um / 4 aggressors | glitch | 2.43 | 176.42 | 72.6 |
| buf_8 fall / inv_2 held low / 700 um / 4 aggressors | delay | 3.94 | 172.33 | 43.8 |
| buf_8 fall / inv_2 held low / 1500 um / 4 aggressors | glitch | 2.37 | 171.65 | 72.5 |
| buf_8 fall / inv_2 held low / 1500 um / 4 aggressors | delay | 4.04 | 174.38 | 43.1 |

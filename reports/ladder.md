# The closed form against the ladder

Written by `mextalk report --corner tt` from `signoff run signoff/mextalk.toml` (signoff 1.6c, verdict PASS) of commit 3f940d2, made by the CI run of 3f940d2 (`.ci/run` on a clean clone, 2 cores, empty HOME, 375 s); regenerate it after a sign-off run, never edit it. The case table is the ladder bench's record from that sign-off run; the speed table is `build/bench/speed/tt.json` of the same run.

## Sign-off's verdict on our rows

| row | figure | status |
| --- | --- | --- |
| ladder_peak | 0.0902469 (at most 2) at tt | pass |
| ladder_fine_peak | 0.210244 (at most 2) at tt | pass |
| ladder_delay | 0.0117362 (at most 2) at tt | pass |
| ladder_rejected | 0 (at most 0) at tt | pass |

Each fault is planted in a copy of the project, where it must fail the row it names.

| fault | result | status |
| --- | --- | --- |
| differential_sign | caught by spec:ladder_rejected: 36 (at most 0) at tt | pass |
| swapped_driver_resistance | caught by spec:ladder_peak: 596.412 (at most 2) at tt | pass |

## Cases

The closed form with n = 20 against ngspice's 20-block ladder, and with n going to infinity against its 200-block ladder, with the same linear drivers at an input slew of 0.1 ns and receivers of 4.11 fF. A glitch run holds the victim and gives its largest excursion at the receiver; a delay run moves the victim against the aggressor and gives its last 50 % crossing after the inputs' own crossing. Errors are in % of ngspice.

| case | figure | n = 20 | 20 blocks | error % | n infinite | 200 blocks | error % | status |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| inv_2 rise / buf_8 held low / 150 um | peak (mV) | 85.092 | 85.092 | 0.001 | 84.547 | 84.602 | 0.065 |  |
| inv_2 rise / buf_8 held low / 700 um | peak (mV) | 151.116 | 151.119 | 0.002 | 148.609 | 148.866 | 0.172 |  |
| inv_2 rise / buf_8 held low / 1500 um | peak (mV) | 216.042 | 216.049 | 0.003 | 211.726 | 212.172 | 0.210 |  |
| inv_2 rise / buf_8 held high / 150 um | peak (mV) | 169.092 | 169.093 | 0.001 | 168.709 | 168.748 | 0.024 |  |
| inv_2 rise / buf_8 held high / 150 um | crossing (ps) | 134.086 | 134.089 | 0.002 | 134.031 | 134.039 | 0.006 |  |
| inv_2 rise / buf_8 held high / 700 um | peak (mV) | 242.818 | 242.822 | 0.002 | 241.130 | 241.305 | 0.073 |  |
| inv_2 rise / buf_8 held high / 700 um | crossing (ps) | 172.508 | 172.527 | 0.011 | 171.693 | 171.793 | 0.058 |  |
| inv_2 rise / buf_8 held high / 1500 um | peak (mV) | 297.539 | 297.548 | 0.003 | 294.668 | 294.972 | 0.103 |  |
| inv_2 rise / buf_8 held high / 1500 um | crossing (ps) | 237.491 | 237.519 | 0.012 | 233.731 | 234.137 | 0.173 |  |
| inv_2 fall / buf_8 held low / 150 um | peak (mV) | -148.819 | -148.819 | 0.000 | -147.993 | -148.077 | 0.056 |  |
| inv_2 fall / buf_8 held low / 150 um | crossing (ps) | 110.712 | 110.712 | 0.001 | 110.637 | 110.645 | 0.007 |  |
| inv_2 fall / buf_8 held low / 700 um | peak (mV) | -295.229 | -295.240 | 0.004 | -292.109 | -292.441 | 0.113 |  |
| inv_2 fall / buf_8 held low / 700 um | crossing (ps) | 252.056 | 252.060 | 0.001 | 250.066 | 250.271 | 0.082 |  |
| inv_2 fall / buf_8 held low / 1500 um | peak (mV) | -384.444 | -384.462 | 0.005 | -380.412 | -380.845 | 0.114 |  |
| inv_2 fall / buf_8 held low / 1500 um | crossing (ps) | 561.853 | 561.869 | 0.003 | 552.569 | 553.523 | 0.172 |  |
| inv_2 fall / buf_8 held high / 150 um | peak (mV) | -276.437 | -276.438 | 0.000 | -275.988 | -276.035 | 0.017 |  |
| inv_2 fall / buf_8 held high / 700 um | peak (mV) | -429.496 | -429.503 | 0.002 | -428.400 | -428.523 | 0.029 |  |
| inv_2 fall / buf_8 held high / 1500 um | peak (mV) | -494.146 | -494.208 | 0.013 | -493.142 | -493.326 | 0.037 |  |
| buf_8 rise / inv_2 held low / 150 um | peak (mV) | 478.121 | 478.123 | 0.001 | 478.033 | 478.045 | 0.003 |  |
| buf_8 rise / inv_2 held low / 700 um | peak (mV) | 633.407 | 633.420 | 0.002 | 634.502 | 634.413 | 0.014 |  |
| buf_8 rise / inv_2 held low / 1500 um | peak (mV) | 674.682 | 674.863 | 0.027 | 677.457 | 677.405 | 0.008 |  |
| buf_8 rise / inv_2 held high / 150 um | peak (mV) | 671.948 | 671.956 | 0.001 | 672.140 | 672.130 | 0.001 |  |
| buf_8 rise / inv_2 held high / 150 um | crossing (ps) | 121.992 | 121.992 | 0.000 | 121.891 | 121.902 | 0.009 |  |
| buf_8 rise / inv_2 held high / 700 um | peak (mV) | 831.284 | 831.303 | 0.002 | 833.324 | 833.145 | 0.022 |  |
| buf_8 rise / inv_2 held high / 700 um | crossing (ps) | 367.697 | 367.701 | 0.001 | 365.587 | 365.803 | 0.059 |  |
| buf_8 rise / inv_2 held high / 1500 um | peak (mV) | 850.787 | 850.853 | 0.008 | 855.071 | 854.725 | 0.041 |  |
| buf_8 rise / inv_2 held high / 1500 um | crossing (ps) | 806.194 | 806.203 | 0.001 | 796.439 | 797.425 | 0.124 |  |
| buf_8 fall / inv_2 held low / 150 um | peak (mV) | -566.886 | -566.892 | 0.001 | -566.890 | -566.896 | 0.001 |  |
| buf_8 fall / inv_2 held low / 150 um | crossing (ps) | 233.066 | 233.067 | 0.000 | 232.946 | 232.959 | 0.006 |  |
| buf_8 fall / inv_2 held low / 700 um | peak (mV) | -797.461 | -797.532 | 0.009 | -800.958 | -800.695 | 0.033 |  |
| buf_8 fall / inv_2 held low / 700 um | crossing (ps) | 741.513 | 741.515 | 0.000 | 738.991 | 739.245 | 0.034 |  |
| buf_8 fall / inv_2 held low / 1500 um | peak (mV) | -818.804 | -819.543 | 0.090 | -825.744 | -825.922 | 0.022 |  |
| buf_8 fall / inv_2 held low / 1500 um | crossing (ps) | 1574.387 | 1574.395 | 0.001 | 1562.984 | 1564.132 | 0.073 |  |
| buf_8 fall / inv_2 held high / 150 um | peak (mV) | -754.694 | -754.714 | 0.003 | -754.920 | -754.918 | 0.000 |  |
| buf_8 fall / inv_2 held high / 700 um | peak (mV) | -965.827 | -965.877 | 0.005 | -969.349 | -969.051 | 0.031 |  |
| buf_8 fall / inv_2 held high / 1500 um | peak (mV) | -970.276 | -970.699 | 0.044 | -977.229 | -977.058 | 0.017 |  |

Rejected cases:

None.

## Speed

Each time is the median of 5 runs on one machine, in one process. ngspice's time is alterparam, reset, the transient of the 20-block deck (relative tolerance 1e-6) and the measure, with the deck sourced once beforehand; the closed form's is building the pair, its poles and residues, and the same figure. The median ratio is 34.3.

| case | run | closed form (ms) | ngspice (ms) | ratio |
| --- | --- | --- | --- | --- |
| inv_2 rise / buf_8 held low / 150 um | glitch | 2.47 | 85.10 | 34.5 |
| inv_2 rise / buf_8 held low / 700 um | glitch | 2.36 | 73.14 | 31.0 |
| inv_2 rise / buf_8 held low / 1500 um | glitch | 2.20 | 71.08 | 32.3 |
| inv_2 rise / buf_8 held high / 150 um | glitch | 2.27 | 84.42 | 37.1 |
| inv_2 rise / buf_8 held high / 150 um | delay | 2.65 | 68.58 | 25.8 |
| inv_2 rise / buf_8 held high / 700 um | glitch | 1.66 | 56.37 | 34.0 |
| inv_2 rise / buf_8 held high / 700 um | delay | 2.99 | 62.75 | 21.0 |
| inv_2 rise / buf_8 held high / 1500 um | glitch | 2.10 | 71.44 | 34.1 |
| inv_2 rise / buf_8 held high / 1500 um | delay | 3.69 | 56.20 | 15.2 |
| inv_2 fall / buf_8 held low / 150 um | glitch | 1.51 | 73.09 | 48.5 |
| inv_2 fall / buf_8 held low / 150 um | delay | 2.47 | 73.92 | 29.9 |
| inv_2 fall / buf_8 held low / 700 um | glitch | 1.47 | 58.25 | 39.6 |
| inv_2 fall / buf_8 held low / 700 um | delay | 2.77 | 59.75 | 21.6 |
| inv_2 fall / buf_8 held low / 1500 um | glitch | 1.40 | 58.60 | 41.7 |
| inv_2 fall / buf_8 held low / 1500 um | delay | 2.75 | 58.14 | 21.1 |
| inv_2 fall / buf_8 held high / 150 um | glitch | 1.49 | 105.06 | 70.4 |
| inv_2 fall / buf_8 held high / 700 um | glitch | 1.74 | 66.51 | 38.3 |
| inv_2 fall / buf_8 held high / 1500 um | glitch | 1.48 | 57.90 | 39.1 |
| buf_8 rise / inv_2 held low / 150 um | glitch | 2.04 | 83.76 | 41.1 |
| buf_8 rise / inv_2 held low / 700 um | glitch | 1.47 | 57.60 | 39.2 |
| buf_8 rise / inv_2 held low / 1500 um | glitch | 1.40 | 59.99 | 42.9 |
| buf_8 rise / inv_2 held high / 150 um | glitch | 1.74 | 68.51 | 39.5 |
| buf_8 rise / inv_2 held high / 150 um | delay | 2.75 | 79.17 | 28.8 |
| buf_8 rise / inv_2 held high / 700 um | glitch | 1.60 | 58.85 | 36.7 |
| buf_8 rise / inv_2 held high / 700 um | delay | 3.69 | 85.04 | 23.1 |
| buf_8 rise / inv_2 held high / 1500 um | glitch | 2.49 | 81.03 | 32.5 |
| buf_8 rise / inv_2 held high / 1500 um | delay | 3.74 | 81.37 | 21.7 |
| buf_8 fall / inv_2 held low / 150 um | glitch | 2.47 | 107.23 | 43.3 |
| buf_8 fall / inv_2 held low / 150 um | delay | 2.68 | 62.57 | 23.4 |
| buf_8 fall / inv_2 held low / 700 um | glitch | 1.50 | 59.08 | 39.4 |
| buf_8 fall / inv_2 held low / 700 um | delay | 2.32 | 52.40 | 22.5 |
| buf_8 fall / inv_2 held low / 1500 um | glitch | 1.43 | 54.38 | 38.1 |
| buf_8 fall / inv_2 held low / 1500 um | delay | 2.36 | 52.09 | 22.0 |
| buf_8 fall / inv_2 held high / 150 um | glitch | 1.53 | 62.22 | 40.7 |
| buf_8 fall / inv_2 held high / 700 um | glitch | 1.47 | 60.33 | 41.0 |
| buf_8 fall / inv_2 held high / 1500 um | glitch | 2.60 | 84.49 | 32.5 |

# The closed form against the ladder

Written by `mextalk report --corner tt` from `signoff run signoff/mextalk.toml` (signoff 1.6c, verdict PASS) of commit a7e1f6d, made by the CI run of a7e1f6d (`.ci/run` on a clean clone, 2 cores, empty HOME, 840 s); regenerate it after a sign-off run, never edit it. The case table is the ladder bench's record from that sign-off run; the speed table is `build/bench/speed/tt.json` of the same run.

## Sign-off's verdict on our rows

| row | figure | status |
| --- | --- | --- |
| ladder_peak | 0.768583 (at most 2) at tt | pass |
| ladder_fine_peak | 0.541788 (at most 2) at tt | pass |
| ladder_delay | 0.173249 (at most 2) at tt | pass |
| ladder_rejected | 0 (at most 0) at tt | pass |

Each fault is planted in a copy of the project, where it must fail the row it names.

| fault | result | status |
| --- | --- | --- |
| differential_sign | caught by spec:ladder_rejected: 36 (at most 0) at tt | pass |
| swapped_driver_resistance | caught by spec:ladder_peak: 699.659 (at most 2) at tt | pass |

## Cases

The closed form with n = 20 against ngspice's 20-block ladder, and with n going to infinity against its 200-block ladder, with the same linear drivers at an input slew of 0.1 ns and receivers of 4.11 fF. A glitch run holds the victim and gives its largest excursion at the receiver; a delay run moves the victim against the aggressor and gives its last 50 % crossing after the inputs' own crossing. Errors are in % of ngspice.

| case | figure | n = 20 | 20 blocks | error % | n infinite | 200 blocks | error % | status |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| inv_2 rise / buf_8 held low / 150 um | peak (mV) | 33.436 | 33.436 | 0.001 | 33.003 | 33.046 | 0.132 |  |
| inv_2 rise / buf_8 held low / 700 um | peak (mV) | 79.729 | 79.729 | 0.000 | 77.485 | 77.710 | 0.290 |  |
| inv_2 rise / buf_8 held low / 1500 um | peak (mV) | 141.800 | 140.801 | 0.709 | 137.297 | 136.798 | 0.365 |  |
| inv_2 rise / buf_8 held high / 150 um | peak (mV) | 78.871 | 78.871 | 0.000 | 78.472 | 78.512 | 0.051 |  |
| inv_2 rise / buf_8 held high / 150 um | crossing (ps) | 132.004 | 132.006 | 0.001 | 131.948 | 131.955 | 0.005 |  |
| inv_2 rise / buf_8 held high / 700 um | peak (mV) | 131.479 | 131.480 | 0.000 | 129.459 | 129.663 | 0.157 |  |
| inv_2 rise / buf_8 held high / 700 um | crossing (ps) | 170.561 | 170.564 | 0.002 | 169.774 | 169.858 | 0.049 |  |
| inv_2 rise / buf_8 held high / 1500 um | peak (mV) | 192.588 | 191.119 | 0.769 | 188.599 | 187.582 | 0.542 |  |
| inv_2 rise / buf_8 held high / 1500 um | crossing (ps) | 232.469 | 232.130 | 0.146 | 228.329 | 228.495 | 0.073 |  |
| inv_2 fall / buf_8 held low / 150 um | peak (mV) | -73.853 | -73.854 | 0.001 | -72.937 | -73.029 | 0.126 |  |
| inv_2 fall / buf_8 held low / 150 um | crossing (ps) | 109.125 | 109.126 | 0.000 | 109.044 | 109.052 | 0.008 |  |
| inv_2 fall / buf_8 held low / 700 um | peak (mV) | -193.986 | -193.987 | 0.000 | -189.411 | -189.874 | 0.244 |  |
| inv_2 fall / buf_8 held low / 700 um | crossing (ps) | 221.863 | 221.868 | 0.002 | 220.251 | 220.419 | 0.076 |  |
| inv_2 fall / buf_8 held low / 1500 um | peak (mV) | -335.867 | -335.865 | 0.000 | -328.722 | -329.456 | 0.223 |  |
| inv_2 fall / buf_8 held low / 1500 um | crossing (ps) | 492.440 | 492.471 | 0.006 | 479.140 | 480.535 | 0.290 |  |
| inv_2 fall / buf_8 held high / 150 um | peak (mV) | -167.223 | -167.223 | 0.000 | -166.485 | -166.559 | 0.045 |  |
| inv_2 fall / buf_8 held high / 700 um | peak (mV) | -303.083 | -303.084 | 0.000 | -299.802 | -300.137 | 0.111 |  |
| inv_2 fall / buf_8 held high / 1500 um | peak (mV) | -431.833 | -431.832 | 0.000 | -427.276 | -427.750 | 0.111 |  |
| buf_8 rise / inv_2 held low / 150 um | peak (mV) | 297.043 | 297.044 | 0.000 | 296.317 | 296.391 | 0.025 |  |
| buf_8 rise / inv_2 held low / 700 um | peak (mV) | 484.757 | 484.757 | 0.000 | 482.826 | 483.029 | 0.042 |  |
| buf_8 rise / inv_2 held low / 1500 um | peak (mV) | 609.895 | 609.850 | 0.007 | 610.315 | 610.249 | 0.011 |  |
| buf_8 rise / inv_2 held high / 150 um | peak (mV) | 558.045 | 558.044 | 0.000 | 557.956 | 557.965 | 0.002 |  |
| buf_8 rise / inv_2 held high / 150 um | crossing (ps) | 103.303 | 103.303 | 0.000 | 103.185 | 103.197 | 0.011 |  |
| buf_8 rise / inv_2 held high / 700 um | peak (mV) | 742.553 | 742.553 | 0.000 | 743.822 | 743.705 | 0.016 |  |
| buf_8 rise / inv_2 held high / 700 um | crossing (ps) | 306.150 | 306.154 | 0.001 | 304.370 | 304.552 | 0.060 |  |
| buf_8 rise / inv_2 held high / 1500 um | peak (mV) | 806.774 | 806.931 | 0.020 | 811.475 | 811.190 | 0.035 |  |
| buf_8 rise / inv_2 held high / 1500 um | crossing (ps) | 628.363 | 628.376 | 0.002 | 619.498 | 620.397 | 0.145 |  |
| buf_8 fall / inv_2 held low / 150 um | peak (mV) | -412.875 | -412.876 | 0.000 | -412.119 | -412.198 | 0.019 |  |
| buf_8 fall / inv_2 held low / 150 um | crossing (ps) | 203.627 | 203.628 | 0.001 | 203.518 | 203.529 | 0.006 |  |
| buf_8 fall / inv_2 held low / 700 um | peak (mV) | -727.718 | -727.691 | 0.004 | -730.546 | -730.260 | 0.039 |  |
| buf_8 fall / inv_2 held low / 700 um | crossing (ps) | 617.730 | 617.732 | 0.000 | 615.458 | 615.687 | 0.037 |  |
| buf_8 fall / inv_2 held low / 1500 um | peak (mV) | -776.498 | -776.505 | 0.001 | -784.125 | -783.341 | 0.100 |  |
| buf_8 fall / inv_2 held low / 1500 um | crossing (ps) | 1282.494 | 1280.276 | 0.173 | 1272.706 | 1271.538 | 0.092 |  |
| buf_8 fall / inv_2 held high / 150 um | peak (mV) | -683.859 | -683.858 | 0.000 | -683.895 | -683.892 | 0.000 |  |
| buf_8 fall / inv_2 held high / 700 um | peak (mV) | -933.767 | -933.906 | 0.015 | -938.523 | -938.213 | 0.033 |  |
| buf_8 fall / inv_2 held high / 1500 um | peak (mV) | -940.301 | -941.650 | 0.143 | -949.523 | -950.212 | 0.072 |  |

Rejected cases:

None.

## Speed

Each time is the median of 5 runs on one machine, in one process. ngspice's time is alterparam, reset, the transient of the 20-block deck (relative tolerance 1e-6) and the measure, with the deck sourced once beforehand; the closed form's is building the pair, its poles and residues, and the same figure. The median ratio is 21.6.

| case | run | closed form (ms) | ngspice (ms) | ratio |
| --- | --- | --- | --- | --- |
| inv_2 rise / buf_8 held low / 150 um | glitch | 4.08 | 92.84 | 22.8 |
| inv_2 rise / buf_8 held low / 700 um | glitch | 2.63 | 58.35 | 22.2 |
| inv_2 rise / buf_8 held low / 1500 um | glitch | 2.89 | 56.56 | 19.6 |
| inv_2 rise / buf_8 held high / 150 um | glitch | 2.48 | 61.07 | 24.6 |
| inv_2 rise / buf_8 held high / 150 um | delay | 6.32 | 82.53 | 13.1 |
| inv_2 rise / buf_8 held high / 700 um | glitch | 3.74 | 78.42 | 21.0 |
| inv_2 rise / buf_8 held high / 700 um | delay | 4.42 | 57.75 | 13.1 |
| inv_2 rise / buf_8 held high / 1500 um | glitch | 2.39 | 56.32 | 23.5 |
| inv_2 rise / buf_8 held high / 1500 um | delay | 4.36 | 59.53 | 13.7 |
| inv_2 fall / buf_8 held low / 150 um | glitch | 2.74 | 69.85 | 25.5 |
| inv_2 fall / buf_8 held low / 150 um | delay | 4.11 | 71.69 | 17.4 |
| inv_2 fall / buf_8 held low / 700 um | glitch | 2.58 | 60.03 | 23.2 |
| inv_2 fall / buf_8 held low / 700 um | delay | 6.41 | 75.31 | 11.7 |
| inv_2 fall / buf_8 held low / 1500 um | glitch | 3.91 | 75.31 | 19.3 |
| inv_2 fall / buf_8 held low / 1500 um | delay | 7.49 | 78.33 | 10.5 |
| inv_2 fall / buf_8 held high / 150 um | glitch | 2.61 | 74.98 | 28.8 |
| inv_2 fall / buf_8 held high / 700 um | glitch | 2.55 | 63.18 | 24.8 |
| inv_2 fall / buf_8 held high / 1500 um | glitch | 2.64 | 61.74 | 23.4 |
| buf_8 rise / inv_2 held low / 150 um | glitch | 2.89 | 76.63 | 26.5 |
| buf_8 rise / inv_2 held low / 700 um | glitch | 2.45 | 59.35 | 24.3 |
| buf_8 rise / inv_2 held low / 1500 um | glitch | 2.35 | 57.67 | 24.5 |
| buf_8 rise / inv_2 held high / 150 um | glitch | 2.85 | 65.59 | 23.0 |
| buf_8 rise / inv_2 held high / 150 um | delay | 3.94 | 73.81 | 18.7 |
| buf_8 rise / inv_2 held high / 700 um | glitch | 2.58 | 61.70 | 23.9 |
| buf_8 rise / inv_2 held high / 700 um | delay | 4.68 | 65.17 | 13.9 |
| buf_8 rise / inv_2 held high / 1500 um | glitch | 2.72 | 61.00 | 22.4 |
| buf_8 rise / inv_2 held high / 1500 um | delay | 4.50 | 63.52 | 14.1 |
| buf_8 fall / inv_2 held low / 150 um | glitch | 4.00 | 79.97 | 20.0 |
| buf_8 fall / inv_2 held low / 150 um | delay | 6.56 | 69.58 | 10.6 |
| buf_8 fall / inv_2 held low / 700 um | glitch | 2.45 | 62.91 | 25.7 |
| buf_8 fall / inv_2 held low / 700 um | delay | 4.37 | 57.69 | 13.2 |
| buf_8 fall / inv_2 held low / 1500 um | glitch | 2.48 | 58.00 | 23.4 |
| buf_8 fall / inv_2 held low / 1500 um | delay | 4.29 | 56.97 | 13.3 |
| buf_8 fall / inv_2 held high / 150 um | glitch | 2.70 | 69.39 | 25.7 |
| buf_8 fall / inv_2 held high / 700 um | glitch | 3.80 | 77.05 | 20.3 |
| buf_8 fall / inv_2 held high / 1500 um | glitch | 4.06 | 76.62 | 18.9 |

# The closed form against the ladder

Written by `mextalk report --corner tt` from `signoff run signoff/mextalk.toml` (signoff 1.6c, verdict PASS) of commit c45305d, made by the CI run of c45305d (`.ci/run` on a clean clone, 2 cores, empty HOME, 412 s); regenerate it after a sign-off run, never edit it. The case table is the ladder bench's record from that sign-off run; the speed table is `build/bench/speed/tt.json` of the same run.

## Sign-off's verdict on our rows

| row | figure | status |
| --- | --- | --- |
| ladder_peak | 0.124376 (at most 2) at tt | pass |
| ladder_fine_peak | 0.295237 (at most 2) at tt | pass |
| ladder_delay | 0.0107253 (at most 2) at tt | pass |
| ladder_rejected | 0 (at most 0) at tt | pass |

Each fault is planted in a copy of the project, where it must fail the row it names.

| fault | result | status |
| --- | --- | --- |
| differential_sign | caught by spec:ladder_rejected: 36 (at most 0) at tt | pass |
| swapped_driver_resistance | caught by spec:ladder_peak: 642.667 (at most 2) at tt | pass |

## Cases

The closed form with n = 20 against ngspice's 20-block ladder, and with n going to infinity against its 200-block ladder, with the same linear drivers at an input slew of 0.1 ns and receivers of 4.11 fF. A glitch run holds the victim and gives its largest excursion at the receiver; a delay run moves the victim against the aggressor and gives its last 50 % crossing after the inputs' own crossing. Errors are in % of ngspice.

| case | figure | n = 20 | 20 blocks | error % | n infinite | 200 blocks | error % | status |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| inv_2 rise / buf_8 held low / 150 um | peak (mV) | 39.871 | 39.872 | 0.000 | 39.373 | 39.423 | 0.127 |  |
| inv_2 rise / buf_8 held low / 700 um | peak (mV) | 91.432 | 91.432 | 0.000 | 89.053 | 89.293 | 0.268 |  |
| inv_2 rise / buf_8 held low / 1500 um | peak (mV) | 154.760 | 154.762 | 0.001 | 150.386 | 150.832 | 0.295 |  |
| inv_2 rise / buf_8 held high / 150 um | peak (mV) | 91.888 | 91.888 | 0.001 | 91.466 | 91.509 | 0.047 |  |
| inv_2 rise / buf_8 held high / 150 um | crossing (ps) | 131.916 | 131.918 | 0.002 | 131.852 | 131.860 | 0.007 |  |
| inv_2 rise / buf_8 held high / 700 um | peak (mV) | 147.735 | 147.735 | 0.000 | 145.760 | 145.960 | 0.137 |  |
| inv_2 rise / buf_8 held high / 700 um | crossing (ps) | 171.716 | 171.727 | 0.006 | 170.775 | 170.880 | 0.061 |  |
| inv_2 rise / buf_8 held high / 1500 um | peak (mV) | 206.856 | 206.857 | 0.001 | 203.243 | 203.611 | 0.181 |  |
| inv_2 rise / buf_8 held high / 1500 um | crossing (ps) | 237.499 | 237.524 | 0.011 | 233.288 | 233.773 | 0.208 |  |
| inv_2 fall / buf_8 held low / 150 um | peak (mV) | -87.428 | -87.428 | 0.000 | -86.456 | -86.554 | 0.113 |  |
| inv_2 fall / buf_8 held low / 150 um | crossing (ps) | 108.953 | 108.953 | 0.000 | 108.861 | 108.870 | 0.008 |  |
| inv_2 fall / buf_8 held low / 700 um | peak (mV) | -207.448 | -207.450 | 0.001 | -203.393 | -203.809 | 0.204 |  |
| inv_2 fall / buf_8 held low / 700 um | crossing (ps) | 237.312 | 237.314 | 0.001 | 235.338 | 235.539 | 0.085 |  |
| inv_2 fall / buf_8 held low / 1500 um | peak (mV) | -332.214 | -332.227 | 0.004 | -326.362 | -326.981 | 0.189 |  |
| inv_2 fall / buf_8 held low / 1500 um | crossing (ps) | 500.004 | 500.034 | 0.006 | 489.899 | 490.950 | 0.214 |  |
| inv_2 fall / buf_8 held high / 150 um | peak (mV) | -185.186 | -185.187 | 0.000 | -184.541 | -184.607 | 0.035 |  |
| inv_2 fall / buf_8 held high / 700 um | peak (mV) | -311.771 | -311.773 | 0.001 | -309.316 | -309.570 | 0.082 |  |
| inv_2 fall / buf_8 held high / 1500 um | peak (mV) | -420.516 | -420.538 | 0.005 | -417.195 | -417.568 | 0.089 |  |
| buf_8 rise / inv_2 held low / 150 um | peak (mV) | 307.803 | 307.803 | 0.000 | 307.267 | 307.322 | 0.018 |  |
| buf_8 rise / inv_2 held low / 700 um | peak (mV) | 473.299 | 473.307 | 0.002 | 472.137 | 472.270 | 0.028 |  |
| buf_8 rise / inv_2 held low / 1500 um | peak (mV) | 590.308 | 590.414 | 0.018 | 590.418 | 590.549 | 0.022 |  |
| buf_8 rise / inv_2 held high / 150 um | peak (mV) | 535.967 | 535.971 | 0.001 | 535.943 | 535.950 | 0.001 |  |
| buf_8 rise / inv_2 held high / 150 um | crossing (ps) | 108.219 | 108.220 | 0.000 | 108.087 | 108.100 | 0.012 |  |
| buf_8 rise / inv_2 held high / 700 um | peak (mV) | 708.307 | 708.318 | 0.001 | 709.388 | 709.298 | 0.013 |  |
| buf_8 rise / inv_2 held high / 700 um | crossing (ps) | 319.437 | 319.438 | 0.000 | 317.177 | 317.405 | 0.072 |  |
| buf_8 rise / inv_2 held high / 1500 um | peak (mV) | 787.086 | 787.199 | 0.014 | 790.932 | 790.687 | 0.031 |  |
| buf_8 rise / inv_2 held high / 1500 um | crossing (ps) | 667.722 | 667.728 | 0.001 | 658.209 | 659.170 | 0.146 |  |
| buf_8 fall / inv_2 held low / 150 um | peak (mV) | -407.209 | -407.213 | 0.001 | -406.758 | -406.808 | 0.012 |  |
| buf_8 fall / inv_2 held low / 150 um | crossing (ps) | 208.392 | 208.393 | 0.000 | 208.263 | 208.277 | 0.007 |  |
| buf_8 fall / inv_2 held low / 700 um | peak (mV) | -691.123 | -691.210 | 0.013 | -693.221 | -693.122 | 0.014 |  |
| buf_8 fall / inv_2 held low / 700 um | crossing (ps) | 631.328 | 631.331 | 0.000 | 628.652 | 628.921 | 0.043 |  |
| buf_8 fall / inv_2 held low / 1500 um | peak (mV) | -768.964 | -769.343 | 0.049 | -775.721 | -775.501 | 0.028 |  |
| buf_8 fall / inv_2 held low / 1500 um | crossing (ps) | 1325.373 | 1325.378 | 0.000 | 1313.783 | 1314.944 | 0.088 |  |
| buf_8 fall / inv_2 held high / 150 um | peak (mV) | -633.040 | -633.051 | 0.002 | -633.071 | -633.080 | 0.001 |  |
| buf_8 fall / inv_2 held high / 700 um | peak (mV) | -901.298 | -901.354 | 0.006 | -904.814 | -904.531 | 0.031 |  |
| buf_8 fall / inv_2 held high / 1500 um | peak (mV) | -936.474 | -937.640 | 0.124 | -945.250 | -945.790 | 0.057 |  |

Rejected cases:

None.

## Speed

Each time is the median of 5 runs on one machine, in one process. ngspice's time is alterparam, reset, the transient of the 20-block deck (relative tolerance 1e-6) and the measure, with the deck sourced once beforehand; the closed form's is building the pair, its poles and residues, and the same figure. The median ratio is 35.0.

| case | run | closed form (ms) | ngspice (ms) | ratio |
| --- | --- | --- | --- | --- |
| inv_2 rise / buf_8 held low / 150 um | glitch | 2.47 | 61.16 | 24.8 |
| inv_2 rise / buf_8 held low / 700 um | glitch | 1.56 | 53.60 | 34.4 |
| inv_2 rise / buf_8 held low / 1500 um | glitch | 1.43 | 64.86 | 45.5 |
| inv_2 rise / buf_8 held high / 150 um | glitch | 2.53 | 91.48 | 36.2 |
| inv_2 rise / buf_8 held high / 150 um | delay | 4.02 | 86.49 | 21.5 |
| inv_2 rise / buf_8 held high / 700 um | glitch | 1.42 | 51.39 | 36.2 |
| inv_2 rise / buf_8 held high / 700 um | delay | 3.75 | 77.23 | 20.6 |
| inv_2 rise / buf_8 held high / 1500 um | glitch | 2.37 | 51.00 | 21.5 |
| inv_2 rise / buf_8 held high / 1500 um | delay | 2.30 | 52.09 | 22.6 |
| inv_2 fall / buf_8 held low / 150 um | glitch | 1.56 | 74.34 | 47.7 |
| inv_2 fall / buf_8 held low / 150 um | delay | 2.34 | 106.98 | 45.7 |
| inv_2 fall / buf_8 held low / 700 um | glitch | 2.23 | 83.56 | 37.4 |
| inv_2 fall / buf_8 held low / 700 um | delay | 3.88 | 80.21 | 20.7 |
| inv_2 fall / buf_8 held low / 1500 um | glitch | 2.38 | 77.55 | 32.6 |
| inv_2 fall / buf_8 held low / 1500 um | delay | 3.66 | 76.46 | 20.9 |
| inv_2 fall / buf_8 held high / 150 um | glitch | 2.74 | 75.89 | 27.6 |
| inv_2 fall / buf_8 held high / 700 um | glitch | 1.49 | 59.36 | 39.8 |
| inv_2 fall / buf_8 held high / 1500 um | glitch | 2.02 | 56.20 | 27.9 |
| buf_8 rise / inv_2 held low / 150 um | glitch | 1.42 | 80.75 | 57.0 |
| buf_8 rise / inv_2 held low / 700 um | glitch | 1.47 | 60.41 | 41.2 |
| buf_8 rise / inv_2 held low / 1500 um | glitch | 1.31 | 52.57 | 40.1 |
| buf_8 rise / inv_2 held high / 150 um | glitch | 1.50 | 67.33 | 44.9 |
| buf_8 rise / inv_2 held high / 150 um | delay | 2.34 | 84.07 | 35.9 |
| buf_8 rise / inv_2 held high / 700 um | glitch | 1.67 | 57.93 | 34.8 |
| buf_8 rise / inv_2 held high / 700 um | delay | 2.30 | 55.71 | 24.3 |
| buf_8 rise / inv_2 held high / 1500 um | glitch | 1.52 | 56.71 | 37.3 |
| buf_8 rise / inv_2 held high / 1500 um | delay | 3.53 | 77.46 | 21.9 |
| buf_8 fall / inv_2 held low / 150 um | glitch | 2.47 | 118.94 | 48.1 |
| buf_8 fall / inv_2 held low / 150 um | delay | 3.37 | 72.89 | 21.6 |
| buf_8 fall / inv_2 held low / 700 um | glitch | 2.45 | 86.09 | 35.2 |
| buf_8 fall / inv_2 held low / 700 um | delay | 3.75 | 78.83 | 21.0 |
| buf_8 fall / inv_2 held low / 1500 um | glitch | 2.27 | 80.59 | 35.4 |
| buf_8 fall / inv_2 held low / 1500 um | delay | 3.80 | 75.89 | 20.0 |
| buf_8 fall / inv_2 held high / 150 um | glitch | 2.51 | 87.36 | 34.9 |
| buf_8 fall / inv_2 held high / 700 um | glitch | 1.52 | 54.23 | 35.7 |
| buf_8 fall / inv_2 held high / 1500 um | glitch | 1.47 | 52.91 | 35.9 |

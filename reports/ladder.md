# The closed form against the ladder

Written by `mextalk report --corner tt` from `signoff run signoff/mextalk.toml` (signoff 1.6c, verdict PASS) of commit 98cb58f, made by the CI run of 98cb58f (`.ci/run` on a clean clone, 2 cores, empty HOME, 421 s); regenerate it after a sign-off run, never edit it. The case table is the ladder bench's record from that sign-off run; the speed table is `build/bench/speed/tt.json` of the same run.

## Sign-off's verdict on our rows

| row | figure | status |
| --- | --- | --- |
| ladder_peak | 0.123395 (at most 2) at tt | pass |
| ladder_fine_peak | 0.295509 (at most 2) at tt | pass |
| ladder_delay | 0.00578994 (at most 2) at tt | pass |
| ladder_rejected | 0 (at most 0) at tt | pass |

Each fault is planted in a copy of the project, where it must fail the row it names.

| fault | result | status |
| --- | --- | --- |
| differential_sign | caught by spec:ladder_rejected: 36 (at most 0) at tt | pass |
| swapped_driver_resistance | caught by spec:ladder_peak: 673.463 (at most 2) at tt | pass |

## Cases

The closed form with n = 20 against ngspice's 20-block ladder, and with n going to infinity against its 200-block ladder, with the same linear drivers at an input slew of 0.1 ns and receivers of 4.11 fF. A glitch run holds the victim and gives its largest excursion at the receiver; a delay run moves the victim against the aggressor and gives its last 50 % crossing after the inputs' own crossing. Errors are in % of ngspice.

| case | figure | n = 20 | 20 blocks | error % | n infinite | 200 blocks | error % | status |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| inv_2 rise / buf_8 held low / 150 um | peak (mV) | 39.683 | 39.683 | 0.000 | 39.187 | 39.237 | 0.127 |  |
| inv_2 rise / buf_8 held low / 700 um | peak (mV) | 91.009 | 91.009 | 0.000 | 88.639 | 88.878 | 0.269 |  |
| inv_2 rise / buf_8 held low / 1500 um | peak (mV) | 154.054 | 154.056 | 0.001 | 149.695 | 150.139 | 0.296 |  |
| inv_2 rise / buf_8 held high / 150 um | peak (mV) | 91.423 | 91.423 | 0.000 | 91.002 | 91.045 | 0.047 |  |
| inv_2 rise / buf_8 held high / 150 um | crossing (ps) | 134.519 | 134.520 | 0.001 | 134.454 | 134.462 | 0.006 |  |
| inv_2 rise / buf_8 held high / 700 um | peak (mV) | 147.068 | 147.069 | 0.000 | 145.100 | 145.299 | 0.137 |  |
| inv_2 rise / buf_8 held high / 700 um | crossing (ps) | 174.739 | 174.749 | 0.006 | 173.790 | 173.896 | 0.061 |  |
| inv_2 rise / buf_8 held high / 1500 um | peak (mV) | 205.944 | 205.946 | 0.001 | 202.340 | 202.708 | 0.182 |  |
| inv_2 rise / buf_8 held high / 1500 um | crossing (ps) | 240.610 | 240.614 | 0.002 | 236.391 | 236.853 | 0.195 |  |
| inv_2 fall / buf_8 held low / 150 um | peak (mV) | -87.281 | -87.281 | 0.000 | -86.312 | -86.410 | 0.113 |  |
| inv_2 fall / buf_8 held low / 150 um | crossing (ps) | 110.550 | 110.550 | 0.000 | 110.459 | 110.468 | 0.009 |  |
| inv_2 fall / buf_8 held low / 700 um | peak (mV) | -205.565 | -205.567 | 0.001 | -201.532 | -201.944 | 0.204 |  |
| inv_2 fall / buf_8 held low / 700 um | crossing (ps) | 239.156 | 239.158 | 0.001 | 237.184 | 237.384 | 0.084 |  |
| inv_2 fall / buf_8 held low / 1500 um | peak (mV) | -331.632 | -331.644 | 0.004 | -325.780 | -326.398 | 0.190 |  |
| inv_2 fall / buf_8 held low / 1500 um | crossing (ps) | 503.390 | 503.419 | 0.006 | 493.324 | 494.371 | 0.212 |  |
| inv_2 fall / buf_8 held high / 150 um | peak (mV) | -184.350 | -184.350 | 0.000 | -183.707 | -183.772 | 0.035 |  |
| inv_2 fall / buf_8 held high / 700 um | peak (mV) | -309.123 | -309.124 | 0.000 | -306.667 | -306.920 | 0.083 |  |
| inv_2 fall / buf_8 held high / 1500 um | peak (mV) | -419.813 | -419.835 | 0.005 | -416.486 | -416.859 | 0.090 |  |
| buf_8 rise / inv_2 held low / 150 um | peak (mV) | 305.755 | 305.755 | 0.000 | 305.219 | 305.274 | 0.018 |  |
| buf_8 rise / inv_2 held low / 700 um | peak (mV) | 471.477 | 471.485 | 0.002 | 470.299 | 470.434 | 0.029 |  |
| buf_8 rise / inv_2 held low / 1500 um | peak (mV) | 587.801 | 587.904 | 0.017 | 587.838 | 587.973 | 0.023 |  |
| buf_8 rise / inv_2 held high / 150 um | peak (mV) | 533.747 | 533.752 | 0.001 | 533.720 | 533.728 | 0.002 |  |
| buf_8 rise / inv_2 held high / 150 um | crossing (ps) | 108.943 | 108.943 | 0.000 | 108.809 | 108.823 | 0.012 |  |
| buf_8 rise / inv_2 held high / 700 um | peak (mV) | 706.507 | 706.517 | 0.001 | 707.568 | 707.479 | 0.013 |  |
| buf_8 rise / inv_2 held high / 700 um | crossing (ps) | 322.461 | 322.462 | 0.000 | 320.192 | 320.421 | 0.071 |  |
| buf_8 rise / inv_2 held high / 1500 um | peak (mV) | 784.923 | 785.030 | 0.014 | 788.695 | 788.453 | 0.031 |  |
| buf_8 rise / inv_2 held high / 1500 um | crossing (ps) | 670.163 | 670.170 | 0.001 | 660.643 | 661.605 | 0.145 |  |
| buf_8 fall / inv_2 held low / 150 um | peak (mV) | -405.075 | -405.078 | 0.001 | -404.637 | -404.687 | 0.012 |  |
| buf_8 fall / inv_2 held low / 150 um | crossing (ps) | 210.480 | 210.481 | 0.000 | 210.351 | 210.365 | 0.006 |  |
| buf_8 fall / inv_2 held low / 700 um | peak (mV) | -688.611 | -688.693 | 0.012 | -690.668 | -690.568 | 0.014 |  |
| buf_8 fall / inv_2 held low / 700 um | crossing (ps) | 634.506 | 634.508 | 0.000 | 631.825 | 632.095 | 0.043 |  |
| buf_8 fall / inv_2 held low / 1500 um | peak (mV) | -768.361 | -768.858 | 0.065 | -775.069 | -774.985 | 0.011 |  |
| buf_8 fall / inv_2 held low / 1500 um | crossing (ps) | 1330.595 | 1330.597 | 0.000 | 1318.985 | 1320.145 | 0.088 |  |
| buf_8 fall / inv_2 held high / 150 um | peak (mV) | -630.137 | -630.147 | 0.002 | -630.167 | -630.175 | 0.001 |  |
| buf_8 fall / inv_2 held high / 700 um | peak (mV) | -899.458 | -899.508 | 0.006 | -902.931 | -902.646 | 0.031 |  |
| buf_8 fall / inv_2 held high / 1500 um | peak (mV) | -936.327 | -937.484 | 0.123 | -945.078 | -945.616 | 0.057 |  |

Rejected cases:

None.

## Speed

Each time is the median of 5 runs on one machine, in one process. ngspice's time is alterparam, reset, the transient of the 20-block deck (relative tolerance 1e-6) and the measure, with the deck sourced once beforehand; the closed form's is building the pair, its poles and residues, and the same figure. The median ratio is 37.1.

| case | run | closed form (ms) | ngspice (ms) | ratio |
| --- | --- | --- | --- | --- |
| inv_2 rise / buf_8 held low / 150 um | glitch | 1.60 | 59.97 | 37.6 |
| inv_2 rise / buf_8 held low / 700 um | glitch | 1.45 | 51.91 | 35.8 |
| inv_2 rise / buf_8 held low / 1500 um | glitch | 1.38 | 49.41 | 35.7 |
| inv_2 rise / buf_8 held high / 150 um | glitch | 1.42 | 58.99 | 41.4 |
| inv_2 rise / buf_8 held high / 150 um | delay | 2.27 | 59.19 | 26.0 |
| inv_2 rise / buf_8 held high / 700 um | glitch | 1.38 | 51.30 | 37.3 |
| inv_2 rise / buf_8 held high / 700 um | delay | 2.31 | 51.88 | 22.5 |
| inv_2 rise / buf_8 held high / 1500 um | glitch | 1.30 | 48.01 | 37.0 |
| inv_2 rise / buf_8 held high / 1500 um | delay | 2.12 | 50.50 | 23.8 |
| inv_2 fall / buf_8 held low / 150 um | glitch | 1.61 | 105.60 | 65.8 |
| inv_2 fall / buf_8 held low / 150 um | delay | 3.67 | 106.99 | 29.1 |
| inv_2 fall / buf_8 held low / 700 um | glitch | 2.19 | 52.02 | 23.8 |
| inv_2 fall / buf_8 held low / 700 um | delay | 1.98 | 51.79 | 26.2 |
| inv_2 fall / buf_8 held low / 1500 um | glitch | 1.26 | 49.37 | 39.1 |
| inv_2 fall / buf_8 held low / 1500 um | delay | 1.96 | 48.74 | 24.9 |
| inv_2 fall / buf_8 held high / 150 um | glitch | 1.38 | 72.82 | 52.9 |
| inv_2 fall / buf_8 held high / 700 um | glitch | 1.25 | 53.55 | 42.9 |
| inv_2 fall / buf_8 held high / 1500 um | glitch | 1.25 | 49.77 | 39.9 |
| buf_8 rise / inv_2 held low / 150 um | glitch | 1.30 | 76.85 | 59.2 |
| buf_8 rise / inv_2 held low / 700 um | glitch | 1.23 | 54.96 | 44.6 |
| buf_8 rise / inv_2 held low / 1500 um | glitch | 2.21 | 51.59 | 23.4 |
| buf_8 rise / inv_2 held high / 150 um | glitch | 1.46 | 64.65 | 44.2 |
| buf_8 rise / inv_2 held high / 150 um | delay | 2.19 | 74.80 | 34.2 |
| buf_8 rise / inv_2 held high / 700 um | glitch | 1.31 | 53.54 | 40.9 |
| buf_8 rise / inv_2 held high / 700 um | delay | 2.09 | 56.23 | 27.0 |
| buf_8 rise / inv_2 held high / 1500 um | glitch | 1.40 | 51.58 | 36.9 |
| buf_8 rise / inv_2 held high / 1500 um | delay | 1.89 | 51.88 | 27.5 |
| buf_8 fall / inv_2 held low / 150 um | glitch | 1.37 | 83.48 | 60.9 |
| buf_8 fall / inv_2 held low / 150 um | delay | 2.69 | 60.65 | 22.6 |
| buf_8 fall / inv_2 held low / 700 um | glitch | 1.43 | 56.94 | 39.9 |
| buf_8 fall / inv_2 held low / 700 um | delay | 2.10 | 53.07 | 25.3 |
| buf_8 fall / inv_2 held low / 1500 um | glitch | 1.38 | 53.81 | 38.9 |
| buf_8 fall / inv_2 held low / 1500 um | delay | 2.29 | 49.15 | 21.4 |
| buf_8 fall / inv_2 held high / 150 um | glitch | 1.46 | 63.57 | 43.6 |
| buf_8 fall / inv_2 held high / 700 um | glitch | 1.32 | 52.69 | 39.8 |
| buf_8 fall / inv_2 held high / 1500 um | glitch | 1.29 | 49.42 | 38.4 |

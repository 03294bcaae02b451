# Coverage

Written by `mextalk report --corner tt` from `signoff run signoff/mextalk.toml` (signoff 1.6c, verdict PASS) of commit a7e1f6d, made by the CI run of a7e1f6d (`.ci/run` on a clean clone, 2 cores, empty HOME, 840 s); regenerate it after a sign-off run, never edit it.

## Cells

| cell | corner | in the Liberty | grid (slews x loads) |
| --- | --- | --- | --- |
| sky130_fd_sc_hd__inv_2 | tt | yes | A to Y 15 x 19 |
| sky130_fd_sc_hd__buf_8 | tt | yes | A to X 15 x 20 |
| sky130_fd_sc_hd__nand3_1 | tt | yes | A to Y 12 x 16, B to Y 11 x 15, C to Y 11 x 14 |
| sky130_fd_sc_hd__a21oi_1 | tt | yes | A1 to Y 11 x 17, A2 to Y 10 x 16, B1 to Y 13 x 20 |
| sky130_fd_sc_hd__mux2_1 | tt | yes | A0 to X 9 x 12, A1 to X 9 x 12, S to X positive 9 x 12, S to X negative 7 x 9 |
| sky130_fd_sc_hd__xor2_1 | tt | yes | A to X positive 9 x 14, A to X negative 10 x 16, B to X positive 9 x 12, B to X negative 11 x 17 |
| sky130_fd_sc_hd__nand2_1 | tt | yes | A to Y 13 x 19, B to Y 13 x 18 |

## Sign-off's error on each arc

Sign-off simulates each delay and slew table again at one grid point and one point between grid points, and holds it to 5 % or 2 ps. The error is the table less ngspice. Where an arc has several side states, ngspice gives a range and the table stands for the slowest of them; the error is then taken to the end of the range furthest from the table.

| cell | corner | arc | table | point | table ps | ngspice ps | error ps | error % | status |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| inv_2 | tt | A-Y fall | delay | grid | 43.79 | 43.73 | +0.07 | +0.16 | pass |
| inv_2 | tt | A-Y fall | slew | grid | 59.88 | 60.12 | -0.23 | -0.39 | pass |
| inv_2 | tt | A-Y fall | delay | between | 17.98 | 17.95 | +0.03 | +0.19 | pass |
| inv_2 | tt | A-Y fall | slew | between | 11.28 | 10.98 | +0.30 | +2.73 | pass |
| inv_2 | tt | A-Y rise | delay | grid | 246.72 | 246.77 | -0.05 | -0.02 | pass |
| inv_2 | tt | A-Y rise | slew | grid | 151.27 | 151.87 | -0.60 | -0.39 | pass |
| inv_2 | tt | A-Y rise | delay | between | 245.87 | 246.38 | -0.51 | -0.21 | pass |
| inv_2 | tt | A-Y rise | slew | between | 146.12 | 147.18 | -1.05 | -0.72 | pass |
| buf_8 | tt | A-X fall | delay | grid | 409.70 | 409.62 | +0.08 | +0.02 | pass |
| buf_8 | tt | A-X fall | slew | grid | 38.84 | 38.95 | -0.11 | -0.28 | pass |
| buf_8 | tt | A-X fall | delay | between | 1283.06 | 1283.75 | -0.69 | -0.05 | pass |
| buf_8 | tt | A-X fall | slew | between | 476.24 | 475.98 | +0.27 | +0.06 | pass |
| buf_8 | tt | A-X rise | delay | grid | 103.38 | 103.29 | +0.09 | +0.08 | pass |
| buf_8 | tt | A-X rise | slew | grid | 130.88 | 131.84 | -0.97 | -0.73 | pass |
| buf_8 | tt | A-X rise | delay | between | 166.26 | 167.55 | -1.29 | -0.77 | pass |
| buf_8 | tt | A-X rise | slew | between | 102.46 | 103.46 | -1.00 | -0.97 | pass |
| nand3_1 | tt | A-Y fall | delay | grid | 179.39 | 179.05 | +0.34 | +0.19 | pass |
| nand3_1 | tt | A-Y fall | slew | grid | 176.19 | 177.09 | -0.90 | -0.51 | pass |
| nand3_1 | tt | A-Y fall | delay | between | 40.74 | 40.64 | +0.11 | +0.26 | pass |
| nand3_1 | tt | A-Y fall | slew | between | 33.28 | 32.57 | +0.72 | +2.20 | pass |
| nand3_1 | tt | A-Y rise | delay | grid | 400.83 | 401.28 | -0.45 | -0.11 | pass |
| nand3_1 | tt | A-Y rise | slew | grid | 425.44 | 427.08 | -1.64 | -0.38 | pass |
| nand3_1 | tt | A-Y rise | delay | between | 44.72 | 44.60 | +0.11 | +0.25 | pass |
| nand3_1 | tt | A-Y rise | slew | between | 31.01 | 30.36 | +0.65 | +2.14 | pass |
| nand3_1 | tt | B-Y fall | delay | grid | 43.81 | 43.85 | -0.04 | -0.08 | pass |
| nand3_1 | tt | B-Y fall | slew | grid | 25.33 | 25.39 | -0.06 | -0.25 | pass |
| nand3_1 | tt | B-Y fall | delay | between | 119.03 | 119.18 | -0.14 | -0.12 | pass |
| nand3_1 | tt | B-Y fall | slew | between | 135.81 | 136.02 | -0.21 | -0.16 | pass |
| nand3_1 | tt | B-Y rise | delay | grid | 102.09 | 102.05 | +0.04 | +0.04 | pass |
| nand3_1 | tt | B-Y rise | slew | grid | 49.94 | 50.00 | -0.06 | -0.13 | pass |
| nand3_1 | tt | B-Y rise | delay | between | 2868.41 | 2871.66 | -3.25 | -0.11 | pass |
| nand3_1 | tt | B-Y rise | slew | between | 4061.18 | 4066.60 | -5.42 | -0.13 | pass |
| nand3_1 | tt | C-Y fall | delay | grid | 3928.50 | 3934.47 | -5.97 | -0.15 | pass |
| nand3_1 | tt | C-Y fall | slew | grid | 5113.15 | 5138.47 | -25.32 | -0.49 | pass |
| nand3_1 | tt | C-Y fall | delay | between | 156.31 | 156.88 | -0.57 | -0.36 | pass |
| nand3_1 | tt | C-Y fall | slew | between | 139.10 | 138.68 | +0.42 | +0.30 | pass |
| nand3_1 | tt | C-Y rise | delay | grid | 544.60 | 544.63 | -0.03 | -0.01 | pass |
| nand3_1 | tt | C-Y rise | slew | grid | 621.98 | 622.22 | -0.24 | -0.04 | pass |
| nand3_1 | tt | C-Y rise | delay | between | 856.08 | 856.41 | -0.33 | -0.04 | pass |
| nand3_1 | tt | C-Y rise | slew | between | 1092.61 | 1093.57 | -0.96 | -0.09 | pass |
| a21oi_1 | tt | A1-Y fall | delay | grid | 110.41 | 110.28 | +0.13 | +0.12 | pass |
| a21oi_1 | tt | A1-Y fall | slew | grid | 96.66 | 96.85 | -0.19 | -0.20 | pass |
| a21oi_1 | tt | A1-Y fall | delay | between | 1301.91 | 1301.10 | +0.82 | +0.06 | pass |
| a21oi_1 | tt | A1-Y fall | slew | between | 1462.21 | 1464.51 | -2.29 | -0.16 | pass |
| a21oi_1 | tt | A1-Y rise | delay | grid | 181.69 | 183.26 | -1.57 | -0.86 | pass |
| a21oi_1 | tt | A1-Y rise | slew | grid | 97.77 | 97.32 | +0.45 | +0.46 | pass |
| a21oi_1 | tt | A1-Y rise | delay | between | 5976.14 | 5993.06 | -16.92 | -0.28 | pass |
| a21oi_1 | tt | A1-Y rise | slew | between | 7964.43 | 8009.20 | -44.77 | -0.56 | pass |
| a21oi_1 | tt | A2-Y fall | delay | grid | 91.96 | 91.74 | +0.22 | +0.24 | pass |
| a21oi_1 | tt | A2-Y fall | slew | grid | 116.80 | 116.94 | -0.14 | -0.12 | pass |
| a21oi_1 | tt | A2-Y fall | delay | between | 2120.26 | 2120.70 | -0.44 | -0.02 | pass |
| a21oi_1 | tt | A2-Y fall | slew | between | 2749.51 | 2754.47 | -4.96 | -0.18 | pass |
| a21oi_1 | tt | A2-Y rise | delay | grid | 219.11 | 219.94 | -0.84 | -0.38 | pass |
| a21oi_1 | tt | A2-Y rise | slew | grid | 245.92 | 246.19 | -0.27 | -0.11 | pass |
| a21oi_1 | tt | A2-Y rise | delay | between | 1199.75 | 1204.09 | -4.34 | -0.36 | pass |
| a21oi_1 | tt | A2-Y rise | slew | between | 960.75 | 957.60 | +3.15 | +0.33 | pass |
| a21oi_1 | tt | B1-Y fall | delay | grid | 601.55 | 600.54 | +1.00 | +0.17 | pass |
| a21oi_1 | tt | B1-Y fall | slew | grid | 491.69 | 489.16 | +2.52 | +0.52 | pass |
| a21oi_1 | tt | B1-Y fall | delay | between | 391.35 | 390.55 | +0.79 | +0.20 | pass |
| a21oi_1 | tt | B1-Y fall | slew | between | 391.12 | 387.50 | +3.62 | +0.94 | pass |
| a21oi_1 | tt | B1-Y rise | delay | grid | 113.31 | 84.65 | +28.67 | +33.86 | pass |
| a21oi_1 | tt | B1-Y rise | slew | grid | 71.60 | 51.47 | +20.13 | +39.10 | pass |
| a21oi_1 | tt | B1-Y rise | delay | between | 2150.62 | 1639.93 | +510.69 | +31.14 | pass |
| a21oi_1 | tt | B1-Y rise | slew | between | 2605.47 | 1930.00 | +675.46 | +35.00 | pass |
| mux2_1 | tt | A0-X fall | delay | grid | 781.79 | 771.58 | +10.21 | +1.32 | pass |
| mux2_1 | tt | A0-X fall | slew | grid | 741.58 | 743.13 | -1.55 | -0.21 | pass |
| mux2_1 | tt | A0-X fall | delay | between | 411.62 | 394.44 | +17.18 | +4.36 | pass |
| mux2_1 | tt | A0-X fall | slew | between | 109.61 | 100.16 | +9.45 | +9.43 | pass |
| mux2_1 | tt | A0-X rise | delay | grid | 171.49 | 162.02 | +9.47 | +5.84 | pass |
| mux2_1 | tt | A0-X rise | slew | grid | 43.30 | 34.94 | +8.36 | +23.91 | pass |
| mux2_1 | tt | A0-X rise | delay | between | 218.12 | 219.12 | -0.99 | -0.45 | pass |
| mux2_1 | tt | A0-X rise | slew | between | 186.75 | 186.55 | +0.20 | +0.11 | pass |
| mux2_1 | tt | A1-X fall | delay | grid | 446.08 | 434.08 | +12.00 | +2.76 | pass |
| mux2_1 | tt | A1-X fall | slew | grid | 297.05 | 291.77 | +5.27 | +1.81 | pass |
| mux2_1 | tt | A1-X fall | delay | between | 261.21 | 232.46 | +28.75 | +12.37 | pass |
| mux2_1 | tt | A1-X fall | slew | between | 36.87 | 36.15 | +0.71 | +1.98 | pass |
| mux2_1 | tt | A1-X rise | delay | grid | 216.82 | 216.65 | +0.17 | +0.08 | pass |
| mux2_1 | tt | A1-X rise | slew | grid | 84.92 | 80.78 | +4.15 | +5.14 | pass |
| mux2_1 | tt | A1-X rise | delay | between | 271.78 | 273.53 | -1.76 | -0.64 | pass |
| mux2_1 | tt | A1-X rise | slew | between | 188.76 | 188.07 | +0.69 | +0.37 | pass |
| mux2_1 | tt | S-X~pos fall | delay | grid | 199.47 | 199.89 | -0.42 | -0.21 | pass |
| mux2_1 | tt | S-X~pos fall | slew | grid | 38.83 | 39.01 | -0.18 | -0.47 | pass |
| mux2_1 | tt | S-X~pos fall | delay | between | 381.93 | 384.41 | -2.48 | -0.65 | pass |
| mux2_1 | tt | S-X~pos fall | slew | between | 209.99 | 209.50 | +0.49 | +0.24 | pass |
| mux2_1 | tt | S-X~pos rise | delay | grid | 1343.64 | 1345.35 | -1.71 | -0.13 | pass |
| mux2_1 | tt | S-X~pos rise | slew | grid | 1823.32 | 1828.59 | -5.27 | -0.29 | pass |
| mux2_1 | tt | S-X~pos rise | delay | between | 105.46 | 105.76 | -0.30 | -0.29 | pass |
| mux2_1 | tt | S-X~pos rise | slew | between | 61.58 | 61.58 | +0.00 | +0.00 | pass |
| mux2_1 | tt | S-X~neg fall | delay | grid | 835.50 | 835.71 | -0.21 | -0.02 | pass |
| mux2_1 | tt | S-X~neg fall | slew | grid | 740.84 | 742.57 | -1.73 | -0.23 | pass |
| mux2_1 | tt | S-X~neg fall | delay | between | 241.45 | 243.79 | -2.34 | -0.96 | pass |
| mux2_1 | tt | S-X~neg fall | slew | between | 38.56 | 39.03 | -0.47 | -1.20 | pass |
| mux2_1 | tt | S-X~neg rise | delay | grid | 3799.48 | 3810.59 | -11.12 | -0.29 | pass |
| mux2_1 | tt | S-X~neg rise | slew | grid | 5254.31 | 5292.95 | -38.64 | -0.73 | pass |
| mux2_1 | tt | S-X~neg rise | delay | between | 3070.98 | 3077.55 | -6.57 | -0.21 | pass |
| mux2_1 | tt | S-X~neg rise | slew | between | 4173.72 | 4196.61 | -22.88 | -0.55 | pass |
| xor2_1 | tt | A-X~pos fall | delay | grid | 138.41 | 139.00 | -0.59 | -0.42 | pass |
| xor2_1 | tt | A-X~pos fall | slew | grid | 41.44 | 41.66 | -0.21 | -0.51 | pass |
| xor2_1 | tt | A-X~pos fall | delay | between | 260.07 | 261.88 | -1.81 | -0.69 | pass |
| xor2_1 | tt | A-X~pos fall | slew | between | 25.74 | 25.77 | -0.04 | -0.14 | pass |
| xor2_1 | tt | A-X~pos rise | delay | grid | 300.99 | 301.26 | -0.27 | -0.09 | pass |
| xor2_1 | tt | A-X~pos rise | slew | grid | 321.86 | 322.77 | -0.91 | -0.28 | pass |
| xor2_1 | tt | A-X~pos rise | delay | between | 5885.65 | 5900.86 | -15.22 | -0.26 | pass |
| xor2_1 | tt | A-X~pos rise | slew | between | 7999.62 | 8034.83 | -35.21 | -0.44 | pass |
| xor2_1 | tt | A-X~neg fall | delay | grid | 38.97 | 38.96 | +0.01 | +0.03 | pass |
| xor2_1 | tt | A-X~neg fall | slew | grid | 33.05 | 33.12 | -0.07 | -0.21 | pass |
| xor2_1 | tt | A-X~neg fall | delay | between | 663.89 | 664.10 | -0.21 | -0.03 | pass |
| xor2_1 | tt | A-X~neg fall | slew | between | 802.33 | 803.69 | -1.35 | -0.17 | pass |
| xor2_1 | tt | A-X~neg rise | delay | grid | 942.59 | 944.23 | -1.65 | -0.17 | pass |
| xor2_1 | tt | A-X~neg rise | slew | grid | 1182.37 | 1184.02 | -1.65 | -0.14 | pass |
| xor2_1 | tt | A-X~neg rise | delay | between | 248.53 | 251.59 | -3.05 | -1.21 | pass |
| xor2_1 | tt | A-X~neg rise | slew | between | 134.92 | 134.55 | +0.37 | +0.28 | pass |
| xor2_1 | tt | B-X~pos fall | delay | grid | 206.94 | 206.98 | -0.04 | -0.02 | pass |
| xor2_1 | tt | B-X~pos fall | slew | grid | 149.75 | 150.11 | -0.36 | -0.24 | pass |
| xor2_1 | tt | B-X~pos fall | delay | between | 1586.16 | 1589.41 | -3.26 | -0.20 | pass |
| xor2_1 | tt | B-X~pos fall | slew | between | 1628.53 | 1632.37 | -3.84 | -0.24 | pass |
| xor2_1 | tt | B-X~pos rise | delay | grid | 193.56 | 193.62 | -0.06 | -0.03 | pass |
| xor2_1 | tt | B-X~pos rise | slew | grid | 155.65 | 155.97 | -0.32 | -0.21 | pass |
| xor2_1 | tt | B-X~pos rise | delay | between | 219.75 | 220.11 | -0.36 | -0.16 | pass |
| xor2_1 | tt | B-X~pos rise | slew | between | 251.14 | 251.55 | -0.41 | -0.16 | pass |
| xor2_1 | tt | B-X~neg fall | delay | grid | 475.19 | 475.12 | +0.07 | +0.02 | pass |
| xor2_1 | tt | B-X~neg fall | slew | grid | 563.99 | 565.16 | -1.17 | -0.21 | pass |
| xor2_1 | tt | B-X~neg fall | delay | between | 52.90 | 52.85 | +0.04 | +0.08 | pass |
| xor2_1 | tt | B-X~neg fall | slew | between | 51.88 | 51.96 | -0.09 | -0.17 | pass |
| xor2_1 | tt | B-X~neg rise | delay | grid | 170.09 | 171.55 | -1.46 | -0.85 | pass |
| xor2_1 | tt | B-X~neg rise | slew | grid | 152.17 | 152.63 | -0.47 | -0.31 | pass |
| xor2_1 | tt | B-X~neg rise | delay | between | 259.59 | 261.23 | -1.64 | -0.63 | pass |
| xor2_1 | tt | B-X~neg rise | slew | between | 198.60 | 198.38 | +0.22 | +0.11 | pass |
| nand2_1 | tt | A-Y fall | delay | grid | 77.54 | 77.49 | +0.05 | +0.07 | pass |
| nand2_1 | tt | A-Y fall | slew | grid | 63.15 | 63.44 | -0.30 | -0.47 | pass |
| nand2_1 | tt | A-Y fall | delay | between | 70.13 | 70.55 | -0.43 | -0.60 | pass |
| nand2_1 | tt | A-Y fall | slew | between | 117.02 | 117.69 | -0.67 | -0.57 | pass |
| nand2_1 | tt | A-Y rise | delay | grid | 3752.29 | 3766.22 | -13.93 | -0.37 | pass |
| nand2_1 | tt | A-Y rise | slew | grid | 5255.13 | 5289.10 | -33.98 | -0.64 | pass |
| nand2_1 | tt | A-Y rise | delay | between | 122.11 | 122.99 | -0.89 | -0.72 | pass |
| nand2_1 | tt | A-Y rise | slew | between | 71.95 | 72.84 | -0.89 | -1.22 | pass |
| nand2_1 | tt | B-Y fall | delay | grid | 310.24 | 310.67 | -0.44 | -0.14 | pass |
| nand2_1 | tt | B-Y fall | slew | grid | 319.41 | 320.26 | -0.85 | -0.27 | pass |
| nand2_1 | tt | B-Y fall | delay | between | 306.27 | 306.73 | -0.46 | -0.15 | pass |
| nand2_1 | tt | B-Y fall | slew | between | 389.43 | 390.38 | -0.95 | -0.24 | pass |
| nand2_1 | tt | B-Y rise | delay | grid | 428.46 | 428.50 | -0.04 | -0.01 | pass |
| nand2_1 | tt | B-Y rise | slew | grid | 248.93 | 250.00 | -1.06 | -0.43 | pass |
| nand2_1 | tt | B-Y rise | delay | between | 376.88 | 377.77 | -0.89 | -0.24 | pass |
| nand2_1 | tt | B-Y rise | slew | between | 219.75 | 221.01 | -1.26 | -0.57 | pass |

The median error of our delays and slews against the kit's own tables at tt is 9.7 % (sign-off's reference check, plain netlists, bar 25 %).

| pin | sign-off's reading |
| --- | --- |
| sky130_fd_sc_hd__inv_2/tt/capacitance/A | capacitance is 4.113 fF; charge over swing in ngspice is 4.109 to 4.112 fF |
| sky130_fd_sc_hd__buf_8/tt/capacitance/A | capacitance is 6.169 fF; charge over swing in ngspice is 6.166 to 6.168 fF |
| sky130_fd_sc_hd__nand3_1/tt/capacitance/A | capacitance is 2.056 fF; charge over swing in ngspice is 1.42 to 2.056 fF |
| sky130_fd_sc_hd__nand3_1/tt/capacitance/B | capacitance is 2.015 fF; charge over swing in ngspice is 1.477 to 2.022 fF |
| sky130_fd_sc_hd__nand3_1/tt/capacitance/C | capacitance is 2.011 fF; charge over swing in ngspice is 1.809 to 2.018 fF |
| sky130_fd_sc_hd__a21oi_1/tt/capacitance/A1 | capacitance is 2.03 fF; charge over swing in ngspice is 1.42 to 2.035 fF |
| sky130_fd_sc_hd__a21oi_1/tt/capacitance/A2 | capacitance is 1.989 fF; charge over swing in ngspice is 1.791 to 1.987 fF |
| sky130_fd_sc_hd__a21oi_1/tt/capacitance/B1 | capacitance is 2.056 fF; charge over swing in ngspice is 1.285 to 2.056 fF |
| sky130_fd_sc_hd__mux2_1/tt/capacitance/A0 | capacitance is 1.09 fF; charge over swing in ngspice is 0.7013 to 1.09 fF |
| sky130_fd_sc_hd__mux2_1/tt/capacitance/A1 | capacitance is 1.09 fF; charge over swing in ngspice is 0.7201 to 1.09 fF |
| sky130_fd_sc_hd__mux2_1/tt/capacitance/S | capacitance is 2.141 fF; charge over swing in ngspice is 2.025 to 2.131 fF |
| sky130_fd_sc_hd__xor2_1/tt/capacitance/A | capacitance is 3.799 fF; charge over swing in ngspice is 3.783 to 3.826 fF |
| sky130_fd_sc_hd__xor2_1/tt/capacitance/B | capacitance is 3.32 fF; charge over swing in ngspice is 3.312 to 3.351 fF |
| sky130_fd_sc_hd__nand2_1/tt/capacitance/A | capacitance is 2.056 fF; charge over swing in ngspice is 1.421 to 2.057 fF |
| sky130_fd_sc_hd__nand2_1/tt/capacitance/B | capacitance is 2.015 fF; charge over swing in ngspice is 1.791 to 2.022 fF |

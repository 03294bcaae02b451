# Coverage

Written by `mextalk report --corner tt` from `signoff run signoff/mextalk.toml` (signoff 1.6c, verdict PASS) of commit c44ee3f, made by the CI run of c44ee3f on a clean clone (`.ci/run`, empty HOME, `taskset -c 0,1`); regenerate it after a sign-off run, never edit it.

## Cells

| cell | corner | in the Liberty | grid (slews x loads) |
| --- | --- | --- | --- |
| sky130_fd_sc_hd__inv_2 | tt | yes | A to Y 17 x 20 |
| sky130_fd_sc_hd__buf_8 | tt | yes | A to X 15 x 20 |
| sky130_fd_sc_hd__nand3_1 | tt | yes | A to Y 12 x 19, B to Y 11 x 18, C to Y 11 x 17 |
| sky130_fd_sc_hd__a21oi_1 | tt | yes | A1 to Y 11 x 20, A2 to Y 10 x 19, B1 to Y 14 x 20 |
| sky130_fd_sc_hd__mux2_1 | tt | yes | A0 to X 9 x 16, A1 to X 9 x 16, S to X positive 9 x 16, S to X negative 7 x 13 |
| sky130_fd_sc_hd__xor2_1 | tt | yes | A to X positive 9 x 17, A to X negative 10 x 19, B to X positive 9 x 15, B to X negative 11 x 20 |
| sky130_fd_sc_hd__nand2_1 | tt | yes | A to Y 13 x 20, B to Y 13 x 20 |

## Sign-off's error on each arc

Sign-off simulates each delay and slew table again at one grid point and one point between grid points, and holds it to 5 % or 2 ps. The error is the table less ngspice. Where an arc has several side states, ngspice gives a range and the table stands for the slowest of them; the error is then taken to the end of the range furthest from the table.

| cell | corner | arc | table | point | table ps | ngspice ps | error ps | error % | status |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| inv_2 | tt | A-Y fall | delay | grid | 19.43 | 19.30 | +0.12 | +0.64 | pass |
| inv_2 | tt | A-Y fall | slew | grid | 145.02 | 145.54 | -0.52 | -0.35 | pass |
| inv_2 | tt | A-Y fall | delay | between | 20.39 | 20.36 | +0.03 | +0.15 | pass |
| inv_2 | tt | A-Y fall | slew | between | 14.10 | 13.85 | +0.25 | +1.80 | pass |
| inv_2 | tt | A-Y rise | delay | grid | 560.13 | 560.30 | -0.17 | -0.03 | pass |
| inv_2 | tt | A-Y rise | slew | grid | 346.16 | 348.51 | -2.35 | -0.67 | pass |
| inv_2 | tt | A-Y rise | delay | between | 239.99 | 240.09 | -0.09 | -0.04 | pass |
| inv_2 | tt | A-Y rise | slew | between | 180.59 | 179.96 | +0.62 | +0.35 | pass |
| buf_8 | tt | A-X fall | delay | grid | 409.70 | 409.62 | +0.08 | +0.02 | pass |
| buf_8 | tt | A-X fall | slew | grid | 38.84 | 38.95 | -0.11 | -0.28 | pass |
| buf_8 | tt | A-X fall | delay | between | 1283.06 | 1283.75 | -0.68 | -0.05 | pass |
| buf_8 | tt | A-X fall | slew | between | 476.25 | 475.98 | +0.27 | +0.06 | pass |
| buf_8 | tt | A-X rise | delay | grid | 103.38 | 103.29 | +0.09 | +0.08 | pass |
| buf_8 | tt | A-X rise | slew | grid | 130.88 | 131.84 | -0.97 | -0.73 | pass |
| buf_8 | tt | A-X rise | delay | between | 166.26 | 167.55 | -1.29 | -0.77 | pass |
| buf_8 | tt | A-X rise | slew | between | 102.46 | 103.46 | -1.00 | -0.97 | pass |
| nand3_1 | tt | A-Y fall | delay | grid | 2285.27 | 2286.99 | -1.72 | -0.08 | pass |
| nand3_1 | tt | A-Y fall | slew | grid | 2773.39 | 2782.12 | -8.73 | -0.31 | pass |
| nand3_1 | tt | A-Y fall | delay | between | 83.46 | 83.45 | +0.01 | +0.01 | pass |
| nand3_1 | tt | A-Y fall | slew | between | 88.00 | 88.20 | -0.21 | -0.24 | pass |
| nand3_1 | tt | A-Y rise | delay | grid | 6405.11 | 6431.30 | -26.20 | -0.41 | pass |
| nand3_1 | tt | A-Y rise | slew | grid | 8984.28 | 9057.96 | -73.68 | -0.81 | pass |
| nand3_1 | tt | A-Y rise | delay | between | 86.69 | 86.66 | +0.03 | +0.04 | pass |
| nand3_1 | tt | A-Y rise | slew | between | 87.47 | 87.79 | -0.32 | -0.36 | pass |
| nand3_1 | tt | B-Y fall | delay | grid | 55.64 | 55.69 | -0.04 | -0.08 | pass |
| nand3_1 | tt | B-Y fall | slew | grid | 38.55 | 38.63 | -0.08 | -0.21 | pass |
| nand3_1 | tt | B-Y fall | delay | between | 969.41 | 970.06 | -0.66 | -0.07 | pass |
| nand3_1 | tt | B-Y fall | slew | between | 1279.37 | 1282.20 | -2.83 | -0.22 | pass |
| nand3_1 | tt | B-Y rise | delay | grid | 107.87 | 107.84 | +0.03 | +0.03 | pass |
| nand3_1 | tt | B-Y rise | slew | grid | 54.33 | 54.35 | -0.02 | -0.04 | pass |
| nand3_1 | tt | B-Y rise | delay | between | 2868.41 | 2871.66 | -3.25 | -0.11 | pass |
| nand3_1 | tt | B-Y rise | slew | between | 4061.18 | 4066.60 | -5.42 | -0.13 | pass |
| nand3_1 | tt | C-Y fall | delay | grid | 2189.36 | 2192.07 | -2.71 | -0.12 | pass |
| nand3_1 | tt | C-Y fall | slew | grid | 2773.32 | 2781.84 | -8.52 | -0.31 | pass |
| nand3_1 | tt | C-Y fall | delay | between | 5203.53 | 5209.63 | -6.10 | -0.12 | pass |
| nand3_1 | tt | C-Y fall | slew | between | 6924.05 | 6959.44 | -35.40 | -0.51 | pass |
| nand3_1 | tt | C-Y rise | delay | grid | 3806.62 | 3810.54 | -3.92 | -0.10 | pass |
| nand3_1 | tt | C-Y rise | slew | grid | 5273.19 | 5284.48 | -11.29 | -0.21 | pass |
| nand3_1 | tt | C-Y rise | delay | between | 856.08 | 856.41 | -0.33 | -0.04 | pass |
| nand3_1 | tt | C-Y rise | slew | between | 1092.61 | 1093.57 | -0.96 | -0.09 | pass |
| a21oi_1 | tt | A1-Y fall | delay | grid | 110.41 | 110.28 | +0.13 | +0.12 | pass |
| a21oi_1 | tt | A1-Y fall | slew | grid | 96.66 | 96.85 | -0.19 | -0.20 | pass |
| a21oi_1 | tt | A1-Y fall | delay | between | 6416.73 | 6418.26 | -1.52 | -0.02 | pass |
| a21oi_1 | tt | A1-Y fall | slew | between | 8303.01 | 8320.86 | -17.85 | -0.21 | pass |
| a21oi_1 | tt | A1-Y rise | delay | grid | 181.69 | 183.26 | -1.57 | -0.86 | pass |
| a21oi_1 | tt | A1-Y rise | slew | grid | 97.77 | 97.32 | +0.45 | +0.46 | pass |
| a21oi_1 | tt | A1-Y rise | delay | between | 30153.23 | 30262.80 | -109.57 | -0.36 | pass |
| a21oi_1 | tt | A1-Y rise | slew | between | 41159.28 | 41552.10 | -392.82 | -0.95 | pass |
| a21oi_1 | tt | A2-Y fall | delay | grid | 162.30 | 162.07 | +0.22 | +0.14 | pass |
| a21oi_1 | tt | A2-Y fall | slew | grid | 159.30 | 159.53 | -0.23 | -0.15 | pass |
| a21oi_1 | tt | A2-Y fall | delay | between | 1157.36 | 1157.62 | -0.26 | -0.02 | pass |
| a21oi_1 | tt | A2-Y fall | slew | between | 1462.10 | 1464.58 | -2.47 | -0.17 | pass |
| a21oi_1 | tt | A2-Y rise | delay | grid | 2187.10 | 2189.86 | -2.76 | -0.13 | pass |
| a21oi_1 | tt | A2-Y rise | slew | grid | 2948.56 | 2951.26 | -2.70 | -0.09 | pass |
| a21oi_1 | tt | A2-Y rise | delay | between | 18082.23 | 18148.27 | -66.04 | -0.36 | pass |
| a21oi_1 | tt | A2-Y rise | slew | between | 24099.93 | 24368.94 | -269.01 | -1.10 | pass |
| a21oi_1 | tt | B1-Y fall | delay | grid | 1106.71 | 1105.38 | +1.33 | +0.12 | pass |
| a21oi_1 | tt | B1-Y fall | slew | grid | 1125.72 | 1127.84 | -2.12 | -0.19 | pass |
| a21oi_1 | tt | B1-Y fall | delay | between | 750.36 | 750.70 | -0.34 | -0.05 | pass |
| a21oi_1 | tt | B1-Y fall | slew | between | 862.51 | 864.40 | -1.89 | -0.22 | pass |
| a21oi_1 | tt | B1-Y rise | delay | grid | 119.15 | 89.96 | +29.18 | +32.44 | pass |
| a21oi_1 | tt | B1-Y rise | slew | grid | 78.62 | 55.50 | +23.12 | +41.65 | pass |
| a21oi_1 | tt | B1-Y rise | delay | between | 6065.21 | 4509.52 | +1555.69 | +34.50 | pass |
| a21oi_1 | tt | B1-Y rise | slew | between | 7978.94 | 5953.45 | +2025.49 | +34.02 | pass |
| mux2_1 | tt | A0-X fall | delay | grid | 2627.85 | 2622.68 | +5.18 | +0.20 | pass |
| mux2_1 | tt | A0-X fall | slew | grid | 3167.82 | 3179.39 | -11.57 | -0.36 | pass |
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
| mux2_1 | tt | S-X~pos fall | delay | grid | 8260.31 | 8280.55 | -20.24 | -0.24 | pass |
| mux2_1 | tt | S-X~pos fall | slew | grid | 10570.26 | 10605.29 | -35.03 | -0.33 | pass |
| mux2_1 | tt | S-X~pos fall | delay | between | 2245.77 | 2247.69 | -1.92 | -0.09 | pass |
| mux2_1 | tt | S-X~pos fall | slew | between | 2644.51 | 2653.33 | -8.83 | -0.33 | pass |
| mux2_1 | tt | S-X~pos rise | delay | grid | 1343.64 | 1345.35 | -1.71 | -0.13 | pass |
| mux2_1 | tt | S-X~pos rise | slew | grid | 1823.32 | 1828.59 | -5.27 | -0.29 | pass |
| mux2_1 | tt | S-X~pos rise | delay | between | 105.46 | 105.76 | -0.30 | -0.29 | pass |
| mux2_1 | tt | S-X~pos rise | slew | between | 61.58 | 61.58 | +0.00 | +0.00 | pass |
| mux2_1 | tt | S-X~neg fall | delay | grid | 835.50 | 835.71 | -0.21 | -0.02 | pass |
| mux2_1 | tt | S-X~neg fall | slew | grid | 740.84 | 742.57 | -1.73 | -0.23 | pass |
| mux2_1 | tt | S-X~neg fall | delay | between | 414.32 | 417.67 | -3.35 | -0.80 | pass |
| mux2_1 | tt | S-X~neg fall | slew | between | 210.06 | 209.55 | +0.51 | +0.24 | pass |
| mux2_1 | tt | S-X~neg rise | delay | grid | 3799.48 | 3810.59 | -11.12 | -0.29 | pass |
| mux2_1 | tt | S-X~neg rise | slew | grid | 5254.31 | 5292.95 | -38.64 | -0.73 | pass |
| mux2_1 | tt | S-X~neg rise | delay | between | 271.86 | 273.23 | -1.38 | -0.50 | pass |
| mux2_1 | tt | S-X~neg rise | slew | between | 186.40 | 186.53 | -0.13 | -0.07 | pass |
| xor2_1 | tt | A-X~pos fall | delay | grid | 1730.57 | 1736.88 | -6.31 | -0.36 | pass |
| xor2_1 | tt | A-X~pos fall | slew | grid | 2118.12 | 2125.81 | -7.69 | -0.36 | pass |
| xor2_1 | tt | A-X~pos fall | delay | between | 260.07 | 261.88 | -1.81 | -0.69 | pass |
| xor2_1 | tt | A-X~pos fall | slew | between | 25.74 | 25.77 | -0.04 | -0.14 | pass |
| xor2_1 | tt | A-X~pos rise | delay | grid | 22197.01 | 22265.37 | -68.36 | -0.31 | pass |
| xor2_1 | tt | A-X~pos rise | slew | grid | 30382.53 | 30663.14 | -280.61 | -0.92 | pass |
| xor2_1 | tt | A-X~pos rise | delay | between | 5885.65 | 5900.86 | -15.22 | -0.26 | pass |
| xor2_1 | tt | A-X~pos rise | slew | between | 7999.62 | 8034.83 | -35.21 | -0.44 | pass |
| xor2_1 | tt | A-X~neg fall | delay | grid | 103.23 | 103.24 | -0.00 | -0.00 | pass |
| xor2_1 | tt | A-X~neg fall | slew | grid | 116.42 | 116.49 | -0.08 | -0.07 | pass |
| xor2_1 | tt | A-X~neg fall | delay | between | 225.81 | 226.04 | -0.24 | -0.11 | pass |
| xor2_1 | tt | A-X~neg fall | slew | between | 218.63 | 218.21 | +0.42 | +0.19 | pass |
| xor2_1 | tt | A-X~neg rise | delay | grid | 146.45 | 147.54 | -1.09 | -0.74 | pass |
| xor2_1 | tt | A-X~neg rise | slew | grid | 93.20 | 93.08 | +0.11 | +0.12 | pass |
| xor2_1 | tt | A-X~neg rise | delay | between | 636.64 | 638.25 | -1.61 | -0.25 | pass |
| xor2_1 | tt | A-X~neg rise | slew | between | 630.83 | 631.20 | -0.37 | -0.06 | pass |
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
| xor2_1 | tt | B-X~neg fall | delay | between | 262.40 | 262.38 | +0.02 | +0.01 | pass |
| xor2_1 | tt | B-X~neg fall | slew | between | 329.59 | 330.04 | -0.45 | -0.14 | pass |
| xor2_1 | tt | B-X~neg rise | delay | grid | 170.09 | 171.55 | -1.46 | -0.85 | pass |
| xor2_1 | tt | B-X~neg rise | slew | grid | 152.17 | 152.63 | -0.47 | -0.31 | pass |
| xor2_1 | tt | B-X~neg rise | delay | between | 1138.58 | 1141.70 | -3.11 | -0.27 | pass |
| xor2_1 | tt | B-X~neg rise | slew | between | 1394.41 | 1398.08 | -3.67 | -0.26 | pass |
| nand2_1 | tt | A-Y fall | delay | grid | 104.30 | 104.10 | +0.20 | +0.19 | pass |
| nand2_1 | tt | A-Y fall | slew | grid | 81.47 | 81.77 | -0.30 | -0.37 | pass |
| nand2_1 | tt | A-Y fall | delay | between | 89.76 | 90.48 | -0.73 | -0.80 | pass |
| nand2_1 | tt | A-Y fall | slew | between | 129.31 | 130.36 | -1.05 | -0.80 | pass |
| nand2_1 | tt | A-Y rise | delay | grid | 10831.82 | 10881.57 | -49.75 | -0.46 | pass |
| nand2_1 | tt | A-Y rise | slew | grid | 15348.05 | 15420.94 | -72.89 | -0.47 | pass |
| nand2_1 | tt | A-Y rise | delay | between | 127.35 | 128.27 | -0.92 | -0.71 | pass |
| nand2_1 | tt | A-Y rise | slew | between | 75.22 | 76.23 | -1.01 | -1.32 | pass |
| nand2_1 | tt | B-Y fall | delay | grid | 415.47 | 415.85 | -0.37 | -0.09 | pass |
| nand2_1 | tt | B-Y fall | slew | grid | 459.63 | 460.94 | -1.31 | -0.28 | pass |
| nand2_1 | tt | B-Y fall | delay | between | 635.25 | 635.89 | -0.64 | -0.10 | pass |
| nand2_1 | tt | B-Y fall | slew | between | 829.27 | 830.56 | -1.29 | -0.16 | pass |
| nand2_1 | tt | B-Y rise | delay | grid | 462.08 | 462.13 | -0.05 | -0.01 | pass |
| nand2_1 | tt | B-Y rise | slew | grid | 272.52 | 272.49 | +0.03 | +0.01 | pass |
| nand2_1 | tt | B-Y rise | delay | between | 416.28 | 417.89 | -1.62 | -0.39 | pass |
| nand2_1 | tt | B-Y rise | slew | between | 245.86 | 247.39 | -1.53 | -0.62 | pass |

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
| sky130_fd_sc_hd__xor2_1/tt/capacitance/A | capacitance is 3.8 fF; charge over swing in ngspice is 3.783 to 3.826 fF |
| sky130_fd_sc_hd__xor2_1/tt/capacitance/B | capacitance is 3.321 fF; charge over swing in ngspice is 3.312 to 3.351 fF |
| sky130_fd_sc_hd__nand2_1/tt/capacitance/A | capacitance is 2.056 fF; charge over swing in ngspice is 1.421 to 2.057 fF |
| sky130_fd_sc_hd__nand2_1/tt/capacitance/B | capacitance is 2.015 fF; charge over swing in ngspice is 1.791 to 2.022 fF |

# The hand-off

Written by `mextalk report --corner tt` from `signoff run signoff/mextalk.toml` (signoff 1.6c, verdict PASS) of commit b5cbd90, made by the CI run of b5cbd90 on a clean clone (`.ci/run`, empty HOME, `taskset -c 0,1`); regenerate it after a sign-off run, never edit it. The comparisons are the hand-off bench's record `build/signoff/mextalk/spec/handoff/tt/handoff.json` and the dcalc bench's record `build/signoff/mextalk/spec/dcalc/tt/dcalc.json` from that sign-off run; the pin table is the stage record `build/handoff/sram_din/sram_din.json` that the hand-off bench read (`mextalk handoff tests/cases/buses/sram_din.toml --corner tt`, ngspice-45; Creation Date: Thu Jan  1 00:00:01 UTC 1970).

## Sign-off's verdict on our rows

| row | figure | status |
| --- | --- | --- |
| dcalc_err | 1.1121 (at most 10) at tt | pass |
| dcalc_rejected | 0 (at most 0) at tt | pass |
| handoff_glitch | 15.4186 (at most 25) at tt | pass |
| handoff_pushout | 0.213464 (at most 1) at tt | pass |
| handoff_rejected | 0 (at most 0) at tt | pass |

## The bus

The case `tests/cases/buses/sram_din.toml` puts 8 input pins of sky130_sram_1kbyte_1rw1r_32x256_8, din0[0] to din0[7], side by side on 700 um at tt (1.8 V, 25 C), each driven by the cell input the case names with a 0.2 ns slew. A pin's figures come from its neighbourhood of the pin and 2 tracks on each side, fewer at the bus's edge, every line on its own driver's current tables in the several-line closed form; every neighbour switches toward the other rail while the pin is held (glitch) or against the pin as it switches (push-out). The glitch takes the worst skew of the right neighbours against the left from a scan on the linear drivers, refined by stepped runs (`doc/handoff.rst`).

**Not for release.** The wires stage leaves the five-wire matrix out (`left-out:wires:met2/bus/nominal` on `signoff/pending`): Magic bus c:w1: X(L)/L lies 2.20 % from the per-um value, past 2 %; Magic bus c:w2: X(L)/L lies 2.20 % from the per-um value, past 2 %; Magic bus c:w3: X(L)/L lies 2.20 % from the per-um value, past 2 %; bus ground c of w1 lies 7.89 aF/um from the field solve, past 2; bus second-neighbour coupling of w2:w4 lies 10.48 aF/um from the field solve, past 2. The stage writes its SPEF, Verilog and pin table from that matrix all the same, and says so in each; both benches hold the model to ngspice on the same wires, so they show how well the model and the views follow those wires, not whether the wires are right.

## The pin table

| pin | driver | glitch low (mV) | glitch high (mV) | t_peak (ps) | skew low (ps) | skew high (ps) | push-out rise (ps) | push-out fall (ps) | push-out, 4 aggressors (ps) | margin (mV) |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| din0[0] | nand3_1 C when A&B | 408.8 | 832.6 | 373.7 | 0.0 | 0.0 | 1112.3 | 626.6 | 4134.6 | 49.1 |
| din0[1] | a21oi_1 A1 when A2&!B1 | 729.9 | 1444.3 | 1078.3 | 236.7 | 705.1 | 3362.1 | 1160.1 | 4999.9 | -562.7 |
| din0[2] | xor2_1 A when !B | 565.3 | 1519.4 | 502.7 | 85.6 | 113.2 | 3033.7 | 578.1 | 4972.0 | -637.7 |
| din0[3] | nand2_1 B when A | 879.3 | 1397.0 | 321.7 | 0.0 | 0.0 | 1728.8 | 1212.8 | 3074.4 | -515.4 |
| din0[4] | nand3_1 A when B&C | 1099.3 | 1437.8 | 297.7 | -144.6 | 0.0 | 1721.6 | 1788.6 | 3271.9 | -556.2 |
| din0[5] | a21oi_1 A2 when A1&!B1 | 913.6 | 1482.0 | 381.8 | -173.4 | -137.5 | 3067.5 | 1242.7 | 5217.1 | -600.4 |
| din0[6] | xor2_1 B when A | 725.3 | 1401.5 | 421.7 | -238.8 | -539.6 | 3386.2 | 1194.7 | 5224.3 | -519.9 |
| din0[7] | nand3_1 C when A&B | 406.1 | 775.6 | 387.3 | 0.0 | 0.0 | 1112.7 | 614.4 | 4134.7 | 106.0 |

## Against ngspice

The hand-off bench runs each pin's neighbourhood at transistor level, every line on its own kit cell, in the bus state and at the skew the table names. Glitches are the signed move of the pin's receiver from the held rail, so a pin held high reads below zero; errors are absolute. ngspice's margin is read off its own peaks against the pin's thresholds. A push-out's error is over max(5 % of ngspice's push-out, 2 ps). The gates count only the pins whose every figure stands on admitted drivers; the margin is printed with no limit.

### Glitch and margin

| pin | low: skew (ps) | model (mV) | ngspice (mV) | error (mV) | high: skew (ps) | model (mV) | ngspice (mV) | error (mV) | margin: model (mV) | ngspice (mV) | error (mV) | in the gates |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- |
| din0[0] | 0.0 | 408.8 | 410.2 | 1.35 | 0.0 | -832.6 | -848.0 | 15.42 | 49.1 | 33.7 | 15.42 | yes |
| din0[1] | 236.7 | 729.9 | 738.5 | 8.57 | 705.1 | -1444.3 | -1441.7 | 2.61 | -562.7 | -560.1 | 2.61 | yes |
| din0[2] | 85.6 | 565.3 | 566.2 | 0.86 | 113.2 | -1519.4 | -1519.0 | 0.35 | -637.7 | -637.3 | 0.35 | yes |
| din0[3] | 0.0 | 879.3 | 884.3 | 5.04 | 0.0 | -1397.0 | -1395.9 | 1.09 | -515.4 | -514.3 | 1.09 | yes |
| din0[4] | -144.6 | 1099.3 | 1099.9 | 0.60 | 0.0 | -1437.8 | -1443.1 | 5.25 | -556.2 | -561.4 | 5.25 | yes |
| din0[5] | -173.4 | 913.6 | 926.4 | 12.87 | -137.5 | -1482.0 | -1482.1 | 0.02 | -600.4 | -600.4 | 0.02 | yes |
| din0[6] | -238.8 | 725.3 | 731.2 | 5.94 | -539.6 | -1401.5 | -1401.3 | 0.24 | -519.9 | -519.6 | 0.24 | yes |
| din0[7] | 0.0 | 406.1 | 408.6 | 2.56 | 0.0 | -775.6 | -789.0 | 13.33 | 106.0 | 92.7 | 13.33 | yes |

### Push-out

The delay is the pin's receiver delay with every neighbour switching against it, model / ngspice; the push-out is that delay less the one with the neighbours held.

| pin | rise: delay (ps) | push-out model (ps) | ngspice (ps) | error / bound | fall: delay (ps) | push-out model (ps) | ngspice (ps) | error / bound | in the gates |
| --- | --- | ---: | ---: | ---: | --- | ---: | ---: | ---: | --- |
| din0[0] | 1836.5 / 1844.9 | 1112.3 | 1114.7 | 0.04 | 1443.7 / 1441.5 | 626.6 | 627.5 | 0.03 | yes |
| din0[1] | 5645.1 / 5658.9 | 3362.1 | 3382.1 | 0.12 | 1972.2 / 1977.8 | 1160.1 | 1163.1 | 0.05 | yes |
| din0[2] | 5287.3 / 5301.3 | 3033.7 | 3052.2 | 0.12 | 1154.4 / 1150.7 | 578.1 | 572.0 | 0.21 | yes |
| din0[3] | 2783.4 / 2798.6 | 1728.8 | 1741.7 | 0.15 | 2033.8 / 2031.5 | 1212.8 | 1211.5 | 0.02 | yes |
| din0[4] | 2774.3 / 2777.9 | 1721.6 | 1727.3 | 0.07 | 2963.9 / 2970.2 | 1788.6 | 1798.1 | 0.11 | yes |
| din0[5] | 5360.3 / 5387.2 | 3067.5 | 3092.8 | 0.16 | 2030.7 / 2035.3 | 1242.7 | 1244.9 | 0.04 | yes |
| din0[6] | 5670.6 / 5681.2 | 3386.2 | 3403.3 | 0.10 | 1968.1 / 1972.8 | 1194.7 | 1197.1 | 0.04 | yes |
| din0[7] | 1836.6 / 1843.8 | 1112.7 | 1113.6 | 0.02 | 1433.4 / 1433.0 | 614.4 | 616.9 | 0.08 | yes |

## OpenSTA's delay calculation

OpenSTA: report_dcalc for each driver arc and the wire edge's arc_delay, read_spef with its defaults, which count each coupling to ground in full. ngspice: the kit's transistor netlist of each driver into 20 pi sections per wire from the wires record's bus matrix, neighbours quiet, the macro pin's measured capacitance at the far end. The error is the gap in % of ngspice's delay; each pin's row is the worst of its driver arcs and wire, both output edges.

| pin | driver | compared | worst | OpenSTA (ps) | ngspice (ps) | error % |
| --- | --- | --- | --- | ---: | ---: | ---: |
| din0[0] | nand3_1 | 4 of 4 | wire rise | 36.79 | 37.06 | 0.74 |
| din0[1] | a21oi_1 | 4 of 4 | wire fall | 53.45 | 53.91 | 0.85 |
| din0[2] | xor2_1 | 4 of 4 | wire fall | 53.45 | 54.05 | 1.11 |
| din0[3] | nand2_1 | 4 of 4 | wire fall | 53.44 | 53.93 | 0.91 |
| din0[4] | nand3_1 | 4 of 4 | wire rise | 53.59 | 54.02 | 0.80 |
| din0[5] | a21oi_1 | 4 of 4 | wire fall | 53.45 | 53.90 | 0.85 |
| din0[6] | xor2_1 | 4 of 4 | wire fall | 53.45 | 53.90 | 0.85 |
| din0[7] | nand3_1 | 4 of 4 | wire rise | 36.79 | 37.06 | 0.74 |

## Rejected cases

The hand-off bench:

None.

The dcalc bench:

None.

# The hand-off

Written by `mextalk report --corner tt` from `signoff run signoff/mextalk.toml` (signoff 1.6c, verdict PASS) of commit c44ee3f, made by the CI run of c44ee3f on a clean clone (`.ci/run`, empty HOME, `taskset -c 0,1`); regenerate it after a sign-off run, never edit it. The comparisons are the hand-off bench's record `build/signoff/mextalk/spec/handoff/tt/handoff.json` and the dcalc bench's record `build/signoff/mextalk/spec/dcalc/tt/dcalc.json` from that sign-off run; the pin table is the stage record `build/handoff/sram_din/sram_din.json` that the hand-off bench read (`mextalk handoff tests/cases/buses/sram_din.toml --corner tt`, ngspice-45; Creation Date: Thu Jan  1 00:00:01 UTC 1970).

## Sign-off's verdict on our rows

| row | figure | status |
| --- | --- | --- |
| dcalc_err | 1.1121 (at most 10) at tt | pass |
| dcalc_rejected | 0 (at most 0) at tt | pass |
| handoff_glitch | 14.7993 (at most 25) at tt | pass |
| handoff_pushout | 0.204415 (at most 1) at tt | pass |
| handoff_rejected | 0 (at most 0) at tt | pass |

## The bus

The case `tests/cases/buses/sram_din.toml` puts 8 input pins of sky130_sram_1kbyte_1rw1r_32x256_8, din0[0] to din0[7], side by side on 700 um at tt (1.8 V, 25 C), each driven by the cell input the case names with a 0.2 ns slew. A pin's figures come from every line of the bus, each on its own driver's current tables, solved whole in the several-line closed form; every other bit switches toward the other rail while the pin is held (glitch) or against the pin as it switches (push-out). The glitch takes the worst skew of the bits on the pin's right against those on its left from a scan on the linear drivers, refined by stepped runs (`doc/handoff.rst`).

**Not for release.** The wires stage leaves the five-wire matrix out (`left-out:wires:met2/bus/nominal` on `signoff/pending`): Magic bus c:w1: X(L)/L lies 2.20 % from the per-um value, past 2 %; Magic bus c:w2: X(L)/L lies 2.20 % from the per-um value, past 2 %; Magic bus c:w3: X(L)/L lies 2.20 % from the per-um value, past 2 %; bus ground c of w1 lies 7.89 aF/um from the field solve, past 2; bus second-neighbour coupling of w2:w4 lies 10.48 aF/um from the field solve, past 2. The stage writes its SPEF, Verilog and pin table from that matrix all the same, and says so in each; both benches hold the model to ngspice on the same wires, so they show how well the model and the views follow those wires, not whether the wires are right.

## The pin table

| pin | driver | glitch low (mV) | glitch high (mV) | t_peak (ps) | skew low (ps) | skew high (ps) | push-out rise (ps) | push-out fall (ps) | push-out, 4 aggressors (ps) | margin (mV) |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| din0[0] | nand3_1 C when A&B | 507.9 | 794.5 | 338.7 | 0.0 | 0.0 | 1105.8 | 607.3 | 4134.6 | 87.2 |
| din0[1] | a21oi_1 A1 when A2&!B1 | 787.3 | 1437.3 | 1005.3 | 317.2 | 636.1 | 3364.1 | 1145.0 | 4999.9 | -555.6 |
| din0[2] | xor2_1 A when !B | 584.8 | 1542.8 | 552.7 | 88.2 | 215.2 | 3046.2 | 576.5 | 4972.0 | -661.1 |
| din0[3] | nand2_1 B when A | 924.2 | 1415.6 | 399.7 | 0.0 | 56.5 | 1742.6 | 1189.3 | 3074.4 | -533.9 |
| din0[4] | nand3_1 A when B&C | 1123.2 | 1441.8 | 336.7 | -125.2 | -48.5 | 1740.5 | 1744.4 | 3271.9 | -560.1 |
| din0[5] | a21oi_1 A2 when A1&!B1 | 934.3 | 1519.7 | 332.5 | -178.7 | -223.9 | 3076.1 | 1242.5 | 5217.1 | -638.0 |
| din0[6] | xor2_1 B when A | 781.3 | 1413.9 | 345.6 | -319.2 | -630.8 | 3397.1 | 1182.6 | 5224.3 | -532.2 |
| din0[7] | nand3_1 C when A&B | 501.7 | 775.9 | 332.7 | 0.0 | 0.0 | 1107.1 | 604.1 | 4134.7 | 105.8 |

## Against ngspice

The hand-off bench runs every line of the bus at transistor level for each pin, each line on its own kit cell, in the bus state and at the skew the table names. Glitches are the signed move of the pin's receiver from the held rail, so a pin held high reads below zero; errors are absolute. ngspice's margin is read off its own peaks against the pin's thresholds. A push-out's error is over max(5 % of ngspice's push-out, 2 ps). The gates count only the pins whose every figure stands on admitted drivers; the margin is printed with no limit.

### Glitch and margin

| pin | low: skew (ps) | model (mV) | ngspice (mV) | error (mV) | high: skew (ps) | model (mV) | ngspice (mV) | error (mV) | margin: model (mV) | ngspice (mV) | error (mV) | in the gates |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- |
| din0[0] | 0.0 | 507.9 | 508.9 | 1.04 | 0.0 | -794.5 | -804.3 | 9.83 | 87.2 | 77.4 | 9.83 | yes |
| din0[1] | 317.2 | 787.3 | 796.9 | 9.61 | 636.1 | -1437.3 | -1432.1 | 5.22 | -555.6 | -550.4 | 5.22 | yes |
| din0[2] | 88.2 | 584.8 | 587.5 | 2.61 | 215.2 | -1542.8 | -1542.9 | 0.08 | -661.1 | -661.2 | 0.08 | yes |
| din0[3] | 0.0 | 924.2 | 928.9 | 4.69 | 56.5 | -1415.6 | -1415.3 | 0.30 | -533.9 | -533.6 | 0.30 | yes |
| din0[4] | -125.2 | 1123.2 | 1125.5 | 2.23 | -48.5 | -1441.8 | -1444.5 | 2.66 | -560.1 | -562.8 | 2.66 | yes |
| din0[5] | -178.7 | 934.3 | 946.4 | 12.15 | -223.9 | -1519.7 | -1522.3 | 2.61 | -638.0 | -640.6 | 2.61 | yes |
| din0[6] | -319.2 | 781.3 | 789.5 | 8.24 | -630.8 | -1413.9 | -1417.3 | 3.40 | -532.2 | -535.6 | 3.40 | yes |
| din0[7] | 0.0 | 501.7 | 502.5 | 0.82 | 0.0 | -775.9 | -790.6 | 14.80 | 105.8 | 91.0 | 14.80 | yes |

### Push-out

The delay is the pin's receiver delay with every other bit switching against it, model / ngspice; the push-out is that delay less the one with the other bits held.

| pin | rise: delay (ps) | push-out model (ps) | ngspice (ps) | error / bound | fall: delay (ps) | push-out model (ps) | ngspice (ps) | error / bound | in the gates |
| --- | --- | ---: | ---: | ---: | --- | ---: | ---: | ---: | --- |
| din0[0] | 1833.1 / 1842.0 | 1105.8 | 1108.4 | 0.05 | 1423.1 / 1420.5 | 607.3 | 607.8 | 0.02 | yes |
| din0[1] | 5645.5 / 5660.0 | 3364.1 | 3384.7 | 0.12 | 1956.3 / 1962.2 | 1145.0 | 1148.4 | 0.06 | yes |
| din0[2] | 5299.8 / 5314.1 | 3046.2 | 3065.0 | 0.12 | 1149.1 / 1145.6 | 576.5 | 570.7 | 0.20 | yes |
| din0[3] | 2781.6 / 2796.7 | 1742.6 | 1755.3 | 0.15 | 2006.6 / 2005.1 | 1189.3 | 1188.7 | 0.01 | yes |
| din0[4] | 2777.7 / 2781.2 | 1740.5 | 1746.2 | 0.07 | 2918.5 / 2926.8 | 1744.4 | 1755.9 | 0.13 | yes |
| din0[5] | 5368.9 / 5395.0 | 3076.1 | 3100.6 | 0.16 | 2026.5 / 2031.6 | 1242.5 | 1245.0 | 0.04 | yes |
| din0[6] | 5680.0 / 5690.8 | 3397.1 | 3414.4 | 0.10 | 1951.3 / 1956.4 | 1182.6 | 1185.4 | 0.05 | yes |
| din0[7] | 1834.4 / 1842.3 | 1107.1 | 1108.7 | 0.03 | 1420.2 / 1417.9 | 604.1 | 604.8 | 0.02 | yes |

## OpenSTA's delay calculation

OpenSTA: report_dcalc for each driver arc and the wire edge's arc_delay, read_spef with its defaults, which count each coupling to ground in full. ngspice: the kit's transistor netlist of each driver into 20 pi sections per wire from the wires record's bus matrix, every coupling to ground in full, the macro pin's measured capacitance at the far end. The error is the gap in % of ngspice's delay; each pin's row is the worst of its driver arcs and wire, both output edges.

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

# Whole paths

Written by `mextalk report --corner tt` from `signoff run signoff/mextalk.toml` (signoff 1.6c, verdict PASS) of commit c44ee3f, made by the CI run of c44ee3f on a clean clone (`.ci/run`, empty HOME, `taskset -c 0,1`); regenerate it after a sign-off run, never edit it. The case table is the paths bench's record `build/signoff/mextalk/spec/paths/tt/paths.json` from that sign-off run.

## Sign-off's verdict on our rows

| row | figure | status |
| --- | --- | --- |
| paths_err | 3.12468 (at most 10) at tt | pass |
| paths_rejected | 0 (at most 0) at tt | pass |

## What is compared

Yosys maps the 4-bit comparator and the larger-of-two select onto our Liberty alone. In each case one input bit flips while the others are held; OpenSTA gives the arrival at the output with `set_case_analysis` on the held inputs, and ngspice runs the same mapped netlist built from the kit's transistor netlists, with the same input slew. Every net a cell drives carries the case's length of met2 at 155.0 aF/um (ground and coupling, the neighbour quiet) as one lumped capacitance, in both. The error is OpenSTA's less ngspice's delay, in % of ngspice.

| case | input | output | cells on the path | OpenSTA's path is the chain | wire per net (fF) | OpenSTA (ps) | ngspice (ps) | error % |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| compare4: b[2] to eq (a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=0 b[3]=0), 50 um, 0.1 ns | rise | fall | inv_2, xor2_1, nand2_1, inv_2, nand2_1, a21oi_1 | yes | 7.75 | 641.7 | 622.3 | 3.12 |
| compare4: a[3] to gt (a[0]=0 a[1]=1 a[2]=0 b[0]=0 b[1]=0 b[2]=0 b[3]=1), 200 um, 0.04 ns | fall | fall | inv_2, xor2_1, nand3_1, nand2_1, mux2_1 | yes | 31.01 | 1583.3 | 1630.9 | 2.92 |
| compare4: b[3] to gt (a[0]=1 a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=0 b[2]=0), 20 um, 0.2 ns | rise | fall | xor2_1, nand2_1, inv_2, nand2_1, mux2_1 | yes | 3.10 | 593.0 | 575.6 | 3.03 |
| compare4: a[2] to lt (a[0]=0 a[1]=0 a[3]=0 b[0]=0 b[1]=0 b[2]=1 b[3]=0), 100 um, 0.1 ns | fall | rise | xor2_1, nand2_1, inv_2, a21oi_1 | yes | 15.50 | 841.9 | 821.5 | 2.48 |
| larger4: a[3] to y[2] (a[0]=0 a[1]=0 a[2]=1 b[0]=0 b[1]=0 b[2]=0 b[3]=1), 50 um, 0.04 ns | rise | rise | inv_2, xor2_1, nand3_1, nand2_1, a21oi_1, a21oi_1, mux2_1 | yes | 7.75 | 1166.5 | 1147.6 | 1.65 |
| larger4: b[3] to y[0] (a[0]=1 a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=0 b[2]=0), 200 um, 0.1 ns | fall | rise | xor2_1, nand2_1, a21oi_1, a21oi_1, mux2_1 | yes | 31.01 | 2708.8 | 2715.9 | 0.26 |
| larger4: b[3] to y[2] (a[0]=0 a[1]=0 a[2]=0 a[3]=1 b[0]=0 b[1]=0 b[2]=1), 100 um, 0.2 ns | rise | rise | inv_2, nand2_1, nand2_1, a21oi_1, a21oi_1, mux2_1 | yes | 15.50 | 1390.1 | 1375.9 | 1.03 |
| larger4: b[1] to y[0] (a[0]=0 a[1]=1 a[2]=0 a[3]=0 b[0]=1 b[2]=0 b[3]=0), 20 um, 0.1 ns | fall | fall | inv_2, a21oi_1, inv_2, a21oi_1, mux2_1 | yes | 3.10 | 526.9 | 526.1 | 0.15 |

The cases run through a21oi_1, inv_2, mux2_1, nand2_1, nand3_1, xor2_1, every kind the mappings use.

## Rejected cases

None.

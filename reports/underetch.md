# Under-etch

Written by `mextalk report --corner tt` from `signoff run signoff/mextalk.toml` (signoff 1.6c, verdict PASS) of commit c44ee3f, made by the CI run of c44ee3f on a clean clone (`.ci/run`, empty HOME, `taskset -c 0,1`); regenerate it after a sign-off run, never edit it. The point tables are the under-etch bench's record `build/signoff/mextalk/spec/underetch/tt/underetch.json` from that sign-off run.

## Sign-off's verdict on our rows

| row | figure | status |
| --- | --- | --- |
| underetch_mid_peak | 15.6741 (at most 25) at tt | pass |
| underetch_offset | 10.209 (at most 25) at tt | pass |
| underetch_rejected | 0 (at most 0) at tt | pass |

## What is compared

We take the thesis's under-etch defect: 6 of 20 blocks of a 200 um met2 pair carry the coupling factors k_i = 2.5, 4, 7, 6, 4.5, 2 and the conductance factors w_i = 125, 200, 1000, 333.3, 142.8, 100, over the nominal mutual conductance of 5e-08 S/um. Spread over the whole line they give k = 2.00 and w = 95.8. The line carries 0.8933 ohm/um, 41.39 aF/um to ground and 113.64 aF/um to the aggressor, which the k_i scale.

We compare the closed form with the defect spread over the line against ngspice runs of the kit's cells on 100-section met2 ladders into the inv_2 receiver (4.11 fF), with the real defect in blocks 1 to 6 (driver end), 8 to 13 (middle) or 15 to 20 (receiver end) of the 20. The points cover input slews of 0.04, 0.2 ns.

The peak is the victim receiver's largest excursion from its level before the edge, signed. Under the bridge it is often not a glitch that turns back but the DC move the victim settles at. The offset is the victim receiver's DC level after the edge less its rail, which ngspice gives by an operating point. Errors are absolute, in mV. Only the middle is gated, at 25 mV on the peak and 25 mV on the offset; the driver and receiver ends are printed with no limit.

## Parts

Each part is the aggressor's switching arc, its holding states before and after the edge, or the victim's holding state, with its worst errors at the middle over the points it takes part in. A part past either limit is left out. Sign-off's rows count only the points whose parts are all admitted and whose drivers the driver fit admitted.

| part | status | worst peak error (mV) | worst offset error (mV) | points |
| --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__inv_2/A-Y_rise/tt | admitted | 10.18 | 0.35 | 4 |
| sky130_fd_sc_hd__inv_2/A-Y_fall/tt | admitted | 15.67 | 10.21 | 4 |
| sky130_fd_sc_hd__buf_8/A-X_rise/tt | admitted | 5.84 | 5.53 | 4 |
| sky130_fd_sc_hd__buf_8/A-X_fall/tt | admitted | 5.84 | 5.84 | 4 |
| sky130_fd_sc_hd__a21oi_1/B1-Y_rise_when_!A1&!A2/tt | admitted | 5.40 | 0.00 | 4 |
| sky130_fd_sc_hd__a21oi_1/B1-Y_fall_when_!A1&!A2/tt | admitted | 5.40 | 5.40 | 4 |
| sky130_fd_sc_hd__xor2_1/A-X_fall_when_B/tt | admitted | 4.67 | 4.67 | 2 |
| sky130_fd_sc_hd__xor2_1/B-X_rise_when_!A/tt | admitted | 5.40 | 0.01 | 4 |
| sky130_fd_sc_hd__xor2_1/B-X_fall_when_!A/tt | admitted | 5.40 | 5.40 | 2 |
| sky130_fd_sc_hd__inv_2/Y_low_when_A/tt | admitted | 15.67 | 10.21 | 8 |
| sky130_fd_sc_hd__inv_2/Y_high_when_!A/tt | admitted | 15.67 | 10.21 | 8 |
| sky130_fd_sc_hd__buf_8/X_low_when_!A/tt | admitted | 5.84 | 5.84 | 8 |
| sky130_fd_sc_hd__buf_8/X_high_when_A/tt | admitted | 5.84 | 5.84 | 8 |
| sky130_fd_sc_hd__nand3_1/Y_low_when_A&B&C/tt | admitted | 5.53 | 5.53 | 4 |
| sky130_fd_sc_hd__nand3_1/Y_high_when_!A&B&C/tt | admitted | 5.84 | 5.84 | 4 |
| sky130_fd_sc_hd__a21oi_1/Y_low_when_!A1&!A2&B1/tt | admitted | 5.40 | 5.40 | 8 |
| sky130_fd_sc_hd__a21oi_1/Y_high_when_!A1&!A2&!B1/tt | admitted | 5.40 | 5.40 | 8 |
| sky130_fd_sc_hd__mux2_1/X_low_when_!A0&A1&!S/tt | admitted | 2.18 | 0.00 | 4 |
| sky130_fd_sc_hd__mux2_1/X_high_when_!A0&A1&S/tt | admitted | 5.40 | 5.40 | 4 |
| sky130_fd_sc_hd__xor2_1/X_low_when_!A&!B/tt | admitted | 5.40 | 5.40 | 6 |
| sky130_fd_sc_hd__xor2_1/X_low_when_A&B/tt | admitted | 4.67 | 4.67 | 2 |
| sky130_fd_sc_hd__xor2_1/X_high_when_!A&B/tt | admitted | 5.40 | 5.40 | 8 |
| sky130_fd_sc_hd__nand2_1/Y_low_when_A&B/tt | admitted | 0.02 | 0.01 | 4 |
| sky130_fd_sc_hd__nand2_1/Y_high_when_!A&B/tt | admitted | 5.40 | 5.40 | 4 |

## Error by defect position

The closed form gives one peak for all three positions, since the spread defect has none. A point is admitted when its parts are and the driver fit admitted its drivers.

| point | model peak (mV) | ngspice, driver end (mV) | ngspice, middle (mV) | ngspice, receiver end (mV) | error, driver end (mV) | error, middle (mV) | error, receiver end (mV) | admitted |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| inv_2 rise / inv_2 held low / 200 um / 0.04 ns | 219.9 | 205.4 | 219.1 | 232.6 | 14.46 | 0.76 | 12.74 | yes |
| inv_2 rise / inv_2 held low / 200 um / 0.2 ns | 219.9 | 205.4 | 219.1 | 232.6 | 14.46 | 0.76 | 12.75 | yes |
| inv_2 rise / inv_2 held high / 200 um / 0.04 ns | 1338.9 | 1341.0 | 1328.7 | 1316.8 | 2.16 | 10.18 | 22.11 | yes |
| inv_2 rise / inv_2 held high / 200 um / 0.2 ns | 1338.9 | 1341.1 | 1328.8 | 1316.8 | 2.25 | 10.11 | 22.04 | yes |
| inv_2 fall / inv_2 held low / 200 um / 0.04 ns | -226.1 | -230.2 | -241.8 | -254.7 | 4.12 | 15.67 | 28.55 | yes |
| inv_2 fall / inv_2 held low / 200 um / 0.2 ns | -224.6 | -208.2 | -221.2 | -234.5 | 16.38 | 3.36 | 9.88 | yes |
| inv_2 fall / inv_2 held high / 200 um / 0.04 ns | -1338.9 | -1341.0 | -1328.7 | -1316.7 | 2.11 | 10.21 | 22.13 | yes |
| inv_2 fall / inv_2 held high / 200 um / 0.2 ns | -1338.9 | -1341.0 | -1328.7 | -1316.7 | 2.12 | 10.21 | 22.13 | yes |
| buf_8 rise / nand3_1 held low / 200 um / 0.04 ns | 1603.7 | 1605.5 | 1598.2 | 1591.0 | 1.83 | 5.52 | 12.73 | yes |
| buf_8 rise / nand3_1 held low / 200 um / 0.2 ns | 1603.7 | 1605.5 | 1598.2 | 1591.0 | 1.81 | 5.53 | 12.74 | yes |
| buf_8 rise / nand3_1 held high / 200 um / 0.04 ns | 1637.3 | 1639.2 | 1631.5 | 1624.0 | 1.84 | 5.82 | 13.33 | yes |
| buf_8 rise / nand3_1 held high / 200 um / 0.2 ns | 1637.3 | 1639.1 | 1631.5 | 1624.0 | 1.81 | 5.84 | 13.33 | yes |
| buf_8 fall / nand3_1 held low / 200 um / 0.04 ns | -1603.7 | -1605.5 | -1598.2 | -1591.0 | 1.81 | 5.53 | 12.73 | yes |
| buf_8 fall / nand3_1 held low / 200 um / 0.2 ns | -1603.7 | -1605.5 | -1598.2 | -1591.0 | 1.81 | 5.53 | 12.74 | yes |
| buf_8 fall / nand3_1 held high / 200 um / 0.04 ns | -1637.3 | -1639.1 | -1631.5 | -1624.0 | 1.82 | 5.84 | 13.33 | yes |
| buf_8 fall / nand3_1 held high / 200 um / 0.2 ns | -1637.3 | -1639.1 | -1631.5 | -1624.0 | 1.81 | 5.84 | 13.33 | yes |
| a21oi_1 rise / mux2_1 held low / 200 um / 0.04 ns | 137.7 | 132.6 | 137.7 | 142.7 | 5.03 | 0.00 | 5.01 | no |
| a21oi_1 rise / mux2_1 held low / 200 um / 0.2 ns | 137.7 | 132.6 | 137.7 | 142.7 | 5.03 | 0.00 | 5.01 | no |
| a21oi_1 rise / mux2_1 held high / 200 um / 0.04 ns | 1460.3 | 1461.7 | 1454.9 | 1448.3 | 1.37 | 5.40 | 12.01 | no |
| a21oi_1 rise / mux2_1 held high / 200 um / 0.2 ns | 1460.3 | 1461.7 | 1454.9 | 1448.3 | 1.37 | 5.40 | 12.01 | no |
| a21oi_1 fall / mux2_1 held low / 200 um / 0.04 ns | -137.9 | -135.5 | -140.1 | -145.0 | 2.43 | 2.18 | 7.09 | yes |
| a21oi_1 fall / mux2_1 held low / 200 um / 0.2 ns | -137.9 | -132.8 | -137.8 | -142.8 | 5.11 | 0.11 | 4.90 | yes |
| a21oi_1 fall / mux2_1 held high / 200 um / 0.04 ns | -1460.3 | -1461.7 | -1454.9 | -1448.3 | 1.37 | 5.40 | 12.01 | yes |
| a21oi_1 fall / mux2_1 held high / 200 um / 0.2 ns | -1460.3 | -1461.7 | -1454.9 | -1448.3 | 1.37 | 5.40 | 12.01 | yes |
| xor2_1 rise / nand2_1 held low / 200 um / 0.04 ns | 195.8 | 192.2 | 195.8 | 199.4 | 3.62 | 0.01 | 3.58 | yes |
| xor2_1 rise / nand2_1 held low / 200 um / 0.2 ns | 195.8 | 192.2 | 195.8 | 199.4 | 3.62 | 0.01 | 3.58 | yes |
| xor2_1 rise / nand2_1 held high / 200 um / 0.04 ns | 1460.3 | 1461.7 | 1454.9 | 1448.3 | 1.37 | 5.40 | 12.01 | yes |
| xor2_1 rise / nand2_1 held high / 200 um / 0.2 ns | 1460.3 | 1461.7 | 1454.9 | 1448.3 | 1.36 | 5.40 | 12.02 | yes |
| xor2_1 fall / nand2_1 held low / 200 um / 0.04 ns | -195.8 | -192.2 | -195.8 | -199.4 | 3.56 | 0.02 | 3.61 | yes |
| xor2_1 fall / nand2_1 held low / 200 um / 0.2 ns | -195.8 | -192.2 | -195.8 | -199.4 | 3.62 | 0.01 | 3.58 | yes |
| xor2_1 fall / nand2_1 held high / 200 um / 0.04 ns | -1460.3 | -1461.7 | -1454.9 | -1448.3 | 1.37 | 5.40 | 12.01 | yes |
| xor2_1 fall / nand2_1 held high / 200 um / 0.2 ns | -1232.5 | -1233.0 | -1227.8 | -1222.8 | 0.50 | 4.67 | 9.71 | yes |

## Offsets

Levels are from ground and offsets from the victim's rail. The DC solution itself is held to a divider worked by hand in a pytest (`tests/test_defect.py`, within 1 %), not by this report.

| point | model level before the edge (mV) | ngspice level before the edge, middle (mV) | model offset (mV) | ngspice offset, driver end (mV) | ngspice offset, middle (mV) | ngspice offset, receiver end (mV) | error at the middle (mV) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| inv_2 rise / inv_2 held low / 200 um / 0.04 ns | 0.0 | 0.0 | 219.4 | 205.4 | 219.1 | 232.6 | 0.35 |
| inv_2 rise / inv_2 held low / 200 um / 0.2 ns | 0.0 | 0.0 | 219.4 | 205.4 | 219.1 | 232.6 | 0.35 |
| inv_2 rise / inv_2 held high / 200 um / 0.04 ns | 461.1 | 471.3 | 0.0 | 0.0 | 0.0 | 0.0 | 0.00 |
| inv_2 rise / inv_2 held high / 200 um / 0.2 ns | 461.1 | 471.3 | 0.0 | 0.0 | 0.0 | 0.0 | 0.00 |
| inv_2 fall / inv_2 held low / 200 um / 0.04 ns | 219.4 | 219.1 | 0.0 | 0.0 | 0.0 | 0.0 | 0.00 |
| inv_2 fall / inv_2 held low / 200 um / 0.2 ns | 219.4 | 219.1 | 0.0 | 0.0 | 0.0 | 0.0 | 0.00 |
| inv_2 fall / inv_2 held high / 200 um / 0.04 ns | 1800.0 | 1800.0 | -1338.9 | -1341.0 | -1328.7 | -1316.7 | 10.21 |
| inv_2 fall / inv_2 held high / 200 um / 0.2 ns | 1800.0 | 1800.0 | -1338.9 | -1341.0 | -1328.7 | -1316.7 | 10.21 |
| buf_8 rise / nand3_1 held low / 200 um / 0.04 ns | 0.0 | 0.0 | 1603.7 | 1605.5 | 1598.2 | 1591.0 | 5.53 |
| buf_8 rise / nand3_1 held low / 200 um / 0.2 ns | 0.0 | 0.0 | 1603.7 | 1605.5 | 1598.2 | 1591.0 | 5.53 |
| buf_8 rise / nand3_1 held high / 200 um / 0.04 ns | 162.7 | 168.5 | 0.0 | 0.0 | 0.0 | 0.0 | 0.00 |
| buf_8 rise / nand3_1 held high / 200 um / 0.2 ns | 162.7 | 168.5 | 0.0 | 0.0 | 0.0 | 0.0 | 0.00 |
| buf_8 fall / nand3_1 held low / 200 um / 0.04 ns | 1603.7 | 1598.2 | 0.0 | 0.0 | 0.0 | 0.0 | 0.00 |
| buf_8 fall / nand3_1 held low / 200 um / 0.2 ns | 1603.7 | 1598.2 | 0.0 | 0.0 | 0.0 | 0.0 | 0.00 |
| buf_8 fall / nand3_1 held high / 200 um / 0.04 ns | 1800.0 | 1800.0 | -1637.3 | -1639.1 | -1631.5 | -1624.0 | 5.84 |
| buf_8 fall / nand3_1 held high / 200 um / 0.2 ns | 1800.0 | 1800.0 | -1637.3 | -1639.1 | -1631.5 | -1624.0 | 5.84 |
| a21oi_1 rise / mux2_1 held low / 200 um / 0.04 ns | 0.0 | 0.0 | 137.7 | 132.6 | 137.7 | 142.7 | 0.00 |
| a21oi_1 rise / mux2_1 held low / 200 um / 0.2 ns | 0.0 | 0.0 | 137.7 | 132.6 | 137.7 | 142.7 | 0.00 |
| a21oi_1 rise / mux2_1 held high / 200 um / 0.04 ns | 339.7 | 345.1 | 0.0 | 0.0 | 0.0 | 0.0 | 0.00 |
| a21oi_1 rise / mux2_1 held high / 200 um / 0.2 ns | 339.7 | 345.1 | 0.0 | 0.0 | 0.0 | 0.0 | 0.00 |
| a21oi_1 fall / mux2_1 held low / 200 um / 0.04 ns | 137.7 | 137.7 | 0.0 | 0.0 | 0.0 | 0.0 | 0.00 |
| a21oi_1 fall / mux2_1 held low / 200 um / 0.2 ns | 137.7 | 137.7 | 0.0 | 0.0 | 0.0 | 0.0 | 0.00 |
| a21oi_1 fall / mux2_1 held high / 200 um / 0.04 ns | 1800.0 | 1800.0 | -1460.3 | -1461.7 | -1454.9 | -1448.3 | 5.40 |
| a21oi_1 fall / mux2_1 held high / 200 um / 0.2 ns | 1800.0 | 1800.0 | -1460.3 | -1461.7 | -1454.9 | -1448.3 | 5.40 |
| xor2_1 rise / nand2_1 held low / 200 um / 0.04 ns | 0.0 | 0.0 | 195.8 | 192.2 | 195.8 | 199.4 | 0.01 |
| xor2_1 rise / nand2_1 held low / 200 um / 0.2 ns | 0.0 | 0.0 | 195.8 | 192.2 | 195.8 | 199.4 | 0.01 |
| xor2_1 rise / nand2_1 held high / 200 um / 0.04 ns | 339.7 | 345.1 | 0.0 | 0.0 | 0.0 | 0.0 | 0.00 |
| xor2_1 rise / nand2_1 held high / 200 um / 0.2 ns | 339.7 | 345.1 | 0.0 | 0.0 | 0.0 | 0.0 | 0.00 |
| xor2_1 fall / nand2_1 held low / 200 um / 0.04 ns | 195.8 | 195.8 | 0.0 | 0.0 | 0.0 | 0.0 | 0.00 |
| xor2_1 fall / nand2_1 held low / 200 um / 0.2 ns | 195.8 | 195.8 | 0.0 | 0.0 | 0.0 | 0.0 | 0.00 |
| xor2_1 fall / nand2_1 held high / 200 um / 0.04 ns | 1800.0 | 1800.0 | -1460.3 | -1461.7 | -1454.9 | -1448.3 | 5.40 |
| xor2_1 fall / nand2_1 held high / 200 um / 0.2 ns | 1800.0 | 1800.0 | -1232.5 | -1233.0 | -1227.8 | -1222.8 | 4.67 |

## Rejected points

None.

## Time

The bench's stages in that sign-off run: closed form 13 s, ngspice 59 s.

# Glitch study: source shape and holding chord

Written by `mextalk report --corner tt --study` from the record of `mextalk study --corner tt` at commit 9509a2c, made by a local run of `mextalk study --corner tt` on 6 worker processes (296 s), from the cells records of the same code; regenerate it after a study run, never edit it.

## How the choice is made

We fit the drivers once for each source shape on the same cells stage records, and hold the quiet victim by each chord. The shape is the one with the smallest shape figure among those that hold the drivers' kit median and unseen limits; the chord is the one whose receiver peak lies closer to ngspice on the holder ladder. Neither choice reads a glitch point, so the glitch list below stays a list of points the model was not chosen on. Every combination reads the glitch aggressor's effective capacitance by charge up to the slew's upper threshold; that threshold was chosen in a diagnosis on the list's inv_2 and buf_8 points at two slews (`doc/glitch.rst`), so for it those points are not unseen.

Chosen: the **raised cosine** source and the **charge** chord. The code in use at the run had the raised cosine source and the charge chord.

## Drivers by source shape

The kit median is the median error of the driver's delay against the kit's tables (limit 25 %), unseen is the worst error at the unseen points over max(5 %, 2 ps) (limit 1), and shape is the worst gap of the driver's output from ngspice's over 5 % to 95 % of the edge, in % of VDD (no limit).

| shape | kit median (%) | unseen (of the bound) | shape (% of VDD) | rejected | drivers left out |
| --- | --- | --- | --- | --- | --- |
| exponential | 12.29 | 0.418 | 20.00 | 0 | 3 |
| ramp | 12.29 | 0.418 | 12.99 | 0 | 3 |
| raised cosine | 12.29 | 0.418 | 11.72 | 0 | 3 |

## Holder ladder by chord

A linear aggressor beside a victim held by a tabulated, saturating holding curve on 1500 um, in ngspice with 200 blocks: 852.8 mV at the receiver and 534.1 mV at the driver end. Errors are the closed form's peak less ngspice's.

| chord | receiver error (mV) | driver-end error (mV) |
| --- | --- | --- |
| peak | +13.3 | +13.9 |
| charge | -1.7 | -12.9 |

## Glitch list by combination

Over the glitch bench's 396 points, in mV against ngspice runs of the kit's cells. The bench's figure counts only the points whose parts all hold 25 mV and whose drivers the drivers stage admits.

| shape | chord | worst (mV) | median (mV) | parts past the limit | bench figure (mV) | rejected |
| --- | --- | --- | --- | --- | --- | --- |
| exponential | peak | 68.79 | 12.50 | 28 | 22.08 | 3 |
| exponential | charge | 82.90 | 11.78 | 25 | 18.04 | 0 |
| ramp | peak | 65.02 | 9.38 | 24 | 22.45 | 0 |
| ramp | charge | 29.77 | 7.58 | 7 | 19.42 | 0 |
| raised cosine | peak | 55.06 | 9.31 | 18 | 19.28 | 0 |
| raised cosine | charge | 38.77 | 8.41 | 14 | 23.04 | 0 |

## Each part by combination

The worst and, after the slash, the median error of each aggressor arc and victim holding state over the points it takes part in, in mV.

| part | exponential, peak | exponential, charge | ramp, peak | ramp, charge | raised cosine, peak | raised cosine, charge |
| --- | --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__a21oi_1/B1-Y_fall_when_!A1&!A2/tt | 44.6 / 16.3 | 82.9 / 17.4 | 63.3 / 18.6 | 15.6 / 7.5 | 41.0 / 9.1 | 32.3 / 13.1 |
| sky130_fd_sc_hd__a21oi_1/B1-Y_rise_when_!A1&!A2/tt | 17.4 / 6.3 | 17.9 / 5.4 | 9.5 / 6.2 | 10.4 / 5.4 | 13.8 / 9.9 | 12.8 / 10.3 |
| sky130_fd_sc_hd__a21oi_1/Y_high_when_!A1&A2&!B1/tt | 58.4 / 19.7 | 76.2 / 14.2 | 47.3 / 18.4 | 27.4 / 14.1 | 28.2 / 17.5 | 36.4 / 7.4 |
| sky130_fd_sc_hd__a21oi_1/Y_low_when_A1&A2&!B1/tt | 68.8 / 13.1 | 65.0 / 10.8 | 58.5 / 4.5 | 22.1 / 6.5 | 55.1 / 13.1 | 23.0 / 8.5 |
| sky130_fd_sc_hd__buf_8/A-X_fall/tt | 68.8 / 22.1 | 81.3 / 23.9 | 65.0 / 18.3 | 28.6 / 11.0 | 37.4 / 13.6 | 23.2 / 7.0 |
| sky130_fd_sc_hd__buf_8/A-X_rise/tt | 41.6 / 20.1 | 50.6 / 21.7 | 58.5 / 19.1 | 29.8 / 7.5 | 55.1 / 12.5 | 20.7 / 8.9 |
| sky130_fd_sc_hd__buf_8/X_high_when_A/tt | 37.0 / 14.6 | 50.2 / 14.1 | 49.0 / 10.2 | 23.7 / 8.1 | 27.5 / 8.7 | 18.0 / 5.3 |
| sky130_fd_sc_hd__buf_8/X_low_when_!A/tt | 34.8 / 11.7 | 34.8 / 11.9 | 21.0 / 5.4 | 20.9 / 5.5 | 18.8 / 6.7 | 20.4 / 6.7 |
| sky130_fd_sc_hd__inv_2/A-Y_fall/tt | 50.9 / 19.3 | 77.5 / 18.0 | 60.2 / 9.7 | 14.6 / 5.1 | 41.8 / 7.5 | 35.5 / 9.5 |
| sky130_fd_sc_hd__inv_2/A-Y_rise/tt | 18.6 / 4.0 | 19.4 / 3.9 | 12.7 / 8.2 | 14.7 / 8.7 | 19.3 / 10.8 | 21.7 / 9.8 |
| sky130_fd_sc_hd__inv_2/Y_high_when_!A/tt | 57.7 / 15.4 | 81.3 / 19.5 | 65.0 / 16.3 | 29.8 / 6.1 | 41.8 / 9.3 | 35.5 / 10.3 |
| sky130_fd_sc_hd__inv_2/Y_low_when_A/tt | 49.0 / 11.7 | 49.4 / 10.8 | 37.7 / 8.9 | 28.6 / 5.6 | 19.3 / 7.2 | 21.7 / 5.8 |
| sky130_fd_sc_hd__mux2_1/A0-X_fall_when_!A1&!S/tt | 31.2 / 25.9 | 61.7 / 45.4 | 43.5 / 29.4 | 19.4 / 12.6 | 38.2 / 23.2 | 12.2 / 8.4 |
| sky130_fd_sc_hd__mux2_1/A0-X_rise_when_!A1&!S/tt | 25.6 / 8.5 | 22.3 / 6.2 | 13.0 / 5.0 | 17.6 / 12.2 | 15.1 / 10.0 | 23.0 / 9.3 |
| sky130_fd_sc_hd__mux2_1/A1-X_fall_when_!A0&S/tt | 38.6 / 20.9 | 67.9 / 41.0 | 43.8 / 30.4 | 23.5 / 15.5 | 37.1 / 17.4 | 17.8 / 12.8 |
| sky130_fd_sc_hd__mux2_1/S-X_fall_when_A0&!A1/tt | 36.7 / 24.0 | 67.2 / 46.0 | 44.3 / 30.6 | 24.1 / 13.6 | 38.4 / 18.9 | 15.4 / 10.1 |
| sky130_fd_sc_hd__mux2_1/S-X_rise_when_!A0&A1/tt | 25.6 / 8.8 | 22.3 / 6.4 | 13.7 / 5.0 | 18.2 / 12.2 | 15.1 / 10.0 | 23.0 / 8.3 |
| sky130_fd_sc_hd__mux2_1/X_high_when_!A0&A1&S/tt | 44.2 / 6.8 | 78.4 / 8.2 | 54.0 / 5.9 | 12.4 / 5.0 | 41.0 / 21.5 | 12.8 / 11.0 |
| sky130_fd_sc_hd__mux2_1/X_high_when_A0&!A1&!S/tt | 44.6 / 25.9 | 82.9 / 75.2 | 63.3 / 50.8 | 11.0 / 4.0 | 40.0 / 13.5 | 32.3 / 26.4 |
| sky130_fd_sc_hd__mux2_1/X_low_when_!A0&A1&!S/tt | 22.3 / 6.3 | 22.3 / 5.7 | 15.9 / 6.2 | 15.6 / 8.9 | 9.6 / 6.4 | 12.1 / 8.3 |
| sky130_fd_sc_hd__mux2_1/X_low_when_A0&!A1&S/tt | 12.4 / 6.0 | 6.5 / 4.4 | 11.9 / 9.3 |  | 11.0 / 9.3 |  |
| sky130_fd_sc_hd__nand2_1/A-Y_fall_when_B/tt | 28.7 / 13.6 | 54.1 / 16.7 | 32.2 / 17.1 | 19.4 / 11.1 | 14.7 / 8.7 | 38.8 / 12.8 |
| sky130_fd_sc_hd__nand2_1/A-Y_rise_when_B/tt | 22.1 / 7.0 | 18.0 / 8.8 | 22.5 / 7.0 | 11.0 / 5.0 | 13.6 / 8.8 | 25.8 / 11.6 |
| sky130_fd_sc_hd__nand2_1/B-Y_fall_when_A/tt | 28.5 / 17.6 | 53.9 / 17.0 | 36.2 / 20.9 | 19.2 / 12.6 | 16.9 / 8.9 | 38.6 / 8.5 |
| sky130_fd_sc_hd__nand2_1/Y_high_when_!A&B/tt | 43.3 / 11.1 | 81.9 / 11.6 | 57.5 / 15.8 | 10.4 / 5.2 | 37.9 / 9.9 | 27.8 / 9.2 |
| sky130_fd_sc_hd__nand2_1/Y_low_when_A&B/tt | 32.8 / 11.2 | 30.7 / 9.8 | 22.3 / 6.7 | 26.4 / 8.3 | 9.1 / 7.5 | 11.0 / 6.1 |
| sky130_fd_sc_hd__nand3_1/A-Y_fall_when_B&C/tt | 26.3 / 6.9 | 63.2 / 14.9 | 43.9 / 23.1 | 22.9 / 4.3 | 26.3 / 18.8 | 36.4 / 10.6 |
| sky130_fd_sc_hd__nand3_1/A-Y_rise_when_B&C/tt | 25.5 / 11.3 | 22.2 / 7.0 | 15.6 / 4.5 | 20.2 / 11.7 | 15.2 / 9.6 | 23.0 / 8.9 |
| sky130_fd_sc_hd__nand3_1/C-Y_fall_when_A&B/tt | 26.2 / 8.0 | 63.1 / 14.4 | 47.3 / 23.4 | 22.8 / 4.6 | 28.2 / 18.8 | 36.4 / 10.1 |
| sky130_fd_sc_hd__nand3_1/Y_high_when_!A&B&C/tt | 28.7 / 8.7 | 54.1 / 9.5 | 36.2 / 17.7 | 19.4 / 6.6 | 16.9 / 9.2 | 38.8 / 11.6 |
| sky130_fd_sc_hd__nand3_1/Y_low_when_A&B&C/tt | 22.1 / 8.1 | 20.6 / 10.0 | 22.5 / 9.6 | 16.7 / 8.5 | 14.7 / 8.1 | 25.8 / 9.2 |
| sky130_fd_sc_hd__xor2_1/A-X_fall_when_B/tt | 23.1 / 14.3 | 20.4 / 11.4 | 32.8 / 2.9 | 7.6 / 3.3 | 15.2 / 2.1 | 9.6 / 3.4 |
| sky130_fd_sc_hd__xor2_1/B-X_fall_when_!A/tt | 43.3 / 23.6 | 81.9 / 29.1 | 57.5 / 27.3 | 26.4 / 7.5 | 37.9 / 7.4 | 27.8 / 13.1 |
| sky130_fd_sc_hd__xor2_1/B-X_fall_when_A/tt | 13.8 / 9.6 | 13.4 / 10.1 | 27.3 / 1.9 | 5.9 / 2.2 | 10.0 / 5.7 | 15.6 / 8.5 |
| sky130_fd_sc_hd__xor2_1/B-X_rise_when_!A/tt | 11.7 / 8.8 | 12.1 / 8.5 | 7.5 / 5.6 | 8.3 / 5.3 | 9.9 / 7.3 | 11.0 / 7.3 |
| sky130_fd_sc_hd__xor2_1/B-X_rise_when_A/tt | 9.4 / 7.9 | 9.8 / 7.4 | 7.2 / 6.7 | 8.2 / 6.5 | 8.4 / 6.7 | 8.7 / 6.9 |
| sky130_fd_sc_hd__xor2_1/X_high_when_A&!B/tt | 38.6 / 23.3 | 67.9 / 42.0 | 44.3 / 27.3 | 18.2 / 10.8 | 38.4 / 19.3 | 17.8 / 8.8 |
| sky130_fd_sc_hd__xor2_1/X_low_when_A&B/tt | 31.9 / 11.2 | 29.8 / 9.0 | 19.9 / 9.2 | 24.1 / 15.4 | 15.1 / 7.8 | 23.0 / 10.2 |

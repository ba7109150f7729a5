Stimulus and commit: measured at commit 39213c9, every table under linear input ramps (before the driver waveform of char/stimulus.py); not re-run since. Its models are of the sample before reports/sample.md's (6 x 5 (V, T) nodes, the modified Akima cubic; flop checks through a full history in every run): not re-run on the 5 x 4 sample of commit 40f8399.

# Corners: one fit per (cell, model section) serves every corner in the box

Machine: 6 cores. Box: 1.2-1.95 V, -40..125 C. Written by `make corners` (`portcorner corners`); every figure measured in that run.

## Summary

- Held out (27 arc fits in 9 (library, section, netlist) runs x 3 (V, T), every point of the reference grid): 52 of 16038 values outside the bound (0 of them pin capacitances); the rows below name each.
- Leave one corner out: our median against the kit and direct ngspice's median against the kit differ by at most 0.5 points over 35 (corner, netlist) pairs: where a corner is over its bound, the kit's shipped tables disagree with ngspice's model section, not with our model.
- Below the box (refused by `scale`; evaluated for this measurement only): the bound no longer holds at 1.10 V.

## Sample design

- Per arc and section, one ngspice process (models loaded once, `option temp` between points): input transitions x loads, geometric over every grid the section's shipped corners use, neighbours at most x2.75 (transition) and x4 (load) apart, at supplies 1.18, 1.32, 1.48, 1.64, 1.81, 1.98 V and temperatures -45, -3, 40, 85, 130 C. Each transient gives both output edges and the input pin's charge; counts per arc below.
- No sample point lies at a shipped corner's (V, T): every shipped corner is held out.

## Transients, ngspice time and fit CPU per arc

ngspice s: wall time of the arc's one ngspice process (with its settle re-runs), as recorded when the deck first ran.

| lib | arc | section | netlist | positions | transients | ngspice s | fit CPU s |
|---|---|---|---|---|---|---|---|
| hd | inv_8:A->Y | tt | extracted | 6x7 | 1260 | 405 | 0.31 |
| hd | nand2_1:A->Y | tt | extracted | 6x6 | 1080 | 94 | 0.23 |
| hd | nand2_1:B->Y | tt | extracted | 6x6 | 1080 | 100 | 0.17 |
| hd | buf_1:A->X | tt | extracted | 6x6 | 1080 | 90 | 0.33 |
| hd | inv_8:A->Y | ss | extracted | 8x8 | 1920 | 1234 | 0.25 |
| hd | nand2_1:A->Y | ss | extracted | 8x6 | 1440 | 222 | 0.22 |
| hd | nand2_1:B->Y | ss | extracted | 8x6 | 1440 | 235 | 0.13 |
| hd | buf_1:A->X | ss | extracted | 8x6 | 1440 | 222 | 0.24 |
| hd | inv_8:A->Y | ff | extracted | 6x7 | 1260 | 356 | 0.33 |
| hd | nand2_1:A->Y | ff | extracted | 6x6 | 1080 | 106 | 0.21 |
| hd | nand2_1:B->Y | ff | extracted | 6x6 | 1080 | 98 | 0.24 |
| hd | buf_1:A->X | ff | extracted | 6x6 | 1080 | 94 | 0.29 |
| hd | inv_8:A->Y | tt | plain | 6x7 | 1260 | 349 | 0.33 |
| hd | nand2_1:A->Y | tt | plain | 6x6 | 1080 | 67 | 0.19 |
| hd | nand2_1:B->Y | tt | plain | 6x6 | 1080 | 69 | 0.16 |
| hd | buf_1:A->X | tt | plain | 6x6 | 1080 | 62 | 0.28 |
| hd | inv_8:A->Y | ss | plain | 8x8 | 1920 | 1099 | 0.19 |
| hd | nand2_1:A->Y | ss | plain | 8x6 | 1440 | 179 | 0.13 |
| hd | nand2_1:B->Y | ss | plain | 8x6 | 1440 | 176 | 0.20 |
| hd | buf_1:A->X | ss | plain | 8x6 | 1440 | 168 | 0.23 |
| hd | inv_8:A->Y | ff | plain | 6x7 | 1260 | 261 | 0.33 |
| hd | nand2_1:A->Y | ff | plain | 6x6 | 1080 | 63 | 0.23 |
| hd | nand2_1:B->Y | ff | plain | 6x6 | 1080 | 62 | 0.19 |
| hd | buf_1:A->X | ff | plain | 6x6 | 1080 | 54 | 0.30 |
| hdll | inv_8:A->Y | tt | extracted | 6x7 | 1260 | 250 | 0.21 |
| hdll | inv_8:A->Y | ss | extracted | 8x7 | 1680 | 771 | 0.18 |
| hdll | inv_8:A->Y | ff | extracted | 6x7 | 1260 | 234 | 0.29 |

All fits above: 34680 transients, ngspice 1.98 core-hours; this run's fitting took 26.3 min wall (decks already run are reused).

## Held out against direct ngspice (bound max(5 %, 2 ps); capacitance 5 %)

All 49 points of the reference corner's grid, per arc and quantity, at (V, T) the sample never saw. Worst % counts points whose error exceeds 2 ps.

| lib | netlist | target | arc | quantity | worst % | worst ps | misses |
|---|---|---|---|---|---|---|---|
| hd | extracted | tt_n35C_1v22 | inv_8:A->Y | cell_rise | 2.0 | 63.0 | 0 |
| hd | extracted | tt_n35C_1v22 | inv_8:A->Y | cell_fall | 1.8 | 14.7 | 0 |
| hd | extracted | tt_n35C_1v22 | inv_8:A->Y | rise_transition | 4.9 | 26.7 | 0 |
| hd | extracted | tt_n35C_1v22 | inv_8:A->Y | fall_transition | 1.1 | 11.7 | 0 |
| hd | extracted | tt_n35C_1v22 | inv_8:A->Y | rise_capacitance | 0.0 | 0.0 | 0 |
| hd | extracted | tt_n35C_1v22 | inv_8:A->Y | fall_capacitance | 0.0 | 0.0 | 0 |
| hd | extracted | tt_n35C_1v22 | nand2_1:A->Y | cell_rise | 1.5 | 41.4 | 0 |
| hd | extracted | tt_n35C_1v22 | nand2_1:A->Y | cell_fall | 2.4 | 18.4 | 0 |
| hd | extracted | tt_n35C_1v22 | nand2_1:A->Y | rise_transition | 3.7 | 27.6 | 0 |
| hd | extracted | tt_n35C_1v22 | nand2_1:A->Y | fall_transition | 3.0 | 15.1 | 0 |
| hd | extracted | tt_n35C_1v22 | nand2_1:A->Y | rise_capacitance | 0.0 | 0.0 | 0 |
| hd | extracted | tt_n35C_1v22 | nand2_1:A->Y | fall_capacitance | 0.1 | 0.0 | 0 |
| hd | extracted | tt_n35C_1v22 | nand2_1:B->Y | cell_rise | 1.3 | 38.7 | 0 |
| hd | extracted | tt_n35C_1v22 | nand2_1:B->Y | cell_fall | 1.7 | 11.5 | 0 |
| hd | extracted | tt_n35C_1v22 | nand2_1:B->Y | rise_transition | 3.6 | 27.1 | 0 |
| hd | extracted | tt_n35C_1v22 | nand2_1:B->Y | fall_transition | 2.3 | 10.4 | 0 |
| hd | extracted | tt_n35C_1v22 | nand2_1:B->Y | rise_capacitance | 0.0 | 0.0 | 0 |
| hd | extracted | tt_n35C_1v22 | nand2_1:B->Y | fall_capacitance | 0.0 | 0.0 | 0 |
| hd | extracted | tt_n35C_1v22 | buf_1:A->X | cell_rise | 0.8 | 12.7 | 0 |
| hd | extracted | tt_n35C_1v22 | buf_1:A->X | cell_fall | 0.8 | 10.4 | 0 |
| hd | extracted | tt_n35C_1v22 | buf_1:A->X | rise_transition | 0.4 | 12.7 | 0 |
| hd | extracted | tt_n35C_1v22 | buf_1:A->X | fall_transition | 6.6 | 3.4 | 2 |
| hd | extracted | tt_n35C_1v22 | buf_1:A->X | rise_capacitance | 0.0 | 0.0 | 0 |
| hd | extracted | tt_n35C_1v22 | buf_1:A->X | fall_capacitance | 0.0 | 0.0 | 0 |
| hd | extracted | tt_050C_1v56 | inv_8:A->Y | cell_rise | 1.1 | 21.9 | 0 |
| hd | extracted | tt_050C_1v56 | inv_8:A->Y | cell_fall | 1.2 | 10.1 | 0 |
| hd | extracted | tt_050C_1v56 | inv_8:A->Y | rise_transition | 1.9 | 4.9 | 0 |
| hd | extracted | tt_050C_1v56 | inv_8:A->Y | fall_transition | 2.0 | 10.9 | 0 |
| hd | extracted | tt_050C_1v56 | inv_8:A->Y | rise_capacitance | 0.0 | 0.0 | 0 |
| hd | extracted | tt_050C_1v56 | inv_8:A->Y | fall_capacitance | 0.1 | 0.0 | 0 |
| hd | extracted | tt_050C_1v56 | nand2_1:A->Y | cell_rise | 1.3 | 13.0 | 0 |
| hd | extracted | tt_050C_1v56 | nand2_1:A->Y | cell_fall | 1.5 | 18.4 | 0 |
| hd | extracted | tt_050C_1v56 | nand2_1:A->Y | rise_transition | 1.3 | 7.1 | 0 |
| hd | extracted | tt_050C_1v56 | nand2_1:A->Y | fall_transition | 1.5 | 10.4 | 0 |
| hd | extracted | tt_050C_1v56 | nand2_1:A->Y | rise_capacitance | 0.0 | 0.0 | 0 |
| hd | extracted | tt_050C_1v56 | nand2_1:A->Y | fall_capacitance | 0.0 | 0.0 | 0 |
| hd | extracted | tt_050C_1v56 | nand2_1:B->Y | cell_rise | 1.1 | 11.3 | 0 |
| hd | extracted | tt_050C_1v56 | nand2_1:B->Y | cell_fall | 1.2 | 11.3 | 0 |
| hd | extracted | tt_050C_1v56 | nand2_1:B->Y | rise_transition | 1.4 | 7.6 | 0 |
| hd | extracted | tt_050C_1v56 | nand2_1:B->Y | fall_transition | 0.8 | 6.0 | 0 |
| hd | extracted | tt_050C_1v56 | nand2_1:B->Y | rise_capacitance | 0.0 | 0.0 | 0 |
| hd | extracted | tt_050C_1v56 | nand2_1:B->Y | fall_capacitance | 0.1 | 0.0 | 0 |
| hd | extracted | tt_050C_1v56 | buf_1:A->X | cell_rise | 1.0 | 2.2 | 0 |
| hd | extracted | tt_050C_1v56 | buf_1:A->X | cell_fall | 0.0 | 1.3 | 0 |
| hd | extracted | tt_050C_1v56 | buf_1:A->X | rise_transition | 0.0 | 1.2 | 0 |
| hd | extracted | tt_050C_1v56 | buf_1:A->X | fall_transition | 0.0 | 1.1 | 0 |
| hd | extracted | tt_050C_1v56 | buf_1:A->X | rise_capacitance | 0.0 | 0.0 | 0 |
| hd | extracted | tt_050C_1v56 | buf_1:A->X | fall_capacitance | 0.0 | 0.0 | 0 |
| hd | extracted | tt_120C_1v93 | inv_8:A->Y | cell_rise | 0.0 | 1.5 | 0 |
| hd | extracted | tt_120C_1v93 | inv_8:A->Y | cell_fall | 0.9 | 2.2 | 0 |
| hd | extracted | tt_120C_1v93 | inv_8:A->Y | rise_transition | 4.2 | 6.2 | 0 |
| hd | extracted | tt_120C_1v93 | inv_8:A->Y | fall_transition | 1.1 | 5.0 | 0 |
| hd | extracted | tt_120C_1v93 | inv_8:A->Y | rise_capacitance | 0.0 | 0.0 | 0 |
| hd | extracted | tt_120C_1v93 | inv_8:A->Y | fall_capacitance | 0.0 | 0.0 | 0 |
| hd | extracted | tt_120C_1v93 | nand2_1:A->Y | cell_rise | 1.6 | 9.2 | 0 |
| hd | extracted | tt_120C_1v93 | nand2_1:A->Y | cell_fall | 2.1 | 7.0 | 0 |
| hd | extracted | tt_120C_1v93 | nand2_1:A->Y | rise_transition | 4.3 | 13.4 | 0 |
| hd | extracted | tt_120C_1v93 | nand2_1:A->Y | fall_transition | 4.0 | 7.6 | 0 |
| hd | extracted | tt_120C_1v93 | nand2_1:A->Y | rise_capacitance | 0.0 | 0.0 | 0 |
| hd | extracted | tt_120C_1v93 | nand2_1:A->Y | fall_capacitance | 0.0 | 0.0 | 0 |
| hd | extracted | tt_120C_1v93 | nand2_1:B->Y | cell_rise | 1.3 | 8.2 | 0 |
| hd | extracted | tt_120C_1v93 | nand2_1:B->Y | cell_fall | 1.2 | 3.8 | 0 |
| hd | extracted | tt_120C_1v93 | nand2_1:B->Y | rise_transition | 4.1 | 12.4 | 0 |
| hd | extracted | tt_120C_1v93 | nand2_1:B->Y | fall_transition | 0.7 | 4.6 | 0 |
| hd | extracted | tt_120C_1v93 | nand2_1:B->Y | rise_capacitance | 0.0 | 0.0 | 0 |
| hd | extracted | tt_120C_1v93 | nand2_1:B->Y | fall_capacitance | 0.0 | 0.0 | 0 |
| hd | extracted | tt_120C_1v93 | buf_1:A->X | cell_rise | 0.0 | 1.1 | 0 |
| hd | extracted | tt_120C_1v93 | buf_1:A->X | cell_fall | 0.0 | 0.8 | 0 |
| hd | extracted | tt_120C_1v93 | buf_1:A->X | rise_transition | 0.0 | 0.5 | 0 |
| hd | extracted | tt_120C_1v93 | buf_1:A->X | fall_transition | 0.0 | 0.8 | 0 |
| hd | extracted | tt_120C_1v93 | buf_1:A->X | rise_capacitance | 0.0 | 0.0 | 0 |
| hd | extracted | tt_120C_1v93 | buf_1:A->X | fall_capacitance | 0.1 | 0.0 | 0 |
| hd | extracted | ss_n35C_1v22 | inv_8:A->Y | cell_rise | 2.2 | 139.0 | 0 |
| hd | extracted | ss_n35C_1v22 | inv_8:A->Y | cell_fall | 2.5 | 83.3 | 0 |
| hd | extracted | ss_n35C_1v22 | inv_8:A->Y | rise_transition | 7.7 | 155.8 | 4 |
| hd | extracted | ss_n35C_1v22 | inv_8:A->Y | fall_transition | 4.8 | 34.2 | 0 |
| hd | extracted | ss_n35C_1v22 | inv_8:A->Y | rise_capacitance | 0.0 | 0.0 | 0 |
| hd | extracted | ss_n35C_1v22 | inv_8:A->Y | fall_capacitance | 0.0 | 0.0 | 0 |
| hd | extracted | ss_n35C_1v22 | nand2_1:A->Y | cell_rise | 2.5 | 89.5 | 0 |
| hd | extracted | ss_n35C_1v22 | nand2_1:A->Y | cell_fall | 2.8 | 84.1 | 0 |
| hd | extracted | ss_n35C_1v22 | nand2_1:A->Y | rise_transition | 5.7 | 138.6 | 2 |
| hd | extracted | ss_n35C_1v22 | nand2_1:A->Y | fall_transition | 2.7 | 31.8 | 0 |
| hd | extracted | ss_n35C_1v22 | nand2_1:A->Y | rise_capacitance | 0.0 | 0.0 | 0 |
| hd | extracted | ss_n35C_1v22 | nand2_1:A->Y | fall_capacitance | 0.1 | 0.0 | 0 |
| hd | extracted | ss_n35C_1v22 | nand2_1:B->Y | cell_rise | 2.1 | 90.5 | 0 |
| hd | extracted | ss_n35C_1v22 | nand2_1:B->Y | cell_fall | 1.9 | 57.6 | 0 |
| hd | extracted | ss_n35C_1v22 | nand2_1:B->Y | rise_transition | 4.5 | 138.9 | 0 |
| hd | extracted | ss_n35C_1v22 | nand2_1:B->Y | fall_transition | 1.6 | 25.0 | 0 |
| hd | extracted | ss_n35C_1v22 | nand2_1:B->Y | rise_capacitance | 0.0 | 0.0 | 0 |
| hd | extracted | ss_n35C_1v22 | nand2_1:B->Y | fall_capacitance | 0.1 | 0.0 | 0 |
| hd | extracted | ss_n35C_1v22 | buf_1:A->X | cell_rise | 1.8 | 47.4 | 0 |
| hd | extracted | ss_n35C_1v22 | buf_1:A->X | cell_fall | 2.4 | 16.1 | 0 |
| hd | extracted | ss_n35C_1v22 | buf_1:A->X | rise_transition | 1.8 | 58.8 | 0 |
| hd | extracted | ss_n35C_1v22 | buf_1:A->X | fall_transition | 10.0 | 12.2 | 4 |
| hd | extracted | ss_n35C_1v22 | buf_1:A->X | rise_capacitance | 0.0 | 0.0 | 0 |
| hd | extracted | ss_n35C_1v22 | buf_1:A->X | fall_capacitance | 0.0 | 0.0 | 0 |
| hd | extracted | ss_050C_1v56 | inv_8:A->Y | cell_rise | 2.2 | 120.7 | 0 |
| hd | extracted | ss_050C_1v56 | inv_8:A->Y | cell_fall | 23.7 | 65.8 | 2 |
| hd | extracted | ss_050C_1v56 | inv_8:A->Y | rise_transition | 2.0 | 63.0 | 0 |
| hd | extracted | ss_050C_1v56 | inv_8:A->Y | fall_transition | 4.9 | 111.0 | 0 |
| hd | extracted | ss_050C_1v56 | inv_8:A->Y | rise_capacitance | 0.0 | 0.0 | 0 |
| hd | extracted | ss_050C_1v56 | inv_8:A->Y | fall_capacitance | 0.0 | 0.0 | 0 |
| hd | extracted | ss_050C_1v56 | nand2_1:A->Y | cell_rise | 2.4 | 155.9 | 0 |
| hd | extracted | ss_050C_1v56 | nand2_1:A->Y | cell_fall | 5.1 | 249.2 | 1 |
| hd | extracted | ss_050C_1v56 | nand2_1:A->Y | rise_transition | 2.0 | 90.4 | 0 |
| hd | extracted | ss_050C_1v56 | nand2_1:A->Y | fall_transition | 3.5 | 133.0 | 0 |
| hd | extracted | ss_050C_1v56 | nand2_1:A->Y | rise_capacitance | 0.0 | 0.0 | 0 |
| hd | extracted | ss_050C_1v56 | nand2_1:A->Y | fall_capacitance | 0.0 | 0.0 | 0 |
| hd | extracted | ss_050C_1v56 | nand2_1:B->Y | cell_rise | 2.2 | 148.1 | 0 |
| hd | extracted | ss_050C_1v56 | nand2_1:B->Y | cell_fall | 3.7 | 174.3 | 0 |
| hd | extracted | ss_050C_1v56 | nand2_1:B->Y | rise_transition | 1.7 | 90.2 | 0 |
| hd | extracted | ss_050C_1v56 | nand2_1:B->Y | fall_transition | 1.7 | 64.6 | 0 |
| hd | extracted | ss_050C_1v56 | nand2_1:B->Y | rise_capacitance | 0.0 | 0.0 | 0 |
| hd | extracted | ss_050C_1v56 | nand2_1:B->Y | fall_capacitance | 0.1 | 0.0 | 0 |
| hd | extracted | ss_050C_1v56 | buf_1:A->X | cell_rise | 1.6 | 10.0 | 0 |
| hd | extracted | ss_050C_1v56 | buf_1:A->X | cell_fall | 1.5 | 11.5 | 0 |
| hd | extracted | ss_050C_1v56 | buf_1:A->X | rise_transition | 0.1 | 4.8 | 0 |
| hd | extracted | ss_050C_1v56 | buf_1:A->X | fall_transition | 1.7 | 7.7 | 0 |
| hd | extracted | ss_050C_1v56 | buf_1:A->X | rise_capacitance | 0.0 | 0.0 | 0 |
| hd | extracted | ss_050C_1v56 | buf_1:A->X | fall_capacitance | 0.0 | 0.0 | 0 |
| hd | extracted | ss_120C_1v93 | inv_8:A->Y | cell_rise | 2.4 | 94.6 | 0 |
| hd | extracted | ss_120C_1v93 | inv_8:A->Y | cell_fall | 6.2 | 71.2 | 1 |
| hd | extracted | ss_120C_1v93 | inv_8:A->Y | rise_transition | 3.4 | 63.1 | 0 |
| hd | extracted | ss_120C_1v93 | inv_8:A->Y | fall_transition | 3.0 | 39.4 | 0 |
| hd | extracted | ss_120C_1v93 | inv_8:A->Y | rise_capacitance | 0.0 | 0.0 | 0 |
| hd | extracted | ss_120C_1v93 | inv_8:A->Y | fall_capacitance | 0.0 | 0.0 | 0 |
| hd | extracted | ss_120C_1v93 | nand2_1:A->Y | cell_rise | 3.4 | 152.2 | 0 |
| hd | extracted | ss_120C_1v93 | nand2_1:A->Y | cell_fall | 13.0 | 117.8 | 2 |
| hd | extracted | ss_120C_1v93 | nand2_1:A->Y | rise_transition | 4.1 | 95.3 | 0 |
| hd | extracted | ss_120C_1v93 | nand2_1:A->Y | fall_transition | 4.0 | 138.3 | 0 |
| hd | extracted | ss_120C_1v93 | nand2_1:A->Y | rise_capacitance | 0.0 | 0.0 | 0 |
| hd | extracted | ss_120C_1v93 | nand2_1:A->Y | fall_capacitance | 0.0 | 0.0 | 0 |
| hd | extracted | ss_120C_1v93 | nand2_1:B->Y | cell_rise | 3.3 | 144.8 | 0 |
| hd | extracted | ss_120C_1v93 | nand2_1:B->Y | cell_fall | 4.8 | 101.0 | 0 |
| hd | extracted | ss_120C_1v93 | nand2_1:B->Y | rise_transition | 3.5 | 93.2 | 0 |
| hd | extracted | ss_120C_1v93 | nand2_1:B->Y | fall_transition | 2.3 | 76.2 | 0 |
| hd | extracted | ss_120C_1v93 | nand2_1:B->Y | rise_capacitance | 0.0 | 0.0 | 0 |
| hd | extracted | ss_120C_1v93 | nand2_1:B->Y | fall_capacitance | 0.1 | 0.0 | 0 |
| hd | extracted | ss_120C_1v93 | buf_1:A->X | cell_rise | 2.7 | 3.4 | 0 |
| hd | extracted | ss_120C_1v93 | buf_1:A->X | cell_fall | 1.5 | 7.3 | 0 |
| hd | extracted | ss_120C_1v93 | buf_1:A->X | rise_transition | 1.6 | 2.3 | 0 |
| hd | extracted | ss_120C_1v93 | buf_1:A->X | fall_transition | 0.3 | 4.7 | 0 |
| hd | extracted | ss_120C_1v93 | buf_1:A->X | rise_capacitance | 0.0 | 0.0 | 0 |
| hd | extracted | ss_120C_1v93 | buf_1:A->X | fall_capacitance | 0.0 | 0.0 | 0 |
| hd | extracted | ff_n35C_1v22 | inv_8:A->Y | cell_rise | 2.2 | 76.5 | 0 |
| hd | extracted | ff_n35C_1v22 | inv_8:A->Y | cell_fall | 3.1 | 41.6 | 0 |
| hd | extracted | ff_n35C_1v22 | inv_8:A->Y | rise_transition | 3.5 | 30.7 | 0 |
| hd | extracted | ff_n35C_1v22 | inv_8:A->Y | fall_transition | 5.5 | 43.0 | 1 |
| hd | extracted | ff_n35C_1v22 | inv_8:A->Y | rise_capacitance | 0.0 | 0.0 | 0 |
| hd | extracted | ff_n35C_1v22 | inv_8:A->Y | fall_capacitance | 0.0 | 0.0 | 0 |
| hd | extracted | ff_n35C_1v22 | nand2_1:A->Y | cell_rise | 1.4 | 51.5 | 0 |
| hd | extracted | ff_n35C_1v22 | nand2_1:A->Y | cell_fall | 2.3 | 48.9 | 0 |
| hd | extracted | ff_n35C_1v22 | nand2_1:A->Y | rise_transition | 4.1 | 31.0 | 0 |
| hd | extracted | ff_n35C_1v22 | nand2_1:A->Y | fall_transition | 2.3 | 18.7 | 0 |
| hd | extracted | ff_n35C_1v22 | nand2_1:A->Y | rise_capacitance | 0.0 | 0.0 | 0 |
| hd | extracted | ff_n35C_1v22 | nand2_1:A->Y | fall_capacitance | 0.0 | 0.0 | 0 |
| hd | extracted | ff_n35C_1v22 | nand2_1:B->Y | cell_rise | 1.1 | 48.5 | 0 |
| hd | extracted | ff_n35C_1v22 | nand2_1:B->Y | cell_fall | 1.8 | 37.3 | 0 |
| hd | extracted | ff_n35C_1v22 | nand2_1:B->Y | rise_transition | 3.8 | 27.0 | 0 |
| hd | extracted | ff_n35C_1v22 | nand2_1:B->Y | fall_transition | 0.7 | 13.2 | 0 |
| hd | extracted | ff_n35C_1v22 | nand2_1:B->Y | rise_capacitance | 0.0 | 0.0 | 0 |
| hd | extracted | ff_n35C_1v22 | nand2_1:B->Y | fall_capacitance | 0.1 | 0.0 | 0 |
| hd | extracted | ff_n35C_1v22 | buf_1:A->X | cell_rise | 1.1 | 5.1 | 0 |
| hd | extracted | ff_n35C_1v22 | buf_1:A->X | cell_fall | 0.9 | 3.2 | 0 |
| hd | extracted | ff_n35C_1v22 | buf_1:A->X | rise_transition | 0.7 | 2.7 | 0 |
| hd | extracted | ff_n35C_1v22 | buf_1:A->X | fall_transition | 0.5 | 5.3 | 0 |
| hd | extracted | ff_n35C_1v22 | buf_1:A->X | rise_capacitance | 0.0 | 0.0 | 0 |
| hd | extracted | ff_n35C_1v22 | buf_1:A->X | fall_capacitance | 0.0 | 0.0 | 0 |
| hd | extracted | ff_050C_1v56 | inv_8:A->Y | cell_rise | 3.8 | 73.9 | 0 |
| hd | extracted | ff_050C_1v56 | inv_8:A->Y | cell_fall | 4.2 | 32.1 | 0 |
| hd | extracted | ff_050C_1v56 | inv_8:A->Y | rise_transition | 2.7 | 22.5 | 0 |
| hd | extracted | ff_050C_1v56 | inv_8:A->Y | fall_transition | 4.3 | 35.3 | 0 |
| hd | extracted | ff_050C_1v56 | inv_8:A->Y | rise_capacitance | 0.0 | 0.0 | 0 |
| hd | extracted | ff_050C_1v56 | inv_8:A->Y | fall_capacitance | 0.0 | 0.0 | 0 |
| hd | extracted | ff_050C_1v56 | nand2_1:A->Y | cell_rise | 1.9 | 44.2 | 0 |
| hd | extracted | ff_050C_1v56 | nand2_1:A->Y | cell_fall | 3.8 | 64.7 | 0 |
| hd | extracted | ff_050C_1v56 | nand2_1:A->Y | rise_transition | 2.1 | 15.9 | 0 |
| hd | extracted | ff_050C_1v56 | nand2_1:A->Y | fall_transition | 1.5 | 23.7 | 0 |
| hd | extracted | ff_050C_1v56 | nand2_1:A->Y | rise_capacitance | 0.0 | 0.0 | 0 |
| hd | extracted | ff_050C_1v56 | nand2_1:A->Y | fall_capacitance | 0.1 | 0.0 | 0 |
| hd | extracted | ff_050C_1v56 | nand2_1:B->Y | cell_rise | 1.7 | 40.5 | 0 |
| hd | extracted | ff_050C_1v56 | nand2_1:B->Y | cell_fall | 2.6 | 43.5 | 0 |
| hd | extracted | ff_050C_1v56 | nand2_1:B->Y | rise_transition | 1.9 | 14.7 | 0 |
| hd | extracted | ff_050C_1v56 | nand2_1:B->Y | fall_transition | 0.7 | 10.9 | 0 |
| hd | extracted | ff_050C_1v56 | nand2_1:B->Y | rise_capacitance | 0.0 | 0.0 | 0 |
| hd | extracted | ff_050C_1v56 | nand2_1:B->Y | fall_capacitance | 0.1 | 0.0 | 0 |
| hd | extracted | ff_050C_1v56 | buf_1:A->X | cell_rise | 0.0 | 1.5 | 0 |
| hd | extracted | ff_050C_1v56 | buf_1:A->X | cell_fall | 0.0 | 1.7 | 0 |
| hd | extracted | ff_050C_1v56 | buf_1:A->X | rise_transition | 0.0 | 1.5 | 0 |
| hd | extracted | ff_050C_1v56 | buf_1:A->X | fall_transition | 0.5 | 4.3 | 0 |
| hd | extracted | ff_050C_1v56 | buf_1:A->X | rise_capacitance | 0.0 | 0.0 | 0 |
| hd | extracted | ff_050C_1v56 | buf_1:A->X | fall_capacitance | 0.1 | 0.0 | 0 |
| hd | extracted | ff_120C_1v93 | inv_8:A->Y | cell_rise | 0.7 | 3.7 | 0 |
| hd | extracted | ff_120C_1v93 | inv_8:A->Y | cell_fall | 1.0 | 2.3 | 0 |
| hd | extracted | ff_120C_1v93 | inv_8:A->Y | rise_transition | 4.5 | 5.7 | 0 |
| hd | extracted | ff_120C_1v93 | inv_8:A->Y | fall_transition | 1.0 | 4.7 | 0 |
| hd | extracted | ff_120C_1v93 | inv_8:A->Y | rise_capacitance | 0.0 | 0.0 | 0 |
| hd | extracted | ff_120C_1v93 | inv_8:A->Y | fall_capacitance | 0.0 | 0.0 | 0 |
| hd | extracted | ff_120C_1v93 | nand2_1:A->Y | cell_rise | 1.5 | 6.3 | 0 |
| hd | extracted | ff_120C_1v93 | nand2_1:A->Y | cell_fall | 2.2 | 7.2 | 0 |
| hd | extracted | ff_120C_1v93 | nand2_1:A->Y | rise_transition | 5.0 | 19.3 | 1 |
| hd | extracted | ff_120C_1v93 | nand2_1:A->Y | fall_transition | 1.8 | 6.6 | 0 |
| hd | extracted | ff_120C_1v93 | nand2_1:A->Y | rise_capacitance | 0.0 | 0.0 | 0 |
| hd | extracted | ff_120C_1v93 | nand2_1:A->Y | fall_capacitance | 0.1 | 0.0 | 0 |
| hd | extracted | ff_120C_1v93 | nand2_1:B->Y | cell_rise | 1.2 | 5.1 | 0 |
| hd | extracted | ff_120C_1v93 | nand2_1:B->Y | cell_fall | 1.4 | 4.5 | 0 |
| hd | extracted | ff_120C_1v93 | nand2_1:B->Y | rise_transition | 4.8 | 17.1 | 0 |
| hd | extracted | ff_120C_1v93 | nand2_1:B->Y | fall_transition | 0.7 | 4.6 | 0 |
| hd | extracted | ff_120C_1v93 | nand2_1:B->Y | rise_capacitance | 0.0 | 0.0 | 0 |
| hd | extracted | ff_120C_1v93 | nand2_1:B->Y | fall_capacitance | 0.1 | 0.0 | 0 |
| hd | extracted | ff_120C_1v93 | buf_1:A->X | cell_rise | 0.0 | 1.2 | 0 |
| hd | extracted | ff_120C_1v93 | buf_1:A->X | cell_fall | 0.0 | 1.2 | 0 |
| hd | extracted | ff_120C_1v93 | buf_1:A->X | rise_transition | 0.0 | 1.5 | 0 |
| hd | extracted | ff_120C_1v93 | buf_1:A->X | fall_transition | 0.0 | 1.0 | 0 |
| hd | extracted | ff_120C_1v93 | buf_1:A->X | rise_capacitance | 0.0 | 0.0 | 0 |
| hd | extracted | ff_120C_1v93 | buf_1:A->X | fall_capacitance | 0.1 | 0.0 | 0 |
| hd | plain | tt_n35C_1v22 | inv_8:A->Y | cell_rise | 1.9 | 63.0 | 0 |
| hd | plain | tt_n35C_1v22 | inv_8:A->Y | cell_fall | 1.8 | 14.6 | 0 |
| hd | plain | tt_n35C_1v22 | inv_8:A->Y | rise_transition | 5.2 | 26.1 | 1 |
| hd | plain | tt_n35C_1v22 | inv_8:A->Y | fall_transition | 0.9 | 9.8 | 0 |
| hd | plain | tt_n35C_1v22 | inv_8:A->Y | rise_capacitance | 0.0 | 0.0 | 0 |
| hd | plain | tt_n35C_1v22 | inv_8:A->Y | fall_capacitance | 0.0 | 0.0 | 0 |
| hd | plain | tt_n35C_1v22 | nand2_1:A->Y | cell_rise | 1.8 | 43.6 | 0 |
| hd | plain | tt_n35C_1v22 | nand2_1:A->Y | cell_fall | 2.6 | 19.2 | 0 |
| hd | plain | tt_n35C_1v22 | nand2_1:A->Y | rise_transition | 4.6 | 27.8 | 0 |
| hd | plain | tt_n35C_1v22 | nand2_1:A->Y | fall_transition | 3.0 | 15.0 | 0 |
| hd | plain | tt_n35C_1v22 | nand2_1:A->Y | rise_capacitance | 0.0 | 0.0 | 0 |
| hd | plain | tt_n35C_1v22 | nand2_1:A->Y | fall_capacitance | 0.0 | 0.0 | 0 |
| hd | plain | tt_n35C_1v22 | nand2_1:B->Y | cell_rise | 1.5 | 41.1 | 0 |
| hd | plain | tt_n35C_1v22 | nand2_1:B->Y | cell_fall | 1.6 | 12.5 | 0 |
| hd | plain | tt_n35C_1v22 | nand2_1:B->Y | rise_transition | 2.7 | 27.3 | 0 |
| hd | plain | tt_n35C_1v22 | nand2_1:B->Y | fall_transition | 2.3 | 10.5 | 0 |
| hd | plain | tt_n35C_1v22 | nand2_1:B->Y | rise_capacitance | 0.0 | 0.0 | 0 |
| hd | plain | tt_n35C_1v22 | nand2_1:B->Y | fall_capacitance | 0.0 | 0.0 | 0 |
| hd | plain | tt_n35C_1v22 | buf_1:A->X | cell_rise | 1.2 | 12.0 | 0 |
| hd | plain | tt_n35C_1v22 | buf_1:A->X | cell_fall | 0.2 | 2.9 | 0 |
| hd | plain | tt_n35C_1v22 | buf_1:A->X | rise_transition | 0.9 | 12.8 | 0 |
| hd | plain | tt_n35C_1v22 | buf_1:A->X | fall_transition | 0.0 | 1.9 | 0 |
| hd | plain | tt_n35C_1v22 | buf_1:A->X | rise_capacitance | 0.0 | 0.0 | 0 |
| hd | plain | tt_n35C_1v22 | buf_1:A->X | fall_capacitance | 0.1 | 0.0 | 0 |
| hd | plain | tt_050C_1v56 | inv_8:A->Y | cell_rise | 1.1 | 22.3 | 0 |
| hd | plain | tt_050C_1v56 | inv_8:A->Y | cell_fall | 1.3 | 10.3 | 0 |
| hd | plain | tt_050C_1v56 | inv_8:A->Y | rise_transition | 1.9 | 5.1 | 0 |
| hd | plain | tt_050C_1v56 | inv_8:A->Y | fall_transition | 1.9 | 10.2 | 0 |
| hd | plain | tt_050C_1v56 | inv_8:A->Y | rise_capacitance | 0.0 | 0.0 | 0 |
| hd | plain | tt_050C_1v56 | inv_8:A->Y | fall_capacitance | 0.0 | 0.0 | 0 |
| hd | plain | tt_050C_1v56 | nand2_1:A->Y | cell_rise | 1.6 | 14.6 | 0 |
| hd | plain | tt_050C_1v56 | nand2_1:A->Y | cell_fall | 1.8 | 19.0 | 0 |
| hd | plain | tt_050C_1v56 | nand2_1:A->Y | rise_transition | 2.2 | 5.9 | 0 |
| hd | plain | tt_050C_1v56 | nand2_1:A->Y | fall_transition | 1.7 | 10.8 | 0 |
| hd | plain | tt_050C_1v56 | nand2_1:A->Y | rise_capacitance | 0.0 | 0.0 | 0 |
| hd | plain | tt_050C_1v56 | nand2_1:A->Y | fall_capacitance | 0.0 | 0.0 | 0 |
| hd | plain | tt_050C_1v56 | nand2_1:B->Y | cell_rise | 1.3 | 12.8 | 0 |
| hd | plain | tt_050C_1v56 | nand2_1:B->Y | cell_fall | 1.5 | 12.0 | 0 |
| hd | plain | tt_050C_1v56 | nand2_1:B->Y | rise_transition | 1.2 | 6.4 | 0 |
| hd | plain | tt_050C_1v56 | nand2_1:B->Y | fall_transition | 1.0 | 6.3 | 0 |
| hd | plain | tt_050C_1v56 | nand2_1:B->Y | rise_capacitance | 0.0 | 0.0 | 0 |
| hd | plain | tt_050C_1v56 | nand2_1:B->Y | fall_capacitance | 0.0 | 0.0 | 0 |
| hd | plain | tt_050C_1v56 | buf_1:A->X | cell_rise | 0.0 | 1.8 | 0 |
| hd | plain | tt_050C_1v56 | buf_1:A->X | cell_fall | 0.0 | 1.4 | 0 |
| hd | plain | tt_050C_1v56 | buf_1:A->X | rise_transition | 0.0 | 1.2 | 0 |
| hd | plain | tt_050C_1v56 | buf_1:A->X | fall_transition | 0.0 | 0.8 | 0 |
| hd | plain | tt_050C_1v56 | buf_1:A->X | rise_capacitance | 0.0 | 0.0 | 0 |
| hd | plain | tt_050C_1v56 | buf_1:A->X | fall_capacitance | 0.0 | 0.0 | 0 |
| hd | plain | tt_120C_1v93 | inv_8:A->Y | cell_rise | 0.0 | 1.3 | 0 |
| hd | plain | tt_120C_1v93 | inv_8:A->Y | cell_fall | 1.0 | 2.3 | 0 |
| hd | plain | tt_120C_1v93 | inv_8:A->Y | rise_transition | 3.3 | 6.3 | 0 |
| hd | plain | tt_120C_1v93 | inv_8:A->Y | fall_transition | 1.1 | 3.7 | 0 |
| hd | plain | tt_120C_1v93 | inv_8:A->Y | rise_capacitance | 0.0 | 0.0 | 0 |
| hd | plain | tt_120C_1v93 | inv_8:A->Y | fall_capacitance | 0.0 | 0.0 | 0 |
| hd | plain | tt_120C_1v93 | nand2_1:A->Y | cell_rise | 1.7 | 9.6 | 0 |
| hd | plain | tt_120C_1v93 | nand2_1:A->Y | cell_fall | 2.3 | 7.7 | 0 |
| hd | plain | tt_120C_1v93 | nand2_1:A->Y | rise_transition | 2.9 | 14.5 | 0 |
| hd | plain | tt_120C_1v93 | nand2_1:A->Y | fall_transition | 2.4 | 7.2 | 0 |
| hd | plain | tt_120C_1v93 | nand2_1:A->Y | rise_capacitance | 0.0 | 0.0 | 0 |
| hd | plain | tt_120C_1v93 | nand2_1:A->Y | fall_capacitance | 0.0 | 0.0 | 0 |
| hd | plain | tt_120C_1v93 | nand2_1:B->Y | cell_rise | 1.4 | 8.4 | 0 |
| hd | plain | tt_120C_1v93 | nand2_1:B->Y | cell_fall | 1.5 | 4.4 | 0 |
| hd | plain | tt_120C_1v93 | nand2_1:B->Y | rise_transition | 2.7 | 13.7 | 0 |
| hd | plain | tt_120C_1v93 | nand2_1:B->Y | fall_transition | 0.7 | 4.7 | 0 |
| hd | plain | tt_120C_1v93 | nand2_1:B->Y | rise_capacitance | 0.0 | 0.0 | 0 |
| hd | plain | tt_120C_1v93 | nand2_1:B->Y | fall_capacitance | 0.0 | 0.0 | 0 |
| hd | plain | tt_120C_1v93 | buf_1:A->X | cell_rise | 0.0 | 1.0 | 0 |
| hd | plain | tt_120C_1v93 | buf_1:A->X | cell_fall | 0.0 | 0.8 | 0 |
| hd | plain | tt_120C_1v93 | buf_1:A->X | rise_transition | 0.0 | 0.8 | 0 |
| hd | plain | tt_120C_1v93 | buf_1:A->X | fall_transition | 0.0 | 0.9 | 0 |
| hd | plain | tt_120C_1v93 | buf_1:A->X | rise_capacitance | 0.0 | 0.0 | 0 |
| hd | plain | tt_120C_1v93 | buf_1:A->X | fall_capacitance | 0.1 | 0.0 | 0 |
| hd | plain | ss_n35C_1v22 | inv_8:A->Y | cell_rise | 2.2 | 133.4 | 0 |
| hd | plain | ss_n35C_1v22 | inv_8:A->Y | cell_fall | 2.6 | 84.2 | 0 |
| hd | plain | ss_n35C_1v22 | inv_8:A->Y | rise_transition | 10.3 | 155.1 | 8 |
| hd | plain | ss_n35C_1v22 | inv_8:A->Y | fall_transition | 5.2 | 37.1 | 1 |
| hd | plain | ss_n35C_1v22 | inv_8:A->Y | rise_capacitance | 0.0 | 0.0 | 0 |
| hd | plain | ss_n35C_1v22 | inv_8:A->Y | fall_capacitance | 0.0 | 0.0 | 0 |
| hd | plain | ss_n35C_1v22 | nand2_1:A->Y | cell_rise | 2.7 | 88.5 | 0 |
| hd | plain | ss_n35C_1v22 | nand2_1:A->Y | cell_fall | 3.2 | 87.7 | 0 |
| hd | plain | ss_n35C_1v22 | nand2_1:A->Y | rise_transition | 6.4 | 140.6 | 1 |
| hd | plain | ss_n35C_1v22 | nand2_1:A->Y | fall_transition | 3.7 | 30.7 | 0 |
| hd | plain | ss_n35C_1v22 | nand2_1:A->Y | rise_capacitance | 0.1 | 0.0 | 0 |
| hd | plain | ss_n35C_1v22 | nand2_1:A->Y | fall_capacitance | 0.0 | 0.0 | 0 |
| hd | plain | ss_n35C_1v22 | nand2_1:B->Y | cell_rise | 2.4 | 90.3 | 0 |
| hd | plain | ss_n35C_1v22 | nand2_1:B->Y | cell_fall | 2.1 | 60.4 | 0 |
| hd | plain | ss_n35C_1v22 | nand2_1:B->Y | rise_transition | 7.7 | 138.7 | 2 |
| hd | plain | ss_n35C_1v22 | nand2_1:B->Y | fall_transition | 2.0 | 21.5 | 0 |
| hd | plain | ss_n35C_1v22 | nand2_1:B->Y | rise_capacitance | 0.0 | 0.0 | 0 |
| hd | plain | ss_n35C_1v22 | nand2_1:B->Y | fall_capacitance | 0.0 | 0.0 | 0 |
| hd | plain | ss_n35C_1v22 | buf_1:A->X | cell_rise | 1.7 | 44.9 | 0 |
| hd | plain | ss_n35C_1v22 | buf_1:A->X | cell_fall | 2.3 | 14.5 | 0 |
| hd | plain | ss_n35C_1v22 | buf_1:A->X | rise_transition | 2.0 | 57.9 | 0 |
| hd | plain | ss_n35C_1v22 | buf_1:A->X | fall_transition | 7.3 | 7.6 | 2 |
| hd | plain | ss_n35C_1v22 | buf_1:A->X | rise_capacitance | 0.0 | 0.0 | 0 |
| hd | plain | ss_n35C_1v22 | buf_1:A->X | fall_capacitance | 0.0 | 0.0 | 0 |
| hd | plain | ss_050C_1v56 | inv_8:A->Y | cell_rise | 2.3 | 123.0 | 0 |
| hd | plain | ss_050C_1v56 | inv_8:A->Y | cell_fall | 10.9 | 67.2 | 1 |
| hd | plain | ss_050C_1v56 | inv_8:A->Y | rise_transition | 2.7 | 60.0 | 0 |
| hd | plain | ss_050C_1v56 | inv_8:A->Y | fall_transition | 4.9 | 109.8 | 0 |
| hd | plain | ss_050C_1v56 | inv_8:A->Y | rise_capacitance | 0.0 | 0.0 | 0 |
| hd | plain | ss_050C_1v56 | inv_8:A->Y | fall_capacitance | 0.0 | 0.0 | 0 |
| hd | plain | ss_050C_1v56 | nand2_1:A->Y | cell_rise | 2.4 | 161.3 | 0 |
| hd | plain | ss_050C_1v56 | nand2_1:A->Y | cell_fall | 54.3 | 250.5 | 3 |
| hd | plain | ss_050C_1v56 | nand2_1:A->Y | rise_transition | 3.5 | 86.2 | 0 |
| hd | plain | ss_050C_1v56 | nand2_1:A->Y | fall_transition | 3.7 | 139.8 | 0 |
| hd | plain | ss_050C_1v56 | nand2_1:A->Y | rise_capacitance | 0.1 | 0.0 | 0 |
| hd | plain | ss_050C_1v56 | nand2_1:A->Y | fall_capacitance | 0.0 | 0.0 | 0 |
| hd | plain | ss_050C_1v56 | nand2_1:B->Y | cell_rise | 2.3 | 154.5 | 0 |
| hd | plain | ss_050C_1v56 | nand2_1:B->Y | cell_fall | 6.0 | 178.5 | 1 |
| hd | plain | ss_050C_1v56 | nand2_1:B->Y | rise_transition | 2.6 | 88.0 | 0 |
| hd | plain | ss_050C_1v56 | nand2_1:B->Y | fall_transition | 1.8 | 66.6 | 0 |
| hd | plain | ss_050C_1v56 | nand2_1:B->Y | rise_capacitance | 0.1 | 0.0 | 0 |
| hd | plain | ss_050C_1v56 | nand2_1:B->Y | fall_capacitance | 0.2 | 0.0 | 0 |
| hd | plain | ss_050C_1v56 | buf_1:A->X | cell_rise | 1.9 | 6.4 | 0 |
| hd | plain | ss_050C_1v56 | buf_1:A->X | cell_fall | 1.4 | 11.4 | 0 |
| hd | plain | ss_050C_1v56 | buf_1:A->X | rise_transition | 0.1 | 4.9 | 0 |
| hd | plain | ss_050C_1v56 | buf_1:A->X | fall_transition | 1.9 | 9.8 | 0 |
| hd | plain | ss_050C_1v56 | buf_1:A->X | rise_capacitance | 0.0 | 0.0 | 0 |
| hd | plain | ss_050C_1v56 | buf_1:A->X | fall_capacitance | 0.1 | 0.0 | 0 |
| hd | plain | ss_120C_1v93 | inv_8:A->Y | cell_rise | 2.5 | 94.1 | 0 |
| hd | plain | ss_120C_1v93 | inv_8:A->Y | cell_fall | 7.6 | 71.5 | 2 |
| hd | plain | ss_120C_1v93 | inv_8:A->Y | rise_transition | 3.6 | 66.5 | 0 |
| hd | plain | ss_120C_1v93 | inv_8:A->Y | fall_transition | 3.1 | 38.9 | 0 |
| hd | plain | ss_120C_1v93 | inv_8:A->Y | rise_capacitance | 0.0 | 0.0 | 0 |
| hd | plain | ss_120C_1v93 | inv_8:A->Y | fall_capacitance | 0.0 | 0.0 | 0 |
| hd | plain | ss_120C_1v93 | nand2_1:A->Y | cell_rise | 3.5 | 153.3 | 0 |
| hd | plain | ss_120C_1v93 | nand2_1:A->Y | cell_fall | 6.6 | 117.1 | 2 |
| hd | plain | ss_120C_1v93 | nand2_1:A->Y | rise_transition | 4.0 | 99.9 | 0 |
| hd | plain | ss_120C_1v93 | nand2_1:A->Y | fall_transition | 4.1 | 141.5 | 0 |
| hd | plain | ss_120C_1v93 | nand2_1:A->Y | rise_capacitance | 0.0 | 0.0 | 0 |
| hd | plain | ss_120C_1v93 | nand2_1:A->Y | fall_capacitance | 0.0 | 0.0 | 0 |
| hd | plain | ss_120C_1v93 | nand2_1:B->Y | cell_rise | 3.3 | 146.5 | 0 |
| hd | plain | ss_120C_1v93 | nand2_1:B->Y | cell_fall | 5.8 | 103.3 | 1 |
| hd | plain | ss_120C_1v93 | nand2_1:B->Y | rise_transition | 4.0 | 97.9 | 0 |
| hd | plain | ss_120C_1v93 | nand2_1:B->Y | fall_transition | 2.4 | 79.4 | 0 |
| hd | plain | ss_120C_1v93 | nand2_1:B->Y | rise_capacitance | 0.0 | 0.0 | 0 |
| hd | plain | ss_120C_1v93 | nand2_1:B->Y | fall_capacitance | 0.2 | 0.0 | 0 |
| hd | plain | ss_120C_1v93 | buf_1:A->X | cell_rise | 3.3 | 4.4 | 0 |
| hd | plain | ss_120C_1v93 | buf_1:A->X | cell_fall | 1.4 | 8.5 | 0 |
| hd | plain | ss_120C_1v93 | buf_1:A->X | rise_transition | 0.0 | 1.8 | 0 |
| hd | plain | ss_120C_1v93 | buf_1:A->X | fall_transition | 2.2 | 4.0 | 0 |
| hd | plain | ss_120C_1v93 | buf_1:A->X | rise_capacitance | 0.0 | 0.0 | 0 |
| hd | plain | ss_120C_1v93 | buf_1:A->X | fall_capacitance | 0.0 | 0.0 | 0 |
| hd | plain | ff_n35C_1v22 | inv_8:A->Y | cell_rise | 2.2 | 77.8 | 0 |
| hd | plain | ff_n35C_1v22 | inv_8:A->Y | cell_fall | 3.1 | 41.3 | 0 |
| hd | plain | ff_n35C_1v22 | inv_8:A->Y | rise_transition | 3.4 | 32.9 | 0 |
| hd | plain | ff_n35C_1v22 | inv_8:A->Y | fall_transition | 5.7 | 43.9 | 1 |
| hd | plain | ff_n35C_1v22 | inv_8:A->Y | rise_capacitance | 0.0 | 0.0 | 0 |
| hd | plain | ff_n35C_1v22 | inv_8:A->Y | fall_capacitance | 0.0 | 0.0 | 0 |
| hd | plain | ff_n35C_1v22 | nand2_1:A->Y | cell_rise | 1.8 | 53.4 | 0 |
| hd | plain | ff_n35C_1v22 | nand2_1:A->Y | cell_fall | 2.4 | 49.8 | 0 |
| hd | plain | ff_n35C_1v22 | nand2_1:A->Y | rise_transition | 4.2 | 33.3 | 0 |
| hd | plain | ff_n35C_1v22 | nand2_1:A->Y | fall_transition | 2.9 | 21.4 | 0 |
| hd | plain | ff_n35C_1v22 | nand2_1:A->Y | rise_capacitance | 0.1 | 0.0 | 0 |
| hd | plain | ff_n35C_1v22 | nand2_1:A->Y | fall_capacitance | 0.0 | 0.0 | 0 |
| hd | plain | ff_n35C_1v22 | nand2_1:B->Y | cell_rise | 1.4 | 50.7 | 0 |
| hd | plain | ff_n35C_1v22 | nand2_1:B->Y | cell_fall | 1.9 | 39.3 | 0 |
| hd | plain | ff_n35C_1v22 | nand2_1:B->Y | rise_transition | 4.1 | 29.9 | 0 |
| hd | plain | ff_n35C_1v22 | nand2_1:B->Y | fall_transition | 0.7 | 13.0 | 0 |
| hd | plain | ff_n35C_1v22 | nand2_1:B->Y | rise_capacitance | 0.0 | 0.0 | 0 |
| hd | plain | ff_n35C_1v22 | nand2_1:B->Y | fall_capacitance | 0.0 | 0.0 | 0 |
| hd | plain | ff_n35C_1v22 | buf_1:A->X | cell_rise | 1.5 | 3.8 | 0 |
| hd | plain | ff_n35C_1v22 | buf_1:A->X | cell_fall | 0.9 | 3.1 | 0 |
| hd | plain | ff_n35C_1v22 | buf_1:A->X | rise_transition | 0.9 | 2.9 | 0 |
| hd | plain | ff_n35C_1v22 | buf_1:A->X | fall_transition | 0.5 | 4.7 | 0 |
| hd | plain | ff_n35C_1v22 | buf_1:A->X | rise_capacitance | 0.0 | 0.0 | 0 |
| hd | plain | ff_n35C_1v22 | buf_1:A->X | fall_capacitance | 0.0 | 0.0 | 0 |
| hd | plain | ff_050C_1v56 | inv_8:A->Y | cell_rise | 3.9 | 76.0 | 0 |
| hd | plain | ff_050C_1v56 | inv_8:A->Y | cell_fall | 4.3 | 32.5 | 0 |
| hd | plain | ff_050C_1v56 | inv_8:A->Y | rise_transition | 2.6 | 22.8 | 0 |
| hd | plain | ff_050C_1v56 | inv_8:A->Y | fall_transition | 4.4 | 35.9 | 0 |
| hd | plain | ff_050C_1v56 | inv_8:A->Y | rise_capacitance | 0.0 | 0.0 | 0 |
| hd | plain | ff_050C_1v56 | inv_8:A->Y | fall_capacitance | 0.0 | 0.0 | 0 |
| hd | plain | ff_050C_1v56 | nand2_1:A->Y | cell_rise | 2.0 | 46.9 | 0 |
| hd | plain | ff_050C_1v56 | nand2_1:A->Y | cell_fall | 3.9 | 65.3 | 0 |
| hd | plain | ff_050C_1v56 | nand2_1:A->Y | rise_transition | 2.6 | 16.8 | 0 |
| hd | plain | ff_050C_1v56 | nand2_1:A->Y | fall_transition | 1.6 | 24.9 | 0 |
| hd | plain | ff_050C_1v56 | nand2_1:A->Y | rise_capacitance | 0.0 | 0.0 | 0 |
| hd | plain | ff_050C_1v56 | nand2_1:A->Y | fall_capacitance | 0.0 | 0.0 | 0 |
| hd | plain | ff_050C_1v56 | nand2_1:B->Y | cell_rise | 1.8 | 43.5 | 0 |
| hd | plain | ff_050C_1v56 | nand2_1:B->Y | cell_fall | 2.8 | 45.3 | 0 |
| hd | plain | ff_050C_1v56 | nand2_1:B->Y | rise_transition | 2.4 | 15.6 | 0 |
| hd | plain | ff_050C_1v56 | nand2_1:B->Y | fall_transition | 0.8 | 10.8 | 0 |
| hd | plain | ff_050C_1v56 | nand2_1:B->Y | rise_capacitance | 0.0 | 0.0 | 0 |
| hd | plain | ff_050C_1v56 | nand2_1:B->Y | fall_capacitance | 0.0 | 0.0 | 0 |
| hd | plain | ff_050C_1v56 | buf_1:A->X | cell_rise | 0.0 | 1.4 | 0 |
| hd | plain | ff_050C_1v56 | buf_1:A->X | cell_fall | 0.0 | 1.0 | 0 |
| hd | plain | ff_050C_1v56 | buf_1:A->X | rise_transition | 0.0 | 1.4 | 0 |
| hd | plain | ff_050C_1v56 | buf_1:A->X | fall_transition | 0.3 | 3.0 | 0 |
| hd | plain | ff_050C_1v56 | buf_1:A->X | rise_capacitance | 0.0 | 0.0 | 0 |
| hd | plain | ff_050C_1v56 | buf_1:A->X | fall_capacitance | 0.0 | 0.0 | 0 |
| hd | plain | ff_120C_1v93 | inv_8:A->Y | cell_rise | 0.7 | 3.7 | 0 |
| hd | plain | ff_120C_1v93 | inv_8:A->Y | cell_fall | 1.0 | 2.3 | 0 |
| hd | plain | ff_120C_1v93 | inv_8:A->Y | rise_transition | 4.7 | 5.7 | 0 |
| hd | plain | ff_120C_1v93 | inv_8:A->Y | fall_transition | 0.7 | 4.5 | 0 |
| hd | plain | ff_120C_1v93 | inv_8:A->Y | rise_capacitance | 0.0 | 0.0 | 0 |
| hd | plain | ff_120C_1v93 | inv_8:A->Y | fall_capacitance | 0.0 | 0.0 | 0 |
| hd | plain | ff_120C_1v93 | nand2_1:A->Y | cell_rise | 1.9 | 7.0 | 0 |
| hd | plain | ff_120C_1v93 | nand2_1:A->Y | cell_fall | 2.4 | 7.7 | 0 |
| hd | plain | ff_120C_1v93 | nand2_1:A->Y | rise_transition | 3.8 | 19.8 | 0 |
| hd | plain | ff_120C_1v93 | nand2_1:A->Y | fall_transition | 1.8 | 6.2 | 0 |
| hd | plain | ff_120C_1v93 | nand2_1:A->Y | rise_capacitance | 0.0 | 0.0 | 0 |
| hd | plain | ff_120C_1v93 | nand2_1:A->Y | fall_capacitance | 0.0 | 0.0 | 0 |
| hd | plain | ff_120C_1v93 | nand2_1:B->Y | cell_rise | 1.4 | 5.9 | 0 |
| hd | plain | ff_120C_1v93 | nand2_1:B->Y | cell_fall | 1.6 | 5.1 | 0 |
| hd | plain | ff_120C_1v93 | nand2_1:B->Y | rise_transition | 4.6 | 19.3 | 0 |
| hd | plain | ff_120C_1v93 | nand2_1:B->Y | fall_transition | 0.7 | 4.8 | 0 |
| hd | plain | ff_120C_1v93 | nand2_1:B->Y | rise_capacitance | 0.0 | 0.0 | 0 |
| hd | plain | ff_120C_1v93 | nand2_1:B->Y | fall_capacitance | 0.0 | 0.0 | 0 |
| hd | plain | ff_120C_1v93 | buf_1:A->X | cell_rise | 0.0 | 0.9 | 0 |
| hd | plain | ff_120C_1v93 | buf_1:A->X | cell_fall | 0.0 | 1.3 | 0 |
| hd | plain | ff_120C_1v93 | buf_1:A->X | rise_transition | 0.0 | 1.6 | 0 |
| hd | plain | ff_120C_1v93 | buf_1:A->X | fall_transition | 0.0 | 0.7 | 0 |
| hd | plain | ff_120C_1v93 | buf_1:A->X | rise_capacitance | 0.0 | 0.0 | 0 |
| hd | plain | ff_120C_1v93 | buf_1:A->X | fall_capacitance | 0.1 | 0.0 | 0 |
| hdll | extracted | tt_n35C_1v22 | inv_8:A->Y | cell_rise | 1.4 | 16.6 | 0 |
| hdll | extracted | tt_n35C_1v22 | inv_8:A->Y | cell_fall | 1.6 | 6.2 | 0 |
| hdll | extracted | tt_n35C_1v22 | inv_8:A->Y | rise_transition | 4.8 | 25.7 | 0 |
| hdll | extracted | tt_n35C_1v22 | inv_8:A->Y | fall_transition | 0.0 | 1.7 | 0 |
| hdll | extracted | tt_n35C_1v22 | inv_8:A->Y | rise_capacitance | 0.0 | 0.0 | 0 |
| hdll | extracted | tt_n35C_1v22 | inv_8:A->Y | fall_capacitance | 0.0 | 0.0 | 0 |
| hdll | extracted | tt_050C_1v56 | inv_8:A->Y | cell_rise | 0.6 | 2.3 | 0 |
| hdll | extracted | tt_050C_1v56 | inv_8:A->Y | cell_fall | 0.0 | 1.6 | 0 |
| hdll | extracted | tt_050C_1v56 | inv_8:A->Y | rise_transition | 1.2 | 2.8 | 0 |
| hdll | extracted | tt_050C_1v56 | inv_8:A->Y | fall_transition | 2.1 | 4.1 | 0 |
| hdll | extracted | tt_050C_1v56 | inv_8:A->Y | rise_capacitance | 0.0 | 0.0 | 0 |
| hdll | extracted | tt_050C_1v56 | inv_8:A->Y | fall_capacitance | 0.1 | 0.0 | 0 |
| hdll | extracted | tt_120C_1v93 | inv_8:A->Y | cell_rise | 0.6 | 2.4 | 0 |
| hdll | extracted | tt_120C_1v93 | inv_8:A->Y | cell_fall | 0.0 | 1.8 | 0 |
| hdll | extracted | tt_120C_1v93 | inv_8:A->Y | rise_transition | 6.3 | 4.7 | 1 |
| hdll | extracted | tt_120C_1v93 | inv_8:A->Y | fall_transition | 1.2 | 6.1 | 0 |
| hdll | extracted | tt_120C_1v93 | inv_8:A->Y | rise_capacitance | 0.0 | 0.0 | 0 |
| hdll | extracted | tt_120C_1v93 | inv_8:A->Y | fall_capacitance | 0.1 | 0.0 | 0 |
| hdll | extracted | ss_n35C_1v22 | inv_8:A->Y | cell_rise | 1.3 | 48.4 | 0 |
| hdll | extracted | ss_n35C_1v22 | inv_8:A->Y | cell_fall | 0.5 | 4.9 | 0 |
| hdll | extracted | ss_n35C_1v22 | inv_8:A->Y | rise_transition | 5.3 | 119.0 | 2 |
| hdll | extracted | ss_n35C_1v22 | inv_8:A->Y | fall_transition | 1.2 | 6.4 | 0 |
| hdll | extracted | ss_n35C_1v22 | inv_8:A->Y | rise_capacitance | 0.0 | 0.0 | 0 |
| hdll | extracted | ss_n35C_1v22 | inv_8:A->Y | fall_capacitance | 0.0 | 0.0 | 0 |
| hdll | extracted | ss_050C_1v56 | inv_8:A->Y | cell_rise | 0.4 | 4.3 | 0 |
| hdll | extracted | ss_050C_1v56 | inv_8:A->Y | cell_fall | 0.6 | 4.7 | 0 |
| hdll | extracted | ss_050C_1v56 | inv_8:A->Y | rise_transition | 0.1 | 2.6 | 0 |
| hdll | extracted | ss_050C_1v56 | inv_8:A->Y | fall_transition | 0.4 | 3.5 | 0 |
| hdll | extracted | ss_050C_1v56 | inv_8:A->Y | rise_capacitance | 0.0 | 0.0 | 0 |
| hdll | extracted | ss_050C_1v56 | inv_8:A->Y | fall_capacitance | 0.0 | 0.0 | 0 |
| hdll | extracted | ss_120C_1v93 | inv_8:A->Y | cell_rise | 0.2 | 4.2 | 0 |
| hdll | extracted | ss_120C_1v93 | inv_8:A->Y | cell_fall | 0.5 | 2.1 | 0 |
| hdll | extracted | ss_120C_1v93 | inv_8:A->Y | rise_transition | 6.7 | 10.8 | 1 |
| hdll | extracted | ss_120C_1v93 | inv_8:A->Y | fall_transition | 2.5 | 7.4 | 0 |
| hdll | extracted | ss_120C_1v93 | inv_8:A->Y | rise_capacitance | 0.0 | 0.0 | 0 |
| hdll | extracted | ss_120C_1v93 | inv_8:A->Y | fall_capacitance | 0.0 | 0.0 | 0 |
| hdll | extracted | ff_n35C_1v22 | inv_8:A->Y | cell_rise | 1.6 | 6.3 | 0 |
| hdll | extracted | ff_n35C_1v22 | inv_8:A->Y | cell_fall | 2.2 | 6.8 | 0 |
| hdll | extracted | ff_n35C_1v22 | inv_8:A->Y | rise_transition | 4.1 | 13.8 | 0 |
| hdll | extracted | ff_n35C_1v22 | inv_8:A->Y | fall_transition | 0.0 | 1.8 | 0 |
| hdll | extracted | ff_n35C_1v22 | inv_8:A->Y | rise_capacitance | 0.0 | 0.0 | 0 |
| hdll | extracted | ff_n35C_1v22 | inv_8:A->Y | fall_capacitance | 0.0 | 0.0 | 0 |
| hdll | extracted | ff_050C_1v56 | inv_8:A->Y | cell_rise | 0.0 | 1.6 | 0 |
| hdll | extracted | ff_050C_1v56 | inv_8:A->Y | cell_fall | 0.0 | 1.9 | 0 |
| hdll | extracted | ff_050C_1v56 | inv_8:A->Y | rise_transition | 5.9 | 3.1 | 1 |
| hdll | extracted | ff_050C_1v56 | inv_8:A->Y | fall_transition | 1.7 | 5.0 | 0 |
| hdll | extracted | ff_050C_1v56 | inv_8:A->Y | rise_capacitance | 0.0 | 0.0 | 0 |
| hdll | extracted | ff_050C_1v56 | inv_8:A->Y | fall_capacitance | 0.0 | 0.0 | 0 |
| hdll | extracted | ff_120C_1v93 | inv_8:A->Y | cell_rise | 0.6 | 2.3 | 0 |
| hdll | extracted | ff_120C_1v93 | inv_8:A->Y | cell_fall | 0.0 | 1.8 | 0 |
| hdll | extracted | ff_120C_1v93 | inv_8:A->Y | rise_transition | 5.3 | 5.3 | 1 |
| hdll | extracted | ff_120C_1v93 | inv_8:A->Y | fall_transition | 1.2 | 5.3 | 0 |
| hdll | extracted | ff_120C_1v93 | inv_8:A->Y | rise_capacitance | 0.0 | 0.0 | 0 |
| hdll | extracted | ff_120C_1v93 | inv_8:A->Y | fall_capacitance | 0.1 | 0.0 | 0 |

Points outside the bound, all rows: 52 of 16038.

## Leave one corner out: against every shipped corner

Ours: tables from the saved models at the shipped corner's (V, T) on its own grid. Direct: ngspice at that corner, same grid, no model. Median relative error against the shipped tables (bound extracted 10.0 %, plain 25.0 %).

| lib | corner | ours extracted | direct extracted | ours plain | direct plain |
|---|---|---|---|---|---|
| hd | ff_100C_1v65 | 21.0 % (over) | 21.5 % | 12.7 % | 13.0 % |
| hd | ff_100C_1v95 | 18.1 % (over) | 18.0 % | 12.6 % | 12.9 % |
| hd | ff_n40C_1v56 | 20.7 % (over) | 20.7 % | 11.9 % | 12.1 % |
| hd | ff_n40C_1v65 | 19.6 % (over) | 19.5 % | 11.9 % | 12.1 % |
| hd | ff_n40C_1v76 | 18.0 % (over) | 18.4 % | 12.0 % | 12.2 % |
| hd | ff_n40C_1v95 | 16.7 % (over) | 16.8 % | 12.3 % | 12.4 % |
| hd | ss_100C_1v40 | 13.0 % (over) | 12.9 % | 20.8 % | 20.7 % |
| hd | ss_100C_1v60 | 11.0 % (over) | 10.8 % | 20.7 % | 20.8 % |
| hd | ss_n40C_1v28 | 18.1 % (over) | 17.9 % | 22.9 % | 22.9 % |
| hd | ss_n40C_1v35 | 17.1 % (over) | 17.1 % | 18.6 % | 18.5 % |
| hd | ss_n40C_1v40 | 13.7 % (over) | 13.9 % | 19.1 % | 19.1 % |
| hd | ss_n40C_1v44 | 12.3 % (over) | 12.6 % | 19.7 % | 19.7 % |
| hd | ss_n40C_1v60 | 8.8 % | 8.8 % | 17.3 % | 17.3 % |
| hd | ss_n40C_1v76 | 7.0 % | 6.8 % | 15.9 % | 15.8 % |
| hd | tt_025C_1v80 | 7.6 % | 7.7 % | 10.3 % | 10.1 % |
| hd | tt_100C_1v80 | 6.8 % | 6.8 % | 9.9 % | 9.9 % |
| hdll | ff_100C_1v95 | 6.9 % | 6.9 % | - | - |
| hdll | ss_n40C_1v44 | 17.9 % (over) | 17.9 % | - | - |
| hdll | tt_025C_1v80 | 7.5 % | 7.2 % | - | - |

## Below the box (tt, 25 C; the model refuses these targets)

The saved hd extracted models evaluated below 1.20 V for this measurement only.

| supply | worst % | worst ps | points outside max(5 %, 2 ps) |
|---|---|---|---|
| 1.10 V | 23.5 | 108.7 | 38 of 784 |
| 1.00 V | 260.6 | 1976.2 | 488 of 784 |
| 0.90 V | 1104.3 | 21876.8 | 749 of 784 |

Stimulus and commit: the twins' sections measured at commit 5d729c8 under linear input ramps (before the driver waveform of char/stimulus.py), not re-run since; sdfrtp_1's section re-measured at commit f45a1cd (`portcorner matrix --part flop --sections tt`), its decks still under linear input ramps, every check table under every vector after a running history. Its models are of the sample before reports/sample.md's (6 x 5 (V, T) nodes, the modified Akima cubic; flop checks through a full history in every run): not re-run on the 5 x 4 sample of commit 40f8399.

# Matrix: every arc of the six combinational and three-state twins, hd and hdll

Machine: 6 cores. Sections: tt, ff. Written by `make matrix` (`portcorner matrix`); every figure measured in that run.

- Fits: 6 (library, section, netlist) runs, 186 arc models (one per side-input vector), 169920 transients, 5.72 ngspice core-hours; fitting took 29.0 min wall (decks already run are reused).
- Held out: every point of the reference grid at 1.22 V -35 C, 1.56 V 50 C, 1.93 V 120 C against direct ngspice, our written groups (largest over vectors where a group has no `when`) against the same built from direct runs. Bound max(5 %, 2 ps); capacitance 5 %.
- Kit: median relative error against the shipped tables at every shipped corner of the section, on its own grid (bound extracted 10.0 %, plain 25.0 %); the worst corner's median is shown.
- Histograms (extracted, hd beside hdll): `matrix_held_out.png`, `matrix_kit.png`.

## Per arc class

Kit: the class's median over every twin, at the shipped corner where it is worst.

| lib | netlist | class | held-out worst % | worst ps | misses | kit median (corner) |
|---|---|---|---|---|---|---|
| hd | extracted | combinational unate | 7.3 | 76.5 | 4 of 12936 | 22.3 % (ff_100C_1v65) (over) |
| hd | extracted | combinational non-unate | 4.5 | 64.8 | 0 of 7056 | 17.6 % (ff_100C_1v65) (over) |
| hd | extracted | three_state_enable | 33.4 | 84.3 | 1 of 1176 | 21.8 % (ff_100C_1v65) (over) |
| hd | extracted | three_state_disable | 29.9 | 20.6 | 49 of 588 | 11.6 % (tt_100C_1v80) (over) |
| hd | extracted | pin capacitance | 1.8 | 0.0 | 0 of 180 | 5.0 % (ff_100C_1v95) |
| hd | plain | combinational unate | 7.5 | 77.8 | 9 of 12936 | 13.2 % (ff_100C_1v65) |
| hd | plain | combinational non-unate | 7.3 | 69.5 | 3 of 7056 | 13.2 % (tt_100C_1v80) |
| hd | plain | three_state_enable | 10.6 | 88.8 | 4 of 1176 | 8.7 % (tt_100C_1v80) |
| hd | plain | three_state_disable | 7.8 | 6.0 | 26 of 588 | 36.8 % (tt_025C_1v80) (over) |
| hd | plain | pin capacitance | 2.3 | 0.0 | 0 of 180 | 20.6 % (ff_n40C_1v56) |
| hdll | extracted | combinational unate | 9.3 | 42.6 | 33 of 27048 | 10.9 % (ff_100C_1v95) (over) |
| hdll | extracted | combinational non-unate | 6.3 | 30.3 | 3 of 7056 | 9.9 % (ff_100C_1v95) |
| hdll | extracted | three_state_enable | 2.5 | 27.9 | 0 of 1176 | 19.4 % (ff_100C_1v95) (over) |
| hdll | extracted | three_state_disable | 74.6 | 41.8 | 105 of 588 | 10.1 % (ff_100C_1v95) (over) |
| hdll | extracted | pin capacitance | 0.8 | 0.0 | 0 of 180 | 8.3 % (ff_100C_1v95) |

## Per cell, arc class and library

| lib | netlist | cell | class | held-out worst % | worst ps | misses | kit median (worst corner) |
|---|---|---|---|---|---|---|---|
| hd | extracted | a21oi_2 | combinational unate | 7.3 | 56.4 | 2 of 3528 | 16.7 % |
| hd | extracted | a21oi_2 | pin capacitance | 1.4 | 0.0 | 0 of 36 | 3.4 % |
| hd | extracted | ebufn_2 | combinational unate | 3.5 | 22.2 | 0 of 1176 | 22.5 % |
| hd | extracted | ebufn_2 | three_state_enable | 33.4 | 84.3 | 1 of 1176 | 21.8 % |
| hd | extracted | ebufn_2 | three_state_disable | 29.9 | 20.6 | 49 of 588 | 11.6 % |
| hd | extracted | ebufn_2 | pin capacitance | 0.8 | 0.0 | 0 of 24 | 6.3 % |
| hd | extracted | inv_8 | combinational unate | 5.5 | 76.5 | 1 of 1176 | 9.8 % |
| hd | extracted | inv_8 | pin capacitance | 1.8 | 0.0 | 0 of 12 | 11.7 % |
| hd | extracted | mux2i_1 | combinational unate | 7.0 | 64.4 | 1 of 2352 | 19.2 % |
| hd | extracted | mux2i_1 | combinational non-unate | 3.0 | 57.2 | 0 of 2352 | 18.3 % |
| hd | extracted | mux2i_1 | pin capacitance | 1.4 | 0.0 | 0 of 36 | 4.4 % |
| hd | extracted | o2bb2ai_1 | combinational unate | 4.7 | 67.8 | 0 of 4704 | 33.6 % |
| hd | extracted | o2bb2ai_1 | pin capacitance | 1.3 | 0.0 | 0 of 48 | 5.1 % |
| hd | extracted | xnor2_1 | combinational non-unate | 4.5 | 64.8 | 0 of 4704 | 17.3 % |
| hd | extracted | xnor2_1 | pin capacitance | 0.4 | 0.0 | 0 of 24 | 5.0 % |
| hd | plain | a21oi_2 | combinational unate | 7.5 | 58.3 | 4 of 3528 | 13.2 % |
| hd | plain | a21oi_2 | pin capacitance | 1.8 | 0.0 | 0 of 36 | 19.4 % |
| hd | plain | ebufn_2 | combinational unate | 2.5 | 22.0 | 0 of 1176 | 8.0 % |
| hd | plain | ebufn_2 | three_state_enable | 10.6 | 88.8 | 4 of 1176 | 8.7 % |
| hd | plain | ebufn_2 | three_state_disable | 7.8 | 6.0 | 26 of 588 | 36.8 % |
| hd | plain | ebufn_2 | pin capacitance | 1.5 | 0.0 | 0 of 24 | 29.7 % |
| hd | plain | inv_8 | combinational unate | 5.7 | 77.8 | 2 of 1176 | 12.6 % |
| hd | plain | inv_8 | pin capacitance | 2.3 | 0.0 | 0 of 12 | 10.1 % |
| hd | plain | mux2i_1 | combinational unate | 4.2 | 69.3 | 0 of 2352 | 14.6 % |
| hd | plain | mux2i_1 | combinational non-unate | 3.6 | 60.5 | 0 of 2352 | 11.2 % |
| hd | plain | mux2i_1 | pin capacitance | 1.2 | 0.0 | 0 of 36 | 20.6 % |
| hd | plain | o2bb2ai_1 | combinational unate | 7.0 | 76.0 | 3 of 4704 | 17.5 % |
| hd | plain | o2bb2ai_1 | pin capacitance | 2.0 | 0.0 | 0 of 48 | 20.6 % |
| hd | plain | xnor2_1 | combinational non-unate | 7.3 | 69.5 | 3 of 4704 | 14.0 % |
| hd | plain | xnor2_1 | pin capacitance | 1.7 | 0.0 | 0 of 24 | 18.3 % |
| hdll | extracted | a21oi_2 | combinational unate | 9.1 | 42.6 | 10 of 5880 | 4.2 % |
| hdll | extracted | a21oi_2 | pin capacitance | 0.7 | 0.0 | 0 of 36 | 7.8 % |
| hdll | extracted | ebufn_2 | combinational unate | 3.1 | 27.6 | 0 of 1176 | 21.2 % |
| hdll | extracted | ebufn_2 | three_state_enable | 2.5 | 27.9 | 0 of 1176 | 19.4 % |
| hdll | extracted | ebufn_2 | three_state_disable | 74.6 | 41.8 | 105 of 588 | 10.1 % |
| hdll | extracted | ebufn_2 | pin capacitance | 0.6 | 0.0 | 0 of 24 | 8.0 % |
| hdll | extracted | inv_8 | combinational unate | 6.3 | 25.7 | 3 of 1176 | 7.5 % |
| hdll | extracted | inv_8 | pin capacitance | 0.6 | 0.0 | 0 of 12 | 15.0 % |
| hdll | extracted | mux2i_1 | combinational unate | 9.3 | 42.3 | 11 of 4704 | 8.7 % |
| hdll | extracted | mux2i_1 | combinational non-unate | 3.2 | 28.5 | 0 of 2352 | 12.6 % |
| hdll | extracted | mux2i_1 | pin capacitance | 0.3 | 0.0 | 0 of 36 | 7.6 % |
| hdll | extracted | o2bb2ai_1 | combinational unate | 6.8 | 32.7 | 9 of 14112 | 14.4 % |
| hdll | extracted | o2bb2ai_1 | pin capacitance | 0.8 | 0.0 | 0 of 48 | 8.7 % |
| hdll | extracted | xnor2_1 | combinational non-unate | 6.3 | 30.3 | 3 of 4704 | 9.2 % |
| hdll | extracted | xnor2_1 | pin capacitance | 0.5 | 0.0 | 0 of 24 | 10.3 % |

## Whole path: every twin on one path, OpenSTA on our file against ngspice

SDC: set_input_transition 0.1 [all_inputs], set_load 0.01 [all_outputs], no clock; STA / ngspice in ns (bound 10 %).

| lib | target | path | rise | fall |
|---|---|---|---|---|
| hd | tt_050C_1v56 | a21oi -> o2bb2ai -> mux2i -> xnor2 -> inv -> ebufn | 1.0692 / 1.0226 (+4.6%) | 1.0196 / 1.0067 (+1.3%) |
| hdll | tt_050C_1v56 | a21oi -> o2bb2ai -> mux2i -> xnor2 -> inv -> ebufn | 1.2517 / 1.2117 (+3.3%) | 1.1764 / 1.1623 (+1.2%) |

## sdfrtp_1: every timing group, hd and hdll

Sections: tt; measured by `make matrix` (`portcorner matrix --part flop` rewrites this section alone) at commit f45a1cd, the flop's decks under linear input ramps (not yet the driver waveform). Fits: 2 (library, section) runs, 60022 transients, 3.34 ngspice core-hours, 0.2 min wall (decks already run are reused).
Held out at 1.22 V -35 C, 1.56 V 50 C, 1.93 V 120 C on the reference grids (bound max(5 %, 2 ps); capacitance 5 %). Kit: the class's median relative error at the shipped corner where it is worst (bound 10.0 %); check entries whose kit value is under 20 ps are compared in ps and shown apart. Histograms: `matrix_flop_held_out.png`, `matrix_flop_kit.png`.

| lib | netlist | class | held-out worst % | worst ps | misses | kit median (corner) | near zero |
|---|---|---|---|---|---|---|---|
| hd | extracted | clk->Q | 3.7 | 56.2 | 0 of 588 | 8.4 % (tt_025C_1v80) | - |
| hd | extracted | clear | 3.4 | 34.6 | 0 of 294 | 3.8 % (tt_100C_1v80) | - |
| hd | extracted | setup | 39.8 | 122.2 | 3 of 162 | 5.8 % (tt_025C_1v80) | - |
| hd | extracted | hold | 256.5 | 43.3 | 12 of 162 | 12.2 % (tt_025C_1v80) (over) | - |
| hd | extracted | recovery | 10.9 | 49.4 | 2 of 27 | 16.7 % (tt_100C_1v80) (over) | - |
| hd | extracted | removal | 1.2 | 16.4 | 0 of 27 | 2.2 % (tt_025C_1v80) | - |
| hd | extracted | min_pulse_width | 10.1 | 156.7 | 2 of 27 | 1.5 % (tt_025C_1v80) | - |
| hd | extracted | pin capacitance | 2.3 | 0.0 | 0 of 30 | - | - |
| hdll | extracted | clk->Q | 3.9 | 71.9 | 0 of 2352 | 9.4 % (tt_025C_1v80) | - |
| hdll | extracted | clear | 8.1 | 57.9 | 83 of 4704 | 3.1 % (tt_025C_1v80) | - |
| hdll | extracted | setup | 8.2 | 230.7 | 23 of 162 | 11.7 % (tt_025C_1v80) (over) | - |
| hdll | extracted | hold | 67.8 | 39.6 | 10 of 162 | 6.1 % (tt_025C_1v80) | - |
| hdll | extracted | recovery | 9.2 | 13.4 | 2 of 27 | 13.8 % (tt_025C_1v80) (over) | - |
| hdll | extracted | removal | 0.9 | 15.1 | 0 of 27 | 1.8 % (tt_025C_1v80) | - |
| hdll | extracted | min_pulse_width | 5.3 | 140.2 | 1 of 27 | 1.2 % (tt_025C_1v80) | - |
| hdll | extracted | pin capacitance | 0.8 | 0.0 | 0 of 30 | - | - |

Check model minus direct ngspice at the same held-out (V, T), signed (a negative value is optimistic: the file allows less margin than the flop needs); both sides are the worst over every vector. Transients per check point: a table entry at a sample node under one vector, the relaxed runs included (`char/bracket.py`).

| lib | netlist | class | entries | signed mean ps | most optimistic ps | most pessimistic ps | optimistic entries | transients per check point |
|---|---|---|---|---|---|---|---|---|
| hd | extracted | setup | 162 | +16.9 | -7.8 | +122.2 | 85 | 7.78 (1296 points) |
| hd | extracted | hold | 162 | -2.6 | -43.3 | +33.3 | 85 | 7.74 (1296 points) |
| hd | extracted | recovery | 27 | +4.8 | -15.7 | +49.4 | 9 | 5.09 (432 points) |
| hd | extracted | removal | 27 | -1.2 | -16.4 | +10.2 | 13 | 4.98 (432 points) |
| hd | extracted | min_pulse_width | 27 | +16.5 | -1.5 | +156.7 | 8 | 4.68 (864 points) |
| hdll | extracted | setup | 162 | +38.6 | -5.6 | +230.7 | 87 | 7.75 (1296 points) |
| hdll | extracted | hold | 162 | -3.0 | -39.6 | +27.8 | 99 | 7.46 (1296 points) |
| hdll | extracted | recovery | 27 | -0.5 | -13.4 | +12.6 | 12 | 5.03 (432 points) |
| hdll | extracted | removal | 27 | -1.7 | -15.1 | +13.6 | 20 | 4.93 (432 points) |
| hdll | extracted | min_pulse_width | 27 | +16.6 | -18.8 | +140.2 | 6 | 4.99 (864 points) |

Q load of the checks: direct ngspice at tt_060C_1v52 (every table, every vector), the written load (the grid's smallest) against the grid's middle load (the load used before): the smallest minus the middle, per class.

| lib | class | entries | mean ps | min ps | max ps | entries larger at the smallest load |
|---|---|---|---|---|---|---|
| hd | min_pulse_width | 9 | -0.2 | -6.0 | +3.6 | 2 |
| hd | setup | 54 | +4.5 | +1.5 | +14.1 | 54 |
| hd | hold | 54 | +13.2 | -0.2 | +41.8 | 52 |
| hd | recovery | 9 | +13.4 | +7.5 | +26.8 | 9 |
| hd | removal | 9 | +0.9 | -0.4 | +2.4 | 8 |
| hdll | min_pulse_width | 9 | -3.4 | -35.0 | +6.7 | 2 |
| hdll | setup | 54 | +4.1 | +1.0 | +12.6 | 54 |
| hdll | hold | 54 | +14.8 | -0.2 | +32.6 | 53 |
| hdll | recovery | 9 | +12.7 | +10.1 | +19.7 | 9 |
| hdll | removal | 9 | +0.9 | -0.8 | +3.0 | 7 |

# Matrix: every arc of the six combinational and three-state twins, hd and hdll

Machine: 6 cores. Sections: tt. Written by `make matrix` (`portcorner matrix`); every figure measured in that run.

- Fits: 3 (library, section, netlist) runs, 93 arc models (one per side-input vector), 84960 transients, 3.06 ngspice core-hours; fitting took 0.1 min wall (decks already run are reused).
- Held out: every point of the reference grid at 1.22 V -35 C, 1.56 V 50 C, 1.93 V 120 C against direct ngspice, our written groups (largest over vectors where a group has no `when`) against the same built from direct runs. Bound max(5 %, 2 ps); capacitance 5 %.
- Kit: median relative error against the shipped tables at every shipped corner of the section, on its own grid (bound extracted 10.0 %, plain 25.0 %); the worst corner's median is shown.
- Histograms (extracted, hd beside hdll): `matrix_held_out.png`, `matrix_kit.png`.

## Per arc class

Kit: the class's median over every twin, at the shipped corner where it is worst.

| lib | netlist | class | held-out worst % | worst ps | misses | kit median (corner) |
|---|---|---|---|---|---|---|
| hd | extracted | combinational unate | 4.9 | 66.5 | 0 of 6468 | 5.0 % (tt_025C_1v80) |
| hd | extracted | combinational non-unate | 4.1 | 60.6 | 0 of 3528 | 2.4 % (tt_025C_1v80) |
| hd | extracted | three_state_enable | 2.1 | 54.4 | 0 of 588 | 9.9 % (tt_025C_1v80) |
| hd | extracted | three_state_disable | 26.7 | 20.6 | 21 of 294 | 11.6 % (tt_100C_1v80) (over) |
| hd | extracted | pin capacitance | 1.2 | 0.0 | 0 of 90 | 2.0 % (tt_025C_1v80) |
| hd | plain | combinational unate | 7.5 | 76.0 | 5 of 6468 | 9.0 % (tt_100C_1v80) |
| hd | plain | combinational non-unate | 6.3 | 69.5 | 2 of 3528 | 13.2 % (tt_100C_1v80) |
| hd | plain | three_state_enable | 8.8 | 59.0 | 1 of 588 | 8.7 % (tt_100C_1v80) |
| hd | plain | three_state_disable | 5.2 | 6.0 | 7 of 294 | 36.8 % (tt_025C_1v80) (over) |
| hd | plain | pin capacitance | 1.5 | 0.0 | 0 of 90 | 20.0 % (tt_025C_1v80) |
| hdll | extracted | combinational unate | 7.0 | 42.6 | 12 of 13524 | 4.8 % (tt_025C_1v80) |
| hdll | extracted | combinational non-unate | 5.1 | 30.3 | 1 of 3528 | 3.0 % (tt_025C_1v80) |
| hdll | extracted | three_state_enable | 2.5 | 27.9 | 0 of 588 | 14.0 % (tt_025C_1v80) (over) |
| hdll | extracted | three_state_disable | 64.2 | 41.8 | 56 of 294 | 7.8 % (tt_025C_1v80) |
| hdll | extracted | pin capacitance | 0.6 | 0.0 | 0 of 90 | 3.1 % (tt_025C_1v80) |

## Per cell, arc class and library

| lib | netlist | cell | class | held-out worst % | worst ps | misses | kit median (worst corner) |
|---|---|---|---|---|---|---|---|
| hd | extracted | a21oi_2 | combinational unate | 4.2 | 53.2 | 0 of 1764 | 3.8 % |
| hd | extracted | a21oi_2 | pin capacitance | 1.2 | 0.0 | 0 of 18 | 2.9 % |
| hd | extracted | ebufn_2 | combinational unate | 3.2 | 22.2 | 0 of 588 | 10.5 % |
| hd | extracted | ebufn_2 | three_state_enable | 2.1 | 54.4 | 0 of 588 | 9.9 % |
| hd | extracted | ebufn_2 | three_state_disable | 26.7 | 20.6 | 21 of 294 | 11.6 % |
| hd | extracted | ebufn_2 | pin capacitance | 0.7 | 0.0 | 0 of 12 | 2.0 % |
| hd | extracted | inv_8 | combinational unate | 4.9 | 63.0 | 0 of 588 | 6.1 % |
| hd | extracted | inv_8 | pin capacitance | 0.4 | 0.0 | 0 of 6 | 5.4 % |
| hd | extracted | mux2i_1 | combinational unate | 4.7 | 61.2 | 0 of 1176 | 6.5 % |
| hd | extracted | mux2i_1 | combinational non-unate | 2.5 | 49.1 | 0 of 1176 | 5.4 % |
| hd | extracted | mux2i_1 | pin capacitance | 0.5 | 0.0 | 0 of 18 | 2.4 % |
| hd | extracted | o2bb2ai_1 | combinational unate | 4.3 | 66.5 | 0 of 2352 | 4.0 % |
| hd | extracted | o2bb2ai_1 | pin capacitance | 0.9 | 0.0 | 0 of 24 | 1.7 % |
| hd | extracted | xnor2_1 | combinational non-unate | 4.1 | 60.6 | 0 of 2352 | 1.8 % |
| hd | extracted | xnor2_1 | pin capacitance | 0.4 | 0.0 | 0 of 12 | 1.7 % |
| hd | plain | a21oi_2 | combinational unate | 7.5 | 57.0 | 2 of 1764 | 9.0 % |
| hd | plain | a21oi_2 | pin capacitance | 1.2 | 0.0 | 0 of 18 | 18.3 % |
| hd | plain | ebufn_2 | combinational unate | 0.8 | 22.0 | 0 of 588 | 8.0 % |
| hd | plain | ebufn_2 | three_state_enable | 8.8 | 59.0 | 1 of 588 | 8.7 % |
| hd | plain | ebufn_2 | three_state_disable | 5.2 | 6.0 | 7 of 294 | 36.8 % |
| hd | plain | ebufn_2 | pin capacitance | 1.5 | 0.0 | 0 of 12 | 28.1 % |
| hd | plain | inv_8 | combinational unate | 5.2 | 63.0 | 1 of 588 | 12.6 % |
| hd | plain | inv_8 | pin capacitance | 1.4 | 0.0 | 0 of 6 | 9.6 % |
| hd | plain | mux2i_1 | combinational unate | 3.7 | 69.3 | 0 of 1176 | 7.1 % |
| hd | plain | mux2i_1 | combinational non-unate | 1.9 | 53.6 | 0 of 1176 | 11.2 % |
| hd | plain | mux2i_1 | pin capacitance | 1.2 | 0.0 | 0 of 18 | 20.4 % |
| hd | plain | o2bb2ai_1 | combinational unate | 6.3 | 76.0 | 2 of 2352 | 9.2 % |
| hd | plain | o2bb2ai_1 | pin capacitance | 1.1 | 0.0 | 0 of 24 | 19.5 % |
| hd | plain | xnor2_1 | combinational non-unate | 6.3 | 69.5 | 2 of 2352 | 14.0 % |
| hd | plain | xnor2_1 | pin capacitance | 1.2 | 0.0 | 0 of 12 | 16.5 % |
| hdll | extracted | a21oi_2 | combinational unate | 7.0 | 42.6 | 5 of 2940 | 3.3 % |
| hdll | extracted | a21oi_2 | pin capacitance | 0.5 | 0.0 | 0 of 18 | 3.1 % |
| hdll | extracted | ebufn_2 | combinational unate | 3.1 | 27.6 | 0 of 588 | 15.6 % |
| hdll | extracted | ebufn_2 | three_state_enable | 2.5 | 27.9 | 0 of 588 | 14.0 % |
| hdll | extracted | ebufn_2 | three_state_disable | 64.2 | 41.8 | 56 of 294 | 7.8 % |
| hdll | extracted | ebufn_2 | pin capacitance | 0.2 | 0.0 | 0 of 12 | 0.6 % |
| hdll | extracted | inv_8 | combinational unate | 6.3 | 25.7 | 1 of 588 | 7.5 % |
| hdll | extracted | inv_8 | pin capacitance | 0.6 | 0.0 | 0 of 6 | 7.7 % |
| hdll | extracted | mux2i_1 | combinational unate | 5.7 | 42.3 | 3 of 2352 | 4.6 % |
| hdll | extracted | mux2i_1 | combinational non-unate | 3.2 | 28.5 | 0 of 1176 | 5.5 % |
| hdll | extracted | mux2i_1 | pin capacitance | 0.2 | 0.0 | 0 of 18 | 3.2 % |
| hdll | extracted | o2bb2ai_1 | combinational unate | 5.3 | 32.7 | 3 of 7056 | 4.9 % |
| hdll | extracted | o2bb2ai_1 | pin capacitance | 0.5 | 0.0 | 0 of 24 | 2.4 % |
| hdll | extracted | xnor2_1 | combinational non-unate | 5.1 | 30.3 | 1 of 2352 | 2.2 % |
| hdll | extracted | xnor2_1 | pin capacitance | 0.5 | 0.0 | 0 of 12 | 4.9 % |

## Whole path: every twin on one path, OpenSTA on our file against ngspice

SDC: set_input_transition 0.1 [all_inputs], set_load 0.01 [all_outputs], no clock; STA / ngspice in ns (bound 10 %).

| lib | target | path | rise | fall |
|---|---|---|---|---|
| hd | tt_050C_1v56 | a21oi -> o2bb2ai -> mux2i -> xnor2 -> inv -> ebufn | 1.0692 / 1.0226 (+4.6%) | 1.0196 / 1.0067 (+1.3%) |
| hdll | tt_050C_1v56 | a21oi -> o2bb2ai -> mux2i -> xnor2 -> inv -> ebufn | 1.2517 / 1.2117 (+3.3%) | 1.1764 / 1.1623 (+1.2%) |

# Kit median of CI's sample arcs at the shipped tt corners, before and after the driver waveform

Measured by `python3 bench/kit_median.py --before <checkout of c14bfde>` at commit dc08aa0: each checkout fits CI's sample arcs (tests/test_twins.py's CI_CELLS: hd a21oi_2 B1, mux2i_1 S, ebufn_2 TE_B, inv_8; hdll xnor2_1 A, mux2i_1 S, ebufn_2 TE_B, inv_8; tt, Magic-extracted) and compares its tables with the shipped ones (median relative error per arc class; bound 10 % extracted (portcorner/spec.py)). Before: linear ramps, pin capacitance at the grid's middle transition. After: the library's driver waveform (char/stimulus.py), pin capacitance at the driver's own transition. The hd kit states `driver_model : "ramp"` (its tables were made under linear ramps), hdll `"snps_predriver"`. Its models are of the sample before reports/sample.md's (6 x 5 (V, T) nodes, the modified Akima cubic; flop checks through a full history in every run): not re-run on the 5 x 4 sample of commit 40f8399.

| lib | corner | class | before: linear ramp (c14bfde) | after: driver waveform (dc08aa0) | points |
|---|---|---|---|---|---|
| hd | tt_025C_1v80 | combinational unate | 2.6 % | 5.0 % | 392 |
| hd | tt_025C_1v80 | combinational non-unate | 5.4 % | 4.8 % | 392 |
| hd | tt_025C_1v80 | three_state_enable | 9.9 % | 9.8 % | 196 |
| hd | tt_025C_1v80 | three_state_disable | 8.5 % | 5.7 % | 98 |
| hd | tt_025C_1v80 | pin capacitance | 3.4 % | 2.3 % | 8 |
| hd | tt_100C_1v80 | combinational unate | 3.1 % | 4.9 % | 392 |
| hd | tt_100C_1v80 | combinational non-unate | 4.9 % | 4.4 % | 392 |
| hd | tt_100C_1v80 | three_state_enable | 8.6 % | 8.1 % | 196 |
| hd | tt_100C_1v80 | three_state_disable | 11.6 % | 7.7 % | 98 |
| hd | tt_100C_1v80 | pin capacitance | 3.1 % | 2.8 % | 8 |
| hdll | tt_025C_1v80 | combinational non-unate | 3.4 % | 3.9 % | 784 |
| hdll | tt_025C_1v80 | three_state_enable | 14.0 % | 13.8 % | 196 |
| hdll | tt_025C_1v80 | three_state_disable | 7.8 % | 6.0 % | 98 |
| hdll | tt_025C_1v80 | combinational unate | 7.5 % | 4.5 % | 196 |
| hdll | tt_025C_1v80 | pin capacitance | 4.5 % | 4.9 % | 8 |

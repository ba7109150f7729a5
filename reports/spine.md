# Spine report: hd inv_8, nand2_1, buf_1 at tt_025C_1v50

Machine: 8 cores (`nproc`). Netlist: Magic-extracted (C only) unless said. Sample: grid positions (0, 2, 3, 4, 6) x (0, 2, 3, 4, 6) at 1.3, 1.5, 1.7, 1.95 V.

## Sample size

- Transients sampled: 416 (of which 16 for input capacitance), in 4 model loads (one ngspice process per arc).
- A full 7x7 characterisation at the target alone: 196 transients (one per grid point and arc; each gives both output edges). The sample serves any target from 1.3 to 1.95 V.

## Held out vs direct ngspice (bound max(5 %, 2 ps))

Worst relative error counts only points whose error exceeds 2 ps.

| arc | quantity | supply | points | worst % | worst ps | misses |
|---|---|---|---|---|---|---|
| inv_8:A->Y | cell_rise | 1.50 V interior | 24 | 0.9 | 3.9 | 0 |
| inv_8:A->Y | cell_fall | 1.50 V interior | 24 | 0.0 | 1.7 | 0 |
| inv_8:A->Y | rise_transition | 1.50 V interior | 24 | 0.9 | 6.0 | 0 |
| inv_8:A->Y | fall_transition | 1.50 V interior | 24 | 1.1 | 4.2 | 0 |
| nand2_1:A->Y | cell_rise | 1.50 V interior | 24 | 0.2 | 2.9 | 0 |
| nand2_1:A->Y | cell_fall | 1.50 V interior | 24 | 0.6 | 5.2 | 0 |
| nand2_1:A->Y | rise_transition | 1.50 V interior | 24 | 0.9 | 8.8 | 0 |
| nand2_1:A->Y | fall_transition | 1.50 V interior | 24 | 1.6 | 8.1 | 0 |
| nand2_1:B->Y | cell_rise | 1.50 V interior | 24 | 4.1 | 3.5 | 0 |
| nand2_1:B->Y | cell_fall | 1.50 V interior | 24 | 2.3 | 22.0 | 0 |
| nand2_1:B->Y | rise_transition | 1.50 V interior | 24 | 3.2 | 11.5 | 0 |
| nand2_1:B->Y | fall_transition | 1.50 V interior | 24 | 4.2 | 29.5 | 0 |
| buf_1:A->X | cell_rise | 1.50 V interior | 24 | 1.8 | 36.6 | 0 |
| buf_1:A->X | cell_fall | 1.50 V interior | 24 | 2.1 | 8.8 | 0 |
| buf_1:A->X | rise_transition | 1.50 V interior | 24 | 0.0 | 1.8 | 0 |
| buf_1:A->X | fall_transition | 1.50 V interior | 24 | 1.3 | 5.0 | 0 |
| inv_8:A->Y | cell_rise | 1.80 V unsampled | 49 | 0.4 | 4.0 | 0 |
| inv_8:A->Y | cell_fall | 1.80 V unsampled | 49 | 0.6 | 3.0 | 0 |
| inv_8:A->Y | rise_transition | 1.80 V unsampled | 49 | 2.2 | 12.9 | 0 |
| inv_8:A->Y | fall_transition | 1.80 V unsampled | 49 | 0.8 | 3.4 | 0 |
| nand2_1:A->Y | cell_rise | 1.80 V unsampled | 49 | 1.1 | 3.2 | 0 |
| nand2_1:A->Y | cell_fall | 1.80 V unsampled | 49 | 0.8 | 6.7 | 0 |
| nand2_1:A->Y | rise_transition | 1.80 V unsampled | 49 | 1.5 | 5.0 | 0 |
| nand2_1:A->Y | fall_transition | 1.80 V unsampled | 49 | 1.6 | 5.5 | 0 |
| nand2_1:B->Y | cell_rise | 1.80 V unsampled | 49 | 4.8 | 3.0 | 0 |
| nand2_1:B->Y | cell_fall | 1.80 V unsampled | 49 | 3.6 | 27.4 | 0 |
| nand2_1:B->Y | rise_transition | 1.80 V unsampled | 49 | 3.6 | 5.4 | 0 |
| nand2_1:B->Y | fall_transition | 1.80 V unsampled | 49 | 4.6 | 11.5 | 0 |
| buf_1:A->X | cell_rise | 1.80 V unsampled | 49 | 1.3 | 17.6 | 0 |
| buf_1:A->X | cell_fall | 1.80 V unsampled | 49 | 0.8 | 8.3 | 0 |
| buf_1:A->X | rise_transition | 1.80 V unsampled | 49 | 0.0 | 1.2 | 0 |
| buf_1:A->X | fall_transition | 1.80 V unsampled | 49 | 0.0 | 1.3 | 0 |

## Against the kit (tt_025C_1v80 regenerated with 1.80 V left out of the sample)

| netlist | points | median | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|---|
| extracted | 784 | 7.8 % | 13.3 % | 5.6 % | 15.5 % | 5.7 % |
| plain | 784 | 10.3 % | 11.7 % | 8.4 % | 12.8 % | 7.8 % |

## Whole path (spine_chain mapped by Yosys, 0.1 ns input transition, 0.01 pF load)

| start edge | OpenSTA ns | ngspice ns | error |
|---|---|---|---|
| rise | 0.9376 | 0.9149 | +2.5 % |
| fall | 1.0882 | 1.0746 | +1.3 % |

## Wall time

- Demo (`make demo` on a clean clone, empty work folder, 8 cores): 215 s (3.6 min).
- `.ci/run` on a clean clone, 8 cores: 580 s (9.7 min).
- `.ci/run` on a clean clone held to 2 cores (`taskset -c 0,1`, CI's smallest machine; the pool sizes itself from the affinity): 819 s (13.7 min).

Stimulus and commit: measured at commit 78fa557, combinational and three-state tables and pin capacitances under the library's driver waveform (char/stimulus.py), sdfrtp_1's under linear ramps. Its models are of the sample before reports/sample.md's (6 x 5 (V, T) nodes, the modified Akima cubic; flop checks through a full history in every run): not re-run on the 5 x 4 sample of commit 40f8399.

# The ring bench: our scaled Liberty against transistor-level rings (Homogeneous Ring Oscillator with Staggered Layout for Delay Variability Characterization, sections 2.1-2.3)

Measured by `portcorner ring` (`make ring`): 920 ngspice transients, 2.42 ngspice core-hours (each deck's own run): libraries sky130_fd_sc_hd, sky130_fd_sc_hdll; N = 3, 5, 7, 13 at 1.26 V 10 C, 1.42 V 10 C, 1.58 V 10 C, 1.88 V 10 C, 1.26 V 105 C, 1.42 V 105 C, 1.58 V 105 C, 1.88 V 105 C, 1.2 V -40 C, 1.95 V -40 C, 1.2 V 125 C, 1.95 V 125 C; the planted fault at N = 3, 5, 7, 13, 1.26 V 10 C, 1.42 V 10 C, 1.58 V 10 C, 1.88 V 10 C, 1.26 V 105 C, 1.42 V 105 C, 1.58 V 105 C, 1.88 V 105 C; sensitivities (7 stages) in sky130_fd_sc_hd, sky130_fd_sc_hdll at 1.26 V 10 C, 1.88 V 10 C.

## How

- Rings of the twin `inv_8`, netlists extracted by Magic as for characterisation, model section tt. Every stage drives the next stage and one more `inv_8` (fanout 2); the observed stage's second load is the observing buffer, the same cell.
- Homogeneous ring (figure 4): the stages' rail is a virtual rail behind a `sky130_fd_pr__pfet_01v8` header, 80 fingers of 5/0.15 um; the enable switches the header, no NAND in the ring. The simulator has no mismatch to start the ring from its symmetric DC point, so a 2 mA, 50 ps current pulse pulls `n1` down at 0.4 ns, once the rail is up.
- Period: the observed node's rising crossings of VDD/2 after the kick; 3 crossings settle, 4 periods are timed (counts); a timed window where the node swings less than 90% of the rail is an error.
- Supplies 1.26, 1.42, 1.58, 1.88 V and temperatures 10, 105 C, and the box's corners 1.2 V -40 C, 1.95 V -40 C, 1.2 V 125 C, 1.95 V 125 C: no sample node of `fit` (a test holds this). Liberty for each is written by `scale` from the saved models.
- Stimulus of every table (`char/stimulus.py`): the edges of a uniform fanout-4 chain of the library's `inv_1`, calibrated at each (V, T) node of the sample and interpolated between, stretched to each index slew and played at the pin; the pin capacitance is the slew-window charge at the transition the driver itself gives at that (V, T), at the grid's middle load (the conventions below).
- OpenSTA: the ring broken open into a chain of 11 stages with the same loads, input slew 0.1 ns, the slews propagated until two stages of one edge agree to 0.01 ps; one stage's rise plus fall is the sum of the last two fully loaded stages' delays.
- Bounds: R^2 >= 0.999; OpenSTA within 10% of the slope; virtual rail mean >= 99% of VDD; spread <= 2% homogeneous, >= 30% NAND-gated.

## Period against N, and OpenSTA

| lib | V | C | period N=3/5/7/13 (ns) | slope (ps) | intercept (ps) | R^2 | STA rise+fall (ps) | error | NLDM view (ps) | its error | rail mean (min) V | result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| hd | 1.26 | 10 | 0.9106/1.5730/2.2028/4.0909 | 317.1 | -25.3 | 0.999910 | 305.2 | -3.8 % | 307.1 | -3.1 % | 1.2563 (1.2545) | pass |
| hd | 1.42 | 10 | 0.5791/1.0006/1.4013/2.6025 | 201.7 | -16.3 | 0.999909 | 198.7 | -1.5 % | 200.0 | -0.9 % | 1.4150 (1.4129) | pass |
| hd | 1.58 | 10 | 0.4277/0.7397/1.0361/1.9243 | 149.2 | -12.5 | 0.999904 | 149.3 | +0.1 % | 151.1 | +1.3 % | 1.5738 (1.5711) | pass |
| hd | 1.88 | 10 | 0.2988/0.5185/0.7265/1.3492 | 104.7 | -9.7 | 0.999887 | 106.6 | +1.9 % | 108.0 | +3.2 % | 1.8714 (1.8678) | pass |
| hd | 1.26 | 105 | 0.6987/1.2011/1.6821/3.1239 | 241.9 | -16.9 | 0.999933 | 235.7 | -2.6 % | 236.3 | -2.3 % | 1.2556 (1.2540) | pass |
| hd | 1.42 | 105 | 0.5090/0.8768/1.2281/2.2808 | 176.7 | -13.3 | 0.999924 | 174.9 | -1.0 % | 177.2 | +0.3 % | 1.4144 (1.4124) | pass |
| hd | 1.58 | 105 | 0.4033/0.6963/0.9755/1.8116 | 140.4 | -11.3 | 0.999913 | 141.4 | +0.7 % | 143.6 | +2.3 % | 1.5732 (1.5709) | pass |
| hd | 1.88 | 105 | 0.2995/0.5193/0.7277/1.3515 | 104.9 | -9.5 | 0.999893 | 107.5 | +2.5 % | 109.2 | +4.2 % | 1.8708 (1.8679) | pass |
| hd | 1.2 | -40 | 1.6553/2.8931/4.0509/7.5233 | 584.5 | -60.8 | 0.999843 | 566.5 | -3.1 % | 568.5 | -2.7 % | 1.1974 (1.1953) | pass |
| hd | 1.95 | -40 | 0.2814/0.4898/0.6863/1.2746 | 99.0 | -9.8 | 0.999872 | 101.0 | +2.1 % | 102.2 | +3.3 % | 1.9412 (1.9371) | pass |
| hd | 1.2 | 125 | 0.7759/1.3320/1.8655/3.4645 | 268.2 | -17.9 | 0.999938 | 259.3 | -3.3 % | 260.0 | -3.1 % | 1.1959 (1.1945) | pass |
| hd | 1.95 | 125 | 0.2855/0.4955/0.6945/1.2898 | 100.1 | -9.4 | 0.999887 | 103.1 | +3.0 % | 104.8 | +4.7 % | 1.9401 (1.9371) | pass |
| hdll | 1.26 | 10 | 1.1509/1.9921/2.7895/5.1808 | 401.7 | -33.8 | 0.999900 | 398.0 | -0.9 % | 399.2 | -0.6 % | 1.2569 (1.2550) | pass |
| hdll | 1.42 | 10 | 0.7002/1.2119/1.6973/3.1523 | 244.4 | -20.7 | 0.999900 | 240.5 | -1.6 % | 244.2 | -0.1 % | 1.4156 (1.4135) | pass |
| hdll | 1.58 | 10 | 0.5021/0.8698/1.2184/2.2628 | 175.5 | -15.3 | 0.999896 | 177.6 | +1.2 % | 179.3 | +2.1 % | 1.5743 (1.5718) | pass |
| hdll | 1.88 | 10 | 0.3379/0.5870/0.8225/1.5275 | 118.6 | -11.2 | 0.999882 | 121.8 | +2.7 % | 123.8 | +4.4 % | 1.8718 (1.8684) | pass |
| hdll | 1.26 | 105 | 0.8974/1.5468/2.1663/4.0234 | 311.7 | -23.6 | 0.999921 | 305.0 | -2.1 % | 309.4 | -0.8 % | 1.2564 (1.2548) | pass |
| hdll | 1.42 | 105 | 0.6339/1.0950/1.5337/2.8484 | 220.8 | -17.9 | 0.999911 | 219.9 | -0.4 % | 223.0 | +1.0 % | 1.4152 (1.4133) | pass |
| hdll | 1.58 | 105 | 0.4917/0.8511/1.1924/2.2145 | 171.7 | -14.8 | 0.999900 | 175.7 | +2.3 % | 177.7 | +3.5 % | 1.5741 (1.5718) | pass |
| hdll | 1.88 | 105 | 0.3551/0.6174/0.8653/1.6070 | 124.8 | -12.1 | 0.999878 | 130.1 | +4.3 % | 132.3 | +6.1 % | 1.8717 (1.8688) | pass |
| hdll | 1.2 | -40 | 2.0635/3.6049/5.0474/9.3739 | 728.2 | -75.0 | 0.999846 | 706.7 | -3.0 % | 717.0 | -1.5 % | 1.1978 (1.1955) | pass |
| hdll | 1.95 | -40 | 0.3012/0.5234/0.7334/1.3621 | 105.7 | -10.1 | 0.999879 | 107.8 | +1.9 % | 109.5 | +3.5 % | 1.9411 (1.9372) | pass |
| hdll | 1.2 | 125 | 1.0101/1.7387/2.4350/4.5222 | 350.3 | -25.4 | 0.999927 | 340.5 | -2.8 % | 345.0 | -1.5 % | 1.1967 (1.1953) | pass |
| hdll | 1.95 | 125 | 0.3385/0.5893/0.8261/1.5342 | 119.2 | -12.0 | 0.999870 | 124.5 | +4.5 % | 126.9 | +6.5 % | 1.9411 (1.9381) | pass |

OpenSTA is within 10% of the ring at 24 of 24 points, within 5 % at 24; the worst is hdll 1.95 V 125 C, +4.5 %. OpenSTA's chain is within 1.8 % of the NLDM view (our model and the table interpolation); the NLDM view misses the ring by -3.1 % to +6.5 %: what is left is the lumped-capacitor view's own (one pin capacitance per edge for a load whose Miller charge depends on how fast its own output moves).

The NLDM view (`bench/stage_repeat.py`, `decks/stage_repeat.sp`) is one stage in ngspice with the driver's edges at its input (as every table is measured) and, at its output, a capacitor of the two pin capacitances our Liberty states, each edge's output slew fed back as the other edge's input edge (10 rounds): a perfect table lookup. OpenSTA against it is our model's error; it against the ring is the lumped-capacitor view's own.

Where the difference is: the observed stage of the longest ring against the chain (ps; slews measured between the header's slew thresholds, OpenSTA's library slews times `slew_derate_from_library`).

| lib | V | C | ring rise / fall | STA rise / fall | NLDM view rise / fall | ring rise / fall slew | STA rise / fall slew |
|---|---|---|---|---|---|---|---|
| hd | 1.26 | 10 | 177.7 / 137.0 | 178.9 / 126.2 | 177.7 / 129.4 | 178.7 / 69.4 | 158.9 / 61.5 |
| hd | 1.42 | 10 | 115.0 / 85.2 | 117.4 / 81.3 | 117.1 / 82.9 | 115.6 / 49.3 | 104.3 / 44.7 |
| hd | 1.58 | 10 | 86.1 / 62.0 | 89.1 / 60.2 | 89.2 / 61.9 | 87.4 / 40.0 | 80.7 / 36.8 |
| hd | 1.88 | 10 | 61.8 / 42.0 | 64.4 / 42.2 | 64.6 / 43.4 | 64.8 / 32.5 | 61.1 / 30.3 |
| hd | 1.26 | 105 | 130.7 / 109.6 | 131.3 / 104.3 | 131.0 / 105.3 | 125.3 / 65.4 | 113.3 / 58.4 |
| hd | 1.42 | 105 | 96.7 / 78.7 | 98.9 / 76.0 | 99.3 / 77.9 | 97.2 / 51.9 | 88.0 / 47.2 |
| hd | 1.58 | 105 | 77.7 / 61.7 | 80.5 / 60.8 | 81.1 / 62.6 | 80.3 / 44.4 | 74.0 / 40.9 |
| hd | 1.88 | 105 | 59.1 / 44.8 | 61.9 / 45.6 | 62.4 / 46.9 | 63.9 / 37.4 | 59.9 / 34.8 |
| hd | 1.2 | -40 | 324.0 / 254.7 | 333.4 / 233.0 | 329.8 / 238.7 | 360.2 / 110.9 | 321.1 / 97.9 |
| hd | 1.95 | -40 | 60.1 / 37.9 | 62.9 / 38.1 | 62.9 / 39.3 | 63.3 / 29.3 | 60.1 / 27.5 |
| hd | 1.2 | 125 | 142.4 / 124.1 | 141.2 / 118.0 | 141.6 / 118.4 | 132.6 / 73.3 | 121.1 / 65.1 |
| hd | 1.95 | 125 | 56.1 / 43.1 | 58.9 / 44.2 | 59.5 / 45.4 | 61.8 / 37.5 | 58.2 / 34.9 |
| hdll | 1.26 | 10 | 235.8 / 162.7 | 244.1 / 153.9 | 241.8 / 157.4 | 230.1 / 79.1 | 215.0 / 72.2 |
| hdll | 1.42 | 10 | 145.4 / 97.1 | 148.8 / 91.7 | 149.0 / 95.2 | 140.7 / 54.5 | 130.0 / 49.6 |
| hdll | 1.58 | 10 | 105.2 / 68.8 | 109.9 / 67.7 | 110.0 / 69.3 | 102.5 / 43.6 | 97.0 / 40.4 |
| hdll | 1.88 | 10 | 72.2 / 45.3 | 76.4 / 45.4 | 76.5 / 47.2 | 72.3 / 34.7 | 70.6 / 32.9 |
| hdll | 1.26 | 105 | 178.8 / 130.7 | 181.7 / 123.3 | 181.9 / 127.5 | 169.5 / 74.5 | 155.9 / 67.3 |
| hdll | 1.42 | 105 | 127.8 / 91.3 | 131.6 / 88.2 | 132.0 / 91.0 | 124.7 / 58.2 | 115.6 / 53.1 |
| hdll | 1.58 | 105 | 100.2 / 70.2 | 105.2 / 70.4 | 105.8 / 71.9 | 100.1 / 49.4 | 95.2 / 45.9 |
| hdll | 1.88 | 105 | 73.8 / 49.8 | 79.4 / 50.8 | 79.6 / 52.8 | 77.1 / 41.1 | 75.4 / 38.9 |
| hdll | 1.2 | -40 | 422.5 / 298.7 | 432.9 / 273.8 | 433.0 / 284.0 | 446.5 / 125.1 | 408.3 / 109.0 |
| hdll | 1.95 | -40 | 65.2 / 39.5 | 68.5 / 39.2 | 68.4 / 41.0 | 64.8 / 30.2 | 62.8 / 28.6 |
| hdll | 1.2 | 125 | 198.2 / 149.7 | 200.0 / 140.5 | 200.3 / 144.7 | 185.2 / 84.0 | 170.3 / 75.4 |
| hdll | 1.95 | 125 | 70.2 / 47.8 | 75.5 / 49.0 | 75.9 / 51.0 | 74.9 / 41.3 | 73.3 / 39.1 |

## Pin-charge conventions

Each convention measured under the driver's edges into the grid's middle load (`bench/conventions.py`), put in turn into a copy of our Liberty and timed by OpenSTA as the chain above: its error against the ring's slope, then the pin's rise / fall capacitance (fF). The written one is marked; the last column is the committed report of commit c14bfde (linear ramps, slew window at the grid's middle transition), where it measured that point.

| lib | V | C | window, grid middle | window, driver's own (written) | to input threshold | until settled | linear ramp (before) |
|---|---|---|---|---|---|---|---|
| hd | 1.26 | 10 | -8.0 % (14.78 / 13.39) | -3.8 % (16.03 / 13.49) | -8.2 % (14.62 / 13.65) | +4.6 % (17.32 / 17.32) | -19.6 % |
| hd | 1.42 | 10 | -3.7 % (16.53 / 14.33) | -1.5 % (17.17 / 14.41) | -7.6 % (15.38 / 14.01) | +5.3 % (17.96 / 17.96) | -14.9 % |
| hd | 1.58 | 10 | +0.0 % (18.29 / 15.27) | +0.1 % (18.30 / 15.27) | -7.5 % (16.04 / 14.34) | +4.8 % (18.47 / 18.47) | -10.4 % |
| hd | 1.88 | 10 | +4.1 % (20.45 / 16.96) | +1.9 % (19.70 / 16.67) | -6.6 % (17.19 / 14.92) | +4.2 % (19.23 / 19.23) | -3.5 % |
| hd | 1.26 | 105 | -5.1 % (16.50 / 14.89) | -2.6 % (17.26 / 15.12) | -8.3 % (15.67 / 14.25) | +4.8 % (18.30 / 18.30) | -17.7 % |
| hd | 1.42 | 105 | -2.3 % (18.00 / 15.85) | -1.0 % (18.41 / 15.98) | -8.6 % (16.19 / 14.70) | +4.1 % (18.81 / 18.81) | -13.7 % |
| hd | 1.58 | 105 | +0.8 % (19.45 / 16.77) | +0.7 % (19.39 / 16.74) | -8.3 % (16.68 / 15.08) | +4.0 % (19.24 / 19.24) | -9.6 % |
| hd | 1.88 | 105 | +4.5 % (21.24 / 18.31) | +2.5 % (20.57 / 17.94) | -7.3 % (17.56 / 15.70) | +3.8 % (19.86 / 19.86) | -3.2 % |
| hd | 1.2 | -40 | -11.4 % (13.18 / 12.37) | -3.1 % (15.42 / 12.42) | -9.6 % (13.47 / 13.44) | +4.0 % (16.53 / 16.53) | not measured |
| hd | 1.95 | -40 | +4.4 % (20.33 / 16.60) | +2.1 % (19.58 / 16.30) | -5.9 % (17.20 / 14.72) | +4.4 % (19.07 / 19.07) | not measured |
| hd | 1.2 | 125 | -5.9 % (16.26 / 14.85) | -3.3 % (17.03 / 15.13) | -8.6 % (15.62 / 14.26) | +4.3 % (18.30 / 18.30) | not measured |
| hd | 1.95 | 125 | +5.2 % (21.67 / 18.88) | +3.0 % (20.98 / 18.41) | -7.4 % (17.83 / 16.00) | +3.7 % (20.11 / 20.11) | not measured |
| hdll | 1.26 | 10 | -8.8 % (15.71 / 14.26) | -0.9 % (18.07 / 14.39) | -7.3 % (16.07 / 14.64) | +5.2 % (18.73 / 18.73) | -18.4 % |
| hdll | 1.42 | 10 | -6.1 % (17.46 / 15.18) | -1.6 % (18.98 / 15.35) | -7.7 % (16.96 / 14.98) | +4.3 % (19.44 / 19.44) | -15.6 % |
| hdll | 1.58 | 10 | -2.1 % (19.19 / 16.09) | +1.2 % (20.40 / 16.27) | -7.0 % (17.74 / 15.30) | +4.8 % (20.02 / 20.02) | -11.7 % |
| hdll | 1.88 | 10 | +1.7 % (21.88 / 17.71) | +2.7 % (22.28 / 17.80) | -7.4 % (19.14 / 15.86) | +3.5 % (20.87 / 20.87) | -5.9 % |
| hdll | 1.26 | 105 | -7.5 % (17.40 / 15.56) | -2.1 % (19.21 / 15.91) | -8.6 % (17.18 / 15.13) | +3.8 % (19.70 / 19.70) | -17.7 % |
| hdll | 1.42 | 105 | -4.3 % (18.94 / 16.46) | -0.4 % (20.32 / 16.84) | -8.1 % (17.85 / 15.56) | +4.0 % (20.29 / 20.29) | -14.4 % |
| hdll | 1.58 | 105 | -1.2 % (20.42 / 17.33) | +2.3 % (21.70 / 17.69) | -7.8 % (18.47 / 15.95) | +4.3 % (20.78 / 20.78) | -11.1 % |
| hdll | 1.88 | 105 | +2.1 % (22.69 / 18.80) | +4.3 % (23.51 / 19.07) | -8.0 % (19.60 / 16.58) | +3.2 % (21.49 / 21.49) | -5.9 % |
| hdll | 1.2 | -40 | -13.1 % (14.17 / 13.30) | -3.0 % (16.87 / 13.36) | -9.7 % (14.88 / 14.45) | +4.0 % (17.90 / 17.90) | not measured |
| hdll | 1.95 | -40 | +2.1 % (21.86 / 17.49) | +1.9 % (21.78 / 17.47) | -6.8 % (19.14 / 15.69) | +3.8 % (20.73 / 20.73) | not measured |
| hdll | 1.2 | 125 | -8.3 % (17.15 / 15.48) | -2.8 % (18.96 / 15.88) | -8.9 % (17.09 / 15.11) | +3.8 % (19.66 / 19.66) | not measured |
| hdll | 1.95 | 125 | +2.5 % (23.18 / 19.31) | +4.5 % (23.91 / 19.59) | -8.0 % (19.95 / 16.87) | +3.0 % (21.76 / 21.76) | not measured |

Worst over the points: window, grid middle 13.1 %; window, driver's own (written) 4.5 %; to input threshold 9.7 %; until settled 5.3 %.

CI's sample arcs against the kit's shipped tables at the tt corners, before and after the driver waveform: `reports/kit_median.md` (`bench/kit_median.py`, which fits both checkouts; `make ring` does not).


## The planted fault: every nMOS of `inv_8` 2x as long

Clean Liberty in OpenSTA against the faulty rings; the check must fail by value.

| lib | V | C | slope (ps) | STA rise+fall (ps) | error | check |
|---|---|---|---|---|---|---|
| hd | 1.26 | 10 | 413.3 | 305.2 | -26.2 % | fails (caught) |
| hd | 1.42 | 10 | 271.9 | 198.7 | -26.9 % | fails (caught) |
| hd | 1.58 | 10 | 205.0 | 149.3 | -27.2 % | fails (caught) |
| hd | 1.88 | 10 | 146.3 | 106.6 | -27.1 % | fails (caught) |
| hd | 1.26 | 105 | 335.1 | 235.7 | -29.7 % | fails (caught) |
| hd | 1.42 | 105 | 251.0 | 174.9 | -30.3 % | fails (caught) |
| hd | 1.58 | 105 | 202.4 | 141.4 | -30.2 % | fails (caught) |
| hd | 1.88 | 105 | 153.0 | 107.5 | -29.7 % | fails (caught) |
| hdll | 1.26 | 10 | 511.1 | 398.0 | -22.1 % | fails (caught) |
| hdll | 1.42 | 10 | 322.2 | 240.5 | -25.4 % | fails (caught) |
| hdll | 1.58 | 10 | 236.5 | 177.6 | -24.9 % | fails (caught) |
| hdll | 1.88 | 10 | 163.2 | 121.8 | -25.4 % | fails (caught) |
| hdll | 1.26 | 105 | 419.0 | 305.0 | -27.2 % | fails (caught) |
| hdll | 1.42 | 105 | 305.1 | 219.9 | -27.9 % | fails (caught) |
| hdll | 1.58 | 105 | 241.4 | 175.7 | -27.2 % | fails (caught) |
| hdll | 1.88 | 105 | 178.3 | 130.1 | -27.0 % | fails (caught) |

## Threshold sensitivities (eq. 1)

Each transistor's threshold moved by +/-10 mV by a DC source in series with its gates (a transistor: one instance's devices of one polarity on one gate pin; inv_8's fingers are one nMOS and one pMOS), one transient each, central differences. dT/dVth of the period in ps/mV per stage (the transistor the ring drives); spread = (max - min) / mean over the stages.

**hd homogeneous, 7 stages, 1.26 V 10 C** (period 2.2028 ns)

| | 1 | 2 | 3 | 4 | 5 | 6 | 7 | spread | result |
|---|---|---|---|---|---|---|---|---|---|
| nMOS | 0.3714 | 0.3728 | 0.3730 | 0.3714 | 0.3725 | 0.3731 | 0.3720 | 0.4 % | pass |
| pMOS | 0.9979 | 0.9975 | 0.9980 | 0.9986 | 0.9972 | 0.9984 | 0.9975 | 0.1 % | pass |

Every transistor of a polarity moved at once: nMOS 2.6044 ps/mV (the per-transistor values sum to 2.6062); pMOS 6.9854 ps/mV (the per-transistor values sum to 6.9851).

**hd homogeneous, 7 stages, 1.88 V 10 C** (period 0.7265 ns)

| | 1 | 2 | 3 | 4 | 5 | 6 | 7 | spread | result |
|---|---|---|---|---|---|---|---|---|---|
| nMOS | 0.0684 | 0.0680 | 0.0683 | 0.0681 | 0.0681 | 0.0683 | 0.0681 | 0.6 % | pass |
| pMOS | 0.0866 | 0.0864 | 0.0865 | 0.0864 | 0.0866 | 0.0865 | 0.0865 | 0.2 % | pass |

Every transistor of a polarity moved at once: nMOS 0.4764 ps/mV (the per-transistor values sum to 0.4773); pMOS 0.6051 ps/mV (the per-transistor values sum to 0.6056).

**hd nand_gated, 7 stages, 1.26 V 10 C** (period 3.8916 ns)

| | 1 | 2 | 3 | 4 | 5 | 6 | 7 | spread | result |
|---|---|---|---|---|---|---|---|---|---|
| nMOS | 1.4352 | 1.6608 | 0.4526 | 0.4034 | 0.3797 | 0.4032 | 0.3479 | 180.8 % | pass |
| pMOS | 5.2678 | 1.5383 | 1.1629 | 1.0154 | 1.0798 | 0.9893 | 0.7388 | 268.8 % | pass |

Enable-driven transistors of stage 1: B nMOS 0.6907, B pMOS -0.0001 ps/mV. 
Every transistor of a polarity moved at once: nMOS 5.7716 ps/mV (the per-transistor values sum to 5.7736); pMOS 11.7878 ps/mV (the per-transistor values sum to 11.7922).

**hd nand_gated, 7 stages, 1.88 V 10 C** (period 1.2354 ns)

| | 1 | 2 | 3 | 4 | 5 | 6 | 7 | spread | result |
|---|---|---|---|---|---|---|---|---|---|
| nMOS | 0.2093 | 0.3931 | 0.1053 | 0.0832 | 0.0776 | 0.0825 | 0.0710 | 220.6 % | pass |
| pMOS | 0.3600 | 0.2584 | 0.1309 | 0.0988 | 0.1041 | 0.0945 | 0.0731 | 179.3 % | pass |

Enable-driven transistors of stage 1: B nMOS 0.0597, B pMOS 0.0001 ps/mV. 
Every transistor of a polarity moved at once: nMOS 1.0807 ps/mV (the per-transistor values sum to 1.0816); pMOS 1.1199 ps/mV (the per-transistor values sum to 1.1201).

**hdll homogeneous, 7 stages, 1.26 V 10 C** (period 2.7895 ns)

| | 1 | 2 | 3 | 4 | 5 | 6 | 7 | spread | result |
|---|---|---|---|---|---|---|---|---|---|
| nMOS | 0.4350 | 0.4360 | 0.4359 | 0.4348 | 0.4360 | 0.4353 | 0.4347 | 0.3 % | pass |
| pMOS | 1.4677 | 1.4697 | 1.4688 | 1.4676 | 1.4679 | 1.4686 | 1.4683 | 0.1 % | pass |

Every transistor of a polarity moved at once: nMOS 3.0447 ps/mV (the per-transistor values sum to 3.0478); pMOS 10.2780 ps/mV (the per-transistor values sum to 10.2787).

**hdll homogeneous, 7 stages, 1.88 V 10 C** (period 0.8225 ns)

| | 1 | 2 | 3 | 4 | 5 | 6 | 7 | spread | result |
|---|---|---|---|---|---|---|---|---|---|
| nMOS | 0.0757 | 0.0762 | 0.0759 | 0.0760 | 0.0757 | 0.0763 | 0.0758 | 0.8 % | pass |
| pMOS | 0.1113 | 0.1122 | 0.1116 | 0.1118 | 0.1116 | 0.1115 | 0.1118 | 0.8 % | pass |

Every transistor of a polarity moved at once: nMOS 0.5297 ps/mV (the per-transistor values sum to 0.5315); pMOS 0.7818 ps/mV (the per-transistor values sum to 0.7818).

**hdll nand_gated, 7 stages, 1.26 V 10 C** (period 4.9090 ns)

| | 1 | 2 | 3 | 4 | 5 | 6 | 7 | spread | result |
|---|---|---|---|---|---|---|---|---|---|
| nMOS | 1.5901 | 1.9902 | 0.5121 | 0.4654 | 0.4395 | 0.4640 | 0.4074 | 188.8 % | pass |
| pMOS | 8.0796 | 2.0239 | 1.6571 | 1.4820 | 1.5676 | 1.4519 | 1.0734 | 282.9 % | pass |

Enable-driven transistors of stage 1: B nMOS 0.7771, B pMOS 0.0001 ps/mV. 
Every transistor of a polarity moved at once: nMOS 6.6431 ps/mV (the per-transistor values sum to 6.6459); pMOS 17.3368 ps/mV (the per-transistor values sum to 17.3356).

**hdll nand_gated, 7 stages, 1.88 V 10 C** (period 1.4061 ns)

| | 1 | 2 | 3 | 4 | 5 | 6 | 7 | spread | result |
|---|---|---|---|---|---|---|---|---|---|
| nMOS | 0.2319 | 0.4264 | 0.1145 | 0.0909 | 0.0858 | 0.0889 | 0.0783 | 218.2 % | pass |
| pMOS | 0.5081 | 0.3072 | 0.1574 | 0.1271 | 0.1326 | 0.1216 | 0.0931 | 200.7 % | pass |

Enable-driven transistors of stage 1: B nMOS 0.0686, B pMOS -0.0000 ps/mV. 
Every transistor of a polarity moved at once: nMOS 1.1861 ps/mV (the per-transistor values sum to 1.1853); pMOS 1.4462 ps/mV (the per-transistor values sum to 1.4471).

Plots: `ring_period.png` (period against N), `ring_sensitivity.png` (per stage, figures 3 and 7).

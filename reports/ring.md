# The ring bench: our scaled Liberty against transistor-level rings (reference 000)

Measured by `portcorner ring` (`make ring`): 600 ngspice transients, 4.15 ngspice core-hours (each deck's own run): libraries sky130_fd_sc_hd, sky130_fd_sc_hdll; N = 3, 5, 7, 13 at 1.26 V 10 C, 1.42 V 10 C, 1.58 V 10 C, 1.88 V 10 C, 1.26 V 105 C, 1.42 V 105 C, 1.58 V 105 C, 1.88 V 105 C; the planted fault at N = 3, 5, 7, 13, 1.26 V 10 C, 1.42 V 10 C, 1.58 V 10 C, 1.88 V 10 C, 1.26 V 105 C, 1.42 V 105 C, 1.58 V 105 C, 1.88 V 105 C; sensitivities (7 stages) in sky130_fd_sc_hd, sky130_fd_sc_hdll at 1.26 V 10 C, 1.88 V 10 C.

## How

- Rings of the twin `inv_8`, netlists extracted by Magic as for characterisation, model section tt. Every stage drives the next stage and one more `inv_8` (fanout 2); the observed stage's second load is the observing buffer, the same cell.
- Homogeneous ring (figure 4): the stages' rail is a virtual rail behind a `sky130_fd_pr__pfet_01v8` header, 80 fingers of 5/0.15 um; the enable switches the header, no NAND in the ring. The simulator has no mismatch to start the ring from its symmetric DC point, so a 2 mA, 50 ps current pulse pulls `n1` down at 0.4 ns, once the rail is up.
- Period: the observed node's rising crossings of VDD/2 after the kick; 3 crossings settle, 4 periods are timed (counts); a timed window where the node swings less than 90% of the rail is an error.
- Supplies 1.26, 1.42, 1.58, 1.88 V and temperatures 10, 105 C: no sample node of `fit` (a test holds this). Liberty for each is written by `scale` from the saved models.
- OpenSTA: the ring broken open into a chain of 11 stages with the same loads, input slew 0.1 ns, the slews propagated until two stages of one edge agree to 0.01 ps; one stage's rise plus fall is the sum of the last two fully loaded stages' delays.
- Bounds: R^2 >= 0.999; OpenSTA within 10% of the slope; virtual rail mean >= 99% of VDD; spread <= 2% homogeneous, >= 30% NAND-gated.

## Period against N, and OpenSTA

| lib | V | C | period N=3/5/7/13 (ns) | slope (ps) | intercept (ps) | R^2 | STA rise+fall (ps) | error | NLDM view (ps) | its error | rail mean (min) V | result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| hd | 1.26 | 10 | 0.9106/1.5730/2.2028/4.0909 | 317.1 | -25.3 | 0.999910 | 255.0 | -19.6 % | 257.6 | -18.8 % | 1.2563 (1.2545) | FAIL |
| hd | 1.42 | 10 | 0.5791/1.0006/1.4013/2.6025 | 201.7 | -16.3 | 0.999910 | 171.6 | -14.9 % | 173.2 | -14.2 % | 1.4150 (1.4129) | FAIL |
| hd | 1.58 | 10 | 0.4277/0.7397/1.0361/1.9243 | 149.2 | -12.5 | 0.999904 | 133.7 | -10.4 % | 135.3 | -9.3 % | 1.5738 (1.5711) | FAIL |
| hd | 1.88 | 10 | 0.2988/0.5185/0.7265/1.3492 | 104.7 | -9.7 | 0.999887 | 101.1 | -3.5 % | 102.7 | -1.9 % | 1.8714 (1.8678) | pass |
| hd | 1.26 | 105 | 0.6987/1.2011/1.6821/3.1239 | 241.9 | -16.9 | 0.999933 | 199.0 | -17.7 % | 199.2 | -17.7 % | 1.2556 (1.2540) | FAIL |
| hd | 1.42 | 105 | 0.5090/0.8768/1.2281/2.2808 | 176.7 | -13.3 | 0.999923 | 152.6 | -13.7 % | 153.4 | -13.2 % | 1.4144 (1.4124) | FAIL |
| hd | 1.58 | 105 | 0.4033/0.6963/0.9755/1.8116 | 140.4 | -11.3 | 0.999913 | 127.0 | -9.6 % | 128.0 | -8.8 % | 1.5732 (1.5709) | pass |
| hd | 1.88 | 105 | 0.2995/0.5193/0.7277/1.3515 | 104.9 | -9.5 | 0.999893 | 101.5 | -3.2 % | 102.5 | -2.2 % | 1.8708 (1.8679) | pass |
| hdll | 1.26 | 10 | 1.1509/1.9921/2.7895/5.1808 | 401.7 | -33.8 | 0.999900 | 327.6 | -18.4 % | 332.0 | -17.4 % | 1.2569 (1.2550) | FAIL |
| hdll | 1.42 | 10 | 0.7002/1.2119/1.6973/3.1523 | 244.4 | -20.7 | 0.999901 | 206.2 | -15.6 % | 210.2 | -14.0 % | 1.4156 (1.4135) | FAIL |
| hdll | 1.58 | 10 | 0.5021/0.8698/1.2184/2.2628 | 175.5 | -15.3 | 0.999896 | 155.1 | -11.7 % | 157.1 | -10.5 % | 1.5743 (1.5718) | FAIL |
| hdll | 1.88 | 10 | 0.3379/0.5870/0.8225/1.5275 | 118.6 | -11.2 | 0.999882 | 111.6 | -5.9 % | 113.9 | -4.0 % | 1.8718 (1.8684) | pass |
| hdll | 1.26 | 105 | 0.8974/1.5468/2.1663/4.0234 | 311.7 | -23.6 | 0.999921 | 256.6 | -17.7 % | 259.7 | -16.7 % | 1.2564 (1.2548) | FAIL |
| hdll | 1.42 | 105 | 0.6339/1.0950/1.5337/2.8484 | 220.8 | -17.9 | 0.999911 | 189.0 | -14.4 % | 191.5 | -13.3 % | 1.4152 (1.4133) | FAIL |
| hdll | 1.58 | 105 | 0.4917/0.8511/1.1924/2.2145 | 171.7 | -14.8 | 0.999900 | 152.7 | -11.1 % | 154.6 | -10.0 % | 1.5741 (1.5718) | FAIL |
| hdll | 1.88 | 105 | 0.3551/0.6174/0.8653/1.6070 | 124.8 | -12.1 | 0.999878 | 117.4 | -5.9 % | 119.5 | -4.2 % | 1.8717 (1.8688) | pass |

OpenSTA misses the ring by more than 10% at 11 of 16 points: hd 1.26 V 10 C, hd 1.42 V 10 C, hd 1.58 V 10 C, hd 1.26 V 105 C, hd 1.42 V 105 C, hdll 1.26 V 10 C, hdll 1.42 V 10 C, hdll 1.58 V 10 C, hdll 1.26 V 105 C, hdll 1.42 V 105 C, hdll 1.58 V 105 C. OpenSTA's chain is within 2.0 % of the NLDM view (our model and the table interpolation), while the NLDM view itself misses the ring by -18.8 % to -1.9 %, most at the lowest supply: the lumped pin capacitance, not the model. In the ring each load's output swings while its input still moves, and the loads' Miller charge slows the driver's edge; the pin capacitance (`char/capacitance.py`) counts the charge within the input ramp's slew window only, so the chain's slews come out short (the ring's fall slew is 17 % to 54 % longer) and so do the next stages' delays.

The NLDM view (`bench/stage_repeat.py`, `decks/stage_repeat.sp`) is one stage in ngspice with a linear ramp at its input and, at its output, a capacitor of the two pin capacitances our Liberty states, each edge's output slew fed back as the other edge's input ramp (6 rounds): a perfect table lookup. OpenSTA against it is our model's error; it against the ring is the lumped-capacitor view's own.

Where the difference is: the observed stage of the longest ring against the chain (ps; slews measured between the header's slew thresholds, OpenSTA's library slews times `slew_derate_from_library`).

| lib | V | C | ring rise / fall | STA rise / fall | NLDM view rise / fall | ring rise / fall slew | STA rise / fall slew |
|---|---|---|---|---|---|---|---|
| hd | 1.26 | 10 | 177.7 / 137.0 | 150.6 / 104.4 | 150.0 / 107.6 | 178.7 / 69.4 | 143.3 / 44.9 |
| hd | 1.42 | 10 | 115.0 / 85.2 | 102.0 / 69.6 | 101.7 / 71.5 | 115.6 / 49.3 | 96.3 / 35.5 |
| hd | 1.58 | 10 | 86.1 / 62.0 | 80.4 / 53.3 | 80.2 / 55.2 | 87.4 / 40.0 | 76.6 / 31.3 |
| hd | 1.88 | 10 | 61.8 / 42.0 | 62.0 / 39.1 | 62.0 / 40.8 | 64.8 / 32.5 | 61.1 / 27.7 |
| hd | 1.26 | 105 | 130.7 / 109.6 | 111.1 / 87.9 | 110.2 / 89.0 | 125.3 / 65.3 | 103.0 / 46.1 |
| hd | 1.42 | 105 | 96.7 / 78.7 | 86.3 / 66.2 | 85.7 / 67.7 | 97.2 / 51.9 | 81.0 / 39.1 |
| hd | 1.58 | 105 | 77.7 / 61.7 | 72.7 / 54.3 | 72.2 / 55.8 | 80.3 / 44.4 | 69.6 / 35.5 |
| hd | 1.88 | 105 | 59.1 / 44.8 | 59.2 / 42.3 | 58.8 / 43.8 | 63.9 / 37.4 | 58.9 / 31.9 |
| hdll | 1.26 | 10 | 235.8 / 162.7 | 201.6 / 126.0 | 201.6 / 130.4 | 230.1 / 79.1 | 186.8 / 52.8 |
| hdll | 1.42 | 10 | 145.4 / 97.1 | 127.4 / 78.8 | 127.9 / 82.3 | 140.7 / 54.5 | 117.7 / 39.5 |
| hdll | 1.58 | 10 | 105.2 / 68.8 | 95.5 / 59.5 | 95.9 / 61.3 | 102.5 / 43.6 | 89.1 / 33.4 |
| hdll | 1.88 | 10 | 72.2 / 45.3 | 70.0 / 41.6 | 70.1 / 43.8 | 72.3 / 34.7 | 67.4 / 29.3 |
| hdll | 1.26 | 105 | 178.8 / 130.7 | 152.1 / 104.5 | 151.2 / 108.5 | 169.5 / 74.5 | 138.7 / 52.7 |
| hdll | 1.42 | 105 | 127.8 / 91.3 | 112.3 / 76.7 | 112.2 / 79.2 | 124.7 / 58.2 | 104.5 / 43.1 |
| hdll | 1.58 | 105 | 100.2 / 70.2 | 91.1 / 61.6 | 91.2 / 63.5 | 100.1 / 49.4 | 86.5 / 38.2 |
| hdll | 1.88 | 105 | 73.8 / 49.8 | 71.4 / 46.0 | 71.3 / 48.2 | 77.1 / 41.1 | 70.5 / 34.3 |

## The planted fault: every nMOS of `inv_8` 2x as long

Clean Liberty in OpenSTA against the faulty rings; the check must fail by value.

| lib | V | C | slope (ps) | STA rise+fall (ps) | error | check |
|---|---|---|---|---|---|---|
| hd | 1.26 | 10 | 413.3 | 255.0 | -38.3 % | fails (caught) |
| hd | 1.42 | 10 | 271.9 | 171.6 | -36.9 % | fails (caught) |
| hd | 1.58 | 10 | 205.0 | 133.7 | -34.8 % | fails (caught) |
| hd | 1.88 | 10 | 146.3 | 101.1 | -30.9 % | fails (caught) |
| hd | 1.26 | 105 | 335.1 | 199.0 | -40.6 % | fails (caught) |
| hd | 1.42 | 105 | 251.0 | 152.6 | -39.2 % | fails (caught) |
| hd | 1.58 | 105 | 202.4 | 127.0 | -37.3 % | fails (caught) |
| hd | 1.88 | 105 | 153.0 | 101.5 | -33.7 % | fails (caught) |
| hdll | 1.26 | 10 | 511.1 | 327.6 | -35.9 % | fails (caught) |
| hdll | 1.42 | 10 | 322.2 | 206.2 | -36.0 % | fails (caught) |
| hdll | 1.58 | 10 | 236.5 | 155.1 | -34.4 % | fails (caught) |
| hdll | 1.88 | 10 | 163.2 | 111.6 | -31.6 % | fails (caught) |
| hdll | 1.26 | 105 | 419.0 | 256.6 | -38.8 % | fails (caught) |
| hdll | 1.42 | 105 | 305.1 | 189.0 | -38.1 % | fails (caught) |
| hdll | 1.58 | 105 | 241.4 | 152.7 | -36.8 % | fails (caught) |
| hdll | 1.88 | 105 | 178.3 | 117.4 | -34.2 % | fails (caught) |

## Threshold sensitivities (eq. 1)

Each transistor's threshold moved by +/-10 mV by a DC source in series with its gates (a transistor: one instance's devices of one polarity on one gate pin; inv_8's fingers are one nMOS and one pMOS), one transient each, central differences. dT/dVth of the period in ps/mV per stage (the transistor the ring drives); spread = (max - min) / mean over the stages.

**hd homogeneous, 7 stages, 1.26 V 10 C** (period 2.2028 ns)

| | 1 | 2 | 3 | 4 | 5 | 6 | 7 | spread | result |
|---|---|---|---|---|---|---|---|---|---|
| nMOS | 0.3718 | 0.3721 | 0.3729 | 0.3720 | 0.3734 | 0.3727 | 0.3715 | 0.5 % | pass |
| pMOS | 0.9979 | 0.9996 | 0.9971 | 0.9975 | 0.9972 | 0.9979 | 0.9977 | 0.2 % | pass |

Every transistor of a polarity moved at once: nMOS 2.6044 ps/mV (the per-transistor values sum to 2.6064); pMOS 6.9854 ps/mV (the per-transistor values sum to 6.9850).

**hd homogeneous, 7 stages, 1.88 V 10 C** (period 0.7265 ns)

| | 1 | 2 | 3 | 4 | 5 | 6 | 7 | spread | result |
|---|---|---|---|---|---|---|---|---|---|
| nMOS | 0.0682 | 0.0680 | 0.0683 | 0.0683 | 0.0681 | 0.0682 | 0.0682 | 0.4 % | pass |
| pMOS | 0.0866 | 0.0865 | 0.0865 | 0.0864 | 0.0865 | 0.0866 | 0.0865 | 0.2 % | pass |

Every transistor of a polarity moved at once: nMOS 0.4764 ps/mV (the per-transistor values sum to 0.4773); pMOS 0.6051 ps/mV (the per-transistor values sum to 0.6055).

**hd nand_gated, 7 stages, 1.26 V 10 C** (period 3.8916 ns)

| | 1 | 2 | 3 | 4 | 5 | 6 | 7 | spread | result |
|---|---|---|---|---|---|---|---|---|---|
| nMOS | 1.4365 | 1.6608 | 0.4520 | 0.4019 | 0.3803 | 0.4016 | 0.3470 | 181.0 % | pass |
| pMOS | 5.2672 | 1.5381 | 1.1629 | 1.0145 | 1.0798 | 0.9880 | 0.7390 | 268.9 % | pass |

Enable-driven transistors of stage 1: B nMOS 0.6913, B pMOS 0.0005 ps/mV. 
Every transistor of a polarity moved at once: nMOS 5.7716 ps/mV (the per-transistor values sum to 5.7715); pMOS 11.7878 ps/mV (the per-transistor values sum to 11.7900).

**hd nand_gated, 7 stages, 1.88 V 10 C** (period 1.2354 ns)

| | 1 | 2 | 3 | 4 | 5 | 6 | 7 | spread | result |
|---|---|---|---|---|---|---|---|---|---|
| nMOS | 0.2096 | 0.3932 | 0.1055 | 0.0834 | 0.0774 | 0.0819 | 0.0708 | 220.9 % | pass |
| pMOS | 0.3599 | 0.2586 | 0.1309 | 0.0995 | 0.1037 | 0.0945 | 0.0737 | 178.7 % | pass |

Enable-driven transistors of stage 1: B nMOS 0.0599, B pMOS -0.0002 ps/mV. 
Every transistor of a polarity moved at once: nMOS 1.0807 ps/mV (the per-transistor values sum to 1.0817); pMOS 1.1201 ps/mV (the per-transistor values sum to 1.1206).

**hdll homogeneous, 7 stages, 1.26 V 10 C** (period 2.7895 ns)

| | 1 | 2 | 3 | 4 | 5 | 6 | 7 | spread | result |
|---|---|---|---|---|---|---|---|---|---|
| nMOS | 0.4350 | 0.4360 | 0.4359 | 0.4348 | 0.4361 | 0.4353 | 0.4348 | 0.3 % | pass |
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
| nMOS | 1.5901 | 1.9899 | 0.5120 | 0.4654 | 0.4391 | 0.4640 | 0.4091 | 188.5 % | pass |
| pMOS | 8.0796 | 2.0241 | 1.6570 | 1.4828 | 1.5669 | 1.4507 | 1.0740 | 282.9 % | pass |

Enable-driven transistors of stage 1: B nMOS 0.7771, B pMOS 0.0001 ps/mV. 
Every transistor of a polarity moved at once: nMOS 6.6430 ps/mV (the per-transistor values sum to 6.6468); pMOS 17.3368 ps/mV (the per-transistor values sum to 17.3352).

**hdll nand_gated, 7 stages, 1.88 V 10 C** (period 1.4061 ns)

| | 1 | 2 | 3 | 4 | 5 | 6 | 7 | spread | result |
|---|---|---|---|---|---|---|---|---|---|
| nMOS | 0.2319 | 0.4267 | 0.1145 | 0.0909 | 0.0860 | 0.0889 | 0.0783 | 218.3 % | pass |
| pMOS | 0.5081 | 0.3071 | 0.1574 | 0.1274 | 0.1326 | 0.1216 | 0.0931 | 200.7 % | pass |

Enable-driven transistors of stage 1: B nMOS 0.0686, B pMOS -0.0000 ps/mV. 
Every transistor of a polarity moved at once: nMOS 1.1861 ps/mV (the per-transistor values sum to 1.1857); pMOS 1.4462 ps/mV (the per-transistor values sum to 1.4472).

Plots: `ring_period.png` (period against N), `ring_sensitivity.png` (per stage, figures 3 and 7).

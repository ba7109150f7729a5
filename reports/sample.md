# The sample: designs compared, the one chosen, and CI's time

## Combinational sample

Command: `python bench/sample.py --work W --models M` (commit 40f8399; the node and
position sets with `--set nodes` and `--set positions`, the latter in tt only). Every
design is built from one superset sample (the 6 x 5 nodes and every transition x load
position of the design before this one, sampled by ngspice once) and compared with direct
ngspice at 14 held-out (V, T) no design's node holds: the specification's three (1.22 V
-35 C, 1.56 V 50 C, 1.93 V 120 C), 1.30 V 0 C, 1.75 V 100 C, 1.45 V 110 C, and eight
drawn with seed 2026 (1.334 V 65.6 C, 1.55 V 21.1 C, 1.466 V 90.4 C, 1.879 V -10.7 C,
1.69 V 9.2 C; in the cold, low-supply quadrant 1.442 V 15.2 C, 1.359 V 5.2 C, 1.329 V
9.6 C). Cells: hd inv_8, nand2_1 and a21oi_2 (every arc), extracted. Misses: points
outside max(5 %, 2 ps) (pin capacitance 5 %); worst: the largest error over its own bound.
Transients: per arc and section, the largest over the cells (inv_8).

| design | transients tt / ss | tt misses (worst) | ss misses (worst) |
|---|---|---|---|
| 6 x 5 nodes, every position, modified Akima (before) | 1,260 / 1,920 | 4 (1.29) | 31 (2.56) |
| **5 x 4 nodes, every position, spline (chosen)** | **840 / 1,280** | **0 (0.90)** | **37 (4.06)** |
| 5 x 4 nodes, every position, modified Akima | 840 / 1,280 | 0 (0.94) | 57 (4.57) |
| 5 x 4, 6 x 6 of the 6 x 7 positions, spline | 720 / - | 1 (2.02) | not run |
| 5 x 4, 6 x 5 positions, spline | 600 / - | 52 (3.33) | not run |
| 5 x 4, 5 x 6 positions, spline | 600 / - | 136 (2.02) | not run |
| 5 x 4, 5 x 5 positions, spline | 500 / - | 201 (4.11) | not run |
| 5 x 4, 5 x 5 positions, modified Akima | 500 / - | 473 (3.63) | not run |
| 5 x 4, every position at the centre node, 6 x 5 elsewhere, spline | 612 / - | 38 (6.99) | not run |
| 5 x 4, every position at the centre node, 4 x 4 elsewhere, spline | 346 / 368 | 767 (5.11) | 4,961 (43.1) |
| 5 x 4, every position at the centre node, 3 x 3 elsewhere, spline | 213 / 235 | 3,086 (12.3) | 9,005 (157) |
| 5 x 4, every position at the centre node, 4 x 4 elsewhere, modified Akima | 346 / 368 | 202 (4.73) | 881 (19.3) |
| 4 x 4 nodes (1.18, 1.32, 1.64, 1.98 V), every position, spline | 672 / - | 23 (3.45) | not run |
| 5 x 3 nodes (-45, 40, 130 C), every position, spline | 630 / - | 19 (2.33) | not run |
| 6 x 5 nodes, every position at the centre node, 3 x 3 elsewhere, spline | 303 / 325 | 2,855 (10.3) | 8,067 (161) |

Chosen: supplies 1.18, 1.32, 1.64, 1.81, 1.98 V x temperatures -45, -3, 40, 130 C, every
position, the not-a-knot cubic spline on (log transition, square root of load): a third
fewer transients, no held-out miss in tt (the design before missed 4 points at 1.879 V,
-10.7 C, a pair drawn here). In ss it misses 37 points against 31 before, worst 4.06 of
the bound against 2.56 (ss already misses the bound with any design, `make corners`;
issue 19 takes it up). The issue's goal of at most 300 transients per arc and section is
not reached: every design under 600 left hundreds of misses, with both interpolants and
with the time scale as it is. A lever not tried: a richer time scale.

One kit figure moved past its bound: the hd spine (inv_8, nand2_1, buf_1) against the
shipped tt_025C_1v80, median 10.003 % (bound 10 %), where direct ngspice against the same
tables reads 9.988 % and the spline's tables are within 0.78 % of direct ngspice at every
point (the modified Akima cubic on the same nodes: 9.73 %, 1.8 % from direct ngspice).
The model that agrees better with ngspice was kept; the figure is listed in
`tests/unmet.toml`.

## Flip-flop sample

Nodes and positions. Command: `python bench/flop_sample.py /tmp/r16/cC/build/work` (commit
40f8399), re-fitting CI's partial sdfrtp_1 in Python from subsets of the cached CI run of
298dc38 (no ngspice), against direct ngspice at 1.22 V -35 C and at the kit's tt corners.
No candidate cheaper than today's 4 x 3 nodes and full check grid keeps every class that
passes today passing: 3 supplies put 44-145 clk->Q entries outside the bound, 2
temperatures 43-44, the check grid's corners alone (linear between) 548 ps on a low
clock pulse. Only removal could be thinned (about 290 s of CI on 2 cores); it is left as
it is.

The cost per check point. Two changes, measured on hd's CI check tables (every vector)
against the cached full-history runs of 298dc38:

| table (hd) | vectors | transients before / after | ngspice s before / after | value difference, ps: mean, rms, largest |
|---|---|---|---|---|
| D setup rise | lead, follower | 986, 374 / 987, 318 | 247, 113 / 74, 32 | -0.05..+0.07, 0.44-0.49, 1.60 |
| D hold fall | lead, follower | 1008, 388 / 1009, 333 | 166, 66 / 81, 30 | -0.08..-0.06, 0.69-0.72, 2.41 |
| RESET_B recovery | lead, 3 followers | 969, 417, 415, 401 / 971, 388, 385, 364 | 178, 90, 89, 94 / 85, 34, 36, 34 | -0.05..+0.04, 0.62-0.80, 3.80 |
| RESET_B removal | lead, 3 followers | 1037, 379, 378, 358 / 1037, 337, 338, 302 | 198, 91, 89, 91 / 98, 36, 34, 32 | -0.09..+0.03, 0.42-0.54, 1.73 |
| CLK high pulse | 8 | 126-210 / 119-210 | 22-39 / 15-25 | -0.04..+0.11, 0.20-0.35, 0.86 |

(`/tmp` replay of each table's decks with the code of 40f8399 into a fresh folder, 2
ngspice processes per table, four tables at once on 8 cores; the "before" seconds are
the cached run's, 8 at once.)

- The history once per (V, T) node: its end voltages are the `.ic` of every later run of
  the node (README, **Flip-flops**, "Once per node").
- A follower's bracket 1 ps wide, the resolution: when both ends hold, no halving.

The delay decks (CLK->Q and the clear) on the same footing: what comes before a measured
edge runs once per node and each point starts from its end; CLK->Q in two parts (Q's rise
from the cleared flop, Q's fall from the flop holding a 1 with the clock low, whose long
low phase had been half of each point's time points). Command: `python
bench/flop_delay_restart.py <build/work of the CI run of afa72dc> --workers 5` (commit
9a94ac9, five decks at once on 6 cores, against that run's cached decks, where every
point ran through its own preamble):

| deck (CI's sdfrtp_1) | points | ngspice s before / after | delays, new minus old | transitions |
|---|---|---|---|---|
| hd CLK->Q | 432 | 199 / 146 | mean -0.19 / +0.01 ps, largest 2.0 ps (0.26 %) | largest 1.4 ps (1.4 %) |
| hd clear | 432 | 190 / 74 | mean +0.17 ps, largest 2.5 ps (0.21 %) | largest 1.7 ps (2.4 %) |
| hdll CLK->Q | 360 | 156 / 122 | mean -0.26 / +0.01 ps, largest 2.8 ps (0.31 %) | largest 1.7 ps (1.2 %) |
| hdll CLK->Q `when` ratio | 48 | 35 / 36 | largest 2.5 ps (0.28 %) | largest 0.9 ps (1.0 %) |
| hdll clear | 360 | 148 / 60 | mean +0.20 ps, largest 1.8 ps (0.19 %) | largest 2.9 ps (2.2 %) |

The differences moved one held-out figure across its bound: hdll's clear at 1.22 V, -35 C
was 4.98 % (31.1 ps, a fall_transition) with the modified Akima cubic over transition
and load and became 5.03 % (2 of 98 entries outside). The flop's delay models now take
the combinational sample's spline (`python bench/flop_interpolant.py <work>`, commit
835f396, on the decks of 9a94ac9): hdll's clear 4.30 %, hd's 3.84 % (3.38 % with the
Akima cubic), CLK->Q 3.74 % and 3.91 % (3.72 % and 3.90 %), every check class within
0.05 % of itself.

Tried and dropped (hd D setup rise's lead deck, 108 points, commit 585348f's text run
alone): a check run's step bound 2 or 4 times coarser saved 13 % and moved values by up
to 1.7 ps (a follower's by up to 7.9 ps); ngspice's charge tolerance 1e-16 instead of
1e-18 saved 34 % and moved values by up to 11.6 ps; with abstol 1e-12, vntol 1e-6 and
chgtol 1e-15, 51 % and up to 90 ps. The tolerances stay.

The committed `samples/` file of sdfrtp_1 was written at 585348f (its full fit, every
table; `make sample` with the full models) and is not regenerated here: every table of
sdfrtp_1 takes hours of ngspice (the matrix's flop section, hd and hdll in tt with its
direct runs, took 3.34 core-hours at f45a1cd).

## CI on 2 pinned cores

Command: `bench/ci_time.sh <commit> 0,1` (a clean clone, an empty HOME, its own virtual
environment, `taskset -c 0,1`).

| commit | time | tests | slowest set-ups |
|---|---|---|---|
| 71c98a5 (before) | 6,580 s | 720 passed, 65 xfailed | flop sample 2,855 s; twins 1,061 s; saved-models scale 438 s; corners held-out 396 s; ring 112 s |
| 40f8399 (the 5 x 4 sample, the history once per node) | 4,463 s | 724 passed, 2 failed (the kit median of the hd spine at tt_025C_1v80, 10.01 %, listed since; the committed sample, regenerated since), 65 xfailed | flop sample 1,501 s; twins 924 s; saved-models scale 315 s; corners held-out 276 s; ring 119 s; the planted linear ramp (a call) 265 s |
| afa72dc (the step bound of 44ba7b6; other ngspice work ran on the machine's other six cores meanwhile, which slowed it) | 4,938 s | 729 passed, 66 xfailed | flop sample 2,129 s; twins 868 s; corners held-out 204 s; saved-models scale 187 s; ring 173 s; the planted linear ramp (a call) 160 s |
| 56da913 (the flop's delay decks from saved states, verify runs by corner, the longest job first) | 4,452 s | 731 passed, 66 xfailed | flop sample 1,855 s; twins 754 s; corners held-out 210 s; saved-models scale 205 s; ring 149 s; the planted linear ramp (a call) 150 s |

ngspice at 56da913: 359 runs, 7,026 core-seconds, no deck text run twice (the inv_8 file
and its faulty copy now share their verification runs): the flop's fits 2,977, its direct
runs, probes and checks of the decks 1,124, the combinational fits 1,871 and their direct
runs 241, the ring and the rest 813. The pinned cores were busy 84 % of the run; between
the first ngspice start and the last end (4,425 s) they had 1,823 core-seconds with no
ngspice on them (930 s with one run, 446 s with none: Python, Magic, OpenSTA, Yosys and
the pool's tails). So even with both cores always on ngspice the run would take about an
hour: 45 minutes needs the flop's check search itself cheaper (its lead vector's
bisection, the quiet time before the moving edge in each run), not only the scheduling.

ngspice at 40f8399: 353 runs, 7,163 core-seconds (before, at 298dc38 on 8 cores: about
11,300). The flop's fits and direct runs took about 3,400 of them (about 6,900 before);
the combinational fits about 2,600, barely fewer than before although a third fewer
transients: the dropped nodes (1.48 V, 85 C) were cheap ones, and a transient's cost
grows with the supply (hd inv_8, 42 points per node: 12-14 s of ngspice at 1.18 V, 24-30 s
at 1.81-1.98 V), where the step bound (the output edge's 40th) made thousands of steps
over a slow input edge. The step bound is now at least the run's 2000th (commit 44ba7b6;
2.2 times faster on inv_8's deck, values within 0.74 %).

Decks run more than once in that run: the driver's calibration in four refused-request
tests (a flop request was checked after the driver was calibrated; fixed in d638fea, a
test asserts no run folder), and the faulty inv_8 verification deck twice (it fails, so
it is never cached; a few seconds).

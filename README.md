# portcorner

Liberty for the open sky130 standard cells (`sky130_fd_sc_hd`, `sky130_fd_sc_hdll`) at
supplies and temperatures the shipped corners do not cover. Every number in a written
file comes from our own ngspice runs on the kit's models and cells (Magic-extracted by
default). The measured error is reported next to it. Shipped tables are used only as a
reference to measure that error against.

## Set-up and use (fresh machine)

Install, then run the main job on the embedded default: hd `inv_8`, `nand2_1` and `buf_1`
fitted once in the tt model section, then written at `tt_025C_1v50` (tt models, 25 C,
1.50 V) from the saved models. The models go to `build/models/`, the Liberty to
`build/sky130_fd_sc_hd/tt_025C_1v50/`.

    make demo

Install, then run the tests. `.ci/run` runs exactly this.

    make test

CI's time on 2 pinned cores (`bench/ci_time.sh`: a clean clone, an empty HOME, its own
virtual environment, `taskset`; it also counts ngspice's runs and any deck text run twice):
4,452 s (74 minutes) at commit 56da913 (731 passed, 66 xfailed; ngspice 359 runs, 7,026
core-seconds, no deck text run twice), against 6,580 s at 71c98a5. That is over the
specification's 60 minutes and the 45 the issue on the sample asked for: the flop's CI
sample and its direct runs are 4,100 of the 7,026 ngspice core-seconds (every check
table under every vector at 4 x 3 nodes, about nine transients a point for a table's
lead vector); on 8 cores it took 2,934 s at 0fc736e. `reports/sample.md` gives
each step and its slowest set-ups.

`make demo` prints `[done/total]` as each sample deck ends. On 2 cores (`taskset -c 4,5`,
commit 585348f, while two CI runs held four other cores) its Liberty came after 192 s
of wall time (321 s of CPU), not within the 2 minutes asked: the driver's calibration
takes 17 s and inv_8's 840-transient deck 157 s on its own (its extracted netlist has
eight fingers), and the files are written once every cell is fitted. At d638fea, before
the step bound was eased, it took 415 s.

Both commands need the kits under `$PDK_ROOT` and ngspice, Magic, OpenSTA (`sta`) and
Yosys on `PATH`. All of these are on a `chip` machine. Python is 3.11 (`python3`).
The dependencies are pinned in `pyproject.toml`: `lark`, `lark-cython`, `numpy`, `scipy`,
`click`, `matplotlib` and `pytest`.

## Commands

Fit once per (cells, model section, netlist kind); the sample covers the whole box
(1.20-1.95 V, -40..125 C, every grid the section's shipped corners use):

    portcorner fit --library sky130_fd_sc_hd --cells inv_8,nand2_1,buf_1 --section tt --netlist extracted
    portcorner fit --library sky130_fd_sc_hdll --cells a21oi_2,o2bb2ai_1,mux2i_1,xnor2_1,ebufn_2,inv_8 --section ss
    portcorner fit --cells a21oi_2:B1,ebufn_2:TE_B     # only those related pins' timing groups

A request `cell:PIN+PIN` fits (and `scale` then writes) only the timing groups related to
those pins: a partial cell, which the checks use; a pin that relates to no shipped group
is refused.

Then write any corner in the box, with no ngspice run:

    portcorner scale --library sky130_fd_sc_hd --cells inv_8,nand2_1 --target ss_n20C_1v30
    portcorner scale --target tt_110C_1v62 --no-fit      # refuse, rather than fit, if a model is missing

`scale` fits first where a saved model is missing (unless `--no-fit`). A target outside
the box, or (with `--no-fit`) of a section that was not fitted, is refused with one line
that names the box, and nothing is written. Every user error (bad corner name, unknown
cell, a cell kind not yet supported such as a latch or a flop with a preset, a failed
deck, an unreadable model) is one line on stderr and exit 2; a check that fails is exit 1.

Flip-flops (sdfrtp_1, from its `ff` group) go through the same two commands:

    portcorner fit --cells sdfrtp_1 --section tt
    portcorner fit --library sky130_fd_sc_hdll --cells "sdfrtp_1:D/setup_rising/rise+Q/clear/8"
    portcorner scale --cells sdfrtp_1,inv_8,nand2_1,buf_1 --target tt_050C_1v56

A flop request `cell:PIN[/timing_type[/edge or number]]+...` fits only those tables (a
check's `rise`/`fall` constraint, or a delay group by its number among the groups of its
timing_type, hdll stating one per `when`), always with the base (number 0) of each delay
timing_type, which the checks are normalised by; a request no table matches is refused.

Check a written file by an independent simulation (its arcs and pin capacitances run
afresh in ngspice through the file's own units, thresholds, operating conditions and
stated input waveforms, `normalized_driver_waveform`; the pin capacitance at the driver's
own transition, its chain run afresh at the file's supply and temperature; exit 1 if a
value is outside max(5 %, 2 ps), capacitance 5 %):

    portcorner verify build/sky130_fd_sc_hd/tt_025C_1v50/sky130_fd_sc_hd__inv_8.lib

(`verify` takes combinational and three-state cells; a flop's file is checked by direct
simulation and by simulating each check both ways, `tests/test_flop.py`.)

Other commands:

- `make merge OUT=dir CORNER=...`: `portcorner merge` on the per-cell files of one corner.
- `make sample`: regenerates the committed sample in `samples/`.
- `make corners`: fits every cell, section and netlist of the corners report and rewrites
  `reports/corners.md` (held out, leave one corner out, below the box).
- `make gates`: runs every gate's cases and rewrites `reports/gates.md`.
- `make matrix` (sections tt and ff; `SECTIONS=tt,ss,ff` for every section): every arc
  of the six combinational and three-state twins (a21oi_2, o2bb2ai_1, mux2i_1, xnor2_1,
  ebufn_2, inv_8) in hd (extracted and plain) and hdll (extracted) and every table of
  sdfrtp_1 in hd and hdll (extracted), fitted afresh, and rewrites `reports/matrix.md`:
  held-out and kit errors per cell, arc class and library, the whole path through every
  twin, and histograms hd beside hdll (`reports/matrix_*.png`, matplotlib). `PART=twins`
  or `PART=flop` runs one of the two (`flop` rewrites only sdfrtp_1's section).
- `make ring`: the ring bench below, measured afresh into `reports/ring.md`.

## Liberty commands

Any Liberty file, shipped (`.lib` or `.lib.gz`, read in place) or ours. Each command
checks everything before it writes, and writes to a temporary name that it then
renames, so a refusal leaves nothing behind. Bad input is one line
`portcorner: error: file:line:col: message` (or `file: message`) on stderr and exit 2,
never a traceback. Each has `--help`.

    # set or remove attributes by group path (kind(name) segments, then the attribute)
    portcorner edit lib.lib --set 'cell(sky130_fd_sc_hd__inv_8).area=11.26' -o new.lib
    portcorner edit lib.lib --set 'cell(sky130_fd_sc_hd__inv_8).pin(A).capacitance=0.0045' \
        --set 'capacitive_load_unit=(1, "pf")' --remove 'cell(sky130_fd_sc_hd__inv_8).cell_footprint'
    # without -o the file itself is replaced

    # only some cells, with the whole header (library prefix optional)
    portcorner subset $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib \
        --cells inv_8,nand2_1,dfxtp_1 -o small.lib

    # one file per cell; each is held to 50 KB (--max-bytes 0 lifts it), all sized first
    portcorner split small.lib --per cell -o cells/

    # per-cell files of one corner into one library; cells in name order
    portcorner merge merged.lib cells/*.lib
    # files of several corners, or OUT ending in /: one folder per corner, OUT/<library>/<library>.lib
    portcorner merge all/ run1/*.lib run2/*.lib

    # parse, write, parse: exit 0 equal, 1 differs, 2 bad input
    portcorner roundtrip $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz

`merge` compares headers by meaning (order aside). Files that differ only in provenance
(`comment`, `date`, `revision`, as two runs of one corner do) merge, and every distinct
value is kept, one attribute each. A real conflict (units, thresholds, templates,
operating conditions) is refused, naming the attribute, both values and both files.
So is a cell present twice. Cells are sorted by name on every route (`scale`,
`portcorner merge`, `make merge`). The 50 KB limit applies to per-cell per-corner files
and committed samples, not to merged libraries.

The reader (`portcorner.liberty`) keeps its grammar in `liberty.lark` (lark LALR, run by
lark-cython). It places an error where the mistake is: a group such as `pin ("X")` that
lost its `{`, a string left open (strings end on their line unless continued with `\`),
or a non-number inside `values(...)`/`index_N(...)`. A lost or extra `}` is placed from the
indentation: at the group left open, or at the `}` too many. Nothing in it is recursive, so
nesting is bounded only by memory. Bytes that are not UTF-8 are kept and written back
byte for byte. The comment block before `library` (sg13g2's licence) is written back.
Other comments are not kept. `bench/parse.py` compares its time and memory with
liberty-parser's (`reports/liberty.md`).

## How a corner is made

1. **Kit** (`portcorner.kit`). The shipped Liberty headers supply the thresholds,
   `slew_derate_from_library`, units, templates, each cell's index grids,
   `default_max_transition`, `process` and `tree_type`; only the header and the cells
   asked for are parsed. The area comes from the kit's LEF, and the models from
   `libs.tech/combined/sky130.lib.spice`. Nothing is typed in. An unknown kit or a missing
   `$PDK_ROOT` raises an error that says `nokit`.
2. **Layout** (`portcorner.layout`). Magic extracts each cell from the kit GDS: C-only
   parasitics, `cthresh 0`, keeping `ad/as/pd/ps`, ports in the kit's order. Magic lists
   the same capacitors in an order that changes from run to run, and ngspice's values move
   with element order in their last digits (two clean clones of commit 71c98a5, run on 2
   and on 6 cores, gave held-out figures up to 1.0 ps apart on a flop check and 4.6 points
   apart on a three-state disable), so the capacitors are written sorted by their nodes and
   value: one cell, one netlist text, one result.
   `--netlist plain` uses the kit's schematic netlist instead (hd only: hdll ships a CDL).
3. **Arcs** (`portcorner.char.arcs`). Every `timing` group of the shipped cell gets one in
   ours with the same `related_pin`, `timing_type`, `timing_sense`, `when` (and
   `sdf_cond`); the pin's `function` and `three_state` are kept. A measured arc is the
   related pin toggling under one side-input vector. A group with `when` is measured under
   that vector. A group without `when` holds, per table, the largest value over every
   vector that sensitises it with its sense (Liberty's convention): hd's a21oi_2 B1 is
   measured under A1&!A2, !A1&A2 and !A1&!A2 and takes A1&!A2, the slow one; the vector
   that set each table is named in the per-cell file's `comment`. A combinational arc of a
   three-state output is measured with the output enabled (ebufn_2 A->Z under !TE_B).
   Flip-flops: see **Flip-flops** below; latches and flops with a preset are not yet
   supported (one line, exit 2).
4. **Sample** (`portcorner.char`, decks in `portcorner/decks/`). One ngspice process per
   (arc, model section), `set num_threads=1`, models loaded once; `alter` moves the
   supply, load and input edges and `option temp` the temperature between points. The sample is
   fixed by count: input transitions and loads geometric over every grid of the section's
   shipped corners (ss runs slews to 10 ns), neighbours at most x2.75 (transition) and x4
   (load) apart (6 to 8 positions each), at supplies 1.18, 1.32, 1.64, 1.81, 1.98 V and
   temperatures -45, -3, 40, 130 C: 720 to 1,280 transients per arc and section (hd inv_8
   tt: 840). The design was chosen by `bench/sample.py` (`reports/sample.md`): every
   candidate built from one superset sample (the earlier 6 x 5 nodes) and judged against
   direct ngspice at 14 held-out (V, T), hd inv_8, nand2_1 and a21oi_2. In tt these nodes
   leave no held-out point outside max(5 %, 2 ps) (worst 0.90 of the bound), where the
   earlier 6 x 5 left 4; in ss (which misses already, `make corners`) they leave 37 where
   6 x 5 left 31. Nothing cheaper passed: fewer positions (6 x 6 of 6 x 7: 1 miss in tt;
   5 x 5: 201), fewer positions away from the centre node (hundreds), 4 x 4 or 5 x 3
   nodes (19-23). One sample serves every corner in the box, where a direct 7x7
   characterisation costs 49 transients per arc and corner.
   No sample point lies at a shipped corner's (V, T), so every shipped corner is a
   held-out check. Each transient gives both output edges and the input pin's charge.
   Settling is checked, never
   assumed: a point whose output has not reached the rail before the next edge runs
   again with a window 4 times longer, at most 3 times; then it is an error that names
   the deck, the point and the levels seen. A failed measurement is an error too, never
   a default.
   - **Stimulus** (`char/stimulus.py`, `char/driver.py`, `decks/driver_chain.sp`). Every
     combinational and three-state table, and the pin capacitance, is measured under the
     edges of a driver made of the library's own cells, not a linear ramp: a uniform
     chain of the library's `inv_1`, each stage driving the next and three more copies
     (fanout 4), started by a ramp; the edges at the input of stage 4 of 6 are recorded
     at 23 swing fractions (0.5 % to 99.5 %). *Calibration per (V, T) node*: one ngspice
     process runs the chain at the sample's 30 supply and temperature nodes; each edge is
     normalised to its own thresholded slew (the header's slew thresholds) and saved
     beside the models (`driver_waveform.json`); between nodes the normalised times and
     the chain's own slew are interpolated linearly in (V, T). *Each index slew*: the
     normalised edge is stretched in time so that its thresholded slew is the table's
     index times `slew_derate_from_library`, and an ideal source plays it at the pin, so
     the pin sees exactly the stated waveform at exactly the index slew, with no search
     per point. Delays are timed from the waveform at the pin (the source's node is the
     pin). A gate's edge leaves the rail fast and creeps into the other one (hd at
     1.26 V, 10 C: the rising edge does 20-50 % in 0.37 of its slew and 50-80 % in 0.63),
     so a stage switches later under it than under a ramp of the same slew.
     Flip-flop tables are still measured under linear ramps (see **Flip-flops**), a row
     of `tests/unmet.toml`.
   - **Three-state** (`char/three_state.py`). One transient of the enable pin gives one
     enable and one disable, for the level the data inputs set (ebufn_2 TE_B under A and
     under !A). *Enable* (Z -> driven, `three_state_enable`, `cell_rise` Z->1 and
     `cell_fall` Z->0): while disabled, an ideal switch holds the output at the rail
     opposite to the level it will drive and opens before the enabling edge; the output
     carries the grid load only; delay from the enable pin's input threshold to the output
     threshold, transition between the slew thresholds, as for a combinational arc.
     *Disable* (driven -> Z, `three_state_disable`, `cell_rise` 0->Z and `cell_fall`
     1->Z, Liberty's edge of the level left): a disabled output does not move by itself,
     so the switch ties it to an ideal source at half the supply from before the edge, and
     the disable delay runs from the enable pin's input threshold to the first time the
     driver's current into that source falls through 10 % of its value before the edge.
     The held output makes the table flat over load (as the kit's) and there is no disable
     transition table. 10 % was chosen on hd ebufn_2 at tt, 25 C, 1.8 V: at 50 % the
     current is halved long before the pin reaches its threshold (-0.53 ns for 1->Z after
     a 1.5 ns input) and at 1-2 % the internal stack nodes' leftover charge is timed; a
     pull resistor to the far rail (the data-sheet way) made the delay depend on R and on
     the load.
   - **Pin capacitance** (`char/capacitance.py`): the charge the input source delivers
     while the driver's edge crosses the slew thresholds (lower to upper on a rise, upper
     to lower on a fall), divided by that voltage step. The window is the edge's own, so
     the Miller charge the output's settling pulls after it is not counted.
5. **Model** (`portcorner.model`). Each output edge of an arc gets an EKV time scale
   tau(V, T) = V / I(V, T), with I the drive current of equation 2 of "Homogeneous Ring
   Oscillator with Staggered Layout for Delay Variability Characterization" (section 2.1),
   k(T) ln^alpha(1 + exp((V - Vth(T)) / (alpha n V_T))), V_T = kT/q, a threshold linear
   in T and a drive factor falling as (T/T0)^-mu; it is fitted to the edge's
   load-dominated transition at the sampled nodes, one per edge, so rise and fall may
   have opposite temperature coefficients (a three-state arc has one per timing type and
   edge; a disable, which has no transition, is fitted to its delay, or borrows the
   enable's scale where that delay is not positive at every node). Every sampled value divided by its edge's tau
   is then interpolated: a polynomial through the supply and temperature nodes, then a
   not-a-knot cubic spline over log transition and square root of load (on those axes a
   table is near a low cubic: on 5 x 4 nodes, 37 held-out misses in ss against 57 with
   the modified Akima cubic on linear axes used before, the same 0 in tt; at the shipped
   tt_025C_1v80 the spline's hd tables are within 0.78 % of direct ngspice, the Akima
   cubic's within 1.8 %). One figure moved past its bound with it: the hd spine's kit
   median at tt_025C_1v80 reads 10.003 % against 10 %, where direct ngspice against the
   same tables reads 9.988 % (the Akima cubic read 9.73 %); it stands in
   `tests/unmet.toml`, the gap being the kit's tables against ngspice itself. The saved model (JSON, one per
   arc) holds the time scales, the normalised sample, the box it is valid in, and its
   provenance (kit, model file, section, netlist kind and hash, ngspice version, sample
   design, deck hashes, transient count, fit CPU time).
6. **Output** (`portcorner.output`). Grids, thresholds, derate, `max_transition`,
   `process` and `tree_type` come from the shipped corner of the target's section nearest
   in (V, T) (distance in box spans: dV / 0.75 V and dT / 165 C), named in the file's
   `comment` together with the model section, netlist kind and parasitics. One Liberty
   per cell per corner (each under 50 KB) and a merged one. Shipped tables of any kind
   (wire loads, driver waveforms, power) are left out.
   - **What the tables assumed**: the header's `driver_model` names our driver
     (`sky130_fd_sc_hd__inv_1_fo4`; the kits' `"ramp"` and `"snps_predriver"` with its
     `snps_predriver_ratio` are removed) and two `normalized_driver_waveform` groups carry
     its rise and fall edges at the written corner (interpolated from the calibration: no
     new run), plus a linear `ramp` for the flop's pins; every input pin names its edges
     in `driver_waveform_rise` and `driver_waveform_fall`. Each edge scales with the
     transition exactly, so two rows (1 % of `default_max_transition` and all of it)
     state it for every transition.
   - `max_capacitance` (rule): the largest load at which the output transition after the
     fastest input (`index_1[0]`), rise or fall, worst over the pin's timing groups that
     have transitions (combinational and enable), is still within `max_transition`; linear
     between grid loads, at most the grid's last load.
   - Pin `rise_capacitance`/`fall_capacitance`: the slew-window charge over the voltage
     step (above), at the input transition the driver itself gives at the written corner
     (the mean of its two edges' thresholded slews over the derate: 0.25 ns at hd 1.26 V,
     10 C, 0.093 ns at 1.88 V) and the grid's middle load (index 3), the largest over the
     pin's measured side-input vectors; `capacitance` is their mean. A gate-typical edge
     grows as the supply falls, as the edges a pin sees in a path do; the grid's fixed
     middle transition left OpenSTA from -7 % to +7 % of the ring over 1.26-1.88 V,
     the driver's own transition within 5 % (`reports/ring.md`, each convention tried).
     A flop's pins take theirs at the grid's middle transition and load (index 3, 3).

## Flip-flops (sdfrtp_1)

What the cell does is read from its `ff` group (`clocked_on`, `next_state`, `clear`); the
shipped interface gives the groups: Q's `rising_edge` (CLK->Q) and `clear` (RESET_B->Q),
the inputs' `setup_rising`/`hold_rising` (D, SCD, SCE against CLK),
`recovery_rising`/`removal_rising` (RESET_B against CLK) and `min_pulse_width` (CLK high
and low, RESET_B low). hd states one `rising_edge` group (non_unate) and one `clear`;
hdll states one per `when` (8 and 16), each measured under its own vector.

- **Stimulus** (`char/flop.py`, `char/constraint.py`). Every edge of a flop deck is a
  linear ramp of the header's slew thresholds, not yet the library's driver waveform that
  the combinational and three-state tables use (`char/stimulus.py`): the flop's delay,
  check and pin-capacitance tables are measured under ramps, its written pins say so
  (`driver_waveform_rise/fall : "ramp"`, a `ramp` waveform in the header), and this
  stands as a row of `tests/unmet.toml`. Its input set-up (`char/flop.py`'s `Edge` and
  `Plan`) is still its own, not `char/stimulus.py`'s. Preamble edges use the ramp of a
  10 ps transition; waits are sized from the supply (a guess that is checked by every
  measurement, never assumed).
- **Check history** (`constraint.case`). Every check transient starts cleared (the
  operating point has RESET_B low) and releases the clear; then, before the edges under
  test, the flop runs as a design would leave it, so the constrained pin reaches its
  level from its opposite level after a real clock pulse (full rise and fall):
  - setup: the data vector with the pin at its final level, a clock pulse; the pin to
    its first level, a second pulse (Q now holds the other value); then the pin's edge
    before the clock's;
  - hold: the pin at its final level, a clock pulse (Q holds what that level captures);
    the pin to its first level; then the clock's edge and the pin's after it;
  - recovery and removal: a clock pulse capturing a 1, RESET_B asserted (Q falls), then
    its release near the clock's edge;
  - a high clock pulse: the previous cycle's data (the vector with the fewest pins
    changed, a data pin before a select, that captures the other value) captured by a
    pulse, the data to the case's vector, then the pulse under test; a low clock pulse:
    the previous data captured by a rising clock left high, the data to the vector, then
    the clock's fall and rise; a RESET_B pulse: a pulse capturing a 1, the data to the
    vector, then RESET_B's fall and rise.
  - **Once per node** (`constraint.state_lines`): the history is the same for every
    point of a deck at one (V, T) node (fast edges, waits set by the supply) and is over
    before any offset of the search moves an edge. So it runs once per node: an
    operating point at its start, the history's transient, and its end voltages (every
    net of the flop and Q) become the `.ic` of every later transient of that node, which
    starts there with its times moved earlier by the history's length. A node voltage is
    the whole state of a quiescent MOS circuit, and the waits leave the flop quiescent.
    About three quarters of a full transient's time points were the history's. Measured
    on hd's CI check tables (every vector, 108 or 36 points each, against full-history
    runs of commit 298dc38): mean difference -0.09 to +0.11 ps, rms 0.2-0.8 ps, largest
    3.8 ps (a recovery entry at -32.5 ps); 2.0-3.3 times faster per deck. A test runs
    each check type through its history and from its saved end (verdicts equal, Q's
    delay within 1 ps or 0.1 %).
- **Delay decks** (`char/clock_edge.py`): what comes before a measured edge runs once per
  (V, T) node in the same way, and each point's transient starts from its end: the clear
  from the flop holding a 1 (clocked in, the data moved, the clock at its level); CLK->Q
  in two parts, Q's rise from the cleared flop with the data set, Q's fall from the flop
  holding that 1 with the data flipped and the clock low for four guesses of its delay
  (the wait the master needs at 1.18 V, -45 C), which had been half of every point's time
  points. Measured on CI's delay decks of sdfrtp_1 (hd and hdll, 1,632 points) against
  the cached CI run of afa72dc, where every point ran through its own preamble
  (`python bench/flop_delay_restart.py <that run's build/work> --workers 5`, commit
  9a94ac9, five decks at once on 6 cores): CLK->Q within 0.31 % (2.8 ps; means -0.26 to
  +0.20 ps), transitions within 2.4 % (2.9 ps); ngspice 727 core-seconds before, 438
  after (the clear 2.5 times faster, CLK->Q 1.3 times). A test runs CLK->Q and the clear
  at 1.18 V, -45 C both ways at the grid's corners (delays within 0.5 %, transitions 3 %).
- **Checks** (`char/constraint.py`, `char/bracket.py`): a search on the constrained
  edge's offset in ngspice's own control language (one model load per table and
  vector). Each point runs the range's safe end once (it must pass; it gives the relaxed
  clock-to-Q; the points of one node and one related-pin transition share it, the
  far-safe run not seeing the constrained ramp), then the two ends of a predicted
  bracket, each simulated: the safe end must pass and the unsafe end fail, an end that
  does not hold moving out by twice its last step (at most 12 times, to the range's end),
  then halvings to a bracket of 1 ps or less; the table value is the bracket's safe end.
  Where the bracket comes from: a table's vectors that make the same Q edge differ
  little and alike from point to point, so the first of them (the lead) is searched on
  its own, its points in an order that steps to a neighbouring node or grid position
  each time and guessed from the points already found (a parallelogram of neighbours,
  or the previous node's value scaled by the ratio of relaxed delays), and every other
  vector (a follower) starts from the lead's value at the same point shifted by the
  difference the two showed at the point before, in a bracket 1 ps wide (the
  resolution: when both ends hold, no halving is needed; hd's D setup follower took 321
  transients for 108 points against 374 in a 2 ps bracket). Offsets run between input-threshold
  crossings: setup = clock - data, hold = data - clock, recovery = clock - release,
  removal = release - clock, a pulse width from its first edge to its second.
  **Criterion**: where the case makes Q change (setup, hold, recovery, every pulse), Q
  must reach the output threshold within 1.10 x its relaxed delay, timed from the clock
  edge (from RESET_B's edge for its pulse), and end within 10 % of the new rail; 10 % is
  the `violation_delay_degrade_pct` the kit's own check groups state (a test holds the
  two equal). Removal keeps the flop cleared through the clock edge, so Q must stay
  within 10 % of the supply from its rail to the end. A pulse is never narrower than its
  own full ramp (it would not reach the rail): where the flop works with that, the table
  holds the ramp (the kit's tables do the same at 0.5 and 1.5 ns). Check decks run at
  reltol 1e-3 (1.7x faster; hd setup moved by at most 0.8 ps, under the 1 ps
  resolution).
- **Q load of a check**: the section's smallest delay-grid load (0.5 fF in hd tt, 0.5 fF
  in hdll tt), stated in every check model and in the written file's `comment`. Under a
  percentage pushout the smallest load is the strictest: its relaxed clock-to-Q is the
  shortest, so 10 % of it allows the least extra delay. Measured at tt_060C_1v52
  (`reports/matrix.md`, direct ngspice under every vector, the smallest load minus the
  grid's middle load, 7.8-9.6 fF, used before): setup +4.5 ps (hd) and +4.1 ps (hdll) on
  average, larger at every entry; hold +13.2 and +14.8 ps (up to +41.8 ps); recovery
  +13.4 and +12.7 ps, larger at every entry; removal +0.9 ps. A pulse width is not
  always strictest there: 7 of 9 entries are no larger at the smallest load (the
  middle load's larger by up to 6.0 ps in hd, 35.0 ps in hdll); this is stated here and
  left as it is.
- **Worst vector** (Liberty's convention for a group without `when`; the file says
  `default_constraint_arc_mode : "worst"`): every check table is sampled under every
  vector of the data pins that sensitises it (a pulse width: every vector, so both
  captured values) at every point of the sample; each vector has its own model, and the
  written table is their entrywise largest at the target, so a vector that is worst at
  one corner or position and not at another is followed where the order changes. The
  vector that sets each entry is saved with the model (at every sampled point) and named
  in the written file's `comment` (per table, row-major). Delay tables without `when`
  (hd's CLK->Q and clear) are still surveyed at 1.64 V, 40 C at the grid's middle
  position, every vector (for the clear, also the clock's level), and the slowest is
  sampled.
- **Sample**: a sparse tensor of 4 supplies (1.18, 1.32, 1.64, 1.98 V) x 3 temperatures
  (-45, 40, 130 C), a subset of the combinational nodes, none at a shipped corner: the
  base delay arc of each timing_type at every transition x load position (as a
  combinational arc), every other delay group (hdll's `when`s) at the grid's first and
  last transition and load, each check at every position of the section's check grid,
  each input pin's capacitance (the flop cleared, data capturing 0, so no pin moves Q;
  the slew-window charge over the voltage step) at every transition position.
- **Model** (`model/check.py`). Delay arcs: the `ArcModel` of a combinational arc (EKV
  time scale per Q edge, equation 2 of "Homogeneous Ring Oscillator with Staggered Layout
  for Delay Variability Characterization", section 2.1; Lagrange through the nodes; over
  transition and load the combinational sample's not-a-knot spline on (log transition,
  square root of load). Measured on CI's sdfrtp_1 against direct ngspice at 1.22 V,
  -35 C (`python bench/flop_interpolant.py <work>`, commit 835f396, decks of 9a94ac9):
  the modified Akima cubic used before put 2 of hdll's 98 clear entries outside the
  bound (5.03 %, a fall_transition), the spline none (4.30 %); hd's clear 3.38 % and
  3.84 %, CLK->Q 3.72/3.90 % and 3.74/3.91 % (hd/hdll), every check class within 0.05 %
  of itself). A `when` group: the base's tables times its measured ratio
  to the base (Lagrange through the nodes, bilinear in log transition and log load).
  A check is a race inside the flop started by the same clock ramp as its clock-to-Q
  path, so it is divided by the flop's own delay on that Q edge at the same clock
  transition and Q load (the delay model's value, whose EKV scale carries the drive
  current): c(V, T, s_r, s_c) = z(V, T, s_r, s_c) x d_Q(V, T, s_r); z is interpolated
  through the nodes (polynomial) and linearly between sampled transitions (the written
  grid is the sampled one wherever the section's corners share it). A pulse width is
  modelled as its excess over its own ramp. Measured on hd sdfrtp_1 (seven tables, four
  positions each, seven held-out (V, T)): 5 of 168 values outside max(5 %, 2 ps) with
  these 4 x 3 nodes, 14 with 3 x 3, 1 with the combinational 6 x 5; a constant plus a
  term in V / I_EKV (the issue's example) left 10-14 of 20 at 3 x 3. A target outside the
  box is refused.
- **Output** (`output/flop_out.py`): the shipped `ff` and `test_cell` groups, `clock`,
  `nextstate_type`, `signal_type`, `function`, pg_pins and every timing group's keys
  (`related_pin`, `related_output_pin`, `timing_type`, `timing_sense`, `when`, `sdf_cond`)
  with our tables on the reference corner's own grids (`vio_3_3_1`, `constraint_3_0_1`),
  `violation_delay_degrade_pct` 10 (our criterion), our pin capacitances and
  `max_capacitance` by the rule above.
- **Scan flop in Yosys** (`signoff/register.py`): Yosys' `dfflibmap` takes only flops
  whose next_state is one pin, so it skips sdfrtp_1 (`(D&!SCE) | (SCD&SCE)`). A mapping
  view of the written Liberty shows each scan flop as `<cell>_scan_off`: the ff of its own
  `test_cell` (next_state `D`), without the scan pins; dfflibmap maps onto that view, a
  generated techmap puts the real cell back with each scan pin tied to the level that
  makes the real ff equal the test_cell's (found by evaluating the Liberty functions:
  SCE=0, SCD=0), and `abc -liberty` maps the logic onto the written file, which must hold
  a buffer. OpenSTA (`sta/register_checks.tcl`) then reports the worst setup and hold
  check at a flop's D, whose library times are our own tables' lookups.

## The ring bench

`make ring` (`portcorner ring`, `portcorner/bench/`, decks `decks/ring_tran.sp` and
`decks/stage_repeat.sp`) ties our scaled Liberty to transistor-level behaviour with the
homogeneous ring of "Homogeneous Ring Oscillator with Staggered Layout for Delay Variability
Characterization" (sections 2.1-2.3) and writes `reports/ring.md` with its plots
(`reports/ring_period.png`, `reports/ring_sensitivity.png`):

- **Rings**: N = 3, 5, 7 and 13 stages of `inv_8`, hd and hdll, extracted netlists, tt.
  The rail is a virtual rail behind a `sky130_fd_pr__pfet_01v8` header (80 fingers of
  5/0.15 um) that the enable switches; no NAND in the ring. Every stage drives the next
  stage and one more `inv_8`; the observed stage's second load is the observing buffer
  (the same cell). A 2 mA, 50 ps current pulse on `n1` starts the ring from its
  symmetric DC point (the simulator has no mismatch). After 3 settling crossings, 4
  periods are timed (counts); the transient's length is a count of estimated periods.
- **Points**: 1.26, 1.42, 1.58 and 1.88 V at 10 and 105 C, and the box's four corners
  (1.20 and 1.95 V at -40 and 125 C), none a sample node of `fit`; Liberty for each is
  written by `scale`.
- **Pin-charge conventions** (`bench/conventions.py`): each measured under the driver's
  edges into the grid's middle load and put in turn into a copy of our Liberty that
  OpenSTA times as below: the slew-window charge at the grid's middle transition, the
  same at the driver's own transition (written), the charge up to the input threshold,
  and the whole edge's charge until the output settles over the supply (one value for
  both edges).
- **Linearity**: period against N by least squares, R^2 >= 0.999; the slope is one
  stage's rise plus fall.
- **OpenSTA**: the ring broken open into a chain of 11 stages with the same loads, slews
  propagated until they repeat; one stage's rise plus fall against the slope, 10 %.
  Beside it, the NLDM view in ngspice: one stage under the driver's edges (as every table
  is measured) with our Liberty's pin capacitances as its load, slews fed back until they
  repeat (a perfect table lookup).
- **Sensitivities** (eq. 1): each transistor's threshold moved +/-10 mV by a DC source in
  series with its gates, one transient each, central differences; the 7-stage homogeneous
  ring and the 7-stage ring gated by `nand2_1` (stage 1, enable on B), at 1.26 and 1.88 V,
  10 C; spread per polarity (max - min) / mean over the stages. Moving every transistor
  of a polarity at once checks the sum.
- **Planted fault**: every nMOS of `inv_8` twice as long; the clean Liberty against the
  faulty rings must miss by value at every inner point.
- **Planted stimulus bug** (`tests/test_ring_planted.py`): a patch that puts the linear
  ramp back (`tests/cases/planted_linear_ramp.patch`, whose first lines say it is a
  deliberate test bug) is applied to a copy of the code, which fits hd inv_8 afresh; the
  ring gate must then fail at CI's point.

CI runs a fixed part (`proof.CI`): hd and hdll, N = 3, 5, 7 at 1.42 V, 10 C; the fault
in both there (N = 3, 5); the sensitivities of the 3-stage homogeneous and NAND-gated rings
in hd there. `tests/test_ring_report.py` holds the committed report's figures to their
bounds.

Measured (`reports/ring.md`, `make ring`: its decks ran at commit 0cf89c6, and the report
was written again at 78fa557 from the same decks, unchanged; 920 transients, 2.42 ngspice
core-hours): period against N has R^2 >= 0.99984 at every library, supply and
temperature; the virtual rail's mean is at most 0.51 % below VDD. OpenSTA on our scaled
Liberty is within 5 % of the ring's slope at all 24 (library, V, T) points, the box's
four corners among them: -3.8 % to +4.5 % (worst hdll 1.95 V 125 C, +4.5 %; hd 1.26 V
10 C -3.8 %, 1.20 V -40 C -3.1 %). Before the driver waveform (commit c14bfde: linear
ramps, pin capacitance from the slew window at the grid's middle transition) it was within
10 % at 5 of 16 points and -19.6 % at hd 1.26 V 10 C. OpenSTA's chain is within 1.8 % of
the NLDM view in ngspice, which is -3.1 % to +6.5 % from the ring: what is left is the
lumped pin capacitance's own. Each pin-charge convention, measured under the driver's
edges and timed by OpenSTA against the same rings (worst over the 24 points): slew window
at the grid's middle transition 13.1 %, at the driver's own transition (written) 4.5 %,
charge up to the input threshold 9.7 %, the whole edge's charge until the output settles
over the supply 5.3 % (always slow, +3.0 to +5.3 %). The planted fault is caught by value
at all 16 inner points (-22.1 to -30.3 %). Sensitivity spreads: homogeneous 0.1-0.8 % (bound 2 %),
NAND-gated 179-283 % (bound >= 30 %; the NAND stage's pMOS leads); moving every transistor
of a polarity at once agrees with the per-transistor sum within 0.4 %.

## Sign-off (each a test)

The user's bounds are in `portcorner/spec.py`: held out max(5 %, 2 ps), capacitance 5 %,
kit median 10 % extracted and 25 % plain, whole path 10 %, playback 1 %, 50 KB per per-cell
file, the box 1.20-1.95 V and -40..125 C, ring R^2 >= 0.999, OpenSTA against the ring's
slope 10 %, threshold-sensitivity spread <= 2 % homogeneous and >= 30 % NAND-gated,
virtual rail within 1 % of VDD, CI within 60 minutes on 2 cores.

- Held out against direct ngspice at three (V, T) the sample never saw (1.22 V -35 C,
  1.56 V 50 C, 1.93 V 120 C), all 49 points of the reference grid, every arc and quantity.
- Leave one corner out: at every shipped corner of a fitted section, our tables on that
  corner's own grid against the shipped ones (median per corner); where one misses, direct
  ngspice against the shipped table too.
- `scale` from saved models runs with ngspice absent from `PATH`.
- OpenSTA reads every written file with no error and no warning; Yosys maps
  `tests/cases/spine_chain.v` onto the written library and OpenSTA times it; the whole
  path in OpenSTA is within 10 % of ngspice of the mapped netlist.
- An independent simulation of the written file through its own units, thresholds and
  operating conditions passes, and a planted capacitance-unit fault is caught by value.
  It simulates each timing group as the file states it (its `when`, or every vector that
  sensitises it with its sense, the largest kept); a table that claims an output edge the
  cell does not make after that input edge has no ngspice value and is a violation.
- The twins (`tests/test_twins.py`): each of the seven exists in every shipped corner of
  hd and hdll; every shipped timing group has ours with the same identity; held out per
  arc class (combinational unate, combinational non-unate, three_state_enable,
  three_state_disable, pin capacitance) and library; the kit median per arc class at every
  shipped tt corner; planted faults caught by value on their arc while the clean file
  passes: rise and fall swapped on mux2i_1 S, timing_sense flipped on a21oi_2 B1; the
  worst vector taken, not the first; the whole path `tests/cases/twins_ci_path*.v`
  (a21oi_2 -> xnor2_1 -> mux2i_1 -> inv_8) within 10 % of ngspice. Yosys maps these
  designs with every cell instanced by name: a library of only the twins has no buffer
  or NAND for ABC to map free logic onto (it fails), so there is nothing left for ABC.
- **sdfrtp_1** (`tests/test_flop.py`, `tests/test_flop_search.py`; CI's sample: Q's
  delay bases, D setup (rise) and hold (fall), RESET_B recovery and removal, the CLK
  high pulse, in hd also SCE setup (fall) and the CLK low pulse, in hdll one `when`
  group against its base, tt, extracted, both libraries): the flop and every shipped
  group's vectors read from the kit; every check table under every vector that
  sensitises it, a pulse width under both captured values; each check's history (a
  real clock pulse, the constrained pin from its opposite level) read from its plan; the
  worst vector taken entrywise on unequal inputs in both orders (fast vector first, then
  slow first, and a model whose worst vector changes with the supply); the predicted
  brackets visit every point once, step to a neighbour each time and guess only from
  points already found; held out per class (clk->Q, clear, setup, hold, recovery,
  removal, min_pulse_width, pin capacitance) at 1.22 V, -35 C against direct ngspice
  under every vector, with the signed check error per class; the kit median per class
  at every shipped tt corner (check entries under 20 ps compared in ps and reported
  apart); at tt_060C_1v52 (hd), SCE's setup fall at (CLK 1.5 ns, SCE 0.5 ns) and CLK's
  low pulse at 0.01 ns no smaller than the worst direct value over every vector; at the
  sample's nodes inside the box no written check entry under the largest sampled value
  less 1 ps; every check simulated both ways at two seeded entries at 1.56 V, 50 C (the
  flop passes under every vector with the constrained edge 5 ps or 5 % on the safe side
  of the written value and fails under at least one that far on the unsafe side), a
  setup table halved and setup swapped with hold each caught by that simulation; the
  transients per check point; the written file keeps `ff`, `test_cell`, `clock`,
  `function` and every group's keys, states the check load and the vector that sets
  each check entry, reads clean in OpenSTA and stays under 50 KB; Yosys maps
  `tests/cases/register_reset.v` onto it (with inv_8, nand2_1 and buf_1 written at the
  same target) and OpenSTA reports a setup and a hold check at a flop's D whose library
  times lie in our tables. The pushout is the kit's own `violation_delay_degrade_pct`;
  the whole-range bisection count reaches 1 ps at the box's corners.
- Every written file round-trips and every per-cell file stays under 50 KB.
- What every written file says is checked against where it comes from
  (`portcorner.signoff.facts`): thresholds, `slew_derate_from_library` and units are the
  shipped reference corner's, which must be the nearest by the rule above;
  `operating_conditions`, nominal values and `voltage_map`s are the target's (with the
  shipped `process` and `tree_type`); `max_transition` is the shipped
  `default_max_transition`; `max_capacitance` follows the rule; the comment states the
  corner-RC pair (model section, netlist kind, parasitics). A file edited to stray from
  any of these is named.
- **Gates bite** (`portcorner gates`, `make gates`, `reports/gates.md`,
  `tests/test_gates.py`): every gate has a case just inside its limit that passes and one
  just past it that fails, on each side and for each kind of value (delay and transition
  where 5 % rules and where 2 ps rules, capacitance, kit median extracted and plain, whole
  path, playback, the 50 KB file size, an OpenSTA warning, the ring's R^2, OpenSTA
  match, both spreads and virtual rail; the Yosys warning and the
  unmet list in their own tests), run by the sign-off's own code on the committed
  sample's tables scaled or shifted. A test compares `spec.py` with the bounds above.
- **SDF**: OpenSTA writes SDF (`write_sdf`) from our file for `tests/cases/twins_sdf*.v`
  and reads it back (`read_sdf`) with no warning; every IOPATH it writes, min and max,
  each sense and COND, equals our own NLDM lookup with slews propagated stage by stage
  (`portcorner.signoff.sdf`), for combinational and three-state enable arcs. OpenSTA's
  two-value IOPATH carries no disable delay, so its disable arcs stay unannotated.
- **Playback** (`portcorner.model.playback`, `decks/playback.sp`): each combinational
  arc's saved model becomes an ngspice subcircuit whose `.param`s carry the model's own
  equations (EKV time scales, the Lagrange polynomial in supply and temperature, the
  spline in log transition and square root of load, as a sum of its cardinal cubics) and whose output is timed from the input
  (timers from the input's 1 % crossings; each edge linear between the slew thresholds,
  steep outside). Played back under the characterisation's own input edges (the driver's,
  the timers' lead from the edge's own shape) and loads at seeded
  points of the box, it is within 1 % of the Python model and within max(5 %, 2 ps) of
  the transistor netlist. A three-state arc plays back as a behavioural driver behind a
  conductance (1 S) that its enable edge turns on and its disable turns off, under the
  characterisation's own holding switch, so the enable's delay and transition and the
  disable's 10 % current crossing are measured exactly as on the netlist.

CI runs a fixed part of `make corners`: hd inv_8, nand2_1 and buf_1 in tt (extracted),
hd inv_8 in tt (plain), hdll inv_8 in tt, with their held-out and leave-one-corner-out
checks; a fixed part of `make matrix`: in hd a21oi_2 B1, mux2i_1 S, ebufn_2 TE_B and
inv_8, in hdll mux2i_1 S, ebufn_2 TE_B and inv_8 (one arc of every class in each
library), tt, extracted, held out at 1.22 V, -35 C; and sdfrtp_1's sample above; models
are fitted afresh in every run. `tests/test_corners_report.py` holds the committed
`reports/corners.md` (ss and ff, which only `make corners` measures) to the bounds the
same way `tests/test_matrix_report.py` holds `reports/matrix.md`. Figures not yet met are listed in
`tests/unmet.toml` (today: a few held-out points near the box's cold, low-supply corner
and after 5 ns inputs; the ss corners whose shipped tables disagree with ngspice itself;
the three-state disable at 1.22 V, -35 C, where the driver current's 10 % crossing jumps
between neighbouring input transitions; the kit median of hdll's enable, where direct
ngspice is as far from the kit as our model; and sdfrtp_1's tables, still measured under
linear ramps), and CI prints the list after every run. The measured numbers are in
`reports/corners.md` (issue 5's cells) and `reports/matrix.md` (every twin arc, tt); both
were measured under linear ramps, before the driver waveform, and say so on their first
line (they are not re-run here).

CI's sample arcs against the kit at the shipped tt corners, before and after the driver
waveform (`reports/kit_median.md`, `bench/kit_median.py`, commits c14bfde and dc08aa0):
hd tt_025C_1v80 unate 2.6 -> 5.0 %, non-unate 5.4 -> 4.8 %, enable 9.9 -> 9.8 %, disable
8.5 -> 5.7 %, pin capacitance 3.4 -> 2.3 %; hd tt_100C_1v80 disable 11.6 -> 7.7 % (its row
left the unmet list); hdll tt_025C_1v80 unate 7.5 -> 4.5 %, non-unate 3.4 -> 3.9 %,
enable 14.0 -> 13.8 % (still a row), disable 7.8 -> 6.0 %, pin capacitance 4.5 -> 4.9 %.
The hd kit states `driver_model : "ramp"`: its tables were made under linear ramps, so a
part of the unate class's 2.6 -> 5.0 % is the stimulus itself, not an error.

`tests/test_matrix_report.py` holds every per-class figure of the committed
`reports/matrix.md` to its bound, so a figure `make matrix` measured over its bound stands
as a row of the unmet list too.

Measured for the twins under linear ramps (`reports/matrix.md`, sections tt and ff, 186 arc models, 169,920
transients, 5.72 ngspice core-hours; ss not yet run): held out, hd extracted 4 of 12,936
unate points outside (worst 7.3 %, all ff) and 0 of 7,056 non-unate; hdll extracted 33
of 27,048 unate (worst 9.3 %); the disable misses at 1.22 V, -35 C in both libraries.
The kit median per class is within bound at tt (hd extracted 2.0-9.9 % except the
disable's 11.6 %; hdll 3.0-7.8 % except the enable's 14.0 %) and over it at ff (hd
extracted 17.6-22.3 %, hdll 10.9-19.4 %), where direct ngspice is as far from the kit
as the model is (hd ff_100C_1v65 unate 22.4 % direct against 22.3 % ours). Whole path
through all six twins: STA within +4.6 % (hd) and +3.3 % (hdll) of ngspice.

Measured for sdfrtp_1 under linear ramps, every check table under every vector after a
running history with Q at the smallest load (`reports/matrix.md`, its own section, `portcorner
matrix --part flop --sections tt` at the commit it names: every table of hd and hdll, tt, extracted, 60,022
transients, 3.34 ngspice core-hours; ff and ss not yet run), held out at the three (V,
T) on every reference grid against direct ngspice under every vector: CLK->Q within
3.7 % (hd) and 3.9 % (hdll), 0 misses; clear 0 misses in hd, 83 of 4,704 in hdll (its 16
`when` groups as ratios, worst 8.1 %); removal within 1.2 %; the other checks miss at a
few entries near the cold, low-supply corner (hd setup 3 of 162, hold 12 of 162 (worst
43 ps), recovery 2 of 27, min_pulse_width 2 of 27; hdll setup 23 of 162, hold 10 of 162,
recovery 2 of 27, min_pulse_width 1 of 27); pin capacitance within 2.3 %. The check
model minus direct ngspice, signed, over the same entries: setup +16.9 ps (hd) and +38.6
ps (hdll) on average, min_pulse_width +16.5 and +16.6 ps, recovery +4.8 and -0.5 ps,
removal -1.2 and -1.7 ps, hold -2.6 and -3.0 ps (most optimistic -43.3 ps): hold and
removal lean to the optimistic side, and a test at 1.22 V, -35 C that asks every class's
signed mean to be at least -1 ps stands on the unmet list. Transients per check point
(the relaxed runs included): 7.8 (setup, hold: SCE's two Q edges each need a lead), 5.0
(recovery, removal), 4.7-5.0 (min_pulse_width); 6.6 over every hd check point, 5.8 (hd)
and 5.2 (hdll) over CI's check tables, against about 16 for the whole-range bisection
before. Against the kit at the shipped tt corners, the class medians are 1.2-9.4 %
except hd hold (12.2 % at tt_025C_1v80), hd recovery (16.7 % at tt_100C_1v80), hdll
setup (11.7 %) and hdll recovery (13.8 %), where direct ngspice is as far from the kit
(CI: hd recovery 17.2 % at tt_100C_1v80): the running history, the smallest Q load and
the worst vector at every entry move our checks away from the kit's convention.
Each missed figure is a row of `tests/unmet.toml`.

## Packages

The peer Liberty parser `liberty-parser` is not a dependency. It is only a peer to
compare against in `bench/parse.py`, installed by `pip install -e '.[bench]'`.
`lark-cython` runs our own `liberty.lark` with lark's API. The reader falls back to
plain lark if it is missing. `matplotlib` draws the matrix report's histograms (imported
only there). `lctime` was refused by the registry, so we do not use it. Its
layout (one module per measurement) is followed, and nothing of its code is taken.

# portcorner

Liberty for the open sky130 standard cells (`sky130_fd_sc_hd`, `sky130_fd_sc_hdll`) at
supplies and temperatures the shipped corners do not cover. Every number in a written
file comes from our own ngspice runs on the kit's models and cells (Magic-extracted by
default). The measured error is reported next to it. Shipped tables are used only as a
reference to measure that error against.

## Set-up and use (fresh machine)

Install, then run the main job on the embedded default: hd `inv_8`, `nand2_1` and `buf_1`
at `tt_025C_1v50` (tt models, 25 C, 1.50 V). The output goes to
`build/sky130_fd_sc_hd/tt_025C_1v50/`.

    make demo

Install, then run the tests. `.ci/run` runs exactly this.

    make test

Both commands need the kits under `$PDK_ROOT` and ngspice, Magic, OpenSTA (`sta`) and
Yosys on `PATH`. All of these are on a `chip` machine. Python is 3.11 (`python3`).
The dependencies are pinned in `pyproject.toml`: `lark`, `numpy`, `scipy`, `click` and
`pytest`.

Other commands:

- `portcorner scale --library L --cells inv_8,... --target tt_025C_1v50 --netlist extracted|plain`
- `make merge OUT=dir CORNER=...`: merges the per-cell files of one corner into one library.
- `portcorner roundtrip FILE`
- `make sample`: regenerates the committed sample in `samples/`.

## How a corner is made

1. **Kit** (`portcorner.kit`). The kit's own Liberty header supplies the thresholds,
   `slew_derate_from_library`, units, templates and each cell's index grids. The area
   comes from the kit's LEF, and the models from `libs.tech/combined/sky130.lib.spice`.
   Nothing is typed in. An unknown kit or a missing `$PDK_ROOT` raises an error that
   says `nokit`.
2. **Layout** (`portcorner.layout`). Magic extracts each cell from the kit GDS: C-only
   parasitics, `cthresh 0`, keeping `ad/as/pd/ps`, ports in the kit's order.
   `--netlist plain` uses the kit's schematic netlist instead.
3. **Characterisation** (`portcorner.char`, decks in `portcorner/decks/`). There is one
   ngspice process per arc, with `set num_threads=1`. It loads the models once and
   steps through every (supply, input transition, load) point with `alter`. The ramp
   follows the header's slew thresholds and derate. It measures `cell_rise`,
   `cell_fall`, `rise_transition`, `fall_transition` and the input pin's
   `rise_capacitance`/`fall_capacitance`. A missing measurement, or an output that
   did not settle, is an error that names the deck.
4. **Model** (`portcorner.model`). Each arc gets an EKV macro-model: a chain of
   inverting stages whose devices carry reference 000's eq. 2 current,
   k·ln^α(1+exp((Vgs−Vth)/(α·n·V_T))). It has a per-polarity Vth, n, α and
   channel-length modulation, plus a Miller coupling. It is solved as an ODE for each
   ramp and fitted by least squares on a sparse sample: grid positions
   (0,2,3,4,6)² at 1.30, 1.50, 1.70 and 1.95 V. 1.80 V is left out on purpose, so the
   kit's own corner is a held-out check. A smooth correction surface, measured at the
   sample points, absorbs what the macro-model misses. The fitted model then fills the
   full 7×7 grids at the target.
5. **Output** (`portcorner.output`). Writes one Liberty per cell per corner, and a merged
   one. The header is derived from the shipped header with the new
   `operating_conditions`. It leaves out every shipped table (wire loads, driver
   waveforms, power).

## Sign-off (each a test)

- OpenSTA reads every written file with no error and no warning.
- Yosys maps `tests/cases/spine_chain.v` onto the written library, and OpenSTA times it.
- Scaled tables are checked against direct ngspice at points the fit never saw, with a
  bound of max(5 %, 2 ps).
- The whole path in OpenSTA is checked against ngspice of the mapped netlist, within
  10 %.
- At 1.80 V our tables are compared with the shipped `tt_025C_1v80` (median; extracted
  ≤ 10 %, plain ≤ 25 %).
- A planted capacitance-unit fault is caught as values out of tolerance on an arc.
- Every written file round-trips and stays under 50 KB.

Figures not yet met are listed in `tests/unmet.toml`, and CI prints the list after
every run. The measured numbers are in `reports/spine.md`.

## Packages

The peer Liberty parser `liberty-parser` is not a dependency. It is only a peer to
compare against. `lctime` was refused by the registry, so we do not use it. Its
layout (one module per measurement) is followed, and nothing of its code is taken.

"""`portcorner ring`: the proof bench of "Homogeneous Ring Oscillator with Staggered Layout
for Delay Variability Characterization" (sections 2.1-2.3) on our scaled Liberty.

For each library: Liberty written by `scale` at (V, T) points no sample holds; OpenSTA
times the ring broken open (`chain`); ngspice runs the homogeneous rings of N stages
(`period`); the period against N by least squares gives one stage's rise plus fall delay
(`linearity`), which must match OpenSTA's.  The 7-stage homogeneous and NAND-gated rings
give each transistor's dT/dVth by central differences (`sensitivity`).  The same rings
with every nMOS of the cell twice as long (the planted fault) must miss OpenSTA by value.
"""
from __future__ import annotations

import json
import os
from dataclasses import asdict, dataclass, field
from pathlib import Path

from .. import spec
from ..char.deck import Process
from ..char.pool import run_all
from ..flow import (SAMPLE_SUPPLIES, SAMPLE_TEMPERATURES, driver_model, full_name,
                    load_models, section_thresholds)
from ..kit import Corner, find_kit
from ..kit.thresholds import Thresholds
from ..layout import cell_netlist
from ..layout.extract import subckt_ports
from ..output.write import write_run
from . import chain, conventions, linearity, sensitivity, stage_repeat
from .netlist import gate_shifted, nfet_length_scaled
from .period import Run, RingDeck, run_ring_deck
from .ring import HOMOGENEOUS, NAND_CELL, NAND_GATED, OUTPUT, RAILS, Ring, instances

RING_CELL = "inv_8"
SECTION, NETLIST_KIND = "tt", "extracted"
RING_STAGES = (3, 5, 7, 13)
#: Four supplies and two temperatures inside the box, none a sample node of `fit`.
RING_SUPPLIES = (1.26, 1.42, 1.58, 1.88)
RING_TEMPERATURES = (10.0, 105.0)
#: The box's own corners, supply and temperature both at an end of the box.
RING_EXTREMES = ((1.20, -40.0), (1.95, -40.0), (1.20, 125.0), (1.95, 125.0))
#: The threshold step of the central differences (V), one pair of runs per transistor.
SHIFT_V = 0.010
#: The planted fault: every nMOS of the ring's cell this many times as long.
FAULT_LENGTH_FACTOR = 2.0
VARIANTS = ("clean", "fault")
#: The NAND-gated ring's period is not estimated by the chain: its first run is sized
#: this many times the homogeneous ring's estimate.
NAND_ESTIMATE_FACTOR = 4.0
#: A longer ring sized from the shortest's measured period, N / N_min times it, runs this
#: many times that long (one stage of a long ring is a few per cent slower: its swing is
#: fuller).
SIZED_MARGIN = 1.25


@dataclass(frozen=True)
class Plan:
    libraries: tuple[str, ...]
    stages: tuple[int, ...]
    points: tuple[tuple[float, float], ...]  # (V, C) of the period rings
    fault_points: tuple[tuple[float, float], ...]
    fault_stages: tuple[int, ...]
    sensitivity_libraries: tuple[str, ...]
    sensitivity_points: tuple[tuple[float, float], ...]
    sensitivity_stages: int = 7

    def describe(self) -> str:
        return (f"libraries {', '.join(self.libraries)}; N = {', '.join(map(str, self.stages))} at "
                + ", ".join(f"{v:g} V {t:g} C" for v, t in self.points)
                + f"; the planted fault at N = {', '.join(map(str, self.fault_stages))}, "
                + ", ".join(f"{v:g} V {t:g} C" for v, t in self.fault_points)
                + f"; sensitivities ({self.sensitivity_stages} stages) in "
                + ", ".join(self.sensitivity_libraries) + " at "
                + ", ".join(f"{v:g} V {t:g} C" for v, t in self.sensitivity_points))


HD, HDLL = "sky130_fd_sc_hd", "sky130_fd_sc_hdll"
INNER_POINTS = tuple((v, t) for t in RING_TEMPERATURES for v in RING_SUPPLIES)
FULL_POINTS = INNER_POINTS + RING_EXTREMES
#: the planted fault at the inner points (it is caught by value there by 30-41 %)
FULL = Plan((HD, HDLL), RING_STAGES, FULL_POINTS, INNER_POINTS, RING_STAGES, (HD, HDLL),
            ((RING_SUPPLIES[0], RING_TEMPERATURES[0]), (RING_SUPPLIES[-1], RING_TEMPERATURES[0])))
#: CI's fixed part: both libraries at one (V, T) for N = 3, 5, 7 (a 13-stage ring costs
#: as much as the other three); the fault in both at that point for N = 3, 5; the
#: sensitivities in hd at that point, of the 3-stage homogeneous and NAND-gated rings (a
#: 7-stage pair takes 68 transients of 7 stages).
CI_POINT = (RING_SUPPLIES[1], RING_TEMPERATURES[0])
CI = Plan((HD, HDLL), (3, 5, 7), (CI_POINT,), (CI_POINT,), (3, 5), (HD,), (CI_POINT,), 3)


def _check_points(points) -> None:
    for v, t in points:
        if v in SAMPLE_SUPPLIES or t in SAMPLE_TEMPERATURES:
            raise ValueError(f"ring point {v:g} V {t:g} C is a sample node of `fit`")
        if not (spec.SUPPLY_BOX[0] <= v <= spec.SUPPLY_BOX[1]
                and spec.TEMPERATURE_BOX[0] <= t <= spec.TEMPERATURE_BOX[1]):
            raise ValueError(f"ring point {v:g} V {t:g} C is outside the fitted box")


_check_points(FULL_POINTS)


# ------------------------------------------------------------------ results


@dataclass
class PointResult:
    """One (library, variant, V, T): the ring periods against OpenSTA's chain."""

    library: str
    variant: str
    vdd: float
    temperature: float
    periods_ns: dict[int, float]
    rail_mean_v: dict[int, float]
    rail_min_v: dict[int, float]
    slope_ns: float
    intercept_ns: float
    r2: float
    sta_rise_ns: float
    sta_fall_ns: float
    sta_rise_slew_ns: float  # the library's slew (a measured slew over slew_derate)
    sta_fall_slew_ns: float
    slew_derate: float  # the header's slew_derate_from_library
    #: the observed stage of the longest ring: delays and output slews (ns)
    ring_rise_ns: float
    ring_fall_ns: float
    ring_rise_slew_ns: float
    ring_fall_slew_ns: float
    #: the NLDM view in ngspice (`stage_repeat`): ramps and our Liberty's pin capacitances
    nldm_rise_ns: float
    nldm_fall_ns: float
    liberty: str
    #: each pin-charge convention (`conventions`): (rise pF, fall pF, OpenSTA rise+fall ns)
    conventions: dict = field(default_factory=dict)

    @property
    def nldm_ns(self) -> float:
        return self.nldm_rise_ns + self.nldm_fall_ns

    @property
    def sta_ns(self) -> float:
        return self.sta_rise_ns + self.sta_fall_ns

    @property
    def error(self) -> float:
        """OpenSTA's rise plus fall against the ring's slope, relative to the slope."""
        return (self.sta_ns - self.slope_ns) / self.slope_ns

    @property
    def sta_ok(self) -> bool:
        return spec.within_ring_sta(self.sta_ns, self.slope_ns)

    @property
    def rail_ok(self) -> bool:
        return all(spec.within_rail(m, self.vdd) for m in self.rail_mean_v.values())


@dataclass
class BenchResult:
    plan: str
    points: list[PointResult] = field(default_factory=list)
    sensitivities: list[sensitivity.RingSensitivity] = field(default_factory=list)
    transients: int = 0
    ngspice_seconds: float = 0.0  # summed over the decks (cached decks: when they ran)

    def tally(self, pairs: list[tuple]) -> list:
        """Drop and add up the seconds of (result, seconds) pairs."""
        self.ngspice_seconds += sum(sec or 0.0 for _, sec in pairs)
        return [r for r, _ in pairs]

    def point(self, library: str, variant: str, vdd: float, temperature: float) -> PointResult:
        return next(p for p in self.points if (p.library, p.variant, p.vdd, p.temperature)
                    == (library, variant, vdd, temperature))

    def save(self, path: Path) -> Path:
        path.parent.mkdir(parents=True, exist_ok=True)
        data = {"plan": self.plan, "transients": self.transients,
                "ngspice_seconds": self.ngspice_seconds,
                "points": [asdict(p) for p in self.points],
                "sensitivities": [s.record() for s in self.sensitivities]}
        tmp = path.with_suffix(".json.tmp")
        tmp.write_text(json.dumps(data, indent=1))
        os.replace(tmp, path)
        return path


# ------------------------------------------------------------------ cells


@dataclass(frozen=True)
class Cells:
    """The library's extracted subckts the rings use, with their ports and pins."""

    library: str
    texts: dict[str, str]  # short cell name -> subckt text
    ports: dict[str, list[str]]
    names: dict[str, str]  # short -> subckt name
    thresholds: Thresholds  # the section's, read from the kit's headers

    @property
    def ring_input(self) -> str:
        return next(p for p in self.ports[RING_CELL] if p not in RAILS + (OUTPUT,))


def cells_of(library: str, workdir: Path) -> Cells:
    texts, ports, names = {}, {}, {}
    for cell in (RING_CELL, NAND_CELL):
        path = cell_netlist(library, full_name(library, cell), NETLIST_KIND,
                            Path(workdir) / "netlists" / NETLIST_KIND)
        texts[cell] = path.read_text()
        ports[cell] = subckt_ports(texts[cell])
        names[cell] = full_name(library, cell)
    return Cells(library, texts, ports, names,
                 section_thresholds(library, SECTION, names[RING_CELL]))


def _subckts(cells: Cells, ring: Ring, variant: str, shifted: bool) -> tuple[str, dict | None, dict]:
    """(subckt text, the shifted names or None, each cell's transistors)."""
    used = sorted({ring.cell, ring.stage_cell(1)})
    texts = {c: cells.texts[c] for c in used}
    if variant == "fault":
        texts[ring.cell] = nfet_length_scaled(texts[ring.cell], cells.names[ring.cell],
                                              FAULT_LENGTH_FACTOR)
    parts = [texts[c] for c in used]
    names, groups = None, {}
    if shifted:
        names = {}
        for c in used:
            text, groups[c] = gate_shifted(texts[c], cells.names[c], cells.names[c] + "__vth")
            names[c] = cells.names[c] + "__vth"
            parts.append(text)
    return "\n".join(parts), names, groups


def _deck(cells: Cells, ring: Ring, variant: str, runs: list[Run], workdir: Path, name: str,
          purpose: str, shifted: bool = False) -> RingDeck:
    text, names, _ = _subckts(cells, ring, variant, shifted)
    inst = instances(ring, cells.ports, cells.names, names)
    fault = (f"; planted fault: every nMOS of {ring.cell} {FAULT_LENGTH_FACTOR:g}x as long"
             if variant == "fault" else "")
    desc = (f"{ring.stages} stages of {cells.names[ring.cell]} ({ring.gating}), fanout 2, "
            f"netlist {NETLIST_KIND}{fault}")
    kit = find_kit(cells.library)
    run_dir = Path(workdir) / "runs" / "ring" / cells.library / name
    return RingDeck(ring, text, inst, Process(kit.model_lib, SECTION), tuple(runs), run_dir,
                    name, purpose, desc, cells.thresholds)


# ------------------------------------------------------------------ the bench


def _stage_repeat_job(cells: Cells, liberty: Path, vdd: float, temperature: float,
                      sta: chain.StageDelay, workdir: Path, drv) -> tuple:
    """(deck text, run folder, name) of the NLDM view of one stage at (V, T), its loads the
    pin capacitances our Liberty states (two pins: the next stage and the load)."""
    from ..kit.header import capacitance_unit_of
    from ..liberty import parse_file

    lib = parse_file(liberty)
    unit = capacitance_unit_of(lib)
    pin = lib.cell(cells.names[RING_CELL]).pin(cells.ring_input)
    c_rise = 2 * float(pin.get("rise_capacitance")) * unit
    c_fall = 2 * float(pin.get("fall_capacitance")) * unit
    kit = find_kit(cells.library)
    text = stage_repeat.deck_text(cells.texts[RING_CELL], cells.names[RING_CELL],
                                  cells.ports[RING_CELL], cells.ring_input, OUTPUT,
                                  Process(kit.model_lib, SECTION), cells.thresholds, vdd, temperature,
                                  c_rise, c_fall, 8 * sta.rise_plus_fall * 1e-9,
                                  drv.shapes(vdd, temperature), drv.describe())
    name = f"{cells.library.removeprefix('sky130_fd_sc_')}.{RING_CELL}.stage_repeat.{vdd:g}V.{temperature:g}C"
    return text, Path(workdir) / "runs" / "ring" / cells.library / name, name


def _run_stage_repeat(job: tuple) -> tuple[chain.StageDelay, float | None]:
    return stage_repeat.repeated_stage(*job)


def _run_conventions(job: tuple) -> tuple[dict, float | None]:
    library, vdd, temperature, liberty, pin, workdir, models = job
    return conventions.measure(library, RING_CELL, pin, OUTPUT, SECTION, NETLIST_KIND, vdd,
                               temperature, Path(liberty), workdir, models)


def liberty_at(library: str, vdd: float, temperature: float, workdir: Path, models: Path,
               out: Path) -> Path:
    """Our Liberty for the ring cell at (V, T), written by `scale` from the saved models
    (fitted first where missing)."""
    corner = Corner(SECTION, temperature, vdd)
    run = load_models(library, [RING_CELL], corner, NETLIST_KIND, workdir, models)
    paths, _ = write_run(run, Path(out) / library / corner.name)
    return paths[0]


def _period_decks(plan: Plan, cells: dict, workdir: Path, stages_of,
                  estimate) -> list[tuple[RingDeck, tuple]]:
    """One deck per (library, variant, N, temperature), its supplies in the deck's loop."""
    jobs = []
    for lib in plan.libraries:
        for variant in VARIANTS:
            points = plan.points if variant == "clean" else plan.fault_points
            for n in stages_of(variant):
                ring = Ring(lib, RING_CELL, n)
                for t in sorted({t for _, t in points}):
                    runs = [estimate(lib, variant, n, v, t) for v, tt in points if tt == t]
                    name = f"{ring.name}.{variant}.{t:g}C"
                    jobs.append((_deck(cells[lib], ring, variant, runs, workdir, name, "period"),
                                 (lib, variant, n, t)))
    return jobs


def run_bench(plan: Plan, workdir: Path, models: Path, out: Path) -> BenchResult:
    """Every figure of the plan, in three rounds of the process pool: the shortest rings
    (sized from OpenSTA's chain) and the sensitivity rings' nominal runs; the longer rings
    (sized from the shortest's measured period); the shifted runs (sized from the nominal)."""
    workdir, out = Path(workdir).resolve(), Path(out)
    result = BenchResult(plan.describe())
    stage_sta: dict[tuple, chain.StageDelay] = {}
    libs: dict[tuple, Path] = {}
    cells = {lib: cells_of(lib, workdir) for lib in set(plan.libraries) | set(plan.sensitivity_libraries)}
    every = set(plan.points) | set(plan.fault_points) | set(plan.sensitivity_points)
    for lib in sorted(cells):
        for v, t in sorted(every):
            libs[lib, v, t] = liberty_at(lib, v, t, workdir, models, out)
            stage_sta[lib, v, t] = chain.stage_delay(libs[lib, v, t], lib, RING_CELL,
                                                     cells[lib].ring_input, OUTPUT,
                                                     workdir / "runs" / "ring" / lib)
    stages = {"clean": plan.stages, "fault": plan.fault_stages}
    first = {k: min(v) for k, v in stages.items()}
    nldm_keys = [(lib, v, t) for lib in plan.libraries for v, t in plan.points]
    nldm = dict(zip(nldm_keys, result.tally(run_all(_run_stage_repeat, [
        _stage_repeat_job(cells[lib], libs[lib, v, t], v, t, stage_sta[lib, v, t], workdir,
                          driver_model(lib, SECTION, NETLIST_KIND, workdir, models))
        for lib, v, t in nldm_keys]))))
    result.transients += stage_repeat.ITERATIONS * 2 * len(nldm_keys)

    def from_chain(lib, variant, n, v, t):
        return Run(v, t, n * stage_sta[lib, v, t].rise_plus_fall * 1e-9)

    jobs = _period_decks(plan, cells, workdir, lambda var: (first[var],), from_chain)
    for lib in plan.sensitivity_libraries:
        for gating in (HOMOGENEOUS, NAND_GATED):
            ring = Ring(lib, RING_CELL, plan.sensitivity_stages, gating)
            factor = 1.0 if gating == HOMOGENEOUS else NAND_ESTIMATE_FACTOR
            runs = [Run(v, t, factor * ring.stages * stage_sta[lib, v, t].rise_plus_fall * 1e-9)
                    for v, t in plan.sensitivity_points]
            jobs.append((_deck(cells[lib], ring, "clean", runs, workdir, f"{ring.name}.nominal",
                               "nominal period"), (lib, "nominal", gating)))
    measured = result.tally(run_all(run_ring_deck, [d for d, _ in jobs]))
    by_key = {key: (deck, m) for (deck, key), m in zip(jobs, measured)}

    def shortest(lib, variant, v, t) -> float:
        deck, ms = by_key[lib, variant, first[variant], t]
        return ms[[r.vdd for r in deck.runs].index(v)].period

    def from_shortest(lib, variant, n, v, t):
        return Run(v, t, shortest(lib, variant, v, t) * n / first[variant], margin=SIZED_MARGIN)

    more = _period_decks(plan, cells, workdir,
                         lambda var: tuple(n for n in stages[var] if n != first[var]), from_shortest)
    measured = result.tally(run_all(run_ring_deck, [d for d, _ in more]))
    by_key.update({key: (deck, m) for (deck, key), m in zip(more, measured)})
    result.transients += sum(len(d.runs) for d, _ in jobs + more)
    for lib in plan.libraries:
        for variant in VARIANTS:
            points = plan.points if variant == "clean" else plan.fault_points
            for v, t in points:
                periods, mean, low = {}, {}, {}
                for n in stages[variant]:
                    deck, ms = by_key[lib, variant, n, t]
                    m = ms[[r.vdd for r in deck.runs].index(v)]
                    periods[n], mean[n], low[n] = m.period * 1e9, m.rail_mean, m.rail_min
                fit = linearity.fit(list(periods), list(periods.values()))
                s = stage_sta[lib, v, t]
                ideal = nldm.get((lib, v, t))
                result.points.append(PointResult(
                    lib, variant, v, t, periods, mean, low, fit.slope, fit.intercept, fit.r2,
                    s.rise, s.fall, s.rise_slew, s.fall_slew,
                    cells[lib].thresholds.slew_derate,
                    m.rise * 1e9, m.fall * 1e9,
                    m.rise_slew * 1e9, m.fall_slew * 1e9,
                    ideal.rise if ideal else float("nan"),
                    ideal.fall if ideal else float("nan"), str(libs[lib, v, t])))
    # each pin-charge convention in OpenSTA against the same rings
    clean = [p for p in result.points if p.variant == "clean"]
    found = result.tally(run_all(_run_conventions, [
        (p.library, p.vdd, p.temperature, p.liberty, cells[p.library].ring_input, workdir, models)
        for p in clean]))
    for p, conv in zip(clean, found):
        p.conventions = conv
    # the shifted runs, central differences
    sens_jobs = []
    for lib in plan.sensitivity_libraries:
        for gating in (HOMOGENEOUS, NAND_GATED):
            ring = Ring(lib, RING_CELL, plan.sensitivity_stages, gating)
            deck, nominal = by_key[lib, "nominal", gating]
            _, _, groups = _subckts(cells[lib], ring, "clean", True)
            for k, (v, t) in enumerate(plan.sensitivity_points):
                period = nominal[k].period
                for c, runs in sensitivity.chunks(ring, groups, v, t, period, SHIFT_V):
                    name = f"{ring.name}.shift.{v:g}V.{t:g}C.{c}"
                    sens_jobs.append((_deck(cells[lib], ring, "clean", runs, workdir, name,
                                            "threshold sensitivity", shifted=True),
                                      (lib, gating, v, t, period)))
    measured = result.tally(run_all(run_ring_deck, [d for d, _ in sens_jobs]))
    result.transients += sum(len(d.runs) for d, _ in sens_jobs)
    result.sensitivities = sensitivity.collect(
        [(key, deck.runs, m) for (deck, key), m in zip(sens_jobs, measured)], SHIFT_V)
    return result

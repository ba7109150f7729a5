"""`portcorner fit` and `portcorner scale`: sample once, then write any corner in the box.

`fit` runs one ngspice process per (arc, model section) over a fixed tensor sample
(transition positions x load positions x supply nodes x temperature nodes), builds each
arc's model (`model.arc`) and saves it as JSON (`model.store`).  `scale` reads the saved
models, takes grids, thresholds and `max_transition` from the shipped corner of the same
section nearest the target, and writes Liberty; it runs no ngspice when the models exist.
Stages live in their own packages (kit, layout, char, model, output); this module plans
the runs and passes results between them.
"""
from __future__ import annotations

import hashlib
import subprocess
import time
from dataclasses import dataclass, field
from functools import lru_cache
from importlib import resources
from pathlib import Path

import numpy as np

from . import __version__, spec
from .char import delay
from .char.arcs import (Arc, ArcError, CellPins, Point, TimingGroup, cell_arcs,
                         liberty_interface)
from .char import driver
from .char.deck import Process
from .char.job import DeckJob, run_job
from .char.stimulus import (DRIVER_CELL, EDGES as STIMULUS_EDGES, DriverModel, StimulusError,
                            window_fractions)
from .char.pool import run_all
from .kit import Corner, Header, find_kit, read_header
from .kit.corner import CornerError, nearest
from .kit.lef import cell_area
from .layout import cell_netlist
from .layout.extract import subckt_ports
from .model import store
from .model.arc import ArcModel, Box, build

#: The sample, fixed by count: supply nodes and temperature nodes just outside the box
#: (1.20-1.95 V, -40..125 C) and never at a shipped corner's (V, T), so every shipped
#: corner is a held-out check; input transitions and loads geometric over every grid the
#: section's shipped corners use, as few as keep neighbours within TRANSITION_STEP and
#: LOAD_STEP of each other (measured: a load step of 5.8 left ss points 7 % off at a
#: node, 4.6 held tt within the bound).  Five supplies by four temperatures, chosen by
#: `bench/sample.py` (reports/sample.md): on hd inv_8, nand2_1 and a21oi_2 at 14
#: held-out (V, T) no design node holds, no point outside the bound, where the earlier
#: 6 x 5 nodes left 4 (tt) and every cheaper design tried left more.
SAMPLE_SUPPLIES = (1.18, 1.32, 1.64, 1.81, 1.98)
SAMPLE_TEMPERATURES = (-45.0, -3.0, 40.0, 130.0)
TRANSITION_STEP = 2.75
LOAD_STEP = 4.0
#: The transition x load interpolant (`model.arc.surface`).
INTERPOLANT = "spline"
#: Where the pin capacitance is taken: at the input transition the driver itself gives at
#: the written corner (`DriverModel.own_transition`: the field's gate-typical edge, which
#: grows as the supply falls, as the edges a pin sees in a path do) and at the load of
#: this index_2 position of the written grid (the middle of the 7x7 grid).  Measured on
#: the ring bench against the grid's fixed middle transition (reports/ring.md).
CAPACITANCE_LOAD_POSITION = 3
#: A flop's pins (still on linear ramps, `flop_flow`) take theirs at this (index_1,
#: index_2) position of the written grid.
CAPACITANCE_POSITION = (3, CAPACITANCE_LOAD_POSITION)
#: The saved driver waveform of a (library, section, netlist kind), beside its models.
DRIVER_FILE = "driver_waveform.json"
#: The demo's cells: inv_8 is the spine; nand2_1 and buf_1 let Yosys map a design.
SPINE_CELLS = ("inv_8", "nand2_1", "buf_1")
MODEL_DIR = Path("build/models")


class FlowError(ValueError):
    """A user error (unknown cell, corner outside the box, cell kind not supported...):
    one line that names what is wrong."""


def full_name(library: str, cell: str) -> str:
    return cell if cell.startswith(library + "__") else f"{library}__{cell}"


def sample_box(transitions: np.ndarray, loads: np.ndarray) -> Box:
    return Box(spec.SUPPLY_BOX, spec.TEMPERATURE_BOX, (float(transitions[0]), float(transitions[-1])),
               (float(loads[0]), float(loads[-1])))


# ------------------------------------------------------------------ what the kit says


@dataclass
class CellSpec:
    """A cell's interface (pins, arcs) from its shipped Liberty, the index range of the
    section's shipped grids, its area and its netlist."""

    name: str
    pins: CellPins
    groups: list[TimingGroup]
    arcs: list[Arc]
    transition_range: tuple[float, float]  # ns, over the section's shipped grids
    load_range: tuple[float, float]  # pF
    area: float
    netlist: Path


def section_headers(library: str, section: str, cells: tuple[str, ...]) -> list[tuple[Corner, Header]]:
    """Every shipped corner of a model section, read for `cells` only."""
    kit = find_kit(library)
    corners = kit.corners(section)
    if not corners:
        raise FlowError(f"{library} ships no corner of model section {section!r} "
                        f"(it ships {', '.join(kit.shipped_corners())})")
    return [(c, read_header(kit.liberty(c.name), cells)) for c in corners]


def _check_cell(header: Header, name: str) -> None:
    cell = header.library.cell(name)
    if cell is None:
        raise FlowError(f"unknown cell {name}: not in {header.path}")
    if cell.latch() is not None or cell.get("is_level_shifter"):
        raise FlowError(f"cell {name} is a latch or level shifter: this kind is not yet "
                        "supported (combinational, three-state and flip-flop cells only)")
    if cell.ff() is not None:
        raise FlowError(f"cell {name} is a flip-flop: it is fitted by `flop_flow`, not as a "
                        "combinational cell")
    if not any(p.function for p in cell.output_pins()):
        raise FlowError(f"cell {name} has no output with a function: not yet supported")


def split_request(library: str, request: str) -> tuple[str, tuple[str, ...] | None]:
    """`a21oi_2` -> (full name, None: every pin); `a21oi_2:B1+A1` -> only the timing groups
    of those related pins (a partial cell, for checks that need only some arcs)."""
    cell, colon, pins = request.partition(":")
    related = tuple(pins.split("+")) if colon else None
    if related is not None and not all(related):
        raise FlowError(f"cell request {request!r}: a pin name is empty (write cell:PIN+PIN)")
    return full_name(library, cell), related


def interface(header: Header, name: str, related: tuple[str, ...] | None = None
              ) -> tuple[CellPins, list[TimingGroup], list[Arc]]:
    """The cell's pins, its shipped timing groups (every one, or those of `related` pins)
    and the arcs they are written from."""
    _check_cell(header, name)
    pins, groups = liberty_interface(header.cell(name))
    if related is not None:
        unknown = sorted(set(related) - {g.related_pin for g in groups})
        if unknown:
            raise FlowError(f"cell {name} has no timing group related to {', '.join(unknown)}")
        groups = [g for g in groups if g.related_pin in related]
    if not groups:
        raise FlowError(f"cell {name} states no timing group in {header.path}")
    try:
        return pins, groups, cell_arcs(groups, pins)
    except ArcError as exc:
        raise FlowError(f"{header.path}: {exc}") from None


def cell_spec(library: str, name: str, section: str, netlist_kind: str, workdir: Path,
              related: tuple[str, ...] | None = None) -> CellSpec:
    headers = section_headers(library, section, (name,))
    # the request is checked before any extraction
    pins, groups, arcs = interface(headers[0][1], name, related)
    netlist = cell_netlist(library, name, netlist_kind, workdir / "netlists" / netlist_kind)
    pins.ports = subckt_ports(netlist.read_text())
    t_range, c_range = cell_spec_grids(headers, name)
    return CellSpec(name, pins, groups, arcs, t_range, c_range,
                    cell_area(find_kit(library).lef, name), netlist)


def cell_spec_grids(headers, name: str) -> tuple[tuple[float, float], tuple[float, float]]:
    """(transition range ns, load range pF) of the cell's delay grids over the corners."""
    t_lo, t_hi, c_lo, c_hi = np.inf, 0.0, np.inf, 0.0
    for _, h in headers:
        i1, i2, _ = h.delay_grid(name)
        t_ns, c_pf = h.time_unit / 1e-9, h.capacitance_unit / 1e-12
        t_lo, t_hi = min(t_lo, i1[0] * t_ns), max(t_hi, i1[-1] * t_ns)
        c_lo, c_hi = min(c_lo, i2[0] * c_pf), max(c_hi, i2[-1] * c_pf)
    return (float(t_lo), float(t_hi)), (float(c_lo), float(c_hi))


def positions(lo: float, hi: float, step: float) -> np.ndarray:
    """Geometric positions from lo to hi, neighbours at most `step` apart."""
    count = int(np.ceil(np.log(hi / lo) / np.log(step) - 1e-9)) + 1
    return np.geomspace(lo, hi, max(count, 2))


def transition_positions(cell: "CellSpec") -> np.ndarray:
    return positions(*cell.transition_range, TRANSITION_STEP)


def load_positions(cell: "CellSpec") -> np.ndarray:
    return positions(*cell.load_range, LOAD_STEP)


# ------------------------------------------------------------------ provenance


def sha256_of(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


@lru_cache(maxsize=1)
def ngspice_version() -> str:
    try:
        out = subprocess.run(["ngspice", "-v"], capture_output=True, text=True,
                             stdin=subprocess.DEVNULL).stdout
    except OSError:
        return "unknown (ngspice not on PATH)"
    line = next((l for l in out.splitlines() if "ngspice-" in l), out.strip()[:80])
    return line.strip(" *")


def deck_hashes() -> dict[str, str]:
    decks = resources.files("portcorner.decks")
    return {p.name: hashlib.sha256(p.read_bytes()).hexdigest() for p in decks.iterdir()
            if p.name.endswith(".sp")}


def arc_record(arc: Arc) -> dict:
    return {"cell": arc.cell, "pin": arc.pin, "related_pin": arc.related_pin,
            "timing_sense": arc.timing_sense, "timing_type": arc.timing_type,
            "side_inputs": dict(arc.side_inputs), "level": arc.level}


def model_path(models_dir: Path, library: str, section: str, netlist_kind: str, arc: Arc) -> Path:
    return Path(models_dir) / library / section / netlist_kind / f"{arc.stem}.json"


# ------------------------------------------------------------------ fit


@dataclass
class FitRun:
    library: str
    section: str
    netlist_kind: str
    cells: dict[str, CellSpec] = field(default_factory=dict)
    models: dict[str, ArcModel] = field(default_factory=dict)  # arc name -> model
    paths: dict[str, Path] = field(default_factory=dict)
    transients: dict[str, int] = field(default_factory=dict)  # arc name -> count
    fit_seconds: dict[str, float] = field(default_factory=dict)
    ngspice_seconds: dict[str, float | None] = field(default_factory=dict)  # None: not recorded


def sample_points(spec_: CellSpec) -> list[Point]:
    s, c = transition_positions(spec_), load_positions(spec_)
    return [Point(v, i, j, float(s[i]) * 1e-9, float(c[j]) * 1e-12, t)
            for v in SAMPLE_SUPPLIES for t in SAMPLE_TEMPERATURES
            for i in range(s.size) for j in range(c.size)]


def centre_node(supplies, temperatures) -> tuple[float, float]:
    """The node nearest the middle of the sampled supplies and temperatures (the first
    of two as near)."""
    v, t = np.asarray(supplies, float), np.asarray(temperatures, float)
    return (float(v[int(np.argmin(np.abs(v - np.median(v))))]),
            float(t[int(np.argmin(np.abs(t - np.median(t))))]))


def _window(library: str, section: str, cell: CellSpec) -> delay.Window:
    headers = section_headers(library, section, (cell.name,))
    max_tr = max(h.default_max_transition * h.time_unit for _, h in headers)
    return delay.Window(max_tr, cell.load_range[1] * 1e-12, max(h.nom_voltage for _, h in headers))


def section_thresholds(library: str, section: str, cell: str):
    """The section's thresholds and derate; every shipped corner of it must agree."""
    headers = section_headers(library, section, (cell,))
    first = headers[0][1].thresholds
    for corner, h in headers[1:]:
        if h.thresholds != first:
            raise FlowError(f"{h.path}: thresholds differ from those of {headers[0][1].path}; "
                            "one sample cannot serve both")
    return first


def _build_one(args) -> tuple[ArcModel, float]:
    arc, cell, points, result = args
    t0 = time.process_time()
    s, c = transition_positions(cell), load_positions(cell)
    shape = (len(SAMPLE_SUPPLIES), len(SAMPLE_TEMPERATURES), s.size, c.size)
    keys = [q.key for q in arc.quantities()]
    values = {q: np.array(result["tables"][q]).reshape(shape) / 1e-9 for q in keys}
    caps = np.array(result["capacitance"]).reshape(shape + (2,)) / 1e-12
    centre = centre_node(SAMPLE_SUPPLIES, SAMPLE_TEMPERATURES)
    iv, it = SAMPLE_SUPPLIES.index(centre[0]), SAMPLE_TEMPERATURES.index(centre[1])
    model = build(arc.timing_sense, sample_box(s, c), SAMPLE_SUPPLIES, SAMPLE_TEMPERATURES,
                  centre, s, c, np.arange(s.size), np.arange(c.size),
                  {q: values[q][iv, it] for q in keys}, values,
                  {"rise": caps[..., 0], "fall": caps[..., 1]}, INTERPOLANT)
    return model, time.process_time() - t0


def driver_path(models_dir: Path, library: str, section: str, netlist_kind: str) -> Path:
    return Path(models_dir) / library / section / netlist_kind / DRIVER_FILE


def driver_model(library: str, section: str, netlist_kind: str, workdir: Path,
                 models_dir: Path = MODEL_DIR, fit_missing: bool = True) -> DriverModel:
    """The driver waveform every table of the section is measured under
    (`char.stimulus`): the saved one, or (unless `fit_missing` is False) calibrated now,
    one ngspice process over the sample's (V, T) nodes, and saved beside the models."""
    path = driver_path(models_dir, library, section, netlist_kind)
    th = section_thresholds(library, section, full_name(library, DRIVER_CELL))
    window = {e: window_fractions(th, e) for e in STIMULUS_EDGES}
    if path.exists():
        try:
            model = DriverModel.load(path)
        except StimulusError as exc:
            raise FlowError(str(exc)) from None
        if (model.supplies == tuple(SAMPLE_SUPPLIES) and model.temperatures == tuple(SAMPLE_TEMPERATURES)
                and model.window == window and model.library == library):
            return model
        if not fit_missing:
            raise FlowError(f"{path}: calibrated on other nodes or thresholds than this sample's; "
                            "run `portcorner fit` again")
    elif not fit_missing:
        raise FlowError(f"no saved driver waveform for {library} section {section} ({netlist_kind}): "
                        f"{path}; run `portcorner fit` first")
    kit = find_kit(library)
    workdir = Path(workdir).resolve()
    netlist = cell_netlist(library, full_name(library, DRIVER_CELL), netlist_kind,
                           workdir / "netlists" / netlist_kind)
    model = driver.calibrate(library, netlist, Process(kit.model_lib, section), th,
                             SAMPLE_SUPPLIES, SAMPLE_TEMPERATURES,
                             workdir / "runs" / library / section / netlist_kind / "driver",
                             {"portcorner": __version__, "model_file": str(kit.model_lib),
                              "section": section, "netlist_kind": netlist_kind,
                              "netlist": str(netlist), "netlist_sha256": sha256_of(netlist),
                              "ngspice": ngspice_version()})
    # every deck reads the saved (rounded) numbers, so a deck written in this process is
    # the very deck a later process writes, and its cached result is found again
    return DriverModel.load(model.save(path))


def _plan(library: str, cells, section: str, netlist_kind: str, workdir: Path,
          models_dir: Path = MODEL_DIR) -> tuple[FitRun, list[DeckJob]]:
    kit = find_kit(library)
    run = FitRun(library, section, netlist_kind)
    stimulus = None
    jobs = []
    for c in cells:
        name, related = split_request(library, c)
        cs = cell_spec(library, name, section, netlist_kind, workdir, related)
        run.cells[name] = cs
        th = section_thresholds(library, section, name)
        window = _window(library, section, cs)
        points = tuple(sample_points(cs))
        if stimulus is None:  # after the request is checked: no calibration for a bad one
            stimulus = driver_model(library, section, netlist_kind, workdir, models_dir)
        for arc in cs.arcs:
            deck = f"{arc.stem}.fit"
            jobs.append(DeckJob(arc, tuple(cs.pins.ports), cs.netlist, netlist_kind,
                                Process(kit.model_lib, section), th, window, points,
                                workdir / "runs" / library / section / netlist_kind / deck, deck,
                                stimulus))
    return run, jobs


def _save(run: FitRun, jobs: list[DeckJob], results: list[dict], built, models_dir: Path) -> None:
    kit = find_kit(run.library)
    design = {"supplies_v": list(SAMPLE_SUPPLIES), "temperatures_c": list(SAMPLE_TEMPERATURES),
              "transition_step": TRANSITION_STEP, "load_step": LOAD_STEP,
              "centre": list(centre_node(SAMPLE_SUPPLIES, SAMPLE_TEMPERATURES)),
              "interpolant": INTERPOLANT,
              "spacing": "geometric over the section's grids",
              "capacitance": "input charge over each edge's slew window / its voltage step at "
                             "every sample point",
              "stimulus": f"{DRIVER_CELL} fanout-4 chain's edges (char.stimulus), "
                          f"{driver_path(models_dir, run.library, run.section, run.netlist_kind).name}"}
    for job, result, (model, seconds) in zip(jobs, results, built):
        cs = run.cells[job.arc.cell]
        prov = {"portcorner": __version__, "kit": run.library, "kit_root": str(kit.root),
                "positions": [int(model.transitions.size), int(model.loads.size)],
                "model_file": str(kit.model_lib), "section": run.section,
                "netlist_kind": run.netlist_kind, "netlist": str(cs.netlist),
                "netlist_sha256": sha256_of(cs.netlist), "ngspice": ngspice_version(),
                "sample": design, "transients": job.transients,
                "settle_retries": int(sum(1 for s in result["stretch"] if s > 1)),
                "ngspice_seconds": result["ngspice_seconds"],
                "decks": deck_hashes(), "fit_cpu_seconds": round(seconds, 3),
                "shipped_corners": [c.name for c in kit.corners(run.section)]}
        path = store.save(model_path(models_dir, run.library, run.section, run.netlist_kind, job.arc),
                          model, arc_record(job.arc), prov)
        run.models[job.arc.name] = model
        run.paths[job.arc.name] = path
        run.transients[job.arc.name] = job.transients
        run.fit_seconds[job.arc.name] = seconds
        run.ngspice_seconds[job.arc.name] = result["ngspice_seconds"]


def fit_many(requests, workdir: Path, models_dir: Path = MODEL_DIR) -> list[FitRun]:
    """fit() for several (library, cells, section, netlist kind) at once: every deck of
    every request shares one pool, so the cores stay busy."""
    workdir = Path(workdir).resolve()  # decks run in their own folders and name files absolutely
    plans = [_plan(library, cells, section, kind, workdir, models_dir)
             for library, cells, section, kind in requests]
    pairs = [(run, j) for run, js in plans for j in js]
    results = run_all(run_job, [j for _, j in pairs],
                      progress=lambda j: f"sampled {j.name} ({j.transients} transients)")
    built = run_all(_build_one, [(j.arc, run.cells[j.arc.cell], j.points, r)
                                 for (run, j), r in zip(pairs, results)])
    k = 0
    for run, js in plans:
        _save(run, js, results[k:k + len(js)], built[k:k + len(js)], models_dir)
        k += len(js)
    return [run for run, _ in plans]


def fit(library: str, cells, section: str, netlist_kind: str, workdir: Path,
        models_dir: Path = MODEL_DIR) -> FitRun:
    """Sample every arc of `cells` in one model section, fit, save one JSON per arc."""
    return fit_many([(library, tuple(cells), section, netlist_kind)], workdir, models_dir)[0]


# ------------------------------------------------------------------ scale


@dataclass
class ScaleRun:
    """What `scale` writes from: saved models, the target and its reference corner."""

    library: str
    corner: Corner
    netlist_kind: str
    reference: Corner  # the shipped corner whose header and grids are used
    header: Header
    cells: list[str]
    arcs: dict[str, list[tuple[Arc, ArcModel]]]  # cell -> arcs with models
    provenance: dict[str, dict]  # arc name -> the saved record's provenance
    groups: dict[str, list[TimingGroup]] = field(default_factory=dict)  # cell -> shipped groups
    driver: DriverModel | None = None  # the input waveform the tables were measured under

    def grid(self, cell: str) -> tuple[np.ndarray, np.ndarray, str]:
        return self.header.delay_grid(cell)


def group_tables(group: TimingGroup, arc_tables: dict[Arc, dict[str, np.ndarray]]
                 ) -> tuple[dict[str, np.ndarray], dict[str, str]]:
    """A timing group's tables from its arcs' (`arc_tables`: arc -> {quantity key: table}):
    per Liberty table, the largest value over the vectors the group is written from
    (Liberty's convention where a group has no `when`), and, per table, the vector that
    gave the largest value at the most grid points."""
    tables: dict[str, np.ndarray] = {}
    vectors: dict[str, str] = {}
    by_table: dict[str, list[tuple[Arc, np.ndarray]]] = {}
    for arc, tabs in arc_tables.items():
        if group.accepts(arc):
            for q in group.quantities(arc):
                by_table.setdefault(q.table, []).append((arc, np.asarray(tabs[q.key], float)))
    for table, items in by_table.items():
        stack = np.stack([v for _, v in items])
        tables[table] = stack.max(axis=0)
        wins = np.bincount(stack.argmax(axis=0).ravel(), minlength=len(items))
        vectors[table] = items[int(np.argmax(wins))][0].vector
    return tables, vectors


def parse_target(target: str) -> Corner:
    try:
        return Corner.parse(target)
    except CornerError as exc:
        raise FlowError(str(exc)) from None


def _check_vt(corner: Corner) -> None:
    from .model.arc import OutsideBox

    box = Box(spec.SUPPLY_BOX, spec.TEMPERATURE_BOX, (0.0, np.inf), (0.0, np.inf))
    try:
        box.check(corner.voltage, corner.temperature)
    except OutsideBox as exc:
        raise FlowError(f"target {corner.name}: {exc}; nothing written") from None


def reference_corner(library: str, corner: Corner) -> Corner:
    try:
        return nearest(corner, find_kit(library).corners())
    except CornerError as exc:
        raise FlowError(f"{library}: {exc}") from None


def load_models(library: str, cells, corner: Corner, netlist_kind: str, workdir: Path,
                models_dir: Path = MODEL_DIR, fit_missing: bool = True) -> ScaleRun:
    """Everything `scale` needs; fits first (ngspice) only where a model is missing.
    A target outside the box is refused before any fit or read.  `cells`: names, or
    `cell:PIN+PIN` for only those related pins' timing groups (`split_request`)."""
    _check_vt(corner)
    requests = {split_request(library, c)[0]: c for c in cells}
    names = tuple(requests)
    reference = reference_corner(library, corner)
    header = read_header(find_kit(library).liberty(reference.name), names)
    wanted, groups = {}, {}
    for n, request in requests.items():
        _, related = split_request(library, request)
        _, groups[n], wanted[n] = interface(header, n, related)
    missing = [requests[n] for n, arcs in wanted.items()
               if any(not model_path(models_dir, library, corner.section, netlist_kind, a).exists()
                      for a in arcs)]
    if missing and fit_missing:
        fit(library, missing, corner.section, netlist_kind, workdir, models_dir)
    arcs, prov = {}, {}
    for n, arc_list in wanted.items():
        arcs[n] = []
        for a in arc_list:
            path = model_path(models_dir, library, corner.section, netlist_kind, a)
            if not path.exists():
                raise FlowError(f"no saved model for {a.name} in section {corner.section} "
                                f"({netlist_kind}): {path}; run `portcorner fit` first")
            model, record = store.load(path)
            arcs[n].append((a, model))
            prov[a.name] = record["provenance"]
    drv = driver_model(library, corner.section, netlist_kind, workdir, models_dir, fit_missing)
    return ScaleRun(library, corner, netlist_kind, reference, header, list(names), arcs, prov,
                    groups, drv)


def check_box(run: ScaleRun) -> None:
    """Refuse, before anything is written, a target any model would extrapolate to."""
    from .model.arc import OutsideBox

    for cell, arc_models in run.arcs.items():
        i1, i2, _ = run.grid(cell)
        t_ns, c_pf = run.header.time_unit / 1e-9, run.header.capacitance_unit / 1e-12
        for arc, model in arc_models:
            try:
                model.box.check(run.corner.voltage, run.corner.temperature, i1 * t_ns, i2 * c_pf)
            except OutsideBox as exc:
                raise FlowError(f"target {run.corner.name} ({arc.name}): {exc}; nothing written") from None


def tables_at(run: ScaleRun, cell: str, arc: Arc, model: ArcModel) -> dict[str, np.ndarray]:
    """The arc's tables (quantity key -> table) on the reference corner's grid at the
    target, Liberty units."""
    i1, i2, _ = run.grid(cell)
    h = run.header
    t_ns, c_pf = h.time_unit / 1e-9, h.capacitance_unit / 1e-12
    tabs = model.tables(i1 * t_ns, i2 * c_pf, run.corner.voltage, run.corner.temperature)
    return {q: v / t_ns for q, v in tabs.items()}


def cell_tables(run: ScaleRun, cell: str) -> dict[Arc, dict[str, np.ndarray]]:
    return {arc: tables_at(run, cell, arc, model) for arc, model in run.arcs[cell]}


def capacitance_transition(run: ScaleRun) -> float:
    """The input transition (s, table units) the pin capacitance is taken at: the
    driver's own at the target."""
    return run.driver.own_transition(run.header.thresholds, run.corner.voltage,
                                     run.corner.temperature)


def capacitance_at(run: ScaleRun, cell: str, pin: str) -> tuple[float, float] | None:
    """(rise, fall) input capacitance of `pin` in Liberty units, at the driver's own
    transition and the reference grid's CAPACITANCE_LOAD_POSITION load: the largest over
    the pin's measured vectors (the input charge moves a little with the side inputs,
    through the Miller coupling); None for a pin no measured arc toggles."""
    _, i2, _ = run.grid(cell)
    c_pf = run.header.capacitance_unit / 1e-12
    transition_ns = capacitance_transition(run) / 1e-9
    caps = [model.pin_capacitance(transition_ns, float(i2[CAPACITANCE_LOAD_POSITION]) * c_pf,
                                  run.corner.voltage, run.corner.temperature)
            for arc, model in run.arcs[cell] if arc.related_pin == pin]
    if not caps:
        return None
    return max(r for r, _ in caps) / c_pf, max(f for _, f in caps) / c_pf

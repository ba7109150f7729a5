"""`fit` and `scale` for flip-flops: delay arcs, checks and input capacitance.

fit, per (library, section, netlist kind):
1. the shipped interface: every timing group of the cell (Q's `rising_edge` and `clear`,
   the inputs' setup, hold, recovery, removal and min_pulse_width), each check group's
   tables (rise_constraint, fall_constraint) measured on their own;
2. a survey at SURVEY_NODE (the grid's middle position) of every vector that
   sensitises each delay table without `when` (and, for a clear, the clock's level):
   the slowest is sampled (the survey's values are saved with the model);
3. on a sparse tensor of (V, T) nodes (FLOP_SUPPLIES x FLOP_TEMPERATURES): the base
   delay arc of each timing_type at every transition x load position (an `ArcModel`);
   every other delay group (hdll states one per `when`) at the grid's corners, as its
   ratio to the base (`model.check.RatioModel`); each check table under every vector
   that sensitises it (a pulse width: both captured values) at every position of the
   section's check grid, each vector modelled as its value over the flop's own delay on
   its Q edge (`model.check.CheckModel`), the table written as their entrywise largest
   (`model.check.WorstCheck`); each input pin's capacitance;
4. an index file per cell naming every table's model file and chosen vector, read by
   `scale`.
"""
from __future__ import annotations

import json
import os
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import __version__, spec
from .char.arcs import Point, TimingGroup, liberty_interface
from .char.deck import Process
from .char.flop import (CLEAR, MIN_PULSE_WIDTH, RISING_EDGE, Flop, FlopArc, FlopError,
                        candidates)
from .char.constraint import CheckPoint, history_runs
from .char.flop_job import (CAPACITANCE, CHECK, DELAY, Batch, FlopJob, run_batch,
                             run_flop_jobs)
from .char.pool import run_all
from .flow import (CAPACITANCE_POSITION, INTERPOLANT, FlowError,
                   section_thresholds, _window, cell_spec_grids, deck_hashes, full_name,
                   load_positions, ngspice_version, sample_box, section_headers,
                   sha256_of, transition_positions)
from .kit import Corner, Header, find_kit, read_header
from .kit.lef import cell_area
from .layout import cell_netlist
from .layout.extract import subckt_ports
from .model import store
from .model.arc import ArcModel, Box, build
from .model.check import CapacitanceModel, CheckModel, WorstCheck

#: The sparse (V, T) nodes of every flop sample (delay arcs, check tables, input
#: capacitance): four supplies, closer at the low end where the race bends fastest, and
#: three temperatures spanning the box, none at a shipped corner's (V, T); a subset of the
#: combinational sample's nodes.  Measured on hd sdfrtp_1 (tt, extracted) at seven
#: held-out (V, T): checks (seven tables, four positions each, normalised by the measured
#: clock-to-Q) 5 of 168 values outside max(5 %, 2 ps), worst 19 ps, where 3 x 3 nodes
#: left 14 (64 ps), 4 x 4 left 5 and the combinational 6 x 5 left 1; the clock-to-Q
#: itself through its EKV time scale fitted on these nodes within 0.93 % (6 x 5: 0.30 %).
FLOP_SUPPLIES = (1.18, 1.32, 1.64, 1.98)
FLOP_TEMPERATURES = (-45.0, 40.0, 130.0)
#: Where the vectors are surveyed: a node near the box's centre.
SURVEY_NODE = (1.64, 40.0)
#: Q's load while a check is measured: this position of the section's delay-grid loads,
#: the smallest (0.5 fF in hd tt), stated with every check model and in the written
#: file's comment.  Under a percentage pushout the smallest load is the strictest: its
#: relaxed clock-to-Q is the shortest, so it allows the least extra delay (the README's
#: "Check stimulus" gives the measured difference against the grid's middle load).
CHECK_LOAD_POSITION = 0
INDEX_FORMAT = "portcorner-flop-index/1"


def is_flop(header: Header, name: str) -> bool:
    cell = header.library.cell(name)
    return cell is not None and cell.ff() is not None


@dataclass(frozen=True)
class Table:
    """One measured table of a shipped group: the group, and for a check its edge; a
    delay group is numbered among the groups of its timing_type (hdll states one per
    `when`), number 0 being the base that is sampled densely."""

    group: TimingGroup
    edge: str = ""  # rise/fall of a check; "" for a delay group (all its tables)
    index: int = 0

    @property
    def key(self) -> str:
        g = self.group
        tail = f"/{self.edge}" if self.edge else f"/{self.index}"
        return f"{g.pin}/{g.related_pin}/{g.timing_type}{tail}"

    @property
    def is_delay(self) -> bool:
        return not self.edge


def shipped_tables(groups: list[TimingGroup]) -> list[Table]:
    out, count = [], {}
    for g in groups:
        if g.timing_type in (RISING_EDGE, CLEAR):
            k = count.get(g.timing_type, 0)
            count[g.timing_type] = k + 1
            out.append(Table(g, "", k))
        else:
            out += [Table(g, e) for e in g.tables_edges()]
    return out


@dataclass
class FlopSpec:
    name: str
    flop: Flop
    groups: list[TimingGroup]
    tables: list[Table]
    candidates: dict[str, list[FlopArc]]  # table key -> vectors that sensitise it
    transition_range: tuple[float, float]
    load_range: tuple[float, float]
    check_index: tuple[np.ndarray, np.ndarray]  # ns, the section's check grid (union)
    pulse_index: np.ndarray  # ns, min_pulse_width's grid
    check_load: float  # pF
    inputs: list[str]
    ports: list[str]
    netlist: Path
    area: float


def split_flop_request(library: str, request: str) -> tuple[str, tuple[tuple[str, ...], ...] | None]:
    """`sdfrtp_1` -> every group; `sdfrtp_1:D/setup_rising/rise+RESET_B/removal_rising+Q/clear/3`
    -> only those tables (pin[/timing_type[/edge or, of a delay group, its number]]),
    with the base (number 0) of each delay timing_type, which the checks are
    normalised by and the other delay groups are measured against."""
    cell, colon, rest = request.partition(":")
    if not colon:
        return full_name(library, cell), None
    picks = tuple(tuple(p.split("/")) for p in rest.split("+"))
    if not all(p and all(p) and len(p) <= 3 for p in picks):
        raise FlowError(f"cell request {request!r}: write cell:PIN[/timing_type[/edge]]+...")
    return full_name(library, cell), picks


def _matches(table: Table, pick: tuple[str, ...]) -> bool:
    """The table is the one `pick` (pin[/timing_type[/edge or number]]) names."""
    g = table.group
    last = table.edge or str(table.index)
    return (pick[0] == g.pin and (len(pick) < 2 or pick[1] == g.timing_type)
            and (len(pick) < 3 or pick[2] == last))


def _wanted(table: Table, picks) -> bool:
    if picks is None or (table.is_delay and table.index == 0):
        return True
    return any(_matches(table, p) for p in picks)


def _grid_union(headers, name: str, kind: str) -> tuple[np.ndarray, np.ndarray]:
    """The union over the section's corners of index_1/index_2 of `kind` tables (ns)."""
    i1, i2 = set(), set()
    for _, h in headers:
        t_ns = h.time_unit / 1e-9
        for pin in h.cell(name).pins():
            for t in pin.timings():
                for tab in t.tables():
                    if tab.kind.endswith("_constraint") and (t.timing_type == MIN_PULSE_WIDTH) == (kind == "pulse"):
                        i1.update(np.round(np.asarray(tab.index_1) * t_ns, 9))
                        if tab.index_2 is not None:
                            i2.update(np.round(np.asarray(tab.index_2) * t_ns, 9))
    return np.array(sorted(i1)), np.array(sorted(i2))


def flop_spec(library: str, name: str, section: str, netlist_kind: str, workdir: Path,
              picks=None) -> FlopSpec:
    headers = section_headers(library, section, (name,))
    header = headers[0][1]
    cell = header.library.cell(name)
    if cell is None:
        raise FlowError(f"unknown cell {name}: not in {header.path}")
    try:
        flop = Flop.from_cell(cell)
        _, groups = liberty_interface(cell)
        everything = shipped_tables(groups)
        tables = [t for t in everything if _wanted(t, picks)]
        for p in picks or ():
            if not any(_matches(t, p) for t in everything):
                raise FlowError(f"cell {name}: no timing table matches {'/'.join(p)}")
        cands = {t.key: [a for a in candidates(t.group, flop) if a.edge == t.edge] for t in tables}
    except FlopError as exc:
        raise FlowError(f"{header.path}: {exc}") from None
    for key, arcs in cands.items():
        if not arcs:
            raise FlowError(f"{header.path}: {name} {key}: no input vector sensitises it")
    netlist = cell_netlist(library, name, netlist_kind, workdir / "netlists" / netlist_kind)
    t_range, c_range = cell_spec_grids(headers, name)
    i2_load = header.delay_grid(name)[1] * header.capacitance_unit / 1e-12
    inputs = [p.name for p in cell.input_pins()]
    if picks is not None:
        # a partial cell: the capacitance of the pins its checks name, as a partial
        # combinational cell carries only its related pins'
        named = {t.group.pin for t in tables if t.edge} | {t.group.related_pin for t in tables}
        inputs = [p for p in inputs if p in named]
    return FlopSpec(name, flop, [g for g in groups if any(t.group == g for t in tables)], tables,
                    cands, t_range, c_range, _grid_union(headers, name, "check"),
                    _grid_union(headers, name, "pulse")[0],
                    float(i2_load[CHECK_LOAD_POSITION]),
                    inputs, subckt_ports(netlist.read_text()),
                    netlist, cell_area(find_kit(library).lef, name))


def check_points(spec_: FlopSpec, table: Table, supplies, temperatures) -> list[CheckPoint]:
    """Every position of the table's grid at every (V, T) node."""
    if table.group.timing_type == MIN_PULSE_WIDTH:
        grid = [(i, float(s), 0, float(s)) for i, s in enumerate(spec_.pulse_index)]
    else:
        i1, i2 = spec_.check_index
        grid = [(a, float(s1), b, float(s2)) for a, s1 in enumerate(i1) for b, s2 in enumerate(i2)]
    return [CheckPoint(v, t, s1 * 1e-9, s2 * 1e-9, a, b)
            for v in supplies for t in temperatures for a, s1, b, s2 in grid]


def delay_points(spec_: FlopSpec) -> list[Point]:
    """A delay arc's sample: every transition x load position at every flop node."""
    s, c = transition_positions(spec_), load_positions(spec_)
    return [Point(v, i, j, float(s[i]) * 1e-9, float(c[j]) * 1e-12, t)
            for v in FLOP_SUPPLIES for t in FLOP_TEMPERATURES
            for i in range(s.size) for j in range(c.size)]


def ratio_points(spec_: FlopSpec) -> list[Point]:
    """A delay group's own vector against the base: the check nodes at the grid's first
    and last input transition and load."""
    s, c = transition_positions(spec_), load_positions(spec_)
    corners = [(0, float(s[0])), (s.size - 1, float(s[-1]))]
    loads = [(0, float(c[0])), (c.size - 1, float(c[-1]))]
    return [Point(v, i, j, x * 1e-9, y * 1e-12, t) for v in FLOP_SUPPLIES for t in FLOP_TEMPERATURES
            for i, x in corners for j, y in loads]


def input_points(spec_: FlopSpec) -> list[Point]:
    s = transition_positions(spec_)
    return [Point(v, i, -1, float(x) * 1e-9, 0.0, t)
            for v in FLOP_SUPPLIES for t in FLOP_TEMPERATURES for i, x in enumerate(s)]


# ------------------------------------------------------------------ fit


@dataclass
class FlopFit:
    library: str
    section: str
    netlist_kind: str
    spec: FlopSpec
    chosen: dict[str, FlopArc] = field(default_factory=dict)  # delay table key -> its vector
    vectors: dict[str, list[FlopArc]] = field(default_factory=dict)  # check table key -> every vector
    survey: dict[str, dict[str, float]] = field(default_factory=dict)
    paths: dict[str, Path] = field(default_factory=dict)  # table key or pin -> model file
    transients: int = 0
    ngspice_seconds: float = 0.0


def _job(kind, spec_, arc, points, ctx, name) -> FlopJob:
    library, section, netlist_kind, workdir, th, window = ctx
    kit = find_kit(library)
    return FlopJob(kind, spec_.flop, arc, tuple(spec_.ports), spec_.netlist, netlist_kind,
                   Process(kit.model_lib, section), th, window, tuple(points),
                   spec_.check_load * 1e-12,
                   workdir / "runs" / library / section / netlist_kind / name, name)


def _survey_jobs(spec_: FlopSpec, ctx) -> list[tuple[str, FlopArc, FlopJob]]:
    """One-point jobs at the centre node for every table with more than one vector."""
    v, t = SURVEY_NODE
    s, c = transition_positions(spec_), load_positions(spec_)
    out = []
    for table in spec_.tables:
        arcs = spec_.candidates[table.key]
        if len(arcs) < 2 or not table.is_delay:
            continue
        for arc in arcs:
            pt = Point(v, s.size // 2, c.size // 2, float(s[s.size // 2]) * 1e-9,
                       float(c[c.size // 2]) * 1e-12, t)
            out.append((table.key, arc, _job(DELAY, spec_, arc, [pt], ctx, f"{arc.stem}.survey")))
    return out


def _survey_value(job: FlopJob, result: dict) -> float:
    return float(sum(v[0] for q, v in result["tables"].items() if q.startswith("cell_")))


def _ctx(library, section, netlist_kind, workdir, spec_):
    from .flow import CellSpec

    th = section_thresholds(library, section, spec_.name)
    shim = CellSpec(spec_.name, None, [], [], spec_.transition_range, spec_.load_range, 0.0, spec_.netlist)
    return (library, section, netlist_kind, workdir, th, _window(library, section, shim))


#: The delay models' interpolant over transition and load: the combinational sample's
#: (`flow.INTERPOLANT`); measured on CI's sdfrtp_1 at 1.22 V, -35 C (bench/flop_interpolant.py).
DELAY_INTERPOLANT = INTERPOLANT


def delay_model(arc: FlopArc, spec_: FlopSpec, result: dict) -> ArcModel:
    """The tensor sample's ArcModel (input capacitance comes from its own deck)."""
    s, c = transition_positions(spec_), load_positions(spec_)
    shape = (len(FLOP_SUPPLIES), len(FLOP_TEMPERATURES), s.size, c.size)
    keys = [q.key for q in arc.quantities()]
    values = {q: np.array(result["tables"][q]).reshape(shape) / 1e-9 for q in keys}
    iv, it = FLOP_SUPPLIES.index(SURVEY_NODE[0]), FLOP_TEMPERATURES.index(SURVEY_NODE[1])
    zeros = np.zeros(shape)
    return build(arc.timing_sense or "non_unate", sample_box(s, c), FLOP_SUPPLIES,
                 FLOP_TEMPERATURES, SURVEY_NODE, s, c,
                 np.arange(s.size), np.arange(c.size), {q: values[q][iv, it] for q in keys},
                 values, {"rise": zeros, "fall": zeros}, DELAY_INTERPOLANT)


def scale_source(arc: FlopArc, flop: Flop) -> dict:
    """Which delay normalises a check: the Q edge its case makes (the clear pin's pulse:
    the clear arc)."""
    if arc.timing_type == MIN_PULSE_WIDTH and arc.pin == flop.clear:
        return {"timing_type": CLEAR, "table": "cell_fall"}
    if arc.timing_type in ("removal_rising", "recovery_rising"):
        return {"timing_type": RISING_EDGE, "table": "cell_rise"}
    # setup / hold / clock pulses: the captured value's edge
    side = dict(arc.side_inputs)
    if arc.timing_type == MIN_PULSE_WIDTH:
        edge = "rise" if flop.captures(side) else "fall"
    else:
        start = 0 if arc.edge == "rise" else 1
        value = flop.captures({**side, arc.pin: 1 - start}) if arc.timing_type.startswith("setup") \
            else flop.captures({**side, arc.pin: start})
        edge = "rise" if value else "fall"
    return {"timing_type": RISING_EDGE, "table": f"cell_{edge}"}


def delay_at(models: dict[str, ArcModel], source: dict, index_1_ns, load_pf: float,
             vdd: float, temperature: float, at_node: bool = False) -> np.ndarray:
    """d_Q on index_1 at one (V, T): the delay model named by `source`, ns."""
    model = models[source["timing_type"]]
    tab = model.tables(np.asarray(index_1_ns, float), [load_pf], vdd, temperature,
                       at_node)[source["table"]]
    return tab[:, 0]


def check_model(arc: FlopArc, table: Table, spec_: FlopSpec, result: dict,
                delays: dict[str, ArcModel], th) -> CheckModel:
    pts = check_points(spec_, table, FLOP_SUPPLIES, FLOP_TEMPERATURES)
    pulse = table.group.timing_type == MIN_PULSE_WIDTH
    i1 = spec_.pulse_index if pulse else spec_.check_index[0]
    i2 = np.array([0.0]) if pulse else spec_.check_index[1]
    shape = (len(FLOP_SUPPLIES), len(FLOP_TEMPERATURES), i1.size, i2.size)
    values = np.array(result["values"]).reshape(shape) / 1e-9
    assert len(pts) == values.size
    source = {**scale_source(arc, spec_.flop), "load_pf": spec_.check_load}
    scale = np.array([[delay_at(delays, source, i1, spec_.check_load, v, t, at_node=True)
                       for t in FLOP_TEMPERATURES] for v in FLOP_SUPPLIES])
    box = Box(spec.SUPPLY_BOX, spec.TEMPERATURE_BOX, (float(i1[0]), float(i1[-1])),
              (float(i2[0]), float(i2[-1])))
    # a pulse never narrower than its own full ramp (`constraint.case`: the search's floor)
    floor = max(th.ramp_time(1e-9, "rise"), th.ramp_time(1e-9, "fall")) / 1e-9 if pulse else 0.0
    return CheckModel(arc.timing_type, f"{arc.edge}_constraint", box, np.array(FLOP_SUPPLIES),
                      np.array(FLOP_TEMPERATURES), i1, i2, values, scale, source, floor)


def capacitance_model(pin: str, spec_: FlopSpec, result: dict) -> CapacitanceModel:
    s = transition_positions(spec_)
    shape = (len(FLOP_SUPPLIES), len(FLOP_TEMPERATURES), s.size)
    caps = np.array(result["capacitance"]).reshape(shape + (2,)) / 1e-12
    box = Box(spec.SUPPLY_BOX, spec.TEMPERATURE_BOX, (float(s[0]), float(s[-1])), (0.0, np.inf))
    return CapacitanceModel(pin, box, np.array(FLOP_SUPPLIES), np.array(FLOP_TEMPERATURES), s,
                            {"rise": caps[..., 0], "fall": caps[..., 1]})


def flop_record(arc: FlopArc) -> dict:
    return {"cell": arc.cell, "pin": arc.pin, "related_pin": arc.related_pin,
            "timing_type": arc.timing_type, "edge": arc.edge, "side_inputs": dict(arc.side_inputs),
            "toggled": arc.toggled, "timing_sense": arc.timing_sense}


def arc_of(record: dict) -> FlopArc:
    return FlopArc(record["cell"], record["pin"], record["related_pin"], record["timing_type"],
                   record["edge"], tuple(sorted((k, int(v)) for k, v in record["side_inputs"].items())),
                   record["toggled"], record["timing_sense"])


def ratio_model(arc: FlopArc, spec_: FlopSpec, result: dict, base: ArcModel, base_file: str):
    from .model.check import RatioModel

    pts = ratio_points(spec_)
    shape = (len(FLOP_SUPPLIES), len(FLOP_TEMPERATURES), 2, 2)
    s = np.array(sorted({p.transition for p in pts})) / 1e-9
    c = np.array(sorted({p.load for p in pts})) / 1e-12
    ratios = {}
    for q in result["tables"]:
        mine = np.array(result["tables"][q]).reshape(shape) / 1e-9
        ref = np.array([[base.tables(s, c, v, t, at_node=True)[q] for t in FLOP_TEMPERATURES]
                        for v in FLOP_SUPPLIES])
        ratios[q] = mine / ref
    return RatioModel(base_file, np.array(FLOP_SUPPLIES), np.array(FLOP_TEMPERATURES), s, c, ratios)


def model_dir(models_dir: Path, library: str, section: str, netlist_kind: str) -> Path:
    return Path(models_dir) / library / section / netlist_kind


def index_path(models_dir, library, section, netlist_kind, cell: str) -> Path:
    return model_dir(models_dir, library, section, netlist_kind) / f"{cell}.flop.json"


def fit_flops(requests, workdir: Path, models_dir: Path) -> list[FlopFit]:
    """(library, cell request, section, netlist kind) each: survey, sample, fit, save;
    and the section's driver waveform, which the written file states (calibrated where
    it is not saved yet)."""
    from .flow import driver_model

    workdir = Path(workdir).resolve()
    fits, ctxs = [], []
    for library, request, section, kind in requests:
        name, picks = split_flop_request(library, request)
        sp = flop_spec(library, name, section, kind, workdir, picks)
        fits.append(FlopFit(library, section, kind, sp))
        ctxs.append(_ctx(library, section, kind, workdir, sp))
    # after every request is checked: no calibration for a refused one
    for library, section, kind in dict.fromkeys((r[0], r[2], r[3]) for r in requests):
        driver_model(library, section, kind, workdir, models_dir, fit_missing=True)
    # 1. survey
    survey = [(f, key, arc, job) for f, ctx in zip(fits, ctxs)
              for key, arc, job in _survey_jobs(f.spec, ctx)]
    # one deck (one model load) per fit and kind of run
    batches: dict[tuple, list[int]] = {}
    for k, (f, _, _, job) in enumerate(survey):
        batches.setdefault((id(f), job.kind), []).append(k)
    plans = [Batch(tuple(survey[k][3] for k in ks), survey[ks[0]][3].run_dir.with_name(
                 f"{survey[ks[0]][0].spec.name}.survey.{kind}"),
                   f"{survey[ks[0]][0].spec.name}.survey.{kind}") for (_, kind), ks in batches.items()]
    results = [None] * len(survey)
    for ks, rs in zip(batches.values(), run_all(run_batch, plans)):
        for k, r in zip(ks, rs):
            results[k] = r
    for (f, key, arc, job), r in zip(survey, results):
        f.survey.setdefault(key, {})[arc.vector] = _survey_value(job, r)
        f.transients += job.transients
        f.ngspice_seconds += r["ngspice_seconds"] or 0.0
    for f in fits:
        for t in f.spec.tables:
            arcs = f.spec.candidates[t.key]
            if not t.is_delay:
                f.vectors[t.key] = arcs
            elif len(arcs) == 1:
                f.chosen[t.key] = arcs[0]
            else:
                worst = max(f.survey[t.key], key=f.survey[t.key].get)
                f.chosen[t.key] = next(a for a in arcs if a.vector == worst)
    # 2. the samples
    plan = []
    for f, ctx in zip(fits, ctxs):
        sp = f.spec
        for t in sp.tables:
            if not t.is_delay:
                pts = check_points(sp, t, FLOP_SUPPLIES, FLOP_TEMPERATURES)
                plan += [(f, t.key, _job(CHECK, sp, arc, pts, ctx, f"{arc.stem}.fit"))
                         for arc in f.vectors[t.key]]
                continue
            arc = f.chosen[t.key]
            if t.index == 0:
                plan.append((f, t.key, _job(DELAY, sp, arc, delay_points(sp), ctx, f"{arc.stem}.fit")))
            elif arc.stem not in {f.chosen[b.key].stem for b in sp.tables if b.is_delay and b.index == 0}:
                # hdll pairs a rise and a fall `when` group on one transient: one run each
                if not any(j.name == f"{arc.stem}.ratio" for ff_, _, j in plan if ff_ is f):
                    plan.append((f, t.key, _job(DELAY, sp, arc, ratio_points(sp), ctx, f"{arc.stem}.ratio")))
        for pin in sp.inputs:
            arc = FlopArc(sp.name, pin, pin, CAPACITANCE)
            plan.append((f, pin, _job(CAPACITANCE, sp, arc, input_points(sp), ctx,
                                      f"{sp.name}.{pin}.capacitance.fit")))
    # the longest decks first, so the pool's tail is short; a check table's vectors
    # after their lead (`flop_job.run_flop_jobs`)
    results = run_flop_jobs([job for _, _, job in plan])
    for f in fits:
        _save(f, [(key, job, r) for (ff, key, job), r in zip(plan, results) if ff is f], models_dir)
    return fits


def _check_transients(job: FlopJob, result: dict) -> int:
    """A check deck's transients: every point's search and the history once per node."""
    return sum(result["transients"]) + history_runs(job.points)


def _provenance(f: FlopFit, job: FlopJob, result: dict) -> dict:
    kit = find_kit(f.library)
    return {"portcorner": __version__, "kit": f.library, "kit_root": str(kit.root),
            "model_file": str(kit.model_lib), "section": f.section, "netlist_kind": f.netlist_kind,
            "netlist": str(f.spec.netlist), "netlist_sha256": sha256_of(f.spec.netlist),
            "ngspice": ngspice_version(),
            "transients": _check_transients(job, result) if job.kind == CHECK else job.transients,
            "ngspice_seconds": result["ngspice_seconds"], "decks": deck_hashes(),
            "check_nodes": {"supplies_v": list(FLOP_SUPPLIES), "temperatures_c": list(FLOP_TEMPERATURES)},
            "shipped_corners": [c.name for c in kit.corners(f.section)]}


def _save(f: FlopFit, items, models_dir: Path) -> None:
    sp = f.spec
    folder = model_dir(models_dir, f.library, f.section, f.netlist_kind)
    delays: dict[str, ArcModel] = {}
    base_files: dict[str, str] = {}
    tables = {t.key: t for t in sp.tables}
    for key, job, r in items:
        f.transients += _check_transients(job, r) if job.kind == CHECK else job.transients
        f.ngspice_seconds += r["ngspice_seconds"] or 0.0
        if job.kind == DELAY and tables[key].index == 0:
            model = delay_model(job.arc, sp, r)
            delays[job.arc.timing_type] = model
            prov = {**_provenance(f, job, r), "survey": f.survey.get(key, {}),
                    "positions": [int(model.transitions.size), int(model.loads.size)]}
            f.paths[key] = store.save(folder / f"{job.arc.stem}.json", model, flop_record(job.arc), prov)
            base_files[job.arc.timing_type] = f.paths[key].name
    for key, job, r in items:
        if job.kind == DELAY and tables[key].index > 0:
            model = ratio_model(job.arc, sp, r, delays[job.arc.timing_type],
                                base_files[job.arc.timing_type])
            f.paths[key] = store.save_ratio(folder / f"{job.arc.stem}.ratio.json", model,
                                            flop_record(job.arc), _provenance(f, job, r))
    # a delay table measured on another's transient (hdll's rise and fall `when` groups of
    # one vector pair): the base's own model, or the other table's ratio
    by_stem = {f.chosen[k].stem: p for k, p in f.paths.items() if k in tables and tables[k].is_delay}
    for t in sp.tables:
        if t.is_delay and t.key not in f.paths:
            f.paths[t.key] = by_stem[f.chosen[t.key].stem]
    checks: dict[str, list] = {}
    for key, job, r in items:
        if job.kind == CHECK:
            checks.setdefault(key, []).append((job, r))
    for key, runs in checks.items():
        table = tables[key]
        models = [check_model(job.arc, table, sp, r, delays, job.thresholds) for job, r in runs]
        worst = WorstCheck([job.arc.vector for job, _ in runs], models)
        job0 = runs[0][0]
        prov = {**_provenance(f, job0, runs[0][1]),
                "transients": sum(_check_transients(job, r) for job, r in runs),
                "history_transients": {job.arc.vector: history_runs(job.points) for job, _ in runs},
                "ngspice_seconds": sum(r["ngspice_seconds"] or 0.0 for _, r in runs),
                "transients_per_vector": {job.arc.vector: r["transients"] for job, r in runs},
                "relaxed_ns": {job.arc.vector: [None if d is None else d / 1e-9 for d in r["relaxed"]]
                               for job, r in runs}}
        stem = job0.arc.stem.rsplit(".", 1)[0] if job0.arc.side_inputs else job0.arc.stem
        f.paths[key] = store.save_check(folder / f"{stem}.worst.json", worst,
                                        [flop_record(job.arc) for job, _ in runs], prov)
    for key, job, r in items:
        if job.kind == CAPACITANCE:
            model = capacitance_model(key, sp, r)
            f.paths[key] = store.save_capacitance(folder / f"{sp.name}.{key}.capacitance.json",
                                                  model, _provenance(f, job, r))
    index = {"format": INDEX_FORMAT, "cell": sp.name,
             "tables": {t.key: f.paths[t.key].name for t in sp.tables},
             "capacitance": {p: f.paths[p].name for p in sp.inputs},
             "chosen": {**{k: a.vector for k, a in f.chosen.items()},
                        **{k: [a.vector for a in arcs] for k, arcs in f.vectors.items()}},
             "survey": f.survey,
             "check_load_pf": sp.check_load}
    path = index_path(models_dir, f.library, f.section, f.netlist_kind, sp.name)
    old = json.loads(path.read_text()) if path.exists() else None
    if old and old.get("format") == INDEX_FORMAT:
        # a partial fit adds its tables to those already saved
        for k in ("tables", "capacitance", "chosen", "survey"):
            index[k] = {**old.get(k, {}), **index[k]}
    tmp = path.with_name(path.name + f".tmp{os.getpid()}")
    tmp.write_text(json.dumps(index, indent=1) + "\n")
    os.replace(tmp, path)


# ------------------------------------------------------------------ scale


@dataclass
class FlopModels:
    """What `scale` writes a flop from."""

    cell: str
    groups: list[TimingGroup]
    delays: dict[str, tuple[Table, ArcModel, object]]  # table key -> table, base model, ratio or None
    checks: dict[str, tuple[Table, WorstCheck]]  # table key -> every vector's model
    capacitance: dict[str, CapacitanceModel]
    provenance: dict[str, dict]
    chosen: dict[str, str]
    arcs: dict[str, FlopArc] = field(default_factory=dict)  # delay table key -> sampled vector
    check_arcs: dict[str, list[FlopArc]] = field(default_factory=dict)  # check key -> every vector
    bases: dict[str, ArcModel] = field(default_factory=dict)  # delay timing_type -> dense model

    def table_of(self, group: TimingGroup) -> list[tuple[str, Table]]:
        return [(k, t) for k, (t, *_rest) in {**self.delays, **self.checks}.items() if t.group == group]


def load_flop(library: str, request: str, corner: Corner, netlist_kind: str, workdir: Path,
              models_dir: Path, fit_missing: bool = True) -> FlopModels:
    name, picks = split_flop_request(library, request)
    path = index_path(models_dir, library, corner.section, netlist_kind, name)
    kit = find_kit(library)
    header = read_header(kit.liberty(kit.corners(corner.section)[0].name), (name,))
    cell = header.library.cell(name)
    _, groups = liberty_interface(cell)
    tables = [t for t in shipped_tables(groups) if _wanted(t, picks)]

    def have() -> dict | None:
        if not path.exists():
            return None
        index = json.loads(path.read_text())
        return index if all(t.key in index["tables"] for t in tables) else None

    index = have()
    if index is None and fit_missing:
        fit_flops([(library, request, corner.section, netlist_kind)], workdir, models_dir)
        index = have()
    if index is None:
        raise FlowError(f"no saved flop models for {name} in section {corner.section} "
                        f"({netlist_kind}): {path}; run `portcorner fit` first")
    folder = path.parent
    delays, checks, caps, prov, arcs, bases, check_arcs = {}, {}, {}, {}, {}, {}, {}
    for t in sorted(tables, key=lambda t: t.index):
        file = folder / index["tables"][t.key]
        if t.edge:
            model, record = store.load_check(file)
            checks[t.key] = (t, model)
            check_arcs[t.key] = [arc_of(v["arc"]) for v in record["vectors"]]
            prov[t.key] = record["provenance"]
            continue
        elif t.index == 0:
            model, record = store.load(file)
            bases[t.group.timing_type] = model
            delays[t.key] = (t, model, None)
        elif not file.name.endswith(".ratio.json"):
            # measured on the base's own transient
            record = store.load(file)[1]
            delays[t.key] = (t, bases[t.group.timing_type], None)
        else:
            ratio, record = store.load_ratio(file)
            delays[t.key] = (t, bases[t.group.timing_type], ratio)
        arcs[t.key] = arc_of(record["arc"])
        prov[t.key] = record["provenance"]
    for pin, file in index["capacitance"].items():
        caps[pin], _ = store.load_capacitance(folder / file)
    used = [g for g in groups if any(t.group == g for t in tables)]
    return FlopModels(name, used, delays, checks, caps, prov, index["chosen"], arcs, bases=bases,
                      check_arcs=check_arcs)


def flop_tables(models: FlopModels, header: Header, corner: Corner) -> dict[TimingGroup, dict[str, np.ndarray]]:
    """Every group's tables on the reference corner's own grids at the target (Liberty units)."""
    t_ns = header.time_unit / 1e-9
    c_pf = header.capacitance_unit / 1e-12
    out: dict[TimingGroup, dict[str, np.ndarray]] = {}
    i1d, i2d, _ = header.delay_grid(models.cell)
    for g in models.groups:
        if g.timing_type in (RISING_EDGE, CLEAR):
            ((key, _),) = models.table_of(g)
            _, m, ratio = models.delays[key]
            tabs = m.tables(i1d * t_ns, i2d * c_pf, corner.voltage, corner.temperature)
            if ratio is not None:
                r = ratio.at(corner.voltage, corner.temperature, i1d * t_ns, i2d * c_pf)
                tabs = {q: v * r[q] for q, v in tabs.items()}
            # the shipped group's own tables (hdll states one Q edge per `when`)
            out[g] = {q: v / t_ns for q, v in tabs.items() if not g.tables or q in g.tables}
            continue
        out[g] = {table: values for table, (values, _) in check_tables(models, header, corner, g).items()}
    return out


def check_tables(models: FlopModels, header: Header, corner: Corner, g: TimingGroup
                 ) -> dict[str, tuple[np.ndarray, list[str]]]:
    """A check group's tables on the reference corner's grid at the target (Liberty
    units), each with the vector that sets every entry (row-major)."""
    t_ns = header.time_unit / 1e-9
    shipped = header.cell(models.cell)
    timing = next(t for t in shipped.pin(g.pin).timings(related_pin=g.related_pin,
                                                           timing_type=g.timing_type))
    out = {}
    for key, (table, model) in models.checks.items():
        if table.group != g:
            continue
        ref = timing.table(model.table)
        i1 = np.asarray(ref.index_1) * t_ns
        i2 = np.asarray(ref.index_2) * t_ns if ref.index_2 is not None else np.array([0.0])

        def scale_at(source):
            return delay_at(models.bases, source, i1, source["load_pf"], corner.voltage,
                            corner.temperature)

        values, which = model.at(corner.voltage, corner.temperature, i1, i2, scale_at)
        values = values / t_ns
        setting = [model.vectors[int(w)] for w in np.ravel(which)]
        out[model.table] = (values if ref.index_2 is not None else values[:, 0], setting)
    return out


def flop_capacitance(models: FlopModels, header: Header, corner: Corner, pin: str) -> tuple[float, float] | None:
    """(rise, fall) at the reference grid's CAPACITANCE_POSITION transition, Liberty units."""
    model = models.capacitance.get(pin)
    if model is None:
        return None
    i1, _, _ = header.delay_grid(models.cell)
    t_ns, c_pf = header.time_unit / 1e-9, header.capacitance_unit / 1e-12
    r, f = model.at(corner.voltage, corner.temperature, float(i1[CAPACITANCE_POSITION[0]]) * t_ns)
    return r / c_pf, f / c_pf


@dataclass
class FlopScale:
    """Flops to write at one target: the reference corner's header and each cell's models."""

    library: str
    corner: Corner
    netlist_kind: str
    reference: Corner
    header: Header
    cells: list[FlopModels]
    driver: object = None  # the library's driver (`char.stimulus`), stated in the header


def load_flops(library: str, requests, corner: Corner, netlist_kind: str, workdir: Path,
               models_dir: Path, fit_missing: bool = True) -> FlopScale:
    from .flow import _check_vt, reference_corner

    _check_vt(corner)
    reference = reference_corner(library, corner)
    names = tuple(split_flop_request(library, r)[0] for r in requests)
    header = read_header(find_kit(library).liberty(reference.name), names)
    cells = [load_flop(library, r, corner, netlist_kind, workdir, models_dir, fit_missing)
             for r in requests]
    from .flow import driver_model

    fs = FlopScale(library, corner, netlist_kind, reference, header, cells,
                   driver_model(library, corner.section, netlist_kind, workdir, models_dir, fit_missing))
    check_flop_box(fs)
    return fs


def check_flop_box(fs: FlopScale) -> None:
    """Refuse, before anything is written, a target a model would extrapolate to."""
    from .model.arc import OutsideBox

    h = fs.header
    t_ns, c_pf = h.time_unit / 1e-9, h.capacitance_unit / 1e-12
    for fm in fs.cells:
        i1, i2, _ = h.delay_grid(fm.cell)
        try:
            for _, model, _ in fm.delays.values():
                model.box.check(fs.corner.voltage, fs.corner.temperature, i1 * t_ns, i2 * c_pf)
            flop_tables(fm, h, fs.corner)
        except OutsideBox as exc:
            raise FlowError(f"target {fs.corner.name} ({fm.cell}): {exc}; nothing written") from None


def partition(library: str, section: str, requests) -> tuple[list[str], list[str]]:
    """(combinational and three-state requests, flop requests), by the shipped `ff` group."""
    kit = find_kit(library)
    corners = kit.corners(section)
    if not corners:
        raise FlowError(f"{library} ships no corner of model section {section!r}")
    names = {r: full_name(library, r.partition(":")[0]) for r in requests}
    header = read_header(kit.liberty(corners[0].name), tuple(sorted(set(names.values()))))
    flops = [r for r in requests if is_flop(header, names[r])]
    return [r for r in requests if r not in flops], flops

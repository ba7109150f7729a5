"""Saved arc models: one small JSON file per (arc, model section, netlist kind).

A saved model is what `scale` writes Liberty from without running ngspice, so it
carries its provenance: kit, model file, section, netlist kind and the netlist's hash,
ngspice version, the sample design and the deck templates' hashes.
"""
from __future__ import annotations

import json
import os
from pathlib import Path

import numpy as np

from .arc import INTERPOLANTS, ArcModel, Box, EDGES
from .arc import scale_name
from .ekv import TimeScale

FORMAT = "portcorner-arc-model/2"


class ModelFileError(ValueError):
    """A saved model that cannot be read; the message names the file."""


#: Significant digits kept: far below the 0.1 % a table value needs, and the file stays
#: small (the model is read back exactly as saved, so a written table is reproducible).
DIGITS = 7


def _list(a) -> list:
    return np.vectorize(lambda x: float(f"{x:.{DIGITS}g}"), otypes=[float])(np.asarray(a, float)).tolist()


def to_dict(model: ArcModel, arc: dict, provenance: dict) -> dict:
    return {
        "format": FORMAT,
        "arc": arc,
        "timing_sense": model.timing_sense,
        "box": {"supply": list(model.box.supply), "temperature": list(model.box.temperature),
                "transition_ns": list(model.box.transition), "load_pf": list(model.box.load)},
        "sample": {"supplies": _list(model.supplies), "temperatures": _list(model.temperatures),
                   "centre": list(model.centre),
                   "transitions_ns": _list(model.transitions), "loads_pf": _list(model.loads),
                   "coarse_1": [int(i) for i in model.coarse_1],
                   "coarse_2": [int(i) for i in model.coarse_2],
                   "interpolant": model.interpolant},
        "time_scales": {k: v.as_dict() for k, v in model.time_scales.items()},
        "at_centre": {q: _list(model.at_centre[q]) for q in model.quantities},
        "at_nodes": {q: _list(model.at_nodes[q]) for q in model.quantities},
        "capacitance_pf": {e: _list(model.capacitance[e]) for e in EDGES},
        "provenance": provenance,
    }


def from_dict(d: dict) -> ArcModel:
    b, s = d["box"], d["sample"]
    model = ArcModel(
        d["timing_sense"],
        Box(tuple(b["supply"]), tuple(b["temperature"]), tuple(b["transition_ns"]), tuple(b["load_pf"])),
        np.array(s["supplies"]), np.array(s["temperatures"]), tuple(s["centre"]),
        np.array(s["transitions_ns"]), np.array(s["loads_pf"]),
        np.array(s["coarse_1"], int), np.array(s["coarse_2"], int),
        {k: TimeScale.from_dict(v) for k, v in d["time_scales"].items()},
        {q: np.array(v) for q, v in d["at_centre"].items()},
        {q: np.array(d["at_nodes"][q]) for q in d["at_centre"]},
        {e: np.array(d["capacitance_pf"][e]) for e in EDGES},
        s.get("interpolant", "makima"),
    )
    if model.interpolant not in INTERPOLANTS:
        raise ValueError(f"interpolant {model.interpolant!r}")
    nodes = (model.supplies.size, model.temperatures.size, model.coarse_1.size, model.coarse_2.size)
    centre = (model.transitions.size, model.loads.size)
    for q in model.quantities:
        if scale_name(q) not in model.time_scales:
            raise ValueError(f"no time scale '{scale_name(q)}' for '{q}'")
        if model.at_nodes[q].shape != nodes or model.at_centre[q].shape != centre:
            raise ValueError(f"'{q}' of shape {model.at_nodes[q].shape}, expected {nodes}")
    for e in EDGES:
        if model.capacitance[e].shape != nodes:
            raise ValueError(f"'{e} capacitance' of shape {model.capacitance[e].shape}, expected {nodes}")
    return model


def save(path: Path, model: ArcModel, arc: dict, provenance: dict) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + f".tmp{os.getpid()}")
    tmp.write_text(json.dumps(to_dict(model, arc, provenance), separators=(",", ":")) + "\n")
    os.replace(tmp, path)
    return path


def load(path: Path) -> tuple[ArcModel, dict]:
    """(model, the whole saved record)."""
    d = _read(path, FORMAT)
    try:
        return from_dict(d), d
    except (KeyError, TypeError, ValueError) as exc:
        raise ModelFileError(f"{path}: saved model lacks or mangles {exc}") from None


# ------------------------------------------------------------------ flop checks and inputs

CHECK_FORMAT = "portcorner-check-model/2"
CAPACITANCE_FORMAT = "portcorner-pin-capacitance/1"


def _box(b: dict) -> Box:
    return Box(tuple(b["supply"]), tuple(b["temperature"]), tuple(b["transition_ns"]),
               tuple(b["load_pf"]))


def _box_dict(box: Box) -> dict:
    return {"supply": list(box.supply), "temperature": list(box.temperature),
            "transition_ns": list(box.transition), "load_pf": list(box.load)}


def _write(path: Path, record: dict) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + f".tmp{os.getpid()}")
    tmp.write_text(json.dumps(record, separators=(",", ":")) + "\n")
    os.replace(tmp, path)
    return path


def save_check(path: Path, model, arcs: list[dict], provenance: dict) -> Path:
    """A WorstCheck: the shared nodes and grids, then per vector its arc, values and
    scale; `worst_vector` records which vector sets each sampled entry."""
    first = model.first
    _, which = model.sampled()
    return _write(path, {
        "format": CHECK_FORMAT, "timing_type": first.timing_type,
        "table": first.table, "box": _box_dict(first.box), "supplies": _list(first.supplies),
        "temperatures": _list(first.temperatures), "index_1_ns": _list(first.index_1),
        "index_2_ns": _list(first.index_2), "floor_per_ns": first.floor_factor,
        "vectors": [{"vector": v, "arc": a, "values_ns": _list(m.values), "scale_ns": _list(m.scale),
                     "scale_source": m.scale_source}
                    for v, a, m in zip(model.vectors, arcs, model.models)],
        "worst_vector": _list(which), "provenance": provenance})


def save_capacitance(path: Path, model, provenance: dict) -> Path:
    return _write(path, {
        "format": CAPACITANCE_FORMAT, "pin": model.pin, "box": _box_dict(model.box),
        "supplies": _list(model.supplies), "temperatures": _list(model.temperatures),
        "transitions_ns": _list(model.transitions),
        "values_pf": {e: _list(v) for e, v in model.values.items()}, "provenance": provenance})


def _read(path: Path, fmt: str) -> dict:
    path = Path(path)
    try:
        d = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as exc:
        raise ModelFileError(f"{path}: cannot read saved model: {exc}") from None
    if d.get("format") != fmt:
        raise ModelFileError(f"{path}: not a saved {'arc ' if fmt == FORMAT else ''}model of format {fmt}")
    return d


def load_check(path: Path):
    """(WorstCheck, the whole saved record)."""
    from .check import CheckModel, WorstCheck

    d = _read(path, CHECK_FORMAT)
    try:
        shared = (d["timing_type"], d["table"], _box(d["box"]), np.array(d["supplies"]),
                  np.array(d["temperatures"]), np.array(d["index_1_ns"]), np.array(d["index_2_ns"]))
        models = [CheckModel(*shared, np.array(v["values_ns"]), np.array(v["scale_ns"]),
                             dict(v["scale_source"]), float(d["floor_per_ns"]))
                  for v in d["vectors"]]
        model = WorstCheck([str(v["vector"]) for v in d["vectors"]], models)
    except (KeyError, TypeError, ValueError) as exc:
        raise ModelFileError(f"{path}: saved model lacks or mangles {exc}") from None
    for m in models:
        shape = (m.supplies.size, m.temperatures.size, m.index_1.size, m.index_2.size)
        if m.values.shape != shape or m.scale.shape != shape[:3]:
            raise ModelFileError(f"{path}: saved check of shape {m.values.shape}, expected {shape}")
    return model, d


def load_capacitance(path: Path):
    """(CapacitanceModel, the whole saved record)."""
    from .check import CapacitanceModel

    d = _read(path, CAPACITANCE_FORMAT)
    try:
        model = CapacitanceModel(d["pin"], _box(d["box"]), np.array(d["supplies"]),
                                 np.array(d["temperatures"]), np.array(d["transitions_ns"]),
                                 {e: np.array(v) for e, v in d["values_pf"].items()})
    except (KeyError, TypeError, ValueError) as exc:
        raise ModelFileError(f"{path}: saved model lacks or mangles {exc}") from None
    return model, d


RATIO_FORMAT = "portcorner-ratio-model/1"


def save_ratio(path: Path, model, arc: dict, provenance: dict) -> Path:
    return _write(path, {
        "format": RATIO_FORMAT, "arc": arc, "base": model.base, "supplies": _list(model.supplies),
        "temperatures": _list(model.temperatures), "transitions_ns": _list(model.transitions),
        "loads_pf": _list(model.loads), "ratios": {q: _list(v) for q, v in model.ratios.items()},
        "provenance": provenance})


def load_ratio(path: Path):
    """(RatioModel, the whole saved record)."""
    from .check import RatioModel

    d = _read(path, RATIO_FORMAT)
    try:
        model = RatioModel(d["base"], np.array(d["supplies"]), np.array(d["temperatures"]),
                           np.array(d["transitions_ns"]), np.array(d["loads_pf"]),
                           {q: np.array(v) for q, v in d["ratios"].items()})
    except (KeyError, TypeError, ValueError) as exc:
        raise ModelFileError(f"{path}: saved model lacks or mangles {exc}") from None
    return model, d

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

from .arc import ArcModel, Box, EDGES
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
                   "coarse_2": [int(i) for i in model.coarse_2]},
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
    )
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
    path = Path(path)
    try:
        d = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as exc:
        raise ModelFileError(f"{path}: cannot read saved model: {exc}") from None
    if d.get("format") != FORMAT:
        raise ModelFileError(f"{path}: not a saved arc model of format {FORMAT}")
    try:
        return from_dict(d), d
    except (KeyError, TypeError, ValueError) as exc:
        raise ModelFileError(f"{path}: saved model lacks or mangles {exc}") from None

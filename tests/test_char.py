"""Characterisation: arcs, decks, and failures that name their deck."""
from __future__ import annotations

from pathlib import Path

import pytest

from portcorner.char import delay
from portcorner.char.arcs import Arc, CellPins, Point, combinational_arcs
from portcorner.char.deck import Process, fill
from portcorner.char.logic import FunctionError, sensitise
from portcorner.char.ngspice import SimulationError, numbers, run_deck
from portcorner.kit import find_kit
from portcorner.kit.thresholds import Thresholds

TH = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)


def test_sensitise_liberty_functions():
    assert sensitise("(!A)", "A", ["A"]) == ("negative_unate", {})
    assert sensitise("(!A) | (!B)", "B", ["A", "B"]) == ("negative_unate", {"A": 1})
    assert sensitise("(A)", "A", ["A"]) == ("positive_unate", {})
    assert sensitise("A1 B", "B", ["A1", "B"]) == ("positive_unate", {"A1": 1})
    assert sensitise("(A1&!A2) | B1'", "A2", ["A1", "A2", "B1"]) == ("negative_unate", {"A1": 1, "B1": 1})
    with pytest.raises(FunctionError):
        sensitise("(A", "A", ["A"])


def test_arcs_do_not_confuse_pin_prefixes():
    pins = CellPins("x", ["A", "A1", "Y"], ["A", "A1"], {"Y": "(A1)"})
    assert [a.related_pin for a in combinational_arcs(pins)] == ["A1"]


def test_ramp_honours_thresholds_and_derate():
    th = Thresholds(0.5, 0.5, 0.5, 0.5, 0.1, 0.9, 0.1, 0.9, 0.5)
    assert th.ramp_time(1e-9, "rise") == pytest.approx(1e-9 * 0.5 / 0.8)


def test_failed_deck_is_named(tmp_path):
    with pytest.raises(SimulationError, match="broken.sp"):
        run_deck("* broken\n.include /nonexistent/file.spice\n.end\n", tmp_path, "broken")


def test_failed_measurement_is_named_not_defaulted(tmp_path):
    """A load so large the output cannot settle in the window: an error, never a value."""
    kit = find_kit("sky130_fd_sc_hd")
    arc = Arc("sky130_fd_sc_hd__inv_8", "Y", "A", "negative_unate")
    ports = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    netlist = tmp_path / "inv.spice"
    from portcorner.layout import plain_netlist
    netlist.write_text(plain_netlist("sky130_fd_sc_hd", arc.cell))
    points = [Point(1.5, 0, 0, 10e-12, 1e-9)]  # 1 nF
    window = delay.Window(1e-10, 1.0, 1.8)  # a window meant for loads far below 1 nF
    text = fill(arc, ports, netlist, "plain", Process(kit.model_lib, "tt", 25.0),
                delay.body(arc, points, TH, window), "delay", [1.5], 1)
    results = run_deck(text, tmp_path, "unsettled")
    with pytest.raises(SimulationError, match="unsettled"):
        delay.collect(results, tmp_path / "unsettled.sp", arc, points, TH)


def test_missing_result_line_names_deck():
    with pytest.raises(SimulationError, match="deck d.sp"):
        numbers({}, "p0", "d.sp", 6)
    with pytest.raises(SimulationError, match="measurement 1 of point p0 failed"):
        numbers({"p0": ["1e-12", "failed"]}, "p0", "d.sp", 2)

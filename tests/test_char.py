"""Characterisation: arcs, decks, and failures that name their deck."""
from __future__ import annotations

from pathlib import Path

import pytest

from portcorner.char import delay
from portcorner.char.arcs import Arc, ArcError, CellPins, Point, TimingGroup, group_arcs
from portcorner.char.deck import Process
from portcorner.char.job import DeckJob, run_job
from portcorner.char.logic import FunctionError
from portcorner.char.ngspice import SimulationError, numbers, run_deck
from portcorner.char.stimulus import LinearRamp
from portcorner.kit import find_kit
from portcorner.kit.thresholds import Thresholds

TH = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)


def _vectors(function, related, inputs, sense):
    pins = CellPins("x", [], inputs, {"Y": function})
    group = TimingGroup("x", "Y", related, "combinational", sense)
    return [dict(a.side_inputs) for a in group_arcs(group, pins)]


def test_sensitising_vectors_of_liberty_functions():
    """Every side-input vector under which the pin alone toggles the output with the
    group's sense (AND as juxtaposition, postfix ' as NOT)."""
    assert _vectors("(!A)", "A", ["A"], "negative_unate") == [{}]
    assert _vectors("(!A) | (!B)", "B", ["A", "B"], "negative_unate") == [{"A": 1}]
    assert _vectors("(A)", "A", ["A"], "positive_unate") == [{}]
    assert _vectors("A1 B", "B", ["A1", "B"], "positive_unate") == [{"A1": 1}]
    assert _vectors("(A1&!A2) | B1'", "A2", ["A1", "A2", "B1"], "negative_unate") == [{"A1": 1, "B1": 1}]
    assert _vectors("(!A&!B) | (A&B)", "A", ["A", "B"], "positive_unate") == [{"B": 1}]
    assert _vectors("(!A&!B) | (A&B)", "A", ["A", "B"], "negative_unate") == [{"B": 0}]
    with pytest.raises(FunctionError):
        _vectors("(A", "A", ["A"], "positive_unate")


def test_arcs_do_not_confuse_pin_prefixes():
    pins = CellPins("x", ["A", "A1", "Y"], ["A", "A1"], {"Y": "(A1)"})
    arcs = group_arcs(TimingGroup("x", "Y", "A1", "combinational", "positive_unate"), pins)
    assert [(a.related_pin, a.side_inputs) for a in arcs] == [("A1", (("A", 1),)), ("A1", (("A", 0),))]
    with pytest.raises(ArcError, match="no input vector"):
        group_arcs(TimingGroup("x", "Y", "A", "combinational", "positive_unate"), pins)


def test_ramp_honours_thresholds_and_derate():
    th = Thresholds(0.5, 0.5, 0.5, 0.5, 0.1, 0.9, 0.1, 0.9, 0.5)
    assert th.ramp_time(1e-9, "rise") == pytest.approx(1e-9 * 0.5 / 0.8)


def test_failed_deck_is_named(tmp_path):
    with pytest.raises(SimulationError, match="broken.sp"):
        run_deck("* broken\n.include /nonexistent/file.spice\n.end\n", tmp_path, "broken")


KIT_PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
INV = Arc("sky130_fd_sc_hd__inv_8", "Y", "A", "negative_unate")


def _inv_job(tmp_path, points, window, name):
    from portcorner.layout import plain_netlist

    kit = find_kit("sky130_fd_sc_hd")
    netlist = tmp_path / "inv.spice"
    netlist.write_text(plain_netlist("sky130_fd_sc_hd", INV.cell))
    return DeckJob(INV, tuple(KIT_PORTS), netlist, "plain", Process(kit.model_lib, "tt"), TH,
                   window, tuple(points), tmp_path / name, name, LinearRamp(TH))


def test_unsettled_point_is_run_again_with_a_longer_window(tmp_path):
    """A window far too short for the load: the point is re-run until it settles, and its
    values equal those of a run whose window was long enough from the start."""
    points = [Point(1.5, 0, 0, 20e-12, 0.5e-12, 25.0)]
    short = delay.Window(1e-12, 100e-12, 1.8)  # a 100 fF guess for a 0.5 pF load
    retried = run_job(_inv_job(tmp_path, points, short, "short"))
    assert retried["stretch"][0] > 1.0
    long = delay.Window(1e-12, 100e-12, 1.8, stretch=retried["stretch"][0] * 4)
    direct = run_job(_inv_job(tmp_path, points, long, "long"))
    for q in delay.QUANTITIES:
        assert retried["tables"][q][0] == pytest.approx(direct["tables"][q][0], rel=0.01), q


def test_point_that_never_settles_is_an_error_naming_deck_and_point(tmp_path):
    """A 1 uF load: no window of the count settles it; the error names deck, point, level."""
    points = [Point(1.5, 0, 0, 10e-12, 1e-6, 25.0)]
    window = delay.Window(1e-12, 1e-6, 1.8)  # a window sized for a 1 ps edge
    with pytest.raises(SimulationError, match=r"never\.settle.* p0 did not settle after 3 longer "
                                              r"windows.*output at .* V then"):
        run_job(_inv_job(tmp_path, points, window, "never.settle"))


def test_option_temp_in_one_process_equals_separate_processes(tmp_path):
    """`option temp` inside the loop changes temperature without a reload: the same
    points in one deck and in one deck per temperature agree."""
    window = delay.Window(1.5e-9, 0.1e-12 * 1000, 1.8)
    temps = (-40.0, 25.0, 125.0)
    together = [Point(1.6, 0, 0, 50e-12, 20e-15, t) for t in temps]
    one = run_job(_inv_job(tmp_path, together, window, "together"))
    fall = one["tables"]["cell_fall"]
    assert fall[0] != pytest.approx(fall[2], rel=0.01)  # temperature does act
    for k, t in enumerate(temps):
        alone = run_job(_inv_job(tmp_path, [together[k]], window, f"alone{k}"))
        for q in delay.QUANTITIES:
            assert one["tables"][q][k] == pytest.approx(alone["tables"][q][0], rel=1e-3, abs=1e-14), (t, q)


def test_missing_result_line_names_deck():
    with pytest.raises(SimulationError, match="deck d.sp"):
        numbers({}, "p0", "d.sp", 6)
    with pytest.raises(SimulationError, match="measurement 1 of point p0 failed"):
        numbers({"p0": ["1e-12", "failed"]}, "p0", "d.sp", 2)


def _square(x):
    return x * x


@pytest.mark.parametrize("workers", [1, 2])
def test_pool_prints_done_over_total_when_asked_and_keeps_order(workers, capsys):
    from portcorner.char import pool

    assert pool.run_all(_square, [3, 1, 2], workers, progress=lambda j: f"job {j}") == [9, 1, 4]
    assert capsys.readouterr().err == ""  # a library caller's stderr stays for errors
    pool.show_progress(True)
    try:
        assert pool.run_all(_square, [3, 1, 2], workers, progress=lambda j: f"job {j}") == [9, 1, 4]
    finally:
        pool.show_progress(False)
    lines = capsys.readouterr().err.splitlines()
    assert [l.split("]")[0] for l in lines] == ["[1/3", "[2/3", "[3/3"]
    assert sorted(l.split("] ")[1] for l in lines) == ["job 1", "job 2", "job 3"]

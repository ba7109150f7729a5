"""sdfrtp_1's check stimulus and search, without ngspice: every vector of every check
table, both captured values of a pulse, the running history before each check, the
predicted brackets' order and sources, and the worst vector taken entrywise."""
from __future__ import annotations

import numpy as np
import pytest

from portcorner.char import bracket, constraint
from portcorner.char.arcs import liberty_interface
from portcorner.char.flop import (CHECK_TYPES, HOLD, MIN_PULSE_WIDTH, RECOVERY, REMOVAL, SETUP,
                                  Flop, candidates)
from portcorner.flop_flow import FLOP_SUPPLIES, FLOP_TEMPERATURES
from portcorner.kit import find_kit, read_header
from portcorner.model.arc import Box
from portcorner.model.check import CheckModel, WorstCheck, worst_of

HD, HDLL = "sky130_fd_sc_hd", "sky130_fd_sc_hdll"
LIBS = (HD, HDLL)


def _flop(library):
    name = f"{library}__sdfrtp_1"
    header = read_header(find_kit(library).liberty("tt_025C_1v80"), (name,))
    cell = header.cell(name)
    return Flop.from_cell(cell), liberty_interface(cell)[1], header.thresholds


# ------------------------------------------------------------ which vectors


@pytest.mark.parametrize("library", LIBS, ids=("hd", "hdll"))
def test_a_pulse_width_is_checked_under_every_vector_and_both_captured_values(library):
    flop, groups, _ = _flop(library)
    for g in groups:
        if g.timing_type != MIN_PULSE_WIDTH:
            continue
        for edge in g.tables_edges():
            arcs = [a for a in candidates(g, flop) if a.edge == edge]
            assert len(arcs) == 2 ** len(flop.data), g.name
            assert {flop.captures(dict(a.side_inputs)) for a in arcs} == {0, 1}, g.name


def test_nearest_previous_data_changes_the_fewest_pins_a_data_pin_first():
    flop, _, _ = _flop(HD)
    # D captured (SCE low): the previous cycle flips D, not the select
    assert flop.nearest({"D": 1, "SCD": 0, "SCE": 0}, 0) == {"D": 0, "SCD": 0, "SCE": 0}
    # SCD captured (SCE high): flips SCD
    assert flop.nearest({"D": 1, "SCD": 1, "SCE": 1}, 0) == {"D": 1, "SCD": 0, "SCE": 1}
    # already capturing the value: nothing changes
    assert flop.nearest({"D": 1, "SCD": 1, "SCE": 1}, 1) == {"D": 1, "SCD": 1, "SCE": 1}


# ------------------------------------------------------------ the history before a check


def _edges_of(plan, pin):
    return sorted((e for e in plan.edges if e.pin == pin), key=lambda e: e.t50)


@pytest.mark.parametrize("library", LIBS, ids=("hd", "hdll"))
def test_every_check_starts_after_a_real_clock_pulse_from_the_opposite_level(library):
    """Each case's constrained pin reaches its level before the test from its opposite
    level after a full clock pulse (rise and fall), not straight from the clear."""
    flop, groups, th = _flop(library)
    for g in groups:
        if g.timing_type not in CHECK_TYPES:
            continue
        for arc in candidates(g, flop):
            c = constraint.case(flop, arc, constraint.CheckPoint(1.64, 40.0, 0.5e-9, 0.5e-9), th, 1.8)
            plan = c.plan
            clock = [e for e in _edges_of(plan, flop.clock) if e.t50 < plan.t_ready]
            rises = [e for e in clock if e.level == 1]
            assert rises, arc.name
            first_rise = rises[0].t50
            if arc.timing_type in (SETUP, HOLD):
                mine = [e for e in _edges_of(plan, arc.pin) if e.t50 < plan.t_ready]
                start = 0 if arc.edge == "rise" else 1
                # the pin was at its final level through a pulse, then came back
                assert plan.initial[arc.pin] == 1 - start, arc.name
                assert mine and mine[-1].level == start and mine[-1].t50 > first_rise, arc.name
                assert any(e.level == 0 and first_rise < e.t50 < mine[-1].t50 for e in clock), arc.name
                # setup: Q holds the other value, made by a second pulse after the pin moved
                if arc.timing_type == SETUP:
                    assert any(e.t50 > mine[-1].t50 for e in rises), arc.name
            elif arc.timing_type in (RECOVERY, REMOVAL):
                clear = [e for e in _edges_of(plan, flop.clear) if e.t50 < plan.t_ready]
                assert [e.level for e in clear] == [1, 0], arc.name  # released, then asserted
                assert clear[1].t50 > first_rise, arc.name
            else:
                # the data of the pulse's vector arrived after a clock edge captured the
                # other value
                value = flop.captures(dict(arc.side_inputs))
                assert plan.q_before == 1 - value if arc.pin == flop.clock else plan.q_before == 1
                assert plan.q_edge == ("fall" if arc.pin == flop.clear or not value else "rise")


# ------------------------------------------------------------ the worst vector


def test_worst_vector_taken_entrywise_on_unequal_inputs_in_both_orders():
    fast = np.array([[1.0, 2.0], [3.0, 4.0]])
    slow = np.array([[1.5, 1.0], [3.5, 4.5]])  # larger everywhere but one entry
    for order, names in (((fast, slow), "fs"), ((slow, fast), "sf")):
        got, which = worst_of(order)
        assert np.array_equal(got, np.array([[1.5, 2.0], [3.5, 4.5]])), names
        setter = [names[i] for i in np.ravel(which)]
        assert setter == ["s", "f", "s", "s"], names
    # negative values (a hold): the larger is the less negative
    got, which = worst_of([np.array([-0.3]), np.array([-0.2])])
    assert got[0] == -0.2 and which[0] == 1


def _check(values):
    box = Box((1.0, 2.0), (-50.0, 150.0), (0.01, 1.5), (0.01, 1.5))
    v = np.full((2, 2, 2, 2), 0.0) + np.asarray(values, float)
    return CheckModel("setup_rising", "rise_constraint", box, np.array([1.2, 1.8]), np.array([0.0, 100.0]),
                      np.array([0.01, 1.5]), np.array([0.01, 1.5]), v, np.ones((2, 2, 2)),
                      {"timing_type": "rising_edge", "table": "cell_rise", "load_pf": 0.0005})


def test_worst_check_follows_the_vector_that_is_larger_at_the_target_in_both_orders():
    # vector a is larger at low supply, b at high supply: the written table follows
    a = _check(np.array([0.30, 0.20])[:, None, None, None])
    b = _check(np.array([0.25, 0.26])[:, None, None, None])
    ones = lambda source: np.ones(2)  # noqa: E731
    for models, names in (([a, b], ["a", "b"]), ([b, a], ["b", "a"])):
        w = WorstCheck(names, models)
        low, which_low = w.at(1.2, 25.0, [0.01, 1.5], [0.01, 1.5], ones)
        high, which_high = w.at(1.8, 25.0, [0.01, 1.5], [0.01, 1.5], ones)
        assert np.allclose(low, 0.30) and {names[i] for i in np.ravel(which_low)} == {"a"}
        assert np.allclose(high, 0.26) and {names[i] for i in np.ravel(which_high)} == {"b"}


# ------------------------------------------------------------ the predicted brackets


def _points(pulse=False):
    grid = [(0, 0.01), (1, 0.5), (2, 1.5)]
    return [constraint.CheckPoint(v, t, s1 * 1e-9, (s1 if pulse else s2) * 1e-9, a, 0 if pulse else b)
            for v in FLOP_SUPPLIES for t in FLOP_TEMPERATURES for a, s1 in grid
            for b, s2 in ([(0, 0.0)] if pulse else grid)]


@pytest.mark.parametrize("pulse", (False, True), ids=("setup", "pulse"))
def test_bracket_plan_visits_every_point_once_and_guesses_from_earlier_ones(pulse):
    pts = _points(pulse)
    plan = bracket.plan(pts, shares_relaxed=not pulse, has_relaxed=True)
    order = [g.k for g in plan]
    assert sorted(order) == list(range(len(pts)))
    assert plan[0].full and sum(g.full for g in plan) == 1
    seen = set()
    for g in plan:
        assert all(j in seen for _, j in g.terms), g
        if g.rescale is not None:
            assert g.rescale in seen
        if g.relaxed_from is not None:
            r, p = pts[g.relaxed_from], pts[g.k]
            assert g.relaxed_from in seen and (r.vdd, r.temperature, r.related) == (p.vdd, p.temperature, p.related)
        seen.add(g.k)
    # consecutive points are neighbours: one node step or one grid step
    for a, b in zip(order, order[1:]):
        pa, pb = pts[a], pts[b]
        node = (pa.vdd, pa.temperature) != (pb.vdd, pb.temperature)
        grid = abs(pa.i1 - pb.i1) + abs(pa.i2 - pb.i2)
        assert (node and grid == 0) or (not node and grid == 1), (pa, pb)
    if pulse:
        assert all(g.relaxed_from is None for g in plan)


def test_a_follower_is_centred_on_its_lead_shifted_by_the_last_difference():
    pts = _points()
    lead = [1e-10 + 1e-12 * k for k in range(len(pts))]
    plan = bracket.plan(pts, True, True, lead=lead)
    assert plan[0].const == lead[plan[0].k] and not plan[0].terms
    for prev, g in zip(plan, plan[1:]):
        assert g.terms == ((1.0, prev.k),)
        assert g.const == pytest.approx(lead[g.k] - lead[prev.k])
    # a removal (no relaxed delay): no relaxed run shared or rescaled
    plan = bracket.plan(pts, True, False)
    assert all(g.relaxed_from is None and g.rescale is None for g in plan)


# ------------------------------------------------------------ the history once per node


_NETLIST = """* a made-up cell
.subckt cell A CLK Q VGND VNB VPB VPWR
X0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 w=0.42 l=0.15
X1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X2 Q n1 n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C0 n2 VGND 0.1f
C1 CLK n3 0.2f
.ends
"""


def test_inside_nets_are_every_net_no_port_names_in_netlist_order():
    assert constraint.internal_nets(_NETLIST) == ["n1", "n2", "n3"]


@pytest.mark.parametrize("library", LIBS, ids=("hd", "hdll"))
def test_after_history_starts_at_t_ready_with_the_levels_there(library):
    """Every check type: the shifted plan starts at the history's levels, keeps every
    edge from t_ready on, moved earlier by t_ready, and the same moving and trigger
    edges; the history alone has nothing at or after t_ready."""
    flop, groups, th = _flop(library)
    seen = set()
    for g in groups:
        if g.timing_type not in CHECK_TYPES:
            continue
        for arc in candidates(g, flop)[:2]:
            c = constraint.case(flop, arc, constraint.CheckPoint(1.32, -45.0, 0.5e-9, 0.2e-9), th, 1.8)
            t = c.plan.t_ready
            s = constraint.after_history(c)
            hist = constraint.history_only(c.plan)
            assert all(e.t50 < t for e in hist.edges) and hist.moving is None
            for pin in c.plan.initial:
                level = c.plan.initial[pin]
                for e in sorted(c.plan.edges, key=lambda e: e.t50):
                    if e.t50 < t and e.pin == pin:
                        level = e.level
                assert s.plan.initial[pin] == level, (arc.name, pin)
            later = sorted(e.t50 - t for e in c.plan.edges if e.t50 >= t)
            assert sorted(e.t50 for e in s.plan.edges) == pytest.approx(later)
            assert s.plan.moving.t50 == pytest.approx(c.plan.moving.t50 - t)
            assert s.plan.trigger.t50 == pytest.approx(c.plan.trigger.t50 - t)
            assert (s.plan.moving is s.plan.trigger) == (c.plan.moving is c.plan.trigger)
            # every offset of the range moves its edge after the new start
            for off in (c.lo, c.hi):
                assert s.plan.moving_times(off)[0] > 0, (arc.name, off)
            seen.add(g.timing_type)
    assert seen == set(CHECK_TYPES)

"""The ring bench of "Homogeneous Ring Oscillator with Staggered Layout for Delay
Variability Characterization" (sections 2.1-2.3): rings of inv_8 against OpenSTA on our
scaled Liberty, the threshold sensitivities, the planted fault.

CI's fixed part (`proof.CI`): hd and hdll homogeneous rings of 3, 5 and 7 stages at
1.42 V, 10 C (no sample node), against OpenSTA; the planted fault in both at that point
(N = 3, 5); the 3-stage homogeneous and NAND-gated rings' sensitivities in hd at that
point.  `make ring` measures all of it (`reports/ring.md`, held to its bounds by
tests/test_ring_report.py)."""
from __future__ import annotations

import re

import numpy as np
import pytest

from portcorner import spec
from portcorner.bench import linearity, proof, sensitivity
from portcorner.bench.netlist import NetlistError, devices, gate_shifted, nfet_length_scaled
from portcorner.bench.period import MEASURED_CYCLES, SETTLE_CYCLES, Measured, Run
from portcorner.bench.ring import HOMOGENEOUS, NAND_GATED, Ring, instances, shift_name
from portcorner.flow import SAMPLE_SUPPLIES, SAMPLE_TEMPERATURES

import unmet

HD, HDLL = proof.HD, proof.HDLL

#: An inverter subckt as Magic writes one (two fingers per polarity), and a NAND2.
INV = """.subckt cellx A VGND VNB VPB VPWR Y
X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X3 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
C0 A Y 0.8f
.ends
"""
NAND = """.subckt nandx A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 VGND B a_113_47# VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 a_113_47# A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
"""
PORTS = {"inv_8": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
         "nand2_1": ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]}
NAMES = {"inv_8": "cellx", "nand2_1": "nandx"}


# ------------------------------------------------------------ no ngspice


@pytest.mark.parametrize("plan", [proof.FULL, proof.CI], ids=["full", "ci"])
def test_ring_points_are_no_sample_node_and_inside_the_box(plan):
    points = set(plan.points) | set(plan.fault_points) | set(plan.sensitivity_points)
    assert len({v for v, _ in proof.FULL.points}) >= 4 and len({t for _, t in proof.FULL.points}) >= 2
    for v, t in points:
        assert v not in SAMPLE_SUPPLIES and t not in SAMPLE_TEMPERATURES
        assert spec.SUPPLY_BOX[0] <= v <= spec.SUPPLY_BOX[1]  # the box's ends are in it
        assert spec.TEMPERATURE_BOX[0] <= t <= spec.TEMPERATURE_BOX[1]
    with pytest.raises(ValueError, match="sample node"):
        proof._check_points([(SAMPLE_SUPPLIES[2], 10.0)])
    with pytest.raises(ValueError, match="outside the fitted box"):
        proof._check_points([(spec.SUPPLY_BOX[1] + 0.01, 10.0)])


def test_gate_shift_puts_one_source_per_pin_and_polarity_in_front_of_every_gate():
    text, groups = gate_shifted(INV, "cellx", "cellx__vth")
    assert groups == [("A", "p"), ("A", "n")]
    assert ".subckt cellx__vth A VGND VNB VPB VPWR Y" in text
    # nMOS gate = A - v (threshold up), pMOS gate = A + v (|threshold| up)
    assert "vth_a_n A A_vthn dc 0" in text and "vth_a_p A_vthp A dc 0" in text
    gates = {d.name: (d.gate, d.polarity) for d in devices(text)}
    assert gates == {"X0": ("A_vthp", "p"), "X1": ("A_vthn", "n"), "X2": ("A_vthp", "p"),
                     "X3": ("A_vthn", "n")}
    assert "C0 A Y 0.8f" in text  # parasitics stay on the pin's net
    _, nand = gate_shifted(NAND, "nandx", "nandx__vth")
    assert sorted(nand) == [("A", "n"), ("A", "p"), ("B", "n"), ("B", "p")]
    with pytest.raises(NetlistError, match="nokit_cell"):
        gate_shifted(INV, "nokit_cell", "x")


def test_planted_fault_doubles_every_nmos_length_and_no_pmos():
    text = nfet_length_scaled(INV, "cellx", 2.0)
    lengths = {m.group(1): float(m.group(2)) for m in
               re.finditer(r"^(X\d) .* l=([\d.]+)", text, re.M)}
    assert lengths == {"X0": 0.15, "X1": 0.3, "X2": 0.15, "X3": 0.3}


@pytest.mark.parametrize("gating", [HOMOGENEOUS, NAND_GATED])
@pytest.mark.parametrize("stages", [3, 7, 13])
def test_every_ring_stage_has_fanout_two_and_one_kind_of_load(gating, stages):
    ring = Ring(HD, "inv_8", stages, gating)
    lines = [l.split() for l in instances(ring, PORTS, NAMES).splitlines() if l.startswith("X")]
    assert len(lines) == 2 * stages
    for i in range(1, stages + 1):
        node = f"n{i}"
        readers = [l for l in lines if l[1] == node]  # A is the first port of both cells
        assert len(readers) == 2, (node, readers)
        assert all(l[-1] == "cellx" for l in readers if l[0].startswith("Xl"))
    rail = "vvdd" if gating == HOMOGENEOUS else "vdd"
    assert all(rail in l for l in lines)
    first = next(l for l in lines if l[0] == "Xs1")
    if gating == NAND_GATED:
        assert first[1:3] == ["n1", "en"] and first[-1] == "nandx"
    else:
        assert "en" not in sum(lines, []) and first[-1] == "cellx"
    assert ring.observed == stages // 2 + 1 and ring.observed_node == f"n{stages // 2 + 2}"
    with pytest.raises(ValueError, match="does not oscillate"):
        Ring(HD, "inv_8", stages + 1, gating)


def test_linearity_fit_reads_slope_and_r2():
    fit = linearity.fit([3, 5, 7, 13], [0.6, 1.0, 1.4, 2.6])
    assert fit.slope == pytest.approx(0.2) and fit.intercept == pytest.approx(0.0, abs=1e-12)
    assert fit.r2 == pytest.approx(1.0)
    bent = linearity.fit([3, 5, 7, 13], [0.6, 1.0, 1.5, 2.6])
    assert not spec.ring_linear(bent.r2)
    with pytest.raises(ValueError):
        linearity.fit([5, 5], [1.0, 1.0])


def test_central_differences_spread_and_superposition_on_known_periods():
    """collect() on made-up periods: dT/dV per transistor, the spread, the whole-polarity
    value; a run that lacks its pair is refused."""
    ring = Ring(HD, "inv_8", 3, NAND_GATED)
    groups = {"inv_8": [("A", "p"), ("A", "n")],
              "nand2_1": [("A", "p"), ("B", "p"), ("B", "n"), ("A", "n")]}
    step, base = 0.01, 1e-9
    slope = {("n", 1): 2.0, ("n", 2): 1.0, ("n", 3): 1.0, ("p", 1): 3.0, ("p", 2): 1.5, ("p", 3): 1.5}
    (_, runs), *rest = sensitivity.chunks(ring, groups, 1.42, 10.0, base, step)
    runs += sum((r for _, r in rest), [])

    def period(run):
        total = 0.0
        for name, v in run.shifts:
            m = re.match(r"v\.xs(\d)\.vth_(\w)_(\w)", name)
            s = slope[(m.group(3), int(m.group(1)))] if m.group(2) == "a" else 0.1
            total += s * 1e-12 / 1e-3 * v  # ps/mV
        return base + total

    measured = [Measured(period(r), 1.42, 1.42, 0, 0, 0, 0) for r in runs]
    (rs,) = sensitivity.collect([((HD, NAND_GATED, 1.42, 10.0, base), runs, measured)], step)
    assert [t.ps_per_mv for t in rs.values("n")] == pytest.approx([2.0, 1.0, 1.0])
    assert rs.spread("n") == pytest.approx((2.0 - 1.0) / (4.0 / 3))
    assert [t.ring_driven for t in rs.transistors if t.stage == 1 and t.pin == "B"] == [False, False]
    assert rs.whole["n"] == pytest.approx(rs.summed("n")) and rs.whole["p"] == pytest.approx(rs.summed("p"))
    with pytest.raises(ValueError, match="pair"):
        sensitivity.collect([((HD, NAND_GATED, 1.42, 10.0, base), runs[1:], measured[1:])], step)


def test_run_names_its_shift_sources_as_ngspice_flattens_them():
    assert shift_name(3, "A", "n") == "v.xs3.vth_a_n"
    r = Run(1.42, 10.0, 1e-9, ((shift_name(3, "A", "n"), 0.01),))
    from portcorner.bench.period import body
    from portcorner.kit.thresholds import Thresholds
    th = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)
    text = body(Ring(HD, "inv_8", 7), [r], th)
    assert "alter @v.xs3.vth_a_n[dc]=0.01" in text and "alter @v.xs3.vth_a_n[dc]=0" in text
    assert f"rise={SETTLE_CYCLES} " in text and f"rise={SETTLE_CYCLES + MEASURED_CYCLES} " in text


def test_stage_deck_plays_each_input_corner_at_the_slew_fed_back():
    """Each corner of the stage deck's input edges is an ngspice vector (`$&pf<k>`) that
    follows the slew the other stage's output measured; `$$` is the deck template's own
    escape and must not reach the deck (ngspice would read it as something else)."""
    from pathlib import Path

    from portcorner.bench import stage_repeat
    from portcorner.char.deck import Process
    from portcorner.char.stimulus import LinearRamp
    from portcorner.kit.thresholds import Thresholds

    th = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)
    text = stage_repeat.deck_text(INV, "cellx", PORTS["inv_8"], "A", "Y",
                                  Process(Path("/nonexistent/nokit.lib"), "tt"), th, 1.42, 10.0,
                                  2e-15, 3e-15, 1e-9, LinearRamp(th).shapes(1.42, 10.0), "a ramp")
    assert "$$" not in text
    assert "alter @vinf[pwl] = [ 0 1.42 $&pf0 1.42 $&pf1 0 ]" in text
    assert "alter @vinr[pwl] = [ 0 0 $&pr0 0 $&pr1 1.42 ]" in text
    assert "let pf1 = 1e-10 + 1.66666667 * slew_f" in text  # a 20-80 % slew is 0.6 of the ramp
    assert "let slew_f = pc_sf" in text and "let slew_r = pc_sr" in text


# ------------------------------------------------------------ CI's part, ngspice


@pytest.fixture(scope="session")
def ring_bench(workdir, models, tmp_path_factory):
    return proof.run_bench(proof.CI, workdir, models, tmp_path_factory.mktemp("ring"))


def _clean(bench, library):
    return bench.point(library, "clean", *proof.CI_POINT)


def _name(p) -> str:
    return f"{p.library.removeprefix('sky130_fd_sc_')}-{p.vdd:g}V-{p.temperature:g}C"


@pytest.mark.parametrize("library", [HD, HDLL], ids=["hd", "hdll"])
def test_ring_period_is_linear_in_the_stage_count(ring_bench, library):
    p = _clean(ring_bench, library)
    assert sorted(p.periods_ns) == list(proof.CI.stages)
    assert spec.ring_linear(p.r2), (p.r2, p.periods_ns)


@pytest.mark.parametrize("library", [HD, HDLL], ids=["hd", "hdll"])
def test_ring_period_is_n_times_the_observed_stage_rise_plus_fall(ring_bench, library):
    """The period (timed over cycles) against the observed stage's own 50 % delays, a
    measurement of its own: a homogeneous ring's period is N (rise + fall)."""
    p = _clean(ring_bench, library)
    n = max(p.periods_ns)
    assert p.periods_ns[n] == pytest.approx(n * (p.ring_rise_ns + p.ring_fall_ns), rel=0.01)


@pytest.mark.parametrize("library", [HD, HDLL], ids=["hd", "hdll"])
def test_virtual_rail_stays_within_its_margin(ring_bench, library):
    p = _clean(ring_bench, library)
    assert p.rail_ok, p.rail_mean_v
    assert all(v < p.vdd for v in p.rail_mean_v.values())  # a drop, measured, not the source


@pytest.mark.parametrize("library", [HD, HDLL], ids=["hd", "hdll"])
def test_ring_against_opensta(ring_bench, library):
    """An accuracy gate (never a row of the unmet list); tests/test_ring_planted.py shows it
    fails with the linear ramp put back."""
    p = _clean(ring_bench, library)
    assert p.sta_ok, (f"OpenSTA {1000 * p.sta_ns:.1f} ps against slope {1000 * p.slope_ns:.1f} ps "
                      f"({100 * p.error:+.1f} %) at {p.vdd:g} V {p.temperature:g} C, bound 10 %")


@pytest.mark.parametrize("library", [HD, HDLL], ids=["hd", "hdll"])
def test_every_pin_charge_convention_is_measured_at_cis_point(ring_bench, library):
    """The written convention is the one the chain used: its error is the point's own."""
    from portcorner.bench.conventions import CONVENTIONS, WRITTEN

    p = _clean(ring_bench, library)
    assert set(p.conventions) == set(CONVENTIONS)
    rise, fall, sta = p.conventions[WRITTEN]
    assert sta == pytest.approx(p.sta_ns, rel=1e-4)
    assert all(0 < c[0] and 0 < c[1] for c in p.conventions.values())


@pytest.mark.parametrize("library", [HD, HDLL], ids=["hd", "hdll"])
def test_ring_and_opensta_agree_on_which_edge_is_slower(ring_bench, library):
    """A swapped rise and fall keeps rise + fall; the order of the two edges catches it."""
    p = _clean(ring_bench, library)
    assert (p.ring_rise_ns > p.ring_fall_ns) == (p.sta_rise_ns > p.sta_fall_ns)
    assert abs(p.ring_rise_ns - p.ring_fall_ns) > 0.1 * p.ring_fall_ns


@pytest.mark.parametrize("library", [HD, HDLL], ids=["hd", "hdll"])
def test_planted_fault_fails_against_opensta_by_value(ring_bench, library):
    p = ring_bench.point(library, "fault", *proof.CI_POINT)
    clean = _clean(ring_bench, library)
    assert not p.sta_ok, p.error
    assert p.slope_ns > 1.1 * clean.slope_ns  # slower by value, every period measured
    assert all(np.isfinite(list(p.periods_ns.values())))


def _sens(bench, gating):
    return next(s for s in bench.sensitivities if s.gating == gating)


def test_homogeneous_ring_sensitivity_spread(ring_bench, request):
    rs = _sens(ring_bench, HOMOGENEOUS)
    spreads = {pol: rs.spread(pol) for pol in ("n", "p")}
    unmet.figure(request.node.name, all(spec.homogeneous_enough(s) for s in spreads.values()),
                 f"spread n {100 * spreads['n']:.2f} %, p {100 * spreads['p']:.2f} %", "<= 2 %")


def test_nand_gated_ring_sensitivity_spread(ring_bench, request):
    rs = _sens(ring_bench, NAND_GATED)
    spreads = {pol: rs.spread(pol) for pol in ("n", "p")}
    unmet.figure(request.node.name, all(spec.nand_inhomogeneous(s) for s in spreads.values()),
                 f"spread n {100 * spreads['n']:.1f} %, p {100 * spreads['p']:.1f} %", ">= 30 %")


@pytest.mark.parametrize("gating", [HOMOGENEOUS, NAND_GATED])
def test_sensitivities_add_up_to_the_whole_polarity_moved_at_once(ring_bench, gating):
    rs = _sens(ring_bench, gating)
    for pol in ("n", "p"):
        assert rs.summed(pol) == pytest.approx(rs.whole[pol], rel=0.03), pol
    assert all(t.ps_per_mv > 0 for t in rs.transistors if t.ring_driven)
    assert abs(rs.whole["n"] - rs.whole["p"]) > 0.1 * rs.whole["n"]  # a swapped polarity shows


@pytest.mark.parametrize("library", [HD, HDLL], ids=["hd", "hdll"])
def test_opensta_chain_equals_the_nldm_view_in_ngspice(ring_bench, library):
    """OpenSTA's chain on our Liberty against the same stage in ngspice under ramps and our
    pin capacitances (a perfect lookup), edge by edge: the model's and the table
    interpolation's error, held to the whole path's bound (OpenSTA against ngspice); a
    swapped edge, a factor of 2 or a lost load shows."""
    p = _clean(ring_bench, library)
    assert spec.within_whole_path(p.sta_rise_ns, p.nldm_rise_ns), (p.sta_rise_ns, p.nldm_rise_ns)
    assert spec.within_whole_path(p.sta_fall_ns, p.nldm_fall_ns), (p.sta_fall_ns, p.nldm_fall_ns)


@pytest.mark.parametrize("args,env,words", [
    (("--plan", "nokit"), {}, ("--plan", "nokit")),
    ((), {"PDK_ROOT": "/nonexistent/nokit"}, ("nokit",))])
def test_ring_command_bad_input_is_one_line_exit_2(args, env, words, tmp_path):
    import os

    from test_cli import one_line_exit_2, portcorner

    proc = portcorner("ring", *args, "--work", tmp_path / "w", "--models", tmp_path / "m",
                      "--out", tmp_path / "ring.md", "--results", tmp_path / "ring.json",
                      env=dict(os.environ, **env))
    one_line_exit_2(proc, *words)
    assert not (tmp_path / "ring.md").exists()

"""The arc model: the EKV time scale, exactness at the sample, the box, the saved file."""
from __future__ import annotations

import json

import numpy as np
import pytest

from portcorner.model import store
from portcorner.model.arc import EDGES, QUANTITIES, Box, OutsideBox, build
from portcorner.model.ekv import TimeScale, fit_time_scale

V = np.array([1.18, 1.32, 1.48, 1.64, 1.81, 1.98])
T = np.array([-45.0, -3.0, 40.0, 85.0, 130.0])


def test_time_scale_fit_recovers_its_own_form():
    truth = TimeScale(log_k=-1.0, vth=0.55, tc=-0.12, n=1.3, alpha=1.4, mu=1.6)
    vv, tt = np.meshgrid(V, T, indexing="ij")
    fitted = fit_time_scale(vv.ravel(), tt.ravel(), truth.tau(vv, tt).ravel())
    assert np.allclose(fitted.tau(vv, tt), truth.tau(vv, tt), rtol=1e-3)


def test_time_scales_of_two_edges_may_move_opposite_ways_with_temperature():
    """sky130's pull-up is slower when cold, fast pull-downs faster: each edge's own fit
    follows its own data, so the two temperature coefficients may differ in sign."""
    vv, tt = np.meshgrid(V, T, indexing="ij")
    slower_cold = TimeScale(-1.0, 0.9, -0.35, 1.3, 1.3, 0.3).tau(vv, tt)
    faster_cold = TimeScale(-1.0, 0.4, -0.02, 1.3, 1.3, 1.8).tau(vv, tt)
    a = fit_time_scale(vv.ravel(), tt.ravel(), slower_cold.ravel())
    b = fit_time_scale(vv.ravel(), tt.ravel(), faster_cold.ravel())
    assert a.tau(1.5, -40) > a.tau(1.5, 125) and b.tau(1.5, -40) < b.tau(1.5, 125)


@pytest.fixture()
def model():
    rng = np.random.default_rng(5)
    s = np.geomspace(0.01, 1.5, 6)
    c = np.geomspace(0.0005, 0.2, 6)
    vv, tt = np.meshgrid(V, T, indexing="ij")
    tau = TimeScale(-1.0, 0.5, -0.1, 1.3, 1.3, 1.5).tau(vv, tt)[:, :, None, None]
    shape = (V.size, T.size, s.size, c.size)
    values = {q: tau * (0.2 + s[None, None, :, None] + 5 * c[None, None, None, :])
              * (1 + 0.05 * rng.random(shape)) for q in QUANTITIES}
    caps = {e: 0.002 * (1 + 0.01 * rng.random(shape)) for e in EDGES}
    box = Box((1.20, 1.95), (-40.0, 125.0), (0.01, 1.5), (0.0005, 0.2))
    every1, every2 = np.arange(s.size), np.arange(c.size)
    m = build("negative_unate", box, V, T, (1.48, 40.0), s, c, every1, every2,
              {q: values[q][2, 2] for q in QUANTITIES}, values, caps)
    return m, values, s, c


def test_model_returns_the_sample_at_its_points(model):
    m, values, s, c = model
    box_v = [k for k, v in enumerate(V) if 1.20 <= v <= 1.95]
    box_t = [k for k, t in enumerate(T) if -40 <= t <= 125]
    for a in box_v:
        for b in box_t:
            tabs = m.tables(s, c, V[a], T[b])
            for q in QUANTITIES:
                np.testing.assert_allclose(tabs[q], values[q][a, b], rtol=1e-9)


@pytest.mark.parametrize("vdd,temp,ok", [
    (1.20, 25.0, True), (1.1999, 25.0, False), (1.95, 25.0, True), (1.9501, 25.0, False),
    (1.5, -40.0, True), (1.5, -40.01, False), (1.5, 125.0, True), (1.5, 125.01, False)])
def test_box_refuses_just_past_each_edge(model, vdd, temp, ok):
    m, _, s, c = model
    if ok:
        m.tables(s, c, vdd, temp)
    else:
        with pytest.raises(OutsideBox, match="outside the fitted box"):
            m.tables(s, c, vdd, temp)


@pytest.mark.parametrize("which,value,ok", [
    ("transition", 1.5, True), ("transition", 1.5 * 1.0001, False),
    ("transition", 0.01, True), ("transition", 0.01 * 0.9999, False),
    ("load", 0.2, True), ("load", 0.2 * 1.0001, False)])
def test_box_refuses_a_grid_past_the_sampled_range(model, which, value, ok):
    m, _, s, c = model
    index_1 = np.array([0.02, value]) if which == "transition" else s
    index_2 = np.array([0.001, value]) if which == "load" else c
    if ok:
        m.tables(index_1, index_2, 1.5, 25.0)
    else:
        with pytest.raises(OutsideBox, match=which.replace("transition", "input transition")):
            m.tables(index_1, index_2, 1.5, 25.0)


def test_saved_model_reads_back_equal_and_a_mangled_one_is_refused(model, tmp_path):
    m, _, s, c = model
    path = store.save(tmp_path / "a.json", m, {"cell": "x"}, {"kit": "sky130_fd_sc_hd"})
    again, record = store.load(path)
    for q in QUANTITIES:
        np.testing.assert_allclose(again.tables(s, c, 1.6, 70.0)[q], m.tables(s, c, 1.6, 70.0)[q],
                                   rtol=1e-5)
    d = json.loads(path.read_text())
    d["at_nodes"]["cell_rise"] = d["at_nodes"]["cell_rise"][:-1]
    path.write_text(json.dumps(d))
    with pytest.raises(store.ModelFileError, match="a.json.*cell_rise"):
        store.load(path)


def test_fitted_models_carry_their_provenance(fitted):
    for path in fitted.paths.values():
        _, record = store.load(path)
        prov = record["provenance"]
        for key in ("kit", "model_file", "section", "netlist_kind", "netlist_sha256", "ngspice",
                    "sample", "decks", "transients", "fit_cpu_seconds"):
            assert key in prov, key
        assert prov["section"] == "tt" and len(prov["netlist_sha256"]) == 64
        assert "ngspice-45" in prov["ngspice"] and "cell_tran.sp" in prov["decks"]
        assert prov["transients"] == len(record["sample"]["supplies"]) * \
            len(record["sample"]["temperatures"]) * prov["positions"][0] * prov["positions"][1]


@pytest.mark.parametrize("truth,factor,ok", [
    (1.0, 1.0499, True), (1.0, 1.0501, False), (1.0, 0.9501, True), (1.0, 0.9499, False),
    (0.02, 1.0999, True), (0.02, 1.1001, False), (0.02, 0.9001, True), (0.02, 0.8999, False),
    (-0.03, 1.0666, True), (-0.03, 1.0668, False)])
def test_held_out_gate_bites_just_past_each_side(truth, factor, ok):
    """max(5 %, 2 ps): above 40 ps the 5 % decides, below it the 2 ps; ours above and
    below the truth; a negative delay too."""
    from portcorner import spec

    assert spec.within_held_out(truth * factor, truth) is ok


def test_spline_is_exact_for_a_cubic_in_its_axes_off_the_grid_and_in_the_last_interval():
    """The sample's interpolant: a not-a-knot cubic spline on (log transition, sqrt load)
    reproduces a table that is a cubic on those axes, with every corner different, at
    points off the grid on both axes, the last interval included; the modified Akima
    cubic on linear axes does not."""
    from portcorner.model.arc import surface

    s = np.geomspace(0.01, 1.5, 6)
    c = np.geomspace(0.0005, 0.2, 7)

    def f(x, y):
        u, w = np.log(np.asarray(x))[:, None], np.sqrt(np.asarray(y))[None, :]
        return 0.3 + 0.2 * u + 0.05 * u ** 2 + 0.01 * u ** 3 + 2.0 * w - 1.5 * w ** 2 + 4.0 * w ** 3 + 0.1 * u * w

    z = f(s, c)
    assert len({z[0, 0], z[0, -1], z[-1, 0], z[-1, -1]}) == 4
    at_s = np.array([0.013, 0.3, 1.2])  # the last value in the last interval
    at_c = np.array([0.0007, 0.02, 0.15])
    want = f(at_s, at_c)
    got = surface("spline", s, c, z, at_s, at_c)
    assert np.allclose(got, want, rtol=1e-9, atol=1e-12)
    assert not np.allclose(surface("makima", s, c, z, at_s, at_c), want, rtol=1e-4)
    # on the grid it returns the sample itself
    assert np.allclose(surface("spline", s, c, z, s, c), z, rtol=1e-12)
    with pytest.raises(ValueError, match="unknown interpolant"):
        surface("linear", s, c, z, at_s, at_c)


def test_saved_model_keeps_its_interpolant(model, tmp_path):
    model = model[0]
    model.interpolant = "spline"
    path = store.save(tmp_path / "m.json", model, {"cell": "x"}, {})
    back, _ = store.load(path)
    assert back.interpolant == "spline"
    idx = np.array([0.05, 0.7]), np.array([0.001, 0.1])
    for q in model.quantities:
        assert np.allclose(back.tables(*idx, 1.5, 20.0)[q], model.tables(*idx, 1.5, 20.0)[q], rtol=1e-6)
    record = json.loads(path.read_text())
    record["sample"]["interpolant"] = "cubic"
    path.write_text(json.dumps(record))
    with pytest.raises(store.ModelFileError):
        store.load(path)

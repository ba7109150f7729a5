"""The input waveform every table is measured under (`char.stimulus`, `char.driver`,
`output.driver_waveform`), with no ngspice.  A wrong edge moves every delay, transition
and pin capacitance of a table at once, and the slow tests would only say that a figure
moved, not which step of the waveform did: the normalised edge and its checks, the
driver's (V, T) interpolation and saved form, the normalising of a recorded edge, the
calibration deck, the edge each deck plays, and the `normalized_driver_waveform` a
written file states and `verify` reads back."""
from __future__ import annotations

import json
import re

import numpy as np
import pytest

from portcorner.char import delay, driver, flop_capacitance
from portcorner.char.arcs import Arc, Point
from portcorner.char.deck import Process
from portcorner.char.flop import Flop
from portcorner.char.stimulus import (DRIVER_FANOUT, DRIVER_OBSERVED, DRIVER_STAGES, EDGES, LEVELS,
                                      DriverModel, LinearRamp, Shape, StimulusError, input_fraction,
                                      linear_shape, window_fractions)
from portcorner.kit import Corner, find_kit, read_header
from portcorner.kit.thresholds import Thresholds
from portcorner.liberty import Quoted, SimpleAttribute, parse_file, parse_text, write_file
from portcorner.output import driver_waveform
from portcorner.output.driver_waveform import (WrittenDriver, library_shapes, read_shapes,
                                               waveform_group)
from portcorner.output.liberty_out import cell_group, corner_header

TH20 = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)
TH10 = Thresholds(0.5, 0.5, 0.5, 0.5, 0.1, 0.9, 0.1, 0.9, 1.0)
#: hdll's header: 20-80 % slews, measured as 0.75 of the table's transition.
HDLL_TH = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 0.75)
#: A gate's edge, not a ramp: quick off the rail it leaves, a long creep into the other;
#: its 20-80 % span is one slew.
GATE = Shape((0.0, 0.1, 0.2, 0.5, 0.8, 0.9, 1.0), (0.0, 0.3, 0.45, 0.8, 1.45, 1.9, 3.2))
SHAPES = {"rise": GATE, "fall": Shape(GATE.levels, (0.0, 0.2, 0.4, 0.9, 1.4, 1.7, 2.6))}


# ------------------------------------------------------------ the normalised edge


@pytest.mark.parametrize("levels,times,words", [
    ((0.0, 1.0), (0.1, 1.0), "do not start at 0"),
    ((0.0, 0.5, 1.0), (0.0, 2.0, 1.0), "do not start at 0 and rise"),
    ((0.0, 0.5, 1.0), (0.0, 1.0, 1.0), "do not start at 0 and rise"),
    ((0.0, 0.5, 1.0), (0.0, float("nan"), 1.0), "do not start at 0 and rise"),
    ((0.0, 1.0), (0.0, 1.0, 2.0), "2 levels and 3 times"),
    ((0.0,), (0.0,), "1 levels and 1 times")])
def test_shape_refuses_times_that_do_not_start_at_0_and_rise(levels, times, words):
    with pytest.raises(StimulusError, match=words):
        Shape(levels, times)


def test_shape_crossings_and_corners():
    assert GATE.at(0.2) == pytest.approx(0.45)
    assert GATE.at(0.65) == pytest.approx(1.125)  # halfway from the 0.5 to the 0.8 corner
    assert GATE.duration(2e-11) == pytest.approx(6.4e-11)
    # a falling edge from 1.8 V, starting at 1 ns, of thresholded slew 20 ps
    np.testing.assert_allclose(GATE.points(1e-9, 2e-11, 1.8, 0.0), [
        (1.0e-9, 1.8), (1.006e-9, 1.62), (1.009e-9, 1.44), (1.016e-9, 0.9),
        (1.029e-9, 0.36), (1.038e-9, 0.18), (1.064e-9, 0.0)], rtol=1e-12, atol=1e-15)


def test_an_edges_fractions_are_counted_from_the_rail_it_leaves():
    th = Thresholds(0.5, 0.4, 0.5, 0.5, 0.2, 0.8, 0.1, 0.7, 1.0)
    assert window_fractions(th, "rise") == pytest.approx((0.2, 0.8))
    assert window_fractions(th, "fall") == pytest.approx((0.3, 0.9))
    assert (input_fraction(th, "rise"), input_fraction(th, "fall")) == pytest.approx((0.5, 0.6))


@pytest.mark.parametrize("th", [TH20, TH10, Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.1, 0.7, 1.0)],
                         ids=["20-80", "10-90", "fall 10-70"])
@pytest.mark.parametrize("edge", EDGES)
def test_linear_shape_has_a_thresholded_slew_of_exactly_one(th, edge):
    shape = linear_shape(th, edge)
    lo, hi = window_fractions(th, edge)  # swing fractions from the rail the edge leaves
    assert shape.levels == (0.0, 1.0)
    assert shape.at(hi) - shape.at(lo) == pytest.approx(1.0, abs=1e-12)


# ------------------------------------------------------------ the driver over (V, T)


SUPPLIES, TEMPERATURES = (1.2, 1.5, 1.9), (-40.0, 25.0, 125.0)
#: The chain's rise slews (ps) per (supply, temperature) node, every one different, so a
#: swapped axis or a wrong corner shows; its falls are 10 ps slower.
RISE_PS = ((30.0, 35.0, 44.0), (50.0, 57.0, 69.0), (80.0, 92.0, 111.0))
#: The gate's edge at the recorded levels.  A node's edge is it with its creep past 80 %
#: of the swing k = slew / 50 ps times as long: every node's edge a different one, each
#: one slew from 20 to 80 %, and the edge affine in k (so its interpolation is too).
BASE = np.interp(LEVELS, GATE.levels, GATE.times)


def _edge(k: float) -> np.ndarray:
    at = LEVELS.index(0.8)
    return np.where(np.asarray(LEVELS) > 0.8, BASE[at] + k * (BASE - BASE[at]), BASE)


def _model(supplies=SUPPLIES, temperatures=TEMPERATURES, rise_ps=RISE_PS, fall_ps=None) -> DriverModel:
    rise = np.asarray(rise_ps, float)
    fall = rise + 10.0 if fall_ps is None else np.asarray(fall_ps, float)
    slews = {"rise": rise * 1e-12, "fall": fall * 1e-12}
    times = {e: np.array([[_edge(s / 50e-12) for s in row] for row in slews[e]]) for e in EDGES}
    return DriverModel("sky130_fd_sc_hd", "inv_1", 4, supplies, temperatures, LEVELS, times, slews,
                       {e: window_fractions(TH20, e) for e in EDGES}, {"deck": "made-up"})


@pytest.mark.parametrize("vdd,temp,rise_ps", [
    # u = 0.75 along the supply, w = 0.8 along the temperature: the last interval of both
    (1.8, 105.0, 0.25 * 0.2 * 57 + 0.75 * 0.2 * 92 + 0.25 * 0.8 * 69 + 0.75 * 0.8 * 111),
    # u = 1/3, w = 8/13: the first interval of both
    (1.3, 0.0, (2 / 3 * 5 / 13 * 30 + 1 / 3 * 5 / 13 * 50 + 2 / 3 * 8 / 13 * 35 + 1 / 3 * 8 / 13 * 57)),
    # u = 0.75, w = 8/13: the last supply interval, the first temperature interval
    (1.8, 0.0, 0.25 * 5 / 13 * 50 + 0.75 * 5 / 13 * 80 + 0.25 * 8 / 13 * 57 + 0.75 * 8 / 13 * 92),
    (1.5, 25.0, 57.0), (1.9, 125.0, 111.0), (1.2, 125.0, 44.0)],  # nodes
    ids=["last-last", "first-first", "last-first", "inner node", "last node", "corner node"])
def test_driver_is_bilinear_between_its_nodes(vdd, temp, rise_ps):
    model = _model()
    assert model.slew(vdd, temp, "rise") == pytest.approx(rise_ps * 1e-12, rel=1e-12)
    assert model.slew(vdd, temp, "fall") == pytest.approx((rise_ps + 10.0) * 1e-12, rel=1e-12)
    shapes = model.shapes(vdd, temp)
    for e, ps in (("rise", rise_ps), ("fall", rise_ps + 10.0)):
        np.testing.assert_allclose(shapes[e].times, _edge(ps / 50.0), rtol=1e-12)
        assert shapes[e].levels == LEVELS


@pytest.mark.parametrize("vdd,temp,words", [
    (1.19, 25.0, "supply 1.19 outside the driver's nodes 1.2..1.9"), (1.91, 25.0, "supply 1.91"),
    (1.5, -41.0, "temperature -41 outside the driver's nodes -40..125"), (1.5, 126.0, "temperature 126")])
def test_driver_refuses_a_point_outside_its_nodes(vdd, temp, words):
    model = _model()
    with pytest.raises(StimulusError, match=words):
        model.shapes(vdd, temp)
    with pytest.raises(StimulusError, match=words):
        model.slew(vdd, temp, "rise")


def test_one_node_driver_is_that_node_and_nothing_else():
    """`verify` calibrates the chain at the file's own (V, T) only."""
    model = _model((1.56,), (50.0,), [[40.0]], [[70.0]])
    np.testing.assert_allclose(model.shapes(1.56, 50.0)["rise"].times, _edge(0.8), rtol=1e-12)
    assert model.slew(1.56, 50.0, "fall") == pytest.approx(70e-12)
    for vdd, temp in ((1.57, 50.0), (1.56, 51.0)):
        with pytest.raises(StimulusError, match="outside the driver's nodes"):
            model.shapes(vdd, temp)


@pytest.mark.parametrize("rise_ps,fall_ps", [(40.0, 100.0), (100.0, 40.0)])
def test_own_transition_is_the_mean_of_both_slews_over_the_derate(rise_ps, fall_ps):
    """40 and 100 ps at a derate of 0.5: 140 ps (the smaller would give 80, the larger 200)."""
    th = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 0.5)
    model = _model((1.56,), (50.0,), [[rise_ps]], [[fall_ps]])
    assert model.own_transition(th, 1.56, 50.0) == pytest.approx(140e-12, rel=1e-12)


def test_saved_driver_reads_back_equal(tmp_path):
    model = _model()
    path = model.save(tmp_path / "hd" / "tt" / "extracted" / "driver_waveform.json")
    assert [p.name for p in path.parent.iterdir()] == [path.name]  # no temporary left
    back = DriverModel.load(path)
    assert (back.name, back.supplies, back.temperatures, back.levels, back.window, back.provenance) == \
        (model.name, model.supplies, model.temperatures, model.levels, model.window, model.provenance)
    for e in EDGES:
        np.testing.assert_allclose(back.times[e], model.times[e], rtol=0, atol=1e-7)
        np.testing.assert_allclose(back.slews[e], model.slews[e], rtol=1e-6)
        np.testing.assert_allclose(back.shapes(1.8, 105.0)[e].times, model.shapes(1.8, 105.0)[e].times,
                                   rtol=0, atol=1e-6)


def _edited(edit):
    def text(d):
        edit(d)
        return json.dumps(d)
    return text


def _flat_times(d):
    d["times"]["fall"][2][1][5] = d["times"]["fall"][2][1][4]


@pytest.mark.parametrize("garble,words", [
    (lambda d: "{ a driver, not JSON", "Expecting"),
    (_edited(lambda d: d.update(format="portcorner-driver-waveform/0")),
     "not a portcorner-driver-waveform/1 file"),
    (_edited(lambda d: d["times"]["rise"].pop()), rf"rise tables of shape \(2, 3, {len(LEVELS)}\)"),
    (_edited(lambda d: d["slews_s"]["fall"][1].__setitem__(2, float("nan"))), "fall slews not all positive"),
    (_edited(lambda d: d["slews_s"]["rise"][0].__setitem__(0, -3e-11)), "rise slews not all positive"),
    (_edited(_flat_times), r"fall node \(2, 1\): .*do not start at 0 and rise"),
    (_edited(lambda d: d.pop("levels")), "KeyError")],
    ids=["not json", "format", "shape", "nan slew", "negative slew", "flat times", "no levels"])
def test_garbled_driver_file_is_refused_naming_the_file(garble, words, tmp_path):
    path = _model().save(tmp_path / "driver_waveform.json")
    path.write_text(garble(json.loads(path.read_text())))
    with pytest.raises(StimulusError, match=re.escape(str(path)) + ".*" + words):
        DriverModel.load(path)


# ------------------------------------------------------------ calibration (no run)


def test_recorded_edge_is_normalised_to_its_own_slew():
    """20/80: the 0.2 and 0.8 crossings one unit apart; the slew itself in seconds."""
    levels = (0.0, 0.2, 0.5, 0.8, 1.0)
    times, slew = driver.normalise(levels, (1.00e-9, 1.03e-9, 1.06e-9, 1.11e-9, 1.20e-9), TH20, "rise")
    assert slew == pytest.approx(0.08e-9, rel=1e-9)
    assert times == pytest.approx((0.0, 0.375, 0.75, 1.375, 2.5), rel=1e-9)
    shape = Shape(levels, times)
    assert shape.at(0.8) - shape.at(0.2) == pytest.approx(1.0, rel=1e-12)
    # 10/90 over the recorded levels: a fall whose f of the swing is done at 1 ns + (f + f^3) 100 ps
    f = np.asarray(LEVELS)
    times, slew = driver.normalise(LEVELS, 1e-9 + 1e-10 * (f + f ** 3), TH10, "fall")
    assert slew == pytest.approx(1e-10 * (0.9 + 0.729 - 0.1 - 0.001), rel=1e-9)
    assert Shape(LEVELS, times).at(0.9) - Shape(LEVELS, times).at(0.1) == pytest.approx(1.0, rel=1e-12)


@pytest.mark.parametrize("times", [(1.0e-9, 1.03e-9, 1.03e-9, 1.11e-9, 1.2e-9),
                                   (1.0e-9, 1.06e-9, 1.03e-9, 1.11e-9, 1.2e-9)])
def test_recorded_edge_whose_crossings_do_not_rise_is_refused(times):
    with pytest.raises(StimulusError, match="fall edge whose level crossings do not rise"):
        driver.normalise((0.0, 0.2, 0.5, 0.8, 1.0), times, TH20, "fall")


def test_calibration_deck_measures_every_level_of_both_edges_at_every_node():
    nodes = [(1.8, 25.0), (1.32, -45.0), (1.98, 130.0)]
    text = driver.body(nodes)
    lines = text.splitlines()
    for edge in EDGES:
        meas = [x for x in lines if x.startswith(f"meas tran w_{edge}_")]
        assert len(meas) == len(LEVELS) * len(nodes) and all(x.endswith(f"{edge}=1") for x in meas)
    for k in range(len(nodes)):
        for tag in ("r", "f"):
            (echo,) = [x for x in lines if x.startswith(f"echo PCRES {tag}{k} ")]
            assert len(echo.split()) == 3 + len(LEVELS)
        assert f"echo PCRES s{k} $&v_mid $&v_end" in lines
    assert sum(x.startswith("meas tran v_mid find") for x in lines) == len(nodes)
    assert sum(x.startswith("meas tran v_end find") for x in lines) == len(nodes)
    assert "option temp = -45" in lines and "alter vpwr dc = 1.32" in lines
    # the ends of the swing are taken at 0.5 % and 99.5 % of it
    assert f"meas tran w_rise_0 when v(n{DRIVER_OBSERVED})=0.0066 " in text
    assert f"meas tran w_fall_0 when v(n{DRIVER_OBSERVED})=1.3134 " in text


def test_calibration_deck_is_a_uniform_fanout_4_chain(tmp_path):
    text = driver.deck_text("sky130_fd_sc_hd", tmp_path / "inv_1.spice",
                            Process(tmp_path / "models.lib", "tt"), [(1.8, 25.0), (1.32, -45.0)])
    assert "$" not in text.replace("$&", "")  # every template field filled
    cells = [x.split() for x in text.splitlines() if x.startswith("X")]
    assert len(cells) == DRIVER_STAGES * DRIVER_FANOUT
    assert all(c[-1] == "sky130_fd_sc_hd__inv_1" for c in cells)
    for n in range(2, DRIVER_STAGES + 1):  # every stage's output drives four inputs
        assert sum(c[1] == f"n{n}" for c in cells) == DRIVER_FANOUT, n


# ------------------------------------------------------------ the edge each deck plays


def _pwl(text: str, source: str) -> tuple[np.ndarray, np.ndarray]:
    (line,) = [x for x in text.splitlines() if x.startswith(f"alter @{source}[pwl]")]
    pairs = np.asarray(line.split("[", 2)[2].strip(" ]").split(), float).reshape(-1, 2)
    return pairs[:, 0], pairs[:, 1]


def _windows(text: str) -> dict[str, tuple[float, float]]:
    out = {}
    for e in EDGES:
        (line,) = [x for x in text.splitlines() if x.startswith(f"meas tran q_{e} integ")]
        out[e] = tuple(float(re.search(f"{k}=(\\S+)", line).group(1)) for k in ("from", "to"))
    return out


@pytest.mark.parametrize("stimulus", [LinearRamp(HDLL_TH), _model()], ids=["ramp", "driver"])
def test_delay_deck_plays_the_stimulus_at_the_points_transition(stimulus):
    """The pin's source is the stimulus's edge at the point's (V, T), its thresholded slew
    the transition times the derate; the charge is taken between its slew thresholds."""
    p = Point(1.8, 0, 0, 0.3e-9, 5e-15, 105.0)
    text = delay.body(Arc("sky130_fd_sc_hd__inv_1", "Y", "A", "negative_unate"), [p], HDLL_TH,
                      delay.Window(1.5e-9, 0.2e-12, 1.8), stimulus)
    t, v = _pwl(text, "vin")
    slew = 0.3e-9 * 0.75
    shapes = stimulus.shapes(1.8, 105.0)
    n = len(shapes["rise"].levels)
    np.testing.assert_allclose((t[1:1 + n] - t[1]) / slew, shapes["rise"].times, rtol=1e-6, atol=1e-6)
    np.testing.assert_allclose((t[1 + n:] - t[1 + n]) / slew, shapes["fall"].times, rtol=1e-6, atol=1e-6)
    for e, (a, b) in _windows(text).items():
        assert b - a == pytest.approx(slew, rel=1e-6)
        lo, hi = (0.2, 0.8) if e == "rise" else (0.8, 0.2)
        assert np.interp([a, b], t, v) == pytest.approx([lo * 1.8, hi * 1.8], rel=1e-5)


@pytest.mark.parametrize("pin", ["D", "RESET_B"])
def test_flop_pin_charge_is_taken_between_the_slew_thresholds_of_its_ramp(pin):
    """The flop's decks keep the linear ramp: its pin's charge window is one thresholded
    slew (transition times hdll's 0.75) long, at the ramp's 20 and 80 % crossings (the
    deck states its corners to 6 digits: 0.1 mV at this slope)."""
    name = "sky130_fd_sc_hdll__sdfrtp_1"
    header = read_header(find_kit("sky130_fd_sc_hdll").liberty("tt_025C_1v80"), (name,))
    p = Point(1.56, 0, 0, 0.3e-9, 0.0, 50.0)
    text = flop_capacitance.body(Flop.from_cell(header.cell(name)), pin, [p], header.thresholds, 1.8)
    t, v = _pwl(text, f"vp_{pin.lower()}")
    for e, (a, b) in _windows(text).items():
        assert b - a == pytest.approx(0.3e-9 * 0.75, rel=1e-6)
        lo, hi = (0.2, 0.8) if e == "rise" else (0.8, 0.2)
        assert np.interp([a, b], t, v) == pytest.approx([lo * 1.56, hi * 1.56], abs=1e-4)


# ------------------------------------------------------------ what a written file states


TINY = """library (tiny) {
  time_unit : "1ns" ;
  lu_table_template (del_1) { variable_1 : input_net_transition ; index_1 ("1, 2") ; }
  cell (buf) {
    pin (A) { direction : input ; driver_waveform_rise : "drv_rise" ; driver_waveform_fall : "drv_fall" ; }
    pin (X) { direction : output ; function : "A" ; }
  }
}
"""
MAX_TRANSITION = 1.5  # ns


def _tiny(tmp_path, th, edit=None):
    """The tiny library with the driver's two waveforms, as written and read back."""
    lib = parse_text(TINY)
    lib.children[2:2] = [SimpleAttribute("driver_model", Quoted("drv")), driver_waveform.template_group()] + \
        [waveform_group(f"drv_{e}", SHAPES[e], th, MAX_TRANSITION) for e in EDGES]
    if edit:
        edit(lib)
    return parse_file(write_file(lib, tmp_path / "tiny.lib"))


def _same(got: dict, want: dict):
    for e in EDGES:
        np.testing.assert_allclose(got[e].levels, want[e].levels, rtol=0, atol=1e-5)
        np.testing.assert_allclose(got[e].times, want[e].times, rtol=0, atol=1e-5)


@pytest.mark.parametrize("th", [TH20, HDLL_TH], ids=["derate 1", "derate 0.75"])
def test_written_waveform_reads_back_as_the_same_edge(th, tmp_path):
    lib = _tiny(tmp_path, th)
    shapes, name = read_shapes(lib, lib.cell("buf").pin("A"), th, 1e-9)
    assert name == "drv_rise/drv_fall"
    _same(shapes, SHAPES)
    shapes, name = library_shapes(lib, th, 1e-9)
    assert name == "drv_rise/drv_fall"
    _same(shapes, SHAPES)


def _pin_a(lib):
    return lib.cell("buf").pin("A")


def _short_row(lib):
    group = next(g for g in lib.subgroups("normalized_driver_waveform")
                 if g.get("driver_waveform_name") == "drv_rise")
    rows = [str(r) for r in group.complex_attribute("values").value_list()]
    group.set_complex_attribute("values", [Quoted(r) for r in rows[:-1]] +
                                [Quoted(rows[-1].rsplit(",", 1)[0])])


@pytest.mark.parametrize("edit,words", [
    (lambda lib: _pin_a(lib).remove_attribute("driver_waveform_rise"), "pin A states no driver_waveform_rise"),
    (lambda lib: _pin_a(lib).set_attribute("driver_waveform_fall", Quoted("nodriver_fall")),
     "no normalized_driver_waveform named 'nodriver_fall'"),
    (_short_row, "normalized_driver_waveform 'drv_rise'")],
    ids=["no driver_waveform_rise", "unknown name", "short row"])
def test_pin_waveform_that_cannot_be_read_is_refused_naming_the_file(edit, words, tmp_path):
    lib = _tiny(tmp_path, TH20, edit)
    with pytest.raises(StimulusError, match=re.escape(str(tmp_path / "tiny.lib")) + ".*" + words):
        read_shapes(lib, _pin_a(lib), TH20, 1e-9)


def test_file_without_driver_model_is_refused_naming_the_file(tmp_path):
    lib = _tiny(tmp_path, TH20, lambda lib: lib.remove_attribute("driver_model"))
    with pytest.raises(StimulusError, match=re.escape(str(tmp_path / "tiny.lib")) + ": no driver_model"):
        library_shapes(lib, TH20, 1e-9)


def _floats(attr) -> list[list[float]]:
    return [[float(x) for x in str(row).split(",")] for row in attr.value_list()]


def test_hdll_header_states_our_driver_in_place_of_the_kits(tmp_path):
    """hdll's header names `snps_predriver` and has no waveform template; ours names the
    driver, states its two edges and the flop's ramp, and each written time is the edge's
    normalised time x the row's transition x hdll's derate 0.75."""
    name = "sky130_fd_sc_hdll__inv_1"
    header = read_header(find_kit("sky130_fd_sc_hdll").liberty("tt_025C_1v80"), (name,))
    assert header.thresholds.slew_derate == 0.75
    drv = WrittenDriver("sky130_fd_sc_hdll__inv_1_fo4", SHAPES)
    lib = corner_header(header, Corner.parse("tt_050C_1v56"), "made-up", drv)
    lib.children.append(cell_group(header, name, 1.0, {}, [], [], [], "del_1", 1.5,
                                   {e: drv.waveform_name(e) for e in EDGES}))
    lib = parse_file(write_file(lib, tmp_path / "hdll.lib"))
    assert [str(a.value) for a in lib.attributes if a.name == "driver_model"] == [drv.name]
    assert lib.get("snps_predriver_ratio") is None
    assert [g.name for g in lib.subgroups("lu_table_template")].count(driver_waveform.TEMPLATE) == 1
    groups = {str(g.get("driver_waveform_name")): g for g in lib.subgroups("normalized_driver_waveform")}
    assert set(groups) == {f"{drv.name}_rise", f"{drv.name}_fall", driver_waveform.RAMP}
    for e in EDGES:
        g = groups[drv.waveform_name(e)]
        (rows,) = _floats(g.complex_attribute("index_1"))
        assert rows == pytest.approx([0.01 * 1.5, 1.5])
        for row, values in zip(rows, _floats(g.complex_attribute("values"))):
            np.testing.assert_allclose(values, np.asarray(SHAPES[e].times) * row * 0.75, rtol=1e-5)
    shapes, _ = read_shapes(lib, lib.cell(name).pin("A"), header.thresholds, 1e-9)
    _same(shapes, SHAPES)

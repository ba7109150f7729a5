"""Sign-off stages: OpenSTA reads the Liberty, Yosys maps our design, OpenSTA times it,
and ngspice runs the same path at transistor level.

The stand-in library is the shipped tt 1.80 V file cut to the three spine cells, written
to a temp folder (never into the repo).  `check_whole_path` takes the library, the cell
netlist and the corner as parameters so the same check runs on our written Liberty.
"""

import os
from pathlib import Path

import pytest

from portcorner.liberty import parse_file, write_file
from portcorner.signoff import sta
from portcorner.signoff.verilog import NetlistError, read_netlist
from portcorner.char.ngspice import SimulationError
from portcorner.signoff.whole_path import SDC, PathError, whole_path
from portcorner.signoff.yosys_map import YosysError, map_design

CASES = Path(__file__).parent / "cases"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
HD_REF = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd"
TT_LIB = HD_REF / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
PLAIN_NETLIST = HD_REF / "spice/sky130_fd_sc_hd.spice"
MODEL_LIB = PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"
SPINE_CELLS = ["sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__buf_1"]
DESIGN, TOP = CASES / "spine_chain.v", "spine_chain"
#: Inside every spine table's index_1 (0.01..1.5 ns) and index_2 (0.0005..0.13 pF).
INPUT_TRANSITION_NS = SDC.input_transition_ns
LOAD_PF = SDC.load_pf
#: STA against transistor level, relative, on each start edge.
WHOLE_PATH_TOLERANCE = 0.10


@pytest.fixture(scope="session")
def standin_lib(tmp_path_factory):
    """Shipped tt 1.80 V tables for the spine cells only; a reference, never committed."""
    path = tmp_path_factory.mktemp("standin") / "spine_tt_025C_1v80.lib"
    write_file(parse_file(TT_LIB).subset(SPINE_CELLS), path)
    return path


@pytest.fixture(scope="session")
def mapped(standin_lib, tmp_path_factory):
    return map_design(DESIGN, TOP, standin_lib, tmp_path_factory.mktemp("map") / "spine.v")


def check_whole_path(lib, netlist, vdd, temp, section, work=None):
    """Map spine_chain onto `lib`, time its worst path with OpenSTA and run it in ngspice
    on the subckts of `netlist` at (vdd, temp, section).

    Returns (sta_ns, spice_ns), each {start edge: delay in ns}.
    """
    import tempfile

    with tempfile.TemporaryDirectory(prefix="pc_whole_path_", dir=work) as run:
        run = Path(run)
        netlist_v = map_design(DESIGN, TOP, lib, run / f"{TOP}.v")
        result = whole_path(lib, netlist_v, TOP, netlist, MODEL_LIB, section, temp, vdd,
                            INPUT_TRANSITION_NS, LOAD_PF, run / "ngspice")
    return result.sta_ns, result.spice_ns


# ------------------------------------------------------------ OpenSTA reads the Liberty


def test_read_check_standin_is_clean(standin_lib):
    assert sta.read_check(standin_lib) == []


def test_read_check_returns_warnings():
    problems = sta.read_check(CASES / "sta_warn.lib")
    assert problems and all(p.startswith("Warning") for p in problems)
    assert any("port C not found" in p for p in problems)


def test_read_check_raises_naming_file():
    path = CASES / "liberty_bad.lib"
    with pytest.raises(sta.StaError, match=str(path)):
        sta.read_check(path)


# ------------------------------------------------------------ Yosys maps the design


def test_yosys_maps_onto_the_three_spine_cells(mapped):
    module = read_netlist(mapped, TOP)
    assert {i.cell for i in module.instances} == set(SPINE_CELLS)
    assert 6 <= len(module.instances) <= 10
    assert module.inputs == ["a", "b"] and module.outputs == ["y"]


def test_yosys_warning_fails(standin_lib, tmp_path):
    out = tmp_path / "warn.v"
    with pytest.raises(YosysError, match=r"spine_warn\.v:3: Warning: Identifier"):
        map_design(CASES / "spine_warn.v", "spine_warn", standin_lib, out)
    assert not out.exists() and not list(tmp_path.iterdir())


def test_yosys_unmappable_flop_fails(standin_lib, tmp_path):
    with pytest.raises(YosysError, match="spine_flop.v"):
        map_design(CASES / "spine_flop.v", "spine_flop", standin_lib, tmp_path / "f.v")


def test_netlist_reader_names_file_and_line():
    path = CASES / "netlist_bad.v"
    with pytest.raises(NetlistError, match=rf"{path}:4: "):
        read_netlist(path)


# ------------------------------------------------------------ OpenSTA times it


def test_sta_times_worst_path_without_warning(standin_lib, mapped):
    delay_ns, pins, edges = sta.worst_path(standin_lib, mapped, TOP, INPUT_TRANSITION_NS,
                                           LOAD_PF)
    assert pins[0] == "a" and pins[-1] == "y"
    cells_on_path = {p.split("/")[0] for p in pins if "/" in p}
    assert len(cells_on_path) == 7
    assert len(edges) == len(pins) and set(edges) <= {"rise", "fall"}
    assert 0.1 < delay_ns < 2.0


def test_sta_edge_paths_bound_the_worst(standin_lib, mapped):
    worst = sta.worst_path(standin_lib, mapped, TOP, INPUT_TRANSITION_NS, LOAD_PF)
    by_edge = [sta.time_path(standin_lib, mapped, TOP, INPUT_TRANSITION_NS, LOAD_PF,
                             "a", e, worst.pins[1:-1]).arrival_ns for e in ("rise", "fall")]
    assert max(by_edge) == pytest.approx(worst.arrival_ns, abs=1e-6)


# ------------------------------------------------------------ whole path vs ngspice


def test_whole_path_failed_measure_names_deck(standin_lib, mapped, tmp_path):
    with pytest.raises(SimulationError, match=r"deck .*whole_path_spine_chain\.sp: measure d_rise"):
        whole_path(standin_lib, mapped, TOP, CASES / "spine_dead_cells.spice", MODEL_LIB, "tt",
                   25.0, 1.80, INPUT_TRANSITION_NS, LOAD_PF, tmp_path)


def test_whole_path_missing_subckt_names_netlist(standin_lib, mapped, tmp_path):
    netlist = CASES / "netlist_bad.v"  # holds no .subckt at all
    with pytest.raises(PathError, match=rf"{netlist}: no \.subckt for sky130_fd_sc_hd__buf_1"):
        whole_path(standin_lib, mapped, TOP, netlist, MODEL_LIB, "tt", 25.0, 1.80,
                   INPUT_TRANSITION_NS, LOAD_PF, tmp_path)

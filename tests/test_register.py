"""A register design on a scan flop: the mapping view and its ties, Yosys' mapping, and
OpenSTA's setup and hold checks read from the right tables.

The Liberty is built at test time from the shipped tt 1.80 V file of the kit, cut to
sdfrtp_1, inv_8, nand2_1 and buf_1 (abc's &nf cannot run on a library without a buffer);
it stands in for a written one and is never copied into the repo.
"""
from pathlib import Path

import numpy as np
import pytest

from portcorner.kit import find_kit
from portcorner.liberty import Group, SimpleAttribute, parse_file, write_file
from portcorner.signoff.register import (SCAN_OFF, ViewError, derive_ties, map_register,
                                         register_checks, scan_off_view)
from portcorner.signoff.sta import StaError
from portcorner.signoff.verilog import read_netlist
from portcorner.signoff.yosys_map import YosysError

CASES = Path(__file__).parent / "cases"
DESIGN, TOP = CASES / "register_reset.v", "register_reset"
FLOP = "sky130_fd_sc_hd__sdfrtp_1"
COMBINATIONAL = ["sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__buf_1"]
PERIOD_NS = 5.0
INPUT_TRANSITION_NS = 0.1  # also the ideal clock's slew
LOAD_PF = 0.01
#: The check time against our own lookup: OpenSTA prints 6 digits.
LOOKUP_NS = 1e-4


@pytest.fixture(scope="module")
def standin_lib(tmp_path_factory):
    """Shipped tt 1.80 V tables for the flop and the gates only; a reference, never committed."""
    kit = find_kit("sky130_fd_sc_hd")
    path = tmp_path_factory.mktemp("register") / "register_tt_025C_1v80.lib"
    write_file(parse_file(kit.liberty("tt_025C_1v80")).subset([FLOP] + COMBINATIONAL), path)
    return path


@pytest.fixture(scope="module")
def mapped(standin_lib, tmp_path_factory):
    return map_register(DESIGN, TOP, standin_lib, tmp_path_factory.mktemp("map") / "register.v")


def _edited(standin_lib, tmp_path, edit):
    lib = parse_file(standin_lib)
    edit(lib.cell(FLOP))
    path = tmp_path / "edited.lib"
    write_file(lib, path)
    return path, parse_file(path).cell(FLOP).line


# ------------------------------------------------------------ the mapping view


def test_view_has_the_test_cell_ff_and_no_scan_pins(standin_lib, tmp_path):
    view_path, ties_path = scan_off_view(standin_lib, tmp_path)
    view = parse_file(view_path)
    assert view.cell_names() == [FLOP + SCAN_OFF]  # flops only, under the new name
    cell = view.cell(FLOP + SCAN_OFF)
    ff = cell.ff()
    assert ((str(ff["next_state"]), str(ff["clear"]), str(ff["clocked_on"]))
            == ("D", "!RESET_B", "CLK"))
    assert sorted(p.name for p in cell.pins()) == ["CLK", "D", "Q", "RESET_B"]
    assert cell.subgroup("test_cell") is None
    assert cell.area == parse_file(standin_lib).cell(FLOP).area
    text = ties_path.read_text()
    assert f"module {FLOP + SCAN_OFF} (CLK, D, Q, RESET_B);" in text
    assert f"{FLOP} _TECHMAP_REPLACE_ (" in text
    assert ".SCD(1'b0)" in text and ".SCE(1'b0)" in text


def _ff(next_state):
    return Group("ff", ["IQ", "IQ_N"], [SimpleAttribute("clear", "!RESET_B"),
                                         SimpleAttribute("clocked_on", "CLK"),
                                         SimpleAttribute("next_state", next_state)])


def test_ties_are_derived_from_the_functions():
    assert (derive_ties(_ff("(D&!SCE) | (SCD&SCE)"), _ff("D"), ["SCD", "SCE"], "x")
            == {"SCD": 0, "SCE": 0})
    # A scan enable active low: the tie follows the function, not the pin's name.
    assert (derive_ties(_ff("(D&SCE_B) | (SCD&!SCE_B)"), _ff("D"), ["SCD", "SCE_B"], "x")
            == {"SCD": 0, "SCE_B": 1})


def test_flop_without_test_cell_names_file_and_cell(standin_lib, tmp_path):
    def drop(cell):
        cell.children = [c for c in cell.children
                         if not (isinstance(c, Group) and c.kind == "test_cell")]

    path, line = _edited(standin_lib, tmp_path, drop)
    with pytest.raises(ViewError) as err:
        scan_off_view(path, tmp_path / "view")
    message = str(err.value)
    assert "\n" not in message and f"{path}:{line}: cell {FLOP}" in message
    assert "no test_cell" in message
    with pytest.raises(YosysError, match=f"{path}:{line}: cell {FLOP}: .*no test_cell"):
        map_register(DESIGN, TOP, path, tmp_path / "never.v")
    assert not (tmp_path / "never.v").exists()


def test_underivable_ties_name_file_and_cell(standin_lib, tmp_path):
    path, line = _edited(standin_lib, tmp_path,
                         lambda cell: cell.subgroup("test_cell").subgroup("ff")
                         .set_attribute("next_state", "!D"))
    with pytest.raises(ViewError) as err:
        scan_off_view(path, tmp_path / "view")
    message = str(err.value)
    assert "\n" not in message and f"{path}:{line}: cell {FLOP}: no levels of SCD, SCE" in message


# ------------------------------------------------------------ Yosys


def test_register_maps_onto_the_flop_with_scan_tied(mapped):
    module = read_netlist(mapped, TOP)
    cells = [inst.cell for inst in module.instances]
    assert cells.count(FLOP) == 4
    assert set(cells) <= {FLOP, *COMBINATIONAL[:2]}
    for inst in module.instances:
        if inst.cell == FLOP:
            assert inst.pins["SCD"] in ("1'h0", "1'b0") and inst.pins["SCE"] in ("1'h0", "1'b0")
            assert inst.pins["CLK"] == "clk" and inst.pins["RESET_B"] == "rst_n"


def test_library_without_buffer_names_file(standin_lib, tmp_path):
    path = tmp_path / "no_buffer.lib"
    write_file(parse_file(standin_lib).subset([FLOP] + COMBINATIONAL[:2]), path)
    with pytest.raises(YosysError, match=f"^{path}: no buffer cell"):
        map_register(DESIGN, TOP, path, tmp_path / "never.v")


# ------------------------------------------------------------ OpenSTA


def _interpolate(x1, x2, table):
    """Bilinear in (index_1, index_2), extrapolating linearly off the edges, as OpenSTA."""
    i1, i2, values = table.index_1, table.index_2, table.values

    def bracket(index, x):
        k = int(np.clip(np.searchsorted(index, x) - 1, 0, len(index) - 2))
        return k, (x - index[k]) / (index[k + 1] - index[k])

    (a, t), (b, u) = bracket(i1, x1), bracket(i2, x2)
    return ((1 - t) * (1 - u) * values[a, b] + t * (1 - u) * values[a + 1, b]
            + (1 - t) * u * values[a, b + 1] + t * u * values[a + 1, b + 1])


def _lookup(lib, check, timing_type, edge, swap_axes=False):
    pin = lib.cell(check.cell).pin(check.endpoint.rsplit("/", 1)[1])
    table = pin.timing(related_pin="CLK", timing_type=timing_type).table(f"{edge}_constraint")
    template = lib.subgroup("lu_table_template", table.template)
    variables = [str(template["variable_1"]), str(template["variable_2"])]
    slews = {"related_pin_transition": check.clock_slew_ns,
             "constrained_pin_transition": check.data_slew_ns}
    x1, x2 = (slews[v] for v in variables)
    return _interpolate(x2, x1, table) if swap_axes else _interpolate(x1, x2, table)


@pytest.fixture(scope="module")
def checks(standin_lib, mapped):
    return register_checks(standin_lib, mapped, TOP, "clk", PERIOD_NS, INPUT_TRANSITION_NS,
                           LOAD_PF)


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_check_reads_the_right_table(standin_lib, checks, kind):
    check = checks[kind]
    assert check.endpoint.endswith("/D") and check.cell == FLOP
    assert check.clock_slew_ns == pytest.approx(INPUT_TRANSITION_NS)
    assert check.data_slew_ns != pytest.approx(check.clock_slew_ns, abs=1e-3)  # axes tell
    lib = parse_file(standin_lib)
    other_kind = {"setup": "hold", "hold": "setup"}[kind]
    other_edge = {"rise": "fall", "fall": "rise"}[check.edge]
    expected = _lookup(lib, check, f"{kind}_rising", check.edge)
    assert check.library_ns == pytest.approx(expected, abs=LOOKUP_NS)
    for wrong in (_lookup(lib, check, f"{other_kind}_rising", check.edge),
                  _lookup(lib, check, f"{kind}_rising", other_edge),
                  _lookup(lib, check, f"{kind}_rising", check.edge, swap_axes=True)):
        assert abs(wrong - expected) > 10 * LOOKUP_NS


def test_setup_and_hold_slack_add_up(checks):
    """The same report's numbers: setup slack leaves the period minus the setup time to the
    data path, and hold slack is a positive-time path against the hold time."""
    assert 0 < checks["setup"].slack_ns < PERIOD_NS - checks["setup"].library_ns
    assert checks["hold"].slack_ns > -checks["hold"].library_ns


def test_unknown_clock_port_fails_naming_netlist(standin_lib, mapped):
    with pytest.raises(StaError, match=f"^OpenSTA warned checking netlist {mapped}.*"
                                       "port 'nope' not found") as err:
        register_checks(standin_lib, mapped, TOP, "nope", PERIOD_NS, INPUT_TRANSITION_NS, LOAD_PF)
    assert "\n" not in str(err.value)

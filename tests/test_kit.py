"""Kit reading: everything from the shipped header, nothing typed in."""
from __future__ import annotations

import pytest

from portcorner.kit import Corner, CornerError, KitError, find_kit, read_header
from portcorner.kit.lef import cell_area


@pytest.fixture(scope="module")
def header():
    return read_header(find_kit("sky130_fd_sc_hd").liberty("tt_025C_1v80"))


def test_unknown_kit_is_nokit():
    with pytest.raises(KitError, match="nokit"):
        find_kit("nokit")


def test_missing_pdk_root_is_nokit(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="nokit"):
        find_kit("sky130_fd_sc_hd")


def test_corner_without_liberty_is_nokit():
    with pytest.raises(KitError, match="nokit"):
        find_kit("sky130_fd_sc_hd").liberty("tt_025C_1v50")


def test_header_values_come_from_the_file(header):
    lib = header.library
    th = header.thresholds
    assert th.input_rise == float(lib.get("input_threshold_pct_rise")) / 100
    assert th.slew_lower_fall == float(lib.get("slew_lower_threshold_pct_fall")) / 100
    assert th.slew_upper_rise == float(lib.get("slew_upper_threshold_pct_rise")) / 100
    assert th.slew_derate == float(lib.get("slew_derate_from_library"))
    assert header.time_unit == pytest.approx(1e-9) and header.capacitance_unit == pytest.approx(1e-12)
    assert header.nom_voltage == float(lib.get("nom_voltage"))


def test_delay_grid_is_the_cells_own(header):
    index_1, index_2, template = header.delay_grid("sky130_fd_sc_hd__inv_8")
    table = header.cell("sky130_fd_sc_hd__inv_8").pin("Y").timing(related_pin="A").table("cell_rise")
    assert list(index_1) == list(table.index_1) and list(index_2) == list(table.index_2)
    assert template == table.template and len(index_1) == 7


def test_corner_names_round_trip():
    c = Corner.parse("ss_n40C_1v44")
    assert (c.process, c.temperature, c.voltage) == ("ss", -40.0, 1.44)
    assert c.name == "ss_n40C_1v44"
    assert Corner.parse("tt_025C_1v50").name == "tt_025C_1v50"
    assert Corner.parse("ff_125C_1v95").section == "ff"
    with pytest.raises(CornerError):
        Corner.parse("typical")


def test_area_from_lef_matches_the_kits_area(header):
    kit = find_kit("sky130_fd_sc_hd")
    for cell in ("sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__buf_1"):
        assert cell_area(kit.lef, cell) == pytest.approx(header.cell(cell).area, rel=1e-6)


def test_hdll_kit_is_found():
    kit = find_kit("sky130_fd_sc_hdll")
    assert "tt_025C_1v80" in kit.shipped_corners()


def test_reading_only_some_cells_equals_the_whole_file(header):
    """The fast read (header plus the cells asked for) keeps every value of those cells and
    the header, and a syntax error still names the file's own line."""
    from portcorner.liberty.semantic import canonical

    names = ("sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__nand2_1")
    part = read_header(header.path, names)
    assert [c.name for c in part.library.cells()] == list(names)
    for n in names:
        assert canonical(part.cell(n)) == canonical(header.cell(n))
    assert canonical(type(header.library)("library", header.library.args, part.library.header())) == \
        canonical(type(header.library)("library", header.library.args, header.library.header()))
    from portcorner.kit.header import cells_text

    text = 'library (x) {\n  a : 1 ;\n  cell (p) {\n    area : 1 ;\n  }\n  cell (q) {\n    area : ;\n  }\n}\n'
    kept = cells_text(text, ("p",))
    assert kept.count("\n") == text.count("\n") and "cell (q)" not in kept and "cell (p)" in kept
    assert cells_text(text, ("q",)).splitlines()[6].strip() == "area : ;"  # line 7 stays line 7


def test_nearest_shipped_corner_of_a_section():
    from portcorner.kit.corner import nearest

    shipped = find_kit("sky130_fd_sc_hd").corners()
    assert nearest(Corner.parse("ss_n40C_1v30"), shipped).name == "ss_n40C_1v28"
    assert nearest(Corner.parse("ss_090C_1v50"), shipped).name == "ss_100C_1v40"
    assert nearest(Corner.parse("tt_060C_1v20"), shipped).name in ("tt_025C_1v80", "tt_100C_1v80")
    assert nearest(Corner.parse("ff_000C_1v60"), shipped).name == "ff_n40C_1v56"
    for c in shipped:  # a shipped corner is its own nearest
        assert nearest(c, shipped) == c
    with pytest.raises(CornerError, match="no shipped corner of section sf"):
        nearest(Corner.parse("sf_025C_1v80"), shipped)

"""Tests for portcorner.liberty: parse, write, round trip, accessors, edits."""

import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from portcorner.liberty import (Define, DefineGroup, Expression, Identifier, LibertySyntaxError,
                                Library, Number, Quoted, Table, merge, parse_file, parse_text,
                                semantic_equal, write_file, write_text)
from portcorner.liberty.semantic import canonical, differences

CASES = Path(__file__).parent / "cases"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
TT_LIB = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
HD = "sky130_fd_sc_hd__"


@pytest.fixture(scope="session")
def tt_library():
    """The shipped tt file, read in place once per session."""
    return parse_file(TT_LIB)


@pytest.fixture
def small():
    return parse_file(CASES / "liberty_small.lib")


# ------------------------------------------------------------ syntax


def test_syntax_error_names_file_line_column():
    path = CASES / "liberty_bad.lib"
    with pytest.raises(LibertySyntaxError) as info:
        parse_file(path)
    assert str(info.value).startswith(f"{path}:5:27: ")
    assert (info.value.line, info.value.column) == (5, 27)


@pytest.mark.parametrize("text, where", [
    ("library (a) {\n  b : 1 ;\n", "<text>:3:1: the group opened at line 1 is not closed"),
    ('library (a) {\n  b : "x ;\n}\n', "<text>:2:7: unterminated string"),
    ("library (a) {\n  define(a, b);\n}\n", "<text>:2:3: define needs 3 arguments"),
    ("library (a) {\n  x : 1 @ ;\n}\n", "<text>:2:9: unexpected character '@'"),
    ("cell (a) {\n}\n", "<text>:1:1: expected exactly one top-level library group"),
])
def test_syntax_error_messages(text, where):
    with pytest.raises(LibertySyntaxError) as info:
        parse_text(text)
    assert str(info.value).startswith(where)


SMALL_TEXT = (CASES / "liberty_small.lib").read_text()


@pytest.mark.parametrize("old, new, where", [
    # a deleted `{` is placed at the group that lost it, not at the file's end
    ("pin (A) {", "pin (A)", "38:5: pin (...) has no '{'"),
    ("cell (inv) {", "cell (inv)", "34:3: cell (...) has no '{'"),
    ("timing () {", "timing ()", "42:7: timing (...) has no '{'"),
    # an unterminated string is placed where it starts, even with quotes further on
    ('"!A" ;', '"!A ;', "41:18: unterminated string"),
    # numbers of values(...) and index_N(...) are checked as the file is read
    ('"0.10, 0.45"', '"0.10, 0.4x5"', "50:26: values: '0.4x5' is not a number"),
    ('"0.01, 0.5"', '"0.01,, 0.5"', "47:26: index_1: empty item"),
    ('index_1 ("0.01, 0.5")', "index_1 (0.01, abc)", "47:26: index_1: 'abc' is not a number"),
    ("area : 3.75 ;", "area 3.75 ;", "35:10: unexpected '3.75', expected '(', ':'"),
    # a deleted `}` is placed at the group left open, an extra one where it stands,
    # from the indentation (the grammar alone finds out only at the end of the file)
    ("capacitance : 0.0024 ; }", "capacitance : 0.0024 ;", "38:5: this group is not closed"),
    ("capacitance : 0.0024 ; }", "capacitance : 0.0024 ; } }", "38:60: a '}' too many?"),
    ("    }\n  }\n  cell (buf)", "    }\n  }\n  }\n  cell (buf)",
     "61:3: a '}' too many before this line?"),
])
def test_syntax_error_placed_at_the_mistake(old, new, where):
    assert old in SMALL_TEXT
    with pytest.raises(LibertySyntaxError) as info:
        parse_text(SMALL_TEXT.replace(old, new, 1), "small.lib")
    assert str(info.value).startswith(f"small.lib:{where}"), str(info.value)


def test_bytes_that_are_not_utf8_are_kept(tmp_path):
    source = tmp_path / "latin.lib"
    data = SMALL_TEXT.encode().replace(b'my_attr : "x"', b'my_attr : "caf\xe9 \xff"')
    source.write_bytes(data)
    lib = parse_file(source)
    written = write_file(lib, tmp_path / "again.lib").read_bytes()
    assert b'"caf\xe9 \xff"' in written
    assert parse_file(tmp_path / "again.lib").cell("inv")["my_attr"] == lib.cell("inv")["my_attr"]


def test_leading_comment_block_is_kept(small):
    text = write_text(small)
    assert text.startswith("/* Hand-written Liberty covering the syntax portcorner.liberty must "
                           "read:\n   comments, optional semicolons, expressions, defines, "
                           "continuations. */\nlibrary (small) {\n")
    assert parse_text(text).comments == small.comments


@pytest.mark.parametrize("depth", [999, 1001, 5000])
def test_deep_nesting_is_read_written_and_compared(depth):
    """No stage is recursive: far past Python's recursion limit still works."""
    text = ("library (deep) {\n" + "g (a) {\n" * depth + "b : 1 ;\n" + "}\n" * depth + "}\n")
    lib = parse_text(text)
    again = parse_text(write_text(lib))
    assert semantic_equal(lib, again) and semantic_equal(lib, lib.copy())
    assert sum(1 for _ in lib.walk()) == depth + 1
    assert canonical(lib)[:2] == ("library", (("string", "deep"),))  # built without recursion


def test_small_case_values(small):
    assert small.name == "small"
    defines = [c for c in small.children if isinstance(c, (Define, DefineGroup))]
    assert [type(d) for d in defines] == [Define, DefineGroup]
    assert (defines[0].attribute_name, defines[0].group_kind, defines[0].value_type) == \
        ("my_attr", "cell", "string")
    assert small["delay_model"] == "table_lookup"
    assert isinstance(small["delay_model"], Identifier)
    assert isinstance(small["time_unit"], Quoted)
    assert small["voltage_unit"] == "1V"
    assert small["nom_temperature"] == -40.0 and isinstance(small["nom_temperature"], Number)
    assert small["tiny"] == 1e-05 and small["big"] == 2500.0
    assert small["default_max_transition"] == Expression("1.8 + 0.1")
    vil = small.subgroup("input_voltage")["vil"]
    assert isinstance(vil, Expression) and vil == "0.3 * VDD"
    maps = {str(a.values[0]): float(a.values[1]) for a in small.complex_attributes("voltage_map")}
    assert maps == {"VPWR": 1.8, "VGND": 0.0}
    unit = small.complex_attribute("capacitive_load_unit").values
    assert (float(unit[0]), unit[1]) == (1.0, "pf")
    lengths = small.subgroup("wire_load", "Small").complex_attributes("fanout_length")
    assert [(float(a.values[0]), float(a.values[1])) for a in lengths] == [(1, 23.27),
                                                                          (2, 32.1136)]


def test_small_case_round_trip(small, tmp_path):
    text = write_text(small)
    again = parse_text(text)
    assert semantic_equal(small, again)
    assert write_text(again) == text
    out = write_file(small, tmp_path / "small.lib")
    assert out.read_text() == text
    assert [p.name for p in tmp_path.iterdir()] == ["small.lib"]


def test_write_over_size_limit_keeps_the_old_file(small, tmp_path):
    out = write_file(small, tmp_path / "small.lib")
    before = out.read_text()
    small.cell("inv").set_attribute("area", 5.0)
    with pytest.raises(ValueError, match=r"small\.lib: \d+ bytes, over the limit of 100 bytes"):
        write_file(small, out, max_bytes=100)
    assert out.read_text() == before
    assert [p.name for p in tmp_path.iterdir()] == ["small.lib"]


def test_semantic_equal_sees_changes(small):
    other = small.copy()
    assert semantic_equal(small, other)
    other.cell("inv").set_attribute("area", 3.7500000001)
    assert not semantic_equal(small, other)
    assert "cell(inv)/area" in next(differences(small, other))
    # Same numbers, other spelling: still equal.
    other = small.copy()
    other.set_attribute("nom_voltage", Number(1.8, "1.80000"))
    table = other.cell("inv").pin("Y").timing().table("cell_rise")
    table.values = table.values
    assert semantic_equal(small, other)


def test_writer_style(small):
    text = write_text(small)
    assert '            timing () {\n' in text
    assert '                    values("0.02, 0.30", \\\n                        "0.10, 0.45");\n' \
        in text
    assert "    define(my_attr,cell,string);\n" in text
    assert '    capacitive_load_unit(1.0, "pf");\n' in text


# ------------------------------------------------------------ accessors


def test_cell_pin_timing_accessors(small):
    assert [c.name for c in small.cells()] == ["inv", "buf"]
    inv = small.cell("inv")
    assert inv.area == 3.75
    assert [p.name for p in inv.pins()] == ["A", "Y"]
    assert inv.pg_pin("VPWR")["pg_type"] == "primary_power"
    assert inv.pin("A").direction == "input" and inv.pin("A").capacitance == 0.0024
    y = inv.pin("Y")
    assert y.function == "!A"
    timing = y.timing(related_pin="A")
    assert (timing.timing_type, timing.timing_sense, timing.when) == \
        ("combinational", "negative_unate", None)
    assert y.timings(timing_sense="positive_unate") == []
    assert [t.kind for t in timing.tables()] == ["cell_rise", "rise_transition"]


def test_table_arrays_and_set_back(small):
    table = small.cell("inv").pin("Y").timing().table("cell_rise")
    assert isinstance(table, Table) and table.template == "del_2_2"
    np.testing.assert_array_equal(table.index_1, [0.01, 0.5])
    np.testing.assert_array_equal(table.index_2, [0.001, 0.1])
    np.testing.assert_array_equal(table.values, [[0.02, 0.30], [0.10, 0.45]])
    table.values = np.array([[1.0, 2.0], [3.0, 4.5e-5]])
    table.index_1 = [0.02, 0.6]
    again = parse_text(write_text(small)).cell("inv").pin("Y").timing().table("cell_rise")
    np.testing.assert_array_equal(again.values, [[1.0, 2.0], [3.0, 4.5e-5]])
    np.testing.assert_array_equal(again.index_1, [0.02, 0.6])


def test_table_rows_are_one_string_until_asked(small):
    """A table's quoted rows are kept as one string (memory); writing and the array
    accessors do not split them, `values` splits them once and edits in place hold."""
    table = small.cell("inv").pin("Y").timing().table("cell_rise")
    attr = table.complex_attribute("values")
    assert attr.rows_text == '0.02, 0.30"0.10, 0.45'
    assert table.complex_attribute("index_1").rows_text == "0.01, 0.5"
    text = write_text(small)
    np.testing.assert_array_equal(table.values, [[0.02, 0.30], [0.10, 0.45]])
    np.testing.assert_array_equal(table.index_2, [0.001, 0.1])
    assert attr.rows_text is not None
    assert attr.values == ["0.02, 0.30", "0.10, 0.45"]
    assert all(isinstance(v, Quoted) for v in attr.values) and attr.rows_text is None
    assert write_text(small) == text  # split or not, the same text
    attr.values[1] = Quoted("0.10, 0.55")
    again = parse_text(write_text(small)).cell("inv").pin("Y").timing().table("cell_rise")
    np.testing.assert_array_equal(again.values, [[0.02, 0.30], [0.10, 0.55]])


@pytest.mark.parametrize("old, new", [
    ('"0.10, 0.45") ;', '"0.10, 0.45", "1, 2,") ;'),  # a row that ends in a comma
    ('"0.10, 0.45") ;', '"0.10, 0.45") ; /* a comment: not read as one token */'),
    ('"0.10, 0.45") ;', '"0.10, 0.45", "1, 2,") ; /* both */'),
    ('"0.10, 0.45") ;', '/* inside */ "0.10, 0.45") ;'),  # read by the general rules
])
def test_table_rows_read_any_way_write_the_same(old, new):
    lib = parse_text(SMALL_TEXT.replace(old, new, 1))
    text = write_text(lib)
    assert write_text(parse_text(text)) == text
    assert semantic_equal(lib, parse_text(text))
    lib.cell("inv").pin("Y").timing().table("cell_rise").complex_attribute("values").values
    assert write_text(lib) == text


def test_bad_number_in_a_table_with_a_comment_is_placed_at_it():
    """Not read as one token (the comment), the table's numbers are checked as read."""
    text = SMALL_TEXT.replace('"0.10, 0.45") ;', '"0.10, 0.4x5") ; /* c */', 1)
    with pytest.raises(LibertySyntaxError) as info:
        parse_text(text, "small.lib")
    assert str(info.value).startswith("small.lib:50:26: values: '0.4x5' is not a number")


def test_set_attribute(small):
    inv = small.cell("inv")
    inv.set_attribute("area", 4.0)
    inv.set_attribute("cell_footprint", "inv")
    text = write_text(small)
    assert "        area : 4.0000000000;\n" in text
    # New attributes go before the cell's first subgroup.
    assert text.index('cell_footprint : "inv";') < text.index("pg_pin (VPWR)")
    assert parse_text(text).cell("inv")["cell_footprint"] == "inv"


def test_shipped_tt_accessors(tt_library):
    assert len(tt_library.cells()) == 428
    inv = tt_library.cell(HD + "inv_1")
    assert inv.pin("Y").function == "(!A)"
    timing = inv.pin("Y").timing(related_pin="A")
    assert timing.timing_sense == "negative_unate"
    table = timing.table("cell_rise")
    assert table.values.shape == (len(table.index_1), len(table.index_2)) == (7, 7)
    assert np.all(np.diff(table.index_1) > 0)
    dff = tt_library.cell(HD + "dfrtp_1")
    assert dff.ff().args == ["IQ", "IQ_N"] and dff.ff()["next_state"] == "D"
    assert dff.pin("Q").timing(related_pin="CLK", timing_type="rising_edge") is not None


# ------------------------------------------------------------ round trip


def test_shipped_tt_round_trip(tt_library):
    again = parse_text(write_text(tt_library), "written")
    first = next(differences(tt_library, again), None)
    assert first is None, first


# ------------------------------------------------------------ edits


def test_subset_split_merge(small, tt_library):
    only_buf = small.subset(["buf"])
    assert only_buf.cell_names() == ["buf"]
    assert small.cell_names() == ["inv", "buf"]  # the original is untouched
    with pytest.raises(KeyError, match="no cell"):
        small.subset(["nand9"])
    parts = small.split()
    assert list(parts) == ["inv", "buf"]
    merged = merge([parts["inv"], parts["buf"]])
    assert merged.cell_names() == ["buf", "inv"]  # cells in name order
    assert semantic_equal(merged, Library("library", small.args,
                                          small.header() + [small.cell("buf"), small.cell("inv")]))
    with pytest.raises(ValueError, match="cell buf is in both"):
        merge([small, parts["buf"]])
    with pytest.raises(ValueError, match="cannot merge: library name small"):
        merge([small.subset(["inv"]), tt_library.subset([HD + "buf_1"])])


def test_merge_shipped_subsets(tt_library):
    names = [HD + "buf_1", HD + "inv_8", HD + "nand2_1"]  # library order
    merged = merge([tt_library.subset(names[:1]), tt_library.subset(names[1:])])
    assert semantic_equal(merged, tt_library.subset(names))


def test_opensta_reads_written_subset(tt_library, tmp_path):
    """OpenSTA's read_liberty takes our writer's output without complaint."""
    sta = shutil.which("sta")
    assert sta, "OpenSTA `sta` must be on PATH"
    lib_path = write_file(tt_library.subset([HD + "inv_8", HD + "nand2_1", HD + "buf_1"]),
                          tmp_path / "subset.lib")
    small_path = write_file(parse_file(CASES / "liberty_small.lib"), tmp_path / "small.lib")
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {lib_path}\n"
                      f"read_liberty {small_path}\n"
                      f"report_lib_cell sky130_fd_sc_hd__tt_025C_1v80/{HD}nand2_1\n")
    run = subprocess.run([sta, "-no_init", "-exit", str(script)], capture_output=True,
                         text=True, check=False)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert "Error" not in output and "Warning" not in output, output
    assert f"Cell {HD}nand2_1" in output

"""The Liberty subcommands: each one's success path and each of its refusals.
A refusal is one line `portcorner: error: ...` on stderr, exit 2, and nothing written."""
from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest
from click.testing import CliRunner

from portcorner import cli
from portcorner.liberty import parse_file, semantic_equal, write_file

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SMALL = CASES / "liberty_small.lib"


def portcorner(*args):
    return subprocess.run([sys.executable, "-m", "portcorner.cli", *map(str, args)],
                          capture_output=True, text=True, stdin=subprocess.DEVNULL,
                          env=os.environ.copy())


def refused(proc, *words) -> str:
    """Exit 2 and exactly one line naming what is wrong, no traceback."""
    assert proc.returncode == 2, (proc.returncode, proc.stdout, proc.stderr)
    lines = proc.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("portcorner: error: "), proc.stderr
    assert "Traceback" not in proc.stderr
    for w in words:
        assert w in lines[0], lines[0]
    return lines[0]


def files_in(folder: Path) -> list[str]:
    return sorted(p.name for p in folder.iterdir())


@pytest.fixture
def small(tmp_path) -> Path:
    """A private copy of the small case, to be edited in place."""
    path = tmp_path / "small.lib"
    path.write_bytes(SMALL.read_bytes())
    return path


# ------------------------------------------------------------ edit


def test_edit_sets_and_removes(small, tmp_path):
    out = tmp_path / "out.lib"
    proc = portcorner("edit", small, "--set", "cell(inv).area=11.26",
                      "--set", 'cell(inv).pin(A).capacitance=0.0031',
                      "--set", 'capacitive_load_unit=(1, "ff")',
                      "--set", 'library.comment="edited"',
                      "--remove", "cell(buf).area", "-o", out)
    assert proc.returncode == 0, proc.stderr
    lib = parse_file(out)
    assert lib.cell("inv").area == 11.26
    assert lib.cell("inv").pin("A").capacitance == 0.0031
    unit = lib.complex_attribute("capacitive_load_unit").values
    assert (float(unit[0]), str(unit[1])) == (1.0, "ff")
    assert lib["comment"] == "edited"
    assert "area" not in lib.cell("buf")
    assert parse_file(small).cell("inv").area == 3.75  # the input is untouched with -o


def test_edit_keeps_gzip(tmp_path):
    import gzip

    path = tmp_path / "small.lib.gz"
    path.write_bytes(gzip.compress(SMALL.read_bytes()))
    assert portcorner("edit", path, "--set", "cell(inv).area=4").returncode == 0
    assert gzip.decompress(path.read_bytes()).startswith(b"/* Hand-written")
    assert parse_file(path).cell("inv").area == 4.0


def test_edit_in_place(small):
    assert portcorner("edit", small, "--set", "cell(inv).area=4").returncode == 0
    assert parse_file(small).cell("inv").area == 4.0
    assert files_in(small.parent) == ["small.lib"]


@pytest.mark.parametrize("args, words", [
    (["--set", "cell(nand9).area=1"], ["small.lib: no group cell(nand9)"]),
    (["--set", "cell(inv).pin(Q).capacitance=1"], ["no group pin(Q)"]),
    (["--remove", "cell(inv).dont_use"], ["no attribute dont_use to remove"]),
    (["--set", "cell(inv).area=1 +"], ["bad value '1 +'"]),
    (["--set", "cell(inv).area"], ["has no '=VALUE'"]),
    (["--set", "cell(inv)=1"], ["does not end in an attribute name"]),
    (["--set", "cell(inv)..area=1"], ["bad group path"]),
    ([], ["nothing to do"]),
])
def test_edit_refusals(small, args, words):
    before = small.read_bytes()
    refused(portcorner("edit", small, *args), *words)
    assert small.read_bytes() == before
    assert files_in(small.parent) == ["small.lib"]


def test_edit_refuses_bad_input(tmp_path):
    bad = CASES / "liberty_bad.lib"
    refused(portcorner("edit", bad, "--set", "x=1", "-o", tmp_path / "o.lib"), f"{bad}:5:27: ")
    assert files_in(tmp_path) == []


# ------------------------------------------------------------ subset


def test_subset(tmp_path):
    out = tmp_path / "buf.lib"
    assert portcorner("subset", SMALL, "--cells", "buf", "-o", out).returncode == 0
    lib = parse_file(out)
    assert lib.cell_names() == ["buf"]
    assert lib.comments == parse_file(SMALL).comments  # the leading comment block is kept


@pytest.mark.parametrize("cells, words", [
    ("buf,nand9,nor7", ["liberty_small.lib: no cell nand9, nor7"]),
    (",", ["--cells names no cell"]),
])
def test_subset_refusals(tmp_path, cells, words):
    refused(portcorner("subset", SMALL, "--cells", cells, "-o", tmp_path / "o.lib"), *words)
    assert files_in(tmp_path) == []


def test_subset_refuses_bad_input(tmp_path):
    bad = CASES / "liberty_bad.lib"
    refused(portcorner("subset", bad, "--cells", "inv", "-o", tmp_path / "o.lib"), f"{bad}:5:27:")
    assert files_in(tmp_path) == []


def test_subset_refuses_a_missing_file(tmp_path):
    refused(portcorner("subset", tmp_path / "none.lib", "--cells", "inv", "-o", tmp_path / "o.lib"),
            "none.lib: No such file")
    assert files_in(tmp_path) == []


# ------------------------------------------------------------ split


def test_split(tmp_path):
    proc = portcorner("split", SMALL, "--per", "cell", "-o", tmp_path / "cells")
    assert proc.returncode == 0, proc.stderr
    assert files_in(tmp_path / "cells") == ["buf.lib", "inv.lib"]
    assert parse_file(tmp_path / "cells" / "inv.lib").cell_names() == ["inv"]


def _largest_part(tmp_path) -> int:
    portcorner("split", SMALL, "-o", tmp_path / "probe")
    return max(p.stat().st_size for p in (tmp_path / "probe").iterdir())


def test_split_size_gate_bites(tmp_path):
    """A per-cell file of exactly the limit is refused, one byte under it passes."""
    size = _largest_part(tmp_path)
    refused(portcorner("split", SMALL, "-o", tmp_path / "at", "--max-bytes", size),
            f"{size} bytes, over the limit of {size} bytes", "nothing written")
    assert not (tmp_path / "at").exists()
    assert portcorner("split", SMALL, "-o", tmp_path / "in", "--max-bytes", size + 1).returncode == 0
    assert files_in(tmp_path / "in") == ["buf.lib", "inv.lib"]


def test_split_default_limit_is_50_kb():
    from portcorner import spec
    from portcorner.liberty.commands import CELL_FILE_BYTES

    assert CELL_FILE_BYTES == spec.MAX_CELL_FILE_BYTES == 50 * 1024


def test_split_refuses_bad_input(tmp_path):
    bad = CASES / "liberty_bad.lib"
    refused(portcorner("split", bad, "-o", tmp_path / "cells"), f"{bad}:5:27:")
    assert not (tmp_path / "cells").exists()


def test_split_refuses_a_library_without_cells(tmp_path):
    empty = tmp_path / "empty.lib"
    empty.write_text("library (empty) {\n  time_unit : \"1ns\" ;\n}\n")
    refused(portcorner("split", empty, "-o", tmp_path / "cells"), "empty.lib: no cells")
    assert not (tmp_path / "cells").exists()


# ------------------------------------------------------------ merge


@pytest.fixture
def parts(tmp_path) -> dict[str, Path]:
    """The small case split per cell, as two runs would write it (comments differ)."""
    lib = parse_file(SMALL)
    out = {}
    for i, name in enumerate(["inv", "buf"]):
        part = lib.subset([name])
        part.set_attribute("comment", f"run {i + 1}")
        out[name] = write_file(part, tmp_path / f"{name}.lib")
    return out


def test_merge_one_corner(parts, tmp_path):
    out = tmp_path / "merged" / "small.lib"
    out.parent.mkdir()
    proc = portcorner("merge", out, parts["inv"], parts["buf"])
    assert proc.returncode == 0, proc.stderr
    merged = parse_file(out)
    assert merged.cell_names() == ["buf", "inv"]  # name order, whatever the input order
    assert [str(a.value) for a in merged.attributes if getattr(a, "name", "") == "comment"] == \
        ["run 1", "run 2"]
    again = tmp_path / "again.lib"
    assert portcorner("merge", again, parts["buf"], parts["inv"]).returncode == 0
    again = parse_file(again)
    assert again.cell_names() == ["buf", "inv"]  # the same order from either input order
    again.remove_attribute("comment")  # the provenance list follows the input order
    merged.remove_attribute("comment")
    assert semantic_equal(again, merged)


def test_merge_several_corners_one_folder_each(parts, tmp_path):
    other = parse_file(parts["inv"])
    other.args = ["small_ss"]
    other.set_attribute("nom_voltage", 1.6)
    ss = write_file(other, tmp_path / "inv_ss.lib")
    proc = portcorner("merge", tmp_path / "all", parts["inv"], parts["buf"], ss)
    assert proc.returncode == 0, proc.stderr
    assert files_in(tmp_path / "all") == ["small", "small_ss"]
    assert parse_file(tmp_path / "all" / "small" / "small.lib").cell_names() == ["buf", "inv"]
    assert parse_file(tmp_path / "all" / "small_ss" / "small_ss.lib").cell_names() == ["inv"]


def test_merge_into_a_folder(parts, tmp_path):
    proc = portcorner("merge", f"{tmp_path / 'all'}/", parts["inv"], parts["buf"])
    assert proc.returncode == 0, proc.stderr
    assert parse_file(tmp_path / "all" / "small" / "small.lib").cell_names() == ["buf", "inv"]


def test_merge_refuses_several_corners_into_a_file(parts, tmp_path):
    other = parse_file(parts["inv"])
    other.args = ["small_ss"]
    ss = write_file(other, tmp_path / "inv_ss.lib")
    out = tmp_path / "merged.lib"
    out.write_text("keep me")
    refused(portcorner("merge", out, parts["buf"], ss), "files of 2 corners need a folder")
    assert out.read_text() == "keep me"


def test_merged_library_has_no_size_limit(tmp_path):
    """Only per-cell files are held to 50 KB: a merged library far over it is written."""
    lib = parse_file(SMALL)
    inv = lib.cell("inv")
    paths = []
    for i in range(200):
        part = lib.subset(["inv"])
        part.cell("inv").args = [f"inv_{i:03d}"]
        paths.append(write_file(part, tmp_path / f"inv_{i:03d}.lib"))
    proc = portcorner("merge", tmp_path / "big.lib", *paths)
    assert proc.returncode == 0, proc.stderr
    assert (tmp_path / "big.lib").stat().st_size > 100 * 1024
    assert inv is not None


@pytest.mark.parametrize("attribute, value, words", [
    ("time_unit", "1ps", ["time_unit", '"1ns"', '"1ps"']),
    ("slew_derate_from_library", 0.5, ["slew_derate_from_library is in"]),
])
def test_merge_refuses_a_header_conflict(parts, tmp_path, attribute, value, words):
    lib = parse_file(parts["buf"])
    lib.set_attribute(attribute, value)
    other = write_file(lib, tmp_path / "buf_other.lib")
    out = tmp_path / "m.lib"
    line = refused(portcorner("merge", out, parts["inv"], other), "cannot merge", *words)
    assert str(parts["inv"]) in line and str(other) in line
    assert not out.exists()


def test_merge_refuses_a_template_conflict(parts, tmp_path):
    lib = parse_file(parts["buf"])
    lib.subgroup("lu_table_template", "del_2_2").set_index(1, [1, 3])
    other = write_file(lib, tmp_path / "buf_other.lib")
    line = refused(portcorner("merge", tmp_path / "m.lib", parts["inv"], other),
                   "lu_table_template(del_2_2)/index_1")
    assert str(parts["inv"]) in line and str(other) in line
    assert not (tmp_path / "m.lib").exists()


def test_merge_refuses_a_cell_twice(parts, tmp_path):
    refused(portcorner("merge", tmp_path / "m.lib", parts["inv"], parts["buf"], SMALL),
            "cell inv is in both", str(parts["inv"]), str(SMALL))
    assert not (tmp_path / "m.lib").exists()


def test_merge_refuses_its_output_as_input(parts):
    before = parts["inv"].read_bytes()
    refused(portcorner("merge", parts["inv"], parts["inv"], parts["buf"]), "is also an input")
    assert parts["inv"].read_bytes() == before


def test_merge_refuses_bad_input(parts, tmp_path):
    bad = CASES / "liberty_bad.lib"
    refused(portcorner("merge", tmp_path / "m.lib", parts["inv"], bad), f"{bad}:5:27:")
    assert not (tmp_path / "m.lib").exists()


# ------------------------------------------------------------ roundtrip


def test_roundtrip_equal():
    proc = portcorner("roundtrip", SMALL)
    assert proc.returncode == 0 and "round trip equal" in proc.stdout, proc.stderr


def test_roundtrip_differs_is_exit_1(monkeypatch):
    from portcorner.liberty import writer

    real = writer.write_text
    monkeypatch.setattr(writer, "write_text",
                        lambda lib: real(lib).replace("area : 3.75;", "area : 3.76;"))
    result = CliRunner().invoke(cli.main, ["roundtrip", str(SMALL)])
    assert result.exit_code == 1, result.output
    assert "round trip differs: library(small)/cell(inv)/area" in result.stderr


def test_roundtrip_bad_input_is_exit_2():
    bad = CASES / "liberty_bad.lib"
    assert refused(portcorner("roundtrip", bad)) == \
        f"portcorner: error: {bad}:5:27: unexpected ':', expected '(', '+', '-', number, string, word"


def test_every_subcommand_has_help():
    for name in ("edit", "subset", "merge", "split", "roundtrip"):
        proc = portcorner(name, "--help")
        assert proc.returncode == 0 and "Usage:" in proc.stdout
        assert re.search(r"portcorner " + name, proc.stdout), proc.stdout

"""The command line: user errors are one line and exit 2, nothing written; a check that
fails is exit 1."""
from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

import pytest

from portcorner.flow import SPINE_CELLS

ROOT = Path(__file__).resolve().parents[1]


def portcorner(*args, cwd=None, env=None):
    return subprocess.run([sys.executable, "-m", "portcorner.cli", *map(str, args)],
                          capture_output=True, text=True, cwd=cwd, env=env or os.environ.copy(),
                          stdin=subprocess.DEVNULL)


def one_line_exit_2(proc, *words):
    assert proc.returncode == 2, proc.stderr
    lines = proc.stderr.strip().splitlines()
    assert len(lines) == 1, proc.stderr
    assert "Traceback" not in proc.stderr
    for w in words:
        assert w in lines[0], lines[0]
    return lines[0]


@pytest.fixture()
def scale_args(fitted, models, workdir, tmp_path):
    return ["--cells", ",".join(SPINE_CELLS), "--models", models, "--work", workdir,
            "--out", tmp_path / "out"]


def test_scale_writes_from_saved_models(scale_args, tmp_path):
    proc = portcorner("scale", "--target", "tt_n10C_1v62", *scale_args)
    assert proc.returncode == 0, proc.stderr
    assert "grids from the shipped tt_025C_1v80" in proc.stdout
    assert len(list((tmp_path / "out").glob("*.lib"))) == 4


@pytest.mark.parametrize("target,words", [
    ("tt_025C_1v10", ["supply 1.1 V is outside the fitted box", "1.2..1.95 V"]),
    ("tt_025C_9v99", ["supply 9.99 V is outside the fitted box"]),
    ("tt_130C_1v50", ["temperature 130 C is outside the fitted box", "-40..125 C"]),
    ("tt_n45C_1v50", ["temperature -45 C is outside the fitted box"]),
])
def test_scale_refuses_outside_the_box(target, words, scale_args, tmp_path):
    proc = portcorner("scale", "--target", target, *scale_args)
    one_line_exit_2(proc, target, *words)
    assert not (tmp_path / "out").exists()


def test_scale_refuses_a_section_not_fitted(scale_args, tmp_path):
    proc = portcorner("scale", "--target", "ff_025C_1v80", "--no-fit", *scale_args)
    one_line_exit_2(proc, "no saved model", "section ff", "portcorner fit")
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("target", ["tt_25C", "xx_025C_1v80", "tt_025C_1.8V"])
def test_bad_corner_name(target, scale_args):
    one_line_exit_2(portcorner("scale", "--target", target, *scale_args), target)


def test_unknown_cell(models, workdir, tmp_path):
    proc = portcorner("scale", "--cells", "inv_99", "--models", models, "--work", workdir,
                      "--out", tmp_path / "o")
    one_line_exit_2(proc, "unknown cell sky130_fd_sc_hd__inv_99")


def test_flop_without_a_clear_is_not_yet_supported(models, workdir, tmp_path):
    proc = portcorner("fit", "--cells", "dfxtp_1", "--models", models, "--work", workdir)
    one_line_exit_2(proc, "sky130_fd_sc_hd__dfxtp_1", "not yet supported")


def test_latch_is_not_yet_supported(models, workdir, tmp_path):
    proc = portcorner("fit", "--cells", "dlxtp_1", "--models", models, "--work", workdir)
    one_line_exit_2(proc, "sky130_fd_sc_hd__dlxtp_1", "not yet supported")


def test_unknown_library_is_nokit(models, workdir):
    proc = portcorner("fit", "--library", "nokit_fd_sc_xx", "--models", models, "--work", workdir)
    one_line_exit_2(proc, "nokit")


def test_unreadable_saved_model(fitted, models, workdir, tmp_path):
    bad = tmp_path / "models"
    src = Path(next(iter(fitted.paths.values())))
    rel = src.relative_to(models)
    for p in fitted.paths.values():
        dst = bad / Path(p).relative_to(models)
        dst.parent.mkdir(parents=True, exist_ok=True)
        dst.write_text(Path(p).read_text())
    (bad / rel).write_text("{ not json")
    proc = portcorner("scale", "--cells", ",".join(SPINE_CELLS), "--models", bad, "--work", workdir,
                      "--out", tmp_path / "o", "--no-fit")
    one_line_exit_2(proc, str(bad / rel))
    assert not (tmp_path / "o").exists()


def test_failed_deck_is_one_line_naming_the_deck(monkeypatch, capsys):
    """A simulator failure reaches the user as one line naming the deck, exit 2."""
    from click.testing import CliRunner

    from portcorner import cli, flow
    from portcorner.char.ngspice import SimulationError

    def broken(*a, **k):
        raise SimulationError("deck /tmp/x/inv_8.A.Y.fit.sp: measurement 2 of point p7 failed")

    monkeypatch.setattr(flow, "fit", broken)
    result = CliRunner().invoke(cli.main, ["fit", "--cells", "inv_8"])
    assert result.exit_code == 2
    assert result.output.strip().splitlines() == [
        "portcorner: error: deck /tmp/x/inv_8.A.Y.fit.sp: measurement 2 of point p7 failed"]


def test_roundtrip_differs_is_exit_1_and_bad_input_exit_2(tmp_path):
    bad = ROOT / "tests" / "cases" / "liberty_bad.lib"
    one_line_exit_2(portcorner("roundtrip", bad), str(bad))
    good = ROOT / "tests" / "cases" / "liberty_small.lib"
    assert portcorner("roundtrip", good).returncode == 0


def test_verify_passes_a_written_file_and_fails_a_faulty_one(scale_args, workdir, tmp_path):
    """`verify` is a check: 0 on a good file, 1 (not 2) on values out of tolerance."""
    from portcorner.liberty import parse_file, write_file

    assert portcorner("scale", "--target", "tt_040C_1v70", *scale_args).returncode == 0
    good = tmp_path / "out" / "sky130_fd_sc_hd__inv_8.lib"
    proc = portcorner("verify", good, "--work", workdir)
    assert proc.returncode == 0, proc.stderr
    lib = parse_file(good)
    timing = lib.cells()[0].pin("Y").timings()[0]
    table = timing.table("cell_fall")
    table.values = table.values * 1.2
    bad = write_file(lib, tmp_path / "faulty.lib")
    proc = portcorner("verify", bad, "--work", workdir)
    assert proc.returncode == 1 and "cell_fall" in proc.stderr and "Traceback" not in proc.stderr


def test_second_scale_into_one_folder_adds_to_the_merged_library(fitted, models, workdir, tmp_path):
    from portcorner.liberty import parse_file

    out = tmp_path / "corner"
    for cell in ("nand2_1", "inv_8"):
        proc = portcorner("scale", "--cells", cell, "--target", "tt_060C_1v40", "--models", models,
                          "--work", workdir, "--out", out, "--no-fit")
        assert proc.returncode == 0, proc.stderr
    merged = parse_file(out / "sky130_fd_sc_hd__tt_060C_1v40.lib")
    assert merged.cell_names() == ["sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__nand2_1"]


@pytest.mark.parametrize("target,ok", [
    ("tt_025C_1v19", False), ("tt_025C_1v20", True), ("tt_025C_1v95", True), ("tt_025C_1v96", False),
    ("tt_n41C_1v50", False), ("tt_n40C_1v50", True), ("tt_125C_1v50", True), ("tt_126C_1v50", False)])
def test_scale_box_edges_just_inside_and_just_past(target, ok, scale_args, tmp_path):
    proc = portcorner("scale", "--target", target, "--no-fit", *scale_args)
    if ok:
        assert proc.returncode == 0, proc.stderr
    else:
        one_line_exit_2(proc, target, "outside the fitted box")
        assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("args,word", [(("fit", "--section", "xx"), "--section"),
                                       (("scale", "--netlist", "drawn"), "--netlist"),
                                       (("nosuchcommand",), "nosuchcommand")])
def test_usage_errors_are_one_line_too(args, word):
    one_line_exit_2(portcorner(*args), word)

"""Command line: `portcorner fit`, `scale`, `verify`, `corners`, `matrix`, `ring`, `gates`,
`merge`, `roundtrip`.

A user error (bad corner, unknown cell, unsupported cell kind, target outside the fitted
box, a failed deck, unreadable input) prints one line and exits 2, never a traceback;
a check that fails exits 1.
"""
from __future__ import annotations

import functools
import sys
import time
from pathlib import Path

import click

from .flow import MODEL_DIR, SPINE_CELLS

#: Exit status of a user error (bad input); 1 is a check that failed.
USAGE_ERROR = 2


def _user_errors():
    from .bench.chain import ChainError
    from .char.ngspice import SimulationError
    from .flow import FlowError
    from .signoff.sta import StaError
    from .kit import CornerError, HeaderError, KitError
    from .layout import LayoutError
    from .liberty import LibertySyntaxError
    from .model.store import ModelFileError

    return (ChainError, StaError, FlowError, CornerError, HeaderError, KitError, LayoutError, SimulationError,
            LibertySyntaxError, ModelFileError, OSError, ValueError)


def one_line_errors(func):
    """Turn a user error into one line on stderr and exit 2."""

    @functools.wraps(func)
    def wrapper(*args, **kwargs):
        try:
            return func(*args, **kwargs)
        except _user_errors() as exc:
            msg = " ".join(str(exc).split()) or type(exc).__name__
            click.echo(f"portcorner: error: {msg}", err=True)
            sys.exit(USAGE_ERROR)

    return wrapper


def _cells(text: str) -> list[str]:
    return [c.strip() for c in text.split(",") if c.strip()]


@click.group()
def main():
    """Liberty for sky130 standard cells at new corners, from our own ngspice runs."""


def cell_options(func):
    """--library, --cells, --netlist, --work and --models, shared by fit and scale."""
    for option in reversed([
        click.option("--library", default="sky130_fd_sc_hd", show_default=True),
        click.option("--cells", default=",".join(SPINE_CELLS), show_default=True,
                     help="comma-separated cell names (with or without the library prefix)"),
        click.option("--netlist", "netlist_kind", type=click.Choice(["extracted", "plain"]),
                     default="extracted", show_default=True),
        click.option("--work", type=click.Path(path_type=Path), default=Path("build/work"),
                     show_default=True, help="run folders and netlists"),
        click.option("--models", type=click.Path(path_type=Path), default=MODEL_DIR,
                     show_default=True, help="saved models"),
    ]):
        func = option(func)
    return func


@main.command()
@cell_options
@click.option("--section", type=click.Choice(["tt", "ss", "ff"]), default="tt", show_default=True,
              help="model section of the kit's model library")
@one_line_errors
def fit(library, cells, section, netlist_kind, work, models):
    """Sample every arc of CELLS over supply x temperature x grid in one model section,
    fit each arc's model and save it as JSON."""
    from .char.pool import show_progress
    from .flop_flow import fit_flops, partition
    from .flow import fit as run_fit

    show_progress()
    t0 = time.time()
    plain, flops = partition(library, section, _cells(cells))
    total, loads = 0, 0
    if plain:
        run = run_fit(library, plain, section, netlist_kind, work, models)
        for name, path in run.paths.items():
            click.echo(f"saved {path} ({run.transients[name]} transients, "
                       f"fit {run.fit_seconds[name]:.1f} s CPU)")
        total, loads = sum(run.transients.values()), len(run.paths)
    for f in fit_flops([(library, r, section, netlist_kind) for r in flops], work, models):
        for key, path in f.paths.items():
            click.echo(f"saved {path}")
        click.echo(f"{f.spec.name}: {f.transients} transients; delay tables under their slowest "
                   "vector: " + "; ".join(f"{k} {a.vector}" for k, a in f.chosen.items())
                   + f"; {len(f.vectors)} check tables under every vector that sensitises them")
        total += f.transients
    click.echo(f"{total} transients; {time.time() - t0:.0f} s")


@main.command()
@cell_options
@click.option("--target", default="tt_025C_1v50", show_default=True,
              help="corner to write, e.g. ss_n40C_1v30 (section, temperature, supply)")
@click.option("--out", type=click.Path(path_type=Path), default=None,
              help="output folder [default: build/<library>/<target>]")
@click.option("--fit/--no-fit", "fit_missing", default=True, show_default=True,
              help="fit first where a model is missing, or refuse")
@one_line_errors
def scale(library, cells, target, netlist_kind, work, models, out, fit_missing):
    """Write Liberty at TARGET from the saved models (no ngspice run when they exist).

    A target outside the fitted box (1.20-1.95 V, -40..125 C, the section's grids) is
    refused and nothing is written."""
    from .flow import check_box, load_models, parse_target
    from .output.write import write_run

    from .char.pool import show_progress
    from .flop_flow import load_flops, partition

    show_progress()
    t0 = time.time()
    corner = parse_target(target)
    plain, flops = partition(library, corner.section, _cells(cells))
    run = fs = None
    if plain:
        run = load_models(library, plain, corner, netlist_kind, work, models, fit_missing)
        check_box(run)
    if flops:
        fs = load_flops(library, flops, corner, netlist_kind, work, models, fit_missing)
    out = out or Path("build") / library / corner.name
    paths, merged = write_run(run, out, fs)
    for p in paths + [merged]:
        click.echo(f"wrote {p} ({p.stat().st_size} bytes)")
    click.echo(f"grids from the shipped {(run or fs).reference.name}; {time.time() - t0:.1f} s")


@main.command()
@click.argument("file", type=click.Path(exists=True, path_type=Path))
@click.option("--netlist", "netlist_kind", type=click.Choice(["extracted", "plain"]),
              default="extracted", show_default=True)
@click.option("--work", type=click.Path(path_type=Path), default=Path("build/work"), show_default=True)
@one_line_errors
def verify(file, netlist_kind, work):
    """Simulate FILE's arcs and pins afresh in ngspice, through the file's own units,
    thresholds and operating conditions; exit 1 if any value is outside max(5 %, 2 ps)
    (capacitance 5 %)."""
    from .signoff.verify import check_liberty

    violations = check_liberty(file, netlist_kind, work)
    for v in violations:
        click.echo(str(v), err=True)
    if violations:
        click.echo(f"{file}: {len(violations)} values out of tolerance", err=True)
        sys.exit(1)
    click.echo(f"{file}: every checked value within tolerance")


def report_options(models: Path, out: str):
    """--work, --models and --out of a command that measures afresh into a report."""
    def apply(func):
        for option in reversed([
            click.option("--work", type=click.Path(path_type=Path), default=Path("build/work"),
                         show_default=True),
            click.option("--models", type=click.Path(path_type=Path), default=models,
                         show_default=True),
            click.option("--out", type=click.Path(path_type=Path), default=Path(out),
                         show_default=True),
        ]):
            func = option(func)
        return func

    return apply


@main.command()
@report_options(MODEL_DIR, "reports/corners.md")
@click.option("--full/--ci", default=True, show_default=True,
              help="every cell, section and netlist, or CI's fixed part")
@one_line_errors
def corners(work, models, out, full):
    """Measure the fitted model's figures and write them to OUT."""
    from .report import corners_report

    click.echo(corners_report(work, models, out, full))


@main.command()
@report_options(Path("build/models-matrix"), "reports/matrix.md")
@click.option("--sections", default="tt", show_default=True,
              help="model sections to fit and check, comma-separated (tt,ss,ff)")
@click.option("--part", type=click.Choice(["all", "twins", "flop"]), default="all", show_default=True,
              help="the six combinational twins and sdfrtp_1, or one of the two (flop rewrites "
                   "only its section of OUT)")
@one_line_errors
def matrix(work, models, out, sections, part):
    """Every arc of the six combinational and three-state twins and every table of
    sdfrtp_1, hd and hdll: held-out and kit errors per arc class, histograms beside OUT,
    the whole path."""
    from .matrix import matrix_report

    click.echo(matrix_report(work, models, out, tuple(_cells(sections)), part=part))


@main.command()
@report_options(Path("build/models-ring"), "reports/ring.md")
@click.option("--results", type=click.Path(path_type=Path), default=Path("build/ring/ring.json"),
              show_default=True, help="every measured value, as JSON (the Liberty beside it)")
@click.option("--plan", type=click.Choice(["full", "ci"]), default="full", show_default=True,
              help="everything, or CI's fixed part")
@one_line_errors
def ring(work, models, out, results, plan):
    """The ring bench of "Homogeneous Ring Oscillator with Staggered Layout for Delay
    Variability Characterization" (section 2): homogeneous inv_8 rings against OpenSTA on
    our scaled Liberty, threshold sensitivities, the planted fault; writes OUT and its plots."""
    from .bench import proof
    from .bench.report import ring_report

    result = proof.run_bench(proof.FULL if plan == "full" else proof.CI, work, models,
                             Path(results).parent / "liberty")
    result.save(Path(results))
    click.echo(ring_report(result, out))


@main.command()
@click.option("--out", type=click.Path(path_type=Path), default=Path("reports/gates.md"),
              show_default=True)
@one_line_errors
def gates(out):
    """Run every sign-off gate just inside and just past its limit; write OUT."""
    from .gates import gates_report

    click.echo(gates_report(out))


from .liberty.commands import register  # noqa: E402  (edit, subset, split, merge, roundtrip)

register(main)

def run() -> None:
    """The `portcorner` entry point: click's own usage errors (an unknown option, a value
    out of its choices) are one line and exit 2 as well."""
    try:
        main(standalone_mode=False)
    except click.exceptions.UsageError as exc:
        where = f" ({exc.ctx.command_path})" if exc.ctx is not None else ""
        click.echo(f"portcorner: error{where}: {exc.format_message()}", err=True)
        sys.exit(USAGE_ERROR)
    except click.exceptions.Abort:
        sys.exit(1)


if __name__ == "__main__":
    run()

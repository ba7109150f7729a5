"""Command line: `portcorner scale`, `portcorner merge`, `portcorner roundtrip`."""
from __future__ import annotations

import sys
import time
from pathlib import Path

import click

from .flow import DEFAULT_SUPPLIES, SPINE_CELLS, SUBGRID


@click.group()
def main():
    """Liberty for sky130 standard cells at new corners, from our own ngspice runs."""


@main.command()
@click.option("--library", default="sky130_fd_sc_hd", show_default=True)
@click.option("--cells", default=",".join(SPINE_CELLS), show_default=True,
              help="comma-separated cell names (with or without the library prefix)")
@click.option("--target", default="tt_025C_1v50", show_default=True, help="corner to write")
@click.option("--netlist", "netlist_kind", type=click.Choice(["extracted", "plain"]),
              default="extracted", show_default=True)
@click.option("--supplies", default=",".join(f"{v:g}" for v in DEFAULT_SUPPLIES),
              show_default=True, help="sampled supplies, V (the target is added)")
@click.option("--work", type=click.Path(path_type=Path), default=Path("build"), show_default=True,
              help="run folders and netlists")
@click.option("--out", type=click.Path(path_type=Path), default=None,
              help="output folder [default: <work>/<library>/<target>]")
def scale(library, cells, target, netlist_kind, supplies, work, out):
    """Sample, fit an EKV macro-model per arc, and write Liberty at TARGET."""
    from .flow import scale as run_scale
    from .kit import Corner
    from .output.write import write_run

    t0 = time.time()
    corner = Corner.parse(target)
    run = run_scale(library, [c.strip() for c in cells.split(",") if c.strip()], corner,
                    netlist_kind, work, [float(v) for v in supplies.split(",")])
    out = out or work / library / corner.name
    paths, merged = write_run(run, out, SUBGRID, SUBGRID)
    for p in paths + [merged]:
        click.echo(f"wrote {p} ({p.stat().st_size} bytes)")
    click.echo(f"{run.transients_sampled} transients in {run.model_loads} model loads "
               f"(a full 7x7 at the target alone: {run.transients_full_grid()}); "
               f"{time.time() - t0:.0f} s")


@main.command()
@click.argument("out", type=click.Path(path_type=Path))
@click.argument("files", nargs=-1, required=True, type=click.Path(exists=True, path_type=Path))
def merge(out, files):
    """Merge per-cell Liberty files of one corner into OUT."""
    from .output.write import merge_files

    click.echo(f"wrote {merge_files(files, out)}")


@main.command()
@click.argument("file", type=click.Path(exists=True, path_type=Path))
def roundtrip(file):
    """Parse, write, parse FILE; exit 1 if the semantic trees differ."""
    from .liberty import differences, parse_file, parse_text, write_text

    a = parse_file(file)
    b = parse_text(write_text(a), filename=f"{file} (written)")
    diff = next(differences(a, b), None)
    if diff is not None:
        click.echo(f"{file}: round trip differs: {diff}", err=True)
        sys.exit(1)
    click.echo(f"{file}: round trip equal")


@main.command()
@click.option("--work", type=click.Path(path_type=Path), default=Path("build/work"), show_default=True)
@click.option("--out", type=click.Path(path_type=Path), default=Path("reports/spine.md"), show_default=True)
@click.option("--demo-seconds", type=float, default=None, help="measured wall time of `make demo`")
@click.option("--ci-seconds", type=float, default=None, help="measured wall time of `.ci/run`")
@click.option("--ci2-seconds", type=float, default=None,
              help="measured wall time of `.ci/run` held to 2 cores")
def report(work, out, demo_seconds, ci_seconds, ci2_seconds):
    """Measure the spine's figures and write them to OUT."""
    from .report import spine_report

    click.echo(spine_report(work, out, demo_seconds, ci_seconds, ci2_seconds))


if __name__ == "__main__":
    main()

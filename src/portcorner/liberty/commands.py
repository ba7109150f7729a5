"""Liberty subcommands: edit, subset, merge, split, roundtrip.

Each reads whole files, checks everything first and only then writes, to a
temporary name renamed over the output, so a refusal leaves nothing behind.
Bad input (a syntax error, an unknown cell or group, a header conflict) is one
line `portcorner: error: file:line:col: message` (or `file: message`) on
stderr and exit 2, never a traceback; `roundtrip` that differs is exit 1.
"""
from __future__ import annotations

import functools
import os
import sys
from pathlib import Path

import click

#: Exit status of bad input; 1 is a check that failed (a round trip that differs).
BAD_INPUT = 2
#: The per-cell per-corner file limit; merged libraries have none.
CELL_FILE_BYTES = 50 * 1024


class CommandError(ValueError):
    """A refusal that is not a syntax error: `file: message`."""


def one_line_errors(func):
    """Bad input becomes one line on stderr and exit 2."""

    @functools.wraps(func)
    def wrapper(*args, **kwargs):
        from .edit import EditError, MergeError
        from .parser import LibertySyntaxError

        try:
            return func(*args, **kwargs)
        except (LibertySyntaxError, MergeError, EditError, CommandError, OSError,
                KeyError) as exc:
            text = exc.args[0] if isinstance(exc, KeyError) and exc.args else str(exc)
            if isinstance(exc, OSError) and exc.filename:
                text = f"{exc.filename}: {exc.strerror}"
            msg = " ".join(str(text).split()) or type(exc).__name__
            click.echo(f"portcorner: error: {msg}", err=True)
            sys.exit(BAD_INPUT)

    return wrapper


def _read(path: Path):
    from .parser import parse_file

    return parse_file(path)


def _cell_names(lib, names: list[str]) -> list[str]:
    """Names as given, or with the library's cell prefix (`inv_8` for
    `sky130_fd_sc_hd__inv_8`); unknown names are refused together."""
    prefix = str(lib.name).split("__")[0] + "__" if "__" in str(lib.name) else ""
    known = set(lib.cell_names())
    out, missing = [], []
    for n in names:
        if n in known:
            out.append(n)
        elif prefix and prefix + n in known:
            out.append(prefix + n)
        else:
            missing.append(n)
    if missing:
        raise CommandError(f"{lib.filename}: no cell {', '.join(missing)}")
    return out


def _parse_value(attribute: str, text: str, where: str):
    """A Liberty value read by the Liberty grammar: `11.26`, `"a b"`, `true`,
    `VDD * 0.5`, or `(1.0, "pf")` for a complex attribute."""
    from .parser import LibertySyntaxError, parse_text
    from .tree import ComplexAttribute, SimpleAttribute

    text = text.strip()
    source = f"{attribute} {text} ;" if text.startswith("(") else f"{attribute} : {text} ;"
    try:
        lib = parse_text(f"library (edit) {{\n{source}\n}}\n", where)
    except LibertySyntaxError as err:
        raise CommandError(f"{where}: bad value {text!r} ({str(err).split(': ', 1)[1]})") from None
    node = lib.children[0] if len(lib.children) == 1 else None
    if isinstance(node, ComplexAttribute):
        return list(node.values)
    if isinstance(node, SimpleAttribute):
        return node.value
    raise CommandError(f"{where}: bad value {text!r}")


@click.command()
@click.argument("file", type=click.Path(dir_okay=False, path_type=Path))
@click.option("--set", "sets", multiple=True, metavar="GROUP_PATH.ATTR=VALUE",
              help="set an attribute, e.g. 'cell(sky130_fd_sc_hd__inv_8).area=11.26'")
@click.option("--remove", "removes", multiple=True, metavar="GROUP_PATH.ATTR",
              help="remove an attribute, e.g. 'cell(sky130_fd_sc_hd__inv_8).cell_footprint'")
@click.option("-o", "--out", type=click.Path(dir_okay=False, path_type=Path), default=None,
              help="output file [default: FILE itself, replaced]")
@one_line_errors
def edit(file, sets, removes, out):
    """Set or remove attributes of FILE by group path.

    A group path is `kind(name)` segments joined by dots, ending in the attribute:
    `cell(X).pin(A).capacitance`; `kind` alone is the first group of that kind.
    A value in parentheses sets a complex attribute: `capacitive_load_unit=(1,"pf")`.

    \b
      portcorner edit lib.lib --set 'cell(sky130_fd_sc_hd__inv_8).area=11.26' -o new.lib
      portcorner edit lib.lib --set 'default_max_transition=1.5' --remove 'cell(x).cell_footprint'
    """
    from .edit import parse_path, remove_attribute, set_attribute
    from .writer import write_file

    if not sets and not removes:
        raise CommandError(f"{file}: nothing to do (give --set or --remove)")
    lib = _read(file)
    for item in sets:
        path, eq, value = item.partition("=")
        if not eq:
            raise CommandError(f"{file}: --set {item!r} has no '=VALUE'")
        attribute = parse_path(path)[1]
        set_attribute(lib, path, _parse_value(attribute, value, f"--set {item!r}"))
    for path in removes:
        remove_attribute(lib, path)
    click.echo(f"wrote {write_file(lib, out or file)}")


@click.command()
@click.argument("file", type=click.Path(dir_okay=False, path_type=Path))
@click.option("--cells", required=True, help="comma-separated cell names (library prefix optional)")
@click.option("-o", "--out", required=True, type=click.Path(dir_okay=False, path_type=Path))
@one_line_errors
def subset(file, cells, out):
    """Write the header of FILE and only the named cells (in library order) to OUT.

    \b
      portcorner subset sky130_fd_sc_hd__tt_025C_1v80.lib --cells inv_8,dfxtp_1 -o small.lib
    """
    from .writer import write_file

    lib = _read(file)
    names = [c.strip() for c in cells.split(",") if c.strip()]
    if not names:
        raise CommandError(f"{file}: --cells names no cell")
    click.echo(f"wrote {write_file(lib.subset(_cell_names(lib, names)), out)}")


@click.command()
@click.argument("file", type=click.Path(dir_okay=False, path_type=Path))
@click.option("--per", type=click.Choice(["cell"]), default="cell", show_default=True)
@click.option("-o", "--out", required=True, type=click.Path(file_okay=False, path_type=Path),
              help="folder for one <cell>.lib per cell")
@click.option("--max-bytes", type=int, default=CELL_FILE_BYTES, show_default=True,
              help="refuse (writing nothing) if any per-cell file would reach this; 0: no limit")
@one_line_errors
def split(file, per, out, max_bytes):
    """Write one library per cell of FILE: OUT/<cell>.lib, each with the whole header.

    Per-cell files are held to 50 KB; every file is sized before any is written.

    \b
      portcorner split merged.lib --per cell -o cells/
      portcorner split sky130_fd_sc_hd__tt_025C_1v80.lib -o cells/ --max-bytes 0
    """
    from .writer import OverSizeLimit, write_files

    lib = _read(file)
    parts = lib.split()
    if not parts:
        raise CommandError(f"{file}: no cells to split")
    try:
        write_files([(part, out / f"{name}.lib") for name, part in parts.items()], max_bytes or None)
    except OverSizeLimit as exc:
        raise CommandError(f"{str(exc).removesuffix('; not written')}; nothing written "
                           "(--max-bytes 0 lifts it)") from None
    click.echo(f"wrote {len(parts)} files to {out}")


@click.command()
@click.argument("out", type=click.Path())
@click.argument("files", nargs=-1, required=True, type=click.Path(dir_okay=False, path_type=Path))
@one_line_errors
def merge(out, files):
    """Merge FILES into OUT: per-cell files of one corner into one library.

    Files of several corners (told apart by library name), or an OUT that is a folder
    (existing, or ending in `/`), go to one folder per corner: OUT/<library>/<library>.lib.  Headers are compared by meaning; differing provenance
    (comment, date, revision) is kept, one attribute each; a real conflict (units,
    thresholds, templates, operating conditions) is refused naming the attribute and
    both files, and so is a cell present twice.  Cells are in name order.

    \b
      portcorner merge build/hd/tt_025C_1v50/merged.lib build/hd/tt_025C_1v50/*__*.lib
      portcorner merge build/all run1/*.lib run2/*.lib     # one folder per corner
    """
    from .edit import merge as merge_libraries
    from .writer import write_file

    folder = out.endswith(("/", os.sep)) or Path(out).is_dir()
    out = Path(out)
    libs = [_read(f) for f in files]
    corners: dict[str, list] = {}
    for lib in libs:
        corners.setdefault(str(lib.name), []).append(lib)
    for lib in libs:
        if Path(lib.filename).resolve() == out.resolve():
            raise CommandError(f"{out}: is also an input; merge into another name")
    merged = {name: merge_libraries(group) for name, group in corners.items()}
    if len(merged) == 1 and not folder:
        targets = {next(iter(merged)): out}
    else:
        if out.exists() and not out.is_dir():
            raise CommandError(f"{out}: files of {len(merged)} corners need a folder, "
                               "not a file")
        targets = {name: out / name / f"{name}.lib" for name in merged}
    for name, lib in merged.items():
        targets[name].parent.mkdir(parents=True, exist_ok=True)
        written = write_file(lib, targets[name])
        click.echo(f"wrote {written} ({len(lib.cells())} cells)")


@click.command()
@click.argument("file", type=click.Path(dir_okay=False, path_type=Path))
@one_line_errors
def roundtrip(file):
    """Parse, write, parse FILE; exit 0 equal, 1 differs, 2 bad input.

    \b
      portcorner roundtrip sky130_fd_sc_hdll__tt_025C_1v80.lib.gz
    """
    from .parser import parse_file, parse_text
    from .semantic import differences
    from .writer import write_text

    a = parse_file(file)
    text = write_text(a)
    b = parse_text(text, filename=f"{file} (written)")
    diff = next(differences(a, b), None)
    if diff is None and a.comments != b.comments:
        diff = "leading comment block"
    if diff is not None:
        click.echo(f"{file}: round trip differs: {diff}", err=True)
        sys.exit(1)
    click.echo(f"{file}: round trip equal")


COMMANDS = (edit, subset, merge, split, roundtrip)


def register(group: click.Group) -> None:
    """Add the Liberty subcommands to the command line's click group."""
    for command in COMMANDS:
        group.add_command(command)

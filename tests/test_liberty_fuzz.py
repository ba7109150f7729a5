"""Fuzz: inputs mutated from the committed cases under a fixed seed.

Every input goes through `portcorner edit FILE --set comment=... -o OUT`:
it is either read and written (exit 0, OUT parses again) or refused with one
line naming file:line:col and exit 2, with no OUT and no temporary file left.
Never a traceback, never another exit status.  Limits are counts: the number
of inputs, the nesting depth, the size of a huge token.
"""
from __future__ import annotations

import random
import re
from pathlib import Path

import pytest
from click.testing import CliRunner

from portcorner import cli
from portcorner.liberty import parse_file

CASES = Path(__file__).parent / "cases"
SOURCES = ["liberty_small.lib", "liberty_flop.lib"]
SEED = 6
INPUTS = 1200  # at least 1,000
MAX_DEPTH = 3000  # deep nesting, well past Python's recursion limit
HUGE = 200_000  # characters in a huge token


def _delete(rng, data, chars):
    spots = [i for i, b in enumerate(data) if b in chars]
    if not spots:
        return data
    i = rng.choice(spots)
    return data[:i] + data[i + 1:]


def _duplicate(rng, data, chars):
    spots = [i for i, b in enumerate(data) if b in chars]
    if not spots:
        return data
    i = rng.choice(spots)
    return data[:i] + data[i:i + 1] + data[i:]


def _insert(rng, data, piece):
    i = rng.randrange(len(data) + 1)
    return data[:i] + piece + data[i:]


def _nest(rng, data):
    depth = rng.randrange(1, MAX_DEPTH)
    i = data.index(b"{") + 1
    return data[:i] + b"g (x) {\n" * depth + b"}\n" * depth + data[i:]


def _huge(rng, data):
    kind = rng.randrange(4)
    if kind == 0:
        token = b"a" * HUGE  # a huge word
    elif kind == 1:
        token = b'"' + b"x" * HUGE + b'"'  # a huge string
    elif kind == 2:
        token = b"1" * HUGE  # a huge number
    else:
        token = b'"' + b"1, " * (HUGE // 3) + b'1"'  # a huge number list
    return _insert(rng, data, b"\nhuge_attr : " + token + b" ;\n")


def mutate(rng: random.Random, data: bytes) -> bytes:
    """One or more mutations of the kinds the issue names."""
    for _ in range(rng.choice([1, 1, 1, 2, 3])):
        kind = rng.randrange(12)
        if kind == 0:
            data = _delete(rng, data, b"{}")
        elif kind == 1:
            data = _duplicate(rng, data, b"{}")
        elif kind == 2:
            data = _delete(rng, data, b'"')
        elif kind == 3:
            data = _insert(rng, data, b'"')
        elif kind == 4:
            data = data[:rng.randrange(len(data) + 1)]  # truncation
        elif kind == 5:
            data = _insert(rng, data, bytes(rng.randrange(256) for _ in range(rng.randrange(1, 9))))
        elif kind == 6:
            data = _nest(rng, data)
        elif kind == 7 and rng.random() < 0.2:  # huge tokens are slow to make: fewer
            data = _huge(rng, data)
        elif kind == 8:
            data = _delete(rng, data, b";:(),")
        elif kind == 9:
            data = _duplicate(rng, data, b";:(),")
        elif kind == 10:  # a word where a number was in a table
            data = re.sub(rb"0\.\d+", b"zz", data, count=rng.randrange(1, 3))
        else:
            data = _insert(rng, data, rng.choice([b"/*", b"*/", b"//", b"\\", b"\\\n", b"\r"]))
    return data


def _cases() -> list[tuple[int, str]]:
    return [(i, SOURCES[i % len(SOURCES)]) for i in range(INPUTS)]


def test_fuzz_inputs_are_read_or_refused_on_one_line(tmp_path):
    rng = random.Random(SEED)
    runner = CliRunner()
    outcomes = {"read": 0, "refused": 0}
    for i, source in _cases():
        data = mutate(rng, (CASES / source).read_bytes())
        folder = tmp_path / f"case{i:04d}"
        folder.mkdir()
        path = folder / "in.lib"
        path.write_bytes(data)
        out = folder / "out.lib"
        result = runner.invoke(cli.main, ["edit", str(path), "--set", 'comment="fuzz"',
                                          "-o", str(out)])
        where = f"case {i} from {source}"
        assert result.exception is None or isinstance(result.exception, SystemExit), \
            (where, repr(result.exception))
        assert "Traceback" not in result.output, where
        if result.exit_code == 0:
            outcomes["read"] += 1
            assert parse_file(out)["comment"] == "fuzz", where
            assert sorted(p.name for p in folder.iterdir()) == ["in.lib", "out.lib"], where
        else:
            outcomes["refused"] += 1
            assert result.exit_code == 2, (where, result.exit_code, result.output)
            lines = result.stderr.strip().splitlines()
            assert len(lines) == 1, (where, result.stderr)
            m = re.match(re.escape(f"portcorner: error: {path}:") + r"(\d+):(\d+): \S", lines[0])
            assert m, (where, lines[0])
            assert 1 <= int(m.group(1)) <= data.count(b"\n") + 1, (where, lines[0])
            assert sorted(p.name for p in folder.iterdir()) == ["in.lib"], where  # nothing partial
        for p in folder.iterdir():
            p.unlink()
        folder.rmdir()
    assert sum(outcomes.values()) == INPUTS >= 1000
    # Both outcomes occur: the mutations are neither all harmless nor all fatal.
    assert outcomes["read"] >= 50 and outcomes["refused"] >= 500, outcomes


@pytest.mark.parametrize("source", SOURCES)
def test_fuzz_sources_are_read(source):
    assert parse_file(CASES / source).cells()

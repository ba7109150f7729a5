"""The unmet-figures list (tests/unmet.toml) and the one way a test may yield to it."""
from __future__ import annotations

import tomllib
from pathlib import Path

import pytest

UNMET_FILE = Path(__file__).with_name("unmet.toml")


def rows() -> list[dict]:
    with open(UNMET_FILE, "rb") as fh:
        data = tomllib.load(fh)
    out = data.get("unmet", [])
    for i, row in enumerate(out):
        missing = [k for k in ("figure", "bound", "measured", "issue", "test") if k not in row]
        if missing:
            raise ValueError(f"{UNMET_FILE}: row {i + 1} lacks {', '.join(missing)}")
    return out


def row_for(test: str) -> dict | None:
    return next((r for r in rows() if r["test"] == test), None)


def figure(test: str, ok: bool, measured: str, bound: str) -> None:
    """Pass if `ok`; xfail only if the list holds this test's row; fail otherwise.
    A met figure whose row is still listed fails, so the row is removed.  `test` is the
    test's name as pytest shows it, with its parameters (`request.node.name`)."""
    row = row_for(test)
    if ok and row is not None:
        pytest.fail(f"{test}: figure now met ({measured}, bound {bound}); remove its row from {UNMET_FILE.name}")
    if not ok:
        if row is None:
            pytest.fail(f"{test}: measured {measured}, bound {bound}")
        pytest.xfail(f"unmet figure {row['figure']}: measured {measured}, bound {bound} (issue {row['issue']})")

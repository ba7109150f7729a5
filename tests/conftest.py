"""Session fixtures and the unmet-figures gate."""
from __future__ import annotations

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent))
import unmet  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
_yielded: list[tuple[str, str]] = []


def pytest_runtest_logreport(report):
    if report.skipped:
        kind = "xfailed" if hasattr(report, "wasxfail") else "skipped"
        _yielded.append((report.nodeid, kind))


def pytest_sessionfinish(session, exitstatus):
    listed = {r["test"] for r in unmet.rows()}
    stray = [(n, k) for n, k in _yielded if n.split("::")[-1] not in listed]
    if stray:
        for nodeid, kind in stray:
            print(f"\n{kind} without a row in tests/unmet.toml: {nodeid}")
        session.exitstatus = 1


def pytest_terminal_summary(terminalreporter):
    rows = unmet.rows()
    terminalreporter.section("unmet figures (tests/unmet.toml)")
    if not rows:
        terminalreporter.write_line("none")
    for r in rows:
        terminalreporter.write_line(f"{r['figure']}: bound {r['bound']}, measured {r['measured']} "
                                    f"(issue {r['issue']}, test {r['test']})")


@pytest.fixture(scope="session")
def workdir() -> Path:
    """Run folders and netlists; reused between runs (decks are cached by content)."""
    path = Path(os.environ.get("PORTCORNER_WORK", ROOT / "build" / "work"))
    path.mkdir(parents=True, exist_ok=True)
    return path


@pytest.fixture(scope="session")
def models(tmp_path_factory) -> Path:
    """Saved models, written afresh in every test session."""
    return tmp_path_factory.mktemp("models")


@pytest.fixture(scope="session")
def fitted(workdir, models):
    """hd inv_8, nand2_1 and buf_1 fitted in tt on the extracted netlist."""
    from portcorner.flow import SPINE_CELLS, fit

    return fit("sky130_fd_sc_hd", SPINE_CELLS, "tt", "extracted", workdir, models)

import os
from pathlib import Path

import pytest

from ttw.kit import Kit


@pytest.fixture(scope="session")
def kit():
    return Kit.sky130()


@pytest.fixture
def tmp_cache(tmp_path, monkeypatch):
    """A private, empty result cache and output folder for one test."""
    monkeypatch.setenv("TTW_OUT", str(tmp_path / "out"))
    from ttw.cache import Cache
    return Cache(tmp_path / "cache")


# ---- the landing gate's summary: each check records (check, figure, bar, pass) ------------------
_SUMMARY: list[tuple[str, str, str, str]] = []


@pytest.fixture
def gate():
    """gate(check, figure, bar, ok): one row of the summary table printed at the end of the run."""
    def record(check: str, figure: str, bar: str, ok: bool, known: str = "") -> bool:
        """known: a documented, measured miss (listed in the test) - shown as "FAIL (known)"."""
        _SUMMARY.append((check, figure, bar, "pass" if ok else ("FAIL (known)" if known else "FAIL")))
        return ok
    return record


def pytest_terminal_summary(terminalreporter):
    if not _SUMMARY:
        return
    tr = terminalreporter
    tr.section("landing gate summary")
    w = max(len(r[0]) for r in _SUMMARY)
    tr.write_line(f"{'check':{w}s}  {'figure':>22s}  {'bar':>14s}  result")
    for check, fig, bar, result in _SUMMARY:
        tr.write_line(f"{check:{w}s}  {fig:>22s}  {bar:>14s}  {result}")

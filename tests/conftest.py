import os
from pathlib import Path

import pytest

from ttw.kit import Kit
from ttw.watch import unmet as UNMET

#: the one list of unmet figures (unmet.toml): each row's test is made a strict xfail here, and nowhere else
ROWS = UNMET.load()


@pytest.fixture(scope="session")
def kit():
    return Kit.sky130()


@pytest.fixture
def tmp_cache(tmp_path, monkeypatch):
    """A private, empty result cache and output folder for one test."""
    monkeypatch.setenv("TTW_OUT", str(tmp_path / "out"))
    from ttw.run.cache import Cache
    return Cache(tmp_path / "cache")


# ---- the landing gate's summary: each check records (check, figure, bar, pass) ------------------
_SUMMARY: list[tuple[str, str, str, str]] = []


@pytest.fixture
def gate():
    """gate(check, figure, bar, ok): one row of the summary table printed at the end of the run."""
    def record(check: str, figure: str, bar: str, ok: bool, unmet: str = "") -> bool:
        """unmet: the id of the unmet.toml row that covers this check's miss - shown as "FAIL (unmet: id)"."""
        if unmet and unmet not in {r.id for r in ROWS}:
            raise AssertionError(f"gate '{check}' names unmet row '{unmet}', which unmet.toml does not hold")
        _SUMMARY.append((check, figure, bar, "pass" if ok else (f"FAIL (unmet: {unmet})" if unmet else "FAIL")))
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


def pytest_collection_modifyitems(config, items):
    """Strict xfail for exactly the tests unmet.toml names. A row naming a test of a collected file that
    does not exist is an error (a renamed test must not silently drop its row)."""
    by_test = {r.test: r for r in ROWS}
    ids = {it.nodeid for it in items}
    files = {it.nodeid.split("::")[0] for it in items}
    for it in items:
        r = by_test.get(it.nodeid)
        if r:
            it.add_marker(pytest.mark.xfail(strict=True, reason=f"unmet {r.id}: {r.measured} (bar {r.bar})"))
    stale = [r for r in ROWS if r.test.split("::")[0] in files and r.test not in ids]
    narrowed = config.getoption("keyword") or config.getoption("markexpr") or any("::" in a for a in config.args)
    if stale and not narrowed:
        raise pytest.UsageError("unmet.toml rows name tests that do not exist: "
                                + ", ".join(f"{r.id} -> {r.test}" for r in stale))

"""The one list of unmet figures (unmet.toml, ttw.watch.unmet): well formed, every row's test exists,
printed whole, and the release gate refuses while it holds a row."""
from __future__ import annotations

import subprocess
import sys
from pathlib import Path

import pytest

from ttw.errors import TTWError
from ttw.watch import unmet

REPO = Path(__file__).resolve().parents[1]


def test_rows_well_formed_and_their_tests_exist():
    rows = unmet.load()
    for r in rows:
        path, name = r.test.split("::")
        src = (REPO / path).read_text()
        assert f"def {name}(" in src, f"unmet row {r.id}: {r.test} does not exist"


def test_malformed_row_is_a_one_line_error(tmp_path):
    f = tmp_path / "unmet.toml"
    f.write_text('[[unmet]]\nid = "x"\nwhat = "w"\nbar = "b"\nmeasured = "m"\ntest = "t"\n')
    with pytest.raises(TTWError, match=r"unmet.toml: row 1 \(x\) lacks reason"):
        unmet.load(f)
    f.write_text("[[unmet\n")
    with pytest.raises(TTWError, match="not valid TOML"):
        unmet.load(f)


def test_release_gate(tmp_path):
    """`ttw unmet --release` exits 1 and prints the rows while the list holds one, 0 when it is empty."""
    full = subprocess.run([sys.executable, "-m", "ttw", "unmet", "--release"], capture_output=True, text=True,
                          cwd=REPO)
    n = len(unmet.load())
    assert f"unmet figures: {n} rows" in full.stdout
    assert full.returncode == (1 if n else 0)
    if n:
        assert "release refused" in full.stdout and unmet.load()[0].id in full.stdout
    empty = tmp_path / "unmet.toml"
    empty.write_text("# nothing unmet\n")
    r = subprocess.run([sys.executable, "-m", "ttw", "unmet", "--release", "--file", str(empty)],
                       capture_output=True, text=True, cwd=REPO)
    assert r.returncode == 0 and "unmet figures: 0 rows" in r.stdout

"""The one list of unmet figures: unmet.toml at the repository root.

One row per figure the project does not meet yet: id, what is measured, the bar, the measured value,
where it is measured (a test id), the reason as measured, and optionally `items` (the arcs / tables /
devices the row covers, as the test names them, so that the test judges every other item strictly).
The test suite makes each row's test a strict xfail (tests/conftest.py), nothing else; a row whose test
starts to pass fails the run until the row is removed. `make test` prints the list last; `make release`
refuses while it holds a row.

    ttw unmet              print the list ("unmet figures: N rows" and the rows)
    ttw unmet --release    the same, exit 1 while the list holds a row (the release gate)
"""
from __future__ import annotations

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import TTWError

FILE = Path(__file__).resolve().parents[2] / "unmet.toml"
FIELDS = ("id", "what", "bar", "measured", "test", "reason")


@dataclass(frozen=True)
class Row:
    id: str
    what: str
    bar: str
    measured: str
    test: str
    reason: str
    items: tuple = field(default=())


def load(path: Path = FILE) -> list[Row]:
    """The rows of the list; a malformed row is an error naming the file and the row."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise TTWError(f"{path}: the unmet list is missing (it may be empty, not absent)") from None
    except tomllib.TOMLDecodeError as e:
        raise TTWError(f"{path}: not valid TOML: {e}") from None
    rows, seen = [], set()
    for k, r in enumerate(data.get("unmet", [])):
        missing = [f for f in FIELDS if not str(r.get(f, "")).strip()]
        if missing:
            raise TTWError(f"{path}: row {k + 1} ({r.get('id', '?')}) lacks {', '.join(missing)}")
        extra = set(r) - set(FIELDS) - {"items"}
        if extra:
            raise TTWError(f"{path}: row {r['id']} has unknown fields {sorted(extra)}")
        if r["id"] in seen:
            raise TTWError(f"{path}: row id {r['id']} twice")
        seen.add(r["id"])
        rows.append(Row(**{f: str(r[f]).strip() for f in FIELDS},
                        items=tuple(tuple(i) if isinstance(i, list) else i for i in r.get("items", []))))
    return rows


def items(row_id: str, path: Path = FILE) -> set:
    """The items of one row (a test's known misses), or an error if the row does not exist."""
    for r in load(path):
        if r.id == row_id:
            return set(r.items)
    raise TTWError(f"{path}: no row '{row_id}'")


def text(rows: list[Row]) -> str:
    lines = [f"unmet figures: {len(rows)} rows"]
    for r in rows:
        lines += [f"- {r.id}: {r.what}", f"    bar {r.bar}; measured {r.measured}", f"    test {r.test}",
                  f"    reason: {r.reason}"]
    return "\n".join(lines)


def add_arguments(p) -> None:
    p.description = __doc__.split("\n\n")[0] + " " + __doc__.split("\n\n")[1]
    p.add_argument("--release", action="store_true",
                   help="exit 1 while the list holds a row (what `make release` runs before tagging)")
    p.add_argument("--file", type=Path, default=FILE, help=f"the list (default {FILE.name} at the root)")


def run(args) -> int:
    rows = load(args.file)
    print(text(rows))
    if args.release and rows:
        print(f"release refused: {len(rows)} unmet figure(s) above; meet them or keep working")
        return 1
    return 0

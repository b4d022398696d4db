"""three_state_disable (issue 19 part 2): one rule for every three-state cell of both kits.

The rule (ttw.char.tristate): enable pin driven from the ideal ramp through 2 kOhm; output clamped at the
rail opposite its driven level through a 0 V sense source; delay from the ramp's 50 % crossing until
|I(out)| last falls through 8 % of its enabled value; once per input slew, the same at every load. Here
only the disable decks run (one instance, no load, 1 ps step), for the 13 sky130 and 6 sg13g2 three-state
cells at their typical PVT, on the kit's own slews, and each disable table is compared with the kit's
(median |ours/kit - 1| over its points; kit values under 5 ps are compared in ps and left out of the
median, as ttw.check.compare does). Bar: 25 % median per table. The tables a single physical rule does not
meet are the rows of unmet.toml `disable-rule` (items), with the measured reason; every other table is
judged.
"""
from __future__ import annotations

import numpy as np
import pytest

from ttw.char.comb import disable_jobs, edges, plan_cells, values_of
from ttw.check.compare import ABS_BELOW_NS, KIT_BAR
from ttw.kit import Kit, libhdr
from ttw.kit.pvt import PVT, Thresholds, shipped_for
from ttw.run.pool import run_jobs
from ttw.watch import unmet

KNOWN = {tuple(i) for i in unmet.items("disable-rule")}


def tristate_cells(kit: Kit) -> list[str]:
    f = kit.shipped_liberty(kit.ref_pvt)
    return [c for c in libhdr.cells(f)
            if any(p.get("three_state") for p in libhdr.cell_facts(f, c)["pins"].values())]


def disable_tables(kit: Kit) -> list[dict]:
    """Per (cell, pin, related_pin, table): our disable values per kit slew and the kit's table."""
    pvt = PVT.parse(kit.ref_pvt)
    ship = shipped_for(kit, pvt)
    th = Thresholds.from_header(libhdr.header(ship))
    plans = plan_cells(kit, tristate_cells(kit), [pvt], n_jobs=2)
    work = []
    for pl in plans:
        for st in pl.stims:
            if any(e[1] == "three_state_disable" for e in edges(st)):
                i1 = pl.grids[(st.pin, st.related_pin)][0]
                work += [(pl, it) for it in disable_jobs(kit, pl, th, st, [(s, [0.0]) for s in i1], False)]
    res = run_jobs([it[3] for _, it in work], n_jobs=2, label="disable")
    ours: dict = {}
    for (pl, (st, s, loads, job)), r in zip(work, res):
        for (ttype, sense, table), row in values_of(st, loads, job, r, pvt.vdd, th).items():
            d = ours.setdefault((pl.cell, st.pin, st.related_pin, table), {})
            d[s] = max(row[0], d.get(s, -np.inf))          # worst over vectors, as the builder
    out = []
    for (cell, pin, rp, table), vals in sorted(ours.items()):
        ref = [g for g in libhdr.reference_tables(ship, cell) if g["pin"] == pin and g["related_pin"] == rp
               and g["timing_type"].startswith("three_state_disable") and not g.get("when")]  # sg13g2 einvn: _rise
        if not ref or table not in ref[0]["tables"]:
            continue                                       # the kit ships no such table (sg13g2 einvn 1->Z)
        kt = ref[0]["tables"][table]
        k = np.asarray(kt["values"], float)
        o = np.array([[vals[s]] * k.shape[1] for s in kt["index_1"]])
        small = np.abs(k) < ABS_BELOW_NS
        rel = np.abs(o[~small] / k[~small] - 1)
        out.append({"cell": cell, "pin": pin, "related_pin": rp, "table": table,
                    "median": float(np.median(rel)), "worst": float(rel.max()),
                    "median_abs_ps": float(np.median(np.abs(o - k)) * 1e3),
                    "ours_ps": [round(vals[s] * 1e3, 1) for s in kt["index_1"]],
                    "kit_ps": [round(float(np.median(r)) * 1e3, 1) for r in k]})
    return out


@pytest.fixture(scope="module")
def rows():
    return {name: disable_tables(Kit.open(name)) for name in ("sky130A", "ihp-sg13g2")}


def _key(r):
    return [r["cell"], r["related_pin"], r["table"]]


def test_disable_rule_every_other_table(rows, gate):
    """Every disable table outside the unmet row meets the bar; the table count is what the kits ship."""
    allr = rows["sky130A"] + rows["ihp-sg13g2"]
    assert len(rows["sky130A"]) == 26 and len(rows["ihp-sg13g2"]) == 9
    for r in allr:
        print(f"{r['cell']:28s} {r['related_pin']:5s} {r['table']:10s} median {100 * r['median']:6.1f} % "
              f"worst {100 * r['worst']:6.1f} %  |err| {r['median_abs_ps']:5.1f} ps  ours {r['ours_ps']}  "
              f"kit {r['kit_ps']}")
    ok = [r for r in allr if r["median"] <= KIT_BAR]
    gate("three_state_disable rule, both kits", f"{len(ok)}/{len(allr)} tables, median of medians "
         f"{100 * np.median([r['median'] for r in allr]):.1f} %", f"<= {KIT_BAR:.0%} each", len(ok) == len(allr),
         unmet="disable-rule" if len(ok) < len(allr) else "")
    bad = {tuple(_key(r)): round(100 * r["median"], 1) for r in allr
           if r["median"] > KIT_BAR and tuple(_key(r)) not in KNOWN}
    assert not bad, f"disable tables over the bar outside unmet.toml disable-rule: {bad}"


def test_disable_rule_known_misses(rows):
    """unmet.toml disable-rule: its tables against the 25 % bar."""
    allr = rows["sky130A"] + rows["ihp-sg13g2"]
    miss = {tuple(_key(r)): r["median"] for r in allr if tuple(_key(r)) in KNOWN}
    assert len(miss) == len(KNOWN)
    assert all(m <= KIT_BAR for m in miss.values()), miss

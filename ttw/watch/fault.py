"""Planted faults for the regression watch: `ttw fault NAME BASELINE OUT` makes a faulty candidate.

BASELINE is a result folder (BASELINE/lib/<pvt>/<cell>.lib and, if present, BASELINE/fingerprints.csv).
Netlist and model faults re-run ngspice over the baseline's cells, PVTs and fingerprint rows (the
result cache makes the unchanged parts instant); Liberty faults edit a copy. OUT/fault.json says what
was planted and where a diff must flag it. With --cells (and --pvt) a missing BASELINE is first
made: Liberty of those cells plus the fingerprints of each cell's distinct transistors.

The kit is never edited: model faults use FaultKit, a Kit whose corner label -> model file mapping
is changed (section_map: the 'tt' label loads another section; model_files: a fixed card file per
corner; extra_lines: a `.param` line after the models).
"""
from __future__ import annotations

import json
import re
import shutil
import sys
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

from ..char import device as D
from ..char.comb import characterise, function_deck
from ..errors import TTWError
from ..kit import Kit, add_kit_argument, atomic_write_text, cache_root, spec_of_device
from ..kit.pvt import PVT
from ..liberty import read_library, write_cells, write_library
from ..run import manifest, pool
from ..run.cache import Cache, included_files, run_key
from ..run.runner import spiceinit_for
from .diff import PS, TIME_TOL
from ..run.pool import jobs_arg

FAULTS = {
    "clean": "no fault: re-run the baseline as it is (with --fresh-cache a true rerun: ngspice again)",
    "tt-is-ss": "fault 1: the 'tt' label loads the ss model section (models of the whole run)",
    "lvt": "fault 2: nfet_01v8 -> nfet_01v8_lvt in one cell's netlist (--cell); re-run",
    "card": "fault 3: another model card (ff) copied over the card file the decks include; deck text "
            "unchanged, the cache must miss; re-run",
    "swap-rise-fall": "fault 4: cell_rise and cell_fall swapped on one arc whose rise and fall differ "
                      "beyond the tolerance (Liberty edit)",
    "unit": "fault 5: time_unit 1ns -> 1ps in one cell's Liberty, values not rescaled (Liberty edit)",
    "sense": "fault 6: timing_sense flipped (positive <-> negative_unate) on one arc (Liberty edit)",
    "length": "fault 7: one transistor's L doubled in one cell's netlist (--cell, --inst); re-run",
    "sens-delay": "sensitivity: one arc's cell_rise scaled by --scale (default 1.01) (Liberty edit; --arc "
                  "RELATED_PIN and --table cell_fall etc. choose the arc and table)",
    "power-x2": "one output internal_power group's rise_power table x2 (Liberty edit; --scale sets the "
                "factor, default 2)",
    "shift-setup": "a sequential cell's setup rise_constraint table scaled by --scale (default 1.01; e.g. "
                   "1.03 for 3 %) (Liberty edit)",
    "swap-edge": "a flip-flop's active clock edge swapped: rising_edge <-> falling_edge and every "
                 "*_rising <-> *_falling constraint, clocked_on negated (Liberty edit)",
    "sens-vt0": "sensitivity: Vt0 of one nfet_01v8 fingerprint row shifted by --shift-mv (default 5) "
                "through the kit's Monte-Carlo offset parameter sw_vth0_..._mc (delvto); re-fit",
    "kit-vth": "a model drop: a copy of the kit at another PDK_ROOT whose nfet_01v8 card has delvto moved by "
               "--shift-mv (the card edited as a user would); every cell and fingerprint re-run on it",
}
ALIASES = {"1": "tt-is-ss", "2": "lvt", "3": "card", "4": "swap-rise-fall", "5": "unit", "6": "sense",
           "7": "length"}
SAMPLE_CELLS = ["sky130_fd_sc_hd__clkinv_8", "sky130_fd_sc_hd__nor3_2"]


@dataclass(frozen=True)
class FaultKit(Kit):
    """A Kit whose corner label -> models mapping is changed (the kit files are not touched)."""
    section_map: tuple = ()     # ((label, section), ...): model_line(label) loads `section`
    model_files: tuple = ()     # ((label, path), ...): model_line(label) includes this file
    extra_lines: str = ""       # appended after the models line (e.g. a `.param` override)

    @classmethod
    def of(cls, kit: Kit, **kw) -> "FaultKit":
        return cls(kit.pdk_root, kit.name, kit.library, **kw)

    def corner_models(self, corner: str) -> Path:
        files = dict(self.model_files)
        if corner in files:
            return Path(files[corner])
        return super().corner_models(dict(self.section_map).get(corner, corner))

    def model_line(self, corner: str, fast: bool = True) -> str:
        line = f".include {self.corner_models(corner)}" if fast else \
            self.full_model_line(dict(self.section_map).get(corner, corner))
        return self.runtime_line + line + ("\n" + self.extra_lines if self.extra_lines else "")


def copy_kit(kit: Kit, root: Path, cells: tuple = (), edit=None) -> Kit:
    """A copy of the kit under another PDK_ROOT, as a user would make one: the model libraries of every
    corner and everything they include, the cell netlist, the shipped Liberty of the reference PVT and,
    for a kit with its own .spiceinit, that file and its OSDI binaries. edit(relative path, text) -> text
    may change a copied text file (e.g. a model card). Kit files are copied, never linked, never moved."""
    root = Path(root)
    src = kit.pdk_root.resolve()
    need = {kit.root / f for f, _ in kit.spec.model_libs} | {kit.cell_netlist_file,
                                                             kit.shipped_liberty(kit.ref_pvt)}
    for corner in kit.spec.corners:
        try:
            text = kit.fast_model_text(corner)
        except TTWError:
            continue
        need |= {f for f in included_files(text, Path(".")) if f.is_relative_to(src)}
    if kit.spec.spiceinit:
        need.add(kit.root / kit.spec.spiceinit)
        need |= set((kit.root / "libs.tech/ngspice/osdi").glob("*.osdi"))
    for f in sorted(need):
        rel = Path(f).resolve().relative_to(src)
        dst = root / rel
        dst.parent.mkdir(parents=True, exist_ok=True)
        if edit is not None and f.suffix in (".spice", ".lib", ".sp"):
            text = Path(f).read_text()
            new = edit(str(rel), text)
            if new != text:
                dst.write_text(new)
                continue
        shutil.copy2(f, dst)
    return Kit.open(kit.name, root)


def delvto_edit(model: str, shift_v: float):
    """An edit for copy_kit: the sky130 fet subckt `model`'s delvto expression gets `shift_v +` in front
    (its threshold moves by shift_v at every geometry), as a user editing the card would do it."""
    def edit(rel: str, text: str) -> str:
        if not rel.endswith("continuous/models_fet.spice"):
            return text
        m = re.search(rf"^\.subckt\s+sky130_fd_pr__{re.escape(model)}\s.*?^\.ends", text, re.M | re.S | re.I)
        if not m:
            raise TTWError(f"subckt sky130_fd_pr__{model} not found in {rel}")
        body, n = re.subn(r"^(\+\s*delvto\s*=\s*\{)", rf"\g<1>{shift_v:+.6g}+", m.group(0), count=1, flags=re.M)
        if not n:
            raise TTWError(f"sky130_fd_pr__{model}: no delvto = {{...}} line in {rel}")
        return text[:m.start()] + body + text[m.end():]
    return edit


# --------------------------------------------------------------------------------------------- results
def baseline_contents(base: Path) -> dict:
    """{pvt: [cells]} of a result folder's lib/<pvt>/<cell>.lib files."""
    lib = Path(base) / "lib"
    if not lib.is_dir():
        raise TTWError(f"{base}: not a result folder (no lib/<pvt>/<cell>.lib); make one with "
                       "`ttw cell --out DIR` or `ttw fault ... --cells CELL...`")
    out = {}
    for d in sorted(p for p in lib.iterdir() if p.is_dir()):
        cells = sorted(f.stem for f in d.glob("*.lib"))
        if cells:
            out[d.name] = cells
    if not out:
        raise TTWError(f"{base}/lib: no Liberty files")
    return out


def cell_fingerprints(kit: Kit, cell: str, subckt: str, corners, temp: float, n_jobs=None, cache=None):
    """Fingerprints of the distinct (model, W, L) of a cell netlist text, tagged with the cell."""
    specs = []
    for f in D.netlist_fets(subckt):
        s = D.spec_for(f.model, f.w, f.l)
        if s not in specs:
            specs.append(s)
    res = D.characterise([(s, c) for s in specs for c in corners], temp, n_jobs, cache, kit, progress=False)
    df = D.to_frame(res)
    df.insert(0, "cell", cell)
    return df


def refingerprint(kit: Kit, fb, netlists: dict | None = None, n_jobs=None, cache=None):
    """The rows of a fingerprints.csv again under `kit` (cell rows from the (modified) cell netlists)."""
    import pandas as pd
    netlists = netlists or {}
    parts = []
    if "cell" in fb:     # cell-tagged rows (ttw fault's own); `ttw device` writes none (no column)
        tagged, plain = fb[fb["cell"].notna()], fb[fb["cell"].isna()]
        for (cell, temp), g in tagged.groupby(["cell", "temp_C"], sort=False):
            parts.append(cell_fingerprints(kit, cell, netlists.get(cell) or kit.cell_subckt(cell),
                                           list(dict.fromkeys(g.corner)), float(temp), n_jobs, cache))
    else:
        plain = fb
    for temp, g in plain.groupby("temp_C", sort=False):
        items = [(D.spec_for(r.device, r.W, r.L), r.corner) for r in g.itertuples()]
        parts.append(D.to_frame(D.characterise(items, float(temp), n_jobs, cache, kit, progress=False)))
    return pd.concat(parts, ignore_index=True) if parts else fb.iloc[0:0]


def write_fingerprints(df, out: Path) -> Path:
    p = Path(out) / "fingerprints.csv"
    df.to_csv(p, index=False, float_format="%.6g")
    return p


def has_power(base: Path) -> bool:
    """Whether a result folder's Liberty carries internal_power (a re-run fault then characterises it too)."""
    return any("internal_power" in f.read_text() for f in _lib_files(base))


def make_result(kit: Kit, contents: dict, out: Path, netlists: dict | None = None, fingerprints=None,
                n_jobs=None, cache=None, power: bool = False) -> Path:
    """Characterise {pvt: [cells]} into out/lib/<pvt>/<cell>.lib; fingerprints: a DataFrame of rows to
    redo (see refingerprint), True for the cell-tagged fingerprints of every cell, None for none;
    power: internal power too (ttw.char.power)."""
    out = Path(out)
    manifest.reset()
    if (out / "lib").exists():
        shutil.rmtree(out / "lib")
    (out / "fingerprints.csv").unlink(missing_ok=True)
    out.mkdir(parents=True, exist_ok=True)
    by_cells: dict = {}
    for pvt, cells in contents.items():
        by_cells.setdefault(tuple(cells), []).append(PVT.parse(pvt))
    for cells, pvts in by_cells.items():
        res = characterise(kit, list(cells), pvts, n_jobs=n_jobs, cache=cache, netlists=netlists, power=power)
        write_cells(kit, res, out, comment=manifest.liberty_comment(kit))
    if fingerprints is True:
        import pandas as pd
        parts = []
        pvts = [PVT.parse(p) for p in contents]
        cells = list(dict.fromkeys(c for cs in contents.values() for c in cs))
        for temp in dict.fromkeys(p.temp for p in pvts):
            corners = list(dict.fromkeys(p.corner for p in pvts if p.temp == temp))
            for cell in cells:
                parts.append(cell_fingerprints(kit, cell, (netlists or {}).get(cell) or kit.cell_subckt(cell),
                                               corners, temp, n_jobs, cache))
        write_fingerprints(pd.concat(parts, ignore_index=True), out)
    elif fingerprints is not None:
        write_fingerprints(refingerprint(kit, fingerprints, netlists, n_jobs, cache), out)
    manifest.write_manifest(out, kit, list(contents), sorted({c for cs in contents.values() for c in cs}),
                            {"command": "ttw fault (make_result)"})
    return out


def make_baseline(cells=SAMPLE_CELLS, pvts=None, out="baseline", kit: Kit | None = None,
                  n_jobs=None, cache=None, power: bool = False) -> Path:
    kit = kit or Kit.sky130()
    pvts = pvts or (kit.ref_pvt,)
    return make_result(kit, {p: sorted(cells) for p in pvts}, Path(out), fingerprints=True,
                       n_jobs=n_jobs, cache=cache, power=power)


def _base_fp(base: Path):
    p = Path(base) / "fingerprints.csv"
    if not p.is_file():
        return None
    import pandas as pd
    return pd.read_csv(p)


def copy_result(base: Path, out: Path) -> None:
    base, out = Path(base), Path(out)
    if (out / "lib").exists():
        shutil.rmtree(out / "lib")
    out.mkdir(parents=True, exist_ok=True)
    shutil.copytree(base / "lib", out / "lib")
    for name in ("fingerprints.csv", "manifest.json"):   # a Liberty-edit fault keeps the provenance
        if (base / name).is_file():
            shutil.copy2(base / name, out / name)
        else:
            (out / name).unlink(missing_ok=True)


# --------------------------------------------------------------------------------------------- netlists
NFET = "sky130_fd_pr__nfet_01v8"


def lvt_netlist(subckt: str) -> str:
    new, n = re.subn(rf"(?<=\s){NFET}(?=\s|$)", NFET + "_lvt", subckt, flags=re.M)
    if not n:
        raise TTWError(f"no {NFET} in {subckt.split()[1]}")
    return new


def length_netlist(subckt: str, inst: str | None = None) -> tuple[str, str, str]:
    """(new subckt, instance, its gate net): L of `inst` (default the first transistor) doubled,
    written in the netlist's own number form (l=150000u -> l=300000u)."""
    lines = subckt.splitlines(keepends=True)
    for k, line in enumerate(lines):
        t = line.split()
        if len(t) < 6 or t[0][0] not in "Xx" or ("fet" not in t[5] and spec_of_device(t[5]) is None) \
                or (inst and t[0] != inst):
            continue
        m = re.search(r"(?i)(\bl=)([-+0-9.eE]+)([a-z]*)", line)
        if not m:
            continue
        v = float(m.group(2)) * 2
        lines[k] = line[:m.start()] + f"{m.group(1)}{v:.10g}{m.group(3)}" + line[m.end():]
        return "".join(lines), t[0], t[2]
    raise TTWError(f"no transistor {inst or ''} with l= in {subckt.split()[1]}")


def _pick_cell(contents: dict, cell: str | None, need: str | None = None, kit: Kit | None = None) -> str:
    cells = sorted({c for cs in contents.values() for c in cs})
    if cell:
        if cell not in cells:
            raise TTWError(f"cell {cell} not in the baseline (has {' '.join(cells)})")
        return cell
    if need:
        kit = kit or Kit.sky130()
        for c in cells:
            if re.search(rf"\s{need}(\s|$)", kit.cell_subckt(c), re.M):
                return c
        raise TTWError(f"no baseline cell uses {need}")
    return cells[0]


# --------------------------------------------------------------------------------------------- liberty
def _lib_files(out: Path, cell: str | None = None) -> list[Path]:
    fs = sorted((Path(out) / "lib").glob("*/*.lib"))
    return [f for f in fs if cell is None or f.stem == cell]


def _rewrite(path: Path, edit) -> dict:
    """Read a Liberty file, let edit(cells) change the model, write it back in the file's units."""
    lib = read_library(path)
    info = edit(lib.cells)
    if info is None:
        return None
    h = lib.header
    write_library(path, lib, time_unit=h.get("source_time_unit"),
                  capacitive_load_unit=h.get("source_capacitive_load_unit"))
    return info


def _arc_id(pvt, cell, a) -> dict:
    return {"pvt": pvt, "cell": cell, "related_pin": a.related_pin, "pin": a.pin,
            "timing_type": a.timing_type, "timing_sense": a.timing_sense, "when": a.when}


def _differs(r, f) -> bool:
    import numpy as np
    r, f = np.asarray(r, float) * PS, np.asarray(f, float) * PS
    return bool(np.any(np.abs(r - f) > np.maximum(TIME_TOL.abs, TIME_TOL.rel * np.abs(r))))


def swap_rise_fall(out: Path, cell: str | None = None) -> dict:
    for f in _lib_files(out, cell):
        def edit(cells):
            for c in cells:
                for a in sorted(c.arcs, key=lambda a: a.when is not None):
                    r, fl = a.tables.get("cell_rise"), a.tables.get("cell_fall")
                    if r and fl and not r.scalar and not fl.scalar and r.grid() == fl.grid() \
                            and _differs(r.values, fl.values):
                        a.tables["cell_rise"], a.tables["cell_fall"] = fl, r
                        return _arc_id(f.parent.name, c.name, a)
            return None
        info = _rewrite(f, edit)
        if info:
            return {"arcs": [info], "cells": [info["cell"]]}
    raise TTWError("no arc whose cell_rise and cell_fall differ beyond the tolerance")


def flip_sense(out: Path, cell: str | None = None) -> dict:
    flip = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}
    for f in _lib_files(out, cell):
        def edit(cells):
            for c in cells:
                for a in c.arcs:
                    if a.timing_sense in flip:
                        info = _arc_id(f.parent.name, c.name, a)
                        a.timing_sense = flip[a.timing_sense]
                        info["new_timing_sense"] = a.timing_sense
                        return info
            return None
        info = _rewrite(f, edit)
        if info:
            return {"arcs": [info], "cells": [info["cell"]]}
    raise TTWError("no unate arc to flip")


def scale_power(out: Path, scale: float = 2.0, cell: str | None = None, table: str = "rise_power") -> dict:
    """One output internal_power group's `table` scaled (the first group of the first file that has one)."""
    for f in _lib_files(out, cell):
        def edit(cells):
            for c in cells:
                for ip in c.internal_power:
                    t = ip.tables.get(table)
                    if ip.related_pin and t is not None and not t.scalar:
                        t.values = [[x * scale for x in r] for r in t.values]
                        return {"pvt": f.parent.name, "cell": c.name, "related_pin": ip.related_pin, "pin": ip.pin,
                                "timing_type": "internal_power", "when": ip.when, "table": table, "scale": scale}
            return None
        info = _rewrite(f, edit)
        if info:
            return {"arcs": [info], "cells": [info["cell"]]}
    raise TTWError(f"no output internal_power group with a {table} table")


def scale_arc(out: Path, scale: float, cell: str | None = None, table: str = "cell_rise",
              timing_prefix: str | None = None, related_pin: str | None = None) -> dict:
    """The first arc with `table` (and a timing_type starting with timing_prefix, and related_pin if given)
    scaled by `scale`."""
    for f in _lib_files(out, cell):
        def edit(cells):
            for c in cells:
                for a in c.arcs:
                    if timing_prefix and not (a.timing_type or "").startswith(timing_prefix):
                        continue
                    if related_pin and a.related_pin != related_pin:
                        continue
                    t = a.tables.get(table)
                    if t is not None and not t.scalar:
                        t.values = [[x * scale for x in r] for r in t.values]
                        return dict(_arc_id(f.parent.name, c.name, a), table=table, scale=scale)
            return None
        info = _rewrite(f, edit)
        if info:
            return {"arcs": [info], "cells": [info["cell"]]}
    raise TTWError(f"no arc with a {table} table" + (f" and a {timing_prefix}* timing_type" if timing_prefix else "")
                   + (f" related to pin {related_pin}" if related_pin else "") + (f" in {cell}" if cell else ""))


_EDGE = {"rising": "falling", "falling": "rising"}


def swap_edge(out: Path, cell: str | None = None) -> dict:
    """A flip-flop's clock edge swapped in its Liberty: timing types *_rising <-> *_falling (rising_edge
    <-> falling_edge) and clocked_on negated."""
    for f in _lib_files(out, cell):
        def edit(cells):
            for c in cells:
                ffs = [s for s in c.sequential if s.kind == "ff"]
                if not ffs:
                    continue
                arcs = []
                for a in c.arcs:
                    tt = a.timing_type or ""
                    head, _, tail = tt.rpartition("_")
                    if tail in _EDGE or tt in ("rising_edge", "falling_edge"):
                        new = {"rising_edge": "falling_edge", "falling_edge": "rising_edge"}.get(tt) \
                            or f"{head}_{_EDGE[tail]}"
                        arcs.append(dict(_arc_id(f.parent.name, c.name, a), new_timing_type=new))
                        a.timing_type = new
                for s in ffs:
                    s.clocked_on = s.clocked_on[1:] if s.clocked_on.startswith("!") else f"!{s.clocked_on}"
                return {"arcs": arcs, "cells": [c.name], "clocked_on": ffs[0].clocked_on}
            return None
        info = _rewrite(f, edit)
        if info:
            return info
    raise TTWError("no flip-flop in the result folder")


SMALLER = {"s": "ms", "ms": "us", "us": "ns", "ns": "ps", "ps": "fs"}


def unit_off(out: Path, cell: str | None = None) -> dict:
    f = _lib_files(out, cell)[0]
    text = f.read_text()
    m = re.search(r'^(\s*time_unit\s*:\s*")(\d*\.?\d*)([a-z]+)(")', text, re.M)
    if not m or m.group(3) not in SMALLER:
        raise TTWError(f"{f}: no time_unit to change")
    new = f"{m.group(2)}{SMALLER[m.group(3)]}"
    atomic_write_text(f, text[:m.start()] + m.group(1) + new + m.group(4) + text[m.end():])
    return {"cells": [f.stem], "pvt": f.parent.name, "time_unit": [m.group(2) + m.group(3), new]}


# --------------------------------------------------------------------------------------------- models
def card_path(kit: Kit, corner: str) -> Path:
    """Fixed location of the fault-3 card: the same deck text in every run, so the cache can be seen
    to miss on the card's content alone (and to hit again on a later run with the same content)."""
    return cache_root() / "fault_cards" / f"{kit.name}_{corner}.spice"


def plant_card(kit: Kit, contents: dict, corner: str = "tt", source: str = "ff") -> tuple[FaultKit, dict]:
    """Write the card with the `corner` models, render a deck, copy the `source` card over it, render
    again: same deck text, another cache key."""
    card = card_path(kit, corner)
    fk = FaultKit.of(kit, model_files=((corner, str(card)),))
    pvt = next(PVT.parse(p) for p in contents if PVT.parse(p).corner == corner)
    cell = contents[pvt.name][0]
    atomic_write_text(card, f"* model card: {corner}\n.include {kit.corner_models(corner)}\n")
    deck0 = function_deck(fk, cell, pvt)[0]
    key0 = run_key(deck0, spiceinit_for(deck0))
    atomic_write_text(card, f"* model card: {corner}\n.include {kit.corner_models(source)}\n")
    deck1 = function_deck(fk, cell, pvt)[0]
    key1 = run_key(deck1, spiceinit_for(deck1))
    return fk, {"card": str(card), "copied_from": source, "deck_unchanged": deck0 == deck1,
                "key_changed": key0 != key1, "key_before": key0[:16], "key_after": key1[:16]}


def delvto_factor(kit: Kit, model: str, w: float, l: float) -> float:
    """delvto / swx_vth of a sky130 fet subckt (the kit's geometry scaling of its vth offset)."""
    text = (kit.model_lib.parent / "continuous" / "models_fet.spice").read_text()
    m = re.search(rf"^\.subckt\s+sky130_fd_pr__{re.escape(model)}\s.*?^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise TTWError(f"subckt sky130_fd_pr__{model} not found in models_fet.spice")
    d = re.search(r"^\+\s*delvto\s*=\s*\{swx_vth\*(.*)\}\s*$", m.group(0), re.M)
    if not d:
        raise TTWError(f"sky130_fd_pr__{model}: no delvto = {{swx_vth*...}} line")
    expr = d.group(1)
    if not re.fullmatch(r"[\d.\s*/+()\-wl]+", expr):
        raise TTWError(f"unexpected delvto expression {expr}")
    return float(eval(expr, {"__builtins__": {}}, {"w": w, "l": l}))


def vt0_shift_kit(kit: Kit, model: str, w: float, l: float, shift_v: float) -> FaultKit:
    """A kit whose decks set the model's Monte-Carlo vth offset so that delvto = shift_v for (w, l)."""
    x = shift_v / delvto_factor(kit, model, w, l)
    return FaultKit.of(kit, extra_lines=f".param sw_vth0_sky130_fd_pr__{model}_mc = {x:.8g}")


def shift_vt0(kit: Kit, out: Path, shift_mv: float, cell: str | None = None, n_jobs=None, cache=None) -> dict:
    """Re-fingerprint one nfet_01v8 row of out/fingerprints.csv with its vth offset by shift_mv."""
    import pandas as pd
    fp = _base_fp(out)
    if fp is None:
        raise TTWError(f"{out}: no fingerprints.csv")
    rows = fp[(fp.device == "nfet_01v8") & ((fp["cell"] == cell) if cell and "cell" in fp else True)]
    if rows.empty:
        raise TTWError("no nfet_01v8 fingerprint row")
    k = rows.index[0]
    r = fp.loc[k]
    fk = vt0_shift_kit(kit, "nfet_01v8", float(r.W), float(r.L), shift_mv * 1e-3)
    new = D.to_frame(D.characterise([(D.spec_for(r.device, r.W, r.L), r.corner)], float(r.temp_C),
                                    n_jobs, cache, fk, progress=False)).iloc[0]
    for c in new.index:
        if c in fp.columns:
            if pd.api.types.is_integer_dtype(fp[c]) and isinstance(new[c], float):
                fp[c] = fp[c].astype(float)   # a column the CSV wrote as whole numbers (Term_V_m_s)
            fp.at[k, c] = new[c]
    write_fingerprints(fp, out)
    return {"cells": [r.get("cell")] if "cell" in fp else [], "row": int(k), "device": r.device,
            "W": float(r.W), "L": float(r.L), "shift_mV": shift_mv,
            "Vt0_before": float(r.Vt0), "Vt0_after": float(new.Vt0)}


# --------------------------------------------------------------------------------------------- driver
def _tt_cells(contents: dict) -> list[str]:
    """Cells at a PVT of the 'tt' corner label (tt_025C_1v80, typ_1p20V_25C ...)."""
    return sorted({c for p, cs in contents.items() if PVT.parse(p).corner == "tt" for c in cs})


def make_fault(name: str, baseline, out, cell: str | None = None, inst: str | None = None,
               n_jobs=None, fresh_cache: bool = False, scale: float | None = None, shift_mv: float = 5.0,
               kit: Kit | None = None, cache=None, related_pin: str | None = None,
               table: str | None = None) -> dict:
    """Make the candidate OUT from BASELINE with fault `name`; returns (and writes OUT/fault.json)
    what was planted and where. sens-delay: related_pin / table choose the arc and its table."""
    name = ALIASES.get(name, name)
    if name not in FAULTS:
        raise TTWError(f"unknown fault {name}; known: {' '.join(FAULTS)}")
    t0 = time.time()
    base, final = Path(baseline), Path(out)
    if base.resolve() == final.resolve():
        raise TTWError("OUT must differ from BASELINE")
    # built in a temporary folder beside OUT and renamed at the end: an error leaves OUT as it was
    out = final.with_name(f".{final.name}.partial")
    shutil.rmtree(out, ignore_errors=True)
    try:
        info = _make_fault(name, base, out, cell, inst, n_jobs, fresh_cache, scale, shift_mv, kit, cache, t0,
                           related_pin, table)
    except BaseException:
        shutil.rmtree(out, ignore_errors=True)
        raise
    if final.exists():
        shutil.rmtree(final)
    out.rename(final)
    return info


def _make_fault(name, base: Path, out: Path, cell, inst, n_jobs, fresh_cache, scale, shift_mv, kit, cache,
                t0, related_pin=None, table=None) -> dict:
    kit = kit or Kit.sky130()
    contents = baseline_contents(base)
    fb = _base_fp(base)
    tmp = None
    if fresh_cache and cache is None:
        tmp = tempfile.TemporaryDirectory(prefix="ttw_fresh_cache_")
        cache = Cache(Path(tmp.name))
    info: dict = {"fault": name, "description": FAULTS[name], "baseline": str(base)}
    all_cells = sorted({c for cs in contents.values() for c in cs})
    pw = has_power(base)
    try:
        if name == "clean":
            make_result(kit, contents, out, fingerprints=fb, n_jobs=n_jobs, cache=cache, power=pw)
            info["cells"] = []
        elif name == "tt-is-ss":
            fk = FaultKit.of(kit, section_map=(("tt", "ss"),))
            make_result(fk, contents, out, fingerprints=fb, n_jobs=n_jobs, cache=cache, power=pw)
            info["cells"] = _tt_cells(contents)
        elif name == "lvt":
            c = _pick_cell(contents, cell, NFET, kit)
            make_result(kit, contents, out, netlists={c: lvt_netlist(kit.cell_subckt(c))},
                        fingerprints=fb, n_jobs=n_jobs, cache=cache, power=pw)
            info["cells"] = [c]
        elif name == "card":
            fk, card = plant_card(kit, contents)
            make_result(fk, contents, out, fingerprints=fb, n_jobs=n_jobs, cache=cache, power=pw)
            card["runs_last_batch"] = pool.LAST_STATS.runs
            info.update(card)
            info["cells"] = _tt_cells(contents)
        elif name == "length":
            c = _pick_cell(contents, cell)
            sub, x, gate = length_netlist(kit.cell_subckt(c), inst)
            make_result(kit, contents, out, netlists={c: sub}, fingerprints=fb, n_jobs=n_jobs, cache=cache, power=pw)
            info.update(cells=[c], inst=x, gate=gate)
        elif name == "sens-vt0":
            copy_result(base, out)
            info.update(shift_vt0(kit, out, shift_mv, cell, n_jobs, cache))
        elif name == "kit-vth":
            with tempfile.TemporaryDirectory(prefix="ttw_kit_copy_") as root:
                ck = copy_kit(kit, Path(root), edit=delvto_edit("nfet_01v8", shift_mv * 1e-3))
                make_result(ck, contents, out, fingerprints=True if fb is not None else None, n_jobs=n_jobs,
                            cache=cache)
            info.update(cells=all_cells, device="nfet_01v8", shift_mV=shift_mv)
        else:
            copy_result(base, out)
            if name == "swap-rise-fall":
                info.update(swap_rise_fall(out, cell))
            elif name == "sense":
                info.update(flip_sense(out, cell))
            elif name == "unit":
                info.update(unit_off(out, cell or all_cells[0]))
            elif name == "sens-delay":
                info.update(scale_arc(out, 1.01 if scale is None else scale, cell, table or "cell_rise",
                                      related_pin=related_pin))
            elif name == "power-x2":
                info.update(scale_power(out, 2.0 if scale is None else scale, cell))
            elif name == "shift-setup":
                info.update(scale_arc(out, 1.01 if scale is None else scale, cell, "rise_constraint", "setup_"))
            elif name == "swap-edge":
                info.update(swap_edge(out, cell))
    finally:
        if tmp is not None:
            tmp.cleanup()
    info["seconds"] = round(time.time() - t0, 1)
    (out / "fault.json").write_text(json.dumps(info, indent=1, default=str) + "\n")
    return info


def add_arguments(p) -> None:
    import argparse
    p.formatter_class = argparse.RawDescriptionHelpFormatter
    p.epilog = "faults (NAME, or 1-7):\n" + "\n".join(f"  {k:15s} {v}" for k, v in FAULTS.items())
    p.add_argument("name", metavar="NAME", choices=list(FAULTS) + list(ALIASES),
                   help="fault to plant (listed below)")
    p.add_argument("baseline", type=Path, help="baseline result folder")
    p.add_argument("out", type=Path, help="candidate result folder to write")
    p.add_argument("--cell", default=None, help="cell to plant a one-cell fault in (default: the first "
                   "baseline cell that fits)")
    p.add_argument("--inst", default=None, help="fault 'length': transistor instance (default the first)")
    p.add_argument("--scale", type=float, default=None, help="sens-delay, shift-setup: factor (default 1.01); "
                   "power-x2: factor (default 2)")
    p.add_argument("--arc", default=None, metavar="RELATED_PIN",
                   help="sens-delay: the arc related to this input pin (default the cell's first arc)")
    p.add_argument("--table", default=None, choices=("cell_rise", "cell_fall", "rise_transition", "fall_transition"),
                   help="sens-delay: the table scaled (default cell_rise)")
    p.add_argument("--shift-mv", type=float, default=5.0, help="sens-vt0, kit-vth: delvto shift in mV (default 5)")
    p.add_argument("--cells", nargs="+", default=None, metavar="CELL",
                   help="make BASELINE first (Liberty + cell fingerprints) if it does not exist")
    p.add_argument("--pvt", nargs="+", default=None, metavar="PVT",
                   help="PVTs of a baseline made with --cells (default the kit's typical point)")
    add_kit_argument(p)
    p.add_argument("--fresh-cache", action="store_true",
                   help="run ngspice again in a private, empty result cache (rerun noise)")
    p.add_argument("-j", "--jobs", type=jobs_arg, default=None, help="ngspice processes")


def run(args) -> int:
    if args.cells and not (args.baseline / "lib").is_dir():
        t0 = time.time()
        make_baseline(args.cells, args.pvt, args.baseline, kit=Kit.open(args.kit), n_jobs=args.jobs)
        print(f"baseline {args.baseline} made in {time.time() - t0:.0f} s", file=sys.stderr)
    info = make_fault(args.name, args.baseline, args.out, cell=args.cell, inst=args.inst, n_jobs=args.jobs,
                      fresh_cache=args.fresh_cache, scale=args.scale, shift_mv=args.shift_mv,
                      kit=Kit.open(args.kit), related_pin=args.arc, table=args.table)
    print(json.dumps(info, indent=1, default=str))
    return 0

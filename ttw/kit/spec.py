"""Kit discovery: where the models, cell netlists and shipped Liberty files of a process kit lie.

The kit is read where it lies ($PDK_ROOT, default /opt/pdk). Nothing is copied into the repository;
the per-corner model files of point 2 (fast loading) are generated into the cache folder.
"""
from __future__ import annotations

import hashlib
import os
import re
from dataclasses import dataclass
from functools import cached_property
from pathlib import Path

from ..errors import KitError

CORNERS = ("tt", "ff", "ss", "sf", "fs")


@dataclass(frozen=True)
class DeviceClass:
    """Sweep description of one transistor of a kit (data, read by ttw.char.device)."""
    polarity: str        # nmos | pmos
    l_min: float         # um: the default L of a fingerprint (the smallest legal L)
    vdd: float           # V: sweep supply
    vgs_step: float      # V, Id-Vgs sweeps
    vds_step: float      # V, Id-Vds family
    fam: tuple           # (lo, hi, step) |Vgs| of the Id-Vds family


_SKY_1V8 = dict(vdd=1.8, vgs_step=0.01, vds_step=0.02, fam=(0.6, 1.8, 0.3))
_SKY_5V = dict(vdd=5.0, vgs_step=0.025, vds_step=0.025, fam=(1.0, 5.0, 1.0))
_IHP_LV = dict(vdd=1.2, vgs_step=0.01, vds_step=0.02, fam=(0.4, 1.2, 0.2))
_IHP_HV = dict(vdd=3.3, vgs_step=0.025, vds_step=0.025, fam=(1.3, 3.3, 0.5))


@dataclass(frozen=True)
class KitSpec:
    """Everything the bench needs to know about one kit. Kit support is this data, not code.

    model_libs: (file under the kit root, section name with {corner}) per model library; one
      per-corner fast file holds every library's section.
    pvt_corner: the kit's PVT-name process words -> our corner labels (the model sections).
    supplies: supply / bulk pin name -> the net the decks tie it to.
    aux_supplies: further supply pins only some cells have (sky130's KAPWR, LOWLVPWR, VPWRIN), same form;
      a deck ties a cell's pin to it only where the cell has that pin, so other cells' decks are unchanged.
    device_prefix: prefix of the transistor subcircuit names as the netlists write them.
    length_unit: suffix of W/L in the device decks ("" under the sky130 `.option scale=1u`, "u" else).
    netlist_scale_um: factor from a netlist's W/L number (spice_number) to um.
    spiceinit: the kit's own .spiceinit (copied beside each deck at run time), or None for the runner's.
    """
    name: str
    library: str
    model_libs: tuple
    liberty: str                        # file name of the shipped Liberty, {library} {pvt}
    ref_pvt: str                        # the reference PVT (typical, nominal supply)
    supplies: tuple
    device_prefix: str
    devices: tuple                      # ((short name, DeviceClass), ...)
    inv_pair: tuple                     # (nfet, pfet) of the library's inverters (DC transfer extra)
    length_unit: str = ""
    netlist_scale_um: float = 1.0
    spiceinit: str | None = None
    pvt_corner: tuple = ()
    corners: tuple = CORNERS
    fet_pattern: str = r"[np]fet"       # after device_prefix: what a transistor model name looks like
    # FO4 flavour inverters (ttw.char.fo4): ((flavour, supply domain (vmin, vmax) V, area estimate um2), ...),
    # the deck file holding their subcircuits, and the kit cell whose grids and pg_pins they reuse
    fo4: tuple = ()
    fo4_template: str = ""
    fo4_grid_cell: str = ""
    sample_cells: tuple = ()            # the sample `ttw cell` characterises by default
    vdd_nominal: float = 1.8            # V: the core supply the settling hold is scaled from (cell.py)
    aux_supplies: tuple = ()
    # the suffixes a cell netlist leaves off a diode's perimeter and area (sky130 hd: `perim=2.64e+06
    # area=4.347e+11` beside `w=480000u`, i.e. um and pm^2 in the file's own convention; read bare, diode_2's
    # pin came out at 4.3e8 pF; with u / p, 0.52 fF), or () where the netlists give units
    diode_units: tuple = ()
    # ((model name a netlist instantiates, model file under the kit root), ...): files a deck includes only
    # when its cell uses that model (sg13g2 antennanp's dantenna / dpantenna: libs.tech/ngspice/models/
    # diodes.lib, which the MOS sections do not load)
    extra_models: tuple = ()

    def supply_pins(self, pins) -> tuple[tuple[str, ...], tuple[str, ...]]:
        """(pins at VDD, pins at 0 V) of one cell's pin list, in this spec's order (supplies, then
        aux_supplies): sky130 (VPWR, VPB) / (VGND, VNB) for a core cell, plus KAPWR for the keep-alive
        buffers; a cell without VNB (lsbuf_lh_isowell_tap) gets (VGND,)."""
        have = set(pins)
        both = tuple(self.supplies) + tuple(self.aux_supplies)
        return (tuple(p for p, n in both if n == "vdd" and p in have),
                tuple(p for p, n in both if n != "vdd" and p in have))


SKY130 = KitSpec(
    name="sky130A", library="sky130_fd_sc_hd",
    model_libs=(("libs.tech/combined/sky130.lib.spice", "{corner}"),),
    liberty="{library}__{pvt}.lib", ref_pvt="tt_025C_1v80",
    supplies=(("VPWR", "vdd"), ("VPB", "vdd"), ("VGND", "0"), ("VNB", "0")),
    # the lpflow cells' other supplies: the kit's voltage_map puts KAPWR, LOWLVPWR and VPWRIN at the PVT's
    # VDD in every one of the 16 shipped hd files (checked 2026-12-16), so the decks tie them to vdd
    aux_supplies=(("KAPWR", "vdd"), ("LOWLVPWR", "vdd"), ("VPWRIN", "vdd")),
    diode_units=("u", "p"),
    device_prefix="sky130_fd_pr__",
    devices=tuple((n, DeviceClass(p, l, **v)) for n, p, l, v in (
        ("nfet_01v8", "nmos", 0.15, _SKY_1V8), ("nfet_01v8_lvt", "nmos", 0.15, _SKY_1V8),
        ("pfet_01v8", "pmos", 0.15, _SKY_1V8), ("pfet_01v8_lvt", "pmos", 0.35, _SKY_1V8),
        ("pfet_01v8_hvt", "pmos", 0.15, _SKY_1V8), ("nfet_g5v0d10v5", "nmos", 0.5, _SKY_5V),
        ("pfet_g5v0d10v5", "pmos", 0.5, _SKY_5V))),
    inv_pair=("nfet_01v8", "pfet_01v8_hvt"),
    pvt_corner=(("tt", "tt"), ("ff", "ff"), ("ss", "ss"), ("sf", "sf"), ("fs", "fs")),
    # area: an ESTIMATE (no layout exists); see ttw/char/flavours.py
    fo4=(("svt", (0.0, 2.5), 3.7536), ("lvt", (0.0, 2.5), 5.0048), ("hvt", (0.0, 2.5), 3.7536),
         ("5v", (2.5, 99.0), 11.2608)),
    fo4_template="fo4_inv", fo4_grid_cell="sky130_fd_sc_hd__inv_1",
    sample_cells=("sky130_fd_sc_hd__a2bb2o_1", "sky130_fd_sc_hd__mux2i_1", "sky130_fd_sc_hd__fa_2",
                  "sky130_fd_sc_hd__ebufn_4", "sky130_fd_sc_hd__nor3_2", "sky130_fd_sc_hd__o311ai_1",
                  "sky130_fd_sc_hd__clkinv_8"),
)

SG13G2 = KitSpec(
    name="ihp-sg13g2", library="sg13g2_stdcell",
    # PSP 103.6 through OSDI (loaded by the kit's .spiceinit); lv and hv MOS corner files
    model_libs=(("libs.tech/ngspice/models/cornerMOSlv.lib", "mos_{corner}"),
                ("libs.tech/ngspice/models/cornerMOShv.lib", "mos_{corner}")),
    liberty="{library}_{pvt}.lib", ref_pvt="typ_1p20V_25C",
    supplies=(("VDD", "vdd"), ("VSS", "0")),
    device_prefix="",
    # L: the cells' 0.13 um for lv; hv: the model's minimum (nmos 0.45, pmos 0.40 um, cornerMOShv.lib)
    devices=tuple((n, DeviceClass(p, l, **v)) for n, p, l, v in (
        ("sg13_lv_nmos", "nmos", 0.13, _IHP_LV), ("sg13_lv_pmos", "pmos", 0.13, _IHP_LV),
        ("sg13_hv_nmos", "nmos", 0.45, _IHP_HV), ("sg13_hv_pmos", "pmos", 0.40, _IHP_HV))),
    inv_pair=("sg13_lv_nmos", "sg13_lv_pmos"),
    length_unit="u", netlist_scale_um=1e6, vdd_nominal=1.2,
    # lv: the sg13g2_inv_1 footprint (same devices); hv: an ESTIMATE, twice that (thick-oxide spacing and
    # 0.40 / 0.45 um gates). Both run at the core PVTs (hv devices take up to 3.3 V, lv up to 1.65 V).
    fo4=(("lv", (0.0, 1.7), 5.4432), ("hv", (0.0, 3.6), 10.8864)),
    fo4_template="fo4_inv_sg13g2", fo4_grid_cell="sg13g2_inv_1",
    spiceinit="libs.tech/ngspice/.spiceinit",
    pvt_corner=(("typ", "tt"), ("fast", "ff"), ("slow", "ss")),
    fet_pattern=r"sg13_(?:lv|hv)_[np]mos",
    extra_models=(("dantenna", "libs.tech/ngspice/models/diodes.lib"),
                  ("dpantenna", "libs.tech/ngspice/models/diodes.lib")),
    # the nearest sg13g2 cell to each of the seven sky130 hd sample cells (reports/sg13g2.md says why):
    # clkinv_8 -> inv_8, nor3_2 -> nor3_2, mux2i_1 -> mux2_1 (no mux2i), ebufn_4 -> ebufn_4,
    # o311ai_1 -> o21ai_1 (the only OAI), a2bb2o_1 -> a21o_1 (buffered AND-OR) and a22oi_1 (4-input
    # AND-OR), fa_2 -> xor2_1 (no adder: the non-unate XOR arcs of the sum); ebufn_4 -> ebufn_2 (the
    # kit has ebufn_4 too; ebufn_2's load grid ends at 0.6 pF, not 1.2 pF: half the three-state decks'
    # hold, the longest decks of the sample, at six PVTs)
    sample_cells=("sg13g2_inv_8", "sg13g2_nor3_2", "sg13g2_mux2_1", "sg13g2_ebufn_2", "sg13g2_o21ai_1",
                  "sg13g2_a21o_1", "sg13g2_a22oi_1", "sg13g2_xor2_1"),
)

KITS = {k.name: k for k in (SKY130, SG13G2)}
ALIASES = {"sky130": "sky130A", "sg13g2": "ihp-sg13g2", "ihp": "ihp-sg13g2"}
#: every kit's supply pins (the names do not collide between kits)
SUPPLIES = {p: n for k in KITS.values() for p, n in tuple(k.supplies) + tuple(k.aux_supplies)}
#: a deck line naming the kit whose run-time set-up (.spiceinit, environment) the deck needs
RUNTIME_TAG = "* ttw runtime:"


def kit_spec(name: str) -> KitSpec:
    n = ALIASES.get(name, name)
    if n not in KITS:
        raise KitError(f"unknown kit '{name}' (known: {' '.join(KITS)})")
    return KITS[n]


def spec_of_device(model: str) -> tuple[KitSpec, str] | None:
    """(kit, short name) of a transistor model name as a netlist writes it, or None."""
    for k in KITS.values():
        if model.lower().startswith(k.device_prefix) and \
                re.match(rf"{k.device_prefix}{k.fet_pattern}", model, re.I):
            return k, model[len(k.device_prefix):]
    return None


def cache_root() -> Path:
    """Cache folder outside the repository: $TTW_CACHE, else $XDG_CACHE_HOME/ttw, else ~/.cache/ttw."""
    env = os.environ.get("TTW_CACHE")
    if env:
        return Path(env)
    return Path(os.environ.get("XDG_CACHE_HOME", Path.home() / ".cache")) / "ttw"


def _must_exist(p: Path, what: str) -> Path:
    if not p.exists():
        raise KitError(f"{what} not found: {p}")
    return p


def atomic_write_text(path: Path, text: str) -> None:
    """Write via a unique temporary file and rename: readers never see a partial file. A failure (disk
    full, read-only folder) leaves no temporary file and is one error naming the path."""
    path = Path(path)
    tmp = path.with_name(f".{path.name}.{os.getpid()}.{os.urandom(4).hex()}.tmp")
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        with open(tmp, "w") as f:
            f.write(text)
            f.flush()
            os.fsync(f.fileno())
        os.replace(tmp, path)
    except OSError as e:
        try:
            tmp.unlink()
        except OSError:
            pass
        raise KitError(f"cannot write {path}: {e.strerror or e}") from None


@dataclass(frozen=True)
class Kit:
    pdk_root: Path
    name: str = "sky130A"
    library: str = "sky130_fd_sc_hd"

    @classmethod
    def open(cls, name: str = "sky130A", pdk_root: str | os.PathLike | None = None) -> "Kit":
        """The kit `name` (sky130A, ihp-sg13g2; aliases sky130, sg13g2) under PDK_ROOT."""
        spec = kit_spec(name)
        root = Path(pdk_root or os.environ.get("PDK_ROOT") or "/opt/pdk")
        kit = cls(root, spec.name, spec.library)
        _must_exist(kit.root, f"kit folder (PDK_ROOT/{spec.name})")
        return kit

    @classmethod
    def sky130(cls, pdk_root: str | os.PathLike | None = None) -> "Kit":
        return cls.open("sky130A", pdk_root)

    @classmethod
    def sg13g2(cls, pdk_root: str | os.PathLike | None = None) -> "Kit":
        return cls.open("ihp-sg13g2", pdk_root)

    @property
    def spec(self) -> KitSpec:
        return kit_spec(self.name)

    @property
    def root(self) -> Path:
        return self.pdk_root / self.name

    # --- models -------------------------------------------------------------------------------
    @property
    def model_libs(self) -> list[tuple[Path, str]]:
        return [(_must_exist(self.root / f, "model library"), sec) for f, sec in self.spec.model_libs]

    @property
    def model_lib(self) -> Path:
        """The first (for sky130 the only) model library."""
        return self.model_libs[0][0]

    @cached_property
    def _sections(self) -> dict[Path, dict[str, list[str]]]:
        return {f: _lib_sections(f) for f, _ in self.model_libs}

    @property
    def sections(self) -> dict[str, list[str]]:
        """Section name -> its lines, of the first model library."""
        return self._sections[self.model_lib]

    def _parts(self, corner: str) -> list[tuple[Path, str, list[str]]]:
        out = []
        for f, fmt in self.model_libs:
            sec = fmt.format(corner=corner)
            secs = self._sections[f]
            if sec not in secs:
                raise KitError(f"section '{sec}' not found in {f} (has: {' '.join(sorted(secs))})")
            out.append((f, sec, secs[sec]))
        return out

    def section_lines(self, corner: str) -> list[str]:
        return [l for _, _, lines in self._parts(corner) for l in lines]

    @property
    def runtime_line(self) -> str:
        """The deck line that tells the runner to use this kit's .spiceinit and environment ('' when
        the runner's own set-up serves, as for sky130)."""
        return f"{RUNTIME_TAG} {self.name} {self.pdk_root}\n" if self.spec.spiceinit else ""

    def full_model_line(self, corner: str) -> str:
        """The slow way: `.lib <library> <section>` (sky130: parses the whole library, ~4 s per process)."""
        return "\n".join(f".lib {f} {sec}" for f, sec, _ in self._parts(corner))

    def rel(self, path: str | os.PathLike) -> str:
        """A kit file named as `$PDK_ROOT/<kit>/...` (for comments and reports: no machine's path in a
        deck's text, so the same kit at another PDK_ROOT renders the same deck)."""
        p = Path(path)
        try:
            return "$PDK_ROOT/" + str(p.relative_to(self.pdk_root))
        except ValueError:
            return str(p)

    def fast_model_text(self, corner: str) -> str:
        """Only the sections' own lines, with `.include`/`.lib` paths made absolute."""
        parts = self._parts(corner)
        if len(parts) == 1:
            head = [f"* {self.name} models, section '{corner}' of {self.rel(parts[0][0])}"]
        else:
            head = [f"* {self.name} models, corner '{corner}': " +
                    ", ".join(f"section '{sec}' of {self.rel(f)}" for f, sec, _ in parts)]
        out = head + ["* generated by ttw.kit.fast_model_text: the section's includes, paths made absolute"]
        for f, sec, lines in parts:
            base = f.parent
            for line in lines:
                m = re.match(r"^(\s*\.(?:include|inc|lib)\s+)(['\"]?)([^'\"\s]+)\2(.*)$", line, re.I)
                if m:
                    p = Path(m.group(3))
                    if not p.is_absolute():
                        p = base / p
                    _must_exist(p, f"file included by section '{sec}' of {f}")
                    line = f"{m.group(1)}{p}{m.group(4)}"
                out.append(line)
        return "\n".join(out) + "\n"

    def corner_models(self, corner: str) -> Path:
        """Per-corner fast model file in the cache folder (regenerated when the kit file changes)."""
        text = self.fast_model_text(corner)
        tag = hashlib.sha256(text.encode()).hexdigest()[:12]
        path = cache_root() / "models" / self.name / f"{corner}_{tag}.spice"
        if not path.exists() or path.read_text() != text:
            atomic_write_text(path, text)
        return path

    def model_line(self, corner: str, fast: bool = True) -> str:
        return self.runtime_line + (f".include {self.corner_models(corner)}" if fast
                                    else self.full_model_line(corner))

    # --- run-time set-up ----------------------------------------------------------------------
    def spiceinit_text(self) -> str | None:
        """The kit's .spiceinit as copied beside a deck, plus one thread per process and, as comments,
        the digest of every OSDI binary it loads (so that the result cache key covers them)."""
        if not self.spec.spiceinit:
            return None
        src = _must_exist(self.root / self.spec.spiceinit, "kit .spiceinit")
        text = src.read_text()
        lines = [text.rstrip("\n"), "", f"* ttw: one thread per ngspice process (copied from {self.rel(src)})",
                 "set num_threads=1"]
        for m in re.finditer(r"^\s*osdi\s+'?([^'\s]+)'?", text, re.M):
            f = Path(m.group(1).replace("$PDK_ROOT", str(self.pdk_root)).replace("$PDK", self.name))
            _must_exist(f, f"OSDI model loaded by {src}")
            lines.append(f"* ttw: {f.name} sha256 {hashlib.sha256(f.read_bytes()).hexdigest()}")
        return "\n".join(lines) + "\n"

    def env(self) -> dict[str, str]:
        return {"PDK_ROOT": str(self.pdk_root), "PDK": self.name} if self.spec.spiceinit else {}

    # --- cells --------------------------------------------------------------------------------
    @property
    def cell_netlist_file(self) -> Path:
        return _must_exist(self.root / f"libs.ref/{self.library}/spice/{self.library}.spice",
                           "cell netlist")

    @cached_property
    def _netlist_text(self) -> str:
        return self.cell_netlist_file.read_text()

    def cell_subckt(self, cell: str) -> str:
        """The `.subckt cell ... .ends` text of one cell, exactly as the kit writes it."""
        m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b.*?$", self._netlist_text,
                      re.M | re.S | re.I)
        if not m:
            raise KitError(f"cell {cell} not found in {self.cell_netlist_file}")
        text = m.group(0) + "\n"
        # a header continued on `+` lines (sky130 sdfbbn / sdfbbp, lpflow_isobufsrckapwr_16: Q Q_N or the
        # last pins there) is joined into one line: every deck reads the pins from the first line
        head = re.match(r"[^\n]*(?:\n\+[^\n]*)+", text)
        if head:
            text = " ".join(x.lstrip("+ ").strip() if k else x for k, x in
                            enumerate(head.group(0).split("\n"))) + text[head.end():]
        # a cell built of other kit cells (sky130 macro_sparecell: nand2_2, nor2_2, inv_2, conb_1): their
        # subcircuits follow its own, so the first line stays the cell's and the deck is complete
        insts = [ln.split() for ln in text.replace("\n+", " ").splitlines()[1:] if ln[:1] in "Xx"]
        for dep in sorted({t[-1] for t in insts} & self._cell_set - {cell}):
            text += self.cell_subckt(dep)
        if self.spec.diode_units:
            text = diode_units(text, *self.spec.diode_units)
        models = {t for ln in text.replace("\n+", " ").splitlines() if ln[:1] in "Xx" for t in ln.split()}
        for f in dict.fromkeys(f for m, f in self.spec.extra_models if m in models):
            text += f".include {_must_exist(self.root / f, 'model file')}\n"
        return text

    def cell_pins(self, cell: str) -> list[str]:
        return self.cell_subckt(cell).splitlines()[0].split()[2:]

    def cell_names(self) -> list[str]:
        return re.findall(r"^\.subckt\s+(\S+)", self._netlist_text, re.M | re.I)

    @cached_property
    def _cell_set(self) -> frozenset:
        """cell_names() once (cell_subckt looks every instance's master up in it)."""
        return frozenset(self.cell_names())

    def _liberty_name(self, pvt: str) -> str:
        return self.spec.liberty.format(library=self.library, pvt=pvt)

    def shipped_liberty(self, pvt: str) -> Path:
        return _must_exist(self.root / f"libs.ref/{self.library}/lib/{self._liberty_name(pvt)}",
                           f"shipped Liberty for {pvt}")

    def shipped_pvts(self) -> list[str]:
        d = self.root / f"libs.ref/{self.library}/lib"
        pre, suf = self._liberty_name("\0").split("\0")
        return sorted(p.name[len(pre):-len(suf)] for p in d.glob(f"{pre}*{suf}") if "ccsnoise" not in p.name
                      and "pwr" not in p.name)

    @property
    def ref_pvt(self) -> str:
        return self.spec.ref_pvt

    @property
    def supplies(self) -> dict[str, str]:
        return dict(self.spec.supplies)

    def pvt_corner(self, word: str) -> str | None:
        return dict(self.spec.pvt_corner).get(word)


def diode_units(subckt: str, perim_unit: str, area_unit: str) -> str:
    """A diode instance's bare `perim=` / `area=` numbers given the unit suffixes the netlist's convention
    leaves off (KitSpec.diode_units); lines that carry a suffix, and every other line, unchanged."""
    def fix(line: str) -> str:
        if line[:1] not in "Xx" or "diode" not in line.lower():
            return line
        line = re.sub(r"\b(perim)=([-+0-9.eE]+)(?=\s|$)", rf"\1=\2{perim_unit}", line)
        return re.sub(r"\b(area)=([-+0-9.eE]+)(?=\s|$)", rf"\1=\2{area_unit}", line)
    return "\n".join(fix(ln) for ln in subckt.split("\n"))


def _lib_sections(path: Path) -> dict[str, list[str]]:
    """Section name -> its lines, from a model library's `.lib NAME` ... `.endl` blocks."""
    out: dict[str, list[str]] = {}
    cur = None
    for line in path.read_text().splitlines():
        m = re.match(r"^\s*\.lib\s+(\S+)\s*$", line, re.I)
        if m:
            cur = m.group(1)
            out[cur] = []
            continue
        if re.match(r"^\s*\.endl\b", line, re.I):
            cur = None
            continue
        if cur is not None:
            out[cur].append(line)
    return out


def runtime_of(deck: str) -> "Kit | None":
    """The kit named by a deck's runtime line (Kit.runtime_line), or None."""
    i = deck.find(RUNTIME_TAG)
    if i < 0:
        return None
    name, root = deck[i + len(RUNTIME_TAG):].split("\n", 1)[0].split(None, 1)
    root = Path(root.strip())
    if not (root / name).is_dir() and os.environ.get("PDK_ROOT"):
        # a worker that mounts the kit elsewhere (a Dask host): its own PDK_ROOT; the cache key holds
        # no path (ttw.run.cache), so results are shared between hosts all the same
        root = Path(os.environ["PDK_ROOT"])
    return Kit(root, name, kit_spec(name).library)


def add_kit_argument(p, default: str = "sky130A", help_: str | None = None) -> None:
    """The `--kit` option every command shares (names and aliases as kit_spec takes them)."""
    p.add_argument("--kit", default=default,
                   help=help_ or f"kit: sky130A or ihp-sg13g2 (alias sg13g2); default {default}")

"""SPICE deck templates (files in this folder) and their rendering.

Templates use Python string.Template placeholders (${name}); `$$` is a literal dollar. The rendered
text is what runs and what is hashed for the cache.

ngspice options are an input of a run (`--spice-option NAME=VALUE`, `--max-step T` on every command
that runs decks): `render` appends them to each deck as `.option` lines just before `.end` (ngspice
takes the last value of an option, so they override the template's own) and caps the step argument of
every transient, which bounds ngspice's internal step. They enter the deck text, so the cache key, and
the run's manifest. With none given a deck is exactly the template's.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from importlib import resources
from string import Template

from ..kit.netlist import spice_number

#: what the templates set when no option is given (stated in --help)
DEFAULTS = ("timing decks (cell arcs, FO4 chains, paths): reltol=3e-5 trtol=1, max step 30 ps (three-state "
            "5 ps, FO4 chains 1 ps); leakage and stacks: gmin=1e-18 abstol=1e-15 reltol=1e-6 itl1=1000; "
            "energy: gmin=1e-15 reltol=1e-4; everything else ngspice's own defaults")


@dataclass(frozen=True)
class SpiceOptions:
    options: tuple = ()              # ((NAME, VALUE), ...) in the order given
    max_step: str | None = None      # e.g. "10p": caps the step argument of every .tran / tran

    def __bool__(self) -> bool:
        return bool(self.options) or self.max_step is not None

    def as_dict(self) -> dict:
        return {"options": dict(self.options), "max_step": self.max_step}


_current = SpiceOptions()


def set_options(opts: SpiceOptions) -> None:
    """The options every deck rendered from now on carries (the command line sets them once)."""
    global _current
    _current = opts


def current_options() -> SpiceOptions:
    return _current


def option_arg(s: str) -> tuple[str, str]:
    """argparse type of `--spice-option NAME=VALUE` (e.g. reltol=1e-4, method=gear, gmin=1e-15)."""
    import argparse
    m = re.fullmatch(r"\s*([A-Za-z][\w]*)\s*=\s*(\S+)\s*", s)
    if not m:
        raise argparse.ArgumentTypeError(f"--spice-option {s!r}: expected NAME=VALUE, e.g. reltol=1e-4")
    return m.group(1).lower(), m.group(2)


def step_arg(s: str) -> str:
    """argparse type of `--max-step T` (a SPICE time: 10p, 1e-11)."""
    import argparse
    try:
        if spice_number(s) <= 0:
            raise ValueError
    except ValueError:
        raise argparse.ArgumentTypeError(f"--max-step {s!r}: expected a positive SPICE time, e.g. 10p") from None
    return s


_TRAN = re.compile(r"^(\s*\.?tran\s+)(\S+)(\s+\S+)", re.I | re.M)
_END = re.compile(r"^\.end\s*\Z", re.I | re.M)


def apply_options(text: str, opts: SpiceOptions | None = None) -> str:
    """`text` with the run's options: `.option` lines before the final `.end`, transient steps capped."""
    opts = _current if opts is None else opts
    if not opts or not _END.search(text):
        return text
    if opts.max_step is not None:
        cap = spice_number(opts.max_step)
        text = _TRAN.sub(lambda m: m.group(1) + (opts.max_step if spice_number(m.group(2)) > cap else m.group(2))
                         + m.group(3), text)
    if opts.options:
        lines = "* ttw: ngspice options of this run (--spice-option)\n" + "".join(
            f".option {k}={v}\n" for k, v in opts.options)
        text = _END.sub(lambda m: lines + m.group(0), text)
    return text


def template(name: str) -> Template:
    return Template(resources.files(__package__).joinpath(f"{name}.sp").read_text())


def render(name: str, **params) -> str:
    try:
        text = template(name).substitute({k: str(v) for k, v in params.items()})
    except KeyError as e:
        raise KeyError(f"deck template {name}.sp needs parameter {e}") from None
    return apply_options(text)


def pwl(points) -> str:
    """PWL source argument from (time_s, volt) pairs."""
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"

"""SPICE deck templates (files in this folder) and their rendering.

Templates use Python string.Template placeholders (${name}); `$$` is a literal dollar. The rendered
text is what runs and what is hashed for the cache.
"""
from __future__ import annotations

import re
from importlib import resources
from string import Template


def template(name: str) -> Template:
    return Template(resources.files(__package__).joinpath(f"{name}.sp").read_text())


def render(name: str, **params) -> str:
    try:
        return template(name).substitute({k: str(v) for k, v in params.items()})
    except KeyError as e:
        raise KeyError(f"deck template {name}.sp needs parameter {e}") from None


def pwl(points) -> str:
    """PWL source argument from (time_s, volt) pairs."""
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
           "f": 1e-15, "a": 1e-18}


def spice_number(s: str) -> float:
    """'420000u' -> 0.42, '1e+06u' -> 1.0, '0.65' -> 0.65, '1.2f' -> 1.2e-15."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", s.strip(), re.I)
    if not m:
        raise ValueError(f"not a SPICE number: {s!r}")
    return float(m.group(1)) * (_SUFFIX[m.group(2).lower()] if m.group(2) else 1.0)

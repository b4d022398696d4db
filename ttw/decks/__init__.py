"""SPICE deck templates (files in this folder) and their rendering.

Templates use Python string.Template placeholders (${name}); `$$` is a literal dollar. The rendered
text is what runs and what is hashed for the cache.
"""
from __future__ import annotations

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

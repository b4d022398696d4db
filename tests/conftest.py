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

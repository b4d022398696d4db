"""What the bench needs on the machine: a missing tool or kit is a failure with a one-line message saying
what is missing and how README.md's set-up provides it (nothing in tests/ is ever skipped)."""
from __future__ import annotations

import os
import shutil
from pathlib import Path

import pytest

from ttw.kit import KITS

HOW = ("README.md 'Set-up on a fresh machine': the `chip` machine kind has it on PATH "
       "(Debian: apt-get install {apt})")
TOOLS = {"ngspice": "ngspice", "sta": "(OpenSTA, built from source)", "yosys": "yosys", "magic": "magic",
         "netgen": "netgen-lvs", "iverilog": "iverilog", "vvp": "iverilog"}   # iverilog: tests/test_power_e2e.py


@pytest.mark.parametrize("tool", sorted(TOOLS))
def test_tool_on_path(tool):
    if shutil.which(tool) is None:
        pytest.fail(f"{tool} not on PATH; {HOW.format(apt=TOOLS[tool])}", pytrace=False)


@pytest.mark.parametrize("kit", sorted(KITS))
def test_kit_installed(kit):
    root = Path(os.environ.get("PDK_ROOT") or "/opt/pdk") / kit
    if not root.is_dir():
        pytest.fail(f"kit {kit} not found at {root}; set PDK_ROOT to the folder holding it "
                    f"(README.md 'Set-up on a fresh machine': the `chip` machine kind has both kits "
                    f"under /opt/pdk)", pytrace=False)


def test_no_skip_or_xfail_in_tests():
    """Nothing is skipped; the only strict xfails are the ones tests/conftest.py makes from unmet.toml."""
    here = Path(__file__).resolve().parent
    words = ("pytest." + "skip", "skip" + "if", "importor" + "skip", "mark." + "xfail", "mark." + "skip")
    bad = [f"{p.name}:{k}" for p in here.glob("*.py") if p.name != "conftest.py"
           for k, line in enumerate(p.read_text().splitlines(), 1) if any(w in line for w in words)]
    assert not bad, f"skip / xfail outside unmet.toml: {bad}"

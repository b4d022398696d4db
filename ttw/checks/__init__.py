"""Load checks of written Liberty files with OpenSTA (`sta`) and yosys.

sta_read(paths) / yosys_read(path) run ttw/checks/sta_read.tcl / yosys_read.tcl and return the log.
They raise ttw.errors.TTWError if a tool prints any line containing "warning" or "error"
(case-insensitive), if it exits non-zero, or if it does not reach the end of the script; the message
names the file at fault and quotes the first offending line.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path
from typing import Iterable

from ..errors import TTWError

HERE = Path(__file__).resolve().parent
STA_SCRIPT = HERE / "sta_read.tcl"
YOSYS_SCRIPT = HERE / "yosys_read.tcl"
_BAD = re.compile(r"warning|error", re.I)


def _tool(name: str) -> str:
    exe = shutil.which(name)
    if not exe:
        raise TTWError(f"{name} not found on PATH")
    return exe


def _strip(line: str, files: list[str]) -> str:
    """The line without the file names (a path may itself contain 'error')."""
    for f in files:
        line = line.replace(f, "")
    return line


def _run(cmd: list[str], env_add: dict, timeout: float) -> tuple[int, str]:
    env = dict(os.environ, **env_add)
    try:
        r = subprocess.run(cmd, env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                           text=True, timeout=timeout, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise TTWError(f"{cmd[0]} timed out after {timeout:.0f} s: {' '.join(cmd)}") from None
    return r.returncode, r.stdout


def sta_read(paths: str | os.PathLike | Iterable[str | os.PathLike], timeout: float = 300) -> str:
    """Read the Liberty file(s) in OpenSTA; return its log, raise TTWError on any warning/error."""
    if isinstance(paths, (str, os.PathLike)):
        paths = [paths]
    files = [str(Path(p).resolve()) for p in paths]
    for f in files:
        if not Path(f).exists():
            raise TTWError(f"Liberty file not found: {f}")
        if ":" in f or "\n" in f:
            raise TTWError(f"sta_read: path contains ':' or a newline: {f}")
    rc, log = _run([_tool("sta"), "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)],
                   {"TTW_LIBERTY_FILES": ":".join(files)}, timeout)
    current = files[0] if files else "?"
    for line in log.splitlines():
        if line.startswith("ttw_read: "):
            current = line[len("ttw_read: "):]
            continue
        if _BAD.search(_strip(line, files)):
            raise TTWError(f"OpenSTA on {current}: {line.strip()}")
    if rc != 0 or "ttw_done" not in log.splitlines():
        tail = log.strip().splitlines()[-1] if log.strip() else "no output"
        raise TTWError(f"OpenSTA on {current}: exit code {rc}: {tail}")
    return log


def yosys_read(path: str | os.PathLike, timeout: float = 300) -> str:
    """`read_liberty -lib` the file in yosys; return its log, raise TTWError on any warning/error."""
    f = str(Path(path).resolve())
    if not Path(f).exists():
        raise TTWError(f"Liberty file not found: {f}")
    rc, log = _run([_tool("yosys"), "-Q", "-c", str(YOSYS_SCRIPT)],
                   {"TTW_LIBERTY_FILE": f, "TMPDIR": "/tmp"}, timeout)
    for line in log.splitlines():
        if _BAD.search(_strip(line, [f])):
            raise TTWError(f"yosys on {f}: {line.strip()}")
    if rc != 0 or not re.search(r"^ttw_done\s*$", log, re.M):
        tail = log.strip().splitlines()[-1] if log.strip() else "no output"
        raise TTWError(f"yosys on {f}: exit code {rc}: {tail}")
    return log

"""ttw: one command line over the bench.  Run `ttw COMMAND --help` for each command."""
from __future__ import annotations

import argparse
import importlib
import os
import sys

from .errors import TTWError

# command -> (module, one-line help). Each module has add_arguments(parser) and run(args) -> int.
COMMANDS = {
    "device": ("ttw.char.device", "Id-V sweeps and gate capacitance (Cinv) of a kit's devices (sky130, --kit sg13g2), fitted fingerprints (Vt0, n, Kds, rpara, Term_V), playback"),
    "cell": ("ttw.flows.cell", "NLDM characterisation of cells (combinational, flip-flops, latches): function or ff/latch structure, arcs, tables, constraints, pin caps -> Liberty"),
    "fo4": ("ttw.flows.fo4", "FO4 inverter chains per device flavour (svt lvt hvt 5v), 50 % and 90 % delays, vs STA"),
    "library": ("ttw.flows.library", "every cell of a kit at one or more PVTs: one merged Liberty per PVT, the cells "
                "it could not do with their reasons, the library-wide error against the kit"),
    "matrix": ("ttw.flows.matrix", "the corner x VDD matrix (ttw/matrix.toml): every cell and flavour, progress, resume"),
    "compare-kit": ("ttw.check.compare", "compare written Liberty tables with the kit's shipped tables, per arc"),
    "diff": ("ttw.watch.diff", "baseline vs candidate results: per-arc deltas, flags, histograms"),
    "energy": ("ttw.char.energy", "energy per addition vs VDD of a ripple adder from hd cells, minimum-energy supply per corner"),
    "fault": ("ttw.watch.fault", "make a candidate with a planted fault (for the regression watch)"),
    "leakage": ("ttw.flows.leakage", "leakage power per input state vs the kit; stacks: Vx and stacking factor X vs VDD"),
    "list": ("ttw.flows.listing", "what a kit offers: its cells, shipped PVTs or devices (--kit)"),
    "unmet": ("ttw.watch.unmet", "print the one list of unmet figures (unmet.toml); --release: exit 1 while it holds a row"),
    "sample": ("ttw.flows.sample", "a kit's sample end to end (default ihp-sg13g2): cells + FO4 inverters at every "
               "shipped PVT, OpenSTA/Yosys reads, kit comparison, off-grid, FO4 vs STA"),
}

EPILOG = """pipeline: kit -> deck templates -> ngspice runner + cache + pool -> measurements ->
fitting / tables -> Liberty writer -> checks (OpenSTA, Yosys, playback, compare).
Kits: sky130A (default) and ihp-sg13g2 (--kit sg13g2), described as data in ttw/kit/spec.py.
Environment: PDK_ROOT (default /opt/pdk), TTW_CACHE (result cache, default ~/.cache/ttw),
TTW_OUT (generated decks and logs, default ./out). PVT names follow the kit, e.g. tt_025C_1v80,
typ_1p20V_25C."""


#: the commands that run ngspice decks: they take --spice-option and --max-step
RUNS_DECKS = {"device", "cell", "library", "fo4", "matrix", "compare-kit", "energy", "fault", "leakage", "sample"}


def add_spice_arguments(p) -> None:
    from .decks import DEFAULTS, option_arg, step_arg
    g = p.add_argument_group("ngspice options (they enter every deck's text, so the cache key and the manifest)")
    g.add_argument("--spice-option", action="append", type=option_arg, default=[], metavar="NAME=VALUE",
                   help="an ngspice .option for every deck of this run, e.g. reltol=1e-4 or method=gear "
                        f"(repeatable; overrides the templates' own). Defaults: {DEFAULTS}")
    g.add_argument("--max-step", type=step_arg, default=None, metavar="T",
                   help="cap the step argument of every transient at T (e.g. 10p); default: the decks' own")


def version_text() -> str:
    """ttw's version, the git commit of the checkout it runs from (when it is one) and ngspice's."""
    from importlib.metadata import PackageNotFoundError, version
    import subprocess
    from pathlib import Path
    try:
        v = version("ttw")
    except PackageNotFoundError:
        v = "(not installed)"
    here = Path(__file__).resolve().parent
    try:
        commit = subprocess.run(["git", "-C", str(here), "describe", "--always", "--dirty"], capture_output=True,
                                text=True, timeout=10).stdout.strip()
    except (OSError, subprocess.TimeoutExpired):
        commit = ""
    try:
        ng = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, timeout=10).stdout
        ng = next((l.strip("* ").strip() for l in ng.splitlines() if "ngspice-" in l), "ngspice ?")
    except (OSError, subprocess.TimeoutExpired):
        ng = "ngspice not found"
    return f"ttw {v}" + (f" ({commit})" if commit else "") + f"; {ng}"


def build_parser() -> argparse.ArgumentParser:
    p = argparse.ArgumentParser(prog="ttw", description=__doc__, epilog=EPILOG,
                                formatter_class=argparse.RawDescriptionHelpFormatter)
    p.add_argument("--version", action="version", version=version_text())
    sub = p.add_subparsers(dest="command", metavar="COMMAND")
    for name, (mod, help_) in COMMANDS.items():
        sp = sub.add_parser(name, help=help_.replace("%", "%%"), description=help_,
                            formatter_class=argparse.RawDescriptionHelpFormatter)
        try:
            m = importlib.import_module(mod)
        except ModuleNotFoundError as e:
            if e.name != mod:
                raise
            sp.set_defaults(_missing=mod)
            continue
        m.add_arguments(sp)
        if getattr(m, "EPILOG", None):               # a command's longer explanation, after its options
            sp.epilog = m.EPILOG
        if name in RUNS_DECKS:
            add_spice_arguments(sp)
        sp.set_defaults(_run=m.run)
    return p


def _on_ctrl_c(command: str):
    """Ctrl-C: the pool's workers and their ngspice runs go at once (what finished is cached already),
    one line, exit 130. A handler rather than KeyboardInterrupt: joblib may catch the interrupt while it
    waits for its workers and go on for minutes."""
    import os
    import signal

    def handler(signum, frame):
        from .run.pool import PROGRESS, kill_descendants
        kill_descendants()
        print(f"\nttw {command}: interrupted: {PROGRESS['cached']} of {PROGRESS['total']} decks of the running "
              f"batch cached; rerun to resume", file=sys.stderr, flush=True)
        os._exit(130)
    if threading_main():
        return signal.signal(signal.SIGINT, handler)
    return None


def threading_main() -> bool:
    import threading
    return threading.current_thread() is threading.main_thread()


def main(argv: list[str] | None = None) -> int:
    p = build_parser()
    args = p.parse_args(argv)
    if not args.command:
        p.print_help()
        return 2
    if getattr(args, "_missing", None):
        print(f"ttw {args.command}: not built yet ({args._missing})", file=sys.stderr)
        return 2
    if args.command in RUNS_DECKS:
        from .decks import SpiceOptions, set_options
        set_options(SpiceOptions(tuple(args.spice_option), args.max_step))
    old = _on_ctrl_c(args.command)
    try:
        return int(args._run(args) or 0)
    except TTWError as e:
        print(f"ttw {args.command}: error: {e}", file=sys.stderr)
        return 1
    except BrokenPipeError:
        # the reader went away (`ttw list cells | head`): no traceback; stdout is pointed at /dev/null so
        # the interpreter's own flush at exit does not raise again
        os.dup2(os.open(os.devnull, os.O_WRONLY), sys.stdout.fileno())
        return 141
    except KeyboardInterrupt:
        from .run.pool import PROGRESS
        print(f"\nttw {args.command}: interrupted: {PROGRESS['cached']} of {PROGRESS['total']} decks of the "
              f"running batch cached; rerun to resume", file=sys.stderr)
        return 130
    finally:
        if old is not None:
            import signal
            signal.signal(signal.SIGINT, old)


if __name__ == "__main__":
    sys.exit(main())

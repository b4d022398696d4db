"""python -m ttw.liberty merge OUT.lib IN1.lib IN2.lib ... [--name LIB]"""
from __future__ import annotations

import argparse
import sys

from ..errors import TTWError
from .merge import merge


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m ttw.liberty")
    sub = ap.add_subparsers(dest="cmd", required=True)
    m = sub.add_parser("merge", help="merge single-cell libraries of one PVT into one library")
    m.add_argument("out")
    m.add_argument("inputs", nargs="+")
    m.add_argument("--name", default=None, help="library name (default: OUT's stem)")
    args = ap.parse_args(argv)
    try:
        if args.cmd == "merge":
            merge(args.inputs, args.out, args.name)
    except TTWError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

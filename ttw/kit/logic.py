"""Liberty function strings evaluated on an input assignment (the kit's declared functions and ours)."""
from __future__ import annotations

import re


def eval_function(expr: str, assign: dict[str, int]) -> int:
    """Evaluate a Liberty function string (! ' & * space | + ^ and parentheses)."""
    s = expr.replace("'", "_TICK_")
    s = re.sub(r"([A-Za-z_][\w]*)\s*_TICK_", r"(!\1)", s)
    s = re.sub(r"\)\s*\(", ")&(", s)
    s = re.sub(r"(?<=[\w)])\s+(?=[\w(!])", "&", s.strip())
    s = s.replace("!", " not ").replace("&", " and ").replace("*", " and ") \
         .replace("|", " or ").replace("+", " or ").replace("^", " != ")
    s = re.sub(r"\b([A-Za-z_]\w*)\b", lambda m: m.group(1) if m.group(1) in ("not", "and", "or")
               else str(assign[m.group(1)]), s)
    return int(bool(eval(s, {"__builtins__": {}})))

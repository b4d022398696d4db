"""The package layout: each package of ttw/ imports only packages before it in the pipeline, and no
module import circle exists anywhere (imports inside functions count as much as those at the top)."""
from __future__ import annotations

import ast
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1] / "ttw"

#: the pipeline order (README "Layout"): a module may import its own package and those listed before it
ORDER = ("errors", "kit", "decks", "run", "measure", "char", "liberty", "check", "watch", "flows", "cli")
TOP = {"__init__": 0, "__main__": len(ORDER) - 1}


def module_name(path: Path) -> str:
    parts = list(path.relative_to(ROOT.parent).with_suffix("").parts)
    if parts[-1] == "__init__":
        parts = parts[:-1]
    return ".".join(parts)


def modules() -> dict[str, Path]:
    return {module_name(p): p for p in ROOT.rglob("*.py")}


def _resolve(mod: str, is_pkg: bool, node: ast.ImportFrom) -> str:
    if node.level == 0:
        return node.module or ""
    base = mod.split(".") if is_pkg else mod.split(".")[:-1]
    base = base[:len(base) - (node.level - 1)]
    return ".".join(base + ([node.module] if node.module else []))


def imports(mods: dict[str, Path]) -> dict[str, set[tuple[str, int]]]:
    """module -> {(imported ttw module, line)}; `from P import name` counts as P.name when that is a module."""
    out: dict[str, set] = {}
    for mod, path in mods.items():
        edges = set()
        for node in ast.walk(ast.parse(path.read_text(), str(path))):
            if isinstance(node, ast.Import):
                edges |= {(a.name, node.lineno) for a in node.names if a.name.split(".")[0] == "ttw"}
            elif isinstance(node, ast.ImportFrom):
                target = _resolve(mod, path.name == "__init__.py", node)
                if target.split(".")[0] != "ttw":
                    continue
                for a in node.names:
                    sub = f"{target}.{a.name}"
                    edges.add((sub if sub in mods else target, node.lineno))
        out[mod] = {(t, ln) for t, ln in edges if t != mod}
    return out


def layer(mod: str) -> int:
    parts = mod.split(".")
    if len(parts) == 1:
        return 0
    name = parts[1]
    return TOP[name] if name in TOP else ORDER.index(name)


def test_every_module_in_a_known_layer():
    unknown = [m for m in modules() if len(m.split(".")) > 1 and m.split(".")[1] not in ORDER + tuple(TOP)]
    assert not unknown, f"modules outside the layout {ORDER}: {unknown}"


def test_imports_follow_the_pipeline_order():
    mods = modules()
    bad = []
    for mod, edges in imports(mods).items():
        for target, line in edges:
            if layer(target) > layer(mod):
                bad.append(f"{mods[mod].relative_to(ROOT.parent)}:{line} {mod} imports {target} "
                           f"(later in the pipeline: {ORDER})")
    assert not bad, "imports against the pipeline order:\n" + "\n".join(sorted(bad))


def cycles(graph: dict[str, set[str]]) -> list[list[str]]:
    """Strongly connected components of more than one module (Tarjan)."""
    index, low, stack, on, out, n = {}, {}, [], set(), [], [0]

    def visit(v):
        index[v] = low[v] = n[0]
        n[0] += 1
        stack.append(v)
        on.add(v)
        for w in graph.get(v, ()):
            if w not in index:
                visit(w)
                low[v] = min(low[v], low[w])
            elif w in on:
                low[v] = min(low[v], index[w])
        if low[v] == index[v]:
            comp = []
            while True:
                w = stack.pop()
                on.discard(w)
                comp.append(w)
                if w == v:
                    break
            if len(comp) > 1:
                out.append(sorted(comp))

    for v in graph:
        if v not in index:
            visit(v)
    return out


def test_no_import_circle():
    mods = modules()
    # a package's __init__ importing its own submodules is how a package re-exports: not a circle unless
    # a submodule imports the package back
    graph = {m: {t for t, _ in e if t in mods} for m, e in imports(mods).items()}
    found = cycles(graph)
    assert not found, f"import circles: {found}"


def test_cycle_finder_finds_a_planted_circle():
    """The check itself can fail: a planted a -> b -> c -> a circle is found, a chain is not."""
    assert cycles({"a": {"b"}, "b": {"c"}, "c": {"a"}, "d": {"a"}}) == [["a", "b", "c"]]
    assert cycles({"a": {"b"}, "b": {"c"}, "c": set()}) == []

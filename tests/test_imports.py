"""The house has no import circles: a room (a sub-package or top-level module of ocfilter) never imports a
room that imports it back, directly or around a loop (the judge above the corner run and Monte Carlo, which
read the sign-off; the spec-derived points below the benches). Read from the source with ast, function-level
imports included."""
import ast
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1] / "ocfilter"


def room_graph(pkg: Path) -> dict[str, set[str]]:
    """{room: rooms it imports} of the package folder pkg (its name is the package's)."""
    name = pkg.name

    def room(mod: str) -> str:
        parts = mod.split(".")
        return ".".join(parts[:2])

    edges: dict[str, set[str]] = {}
    for f in sorted(pkg.rglob("*.py")):
        parts = f.relative_to(pkg.parent).with_suffix("").parts
        src = room(".".join(p for p in parts if p != "__init__"))
        edges.setdefault(src, set())
        for node in ast.walk(ast.parse(f.read_text(), str(f))):
            if isinstance(node, ast.Import):
                tgts = [a.name for a in node.names]
            elif isinstance(node, ast.ImportFrom) and node.module and node.level == 0:
                tgts = [node.module] + [f"{node.module}.{a.name}" for a in node.names]
            elif isinstance(node, ast.ImportFrom) and node.level:
                raise AssertionError(f"{f}: relative import (the house imports by full name)")
            else:
                continue
            for t in tgts:
                if not t.startswith(name + "."):
                    continue
                r = room(t)
                rel = pkg.parent / r.replace(".", "/")
                if (rel.is_dir() or rel.with_suffix(".py").is_file()) and r != src:
                    edges[src].add(r)
    return edges


def circles(edges: dict[str, set[str]]) -> list[list[str]]:
    """Strongly connected groups of more than one room (Tarjan), each sorted; sorted list."""
    index, low, stack, on, out = {}, {}, [], set(), []

    def visit(v):
        index[v] = low[v] = len(index)
        stack.append(v)
        on.add(v)
        for w in sorted(edges.get(v, ())):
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

    for v in sorted(edges):
        if v not in index:
            visit(v)
    return sorted(out)


def test_no_room_of_the_package_imports_one_that_imports_it_back():
    edges = room_graph(ROOT)
    assert {"ocfilter.judge", "ocfilter.points", "ocfilter.corners", "ocfilter.mc", "ocfilter.signoff",
            "ocfilter.benches"} <= set(edges)
    assert circles(edges) == []
    # the layering the issue asks for, edge by edge
    assert "ocfilter.judge" not in set().union(*edges.values())       # nothing imports the judge
    assert {"ocfilter.corners", "ocfilter.mc"} <= edges["ocfilter.judge"]
    assert edges["ocfilter.points"] <= {"ocfilter.spec", "ocfilter.spice"}
    assert "ocfilter.corners" not in edges["ocfilter.benches"] and "ocfilter.mc" not in edges["ocfilter.signoff"]


def test_a_planted_circle_is_found_direct_and_around_a_loop(tmp_path):
    pkg = tmp_path / "ocfilter"
    for room, body in (("a", "from ocfilter import b\n"), ("b", "def f():\n    from ocfilter.c import g\n"),
                       ("c/__init__", "import ocfilter.d\n"), ("d", "")):
        f = pkg / f"{room}.py"
        f.parent.mkdir(parents=True, exist_ok=True)
        f.write_text(body)
    (pkg / "__init__.py").write_text("")
    assert circles(room_graph(pkg)) == []                     # a -> b -> c -> d: a chain, no circle
    (pkg / "d.py").write_text("from ocfilter.b import f\n")   # d -> b closes b -> c -> d
    assert circles(room_graph(pkg)) == [["ocfilter.b", "ocfilter.c", "ocfilter.d"]]
    (pkg / "d.py").write_text("")
    (pkg / "b.py").write_text("import ocfilter.a\n")          # a <-> b, direct
    assert circles(room_graph(pkg)) == [["ocfilter.a", "ocfilter.b"]]


def fault_switches(pkg: Path) -> list[str]:
    """Every class, function, parameter, dataclass field or module-level name whose name speaks of a fault
    or of text planted into a netlist (the planted faults live in tests/, as patches applied to copies)."""
    import re
    bad = re.compile(r"(^|_)fault|netlist_extra|(^|_)plant", re.IGNORECASE)  # not "default"
    found = []
    for f in sorted(pkg.rglob("*.py")):
        for node in ast.walk(ast.parse(f.read_text(), str(f))):
            names = []
            if isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef, ast.ClassDef)):
                names.append(node.name)
            if isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef)):
                a = node.args
                names += [x.arg for x in a.posonlyargs + a.args + a.kwonlyargs]
            if isinstance(node, ast.AnnAssign) and isinstance(node.target, ast.Name):
                names.append(node.target.id)
            if isinstance(node, ast.Assign):
                names += [t.id for t in node.targets if isinstance(t, ast.Name)]
            found += [f"{f.relative_to(pkg.parent)}:{node.lineno}: {n}" for n in names if bad.search(n)]
    return found


def test_the_product_has_no_fault_switch(tmp_path):
    assert fault_switches(ROOT) == []
    # the scan sees each kind of switch the product once had
    pkg = tmp_path / "ocfilter"
    pkg.mkdir()
    (pkg / "a.py").write_text("from dataclasses import dataclass\n@dataclass\nclass Fault:\n    x: int = 0\n")
    (pkg / "b.py").write_text("def run(point, netlist_extra=''):\n    pass\n")
    (pkg / "c.py").write_text("def draw(folder, *, fault=None, default=1):\n    pass\nclass W:\n    open_fault: bool = False\n"
                              "PLANTED = 1\n")
    got = fault_switches(pkg)
    assert sorted(g.split(": ")[1] for g in got) == ["Fault", "PLANTED", "fault", "netlist_extra", "open_fault"], got

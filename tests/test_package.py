"""Package floors and imports"""

import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/package"
# each part's floor: a module may import from its own floor or a lower one
FLOORS = {"": 0, "cells": 0, "layout": 1, "characterise": 2, "blocks": 3, "study": 4}
ENTRY = {"unripple.cli", "unripple.__main__"}


class PackageError(RuntimeError):
    pass


def modules(root):
    """Every module of the package under root, by dotted name, with its file."""
    package = Path(root) / "unripple"
    if not (package / "__init__.py").is_file():
        raise PackageError(f"{package}: no package")
    found = {}
    for path in sorted(package.rglob("*.py")):
        parts = path.relative_to(root).with_suffix("").parts
        name = ".".join(parts[:-1] if parts[-1] == "__init__" else parts)
        found[name] = path
    return found


def floor(name):
    if name in ENTRY:
        return max(FLOORS.values()) + 1
    parts = name.split(".")
    part = parts[1] if len(parts) > 2 or (len(parts) == 2 and parts[1] in FLOORS) else ""
    if part not in FLOORS:
        raise PackageError(f"{name}: in no part of the package")
    return FLOORS[part]


def imports(root):
    """The package's own modules that each module imports, anywhere in its text."""
    found = modules(root)
    graph = {}
    for name, path in found.items():
        try:
            tree = ast.parse(path.read_text(), str(path))
        except (SyntaxError, UnicodeDecodeError) as error:
            raise PackageError(f"{path}: cannot be read as Python ({error})") from None
        package = name if path.name == "__init__.py" else name.rpartition(".")[0]
        targets = set()
        for node in ast.walk(tree):
            if isinstance(node, ast.Import):
                targets |= {a.name for a in node.names if a.name.split(".")[0] == "unripple"}
            elif isinstance(node, ast.ImportFrom):
                if node.level:
                    base = package.split(".")
                    if node.level - 1 >= len(base):
                        raise PackageError(f"{path}:{node.lineno}: a relative import above the package")
                    base = base[:len(base) - (node.level - 1)]
                    module = ".".join(base + ([node.module] if node.module else []))
                elif node.module and node.module.split(".")[0] == "unripple":
                    module = node.module
                else:
                    continue
                for alias in node.names:
                    inner = f"{module}.{alias.name}"
                    targets.add(inner if inner in found else module)
        unknown = sorted(t for t in targets if t not in found)
        if unknown:
            raise PackageError(f"{path}: imports {', '.join(unknown)}, which the package does not hold")
        graph[name] = sorted(t for t in targets if t != name)
    return graph


def upward(graph):
    """Each import of a module on a higher floor, as (importer, imported)."""
    return [(name, target) for name, targets in graph.items() for target in targets if floor(target) > floor(name)]


def circles(graph):
    """Each import circle, as the list of its modules from its least name."""
    index, low, stack, on_stack, found = {}, {}, [], set(), []

    def visit(name):
        index[name] = low[name] = len(index)
        stack.append(name)
        on_stack.add(name)
        for target in graph.get(name, []):
            if target not in index:
                visit(target)
                low[name] = min(low[name], low[target])
            elif target in on_stack:
                low[name] = min(low[name], index[target])
        if low[name] == index[name]:
            group = []
            while True:
                member = stack.pop()
                on_stack.discard(member)
                group.append(member)
                if member == name:
                    break
            if len(group) > 1:
                found.append(sorted(group))

    for name in sorted(graph):
        if name not in index:
            visit(name)
    return sorted(found)


def test_the_package_keeps_its_floors_and_has_no_circle():
    graph = imports(ROOT)
    edges = sum(len(targets) for targets in graph.values())
    parts = {name.split(".")[1] for name in graph if name.count(".") >= 2}
    print(f"{len(graph)} modules, {edges} imports, parts {', '.join(sorted(parts))}")
    assert {"layout", "characterise", "blocks", "study", "cells"} <= parts
    assert edges > 50
    assert upward(graph) == []
    assert circles(graph) == []


def test_a_tree_that_keeps_every_rule_passes():
    graph = imports(CASES / "sound")
    assert graph["unripple.study.compare"] == ["unripple.blocks.timing"]
    assert graph["unripple.blocks.timing"] == ["unripple.characterise.arcs", "unripple.layout.draw"]
    assert upward(graph) == [] and circles(graph) == []


@pytest.mark.parametrize("case,importer,imported", [
    ("base_up", "unripple.cell", "unripple.layout.draw"),
    ("layout_up", "unripple.layout.draw", "unripple.characterise.arcs"),
    ("characterise_up", "unripple.characterise.arcs", "unripple.blocks.timing"),
    ("blocks_up", "unripple.blocks.timing", "unripple.study.compare"),
])
def test_an_import_one_floor_up_is_found(case, importer, imported):
    graph = imports(CASES / case)
    print(case, upward(graph))
    assert upward(graph) == [(importer, imported)]


@pytest.mark.parametrize("case,members", [
    ("circle", ["unripple.layout.draw", "unripple.layout.place"]),
    ("lazy_circle", ["unripple.characterise.arcs", "unripple.characterise.pool"]),
])
def test_an_import_circle_is_found(case, members):
    graph = imports(CASES / case)
    print(case, circles(graph))
    assert circles(graph) == [members]
    assert upward(graph) == []


def test_a_garbled_or_missing_package_is_an_error(tmp_path):
    with pytest.raises(PackageError, match=r"garbled/unripple/cell.py: cannot be read as Python"):
        imports(CASES / "garbled")
    with pytest.raises(PackageError, match="no package"):
        imports(tmp_path)


def test_a_module_in_no_part_is_an_error():
    with pytest.raises(PackageError, match="unripple.extra.thing: in no part"):
        floor("unripple.extra.thing")
    assert floor("unripple.config") == 0 and floor("unripple.study") == 4 and floor("unripple.cli") == 5

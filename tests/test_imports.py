import ast
import os
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FAULTS = os.path.join(ROOT, "tests", "faults")


def module_name(root, path):
    parts = list(os.path.relpath(path, root)[:-3].split(os.sep))
    if parts[-1] == "__init__":
        parts.pop()
    return ".".join(parts)


def is_module(root, name):
    base = os.path.join(root, *name.split("."))
    return os.path.isfile(base + ".py") or os.path.isfile(os.path.join(base, "__init__.py"))


def imports(root, package="uvoc"):
    """{module: set of package modules it imports}, with imports inside functions counted."""
    graph = {}
    for folder, _, names in os.walk(os.path.join(root, package)):
        for name in sorted(names):
            if not name.endswith(".py"):
                continue
            path = os.path.join(folder, name)
            module = module_name(root, path)
            here = module if name == "__init__.py" else module.rpartition(".")[0]
            found = set()
            with open(path) as handle:
                tree = ast.parse(handle.read(), path)
            for node in ast.walk(tree):
                if isinstance(node, ast.Import):
                    found |= {alias.name for alias in node.names if alias.name.split(".")[0] == package}
                elif isinstance(node, ast.ImportFrom):
                    if node.level:
                        base = here.split(".")[:len(here.split(".")) - node.level + 1]
                        target = ".".join(base + ([node.module] if node.module else []))
                    else:
                        target = node.module or ""
                    if target.split(".")[0] != package:
                        continue
                    members = [f"{target}.{alias.name}" for alias in node.names]
                    submodules = [m for m in members if is_module(root, m)]
                    found |= set(submodules) if submodules else {target}
            found.discard(module)
            graph[module] = found
    return graph


def circles(graph):
    """Every strongly connected group of two or more modules, by Tarjan's algorithm."""
    index, low, stack, on_stack, groups = {}, {}, [], set(), []

    def visit(node):
        index[node] = low[node] = len(index)
        stack.append(node)
        on_stack.add(node)
        for target in sorted(graph.get(node, ())):
            if target not in index:
                visit(target)
                low[node] = min(low[node], low[target])
            elif target in on_stack:
                low[node] = min(low[node], index[target])
        if low[node] == index[node]:
            group = []
            while True:
                member = stack.pop()
                on_stack.discard(member)
                group.append(member)
                if member == node:
                    break
            if len(group) > 1:
                groups.append(sorted(group))

    for node in sorted(graph):
        if node not in index:
            visit(node)
    return groups


def command_line_importers(graph):
    return sorted(module for module, found in graph.items() if "uvoc.cli" in found and module != "uvoc.cli")


def test_no_circle_and_no_import_of_the_command_line():
    graph = imports(ROOT)
    assert "uvoc.char.bench" in graph and "uvoc.liberty.read" in graph["uvoc.kit"]
    assert circles(graph) == []
    assert command_line_importers(graph) == []


def test_circles_are_found():
    graph = {"a": {"b"}, "b": {"c"}, "c": {"a"}, "d": {"a"}, "e": {"e2"}, "e2": set()}
    assert circles(graph) == [["a", "b", "c"]]
    assert circles({"a": {"b"}, "b": set()}) == []


def planted(tmp_path, fault):
    shutil.copytree(os.path.join(ROOT, "uvoc"), tmp_path / "uvoc", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "--fuzz=0", "-i", os.path.join(FAULTS, f"{fault}.patch")], cwd=tmp_path, check=True,
                   capture_output=True)
    return imports(str(tmp_path))


def test_planted_circle(tmp_path):
    graph = planted(tmp_path, "import_circle")
    assert circles(graph) == [["uvoc.char.stage", "uvoc.char.waveform"]]
    assert command_line_importers(graph) == []


def test_planted_import_of_the_command_line(tmp_path):
    graph = planted(tmp_path, "import_cli")
    assert command_line_importers(graph) == ["uvoc.ring.build"]
    assert any("uvoc.cli" in group and "uvoc.ring.build" in group for group in circles(graph))


def test_relative_import_beyond_a_function(tmp_path):
    package = tmp_path / "uvoc"
    (package / "inner").mkdir(parents=True)
    (package / "__init__.py").write_text("")
    (package / "inner" / "__init__.py").write_text("")
    (package / "top.py").write_text("def late():\n    from .inner import low\n")
    (package / "inner" / "low.py").write_text("from .. import top\n")
    graph = imports(str(tmp_path))
    assert graph["uvoc.top"] == {"uvoc.inner.low"} and graph["uvoc.inner.low"] == {"uvoc.top"}
    assert circles(graph) == [["uvoc.inner.low", "uvoc.top"]]


def test_garbled_module_fails(tmp_path):
    (tmp_path / "uvoc").mkdir()
    (tmp_path / "uvoc" / "__init__.py").write_text("")
    (tmp_path / "uvoc" / "broken.py").write_text("from . import (\n")
    with pytest.raises(SyntaxError, match="broken.py"):
        imports(str(tmp_path))

import ast
import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

PROBE = """\
import json
import balancepoint
from balancepoint import spice
decks = {name: str(spice.template(name)) for name in json.loads(input())}
print(json.dumps({"package": balancepoint.__file__, "decks": decks}))
"""


def project_files():
    listing = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"],
                             cwd=ROOT, capture_output=True, text=True, check=True).stdout
    return [name for name in listing.split("\0") if name and (ROOT / name).is_file()]


def source_decks(files):
    decks = sorted(Path(name) for name in files
                   if name.endswith(".sp") and Path(name).parent.name == "decks" and not name.startswith("tests/"))
    assert decks, f"no deck templates among the project's files in {ROOT}"
    return decks


@pytest.fixture(scope="module")
def installed(tmp_path_factory):
    # Build from a copy, because setuptools leaves build/ and egg-info folders in the tree it builds.
    top = tmp_path_factory.mktemp("install").resolve()
    source, target = top / "source", top / "site"
    files = project_files()
    for name in files:
        (source / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, source / name)

    # pip builds through bdist_wheel, which needs the wheel package that .venv does not hold, so
    # we run setuptools' own install, which copies the same modules and package data.
    command = [sys.executable, "-c", "from setuptools import setup; setup()", "--quiet", "install",
               "--single-version-externally-managed", "--record", str(top / "record.txt"),
               "--install-lib", str(target), "--install-scripts", str(target / "bin")]
    build = subprocess.run(command, cwd=source, capture_output=True, text=True, timeout=120)
    assert build.returncode == 0, f"install into {target} failed:\n{build.stdout}\n{build.stderr}"
    return top, target, source_decks(files)


def test_installed_copy_carries_every_deck(installed):
    top, target, decks = installed
    probe = subprocess.run([sys.executable, "-c", PROBE], cwd=top, env={"PYTHONPATH": str(target)},
                           input=json.dumps([deck.name for deck in decks]), capture_output=True, text=True,
                           timeout=60)
    assert probe.returncode == 0, f"the installed copy did not find its decks:\n{probe.stderr}"
    found = json.loads(probe.stdout)

    assert Path(found["package"]).is_relative_to(target)
    for deck in decks:
        path = Path(found["decks"][deck.name])
        assert path.is_relative_to(target), f"{deck.name} resolved to {path}, outside the install"
        assert path.read_bytes() == (ROOT / deck).read_bytes()


# Imports inside the package

def package_imports():
    # every import counts, also one inside a function, which only defers the cycle to run time
    graph = {}
    for path in sorted((ROOT / "src" / "balancepoint").glob("*.py")):
        imported = set()
        for node in ast.walk(ast.parse(path.read_text(), str(path))):
            if not isinstance(node, ast.ImportFrom):
                continue
            if node.level == 1 and node.module:
                imported.add(node.module.split(".")[0])
            elif node.level == 1 or node.module == "balancepoint":
                imported.update(alias.name for alias in node.names)
            elif node.module and node.module.startswith("balancepoint."):
                imported.add(node.module.split(".")[1])
        graph[path.stem] = imported
    assert {"characterise", "handover", "transient"} <= set(graph)
    return graph


def test_handover_imports_nothing_from_characterise():
    graph = package_imports()
    assert "characterise" not in graph["handover"]
    assert "handover" in graph["characterise"]


def test_package_imports_have_no_cycle():
    graph = package_imports()
    for start in graph:
        parent = {}
        waiting = [start]
        while waiting:
            module = waiting.pop()
            for name in graph.get(module, ()):
                if name == start:
                    cycle = [module]
                    while cycle[-1] != start:
                        cycle.append(parent[cycle[-1]])
                    raise AssertionError(f"import cycle: {' -> '.join([*reversed(cycle), start])}")
                if name not in parent:
                    parent[name] = module
                    waiting.append(name)

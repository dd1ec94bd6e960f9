"""Shared test helpers: a fresh scratch folder per test under build/scratch/,
and the loader of the template gate's planted cases."""
import importlib.util
import shutil
from pathlib import Path

import pytest

from yokededge import kit


def fresh_dir(path: Path) -> Path:
    """An empty folder at path (removed first if it exists)."""
    path = Path(path)
    if path.exists():
        shutil.rmtree(path)
    path.mkdir(parents=True)
    return path


@pytest.fixture
def scratch(request):
    """An empty folder of this test: build/scratch/<test module>/<test name>."""
    name = "".join(ch if ch.isalnum() or ch in "-_." else "_" for ch in request.node.name)
    return fresh_dir(kit.BUILD / "scratch" / request.module.__name__ / name)


def load_plant(path: Path):
    """A planted case (a module of tests/cases/template_faults/), after checking
    that its first lines say it is a deliberate test bug."""
    path = Path(path)
    if not path.is_file():
        raise AssertionError(f"planted case missing: {path}")
    if not any("deliberate test bug" in ln.lower() for ln in path.read_text().splitlines()[:3]):
        raise AssertionError(f"{path.name}: its first lines do not say it is a deliberate test bug")
    spec = importlib.util.spec_from_file_location(f"template_fault_{path.stem}", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod

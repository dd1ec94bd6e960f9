"""Shared test helpers: a fresh scratch folder per test under build/scratch/."""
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

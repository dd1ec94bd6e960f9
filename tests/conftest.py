"""Shared test helpers: a fresh scratch folder per test under build/scratch/,
no test ever skipped (a skip is reported as a failure: a miss belongs on
UNMET.md, never in a skip),
the loader of the template gate's planted cases, and the loader of a patched
copy of a module of the package (the planted bugs of the cross-checks)."""
import importlib.util
import shutil
import subprocess
import sys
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


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    """A skipped test (a skip mark, pytest.skip, or a parametrize over nothing)
    fails: nothing is skipped in this project's gates."""
    outcome = yield
    rep = outcome.get_result()
    if rep.skipped:
        rep.outcome = "failed"
        rep.longrepr = f"{item.nodeid}: skipped, and no gate may be skipped ({rep.longrepr})"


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


def patched_module(src: Path, patch: Path | None, scratch: Path, name: str):
    """`src` (a module of yokededge/) copied into `scratch`, `patch` applied to
    the copy with `patch` (it must apply and change it), and the copy imported
    as yokededge.<name>, so that its relative imports reach the package. The
    product is never touched."""
    scratch = Path(scratch)
    scratch.mkdir(parents=True, exist_ok=True)
    copy = scratch / Path(src).name
    shutil.copyfile(src, copy)
    if patch is not None:
        proc = subprocess.run([kit.tool("patch"), "--batch", "--forward", "-i", str(Path(patch).resolve()),
                               str(copy)], cwd=scratch, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True)
        if proc.returncode != 0:
            raise AssertionError(f"{Path(patch).name} does not apply to {src}:\n{proc.stdout}")
        if copy.read_text() == Path(src).read_text():
            raise AssertionError(f"{Path(patch).name} changed nothing")
    full = f"yokededge.{name}"
    spec = importlib.util.spec_from_file_location(full, copy)
    mod = importlib.util.module_from_spec(spec)
    sys.modules[full] = mod
    spec.loader.exec_module(mod)
    return mod

"""The list of what is unmet (the specification, section 10.3): UNMET.md names every
cell, corner and figure of the specification that is not yet built or met. This
test reads the specification's own tables and lists (the cells of section 4, the
corners of section 1.3, the figures of section 5.3, the faults of section 9 and
the reports of section 10), so that one that is neither built nor listed fails CI.
The one cell named here is in a made-up mapping of the committed bench figures
(a figure missing from it must fail); nothing here checks one cell."""
import csv
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from yokededge import kit

ROOT = kit.ROOT
UNMET = ROOT / "UNMET.md"
SPEC = ROOT.parent / "shared" / "specification.md"
VIEWS = ("{c}.cdl", "layout.py", "{c}.v", "{c}.lef", "{c}_typ.lib", "{c}_slow.lib")
ITEMS = Path(__file__).parent / "cases" / "spec_items.csv"


def spec_text() -> str:
    if not SPEC.is_file():
        raise AssertionError(f"specification not found beside the repository: {SPEC}")
    return SPEC.read_text()


def section(text: str, head: str) -> str:
    m = re.search(rf"^## {re.escape(head)}\b.*?$(.*?)(?=^## )", text, re.M | re.S)
    if not m:
        raise AssertionError(f"specification section '{head}' not found")
    return m.group(1)


def spec_cells(text: str) -> list[str]:
    cells = []
    for line in section(text, "4 Cells").splitlines():
        if line.startswith("| yo_"):
            cells += re.findall(r"yo_\w+", line.split("|")[1])
    if len(cells) < 10:
        raise AssertionError(f"read only {len(cells)} cells from the specification, section 4")
    return cells


def spec_corners(text: str) -> dict[str, str]:
    rows = {}
    for line in section(text, "1 Process, devices and corners").splitlines():
        f = [x.strip() for x in line.split("|")]
        if len(f) > 7 and f[2].startswith("mos_"):
            rows[f[1]] = f[7]
    if len(rows) != 6:
        raise AssertionError(f"read {len(rows)} corners from the specification, section 1.3")
    return rows


def unmet_items() -> list[str]:
    if not UNMET.is_file():
        raise AssertionError("UNMET.md is missing")
    rows = [ln for ln in UNMET.read_text().splitlines() if ln.startswith("| ") and not ln.startswith("| item")
            and not set(ln) <= set("|- ")]
    for ln in rows:
        f = [x.strip() for x in ln.strip("|").split("|")]
        if len(f) != 4 or not all(f):
            raise AssertionError(f"UNMET.md row without item, section, status and reason: {ln}")
    return [ln.strip("|").split("|")[0].strip() for ln in rows]


def built(cell: str) -> bool:
    d = ROOT / "cells" / cell
    return all((d / v.format(c=cell)).is_file() for v in VIEWS)


def test_every_spec_cell_is_built_or_listed():
    items = " ".join(unmet_items())
    missing = [c for c in spec_cells(spec_text()) if not built(c) and c not in items]
    assert not missing, f"cells neither built nor on the list of what is unmet: {missing}"


def test_every_corner_outside_ci_is_run_or_listed():
    items = " ".join(unmet_items())
    outside = [c for c, where in spec_corners(spec_text()).items() if where != "CI"]
    assert outside == ["fast", "sf", "fs", "slowcold"]
    missing = [c for c in outside if f"corner {c}" not in items]
    assert not missing, f"corners neither run by make corners nor listed: {missing}"


def test_ci_corners_match_the_specification():
    corners = spec_corners(spec_text())
    assert [c for c, where in corners.items() if where == "CI"] == kit.CI_CORNERS


def test_list_rows_are_complete(tmp_path):
    assert unmet_items()


def test_a_row_without_reason_fails(tmp_path, monkeypatch):
    bad = tmp_path / "UNMET.md"
    bad.write_text("| item | section | status | reason |\n|---|---|---|---|\n| corner fast | 1.3 | not built |  |\n")
    monkeypatch.setattr(sys.modules[__name__], "UNMET", bad)
    with pytest.raises(AssertionError, match="row without item, section, status and reason"):
        unmet_items()


def test_an_unlisted_unbuilt_cell_fails(tmp_path, monkeypatch):
    empty = tmp_path / "UNMET.md"
    empty.write_text("| item | section | status | reason |\n|---|---|---|---|\n| corner fast | 1.3 | not built | x |\n")
    monkeypatch.setattr(sys.modules[__name__], "UNMET", empty)
    with pytest.raises(AssertionError, match="cells neither built nor on the list of what is unmet"):
        test_every_spec_cell_is_built_or_listed()


# ---------------------------------------------------------------- figures, faults, reports

def spec_items(text: str) -> list[tuple[str, str]]:
    """(section, item) of the specification's section 5.3 figures (each bullet's
    name), section 9 faults (9.1 and 9.2, split at their semicolons) and section
    10 reports (10.1, 10.2, 10.3: the words before the first comma or colon)."""
    out = []
    bench = section(text, "5 Bench")
    m = re.search(r"^5\.3 .*?$(.*?)^The papers", bench, re.M | re.S)
    if not m:
        raise AssertionError("specification section 5.3: its list of figures not found")
    for ln in m.group(1).splitlines():
        if ln.startswith("- "):
            out.append(("5.3", ln[2:].split(":")[0].strip().rstrip(".")))
    faults = " ".join(section(text, "9 Faults that must be caught").split())
    for sec in ("9.1", "9.2"):
        m = re.search(rf"{re.escape(sec)} [^:]*: (.*?)(?= 9\.\d |$)", faults)
        if not m:
            raise AssertionError(f"specification section {sec} not found")
        out += [(sec, x.strip().rstrip(".")) for x in m.group(1).split(";")]
    reports = " ".join(section(text, "10 Reports").split())
    for sec in ("10.1", "10.2", "10.3"):
        m = re.search(rf"{re.escape(sec)} ([^,:]*)", reports)
        if not m:
            raise AssertionError(f"specification section {sec} not found")
        out.append((sec, m.group(1).strip()))
    if len([s for s, _ in out if s == "5.3"]) < 5 or len([s for s, _ in out if s.startswith("9")]) < 10:
        raise AssertionError(f"read too few figures or faults from the specification: {out}")
    return out


def item_map(path: Path = None) -> dict[tuple[str, str], str]:
    path = path or ITEMS
    rows = [r for r in csv.reader(ln for ln in path.read_text().splitlines() if not ln.startswith("#"))]
    if not rows or rows[0] != ["section", "item", "built_by"]:
        raise AssertionError(f"{path}: header {rows[:1]}")
    out = {}
    for r in rows[1:]:
        if len(r) != 3 or not all(r):
            raise AssertionError(f"{path}: garbled row {r}")
        out[(r[0], r[1])] = r[2]
    return out


def is_built(how: str, items: list[str]) -> str | None:
    """None when `how` (a built_by of spec_items.csv) holds; else why not."""
    kind, _, what = how.partition(":")
    if kind == "file":
        missing = [p for p in (x.strip() for x in what.split(" + ")) if not (ROOT / p).is_file()]
        return f"missing {missing}" if missing else None
    if kind == "json":
        path, _, keys = what.partition("#")
        if not (ROOT / path).is_file():
            return f"missing {path}"
        node = json.loads((ROOT / path).read_text())
        for k in keys.split("."):
            if not isinstance(node, dict) or k not in node:
                return f"{path} has no {keys}"
            node = node[k]
        return None
    if kind == "unmet":
        return None if what in items else f"no row '{what}' in UNMET.md"
    return f"unknown kind {kind!r}"


def unbuilt_items(text: str, mapping: dict) -> list[str]:
    items = unmet_items()
    out = []
    for key in spec_items(text):
        if key not in mapping:
            out.append(f"{key}: neither built nor listed (no row in {ITEMS.name})")
            continue
        why = is_built(mapping[key], items)
        if why:
            out.append(f"{key}: {why}")
    return out


def test_every_figure_fault_and_report_is_built_or_listed():
    bad = unbuilt_items(spec_text(), item_map())
    assert not bad, bad


def test_an_unlisted_fault_of_the_specification_fails():
    text = spec_text().replace("two ports swapped in a subcircuit line (LVS alone).",
                               "two ports swapped in a subcircuit line (LVS alone); "
                               "a well tap removed (DRC).")
    assert "a well tap removed" in text
    bad = unbuilt_items(text, item_map())
    assert len(bad) == 1 and "a well tap removed (DRC)" in bad[0] and "neither built nor listed" in bad[0]


def test_an_unlisted_figure_of_the_specification_fails():
    text = spec_text().replace("- PDP: D-Q delay times power", "- Leakage: the hold state\n- PDP: D-Q delay times power")
    bad = unbuilt_items(text, item_map())
    assert len(bad) == 1 and "Leakage" in bad[0], bad


def test_a_fault_whose_file_is_gone_fails():
    mapping = item_map()
    key = ("9.2", "MP2's gate connection cut")
    mapping[key] = "file:tests/cases/faults/nokit_mp2_gate_cut.patch"
    bad = unbuilt_items(spec_text(), mapping)
    assert len(bad) == 1 and "nokit_mp2_gate_cut.patch" in bad[0], bad


def test_a_figure_missing_from_the_bench_report_fails():
    mapping = item_map()
    mapping[("5.3", "PDP")] = "json:reports/bench/yo_detff_yu12_1_typ.json#pdp_nokit"
    bad = unbuilt_items(spec_text(), mapping)
    assert len(bad) == 1 and "pdp_nokit" in bad[0], bad


def test_a_listed_item_without_its_unmet_row_fails():
    mapping = item_map()
    mapping[("10.2", "Target")] = "unmet:target: nokit"
    bad = unbuilt_items(spec_text(), mapping)
    assert len(bad) == 1 and "target: nokit" in bad[0], bad


def test_a_skipped_test_fails(tmp_path):
    """tests/conftest.py turns every skip (a mark, pytest.skip, a parametrize
    over nothing) into a failure: a miss goes on this list, never into a skip."""
    import shutil
    import subprocess
    shutil.copy(ROOT / "tests" / "conftest.py", tmp_path / "conftest.py")
    (tmp_path / "test_s.py").write_text(
        "import pytest\n\n@pytest.mark.skip(reason='x')\ndef test_marked():\n    pass\n\n"
        "def test_called():\n    pytest.skip('y')\n\n@pytest.mark.parametrize('x', [])\n"
        "def test_empty(x):\n    pass\n\ndef test_plain():\n    pass\n")
    proc = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "--rootdir",
                           str(tmp_path), str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    out = proc.stdout
    assert proc.returncode == 1 and "skipped" not in out.splitlines()[-1], out[-1500:]
    assert "1 passed" in out and out.count("no gate may be skipped") >= 3, out[-1500:]


# ---------------------------------------------------------------- the files read from ../shared

def test_every_shared_file_is_there():
    from yokededge import sharedcheck
    assert sharedcheck.problems() == []


def test_a_missing_or_empty_shared_file_is_named(tmp_path):
    """yokededge/sharedcheck.py, which make and make test run first, names each
    file that is missing or empty, and an index that lists no file."""
    from yokededge import sharedcheck
    shared = tmp_path / "shared"
    (shared / "references").mkdir(parents=True)
    assert sharedcheck.problems(shared) == [f"missing: {shared / 'specification.md'}",
                                            f"missing: {shared / 'references' / 'INDEX.md'}"]
    (shared / "specification.md").write_text("")
    (shared / "references" / "INDEX.md").write_text("| title | who | file |\n|---|---|---|\n")
    assert sharedcheck.problems(shared) == [f"empty: {shared / 'specification.md'}",
                                            f"{shared / 'references' / 'INDEX.md'} lists no reference file"]
    (shared / "specification.md").write_text("# spec\n")
    (shared / "references" / "INDEX.md").write_text("| t | a | `one.txt` |\n| u | b | `two.txt` |\n")
    (shared / "references" / "one.txt").write_text("text\n")
    assert sharedcheck.problems(shared) == [f"missing: {shared / 'references' / 'two.txt'}"]
    (shared / "references" / "two.txt").write_text("text\n")
    assert sharedcheck.problems(shared) == []


def test_make_stops_at_once_without_shared(tmp_path):
    """`make` (and `make test`) in a clone with no ../shared beside it stops at
    its first step, naming the specification, before anything is built."""
    root = tmp_path / "clone"
    shutil.copytree(ROOT / "yokededge", root / "yokededge",
                    ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(ROOT / "Makefile", root / "Makefile")
    (root / "cells" / "yo_detff_nokit_1").mkdir(parents=True)
    for target in ("all", "test"):
        proc = subprocess.run([kit.tool("make"), "-C", str(root), target, f"PYTHON_EXE={sys.executable}"],
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                              env={k: v for k, v in os.environ.items() if k != "MAKEFLAGS"})
        assert proc.returncode != 0, proc.stdout
        assert f"missing: {tmp_path / 'shared' / 'specification.md'}" in proc.stdout, proc.stdout
        assert not (root / ".venv").exists() and not (root / "build").exists(), proc.stdout


def test_a_missing_list_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sys.modules[__name__], "UNMET", tmp_path / "UNMET.md")
    with pytest.raises(AssertionError, match="UNMET.md is missing"):
        unmet_items()


@pytest.mark.parametrize("row", ["| corner fast | 1.3 | not built | x | extra |",
                                 "| corner fast | 1.3 | not built",
                                 "|  | 1.3 | not built | x |"], ids=["five-cells", "cut-short", "no-item"])
def test_a_garbled_row_fails(tmp_path, monkeypatch, row):
    bad = tmp_path / "UNMET.md"
    bad.write_text(f"| item | section | status | reason |\n|---|---|---|---|\n{row}\n")
    monkeypatch.setattr(sys.modules[__name__], "UNMET", bad)
    with pytest.raises(AssertionError, match="row without item, section, status and reason"):
        unmet_items()


def test_a_garbled_item_list_fails(tmp_path):
    """tests/cases/spec_items.csv with a garbled row or header is an error."""
    bad = tmp_path / "items.csv"
    bad.write_text("section,item,built_by\n5.3,D-Q delay\n")
    with pytest.raises(AssertionError, match="garbled row"):
        item_map(bad)
    bad.write_text("section,what,built_by\n5.3,D-Q delay,file:x\n")
    with pytest.raises(AssertionError, match="header"):
        item_map(bad)

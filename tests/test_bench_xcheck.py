"""Independent cross-check of the bench figures (the specification, sections
5.1 to 5.4 and 5.6): yokededge/benchx.py, written apart from
yokededge/bench.py, reruns every figure of build/bench/<cell>/<corner>/bench.json
with decks of its own and compares (CLK-Q and CLK slew within 1% or 1 ps, D-Q
minima within 2% or 2 ps on a fixed grid of D arrivals, power parts, total and
energy per bit within 3%, PDP within 5%, the data rate placed within one
bisection step).

Planted faults: tests/cases/bench_faults/*.patch are unified diffs against
yokededge/bench.py, each a deliberate test bug. A copy of bench.py with the
patch applied (by `patch`) is imported as its own module and its
parse(log_text, cell, corner) reads the saved session log
build/bench/<cell>/<corner>/bench.log; its figures must fail the comparison,
on a row of the figure the patch's `expect-fail:` header line names, while the
unpatched parse on the same log passes.

The comparison runs on every built cell (kit.cells()) and the kit's
flip-flop; the planted faults, the gate's own cases, run once on
yo_detff_yu12_1 and the kit's flip-flop."""
import json
import shutil
import time
from pathlib import Path

import pytest
from conftest import patched_module

from yokededge import bench, benchx, kit

# Every built cell and the kit flip-flop (the bench runs on each); the planted
# parser faults, the gate's own cases, run on yo_detff_yu12_1 and the kit flip-flop.
CASES = [(cell, corner) for cell in kit.cells() + [bench.KIT_REFERENCE] for corner in kit.CI_CORNERS]
FAULTS = kit.ROOT / "tests" / "cases" / "bench_faults"
BENCH_PY = kit.ROOT / "yokededge" / "bench.py"
# Planted faults run on every (cell, corner) pair; a patch that can have no
# effect on a single-edge cell (the rise/fall edge swap: it has no falling
# capturing edge; the shortest stream: it has one stream) says so with
# `cells: detff`, and on such a cell the test checks that the parse is unchanged.
PLANT_CASES = [(cell, corner) for cell in ("yo_detff_yu12_1", bench.KIT_REFERENCE) for corner in kit.CI_CORNERS]


def bench_dir(cell, corner) -> Path:
    return kit.BUILD / "bench" / cell / corner


def bench_json(cell, corner) -> Path:
    """The bench's figures as `make` left them when made from the sources in
    the work tree; otherwise the bench runs here first (bench.built_or_run)."""
    bench.built_or_run([cell], [corner])
    path = bench_dir(cell, corner) / "bench.json"
    if not path.is_file():
        pytest.fail(f"{path} is missing after the bench ran")
    return path


class _Cache:
    """Independent rows per (cell, corner), and per planted result, for the session."""

    def __init__(self):
        self.rows = {}
        self.times = {}

    def rows_for(self, cell, corner):
        if (cell, corner) not in self.rows:
            t = time.time()
            self.rows[(cell, corner)] = benchx.check(benchx.load_result(bench_json(cell, corner)),
                                                     kit.BUILD / "benchx" / cell / corner)
            self.times[(cell, corner)] = time.time() - t
            print(f"benchx {cell} {corner}: {self.times[(cell, corner)]:.0f} s")
        return self.rows[(cell, corner)]


_CACHE = _Cache()


@pytest.fixture(scope="module")
def xcheck():
    return _CACHE


def _report(rows) -> str:
    return "\n".join(r.line() for r in rows)


@pytest.mark.parametrize("cell,corner", CASES)
def test_bench_figures_match_independent_runs(xcheck, cell, corner):
    rows = xcheck.rows_for(cell, corner)
    print(_report(rows))
    bad = benchx.failures(rows)
    assert rows and not bad, f"{cell} {corner}: bench figures disagree with the independent check:\n{_report(bad)}"


# ---------------------------------------------------------------- planted faults

def patches() -> list:
    return sorted(FAULTS.glob("*.patch"))


def patch_header(path: Path) -> dict:
    """The header lines before `---`: the first lines must say it is a deliberate
    test bug; `expect-fail: <figure prefix>` names the rows that must fail."""
    head = []
    for ln in path.read_text().splitlines():
        if ln.startswith("--- "):
            break
        head.append(ln)
    if not any("deliberate test bug" in ln.lower() for ln in head[:3]):
        raise AssertionError(f"{path.name}: its first lines do not say it is a deliberate test bug")
    info = {"expect": [], "cells": None}
    for ln in head:
        body = ln.lstrip("#").strip()
        if body.lower().startswith("expect-fail:"):
            info["expect"] += body.split(":", 1)[1].split()
        if body.lower().startswith("cells:"):
            info["cells"] = body.split(":", 1)[1].split()[0]
    if not info["expect"]:
        raise AssertionError(f"{path.name}: no `expect-fail:` line")
    return info


def load_bench(scratch: Path, patch_file: Path | None, tag: str):
    """bench.py copied into scratch (patched when patch_file is given), imported
    as a module of the yokededge package under its own name."""
    return patched_module(BENCH_PY, patch_file, scratch, f"_benchx_plant_{tag}")


def parsed(mod, cell, corner) -> dict:
    log = bench_dir(cell, corner) / "bench.log"
    if not log.is_file():
        pytest.fail(f"{log} is missing: run `python -m yokededge.bench` first")
    saved = benchx.load_result(bench_json(cell, corner))
    res = json.loads(json.dumps(mod.parse(log.read_text(), cell, corner)))  # as bench.json would hold it
    # parse gives the figures; the netlist path is added by the bench's run
    for key in ("netlist",):
        res.setdefault(key, saved.get(key))
    return res


def _scratch(tag) -> Path:
    path = kit.BUILD / "benchx" / "plants" / tag
    if path.exists():
        shutil.rmtree(path)
    return path


@pytest.mark.parametrize("cell,corner", PLANT_CASES)
def test_unpatched_parse_passes(xcheck, cell, corner):
    mod = load_bench(_scratch(f"clean_{cell}_{corner}"), None, f"clean_{cell}_{corner}")
    res = parsed(mod, cell, corner)
    xcheck.rows_for(cell, corner)  # the shared runs first
    rows = benchx.check(res, kit.BUILD / "benchx" / cell / corner)
    bad = benchx.failures(rows)
    assert not bad, f"unpatched parse of bench.log fails the check:\n{_report(bad)}"


def test_planted_faults_present():
    names = {p.stem for p in patches()}
    want = {"delay_doubled", "edges_swapped", "qdir_swapped", "dq_max_not_min", "drive_twice", "drive_left_out",
            "rate_shortest"}
    assert want <= names, f"planted patches missing: {sorted(want - names)}"


@pytest.mark.parametrize("cell,corner", PLANT_CASES)
@pytest.mark.parametrize("patch_file", patches(), ids=lambda p: p.stem)
def test_planted_fault_is_caught(xcheck, patch_file, cell, corner):
    info = patch_header(patch_file)
    kind = benchx.expected_kind(cell)
    if info["cells"] and info["cells"] != kind:
        # the fault has no effect on this kind of cell (e.g. no falling capturing edge):
        # check that it indeed leaves the parse unchanged, rather than skipping
        clean = parsed(load_bench(_scratch(f"clean_{cell}_{corner}"), None, f"clean_{cell}_{corner}"), cell, corner)
        mod = load_bench(_scratch(f"{patch_file.stem}_{cell}_{corner}"), patch_file,
                         f"{patch_file.stem}_{cell}_{corner}")
        assert parsed(mod, cell, corner) == clean
        return
    xcheck.rows_for(cell, corner)
    mod = load_bench(_scratch(f"{patch_file.stem}_{cell}_{corner}"), patch_file, f"{patch_file.stem}_{cell}_{corner}")
    res = parsed(mod, cell, corner)
    rows = benchx.check(res, kit.BUILD / "benchx" / cell / corner)
    bad = benchx.failures(rows)
    assert bad, f"{patch_file.name}: the planted fault passes the independent check on {cell} {corner}"
    hit = [r for r in bad if any(r.figure.startswith(e) for e in info["expect"])]
    assert hit, (f"{patch_file.name}: no failing row of {info['expect']} on {cell} {corner}; failing rows:\n"
                 f"{_report(bad)}")


# ---------------------------------------------------------------- missing or garbled inputs

def test_garbled_missing_result_or_netlist_raises():
    cell, corner = "yo_detff_yu12_1", "typ"
    tmp_path = _scratch("garbled")
    tmp_path.mkdir(parents=True)
    with pytest.raises(benchx.BenchxError):
        benchx.check(tmp_path / "absent" / "bench.json", tmp_path / "w")
    bad = tmp_path / "bench.json"
    bad.write_text('{"cell": "yo_detff_yu12_1", "corner": "typ", "clkq_ps": {')
    with pytest.raises(benchx.BenchxError):
        benchx.check(bad, tmp_path / "w")
    bad.write_text("[1, 2, 3]")
    with pytest.raises(benchx.BenchxError):
        benchx.check(bad, tmp_path / "w")
    res = benchx.load_result(bench_json(cell, corner))
    with pytest.raises(benchx.BenchxError):
        benchx.check({k: v for k, v in res.items() if k != "power"}, tmp_path / "w")
    garbled = json.loads(json.dumps(res))
    garbled["clkq_ps"]["fall"] = {"rise": "n/a"}
    with pytest.raises(benchx.BenchxError):
        benchx.check(garbled, tmp_path / "w")
    gone = dict(res, netlist=str(tmp_path / "no_such_netlist.spice"))
    with pytest.raises(benchx.BenchxError):
        benchx.check(gone, tmp_path / "w")
    empty = tmp_path / "empty.spice"
    empty.write_text("")
    with pytest.raises(benchx.BenchxError):
        benchx.check(dict(res, netlist=str(empty)), tmp_path / "w")
    other = tmp_path / "other.spice"
    other.write_text(".subckt something_else A B\n.ends\n")
    with pytest.raises(benchx.BenchxError):
        benchx.check(dict(res, netlist=str(other)), tmp_path / "w")
    # nothing was simulated for any of these
    assert not (tmp_path / "w").exists()


@pytest.mark.parametrize("tol", ["TOL_TIMING", "TOL_DQ"])
@pytest.mark.parametrize("side", [1, -1], ids=["above", "below"])
def test_tolerances_just_inside_and_just_past_each_side(tol, side):
    """Each tolerance of the comparison (benchx._tol_row), above and below the
    bench's figure, just inside and just past: the relative part at a figure
    where it is the larger, the absolute part where it is."""
    rel, absolute = getattr(benchx, tol)
    big = 10 * absolute / rel                   # the relative part is the larger here
    for b, t in ((big, rel * big), (absolute / rel / 10, absolute)):
        assert benchx._tol_row("x", b, b + side * 0.999 * t, rel, absolute).ok
        assert not benchx._tol_row("x", b, b + side * 1.001 * t, rel, absolute).ok


@pytest.mark.parametrize("tol,absolute", [("TOL_POWER", 1e-3), ("TOL_PDP", 1e-6)])
@pytest.mark.parametrize("side", [1, -1], ids=["above", "below"])
def test_power_tolerances_just_inside_and_just_past_each_side(tol, absolute, side):
    rel = getattr(benchx, tol)
    b = 10.0
    assert benchx._tol_row("x", b, b + side * 0.999 * rel * b, rel, absolute).ok
    assert not benchx._tol_row("x", b, b + side * 1.001 * rel * b, rel, absolute).ok


def test_a_missing_or_garbled_figure_is_no_pass():
    assert not benchx._tol_row("x", "garbled", 1.0, 0.01, 1.0).ok
    assert not benchx._tol_row("x", 1.0, None, 0.01, 1.0).ok
    assert not benchx._tol_row("x", 1.0, float("nan"), 0.01, 1.0).ok


@pytest.mark.parametrize("bad_at", [3, 9], ids=["early", "late"])
def test_rate_pass_takes_the_worst_bit_in_both_orders(bad_at):
    """benchx.rate_pass on a made-up Q: every bit right but two, one 0.05 V and
    one 0.20 V outside the capture band, in both orders: the worst bit is the
    one further out, and bits 0 and 1 are not judged."""
    import numpy as np
    vdd, period = 1.2, benchx.BIT
    bits = "0101010101"
    level = {i: int(b) * vdd for i, b in enumerate(bits)}
    other = 6 if bad_at == 3 else 4
    level[bad_at] = (vdd - benchx.CAPTURE * vdd - 0.20) if bits[bad_at] == "1" else (benchx.CAPTURE * vdd + 0.20)
    level[other] = (vdd - benchx.CAPTURE * vdd - 0.05) if bits[other] == "1" else (benchx.CAPTURE * vdd + 0.05)
    level[0] = 0.6                                  # far off, but bit 0 is not judged
    samples = [(benchx.LEAD + (i + 1) * period - benchx.EDGE / 2) * 1e-12 for i in range(len(bits))]
    t = np.array(sorted([0.0] + samples + [s + 1e-12 for s in samples] + [s - 1e-12 for s in samples]))
    vq = np.array([level[min(range(len(bits)), key=lambda i: abs(samples[i] - x))] for x in t])
    worst, excess = benchx.rate_pass((None, (t, (vq,))), (bits, period), vdd)
    assert worst == bad_at and excess == pytest.approx(0.20, abs=1e-9), (worst, excess)


@pytest.mark.parametrize("side", ["left", "right"])
def test_dq_minimum_is_the_least_in_both_orders(monkeypatch, side):
    """benchx.timing on made-up D-Q figures (no ngspice): a V over the D
    arrival whose lowest point lies left or right of the bench's own point;
    the minimum and where it is come out the least, on the fine grid."""
    lowest = -7.0 if side == "left" else 9.0

    def fake_job(ctx, edge, qdir, s, name):
        return ("job", name), dict(s=s, edge=edge, qdir=qdir)
    monkeypatch.setattr(benchx, "timing_job", fake_job)
    monkeypatch.setattr(benchx, "run_all", lambda jobs: list(jobs))
    monkeypatch.setattr(benchx, "read_clkq", lambda o, i, vdd: {"clkq": 300.0, "slew": 40.0})
    monkeypatch.setattr(benchx, "read_dq", lambda o, i, vdd: 400.0 + abs(i["s"] - lowest))
    ctx = {"vdd": 1.2, "kind": "detff"}
    res = {"dq_at_ps": {e: {"rise": 0.0, "fall": 0.0} for e in ("rise", "fall")}}
    out = benchx.timing(ctx, res)
    for c, d in out["dq"].items():
        assert d["min"] == pytest.approx(400.0) and d["at"] == pytest.approx(lowest), (c, d)

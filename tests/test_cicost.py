"""The CI cost records and the projection of the full library (the
specification, section 7.8; yokededge/cicost.py, yokededge/cicost_plugin.py):
records missing, garbled or of two runs are errors, never zeros; the table and
the projection of made-up records equal the figures worked by hand; the floor
is the longest piece; every collected test lands in a named stage; the report
is not written without the characterisation benchmark's result. The cell
names here are those of made-up records and of the specification's table,
not a cell that this file checks."""
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from yokededge import bench, cicost, kit
from yokededge import cicost_plugin as plugin

ROOT = kit.ROOT
CELLS = ["yo_a", "yo_b"]
N_LIB = 5


def write_make(root, stage, cell, step, cpu, wall=1.0, once=False, shares=(), rc=0, cells=CELLS, cores=8, tag=""):
    rec = {"kind": cicost.KIND, "version": cicost.VERSION, "source": "make", "stage": stage, "cell": cell,
           "step": step, "once": once, "shares": list(shares),
           "command": [".venv/bin/python", "-m", f"yokededge.{step}"] + ([] if cell in ("all", "block") else [cell]),
           "cpu_s": cpu, "user_s": cpu, "sys_s": 0.0, "wall_s": wall, "exit_code": rc, "pid": 1,
           "cells_built": list(cells), "cores": cores, "started": "2000-01-01T00:00:00+00:00"}
    path = Path(root) / "make" / f"{stage.replace(' ', '_')}__{cell}__{step}{tag}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(rec))
    return path


def write_tests(root, tests, role="single", dist="no", process_cpu=None, reported=None, cells=CELLS, name="main__1"):
    """tests: (nodeid, cell, cpu, wall); stage from the plugin's table."""
    lines = [{"type": "start", "kind": cicost.KIND, "version": cicost.VERSION, "worker": "", "pid": 1,
              "cells_built": list(cells), "cores": 8, "dist": dist, "command": ["tests/"]}]
    for nodeid, cell, cpu, wall in tests:
        lines.append({"type": "test", "nodeid": nodeid, "file": plugin.split_nodeid(nodeid)[0],
                      "stage": plugin.stage_of(nodeid), "cell": cell, "cpu_s": cpu, "wall_s": wall,
                      "outcome": "passed"})
    end = {"type": "end", "role": role, "tests_cpu_s": sum(t[2] for t in tests), "session_wall_s": 50.0,
           "process_cpu_s": process_cpu if process_cpu is not None else sum(t[2] for t in tests)}
    if role != "worker":
        end["reported"] = reported if reported is not None else [t[0] for t in tests]
    lines.append(end)
    path = Path(root) / "test" / f"{name}.jsonl"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(json.dumps(x) + "\n" for x in lines))
    return path


TESTS = [("tests/test_drc.py::test_x", "cells", 6.0, 3.0),
         ("tests/test_drc.py::test_kit_cell", "library", 1.0, 1.0),
         ("tests/test_block.py::test_b", "block", 20.0, 20.0),
         ("tests/test_bench.py::test_c[yo_a]", "yo_a", 2.0, 2.0)]


def full_run(root):
    """One complete made-up run of two cells (figures worked by hand in
    test_table_and_projection_by_hand)."""
    for c, lay, char in (("yo_a", 2.0, 10.0), ("yo_b", 4.0, 30.0)):
        write_make(root, "layout", c, "layout", lay)
        write_make(root, "views", c, "lef", 1.0)
        write_make(root, "characterisation", c, "charlib", char)
        write_make(root, "views", c, "datasheet", 0.5)
    write_make(root, "bench", "all", "bench", 30.0, wall=12.0, shares=["yo_a", "yo_b", "sg13g2_x"])
    write_make(root, "block", "block", "block", 100.0, wall=70.0)
    write_make(root, "simulation gate", "yo_a", "simgate", 4.0, once=True)
    write_tests(root, TESTS, process_cpu=35.0)


def compute(root, partial=False):
    makes, tests, errors = cicost.load(root)
    assert not errors, errors
    return cicost.compute(makes, tests, CELLS, N_LIB, partial)


# ---------------------------------------------------------------- missing and garbled records

def test_no_records_is_an_error(tmp_path):
    lines = []
    assert cicost.project(tmp_path / "cost", out=lines.append, n_library=N_LIB, cells_now=CELLS) == 1
    assert "no projection" in lines[0] and "does not exist" in lines[1]
    (tmp_path / "cost").mkdir()
    lines.clear()
    assert cicost.project(tmp_path / "cost", out=lines.append, n_library=N_LIB, cells_now=CELLS) == 1
    assert "no records" in lines[1]


def test_complete_run_projects(tmp_path):
    full_run(tmp_path)
    lines = []
    assert cicost.project(tmp_path, out=lines.append, n_library=N_LIB, cells_now=CELLS) == 0
    text = "\n".join(lines)
    assert "Projected wall time on 2 cores" in text and "Projected wall time on 8 cores" in text


@pytest.mark.parametrize("garble", ["not-json", "truncated", "other-kind", "negative-cpu", "cpu-text",
                                   "failed-command", "unknown-stage", "no-command", "shares-without-all"])
def test_garbled_make_record_is_an_error(tmp_path, garble):
    full_run(tmp_path)
    path = tmp_path / "make" / "layout__yo_a__layout.json"
    rec = json.loads(path.read_text())
    if garble == "not-json":
        path.write_text("{layout")
    elif garble == "truncated":
        path.write_text(path.read_text()[:40])
    else:
        rec.update({"other-kind": {"kind": "something else"}, "negative-cpu": {"cpu_s": -1.0},
                    "cpu-text": {"cpu_s": "2.0"}, "failed-command": {"exit_code": 2},
                    "unknown-stage": {"stage": "routing"}, "no-command": {"command": []},
                    "shares-without-all": {"shares": ["yo_a"]}}[garble])
        path.write_text(json.dumps(rec))
    lines = []
    assert cicost.project(tmp_path, out=lines.append, n_library=N_LIB, cells_now=CELLS) == 1
    assert "layout__yo_a__layout.json" in "\n".join(lines)
    assert not any(ln.startswith("Projected") for ln in lines)


@pytest.mark.parametrize("garble", ["no-end-line", "garbled-line", "unknown-stage", "unknown-cell",
                                    "no-start-line", "tests-above-process", "leftover-file"])
def test_garbled_test_record_is_an_error(tmp_path, garble):
    full_run(tmp_path)
    path = tmp_path / "test" / "main__1.jsonl"
    lines = path.read_text().splitlines()
    if garble == "no-end-line":
        lines = lines[:-1]
    elif garble == "garbled-line":
        lines[2] = lines[2][:30]
    elif garble == "unknown-stage":
        lines[1] = lines[1].replace('"stage": "DRC"', '"stage": "routing"')
    elif garble == "unknown-cell":
        lines[1] = lines[1].replace('"cell": "cells"', '"cell": "sg13g2_x"')
    elif garble == "no-start-line":
        lines = lines[1:]
    elif garble == "tests-above-process":
        lines[-1] = lines[-1].replace('"process_cpu_s": 35.0', '"process_cpu_s": 20.0')
    elif garble == "leftover-file":
        (path.parent / "gw0__7.jsonl.7.tmp").write_text("")
    assert any(a != b for a, b in zip(lines, path.read_text().splitlines())) or garble in (
        "no-end-line", "no-start-line", "leftover-file")
    path.write_text("\n".join(lines) + "\n")
    out = []
    assert cicost.project(tmp_path, out=out.append, n_library=N_LIB, cells_now=CELLS) == 1
    assert not any(ln.startswith("Projected") for ln in out)


@pytest.mark.parametrize("drop", ["layout__yo_b__layout.json", "characterisation__yo_a__charlib.json",
                                  "bench__all__bench.json", "block__block__block.json",
                                  "simulation_gate__yo_a__simgate.json", "views__yo_b__datasheet.json"])
def test_missing_make_record_is_an_error(tmp_path, drop):
    full_run(tmp_path)
    (tmp_path / "make" / drop).unlink()
    with pytest.raises(cicost.CostError, match="missing record: make"):
        compute(tmp_path)
    res = compute(tmp_path, partial=True)       # a local partial build: named, never a zero
    assert res["missing"] and "PARTIAL" in cicost.projection_lines(res)[0]


def test_missing_test_records_is_an_error(tmp_path):
    full_run(tmp_path)
    (tmp_path / "test" / "main__1.jsonl").unlink()
    with pytest.raises(cicost.CostError, match="no pytest record"):
        compute(tmp_path)


def test_test_that_ran_without_measurement_is_an_error(tmp_path):
    full_run(tmp_path)
    write_tests(tmp_path, TESTS, process_cpu=35.0, reported=[t[0] for t in TESTS] + ["tests/test_lvs.py::test_y"])
    with pytest.raises(cicost.CostError, match="without a cost record"):
        compute(tmp_path)


def test_workers_without_their_controller_is_an_error(tmp_path):
    full_run(tmp_path)
    (tmp_path / "test" / "main__1.jsonl").unlink()
    write_tests(tmp_path, TESTS, role="worker", dist="loadfile", process_cpu=35.0, name="gw0__2")
    with pytest.raises(cicost.CostError, match="list of the tests that ran"):
        compute(tmp_path)


def test_records_of_two_runs_are_an_error(tmp_path):
    full_run(tmp_path)
    write_make(tmp_path, "layout", "yo_a", "layout", 2.0, tag="-again")
    with pytest.raises(cicost.CostError, match="two records of layout"):
        compute(tmp_path)
    (tmp_path / "make" / "layout__yo_a__layout-again.json").unlink()
    write_tests(tmp_path, TESTS[:1], name="main__9")
    with pytest.raises(cicost.CostError, match="measured twice"):
        compute(tmp_path)


def test_records_of_other_cells_are_an_error(tmp_path):
    full_run(tmp_path)
    write_make(tmp_path, "layout", "yo_a", "layout", 2.0, cells=["yo_a"])
    with pytest.raises(cicost.CostError, match="made with cells"):
        compute(tmp_path)


def test_bench_shares_must_name_every_built_cell(tmp_path):
    full_run(tmp_path)
    write_make(tmp_path, "bench", "all", "bench", 30.0, wall=12.0, shares=["yo_a", "sg13g2_x"])
    with pytest.raises(cicost.CostError, match="do not name the cells built"):
        compute(tmp_path)


# ---------------------------------------------------------------- the table and the projection by hand

def test_table_and_projection_by_hand(tmp_path):
    full_run(tmp_path)
    res = compute(tmp_path)
    pc = res["per_cell"]
    assert pc["layout"] == pytest.approx((2 + 4) / 2)
    assert pc["views"] == pytest.approx((1 + 1 + 0.5 + 0.5) / 2)
    assert pc["characterisation"] == pytest.approx((10 + 30) / 2)
    assert pc["bench"] == pytest.approx((30 * 2 / 3 + 2) / 2)          # two shares of three, and test_c[yo_a]
    assert pc["DRC"] == pytest.approx(6 / 2)
    assert pc["LVS"] is None and pc["faults"] is None                  # no record: shown as none, not as 0
    t = res["table"]
    assert t["bench"]["library"] == pytest.approx(10)                  # the kit flip-flop's share
    assert t["simulation gate"]["library"] == pytest.approx(4)         # the section 4.1 report, once
    assert t["DRC"]["library"] == pytest.approx(1)
    assert t["other"]["library"] == pytest.approx(35 - 29)             # pytest outside the tests
    assert t["block"]["block"] == pytest.approx(120)
    assert res["per_cell_total"] == pytest.approx(38.5)
    assert res["library_total"] == pytest.approx(21)
    assert res["block_total"] == pytest.approx(120)
    assert res["cpu_total"] == pytest.approx(38.5 * 5 + 120 * 1 + 21)  # 333.5
    # pieces: the block flow 70 s; one bench session 12 s (6 sessions on 8 cores);
    # the pytest session without xdist: (3 + 2) x 5/2 + 1 + 20 = 33.5 s
    walls = sorted(w for w, _ in res["pieces"])
    assert walls == pytest.approx([12.0, 33.5, 70.0])
    assert res["floor"][0] == pytest.approx(70.0) and "block flow" in res["floor"][1]
    assert res["walls"][2] == pytest.approx(333.5 / 2)                 # the CPU share is the greater
    assert res["walls"][8] == pytest.approx(70.0)                      # the floor is the greater
    text = "\n".join(cicost.projection_lines(res))
    assert "38.5 CPU-s per cell x 5 cells + 120.0 CPU-s per block run x 1 block run + 21.0 CPU-s library-wide = 333.5" in text
    assert "max(333.5 / 2, 70.0) = 166.8 s" in text and "max(333.5 / 8, 70.0) = 70.0 s" in text
    table = "\n".join(cicost.table_lines(res))
    assert "| LVS | - | - | - | - | - |" in table


@pytest.mark.parametrize("n_library,verdict", [(180, "58.9 min: within it"), (200, "65.3 min: above it")])
def test_verdict_of_section_7_8_on_each_side(tmp_path, n_library, verdict):
    """(38.5 x N + 141) / 2 CPU-s on two cores: N = 180 gives 3535.5 s, N = 200 gives 3920.5 s."""
    full_run(tmp_path)
    makes, tests, _ = cicost.load(tmp_path)
    res = cicost.compute(makes, tests, CELLS, n_library)
    assert verdict in "\n".join(cicost.projection_lines(res))
    (tmp_path / "make" / "block__block__block.json").unlink()
    makes, tests, _ = cicost.load(tmp_path)
    res = cicost.compute(makes, tests, CELLS, n_library, partial=True)
    text = "\n".join(cicost.projection_lines(res))
    assert "no verdict" in text and "within it" not in text and "above it" not in text


@pytest.mark.parametrize("order", [[(5.0, "a"), (9.0, "b")], [(9.0, "b"), (5.0, "a")]], ids=["rising", "falling"])
def test_floor_is_the_longest_piece_in_both_orders(order):
    assert cicost.longest(order) == (9.0, "b")


@pytest.mark.parametrize("cpu,floor,want", [(100.0, 30.0, 50.0), (100.0, 70.0, 70.0)],
                         ids=["cpu-greater", "floor-greater"])
def test_projected_wall_is_the_greater_of_share_and_floor(cpu, floor, want):
    assert cicost.projected_wall(cpu, 2, floor) == pytest.approx(want)


@pytest.mark.parametrize("first", ["test_drc.py", "test_lvs.py"])
def test_loadfile_piece_is_the_longest_file_in_both_orders(first):
    files = {"test_drc.py": [("tests/test_drc.py::t1", "cells", 1.0, 4.0)],              # 4 x 5/2 = 10
             "test_lvs.py": [("tests/test_lvs.py::t2", "library", 1.0, 7.0),              # 7 + 1 x 5/2 = 9.5
                             ("tests/test_lvs.py::t3", "yo_a", 1.0, 1.0)]}
    order = [first] + [f for f in files if f != first]
    recs = [{"role": "controller", "dist": "loadfile", "tests": []}]
    recs += [{"role": "worker", "dist": "worker", "tests": [{"nodeid": n, "file": f, "cell": c, "cpu_s": cpu, "wall_s": w}
                                                            for n, c, cpu, w in files[f]]} for f in order]
    (wall, what), = cicost.test_pieces(recs, 2, 5)
    assert wall == pytest.approx(10.0) and what.startswith("test_drc.py")


def test_longest_single_test_under_load():
    tests = [{"nodeid": "a", "file": "f", "cell": "cells", "cpu_s": 1, "wall_s": 3.0},
             {"nodeid": "b", "file": "f", "cell": "cells", "cpu_s": 1, "wall_s": 8.0}]
    recs = [{"role": "controller", "dist": "load", "tests": []}, {"role": "worker", "dist": "worker", "tests": tests}]
    (wall, what), = cicost.test_pieces(recs, 2, 5)
    assert wall == 8.0 and "b" in what


def test_specification_cells_are_read():
    cells = cicost.spec_cells()
    assert "yo_detff_yu12_1" in cells and "yo_dand4_2" in cells and len(cells) == len(set(cells))


def test_garbled_specification_is_an_error(tmp_path):
    bad = tmp_path / "specification.md"
    bad.write_text("# spec\n\n## 4 Cells\n\n| cell | what |\n|---|---|\n| yo_a | x |\n\n## 5 Bench\n")
    with pytest.raises(cicost.CostError, match="read 1 cells"):
        cicost.spec_cells(bad)
    with pytest.raises(cicost.CostError, match="not found"):
        cicost.spec_cells(tmp_path / "none.md")


def test_ci_times_read_or_garbled(tmp_path):
    (tmp_path / "ci_times.txt").write_text("0m0.010s 0m0.002s\n1m2.500s 0m3.250s\n")
    assert cicost.ci_times(tmp_path) == pytest.approx(62.5 + 3.25)
    (tmp_path / "ci_times.txt").write_text("0m0.010s 0m0.002s\n")
    with pytest.raises(cicost.CostError, match="garbled"):
        cicost.ci_times(tmp_path)
    (tmp_path / "ci_times.txt").write_text("0m0.010s 0m0.002s\n1m2.5 0m3.250s\n")
    with pytest.raises(cicost.CostError, match="garbled time"):
        cicost.ci_times(tmp_path)
    (tmp_path / "ci_times.txt").unlink()
    assert cicost.ci_times(tmp_path) is None


def test_ci_walls_read_or_garbled(tmp_path):
    assert cicost.ci_walls(tmp_path) == {}
    (tmp_path / "ci_walls.txt").write_text("make 700\ntest 600\ntotal 1320\n")
    assert cicost.ci_walls(tmp_path) == {"make": 700.0, "test": 600.0, "total": 1320.0}
    for bad in ("make\n", "make 7.5\n", "bench 10\n", "make 700 s\n"):
        (tmp_path / "ci_walls.txt").write_text(bad)
        with pytest.raises(cicost.CostError, match="garbled"):
            cicost.ci_walls(tmp_path)


def test_projection_names_the_walls_of_ci(tmp_path):
    """With ci_walls.txt the measured line gives .ci/run's own walls, not the
    sum of the recorded commands (which overlap when make runs steps side by side)."""
    full_run(tmp_path)
    (tmp_path / "ci_walls.txt").write_text("make 700\ntest 600\n")
    lines = []
    assert cicost.project(tmp_path, out=lines.append, n_library=N_LIB, cells_now=CELLS) == 0
    text = "\n".join(lines)
    assert "make 700 s wall, make test 600 s wall (measured by .ci/run)" in text


@pytest.mark.parametrize("children,rc", [("0m40.000s 0m2.000s", 1), ("3m0.000s 0m40.000s", 0)],
                         ids=["fewer-than-recorded", "more-than-recorded"])
def test_records_above_what_ci_used_are_an_error(tmp_path, children, rc):
    """The made-up run records 218 CPU-s (make 183, make test 35); bash's times
    give 42 (below it) or 220 (above it)."""
    full_run(tmp_path)
    makes, tests, _ = cicost.load(tmp_path)
    recorded = cicost.compute(makes, tests, CELLS, N_LIB)["measured_cpu"]
    assert recorded == pytest.approx(218.0)
    (tmp_path / "ci_times.txt").write_text(f"0m0.010s 0m0.002s\n{children}\n")
    assert (cicost.ci_times(tmp_path) > recorded) == (rc == 0)
    out = []
    assert cicost.project(tmp_path, out=out.append, n_library=N_LIB, cells_now=CELLS) == rc


def test_ci_run_prints_the_projection_after_the_list_and_fails_with_it():
    text = (ROOT / ".ci" / "run").read_text()
    unmet, proj, wall = text.index("cat UNMET.md"), text.index("-m yokededge.cicost project"), text.index("CI wall time")
    assert unmet < proj < wall
    line = next(ln for ln in text.splitlines() if "-m yokededge.cicost project" in ln)
    assert "rc=1" in line and "exit" not in line
    assert text.index("rm -rf build/cost") < text.index("\nmake\n")


# ---------------------------------------------------------------- the recorder of make's steps

def test_run_records_the_command_and_its_children(tmp_path):
    """The record holds the CPU of a grandchild that the child waited for: at
    least what the grandchild counted itself; output and exit code pass through."""
    probe = tmp_path / "grandchild_cpu"
    grandchild = tmp_path / "grandchild.py"
    grandchild.write_text("import os, sys\nx = 0\nfor i in range(3000000):\n    x += i\n"
                          "t = os.times()\nopen(sys.argv[1], 'w').write(str(t.user + t.system))\n")
    child = (f"import subprocess, sys; subprocess.run([sys.executable, {str(grandchild)!r}, {str(probe)!r}]); "
             "print('passed through'); sys.exit(3)")
    env = dict(os.environ, YO_BUILD=str(tmp_path / "build"))
    proc = subprocess.run([sys.executable, "-m", "yokededge.cicost", "run", "--stage", "layout", "--cell", "yo_a",
                           "--", sys.executable, "-c", child], cwd=ROOT, env=env, capture_output=True, text=True)
    assert proc.returncode == 3, proc.stderr
    assert "passed through" in proc.stdout
    (path,) = (tmp_path / "build" / "cost" / "make").glob("layout__yo_a__*.json")
    rec = json.loads(path.read_text())
    assert rec["exit_code"] == 3 and rec["stage"] == "layout" and rec["cell"] == "yo_a"
    assert rec["cpu_s"] >= float(probe.read_text())
    assert rec["command"][-2:] == ["-c", child]
    with pytest.raises(cicost.CostError, match="failed"):
        cicost.read_make_record(path)


def test_run_refuses_an_unknown_stage_or_cell(tmp_path):
    with pytest.raises(cicost.CostError, match="unknown stage"):
        cicost.run("routing", "yo_a", ["true"], out_dir=tmp_path)
    with pytest.raises(cicost.CostError, match="cell"):
        cicost.run("layout", "sg13g2_x", ["true"], out_dir=tmp_path)
    with pytest.raises(cicost.CostError, match="--share"):
        cicost.run("bench", "all", ["true"], out_dir=tmp_path)
    assert not list(tmp_path.iterdir())


def recipes(makefile: str, target: str) -> list[str]:
    m = re.search(rf"^{target}:.*\n((?:\t.*\n)+)", makefile, re.M)
    assert m, f"Makefile target {target} not found"
    return [ln.strip() for ln in m.group(1).splitlines()]


@pytest.mark.parametrize("target", ["cells", "views", "bench", "datasheets", "block", "reports"])
def test_makefile_records_every_step(target):
    """Every yokededge command of the build runs under the recorder."""
    text = (ROOT / "Makefile").read_text()
    steps = [ln for ln in recipes(text, target) if "-m yokededge." in ln]
    assert steps
    for ln in steps:
        assert re.search(r"\$\(COST\) .*-- \$\(PY\) -m yokededge\.", ln), ln
    assert re.search(r"^COST := \$\(PY\) -m yokededge\.cicost run$", text, re.M)


def test_makefile_bench_shares_and_plugin():
    text = (ROOT / "Makefile").read_text()
    (ln,) = [x for x in recipes(text, "bench") if "yokededge.bench" in x]
    assert f"--share {bench.KIT_REFERENCE}" in ln and "--cell all" in ln
    (tl,) = [x for x in recipes(text, "test") if "yokededge.stages" in x]
    from yokededge import stages
    cmd = stages.pytest_command(["test_cicost.py"], ROOT / "tests", 2)
    assert cmd[cmd.index("-p", cmd.index("no:cacheprovider")) + 1] == "yokededge.cicost_plugin"
    assert any("test_cicost.py" in files for _, files in stages.STAGES)


# ---------------------------------------------------------------- the plugin's stages

def collected() -> list[str]:
    env = {k: v for k, v in os.environ.items() if not k.startswith("PYTEST_")}
    proc = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q", "-p", "no:cacheprovider", "tests/"],
                          cwd=ROOT, env=env, capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout[-2000:] + proc.stderr[-2000:]
    ids = [ln for ln in proc.stdout.splitlines() if "::" in ln]
    assert len(ids) > 100
    return ids


def test_every_collected_test_lands_in_a_named_stage():
    ids = collected()
    stages = {i: plugin.stage_of(i) for i in ids}
    assert set(stages.values()) <= set(cicost.STAGES)
    stray = [i for i, s in stages.items() if s == "other" and plugin.split_nodeid(i)[0] not in plugin.OTHER_FILES]
    assert not stray, f"tests in no stage: {stray[:5]}"
    files = {plugin.split_nodeid(i)[0] for i in ids}
    assert files <= set(plugin.FILE_STAGES), sorted(files - set(plugin.FILE_STAGES))
    for fname, names in plugin.EXTRA_FAULTS.items():     # every listed fault test still exists
        have = {plugin.split_nodeid(i)[1] for i in ids if plugin.split_nodeid(i)[0] == fname}
        assert names <= have, sorted(names - have)
    cells = cicost.built_cells()
    assert {plugin.cell_of(i, cells) for i in ids} <= set(cells) | {"cells", "library", "block"}


@pytest.mark.parametrize("nodeid,stage,cell", [
    ("tests/test_drc.py::test_cell_is_drc_clean", "DRC", "cells"),
    ("tests/test_drc.py::test_layout_fault_fails_drc[spacing_cut.patch]", "faults", "cells"),
    ("tests/test_lvs.py::test_kit_cell_lvs_passes", "LVS", "library"),
    ("tests/test_liberty.py::test_worst_and_mean_not_swapped", "characterisation", "cells"),
    ("tests/test_liberty.py::test_falling_edge_turned_rising_fails", "faults", "cells"),
    ("tests/test_bench_xcheck.py::test_unpatched_parse_passes[yo_detff_yu12_1-typ]", "cross-checks", "yo_detff_yu12_1"),
    ("tests/test_bench_xcheck.py::test_planted_fault_is_caught[edges_swapped-sg13g2_dfrbpq_1-slow]", "faults", "library"),
    ("tests/test_block.py::test_lvs_d_clk_swapped_fails", "faults", "block"),
    ("tests/test_constraints.py::test_missing_sdc_fails", "block", "block"),
    ("tests/test_unmet.py::test_list_rows_are_complete", "other", "library"),
    ("tests/test_new_gate.py::test_something", "other", "cells"),
])
def test_stage_and_cell_of_a_test(nodeid, stage, cell):
    assert plugin.stage_of(nodeid) == stage
    assert plugin.cell_of(nodeid, ["yo_detff_yu12_1"]) == cell


def test_plugin_writes_one_record_per_process(tmp_path):
    """A small pytest session with the plugin: one record, its tests with
    their stages, the list of what ran; the projection reads it back."""
    tdir = tmp_path / "t"
    tdir.mkdir()
    (tdir / "test_drc.py").write_text("def test_clean():\n    assert sum(range(100000))\n\n"
                                      "def test_layout_fault_fails():\n    pass\n")
    (tdir / "test_lvs.py").write_text("def test_s():\n    assert 1 + 1 == 3\n")
    env = {k: v for k, v in os.environ.items() if not k.startswith("PYTEST_")}
    env["YO_BUILD"] = str(tmp_path / "build")
    proc = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-p", "yokededge.cicost_plugin",
                           "--rootdir", str(tdir), str(tdir)], cwd=ROOT, env=env, capture_output=True, text=True)
    assert proc.returncode == 1 and "1 failed, 2 passed" in proc.stdout, proc.stdout[-2000:]
    (path,) = (tmp_path / "build" / "cost" / "test").glob("main__*.jsonl")
    rec = cicost.read_test_record(path)
    assert rec["role"] == "single" and rec["dist"] == "no"
    got = {t["nodeid"].split("::")[-1]: (t["stage"], t["outcome"]) for t in rec["tests"]}
    assert got == {"test_clean": ("DRC", "passed"), "test_layout_fault_fails": ("faults", "passed"),
                   "test_s": ("LVS", "failed")}
    assert set(rec["reported"]) == {t["nodeid"] for t in rec["tests"]}
    assert rec["outside_cpu_s"] > 0


def test_plugin_under_xdist_records_workers_and_controller(tmp_path):
    """With pytest-xdist (-n 2 --dist loadfile): one record per worker with its
    tests, and the controller's with the list of what ran and how it was scheduled."""
    import xdist  # noqa: F401  (requirements.txt; a missing package is an error here)
    tdir = tmp_path / "t"
    tdir.mkdir()
    (tdir / "test_drc.py").write_text("def test_a():\n    pass\n\ndef test_b():\n    pass\n")
    (tdir / "test_lvs.py").write_text("def test_c():\n    pass\n")
    env = {k: v for k, v in os.environ.items() if not k.startswith("PYTEST_")}
    env["YO_BUILD"] = str(tmp_path / "build")
    proc = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-p", "yokededge.cicost_plugin",
                           "-n", "2", "--dist", "loadfile", "--rootdir", str(tdir), str(tdir)],
                          cwd=ROOT, env=env, capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout[-2000:]
    recs = [cicost.read_test_record(p) for p in sorted((tmp_path / "build" / "cost" / "test").glob("*.jsonl"))]
    roles = sorted(r["role"] for r in recs)
    assert roles == ["controller", "worker", "worker"]
    (ctrl,) = [r for r in recs if r["role"] == "controller"]
    assert ctrl["dist"] == "loadfile" and not ctrl["tests"]
    ran = {t["nodeid"] for r in recs for t in r["tests"]}
    assert ran == set(ctrl["reported"]) and len(ran) == 3
    per_worker = [{t["file"] for t in r["tests"]} for r in recs if r["role"] == "worker"]
    assert sorted(map(sorted, per_worker)) == [["test_drc.py"], ["test_lvs.py"]]


# ---------------------------------------------------------------- the report

def charbench(path, corners):
    path.write_text(json.dumps({"cell": "yo_a", "corners": corners, "commit": "0" * 40,
                                "command": "python -m yokededge.charbench yo_a"}))
    return path


def test_report_refuses_without_the_characterisation_benchmark(tmp_path):
    full_run(tmp_path)
    out = tmp_path / "ci_cost.md"
    with pytest.raises(cicost.CostError, match="charbench.json is missing"):
        cicost.report(tmp_path, out_path=out, n_library=N_LIB, cells_now=CELLS)
    assert not out.exists()
    with pytest.raises(cicost.CostError, match="ngspice_cpu_s"):
        cicost.report(tmp_path, charbench(tmp_path / "charbench.json", {"typ": {"wall_s": 1.0}}),
                      out_path=out, n_library=N_LIB, cells_now=CELLS)
    with pytest.raises(cicost.CostError, match="corners"):
        cicost.report(tmp_path, charbench(tmp_path / "charbench.json", {}), out_path=out,
                      n_library=N_LIB, cells_now=CELLS)
    assert not out.exists()


def test_report_refuses_on_garbled_records(tmp_path):
    full_run(tmp_path)
    (tmp_path / "make" / "block__block__block.json").write_text("{")
    out = tmp_path / "ci_cost.md"
    with pytest.raises(cicost.CostError, match="garbled"):
        cicost.report(tmp_path, charbench(tmp_path / "charbench.json", {"typ": {"ngspice_cpu_s": 10.0, "wall_s": 3.0}}),
                      out_path=out, n_library=N_LIB, cells_now=CELLS)
    assert not out.exists()


def test_report_names_the_run_and_the_characterisation_figure(tmp_path):
    full_run(tmp_path)
    out = tmp_path / "ci_cost.md"
    cj = charbench(tmp_path / "charbench.json", {"typ": {"ngspice_cpu_s": 10.0, "wall_s": 3.0},
                                                 "slow": {"ngspice_cpu_s": 20.0, "wall_s": 5.0}})
    cicost.report(tmp_path, cj, out_path=out, n_library=N_LIB, cells_now=CELLS)
    text = out.read_text()
    assert "\ncharacterisation CPU-s per cell and corner: 15.0\n" in text
    head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "HEAD"], capture_output=True, text=True).stdout.strip()
    assert f"commit {head}" in text
    assert f"nproc {cicost.cores()}" in text
    assert "Projected wall time on 2 cores" in text and "Projected wall time on 8 cores" in text
    assert "`.venv/bin/python -m yokededge.charlib yo_a`" in text


@pytest.mark.parametrize("missing", ["ci_times.txt", "ci_walls.txt"])
def test_at_the_end_of_ci_a_missing_times_or_walls_file_fails(tmp_path, missing):
    """project(ci=True), which .ci/run asks for, fails when .ci/run's own
    record of its CPU or walls is missing: the check of the records against
    bash's times cannot be skipped there."""
    full_run(tmp_path)
    (tmp_path / "ci_times.txt").write_text("0m0.010s 0m0.002s\n3m0.000s 0m40.000s\n")
    (tmp_path / "ci_walls.txt").write_text("make 700\ntest 600\n")
    lines = []
    assert cicost.project(tmp_path, out=lines.append, n_library=N_LIB, cells_now=CELLS, ci=True) == 0
    (tmp_path / missing).unlink()
    lines = []
    assert cicost.project(tmp_path, out=lines.append, n_library=N_LIB, cells_now=CELLS, ci=True) == 1
    assert any(missing in ln for ln in lines), lines


def test_ci_run_asks_for_the_projection_of_ci():
    line = next(ln for ln in (ROOT / ".ci" / "run").read_text().splitlines() if "-m yokededge.cicost project" in ln)
    assert "project --ci" in line

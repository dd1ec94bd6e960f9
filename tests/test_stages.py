"""make test in the stages of the specification, section 7 (yokededge/stages.py):
the stages in the specification's order, every test file in exactly one of
them, and a failure in a stage stopping the later ones, each printed as not
run, with the run failing. The stage runs here are made-up commands, not pytest."""
import re
import sys
from pathlib import Path

import pytest

from yokededge import kit, stages

SPEC = kit.ROOT.parent / "shared" / "specification.md"


def test_stage_order_is_the_specifications():
    text = SPEC.read_text()
    m = re.search(r"^Order: (.*?)\. CI runs these stages", text, re.M | re.S)
    assert m, "the specification, section 7: its Order sentence not found"
    order = [x.strip() for x in re.split(r",\s*then\s*", " ".join(m.group(1).split()))]
    assert [name for name, _ in stages.STAGES] == order


def test_every_test_file_is_in_exactly_one_stage():
    stages.check(stages.STAGES, kit.ROOT / "tests")


@pytest.mark.parametrize("edit,match", [
    ("unstaged", "in no stage"), ("twice", "in more than one stage"), ("missing", "listed but not in")])
def test_stage_list_not_one_to_one_fails(tmp_path, edit, match):
    for name in ("test_a.py", "test_b.py", "test_c.py"):
        (tmp_path / name).write_text("")
    plan = [("one", ["test_a.py"]), ("two", ["test_b.py", "test_c.py"])]
    stages.check(plan, tmp_path)
    if edit == "unstaged":
        (tmp_path / "test_d.py").write_text("")
    elif edit == "twice":
        plan = [("one", ["test_a.py", "test_b.py"]), ("two", ["test_b.py", "test_c.py"])]
    else:
        plan = plan + [("three", ["test_nokit.py"])]
    with pytest.raises(stages.StageError, match=match):
        stages.check(plan, tmp_path)


def _plan(tmp_path, fail_in: str | None):
    names = ["the central cells", "the routed block", "sequential cells with their Liberty arcs", "the rest"]
    plan = []
    for k, n in enumerate(names):
        f = f"test_s{k}.py"
        (tmp_path / f).write_text("")
        plan.append((n, [f]))

    def command(files, tests_dir, workers):
        code = 1 if fail_in in files else 0
        return [sys.executable, "-c", f"import sys; sys.exit({code})"]
    return plan, command


def test_a_failure_in_the_first_stage_stops_the_later_ones(tmp_path):
    plan, command = _plan(tmp_path, "test_s0.py")
    lines = []
    assert stages.run(plan, tmp_path, 1, out=lines.append, command=command) == 1
    assert lines[1] == "== stage 1/4, the central cells: FAILED (pytest exit 1)"
    not_run = [ln for ln in lines if "not run" in ln]
    assert len(not_run) == 3, lines
    for k, ln in zip((2, 3, 4), not_run):
        assert ln.startswith(f"== stage {k}/4, ") and ln.endswith("not run: stage 1, the central cells, failed"), ln


def test_a_failure_in_a_middle_stage_runs_the_ones_before(tmp_path):
    plan, command = _plan(tmp_path, "test_s2.py")
    lines = []
    assert stages.run(plan, tmp_path, 1, out=lines.append, command=command) == 1
    assert [ln for ln in lines if ln.endswith(": passed")] == [
        "== stage 1/4, the central cells: passed", "== stage 2/4, the routed block: passed"]
    assert lines[-1] == "== stage 4/4, the rest: not run: stage 3, sequential cells with their Liberty arcs, failed"


def test_every_stage_passing_passes(tmp_path):
    plan, command = _plan(tmp_path, None)
    lines = []
    assert stages.run(plan, tmp_path, 1, out=lines.append, command=command) == 0
    assert sum(ln.endswith(": passed") for ln in lines) == 4 and not any("not run" in ln for ln in lines)

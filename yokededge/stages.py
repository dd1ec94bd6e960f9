"""`make test`: the sign-off gates in the stages of the specification, section 7.

Order: the central cells, then the routed block, then sequential cells with
their Liberty arcs, then the rest. Each stage is one pytest run of its test
files side by side (pytest-xdist, --dist loadfile: each file whole in one
worker, `--workers` of them) with the CI cost plugin; the stages run one
after another, and the first that fails stops the run: every later stage is
printed as "not run", with the reason, and the run fails. Every test file
tests/test_*.py belongs to exactly one stage; a file in none, a file named
in two, or a listed file that does not exist is an error before anything runs.

Usage: python -m yokededge.stages [--workers N] [--tests DIR]"""
import argparse
import os
import sys
from pathlib import Path

from . import cicost, kit, tools

STAGES = [
    ("the central cells", [
        "test_rule_table.py", "test_template.py", "test_drc.py", "test_lvs.py", "test_extraction.py",
        "test_simulation.py", "test_verilog.py", "test_lef.py", "test_originality.py"]),
    ("the routed block", ["test_block.py", "test_constraints.py"]),
    ("sequential cells with their Liberty arcs", [
        "test_liberty.py", "test_liberty_xcheck.py", "test_charlib_accuracy.py", "test_drivergate.py",
        "test_charlib_units.py", "test_bench.py", "test_bench_xcheck.py", "test_datasheet.py"]),
    ("the rest", ["test_unmet.py", "test_cicost.py", "test_watchdog.py", "test_stages.py"]),
]
# A stage's pytest runs under the watchdog of a recorded make step
# (cicost.STEP_WATCHDOG_S, four times tools.WATCHDOG_S): a guard against a
# hang only, lowered by YO_WATCHDOG_S like every watchdog.


class StageError(RuntimeError):
    """The stages do not cover the test files one to one."""


def check(stages, tests_dir: Path) -> None:
    """Every tests/test_*.py in exactly one stage, and every listed file there."""
    listed = [f for _, files in stages for f in files]
    present = sorted(p.name for p in Path(tests_dir).glob("test_*.py"))
    twice = sorted({f for f in listed if listed.count(f) > 1})
    missing = sorted(set(listed) - set(present))
    unstaged = sorted(set(present) - set(listed))
    errs = ([f"in more than one stage: {', '.join(twice)}"] if twice else []) + \
           ([f"listed but not in {tests_dir}: {', '.join(missing)}"] if missing else []) + \
           ([f"in no stage (it would never run): {', '.join(unstaged)}"] if unstaged else [])
    if errs:
        raise StageError("; ".join(errs))


def pytest_command(files, tests_dir: Path, workers: int) -> list[str]:
    return [sys.executable, "-m", "pytest", "-v", "-p", "no:cacheprovider", "-p", "yokededge.cicost_plugin",
            "-n", str(workers), "--dist", "loadfile", "--no-loadscope-reorder",
            *[str(Path(tests_dir) / f) for f in files]]


def run(stages=STAGES, tests_dir: Path | None = None, workers: int | None = None, out=print,
        command=pytest_command) -> int:
    """Run the stages in order; 0 when every stage passed, else 1 (the stages
    after the first failure are printed as not run)."""
    tests_dir = Path(tests_dir or kit.ROOT / "tests")
    workers = workers or len(os.sched_getaffinity(0))
    check(stages, tests_dir)
    failed = None
    for k, (name, files) in enumerate(stages, 1):
        if failed is not None:
            out(f"== stage {k}/{len(stages)}, {name}: not run: stage {failed[0]}, {failed[1]}, failed")
            continue
        out(f"== stage {k}/{len(stages)}, {name}: {len(files)} test files ({', '.join(files)})")
        proc = tools.run_tool(command(files, tests_dir, workers), cwd=kit.ROOT,
                              watchdog_s=tools.watchdog_seconds(cicost.STEP_WATCHDOG_S))
        if proc.returncode != 0:
            out(f"== stage {k}/{len(stages)}, {name}: FAILED (pytest exit {proc.returncode})")
            failed = (k, name)
        else:
            out(f"== stage {k}/{len(stages)}, {name}: passed")
    return 0 if failed is None else 1


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--workers", type=int, help="pytest-xdist workers of each stage (default: the cores)")
    ap.add_argument("--tests", type=Path, help="the folder of the test files (default: tests/)")
    a = ap.parse_args(argv)
    try:
        return run(tests_dir=a.tests, workers=a.workers, out=lambda s: print(s, flush=True))
    except StageError as e:
        print(f"stages: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())

"""What CI spends, by stage and cell, and the projected time of the full
library (the specification, section 7.8: CI ends within 60 minutes on a
two-core machine of the project's kind with every cell of section 4 built;
while cells are missing, CI prints the measured cost per cell and stage and
the projected time of the full library on two and on eight cores).

Records (under build/cost/, one file per process that did the work):

- `make`: every recipe command of the targets cells, views, bench,
  datasheets, block and reports runs under
  `python -m yokededge.cicost run --stage S --cell C [--once] [--share NAME ...] -- COMMAND`,
  which runs COMMAND, passes its output through and its exit code back, and
  writes build/cost/make/<stage>__<cell>__<pid>.json: the CPU-seconds (user +
  system) of COMMAND and of every descendant that was waited for (os.wait4 on
  the child), its wall seconds and the command. COMMAND runs under the
  watchdog of the project's tool calls (tools.Watchdog, STEP_WATCHDOG_S): a step
  that never returns is killed with its process group and fails. `--once`
  marks work done for one cell by the specification's choice, not for every cell (the storage-node
  report of section 4.1). `--share` names what one command runs side by side
  in equal parts: the bench (section 5) runs one ngspice session per cell and
  corner, every cell at the same corners, so its CPU is split into equal
  shares, one per named cell; the shares of project cells count per cell, the
  share of the kit's flip-flop is a fixed cost of the library.
- `make test`: the pytest plugin yokededge.cicost_plugin writes
  build/cost/test/<worker>__<pid>.jsonl: each test's CPU (this process and
  its waited-for children, around setup, call and teardown), its stage and
  its cell, and the process's CPU outside the tests.

`python -m yokededge.cicost project` reads every record and prints the table
of CPU-seconds per cell for each stage and per block run, and the projected
wall time of the specification's library on two and on eight cores. A record
that is missing, garbled, duplicated, from a failed command or from another
set of cells is an error: the reason is printed and the exit code is 1; no
stage is ever counted as zero for want of a record.

`python -m yokededge.cicost report` writes reports/ci_cost.md from the same
records and from build/cost/charbench.json, the characterisation benchmark's
result."""
import argparse
import json
import math
import os
import re
import signal
import subprocess
import sys
import time
from datetime import datetime, timezone
from pathlib import Path

from . import kit, tools

KIND = "yokededge ci cost"
# The watchdog of one recorded make step (a guard against a hang, never a
# limit on the work): four times the watchdog of one tool call (tools.WATCHDOG_S),
# since a step holds many tool calls, each under its own watchdog. The longest
# step measured: the bench of two cells at two corners, 252 s wall on two cores
# (build/cost/make of the run in reports/ci_cost.md).
STEP_WATCHDOG_S = 4 * tools.WATCHDOG_S
VERSION = 1
SPEC = kit.ROOT.parent / "shared" / "specification.md"
REPORT = kit.ROOT / "reports" / "ci_cost.md"

# Stages of the table, in its order. "block" holds the routed block (the make
# run and its gates); "other" holds what matches no stage, shown, never dropped.
STAGES = ("layout", "DRC", "LVS", "extraction", "simulation gate", "bench", "characterisation",
          "cross-checks", "faults", "views", "block", "other")
# Where a piece of CPU goes in the projection: a built cell (counted per cell),
# "cells" (every built cell alike: split evenly among them), the block, or
# the library as a whole (a fixed cost, whatever the number of cells).
GROUPS = ("cells", "block", "library")

# make's recipe steps that a full build must have recorded: (stage, step, scope);
# scope "each" = one record per built cell, else one record with that cell.
MAKE_STEPS = (("layout", "layout", "each"), ("views", "lef", "each"),
              ("characterisation", "charlib", "each"), ("bench", "bench", "all"),
              ("views", "datasheet", "each"), ("block", "block", "block"),
              ("simulation gate", "simgate", "once"))
# The routed block is made once per CI run: make routes it and the block
# gates read its record (yokededge.block, built.json).
BLOCK_RUNS_PER_CI = 1
# The specification, section 7.8.
CI_LIMIT_MIN = 60
CI_LIMIT_CORES = 2
PROJECT_CORES = (2, 8)


class CostError(RuntimeError):
    """A record is missing, garbled or does not fit the others."""


def cost_dir() -> Path:
    return kit.BUILD / "cost"


def built_cells(cells_dir: Path | None = None) -> list[str]:
    """The cell folders cells/yo_*/ (never the site LEF)."""
    cells_dir = cells_dir or kit.CELLS
    return sorted(p.name for p in Path(cells_dir).glob("yo_*") if p.is_dir())


def cores() -> int:
    """The cores this process may run on (nproc)."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:          # not Linux
        return os.cpu_count() or 1


def spec_cells(spec: Path = SPEC) -> list[str]:
    """The cells of the specification's cell table (section 4), in its order."""
    if not Path(spec).is_file():
        raise CostError(f"specification not found beside the repository: {spec}")
    m = re.search(r"^## 4 Cells\b.*?$(.*?)(?=^## )", Path(spec).read_text(), re.M | re.S)
    if not m:
        raise CostError("the specification's section 4 (Cells) not found")
    cells = []
    for line in m.group(1).splitlines():
        if line.startswith("| yo_"):
            cells += re.findall(r"yo_\w+", line.split("|")[1])
    if len(cells) < 10 or len(set(cells)) != len(cells):
        raise CostError(f"read {len(cells)} cells ({len(set(cells))} distinct) from the specification, section 4")
    return cells


def _atomic_write(path: Path, text: str) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + f".{os.getpid()}.tmp")
    tmp.write_text(text)
    os.replace(tmp, path)


def _slug(text: str) -> str:
    return re.sub(r"[^A-Za-z0-9_.-]+", "_", text)


def _step_of(command: list[str]) -> str:
    """The step a command runs: the module after -m (yokededge.lef -> lef), else the program."""
    for i, arg in enumerate(command[:-1]):
        if arg == "-m":
            return command[i + 1].rsplit(".", 1)[-1]
    return Path(command[0]).name if command else ""


# ---------------------------------------------------------------- recording a make step

def run(stage: str, cell: str, command: list[str], once: bool = False, shares: list[str] | None = None,
        out_dir: Path | None = None) -> int:
    """Run command, its output passed through; write its record; return its exit code."""
    if stage not in STAGES:
        raise CostError(f"unknown stage {stage!r}; the stages are {', '.join(STAGES)}")
    if not command:
        raise CostError("no command to run (give it after --)")
    if not (cell.startswith("yo_") or cell in ("all", "block", "library")):
        raise CostError(f"cell {cell!r}: a cell folder name, 'all', 'block' or 'library'")
    if (cell == "all") != bool(shares):
        raise CostError("--share names the parts of a command recorded with --cell all, and only of such a command")
    started = datetime.now(timezone.utc).isoformat(timespec="seconds")
    w0 = time.monotonic()
    seconds = tools.watchdog_seconds(STEP_WATCHDOG_S)
    try:
        proc = tools.start_tool(command)
    except OSError as e:
        print(f"cicost: cannot run {command[0]}: {e}", file=sys.stderr, flush=True)
        return 127
    # The command runs in a process group of its own (for its watchdog), so ^C
    # from the terminal reaches this recorder, which passes it on to that
    # group; a TERM sent to this recorder is passed on to the command.
    old_int = signal.signal(signal.SIGINT, lambda *_: _signal_group(proc, signal.SIGINT))
    old_term = signal.signal(signal.SIGTERM, lambda *_: proc.send_signal(signal.SIGTERM))
    dog = tools.Watchdog(proc, command, seconds).arm()
    try:
        usage = tools.reap_tool(proc, dog)      # os.wait4: the CPU of the command and its waited-for children
    finally:
        dog.disarm()
        signal.signal(signal.SIGINT, old_int)
        signal.signal(signal.SIGTERM, old_term)
    wall = time.monotonic() - w0
    rc = proc.returncode
    rc = 128 - rc if rc < 0 else rc
    if dog.fired:
        print(f"cicost: {dog.error()}", file=sys.stderr, flush=True)
        rc = rc or 1                          # a hang fails, whatever the exit status
    record = {
        "kind": KIND, "version": VERSION, "source": "make", "stage": stage, "cell": cell,
        "step": _step_of(command), "once": bool(once), "shares": list(shares or []),
        "command": list(command), "cpu_s": round(usage.ru_utime + usage.ru_stime, 3),
        "user_s": round(usage.ru_utime, 3), "sys_s": round(usage.ru_stime, 3), "wall_s": round(wall, 3),
        "exit_code": rc, "pid": os.getpid(), "cells_built": built_cells(), "cores": cores(), "started": started,
    }
    out_dir = out_dir or cost_dir() / "make"
    _atomic_write(out_dir / f"{_slug(stage)}__{_slug(cell)}__{os.getpid()}.json", json.dumps(record, indent=1) + "\n")
    return rc


def _signal_group(proc, sig) -> None:
    if proc.returncode is None:
        try:
            os.killpg(proc.pid, sig)
        except ProcessLookupError:
            pass


# ---------------------------------------------------------------- reading records

def _num(rec: dict, key: str, where: str) -> float:
    v = rec.get(key)
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or v < 0:
        raise CostError(f"{where}: {key} is not a number >= 0: {v!r}")
    return float(v)


def _str(rec: dict, key: str, where: str) -> str:
    v = rec.get(key)
    if not isinstance(v, str) or not v:
        raise CostError(f"{where}: {key} missing or not a string: {v!r}")
    return v


def _cells_field(rec: dict, where: str) -> list[str]:
    v = rec.get("cells_built")
    if not isinstance(v, list) or not all(isinstance(c, str) for c in v):
        raise CostError(f"{where}: cells_built missing or not a list of cell names")
    return v


def _check_cell(cell: str, where: str, allowed_extra=("library", "block")) -> None:
    if not (cell.startswith("yo_") or cell in allowed_extra):
        raise CostError(f"{where}: cell {cell!r} is neither a cell nor one of {', '.join(allowed_extra)}")


def read_make_record(path: Path) -> dict:
    where = f"{path}"
    try:
        rec = json.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as e:
        raise CostError(f"{where}: garbled record ({e})") from None
    if not isinstance(rec, dict) or rec.get("kind") != KIND or rec.get("version") != VERSION \
            or rec.get("source") != "make":
        raise CostError(f"{where}: not a make record of this version ({KIND}, version {VERSION})")
    stage, cell = _str(rec, "stage", where), _str(rec, "cell", where)
    if stage not in STAGES:
        raise CostError(f"{where}: unknown stage {stage!r}")
    _check_cell(cell, where, ("library", "block", "all"))
    for key in ("cpu_s", "wall_s"):
        _num(rec, key, where)
    _str(rec, "step", where)
    cmd = rec.get("command")
    if not isinstance(cmd, list) or not cmd or not all(isinstance(a, str) for a in cmd):
        raise CostError(f"{where}: command missing")
    if not isinstance(rec.get("exit_code"), int) or isinstance(rec.get("exit_code"), bool):
        raise CostError(f"{where}: exit_code missing")
    if rec["exit_code"] != 0:
        raise CostError(f"{where}: the command failed (exit {rec['exit_code']}): {' '.join(cmd)}; "
                        "its CPU is not that of the whole step")
    shares = rec.get("shares")
    if not isinstance(shares, list) or not all(isinstance(s, str) and s for s in shares) \
            or len(set(shares)) != len(shares) or (cell == "all") != bool(shares):
        raise CostError(f"{where}: shares must name each part once, and only for cell 'all'")
    if not isinstance(rec.get("once"), bool):
        raise CostError(f"{where}: once missing")
    _num(rec, "cores", where)
    _cells_field(rec, where)
    rec["_path"] = str(path)
    return rec


def read_test_record(path: Path) -> dict:
    """One pytest process's record: start line, one line per test, end line."""
    where = f"{path}"
    try:
        lines = Path(path).read_text().splitlines()
        rows = [json.loads(ln) for ln in lines]
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as e:
        raise CostError(f"{where}: garbled record ({e})") from None
    if not rows or not all(isinstance(r, dict) for r in rows):
        raise CostError(f"{where}: empty or garbled record")
    start, end = rows[0], rows[-1]
    if start.get("type") != "start" or start.get("kind") != KIND or start.get("version") != VERSION:
        raise CostError(f"{where}: no start line of this version ({KIND}, version {VERSION})")
    if end.get("type") != "end" or len(rows) < 2:
        raise CostError(f"{where}: no end line: the pytest process did not finish")
    role = end.get("role")
    if role not in ("single", "worker", "controller"):
        raise CostError(f"{where}: role {role!r} unknown")
    tests = []
    for r in rows[1:-1]:
        w = f"{where}: test line {r.get('nodeid')!r}"
        if r.get("type") != "test":
            raise CostError(f"{where}: a line that is not a test between start and end")
        _str(r, "nodeid", w)
        if r.get("stage") not in STAGES:
            raise CostError(f"{w}: unknown stage {r.get('stage')!r}")
        cell = _str(r, "cell", w)
        _check_cell(cell, w, ("library", "block", "cells"))
        _num(r, "cpu_s", w)
        _num(r, "wall_s", w)
        _str(r, "file", w)
        tests.append(r)
    if role == "controller" and tests:
        raise CostError(f"{where}: the xdist controller ran tests")
    process_cpu = _num(end, "process_cpu_s", where)
    _num(end, "session_wall_s", where)
    tests_cpu = sum(t["cpu_s"] for t in tests)
    if process_cpu + 0.05 < tests_cpu:
        raise CostError(f"{where}: the tests' CPU ({tests_cpu:.2f} s) exceeds the process's ({process_cpu:.2f} s)")
    reported = end.get("reported")
    if role in ("single", "controller"):
        if not isinstance(reported, list) or not all(isinstance(n, str) for n in reported):
            raise CostError(f"{where}: the list of tests that ran is missing")
    _str(start, "dist", where)
    _cells_field(start, where)
    _num(start, "cores", where)
    return {"path": str(path), "role": role, "dist": start["dist"], "cells_built": start["cells_built"],
            "cores": int(start["cores"]), "command": start.get("command") or [], "tests": tests,
            "outside_cpu_s": max(0.0, process_cpu - tests_cpu), "session_wall_s": float(end["session_wall_s"]),
            "reported": reported or []}


def load(root: Path | None = None) -> tuple[list[dict], list[dict], list[str]]:
    """(make records, test records, errors) under root (build/cost/)."""
    root = Path(root or cost_dir())
    errors, makes, tests = [], [], []
    if not root.is_dir():
        return [], [], [f"no records: {root} does not exist (make and make test write them)"]
    for sub, ext, reader, out in (("make", ".json", read_make_record, makes),
                                  ("test", ".jsonl", read_test_record, tests)):
        d = root / sub
        if not d.is_dir():
            continue
        for path in sorted(d.iterdir()):
            if path.suffix != ext:
                errors.append(f"{path}: not a record (a leftover of a process that was stopped?)")
                continue
            try:
                out.append(reader(path))
            except CostError as e:
                errors.append(str(e))
    if not makes and not tests and not errors:
        errors.append(f"no records under {root}")
    return makes, tests, errors


# ---------------------------------------------------------------- the table and the projection

def _blank_table() -> dict:
    return {s: {g: None for g in GROUPS} | {"make": None, "test": None} for s in STAGES}


def _add(table: dict, stage: str, group: str, source: str, cpu: float) -> None:
    row = table[stage]
    row[group] = (row[group] or 0.0) + cpu
    row[source] = (row[source] or 0.0) + cpu


def compute(makes: list[dict], tests: list[dict], cells_now: list[str], n_library: int,
            partial: bool = False) -> dict:
    """The stage table and the projection. Raises CostError on records that
    are missing (unless partial: then listed in 'missing') or do not fit."""
    if not cells_now:
        raise CostError("no cell folders cells/yo_*/")
    n = len(cells_now)
    problems, missing = [], []
    for rec in makes:
        if rec["cells_built"] != cells_now:
            problems.append(f"{rec['_path']}: made with cells {rec['cells_built']}, the cell folders now are {cells_now}")
    for rec in tests:
        if rec["cells_built"] != cells_now:
            problems.append(f"{rec['path']}: made with cells {rec['cells_built']}, the cell folders now are {cells_now}")
    # every step of make once, for each cell where it is a per-cell step
    seen = {}
    for rec in makes:
        key = (rec["stage"], rec["step"], rec["cell"])
        if key in seen:
            problems.append(f"two records of {rec['step']} ({rec['stage']}, {rec['cell']}): {seen[key]} and "
                            f"{rec['_path']} (records of two runs? build/cost/ holds one run)")
        seen[key] = rec["_path"]
    for stage, step, scope in MAKE_STEPS:
        want = cells_now if scope == "each" else [None]
        for cell in want:
            have = [r for r in makes if r["stage"] == stage and r["step"] == step
                    and (cell is None or r["cell"] == cell)]
            if not have:
                missing.append(f"make: {step} ({stage}{', ' + cell if cell else ''})")
    # pytest: every test that ran has a measurement, each once
    measured = {}
    for rec in tests:
        for t in rec["tests"]:
            if t["nodeid"] in measured:
                problems.append(f"test {t['nodeid']} measured twice ({measured[t['nodeid']]} and {rec['path']}; "
                                "records of two runs? build/cost/ holds one run)")
            measured[t["nodeid"]] = rec["path"]
    ran = set()
    for rec in tests:
        ran.update(rec["reported"])
    if tests and not any(r["role"] in ("single", "controller") for r in tests):
        problems.append("no record of the pytest process that ran the session (its list of the tests that ran)")
    unmeasured = sorted(ran - set(measured))
    if unmeasured:
        problems.append(f"{len(unmeasured)} tests ran without a cost record, e.g. {unmeasured[:3]}")
    if not tests:
        missing.append("make test: no pytest record (the plugin yokededge.cicost_plugin writes them)")
    if problems or (missing and not partial):
        raise CostError("; ".join(problems + [f"missing record: {m}" for m in (missing if not partial else [])]))

    table = _blank_table()
    block_run = {"cpu": 0.0, "wall": 0.0, "runs": 0}
    pieces = []
    for rec in makes:
        cpu, cell, stage = rec["cpu_s"], rec["cell"], rec["stage"]
        if cell == "all":
            part = cpu / len(rec["shares"])
            unknown = [s for s in rec["shares"] if s.startswith("yo_") and s not in cells_now]
            absent = [c for c in cells_now if c not in rec["shares"]]
            if unknown or absent:
                raise CostError(f"{rec['_path']}: its shares {rec['shares']} do not name the cells built {cells_now}")
            for s in rec["shares"]:
                _add(table, stage, "cells" if s.startswith("yo_") else "library", "make", part)
            if len(rec["shares"]) * len(kit.CI_CORNERS) <= rec["cores"]:
                pieces.append((rec["wall_s"], f"one {rec['step']} session: the {rec['step']} ran its "
                               f"{len(rec['shares']) * len(kit.CI_CORNERS)} sessions side by side on "
                               f"{rec['cores']} cores in {rec['wall_s']:.1f} s"))
        elif cell == "block" or stage == "block":
            _add(table, stage, "block", "make", cpu)
            if stage == "block":
                block_run["cpu"] += cpu
                block_run["wall"] = max(block_run["wall"], rec["wall_s"])
                block_run["runs"] += 1
                pieces.append((rec["wall_s"], f"the block flow ({' '.join(rec['command'][1:])}), its wall"))
        elif cell == "library" or rec["once"]:
            _add(table, stage, "library", "make", cpu)
        else:
            _add(table, stage, "cells", "make", cpu)
    if block_run["runs"] > BLOCK_RUNS_PER_CI:
        raise CostError(f"{block_run['runs']} block runs recorded; make routes the block {BLOCK_RUNS_PER_CI} time a run")
    for rec in tests:
        for t in rec["tests"]:
            _add(table, t["stage"], "cells" if t["cell"].startswith("yo_") else t["cell"], "test", t["cpu_s"])
        if rec["outside_cpu_s"] > 0:
            _add(table, "other", "library", "test", rec["outside_cpu_s"])
    pieces += test_pieces(tests, n, n_library)
    other = {}
    for rec in tests:
        for t in rec["tests"]:
            if t["stage"] == "other":
                other[t["file"]] = other.get(t["file"], 0.0) + t["cpu_s"]
        other["pytest outside the tests (start-up, collection)"] = \
            other.get("pytest outside the tests (start-up, collection)", 0.0) + rec["outside_cpu_s"]
    for rec in makes:
        if rec["stage"] == "other":
            other[" ".join(rec["command"])] = other.get(" ".join(rec["command"]), 0.0) + rec["cpu_s"]

    per_cell = {s: (row["cells"] / n if row["cells"] is not None else None) for s, row in table.items()}
    per_cell_total = sum(v for v in per_cell.values() if v is not None)
    block_total = sum(row["block"] or 0.0 for row in table.values())
    library_total = sum(row["library"] or 0.0 for row in table.values())
    cpu_total = per_cell_total * n_library + block_total * BLOCK_RUNS_PER_CI + library_total
    floor = longest(pieces)
    walls = {c: projected_wall(cpu_total, c, floor[0]) for c in PROJECT_CORES}
    measured_cpu = sum((row["make"] or 0.0) + (row["test"] or 0.0) for row in table.values())
    return {"table": table, "per_cell": per_cell, "per_cell_total": per_cell_total, "block_total": block_total,
            "block_run": block_run, "library_total": library_total, "cpu_total": cpu_total, "n_built": n,
            "cells_built": cells_now, "n_library": n_library, "pieces": pieces, "floor": floor, "walls": walls,
            "measured_cpu": measured_cpu, "missing": missing, "other": other,
            "cores_measured": sorted({r["cores"] for r in makes} | {r["cores"] for r in tests}),
            "dist": sorted({r["dist"] for r in tests if r["role"] != "worker"}),
            "make_wall": sum(r["wall_s"] for r in makes),
            "test_wall": max([r["session_wall_s"] for r in tests if r["role"] in ("single", "controller")] or [0.0]),
            "commands": sorted({" ".join(r["command"]) for r in makes}
                               | {" ".join(["pytest"] + list(r["command"])) for r in tests
                                  if r["role"] in ("single", "controller")})}


def projected_wall(cpu_total: float, cores_: int, floor: float) -> float:
    """The CPU spread evenly over the cores, never below the longest piece that cannot be split."""
    if cores_ < 1:
        raise CostError(f"cores must be at least 1: {cores_}")
    return max(cpu_total / cores_, floor)


def longest(pieces: list[tuple[float, str]]) -> tuple[float, str]:
    """The longest piece (wall seconds, what it is)."""
    if not pieces:
        return (0.0, "no piece that cannot be split was recorded")
    return max(pieces, key=lambda p: p[0])


def test_pieces(tests: list[dict], n_built: int, n_library: int) -> list[tuple[float, str]]:
    """What pytest cannot split, projected to n_library cells: the whole session
    without xdist; one test file under --dist loadfile; one test otherwise.
    A test of a built cell or of every built cell counts n_library / n_built
    times in its file or session; one of the block or the library once."""
    out = []
    if not tests:
        return out
    scale = n_library / n_built

    def proj(ts):
        return sum(t["wall_s"] * (scale if (t["cell"] == "cells" or t["cell"].startswith("yo_")) else 1.0) for t in ts)

    every = [t for r in tests for t in r["tests"]]
    dist = next((r["dist"] for r in tests if r["role"] in ("single", "controller")), "no")
    if dist == "no":
        out.append((proj(every), f"the pytest session without xdist (one process), its tests' wall projected to {n_library} cells"))
    elif dist == "loadfile":
        files = {}
        for t in every:
            files.setdefault(t["file"], []).append(t)
        f, ts = max(files.items(), key=lambda kv: proj(kv[1]))
        out.append((proj(ts), f"{f} (--dist loadfile: one worker), its tests' wall projected to {n_library} cells"))
    else:
        t = max(every, key=lambda t: t["wall_s"])
        out.append((t["wall_s"], f"the longest test, {t['nodeid']}, its wall"))
    return out


def _f(v) -> str:
    return "-" if v is None else f"{v:.1f}"


def table_lines(res: dict) -> list[str]:
    n = res["n_built"]
    lines = [f"| stage | CPU-s per cell (the {n} built cells' / {n}) | library-wide CPU-s | block CPU-s (per block run) | "
             f"of it from make | of it from make test |",
             "|---|---:|---:|---:|---:|---:|"]
    for s in STAGES:
        row = res["table"][s]
        lines.append(f"| {s} | {_f(res['per_cell'][s])} | {_f(row['library'])} | {_f(row['block'])} | "
                     f"{_f(row['make'])} | {_f(row['test'])} |")
    parts = sorted(res["other"].items(), key=lambda kv: -kv[1])
    other_note = "; ".join(f"{k} {v:.1f}" for k, v in parts) or "nothing"
    lines_tail = [f"", f"In \"other\" (CPU-s): {other_note}."]
    lines.append(f"| total | {res['per_cell_total']:.1f} | {res['library_total']:.1f} | {res['block_total']:.1f} | "
                 f"{sum(r['make'] or 0 for r in res['table'].values()):.1f} | "
                 f"{sum(r['test'] or 0 for r in res['table'].values()):.1f} |")
    return lines + lines_tail


def projection_lines(res: dict) -> list[str]:
    n, N = res["n_built"], res["n_library"]
    out = []
    if res["missing"]:
        out.append(f"PARTIAL: no record of {'; '.join(res['missing'])}. The figures below leave those "
                   "steps out and are a lower bound, not the projection of section 7.8.")
    out += [
        f"Cells built now (cells/yo_*/): {n} ({', '.join(res['cells_built'])}); cells of the specification's "
        f"library (its cell table, section 4): {N}.",
        f"CPU of the full library = {res['per_cell_total']:.1f} CPU-s per cell x {N} cells"
        f" + {res['block_total']:.1f} CPU-s per block run x {BLOCK_RUNS_PER_CI} block run"
        f" + {res['library_total']:.1f} CPU-s library-wide = {res['cpu_total']:.1f} CPU-s",
        f"Longest piece that cannot be split (the floor): {res['floor'][0]:.1f} s, {res['floor'][1]}",
    ]
    for wall, what in sorted(res["pieces"], key=lambda p: -p[0])[1:]:
        out.append(f"  other piece: {wall:.1f} s, {what}")
    for c in PROJECT_CORES:
        w = res["walls"][c]
        out.append(f"Projected wall time on {c} cores: max({res['cpu_total']:.1f} / {c}, {res['floor'][0]:.1f}) "
                   f"= {w:.1f} s ({w / 60:.1f} min)")
    w2 = res["walls"][CI_LIMIT_CORES] / 60
    if res["missing"]:
        out.append(f"The specification, section 7.8: CI within {CI_LIMIT_MIN} minutes on {CI_LIMIT_CORES} cores; "
                   "no verdict from a partial record.")
    else:
        out.append(f"The specification, section 7.8: CI within {CI_LIMIT_MIN} minutes on {CI_LIMIT_CORES} cores; "
                   f"projected {w2:.1f} min: {'within' if w2 <= CI_LIMIT_MIN else 'above'} it.")
    walls = res.get("ci_walls") or {}
    if "make" in walls and "test" in walls:
        measured = (f"make {walls['make']:.0f} s wall, make test {walls['test']:.0f} s wall (measured by .ci/run"
                    + (f"; the whole .ci/run {walls['total']:.0f} s" if "total" in walls else "") + ")")
    else:
        measured = (f"make {res['make_wall']:.1f} s wall (its recorded commands, which may overlap), "
                    f"make test {res['test_wall']:.1f} s wall")
    out += [
        f"Measured on this run ({', '.join(str(c) for c in res['cores_measured'])} cores): {measured} "
        f"(pytest --dist: {', '.join(res['dist']) or 'not run'}); {res['measured_cpu']:.1f} CPU-s recorded.",
        "How it is counted: a test or step of one built cell, or of every built cell alike, counts per cell "
        f"(its CPU / {n} built cells x {N}); a test whose name or parameters name the kit, or the section 4.1 "
        "report (one cell by the specification's choice), counts once for the library; the bench (one ngspice session "
        "per cell and corner, every cell at the same corners) is split in equal shares per cell, and the kit "
        "flip-flop's share is a fixed cost of the library. The projection spreads the CPU evenly over the cores "
        "(charlib and the bench run side by side inside; make runs its recipes one after another and make test "
        "after make), so it is a lower bound; the block is measured on the block as it is now, with the cells built "
        "now; pieces are projected from walls measured on the cores above.",
    ]
    return out


def ci_times(root: Path) -> str | None:
    """.ci/run's `times` (its children's user and system CPU), when it wrote them."""
    path = Path(root) / "ci_times.txt"
    if not path.is_file():
        return None
    rows = path.read_text().split()
    if len(rows) != 4:
        raise CostError(f"{path}: garbled (expected the two lines of bash's times)")

    def sec(tok):
        m = re.fullmatch(r"(\d+)m([\d.]+)s", tok)
        if not m:
            raise CostError(f"{path}: garbled time {tok!r}")
        return int(m.group(1)) * 60 + float(m.group(2))
    return sec(rows[2]) + sec(rows[3])


def ci_walls(root: Path) -> dict:
    """The wall seconds that .ci/run wrote in ci_walls.txt (lines `make N`,
    `test N`, `total N`), {} when it wrote none; a garbled line is an error."""
    path = Path(root) / "ci_walls.txt"
    if not path.is_file():
        return {}
    out = {}
    for ln in path.read_text().splitlines():
        f = ln.split()
        if len(f) != 2 or f[0] not in ("make", "test", "total") or not re.fullmatch(r"\d+", f[1]):
            raise CostError(f"{path}: garbled line {ln!r}")
        out[f[0]] = float(f[1])
    return out


def project(root: Path | None = None, partial: bool = False, n_library: int | None = None,
            cells_now: list[str] | None = None, out=print, ci: bool = False) -> int:
    """Print the table and the projection; 1 on any missing or garbled record
    (reason printed). With `ci` (the end of .ci/run), .ci/run's ci_times.txt
    and ci_walls.txt must be there: the records are then checked against
    bash's times, and a check that cannot run fails."""
    root = Path(root or cost_dir())
    if ci:
        missing = [n for n in ("ci_times.txt", "ci_walls.txt") if not (root / n).is_file()]
        if missing:
            out(f"CI cost: no projection: {', '.join(missing)} missing under {root} "
                "(.ci/run writes them before it asks for the projection)")
            return 1
    makes, tests, errors = load(root)
    if errors:
        out(f"CI cost: no projection; the records under {root} are not usable:")
        for e in errors:
            out(f"  - {e}")
        return 1
    try:
        N = n_library or len(spec_cells())
        res = compute(makes, tests, cells_now if cells_now is not None else built_cells(), N, partial)
        res["ci_walls"] = ci_walls(root)
        total_ci = ci_times(root)
    except CostError as e:
        out(f"CI cost: no projection: {e}")
        return 1
    out(f"CI cost: CPU-seconds per cell and stage (records under {root}: {len(makes)} from make, "
        f"{len(tests)} from pytest processes)")
    out("")
    for ln in table_lines(res):
        out(ln)
    out("")
    for ln in projection_lines(res):
        out(ln)
    if total_ci is not None:
        if res["measured_cpu"] > total_ci + 1.0:
            out(f"CI cost: the records hold {res['measured_cpu']:.1f} CPU-s, more than the {total_ci:.1f} CPU-s that "
                ".ci/run's commands used (bash's times): records of another run under build/cost/?")
            return 1
        out(f".ci/run's commands used {total_ci:.1f} CPU-s in all (bash's times); the records hold "
            f"{res['measured_cpu']:.1f} of them; the rest is the set-up (venv, tool checks), make itself and the recorders.")
    return 0


# ---------------------------------------------------------------- the benchmark report

def read_charbench(path: Path) -> dict:
    """The characterisation benchmark's result: {"cell", "corners": {corner:
    {"ngspice_cpu_s", "wall_s"}}, "commit", "command"}; adds "per_corner", the
    mean ngspice CPU-s of one cell at one corner."""
    path = Path(path)
    if not path.is_file():
        raise CostError(f"{path} is missing: the characterisation benchmark writes it; "
                        "no report without it")
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as e:
        raise CostError(f"{path}: garbled ({e})") from None
    where = str(path)
    if not isinstance(data, dict):
        raise CostError(f"{where}: not an object")
    for key in ("cell", "commit", "command"):
        _str(data, key, where)
    corners = data.get("corners")
    if not isinstance(corners, dict) or not corners:
        raise CostError(f"{where}: corners missing or empty")
    for corner, fig in corners.items():
        if not isinstance(fig, dict):
            raise CostError(f"{where}: corner {corner} is not an object")
        _num(fig, "ngspice_cpu_s", f"{where}: corner {corner}")
        _num(fig, "wall_s", f"{where}: corner {corner}")
        if fig["ngspice_cpu_s"] <= 0:
            raise CostError(f"{where}: corner {corner}: ngspice_cpu_s is not above 0")
    data["per_corner"] = sum(f["ngspice_cpu_s"] for f in corners.values()) / len(corners)
    return data


def _git(*args: str) -> str:
    proc = tools.run_tool(["git", "-C", str(kit.ROOT), *args], stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    if proc.returncode != 0:
        raise CostError(f"git {' '.join(args)} failed: {proc.stderr.strip()}")
    return proc.stdout.strip()


def report(root: Path | None = None, char_json: Path | None = None, out_path: Path = REPORT,
           n_library: int | None = None, cells_now: list[str] | None = None) -> Path:
    """Write reports/ci_cost.md from the records and the characterisation
    benchmark; raises CostError (and writes nothing) when either is missing."""
    root = Path(root or cost_dir())
    char = read_charbench(char_json or root / "charbench.json")
    makes, tests, errors = load(root)
    if errors:
        raise CostError("; ".join(errors))
    N = n_library or len(spec_cells())
    res = compute(makes, tests, cells_now if cells_now is not None else built_cells(), N)
    res["ci_walls"] = ci_walls(root)
    commit = _git("rev-parse", "HEAD")
    dirty = bool(_git("status", "--porcelain", "--untracked-files=no"))
    lines = [
        "# CI cost and the projection of the full library",
        "",
        "The specification, section 7.8: CI ends within 60 minutes on a two-core machine of the project's kind "
        "with every cell of section 4 built; while cells are missing, CI prints the measured cost per cell and "
        "stage and the projected time of the full library on two and on eight cores. `.ci/run` prints the same "
        "table and projection at the end of every run (`python -m yokededge.cicost project`).",
        "",
        "## The run that made this report",
        "",
        f"- written by `python -m yokededge.cicost report` on {datetime.now(timezone.utc).isoformat(timespec='seconds')}",
        f"- commit {commit}{' (the work tree held uncommitted changes to tracked files)' if dirty else ''}",
        f"- cores: os.cpu_count() {os.cpu_count()}, nproc {cores()}; records made on "
        f"{', '.join(str(c) for c in res['cores_measured'])} cores",
        "- commands recorded:",
    ]
    lines += [f"  - `{c}`" for c in res["commands"]]
    lines += [
        f"- characterisation benchmark: `{char['command']}` at commit {char['commit']}, cell {char['cell']}",
        "",
        "## Characterisation",
        "",
        f"characterisation CPU-s per cell and corner: {char['per_corner']:.1f}",
        "",
        "| corner | ngspice CPU-s | wall s |",
        "|---|---:|---:|",
    ]
    lines += [f"| {k} | {v['ngspice_cpu_s']:.1f} | {v['wall_s']:.1f} |" for k, v in char["corners"].items()]
    lines += ["", "## CPU-seconds per cell and stage", ""] + table_lines(res)
    lines += ["", "## Projection", ""]
    for ln in projection_lines(res):
        lines += [ln, ""]
    _atomic_write(Path(out_path), "\n".join(lines).rstrip() + "\n")
    return Path(out_path)


# ---------------------------------------------------------------- command line

def main(argv=None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    command = []
    if "--" in argv:
        i = argv.index("--")
        argv, command = argv[:i], argv[i + 1:]
    ap = argparse.ArgumentParser(prog="python -m yokededge.cicost", description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="what", required=True)
    r = sub.add_parser("run", help="run a command (after --) and record its CPU")
    r.add_argument("--stage", required=True, choices=STAGES)
    r.add_argument("--cell", required=True)
    r.add_argument("--once", action="store_true", help="work of one cell by the specification's choice, not per cell")
    r.add_argument("--share", action="append", default=[], help="a part of a --cell all command (repeat)")
    p = sub.add_parser("project", help="print the table and the projection")
    p.add_argument("--partial", action="store_true",
                   help="leave out make steps without a record (a local partial build); printed as a lower bound")
    p.add_argument("--cells", type=int, help="project this number of cells instead of the specification's")
    p.add_argument("--ci", action="store_true",
                   help="the end of .ci/run: its ci_times.txt and ci_walls.txt must be there (else an error), "
                        "so that the check of the records against bash's times always runs")
    q = sub.add_parser("report", help="write reports/ci_cost.md")
    q.add_argument("--char-cpu-json", type=Path, help="the characterisation benchmark's JSON (build/cost/charbench.json)")
    args = ap.parse_args(argv)
    if args.what != "run" and command:
        ap.error("only run takes a command after --")
    try:
        if args.what == "run":
            return run(args.stage, args.cell, command, once=args.once, shares=args.share)
        if args.what == "project":
            return project(partial=args.partial, n_library=args.cells, ci=args.ci)
        path = report(char_json=args.char_cpu_json)
        print(f"wrote {path}")
        return 0
    except CostError as e:
        print(f"cicost: {e}", file=sys.stderr, flush=True)
        return 1


if __name__ == "__main__":
    sys.exit(main())

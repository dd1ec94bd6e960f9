"""pytest plugin of the CI cost records (yokededge.cicost): `-p yokededge.cicost_plugin`.

Each test's CPU-seconds (this process and its waited-for children: resource
RUSAGE_SELF + RUSAGE_CHILDREN, before and after the test's setup, call and
teardown) go with a stage and a cell into one record per pytest process,
build/cost/test/<worker>__<pid>.jsonl (worker = PYTEST_XDIST_WORKER, or
"main"). Under pytest-xdist each worker runs one test at a time, so the
deltas are the test's own; the controller runs no test and records its own
CPU and the list of tests that ran, so that a test without a measurement is
found. The process's CPU outside the tests (start-up, collection) goes to
stage "other", library-wide.

Stage: from the test's file (FILE_STAGES); a test whose name or parameters
show that it runs a planted fault, patch or damaged copy (FAULT_WORDS, less
NOT_FAULT; and EXTRA_FAULTS, whose names do not say so) goes to "faults".
A file in no row goes to "other", shown, never dropped; OTHER_FILES lists
the files that go there on purpose.

Cell: the block's files -> "block"; OTHER_FILES -> "library"; a test whose
parameters name a built cell -> that cell; one whose name or parameters name
the kit (sg13g2_..., kit) -> "library" (the kit's cells are measured once,
whatever the number of project cells); every other test -> "cells", work of
every built cell alike (the gates run on the cells built)."""
import json
import os
import re
import resource
import time
from pathlib import Path

import pytest

from . import cicost

FILE_STAGES = {
    "test_rule_table.py": "layout",
    "test_template.py": "layout",
    "test_drc.py": "DRC",
    "test_lvs.py": "LVS",
    "test_extraction.py": "extraction",
    "test_simulation.py": "simulation gate",
    "test_verilog.py": "simulation gate",
    "test_lef.py": "views",
    "test_originality.py": "views",
    "test_datasheet.py": "views",
    "test_constraints.py": "block",
    "test_block.py": "block",
    "test_liberty.py": "characterisation",
    "test_charlib_accuracy.py": "characterisation",
    "test_charlib_units.py": "characterisation",
    "test_drivergate.py": "characterisation",
    "test_liberty_xcheck.py": "cross-checks",
    "test_bench.py": "bench",
    "test_bench_xcheck.py": "cross-checks",
    "test_unmet.py": "other",
    "test_cicost.py": "other",
    "test_watchdog.py": "other",
    "test_stages.py": "other",
}
# Files whose tests go to "other" on purpose: library bookkeeping, not a stage
# of building or checking a cell.
OTHER_FILES = {
    "test_unmet.py": "the list of what is unmet against the specification's tables",
    "test_cicost.py": "the CI cost records and projection themselves",
    "test_watchdog.py": "the watchdog on external tool calls",
    "test_stages.py": "the order of make test's stages",
}
BLOCK_FILES = ("test_block.py", "test_constraints.py")
FAULT_WORDS = re.compile(r"fault|plant|patch|damage|swap|mutat|halved")
# Names that hold a fault word but check that nothing was swapped or patched.
NOT_FAULT = re.compile(r"not_swapped|unpatched")
# Tests that run a planted or damaged copy although their names do not say so.
EXTRA_FAULTS = {
    "test_drc.py": {"test_m1_spacing_just_below_rule_fails", "test_tap_rule_no_tie_contact_fails_lu_a"},
    "test_lef.py": {"test_moved_pin_fails"},
    "test_simulation.py": {"test_posedge_only_model_fails_the_gate"},
    "test_bench.py": {"test_plain_stream_passes_a_latch_that_cannot_follow_d"},
    "test_charlib_accuracy.py": {"test_coarser_step_fails"},
    "test_liberty.py": {"test_falling_edge_turned_rising_fails", "test_sta_falling_edge_turned_rising_fails",
                        "test_specify_changed_value_fails", "test_yosys_check_catches_a_mappable_detff"},
    "test_block.py": {"test_register_mapped_onto_detff_fails", "test_detff_on_vdd_vss_vdd_pair_flagged",
                      "test_block_own_power_grid_script_flagged", "test_detffs_off_stripes",
                      "test_detff_off_rails_fails_check_power_grid", "test_drc_marker_in_block_fails",
                      "test_lvs_port_label_removed_fails", "test_dont_use_keeps_register_off_mappable_detff"},
}


def split_nodeid(nodeid: str) -> tuple[str, str, str]:
    """(file name, test function name, parameters) of a node id."""
    path, _, rest = nodeid.partition("::")
    name = rest.split("::")[-1]
    func, _, params = name.partition("[")
    return Path(path).name, func, params.rstrip("]")


def stage_of(nodeid: str) -> str:
    fname, func, params = split_nodeid(nodeid)
    if fname not in OTHER_FILES:
        if func in EXTRA_FAULTS.get(fname, ()):
            return "faults"
        words = f"{func}[{params}]".lower()
        if FAULT_WORDS.search(words) and not NOT_FAULT.search(func):
            return "faults"
    return FILE_STAGES.get(fname, "other")


def cell_of(nodeid: str, cells: list[str]) -> str:
    fname, func, params = split_nodeid(nodeid)
    if fname in BLOCK_FILES:
        return "block"
    if fname in OTHER_FILES:
        return "library"
    named = [c for c in cells if re.search(rf"(?<![A-Za-z0-9_]){re.escape(c)}(?![A-Za-z0-9_])", params)]
    if len(named) == 1:
        return named[0]
    if "sg13g2_" in params or re.search(r"(^|_)kit(_|$)", func):
        return "library"
    return "cells"


class Recorder:
    def __init__(self, config):
        self.config = config
        self.worker = os.environ.get("PYTEST_XDIST_WORKER", "")
        self.cells = cicost.built_cells()
        self.w0 = time.monotonic()
        self.tests_cpu = 0.0
        self.reported = set()
        self.outcomes = {}
        d = cicost.cost_dir() / "test"
        d.mkdir(parents=True, exist_ok=True)
        self.path = d / f"{cicost._slug(self.worker or 'main')}__{os.getpid()}.jsonl"
        self.fh = None

    def role(self) -> str:
        if self.worker or hasattr(self.config, "workerinput"):
            return "worker"
        if self.config.pluginmanager.has_plugin("dsession"):
            return "controller"
        return "single"

    def _line(self, row: dict) -> None:
        if self.fh is None:
            self.fh = open(self.path, "a")
        self.fh.write(json.dumps(row) + "\n")
        self.fh.flush()

    @staticmethod
    def _cpu(role: str) -> float:
        s = resource.getrusage(resource.RUSAGE_SELF)
        total = s.ru_utime + s.ru_stime
        if role != "controller":        # the controller's children are the workers, who record themselves
            c = resource.getrusage(resource.RUSAGE_CHILDREN)
            total += c.ru_utime + c.ru_stime
        return total

    def pytest_sessionstart(self, session):
        role = self.role()
        if role == "single":
            dist = "no"
        elif role == "worker":          # the controller's record says how tests were scheduled
            dist = "worker"
        else:                           # xdist with -n and no --dist schedules by test
            dist = getattr(self.config.option, "dist", None) or "load"
            dist = "load" if dist == "no" else dist
        self._line({"type": "start", "kind": cicost.KIND, "version": cicost.VERSION, "worker": self.worker,
                    "pid": os.getpid(), "cells_built": self.cells, "cores": cicost.cores(), "dist": dist,
                    "command": list(self.config.invocation_params.args)})

    @pytest.hookimpl(hookwrapper=True)
    def pytest_runtest_protocol(self, item, nextitem):
        c0, w0 = self._cpu("single"), time.monotonic()
        yield
        cpu, wall = self._cpu("single") - c0, time.monotonic() - w0
        self.tests_cpu += cpu
        nodeid = item.nodeid
        self._line({"type": "test", "nodeid": nodeid, "file": split_nodeid(nodeid)[0],
                    "stage": stage_of(nodeid), "cell": cell_of(nodeid, self.cells),
                    "cpu_s": round(cpu, 4), "wall_s": round(wall, 4),
                    "outcome": self.outcomes.pop(nodeid, "unknown")})

    def pytest_runtest_logreport(self, report):
        self.reported.add(report.nodeid)
        prev = self.outcomes.get(report.nodeid, "passed")
        if report.failed or prev == "failed":
            self.outcomes[report.nodeid] = "failed"
        elif report.skipped:
            self.outcomes[report.nodeid] = "skipped"
        else:
            self.outcomes[report.nodeid] = prev

    @pytest.hookimpl(trylast=True)
    def pytest_sessionfinish(self, session, exitstatus):
        role = self.role()
        end = {"type": "end", "role": role, "process_cpu_s": round(self._cpu(role), 4),
               "tests_cpu_s": round(self.tests_cpu, 4), "session_wall_s": round(time.monotonic() - self.w0, 3)}
        if role != "worker":
            end["reported"] = sorted(self.reported)
        self._line(end)
        self.fh.close()


def pytest_configure(config):
    if config.option.collectonly:
        return
    config.pluginmanager.register(Recorder(config), "yokededge-cicost-recorder")

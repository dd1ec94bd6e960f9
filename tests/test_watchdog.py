"""The watchdog on external tool calls (tools.run_tool, tools.Watchdog): a tool
that never returns fails with an error naming it, through tools.run_tool,
spice.run, spice.Session and the CI cost recorder, and is gone afterwards with
everything in its process group; a tool that returns passes through unchanged;
no external call in yokededge/ goes around the watchdog.

The made-up tools are tests/cases/watchdog/yo_never_returns and
tests/cases/watchdog/ngspice, copied into the test's folder and run from
there. YO_WATCHDOG_S is set to 2 s here only so that a hang fails within
seconds; the watchdog of a real call is tools.WATCHDOG_S."""
import ast
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

from yokededge import cicost, kit, spice, tools

CASES = kit.ROOT / "tests" / "cases" / "watchdog"
LOW = "2"                     # YO_WATCHDOG_S of these tests, seconds
DECK = "* fake deck\n.control\nset num_threads=1\n.endc\n.option minbreak=1e-15\n.end\n"


def _fake(name: str, folder: Path) -> Path:
    """tests/cases/watchdog/<name> copied into folder/bin, executable."""
    src = CASES / name
    if not src.is_file():
        pytest.fail(f"made-up tool missing: {src}")
    dst = folder / "bin" / name
    dst.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(src, dst)
    dst.chmod(0o755)
    return dst


@pytest.fixture
def low_watchdog(monkeypatch, scratch):
    monkeypatch.setenv(tools.WATCHDOG_ENV, LOW)
    pids = scratch / "pids"
    monkeypatch.setenv("YO_FAKE_PIDS", str(pids))
    return pids


def _pids(path: Path) -> list[int]:
    assert path.is_file(), "the made-up tool did not start"
    pids = [int(x) for x in path.read_text().split()]
    assert len(pids) >= 2, pids
    return pids


def _dead(pid: int) -> bool:
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return True
    try:                           # a zombie waiting for init to reap it is dead too
        return Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0] == "Z"
    except (FileNotFoundError, IndexError):
        return True


def _assert_gone(pids: list[int]) -> None:
    """The made-up tool (reaped by the caller: no such process) and its child
    (killed with its group; init reaps it) are gone."""
    tool, children = pids[0], pids[1:]
    with pytest.raises(ProcessLookupError):
        os.kill(tool, 0)
    for _ in range(200):           # init may take a moment to reap the orphan
        if all(_dead(p) for p in children):
            break
        time.sleep(0.01)
    assert all(_dead(p) for p in children), f"still running: {[p for p in children if not _dead(p)]}"


# ---------------------------------------------------------------- a tool that never returns fails

def test_run_tool_fails_on_a_tool_that_never_returns(low_watchdog, scratch):
    tool = _fake("yo_never_returns", scratch)
    t0 = time.monotonic()
    with pytest.raises(tools.ToolHang, match=r"^yo_never_returns did not return within its watchdog of 2 s") as e:
        tools.run_tool([str(tool)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert isinstance(e.value, kit.KitError) and e.value.tool == "yo_never_returns" and e.value.seconds == 2
    assert time.monotonic() - t0 < 60
    _assert_gone(_pids(low_watchdog))


def test_run_tool_hang_with_output_to_a_file_fails(low_watchdog, scratch):
    """As the flow's make runs: its output into a log file, no pipe to read."""
    tool = _fake("yo_never_returns", scratch)
    got = []
    with open(scratch / "tool.log", "w") as log:
        with pytest.raises(tools.ToolHang, match="yo_never_returns"):
            tools.run_tool([str(tool)], stdout=log, stderr=subprocess.STDOUT, on_exit=got.append)
    assert len(got) == 1 and got[0].ru_utime >= 0      # reaped with os.wait4 although killed
    _assert_gone(_pids(low_watchdog))


def test_spice_run_fails_on_an_ngspice_that_never_returns(low_watchdog, scratch, monkeypatch):
    fake = _fake("ngspice", scratch)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    assert kit.tool("ngspice") == str(fake)
    counted = []
    monkeypatch.setattr(spice, "_count", lambda usage: counted.append(usage))
    with pytest.raises(spice.SpiceError, match=r"^ngspice did not return within its watchdog of 2 s") as e:
        spice.run(DECK, scratch / "run", name="deck")
    assert isinstance(e.value, tools.ToolHang) and isinstance(e.value, spice.SpiceHang)
    assert len(counted) == 1                              # its CPU counted although killed
    _assert_gone(_pids(low_watchdog))


@pytest.mark.parametrize("answers", [0, 1], ids=["deck_read", "command"])
def test_spice_session_fails_on_an_ngspice_that_never_answers(low_watchdog, scratch, monkeypatch, answers):
    """answers 0: no marker after the deck is read (Session() fails); 1: the
    deck is read, then a command's marker never comes."""
    fake = _fake("ngspice", scratch)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("YO_FAKE_ANSWERS", str(answers))
    counted = []
    monkeypatch.setattr(spice, "_count", lambda usage: counted.append(usage))
    with pytest.raises(spice.SpiceError, match=r"^ngspice did not return within its watchdog of 2 s") as e:
        with spice.Session(DECK, scratch / "session", name="sess") as sess:
            sess.command(["tran 1p 1n"])
    assert isinstance(e.value, spice.SpiceHang)
    assert len(counted) == 1                              # reaped once, its CPU counted
    _assert_gone(_pids(low_watchdog))


def test_cicost_run_fails_on_a_step_that_never_returns(low_watchdog, scratch, capsys):
    tool = _fake("yo_never_returns", scratch)
    rc = cicost.run("layout", "yo_a", [str(tool)], out_dir=scratch / "records")
    assert rc != 0
    assert "yo_never_returns did not return within its watchdog of 2 s" in capsys.readouterr().err
    (record,) = (scratch / "records").glob("layout__yo_a__*.json")
    with pytest.raises(cicost.CostError, match="failed"):
        cicost.read_make_record(record)
    _assert_gone(_pids(low_watchdog))


# ---------------------------------------------------------------- the watchdog's time

def test_watchdog_time_is_generous_and_only_lowered(monkeypatch):
    monkeypatch.delenv(tools.WATCHDOG_ENV, raising=False)
    assert tools.watchdog_seconds() == tools.WATCHDOG_S >= 3600
    assert cicost.STEP_WATCHDOG_S >= tools.WATCHDOG_S
    monkeypatch.setenv(tools.WATCHDOG_ENV, LOW)
    assert tools.watchdog_seconds() == 2 and tools.watchdog_seconds(cicost.STEP_WATCHDOG_S) == 2
    monkeypatch.setenv(tools.WATCHDOG_ENV, str(10 * tools.WATCHDOG_S))
    assert tools.watchdog_seconds() == tools.WATCHDOG_S     # it lowers the watchdog, never raises it
    for bad in ("0", "-1", "nan", "inf", "an hour"):
        monkeypatch.setenv(tools.WATCHDOG_ENV, bad)
        with pytest.raises(kit.KitError, match=tools.WATCHDOG_ENV):
            tools.watchdog_seconds()
        with pytest.raises(kit.KitError, match=tools.WATCHDOG_ENV):
            tools.run_tool(["true"])


def test_run_tool_takes_no_timeout():
    with pytest.raises(TypeError, match="watchdog"):
        tools.run_tool(["true"], timeout=5)


# ---------------------------------------------------------------- a tool that returns passes through

@pytest.mark.parametrize("kwargs", [
    dict(capture_output=True, text=True),
    dict(stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True),
    dict(stdout=subprocess.PIPE, stderr=subprocess.PIPE),
    dict(stdout=subprocess.PIPE, text=True, input="from stdin\n"),
    dict(stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, stdin=subprocess.DEVNULL),
], ids=["capture", "stderr-into-stdout", "bytes", "input", "devnull"])
def test_a_tool_that_returns_passes_through_unchanged(monkeypatch, scratch, kwargs):
    monkeypatch.setenv(tools.WATCHDOG_ENV, LOW)
    code = ("import os, sys; print('out', os.getcwd(), os.environ.get('YO_PROBE')); print('err', file=sys.stderr); "
            "print(sys.stdin.read() if 'input' in os.environ['YO_PROBE'] else 'no input'); sys.exit(3)")
    cmd = [sys.executable, "-c", code]
    env = dict(os.environ, YO_PROBE="probe input" if "input" in kwargs else "probe")
    if "input" not in kwargs:
        kwargs = dict(kwargs, stdin=subprocess.DEVNULL)
    want = subprocess.run(cmd, cwd=scratch, env=env, **kwargs)
    got = tools.run_tool(cmd, cwd=scratch, env=env, **kwargs)
    assert (got.args, got.returncode, got.stdout, got.stderr) == (want.args, want.returncode, want.stdout,
                                                                  want.stderr)
    assert got.returncode == 3 and got.rusage.ru_utime + got.rusage.ru_stime > 0
    text = got.stdout if isinstance(got.stdout, str) else got.stdout.decode()
    assert f"out {scratch} probe" in text
    assert ("from stdin" if "input" in kwargs else "no input") in text


def test_a_tool_that_returns_with_check():
    assert tools.run_tool(["true"], check=True).returncode == 0
    with pytest.raises(subprocess.CalledProcessError):
        tools.run_tool(["false"], check=True)


# ---------------------------------------------------------------- no call around the watchdog

BARE_CALLS = {"subprocess": {"run", "Popen", "call", "check_call", "check_output", "getoutput",
                             "getstatusoutput"},
              "os": {"system", "popen", "execv", "execve", "execvp", "execvpe", "execl", "execle", "execlp",
                     "execlpe", "spawnv", "spawnve", "spawnvp", "spawnvpe", "spawnl", "spawnle", "spawnlp",
                     "spawnlpe", "posix_spawn", "posix_spawnp", "fork", "forkpty"}}
# The one call allowed: the Popen of tools.start_tool, which every tool call goes through.
ALLOWED = {("tools.py", "start_tool", "subprocess.Popen")}


def bare_calls(source: str, fname: str) -> list[str]:
    """Calls of BARE_CALLS in a module's source, and imports that would hide
    them (from subprocess import run; import subprocess as sp), outside ALLOWED:
    ["file:line function name"]."""
    tree = ast.parse(source)
    found = []

    def visit(node, func):
        for child in ast.iter_child_nodes(node):
            inner = child.name if isinstance(child, (ast.FunctionDef, ast.AsyncFunctionDef)) else func
            if isinstance(child, ast.Call) and isinstance(child.func, ast.Attribute) \
                    and isinstance(child.func.value, ast.Name) \
                    and child.func.attr in BARE_CALLS.get(child.func.value.id, ()):
                name = f"{child.func.value.id}.{child.func.attr}"
                if (fname, func, name) not in ALLOWED:
                    found.append(f"{fname}:{child.lineno} {func} {name}")
            if isinstance(child, ast.ImportFrom) and child.module in BARE_CALLS:
                for a in child.names:
                    if a.name == "*" or a.name in BARE_CALLS[child.module]:
                        found.append(f"{fname}:{child.lineno} from {child.module} import {a.name}")
            if isinstance(child, ast.Import):
                for a in child.names:
                    if a.name in BARE_CALLS and a.asname:
                        found.append(f"{fname}:{child.lineno} import {a.name} as {a.asname}")
            visit(child, inner)

    visit(tree, "<module>")
    return found


def test_every_external_call_goes_through_the_watchdog():
    files = sorted((kit.ROOT / "yokededge").glob("*.py"))
    assert len(files) > 10
    found = [f for p in files for f in bare_calls(p.read_text(), p.name)]
    assert not found, f"external calls around tools.run_tool / tools.start_tool: {found}"
    tool_calls = bare_calls((kit.ROOT / "yokededge" / "tools.py").read_text(), "other.py")
    assert len(tool_calls) == 1 and "start_tool subprocess.Popen" in tool_calls[0], tool_calls


@pytest.mark.parametrize("source", [
    "import subprocess\ndef f():\n    subprocess.run(['magic'])\n",
    "import subprocess\nsubprocess.check_output(['sta'])\n",
    "import os\ndef f():\n    os.system('klayout -b')\n",
    "from subprocess import Popen\n",
    "import subprocess as sp\n",
], ids=["run", "check_output", "os.system", "from-import", "alias"])
def test_the_check_finds_a_call_around_the_watchdog(source):
    assert bare_calls(source, "x.py")

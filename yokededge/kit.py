"""Where the kit and the tools are. Every lookup fails loudly: a missing kit
file or tool is an error, never a silent skip (the specification, section 7).

Committed and built views. `make` rewrites the committed views in cells/, so
a gate that compares a committed view with a regenerated one reads the
committed side from git (`committed_text`, `committed_file`: the commit under
test, HEAD by default), never from the work tree. The build writes a copy of
each regenerated view under build/ (`write_built`) with a digest of the sources
it was made from beside it (`<file>.sources`); a gate reads that copy
(`read_built`) only while the digest matches the sources in the work tree,
and regenerates the view itself when the copy is absent or from other sources.

External tools. Every external program (the kit's run_drc.py and run_lvs.py
in klayout's Python, magic, ngspice, openroad, sta, yosys, iverilog, vvp, the
flow's make, git, a build step in Python) runs through `run_tool`, or through `start_tool` with a `Watchdog` where
the caller reads the program's output itself (yokededge.spice, the CI cost
recorder): the program starts in a process group of its own, and when it has
not returned within the watchdog time its whole group is killed and ToolHang,
naming the tool, is raised. The watchdog guards against a hang only; the work
itself is limited by counts (steps, runs), never by seconds."""
import atexit
import contextlib
import fcntl
import hashlib
import math
import os
import shutil
import signal
import subprocess
import threading
import uuid
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
BUILD = Path(os.environ.get("YO_BUILD", ROOT / "build"))
KIT_NAME = "ihp-sg13g2"


class KitError(RuntimeError):
    """A kit file, tool or setting the project needs is not there."""


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root)


def kit(name: str = KIT_NAME) -> Path:
    path = pdk_root() / name
    if not path.is_dir():
        raise KitError(f"kit {name} not found under {pdk_root()}")
    return path


def kit_file(rel: str, name: str = KIT_NAME) -> Path:
    path = kit(name) / rel
    if not path.exists():
        raise KitError(f"kit file missing: {path}")
    return path


def tool(name: str) -> str:
    path = shutil.which(name)
    if not path:
        raise KitError(f"tool not on PATH: {name}")
    return path


# ---------------------------------------------------------------- external tools and their watchdog

# The watchdog of one external tool call, in seconds: generous, a guard
# against a hang only, never a limit on the work (that is limited by counts:
# steps, runs). The longest single call measured: the bench's ngspice run of
# yo_detff_yu12_1 at slow, about 251 s wall (its deck written at 22:57:02,
# its log at 23:01:13, in the make run of reports/ci_cost.md: four bench runs
# side by side on two cores); the routed block's ORFS flow (make) took under
# 2 minutes of the 118 s wall of its whole step in that run.
WATCHDOG_S = 3600.0
# YO_WATCHDOG_S (seconds) can only lower the watchdog. It exists so that the
# test of the watchdog (tests/test_watchdog.py) can show a tool that never
# returns failing within seconds; it is not a way to limit the work, and a
# value that is not a number above 0 is an error.
WATCHDOG_ENV = "YO_WATCHDOG_S"


class ToolHang(KitError):
    """An external tool did not return within its watchdog and was killed with
    its process group. A hang fails; it is never a result, a pass or a skip."""

    def __init__(self, tool: str, seconds: float, cmd=()):
        self.tool, self.seconds, self.cmd = tool, seconds, [os.fspath(c) for c in cmd]
        super().__init__(f"{tool} did not return within its watchdog of {seconds:g} s and was killed "
                         f"with its process group (a hang, not a result): {' '.join(self.cmd)}")


def tool_name(cmd) -> str:
    """The name a watchdog error gives a command: the file name of its program."""
    return Path(os.fspath(cmd[0])).name


def watchdog_seconds(watchdog_s: float | None = None) -> float:
    """The watchdog of one call: watchdog_s (default WATCHDOG_S), lowered to
    YO_WATCHDOG_S when that is set and smaller."""
    seconds = WATCHDOG_S if watchdog_s is None else float(watchdog_s)
    env = os.environ.get(WATCHDOG_ENV)
    if env is not None and env.strip():
        try:
            low = float(env)
        except ValueError:
            raise KitError(f"{WATCHDOG_ENV}={env!r} is not a number of seconds") from None
        if not math.isfinite(low) or low <= 0:
            raise KitError(f"{WATCHDOG_ENV}={env!r} is not a number of seconds above 0")
        seconds = min(seconds, low)
    if not math.isfinite(seconds) or seconds <= 0:
        raise KitError(f"watchdog of {seconds!r} s: not a number of seconds above 0")
    return seconds


_LIVE: dict = {}                  # pid -> (Popen, pid of the process that started it)
_LIVE_LOCK = threading.Lock()


def start_tool(cmd, **popen_kwargs) -> subprocess.Popen:
    """subprocess.Popen(cmd, **popen_kwargs) in a new session, so that its
    process group holds the program and everything it starts: a watchdog
    (Watchdog, kill_tool) kills the whole group. A program still running
    when this Python process exits normally (^C included) is killed."""
    for key in ("start_new_session", "process_group", "preexec_fn"):
        if key in popen_kwargs:
            raise TypeError(f"start_tool sets the process group itself; {key} is not taken")
    proc = subprocess.Popen(cmd, start_new_session=True, **popen_kwargs)
    with _LIVE_LOCK:
        _LIVE[proc.pid] = (proc, os.getpid())
    return proc


def kill_tool(proc: subprocess.Popen) -> None:
    """Kill proc's whole process group (start_tool made proc its leader). Only
    for a process not yet reaped (reap_tool), so the id is still its own."""
    if proc.returncode is not None:
        return
    try:
        os.killpg(proc.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass


def tool_ended(proc: subprocess.Popen) -> bool:
    """Whether proc has ended, without reaping it (its CPU stays for reap_tool)."""
    if proc.returncode is not None:
        return True
    return os.waitid(os.P_PID, proc.pid, os.WEXITED | os.WNOHANG | os.WNOWAIT) is not None


def reap_tool(proc: subprocess.Popen, dog: "Watchdog | None" = None):
    """Wait for proc to end, tell `dog` (which then kills nothing more), reap
    it with os.wait4 and return its resource usage (ru_utime, ru_stime: the
    CPU of proc and of the children it waited for); proc.returncode is set."""
    os.waitid(os.P_PID, proc.pid, os.WEXITED | os.WNOWAIT)   # ended, not yet reaped
    if dog is not None:
        dog.ended()
    _, status, usage = os.wait4(proc.pid, 0)
    proc.returncode = os.waitstatus_to_exitcode(status)
    with _LIVE_LOCK:
        _LIVE.pop(proc.pid, None)
    return usage


def stop_tool(proc: subprocess.Popen, dog: "Watchdog | None" = None):
    """Kill proc's process group and reap it (reap_tool); its resource usage."""
    if dog is not None:
        dog.disarm()
    kill_tool(proc)
    for f in (proc.stdin, proc.stdout, proc.stderr):
        if f is not None:
            try:
                f.close()
            except OSError:
                pass
    return reap_tool(proc, dog)


@atexit.register
def _kill_live_tools() -> None:
    with _LIVE_LOCK:
        live = [proc for proc, owner in _LIVE.values() if owner == os.getpid()]
    for proc in live:
        kill_tool(proc)


def _after_fork() -> None:
    # A forked worker (the bench's process pool) starts its own tools: it gets
    # a lock no other thread of its parent could have held at the fork.
    global _LIVE, _LIVE_LOCK
    _LIVE, _LIVE_LOCK = {}, threading.Lock()


os.register_at_fork(after_in_child=_after_fork)


class Watchdog:
    """Kills the process group of `proc` (started by start_tool) when, once
    armed, it is not disarmed within watchdog_seconds(watchdog_s); `fired`
    then tells so and error() is the exception to raise (`hang`: ToolHang or
    a subclass), naming the tool. arm() again for each wait of a long-lived
    program (one command of an ngspice session)."""

    def __init__(self, proc: subprocess.Popen, cmd, watchdog_s: float | None = None, hang=ToolHang):
        self.proc, self.cmd, self.hang = proc, list(cmd), hang
        self.tool = tool_name(cmd)
        self.seconds = watchdog_seconds(watchdog_s)
        self.fired = False
        self._lock = threading.Lock()
        self._timer = None
        self._ended = False

    def arm(self) -> "Watchdog":
        with self._lock:
            self._cancel()
            if not (self._ended or self.fired):
                timer = threading.Timer(self.seconds, self._fire)
                timer.args = (timer,)
                timer.daemon = True
                self._timer = timer
                timer.start()
        return self

    def disarm(self) -> bool:
        """Stop the clock; whether the watchdog fired."""
        with self._lock:
            self._cancel()
            return self.fired

    def ended(self) -> None:
        """proc has ended (not yet reaped): nothing more is killed."""
        with self._lock:
            self._ended = True
            self._cancel()

    def error(self) -> ToolHang:
        return self.hang(self.tool, self.seconds, self.cmd)

    def _cancel(self) -> None:
        if self._timer is not None:
            self._timer.cancel()
            self._timer = None

    def _fire(self, timer) -> None:
        with self._lock:
            if self._timer is not timer or self._ended:
                return                # disarmed, re-armed or ended meanwhile
            self._timer = None
            self.fired = True
            kill_tool(self.proc)


def _drain(proc: subprocess.Popen, input=None):
    """Feed `input` to proc's stdin pipe and read its stdout and stderr pipes
    to their ends, side by side (as subprocess.run does); (stdout, stderr)."""
    got, errors = {}, []

    def read(name, f):
        try:
            got[name] = f.read()
        finally:
            f.close()

    def read_beside(name, f):
        try:
            read(name, f)
        except BaseException as e:   # handed to the caller below
            errors.append(e)

    def feed():
        try:
            if input:
                proc.stdin.write(input)
        except BrokenPipeError:
            pass
        except BaseException as e:
            errors.append(e)
        finally:
            try:
                proc.stdin.close()
            except BrokenPipeError:
                pass

    pipes = [(n, f) for n, f in (("stdout", proc.stdout), ("stderr", proc.stderr)) if f is not None]
    threads = [threading.Thread(target=read_beside, args=p, daemon=True) for p in pipes[1:]]
    if proc.stdin is not None:
        threads.append(threading.Thread(target=feed, daemon=True))
    for t in threads:
        t.start()
    if pipes:
        read(*pipes[0])
    for t in threads:
        t.join()
    if errors:
        raise errors[0]
    return got.get("stdout"), got.get("stderr")


def run_tool(cmd, *, watchdog_s: float | None = None, input=None, capture_output: bool = False,
             check: bool = False, on_exit=None, hang=ToolHang, **popen_kwargs) -> subprocess.CompletedProcess:
    """subprocess.run(cmd, ...) under a watchdog: the program runs in a
    process group of its own (start_tool); when it has not returned within
    watchdog_seconds(watchdog_s) (default WATCHDOG_S, one hour) its whole
    group is killed and `hang` (ToolHang) is raised, naming the tool
    (tool_name(cmd)) and the watchdog time. The program is always reaped with
    os.wait4; on_exit(rusage), when given, gets its resource usage, also when
    it was killed. Otherwise as subprocess.run: the keyword arguments of
    Popen, input, capture_output and check; the CompletedProcess has the
    resource usage as .rusage. No `timeout`: the watchdog is the one guard."""
    if "timeout" in popen_kwargs:
        raise TypeError("run_tool takes no timeout: the watchdog (watchdog_s) is its one hang guard")
    if capture_output:
        if "stdout" in popen_kwargs or "stderr" in popen_kwargs:
            raise ValueError("stdout and stderr may not be used with capture_output")
        popen_kwargs.update(stdout=subprocess.PIPE, stderr=subprocess.PIPE)
    if input is not None:
        if "stdin" in popen_kwargs:
            raise ValueError("stdin and input may not both be used")
        popen_kwargs["stdin"] = subprocess.PIPE
    seconds = watchdog_seconds(watchdog_s)   # a bad YO_WATCHDOG_S fails before the program starts
    proc = start_tool(cmd, **popen_kwargs)
    dog = Watchdog(proc, cmd, seconds, hang).arm()
    try:
        out, err = _drain(proc, input)
        usage = reap_tool(proc, dog)
    except BaseException:                    # ^C or a failed read: the program goes too
        usage = stop_tool(proc, dog)
        if on_exit is not None:
            on_exit(usage)
        raise
    fired = dog.disarm()
    if on_exit is not None:
        on_exit(usage)
    if fired:
        raise dog.error()
    if check and proc.returncode:
        raise subprocess.CalledProcessError(proc.returncode, proc.args, out, err)
    done = subprocess.CompletedProcess(proc.args, proc.returncode, out, err)
    done.rusage = usage
    return done


def python_exe() -> str:
    """The Python that carries the klayout module, for the kit's run_drc.py and run_lvs.py."""
    exe = os.environ.get("PYTHON_EXE")
    if not exe or not Path(exe).exists():
        raise KitError("PYTHON_EXE is not set or does not exist")
    return exe


def flow_home() -> Path:
    home = os.environ.get("FLOW_HOME")
    if not home or not Path(home).is_dir():
        raise KitError("FLOW_HOME is not set or does not exist")
    return Path(home)


# Kit files, relative to the kit folder.
DRC_DIR = "libs.tech/klayout/tech/drc"
LVS_DIR = "libs.tech/klayout/tech/lvs"
TECH_JSON = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
MAXIMAL_DRC = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc"
STD_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
STD_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
TECH_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
STD_CDL = "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
STD_SPICE = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
STD_VERILOG = "libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v"
MOS_LIB = "libs.tech/ngspice/models/cornerMOSlv.lib"
OSDI = "libs.tech/ngspice/osdi/psp103.osdi"
MAGICRC = "libs.tech/magic/ihp-sg13g2.magicrc"


def std_lib(liberty_name: str) -> Path:
    return kit_file(f"libs.ref/sg13g2_stdcell/lib/{liberty_name}.lib")


# The specification, section 1.3: corner -> MOS section, VDD, temperature,
# kit Liberty to compare (or None), and where it runs.
CORNERS = {
    "typ": dict(mos="mos_tt", vdd=1.20, temp=25, kit_lib="sg13g2_stdcell_typ_1p20V_25C", rc="typical", ci=True),
    "slow": dict(mos="mos_ss", vdd=1.08, temp=125, kit_lib="sg13g2_stdcell_slow_1p08V_125C", rc="typical", ci=True),
    "fast": dict(mos="mos_ff", vdd=1.32, temp=-40, kit_lib="sg13g2_stdcell_fast_1p32V_m40C", rc="typical", ci=False),
    "sf": dict(mos="mos_sf", vdd=1.20, temp=25, kit_lib=None, rc="typical", ci=False),
    "fs": dict(mos="mos_fs", vdd=1.20, temp=25, kit_lib=None, rc="typical", ci=False),
    "slowcold": dict(mos="mos_ss", vdd=1.08, temp=-40, kit_lib=None, rc="typical", ci=False),
}
CI_CORNERS = [c for c, v in CORNERS.items() if v["ci"]]


def cell_dir(cell: str) -> Path:
    path = CELLS / cell
    if not path.is_dir():
        raise KitError(f"no such cell folder: {path}")
    return path


def build_dir(*parts: str) -> Path:
    path = BUILD.joinpath(*parts)
    path.mkdir(parents=True, exist_ok=True)
    return path


def temp_name(path: Path, tmp_dir: Path | None = None) -> Path:
    """A name no other process or thread uses, for a file that will replace
    `path` (os.replace): hidden, in tmp_dir (default: path's own folder; it
    must be on path's file system), made of path's name, the process, the
    thread and a random part."""
    path = Path(path)
    folder = Path(tmp_dir) if tmp_dir else path.parent
    folder.mkdir(parents=True, exist_ok=True)
    return folder / f".{path.name}.{os.getpid()}.{threading.get_ident()}.{uuid.uuid4().hex[:8]}.tmp"


def write_atomic(path: Path, data: str | bytes, tmp_dir: Path | None = None) -> Path:
    """Write `data` to `path` so that a reader in this or another process (the
    gates run side by side) sees the old file or the whole new one, never a
    half-written or missing one: into a file of temp_name(path, tmp_dir) that
    then replaces path."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = temp_name(path, tmp_dir)
    try:
        with open(tmp, "xb") as f:
            f.write(data.encode() if isinstance(data, str) else data)
        os.replace(tmp, path)
    finally:
        if tmp.exists():
            tmp.unlink()
    return path


@contextlib.contextmanager
def build_lock(name: str):
    """Hold the lock build/<name>.lock against every other process that asks
    for it (fcntl.flock; released when the block ends or the process dies):
    for a build step whose outputs two gates running side by side could both
    want to make."""
    path = BUILD / f"{name}.lock"
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "a") as f:
        fcntl.flock(f, fcntl.LOCK_EX)
        try:
            yield path
        finally:
            fcntl.flock(f, fcntl.LOCK_UN)


# ---------------------------------------------------------------- committed and built views

def git_head(root: Path | None = None) -> str:
    """The commit the work tree is at, with "+changes" when it differs from it."""
    root = Path(root) if root else ROOT
    head = run_tool([tool("git"), "-C", str(root), "rev-parse", "HEAD"],
                    stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    if head.returncode != 0:
        raise KitError(f"git rev-parse HEAD in {root}: {head.stderr.strip()}")
    dirty = run_tool([tool("git"), "-C", str(root), "status", "--porcelain",
                      "--untracked-files=no"], stdout=subprocess.PIPE, text=True)
    return head.stdout.strip() + ("+changes" if dirty.stdout.strip() else "")


def committed_text(relpath: str, rev: str = "HEAD", root: Path | None = None) -> str:
    """Text of `relpath` (relative to the repository root) in commit `rev` of
    the repository at `root` (default: this one), by `git show`. Raises
    KitError when git, the repository, the commit or the path is missing; it
    never falls back to the work tree."""
    root = Path(root) if root else ROOT
    rel = Path(relpath).as_posix()
    proc = run_tool([tool("git"), "-C", str(root), "show", f"{rev}:{rel}"],
                    stdout=subprocess.PIPE, stderr=subprocess.PIPE)
    if proc.returncode != 0:
        raise KitError(f"{rel} is not in commit {rev} of {root}: "
                       f"{proc.stderr.decode(errors='replace').strip()}")
    return proc.stdout.decode()


def committed_file(relpath: str, rev: str = "HEAD") -> Path:
    """`committed_text(relpath, rev)` written to build/committed/<rev>/<relpath>,
    for the tools that read a file; returns that path."""
    out = BUILD / "committed" / rev.replace("/", "_") / relpath
    # Written whole (write_atomic): gates running side by side write and read
    # the same file, and the datasheet gate copies its whole folder, so the
    # temporary file stands in build/committed/.tmp/, outside that folder.
    return write_atomic(out, committed_text(relpath, rev), BUILD / "committed" / ".tmp")


def source_files(extra=()) -> list[Path]:
    """The sources a built view is made from: every file of yokededge/ and each
    cell's layout script and CDL (not the views the build writes), and the
    files `extra` names besides (a build whose output depends on more, such as
    the routed block). An `extra` file that is missing is an error."""
    files = [p for p in (ROOT / "yokededge").iterdir() if p.is_file()]
    files += list(CELLS.glob("*/layout.py")) + list(CELLS.glob("*/*.cdl"))
    for p in extra:
        p = Path(p).resolve()
        if not p.is_file():
            raise KitError(f"source file missing: {p}")
        files.append(p)
    return sorted(set(files))


def source_digest(extra=()) -> str:
    """sha256 over the paths (relative to the repository when inside it) and
    contents of source_files(extra)."""
    h = hashlib.sha256()
    for p in source_files(extra):
        name = p.relative_to(ROOT) if p.is_relative_to(ROOT) else p
        h.update(name.as_posix().encode() + b"\0")
        h.update(p.read_bytes() + b"\0")
    return h.hexdigest()


def older_than_sources(path: Path) -> list[str]:
    """Names of the source files changed after `path` was written (a layout
    that must be built again before views are taken from it)."""
    t = Path(path).stat().st_mtime
    return [p.relative_to(ROOT).as_posix() for p in source_files() if p.stat().st_mtime > t]


def _digest_path(path: Path) -> Path:
    return Path(path).with_name(Path(path).name + ".sources")


def write_built(path: Path, text: str, digest: str | None = None) -> Path:
    """Write a built view and, beside it, the digest of the sources it was
    made from (`digest`, taken when the build started; default: now)."""
    path = Path(path)
    # Each file written whole (write_atomic), the view before its digest: a
    # reader elsewhere sees a view with the digest of its own sources or of
    # older ones (and then regenerates), never a half-written file.
    write_atomic(path, text)
    write_atomic(_digest_path(path), (digest or source_digest()) + "\n")
    return path


def read_built(path: Path, extra=()) -> Path | None:
    """The built view at `path` when it is there and was made from the sources
    now in the work tree (source_digest(extra), `extra` as the build gave it);
    None (with the reason printed) when the gate must regenerate it."""
    path, dig = Path(path), _digest_path(path)
    if not path.is_file() or not dig.is_file():
        print(f"no built {path}: regenerating it")
        return None
    if dig.read_text().strip() != source_digest(extra):
        print(f"{path} was built from other sources: regenerating it")
        return None
    return path

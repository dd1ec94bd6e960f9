"""External programs under a watchdog (the specification, section 7: a check
that cannot run fails). Every external program (the kit's run_drc.py and
run_lvs.py in klayout's Python, magic, ngspice, openroad, sta, yosys,
iverilog, vvp, the flow's make, git, a build step in Python) runs through
`run_tool`, or through `start_tool` with a `Watchdog` where the caller reads
the program's output itself (yokededge.spice, the CI cost recorder): the
program starts in a process group of its own, and when it has not returned
within the watchdog time its whole group is killed and ToolHang, naming the
tool, is raised. The watchdog guards against a hang only; the work itself is
limited by counts (steps, runs), never by seconds. Where a program is found
is kit.tool's."""
import atexit
import math
import os
import signal
import subprocess
import threading

from pathlib import Path

from .kit import KitError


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

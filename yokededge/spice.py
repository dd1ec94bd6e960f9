"""ngspice decks and runs shared by every bench.

A deck is text; `run` writes it into its own run folder, runs one ngspice
session with one thread, and fails on anything that would make a figure
wrong: a non-zero exit, "Timestep too small", a failed measure, or a
missing output (the specification, section 5.4).

`Session` keeps one ngspice process (pipe mode, one thread) for many
transients of one circuit: the models and the netlist are read once, and each
run changes only the sources (`alter`). Every finished ngspice process adds
its CPU time (user + system, from the operating system) to `cpu_seconds()`,
which the characterisation benchmark reads (reports/ci_cost.md).

Every ngspice process runs under the watchdog of tools.run_tool: a batch run
that does not return, or a session command whose marker line does not come
back, within tools.watchdog_seconds() kills ngspice's process group, counts its
CPU all the same, and raises SpiceHang (a SpiceError and a tools.ToolHang)
naming ngspice."""
import re
import subprocess
import threading
from pathlib import Path

from . import kit, tools


class SpiceError(RuntimeError):
    """ngspice did not give a figure that can be trusted."""


class SpiceHang(SpiceError, tools.ToolHang):
    """ngspice did not return within its watchdog and was killed (tools.ToolHang)."""


def header(corner: str, title: str = "yokededge bench") -> str:
    """Models, temperature and options for one corner of the specification, section 1.3."""
    c = kit.CORNERS[corner]
    return "\n".join([
        f"* {title} ({corner}: {c['mos']}, {c['vdd']} V, {c['temp']} C)",
        ".control",
        f"pre_osdi {kit.kit_file(kit.OSDI)}",
        ".endc",
        f".lib {kit.kit_file(kit.MOS_LIB)} {c['mos']}",
        f".temp {c['temp']}",
        ".option minbreak=1e-15",
        f".param vdd={c['vdd']}",
        "",
    ])


def include_std_cells() -> str:
    """The kit's cell netlists (for the sg13g2_buf_1 drivers of the specification, section 5.2)."""
    return f".include {kit.kit_file(kit.STD_SPICE)}\n"


_FAIL_PATTERNS = [
    re.compile(r"timestep too small", re.I),
    re.compile(r"measure.*failed", re.I),
    re.compile(r"failed.*measure", re.I),
    re.compile(r"\bno such vector\b", re.I),
    re.compile(r"error on line", re.I),
    re.compile(r"unknown subckt", re.I),
    re.compile(r"could not find a valid modelname", re.I),
    re.compile(r"singular matrix", re.I),
    re.compile(r"simulation\(s\) aborted", re.I),
]


def check_log(text: str) -> None:
    for pat in _FAIL_PATTERNS:
        m = pat.search(text)
        if m:
            line = text[max(0, text.rfind("\n", 0, m.start()) + 1): text.find("\n", m.end())]
            raise SpiceError(f"ngspice log: {line.strip()}")


_CPU = [0.0]                      # CPU seconds of the ngspice processes finished here
_CPU_LOCK = threading.Lock()


def cpu_seconds() -> float:
    """CPU seconds (user + system) of every ngspice process this Python process ran to the end."""
    with _CPU_LOCK:
        return _CPU[0]


def _count(usage) -> None:
    """Add the CPU time of a reaped ngspice process (its os.wait4 usage) to cpu_seconds()."""
    with _CPU_LOCK:
        _CPU[0] += usage.ru_utime + usage.ru_stime


def _reap(proc: subprocess.Popen, dog: tools.Watchdog | None = None) -> int:
    """Wait for proc (tools.reap_tool: os.wait4), add its CPU time to
    cpu_seconds(), return its exit code."""
    _count(tools.reap_tool(proc, dog))
    return proc.returncode


def _check_deck(deck: str) -> None:
    if "num_threads=1" not in deck:
        raise SpiceError("every deck must set num_threads=1 in its .control section")
    if "minbreak=1e-15" not in deck:
        raise SpiceError("every deck must set .option minbreak=1e-15")


def run(deck: str, run_dir: Path, name: str = "deck", max_lines: int | None = None) -> str:
    """Run one ngspice session (one thread) in run_dir; return its log text."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    _check_deck(deck)
    path = run_dir / f"{name}.sp"
    path.write_text(deck)
    log = run_dir / f"{name}.log"
    proc = tools.run_tool([kit.tool("ngspice"), "-b", path.name], cwd=run_dir,
                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                        on_exit=_count, hang=SpiceHang)
    text, rc = proc.stdout, proc.returncode
    log.write_text(text)
    if rc != 0:
        raise SpiceError(f"ngspice exited {rc}; see {log}")
    check_log(text)
    return text


class Session:
    """One ngspice process in pipe mode (`ngspice -p`) holding one circuit.

    The deck (written to run_dir/name.sp) is read once; `command(lines)`
    sends control commands and returns their output, read up to an echoed
    marker line, and fails on the patterns of check_log, on an ngspice that
    exits, and on output it cannot place. The deck must set num_threads=1 and
    minbreak like every other deck. A session is used by one thread at a
    time. `close()` ends it and counts its CPU time. Each command, and the
    close, runs under the watchdog (tools.Watchdog): no marker line within it
    kills the session's process group and raises SpiceHang naming ngspice."""

    MARK = "@@yokededge-done@@"

    def __init__(self, deck: str, run_dir: Path, name: str = "session"):
        _check_deck(deck)
        self.dir = Path(run_dir)
        self.dir.mkdir(parents=True, exist_ok=True)
        (self.dir / f"{name}.sp").write_text(deck)
        self.log = self.dir / f"{name}.log"
        self._log = self.log.open("w")
        cmd = [kit.tool("ngspice"), "-p", f"{name}.sp"]
        seconds = tools.watchdog_seconds()     # a bad YO_WATCHDOG_S fails before ngspice starts
        self.proc = tools.start_tool(cmd, cwd=self.dir,
                                   stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, bufsize=1)
        self._dog = tools.Watchdog(self.proc, cmd, seconds, hang=SpiceHang)
        try:
            self.command([])          # the deck is read and parsed
        except SpiceError:
            self.close()
            raise

    def _hung(self, out: list[str]) -> SpiceHang:
        """The watchdog killed ngspice: log what came, reap it (its CPU counted)."""
        self._log.write("".join(out))
        self._log.flush()
        for f in (self.proc.stdin, self.proc.stdout):
            try:
                f.close()
            except (OSError, ValueError):
                pass
        _reap(self.proc, self._dog)
        err = self._dog.error()
        err.args = (f"{err} (session {self.log})",)
        return err

    def command(self, lines: list[str]) -> str:
        if tools.tool_ended(self.proc):
            _reap(self.proc, self._dog)
            raise SpiceError(f"ngspice session ended (exit {self.proc.returncode}); see {self.log}")
        out = []
        self._dog.arm()
        try:
            try:
                for ln in lines:
                    if "\n" in ln:
                        raise SpiceError(f"one command per line: {ln!r}")
                    self.proc.stdin.write(ln + "\n")
                self.proc.stdin.write(f"echo {self.MARK}\n")
                self.proc.stdin.flush()
            except BrokenPipeError:
                if self._dog.disarm():
                    raise self._hung(out) from None
                raise SpiceError(f"ngspice session ended; see {self.log}") from None
            while True:
                ln = self.proc.stdout.readline()   # line by line, up to the marker
                if not ln:
                    if self._dog.disarm():
                        raise self._hung(out)
                    self._log.write("".join(out))
                    self._log.flush()
                    raise SpiceError(f"ngspice session ended before {lines!r} finished; see {self.log}")
                if ln.strip() == self.MARK:
                    break
                out.append(ln)
        finally:
            fired = self._dog.disarm()
        if fired:
            raise self._hung(out)
        text = "".join(out)
        self._log.write(text)
        self._log.flush()
        check_log(text)
        return text

    def close(self) -> None:
        if self.proc.returncode is None:
            self._dog.arm()
            try:
                try:
                    self.proc.stdin.write("quit\n")
                    self.proc.stdin.close()
                except (BrokenPipeError, ValueError):
                    pass
                self._log.write(self.proc.stdout.read())
                self.proc.stdout.close()
                _reap(self.proc, self._dog)
            except BaseException:            # ^C or a failed read: ngspice goes too
                _count(tools.stop_tool(self.proc, self._dog))
                self._log.close()
                raise
            if self._dog.disarm():
                self._log.close()
                raise self._dog.error()
        self._log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


_MEAS = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)", re.M)


def measures(log_text: str, names: list[str]) -> dict[str, float]:
    """Read `.meas`/`meas` results by name; any name missing is an error."""
    found = {m.group(1).lower(): float(m.group(2)) for m in _MEAS.finditer(log_text)}
    out = {}
    for n in names:
        if n.lower() not in found:
            raise SpiceError(f"measure {n} missing from the ngspice log")
        out[n] = found[n.lower()]
    return out


def read_wrdata(path: Path, ncols: int):
    """Read an ngspice `wrdata` file of ncols vectors: returns (t, [v1, v2, ...])."""
    import numpy as np
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise SpiceError(f"no waveform data in {path}")
    a = np.loadtxt(path)
    if a.ndim != 2 or a.shape[1] != 2 * ncols:
        raise SpiceError(f"{path}: expected {2 * ncols} columns, got {a.shape}")
    return a[:, 0], [a[:, 2 * i + 1] for i in range(ncols)]

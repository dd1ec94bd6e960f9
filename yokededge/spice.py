"""ngspice decks and runs shared by every bench.

A deck is text; `run` writes it into its own run folder, runs one ngspice
session with one thread, and fails on anything that would make a figure
wrong: a non-zero exit, "Timestep too small", a failed measure, or a
missing output (the specification, section 5.4)."""
import re
import subprocess
from pathlib import Path

from . import kit


class SpiceError(RuntimeError):
    """ngspice did not give a figure that can be trusted."""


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


def run(deck: str, run_dir: Path, name: str = "deck", max_lines: int | None = None) -> str:
    """Run one ngspice session (one thread) in run_dir; return its log text."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    if "num_threads=1" not in deck:
        raise SpiceError("every deck must set num_threads=1 in its .control section")
    if "minbreak=1e-15" not in deck:
        raise SpiceError("every deck must set .option minbreak=1e-15")
    path = run_dir / f"{name}.sp"
    path.write_text(deck)
    log = run_dir / f"{name}.log"
    proc = subprocess.run([kit.tool("ngspice"), "-b", path.name], cwd=run_dir,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    text = proc.stdout
    log.write_text(text)
    if proc.returncode != 0:
        raise SpiceError(f"ngspice exited {proc.returncode}; see {log}")
    check_log(text)
    return text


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

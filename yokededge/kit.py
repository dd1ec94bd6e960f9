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

External programs run through yokededge.tools (the watchdog)."""
import contextlib
import fcntl
import hashlib
import os
import re
import shutil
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


def kit_subckt(name: str) -> str:
    """One subcircuit of the kit's cell netlist (its SPICE view), read at run time."""
    text = kit_file(STD_SPICE).read_text()
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b.*?$", text, re.I | re.M | re.S)
    if not m:
        raise KitError(f"{name} not in the kit's netlist {STD_SPICE}")
    return m.group(0)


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


# Kinds of cell (the specification, section 7: a gate's own cases run once on
# one cell of each kind), by the prefix of the cell's name (section 4).
KINDS = (("yo_detff_", "DETFF"), ("yo_setff_", "single-edge flip-flop"),
         ("yo_celem_", "C-element"), ("yo_dand", "domino gate"), ("yo_dor", "domino gate"))


def cells(kind: str | None = None) -> list[str]:
    """The built cells: the cell folders cells/yo_*/ (the site LEF is a file,
    not a cell), sorted; with `kind`, those of that kind only."""
    out = sorted(p.name for p in CELLS.glob("yo_*") if p.is_dir())
    return [c for c in out if kind is None or cell_kind(c) == kind]


def cell_kind(cell: str) -> str:
    """The kind of a cell by its name (KINDS); a name of no kind is an error."""
    for prefix, kind in KINDS:
        if cell.startswith(prefix):
            return kind
    raise KitError(f"{cell}: not a cell name of any kind of the specification, section 4")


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
    head = tools.run_tool([tool("git"), "-C", str(root), "rev-parse", "HEAD"],
                    stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    if head.returncode != 0:
        raise KitError(f"git rev-parse HEAD in {root}: {head.stderr.strip()}")
    dirty = tools.run_tool([tool("git"), "-C", str(root), "status", "--porcelain",
                      "--untracked-files=no"], stdout=subprocess.PIPE, text=True)
    return head.stdout.strip() + ("+changes" if dirty.stdout.strip() else "")


def committed_text(relpath: str, rev: str = "HEAD", root: Path | None = None) -> str:
    """Text of `relpath` (relative to the repository root) in commit `rev` of
    the repository at `root` (default: this one), by `git show`. Raises
    KitError when git, the repository, the commit or the path is missing; it
    never falls back to the work tree."""
    root = Path(root) if root else ROOT
    rel = Path(relpath).as_posix()
    proc = tools.run_tool([tool("git"), "-C", str(root), "show", f"{rev}:{rel}"],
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


# The watchdog of external programs (it imports KitError from here).
from . import tools  # noqa: E402

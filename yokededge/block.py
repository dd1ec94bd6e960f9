"""The routed block (the specification, sections 7.7 and 8).

`python -m yokededge.block` rebuilds the cell's layout, runs
OpenROAD-flow-scripts on block/ into build/block/, and then every check:

  rows         every double-height cell sits on a row pair whose shared rail
               is VDD (read from the final DEF: instance origins and
               orientations against the Metal1 follow-pin rails)
  drc          the merged GDS passes the kit's run_drc.py --no_density
  lvs          the merged GDS matches the routed netlist (kit run_lvs.py, deep)
  sta          OpenSTA at typ and at slow with the routed parasitics: the
               Liberty files read without a warning, setup and hold met, no
               unconstrained endpoint, no limit violation, derates applied
  constraints  block/constraint.sdc and the corner-RC pairs equal the
               specification's section 8 table

The kit ships one interconnect RC set (typical): OpenRCX extracts the routed
block with the kit's IHP_rcx_patterns.rules, and that one SPEF is timed with
the typ and with the slow Liberty files (the specification, section 1.3).
In the merged GDS of this ORFS version the top-level pins are Metal3 pin
shapes (30/2) with text labels (30/25), the layers the kit's LVS deck reads
port names from; no copy to another datatype is made.

Any check that cannot run fails; the exit status is non-zero unless every
check passed. `--standin DIR` runs the flow with stand-in views (a folder
holding yo_detff_yu12_1.{lef,gds,cdl} and _typ/_slow.lib) while the cell's
real views do not exist; such a run is never a sign-off result."""
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import kit

BLOCK_SRC = kit.ROOT / "block"
CONFIG = BLOCK_SRC / "config.mk"
SDC = BLOCK_SRC / "constraint.sdc"
STA_TCL = BLOCK_SRC / "sta.tcl"
SITE_LEF = kit.CELLS / "yo_dh_site.lef"     # written by yokededge.lef
SPEC = kit.ROOT.parent / "shared" / "specification.md"
TOP = "yo_block"
CELL = "yo_detff_yu12_1"
SITE = "yo_dh"
# OpenRCX rules of the kit's one interconnect RC set (typical).
RCX_RULES = "libs.tech/librelane/openrcx/IHP_rcx_patterns.rules"
KIT_RC_SET = "kit typical"
VERILOG = BLOCK_SRC / "yo_block.v"


class BlockError(RuntimeError):
    """A block stage or check could not give a trustworthy result."""


# ------------------------------------------------------------------ views

def views(standin: Path | None = None) -> dict:
    """Paths of the cell's views for the flow. Every one must exist."""
    if standin is not None:
        standin = d = Path(standin).resolve()
        v = dict(lef=d / f"{CELL}.lef", gds=d / f"{CELL}.gds", cdl=d / f"{CELL}.cdl",
                 typ=d / f"{CELL}_typ.lib", slow=d / f"{CELL}_slow.lib")
    else:
        c = kit.CELLS / CELL
        v = dict(lef=c / f"{CELL}.lef", gds=kit.BUILD / CELL / f"{CELL}.gds",
                 cdl=c / f"{CELL}.cdl", typ=c / f"{CELL}_typ.lib", slow=c / f"{CELL}_slow.lib")
    missing = [str(p) for p in v.values() if not p.is_file()]
    if missing:
        raise BlockError(f"cell views missing: {missing}")
    v["site"] = site_lef_for(v["lef"], standin)
    return v


def lef_sites(text: str) -> dict:
    """{site name: (width, height)} of the SITE definitions in a LEF text."""
    out = {}
    for m in re.finditer(r"^\s*SITE\s+(\S+)\s*$(.*?)^\s*END\s+\1\b", text, re.S | re.M):
        size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", m.group(2))
        if not size:
            raise BlockError(f"SITE {m.group(1)} has no SIZE")
        out[m.group(1)] = (float(size.group(1)), float(size.group(2)))
    return out


def site_lef_for(cell_lef: Path, standin: Path | None) -> Path | None:
    """The LEF that defines SITE yo_dh: the cell LEF itself (then no extra
    file), else the stand-in's or cells/yo_dh_site.lef. The site must be
    0.48 x 7.56 (the specification, section 2.1)."""
    sites = lef_sites(Path(cell_lef).read_text())
    if SITE in sites:
        src, size = None, sites[SITE]
    else:
        src = (Path(standin) / f"{SITE}_site.lef") if standin else SITE_LEF
        if not src.is_file():
            raise BlockError(f"no LEF defines SITE {SITE}: {cell_lef}, {src}")
        size = lef_sites(src.read_text()).get(SITE)
        if size is None:
            raise BlockError(f"{src} does not define SITE {SITE}")
    if size != (0.48, 7.56):
        raise BlockError(f"SITE {SITE} is {size}, not (0.48, 7.56)")
    return src


def rebuild_layout() -> Path:
    """Rebuild the cell's GDS from its layout script (the specification, section 7)."""
    proc = subprocess.run([sys.executable, "-m", "yokededge.layout", CELL], cwd=kit.ROOT,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    gds = kit.BUILD / CELL / f"{CELL}.gds"
    if proc.returncode != 0 or not gds.is_file():
        raise BlockError(f"layout build failed (exit {proc.returncode}):\n{proc.stdout[-2000:]}")
    return gds


# ------------------------------------------------------------------- flow

FINAL = ("6_final.odb", "6_final.def", "6_final.gds", "6_final.v", "6_final.spef")


def results_dir(work: Path) -> Path:
    return Path(work) / "results" / "ihp-sg13g2" / TOP / "base"


def flow_env(v: dict) -> dict:
    env = dict(os.environ)
    env.update(YO_ROOT=str(kit.ROOT), YO_CELL_LEF=str(v["lef"]), YO_CELL_GDS=str(v["gds"]),
               YO_CELL_TYP=str(v["typ"]), YO_CELL_SLOW=str(v["slow"]),
               YO_SITE_LEF=str(v["site"] or ""))
    return env


def run_flow(v: dict, work: Path, config: Path = CONFIG, target: str | None = None) -> Path:
    """ORFS from synthesis to the merged GDS (or to `target`, e.g. synth).
    Returns the results folder."""
    work = Path(work).resolve()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    cmd = ["make", "-f", str(kit.flow_home() / "Makefile"), f"DESIGN_CONFIG={config}",
           f"WORK_HOME={work}"] + ([target] if target else [])
    kit.tool("make")
    with open(work / "flow.log", "w") as log:
        proc = subprocess.run(cmd, cwd=kit.flow_home(), env=flow_env(v),
                              stdout=log, stderr=subprocess.STDOUT)
    res = results_dir(work)
    want = ("1_2_yosys.v",) if target == "synth" else FINAL
    missing = [f for f in want if not (res / f).is_file()]
    if proc.returncode != 0 or missing:
        errors = [ln for ln in (work / "flow.log").read_text(errors="replace").splitlines()
                  if "[ERROR" in ln or ln.startswith("Error")]
        raise BlockError(f"flow failed (exit {proc.returncode}, missing {missing}); "
                         f"see {work / 'flow.log'}; first errors: {errors[:6]}")
    return res


def netlist_cells(verilog: Path) -> dict:
    """{master: count} of the instances in a flat gate-level netlist."""
    counts: dict = {}
    for m in re.finditer(r"^\s*(\w+)\s+(\\?\S+)\s*\(", Path(verilog).read_text(), re.M):
        if m.group(1) in ("module", "input", "output", "wire", "inout", "assign"):
            continue
        counts[m.group(1)] = counts.get(m.group(1), 0) + 1
    return counts


def detff_count(source: Path = VERILOG) -> int:
    """Instances of the DETFF written by name in the block's Verilog."""
    n = len(re.findall(rf"^\s*{CELL}\s+\w+\s*\(", Path(source).read_text(), re.M))
    if n == 0:
        raise BlockError(f"{source}: no instance of {CELL}")
    return n


def check_mapping(verilog: Path) -> list[str]:
    """Yosys must not map a plain register onto the DETFF (section 6.2): the
    netlist holds exactly the DETFFs written in block/yo_block.v."""
    n, want = netlist_cells(verilog).get(CELL, 0), detff_count()
    return [] if n == want else [f"{n} instances of {CELL}, expected {want}"]


# ------------------------------------------------------- rows (check a)

def lef_macros(text: str) -> dict:
    """{macro: dict(w, h, site, rails=[(y centre, net)])} from a LEF text.
    Rails are the power/ground pin rectangles that span the full width."""
    out = {}
    for m in re.finditer(r"^\s*MACRO\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", text, re.S | re.M):
        name, body = m.group(1), m.group(2)
        size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", body, re.M)
        if not size:
            raise BlockError(f"LEF macro {name} has no SIZE")
        w, h = float(size.group(1)), float(size.group(2))
        site = re.search(r"^\s*SITE\s+(\S+)\s*;", body, re.M)
        rails = []
        for p in re.finditer(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", body, re.S | re.M):
            if not re.search(r"USE\s+(POWER|GROUND)\s*;", p.group(2)):
                continue
            for r in re.finditer(r"RECT\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)", p.group(2)):
                x1, y1, x2, y2 = map(float, r.groups())
                if min(x1, x2) <= 0 and max(x1, x2) >= w:
                    rails.append((round((y1 + y2) / 2, 4), p.group(1)))
        out[name] = dict(w=w, h=h, site=site.group(1) if site else None, rails=sorted(rails))
    return out


@dataclass
class Def:
    dbu: int
    components: list          # (name, master, x, y, orient) in DEF units
    followpins: list          # (net, layer, y, x1, x2) in DEF units


def parse_def(path: Path) -> Def:
    if not Path(path).is_file():
        raise BlockError(f"no DEF file: {path}")
    text = Path(path).read_text()
    u = re.search(r"UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text)
    if not u:
        raise BlockError(f"{path}: no UNITS DISTANCE MICRONS")
    comps = []
    sec = re.search(r"^COMPONENTS\s+(\d+)\s*;(.*?)^END COMPONENTS", text, re.S | re.M)
    if not sec:
        raise BlockError(f"{path}: no COMPONENTS section")
    for stmt in sec.group(2).split(";"):
        stmt = " ".join(stmt.split())
        if not stmt:
            continue
        m = re.fullmatch(r"- (\S+) (\S+)(?: \+ \w+(?: \S+)*?)*? \+ (?:PLACED|FIXED) \( (-?\d+) (-?\d+) \) (\w+)(?: \+ .*)?", stmt)
        if not m:
            if " + PLACED " in stmt or " + FIXED " in stmt or " + COVER " in stmt:
                raise BlockError(f"{path}: unparsed component: {stmt[:120]}")
            raise BlockError(f"{path}: unplaced component: {stmt[:120]}")
        comps.append((m.group(1), m.group(2), int(m.group(3)), int(m.group(4)), m.group(5)))
    if len(comps) != int(sec.group(1)):
        raise BlockError(f"{path}: {len(comps)} components read, header says {sec.group(1)}")
    pins = []
    sn = re.search(r"^SPECIALNETS\s+\d+\s*;(.*?)^END SPECIALNETS", text, re.S | re.M)
    if not sn:
        raise BlockError(f"{path}: no SPECIALNETS section")
    for net in re.split(r"^\s*- ", sn.group(1), flags=re.M)[1:]:
        name = net.split()[0]
        for w in re.finditer(r"(\w+) (\d+) \+ SHAPE FOLLOWPIN \( (-?\d+) (-?\d+) \) \( (\*|-?\d+) (\*|-?\d+) \)", net):
            layer, _, x1, y1, x2, y2 = w.groups()
            x2 = x1 if x2 == "*" else x2
            y2 = y1 if y2 == "*" else y2
            if y1 != y2:
                raise BlockError(f"{path}: follow-pin wire of {name} is not horizontal")
            pins.append((name, layer, int(y1), min(int(x1), int(x2)), max(int(x1), int(x2))))
    return Def(int(u.group(1)), comps, pins)


def check_rows(def_path: Path, lef_paths: list) -> tuple[list, int]:
    """Every double-height cell must sit with each of its rails on a Metal1
    follow-pin rail of the same net, its middle (shared) rail on VDD.
    Returns (problems, number of double-height instances checked)."""
    macros = {}
    for p in lef_paths:
        macros.update(lef_macros(Path(p).read_text()))
    d = parse_def(def_path)
    rails = [(n, y, x1, x2) for n, layer, y, x1, x2 in d.followpins if layer == "Metal1"]
    if not rails:
        raise BlockError(f"{def_path}: no Metal1 follow-pin rails")
    problems, checked = [], 0
    for name, master, x, y, orient in d.components:
        mac = macros.get(master)
        if mac is None:
            raise BlockError(f"{def_path}: master {master} of {name} is in no LEF given")
        if mac["site"] != SITE:
            continue
        checked += 1
        h, w = round(mac["h"] * d.dbu), round(mac["w"] * d.dbu)
        mid = [n for yc, n in mac["rails"] if round(yc * d.dbu) * 2 == h]
        if mid != ["VDD"] or len(mac["rails"]) != 3:
            raise BlockError(f"LEF of {master}: rails {mac['rails']} are not VSS / VDD (middle) / VSS")
        if orient in ("N", "FN"):
            flip = False
        elif orient in ("S", "FS"):
            flip = True
        else:
            problems.append(f"{name} ({master}) orientation {orient} is not a row orientation")
            continue
        for yc, net in mac["rails"]:
            yr = y + (h - round(yc * d.dbu) if flip else round(yc * d.dbu))
            under = {n for n, yy, x1, x2 in rails if yy == yr and x1 <= x and x2 >= x + w}
            if under != {net}:
                what = "/".join(sorted(under)) or "no rail"
                problems.append(f"{name} ({master}) at ({x / d.dbu:.3f}, {y / d.dbu:.3f}) {orient}: "
                                f"its {net} rail at y={yr / d.dbu:.3f} lies on {what}")
    if checked == 0:
        raise BlockError(f"{def_path}: no instance of a {SITE} cell to check")
    return problems, checked


# --------------------------------------------------------- DRC, LVS (b, c)

def write_block_cdl(odb: Path, cell_cdl: Path, out: Path) -> Path:
    """The routed netlist as CDL (OpenROAD write_cdl, fillers included), with
    the kit's and the project's CDL appended."""
    kit_cdl = kit.kit_file(kit.STD_CDL)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    raw = out.with_suffix(".routed.cdl")
    tcl = out.with_suffix(".tcl")
    tcl.write_text(f"read_db {odb}\nwrite_cdl -include_fillers -masters \"{kit_cdl} {cell_cdl}\" {raw}\nexit\n")
    proc = subprocess.run([kit.tool("openroad"), "-no_init", "-exit", str(tcl)],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if proc.returncode != 0 or not raw.is_file() or f".SUBCKT {TOP}" not in raw.read_text():
        raise BlockError(f"write_cdl failed (exit {proc.returncode}): {proc.stdout[-1500:]}")
    out.write_text(raw.read_text() + "\n" + kit_cdl.read_text() + "\n" + Path(cell_cdl).read_text())
    return out


def run_drc(gds: Path, run_dir: Path) -> list:
    from . import signoff
    return signoff.drc(gds, TOP, run_dir)


def run_lvs(gds: Path, cdl: Path, run_dir: Path):
    from . import signoff
    return signoff.lvs(gds, cdl, TOP, run_dir)


# ---------------------------------------------------------------- STA (d)

STA_SECTIONS = ("liberty", "design", "sdc", "spef", "annotation", "floating_outputs",
                "constraints_written", "check_setup", "limits", "violators", "setup",
                "hold", "paths", "nominal", "end")
LIMIT_KINDS = ("max slew", "max fanout", "max capacitance")


def sta_corners() -> dict:
    """The block's corner-RC pairs: each CI corner of the specification's
    section 1.3 with its kit Liberty and the kit's one RC set."""
    return {c: dict(lib=kit.CORNERS[c]["kit_lib"], rc=KIT_RC_SET) for c in kit.CI_CORNERS}


def run_sta(corner: str, cell_lib: Path, res: Path, run_dir: Path, sdc: Path = SDC) -> str:
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    libs = [kit.std_lib(sta_corners()[corner]["lib"]), Path(cell_lib)]
    env = dict(os.environ, YO_LIBS=" ".join(str(p) for p in libs), YO_TOP=TOP,
               YO_NETLIST=str(res / "6_final.v"), YO_SPEF=str(res / "6_final.spef"),
               YO_SDC=str(sdc), YO_SDC_OUT=str(run_dir / "sta_constraints.sdc"))
    out = run_dir / "sta.log"
    if (run_dir / "sta_constraints.sdc").exists():
        (run_dir / "sta_constraints.sdc").unlink()
    proc = subprocess.run([kit.tool("sta"), "-no_init", "-exit", str(STA_TCL)], env=env,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    out.write_text(proc.stdout)
    if proc.returncode != 0:
        raise BlockError(f"sta exit {proc.returncode} at {corner}; see {out}")
    return proc.stdout


def sta_sections(text: str) -> dict:
    """Split STA output at the YO-SECTION lines; every section must be there,
    in order, once."""
    names = re.findall(r"^YO-SECTION (\S+)$", text, re.M)
    if tuple(names) != STA_SECTIONS:
        raise BlockError(f"STA report sections {names}, expected {list(STA_SECTIONS)}")
    parts = re.split(r"^YO-SECTION \S+$", text, flags=re.M)
    return dict(zip(("preamble",) + STA_SECTIONS, parts))


def _one(pattern: str, text: str, what: str) -> str:
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise BlockError(f"STA report: {what}: {len(found)} matches, expected 1")
    return found[0]


NUM = r"(-?\d+\.\d+|-?\d+)"


@dataclass
class StaResult:
    corner: str
    setup_ws: float = 0.0
    setup_tns: float = 0.0
    hold_ws: float = 0.0
    hold_tns: float = 0.0
    nominal_setup_ws: float = 0.0
    nominal_hold_ws: float = 0.0
    limits: dict = field(default_factory=dict)     # kind: (pin, limit, value, slack, status)
    problems: list = field(default_factory=list)

    @property
    def passed(self) -> bool:
        return not self.problems


def sta_verdict(corner: str, text: str, written_sdc: Path, expected: dict,
                units: tuple | None = None) -> StaResult:
    """The specification's section 8 verdict at one corner from sta.tcl's
    output. `units`: (time, capacitance) of the Liberty files, in s and F."""
    if units is None:
        units = liberty_units(kit.std_lib(kit.CORNERS[corner]["kit_lib"]))
    r = StaResult(corner)
    s = sta_sections(text)
    warn = [ln for ln in text.splitlines() if re.search(r"\b(warning|error)\b", ln, re.I)]
    if warn:
        r.problems.append(f"STA printed warnings or errors: {warn[:5]}")
    # parasitics: every driver annotated, apart from outputs with no net
    ann = s["annotation"]
    unann = int(_one(r"^Found (\d+) unannotated drivers\.$", ann, "unannotated drivers"))
    partial = int(_one(r"^Found (\d+) partially unannotated drivers\.$", ann, "partially unannotated"))
    listed = re.findall(r"^ (\S+)$", ann, re.M)
    floating = set(re.findall(r"^floating (\S+)$", s["floating_outputs"], re.M))
    if len(listed) != unann + partial:
        raise BlockError(f"STA annotation report lists {len(listed)} pins for {unann + partial}")
    bad = [p for p in listed if p not in floating]
    if bad or partial:
        r.problems.append(f"drivers without routed parasitics: {bad} (partial {partial})")
    # constraints as STA holds them: the derates
    if not Path(written_sdc).is_file():
        raise BlockError(f"STA did not write {written_sdc}")
    held = Path(written_sdc).read_text()
    for side in ("early", "late"):
        vals = [float(x) for x in re.findall(rf"^set_timing_derate -{side} {NUM}$", held, re.M)]
        if vals != [expected[f"derate_{side}"]]:
            r.problems.append(f"STA holds derate -{side} {vals}, expected {expected[f'derate_{side}']}")
    # unconstrained endpoints and other setup errors
    cs = s["check_setup"]
    if _one(r"^check_setup_clean (\d)$", cs, "check_setup result") != "1":
        r.problems.append("check_setup: " + " | ".join(
            ln.strip() for ln in cs.splitlines() if ln.strip() and not ln.startswith("check_setup_clean")))
    # limits: max transition, capacitance, fanout
    lim = s["limits"]
    for kind in LIMIT_KINDS:
        # (OpenSTA leaves the slack column empty on a violated fanout limit)
        m = re.search(rf"^{kind}\n\n.*\n-+\n(\S+)\s+{NUM}\s+{NUM}(?:\s+{NUM})?\s+\((MET|VIOLATED)\)$",
                      lim, re.M)
        if not m or (m.group(4) is None and m.group(5) == "MET"):
            raise BlockError(f"STA report: no '{kind}' check at {corner}")
        slack = None if m.group(4) is None else float(m.group(4))
        r.limits[kind] = (m.group(1), float(m.group(2)), float(m.group(3)), slack, m.group(5))
        if m.group(5) != "MET" or slack < 0:
            r.problems.append(f"{kind} violated at {m.group(1)}: {m.group(3)} > {m.group(2)}")
    # the limits applied are at most the specification's (report in library units)
    tu, cu = units
    for kind, want, scale in (("max slew", "max_transition", tu), ("max capacitance", "max_capacitance", cu),
                              ("max fanout", "max_fanout", 1)):
        applied = r.limits[kind][1] * scale
        if applied > expected[want] * (1 + 1e-9):
            r.problems.append(f"{kind} limit applied is {r.limits[kind][1]}, above the specification's")
    vio = " ".join(s["violators"].split())
    if not re.fullmatch(r"Group Slack -+ No paths found\. end of violators", vio):
        r.problems.append(f"timing check violators: {vio[:400]}")
    # setup and hold
    r.setup_ws = float(_one(rf"^worst slack max {NUM}$", s["setup"], "setup worst slack"))
    r.setup_tns = float(_one(rf"^tns max {NUM}$", s["setup"], "setup tns"))
    r.hold_ws = float(_one(rf"^worst slack min {NUM}$", s["hold"], "hold worst slack"))
    r.hold_tns = float(_one(rf"^tns min {NUM}$", s["hold"], "hold tns"))
    if r.setup_ws < 0 or r.setup_tns < 0:
        r.problems.append(f"setup not met: worst slack {r.setup_ws}, tns {r.setup_tns}")
    if r.hold_ws < 0 or r.hold_tns < 0:
        r.problems.append(f"hold not met: worst slack {r.hold_ws}, tns {r.hold_tns}")
    if "Startpoint:" not in s["paths"]:
        raise BlockError(f"STA report: no timing path at {corner}")
    # derates applied: without them both worst slacks are larger
    r.nominal_setup_ws = float(_one(rf"^worst slack max {NUM}$", s["nominal"], "nominal setup"))
    r.nominal_hold_ws = float(_one(rf"^worst slack min {NUM}$", s["nominal"], "nominal hold"))
    if not (r.nominal_setup_ws > r.setup_ws and r.nominal_hold_ws > r.hold_ws):
        r.problems.append(f"derates not seen in the slacks: setup {r.setup_ws} vs {r.nominal_setup_ws} "
                          f"without, hold {r.hold_ws} vs {r.nominal_hold_ws}")
    return r


# ----------------------------------------------------- constraints (sec 8)

UNITS = {"ns": 1e-9, "ps": 1e-12, "pf": 1e-12, "ff": 1e-15}


def spec_section(text: str, number: str) -> str:
    m = re.search(rf"^## {re.escape(number)} .*?$(.*?)(?=^## |\Z)", text, re.S | re.M)
    if not m:
        raise BlockError(f"specification: no section {number}")
    return m.group(1)


def md_table(section: str) -> list[list[str]]:
    """Rows (cells stripped) of the first Markdown table in a section, header first."""
    rows = [ln for ln in section.splitlines() if ln.strip().startswith("|")]
    if len(rows) < 3 or not re.fullmatch(r"\|(\s*-+\s*\|)+", rows[1].replace(" ", "")):
        raise BlockError("specification: no table where one is expected")
    out = [[c.strip() for c in ln.strip().strip("|").split("|")] for ln in rows]
    if any(len(r) != len(out[0]) for r in out):
        raise BlockError("specification: table rows of unequal length")
    return [out[0]] + out[2:]


def _q(value: str, unit: str) -> float:
    """Seconds or farads of a number with a unit."""
    if unit.lower() not in UNITS:
        raise BlockError(f"specification: unknown unit {unit}")
    return float(value) * UNITS[unit.lower()]


def spec_constraints(spec: Path = SPEC) -> dict:
    """The block constraints of the specification's section 8 table (times
    in s, capacitance in F), and the corner-RC pairs from its section 1.3."""
    if not Path(spec).is_file():
        raise BlockError(f"specification not found: {spec}")
    text = Path(spec).read_text()
    table = md_table(spec_section(text, "8"))
    if table[0] != ["item", "value"]:
        raise BlockError(f"specification section 8: table header {table[0]}")
    items = {r[0]: r[1] for r in table[1:]}
    need = ("clock", "input / output delay", "derates", "limits", "corners", "verdict")
    if sorted(items) != sorted(need):
        raise BlockError(f"specification section 8: items {sorted(items)}, expected {sorted(need)}")

    def grab(pattern, item):
        m = re.fullmatch(pattern, items[item])
        if not m:
            raise BlockError(f"specification section 8: cannot read '{item}': {items[item]!r}")
        return m.groups()

    port, per, pu, unc, uu = grab(rf"port `(\w+)`, period {NUM} (\w+), uncertainty {NUM} (\w+)", "clock")
    idl, iu, odl, ou = grab(rf"{NUM} (\w+) / {NUM} (\w+)", "input / output delay")
    early, late = grab(rf"`set_timing_derate -early {NUM}`, `-late {NUM}`", "derates")
    tr, tu, cap, cu, fan = grab(rf"max transition {NUM} (\w+), max capacitance {NUM} (\w+), max fanout (\d+)",
                                "limits")
    corners_txt, = grab(r"(\w+(?: and \w+)*) \(section 1\.3\), each with its RC set", "corners")
    verdict, = grab(r"(setup and hold met, no unconstrained endpoint, no limit violation, at both corners)",
                    "verdict")
    corners = corners_txt.split(" and ")
    t13 = md_table(spec_section(text, "1"))
    head = t13[0]
    if "corner" not in head or "RC set" not in head:
        raise BlockError(f"specification section 1.3: table header {head}")
    rc_of = {r[head.index("corner")]: r[head.index("RC set")] for r in t13[1:]}
    if any(c not in rc_of for c in corners):
        raise BlockError(f"specification: corners {corners} not all in the section 1.3 table")
    return dict(clock_port=port, period=_q(per, pu), uncertainty=_q(unc, uu),
                input_delay=_q(idl, iu), output_delay=_q(odl, ou),
                derate_early=float(early), derate_late=float(late),
                max_transition=_q(tr, tu), max_capacitance=_q(cap, cu), max_fanout=int(fan),
                corners={c: rc_of[c] for c in corners})


def liberty_units(lib: Path) -> tuple[float, float]:
    """(time unit in s, capacitance unit in F) of a Liberty file, the units
    that SDC numbers are read in."""
    head = Path(lib).read_text()[:20000]
    t = re.search(r'time_unit\s*:\s*"1(\w+)"', head)
    c = re.search(r"capacitive_load_unit\s*\(\s*1\s*,\s*(\w+)\s*\)", head)
    if not t or not c:
        raise BlockError(f"{lib}: no time_unit or capacitive_load_unit")
    return UNITS[t.group(1).lower()], UNITS[c.group(1).lower()]


def _tokens(line: str) -> list[str]:
    return re.findall(r"\[[^\]]*\]|\S+", line)


def sdc_constraints(sdc: Path, units: tuple | None = None) -> dict:
    """The section-8 items of an SDC file written the way block/constraint.sdc
    is (literal numbers). Any other command or form is an error."""
    if units is None:
        units = liberty_units(kit.std_lib(kit.CORNERS["typ"]["kit_lib"]))
    tu, cu = units
    got: dict = {}
    if not Path(sdc).is_file():
        raise BlockError(f"no SDC file: {sdc}")

    def put(key, val):
        if key in got and got[key] != val:
            raise BlockError(f"{sdc}: {key} set twice ({got[key]} and {val})")
        got[key] = val

    for n, raw in enumerate(Path(sdc).read_text().splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        t = _tokens(line)
        cmd, args = t[0], t[1:]
        try:
            if cmd == "current_design" and args == [TOP]:
                continue
            if cmd == "create_clock" and len(args) == 5 and args[0] == "-name" and args[2] == "-period":
                port = re.fullmatch(r"\[get_ports (\w+)\]", args[4])
                put("clock_name", args[1])
                put("clock_port", port.group(1))
                put("period", float(args[3]) * tu)
            elif cmd == "set_clock_uncertainty" and len(args) == 2 and \
                    args[1] == f"[get_clocks {got['clock_name']}]":
                put("uncertainty", float(args[0]) * tu)
            elif cmd in ("set_input_delay", "set_output_delay") and len(args) == 4 and \
                    args[1] == "-clock" and args[2] == got["clock_name"]:
                target = {"set_input_delay": "[all_inputs -no_clocks]",
                          "set_output_delay": "[all_outputs]"}[cmd]
                if args[3] != target:
                    raise ValueError(f"applies to {args[3]}, not {target}")
                put(cmd[4:], float(args[0]) * tu)
            elif cmd == "set_timing_derate" and len(args) == 2 and args[0] in ("-early", "-late"):
                put(f"derate_{args[0][1:]}", float(args[1]))
            elif cmd in ("set_max_transition", "set_max_capacitance", "set_max_fanout") and \
                    len(args) == 2 and args[1] == "[current_design]":
                scale = {"set_max_transition": tu, "set_max_capacitance": cu, "set_max_fanout": None}[cmd]
                put(cmd[4:], float(args[0]) * scale if scale else int(args[0]))
            else:
                raise ValueError("not a form this check reads")
        except (ValueError, KeyError, AttributeError, IndexError) as e:
            raise BlockError(f"{sdc}:{n}: unparsed line {raw.strip()!r} ({e})") from e
    return got


def config_rc_rules(config: Path = CONFIG) -> str:
    m = re.findall(r"^export RCX_RULES\s*=\s*\$\(YO_KIT\)/(\S+)\s*$", Path(config).read_text(), re.M)
    if len(m) != 1:
        raise BlockError(f"{config}: RCX_RULES is not set once to a kit file")
    return m[0]


def compare_constraints(expected: dict, sdc: dict, corners: dict, rc_rules: str) -> list[str]:
    """Differences between the specification's section 8 and the block."""
    bad = []
    for key in ("clock_port", "period", "uncertainty", "input_delay", "output_delay",
                "derate_early", "derate_late", "max_transition", "max_capacitance", "max_fanout"):
        want, have = expected[key], sdc.get(key)
        if have is None:
            bad.append(f"{key}: not in the SDC")
        elif isinstance(want, float):
            if abs(have - want) > 1e-9 * abs(want):
                bad.append(f"{key}: SDC {have:g}, specification {want:g}")
        elif have != want:
            bad.append(f"{key}: SDC {have}, specification {want}")
    if sorted(corners) != sorted(expected["corners"]):
        bad.append(f"corners: block {sorted(corners)}, specification {sorted(expected['corners'])}")
    for c, rc in expected["corners"].items():
        if c in corners and corners[c]["rc"] != rc:
            bad.append(f"corner {c}: RC set {corners[c]['rc']}, specification {rc}")
    if any(v["rc"] == KIT_RC_SET for v in corners.values()) and rc_rules != RCX_RULES:
        bad.append(f"RC rules {rc_rules} are not the kit's typical set {RCX_RULES}")
    return bad


# -------------------------------------------------------------------- all

def block_report(res: Path, lef_paths: list) -> dict:
    """Instance counts and areas of the routed block from the final DEF and
    the LEFs (fill cells counted apart)."""
    d = parse_def(res / "6_final.def")
    text = (res / "6_final.def").read_text()
    die = re.search(r"DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)", text)
    if not die:
        raise BlockError("final DEF: no DIEAREA")
    macros = {}
    for p in lef_paths:
        macros.update(lef_macros(Path(p).read_text()))
    counts: dict = {}
    for _, master, *_ in d.components:
        counts[master] = counts.get(master, 0) + 1
    fill = [m for m in counts if re.fullmatch(r"sg13g2_fill_\d+", m)]
    area = sum(macros[m]["w"] * macros[m]["h"] * n for m, n in counts.items() if m not in fill)
    x1, y1, x2, y2 = (int(g) / d.dbu for g in die.groups())
    return dict(instances=sum(n for m, n in counts.items() if m not in fill),
                fill_instances=sum(counts[m] for m in fill), masters=counts,
                cell_area_um2=round(area, 2), die_um=(x2 - x1, y2 - y1))


def run_all(work: Path, standin: Path | None = None, rebuild: bool = True,
            reuse: bool = False) -> dict:
    """Flow and every check. Returns a summary dict with "passed". `reuse`:
    run the checks on the flow results already under `work` (development)."""
    work = Path(work).resolve()
    t0 = time.monotonic()
    times, out, fails = {}, {}, []

    def stage(name, fn):
        t = time.monotonic()
        try:
            return fn()
        finally:
            times[name] = round(time.monotonic() - t, 1)

    if standin is None and rebuild and not reuse:
        stage("layout", rebuild_layout)
    v = views(standin)
    out["views"] = {k: (str(p) if p else None) for k, p in v.items()}
    out["standin"] = standin is not None
    if reuse:
        res = results_dir(work / "flow")
        missing = [f for f in FINAL if not (res / f).is_file()]
        if missing:
            raise BlockError(f"no earlier flow results to reuse: {missing}")
    else:
        res = stage("flow", lambda: run_flow(v, work / "flow"))
    out["reused_flow"] = reuse
    lefs = [kit.kit_file(kit.STD_LEF), v["lef"]]
    out["block"] = block_report(res, lefs)
    mapping = check_mapping(res / "6_final.v")
    out["mapping"] = mapping
    fails += [f"mapping: {m}" for m in mapping]
    rows, n = stage("rows", lambda: check_rows(res / "6_final.def", lefs))
    out["rows"] = dict(checked=n, problems=rows)
    fails += [f"rows: {p}" for p in rows]
    markers = stage("drc", lambda: run_drc(res / "6_final.gds", work / "drc"))
    out["drc"] = markers
    fails += [f"drc: {r} x{c}" for r, c in markers]
    cdl = write_block_cdl(res / "6_final.odb", v["cdl"], work / "lvs" / f"{TOP}.cdl")
    lv = stage("lvs", lambda: run_lvs(res / "6_final.gds", cdl, work / "lvs" / "run"))
    out["lvs"] = dict(passed=lv.passed, why=lv.why())
    if not lv.passed:
        fails.append(f"lvs: {lv.why()}")
    expected = spec_constraints()
    diffs = compare_constraints(expected, sdc_constraints(SDC), sta_corners(), config_rc_rules())
    out["constraints"] = diffs
    fails += [f"constraints: {d}" for d in diffs]
    out["sta"] = {}
    for corner in kit.CI_CORNERS:
        rd = work / "sta" / corner
        text = stage(f"sta_{corner}", lambda: run_sta(corner, v[corner], res, rd))
        r = sta_verdict(corner, text, rd / "sta_constraints.sdc", expected)
        out["sta"][corner] = dict(setup_ws_ns=r.setup_ws, hold_ws_ns=r.hold_ws,
                                  nominal_setup_ws_ns=r.nominal_setup_ws,
                                  nominal_hold_ws_ns=r.nominal_hold_ws,
                                  limits=r.limits, problems=r.problems)
        fails += [f"sta {corner}: {p}" for p in r.problems]
    times["total"] = round(time.monotonic() - t0, 1)
    out["seconds"] = times
    out["failures"] = fails
    out["passed"] = not fails
    (work / "report.json").write_text(json.dumps(out, indent=1, default=str))
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--work", default=str(kit.BUILD / "block"), help="build folder (build/block)")
    ap.add_argument("--standin", default=None, help="folder of stand-in cell views (development only)")
    ap.add_argument("--reuse", action="store_true",
                    help="checks only, on the flow results already in --work (development only)")
    a = ap.parse_args(argv)
    try:
        out = run_all(Path(a.work), Path(a.standin) if a.standin else None, reuse=a.reuse)
    except (BlockError, kit.KitError) as e:
        print(f"block: FAILED: {e}", file=sys.stderr)
        return 1
    except Exception as e:  # SignoffError and the like: a check that cannot run fails
        print(f"block: FAILED: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    b = out["block"]
    print(f"block {TOP}: {b['instances']} cells (+{b['fill_instances']} fill), cell area "
          f"{b['cell_area_um2']} um2, die {b['die_um']} um; "
          f"{out['rows']['checked']} double-height cells checked")
    for c, r in out["sta"].items():
        print(f"  sta {c}: setup worst slack {r['setup_ws_ns']} ns, hold {r['hold_ws_ns']} ns")
    print(f"  times (s): {out['seconds']}")
    if out["standin"]:
        print("  STAND-IN views: not a sign-off result")
    for f in out["failures"]:
        print(f"  FAIL {f}")
    print("block: PASSED" if out["passed"] else "block: FAILED")
    if out["reused_flow"]:
        print("  flow results reused: not a sign-off result")
    return 0 if out["passed"] and not out["standin"] and not out["reused_flow"] else 1


if __name__ == "__main__":
    sys.exit(main())

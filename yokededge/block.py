"""The routed block (the specification, sections 7.7 and 8).

`python -m yokededge.block` rebuilds the cell's layout, runs
OpenROAD-flow-scripts on block/ into build/block/, and then every check:

  rows         every double-height cell sits on a row pair whose shared rail
               is VDD (read from the final DEF: instance origins and
               orientations against the Metal1 follow-pin rails)
  pdn          block/config.mk sets no PDN_TCL and block/ holds no pdn.tcl:
               the platform's power grid, unmodified (section 2.6)
  stripes      from the routed database (6_final.odb, read by
               block/power_grid.py inside OpenROAD): the TopMetal1 stripes of
               VDD and VSS, the via stacks from the Metal1 rails up to them,
               and at least two yo_* double-height cells on one of whose
               rails (VSS on the edges, VDD in the middle, per orientation)
               such a stack lands
  power grid   OpenROAD's check_power_grid on VDD and on VSS of 6_final.odb
               (block/power_grid.tcl): every shape of each net connected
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

Once the flow, DRC and LVS have run, the run writes the record
build/block/built.json (kit.write_built, with the digest of the block's
sources as the run started: block/, each cell's committed LEF and Liberty,
layout script and CDL, the site LEF and this package). The gate
(tests/test_block.py, through gate_run) reuses that run's results only while
the record is current (current_run) and decides every verdict itself from
them; otherwise it runs the flow, DRC and LVS itself. Each stage prints its
name as it starts and its time when it ends.

Any check that cannot run fails; the exit status is non-zero unless every
check passed. `--standin DIR` runs the flow with stand-in views (a folder
holding yo_detff_yu12_1.{lef,gds,cdl} and _typ/_slow.lib) while the cell's
real views do not exist; such a run is never a sign-off result."""
import argparse
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import kit, tools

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
    proc = tools.run_tool([sys.executable, "-m", "yokededge.layout", CELL], cwd=kit.ROOT,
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
    # The flow's make runs one step at a time, as ORFS expects: the options of
    # a make that called this one (make's own --jobs, passed down in MAKEFLAGS)
    # are not handed on to it.
    env = {k: x for k, x in os.environ.items()
           if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEFILES", "MAKEOVERRIDES")}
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
        proc = tools.run_tool(cmd, cwd=kit.flow_home(), env=flow_env(v),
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


# ------------------------------------------- power grid stripes (check e)

GRID_PY = BLOCK_SRC / "power_grid.py"
GRID_TCL = BLOCK_SRC / "power_grid.tcl"
STRIPE_LAYER = "TopMetal1"
RAIL_LAYER = "Metal1"
GRID_NETS = ("VDD", "VSS")
# at least this many double-height instances must have a via stack of a
# TopMetal1 stripe landing on one of their rails
MIN_UNDER_STRIPES = 2
# OpenDB orientations of a row and their DEF names
ROW_ORIENTS = {"R0": "N", "MX": "FS", "MY": "FN", "R180": "S"}


def dump_power_grid(odb: Path, out: Path) -> dict:
    """The power-grid geometry of a database, written by block/power_grid.py
    inside OpenROAD (see there for what it holds)."""
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    if out.exists():
        out.unlink()
    if not Path(odb).is_file():
        raise BlockError(f"no database: {odb}")
    proc = tools.run_tool([kit.tool("openroad"), "-python", "-exit", str(GRID_PY), str(odb), str(out)],
                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    out.with_suffix(".log").write_text(proc.stdout)
    if proc.returncode != 0 or not out.is_file():
        raise BlockError(f"power-grid dump failed (exit {proc.returncode}): {proc.stdout[-1500:]}")
    try:
        data = json.loads(out.read_text())
    except ValueError as e:
        raise BlockError(f"power-grid dump {out} unreadable: {e}") from e
    return data


def place_box(box: list, size: list, orient: str, at: list) -> tuple:
    """A box in a master's coordinates placed in an instance of that master
    whose placed box starts at `at` (lower left), per its orientation."""
    if orient not in ROW_ORIENTS:
        raise BlockError(f"orientation {orient} is not a row orientation")
    x1, y1, x2, y2 = box
    w, h = size
    if orient in ("MY", "R180"):
        x1, x2 = w - x2, w - x1
    if orient in ("MX", "R180"):
        y1, y2 = h - y2, h - y1
    return (at[0] + x1, at[1] + y1, at[0] + x2, at[1] + y2)


def _overlap(a, b) -> bool:
    return min(a[2], b[2]) > max(a[0], b[0]) and min(a[3], b[3]) > max(a[1], b[1])


def _inside(a, b) -> bool:
    return b[0] <= a[0] and b[1] <= a[1] and a[2] <= b[2] and a[3] <= b[3]


def grid_stacks(data: dict) -> tuple[dict, list]:
    """({net: [TopMetal1 stripe boxes]}, [via stacks]) of a power-grid dump.
    A via stack is a chain of special vias of one net from Metal1 up to
    TopMetal1, each joined to the next by overlapping shapes on the layer
    they share, whose TopMetal1 shape overlaps a TopMetal1 stripe of that
    net; it is {net, stripe (box), cuts (its Via1 cut boxes)}."""
    try:
        layers = list(data["routing_layers"])
        wires, vias = data["wires"], data["vias"]
        if RAIL_LAYER not in layers or STRIPE_LAYER not in layers:
            raise BlockError(f"routing layers {layers} lack {RAIL_LAYER} or {STRIPE_LAYER}")
        chain = layers[layers.index(RAIL_LAYER):layers.index(STRIPE_LAYER) + 1]
        stripes = {n: [tuple(w["box"]) for w in wires
                       if w["net"] == n and w["layer"] == STRIPE_LAYER and w["shape"] == "STRIPE"]
                   for n in GRID_NETS}
        by = {}
        for v in vias:
            by.setdefault((v["net"], v["bottom"]), []).append(v)
        stacks = []
        for net in GRID_NETS:
            for v0 in by.get((net, RAIL_LAYER), []):
                if v0["top"] != chain[1]:
                    continue
                level = [v0]                # the vias of the stack reached so far, one level
                for lower, upper in zip(chain[1:-1], chain[2:]):
                    level = [u for u in by.get((net, lower), []) if u["top"] == upper and any(
                        _overlap(a, b) for a in u["shapes"].get(lower, [])
                        for v in level for b in v["shapes"].get(lower, []))]
                over = [s for s in stripes[net] if any(_overlap(a, s) for v in level
                                                       for a in v["shapes"].get(STRIPE_LAYER, []))]
                cuts = [tuple(c) for k, cs in v0["shapes"].items() if k not in (chain[0], chain[1]) for c in cs]
                if over and cuts:
                    stacks.append(dict(net=net, stripe=over[0], cuts=cuts))
    except (KeyError, TypeError, ValueError, IndexError) as e:
        raise BlockError(f"power-grid dump malformed: {type(e).__name__} {e}") from e
    return stripes, stacks


def rail_roles(inst: dict) -> list:
    """[(net, role, placed box)] of a double-height instance's Metal1 rails:
    role "middle" for the rail at half its height, "edge" for the rails on
    its bottom and top edges. A rail elsewhere, a rail without a net, or a
    VDD rail on an edge or VSS in the middle is an error of the cell's views."""
    x1, y1, x2, y2 = inst["box"]
    out = []
    for r in inst["master_rails"]:
        if r["layer"] != RAIL_LAYER:
            continue
        b = place_box(r["box"], inst["size"], inst["orient"], inst["box"][:2])
        if b[0] > x1 or b[2] < x2:
            continue                        # not a rail across the cell
        yc2 = b[1] + b[3]
        role = "middle" if yc2 == y1 + y2 else "edge" if yc2 in (2 * y1, 2 * y2) else None
        if role is None or r["net"] != r["pin"] or (r["pin"], role) not in (("VDD", "middle"), ("VSS", "edge")):
            raise BlockError(f"{inst['name']} ({inst['master']}): rail {r['pin']} on net {r['net']} "
                             f"at y {yc2 / 2} is not VSS on the edges / VDD in the middle")
        out.append((r["net"], role, b))
    if sorted((n, role) for n, role, _ in out) != [("VDD", "middle"), ("VSS", "edge"), ("VSS", "edge")]:
        raise BlockError(f"{inst['name']} ({inst['master']}): rails {[(n, r) for n, r, _ in out]}")
    return out


def check_stripes(data: dict, need: int = MIN_UNDER_STRIPES) -> tuple[list, dict]:
    """The double-height project instances (yo_* on SITE yo_dh) on whose
    Metal1 rails a via stack of a TopMetal1 stripe lands (one of its Via1
    cuts lies on the rail, inside the instance). Returns (problems, summary);
    a problem when fewer than `need` instances have such a landing."""
    stripes, stacks = grid_stacks(data)
    dbu = data.get("dbu")
    if not isinstance(dbu, int) or dbu <= 0:
        raise BlockError("power-grid dump: no database units")
    for net in GRID_NETS:
        if not stripes[net]:
            raise BlockError(f"no {STRIPE_LAYER} stripe of {net}: not the platform's power grid")
        if not any(s["net"] == net for s in stacks):
            raise BlockError(f"no via stack from {RAIL_LAYER} to a {STRIPE_LAYER} stripe of {net}")
    try:
        dh = [i for i in data["insts"] if i["site"] == SITE and i["master"].startswith("yo_")]
        if not dh:
            raise BlockError(f"power-grid dump: no yo_* instance on SITE {SITE}")
        landed = []
        for inst in dh:
            if not inst["placed"]:
                raise BlockError(f"{inst['name']} is not placed")
            hits = sorted({(net, role, round(s["stripe"][0] / dbu, 3))
                           for net, role, rail in rail_roles(inst)
                           for s in stacks if s["net"] == net and any(_inside(c, rail) for c in s["cuts"])})
            if hits:
                landed.append(dict(inst=inst["name"], master=inst["master"],
                                   x_um=inst["box"][0] / dbu, y_um=inst["box"][1] / dbu,
                                   orient=ROW_ORIENTS[inst["orient"]],
                                   rails=[dict(net=n, role=r, stripe_x_um=x) for n, r, x in hits]))
    except (KeyError, TypeError, ValueError, IndexError) as e:
        raise BlockError(f"power-grid dump malformed: {type(e).__name__} {e}") from e
    summary = dict(stripes_x_um={n: [round(b[0] / dbu, 3) for b in sorted(stripes[n])] for n in GRID_NETS},
                   stacks={n: sum(s["net"] == n for s in stacks) for n in GRID_NETS},
                   double_height=len(dh), under_stripes=len(landed),
                   middle_vdd=sum(any(r["role"] == "middle" for r in x["rails"]) for x in landed),
                   landed=landed)
    problems = [] if len(landed) >= need else [
        f"{len(landed)} double-height instances have a {STRIPE_LAYER} stripe's via stack on a rail, "
        f"at least {need} needed"]
    return problems, summary


# check_power_grid (OpenROAD's PSM) on each grid net of a database
PG_OK = "[INFO PSM-0040] All shapes on net {net} are connected."


def run_power_grid_check(odb: Path, run_dir: Path) -> str:
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    if not Path(odb).is_file():
        raise BlockError(f"no database: {odb}")
    proc = tools.run_tool([kit.tool("openroad"), "-no_init", "-exit", str(GRID_TCL)],
                        env=dict(os.environ, YO_ODB=str(odb), YO_NETS=" ".join(GRID_NETS)),
                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (run_dir / "check_power_grid.log").write_text(proc.stdout)
    if proc.returncode != 0:
        raise BlockError(f"check_power_grid run failed (exit {proc.returncode}): {proc.stdout[-1500:]}")
    return proc.stdout


def power_grid_verdict(text: str, nets=GRID_NETS) -> list[str]:
    """Problems in block/power_grid.tcl's output. Each net must have its
    YO-PG begin and end lines once; the end line must say rc 0 result 1, and
    between them must stand only OpenROAD's line that every shape of the net
    is connected. A missing or doubled frame is an error; any other line
    there, or a warning or error anywhere, is a problem."""
    problems = []
    for net in nets:
        m = re.findall(rf"^YO-PG begin {net}\n(.*?)^YO-PG end {net} rc (\S+) result ([^\n]*)$",
                       text, re.S | re.M)
        if len(m) != 1 or len(re.findall(rf"^YO-PG begin {net}$", text, re.M)) != 1:
            raise BlockError(f"check_power_grid: {len(m)} results for {net}, expected 1")
        body, rc, result = m[0]
        lines = [ln.strip() for ln in body.splitlines() if ln.strip()]
        if rc != "0" or result.strip() != "1":
            problems.append(f"check_power_grid -net {net}: rc {rc}, result {result.strip()[:300]}")
        if lines != [PG_OK.format(net=net)]:
            problems.append(f"check_power_grid -net {net} printed {lines[:6]}")
    warn = [ln for ln in text.splitlines() if re.search(r"\[(WARNING|ERROR) ", ln)]
    if warn:
        problems.append(f"check_power_grid run printed warnings or errors: {warn[:5]}")
    return problems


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
    proc = tools.run_tool([kit.tool("openroad"), "-no_init", "-exit", str(tcl)],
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
    proc = tools.run_tool([kit.tool("sta"), "-no_init", "-exit", str(STA_TCL)], env=env,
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


def config_pdn(config: Path = CONFIG) -> list[str]:
    """The block uses the platform's power grid unmodified (the
    specification, section 2.6): its config sets no PDN_TCL, and block/
    holds no pdn.tcl of its own."""
    if not Path(config).is_file():
        raise BlockError(f"no config: {config}")
    bad = [f"{Path(config).name}:{n}: {ln.strip()}"
           for n, ln in enumerate(Path(config).read_text().splitlines(), 1)
           if re.search(r"\bPDN_TCL\b", ln.split("#", 1)[0])]
    if (Path(config).parent / "pdn.tcl").exists():
        bad.append(f"{Path(config).parent / 'pdn.tcl'} exists")
    return bad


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


def _stage(times: dict, name: str, fn):
    """Run one stage, printing its name as it starts and its time when done."""
    print(f"block: {name} ...", flush=True)
    t = time.monotonic()
    ok = False
    try:
        value = fn()
        ok = True
        return value
    finally:
        times[name] = round(time.monotonic() - t, 1)
        print(f"block: {name} {'done' if ok else 'FAILED'} ({times[name]} s)", flush=True)


def run_all(work: Path, standin: Path | None = None, rebuild: bool = True,
            reuse: bool = False) -> dict:
    """Flow, DRC and LVS runs, then every check (check_all). Returns a
    summary dict with "passed". Once the flow, DRC and LVS have run, a run
    with the cell's real views and a fresh layout writes the record of what
    it built (write_record), for the gate to reuse while it is current.
    `reuse`: run on the flow results already under `work` (development; no
    record)."""
    work = Path(work).resolve()
    t0 = time.monotonic()
    times: dict = {}
    recordable = standin is None and rebuild and not reuse
    digest = block_digest() if recordable else None     # the sources as the run starts
    drop_record(work)            # results about to be rewritten are no one's record
    if standin is None and rebuild and not reuse:
        _stage(times, "layout", rebuild_layout)
    v = views(standin)
    if reuse:
        res = results_dir(work / "flow")
        missing = [f for f in FINAL if not (res / f).is_file()]
        if missing:
            raise BlockError(f"no earlier flow results to reuse: {missing}")
    else:
        res = _stage(times, "flow", lambda: run_flow(v, work / "flow"))
    built = dict(results=res, drc_dir=work / "drc", lvs_dir=work / "lvs" / "run",
                 lvs_cdl=work / "lvs" / f"{TOP}.cdl")
    from . import signoff
    built["drc_exit"] = _stage(times, "drc", lambda: signoff.drc_run(res / "6_final.gds", TOP, built["drc_dir"]))
    write_block_cdl(res / "6_final.odb", v["cdl"], built["lvs_cdl"])
    _stage(times, "lvs", lambda: run_lvs(res / "6_final.gds", built["lvs_cdl"], built["lvs_dir"]))
    if recordable:
        rec = write_record(work, built, v, digest)
        print(f"block: wrote the record {rec}", flush=True)
    out = check_all(work, v, built, times)
    out["standin"] = standin is not None
    out["reused_flow"] = reuse
    out["from_record"] = None
    times["total"] = round(time.monotonic() - t0, 1)
    (work / "report.json").write_text(json.dumps(out, indent=1, default=str))
    return out


def check_all(work: Path, v: dict, built: dict, times: dict | None = None) -> dict:
    """Every check on a routed block: the flow results (built["results"]),
    the DRC run (built["drc_dir"], exit code built["drc_exit"]) and the LVS
    run (built["lvs_dir"] against built["lvs_cdl"]), with the cell views `v`.
    The verdicts are decided here from those files; the power grid and STA
    runs (seconds) write into `work`. Returns the summary dict."""
    work = Path(work).resolve()
    times = {} if times is None else times
    out, fails = {}, []
    res = Path(built["results"])
    out["views"] = {k: (str(p) if p else None) for k, p in v.items()}
    out["paths"] = {k: str(built[k]) for k in ("results", "drc_dir", "lvs_dir", "lvs_cdl")}
    lefs = [kit.kit_file(kit.STD_LEF), v["lef"]]
    out["block"] = block_report(res, lefs)
    mapping = check_mapping(res / "6_final.v")
    out["mapping"] = mapping
    fails += [f"mapping: {m}" for m in mapping]
    rows, n = _stage(times, "rows", lambda: check_rows(res / "6_final.def", lefs))
    out["rows"] = dict(checked=n, problems=rows)
    fails += [f"rows: {p}" for p in rows]
    pdn = config_pdn()
    out["pdn_config"] = pdn
    fails += [f"pdn: {p}" for p in pdn]
    grid = _stage(times, "stripes", lambda: dump_power_grid(res / "6_final.odb", work / "power_grid" / "grid.json"))
    stripe_problems, out["stripes"] = check_stripes(grid)
    fails += [f"stripes: {p}" for p in stripe_problems]
    pg = _stage(times, "check_power_grid", lambda: run_power_grid_check(res / "6_final.odb", work / "power_grid"))
    out["check_power_grid"] = power_grid_verdict(pg)
    fails += [f"power grid: {p}" for p in out["check_power_grid"]]
    from . import signoff
    markers = signoff.drc_verdict(built["drc_dir"], TOP, built["drc_exit"])
    out["drc"] = markers
    fails += [f"drc: {r} x{c}" for r, c in markers]
    lv = lvs_result(built["lvs_dir"])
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
        text = _stage(times, f"sta_{corner}", lambda: run_sta(corner, v[corner], res, rd))
        r = sta_verdict(corner, text, rd / "sta_constraints.sdc", expected)
        out["sta"][corner] = dict(setup_ws_ns=r.setup_ws, hold_ws_ns=r.hold_ws,
                                  nominal_setup_ws_ns=r.nominal_setup_ws,
                                  nominal_hold_ws_ns=r.nominal_hold_ws,
                                  limits=r.limits, problems=r.problems)
        fails += [f"sta {corner}: {p}" for p in r.problems]
    out["seconds"] = times
    out["failures"] = fails
    out["passed"] = not fails
    return out


# ------------------------------------------------------------ the built record
#
# `python -m yokededge.block` builds the block into build/block/ and, once
# the flow, DRC and LVS have run, writes build/block/built.json through
# kit.write_built with the digest of the block's sources (block_digest) as
# the run started. The record names the run's results and holds the sha256
# of each file the checks read from them. The gate (gate_run) reuses them
# only while the record is current (current_run) and decides every verdict
# itself from those files; otherwise it runs the flow, DRC and LVS itself.

RECORD = "built.json"
RECORD_KIND = "yokededge routed block"
RECORD_VERSION = 1
LVS_STEM = "6_final"        # run_lvs.py names its outputs after the GDS


def block_sources() -> list[Path]:
    """The files the routed block is made from beyond kit.source_files()
    (the package, each cell's layout script and CDL): every file of block/,
    each cell's committed LEF and Liberty, and the site LEF."""
    files = [p for p in BLOCK_SRC.iterdir() if p.is_file()]
    files += list(kit.CELLS.glob("yo_*/*.lef")) + list(kit.CELLS.glob("yo_*/*.lib"))
    files.append(SITE_LEF)
    return sorted(set(files))


def block_digest() -> str:
    return kit.source_digest(block_sources())


def _sha256(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def record_files(work: Path, built: dict) -> list[Path]:
    """The files of a run that the checks read: the flow results, the DRC
    result database(s), the LVS log and database and the LVS netlist."""
    res, drc_dir, lvs_dir = Path(built["results"]), Path(built["drc_dir"]), Path(built["lvs_dir"])
    files = [res / f for f in FINAL + ("1_2_yosys.v",)]
    files += sorted(drc_dir.glob("*.lyrdb"))
    files += [lvs_dir / f"{LVS_STEM}.log", lvs_dir / f"{LVS_STEM}.lvsdb", Path(built["lvs_cdl"])]
    return files


def drop_record(work: Path) -> None:
    for p in (Path(work) / RECORD, Path(work) / (RECORD + ".sources")):
        if p.exists():
            p.unlink()


def write_record(work: Path, built: dict, v: dict, digest: str) -> Path:
    """The record of a run in `work` (paths relative to it), through
    kit.write_built with `digest`, the block's sources as the run started."""
    work = Path(work).resolve()
    missing = [str(p) for p in record_files(work, built) if not p.is_file()]
    if missing:
        raise BlockError(f"run left no {missing}: no record written")
    rel = lambda p: Path(p).resolve().relative_to(work).as_posix()
    rec = dict(kind=RECORD_KIND, version=RECORD_VERSION, digest=digest,
               kit=str(kit.kit()), flow_home=str(kit.flow_home()), standin=False,
               views={k: (str(p) if p else None) for k, p in v.items()},
               results=rel(built["results"]), drc_dir=rel(built["drc_dir"]),
               drc_exit=built["drc_exit"], lvs_dir=rel(built["lvs_dir"]), lvs_cdl=rel(built["lvs_cdl"]),
               files={rel(p): _sha256(p) for p in record_files(work, built)})
    return kit.write_built(work / RECORD, json.dumps(rec, indent=1), digest)


def current_run(work: Path) -> dict | None:
    """The run recorded in `work` when its record is current: written for the
    sources now in the work tree (block_digest), with this kit and flow, the
    cell's real views, and every file the checks read there unchanged since.
    Returns dict(results, drc_dir, drc_exit, lvs_dir, lvs_cdl, record,
    digest), or None with the reason printed: a missing, stale or unreadable
    record is refused, and the gate runs the flow itself."""
    work = Path(work).resolve()
    path = kit.read_built(work / RECORD, block_sources())
    if path is None:
        return None

    def refuse(why):
        print(f"{path}: {why}: running the flow again")
        return None

    try:
        rec = json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError) as e:
        return refuse(f"unreadable record ({e})")
    try:
        if not isinstance(rec, dict) or rec.get("kind") != RECORD_KIND or rec.get("version") != RECORD_VERSION:
            return refuse("not a record of this version")
        if rec["digest"] != block_digest():
            return refuse("record of other sources")
        if rec["kit"] != str(kit.kit()) or rec["flow_home"] != str(kit.flow_home()):
            return refuse(f"built with kit {rec['kit']} and flow {rec['flow_home']}")
        if rec["standin"] is not False:
            return refuse("built with stand-in views")
        if not isinstance(rec["drc_exit"], int) or isinstance(rec["drc_exit"], bool):
            return refuse(f"DRC exit code {rec['drc_exit']!r}")
        built = {k: work / rec[k] for k in ("results", "drc_dir", "lvs_dir", "lvs_cdl")}
        if any(not p.resolve().is_relative_to(work) for p in built.values()):
            return refuse("a path outside the build folder")
        built["drc_exit"] = rec["drc_exit"]
        files = rec["files"]
        want = {p.relative_to(work).as_posix(): p for p in record_files(work, built)}
        if not isinstance(files, dict) or sorted(files) != sorted(want):
            return refuse(f"records files {sorted(files) if isinstance(files, dict) else files}, "
                          f"the checks read {sorted(want)}")
        for name, p in want.items():
            if not p.is_file():
                return refuse(f"{name} is gone")
            if _sha256(p) != files[name]:
                return refuse(f"{name} changed since the run")
    except (KeyError, TypeError, ValueError, AttributeError) as e:
        return refuse(f"malformed record ({type(e).__name__} {e})")
    return dict(built, record=path, digest=rec["digest"])


def gate_run(work: Path, built: Path | None = None) -> dict:
    """For the gate: every check on the block that `python -m yokededge.block`
    built into `built` (build/block) when its record is current, with the
    power grid and STA runs into `work`; otherwise the whole run (flow, DRC,
    LVS, checks) into `work`. The summary says which ("from_record")."""
    built = Path(built) if built else kit.BUILD / "block"
    rec = current_run(built)
    if rec is None:
        print(f"block gate: no current record in {built}: running the flow into {work}", flush=True)
        return run_all(work)
    print(f"block gate: checking the block built in {built} (record {rec['record']}, "
          f"sources unchanged)", flush=True)
    t0 = time.monotonic()
    times: dict = {}
    out = check_all(work, views(), rec, times)
    out["standin"] = False
    out["reused_flow"] = False
    out["from_record"] = str(rec["record"])
    times["total"] = round(time.monotonic() - t0, 1)
    return out


def lvs_result(run_dir: Path):
    """The LVS verdict of the run in `run_dir`, read from its files."""
    from . import signoff
    run_dir = Path(run_dir)
    return signoff.lvs_verdict(run_dir / f"{LVS_STEM}.log", run_dir / f"{LVS_STEM}.lvsdb", run_dir)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--work", default=str(kit.BUILD / "block"), help="build folder (build/block)")
    ap.add_argument("--standin", default=None, help="folder of stand-in cell views (development only)")
    ap.add_argument("--reuse", action="store_true",
                    help="DRC, LVS and checks on the flow results already in --work "
                         "(development only; writes no record)")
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
    s = out["stripes"]
    print(f"  power grid: TopMetal1 stripes at x {s['stripes_x_um']} um; {s['under_stripes']} of "
          f"{s['double_height']} double-height cells have a stripe's via stack on a rail "
          f"({s['middle_vdd']} on their middle VDD rail); check_power_grid VDD, VSS: "
          f"{'clean' if not out['check_power_grid'] else 'FAILED'}")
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

"""DRC and LVS with the kit's own KLayout decks (the specification, sections
7.1 and 7.2), the cell bound by position under a labelled top for LVS, and
the abutment array that DRC checks beside the cell alone.

Every verdict is read from the tools' result files, never from an exit code
alone: a missing or garbled result file raises SignoffError."""
import re
import subprocess
import xml.etree.ElementTree as ET
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from . import kit, tools


class SignoffError(RuntimeError):
    """A sign-off tool did not give a result that can be trusted."""


# Rules that only the kit's extra ("maximal") deck checks (the first six:
# a run with --disable_extra_rules lists none of them), and rules of the main
# deck: a result database that does not list them all as categories did not
# run the full rule set, so its zero markers mean nothing.
REQUIRED_RULES = ("NW.c", "NW.e", "pSD.c", "pSD.k", "LU.a", "Act.c",
                  "M1.a", "M1.b", "Gat.a", "Cnt.a", "V1.a", "M2.b")


def _clear(run_dir: Path, patterns) -> None:
    """Remove earlier result files so that a stale one cannot be read."""
    run_dir.mkdir(parents=True, exist_ok=True)
    for pat in patterns:
        for f in run_dir.glob(pat):
            f.unlink()


# ---------------------------------------------------------------- DRC

def drc_command(gds: Path, top: str, run_dir: Path) -> list[str]:
    script = kit.kit_file(kit.DRC_DIR) / "run_drc.py"
    # --mp=1 and --density_thr=1: one process, one thread (the house rule on
    # CPU use). On a test layout this run listed the same 862 rule categories
    # and the same markers as the default parallel run.
    return [kit.python_exe(), str(script), f"--path={gds}", f"--topcell={top}",
            f"--run_dir={run_dir}", "--no_density", "--mp=1", "--density_thr=1"]


def parse_lyrdb(path: Path, top: str | None = None) -> dict:
    """Markers per rule of one KLayout result database.

    Returns {"rules": {rule: count}, "categories": set of rule names}.
    Raises SignoffError on a missing, truncated or unexpected file."""
    path = Path(path)
    if not path.is_file():
        raise SignoffError(f"no DRC result database: {path}")
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as e:
        raise SignoffError(f"unparsable DRC result database {path}: {e}") from e
    if root.tag != "report-database":
        raise SignoffError(f"{path}: root element is {root.tag}, not report-database")
    if top is not None:
        tc = root.findtext("top-cell")
        if tc != top:
            raise SignoffError(f"{path}: top cell {tc!r}, expected {top!r}")
    cats = root.find("categories")
    items = root.find("items")
    if cats is None or items is None:
        raise SignoffError(f"{path}: no <categories> or no <items> section")
    names = {c.findtext("name") for c in cats.iter("category")}
    counts: Counter = Counter()
    for item in items.findall("item"):
        cat = item.findtext("category")
        m = re.fullmatch(r"'([^']+)'", (cat or "").strip())
        if not m:
            raise SignoffError(f"{path}: marker with unreadable rule {cat!r}")
        if m.group(1) not in names:
            raise SignoffError(f"{path}: marker for undeclared rule {m.group(1)!r}")
        counts[m.group(1)] += 1
    # Anything else under <items> is a format this parser does not know.
    others = [ch.tag for ch in items if ch.tag != "item"]
    if others:
        raise SignoffError(f"{path}: unknown elements under <items>: {others[:3]}")
    return {"rules": dict(counts), "categories": names}


def drc_run(gds, top: str, run_dir) -> int:
    """Run the kit's DRC (extra rules on, no density) on `top` of `gds` into
    `run_dir`; returns its exit code, for drc_verdict."""
    gds = Path(gds).resolve()
    run_dir = Path(run_dir).resolve()
    if not gds.is_file():
        raise SignoffError(f"no layout: {gds}")
    _clear(run_dir, ["*.lyrdb", "*.log", "drc_stdout.txt"])
    proc = tools.run_tool(drc_command(gds, top, run_dir), cwd=run_dir,
                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (run_dir / "drc_stdout.txt").write_text(proc.stdout)
    return proc.returncode


def drc_verdict(run_dir, top: str, returncode: int) -> list[tuple[str, int]]:
    """[(rule, marker count)] sorted by rule of the DRC run in `run_dir`
    (exit code `returncode`); empty means clean. Raises SignoffError when the
    run gives no result that can be trusted."""
    run_dir = Path(run_dir).resolve()
    dbs = sorted(run_dir.glob("*.lyrdb"))
    if len(dbs) != 1:
        raise SignoffError(f"DRC exit {returncode}: expected one .lyrdb in {run_dir}, "
                           f"found {[d.name for d in dbs]}; see drc_stdout.txt")
    res = parse_lyrdb(dbs[0], top)
    missing = [r for r in REQUIRED_RULES if r not in res["categories"]]
    if missing:
        raise SignoffError(f"{dbs[0]}: rule set incomplete, no category for {missing}")
    markers = sorted(res["rules"].items())
    expected_rc = 1 if markers else 0
    if returncode != expected_rc:
        raise SignoffError(f"DRC exit code {returncode} disagrees with {len(markers)} "
                           f"violated rules in {dbs[0].name}; see drc_stdout.txt")
    return markers


def drc(gds, top: str, run_dir) -> list[tuple[str, int]]:
    """Run the kit's DRC (extra rules on, no density) on `top` of `gds`.

    Returns [(rule, marker count)] sorted by rule; empty means clean.
    Raises SignoffError when the run gives no result that can be trusted."""
    return drc_verdict(run_dir, top, drc_run(gds, top, run_dir))


# ---------------------------------------------------------------- LVS

MATCH_LINE = "Congratulations! Netlists match."
# Error entries of the comparison log inside the lvsdb: `M(E B('...'))`.
# Port-name errors appear only there (the circuit itself can still be
# Match); every occurrence counts, whatever its message.
PORT_ERROR = re.compile(r"M\(E B\((.*)$", re.M)


@dataclass
class LvsResult:
    passed: bool
    log_match: bool
    circuits: list = field(default_factory=list)   # (layout, schematic, status)
    port_errors: list = field(default_factory=list)  # every M(E B(...)) entry
    run_dir: Path | None = None
    # (circuit, layout net, schematic net) of paired nets whose names, both
    # given (a label in the layout, a name in the netlist), differ: a port
    # or pin swap, read from the cross-reference's structure
    name_mismatches: list = field(default_factory=list)
    # (kind, layout name, schematic name, status) of every net, device and pin
    # pair of the cross-reference that is not Match: what a failure names
    mismatches: list = field(default_factory=list)

    def names(self) -> set[str]:
        """'net N', 'device D', 'pin P' (schematic names, else layout names) of
        the mismatches, and 'name A/B' of each named net paired with another name."""
        out = {f"{k} {b if b is not None else a}" for k, a, b, _ in self.mismatches}
        return out | {f"name {a}/{b}" for _, a, b in self.name_mismatches}

    def why(self) -> str:
        bad = [c for c in self.circuits if c[2] != "Match"]
        return (f"log match line: {self.log_match}; circuits not Match: {bad}; "
                f"error entries: {self.port_errors}; named nets paired with other names: "
                f"{self.name_mismatches}; run dir {self.run_dir}")


def lvs_command(gds: Path, cdl: Path, top: str, run_dir: Path) -> list[str]:
    script = kit.kit_file(kit.LVS_DIR) / "run_lvs.py"
    return [kit.python_exe(), str(script), f"--layout={gds}", f"--netlist={cdl}",
            f"--topcell={top}", f"--run_dir={run_dir}", "--run_mode=deep"]


def lvs_verdict(log: Path, lvsdb: Path, run_dir=None) -> LvsResult:
    """Read the deck's log and cross-reference database; never the exit code."""
    log, lvsdb = Path(log), Path(lvsdb)
    if not log.is_file():
        raise SignoffError(f"no LVS log: {log}")
    if not lvsdb.is_file():
        raise SignoffError(f"no LVS database: {lvsdb}")
    log_match = MATCH_LINE in log.read_text(errors="replace")
    text = lvsdb.read_text(errors="replace")
    port_errors = PORT_ERROR.findall(text)
    import klayout.db as kdb
    lvs = kdb.LayoutVsSchematic()
    try:
        lvs.read(str(lvsdb))
    except Exception as e:  # the reader raises RuntimeError on bad text
        raise SignoffError(f"unreadable LVS database {lvsdb}: {e}") from e
    xref = lvs.xref()
    if xref is None:
        raise SignoffError(f"{lvsdb}: no cross-reference section")
    circuits, name_mismatches, mismatches = [], [], []
    for cp in xref.each_circuit_pair():
        a, b = cp.first(), cp.second()
        circuits.append((a.name if a else None, b.name if b else None,
                         str(cp.status())))
        # Paired nets that both carry a name (the layout's from a label, not
        # an extracted "$n") must carry the same one: a port swap pairs the
        # labelled net T_CLK with the netlist's T_D while every circuit still
        # reads as Match, and this does not depend on the log's wording.
        for np_ in xref.each_net_pair(cp):
            na, nb = np_.first(), np_.second()
            if na and nb and na.name and nb.name and not na.name.startswith("$") \
                    and na.name.upper() != nb.name.upper():
                name_mismatches.append((a.name if a else None, na.name, nb.name))
            if str(np_.status()) != "Match":
                mismatches.append(("net", na.name if na else None, nb.name if nb else None,
                                   str(np_.status())))
        for dp in xref.each_device_pair(cp):
            if str(dp.status()) != "Match":
                da, db = dp.first(), dp.second()
                mismatches.append(("device", da.expanded_name() if da else None,
                                   db.expanded_name() if db else None, str(dp.status())))
        for pp in xref.each_pin_pair(cp):
            if str(pp.status()) != "Match":
                pa, pb = pp.first(), pp.second()
                mismatches.append(("pin", pa.name() if pa else None, pb.name() if pb else None,
                                   str(pp.status())))
    if not circuits:
        raise SignoffError(f"{lvsdb}: no circuit pairs")
    passed = (log_match and not port_errors and not name_mismatches
              and all(c[2] == "Match" for c in circuits))
    return LvsResult(passed, log_match, circuits, port_errors, run_dir, name_mismatches, mismatches)


def _subckt_names(cdl: Path) -> list[str]:
    return [ln.split()[1] for ln in cdl.read_text().splitlines()
            if ln.upper().startswith(".SUBCKT") and len(ln.split()) > 1]


def lvs(gds, cdl, top: str, run_dir) -> LvsResult:
    """Run the kit's LVS (deep mode) of `top` in `gds` against `cdl`."""
    gds, cdl = Path(gds).resolve(), Path(cdl).resolve()
    run_dir = Path(run_dir).resolve()
    if not gds.is_file():
        raise SignoffError(f"no layout: {gds}")
    if not cdl.is_file():
        raise SignoffError(f"no netlist: {cdl}")
    if top not in _subckt_names(cdl):
        raise SignoffError(f"{cdl} has no .SUBCKT {top} (it must equal the layout top cell)")
    _clear(run_dir, ["*.lvsdb", "*.log", "*_extracted.cir", "lvs_stdout.txt"])
    proc = tools.run_tool(lvs_command(gds, cdl, top, run_dir), cwd=run_dir,
                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (run_dir / "lvs_stdout.txt").write_text(proc.stdout)
    stem = gds.name.split(".")[0]   # as the kit's run_lvs.py names its outputs
    try:
        return lvs_verdict(run_dir / f"{stem}.log", run_dir / f"{stem}.lvsdb", run_dir)
    except SignoffError as e:
        raise SignoffError(f"{e} (run_lvs.py exit {proc.returncode}; see "
                           f"{run_dir / 'lvs_stdout.txt'})") from e


# ---------------------------------------------------------------- layouts

PIN = (8, 2)      # Metal1 pin shapes
LABEL = (8, 25)   # Metal1 text labels
METAL1 = (8, 0)
BOUNDARY = (189, 4)
BOUND_TOP = "yo_lvs_top"


def subckt_ports(cdl, name: str) -> list[str]:
    """Port list of `.SUBCKT name ...` in a CDL file (continuation lines joined)."""
    lines = Path(cdl).read_text().splitlines()
    for i, ln in enumerate(lines):
        f = ln.split()
        if len(f) > 1 and f[0].upper() == ".SUBCKT" and f[1] == name:
            ports = f[2:]
            for cont in lines[i + 1:]:
                if not cont.startswith("+"):
                    break
                ports += cont[1:].split()
            return [p for p in ports if "=" not in p]
    raise SignoffError(f"{cdl}: no .SUBCKT {name}")


def _read_cell(gds, cell: str):
    from .layout import read_cell
    return read_cell(gds, cell, SignoffError)


def pin_shapes(ly, c) -> dict:
    """{label: [(box, text point)]}: each Metal1 label of the cell (8/25, top
    level of the cell) with the Metal1 pin shape (8/2) under it."""
    import klayout.db as kdb
    li_lab = ly.find_layer(*LABEL)
    li_pin = ly.find_layer(*PIN)
    if li_lab is None or li_pin is None:
        raise SignoffError(f"{c.name}: no Metal1 pin or label layer")
    pins = list(kdb.Region(c.begin_shapes_rec(li_pin)).merged().each())
    out: dict = {}
    for s in c.shapes(li_lab).each():
        if not s.is_text():
            continue
        pt = kdb.Point(s.text.x, s.text.y)
        hit = [p for p in pins if p.inside(pt)]   # inside or on the edge
        if not hit:
            raise SignoffError(f"{c.name}: label {s.text.string} at {pt} is on no pin shape")
        out.setdefault(s.text.string, []).append((hit[0], pt))
    return out


def interface_ports(cell: str) -> list[str]:
    """The cell's port order as committed (cells/<cell>/<cell>.cdl): the
    order that instance lines elsewhere bind to."""
    return subckt_ports(kit.cell_dir(cell) / f"{cell}.cdl", cell)


def lvs_cell_bound(cell: str, gds, cdl, run_dir, ports=None) -> LvsResult:
    """LVS of `cell` bound by position under a labelled top (the specification,
    section 7.2). The top's nets carry names (T_<port>) that none of the
    cell's ports has, and its X line lists them in the order `ports` (default:
    the committed CDL's order, interface_ports). The kit deck matches the
    cell's pins through its nets, so a .SUBCKT line in `cdl` whose order
    differs from `ports` binds the wrong nets and fails; a stand-alone cell
    LVS matches ports by name and would pass it."""
    import klayout.db as kdb
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    if ports is None:
        ports = interface_ports(cell)
    if sorted(ports) != sorted(subckt_ports(cdl, cell)):
        raise SignoffError(f"{cdl}: ports of {cell} are not the set {ports}")
    src, c = _read_cell(gds, cell)
    shapes = pin_shapes(src, c)
    ly = kdb.Layout()
    ly.dbu = src.dbu
    cc = ly.create_cell(cell)
    cc.copy_tree(c)
    top = ly.create_cell(BOUND_TOP)
    top.insert(kdb.CellInstArray(cc.cell_index(), kdb.Trans()))
    m1, pin, lab = (ly.layer(*l) for l in (METAL1, PIN, LABEL))
    for p in ports:
        if p not in shapes:
            raise SignoffError(f"{cell}: port {p} has no labelled Metal1 pin shape")
        for poly, pt in shapes[p]:
            top.shapes(m1).insert(poly)
            top.shapes(pin).insert(poly)
            top.shapes(lab).insert(kdb.Text(f"T_{p}", kdb.Trans(pt.x, pt.y)))
    top_gds = run_dir / f"{BOUND_TOP}.gds"
    ly.write(str(top_gds))
    tports = " ".join(f"T_{p}" for p in ports)
    top_cdl = run_dir / f"{BOUND_TOP}.cdl"
    top_cdl.write_text(f"* LVS top that binds {cell} by position (yokededge.signoff)\n"
                       f".SUBCKT {BOUND_TOP} {tports}\nX0 {tports} {cell}\n.ENDS\n\n"
                       + Path(cdl).read_text())
    return lvs(top_gds, top_cdl, BOUND_TOP, run_dir / "lvs")


# Kit cells of the abutment array: (bottom row R0, top row MX) per column;
# a column is padded with sg13g2_fill_1 to its wider row.
KIT_COLUMNS = [
    (["sg13g2_inv_1"], ["sg13g2_buf_1"]),
    (["sg13g2_dfrbpq_1"], ["sg13g2_mux2_1", "sg13g2_dlhq_1"]),
]
FILL = "sg13g2_fill_1"


def cell_size(ly, c) -> tuple[int, int]:
    li = ly.find_layer(*BOUNDARY)
    if li is None or c.bbox_per_layer(li).empty():
        raise SignoffError(f"{c.name}: no prBoundary (189/4)")
    b = c.bbox_per_layer(li)
    if b.left != 0 or b.bottom != 0:
        raise SignoffError(f"{c.name}: prBoundary {b} does not start at the origin")
    return b.width(), b.height()


def abutment_array(cell_gds, cell: str, out_gds) -> str:
    """The DRC array of the specification, section 7.1, written to out_gds;
    returns its top cell name.

    Row pair 0 (y 0..H): a kit column, the cell R0, R0 again, MY, MX, R180,
    a kit column. Row pair 1 (y H..2H), stacked on it: R180, a kit column,
    MX, R0, a kit column, MY. A kit column is a kit cell R0 in the lower
    3.78 um row and one mirrored MX in the upper row, so that rails and
    wells of the cell meet kit cells on both sides and above and below."""
    import klayout.db as kdb
    src, c = _read_cell(cell_gds, cell)
    w, h = cell_size(src, c)
    kit_ly = kdb.Layout()
    kit_ly.read(str(kit.kit_file(kit.STD_GDS)))
    if abs(kit_ly.dbu - src.dbu) > 1e-12:
        raise SignoffError("kit and cell database units differ")
    ly = kdb.Layout()
    ly.dbu = src.dbu
    cc = ly.create_cell(cell)
    cc.copy_tree(c)
    kits = {}

    def kcell(name):
        if name not in kits:
            k = kit_ly.cell(name)
            if k is None:
                raise SignoffError(f"kit GDS has no cell {name}")
            kc = ly.create_cell(name)
            kc.copy_tree(k)
            kits[name] = kc
        return kits[name]

    row = kit_ly.cell(FILL).bbox_per_layer(kit_ly.layer(*BOUNDARY)).height()
    if 2 * row != h:
        raise SignoffError(f"{cell}: height {h} is not two kit rows ({row})")
    top = ly.create_cell(f"{cell}_array")

    def place(ci, x, y, kind):
        # kind: R0, MY, MX, R180 of a cell of width wc, its box at (x, y)
        wc, hc = cell_size(ly, ly.cell(ci))
        t = {"R0": kdb.Trans(0, False, x, y),
             "MY": kdb.Trans(2, True, x + wc, y),      # mirror about the y axis
             "MX": kdb.Trans(0, True, x, y + hc),      # mirror about the x axis
             "R180": kdb.Trans(2, False, x + wc, y + hc)}[kind]
        top.insert(kdb.CellInstArray(ci, t))
        return x + wc

    def kit_column(x, y, col):
        lower, upper = col
        widths = []
        for names, yy, kind in ((lower, y, "R0"), (upper, y + row, "MX")):
            xx = x
            for n in names:
                xx = place(kcell(n).cell_index(), xx, yy, kind)
            widths.append(xx)
        end = max(widths)
        for (names, yy, kind), xx in zip(((lower, y, "R0"), (upper, y + row, "MX")), widths):
            while xx < end:
                xx = place(kcell(FILL).cell_index(), xx, yy, kind)
        return end

    ci = cc.cell_index()
    x = kit_column(0, 0, KIT_COLUMNS[0])
    for kind in ("R0", "R0", "MY", "MX", "R180"):
        x = place(ci, x, 0, kind)
    kit_column(x, 0, KIT_COLUMNS[1])
    x = place(ci, 0, h, "R180")
    x = kit_column(x, h, KIT_COLUMNS[1])
    x = place(ci, x, h, "MX")
    x = place(ci, x, h, "R0")
    x = kit_column(x, h, KIT_COLUMNS[0])
    place(ci, x, h, "MY")
    ly.write(str(out_gds))
    return top.name


def main(argv) -> int:
    """`python -m yokededge.signoff <cell> [...]`: DRC of the cell and of its
    abutment array, and the bound LVS, on build/<cell>/<cell>.gds (written by
    `python -m yokededge.layout <cell>`). Exit 1 on any failure."""
    import sys
    if not argv:
        print("usage: python -m yokededge.signoff <cell> [...]", file=sys.stderr)
        return 2
    bad = 0
    for cell in argv:
        gds = kit.BUILD / cell / f"{cell}.gds"
        out = kit.build_dir("signoff", cell)
        cdl = kit.cell_dir(cell) / f"{cell}.cdl"
        markers = drc(gds, cell, out / "drc")
        print(f"{cell}: DRC {'clean' if not markers else markers}")
        top = abutment_array(gds, cell, out / "array.gds")
        amarkers = drc(out / "array.gds", top, out / "drc_array")
        print(f"{cell}: DRC of the abutment array {'clean' if not amarkers else amarkers}")
        res = lvs_cell_bound(cell, gds, cdl, out / "lvs_bound")
        print(f"{cell}: LVS (bound) {'match' if res.passed else 'FAIL: ' + res.why()}")
        bad += bool(markers) + bool(amarkers) + (not res.passed)
    return 1 if bad else 0


if __name__ == "__main__":
    import sys
    sys.exit(main(sys.argv[1:]))

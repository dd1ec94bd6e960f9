"""LEF views from the cell GDS (the specification, sections 2 and 7.4).

A cell LEF is written from the drawn layout alone: SIZE from the prBoundary
(189/4), PINs from the Metal1 pin shapes (8/2) and the labels on them
(8/25), pin DIRECTION from the `*.PININFO` line of the cell's hand-written
CDL, and OBS for every other Metal1 (and Metal2/Via1, where drawn) shape.
A signal PIN holds, besides its Metal1 pin shape, all the Metal1, Via1 and
Metal2 that the drawing connects to it through Via1 (as the kit's LEFs give
a pin its whole net's metal), so that the router may reach the net where it
is free; power PINs are the rails. Antenna figures as in the kit's LEF:
ANTENNAGATEAREA (OXIDE1) is the gate area W x L on the pin's net and
ANTENNADIFFAREA the source/drain area on it, both read from the cell's
extracted netlist (yokededge.extract, Magic's AD/AS).
The project's double-height site is written to its own LEF
(cells/yo_dh_site.lef), read before the cell LEFs.

CLI: `python -m yokededge.lef <cell> [...]` reads build/<cell>/<cell>.gds and
writes the committed views cells/<cell>/<cell>.lef and cells/yo_dh_site.lef,
and the built copies build/lef/<cell>.lef and build/lef/yo_dh_site.lef with
the digest of their sources beside them (kit.write_built): the LEF gate
(tests/test_lef.py) compares the committed LEFs (from git) with the built
copies while the digest matches, and writes them afresh itself otherwise."""
import difflib
import re
import sys
from pathlib import Path

from . import kit, template

SITE = template.SITE
SITE_W, SITE_H = template.SITE_W, template.HEIGHT   # nm: 0.48 x 7.56 (the specification, section 2.1)
SITE_LEF = kit.CELLS / f"{SITE}_site.lef"

PIN, LABEL = (8, 2), (8, 25)
OBS_LAYERS = [("Metal1", (8, 0)), ("Via1", (19, 0)), ("Metal2", (10, 0))]
BOUNDARY = (189, 4)
DIRECTION = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
POWER_USE = {"VDD": "POWER", "VSS": "GROUND"}

HEADER = ['VERSION 5.7 ;', 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', '']


class LefError(RuntimeError):
    """A LEF cannot be written, read or trusted."""


def um(v: int) -> str:
    """nm -> LEF micron text, shortest exact form."""
    s = f"{v / 1000:.3f}".rstrip("0").rstrip(".")
    return "0" if s in ("-0", "") else s


# ---------------------------------------------------------------- writing

def pininfo(cdl: Path, cell: str) -> dict[str, str]:
    """{port: I/O/B} from the `*.PININFO` line that follows `.SUBCKT cell`."""
    lines = Path(cdl).read_text().splitlines()
    for i, ln in enumerate(lines):
        f = ln.split()
        if f[:2] == [".SUBCKT", cell]:
            ports = [p for p in f[2:] if "=" not in p]
            for nxt in lines[i + 1:]:
                if nxt.upper().startswith("*.PININFO"):
                    info = dict(tok.split(":", 1) for tok in nxt.split()[1:])
                    if sorted(info) != sorted(ports):
                        raise LefError(f"{cdl}: PININFO {sorted(info)} is not the port list {ports}")
                    bad = [v for v in info.values() if v not in DIRECTION]
                    if bad:
                        raise LefError(f"{cdl}: unknown PININFO directions {bad}")
                    return info
                if nxt.strip() and not nxt.startswith(("*", "+")):
                    break
            raise LefError(f"{cdl}: .SUBCKT {cell} has no *.PININFO line")
    raise LefError(f"{cdl}: no .SUBCKT {cell}")


def _rects(region) -> list[tuple[int, int, int, int]]:
    """Merged region as sorted rectangles (Manhattan shapes only)."""
    out = []
    for poly in region.merged().decompose_trapezoids_to_region(0).each():
        if not poly.is_box():
            raise LefError(f"non-rectangular shape {poly}: the cells are Manhattan")
        b = poly.bbox()
        out.append((b.left, b.bottom, b.right, b.top))
    return sorted(out, key=lambda r: (r[1], r[0], r[3], r[2]))


def read_cell(gds, cell: str):
    """(layout, cell) of `cell` in gds; raises LefError if absent."""
    from .layout import read_cell as _read
    ly, c = _read(gds, cell, LefError)
    if abs(ly.dbu - 0.001) > 1e-12:
        raise LefError(f"{gds}: database unit {ly.dbu}, expected 0.001")
    return ly, c


def size(ly, c) -> tuple[int, int]:
    li = ly.find_layer(*BOUNDARY)
    if li is None or c.bbox_per_layer(li).empty():
        raise LefError(f"{c.name}: no prBoundary 189/4")
    b = c.bbox_per_layer(li)
    if (b.left, b.bottom) != (0, 0):
        raise LefError(f"{c.name}: prBoundary {b} not at the origin")
    if b.width() % SITE_W or b.height() != SITE_H:
        raise LefError(f"{c.name}: size {b.width()} x {b.height()} nm is not n x {SITE_W} by {SITE_H}")
    return b.width(), b.height()


def pins(ly, c) -> dict[str, list[tuple[int, int, int, int]]]:
    """{name: rectangles} of the Metal1 pin shapes; every pin shape carries
    exactly one label name and every label sits on a pin shape."""
    import klayout.db as kdb
    li_pin, li_lab = ly.find_layer(*PIN), ly.find_layer(*LABEL)
    if li_pin is None or li_lab is None:
        raise LefError(f"{c.name}: no Metal1 pin (8/2) or label (8/25) layer")
    shapes = list(kdb.Region(c.begin_shapes_rec(li_pin)).merged().each())
    names: list[set] = [set() for _ in shapes]
    for it in c.begin_shapes_rec(li_lab).each():
        s = it.shape()
        if not s.is_text():
            continue
        t = s.text.transformed(it.trans())
        pt = kdb.Point(t.x, t.y)
        hits = [i for i, p in enumerate(shapes) if p.inside(pt)]
        if not hits:
            raise LefError(f"{c.name}: label {t.string} at {pt} is on no Metal1 pin shape")
        for i in hits:
            names[i].add(t.string)
    out: dict = {}
    for poly, n in zip(shapes, names):
        if len(n) != 1:
            raise LefError(f"{c.name}: pin shape {poly.bbox()} carries labels {sorted(n)}")
        out.setdefault(n.pop(), []).extend(_rects(kdb.Region(poly)))
    return out


def _layer_region(ly, c, name):
    import klayout.db as kdb
    li = ly.find_layer(*dict(OBS_LAYERS)[name])
    return kdb.Region() if li is None else kdb.Region(c.begin_shapes_rec(li)).merged()


def net_regions(ly, c, pin_rects) -> dict[str, dict]:
    """{pin: {layer: Region}}: for a signal pin, the Metal1, Via1 and Metal2 that
    Via1 connects to its Metal1 pin shapes; for a power pin, its pin shapes."""
    import klayout.db as kdb
    m1, v1, m2 = (_layer_region(ly, c, n) for n in ("Metal1", "Via1", "Metal2"))
    out = {}
    for p, rects in pin_rects.items():
        seed = kdb.Region([kdb.Box(*r) for r in rects])
        if p in POWER_USE:
            out[p] = {"Metal1": seed}
            continue
        net1 = m1.interacting(seed)
        while True:
            vias = v1.interacting(net1)
            net2 = m2.interacting(vias)
            vias = v1.interacting(net2) + vias
            grown = m1.interacting(vias) + net1
            if grown.merged().count() == net1.merged().count() and (grown - net1).is_empty():
                break
            net1 = grown.merged()
        out[p] = {"Metal1": net1.merged(), "Via1": vias.merged(), "Metal2": net2.merged()}
    return out


def obstructions(ly, c, nets) -> dict[str, list]:
    """Every drawn Metal1, Via1 and Metal2 shape outside the pins."""
    import klayout.db as kdb
    out = {}
    for name, _ in OBS_LAYERS:
        reg = _layer_region(ly, c, name)
        for layers in nets.values():
            reg = reg - layers.get(name, kdb.Region())
        rects = _rects(reg)
        if rects:
            out[name] = rects
    return out


def antenna(gds, cell: str) -> dict[str, dict]:
    """{pin: {"gate": um2, "diff": um2}} from the extracted netlist of gds."""
    from . import extract
    net = extract.read_netlist(extract.extract(gds, cell, Path(gds).parent / "lef_extract"), cell)
    out = {p: {"gate": 0.0, "diff": 0.0} for p in net.ports}
    for d in net.devices:
        if d.g in out:
            out[d.g]["gate"] += d.w * d.l * 1e12
        for term, area in ((d.d, "ad"), (d.s, "as")):
            if term in out:
                if area not in d.params:
                    raise LefError(f"{cell}: device {d.name} has no {area} in the extracted netlist")
                out[term]["diff"] += extract.spice_number(d.params[area]) * 1e12
    return out


def lef_text(gds, cell: str, cdl=None) -> str:
    ly, c = read_cell(gds, cell)
    w, h = size(ly, c)
    cdl = Path(cdl) if cdl else kit.cell_dir(cell) / f"{cell}.cdl"
    info = pininfo(cdl, cell)
    prects = pins(ly, c)
    if sorted(prects) != sorted(info):
        raise LefError(f"{cell}: layout pins {sorted(prects)} differ from CDL ports {sorted(info)}")
    order = _port_order(cdl, cell)
    lines = [f"# LEF of {cell}, written by yokededge.lef from the cell's GDS and CDL.",
             "# Regenerate with: python -m yokededge.lef " + cell, *HEADER,
             f"MACRO {cell}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", f"  FOREIGN {cell} 0 0 ;",
             f"  SIZE {um(w)} BY {um(h)} ;", "  SYMMETRY X Y ;", f"  SITE {SITE} ;"]
    nets = net_regions(ly, c, prects)
    ant = antenna(gds, cell)
    for p in order:
        lines += [f"  PIN {p}", f"    DIRECTION {DIRECTION[info[p]]} ;",
                  f"    USE {POWER_USE.get(p, 'SIGNAL')} ;"]
        if p in POWER_USE:
            lines.append("    SHAPE ABUTMENT ;")
        else:
            if p not in ant:
                raise LefError(f"{cell}: pin {p} is not a port of the extracted netlist")
            if ant[p]["diff"] > 0:
                lines.append(f"    ANTENNADIFFAREA {ant[p]['diff']:.4f} LAYER Metal1 ;")
            if ant[p]["gate"] > 0:
                lines += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {ant[p]['gate']:.4f} LAYER Metal1 ;"]
        lines.append("    PORT")
        for layer, _ in OBS_LAYERS:
            reg = nets[p].get(layer)
            if reg is None or reg.is_empty():
                continue
            lines.append(f"      LAYER {layer} ;")
            lines += [f"        RECT {um(a)} {um(b)} {um(x)} {um(y)} ;" for a, b, x, y in _rects(reg)]
        lines += ["    END", f"  END {p}"]
    obs = obstructions(ly, c, nets)
    if obs:
        lines.append("  OBS")
        for layer, rects in obs.items():
            lines.append(f"    LAYER {layer} ;")
            lines += [f"      RECT {um(a)} {um(b)} {um(x)} {um(y)} ;" for a, b, x, y in rects]
        lines.append("  END")
    lines += [f"END {cell}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def _port_order(cdl: Path, cell: str) -> list[str]:
    for ln in Path(cdl).read_text().splitlines():
        f = ln.split()
        if f[:2] == [".SUBCKT", cell]:
            return [p for p in f[2:] if "=" not in p]
    raise LefError(f"{cdl}: no .SUBCKT {cell}")


def write_lef(gds, cell: str, out_lef, cdl=None) -> Path:
    out_lef = Path(out_lef)
    out_lef.parent.mkdir(parents=True, exist_ok=True)
    out_lef.write_text(lef_text(gds, cell, cdl))
    return out_lef


def site_text() -> str:
    return "\n".join([
        f"# The project's double-height site (the specification, section 2.1),",
        "# written by yokededge.lef. Read it before the cell LEFs.", *HEADER,
        f"SITE {SITE}", "  CLASS CORE ;", "  SYMMETRY Y ;",
        f"  SIZE {um(SITE_W)} BY {um(SITE_H)} ;", f"END {SITE}", "", "END LIBRARY", ""])


def write_site_lef(out_lef=SITE_LEF) -> Path:
    out_lef = Path(out_lef)
    out_lef.write_text(site_text())
    return out_lef


# ---------------------------------------------------------------- reading

def _num(tok: str, path) -> int:
    try:
        return int(round(float(tok) * 1000))
    except ValueError as e:
        raise LefError(f"{path}: not a number: {tok!r}") from e


def read_lef(path) -> dict:
    """Macros and sites of a LEF: {"macros": {name: {"size", "site", "class",
    "pins": {pin: {"direction", "use", "rects": [(layer, x1, y1, x2, y2)]}},
    "obs": [(layer, ...)]}}, "sites": {name: (w, h)}}, lengths in nm.
    Statements it does not use are skipped; a file that ends early, a block
    that does not close, or a RECT it cannot read raises LefError."""
    path = Path(path)
    if not path.is_file():
        raise LefError(f"no LEF: {path}")
    text = re.sub(r"#[^\n]*", "", path.read_text())
    toks = text.replace(";", " ; ").split()
    out = {"macros": {}, "sites": {}}
    i, n = 0, len(toks)

    def stmt(j):
        """Tokens of one statement from j up to ';' and the index after it."""
        k = j
        while k < n and toks[k] != ";":
            k += 1
        if k >= n:
            raise LefError(f"{path}: statement {' '.join(toks[j:j + 4])} ... not closed")
        return toks[j:k], k + 1

    ended = False
    while i < n:
        t = toks[i]
        if t == "END" and i + 1 < n and toks[i + 1] == "LIBRARY":
            ended = True
            i += 2
            break
        if t == "MACRO":
            name = toks[i + 1]
            m = {"pins": {}, "obs": [], "size": None, "site": None, "class": None}
            i += 2
            while True:
                if i >= n:
                    raise LefError(f"{path}: MACRO {name} not closed")
                t = toks[i]
                if t == "END":
                    if toks[i + 1] != name:
                        raise LefError(f"{path}: END {toks[i + 1]} inside MACRO {name}")
                    i += 2
                    break
                if t == "PIN":
                    pname = toks[i + 1]
                    pin = {"direction": None, "use": None, "rects": []}
                    i += 2
                    while True:
                        if i >= n:
                            raise LefError(f"{path}: PIN {pname} not closed")
                        t = toks[i]
                        if t == "END" and toks[i + 1] == pname:
                            i += 2
                            break
                        if t == "PORT":
                            i = _geometry(toks, i + 1, pin["rects"], path)
                            continue
                        s, i = stmt(i)
                        if s[0] == "DIRECTION":
                            pin["direction"] = s[1]
                        elif s[0] == "USE":
                            pin["use"] = s[1]
                    m["pins"][pname] = pin
                    continue
                if t == "OBS":
                    i = _geometry(toks, i + 1, m["obs"], path)
                    continue
                s, i = stmt(i)
                if s[0] == "SIZE":
                    if len(s) != 4 or s[2] != "BY":
                        raise LefError(f"{path}: bad SIZE in {name}")
                    m["size"] = (_num(s[1], path), _num(s[3], path))
                elif s[0] == "SITE":
                    m["site"] = s[1]
                elif s[0] == "CLASS":
                    m["class"] = " ".join(s[1:])
            out["macros"][name] = m
            continue
        if t == "SITE":
            name = toks[i + 1]
            i += 2
            while True:
                if i >= n:
                    raise LefError(f"{path}: SITE {name} not closed")
                if toks[i] == "END":
                    if toks[i + 1] != name:
                        raise LefError(f"{path}: END {toks[i + 1]} inside SITE {name}")
                    i += 2
                    break
                s, i = stmt(i)
                if s[0] == "SIZE":
                    out["sites"][name] = (_num(s[1], path), _num(s[3], path))
            continue
        if t == "PROPERTYDEFINITIONS":
            while i < n and not (toks[i] == "END" and toks[i + 1] == "PROPERTYDEFINITIONS"):
                i += 1
            i += 2
            continue
        _, i = stmt(i)
    if not ended:
        raise LefError(f"{path}: no END LIBRARY (truncated?)")
    if toks[i:]:
        raise LefError(f"{path}: text after END LIBRARY")
    return out


def _geometry(toks, i, rects, path) -> int:
    """Read LAYER/RECT statements up to END; append (layer, x1, y1, x2, y2)."""
    layer = None
    n = len(toks)
    while True:
        if i >= n:
            raise LefError(f"{path}: PORT/OBS not closed")
        t = toks[i]
        if t == "END":
            return i + 1
        j = i
        while j < n and toks[j] != ";":
            j += 1
        if j >= n:
            raise LefError(f"{path}: geometry statement not closed")
        s = toks[i:j]
        i = j + 1
        if s[0] == "LAYER":
            layer = s[1]
        elif s[0] == "RECT":
            if layer is None or len(s) != 5:
                raise LefError(f"{path}: bad RECT {' '.join(s)}")
            x1, y1, x2, y2 = (_num(v, path) for v in s[1:])
            if x2 <= x1 or y2 <= y1:
                raise LefError(f"{path}: empty RECT {' '.join(s)}")
            rects.append((layer, x1, y1, x2, y2))
        else:
            raise LefError(f"{path}: geometry statement {s[0]} not handled")


# ---------------------------------------------------------------- checks

def _norm(text: str) -> list[str]:
    return [" ".join(ln.split()) for ln in text.splitlines()
            if ln.strip() and not ln.lstrip().startswith("#")]


def compare_lef(committed, regenerated) -> list[str]:
    """Differences between two LEF files (whitespace runs, blank and comment
    lines aside): [] when equal. Both must read as complete LEFs."""
    a, b = Path(committed), Path(regenerated)
    read_lef(a)
    read_lef(b)
    return list(difflib.unified_diff(_norm(a.read_text()), _norm(b.read_text()),
                                     str(a), str(b), lineterm="", n=1))


def pins_off_shapes(lef_path, gds, cell: str) -> list[str]:
    """Every LEF pin rectangle must lie inside the drawn metal of the same pin in
    the GDS (its Metal1 pin shape, or for a signal pin the metal connected to it
    through Via1, on the same layer); returns the ones that do not (empty = all
    on). Each pin must keep at least one Metal1 rectangle on its pin shape."""
    import klayout.db as kdb
    lef = read_lef(lef_path)
    if cell not in lef["macros"]:
        raise LefError(f"{lef_path}: no MACRO {cell}")
    ly, c = read_cell(gds, cell)
    drawn = pins(ly, c)
    nets = net_regions(ly, c, drawn)
    bad = []
    for pname, pin in lef["macros"][cell]["pins"].items():
        if not pin["rects"]:
            bad.append(f"{pname}: no rectangle")
        own = kdb.Region([kdb.Box(*r) for r in drawn.get(pname, [])])
        if not any(l == "Metal1" and not (kdb.Region(kdb.Box(*r)) & own).is_empty()
                   for l, *r in pin["rects"]):
            bad.append(f"{pname}: no Metal1 rectangle on the drawn {pname} pin shape")
        for layer, *r in pin["rects"]:
            shapes = nets.get(pname, {}).get(layer, kdb.Region())
            outside = kdb.Region(kdb.Box(*r)) - shapes
            if not outside.is_empty():
                bad.append(f"{pname}: {layer} {r} not on drawn {pname} metal")
    missing = sorted(set(drawn) - set(lef["macros"][cell]["pins"]))
    bad += [f"{p}: drawn pin absent from the LEF" for p in missing]
    return bad


def track_pitches() -> tuple[int, int]:
    """(Metal2 x pitch, Metal1 y pitch) in nm from the kit's technology LEF."""
    text = kit.kit_file(kit.TECH_LEF).read_text()
    def pitch(layer):
        m = re.search(rf"LAYER {layer}\s.*?PITCH\s+([0-9.]+)\s*;.*?OFFSET\s+([0-9.]+)", text, re.S)
        if not m:
            raise LefError(f"tech LEF: no PITCH/OFFSET for {layer}")
        if float(m.group(2)) != 0:
            raise LefError(f"tech LEF: {layer} offset {m.group(2)} is not 0")
        return _num(m.group(1), "tech LEF")
    return pitch("Metal2"), pitch("Metal1")


def m2_tracks(rect, pitch=template.M2_PITCH) -> list[int]:
    """Metal2 track positions x = i * pitch that a pin rectangle
    (x1, y1, x2, y2) covers, edges included (the template's pin rule)."""
    x1, _, x2, _ = rect
    return list(range(-(-x1 // pitch) * pitch, x2 + 1, pitch))


def track_points(rect, pitches=None) -> list[tuple[int, int]]:
    """Grid points (x = i * Metal2 pitch, y = j * Metal1 pitch) that a pin
    rectangle (x1, y1, x2, y2) covers, edges included."""
    px, py = pitches or track_pitches()
    x1, y1, x2, y2 = rect
    xs = range(-(-x1 // px) * px, x2 + 1, px)
    ys = range(-(-y1 // py) * py, y2 + 1, py)
    return [(x, y) for x in xs for y in ys]


def built_lef(name: str) -> Path:
    """Where the build writes its copy of a LEF: build/lef/<name>.lef."""
    return kit.BUILD / "lef" / f"{name}.lef"


def main(argv) -> int:
    if not argv:
        print("usage: python -m yokededge.lef <cell> [...]", file=sys.stderr)
        return 2
    digest = kit.source_digest()
    print(f"lef site: wrote {write_site_lef()}", flush=True)
    print(f"lef site: wrote {kit.write_built(built_lef(SITE_LEF.stem), site_text(), digest)}",
          flush=True)
    for cell in argv:
        gds = kit.BUILD / cell / f"{cell}.gds"
        newer = kit.older_than_sources(gds) if gds.is_file() else []
        if newer:
            print(f"lef {cell}: {gds} is older than {', '.join(newer)}: "
                  f"run `python -m yokededge.layout {cell}` first", file=sys.stderr)
            return 1
        out = write_lef(gds, cell, kit.cell_dir(cell) / f"{cell}.lef")
        print(f"lef {cell}: wrote {out}", flush=True)
        built = kit.write_built(built_lef(cell), out.read_text(), digest)
        print(f"lef {cell}: wrote {built}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

"""Template gate: every cell keeps the frame of the cell template (the
specification, sections 2, 2.6 and 7).

Checked on a cell's GDS (built from its layout script) and its committed LEF:
  - no shape on Via1, Metal2 or any metal or via layer above them, on any
    datatype of those layers (drawing, pin, label, fill, ...); their GDS layer
    numbers are read from the kit's KLayout stream map (sg13g2.map, the kit's
    KLayout technology folder), not retyped here;
  - the committed LEF holds no OBS (and no PIN geometry) on a layer above
    Metal1, "above" read from the layer order of the kit's technology LEF;
  - the rails are whole: drawn Metal1 (8/0) covers [0, W] x [yc - 0.22,
    yc + 0.22] for yc = 0 and 7.56 (VSS) and 3.78 (VDD), W the prBoundary
    width; a Metal1 pin shape (8/2) covers each rail and the labels (8/25) on
    the rail name only its own net; Metal1 beyond the rail is not asked for;
  - the tap rule of the template (the docstring of yokededge/template.py):
    a cell of N sites holds under each VSS rail a substrate-tap strip (p+ Activ
    inside pSD over [0, W] x [yc - 0.15, yc + 0.15]) with exactly N Cont squares,
    at x = 0.24 + 0.48 i; under the VDD rail an NWell-tie strip (Activ without
    pSD within y 3.63..3.93), whose segments (the merged n+ Activ there; the
    GatPoly crossings may cut it) each hold at least one Cont, every tie
    contact at x = 0.24 + 0.48 i, at least ceil(N / 2) tie contacts in the
    cell, and no tie Activ further along x from its segment's nearest Cont
    than the kit's LU.d limit (read from the kit's extra DRC deck);
  - every signal pin is reachable from a Metal2 track: for some x on the
    Metal2 grid of the kit's technology LEF (x = offset + pitch * i) and some y,
    the Metal1 rectangle of one of the technology LEF's default single-cut Via1
    definitions, its cut centred at (x, y), lies inside the pin.

What "inside the pin" means here: inside the pin's Metal1 pin shape (8/2)
and inside drawn Metal1 (8/0) at once. The router reaches a pin through its
LEF PORT; the pin shape is the part of the net the cell declares as its
terminal, so the pad must fit on it alone and may not lean on other metal of
the net (the stricter reading of the two). Any one default single-cut Via1
of the technology LEF may serve: the router chooses among them.

A check that cannot run fails: a missing or unreadable GDS, a missing cell,
a missing prBoundary, a missing LEF or MACRO, and a kit file that does not
read as expected raise TemplateGateError; every rule broken is returned as a
Violation.

CLI: python -m yokededge.templategate <cell> [...]   (exit 1 on any violation)"""
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import kit, template

# Kit files this gate reads, relative to the kit folder.
STREAM_MAP = "libs.tech/klayout/tech/sg13g2.map"

# The layers a cell may not use (the specification, section 2.6): Via1,
# Metal2 and everything above. Names as in the kit's stream map and
# technology LEF; their numbers come from the map.
UPPER = ("Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
         "TopVia1", "TopMetal1", "TopVia2", "TopMetal2")

ACTIV, CONT, PSD, GATPOLY = (1, 0), (6, 0), (14, 0), (5, 0)
METAL1, PIN, LABEL = (8, 0), (8, 2), (8, 25)
BOUNDARY = (189, 4)
POWER = {"VDD", "VSS"}
RAILS = ((0, "VSS"), (template.ROW_H, "VDD"), (template.HEIGHT, "VSS"))


class TemplateGateError(RuntimeError):
    """An input of the template gate is missing or does not read."""


@dataclass(frozen=True)
class Violation:
    kind: str      # e.g. "upper_layer", "rail_cut", "ntie_no_cont", "pin_unreachable"
    detail: str

    def __str__(self):
        return f"{self.kind}: {self.detail}"


def _um(v: int) -> str:
    return f"{v / 1000:.3f}"


def _box(b) -> str:
    return f"({_um(b.left)}, {_um(b.bottom)}; {_um(b.right)}, {_um(b.top)})"


# ---------------------------------------------------------------- kit files

def upper_layers(map_path=None) -> dict[int, str]:
    """{GDS layer number: name} of the layers in UPPER, from the kit's stream map."""
    path = Path(map_path) if map_path else kit.kit_file(STREAM_MAP)
    if not path.is_file():
        raise TemplateGateError(f"no stream map: {path}")
    found: dict[str, set] = {}
    for ln in path.read_text(errors="replace").splitlines():
        f = ln.split()
        if not f or f[0].startswith("#"):
            continue
        name = f[1].split("/")[0] if f[0] == "NAME" else f[0]
        if name not in UPPER:
            continue
        if len(f) < 4 or not (f[-2].isdigit() and f[-1].isdigit()):
            raise TemplateGateError(f"{path}: unreadable line {ln!r}")
        found.setdefault(name, set()).add(int(f[-2]))
    missing = [n for n in UPPER if n not in found]
    if missing:
        raise TemplateGateError(f"{path}: no layer number for {missing}")
    out = {}
    for name, nums in found.items():
        if len(nums) != 1:
            raise TemplateGateError(f"{path}: {name} on several layer numbers {sorted(nums)}")
        out[nums.pop()] = name
    return out


def _lef_tokens(path: Path) -> list[str]:
    text = re.sub(r"#[^\n]*", "", path.read_text(errors="replace"))
    return text.replace(";", " ; ").split()


def _nm(tok: str, path) -> int:
    try:
        return int(round(float(tok) * 1000))
    except ValueError as e:
        raise TemplateGateError(f"{path}: not a number: {tok!r}") from e


@dataclass
class TechLef:
    layers: list          # layer names in file order
    m2_pitch: int         # nm
    m2_offset: int        # nm
    via1_m1: list         # Metal1 rectangles (x1, y1, x2, y2), nm, cut centred on 0

    def above(self, layer: str) -> list[str]:
        return self.layers[self.layers.index(layer) + 1:]


def tech_lef(path=None) -> TechLef:
    """Layer order, Metal2 pitch and offset, and the Metal1 rectangles of the
    default single-cut Via1 definitions of the kit's technology LEF."""
    path = Path(path) if path else kit.kit_file(kit.TECH_LEF)
    if not path.is_file():
        raise TemplateGateError(f"no technology LEF: {path}")
    toks = _lef_tokens(path)
    n = len(toks)
    layers, m2, vias = [], {}, []
    ended = False
    i = 0
    while i < n:
        t, up = toks[i], toks[i].upper()
        if up == "END" and i + 1 < n and toks[i + 1].upper() == "LIBRARY":
            ended = True
            break
        if up in ("LAYER", "VIA", "VIARULE", "PROPERTYDEFINITIONS", "UNITS", "SITE"):
            if up == "PROPERTYDEFINITIONS" or up == "UNITS":
                name, j = up, i + 1
            else:
                if i + 1 >= n:
                    raise TemplateGateError(f"{path}: {t} without a name")
                name, j = toks[i + 1], i + 2
            body = []
            while True:
                if j >= n:
                    raise TemplateGateError(f"{path}: {t} {name} not closed")
                if toks[j].upper() == "END" and j + 1 < n and toks[j + 1] == name:
                    break
                body.append(toks[j])
                j += 1
            stmts, cur = [], []
            for tok in body:
                if tok == ";":
                    stmts.append(cur)
                    cur = []
                else:
                    cur.append(tok)
            if up == "LAYER":
                layers.append(name)
                if name == "Metal2":
                    for s in stmts:
                        if s and s[0].upper() in ("PITCH", "OFFSET", "DIRECTION"):
                            m2[s[0].upper()] = s[1:]
            elif up == "VIA":
                default = body[:1] and body[0].upper() == "DEFAULT"
                rects, layer = {}, None
                for s in stmts:
                    if default and s and s[0].upper() == "DEFAULT":
                        s = s[1:]
                    if not s:
                        continue
                    if s[0].upper() == "LAYER":
                        layer = s[1]
                    elif s[0].upper() == "RECT":
                        if layer is None or len(s) != 5:
                            raise TemplateGateError(f"{path}: bad RECT in VIA {name}: {' '.join(s)}")
                        rects.setdefault(layer, []).append(tuple(_nm(v, path) for v in s[1:]))
                if default and len(rects.get("Via1", [])) == 1 and set(rects) == {"Metal1", "Via1", "Metal2"} \
                        and len(rects["Metal1"]) == 1:
                    cx1, cy1, cx2, cy2 = rects["Via1"][0]
                    cx, cy = (cx1 + cx2) // 2, (cy1 + cy2) // 2
                    x1, y1, x2, y2 = rects["Metal1"][0]
                    vias.append((name, (x1 - cx, y1 - cy, x2 - cx, y2 - cy)))
            i = j + 2
            continue
        i += 1
    if not ended:
        raise TemplateGateError(f"{path}: no END LIBRARY (truncated?)")
    if "Metal1" not in layers or "Metal2" not in layers:
        raise TemplateGateError(f"{path}: no LAYER Metal1 or Metal2")
    if [d.upper() for d in m2.get("DIRECTION", [])] != ["VERTICAL"]:
        raise TemplateGateError(f"{path}: Metal2 direction {m2.get('DIRECTION')} is not VERTICAL")
    if len(m2.get("PITCH", [])) < 1 or len(m2.get("OFFSET", [])) < 1:
        raise TemplateGateError(f"{path}: no PITCH or OFFSET for Metal2")
    pitch, offset = _nm(m2["PITCH"][0], path), _nm(m2["OFFSET"][0], path)
    if pitch <= 0:
        raise TemplateGateError(f"{path}: Metal2 pitch {pitch}")
    if not vias:
        raise TemplateGateError(f"{path}: no default single-cut Via1 definition")
    return TechLef(layers, pitch, offset, sorted({r for _, r in vias}))


def lu_d_limit(deck=None) -> int:
    """The kit's LU.d limit (max. extension of NWell tie Activ beyond Cont), nm,
    read from the rule's output text in the kit's extra DRC deck."""
    path = Path(deck) if deck else kit.kit_file(kit.MAXIMAL_DRC)
    m = re.search(r'output\("LU\.d",\s*"[^"]*=\s*([0-9.]+)"\)', path.read_text(errors="replace"))
    if not m:
        raise TemplateGateError(f"{path}: no LU.d rule")
    return _nm(m.group(1), path)


# ---------------------------------------------------------------- GDS

def read_gds(gds, cell: str):
    """(layout, cell); a missing file, an unreadable file or a missing cell raises."""
    import klayout.db as kdb
    gds = Path(gds)
    if not gds.is_file():
        raise TemplateGateError(f"no layout: {gds}")
    ly = kdb.Layout()
    try:
        ly.read(str(gds))
    except Exception as e:   # klayout raises RuntimeError on a bad stream
        raise TemplateGateError(f"unreadable layout {gds}: {e}") from e
    c = ly.cell(cell)
    if c is None:
        raise TemplateGateError(f"{gds}: no cell {cell}")
    if abs(ly.dbu - 0.001) > 1e-12:
        raise TemplateGateError(f"{gds}: database unit {ly.dbu}, expected 0.001")
    return ly, c


def _region(ly, c, ld):
    import klayout.db as kdb
    li = ly.find_layer(*ld)
    return kdb.Region() if li is None else kdb.Region(c.begin_shapes_rec(li)).merged()


def _texts(ly, c, ld) -> list:
    """[(string, Point)] of the text shapes on ld, anywhere in the hierarchy."""
    import klayout.db as kdb
    li = ly.find_layer(*ld)
    out = []
    if li is None:
        return out
    it = c.begin_shapes_rec(li)
    while not it.at_end():
        s = it.shape()
        if s.is_text():
            t = s.text.transformed(it.trans())
            out.append((t.string, kdb.Point(t.x, t.y)))
        it.next()
    return out


def cell_width(ly, c) -> int:
    li = ly.find_layer(*BOUNDARY)
    if li is None or c.bbox_per_layer(li).empty():
        raise TemplateGateError(f"{c.name}: no prBoundary {BOUNDARY[0]}/{BOUNDARY[1]}")
    b = c.bbox_per_layer(li)
    if (b.left, b.bottom, b.top) != (0, 0, template.HEIGHT) or b.width() % template.SITE_W or b.width() <= 0:
        raise TemplateGateError(f"{c.name}: prBoundary {_box(b)} is not [0, n x {template.SITE_W}] "
                                f"x [0, {template.HEIGHT}] nm")
    return b.width()


def check_upper_layers(ly, c, layers=None) -> list[Violation]:
    """A violation per merged polygon and per text on any datatype of a layer in UPPER."""
    import klayout.db as kdb
    layers = layers if layers is not None else upper_layers()
    out = []
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if info.layer not in layers:
            continue
        name = f"{layers[info.layer]} {info.layer}/{info.datatype}"
        for poly in kdb.Region(c.begin_shapes_rec(li)).merged().each():
            out.append(Violation("upper_layer", f"{name}: shape {_box(poly.bbox())}"))
        it = c.begin_shapes_rec(li)
        while not it.at_end():
            s = it.shape()
            if s.is_text():
                t = s.text.transformed(it.trans())
                out.append(Violation("upper_layer", f"{name}: text {t.string!r} at ({_um(t.x)}, {_um(t.y)})"))
            elif not (s.is_box() or s.is_polygon() or s.is_path() or s.is_simple_polygon()):
                out.append(Violation("upper_layer", f"{name}: shape of another kind ({s})"))
            it.next()
    return out


def check_rails(ly, c, width: int) -> list[Violation]:
    import klayout.db as kdb
    m1, pins = _region(ly, c, METAL1), _region(ly, c, PIN)
    labels = _texts(ly, c, LABEL)
    out = []
    for yc, name in RAILS:
        rail = kdb.Box(0, yc - template.RAIL_HALF, width, yc + template.RAIL_HALF)
        gap = kdb.Region(rail) - m1
        if not gap.is_empty():
            out.append(Violation("rail_cut", f"{name} rail at y = {_um(yc)}: no Metal1 over "
                                 + ", ".join(_box(p.bbox()) for p in gap.each())))
        if not (kdb.Region(rail) - pins).is_empty():
            out.append(Violation("rail_pin", f"{name} rail at y = {_um(yc)}: the Metal1 pin shape "
                                 f"(8/2) does not cover {_box(rail)}"))
        on = sorted({s for s, p in labels if rail.contains(p)})
        if on != [name]:
            out.append(Violation("rail_label", f"{name} rail at y = {_um(yc)} carries labels {on}"))
    return out


def _conts(ly, c) -> list:
    """Centres and boxes of the Cont squares."""
    out = []
    for poly in _region(ly, c, CONT).each():
        b = poly.bbox()
        out.append((b.center(), b, poly.is_box() and b.width() == b.height()))
    return out


def check_taps(ly, c, width: int, lu_d: int | None = None) -> list[Violation]:
    import klayout.db as kdb
    T = template
    n_sites = width // T.SITE_W
    grid = [T.TAP_CONT_X0 + T.SITE_W * i for i in range(n_sites)]
    activ, psd = _region(ly, c, ACTIV), _region(ly, c, PSD)
    conts = _conts(ly, c)
    out = []
    for yc in (0, T.HEIGHT):
        strip = kdb.Box(0, yc - T.PTAP_HALF, width, yc + T.PTAP_HALF)
        where = f"substrate tap at y = {_um(yc)}"
        if not (kdb.Region(strip) - activ).is_empty():
            out.append(Violation("ptap_strip", f"{where}: Activ does not cover {_box(strip)}"))
        if not (kdb.Region(strip) - psd).is_empty():
            out.append(Violation("ptap_strip", f"{where}: pSD does not cover {_box(strip)}"))
        on = [(p, b, sq) for p, b, sq in conts if strip.contains(p)]
        xs = sorted(p.x for p, _, _ in on)
        if xs != grid or any(p.y != yc or not sq for p, _, sq in on):
            out.append(Violation("ptap_cont", f"{where}: Cont centres x = {[_um(x) for x in xs]} "
                                 f"(squares centred on the rail: {all(p.y == yc and sq for p, _, sq in on)}); "
                                 f"the template asks for {n_sites}, at x = 0.24 + 0.48 i"))
    band = kdb.Region(kdb.Box(0, T.NTAP[0], width, T.NTAP[1]))
    ntie = ((activ - psd) & band).merged()
    tie_conts = 0
    limit = lu_d if lu_d is not None else lu_d_limit()
    if ntie.is_empty():
        out.append(Violation("ntie_no_cont", "no NWell-tie Activ under the VDD rail"))
    for seg in ntie.each():
        sb = seg.bbox()
        on = [(p, b) for p, b, _ in conts if seg.inside(p)]
        tie_conts += len(on)
        where = f"NWell-tie segment {_box(sb)}"
        if not on:
            out.append(Violation("ntie_no_cont", f"{where} holds no Cont"))
            continue
        off = [p.x for p, _ in on if p.x not in grid]
        if off:
            out.append(Violation("ntie_cont_off_grid", f"{where}: Cont at x = {[_um(x) for x in off]}, "
                                 "not at 0.24 + 0.48 i"))
        # LU.d: no tie Activ further than the limit from a Cont (along the strip)
        cover = kdb.Region()
        for _, b in on:
            cover.insert(kdb.Box(b.left - limit, sb.bottom, b.right + limit, sb.top))
        far = kdb.Region(seg) - cover
        if not far.is_empty():
            out.append(Violation("ntie_extension", f"{where}: Activ more than {_um(limit)} um from a Cont at "
                                 + ", ".join(_box(p.bbox()) for p in far.each())))
    need = math.ceil(n_sites / 2)
    if tie_conts < need:
        out.append(Violation("ntie_cont_count", f"{tie_conts} NWell-tie contacts in a cell of {n_sites} sites; "
                             f"the template asks for at least {need}"))
    return out


def _pad_fits(area, x: int, pads) -> bool:
    """Whether one of the pad rectangles, its cut centred on (x, y) for some y,
    lies inside the region `area`. A pad that fits can slide down until its
    bottom edge lies on a horizontal edge of the area, so those y are enough."""
    import klayout.db as kdb
    ys = set()
    for poly in area.each():
        for pt in poly.each_point_hull():
            ys.add(pt.y)
        for h in range(poly.holes()):
            for pt in poly.each_point_hole(h):
                ys.add(pt.y)
    for x1, y1, x2, y2 in pads:
        for yb in sorted(ys):
            pad = kdb.Box(x + x1, yb, x + x2, yb + (y2 - y1))
            if (kdb.Region(pad) - area).is_empty():
                return True
    return False


def check_pins(ly, c, tech: TechLef | None = None) -> list[Violation]:
    """Every signal pin (a labelled Metal1 pin shape) reachable by a Via1 pad on a Metal2 track."""
    import klayout.db as kdb
    tech = tech or tech_lef()
    m1, pins = _region(ly, c, METAL1), _region(ly, c, PIN)
    polys = list(pins.each())
    names: dict[str, list] = {}
    out = []
    for s, p in _texts(ly, c, LABEL):
        hit = [q for q in polys if q.inside(p)]
        if not hit:
            out.append(Violation("pin_label", f"label {s} at ({_um(p.x)}, {_um(p.y)}) is on no Metal1 pin shape"))
        for q in hit:
            names.setdefault(s, []).append(q)
    for s, shapes in sorted(names.items()):
        if s in POWER:
            continue
        ok = False
        for q in shapes:
            area = (kdb.Region(q) & m1).merged()
            b = area.bbox()
            if area.is_empty():
                continue
            i0 = -(-(b.left - tech.m2_offset) // tech.m2_pitch)
            x = tech.m2_offset + i0 * tech.m2_pitch
            while x <= b.right:
                if _pad_fits(area, x, tech.via1_m1):
                    ok = True
                    break
                x += tech.m2_pitch
            if ok:
                break
        if not ok:
            out.append(Violation("pin_unreachable", f"pin {s}: no Metal2 track x = {_um(tech.m2_offset)} + "
                                 f"{_um(tech.m2_pitch)} i with room for a Via1 pad on its pin shape "
                                 + ", ".join(_box(q.bbox()) for q in shapes)))
    return out


def check_gds(gds, cell: str, tech: TechLef | None = None, layers=None, lu_d=None) -> list[Violation]:
    ly, c = read_gds(gds, cell)
    w = cell_width(ly, c)
    return (check_upper_layers(ly, c, layers) + check_rails(ly, c, w)
            + check_taps(ly, c, w, lu_d) + check_pins(ly, c, tech))


# ---------------------------------------------------------------- LEF

def check_lef(lef_path, cell: str, tech: TechLef | None = None) -> list[Violation]:
    """No OBS and no PIN geometry on a layer above Metal1 (or on a layer the
    technology LEF does not define)."""
    from . import lef
    tech = tech or tech_lef()
    lef_path = Path(lef_path)
    if not lef_path.is_file():
        raise TemplateGateError(f"no LEF: {lef_path}")
    try:
        macros = lef.read_lef(lef_path)["macros"]
    except lef.LefError as e:
        raise TemplateGateError(str(e)) from e
    if cell not in macros:
        raise TemplateGateError(f"{lef_path}: no MACRO {cell}")
    above = set(tech.above("Metal1"))
    m = macros[cell]
    out = []
    geoms = [("OBS", r) for r in m["obs"]]
    geoms += [(f"PIN {p}", r) for p, pin in m["pins"].items() for r in pin["rects"]]
    for where, (layer, *r) in geoms:
        if layer not in tech.layers:
            out.append(Violation("lef_unknown_layer", f"{where}: layer {layer} is not in the technology LEF"))
        elif layer in above:
            kind = "lef_obs_above_metal1" if where == "OBS" else "lef_pin_above_metal1"
            out.append(Violation(kind, f"{where}: {layer} RECT {' '.join(_um(v) for v in r)}"))
    return out


# ---------------------------------------------------------------- cells

def check_cell(cell: str, out_dir=None, cell_dir=None, lef_path=None) -> list[Violation]:
    """Build the cell's GDS from its layout script and check it and its
    committed LEF: the commit's own (read from git, kit.committed_file; the
    work tree's copy is the one `make` rewrites), or `lef_path`, or with
    `cell_dir` (a copy of the cell's folder) the LEF in that folder."""
    from . import layout
    cdir = Path(cell_dir) if cell_dir else kit.cell_dir(cell)
    out_dir = Path(out_dir) if out_dir else kit.build_dir("templategate", cell)
    gds = layout.build(cell, cell_dir=cdir, out_dir=out_dir)
    tech = tech_lef()
    if lef_path is None:
        lef_path = cdir / f"{cell}.lef" if cell_dir else kit.committed_file(f"cells/{cell}/{cell}.lef")
    return check_gds(gds, cell, tech) + check_lef(lef_path, cell, tech)


def main(argv) -> int:
    if not argv:
        print("usage: python -m yokededge.templategate <cell> [...]", file=sys.stderr)
        return 2
    bad = 0
    for cell in argv:
        v = check_cell(cell)
        print(f"{cell}: {'template kept' if not v else f'{len(v)} violations'}")
        for x in v:
            print(f"  {x}")
        bad += bool(v)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

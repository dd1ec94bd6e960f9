"""One-page datasheet of a cell (the specification, section 6), written from its
committed views: device counts from the hand-written CDL, size from the LEF,
timing, capacitance and leakage from the Liberty files of the CI corners, and
the kit's sg13g2_dfrbpq_1 beside it at the same table point (interpolated in
the kit's Liberty), and the bench figures of the specification, section 5.3,
from the bench's committed JSON files (reports/bench/<cell>_<corner>.json,
written by `python -m yokededge.bench`), with the section 5.6 verdict read
from the kit flip-flop's files beside them.

Density (the specification, section 2.7): the cell's area (LEF SIZE) per
device (the total device count of its CDL) beside the kit's sg13g2_dfrbpq_1
and sg13g2_dlhq_1, their sizes read from the kit's cell LEF and their device
counts from the kit's CDL; the datasheet names the densest and the least dense
of them and says whether the cell stays within 2.6 um2 a device.

CLI: python -m yokededge.datasheet <cell>   (writes cells/<cell>/<cell>_datasheet.md
from the views in cells/<cell>/, as `make` leaves them).

The datasheet gate (tests/test_datasheet.py) writes the text afresh from the
views of the commit under test (taken from git into build/committed/, see
kit.committed_file) and compares it with the committed datasheet: the commit
must hold a datasheet written from its own views, whatever the build rewrote."""
import sys
from pathlib import Path

from . import kit, lef, liberty

KIT_FF = "sg13g2_dfrbpq_1"
SLEW, LOAD = liberty.SPEC_SLEW, liberty.SPEC_LOAD
KIT_DENSITY = ("sg13g2_dfrbpq_1", "sg13g2_dlhq_1")   # the kit's flip-flop and latch, section 2.7
DENSITY_LIMIT = 2.6   # um2 a device above which a cell says why (the specification, section 2.7)


class DatasheetError(RuntimeError):
    """A view the datasheet is written from is missing or does not read."""


def subckt_devices(cdl: Path, cell: str) -> int:
    """Devices of one flat subcircuit (`.SUBCKT cell` ... `.ENDS`), continuation
    lines joined: its MOS lines. Any other element (a called subcircuit, a
    diode, ...) raises: the count would not be the MOS count asked for."""
    lines, inside, defs = [], False, 0
    for ln in Path(cdl).read_text().splitlines():
        f = ln.split()
        if not f or f[0].startswith("*"):
            continue
        if f[0].startswith("+"):
            if inside and lines:
                lines[-1] += " " + ln.lstrip("+")
            continue
        if f[0].upper() == ".SUBCKT":
            inside = len(f) > 1 and f[1] == cell
            defs += inside
        elif f[0].upper() == ".ENDS":
            inside = False
        elif inside:
            lines.append(ln)
    if defs != 1:
        raise DatasheetError(f"{cdl}: .SUBCKT {cell} defined {defs} times")
    other = [ln.split()[0] for ln in lines if ln.split()[0][0].upper() != "M"]
    if other:
        raise DatasheetError(f"{cdl}: {cell} holds elements other than MOS devices: {other}")
    if not lines:
        raise DatasheetError(f"{cdl}: .SUBCKT {cell} holds no device")
    return len(lines)


def kit_cell_figures(name: str) -> dict:
    """{"w", "h" (nm), "devices"} of a kit cell: SIZE from the kit's cell LEF,
    devices from the kit's CDL."""
    macro = lef.read_lef(kit.kit_file(kit.STD_LEF))["macros"].get(name)
    if macro is None or macro["size"] is None:
        raise DatasheetError(f"the kit's LEF has no MACRO {name} with a SIZE")
    w, h = macro["size"]
    return {"w": w, "h": h, "devices": subckt_devices(kit.kit_file(kit.STD_CDL), name)}


def density(rows: dict) -> dict:
    """rows {name: {"w", "h" (nm), "devices"}} -> {"rows": {name: (area um2,
    um2 a device)}, "least": name of the fewest um2 a device (the densest),
    "most": name of the most}. A row with no device or no area raises."""
    out = {}
    for name, r in rows.items():
        if r["devices"] <= 0 or r["w"] <= 0 or r["h"] <= 0:
            raise DatasheetError(f"{name}: no area or no device ({r})")
        area = r["w"] * r["h"] / 1e6
        out[name] = (area, area / r["devices"])
    if not out:
        raise DatasheetError("no cell to compare")
    return {"rows": out, "least": min(out, key=lambda n: out[n][1]),
            "most": max(out, key=lambda n: out[n][1])}


def density_lines(cell: str, rows: dict, limit: float = DENSITY_LIMIT) -> list[str]:
    """The datasheet's density section: `cell` and the kit cells of `rows`."""
    d = density(rows)
    per = d["rows"]
    least, most = d["least"], d["most"]
    lines = ["| cell | devices | size (um) | area (um2) | um2 a device |", "|---|---|---|---|---|"]
    for name, r in rows.items():
        area, pd = per[name]
        lines.append(f"| {name} | {r['devices']} | {r['w'] / 1000:.2f} x {r['h'] / 1000:.2f} | "
                     f"{area:.2f} | {pd:.2f} |")
    cell_pd = per[cell][1]
    verdict = ("within" if cell_pd <= limit else "above") + \
        f" the {limit} um2 a device of the specification, section 2.7"
    lines += ["", f"Densest of these: {least} ({per[least][1]:.2f} um2 a device); least dense:",
              f"{most} ({per[most][1]:.2f} um2 a device). {cell} takes {cell_pd:.2f} um2 a device,",
              f"{cell_pd / per[least][1]:.2f} times the densest, {verdict}."]
    return lines


def cdl_counts(cdl: Path, cell: str) -> dict[str, int]:
    """Devices of the cell's own subcircuit and of each subcircuit it calls:
    {"total": n, "<subckt>": n, ...}; "total" counts the called ones too."""
    subs: dict[str, list[str]] = {}
    name = None
    for ln in Path(cdl).read_text().splitlines():
        f = ln.split()
        if not f or f[0].startswith("*"):
            continue
        if f[0].upper() == ".SUBCKT":
            name, subs[f[1]] = f[1], []
        elif f[0].upper() == ".ENDS":
            name = None
        elif name is not None:
            subs[name].append(f[0])
    if cell not in subs:
        raise DatasheetError(f"{cdl}: no .SUBCKT {cell}")

    def total(n, depth=0):
        if depth > 10:
            raise DatasheetError(f"{cdl}: subcircuits nest too deep")
        count = 0
        for inst in subs[n]:
            if inst[0].upper() == "M":
                count += 1
            elif inst[0].upper() == "X":
                line = next(ln for ln in Path(cdl).read_text().splitlines() if ln.split()[:1] == [inst])
                sub = [t for t in line.split() if "=" not in t][-1]
                if sub not in subs:
                    raise DatasheetError(f"{cdl}: {inst} calls unknown subcircuit {sub}")
                count += total(sub, depth + 1)
            else:
                raise DatasheetError(f"{cdl}: device {inst} of an unknown kind")
        return count

    out = {"total": total(cell)}
    for n in subs:
        if n != cell:
            out[n] = total(n)
    return out


def _timing(lib_text: str, cell: str) -> dict:
    cg = liberty.cell_group(liberty.parse(lib_text), cell)
    q, d, clk = liberty.pin(cg, "Q"), liberty.pin(cg, "D"), liberty.pin(cg, "CLK")
    out = {"area": float(cg.attr("area"))}
    for edge, tt in (("rising", "rising_edge"), ("falling", "falling_edge")):
        tg = liberty.timing(q, tt)
        for qd, table in (("rise", "cell_rise"), ("fall", "cell_fall")):
            out[f"clkq_{edge}_{qd}"] = liberty.table_value(tg, table, SLEW, LOAD)
        for qd, table in (("rise", "rise_transition"), ("fall", "fall_transition")):
            out[f"tran_{edge}_{qd}"] = liberty.table_value(tg, table, SLEW, LOAD)
    spec = liberty.specify_values(lib_text, cell)
    for kind in ("SETUP", "HOLD"):
        for edge, e in (("rising", "rise"), ("falling", "fall")):
            out[f"{kind.lower()}_{edge}"] = spec[f"t{kind}_{e}"]
    out["cap_clk"] = float(clk.attr("capacitance"))
    out["cap_d"] = float(d.attr("capacitance"))
    leak = [float(g.attr("value")) for g in cg.groups("leakage_power")]
    if not leak:
        raise DatasheetError(f"{cell}: no leakage_power groups")
    out["leak_min"], out["leak_max"] = min(leak), max(leak)
    out["leak_mean"] = liberty.mean(leak)
    return out


def _kit(corner: str) -> dict:
    cg = liberty.cell_in(kit.std_lib(kit.CORNERS[corner]["kit_lib"]).read_text(), KIT_FF)
    tg = liberty.timing(liberty.pin(cg, "Q"), "rising_edge")
    return {"area": float(cg.attr("area")),
            "clkq_rising_rise": liberty.table_interp(tg, "cell_rise", SLEW, LOAD),
            "clkq_rising_fall": liberty.table_interp(tg, "cell_fall", SLEW, LOAD)}


VIEWS = ("{cell}.cdl", "{cell}.lef") + tuple(f"{{cell}}_{c}.lib" for c in kit.CI_CORNERS)
BENCH_DIR = kit.ROOT / "reports" / "bench"


def committed_views(cell: str) -> Path:
    """The views the datasheet is written from, as committed (HEAD), in
    build/committed/HEAD/cells/<cell>/, the bench's JSON files of the cell and
    of the kit's flip-flop in its subfolder bench/; returns that folder."""
    paths = [kit.committed_file(f"cells/{cell}/{v.format(cell=cell)}") for v in VIEWS]
    bench = paths[0].parent / "bench"
    bench.mkdir(exist_ok=True)
    for name in (cell, KIT_FF):
        for c in kit.CI_CORNERS:
            rel = f"reports/bench/{name}_{c}.json"
            (bench / f"{name}_{c}.json").write_text(kit.committed_text(rel))
    return paths[0].parent


def bench_lines(cell: str, bench_dir: Path) -> list[str]:
    """The datasheet's bench section from the JSON files in bench_dir."""
    from . import benchreport, benchtruth   # they read the datasheet's kit figures: imported here
    try:
        res = benchreport.read_all(bench_dir)
    except benchreport.ReportError as e:
        raise DatasheetError(str(e)) from None
    for name in (cell, KIT_FF):
        for c in kit.CI_CORNERS:
            if (name, c) not in res or "error" in res[(name, c)]:
                raise DatasheetError(f"no bench figures of {name} at {c} in {bench_dir}: run `python -m yokededge.bench`")
    mine = [res[(cell, c)] for c in kit.CI_CORNERS]
    def fmt(x, f="{:.1f}"):
        if x is None:
            raise DatasheetError(f"{cell}: a bench figure of the datasheet is missing")
        return f.format(x)
    lines = ["Bench (the specification, section 5; `python -m yokededge.bench`, extracted netlist,",
             "sg13g2_buf_1 drivers, 11.5 fF): full figures in reports/" + cell + "_bench.md.", "",
             "| figure | " + " | ".join(kit.CI_CORNERS) + " |", "|---|" + "---|" * len(kit.CI_CORNERS)]

    def row(label, get, f="{:.1f}"):
        lines.append(f"| {label} | " + " | ".join(fmt(get(r), f) for r in mine) + " |")
    row("D-Q delay, mean of the minimum per edge and Q direction (ps)", lambda r: r["dq_mean_ps"])
    row("maximum data rate (Gb/s)", lambda r: r["rate"]["gbps"], "{:.3f}")
    row("  set by (stream/first edge)", lambda r: r["rate"]["set_by"], "{}")
    row("  maximum clock frequency (GHz)", lambda r: r["rate"]["f_clk_ghz"], "{:.3f}")
    row("power at activity 0.5, cell + local clock and data (uW)", lambda r: r["power"]["11001100"]["total_uw"], "{:.2f}")
    row("PDP at activity 0.5 (fJ)", lambda r: r["pdp_fj"], "{:.2f}")
    for p, a in (("00000000", "0"), ("11111111", "0"), ("11001100", "0.5"), ("10101010", "1")):
        row(f"energy per captured bit, {p} (a={a}) (fJ)", lambda r, p=p: r["power"][p]["energy_fj_per_bit"], "{:.2f}")
    try:
        rows = benchtruth.verdict({c: res[(KIT_FF, c)] for c in benchtruth.CORNERS},
                                  {c: benchtruth.kit_liberty_text(c) for c in benchtruth.CORNERS})
    except benchtruth.TruthError as e:
        raise DatasheetError(f"section 5.6 (bench truth) cannot be decided: {e}") from None
    met = all(r.ok for r in rows)
    worst = worst_truth(rows)
    lines += ["", ("Section 5.6 (bench truth) is met" if met else "Section 5.6 (bench truth) is NOT met") +
              f": on the kit's {KIT_FF} the bench's CLK-Q is at most {abs(worst.ratio - 1) * 100:.1f}% from the",
              f"kit's Liberty ({worst.corner}, Q {worst.qdir}); the limit is 10%." +
              ("" if met else " Until it is met these figures are not read as results.")]
    return lines


def worst_truth(rows):
    """The bench-truth row (section 5.6) farthest from the kit's Liberty, either
    way (the largest |ratio - 1|; ties by corner and Q direction)."""
    if not rows:
        raise DatasheetError("no bench-truth rows")
    return max(rows, key=lambda r: (abs(r.ratio - 1), r.corner, r.qdir))


def text(cell: str, cell_dir: Path | None = None) -> str:
    """The datasheet of `cell` from the views in cell_dir (default cells/<cell>/)
    and the bench's JSON files (cell_dir/bench/, default reports/bench/)."""
    d = Path(cell_dir) if cell_dir else kit.cell_dir(cell)
    bench_dir = (d / "bench") if cell_dir else BENCH_DIR
    counts = cdl_counts(d / f"{cell}.cdl", cell)
    macro = lef.read_lef(d / f"{cell}.lef")["macros"].get(cell)
    if macro is None:
        raise DatasheetError(f"{cell}.lef has no MACRO {cell}")
    w, h = macro["size"]
    corners = {c: _timing((d / f"{cell}_{c}.lib").read_text(), cell) for c in kit.CI_CORNERS}
    kits = {c: _kit(c) for c in kit.CI_CORNERS}
    core = ", ".join(f"{n}: {k}" for n, k in counts.items() if n != "total") or "none"
    ps = lambda x: f"{x * 1000:.1f}"   # ns -> ps
    lines = [f"# {cell}", "",
             f"Written by `python -m yokededge.datasheet {cell}` from the committed CDL, LEF and",
             "Liberty files; the timing figures are Liberty table entries (characterised on the",
             f"extracted netlist) at a CLK slew of {SLEW} ns (20-80%) and a Q load of {LOAD} pF.", "",
             "| item | value |", "|---|---|",
             f"| devices | {counts['total']} in the cell; its subcircuits: {core} |",
             f"| size | {w / 1000:.2f} x {h / 1000:.2f} um ({w * h / 1e6:.2f} um2), site yo_dh |",
             f"| pins | {', '.join(macro['pins'])} |", "",
             "Density: area per device beside the kit's flip-flop and latch (sizes from the",
             "kit's LEF, device counts from the kit's CDL).", "",
             *density_lines(cell, {cell: {"w": w, "h": h, "devices": counts["total"]},
                                   **{k: kit_cell_figures(k) for k in KIT_DENSITY}}), "",
             "| figure | " + " | ".join(kit.CI_CORNERS) + " |",
             "|---|" + "---|" * len(kit.CI_CORNERS)]
    rows = [("CLK rising to Q rise (ps)", "clkq_rising_rise", ps), ("CLK rising to Q fall (ps)", "clkq_rising_fall", ps),
            ("CLK falling to Q rise (ps)", "clkq_falling_rise", ps), ("CLK falling to Q fall (ps)", "clkq_falling_fall", ps),
            ("Q rise transition after CLK rising (ps)", "tran_rising_rise", ps),
            ("Q fall transition after CLK rising (ps)", "tran_rising_fall", ps),
            ("setup to CLK rising (ps)", "setup_rising", ps), ("setup to CLK falling (ps)", "setup_falling", ps),
            ("hold after CLK rising (ps)", "hold_rising", ps), ("hold after CLK falling (ps)", "hold_falling", ps),
            ("CLK capacitance (fF)", "cap_clk", lambda x: f"{x * 1000:.2f}"),
            ("D capacitance (fF)", "cap_d", lambda x: f"{x * 1000:.2f}"),
            ("leakage over input states, least / mean / most (nW)", None, None)]
    for label, key, fmt in rows:
        if key is None:
            vals = [f"{v['leak_min'] / 1000:.2f} / {v['leak_mean'] / 1000:.2f} / {v['leak_max'] / 1000:.2f}"
                    for v in corners.values()]
        else:
            vals = [fmt(v[key]) for v in corners.values()]
        lines.append(f"| {label} | " + " | ".join(vals) + " |")
    lines += ["", f"Beside it, the kit's {KIT_FF} (rising edge only, its Liberty interpolated at the same point):", "",
              "| figure | " + " | ".join(kit.CI_CORNERS) + " |", "|---|" + "---|" * len(kit.CI_CORNERS),
              "| CLK rising to Q rise (ps) | " + " | ".join(ps(k["clkq_rising_rise"]) for k in kits.values()) + " |",
              "| CLK rising to Q fall (ps) | " + " | ".join(ps(k["clkq_rising_fall"]) for k in kits.values()) + " |",
              f"| area (um2) | " + " | ".join(f"{k['area']:.2f}" for k in kits.values()) + " |",
              "", "Setup and hold are the larger of the D-rising and D-falling entries at the constraint",
              "table point nearest the slew above, for both D and CLK slews; a negative hold lets D",
              "change before the edge.", "", *bench_lines(cell, bench_dir), ""]
    return "\n".join(lines)


def write(cell: str) -> Path:
    out = kit.cell_dir(cell) / f"{cell}_datasheet.md"
    out.write_text(text(cell))
    return out


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: python -m yokededge.datasheet <cell> [...]")
    for c in sys.argv[1:]:
        print(f"datasheet {c}: wrote {write(c)}", flush=True)

"""Reports of the bench (the specification, sections 5.3, 5.6 and 10.1).

From the bench's figures (yokededge/bench.py) this writes
- reports/bench/<cell>_<corner>.json: the figures, rounded to 4 significant
  digits (committed; the ranking and the datasheets are written from these);
- reports/<cell>_bench.md: one cell's figures at every corner that has a
  JSON file, with the command that made them;
- reports/ranking.md: every topology with figures and the kit's
  sg13g2_dfrbpq_1, per corner, ranked by maximum data rate (highest first),
  with the ranks by PDP and by area (lowest first), the D-Q delay, energy per
  bit at the three activities and the maximum clock frequency; the section 5.6
  verdict at its head; the figures of "Study and Design of Low-Power CMOS
  Double Edge-Triggered Flip-Flop Circuit", section 4, Tables 2 and 3, printed
  beside as context (read from the reference text at run time, found by its
  title in the references' index), never as marks.

`python -m yokededge.benchreport` rewrites the two Markdown reports from the
JSON files in reports/bench/ (the bench itself calls `write`).
"""
import json
import re
import sys
from pathlib import Path

from . import benchtruth, datasheet, kit, lef
from .stimulus import PATTERNS

REPORTS = kit.ROOT / "reports"
JSON_DIR = REPORTS / "bench"
CORNER_ORDER = list(kit.CORNERS)
KIT_FF = benchtruth.KIT_FF
YU_TITLE = "Study and Design of Low-Power CMOS Double Edge-Triggered Flip-Flop Circuit"
# The figures of that paper's section 2 and 3 that its Tables 2 and 3 name:
# Fig. 1 the conventional single-edge flip-flop, Fig. 2 Hossain et al., Fig. 3
# Kuo et al., Fig. 4 Pedram et al., Fig. 5 the paper's own DETFF.
PAPER_FIGURES = {"yo_setff_1": "Fig. 1", "yo_detff_hossain16_1": "Fig. 2", "yo_detff_kuo14_1": "Fig. 3",
                 "yo_detff_pedram16_1": "Fig. 4", "yo_detff_yu12_1": "Fig. 5"}


class ReportError(RuntimeError):
    """A figure the report needs is missing or does not read."""


# ---------------------------------------------------------------- JSON

def _round(x):
    if isinstance(x, float):
        return float(f"{x:.4g}")
    if isinstance(x, dict):
        return {k: _round(v) for k, v in x.items()}
    if isinstance(x, list):
        return [_round(v) for v in x]
    return x


KEEP = ("command", "cell", "corner", "kind", "vdd", "load_ff", "clkq_ps", "clk_slew_ps", "dq_ps", "dq_at_ps",
        "dq_mean_ps", "power", "pdp_fj", "rate")


def committed_form(res: dict) -> dict:
    """The figures as committed: machine-dependent fields dropped, 4 significant digits."""
    missing = [k for k in KEEP if k not in res]
    if missing:
        raise ReportError(f"bench figures lack {missing}")
    return _round({k: res[k] for k in KEEP})


def json_path(cell: str, corner: str, folder: Path = JSON_DIR) -> Path:
    return Path(folder) / f"{cell}_{corner}.json"


def read_all(folder: Path = JSON_DIR) -> dict:
    """{(cell, corner): figures} of every JSON file in folder."""
    out = {}
    for p in sorted(Path(folder).glob("*.json")):
        try:
            res = json.loads(p.read_text())
            key = (res["cell"], res["corner"])
            if "error" not in res and set(KEEP) - set(res):
                raise KeyError(f"figures {sorted(set(KEEP) - set(res))}")
        except (ValueError, KeyError, TypeError) as e:
            raise ReportError(f"{p}: not a bench figures file ({e})") from None
        if p.name != f"{key[0]}_{key[1]}.json":
            raise ReportError(f"{p}: holds {key}")
        out[key] = res
    return out


# ---------------------------------------------------------------- area

def area(cell: str, cells_dir: Path | None = None) -> tuple[float, int]:
    """(area um2, devices): a project cell from its LEF SIZE and CDL, the kit's from the kit's."""
    if cell == KIT_FF:
        f = datasheet.kit_cell_figures(cell)
        return f["w"] * f["h"] / 1e6, f["devices"]
    d = Path(cells_dir) if cells_dir else kit.cell_dir(cell)
    macro = lef.read_lef(d / f"{cell}.lef")["macros"].get(cell)
    if macro is None or macro["size"] is None:
        raise ReportError(f"{cell}.lef has no MACRO {cell} with a SIZE")
    w, h = macro["size"]
    return w * h / 1e6, datasheet.cdl_counts(d / f"{cell}.cdl", cell)["total"]


# ---------------------------------------------------------------- the paper's tables

def reference_text(title: str = YU_TITLE) -> str:
    """A reference's text, found by its title in the references' index."""
    refs = kit.ROOT.parent / "shared" / "references"
    index = refs / "INDEX.md"
    if not index.is_file():
        raise ReportError(f"the references' index is missing: {index}")
    for line in index.read_text().splitlines():
        f = [x.strip() for x in line.strip().strip("|").split("|")]
        if len(f) >= 3 and f[0] == title:
            path = refs / f[2].strip("`")
            if not path.is_file():
                raise ReportError(f"the reference '{title}' is listed but missing")
            return path.read_text()
    raise ReportError(f"the reference '{title}' is not in the index")


def paper_tables(text: str) -> dict:
    """{"Fig. N": {"devices", "dq_ps", "power_uw", "pdp_fj", "power_by_pattern": {pattern: uW}}}
    from section 4, Tables 2 and 3. A table that does not read is an error."""
    def rows_after(head: str, n: int) -> dict:
        i = text.find(head)
        if i < 0:
            raise ReportError(f"'{head}' not found in the reference")
        out = {}
        for line in text[i:].splitlines()[1:40]:
            if "TABLE" in line.upper():
                break   # the next table
            f = [x.strip() for x in line.strip().strip("|").split("|")]
            if f and re.fullmatch(r"Fig\. \d", f[0]):
                vals = [float(x) for x in f[1:] if x]
                if len(vals) != n:
                    raise ReportError(f"{head}: row {f[0]} has {len(vals)} numbers, expected {n}")
                out[f[0]] = vals
        if len(out) != 5:
            raise ReportError(f"{head}: read {len(out)} rows, expected 5")
        return out
    t2 = rows_after("TABLE 2", 4)
    t3 = rows_after("TABLE 3", 4)
    out = {}
    for fig, (n, dq, p, pdp) in t2.items():
        out[fig] = {"devices": int(n), "dq_ps": dq, "power_uw": p, "pdp_fj": pdp,
                    "power_by_pattern": dict(zip(PATTERNS, t3[fig]))}
    return out


# ---------------------------------------------------------------- ranking

def order(rows: list[dict], key: str, highest_first: bool) -> list[str]:
    """Cell names ranked by rows[i][key]; rows without the figure come last, by name."""
    have = [r for r in rows if r.get(key) is not None]
    rest = sorted(r["cell"] for r in rows if r.get(key) is None)
    sign = -1 if highest_first else 1
    return [r["cell"] for r in sorted(have, key=lambda r: (sign * r[key], r["cell"]))] + rest


def ranking_rows(results: dict, corner: str, cells_dir=None) -> list[dict]:
    rows = []
    for (cell, c), res in sorted(results.items()):
        if c != corner or "error" in res:
            continue
        a, n = area(cell, (Path(cells_dir) / cell) if cells_dir and cell != KIT_FF else None)
        p = res["power"]
        rows.append({"cell": cell, "kind": res["kind"], "gbps": res["rate"].get("gbps"),
                     "f_clk_ghz": res["rate"].get("f_clk_ghz"), "set_by": res["rate"].get("set_by"),
                     "pdp_fj": res["pdp_fj"], "area_um2": a, "devices": n, "dq_ps": res["dq_mean_ps"],
                     "e0": (p["00000000"]["energy_fj_per_bit"], p["11111111"]["energy_fj_per_bit"]),
                     "e05": p["11001100"]["energy_fj_per_bit"], "e1": p["10101010"]["energy_fj_per_bit"],
                     "power_uw": p["11001100"]["total_uw"],
                     "captured": all(p[k]["captured"] for k in PATTERNS)})
    return rows


def _f(x, fmt="{:.1f}"):
    """A figure as text; a missing figure is an error, never a word in its place."""
    if x is None:
        raise ReportError("a figure of the ranking is missing")
    return fmt.format(x)


def ranking(results: dict, cells_dir=None, paper: dict | None = None) -> str:
    corners = [c for c in CORNER_ORDER if any(k[1] == c for k in results)]
    lines = ["# Ranking of the topologies (the specification, section 10.1)", "",
             "Written by `python -m yokededge.benchreport` from reports/bench/*.json, the bench's",
             "figures (`python -m yokededge.bench`, the specification, section 5; CI runs typ and",
             "slow, `make corners` adds the others). Ranked by maximum data rate (highest first);",
             "the ranks by PDP (D-Q delay times power at activity 0.5) and by area (lowest first)",
             "beside it. Area from the LEF (the kit's from its LEF), devices from the CDL.", ""]
    kit_rows = {c: results[(KIT_FF, c)] for c in benchtruth.CORNERS if (KIT_FF, c) in results}
    lines += ["## Bench truth (the specification, section 5.6)", ""]
    try:
        truth = benchtruth.verdict(kit_rows, {c: benchtruth.kit_liberty_text(c) for c in benchtruth.CORNERS})
        met = all(r.ok for r in truth)
        lines += benchtruth.lines(truth) + [""]
        if met:
            lines += ["The bench meets section 5.6: its CLK-Q on the kit's flip-flop lies within 10% of the",
                      "kit's Liberty at typ and slow."]
        else:
            lines += ["NOT MET: the bench's CLK-Q on the kit's flip-flop (extracted by Magic with its coupling",
                      "capacitance) is more than 10% from the kit's Liberty in a row above. Until it is met,",
                      "no DETFF figure below is read as a result (section 5.6); see UNMET.md for the reason."]
    except benchtruth.TruthError as e:
        lines += [f"Not decided: {e}. Until it is, no DETFF figure below is read as a result."]
    for corner in corners:
        rows = ranking_rows(results, corner, cells_dir)
        by_rate = order(rows, "gbps", True)
        rank_pdp = {c: i + 1 for i, c in enumerate(order(rows, "pdp_fj", False))}
        rank_area = {c: i + 1 for i, c in enumerate(order(rows, "area_um2", False))}
        cfg = kit.CORNERS[corner]
        lines += ["", f"## {corner} ({cfg['mos']}, {cfg['vdd']} V, {cfg['temp']} C, kit typical RC)", "",
                  "| rank | cell | kind | max data rate (Gb/s) | set by | max clock (GHz) | PDP (fJ) | rank by PDP "
                  "| area (um2) | rank by area | devices | D-Q (ps) | energy/bit a=0: 00000000 / 11111111 (fJ) "
                  "| a=0.5 (fJ) | a=1 (fJ) | captures every bit at 1 Gb/s |",
                  "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
        by = {r["cell"]: r for r in rows}
        failed = sorted((k[0], r["error"]) for k, r in results.items() if k[1] == corner and "error" in r)
        for i, c in enumerate(by_rate, 1):
            r = by[c]
            lines.append(f"| {i} | {c} | {r['kind']} | {_f(r['gbps'], '{:.2f}')} | {_f(r['set_by'], '{}')} | "
                         f"{_f(r['f_clk_ghz'], '{:.2f}')} | {r['pdp_fj']:.2f} | {rank_pdp[c]} | {r['area_um2']:.2f} | "
                         f"{rank_area[c]} | {r['devices']} | {r['dq_ps']:.1f} | {r['e0'][0]:.2f} / {r['e0'][1]:.2f} | "
                         f"{r['e05']:.2f} | {r['e1']:.2f} | {'yes' if r['captured'] else 'no'} |")
        if failed:
            lines += [""] + [f"No figures of {c} at {corner}: the bench failed: {why}" for c, why in failed]
    lines += ["", "## The paper's figures, as context (never marks)", "",
              f"\"{YU_TITLE}\",",
              "section 4, Table 2 (data sequence 11001100) and Table 3 (power at activities 0, 0.5 and 1),",
              "read from the reference text; 0.18 um at 1.8 V, a process that is not on this machine.",
              "Only the topologies built here are shown.", "",
              "| cell | paper's figure | devices | D-Q (ps) | power a=0.5 (uW) | PDP (fJ) | power 00000000 / 11111111 / 11001100 / 10101010 (uW) |",
              "|---|---|---|---|---|---|---|"]
    paper = paper if paper is not None else paper_tables(reference_text())
    for cell in sorted({k[0] for k in results}):
        fig = PAPER_FIGURES.get(cell)
        if fig is None:
            continue
        p = paper[fig]
        pw = " / ".join(f"{p['power_by_pattern'][k]:.2f}" for k in PATTERNS)
        lines.append(f"| {cell} | {fig} | {p['devices']} | {p['dq_ps']:.0f} | {p['power_uw']:.2f} | "
                     f"{p['pdp_fj']:.2f} | {pw} |")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- one cell

def cell_report(cell: str, results: dict) -> str:
    failed = [(c, results[(cell, c)]) for c in CORNER_ORDER if (cell, c) in results and "error" in results[(cell, c)]]
    corners = [c for c in CORNER_ORDER if (cell, c) in results and "error" not in results[(cell, c)]]
    if not corners:
        raise ReportError(f"no bench figures of {cell}")
    kind = results[(cell, corners[0])]["kind"]
    edges = ["rise", "fall"] if kind == "detff" else ["rise"]
    head = "| figure | " + " | ".join(corners) + " |"
    sep = "|---|" + "---|" * len(corners)
    R = [results[(cell, c)] for c in corners]
    lines = [f"# Bench of {cell} (the specification, section 5)", "",
             f"Made by the command in the row 'made by' (figures in reports/bench/{cell}_<corner>.json); extracted",
             "netlist (Magic, the kit's typical RC), Q loaded with 11.5 fF, CLK and D driven through the",
             "kit's sg13g2_buf_1 from a separate supply. Delays 50% to 50%, slews 20-80%.", "", head, sep]

    def row(label, get, fmt="{:.1f}"):
        vals = []
        for r in R:
            try:
                v = get(r)
            except (KeyError, TypeError):
                v = None
            vals.append(_f(v, fmt))
        lines.append(f"| {label} | " + " | ".join(vals) + " |")

    row("made by", lambda r: f"`{r['command']}`", "{}")
    for e in edges:
        for q in ("rise", "fall"):
            row(f"CLK {e} to Q {q} (ps)", lambda r, e=e, q=q: r["clkq_ps"][e][q])
        row(f"CLK {e} slew at the pin (ps)", lambda r, e=e: r["clk_slew_ps"][e])
    for e in edges:
        for q in ("rise", "fall"):
            row(f"minimum D-Q, {e} edge, Q {q} (ps)", lambda r, e=e, q=q: r["dq_ps"][e][q])
            row(f"  D arrival there, before the edge (ps)", lambda r, e=e, q=q: r["dq_at_ps"][e][q])
    row("D-Q delay, the mean (ps)", lambda r: r["dq_mean_ps"])
    for p in PATTERNS:
        a = PATTERNS[p]
        row(f"power {p} (a={a:g}): cell / local clock and data / total (uW)",
            lambda r, p=p: "{:.2f} / {:.2f} / {:.2f}".format(r["power"][p]["cell_uw"], r["power"][p]["drive_uw"],
                                                              r["power"][p]["total_uw"]), "{}")
        row(f"energy per captured bit {p} (fJ)", lambda r, p=p: r["power"][p]["energy_fj_per_bit"], "{:.2f}")
        row(f"every bit of the {p} run captured", lambda r, p=p: "yes" if r["power"][p]["captured"] else "no", "{}")
    row("PDP at a=0.5 (fJ)", lambda r: r["pdp_fj"], "{:.2f}")
    row("maximum data rate (Gb/s)", lambda r: r["rate"]["gbps"], "{:.3f}")
    row("  its bit period (ps); bisection step (ps)",
        lambda r: f"{r['rate']['bit_ps']:.1f}; {r['rate']['step_ps']:.2f}", "{}")
    row("  set by (stream/first edge)", lambda r: r["rate"]["set_by"], "{}")
    row("  maximum clock frequency (GHz)", lambda r: r["rate"]["f_clk_ghz"], "{:.3f}")
    streams = sorted(R[0]["rate"]["per_stream_bit_ps"])
    for s in streams:
        row(f"  shortest passing bit period, {s} (ps)", lambda r, s=s: r["rate"]["per_stream_bit_ps"][s])
    row("  longer periods checked (1.02 to 2.5 x), all pass",
        lambda r: f"{sum(ch['pass'] for ch in r['rate']['checks'])} of {len(r['rate']['checks'])}", "{}")
    for c, r in failed:
        lines += ["", f"No figures at {c} (`{r['command']}`): the bench failed: {r['error']}"]
    notes = [f"{c}: {r['rate']['note']}" for c, r in zip(corners, R) if r["rate"].get("note")]
    if notes:
        lines += ["", "Not captured: " + "; ".join(notes) + "."]
    if cell == KIT_FF:
        lines += ["", "Section 5.6, the kit's Liberty at the measured CLK slew and 11.5 fF:", ""]
        try:
            rows = benchtruth.verdict({c: results[(cell, c)] for c in benchtruth.CORNERS if (cell, c) in results},
                                      {c: benchtruth.kit_liberty_text(c) for c in benchtruth.CORNERS})
        except benchtruth.TruthError as e:
            raise ReportError(f"section 5.6 cannot be decided: {e}") from None
        lines += benchtruth.lines(rows)
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- writing

def write(results: dict, command: str, errors: dict | None = None) -> list[Path]:
    """Write the JSON files of `results` (and of each failed session, its
    reason in place of figures), then every cell report and the ranking from
    all JSON files in reports/bench/."""
    JSON_DIR.mkdir(parents=True, exist_ok=True)
    for (cell, corner), why in (errors or {}).items():
        json_path(cell, corner).write_text(json.dumps({"cell": cell, "corner": corner, "command": command,
                                                       "error": why}, indent=1, sort_keys=True) + "\n")
    for (cell, corner), res in results.items():
        form = committed_form(dict(res, command=command))
        json_path(cell, corner).write_text(json.dumps(form, indent=1, sort_keys=True) + "\n")
    return write_reports()


def write_reports() -> list[Path]:
    allres = read_all()
    out = []
    for cell in sorted({k[0] for k in allres}):
        p = REPORTS / f"{cell}_bench.md"
        p.write_text(cell_report(cell, allres))
        out.append(p)
    p = REPORTS / "ranking.md"
    p.write_text(ranking(allres))
    out.append(p)
    for p in out:
        print(f"benchreport: wrote {p.relative_to(kit.ROOT)}", flush=True)
    return out


if __name__ == "__main__":
    write_reports()

"""Bench truth (the specification, section 5.6): the bench, run on the kit's
sg13g2_dfrbpq_1 (RESET_B tied to VDD, extracted from the kit's GDS by the
project's extractor), gives CLK-Q delays within 10% of the kit's typ and slow
Liberty, interpolated at the CLK slew the bench measured at the cell's pin and
the bench's 11.5 fF load.

`verdict(results, libs)` takes the bench's figures per corner and the kit's
Liberty text per corner and returns one row per corner and Q direction (the
kit's flip-flop captures on the rising edge only); the gate passes only if
every row is within LIMIT. A missing corner, a Liberty that does not parse,
lacks the cell or its rising_edge arc, or a slew outside the table's index
range is an error, never a pass.
"""
from dataclasses import dataclass

from . import kit, liberty

KIT_FF = "sg13g2_dfrbpq_1"
LIMIT = 0.10          # the specification, section 5.6
LOAD_PF = 0.0115      # section 5.2
CORNERS = tuple(c for c in kit.CI_CORNERS if kit.CORNERS[c]["kit_lib"])


class TruthError(RuntimeError):
    """The gate could not be decided."""


@dataclass
class Row:
    corner: str
    qdir: str
    slew_ps: float
    bench_ps: float
    liberty_ps: float

    @property
    def ratio(self) -> float:
        return self.bench_ps / self.liberty_ps

    @property
    def ok(self) -> bool:
        return abs(self.ratio - 1) <= LIMIT


def kit_cell(lib_text: str, cell: str = KIT_FF) -> liberty.Group:
    """The cell group of `cell` in a kit Liberty text."""
    try:
        return liberty.cell_in(lib_text, cell)
    except liberty.LibertyError as e:
        raise TruthError(f"the kit's Liberty, cell {cell}: {e}") from None


def liberty_clkq(lib_text: str, slew_ps: float, load_pf: float = LOAD_PF) -> dict:
    """{"rise", "fall"}: the kit flip-flop's rising_edge CLK-to-Q cell_rise and
    cell_fall (ps) at CLK slew slew_ps and load load_pf."""
    try:
        tg = liberty.timing(liberty.pin(kit_cell(lib_text), "Q"), "rising_edge")
        return {q: liberty.table_interp(tg, f"cell_{q}", slew_ps / 1000, load_pf) * 1000 for q in ("rise", "fall")}
    except liberty.LibertyError as e:
        raise TruthError(f"the kit's Liberty: {e}") from None


def kit_liberty_text(corner: str) -> str:
    name = kit.CORNERS[corner]["kit_lib"]
    if not name:
        raise TruthError(f"corner {corner} has no kit Liberty (the specification, section 1.3)")
    return kit.std_lib(name).read_text()


def verdict(results: dict, libs: dict) -> list[Row]:
    """results {corner: bench figures of the kit's flip-flop}; libs {corner:
    Liberty text}. One Row per corner and Q direction."""
    rows = []
    for corner in CORNERS:
        res = results.get(corner)
        if res is None:
            raise TruthError(f"no bench figures of {KIT_FF} at {corner}")
        if res.get("cell") != KIT_FF or res.get("corner") != corner:
            raise TruthError(f"bench figures at {corner} are of {res.get('cell')} {res.get('corner')}")
        if abs(res.get("load_ff", 0) - LOAD_PF * 1000) > 1e-9:
            raise TruthError(f"the bench's load {res.get('load_ff')} fF is not {LOAD_PF * 1000} fF")
        if corner not in libs:
            raise TruthError(f"no kit Liberty for {corner}")
        try:
            slew = float(res["clk_slew_ps"]["rise"])
            bench = {q: float(res["clkq_ps"]["rise"][q]) for q in ("rise", "fall")}
        except (KeyError, TypeError, ValueError):
            raise TruthError(f"bench figures at {corner} lack the rising-edge CLK-Q or CLK slew") from None
        lib = liberty_clkq(libs[corner], slew)
        rows += [Row(corner, q, slew, bench[q], lib[q]) for q in ("rise", "fall")]
    return rows


def lines(rows: list[Row]) -> list[str]:
    out = ["| corner | Q | CLK slew at pin (ps) | bench CLK-Q (ps) | kit Liberty (ps) | bench / Liberty | within 10% |",
           "|---|---|---|---|---|---|---|"]
    for r in rows:
        out.append(f"| {r.corner} | {r.qdir} | {r.slew_ps:.1f} | {r.bench_ps:.1f} | {r.liberty_ps:.1f} | "
                   f"{r.ratio:.3f} | {'yes' if r.ok else 'no'} |")
    return out

"""Liberty for the project's double-edge-triggered flip-flops: writer, a
strict reader, the regeneration check of the specification, section 7.5, and
the Verilog specify block taken from the Liberty (section 6).

The cell has no `ff` group: Yosys reads a flip-flop's `clocked_on_also` as a
plain positive-edge flop and would map single-edge registers onto the DETFF
(the specification, section 6.2). OpenSTA times the cell from its arcs alone:
`rising_edge` and `falling_edge` CLK-to-Q arcs and setup/hold checks for both
CLK edges.

Tolerance of the regeneration check ("within 1% (or 0.5 ps)", section 7.5),
read as: a committed number c passes against the regenerated number r when
|c - r| <= 1% of |r|, or, for a time (ns), when |c - r| <= 0.0005 ns; either
one is enough. Capacitance, leakage, area and all other numbers have the 1%
test alone. Names, strings and the shape of every group must be equal."""
import re
import sys
from pathlib import Path

REL_TOL = 0.01          # 1% of the regenerated value
ABS_TOL_NS = 0.0005     # 0.5 ps, for times
BENCH_REL, BENCH_ABS_NS = 0.05, 0.002   # independent bench: 5% or 2 ps, the larger
# The attributes that hold characterised figures (table values, pin
# capacitances, leakage): compared within the tolerance. Every other number
# (table indices, units, thresholds, operating conditions, area) must be equal.
FIGURE_ATTRS = {"values", "value", "capacitance", "rise_capacitance", "fall_capacitance",
                "cell_leakage_power"}
TIME_TABLES = {"cell_rise", "cell_fall", "rise_transition", "fall_transition",
               "rise_constraint", "fall_constraint"}
SPEC_BEGIN = "// specify from Liberty: begin"
SPEC_END = "// specify from Liberty: end"
SPEC_SLEW, SPEC_LOAD = 0.15, 0.0115      # table point of the specify delays
SPEC_CORNER = "typ"


class LibertyError(RuntimeError):
    """A Liberty file that cannot be read, or that differs from its regeneration."""


# ---------------------------------------------------------------- min / max / mean

def worst(values) -> float:
    """The largest (worst-case) of a set of figures: pin capacitance, setup, hold."""
    values = list(values)
    if not values:
        raise LibertyError("worst() of nothing")
    return max(values)


def mean(values) -> float:
    values = list(values)
    if not values:
        raise LibertyError("mean() of nothing")
    return sum(values) / len(values)


def tolerance(regen: float, is_time: bool) -> float:
    """Allowed |committed - regenerated|: 1% of |regen|, or 0.5 ps for a time
    if that is larger (either condition passes)."""
    rel = REL_TOL * abs(regen)
    return max(rel, ABS_TOL_NS) if is_time else rel


def within(committed: float, regen: float, is_time: bool) -> bool:
    return abs(committed - regen) <= tolerance(regen, is_time)


def bench_within(measured: float, table: float) -> bool:
    """Independent bench against its table entry: 5% or 2 ps, whichever is larger."""
    return abs(measured - table) <= max(BENCH_REL * abs(table), BENCH_ABS_NS)


# ---------------------------------------------------------------- writer

def _num(x: float) -> str:
    return f"{x:.6g}"


def _row(xs) -> str:
    return ", ".join(_num(float(x)) for x in xs)


def _table(ind: str, name: str, template: str, idx1, idx2, values) -> list[str]:
    out = [f"{ind}{name} ({template}) {{",
           f'{ind}  index_1 ("{_row(idx1)}");',
           f'{ind}  index_2 ("{_row(idx2)}");',
           f"{ind}  values ( \\"]
    rows = [f'{ind}    "{_row(r)}"' for r in values]
    out.append(", \\\n".join(rows) + " \\")
    out += [f"{ind}  );", f"{ind}}}"]
    return out


def lib_name(cell: str, corner: str) -> str:
    return f"{cell}_{corner}"


def write(data: dict) -> str:
    """Liberty text from charlib.characterise() output."""
    cell, corner = data["cell"], data["corner"]
    vdd, temp = data["vdd"], data["temp"]
    slews, loads, cs = data["slews"], data["loads"], data["con_slews"]
    oc = f"yo_{corner}_{str(vdd).replace('.', 'p')}V_{str(temp).replace('-', 'm')}C"
    dt, ct = f"yo_delay_{len(slews)}x{len(loads)}", f"yo_constraint_{len(cs)}x{len(cs)}"
    pt, pp = f"yo_power_{len(slews)}x{len(loads)}", f"yo_passive_{len(slews)}"
    mt = f"yo_mpw_{len(slews)}"
    power = data["power"]
    L = [
        "/* yokededge: Liberty of one double-edge-triggered flip-flop, written by",
        "   yokededge.liberty from ngspice runs of yokededge.charlib",
        f"   (netlist: {data['source']}; corner {corner} of the specification, section 1.3).",
        "   No ff group: see yokededge/liberty.py and the specification, section 6.2.",
        "   Table sizes and indices are those of the specification, section 6.1.",
        "   Internal power: energy per event in pJ (1 V x 1 V x 1 pF); the Q tables leave",
        "   out the C*VDD^2 that VDD gives the load on a Q rise. Leakage: VDD power per",
        "   (CLK, D, Q) state after a 1 us hold; where the state keeps a low level on a",
        "   node that only a pass device drives, the current still drifts at 1 us. */",
        f"library ({lib_name(cell, corner)}) {{",
        f'  comment : "yokededge DETFF cells, characterised on the {data["source"]} netlist";',
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0.006;",
        "  default_input_pin_cap : 0.006;",
        "  default_max_transition : " + _num(max(slews)) + ";",
        "  default_output_pin_cap : 0;",
        "  input_threshold_pct_fall : 50;",
        "  input_threshold_pct_rise : 50;",
        "  nom_process : 1;",
        f"  nom_temperature : {_num(temp)};",
        f"  nom_voltage : {_num(vdd)};",
        "  output_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  slew_derate_from_library : 1;",
        "  slew_lower_threshold_pct_fall : 20;",
        "  slew_lower_threshold_pct_rise : 20;",
        "  slew_upper_threshold_pct_fall : 80;",
        "  slew_upper_threshold_pct_rise : 80;",
        f"  operating_conditions ({oc}) {{",
        "    process : 1;",
        f"    temperature : {_num(temp)};",
        f"    voltage : {_num(vdd)};",
        "  }",
        f"  default_operating_conditions : {oc};",
        f"  lu_table_template ({dt}) {{",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{_row(slews)}");',
        f'    index_2 ("{_row(loads)}");',
        "  }",
        f"  lu_table_template ({ct}) {{",
        "    variable_1 : constrained_pin_transition;",
        "    variable_2 : related_pin_transition;",
        f'    index_1 ("{_row(cs)}");',
        f'    index_2 ("{_row(cs)}");',
        "  }",
        f"  lu_table_template ({mt}) {{",
        "    variable_1 : constrained_pin_transition;",
        f'    index_1 ("{_row(slews)}");',
        "  }",
        f"  power_lut_template ({pt}) {{",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{_row(slews)}");',
        f'    index_2 ("{_row(loads)}");',
        "  }",
        f"  power_lut_template ({pp}) {{",
        "    variable_1 : input_transition_time;",
        f'    index_1 ("{_row(slews)}");',
        "  }",
        f"  cell ({cell}) {{",
        f"    area : {_num(data['area'])};",
        f"    cell_leakage_power : {_num(mean(data['leakage'].values()))};",
    ]
    for (c, d, q), v in sorted(data["leakage"].items()):
        when = "&".join(("" if b else "!") + n for n, b in (("CLK", c), ("D", d), ("Q", q)))
        L += ["    leakage_power () {", f"      value : {_num(v)};", f'      when : "{when}";', "    }"]
    caps = data["caps"]

    def pin_caps(pin):
        r, f = worst(caps[(pin, "rise")]), worst(caps[(pin, "fall")])
        return [f"      capacitance : {_num(worst([r, f]))};",
                f"      rise_capacitance : {_num(r)};",
                f"      fall_capacitance : {_num(f)};"]

    L += ["    pin (CLK) {", "      direction : input;", "      clock : true;"]
    L += pin_caps("CLK")
    L += ["      timing () {", '        related_pin : "CLK";', "        timing_type : min_pulse_width;"]
    def table_1d(name, template, values):
        return [f"        {name} ({template}) {{", f'          index_1 ("{_row(slews)}");',
                f'          values ("{_row(values)}");', "        }"]

    for high in (True, False):
        L += table_1d(f"{'rise' if high else 'fall'}_constraint", mt, data["mpw"][high])
    L += ["      }"]
    L += ["      internal_power () {"]
    for cr in (True, False):
        L += table_1d(f"{'rise' if cr else 'fall'}_power", pp, power[("CLK", cr)])
    L += ["      }"]
    L += ["    }", "    pin (D) {", "      direction : input;"]
    L += pin_caps("D")
    L += [f"      /* internal power at D slew {_num(data['d_slew'])} ns */",
          "      internal_power () {"]
    for dr in (True, False):
        L += [f"        {'rise' if dr else 'fall'}_power (scalar) {{",
              f'          values ("{_num(power[("D", dr)])}");',
              "        }"]
    L += ["      }"]
    for kind in ("setup", "hold"):
        for clk_rise in (True, False):
            L += ["      timing () {", '        related_pin : "CLK";',
                  f"        timing_type : {kind}_{'rising' if clk_rise else 'falling'};"]
            for d_rise in (True, False):
                t = data["constraint"][(kind, clk_rise, d_rise)]
                L += _table("        ", "rise_constraint" if d_rise else "fall_constraint",
                            ct, cs, cs, t)
            L += ["      }"]
    L += ["    }", "    pin (Q) {", "      direction : output;"]
    for clk_rise in (True, False):
        L += ["      timing () {", '        related_pin : "CLK";',
              "        timing_sense : non_unate;",
              f"        timing_type : {'rising_edge' if clk_rise else 'falling_edge'};"]
        for q_rise in (True, False):
            dly = data["delay"][(clk_rise, q_rise)]
            tr = data["delay"][(clk_rise, q_rise, "tr")]
            L += _table("        ", "cell_rise" if q_rise else "cell_fall", dt, slews, loads, dly)
            L += _table("        ", "rise_transition" if q_rise else "fall_transition",
                        dt, slews, loads, tr)
        L += ["      }"]
    L += ["      internal_power () {", '        related_pin : "CLK";']
    for qr in (True, False):
        L += _table("        ", "rise_power" if qr else "fall_power", pt, slews, loads,
                    power[("Q", qr)])
    L += ["      }"]
    L += ["    }", "  }", "}", ""]
    return "\n".join(L)


# ---------------------------------------------------------------- reader

_TOKEN = re.compile(r'\s+|/\*.*?\*/|\\\n|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+', re.S)


class Group:
    def __init__(self, name: str, args: list[str]):
        self.name, self.args = name, args
        self.items: list = []   # ("attr", name, value) | ("complex", name, args) | ("group", Group)

    def groups(self, name: str) -> list["Group"]:
        return [it[1] for it in self.items if it[0] == "group" and it[1].name == name]

    def attr(self, name: str):
        for it in self.items:
            if it[0] in ("attr", "complex") and it[1] == name:
                return it[2]
        raise LibertyError(f"{self.name} ({', '.join(self.args)}) has no attribute {name}")


def _tokens(text: str) -> list[str]:
    out, pos = [], 0
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if not m:
            raise LibertyError(f"unreadable text at offset {pos}: {text[pos:pos + 40]!r}")
        tok = m.group(0)
        pos = m.end()
        if tok.isspace() or tok.startswith("/*") or tok == "\\\n":
            continue
        if tok.startswith("/*"):
            continue
        out.append(tok)
    return out


def parse(text: str) -> Group:
    """Read a Liberty file into groups; anything malformed or cut off is an error."""
    if "/*" in text and text.count("/*") != text.count("*/"):
        raise LibertyError("unterminated comment")
    toks = _tokens(text)
    pos = 0

    def need(i):
        if i >= len(toks):
            raise LibertyError("file ends inside a group or statement (truncated?)")
        return toks[i]

    def args_at(i):
        if need(i) != "(":
            raise LibertyError(f"expected '(' at token {i}, got {need(i)!r}")
        i += 1
        args, cur = [], []
        while need(i) != ")":
            t = need(i)
            if t == ",":
                args.append(" ".join(cur))
                cur = []
            elif t in ("{", "}", ";", ":", "("):
                raise LibertyError(f"unexpected {t!r} in an argument list")
            else:
                cur.append(t)
            i += 1
        if cur or args:
            args.append(" ".join(cur))
        return [a.strip('"') for a in args], i + 1

    def body(group, i):
        while True:
            t = need(i)
            if t == "}":
                return i + 1
            name = t
            if not re.fullmatch(r"[A-Za-z_][\w.]*", name):
                raise LibertyError(f"expected a name in {group.name}, got {name!r}")
            nxt = need(i + 1)
            if nxt == ":":
                val = need(i + 2)
                if need(i + 3) != ";":
                    raise LibertyError(f"attribute {name} not ended by ';'")
                group.items.append(("attr", name, val.strip('"')))
                i += 4
            elif nxt == "(":
                args, j = args_at(i + 1)
                if need(j) == "{":
                    g = Group(name, args)
                    j = body(g, j + 1)
                    group.items.append(("group", g))
                    i = j
                elif need(j) == ";":
                    group.items.append(("complex", name, args))
                    i = j + 1
                else:
                    raise LibertyError(f"{name}(...) followed by {need(j)!r}")
            else:
                raise LibertyError(f"{name} followed by {nxt!r}")

    if need(0) != "library":
        raise LibertyError("the file does not start with a library group")
    args, i = args_at(1)
    if need(i) != "{":
        raise LibertyError("library group has no body")
    lib = Group("library", args)
    pos = body(lib, i + 1)
    if pos != len(toks):
        raise LibertyError(f"text after the library group: {toks[pos]!r}")
    return lib


def numbers(value) -> list[float] | None:
    """The numbers in an attribute value (a string of comma-separated numbers,
    or a list of such strings), or None if it is not numeric."""
    parts = value if isinstance(value, list) else [value]
    out = []
    for p in parts:
        for x in str(p).split(","):
            try:
                out.append(float(x))
            except ValueError:
                return None
    return out


# ---------------------------------------------------------------- regeneration check

def compare(committed: str, regen: str) -> list[str]:
    """Differences between a committed Liberty and its regeneration (empty =
    pass): the figures (FIGURE_ATTRS) within the tolerance, everything else
    (structure, names, indices, units, thresholds, operating conditions, area) equal."""
    a, b = parse(committed), parse(regen)
    errs: list[str] = []

    def walk(ga: Group, gb: Group, path: str, is_time: bool):
        if (ga.name, ga.args) != (gb.name, gb.args):
            errs.append(f"{path}: group {ga.name}({ga.args}) vs {gb.name}({gb.args})")
            return
        if len(ga.items) != len(gb.items):
            errs.append(f"{path}: {len(ga.items)} items vs {len(gb.items)}")
            return
        for ia, ib in zip(ga.items, gb.items):
            if ia[0] != ib[0]:
                errs.append(f"{path}: {ia[0]} vs {ib[0]}")
                continue
            if ia[0] == "group":
                sub = ia[1]
                walk(sub, ib[1], f"{path}/{sub.name}({','.join(sub.args)})",
                     sub.name in TIME_TABLES)
                continue
            name = ia[1]
            if name != ib[1]:
                errs.append(f"{path}: attribute {name} vs {ib[1]}")
                continue
            na, nb = numbers(ia[2]), numbers(ib[2])
            if na is None or nb is None:
                if ia[2] != ib[2]:
                    errs.append(f"{path}/{name}: {ia[2]!r} vs {ib[2]!r}")
                continue
            if len(na) != len(nb):
                errs.append(f"{path}/{name}: {len(na)} numbers vs {len(nb)}")
                continue
            if name not in FIGURE_ATTRS:
                if na != nb:
                    errs.append(f"{path}/{name}: committed {ia[2]!r} vs regenerated {ib[2]!r} "
                                "(not a figure: must be equal)")
                continue
            t = is_time and name == "values"
            for k, (x, y) in enumerate(zip(na, nb)):
                if not within(x, y, t):
                    errs.append(f"{path}/{name}[{k}]: committed {x} vs regenerated {y}")

    walk(a, b, "library", False)
    return errs


# ---------------------------------------------------------------- table look-ups

def cell_in(text: str, cell: str) -> Group:
    """The group of `cell` in a whole Liberty text, parsing that group alone
    (a kit Liberty holds hundreds of cells). Missing or cut off is an error."""
    start = text.find(f"cell ({cell})")
    if start < 0:
        start = text.find(f'cell ("{cell}")')
    if start < 0:
        raise LibertyError(f"no cell {cell}")
    i = text.find("{", start)
    depth = 0
    for j in range(i, len(text)):
        depth += {"{": 1, "}": -1}.get(text[j], 0)
        if depth == 0:
            break
    else:
        raise LibertyError(f"the file ends inside cell {cell}")
    return cell_group(parse("library (k) {\n" + text[start:j + 1] + "\n}\n"), cell)


def cell_group(lib: Group, cell: str) -> Group:
    cells = [g for g in lib.groups("cell") if g.args == [cell]]
    if len(cells) != 1:
        raise LibertyError(f"cell {cell}: found {len(cells)} cell groups")
    return cells[0]


def pin(cellg: Group, name: str) -> Group:
    pins = [g for g in cellg.groups("pin") if g.args == [name]]
    if len(pins) != 1:
        raise LibertyError(f"pin {name}: found {len(pins)} pin groups")
    return pins[0]


def timing(ping: Group, timing_type: str) -> Group:
    ts = [g for g in ping.groups("timing") if g.attr("timing_type") == timing_type]
    if len(ts) != 1:
        raise LibertyError(f"pin {ping.args}: {len(ts)} timing groups of type {timing_type}")
    return ts[0]


def table_value(tg: Group, table: str, x1: float, x2: float) -> float:
    """The entry of a table at index values x1, x2 (must be table points)."""
    ts = tg.groups(table)
    if len(ts) != 1:
        raise LibertyError(f"{len(ts)} {table} tables")
    t = ts[0]
    i1, i2 = numbers(t.attr("index_1")), numbers(t.attr("index_2"))
    rows = [numbers(r) for r in t.attr("values")]
    if any(r is None or len(r) != len(i2) for r in rows) or len(rows) != len(i1):
        raise LibertyError(f"{table}: table shape does not match its indices")
    hits1 = [k for k, v in enumerate(i1) if abs(v - x1) < 1e-12]
    hits2 = [k for k, v in enumerate(i2) if abs(v - x2) < 1e-12]
    if len(hits1) != 1 or len(hits2) != 1:
        raise LibertyError(f"{table}: ({x1}, {x2}) is not a table point")
    return rows[hits1[0]][hits2[0]]


def table_interp(tg: Group, table: str, x1: float, x2: float) -> float:
    """Bilinear interpolation of a 2-D table inside its index range (for
    comparing with tables on other index points, e.g. the kit's)."""
    ts = tg.groups(table)
    if len(ts) != 1:
        raise LibertyError(f"{len(ts)} {table} tables")
    t = ts[0]
    i1, i2 = numbers(t.attr("index_1")), numbers(t.attr("index_2"))
    rows = [numbers(r) for r in t.attr("values")]

    def bracket(idx, x):
        if not idx[0] <= x <= idx[-1]:
            raise LibertyError(f"{table}: {x} outside the index range {idx[0]}..{idx[-1]}")
        k = max(i for i in range(len(idx) - 1) if idx[i] <= x) if x < idx[-1] else len(idx) - 2
        return k, (x - idx[k]) / (idx[k + 1] - idx[k])

    a, fa = bracket(i1, x1)
    b, fb = bracket(i2, x2)
    v00, v01, v10, v11 = rows[a][b], rows[a][b + 1], rows[a + 1][b], rows[a + 1][b + 1]
    return (v00 * (1 - fa) * (1 - fb) + v01 * (1 - fa) * fb + v10 * fa * (1 - fb) + v11 * fa * fb)


def nearest(values, x: float) -> float:
    return min(values, key=lambda v: (abs(v - x), v))


# ---------------------------------------------------------------- structure of a DETFF cell

HEADER_FROM_KIT = ("time_unit", "capacitive_load_unit", "leakage_power_unit", "voltage_unit",
                   "current_unit", "input_threshold_pct_rise", "input_threshold_pct_fall",
                   "output_threshold_pct_rise", "output_threshold_pct_fall",
                   "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                   "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
                   "slew_derate_from_library", "nom_voltage", "nom_temperature")


def kit_header(kit_text: str) -> dict:
    """The header attributes of a kit Liberty file (the text before its first cell)."""
    head = kit_text[:kit_text.index("cell (")]
    out = {}
    for name in HEADER_FROM_KIT:
        m = re.search(rf"^\s*{name}\s*(?::\s*\"?([^;\"]+)\"?\s*;|\(([^)]*)\)\s*;)", head, re.M)
        if not m:
            raise LibertyError(f"kit Liberty has no {name}")
        out[name] = (m.group(1) or m.group(2)).strip()
    return out


def check_cell(lib_text: str, cell: str, kit_text: str) -> list[str]:
    """What a DETFF Liberty must hold (the specification, sections 6 and 6.2):
    the kit's units, thresholds and nominal conditions; no ff/latch/statetable
    group; CLK a clock; setup and hold for both CLK edges with rise and fall
    constraints; one rising_edge and one falling_edge arc from CLK to Q with
    four tables each; minimum pulse width high and low; internal power on Q
    (related to CLK), CLK and D; a leakage figure per input state;
    capacitance on inputs."""
    lib = parse(lib_text)
    errs = []
    attrs = {it[1]: it[2] for it in lib.items if it[0] in ("attr", "complex")}
    for name, want in kit_header(kit_text).items():
        have = attrs.get(name)
        have = ",".join(have) if isinstance(have, list) else have
        if have is None:
            errs.append(f"header: no {name}")
        elif numbers(have) is not None and numbers(want) is not None:
            if numbers(have) != numbers(want):
                errs.append(f"header: {name} {have} vs kit {want}")
        elif have.replace(" ", "").lower() != want.replace(" ", "").lower():
            errs.append(f"header: {name} {have} vs kit {want}")
    cg = cell_group(lib, cell)
    for bad in ("ff", "ff_bank", "latch", "latch_bank", "statetable"):
        if cg.groups(bad):
            errs.append(f"cell has a {bad} group (Yosys would map single-edge registers onto it)")
    def guarded(check):
        try:
            check()
        except LibertyError as e:
            errs.append(str(e))

    def pins():
        if float(cg.attr("area")) <= 0:
            errs.append("area not positive")
        clk, d, q = pin(cg, "CLK"), pin(cg, "D"), pin(cg, "Q")
        if clk.attr("clock") != "true":
            errs.append("CLK is not a clock pin")
        for p, direction in ((clk, "input"), (d, "input"), (q, "output")):
            if p.attr("direction") != direction:
                errs.append(f"pin {p.args[0]} direction {p.attr('direction')}")
        for p in (clk, d):
            for c in ("capacitance", "rise_capacitance", "fall_capacitance"):
                if not float(p.attr(c)) > 0:
                    errs.append(f"pin {p.args[0]}: {c} not positive")
        if len(q.groups("timing")) != 2:
            errs.append(f"Q has {len(q.groups('timing'))} timing groups, expected 2")
        for p, related in ((q, "CLK"), (clk, None), (d, None)):
            ips = p.groups("internal_power")
            if len(ips) != 1:
                errs.append(f"pin {p.args[0]}: {len(ips)} internal_power groups")
                continue
            if related and ips[0].attr("related_pin") != related:
                errs.append(f"pin {p.args[0]}: internal_power not related to {related}")
            for t in ("rise_power", "fall_power"):
                if len(ips[0].groups(t)) != 1:
                    errs.append(f"pin {p.args[0]}: {len(ips[0].groups(t))} {t} tables")

    def arc(pin_name, tt, tables):
        def check():
            tg = timing(pin(cg, pin_name), tt)
            if tg.attr("related_pin") != "CLK":
                errs.append(f"{pin_name} {tt} not related to CLK")
            for t in tables:
                if len(tg.groups(t)) != 1:
                    errs.append(f"{pin_name} {tt}: {len(tg.groups(t))} {t} tables")
        return check

    def leakage():
        whens = sorted(g.attr("when") for g in cg.groups("leakage_power"))
        want = sorted("&".join(("" if b else "!") + n for n, b in zip(("CLK", "D", "Q"), st))
                      for st in [(c, dd, qq) for c in (0, 1) for dd in (0, 1) for qq in (0, 1)])
        if whens != want:
            errs.append(f"leakage states {whens}")

    guarded(pins)
    for tt in ("setup_rising", "hold_rising", "setup_falling", "hold_falling"):
        guarded(arc("D", tt, ("rise_constraint", "fall_constraint")))
    for tt in ("rising_edge", "falling_edge"):
        guarded(arc("Q", tt, ("cell_rise", "cell_fall", "rise_transition", "fall_transition")))
    guarded(arc("CLK", "min_pulse_width", ("rise_constraint", "fall_constraint")))
    guarded(leakage)
    return errs


# ---------------------------------------------------------------- OpenSTA and Yosys

STA_NETLIST = """module yo_two_detff (clk, din, dout);
  input clk, din;
  output dout;
  wire n1;
  {cell} u1 (.CLK(clk), .D(din), .Q(n1));
  {cell} u2 (.CLK(clk), .D(n1), .Q(dout));
endmodule
"""


def sta_both_edges(lib_path: Path, cell: str, run_dir: Path) -> tuple[list[str], str]:
    """Read the Liberty into OpenSTA with two cells in a chain and report the
    u1 -> u2 paths launched on each CLK edge. Returns (problems, report)."""
    import subprocess
    from . import kit, tools
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "two.v").write_text(STA_NETLIST.format(cell=cell))
    (run_dir / "two.tcl").write_text(f"""read_liberty {Path(lib_path).resolve()}
puts "YO-READ-DONE"
read_verilog two.v
link_design yo_two_detff
create_clock -name clk -period 5 [get_ports clk]
set_input_delay 1 -clock clk [get_ports din]
set_output_delay 1 -clock clk [get_ports dout]
puts "YO-RISE-MAX"
report_checks -rise_from u1/CLK -to u2/D -path_delay max
puts "YO-FALL-MAX"
report_checks -fall_from u1/CLK -to u2/D -path_delay max
puts "YO-END"
exit
""")
    proc = tools.run_tool([kit.tool("sta"), "-no_init", "-exit", "two.tcl"], cwd=run_dir,
                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                        stdin=subprocess.DEVNULL)
    out = proc.stdout
    (run_dir / "sta.log").write_text(out)
    errs = []
    if proc.returncode != 0:
        errs.append(f"sta exited {proc.returncode}")
    for tag in ("YO-READ-DONE", "YO-RISE-MAX", "YO-FALL-MAX", "YO-END"):
        if tag not in out:
            errs.append(f"sta did not reach {tag}")
    if "YO-READ-DONE" in out:
        read_part = out[:out.index("YO-READ-DONE")]
        for ln in read_part.splitlines():
            if re.search(r"warning|error", ln, re.I):
                errs.append(f"reading the Liberty: {ln.strip()}")
    if not errs:
        rise = out[out.index("YO-RISE-MAX"):out.index("YO-FALL-MAX")]
        fall = out[out.index("YO-FALL-MAX"):out.index("YO-END")]
        want = (
            (rise, "Startpoint: u1 (rising edge-triggered flip-flop clocked by clk)",
             "Endpoint: u2 (falling edge-triggered flip-flop clocked by clk)"),
            (fall, "Startpoint: u1 (falling edge-triggered flip-flop clocked by clk)",
             "Endpoint: u2 (rising edge-triggered flip-flop clocked by clk)"),
        )
        for part, start, end in want:
            for line in (start, end):
                if line not in part:
                    errs.append(f"no path with '{line}'")
            if not re.search(r"slack \((MET|VIOLATED)\)", part):
                errs.append("a path without a slack")
    return errs, out


YOSYS_REG = """module yo_plain_reg (input clk, input d, output reg q);
  always @(posedge clk) q <= d;
endmodule
"""


def yosys_dff_mapping(lib_paths: list[Path], run_dir: Path) -> dict[str, int]:
    """Map a plain positive-edge register with Yosys's dfflibmap onto the given
    Liberty files; return {cell: count} of the mapped design. Anything that does
    not end in a mapped design is an error."""
    import subprocess
    from . import kit, tools
    run_dir = Path(run_dir)
    missing = [str(p) for p in lib_paths if not Path(p).is_file()]
    if missing:
        raise LibertyError(f"Liberty file missing: {', '.join(missing)}")
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "reg.v").write_text(YOSYS_REG)
    libs = " ".join(f"-liberty {Path(p).resolve()}" for p in lib_paths)
    script = f"read_verilog reg.v; synth -top yo_plain_reg; dfflibmap {libs}; stat"
    proc = tools.run_tool([kit.tool("yosys"), "-p", script], cwd=run_dir, stdout=subprocess.PIPE,
                        stderr=subprocess.STDOUT, text=True, stdin=subprocess.DEVNULL)
    (run_dir / "yosys.log").write_text(proc.stdout)
    if proc.returncode != 0:
        raise LibertyError(f"yosys exited {proc.returncode}; see {run_dir / 'yosys.log'}")
    found = re.findall(r"mapped (\d+) \$_DFF\w*_ cells to \\(\S+) cells", proc.stdout)
    if not found:
        raise LibertyError("yosys mapped no flip-flop")
    out: dict[str, int] = {}
    for n, cell in found:
        out[cell] = out.get(cell, 0) + int(n)
    return out


# ---------------------------------------------------------------- Verilog specify

def specify_values(lib_text: str, cell: str) -> dict[str, float]:
    """specparams (ns) from the Liberty: CLK-Q at CLK slew SPEC_SLEW and load
    SPEC_LOAD; setup/hold at the constraint-table point nearest SPEC_SLEW for
    both D and CLK slews, the larger of the D-rising and D-falling entries."""
    cg = cell_group(parse(lib_text), cell)
    q, d = pin(cg, "Q"), pin(cg, "D")
    out = {}
    for edge, tt in (("rise", "rising_edge"), ("fall", "falling_edge")):
        tg = timing(q, tt)
        out[f"tCLKQ_{edge}_r"] = table_value(tg, "cell_rise", SPEC_SLEW, SPEC_LOAD)
        out[f"tCLKQ_{edge}_f"] = table_value(tg, "cell_fall", SPEC_SLEW, SPEC_LOAD)
    for kind in ("setup", "hold"):
        for edge, tt in (("rise", "rising"), ("fall", "falling")):
            tg = timing(d, f"{kind}_{tt}")
            idx = numbers(tg.groups("rise_constraint")[0].attr("index_1"))
            s = nearest(idx, SPEC_SLEW)
            out[f"t{kind.upper()}_{edge}"] = worst(
                table_value(tg, t, s, s) for t in ("rise_constraint", "fall_constraint"))
    return out


def _ns(x: float) -> str:
    return f"{x:.4f}"


COMMENTS = {
    "tCLKQ_rise_r": "CLK rising edge to Q rise", "tCLKQ_rise_f": "CLK rising edge to Q fall",
    "tCLKQ_fall_r": "CLK falling edge to Q rise", "tCLKQ_fall_f": "CLK falling edge to Q fall",
    "tSETUP_rise": "D setup to CLK rising edge", "tHOLD_rise": "D hold after CLK rising edge",
    "tSETUP_fall": "D setup to CLK falling edge", "tHOLD_fall": "D hold after CLK falling edge",
}


def specify_block(lib_text: str, cell: str, lib_file: str, indent: str = "\t\t") -> str:
    """The lines between (and including) the specify markers; they sit inside
    the module's specify ... endspecify. $setuphold, since holds may be negative."""
    v = specify_values(lib_text, cell)
    lines = [
        SPEC_BEGIN,
        f"// Written by yokededge.liberty from {lib_file}; times in ns.",
        f"// CLK-Q at CLK slew {SPEC_SLEW} ns, Q load {SPEC_LOAD} pF; setup and hold at the",
        f"// table point nearest {SPEC_SLEW} ns for D and CLK slews, the larger of D rising/falling.",
    ]
    lines += [f"specparam {k} = {_ns(x)};  // {COMMENTS[k]}" for k, x in v.items()]
    lines += [
        "(posedge CLK => (Q : D)) = (tCLKQ_rise_r, tCLKQ_rise_f);",
        "(negedge CLK => (Q : D)) = (tCLKQ_fall_r, tCLKQ_fall_f);",
        "$setuphold(posedge CLK, D, tSETUP_rise, tHOLD_rise);",
        "$setuphold(negedge CLK, D, tSETUP_fall, tHOLD_fall);",
        SPEC_END,
    ]
    return "\n".join(indent + ln for ln in lines)


def read_specify(v_text: str) -> dict[str, float]:
    """The specparams between the markers of a Verilog file."""
    i, j = v_text.find(SPEC_BEGIN), v_text.find(SPEC_END)
    if i < 0 or j < 0 or j < i:
        raise LibertyError("Verilog file has no specify markers")
    block = v_text[i:j]
    found = dict(re.findall(r"specparam\s+(\w+)\s*=\s*([-+0-9.eE]+)\s*;", block))
    return {k: float(x) for k, x in found.items()}


def update_verilog(v_path: Path, lib_path: Path, cell: str) -> None:
    """Rewrite the specify block between the markers of v_path from lib_path."""
    text = Path(v_path).read_text()
    if not re.search(r"`timescale\s+1\s*ns\s*/", text):
        raise LibertyError(f"{v_path}: specify values are in ns, but no `timescale 1ns/... found")
    i, j = text.find(SPEC_BEGIN), text.find(SPEC_END)
    if i < 0 or j < 0 or j < i:
        raise LibertyError(f"{v_path}: no specify markers")
    start = text.rfind("\n", 0, i) + 1
    indent = text[start:i]
    block = specify_block(Path(lib_path).read_text(), cell, Path(lib_path).name, indent)
    text = text[:start] + block + text[j + len(SPEC_END):]
    Path(v_path).write_text(text)


def specify_matches(v_text: str, lib_text: str, cell: str) -> list[str]:
    """Differences between the committed specify values and the Liberty's."""
    want = {k: float(_ns(x)) for k, x in specify_values(lib_text, cell).items()}
    have = read_specify(v_text)
    errs = []
    for k in sorted(set(want) | set(have)):
        if k not in have or k not in want or have[k] != want[k]:
            errs.append(f"{k}: Verilog {have.get(k)} vs Liberty {want.get(k)}")
    return errs


def main(argv=None) -> int:
    """python -m yokededge.liberty CELL: write the specify block of
    cells/CELL/CELL.v from cells/CELL/CELL_typ.lib."""
    from . import kit
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print(main.__doc__, file=sys.stderr)
        return 2
    cell = argv[0]
    d = kit.cell_dir(cell)
    update_verilog(d / f"{cell}.v", d / f"{cell}_{SPEC_CORNER}.lib", cell)
    print(f"wrote the specify block of {d / (cell + '.v')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

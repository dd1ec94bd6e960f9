"""The rule table (the specification, section 3) and the kit values it is checked against.

Rows live in rules.csv beside this file. Each row names its kit rule; `kit_value`
reads that rule's value from the kit's DRC deck files at run time: the JSON
table `sg13g2_tech_default.json` (key = rule name with '.' turned into '_'),
or, for rules only the extra deck checks, the literal in its `.output("X", "... = v")`
message in `sg13g2_maximal.drc`. Nothing is retyped."""
import csv
import json
import re
from pathlib import Path

from . import kit

TABLE = Path(__file__).with_name("rules.csv")


class RuleError(RuntimeError):
    """The rule table or the kit deck cannot be read, or a row breaks its kit rule."""


def load(path: Path | None = None) -> dict[str, dict]:
    """Rows by name; values as floats. Raises on a malformed row."""
    path = Path(path or TABLE)
    if not path.exists():
        raise RuleError(f"rule table missing: {path}")
    lines = [ln for ln in path.read_text().splitlines() if ln.strip() and not ln.lstrip().startswith("#")]
    rows = {}
    for rec in csv.DictReader(lines):
        try:
            name, value = rec["name"].strip(), float(rec["value"])
            kit_rule = rec["kit_rule"].strip()
        except (KeyError, TypeError, ValueError, AttributeError) as exc:
            raise RuleError(f"{path}: unparsed row {rec}") from exc
        if not name or not kit_rule:
            raise RuleError(f"{path}: row without a name or kit rule: {rec}")
        if name in rows:
            raise RuleError(f"{path}: duplicate row {name}")
        rows[name] = dict(rec, name=name, kit_rule=kit_rule, value=value)
    if not rows:
        raise RuleError(f"{path}: no rows")
    return rows


def values(path: Path | None = None) -> dict[str, float]:
    return {name: row["value"] for name, row in load(path).items()}


_OUTPUT = re.compile(r'\.output\(\s*"([^"]+)"\s*,\s*"[^"]*?=\s*([0-9.]+)[^"]*"')


def kit_values() -> dict[str, float]:
    """Every rule value the kit's deck files state, by rule name (e.g. 'M1.b')."""
    data = json.loads(kit.kit_file(kit.TECH_JSON).read_text())
    try:
        table = data["drc_rules"]
    except KeyError as exc:
        raise RuleError("kit JSON has no drc_rules table") from exc
    out = {}
    for key, val in table.items():
        if isinstance(val, (int, float)):
            out[key] = float(val)
    literal = {}
    for m in _OUTPUT.finditer(kit.kit_file(kit.MAXIMAL_DRC).read_text()):
        literal[m.group(1)] = float(m.group(2))
    return {"json": out, "literal": literal}


def kit_value(rule: str, kv: dict | None = None) -> float:
    kv = kv or kit_values()
    key = rule.replace(".", "_")
    if key in kv["json"]:
        return kv["json"][key]
    if rule in kv["literal"]:
        return kv["literal"][rule]
    # Metal2..Metal5 share the deck's Mn_* keys (e.g. M2.b is read as Mn_b).
    m = re.fullmatch(r"M[2-5]\.(\w+)", rule)
    if m and f"Mn_{m.group(1)}" in kv["json"]:
        return kv["json"][f"Mn_{m.group(1)}"]
    raise RuleError(f"kit rule {rule} not found in the kit's deck files")


def check(path: Path | None = None) -> list[str]:
    """Compare every row with the kit; return one line per row that breaks its rule.

    A row whose kind is 'width', 'space', 'enclosure', 'extension' or 'area' must be at
    least the kit value; a 'threshold' row (a width from which a stricter rule
    applies) at most the kit value; the grid row must equal it."""
    kv = kit_values()
    bad = []
    for name, row in load(path).items():
        ref = kit_value(row["kit_rule"], kv)
        if row["kind"] == "grid":
            if abs(row["value"] - ref) > 1e-9:
                bad.append(f"{name} ({row['kit_rule']}): {row['value']} != kit {ref}")
        elif row["kind"] in ("width", "space", "enclosure", "extension", "area"):
            if row["value"] < ref - 1e-9:
                bad.append(f"{name} ({row['kit_rule']}): {row['value']} below kit {ref}")
        elif row["kind"] == "threshold":
            # a width from which a stricter rule applies: treating more lines as
            # wide is safe, fewer is not
            if row["value"] > ref + 1e-9:
                bad.append(f"{name} ({row['kit_rule']}): {row['value']} above kit {ref}")
        else:
            raise RuleError(f"{name}: unknown kind {row['kind']}")
    return bad

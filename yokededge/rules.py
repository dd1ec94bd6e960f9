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


RULE_DECKS = "libs.tech/klayout/tech/drc/rule_decks"
_DECK_OUTPUT = re.compile(r"\.output\(\s*['\"]([^'\"]+)['\"]\s*,\s*\"([^\"]*)\"")


def deck_kinds() -> dict[str, str]:
    """How the kit's DRC decks check each rule, read from the message of its
    `.output(rule, "... rule : <words> ...")`: 'exact' ("Min. and max."),
    'min' ("Min." or "Minimum") or 'max' ("Max."); a rule whose message says
    neither is left out (kit_kind then fails on it)."""
    root = kit.kit_file(RULE_DECKS)
    out = {}
    for deck in sorted(root.rglob("*.drc")):
        for m in _DECK_OUTPUT.finditer(deck.read_text(errors="replace")):
            rule, msg = m.group(1), m.group(2)
            if "#{met_no}" in rule:         # the Metal2..Metal5 deck's loop over its metals
                for n in range(2, 6):
                    _kind_into(out, rule.replace("#{met_no}", str(n)), msg.replace("#{met_no}", str(n)))
                continue
            _kind_into(out, rule, msg)
    return out


def _kind_into(out: dict, rule: str, msg: str) -> None:
    at = msg.find(rule)
    words = (msg[at + len(rule):] if at >= 0 else msg).lstrip(" :").lower()
    if re.match(r"min\.? and max\.?", words):
        kind = "exact"
    elif re.match(r"min(\.|imum)", words):
        kind = "min"
    elif re.match(r"max\.", words):
        kind = "max"
    else:
        return
    if out.get(rule, kind) != kind:
        raise RuleError(f"kit decks check {rule} as both {out[rule]} and {kind}")
    out[rule] = kind


def kit_kind(rule: str, kinds: dict | None = None) -> str:
    kinds = kinds if kinds is not None else deck_kinds()
    if rule not in kinds:
        raise RuleError(f"kit rule {rule}: no min, max or exact check found in the kit's decks")
    return kinds[rule]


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


def check(path: Path | None = None, kinds: dict | None = None) -> list[str]:
    """Compare every row with the kit; return one line per row that breaks its rule.

    The kit's decks say how each rule is checked (deck_kinds): a row of an
    'exact' rule (Cnt.a, V1.a: min. and max.) must equal the kit value, a row
    of a 'min' rule must be at least it, of a 'max' rule at most it. A
    'threshold' row (a width from which a stricter rule applies, not a rule
    the decks report) must be at most the kit value; the grid row must equal it."""
    kv = kit_values()
    kinds = kinds if kinds is not None else deck_kinds()
    bad = []
    for name, row in load(path).items():
        ref = kit_value(row["kit_rule"], kv)
        if row["kind"] == "grid":
            if abs(row["value"] - ref) > 1e-9:
                bad.append(f"{name} ({row['kit_rule']}): {row['value']} != kit {ref}")
            continue
        if row["kind"] == "threshold":
            # a width from which a stricter rule applies: treating more lines as
            # wide is safe, fewer is not
            if row["value"] > ref + 1e-9:
                bad.append(f"{name} ({row['kit_rule']}): {row['value']} above kit {ref}")
            continue
        if row["kind"] not in ("width", "space", "enclosure", "extension", "area"):
            raise RuleError(f"{name}: unknown kind {row['kind']}")
        how = kit_kind(row["kit_rule"], kinds)
        if how == "exact" and abs(row["value"] - ref) > 1e-9:
            bad.append(f"{name} ({row['kit_rule']}, exact): {row['value']} != kit {ref}")
        elif how == "min" and row["value"] < ref - 1e-9:
            bad.append(f"{name} ({row['kit_rule']}, min): {row['value']} below kit {ref}")
        elif how == "max" and row["value"] > ref + 1e-9:
            bad.append(f"{name} ({row['kit_rule']}, max): {row['value']} above kit {ref}")
    return bad

"""Rule-table gate (the specification, sections 3 and 9.2): every row of
yokededge/rules.csv is compared with the value read from the kit's DRC deck
files at run time; a row below its kit rule fails. The DRC half of the planted
fault (a cell drawn from the lowered table fails DRC) is in tests/test_drc.py."""
import shutil
import subprocess
from pathlib import Path

import pytest

from yokededge import kit, rules

FAULT = kit.ROOT / "tests" / "cases" / "faults" / "rules_spacing_lowered.patch"


def test_every_row_meets_its_kit_rule():
    assert rules.check() == []


def test_every_row_names_a_kit_rule_found_in_the_decks():
    kv = rules.kit_values()
    table = rules.load()
    assert len(table) >= 30
    for name, row in table.items():
        assert rules.kit_value(row["kit_rule"], kv) >= 0, name


def test_rows_cover_every_drawn_layer():
    layers = {row["layer"] for row in rules.load().values()}
    for layer in ("Activ", "GatPoly", "Cont", "Metal1", "Metal2", "Via1", "NWell", "pSD"):
        assert layer in layers


def test_kit_values_are_read_not_retyped():
    kv = rules.kit_values()
    # one value from the JSON table, one literal from the extra deck, one shared Mn_* key
    assert rules.kit_value("M1.b", kv) == kv["json"]["M1_b"]
    # M1Fil.a1 is stated only in the extra deck's literals, not in the JSON table
    assert "M1Fil_a1" not in kv["json"] and "M1Fil.a1" in kv["literal"]
    assert rules.kit_value("M1Fil.a1", kv) == kv["literal"]["M1Fil.a1"]
    assert rules.kit_value("M2.b", kv) == kv["json"]["Mn_b"]


def _copy_with(tmp_path: Path, text: str) -> Path:
    p = tmp_path / "rules.csv"
    p.write_text(text)
    return p


def test_lowered_spacing_patch_is_rejected(tmp_path):
    root = tmp_path / "repo"
    (root / "yokededge").mkdir(parents=True)
    shutil.copy(rules.TABLE, root / "yokededge" / "rules.csv")
    head = FAULT.read_text().splitlines()[0].lower()
    assert "deliberate test bug" in head
    subprocess.run([kit.tool("patch"), "-p1", "--batch", "-s", "-i", str(FAULT)], cwd=root, check=True)
    bad = rules.check(root / "yokededge" / "rules.csv")
    assert len(bad) == 1 and bad[0].startswith("poly_tie_space (Gat.d, min)")


@pytest.mark.parametrize("delta,fails", [(-0.005, True), (0.0, False), (0.005, False)])
def test_row_just_past_its_limit(tmp_path, delta, fails):
    """One row one grid step below its kit value fails; equal or above passes."""
    text = rules.TABLE.read_text()
    ref = rules.kit_value("Cnt.f")
    row = f"cont_gate_space,Cont,space,Cnt.f,{ref + delta:.3f},"
    text = "\n".join(row + ln.split(",", 5)[5] if ln.startswith("cont_gate_space,") else ln
                     for ln in text.splitlines())
    bad = rules.check(_copy_with(tmp_path, text))
    assert (bad != []) == fails, bad


def test_grid_row_must_equal_the_kit(tmp_path):
    text = rules.TABLE.read_text().replace("grid,all,grid,grid,0.005,", "grid,all,grid,grid,0.010,")
    assert rules.check(_copy_with(tmp_path, text)) != []


@pytest.mark.parametrize("garble", ["drop_value", "empty", "unknown_rule", "missing"])
def test_garbled_table_fails(tmp_path, garble):
    text = rules.TABLE.read_text()
    if garble == "drop_value":
        text = text.replace("m1_space,Metal1,space,M1.b,0.18,", "m1_space,Metal1,space,M1.b,,")
        path = _copy_with(tmp_path, text)
    elif garble == "empty":
        path = _copy_with(tmp_path, "")
    elif garble == "unknown_rule":
        path = _copy_with(tmp_path, text.replace(",M1.b,", ",M1.zz,"))
    else:
        path = tmp_path / "none.csv"
    with pytest.raises(rules.RuleError):
        rules.check(path)


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError):
        rules.kit_values()


def test_wrong_kit_name_fails():
    with pytest.raises(kit.KitError):
        kit.kit("nokit")


# ---- how the kit checks each rule (min, max or exact), read from its decks

def test_deck_kinds_read_from_the_decks():
    kinds = rules.deck_kinds()
    assert kinds["Cnt.a"] == "exact" and kinds["V1.a"] == "exact"
    assert kinds["M1.b"] == "min" and kinds["M2.a"] == "min" and kinds["M1.e"] == "min"
    for row in rules.load().values():
        if row["kind"] not in ("grid", "threshold"):
            assert rules.kit_kind(row["kit_rule"], kinds) in ("min", "max", "exact"), row


def _with_row(tmp_path, name, value):
    text = "\n".join(
        ",".join(ln.split(",")[:4] + [f"{value:.3f}"] + ln.split(",")[5:]) if ln.startswith(name + ",") else ln
        for ln in rules.TABLE.read_text().splitlines())
    return _copy_with(tmp_path, text)


@pytest.mark.parametrize("name,rule", [("cont_size", "Cnt.a"), ("via1_size", "V1.a")])
@pytest.mark.parametrize("delta,fails", [(-0.005, True), (0.0, False), (0.005, True)],
                         ids=["below", "equal", "above"])
def test_exact_size_rule_checked_on_both_sides(tmp_path, name, rule, delta, fails):
    """Cnt.a and V1.a are min. and max. in the kit's decks: one grid step either way fails."""
    bad = rules.check(_with_row(tmp_path, name, rules.kit_value(rule) + delta))
    assert (bad != []) == fails, bad
    if fails:
        assert len(bad) == 1 and bad[0].startswith(f"{name} ({rule}, exact)"), bad


@pytest.mark.parametrize("delta,fails", [(-0.005, False), (0.0, False), (0.005, True)],
                         ids=["below", "equal", "above"])
def test_max_rule_checked_on_its_side(tmp_path, delta, fails):
    """A rule the decks check as a maximum (none of the table's today: Cnt.f
    taken as one here): above fails, equal or below passes."""
    kinds = dict(rules.deck_kinds(), **{"Cnt.f": "max"})
    bad = rules.check(_with_row(tmp_path, "cont_gate_space", rules.kit_value("Cnt.f") + delta), kinds)
    assert (bad != []) == fails, bad
    if fails:
        assert bad[0].startswith("cont_gate_space (Cnt.f, max)"), bad


def test_kind_words_of_a_deck_message():
    out = {}
    rules._kind_into(out, "X.a", "5.1. X.a : Min. and max. X width: 1 um")
    rules._kind_into(out, "X.b", "5.1. X.b Min. X space is 1 um")
    rules._kind_into(out, "X.c", "5.1. X.c:Max. X area: 1 um")
    rules._kind_into(out, "X.d", "5.1. X.d: An electrical connection is needed")
    rules._kind_into(out, "X.e", "5.1. X.e Minimum X width is 1 um")
    assert out == {"X.a": "exact", "X.b": "min", "X.c": "max", "X.e": "min"}
    with pytest.raises(rules.RuleError, match="both"):
        rules._kind_into(out, "X.b", "X.b: Max. X space")


def test_rule_without_a_kind_in_the_decks_fails(tmp_path):
    kinds = {k: v for k, v in rules.deck_kinds().items() if k != "Cnt.b"}
    with pytest.raises(rules.RuleError, match="Cnt.b: no min, max or exact check"):
        rules.check(rules.TABLE, kinds)


# ---- the grid row on both sides of the kit's grid

def _with_grid(tmp_path, value: float) -> Path:
    """A copy of the table whose grid row holds `value` (written as is)."""
    lines = []
    for ln in rules.TABLE.read_text().splitlines():
        f = ln.split(",")
        if f[0] == "grid":
            f[4] = repr(value)
        lines.append(",".join(f))
    return _copy_with(tmp_path, "\n".join(lines) + "\n")


@pytest.mark.parametrize("factor,fails", [(0.5, True), (0.8, True), (1.0, False), (1.2, True), (2.0, True)],
                         ids=["half", "just_below", "equal", "just_above", "double"])
def test_grid_row_checked_on_both_sides(tmp_path, factor, fails):
    """The grid row must equal the kit's grid (read from the kit's deck files):
    below it (0.0025 and 0.004 um against 0.005) fails as above it does (0.006,
    0.010), equal passes; the failure names the grid row and nothing else."""
    kit_grid = rules.kit_value(rules.load()["grid"]["kit_rule"])
    value = round(kit_grid * factor, 6)
    path = _with_grid(tmp_path, value)
    assert rules.load(path)["grid"]["value"] == value
    bad = rules.check(path)
    assert (bad != []) == fails, bad
    if fails:
        assert len(bad) == 1 and bad[0].startswith("grid (grid): "), bad


@pytest.mark.parametrize("delta,fails", [(0.005, True), (0.0, False), (-0.005, False)],
                         ids=["above-fails", "equal", "below-safe"])
def test_threshold_row_checked_just_past(tmp_path, delta, fails):
    """m1_wide_width (kind threshold, M1.e_w): one grid step above the kit's
    width fails (fewer lines would be treated as wide); equal or one step
    below passes (treating more lines as wide is safe)."""
    bad = rules.check(_with_row(tmp_path, "m1_wide_width", rules.kit_value("M1.e_w") + delta))
    assert (bad != []) == fails, bad
    if fails:
        assert len(bad) == 1 and bad[0].startswith("m1_wide_width (M1.e_w)"), bad

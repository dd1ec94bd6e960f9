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
    assert rules.kit_value("pSD.k", kv) == kv["literal"]["pSD.k"] or "pSD_k" in kv["json"]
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
    assert len(bad) == 1 and bad[0].startswith("poly_tie_space (Gat.d)")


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

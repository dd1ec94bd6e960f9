"""Gate: the block's constraints equal the specification's section 8 table.

block/constraint.sdc (clock, uncertainty, input/output delay, derates,
limits) and the block's corner-RC pairs are compared with values read from
the specification's section 8 table (and the RC-set column of its section
1.3 table), never retyped here. Copies nudged just past each value on each
side, a garbled copy of the specification's table, and garbled SDC copies
must all fail."""
import re
import shutil
from pathlib import Path

import pytest

from yokededge import block, kit

KEYS = ("clock_port", "period", "uncertainty", "input_delay", "output_delay", "derate_early",
        "derate_late", "max_transition", "max_capacitance", "max_fanout")


def compare(sdc=block.SDC, spec=block.SPEC, corners=None, rc_rules=None):
    return block.compare_constraints(
        block.spec_constraints(spec), block.sdc_constraints(sdc),
        block.sta_corners() if corners is None else corners,
        block.config_rc_rules() if rc_rules is None else rc_rules)


def test_block_constraints_equal_specification():
    assert compare() == []


def test_specification_table_read():
    exp = block.spec_constraints()
    assert set(exp) == set(KEYS) | {"corners"}
    assert exp["clock_port"] and exp["period"] > 0 and exp["max_fanout"] > 0
    assert exp["corners"] and all(exp["corners"].values())
    # the block's corners carry the one RC set that the kit ships
    assert all(v["rc"] == block.KIT_RC_SET for v in block.sta_corners().values())


def test_rc_rules_are_kit_file():
    from yokededge import kit
    assert kit.kit_file(block.config_rc_rules()).is_file()


# ---- SDC copies just past each value, on each side

# (key, SDC command whose first number is the value, step)
NUDGES = [
    ("period", r"create_clock .*-period ", 0.01),
    ("uncertainty", r"set_clock_uncertainty ", 0.01),
    ("input_delay", r"set_input_delay ", 0.01),
    ("output_delay", r"set_output_delay ", 0.01),
    ("derate_early", r"set_timing_derate -early ", 0.01),
    ("derate_late", r"set_timing_derate -late ", 0.01),
    ("max_transition", r"set_max_transition ", 0.01),
    ("max_capacitance", r"set_max_capacitance ", 0.01),
    ("max_fanout", r"set_max_fanout ", 1),
]


def nudged_sdc(tmp_path, prefix, step, sign):
    text = block.SDC.read_text()
    pat = re.compile(rf"^({prefix})(\d+(?:\.\d+)?)", re.M)
    m = pat.search(text)
    assert m and len(pat.findall(text)) == 1, prefix
    old = m.group(2)
    new = repr(round(float(old) + sign * step, 6)) if "." in old else str(int(old) + sign * step)
    out = tmp_path / "constraint.sdc"
    out.write_text(text[:m.start(2)] + new + text[m.end(2):])
    return out


@pytest.mark.parametrize("sign", [+1, -1], ids=["above", "below"])
@pytest.mark.parametrize("key,prefix,step", NUDGES, ids=[n[0] for n in NUDGES])
def test_value_just_past_fails(tmp_path, key, prefix, step, sign):
    bad = compare(sdc=nudged_sdc(tmp_path, prefix, step, sign))
    assert len(bad) == 1 and bad[0].startswith(f"{key}:"), bad


def test_clock_on_other_port_fails(tmp_path):
    out = tmp_path / "constraint.sdc"
    out.write_text(block.SDC.read_text().replace("[get_ports clk]", "[get_ports din]"))
    bad = compare(sdc=out)
    assert any(b.startswith("clock_port:") for b in bad), bad


@pytest.mark.parametrize("cmd", ["set_max_fanout", "set_timing_derate -late", "set_output_delay",
                                 "set_clock_uncertainty"])
def test_missing_sdc_line_fails(tmp_path, cmd):
    out = tmp_path / "constraint.sdc"
    lines = [ln for ln in block.SDC.read_text().splitlines() if not ln.startswith(cmd)]
    out.write_text("\n".join(lines) + "\n")
    assert compare(sdc=out) != []


@pytest.mark.parametrize("extra", ["set_load 0.01 [all_outputs]",
                                   "set_timing_derate -early -cell_delay 0.9",
                                   "set_input_delay 1.0 -clock clk [get_ports din]",
                                   "set_max_fanout 8 [get_ports din]"])
def test_unparsed_or_conflicting_sdc_line_fails(tmp_path, extra):
    out = tmp_path / "constraint.sdc"
    out.write_text(block.SDC.read_text() + extra + "\n")
    with pytest.raises(block.BlockError):
        compare(sdc=out)


def test_missing_sdc_fails(tmp_path):
    with pytest.raises(block.BlockError):
        compare(sdc=tmp_path / "none.sdc")


# ---- corner-RC pairs

def test_corner_with_other_rc_set_fails():
    corners = block.sta_corners()
    corners["slow"] = dict(corners["slow"], rc="kit worst")
    assert any(b.startswith("corner slow:") for b in compare(corners=corners))


def test_missing_corner_fails():
    corners = block.sta_corners()
    del corners["slow"]
    assert any(b.startswith("corners:") for b in compare(corners=corners))


def test_other_rc_rules_file_fails():
    assert any(b.startswith("RC rules") for b in
               compare(rc_rules="libs.tech/librelane/openrcx/ihp-sg13g2.max.magic.rules"))


# ---- garbled copies of the specification

def spec_copy(tmp_path, old, new):
    text = block.SPEC.read_text()
    assert text.count(old) == 1, old
    out = tmp_path / "specification.md"
    out.write_text(text.replace(old, new))
    return out


@pytest.mark.parametrize("old,new", [
    ("| clock | port `clk`, period 5.0 ns", "| clock | port `clk`, period 5.01 ns"),
    ("max capacitance 0.2 pF", "max capacitance 0.19 pF"),
    ("max fanout 8 |", "max fanout 9 |"),
    ("`set_timing_derate -early 0.95`", "`set_timing_derate -early 0.96`"),
    ("| slow | mos_ss | 1.08 | 125 | sg13g2_stdcell_slow_1p08V_125C | kit typical |",
     "| slow | mos_ss | 1.08 | 125 | sg13g2_stdcell_slow_1p08V_125C | kit worst |"),
], ids=["period", "capacitance", "fanout", "derate", "rc-set"])
def test_changed_specification_value_fails(tmp_path, old, new):
    assert compare(spec=spec_copy(tmp_path, old, new)) != []


@pytest.mark.parametrize("old,new,reason", [
    ("period 5.0 ns, uncertainty", "period 5.0 furlongs, uncertainty", "unknown unit furlongs"),
    ("| limits | max transition", "| limit | max transition", r"items .*'limit'"),
    ("| corners | typ and slow (section 1.3)", "| corners | typ or slow (section 1.3)",
     "cannot read 'corners'"),
    ("| input / output delay | 1.0 ns / 1.0 ns |", "", r"items \['clock', 'corners', 'derates', 'limits'"),
    ("## 8 Block constraints", "## 8. Block constraints", "no section 8"),
    ("|---|---|\n| clock |", "| clock |", "no table where one is expected"),
    ("max fanout 8 |", "max fanout eight |", "cannot read 'limits'"),
], ids=["unit", "item-name", "corners", "row-removed", "heading", "separator", "number"])
def test_garbled_specification_table_fails(tmp_path, old, new, reason):
    """Each garbled copy fails for the reason it plants, not for another."""
    with pytest.raises(block.BlockError, match=reason):
        block.spec_constraints(spec_copy(tmp_path, old, new))


def test_missing_specification_fails(tmp_path):
    with pytest.raises(block.BlockError, match="specification not found"):
        block.spec_constraints(tmp_path / "specification.md")


# ---- the corners of the project against the specification, section 1.3

CORNER_COLS = ("MOS section", "VDD (V)", "T (C)", "kit Liberty to compare", "where run")


def spec_corner_table(spec=block.SPEC) -> dict[str, dict[str, str]]:
    """{corner: {column: text}} of the specification's section 1.3 table."""
    table = block.md_table(block.spec_section(Path(spec).read_text(), "1"))
    head = table[0]
    want = ["corner", "MOS section", "VDD (V)", "T (C)", "kit Liberty to compare", "RC set", "where run"]
    if head != want:
        raise block.BlockError(f"specification section 1.3: table header {head}")
    return {r[0]: dict(zip(head[1:], r[1:])) for r in table[1:]}


def corner_mismatches(spec_rows: dict, corners: dict) -> list[str]:
    """Every corner, column by column: the MOS section, VDD, temperature, kit
    Liberty and where it runs (CI or make corners) of kit.CORNERS against the
    specification's table, compared as written (numbers as numbers)."""
    out = []
    if sorted(spec_rows) != sorted(corners):
        out.append(f"corners {sorted(corners)} vs the specification's {sorted(spec_rows)}")
    for name in sorted(set(spec_rows) & set(corners)):
        s, c = spec_rows[name], corners[name]
        lib = s["kit Liberty to compare"]
        pairs = [("MOS section", s["MOS section"], c["mos"]),
                 ("VDD (V)", float(s["VDD (V)"]), float(c["vdd"])),
                 ("T (C)", float(s["T (C)"]), float(c["temp"])),
                 ("kit Liberty to compare", None if lib == "none" else lib, c["kit_lib"]),
                 ("where run", s["where run"] == "CI", bool(c["ci"])),
                 ("RC set", s["RC set"], f"kit {c['rc']}")]
        out += [f"{name} {col}: project {got!r} vs specification {want!r}"
                for col, want, got in pairs if want != got]
    return out


def test_corners_match_the_specification():
    assert corner_mismatches(spec_corner_table(), kit.CORNERS) == []


@pytest.mark.parametrize("col,key,value", [
    ("MOS section", "mos", "mos_ff"), ("VDD (V)", "vdd", 1.09), ("T (C)", "temp", 124),
    ("kit Liberty to compare", "kit_lib", "sg13g2_stdcell_typ_1p20V_25C"), ("where run", "ci", False),
    ("RC set", "rc", "worst")], ids=["mos", "vdd", "temp", "kit-lib", "where", "rc"])
def test_one_corner_item_wrong_fails(col, key, value):
    """One item of one corner (slow) changed, the rest as they are: exactly that item fails."""
    corners = {k: dict(v) for k, v in kit.CORNERS.items()}
    corners["slow"][key] = value
    got = corner_mismatches(spec_corner_table(), corners)
    assert len(got) == 1 and got[0].startswith(f"slow {col}:"), got


def test_corner_missing_or_extra_fails():
    corners = {k: dict(v) for k, v in kit.CORNERS.items()}
    corners.pop("fs")
    assert any("corners" in e for e in corner_mismatches(spec_corner_table(), corners))
    corners = {k: dict(v) for k, v in kit.CORNERS.items()}
    corners["nokit"] = dict(corners["typ"])
    assert any("corners" in e for e in corner_mismatches(spec_corner_table(), corners))


def test_garbled_corner_table_fails(tmp_path):
    bad = spec_copy(tmp_path, "| corner | MOS section | VDD (V) |", "| corner | MOS | VDD (V) |")
    with pytest.raises(block.BlockError, match="section 1.3: table header"):
        spec_corner_table(bad)

"""Extraction (the specification, section 7.3): Magic extracts a cell into a
netlist of kit MOS subcircuit calls with parasitic capacitance, checked
against the cell's schematic, on every built cell (kit.cells()); garbled
inputs and schematic differences just past each limit must fail (the gate's
own cases, on the kit's inverter and flip-flop)."""
import os
from pathlib import Path

import pytest

from conftest import fresh_dir
from yokededge import extract as ex
from yokededge import kit, spice

OUT = kit.BUILD / "test_extraction"
CELLS = kit.cells()


def _fresh(name: str) -> Path:
    return fresh_dir(OUT / name)


def _kit_gds(cell: str, folder: Path, drop_label: str | None = None) -> Path:
    """One kit cell written from the kit's GDS at run time (never committed)."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(kit.kit_file(kit.STD_GDS)))
    top = ly.cell(cell)
    assert top is not None, f"kit cell {cell} not in the kit GDS"
    if drop_label:
        for li in ly.layer_indexes():
            for s in list(top.shapes(li).each()):
                if s.is_text() and s.text.string == drop_label:
                    top.shapes(li).erase(s)
    opt = db.SaveLayoutOptions()
    opt.add_cell(top.cell_index())
    path = folder / f"{cell}.gds"
    ly.write(str(path), opt)
    return path


@pytest.fixture(scope="module")
def inv_netlist():
    d = _fresh("inv")
    return ex.extract(_kit_gds("sg13g2_inv_1", d), "sg13g2_inv_1", d / "ext")


# ------------------------------------------------------------ kit cells

def test_kit_inverter_extracts_with_label_ports_and_capacitance(inv_netlist):
    net = ex.read_netlist(inv_netlist, "sg13g2_inv_1")
    assert set(net.ports) == {"A", "Y", "VDD", "VSS"}
    assert sorted(d.model for d in net.devices) == ["sg13_lv_nmos", "sg13_lv_pmos"]
    assert all(d.name.startswith("X") for d in net.devices)
    assert net.caps and all(c >= 0 for _a, _b, c in net.caps)
    # diffusion areas and perimeters are written for the kit model
    assert all({"ad", "as", "pd", "ps"} <= set(d.params) for d in net.devices)


def test_extracted_netlist_runs_in_ngspice_with_kit_models(inv_netlist):
    deck = "\n".join([
        spice.header("typ", "extracted inverter"),
        f".include {inv_netlist.resolve()}",
        "VDD vdd 0 {vdd}",
        "VA a 0 PWL(0 0 1n 0 1.1n {vdd})",
        "X1 " + " ".join({"A": "a", "Y": "y", "VDD": "vdd", "VSS": "0"}[p]
                         for p in ex.port_order(inv_netlist, "sg13g2_inv_1")) + " sg13g2_inv_1",
        ".tran 1p 2n",
        ".control", "set num_threads=1", "run",
        "meas tran y_low_in find v(y) at=0.9n", "meas tran y_high_in find v(y) at=2n",
        ".endc", ".end", ""])
    log = spice.run(deck, _fresh("inv_sim"), "inv")
    m = spice.measures(log, ["y_low_in", "y_high_in"])
    assert m["y_low_in"] > 0.99 * 1.2 and m["y_high_in"] < 0.01 * 1.2


def test_kit_flipflop_matches_kit_cdl():
    d = _fresh("dfrbpq")
    path = ex.extract(_kit_gds("sg13g2_dfrbpq_1", d), "sg13g2_dfrbpq_1", d / "ext")
    net = ex.read_netlist(path, "sg13g2_dfrbpq_1")
    assert len(ex.merged_devices(net.devices)) == 32
    assert set(net.ports) == {"CLK", "D", "Q", "RESET_B", "VDD", "VSS"}


# ------------------------------------------------------------ every built cell

def test_there_are_cells():
    assert CELLS, f"no cell folders cells/yo_*/ under {kit.CELLS}"


@pytest.mark.parametrize("cell", CELLS)
def test_cell_extraction_matches_cdl(cell):
    from yokededge import layout  # yokededge.layout; its absence fails this test
    d = _fresh(cell)
    gds = layout.build(cell, out_dir=d / "gds")
    net = ex.read_netlist(ex.extract(gds, cell, d / "ext"), cell)
    assert {"CLK", "D", "Q", "VDD", "VSS"} == set(net.ports)
    sch = ex.read_netlist(kit.CELLS / cell / f"{cell}.cdl", cell)
    assert sch.devices, f"{cell}: no devices in the schematic"
    assert len(ex.merged_devices(net.devices)) == len(sch.devices)
    for model in ex.MOS_TYPES:
        assert round(sum(d.w for d in net.devices if d.model == model) * 1e9) == \
            round(sum(d.w for d in sch.devices if d.model == model) * 1e9)
    assert net.caps


# ------------------------------------------------------------ garbled inputs

def test_missing_gds_fails():
    with pytest.raises(ex.ExtractError, match="GDS missing"):
        ex.extract(OUT / "no_such.gds", "sg13g2_inv_1", _fresh("missing"))


def test_empty_gds_fails():
    d = _fresh("empty")
    (d / "empty.gds").write_bytes(b"")
    with pytest.raises(ex.ExtractError, match="GDS missing or empty"):
        ex.extract(d / "empty.gds", "sg13g2_inv_1", d / "ext")


def test_garbled_gds_fails():
    d = _fresh("garbled")
    (d / "bad.gds").write_bytes(b"this is not a GDS stream\n" * 10)
    with pytest.raises(ex.ExtractError):
        ex.extract(d / "bad.gds", "sg13g2_inv_1", d / "ext")


def test_cell_not_in_gds_fails():
    d = _fresh("wrongcell")
    gds = _kit_gds("sg13g2_inv_1", d)
    with pytest.raises(ex.ExtractError, match="did not finish"):
        ex.extract(gds, "nokit_cell", d / "ext")


def test_label_removed_loses_port_and_fails():
    d = _fresh("nolabel")
    gds = _kit_gds("sg13g2_inv_1", d, drop_label="A")
    with pytest.raises(ex.ExtractError, match="ports differ"):
        ex.extract(gds, "sg13g2_inv_1", d / "ext")


def test_magic_missing_from_path_fails(monkeypatch):
    d = _fresh("nomagic")
    gds = _kit_gds("sg13g2_inv_1", d)
    bare = d / "bin"
    bare.mkdir()
    monkeypatch.setenv("PATH", str(bare))
    with pytest.raises(kit.KitError, match="magic"):
        ex.extract(gds, "sg13g2_inv_1", d / "ext")


def test_empty_netlist_fails():
    d = _fresh("emptynet")
    (d / "x.spice").write_text("")
    with pytest.raises(ex.ExtractError, match="missing or empty"):
        ex.read_netlist(d / "x.spice", "x")


def test_foreign_device_model_fails(inv_netlist):
    d = _fresh("foreign")
    text = inv_netlist.read_text().replace("sg13_lv_nmos", "nokit_nmos")
    (d / "x.spice").write_text(text)
    with pytest.raises(ex.ExtractError, match="unknown subcircuit or device"):
        ex.read_netlist(d / "x.spice", "sg13g2_inv_1")


def test_netlist_without_capacitance_fails(inv_netlist):
    d = _fresh("nocap")
    text = "\n".join(l for l in inv_netlist.read_text().splitlines() if not l.startswith("C"))
    (d / "x.spice").write_text(text)
    with pytest.raises(ex.ExtractError, match="no parasitic capacitance"):
        ex.check_devices(ex.read_netlist(d / "x.spice", "sg13g2_inv_1"))


# ------------------------------------------------------------ compare() limits

def _inv_cdl(tmp: Path, body: str, ports: str = "Y A VDD VSS") -> Path:
    p = tmp / "inv.cdl"
    p.write_text(f".SUBCKT sg13g2_inv_1 {ports}\n{body}\n.ENDS\n")
    return p


NMOS = "MN0 Y A VSS VSS sg13_lv_nmos m=1 w={w} l=130.00n ng=1"
PMOS = "MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1"


def _compare_inv(inv_netlist, body, ports="Y A VDD VSS"):
    d = _fresh("cdl")
    ex.compare(ex.read_netlist(inv_netlist, "sg13g2_inv_1"),
               ex.read_netlist(_inv_cdl(d, body, ports), "sg13g2_inv_1"))


def test_compare_exact_schematic_passes(inv_netlist):
    _compare_inv(inv_netlist, NMOS.format(w="740.00n") + "\n" + PMOS)


@pytest.mark.parametrize("w", ["740.60n", "739.40n"])
def test_compare_width_just_past_tolerance_fails(inv_netlist, w):
    with pytest.raises(ex.ExtractError, match="total W of sg13_lv_nmos"):
        _compare_inv(inv_netlist, NMOS.format(w=w) + "\n" + PMOS)


@pytest.mark.parametrize("w", ["740.40n", "739.60n"])
def test_compare_width_just_inside_tolerance_passes(inv_netlist, w):
    _compare_inv(inv_netlist, NMOS.format(w=w) + "\n" + PMOS)


def test_compare_extra_schematic_device_fails(inv_netlist):
    extra = "MN1 Y A VSS VSS sg13_lv_nmos m=1 w=0.15u l=130.00n ng=1"
    with pytest.raises(ex.ExtractError, match="device count"):
        # one more device, its W taken from MN0 so that the total W still
        # agrees: only the count (3 against 2) differs
        _compare_inv(inv_netlist, NMOS.format(w="590.00n") + "\n" + extra.replace("Y A VSS", "Y B VSS") + "\n" + PMOS)


def test_compare_missing_schematic_device_fails(inv_netlist):
    with pytest.raises(ex.ExtractError, match="device count"):
        _compare_inv(inv_netlist, PMOS)


def test_compare_port_set_differs_fails(inv_netlist):
    with pytest.raises(ex.ExtractError, match="ports differ"):
        _compare_inv(inv_netlist, NMOS.format(w="740.00n") + "\n" + PMOS, ports="Y A B VDD VSS")


@pytest.mark.parametrize("l", ["130.60n", "129.40n"])
def test_compare_length_just_past_tolerance_fails(inv_netlist, l):
    with pytest.raises(ex.ExtractError, match="L values differ"):
        _compare_inv(inv_netlist, NMOS.format(w="740.00n").replace("l=130.00n", f"l={l}") + "\n" + PMOS)


@pytest.mark.parametrize("l", ["130.40n", "129.60n"])
def test_compare_length_just_inside_tolerance_passes(inv_netlist, l):
    """The other side of the L limit: 0.4 nm off, inside the 0.5 nm of
    ex.W_TOL (and rounding to the same whole nm), on each side, passes."""
    dl = abs(float(l[:-1]) - 130.0) * 1e-9
    assert dl < ex.W_TOL < 0.6e-9, (dl, ex.W_TOL)     # the past cases (0.6 nm) are beyond it
    _compare_inv(inv_netlist, NMOS.format(w="740.00n").replace("l=130.00n", f"l={l}") + "\n" + PMOS)


def test_fingers_merge_only_when_parallel():
    d = _fresh("fingers")
    p = d / "f.spice"
    p.write_text("\n".join([
        ".subckt f A B G VSS",
        "X0 A G B VSS sg13_lv_nmos w=1u l=0.13u",
        "X1 B G A VSS sg13_lv_nmos w=1u l=0.13u",   # parallel finger, drain and source swapped
        "X2 B G C VSS sg13_lv_nmos w=1u l=0.13u",   # in series: stays a device of its own
        "C0 A VSS 1f",
        ".ends", ""]))
    merged = ex.merged_devices(ex.read_netlist(p, "f").devices)
    assert sorted((n, round(w * 1e9)) for _k, w, n in merged) == [(1, 1000), (2, 2000)]


def test_dollar_comments_and_dollar_names():
    d = _fresh("dollar")
    p = d / "n.spice"
    p.write_text("\n".join([
        ".SUBCKT n A VSS",
        "X$1 \\$10 A VSS VSS sg13_lv_nmos w=5e-07 l=1.3e-07 as=2.125e-13",
        "+ ad=2.125e-13 ps=1.85e-06 pd=1.85e-06",
        "C1 \\$10 VSS 0.15f $ **FLOATING",
        ".ENDS n", ""]))
    net = ex.read_netlist(p, "n")
    assert [(m.name, m.d, m.params["pd"]) for m in net.devices] == [("X$1", "\\$10", "1.85e-06")]
    assert net.caps == [("\\$10", "VSS", pytest.approx(0.15e-15))]

"""Build a cell's GDS from its layout script (cells/<cell>/layout.py).

A layout script defines `WIDTH` (nm, a multiple of the site width) and
`draw(canvas)`, drawing with yokededge.draw on the frame of yokededge.template.
CLI: python -m yokededge.layout <cell> [--out DIR] [--rules CSV]"""
import argparse
import importlib.util
import os
from pathlib import Path

import klayout.db as db

from . import kit, template
from .draw import Canvas, Rules


def read_cell(gds, cell: str, error=kit.KitError):
    """(layout, cell) of `cell` in the GDS file gds; raises `error` when the file
    or the cell is missing."""
    gds = Path(gds)
    if not gds.is_file():
        raise error(f"no layout: {gds}")
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as e:          # KLayout's reader: a cut or garbled stream
        raise error(f"{gds}: not a readable layout ({e})") from None
    c = ly.cell(cell)
    if c is None:
        raise error(f"{gds}: no cell {cell}")
    return ly, c


def load_script(cell_dir: Path):
    path = Path(cell_dir) / "layout.py"
    if not path.exists():
        raise kit.KitError(f"no layout script: {path}")
    spec = importlib.util.spec_from_file_location(f"yo_layout_{Path(cell_dir).name}", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def build(cell: str, cell_dir=None, out_dir=None, rules_path=None) -> Path:
    cell_dir = Path(cell_dir) if cell_dir else kit.cell_dir(cell)
    out_dir = Path(out_dir) if out_dir else kit.build_dir(cell)
    out_dir.mkdir(parents=True, exist_ok=True)
    script = load_script(cell_dir)
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(cell)
    canvas = Canvas(ly, top, Rules(rules_path), template.HEIGHT)
    template.frame(canvas, script.WIDTH, getattr(script, "CROSSINGS", None))
    script.draw(canvas)
    gds = out_dir / f"{cell}.gds"
    # Written whole: into a file of its own that then replaces gds, so that a
    # gate reading build/<cell>/<cell>.gds while another one running beside
    # it rebuilds the cell never reads half a stream (the format is named,
    # since the temporary name does not end in .gds).
    tmp = kit.temp_name(gds)
    opt = db.SaveLayoutOptions()
    opt.format = "GDS2"
    try:
        ly.write(str(tmp), opt)
        os.replace(tmp, gds)
    finally:
        if tmp.exists():
            tmp.unlink()
    return gds


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("cell")
    ap.add_argument("--out")
    ap.add_argument("--rules")
    a = ap.parse_args(argv)
    print(build(a.cell, out_dir=a.out, rules_path=a.rules))


if __name__ == "__main__":
    main()

"""Where the kit and the tools are. Every lookup fails loudly: a missing kit
file or tool is an error, never a silent skip (the specification, section 7)."""
import os
import shutil
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
BUILD = Path(os.environ.get("YO_BUILD", ROOT / "build"))
KIT_NAME = "ihp-sg13g2"


class KitError(RuntimeError):
    """A kit file, tool or setting the project needs is not there."""


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root)


def kit(name: str = KIT_NAME) -> Path:
    path = pdk_root() / name
    if not path.is_dir():
        raise KitError(f"kit {name} not found under {pdk_root()}")
    return path


def kit_file(rel: str, name: str = KIT_NAME) -> Path:
    path = kit(name) / rel
    if not path.exists():
        raise KitError(f"kit file missing: {path}")
    return path


def tool(name: str) -> str:
    path = shutil.which(name)
    if not path:
        raise KitError(f"tool not on PATH: {name}")
    return path


def python_exe() -> str:
    """The Python that carries the klayout module, for the kit's run_drc.py and run_lvs.py."""
    exe = os.environ.get("PYTHON_EXE")
    if not exe or not Path(exe).exists():
        raise KitError("PYTHON_EXE is not set or does not exist")
    return exe


def flow_home() -> Path:
    home = os.environ.get("FLOW_HOME")
    if not home or not Path(home).is_dir():
        raise KitError("FLOW_HOME is not set or does not exist")
    return Path(home)


# Kit files, relative to the kit folder.
DRC_DIR = "libs.tech/klayout/tech/drc"
LVS_DIR = "libs.tech/klayout/tech/lvs"
TECH_JSON = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
MAXIMAL_DRC = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc"
STD_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
STD_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
TECH_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
STD_CDL = "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
STD_SPICE = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
STD_VERILOG = "libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v"
MOS_LIB = "libs.tech/ngspice/models/cornerMOSlv.lib"
OSDI = "libs.tech/ngspice/osdi/psp103.osdi"
MAGICRC = "libs.tech/magic/ihp-sg13g2.magicrc"


def std_lib(liberty_name: str) -> Path:
    return kit_file(f"libs.ref/sg13g2_stdcell/lib/{liberty_name}.lib")


# The specification, section 1.3: corner -> MOS section, VDD, temperature,
# kit Liberty to compare (or None), and where it runs.
CORNERS = {
    "typ": dict(mos="mos_tt", vdd=1.20, temp=25, kit_lib="sg13g2_stdcell_typ_1p20V_25C", rc="typical", ci=True),
    "slow": dict(mos="mos_ss", vdd=1.08, temp=125, kit_lib="sg13g2_stdcell_slow_1p08V_125C", rc="typical", ci=True),
    "fast": dict(mos="mos_ff", vdd=1.32, temp=-40, kit_lib="sg13g2_stdcell_fast_1p32V_m40C", rc="typical", ci=False),
    "sf": dict(mos="mos_sf", vdd=1.20, temp=25, kit_lib=None, rc="typical", ci=False),
    "fs": dict(mos="mos_fs", vdd=1.20, temp=25, kit_lib=None, rc="typical", ci=False),
    "slowcold": dict(mos="mos_ss", vdd=1.08, temp=-40, kit_lib=None, rc="typical", ci=False),
}
CI_CORNERS = [c for c, v in CORNERS.items() if v["ci"]]


def cell_dir(cell: str) -> Path:
    path = CELLS / cell
    if not path.is_dir():
        raise KitError(f"no such cell folder: {path}")
    return path


def build_dir(*parts: str) -> Path:
    path = BUILD.joinpath(*parts)
    path.mkdir(parents=True, exist_ok=True)
    return path

"""Extraction of a cell's layout into a netlist that ngspice runs (the
specification, section 7.3), and its check against the cell's CDL.

Why Magic: it is installed, reads the kit's own magicrc and extract rules
($PDK_ROOT/ihp-sg13g2/libs.tech/magic), and extracts a cell in about 0.5 s
of CPU time (1 to 4 s wall time with start-up on this machine). The
project's toolchain notes record that Magic 8.3.629 with the kit's tech file
gives about twice klayout-pex's sidewall coupling on two parallel Metal1 lines
and that which one is right is disputed upstream; no command of this project
runs klayout-pex, so no figure of it is kept here.

What the Magic commands do (as queried from Magic 8.3.629 with
`ext2spice <option>` before and after each setting):
- `extract all` writes <cell>.ext with devices, node areas and perimeters,
  and coupling and substrate capacitances.
- `ext2spice lvs` sets hierarchy on, format ngspice, cthresh infinite
  (no capacitors written), rthresh infinite, global off, merge none.
- `ext2spice cthresh 0` then writes every extracted capacitance again,
  coupling capacitors and capacitance to the substrate, however small.
- `ext2spice format ngspice` (already set by `lvs`, set again for clarity).
- `ext2spice hierarchy off` (added here) writes one flat netlist even if
  the layout has subcells, so that the device checks below see every device;
  `ext2spice subcircuit top on` (added here) keeps it wrapped in a
  `.subckt <cell> <ports>` line, which hierarchy off would otherwise drop.
No wire resistance is extracted (rthresh infinite, extresist off): the
netlist carries device parameters and capacitance only.
The resulting subcircuit has the cell's labels as ports (in Magic's order,
not the CDL's: bind by name), `X<n> d g s b sg13_lv_nmos|sg13_lv_pmos
ad= pd= as= ps= w= l=` device lines with SI-suffixed metre units
(`w=0.42u`, `ad=0.1626p` = 0.1626 um2 in m2), which the kit's ngspice model
subcircuits (libs.tech/ngspice/models/sg13g2_moslv_mod.lib) take as they
are: no prefix or unit rewriting is needed, and extract() raises if a device
line is not one of those two subcircuit calls. Substrate capacitance lands
on the net the substrate taps connect to (VSS in the kit's template).
Fingers of one schematic device come out as separate parallel devices, each
with its own diffusion areas; they are left so for simulation and merged only
for the comparison with the CDL (same type, gate, bulk, L and source/drain
pair).
"""
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from . import kit, tools


class ExtractError(RuntimeError):
    """The extraction is missing, empty or does not match the schematic."""


MOS_TYPES = ("sg13_lv_nmos", "sg13_lv_pmos")
# Total W per type and every L must agree to within half a nanometre: the kit
# draws on a 5 nm grid, so this only absorbs the rounding of printed numbers.
# (LVS, section 7.2, checks each device; this is a coarse guard on the
# extraction the simulations use.)
W_TOL = 0.5e-9

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
           "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUM = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)


def spice_number(text: str) -> float:
    m = _NUM.match(text.strip())
    if not m:
        raise ExtractError(f"not a SPICE number: {text!r}")
    value = float(m.group(1))
    if m.group(2):
        value *= _SUFFIX[m.group(2).lower()]
    return value


@dataclass
class Mos:
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str
    w: float  # metres, times m
    l: float
    params: dict = field(default_factory=dict)


@dataclass
class Netlist:
    name: str
    ports: list
    devices: list          # Mos, flattened
    caps: list             # (net_a, net_b, farads)


def _logical_lines(text: str) -> list:
    out = []
    for raw in text.splitlines():
        # an inline comment starts at a "$" standing alone (Magic's " $ **FLOATING");
        # a "$" inside a name (klayout's "X$1", "\$10") is part of the name
        line = "" if raw.lstrip().startswith("*") else re.split(r"\s\$(?:\s|$)", raw, maxsplit=1)[0].rstrip()
        if not line.strip():
            continue
        if line.lstrip().startswith("+") and out:
            out[-1] += " " + line.lstrip()[1:]
        else:
            out.append(line.strip())
    return out


def _subckts(text: str) -> dict:
    """name (lower case) -> (name, ports, body lines)."""
    subs, cur = {}, None
    for line in _logical_lines(text):
        tok = line.split()
        key = tok[0].lower()
        if key == ".subckt":
            cur = (tok[1], [t for t in tok[2:] if "=" not in t], [])
            subs[tok[1].lower()] = cur
        elif key == ".ends":
            cur = None
        elif cur is not None:
            cur[2].append(line)
    return subs


def _flatten(subs: dict, name: str, nets: dict, prefix: str, out: Netlist, depth: int = 0) -> None:
    if depth > 20:
        raise ExtractError(f"subcircuit nesting too deep at {name}")
    _, ports, body = subs[name.lower()]

    def net(n):
        return nets.get(n, prefix + n)

    for line in body:
        tok = line.split()
        pos = [t for t in tok if "=" not in t]
        kv = {}
        for t in tok:
            if "=" in t:
                k, v = t.split("=", 1)
                kv[k.lower()] = v
        first = tok[0][0].upper()
        if first in "MX" and len(pos) >= 6 and pos[5].lower() in MOS_TYPES:
            if "w" not in kv or "l" not in kv:
                raise ExtractError(f"device without w or l: {line}")
            mult = spice_number(kv.get("m", "1"))
            out.devices.append(Mos(prefix + tok[0], net(pos[1]), net(pos[2]), net(pos[3]), net(pos[4]),
                                   pos[5].lower(), spice_number(kv["w"]) * mult, spice_number(kv["l"]), kv))
        elif first == "X":
            sub = pos[-1]
            if sub.lower() not in subs:
                raise ExtractError(f"unknown subcircuit or device {sub!r} in: {line}")
            sub_ports = subs[sub.lower()][1]
            conns = pos[1:-1]
            if len(conns) != len(sub_ports):
                raise ExtractError(f"port count mismatch in: {line}")
            inner = {p: net(c) for p, c in zip(sub_ports, conns)}
            _flatten(subs, sub, inner, prefix + tok[0] + "/", out, depth + 1)
        elif first == "C":
            out.caps.append((net(pos[1]), net(pos[2]), spice_number(pos[3])))
        elif first == "M":
            raise ExtractError(f"MOS device of an unknown model: {line}")
        elif first == "." or first == "*":
            continue
        else:
            raise ExtractError(f"netlist line not understood: {line}")


def read_netlist(path, cell: str) -> Netlist:
    """Read subcircuit `cell` of a SPICE or CDL file, flattened."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise ExtractError(f"netlist missing or empty: {path}")
    subs = _subckts(path.read_text())
    if cell.lower() not in subs:
        raise ExtractError(f"no subcircuit {cell} in {path}")
    name, ports, _ = subs[cell.lower()]
    out = Netlist(name, list(ports), [], [])
    _flatten(subs, cell, {p: p for p in ports}, "", out)
    return out


def merged_devices(devices: list) -> list:
    """Merge parallel fingers: same model, gate, bulk, L and source/drain pair."""
    groups = {}
    for d in devices:
        key = (d.model, d.g, d.b, frozenset((d.s, d.d)), round(d.l * 1e12))
        groups.setdefault(key, []).append(d)
    return [(key, sum(d.w for d in ds), len(ds)) for key, ds in groups.items()]


def compare(extracted: Netlist, schematic: Netlist) -> None:
    """Raise ExtractError unless device count (fingers merged), total W per
    device type, the set of L values and the port names agree."""
    errors = []
    if set(extracted.ports) != set(schematic.ports):
        errors.append(f"ports differ: layout {sorted(extracted.ports)} schematic {sorted(schematic.ports)}")
    n_lay, n_sch = len(merged_devices(extracted.devices)), len(schematic.devices)
    if n_lay != n_sch:
        errors.append(f"device count differs: layout {n_lay} (fingers merged) schematic {n_sch}")
    for model in MOS_TYPES:
        wl = sum(d.w for d in extracted.devices if d.model == model)
        ws = sum(d.w for d in schematic.devices if d.model == model)
        if abs(wl - ws) > W_TOL:
            errors.append(f"total W of {model} differs: layout {wl * 1e6:.3f} um schematic {ws * 1e6:.3f} um")
    ll = sorted({round(d.l * 1e9) for d in extracted.devices})
    ls = sorted({round(d.l * 1e9) for d in schematic.devices})
    if ll != ls or any(min(abs(d.l - s.l) for s in schematic.devices) > W_TOL for d in extracted.devices):
        errors.append(f"L values differ: layout {ll} nm schematic {ls} nm")
    if errors:
        raise ExtractError("; ".join(errors))


def schematic_for(cell: str) -> tuple:
    """(path, subcircuit) of the cell's hand-written CDL, or of the kit's CDL
    for a kit cell. Raises if neither has it."""
    own = kit.CELLS / cell / f"{cell}.cdl"
    if own.is_file():
        return own, cell
    kit_cdl = kit.kit_file(kit.STD_CDL)
    if re.search(rf"^\.subckt\s+{re.escape(cell)}\s", kit_cdl.read_text(), re.I | re.M):
        return kit_cdl, cell
    raise ExtractError(f"no schematic for {cell}: neither {own} nor the kit's CDL has it")


MAGIC_SCRIPT = """\
gds read {gds}
if {{[lsearch [cellname list allcells] {cell}] < 0}} {{
    puts stderr "YO-ERROR: cell {cell} not in {gds}"
    quit -noprompt
}}
load {cell}
select top cell
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice format ngspice
ext2spice -o {out}
puts stdout "YO-DONE"
quit -noprompt
"""


def extract(gds, cell: str, out_dir, cdl=None) -> Path:
    """Extract `cell` from `gds` with Magic into out_dir/<cell>.spice and
    return that path. The netlist is checked: it must hold subcircuit
    `cell`, only sg13_lv_nmos/sg13_lv_pmos subcircuit devices, and match the
    schematic (cdl, by default the cell's own CDL or the kit's CDL) in port
    names, device count (fingers merged), total W per type and L."""
    gds = Path(gds).resolve()
    if not gds.is_file() or gds.stat().st_size == 0:
        raise ExtractError(f"GDS missing or empty: {gds}")
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    out = out_dir / f"{cell}.spice"
    for stale in (out, out_dir / f"{cell}.ext"):
        if stale.exists():
            stale.unlink()
    script = out_dir / "extract.tcl"
    script.write_text(MAGIC_SCRIPT.format(gds=gds, cell=cell, out=out.name))
    rc = kit.kit_file(kit.MAGICRC)
    proc = tools.run_tool([kit.tool("magic"), "-dnull", "-noconsole", "-rcfile", str(rc), script.name],
                        cwd=out_dir, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                        stdin=subprocess.DEVNULL)
    (out_dir / "magic.log").write_text(proc.stdout)
    if "YO-ERROR" in proc.stdout or "YO-DONE" not in proc.stdout:
        raise ExtractError(f"Magic did not finish the extraction of {cell}; see {out_dir / 'magic.log'}")
    if not out.is_file() or out.stat().st_size == 0:
        raise ExtractError(f"Magic wrote no netlist {out}")
    net = read_netlist(out, cell)
    check_devices(net)
    sch_path, sch_cell = (schematic_for(cell) if cdl is None else (Path(cdl), cell))
    compare(net, read_netlist(sch_path, sch_cell))
    return out


def check_devices(net: Netlist) -> None:
    if not net.devices:
        raise ExtractError(f"{net.name}: no devices extracted")
    for d in net.devices:
        if d.model not in MOS_TYPES or not d.name.upper().startswith("X"):
            raise ExtractError(f"{net.name}: device {d.name} is not a {MOS_TYPES} subcircuit call")
    if not net.caps:
        raise ExtractError(f"{net.name}: no parasitic capacitance extracted")


def port_order(netlist_path, cell: str) -> list:
    """The extracted subcircuit's ports in Magic's order, for binding by name."""
    return read_netlist(netlist_path, cell).ports

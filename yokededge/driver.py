"""The driver of the setup and hold benches (the specification, section 6.1).

Setup and hold must stay safe with a real driver. D of a pass-device latch
loads its driver with more than a capacitance: on yo_detff_yu12_1 a falling D
pulled down by the kit's sg13g2_buf_1 hangs above its rail while the pass
device lets the restore device fight it, so an ideal source on the pin (no
output resistance) writes the storage node faster than any real driver does,
and its setup with D falling came out 50 ps (typ) to 85 ps (slow) shorter
than with sg13g2_buf_1 (yokededge/drivergate.py).

The constraint benches of yokededge/charlib.py therefore drive D and CLK each
from an ideal ramp (the table's 20-80% slew) through a resistor: the output
resistance of sg13g2_buf_1, the driver the kit's own Liberty was characterised
with (its release notes), measured here at run time at each corner. The
resistance is that of the output device that drives the move, in its linear
region: the output of a buf_1 held low (high) by its input, forced 10% of
VDD off its rail, over the current it then sinks (sources). A falling move
takes the NMOS figure, a rising one the PMOS figure.

Setup and hold are then measured at the pins (D's 50% point to CLK's 50%
point), as the driver bench measures them and as a timer applies them.

What this model leaves out: a real driver is weakest midway through its own
transition, when the D move couples through the pass device's gate into the
CLK pin; a fixed resistor holds the CLK pin there too firmly. UNMET.md lists
the arc this leaves over the limit."""
import re
import threading
from pathlib import Path

from . import kit, spice

PROBE = 0.1                       # the output is forced this fraction of VDD off its rail
DRIVER_CELL = "sg13g2_buf_1"


class DriverError(RuntimeError):
    """The driver's resistance could not be measured."""


def deck(corner: str) -> str:
    """Two sg13g2_buf_1 whose outputs are forced PROBE x VDD off the rail their
    input sets: one held low (input 0), one held high (input VDD)."""
    return "\n".join([
        spice.header(corner, f"driver resistance of {DRIVER_CELL}"),
        kit.kit_subckt(DRIVER_CELL),
        "VDD vdd 0 {vdd}",
        "VINL inl 0 0",
        "VINH inh 0 {vdd}",
        f"XLOW outl inl vdd 0 {DRIVER_CELL}",
        f"XHIGH outh inh vdd 0 {DRIVER_CELL}",
        f"VPL outl 0 {{{PROBE}*vdd}}",
        f"VPH outh 0 {{{1 - PROBE}*vdd}}",
        ".op",
        ".control",
        "set num_threads=1",
        "run",
        "print i(vpl) i(vph)",
        ".endc",
        ".end",
        ""])


def parse(log: str, vdd: float) -> dict:
    """{"fall": ohm, "rise": ohm} from the log of deck(); anything missing or
    not positive is an error."""
    out = {}
    for key, name in (("fall", "vpl"), ("rise", "vph")):
        m = re.search(rf"^\s*i\({name}\)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)
        if not m:
            raise DriverError(f"no current i({name}) in the driver log")
        i = abs(float(m.group(1)))
        if not i > 0:
            raise DriverError(f"i({name}) = {m.group(1)}: no current")
        out[key] = PROBE * vdd / i
    return out


_CACHE: dict = {}
_LOCK = threading.Lock()


def resistance(corner: str, run_dir: Path | None = None) -> dict:
    """The output resistance (ohm) of sg13g2_buf_1 at `corner`, by the direction
    of the move it drives: {"fall": NMOS, "rise": PMOS}; measured once a process."""
    with _LOCK:
        if corner in _CACHE:
            return _CACHE[corner]
        d = Path(run_dir) if run_dir else kit.build_dir("driver", corner)
        out = parse(spice.run(deck(corner), d, "driver"), kit.CORNERS[corner]["vdd"])
        _CACHE[corner] = out
        return out

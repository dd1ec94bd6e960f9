"""Stimuli of the specification, section 5.1: a 50% duty clock with 100 ps
edges, 16-bit data sequences made of the patterns 00000000, 11111111,
11001100 and 10101010 (activities 0, 0.5 and 1), D changing midway between
two capturing edges, base rate 1 Gb/s (a DETFF clock of 500 MHz: one bit per
clock edge; the single-edge cell takes one bit per clock period, its clock at
1 GHz), and the 128-cycle runs of the four patterns that the bench of
section 5.3 takes its power and energy per bit from (256 bits for a DETFF,
128 for the single-edge cell).

Each stimulus is a small text file in tests/cases/stimuli/, written by
`python -m yokededge.stimulus [dir]` and committed; a test regenerates them and
compares. Timing (all in ps), bit i (i = 0, 1, ...):
- capturing edge i has its 50% point at lead + i * bit. A DETFF's clock
  (`clock detff`, period 2 bits) starts low, so even edges rise and odd edges
  fall; a single-edge cell's clock (`clock setff`, period 1 bit) rises at
  every capturing edge and falls midway between two. Duty 50%; each clock
  edge is a linear ramp of `edge` centred on its 50% point;
- D holds bit i from lead + (i - 1/2) * bit to lead + (i + 1/2) * bit, each
  change a ramp of `edge` centred midway between two capturing edges (bit 0
  is D's level from time 0);
- Q for bit i is sampled just before the next capturing edge starts, at
  lead + (i + 1) * bit - edge / 2;
- the run ends at the last sample.
"""
import sys
from dataclasses import dataclass
from pathlib import Path

from . import kit

PATTERNS = {  # pattern -> activity (the specification, section 5.1)
    "00000000": 0.0,
    "11111111": 0.0,
    "11001100": 0.5,
    "10101010": 1.0,
}
BIT_PS = 1000      # 1 Gb/s
EDGE_PS = 100      # clock and data edges
LEAD_PS = 1000     # first capturing edge
STIM_DIR = kit.ROOT / "tests" / "cases" / "stimuli"

# The simulation gate's run (the specification, section 7.3): 47 bits that mix
# the four patterns so that each clock edge captures both levels and makes Q
# rise and fall. The run of zeros is cut to 7 bits so that the patterns after
# it start on a falling edge (bit 0 is captured on a rising edge); without
# that, Q would never rise on a falling edge. The full 128-cycle runs belong
# to the bench (section 5.3).
GATE_MIX = "10101010" "11001100" "0000000" "10101010" "11111111" "11001100"


@dataclass(frozen=True)
class Stimulus:
    name: str
    bits: str
    bit_ps: int = BIT_PS
    edge_ps: int = EDGE_PS
    lead_ps: int = LEAD_PS
    clock: str = "detff"

    @property
    def clock_period_ps(self) -> int:
        return 2 * self.bit_ps if self.clock == "detff" else self.bit_ps

    @property
    def cycles(self) -> int:
        """Clock cycles the bits take (two bits a cycle for a DETFF)."""
        return len(self.bits) // 2 if self.clock == "detff" else len(self.bits)

    def edge_time(self, k: int) -> int:
        return self.lead_ps + k * self.bit_ps

    def sample_time(self, i: int) -> int:
        return self.edge_time(i + 1) - self.edge_ps // 2

    def edge_kind(self, i: int) -> str:
        return "rise" if i % 2 == 0 or self.clock == "setff" else "fall"

    @property
    def stop_ps(self) -> int:
        return self.sample_time(len(self.bits) - 1)

    def activity(self) -> float:
        """Changes per bit, the sequence taken as repeating."""
        b = self.bits
        return sum(b[i] != b[i - 1] for i in range(len(b))) / len(b)

    def clock_points(self) -> list:
        """(t_ps, level 0/1) corners of the clock's piecewise-linear wave."""
        pts, level, h = [(0, 0)], 0, self.edge_ps // 2
        if self.clock == "detff":
            changes = [self.edge_time(k) for k in range(len(self.bits) + 1)]
        else:  # rise at each capturing edge, fall midway between two
            changes = [self.edge_time(k) + j * self.bit_ps // 2
                       for k in range(len(self.bits) + 1) for j in (0, 1)]
        for t in changes:
            pts += [(t - h, level), (t + h, 1 - level)]
            level = 1 - level
        return pts

    def data_points(self) -> list:
        pts, h = [(0, int(self.bits[0]))], self.edge_ps // 2
        for i in range(1, len(self.bits)):
            if self.bits[i] != self.bits[i - 1]:
                mid = self.edge_time(i) - self.bit_ps // 2
                pts += [(mid - h, int(self.bits[i - 1])), (mid + h, int(self.bits[i]))]
        return pts

    def text(self) -> str:
        return "\n".join([
            "# yokededge stimulus (the specification, section 5.1); written by",
            "# yokededge/stimulus.py, do not edit: times in ps, see that module.",
            f"name {self.name}",
            f"bit_ps {self.bit_ps}",
            f"edge_ps {self.edge_ps}",
            f"lead_ps {self.lead_ps}",
            f"clock {self.clock}",
            f"clock_period_ps {self.clock_period_ps}",
            "clock_duty_pct 50",
            f"bits {self.bits}",
            "",
        ])


RUN_CYCLES = 128   # the 128-cycle runs of section 5.1


def run_bits(pattern: str, clock: str) -> str:
    """The bits of a 128-cycle run of `pattern` (two bits a cycle for a DETFF)."""
    n = RUN_CYCLES * (2 if clock == "detff" else 1)
    return (pattern * (n // len(pattern) + 1))[:n]


def stimuli() -> list:
    out = [Stimulus(f"pattern_{p}", p * 2) for p in PATTERNS]  # 16-bit sequences, DETFF
    out += [Stimulus(f"setff_pattern_{p}", p * 2, clock="setff") for p in PATTERNS]
    out += [Stimulus(f"{clock}_run128_{p}", run_bits(p, clock), clock=clock)
            for clock in ("detff", "setff") for p in PATTERNS]
    out.append(Stimulus("gate_mix", GATE_MIX))
    return out


def parse(text: str, source: str = "stimulus") -> Stimulus:
    fields = {}
    keys = ("name", "bit_ps", "edge_ps", "lead_ps", "clock", "clock_period_ps", "clock_duty_pct", "bits")
    for n, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.split()
        if len(parts) != 2 or parts[0] not in keys or parts[0] in fields:
            raise ValueError(f"{source}:{n}: line not understood: {line!r}")
        fields[parts[0]] = parts[1]
    missing = set(keys) - set(fields)
    if missing:
        raise ValueError(f"{source}: missing {sorted(missing)}")
    bits = fields["bits"]
    if len(bits) < 4 or set(bits) - {"0", "1"}:
        raise ValueError(f"{source}: bits must be at least 4 characters of 0 and 1")
    if fields["clock"] not in ("detff", "setff"):
        raise ValueError(f"{source}: clock must be detff or setff")
    st = Stimulus(fields["name"], bits, int(fields["bit_ps"]), int(fields["edge_ps"]), int(fields["lead_ps"]),
                  fields["clock"])
    if not (0 < st.edge_ps < st.clock_period_ps // 4 and st.lead_ps >= st.bit_ps):
        raise ValueError(f"{source}: timing out of range")
    if int(fields["clock_period_ps"]) != st.clock_period_ps or fields["clock_duty_pct"] != "50":
        raise ValueError(f"{source}: clock period or duty does not match the clock kind and bit time")
    return st


def load(name: str, folder: Path = STIM_DIR) -> Stimulus:
    path = Path(folder) / f"{name}.stim"
    if not path.is_file():
        raise FileNotFoundError(f"stimulus missing: {path}")
    return parse(path.read_text(), str(path))


def write_all(folder: Path = STIM_DIR) -> list:
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for st in stimuli():
        p = folder / f"{st.name}.stim"
        p.write_text(st.text())
        paths.append(p)
    return paths


if __name__ == "__main__":
    for p in write_all(Path(sys.argv[1]) if len(sys.argv) > 1 else STIM_DIR):
        print(p)

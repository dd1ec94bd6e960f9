"""The files the build and the gates read from ../shared, beside the
repository (the specification and the references), checked before anything
else runs: `make` and `make test` call this first and stop at once, naming
each file that is missing or empty (`python -m yokededge.sharedcheck`).

Read from there: the specification (the gates' limits, section 4's cells,
section 8's constraints), the references' index and every reference it lists
(the paper's tables beside the ranking, yokededge/benchreport.py)."""
import sys
from pathlib import Path

from . import kit

SHARED = kit.ROOT.parent / "shared"


def problems(shared: Path = SHARED) -> list[str]:
    """One line per file that is missing or empty ([] when all are there)."""
    out = []

    def need(path: Path) -> bool:
        if not path.is_file():
            out.append(f"missing: {path}")
            return False
        if path.stat().st_size == 0:
            out.append(f"empty: {path}")
            return False
        return True

    need(shared / "specification.md")
    index = shared / "references" / "INDEX.md"
    if need(index):
        files = []
        for line in index.read_text().splitlines():
            f = [x.strip() for x in line.strip().strip("|").split("|")]
            if len(f) >= 3 and f[2].startswith("`") and f[2].endswith("`"):
                files.append(f[2].strip("`"))
        if not files:
            out.append(f"{index} lists no reference file")
        for name in files:
            need(shared / "references" / name)
    return out


def main() -> int:
    bad = problems()
    if bad:
        print("the files read from ../shared are not all there (make and make test stop):\n  "
              + "\n  ".join(bad), file=sys.stderr)
        return 1
    print(f"shared: every file read from {SHARED} is there")
    return 0


if __name__ == "__main__":
    sys.exit(main())

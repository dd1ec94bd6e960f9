"""Test stand-in for the kit's run_drc.py (used by tests/test_drc.py only):
copies a fixture result database into the run folder (or none, given "-")
and exits with the given code, so that the verdict logic of
yokededge.signoff.drc can be fed disagreeing inputs."""
import shutil
import sys
from pathlib import Path

run_dir, lyrdb, code = Path(sys.argv[1]), sys.argv[2], int(sys.argv[3])
run_dir.mkdir(parents=True, exist_ok=True)
if lyrdb != "-":
    shutil.copy(lyrdb, run_dir / "fixture_fixture_top_full.lyrdb")
sys.exit(code)

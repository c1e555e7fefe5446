"""Generated schematic tests"""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
TOOLS = ROOT / "tools" / "schematic"
GENERATED = sorted(path.stem for path in TOOLS.glob("*.py") if path.stem != "xsch")


@pytest.mark.parametrize("cell", GENERATED)
def test_schematic_matches_generator(cell, tmp_path):
    # Regenerate into a scratch folder
    out = tmp_path / f"{cell}.sch"
    subprocess.run([sys.executable, str(TOOLS / f"{cell}.py"), str(out)], check=True, capture_output=True)

    # Compare with the committed file
    committed = ROOT / "cells" / f"{cell}.sch"
    assert out.read_bytes() == committed.read_bytes(), \
        f"cells/{cell}.sch differs from tools/schematic/{cell}.py: edit the generator and rerun it"

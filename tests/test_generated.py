"""Committed netlists equal their generators' output."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
GENERATED = [
    ("circuits/cap_array.spice", [sys.executable, "tools/gen_cap_array.py"]),
    ("circuits/sar_analog.spice", [sys.executable, "tools/gen_sar_analog.py"]),
    ("benches/design_constants.spice", [sys.executable, "-m", "dabsarcal.constants"]),
]


@pytest.mark.parametrize("path, command", GENERATED)
def test_generated_file_is_current(path, command):
    print(f"regenerating {path}")
    made = subprocess.run(command, cwd=ROOT, check=True, capture_output=True, text=True).stdout
    assert (ROOT / path).read_text() == made, f"{path} differs from its generator's output"

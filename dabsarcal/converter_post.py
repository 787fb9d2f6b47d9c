"""Converter bench figures from the codes that the controller wrote."""

import math
import os
import sys
from pathlib import Path

from . import constants as k
from . import controller
from .sar import code_of

CODES_FILE = "codes.txt"

# code_fine carries two bits below the code
FINE_STEPS = 1 << controller.FINE_FRACTION


class BenchError(Exception):
    pass


def read_codes(path):
    """Rows of (time_ns, code, swapped, calibrating, code_fine) from the controller's record."""
    if not path.exists():
        raise BenchError(f"{path} is missing: the controller wrote no codes")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        try:
            if len(words) != 5:
                raise ValueError
            time_ns = float(words[0])
            code, swapped, calibrating, fine = (int(word) for word in words[1:])
        except ValueError:
            raise BenchError(f"{path}:{number}: can't read '{line.strip()}'") from None
        if (not 0 <= code < k.CODES or swapped not in (0, 1) or calibrating not in (0, 1)
                or not 0 <= fine < k.CODES * FINE_STEPS or not math.isfinite(time_ns)):
            raise BenchError(f"{path}:{number}: out of range: '{line.strip()}'")
        if fine // FINE_STEPS != code:
            raise BenchError(f"{path}:{number}: code_fine {fine} does not begin with code {code}")
        rows.append((time_ns, code, swapped, calibrating, fine))
    return rows


def ideal_code(volts):
    return code_of(volts / k.LSB)


def figures(rows):
    ramp = [(code, fine) for _, code, _, calibrating, fine in rows if not calibrating]
    if len(ramp) != len(k.RAMP_CODES):
        raise BenchError(f"{len(ramp)} normal codes, expected {len(k.RAMP_CODES)}")
    errors = [code - ideal_code(k.code_centre(level)) for (code, _), level in zip(ramp, k.RAMP_CODES)]
    pair = [(code, swapped, fine) for _, code, swapped, calibrating, fine in rows if calibrating]
    if sorted(swapped for _, swapped, _ in pair) != [0, 1]:
        raise BenchError(f"the pair should give one normal and one swapped code, not {pair}")
    normal = next(row for row in pair if not row[1])
    swapped = next(row for row in pair if row[1])
    return {
        "ramp_error_lsb": max(abs(error) for error in errors),
        "pair_difference_lsb": normal[0] - swapped[0],
        "pair_normal_code": normal[0],
        "pair_swapped_code": swapped[0],
        "pair_normal_fine_code": normal[2],
        "pair_swapped_fine_code": swapped[2],
    } | {f"ramp_code{index}": code for index, (code, _) in enumerate(ramp)} \
      | {f"ramp_fine_code{index}": fine for index, (_, fine) in enumerate(ramp)}


def main(folder=None):
    folder = Path(folder or os.environ.get("SIGNOFF_DIR", "."))
    print(f"reading {folder / CODES_FILE}", file=sys.stderr)
    try:
        values = figures(read_codes(folder / CODES_FILE))
    except BenchError as error:
        print(f"converter_post: error: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))

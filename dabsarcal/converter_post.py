"""Converter bench figures from the codes that the controller wrote."""

import math
import os
import sys
from pathlib import Path

from . import constants as k
from .sar import code_of

CODES_FILE = "codes.txt"


class BenchError(Exception):
    pass


def read_codes(path):
    """Rows of (time_ns, code, swapped, calibrating) from the controller's record."""
    if not path.exists():
        raise BenchError(f"{path} is missing: the controller wrote no codes")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        try:
            if len(words) != 4:
                raise ValueError
            time_ns, code, swapped, calibrating = float(words[0]), int(words[1]), int(words[2]), int(words[3])
        except ValueError:
            raise BenchError(f"{path}:{number}: can't read '{line.strip()}'") from None
        if not 0 <= code < k.CODES or swapped not in (0, 1) or calibrating not in (0, 1) or not math.isfinite(time_ns):
            raise BenchError(f"{path}:{number}: out of range: '{line.strip()}'")
        rows.append((time_ns, code, swapped, calibrating))
    return rows


def ideal_code(volts):
    return code_of(volts / k.LSB)


def figures(rows):
    ramp = [code for _, code, _, calibrating in rows if not calibrating]
    if len(ramp) != len(k.RAMP_CODES):
        raise BenchError(f"{len(ramp)} normal codes, expected {len(k.RAMP_CODES)}")
    errors = [code - ideal_code(k.code_centre(level)) for code, level in zip(ramp, k.RAMP_CODES)]
    pair = [(code, swapped) for _, code, swapped, calibrating in rows if calibrating]
    if sorted(swapped for _, swapped in pair) != [0, 1]:
        raise BenchError(f"the pair should give one normal and one swapped code, not {pair}")
    normal = next(code for code, swapped in pair if not swapped)
    swapped = next(code for code, swapped in pair if swapped)
    return {
        "ramp_error_lsb": max(abs(error) for error in errors),
        "pair_difference_lsb": normal - swapped,
        "pair_normal_code": normal,
        "pair_swapped_code": swapped,
    } | {f"ramp_code{index}": code for index, code in enumerate(ramp)}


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

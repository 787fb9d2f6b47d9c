"""Converter bench: transistor transient, block figures and the model."""

import math
import os
import sys

from . import constants as k
from . import converter_post as post
from . import runs
from .model import agreement

MINUTES = 90
CONTROLLER = runs.ROOT / "build" / "rtl" / "sar_cosim.vvp"

# block figures that the model takes at this corner
# The offset bench has no mismatch here, so it gives the nominal comparator's trip point.
BLOCKS = ("dac", "driver", "switch", "comparator_offset")


def level_shift():
    """Shift of every ramp level off its code centre, in LSB, for runs near the code edges."""
    text = os.environ.get("DABSARCAL_LEVEL_SHIFT_LSB", "0")
    try:
        shift = float(text)
    except ValueError:
        shift = math.nan
    if not math.isfinite(shift):
        raise runs.RunError(f"DABSARCAL_LEVEL_SHIFT_LSB is '{text}', not a number of LSB")
    return shift


def transient():
    """Supply current and code figures of the converter deck."""
    if not CONTROLLER.exists():
        raise runs.RunError(f"{CONTROLLER} is missing: run make rtl")

    # link the controller under a lower-case name
    folder = runs.folder("converter")
    link = folder / CONTROLLER.name
    link.unlink(missing_ok=True)
    link.symlink_to(CONTROLLER)

    (folder / post.CODES_FILE).unlink(missing_ok=True)
    figures = runs.run("converter", ("idd_ua",), MINUTES, [f".param level_shift_lsb={level_shift()!r}"])
    return figures["idd_ua"], post.figures(post.read_codes(folder / post.CODES_FILE))


def main():
    try:
        blocks = runs.run_blocks(BLOCKS)
        idd_ua, values = transient()
    except (runs.RunError, post.BenchError) as error:
        print(f"Error: converter bench: {error}", file=sys.stderr)
        return 1

    # transistor figures
    values["idd_ua"] = idd_ua
    for name, value in values.items():
        print(f"{name} = {value}")

    # model against transistors
    ramp = [values[f"ramp_code{index}"] for index in range(len(k.RAMP_CODES))]
    pair = (values["pair_normal_code"], values["pair_swapped_code"])
    for name, value in agreement(blocks, ramp, pair).items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

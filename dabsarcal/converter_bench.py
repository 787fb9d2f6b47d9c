"""Converter bench: transistor transient, block figures and the model."""

import os
import sys
from pathlib import Path

from . import constants as k
from . import converter_post as post
from .blocks import BlockError, assemble, check, figures_of, note, printed, run_blocks, setting, simulate
from .model import agreement

DECK = Path("benches/converter.sp")
MINUTES = 90

# block figures that the model takes at this corner
# The offset bench has no mismatch here, so it gives the nominal comparator's trip point.
BLOCKS = ("dac", "driver", "switch", "comparator_offset")


def transient(folder):
    """Figures of the converter deck and its codes, from a run in folder."""
    text = assemble(DECK, folder)
    note(f"converter at {os.environ.get('SIGNOFF_CORNER', '')}: simulating in {folder}")
    log, seconds = simulate(folder, MINUTES)
    check(log, text, folder / "run.log")
    note(f"converter at {os.environ.get('SIGNOFF_CORNER', '')}: {seconds:.1f} CPU seconds")
    figures = figures_of(printed(log), ("idd_ua",), "converter")
    return figures["idd_ua"], post.figures(post.read_codes(folder / post.CODES_FILE))


def main():
    try:
        here = Path(setting("DIR"))
        blocks = run_blocks(BLOCKS, here)
        idd_ua, values = transient(here / "converter")
    except (BlockError, post.BenchError) as error:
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

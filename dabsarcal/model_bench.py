"""Model bench: block runs at the corner, then calibration and a sine near Nyquist."""

import os
import sys
import time
from pathlib import Path

import numpy as np

from . import controller
from . import model
from .blocks import run_blocks

BLOCKS = ("dac", "driver", "switch", "comparator_offset", "comparator_noise", "comparator_delay", "comparator_history")

# The random offset of each mismatch draw takes the specification's bound, because the
# 40-sample offset runs belong to the offset row and not to this bench.
OFFSET_SIGMA_MV = 5.0


def say(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def corner_parameters(folder):
    blocks = run_blocks(BLOCKS, folder)
    return model.Parameters.from_blocks(blocks, float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"]))


def array():
    with open(os.environ["SIGNOFF_NETLIST"]) as netlist:
        return model.array_capacitors(netlist.read())


def sine_draws(parameters, capacitors):
    """Calibrate each mismatch draw on the sine, then convert the sine with the frozen weights."""
    signal, _ = model.test_sine()
    results = []
    for seed in model.SEEDS:
        started = time.process_time()
        units_p, units_n = model.draw_units(seed, capacitors)
        converter = model.Converter(model.with_offset(parameters, seed, OFFSET_SIGMA_MV), units_p, units_n, seed=seed)
        before = model.sine_figures(converter, controller.Controller())
        state, settle = model.calibrate(converter, signal)
        after = model.sine_figures(converter, state)
        say(f"draw {seed}: SNDR {before.sndr_db:.2f} dB with nominal weights, {after.sndr_db:.2f} dB calibrated, "
            f"SFDR {after.sfdr_db:.2f} dB, settled after {settle} pairs ({time.process_time() - started:.1f} s)")
        results.append((after.sndr_db, after.sfdr_db, settle, before.sndr_db))
    return results


def dc_draws(parameters, capacitors):
    """Calibrate the first draw on each DC level, and give each level's worst weight error."""
    units_p, units_n = model.draw_units(model.SEEDS[0], capacitors)
    errors = []
    for level in model.DC_LEVELS_LSB:
        converter = model.Converter(parameters, units_p, units_n, seed=model.SEEDS[0])
        state, _ = model.calibrate(converter, model.dc(level))
        worst = float(np.max(np.abs(model.weight_errors(state, converter))))
        say(f"DC {level:+.1f} LSB: worst weight error {worst:.3f} LSB")
        errors.append(worst)
    return errors


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/model"))
    folder.mkdir(parents=True, exist_ok=True)
    say(f"block runs at {os.environ.get('SIGNOFF_CORNER', '?')} in {folder}")
    parameters = corner_parameters(folder)
    say(f"parameters {parameters}")

    capacitors = array()
    draws = sine_draws(parameters, capacitors)
    sndr, sndr_draw = min((row[0], index) for index, row in enumerate(draws))
    sfdr, _ = min((row[1], index) for index, row in enumerate(draws))
    settle = max(row[2] for row in draws)
    print(f"sndr_db = {sndr:.3f}")
    print(f"sfdr_db = {sfdr:.3f}")
    print(f"settle_pairs = {settle}")
    print(f"sndr_worst_draw = {model.SEEDS[sndr_draw]}")
    print(f"sndr_nominal_weights_db = {min(row[3] for row in draws):.3f}")

    dc_errors = dc_draws(parameters, capacitors)
    for index, error in enumerate(dc_errors):
        print(f"dc_weight_error_level{index}_lsb = {error:.4f}")
    print(f"dc_weight_error_lsb = {max(dc_errors):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Model bench: block runs at the corner, then calibration and a sine near Nyquist."""

import dataclasses
import json
import os
import sys
import time
from pathlib import Path

import numpy as np

from . import controller
from . import model
from . import runs

BLOCKS = ("dac", "driver", "switch", "comparator_offset", "comparator_noise", "comparator_delay", "comparator_history")

# The random offset of each mismatch draw takes the specification's bound, because the
# 40-sample offset runs belong to the offset row and not to this bench.
OFFSET_SIGMA_MV = 5.0
PARAMETERS_FILE = "parameters.json"


def say(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def corner_parameters(folder):
    blocks = runs.run_blocks(BLOCKS)
    parameters, capacitors = model.corner_inputs(blocks)
    record = {"corner": os.environ.get("SIGNOFF_CORNER"), "blocks": blocks,
              "parameters": dataclasses.asdict(parameters), "capacitors": capacitors}
    (folder / PARAMETERS_FILE).write_text(json.dumps(record, indent=1))
    return parameters, capacitors


def draw_converter(parameters, capacitors, seed):
    units_p, units_n = model.draw_units(seed, capacitors)
    return model.Converter(model.with_offset(parameters, seed, OFFSET_SIGMA_MV), units_p, units_n, seed=seed)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/model"))
    folder.mkdir(parents=True, exist_ok=True)
    say(f"block runs at {os.environ.get('SIGNOFF_CORNER', '?')} in {folder}")
    parameters, capacitors = corner_parameters(folder)
    say(f"parameters {parameters}")

    # calibrate every draw on the sine, and the first draw on each DC level
    started = time.process_time()
    signal, _ = model.test_sine()
    draws = [draw_converter(parameters, capacitors, seed) for seed in model.SEEDS]
    levels = [draw_converter(parameters, capacitors, model.SEEDS[0]) for _ in model.DC_LEVELS_LSB]
    signals = [signal] * len(draws) + [model.dc(level) for level in model.DC_LEVELS_LSB]
    results = model.calibrate_many(draws + levels, signals)
    say(f"calibrated {len(signals)} converters in {time.process_time() - started:.1f} s")

    # convert the sine with nominal and with calibrated weights
    rows = []
    for seed, converter, (state, settle) in zip(model.SEEDS, draws, results):
        before = model.sine_figures(converter, controller.Controller())
        after = model.sine_figures(converter, state)
        say(f"draw {seed}: SNDR {before.sndr_db:.2f} dB with nominal weights, {after.sndr_db:.2f} dB calibrated, "
            f"SFDR {after.sfdr_db:.2f} dB, settled after {settle} pairs")
        rows.append((after.sndr_db, after.sfdr_db, settle, before.sndr_db))
    sndr, worst = min((row[0], index) for index, row in enumerate(rows))
    print(f"sndr_db = {sndr:.3f}")
    print(f"sfdr_db = {min(row[1] for row in rows):.3f}")
    print(f"settle_pairs = {max(row[2] for row in rows)}")
    print(f"sndr_worst_draw = {model.SEEDS[worst]}")
    print(f"sndr_nominal_weights_db = {min(row[3] for row in rows):.3f}")

    # weights after calibration on DC
    errors, sndr_after_dc = [], []
    for index, (level, converter, (state, _)) in enumerate(zip(model.DC_LEVELS_LSB, levels, results[len(draws):])):
        error = float(np.max(np.abs(model.weight_errors(state, converter))))
        groups = model.group_errors(state, converter)
        sndr_after_dc.append(model.sine_figures(converter, state).sndr_db)
        say(f"DC {level:+.1f} LSB: worst weight error {error:.3f} LSB, worst group error "
            f"{np.max(np.abs(groups)):.3f} LSB, sine SNDR with these weights {sndr_after_dc[-1]:.2f} dB")
        print(f"dc_weight_error_level{index}_lsb = {error:.4f}")
        errors.append(error)
    print(f"dc_weight_error_lsb = {max(errors):.4f}")
    print(f"dc_sndr_db = {min(sndr_after_dc):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

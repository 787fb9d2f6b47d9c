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
RESULTS_FILE = "results.json"

# every snapshot of a draw converts the sine with the same noise
SETTLE_NOISE_STREAM = 3


def say(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def corner_parameters(folder):
    blocks = runs.run_blocks(BLOCKS)
    parameters, capacitors = model.corner_inputs(blocks)
    record = {"corner": os.environ.get("SIGNOFF_CORNER"), "blocks": blocks,
              "parameters": dataclasses.asdict(parameters), "capacitors": capacitors}
    (folder / PARAMETERS_FILE).write_text(json.dumps(record, indent=1))
    return parameters, capacitors


def draw_converter(parameters, capacitors, seed, lane=0):
    """One mismatch draw; lane gives each calibration of the same draw its own noise."""
    units_p, units_n = model.draw_units(seed, capacitors)
    return model.Converter(model.with_offset(parameters, seed, OFFSET_SIGMA_MV), units_p, units_n,
                           seed=(seed, model.NOISE_STREAM, lane))


def evaluate(parameters, capacitors, pairs=controller.RESET_PAIR_LIMIT):
    """Every figure of the bench from the corner's parameters, as {name: value}, and the
    per-draw and per-level details."""
    started = time.process_time()
    signal, _ = model.test_sine()

    # calibrate every draw on the sine and on each DC level
    draws = [draw_converter(parameters, capacitors, seed) for seed in model.SEEDS]
    levels = [(level, seed, draw_converter(parameters, capacitors, seed, lane))
              for lane, level in enumerate(model.DC_LEVELS_LSB, 1) for seed in model.DC_SEEDS]
    signals = [signal] * len(draws) + [model.dc(level) for level, _, _ in levels]
    results = model.calibrate_many(draws + [converter for _, _, converter in levels], signals, pairs)
    say(f"calibrated {len(signals)} converters for {pairs} pairs in {time.process_time() - started:.1f} s")

    # convert the sine with the reset and the calibrated weights, and find where each settled
    figures, draw_rows = {}, []
    for seed, converter, (state, snapshots) in zip(model.SEEDS, draws, results):
        noise = (seed, SETTLE_NOISE_STREAM)
        reset_fine, _ = model.sine_figures(converter, controller.Controller(), noise_seed=noise)
        fine, code = model.sine_figures(converter, state, noise_seed=noise)
        settle, trace = model.settle_pairs(converter, snapshots, noise)
        groups = model.group_errors(state, converter)
        say(f"draw {seed}: SNDR {reset_fine.sndr_db:.2f} dB with reset weights, {fine.sndr_db:.2f} dB calibrated "
            f"({code.sndr_db:.2f} dB on the 10-bit code), SFDR {fine.sfdr_db:.2f} dB at bin {fine.spur_bin}, "
            f"largest group error {np.max(np.abs(groups)):.3f} LSB, settled after {settle} pairs")
        draw_rows.append({"seed": seed, "sndr_db": fine.sndr_db, "sfdr_db": fine.sfdr_db, "sndr_code_db": code.sndr_db,
                          "sfdr_code_db": code.sfdr_db, "sndr_reset_db": reset_fine.sndr_db, "settle_pairs": settle,
                          "group_errors_lsb": groups.tolist(), "settle_trace_db": trace,
                          "snapshot_pairs": [count for count, _ in snapshots]})

    worst = min(draw_rows, key=lambda row: row["sndr_db"])
    figures["sndr_db"] = worst["sndr_db"]
    figures["sfdr_db"] = min(row["sfdr_db"] for row in draw_rows)
    figures["sndr_code_db"] = min(row["sndr_code_db"] for row in draw_rows)
    figures["sndr_reset_weights_db"] = min(row["sndr_reset_db"] for row in draw_rows)
    figures["sndr_gain_db"] = min(row["sndr_db"] - row["sndr_reset_db"] for row in draw_rows)
    figures["settle_pairs"] = max(row["settle_pairs"] for row in draw_rows)
    figures["sndr_worst_draw"] = worst["seed"]

    # weights, group sums and SNDR after calibration on each DC level
    level_rows = []
    for (level, seed, converter), (state, _) in zip(levels, results[len(draws):]):
        weight = float(np.max(np.abs(model.weight_errors(state, converter))))
        group = float(np.max(np.abs(model.group_errors(state, converter))))
        fine, _ = model.sine_figures(converter, state, noise_seed=(seed, SETTLE_NOISE_STREAM))
        level_rows.append({"level_lsb": level, "seed": seed, "weight_error_lsb": weight, "group_error_lsb": group,
                           "sndr_db": fine.sndr_db})
    for index, level in enumerate(model.DC_LEVELS_LSB):
        rows = [row for row in level_rows if row["level_lsb"] == level]
        say(f"DC {level:+.2f} LSB: worst weight error {max(row['weight_error_lsb'] for row in rows):.3f} LSB, "
            f"worst group error {max(row['group_error_lsb'] for row in rows):.3f} LSB, "
            f"worst sine SNDR with these weights {min(row['sndr_db'] for row in rows):.2f} dB")
        figures[f"dc_level{index}_lsb"] = level
        figures[f"dc_level{index}_sndr_db"] = min(row["sndr_db"] for row in rows)
    figures["dc_weight_error_lsb"] = max(row["weight_error_lsb"] for row in level_rows)
    figures["dc_group_error_lsb"] = max(row["group_error_lsb"] for row in level_rows)
    figures["dc_sndr_db"] = min(row["sndr_db"] for row in level_rows)
    say(f"model figures in {time.process_time() - started:.1f} CPU seconds")
    return figures, {"draws": draw_rows, "dc_levels": level_rows}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/model"))
    folder.mkdir(parents=True, exist_ok=True)
    say(f"block runs at {os.environ.get('SIGNOFF_CORNER', '?')} in {folder}")
    parameters, capacitors = corner_parameters(folder)
    say(f"parameters {parameters}")

    figures, details = evaluate(parameters, capacitors)
    (folder / RESULTS_FILE).write_text(json.dumps(details, indent=1))
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

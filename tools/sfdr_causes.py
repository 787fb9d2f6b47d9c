#!/usr/bin/env python3
"""SFDR causes in the model."""

import argparse
import dataclasses
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dabsarcal import controller, measure, model, model_bench  # noqa: E402


def parameters_of(run):
    """Parameters and array that a model bench run recorded in its folder."""
    record = json.loads((Path(run) / model_bench.PARAMETERS_FILE).read_text())
    values = record["parameters"]
    values["ron_ohm"] = tuple(values["ron_ohm"])
    values["history"] = tuple(tuple(point) for point in values["history"])
    return model.Parameters(**values), record["capacitors"], record["corner"]


def model_run(description):
    """Parameters, array and pair count of the model bench run named on the command line."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("run", help="folder of a model bench run, holding its parameters.json")
    parser.add_argument("--pairs", type=int, default=controller.RESET_PAIR_LIMIT)
    arguments = parser.parse_args()
    parameters, capacitors, corner = parameters_of(arguments.run)
    print(f"corner {corner}, parameters from {arguments.run}", flush=True)
    return parameters, capacitors, arguments.pairs


def without_lower_mismatch(converter):
    """The converter with its lower array and fraction element at their nominal units."""
    for side in "pn":
        nominal = model.nominal_units()[0]
        converter.units[side][model.LOWER.start:] = nominal[model.LOWER.start:]
    return model.Converter(converter.parameters, converter.units["p"], converter.units["n"], seed=0)


CAUSES = {
    "none": lambda p: p,
    "droop": lambda p: dataclasses.replace(p, droop_lsb=0.0),
    "trip point shift": lambda p: dataclasses.replace(p, history=()),
    "settling and return": lambda p: dataclasses.replace(p, settle_fraction=0.0, return_fraction=0.0),
    "comparator and kT/C noise": lambda p: p,
    "lower array mismatch": lambda p: p,
    "second quantization": lambda p: p,
}


def worst_figures(parameters, capacitors, cause, pairs):
    """Worst SNDR and SFDR over the bench's draws with one cause switched off."""
    draws = [model_bench.draw_converter(parameters, capacitors, seed) for seed in model.SEEDS]
    if cause == "lower array mismatch":
        draws = [without_lower_mismatch(converter) for converter in draws]
        for seed, converter in zip(model.SEEDS, draws):
            converter.rng = np.random.default_rng((seed, model.NOISE_STREAM, 0))
    signal, signal_bin = model.test_sine()
    noisy = cause != "comparator and kT/C noise"
    results = model.calibrate_many(draws, [signal] * len(draws), pairs, noisy=noisy)
    rows = []
    for seed, converter, (state, _) in zip(model.SEEDS, draws, results):
        converter.rng = np.random.default_rng((seed, model_bench.SETTLE_NOISE_STREAM))
        if cause == "second quantization":
            times = model.normal_times_ns(model.RECORD)
            held = converter.sample(signal, times, noisy)
            values = model.values_of(state, converter.convert_normal(held, signal, times, noisy))
            figures = measure.sine_figures(np.array(values, dtype=float), signal_bin)
        else:
            figures, _ = model.sine_figures(converter, state, noisy=noisy)
        rows.append((figures.sfdr_db, figures.sndr_db, seed, figures.spur_bin))
    return min(rows), min(row[1] for row in rows)


def main():
    parameters, capacitors, pairs = model_run(__doc__)
    print("| switched off | worst SFDR (dB) | draw | spur bin | worst SNDR (dB) |")
    print("|---|---|---|---|---|")
    for cause, change in CAUSES.items():
        (sfdr, _, seed, spur), sndr = worst_figures(change(parameters), capacitors, cause, pairs)
        print(f"| {cause} | {sfdr:.2f} | {seed} | {spur} | {sndr:.2f} |", flush=True)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Calibration dither trials in the model."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dabsarcal import controller, model, model_bench  # noqa: E402
from sfdr_causes import model_run  # noqa: E402

# The trials draw their dither bits from numpy, not from the controller's LFSR.
TRIAL_SEED = 11
LOWER = slice(31, 35)


def two_level(rng, count, pairs):
    return rng.integers(0, 2, (pairs, count)) * 2 - 1


def three_level(rng, count, pairs):
    return rng.integers(0, 2, (pairs, count)) - rng.integers(0, 2, (pairs, count))


def unary_complementary(rng, p, n):
    """Elements 16 to 23 at VREF or ground, one bit each, complementary on the two sides."""
    bits = two_level(rng, 8, len(p))
    p[:, 16:24], n[:, 16:24] = bits, -bits


def unary_uniform(rng, p, n):
    """Elements 16, 17 and 18, and 19 to 22 in sets of 1, 2 and 4, complementary: eight values."""
    bits = two_level(rng, 3, len(p))
    for bit, elements in enumerate(controller.UNARY_DITHER):
        for element in elements:
            p[:, element], n[:, element] = bits[:, bit], -bits[:, bit]


def lower_each_element(rng, p, n):
    """Each lower element of each side at VREF, VCM or ground from two bits."""
    p[:, LOWER], n[:, LOWER] = three_level(rng, 4, len(p)), three_level(rng, 4, len(p))


def lower_uniform(rng, p, n):
    """Side p's lower array from a 4-bit two's complement number, side n's all at VREF or all at ground."""
    bits = rng.integers(0, 2, (len(p), 4))
    p[:, LOWER] = np.stack([bits[:, 2] - bits[:, 3], bits[:, 1] - bits[:, 3], bits[:, 0] - bits[:, 3], -bits[:, 3]], axis=1)
    n[:, LOWER] = two_level(rng, 1, len(p))


def fraction(rng, p, n):
    p[:, model.FRACTION], n[:, model.FRACTION] = three_level(rng, 1, len(p))[:, 0], three_level(rng, 1, len(p))[:, 0]


TRIALS = {
    "each lower element three-level, unary one bit an element": (unary_complementary, lower_each_element),
    "lower window uniform, unary one bit an element": (unary_complementary, lower_uniform),
    "lower window uniform, unary uniform over eight values": (unary_uniform, lower_uniform),
}


def trial_plans(pairs, unary, lower):
    """The controller's plans of element, side and order, with a trial dither."""
    rng = np.random.default_rng(TRIAL_SEED)
    p = np.zeros((pairs, model.ELEMENTS), dtype=int)
    n = np.zeros((pairs, model.ELEMENTS), dtype=int)
    unary(rng, p, n)
    lower(rng, p, n)
    fraction(rng, p, n)
    return tuple(controller.Pair(plan.index, plan.element, plan.side, plan.swapped_first, (tuple(p[index]), tuple(n[index])))
                 for index, plan in enumerate(controller.pair_plans(pairs)))


def main():
    parameters, capacitors, pairs = model_run(__doc__)
    print("| dither | worst SNDR after DC calibration (dB) | level (LSB) | draw | largest group error (LSB) |")
    print("|---|---|---|---|---|")
    for name, (unary, lower) in TRIALS.items():
        plans = trial_plans(pairs, unary, lower)
        lanes = [(level, seed, model_bench.draw_converter(parameters, capacitors, seed, lane))
                 for lane, level in enumerate(model.DC_LEVELS_LSB, 1) for seed in model.SEEDS]
        results = model.calibrate_many([converter for _, _, converter in lanes],
                                       [model.dc(level) for level, _, _ in lanes], pairs, plans=plans)
        rows = []
        for (level, seed, converter), (state, _) in zip(lanes, results):
            fine, _ = model.sine_figures(converter, state, noise_seed=(seed, model_bench.SETTLE_NOISE_STREAM))
            rows.append((fine.sndr_db, level, seed, float(np.max(np.abs(model.group_errors(state, converter))))))
        sndr, level, seed, group = min(rows)
        print(f"| {name} | {sndr:.2f} | {level} | {seed} | {group:.2f} |", flush=True)


if __name__ == "__main__":
    main()

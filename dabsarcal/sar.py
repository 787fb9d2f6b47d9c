"""Charge-domain model of one conversion."""

import math

from . import constants as k

REFERENCE = range(k.UNARY_ELEMENTS, k.UNARY_ELEMENTS + len(k.LOWER_UNITS))


def nominal_units():
    return [float(k.UNARY_UNITS)] * k.UNARY_ELEMENTS + [float(u) for u in k.LOWER_UNITS] + [k.FRACTION_UNITS]


def nominal_weights():
    return [2.0 * k.UNARY_UNITS] * k.UNARY_ELEMENTS


def code_of(value):
    """Code from D, floor(D) + 512 clipped to the range."""
    return min(max(math.floor(value) + k.CODES // 2, 0), k.CODES - 1)


def _steps(swap):
    """Drives of each step as (side, element) pairs; swap is (element j, side s) or None."""
    pair = lambda elements: [(side, e) for e in elements for side in "pn"]
    steps = [pair(group) for group in k.UNARY_GROUPS]
    if swap is None:
        return steps + [pair([31]), pair([32]), pair([33]), [("p", 34)]]
    element, side = swap
    other = "n" if side == "p" else "p"
    group = next(i for i, g in enumerate(k.UNARY_GROUPS) if element in g)
    steps[group] = [drive for drive in steps[group] if drive != (side, element)] + [(side, e) for e in REFERENCE]
    return steps + [[(side, element)], [(other, 31)], [(other, 32)], [(other, 33)]]


def _step_weights(weights, swap):
    groups = [sum(weights[e] for e in g) for g in k.UNARY_GROUPS]
    if swap is None:
        return groups + [8.0, 4.0, 2.0, 1.0]
    element, _ = swap
    group = next(i for i, g in enumerate(k.UNARY_GROUPS) if element in g)
    groups[group] += 8.0 - weights[element] / 2
    return groups + [weights[element] / 2, 4.0, 2.0, 1.0]


def convert(x, units_p=None, units_n=None, weights=None, swap=None, dither=None, offset=0.0):
    """Convert x (LSB, differential) and return (code, D, decisions).

    units_p, units_n: units of each element on each side; weights: the 31 unary pair
    weights the code is computed with; swap: (element, side) for the swapped
    conversion; dither: the levels of sides p and n held during tracking (+1 VREF,
    -1 ground, 0 VCM), 36 each; offset: comparator
    offset in LSB, referred to the input.
    """
    units_p = units_p or nominal_units()
    units_n = units_n or nominal_units()
    weights = weights or nominal_weights()
    # one unit moved by VREF/2 on one side is one LSB when the side holds its nominal units
    nominal = sum(nominal_units())
    scale = {side: nominal / sum(units) for side, units in (("p", units_p), ("n", units_n))}
    units = {"p": units_p, "n": units_n}

    # dither returns to VCM after sampling
    residue = x
    if dither is not None:
        # an element held at VREF on side p lowers the difference when it returns, on side n raises it
        levels_p, levels_n = dither
        for element, (level_p, level_n) in enumerate(zip(levels_p, levels_n)):
            residue -= level_p * units_p[element] * scale["p"] - level_n * units_n[element] * scale["n"]

    # successive approximation
    decisions = []
    for drives in _steps(swap):
        d = 1 if residue + offset > 0 else -1
        decisions.append(d)
        for side, element in drives:
            # a positive decision lowers the p plate and raises the n plate
            residue -= d * units[side][element] * scale[side]
    decisions.append(1 if residue + offset > 0 else -1)
    value = sum(d * w for d, w in zip(decisions, _step_weights(weights, swap))) + 0.5 * decisions[-1]
    return code_of(value), value, decisions
